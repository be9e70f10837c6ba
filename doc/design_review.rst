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
       (1:8 inside the fold) into the Q2 sink. The injecting side is two
       matched halves, one per emitter node.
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
     - A 1 kohm emitter resistor on each Q2 half, bypassed across the halves
       at 7.5 GHz; AC coupling after every follower; big quads and combiner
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
