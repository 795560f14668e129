# usher-tables

usher-tables characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice and writes Liberty that OpenSTA and Yosys read. Every table, capacitance and leakage value in a written library comes from the project's own ngspice runs on the kit's transistor netlists. The kit's Liberty files are read only for their header (thresholds, slew derate, units, index grid) and for the logic of each cell, and the cell area comes from the kit LEF.

This release characterises four cells, one of each kind: the flip-flop `sg13g2_dfrbp_1`, the latch `sg13g2_dllr_1`, the clock gate `sg13g2_slgcp_1` and the inverter `sg13g2_inv_1`, the ring stage. `make` builds them at the typical corner (`typ`: mos_tt, 1.2 V, 25 °C) and at the calibration corner `cal_ss` (mos_ss, 1.2 V, 25 °C), simulates the ring oscillator, and scales `typ` to the ring period of two dies: `ro_ss` (mos_ss) and `ro_mid_ss` (a die halfway between mos_tt and mos_ss, which the scale never saw). The full build adds the double-drive flip-flop `sg13g2_dfrbpq_2`, the scan flip-flop with clear and set `sg13g2_sdfbbp_1`, and the corners `slow` (mos_ss, 1.08 V, 125 °C) and `fast` (mos_ff, 1.32 V, -40 °C). The other cells, corners and parts of the plan are listed in `signoff/pending` with the reason each is open.

This release writes no setup, hold, recovery, removal or minimum pulse width tables. OpenSTA therefore reports every register-to-register path of a design timed with these libraries as unconstrained, and its slack reads as met. The delays and transitions can be used for path delays, but whole paths are not yet held to ngspice, and short paths, such as one inverter driving another, fail the 10 % bound, because each written pin capacitance is the charge of a whole edge, which loads a driver more than its delay shows. A library for timing sign-off also needs the constraint tables of the next release.

## Quick start

You need a machine with `ngspice`, `sta` (OpenSTA), `yosys`, `signoff` and `python3` on the path, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` itself, because the machine default may name another kit. When you call `usher` yourself, set `PDK=ihp-sg13g2` first. The tests stop at once with one line when `PDK_ROOT` does not hold the kit.

| Command | What it does |
|---|---|
| `make` | installs the Python environment in `.venv`, then builds the CI sample: `build/lib/typ/usher_typ.lib`, `build/lib/cal_ss/usher_cal_ss.lib`, the rings in `build/ring/` and the scaled libraries `build/lib/ro_ss/usher_ro_ss.lib` and `build/lib/ro_mid_ss/usher_ro_mid_ss.lib` (`make -j4` measures one cell a core). It ends with the gate on the unseen points at `typ` and `ro_mid_ss` (see Correlation), and fails when a point misses |
| `make report` | after `signoff run signoff/usher.toml`, writes the correlation report `build/report/report.md` with its error histograms |
| `make check` | installs the Python environment if needed and runs the tests (`pytest`) |
| `make worst` | builds `typ`, `slow` and `fast`, merges them into the worst-case libraries `build/lib/worst/usher_worst.lib` (setup) and `build/lib/worst/usher_worst_early.lib` (hold), and reads each with OpenSTA (`tests/sta/read_library.tcl`), which fails on any warning |
| `make full` | `make worst` and the CI sample with `sg13g2_dfrbpq_2` and `sg13g2_sdfbbp_1` added, then `signoff run signoff/full.toml` and `signoff run signoff/sdfbbp_both_asserted.toml` |

`.ci/run` runs the build first (`make -j "$(nproc)"`, the gate included), so that make installs the Python environment as it does on a fresh clone, then `make check`, then `signoff run signoff/usher.toml` and `make report`, prints the report's table of each arc and `signoff/pending`, and fails when any of them fails.

## Sign-off

The project is signed off by the machine's `signoff` command, which this project needs but does not provide. It re-simulates the written library against the kit's netlists and judges logic, Liberty, arcs, the median error against the kit's tables, and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. A configuration's verdict covers only what that configuration judges. `signoff run signoff/usher.toml` can end in `SIGNOFF PASS` while `signoff/pending` still holds rows of the full build (`full:`) and of the plan (`plan:`), because those rows are not about the CI sample. A release is cut only when `signoff/pending` is empty.

```
signoff run signoff/usher.toml
```

`signoff/usher.toml` judges the CI sample and includes the locked limits `signoff/usher.limits.toml` (corners `typ`, `ro_ss` and `ro_mid_ss`, 5 % or 2 ps per arc, 25 % median against the kit). `signoff/full.toml` judges the full build and includes `signoff/full.limits.toml`, which adds `slow`, `fast`, `ro_ff` and `ro_mid_ff`. `signoff/sdfbbp_both_asserted.toml` includes the same limits and judges the arcs of `sg13g2_sdfbbp_1` with RESET_B and SET_B both asserted, which need input vectors of their own (see `doc/method.md`). The halfway dies carry `unlike_kit` in the locked files, so the median against the kit is judged at `typ`, `slow` and `fast` and not on those dies. Do not edit the locked files. The results of full runs are kept in `doc/results.md`.

## Build steps

| Step | Command | Writes |
|---|---|---|
| Kit facts | `usher kit --corner typ --cells CELL ...` (adds the cells to those that the file holds) | `build/kit/typ.json` |
| Measurement | `usher measure --corner typ --cell CELL` | run folder `build/runs/typ/CELL/`, tables `build/tables/typ/CELL/*.csv` |
| Liberty | `usher write --corner typ --cell CELL` | `build/lib/typ/cells/CELL.lib` |
| Merge | `usher merge --corner typ --output LIB FILES` (refuses a cell file whose header is not the corner's, naming the file and the first attribute that differs) | `build/lib/typ/usher_typ.lib` |
| Grid | `usher grid --corner typ --cell CELL --jobs N` (reads the target of `usher_tables/grid_check.toml`) | `usher_tables/grids.toml`, run folders `build/grid/typ/CELL/` |
| Ring | `usher ring --die mos_tt` (also `mos_ss`, `mos_ff`, `mos_sf`, `mos_fs`, `mid_ss`, `mid_ff`; `--stages`, `--cell` and `--wire 2fF` set the ring) | `build/ring/DIE.txt` |
| Scale | `usher scale --period 642.8ps --corner ro_mid_ss` | `build/lib/ro_mid_ss/cells/CELL.lib`, `build/lib/ro_mid_ss/usher_ro_mid_ss.lib` |
| Unseen points | `usher correlate --corner typ --cell CELL` (also `ro_mid_ss`, simulated on its die) | run folder `build/correlate/typ/runs/CELL/`, runs `build/correlate/typ/runs/CELL.csv` |
| Gate | `usher correlate --corner typ` | `build/correlate/typ/errors.csv` |
| Report | `usher correlate --report` | `build/report/report.md`, `errors.csv`, histograms in PNG |

`usher COMMAND --help` lists the options of a step with an example. Every step that reads or writes the build folder takes `--build DIR` (default `build/` in the checkout) and finds the checkout's own files from any folder. `make BUILD=DIR` passes the folder to every step, while `make signoff` and `make full` refuse any folder but `build/`, because the signoff configurations read that one. A physical option takes its value with a unit (`--period 642.8ps`, `--wire 2fF`), and a bare number is refused with an example. A corner that `usher_tables/corners.toml` does not hold, or one of the wrong kind (a scaled corner for a measured step), and a cell that the kit's Liberty file of the corner does not hold are refused before anything is written, and the message names the accepted corners or the kit's cells.

Before it measures a cell, `make` prints the cell and corner that it is on (`== measure sg13g2_dfrbp_1 at typ: cell 2 of 4, corner 1 of 2`). `usher measure` and `usher grid` print a line when a cell starts and when it ends, with its wall time. While ngspice runs a deck, they print a line at most every 10 s as analyses finish, with the analyses done, the time left at the rate so far, and the last grid point in the library's units (`24 of 63 after 52 s, about 84 s left (last sg13g2_dfrbp_1 at input transition 0.0186 ns, load 0.0234 pF)`).

## Correlation

Every written delay and transition table is held to direct ngspice runs at points that the grid never saw. In each cell of a table's grid, the unseen point lies a third of the way from the lower index value to the upper one in both axes, taken geometrically (`s_i * (s_i+1 / s_i) ** (1/3)`, and the same for the load). A 7 by 9 grid has 48 such points, which cover every interval of both axes, the last ones included, and none of them is a middle that `usher grid` checks.

`usher correlate --corner typ --cell CELL` simulates the unseen points of one cell with its own timing deck, with the side states and timing windows that made its tables, one transient a point, all in one ngspice session. At a scaled corner the same points run on the corner's own die (the halfway die `mid_ss` for `ro_mid_ss`), after a probe of the side states on that die in a session of its own, so the scaled tables are judged at points that neither the grid nor the scale saw. `usher correlate --corner typ` then interpolates every table bilinearly at its unseen points, as OpenSTA does, and writes `build/correlate/typ/errors.csv` with one line a table and point: the table value, the run, the error in % and in ps, the bound and `pass` or `miss`, and for a transition also the transition of the side state with the largest delay. A point passes when `|table - ngspice| <= max(5 % of ngspice, 2 ps)`, the arc limits of `signoff/usher.limits.toml`. The tables are measured and judged with every output of the cell at the point's load. With another output open or much more heavily loaded, a delay or transition can differ from the table by more than this bound. Each miss is printed with its cell, arc, table and point, and the command then exits with status 1. Cells of the corner with no runs yet are simulated first (`--jobs N` at a time).

`make` runs the gate at `typ` and `ro_mid_ss`. When it stops on a miss, make removes `errors.csv`, so run `usher correlate --corner typ` (or `--corner ro_mid_ss`) yourself to keep it. The remedy of a miss is more grid points (`usher grid`), never a wider bound. A cell that still misses is left out of that corner's library and listed in `signoff/pending` by name with its measured error.

`make report` (`usher correlate --report`) runs after `signoff run signoff/usher.toml` and writes `build/report/report.md`, the joined `errors.csv` and these histograms:

| Histogram | Contents |
|---|---|
| `unseen_typ.png`, `unseen_ro_mid_ss.png` | errors at the unseen points of each corner |
| `kit_reference_typ.png` | the written tables against the kit's, from signoff's `build/signoff/usher/models/reference.typ.csv` |
| `kit_unseen_typ.png` | the kit's own tables and the project's against the same direct runs at the unseen points |
| `scale_ro_mid_ss.png` | the sensitivity scale and the plain scale `k * D_typ` against the direct runs on the die |
| `transition_typ.png`, `transition_ro_mid_ss.png` | the transition tables against the largest transition over the side states, which the gate uses, and against the transition of the slowest state |

The report holds a table of each arc with its count of points, the worst error and its point, and the median error, and it names the commit, its command and the signoff run that it read. A missing or unreadable signoff report, reference file, errors file or ring, or a section with no entries, stops it with an error that names the file. `doc/correlation/report.md` is a sample with its histograms, and it names the run that made it.

## Characterising another cell

A kit cell of a kind that the project knows (a flip-flop, latch or clock gate, whose kind is read from its `ff`, `latch` or `statetable` group, or an inverter) is added in a few steps. The example adds `sg13g2_dfrbp_2` at `typ` after `make`, from the top of the checkout.

```
export PDK=ihp-sg13g2
.venv/bin/usher kit --corner typ --cells sg13g2_dfrbp_2
.venv/bin/usher grid --corner typ --cell sg13g2_dfrbp_2 --jobs 4
make CELLS=sg13g2_dfrbp_2 build/lib/typ/cells/sg13g2_dfrbp_2.lib
.venv/bin/usher merge --corner typ --output build/lib/typ/dfrbp_2.lib build/lib/typ/cells/sg13g2_dfrbp_2.lib
USHER_LIBERTY=build/lib/typ/dfrbp_2.lib sta -no_init -no_splash -exit tests/sta/read_library.tcl
```

`usher kit` adds the cell's logic, area and ports to `build/kit/typ.json` and keeps the cells that the file holds. `usher grid` starts from the cell's own index values in the kit and simulates the arithmetic and the geometric middle of every interval, along either axis and both. Where a table passes the target of `usher_tables/grid_check.toml` at one of them, it splits that interval at its geometric middle and runs again. The target is a share of the 5 % or 2 ps limit, measured by dense scans of grid cells (see `doc/method.md`), because the worst point of a grid cell can lie above every point that the check simulates. An interval wider than the scans covered is split before the check. `usher grid` adds the grid to `usher_tables/grids.toml`. Commit that file, because every build reads the grids from it. `make` measures a cell again only when its own grid changes, so the other cells stay as they are. `make` then measures the new cell and writes its file. The merge gives a library of that cell alone, named `usher_typ` like the corner's own, which OpenSTA reads with no warning. A cell whose grid is missing stops `make` with the `usher grid` command to run. The probe also stops a cell where an arc's largest transition over its side states passes the arc limit of the slowest state's own, and names the pin to add to `usher_tables/arcs.toml`, which splits that pin's arcs by the level of the clock (see `doc/method.md`, section Side states). Commit that file as well.

One round of the check simulates 475 transients on a 7 by 9 grid. At commit c861b90, on the 8-core machine with other jobs running, a round of `sg13g2_dfrbp_1` took 601 s on two cores and one of `sg13g2_slgcp_1` 240 s on one core (`doc/budget.md`). The target and the widest intervals in `usher_tables/grid_check.toml` come from dense scans of grid cells by `scripts/grid_scan.py`. A cell of a new kind, or one whose intervals are all narrow, is still bounded by them only as far as its shapes resemble the scanned ones, so scan the new cell's widest grid cells the same way (`python scripts/grid_scan.py build/scans --cell CELL --jobs 4`) and check that no point passes the limit.

To put the cell into the corner's library, name it in `CELLS` with the others (`make CELLS="sg13g2_inv_1 sg13g2_dfrbp_1 sg13g2_dllr_1 sg13g2_slgcp_1 sg13g2_dfrbp_2" all`). `signoff/usher.toml` judges its listed cells alone and refuses a library that holds another, so a library with the new cell needs a signoff configuration of its own, with every corner of the limits file that it includes. One grid serves every corner, so another corner needs only `usher kit` and `make` with `CORNER` set.

## Scaling to a die

You measure the period of the ring oscillator on the die and give it with its unit (`642.8ps`, `0.6428ns` or `6.428e-10s`). `usher scale` divides it by the period of the same ring simulated at mos_tt to get `k`, and places the die at `a = (k - 1) / (k_ss - 1)` along the ring axis, where `k_ss` is the ratio of the ring at mos_ss (a fast die uses mos_ff and `cal_ff`). Each table entry is then `D_typ + a (D_cal_ss - D_typ)`, leakage is `L_typ (L_cal_ss / L_typ) ** a`, and pin capacitance is that of `typ`. The ring transition is measured between the slew thresholds of the kit header, and the period at its output threshold. Measure the period at 1.2 V and 25 °C, the conditions of the simulated rings, because the scale reads any change of the period as a shift of process. The reference ring must carry the die ring's wiring, so give `usher ring` the die ring's stages, cell and `--wire` capacitance a stage, and `usher scale` refuses rings of unequal wiring.

To scale a die of your own, you name it and its library file.

```
usher scale --period 642.8ps --name die42 --output die42.lib
```

The library is named `usher_die42`, and its comment gives the period, `k`, `a` and the calibration corner. It is written to the given file alone, with no per-cell files. The tables of `typ` are scaled unless `--corner` names a scaled corner, whose reference is then scaled. Without `--name`, `usher scale --period P --corner ro_ss` writes the build's corner `ro_ss` to `build/lib/ro_ss`, as `make` and `make rescale` do.

The scale to a period reads the build's corners, the reference and the calibration corner from their cell files in `build/lib/CORNER/cells`, and never a library file of yours. A library named together with `--period` is therefore refused. To scale a library of your own, give it with `--factor` (see the Liberty operations below), which in turn refuses `--corner`, `--name` and `--rings`. A die of your own is never written into the build's `lib/` folder or into the folder of the rings that the scale reads (`build/ring`, or the one given with `--rings`), so an `--output` that lies in either is refused, with links and `..` resolved. Write the die elsewhere (`build/die42.lib` is accepted), or scale a corner of the build with `--corner` alone.

Every file of a scale begins with a comment that names the die, and the library is named after it.

```
/* Written by usher-tables (usher scale) for die42. */
library (usher_die42) {
```

The files are written beside their targets and renamed only when every one of them is whole, so an interrupted, killed (`kill`, SIGTERM) or failed write leaves the old files as they were and removes its partial files. Only `kill -9` (SIGKILL), which no process can catch, can leave a file ending in `.partial` beside a target, which you can delete. A scale of a build corner also removes the cell files of an earlier scale of that corner that it leaves out, and names any other file in `cells/`, which it leaves as it is.

A period with no unit, not positive (`-1ps`), or past 1.1 of the way to mos_ss or mos_ff is refused with the accepted range in picoseconds. Each printed end is rounded inward to 0.1 ps, so you can give it back as it stands. A scale that leaves out every cell of the reference (a calibration corner that shares no cell with it) is refused too. A refused scale removes the files that an earlier scale wrote for the same die, and lists them, so that they are not taken for this die's. It removes only a file whose first two lines are exactly those above for that die, which is the library at `--output`, or for a build corner its library and its cell files. A file of any other origin at `--output` (a merged library, a library of another die or of another tool) is left byte for byte. A fast die needs the ring at mos_ff (`usher ring --die mos_ff`, or `make build/ring/mos_ff.txt`) and the corner `cal_ff`, which you build with `make CORNER=cal_ff all`.

Every step takes `--corner` (`typ`, `slow`, `fast`, `cal_ss` or `cal_ff`), and `make CORNER=slow all` builds another corner's library. One grid serves every corner of a cell, so `usher grid` starts from the points that the cell already has and only adds to them.

The Liberty operations work on any Liberty file and write a new one.

| Operation | Command |
|---|---|
| Edit | `usher edit LIB 'CELL/PIN/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise[2,3]' 0.41 --output OUT` sets one table entry, counted from 0 (row of `index_1`, column of `index_2`). A table with one index takes `[INDEX]`, a value without an entry is a whole table (`"1, 2; 3, 4"`), and an address ending in an attribute sets that attribute. It prints the old and the new value |
| Subset | `usher subset LIB --cells CELL ... --output OUT` keeps the header and the listed cells |
| Worst case for setup | `usher worst LIB ... --output OUT` takes the largest value of every delay, transition, constraint and internal power entry, capacitance and leakage over the inputs, and stops on unequal units, index values or cells |
| Worst case for hold | `usher worst --early LIB ... --output OUT` takes the least delay and transition entry and pin capacitance, and the largest constraint and internal power entry and leakage, as the setup case does |
| Scale | `usher scale LIB --factor 1.2 --output OUT` multiplies `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` of the sequential cells (those with a storage group such as `ff`, `latch` or `statetable`, so the clock gates too) and prints how many it scaled |

An address must match exactly one group or attribute, and an entry must lie inside the table, or the command stops and names the address. An address may select a group by the attribute that it sets (`timing[related_pin=CLK,timing_type=rising_edge]/timing_type`).

A new value must be of the kind that the file holds there, or the command stops and names the attribute and the kind it takes. An attribute written as a number, quoted or not, takes a finite number without a unit (`5fF` is refused), and a quoted number stays quoted. `area`, `capacitance`, `rise_capacitance`, `fall_capacitance`, `min_capacitance`, `max_capacitance`, `min_transition`, `max_transition`, the capacitance ranges, the index values of a table and the entries of `rise_transition` and `fall_transition` tables take no negative number. Zero is accepted, and `-0` is written as `0`. A quoted string stays quoted, a bare word takes one word, and logic attributes such as `function` and `when` are strings even where they hold `0` or `1`. A negative value is given as it stands (`-0.5`, `-1e-3`).

The two worst-case libraries go to OpenSTA together, the setup case as `read_liberty -max usher_worst.lib` and the hold case as `read_liberty -min usher_worst_early.lib`. Both keep the largest constraint entries, because a larger setup or hold requirement is the pessimistic one in either analysis. Internal power and leakage are not timing figures, and both keep their largest value as the conservative one. A capacitance range becomes the widest range over the inputs. The header and operating conditions are those of the first input, and the library comment states the mode and the corners. A corner is named by `--corners`, else by the input's library name after `usher_` (`usher_typ` gives `typ`), else by its `default_operating_conditions`, and two inputs of one name are refused. Where `usher worst` stops on a difference, it names the cell, the group and the first entry that differs, with its value in both corners. The kit's typ, slow and fast libraries differ in the index values of some cells (`sg13g2_ebufn_2`), so you take a subset of the same cells of each before the merge.

A file written by `usher edit`, `subset`, `scale --factor` or `worst` begins with the opening comment of its input, which for a kit library is its licence notice, and then a comment line that names the command, the input files and the change. `usher worst` keeps each distinct comment of its inputs once, in the order of the inputs. The libraries that the build writes (`usher write`, `merge` and `scale --period`) begin with their own line alone.

`usher` is installed in `.venv/bin`, and `python -m usher_tables.cli` runs the same command. The Makefile holds the dependencies, so `make` repeats only the steps whose inputs changed. `make rewrite` writes the cell files again from the stored tables, and `make remeasure` measures the cells again first.

The method, the decks and the measured budget are described in `doc/method.md` and `doc/budget.md`.
