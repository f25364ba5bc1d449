SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/carmix.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: test channel bench check crossings mismatch cost pending clean

test:
	$(PYTHON) -m pytest -q tests

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# one bench at one corner: make bench BENCH=supply CORNER=slow_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test pending
	$(SIGNOFF) run $(CONFIG)

# crossing corners, outside CI
crossings:
	$(SIGNOFF) run crossings/crossings.toml -j $(JOBS)

# 30-sample channel run at typical, outside CI
mismatch:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 30 -j $(JOBS) --out build/mismatch

# sum of the ngspice runs' elapsed times of the last sign-off run
cost:
	$(PYTHON) tools/cost.py build/signoff/carmix

clean:
	rm -rf build
