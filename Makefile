SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/carmix.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: test channel bench check crossings pending clean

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

# The crossing corners carry no locked limits, so the lock check is left out.
# Any missed row or failed run still ends in SIGNOFF FAIL and a non-zero exit.
crossings:
	$(SIGNOFF) run crossings/crossings.toml --only spec -j $(JOBS)

clean:
	rm -rf build
