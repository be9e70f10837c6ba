# ============================================================================
# Makefile  build, tests and sign-off of COMET-SHIFT
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/comet_shift.toml
VVP     := build/logic/sequencer.vvp

.PHONY: all steps pytest signoff test crossed clean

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

# ---------------------------------------------------------------- sweeps outside CI
# Crossed corners of supply, temperature, passives and transistors; the
# results are recorded in the design notes.
crossed: all
	signoff sim sweeps/crossed.toml tune_range power states gain_flat supply_step pair_ratio \
	    --samples 0 --out build/crossed

clean:
	rm -rf build
