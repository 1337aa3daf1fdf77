# Signalgain build and test

PYTHON ?= python3
CONFIG := signoff/signalgain.toml
CORNER ?= tt_027C_1v80
BENCHES := ac sweep hd3 noise offset stability wake power
SEQ := build/wake_seq

.PHONY: all seq typical unit signoff test clean

all: seq

# Synthesise the sequencer
seq: $(SEQ)/wake_seq.spice

$(SEQ)/wake_seq.v: rtl/wake_seq.sv synth/wake_seq.tcl
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/synth.log -c synth/wake_seq.tcl

$(SEQ)/wake_seq.spice: $(SEQ)/wake_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# Run every bench at one corner
typical: seq
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# Test the project's own scripts
unit:
	$(PYTHON) -m pytest -q tests

# Sign off every configuration
signoff: seq
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Open items in signoff/pending:"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
