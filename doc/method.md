# Characterisation method

usher-tables measures each cell at one corner in a run folder of its own, `build/runs/CORNER/CELL/`. The folder holds the decks, a copy of the kit's `.spiceinit`, copies of `psp103.osdi` and `psp103_nqs.osdi`, and the cell's netlist `cell.sp` as extracted from the kit's `sg13g2_stdcell.spice`. Every deck loads the models with `pre_osdi ./psp103.osdi` and `pre_osdi ./psp103_nqs.osdi` inside `.control`, reads `cornerMOSlv.lib` at the corner's section, sets `.temp`, and runs with `set num_threads=1`. The deck templates are in `usher_tables/decks/templates/`.

## Preflight

Every deck passes the preflight before ngspice starts, and a rejected deck is never run. The rules follow "OpenVAF + ngspice: Compile and Simulate Verilog-A Models", section 3 (Netlist Rules for OSDI Models).

| Rule | Rejected case in `tests/cases/preflight/` |
|---|---|
| the kit's `.spiceinit` lies beside the deck, byte for byte | `no_spiceinit/` |
| every `pre_osdi` is inside `.control`, comes first there, and names `./FILE` present in the folder | `osdi_absolute.sp`, `osdi_outside_control.sp` |
| instances of compiled devices start with N | `instance_m.sp` |
| each `.model` type is a module exported by an `.osdi` file that the deck loads | `model_misnamed.sp` |

Module names are read from the `OSDI_DESCRIPTORS` table of each file through `ctypes`. The kit's files are OSDI 0.4 and export `PSP103VA` and `PSPNQS103VA`. The preflight follows `.lib` and `.include` through the source path that `.spiceinit` sets, so the kit's model files are checked too.

## Decks

A cell is measured by three ngspice runs, one after the other. `usher measure` writes each deck just before it runs it, because the timing deck's windows come from the probe's results, so the plan's separate `usher deck` step is part of `usher measure`.

| Deck | Contents |
|---|---|
| `prepare.sp` | the probe at the four grid corners in every side state, pin capacitance, and the sequence that sets each leakage state |
| `leakage.sp` | an operating point for each leakage state |
| `timing.sp` | one transient for each grid point, looped with `alter` on the input sources and load capacitors |

The thresholds, slew derate and units come from the header of the corner's own kit library (`typ_1p20V_25C` for `typ`, `slow_1p08V_125C` for `slow`, `fast_1p32V_m40C` for `fast`) through `build/kit/CORNER.json`, and the supply and temperature from its nominal conditions. The input is a straight ramp whose span between the slew thresholds equals the index value divided by the derate, so a 20 to 80 % library has a full ramp of 1/0.6 times the index value.

## Cell kinds

The stimulus of a cell follows from its kind, which is read from the storage group of the kit's Liberty (`ff`, `latch` or `statetable`) and the pin functions. A cell with a group of another kind, or a statetable that is not a clock gate, stops with an error that names the cell. The kinds are in `usher_tables/stimulus.py`.

| Kind | Cells | Arcs | Stimulus of one transient |
|---|---|---|---|
| flip-flop (`ff`) | `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1` | clock to each output (`rising_edge`), each clear or preset pin (`clear`, `preset`), under a `when` for each level of a pin that it overrides and, where `usher_tables/arcs.toml` names the pin, of the clock, and its release while an overridden pin is asserted | clear, store 0 with one clock edge, clock in 1 and then 0 in each candidate data path, then each asynchronous edge from the opposite stored value in each candidate side state, and its release where the state holds the other pin asserted |
| latch (`latch`) | `sg13g2_dllr_1` | data to each output (`combinational`), enable to each output (`falling_edge` for an active-low enable), clear and preset | as the flip-flop, with the enable in place of the clock, and before the enable edges the latch is opened and D rises and falls |
| clock gate (`statetable` with `clock_gating_integrated_cell`) | `sg13g2_slgcp_1` | CLK to GCLK (no `timing_type`) | in each enabling side state of GATE and SCE, set while CLK is low, CLK rises and falls |
| combinational (no storage group) | `sg13g2_inv_1` | each input to each output that its function names | in each side state that lets the input move the output, the input rises and falls |

A flip-flop whose next state has more than one data input has a data path for each input that decides the stored value at some level of the others. For the scan flip-flop `sg13g2_sdfbbp_1` (`(SCE*SCD)+(!SCE*D)`) these are D with SCE low, SCD with SCE high, and SCE itself where D and SCD differ, six side states of the clock in all. They are probed like the side states of an asynchronous pin, and CLK to Q is written as one timing group with no `when`, which holds the slowest path, because signoff requires each delay to be the slowest that its `when` allows.

The state while clear and preset are both asserted comes from `clear_preset_var1` and `clear_preset_var2`. For `sg13g2_sdfbbp_1` they are H and L, so the preset wins: Q is high and Q_N low, as with SET_B alone. SET_B therefore moves the outputs with RESET_B at either level, and its arcs are written once for each level of RESET_B:

| SET_B edge | RESET_B | Q | Q_N | Timing groups, each with its `when` and `sdf_cond` |
|---|---|---|---|---|
| falls | high | rises | falls | `preset` on Q and `clear` on Q_N, `when : "RESET_B"` |
| falls | held low | rises | falls | `preset` on Q and `clear` on Q_N, `when : "!RESET_B"` |
| rises | held low | falls | rises | `clear` on Q (`negative_unate`) and `preset` on Q_N (`positive_unate`), `when : "!RESET_B"` |

RESET_B moves neither output while SET_B is low, in either direction, so its arcs hold only with SET_B high and carry no `when`. A pair other than H with L or L with H (X, N, T, or a missing attribute) leaves one output undefined, and then each asynchronous pin is measured with the other released and no arc is written under a `when`. The state with both asserted is one of the leakage states either way.

The assertion of SET_B is split by the level of RESET_B because the two levels give different delays. At 0.174 ns and 23.4 fF of `typ`, SET_B to Q rise is 246.51 ps with RESET_B held low and 243.48 ps with it released, in the slowest of the 16 levels of CLK, D, SCD and SCE (the decks of `tests/test_second.py`, run with `pytest -s` on the tree of commit 05b137f). A first build wrote one group without a `when` that held the slower state, and signoff's arcs check failed it at `fast`. signoff drives SET_B only with RESET_B released, and at 1.885 ns and 9.4 fF the table gave 325.1 ps for SET_B to Q_N fall against 303.5 ps in ngspice (+7.1 %, run of `signoff run signoff/full.toml` on the tree of commit 4113010). With the split, each table holds the slowest state of its own level.

The enable edge of the latch is measured with D already changed, so the output moves when the latch opens. The clock gate's statetable is read as a latch that is open while CLK is low, whose data is the sum of the rows that set the internal node high (`GATE | SCE` for `sg13g2_slgcp_1`). A statetable whose rows miss an input state, give one state twice, or change the node while CLK is high stops the cell.

## Timing transient

One transient measures every edge of every output at one grid point, in the order of the table above. Edges that are not measured use the fastest index value. An open latch is closed before its data returns to the idle level, so that the two never race.

Every output carries the grid point's load. The plan asked for the other outputs to be left open, but signoff's arcs check loads them, and the open output changes the answer. At 18.6 ps and 39 fF, CLK to Q rise of `sg13g2_dfrbp_1` is 290.1 ps with Q_N open and 280.1 ps with Q_N loaded (`python scripts/method_figures.py qn-load`, run on commit 63cde29), because the slow edge of a loaded Q_N lowers the Miller load on the slave node.

Each edge starts after the previous edge and the outputs have settled. The settling time is sized from the grid point: the probe's delay and transition at the four grid corners are interpolated to the point, and the window is twice the delay plus five transitions. The levels of every output are read before and after each edge that can move an output, and an output more than 5 % of VDD from a rail there stops the cell with an error naming the point. The output edge direction is taken from these levels, and the sense of each arc is derived from it.

The largest time step is 20 ps. Across each measured output edge, a source of marks (a flat PWL with a point every twelfth of the expected transition, at most 400 points) places breakpoints so that the slew between 20 and 80 % is resolved. A deck has eight mark sources, or as many as its busiest transient has measured edges, and every transient empties the sources that it does not use, so that no breakpoint is carried over from the transient before. The marks were compared with a 0.2 ps step and no marks at three grid points of `sg13g2_dfrbp_1` (18.6 ps and 6.6 fF, 174 ps and 39 fF, 640.8 ps and 108 fF) in `python scripts/method_figures.py marks`, run on commit 63cde29. Transitions agreed within 0.16 ps (0.12 %) and delays within 0.66 ps (0.10 %), and the marked run took 7.7 s of wall time against 359 s, with the runs side by side on a shared machine. A run with a 2 ps step and no marks was aborted by ngspice (timestep too small), so no comparison with a 2 ps step is given.

A `meas` that fails, an output that never crosses, a transition of zero or less, or a transient that ngspice aborts stops the cell with an error that names the arc and the grid point, and nothing is written for that cell.

## Side states

The delay of an asynchronous arc depends on the clock and data levels, and the delay of the clock gate on which of GATE and SCE enables it. The probe runs every side state at the four grid corners. A state becomes a candidate where its delay, or its transition of one output edge, is the largest of an arc at one corner, unless a state already chosen is within 0.2 % there. Every candidate is measured at every grid point. The plan measured the smallest and the largest grid corner and kept the one state with the largest delay summed over the two. For RESET_B to Q_N that rule keeps CLK=1 D=0, which at 18.6 ps and 180 fF is 2.7 % faster than the slowest state, CLK=0 D=1. These delays come from `python scripts/method_figures.py side-state`, run on commit 63cde29.

The pick is made for each arc and `when` on its own, among the states that make its edge. SET_B of `sg13g2_sdfbbp_1` has 32 side states (CLK, D, SCD and SCE, with RESET_B high or low). Its assertion under `when : "RESET_B"` is picked among the 16 with RESET_B high, and its assertion and release under `when : "!RESET_B"` among the 16 with RESET_B low. The release on Q is slower than the assertion, so a pick over all edges of the pin would keep only the slowest release state.

A side state is a candidate only if it keeps the stored value that the measured edge must change. For the reset of `sg13g2_dllr_1` the open latch with D low is left out, because it would lose the stored 1 before RESET_B falls, so three of the four states are candidates.

The delay table holds the delay of the slowest candidate, and the transition table holds the largest transition over the candidates, so that both are the worst case of the arc and a table has no step where two states cross. The two need not come from one state, and the table must also stay within the arc limit (5 % or 2 ps) of the slowest state's own transition, which the correlation report compares too. The probe therefore stops a cell where, at a grid corner, an arc's largest transition lies above the slowest state's own by more than the arc limit, and it names the remedy. signoff's arcs check is looser here: in the full run of `doc/results.md` at commit 5b51c00, each of its slew items gave the range over the side states that it ran (82.08 to 94.53 ps for SET_B to Q_N fall of `sg13g2_sdfbbp_1` between points at `typ`, where the table gives 93.51 ps). The pin's arcs are then split by the level of the clock in `usher_tables/arcs.toml`, one timing group a level (`when : "CLK"` and `when : "!CLK"`), because the output switches through other devices with the clock high and low. At 0.6408 ns and 1 fF, RESET_B to Q fall of `sg13g2_dfrbp_1` is slowest with CLK high (447.27 ps, transition 15.05 ps), while with CLK low it is faster (401.6 ps) with a transition of 17.92 ps (`python scripts/method_figures.py transition-rule`, run on commit 6745ea5). The group under `when : "CLK"` holds 447.27 ps and 15.05 ps, and the one under `when : "!CLK"` 401.6 ps and 17.92 ps.

RESET_B of `sg13g2_dfrbp_1` and `sg13g2_dfrbpq_2` is split so. RESET_B of `sg13g2_dllr_1` and RESET_B and SET_B of `sg13g2_sdfbbp_1` stay whole. The probe's check reads the transition of the state with the largest delay over every probed state, and the correlation report that of the slowest candidate. In the probes of commit 3fc37a5 at `typ`, `slow`, `fast` and `cal_ss` (`python scripts/transition_gaps.py CELL CORNER OUTPUT`), the split arcs stay within 0.01 of the limit. Of the arcs left whole, the closest is SET_B to Q_N fall of `sg13g2_sdfbbp_1` under `when : "RESET_B"` at `typ`, 2.5074 ns and 1 fF, at 0.94 of the limit (74.50 ps against 71.15 ps in the slowest state), and RESET_B of `sg13g2_dllr_1` reaches 0.65 at `cal_ss`. Note that a state within 0.2 % of the slowest delay can hold a much shorter transition. At `slow`, 2.5074 ns and 1 fF, SET_B to Q of `sg13g2_sdfbbp_1` under `when : "RESET_B"` is slowest with CLK low, and the CLK-high states come within 0.2 % of its delay with a transition of 33.37 ps against 44.34 ps (the message of `usher measure` at commit 9cca462, whose check took the least transition within 0.2 % of the slowest delay). A deck that ranked those states the other way would read 33.37 ps against the table's 44.34 ps. SET_B is not split by CLK because its six timing groups of about 2.2 KB each would take the 37.8 KB cell file of `sg13g2_sdfbbp_1` at `fast` past the 50 KB limit (an estimate from the sizes of the written groups, with no such file written).

A state that is slowest only between the grid corners is not a candidate. The clock gate is an example: at 0.3294 ns and 39 fF the table holds 269.66 ps for CLK to GCLK rise, while its own deck (see Second simulations) gives 272.13 ps with SCE alone enabling it and 270.29 ps with GATE, 0.9 % above the table and within the arc bound (`pytest -s tests/test_second.py`, run on commit ab881cb).

## Capacitance and leakage

Pin capacitance is the charge drawn from the pin's source over one edge, divided by VDD, in every state of the other inputs. The edge is the fastest index value, and marks hold the time step at a hundredth of the ramp across it. On the plain 2 fF capacitor of `tests/cases/measure/plain_cap.sp`, both edges read 0.02 % low with the marks, while without them the rising edge read exactly and the falling edge 6.45 % low (`python scripts/method_figures.py capacitor`, run on commit 63cde29). `rise_capacitance` and `fall_capacitance` are the largest over those states, the `_range` attributes hold the least and the largest, and `capacitance` is the larger of the two.

Leakage is measured in two steps, because a storing cell is bistable and a plain operating point may settle in either state. The transient in `prepare.sp` sets each state with the same sequence as the timing decks and reads the level of every node of the cell at its end. `leakage.sp` then solves an operating point for each state with those levels as `.nodeset`, and Q and Q_N must lie within 10 % of the rails that the state's `when` names. The leakage power is the power drawn from all sources (the supply, and the inputs held high), and `cell_leakage_power` is the mean over the states. An average of the supply current over a quiet window after the sequence was tried first, and it settles too slowly. In the state `!CLK&!D&RESET_B&Q&!Q_N` the average is 104 % above the operating point from 0.02 to 0.1 µs after the last input edge, and still 0.4 % above it, and falling, from 8 to 10 µs. In `!CLK&!D&RESET_B&!Q&Q_N` it stays 0.4 % below the operating point over the whole 10 µs (`python scripts/method_figures.py leakage-average`, run on commit 63cde29).

## Grid

One grid serves every corner of a cell. `usher grid` starts from the index values of the cell's own tables in the kit (the 7 by 7 delay template for most cells, loads to 600 fF for `sg13g2_dfrbpq_2`) together with the points that the cell already has in `usher_tables/grids.toml`. It first splits every interval wider than the dense scans below covered. It then measures the grid and the checked points, and splits each interval in which bilinear interpolation of any table passes the target at a checked point. It repeats until no checked point passes the target, at most four rounds, and writes the result to `usher_tables/grids.toml`, keeping the points of the other corners.

The checked points are the arithmetic and the geometric middle of every interval, along either axis and both, which is 412 points on a 7 by 9 grid. A failed interval is split at its geometric middle, rounded to four significant digits, because the kit's index values are spaced geometrically and the error across a load interval is close to logarithmic in shape. A failed point inside a grid cell in both axes splits only the axis whose points on the edges of the cell (the same value at the grid values around it) fail too, and both axes when neither does. None of the checked points is an unseen point of the gate in the next section.

| Setting of `usher_tables/grid_check.toml` | Value |
|---|---|
| `target`, share of the arc limit (5 % or 2 ps) that a checked point may reach | 0.92 |
| `widest_load`, widest load interval, as the ratio of its ends | 12.2 |
| `widest_input_transition`, widest input-transition interval, as the ratio of its ends | 5.194 |

### Target

The worst point of a grid cell can lie above every checked point. In `sg13g2_slgcp_1` CLK to GCLK `rise_transition` at `typ`, the grid cell from 1.263 to 2.5074 ns and 1 to 12.2 fF reached 1.006 of the bound at its worst checked point and 1.046 at 1.884 ns and 4.30 fF, while the arithmetic midpoint that the earlier check ran stood at 0.915. A checked point must therefore stay below the arc limit divided by the largest ratio of a grid cell's worst point to its worst checked point.

`scripts/grid_scan.py` measures that ratio. For each cell it runs the probe, the grid and the checked points, and then 6 by 6 points inside each chosen grid cell, spaced geometrically at 1/12, 3/12 and so on to 11/12 of each interval. The chosen grid cells are the widest load interval at the widest input-transition interval by ratio (0.0186 to 0.0966 ns) and by span (the last one), and the grid cells of each table kind (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) whose checked points came nearest the bound. For every table in a scanned grid cell, the ratio is its worst point, scan and checked points together, over its worst checked point. The target counts only the tables whose worst point reaches 0.5 of the bound, because a ratio of two small errors says nothing about a point near the limit (the largest such ratio was 2.74, at 0.11 of the bound).

| Cell | Grid scanned | Grid cells scanned | Tables at 0.5 or more | Largest ratio there | Worst point of the scans |
|---|---|---|---|---|---|
| `sg13g2_dfrbp_1` | 7 by 9 | 5 | 10 of 60 | 1.046, RESET_B to Q_N `rise_transition` | 0.632, CLK to Q_N `fall_transition` |
| `sg13g2_dllr_1` | 7 by 9 | 4 | 4 of 80 | 1.054, RESET_B to Q_N `rise_transition` | 0.780, RESET_B to Q `fall_transition` |
| `sg13g2_slgcp_1` | 7 by 8 | 4 | 10 of 16 | 1.039, CLK to GCLK `rise_transition` | 1.046, CLK to GCLK `rise_transition` |
| `sg13g2_inv_1` | 13 by 10 | 6 | 10 of 24 | 1.025, A to Y `fall_transition` | 0.686, A to Y `rise_transition` |
| `sg13g2_sdfbbp_1` | 7 by 9 | 3 | 10 of 72 | 1.078, SET_B to Q `rise_transition` (RESET_B=1) | 0.797, SET_B to Q_N `fall_transition` (RESET_B=1) |
| `sg13g2_dfrbpq_2` | 7 by 7 | 3 | none within 12.2 | 1.327 over 1 to 46.8 fF, CLK to Q `rise_transition` | 1.085, CLK to Q `rise_transition` at 2.368 ns and 17.9 fF |

The ratio grows with the width of the interval. Over load intervals of up to 12.2 it stayed at or below 1.078, so the target is 0.92 (100 / 1.078, rounded down). The one wider interval scanned, 1 to 46.8 fF of `sg13g2_dfrbpq_2`, reached 1.33, because the rise transition of its output stage bends sharply near 18 fF, between the two middles at 6.8 and 23.9 fF. That grid cell also held a miss of the landed grid at `typ` (1.085 of the bound). Rather than lower the target for every cell, the check admits load intervals up to 12.2, the widest interval that the admitted scans covered, and splits a wider one at its geometric middle before the target applies. Every grid cell that the scans chose lay in the lightest load interval of its cell, where the checked points of every table kind came nearest the bound.

The scans ran at `typ` on commit c861b90, one command a cell, with `--worst 1` for `sg13g2_sdfbbp_1` and `sg13g2_dfrbpq_2`, `--worst 2` for `sg13g2_dfrbp_1` and `sg13g2_dllr_1`, and `--worst 3` for `sg13g2_slgcp_1` and `sg13g2_inv_1`:

```
python scripts/grid_scan.py build/scans --cell sg13g2_slgcp_1 --jobs 1 --worst 3
python scripts/grid_scan.py build/scans --summary --widest-load 12.2 --check usher_tables/grid_check.toml
```

The summary wrote `usher_tables/grid_check.toml`. The scans took 216 s (`sg13g2_slgcp_1`, one core) to 1516 s (`sg13g2_sdfbbp_1`, four cores) and are not part of CI.

### Grids

| Cell | Grid | Points added by this check | Worst checked point at `typ`, last round | At `cal_ss` |
|---|---|---|---|---|
| `sg13g2_dfrbp_1` | 7 by 9 | none | 0.62, CLK to Q_N `fall_transition` | 0.65, CLK to Q_N `fall_transition` |
| `sg13g2_dllr_1` | 7 by 9 | none | 0.77, RESET_B to Q `fall_transition` | 0.77, RESET_B to Q `fall_transition` |
| `sg13g2_slgcp_1` | 8 by 9 | 1.78 ns, 3.493 fF | 0.44, CLK to GCLK `cell_fall` | 0.43, CLK to GCLK `cell_fall` |
| `sg13g2_inv_1` | 13 by 10 | none | 0.68, A to Y `rise_transition` | 0.78, A to Y `rise_transition` |
| `sg13g2_dfrbpq_2` | 7 by 8, loads to 600 fF | 6.841 fF (the split of 1 to 46.8 fF) | 0.68, CLK to Q `rise_transition` | not run |
| `sg13g2_sdfbbp_1` | 7 by 9 | none | 0.75, SET_B to Q_N `rise_transition` (RESET_B=0), from the scan run | not run |

The figures are the last lines of `usher grid --corner CORNER --cell CELL --jobs N` on the working trees of commits c861b90 and 4bb8076. `sg13g2_slgcp_1` and `sg13g2_inv_1` at `typ` and `cal_ss` and `sg13g2_dfrbp_1` at `typ` ran with the target of 0.92. `sg13g2_dllr_1` and `sg13g2_dfrbpq_2` ran with 0.94, the target of the first five scans, and their worst checked points lie below 0.92, so the final target adds no point to them. `usher grid` was not run on `sg13g2_sdfbbp_1`. Its figure is the first round of the check taken from its scan run, which simulates the same probe, grid and checked points with the same code, and it stands below the target. The corners `slow` and `fast`, and `cal_ss` where the table says so, were checked with the earlier rule only (the arithmetic midpoint against the full limit, with the figures of commits 5054903 to abaaab6: at most 0.89 for `sg13g2_slgcp_1` at `slow`, 0.85 for `sg13g2_dfrbpq_2` at `cal_ss`).

Dense scans of the new grids of the two cells that changed, at `typ` on commit 4bb8076 (`python scripts/grid_scan.py build/scans_after --cell CELL`, `--worst 3` and `--worst 2`), found no point past the limit:

| Cell | Grid cells scanned | Tables | Worst point of the scans |
|---|---|---|---|
| `sg13g2_slgcp_1` | 7, the grid cell of the miss above (1.78 to 2.5074 ns, 3.493 to 12.2 fF) among them | 28 | 0.439, CLK to GCLK `cell_fall` at a checked point |
| `sg13g2_dfrbpq_2` | 4, both halves of the split 1 to 46.8 fF interval among them | 24 | 0.682, CLK to Q `rise_transition` at a checked point |

In both scans no scan point lay above the worst checked point of its grid cell.

## Correlation

Every written delay and transition table is judged at points that the grid never saw. In each cell of a table's grid the unseen point lies a third of the way from the lower index value to the upper one in both axes, taken geometrically, so a 7 by 9 grid gives 48 points and every interval of both axes holds one, the last ones included. `usher grid` measures the grid points and the arithmetic and geometric middles of the intervals, so it never runs one of these points.

At `typ` the points run in the cell's own timing deck with the side states (`sides.json`) and timing windows (`windows.json`) that `usher measure` kept with the tables, so the stimulus is that of the grid points. At `ro_mid_ss` they run on the halfway die, and a probe on that die chooses the side states and sizes the windows, so the direct runs follow the die's own slowest states and not those of `typ` or `cal_ss`. Each table is interpolated bilinearly at the point, as OpenSTA does, and compared with the run. The delay is that of the slowest side state and the transition is the largest over the same states, as in the tables. The report also compares the transition tables with the slowest state's own transition.

| Corner | Points | Misses | Worst against the bound | Median absolute error |
|---|---|---|---|---|
| `typ` | 2384 at 44 tables | 0 | 0.62 (`sg13g2_dllr_1` RESET_B to Q fall transition at 1.587 ns and 1.88 fF, -3.08 %, -1.97 ps) | 0.25 % |
| `ro_mid_ss` | 2384 at 44 tables | 0 | 0.75 (the same entry, -3.73 %, -2.52 ps) | 0.26 % |

The figures come from the run of `make -j3`, `signoff run signoff/usher.toml` (`SIGNOFF PASS`) and `make report` on a clone of commit dd7ec1b, whose report was written again with `usher correlate --report` at commit d7e46e0, which changes only the report's comparison with the kit (its report is `doc/correlation/report.md`). The split of RESET_B of `sg13g2_dfrbp_1` by CLK gives that cell four tables more than in the run of commit 8347315. Before the grid check of that commit, the worst point at both corners was `sg13g2_slgcp_1` CLK to GCLK rise transition at 1.587 ns and 2.30 fF (0.77 and 0.87 of the bound, in the run at commit 4a5f6ae). The kit's own tables, against the same direct runs at the unseen points of `typ`, give a median absolute error of 2.35 % and a worst of -26.52 %, where a table under a `when` that the kit does not split is compared with the kit's table of the arc with no `when`. At `ro_mid_ss` the plain scale `k * D_typ` gives a median absolute error of 0.69 % and a worst of -14.49 %, with 137 points past the bound, where the sensitivity scale gives 0.26 % and +7.46 % (under the 2 ps floor) with none.

## Liberty

`usher write` writes one cell per file, `build/lib/CORNER/cells/CELL.lib`, with a header built from the kit facts, a table template of the cell's grid, the leakage states, the pin capacitances, the timing groups and the storage group (`ff`, `latch` or `statetable`) as the kit gives it. A file of 50 KB or more is refused. The `timing_sense` of each arc is the one measured, and it must equal the sense that the cell's logic implies, or the cell is stopped. The clock gate keeps `clock_gating_integrated_cell`, the `clock_gate_*_pin` flags, its internal pin and `state_function`, so that OpenSTA and Yosys read it as a clock gate. `make` joins the cell files under one header into `build/lib/CORNER/usher_CORNER.lib`.

The kit's `sg13g2_dllr_1` has no arc for RESET_B rising while the latch is open with D high, although Q then rises (220.16 ps at 0.174 ns and 23.4 fF, from the deck of `tests/test_second.py`, run with `pytest -s tests/test_second.py` on commit ab881cb). The written library leaves it out too. Liberty's `clear` arc describes the asserting edge only, so the release could be written only as a separate RESET_B to Q arc, and OpenSTA would then time a path from the reset net through every open latch. The release of an asynchronous reset is timed by recovery and removal checks against the enable, which come with the constraint tables of the next release.

The release of SET_B in `sg13g2_sdfbbp_1` while RESET_B is held low is written, although the kit's library has no such arc. It differs from the latch's release in that no clock or data pin takes part. The `ff` group's `clear_preset_var1` defines Q on both sides of the edge, and Q follows the clear as soon as SET_B lets go. The arc is therefore a plain asynchronous arc of its own timing type (`clear` on Q, because Q falls), and the `when` and `sdf_cond` name the one state in which it happens.

Without vectors, signoff's arcs check takes its sequences from the Liberty function, whose state is unknown while clear and preset are both active, so it never moves SET_B while RESET_B is low. `signoff/sdfbbp_both_asserted.toml` therefore judges the four groups under `when : "!RESET_B"` from vectors of its own. They set and clear the cell once, then hold RESET_B low through all 16 levels of CLK, D, SCD and SCE while SET_B is asserted and released, and the kit's Verilog models give the state with both pins low (Q = 1). Vectors turn off signoff's constraint runs for the cell and reach only the side states that they visit, so the configuration judges `sg13g2_sdfbbp_1` alone, from its per-cell files, and `signoff/full.toml` stays the sign-off of everything else.

The project's bilinear lookup, which the grid refinement and the scale use, agrees with OpenSTA's: `tests/test_sta.py` runs `report_dcalc` (`tests/sta/dcalc.tcl`) on the inverter's `typ` sample at 0.5 ns and 50 fF and at 2.0 ns and 250 fF, off the grid in both axes and in the last interval of each, and the delays and slews of both edges agree within 1e-5.

`usher worst` merges libraries of several corners entry by entry, keeping the largest delays and transitions for setup, and `usher worst --early` keeps the least delays, transitions and pin capacitances for hold. `make worst` merges `typ`, `slow` and `fast` both ways, into `build/lib/worst/usher_worst.lib` and `build/lib/worst/usher_worst_early.lib`, and reads each with OpenSTA through `tests/sta/read_library.tcl`, which fails on any warning. The two go to OpenSTA as `read_liberty -max` and `read_liberty -min`. The merged library keeps the header and operating conditions of its first input, and its `comment` says so.

## Second simulations

Figures that signoff does not simulate again, and one arc of each new kind, are compared with decks of their own in `tests/cases/second/`, which include the kit's SPICE file directly and share no code with the deck writer. Each comparison holds within 1 %, while the rise and fall delays of the arc differ by more than 3 %, so a swapped edge or a factor of 2 fails.

| Test | Deck | Figure |
|---|---|---|
| `tests/test_second.py::test_latch_d_to_q_against_its_own_deck` | `dllr_d_to_q.sp`: gate held open, D driven alone | D to Q rise and fall at 0.174 ns and 23.4 fF |
| `tests/test_second.py::test_clock_gate_against_its_own_deck` | `slgcp_clk_to_gclk.sp`: each enabling state set while CLK is low | CLK to GCLK rise and fall at 0.3294 ns and 39 fF, the slowest state |
| `tests/test_second.py::test_scan_flip_flop_set_against_its_own_deck` | `sdfbbp_set_to_q.sp`: SET_B asserted in each of the 16 levels of CLK, D, SCD and SCE, with RESET_B released and with RESET_B held low | SET_B to Q rise at 0.174 ns and 23.4 fF under each `when`, the slowest state of each |
| `tests/test_second.py::test_scan_flip_flop_set_release_against_its_own_deck` | `sdfbbp_set_release.sp`: SET_B asserted and released with RESET_B held low, in each of the 16 levels of CLK, D, SCD and SCE | SET_B release to Q fall and to Q_N rise at 0.174 ns and 23.4 fF, the slowest state |
| `tests/test_second.py::test_unseen_clk_to_q_against_its_own_deck` | `dfrbp_clk_to_q.sp`: reset released, D set, then two CLK edges of the point's ramp | the direct run of `usher correlate` for CLK to Q rise and fall of `sg13g2_dfrbp_1` at the unseen point 0.4112 ns and 46.2 fF (416.99 ps and 374.43 ps against 416.96 ps and 374.30 ps in its own deck, run with `pytest -s tests/test_second.py -k unseen` on commit 849d616) |
| `tests/test_second.py::test_clock_gate_transition_between_grid_points` | `slgcp_gclk_transition.sp`: each enabling state set while CLK is low, 1 ps step | CLK to GCLK delays and transitions of the written `typ` table at 1.9 ns and 4.4 fF, between grid points, against the arc limit, after the deck is held to the table within 1 % at two grid corners of the cell (73.83 ps in ngspice against 73.07 ps in the table for `rise_transition`, -1.03 %; 69.99 ps and -5.20 % on the grid of commit 124a8ef) |
| `tests/test_second.py::test_reset_transition_holds_every_clock_level` | `dfrbpq_reset_to_q.sp`: Q stored high, then RESET_B falls in each of the four levels of CLK and D, at `slow` | RESET_B to Q of the written `slow` library of `sg13g2_dfrbpq_2` at 18.6 ps and 1 fF: each delay table within 1 % of the slowest state that its `when` allows, and each `fall_transition` within the arc limit of the largest over those states (25.83 ps under `when : "!CLK"` against 25.84 ps, and 23.49 ps under `when : "CLK"` against 23.49 ps; the library of commit 6c5ca27, with no `when`, held 23.49 ps against 25.84 ps, -9.10 %) |
| `tests/test_measure.py::test_capacitance_of_each_edge` | `tests/cases/measure/cap_and_res.sp`: 2 fF and 1 Mohm | rise and fall capacitance against a hand calculation |

## Ring oscillator and scale

The ring is an odd chain of `sg13g2_inv_1` (11 stages unless `usher ring --stages` says otherwise), each stage loaded by the next and by the wire capacitance that `--wire` gives. It starts from `.ic` on alternate nodes, runs 30 periods with a 1 ps step, and its period is the mean interval of 20 rising edges of node 0 after the first three. A ring that stops, or gives fewer edges, is an error. The ring runs at 1.2 V and 25 °C, the conditions of `typ`, on a kit section of `cornerMOSlv.lib` or on a halfway die, which is `mos_tt` followed by one `.param` line for every parameter that differs between `mos_tt` and the kit section, set to the mean of the two.

| Die | Period (ps) | k | a |
|---|---|---|---|
| `mos_tt` | 580.43 | 1 | 0 |
| `mos_ss` | 712.86 | 1.2281 | 1 |
| `mos_ff` | 468.52 | 0.8072 | 1 |
| `mid_ss` | 642.74 | 1.1073 | 0.4705 |
| `mid_ff` | 521.20 | 0.8980 | 0.5292 |

These periods come from `usher ring --die DIE` at commit a2e39cb, and `python scripts/scale_figures.py` gave the same at commit 24a8ee1. Every other figure of the scale is a ratio of ring periods, so an error shared by all rings would cancel. The period at `mos_tt` is therefore held against the inverter's own `typ` table: 11 times the sum of its rise and fall delay, at its input capacitance (plus the wire) and the ring's measured transition, must lie within 15 % of the period. `usher ring --check` makes this check in the build, and it gave -3.1 %.

`usher scale --period P --corner CORNER` takes `k = P / P(mos_tt)` and the position `a = (k - 1) / (k_ss - 1)` of the die along the ring axis, with `k_ss` the ratio of the ring at mos_ss (a fast die uses mos_ff). Each entry of a time table is written as `D_typ + a (D_cal - D_typ)`, where `D_cal` is the entry of `cal_ss` (mos_ss at 1.2 V and 25 °C) on the same grid, so each entry moves with its own sensitivity to the ring period. Leakage moves geometrically, `L_typ (L_cal / L_typ) ** a`, because it is exponential in the threshold voltage, and pin capacitance is that of `typ`. A period past 1.1 of the way to mos_ss or mos_ff is refused with the accepted range in picoseconds, so a slipped unit (642.8 ns for 642.8 ps) never reaches a library. A cell that `cal_ss` lacks, or whose arcs differ, is left out of the scaled library with its reason, and only unequal index values stop the scale.

At `ro_ss` the die is the calibration section itself (`a` = 1), so that corner checks the characterisation of `cal_ss`, not the scale. `ro_mid_ss` is a die that the scale never saw, and signoff's arcs check simulates that die directly. In the run of `signoff run signoff/usher.toml` on commit a2e39cb, every arc of the four cells passed at `ro_mid_ss` and `ro_ss`.

### Plain scale against the entry's own sensitivity

The plain scale `k D_typ` was compared with direct runs at four dies, and the sensitivity scale at the two halfway dies, on 3 by 3 points (input transitions 18.6 ps, 216 ps and 2.507 ns, loads 1 fF, 17.3 fF and 300 fF) of every arc of the four cells. The table gives the worst delay error of each arc, `(scaled - ngspice) / ngspice` (`python scripts/scale_figures.py`, run on commit 24a8ee1).

| Arc | plain, mos_ss | plain, mos_ff | plain, mid_ss | plain, mid_ff | sensitivity, mid_ss | sensitivity, mid_ff |
|---|---|---|---|---|---|---|
| `sg13g2_inv_1` A to Y rise | -28.0 % | +28.4 % | -15.5 % | +12.6 % | +1.6 % | +0.8 % |
| `sg13g2_inv_1` A to Y fall | +7.8 % | -8.1 % | +3.6 % | -4.0 % | +1.5 % | +0.8 % |
| `sg13g2_dfrbp_1` CLK to Q rise | -2.7 % | +3.1 % | -0.9 % | +1.4 % | +0.5 % | +0.3 % |
| `sg13g2_dfrbp_1` CLK to Q fall | -3.6 % | -3.0 % | -1.3 % | -1.5 % | +0.6 % | +0.4 % |
| `sg13g2_dfrbp_1` RESET_B to Q fall | -4.8 % | -3.2 % | -2.3 % | -1.7 % | +0.3 % | +0.3 % |
| `sg13g2_dllr_1` D to Q rise | -3.2 % | +2.3 % | -1.1 % | +1.2 % | +0.6 % | +0.3 % |
| `sg13g2_dllr_1` D to Q fall | -9.5 % | +5.2 % | -4.6 % | +2.7 % | +0.6 % | +0.3 % |
| `sg13g2_dllr_1` RESET_B to Q fall | -12.1 % | +7.6 % | -6.1 % | +3.8 % | +0.7 % | +0.3 % |
| `sg13g2_slgcp_1` CLK to GCLK rise | -7.6 % | +4.4 % | -3.2 % | +2.7 % | +1.0 % | +0.6 % |
| `sg13g2_slgcp_1` CLK to GCLK fall | -11.9 % | +6.1 % | -5.8 % | +3.3 % | +0.8 % | +0.5 % |

The worst plain errors lie at the slowest input transition, where the delay follows the input ramp and the switching threshold of the first stage more than the drive current that the ring measures. Transitions fared worse under the plain scale, up to 18.2 % at mos_ff. Of the 90 entries at each halfway die, the plain scale missed the bound of 5 % or 2 ps on 4 delays and 10 transitions at `mid_ss` and on 1 delay and 12 transitions at `mid_ff`, while the sensitivity scale missed on none, with its largest error +1.6 % (delay) and +1.5 % (transition).

The reference ring must carry the wiring of the ring on the die, or a typical die reads as slow. `tests/test_scale.py::test_wired_reference_gives_a_factor_of_one` simulates the ring with 2 fF of wire a stage: against a wired reference a typical die gives `k` = 1 within 0.1 %, and against a bare one it reads more than 5 % slow. `usher scale` refuses rings of unequal stages, cell or wire.

## Planted faults

`signoff/usher.toml` plants four faults, each a patch in `tests/faults/` applied to a copy of the project.

| Fault | Build | Caught on |
|---|---|---|
| `swap_rise_fall.patch`: the writer swaps `cell_rise` and `cell_fall` on CLK to Q of `sg13g2_dfrbp_1` | `make rewrite` | `arcs:sg13g2_dfrbp_1/typ/delay/CLK-Q/rise` |
| `dfrbp_master_length.patch`: the netlist extraction doubles the length of XP8 of `sg13g2_dfrbp_1` | `make remeasure REMEASURE=sg13g2_dfrbp_1` | `arcs:sg13g2_dfrbp_1/typ/delay/CLK-Q/rise` |
| `dllr_reset_sense.patch`: the writer flips `timing_sense` of RESET_B to Q of `sg13g2_dllr_1`, after the sense guard | `make rewrite` | `liberty:sg13g2_dllr_1/typ/senses` |
| `scale_ns_for_ps.patch`: after the range check, the scale reads the period in ns where ps is meant | `make rescale` | `arcs:sg13g2_inv_1/ro_mid_ss/delay/A-Y/rise` |

`signoff/full.toml` plants `swap_rise_fall.patch` and `dfrbp_master_length.patch` as well, and one fault of its own:

| Fault | Build | Caught on |
|---|---|---|
| `assertion_level_swap.patch`: the writer reads each table under a `when` from the file of the opposite level, so SET_B's assertion of `sg13g2_sdfbbp_1` under `when : "RESET_B"` holds the slower figures with RESET_B held low | `make rewrite` with the six cells | `arcs:sg13g2_sdfbbp_1/typ/slew/SET_B-Q_N@RESET_B/fall/between` |

signoff judges each table at one grid point and one point between grid points a corner, and at most of those the two levels differ by less than the bound. The swap is caught on the transition between points at `typ` (100.7 ps against 94.54 ps in ngspice, +6.6 %, in the fault run of `signoff run signoff/full.toml` on commit 05b137f). `tests/test_write.py::test_scan_flip_flop_cell_file` catches the same patch on every group.

XP8 and XN8 form the master latch's forward inverter, which drives the slave node through the slave transmission gate. The plan allowed either. A doubled XN8 moves CLK to Q fall at 174 ps and 1 fF by +3.4 % only, inside the 5 % bound, while a doubled XP8 moves CLK to Q rise at 18.6 ps and 39 fF by +11.1 %, each against the kit netlist with the same probe (`python scripts/method_figures.py netlist-fault`, run on commit 63cde29). The patch therefore doubles XP8.

## Figures

The figures of this document come from `scripts/method_figures.py`, which has one subcommand a study (`qn-load`, `side-state`, `marks`, `capacitor`, `leakage-average`, `netlist-fault` and `transition-rule`). You run it from the top of the checkout with `PDK=ihp-sg13g2` set and the kit facts of `typ` in `build/kit/typ.json`. Every study but `capacitor` measures `sg13g2_dfrbp_1` at `typ` with the project's own decks. You give the output folder after the study, as in `python scripts/method_figures.py marks build/figures/marks`, and the study writes its run folders there and prints its figures. The runs quoted above were made with the earlier command line, which took the study alone and wrote to `build/figures/STUDY/` by default. The commit named with a figure is the commit whose `usher_tables` package ran the study. The script was added after commit 63cde29, and the first six studies were run with it on a clean copy of that commit. `transition-rule` was added later and run on commit ab881cb. The `marks` study takes about 7 minutes and the others from a few seconds to 4 minutes.
