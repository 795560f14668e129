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


def test_between_points_count():
    points = grids.between_points([1, 2, 4], [10, 20, 30, 40])
    # 2 slew midpoints by 4 loads, 3 slews by 3 load midpoints, 2 by 3 centres
    assert len(points) == 8 + 9 + 6
    assert (1.5, 10) in points and (4, 35) in points and (3, 35) in points


def test_refine_adds_only_failed_intervals():
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(3, 10), (1, 25)])
    assert slews == [1, 2, 3, 4]
    assert loads == [10, 20, 25, 30]
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(1.5, 15)])
    assert slews == [1, 1.5, 2, 4] and loads == [10, 15, 20, 30]


def test_refine_centre_follows_its_edges():
    # The load midpoint beside the centre fails too: only the load axis grows
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(1.5, 15), (1, 15)])
    assert slews == [1, 2, 4] and loads == [10, 15, 20, 30]
    # The slew midpoint beside it fails: only the slew axis grows
    slews, loads = grids.refine([1, 2, 4], [10, 20, 30], [(1.5, 15), (1.5, 20)])
    assert slews == [1, 1.5, 2, 4] and loads == [10, 20, 30]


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
    points = [(s, l) for s in slews for l in loads] + grids.between_points(slews, loads)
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
    points = [(s, l) for s in slews for l in loads] + grids.between_points(slews, loads)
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


def test_grid_misses_names_the_when_of_the_arc():
    from types import SimpleNamespace

    from usher_tables import cli

    # One arc under a when, a plane but for one between point 10 % high
    slews, loads = [0.1, 0.3], [0.01, 0.03]
    when = (("RESET_B", 0),)
    cell = SimpleNamespace(arcs=lambda: [("SET_B", "Q", "preset", ("rise",), when)])
    job = SimpleNamespace(cell=cell, conditions=SimpleNamespace(time_unit=1e-9))
    cache = {}
    for slew, load in [(s, l) for s in slews for l in loads] + grids.between_points(slews, loads):
        delay = (100 + 200 * slew + 1000 * load) * 1e-12 * (1.10 if (slew, load) == (0.2, 0.02) else 1.0)
        cache[(slew, load)] = [{"related": "SET_B", "output": "Q", "timing_type": "preset", "input_edge": "fall",
                                "output_edge": "rise", "delay": delay, "transition": 50e-12, "side": "", "when": when}]
    failures, (_, key, point) = cli.grid_misses(job, cache, slews, loads, grids.Bound(0.05, 2e-12))
    assert failures == [(0.2, 0.02)]
    assert key == ("SET_B to Q (preset when RESET_B=0)", "cell_rise")
