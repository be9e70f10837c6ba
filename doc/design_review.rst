.. ===========================================================================
.. design_review.rst  findings of the plan review and their cover
.. ===========================================================================

Design review
=============

1 Scope
-------

The plan was read against the specification before any circuit was drawn,
by reviewers who had no part in it. Each finding below was worked as a
concrete case with numbers, and the plan was changed before design started.
A second reading of the plan added cases 13 to 15. No limit was eased for
any of them.

2 Findings
----------

The findings, their severity, the fix taken and the run that now covers
each are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Q2 with its collectors on the section outputs sat at 1.68 V VCE
       (1.88 V at -20 C), over the 1.5 V limit.
     - serious
     - Each Q2 half returns through its own npn13G2 cascode, base at the
       quad level, so Q2 and cascode sit near one VBE each.
     - hbt_vce at every corner (states bench, largest VCE of every
       npn13G2 under the macro).
   * - 2
     - A V-to-I collector on the Q2 common emitter had negative VCE, so Q2
       got no current; one collector feeding both emitter nodes would short
       them.
     - serious
     - The complement is folded through sg13_hv PMOS and NMOS mirrors
       (1:8 inside the fold) into the Q2 sink (replaced by finding 62).
       The injecting side is two matched halves, one per emitter node.
     - tune_range prints the cascode plus compensation current of one node
       at both tune extremes.
   * - 3
     - The range budget left out the emitter resistance; unit quads give
       only about 73 degrees a path at slow_cold.
     - serious
     - Quads of Nx = 8, C0 centred at the geometric-mean current.
     - path_range at every corner.
   * - 4
     - NMOS replicas hung the sense resistor from VCC, so the tester's
       1 Mohm load drew current in every state and a perfect 2:1 read
       -0.54 %.
     - serious
     - The selected replica drives one cascoded sg13_hv PMOS mirror into a
       grounded rppd sense resistor; mirror and tester load cancel in the
       ratio.
     - pair_ratio at every corner with the 1 Mohm, 10 pF tester load.
   * - 5
     - A transient law sweep and a 200 ns pair_ratio run with the carrier on
       took the serrodyne and pair_ratio benches past their time-outs.
     - serious
     - The serrodyne bench measures its law in a short stepped run and
       sets its minutes; pair_ratio runs with the RF input quiet.
     - CI run time printed by .ci/run; simulator rate in the design notes.
   * - 6
     - A planted fault that widened the big-pair tail could not fail
       pair_ratio, because the replica still read 2:1.
     - serious
     - The planted fault changes the big-pair bias mirror ratio, which
       moves tail and replica together.
     - The big_pair_mirror_ratio fault fails spec:pair_ratio. Its effect
       on the model's worst spur waits for the model (signoff/pending).
   * - 7
     - A sel_b edge of up to 1.5 ns let the outgoing path fly back while
       still partly selected, near -44 dBc.
     - minor
     - Edge of 1 ns at most. The outgoing path keeps tracking the ramp
       through the edge and only drops at its own inversion.
     - states (sel_b edge delay) and main_tone.
   * - 8
     - The plan gave an inversion a quarter period to settle; the table
       gives one octant.
     - minor
     - Text corrected.
     - states and main_tone.
   * - 9
     - A 0.6 dB gain step between paths A and B alone gives -32.9 dBc.
     - minor
     - A/B step budgeted at 0.2 dB.
     - gain_flat prints ab_step_db.
   * - 10
     - C0 sized at the arithmetic-mean current without node capacitance put
       the centre at 6.2 to 6.7 GHz.
     - minor
     - Re-centred with finding 3.
     - path_range.
   * - 11
     - The supply step of vdd - 0.1 V took slow_cold to 2.9 V.
     - minor
     - The step goes toward mid-supply (3.0 to 3.1 V, 3.3 to 3.2 V, 3.6 to
       3.5 V).
     - supply_phase and supply_gain.
   * - 12
     - The polyphase filter's quadrature error shrinks the handover overlap.
     - minor
     - Counted in the overlap budget. The filter's poles were moved to 6.1
       and 9.0 GHz, which keeps the error at or below 1.1 degrees.
     - path_range and main_tone.
   * - 13
     - The spur model takes its parameters from single-section runs, so it
       sees no gain or phase step between paths A and B. A 0.6 dB step
       alone misses -33 dBc while the model could report -40 dBc.
     - serious
     - The model must take each path's gain and phase at every handover
       from a run of the filter, both paths and the combiner at the
       operating level, at the same corner.
     - Not built yet: the model is listed in signoff/pending with this rule.
   * - 14
     - The path range binds on the extracted section, but a schematic bench
       can report 103 degrees where the layout's emitter wiring leaves 99.
     - serious
     - tune_range must simulate the extracted section in all four places
       and fail without it. The V-to-I floor is in the range budget.
     - The section is drawn. tune_range in signoff/apf_section.toml
       simulates the extracted section in all four places and fails when
       the layout is missing; signoff/comet_shift.toml simulates the same
       netlist in every transistor bench.
   * - 15
     - The test mux read one section of each path, so a 5 % ratio error in
       the other section passed.
     - serious
     - Each mux input sums the matching replicas of both sections of its
       path, with four switch states as before.
     - pair_ratio reads the sum (path.sp ties the replicas of both
       sections).

3 Review of the first landing
-----------------------------

The first landing was rerun at tt in scratch copies, and the faults below
were found. The following table gives each with its fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Under mismatch the gain varied 3.3 to 10.1 dB over 360 degrees. Q2's
       halves shared base and emitter, so HBT area set their DC split,
       which returned into the loads and passed DC-coupled into
       undegenerated pairs.
     - serious
     - A 1 kohm emitter resistor on each Q2 half (replaced by finding 62),
       bypassed across the halves at 7.5 GHz; AC coupling after every follower; big quads and combiner
       pairs as unit devices with their own draws (design notes 9.2 to
       9.4). The row improved to 0.35 to 1.40 dB over the ten samples
       on the drawn section, four over the limit, and stays open after three
       attempts.
     - gain_flatness_mismatch, ten samples at tt.
   * - 17
     - A 100 mV supply step moved the phase 0.81 degrees and the gain
       0.104 dB; the bias lines moved 0.26 %.
     - serious
     - Line diodes cascoded by the cascode line, a triple-stacked reference,
       the cascode line raised (design notes 2.5). The lines now move
       0.06 to 0.11 %. supply_phase now holds at 0.27 to 0.35 degrees;
       supply_gain still misses at 0.067 to 0.068 dB, and the rest lies
       in HBT substrate capacitance and the follower tails (design notes
       2.6).
     - supply_phase and supply_gain at every corner.
   * - 18
     - The quad control lines overshot to a 0.48 V swing against 0.25 V and
       settled 3 to 5 ns after the edge.
     - serious
     - No feed-forward caps; the driver pair switches into line resistors
       with a cap across the lines, a single-pole edge (design notes 7.3).
     - states prints quad_level_error_mv, the swing error 2 ns after each
       logic edge: 4.7, 15.8 and 69 mV at fast_hot, tt and slow_cold. The
       overshoot is gone, but at slow_cold the level shifter's delay at
       1.08 V takes most of the 2 ns, so the few-mV aim is met at fast_hot
       only (design notes 7.4).
   * - 19
     - The worst serrodyne tone lay at -30 MHz, an error that repeats each
       quadrant, 32.5 dB down.
     - serious
     - Contributors bounded by bench figures: the nine-point law's residual,
       the gain and phase steps at the handovers (serrodyne bench) and the
       quad settling (states bench); see design notes 10.1. The main
       cause was the bench's own stepped law, read before it settled
       (finding 34).
     - main_tone, and the serrodyne figures handover_gain_db,
       handover_phase_deg and tone_m3_dbc.
   * - 20
     - CI took 47 minutes, and the serrodyne bench stopped itself after 35
       minutes of wall time on a loaded machine, leaving main_tone without
       a value.
     - serious
     - No wall-clock limit in any bench; every bench starts from the
       operating point and fails on a transient-op fallback; the serrodyne
       runs at trapezoidal 8 ps, 3.4 times faster with the margin within
       0.3 dB; the states bench runs 26 ns (design notes 1.3, 1.4).
     - CI time printed by .ci/run: 1701 s for the final clean-clone run
       of this landing (design notes 1.4).
   * - 21
     - The polyphase filter's 30 ohm loads throw away about 20 dB of drive,
       and rf_out reached about 69 mV peak differential against 250 mV.
     - minor
     - Not fixed: the coupling and the Q2 degeneration cost 2.6 dB more.
       Stays in signoff/pending with the measured level.
     - output_level in signoff/pending; gain_flat prints out_mv, 20.5 to
       48.5 mV peak differential over the corners with the drawn section.
   * - 22
     - Sizing comments gave values that the simulation did not show (load
       406 ohm against 436 ohm, output VCC - 0.32 V against VCC - 0.365 V).
     - minor
     - Comments give simulated values.
     - Read of design/ against the operating point at tt.

4 Review of the changed section
-------------------------------

The change of 3 (coupling, the Q2 return, unit devices) was reviewed before
it was drawn, by a reviewer who had no part in it, against the specification
and the changed plan, with scratch operating-point, AC and transient runs.
The findings are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - With Q2 returned to VCC and unit devices, the gain step between the
       paths still reached 0.65 dB in one of seven samples (AC at tt, rms
       0.34 dB), and the combiner at about 10 mV passes it 1:1.
     - serious
     - Not fixed. A trim of the A/B gain or a limiting stage before the
       combiner would be needed; unit devices give only square-root gains.
     - gain_flatness_mismatch (open).
   * - 24
     - With Q2 returned to VCC the section output moved 0.16 to 0.35 V with
       the tune, 0.095 dB and 0.48 degrees of path gain per 0.1 V, about
       0.19 dB of AM over a path's range and a sawtooth tone near -49 dBc.
     - minor
     - Q2 returns into the loads again, degenerated, so the load current
       is constant (design notes 9.4).
     - gain_flatness at every corner.
   * - 25
     - tune_range probed Q2 and quad devices that the change renamed.
     - minor
     - Probes follow the unit names; the extracted netlist keeps them.
     - tune_range in both configurations.
   * - 26
     - Comments in apf_section.sp and bias.sp no longer matched the circuit.
     - minor
     - Rewritten with simulated values.
     - Read of design/.

The reviewer also worked cases that hold: every HBT VCE at most 1.31 V over
the three corners and both tune ends; no quad or pair in saturation; the
coupling glitch after a full tune jump and an inversion of the idle path at
most 0.94 degrees on the live output for about 1.5 ns, with tones of -59 to
-72 dBc; a path range of 117.6 to 123.6 degrees on the schematic (AC); and
a coupling loss of 0.65 dB at tt. A sel_b handover transient, the corners
of the glitch run and the noise of the coupling resistors were not checked.
The final return of Q2 into the loads through 1 kohm (case 24) came after
this review and was not reviewed again; its headroom is covered by hbt_vce
and the runs at every corner.

5 Review of the model
---------------------

The error-and-noise model, its bench and its short tests were reviewed by a
reviewer who had no part in them, against the specification and the plan,
with offline runs on the model's run folders and static transistor decks at
tt. The findings are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The gain_flat bench read its states before they settled. At tt,
       path A straight at codes -0.18 and +0.18 V read 0.68 dB apart in
       static decks from their own operating points, and 0.12 dB apart in
       gain_flat, whose reading window still moved 0.2 dB in 0.4 ns. The
       model's gain over the calibrated staircase is 0.71 dB at tt and
       0.87 dB at fast_hot, against the 0.6 dB limit.
     - serious
     - Every gain_flat state now starts from its own operating point and
       is read 1.6 to 2.2 ns after the RF source starts. The row then
       missed at tt (0.73 dB) and fast_hot (0.90 dB), and a 14.1 ohm rppd
       in each small-pair emitter brought it to 0.23 and 0.34 dB (design
       notes 3.4).
     - gain_flatness at every corner; design notes 1.10 and 3.4.
   * - 28
     - A figure for a 1.9 mirror in the open items came from a copy whose
       patch had not been applied.
     - serious
     - The figure was withdrawn.
     - Read of signoff/pending.
   * - 29
     - The planted 2.1 mirror cannot fail the spur row: it flattens the
       path's gain (0.86 to 0.29 dB over the range) and lowers the worst
       spur to -47.7 dBc. The fitted gm ratio is not the pair ratio (1.2
       to 1.7, traded against the law's slope).
     - minor
     - The case is listed as not caught (design notes 14.4), and the ratio
       is printed as an effective one. The transistor serrodyne bench with
       the patch reads -37.7 dBc at tt, beside the model's -37.6 dBc. A
       second circuit case, a path-B combiner tail short of units, fails
       the spur row (-26.4 dBc at tt).
     - faults of signoff/comet_shift.toml.
   * - 30
     - The settling of path A was read across its own inversion and the
       sel_b edge, which fell at the same instant as the tune step, and a
       lag fitted to it gave -11 dBc at slow_cold and 10 MHz.
     - serious
     - Octant 0 is held one state before the step, the readings start at
       the end of the edge, the tail is kept as a measured step response,
       and the bench fails when the last readings have not settled.
     - model at every corner; design notes 14.6.
   * - 31
     - model_agreement pooled both paths and printed no gain error.
     - minor
     - The bench prints each path's rms and the gain rms. Inverted states
       are not swept.
     - model at every corner.
   * - 32
     - The noise floor took the carrier from the input's EMF, 1.9 to 2.1 dB
       low, since the input is not matched.
     - minor
     - The carrier is the output amplitude read in the fit run.
     - model at every corner.
   * - 33
     - The spur search counted only tones within 0.5 GHz, which leaves the
       staircase's images out above 1.96 MHz of offset, and the gain means
       of each state included idle samples.
     - minor
     - Every tone of the period counts, and the means take only the
       selected samples.
     - model at every corner.

The reviewer also checked cases that hold: the calibration uses only the
static output phase of each switch state, which a tester can read, and
adding the check sweep's residual between the fit codes moved the worst
spur by 0.2 to 0.6 dB; an ideal 0.2 dB gain step gives -42.7 dBc at
+/-10 MHz and +/-5.5 kHz; the octant table, the idle inversion and the soft
edges are right for both directions; missing or garbled inputs raise
errors; the V-to-I fit is within 0.87 uA and the section fit within 0.26
degrees rms. Static checks at other corners, path B and mismatch were not
run.

6 Findings of the sign-off runs
-------------------------------

Comparing the model's tones with the serrodyne bench, and timing the
sign-off runs, showed the faults below. Each was measured at tt in
signoff sim runs of a working copy.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The serrodyne bench's worst tone (k = -3, -39.5 dBc) lay 11 dB over
       the model's, and its handovers stepped 2.0 degrees against the
       model's 0.4 to 0.5. Its law was read 0.75 ns after each tune edge
       in one stepped run and came out 1.7 degrees short of the settled
       law.
     - serious
     - Each law code starts from its own operating point (design notes
       10.2). The k = -3 tone fell to -55.4 dBc, the handover step to
       1.05 degrees and the margin rose to 45.5 dB; the worst tone is now
       k = +5 in both the transistor run and the model.
     - main_tone; tone_p5_dbc and tone_m3_dbc of the serrodyne and model
       benches at tt.
   * - 35
     - supply_step read its states in two stepped runs, 2.5 ns after
       each switch, which 1.10 showed to be unsettled.
     - minor
     - Every state starts from its own operating point at both supplies
       (design notes 1.10). The figures moved by at most 0.037 degrees and
       0.0012 dB.
     - supply_phase and supply_gain at every corner.
   * - 36
     - CI took 1965 to 2255 s on clean clones, over its 30-minute aim.
       Every operating point spent 500 Newton iterations before the gmin
       stepping that solved it, and gain_flat ran at reltol 1e-4.
     - serious
     - noopiter and a 1e13 ohm node shunt in every configuration,
       gain_flat at reltol 1e-3, and the extracted section's parallel MOS
       units merged into one device each (design notes 1.13, 11.5). The
       clean-clone run took 1105 s.
     - CI run time printed by .ci/run.
   * - 37
     - The model's fit read its law stepped, 0.8 ns after each edge, and
       lagged the settled law by up to 2.4 degrees at the top of each
       path's range. The model calibrated with that same law, and
       model_agreement compared it with a sweep read the same way, so
       neither saw the gap; its k = +5 tone read -49.0 dBc where the
       transistors read -45.5 dBc at tt.
     - serious
     - The fit and check codes start from their own operating points
       (design notes 14.8). At tt the worst spur moved from -47.8 to
       -44.4 dBc, model_agreement from 0.34 to 0.50 degrees, and the k = +5
       tone to -44.5 dBc.
     - spur and model_agreement at every corner; tone_p5_dbc of the
       serrodyne and model benches at tt.

7 Review of the second landing
------------------------------

The second landing built the whole specification with 17 of 18 rows met.
Its review measured the faults below on that landing, and the output
limiter of the plan's Section 7 was added to remove them together. Each
fix was measured by the runs named in the last column, on the whole macro
with the extracted all-pass section unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - Gain flatness under mismatch read 0.351 to 0.912 dB over the ten
       samples at tt, two over 0.6 dB; sample 2 carried a 0.584 dB step
       between paths A and B, a sideband near -33 dBc on its own.
     - serious
     - A five-stage CML limiter after the combiner (design notes 15), AC
       couplings after its first three stages (15.4) and capacitively
       degenerated combiner pairs (15.5). The ten samples read 0.012 to
       0.137 dB at tt, and the largest step between the paths 0.074 dB
       (sign-off run on a clean clone of 3911c68).
     - gain_flatness_mismatch at tt, ten samples.
   * - 39
     - The output level was 20.1 to 56.2 mV peak differential over the
       seven corners, following the rppd corner, against the 250 mV that
       the next stage needs.
     - serious
     - The limiter's output stage sets the level: 1.2 mA into 270 ohm.
       It reads 425, 461 and 385 mV at tt, slow_cold and fast_hot
       (gain_flat at each corner). The section's output pole was not
       moved, because the limiter's AM slope meets its budget at the
       smallest input without it.
     - output_level (own row, gain_flat.out_mv, at least 250 mV) at every
       corner; make crossed at the four crossed corners (design notes 12).
   * - 40
     - The supply step moved the gain 0.0446 to 0.0472 dB at the three
       corners and 0.0546 and 0.0501 dB at hot_low and slow_rc_fast, over
       the 0.05 dB limit at the crossed corners.
     - serious
     - The output follows the limiter's last tail, a long-cascoded mirror.
       The step now moves the gain 0.0042, 0.0045 and 0.0061 dB at tt,
       slow_cold and fast_hot (supply_step at each corner). The phase
       moved from 0.16 to 0.28, 0.31 and 0.26 degrees, within the 0.5
       degree limit.
     - supply_gain at every corner; make crossed.
   * - 41
     - The noise floor estimate was -121 dBc/Hz at 0 dBm at tt, taken at
       rf_out and scaled from 0 dBm to the other levels.
     - moderate
     - See Section 7.1 below.
     - noise_floor figures of the model bench at every corner.
   * - 42
     - power.sp read every ampere of vvcc, the bench's 1 mA next-stage tail
       included (about 3.3 mW of 53.02 mW).
     - minor
     - The next-stage load runs from a supply source of its own that
       follows vvcc and its step (design notes 1.14). The macro alone read
       49.7 mW before the limiter and 59.5 mW with it.
     - power at tt.
   * - 43
     - combiner.sp said its loads gave more than 250 mV peak differential;
       the run read 35.6 mV.
     - minor
     - Every numeric comment of design/ and benches/ that a scratch run
       or a bench log could check was compared with the simulated value,
       and the wrong ones were restated: the combiner loads, the section
       loads and tails, the bias follower and string, the V-to-I floor and
       fold, the filter current, the test-mux sense level and the pair
       ratio bench's step count. Comments that quote earlier experiments,
       and a few capacitances and timings that need their own runs, were
       not rechecked.
     - Scratch operating points and transients at tt; each bench's log.
   * - 44
     - The six 300 ohm logic inputs were written four times
       (static_logic.sp, state_io.sp, serrodyne.py, model.py), and a SPICE
       netlist walker in states.py had no test.
     - minor
     - One subcircuit, benches/lib/logic_inputs.sp, holds the six inputs
       for every bench. The walker is cometshift/netlist.py, which raises
       on an undefined cell, a missing .ends, a missing top cell, a port
       count that does not match and a cell defined twice differently.
     - tests/test_netlist.py (a two-level netlist with a known HBT list,
       garbled netlists that must fail); states at every corner.
   * - 45
     - The model bench under the ten mismatch samples at tt lost operating
       points of its law deck in samples 3, 8 and 9 ('timestep too
       small' after every stepping method).
     - serious
     - See Section 7.2 below.
     - model at tt with ten samples (make model-samples); gain_flat and
       handover at tt with ten samples in sign-off.

8 Review of the limiter plan
----------------------------

Before the limiter was designed, one reviewer read the specification, the
plan with its new limiter section and the landed netlists, and worked the
cases below by hand. The plan took each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - A limiter with an AM slope of 0.03 shrinks the planted path-B
       combiner tail (a 1.38 dB path step, -26.4 dBc) to about -57 dBc,
       and the 2.1 big-pair mirror's spur move is AM too, so no circuit
       fault would move a figure of the model.
     - serious
     - Both cases stay as listed misses. A slip whose error survives the
       limiter and the calibration becomes the fault against the spur row
       (design notes 14).
     - the new [[fault]] entry on spec:spur.
   * - 47
     - The combiner pairs' units give about 16.5 mV sigma of differential
       DC at the combiner output, against 20 to 56 mV of carrier; DC
       coupling into a limiter would make a path step, and even AC
       coupled, the first stage's own offset at a 20 mV input gives a
       slope of 0.11 to 0.47.
     - serious
     - The limiter input is AC-coupled through the coupling cell, the
       AM slope is budgeted with 3-sigma offsets at the smallest input,
       and the stages are unit devices that the mismatch samples see.
     - gain_flatness_mismatch at tt; the limiter bench's AM slope with
       offsets at every corner.
   * - 48
     - 53.02 mW plus a 12 mW limiter is 65.02 mW, over 65 mW, and the
       53.02 mW holds about 3.3 mW of the bench's own next stage.
     - minor
     - The limiter gets at most 11 mW with its bias lines, and the power
       bench feeds the next stage from its own source. The limiter takes
       9.8 mW, and the macro reads 59.5 mW.
     - power at tt.

9 Review of the limiter circuit
-------------------------------

The first five-stage limiter, with only its first stage AC-coupled, was
given to a reviewer who had no part in it, with the specification and the
plan, to break at the worst corner. The reviewer ran the block bench and
the whole macro under mismatch and at the crossed corners. The findings
and their fixes are in the following table. The fixes themselves (the
further couplings and the degenerated combiner pairs) were not given to a
reviewer again; the runs in the last column cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - The limiter did not limit under its own mismatch: at fast_hot four
       of nine block samples read AM slopes of 0.19 to 1.06 at 13 mV, and
       an operating point of sample 9 with no input had 301 mV of
       differential DC at rf_out. Stages 2 to 5 were DC-coupled with a DC
       gain of about 4 each.
     - serious
     - Couplings after the second and third stages, lighter couplings,
       Nx=1 middle stages and larger swings (design notes 15.4). Every
       block sample reads a slope within 0.021 at every corner.
     - gain_flatness_mismatch at tt; the block bench with ten samples at
       each corner (scratch configuration, recorded in 15.1).
   * - 50
     - Each handover steps the combiner output from one path's offset to
       the other's (30 mV rms over six samples at fast_hot), and the input
       coupling passes the step into the limiter: dips of up to 31 dB and
       phase swings of up to 45 degrees, tones of -25 to -31 dBc if
       repeated every quadrant. No bench saw it.
     - serious
     - Capacitively degenerated combiner pairs cut the offset steps about
       thirteen times (design notes 15.5). A handover bench with its own
       row reads the tone of one handover's error repeated every quadrant.
       The reviewer's other fix, couplings of 0.1 ns, was not taken.
     - handover_spur and handover_spur_mismatch (own rows, at most
       -33 dBc) at every corner and on the ten samples at tt.
   * - 51
     - The bench's offset case offset only the first stage, whose offset
       the coupling blocks anyway, and no row read the AM slope, so the
       0.1 budget was judged by nothing.
     - moderate
     - The bench offsets the first stage and the fourth, the first that
       drives a stage without a coupling. The slope stays a printed figure,
       as the plan asks; the rows that it protects, gain_flatness_mismatch
       and handover_spur_mismatch, run under mismatch.
     - limiter bench at every corner.
   * - 52
     - 13 mV was not below the smallest limiter input over the band:
       12.6 mV at 8 GHz at fast_hot, and about 12.2 mV estimated at hot_low.
     - minor
     - The bench reads the slope at 11 mV. limiter_input (own row, at least
       13 mV at 7.5 GHz) holds the input that the 11 mV assumes, with the
       0.84 ratio of 8 GHz to 7.5 GHz found at fast_hot.
     - limiter_input at every corner; the limiter bench.
   * - 53
     - The locked limits of the drawn limiter, combiner and polyphase
       filter were included by no configuration and listed nowhere.
     - minor
     - Listed in signoff/pending as parts not built until those blocks are
       drawn.
     - signoff/pending, printed by CI.

7.1 Noise floor
~~~~~~~~~~~~~~~

The estimate is now taken where the plan's limiter section puts it: at the
limiter's input, the combiner output, since .noise at the operating point
of a limiting stage is not the noise of the running macro. The limiter
removes the amplitude half of that noise, so the floor is the phase half
over the combiner's carrier. The carrier is read at -3, 0 and +3 dBm
available from three short runs at those levels (18.2, 24.0 and 29.9 mV
peak differential at tt), not scaled from 0 dBm, because the first
sections compress at +3 dBm. The model bench prints the floor at each
level and corner, and lists the largest contributors from the per-device
totals of .noise, whose powers must add up to the whole spectrum. At tt the
floor reads -121.8, -124.2 and -126.1 dBc/Hz at -3, 0 and +3 dBm (14.7
nV/rtHz at the combiner output; signoff sim of model at tt). The second
section of the selected path gives 56 % of the noise power, its
small-pair units and big-pair units first, then the second followers
(13 %), the combiner (12 %) and the first section (11 %); the limiter adds
0.5 %. The aim of -130 dBc/Hz at 0 dBm is not reached. It needs about
6 dB more carrier against the noise of the sections, followers and
combiner together, since even without the second section the floor
would improve by only 3.6 dB. A stronger drive of the sections could give
it at the cost of their linearity; no change of that kind was tried.

7.2 Operating points under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each failing point has one smooth DC solution: a DC sweep of the code
through the failing codes of sample 3 moved without a jump, and where a
plain operating point of the same point converged another way it matched
the sweep within 1 uV outside the test mux (design notes 1.15). So no
latch or second operating point is involved, and the circuit was not
changed for it. The dynamic gmin stepping of the whole macro with the
kit's self-heating stalls, and removing the thermal network of any group
of HBTs, or a 1 nS shunt on every node, rescued single points without a
pattern. Finer gmin steps (gminfactor=2 in every configuration in place
of 10) solved every failing point found, and with them every operating
point of the model, gain_flat and handover benches converged on all ten
samples at tt. The model's worst spur over the ten samples reads -46.3 to
-47.8 dBc, against -47.8 dBc nominal (make model-samples, a figure that
gates nothing). Which part of the stepping stalls is still open.

10 Model findings of the limiter change
---------------------------------------

The review of the second landing also named two faults of the model,
which the limiter change had to fix with it. They are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - The calibration inside the model was built from the model's own
       law at the nine codes, so the law share held only the model's
       departure from a monotone cubic through its own points. A cubic
       through the nine transistor codes misses the transistor law at the
       codes between them by up to 0.48 degrees.
     - moderate
     - The law that the calibration and the period see is the model plus
       its measured residual against the transistors at all seventeen
       codes (design notes 14.10); the model's agreement is still judged
       without it. The calibrated law error reads 0.48, 0.73 and 0.36
       degrees at its largest at tt, slow_cold and fast_hot, and its share
       of the spur stays at the staircase's level.
     - spur and model_agreement at every corner; calibrated_law_max of the
       model bench.
   * - 55
     - The serrodyne run's envelope stepped by about 1 degree at the
       handovers and relaxed over about 10 ns, slower than the 6 ns step
       tail that the model read.
     - moderate
     - Scratch runs placed it in a drift of each path while its code
       ramps, neither a handover tail nor an inversion tail (design notes
       14.11). It is not carried: the transistor serrodyne run bounds it,
       with every tone at -51.9 dBc or lower at tt. The model now reads the
       handover's share against time and its tail from a run of its own,
       in place of an assumed 1 ns edge.
     - main_tone at tt; the model's handover figures at every corner.


11 Findings of the drawn RF blocks
----------------------------------

Drawing the polyphase filter, the combiner and the limiter put the whole
RF path on extracted layout except for the followers and the couplings
of the paths. The findings met on the way are given in the following
table, with the run that covers each (design notes, Section 16).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - The filter's Q output routes picked up about 0.2 fF each from the
       TopMetal1 input buses above them, which fed the input straight
       into Q. The extracted quadrature error read 1.25 degrees at tt
       against 1.08 degrees on the schematic.
     - minor
     - Grounded Metal4 strips under the input buses and the output
       risers moved 2 um further from the core: 1.16 degrees at tt, and
       at most 0.72 and 0.82 degrees at slow_cold and fast_hot.
     - `make quadrature` at each corner (recorded in the design notes);
       eight_states on the extracted filter at every corner in its own
       configuration and in the macro's.
   * - 57
     - The limiter's p and n tracks ran 0.8 um apart, and their 2.3 to
       5.8 fF of coupling raised the block's worst AM slope from 0.022 to
       0.052 and cut its output to 413 mV at tt.
     - moderate
     - 1.6 um between the p and n tracks and 2 um between the stage-4
       drops: a slope of 0.005 at tt.
     - limiter_am_slope (stretch), output_level and limiter_input at
       every corner on the extracted limiter.
   * - 58
     - The planted path-B combiner tail slip patched the schematic alone.
       Once the macro simulates the extracted combiner, such a patch no
       longer reaches any simulated netlist.
     - moderate
     - The patch draws the path-B tail halves with 10 units in place of
       12 as well, and the fault's build extracts the patched layout,
       which matches its patched schematic.
     - The faults check of the macro's configuration, where the case
       stays a listed miss of the spur row (signoff/pending).
   * - 59
     - The estimated wire loads of the three schematics departed from
       the extraction by up to a factor of fifteen (110 fF estimated for
       the filter's input bottom plates, 7.5 fF extracted), and signoff's
       lvs refuses ideal elements.
     - minor
     - The estimates are deleted from the drawn schematics, and every
       transistor bench of the macro simulates the extracted blocks
       (design notes 16.4 compares the two).
     - Every transistor row of the macro's configuration at every corner;
       each block's locked row in its own configuration.
   * - 60
     - A layout slip that swaps two of the filter's outputs must not reach
       the macro unnoticed.
     - moderate
     - The planted patch to the filter's script that exchanges the i_p
       and q_p routes, labels in place.
     - The faults check of the filter's configuration, caught by lvs.
   * - 61
     - With the limiter drawn, its AM slope at the smallest input of 9 mV
       rose at fast_hot from 0.027 to 0.081, and to 0.061 and 0.081 at the
       hot crossed corners, near the 0.1 of its stretch row.
     - minor
     - None yet: the row is met at every corner and gates nothing, and
       the cause was not traced (design notes 16.5). At tt and slow_cold
       the slope fell to 0.005 and 0.006.
     - limiter_am_slope (stretch) at every corner; `make crossed` (design
       notes 12.3).
   * - 62
     - The power bench read +0.3 V only, where the V-to-I fold draws
       nothing; over the tune range the macro drew 66.7 mW at tt.
     - moderate
     - The complement sinks the Q2 emitters directly (design notes 18).
     - power at tt, nine codes.
   * - 63
     - The spur figures hold only for a staircase calibrated at the corner
       judged; one calibrated once and held over temperature and supply is
       not covered.
     - minor
     - The datasheet and README limit the claim.
     - Documents only; no run.
   * - 64
     - combiner:drc:combiner/LU.b: four parts of N+Activ outside NWell,
       the tops of the upper cascodes, lay up to 23.5 um from a substrate
       tie (the scripts' measure on d1520ce); the kit's deck checks per
       polygon and passed them.
     - moderate
     - A ptap bar over the upper row, joined to the side rings: 13 um
       (clean-clone CI on 5820015).
     - `make layout` in CI (each script measures every part before it
       writes); the combiner's drc and lvs.
   * - 65
     - limiter:drc:limiter/LU.b: four parts of N+Activ outside NWell, the
       cascode drain ends between the pair groups, lay up to 20.5 um from
       a substrate tie (the scripts' measure on d1520ce).
     - moderate
     - A ptap bar over the tails, joined to the east ring: 12.5 um
       (clean-clone CI on 5820015).
     - `make layout` in CI; the limiter's drc and lvs.
