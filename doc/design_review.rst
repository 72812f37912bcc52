Design review findings
======================

The findings below came from the design review of the plan and from a second review of it. Each row gives the failing case, its severity, the fix or the reason there is none, and the test or run that covers it. Where the part is not built yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One window, qmax and resolution for every cell. The glitch Qcrit of an inverter grows as exp(window/tau_f), so a latch's window makes the inverter read ``none``, and a wide bracket gives steps coarser than the replay tolerance.
     - high
     - The spec gives window, qmax and resolution for each cell. The resolution must be at most a third of the absolute replay tolerance, the step count is ceil(log2(qmax/resolution)), and a Qcrit above qmax/2 is an error in the report.
     - ``tests/spec.test`` (qmax and resolution limits), ``tests/qcrit.test`` (qmax/2), the replay rows of ``signoff/amber.toml``
   * - R2
     - A strike that never flips prints ``none``. Counted as no failure it hides a swapped polarity, and mapped to qmax it breaks the search.
     - high
     - ``none`` means Qcrit above qmax. The cell list marks each strike ``flip`` or ``hold``, and ``none`` on a ``flip`` strike is an error in the report. The spec's polarity must move the node away from its stored level.
     - the planted fault ``polarity_swapped_one_node``, ``tests/qcrit.test``. DICE single-node strikes: ``upset:build:cell_amber_dice_1``
   * - R3
     - A disagreement flag on point estimates fires on nearly every strike when Monte Carlo sees no failure.
     - high
     - Estimates are compared as intervals, a Monte Carlo run with no failure giving its Clopper-Pearson upper bound.
     - the interval with no failure and with all failures: ``tests/stats.test`` (stats-cp-1, stats-cp-2), ``tests/mc.test`` (mc-1.4). The flag itself: ``upset:build:findings_report``
   * - R4
     - SSS at 50 to 200 samples per scale is noise, and the s = 0 extrapolation fault would crash on +Inf plus -Inf.
     - high
     - SSS is proven on the exact tables and on analytic sampling at 10^5 per scale. A non-finite value is a reported result.
     - ``tests/sss.test`` (exact-table fits against numpy, the limits of the estimate, the bootstrap against numpy), ``tests/sss_sampling.test`` (optimism on ten-path samples for seeds 1 to 4), the planted fault ``sss_zero_extrapolation``. On decks: ``upset:build:deck_sss``
   * - R5
     - The cache key misses included text, so a changed model or netlist serves stale results.
     - high
     - Netlists are written into the deck, and the deck header carries the SHA-256 of every file that it includes, the flattened models and the kit files behind them among them.
     - ``tests/deck.test`` (an edited included file changes the key), ``tests/pool.test``
   * - R6
     - The controls' special_nfet_01v8 draws live AGAUSS values through ``corners/tt.spice``, so the same deck gives a new answer on each run.
     - high
     - The flattener follows every include of the section, turns each mismatch AGAUSS into a named per-instance parameter and each process AGAUSS into 0, and fails if one remains.
     - ``tests/kit.test``. Repeated runs and nominal equivalence on a control: ``upset:build:cell_dfxtp_1_control``
   * - R7
     - Random WCP starts miss the critical path in the ten-path case.
     - high
     - Starts at the origin, then both signs of the most sensitive axes, then seeded random starts. A seed that misses beta = 5 stays in as a listed miss.
     - ``tests/wcp.test`` (wcp-ten-2, seeds 1 to 10, no miss). On decks, ``tests/search.test`` (search-proof-1, every start of the three proof searches from the origin, both signs of each device axis and one seeded random start). On the storage cells: the reference run of the table of estimates, every start of all twelve searches. DICE: ``upset:build:deck_wcp``
   * - R8
     - A WCP search on DICE re-runs whole-cell decks and does not fit in CI.
     - high
     - A search deck carries only the strike being searched.
     - the search decks of the proof points, each a single-strike deck (the wcp stage of ``bin/amber-upset run`` prints their counts). DICE: ``upset:build:deck_wcp``
   * - R9
     - The Monte Carlo interval alone cannot catch a WCP value that is off by a factor of 2.
     - high
     - The WCP value is also held to 200 mean-shifted importance samples within a factor of 1.5.
     - ``tests/importance.test`` on both path cases, and ``bin/amber-upset wcp``, which fails when the two differ by more. On decks, ``tests/search.test`` (search-proof-2, 200 single-strike decks around the worst-case point of each proof point)
   * - R10
     - The flip-flop deck budget is too low for sixteen strikes.
     - high
     - The flip-flop strikes only the loop that holds in each clock phase, and CI runs it at nominal Qcrit only.
     - not built: ``upset:build:cell_amber_dfrtp_1``
   * - S1
     - The WCP search gives p = Phi(-beta) near 0 or 0.5 when the nominal cell already fails Qspec, while the true p is near 1.
     - high
     - When g(0) < 0 the search looks for the nearest point with g >= 0 and gives beta a negative sign, tested on an analytic case with p above 0.5.
     - ``tests/wcp.test`` (wcp-nominal-1, the one-path case with a 15 ps limit), ``tests/search.test`` (search-nominal-1, amber_inv_1 Y a0 at a Qspec of 14.8 fC against the 200 Monte Carlo samples)
   * - S2
     - No check compares the size of the mismatch with the kit's, so a zeroed mismatch term or a lost factor passes every other test.
     - high
     - For nfet_01v8 and pfet_01v8, mm_vth0 = +1 and -1 on one instance are compared with a calculation from the kit's own slope expression.
     - ``tests/kit.test``. The controls' mm_toxe, mm_vth0 and mm_voff: ``upset:build:control_mismatch_size``
   * - S3
     - A DICE strike that must not flip also passes when the strike does nothing (wrong polarity or wrong node).
     - high
     - The spec's polarity is checked against the stored level of each struck node, one polarity a node for a pair. A hold strike is run at qmax, where each struck node must cross VDD/2 away from its level and every loop node must be back within 10% of its level at the end of the window, and a struck node that never crosses is an error naming the strike. The DICE bench in signoff replays every hold strike at qmax with a crossing row for each struck node and a recovery row for each loop node.
     - polarity: ``tests/qcrit.test``, ``tests/spec.test``. Crossing and recovery: ``tests/dice.test`` (a hold strike at a qmax of 1 fC is an error naming it), ``tests/storage.test`` (the DICE bench's 80 rows, failing at 1 fC and with a 30 ps window), the DICE rows of ``signoff/amber.toml``
   * - T1
     - WCP differences on a bisected Qcrit. The bisection reports Qcrit on a grid of qmax/4096 (0.015 fC for amber_inv_1), and the slopes are about 0.3 fC per unit z, so at h = 0.05 a gradient can be zero in every component, at h = 0.5 the hand beta misses by 5%, and a stop tolerance tighter than one grid step never triggers.
     - high
     - The search decks and the end-point bisection take the spec's own ``search -resolution`` (0.0005 fC), which the search refuses when it is above 1% of h times the strike's Monte Carlo sigma, and a stop tolerance below half a grid step over that sigma is refused too. A zero gradient reads "not estimated". The tolerance (0.01 sigma) also stays above the wobble that the grid gives the HL-RF target, beta times the grid step over 2h and the gradient's length.
     - ``tests/search.test`` (search-limits-1 and search-limits-2 just past each bound, search-difference-1 for h and 2h within 2%, search-hand-1 for the hand design point, search-zero-1 for a step below the grid)
   * - T2
     - Every mismatch check rested on strikes that one pfet decides. With the nfet's mismatch term written in the pfet's form its Vth spread falls from 32.2 mV to 10.7 mV, but amber_inv_1 Y a0 and amber_nand2_1 Y b01 do not move, because the nfets change their Qcrit by 0 fC at +1 sigma.
     - high
     - The signoff sampler bench bisects both amber_inv_1 strikes, a0 (decided by the pfet) and a1 (decided by the nfet), and holds the mean and sigma of each to the project's Monte Carlo. The proof strikes are amber_inv_1 Y a0, Y a1 and amber_nand2_1 Y b11, where the two series nfets share beta.
     - the four sampler rows of ``signoff/amber.toml``, ``tests/sample.test`` (sample-sense-1 measures which device moves each proof strike, sample-mc-1 and sample-mc-2 hold the proof counts and intervals)
   * - T3
     - Monte Carlo and SSS at 1200 decks per cell, 0.6 to 1.3 s a deck and about 1.2 s of Tcl to write and key each deck would take 23 to 41 minutes of CI on 2 cores, and tests that rerun the proof decks add about 6.
     - high
     - The shipped spec names the sampled cells and their counts (``samples -mc_cells`` and ``-sss_cells``): 200 Monte Carlo decks of each of the five cells and SSS on the proof cells at 100 per scale, which ``bin/amber-upset run`` runs in CI. A deck carries one manifest hash line, the run object is built once per command, and the tests read the tables and the cache that the sampling stages fill.
     - the mc and sss stage times that ``bin/amber-upset run`` prints, ``tools/deck_benchmark.tcl``, the Budgets table in ``doc/budgets.rst``
   * - T4
     - Keys carried the checkout path on 83 lines of each deck, so a copy of the project (as signoff's fault runs make) found none of its cache, and the copied flattened model file still included the original checkout's models, so a patch to the flattener would go unseen.
     - medium
     - A deck names its models as ``models/sky130_tt_mm.spice`` through a link in the run folder, the flattened files include each other by relative paths, and the deck's manifest names project files relative to the project root.
     - ``tests/deck.test`` (deck-copy-1 copies the project twice and finds every Qcrit job cached in the second copy, and a deck holds no checkout path), ``tests/kit.test`` (a moved output folder reads its own copies)
   * - T5
     - Arc decks cannot pass the pool, which reads only Qcrit lines, checks (strike, state) pairs and compares the done count with the Qcrit lines.
     - medium
     - The pool reads one generic record form (a name, its keys, ``=``, its values) of the names that a job declares, and a closing count of every record line. The measurement that writes a deck hands the pool a check of its records, so the Qcrit meaning lives in ``amber::qcrit::check`` and the arc meaning in ``amber::arcs::check``. Every rejection test of the pool was kept.
     - ``tests/pool.test`` (the kept rejection tests, the generic records, a check that refuses a fresh result and a cache entry), ``tests/qcrit.test`` (the Qcrit check), ``tests/liberty.test`` (arc and capacitance decks through the pool)
   * - T5a
     - A 2% grid-refinement test never settles where a delay passes near zero.
     - medium
     - A midpoint misses when it differs from the bilinear value by more than 2% of the direct value or 1 ps, whichever is larger.
     - ``tests/grid.test`` (a near-zero delay that only the relative bound would flag, and 2.1% against 1.9% at 150 ps), the Liberty report (every final midpoint within the bound)
   * - L1
     - ABC's ``read_lib`` refuses a library of fewer than three function classes, and its default mapper ``&nf`` crashed on the inverters, NAND and NOR without a buffer, so ``abc -liberty`` could not map onto the three planned cells.
     - high
     - The library also holds amber_nor2_1 and amber_buf_1, each with its Qcrit strikes, replay bench and arcs.
     - ``tests/yosys.test`` (the refusal of a two-class library is reported with ABC's reason, and the small design maps onto amber cells only)
   * - L2
     - ABC asserted on a table whose index is longer than that of its ``lu_table_template``, so one template of seven points could not serve refined tables.
     - high
     - The writer declares one template for each table shape.
     - ``tests/yosys.test`` (yosys-map-1), signoff's ``liberty`` check (Yosys reads the files)
   * - L3
     - A transient step taken from the input ramp was too coarse for a buffer, whose output edge stays fast under a slow input. On amber_buf_1 at a 1.5 ns transition and 0.5 fF it misread a 36.8 ps slew as 43.4 ps.
     - high
     - The step is 1 ps or a hundredth of 2 kohm over the drive strength times the load, whichever is larger, whatever the input ramp.
     - ``tests/liberty.test`` (liberty-measure-8, that point against the same deck with a 0.25 ps step)
   * - L4
     - With at most four added points on each axis, midpoints of every arc still missed by up to 1.8 times the 2%-or-1-ps bound.
     - medium
     - The spec allows twelve added points on each axis, and every arc now ends with no miss.
     - the Liberty report of ``bin/amber-upset liberty``
   * - L5
     - The input waveform was to be stretched so that its threshold time times ``slew_derate_from_library`` equals the table transition, which is the inverse of Liberty's definition.
     - medium
     - The threshold time is the table transition times the derate, as OpenSTA takes it, and a tabled transition is the measured threshold time over the derate.
     - ``tests/header.test`` (a header case with 10/90 thresholds and a derate of 0.5)
   * - L6
     - A 1 ps step on every point and transients sized for a 10 kohm drive made the Liberty stage take 2.5 minutes on 2 cores, over its 2-minute target.
     - medium
     - Each transient stops once the output is halfway past its last slew threshold, the step follows the output edge, and the model line and its manifest hash are made once for every deck of a run.
     - the liberty stage time printed by ``.ci/run``
   * - L7
     - ``bin/amber-upset qcrit`` deleted the last replay values before it read its spec, so a run with a spec that cannot be read (as ``tests/cli.test`` makes) left the signoff benches without their input.
     - medium
     - The replay values and report are deleted only after the spec, the cell list and the plan are read. Tests that run the Qcrit stage write to scratch folders or to a copy of the project, so the tests can run between ``bin/amber-upset run`` and ``signoff run``.
     - ``tests/qcrit.test`` (qcrit-run-7)
   * - U2
     - A 10% push-out of the clock-to-output delay is undefined for the latch's setup and hold and for the flip-flop's removal, because Q follows D before GATE falls or never moves at all, and hold values can be negative.
     - high
     - The criteria are stated on the level of Q where no edge exists (latch hold, removal) and on the D-to-Q delay for latch setup, and every bracket reaches 400 ps past half the longer ramp on either side of zero separation, so negative values are found (the latch's hold of D rising reaches -131.3 ps).
     - ``tests/constraints.test`` (constraints-corners-1, every table at its four corners met at the value and missed 1 ps below it; constraints-sweep-1), signoff's arcs check, which runs each setup, hold, recovery and removal at one grid point
   * - U3
     - A loop closed at time 0 ignores D, because the operating point picks its state by itself, so half the storage strikes would start from the wrong state.
     - medium
     - Every loop that the state's phase closes is written through a switch from a source at the stored level, which opens at half the strike delay, and every loop node and Q are checked against their stored levels within 10% of the supply just before the strike. A node that is off prints an error line that names it, and the pool fails the job.
     - ``tests/storage.test`` (storage-state-1, a wrong level on one written loop node of the latch and of each flip-flop phase; storage-state-2, a wrong level on the open master; storage-second-1, the state written through GATE, RESET_B or a CLK edge gives the same Qcrit). Arc and constraint decks: ``upset:build:liberty_writer``, ``upset:build:liberty_constraints_power``
   * - U4
     - A constraint bisection always visits a separation at which the cell does not capture, and a trigger-target measurement there prints an ngspice error line, which fails the job in the pool.
     - medium
     - Capture is decided with a level measurement of Q at a fixed time, and the delay is measured only after that check passes. The pool keeps failing on error lines.
     - ``tests/constraints.test`` (constraints-pool-1, the logs of every constraint deck of the latch and the flip-flop, 306 decks of 14 tables, in which each bisection runs the failing bottom of its bracket, hold no error line)
   * - U1
     - Plain HL-RF steps cycle where beta times the principal curvature of the boundary exceeds 1. On a parabolic boundary at beta 3 with curvature 0.8 no start of the search converged within 50 iterations. A line search whose merit weight is taken from abs(z) alone cannot leave the origin, and forward differences stall it near the design point.
     - high
     - Each iteration takes the HL-RF step d, tests convergence on the full step, and then takes the length t (1, then halved up to the spec's ``-halvings`` count) at which m(z + t d) <= m(z) + 0.5 t (z . d - c abs(g)), with m(z) = 0.5 abs(z)^2 + c abs(g(z)) and c = 2 max(abs(z), abs(z_HLRF)) / abs(grad g). Halvings that run out read "not converged" at the last point. The gradient is a central difference unless the spec's ``-difference`` says forward, and the evaluation count includes the line search.
     - ``tests/wcp.test`` (wcp-curved-1 on a turned parabola at beta 3 and curvature 0.8, where plain HL-RF reaches its limit from five of six starts; wcp-curved-2 for halvings that run out; wcp-one-8 for the first step from the origin; wcp-one-7 for the hand count of evaluations)
   * - V1
     - No single strike of the DICE latch has more than one failure region, so a search that keeps its first converged start gives the same answer as the full search, and the planted first-minimum fault could not fail on a value. The plan's reason for the same-level pairs was also wrong. The pairs that flip first are the adjacent ones whose nodes turn off each other's restoring devices.
     - high
     - The cell list carries every single node and every pair of nodes in both states, twenty strikes, each marked ``flip`` or ``hold`` from the nominal run, with one polarity for each node of a pair so that each source moves its own node away from its level. At commit 0fc7066, with the DICE latch's 1 ns window, the adjacent pairs X3+X4 in q0 and X4+X1 in q1 flip first, at 4.666 fC, then X1+X2 in q0 (6.19 fC) and X2+X3 in q1 (5.49 fC), and every single node and the other adjacent pairs hold at qmax. CI samples q1, whose two adjacent pairs are the modes that the cell state of one limit state will join. That limit state, its regions and the fault stand on ``upset:build:fault_dice_first_minimum``.
     - ``tests/dice.test`` (every mark against the nominal run, a pair with one source reversed, the least pairs written through D and GATE), ``tests/spec.test`` (one polarity a node), ``tests/sample.test`` (sample-sampled-1, the sampled strikes of the DICE latch)
   * - V3
     - With central differences a search costs 2n + 1 decks an iteration plus its line search, so the latch's SSS and proof point and the DICE latch, added at the deck cost of step 5, would take CI to about 165 minutes on 2 cores.
     - high
     - Three levers come first, each used only where the decks without it give the same Qcrit: the time step of the Qcrit decks goes from 0.5 ps to 2 ps, the largest step within 0.5% of its half, a storage cell's bisection transient stops through ngspice's ``stop when`` breakpoints once every closed loop node is past 90% of its opposite rail (a flip) or every loop node is back within 10% of its own rail 100 ps after the strike's start (a hold), and a sample deck starts from the first-order prediction of its Qcrit where that bracket is narrower than the fixed one. A combinational cell never stops early, because its output follows the strike current to the end of its window.
     - ``tests/levers.test`` (levers-proof-1 to -3, each lever taken out on 20 latch samples at scale 1, 10 at scale 6 and 10 flip-flop samples, with unchanged bracket records for the early stop; levers-stop-1 to -8, stand-in loop nodes at 89% and 91% of the opposite rail and at 9% and 11% from their own rail; levers-bracket-2 and -3, a prediction far off and a Qcrit above qmax; levers-gradient-6, a missing or garbled gradient table), ``tools/timestep_study.tcl``, ``tools/lever_benchmark.tcl`` and the CI stage times in ``doc/budgets.rst``
   * - V2
     - The least latch strike at 5 fC lies about 10.6 sigma away, where a search's starts ended without converging, but 5.6 by its linear model at the origin (a probe of the search at 5 fC outside CI), because its Qcrit saturates along the worst direction. There the merit weight is about 183 per fC, one bisection grid step of 0.0006 fC is worth 0.1 in merit, and the search stopped 0.2 to 0.5 sigma short of its target.
     - high
     - The search resolution is refined as the walk moves out, to 0.05 times the tolerance times the slope reached, so that a grid step stays below a tenth of the merit fall that the tolerance stands for, down to a floor of one unit in the sixth digit of Qspec. The axis starts reach twice the linear distance at the origin when that is farther than ``-reach``. CI carries a storage proof point at a few percent (amber_dlatch_1 M q1 at 6.38 fC) and SSS of the latch at 50 a scale. A sample that loses its state reads ``lost`` and counts as a failure apart, and a deck that fails in ngspice is never counted. A step along the boundary lowers the merit by only half its squared length, which no grid above the floor resolves that far out, so a walk whose step no halving accepts has converged on the beta rule when its point lies within the tolerance of the boundary, its linearised gain in beta is at most the tolerance, and its grid meets the rule there. With it the six starts of the latch's M q1 at 5 fC all converged, to beta 10.642 within 0.0006 of each other (a probe of that search at commit 88d1116 outside CI, 2482 evaluations, 346 s on 6 jobs). ``samples -wcp_cells`` and ``-cells`` name the cells whose strikes are searched at their own Qspec, and a deck that fails in ngspice ends one walk instead of the stage. In the reference run ten of the twelve strikes of the latch and the flip-flop converged at 5 fC, at 10.6 to 36.8 sigma. The flip-flop's S l0 and M h1 walked along the boundary to the iteration limit at 20.0 and 15.2 sigma with a linearised gain still above the tolerance, and stay in the table of estimates with that reason and distance.
     - ``tests/wcp.test`` (a plane at beta 10 in 14 variables on a grid 100 times coarser than the rule: converged with the rule, not estimated without it; the rule by hand just past and just inside its limit; the beta rule at its three limits and a bowl at beta 10 in 14 variables where two starts end on it, wcp-beta-1 and -2; a start without a value, wcp-undefined-1), ``tests/search.test`` (search-resolution-1, search-subset-1, search-limits-4, the four proof points), ``tests/estimates.test`` (estimates-2.4, -3.4), ``tests/lost.test``
   * - V4
     - amber_dice_1 fed D straight into its ring's transmission gates, so x1 drivers stalled D near 0.5 V and never wrote it.
     - high
     - D is buffered inside the cell by two 1.0/2.0 um inverters.
     - ``tests/drive.test``
   * - V5
     - Constraint tables stopped at 500 ps on 3 x 3 grids and missed 5% or 2 ps off them; D of amber_dfrtp_1 was measured with RESET_B asserted.
     - high
     - Refined grids reach 1.5 ns; D takes CLK low, RESET_B high.
     - ``tests/unseen.test``
