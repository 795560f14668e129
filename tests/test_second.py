"""Written tables against decks of their own"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from usher_tables import correlate, grids, kit, measure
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


def table_of(path, address):
    library = parse_file(path)
    return Table.from_group(resolve(library, address)[1], templates_of(library))


def table_entry(path, address, slew, load):
    return table_of(path, address).lookup(slew, load)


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


def pwl(points):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


SCAN_SIDES = ("CLK", "D", "SCD", "SCE")


def scan_sources(states, vdd, period, set_fall, set_rise):
    """Sources of one scan flip-flop state a period: RESET_B clears Q and is released unless the state
    holds it low, CLK rises where the state has it high, the data pins take their levels, then SET_B falls
    at 2 ns and rises at 4 ns, each over the given ramp."""
    sources = {name: [(0, 0)] for name in ("RESET_B", "SET_B", *SCAN_SIDES)}
    sources["RESET_B"], sources["SET_B"] = [(0, vdd)], [(0, vdd)]

    def move(name, time, level, length=20e-12):
        sources[name] += [(time, sources[name][-1][1]), (time + length, level)]

    for index, state in enumerate(states):
        start = index * period
        move("RESET_B", start + 0.2e-9, 0)
        if state["RESET_B"]:
            move("RESET_B", start + 0.6e-9, vdd)
        if state["CLK"]:
            move("CLK", start + 1.0e-9, vdd)
        for position, name in enumerate(SCAN_SIDES[1:]):
            if state[name]:
                move(name, start + 1.4e-9 + 0.1e-9 * position, vdd)
        move("SET_B", start + 2e-9, 0, set_fall)
        move("SET_B", start + 4e-9, vdd, set_rise)
        if not state["RESET_B"]:
            move("RESET_B", start + 6e-9, vdd)
        for name in SCAN_SIDES:
            if state[name]:
                move(name, start + 6.6e-9, 0)
    return sources


def scan_levels(held):
    """The 16 levels of CLK, D, SCD and SCE, with RESET_B at the given level."""
    return [{**dict(zip(SCAN_SIDES, (state >> 3 & 1, state >> 2 & 1, state >> 1 & 1, state & 1))), "RESET_B": held}
            for state in range(16)]


@pytest.mark.slow
def test_scan_flip_flop_set_against_its_own_deck(tmp_path):
    # A grid point of the written tables: 0.174 ns and 23.4 fF, and the slowest of the 16 levels of CLK,
    # D, SCD and SCE with RESET_B released (when RESET_B) and again with RESET_B held low (when !RESET_B)
    slew, load = 0.174, 0.0234
    ramp, vdd, period = slew * 1e-9 / 0.6, 1.2, 8e-9
    states = scan_levels(1) + scan_levels(0)
    sources = scan_sources(states, vdd, period, ramp, 20e-12)
    measures = [f"meas tran d{index} trig v(SET_B) val=0.6 td={index * period + 1e-9:.6e} fall=1 "
                f"targ v(Q) val=0.6 td={index * period + 1e-9:.6e} rise=1" for index in range(32)]
    measured = run_case(tmp_path, "sdfbbp_set_to_q.sp", {
        **{name: pwl(points) for name, points in sources.items()}, "LOAD": f"{load * 1e-12:.6e}",
        "STOP": f"{32 * period:.6e}", "MEASURES": "\n".join(measures),
        "ECHOES": " ".join(f"d{index}=$&d{index}" for index in range(32))})
    delays = [measured[f"d{index}"] for index in range(32)]
    sample = ROOT / "liberty" / "typ" / "sg13g2_sdfbbp_1.lib"
    found = {}
    for level, when in ((1, "RESET_B"), (0, "!RESET_B")):
        indices = [index for index, state in enumerate(states) if state["RESET_B"] == level]
        slowest = max(indices, key=lambda index: delays[index])
        rise = table_entry(sample, f"sg13g2_sdfbbp_1/Q/timing[related_pin=SET_B,timing_type=preset,when={when}]/cell_rise",
                           slew, load) * 1e-9
        found[level] = (delays[slowest], rise)
        print(f"SET_B to Q rise when {when}: table {rise * 1e12:.2f} ps, own deck {delays[slowest] * 1e12:.2f} ps in "
              f"{' '.join(f'{name}={value}' for name, value in states[slowest].items())}, "
              f"fastest {min(delays[index] for index in indices) * 1e12:.2f} ps")
    other = table_entry(sample, "sg13g2_sdfbbp_1/Q_N/timing[related_pin=SET_B,timing_type=clear,when=RESET_B]/cell_fall",
                        slew, load) * 1e-9
    print(f"SET_B to Q_N fall when RESET_B in the table {other * 1e12:.2f} ps")

    # Within 1 %, and far from the other output's edge and from a factor of 2; the two levels of RESET_B
    # differ by more than the tolerance, so tables of the swapped level fail
    for measured_delay, table in found.values():
        assert measured_delay == pytest.approx(table, rel=0.01)
    assert abs(found[0][0] - found[1][0]) > 0.01 * found[1][0]
    assert abs(found[1][1] - other) > 0.03 * found[1][1]


@pytest.mark.slow
def test_scan_flip_flop_set_release_against_its_own_deck(tmp_path):
    # A grid point of the written table: 0.174 ns and 23.4 fF, and the slowest of the 16 side states
    # with RESET_B held low
    slew, load = 0.174, 0.0234
    ramp, vdd, period = slew * 1e-9 / 0.6, 1.2, 8e-9
    states = scan_levels(0)
    sources = scan_sources(states, vdd, period, 20e-12, ramp)

    # Edges are counted from each release of SET_B, so a level left by power-up never shifts a count
    measures = []
    for index in range(16):
        start = f"{index * period + 3e-9:.6e}"
        measures.append(f"meas tran d{index} trig v(SET_B) val=0.6 td={start} rise=1 targ v(Q) val=0.6 td={start} fall=1")
        measures.append(f"meas tran n{index} trig v(SET_B) val=0.6 td={start} rise=1 targ v(Q_N) val=0.6 td={start} rise=1")
    measured = run_case(tmp_path, "sdfbbp_set_release.sp", {
        **{name: pwl(points) for name, points in sources.items()}, "LOAD": f"{load * 1e-12:.6e}",
        "STOP": f"{16 * period:.6e}", "MEASURES": "\n".join(measures),
        "ECHOES": " ".join(f"{kind}{index}=$&{kind}{index}" for index in range(16) for kind in "dn")})
    sample = ROOT / "liberty" / "typ" / "sg13g2_sdfbbp_1.lib"
    for kind, address in (("d", "Q/timing[related_pin=SET_B,timing_type=clear,when=!RESET_B]/cell_fall"),
                          ("n", "Q_N/timing[related_pin=SET_B,timing_type=preset,when=!RESET_B]/cell_rise")):
        delays = [measured[f"{kind}{index}"] for index in range(16)]
        slowest = max(range(16), key=lambda index: delays[index])
        table = table_entry(sample, f"sg13g2_sdfbbp_1/{address}", slew, load) * 1e-9
        print(f"SET_B release to {address.split('/')[0]}: table {table * 1e12:.2f} ps, own deck {delays[slowest] * 1e12:.2f} ps "
              f"in {' '.join(f'{name}={level}' for name, level in states[slowest].items())}, "
              f"fastest {min(delays) * 1e12:.2f} ps")
        # Within 1 %: a swapped edge, a factor of 2 or the assertion's delay instead of the release's is far outside
        assert delays[slowest] == pytest.approx(table, rel=0.01)
    assertion = table_entry(sample, "sg13g2_sdfbbp_1/Q/timing[related_pin=SET_B,timing_type=preset,when=!RESET_B]/cell_rise",
                            slew, load)
    release = table_entry(sample, "sg13g2_sdfbbp_1/Q/timing[related_pin=SET_B,timing_type=clear,when=!RESET_B]/cell_fall",
                          slew, load)
    assert abs(release - assertion) > 0.02 * release


def header_numbers(path, names):
    """Numbers of the library header, read from the Liberty text itself."""
    text = path.read_text()
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*:\s*([-+\d.eE]+)\s*;", text, re.M)
        assert match, f"{path} has no {name}"
        found[name] = float(match.group(1))
    return found


@pytest.mark.slow
def test_unseen_clk_to_q_against_its_own_deck(tmp_path):
    # An interior unseen point: a third of the way along the 4th slew and the 5th load interval
    cell = "sg13g2_dfrbp_1"
    slews, loads = grids.grid_of(cell)
    slew, load = correlate.unseen_axis(slews)[3], correlate.unseen_axis(loads)[4]
    print(f"unseen point of {cell}: {slew:.6g} ns, {load:.6g} pF", flush=True)

    # Direct run of the product
    root = kit.Kit.from_env("ihp-sg13g2")
    facts = kit.kit_facts(root, "typ", [cell])
    job = measure.make_job(facts, cell, "mos_tt", slews, loads, tmp_path / "direct", kit.cell_netlist(root, cell))
    runs = correlate.direct_runs(job, root.root, [(slew, load)])
    found = {run.table: run.value * 1e-9 for run in runs
             if (run.arc.related, run.arc.pin, run.arc.timing_type) == ("CLK", "Q", "rising_edge")}
    rise, fall = found["cell_rise"], found["cell_fall"]

    # Thresholds and ramp from the kit's typ header
    header = header_numbers(root.liberty(kit.corner("typ").kit_corner), (
        "nom_voltage", "input_threshold_pct_rise", "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise", "slew_derate_from_library"))
    vdd = header["nom_voltage"]
    span = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    ramp = slew * 1e-9 / header["slew_derate_from_library"] / span

    # Own deck at the same point
    measured = run_case(tmp_path / "own", "dfrbp_clk_to_q.sp", {
        "CLK_RISE_END": f"{4e-9 + ramp:.6e}", "CLK_SECOND_END": f"{12e-9 + ramp:.6e}",
        "LOAD": f"{load * 1e-12:.6e}",
        "INPUT_LEVEL": f"{vdd * header['input_threshold_pct_rise'] / 100:.6g}",
        "OUTPUT_RISE": f"{vdd * header['output_threshold_pct_rise'] / 100:.6g}",
        "OUTPUT_FALL": f"{vdd * header['output_threshold_pct_fall'] / 100:.6g}"})
    print(f"CLK ramp {ramp * 1e12:.2f} ps, thresholds at {header['input_threshold_pct_rise']:g} % in and "
          f"{header['output_threshold_pct_rise']:g} % out")
    print(f"CLK to Q rise: direct run {rise * 1e12:.2f} ps, own deck {measured['rise'] * 1e12:.2f} ps")
    print(f"CLK to Q fall: direct run {fall * 1e12:.2f} ps, own deck {measured['fall'] * 1e12:.2f} ps")

    # Within 1 %: rise and fall differ by far more, and a factor of 2 is far outside
    assert measured["rise"] == pytest.approx(rise, rel=0.01)
    assert measured["fall"] == pytest.approx(fall, rel=0.01)
    assert abs(rise - fall) > 0.03 * max(rise, fall)


GATE_STATES = ("SCE alone", "GATE alone", "GATE and SCE")
GATE_QUANTITIES = {"cell_rise": "rise", "rise_transition": "rise_transition", "cell_fall": "fall",
                   "fall_transition": "fall_transition"}
HEADER_NAMES = ("nom_voltage", "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library")


def clock_gate_edges(tmp_path, slew, load, header):
    """CLK to GCLK delays and GCLK transitions of sg13g2_slgcp_1 in s, the largest over the enabling states."""
    vdd, derate = header["nom_voltage"], header["slew_derate_from_library"]

    def ramp(edge):
        span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
        return slew * 1e-9 / derate / span

    rise_ramp, fall_ramp = ramp("rise"), ramp("fall")
    period = rise_ramp + fall_ramp + 8e-9

    def level(name):
        return f"{vdd * header[name] / 100:.6g}"

    measured = run_case(tmp_path, "slgcp_gclk_transition.sp", {
        "VDD": f"{vdd:g}", "RISE_RAMP": f"{rise_ramp:.6e}", "FALL_RAMP": f"{fall_ramp:.6e}", "PERIOD": f"{period:.6e}",
        "STOP": f"{3 * period:.6e}", "LOAD": f"{load * 1e-12:.6e}", "DERATE": f"{derate:g}",
        "INPUT_RISE": level("input_threshold_pct_rise"), "INPUT_FALL": level("input_threshold_pct_fall"),
        "OUTPUT_RISE": level("output_threshold_pct_rise"), "OUTPUT_FALL": level("output_threshold_pct_fall"),
        "RISE_LOW": level("slew_lower_threshold_pct_rise"), "RISE_HIGH": level("slew_upper_threshold_pct_rise"),
        "FALL_HIGH": level("slew_upper_threshold_pct_fall"), "FALL_LOW": level("slew_lower_threshold_pct_fall")})
    for number, state in enumerate(GATE_STATES, start=1):
        print(f"  {state}: " + ", ".join(f"{name} {measured[f'{key}{number}'] * 1e12:.3f} ps"
                                          for name, key in GATE_QUANTITIES.items()))

    # Take the largest over the states, as the tables do. GATE high gives the larger rise transition and SCE
    # alone the larger rise delay, by less than 0.3 % at the points of this test.
    return {name: max(measured[f"{key}{number}"] for number in (1, 2, 3)) for name, key in GATE_QUANTITIES.items()}


def enclosing(index, value):
    lower = max(position for position, item in enumerate(index[:-1]) if item <= value)
    return index[lower], index[lower + 1]


@pytest.mark.slow
def test_clock_gate_transition_between_grid_points(tmp_path):
    # A point between grid points of the written table: 1.9 ns and 4.4 fF, where the rise transition bends with
    # the CLK slew
    slew, load = 1.9, 0.0044
    sample = ROOT / "liberty" / "typ" / "sg13g2_slgcp_1.lib"
    tables = {name: table_of(sample, f"sg13g2_slgcp_1/GCLK/timing[related_pin=CLK]/{name}") for name in GATE_QUANTITIES}
    header = header_numbers(sample, HEADER_NAMES)
    limits = tomllib.loads((ROOT / "signoff" / "usher.limits.toml").read_text())["limits"]
    fraction, floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12

    # Check the deck at the two grid points at the ends of the cell's diagonal
    slews = enclosing(list(tables["rise_transition"].index_1), slew)
    loads = enclosing(list(tables["rise_transition"].index_2), load)
    for corner in ((slews[0], loads[0]), (slews[1], loads[1])):
        print(f"CLK to GCLK at the grid point {corner[0]:g} ns and {corner[1]:g} pF", flush=True)
        measured = clock_gate_edges(tmp_path / f"grid_{corner[0]:g}_{corner[1]:g}", *corner, header)
        for name, table in tables.items():
            expected = table.lookup(*corner) * 1e-9
            print(f"  {name}: table {expected * 1e12:.2f} ps, own deck {measured[name] * 1e12:.2f} ps, "
                  f"{100 * (measured[name] - expected) / expected:+.2f} %")

        # Within 1 %, or the figure between the points says nothing about the table
        for name, table in tables.items():
            assert measured[name] == pytest.approx(table.lookup(*corner) * 1e-9, rel=0.01), f"{name} at {corner}"

    # Judge the point between them against the arc limit
    print(f"CLK to GCLK between grid points at {slew:g} ns and {load:g} pF", flush=True)
    measured = clock_gate_edges(tmp_path / "between", slew, load, header)
    misses = []
    for name, table in tables.items():
        model, reference = table.lookup(slew, load) * 1e-9, measured[name]
        error, bound = model - reference, max(fraction * abs(reference), floor)
        print(f"  {name}: table {model * 1e12:.2f} ps, ngspice {reference * 1e12:.2f} ps, "
              f"{100 * error / reference:+.2f} % ({error * 1e12:+.2f} ps, {abs(error) / bound:.2f} of bound "
              f"{bound * 1e12:.2f} ps)")
        if abs(error) > bound:
            misses.append(f"{name} {100 * error / reference:+.2f} %")
    assert not misses, f"past the arc limit at {slew:g} ns and {load:g} pF: {', '.join(misses)}"


RESET_STATES = [{"CLK": clock, "D": data} for clock in (0, 1) for data in (0, 1)]


def reset_sources(vdd, period, ramp):
    """Sources of one sg13g2_dfrbpq_2 state a period: a clock pulse stores Q = 1, CLK and D take the state's
    levels, RESET_B falls at 3 ns over the ramp and rises at 5 ns, then CLK and D return low."""
    sources = {"RESET_B": [(0, 0)], "CLK": [(0, 0)], "D": [(0, 0)]}

    def move(name, time, level, length=20e-12):
        sources[name] += [(time, sources[name][-1][1]), (time + length, level)]

    move("RESET_B", 0.2e-9, vdd)
    for index, state in enumerate(RESET_STATES):
        start = index * period
        move("D", start + 0.5e-9, vdd)
        move("CLK", start + 1.0e-9, vdd)
        move("CLK", start + 1.5e-9, 0)
        if state["CLK"]:
            move("CLK", start + 2.0e-9, vdd)
        if not state["D"]:
            move("D", start + 2.5e-9, 0)
        move("RESET_B", start + 3e-9, 0, ramp)
        move("RESET_B", start + 5e-9, vdd)
        if state["CLK"]:
            move("CLK", start + 5.5e-9, 0)
        if state["D"]:
            move("D", start + 5.5e-9, 0)
    return sources


def reset_tables(path, name):
    """Tables of every RESET_B to Q clear arc of sg13g2_dfrbpq_2 in the library, by their when ("" for none)."""
    library = parse_file(path)
    pin = resolve(library, "sg13g2_dfrbpq_2/Q")[1]
    templates = templates_of(library)
    return {timing.value("when") or "": Table.from_group(timing.find(name), templates)
            for timing in pin.groups("timing")
            if timing.value("related_pin") == "RESET_B" and timing.value("timing_type") == "clear"}


def allows(when, state):
    """Whether a when of CLK alone, or none, allows the state."""
    if not when:
        return True
    assert when in ("CLK", "!CLK"), f"unexpected when {when!r}"
    return state["CLK"] == (when == "CLK")


@pytest.mark.slow
def test_reset_transition_holds_every_clock_level(tmp_path):
    # A grid point of the slow library, 18.6 ps and 1 fF, where CLK low gives a slower Q fall than CLK high
    slew, load = 0.0186, 0.001
    sample = ROOT / "liberty" / "slow" / "sg13g2_dfrbpq_2.lib"
    header = header_numbers(sample, HEADER_NAMES + ("nom_temperature",))
    limits = tomllib.loads((ROOT / "signoff" / "usher.limits.toml").read_text())["limits"]
    fraction, floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"] * 1e-12
    vdd, derate, period = header["nom_voltage"], header["slew_derate_from_library"], 7e-9
    span = (header["slew_upper_threshold_pct_fall"] - header["slew_lower_threshold_pct_fall"]) / 100
    ramp = slew * 1e-9 / derate / span

    def level(name):
        return f"{vdd * header[name] / 100:.6g}"

    # Delay from RESET_B to Q and the Q fall transition of each state
    measures = []
    for index in range(len(RESET_STATES)):
        start = f"{index * period + 2.9e-9:.6e}"
        measures += [f"meas tran d{index} trig v(RESET_B) val={level('input_threshold_pct_fall')} td={start} fall=1 "
                     f"targ v(Q) val={level('output_threshold_pct_fall')} td={start} fall=1",
                     f"meas tran t{index} trig v(Q) val={level('slew_upper_threshold_pct_fall')} td={start} fall=1 "
                     f"targ v(Q) val={level('slew_lower_threshold_pct_fall')} td={start} fall=1"]
    measured = run_case(tmp_path, "dfrbpq_reset_to_q.sp", {
        **{name: pwl(points) for name, points in reset_sources(vdd, period, ramp).items()},
        "PROCESS": kit.corner("slow").process, "TEMP": f"{header['nom_temperature']:g}", "VDD": f"{vdd:g}",
        "LOAD": f"{load * 1e-12:.6e}", "STOP": f"{len(RESET_STATES) * period:.6e}", "MEASURES": "\n".join(measures),
        "ECHOES": " ".join(f"d{index}=$&d{index} t{index}=$&t{index}" for index in range(len(RESET_STATES)))})
    transitions = [measured[f"t{index}"] * derate for index in range(len(RESET_STATES))]
    for index, state in enumerate(RESET_STATES):
        print(f"  CLK={state['CLK']} D={state['D']}: delay {measured[f'd{index}'] * 1e12:.2f} ps, "
              f"fall transition {transitions[index] * 1e12:.2f} ps")

    # The deck against the delay table: the delay table holds the slowest state that its when allows
    delays = reset_tables(sample, "cell_fall")
    for when, table in delays.items():
        slowest = max(measured[f"d{index}"] for index, state in enumerate(RESET_STATES) if allows(when, state))
        print(f"RESET_B to Q when {when or '(none)'}: cell_fall {table.lookup(slew, load) * 1e3:.2f} ps, "
              f"slowest state {slowest * 1e12:.2f} ps")
        assert slowest == pytest.approx(table.lookup(slew, load) * 1e-9, rel=0.01)

    # Each transition table within the bound of the largest over the states that its when allows, and the
    # largest of the tables within the bound of the largest of the four states
    misses = []
    tables = reset_tables(sample, "fall_transition")
    written = {when: table.lookup(slew, load) * 1e-9 for when, table in tables.items()}
    cases = [(when, max(transition for transition, state in zip(transitions, RESET_STATES) if allows(when, state)))
             for when in written]
    cases.append(("any", max(transitions)))
    for when, largest in cases:
        model = max(written.values()) if when == "any" else written[when]
        error, bound = model - largest, max(fraction * largest, floor)
        print(f"fall_transition when {when or '(none)'}: table {model * 1e12:.2f} ps, largest over its states "
              f"{largest * 1e12:.2f} ps, {100 * error / largest:+.2f} % ({abs(error) / bound:.2f} of the bound)")
        if abs(error) > bound:
            misses.append(f"when {when or '(none)'} {100 * error / largest:+.2f} %")
    assert not misses, f"RESET_B to Q fall_transition past the arc limit: {', '.join(misses)}"
