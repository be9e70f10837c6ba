# ============================================================================
# Makefile  build, tests and sign-off of COMET-SHIFT
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/comet_shift.toml
VVP     := build/logic/sequencer.vvp

.PHONY: all steps pytest signoff test clean

all: $(VVP) steps

# ---------------------------------------------------------------- logic
# d_cosim runs this Icarus object inside the testbenches
$(VVP): logic/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- generated bench sources
steps: benches/lib/steps16.sp benches/lib/steps8.sp

benches/lib/steps16.sp benches/lib/steps8.sp: benches/lib/make_steps.py
	cd benches/lib && $(PYTHON) make_steps.py

# ---------------------------------------------------------------- checks
pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all pytest signoff

clean:
	rm -rf build
