"""Grids and the arc bound"""

import pytest

from usher_tables import grids


@pytest.fixture
def bound():
    return grids.Bound(0.05, 2e-12)


def test_bound_percentage_regime(bound):
    # 100 ps reference: 5 ps allowed
    assert not bound.misses(104.9e-12, 100e-12)
    assert bound.misses(105.1e-12, 100e-12)
    assert bound.misses(94.9e-12, 100e-12)


def test_bound_floor_regime(bound):
    # 20 ps reference: 1 ps by percentage, so the 2 ps floor applies
    assert not bound.misses(21.9e-12, 20e-12)
    assert bound.misses(22.1e-12, 20e-12)
    assert bound.misses(17.9e-12, 20e-12)


def test_bound_from_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[limits]\narc_error_pct = 5\narc_error_ps = 2\n")
    bound = grids.Bound.from_limits(limits)
    assert bound.fraction == pytest.approx(0.05)
    assert bound.floor_s == pytest.approx(2e-12)
    limits.write_text("[limits]\narc_error_pct = 5\n")
    with pytest.raises(grids.GridError, match="arc_error_ps"):
        grids.Bound.from_limits(limits)
    with pytest.raises(grids.GridError, match="cannot read"):
        grids.Bound.from_limits(tmp_path / "missing.toml")


def test_checked_points_count():
    points = grids.checked_points([1, 2, 4], [10, 20, 30, 40])
    # 4 slew middles by 4 loads, 3 slews by 6 load middles, 4 by 6 inside
    assert len(points) == 16 + 18 + 24
    assert (1.5, 10) in points and (4, 35) in points and (3, 35) in points
    assert (pytest.approx(2 ** 0.5), 10) in points and (4, pytest.approx(1200 ** 0.5)) in points
    assert (pytest.approx(8 ** 0.5), pytest.approx(600 ** 0.5)) in points


def test_middles_of_an_interval_against_a_hand_calculation():
    assert grids.middles(1.263, 2.5074) == (pytest.approx(1.8852), pytest.approx(1.779563, rel=1e-6))
    assert grids.middles(0.001, 0.0122) == (pytest.approx(0.0066), pytest.approx(0.003492850, rel=1e-6))


def test_refine_splits_failed_intervals_at_the_geometric_middle():
    # A failure at the arithmetic middle of an interval splits it at its geometric middle
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(3, 10), (1, 25)])
    assert slews == [1, 2, 2.828, 4]
    assert loads == [10, 20, 24.49, 30]
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(1.5, 15)])
    assert slews == [1, 1.414, 2, 4] and loads == [10, 14.14, 20, 30]

    # The case of the clock gate: a failure at the geometric middle of 1 to 12.2 fF
    slews, loads = grids.refine([1.263, 2.5074], [0.001, 0.0122], [(1.263, 0.001 * 12.2 ** 0.5)])
    assert slews == [1.263, 2.5074] and loads == [0.001, 0.003493, 0.0122]


def test_refine_centre_follows_its_edges():
    # The load middle beside the centre fails too: only the load axis grows
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(1.5, 15), (1, 15)])
    assert slews == [1, 2, 4] and loads == [10, 14.14, 20, 30]
    # The slew middle beside it fails: only the slew axis grows
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(1.5, 15), (1.5, 20)])
    assert slews == [1, 1.414, 2, 4] and loads == [10, 20, 30]
    # The same at the geometric middles
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(2 ** 0.5, 200 ** 0.5), (2 ** 0.5, 10)])
    assert slews == [1, 1.414, 2, 4] and loads == [10, 20, 30]


@pytest.mark.parametrize("edge, slews, loads", [
    ((1, 15), [1, 2, 4], [10, 14.14, 20, 30]),
    ((2, 15), [1, 2, 4], [10, 14.14, 20, 30]),
    ((1.5, 10), [1, 1.414, 2, 4], [10, 20, 30]),
    ((1.5, 20), [1, 1.414, 2, 4], [10, 20, 30]),
])
def test_refine_centre_follows_either_edge(edge, slews, loads):
    # A failed edge on the low or the high side of the grid cell counts alike
    assert grids.refine([1, 2, 4], [10, 20, 30], [(1.5, 15), edge]) == (slews, loads)


def test_refine_of_a_point_outside_the_grid_fails():
    with pytest.raises(grids.GridError, match="outside the grid"):
        grids.refine([1, 2, 4], [10, 20, 30], [(5, 15)])


def test_split_value_stays_inside_its_interval():
    assert grids.split_value(1, 4) == 2
    # Four digits would land on an end, so the exact middle is kept
    assert grids.split_value(1.0, 1.0001) == pytest.approx(1.0001 ** 0.5, rel=1e-12)
    assert 1.0 < grids.split_value(1.0, 1.0001) < 1.0001


def test_an_interval_wider_than_the_scans_is_split_first():
    # 1 to 46.8 against 12.2 scanned: split once at the geometric middle
    assert grids.split_wide([0.001, 0.0468, 0.078], 12.2) == [0.001, 0.006841, 0.0468, 0.078]
    # Just past the widest ratio it is split, at it it is not
    assert grids.split_wide([1.0, 12.21], 12.2) == [1.0, 3.494, 12.21]
    assert grids.split_wide([1.0, 12.2], 12.2) == [1.0, 12.2]
    # A ratio of 200 against 3 takes three rounds of splits
    axis = grids.split_wide([1.0, 200.0], 3.0)
    assert axis[:3] == [1.0, 1.939, 3.76] and len(axis) == 9
    assert all(high / low <= 3.0 for low, high in zip(axis, axis[1:]))


def test_an_axis_out_of_order_is_sorted_before_it_is_split():
    assert grids.split_wide([0.0468, 0.001, 0.078], 12.2) == [0.001, 0.006841, 0.0468, 0.078]
    assert grids.split_wide([12.2, 1.0], 12.2) == [1.0, 12.2]


def test_check_file_of_the_project_reads():
    check = grids.Check.from_file()
    assert 0 < check.target < 1
    assert check.widest_slew > 1 and check.widest_load > 1
    # Every interval of the committed grids lies within the scanned widths
    for slews, loads in grids.load_grids().values():
        assert check.split(slews, loads) == (slews, loads)


@pytest.mark.parametrize("text, message", [
    ("target = 0\nwidest_input_transition = 5\nwidest_load = 12\n", "target 0 is not"),
    ("target = 1.01\nwidest_input_transition = 5\nwidest_load = 12\n", "target 1.01 is not"),
    ("target = -0.5\nwidest_input_transition = 5\nwidest_load = 12\n", "target -0.5 is not"),
    ("target = 0.9\nwidest_input_transition = 1\nwidest_load = 12\n", "widest_input_transition 1 is not"),
    ("target = 0.9\nwidest_input_transition = 5\nwidest_load = 0.5\n", "widest_load 0.5 is not"),
    ("target = 0.9\nwidest_input_transition = 5\n", "no target"),
    ("target = 'high'\nwidest_input_transition = 5\nwidest_load = 12\n", "no target"),
    ("target = \n", "not TOML"),
])
def test_garbled_check_file_fails(tmp_path, text, message):
    path = tmp_path / "grid_check.toml"
    path.write_text(text)
    with pytest.raises(grids.GridError, match=message):
        grids.Check.from_file(path)


def test_check_file_at_its_limits(tmp_path):
    path = tmp_path / "grid_check.toml"
    path.write_text("target = 1\nwidest_input_transition = 1.001\nwidest_load = 1.001\n")
    assert grids.Check.from_file(path).target == 1
    with pytest.raises(grids.GridError, match="cannot read"):
        grids.Check.from_file(tmp_path / "missing.toml")


def test_grids_file(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text(grids.format_grids({"cell_a": ([0.1, 0.2], [1.0, 2.0, 3.0])}, "test grid"))
    assert grids.load_grids(path) == {"cell_a": ([0.1, 0.2], [1.0, 2.0, 3.0])}
    assert grids.grid_of("cell_a", path)[1] == [1.0, 2.0, 3.0]
    with pytest.raises(grids.GridError, match="no grid for cell_b"):
        grids.grid_of("cell_b", path)


def test_copy_of_a_cell_grid_changes_only_with_that_grid(tmp_path):
    path = tmp_path / "grids.toml"
    copy = tmp_path / "build" / "grids" / "cell_a.toml"
    both = {"cell_a": ([0.1, 0.2], [1.0, 2.0]), "cell_b": ([0.1, 0.2], [1.0, 3.0])}
    path.write_text(grids.format_grids(both, "test grid"))
    assert grids.copy_cell_grid("cell_a", copy, path=path)
    assert grids.load_grids(copy) == {"cell_a": ([0.1, 0.2], [1.0, 2.0])}
    written = copy.stat().st_mtime_ns

    # Another cell's grid changes: the copy stays as it is
    path.write_text(grids.format_grids({**both, "cell_b": ([0.1, 0.2], [1.0, 1.5, 3.0])}, "test grid"))
    assert not grids.copy_cell_grid("cell_a", copy, path=path)
    assert copy.stat().st_mtime_ns == written

    # Its own grid changes: the copy follows
    path.write_text(grids.format_grids({**both, "cell_a": ([0.1, 0.15, 0.2], [1.0, 2.0])}, "test grid"))
    assert grids.copy_cell_grid("cell_a", copy, path=path)
    assert grids.load_grids(copy)["cell_a"][0] == [0.1, 0.15, 0.2]


def test_copy_of_a_missing_grid_names_the_grid_command(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text(grids.format_grids({"cell_a": ([0.1, 0.2], [1.0, 2.0])}, "test grid"))
    with pytest.raises(grids.GridError, match="no grid for cell_b; make one with usher grid --corner slow --cell cell_b"):
        grids.copy_cell_grid("cell_b", tmp_path / "cell_b.toml", "slow", path)
    assert not (tmp_path / "cell_b.toml").exists()


@pytest.mark.parametrize("text", [
    "[c]\ninput_transition = [0.2, 0.1]\nload = [1, 2]\n",
    "[c]\ninput_transition = [0.1]\nload = [1, 2]\n",
    "[c]\ninput_transition = [0.1, 0.2]\n",
    "[c]\ninput_transition = [0.1, 0.2]\nload = [1, 2]\nextra = 1\n",
    "[c\n",
])
def test_garbled_grids_fail(tmp_path, text):
    path = tmp_path / "grids.toml"
    path.write_text(text)
    with pytest.raises(grids.GridError):
        grids.load_grids(path)


def test_project_grid_file_reads():
    assert "sg13g2_dfrbp_1" in grids.load_grids()


def test_grid_misses_finds_the_point_off_the_plane():
    from types import SimpleNamespace

    from usher_tables import cli

    # Delay is a plane in slew and load except at one between point, 10 % high
    slews, loads = [0.1, 0.3], [0.01, 0.03]
    points = [(s, l) for s in slews for l in loads] + grids.checked_points(slews, loads)
    cell = SimpleNamespace(arcs=lambda: [("A", "Y", "combinational", ("rise",), ())])
    job = SimpleNamespace(cell=cell, conditions=SimpleNamespace(time_unit=1e-9))
    cache = {}
    for slew, load in points:
        delay = (100 + 200 * slew + 1000 * load) * 1e-12
        if (slew, load) == (0.2, 0.02):
            delay *= 1.10
        cache[(slew, load)] = [{"related": "A", "output": "Y", "timing_type": "combinational", "input_edge": "rise",
                                "output_edge": "rise", "delay": delay, "transition": 50e-12, "side": "", "when": ()}]
    failures, (ratio, key, point) = cli.grid_misses(job, cache, slews, loads, grids.Bound(0.05, 2e-12))
    assert failures == [(0.2, 0.02)]
    assert key == ("A to Y (combinational)", "cell_rise") and point == (0.2, 0.02)
    assert 1.5 < ratio < 2.5


# Two misses of unequal size, the larger one first in one case and last in the other
@pytest.mark.parametrize("larger", ["A", "B"])
def test_grid_misses_reports_the_worst_of_two(larger):
    from types import SimpleNamespace

    from usher_tables import cli

    slews, loads = [0.1, 0.3], [0.01, 0.03]
    points = [(s, l) for s in slews for l in loads] + grids.checked_points(slews, loads)
    cell = SimpleNamespace(arcs=lambda: [("A", "Y", "combinational", ("rise",), ()), ("B", "Y", "combinational", ("rise",), ())])
    job = SimpleNamespace(cell=cell, conditions=SimpleNamespace(time_unit=1e-9))
    misses = {("A", (0.2, 0.01)): 1.10, ("B", (0.1, 0.02)): 1.20}
    if larger == "A":
        misses = {("A", (0.2, 0.01)): 1.20, ("B", (0.1, 0.02)): 1.10}
    cache = {}
    for slew, load in points:
        for related in ("A", "B"):
            delay = (100 + 200 * slew + 1000 * load) * 1e-12 * misses.get((related, (slew, load)), 1.0)
            cache.setdefault((slew, load), []).append({
                "related": related, "output": "Y", "timing_type": "combinational", "input_edge": "rise",
                "output_edge": "rise", "delay": delay, "transition": 50e-12, "side": "", "when": ()})
    failures, (ratio, key, point) = cli.grid_misses(job, cache, slews, loads, grids.Bound(0.05, 2e-12))
    assert failures == [(0.1, 0.02), (0.2, 0.01)]
    expected_point = (0.2, 0.01) if larger == "A" else (0.1, 0.02)
    assert key == (f"{larger} to Y (combinational)", "cell_rise") and point == expected_point

    # The plane misses the measured 1.2 times its value by 0.2 against 5 % of 1.2
    assert ratio == pytest.approx(0.20 / (0.05 * 1.20))


def test_starting_grid_keeps_the_points_of_other_corners(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text(grids.format_grids({"cell_a": ([0.1, 0.15, 0.3], [1.0, 3.0])}, "test grid"))
    assert grids.starting_grid("cell_a", ([0.1, 0.3], [1.0, 2.0, 3.0]), path) == ([0.1, 0.15, 0.3], [1.0, 2.0, 3.0])
    assert grids.starting_grid("cell_b", ([0.3, 0.1], [1.0]), path) == ([0.1, 0.3], [1.0])
    assert grids.starting_grid("cell_a", ([0.1], [1.0]), tmp_path / "none.toml") == ([0.1], [1.0])


def test_saved_grid_keeps_points_of_the_file(tmp_path):
    # A run at another corner that needed fewer points keeps those the file already has
    path = tmp_path / "grids.toml"
    path.write_text(grids.format_grids({"cell_a": ([0.1, 0.15, 0.3], [1.0, 3.0]), "cell_b": ([0.1, 0.2], [1.0, 2.0])},
                                       "test grid"))
    saved = grids.save_grid("cell_a", ([0.1, 0.3], [1.0, 2.0, 3.0]), "test grid", path)
    assert saved == ([0.1, 0.15, 0.3], [1.0, 2.0, 3.0])
    assert grids.load_grids(path) == {"cell_a": saved, "cell_b": ([0.1, 0.2], [1.0, 2.0])}
    assert grids.save_grid("cell_c", ([0.1, 0.2], [1.0, 2.0]), "test grid", path) == ([0.1, 0.2], [1.0, 2.0])


def test_saved_grid_waits_for_a_run_that_holds_the_file(tmp_path):
    import threading

    from usher_tables.files import locked

    path = tmp_path / "grids.toml"
    path.write_text(grids.format_grids({"cell_a": ([0.1, 0.2], [1.0, 2.0])}, "test grid"))
    saver = threading.Thread(target=grids.save_grid, args=("cell_b", ([0.1, 0.2], [1.0, 3.0]), "test grid", path))
    with locked(path):
        saver.start()
        saver.join(0.3)
        assert saver.is_alive()

        # Another run writes its cell while this one waits
        path.write_text(grids.format_grids({"cell_a": ([0.1, 0.2], [1.0, 2.0]), "cell_c": ([0.1, 0.3], [1.0, 2.0])},
                                           "test grid"))
    saver.join(5)
    assert not saver.is_alive()
    assert sorted(grids.load_grids(path)) == ["cell_a", "cell_b", "cell_c"]


def test_grid_misses_names_the_when_of_the_arc():
    from types import SimpleNamespace

    from usher_tables import cli

    # One arc under a when, a plane but for one between point 10 % high
    slews, loads = [0.1, 0.3], [0.01, 0.03]
    when = (("RESET_B", 0),)
    cell = SimpleNamespace(arcs=lambda: [("SET_B", "Q", "preset", ("rise",), when)])
    job = SimpleNamespace(cell=cell, conditions=SimpleNamespace(time_unit=1e-9))
    cache = {}
    for slew, load in [(s, l) for s in slews for l in loads] + grids.checked_points(slews, loads):
        delay = (100 + 200 * slew + 1000 * load) * 1e-12 * (1.10 if (slew, load) == (0.2, 0.02) else 1.0)
        cache[(slew, load)] = [{"related": "SET_B", "output": "Q", "timing_type": "preset", "input_edge": "fall",
                                "output_edge": "rise", "delay": delay, "transition": 50e-12, "side": "", "when": when}]
    failures, (_, key, point) = cli.grid_misses(job, cache, slews, loads, grids.Bound(0.05, 2e-12))
    assert failures == [(0.2, 0.02)]
    assert key == ("SET_B to Q (preset when RESET_B=0)", "cell_rise")


def log_shaped_job(scale_s):
    """A fake cell whose delay grows with the logarithm of the load, flat in slew."""
    from types import SimpleNamespace

    import numpy as np

    slews, loads = [1.263, 2.5074], [0.001, 0.0122]
    cell = SimpleNamespace(arcs=lambda: [("CLK", "GCLK", "combinational", ("rise",), ())])
    job = SimpleNamespace(cell=cell, conditions=SimpleNamespace(time_unit=1e-9))
    cache = {}
    for slew, load in [(s, l) for s in slews for l in loads] + grids.checked_points(slews, loads):
        delay = 100e-12 + scale_s * np.log(load / 0.001)
        cache[(slew, load)] = [{"related": "CLK", "output": "GCLK", "timing_type": "combinational", "input_edge": "rise",
                                "output_edge": "rise", "delay": delay, "transition": 50e-12, "side": "", "when": ()}]
    return job, cache, slews, loads


def test_grid_check_of_a_logarithmic_cell_stops_at_the_geometric_middle():
    from usher_tables import cli

    # 7.5 ps a unit of ln(load): 4.18 % at the arithmetic middle, 4.76 % at the geometric middle
    job, cache, slews, loads = log_shaped_job(7.5e-12)
    bound = grids.Bound(0.05, 2e-12)
    failures, (ratio, key, point) = cli.grid_misses(job, cache, slews, loads, bound, 0.92)
    print(f"worst checked point {ratio:.3f} of the bound at {point}")
    assert ratio == pytest.approx(0.952, abs=0.002)
    assert point[1] == pytest.approx(0.001 * 12.2 ** 0.5)
    assert {load for _, load in failures} == {point[1]}

    # The arithmetic middle alone stands at 0.84, inside even the target
    errors = cli.point_errors(job, cache, slews, loads, [(1.263, 0.0066)])
    error, reference = errors[("CLK to GCLK (combinational)", "cell_rise")][(1.263, 0.0066)]
    assert abs(error) / bound.allowed(reference) == pytest.approx(0.836, abs=0.002)

    # The refined grid splits the load interval where the check failed
    assert grids.refine(slews, loads, failures) == (slews, [0.001, 0.003493, 0.0122])


@pytest.mark.parametrize("target, fails", [(0.951, True), (0.953, False), (1.0, False)])
def test_grid_check_target_just_either_side_of_a_point(target, fails):
    from usher_tables import cli

    job, cache, slews, loads = log_shaped_job(7.5e-12)
    failures, (ratio, _, _) = cli.grid_misses(job, cache, slews, loads, grids.Bound(0.05, 2e-12), target)
    assert 0.951 < ratio < 0.953
    assert bool(failures) == fails


@pytest.mark.parametrize("target, split", [(0.92, True), (0.96, False)])
def test_grid_command_splits_at_the_target_of_its_check_file(target, split, tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace

    import numpy as np

    from usher_tables import cli, measure

    # The logarithmic cell reaches 0.952 of the bound at the geometric middle of 1 to 12.2 fF
    job, _, slews, loads = log_shaped_job(7.5e-12)
    job.conditions.capacitance_unit = 1e-12
    job.prepare = lambda root: None
    check = tmp_path / "grid_check.toml"
    check.write_text(f"target = {target}\nwidest_input_transition = 5\nwidest_load = 13\n")

    def run_points(job, arguments, points, chosen, windows, base, slews, loads, cache):
        for slew, load in points:
            cache[(slew, load)] = [{"related": "CLK", "output": "GCLK", "timing_type": "combinational",
                                    "input_edge": "rise", "output_edge": "rise", "side": "", "when": (),
                                    "delay": 100e-12 + 7.5e-12 * np.log(load / 0.001), "transition": 50e-12}]

    saved = []
    facts = {"delay_template": {"index_1": slews, "index_2": loads}, "cells": {"cases_gate": {}}}
    monkeypatch.setattr(cli, "read_facts", lambda corner, cell, build: facts)
    monkeypatch.setattr(cli, "job_for", lambda *words: (facts, job))
    monkeypatch.setattr(measure, "probe_alone", lambda job: (None, None))
    monkeypatch.setattr(cli, "run_points", run_points)
    monkeypatch.setattr(grids, "save_grid", lambda cell, grid, comment: saved.append(grid) or grid)
    arguments = SimpleNamespace(corner="typ", cell="cases_gate", build=tmp_path, jobs=1, rounds=4,
                                limits=cli.LIMITS, check=check)
    cli.command_grid(arguments)
    output = capsys.readouterr().out
    print(output)

    # Check the target in the progress and the load axis that was saved
    assert f"target {target:.2f} of the bound" in output
    assert saved == [(slews, [0.001, 0.003493, 0.0122] if split else loads)]


@pytest.mark.parametrize("jobs", [0, 1, 3])
def test_run_points_keeps_every_edge_of_each_point(jobs, tmp_path, monkeypatch):
    from types import SimpleNamespace

    from usher_tables import cli, measure

    runs = []

    def timing_points(worker, points, chosen, windows):
        runs.extend(points)
        return [{"slew": slew, "load": load, "output_edge": edge} for slew, load in points for edge in ("rise", "fall")]

    monkeypatch.setattr(cli, "job_for", lambda *words: (None, SimpleNamespace(prepare=lambda root: None)))
    monkeypatch.setattr(measure, "timing_points", timing_points)
    points = [(0.1, 0.01), (0.2, 0.01), (0.3, 0.01), (0.1, 0.03), (0.3, 0.03)]
    arguments = SimpleNamespace(corner="typ", cell="cases_gate", build=tmp_path, jobs=jobs)
    cache = {}
    cli.run_points(None, arguments, points, None, None, tmp_path, [0.1, 0.3], [0.01, 0.03], cache)
    print(f"{jobs} jobs ran {len(runs)} points")

    # Check that each point ran once and kept both its edges
    assert sorted(runs) == sorted(points)
    assert cache == {point: [{"output_edge": "rise"}, {"output_edge": "fall"}] for point in points}


def plane_cache(slews, loads, factors):
    """Edges of a delay plane in slew and load, off the plane by a factor at some points."""
    cache = {}
    for slew, load in [(s, l) for s in slews for l in loads] + grids.checked_points(slews, loads):
        delay = (100 + 200 * slew + 1000 * load) * 1e-12 * factors.get((slew, load), 1.0)
        cache[(slew, load)] = [{"related": "A", "output": "Y", "timing_type": "combinational", "input_edge": "rise",
                                "output_edge": "rise", "delay": delay, "transition": 50e-12, "side": "", "when": ()}]
    return cache


def plane_job():
    from types import SimpleNamespace

    cell = SimpleNamespace(arcs=lambda: [("A", "Y", "combinational", ("rise",), ())])
    return SimpleNamespace(cell=cell, conditions=SimpleNamespace(time_unit=1e-9))


def test_point_errors_give_the_model_less_ngspice():
    from usher_tables import cli

    # The plane gives 160 ps at (0.2, 0.02) and 150 ps at (0.2, 0.01): ngspice 10 % high at one, 10 % low at the other
    slews, loads = [0.1, 0.3], [0.01, 0.03]
    cache = plane_cache(slews, loads, {(0.2, 0.02): 1.10, (0.2, 0.01): 0.90})
    errors = cli.point_errors(plane_job(), cache, slews, loads, [(0.2, 0.02), (0.2, 0.01)])
    by_point = errors[("A to Y (combinational)", "cell_rise")]
    print(f"errors {by_point}")
    assert by_point[(0.2, 0.02)] == (pytest.approx(-16e-12), pytest.approx(176e-12))
    assert by_point[(0.2, 0.01)] == (pytest.approx(15e-12), pytest.approx(135e-12))


def test_grid_misses_judges_every_checked_point():
    from usher_tables import cli

    slews, loads = [0.1, 0.3], [0.01, 0.03]
    points = grids.checked_points(slews, loads)
    assert len(points) == 12
    for point in points:
        print(f"off the plane at {point}")
        failures, (_, _, worst) = cli.grid_misses(plane_job(), plane_cache(slews, loads, {point: 1.10}), slews, loads,
                                                  grids.Bound(0.05, 2e-12))
        assert failures == [point] and worst == point


def test_checked_point_exactly_at_the_target_passes():
    from usher_tables import cli

    job, cache, slews, loads = log_shaped_job(7.5e-12)
    bound = grids.Bound(0.05, 2e-12)
    _, (ratio, _, point) = cli.grid_misses(job, cache, slews, loads, bound, 1.0)
    print(f"worst checked point {ratio!r} of the bound at {point}")

    # At the target it passes, just under it the point fails
    assert cli.grid_misses(job, cache, slews, loads, bound, ratio)[0] == []
    failures, _ = cli.grid_misses(job, cache, slews, loads, bound, ratio * (1 - 1e-9))
    assert {load for _, load in failures} == {point[1]}
