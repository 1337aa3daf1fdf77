# Signalgain build and test

PYTHON ?= python3
CONFIG := signoff/signalgain.toml
CORNER ?= tt_027C_1v80
BENCHES := ac sweep hd3 noise offset stability headroom wake power
SEQ := build/wake_seq
LAYOUTS := vga_stage post_amp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF_SPEC := build/signoff/signalgain/spec
DATASHEET_PLOTS := gain response hd3 noise wake

.PHONY: all seq layout plots datasheet records typical crossings unit signoff test clean

all: seq layout

# Synthesise the sequencer
seq: $(SEQ)/wake_seq.spice

$(SEQ)/wake_seq.v: rtl/wake_seq.sv synth/wake_seq.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/synth.log -c synth/wake_seq.tcl

$(SEQ)/wake_seq.spice: $(SEQ)/wake_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# Draw the core blocks
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
		|| { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; echo "no GDS written for $*"; exit 1; }

# Draw the layout pictures for the README
plots: $(LAYOUTS:%=doc/images/layout_%.png)

doc/images/layout_%.png: build/layout/%.gds scripts/layout_plot.py
	mkdir -p doc/images
	$(LAYOUT_PYTHON) scripts/layout_plot.py $< $@

# Draw the datasheet curves from the last sign-off run
datasheet:
	test -s $(SIGNOFF_SPEC)/values.csv || { echo "run make signoff first"; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_SPEC) doc/images

# Record the model over temperature, outside CI
RECORD_RUN := signoff sim $(CONFIG) model --corner tt_027C_1v80,ss_085C_1v62,ff_n40C_1v98 --at temp=-40,27,85
records: seq layout
	$(RECORD_RUN) --out build/records -j 4
	$(PYTHON) model/records.py build/records/spec/model doc/model_records.rst \
		doc/images/model_gain_temperature.png --command "$(RECORD_RUN)"

# Run every bench at one corner
typical: seq layout
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# Run the shortest benches at the crossings, outside CI
CROSSINGS := ss_n40C_1v98_low,ss_n40C_1v62_low,ff_085C_1v62_low,ss_085C_1v62_low,ff_n40C_1v98_high
crossings: seq layout
	signoff sim benches/crossings.toml ac stability headroom hd3 noise sweep wake \
		--corner $(CROSSINGS) --out build/crossings

# Test the project's own scripts
unit:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff: seq layout
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items in signoff/pending:"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
