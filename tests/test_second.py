"""Written tables against decks of their own"""

import re
import subprocess
from pathlib import Path

import pytest

from usher_tables import kit
from usher_tables.decks.rundir import prepare_run_dir
from usher_tables.liberty import Table, parse_file, templates_of
from usher_tables.liberty.operations import resolve

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "second"
RESULT = re.compile(r"^SECOND (.*)$", re.M)


def run_case(tmp_path, deck, values):
    """Run one case deck with its placeholders filled; the numbers it echoes, by name."""
    root = kit.Kit.from_env("ihp-sg13g2")
    prepare_run_dir(tmp_path, root.root)
    text = (CASES / deck).read_text()
    for name, value in {"SPICE": root.spice, **values}.items():
        text = text.replace(f"@{name}@", str(value))
    assert "@" not in text.split(".control")[0], "a placeholder is left in the deck"
    (tmp_path / deck).write_text(text)
    print(f"running {deck}", flush=True)
    output = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=600).stdout
    found = RESULT.search(output)
    assert found, f"{deck} printed no result line:\n{output[-2000:]}"
    return {name: float(value) for name, value in (item.split("=") for item in found.group(1).split())}


def table_entry(path, address, slew, load):
    library = parse_file(path)
    table = Table.from_group(resolve(library, address)[1], templates_of(library))
    return table.lookup(slew, load)


@pytest.mark.slow
def test_latch_d_to_q_against_its_own_deck(tmp_path):
    # A grid point of the written table: 0.174 ns and 23.4 fF, thresholds at 50 %, slews from 20 to 80 %
    slew, load = 0.174, 0.0234
    ramp = slew * 1e-9 / 0.6
    measured = run_case(tmp_path, "dllr_d_to_q.sp", {
        "D_RISE_END": f"{2e-9 + ramp:.6e}", "D_FALL_END": f"{12e-9 + ramp:.6e}",
        "RESET_RISE_END": f"{30e-9 + ramp:.6e}", "LOAD": f"{load * 1e-12:.6e}"})
    sample = ROOT / "liberty" / "typ" / "sg13g2_dllr_1.lib"
    rise = table_entry(sample, "sg13g2_dllr_1/Q/timing[related_pin=D]/cell_rise", slew, load) * 1e-9
    fall = table_entry(sample, "sg13g2_dllr_1/Q/timing[related_pin=D]/cell_fall", slew, load) * 1e-9
    print(f"D to Q rise: table {rise * 1e12:.2f} ps, own deck {measured['rise'] * 1e12:.2f} ps")
    print(f"D to Q fall: table {fall * 1e12:.2f} ps, own deck {measured['fall'] * 1e12:.2f} ps")
    print(f"RESET_B release to Q rise with the latch open and D high: {measured['release'] * 1e12:.2f} ps")

    # Within 1 %: rise and fall differ by far more, and a factor of 2 is far outside
    assert measured["rise"] == pytest.approx(rise, rel=0.01)
    assert measured["fall"] == pytest.approx(fall, rel=0.01)
    assert abs(rise - fall) > 0.03 * max(rise, fall)


@pytest.mark.slow
def test_clock_gate_against_its_own_deck(tmp_path):
    # A grid point of the written table: 0.3294 ns and 39 fF; the table holds the slowest enabling state
    slew, load = 0.3294, 0.039
    ramp = slew * 1e-9 / 0.6
    clock = []
    for start in (2e-9, 10e-9, 18e-9):
        clock += [start, 0, start + ramp, 1.2, start + 4e-9, 1.2, start + 4e-9 + ramp, 0]
    measured = run_case(tmp_path, "slgcp_clk_to_gclk.sp", {
        "CLOCK": " ".join(f"{value:.6g}" for value in clock), "LOAD": f"{load * 1e-12:.6e}"})
    rise = max(measured[f"rise{number}"] for number in (1, 2, 3))
    fall = max(measured[f"fall{number}"] for number in (1, 2, 3))
    sample = ROOT / "liberty" / "typ" / "sg13g2_slgcp_1.lib"
    table_rise = table_entry(sample, "sg13g2_slgcp_1/GCLK/timing[related_pin=CLK]/cell_rise", slew, load) * 1e-9
    table_fall = table_entry(sample, "sg13g2_slgcp_1/GCLK/timing[related_pin=CLK]/cell_fall", slew, load) * 1e-9
    for number in (1, 2, 3):
        print(f"CLK to GCLK, enabling state {number}: rise {measured[f'rise{number}'] * 1e12:.2f} ps, "
              f"fall {measured[f'fall{number}'] * 1e12:.2f} ps")
    print(f"CLK to GCLK rise: table {table_rise * 1e12:.2f} ps, own deck {rise * 1e12:.2f} ps")
    print(f"CLK to GCLK fall: table {table_fall * 1e12:.2f} ps, own deck {fall * 1e12:.2f} ps")

    # Within 1 %: rise and fall differ by far more, and a factor of 2 is far outside
    assert rise == pytest.approx(table_rise, rel=0.01)
    assert fall == pytest.approx(table_fall, rel=0.01)
    assert abs(rise - fall) > 0.03 * max(rise, fall)
