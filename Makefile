# LOGBIR

CONFIG ?= signoff/logbir.toml
BENCH ?= op
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test signoff sim crossings clean

all: signoff

# Run the measurement tests
test:
	$(PYTHON) -m pytest -v tests

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

# Run one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the crossings outside CI
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build spec/values.csv
