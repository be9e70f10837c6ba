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
     - Not built yet; listed in signoff/pending.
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
     - path_range stays in signoff/pending until the section is drawn.
   * - 15
     - The test mux read one section of each path, so a 5 % ratio error in
       the other section passed.
     - serious
     - Each mux input sums the matching replicas of both sections of its
       path, with four switch states as before.
     - pair_ratio reads the sum (path.sp ties the replicas of both
       sections).
