"""Deck preflight"""

import math
import os
import re
import shutil
from pathlib import Path

import pytest

from usher_tables.decks.preflight import PreflightError, _Preflight, preflight
from usher_tables.decks.rundir import prepare_run_dir, run_ngspice

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases" / "preflight"


def stage(tmp_path, deck_name, folder=CASES):
    """Copy a case deck and its library files into a fresh run folder with the kit copies."""
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for path in [folder / deck_name, *folder.glob("*.lib")]:
        shutil.copy(path, run_dir / path.name)
    prepare_run_dir(run_dir, KIT_ROOT)
    return run_dir


def rejection(run_dir, deck_name):
    with pytest.raises(PreflightError) as caught:
        preflight(run_dir, deck_name, KIT_ROOT)
    print(caught.value)
    return caught.value


# Accepted decks


@pytest.mark.parametrize("deck_name", ["accepted.sp", "builtin_models.sp", "mixed_case.sp", "section_good.sp"])
def test_accepted(tmp_path, deck_name):
    run_dir = stage(tmp_path, deck_name)
    preflight(run_dir, deck_name, KIT_ROOT)


@pytest.mark.slow
def test_accepted_deck_runs_op(tmp_path):
    run_dir = stage(tmp_path, "accepted.sp")
    output = run_ngspice(run_dir, "accepted.sp", kit_root=KIT_ROOT)

    # Read the drain current that print wrote
    match = re.search(r"^i\(vd\)\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, output
    current = float(match.group(1))
    print(f"i(vd) = {current}")
    assert math.isfinite(current) and current != 0
    assert (run_dir / "accepted.sp.log").read_text() == output


def test_wrong_pdk_is_overridden(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    run_dir = stage(tmp_path, "accepted.sp")
    preflight(run_dir, "accepted.sp", KIT_ROOT)


# One rejected deck per rule


@pytest.mark.parametrize(
    "deck_name, rule, where",
    [
        ("osdi_absolute.sp", "pre_osdi", "osdi_absolute.sp:8"),
        ("osdi_outside_control.sp", "pre_osdi", "osdi_outside_control.sp:2"),
        ("pre_osdi_late.sp", "pre_osdi", "pre_osdi_late.sp:9"),
        ("pre_osdi_bare.sp", "pre_osdi", "pre_osdi_bare.sp:9"),
        ("pre_osdi_missing.sp", "pre_osdi", "pre_osdi_missing.sp:9"),
        ("osdi_command.sp", "pre_osdi", "osdi_command.sp:9"),
        ("instance_m.sp", "instance", "instance_m.sp:5"),
        ("instance_subckt.sp", "instance", "instance_subckt.sp:4"),
        ("instance_binned.sp", "instance", "instance_binned.sp:6"),
        ("model_misnamed.sp", "model", "model_misnamed.sp:2"),
        ("section_bad.sp", "model", "sections.lib:7"),
        ("nqs_not_loaded.sp", "model", "sg13g2_moslv_parm.lib:189"),
        ("include_missing.sp", "read", "include_missing.sp:2"),
        ("section_missing.sp", "read", "section_missing.sp:2"),
        ("lib_one_word.sp", "read", "lib_one_word.sp:2"),
        ("include_loop.sp", "read", "loop.lib:2"),
        ("continuation_after_endc.sp", "read", "continuation_after_endc.sp:12"),
    ],
)
def test_rejected(tmp_path, deck_name, rule, where):
    error = rejection(stage(tmp_path, deck_name), deck_name)
    assert error.rules == {rule}
    assert f"{where}: [{rule}]" in str(error)


def test_binned_model_needs_an_n_instance(tmp_path):
    # The bins nch.0 and nch.1 are the OSDI model nch, so its M instance is refused and its N instance kept
    run_dir = stage(tmp_path, "instance_binned.sp")
    error = rejection(run_dir, "instance_binned.sp")
    assert "M1 uses OSDI model nch (psp103va)" in str(error)
    deck = run_dir / "instance_binned.sp"
    deck.write_text(deck.read_text().replace("\nM1 ", "\nNm1 "))
    preflight(run_dir, "instance_binned.sp", KIT_ROOT)


def test_continuation_after_endc_is_not_joined(tmp_path):
    # After .endc the line has no line before it, and moved under the instance it joins the instance
    run_dir = stage(tmp_path, "continuation_after_endc.sp")
    error = rejection(run_dir, "continuation_after_endc.sp")
    assert "continuation_after_endc.sp:12: [read] continuation line with no line before it" in str(error)
    deck = run_dir / "continuation_after_endc.sp"
    lines = deck.read_text().splitlines()
    deck.write_text("\n".join([*lines[:5], lines[11], *lines[5:11], *lines[12:]]) + "\n")
    preflight(run_dir, "continuation_after_endc.sp", KIT_ROOT)


def test_each_problem_is_listed_once(tmp_path):
    error = rejection(stage(tmp_path, "nqs_not_loaded.sp"), "nqs_not_loaded.sp")
    assert [problem.where.rsplit("/", 1)[-1] for problem in error.problems] == [
        "sg13g2_moslv_parm.lib:189",
        "sg13g2_moslv_parm.lib:471",
        "sg13g2_moslv_parm.lib:731",
    ]
    assert all("read through nqs_not_loaded.sp:2" in problem.text for problem in error.problems)


def test_every_broken_rule_is_listed(tmp_path):
    run_dir = stage(tmp_path, "instance_m.sp")
    (run_dir / ".spiceinit").unlink()
    deck = run_dir / "instance_m.sp"
    deck.write_text(deck.read_text().replace("psp103va", "psp103"))
    error = rejection(run_dir, "instance_m.sp")
    assert error.rules == {"spiceinit", "model", "instance"}

    deck.write_text(deck.read_text().replace("pre_osdi ./psp103.osdi", "pre_osdi psp103.osdi"))
    error = rejection(run_dir, "instance_m.sp")
    assert error.rules == {"spiceinit", "model", "instance", "pre_osdi"}


# The kit's .spiceinit


def test_no_spiceinit(tmp_path):
    run_dir = stage(tmp_path, "deck.sp", folder=CASES / "no_spiceinit")
    (run_dir / ".spiceinit").unlink()
    error = rejection(run_dir, "deck.sp")
    assert error.rules == {"spiceinit"}
    assert "no .spiceinit beside the deck" in str(error)


@pytest.mark.parametrize("change", ["flip", "append", "drop"])
def test_spiceinit_one_byte_off(tmp_path, change):
    run_dir = stage(tmp_path, "accepted.sp")
    spiceinit = run_dir / ".spiceinit"
    content = bytearray(spiceinit.read_bytes())
    if change == "flip":
        content[len(content) // 2] ^= 0x01
    elif change == "append":
        content += b"\n"
    else:
        del content[-1]
    spiceinit.write_bytes(bytes(content))
    error = rejection(run_dir, "accepted.sp")
    assert error.rules == {"spiceinit"}
    assert "differs from" in str(error)


def test_source_path_follows_spiceinit(tmp_path):
    run_dir = stage(tmp_path, "accepted.sp")
    check = _Preflight(run_dir, "accepted.sp", KIT_ROOT)
    check.read_source_path()
    models = KIT_ROOT / "libs.tech/ngspice/models"
    assert check.source_path == [
        models,
        KIT_ROOT / "libs.ref/sg13g2_stdcell/spice",
        models,
        KIT_ROOT / "libs.ref/sg13g2_io/spice",
    ]
    assert check.problems == []


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    run_dir = stage(tmp_path, "accepted.sp")
    monkeypatch.delenv("PDK_ROOT")
    error = rejection(run_dir, "accepted.sp")
    assert "$PDK_ROOT is not set" in str(error)
    assert "cornerMOSlv.lib not found" in str(error)


# Arguments


def test_missing_deck_fails(tmp_path):
    prepare_run_dir(tmp_path, KIT_ROOT)
    error = rejection(tmp_path, "absent.sp")
    assert error.rules == {"read"}
    assert "absent.sp" in str(error)


def test_deck_outside_run_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="file name inside the run folder"):
        preflight(tmp_path, "sub/deck.sp", KIT_ROOT)
