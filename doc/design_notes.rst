.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

Design notes
============

1 Simulation
------------

1.1 Operating point with self-heating
  In the first cut the operating point of one all-pass section stopped with
  "timestep too small" on a big-pair HBT, and two Nx = 1 devices in
  parallel on one emitter node never converged. The self-heating nodes of
  the npn13G2 cards were taken as the cause, and every bench powered the
  macro up in transient for 17 ns. That conclusion was wrong for the whole
  macro: its operating point converges after dynamic gmin stepping with the
  default solver, gear integration and reltol 1e-4, and .option klu makes
  it singular. The benches now start from it (1.3). The big pair is again
  two Nx = 1 units a side, as the layout draws it, and the operating point
  converged in every gain_flat run at tt, nominal and ten mismatch samples
  (signoff sim of gain_flat at tt, no transient-op fallback in any log).

1.2 Simulator rate
  The whole macro (both paths, combiner, bias, six level shifters, test mux)
  runs at about 8.5 s of one ngspice thread for each simulated nanosecond
  with a 2 ps maximum step, and 5.4 s/ns with 4 ps (power bench at tt,
  6 ns runs, measured in scratch copies of the same deck). The benches use
  4 ps, which still gives 33 points a carrier cycle. With the sequencer
  co-simulated and several runs sharing the machine, the states bench ran
  at about 8 s/ns and the serrodyne period at 8 to 11 s/ns. A whole
  sign-off run on a clean clone took about 41 minutes on 8 cores (22 for
  the rows, 19 for the planted faults), over the 30 minutes that CI aims
  at, and the serrodyne bench alone about 20 minutes, over the plan's 25
  minute target only when the machine is loaded. Its minutes key is 40.

1.3 Start from the operating point
  A plain operating point of the whole macro now converges with the kit's
  self-heating (default solver, gear, reltol 1e-4, dynamic gmin stepping),
  so every bench starts from it with DC supplies and the 17 ns power-up is
  gone. The output tone settles within 0.01 dB and 0.02 deg by 1.5 ns after
  the RF source starts (power deck at tt), and no measurement window starts
  earlier. When gmin and source stepping both fail, ngspice prints
  "Note: Transient op started" and goes on from a transient of its own.
  Every bench therefore reads its log and fails on that note, or when fewer
  operating points were solved ("Initial Transient Solution") than
  transients were run.

1.4 Step and integration of the serrodyne bench
  The table below compares settings on 12 ns of the power deck from its
  operating point at tt, against gear at 4 ps and reltol 1e-4. Gear holds
  its step near 4 ps through the truncation error at reltol 1e-4, and at
  8 ps it damps and turns the carrier. The trapezoidal rule keeps the
  carrier at 8 ps.

  ======================  ======  =========  ========  =========
  Setting                 Steps   CPU s/ns   Gain dB   Phase deg
  ======================  ======  =========  ========  =========
  gear 4 ps, 1e-4          3025      4.3      0         0
  gear 4 ps, 1e-3          3010      5.3      -0.002    -0.03
  gear 6 ps, 1e-3          2011      4.1      -0.36     -3.6
  gear 8 ps, 1e-4          3136      4.7      -0.19     -1.6
  gear 8 ps, 1e-3          1512      3.1      -0.93     -8.2
  trap 8 ps, 1e-4          2299      4.3      +0.11     +0.5
  trap 8 ps, 1e-3          1511      3.1      +0.05     -0.24
  trap 16 ps, 1e-3          763      1.6      -0.51     -10.7
  ======================  ======  =========  ========  =========

  CPU times vary by about 20 % with the load of the machine, and the
  step counts do not. A PWL tune source with a breakpoint every 0.39 ns,
  as in the 256-step staircase, added 6 % more steps at 8 ps. The sequencer
  co-simulation cut the step of the macro to a median of 2.2 ps at gear
  4 ps (states bench), and 2 ns of the states deck took 844 steps with it
  against 535 without it. At trapezoidal 8 ps and reltol 1e-3 the same
  2 ns took 316 steps.

  Both serrodyne runs now use the trapezoidal rule at 8 ps and reltol 1e-3.
  The table below gives the serrodyne bench at tt. The landed bench ran
  151 ns at 8 to 11 s/ns.

  ==============================  =========  ==========  ==========  =======
  Setting                         Margin dB  Law s/ns    Period s/ns Minutes
  ==============================  =========  ==========  ==========  =======
  17 ns power-up, gear 4 ps       32.5       8 to 11     8 to 11     20
  operating point, gear 4 ps      32.28      3.4         7.4         13.7
  operating point, trap 8 ps      32.27      2.7         3.4         6.7
  ==============================  =========  ==========  ==========  =======

  The worst tone stayed at -30 MHz in every run.

  The first whole sign-off run after the layout took 2224 s on a clean
  clone, over the 30 minutes that CI aims at: each of eight runs on eight
  cores went 2.5 to 3 times slower than alone, and the 13 gain_flat runs
  alone took 5,600 s of CPU. gain_flat, supply_step and states now use the
  trapezoidal rule at 8 ps and reltol 1e-3 too. At tt the flatness moved
  from 0.2733 to 0.2742 dB with half the time points (5,438 against
  10,832), the supply step from 0.3115 to 0.3116 degrees with 0.06651 dB
  in both, and the states bench by at most 0.02 degrees, 0 V of VCE and
  0.01 mV of quad level error. With reltol 1e-3 one mismatch sample of
  gain_flat lost its operating point, so gain_flat keeps reltol 1e-4 at
  8 ps (nominal 0.291 dB at tt against 0.273 dB with gear at 4 ps), and
  pair_ratio, whose RF input is quiet, steps at 200 ps with the same ratio
  to six digits. The final clean-clone run took 1701 s. A 150 ns tester
  clock in pair_ratio, in
  place of 250 ns, read the first state 1.7 % low, because the sense
  mirror had not settled from off, and was not taken.

1.5 Operating points that fell back
  With the drawn section, the operating point at slow_cold fell back to a
  transient one twice: once after the supply step's reset at 3.1 V, and
  once at 3.0 V in a state with path B selected and the tune at +0.12.
  Dynamic gmin stepping, true gmin stepping and source stepping all
  failed. The same deck converged with 500 DC iterations in place of 100,
  with a gmin of 1e-11, with reltol 1e-3, or with rshunt 1e13 (scratch op
  runs). Fix: itl1 = 500 in every configuration, which changes no
  tolerance. A single transient that ramped VCC between two sets of states
  was also tried in place of the second operating point: 5 ns after the
  ramp it read 0.079 dB at tt where two operating points read 0.067 dB, so
  something was still settling, and the bench keeps its two operating
  points.

1.6 History of the static states
  The first state of the gain_flat and supply_step sequences was read from
  the operating point, and every other state after a switch of the tune
  and the quads. The states also inverted a path and selected it at the
  same switch, which the sequencer never does: it inverts the idle path
  in the middle of the idle quadrant. At slow_cold the one state in which
  path B was inverted back and selected at once read a 0.70 degree supply
  step, where every other state read 0.25 to 0.31 degrees (supply_step at
  slow_cold). Fix: both sequences follow the octant table of the sequencer,
  the idle path changing its inversion half a quadrant before it is
  selected, and each sequence starts from its last state, held from the
  operating point, so every measured state follows a switch.

1.7 Time step at a tune edge after a long hold
  The model's fit run first held its first fit code for 12.5 ns, one
  octant at 10 MHz, to read the tail of a 0.3 V tune step. At slow_cold
  the next tune edge stopped with "timestep too small" on vdig's branch,
  with the logic held static too, and at tt the same edge wrote time points
  that ten digits could not tell apart. itl4 = 50 and gmin = 1e-11 did not
  help; gear, trtol = 1 and reltol 1e-4 passed at 1.3 to 1.4 times the
  cost (scratch copies of the deck at slow_cold). The tail was gone by
  5.5 ns at tt, so the hold is now 6 ns, which passed at every corner, and
  the model's decks write their waveforms with fifteen digits.

1.8 State length of the gain_flat bench
  Shorter static states were tried to cut CI time: 2.0 ns in place of
  2.5 ns read 0.249 dB nominal against 0.291 dB, and 0.318 to 1.340 dB over
  the ten mismatch samples against 0.345 to 1.404 dB (signoff sim of
  gain_flat at tt in a scratch copy). The figures moved by 0.04 to 0.06 dB,
  so the states still settle at 2.0 ns, and the bench keeps 2.5 ns.

1.9 Step of the pair_ratio bench
  With the RF input quiet, the pair_ratio bench's maximum step was raised
  from 200 ps to 1 ns. The error read 0.10544 % at tt, as at 200 ps, in
  2733 time points against 7554, and the run took 117 s against about 225 s
  (signoff sim of pair_ratio at tt).

1.10 Unsettled static states
  The gain_flat bench read its sixteen states in one stepped run, each
  0.6 to 1.4 ns after its 1 ns tune edge. The reading window of a state
  still moved 0.2 dB in 0.4 ns, because the interstage couplings and the
  follower levels take several nanoseconds after a tune step. With 5 ns
  states the readings moved 0.56, 0.20 and 0.01 dB between windows ending
  1.9, 2.9 and 4.4 ns after the state's start and 4.9 ns, and the
  peak-to-peak rose from 0.29 to 0.75 dB (scratch copy of gain_flat at
  tt). Fix: every state starts from its own operating point, with its
  logic and tune as DC sources, and is read over four cycles from 1.62 ns
  after the RF source starts. The bench then read 0.734 dB at tt, which
  missed the 0.6 dB limit (signoff sim of gain_flat at tt, nominal) until
  the small pair was degenerated (3.4). The
  earlier gain_flat figures of these notes and of the review (0.29 to
  0.37 dB nominal, 0.35 to 1.40 dB under mismatch) come from the stepped
  bench. supply_step stepped its states in two runs, one at each supply,
  so the unsettled part of each state was common to both. It now starts
  each of its eight states from its own operating point at both supplies
  too, and reads 0.158, 0.156 and 0.172 degrees and 0.0446, 0.0473 and
  0.0450 dB at tt, slow_cold and fast_hot, against 0.137, 0.119 and 0.157
  degrees and 0.0458, 0.0470 and 0.0456 dB stepped (signoff sim of
  supply_step at each corner).

1.11 Integration of the tune_range bench
  tune_range ran with gear at a 4 ps step. Trapezoidal integration at 8 ps
  with reltol 1e-3, as in the other transient benches, read 126.446
  degrees at tt against 126.486, every path and frequency within 0.04
  degrees, in 86 s against about 140 s (signoff sim of tune_range at tt,
  against the sign-off run of the same design).

1.12 CI time
  The clean-clone run of the final design took 2248 s (37.5 minutes),
  over the 30 minutes that CI aims at: 1562 s of rows, 662 s of planted
  faults and about 25 s of build, extraction and pytest, with the drawn
  section's own sign-off (about 210 s) run beside the rows. A second run
  of the same design on an idle machine took 1965 s (1424 s of rows,
  525 s of faults), still 2.8 minutes over. The rows are
  bound by the gain_flat bench, whose thirteen runs (three corners and ten
  mismatch samples) took 350 to 546 s each once every state started from
  its own operating point (1.10), and by the model bench, which signoff
  starts after the transistor rows, in the order of the limits file, at
  1054 s, and which ran 368 to 441 s. In the faults, each planted case
  gets two workers, so the model's three corners under the mirror-ratio
  patch run in two waves (659 s). On two gain_flat states at tt, reltol
  1e-3 in place of 1e-4 took 21 s a state against 30 s, with gains 0.044
  and 0.054 dB lower and phases 0.85 to 0.93 degrees earlier, their
  difference within 0.01 dB (scratch copy of the final run's deck). Over
  the thirteen runs that would save about 225 s, not enough on its own,
  and the 160 operating points of a run were not tried at that tolerance,
  so the bench keeps 1e-4. Folding the model's path sweep into its fit run
  was not tried.

  The changes of 1.13 and 11.5 brought the clean-clone run to 1105 s
  (18.4 minutes): 654 s of rows, 441 s of planted faults. The rows are now
  bound by the serrodyne bench (471 s), and the faults by the model's
  three corners under the mirror-ratio patch, which still run in two
  waves (220 s and 216 s). The thirteen gain_flat runs took 132 to 179 s
  each. Settling the serrodyne and model laws (10.2, 14.8) and the
  supply_step states (1.10) came in the same landing and cost part of the
  saving. With the planted combiner-tail case added (14.4) a second
  clean-clone run took 1243 s: 598 s of rows and 635 s of faults, in which
  the two model cases ran their corners in two waves and some model runs
  took 400 s on the loaded machine. Its figures matched the first run's
  in every row. A third run, on a commit that changed only documents and
  reason texts, took 1545 s (776 s of rows, 756 s of faults) with the same
  figures; its model runs took 243 to 261 s among the rows and 246 to
  503 s in the faults. The same design so runs in 18 to 26 minutes on
  this machine, inside the 30-minute aim, with about 4 minutes to spare
  at the slowest.

  With the limiter, the handover bench, the limiter bench and the
  quad-driver fault, a clean-clone run on d8da7c6 took 1609 s: 709 s of
  rows and 890 s of planted faults. Each fault runs its row with one
  worker, so the three model cases ran their three corners one after
  another, about 14 minutes each, beside each other. The rows are bound
  by the thirteen gain_flat runs and the serrodyne bench. The final run,
  on 3911c68 with the same design and an idle machine, took 1171 s
  (19.5 minutes): 549 s of rows and 612 s of planted faults. Its bench
  runs add up to about 60 core-minutes in the rows and 60 in the faults
  (run folders' times, one ngspice thread each), so two cores would need
  about an hour for them, inside CI's 120-minute cut; that was not tried.
  A last run on 10414cf, after comments and documents only, took 1003 s
  (434 s of rows, 563 s of faults) with every figure the same.

1.13 Operating point iterations and tolerance of the static states
  Every operating point of the whole macro spent its first 500 Newton
  iterations without converging and then converged in dynamic gmin
  stepping: one gain_flat state at tt took 1047 iterations and 12.0 s.
  With noopiter, which goes straight to gmin stepping, it took 534
  iterations and 4.9 s (scratch op runs of that state's deck). noopiter is
  set in every configuration, and itl1 stays at 500 for the last gmin
  step (1.5). gain_flat then moved to reltol 1e-3: each state took 286
  time points with none rejected, against 350 and 75 rejected, and a run
  of sixteen states took about 13 s a state against 31 s on a full
  machine. The flatness read 0.203 dB at tt against 0.228 dB, and each of
  the ten mismatch samples moved by at most 0.035 dB (0.476 to 1.177 dB
  against 0.442 to 1.151 dB), with every operating point converged (signoff
  sim of gain_flat at tt with its samples, against the clean-clone run on
  d28c072). After the MOS merge of 11.5 one mismatch sample lost the
  operating point of one state: dynamic gmin, true gmin and source
  stepping failed and the transient op stopped with a time step too
  small. The same state converged with reltol 1e-4, without noopiter, or
  with rshunt 1e13, which puts 0.3 pA at most on any node (scratch op
  runs of that state). rshunt = 1e13 is now set in every configuration,
  and every operating point of the thirteen gain_flat runs converged with
  it, the nominal flatness unchanged at 0.2033 dB (signoff sim of
  gain_flat at tt with its samples).

1.14 Power of the macro alone
  The next-stage load of the benches, an npn13G2 pair with a 1 mA tail
  behind the 200 fF coupling capacitors, drew its collector current and
  the bias of its base resistors from the macro's own supply source, so
  the power row counted about 3.3 mW that the macro does not use. The load
  now runs from a supply source of its own, which takes exactly the value
  of the macro's VCC source, supply step included, and its signal path is
  unchanged. The power row now reads the macro alone: 49.7 mW with
  15.07 mA from VCC at tt, against 53.0 mW and 16.07 mA before (signoff
  sim of power at tt on 28118ae and on this change, whole macro with the
  extracted all-pass section). The power figures of the datasheet and of
  Sections 3.4 and 12.1 come from runs before this change and include the
  load. The states, gain_flat and pair_ratio benches printed the same
  figures to the last digit before and after (signoff sim of each at tt).
  The supply_step, serrodyne and model benches, run at tt after the change
  only, read 0.1582 deg and 0.04462 dB, a 45.48 dB tone margin, and a
  -44.43 dBc spur with 0.4951 deg of model agreement, as in the sign-off
  run on b0bba91.

1.15 Operating points under mismatch
  With the extracted section, the model bench at tt lost one or two
  operating points of its law deck in three of its ten fixed-seed mismatch
  samples: code +0.225 in samples 3 and 9, +0.2625 in sample 3 and +0.3 in
  sample 8. Dynamic gmin, true gmin and source stepping failed, and the
  transient op stopped with a time step too small. Every other code of the
  law deck converged in every sample, as did the nominal run (signoff sim
  of model at tt with ten samples on 28118ae). The other seven samples
  read a worst spur of -42.66, -32.57, -40.82, -41.80, -40.78, -44.58 and
  -39.81 dBc (samples 1, 2, 4, 5, 6, 7 and 10) and the nominal run
  -44.43 dBc.

  Each failing point has one smooth solution, so no latch or second
  operating point is involved. A dc sweep of the code from +0.15 to +0.3
  in 2.5 mV steps, each point starting from the one before, passed both
  failing codes of sample 3 without a jump. Where a plain op of the same
  point converged at reltol 1e-4 or with the dummy's thermal network
  removed (table below), its node voltages matched the sweep within 1 uV
  on every node outside the test mux. No node of the bias, the
  level shifters or the quad drivers sat at a rail. The only nodes held by
  leakage alone are the internal nodes of the test mux's off gates and its
  mirror with test mode off, which moved by up to 2.7 V between node
  shunts of 1e13 and 1e9 ohm. The failing codes are all at the top of the
  range, where the V-to-I fold runs at a few percent of its tail. The same
  point of sample 9 converged in a deck of its own and failed after the
  seven codes before it in the law deck.

  The table below gives the scratch op runs of the three failing points
  alone, each a copy of the law deck's netlist and draws with one change.
  The grounded dummy is the pair row's two end units, which the extraction
  merges into one Nx = 2 device with every terminal on gnd. One block means
  the section, the V-to-I converters, or the followers, combiner and bias
  together.

  ============================================  =========  ==========  =========
  Change                                        S3 +0.225  S3 +0.2625  S8 +0.3
  ============================================  =========  ==========  =========
  none                                          fails      fails       fails
  reltol 1e-4 in place of 1e-3                  converges  converges   fails
  gmin 1.1e-12                                  fails      not run     not run
  rshunt 1.1e13                                 fails      not run     fails
  rshunt 1e11                                   not run    not run     fails
  rshunt 1e9                                    converges  converges   converges
  1 Gohm on each of the mux's 18 leakage nodes  fails      fails       fails
  10 uA more in every V-to-I fold               fails      fails       fails
  selft=0 on the section's grounded dummy       converges  converges   converges
  selft=0 on the fixture's load pair            converges  converges   converges
  selft=0 on every HBT of one block             converges  not run     not run
  ============================================  =========  ==========  =========

  Removing the thermal network of any group of HBTs, including the
  fixture's load pair outside the macro, saved every point it was tried
  on, and so did a 1 nS shunt on every node. Neither points to one block.
  With the dummy's thermal network removed, the whole law decks of samples
  3, 8 and 9 converged at all 17 codes (scratch copies of those decks),
  but the fixture's result shows that this is no proof against the dummy.
  The 1 nS shunt was then tried in the whole bench and did not hold:
  sample 9 still lost code +0.225, and sample 4 lost the operating point
  of its noise run, which had converged with 1e13 ohm (signoff sim of model
  at tt with ten samples, rshunt 1e9 in the configuration). The other
  samples read -44.43 dBc nominal and -42.66, -32.57, -44.09, -41.79,
  -40.78, -44.58, -44.26 and -39.80 dBc (samples 1, 2, 3, 5, 6, 7, 8 and
  10). The shunt was not kept. The gmin stepping of the whole macro with
  the kit's self-heating is the part that fails, and the cause inside it
  is open. The gain_flat, states, tune_range, supply_step and pair_ratio
  benches were not rerun for this note. Sample 2 reads -32.57 dBc in both
  runs, over the spur limit of -33 dBc, which no row judges under
  mismatch.

  The limiter change brought the same failure to other benches: one state
  of gain_flat's sample 6 at tt, two states of sample 8 after a later
  change, and the handover run of sample 2 at fast_hot, each at a high
  tune code or with sel_b asserted. Dynamic gmin stepping divides gmin by
  gminfactor at each step, 10 by default. With a factor of 3 the failing
  points of samples 3, 8 and 9 above and the handover point converged, but
  the two gain_flat states of sample 8 did not; with a factor of 2 every
  one of them converged (scratch op runs of each point, then gain_flat at
  tt with its samples). A typical operating point then takes between 1
  and 3 times its iterations, up to about 1700 against 550. The
  configurations now set gminfactor=2. With it every operating point of
  gain_flat and handover converged on all ten samples at tt, and so did
  every operating point of the model bench (signoff sim of gain_flat and
  handover at tt with their samples, and make model-samples, on commit
  d8da7c6). The model's worst spur over the ten samples reads -47.29,
  -47.83, -47.49, -47.81, -47.84, -47.79, -47.73, -47.23, -47.67 and
  -46.34 dBc (samples 1 to 10) against -47.82 dBc nominal, and its
  agreement 0.42 to 0.53 degrees rms. The mechanism inside the gmin
  stepping that needs the finer steps is still not known, so a new
  circuit or draw can bring the failure back; each bench then fails,
  since it checks that every operating point converged.

  It came back with the filter, the combiner and the limiter drawn: in
  `make model-samples` on dbae391 the law deck of sample 7 lost code
  +0.225, where dynamic gmin, true gmin and source stepping all failed.
  The other nine samples read a worst spur of -47.82, -47.14, -47.86,
  -47.51, -47.53, -47.20, -47.76, -47.66 and -47.76 dBc (samples 1 to 6
  and 8 to 10) against -47.75 dBc nominal, and an agreement of 0.42 to
  0.49 degrees rms. The sign-off's own mismatch runs (gain_flat and
  handover at tt with their ten samples) converged at every point. The
  failing point was not studied further, and the sweep gates nothing.

2 Bias
------

2.1 Gate lines too slow to power up
  The tail gate lines carry several pF. A 25 uA diode took about 100 ns to
  charge its line, and every bench would have spent that long settling.
  Emitter-follower buffers on the diodes (beta helpers) relaxed in a slow
  oscillation, because the diode node had no compensation and the follower
  can only source. Fix: no feedback buffers. Each diode runs at 200 to
  400 uA, and the cascode line is driven by an open-loop follower. The
  lines now settle in about 10 ns.

2.2 Quad levels trimmed on an unsettled run
  The resistor string for vq and vql was first sized from a 10 ns run, in
  which its capacitors to VCC were still discharging. At settle vq sat
  0.66 V below VCC and the quads of the straight sections pulled their
  emitter nodes low. Fix: the string is sized at its settled current
  (180 uA) and its decoupling capacitors were halved.

2.3 Tails moving with the supply
  The first supply-step run moved the output phase by 4.2 degrees and the
  gain by 0.65 dB for 100 mV (supply_step at tt). A path alone showed
  1.5 degrees a section. The tails themselves are cascoded, but the PMOS
  mirror outputs that feed their gate lines were not, and their drains sit
  one VGS above ground, so every tail current followed VCC through the
  PMOS output conductance. Fix: the reference and PMOS mirrors are
  cascoded, with the cascode gates taken from the reference currents'
  drop across two resistors, which needs no bias loop. A line current now
  moves by 0.26 % for 100 mV (bias scratch run at 3.3 and 3.2 V).

2.4 Power-up of the cascoded bias
  The cascoded PMOS lines first took 16 ns to settle, because both PMOS
  gate lines rise with VCC during its ramp and only the reference current
  pulls them down. Fix: PMOS units of half the width and twice the
  reference current into the PMOS diode. In the macro the cascode line was
  then the last to settle, because about 4 pF of cascode gates hung on a
  follower biased at 0.1 mA, and the quad-level string followed it. Fix:
  short cascodes on the pair tails, the follower at 0.4 mA and the string
  at 450 uA. The output amplitude settled by 16 ns at tt, and every bench
  then settled for 17 ns before it measured. The benches now start from
  the operating point instead (1.3).

2.5 Tail currents still following the supply
  With the cascoded PMOS mirrors, the supply_step bench still moved the
  phase by 0.61, 0.81 and 0.66 degrees and the gain by 0.095 to 0.104 dB
  (tt, slow_cold, fast_hot). Operating points of the bias block with
  replica tails at 3.3 and 3.2 V showed three causes. The NMOS diodes of
  the lines ran at one VGS across them while the tails' mirror devices sat
  at 0.30 V, nearly in triode, so every tail followed the cascode line nc,
  and nc moved by 2.6 mV for 100 mV because its follower has its drain on
  VCC. The reference output that feeds the PMOS diode moved its current by
  0.06 %, and the PMOS outputs added 0.03 %. The big-pair tail moved by
  0.21 % and the combiner tail by 0.26 %. Fix: every line diode is
  cascoded by nc, so a diode and its tails have their mirror devices at the
  same VDS and a move of nc cancels. The reference output is a triple
  stack, with the extra cascode gate taken from a second resistor in the
  iref path. nc is raised by about 0.07 V, which puts the mirror devices at
  0.35 V, where a tail's own output conductance is lower. The big-pair tail
  now moves by 0.071 % and the combiner tail by 0.093 % at tt (0.062 % and
  0.088 % at slow_cold, 0.089 % and 0.108 % at fast_hot). The cascoded
  diodes first gave the bias a second operating point, with nb at VCC and
  nc near ground, because the sink of the nc follower hung on nb. The sink
  now has a diode of its own. The supply_step bench now reads 0.42, 0.72
  and 0.45 degrees and 0.058, 0.056 and 0.062 dB (tt, slow_cold,
  fast_hot). Both rows stay open, for the causes in 2.6 and 2.7.

2.6 Other contributors to the supply step
  An AC analysis of the whole macro at 7.5 GHz from its operating point at
  3.3 and 3.2 V matched the supply_step bench within 0.01 degree and
  0.01 dB before the fix, and served to split the rest. After the fix it
  gives 0.34 degrees and 0.059 dB at tt. Per stage of path A, each section
  gives 0.07 degrees, each follower 0.085 and the combiner 0.03. With the
  bias lines fed from a fixed supply the macro still moved by 0.32
  degrees and 0.056 dB. Holding the collector-substrate bias of every
  npn13G2 constant removed 0.07 degrees and 0.025 dB, mostly in the
  sections, through the substrate capacitance of the quads and the pairs.
  Removing the drain junction of the follower tails' cascodes removed 0.025
  degrees a follower. The tails' own output conductance leaves 0.04 to
  0.06 % a tail at fixed gate voltages. The V-to-I fold, whose mirrors are
  not cascoded, moves the Q2 current by 1.6 %, but holding it constant made
  the phase step 0.03 degrees larger. These lie outside the bias block.

2.7 Power-up after the bias changes
  The cascoded line diodes wait for nc, and the first version settled the
  macro in 20 to 23 ns (scratch power-up runs of the whole macro at tt).
  Fix: the reference at 50 uA a unit, which halves the gate load on iref,
  the nc stack at 106 uA, and a sink of 0.6 mA on vpin. At 16.5 ns at
  slow_cold, vpin, the emitter nodes and the quad lines are within 2 mV of
  their final levels, vq within 5 mV and nc within 7 mV. The first state
  of the supply_step bench, measured from 16.1 to 16.9 ns, still reads the
  macro before it has settled. At slow_cold it read 0.72 degrees where the
  other states read 0.24 to 0.43, and 0.31 degrees when the states began
  at 22 ns instead of 17 ns (scratch copy of the bench). These supply-step
  figures, and those of 2.5, come from that power-up bench. The bench now
  starts from the operating point and follows the octant table (1.3, 1.6),
  and the final sign-off run reads 0.27 to 0.35 degrees and 0.067 to
  0.068 dB with the drawn section.

2.8 Third attempt at the supply step
  With the drawn section, the AC analysis of 2.6 read 0.065 dB in the
  worst state at tt, and holding one group at a time split it by stage.
  The collector-substrate capacitance on the section and combiner outputs
  gave 0.022 dB. Each follower gave 0.007 dB through the drain junction of
  its tail cascode, 14 fF on its output that grows 0.9 % for 100 mV. The
  tails' own output conductance gave 0.007 dB in the sections and 0.004 dB
  in the combiner, and the bias lines 0.008 dB, because their PMOS mirror
  devices sat at 0.31 V. Fix: 2.5 kohm between each follower tail and its
  output, combiner tail cascodes and every PMOS cascode on pc 1.5 um long,
  and xrp1 raised so the PMOS mirror devices sit at 0.34 V. The
  supply_step bench now reads 0.0456, 0.0467 and 0.0453 dB and 0.14, 0.12
  and 0.16 degrees (signoff sim at tt, slow_cold and fast_hot). What is
  left is mostly the substrate capacitance. Longer tail cascodes in the
  drawn section would take another 0.004 dB (scratch AC run).

3 All-pass section
------------------

3.1 Small pair added instead of subtracting
  The first section showed only 10 degrees of tune and 3 dB of gain change.
  Probing each pair alone showed both paths with the same sign, so the
  section computed 2 LPF + 1. The small quad was wired crosswise to the big
  quad while the small pair's inputs were also swapped. Fix: both quads are
  wired alike, and the sign comes from the swapped inputs alone. Small-signal
  tune range then rose to 62 degrees a section with 0.1 dB of gain change.

3.2 AM of a hard-driven section
  At the polyphase filter's full output (0.31 V peak differential at 0 dBm)
  the big pair switches fully, and at low tune the cascode current falls
  to the V-to-I floor once a cycle. The emitter-node filter is then strongly
  nonlinear: one section showed 2.2 dB of gain change over its tune range,
  and a path 5.3 dB, where small-signal drive gave 0.1 dB a section. The
  compensation pair was not the cause (removing it made the AM worse).
  Fix: 30 ohm loads at the filter outputs divide the drive to about 45 mV
  peak, so both sections run near their linear range. At 60 mV the path
  showed 0.75 dB over its full range with the same output level (path
  scratch run at tt, 60 mV against 312 mV input).

3.3 Lag of the small path
  Driven at 30 mV, one section still showed 0.14 dB of gain change with a
  dip at mid-tune, the sign of a phase lag in one of the two paths. The
  small quad's Nx = 2 emitters put a pole near 43 GHz on the small path.
  Fix: small quad of Nx = 1, 0.08 dB for one section and 0.21 dB for a path
  over its full range at 40 mV drive (scratch runs at tt).

3.4 Gain tilt over the tune
  With every gain_flat state settled (1.10), the drawn section's macro read
  0.734, 0.600 and 0.896 dB peak to peak (tt, slow_cold, fast_hot;
  signoff sim of gain_flat, nominal). The path's gain fell about 0.86 dB
  from one end of the tune to the other, as a first-order all-pass does
  when its big pair's share is below twice the small pair's: the big
  pair's signal loses a few percent through the emitter node on its way to
  the output. A 2.1 big-pair mirror flattened it to 0.29 dB (model fit
  runs, 14.4), but the DC pin must read the tails at 2:1. Fix: a 14.1 ohm
  rppd in each small-pair emitter lowers the small path's gain instead,
  drawn under the small units in the pair row. Ideal resistors of 11, 14,
  16 and 20 ohm in the extracted netlist gave 0.282, 0.231, 0.269 and
  0.388 dB at tt. With the drawn resistors (14.08 ohm, 9.15 of body and
  4.93 of contacts in the kit's card) the bench reads 0.228, 0.286 and
  0.335 dB (tt, slow_cold, fast_hot), the tune range 127.8, 126.5 and
  127.3 degrees, the pair ratio error 0.105, 0.091 and 0.184 %, and at tt
  the power 53.0 mW and the eight states as before (signoff sim of each
  bench, nominal). The resistors fit inside the section's footprint.

4 Polyphase filter
------------------

4.1 Quadrature error at the limit
  With poles at 5.5 and 10 GHz the error was 2.52 degrees at 7.5 GHz at tt,
  because the residual image peaks at the geometric mean of the poles. Fix:
  poles at 6.1 and 9.0 GHz, at most 1.08 degrees at every corner (AC
  analysis of the filter with its pair load, scratch runs).

4.2 Low output swing
  With 150 ohm in both stages the output was 0.26 V peak at 0 dBm. Fix:
  stage 2 at 300 ohm against 200 ohm in stage 1, bottom plates on the
  driving side, 1 pF coupling. The output rose to 0.31 V peak.

5 Test mux
----------

5.1 Mirror ratio error
  The first mux read -0.20 % at tt and -0.37 % at fast_hot, because its
  mirror pair had only 0.15 V across it at 112.5 uA. Fix: cascodes twice as
  wide as the pair and a 1.6 kohm gate resistor; 0.03 % in scratch runs.

5.2 Switch headroom
  A larger gate resistor pushed the mirror input to 1.4 V at slow_cold, where
  a switch with its body on VCC passed only 240 uA. Fix: a wider mirror pair
  and 300 um switches; the input node sits at 1.70 V at slow_cold.

6 Sequencer co-simulation
-------------------------

6.1 Clock edges lost after the first
  With the bench clock starting after reset was released (first edge at
  13 ns), the co-simulated sequencer took the first edge and then held its
  outputs for the rest of the run. The same RTL stepped through every octant
  when the clock was already running during reset. Fix: every bench starts
  its clock during reset, so the first counted edge follows edges that
  reset masked.

7 Level shifter and quad driver
-------------------------------

7.1 Device count
  Six level shifters with their own slew-limited drivers made up 170 of the
  macro's MOS devices, and the three that serve the test mux never use the
  driver. Fix: the shifter and the quad driver are separate cells, with
  three quad drivers for inv_a, inv_b and sel_b.

7.2 Quad control levels across corners
  The asserted and off levels are rppd times a mirrored current, so the
  0.55 V off level moves by about 50 mV at slow_cold and fast_hot, outside
  the +/-40 mV design target (scratch runs of the driver with the real bias
  block). The quads still switch fully, because 0.2 V already leaves the
  off side below 1e-3 of the current. Left as it is.

7.3 Quad control overshoot
  The feed-forward caps of the first driver injected more charge than the
  quad load took, and the 5 kohm line resistors removed the rest with a
  time constant near 1 ns. After an inv_a edge the asserted line overshot
  to VCC - 0.12 V and the swing to 0.48 V, and the lines settled 3 to 5 ns
  after the edge (gain_flat at tt). A block bench with the bias block,
  path A, the combiner and two shifters read 72 to 81 mV of error in the
  0.49 V differential swing 2 ns after the shifter edge, and 3.9 ns to
  settle within 3 mV (tt). Fix: no ramp generators and no feed-forward
  caps. The pair switches 150 uA at the shifter edge, and 1.7 kohm lines
  with a cap across them give a single-pole edge with no overshoot.
  The gain_flat bench at tt then read 0.098 dB over its sixteen states,
  against 0.316 dB with the first driver.

  The table below gives the edge and the error of the differential swing
  2 ns after the shifter edge, from the same block bench over the inv_a
  and sel_b drivers and both edge directions.

  ============  ==================  ===================
  Corner        10 to 90 % (ns)     Error at +2 ns (mV)
  ============  ==================  ===================
  tt            0.66 to 0.72        1.5
  slow_cold     0.83 to 0.87        4.3
  fast_hot      0.51 to 0.59        0.4
  ============  ==================  ===================

7.4 Quad level 2 ns after the logic edge
  The states bench reads the quad control swing 2 ns after each register
  edge against its settled level: 4.7, 15.8 and 69 mV at fast_hot, tt and
  slow_cold (sign-off run, states bench). The driver alone settles within
  0.4 to 4.3 mV 2 ns after the level shifter's edge (block bench, 7.3), so
  at slow_cold most of the 2 ns goes to the level shifter at 1.08 V, where
  sel_b crosses 1.13 ns after the clock against 0.80 ns at fast_hot. The
  shifter is not changed here: an inversion has an octant to settle, and
  the handover edge is read by the serrodyne bench.

8 Bias follower
---------------

8.1 VCE of the cascode-line follower
  The npn follower that drives the cascode line had its collector on VCC and
  its emitter at 1.2 V, 2.37 V of VCE at tt (states bench). Fix: an sg13_hv
  NMOS source follower at the diode's current density, which takes any drain
  voltage. The largest npn13G2 VCE fell to 1.33 V.

9 Mismatch
----------

9.1 Offset from the V-to-I halves
  The first fixed-seed mismatch runs gave 4 to 13 dB of gain variation over
  360 degrees, against 0.27 to 0.45 dB without mismatch (gain_flat bench).
  In one sample the two injecting halves of a V-to-I converter, which shared
  one emitter node, carried 482 and 351 uA, an 8 mV VBE mismatch. The
  difference went straight to the section outputs as 75 mV of offset, and
  the next section's pairs and cascodes ran unbalanced. Fix: each half has
  its own emitter resistor, with the same parallel value. The offset of that
  section fell to 12 mV, but the other HBT mismatches still leave 3.3 to
  10.1 dB over the ten samples, so the row stays open.

9.2 Offsets carried through the chain
  The compensation pair's halves shared base and emitter, so HBT area alone
  set their DC split, and the difference returned into the section loads
  (79 uA of differential DC in one sample). The offset then passed
  DC-coupled into the next, undegenerated pairs. Fix: each Q2 half has a
  1 kohm rppd emitter resistor, with 0.5 pF across opposite halves so the
  degeneration is gone at 7.5 GHz, and every stage after the polyphase
  filter is AC-coupled (cell coupling, 0.5 pF and 1 kohm to the pair input
  level, 0.5 ns). The ten samples then read 0.16 to 1.70 dB, seven over
  0.6 dB (gain_flat at tt, schematic, with the section as in the first cut
  otherwise). The AC coupling and the degeneration together cost about
  2.6 dB of gain at tt.

9.3 Gain step between the paths
  The remaining error was mostly a constant gain step between path A and
  path B. A scratch estimate took the AC gain at 7.5 GHz from the operating
  point of each of the sixteen gain_flat states, with the kit's mismatch
  switched on for one device group at a time (a scratch copy of the model
  library in which mm_ok = 0 keeps the draw but sets its spread to zero, so
  the samples stay the same). On two samples the big Gilbert quads gave
  0.3 and 0.8 dB of step, the combiner input pairs 0.25 and 0.6 dB, and the
  section pairs, Q2, the followers, the V-to-I converters and the section
  tails 0.15 dB or less each. A quad device of Nx = 8 is one instance with
  one 10 % area draw. Fix: each big-quad device is four Nx = 2 units and
  each combiner input device two Nx = 2 units, as the layout draws them,
  each with its own draw. The step then spread over many groups of 0.1 to
  0.25 dB each (scratch estimate, ten samples, rms step 0.33 dB).

9.4 Compensation pair returned to VCC
  Returning Q2 through its cascodes to VCC instead of into the loads
  removes its split from the signal path altogether, and was tried. The
  load current then follows the tune, the section output moves from
  VCC - 0.16 V to VCC - 0.35 V, and every tune step sends a common-mode
  step through the coupling capacitors. The gain was still settling by
  0.1 to 0.4 dB at the end of each 2.5 ns state, and the nominal flatness
  rose to 0.63 dB (gain_flat at tt, schematic). Fix: Q2 returns into the
  loads again, degenerated as in 9.2, which holds the load current and the
  output level constant (0.34 dB nominal at tt, schematic).

9.5 Where the remaining miss sits
  Of the ten draws of the clean-clone run on b0bba91, samples 2 and 10 miss (0.912 and
  0.648 dB). Sample 2 carries a 0.58 dB gain step between the paths.
  Probing each stage with both paths at code 0.06 in octant 0 put it in
  path B's first section: its gain from the quadrature input was
  -5.41 dB against path A's -5.86 dB, where both read -5.86 dB nominal.
  The filter's I/Q balance (0.04 dB), the second sections (0.004 dB
  apart), the followers and couplings (0.08 dB) and the combiner (0.08 dB)
  add little (scratch decks of that sample's gain_flat deck, read over the
  same window). Sample 10 has no such step (0.05 dB); its spread lies
  within each path over the tune. A section's gain at the carrier depends
  on its emitter-node capacitance against its gm, and each HBT unit on
  that node draws its own 10 % area, which makes those units the likely
  cause; the draw responsible was not isolated. This is where a fourth
  attempt would start; none was made in this landing.

10 Serrodyne spectrum
---------------------

10.1 Worst tone 30 MHz below the carrier
  The landed design's worst tone lay at -30 MHz for a +10 MHz shift (the
  k = -3 tone), 32.5 dB under the shifted tone at tt. It sits 40 MHz from
  the wanted tone, so its error repeats each quadrant, and its partner at
  k = +5 is smaller, so it is part AM and part PM. After the quad-driver
  fix (7.3) and the changes of 9 and 11 the k = -3 tone reads -34.95 dBc
  and stays the worst, with k = +5 at -43.1 dBc, the image at -51.2 dBc
  and the carrier at -49.0 dBc (serrodyne bench at tt, drawn section).
  The bench then printed a figure that bounds each contributor:

  - the nine-point law's residual, 0.67 degrees at the codes between its
    points, from a 17-point law run (law_residual_deg, dropped in 10.2);
  - the gain and phase steps across the four handovers of the period,
    0.57 dB and 1.9 degrees at most (handover_gain_db, handover_phase_deg).
    They include the difference of gain between the two paths at the two
    ends of their tune ranges, where they hand over;
  - the quad settling, 2 ns after each logic edge, in the states bench
    (quad_level_error_mv).

  The gain of a path over its range (gain_flat) repeats each quadrant as
  well. A residual phase error of 0.67 degrees alone would give a tone near
  -45 dBc, so the handover steps and the path's AM over its range are the
  larger part. The error-and-noise model splits the tone between them
  from the same figures (14.5), and 10.2 found the main cause.

10.2 Stepped law of the serrodyne bench
  The bench built its staircase from a law read in one stepped run, each
  code 0.75 ns after its 1 ns edge, from -0.3 V upward. Those readings had
  not settled (1.10): with each of the 17 codes started from its own
  operating point and read over four cycles ending 2.15 ns after the RF
  source starts, each path's law covered 129.5 degrees against 127.8, and
  the nine-point residual fell from 0.72 to 0.48 degrees. The staircase
  from the settled law took the k = -3 tone from -39.5 to -55.4 dBc and
  the phase step at the handovers from 2.0 to 1.05 degrees, and the
  tone margin rose from 39.5 to 45.5 dB. The worst tone is now k = +5,
  +50 MHz from the carrier, at -45.5 dBc, with the carrier at -49.6 dBc
  (signoff sim of serrodyne at tt, against the clean-clone run on
  d28c072). The bench now reads its nine law codes that way, as a
  production test would read settled codes. It no longer reads the codes
  between them, so the residual is not printed; the 17-code run above
  gave 0.48 degrees.

11 Layout of the all-pass section
---------------------------------

11.1 Unequal emitter-node tracks
  The first drawing of the 16 big-quad units ran em_p beside inv_n and
  em_n beside inv_p over the whole array, and the extraction gave the two
  emitter nodes 35.3 and 33.1 fF. Fix: the two tracks swap sides at the
  centre line, so each runs half its length beside either control line.
  The nodes now carry 36.1 and 35.7 fF, 5.6 fF of it between them
  (extracted netlist of the final layout, capacitance only).

11.2 Parallel units merged by the extraction
  signoff's extraction of the section merged the two units of each
  big-pair side into one Nx = 2 device and wrote the quad units without
  their names. A merged device takes one mismatch draw where the layout
  has several devices, and the benches' probes of the units failed. Fix:
  layout/split_units.py writes Magic's netlist again with every merged
  npn13G2 replaced by the schematic's units, on the same nets and under
  their own names, and fails when the counts do not agree. Both
  configurations sign off that netlist through their extracted key, which
  signoff matches against the schematic and checks for at least half of
  Magic's wiring capacitance. Magic exits with a segmentation fault when
  HOME is not set at all, so .ci/run sets HOME to a fresh folder when it
  is empty or unset.

11.3 Output capacitance
  The outputs of the drawn section carry 29.6 fF (out_p) and 32.7 fF
  (out_n). The imbalance was left as it is: its effect is inside the
  tune_range and gain_flat figures of the extracted section.

11.4 Gain of the drawn section
  The extraction puts about 30 fF of wiring on each section output, where
  the schematic estimated 12 fF, and 36 fF on each emitter node against
  14 fF. With 436 ohm loads the output pole already lay below 7.5 GHz, so
  the gain follows that capacitance. From rf_in to rf_out the macro reads
  -22.7 dB with the drawn section against -16.8 dB with the schematic
  section (AC at 7.5 GHz from the operating point of each gain_flat state
  at tt, mean of the sixteen, scratch runs). The tune range and the gain
  flatness hold (tune_range and gain_flat at tt). The loss lowers the
  output level, which stays on the list of open items. Shorter output
  wiring and lower loads are the next step.

11.5 Parallel MOS units of the extraction
  The extraction writes each MOS unit of the section's tail and replica
  mirrors as its own device, 66 PSP instances a section where the
  schematic has 8 with a multiplicity, so 264 of the macro's 499 MOS
  instances sat in the four sections. split_units.py now merges each
  parallel group into one device of that multiplicity, with the mean of
  its units' junction areas and perimeters. A 1.5 ns stretch of the
  model's fit run then took 11.8 s in place of 16.7 s, and every saved
  node and current stayed within 1 uV and 1 uA (scratch copies of the fit
  deck at tt). The kit scales the MOS mismatch draws with 1/sqrt(m W L),
  so one device of m = 18 draws what 18 units average to. The merge does
  change which draw falls to which later instance, so every mismatch
  sample is a new fixed-seed draw after it. Over the ten samples at tt
  the gain flatness read 0.476 to 1.177 dB, seven over the limit, before
  the merge, and 0.351 to 0.912 dB, two over (samples 2 and 10), after it,
  with the nominal figure unchanged at 0.2033 dB (signoff sim of gain_flat
  at tt with its samples). Nothing in the design changed between the two,
  so the difference is the spread of ten draws, not an improvement.

12 Crossed corners
------------------

12.1 Sweep outside CI
  `make crossed` runs the macro benches once at four corners beyond the
  three of sign-off (sweeps/crossed.toml, drawn section in all four
  places): slow and cold at the top supply (ss, -20 C, 3.6 V, wcs), fast
  and hot at the bottom supply (ff, 85 C, 3.0 V, bcs), and the passives
  against the transistors at 3.3 V and 27 C (ff transistors and bcs HBTs
  with wcs rppd and cap_cmim, and the reverse). The table below gives the
  run on the final design (`make crossed`, drawn section, settled states,
  merged MOS units of 11.5). Every operating point converged.

  ============================  =========  =========  ============  ============
  Figure                        cold_high  hot_low    fast_rc_slow  slow_rc_fast
  ============================  =========  =========  ============  ============
  tune range, deg               126.3      127.6      125.4         130.2
  gain flatness, dB             0.26       0.36       0.16          0.26
  supply step, deg              0.13       0.22       0.14          0.19
  supply step, dB               0.039      0.055      0.040         0.050
  smallest advance, deg         26.6       20.9       26.3          19.6
  largest VCE, V                1.382      1.134      1.307         1.223
  quad level error, mV          27.6       8.4        19.2          13.7
  power, mW                     58.0       48.0       53.2          52.8
  pair ratio error, %           0.106      0.138      0.094         0.125
  output level, mV              52.2       20.1       56.2          21.2
  ============================  =========  =========  ============  ============

  Nothing stops working at a crossed corner. The supply step's gain misses
  0.05 dB fast and hot at 3.0 V (0.0546 dB) and with bcs passives against
  wcs transistors (0.0501 dB), where the three sign-off corners read 0.045
  to 0.047 dB. Both misses are listed in signoff/pending; the locked
  corners stay as they are. The output level follows the resistor corner:
  about 20 mV peak differential with bcs rppd, 52 to 56 mV with wcs rppd.
  The earlier run of this sweep, before the third supply-step attempt
  (2.8) and the small-pair degeneration (3.4), missed the supply step's
  gain at all four crossings (0.057 to 0.080 dB).
  The bias block and the quad driver were also run alone at these
  crossings (scratch decks, before those changes): their lines moved at
  most 0.134 % for 100 mV, at fast and hot at 3.0 V, and the driver
  settled within 4.7 mV 2 ns after the shifter edge everywhere.

12.2 Sweep with the limiter
  The sweep was run again with the limiter and the degenerated combiner
  (`make crossed` on the design of commit 2a46d20 with the gmin steps of
  1.15, drawn section in all four places, schematic limiter and combiner).
  Every operating point converged, and every row of the sweep is met but
  the power at cold_high, which the specification bounds at typical
  alone. The figures are given in the table below.

  ============================  =========  =========  ============  ============
  Figure                        cold_high  hot_low    fast_rc_slow  slow_rc_fast
  ============================  =========  =========  ============  ============
  tune range, deg               126.19     127.29     125.32        130.11
  gain flatness, dB             0.0045     0.0082     0.0040        0.0078
  supply step, deg              0.262      0.308      0.297         0.277
  supply step, dB               0.0034     0.0053     0.0031        0.0044
  smallest advance, deg         26.88      21.22      26.50         19.82
  largest VCE, V                1.382      1.134      1.307         1.223
  quad level error, mV          27.8       8.6        19.5          13.9
  power, mW                     65.03      53.80      59.69         59.22
  pair ratio error, %           0.106      0.138      0.094         0.125
  output level, mV              462.3      383.9      467.6         381.1
  limiter input, mV             34.8       14.0       37.7          14.7
  limiter AM slope, offsets     -0.0050    0.0279     -0.0103       0.0158
  ============================  =========  =========  ============  ============

  The limiter's AM slope comes from its bench run again at these corners
  after it moved its reading to 9 mV (signoff sim of limiter under
  sweeps/crossed.toml). The supply step's gain, which missed 0.05 dB at
  hot_low and slow_rc_fast before (12.1), is now under 0.006 dB at every crossing,
  and the output level is at least 381 mV. Its phase rose from 0.14 to
  0.22 degrees to 0.26 to 0.31 degrees, because the limiter's own delay
  moves with the supply; which part of it moves was not separated by a
  run. The
  power reads 65.03 mW at cold_high (3.6 V), over 65 mW; at 3.3 V and
  typical, where the specification bounds it, the macro reads 59.5 mW.
  The limiter input at hot_low, 14.0 mV, is the smallest of all seven
  corners and stays above the 13 mV of the limiter_input row.

12.3 Sweep with the drawn blocks
  The sweep was run again with the polyphase filter, the combiner and the
  limiter drawn and extracted as well (`make crossed` on dbae391). Every
  operating point converged, and every row of the sweep is met but the
  power at cold_high, as before. The figures are given in the table
  below.

  ============================  =========  =========  ============  ============
  Figure                        cold_high  hot_low    fast_rc_slow  slow_rc_fast
  ============================  =========  =========  ============  ============
  tune range, deg               126.64     127.62     125.78        130.51
  gain flatness, dB             0.0075     0.0117     0.0067        0.0096
  supply step, deg              0.317      0.335      0.363         0.303
  supply step, dB               0.0044     0.0071     0.0043        0.0056
  smallest advance, deg         26.45      20.94      26.56         19.48
  largest VCE, V                1.386      1.138      1.314         1.227
  quad level error, mV          27.9       8.7        19.6          13.9
  power, mW                     65.04      53.81      59.70         59.22
  pair ratio error, %           0.106      0.138      0.094         0.125
  output level, mV              478.9      395.4      486.1         392.5
  limiter input, mV             38.3       15.4       41.5          16.3
  limiter AM slope, offsets     0.0060     0.0813     0.0099        0.0607
  ============================  =========  =========  ============  ============

  The supply step's phase rose by about 0.05 degrees at every crossing,
  as at the sign-off corners (16.3), and stays under 0.37 degrees. The
  limiter's AM slope rose at the hot crossings to 0.061 and 0.081, under
  the 0.1 of its stretch row, as at fast_hot (16.5). The output level and
  the limiter input rose at every crossing; the smallest limiter input is
  now 15.4 mV at hot_low.

12.4 Sweep with the V-to-I converter of Section 18
  The sweep was run again after the V-to-I change (`make crossed` on
  ac0898a); the power row is now the mean over the nine calibration codes.
  Every operating point converged, and every row of the sweep is met but
  the power at cold_high, 66.28 mW at 3.6 V, where the specification bounds
  power at typical alone; `make crossed` exits with that miss. The
  figures are given in the table below.

  ============================  =========  =========  ============  ============
  Figure                        cold_high  hot_low    fast_rc_slow  slow_rc_fast
  ============================  =========  =========  ============  ============
  tune range, deg               126.72     128.23     125.90        130.92
  gain flatness, dB             0.0069     0.0115     0.0064        0.0088
  supply step, deg              0.309      0.332      0.361         0.291
  supply step, dB               0.0044     0.0071     0.0044        0.0055
  smallest advance, deg         28.50      21.84      27.49         22.21
  largest VCE, V                1.386      1.255      1.314         1.292
  quad level error, mV          27.97      8.74       19.66         13.99
  power, mW (mean of codes)     66.28      54.77      60.72         60.41
  pair ratio error, %           0.106      0.138      0.094         0.125
  output level, mV              478.9      395.4      486.0         392.5
  limiter input, mV             38.2       15.4       41.4          16.2
  limiter AM slope, offsets     0.0060     0.0813     0.0099        0.0607
  ============================  =========  =========  ============  ============

  Against 12.3 the tune range moved by at most 0.7 degree and the supply
  step's phase by at most 0.026 degree, and the largest VCE at hot_low and
  slow_rc_fast rose to 1.255 and 1.292 V (from 1.138 and 1.227 V). At
  fast_hot in the sign-off run the largest VCE, 1.252 V, is that of the
  V-to-I's injecting halves, which now stand on the shifted base (states
  bench log); at the crossed corners the device was not read.

13 Sequencer
------------

13.1 Testbenches
  The sequencer is checked in Icarus by two testbenches, each run on the
  RTL and on a Yosys netlist on the kit's standard cells (benches/sequencer.py).
  The self-checking testbench compares the five outputs with its own model
  of the octant table a quarter period after each of about 2200 clock edges
  (10995 checks). It covers counting up and down with wraps both ways,
  direction changes in run mode, the four mux states of test mode, and
  changes into and out of test mode, with a fixed-seed random walk after
  the directed part. Any part of this coverage left unreached counts as a
  failure. The reset test asserts rst_n at power-up with the clock
  stopped, and from every octant in both directions and every mux state,
  in both clock phases, held over two clock edges with the mode inputs
  changed, and checks each output bit for a known reset value (486
  checks). Synthesis merges octant[1] with sel_b, so the gate-level runs
  compare ports only.

13.2 Cases the testbenches were tried on
  Scratch copies of the RTL with one slip each were run through the same
  script, outside sign-off. A synchronous reset gave 40 reset failures and
  6 unknown outputs, a mux_sel left out of the reset 24 failures and 6
  unknowns, and three changes to the exit from test mode, the mux stepping
  and the down count 985 to 1360 failures. The planted fault
  inv_b_octant_shift (inv_b moved with the sel_b handover to path B) gives
  588 failures. Removing the `& ~test` mask on sel_b is not caught, and
  cannot be: in test mode the counter already holds octant 0, whose
  outputs are all low, so the mask changes no output.

13.3 Flow
  The sequencer goes through the stock OpenROAD flow for IHP SG13G2 by one
  configuration (flow/config.mk) and a per-corner timing script
  (flow/corner_timing.tcl), run by benches/flow.py. The core had to be
  55.7 x 56.7 um although the 39 cells take 704 um2: at 40.3 um wide or
  37.8 um tall the stock power grid's top-metal straps do not fit
  (PDN-0185). The flow repairs both corners at once, and the check then
  reads 6_final.odb with one corner's Liberty per OpenROAD session and the
  nominal extraction scaled by 1.11 (slow) and 0.89 (fast). The worst slack
  at both corners is hold, so the port budgets count from the mean clock
  arrival at the registers once the tree is built.

14 Error-and-noise model
------------------------

14.1 Structure
  The model (cometshift/model.py) takes its parameters from runs of the
  whole macro and of the limiter block at the corner it judges
  (benches/model.py). The route states, octants 1, 2, 5 and 6, select path
  A straight, path B inverted, path A inverted and path B straight at
  code 0, each from its own operating point (14.11). The handover run
  starts in octant 1, hands over to octant 2 and holds it 20 ns, reading
  the combiner output every carrier cycle; it then steps the tune 0.3 V
  to the first fit code and holds it 6.4 ns to read the step's tail. The
  law runs read both paths at nine codes from -0.3 to +0.3 V, which give
  the fit, and at the eight codes between them, the separate check; each
  code starts from its own operating point in octant 0 (14.8). The
  limiter block run is the limiter bench's own deck without the offset
  (14.9). The last run is an operating point with .noise at the carrier
  and an AC sweep of the tune path. Each section's phase and gain are read
  against its own input, and the current of its emitter node from the
  quad units. The V-to-I law is a degenerated pair with its floor and
  input offset, the section law a first-order all-pass against that
  current with the kit's emitter resistance at the corner, and the rest of
  the path (filter, followers, couplings) a measured gain against code.
  The route of each switch state to the combiner output and the inversion
  of each path come from the four route states, the limiter's gain
  against its input amplitude from the block run, and the tail of the
  tune step is kept as a measured step response, convolved with the
  staircase's steps.

14.2 Section law
  A pure first-order all-pass against the measured node current missed
  the section's phase by 3.1 to 3.5 degrees rms over the nine codes at tt:
  the transistors cover 62 degrees a section where a 2.7:1 current range
  allows 55. A complex slope in the node current, fitted with the law,
  leaves 0.20 to 0.25 degrees. A quadratic left 0.18 to 0.20 and moved the
  fitted node capacitance between sections by 30 %, so the slope is kept.
  The fitted gm ratio trades against the slope and is printed as an
  effective ratio, not a measured one. The model's path phase meets the
  separate sweep within 0.50, 0.38 and 0.49 degrees rms, with a gain error
  of 0.067, 0.067 and 0.059 dB rms (tt, slow_cold, fast_hot, final
  clean-clone run on b0bba91, both from settled codes, 14.8).

14.3 Offset of the V-to-I law
  When the fit codes were first stepped straight from the operating point
  at -0.3 V, the V-to-I fit needed an input offset of -47 mV and still left
  26 uA of error. Starting from code 0, with the route states first, the
  offset fits at 0 to 0.7 mV and the error is under 1 uA: the stepped
  currents had not followed the first code's long hold. With every code
  from its own operating point (14.8) the offsets are under 0.14 mV and
  the error under 0.21 uA at every corner (clean-clone run on b0bba91). The route states
  read path A's inversion 0.46 dB off in that order, and 0.045 dB now.

14.4 Planted mirror ratio and the spur row
  Before the small pair was degenerated (3.4), the 2.1 big-pair mirror
  lowered the worst spur from -37.1 to -47.8 dBc at tt: the path's gain
  fell 0.86 dB over the tune range with the 2:1 mirror and varied 0.29 dB
  with 2.1, so the slip flattened the gain that set the worst spur. That
  pointed to the cause of 3.4. With the degeneration the nominal worst
  spur is -47.8 dBc at tt and the 2.1 mirror raises it to -39.5 dBc, and
  to -37.0 and -44.1 dBc at slow_cold and fast_hot (model runs in scratch
  copies with and without the patch). The slip moves the model's figure by
  8.3 dB at tt but stays inside the -33 dBc limit at every corner, so the
  planted case does not fail the spur row. With the settled law of 14.8
  the nominal worst spur is -44.4 dBc at tt and the patch raises it to
  -37.6, -35.7 and -40.5 dBc at tt, slow_cold and fast_hot (signoff sim of
  model in a copy with the patch). The transistors agree: with
  the patch the serrodyne bench's worst tone is k = +5 at -37.7 dBc, with
  k = -3 at -38.3 dBc and a 0.56 dB gain step at the handovers, against
  -45.5 dBc and 0.064 dB without it (signoff sim of serrodyne at tt in a
  copy with the patch, settled law of 10.2). So the model does not miss
  the effect; the slip is too small to reach -33 dBc. The case stays in
  and is listed as not caught; pair_ratio catches the same slip. A second
  circuit case, the path-B combiner tail drawn with 40 units in place of
  48 (combiner_tail_b), is caught by the spur row: the model reads a
  1.38 dB gain step at the handovers and a worst spur of -26.4 dBc at tt,
  -26.4 dBc from the gain steps alone (signoff sim of model in a copy with
  the patch), and -27.0 and -25.9 dBc at slow_cold and fast_hot (the
  fault's run in the clean-clone sign-off of 1.12).

14.5 Worst tone against the serrodyne bench
  Before the small pair was degenerated, the model's largest tones under
  the serrodyne bench's own conditions (+10 MHz at 7.5 GHz, the nine-point
  law at the path outputs, the inversion taken as 180 degrees) were
  k = -3 and k = +5 at -37.2 dBc at tt, set by the path's gain over its
  quadrant, and the transistor bench also had k = -3 as its worst. With
  the degeneration the model's k = -3 tone falls to -50.7 dBc and its
  worst tone in the whole period is the staircase's image 2.57 GHz above
  the carrier (-47.9 dBc), while the transistor bench still shows k = -3
  as its worst, at -39.5 dBc, with k = +5 at -46.1 dBc (clean-clone
  run on d28c072, model and serrodyne at tt). So the model no longer showed the
  transistors' worst tone. The transistor run stepped 2.0 degrees of phase
  at its handovers, where the model's paths met within 0.4 to 0.5
  degrees; the gain steps agreed (0.08 dB against 0.06). The cause was the
  serrodyne bench's own law, read before its codes settled (10.2); a delay
  of the sel_b edge against the staircase's boundary was not, since each
  path tracks past its boundary and the model moved its tones by under
  0.6 dB for a 1 ns delay. With the settled law the transistor bench's
  worst tone within its 0.5 GHz span is k = +5 at -45.5 dBc, with k = -3
  at -55.4 dBc and a 1.05 degree handover step, and the model's worst
  within the same span is also k = +5, at -49.0 dBc, with k = -3 at
  -50.7 dBc and 0.68 degrees (serrodyne and model at tt, signoff sim).
  That model still read its law stepped; with its law settled too (14.8)
  its k = +5 tone is -44.5 dBc, 1 dB from the transistor run.

14.6 Settling of a tune step
  A first-order lag fitted to the tail of the 0.3 V step gave path A at
  slow_cold a time constant of 0.24 ns and a 7.3 degree error 1.5 ns after
  the edge began, which the lag extrapolated to thousands of degrees per
  volt at the step and a -11 dBc spur at 10 MHz. Path A had also been
  switched back from inverted at the same instant. Fix: octant 0 is held
  one route step before the tune step, the readings start at the end of
  the edge, and the tail is kept as the measured step response per volt,
  held at its first reading before it and zero after 5.5 ns, and convolved
  with the staircase's steps. The 0.3 V step now leaves 0.29 to 0.93
  degrees and at most 0.09 dB at the end of the edge, and the settling's
  share of the worst spur is -47.9 dBc at every corner, the staircase's
  own level (clean-clone run on b0bba91).

14.7 Noise floor estimate
  ngspice has no periodic noise analysis, so the floor is an estimate from
  .noise at the operating point of code 0, octant 0: 21.6 nV/rtHz at rf_out
  at tt, 25.0 at slow_cold and 18.0 at fast_hot. Against the output
  carrier read in the route run at 0 dBm available this is -121.3, -123.2
  and -118.2 dBc/Hz, amplitude and phase noise together (clean-clone
  run on b0bba91). At -3 and +3 dBm the carrier is scaled by the input level with the
  noise held, a linear estimate that ignores the pairs' partial limiting.
  The fixture's RF source gets an AC magnitude for the analysis, since
  ngspice refers the noise to it.

14.8 Stepped law of the fit run
  The model's fit run first read each path at its nine codes in one
  stepped run, 0.8 ns after each 1 ns edge, and its check sweep the same
  way. Against the settled law of the serrodyne bench (each code from its
  own operating point) the stepped law agreed within 0.13 degrees from
  -0.3 to 0.0 V, and fell behind by 0.9, 2.4 and 1.9 degrees at +0.15,
  +0.225 and +0.3 V on path A, and by 0.8, 2.3 and 1.8 degrees on path B
  (fit and serrodyne runs at tt of one sign-off run of a working copy
  with the changes of 1.13, read offline). The
  gap grows along the sweep, as a lag of several nanoseconds would. The
  kit's HBT self-heating has a time constant near 5 ns for the one- and
  two-unit devices (rth times cth of the npn13G2 card), and the
  interstage couplings settle over several nanoseconds (1.10); no run has
  separated the two. Since the model calibrated with the same stepped law
  that its paths followed, and model_agreement compared it with a sweep
  read the same way, neither figure saw the gap. Fix: the fit and check
  codes are read from their own operating points, as the serrodyne bench
  reads its law. At tt the worst spur went from -47.8 to -44.4 dBc, set
  now by the AM over the tune (-45.1 dBc alone), model_agreement from
  0.34 to 0.50 degrees rms, and the V-to-I fit error from 0.81 to 0.16 uA
  with offsets under 0.1 mV. Under the serrodyne bench's conditions the
  model's worst tone is k = +5 at -44.5 dBc, against -45.5 dBc in the
  transistor run, and its k = -3 tone -45.7 dBc against -55.4 dBc
  (signoff sim of model at tt). The model's settling term still comes
  from the 6 ns after the 0.3 V step, so a tail slower than that is not in
  it.

14.9 Output limiter
  The limiter removes what the model found as the largest share before it,
  the AM over the tune (-45.0 dBc alone at tt) and the gain step between
  the paths. The model now carries it as a static curve: the limiter
  bench's own deck, without the first stage's offset, runs in the model's
  run folder and gives the complex gain at 13 input amplitudes from 8.4 to
  219 mV peak differential at the combiner loads. A monotone cubic in log
  amplitude interpolates it; below the sweep the gain of the smallest
  input is kept and above it the largest output is held. The route of
  each switch state is read to the combiner output (comb_p, comb_n), and
  the output of a path is its combiner phasor times the limiter's gain at
  that phasor's amplitude, with the input amplitude at rf_in from the
  route states. In the serrodyne period the paths are blended at the
  combiner and the blend passes the limiter, so the AM share, the
  gain-step share and the spur rows are taken after it. The bench fails
  when the combiner output at any law code or route state lies outside the
  sweep. The first run with the limiter and the residual of 14.10, still
  with the stepped route run, gave -47.8 dBc at tt against -44.3 dBc
  before (signoff sim of model at tt before and after the change), every
  share at the staircase's own -47.9 dBc, and model_agreement unchanged
  at 0.50 degrees rms, since the agreement compares the paths ahead of
  the combiner.

  The noise estimate moved with it. .noise at the limiter's operating
  point gave 2.9 uV/rtHz at rf_out, the small-signal gain of five stages
  that limit in operation, so the estimate is now taken at the limiter's
  input against the combiner's carrier, and only its phase half (3 dB
  under the total) is printed, since the limiter removes the amplitude
  half. The figures are in 14.13.

14.10 Calibrated law error from the transistor readings
  The one-pass calibration had been built from the model's own law at the
  nine fit codes, so the law share held only the model's departure from a
  monotone cubic through its own points. The chip's calibrated error is
  the transistor law's departure from that cubic. The model now
  multiplies each path's law by its measured residual (transistor over
  model) at the seventeen fit and check codes, interpolated between them
  by a monotone cubic. The production calibration reads that law at the
  nine fit codes, and the serrodyne period follows the same law, so the
  law share is the transistor's calibrated error. model_agreement still
  compares the model without the residual against the check codes. The
  bench prints the transistor law's own miss (calibrated_law_max), 0.48,
  0.73 and 0.35 degrees on path A at tt, slow_cold and fast_hot (path B
  within 0.01 degrees of it). With the limiter in place even that error
  leaves the law share at the staircase's level at every corner (14.13).

14.11 Handover edge and tail
  The route states had been read in one stepped run, each 2.5 ns after
  its switch edge. A slow quad control would leave them unsettled and the
  model would take a half-switched state for a settled one, so each route
  state now starts from its own operating point and is read as the law
  codes are. The sel_b edge is read in a separate run: octant 1 from the
  operating point, the handover to octant 2 at 2.2 ns, and 20 ns of
  hold, with the combiner output read every carrier cycle. At each
  reading the share of path B is the real number that best fits the
  combiner output to the blend of the two settled routes times the path
  outputs of the same moment, so the tune step later in the run does not
  disturb it. The model blends the paths with that share instead of an
  assumed 1 ns raised cosine. It puts the staircase's octant boundary
  0.6 ns after the sel_b edge, as the serrodyne bench puts it after the
  clock edge; the sequencer's own clock-to-output delay is left out. What
  the blend cannot explain (the combiner output over the blend) is kept as
  a tail and multiplies the output after each handover, up to the tune
  step. The same share and tail serve the B-to-A handovers, which the run
  does not read. At tt the share rises from 10 to 90 % between 0.04 and
  0.24 ns after the boundary (14.13). The printed tail
  (handover_tail_deg) is the largest over the blend and after it, 2.9
  degrees at tt; within the 0.2 ns blend a one-cycle reading is not a
  blend of settled phasors, and from 1 ns after the 90 % point the tail
  stays within 0.05 degrees at all three corners (the final run of 14.13,
  read offline). The handover's share of the worst spur stays at the
  staircase's level.

  The transistor serrodyne run at tt showed the output envelope stepping
  by about 1 degree at the A-to-B handover near 15 ns and the B-to-A one
  near 40 ns, then relaxing over about 10 ns. Three scratch runs at tt
  located it. A run that held code 0 and handed over from A to B and back,
  holding each state 12.5 ns, moved the output by under 0.15 degrees after
  each handover, and a run that jumped the tune across the whole range,
  -0.3 to +0.3 V and back with the inversions, left under 0.1 degrees
  12.5 ns after each jump. The serrodyne bench, run again with the path
  outputs and the combiner output saved, showed the combiner output
  following the selected path within 0.15 degrees, and each path, against
  the shifted tone, drifting 1.5 to 2 degrees behind during its two
  selected octants and starting 1.2 to 1.7 degrees ahead of the outgoing
  path. So the step is neither a handover tail nor the tail of the
  inversion jump, but a drift of each path while its code ramps, which the
  static law, the step response and this handover run do not read. It is
  not carried. Its share is bounded by the same transistor run: the tones
  that a disturbance repeating at every handover makes for +10 MHz
  (k = -3 and k = +5) read -52.3 and -52.7 dBc, with a tone margin of
  52.2 dB (serrodyne bench at tt with the extra nodes saved, scratch
  copy). A sawtooth of 1.7 degrees peak to peak repeated four times a
  period would give -46.5 dBc, so the drift is smaller than the envelope
  readings suggest. No run bounds it at the other corners or at -10 MHz.

14.12 Planted cases against the spur row
  With the limiter the two planted cases aimed at the spur row lose their
  effect, since both act on gain. The path-B combiner tail short of units
  (combiner_tail_b) had read -26.4 dBc at tt (14.4) and now reads
  -47.83 dBc, the 2.1 big-pair mirror (big_pair_mirror_ratio_model) -47.82
  dBc, both at the staircase's level with every share at -47.9 dBc
  (signoff sim of model at tt in copies with each patch). At slow_cold
  and fast_hot they read -47.84 and -47.82 dBc with the tail patch and
  -47.85 and -47.82 dBc with the mirror patch (signoff sim of model at
  both corners in the same copies). Both entries stay and are no longer
  caught by the spur row; pair_ratio still catches the mirror.

  The case that replaces them, quad_driver_line_cap, draws both
  antiparallel line caps of the quad driver 41 um square in place of
  4.1 um. Every soft edge then settles as a single pole of about 17 ns, and
  the sel_b edge blends the paths from 7.6 to 17.0 ns after the boundary
  at tt, past the end of the outgoing path's range. The limiter keeps the
  phase error and the calibration of static states cannot trim it. The
  model reads the slow edge from its handover run, and its worst spur is
  -28.7, -24.6 and -32.7 dBc at tt, slow_cold and fast_hot, all from the
  handover share (-28.6, -24.6 and -32.7 dBc alone), against the -33 dBc
  limit; the share's 10 to 90 % time is 9.4, 9.1 and 9.9 ns (signoff sim
  of model at the three corners in a copy with the patch, on the first
  five-stage limiter). On the final design the fault's runs in the
  clean-clone run on d8da7c6 read -28.81, -24.62 and -32.81 dBc, and the
  two earlier cases -47.77, -47.82 and -47.81 dBc (combiner tail) and
  -47.77, -47.84 and -47.81 dBc (mirror). The same slip
  also slows the inversions, which the route states read settled from
  their operating points. The model's period takes an idle path's
  inversion as immediate. A single pole of 17 ns brings the quad control
  of the incoming path past 95 % of its swing 20 ns after its inversion
  edge, where its share begins at tt, so that inversion costs amplitude
  rather than phase (an estimate, not a run). Without the patch the same
  model reads -47.83, -47.85 and -47.82 dBc, with the share rising from
  10 to 90 % within 0.22 ns (14.13).

14.13 Figures after the limiter change
  The figures of the model after 14.9 to 14.11, on the final design with
  the degenerated combiner (15.5) and the limiter's couplings (15.4), are
  given in the table below, from the model bench in the sign-off run of
  the README (model, with the extracted all-pass section in the transistor
  runs; the clean-clone run on d8da7c6 read the same to the last digit).
  Every share sits at the 8-bit staircase's own -47.9 dBc, so the worst
  spur is the staircase's.

  ==========================  ========  =========  ========
  Figure                      tt        slow_cold  fast_hot
  ==========================  ========  =========  ========
  worst_spur_dbc              -47.82    -47.84     -47.81
  worst_spur_offset_mhz       +0.55     -0.55      +0.55
  share_law_dbc               -47.91    -47.91     -47.91
  share_am_dbc                -47.91    -47.91     -47.91
  share_gain_step_dbc         -47.91    -47.91     -47.91
  share_handover_dbc          -47.90    -47.90     -47.90
  share_settling_dbc          -47.83    -47.85     -47.82
  share_staircase_dbc         -47.91    -47.91     -47.91
  phase_rms_deg               0.499     0.381      0.492
  gain_rms_db                 0.067     0.067      0.059
  calibrated_law_max_a_deg    0.48      0.73       0.36
  comb_min_mv                 23.9      33.9       14.4
  handover_start_ns           0.04      0.29       -0.01
  handover_length_ns          0.21      0.22       0.20
  handover_phase_deg          0.22      0.44       0.03
  tone_margin_db              49.21     48.39      47.97
  noise_nv_rthz               14.7      16.7       12.7
  noise_floor_p0dbm_dbc_hz    -124.2    -126.2     -121.2
  ==========================  ========  =========  ========

  On the first five-stage limiter, before those two changes, the same
  bench read a worst spur within 0.01 dB and an agreement within 0.001
  degrees of these figures, a tone margin 0.23 dB higher at tt and a
  combiner output 1.1 mV higher (signoff sim of model at the three corners
  on a machine shared with other jobs), where
  its corners took 272, 332 and 242 s of wall time: the handover run 73,
  107 and 51 s, the route states 36, 49 and 31 s, the law runs 142, 153
  and 131 s and the limiter block 9 to 11 s. Before the limiter change the
  bench took 160 s at tt.

15 Output limiter
-----------------

15.1 Stages and levels
  The limiter (design/limiter.sp) follows the combiner and drives rf_out.
  Its input is AC-coupled through the coupling cell to vq (VCC - 0.31 V),
  so the first stage's collectors and every later base sit near VCC and
  no HBT of the chain sees more than about 1.1 V of VCE. The first three
  stages are each followed by a lighter coupling of 0.15 pF into 3.3 kohm
  to vq (0.5 ns, about 4 fF of bottom plate), and only the fourth stage
  drives the output stage directly. Every tail is an sg13_hv NMOS mirror
  of the bias line nb with a long cascode on nc, as in the combiner. The
  stages are listed in the table below.

  =====  ===================  =======  ========  =====  ==================
  Stage  Pair                 Tail     Load      Swing  Followed by
  =====  ===================  =======  ========  =====  ==================
  1      one Nx=2 unit a side 0.5 mA   900 ohm   0.45 V coupling
  2      one Nx=1 unit a side 0.4 mA   1 kohm    0.40 V coupling
  3      one Nx=1 unit a side 0.4 mA   1 kohm    0.40 V coupling
  4      one Nx=1 unit a side 0.5 mA   700 ohm   0.35 V output stage
  5      one Nx=2 unit a side 1.2 mA   270 ohm   0.32 V rf_out
  =====  ===================  =======  ========  =====  ==================

  The tails add up to 3.0 mA, and the power row moved from 49.7 mW to
  59.5 mW with the limiter (signoff sim of power at tt). The block bench
  (benches/limiter.py) drives the limiter alone from the combiner's
  345 ohm loads and 40 fF a side, with the next-stage pair as its load, and
  reads the AM slope d ln(out)/d ln(in) and the AM-to-PM at a 9 mV input,
  with and without 3-sigma offsets at the first and fourth stages. The
  9 mV covers -3 dBm at 8 GHz at fast_hot, where the combiner carrier is
  10.7 mV at 7.5 GHz (model, carrier_m3dbm_mv) and 8 GHz reads 0.84 times
  7.5 GHz (design review, finding 52). The figures of the final circuit are
  given in the table below (limiter bench at each corner in the sign-off
  run of the README, schematic).

  =========  =========  ===================  ============  ============
  Corner     AM slope   AM slope, offsets    AM-to-PM      Output
  =========  =========  ===================  ============  ============
  tt         -0.022     -0.019               -0.25 deg/dB  421 mV
  slow_cold  -0.005     -0.005               -0.35 deg/dB  455 mV
  fast_hot    0.014      0.027               -0.11 deg/dB  381 mV
  =========  =========  ===================  ============  ============

  The AM-to-PM is the one with the offsets, and the output column is the
  level at the smallest input of the sweep (about 6.5 mV). Over ten
  fixed-seed mismatch samples of the block at each corner the AM slope at
  13 mV stayed within -0.021 to 0.012 and the output at the smallest input
  within 377 to 485 mV (signoff sim of the limiter bench under a scratch
  configuration with a samples row, on the final circuit, before the bench
  read at 9 mV and offset the fourth stage).

15.2 Gain of the first cuts
  The first cut had three stages: two Nx=1 units a side at 0.75 mA into
  400 ohm, then 0.6 mA into 500 ohm and 1.6 mA into 250 ohm, behind the
  coupling cell after the first stage. It read an AM slope of 0.54 at a
  20 mV input at tt, and a small-signal gain of only 24 from the
  combiner to rf_out. An AC run of the block gave the first stage a gain
  of 2.0 even at 1 GHz, because the coupling cell's 1 kohm to vq loads its
  400 ohm, and 1.74 at 7.5 GHz. Four stages with Nx=2 pairs read 0.09 at
  fast_hot at 20 mV, and five stages 0.023 at 13 mV (block bench at each
  corner). In the whole macro the five-stage cut read a gain flatness of
  0.008, 0.007 and 0.012 dB and an output of 406, 444 and 364 mV at tt,
  slow_cold and fast_hot (gain_flat).

15.3 Start-up drift of the static benches
  With the four-stage cut the whole macro read a gain flatness of 0.082,
  0.145 and 0.084 dB although the limiter input moved only 0.2 to 0.3 dB
  over the sixteen states. Two states run to 6 ns showed why: settled, the
  output differed by 0.4 mV between them, but over the reading window from
  1.62 to 2.15 ns it still drifted by a few mV. The carrier was switched on
  at full level, which left a differential step in every AC coupling of
  the chain; the limiter amplified it into a low-frequency swing of tens
  of mV at rf_out (-132 mV at 0.5 ns), whose slope leaked into the 4-cycle
  DFT. The carrier of every bench now rises over a 0.4 ns raised cosine
  (benches/lib/fixture.sp). The drift fell under 1 mV and the flatness to
  0.016, 0.011 and 0.051 dB with the same circuit (scratch runs of two
  states to 6 ns, then gain_flat at each corner).

15.4 Offsets through DC-coupled stages
  The five-stage cut coupled only the first stage, and the next four were
  DC-coupled. Under fixed-seed mismatch the gain flatness read 0.06 to
  0.93 dB at tt, three samples over the limit, and the limiter output fell
  to 319 mV in sample 2 while following its input (gain_flat at tt with
  its samples). The block under mismatch read AM slopes up to 0.82 at tt.
  The DC gain of each stage is about 4, so one sigma of the second stage's
  offset (about 4 mV) reached the output stage as a few hundred mV and held
  it to one side before any signal arrived. Couplings after the second and
  third stages leave a DC-coupled run of one stage into the output stage.
  The block's slopes under mismatch fell to 0.012 to 0.053 at tt, but the
  couplings' load cut the gain at fast_hot to a slope of 0.21. Lighter
  couplings (0.15 pF into 3.3 kohm, 0.17), Nx=1 pairs in the middle stages
  (0.098) and swings of 0.35 to 0.45 V restored it to -0.014, with every
  mismatch sample of the block within 0.021 at every corner (block bench,
  nominal and with ten samples at each corner).

15.5 Offset steps at the handover
  The combiner pairs' own offsets put a different DC level on the
  combiner output for each path, about 20 mV sigma against a carrier of
  15 to 36 mV there. At every handover the level steps within the 1 ns
  select edge, and the input coupling passes the step into the limiter,
  where it exceeds the carrier for about a nanosecond. One handover at
  fast_hot under mismatch dipped the output by up to 31 dB and swung its
  phase by up to 45 degrees, and repeating such a handover every quadrant
  at 10 MHz gives tones of -25 to -31 dBc (design review, Section 9,
  finding 50). The combiner pairs now run on split tails with 1.2 kohm
  between them and 1 pF across it (design/combiner.sp). The DC gain of a
  pair, and with it the offset current, falls about thirteen times, while
  at 7.5 GHz the capacitor holds the pair's gain. The offset steps fell to
  1.2 to 4.6 mV in five samples at fast_hot, and the handover bench
  (benches/handover.py) reads a tone of -48 to -71 dBc from them (handover
  at fast_hot with six samples, one of which lost its operating point
  before the gmin change of 1.15). At tt its rows read -65.3 dBc nominal
  and -45.2 to -68.1 dBc over the ten samples, and -62.7 and -70.4 dBc at
  slow_cold and fast_hot (handover at each corner, and at tt with its
  samples). What is left in the
  worst samples is a short glitch at the select edge itself, a few mV for
  about 0.2 ns, which the steering quads' VBE mismatch makes while the
  current crosses over.

16 Layout of the polyphase filter, the combiner and the limiter
----------------------------------------------------------------

Each block is drawn by its own klayout.db script in layout/ in the manner
of the all-pass section, extracted with capacitance only and put back
through layout/split_units.py, so every drawn unit keeps its own mismatch
draw. The figures of this section come from each block's own
`signoff run` and from `signoff sim` of the named benches on the commits
that drew the blocks (8749dce for the filter, d291cc5 for the combiner,
eb51d06 for the limiter), all on extracted layout. signoff's lvs refuses ideal elements, so every
estimated wire load was deleted from the three schematics once they were
drawn.

16.1 Polyphase filter
  One branch of both stages (r1, r2, c1, c2) is drawn in the first
  quadrant and placed four times, turned by 90 degrees about the centre,
  so every branch sees the same neighbours and wiring. The inputs enter
  on the west through the two mirrored coupling capacitors, whose bottom
  plates are the in_p and in_n ports, and the outputs leave on the east
  through four identical bias-resistor rows. The I pair has the shortest
  and the longest route and the Q pair two near-mirror routes, so both
  pairs carry 18.2 fF to ground in total.

  The first extraction gave 1.25 degrees of quadrature error at tt
  against 1.08 on the schematic. Removing the extracted capacitors group
  by group placed the cause in about 0.2 fF from each Q output route to
  the TopMetal1 input bus above it, which feeds the input straight into Q
  at about 0.1 degree for every 0.1 fF of unbalanced coupling. Fix:
  grounded Metal4 strips under the input buses and the risers moved 2 um
  further from the core. Equal loads on all four mid nodes (100 fF each)
  left the quadrature unchanged to five digits, so only unequal loads and
  couplings count.

  The following table gives the quadrature error and the I/Q gain balance
  at the filter's outputs in the macro, from an AC run of the whole macro
  at one static state (benches/ppf_quadrature.sp, `make quadrature`, run
  at each corner on 8749dce and again on 9dfc3db with the same figures),
  with the schematic's worst figure in brackets.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Error at 7.0 / 7.5 / 8.0 GHz
       - Worst error
       - Balance at 7.0 / 7.5 / 8.0 GHz
       - Worst balance
     * - tt
       - 1.075 / 1.150 / 0.974 deg
       - 1.157 deg (1.085)
       - 0.017 / 0.014 / 0.010 dB
       - 0.017 dB (0.0005)
     * - slow_cold
       - 0.719 / 0.109 / -0.701 deg
       - 0.719 deg (0.708)
       - 0.007 / 0.003 / -0.002 dB
       - 0.007 dB (0.0009)
     * - fast_hot
       - -0.527 / 0.292 / 0.819 deg
       - 0.819 deg (0.746)
       - 0.026 / 0.024 / 0.021 dB
       - 0.026 dB (0.0003)

  A first fault patch that only moved the two output routes onto each
  other's rows made their Metal2 risers overlap, which is a short and not
  a swap. Each route now has its own riser and a last leg on Metal3, so
  the planted swap of i_p and q_p is a clean exchange that lvs catches.

16.2 Combiner
  Path A is drawn on the left and path B as its mirror image on the
  right. Each pair side is two Nx = 2 units in their own columns, ordered
  q1b q2b q2a q1a from the centre out, so both halves of a pair share a
  centroid, and each steering device is one Nx = 4 unit above a pair
  column, with the devices to the loads (s1, s3) and those to VCC (s2, s4)
  on common centroids. The two loads sit side by side at the centre line
  in the same orientation and without dummies: both paths share them, so
  a load mismatch scales both paths alike. Each tail is two halves of
  twelve units, the halves of the two tails of a path crossed between two
  rows, so tap and tan share a centroid and equal riser lengths.

  Three drawing failures were met. The degeneration resistor's Metal2
  landing sat 0.02 um from the outer pair unit's emitter strap (M2.b), so
  the resistor was moved off the centre of its gap. After the tails were
  split into halves, the upper row lay more than 20 um from any substrate
  tie (LU.b), so a ptap bar was added under its source bar, and a second
  one over the row (16.6). The two halves
  of each tail first had separate mid nodes and lvs counted 16 MOS groups
  against 8, so their mid bars are now joined across the rows on Metal4.

  The planted path-B tail slip was a patch to the schematic alone. With
  the macro simulating the extracted combiner such a patch no longer
  reaches any simulated netlist, so it now draws the path-B tail halves
  with 10 units in place of 12 as well, and the fault's build extracts
  the patched layout, which matches its patched schematic.

16.3 Limiter
  The stages run left to right from in_p and in_n at the west edge to
  out_p and out_n at the east. The pairs of stages 1 and 5 are common
  centroid rows A B B A, for which each of their Nx = 2 devices was
  split into two Nx = 1 units on the same nets, each with its own
  mismatch draw; stages 2 to 4 are interdigitated A B. Each stage's loads
  sit side by side as mirror images about the stage centre, each coupling
  cell is a mirror image about its own centre, and the two input coupling
  capacitors are stacked as mirror images about the base channel. The
  tails lie in one band under a single ThickGateOx shape, each mirror
  centred under its cascode.

  In the first cut the p and n tracks of each channel ran 0.8 um apart,
  and their coupling of 2.3 to 5.8 fF a pair raised the block's worst AM
  slope from 0.022 to 0.052 and cut its output to 413 mV (limiter bench at
  tt). Removing only the p-to-n capacitors from a scratch copy of the
  extracted netlist restored both. Fix: 1.6 um between the p and n tracks
  and 2 um between the two stage-4 drops, after which the slope reads
  0.005. A Via2 of the stage-5 tail riser landed 0.1 um from the pair's
  own emitter via (V2.b), so the riser now sits on the drain bar at the
  stage centre, where the two vias coincide.

  The drawn limiter adds about 0.05 degrees to the supply step's phase:
  0.370, 0.399 and 0.342 degrees at tt, slow_cold and fast_hot in the
  limiter's own configuration, against 0.318, 0.343 and 0.306 degrees
  with the schematic limiter in the same configuration. The limiter
  bench still drives the block from the combiner's loads with 40 fF a
  side, which stands for the combiner's output with its quad collectors;
  the extracted wiring on that node is about 8 fF a side where the
  schematic estimated 15 fF, so the bench's load is slightly high.

16.4 Wiring capacitance against the estimates
  The following table gives, for the RF nodes of each drawn block, the
  extracted capacitance to ground and the total with every coupling
  capacitor on the node (Magic, capacitance only, the extraction of each
  block's final layout on 8749dce, d291cc5 and eb51d06), against the schematic estimate that the extraction
  replaced. The filter's in_p and in_n estimate held the capacitor's
  bottom plate, which was pessimistic: a 27 um Metal5 plate extracts at
  about 7.5 fF.

  .. list-table::
     :header-rows: 1

     * - Block
       - Node
       - To ground (fF)
       - Total (fF)
       - Estimate (fF)
     * - ppf
       - in_p / in_n
       - 7.46 / 7.69
       - 10.28 / 10.56
       - 110 / 110
     * - ppf
       - ac_p / ac_n
       - 16.91 / 17.12
       - 23.34 / 23.52
       - 31 / 31
     * - ppf
       - mid1, mid3 / mid2, mid4
       - 3.66 / 3.40
       - 6.59 / 6.71
       - 9 each
     * - ppf
       - i_p / i_n
       - 5.36 / 12.82
       - 8.26 / 16.76
       - 3 / 3
     * - ppf
       - q_p / q_n
       - 9.05 / 9.11
       - 12.78 / 12.08
       - 3 / 3
     * - combiner
       - out_p / out_n
       - 3.06 / 3.62
       - 7.67 / 8.53
       - 15 / 15
     * - combiner
       - ca_p / ca_n
       - 4.35 / 3.54
       - 9.65 / 10.66
       - 5 / 5
     * - combiner
       - cb_p / cb_n
       - 4.36 / 3.54
       - 9.62 / 10.50
       - 5 / 5
     * - combiner
       - tap, tbp / tan, tbn
       - 16.2 / 15.3
       - 56.4 / 55.1
       - none
     * - limiter
       - in_p / in_n
       - 4.78 / 4.67
       - 6.55 / 6.48
       - 13 / 13
     * - limiter
       - b1_p / b1_n
       - 5.60 / 5.18
       - 9.27 / 9.04
       - 4 / 4
     * - limiter
       - c1_p / c1_n
       - 3.74 / 5.24
       - 9.86 / 8.94
       - 10 / 10
     * - limiter
       - c2_p / c2_n (c3 alike)
       - 2.88 / 3.69
       - 7.53 / 6.74
       - 10 / 10
     * - limiter
       - b2, b3, b4 (p / n)
       - 4.05 / 4.31
       - 6.68 / 7.20
       - 3 / 3
     * - limiter
       - c4_p / c4_n
       - 5.00 / 4.70
       - 7.56 / 7.60
       - 5 / 5
     * - limiter
       - out_p / out_n
       - 4.26 / 4.81
       - 6.56 / 7.25
       - 15 / 15

  The filter's i_n carries 12.8 fF against 5.4 fF on i_p because the I
  pair has the shortest and the longest route; the Q pair is balanced, and
  the quadrature figures of 16.1 include the difference. The limiter's
  c_n nodes carry about 1.5 fF more than the c_p nodes because each n
  collector track runs about 9 um further, past the p capacitor. The
  combiner's tail nodes carry 12.7 fF between them, across the 1 pF of
  degeneration.

16.5 Macro figures with the drawn blocks
  With all four blocks drawn every row stays met at every corner. The
  following table compares the figures that moved most between the last
  sign-off with only the section drawn (clean-clone run on 657cf5a) and
  the one with the filter, the combiner and the limiter drawn as well
  (clean-clone run on a921b8c), both the whole macro with extracted
  blocks.

  .. list-table::
     :header-rows: 1

     * - Row
       - Section drawn
       - Four blocks drawn
       - Limit
     * - main_tone (tt)
       - 51.87 dB
       - 50.64 dB
       - at least 20 dB
     * - gain_flatness_mismatch (worst of 10)
       - 0.137 dB
       - 0.280 dB
       - at most 0.6 dB
     * - supply_phase (slow_cold)
       - 0.307 deg
       - 0.352 deg
       - at most 0.5 deg
     * - output_level (fast_hot)
       - 385.3 mV
       - 397.3 mV
       - at least 250 mV
     * - limiter_input (fast_hot)
       - 14.5 mV
       - 15.9 mV
       - at least 13 mV
     * - limiter_am_slope (fast_hot, stretch)
       - 0.027
       - 0.081
       - at most 0.1

  The drawn limiter carries less capacitance on its collector and output
  nodes than the schematic estimated (16.4), the likely reason why its
  output rose by about 12 mV; no run isolated it.
  Its AM slope at the smallest input of 9 mV rose at fast_hot only, where
  the slope stays positive (the output still grows with the input); at tt
  and slow_cold it fell to 0.005 and 0.006. The cause at fast_hot was not
  traced further, and the row is a stretch row that gates nothing. The
  worst gain-flatness sample (sample 5) nearly doubled, still under half
  the limit; the ten samples read 0.019 to 0.280 dB.

16.6 Substrate ties
  The kit's rule LU.b asks every part of N+Activ in PWell to lie within
  20 um of a pSD tie in PWell. The kit's KLayout deck, which signoff's drc
  runs, flags only an N+Activ polygon that no grown tie touches at all, so
  a long device passes as long as one tie reaches some part of it. Each
  layout script therefore measures every part before it writes the GDS
  (Drawing.write in layout/sg13.py): it grows the ties in the deck's
  0.5 um octagon steps until no N+Activ is left, prints that distance, and
  stops without writing a GDS beyond 20 um. tests/test_layout_ties.py
  runs the measure on drawn cases at known distances.

  Every block has a ptap ring on its four sides. The combiner has two
  bars more across its tails, one under the upper row's source bar and one
  between the upper row's thick oxide and the degeneration capacitors,
  both joined to the side rings on Metal1. The limiter has one bar over
  its tails, from their thick oxide to the east ring. The largest
  distances that `make layout` prints (clean-clone CI run on 5820015) are
  12 um in the all-pass section, 13 um in the combiner and 12.5 um in the
  limiter; the filter has no N+Activ outside NWell. In the extraction the
  combiner's bar adds about 0.9 fF from each tail node to ground (scratch
  `make extract` of d1520ce and of 5820015, netlists compared). Between
  the clean-clone runs on ac0898a and 5820015 the figures of the
  datasheet's characteristics table, as it prints them, moved by 3.3 % at
  most (gain_flatness at fast_hot, 0.0092 to 0.0095 dB); supply_phase at
  tt went from 0.3167 to 0.3140 deg and table_law_error at tt from 0.0927
  to 0.0903 deg.

  Without the bars over the tails (the scripts' measure run on the
  layouts of d1520ce), the tops of the combiner's upper cascodes lie up
  to 23.5 um from a tie and the limiter's cascode drain ends between the
  pair groups up to 20.5 um, and the kit's deck passes both, since each
  cascode's Activ is one polygon that a tie reaches further down.

17 Tune DAC and tune logic
--------------------------

17.1 Calibration table
  The tune logic will hold, for each of the four switch states, a table of
  10-bit DAC codes over that state's 90 degrees, addressed by the phase
  accumulator's bits below the octant and interpolated linearly between
  entries. cometshift/table.py builds the table from each corner's
  calibrated law (the monotone cubic through the production test's nine
  points) and reads, at every accumulator position, the phase of the
  interpolated code against the phase of the exact inverse. The model
  bench prints the result at every corner. The following table gives the
  largest added error over the four states for each table size (model
  bench at each corner, signoff sim on 466714f).

  =======  =========  =========  =========
  Entries  tt, deg    slow_cold  fast_hot
  =======  =========  =========  =========
  5        0.640      0.673      0.710
  9        0.189      0.220      0.257
  17       0.113      0.113      0.095
  33       0.088      0.089      0.091
  65       0.092      0.091      0.091
  =======  =========  =========  =========

  33 entries is the smallest size within 0.1 degree at every corner, and
  the table_law_error row holds it there (0.0884, 0.0888 and 0.0908
  degrees in the clean-clone run on 466714f). The margin is thin because
  the entries' own rounding to 10 bits nearly fills it: the law's slope
  runs from 0.12 to 0.19 degrees an LSB over a state's range, so half an
  LSB at the steep end is about 0.095 degrees, and 65 entries do no
  better than 33. Interpolation alone, with unrounded entries, adds 0.014
  to 0.019 degrees at 33 entries. Entries of 12 bits would leave 0.026 to
  0.029 degrees at 33 entries and 0.063 to 0.076 degrees at 17, in 816
  bits in place of 1320; that format was not adopted, since the table is
  specified in 10-bit codes. The 10-bit rounding of the interpolated code
  itself, which is the DAC's share and not the table's, adds 0.095
  degrees on its own.

17.2 The DACs in the macro
  A first cut of the two tune DACs was placed in a scratch copy of
  design/comet_shift.sp, with their 84 logic bits and a mode line as
  ports of the macro, 104 ports in all, and the fixture holding both DACs at mid code with their switches
  open. tune_range then read a path range of 292 degrees at tt in place of
  128. Every level shifter of the macro had both outputs high, because the
  macro's vdig net inside the subcircuit had become a floating node: the
  inverter PMOS of each shifter saw 0 V on its source and bulk. The same
  deck with the DAC instances and the mode shifter removed but the 104
  ports kept failed in the same way, and with 100 ports (80 bits, every
  other line unchanged) the shifters were right again (scratch op runs of
  the tune_range deck at tt). A small deck with a 104-port subcircuit
  also lost the net that a child instance took from a port, but only when
  the deck held a .param of the same name as that net (vdig, which
  signoff sets at every corner); without the .param it was right. The
  cause inside ngspice's parameter handling was not found. Neither the
  DAC nor its placement is part of the macro yet; a later placement must keep the
  macro at 100 ports or fewer, for example with each DAC's thermometer
  decoding and complements inside a block of its own.

17.3 First cut of the tune logic
  A first cut of the tune logic (phase accumulator in two 12-bit stages,
  the octant table shared with the sequencer, interpolation in five
  pipeline stages, the table on a serial clock that runs only while it is
  loaded) passed its self-checking bench and its reset test on the RTL and
  on the gates, and closed 250 MHz with 17 entries: slack 0.174 ns at slow
  and 0.047 ns at fast, no violation. Its 250 MHz part drew 10.65 mW at
  typical in DAC mode at 10 MHz (power from the routed netlist's activity),
  against the 0.9 mW that architecture Section 8 budgets. About 15 uW goes
  to each of its 305 registers on the fast clock, and 4.2 mW to the
  look-up multiplexers. With the 33 entries of 17.1 the slow corner missed
  by 0.076 ns and the power rose to 15.6 mW, in a 499 x 503 um die (flow
  bench on scratch copies). It is therefore not part of the macro yet: the
  look-up must be rebuilt with far fewer registers and multiplexers on the
  fast clock before it can meet the budget.


18 Supply power over the tune range
-----------------------------------

18.1 The fault
  The power bench set both paths to +0.3 V, the top of the tune range, and
  read 59.5 mW at tt. Each V-to-I converter then split its 0.9 mA tail
  between the injecting side and a complementary side whose current was
  drawn from VCC through an sg13_hv PMOS diode, mirrored 1:8 into an NMOS
  diode and sunk again at full size from the Q2 common emitter, whose
  current returns through the section loads. The supply current grew by
  9/8 of the complementary share, from nothing at +0.3 V to about 1 mA a
  converter at -0.3 V. Operating points of the macro at tt (both paths at
  one code, carrier off; scratch operating points on 709204d) read 73.5,
  66.9 and 59.5 mW at -0.3, 0 and +0.3 V:
  +0.3 V is the one code at which the macro draws least, and in operation
  each path sweeps its whole range every period. Cause: the fold drew the
  complementary current from VCC a second time, and the bench read the
  best code only. The plan's power budget had counted 0.1 mA for the fold.

18.2 Bench
  The power bench now steps both paths through the nine calibration
  codes, -0.3 to +0.3 V in 75 mV, up and then down, with the carrier on,
  each code held 1 ns and read over the last 0.5 ns of its hold; a code's
  figure is the mean of its two readings, and the row's figure the mean
  of the nine, with the largest and smallest printed beside it. On the
  landed converter the supply current kept settling through each 1 ns
  hold (up to 1.5 mW behind the operating point after 1 ns on the way up,
  scratch transient of the bench's first staircase on 709204d),
  which the two directions largely cancel: the bench read 66.72 mW (73.45
  mW at -0.3 V, 60.68 mW at +0.3 V; signoff sim of power at tt on e4cee77)
  against 66.63 mW from the mean of the three operating points above.

18.3 Fix
  The complementary side is now four npn13G2 units, one a Q2 half, each
  with its own 700 ohm emitter resistor, whose collectors are the Q2
  emitters themselves. The Q2 current is then the complement without a
  mirror, and the supply current no longer moves with the code. The
  section's 1 kohm Q2 emitter resistors are gone and its four Q2 emitters
  are ports (schematic and drawn section; DRC 0, LVS matched); each
  half's DC share, which the resistors set before (9.2), is set by its
  own unit. The Q2 emitters sit one VBE below the emitter nodes, 1.04 V at
  slow_cold, so the pair's bases are shifted down by about half a VBE: a
  25 uA npn13G2 follower a side and a divider from its base to its emitter
  (about 15 kohm each side of the tap). The shift reads 0.41 / 0.38 / 0.35
  V at slow_cold / tt / fast_hot; at full scale the complementary units
  keep at least 0.22 V of VCE (an npn13G2 unit at 0.225 mA emitter
  current holds its collector current within 0.01 % from 0.77 V down to
  0.17 V VCE at -20 C, hbt_wcs, scratch DC sweep) and the tail at least
  0.60 V; the injecting halves stand at most 1.22 V (scratch operating
  points at -0.3, 0 and +0.3 V on ac0898a). The followers' collectors hang
  one PMOS VGS below VCC, at 0.46 to 0.80 V of VCE.
  Each tune pin now draws 51 to 52 uA at tt, mostly the two dividers of
  its path (scratch operating points on ac0898a).

18.4 Cuts that failed
  - A whole-VBE follower shift into the section's common node and its
    1 kohm resistors: the tail sat at 0.27 to 0.31 V at slow_cold, its
    cascode in triode, and the tail current fell 4 to 6 % with 2 % of
    code dependence (scratch operating points). Cause: the 1 kohm drop and
    a whole VBE left no room for the cascoded tail at 3.0 V and -20 C.
    Fix: the Q2 emitters as ports, and a smaller shift.
  - The divider at 0.62 of a VBE: power 60.65 mW at tt, flat within
    0.17 mW over the codes, but supply_phase 0.505 deg at slow_cold and
    hbt_vce 1.92 V (signoff run of the specification's rows on a scratch
    tree). The tail at 0.51 V moved 0.28 % for a 100 mV supply step
    (0.068 % on the landed converter); the followers' collectors on VCC
    stood at up to 1.92 V. Fix: the divider at about half a VBE (tail 0.60
    V, 0.138 %), the tail cascode 2 um long in place of 0.5 um (0.066 %),
    and the followers' collectors on a PMOS diode. With the smaller shift
    the injecting halves stand at most 1.22 V, so the npn13G2 cascodes that
    the second cut had above them were dropped.
  - In the same run one fixed-seed mismatch sample (tt sample 7) lost its
    operating point in gain_flat and handover; with the PMOS diode under
    the followers' collectors that sample's sixteen gain_flat operating
    points converge (scratch rerun of its deck), as in the sign-off run.

18.5 Figures
  Power at tt is 60.61 mW, 60.51 to 60.76 mW over the nine codes, against
  66.72 mW before. The other rows moved as in the following table (the
  clean-clone run on ac0898a against the one on a921b8c, both the whole
  macro with its four drawn blocks extracted), each still met at every
  corner. With the two listed planted cases the model now reads -47.91
  dBc at every corner, the staircase's own level, against -47.64 to -47.83
  dBc before.

  .. list-table::
     :header-rows: 1

     * - Row
       - Before
       - After
       - Limit
     * - power (tt, over the tune range)
       - 66.72 mW
       - 60.61 mW
       - at most 65 mW
     * - supply_phase (slow_cold)
       - 0.352 deg
       - 0.365 deg
       - at most 0.5 deg
     * - main_tone (tt)
       - 50.64 dB
       - 52.01 dB
       - at least 20 dB
     * - gain_flatness_mismatch (worst of 10)
       - 0.280 dB
       - 0.207 dB
       - at most 0.6 dB
     * - handover_spur_mismatch (worst of 10)
       - -46.5 dBc
       - -43.8 dBc
       - at most -33 dBc
     * - spur (worst corner, model)
       - -47.75 dBc
       - -47.91 dBc
       - at most -33 dBc

  The supply step moves the phase 0.012 deg more at slow_cold than before:
  the converter's tail sat at 1.11 V there and now sits at 0.60 V, where
  even the 2 um cascode lets the tail move a little more with the supply. The handover tone under mismatch moved by 2.7 dB in its worst
  sample; the mismatch samples are new draws after the change of device
  count (the kit draws per instance in order), so the two columns are not
  the same samples.
  The model on the ten mismatch samples at tt (make model-samples on
  ac0898a, outside CI) reads -47.906 to -47.908 dBc of worst spur and 0.28
  to 0.53 degrees rms of agreement on nine samples; sample 3 lost the
  operating point of its .noise run ('Transient op failed, timestep too
  small') and gave no figure, as sample 7 lost one law code's before
  (1.15). Sample 7 now converges. Why one sample's operating point fails
  was not traced further; the sweep gates nothing.
