Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan, and their findings are DR-1 to DR-9 with figures from their own ngspice runs (Design review of the architecture). A second review of the plan later raised six cases, and every one held (DR-10 to DR-15), with figures from the decks in tests/cases/review run at tt, 25 °C and 1.8 V, where s0 is the 53.1 ps grid slew. A third review of the changed plan raised DR-38 to DR-41 (Design review of the architecture, Third round), and DR-42 to DR-45 were found while their fixes were built. A review of the built windows, step rule and validation points raised DR-46 and DR-47. A review of the two-copy decks and of the study of the AOI, OAI and mux kinds raised DR-48 to DR-55, and DR-56 and DR-57 were found while that work was built. DR-58 was found when the four cells and the mapping check were built, and a review of that work raised DR-59 to DR-64. DR-65 to DR-70 were found in the repairs after the four cells, two of them R4-3 and R4-6 of the fourth round of the plan's review (Design review of the architecture, Fourth round). DR-71 and DR-72 are R4-2 and R4-5 of that round, built in part with the MIS sweep, which also changed the rows of DR-3 to DR-5, DR-15, DR-17, DR-41, DR-67 and R2-3. A review of the built MIS sweep raised DR-73 to DR-77. The zero-skew arcs, the factor table and their replay were built next. They completed DR-20 and DR-71, built R4-4 of the fourth round as DR-86, and changed the rows of R2-3, DR-3 to DR-5, DR-12, DR-14, DR-15, DR-17, DR-41 and DR-75. A review of the built zero-skew arcs, factor table and replay raised DR-78 to DR-85, and replay cases between the sweep's lines later raised DR-87.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-1
     - On nand3_2 A to Y, rising output, a slew term that depends on one normalised ratio r needs F = −1.96 at 10 ps and 0.5 fF but F = +0.43 at 650 ps and 260 fF, with r near 0.5 at both. The s0 line through 0.5, 11.4 and 260 fF fits within 2 ps, so refinement only repeats the conflict until the cap and the arc is left out.
     - high
     - The slew term is zero at s0, its slope at large slew is anchored by V_M, and its form is chosen among the candidates by measured worst error per simulation. Normalising by the output transition at s0 reached 6.8 (nand3_2 fall) and 17 (inv_8 fall) times the bound with seven points, against 4.3 and 5.9 with a fitted time scale, so it was not adopted.
     - unit test dr1_nand3_2_a_rise_corners (listed miss while it misses) and the validation run
   * - DR-2
     - nand3_2 A with B = C = 1 has V_M = 0.805 V, which a falling A at 1.5 ns reaches 132 ps after its 50% point. The plan's single formula gave F(∞) = −0.088 for both edges, so the rising-output delay tended to −132 ps where ngspice gives +250 ps (1.5 ns, 0.5 fF).
     - high
     - The large-slew slope is (V_M/V_DD − 0.5)/(upper − lower) for a rising input and (0.5 − V_M/V_DD)/(upper − lower) for a falling one.
     - unit test dr2_slew_asymptote_nand3_2_a
   * - DR-3
     - nor2_4 B to Y falling with A rising (parallel) at 1.5 ns and 0.5 fF has a single-input delay of −76.6 ps (−8 ps in the other order) and −149 ps with both inputs at zero skew, so k is 1.95 or 18 for a speed-up, and −291 near 1.4 fF. The least k keeps the single-input delay, 73 to 141 ps late, which is optimistic for hold.
     - high
     - The MIS effect is stored as a shift in ps and selected on delays, and k is given only where the single-input delay is positive and at least the measured floor of its class (DR-75). The MIS sweep measured this point at −8.0 ps (A related) and −76.7 ps (B related) alone and −148.7 ps at zero skew and gives no k there. The zero-skew MIS delay is fitted as an arc of its own beside d_single from the same runs (DR-20, DR-71). Since 1.5 ns and 0.5 fF is a fit point, the replay runs at 1500 ps and 0.707 fF instead (DR-86). nor2_4 parallel fall misses the replay (transition 1.84 and delay 1.29 times the bound, k off by 0.087) and is left out of the written factor table.
     - unit test mis::select::tests::a_negative_delay_is_the_least, the sweep files, which keep d_MIS and d_single in ps at every skew, and the replay run in CI (evenswitch mis replay); row mis:tt/nor2_4/parallel_fall in signoff/pending
   * - DR-4
     - nand3_2 A falling with B (series) at 4 fF and zero skew has k = 1.24 at 53 ps, 1.43 at 282 ps and 2.70 at 1.5 ns, so a fit at s0 misses the replay by 0.14 to 0.19 at 282 ps. The zero-skew k of nor2_4 goes from 0.50 up to 0.66 and back to 0.54 over the load grid, which no line in log C holds within 0.05, and the parallel k of nand3_2 at 92 fF is still 0.68 at a skew of twice the slew.
     - high
     - The MIS sweep runs every pair at the first, middle and last slew and load of the grid (10, 122.5 and 1500 ps) with skews in units of d_single + s. There nand3_2 A with B, series fall at 11.4 fF and zero skew, has k = 1.183, 1.169 and 1.700 at the three slews. The zero-skew MIS delay is fitted with the single-input form of the arcs (DR-20), and the factor table scales its shift at the other skews by the sweep's shape, interpolated on straight lines in log slew and log load between the sweep's 3 by 3 lines. The shape forms were chosen by predicting the sweep's middle lines from its outer lines, but the replay's results were seen while the forms were tried, so the replay points are not unseen by that choice. The replay runs at 282.3 ps on a grid load outside the training set (32.33 fF for nand3_2, 31.65 fF for nor2_4), at 1500 ps and 0.707 fF (DR-86), at 53.1 ps on the same loads and at 859.6 ps and 0.6 fF (DR-78). nor2_4 series rise is within its bounds there. nand3_2 series fall misses at 2.45 times the delay bound with k off by 0.117 and is left out of the written factor table.
     - the sweep of nand3_2 and nor2_4 (reference manual, MIS sweep), unit tests mis::tests::sweep_slews_and_loads_are_first_middle_and_last, mis::table::tests::a_parallel_shape_scales_the_skew_by_its_time_scale and bilinear_off_the_grid_in_both_axes_and_in_the_last_interval, and the replay run in CI; row mis:tt/nand3_2/series_fall in signoff/pending
   * - DR-5
     - For nand3_2 with A and B falling together at zero skew, the delay and transition ratios are 0.776 and 0.605 at s0 and 4 fF, and 0.61 and 0.86 at 1.5 ns and 0.5 fF. An early transition scaled by the delay factor is then 28% high or 29% low, and neither signoff (pending for these arcs) nor a delay-only replay would see it.
     - high
     - The MIS sweep keeps the MIS and single-input transitions at every skew, and the least and greatest transition are selected apart from the delay, each with its own skew. The zero-skew fits hold the transitions of both copies to 5% or 2 ps, the factor table holds a transition shift at every skew, and the replay holds the MIS transition to 5% or 2 ps. nand3_2 parallel rise misses the replay at 1.76 times the transition bound and nor2_4 parallel fall at 1.84 times, and both are left out of the written factor tables. The early library, whose transitions these shifts would give, is not built yet.
     - unit test mis::select::tests::delay_and_transition_are_picked_apart, replay test the_replay_gate_holds_each_class_to_its_bounds and the replay run in CI; rows mis:tt/nand3_2/parallel_rise, mis:tt/nor2_4/parallel_fall and spec:mis/early-library in signoff/pending
   * - DR-6
     - For the nand3_2 A rise arc at s0 and 4 fF the early delay is 41.0 ps, while replay runs at skews of 0.5 s0 and s0 measure 50.8 and 53.8 ps. A correct build fails that comparison by 19% and 24%.
     - medium
     - Each replay run is compared with the table entry for its own skew, and the early library with the least delay measured over the replayed skews.
     - not built yet; row in signoff/pending
   * - DR-7
     - With the rise delay and transition of nand3_2 replaced by simultaneous-switching values, its median error against the kit tables is 25.8% over 196 entries. o22ai_2 and a21oi_1 have parallel pairs on most arcs, so the early configuration fails the kit median on every landing, and an accuracy gate may not stand on the pending list.
     - high
     - signoff/early.limits.toml sets unlike_kit on its corner with the MIS reason, so the kit median is judged on the late libraries only.
     - not built yet; row in signoff/pending
   * - DR-8
     - o22ai_2 alone has 10 pair states, which at 2 orders, 2 edges and 27 points is 1,080 runs before the slow-slew repeat and the replay, against 1,600 budgeted for all six cells. The six cells need about 4,000 MIS runs, and the budget left out the release and test builds and the replay.
     - medium
     - Each skewed run measures the delay from both pins, so the run at σ for one order is the run at −σ for the other. With each order on its own half of the skew axis (R4-5), the two orders share only the zero-skew run, so a line takes 9 runs where decks of each order alone would take 10. The sweep is halved only against reading both halves for each order (17 runs a line). The budget was recounted with every item (architecture, Budgets), and each landing's closing note gives the CI time measured on two cores.
     - the MIS sweep run in CI (9 regular runs a line); o22ai_2 is not swept yet (spec:mis/sweep-aoi-oai-mux in signoff/pending)
   * - DR-9
     - At 1.5 ns the falling delay of inv_8 is −89.6, −78.8, −47.3 and +28.3 ps at its four lightest loads, so the slew term must be right to a fraction of a percent of the slew. The prototype still missed by a factor of two at 16 points, and inv_8 lay outside the validated sample, where signoff's single grid point and random between-point could let a missing library pass CI.
     - high
     - Training includes the slowest-slew row from the start, and every written cell is validated on its slowest row and lightest column. The refinement cap is set from the measured miss rate: stops after 2, 4 and 8 good probes in a row left unseen points at up to 6.9, 1.46 and 1.45 times the bound, so this release refines to 49 runs a table.
     - validation run in CI on the slowest row and lightest column of every written cell and every unseen grid point of nand3_2 (evenswitch run); the refinement table in the reference manual
   * - DR-10
     - The leave-out rule drops every arc that misses validation and writes it to signoff/pending, and CI checks only that the pending list agrees with what was left out. A planted g swap on a21oi_1 would be left out and listed, so CI stays green. Shown by reasoning, no simulation.
     - high
     - The tool leaves out only arcs already listed in the committed signoff/pending, which no build writes. Any other arc that misses stays in the library and fails CI, and CI also fails when a listed arc passes.
     - unit tests pending_gate_unlisted_miss_fails, pending_gate_listed_pass_fails and the pending agreement check in CI
   * - DR-11
     - In mux2i_1 the pfets of A0 and S are in series, yet with A1 = 0, S = 0 and A0 = 1, A0 falling alone and S rising alone each take Y to 1.80 V, and so do both together (parallel). With A1 = 1, S = 1 and A0 = 1, A0 falling alone and S falling alone leave Y below 0.1 mV, and only both together take it to 1.80 V (series). In the parallel state at s0 and 4 fF, Y rises 111 ps after A0 alone, 153 ps after S alone and 125 ps after both.
     - high
     - Pairs are classified per side state and output edge from the truth table, each input with its own edge. A pair is parallel when either input change alone completes the output edge and series when both are needed.
     - unit test mux2i_series_pfets_act_in_parallel in the cell stage
   * - DR-12
     - No candidate slew term meets 5% or 2 ps on falling delays with few points. The closed form reached 3.2 to 7 times the bound with seven to eleven points and the current-source model 9 times on nand3_2 at the slowest slew (architecture, Input-slew term), and the prototype still missed by a factor of two at 16 points (DR-9). The first build confirmed it: the closed form on the seven training points missed by 3.2 to 45.5 times the bound on inv_8 and nand3_2.
     - high
     - Fixed for single-input arcs: a thin-plate residual through every measured point, its axis scale chosen by leave-one-out on the measured points, and refinement to 49 runs a table. Every arc of inv_8 and nand3_2 then met the bound (worst 0.98 times with the slowest-row probe order of R2-1). The zero-skew MIS arcs use the same form, training points, probe order, stop rule and refinement after a miss (DR-20). At the cap of 49 transients the nand3_2 series fall arcs A with B, B with A, A with C and B with C stay at 4.31, 1.15, 4.19 and 1.38 times their bound at their judged points, worst at 1135.5 to 1332.8 ps and 0.5 to 1.03 fF, and nor2_4 A with B, parallel fall, at 1.01. Their classes are left out of the written factor tables.
     - validation run in CI (evenswitch run) and the residual unit tests; for the zero-skew arcs unit test model::stop::tests::the_given_error_decides_the_stop and the replay run in CI; rows mis:tt/nand3_2/series_fall, mis:tt/nor2_4/parallel_fall and review:mis/zero-judged in signoff/pending
   * - DR-13
     - nand4_1 at s0 and 10 fF, rising output, has a delay of 116 ps with A alone falling (137 ps with D alone) and 52.2 ps with all four inputs falling together, a ratio of 0.45 (0.38 against D). A path run that switches one address bit is then no reference for OpenSTA -min on the early library, since this stage alone differs by 64 ps between the two.
     - high
     - The transistor-level path gets a second stimulus in which every address bit switches at once, and OpenSTA -min on the early library is compared with that run. The single-bit run stays the reference for -max.
     - not built yet; row in signoff/pending
   * - DR-14
     - nand3_2 at s0 and 260 fF, rising output, has a delay of 999 ps with A alone falling, 515 ps with A and B (0.52) and 354 ps with A, B and C together (0.35). The replay switches pairs only, so at this point the early delay from the three-input run is 31% below the least delay a pair run gives, and a replay comparing the two fails a correct build.
     - high
     - The replay also runs every input of a parallel group at zero skew at its points, and the early library is compared with the least delay over those runs and the pair runs. nand3_2's group A+B+C is a zero-skew arc fitted like the pairs (DR-20), and the replay runs it with all three inputs at zero skew. The early library and its comparison with these runs are not built yet.
     - sim test mis_group_delay_with_the_inputs_permuted_in_the_deck and the replay run in CI; the early library is not built yet, row spec:mis/early-library in signoff/pending
   * - DR-15
     - nand3_2 at 10 ps and 0.5 fF, rising output, has a delay of 19.8 ps with A alone falling and 14.6 ps with A and B together, so k = 0.735. A 2 ps error, which the delay bound allows, moves k by ±0.10 through the two-input delay and by −0.07 to +0.08 through the single-input delay, so k cannot be held to 0.05 there.
     - medium
     - k is given where the single-input delay is positive and at least the floor of its class, measured from the zero-skew runs at half their step (DR-75), and below the floor only the shift is kept. The floor of parallel rise is 19.8 ps, so k is given at this point, where the MIS sweep measured 0.735 and 2 ps in d_MIS moves k by 0.10. The sweep report counts per class the samples at which k is given (111 of 116 series rise, 366 of 398 series fall, 525 of 534 parallel rise and 137 of 164 parallel fall). The zero-skew fits drive their probes and refinement by the error in k over 0.05 wherever d_single reaches the floor, and the replay holds k to 0.05 in every class. The replay's worst k error is 0.049 for nand3_2 parallel rise, which misses on its transition and delay, and 0.117 for nand3_2 series fall (DR-79).
     - unit tests mis::tests::k_is_undefined_just_below_the_floor_and_defined_at_it, the_floor_is_the_least_d_single_from_which_up_k_held_at_half_the_step and mis::zero::tests::k_error_is_held_to_its_bound_where_k_is_defined, the class and floor tables of the MIS report and the replay run in CI; rows mis:tt/nand3_2/parallel_rise and mis:tt/nand3_2/series_fall in signoff/pending

Second review of the landed changes
-----------------------------------

The first landing changed the plan in five ways: the leave-out rule, pairs from the truth table, the exact residual surface, refinement to 49 runs a table, and validation of the model itself. A reviewer who had no part in the work worked concrete cases through these changes in copies of the project, with runs at tt and one at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R2-1
     - With probes taken farthest-first, 11 of the 26 arc edges of nor2_4, a21oi_1, o22ai_2 and mux2i_1 missed at 49 runs a table (a21oi_1 1.11 to 1.61 times the bound), every worst point at 1500 ps and 1.1 to 3.3 fF, where a21oi_1 A1 fall had measured the slowest row at four loads only.
     - high
     - The points of the slowest row halfway between its loads were probed first. The reviewer's trial of this rule passed all 34 arc edges of the six cells at tt (worst 0.98), but it was chosen after seeing the misses. The product now probes in the column, farthest order that the study chose on its own cells (DR-48). With it, validation on the whole lattice of the four cells found 25 of their 26 arc edges within the bound (worst 0.87, nor2_4 A rise_transition at 1.5 ns and 44.7 fF). nor2_4 B rise missed at 1.27 times the bound at 92.7 ps and 0.5 fF, where its light-load rise_transition bends between the kit slews of 53.1 and 122.5 ps, and it is left out of the library and listed.
     - validation run in CI (evenswitch run) on the six cells; row arc:tt/nor2_4/B/negative_unate/rise in signoff/pending
   * - R2-2
     - With an ss corner (ss_100C_1v60, s0 79.4 ps, slews to 5 ns) every arc edge of inv_8, nand3_2 and a21oi_1 missed by 1.17 to 4.65 times, each at 1774.8 ps and 0.5 fF. The slowest-row rule left inv_8 at 4.53 and nand3_2 A fall at 1.73.
     - high
     - Not built yet. Before the ss and ff corners land, the probe rule must also cover the lightest column at the slow end, and the run count a table is set from the miss rate measured at both corners.
     - not built yet; row review:r2-2 in signoff/pending
   * - R2-3
     - The step cap of 0.5 ps held over a window of 50 ps per fF made inv_8 at 10 ps into 1035 fF take 25.7 s. At 0.76 core-s a transient, the plan's MIS sweep, replay, path and refined MIS arcs come to about 53 minutes on two cores before tests and fault builds.
     - high
     - The largest step is now 1/400 of the window, and ngspice resolves the edges. The first stage cost 0.71 core-s a transient with one process a point, most of it model parsing. With batch decks the built-in default costs 0.19 core-s a point (68.6 core-s for 356 points on run 'evenswitch bench -j 2 at 2457794, tt, 2026-12-20'). The MIS sweep is counted at its own measured cost over its slews and loads, 0.463 core-s a run on nand3_2 (445.8 core-s for 963 runs) and 0.664 on nor2_4 (226.4 core-s for 341 runs) on run 'evenswitch mis --cells nand3_2,nor2_4 -j 6 --build build-mis24, tt, 2026-12-21', against the plan's budget in DR-74. The zero-skew fits and the replay of both cells took 1,121 runs and 489.6 core-s from an empty cache (DR-85). The early library is not counted, since it is not built.
     - Core time in the reference manual; CI wall time in each closing note
   * - R2-4
     - A patch writing τ in ns left the libraries byte-identical, because g = slope/τ and p = intercept/τ keep τg and τp as measured and the residual absorbs the rest. A fault entry expecting the arcs check to fail could never be met.
     - medium
     - Fixed. `evenswitch tau` reads τ from process.toml and compares it with the line through inv_1's lightest and heaviest load at s0, from the same runs, within 5%. CI runs it after `evenswitch run`. The planted patch tests/faults/tau-ns.patch writes τ in ns, and the [[fault]] entry tau_ns of signoff/late.toml expects the tau check to fail on it. The plan's fault table names signoff's arcs items for this fault, which cannot see it (the patched copy's inv_8 library came out byte-identical to the clean one), so the tau check stands in for them.
     - unit tests checks::tau::tests, sim test tau_check_on_the_inv_1_runs and signoff's faults check (tau_ns caught in `signoff run signoff/late.toml --only faults`)
   * - R2-5
     - The key arc:CORNER/CELL/PIN/SENSE/EDGE holds one result per edge for both libraries. If nand3_2 A rise passes as a late model (0.74) and its zero-skew MIS arc misses, no pending list lets CI pass, and an MIS arc has no key because the key names no aggressor.
     - medium
     - Not built yet. Keys of the early library name the library and the switching inputs (for example arc:early:tt/nand3_2/A+B/negative_unate/rise), and each library is judged against its own rows.
     - not built yet; row review:r2-5 in signoff/pending
   * - R2-6
     - mux2i_1 A0 falling with S rising after it (A1 = 0) is parallel by the truth-table rule, yet at s0 and 4.02 fF it only slows down, peaking at +51.7 ps (k = 1.46) at 82 ps of skew against +13.7 ps at zero skew, so a bump fixed at zero skew would miss the replay by 0.34 in k.
     - medium
     - Not built yet. Pairs in which each input alone completes the edge through a different branch get a class of their own, their skew shape is fitted without a peak fixed at zero skew, and they are replayed as a class.
     - not built yet; row review:r2-6 in signoff/pending


Review of the changed plan after the first build
------------------------------------------------

A fresh reviewer was given the specification and the changed plan (batch decks, the study set, the recounted budgets and the MIS rules of the second review) and worked cases through it with ngspice runs at tt (Design review of the architecture, Review of the changed plan after the first build).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-16
     - arc.sp times the input's return edge and the window from the point's load. A 49-point nand3_2 batch that reset only when the slew changed gave 283.8 ps at 10 ps and 91.7 fF against 357.3 ps from the point's own deck, 21% low and with no error, and at 10 ps and 260 fF every measure failed. An alter of the load before a reset was undone by the reset.
     - high
     - Every point of a batch sets its own stimulus before its transient, the pwl of the related pin through alter @vin[pwl] and the load through alter, and the deck ends with quit. Each point's measures carry its index, and the log is read point by point in order, so a missing or misplaced value fails the batch with the point named.
     - test dr16_batch_in_order_matches_single_point_decks (eight nand3_2 A points with light and heavy loads alternating and slews changing, equal to 1e-6 relative), and the batch_* unit tests of the runs stage
   * - DR-17
     - For nand3_2's series fall at 1.5 ns and 0.5 fF and zero skew, d_single = 12.88 ps and d_MIS = 130.91 ps, so k = 10.16 and holding k to 0.05 needs d_MIS within 0.64 ps. The same run gave k = 10.164, 10.164, 10.136 and 10.057 with a largest step of 1, 2, 10 and 20 ps.
     - medium
     - Every MIS run uses the one step rule of the arc decks, a largest step of (ramp + lead + window)/1200 with the window from the s0 lines of the single-input state that settles last, and a run whose sharpest output edge spans fewer than 30 steps is run again with 36 steps across it. Every zero-skew run of the sweep is run again at half its largest step, and these runs set the floor of k of each class (DR-75). At this point the sweep measured d_single = 12.6 ps and k = 10.35, which moved by 0.0056, and with C related 14.5 ps and k = 8.99, which moved by 0.0083, the largest move of k in the sweep. The 0.05 bound is not eased. Every zero-skew replay run is run again at half its largest step as well, and k moved by 0.0028 at most (nand3_2 C with B at 1500 ps and 0.707 fF).
     - sim test mis_k_step_sensitivity_at_one_sweep_point (either input related, a move below 0.01), the floor and halving tables of the MIS report on every zero-skew run and the halving table of the replay report
   * - DR-18
     - A 13 by 13 lattice of the grid and its log midpoints on inv_8 and nand3_2 holds every grid point, while nand3_2 is validated at every grid point off training and inv_8 on its slowest row and lightest column. The form and stop rule would be chosen on the points that judge them, and the cache would serve the study's runs as validation runs.
     - high
     - The study set is the same lattice on inv_2, nand3_1 and nor2_2 (`evenswitch study`), which alone chose the base form, probe order and stop rule. The validation stage fails when one of its points is also a point of the fit or of the study, and it refuses a study cell outright, since the study holds its whole lattice.
     - unit tests checks::lattice::tests::a_validation_point_of_the_study_fails and a_validation_point_that_a_probe_took_fails; the study table in the reference manual (Study)
   * - DR-19
     - The slowest row and the lightest column hold 13 grid points, of which four or five are training points, where the exact residual has zero error by construction. Counted as validation points they would be forced zeros, 31% to 38% of the histogram.
     - medium
     - None needed. Validation takes only the lattice points that no fit took, training and probes alike, and adds three off-grid points per arc and side state. The study's curve likewise judges each count only at the lattice points that its fit did not take.
     - unit tests model::points::tests::validation_takes_every_lattice_point_off_the_fit and study::tests::a_validation_point_that_a_probe_took_fails
   * - DR-20
     - The zero-skew MIS delay was to be fitted with the single-input form from the sweep's three slews by three loads, a form that missed by 1.4 to 7 times the bound at 7 to 11 points. The replay slew of 282 ps lies in the twelvefold gap between sweep slews of 122 ps and 1.5 ns.
     - high
     - Fixed. Every pair of nand3_2 and nor2_4, with each input related and each output edge, and nand3_2's parallel group A+B+C is a zero-skew arc. Each is fitted with the single-input form on the alpha-power base, with the same seven training points, probe order, stop rule (least 34, rounds of 3, cap 49) and refinement after a miss as single-input arcs. d_MIS and d_single come from the same mis.sp runs (DR-71), and the other skews only shape the shift in the factor table. The replay runs at 282.3 ps on a grid load outside the training set and fails on a replay point that is a fit, probe or sweep point (DR-86). The nand3_2 series fall arcs and nor2_4 A with B, parallel fall, stay beyond their bound at the cap (DR-12), and the arcs are judged on the grid's outer lines only (DR-80).
     - unit tests mis::zero::tests::the_paired_slots_hold_one_copy_each and judged_points_refuse_a_fit_point, model::stop::tests::the_given_error_decides_the_stop, and the replay run in CI; rows mis:tt/nand3_2/series_fall, mis:tt/nor2_4/parallel_fall and review:mis/zero-judged in signoff/pending


Review of the written tables
----------------------------

A review judged the late libraries of inv_8 and nand3_2 against direct ngspice runs with a 2 ps largest step, at 64 random points and on a 25 by 25 log lattice of each cell's grid for pin A. The written tables missed at five points that the validation of the time had not run, and the changes below followed.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-21
     - inv_8 A fall_transition at 650.7 ps and 548 fF was written as 383.1 ps against 357.1 ps (1.46 times the bound), and four more points missed by 1.04 to 1.18. inv_8 was validated only on its slowest row, its lightest column and three off-grid points, and nand3_2 only on its grid.
     - high
     - Every characterised cell is validated at every point of the grid and its log midpoints that the fit did not take, three off-grid points and the fixed cases of tests/cases/validation/fixed.toml. Kit grid points and fixed cases are reserved, so no probe takes them, and the stage fails when a validation point is a fit point. The arc edges that still miss (inv_8 A fall 1.27, nand3_2 A rise 1.04) are left out and listed.
     - unit tests in model::points::tests and checks::validate::tests; run 'evenswitch run -j 6, tt, 2026-12-20'; rows arc:tt/inv_8/A/negative_unate/fall and arc:tt/nand3_2/A/negative_unate/rise in signoff/pending
   * - DR-22
     - With a largest step of 1/400 of the window, the project's own deck gave 363.01 ps at the first point above against 357.12 ps with a 2 ps step, and up to +2.32% at 650.7 ps and 1035 fF. ngspice holds the step at the cap through the output edge.
     - medium
     - The cap is 1/2000 of the window, which came within 0.16% of the 2 ps step at every point tried, for about 0.5 core-s more a heavy-load point.
     - run 'deck step comparison at the fixed cases, 2026-12-20'; the fixed cases' values on record
   * - DR-23
     - Index points were inserted until bilinear interpolation followed the model to 1% of the bound, which gave 37 to 92 points an axis and 250 KB and 520 KB for the two libraries.
     - low
     - The share of the bound is 0.2, chosen on a study set of other cells from points an axis, file size and the error the tables add (manual, Index insertion), and the written tables themselves are judged.
     - unit test tables::tests::tabulate_share_of_bound_edge; runs of the study set with --insertion; DR-26
   * - DR-24
     - At a share of 0.2, nand3_2 A rise's written table gave 0.95 times the bound at 528.1 ps and 32.33 fF, where its model gave 1.04. Judging the table alone would have passed an arc edge whose model misses.
     - medium
     - An arc edge passes only when its written tables and its models are both within the bound.
     - unit test checks::validate::tests::a_model_miss_fails_under_a_passing_table


Review of the whole-lattice validation
--------------------------------------

A fresh reviewer was given the specification, the plan and the changed code (whole-lattice validation of every cell, judged written tables, fixed cases, the step cap of window/2000 and the insertion share) and worked cases through it with ngspice runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-25
     - The six cells hold 29 side states, so whole-lattice validation needs about 3,567 runs against 1,466 for characterisation. At the measured 0.29 to 0.78 core-s a run (window/2000) the late libraries alone take 25 to 29 minutes on two cores, and with builds, tests, signoff and the MIS and path runs CI would pass 45 minutes. At 10 ps and 0.5 fF a transient costs 0.30 s at window/2000 against 0.13 s at window/400.
     - high
     - Not built yet. The window follows the cell's own drive rather than 50 ps per fF (a 4 ns window with a 3.6 ps cap gave 357.145 ps on the heavy inv_8 case, 0.007% from the 2 ps step, at today's cost), or the budget is recounted with measured costs before the four cells are built. The two-cell CI is measured in each closing note.
     - not built yet; row review:dr-25 in signoff/pending
   * - DR-26
     - Insertion compares table and model only halfway along intervals on grid lines, and most lattice points are those check points or index points. At a share of 0.3 the inv_8 tables depart from the model by up to 0.467 of the bound at 864 ps and 18.8 fF, while the lattice saw 0.22, so a share chosen from lattice runs came out about twice too loose.
     - medium
     - The tables stage measures each table's departure from its model at four log steps of every interval on both axes (table-model in the report), and the share was chosen on that figure (0.1, manual Index insertion).
     - unit tests tables::tests::departure_by_hand and departure_reaches_the_last_interval_off_both_axes; the table-model column of run 'evenswitch run -j 6, tt, 2026-12-20'
   * - DR-27
     - A fixed case naming the cell sky130_fd_sc_hd__nand3_2 with a record of 1.0 ps passed validate with exit 0 and appeared neither in the report nor in the gate, because cases are matched to cells by name.
     - medium
     - A case whose cell carries the kit prefix is an error, and the report names every case of a cell outside the run as not run.
     - unit tests model::points::tests::garbled_fixed_cases_fail and checks::validate::tests::fixed_case_row_by_hand
   * - DR-28
     - The per-point table printed 4 decimals, so a value copied from it (7.2743 ps for 7.274318 ps) failed the record check of 1e-6 relative, which is only 1.4 to 10 units of ngspice's seventh printed digit.
     - low
     - The per-point table prints 8 significant digits, the fixed-case table 4 decimals in ps, and the record check allows 1e-5 relative or 0.001 ps. fixed.toml states that the record is the greatest over side states.
     - unit test checks::validate::tests::fixed_case_row_by_hand
   * - DR-29
     - Every late library was named evenswitch_tt, so OpenSTA reading nand3_2's and then a21oi_1's library warned that the library already exists.
     - low
     - A library of one cell is named evenswitch_CORNER_CELL.
     - tests tables::liberty::tests::header_follows_corner and sta_reads_two_one_cell_libraries_without_warnings


Review of the study set, the alpha-power base and the stop rule
----------------------------------------------------------------

A fresh reviewer was given the specification, the plan and the changed code (the alpha-power base, rounds of probes with a stop rule, the light-column order, the study set of inv_2, nand3_1 and nor2_2 and the reports) and worked cases through it in a copy, with 13 by 13 lattices of inv_4, inv_12, nand3_4 and nor2_1 at tt and of the study cells at ss_100C_1v60. The rule under review was least 16, rounds of 2, margin 0.5.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-30
     - A round checks the next probes of the fill order, not the table. On nor2_2 B the fall_transition at 10 ps and 13.5 fF is predicted 6.64 to 6.77 times off from 13 to 16 transients while that round's probes on the slowest row were predicted within 0.22. The rule under review passed there only because its first possible stop held a farthest-point probe. On inv_4, inv_12, nand3_4 and nor2_1 it left inv_12 A fall at 1.56 (21 transients), nor2_1 B fall at 1.10 and rise at 1.02 and nand3_4 C fall at 1.02.
     - high
     - The four cells joined the study set, which now holds seven cells and 26 arc edges. Leave-one-out over the probes and both tests together were simulated beside the predicted test, 216 rules in all, on traces of every count, and the rule was chosen again (predicted, least 22, rounds of 3, margin 0.7, median 22 and worst 0.98 on the study).
     - the stop-rule and per-arc-state tables of doc/study_tt.txt; unit tests model::stop::tests::leave_one_out_by_hand and the_margin_is_a_limit
   * - DR-31
     - The choice took the cheapest of 45 rules that cleared 1.0 on six arc states, so it sat at a cliff. Without nor2_2 the same procedure picked least 13, rounds of 2, margin 0.35, which gives 6.76 on nor2_2, and the grid neighbours of the chosen rule failed at 1.23 to 6.77. The study held no AOI, OAI or mux cell.
     - high
     - a21oi_2, o22ai_1 and mux2i_2 joined the study set (36 arc states), and every study error is now judged on the tables tabulated from the fit with the product's index insertion. A rule qualifies at a study margin, the first of 1.0, 0.9, 0.8 and 0.7 at which every cell judged by the rule chosen on the other nine stays within the bound. That is 0.9, where the predicted rule from 34 transients in the column, farthest order leaves every study arc edge within 0.87 and every held-out cell within 0.97. On the present decks the rule's margin is 1.0, taken over 0.7 for its lesser worst count (34 against 37 transients, on inv_12 A). Four check cells outside every choice (inv_6, nand2_4, nor2_8, nand4_1) stay within 0.94 under it, where the previous rule left nand4_1 A fall at 1.18, and the study writes no chosen line when a check cell misses. The median is 34 transients a state against 22 before.
     - study margins, nested held-out and check-cell tables of doc/study_tt.txt; unit tests study::tests::the_first_margin_that_holds_out_is_taken and the_report_must_list_the_study_and_check_cells_of_the_code
   * - DR-32
     - An arc state that stops early and then misses validation is never continued to 49 transients, although the plan keeps the 49-transient rule for arc edges that need it. At tt each held-out miss of DR-30 met the bound later along the same order (inv_12 0.80 at 30, nor2_1 B 0.62 at 48).
     - medium
     - None in this release. Continuing an arc state because validation found a miss would steer the fit by the validation points. A miss is left out and listed with its error, as for any arc edge. With the AOI, OAI and mux study the case was reconsidered, because a left-out arc gives users an incomplete library, and a study margin of 0.9 was taken instead (DR-31), under which the check cells stay within 0.94.
     - the validation gate
   * - DR-33
     - The form, order and rule are tt constants. On the study cells at ss_100C_1v60 the rule under review stopped 5 of 6 arc states at 17 transients and left 7 of 12 arc edges above the bound (nor2_2 B fall 1.30 at 375 ps and 102 fF), and inv_2 at ss was 0.63 at 36 transients but 1.29 at 42 and 48, so the count cap is no guarantee with this base.
     - high for the next release
     - Not built yet. The kit stage knows tt alone and refuses any other corner, so no ss or ff library can be written with the tt choice. A study at ss and ff must choose form, order and rule before those corners are written.
     - unit test kit::tests::nokit_corner_fails; row review:dr-33 in signoff/pending
   * - DR-34
     - The claim that the validation cells judged the choice once was not independent. The alpha-power base was prototyped on inv_8 A and nand3_2 A, the light-column points were placed after that prototype's misses, and the working manual had dropped the statements that the square-root scale followed a validation miss and that three earlier variants had been judged on the validation cells.
     - medium
     - The reference manual lists every choice made with inv_8 or nand3_2 data in view and checks each again on the study set, and it reports both rules' validation results, the first judged before the study grew.
     - reference manual, Study and Results
   * - DR-35
     - The logical-effort report divided the step-input p by a p_inv measured at s0, 0.426 for inv_8 rise where the s0 basis gives 1.156.
     - medium
     - p_s0/p_inv is printed and compared with the notes, and each column is labelled. A planted g swap must patch the g that drives the tables, the fast line's, since g_s0 feeds none.
     - unit test checks::report::tests::effort_rows_by_hand
   * - DR-36
     - A table's count summed the transients of its side states and was compared with 49, so an a21oi_1 B1 table of three states at 17 each would print 51 where a direct late table costs 147.
     - low
     - Each table's count is printed against 49 times its number of side states.
     - unit test model::flow::tests::counts_of_a_three_state_arc
   * - DR-37
     - The manual cited a Study section that did not exist, and build/report/tt/study.txt came from earlier code.
     - low
     - The manual's Study section and doc/study_tt.txt come from run 'evenswitch study -j 7, tt, 2026-12-20' of the code that is committed.
     - reference manual, Study
   * - DR-38
     - The time points of a transient are about the window over the largest step, so a step cap of 1/2000 of a shorter window still gave 4,000 to 8,900 points, and nand3_2 A at 53 ps and 0.5 fF took 8,376 points and 1.21 core-s against 5,472 and 0.73 in the weak-drive window. The budget's 0.15 core-s a transient could not be met.
     - high
     - The window is fitted to the edge (DR-39) and the cap is (ramp + window)/600, the fewest steps at which `evenswitch steps` kept every delay and transition of 69 points (every kit slew at the lightest and heaviest load of every arc state of inv_8 and nand3_2, the fixed cases and the s0 loads in the weak-drive window) within 0.2% of a deck at a 0.2 ps step, or 0.08 ps below 40 ps. At 1/400 nand3_2 C cell_fall at 1.5 ns and 0.5 fF moved by 1.24 times that. A transient now costs about 1,330 time points and 0.15 core-s, against 5,150 points and 0.36 core-s in the previous release (run 'evenswitch bench -j 2').
     - sim test step_comparison_at_a_fixed_case; report of `evenswitch steps`; CI's ngspice core time
   * - DR-39
     - A window from the load slope alone misses edges with a large intercept: mux2i_1 S at 10 ps and 0.5 fF settles 188 ps after its ramp against 7.6 ps of slope times load, and its rising and falling outputs differ threefold in slope.
     - high
     - Each edge gets the time its own s0 delay and transition lines (intercept included) give for a one-pole edge to come within 1% of its rail, and the window is twice that of the slower edge of the deck. The s0 loads of the initial set run first in a weak-drive window of ramp + 200 ps + 55 ps/fF at a step of window/2000. Every arc run measures its output at the end of both windows and fails by name when it is more than 1% of the supply off its rail, and no longer window is tried.
     - unit tests runs::decks::tests::window_follows_the_slower_edge_in_both_orders, weak_drive_window_before_any_line and runs::tests::an_output_off_its_rail_fails_just_past_the_tolerance; sim tests a_window_too_short_for_its_edge_fails_by_name and the_initial_s0_runs_use_the_weak_drive_window. mux2i_1 is not built yet.
   * - DR-40
     - Under the landed rule's least count of 22 a later side state that starts from the first state's base still costs 22 transients, so o22ai_2 A1 needs at least 66 for its three states.
     - medium
     - Measured and not adopted. `evenswitch share` fits a later state from the first state's base with chosen parameters refitted and the first state's residual carried, with its own opening, least count and rule. Chosen on all three new cells it stops every later state at 10 transients and brings a three-state table from 102 to 54 transients, but judged by the candidate chosen on the other two cells o22ai_1 reaches 1.09 of the bound, so every state keeps its own full fit.
     - report of `evenswitch share` (verdict line); unit tests study::share::tests::sharing_stands_only_when_every_held_out_cell_holds and a_later_state_of_another_shape_falls_back_to_its_own_fit
   * - DR-41
     - A fixed 1 ps largest step on the MIS sweeps costs 0.07 to 3.9 core-s a run, about 62 core minutes for the sweeps and replay.
     - medium
     - The MIS step follows the run's own edge by the rule of DR-17, and every zero-skew run of the sweep is checked at half its step in the product (largest move of k 0.0083). The cost of a run over the sweep's slews and loads is given under R2-3. Every zero-skew replay run is checked at half its step as well (largest move of k 0.0028).
     - sim test mis_k_step_sensitivity_at_one_sweep_point, the halving tables of the MIS and replay reports, and the CI time of a clean clone with the sweep (DR-74)
   * - DR-42
     - The validation lattice was the kit grid and its log midpoints, and insertion splits intervals at their log midpoint, so 120 to 134 of the 145 to 150 judged points of each arc edge were nodes of the written tables, where a table equals its model. A narrow error between two nodes could pass.
     - medium
     - The judged points are the log third points of every kit interval on both axes and along the grid's four outer lines, 192 on a 7 by 7 grid, with the three seeded draws and the fixed cases. Bisection never puts a node there. The report counts the judged points that are nodes and those on one index line. The third points alone would have left the outer lines unjudged, where nand3_2 C rise had its worst point.
     - unit tests checks::validate::tests::a_narrow_bump_between_nodes_fails_the_gate, judged_points_at_written_nodes_by_hand, model::points::tests::outer_thirds_lie_on_the_four_outer_lines
   * - DR-43
     - With ngspice's default charge tolerance inv_8 cell_fall at 53 ps and 1035 fF came out 0.71% short of a 0.2 ps deck at (ramp + window)/400 and 0.61% short in the weak-drive window at window/2000, which the earlier comparison against a 2 ps step did not show. A 5 ps step brought it within 0.04%.
     - medium
     - Every arc transient sets chgtol = 1e-16, which brought both decks within 0.04% at about 5% more time points.
     - report of `evenswitch steps`
   * - DR-44
     - The study's picks could take a value that is not a number: study::lesser let a NaN-scored first candidate win, f64::max in the worst-error folds dropped a NaN, and the residual's leave-one-out dropped one when it chose the scale.
     - medium
     - A NaN score fails the choice in either order, a NaN error counts as infinite in the study's worst figures, and a NaN leave-one-out error fails the fit.
     - unit tests study::tests::lesser_in_both_orders and the NaN cases beside it, model::residual::tests::lesser_both_orders and leave_one_out_of_a_plane_is_exact
   * - DR-45
     - `--cells sky130_fd_sc_hd__nand3_2` became sky130_fd_sc_hd__sky130_fd_sc_hd__nand3_2, and an unknown cell was reported only after the inv_1 runs.
     - low
     - A name is taken with or without the kit prefix, and a cell that the kit's netlist lacks is refused before any ngspice run.
     - unit tests kit::tests::a_cell_name_with_or_without_the_prefix, kit::cells::tests::unknown_cells_of_a_netlist and an_unknown_kit_cell_is_named, study::tests::an_unknown_cell_fails_before_any_run


Review of the fitted windows, the step rule and the third points
-----------------------------------------------------------------

The windows from s0 lines, the step cap of (ramp + window)/600 with chgtol = 1e-16, the rail check and the third-point validation were reviewed at tt on nor2_4 and mux2i_1 of the specification's cells and mux2i_2 of the study set. The s0 lines come from `evenswitch characterise --cells nor2_4` and `evenswitch characterise --cells mux2i_1`. The figures come from one-point decks written by hand for the review with the stimulus, window, options and measures of arc.sp, and from single-edge decks that start from the DC operating point as signoff's arcs decks do. These decks are not kept in the repository. The hand deck gave the product's own values to the printed digit (nor2_4 A cell_rise 37.958 ps at 10 ps and 0.5 fF, as cached by characterise, and mux2i_1 S fall_transition 31.688 ps at 1135.5 ps and 0.657 fF, as `evenswitch validate --cells mux2i_1` measured it). The weak-drive window settled every initial s0 run of nor2_4, mux2i_1 and mux2i_2, the closest being 12.1 mV from the rail at 68.7 fF on mux2i_1 against 18 mV allowed. At the heaviest grid load the kit's tables give no other cell of the list or the study set a longer one-pole settling time against that window than mux2i_1, and at the lightest load mux2i_2 S, which they put highest, settled in ngspice. The six cells' validation comes to 5,662 transients (29 arc states at 195 points and the fixed cases), about 7.1 million time points at the 1,261 a transient of the mux2i_1 run, and 8.4 to 12.3 core minutes at its 0.09 core-s and at the 0.13 core-s of inv_8 and nand3_2. That is within the 15 core minutes that evenswitch architecture (Budgets) gives validation, although its count of 4,300 transients assumed 148 points an arc state.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-46
     - The rail check watches the output alone, while the second edge of a run starts from the cell's state at the end of the first window. On nor2_4 A (B = 0) the pull-up node a_27_297# is still discharging through the B device when A falls, at 0.85 V after a 256 ps window against 0.65 V after 20 ns and 0.48 V at the DC operating point. At 282.3 ps and 0.5 fF, a kit grid point, the product's deck gives a rise_transition of 53.26 ps and a single edge from the DC state 50.13 ps, 6.2% or 1.25 times the bound, and the written table holds 53.47 ps (1.33 times). cell_rise from the product's deck is 2.4% to 4.3% low at the lightest load from 10 ps to 650.7 ps (37.96 against 39.65 ps at 10 ps, 0.85 of the bound). rise_transition is 1.03 to 1.17 times the bound at 282.3 ps and 1.41 fF and at the outer-line third point 213.7 ps and 0.5 fF. The validation runs use the same windows, so its gate cannot see the error, while signoff's arcs check starts each edge from the DC state at one grid point and one point between them a table. The weak-drive window gives 1.05 times at the same point, and the fitted window is shorter there (256 against 699 ps). inv_8 has no internal node, and the stack nodes of nand3_2 are pulled by devices that are fully on before its second edge, and the second edge of every arc state of both cells at 10 ps, 282.3 ps and 1.5 ns and at two loads stays within the step comparison's allowance of a single edge from the DC state.
     - high
     - Fixed. An arc deck holds two copies of the cell, one switched by a rising and one by a falling related pin, both at t1 and each with its own load, so each output edge starts from the DC operating point of its own starting level. The pincap deck charges two copies the same way. nor2_4 A now gives 50.13 ps at 282.3 ps and 0.5 fF, as the single-edge deck did, and its falling pin charge at 122.5 ps and 11.22 fF is 14.665 fC where the one-copy deck gave 14.573 fC. The fixed cases moved by 0.002% to 0.012%, the step comparison's worst fell to 0.45 of the allowance, and a transient carries about 880 time points against 1,690 before.
     - sim tests edges_of_the_written_cells_match_each_edge_alone, second_edge_of_nor2_4_a_from_dc and pin_charge_of_nor2_4_a_from_the_dc_state; unit test runs::decks::tests::each_input_edge_drives_its_own_copy; report of `evenswitch steps`
   * - DR-47
     - The step cap scales with the input ramp, but the output edge of mux2i_1 S with A0 = 1 and A1 = 0 (positive unate) is driven through the internal select inverter and stays sharp under a slow input. At 1.5 ns and 2.58 fF, a kit grid point, fall_transition is 47.305 ps at the cap of 5.50 ps against 46.857 ps at a 0.2 ps step, +0.96% or 4.77 times the allowed change, and a 0.1 ps step moved no measure by more than 0.01 of the allowance from the 0.2 ps deck. At 1.5 ns and 0.5 fF it is 3.77 times, and at the validation third point 1135.5 ps and 0.657 fF 3.30 times (31.688 against 31.424 ps), with rise_transition at 2.42 and 1.73 times. mux2i_2 S in the same state is 2.84 times at 1.5 ns and 0.5 fF. mux2i_1 S negative unate, mux2i_1 A0 (A1 = 0, S = 0) and mux2i_2 S negative unate stay within 0.39 at 1.5 ns and 0.5 fF. `evenswitch steps` chose the count of 600 on inv_8 and nand3_2 alone, whose edges follow their input.
     - medium
     - Fixed. The cap is now (ramp + window)/1200, and every arc run checks its sharper output edge against its own cap. A run whose edge spans fewer than 30 steps is run again with the least count of whole hundreds that puts 36 steps across that edge, and keeps only the second run's measures. The step comparison now holds every kit slew at the lightest and heaviest load of every arc state of the six cells, 469 points. At the count of 600 it found 12 points beyond the allowance, up to 3.21 times (mux2i_1 S), and besides mux2i_1 S these were falling delays of mux2i_1 A0 and A1, a21oi_1 B1 and o22ai_2 A2 at 1.5 ns and 0.5 fF and fall transitions of nor2_4 B and a21oi_1 B1 at their heaviest loads. With the fix the worst is 0.64 (mux2i_1 A0 cell_fall at 1.5 ns and 0.5 fF), at 1,460 time points a transient against 884, and 22 of the 469 product decks were run again (run 'evenswitch steps -j 3, tt, 2026-12-20, six cells'). A finer step of 1.04 ps stopped one mux2i_1 S deck with "Timestep too small" 1.3e-24 s short of its stop, while 17 counts of whole hundreds of the same deck ran to the end, so the count is whole hundreds. The cause was not found, and DR-63 shows that whole hundreds do not divide the transient from its start.
     - `evenswitch steps` on the six cells; sim test step_comparison_of_mux2i_1_s_at_a_slow_input; unit tests runs::decks::tests::edge_step_takes_the_sharper_edge_in_both_orders, edge_step_is_ramp_and_window_over_whole_hundreds, edge_step_needs_both_edges, restep_keeps_the_point_and_its_batch and only_arc_decks_follow_their_edge
   * - DR-48
     - The study of ten cells chose the column, farthest order and least 34 while src/model/flow.rs and the committed doc/study_tt.txt still held the light-column order and least 22, and the unit test that ties them passed, because it compared the code with the old file alone.
     - medium
     - The new report is committed with the constants, and the product check also requires the report's study and check cell lists to be those of the code.
     - unit tests study::tests::the_product_follows_the_committed_study and the_report_must_list_the_study_and_check_cells_of_the_code
   * - DR-49
     - The check cells were judged but decided nothing, so a rule that left one beyond the bound (nand4_1 A fall at 1.18 under the previous rule) would still have been written as chosen.
     - medium
     - A check cell beyond the bound under the chosen rule leaves the report without a chosen line, writes the reason on its verdict line and fails the command.
     - unit test study::tests::worst_place_in_both_orders (a check cell at 1.000001 and at 1.0)
   * - DR-50
     - When no study margin keeps every held-out cell within the bound, the margin with the least worst held-out cell was still written as a chosen line. With the predicted rules alone only margin 1.0 gives a rule, and its held-out o22ai_1 stands at 1.10.
     - medium
     - The same guard as DR-49: no chosen line, a verdict and a failed command.
     - unit tests study::tests::the_first_margin_that_holds_out_is_taken and worst_place_in_both_orders
   * - DR-51
     - The held-out table at each margin picks the margin and is then shown as its support, so it is no independent test of the margin.
     - low
     - The report adds a nested table in which each cell is judged by the margin and rule that the same procedure picks on the other nine. Without nand3_1 it stops at margin 1.0 with the leave-one-out rule from 22 transients, which leaves nand3_1 at 1.09 of the bound, and every other cell stays within 0.88. No fix in this release. The check cells, which take no part in any choice, stand within 0.94 and are the independent test.
     - nested held-out table of doc/study_tt.txt; unit test study::tests::nested_held_out_cells_keep_their_own_worst; row review:dr-51 in signoff/pending
   * - DR-52
     - The table judge at lattice points is nearly a model judge. Index insertion splits intervals at their log midpoints, which are lattice points, so 10,416 of the 12,960 judged table points under the chosen rule are nodes, and the table and model figures agree to two decimals on nearly every arc state. A probe near nor2_1 B found no miss between nodes (0.60 and 0.21 at the third points 92.7 ps and 161.8 ps).
     - low
     - None in the study. The judged points are those that the issue of the study names, the lattice points off the fit. The written tables' distance from their model between nodes is bounded by the table-model figure (at most 0.20 at share 0.1 on the study cells), and the validation of the product judges the third points, where no written table has a node.
     - Study and Index insertion in the reference manual
   * - DR-53
     - Rows review:dr-46 and test:second_edge_of_nor2_4_a_from_dc stayed in signoff/pending after the fix, and no check tied a test row to a test that still reports it.
     - low
     - The rows were removed, and a unit test requires every test row of signoff/pending to name a test in tests/ that calls listed_miss with that name.
     - unit test kit::pending::tests::every_test_row_names_a_listed_miss_of_the_tests
   * - DR-54
     - The reference manual and README described one copy switched twice, quoted the fixed cases, the step table, the core time and the study of the previous decks and study set, and still called DR-46 open.
     - low
     - The Decks, Refinement, Study, Shared side states, Index insertion, Core time and Fixed cases sections and the README were rewritten from runs at HEAD, and the figures of the previous decks that cannot be repeated are marked as such.
     - reference manual
   * - DR-55
     - The share report chose a candidate at exactly the bound that failed its own held-out check on two of three cells with no verdict, its header called the table judge a model judge, and its own fits used the rule that the study had dropped.
     - low
     - The report states its judge and gives a verdict line, and its own fits follow the product's rule. Sharing is not adopted (DR-40).
     - unit test study::share::tests::sharing_stands_only_when_every_held_out_cell_holds; report of `evenswitch share`
   * - DR-56
     - The pin-capacitance deck still switched one copy twice. nor2_4 A (B = 0) at 122.5 ps and 11.22 fF drew 14.573 fC on its falling edge after the rising one, against 14.665 fC from the DC state, −0.63%.
     - low
     - The pincap deck holds two copies as the arc deck does, each charged by its own source from the DC state.
     - sim test pin_charge_of_nor2_4_a_from_the_dc_state
   * - DR-57
     - The weak-drive window does not settle every hd cell. nor3_1 C (A = 0, B = 0) at s0 and 52.2 fF stood at 1.7044 V at the end of it, 96 mV short of the rail, and the study run failed by name. nor3_1 is in neither the cell list nor the study set.
     - low
     - None in this release. nor3_1 was replaced by nor2_8 among the check cells. A cell whose s0 runs do not settle fails by name before any fit, and the weak-drive window must grow before such a cell is written.
     - runs::tests::an_output_off_its_rail_fails_just_past_the_tolerance; Decks in the reference manual
   * - DR-58
     - The first CI run of the mapping check hung in cargo test. Under env -i TERM is unset, and yosys-abc 0.69 then waited on its pipe to Yosys for good, while the same test passed in 0.6 s with TERM=xterm. TERM=dumb hung as well.
     - high
     - Every tool that the map command runs gets TERM=xterm.
     - integration test six_cells_map_and_time_without_warnings, which removes TERM first; CI runs under env -i
   * - DR-59
     - At the count of 1200 the sim test step_comparison_at_a_fixed_case failed in CI, since it required the 0.2 ps reference deck of nand3_2 A at 528.1 ps and 32.33 fF to take ten times the time points of the product's deck, and the ratio was 9.18 (11,418 against 1,244). Its measures agreed to 0.032 of the allowance. `.ci/run` stops at the first failing test, so nothing after it ran.
     - high
     - The test now requires three times the time points. Every sim test is run when a deck constant changes.
     - sim test step_comparison_at_a_fixed_case; the CI run in the closing note
   * - DR-60
     - nor2_4 B rise is left out of its library, so OpenSTA has no B to Y rise arc. In the mapped synth/decode_select.v the path address[1] falling, nor2_4 A, inv_8 and nor2_4 B to decoded[0] rising measured 212.3 ps in ngspice, while OpenSTA reported 185.5 ps through another path and printed no warning.
     - medium
     - The map report names every arc edge listed in signoff/pending with the count of instances that OpenSTA times without it, and Mapping and Results say that such paths are not timed. nor2_4 stays among the cells offered to ABC, because without a 2-input NOR ABC stopped with "Could not match both phases of AIG node". nor2_4 B rise is now written (DR-65), so the report names no arc edge on the six cells.
     - integration test instances_of_a_cell_with_a_listed_arc_edge_are_named; unit test the_report_counts_every_library_cell
   * - DR-61
     - The map check passed with no instance of a21oi_1 or o22ai_2, so CI never mapped with those two libraries, and it gave the same netlist with the a21oi_1 library removed.
     - medium
     - synth/decode_select.v has an AOI21 and an OAI22 output on inputs of their own, and ABC now chooses one a21oi_1 and one o22ai_2 on the six libraries. A count of zero is reported and does not fail, because ABC's choice follows the table values, and with the made-up tables of the integration tests it takes no nor2_4 or mux2i_1 for a correct mapping.
     - the map run in Results and in CI
   * - DR-62
     - A cell whose every arc edge misses has no library and stands in signoff/pending as late:liberty:CELL/tt/present, and the map check then failed with "no late library" on a correct build.
     - low
     - A cell without a library whose row stands in signoff/pending is reported as not mapped, and the design is mapped with the others. Without the row the check still fails.
     - unit tests checks::map::tests::each_named_cell_needs_its_own_library and the_report_counts_every_library_cell
   * - DR-63
     - The finer step is (ramp + window)/N, and the transient runs to t1 + ramp + window, so the step does not divide the transient. Three mux2i_1 S validation points gave stop over step of 3253.02, 3150.77 and 2946.12. A scan of 1,028 finer decks of mux2i_1 S, 356 of them at counts that are not whole hundreds, ran every one to its stop, so the reason once given for whole hundreds was wrong and the one recorded "Timestep too small" is not explained.
     - low
     - The comment, the manual and DR-47 now say that the count is whole hundreds, as the first count is 1200, and that the cause of the one failure was not found. A run that hits it still fails by name, with no retry.
     - unit test runs::decks::tests::edge_step_is_ramp_and_window_over_whole_hundreds; Decks in the reference manual
   * - DR-64
     - The manual gave the g-swap fault's item as the grid point of B1 fall delay at +7.8%, while signoff/late.toml names the point between grid points, caught at +26.1%, and DR-47 named a unit test that no longer existed.
     - low
     - Both corrected.
     - signoff's faults check in CI
   * - DR-65
     - nor2_4 B rise_transition at 92.7 ps and 0.5 fF was written at 33.19 ps against 35.73 ps in ngspice, 1.27 times the bound, and the arc edge was left out (DR-60). Through a series pull-up the light-load rising transition stays near 24.5 ps up to a 40 ps input and climbs between the kit slews of 53.1 and 122.5 ps, where the column, farthest order takes no probe and the base has no term for the bend.
     - high
     - Refinement after a validation miss (DR-66) takes three probes beside the miss at 80.7 ps and 0.5 fF, 122.5 ps and 0.5 fF and 80.7 ps and 0.84 fF, and nor2_4 B rise is written at 0.54 of the bound (model 0.50) after 37 transients. A fixed probe rule was tried as well: the lightest column's midpoints from the third slew up, then the farthest point. It brought nor2_4 B rise to 0.48, but on the study its stop rule came out at least 28 in rounds of 4, which left nand3_1 at 1.07 of the bound when held out, so no study margin held and the order was not adopted.
     - sim test nor2_4_b_rise_at_the_light_load_bend; the validation run in Results of the reference manual
   * - DR-66
     - R4-3. A state whose model misses at validation was left out at once, and a product run on six hd cells outside every set failed its gate on three side-state models (1.20, 1.08 and 1.08). Refinement that dropped the points that missed, or a fixed case that missed, would judge the state only where it already passed, and refinement after the tables were written would leave the library on the older model.
     - high
     - Characterise judges every state at its arc's validation points before anything is written. A state that misses gets three probes a round at lattice candidates beside its worst miss, never at a judged point or a fixed case, and one seeded point is added in each kit interval that missed and kept for every later round. Every point that no fit took stays judged. Only a state that still misses at the cap of 49 transients keeps its miss, and its arc edge must stand in signoff/pending with its error. The seeded points are kept in the model files, so validate judges the written tables at the same points.
     - unit tests model::refine::tests (a miss refined beside itself, a fixed case kept, seeded points kept, a state at the cap, a garbled run), checks::validate::tests::the_gate_names_the_worse_of_two_missing_states_in_either_order, and the rounds per state in the validation report
   * - DR-67
     - R4-6. A clean clone took 2,824 s on two cores of a loaded machine at 795623f. tests/faults.rs built a second patched copy of the project inside cargo test to repeat what signoff's faults check does with tests/faults/tau-ns.patch (344 s of that run), and the tau_ns fault's build characterised the six cells although the tau check reads only inv_1's runs (374 s).
     - medium
     - tests/faults.rs is removed, and the tau_ns build characterises inv_8 alone. The tau check keeps its unit tests and its sim test. The MIS cost a run was measured with the sweep (R2-3).
     - the CI time of a clean clone on two cores in the closing note
   * - DR-68
     - decks.rs and runs.rs imported each other, and validate.rs imported study.rs, which imported insertion.rs, which imported validate.rs, so no stage could be built or tested without the ones above it, and MIS and the path stage had no place below the checks.
     - low
     - src/ holds a folder a stage (kit, runs, model, tables, checks, study), each importing only its own and earlier stages, and no product stage imports the study folder. The libraries, model files and reports of one run were byte-identical before and after the move.
     - integration test tests/stages.rs
   * - DR-69
     - Characterise computed the validation points from the kit grid as read, and validate from the grid as the model file gives it back in ps and fF. The loads of 2,288 of the 5,660 points of the six cells differed in their last digit, so their decks and cache keys differed and validate would have run them a second time.
     - low
     - Characterise takes the grid as the model file gives it back. A seeded point is kept to 1e-4 ps and 1e-6 fF, because a point written in ps and fF and read back can differ in its last digit as well, and validate of six cells outside every set ran six seeded points a second time before this.
     - unit test model::points::probe_tests::a_stored_point_reads_back_exactly; the run in Results of the reference manual, whose validate step ran no ngspice
   * - DR-70
     - With nor2_4 B rise written, ABC mapped synth/decode_select.v to 7 inv_8, 4 nand3_2, 2 a21oi_1, 1 nor2_4 and 1 o22ai_2, with no mux2i_1, so CI no longer mapped with every library (DR-61). With the multiplexer's output inverted it took mux2i_1 but then no nor2_4.
     - medium
     - The design's multiplexer output is inverted and a NOR2 has inputs of its own, and ABC chooses all six cells again.
     - the map run in Results and in CI

MIS sweep
---------

R4-2 and R4-5 of the fourth round of the plan's review (Design review of the architecture, Fourth round) were built in part with the MIS sweep.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-71
     - R4-2. k = d_MIS / d_single, so k taken from two separate fits carries the single-input model's error times k. For nand3_2 B with C at zero skew, series fall at 1.5 ns and 0.707 fF (d_single 18.75 ps, d_MIS 136.97 ps, k 7.31), a late-model error of 0.5 ps, a quarter of its bound, moves k by 0.19. At 282.3 ps and 4.02 fF (k 1.345) both fits at half their bound move k by 0.060, and a parallel rise at 10 ps and 0.707 fF (k 0.649) by 0.053, so every class would miss 0.05.
     - high
     - mis.sp runs the pair and each of its inputs alone as three copies of the cell in one transient, so every skew has a d_single from the same run and step as its d_MIS, and the sweep takes each shift and k from those paired values. k is given where d_single is positive and at least the floor of its class, measured from the zero-skew runs at half their step (DR-75). The zero-skew arcs fit d_MIS and d_single as two models on the same points. Their probes and refinement are driven by the worst of the delay and transition errors of both copies and the error in k (DR-20), and the replay takes k at each point from the run's own d_single in the same deck. The replay's worst k error is 0.020 for nor2_4 series rise and 0.049 for nand3_2 parallel rise. nand3_2 series fall (0.117) and nor2_4 parallel fall (0.087) miss and are listed.
     - unit tests mis::deck::tests::copies_hold_the_other_input and the_reader_takes_each_input_in_its_place, mis::zero::tests::the_paired_slots_hold_one_copy_each and k_error_is_held_to_its_bound_where_k_is_defined; sim test mis_skew_sign_on_nand3_2_a_with_b, whose k comes from one run; replay test k_at_a_replay_point_comes_from_the_paired_run_of_its_own_input and the replay's k per class in CI; rows mis:tt/nand3_2/series_fall and mis:tt/nor2_4/parallel_fall in signoff/pending
   * - DR-72
     - R4-5. mux2i_1 A0 falling with S rising (A1 = 0) at 282.3 ps and 0.5 fF gives 123.9 ps for A0 alone, 103.4 ps at zero skew, 190.7 ps with S 101 ps after A0, 135.1 ps with S 203 ps after (transition doubled to 223.5 ps) and 123.9 ps again at 406 ps. Either input alone raises Y, so the arc applies for σ ≥ 0, while the device graph calls the pair series and would select σ ≤ 0, where the delay from A0 is d_S + σ and reaches −216 ps. A bump set by the zero-skew shift has the wrong shape, and the max over skews for setup would be 67 ps short.
     - high
     - The half of the skew axis of every swept pair is derived again from the truth table (σ ≥ 0 where either input alone switches the output, σ ≤ 0 where both are needed), and a pair of which one input alone switches the output and the other does not is an error. Delay and transition shifts are kept over measured skews, a skew is added where neighbouring shifts differ by more than the bound unless an added skew has shown the interval to be straight (DR-73), and the selectors read only the applying half. mux2i_1 is not swept yet, and its pairs have no class of their own.
     - unit tests mis::tests::the_half_window_comes_from_the_truth_table_in_both_senses, a_pair_that_does_not_switch_or_acts_alone_fails, a_skew_is_added_where_neighbouring_shifts_differ_past_the_bound and mis::select::tests::only_the_applying_half_is_read; the sweep and replay of mux2i_1 are not built yet, rows spec:mis/sweep-aoi-oai-mux and review:r2-6 in signoff/pending; the open intervals and tails of the shift tables stand as the listed miss review:mis/added-skews

Review of the built MIS sweep
-----------------------------

A review of the built MIS sweep and its report raised DR-73 to DR-77.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-73
     - The added-skew rule split intervals where the shift is already a straight line. For nand3_2 A with B, parallel rise at 10 ps and 260 fF, the delay shift falls by 29 to 31 ps every 0.0625 units from −483.3 ps at zero skew to 0 at 1 unit, each step past the 24.8 ps bound, so the line filled to 17 skews with 12 open intervals. Over both cells 943 of the 1,040 added skews lay within half the bound of the straight line between their neighbours.
     - medium
     - An interval whose added skew lies within the bound of the straight line between its two neighbours is closed, and its halves are not split again. Open intervals are those still past the bound and not closed. The line above now holds 9 skews, and 2 of 144 lines keep open intervals. Runs fell from 1,891 to 1,304 and core time from 882.9 to 672.1 core-s. The first figures are from the sweep of c882fab and cannot be repeated at HEAD, and the second are from run 'evenswitch mis --cells nand3_2,nor2_4 -j 6 --build build-mis24, tt, 2026-12-21'.
     - unit test mis::tests::a_straight_interval_is_not_split_again and the sweep run in CI
   * - DR-74
     - The CI time with the sweep was not measured, and the plan's budget of about 450 core-s for the sweeps of all six cells (architecture, Budgets) does not hold, since the sweeps of nand3_2 and nor2_4 alone take 672.1 core-s.
     - medium
     - The CI time was measured on a clean clone on two cores. At 1a76aea CI took 2,178 s (36.3 minutes), of which the sweep's ngspice was 485.8 core-s and signoff's faults check 299 s (reference manual, Core time). The pairs of a21oi_1, o22ai_2 and mux2i_1 are not swept yet and are not in that figure.
     - the CI time of a clean clone on two cores in the closing note
   * - DR-75
     - The floor of 40 ps for k was derived and not measured, and k resolved well below it. At nand3_2 B with C, series fall at 1.5 ns and 0.5 fF, d_single is 12.6 ps and k = 10.35 moved by 0.0056 at half the step, and with C related d_single is 14.5 ps and k = 8.99 moved by 0.0083. The reason also left out the 5% branch of the delay bound. At nand3_2 B with C at 122.5 ps and 0.5 fF, d_single is 48.0 ps and k 1.357, and 5% of d_MIS is 3.26 ps, which moves k by 0.068.
     - medium
     - The floor of each class is measured as the least positive zero-skew d_single from which up every zero-skew run of the class moved k by less than 0.01 when run again at half its largest step (mis::floors). The sweep measured 27.3 ps for series rise, 12.6 ps for series fall, 19.8 ps for parallel rise and 10.1 ps for parallel fall, and the report prints the plan's 40 ps beside them as its first figure. k is therefore given at DR-17's point (9.36 and 10.35 with B related), and the zero-skew fits hold k to 0.05 wherever d_single reaches the floor (DR-71). Just above the floor k is out of reach of the model (DR-79). The sweep command fails only when a class has no k at all.
     - unit tests mis::tests::the_floor_is_the_least_d_single_from_which_up_k_held_at_half_the_step and mis::zero::tests::k_error_is_held_to_its_bound_where_k_is_defined, and the floor table of the MIS report; row mis:tt/nand3_2/series_fall in signoff/pending
   * - DR-76
     - On light series stacks the shift has not died away at −2 units, the farthest skew. For nand3_2 C with A, series fall at 1.5 ns and 0.5 fF, charge left on the internal node of the stack keeps d_MIS at 8.7 ps against 14.5 ps alone at −2 units (2.94 times the bound), and a review run at −16 units measured 10.6 ps.
     - low
     - The report counts per class the lines whose shift at the farthest skew is still past the bound, 1 in series rise (worst 1.09) and 4 in series fall (worst 2.94), and they are listed with the open intervals. The factor table ends at 1 unit of d_single + s, well inside the 2 units the sweep measures, and neither it nor the replay reads a skew beyond. Only the parallel shape reads a line past its last measured skew, where it holds that last shift.
     - unit test mis::tests::the_tail_is_the_farthest_skew_on_either_side, the tail column of the MIS report and the listed miss review:mis/added-skews in signoff/pending
   * - DR-77
     - A zero skew stored as −0 printed "skew=-0.0000ps" into a deck title, so an identical deck got another cache key, and a replay deck built from it would pass the replay's guard against sweep keys.
     - low
     - A zero skew reached as −0 renders the same deck as 0, and a sample at zero skew is stored without a sign.
     - unit test mis::deck::tests::zero_skew_has_no_sign

Zero-skew arcs, factor table and replay
---------------------------------------

The zero-skew arcs, the factor table and their replay were built for nand3_2 and nor2_4, and the figures of the rows changed by this work come from run 'evenswitch mis --cells nand3_2,nor2_4 -j 6 --build build-z25, tt, 2026-12-21'. The work completed DR-20 and R4-2 (DR-71) and built R4-4 of the fourth round of the plan's review (Design review of the architecture, Fourth round) as DR-86. The skew_sign fault is now caught by the replay of the committed table tests/cases/mis/nor2_4.factors.toml, whose patched copy misses series rise with a k error of 6.437 at 1500 ps, 0.707 fF and 1 unit.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-86
     - R4-4. 1.5 ns and 0.5 fF is a training point of every zero-skew arc, where the exact residual returns the measured value, and at 0.5 fF the sweep already runs 0.5 and 1 units of d_single + s there. The replay decks at that point would equal the sweep decks, and the cache would return the sweep's and the fit's own values, so the points of DR-17 (k 10.16) and DR-3 (negative delays) would pass by construction.
     - high
     - That replay point is 1500 ps and 0.707 fF, and the replay also runs 0.375 and 0.75 units of d_single + s. The replay points are kept out of the zero-skew probe candidates. check_points fails a replay point that is a fit, probe or sweep point, and check_keys fails a replay deck whose cache key is a key of the fit, probe or sweep decks (DR-84).
     - replay tests replay_points_stay_off_every_fit_probe_and_sweep_point and a_replay_deck_with_a_taken_key_fails_by_its_title

Review of the built zero-skew arcs, factor table and replay
-----------------------------------------------------------

A review of the built zero-skew arcs, factor table and replay raised DR-78 to DR-85, and replay cases between the sweep's lines later raised DR-87. The failing cases give the review's own figures, and the figures after the fixes come from run 'evenswitch mis --cells nand3_2,nor2_4 -j 6 --build build-z25, tt, 2026-12-21'.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR-78
     - The factor table was on the bare kit grid, and every replay slew was a grid slew. At 987.985 ps and 0.5 fF, a fit point where the model is exact, the table's interpolation gave k = −4.230 against −3.491 in ngspice for nor2_4 A with B, parallel fall (14.8 times the bound), and 2.896 against 2.769 for nand3_2 B with A, series fall. The series fall miss then listed came from the table's load interpolation (d_single 18.204 against 18.512 ps at 1500 ps and 0.707 fF), not from the zero-skew model.
     - high
     - Each factor has its own grid, the kit grid with log midpoints inserted wherever straight-line interpolation leaves d_MIS, the MIS transition or k off by more than half of its bound (INSERTION_SHARE 0.5), up to 48 points an axis. The replay gained a fourth point at 859.6 ps and 0.6 fF, between grid slews.
     - unit tests mis::table::tests::insertion_splits_where_the_figures_bend_and_stops_at_its_cap and interpolation_departs_just_past_each_share_of_a_bound, and the replay run in CI
   * - DR-79
     - The floor of k rests on the step alone, so just above it k is out of reach of any model. nand3_2 A with B, series fall at 1135.5 ps and 0.5 fF, has d_single 14.28 ps against a floor of 12.61 ps and k about 8, and a d_single error of 0.51 ps, a quarter of its bound, gives a k error of 0.216.
     - medium
     - None. The specification holds k to 0.05 wherever d_single is positive and resolvable by the measurement, and the floor is the measurement's resolution. Raising the floor to the model's reach would widen the bound until the class passes. nand3_2 series fall stays listed.
     - the replay run in CI; row mis:tt/nand3_2/series_fall in signoff/pending
   * - DR-80
     - The zero-skew arcs are judged only at the grid's outer third points and three off-grid draws, which understates their misses. At 1211 ps and 0.6 fF nand3_2 A with B reaches 7.78 times its bound, B with A 1.70 and nor2_4 A with B 1.77, against 4.31, 1.15 and 1.01 listed. The interior third points of the arcs that pass were within their bound (0.45 to 0.80).
     - medium
     - Not fixed in this release, to hold the CI time. The judged points and these figures stand as a listed miss.
     - row review:mis/zero-judged in signoff/pending
   * - DR-81
     - The table's k field was never judged. Interpolated at nand3_2 B with C, 1500 ps and 0.707 fF, it gave 8.96 against 7.39 measured.
     - medium
     - The replay judges both readings of k, the ratio of interpolated delays and the interpolated k field where its points define it, and index insertion holds both.
     - unit test mis::table::tests::interpolation_departs_just_past_each_share_of_a_bound and the replay run in CI
   * - DR-82
     - table_skews checked only the delay and transition shifts. On nand3_2 B with C at 1500 ps and 0.5 fF, a shift 0.42 of the delay bound off at −0.031 units was a k error of 0.18.
     - medium
     - table_skews also adds a sweep skew where a line's straight lines through the table skews leave its k off by more than 0.05.
     - unit test mis::table::tests::a_table_gains_the_sweep_skew_where_the_bound_needs_it, with a shift 1.5 ps off that holds the delay bound and is added where a floor of 20 ps defines k (0.075 off) and not at 0.9 ps (0.045), and the replay run in CI
   * - DR-83
     - On four factors every replay skew was a table skew, since their tables held knots at 0.375 and 0.75 units, so interpolation in skew was not replayed there.
     - low
     - Where a table holds 0.375 or 0.75 units, the replay also runs the midpoint below it (replay_skews).
     - replay test replay_skews_fall_between_the_table_skews_where_the_table_gained_theirs
   * - DR-84
     - The keys file that the replay's cache-key guard reads held only the fit's session (908 keys) and not the sweep decks. The replay point at 0.707 fF lies 0.1% from a judged outer third point (0.7077 fF).
     - low
     - Fixed for the keys. The sweep, the fits and the replay share one session, which wrote 2,212 keys on build-z25. The 0.707 fF point is the one the plan names (R4-4) and is kept, and its closeness stands in the listed miss review:mis/zero-judged.
     - replay test a_replay_deck_with_a_taken_key_fails_by_its_title and the keys file build/model/tt/mis/keys of the replay run; row review:mis/zero-judged in signoff/pending
   * - DR-85
     - The MIS stage took 11 min 38 s on two cores from an empty cache, 787.3 core-s for 1,304 sweep runs and 489.6 core-s for 1,121 zero-skew and replay runs in 183 processes. That puts CI at an estimated 39 minutes on an idle machine, and at 49 minutes idle and 63 loaded once the three other cells are swept.
     - medium
     - None in this release. Clean clones on two cores took 2,780 s at 4bfa588 with other work on the machine and 2,679 s at b751be7 without, 21 s inside the plan's 45 minutes, where the same characterisation took 1,884.3 core-s against 1,571.9 at 4897de1 (reference manual, Core time). The estimate for six cells stands until a21oi_1, o22ai_2 and mux2i_1 are swept, which is not built yet, and it would pass the plan's 45 minutes.
     - the CI runs of clean clones at 4bfa588 and b751be7 (reference manual, Core time); row spec:mis/sweep-aoi-oai-mux in signoff/pending
   * - DR-87
     - nor2_4 series rise, B with A, 122.47 ps, 3.978 fF, −0.125 units: 52.46 ps MIS transition in the table, 48.47 ps measured.
     - high
     - Series shifts carry the fit's zero-skew bend between lines, in the lines' kept share (48.40 ps after).
     - replay cases; sim test mis_replay_of_the_committed_nor2_4_table
