# CI budget

CI must finish `.ci/run` within 60 minutes on 2 cores. The figures below come from two runs of `.ci/run` on clean clones of commit 21b52c0 ("Cases just past each hand-calculation tolerance; plainer pending row") with an empty `HOME`. One was limited to 2 cores with `taskset -c 0,1`, and one ran on all 8 cores of the machine. Later commits were not timed for this table. ngspice runs with one thread, and one cell is measured by one ngspice process at a time, so the build takes nearly the same time on 2 cores as on 8.

## Counted transients

The CI sample is `sg13g2_dfrbp_1` at `typ` on its 7 by 9 grid. The other cells of the sample and the ring are not built yet.

| Deck | Analyses | 2 cores (s) | 8 cores (s) | Seconds an analysis, 2 cores |
|---|---|---|---|---|
| `prepare.sp`: probe (4 side states at 4 grid corners), capacitance (3 pins), leakage sequence | 16 + 3 + 1 transients | 37.9 | 31.7 | 1.9 |
| `leakage.sp` | 12 operating points | 0.7 | 0.5 | 0.06 |
| `timing.sp`: one transient a grid point, every edge of both outputs | 63 transients | 104.7 | 88.0 | 1.66 |

## CI steps

| CI step | Transients | Core-minutes (2-core run) |
|---|---|---|
| install and tests (363 tests) | 8 small ngspice runs in the tests | 0.3 for the tests, 17.0 s |
| `typ` characterisation of the sample | 83 transients and 12 operating points | 2.4 |
| ring at mos_tt and mos_ss | 2, not built yet | none |
| `ro_ss` direct runs at the grid points | not built yet | none |
| `typ` unseen points, a fixed subset per table | not built yet | none |
| signoff without faults | from its report: logic 2.4 s, arcs 8.9 s | 0.2 |
| signoff's fault copies | swap (rewrite from stored tables) and XP8 length (the cell measured again, 95 analyses) | 1.8 |
| whole `.ci/run` | | 299 s wall on 2 cores, 268 s on 8 |

The netlist fault measures the whole cell again, capacitance and leakage included, because one transient holds the CLK and RESET_B edges together. It costs about two minutes, which the budget holds.

## One session against one process a point

`scripts/session_cost.py` runs the timing transients of the `sg13g2_dfrbp_1` grid (63 points, every edge of both outputs) once in one ngspice session and once as one ngspice process a grid point, after one shared probe, in one run. The table comes from `python scripts/session_cost.py build/figures/session_cost`, run on commit 63cde29 on the 8-core machine while other builds shared it, so both times are longer than the timing deck in the CI table.

| Table | One session | One process a point | Ratio |
|---|---|---|---|
| `sg13g2_dfrbp_1`, 63 points | 228 s | 276 s | 1.21 |

Both ways gave the same delays to 0.001 ps. A separate process a point added 0.75 s a point, or 21 %, and the session saves that on every cell and corner of the full build. An earlier run of the same command on the same commit gave 192 s and 235 s (1.22), so the wall times move with the load of the machine while the ratio holds.

## Size of a cell file

The cell file of `sg13g2_dfrbp_1` on its 7 by 9 grid, `liberty/typ/sg13g2_dfrbp_1.lib`, is 16 KB (16,127 bytes at commit 63cde29). `tests/test_write.py` writes the cell on a 13 by 11 grid and holds it under the 50 KB limit.
