Design review findings
======================

This document holds the findings of each round of the design review of the plan and the cases of the second review, with the fix that the project carries and the test or run that covers each. Where the part is not built yet, the entry names the part and the row of ``signoff/pending`` that holds it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - A deck reading ``cornerMOSlv.lib`` is rejected, because the kit declares ``pspnqs103va`` models and only ``psp103.osdi`` was loaded.
     - ``psp103_nqs.osdi`` is copied into every run folder and loaded with ``pre_osdi``. The model rule checks against the files that the deck itself loads.
     - ``tests/test_preflight.py``: ``accepted.sp`` reads ``cornerMOSlv.lib`` and runs an operating point in ngspice.
   * - 2
     - high
     - CI on 2 cores needs 80 to 130 minutes for one edge per transient and full held-out sets.
     - One transient measures every edge of every output at a grid point (the plan had one output per transient). Windows are sized per grid point. The fault builds rewrite from stored tables or measure one cell again.
     - ``doc/budget.md``, with counted transients and the measured time of ```.ci/run```.
   * - 3
     - high
     - ``sg13g2_sdfbbp_1`` needs 80 transients a grid point if the side state is searched at every point.
     - The side states are searched once per cell at the grid corners; the states slowest at any corner are measured at every point.
     - The probe of ``sg13g2_dfrbp_1`` (16 transients). The probe of ``sg13g2_sdfbbp_1`` runs 16 side states at the four grid corners (64 transients), and each timing transient then holds only the states that are slowest at some corner.
   * - 4
     - high
     - A scaled entry between grid points carries the scale error plus the interpolation error, over 5 %.
     - The grid of a table that feeds a scaled corner must interpolate within the bound less the scale error of that arc.
     - The grids are refined to the full bound. The gate of ``usher correlate --corner ro_mid_ss`` judges every written table at its unseen points on the halfway die, where both errors add, and CI fails on a miss. In the run of ``make``, ``signoff run signoff/usher.toml`` and ``make report`` at commit 4a5f6ae, on a copy of the clean-clone build of ``.ci/run`` at commit 682c8c4, whose library sources are those of 4a5f6ae, so make ran only the unseen points again (its report is ``doc/correlation/report.md``) no point missed at ``ro_mid_ss``, and the worst used 0.87 of the bound, so no point was added for the scale. The per-point budget is not built, and a miss at a scaled corner would need it.
   * - 5
     - high
     - ``sg13g2_inv_1`` at ``ro_ss`` is unscaled or missing, and the scaled library keeps ``typ`` leakage.
     - The scale applies to every cell, and the scaled library carries leakage interpolated geometrically between ``typ`` and the calibration corner.
     - ``sg13g2_inv_1`` is scaled to ``ro_ss`` and ``ro_mid_ss`` in CI and judged there by signoff's ``arcs``. ``tests/test_scale.py::test_one_scaled_entry_and_leakage_against_a_hand_calculation``.
   * - 6
     - high
     - A falling Q can never be measured, because the cell's only asynchronous input clears it.
     - Each transient stores the value opposite to the measured edge: it clears, clocks in 0, then clocks in 1 and 0.
     - The CLK to Q fall tables; signoff's ``arcs`` item ``sg13g2_dfrbp_1/typ/delay/CLK-Q/fall``.
   * - 7
     - high
     - The flipped-sense fault on ``sg13g2_dllr_1`` is stopped by the sense guard and never reaches signoff.
     - The fault is planted after the guard; the guard has its own test.
     - ``tests/test_write.py::test_guard_stops_a_flipped_sense`` and ``test_guard_on_latch_arcs``. ``tests/faults/dllr_reset_sense.patch`` is planted after the guard and caught on ``liberty:sg13g2_dllr_1/typ/senses``.
   * - 8
     - high
     - Leaving out only a missed launching arc leaves the cell's paths unconstrained in OpenSTA.
     - A cell whose measurement fails on any arc or point gets no tables, so no cell file is written and ``make`` stops.
     - ``tests/test_measure.py::test_stuck_output_stops_the_cell``. The timed-path check is not built (``plan:timed:paths``).
   * - 9
     - medium
     - ``--period 7.13ns``, ``0ps`` or ``-713ps`` scale every table by a wrong factor.
     - The period must carry a unit and be finite and positive, and the die must lie at most 1.1 of the way to mos_ss or mos_ff.
     - ``tests/test_scale.py::test_unusable_periods``, ``test_range_ends`` and ``test_period_off_by_a_thousand_is_refused``.
   * - 10
     - medium
     - Leakage from ``op`` in a storing state may settle in either state.
     - Each state is set by the timing sequence, every node's level at its end seeds a ``.nodeset`` for the operating point, and Q and Q_N must match the state's ``when``.
     - ``tests/test_measure.py`` (plain resistors against V²/R, the 10 % rail limit on both sides); signoff's ``arcs`` leakage items of ``sg13g2_dfrbp_1``.
   * - 11
     - medium
     - The timed-path design holds ``sg13g2_slgcp_1``, which CI did not build.
     - ``sg13g2_slgcp_1`` joins the CI sample.
     - ``sg13g2_slgcp_1`` is in the CI sample. The timed-path check is not built (``plan:timed:paths``).
   * - 12
     - medium
     - ``ro_sf`` and ``ro_fs`` miss by up to 31 % and could never leave the pending list.
     - The skewed corners are a study in the correlation report, with no library.
     - The report of the CI sample is built (``usher correlate --report``), and the study of the dies off the ring axis belongs to the full build, which is not built (``plan:correlation-full:study``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 56

   * - #
     - Case
     - State
     - Entry
   * - 1
     - The simulated ring has no wiring, so a typical die reads as slow.
     - fixed
     - ``usher ring --wire`` gives the reference ring the die ring's wire capacitance a stage, and ``usher scale`` refuses rings of unequal wiring. ``tests/test_scale.py::test_wired_reference_gives_a_factor_of_one`` gets a factor of 1 within 0.1 % against a wired reference, and more than 1.05 against a bare one.
   * - 2
     - Scaling a delay by k at the same input transition over-scales arcs dominated by a slow input.
     - fixed
     - The plain scale missed the bound on every arc kind at mos_ss or mos_ff (``sg13g2_inv_1`` A to Y rise -28.0 % at mos_ss), and the scale now moves each entry by its own sensitivity, measured at ``cal_ss``. At the halfway dies the sensitivity scale stayed within 1.6 % on every delay and transition of the four cells (``python scripts/scale_figures.py``, commit 24a8ee1; the figures are in ``doc/method.md``).
   * - 3
     - The held-out gate judges the midpoints that the grid was refined on.
     - fixed
     - ``usher grid`` refines on the midpoints, and the gate judges the point a third of the way, geometrically, across every cell of the grid, the last intervals included (``usher_tables/correlate.py``). ``tests/test_correlate.py::test_unseen_set_of_a_three_by_four_grid_against_a_hand_calculation`` holds the set against a hand calculation and checks that no point is a grid point or a midpoint, and ``test_grid_never_reads_the_unseen_set`` checks that ``usher grid`` does not use it.
   * - 4
     - The ns-for-ps fault is stopped by the range check, so it never tests ``arcs`` at ``ro_ss``.
     - fixed
     - ``tests/faults/scale_ns_for_ps.patch`` is planted after the range check, where the position along the ring axis is applied, and is caught on ``arcs:sg13g2_inv_1/ro_mid_ss/delay/A-Y/rise``. ``tests/test_scale.py::test_period_off_by_a_thousand_is_refused`` holds the range check.
   * - 5
     - No check compares leakage or pin capacitance with an independent value.
     - fixed
     - ``tests/test_measure.py`` compares the written capacitance in pF with a plain 2 fF capacitor, and the written leakage in pW with V²/R of plain resistors, within 0.5 %. signoff's ``arcs`` check also simulates both again, within a factor of 1.35.

Findings of the second design round
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - high
     - Twelve cell corners, direct runs on the halfway die and the netlist fault at two corners do not fit CI on 2 cores.
     - The CI sample is four cells at ``typ`` (``cal_ss`` is not built yet). The netlist fault measures ``sg13g2_dfrbp_1`` alone again (``make remeasure REMEASURE=sg13g2_dfrbp_1``).
     - ``doc/budget.md``, with the measured ```.ci/run``` on 2 cores. CI builds ``typ`` and ``cal_ss`` of the four cells, the rings at mos_tt, mos_ss and the halfway die, and the scaled corners ``ro_ss`` and ``ro_mid_ss``.
   * - 14
     - high
     - The transition table holds the largest transition over the side states, while the method document named the slowest state's own transition.
     - The method document states the rule, with the example at 0.6408 ns and 1 fF.
     - ``python scripts/method_figures.py transition-rule``. The gate compares the transition tables with the largest transition over the same side states at every unseen point, and the report compares them with the slowest state's own transition too (``tests/test_correlate.py::test_slowest_state_transition_is_that_of_the_largest_delay_in_both_orders``). In the run of ``make``, ``signoff run signoff/usher.toml`` and ``make report`` at commit 4a5f6ae, on a copy of the clean-clone build of ``.ci/run`` at commit 682c8c4, whose library sources are those of 4a5f6ae, so make ran only the unseen points again (its report is ``doc/correlation/report.md``) the slowest state's own transition differed from the largest at 90 of the 1068 transition points at ``typ``, and the tables missed the bound against it at 18 of them (worst +37.9 %).
   * - 15
     - medium
     - An error shared by all ring runs cancels in ``k`` and ``a``.
     - The simulated period at mos_tt is compared with the inverter's ``typ`` table.
     - ``usher ring --check`` in the build (-3.1 % at commit a2e39cb) and ``tests/test_scale.py::test_ring_check_limit``, with cases just inside and just past 15 % on both sides.
   * - 16
     - medium
     - A grid budget in percent never converges where the 2 ps floor governs.
     - The budget is per point in picoseconds.
     - Not built. signoff's arcs at ``ro_mid_ss`` passed on the grids refined to the full bound, so no cell needed it yet.
   * - 17
     - medium
     - One cell missing at ``cal_ss`` stopped the scale for every cell.
     - Only unequal grids stop the scale, and a missing cell is listed.
     - ``tests/test_scale.py::test_missing_cell_is_left_out_and_listed`` and ``test_unequal_grids_stop_the_scale``.
   * - 18
     - low
     - The lower end of the range of ``a`` is unreachable, and the extrapolation up to 1.1 is not checked.
     - The range is ``a <= 1.1``, stated in picoseconds.
     - ``tests/test_scale.py::test_range_ends``. The full build's check of a die 1.1 of the way to mos_ss is not built (``plan:correlation-full:study``).

Findings of the third design round
----------------------------------

The third round covered the unseen set, the correlation report, the timed paths with the Yosys mapping and the method of the constraint tables. The reviewer found the unseen set and its budget sound. The unseen runs share the characterisation deck, so ``usher correlate`` alone passes the planted netlist fault, which signoff's ``arcs`` catches (``tests/faults/dfrbp_master_length.patch``). The second deck of ``tests/test_second.py::test_unseen_clk_to_q_against_its_own_deck`` holds the direct run itself against a deck written apart from the deck writer.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 19
     - high
     - ``synth`` folds the inversions and ``dfflibmap`` takes an odd one from Q_N, so no ``sg13g2_inv_1`` appears, and ``abc -liberty`` refuses a library with one combinational cell class.
     - Each inversion stage is a ``keep_hierarchy`` module, ``$_NOT_`` is mapped onto ``sg13g2_inv_1`` with a techmap file, and the design is flattened.
     - Not built (``plan:yosys:mapping``).
   * - 20
     - high
     - OpenSTA's ideal clock leaves out the clock gate's delay and the clock port's transition, so a correct library fails the 10 % path gate by 30 to 65 %.
     - The path script sets ``set_propagated_clock``.
     - Not built (``plan:timed:paths``).
   * - 21
     - high
     - The setup criterion taken from the related edge has no meaning for the transparent latch, whose output follows D while GATE_N is low.
     - For the latch the push-out is measured from the constrained edge, and Q must keep the new value after the closing edge.
     - Next release (``plan:next-release:constraints``).
   * - 22
     - high
     - Bisection to 1 ps takes 3328 transients a corner for the sample's constraints, and CI comes to about 64.5 minutes.
     - A secant search from the neighbouring point, at most 5 transients a point on average, and the netlist fault measures the delay deck alone.
     - Next release (``plan:next-release:constraints``). The unseen set is in CI now, and ``doc/budget.md`` gives its measured share of the run.
   * - 23
     - medium
     - A bracket from the four corners of a table misses an interior extreme (``sg13g2_dllr_1`` D setup fall at ``typ``).
     - A bracket that lacks a pass or a fail is widened outward, doubling, up to the clock period of the stimulus.
     - Next release (``plan:next-release:constraints``).

Findings of the probe of the constraint criteria
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 24
     - high
     - Hold taken on an output that stands still is too optimistic, and signoff fails both hold items of the probe's table.
     - Hold and removal are taken on a switching output with the push-out criterion, at the lightest load of the delay grid.
     - Next release (``plan:next-release:constraints``).
   * - 25
     - medium
     - ngspice aborts some transients at the end of a ramp ("Timestep too small"), and an abort read as a failing offset gives wrong hold values.
     - An aborted step is run again with another maximum step and is never read as a failure.
     - Next release (``plan:next-release:constraints``).

Findings of the fifth design round: the grid check
--------------------------------------------------

In the fifth round, a review of the landed main (124a8ef) ran second simulations in decks of its own and dense scans of grid cells, and a reviewer then worked cases through the plan. The rows below are those of the grid check, and rows 51 and 52 are later findings, on side states and on the documents. Findings 36 to 39 and 42 to 49, on the scale's corners, the budget and the latch and clock-gate constraints, belong to other parts and are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 35
     - high
     - ``sg13g2_slgcp_1`` CLK to GCLK ``rise_transition`` at ``typ`` misses at 1.9 ns and 4.4 fF (73.83 ps in ngspice, 69.99 ps in the table, -5.20 %), while the arithmetic midpoint that ``usher grid`` checked stood at 0.915 of the bound.
     - ``usher grid`` checks the arithmetic and the geometric middle of every interval, along either axis and both, against a target of 0.92 of the bound measured by dense scans (``usher_tables/grid_check.toml``). The grid of ``sg13g2_slgcp_1`` grows to 8 by 9 (1.78 ns and 3.493 fF added).
     - ``tests/test_second.py::test_clock_gate_transition_between_grid_points`` runs a deck of its own at the point (73.07 ps in the new table against 73.83 ps, -1.03 %, 0.21 of the bound), after checking the deck at two grid corners of the cell within 1 %. ``tests/test_grids.py::test_grid_check_of_a_logarithmic_cell_stops_at_the_geometric_middle``. The dense scan of the new grid in ``doc/method.md`` (worst 0.44 of the bound in seven grid cells).
   * - 40
     - high
     - A scan miss written as a listed miss while the cell stays in the library breaks either the rule that a missing cell is left out or the rule that no accuracy gate stands on the list.
     - The grid is mended in the change that adds the case. The scans also found a miss of ``sg13g2_dfrbpq_2`` at ``typ`` (CLK to Q ``rise_transition``, 1.085 of the bound at 2.368 ns and 17.9 fF), mended in the same change by the split of its 1 to 46.8 fF interval.
     - The case test of finding 35, which fails on the landed grid and passes on the new one. The dense scan of the new grid of ``sg13g2_dfrbpq_2`` in ``doc/method.md``. No row was added to ``signoff/pending``.
   * - 41
     - high
     - A target measured on the sample's widest load interval (1 to 12.2 fF) does not bound ``sg13g2_dfrbpq_2``'s 1 to 46.8 fF.
     - The scans took the widest interval of each of the six cells. 1 to 46.8 fF reached a ratio of 1.33 of worst point to worst checked point, against at most 1.078 on intervals up to 12.2, so the check admits load intervals up to 12.2 and splits a wider one at its geometric middle before the target applies.
     - The scan run in ``doc/method.md`` (section Grid). ``tests/test_grids.py::test_an_interval_wider_than_the_scans_is_split_first``, ``test_check_file_of_the_project_reads`` (every committed grid lies within the scanned widths), ``tests/test_grid_scan.py::test_summary_leaves_a_wider_interval_out_of_the_target``.
   * - 50
     - low
     - The new check simulates 412 points a round on a 7 by 9 grid instead of 158.
     - The cost is given in ``doc/budget.md``. ``usher grid`` is not part of CI, and the check runs on the corner given, not on the halfway die.
     - ``doc/budget.md``, section Grid check, from the grid runs of this change.
   * - 51
     - high
     - ``sg13g2_dfrbpq_2`` RESET_B to Q ``fall_transition`` at ``slow`` is 9.1 % short with CLK low.
     - Side states are chosen by transition too, and RESET_B arcs are split by the level of CLK.
     - ``tests/test_second.py::test_reset_transition_holds_every_clock_level``.
   * - 52
     - low
     - The README stated no condition on the other output's load or the ring's supply and temperature, and offered short paths that fail.
     - The README states each; ``plan:timed:paths`` says short paths already fail.
     - Documents only, no test.
