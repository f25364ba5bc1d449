SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
VERILATOR ?= verilator
# a python with the klayout module
PYTHON_EXE ?= python3
CONFIG := signoff/carmix.toml
CORNER ?= tt
JOBS ?= 2

.PHONY: test channel bench check crossings mismatch ripple cost pending layout extract model spectra montecarlo psr datasheet plot clean

test: model
	$(PYTHON) -m pytest -q tests

channel: extract
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# one bench at one corner: make bench BENCH=supply CORNER=slow_cold
bench: extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Four runs side by side: eight at once on this 8-core machine slow every run by a third, which inflates the
# sum of elapsed times that the 2-core budget is held to.
CHECK_JOBS ?= 4

check: test pending extract model
	$(SIGNOFF) run $(CONFIG) -j $(CHECK_JOBS)
	$(SIGNOFF) run signoff/core.toml -j $(CHECK_JOBS)

# crossing corners, outside CI
crossings: extract
	$(SIGNOFF) run crossings/crossings.toml -j $(JOBS)

# 30-sample channel run at typical, outside CI
mismatch: extract
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 30 -j $(JOBS) --out build/mismatch
	$(PYTHON) -m carmix.records mismatch build/mismatch records

# model records at typical, outside CI, from the model_blocks bench's parameters
RECORDS := build/records

$(RECORDS)/blocks: extract model
	$(SIGNOFF) sim $(CONFIG) model_blocks --corner tt --out $@

spectra: $(RECORDS)/blocks
	$(PYTHON) -m carmix.records spectra $(RECORDS)/blocks records --work $(RECORDS)/model

# 1,000 draws of the model at the core's and phase generator's spread over 30 samples at typical
montecarlo: $(RECORDS)/blocks
	$(SIGNOFF) sim $(CONFIG) core phase_gen --corner tt --samples 30 -j $(JOBS) --out $(RECORDS)/samples
	$(PYTHON) -m carmix.records montecarlo $(RECORDS)/blocks records --samples $(RECORDS)/samples --work $(RECORDS)/model

# supply rejection against frequency, five samples at each corner, for the datasheet
psr: extract
	$(SIGNOFF) sim $(CONFIG) supply --corner tt,slow_cold,fast_hot --samples 5 -j $(JOBS) --out $(RECORDS)/supply
	$(PYTHON) -m carmix.records supply $(RECORDS)/supply records

# the datasheet's curves, from the records and a sign-off run's values
VALUES ?= build/signoff/carmix/spec/values.csv

datasheet:
	$(PYTHON) doc/plots.py records $(VALUES) doc

# supply ripple on the whole channel at typical, outside CI; the record is committed, the waveforms are not
ripple: extract model
	$(SIGNOFF) sim records/records.toml ripple --corner tt --out build/ripple
	$(PYTHON) -m tools.ripple_record build/ripple records/ripple_transistors.csv
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out $(RECORDS)/model_bench
	$(PYTHON) -m carmix.records ripple $(RECORDS)/model_bench records --work $(RECORDS)/model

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

# the channel's real-number model, built once for the model benches and the records
MODEL_SOURCES := model/carmix_channel.sv model/carmix_channel_tb.sv

model: build/model/Vcarmix_channel_tb

build/model/Vcarmix_channel_tb: $(MODEL_SOURCES)
	rm -rf build/model
	mkdir -p build/model
	$(VERILATOR) --binary --timing -j 1 -Wall -Wno-BLKSEQ --top-module carmix_channel_tb -Mdir build/model $(MODEL_SOURCES) > /dev/null
	test -x $@

plot: doc/hr_core_layout.png

doc/hr_core_layout.png: build/layout/hr_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

clean:
	rm -rf build
