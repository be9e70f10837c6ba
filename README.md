# COMET-SHIFT

The datasheet is doc/datasheet.rst. It gives every figure of the specification at every corner, with its run and its source.

## 1 Design

COMET-SHIFT is a serrodyne frequency-offset macro for IHP SG13G2. It moves a 7 to 8 GHz carrier by up to +/-10 MHz by modulating its phase with a sawtooth through 360 degrees. One macro is placed in every transmit element of a MIMO radar chip.

The macro is an interleaved two-path all-pass phase shifter (Sawtooth phase shifter paper, Section II). An RC polyphase filter makes the I and Q signals. Each path is two first-order gm-C all-pass sections on npn13G2 cascodes, and the two differential pairs of a section have a gain ratio of 2:1. A Cbe compensation pair in each section keeps the emitter-node capacitance fixed as the tune moves (Sawtooth phase shifter paper, Section III).

A Gilbert quad in the first section of each path inverts that path. A slow soft-switching combiner hands the output from one path to the other while both show the same phase. Every stage after the polyphase filter is AC-coupled, so no offset passes from one stage into the next. The tune currents are made by degenerated bipolar V-to-I converters. A 1.2 V SystemVerilog sequencer steps the switch states through sg13_hv level shifters, and three quad drivers give the quads their soft edges.

One all-pass section is drawn (layout/apf_section.py, picture in doc/apf_section_layout.png): its pairs form a common-centroid row of unit devices, its big quad is an array of sixteen units around the two emitter nodes, and its compensation devices, C0 halves and tails are placed symmetrically about the centre line. Every transistor bench simulates that extracted section in all four places.

The block diagram below shows the signal path and the control.

```
            +--------+    +----------+    +----+    +----------+    +----+    +-----------+
rf_in --AC--|  ppf   |-I--| section  |----| ef |-AC-| section  |----| ef |-AC-|           |
            | 2-stage|    | (inv_a)  |    +----+    | (static) |    +----+    | combiner  |-- rf_out
            |  RC    |-Q--| section  |----| ef |-AC-| section  |----| ef |-AC-| (sel_b)   |
            +--------+    | (inv_b)  |    +----+    | (static) |    +----+    +-----------+
                          +----------+              +----------+
                 vtune_a --> vtoi x2 (path A)   vtune_b --> vtoi x2 (path B)
  clk, rst_n, test, down --> sequencer (1.2 V) --> level_shift x6 --> quad_driver x3 (inv_a inv_b sel_b), test mux
                       iref --> bias --> tails, cascode and quad levels; replicas --> test_mux --> dc_test
```

## 2 Results

The table below gives each row's worst figure with its corner. Transistor figures come from the whole macro with the all-pass section as its extracted layout (capacitance only) in all four places; the spur rows come from the error-and-noise model, whose parameters come from runs of the same macro at the same corner.

@@README_RESULTS@@

@@README_RUN@@

## 3 Blocks

The leaf blocks of the macro are listed in the table below.

| File                  | Function                                                    |
|-----------------------|-------------------------------------------------------------|
| design/ppf.sp         | Two-stage RC polyphase filter with poles at 6.1 and 9.0 GHz |
| design/apf_section.sp | First-order all-pass section with Cbe compensation          |
| design/vtoi.sp        | Degenerated tune V-to-I converter with folded complement    |
| design/follower.sp    | Interstage emitter followers                                |
| design/combiner.sp    | Soft-switching output combiner                              |
| design/bias.sp        | Reference mirrors, cascode line, quad and input levels      |
| design/level_shift.sp | 1.2 V to VCC cross-coupled level shifter                    |
| design/quad_driver.sp | Single-pole quad control driver                             |
| design/test_mux.sp    | Replica multiplexer for production test                     |
| design/coupling.sp    | Interstage AC coupling to the pair input level              |
| logic/sequencer.sv    | Octant counter and test-mode stepper                        |
| logic/tb_sequencer.sv | Self-checking testbench of the sequencer                    |
| logic/tb_sequencer_reset.sv | Reset test of the sequencer                           |
| flow/                 | Stock OpenROAD flow settings and per-corner timing check    |
| cometshift/model.py   | Error-and-noise model                                       |
| layout/apf_section.py | Layout of the all-pass section (klayout.db script)          |

The upper levels design/path.sp and design/comet_shift.sp contain these blocks and are included by the testbenches.

## 4 Ports

The ports of the macro are given in the table below.

| Port                                             | Direction | Level                                                                              |
|--------------------------------------------------|-----------|------------------------------------------------------------------------------------|
| rf_in_p, rf_in_n                                 | input     | 7 to 8 GHz, 0 dBm +/-3 dB available from a 100 ohm differential source, AC coupled |
| rf_out_p, rf_out_n                               | output    | On-chip loads to VCC, driving an npn13G2 pair behind 200 fF                        |
| vtune_a_p, vtune_a_n, vtune_b_p, vtune_b_n       | input     | Differential with common mode 1.0 V below VCC, +/-0.3 V full scale from 1 kohm     |
| iref                                             | input     | 50 uA                                                                              |
| dc_test                                          | output    | 0.1 to 0.4 V into 1 Mohm and 10 pF                                                 |
| inv_a, inv_b, sel_b, test_en, mux_sel0, mux_sel1 | input     | 1.2 V logic from the sequencer                                                     |
| vcc                                              | supply    | 3.0 to 3.6 V                                                                       |
| vdig                                             | supply    | 1.08 to 1.32 V                                                                     |
| gnd                                              | supply    | Ground                                                                             |

## 5 Verification

The benches are plain ngspice decks in benches/ (power, tune_range, gain_flat, supply_step and pair_ratio) and Python command benches that write their own decks (serrodyne, states and model) or run the logic tools (sequencer and flow). Every transient starts from the operating point with DC supplies, and every bench fails when its log shows that ngspice fell back to a transient operating point (design notes, Sections 1.3 and 1.5).

The benches run at the corners in the table below.

| Corner    | Process | VCC   | vdig   | Temperature | Resistor, capacitor and HBT models |
|-----------|---------|-------|--------|-------------|------------------------------------|
| tt        | tt      | 3.3 V | 1.2 V  | 27 C        | typical                            |
| slow_cold | ss      | 3.0 V | 1.08 V | -20 C       | wcs                                |
| fast_hot  | ff      | 3.6 V | 1.32 V | 85 C        | bcs                                |

The crossed corners (slow and cold at 3.6 V, fast and hot at 3.0 V, passives against transistors) are a sweep outside CI, `make crossed`, whose results stand in the design notes.

The serrodyne bench measures the phase law of both paths in a short stepped run at 17 codes and builds the compressed 256-step staircase from the nine-point law. It then runs one full 100 ns sawtooth period for a +10 MHz offset, with the sequencer co-simulated in Icarus through the d_cosim model of ngspice. The tone margin is taken by a DFT over exactly one period.

The gain_flat bench starts each of its sixteen states from its own operating point, so that every state is read settled (design notes, Section 1.10).

The model bench runs a fit run, a separate path sweep and a .noise run of the whole macro at its corner, fits the model and prints the worst spur after a one-pass calibration for offsets from 5.5 kHz to 10 MHz of either sign, the model's agreement with the path sweep, the share of each effect and a noise floor estimate (design notes, Section 14). The sequencer bench runs the self-checking testbench and the reset test in Icarus on the RTL and on a Yosys gate netlist. The flow bench takes the sequencer through the stock OpenROAD flow and times the routed block at its slow and fast corners with a 5 % derate.

The measurement code and the model are the Python package cometshift, which is tested with pytest.

## 6 Getting started

The project needs the following tools:

- signoff (the project's sign-off tool, installed on the machine)
- ngspice 45
- Icarus Verilog and Yosys
- OpenROAD and the OpenROAD flow scripts under $FLOW_HOME
- KLayout with its Python module ($PYTHON_EXE), Magic and Netgen
- the IHP SG13G2 PDK under $PDK_ROOT
- Python 3 with numpy, scipy, matplotlib and pytest

The project is set up and checked with two commands.

```
make signoff
make test
```

`make signoff` runs the main job. It builds the co-simulation object, draws the all-pass section's layout and extracts it (`make extract`), then runs `signoff run signoff/comet_shift.toml` and `signoff run signoff/apf_section.toml` as a whole, both at once; it fails if either ends in FAIL or ERROR. `make test` runs the pytest suite and then the same sign-off runs, and CI runs it through .ci/run.

The extraction is two steps. `signoff extract layout/magic.toml apf_section` writes Magic's flat netlist to build/extracted/apf_section.spice, in which parallel npn13G2 units are merged into one device. layout/split_units.py then writes build/layout/apf_section_units.spice, with each merged device replaced by the schematic's unit instances under their own names, so that each unit keeps its own mismatch draw and probe. Both configurations take that netlist through their `extracted` key. `make layout-png` redraws doc/apf_section_layout.png, and `make plots RUN=build/signoff/comet_shift` redraws the datasheet's curves from one sign-off run (doc/plots.py). `make logic-test` runs the sequencer's testbenches alone, and `make crossed` the sweep of crossed corners outside CI.

The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

## 7 Documents

doc/datasheet.rst is the datasheet of the macro.

doc/design_review.rst holds the findings of the plan review and of the later reviews, and how each of them is covered.

doc/design_notes.rst records the design failures met, each with its cause and fix, the rate of the simulator, the crossed-corner sweep, the sequencer's checks and the error-and-noise model.
