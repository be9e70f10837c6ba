# ============================================================================
# Makefile.frag  Icarus object for the sequencer co-simulation
# ============================================================================

# ivlng loads this object with the libvvp.so and ivlng.vpi that ship with
# ngspice, so nothing else is built.
build/logic/sequencer.vvp: logic/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<
