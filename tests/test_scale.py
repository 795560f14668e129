"""Ring period, position along the ring axis and the scaled tables"""

import math
import os
import re
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from usher_tables import cli, kit, ring, scale
from usher_tables.liberty import LibertyError, Table, cells_of, parse, parse_file, templates_of
from usher_tables.liberty import write as write_liberty
from usher_tables.liberty.operations import edit, interpolate, resolve, subset

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
KIT_CASES = Path(__file__).parent / "cases" / "kit"
CLOCK_RISE = "cases_dff/Q/timing[related_pin=CLK,timing_type=rising_edge]/cell_rise"


def made_ring(die, period, wire=0.0, stages=11):
    return ring.Ring(die, "sg13g2_inv_1", stages, wire, period, 20e-12)


RINGS = {"mos_tt": made_ring("mos_tt", 580e-12), "mos_ss": made_ring("mos_ss", 713e-12),
         "mos_ff": made_ring("mos_ff", 468e-12)}


# Period on the command line


@pytest.mark.parametrize("text, seconds", [
    ("642.8ps", 642.8e-12), ("0.6428ns", 642.8e-12), ("6.428e-10s", 642.8e-12), (" 713ps ", 713e-12),
])
def test_period_units(text, seconds):
    assert ring.parse_time(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["642.8", "0ps", "-713ps", "nanps", "infps", "713 fs", "", "ps"])
def test_unusable_periods(text):
    with pytest.raises(ring.RingError, match="period"):
        ring.parse_time(text)


def test_position_of_a_slow_and_a_fast_die():
    slow = scale.position(646.5e-12, RINGS)
    assert slow.factor == pytest.approx(646.5 / 580)
    assert slow.position == pytest.approx((646.5 / 580 - 1) / (713 / 580 - 1))
    assert (slow.section, slow.calibration) == ("mos_ss", "cal_ss")
    fast = scale.position(524e-12, RINGS)
    assert fast.position == pytest.approx((524 / 580 - 1) / (468 / 580 - 1))
    assert (fast.section, fast.calibration) == ("mos_ff", "cal_ff")
    assert scale.position(580e-12, RINGS).position == 0


# 1.1 of the way to mos_ss is 726.3 ps, and to mos_ff 456.8 ps, which lands a hair past 1.1 in floating point
@pytest.mark.parametrize("period_ps, accepted", [
    (726.2, True), (726.4, False), (456.9, True), (456.7, False), (7130, False),
])
def test_range_ends(period_ps, accepted):
    if accepted:
        assert scale.position(period_ps * 1e-12, RINGS).position <= 1.1
    else:
        with pytest.raises(ring.RingError, match=r"the accepted range is 456\.9 ps to 726\.3 ps"):
            scale.position(period_ps * 1e-12, RINGS)


# A ring at mos_tt of 580.43 ps puts the ends between printed tenths, and 456.8 and 726.3 ps are exact in decimal
@pytest.mark.parametrize("periods", [
    {"mos_tt": 580.43, "mos_ss": 712.9}, {"mos_tt": 580.43, "mos_ff": 468.07},
    {"mos_tt": 580, "mos_ss": 713, "mos_ff": 468}, {"mos_tt": 580.46, "mos_ss": 713.14, "mos_ff": 468.04},
])
def test_printed_range_ends_are_accepted(periods):
    rings = {die: made_ring(die, period * 1e-12) for die, period in periods.items()}
    with pytest.raises(ring.RingError) as refused:
        scale.position(7130e-12, rings)
    low, high = re.search(r"the accepted range is (\S+) ps to (\S+) ps$", str(refused.value)).groups()
    print(f"rings {periods}: printed range {low} to {high} ps")

    # The printed ends as given on the command line, and one step of the printed precision past each
    for text in (low, high):
        assert scale.position(ring.parse_time(f"{text}ps"), rings).position <= 1.1
    for value in (float(low) - 0.1, float(high) + 0.1):
        with pytest.raises(ring.RingError, match=f"the accepted range is {low} ps to {high} ps"):
            scale.position(ring.parse_time(f"{value:.1f}ps"), rings)


# Range ends on a printed tenth at exactly 1.1 of the way; the second low end is computed a hair above 332.8 ps,
# which the scale accepts
@pytest.mark.parametrize("periods, low, high", [
    ({"mos_tt": 500, "mos_ss": 590, "mos_ff": 480}, "478.0", "599.0"),
    ({"mos_tt": 439.5, "mos_ss": 571.4, "mos_ff": 342.5}, "332.8", "584.5"),
])
def test_printed_range_keeps_an_end_at_exactly_the_limit(periods, low, high):
    rings = {die: made_ring(die, period * 1e-12) for die, period in periods.items()}
    print(f"rings {periods}: printed range expected {low} to {high} ps")
    with pytest.raises(ring.RingError, match=rf"the accepted range is {low} ps to {high} ps$"):
        scale.position(7130e-12, rings)

    # Accept each end and refuse one tenth past it
    for text in (low, high):
        assert scale.position(ring.parse_time(f"{text}ps"), rings).position <= 1.1
    for value in (float(low) - 0.1, float(high) + 0.1):
        with pytest.raises(ring.RingError, match="past 1.1"):
            scale.position(ring.parse_time(f"{value:.1f}ps"), rings)


def test_position_a_hair_past_the_limit_is_printed_past_it():
    with pytest.raises(ring.RingError, match=r"period 456.8 ps is 1\.10000000000000\d* of the way to mos_ff, past 1\.1;"):
        scale.position(ring.parse_time("456.8ps"), RINGS)


def test_printed_range_without_a_side_ring():
    with pytest.raises(ring.RingError, match="no period is accepted without the ring at mos_ss or mos_ff"):
        scale.position(580e-12, {"mos_tt": RINGS["mos_tt"]})


@pytest.mark.parametrize("section, period_ps", [("mos_ss", 560), ("mos_ss", 580), ("mos_ff", 600), ("mos_ff", 580)])
def test_calibration_ring_on_the_wrong_side(section, period_ps):
    rings = {**RINGS, section: made_ring(section, period_ps * 1e-12)}
    for die_ps in (646.5, 524):
        with pytest.raises(ring.RingError, match=f"the ring at {section} .* is not on the {section} side of mos_tt"):
            scale.position(die_ps * 1e-12, rings)


def test_period_off_by_a_thousand_is_refused():
    # 0.6428 read as ns where ps was meant lies far past either end
    with pytest.raises(ring.RingError, match="past 1.1"):
        scale.position(ring.parse_time("642.8ns"), RINGS)


def test_side_without_a_ring_is_refused():
    rings = {name: RINGS[name] for name in ("mos_tt", "mos_ss")}
    with pytest.raises(ring.RingError, match="needs the ring at mos_ff"):
        scale.position(500e-12, rings)
    with pytest.raises(ring.RingError, match="needs the ring at mos_tt"):
        scale.position(600e-12, {"mos_ss": RINGS["mos_ss"]})


def test_rings_of_other_wiring_are_refused():
    rings = {**RINGS, "mos_ss": made_ring("mos_ss", 713e-12, wire=2e-15)}
    with pytest.raises(ring.RingError, match="differs from the ring of mos_tt"):
        scale.position(600e-12, rings)


# Ring check against the inverter table


@pytest.mark.parametrize("share, passes", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_ring_check_limit(share, passes):
    rise, fall = 24e-12, 28e-12
    made = made_ring("mos_tt", share * 11 * (rise + fall))
    if passes:
        assert ring.check_against_table(made, rise, fall) == pytest.approx(share - 1)
    else:
        with pytest.raises(ring.RingError, match="more than 15 %"):
            ring.check_against_table(made, rise, fall)


def test_ring_file_round_trip(tmp_path):
    made = made_ring("mid_ss", 642.8e-12, wire=1.5e-15)
    (tmp_path / "mid_ss.txt").write_text(made.text())
    again = ring.read_ring(tmp_path / "mid_ss.txt")
    assert again.same_ring(made) and again.period == pytest.approx(made.period)
    (tmp_path / "bad.txt").write_text("die = mos_tt\nperiod = 580\n")
    with pytest.raises(ring.RingError, match="not a ring file|unit"):
        ring.read_ring(tmp_path / "bad.txt")
    with pytest.raises(ring.RingError, match="cannot read"):
        ring.read_ring(tmp_path / "missing.txt")


def test_ring_without_oscillation_fails():
    with pytest.raises(ring.RingError, match="does not oscillate"):
        ring.ring_values("USHER ring start=1e-9 end=failed transition=2e-11\n", "mos_tt")
    with pytest.raises(ring.RingError, match="no result line"):
        ring.ring_values("Error: no such vector\n", "mos_tt")
    start, end = 1e-9, 1e-9 + 20 * 580e-12
    assert ring.ring_values(f"USHER ring start={start} end={end} transition=2e-11\n", "mos_tt")[0] == pytest.approx(580e-12)


# The case header has slew thresholds of 10 and 90 % on a rising edge and an output threshold of 60 %
@pytest.mark.parametrize("thresholds, levels", [
    ({}, (0.72, 0.12, 1.08)),
    ({"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80, "output_threshold_pct_rise": 50},
     (0.6, 0.24, 0.96)),
])
def test_ring_deck_thresholds_at_1v2(thresholds, levels):
    header = kit.header_facts(kit.read_liberty(KIT_CASES / "header.lib"), KIT_CASES / "header.lib")
    header["nom_voltage"] = 1.2
    header["thresholds"].update(thresholds)
    facts = {"header": header, "cells": {"sg13g2_inv_1": {"ports": ["Y", "A", "VDD", "VSS"]}}}
    deck = ring.ring_deck(kit.Kit.from_env("ihp-sg13g2"), "mos_tt", facts, "sg13g2_inv_1", 11, 0.0)
    print(f"ring deck at 1.2 V, levels {levels} V")

    # Period at the output threshold, transition between the slew thresholds of a rising edge
    found = re.findall(r"^meas tran start when v\(n0\)=(\S+) rise=4$\n^meas tran end when v\(n0\)=(\S+) rise=24$", deck, re.M)
    assert len(found) == 1 and found[0][0] == found[0][1]
    transition = re.findall(r"^meas tran transition trig v\(n0\) val=(\S+) rise=1 td=\S+ targ v\(n0\) val=(\S+) rise=1", deck, re.M)
    assert len(transition) == 1
    assert [float(value) for value in (found[0][0], *transition[0])] == pytest.approx(levels)
    assert "VVDD VDD 0 1.2\n" in deck


# Halfway die


def test_halfway_parameter_is_the_mean_of_the_sections():
    root = kit.Kit.from_env("ihp-sg13g2")
    text = root.model_lib.read_text()
    typical, slow = kit.section_params(text, "mos_tt"), kit.section_params(text, "mos_ss")
    halfway = kit.halfway_params(root, "mos_ss")
    assert halfway["sg13g2_lv_nmos_ctl"] == pytest.approx((typical["sg13g2_lv_nmos_ctl"] + slow["sg13g2_lv_nmos_ctl"]) / 2)
    assert set(halfway) == {name for name in typical if typical[name] != slow[name]}
    assert kit.die(root, "mid_ss") == ("mos_tt", halfway)
    assert kit.die(root, "mos_ff") == ("mos_ff", {})
    with pytest.raises(kit.KitError, match="unknown die 'nokit'"):
        kit.die(root, "nokit")
    with pytest.raises(kit.KitError, match="no section mos_xx"):
        kit.section_params(text, "mos_xx")


# Tables between typ and the calibration corner


@pytest.fixture
def typical():
    return parse_file(CASES / "corner_a.lib")


def calibration_of(typical, factor):
    """A calibration library whose time tables are the typical ones times the factor, and leakage times 0.25."""
    text = (CASES / "corner_a.lib").read_text()
    library = parse(text)
    for address in ("cases_dff/Q/timing[related_pin=CLK]/cell_rise", "cases_dff/Q/timing[related_pin=CLK]/cell_fall",
                    "cases_dff/Q/timing[related_pin=CLK]/rise_transition", "cases_inv/Y/timing[related_pin=A]/cell_rise"):
        table = Table.from_group(resolve(library, address)[1], templates_of(library))
        rows = "; ".join(", ".join(f"{value * factor:.6g}" for value in row) for row in table.values)
        library = edit(library, address, rows)
    library = edit(library, "cases_dff/cell_leakage_power", "125")
    return edit(library, "cases_dff/leakage_power[when=CLK&D&Q]/value", "150")


def test_one_scaled_entry_and_leakage_against_a_hand_calculation(typical):
    calibration = calibration_of(typical, 1.3)
    scaled, left_out = interpolate(typical, calibration, 0.5, "usher_ro_case", "case")
    assert left_out == {}

    # 0.58 ns at typ and 0.754 ns at the calibration corner: halfway is 0.667 ns
    rise = Table.from_group(resolve(scaled, CLOCK_RISE)[1], templates_of(scaled))
    assert rise.values[1, 1] == pytest.approx(0.667)
    assert rise.index_1 == [0.02, 0.2, 1.5] and rise.index_2 == [0.001, 0.1]

    # Leakage 500 pW at typ and 125 pW calibrated: halfway along a is 250 pW, geometrically
    dff = scaled.find("cell", "cases_dff")
    assert float(dff.value("cell_leakage_power")) == pytest.approx(250)
    leakage = {group.value("when"): float(group.value("value")) for group in dff.groups("leakage_power")}
    assert leakage["CLK&D&Q"] == pytest.approx(600 * (150 / 600) ** 0.5)
    assert leakage["!CLK&!D&!Q"] == pytest.approx(400)

    # Capacitance stays that of typ, and the header names the corner
    assert dff.find("pin", "CLK").value("capacitance") == "0.002"
    assert scaled.args == ["usher_ro_case"] and scaled.value("comment") == "case"


def test_scaled_entry_below_typ(typical):
    # A calibration table below typ scales down, with no division by a table entry
    scaled, _ = interpolate(typical, calibration_of(typical, 0.8), 0.25, "usher_ro_case", "case")
    rise = Table.from_group(resolve(scaled, CLOCK_RISE)[1], templates_of(scaled))
    assert rise.values[0, 0] == pytest.approx(0.11 + 0.25 * (0.088 - 0.11))


def test_calibration_libraries_in_either_order(typical, tmp_path, monkeypatch):
    # A slow and a fast die take the calibration of their own side whichever order the libraries come in
    slow, fast = calibration_of(typical, 1.3), calibration_of(typical, 0.8)
    rings = {"mos_tt": RINGS["mos_tt"], "mos_ss": RINGS["mos_ss"], "mos_ff": RINGS["mos_ff"]}
    tables = {}
    for order in ((slow, fast), (fast, slow)):
        libraries = {"cal_ss": order[0] if order[0] is slow else order[1], "cal_ff": order[1] if order[0] is slow else order[0]}
        for period in (646.5e-12, 524e-12):
            where = scale.position(period, rings)
            scaled, _ = interpolate(typical, libraries[where.calibration], where.position, "usher_ro", "case")
            tables.setdefault(period, []).append(Table.from_group(resolve(scaled, CLOCK_RISE)[1], templates_of(scaled)).values)
    for period, found in tables.items():
        assert np.array_equal(found[0], found[1])
    assert np.all(tables[646.5e-12][0] > Table.from_group(resolve(typical, CLOCK_RISE)[1], templates_of(typical)).values)
    assert np.all(tables[524e-12][0] < Table.from_group(resolve(typical, CLOCK_RISE)[1], templates_of(typical)).values)


def test_unequal_grids_stop_the_scale(typical):
    shifted = parse((CASES / "corner_a.lib").read_text().replace(
        'index_1 ("0.02, 0.2, 1.5");\n          index_2 ("0.001, 0.1");\n          values ("0.13',
        'index_1 ("0.02, 0.21, 1.5");\n          index_2 ("0.001, 0.1");\n          values ("0.13'))
    with pytest.raises(LibertyError, match=r"cases_dff/pin \(Q\)/timing\[.*\]/cell_fall.*index values differ"):
        interpolate(typical, shifted, 0.5, "usher_ro", "case")


def test_missing_cell_is_left_out_and_listed(typical):
    scaled, left_out = interpolate(typical, subset(calibration_of(typical, 1.3), ["cases_dff"]), 0.5, "usher_ro", "case")
    assert [cell.args[0] for cell in scaled.groups("cell")] == ["cases_dff"]
    assert left_out == {"cases_inv": "missing from the calibration library"}

    # An arc missing at the calibration corner leaves its cell out too
    text = (CASES / "corner_a.lib").read_text()
    start = text.index("        fall_transition (delay_3x2)")
    end = text.index("}", text.index("values", start)) + 2
    scaled, left_out = interpolate(typical, parse(text[:start] + text[end:]), 0.5, "usher_ro", "case")
    assert list(left_out) == ["cases_dff"] and "fall_transition" in left_out["cases_dff"]
    assert [cell.args[0] for cell in scaled.groups("cell")] == ["cases_inv"]


def test_cells_missing_from_the_typical_library_in_the_calibration_order(typical):
    calibration = calibration_of(typical, 1.3)
    _, left_out = interpolate(subset(typical, ["cases_dff"]), calibration, 0.5, "usher_ro", "case")
    assert left_out == {"cases_inv": "missing from the typical library"}
    _, left_out = interpolate(subset(typical, []), calibration, 0.5, "usher_ro", "case")
    assert list(left_out) == [cell.args[0] for cell in calibration.groups("cell")] == ["cases_dff", "cases_inv"]


@pytest.mark.parametrize("position", [-0.1, math.nan])
def test_unusable_position(typical, position):
    with pytest.raises(LibertyError, match="not usable"):
        interpolate(typical, typical, position, "usher_ro", "case")


# The command


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of case libraries at typ, cal_ss and cal_ff, and the rings of RINGS, in the current folder."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "BUILD", Path("build"))
    typical = parse_file(CASES / "corner_a.lib")
    for corner, library in (("typ", typical), ("cal_ss", calibration_of(typical, 1.3)),
                            ("cal_ff", calibration_of(typical, 0.8))):
        (tmp_path / "build" / "lib" / corner / "cells").mkdir(parents=True)
        (tmp_path / "build" / "lib" / corner / "cells" / "cases.lib").write_text(write_liberty(library))
    (tmp_path / "build" / "ring").mkdir()
    for die, made in RINGS.items():
        (tmp_path / "build" / "ring" / f"{die}.txt").write_text(made.text())
    return tmp_path / "build"


def test_scale_command_refuses_a_bare_number_and_a_direct_corner(build, capsys):
    assert cli.main(["scale", "--period", "642.8", "--corner", "ro_mid_ss"]) == 1
    assert "must be a number with a unit" in capsys.readouterr().err
    with pytest.raises(SystemExit, match="2"):
        cli.main(["scale", "--period", "642.8ps", "--corner", "typ"])
    assert "characterised directly" in capsys.readouterr().err
    assert cli.main(["scale", "--period", "642.8ps"]) == 1
    assert "needs --corner" in capsys.readouterr().err
    assert cli.main(["scale", "--period", "642.8ps", "--factor", "2", "--corner", "ro_ss"]) == 1


def test_messages_name_the_command_once(build, capsys):
    assert cli.main(["scale", "--period", "642.8", "--corner", "ro_mid_ss"]) == 1
    assert capsys.readouterr().err.startswith("usher scale: period '642.8' must be a number with a unit")
    assert cli.main(["scale", "--period", "642.8ps"]) == 1
    assert capsys.readouterr().err.startswith("usher scale: --period needs --corner")
    assert cli.main(["grid", "--corner", "typ", "--cell", "sg13g2_inv_1"]) == 1
    assert capsys.readouterr().err.startswith("usher grid: no kit facts of typ in ")


@pytest.mark.parametrize("words", [["--period", "-1ps"], ["--period=-1ps"], ["--period", "-.5ns"]])
def test_negative_period_is_refused_as_a_period(build, capsys, words):
    assert cli.main(["scale", *words, "--corner", "ro_mid_ss"]) == 1
    assert capsys.readouterr().err == (f"usher scale: period '{words[-1].removeprefix('--period=')}' is not a finite "
                                       "positive time; the accepted range is 456.9 ps to 726.3 ps\n")

    # An option in place of the period is still argparse's own error
    with pytest.raises(SystemExit):
        cli.main(["scale", "--period", "--corner", "ro_mid_ss"])
    assert "expected one argument" in capsys.readouterr().err


def test_missing_calibration_corner_says_how_to_build_it(build, capsys):
    for path in (build / "lib" / "cal_ff" / "cells").glob("*.lib"):
        path.unlink()
    assert cli.main(["scale", "--period", "524ps", "--corner", "ro_ff"]) == 1
    assert capsys.readouterr().err == ("usher scale: no cell files in build/lib/cal_ff/cells; "
                                       "build cal_ff first with make CORNER=cal_ff all\n")


def test_missing_ring_says_how_to_simulate_it(build, capsys):
    (build / "ring" / "mos_ff.txt").unlink()
    assert cli.main(["scale", "--period", "524ps", "--corner", "ro_ff"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("usher scale: period 524 ps needs the ring at mos_ff and the corner cal_ff; "
                          "simulate the ring with usher ring --die mos_ff (make build/ring/mos_ff.txt) "
                          "and build cal_ff with make CORNER=cal_ff all; the accepted range is 580.0 ps to 726.3 ps")
    (build / "ring" / "mos_tt.txt").unlink()
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 1
    assert "needs the ring at mos_tt; simulate it with usher ring --die mos_tt" in capsys.readouterr().err


# First lines of a cell file that an earlier scale of ro_ss wrote
EARLIER_RO_SS = "/* Written by usher-tables (usher scale) for ro_ss. */\nlibrary (usher_ro_ss) {\n"


def files_of(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_build_corner_is_written_as_before(build, capsys):
    (build / "lib" / "ro_ss" / "cells").mkdir(parents=True)
    (build / "lib" / "ro_ss" / "cells" / "gone.lib").write_text(f"{EARLIER_RO_SS}}}\n")
    (build / "lib" / "ro_ss" / "cells" / "kept.lib").write_text("/* a cell file of another tool */\n")
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert sorted(path.name for path in (build / "lib" / "ro_ss" / "cells").iterdir()) == [
        "cases_dff.lib", "cases_inv.lib", "kept.lib"]
    assert captured.err == ("usher scale: build/lib/ro_ss/cells/kept.lib is left as it is, "
                            "because usher scale did not write it for ro_ss\n")
    assert parse_file(build / "lib" / "ro_ss" / "usher_ro_ss.lib").args == ["usher_ro_ss"]
    text = (build / "lib" / "ro_ss" / "usher_ro_ss.lib").read_text()
    assert text.startswith("/* Written by usher-tables (usher scale) for ro_ss. */\nlibrary (usher_ro_ss) {")


def test_scale_prints_where_the_die_lies_on_the_ring_axis(build, capsys):
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"^usher scale: ro_ss at period 646\.5 ps, k = 1\.11\d*, a = 0\.5, calibrated at cal_ss \(mos_ss\)$",
                     out, re.M)


def test_build_corner_is_written_in_the_build_folder_it_is_given(build, tmp_path, capsys):
    build.rename(tmp_path / "other")
    assert cli.main(["scale", "--build", "other", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    print(capsys.readouterr().out)
    assert parse_file(tmp_path / "other" / "lib" / "ro_ss" / "usher_ro_ss.lib").args == ["usher_ro_ss"]
    assert not build.exists()


def test_die_of_your_own_is_written_to_its_file_alone(build, tmp_path, capsys):
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    before = files_of(build)
    assert cli.main(["scale", "--period", "646.5ps", "--name", "die42", "--output", "dies/die42.lib"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "usher scale: dies/die42.lib, 2 cells" in out

    # Period, k, a and the calibration corner in the header; the tables halfway to cal_ss
    library = parse_file(tmp_path / "dies" / "die42.lib")
    assert library.args == ["usher_die42"]
    assert library.value("comment").startswith(
        'usher-tables die42: typ tables scaled to a ring period of 646.5 ps (k = 1.11466, a = 0.5) through the '
        'cal_ss tables')
    rise = Table.from_group(resolve(library, CLOCK_RISE)[1], templates_of(library))
    assert rise.values[1, 1] == pytest.approx(0.667)

    # The build's corners are left as they were
    assert files_of(build) == before
    assert sorted(path.name for path in (build / "lib").iterdir()) == ["cal_ff", "cal_ss", "ro_ss", "typ"]


def test_fast_die_of_your_own_through_a_scaled_corner(build, tmp_path):
    assert cli.main(["scale", "--period", "524ps", "--name", "die7", "--corner", "ro_mid_ff", "--output", "die7.lib"]) == 0
    library = parse_file(tmp_path / "die7.lib")
    assert library.args == ["usher_die7"] and "through the cal_ff tables" in library.value("comment")


@pytest.mark.parametrize("words, message", [
    (["--name", "die42"], "--name die42 needs --output"),
    (["--corner", "ro_ss", "--output", "die42.lib"], "--output needs --name"),
    (["--name", "die 42", "--output", "die42.lib"], "die name 'die 42' may hold letters, digits and underscores only"),
    (["--name", "dies/die42", "--output", "die42.lib"], "die name 'dies/die42' may hold"),
])
def test_die_arguments_that_are_refused(build, tmp_path, capsys, words, message):
    assert cli.main(["scale", "--period", "646.5ps", *words]) == 1
    assert capsys.readouterr().err.startswith(f"usher scale: {message}")
    assert not (tmp_path / "die42.lib").exists()


@pytest.mark.parametrize("period", ["7130ps", "642.8", "524ps"])
def test_refused_scale_removes_the_library_of_an_earlier_scale(build, capsys, period):
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_mid_ss"]) == 0
    for path in (build / "lib" / "cal_ff" / "cells").glob("*.lib"):
        path.unlink()
    capsys.readouterr()

    # Past the range, with no unit, or on the fast side with no cal_ff
    assert cli.main(["scale", "--period", period, "--corner", "ro_ss"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.splitlines()[0] == ("usher scale: ro_ss is refused, so its library from an earlier scale is removed: "
                                   "build/lib/ro_ss/usher_ro_ss.lib, build/lib/ro_ss/cells/cases_dff.lib, "
                                   "build/lib/ro_ss/cells/cases_inv.lib")
    assert len(err.splitlines()) == 2
    assert list((build / "lib" / "ro_ss").rglob("*.lib")) == []
    assert len(list((build / "lib" / "ro_mid_ss").rglob("*.lib"))) == 3

    # Nothing left to remove, nothing said of it
    assert cli.main(["scale", "--period", period, "--corner", "ro_ss"]) == 1
    assert "removed" not in capsys.readouterr().err


@pytest.mark.parametrize("period, status", [("646.5ps", 0), ("7130ps", 1)], ids=["written", "refused"])
def test_scale_leaves_a_link_in_the_cell_folder(build, tmp_path, capsys, period, status):
    # The link names a file that begins as the corner's own, so only the link tells it apart
    (tmp_path / "elsewhere.lib").write_text(f"{EARLIER_RO_SS}}}\n")
    (build / "lib" / "ro_ss" / "cells").mkdir(parents=True)
    (build / "lib" / "ro_ss" / "cells" / "linked.lib").symlink_to(tmp_path / "elsewhere.lib")

    assert cli.main(["scale", "--period", period, "--corner", "ro_ss"]) == status
    print(capsys.readouterr().err)
    assert (build / "lib" / "ro_ss" / "cells" / "linked.lib").is_symlink()
    assert (tmp_path / "elsewhere.lib").read_text() == f"{EARLIER_RO_SS}}}\n"


@pytest.mark.parametrize("period, status", [("646.5ps", 0), ("7130ps", 1)], ids=["written", "refused"])
def test_scale_leaves_a_cell_file_that_is_not_utf8(build, capsys, period, status):
    foreign = b"/* \xe9crit par un autre outil */\nlibrary (other) {\n}\n"
    (build / "lib" / "ro_ss" / "cells").mkdir(parents=True)
    (build / "lib" / "ro_ss" / "cells" / "latin.lib").write_bytes(foreign)

    assert cli.main(["scale", "--period", period, "--corner", "ro_ss"]) == status
    err = capsys.readouterr().err
    print(err)
    assert "Traceback" not in err
    assert (build / "lib" / "ro_ss" / "cells" / "latin.lib").read_bytes() == foreign


def test_refused_die_of_your_own_removes_its_earlier_file(build, tmp_path, capsys):
    assert cli.main(["scale", "--period", "646.5ps", "--name", "die42", "--output", "die42.lib"]) == 0
    capsys.readouterr()
    assert cli.main(["scale", "--period", "800ps", "--name", "die42", "--output", "die42.lib"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("usher scale: die42 is refused, so its library from an earlier scale is removed: die42.lib\n"
                          "usher scale: period 800 ps is 1.65 of the way to mos_ss, past 1.1")
    assert not (tmp_path / "die42.lib").exists()


# Files that a refusal leaves, and a write that stops


def test_refused_die_removes_its_earlier_file_through_a_link(build, tmp_path, capsys):
    assert cli.main(["scale", "--period", "646.5ps", "--name", "die42", "--output", "dies/die42.lib"]) == 0
    (tmp_path / "die42.lib").symlink_to(tmp_path / "dies" / "die42.lib")
    capsys.readouterr()
    assert cli.main(["scale", "--period", "800ps", "--name", "die42", "--output", "die42.lib"]) == 1
    assert capsys.readouterr().err.startswith("usher scale: die42 is refused, so its library from an earlier scale "
                                              f"is removed: {tmp_path / 'dies' / 'die42.lib'}\n")
    assert not (tmp_path / "dies" / "die42.lib").exists() and (tmp_path / "die42.lib").is_symlink()


# First lines one step from those of usher scale for die42
OTHER_ORIGINS = {
    "another tool": "/* Library of the die */\nlibrary (my_signoff_lib) {\n}\n",
    "a merge": "/* Written by usher-tables (usher merge) from the per-cell files. */\nlibrary (usher_typ) {\n}\n",
    "the factor scale": "/* Written by usher-tables (usher scale). */\nlibrary (usher_die42) {\n}\n",
    "another die": "/* Written by usher-tables (usher scale) for die420. */\nlibrary (usher_die420) {\n}\n",
    "another library": "/* Written by usher-tables (usher scale) for die42. */\nlibrary (usher_die4) {\n}\n",
    "a line before": "\n/* Written by usher-tables (usher scale) for die42. */\nlibrary (usher_die42) {\n}\n",
    "empty": "",
}


@pytest.mark.parametrize("origin", OTHER_ORIGINS)
@pytest.mark.parametrize("period", ["642.8", "800ps"])
def test_refused_die_leaves_a_file_of_another_origin(build, tmp_path, capsys, origin, period):
    (tmp_path / "my_signoff_lib.lib").write_text(OTHER_ORIGINS[origin])
    before = files_of(tmp_path)
    assert cli.main(["scale", "--period", period, "--name", "die42", "--output", "my_signoff_lib.lib"]) == 1
    err = capsys.readouterr().err
    print(f"{origin}: {err}")
    assert len(err.splitlines()) == 1 and "removed" not in err
    assert files_of(tmp_path) == before


def test_refused_corner_leaves_cell_files_that_it_did_not_write(build, capsys):
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    cells = build / "lib" / "ro_ss" / "cells"
    (cells / "foreign.lib").write_text("/* A cell file of another tool */\nlibrary (usher_ro_ss) {\n}\n")
    (cells / "written.lib").write_text("/* Written by usher-tables (usher write) from its own ngspice tables. */\n"
                                       "library (usher_ro_ss) {\n}\n")
    (cells / "other_corner.lib").write_text(EARLIER_RO_SS.replace("ro_ss", "ro_mid_ss") + "}\n")
    kept = {path: path.read_bytes() for path in sorted(cells.glob("[fwo]*.lib"))}
    capsys.readouterr()

    assert cli.main(["scale", "--period", "7130ps", "--corner", "ro_ss"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert err.splitlines()[0] == ("usher scale: ro_ss is refused, so its library from an earlier scale is removed: "
                                   "build/lib/ro_ss/usher_ro_ss.lib, build/lib/ro_ss/cells/cases_dff.lib, "
                                   "build/lib/ro_ss/cells/cases_inv.lib")
    assert files_of(build / "lib" / "ro_ss") == kept


@pytest.mark.parametrize("failure", [KeyboardInterrupt, OSError])
@pytest.mark.parametrize("words, library", [
    (["--corner", "ro_ss"], "usher_ro_ss.lib"), (["--corner", "ro_ss"], "cases_inv.lib"),
    (["--name", "die42", "--output", "die42.lib"], "die42.lib"),
], ids=["corner library", "corner cell", "die"])
def test_write_stopped_half_way_leaves_the_old_files_whole(build, tmp_path, monkeypatch, failure, words, library):
    assert cli.main(["scale", "--period", "646.5ps", *words]) == 0
    before = files_of(tmp_path)

    # Stop the write of one file half way, as an interrupt or a full disk would
    original = Path.write_text

    def half(path, text, *args, **kwargs):
        if path.name.startswith(f"{library}.") and path.name.endswith(".partial"):
            original(path, text[:len(text) // 2], *args, **kwargs)
            raise failure(f"{path.name} stopped half way")
        return original(path, text, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", half)
    with pytest.raises(failure, match="stopped half way"):
        cli.main(["scale", "--period", "600ps", *words])
    monkeypatch.setattr(Path, "write_text", original)
    print(f"{library}: stopped by {failure.__name__}")
    assert files_of(tmp_path) == before


KILLED_SCALE = """
import os, signal, sys, time
from pathlib import Path
from usher_tables import cli

original = Path.write_text

def half(path, text, *args, **kwargs):
    if path.name.startswith(sys.argv[1] + ".") and path.name.endswith(".partial"):
        original(path, text[:len(text) // 2], *args, **kwargs)
        os.kill(os.getpid(), signal.SIGTERM)
        time.sleep(30)
    return original(path, text, *args, **kwargs)

Path.write_text = half
sys.exit(cli.main(sys.argv[2:]))
"""


@pytest.mark.parametrize("words, library", [
    (["--corner", "ro_ss"], "cases_inv.lib"), (["--name", "die42", "--output", "die42.lib"], "die42.lib"),
], ids=["corner cell", "die"])
def test_scale_killed_during_the_write_leaves_no_partial_file(build, tmp_path, words, library):
    assert cli.main(["scale", "--period", "646.5ps", *words]) == 0
    before = files_of(tmp_path)

    # Kill a scale of its own process with SIGTERM once one file is half written
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PDK": "ihp-sg13g2"}
    command = [sys.executable, "-c", KILLED_SCALE, library, "scale", "--build", "build", "--period", "600ps", *words]
    result = subprocess.run(command,
                            cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120)
    print(f"{library}: exit {result.returncode}", result.stderr[-500:])
    assert result.returncode == 128 + signal.SIGTERM
    assert files_of(tmp_path) == before


# A library named with --period, an option of the period with --factor


@pytest.mark.parametrize("library", [str(CASES / "corner_a.lib"), "missing.lib"], ids=["case", "missing"])
@pytest.mark.parametrize("words", [["--corner", "ro_ss"], ["--name", "die42", "--output", "die42.lib"]],
                         ids=["corner", "die"])
def test_period_with_a_library_is_refused(build, tmp_path, capsys, library, words):
    before = files_of(tmp_path)
    assert cli.main(["scale", library, "--period", "646.5ps", *words]) == 1
    assert capsys.readouterr().err == (
        f"usher scale: --period reads the build's corners in build/lib and no library file, so {library} is not "
        "scaled; scale it with --factor, or drop it and give --period with --corner or with --name and --output\n")
    assert files_of(tmp_path) == before


@pytest.mark.parametrize("words, given", [
    (["--name", "die42"], "--name belongs"), (["--corner", "ro_ss"], "--corner belongs"),
    (["--rings", "build/ring"], "--rings belongs"), (["--corner", "ro_ss", "--name", "die42"], "--corner and --name belong"),
], ids=["name", "corner", "rings", "corner and name"])
def test_factor_with_an_option_of_the_period_is_refused(build, tmp_path, capsys, words, given):
    assert cli.main(["scale", str(CASES / "corner_a.lib"), "--factor", "1.2", "--output", "slower.lib", *words]) == 1
    assert capsys.readouterr().err == (f"usher scale: {given} to --period, and --factor scales the library "
                                       "that it is given alone\n")
    assert not (tmp_path / "slower.lib").exists()
    assert cli.main(["scale", str(CASES / "corner_a.lib"), "--factor", "1.2", "--output", "slower.lib"]) == 0


# The cells of a scale


def test_calibration_sharing_no_cell_with_typ_is_refused_and_writes_nothing(build, tmp_path, capsys):
    path = build / "lib" / "cal_ss" / "cells" / "cases.lib"
    text = path.read_text()
    assert text.count("cell (cases_") == 2
    path.write_text(text.replace("cell (cases_", "cell (other_"))
    before = files_of(tmp_path)
    for words in (["--corner", "ro_ss"], ["--name", "die42", "--output", "die42.lib"]):
        assert cli.main(["scale", "--period", "646.5ps", *words]) == 1
        err = capsys.readouterr().err.splitlines()
        print(err)
        assert len(err) == 5 and err[-1] == f"usher scale: no cell of typ could be scaled to {words[1]}"
        assert files_of(tmp_path) == before

    # One cell shared is scaled alone
    path.write_text(text.replace("cell (cases_inv", "cell (other_inv"))
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    assert [cell.args[0] for cell in cells_of(parse_file(build / "lib" / "ro_ss" / "usher_ro_ss.lib"))] == ["cases_dff"]
    assert sorted(path.name for path in (build / "lib" / "ro_ss" / "cells").iterdir()) == ["cases_dff.lib"]


def test_each_cell_file_of_a_scaled_corner_holds_its_own_cell(build):
    assert cli.main(["scale", "--period", "646.5ps", "--corner", "ro_ss"]) == 0
    library = parse_file(build / "lib" / "ro_ss" / "usher_ro_ss.lib")
    names = [cell.args[0] for cell in cells_of(library)]
    paths = sorted((build / "lib" / "ro_ss" / "cells").iterdir())
    assert names == ["cases_dff", "cases_inv"] and [path.stem for path in paths] == names
    for name, path in zip(names, paths):
        one = parse_file(path)
        print(f"{path.name}: {[cell.args[0] for cell in cells_of(one)]}")
        assert [cell.args[0] for cell in cells_of(one)] == [name]
        assert write_liberty(one) == write_liberty(subset(library, [name]))
    rise = Table.from_group(resolve(parse_file(paths[0]), CLOCK_RISE)[1], templates_of(library))
    assert rise.values[1, 1] == pytest.approx(0.667)


# A die of your own and the build's corners


@pytest.mark.parametrize("build_words, output", [
    ([], "build/lib/ro_mid_ss/usher_ro_mid_ss.lib"), ([], "build/lib/die42.lib"), ([], "build/lib"),
    ([], "dies/../build/lib/ro_mid_ss/usher_ro_mid_ss.lib"), ([], "linked/ro_mid_ss/usher_ro_mid_ss.lib"),
    ([], "mine.lib"), (["--build", "alias"], "build/lib/new/die42.lib"), (["--build", "BUILD"], "build/lib/die42.lib"),
], ids=["corner library", "lib folder", "lib itself", "dot dot", "linked folder", "linked file", "linked build",
        "absolute build"])
def test_die_in_the_build_library_folder_is_refused(build, tmp_path, capsys, build_words, output):
    assert cli.main(["scale", "--period", "642.8ps", "--corner", "ro_mid_ss"]) == 0
    (tmp_path / "linked").symlink_to(build / "lib")
    (tmp_path / "alias").symlink_to(build)
    (tmp_path / "mine.lib").symlink_to(build / "lib" / "ro_mid_ss" / "usher_ro_mid_ss.lib")
    build_words = [str(build) if word == "BUILD" else word for word in build_words]
    folder = f"{build_words[-1] if build_words else 'build'}/lib"
    before = files_of(tmp_path)
    capsys.readouterr()

    assert cli.main(["scale", *build_words, "--period", "642.8ps", "--name", "die42", "--output", output]) == 1
    assert capsys.readouterr().err == (
        f"usher scale: --output {output} lies in {folder}, which holds the build's corners; write the die's library "
        f"outside {folder}, or scale a corner of the build with --corner alone\n")
    assert files_of(tmp_path) == before


@pytest.mark.parametrize("output", ["build/die42.lib", "build/library/die42.lib", "build/lib.lib", "lib/die42.lib"])
def test_die_beside_the_build_library_folder_is_written(build, tmp_path, output):
    before = files_of(build / "lib")
    assert cli.main(["scale", "--period", "642.8ps", "--name", "die42", "--output", output]) == 0
    assert parse_file(tmp_path / output).args == ["usher_die42"]
    assert files_of(build / "lib") == before


@pytest.mark.parametrize("rings_words, output, folder", [
    ([], "build/ring/mos_tt.txt", "build/ring"), ([], "build/ring/die42.lib", "build/ring"),
    (["--rings", "rings"], "rings/mos_ss.txt", "rings"), ([], "linked_ring.txt", "build/ring"),
], ids=["reference ring", "ring folder", "rings given", "linked ring"])
def test_die_over_the_rings_that_the_scale_reads_is_refused(build, tmp_path, capsys, rings_words, output, folder):
    (tmp_path / "rings").mkdir()
    (tmp_path / "rings" / "mos_tt.txt").write_bytes((build / "ring" / "mos_tt.txt").read_bytes())
    (tmp_path / "rings" / "mos_ss.txt").write_bytes((build / "ring" / "mos_ss.txt").read_bytes())
    (tmp_path / "linked_ring.txt").symlink_to(build / "ring" / "mos_tt.txt")
    before = files_of(tmp_path)

    assert cli.main(["scale", *rings_words, "--period", "642.8ps", "--name", "die42", "--output", output]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"usher scale: --output {output} lies in {folder}, which holds the rings that the scale reads" in error
    assert files_of(tmp_path) == before


# Wired ring, in ngspice


@pytest.mark.slow
def test_wired_reference_gives_a_factor_of_one(tmp_path):
    root = kit.Kit.from_env("ihp-sg13g2")
    facts = kit.kit_facts(root, "typ", ["sg13g2_inv_1"])
    cases = {"wired_tt": ("mos_tt", 2e-15), "wired_ss": ("mos_ss", 2e-15), "bare_tt": ("mos_tt", 0.0)}

    def simulate(name):
        die, wire = cases[name]
        print(f"ring {name}", flush=True)
        return name, ring.simulate(root, die, facts, tmp_path / name, wire=wire)

    with ThreadPoolExecutor(3) as pool:
        rings = dict(pool.map(simulate, cases))

    # A typical die whose ring has wiring reads as typical against a wired reference, and slow against a bare one
    wired = {"mos_tt": rings["wired_tt"], "mos_ss": rings["wired_ss"]}
    assert scale.position(rings["wired_tt"].period, wired).factor == pytest.approx(1, abs=0.001)
    bare = ring.Ring("mos_tt", "sg13g2_inv_1", 11, 2e-15, rings["bare_tt"].period, rings["bare_tt"].transition)
    assert rings["wired_tt"].period / rings["bare_tt"].period > 1.05
    assert scale.position(rings["wired_tt"].period, {"mos_tt": bare, "mos_ss": rings["wired_ss"]}).factor > 1.05
