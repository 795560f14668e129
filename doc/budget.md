# CI budget

CI must finish `.ci/run` within 60 minutes on 2 cores. The figures below come from one run of `.ci/run` on a clean clone of commit ab881cb with an empty `HOME` and the shared folder beside it, limited to 2 cores with `taskset -c 0,1` on the 8-core machine. It exited 0 after 725 s. Later commits were not timed. ngspice runs with one thread, and `make -j "$(nproc)"` measures one cell a core, so 2 cores measure two cells at a time.

## Counted transients

The CI sample is `sg13g2_inv_1`, `sg13g2_dfrbp_1`, `sg13g2_dllr_1` and `sg13g2_slgcp_1` at `typ`. The times are those that `usher measure` printed for each deck.

| Cell | Grid | `prepare.sp`: probe, capacitance, leakage sequence | `leakage.sp` | `timing.sp` | Seconds a timing transient |
|---|---|---|---|---|---|
| `sg13g2_inv_1` | 13 by 10 | 4 + 1 + 1 transients, 1.3 s | 2 operating points, 0.3 s | 130 transients, 7.9 s | 0.06 |
| `sg13g2_dfrbp_1` | 7 by 9 | 16 + 3 + 1 transients, 94.8 s | 12 operating points, 1.6 s | 63 transients, 232.1 s | 3.7 |
| `sg13g2_dllr_1` | 7 by 9 | 12 + 3 + 1 transients, 74.4 s | 10 operating points, 0.9 s | 63 transients, 180.4 s | 2.9 |
| `sg13g2_slgcp_1` | 7 by 8 | 12 + 3 + 1 transients, 36.4 s | 12 operating points, 1.2 s | 56 transients, 31.0 s | 0.55 |

Two decks ran at a time on the two cores, so the seconds of one transient are longer than on an idle core.

## CI steps

| CI step | Transients | Wall time on 2 cores |
|---|---|---|
| install and tests (459 tests) | small ngspice runs in the tests, the two second-simulation decks among them | 65 s for the tests |
| `typ` characterisation of the sample | 370 transients and 36 operating points | the build ended 427 s after the start of `.ci/run` |
| signoff without faults | from its report: logic 12 s, arcs 28 s | about 45 s |
| signoff's fault copies | swap and reset sense (rewrite from stored tables), XP8 length (`sg13g2_dfrbp_1` measured again) | 269 s |
| ring, `cal_ss`, scaled corners, unseen points, timed paths | not built yet | none |
| whole `.ci/run` | | 725 s |

The netlist fault measures `sg13g2_dfrbp_1` again, capacitance and leakage included, because one transient holds the CLK and RESET_B edges together. `make remeasure REMEASURE=sg13g2_dfrbp_1` leaves the other cells' tables as they are.

## One session against one process a point

`scripts/session_cost.py` runs the timing transients of the `sg13g2_dfrbp_1` grid (63 points, every edge of both outputs) once in one ngspice session and once as one ngspice process a grid point, after one shared probe, in one run. The table comes from `python scripts/session_cost.py build/figures/session_cost`, run on commit 63cde29 on the 8-core machine while other builds shared it, so both times are longer than the timing deck in the CI table.

| Table | One session | One process a point | Ratio |
|---|---|---|---|
| `sg13g2_dfrbp_1`, 63 points | 228 s | 276 s | 1.21 |

Both ways gave the same delays to 0.001 ps. A separate process a point added 0.75 s a point, or 21 %, and the session saves that on every cell and corner of the full build. An earlier run of the same command on the same commit gave 192 s and 235 s (1.22), so the wall times move with the load of the machine while the ratio holds.

## Size of a cell file

The largest committed cell file is `liberty/fast/sg13g2_dllr_1.lib` (24,375 bytes at commit ab881cb), with six timing groups on a 7 by 9 grid. The cell file of `sg13g2_dfrbp_1` on its 7 by 9 grid, `liberty/typ/sg13g2_dfrbp_1.lib`, is 16,127 bytes at commits 63cde29 and ab881cb. `tests/test_write.py` writes `sg13g2_dfrbp_1` on a 13 by 11 grid and holds it under the 50 KB limit.
