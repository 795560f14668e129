"""Unseen points, the gate and the report"""

import dataclasses
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from usher_tables import correlate, grids, kit, measure
from usher_tables.correlate import Arc, CorrelateError, Point
from usher_tables.liberty import parse_file

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "liberty" / "typ"
BOUND = grids.Bound(0.05, 2e-12)

# A 3 by 4 grid whose unseen points come out round: (8)^(1/3) = 2, (27/8)^(1/3) = 1.5, (64/27)^(1/3) = 4/3
SLEWS = [0.01, 0.08, 0.27]
LOADS = [0.001, 0.008, 0.027, 0.064]

# Windows of a probe, as the tables keep them
WINDOWS = measure.Windows((1e-11, 2e-9), (1e-15, 3e-13), ((1e-10, 2e-10), (3e-10, 5e-10)),
                          ((1e-11, 2e-11), (3e-11, 6e-11)))


def rise(slew, load):
    return 0.02 + 0.5 * slew + 3 * load + 10 * slew * load


def rise_transition(slew, load):
    return 0.01 + 0.3 * slew + 4 * load + 2 * slew * load


def fall(slew, load):
    return 0.03 + 0.4 * slew + 2 * load + 5 * slew * load


def rows(function, first, second, swapped=False):
    values = [[function(*((y, x) if swapped else (x, y))) for y in second] for x in first]
    return ", \\\n".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in values)


def small_library(tmp_path, extra=""):
    """One cell whose tables are bilinear in slew and load, so that interpolation is exact off the grid.

    cell_fall uses a template with load first, as some libraries write it."""
    axis = lambda values: ", ".join(f"{value:g}" for value in values)
    text = f"""library (cases_small) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  lu_table_template (delay_3x4) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{axis(SLEWS)}");
    index_2 ("{axis(LOADS)}");
  }}
  lu_table_template (load_first_4x3) {{
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("{axis(LOADS)}");
    index_2 ("{axis(SLEWS)}");
  }}
  cell (cases_inv) {{
    pin (A) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x4) {{
          values ({rows(rise, SLEWS, LOADS)});
        }}
        rise_transition (delay_3x4) {{
          values ({rows(rise_transition, SLEWS, LOADS)});
        }}
        cell_fall (load_first_4x3) {{
          values ({rows(fall, LOADS, SLEWS, swapped=True)});
        }}
      }}
    }}
  }}
{extra}}}
"""
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


ARC = Arc("cases_inv", "A", "Y", "combinational", "")
FUNCTIONS = {"cell_rise": rise, "rise_transition": rise_transition, "cell_fall": fall}


def exact_runs():
    """Runs equal to the tables, with the slowest state's transition 2 % under the largest."""
    return {(ARC, name, *correlate.point_key(slew, load)):
            (function(slew, load), 0.98 * function(slew, load) if "transition" in name else None)
            for name, function in FUNCTIONS.items() for slew, load in correlate.unseen_points(SLEWS, LOADS)}


def point(model_ps, ngspice_ps, arc=ARC, table="cell_rise", slew=0.1, load=0.01):
    return Point("typ", arc, table, slew, load, model_ps, ngspice_ps, BOUND.allowed(ngspice_ps * 1e-12) * 1e12)


# Unseen set


def test_unseen_set_of_a_three_by_four_grid_against_a_hand_calculation():
    points = correlate.unseen_points(SLEWS, LOADS)
    expected = [(slew, load) for slew in (0.02, 0.12) for load in (0.002, 0.012, 0.036)]
    print(f"unseen points: {[(round(x, 6), round(y, 6)) for x, y in points]}")
    assert np.allclose(points, expected, rtol=1e-12)

    # No point lies on a grid value or on a middle that the grid check simulates
    for slew, load in points:
        assert not np.isclose(slew, SLEWS).any() and not np.isclose(slew, grids.check_values(SLEWS)).any()
        assert not np.isclose(load, LOADS).any() and not np.isclose(load, grids.check_values(LOADS)).any()


def test_unseen_set_of_the_ci_grids_covers_every_interval():
    for cell, (slews, loads) in grids.load_grids().items():
        points = correlate.unseen_points(slews, loads)
        assert len(points) == (len(slews) - 1) * (len(loads) - 1)
        assert min(x for x, _ in points) > slews[0] and max(x for x, _ in points) > slews[-2]
        assert min(y for _, y in points) > loads[0] and max(y for _, y in points) > loads[-2]
    assert len(correlate.unseen_points(*grids.load_grids()["sg13g2_dfrbp_1"])) == 48


@pytest.mark.parametrize("axis", [[0.1], [0.1, 0.1], [0.2, 0.1], [0.0, 0.1], [-0.1, 0.1]])
def test_unseen_axis_refuses_an_axis_that_does_not_rise(axis):
    with pytest.raises(CorrelateError, match="rising positive"):
        correlate.unseen_axis(axis)


def test_point_key_keeps_every_unseen_point_of_the_ci_grids_to_six_digits():
    # Six significant digits round to within half a unit of the sixth, 5e-6 of the value
    for slews, loads in grids.load_grids().values():
        for slew, load in correlate.unseen_points(slews, loads):
            assert [float(item) for item in correlate.point_key(slew, load)] == pytest.approx([slew, load], rel=5e-6)


def test_grid_never_reads_the_unseen_set():
    text = (ROOT / "usher_tables" / "grids.py").read_text() + (ROOT / "usher_tables" / "cli.py").read_text()
    grid_command = "".join(text.split(f"def {name}")[1].split("\ndef ")[0]
                           for name in ("command_grid", "run_points", "point_errors", "grid_misses"))
    assert "unseen" not in grid_command and "correlate" not in grid_command


# Tables of a cell


def test_tables_are_read_with_slew_first_whatever_the_template_order(tmp_path):
    library = parse_file(small_library(tmp_path))
    tables = correlate.cell_tables(library, "cases_inv", "small.lib")
    assert sorted(name for _, name in tables) == ["cell_fall", "cell_rise", "rise_transition"]
    for (_, name), table in tables.items():
        assert table.index_1 == SLEWS and table.index_2 == LOADS

        # Off the grid in both axes, in the first and the last interval
        for slew, load in ((0.03, 0.002), (0.2, 0.05), (0.27, 0.064)):
            assert table.lookup(slew, load) == pytest.approx(FUNCTIONS[name](slew, load), rel=1e-9)


def test_a_template_of_other_variables_is_refused(tmp_path):
    path = small_library(tmp_path)
    path.write_text(path.read_text().replace("variable_2 : input_net_transition", "variable_2 : constrained_pin_transition"))
    with pytest.raises(CorrelateError, match="template variables"):
        correlate.cell_tables(parse_file(path), "cases_inv", path)


def test_a_table_given_twice_is_refused(tmp_path):
    path = small_library(tmp_path)
    text = path.read_text()
    start, end = text.index("        cell_rise ("), text.index("        rise_transition (")
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(CorrelateError, match="cell_rise is given twice"):
        correlate.cell_tables(parse_file(path), "cases_inv", path)


def test_a_table_of_one_index_is_refused(tmp_path):
    path = small_library(tmp_path, extra="""  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.08, 0.27");
  }
  cell (cases_buf) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3) {
          values ("0.1, 0.2, 0.3");
        }
      }
    }
  }
""")
    with pytest.raises(CorrelateError, match="has 1 indices, two are compared"):
        correlate.cell_tables(parse_file(path), "cases_buf", path)


@pytest.mark.slow
def test_tables_of_the_kit_and_the_samples_are_read():
    root = kit.Kit.from_env("ihp-sg13g2")
    source, library = kit.corner_library(root, "typ")
    for cell in ("sg13g2_dfrbp_1", "sg13g2_dllr_1", "sg13g2_slgcp_1", "sg13g2_inv_1"):
        own = correlate.cell_tables(parse_file(SAMPLES / f"{cell}.lib"), cell, cell)
        theirs = correlate.cell_tables(library, cell, source)
        print(f"{cell}: {len(own)} tables written, {len(theirs)} in the kit, {len(set(own) & set(theirs))} shared")
        assert own and theirs and set(own) & set(theirs)
    assert correlate.time_unit(library, source) == pytest.approx(1e-9)


# The gate


def test_exact_runs_give_no_error_at_any_unseen_point(tmp_path):
    path = small_library(tmp_path)
    points = correlate.judge_cell("typ", parse_file(path), "cases_inv", exact_runs(), BOUND, path)
    assert len(points) == 3 * 6
    assert max(abs(item.error_ps) for item in points) < 1e-6
    assert all(item.passed for item in points)


@pytest.mark.parametrize("ngspice_ps, error_ps, passed", [
    (100.0, 5.01, False), (100.0, -5.01, False), (100.0, 4.99, True), (100.0, -4.99, True),
    (20.0, 2.01, False), (20.0, -2.01, False), (20.0, 2.00, True), (20.0, 1.99, True),
    (39.0, 1.99, True), (39.0, 2.01, False), (41.0, 2.04, True), (41.0, 2.06, False),
])
def test_bound_is_five_percent_or_two_ps_whichever_is_larger(ngspice_ps, error_ps, passed):
    item = point(ngspice_ps + error_ps, ngspice_ps)
    print(f"{item.text()}: {'pass' if item.passed else 'miss'}")
    assert item.passed == passed


def test_judge_finds_a_miss_just_past_the_bound(tmp_path):
    path = small_library(tmp_path)
    runs = exact_runs()
    slew, load = correlate.unseen_points(SLEWS, LOADS)[-1]
    key = (ARC, "cell_rise", *correlate.point_key(slew, load))
    runs[key] = (rise(slew, load) / 1.0501, None)
    points = correlate.judge_cell("typ", parse_file(path), "cases_inv", runs, BOUND, path)
    misses = [item for item in points if not item.passed]
    assert len(misses) == 1 and misses[0].table == "cell_rise" and misses[0].error_pct == pytest.approx(5.01, abs=1e-3)


def test_two_misses_give_the_same_worst_in_both_orders():
    first = point(130.0, 100.0, table="cell_rise")
    second = point(90.0, 100.0, table="cell_fall")
    assert correlate.worst([first, second]) is first and correlate.worst([second, first]) is first

    # Equal ratios still pick one point, the same in both orders
    other = point(70.0, 100.0, table="cell_fall")
    assert correlate.worst([first, other]) == correlate.worst([other, first])


def test_worst_is_the_point_farthest_past_its_bound_not_the_largest_error():
    # 3 ps over the 2 ps floor is 1.5 of the bound, and 6 ps over 5 % of 100 ps is 1.2 of it
    small, large = point(23.0, 20.0), point(106.0, 100.0, table="cell_fall")
    assert correlate.worst([small, large]) is small and correlate.worst([large, small]) is small


def test_judge_gives_the_slowest_state_transition_in_ps(tmp_path):
    path = small_library(tmp_path)
    points = correlate.judge_cell("typ", parse_file(path), "cases_inv", exact_runs(), BOUND, path)
    transitions = [item for item in points if item.table == "rise_transition"]
    assert len(transitions) == 6

    # exact_runs puts the slowest state's transition 2 % under the run
    assert all(item.slowest_ps == pytest.approx(0.98 * item.ngspice_ps, rel=1e-12) for item in transitions)
    assert all(item.slowest_ps is None for item in points if item.table != "rise_transition")


def test_a_missing_run_fails(tmp_path):
    path = small_library(tmp_path)
    runs = exact_runs()
    del runs[next(iter(runs))]
    with pytest.raises(CorrelateError, match="no direct run"):
        correlate.judge_cell("typ", parse_file(path), "cases_inv", runs, BOUND, path)


def test_a_run_of_a_table_that_the_library_lacks_fails(tmp_path):
    path = small_library(tmp_path)
    runs = exact_runs()
    runs[(ARC, "fall_transition", "0.02", "0.002")] = (0.05, 0.05)
    with pytest.raises(CorrelateError, match="have no table"):
        correlate.judge_cell("typ", parse_file(path), "cases_inv", runs, BOUND, path)


def test_a_cell_with_no_tables_fails(tmp_path):
    path = small_library(tmp_path, extra="  cell (cases_tie) {\n    pin (Y) {\n      direction : output;\n"
                                          "      function : \"1\";\n    }\n  }\n")
    with pytest.raises(CorrelateError, match="no delay or transition table"):
        correlate.judge_cell("typ", parse_file(path), "cases_tie", {}, BOUND, path)
    with pytest.raises(CorrelateError, match="no cell cases_none"):
        correlate.judge_cell("typ", parse_file(path), "cases_none", {}, BOUND, path)


# Files


def test_runs_file_reads_back(tmp_path):
    runs = [correlate.Run(ARC, "cell_rise", 0.02, 0.002, 0.031), correlate.Run(ARC, "cell_fall", 0.12, 0.036, 0.25),
            correlate.Run(ARC, "fall_transition", 0.12, 0.036, 0.05, 0.048)]
    path = tmp_path / "runs.csv"
    path.write_text(correlate.runs_text(runs))
    assert correlate.read_runs(path) == {(ARC, "cell_rise", "0.02", "0.002"): (0.031, None),
                                         (ARC, "cell_fall", "0.12", "0.036"): (0.25, None),
                                         (ARC, "fall_transition", "0.12", "0.036"): (0.05, 0.048)}


@pytest.mark.parametrize("line, message", [
    ("cases_inv,A,Y,combinational,,cell_rise,0.02,0.002,abc,", "unreadable line"),
    ("cases_inv,A,Y,combinational,,cell_rise,0.02,0.002,0.1", "unreadable line"),
    ("cases_inv,A,Y,combinational,,cell_middle,0.02,0.002,0.1,", "unreadable line"),
    ("cases_inv,A,Y,combinational,,cell_rise,0.02,0.002,nan,", "unreadable line"),
    ("cases_inv,A,Y,combinational,,cell_rise,0.02,0.002,0.1,0.1", "unreadable line"),
    ("cases_inv,A,Y,combinational,,rise_transition,0.02,0.002,0.1,", "unreadable line"),
    ("cases_inv,A,Y,combinational,,rise_transition,0.02,0.002,0.1,inf", "unreadable line"),
    ("cases_inv,A,Y,combinational,,cell_rise,0.02,0.002,0.1,\ncases_inv,A,Y,combinational,,cell_rise,0.02,0.002,0.2,",
     "given twice"),
])
def test_garbled_runs_file_fails(tmp_path, line, message):
    path = tmp_path / "runs.csv"
    path.write_text(",".join(correlate.RUN_COLUMNS) + "\n" + line + "\n")
    with pytest.raises(CorrelateError, match=message):
        correlate.read_runs(path)


def test_missing_or_empty_runs_file_fails(tmp_path):
    with pytest.raises(CorrelateError, match="cannot read"):
        correlate.read_runs(tmp_path / "none.csv")
    (tmp_path / "empty.csv").write_text(",".join(correlate.RUN_COLUMNS) + "\n")
    with pytest.raises(CorrelateError, match="no runs"):
        correlate.read_runs(tmp_path / "empty.csv")


def test_runs_file_with_another_first_line_fails(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("cell,related_pin,pin\ncases_inv,A,Y\n")
    with pytest.raises(CorrelateError, match="the first line must be"):
        correlate.read_runs(path)


def test_errors_file_reads_back(tmp_path):
    points = [point(101.0, 100.0), point(30.0, 20.0, table="fall_transition", slew=0.2, load=0.05)]
    points[1] = Point(*[getattr(points[1], name) for name in ("corner", "arc", "table", "slew", "load", "model_ps",
                                                               "ngspice_ps", "bound_ps")], slowest_ps=19.5)
    path = tmp_path / "errors.csv"
    correlate.write_errors(path, points)
    text = path.read_text()
    assert text.splitlines()[2].endswith(",miss") and ",fall,transition," in text
    back = correlate.read_errors(path)
    assert [(item.table, item.passed, round(item.error_pct, 3), item.slowest_ps) for item in back] == [
        ("cell_rise", True, 1.0, None), ("fall_transition", False, 50.0, 19.5)]


def test_errors_file_gives_each_figure_in_its_own_column(tmp_path):
    # 30 ps against 20 ps is +50 % and +10 ps, and 5 % of 20 ps is under the 2 ps floor
    path = tmp_path / "errors.csv"
    correlate.write_errors(path, [point(30.0, 20.0, slew=0.2, load=0.05)])
    row = dict(zip(correlate.ERROR_COLUMNS, path.read_text().splitlines()[1].split(",")))
    assert [row[name] for name in ("input_transition", "load", "table_ps", "ngspice_ps", "error_pct", "error_ps",
                                   "bound_ps")] == ["0.2", "0.05", "30.0000", "20.0000", "50.0000", "10.0000", "2.0000"]
    (back,) = correlate.read_errors(path)
    assert (back.slew, back.load, back.model_ps, back.ngspice_ps, back.bound_ps) == (0.2, 0.05, 30.0, 20.0, 2.0)


@pytest.mark.parametrize("change", [
    lambda line: line.replace(",pass", ",miss"),
    lambda line: line.replace(",rise,delay,", ",fall,delay,"),
    lambda line: line.replace(",101.0000,", ",1o1.0000,"),
    lambda line: line.rsplit(",", 1)[0],
    lambda line: line.replace(",cell_rise,", ",cell_middle,"),
    lambda line: line.replace(",100.0000,,", ",100.0000,99.0000,"),
    lambda line: line.replace(",5.0000,pass", ",0.0000,miss"),
])
def test_garbled_errors_line_fails(tmp_path, change):
    path = tmp_path / "errors.csv"
    correlate.write_errors(path, [point(101.0, 100.0)])
    header, line = path.read_text().splitlines()
    path.write_text(f"{header}\n{change(line)}\n")
    with pytest.raises(CorrelateError, match=r"errors.csv:2: unreadable line"):
        correlate.read_errors(path)


def test_errors_file_without_points_or_header_fails(tmp_path):
    path = tmp_path / "errors.csv"
    path.write_text(",".join(correlate.ERROR_COLUMNS) + "\n")
    with pytest.raises(CorrelateError, match="no points"):
        correlate.read_errors(path)
    path.write_text("corner,cell\n")
    with pytest.raises(CorrelateError, match="first line"):
        correlate.read_errors(path)


# Summaries and the report


def test_histogram_counts_against_a_hand_count():
    edges, counts = correlate.histogram([-0.6, -0.1, 0.0, 0.2, 0.49, 0.5, 1.2], 0.5)
    assert list(edges) == [-1.0, -0.5, 0.0, 0.5, 1.0, 1.5]
    assert list(counts) == [1, 1, 3, 1, 1]
    with pytest.raises(CorrelateError):
        correlate.histogram([], 0.5)
    with pytest.raises(CorrelateError):
        correlate.histogram([0.1, float("nan")], 0.5)
    with pytest.raises(CorrelateError, match="width 0"):
        correlate.histogram([0.1], 0)


def test_histogram_of_a_small_errors_file_against_a_hand_count(tmp_path):
    # Errors of +1 %, -0.4 %, +0.2 %, +0.3 % and -6 %: bins of 0.5 % from -6.0 to +1.5 hold 1, 1, 2 and 1
    path = tmp_path / "errors.csv"
    correlate.write_errors(path, [point(101.0, 100.0), point(99.6, 100.0), point(100.2, 100.0), point(100.3, 100.0),
                                  point(94.0, 100.0)])
    edges, counts = correlate.histogram([item.error_pct for item in correlate.read_errors(path)], 0.5)
    assert edges[0] == -6.0 and edges[-1] == 1.5 and counts.sum() == 5
    nonzero = {float(edges[index]): int(count) for index, count in enumerate(counts) if count}
    assert nonzero == {-6.0: 1, -0.5: 1, 0.0: 2, 1.0: 1}


def test_arc_table_gives_count_worst_and_median():
    other = Arc("cases_inv", "B", "Y", "combinational", "")
    points = [point(101.0, 100.0), point(97.0, 100.0), point(100.5, 100.0), point(21.0, 20.0, arc=other)]
    (_, first, count, worst, median), (_, second, *_rest) = correlate.arc_rows(points)
    assert (first, count, worst.error_pct, median) == (ARC, 3, pytest.approx(-3.0), pytest.approx(1.0))
    assert second == other
    assert "| typ | cases_inv A to Y (combinational) | 3 | cell_rise at 0.1, 0.01 | -3.00 %" in correlate.arc_table_text(points)


def test_spread_gives_the_positive_worst_of_two_equal_sizes_in_both_orders():
    assert correlate.spread_text([-2.0, 2.0]) == correlate.spread_text([2.0, -2.0]) == "median abs 2.00 %, worst +2.00 %"


def test_plain_scale_at_one_point_against_a_hand_calculation(tmp_path):
    tables = correlate.cell_tables(parse_file(small_library(tmp_path)), "cases_inv", "small.lib")

    # At 0.12 ns and 0.036 pF the typ table holds 0.02 + 0.06 + 0.108 + 0.0432 = 0.2312 ns
    item = point(250.0, 260.0, slew=0.12, load=0.036)
    pairs, lacking = correlate.other_values([item], tables, 1e-9, factor=1.107)
    assert not lacking
    assert pairs[0][1] == pytest.approx(1.107 * 231.2, rel=1e-9)
    assert correlate.pair_errors(pairs)[0] == pytest.approx(100 * (1.107 * 231.2 - 260) / 260, rel=1e-9)

    # A table that the other library lacks is named, not guessed
    missing = point(50.0, 50.0, table="fall_transition")
    assert correlate.other_values([missing], tables, 1e-9)[1] == [(ARC, "fall_transition")]


@pytest.mark.parametrize("when", ["CLK", "!CLK"])
def test_arc_under_a_when_takes_the_whole_arc_of_another_model(tmp_path, when):
    # The small library has A to Y with no when; a table split by a when reads it only when asked to
    tables = correlate.cell_tables(parse_file(small_library(tmp_path)), "cases_inv", "small.lib")
    split = Arc("cases_inv", "A", "Y", "combinational", when)
    item = point(250.0, 260.0, arc=split, slew=0.12, load=0.036)
    pairs, lacking = correlate.other_values([item], tables, 1e-9, whole=True)
    assert not lacking and pairs[0][1] == pytest.approx(231.2, rel=1e-9)
    assert correlate.other_values([item], tables, 1e-9) == ([], [(split, "cell_rise")])

    # An arc of another pin is still lacking
    other = point(250.0, 260.0, arc=Arc("cases_inv", "B", "Y", "combinational", when))
    assert correlate.other_values([other], tables, 1e-9, whole=True)[1] == [(other.arc, "cell_rise")]


def test_kit_tables_are_compared_at_their_own_process_alone():
    assert correlate.kit_compared(kit.corner("typ")) and correlate.kit_compared(kit.corner("slow"))
    assert not correlate.kit_compared(kit.corner("cal_ss")) and not correlate.kit_compared(kit.corner("ro_mid_ss"))


def test_reference_entry_of_a_zero_kit_value_fails(tmp_path):
    path = tmp_path / "reference.typ.csv"
    path.write_text(",".join(correlate.REFERENCE_COLUMNS) + "\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,10.0,0\n")
    with pytest.raises(CorrelateError, match="reference.typ.csv:2: unreadable line"):
        correlate.read_reference(path)


def case_build(tmp_path):
    """A build folder with the sample's typ cells, errors at typ and ro_mid_ss, the rings and signoff's files."""
    build = tmp_path / "build"
    cells = build / "lib" / "typ" / "cells"
    cells.mkdir(parents=True)
    library = parse_file(SAMPLES / "sg13g2_inv_1.lib")
    (cells / "sg13g2_inv_1.lib").write_text((SAMPLES / "sg13g2_inv_1.lib").read_text())
    tables = correlate.cell_tables(library, "sg13g2_inv_1", "inv")
    for corner, shift in (("typ", 1.01), ("ro_mid_ss", 1.03)):
        points = []
        for (arc, name), table in sorted(tables.items()):
            for slew, load in correlate.unseen_points(table.index_1, table.index_2)[::7]:
                model = table.lookup(slew, load) * 1e3 * (1.107 if corner == "ro_mid_ss" else 1)
                points.append(Point(corner, arc, name, slew, load, model, model / shift,
                                    BOUND.allowed(model / shift * 1e-12) * 1e12,
                                    model / shift / 0.98 if "transition" in name else None))
        correlate.write_errors(build / "correlate" / corner / "errors.csv", points)
    for die, period in (("mos_tt", 580.5), ("mid_ss", 642.6)):
        ring = build / "ring" / f"{die}.txt"
        ring.parent.mkdir(parents=True, exist_ok=True)
        ring.write_text(f"die = {die}\ncell = sg13g2_inv_1\nstages = 11\nwire = 0\nperiod = {period}ps\n"
                        "transition = 20ps\n")
    signoff = build / "signoff" / "usher"
    (signoff / "models").mkdir(parents=True)
    (signoff / "report.json").write_text(json.dumps({"version": "1.6c", "name": "usher", "verdict": "PASS"}))
    (signoff / "models" / "reference.typ.csv").write_text(
        ",".join(correlate.REFERENCE_COLUMNS) + "\nsg13g2_inv_1,A-Y,combinational,cell_rise,0 0,10.0,11.0\n"
        "sg13g2_inv_1,A-Y,combinational,cell_fall,0 0,12.0,10.0\n")
    return build


@pytest.mark.slow
def test_report_holds_every_section(tmp_path):
    build = case_build(tmp_path)
    outputs = correlate.report(build, ["typ", "ro_mid_ss"], "usher", "usher correlate --report", "abc1234")
    text = outputs["report.md"]
    print(text)
    for heading in ("## Unseen points", "## Against the kit's tables at typ", "## The kit's tables at the unseen points of typ",
                    "## Plain and sensitivity scale at ro_mid_ss", "| Commit | abc1234 |", "verdict PASS"):
        assert heading in text
    assert sorted(name for name in outputs if name.endswith(".png")) == [
        "kit_reference_typ.png", "kit_unseen_typ.png", "scale_ro_mid_ss.png", "transition_ro_mid_ss.png",
        "transition_typ.png", "unseen_ro_mid_ss.png", "unseen_typ.png"]
    assert all(outputs[name][:8] == b"\x89PNG\r\n\x1a\n" and len(outputs[name]) < 100_000
               for name in outputs if name.endswith(".png"))

    # The plain scale is k * D_typ with k from the two rings: 1.107 times typ is exactly the scaled table here
    assert "k = 1.10698" in text
    assert "(`build/signoff/usher/models/reference.typ.csv`): median abs 14.55 %, worst +20.00 %" in text
    assert text.index("| typ | sg13g2_inv_1") < text.index("| ro_mid_ss | sg13g2_inv_1")


@pytest.mark.parametrize("remove, message", [
    ("signoff/usher/models/reference.typ.csv", "reference.typ.csv: cannot read signoff's reference tables"),
    ("signoff/usher/report.json", "report.json: cannot read signoff's report"),
    ("correlate/ro_mid_ss/errors.csv", "ro_mid_ss/errors.csv: cannot read"),
    ("ring/mid_ss.txt", "mid_ss.txt"),
])
def test_report_fails_when_an_input_is_missing(tmp_path, remove, message):
    build = case_build(tmp_path)
    (build / remove).unlink()
    with pytest.raises((CorrelateError, Exception), match=message):
        correlate.report(build, ["typ", "ro_mid_ss"], "usher", "usher correlate --report", "abc1234")


@pytest.mark.parametrize("empty, message", [
    ("signoff/usher/models/reference.typ.csv", "no entries"),
    ("correlate/typ/errors.csv", "no points"),
])
def test_report_fails_when_a_section_is_empty(tmp_path, empty, message):
    build = case_build(tmp_path)
    path = build / empty
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(CorrelateError, match=message):
        correlate.report(build, ["typ", "ro_mid_ss"], "usher", "usher correlate --report", "abc1234")


def test_report_fails_on_a_garbled_signoff_report(tmp_path):
    build = case_build(tmp_path)
    (build / "signoff" / "usher" / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(CorrelateError, match="not a signoff report"):
        correlate.report(build, ["typ"], "usher", "usher correlate --report", "abc1234")


def test_report_refuses_an_errors_file_of_another_corner(tmp_path):
    build = case_build(tmp_path)
    (build / "correlate" / "ro_mid_ss" / "errors.csv").write_text((build / "correlate" / "typ" / "errors.csv").read_text())
    with pytest.raises(CorrelateError, match="holds points of typ, not of ro_mid_ss alone"):
        correlate.report(build, ["ro_mid_ss"], "usher", "usher correlate --report", "abc1234")


def test_report_counts_the_transitions_past_the_bound_of_the_slowest_state(tmp_path):
    # Move every third slowest state to twice its bound from the table, and set the others to the run
    build = case_build(tmp_path)
    path = build / "correlate" / "ro_mid_ss" / "errors.csv"
    points = correlate.read_errors(path)
    transitions = [index for index, item in enumerate(points) if item.slowest_ps is not None]
    for number, index in enumerate(transitions):
        item = points[index]
        points[index] = dataclasses.replace(item, slowest_ps=item.model_ps + 2 * item.bound_ps if number % 3 == 0
                                            else item.ngspice_ps)
    correlate.write_errors(path, points)
    text = correlate.report(build, ["ro_mid_ss"], "usher", "usher correlate --report", "abc1234")["report.md"]
    section = text.split("## Transition tables at ro_mid_ss")[1].split("\n## ")[0]
    moved = len(transitions[::3])
    print(f"{moved} of {len(transitions)} slowest states moved")
    assert f"At {moved} of the {len(transitions)} unseen points" in section
    assert f"with {moved} points past the bound" in section


def test_report_counts_the_points_that_the_plain_scale_misses(tmp_path):
    # A ring twice the period of mos_tt gives k = 2, which puts the plain scale 2 * 1.03 / 1.107 - 1 = +86 % from
    # every run, and 86 % of the smallest run of the build (12.40 ps) is past the 2 ps floor
    build = case_build(tmp_path)
    ring = build / "ring" / "mid_ss.txt"
    ring.write_text(ring.read_text().replace("period = 642.6ps", "period = 1161ps"))
    text = correlate.report(build, ["ro_mid_ss"], "usher", "usher correlate --report", "abc1234")["report.md"]
    section = text.split("## Plain and sensitivity scale at ro_mid_ss")[1]
    assert "k = 2.00000" in section and "At the 64 unseen points" in section
    assert "with 64 points past the bound" in section


# The command


def gate_build(tmp_path, scale=1.0):
    """A build with the small cell written at typ and its runs, one of them off by the given ratio."""
    build = tmp_path / "build"
    cells = build / "lib" / "typ" / "cells"
    cells.mkdir(parents=True)
    small_library(cells)
    runs = []
    for (arc, name, slew, load), value in exact_runs().items():
        last = (slew, load) == correlate.point_key(*correlate.unseen_points(SLEWS, LOADS)[-1])
        runs.append(correlate.Run(arc, name, float(slew), float(load),
                                  value[0] * (scale if last and name == "cell_rise" else 1), value[1]))
    path = build / "correlate" / "typ" / "runs" / "cases_inv.csv"
    path.parent.mkdir(parents=True)
    path.write_text(correlate.runs_text(runs))
    return build


@pytest.mark.parametrize("scale, status", [(1.0, 0), (1 / 1.0501, 1), (1 / 1.0499, 0)])
def test_gate_command_exits_on_a_miss_and_names_it(tmp_path, capsys, scale, status):
    from usher_tables import cli
    build = gate_build(tmp_path, scale)
    assert cli.main(["correlate", "--build", str(build), "--corner", "typ"]) == status
    out, err = capsys.readouterr()
    print(out, err)
    errors = (build / "correlate" / "typ" / "errors.csv").read_text()
    assert errors.count("\n") == 1 + 18
    if status:
        assert "usher correlate: miss typ cases_inv A to Y (combinational) cell_rise at 0.12, 0.036" in out
        assert "1 unseen point of 18 at typ miss" in err and errors.count(",miss") == 1
    else:
        assert "every unseen point at typ is within" in out and ",miss" not in errors


def test_gate_command_names_a_cell_without_runs(tmp_path, monkeypatch, capsys):
    from usher_tables import cli
    build = gate_build(tmp_path)
    (build / "correlate" / "typ" / "runs" / "cases_inv.csv").write_text(",".join(correlate.RUN_COLUMNS) + "\n")
    assert cli.main(["correlate", "--build", str(build), "--corner", "typ"]) == 1
    assert "cases_inv.csv: no runs" in capsys.readouterr().err


@pytest.mark.parametrize("words, message", [
    (["--report", "--corner", "typ"], "takes no --corner"),
    (["--report", "--cell", "sg13g2_inv_1"], "takes no --cell"),
    (["--corners", "typ"], "--corners goes with --report"),
    ([], "give --corner, or --report"),
])
def test_correlate_options_that_do_not_go_together_are_refused(tmp_path, capsys, words, message):
    from usher_tables import cli
    assert cli.main(["correlate", "--build", str(tmp_path), *words]) == 1
    assert message in capsys.readouterr().err


def test_report_command_writes_through_its_folder(tmp_path, capsys):
    from usher_tables import cli
    # ro_mid_ss alone needs no kit comparison, so signoff's reference file is not read
    build = case_build(tmp_path)
    (build / "signoff" / "usher" / "models" / "reference.typ.csv").unlink()
    assert cli.main(["correlate", "--build", str(build), "--report", "--corners", "ro_mid_ss"]) == 0
    text = (build / "report" / "report.md").read_text()
    assert "| Command | `usher correlate --build" in text and "--corners ro_mid_ss` |" in text
    assert sorted(path.name for path in (build / "report").iterdir()) == [
        "errors.csv", "report.md", "scale_ro_mid_ss.png", "transition_ro_mid_ss.png", "unseen_ro_mid_ss.png"]


def test_report_command_reads_the_named_signoff_run_and_writes_the_named_folder(tmp_path, capsys):
    from usher_tables import cli
    build = case_build(tmp_path)
    (build / "signoff" / "usher").rename(build / "signoff" / "other")
    output = tmp_path / "shown"
    assert cli.main(["correlate", "--build", str(build), "--report", "--corners", "ro_mid_ss", "--signoff", "other",
                     "--output", str(output)]) == 0
    assert "`build/signoff/other/report.json`: usher" in (output / "report.md").read_text()
    assert not (build / "report").exists()


def test_gate_command_takes_a_scaled_corner(tmp_path, capsys):
    from usher_tables import cli
    assert cli.main(["correlate", "--build", str(tmp_path / "build"), "--corner", "ro_mid_ss"]) == 1
    assert "no cell files in" in capsys.readouterr().err


def test_gate_command_names_the_worst_miss_first(tmp_path, capsys):
    from usher_tables import cli
    build = gate_build(tmp_path, 1 / 1.0501)

    # Put the first cell_fall run 20 % under its table as well. The table gives 0.03 + 0.008 + 0.004 + 0.0002 =
    # 0.0422 ns at 0.02 ns and 0.002 pF, and 42.2 ps against 42.2 / 1.2 = 35.17 ps is 3.5 of the 2 ps floor
    path = build / "correlate" / "typ" / "runs" / "cases_inv.csv"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if ",cell_fall," in line)
    row = lines[index].split(",")
    row[8] = f"{float(row[8]) / 1.2:.6g}"
    lines[index] = ",".join(row)
    path.write_text("\n".join(lines) + "\n")
    assert cli.main(["correlate", "--build", str(build), "--corner", "typ"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert out.index("cell_fall at 0.02, 0.002") < out.index("cell_rise at 0.12, 0.036")


# Windows kept with the tables


def test_windows_read_back_and_garbled_windows_fail(tmp_path):
    from usher_tables import measure
    windows = measure.Windows((1e-11, 2e-9), (1e-15, 3e-13), ((1e-10, 2e-10), (3e-10, 5e-10)), ((1e-11, 2e-11), (3e-11, 6e-11)))
    measure.write_tables(tmp_path, None, {}, {"RESET_B": [{"CLK": 0, "D": 1}]}, windows)
    back = measure.read_windows(tmp_path / "windows.json")
    assert back == windows and back.settle(1e-10, 1e-14) == windows.settle(1e-10, 1e-14)
    text = (tmp_path / "windows.json").read_text()
    for garbled in (text.replace("2e-09", "-2e-09"), text.replace('"loads"', '"load"'), "{", text.replace("5e-10", '"x"')):
        (tmp_path / "windows.json").write_text(garbled)
        with pytest.raises(measure.MeasureError, match="windows.json"):
            measure.read_windows(tmp_path / "windows.json")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_windows(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda items: {**items, "margins": [1e-12, 1e-12]},
    lambda items: {**items, "slews": [*items["slews"], 3e-9]},
    lambda items: {**items, "loads": [0.0, items["loads"][1]]},
])
def test_windows_of_another_shape_or_with_a_zero_fail(tmp_path, change):
    measure.write_tables(tmp_path, None, {}, {}, WINDOWS)
    path = tmp_path / "windows.json"
    path.write_text(json.dumps(change(json.loads(path.read_text()))))
    with pytest.raises(measure.MeasureError, match="windows.json: not the windows of a probe"):
        measure.read_windows(path)


# The transition of the slowest side state


def edges(*states):
    return [{"related": "RESET_B", "output": "Q", "timing_type": "clear", "when": (), "output_edge": "fall",
             "slew": 0.1, "load": 0.01, "delay": delay, "transition": transition, "side": side}
            for side, delay, transition in states]


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_transition_is_that_of_the_largest_delay_in_both_orders(order):
    # The state with the largest delay has the smaller transition, so the two definitions differ
    measured = edges(("CLK=0", 10e-12, 5e-12), ("CLK=1", 12e-12, 3e-12))[::order]
    found = correlate.slowest_state_transitions(measured, 1e-9)
    assert found == {("RESET_B", "Q", "clear", (), "fall_transition", 0.1, 0.01): pytest.approx(3e-3)}


def test_slowest_state_of_equal_delays_is_the_first():
    measured = edges(("CLK=0", 12e-12, 5e-12), ("CLK=1", 12e-12, 3e-12))
    assert list(correlate.slowest_state_transitions(measured, 1e-9).values()) == [pytest.approx(5e-3)]


@pytest.mark.slow
def test_report_gives_the_transition_tables_against_both_definitions(tmp_path):
    # The runs are the table over 1.01, and the slowest state's transition 2 % above that run, so the
    # tables lie 1.00 % above the largest and 1.01 * 0.98 - 1 = -1.02 % from the slowest state's own
    outputs = correlate.report(case_build(tmp_path), ["typ"], "usher", "usher correlate --report", "abc1234")
    text = outputs["report.md"]
    assert "## Transition tables at typ against both definitions" in text
    assert ("Against the largest the tables give median abs 1.00 %, worst +1.00 %, and against the slowest "
            "state's own median abs 1.02 %, worst -1.02 %, with 0 points past the bound.") in text


# Direct runs and the steps of the command


def direct_parts(monkeypatch, chosen):
    """A job, and a probe and timing runs that record the side states and windows they are given."""
    asked = {}
    job = SimpleNamespace(cell=SimpleNamespace(name="cases_dff"), conditions=SimpleNamespace(time_unit=1e-9),
                          prepare=lambda root: None)
    monkeypatch.setattr(measure, "probe_alone", lambda given: asked.setdefault("probe", (chosen, "probe windows")))

    def timing_points(given, points, sides, windows, deck):
        asked["timing"] = (sides, windows)
        return [dict(edge, when=(("D", 1),)) for edge in edges(("CLK=0", 10e-12, 5e-12))]
    monkeypatch.setattr(measure, "timing_points", timing_points)
    monkeypatch.setattr(measure, "arc_tables", lambda cell, measured, conditions: {
        ("RESET_B", "Q", "clear", (("D", 1),)): {(0.1, 0.01): {"cell_fall": 0.01, "fall_transition": 0.005}}})
    return job, asked


def test_direct_runs_take_the_side_states_and_windows_of_the_tables(monkeypatch):
    sides = {"RESET_B": [{"CLK": 0}]}
    job, asked = direct_parts(monkeypatch, sides)
    runs = correlate.direct_runs(job, "kit", [(0.1, 0.01)], sides, "table windows")
    assert asked == {"timing": (sides, "table windows")}
    arc = Arc("cases_dff", "RESET_B", "Q", "clear", "D")
    assert [(run.arc, run.table, run.value) for run in runs] == [(arc, "cell_fall", 0.01), (arc, "fall_transition", 0.005)]
    assert runs[0].slowest is None and runs[1].slowest == pytest.approx(5e-3)


def test_direct_runs_stop_when_the_probe_chooses_other_side_states(monkeypatch):
    job, asked = direct_parts(monkeypatch, {"RESET_B": [{"CLK": 1}]})
    correlate.direct_runs(job, "kit", [(0.1, 0.01)])
    assert asked["timing"] == ({"RESET_B": [{"CLK": 1}]}, "probe windows")
    with pytest.raises(CorrelateError, match="the probe chose side states"):
        correlate.direct_runs(job, "kit", [(0.1, 0.01)], {"RESET_B": [{"CLK": 0}]})


def job_parts(monkeypatch):
    """Kit facts, dies and netlists that record what unseen_job asks for."""
    from usher_tables import cli
    asked = {}
    monkeypatch.setattr(cli, "read_facts", lambda corner, cell, build: asked.setdefault("facts", corner))
    monkeypatch.setattr(kit.Kit, "from_env", classmethod(lambda cls, *args: None))
    monkeypatch.setattr(kit, "die", lambda root, name: (asked.setdefault("die", name), {}))
    monkeypatch.setattr(kit, "cell_netlist", lambda root, cell: None)
    monkeypatch.setattr(measure, "make_job", lambda facts, cell, section, slews, loads, run_dir, *rest:
                        SimpleNamespace(slews=slews, loads=loads, run_dir=run_dir))
    return asked


def written_cell(build, corner):
    cells = build / "lib" / corner / "cells"
    cells.mkdir(parents=True)
    return small_library(cells).rename(cells / "cases_inv.lib")


def test_unseen_job_of_a_scaled_corner_runs_its_own_die_with_the_facts_of_its_reference(tmp_path, monkeypatch):
    from usher_tables import cli
    asked = job_parts(monkeypatch)
    build = tmp_path / "build"
    written_cell(build, "ro_mid_ss")
    job, points, sides, windows = cli.unseen_job("ro_mid_ss", "cases_inv", build)
    assert asked == {"facts": "typ", "die": "mid_ss"}
    assert (job.slews, job.loads, job.run_dir) == (tuple(SLEWS), tuple(LOADS),
                                                   build / "correlate" / "ro_mid_ss" / "runs" / "cases_inv")
    assert points == correlate.unseen_points(SLEWS, LOADS) and sides is None and windows is None


def test_unseen_job_of_a_measured_corner_runs_the_side_states_and_windows_of_its_tables(tmp_path, monkeypatch):
    from usher_tables import cli
    asked = job_parts(monkeypatch)
    build = tmp_path / "build"
    written_cell(build, "typ")
    measure.write_tables(build / "tables" / "typ" / "cases_inv", None, {}, {"A": []}, WINDOWS)
    _, _, sides, windows = cli.unseen_job("typ", "cases_inv", build)
    assert asked == {"facts": "typ", "die": "mos_tt"}
    assert sides == {"A": []} and windows == WINDOWS


def test_unseen_job_refuses_tables_on_two_grids(tmp_path):
    from usher_tables import cli
    build = tmp_path / "build"
    path = written_cell(build, "typ")
    path.write_text(path.read_text().replace('index_1 ("0.001, 0.008, 0.027, 0.064")', 'index_1 ("0.001, 0.008, 0.027, 0.1")'))
    with pytest.raises(cli.UsherError, match="cases_inv have 2 grids"):
        cli.unseen_job("typ", "cases_inv", build)


def test_simulate_unseen_hands_the_side_states_and_windows_on_and_writes_the_runs_file(tmp_path, monkeypatch):
    from usher_tables import cli
    build = tmp_path / "build"
    monkeypatch.setattr(cli, "unseen_job", lambda corner, cell, build: ("job", [(0.02, 0.002)], {"A": []}, WINDOWS))
    monkeypatch.setattr(kit.Kit, "from_env", classmethod(lambda cls, *args: SimpleNamespace(root="kit")))
    asked = []

    def direct_runs(*given):
        asked.append(given)
        return [correlate.Run(ARC, "cell_rise", 0.02, 0.002, 0.031)]
    monkeypatch.setattr(correlate, "direct_runs", direct_runs)
    cli.simulate_unseen("typ", "cases_inv", build)
    assert asked == [("job", "kit", [(0.02, 0.002)], {"A": []}, WINDOWS)]
    assert correlate.read_runs(build / "correlate" / "typ" / "runs" / "cases_inv.csv") == {
        (ARC, "cell_rise", "0.02", "0.002"): (0.031, None)}


def test_correlate_of_one_cell_simulates_it_and_judges_nothing(tmp_path, monkeypatch):
    from usher_tables import cli
    build = gate_build(tmp_path)
    simulated = []
    monkeypatch.setattr(cli, "simulate_unseen", lambda corner, cell, build: simulated.append((corner, cell)))
    assert cli.main(["correlate", "--build", str(build), "--corner", "typ", "--cell", "cases_inv"]) == 0
    assert simulated == [("typ", "cases_inv")] and not (build / "correlate" / "typ" / "errors.csv").exists()
