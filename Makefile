# LOGBIR

CONFIG ?= signoff/logbir.toml
BENCH ?= op
CORNER ?= tt
CORES ?= 4
RUN ?= build/signoff
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
UNITS := build/layout/units
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all test signoff sim gds layout-png crossings characteristics records plots clean

all: signoff

# Build the Python environment
$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# Run the measurement tests
test: $(VENV)/stamp
	python3 -m pytest -v tests

# Run the whole sign-off
signoff: $(VENV)/stamp
	signoff run $(CONFIG)

# Run one bench at one corner
sim: $(VENV)/stamp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Draw the core's MOS units with the kit's Magic generators
$(UNITS)/units.stamp: layout/logbir_core.py spice/logbir_core.spice
	$(PYTHON_EXE) layout/logbir_core.py units
	cd $(UNITS) && magic -dnull -noconsole -rcfile $(MAGICRC) units.tcl > magic.log 2>&1
	@echo "magic: wrote $$(ls $(UNITS)/*.gds | wc -l) units, log in $(UNITS)/magic.log"
	touch $@

# Draw the core
build/gds/logbir_core.gds: layout/logbir_core.py spice/logbir_core.spice $(UNITS)/units.stamp
	$(PYTHON_EXE) layout/logbir_core.py

gds: build/gds/logbir_core.gds

# Write the layout view
doc/logbir_core_layout.png: build/gds/logbir_core.gds layout/view.py
	klayout -zz -r layout/view.py -rd gds=$< -rd png=$@

layout-png: doc/logbir_core_layout.png

# Run the crossings outside CI and write their record
crossings: $(VENV)/stamp
	python3 crossings/record.py $(CORES)

# Write the datasheet's characteristics table from a finished sign-off run
characteristics:
	python3 doc/characteristics.py $(RUN)

# Add matplotlib for the records and the plots only, so that the tests run without it
$(VENV)/plots.stamp: $(VENV)/stamp requirements-plots.txt
	$(VENV)/bin/pip install -q -r requirements-plots.txt
	touch $@

# Run the long model records outside CI and write their record
records: $(VENV)/plots.stamp build/gds/logbir_core.gds
	python3 model/records.py

# Write the datasheet plots
plots: $(VENV)/plots.stamp build/gds/logbir_core.gds
	python3 doc/plots.py

clean:
	rm -rf build spec/values.csv
