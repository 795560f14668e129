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

The thresholds, slew derate and units come from the kit's `typ` header through `build/kit/typ.json`. The input is a straight ramp whose span between the slew thresholds equals the index value divided by the derate, so a 20 to 80 % library has a full ramp of 1/0.6 times the index value.

## Timing transient

One transient measures every edge of every output at one grid point. It clears the cell, stores 0 with one clock edge, then clocks in 1 and 0, so each output makes both edges on the measured clock edge. For each asynchronous pin it then stores the value opposite to the one the pin forces, sets the side inputs, and asserts the pin with the measured ramp. Edges that are not measured use the fastest index value.

Every output carries the grid point's load. The plan asked for the other outputs to be left open, but signoff's arcs check loads them, and the open output changes the answer. At 18.6 ps and 39 fF, CLK to Q rise of `sg13g2_dfrbp_1` is 290.1 ps with Q_N open and 280.1 ps with Q_N loaded (`python scripts/method_figures.py qn-load`, run on commit 63cde29), because the slow edge of a loaded Q_N lowers the Miller load on the slave node.

Each edge starts after the previous edge and the outputs have settled. The settling time is sized from the grid point: the probe's delay and transition at the four grid corners are interpolated to the point, and the window is twice the delay plus five transitions. The levels of every output are read before and after each edge that can move an output, and an output more than 5 % of VDD from a rail there stops the cell with an error naming the point. The output edge direction is taken from these levels, and the sense of each arc is derived from it.

The largest time step is 20 ps. Across each measured output edge, a source of marks (a flat PWL with a point every twelfth of the expected transition, at most 400 points) places breakpoints so that the slew between 20 and 80 % is resolved. The marks were compared with a 0.2 ps step and no marks at three grid points of `sg13g2_dfrbp_1` (18.6 ps and 6.6 fF, 174 ps and 39 fF, 640.8 ps and 108 fF) in `python scripts/method_figures.py marks`, run on commit 63cde29. Transitions agreed within 0.16 ps (0.12 %) and delays within 0.66 ps (0.10 %), and the marked run took 7.7 s of wall time against 359 s, with the runs side by side on a shared machine. A run with a 2 ps step and no marks was aborted by ngspice (timestep too small), so no comparison with a 2 ps step is given.

A `meas` that fails, an output that never crosses, or a transient that ngspice aborts stops the cell with an error that names the arc and the grid point, and nothing is written for that cell.

## Side states

The delay of an asynchronous arc depends on the clock and data levels. The probe runs every side state at the four grid corners, and each state that is slowest at one corner becomes a candidate, unless a state already chosen is within 0.2 % there. Every candidate is measured at every grid point, and the table takes the slowest, with its transition. The plan measured the smallest and the largest grid corner and kept the one state with the largest delay summed over the two. For RESET_B to Q_N that rule keeps CLK=1 D=0, which at 18.6 ps and 180 fF is 2.7 % faster than the slowest state, CLK=0 D=1. These delays come from `python scripts/method_figures.py side-state`, run on commit 63cde29.

## Capacitance and leakage

Pin capacitance is the charge drawn from the pin's source over one edge, divided by VDD, in every state of the other inputs. The edge is the fastest index value, and marks hold the time step at a hundredth of the ramp across it. On the plain 2 fF capacitor of `tests/cases/measure/plain_cap.sp`, both edges read 0.02 % low with the marks, while without them the rising edge read exactly and the falling edge 6.45 % low (`python scripts/method_figures.py capacitor`, run on commit 63cde29). `rise_capacitance` and `fall_capacitance` are the largest over those states, the `_range` attributes hold the least and the largest, and `capacitance` is the larger of the two.

Leakage is measured in two steps, because a storing cell is bistable and a plain operating point may settle in either state. The transient in `prepare.sp` sets each state with the same sequence as the timing decks and reads the level of every node of the cell at its end. `leakage.sp` then solves an operating point for each state with those levels as `.nodeset`, and Q and Q_N must lie within 10 % of the rails that the state's `when` names. The leakage power is the power drawn from all sources (the supply, and the inputs held high), and `cell_leakage_power` is the mean over the states. An average of the supply current over a quiet window after the sequence was tried first, and it settles too slowly. In the state `!CLK&!D&RESET_B&Q&!Q_N` the average is 104 % above the operating point from 0.02 to 0.1 µs after the last input edge, and still 0.4 % above it, and falling, from 8 to 10 µs. In `!CLK&!D&RESET_B&!Q&Q_N` it stays 0.4 % below the operating point over the whole 10 µs (`python scripts/method_figures.py leakage-average`, run on commit 63cde29).

## Grid

`usher grid` starts from the kit's 7 by 7 delay template, measures the grid and the points halfway between grid points in either axis and both, and adds the midpoint of every interval in which bilinear interpolation of any table misses the arc limits of `signoff/usher.limits.toml` (5 % or 2 ps). It repeats until nothing misses, at most four rounds, and writes the result to `usher_tables/grids.toml`. The midpoints that refine the grid are not a test of unseen points; that gate is not built yet and is listed in `signoff/pending`.

## Liberty

`usher write` writes one cell per file, `build/lib/CORNER/cells/CELL.lib`, with a header built from the kit facts, a table template of the cell's grid, the leakage states, the pin capacitances and the timing groups. A file of 50 KB or more is refused. The `timing_sense` of each arc is the one measured, and it must equal the sense that the `ff` group implies, or the cell is stopped. `make` joins the cell files under one header into `build/lib/CORNER/usher_CORNER.lib`.

## Planted faults

`signoff/usher.toml` plants two faults, each a patch in `tests/faults/` applied to a copy of the project.

| Fault | Build | Caught on |
|---|---|---|
| `swap_rise_fall.patch`: the writer swaps `cell_rise` and `cell_fall` on CLK to Q of `sg13g2_dfrbp_1` | `make rewrite` | `arcs:sg13g2_dfrbp_1/typ/delay/CLK-Q/rise` |
| `dfrbp_master_length.patch`: the netlist extraction doubles the length of XP8 of `sg13g2_dfrbp_1` | `make remeasure` | `arcs:sg13g2_dfrbp_1/typ/delay/CLK-Q/rise` |

XP8 and XN8 form the master latch's forward inverter, which drives the slave node through the slave transmission gate. The plan allowed either. A doubled XN8 moves CLK to Q fall at 174 ps and 1 fF by +3.4 % only, inside the 5 % bound, while a doubled XP8 moves CLK to Q rise at 18.6 ps and 39 fF by +11.1 %, each against the kit netlist with the same probe (`python scripts/method_figures.py netlist-fault`, run on commit 63cde29). The patch therefore doubles XP8.

## Figures

The figures of this document come from `scripts/method_figures.py`, which has one subcommand a study (`qn-load`, `side-state`, `marks`, `capacitor`, `leakage-average` and `netlist-fault`). You run it from the top of the checkout with `PDK=ihp-sg13g2` set and the kit facts of `typ` in `build/kit/typ.json`. Every study but `capacitor` measures `sg13g2_dfrbp_1` at `typ` with the project's own decks. Each writes its run folders under `build/figures/STUDY/` and prints its figures. The commit named with a figure is the commit whose `usher_tables` package ran the study. The script was added after commit 63cde29, and the studies were run with it on a clean copy of that commit. The `marks` study takes about 7 minutes and the others from a few seconds to 4 minutes.
