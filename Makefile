SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/carmix.toml
CORNER ?= tt

.PHONY: test channel bench check pending clean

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

clean:
	rm -rf build
