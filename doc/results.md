# Results of the full build

The full build characterises the cells of `FULL_CELLS` in the Makefile at `typ`, `slow`, `fast` and `cal_ss`, scales `typ` to `ro_ss` and `ro_mid_ss`, and is judged by `signoff run signoff/full.toml`. You run it with `make full`, or step by step with `make CELLS="..." worst sample` and `signoff run signoff/full.toml`. The runs below are the latest first.

## Run of commit 5b51c00

This run follows the side states chosen by transition as well as by delay and the RESET_B arcs of `sg13g2_dfrbp_1` and `sg13g2_dfrbpq_2` split by the level of CLK (`doc/method.md`, section Side states). All six cells were measured afresh from an empty build folder with `make CORNER=CORNER CELLS="..." all -j2` for `typ`, `slow`, `fast` and `cal_ss` side by side on 8 cores, on the tree of commit 9cca462. `sg13g2_sdfbbp_1` took 1118 to 1286 s a corner. At `slow` the probe's check of that commit stopped `sg13g2_sdfbbp_1` (SET_B to Q rise under `when : "RESET_B"`, 44.34 ps against 33.37 ps at 2.5074 ns and 1 fF), because it took the least transition of the states within 0.2 % of the slowest delay. Commit 5b51c00 reads the slowest state's own transition instead, which changes no table, so the other tables were kept, `make` was told so by touching their `sides.json`, and `sg13g2_sdfbbp_1` was measured again at `slow` (1165 s). `make -j6 full` then ran on the tree of 5b51c00 with the samples of this build in `liberty/`. The ring periods were 580.433 ps (mos_tt), 712.855 ps (mos_ss) and 642.737 ps (halfway to ss). `make worst` merged the six cells, and OpenSTA read both merged libraries with no warning.

The cell files of `sg13g2_inv_1`, `sg13g2_dllr_1` and `sg13g2_slgcp_1`, and that of `sg13g2_sdfbbp_1` at `slow`, were byte-identical to the samples committed at 6c5ca27. Those of `sg13g2_sdfbbp_1` at `typ` and `fast` gained candidates by transition, and no entry moved by more than 0.15 %.

| Check of `signoff/full.toml` | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 18 of 18 passed |
| logic | 45 of 45 passed |
| arcs | 887 of 887 passed, at `typ`, `slow`, `fast`, `ro_ss` and `ro_mid_ss` |
| reference | 3 of 3 passed (`typ`, `slow` and `fast`) |
| faults | 3 of 3 caught |
| liberty | 110 of 112 passed; the 2 failures are the corners `ro_ff` and `ro_mid_ff`, which have no library yet and stand on their pending rows |

The verdict was `SIGNOFF OPEN`, with every failed item on a row of `signoff/pending`. The medians against the kit were 2.49 % at `typ`, 2.28 % at `slow` and 2.58 % at `fast` (bound 25 %). `signoff run signoff/sdfbbp_both_asserted.toml` gave `SIGNOFF OPEN` with lock, logic (20 of 20), reference (3 of 3) and arcs (170 of 170) passed, and liberty failed only on the corners `ro_ff` and `ro_mid_ff`. The gate on the unseen points of the six cells passed at `typ` (3872 points of 76 tables, worst 0.73 of the bound) and at `ro_mid_ss` (worst 0.92 of the bound, SET_B to Q_N fall transition of `sg13g2_sdfbbp_1` under `when : "RESET_B"` at 0.8034 ns and 1.876 fF, 49.46 ps against 51.85 ps).

## Run of commit ab69c51

All six cells were measured afresh at `typ`, `cal_ss`, `slow` and `fast` from an empty build folder on the tree of commit 188f55b, with `make CORNER=CORNER CELLS="..." all -j2` for the four corners side by side on 8 cores, and then `make CELLS="..." worst sample -j4`. The four corners took 1796 s of wall time, bounded by `sg13g2_sdfbbp_1`, and the rest 18 s. Every table file and every committed sample in `liberty/` was byte-identical to those of a build of commit 1aded07 made the same way, although 188f55b adds the last fine time mark of some edges. The ring periods were 580.43 ps (mos_tt), 712.86 ps (mos_ss) and 642.74 ps (halfway to ss). On the tree of ab69c51, whose only later change to the build's sources is the message of a refused scale, `make` scaled `ro_ss` and `ro_mid_ss` again.

`signoff run signoff/full.toml` gave `SIGNOFF OPEN`, with the failed items on rows of `signoff/pending`.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 18 of 18 passed |
| logic | 45 of 45 passed |
| arcs | 827 of 827 passed, at `typ`, `slow`, `fast`, `ro_ss` and `ro_mid_ss` |
| reference | 3 of 3 passed (`typ`, `slow` and `fast`); `ro_ss` and `ro_mid_ss` were not compared, the halfway die by its `unlike_kit` |
| faults | 3 of 3 caught |
| liberty | 110 of 112 passed; the 2 failures are the corners `ro_ff` and `ro_mid_ff`, which have no library yet and stand on their pending rows |

| Figure | Value (%) | Bound (%) |
|---|---|---|
| `kit_median_error_typ_plain_pct` | 2.38 | 25 |
| `kit_median_error_slow_plain_pct` | 2.19 | 25 |
| `kit_median_error_fast_plain_pct` | 2.44 | 25 |

The arcs check of `signoff/full.toml` still notes the four groups of `sg13g2_sdfbbp_1` under `when : "!RESET_B"` as not simulated. `signoff run signoff/sdfbbp_both_asserted.toml` judged them on the same libraries and gave `SIGNOFF OPEN`: lock, logic (20 of 20), reference (3 of 3) and arcs (170 of 170) passed, and liberty failed only on the corners `ro_ff` and `ro_mid_ff`, which stand on their pending rows. The arcs held 40 items of SET_B to Q and 40 of SET_B to Q_N under `!RESET_B`, assertion and release, at a grid point and a point between at each of the five corners. The closest to the bound was the transition of SET_B to Q_N fall between points at `fast` (951.9 ps and 17.8 fF), where the table gave 76.71 ps against 80.59 to 82.26 ps over the visited states, 4.8 % below the lowest and 0.96 of the bound.

## Run of commit 05b137f

This run adds the arcs of `sg13g2_sdfbbp_1` with RESET_B and SET_B both asserted, as `doc/method.md` describes them. `sg13g2_sdfbbp_1` was measured with `usher measure` at `typ`, `cal_ss`, `slow` and `fast` at commit 4648277. The decks of the other five cells at those commits were compared with the decks of the build below, with ngspice replaced by the stored logs, and every deck and table file was the same, so their tables were kept and `make` was told so by touching their `sides.json`. The libraries were then written with `make CELLS="sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dllr_1 sg13g2_slgcp_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1" worst sample -j6`, and `signoff run signoff/full.toml` ran on the tree of commit 05b137f. The verdict was `SIGNOFF OPEN`, with every failed item on a row of `signoff/pending`.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 18 of 18 passed |
| logic | 45 of 45 passed |
| arcs | 827 of 827 passed, at `typ`, `slow`, `fast`, `ro_ss` and `ro_mid_ss` |
| reference | 4 of 4 passed |
| faults | 3 of 3 caught (`swap_rise_fall`, `dfrbp_master_length`, `assertion_level_swap`) |
| liberty | 110 of 112 passed; the 2 failures are the corners `ro_ff` and `ro_mid_ff`, which have no library yet and stand on their pending rows |

| Figure | Value (%) | Bound (%) |
|---|---|---|
| `kit_median_error_typ_plain_pct` | 2.38 | 25 |
| `kit_median_error_slow_plain_pct` | 2.19 | 25 |
| `kit_median_error_fast_plain_pct` | 2.44 | 25 |
| `kit_median_error_ro_mid_ss_plain_pct` | 8.72 | 25, against the kit's `typ` tables (see the row `plan:reference:ro_mid_ss`) |

The arcs check notes the four groups of `sg13g2_sdfbbp_1` under `when : "!RESET_B"` as not simulated, because its sequences never assert RESET_B and SET_B together. They stand on the row `plan:arcs:sdfbbp-both-asserted`. Their own checks are the decks of `tests/test_second.py` at 0.174 ns and 23.4 fF of `typ`, where the tables lie within 0.1 % of the decks, and `python scripts/both_asserted_points.py`, run on commit 05b137f. The script drew three points off the grid at each of `typ`, `slow` and `fast` (seed 11) and compared the four groups with decks of its own. All 36 comparisons were within 5 % or 2 ps. The tables were low in 34 of them, by at most 2.03 % (SET_B to Q_N fall at `typ`, 1.729 ns and 14.2 fF), and high by 0.01 % in the other two.

An earlier run on the tree of commit 4113010 wrote SET_B's assertion as one group without a `when`, holding the slower state with RESET_B held low. Its arcs check failed 2 of 827 items, SET_B to Q_N fall between points at `fast` (+7.1 % in delay, +11.5 % in transition), because signoff drives SET_B only with RESET_B released. That is why the groups are split by the level of RESET_B.

## Run of commit 9251064

All six cells of the plan were built with `make CELLS="sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dllr_1 sg13g2_slgcp_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1" worst sample -j6` at `typ`, `slow`, `fast` and `cal_ss`, with the rings and the scaled corners `ro_ss` and `ro_mid_ss`. `sg13g2_sdfbbp_1` was measured with `usher measure` at each corner in the working trees of commits 73c4abc to 2d4f949. The tables of the other five cells were kept from the build of the run below, because their decks are the same at the later commits, and `make` was told so by touching their `sides.json`. `signoff run signoff/full.toml` then ran on the tree of commit 9251064. The verdict was `SIGNOFF OPEN`, with every failed item on a row of `signoff/pending`.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 18 of 18 passed (the committed samples in `liberty/typ`, `liberty/slow` and `liberty/fast`) |
| logic | 45 of 45 passed |
| arcs | 827 of 827 passed, at `typ`, `slow`, `fast`, `ro_ss` and `ro_mid_ss` |
| reference | 4 of 4 passed |
| faults | 2 of 2 caught (`swap_rise_fall`, `dfrbp_master_length`) |
| liberty | 110 of 112 passed; the 2 failures are the corners `ro_ff` and `ro_mid_ff`, which have no library yet and stand on their pending rows |

| Figure | Value (%) | Bound (%) |
|---|---|---|
| `kit_median_error_typ_plain_pct` | 2.44 | 25 |
| `kit_median_error_slow_plain_pct` | 2.24 | 25 |
| `kit_median_error_fast_plain_pct` | 2.47 | 25 |
| `kit_median_error_ro_mid_ss_plain_pct` | 8.61 | 25, against the kit's `typ` tables (see the row `plan:reference:ro_mid_ss`) |

signoff notes the arcs that the library leaves out: setup and hold of the flip-flops and the clock gate (the constraint tables of the next release), for `sg13g2_sdfbbp_1` setup and hold of D "and 4 more", which the note does not name, and the release arcs of `sg13g2_dllr_1` that `doc/method.md` explains. `make worst` merged `typ`, `slow` and `fast` of the six cells, and OpenSTA read the merged library with no warning.

## Run of commit 4e7f15d

The libraries of five cells (the four of the CI sample and `sg13g2_dfrbpq_2`) were built with `make CELLS="sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dllr_1 sg13g2_slgcp_1 sg13g2_dfrbpq_2" worst sample -j6`, which measured every cell at `typ`, `slow`, `fast` and `cal_ss`, simulated the rings and scaled `typ` to `ro_ss` and `ro_mid_ss`. The build ran in the working tree that became commits bef677d to 73c4abc, and the decks of these five cells are the same in all of them. `signoff run signoff/full.toml` then ran on the tree of commit 4e7f15d. The verdict was `SIGNOFF OPEN`, with every failed item on a row of `signoff/pending`.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 15 of 15 passed (the committed samples in `liberty/typ`, `liberty/slow` and `liberty/fast`) |
| logic | 35 of 35 passed |
| arcs | 617 of 617 passed, at `typ`, `slow`, `fast`, `ro_ss` and `ro_mid_ss` |
| reference | 4 of 4 passed |
| faults | 2 of 2 caught (`swap_rise_fall`, `dfrbp_master_length`) |
| liberty | 95 of 102 passed; the 7 failures are `sg13g2_sdfbbp_1` at the five corners with a library and the corners `ro_ff` and `ro_mid_ff`, each on its pending row |

| Figure | Value (%) | Bound (%) |
|---|---|---|
| `kit_median_error_typ_plain_pct` | 2.27 | 25 |
| `kit_median_error_slow_plain_pct` | 2.01 | 25 |
| `kit_median_error_fast_plain_pct` | 2.29 | 25 |
| `kit_median_error_ro_mid_ss_plain_pct` | 8.96 | 25, against the kit's `typ` tables (see the row `plan:reference:ro_mid_ss`) |

`make worst` merged `typ`, `slow` and `fast` of the five cells into `build/lib/worst/usher_worst.lib`, and `tests/sta/read_library.tcl` read it in OpenSTA with no warning.

## Run of commit ab881cb

The libraries were built with `make CORNER=typ -j4`, `make CORNER=slow -j2` and `make CORNER=fast -j2` in the working tree of commit ab881cb, then `make worst` and `signoff run signoff/full.toml` ran on that tree. The verdict was `SIGNOFF OPEN`, with every failed item on a row of `signoff/pending`.

| Check | Result |
|---|---|
| lock | 2 of 2 passed |
| rebuilt | 12 of 12 passed (the committed samples in `liberty/typ`, `liberty/slow` and `liberty/fast`) |
| logic | 18 of 18 passed |
| arcs | 314 of 314 passed |
| reference | 3 of 3 passed |
| faults | 2 of 2 caught (`swap_rise_fall`, `dfrbp_master_length`) |
| liberty | 48 of 58 passed; the 10 failures are `sg13g2_dfrbpq_2` and `sg13g2_sdfbbp_1` at the three corners and the scaled corners `ro_ss`, `ro_ff`, `ro_mid_ss` and `ro_mid_ff`, each on its pending row |

| Figure | Value (%) | Bound (%) |
|---|---|---|
| `kit_median_error_typ_plain_pct` | 2.24 | 25 |
| `kit_median_error_slow_plain_pct` | 1.96 | 25 |
| `kit_median_error_fast_plain_pct` | 2.23 | 25 |

`make worst` merged the three corners into `build/lib/worst/usher_worst.lib`, and `tests/sta/read_library.tcl` read it in OpenSTA with no warning, listing the four cells with 4, 6, 1 and 1 timing arc sets.

## Run of commit 63cde29

At commit 63cde29, with `sg13g2_dfrbp_1` alone at the three corners, the same command gave `SIGNOFF OPEN` with arcs 92 of 92, reference 3 of 3, faults 2 of 2 and the kit medians 2.32 % (`typ`), 2.16 % (`slow`) and 2.35 % (`fast`). That run was made in the checkout while later work was being edited, so its fault copies may hold edits that came after the commit. A second run of the same commit in a clean worktree gave the same arcs, reference and fault results, without the lock check, which finds no lock beside a worktree outside the project folder.
