"""Run folders, templates and ngspice runs"""

import os
import shutil
import io
from pathlib import Path

import pytest

from usher_tables.decks import rundir
from usher_tables.decks.preflight import PreflightError
from usher_tables.decks.rundir import (
    OSDI_FILES,
    RenderError,
    SimulationError,
    prepare_run_dir,
    render,
    run_ngspice,
)

KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases" / "preflight"


# Run folder


def test_prepare_copies_kit_files(tmp_path):
    run_dir = tmp_path / "runs" / "typ" / "cell"
    prepare_run_dir(run_dir, KIT_ROOT)
    pairs = [(run_dir / ".spiceinit", KIT_ROOT / "libs.tech/ngspice/.spiceinit")]
    pairs += [(run_dir / name, KIT_ROOT / "libs.tech/ngspice/osdi" / name) for name in OSDI_FILES]
    for copy, original in pairs:
        print(f"compare {copy.name}")
        assert copy.read_bytes() == original.read_bytes()
    assert sorted(path.name for path in run_dir.iterdir()) == sorted([".spiceinit", *OSDI_FILES])


def test_prepare_twice_keeps_copies_equal(tmp_path):
    prepare_run_dir(tmp_path, KIT_ROOT)
    (tmp_path / ".spiceinit").write_text("* stale\n")
    prepare_run_dir(tmp_path, KIT_ROOT)
    assert (tmp_path / ".spiceinit").read_bytes() == (KIT_ROOT / "libs.tech/ngspice/.spiceinit").read_bytes()


def test_prepare_from_wrong_kit_fails(tmp_path):
    wrong = KIT_ROOT.parent / "nokit"
    with pytest.raises(FileNotFoundError, match="nokit/libs.tech/ngspice/.spiceinit"):
        prepare_run_dir(tmp_path / "run", wrong)
    assert not (tmp_path / "run").exists()


# Templates


def test_render_fills_placeholders():
    template = "* {{title}}\nVdd vdd 0 {{vdd}}\n.param half={vdd/2}\n.meas tran t when v(q)='$vhalf' {{vdd}}\n"
    text = render(template, {"title": "dfrbp", "vdd": 1.2})
    assert text == "* dfrbp\nVdd vdd 0 1.2\n.param half={vdd/2}\n.meas tran t when v(q)='$vhalf' 1.2\n"


def test_render_leaves_spice_braces_and_dollars():
    template = ".param load={cload*2}\n.control\necho $sourcepath\n.endc\n"
    assert render(template, {}) == template


def test_render_missing_value_fails():
    with pytest.raises(RenderError, match="no value for temperature"):
        render(".temp {{temperature}}\nVdd vdd 0 {{vdd}}\n", {"vdd": 1.2})


def test_render_unused_value_fails():
    with pytest.raises(RenderError, match="no placeholder for slew"):
        render("Vdd vdd 0 {{vdd}}\n", {"vdd": 1.2, "slew": 1e-11})


def test_render_reports_both_directions():
    with pytest.raises(RenderError) as caught:
        render("{{load}} {{vdd}}\n", {"vdd": 1.2, "corner": "typ"})
    assert "no value for load" in str(caught.value)
    assert "no placeholder for corner" in str(caught.value)


@pytest.mark.parametrize("template", ["Vdd vdd 0 {{ vdd }}\n", "a\nVdd vdd 0 {{vdd\n", "Vdd vdd 0 {{v-dd}}\n"])
def test_render_garbled_placeholder_fails(template):
    with pytest.raises(RenderError, match="line"):
        render(template, {"vdd": 1.2})


# ngspice runs with a stand-in process


def stage(tmp_path, deck_name):
    shutil.copy(CASES / deck_name, tmp_path / deck_name)
    prepare_run_dir(tmp_path, KIT_ROOT)
    return tmp_path


class FakeRun:
    """Stands in for subprocess.Popen: records the call and gives the output line by line."""

    def __init__(self, output, returncode=0):
        self.output = output
        self.returncode = returncode
        self.calls = []

    def __call__(self, command, **options):
        self.calls.append((command, options))
        return self

    def __enter__(self):
        self.stdout = io.StringIO(self.output)
        return self

    def __exit__(self, *exception):
        return False


def test_rejected_deck_never_starts_ngspice(tmp_path, monkeypatch):
    run_dir = stage(tmp_path, "instance_m.sp")
    fake = FakeRun("")
    monkeypatch.setattr(rundir.subprocess, "Popen", fake)
    with pytest.raises(PreflightError, match=r"instance_m.sp:5: \[instance\]"):
        run_ngspice(run_dir, "instance_m.sp", kit_root=KIT_ROOT)
    assert fake.calls == []
    assert not (run_dir / "instance_m.sp.log").exists()


def test_run_passes_folder_and_kit_name(tmp_path, monkeypatch):
    run_dir = stage(tmp_path, "accepted.sp")
    fake = FakeRun("Circuit: * accepted\ni(vd) = -4.0e-04\n")
    monkeypatch.setattr(rundir.subprocess, "Popen", fake)
    monkeypatch.setenv("PDK", "nokit")

    output = run_ngspice(run_dir, "accepted.sp", kit_root=KIT_ROOT)
    command, options = fake.calls[0]
    assert command[1:] == ["-b", "accepted.sp"]
    assert Path(options["cwd"]) == run_dir
    assert options["env"]["PDK"] == "ihp-sg13g2"
    assert "timeout" not in options
    assert (run_dir / "accepted.sp.log").read_text() == output


@pytest.mark.parametrize(
    "line",
    [
        "Error on line 5 or its substitute:",
        "Error: incomplete or empty netlist",
        "warning: parse error: unexpected token",
        "    Simulation interrupted due to error!",
        "no simulations run!",
    ],
)
def test_error_line_fails_run(tmp_path, monkeypatch, line):
    run_dir = stage(tmp_path, "accepted.sp")
    monkeypatch.setattr(rundir.subprocess, "Popen", FakeRun(f"Circuit: * accepted\n{line}\nlater line\n"))
    with pytest.raises(SimulationError) as caught:
        run_ngspice(run_dir, "accepted.sp", kit_root=KIT_ROOT)
    message = str(caught.value)
    assert "accepted.sp" in message
    assert line.strip() in message
    assert (run_dir / "accepted.sp.log").exists()


def test_first_error_line_is_quoted(tmp_path, monkeypatch):
    run_dir = stage(tmp_path, "accepted.sp")
    output = "Error on line 7 or its substitute:\nError: incomplete or empty netlist\n"
    monkeypatch.setattr(rundir.subprocess, "Popen", FakeRun(output))
    with pytest.raises(SimulationError, match="first error: Error on line 7"):
        run_ngspice(run_dir, "accepted.sp", kit_root=KIT_ROOT)


def test_nonzero_exit_fails_run(tmp_path, monkeypatch):
    run_dir = stage(tmp_path, "accepted.sp")
    monkeypatch.setattr(rundir.subprocess, "Popen", FakeRun("Circuit: * accepted\n", returncode=1))
    with pytest.raises(SimulationError, match="exit code 1"):
        run_ngspice(run_dir, "accepted.sp", kit_root=KIT_ROOT)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    run_dir = stage(tmp_path, "accepted.sp")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        run_ngspice(run_dir, "accepted.sp")


def test_progress_sees_each_line(tmp_path, monkeypatch):
    run_dir = stage(tmp_path, "accepted.sp")
    monkeypatch.setattr(rundir.subprocess, "Popen", FakeRun("Circuit: * accepted\nUSHER a x=1\nUSHER b x=2\n"))
    seen = []
    output = run_ngspice(run_dir, "accepted.sp", kit_root=KIT_ROOT, progress=seen.append)
    assert seen == ["Circuit: * accepted\n", "USHER a x=1\n", "USHER b x=2\n"]
    assert output == "".join(seen)
