# usher-tables

usher-tables characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice and writes Liberty that OpenSTA and Yosys read. Every table, capacitance and leakage value in a written library comes from the project's own ngspice runs on the kit's transistor netlists. The kit's Liberty files are read only for their header (thresholds, slew derate, units, index grid) and for the logic of each cell, and the cell area comes from the kit LEF.

This release characterises `sg13g2_dfrbp_1` at the typical corner (`typ`: mos_tt, 1.2 V, 25 °C). The other cells, corners and parts of the plan are listed in `signoff/pending` with the reason each is open.

## Quick start

You need a machine with `ngspice`, `sta` (OpenSTA), `yosys`, `signoff` and `python3` on the path, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` itself, because the machine default may name another kit.

| Command | What it does |
|---|---|
| `make` | installs the Python environment in `.venv`, then builds the `typ` library of the default cells into `build/lib/typ/usher_typ.lib` |
| `make check` | installs the Python environment if needed and runs the tests (`pytest`) |

`.ci/run` runs both from a clean clone, then `signoff run signoff/usher.toml`, and prints `signoff/pending`.

## Sign-off

The project is signed off by the machine's `signoff` command, which this project needs but does not provide. It re-simulates the written library against the kit's netlists and judges logic, Liberty, arcs, the median error against the kit's tables, and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the best verdict is `SIGNOFF OPEN`.

```
signoff run signoff/usher.toml
```

`signoff/usher.toml` includes the locked limits `signoff/usher.limits.toml` (corners `typ` and `ro_ss`, 5 % or 2 ps per arc, 25 % median against the kit). Do not edit the locked files.

## Build steps

| Step | Command | Writes |
|---|---|---|
| Kit facts | `usher kit --corner typ --cells ...` | `build/kit/typ.json` |
| Measurement | `usher measure --corner typ --cell CELL` | run folder `build/runs/typ/CELL/`, tables `build/tables/typ/CELL/*.csv` |
| Liberty | `usher write --corner typ --cell CELL` | `build/lib/typ/cells/CELL.lib` |
| Merge | `usher merge --corner typ --output LIB FILES` | `build/lib/typ/usher_typ.lib` |
| Grid | `usher grid --corner typ --cell CELL --jobs N` | `usher_tables/grids.toml` |

`usher` is installed in `.venv/bin`, and `python -m usher_tables.cli` runs the same command. The Makefile holds the dependencies, so `make` repeats only the steps whose inputs changed. `make rewrite` writes the cell files again from the stored tables, and `make remeasure` measures the cells again first.

The method, the decks and the measured budget are described in `doc/method.md` and `doc/budget.md`.
