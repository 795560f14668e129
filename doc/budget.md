# CI budget

CI must finish `.ci/run` within 60 minutes on 2 cores. The counted transients below come from one run of `.ci/run` on a clean clone of commit e8478d8 with an empty `HOME` and the shared folder beside it, limited to 2 cores with `taskset -c 0,1` on the 8-core machine while other work ran on the other six. It exited 0 after 1227 s with `SIGNOFF PASS`. The CI steps come from a later run, at commit 3e5c41d. ngspice runs with one thread, and `make -j "$(nproc)"` measures one cell a core, so 2 cores measure two cells at a time.

## Counted transients

CI characterises `sg13g2_inv_1`, `sg13g2_dfrbp_1`, `sg13g2_dllr_1` and `sg13g2_slgcp_1` at `typ` and at `cal_ss`, simulates three rings and writes the two scaled corners. The times are those that `usher measure` printed for each deck, at `typ` and then at `cal_ss`.

| Cell | Grid | `prepare.sp`: probe, capacitance, leakage sequence | `leakage.sp` | `timing.sp` | Seconds a timing transient |
|---|---|---|---|---|---|
| `sg13g2_inv_1` | 13 by 10 | 4 + 1 + 1 transients, 1.4 s and 1.3 s | 2 operating points, 0.3 s | 130 transients, 9.3 s and 9.5 s | 0.07 |
| `sg13g2_dfrbp_1` | 7 by 9 | 16 + 3 + 1 transients, 78.5 s and 96.9 s | 12 operating points, 1.1 s and 1.5 s | 63 transients, 220.1 s and 287.1 s | 3.5 and 4.6 |
| `sg13g2_dllr_1` | 7 by 9 | 12 + 3 + 1 transients, 68.7 s and 67.0 s | 10 operating points, 1.1 s | 63 transients, 162.6 s and 215.2 s | 2.6 and 3.4 |
| `sg13g2_slgcp_1` | 7 by 8 | 12 + 3 + 1 transients, 34.1 s and 36.6 s | 12 operating points, 1.0 s and 1.1 s | 56 transients, 33.6 s and 35.2 s | 0.6 |

Two decks ran at a time on the two cores, so the seconds of one transient are longer than on an idle core.

## CI steps

`.ci/run` builds the sample first, so that make installs the Python environment as on a fresh clone, and the build ends with the gate on the unseen points. It then runs the tests, signoff and the report. The figures below come from one run of `.ci/run` on a clean clone of commit 682c8c4 with an empty `HOME`, limited to 2 cores with `taskset -c 0,1` on the 8-core machine, with no other build running. It exited 0 after 2899 s with `SIGNOFF PASS`. The run before the correlation was built, on commit 3e5c41d under the same conditions, took 2346 s, and its build ended after 1180 s.

| CI step | ngspice runs | Wall time on 2 cores |
|---|---|---|
| Python environment, `typ` and `cal_ss` of the sample | 740 transients and 72 operating points | |
| rings at mos_tt, mos_ss and the halfway die | 3 transients, about 20 s each | |
| scale to `ro_ss` and `ro_mid_ss` | none | a few seconds |
| unseen points at `typ` | 246 transients, one deck a cell, with the side states and windows kept by `usher measure` | 447 s of one core |
| unseen points at `ro_mid_ss` | 44 probe transients and 246 unseen transients on the halfway die | 641 s of one core |
| the build as a whole, the gates included | | ended 1660 s after the start of `.ci/run` |
| tests (1123 passed, 1 expected failure) | small decks in the tests: the second-simulation decks (with one probe and one unseen point of `sg13g2_dfrbp_1`), three rings of the wired-ring test, the plain-device decks | 709 s |
| signoff without faults | from its report: logic 50 s, arcs 103 s (315 items at `typ`, `ro_ss` and `ro_mid_ss`) | about 3 minutes |
| signoff's fault copies | swap and reset sense (rewrite from stored tables), XP8 length (`sg13g2_dfrbp_1` measured again at `typ`), ns for ps (scale again) | 421 s |
| report | none | a few seconds |
| timed paths | not built yet | none |
| whole `.ci/run` | | 2899 s |

The unseen points take one transient each: 108 for `sg13g2_inv_1`, 48 for `sg13g2_dfrbp_1` and for `sg13g2_dllr_1`, and 42 for `sg13g2_slgcp_1`, at each corner. The times of one core are those that `usher correlate` printed for each cell (`sg13g2_dfrbp_1` 221 s at `typ` and 320 s at `ro_mid_ss`, of which 95 s was its probe, `sg13g2_dllr_1` 183 s and 256 s, `sg13g2_slgcp_1` 33 s and 55 s, `sg13g2_inv_1` 10 s and 10 s). At `typ` the decks reuse the probe that sized the tables, and at `ro_mid_ss` a probe on the die chooses the side states. The two corners took 1088 s of one core together, about 544 s of the two cores, and the build ended 480 s later than in the run of 3e5c41d. The design review estimated about 700 s of one core for the set, and the run measured 1088 s. The run ended about 11 minutes inside the 60-minute budget.

A second run under the same conditions, on a clean clone of commit 3a34881, whose decks are those of 682c8c4, exited 0 after 3136 s with `SIGNOFF PASS`. Its build ended after 1729 s, the tests took 784 s and signoff's fault copies 486 s, and the unseen points took 478 s of one core at `typ` and 720 s at `ro_mid_ss`. The two runs differ by 237 s with the same decks, so the time left within the 60 minutes is about 8 to 11 minutes.

The netlist fault measures `sg13g2_dfrbp_1` again, capacitance and leakage included, because one transient holds the CLK and RESET_B edges together. `make remeasure REMEASURE=sg13g2_dfrbp_1` leaves the other cells' tables as they are. The fault builds do not run the unseen points.

## Full build

The full build adds `sg13g2_dfrbpq_2` and `sg13g2_sdfbbp_1` and the corners `slow` and `fast` to the sample, 24 cell corners in all, and is not timed as a whole. Its longest cell is `sg13g2_sdfbbp_1`. Its probe runs the 16 side states of RESET_B (the levels of CLK, D, SCD and SCE) and the 32 of SET_B (the same with RESET_B high or low), with the six data paths of the clock riding along, at the four grid corners: 128 transients. Its pin capacitance takes 48 transients, because six inputs give 32 states of the others a pin, four a transient, and its leakage sequence covers 80 states in four transients. The timing transient then holds the chosen clock paths and states, and each SET_B state with RESET_B held low makes two measured edges, the assertion and the release. A deck gets a mark source for each measured edge of its busiest transient, eight at least.

| Corner | `prepare.sp` (180 transients) | `leakage.sp` (80 operating points) | `timing.sp` (63 transients) |
|---|---|---|---|
| `typ` | 1566 s | 13.4 s | 523 s |
| `cal_ss` | 1518 s | 12.1 s | 471 s |
| `slow` | 1534 s | 13.1 s | 761 s |
| `fast` | 1509 s | 11.9 s | 684 s |

These are the times that `usher measure --corner CORNER --cell sg13g2_sdfbbp_1` printed at commit 4648277, with the four corners measured side by side and up to four other ngspice runs sharing the 8 cores, so one corner of this cell takes about 35 minutes of one core. The timing transient holds 3 to 5 states of SET_B and 7 to 12 measured edges (12 at `fast`). The other five cells take at most about 6 minutes a corner (see the table above), so the full build on 8 cores is bounded by `sg13g2_sdfbbp_1`.

## Grid check

`usher grid` is not part of CI. One round now simulates the grid and the arithmetic and geometric middle of every interval, along either axis and both, which is 475 transients on a 7 by 9 grid against 221 with the arithmetic midpoints alone. The figures below are the first round of each cell at `typ`, as `usher grid` printed it in the working tree that became commit 4bb8076, and for `sg13g2_dfrbp_1` and `sg13g2_sdfbbp_1` as `scripts/grid_scan.py` printed it on commit c861b90 (the same probe, points and code), with up to eleven ngspice runs sharing the 8 cores, so a transient took longer than on an idle core. A round also runs the probe of the cell once.

| Cell | Grid | Transients a round | Probe | Timing decks, seconds of one core | Wall time |
|---|---|---|---|---|---|
| `sg13g2_inv_1` | 13 by 10 | 1036 | 0.7 s | 49 | 50 s on one core |
| `sg13g2_slgcp_1` | 8 by 9 | 550 | 13 s | 227 | 240 s on one core |
| `sg13g2_dllr_1` | 7 by 9 | 475 | 35 s | 862 | 470 s on two cores |
| `sg13g2_dfrbp_1` | 7 by 9 | 475 | 42 s | 1109 | 601 s on two cores (scan run) |
| `sg13g2_dfrbpq_2` | 7 by 8 | 418 | 51 s | 602 | 365 s on two cores |
| `sg13g2_sdfbbp_1` | 7 by 9 | 475 | 661 s | 2507 | 1308 s on four cores (scan run) |

A round that adds points runs only the new grid points and the checked points around them (`sg13g2_slgcp_1` ran 210 more in its second round). The check runs on the corner given, so a cell checked at `typ` and `cal_ss` costs two such rounds. It does not run on the halfway die, whose cost the design review put at about 2.9 hours of one core a round for `sg13g2_sdfbbp_1` with both.

The new grid points add to CI through `sg13g2_slgcp_1` alone, whose grid grows from 7 by 8 to 8 by 9. Its timing deck gains 16 transients at `typ` and 16 at `cal_ss`, and its unseen set grows from 42 to 56 points at `typ` and at `ro_mid_ss`, 28 transients more. At about 0.6 s a transient that is some 36 s of one core. `tests/test_second.py::test_clock_gate_transition_between_grid_points` adds three short decks to the tests (38 s of one core in its own run). signoff judges each table at one grid point and one point between, so its runs do not change. The grid of `sg13g2_dfrbpq_2` gains a load column, which the full build measures at each corner and CI does not.

## One session against one process a point

`scripts/session_cost.py` runs the timing transients of the `sg13g2_dfrbp_1` grid (63 points, every edge of both outputs) once in one ngspice session and once as one ngspice process a grid point, after one shared probe, in one run. The table comes from `python scripts/session_cost.py build/figures/session_cost`, run on commit 63cde29 on the 8-core machine while other builds shared it, so both times are longer than the timing deck in the CI table.

| Table | One session | One process a point | Ratio |
|---|---|---|---|
| `sg13g2_dfrbp_1`, 63 points | 228 s | 276 s | 1.21 |

Both ways gave the same delays to 0.001 ps. A separate process a point added 0.75 s a point, or 21 %, and the session saves that on every cell and corner of the full build. An earlier run of the same command on the same commit gave 192 s and 235 s (1.22), so the wall times move with the load of the machine while the ratio holds.

## Size of a cell file

The largest committed cell file is `liberty/fast/sg13g2_dllr_1.lib` (24,375 bytes at commit ab881cb), with six timing groups on a 7 by 9 grid. The cell file of `sg13g2_dfrbp_1` on its 7 by 9 grid, `liberty/typ/sg13g2_dfrbp_1.lib`, is 16,127 bytes at commits 63cde29 and ab881cb. `tests/test_write.py` writes `sg13g2_dfrbp_1` on a 13 by 11 grid and holds it under the 50 KB limit.
