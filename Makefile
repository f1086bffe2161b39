# LOGBIR

CONFIG ?= signoff/logbir.toml
BENCH ?= op
CORNER ?= tt
CORES ?= 4
VENV := build/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test signoff sim crossings clean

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

# Run the crossings outside CI and write their record
crossings: $(VENV)/stamp
	python3 crossings/record.py $(CORES)

clean:
	rm -rf build spec/values.csv
