# COMET-SHIFT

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

The table below gives the transistor-level figures against the limits of the specification. Each figure is the worst over the corners that the row names. Every block is simulated as its transistor schematic, except the all-pass section, which is its extracted layout (capacitance only) in all four places.

| Row                    | Limit                        | Figure    | Worst at                | Met | Source                   |
|------------------------|------------------------------|-----------|-------------------------|-----|--------------------------|
| main_tone              | at least 20 dB               | 34.9 dB   | tt (the only corner)    | yes | extracted section        |
| eight_states           | smallest advance above 0 deg | 21.8 deg  | fast_hot                | yes | extracted section        |
| eight_states_turn      | exactly 1 turn               | 1 turn    | every corner            | yes | extracted section        |
| hbt_vce                | at most 1.5 V                | 1.38 V    | slow_cold               | yes | extracted section        |
| path_range             | at least 100 deg             | 125.6 deg | slow_cold               | yes | extracted section        |
| gain_flatness          | at most 0.6 dB               | 0.37 dB   | fast_hot                | yes | extracted section        |
| gain_flatness_mismatch | at most 0.6 dB               | 1.40 dB   | tt, fixed-seed sample 4 | no  | extracted section        |
| supply_phase           | at most 0.5 deg              | 0.35 deg  | fast_hot                | yes | extracted section        |
| supply_gain            | at most 0.05 dB              | 0.068 dB  | fast_hot                | no  | extracted section        |
| power                  | at most 65 mW                | 53.3 mW   | tt (the only corner)    | yes | extracted section        |
| pair_ratio             | at most 0.5 %                | 0.18 %    | fast_hot                | yes | extracted section        |

The figures come from the whole `signoff run` of both configurations on a clean clone of commit 7d48a84 through .ci/run (final run of this landing, 1701 s). Over the ten mismatch samples the gain flatness reads 0.35 to 1.40 dB, six of them within the limit. path_range is judged twice on the same extracted netlist, by signoff/comet_shift.toml and by signoff/apf_section.toml, which also holds the section's layout to zero DRC errors and an LVS match (area 9517 um2). The tone margin is the shifted tone at 7.51 GHz over the largest other tone at 7.5 GHz + k x 10 MHz within +/-500 MHz, from a DFT over one sawtooth period. Its worst tone is the k = -3 tone at -34.95 dBc (design notes 10.1).

The two missed rows stand in signoff/pending with their attempts and causes. gain_flatness_mismatch has three recorded attempts and is left open for now. The rows of parts not built yet stand there too: the Python error-and-noise model (spur, model agreement), the sequencer's own bench and reset test, and the OpenROAD flow of the sequencer. The output level is 20.5 to 48.5 mV peak differential at rf_out over the corners (gain_flat, out_mv), against the plan's 250 mV, and is listed there as well.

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

The benches are plain ngspice decks in benches/ (power, tune_range, gain_flat, supply_step and pair_ratio) and two Python command benches (serrodyne and states) that write their own decks. Every transient starts from the operating point with DC supplies, and every bench fails when its log shows that ngspice fell back to a transient operating point (design notes, Sections 1.3 and 1.5).

The benches run at the corners in the table below.

| Corner    | Process | VCC   | vdig   | Temperature | Resistor, capacitor and HBT models |
|-----------|---------|-------|--------|-------------|------------------------------------|
| tt        | tt      | 3.3 V | 1.2 V  | 27 C        | typical                            |
| slow_cold | ss      | 3.0 V | 1.08 V | -20 C       | wcs                                |
| fast_hot  | ff      | 3.6 V | 1.32 V | 85 C        | bcs                                |

The crossed corners (slow and cold at 3.6 V, fast and hot at 3.0 V, passives against transistors) are a sweep outside CI, `make crossed`, whose results stand in the design notes.

The serrodyne bench measures the phase law of both paths in a short stepped run at 17 codes and builds the compressed 256-step staircase from the nine-point law. It then runs one full 100 ns sawtooth period for a +10 MHz offset, with the sequencer co-simulated in Icarus through the d_cosim model of ngspice. The tone margin is taken by a DFT over exactly one period.

The measurement code is the Python package cometshift, which is tested with pytest.

## 6 Getting started

The project needs the following tools:

- signoff (the project's sign-off tool, installed on the machine)
- ngspice 45
- Icarus Verilog
- KLayout with its Python module ($PYTHON_EXE), Magic and Netgen
- the IHP SG13G2 PDK under $PDK_ROOT
- Python 3 with numpy, scipy and pytest

The project is set up and checked with two commands.

```
make signoff
make test
```

`make signoff` runs the main job. It builds the co-simulation object, draws the all-pass section's layout and extracts it (`make extract`), then runs `signoff run signoff/comet_shift.toml` and `signoff run signoff/apf_section.toml` as a whole; it fails if either ends in FAIL or ERROR. `make test` runs the pytest suite and then the same sign-off runs, and CI runs it through .ci/run.

The extraction is two steps. `signoff extract layout/magic.toml apf_section` writes Magic's flat netlist to build/extracted/apf_section.spice, in which parallel npn13G2 units are merged into one device. layout/split_units.py then writes build/layout/apf_section_units.spice, with each merged device replaced by the schematic's unit instances under their own names, so that each unit keeps its own mismatch draw and probe. Both configurations take that netlist through their `extracted` key. `make layout-png` redraws doc/apf_section_layout.png.

The last line of a signoff run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which CI prints.

## 7 Documents

doc/design_review.rst holds the findings of the plan review and how each of them is covered.

doc/design_notes.rst records the design failures met, each with its cause and fix, the rate of the simulator, and the crossed-corner sweep.
