# ============================================================================
# Makefile  build, tests and sign-off of COMET-SHIFT
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/comet_shift.toml
VVP     := build/logic/sequencer.vvp
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all steps layout layout-png extract logic-test pytest signoff test crossed quadrature model-samples plots clean

all: $(VVP) steps

# ---------------------------------------------------------------- logic
# d_cosim runs this Icarus object inside the testbenches
$(VVP): logic/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- generated bench sources
steps: benches/lib/flat_states.sp benches/lib/supply_states.sp

benches/lib/flat_states.sp benches/lib/supply_states.sp: benches/lib/make_steps.py
	cd benches/lib && $(PYTHON) make_steps.py

# ---------------------------------------------------------------- layout
# The drawn blocks, each from its own script layout/BLOCK.py
DRAWN ?= apf_section ppf combiner limiter

# The GDS are always rebuilt from the scripts: they take seconds.
layout:
	mkdir -p build/layout
	for block in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) layout/$$block.py build/layout/$$block.gds || exit 1; \
	done

# The committed pictures are rewritten only on request.
layout-png: layout
	for block in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) layout/render.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

# Magic's flat netlists, then the schematic's unit devices in place of the
# merged ones: the netlists that the configurations simulate.
extract: layout
	signoff extract layout/magic.toml $(DRAWN)
	for block in $(DRAWN); do \
	    $(PYTHON) layout/split_units.py build/extracted/$$block.spice \
	        design/$$block.sp build/layout/$${block}_units.spice || exit 1; \
	done

# ---------------------------------------------------------------- checks
# The sequencer's Icarus benches on the RTL and its gates, as signoff runs them
logic-test:
	rm -rf build/logic/test
	mkdir -p build/logic/test
	SIGNOFF_DIR=build/logic/test $(PYTHON) benches/sequencer.py | tee build/logic/test/figures.txt
	grep -qx "failures = 0" build/logic/test/figures.txt
	grep -qx "unknown_outputs = 0" build/logic/test/figures.txt

pytest:
	$(PYTHON) -m pytest -q tests

# The macro's configuration on every core, and beside it the drawn blocks'
# own one after another on two, their logs printed after; any FAIL or
# ERROR fails the target.
signoff: all extract
	mkdir -p build
	( status=0; \
	  for block in $(DRAWN); do \
	      signoff run -j 2 signoff/$$block.toml > build/$$block.log 2>&1 || status=1; \
	  done; exit $$status ) & drawn=$$!; \
	status=0; \
	signoff run $(CONFIG) || status=1; \
	wait $$drawn || status=1; \
	for block in $(DRAWN); do cat build/$$block.log; done; \
	exit $$status

test: all extract pytest signoff

# ---------------------------------------------------------------- sweeps outside CI
# Crossed corners of supply, temperature, passives and transistors; the
# results are recorded in the design notes.
crossed: all extract
	signoff sim sweeps/crossed.toml tune_range power states gain_flat supply_step pair_ratio limiter \
	    --samples 0 --out build/crossed

# Quadrature error and I/Q balance of the extracted polyphase filter in
# its place in the macro, at every corner; recorded in the design notes.
quadrature: all extract
	signoff sim signoff/ppf.toml quadrature --out build/quadrature

# The model on the ten fixed-seed mismatch samples at tt; its worst spur
# over the samples gates nothing and is recorded in the design notes.
model-samples: all extract
	signoff sim $(CONFIG) model --corner tt --samples 10 --out build/model_samples

# ---------------------------------------------------------------- datasheet curves
# Redraws the committed curves from one sign-off run's folders.
RUN ?= build/signoff/comet_shift
plots:
	$(PYTHON) doc/plots.py $(RUN) doc

clean:
	rm -rf build
