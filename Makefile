SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
# a python with the klayout module
PYTHON_EXE ?= python3
CONFIG := signoff/carmix.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: test channel bench check crossings mismatch ripple cost pending layout extract plot clean

test:
	$(PYTHON) -m pytest -q tests

channel: extract
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# one bench at one corner: make bench BENCH=supply CORNER=slow_cold
bench: extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test pending extract
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/core.toml

# crossing corners, outside CI
crossings: extract
	$(SIGNOFF) run crossings/crossings.toml -j $(JOBS)

# 30-sample channel run at typical, outside CI
mismatch: extract
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 30 -j $(JOBS) --out build/mismatch

# supply ripple on the whole channel at typical, outside CI; the record is committed, the waveforms are not
ripple: extract
	$(SIGNOFF) sim records/records.toml ripple --corner tt --out build/ripple
	$(PYTHON) -m tools.ripple_record build/ripple records/ripple_transistors.csv

# sum of the ngspice runs' elapsed times of the last sign-off run
cost:
	$(PYTHON) tools/cost.py build/signoff/carmix build/signoff/core

# the drawn core, from the Magic script
layout: build/layout/hr_core.gds

build/layout/hr_core.gds: layout/hr_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/hr_core.tcl < /dev/null > magic.log 2>&1
	test -s $@

# the core's own extraction with parallel fingers merged, which the channel decks simulate
extract: build/extracted/hr_core_merged.spice

build/extracted/hr_core_merged.spice: build/layout/hr_core.gds layout/extract.tcl tools/merge_fingers.py circuits/hr_core.spice
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/extract.tcl < /dev/null > extract.log 2>&1
	mkdir -p build/extracted
	$(PYTHON) tools/merge_fingers.py build/layout/hr_core_fingers.spice $@ --schematic circuits/hr_core.spice --cell hr_core

plot: doc/hr_core_layout.png

doc/hr_core_layout.png: build/layout/hr_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

clean:
	rm -rf build
