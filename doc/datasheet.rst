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
capacitance as the tune moves (Sawtooth phase shifter paper, Section III),
and 14.1 ohm in each small-pair emitter trims the small path's gain against
the big path's loss through the emitter node. The first section of each path inverts its path through a Gilbert quad,
so path A covers two opposite quadrants and path B the other two. A slow
soft-switching Gilbert combiner hands the output from one path to the other
while both show the same phase. A 1.2 V SystemVerilog sequencer sets the
switch states through sg13_hv level shifters, and a test multiplexer brings
each pair's tail replica to one DC pin for production test.

The block diagram follows.

.. code-block:: text

               +--------+    +----------+    +----+    +----------+    +----+    +-----------+
   rf_in --AC--|  ppf   |-I--| section  |----| ef |-AC-| section  |----| ef |-AC-|           |
               | 2-stage|    | (inv_a)  |    +----+    | (static) |    +----+    | combiner  |-- rf_out
               |  RC    |-Q--| section  |----| ef |-AC-| section  |----| ef |-AC-| (sel_b)   |
               +--------+    | (inv_b)  |    +----+    | (static) |    +----+    +-----------+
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
     - On-chip loads to VCC, driving an npn13G2 pair behind 200 fF
   * - vtune_a_p/n, vtune_b_p/n
     - input
     - Differential, common mode VCC - 1.0 V, +/-0.3 V full scale, from
       1 kohm with 1 ns edges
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
source column says whether a figure comes from transistors with the drawn
and extracted all-pass section in all four places, or from the model.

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
     - 45.48 dB (tt only)
     - yes
     - transistors, drawn section
   * - eight_states
     - above 0 deg
     - 22.25 / 26.29 / 21.23 deg
     - yes
     - transistors, drawn section
   * - eight_states_turn
     - exactly 1 turn
     - 1 / 1 / 1 turns
     - yes
     - transistors, drawn section
   * - hbt_vce
     - at most 1.5 V
     - 1.267 / 1.377 / 1.142 V
     - yes
     - transistors, drawn section
   * - path_range
     - at least 100 deg
     - 127.8 / 126.5 / 127.3 deg
     - yes
     - transistors, drawn section
   * - gain_flatness
     - at most 0.6 dB
     - 0.2033 / 0.2659 / 0.332 dB
     - yes
     - transistors, drawn section
   * - gain_flatness_mismatch
     - at most 0.6 dB
     - 0.351 to 0.912 dB over 10 samples at tt
     - no (open item)
     - transistors, drawn section
   * - supply_phase
     - at most 0.5 deg
     - 0.1582 / 0.1559 / 0.1719 deg
     - yes
     - transistors, drawn section
   * - supply_gain
     - at most 0.05 dB
     - 0.04462 / 0.04724 / 0.04498 dB
     - yes
     - transistors, drawn section
   * - power
     - at most 65 mW
     - 53.02 mW (tt only)
     - yes
     - transistors, drawn section
   * - pair_ratio
     - at most 0.5 %
     - 0.1051 / 0.09404 / 0.1844 %
     - yes
     - transistors, drawn section
   * - spur
     - at most -33 dBc
     - -44.43 / -42.73 / -41.76 dBc
     - yes
     - model
   * - spur_stretch
     - at most -40 dBc (stretch)
     - -44.43 / -42.73 / -41.76 dBc
     - yes (stretch)
     - model
   * - model_agreement
     - at most 1 deg rms
     - 0.4951 / 0.3764 / 0.4883 deg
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

The figures come from the whole `signoff run` of both configurations on a
clean clone of commit b0bba91 through .ci/run. Over the ten fixed-seed
mismatch samples at tt the gain flatness reads 0.521, 0.912, 0.351, 0.484,
0.511, 0.573, 0.358, 0.449, 0.447 and 0.648 dB, eight of them within the
limit. These are a new set of draws since the parallel MOS units of the
extracted section were merged; the set before it read 0.48 to 1.18 dB
with seven over, on the same design and bench (signoff sim of gain_flat at
tt before the merge, design notes, Section 11.5). The tone margin is the shifted tone at 7.51 GHz over the largest
other tone within +/-500 MHz, from one 100 ns period of the transistor
run, with the staircase built from a law whose codes each start from
their own operating point; its worst tone is the k = +5 tone 50 MHz above
the carrier (-45.5 dBc), and the k = -3 tone reads -55.4 dBc. The path
range is judged twice on the same extracted netlist, by both
configurations.

The gain at each state over the circle and the spectrum of the serrodyne
run at tt follow.

.. image:: gain_states.png
   :width: 70 %

.. image:: serrodyne_spectrum.png
   :width: 70 %


6 Error-and-noise model
-----------------------

The model (cometshift/model.py) takes its parameters from three runs of the
whole macro at the corner that it judges: a route run of the four switch
states and a 0.3 V tune step, law runs of the sections and their V-to-I
converters at nine codes and of both paths at the eight codes between
them, each code from its own operating point, and a .noise run (design
notes, Section 14). The one-pass calibration measures the output
phase of each switch state at the nine codes, as a production test would,
and inverts it into the 256-step staircase through a monotone cubic. The
spur figures are taken from one period of the calibrated output at offsets
of 5.5 kHz, 55 kHz, 550 kHz, 2.5 MHz, 5 MHz and 10 MHz of either sign.

The model's figures at each corner are given in the following table, from
the run named in Section 5. The shares are the worst spur's level with one
effect alone and every other effect ideal; the staircase's own images
(about -48 dBc) stand under every share. The noise floor is an estimate:
ngspice has no periodic noise analysis, so it is the .noise output density
at rf_out at the operating point of code 0, over the output carrier of the
route run at 0 dBm, scaled by the input level at -3 and +3 dBm with the noise
held.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Worst spur, dBc
     - -44.4
     - -42.7
     - -41.8
   * - Offset of the worst spur, MHz
     - -10
     - -0.0055
     - 0.0055
   * - Tone of the worst spur from the carrier, MHz
     - -50
     - -0.0275
     - 0.0275
   * - Model against path sweep, deg rms
     - 0.50
     - 0.38
     - 0.49
   * - Largest phase error, deg
     - 0.83
     - 0.62
     - 0.82
   * - Gain error, dB rms
     - 0.067
     - 0.067
     - 0.059
   * - Share: gain over the tune (AM), dBc
     - -45.1
     - -43.2
     - -42.1
   * - Share: gain steps between switch states, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Share: calibrated phase error, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Share: tune settling, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Share: staircase alone, dBc
     - -47.9
     - -47.9
     - -47.9
   * - Handover gain step, dB
     - 0.05
     - 0.29
     - 0.29
   * - Handover phase step, deg
     - 0.33
     - 0.55
     - 0.15
   * - Tone margin under the serrodyne bench's conditions, dB
     - 44.5
     - 43.0
     - 41.8
   * - Its worst tone from the carrier, MHz
     - 50
     - 50
     - 50
   * - Output noise density, nV/rtHz (estimate)
     - 21.6
     - 25.0
     - 18.0
   * - Noise floor at -3 / 0 / +3 dBm, dBc/Hz (estimate)
     - -118.2 / -121.2 / -124.2
     - -120.2 / -123.2 / -126.2
     - -115.2 / -118.2 / -121.2

Under the serrodyne bench's own conditions (+10 MHz at 7.5 GHz, the
nine-point law at the path outputs, the inversion taken as 180 degrees)
the model's worst tone is the k = +5 tone at -44.5 dBc at tt, where the
transistor run shows the same tone as its worst at -45.5 dBc (both from
the run named in Section 5). The model
reads its k = -3 tone at -45.7 dBc against the transistors' -55.4 dBc
(design notes, Sections 14.5 and 14.8). The model's settling term comes
from the 6 ns after a 0.3 V tune step, so a slower tail is not in it.

.. image:: model_spur.png
   :width: 70 %

.. image:: path_law.png
   :width: 70 %


7 Production test
-----------------

A production test first reads each path's pair ratio at dc_test in test
mode (Section 4.2), which must lie within 0.5 % of 2:1. It then measures the
output phase of each of the four switch states (path A, path B inverted,
path A inverted, path B, each with the other path idle) at nine tune codes
from -0.3 to +0.3 V at the carrier, and writes each state's staircase as
the inverse of its nine-point law. The gain is not trimmed.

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

One all-pass section is drawn by layout/apf_section.py, a klayout.db script
that places the kit's PCells one at a time. The big and small pairs form a
common-centroid row of unit devices with dummies at both ends, the big quad
is an array of sixteen Nx = 2 units around the two emitter nodes whose
tracks swap sides at the centre line, and the compensation devices, the C0
halves and the tails are placed symmetrically about the centre. The drawn
section passes the kit's KLayout DRC with zero errors and matches its
schematic in netgen, and its capacitance-only extraction is simulated in
all four places of the macro. The section measures 9517.1 um2 (signoff's area figure in the same run).

.. image:: apf_section_layout.png
   :width: 80 %


10 Open items
-------------

The items in the following list stand in signoff/pending, which CI prints,
and are not met or not built.

- gain_flatness_mismatch: 0.35 to 0.91 dB over the ten fixed-seed samples
  at tt, two over the 0.6 dB limit (samples 2 and 10), after three
  recorded attempts; the set of draws before the MOS merge read 0.48 to
  1.18 dB with seven over (signoff sim of gain_flat at tt). The rest is a gain step between paths A and B
  and a balance error that flips with the inversion. A limiting stage
  before the combiner would take it; a per-chip A/B gain trim would be a
  calibration, which this uncalibrated row excludes.
- The planted big-pair mirror ratio of 2.1 does not fail the spur row: it
  raises the model's worst spur to -37.6, -35.7 and -40.5 dBc (tt,
  slow_cold, fast_hot), inside -33 dBc (the fault's runs in the sign-off
  run of Section 5), and the transistor serrodyne bench with it shows
  -37.7 dBc at tt (signoff sim in a copy with the patch, design notes,
  Section 14.4). pair_ratio catches the same slip.
- The supply step moves the gain 0.0546 and 0.0501 dB at two crossed
  corners outside sign-off (fast and hot at 3.0 V, and bcs passives
  against wcs transistors), over 0.05 dB (`make crossed` on the final
  design, design notes, Section 12.1).
- The output level at rf_out is 20.7 to 50.8 mV peak differential over the
  corners, against the plan's 250 mV.
