"""Dense scans of grid cells and the target of the grid check"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

from usher_tables import grids

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("grid_scan", ROOT / "scripts" / "grid_scan.py")
grid_scan = importlib.util.module_from_spec(spec)
sys.modules["grid_scan"] = grid_scan
spec.loader.exec_module(grid_scan)

BOUND = grids.Bound(0.05, 2e-12)
SLEWS = [0.0186, 1.263, 2.5074]
LOADS = [0.001, 0.0122, 0.0234]


def row(slew, load, share, kind, table="rise_transition", arc="CLK to GCLK (combinational)"):
    # 30 ps sits under the 2 ps floor, so the share of the bound is the error over 2 ps
    return {"arc": arc, "table": table, "slew": slew, "load": load, "model_s": 30e-12 + share * 2e-12,
            "ngspice_s": 30e-12, "kind": kind}


def logarithmic_rows(slews, loads, cell, scale=0.8):
    """Errors of linear interpolation of ln(load) across one load interval, flat in slew."""
    low, high = loads[cell[1]:cell[1] + 2]

    def share(load):
        line = math.log(high / low) * (load - low) / (high - low)
        return scale * (math.log(load / low) - line)

    checked = [point for point in grids.checked_points(slews, loads)
               if slews[cell[0]] <= point[0] <= slews[cell[0] + 1] and low <= point[1] <= high]
    scan = grid_scan.scan_points(slews, loads, cell)
    return [row(*point, share(point[1]), "checked") for point in checked] + \
        [row(*point, share(point[1]), "scan") for point in scan]


# Points


def test_scan_points_lie_inside_their_cell_geometrically():
    points = grid_scan.scan_points(SLEWS, LOADS, (1, 0))
    print(f"first scan point {points[0]}")
    assert len(points) == 36 and len(set(points)) == 36
    assert all(1.263 < slew < 2.5074 and 0.001 < load < 0.0122 for slew, load in points)
    assert points[0] == (pytest.approx(1.263 * (2.5074 / 1.263) ** (1 / 12)), pytest.approx(0.001 * 12.2 ** (1 / 12)))
    assert points[-1] == (pytest.approx(1.263 * (2.5074 / 1.263) ** (11 / 12)), pytest.approx(0.001 * 12.2 ** (11 / 12)))


@pytest.mark.parametrize("point, cells", [
    ((1.5, 0.005), [(1, 0)]),
    ((1.263, 0.005), [(0, 0), (1, 0)]),
    ((1.5, 0.0122), [(1, 0), (1, 1)]),
    ((1.263, 0.0122), [(0, 0), (0, 1), (1, 0), (1, 1)]),
    ((0.0186, 0.001), [(0, 0)]),
    ((2.5074, 0.0234), [(1, 1)]),
])
def test_a_point_on_an_edge_belongs_to_both_cells(point, cells):
    assert grid_scan.cells_holding(SLEWS, LOADS, point) == cells


def test_a_point_outside_the_grid_fails():
    with pytest.raises(grids.GridError, match="outside the grid"):
        grid_scan.cells_holding(SLEWS, LOADS, (3.0, 0.005))


# Worst of a grid cell


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_cell_takes_the_larger_of_two_in_either_order(order):
    rows = [row(1.5, 0.005, 0.3, "checked"), row(2.0, 0.008, 0.6, "checked"), row(1.7, 0.004, 0.9, "scan")][::order]
    worst = grid_scan.worst_by_cell(rows, SLEWS, LOADS, BOUND, "checked")
    ratio, point = worst[("CLK to GCLK (combinational)", "rise_transition", (1, 0))]
    assert ratio == pytest.approx(0.6) and point == (2.0, 0.008)


def test_worst_by_cell_counts_a_negative_error_by_its_size():
    rows = [row(1.5, 0.005, -0.7, "checked"), row(2.0, 0.008, 0.6, "checked")]
    ratio, point = grid_scan.worst_by_cell(rows, SLEWS, LOADS, BOUND, "checked")[
        ("CLK to GCLK (combinational)", "rise_transition", (1, 0))]
    assert ratio == pytest.approx(0.7) and point == (1.5, 0.005)


@pytest.mark.parametrize("first", ["cell_rise", "fall_transition"])
def test_chosen_cells_are_the_widest_and_the_worst_of_each_kind(first):
    slews, loads = [0.0186, 0.0966, 0.174, 0.3294, 1.263], [0.001, 0.0122, 0.0234]
    checked = {("A", "cell_rise", (1, 1)): (0.4, None), ("A", "cell_rise", (2, 0)): (0.2, None),
               ("A", "fall_transition", (2, 1)): (0.7, None), ("A", "fall_transition", (1, 0)): (0.5, None)}
    if first == "fall_transition":
        checked = dict(reversed(list(checked.items())))
    chosen = grid_scan.chosen_cells(slews, loads, checked)
    # Widest slew interval by ratio is the first (5.19), by span the last (0.934 ns); widest load the first
    assert chosen == {(0, 0): "widest", (3, 0): "widest", (1, 1): "worst cell_rise", (2, 1): "worst fall_transition"}
    assert grid_scan.chosen_cells(slews, loads, checked, 2)[(1, 0)] == "worst fall_transition"


@pytest.mark.parametrize("order", [1, -1])
def test_chosen_cells_take_the_worst_arc_of_a_grid_cell(order):
    # Arc A reaches 0.9 and arc B 0.1 in grid cell (1, 1), against 0.5 in (2, 0)
    slews, loads = [0.0186, 0.0966, 0.174, 0.3294, 1.263], [0.001, 0.0122, 0.0234]
    checked = [(("A", "cell_rise", (1, 1)), (0.9, None)), (("B", "cell_rise", (1, 1)), (0.1, None)),
               (("A", "cell_rise", (2, 0)), (0.5, None))]
    chosen = grid_scan.chosen_cells(slews, loads, dict(checked[::order]))
    assert chosen[(1, 1)] == "worst cell_rise" and (2, 0) not in chosen


def test_a_widest_cell_that_is_also_the_worst_keeps_its_first_reason():
    slews, loads = [0.0186, 0.0966, 0.174, 0.3294, 1.263], [0.001, 0.0122, 0.0234]
    checked = {("A", "cell_rise", (0, 0)): (0.9, None), ("A", "fall_transition", (1, 1)): (0.7, None),
               ("A", "cell_fall", (1, 1)): (0.8, None)}
    chosen = grid_scan.chosen_cells(slews, loads, checked)
    print(f"chosen {chosen}")
    assert chosen == {(0, 0): "widest", (3, 0): "widest", (1, 1): "worst cell_fall"}


def test_rows_hold_the_model_and_the_ngspice_value():
    # An error of -2 ps at 40 ps and of 3 ps at 50 ps
    errors = {("A", "cell_rise"): {(1.5, 0.005): (-2e-12, 40e-12), (2.0, 0.008): (3e-12, 50e-12)}}
    rows = grid_scan.rows_of(errors, [(1.5, 0.005), (2.0, 0.008)], "scan")
    assert [(row["model_s"], row["ngspice_s"]) for row in rows] == [(pytest.approx(38e-12), 40e-12),
                                                                      (pytest.approx(53e-12), 50e-12)]
    assert rows[1] == {**rows[1], "arc": "A", "table": "cell_rise", "slew": 2.0, "load": 0.008, "kind": "scan"}


# Ratio and target


def test_ratio_of_a_logarithmic_cell_against_a_hand_calculation():
    # ln(load) over 1 to 12.2 fF: the worst point lies at 11.2 / ln(12.2) = 4.48 fF, 0.7223 against 0.6939 at
    # the geometric middle, and the nearest scan point (12.2 ** (7 / 12) = 4.30 fF) reaches 0.7216: 1.040
    rows = logarithmic_rows(SLEWS, LOADS, (1, 0))
    compared = grid_scan.compare(rows, SLEWS, LOADS, BOUND)
    assert len(compared) == 1
    item = compared[0]
    print(f"checked {item['checked']:.4f} at {item['checked_point']}, worst {item['worst']:.4f} at {item['worst_point']}")
    assert item["checked"] == pytest.approx(0.8 * 0.6939, abs=2e-4)
    assert item["checked_point"][1] == pytest.approx(math.sqrt(0.001 * 0.0122))
    assert item["worst"] == pytest.approx(0.8 * 0.7216, abs=2e-4)
    ratio, target, _ = grid_scan.target_of(compared)
    assert ratio == pytest.approx(1.040, abs=0.001)
    assert target == 0.96


def test_ratio_grows_with_a_wider_interval():
    # 1 to 46.8 fF, the widest load interval of the full build
    loads = [0.001, 0.0468]
    rows = logarithmic_rows(SLEWS[1:], loads, (0, 0))
    ratio, target, _ = grid_scan.target_of(grid_scan.compare(rows, SLEWS[1:], loads, BOUND))
    print(f"ratio over 1 to 46.8 fF {ratio:.4f}, target {target}")
    assert 1.07 < ratio < 1.10 and target in (0.91, 0.92, 0.93)


def items(*pairs):
    return [{"cell": "c", "arc": "a", "table": "t", "checked": checked, "worst": worst,
             "slews": (1.0, 2.0), "loads": (1.0, 12.0)} for checked, worst in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_target_takes_the_larger_ratio_in_either_order(order):
    ratio, target, largest = grid_scan.target_of(items((0.80, 0.84), (0.60, 0.66))[::order])
    assert ratio == pytest.approx(1.10) and target == 0.90 and largest["checked"] == 0.60


def test_target_leaves_out_a_table_just_under_the_significant_share():
    # 0.499 with a ratio of 3 is left out, 0.5 with a ratio of 2 is counted
    ratio, _, _ = grid_scan.target_of(items((0.80, 0.84), (0.1663, 0.499)))
    assert ratio == pytest.approx(1.05)
    ratio, _, _ = grid_scan.target_of(items((0.80, 0.84), (0.25, 0.50)))
    assert ratio == pytest.approx(2.0)


def test_target_without_a_significant_table_fails():
    with pytest.raises(grid_scan.ScanError, match="no scanned table reaches 0.5"):
        grid_scan.target_of(items((0.1, 0.2), (0.3, 0.49)))
    with pytest.raises(grid_scan.ScanError, match="no error at its checked points"):
        grid_scan.target_of(items((0.0, 0.6)))


def test_widest_intervals_of_the_scans():
    compared = items((0.8, 0.84)) + [{**items((0.8, 0.84))[0], "slews": (0.0186, 0.0966), "loads": (1.0, 3.0)}]
    assert grid_scan.widest(compared) == (pytest.approx(0.0966 / 0.0186), 12.0)


def test_within_admits_an_interval_at_the_widest_ratio_and_not_past_it():
    at = {**items((0.8, 0.84))[0], "loads": (0.001, 0.0122)}
    past = {**items((0.7, 0.94))[0], "loads": (0.001, 0.01221)}
    assert grid_scan.within([at, past], widest_load=12.2) == [at]
    assert grid_scan.within([past, at], widest_load=12.2) == [at]
    assert grid_scan.within([at, past]) == [at, past]
    slow = {**at, "slews": (0.0186, 0.0966)}
    assert grid_scan.within([slow], widest_slew=5.19) == [] and grid_scan.within([slow], widest_slew=5.2) == [slow]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_checked_point_of_a_grid_in_either_order(order):
    rows = [row(1.5, 0.005, 0.3, "checked"), row(2.0, 0.008, -0.8, "checked"), row(1.7, 0.004, 0.9, "scan")][::order]
    ratio, found = grid_scan.worst_checked(rows, BOUND)
    assert ratio == pytest.approx(0.8) and (found["slew"], found["load"]) == (2.0, 0.008)
    with pytest.raises(grid_scan.ScanError, match="no checked points"):
        grid_scan.worst_checked([row(1.7, 0.004, 0.9, "scan")], BOUND)


def test_worst_checked_point_leaves_out_grid_and_scan_points():
    rows = [row(1.263, 0.001, 0.9, "grid"), row(1.5, 0.005, 0.4, "checked"), row(1.7, 0.004, 0.8, "scan")]
    ratio, found = grid_scan.worst_checked(rows, BOUND)
    assert ratio == pytest.approx(0.4) and found["kind"] == "checked"


def test_within_admits_a_slew_interval_at_the_widest_ratio_and_not_past_it():
    # The widest ratio with its relative allowance of 1e-9 is admitted, the next step up is not
    edge = 2.0 * (1 + 1e-9)
    at = {**items((0.8, 0.84))[0], "slews": (1.0, edge)}
    past = {**items((0.7, 0.94))[0], "slews": (1.0, edge * (1 + 1e-12))}
    assert grid_scan.within([at, past], widest_slew=2.0) == [at]
    assert grid_scan.within([past, at], widest_slew=2.0) == [at]


@pytest.mark.parametrize("slew, load, text", [
    (math.inf, math.inf, ""),
    (math.inf, 12.2, " (--widest-load 12.2)"),
    (5.2, math.inf, " (--widest-input-transition 5.2)"),
    (5.2, 12.2, " (--widest-input-transition 5.2 --widest-load 12.2)"),
])
def test_admitted_text_names_only_the_limits_given(slew, load, text):
    from types import SimpleNamespace

    assert grid_scan.admitted_text(SimpleNamespace(widest_slew=slew, widest_load=load)) == text


def test_summary_leaves_a_wider_interval_out_of_the_target(tmp_path, capsys):
    # The wide cell's ratio (1.09 over 46.8) would lower the target; at --widest-load 12.2 it is only reported
    for name, loads in (("cases_narrow", [0.001, 0.0122]), ("cases_wide", [0.001, 0.0468])):
        folder = tmp_path / "scans" / name
        folder.mkdir(parents=True)
        (folder / "grid.toml").write_text(grids.format_grids({name: (SLEWS[1:], loads)}, "test grid"))
        grid_scan.write_rows(folder / "points.csv", logarithmic_rows(SLEWS[1:], loads, (0, 0)))
    check = tmp_path / "check.toml"
    grid_scan.main([str(tmp_path / "scans"), "--summary", "--widest-load", "12.2", "--check", str(check)])
    output = capsys.readouterr().out
    print(output)
    assert "(wider, split first)" in output
    read = grids.Check.from_file(check)
    assert read.target == 0.96 and read.widest_load == pytest.approx(12.2)
    grid_scan.main([str(tmp_path / "scans"), "--summary", "--check", str(check)])
    assert grids.Check.from_file(check).target < 0.94 and grids.Check.from_file(check).widest_load == pytest.approx(46.8)
    with pytest.raises(SystemExit, match="no scanned grid cell lies within"):
        grid_scan.main([str(tmp_path / "scans"), "--summary", "--widest-load", "10", "--check", str(check)])


def test_scanned_cell_without_its_checked_points_fails():
    rows = [row(1.5, 0.005, 0.6, "scan")]
    with pytest.raises(grid_scan.ScanError, match="without its checked points"):
        grid_scan.compare(rows, SLEWS, LOADS, BOUND)
    with pytest.raises(grid_scan.ScanError, match="no scan points"):
        grid_scan.compare([row(1.5, 0.005, 0.6, "checked")], SLEWS, LOADS, BOUND)


# Files


def test_points_file_reads_back(tmp_path):
    rows = logarithmic_rows(SLEWS, LOADS, (1, 0))
    grid_scan.write_rows(tmp_path / "points.csv", rows)
    back = grid_scan.read_rows(tmp_path / "points.csv")
    assert len(back) == len(rows)
    assert back[0]["slew"] == pytest.approx(rows[0]["slew"]) and back[0]["model_s"] == pytest.approx(rows[0]["model_s"])

    # An arc name that holds a comma reads back whole
    arc = "SET_B to Q (preset when RESET_B=0, SCE=1)"
    grid_scan.write_rows(tmp_path / "points.csv", [row(1.5, 0.005, 0.3, "scan", arc=arc)])
    assert grid_scan.read_rows(tmp_path / "points.csv")[0]["arc"] == arc


def test_grid_file_of_one_cell_reads_and_of_two_fails(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text(grids.format_grids({"cases_gate": (SLEWS, LOADS)}, "test grid"))
    assert grid_scan.read_grid(path) == ("cases_gate", SLEWS, LOADS)
    path.write_text(grids.format_grids({"cases_gate": (SLEWS, LOADS), "cases_inv": (SLEWS, LOADS)}, "test grid"))
    with pytest.raises(grid_scan.ScanError, match="must hold the grid of one cell"):
        grid_scan.read_grid(path)


@pytest.mark.parametrize("text, message", [
    ("", "the first line must be arc,table"),
    ("arc,table,slew,load,model_s,ngspice_s\n", "the first line must be arc,table"),
    ("arc,table,slew,load,model_s,ngspice_s,kind\n", "no points"),
    ("arc,table,slew,load,model_s,ngspice_s,kind\nA,cell_rise,0.1,x,1e-10,1e-10,scan\n", ":2: unreadable line"),
    ("arc,table,slew,load,model_s,ngspice_s,kind\nA,cell_rise,0.1,0.01,1e-10,1e-10,unseen\n", ":2: unreadable line"),
    ("arc,table,slew,load,model_s,ngspice_s,kind\nA,cell_rise,0.1,0.01,nan,1e-10,scan\n", ":2: unreadable line"),
    ("arc,table,slew,load,model_s,ngspice_s,kind\nA,cell_rise,0.1,0.01,1e-10\n", ":2: unreadable line"),
])
def test_garbled_points_file_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(grid_scan.ScanError, match=message):
        grid_scan.read_rows(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(grid_scan.ScanError, match="cannot read"):
        grid_scan.read_rows(tmp_path / "points.csv")


def test_summary_of_a_folder_without_scans_fails_and_writes_nothing(tmp_path, capsys):
    check = tmp_path / "check.toml"
    with pytest.raises(SystemExit, match="holds no scanned cell"):
        grid_scan.main([str(tmp_path / "scans"), "--summary", "--check", str(check)])
    assert not check.exists()


def test_summary_writes_a_check_file_that_usher_grid_reads(tmp_path, capsys):
    folder = tmp_path / "scans" / "cases_gate"
    folder.mkdir(parents=True)
    (folder / "grid.toml").write_text(grids.format_grids({"cases_gate": (SLEWS, LOADS)}, "test grid"))
    grid_scan.write_rows(folder / "points.csv", logarithmic_rows(SLEWS, LOADS, (1, 0)))
    check = tmp_path / "check.toml"
    grid_scan.main([str(tmp_path / "scans"), "--summary", "--check", str(check)])
    print(capsys.readouterr().out)
    read = grids.Check.from_file(check)
    assert read.target == 0.96
    assert read.widest_slew == pytest.approx(1.985, abs=0.001) and read.widest_load == pytest.approx(12.2)
    assert check.read_text().startswith("# Grid check of usher grid. Written by scripts/grid_scan.py")

    # Keep the scanned intervals whole: 2.5074 / 1.263 = 1.98527316 and 12.2 (12.200000000000001 in floating
    # point) are rounded up, never down
    assert read.widest_slew >= 2.5074 / 1.263 and read.widest_load >= 0.0122 / 0.001
    assert read.split(SLEWS[1:], LOADS[:2]) == (SLEWS[1:], LOADS[:2])


def test_summary_passes_over_a_folder_without_points(tmp_path, capsys):
    # A scan that stopped early leaves its grid without points
    for name, rows in (("cases_gate", logarithmic_rows(SLEWS, LOADS, (1, 0))), ("cases_stopped", None)):
        folder = tmp_path / "scans" / name
        folder.mkdir(parents=True)
        (folder / "grid.toml").write_text(grids.format_grids({name: (SLEWS, LOADS)}, "test grid"))
        if rows:
            grid_scan.write_rows(folder / "points.csv", rows)
    (tmp_path / "scans" / "notes.txt").write_text("scans of the clock gate\n")
    grid_scan.main([str(tmp_path / "scans"), "--summary"])
    output = capsys.readouterr().out
    print(output)
    assert "cases_gate on 3 by 3" in output and "cases_stopped" not in output
