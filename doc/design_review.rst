Design review findings
======================

This table holds the findings of the design review of the plan and the cases of the second review, with the fix that the project carries and the test or run that covers each. Where the part is not built yet, the entry names the part and the row of ``signoff/pending`` that holds it.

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
     - ``doc/budget.md``, with counted transients and the measured time of ``.ci/run``.
   * - 3
     - high
     - ``sg13g2_sdfbbp_1`` needs 80 transients a grid point if the side state is searched at every point.
     - The side states are searched once per cell at the grid corners; the states slowest at any corner are measured at every point.
     - The probe of ``sg13g2_dfrbp_1`` (16 transients). ``sg13g2_sdfbbp_1`` is not built (``full:liberty:sg13g2_sdfbbp_1/*/present``).
   * - 4
     - high
     - A scaled entry between grid points carries the scale error plus the interpolation error, over 5 %.
     - The grid of a table that feeds a scaled corner must interpolate within the bound less the scale error of that arc.
     - Not built: the grid is refined to the full bound today, and the tighter bound comes with ``usher scale`` (``plan:ring-and:scale``).
   * - 5
     - high
     - ``sg13g2_inv_1`` at ``ro_ss`` is unscaled or missing, and the scaled library keeps ``typ`` leakage.
     - The scale applies to every cell, and the scaled library carries no leakage.
     - ``sg13g2_inv_1`` is characterised at ``typ``, ``slow`` and ``fast``. The scale is not built (``usher:liberty:ro_ss/present``).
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
     - The period must be finite and positive, and the factor must lie in the ring's range.
     - Not built (``plan:ring-and:scale``).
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
     - Not built (``plan:correlation:report``).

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
     - still open, listed
     - A ring on a die always has routing, so a period from the unwired reference ring is biased slow. The reference simulation must take the die ring's extracted netlist or wire capacitance per stage, and a wired ring at tt must give a factor of 1. The rule is in ``plan:ring-and:scale``.
   * - 2
     - Scaling a delay by k at the same input transition over-scales arcs dominated by a slow input.
     - still open, listed
     - The risk holds and the proposed form does not cure it. ``scripts/scale_study.py`` (ngspice, 11-stage ring of ``sg13g2_inv_1``: 581.6 ps at mos_tt, 713.8 ps at mos_ss, k = 1.227) put ``sg13g2_inv_1`` at 2.507 ns and 1 fF at mos_ss at 191.5 ps falling and 176.0 ps rising. k·D(S, C) gave -7.4 % and -28.0 %, and k·D(S/k, C) gave -14.1 % and -29.9 %. Both under-estimate, because the trip points move with the threshold voltages at ss. The scale must be proven at ss and ff for every arc kind, the inverter included, before any scaled library is written. The rule is in ``plan:ring-and:scale``.
   * - 3
     - The held-out gate judges the midpoints that the grid was refined on.
     - still open, listed
     - ``usher grid`` refines on the midpoints. The gate on unseen points must judge a fixed set that refinement never reads, such as the geometric mean of each interval and points in the last intervals. The rule is in ``plan:unseen-points:gate``.
   * - 4
     - The ns-for-ps fault is stopped by the range check, so it never tests ``arcs`` at ``ro_ss``.
     - still open, listed
     - The fault must be planted after the range check, where the factor is applied to the tables, with a separate test that the range check rejects a period off by 1000. The rule is in ``plan:fault:scale_ns_for_ps``.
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
     - ``doc/budget.md``, with the measured ``.ci/run`` on 2 cores. ``cal_ss`` and the halfway die wait for the scale (``plan:ring-and:scale``).
   * - 14
     - high
     - The transition table holds the largest transition over the side states, while the method document named the slowest state's own transition.
     - The method document states the rule, with the example at 0.6408 ns and 1 fF.
     - ``python scripts/method_figures.py transition-rule``. The unseen-point comparison with both definitions waits for ``plan:unseen-points:gate``.
   * - 15
     - medium
     - An error shared by all ring runs cancels in ``k`` and ``a``.
     - The simulated period at mos_tt is compared with the inverter's ``typ`` table.
     - Not built (``plan:ring-and:scale``). The inverter's ``typ`` table now exists.
   * - 16
     - medium
     - A grid budget in percent never converges where the 2 ps floor governs.
     - The budget is per point in picoseconds.
     - Not built (``plan:ring-and:scale``).
   * - 17
     - medium
     - One cell missing at ``cal_ss`` stopped the scale for every cell.
     - Only unequal grids stop the scale, and a missing cell is listed.
     - Not built (``plan:ring-and:scale``).
   * - 18
     - low
     - The lower end of the range of ``a`` is unreachable, and the extrapolation up to 1.1 is not checked.
     - The range is ``a <= 1.1``, stated in picoseconds.
     - Not built (``plan:ring-and:scale``).
