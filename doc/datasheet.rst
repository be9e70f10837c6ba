.. ===========================================================================
.. datasheet.rst  COMET-SHIFT serrodyne frequency-offset macro
.. ===========================================================================

COMET-SHIFT datasheet
=====================

1 Description
-------------

COMET-SHIFT is a serrodyne frequency-offset macro for IHP SG13G2. It moves a
7 to 8 GHz carrier by up to +/-10 MHz by turning its phase through 360
degrees along a sawtooth, and one macro is placed on every transmit element
of a MIMO radar chip. The output is the input shifted by the sawtooth's
frequency (Sawtooth phase shifter paper, Section II).

The macro is an interleaved two-path all-pass phase shifter. An RC
polyphase filter in rppd and cap_cmim makes the quadrature drive. Each path
is two first-order gm-C all-pass sections on npn13G2 cascodes whose
differential pairs have a 2:1 gain ratio, so each section tunes about 60
degrees. A Cbe compensation pair in each section holds the emitter-node
capacitance as the tune moves (Sawtooth phase shifter paper, Section III):
its current is the complementary side of the section's degenerated bipolar
V-to-I converter, so cascode plus compensation current is the converter's
tail at every code and the supply current does not move with the tune. A
14.1 ohm resistor in each small-pair emitter trims the small path's gain
against the big path's loss through the emitter node. The first section of
each path inverts its path through a Gilbert quad, so path A covers two
opposite quadrants and path B the other two. A slow soft-switching Gilbert
combiner hands the output from one path to the other while both show the
same phase; its pairs are capacitively degenerated, so their own offsets
barely step at a handover. A five-stage CML limiter follows the combiner
and drives rf_out. It removes the amplitude error left after the phase is
set (the gain step between the paths, the AM over the tune, the gain's move
with the supply), which the Sawtooth phase shifter paper (Section IV) names
as the limit of the spur-free range, and its last tail and loads set the
output level. A 1.2 V SystemVerilog sequencer sets the switch states
through sg13_hv level shifters, and a test multiplexer brings each pair's
tail replica to one DC pin for production test.

The block diagram follows.

.. code-block:: text

               +--------+    +----------+    +----+    +----------+    +----+    +-----------+    +---------+
   rf_in --AC--|  ppf   |-I--| section  |----| ef |-AC-| section  |----| ef |-AC-|           |    |         |
               | 2-stage|    | (inv_a)  |    +----+    | (static) |    +----+    | combiner  |-AC-| limiter |-- rf_out
               |  RC    |-Q--| section  |----| ef |-AC-| section  |----| ef |-AC-| (sel_b)   |    | 5 x CML |
               +--------+    | (inv_b)  |    +----+    | (static) |    +----+    +-----------+    +---------+
                             +----------+              +----------+
                    vtune_a --> vtoi x2 (path A)   vtune_b --> vtoi x2 (path B)
     clk, rst_n, test, down --> sequencer (1.2 V) --> level_shift x6 --> quad_driver x3, test mux
                          iref --> bias --> tails, cascode and quad levels; replicas --> test_mux --> dc_test


2 Ports
-------

The analog macro (design/comet_shift.sp) has the ports in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Level
   * - rf_in_p, rf_in_n
     - input
     - 7 to 8 GHz, 0 dBm +/-3 dB available from a 100 ohm differential
       source, AC coupled
   * - rf_out_p, rf_out_n
     - output
     - On-chip loads to VCC (270 ohm, 1.2 mA), at least 250 mV peak
       differential into an npn13G2 pair behind 200 fF
   * - vtune_a_p/n, vtune_b_p/n
     - input
     - Differential, common mode VCC - 1.0 V, +/-0.3 V full scale, from
       1 kohm with 1 ns edges; each pin draws 51 to 52 uA at tt into the
       level shifts of its path's two V-to-I converters (scratch operating
       points at -0.3, 0 and +0.3 V on ac0898a)
   * - iref
     - input
     - 50 uA into the bias block
   * - dc_test
     - output
     - Replica current times the sense resistor, 0.1 to 0.4 V, into
       1 Mohm and 10 pF
   * - inv_a, inv_b, sel_b, test_en, mux_sel0, mux_sel1
     - input
     - 1.2 V logic from the sequencer
   * - vcc, vdig, gnd
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V, ground

The sequencer (logic/sequencer.sv) has the ports in the following table, in
the 1.2 V domain.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Eight clocks a sawtooth period in run mode, 100 MHz at most; the
       tester clock in test mode
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - test
     - input
     - 1 selects test mode
   * - down
     - input
     - 1 counts the octants down, for a negative offset
   * - inv_a, inv_b, sel_b
     - output
     - Switch states, registered
   * - test_en, mux_sel[1:0]
     - output
     - Test multiplexer controls, registered

3 Operating conditions
----------------------

The macro is specified over the conditions in the following table. The
three sign-off corners combine them as given in Section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Typical
   * - Analog supply VCC
     - 3.0 to 3.6 V
     - 3.3 V
   * - Logic supply vdig
     - 1.08 to 1.32 V
     - 1.2 V
   * - Temperature
     - -20 to 85 C
     - 27 C
   * - Carrier
     - 7 to 8 GHz
     - 7.5 GHz
   * - Frequency offset
     - 5.5 kHz to 10 MHz, either sign
     - 10 MHz
   * - Input level
     - -3 to +3 dBm available
     - 0 dBm

4 Operation
-----------

4.1 Run mode
  The sequencer counts octants on each clock, eight a sawtooth period, and
  sets the switch states of the following table. For a positive offset it
  counts up and the tune staircases rise; with down asserted it counts down.
  Each path covers its quadrant and an overlap on both sides, is handed
  over at a quadrant boundary while both paths show the same phase, and is
  inverted and retuned in the middle of its idle quadrant, one octant
  before it is used again.

  .. list-table::
     :header-rows: 1

     * - Octant
       - 0
       - 1
       - 2
       - 3
       - 4
       - 5
       - 6
       - 7
     * - sel_b
       - 0
       - 0
       - 1
       - 1
       - 0
       - 0
       - 1
       - 1
     * - inv_a
       - 0
       - 0
       - 0
       - 1
       - 1
       - 1
       - 1
       - 0
     * - inv_b
       - 0
       - 1
       - 1
       - 1
       - 1
       - 0
       - 0
       - 0

  The tune staircase of each path is the inverse of that path's measured
  phase law (Section 6), 256 steps a period, generated with the clock from
  one time base. The quadrant boundary of the staircase lies at the centre
  of the sel_b edge, which arrives a register, a level shifter and a quad
  driver after the clock: 0.88 ns at tt (sel_b_edge_ns of the states
  bench). The serrodyne bench places it 0.6 ns after the clock, which the
  paths' overlap absorbs (design notes, Section 14.5).

4.2 Test mode
  With test asserted, the sequencer holds the switch states low, asserts
  test_en and steps mux_sel through A big, A small, B big and B small on
  the tester clock. The multiplexer connects the selected tail replica to
  one cascoded PMOS mirror into the sense resistor at dc_test, and each
  path's pair ratio is the ratio of its two readings. One mirror serves
  every state, so its gain and the tester's load cancel in the ratio.

5 Characteristics
-----------------

The figures in the following table are the rows of the specification, each
at every corner it is judged at, from the run named below the table. The
source column says whether a figure comes from transistors, with the drawn
and extracted polyphase filter, all-pass section (in all four places),
combiner and limiter and every other block as its schematic, or from the
model.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 14 14

   * - Row
     - Limit
     - Figure (tt / slow_cold / fast_hot)
     - Met
     - Source
   * - main_tone
     - at least 20 dB
     - 52.01 dB (tt only)
     - yes
     - transistors, four drawn blocks
   * - eight_states
     - above 0 deg
     - 23.84 / 28.13 / 22.09 deg
     - yes
     - transistors, four drawn blocks
   * - eight_states_turn
     - exactly 1 turn
     - 1 / 1 / 1 turns
     - yes
     - transistors, four drawn blocks
   * - hbt_vce
     - at most 1.5 V
     - 1.272 / 1.383 / 1.252 V
     - yes
     - transistors, four drawn blocks
   * - path_range
     - at least 100 deg
     - 128.3 / 127.0 / 128.0 deg
     - yes
     - transistors, four drawn blocks
   * - gain_flatness
     - at most 0.6 dB
     - 0.0066 / 0.0082 / 0.0095 dB
     - yes
     - transistors, four drawn blocks
   * - gain_flatness_mismatch
     - at most 0.6 dB
     - 0.014 to 0.210 dB over 10 samples at tt
     - yes
     - transistors, four drawn blocks
   * - supply_phase
     - at most 0.5 deg
     - 0.3140 / 0.3627 / 0.2770 deg
     - yes
     - transistors, four drawn blocks
   * - supply_gain
     - at most 0.05 dB
     - 0.00483 / 0.00490 / 0.00761 dB
     - yes
     - transistors, four drawn blocks
   * - power
     - at most 65 mW
     - 60.61 mW (tt only), the macro alone, mean over the nine calibration codes
     - yes
     - transistors, four drawn blocks
   * - pair_ratio
     - at most 0.5 %
     - 0.1051 / 0.09404 / 0.1844 %
     - yes
     - transistors, four drawn blocks
   * - spur
     - at most -33 dBc
     - -47.91 / -47.91 / -47.91 dBc
     - yes
     - model, calibrated at each corner
   * - spur_stretch
     - at most -40 dBc (stretch)
     - -47.91 / -47.91 / -47.91 dBc
     - yes (stretch)
     - model, calibrated at each corner
   * - model_agreement
     - at most 1 deg rms
     - 0.3181 / 0.4190 / 0.3615 deg
     - yes
     - model against transistors
   * - sequencer_bench
     - 0 errors
     - 0 errors
     - yes
     - RTL and gates
   * - sequencer_reset
     - 0 outputs
     - 0 outputs
     - yes
     - RTL and gates
   * - flow_violations
     - 0
     - 0 violations
     - yes
     - routed layout
   * - flow_slack_slow
     - at least 0 ns
     - 0.3258 ns
     - yes
     - routed layout
   * - flow_slack_fast
     - at least 0 ns
     - 0.1092 ns
     - yes
     - routed layout
   * - output_level (own row)
     - at least 250 mV
     - 439.2 / 477.4 / 397.2 mV peak differential
     - yes
     - transistors, four drawn blocks
   * - limiter_input (own row)
     - at least 13 mV
     - 26.3 / 37.3 / 15.8 mV peak differential
     - yes
     - transistors, four drawn blocks
   * - handover_spur (own row)
     - at most -33 dBc
     - -66.8 / -63.7 / -73.4 dBc
     - yes
     - transistors, four drawn blocks
   * - handover_spur_mismatch (own row)
     - at most -33 dBc
     - -43.8 to -68.1 dBc over 10 samples at tt
     - yes
     - transistors, four drawn blocks
   * - table_law_error (own row)
     - at most 0.1 deg
     - 0.0903 / 0.0864 / 0.0892 deg
     - yes
     - model
   * - limiter_am_slope (own stretch row)
     - at most 0.1
     - 0.0049 / 0.0060 / 0.0812
     - yes (stretch)
     - transistors, drawn limiter alone

The figures come from the whole `signoff run` of all five configurations on
a clean clone of commit 5820015 through .ci/run. The rows marked as own
rows are the project's, beside the specification's. The power row is the
mean supply power over the nine calibration codes that each path sweeps,
both paths stepped together up and down with the carrier on; over the codes
it reads 60.51 to 60.76 mW. Over the ten fixed-seed mismatch samples at tt
the gain flatness reads 0.0597, 0.0328, 0.0352, 0.0400, 0.0671, 0.1268,
0.0141, 0.2099, 0.1533 and 0.0620 dB (samples 1 to 10). The tone margin is
the shifted tone at 7.51 GHz over the largest other tone within +/-500 MHz,
from one 100 ns period of the transistor run, with the staircase built from
a law whose codes each start from their own operating point; its worst tone
is the k = +3 tone 30 MHz above the carrier (-52.0 dBc), and the k = -3
tone reads -52.8 dBc. The output steps by 1.11 degrees and 0.011 dB across
a handover in that run. The path range is judged twice, by the macro's
configuration and by the section's own.

The gain at each state over the circle and the spectrum of the serrodyne
run at tt follow.

.. image:: gain_states.png
   :width: 70 %

.. image:: serrodyne_spectrum.png
   :width: 70 %



5.1 Output stage
  The limiter sets the output level with its last tail and loads, so the
  level follows the rppd corner and the temperature, not the chain's gain.
  The following table gives, at every sign-off and crossed corner, the
  smallest output level and the smallest limiter input over the sixteen
  static states (gain_flat, whole macro), and the limiter alone at its
  smallest input of 9 mV: the largest AM slope with and without 3-sigma
  offsets, and the AM-to-PM with the offsets (limiter bench).

  ============  ===========  ============  ==========  ==============
  Corner        Output, mV   Limiter       AM slope    AM-to-PM,
                             input, mV                 deg/dB
  ============  ===========  ============  ==========  ==============
  tt            439.2        26.3          0.005       -0.44
  slow_cold     477.4        37.3          0.006       -0.50
  fast_hot      397.2        15.8          0.081       -0.27
  cold_high     478.9        38.2          0.006       -0.46
  hot_low       395.4        15.4          0.081       -0.28
  fast_rc_slow  486.0        41.4          0.010       -0.49
  slow_rc_fast  392.5        16.2          0.061       -0.24
  ============  ===========  ============  ==========  ==============

  The output and input levels of the sign-off corners come from the run of
  Section 5, and those of the crossed corners from `make crossed` on
  ac0898a (design notes, Section 12.4). The limiter figures come from the
  limiter bench in the run of Section 5 and, for the crossed corners, from
  the same bench under sweeps/crossed.toml in that run on ac0898a. At
  8 GHz the limiter input is about 0.84 times its 7.5 GHz level, and at
  -3 dBm the combiner carrier at fast_hot is 11.9 mV, so 9 mV covers the
  band and the input range.

5.2 Drawn blocks alone
  Each drawn block has its own configuration, in which its locked row is
  judged with that block extracted and every other cell as its schematic.
  The following table gives those rows from the same sign-off run.

  .. list-table::
     :header-rows: 1

     * - Configuration
       - Row
       - Limit
       - Figure (tt / slow_cold / fast_hot)
     * - apf_section
       - path_range
       - at least 100 deg
       - 128.2 / 126.9 / 128.2 deg
     * - ppf
       - eight_states
       - above 0 deg
       - 25.45 / 29.59 / 24.22 deg
     * - combiner
       - gain_flatness
       - at most 0.6 dB
       - 0.0296 / 0.0281 / 0.0368 dB
     * - limiter
       - supply_gain
       - at most 0.05 dB
       - 0.00480 / 0.00489 / 0.00746 dB

  Every block configuration ends SIGNOFF PASS, with zero DRC errors and
  matched LVS. The combiner's own gain flatness reads higher than the
  macro's, where every other drawn block is extracted too; in the
  combiner's configuration the four all-pass sections, the filter and the
  limiter are schematics without wiring. Which of them makes the
  difference was not traced.

6 Error-and-noise model
-----------------------

The model (cometshift/model.py) takes its parameters from runs of the whole
macro at the corner that it judges: the four switch states and the law of
the sections and their V-to-I converters at nine codes and of both paths at
the eight codes between them, each from its own operating point, a handover
run with a 0.3 V tune step, the limiter block alone over its input level,
three short runs of the carrier at -3, 0 and +3 dBm, and a .noise run
(design notes, Section 14). The limiter is carried as its static AM-to-AM
and AM-to-PM curve, the handover as the share of path B against time that
the handover run reads, and the law as the model plus its measured residual
against the transistors at all seventeen codes. The one-pass calibration
measures the output phase of each switch state at the nine codes, as a
production test would, and inverts it into the 256-step staircase through a
monotone cubic. The calibration is made at the temperature and supply of
the corner that is judged. A staircase measured at one temperature or
supply and used at another is not covered by the spur figures. The spur
figures are taken from one period of the calibrated output at offsets of
5.5 kHz, 55 kHz, 550 kHz, 2.5 MHz, 5 MHz and 10 MHz of either sign.

The model's figures at each corner are given in the following table, from
the run named in Section 5. The shares are the worst spur's level with one
effect alone and every other effect ideal; the staircase's own images
(-47.9 dBc) stand under every share. The noise floor is an estimate:
ngspice has no periodic noise analysis, so it is the .noise density at the
limiter's input, the combiner output, at the operating point of code 0,
less the amplitude half that the limiter removes, over the combiner's
carrier read in a run at each input level.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Worst spur, dBc
     - -47.91
     - -47.91
     - -47.91
   * - Offset of the worst spur, MHz
     - 0.055
     - 0.055
     - 0.055
   * - Model against path sweep, deg rms
     - 0.32
     - 0.42
     - 0.36
   * - Largest phase error, deg
     - 0.58
     - 0.73
     - 0.68
   * - Gain error, dB rms
     - 0.067
     - 0.066
     - 0.065
   * - Calibrated law error, largest, deg (A / B)
     - 0.53 / 0.53
     - 0.79 / 0.79
     - 0.33 / 0.32
   * - Share: gain over the tune (AM), dBc
     - -47.9
     - -47.9
     - -47.9
   * - Share: gain steps between switch states, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Share: calibrated phase error, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Share: handover, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Share: tune settling, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Handover start and 10 to 90 % time, ns
     - 0.05, 0.23
     - 0.30, 0.25
     - -0.01, 0.22
   * - Handover phase step, deg
     - 0.28
     - 0.45
     - 0.08
   * - Tone margin under the serrodyne bench's conditions, dB
     - 57.5
     - 56.3
     - 54.3
   * - Combiner carrier at -3 / 0 / +3 dBm, mV peak differential
     - 20.3 / 26.3 / 32.2
     - 29.7 / 37.4 / 43.9
     - 11.9 / 15.9 / 20.3
   * - Noise density at the combiner output, nV/rtHz (estimate)
     - 15.4
     - 17.5
     - 13.1
   * - Noise floor at -3 / 0 / +3 dBm, dBc/Hz (estimate)
     - -122.4 / -124.7 / -126.4
     - -124.6 / -126.6 / -128.0
     - -119.2 / -121.7 / -123.8

The staircase's own images set the worst spur at every corner: with every
other effect alone the model reads the staircase's level, -47.9 dBc, at the
offset of 55 kHz. The second all-pass section of the selected path gives 50
to 53 % of the noise power, then its followers (12 to 14 %), the combiner
(10 to 15 %), the first section (7 to 13 %) and the second section's V-to-I
converter (6 to 8 %), whose level-shift dividers add their resistor noise
to the tune; the model lists the eight largest blocks, and the limiter is
not among them at any corner. The floor misses the -130 dBc/Hz at 0 dBm
that was aimed at (design review, Section 7.1). On nine of the ten
fixed-seed mismatch samples at tt the worst spur reads -47.91 dBc and the
agreement 0.28 to 0.53 degrees rms (make model-samples on ac0898a); sample
3 lost the operating point of its .noise run and gave no figure (design
notes, Sections 1.15 and 18.5). A drift of each path while its code ramps,
1.5 to 2 degrees behind the wanted phase, is not in the model; the
serrodyne run bounds it, with every tone at -52.0 dBc or lower at tt
(design notes, Section 14.11).

The model also sizes the tune logic's calibration table, which holds 33
10-bit codes for each switch state over its 90 degrees with linear
interpolation between them. The table adds at most 0.0903, 0.0864 and
0.0892 degrees to the calibrated law error at tt, slow_cold and fast_hot
(table_law_error, design notes, Section 17.1). The tune logic and the tune
DAC that would use it are not part of the macro yet (Section 10).

.. image:: model_spur.png
   :width: 70 %

.. image:: path_law.png
   :width: 70 %


7 Production test
-----------------

A production test first reads each path's pair ratio at dc_test in test
mode (Section 4.2), which must lie within 0.5 % of 2:1. It then measures
the output phase of each of the four switch states (path A, path B
inverted, path A inverted, path B, each with the other path idle) at nine
tune codes from -0.3 to +0.3 V at the carrier, and writes each state's
staircase as the inverse of its nine-point law. The spur figures of
Sections 5 and 6 hold only for a staircase measured at the temperature and
supply of use. The gain is not trimmed.

8 Logic
-------

The sequencer is synthesised by Yosys and taken through the stock OpenROAD
flow for IHP SG13G2 by one configuration (flow/config.mk) and a per-corner
timing script (flow/corner_timing.tcl), run by the flow bench. It is timed
at a 10 ns clock (100 MHz) with a 5 % early and late derate on cell and net
delays, against the slow (1.08 V, 125 C, extraction x 1.11) and fast
(1.32 V, -40 C, extraction x 0.89) Liberty. The routed block of the run
named in Section 5 is summarised in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow corner
     - Fast corner
   * - Worst setup slack
     - 6.806 ns
     - 7.391 ns
   * - Worst hold slack
     - 0.326 ns
     - 0.109 ns
   * - Routing DRC and antenna violations
     - 0
     - 0

The block holds 39 standard cells (704 um2, eight flip-flops) in a
55.7 x 56.7 um core, which the stock power grid's top-metal straps need,
inside a 91.2 x 94.5 um die. The self-checking testbench compares every
output with its own model of the octant table after each of about 2200
clock edges (10995 checks), in run mode up and down, through the four mux
states of test mode and across mode changes in both directions. The reset
test asserts rst_n at power-up and from every octant and mux state and
checks that every output is known and at its reset value (486 checks).
Both run on the RTL and on the gate netlist (design notes, Section 13).


9 Layout
--------

Four blocks are drawn, each by its own klayout.db script in layout/ that
places the kit's PCells one at a time: the polyphase filter, the all-pass
section (in all four places of the paths), the combiner and the limiter.
So the RF path from rf_in to rf_out runs on extracted layout except for
the followers and the interstage couplings of the paths. Each block
passes the kit's KLayout DRC with zero errors and matches its schematic
in netgen. Each script also measures every part of N+Activ outside NWell
against the latch-up rule (LU.b, at most 20 um to a substrate tie), which
the kit's deck checks only per polygon, and writes no GDS beyond it: the
largest distances are 12 um in the all-pass section, 13 um in the
combiner and 12.5 um in the limiter (`make layout` in the run of
Section 5; design notes, Section 16.6). Each block's capacitance-only extraction, with every drawn unit
device as its own instance and mismatch draw, is what the macro's
configuration simulates. The following table gives each block's size,
from signoff's area figure in the run of Section 5, and the matching it
uses.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Block
     - Area
     - Matching
   * - ppf
     - 8143 um2 (101.7 x 80.1 um)
     - One branch of both stages drawn once and placed four times, turned
       by 90 degrees about the centre; coupling capacitors mirrored on the
       input side, four identical bias-resistor rows on the output side
   * - apf_section
     - 9517 um2
     - Common-centroid pair row with end dummies, big-quad array around
       the two emitter nodes whose tracks swap sides at the centre line,
       compensation devices, C0 halves and tails symmetric about the
       centre
   * - combiner
     - 11632 um2 (103.1 x 112.9 um)
     - Path B the mirror image of path A; pair units and steering devices
       on common centroids; the two loads side by side at the centre
       line; the halves of each path's two tails crossed between two rows
   * - limiter
     - 14745 um2 (264.0 x 55.9 um)
     - Common-centroid A B B A rows of unit devices in the first and
       output stages, interdigitated pairs in the middle stages, loads and
       coupling cells mirrored about each stage's centre, p and n tracks
       1.6 um apart

The layouts of the four blocks follow, in the order of the table.

.. image:: ppf_layout.png
   :width: 70 %

.. image:: apf_section_layout.png
   :width: 80 %

.. image:: combiner_layout.png
   :width: 70 %

.. image:: limiter_layout.png
   :width: 90 %


10 Open items
-------------

The items in the following list stand in signoff/pending, which CI prints.
Every row of the specification is met; what stays open are planted cases
that no longer fail their row and the on-chip tune DAC and its logic,
which the specification leaves to later work.

- The planted path-B combiner tail of 20 units a side in place of 24
  (drawn and in the schematic), and the planted big-pair mirror ratio of
  2.1, no longer fail the spur row: the limiter removes the gain errors by
  which they moved it, and with either patch the model reads the
  staircase's own level of -47.9 dBc at every corner (the faults'
  runs in the sign-off run of Section 5). pair_ratio still catches the
  mirror slip. A quad-driver line cap drawn a hundred times too large,
  which slows the sel_b edge past the end of the outgoing path's range,
  fails the spur row in their place.
- Every bench drives the four tune inputs from its own staircase, since
  the tune DAC and the tune logic that would feed it are not part of the
  macro. A first cut of the tune logic closed 250 MHz with 17 table
  entries but drew 10.65 mW on its fast clock against a 0.9 mW budget,
  and missed the slow corner with the 33 entries that the table needs;
  a first placement of the DACs in the macro met an ngspice limit on the
  macro's port count (design notes, Sections 17.2 and 17.3). Only the
  calibration table's sizing is built.

Two figures fall short of what was aimed at without failing a row. The
noise floor estimate at 0 dBm is -124.7 dBc/Hz at tt against the -130
dBc/Hz aimed at (Section 6). The supply step moves the phase 0.28 to 0.36
degrees at the sign-off corners, within the 0.5 degree limit but over the
plan's 0.2 degree target, because the limiter's delay moves with the supply;
at slow_cold the V-to-I converters' tails add about 0.01 degree (design
notes, Section 18.5).
