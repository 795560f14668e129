"""Measurement methods against hand calculations"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from usher_tables import grids, kit, measure, stimulus, write

CASES = Path(__file__).parent / "cases" / "measure"
HEADER = Path(__file__).parent / "cases" / "kit" / "header.lib"


@pytest.fixture(scope="module")
def facts():
    return kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", ["sg13g2_dfrbp_1"])


@pytest.fixture(scope="module")
def conditions(facts):
    return measure.Conditions.from_facts(facts["header"], "mos_tt")


@pytest.fixture(scope="module")
def dff(facts):
    return stimulus.FlipFlop.from_logic("sg13g2_dfrbp_1", facts["cells"]["sg13g2_dfrbp_1"]["logic"])


def stand_in(name, inputs, outputs=None):
    """A cell object with the attributes the deck writer reads, for plain-device netlists."""
    idle = {pin: 0 for pin in inputs}
    return SimpleNamespace(name=name, inputs=list(inputs), outputs=dict(outputs or {}), idle=dict(idle), cleared=dict(idle),
                           output_levels=lambda inputs, stored: {})


def stand_in_job(tmp_path, cell, ports, netlist, conditions):
    job = measure.CellJob(cell, ports, conditions, [0.0186, 2.5074], [0.001, 0.3], tmp_path / "run",
                          (CASES / netlist).read_text())
    job.prepare(kit.Kit.from_env("ihp-sg13g2").root)
    return job


# Conditions and logic


def test_ramp_from_thresholds(conditions):
    # 20 to 80 % thresholds, derate 1: a 0.6 ns transition is a 1 ns ramp
    span = conditions.slew_upper_rise - conditions.slew_lower_rise
    assert conditions.ramp(0.6e-9, "rise") == pytest.approx(0.6e-9 / conditions.derate / span)
    assert conditions.ramp(0.6e-9, "rise") == pytest.approx(1e-9)


@pytest.fixture(scope="module")
def derated():
    """Conditions of the case header: derate 0.5, slews 10 to 90 % rising and 30 to 70 % falling."""
    header = kit.header_facts(kit.read_liberty(HEADER), HEADER)
    return measure.Conditions.from_facts(header, "mos_tt", vdd=1.2, temp=25)


def test_ramp_with_derate(derated):
    # 40 ps of library transition is 80 ps between the slew thresholds
    assert derated.derate == 0.5
    assert derated.ramp(40e-12, "rise") == pytest.approx(80e-12 / 0.8)
    assert derated.ramp(40e-12, "fall") == pytest.approx(80e-12 / 0.4)


def test_written_transition_with_derate(derated):
    # 80 ps between the thresholds is written as 40 ps
    values = {"b0o0": 0.0, "a0o0": derated.vdd, "d0o0": 1e-10, "t0o0": 80e-12}
    found = measure.edges_of_run(run_with_one_edge(derated.vdd), values, derated, "A at point 1")
    assert found[0]["transition"] == pytest.approx(40e-12)


def test_dfrbp_arcs_and_states(dff):
    assert dff.clock == "CLK" and dff.clock_edge == "rise"
    assert dff.asynchronous == {"RESET_B": (0, 0)}
    assert dff.outputs == {"Q": 1, "Q_N": -1}
    assert dff.data_for(1) == {"D": 1} and dff.data_for(0) == {"D": 0}
    arcs = {(related, output, timing_type) for related, output, timing_type, _, when in dff.arcs() if not when}
    assert arcs == {("CLK", "Q", "rising_edge"), ("RESET_B", "Q", "clear"),
                    ("CLK", "Q_N", "rising_edge"), ("RESET_B", "Q_N", "preset")}
    states = measure.leakage_states(dff)
    assert len(states) == 12
    assert all(stored == 0 for inputs, stored in states if inputs["RESET_B"] == 0)


def test_largest_states_in_both_orders():
    assert measure.largest_states([[1.0, 5.0], [2.0, 4.0]]) == [0, 1]
    assert measure.largest_states([[2.0, 4.0], [1.0, 5.0]]) == [0, 1]
    assert measure.largest_states([[1.0, 2.0], [3.0, 4.0]]) == [1]
    assert measure.largest_states([[3.0, 4.0], [1.0, 2.0]]) == [0]
    with pytest.raises(measure.MeasureError):
        measure.largest_states([])


def test_largest_states_tolerance():
    # The second state is slower at the second corner by less than 0.2 %, so it is not run
    assert measure.largest_states([[5.0, 10.0], [4.0, 10.01]]) == [0]
    assert measure.largest_states([[4.0, 10.01], [5.0, 10.0]]) == [1]
    # By more than 0.2 % it is
    assert measure.largest_states([[5.0, 10.0], [4.0, 10.03]]) == [0, 1]


def test_largest_states_of_equal_values_take_the_first():
    assert measure.largest_states([[2.0, 1.0], [2.0, 1.0]]) == [0]
    # With no tolerance a state equal to the largest still stands for it
    assert measure.largest_states([[1.0, 2.0], [2.0, 2.0]], tolerance=0) == [1]


def test_largest_states_without_a_corner_fail():
    with pytest.raises(measure.MeasureError, match="no side state"):
        measure.largest_states([[], []])


def test_windows_interpolate_between_corners():
    windows = measure.Windows((1.0, 3.0), (10.0, 30.0), ((1.0, 2.0), (3.0, 5.0)), ((0.1, 0.2), (0.3, 0.6)))
    # halfway in both: mean of the four corners
    assert windows.delay(2.0, 20.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert windows.transition(3.0, 20.0) == pytest.approx(0.45)
    assert windows.delay(1.0, 30.0) == pytest.approx(2.0)
    assert windows.delay(5.0, 40.0) == pytest.approx(5.0)


# Limits of the level checks


def run_with_one_edge(vdd, edge="rise", output_edge=None):
    step = stimulus.Step(0.0, 1e-10, 1e-9, {"A": 1 if edge == "rise" else 0},
                        ("A", edge, {"Y": ("combinational", output_edge or edge)}, "", ()), True)
    names = {"b0o0": ("level_before", 0, 0, "Y", step), "a0o0": ("level_after", 0, 0, "Y", step),
             "d0o0": ("delay", 0, 0, "Y", step), "t0o0": ("transition", 0, 0, "Y", step)}
    return measure.Run("x", "", names)


@pytest.mark.parametrize("before, passes", [(0.049, True), (0.051, False)])
def test_settled_level_limit(conditions, before, passes):
    vdd = conditions.vdd
    values = {"b0o0": before * vdd, "a0o0": vdd, "d0o0": 1e-10, "t0o0": 2e-11}
    run = run_with_one_edge(vdd)
    if passes:
        assert measure.edges_of_run(run, values, conditions, "A at point 1")[0]["delay"] == 1e-10
    else:
        with pytest.raises(measure.MeasureError, match="A at point 1: Y not settled"):
            measure.edges_of_run(run, values, conditions, "A at point 1")


# Each rail, before and after the edge, just inside and just past 5 % of VDD
@pytest.mark.parametrize("edge, level, share, passes", [
    ("fall", "before", 0.951, True), ("fall", "before", 0.949, False),
    ("rise", "after", 0.951, True), ("rise", "after", 0.949, False),
    ("fall", "after", 0.049, True), ("fall", "after", 0.051, False),
])
def test_settled_level_limit_on_each_rail(conditions, edge, level, share, passes):
    vdd = conditions.vdd
    levels = {"rise": (0.0, vdd), "fall": (vdd, 0.0)}[edge]
    before, after = (share * vdd, levels[1]) if level == "before" else (levels[0], share * vdd)
    values = {"b0o0": before, "a0o0": after, "d0o0": 1e-10, "t0o0": 2e-11}
    run = run_with_one_edge(vdd, edge)
    if passes:
        assert measure.edges_of_run(run, values, conditions, "A at point 1")[0]["output_edge"] == edge
    else:
        with pytest.raises(measure.MeasureError, match="A at point 1: "):
            measure.edges_of_run(run, values, conditions, "A at point 1")


def test_output_that_never_crosses_names_arc(conditions):
    values = {"b0o0": 0.0, "a0o0": 0.0}
    with pytest.raises(measure.MeasureError, match=r"A at point 1: A to Y combinational \(rise\): output never crosses"):
        measure.edges_of_run(run_with_one_edge(conditions.vdd), values, conditions, "A at point 1")


def test_failed_meas_names_arc(conditions):
    values = {"b0o0": 0.0, "a0o0": conditions.vdd, "t0o0": 2e-11}
    with pytest.raises(measure.MeasureError, match=r"A at point 1: A to Y combinational \(rise\): measurement failed"):
        measure.edges_of_run(run_with_one_edge(conditions.vdd), values, conditions, "A at point 1")


# Just above zero on a rising output and on an inverted falling one, then zero and below
@pytest.mark.parametrize("output_edge, transition, passes", [
    ("rise", 1e-15, True), ("fall", 1e-15, True),
    ("rise", 0.0, False), ("rise", -2e-11, False), ("fall", -2e-11, False),
])
def test_transition_not_above_zero_names_arc_and_point(conditions, output_edge, transition, passes):
    levels = {"rise": (0.0, conditions.vdd), "fall": (conditions.vdd, 0.0)}[output_edge]
    values = {"b0o0": levels[0], "a0o0": levels[1], "d0o0": 1e-10, "t0o0": transition}
    run = run_with_one_edge(conditions.vdd, "rise", output_edge)
    if passes:
        found = measure.edges_of_run(run, values, conditions, "A at point 1")
        assert found[0]["transition"] == pytest.approx(transition * conditions.derate)
    else:
        with pytest.raises(measure.MeasureError,
                           match=r"A at point 1: A to Y combinational \(rise\): transition of \S+ s is not above zero"):
            measure.edges_of_run(run, values, conditions, "A at point 1")


def test_garbled_transition_fails(conditions):
    run = run_with_one_edge(conditions.vdd, "rise", "fall")
    text = f"USHER x b0o0={conditions.vdd} a0o0=0 d0o0=1e-10 t0o0=-2e-1x1\n"
    values = measure.parse_results(text, [run])["x"]
    with pytest.raises(measure.MeasureError, match=r"A at point 1: A to Y combinational \(rise\): measurement failed"):
        measure.edges_of_run(run, values, conditions, "A at point 1")


@pytest.mark.parametrize("level, passes", [(0.89, False), (0.91, True)])
def test_leakage_rail_limit(conditions, dff, level, passes):
    states = [({"CLK": 0, "D": 0, "RESET_B": 1}, 1)]
    runs = [measure.Run("state:0", "", {}, "leakage state 0")]
    vdd = conditions.vdd
    results = {"state:0": {"current": -1e-9, "o0": level * vdd, "o1": 0.0, "c0": 0.0, "c1": 0.0, "c2": 0.0}}
    if passes:
        found = measure.leakage_values(runs, results, states, dff, conditions)
        assert found[0]["when"] == "!CLK&!D&RESET_B&Q&!Q_N"
        assert found[0]["power"] == pytest.approx(1e-9 * vdd)
    else:
        with pytest.raises(measure.MeasureError, match="state not reached, Q is at"):
            measure.leakage_values(runs, results, states, dff, conditions)


# Q low and Q_N high: each output just inside and just past 10 % of VDD from its rail
@pytest.mark.parametrize("q, q_n, passes, output", [
    (0.09, 1.0, True, None), (0.11, 1.0, False, "Q"),
    (0.0, 0.91, True, None), (0.0, 0.89, False, "Q_N"),
])
def test_leakage_rail_limit_with_q_low(conditions, dff, q, q_n, passes, output):
    states = [({"CLK": 0, "D": 1, "RESET_B": 1}, 0)]
    runs = [measure.Run("state:0", "", {}, "leakage state 0")]
    vdd = conditions.vdd
    results = {"state:0": {"current": -2e-9, "o0": q * vdd, "o1": q_n * vdd, "c0": 0.0, "c1": 0.0, "c2": 0.0}}
    if passes:
        found = measure.leakage_values(runs, results, states, dff, conditions)
        assert found[0]["when"] == "!CLK&D&RESET_B&!Q&Q_N"
        assert found[0]["power"] == pytest.approx(2e-9 * vdd)
    else:
        with pytest.raises(measure.MeasureError, match=f"state not reached, {output} is at"):
            measure.leakage_values(runs, results, states, dff, conditions)


@pytest.mark.parametrize("q_n", [0.09, 0.11])
def test_leakage_rail_limit_on_q_n_with_q_high(conditions, dff, q_n):
    states = [({"CLK": 0, "D": 0, "RESET_B": 1}, 1)]
    runs = [measure.Run("state:0", "", {}, "leakage state 0")]
    vdd = conditions.vdd
    results = {"state:0": {"current": -1e-9, "o0": vdd, "o1": q_n * vdd, "c0": 0.0, "c1": 0.0, "c2": 0.0}}
    if q_n < 0.1:
        assert measure.leakage_values(runs, results, states, dff, conditions)[0]["when"] == "!CLK&!D&RESET_B&Q&!Q_N"
    else:
        with pytest.raises(measure.MeasureError, match="state not reached, Q_N is at"):
            measure.leakage_values(runs, results, states, dff, conditions)


def test_leakage_missing_current_fails(conditions, dff):
    states = [({"CLK": 0, "D": 0, "RESET_B": 0}, 0)]
    runs = [measure.Run("state:0", "", {}, "leakage state 0")]
    with pytest.raises(measure.MeasureError, match="supply current not measured"):
        measure.leakage_values(runs, {"state:0": {}}, states, dff, conditions)


def test_parse_results_keeps_only_numbers():
    runs = [measure.Run("p:0", "", {}), measure.Run("p:1", "", {})]
    text = "USHER p:0 d0=1.5E-10 t0= a0=nan\nUSHER p:1 d0=2e-10\nUSHER p:9 d0=1\n"
    assert measure.parse_results(text, runs) == {"p:0": {"d0": 1.5e-10}, "p:1": {"d0": 2e-10}}
    with pytest.raises(measure.MeasureError, match="aborted"):
        measure.parse_results("doAnalyses: TRAN:  Timestep too small\nUSHER p:0 d0=1\n", runs)


# Methods on plain devices, in ngspice


def within(value, expected, tolerance):
    return abs(value - expected) <= tolerance


# Each method runs on a netlist that meets the hand calculation and on one just past its tolerance


@pytest.mark.slow
@pytest.mark.parametrize("netlist, sense, meets", [
    ("delay_lines.sp", 1, True), ("delay_lines_past.sp", 1, False), ("delay_lines_inverting.sp", -1, True)])
def test_delay_and_transition_on_known_ramps(tmp_path, conditions, netlist, sense, meets):
    cell = stand_in("delay_lines", ["A"], {"Y": sense})
    job = stand_in_job(tmp_path, cell, ["Y", "A", "VDD", "VSS"], netlist, conditions)
    transition = 50e-12
    sequence = measure.Sequence(conditions.vdd, {"A": 0}, 0.2e-9)
    output_edges = {"rise": "rise", "fall": "fall"} if sense > 0 else {"rise": "fall", "fall": "rise"}
    for level, edge in ((1, "rise"), (0, "fall")):
        ramp = conditions.ramp(transition, edge)
        sequence.step({"A": level}, ramp, 1e-9,
                      measured=("A", edge, {"Y": ("combinational", output_edges[edge])}, "", ()),
                      moves_output=True, marks=(ramp / 2, 0.5e-9, 1e-12))
    run = measure.timing_run("known", cell, conditions, sequence, 1e-15, measure.TIMING_STEP_S)
    text = measure.deck_text(cell, job.ports, conditions, [run], "* known ramps")
    results = measure.run_deck(job.run_dir, "known.sp", text, [run])
    edges = {edge["input_edge"]: edge for edge in measure.edges_of_run(run, results["known"], conditions, "known")}
    assert {edge: found["output_edge"] for edge, found in edges.items()} == output_edges

    # The delay lines give 100 ps after A rises and 150 ps after A falls, and copy the ramp,
    # upside down in the inverting one
    assert within(edges["rise"]["delay"], 100e-12, 0.2e-12) is meets
    assert within(edges["fall"]["delay"], 150e-12, 0.2e-12) is meets
    assert within(edges["rise"]["transition"], transition, 0.2e-12)
    assert within(edges["fall"]["transition"], transition, 0.2e-12)


@pytest.mark.slow
def test_delay_and_transition_with_derate(tmp_path, derated):
    cell = stand_in("delay_lines", ["A"], {"Y": 1})
    job = stand_in_job(tmp_path, cell, ["Y", "A", "VDD", "VSS"], "delay_lines.sp", derated)
    transition = 40e-12
    sequence = measure.Sequence(derated.vdd, {"A": 0}, 0.2e-9)
    for level, edge in ((1, "rise"), (0, "fall")):
        ramp = derated.ramp(transition, edge)
        sequence.step({"A": level}, ramp, 1e-9, measured=("A", edge, {"Y": ("combinational", edge)}, "", ()),
                      moves_output=True, marks=(ramp / 2, 0.5e-9, 1e-12))
    run = measure.timing_run("derated", cell, derated, sequence, 1e-15, measure.TIMING_STEP_S)
    text = measure.deck_text(cell, job.ports, derated, [run], "* derated ramps")
    results = measure.run_deck(job.run_dir, "derated.sp", text, [run])
    edges = {edge["output_edge"]: edge for edge in measure.edges_of_run(run, results["derated"], derated, "derated")}

    # Ramps of 100 ps rising and 200 ps falling; the delay runs from 55 % of the input to 60 %
    # of the output rising, and from 45 % to 40 % falling
    assert within(edges["rise"]["delay"], 100e-12 + 0.05 * 100e-12, 0.2e-12)
    assert within(edges["fall"]["delay"], 150e-12 + 0.05 * 200e-12, 0.2e-12)
    assert within(edges["rise"]["transition"], transition, 0.2e-12)
    assert within(edges["fall"]["transition"], transition, 0.2e-12)


@pytest.mark.slow
@pytest.mark.parametrize("netlist, meets", [("plain_cap.sp", True), ("plain_cap_past.sp", False)])
def test_capacitance_on_a_plain_capacitor(tmp_path, conditions, netlist, meets):
    cell = stand_in("plain_cap", ["A"])
    job = stand_in_job(tmp_path, cell, ["A", "VDD", "VSS"], netlist, conditions)
    run = measure.capacitance_run(job, "A")
    text = measure.deck_text(cell, job.ports, conditions, [run], "* plain capacitor")
    results = measure.run_deck(job.run_dir, "capacitance.sp", text, [run])
    found = measure.capacitance_values(run, results[run.label], conditions, "plain_cap")
    assert {row["edge"] for row in found} == {"rise", "fall"}
    for row in found:
        assert within(row["capacitance"], 2e-15, 0.01e-15) is meets

    # Written value in the library's capacitance unit: 2 fF is 0.002 pF
    measure.write_static(tmp_path / "tables", found, [{"when": "!A", "power": 1e-9}], conditions)
    pin = write.input_pin("A", {"name": "A"}, write.read_capacitance(tmp_path / "tables" / "capacitance.csv"), [0.0186, 2.5074])
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert within(float(pin.attribute(name)) * conditions.capacitance_unit, 2e-15, 0.01e-15) is meets


@pytest.mark.slow
def test_capacitance_of_each_edge(tmp_path, conditions):
    cell = stand_in("cap_and_res", ["A"])
    job = stand_in_job(tmp_path, cell, ["A", "VDD", "VSS"], "cap_and_res.sp", conditions)
    run = measure.capacitance_run(job, "A")
    text = measure.deck_text(cell, job.ports, conditions, [run], "* capacitor and resistor")
    results = measure.run_deck(job.run_dir, "capacitance.sp", text, [run])
    found = {row["edge"]: row["capacitance"] for row in measure.capacitance_values(run, results[run.label], conditions, "cap_and_res")}

    # The window of an edge is its ramp, then the ramp and the settling time again.
    # The resistor adds V/R over the time A is high: 1.5 ramps and the settling time
    # rising, half a ramp falling, where it works against the capacitor's charge.
    ramp = conditions.ramp(job.si_slew(job.slews[0]), "rise")
    rise = 2e-15 + (1.5 * ramp + measure.CAPACITANCE_SETTLE_S) / 1e6
    fall = 2e-15 - 0.5 * ramp / 1e6
    assert within(found["rise"], rise, 0.005 * rise)
    assert within(found["fall"], fall, 0.005 * fall)

    # The written pin carries each edge under its own name
    measure.write_static(tmp_path / "tables", measure.capacitance_values(run, results[run.label], conditions, "cap_and_res"),
                         [{"when": "!A", "power": 1e-9}], conditions)
    pin = write.input_pin("A", {"name": "A"}, write.read_capacitance(tmp_path / "tables" / "capacitance.csv"), [0.0186, 2.5074])
    unit = conditions.capacitance_unit
    assert within(float(pin.value("rise_capacitance")) * unit, rise, 0.005 * rise)
    assert within(float(pin.value("fall_capacitance")) * unit, fall, 0.005 * fall)
    assert within(float(pin.value("capacitance")) * unit, rise, 0.005 * rise)


@pytest.mark.slow
@pytest.mark.parametrize("netlist, meets", [("plain_res.sp", True), ("plain_res_past.sp", False)])
def test_leakage_on_plain_resistors(tmp_path, conditions, netlist, meets):
    cell = stand_in("plain_res", ["A"])
    job = stand_in_job(tmp_path, cell, ["A", "VDD", "VSS"], netlist, conditions)
    states = [({"A": 0}, 0), ({"A": 1}, 0)]
    sequence = measure.Run("sequence", "", {})
    deck, runs = measure.leakage_deck(job, states, sequence, {})
    results = measure.run_deck(job.run_dir, "leakage.sp", deck, runs)
    found = measure.leakage_values(runs, results, states, cell, conditions)

    # V^2 / 1 Gohm from the supply, and V^2 / 2 Gohm more from A when it is held high
    vdd = conditions.vdd
    supply = vdd ** 2 / 1e9
    assert within(found[0]["power"], supply, 0.005 * supply) is meets
    assert within(found[1]["power"], 1.5 * supply, 0.005 * 1.5 * supply) is meets

    # Written value in the library's leakage unit
    measure.write_static(tmp_path / "tables", [], found, conditions)
    rows = write.read_leakage(tmp_path / "tables" / "leakage.csv")
    assert rows[0][0] == "!A"
    assert within(rows[0][1] * conditions.leakage_unit, supply, 0.005 * supply) is meets


@pytest.mark.slow
def test_stuck_output_stops_the_cell(tmp_path, facts, conditions):
    logic = dict(facts["cells"]["sg13g2_dfrbp_1"]["logic"])
    cell = stimulus.FlipFlop.from_logic("stuck_dff", logic)
    job = measure.CellJob(cell, ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], conditions,
                          [0.0186, 0.0966], [0.001, 0.0234], tmp_path / "run", (CASES / "stuck_dff.sp").read_text())
    tables = tmp_path / "tables"
    with pytest.raises(measure.MeasureError, match=r"stuck_dff probe, side state 0, at input transition 0\.0186 ns, load 0\.001 pF: "
                                                   r"CLK to Q rising_edge \(rise\): output never crosses"):
        measure.measure_cell(job, kit.Kit.from_env("ihp-sg13g2").root, tables)
    assert not tables.exists()


# Picks of the largest value


def edge(related, output, timing_type, input_edge, output_edge, delay, transition, side):
    return {"slew": 0.1, "load": 0.01, "related": related, "output": output, "timing_type": timing_type,
            "input_edge": input_edge, "output_edge": output_edge, "delay": delay, "transition": transition, "side": side,
            "when": ()}


@pytest.mark.parametrize("order", [1, -1])
def test_arc_tables_take_the_largest_over_side_states(conditions, dff, order):
    # The slower state has the shorter transition: each quantity takes its own largest
    measured = [edge("RESET_B", "Q", "clear", "fall", "fall", 400e-12, 30e-12, "CLK=0 D=1"),
                edge("RESET_B", "Q", "clear", "fall", "fall", 380e-12, 45e-12, "CLK=1 D=1")][::order]
    tables = measure.arc_tables(dff, measured, conditions)
    row = tables[("RESET_B", "Q", "clear", ())][(0.1, 0.01)]
    assert row["cell_fall"] == pytest.approx(400e-12 / conditions.time_unit)
    assert row["fall_transition"] == pytest.approx(45e-12 / conditions.time_unit)
    assert row["sides"]["fall"] == "CLK=0 D=1"
    assert row["output_edges"] == {("fall", "fall")}


def scan_edges(order):
    """SET_B to Q edges of the scan flip-flop: assertion with RESET_B high and held low, and release."""
    measured = [edge("SET_B", "Q", "preset", "fall", "rise", 240e-12, 30e-12, "CLK=0 RESET_B=1"),
                edge("SET_B", "Q", "preset", "fall", "rise", 250e-12, 31e-12, "CLK=0 RESET_B=0"),
                edge("SET_B", "Q", "clear", "rise", "fall", 260e-12, 32e-12, "CLK=0 RESET_B=0")][::order]
    for item in measured:
        item["when"] = (("RESET_B", int("RESET_B=1" in item["side"])),)
    return measured


@pytest.mark.parametrize("order", [1, -1])
def test_arc_tables_keep_each_level_of_a_when_apart(conditions, scan, order):
    tables = measure.arc_tables(scan, scan_edges(order), conditions)
    assert set(tables) == {(arc[0], arc[1], arc[2], arc[4]) for arc in scan.arcs()}
    point = (0.1, 0.01)
    assert tables[("SET_B", "Q", "preset", (("RESET_B", 1),))][point]["cell_rise"] == pytest.approx(0.24)
    assert tables[("SET_B", "Q", "preset", (("RESET_B", 0),))][point]["cell_rise"] == pytest.approx(0.25)
    assert tables[("SET_B", "Q", "clear", (("RESET_B", 0),))][point]["cell_fall"] == pytest.approx(0.26)


def test_table_files_of_each_level(tmp_path, conditions, scan):
    tables = measure.arc_tables(scan, scan_edges(1), conditions)
    measure.write_tables(tmp_path, scan, tables, {})
    for name, column, value in (("SET_B-Q.preset.RESET_B=1.csv", "cell_rise", 0.24),
                                ("SET_B-Q.preset.RESET_B=0.csv", "cell_rise", 0.25),
                                ("SET_B-Q.clear.RESET_B=0.csv", "cell_fall", 0.26)):
        _, _, rows, _, _ = measure.read_table(tmp_path / name)
        assert rows[(0.1, 0.01)][column] == pytest.approx(value)


def test_arc_name_of_two_pins():
    assert measure.arc_name("SET_B", "Q", "preset", (("RESET_B", 0), ("R2", 1))) == "SET_B to Q (preset when RESET_B=0 R2=1)"
    assert measure.arc_name("RESET_B", "Q", "clear") == "RESET_B to Q (clear)"


# Side states and windows from the probe


def probe_values(run, delay_of, transition_of, vdd):
    """Levels on the expected rails, and each measured edge's delay and transition from the two functions."""
    values = {}
    for name, (kind, _, _, output, step) in run.names.items():
        if kind in ("level_before", "level_after"):
            if not step.measured:
                values[name] = 0.0
                continue
            rises = step.measured[2][output][1] == "rise"
            values[name] = vdd if rises == (kind == "level_after") else 0.0
        elif kind == "delay":
            values[name] = delay_of(step.measured, output)
        else:
            values[name] = transition_of(step.measured[0], output)
    return values


def probe_job(dff, conditions, tmp_path):
    return measure.CellJob(dff, ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], conditions,
                           [0.0186, 2.5074], [0.001, 0.3], tmp_path, "")


def fabricated_probe(job, reset_delay, clock_delay, transition):
    """Probe results whose RESET_B delay follows reset_delay(state, corner)."""
    runs = measure.probe(job)
    results = {}
    for state, corner, run in runs:
        def delay_of(measured, output):
            return reset_delay(state, corner) if measured[0] == "RESET_B" else clock_delay(corner)
        results[run.label] = probe_values(run, delay_of, lambda related, output: transition(related, corner),
                                          job.conditions.vdd)
    return runs, results


@pytest.mark.parametrize("slow", [1, 2])
def test_probe_keeps_the_slowest_side_state(tmp_path, conditions, dff, slow):
    job = probe_job(dff, conditions, tmp_path)
    states = measure.side_states(dff)["RESET_B"]
    runs, results = fabricated_probe(job, lambda state, corner: (300e-12 if state == slow else 200e-12) + 10e-12 * corner,
                                     lambda corner: 250e-12, lambda related, corner: 20e-12)
    chosen, _ = measure.probe_results(job, runs, results)
    assert chosen == {"RESET_B": [states[slow]]}


def state_probe(job, delay, transition):
    """Probe results whose RESET_B delay and transition follow delay(state, corner) and transition(state, corner)."""
    runs = measure.probe(job)
    results = {}
    for state, corner, run in runs:
        results[run.label] = probe_values(
            run, lambda measured, output: delay(state, corner) if measured[0] == "RESET_B" else 250e-12,
            lambda related, output: transition(state, corner) if related == "RESET_B" else 20e-12, job.conditions.vdd)
    return runs, results


BOUND = grids.Bound(0.05, 2e-12)


@pytest.mark.parametrize("slow, wide", [(1, 2), (2, 1)])
def test_probe_adds_the_state_of_the_largest_transition(tmp_path, conditions, dff, slow, wide):
    # One state is slowest and another has the largest transition, 1.99 ps above, within the 2 ps floor
    job = probe_job(dff, conditions, tmp_path)
    states = measure.side_states(dff)["RESET_B"]
    runs, results = state_probe(job, lambda state, corner: 300e-12 if state == slow else 200e-12,
                                lambda state, corner: 21.99e-12 if state == wide else 20e-12)
    chosen, _ = measure.probe_results(job, runs, results, BOUND)
    assert chosen == {"RESET_B": sorted([states[slow], states[wide]], key=states.index)}


def test_probe_keeps_one_state_where_the_transitions_tie(tmp_path, conditions, dff):
    # Another state's transition is larger by less than 0.2 %, so the slowest state stands for it
    job = probe_job(dff, conditions, tmp_path)
    states = measure.side_states(dff)["RESET_B"]
    runs, results = state_probe(job, lambda state, corner: 300e-12 if state == 1 else 200e-12,
                                lambda state, corner: 20.03e-12 if state == 2 else 20e-12)
    chosen, _ = measure.probe_results(job, runs, results, BOUND)
    assert chosen == {"RESET_B": [states[1]]}


@pytest.mark.parametrize("own, largest, misses", [
    (20e-12, 22.01e-12, True), (20e-12, 21.99e-12, False),
    (100e-12, 105.01e-12, True), (100e-12, 104.99e-12, False)])
def test_probe_stops_a_transition_past_the_limit_of_the_slowest_state(tmp_path, conditions, dff, own, largest, misses):
    # Past max(5 %, 2 ps) of the slowest state's own transition at one grid corner, the arc cannot be written
    job = probe_job(dff, conditions, tmp_path)
    runs, results = state_probe(job, lambda state, corner: 300e-12 if state == 3 else 200e-12,
                                lambda state, corner: largest if (state, corner) == (0, 2) else own)
    if not misses:
        measure.probe_results(job, runs, results, BOUND)
        return
    with pytest.raises(measure.MeasureError, match=r"RESET_B to Q \(clear\) fall_transition at input transition 2\.5074 ns, "
                       r"load 0\.001 pF .* split the arcs of RESET_B by the level of CLK in arcs\.toml"):
        measure.probe_results(job, runs, results, BOUND)


def test_probe_stop_gives_both_transitions(tmp_path, conditions, dff):
    job = probe_job(dff, conditions, tmp_path)
    runs, results = state_probe(job, lambda state, corner: 300e-12 if state == 3 else 200e-12,
                                lambda state, corner: 22.5e-12 if (state, corner) == (0, 2) else 20e-12)
    with pytest.raises(measure.MeasureError, match=r"is 22\.50 ps at the largest over the side states and 20\.00 ps "
                       r"in the slowest state"):
        measure.probe_results(job, runs, results, BOUND)


def test_probe_of_a_split_cell_parts_the_clock_levels(tmp_path, conditions, facts):
    # The clock-low states have transitions 30 % above the slowest, clock-high, state; split by CLK,
    # each level takes its own slowest state and nothing stops
    cell = stimulus.cell_kind("sg13g2_dfrbp_1", facts["cells"]["sg13g2_dfrbp_1"]["logic"])
    job = probe_job(cell, conditions, tmp_path)
    states = measure.side_states(cell)["RESET_B"]
    runs, results = state_probe(job, lambda state, corner: 300e-12 + states[state]["CLK"] * 50e-12 + states[state]["D"] * 1e-12,
                                lambda state, corner: 20e-12 if states[state]["CLK"] else 26e-12)
    chosen, _ = measure.probe_results(job, runs, results, BOUND)
    assert chosen == {"RESET_B": [{"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}]}

    # Within one level no split parts them
    runs, results = state_probe(job, lambda state, corner: 300e-12 + states[state]["D"] * 1e-12,
                                lambda state, corner: 26e-12 if states[state]["D"] == 0 else 20e-12)
    with pytest.raises(measure.MeasureError, match="no split of its arcs is known to part them"):
        measure.probe_results(job, runs, results, BOUND)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_state_gaps_take_the_transition_of_the_slowest_state(order):
    # The slowest state leads another by 0.03 %: its own transition is the one that signoff reads
    delays = [[300e-12, 299.9e-12], [299.9e-12, 300e-12], [200e-12, 200e-12]]
    transitions = [[20e-12, 20e-12], [21e-12, 21e-12], [22.5e-12, 22.01e-12]]
    gaps = measure.slowest_state_gaps(delays[::order], transitions[::order], BOUND)
    assert gaps == [(pytest.approx(22.5e-12), pytest.approx(20e-12), True),
                    (pytest.approx(22.01e-12), pytest.approx(21e-12), False)]


def test_slowest_state_gaps_of_equal_delays_take_the_first():
    gaps = measure.slowest_state_gaps([[300e-12], [300e-12]], [[20e-12], [23e-12]], BOUND)
    assert gaps == [(pytest.approx(23e-12), pytest.approx(20e-12), True)]


def test_probe_reads_the_arc_limit_from_the_limits_file(tmp_path, conditions, dff, monkeypatch):
    job = probe_job(dff, conditions, tmp_path)
    runs, results = state_probe(job, lambda state, corner: 300e-12 if state == 3 else 200e-12,
                                lambda state, corner: 21.99e-12 if state == 0 else 20e-12)
    assert len(measure.probe_results(job, runs, results)[0]["RESET_B"]) == 2
    monkeypatch.setattr(measure, "LIMITS_FILE", tmp_path / "missing.toml")
    with pytest.raises(grids.GridError, match="cannot read"):
        measure.probe_results(job, runs, results)


def test_probe_takes_the_arc_limit_given(tmp_path, conditions, dff, monkeypatch):
    # 1.99 ps above the slowest state's 20 ps is within the limits file's bound and past a 1 ps floor
    job = probe_job(dff, conditions, tmp_path)
    runs, results = state_probe(job, lambda state, corner: 300e-12 if state == 3 else 200e-12,
                                lambda state, corner: 21.99e-12 if state == 0 else 20e-12)
    tight = grids.Bound(0.05, 1e-12)
    with pytest.raises(measure.MeasureError, match="past the arc limit"):
        measure.probe_results(job, runs, results, tight)

    # Run the probe on the same results through probe_alone
    monkeypatch.setattr(measure, "run_deck", lambda run_dir, name, text, analyses: results)
    assert len(measure.probe_alone(job)[0]["RESET_B"]) == 2
    with pytest.raises(measure.MeasureError, match="past the arc limit"):
        measure.probe_alone(job, tight)


def test_probe_output_edge_at_some_corners_only_fails(tmp_path, conditions, dff, monkeypatch):
    # At one grid corner the reset edge of Q in state 0 is read as a rise, so its fall is missing there
    job = probe_job(dff, conditions, tmp_path)
    runs, results = state_probe(job, lambda state, corner: 300e-12, lambda state, corner: 20e-12)
    label = next(run.label for state, corner, run in runs if (state, corner) == (0, 2))
    edges_of_run = measure.edges_of_run

    def relabelled(run, values, conditions, where):
        found = edges_of_run(run, values, conditions, where)
        if run.label != label:
            return found
        return [{**edge, "output_edge": "rise"} if (edge["related"], edge["output"]) == ("RESET_B", "Q") else edge
                for edge in found]

    monkeypatch.setattr(measure, "edges_of_run", relabelled)
    with pytest.raises(measure.MeasureError, match=r"RESET_B to Q \(clear\) fall is measured in some side states or grid corners"):
        measure.probe_results(job, runs, results, BOUND)


def test_probe_keeps_a_state_for_each_corner(tmp_path, conditions, dff):
    # State 3 is slowest at the two small loads, state 0 at the two large ones
    job = probe_job(dff, conditions, tmp_path)
    states = measure.side_states(dff)["RESET_B"]
    slowest = {0: 3, 1: 0, 2: 3, 3: 0}
    runs, results = fabricated_probe(job, lambda state, corner: 300e-12 if state == slowest[corner] else 200e-12 + state * 1e-12,
                                     lambda corner: 250e-12, lambda related, corner: 20e-12)
    chosen, _ = measure.probe_results(job, runs, results)
    assert chosen == {"RESET_B": [states[0], states[3]]}


@pytest.mark.parametrize("order", [1, -1])
def test_probe_windows_follow_the_slowest_edge(tmp_path, conditions, dff, order):
    # The clock is the slower arc at some corners and the reset at others, in both orders
    job = probe_job(dff, conditions, tmp_path)
    clock = [100e-12, 400e-12, 150e-12, 600e-12][::order]
    reset = [300e-12, 200e-12, 500e-12, 250e-12][::order]
    clock_transition = [10e-12, 60e-12, 30e-12, 90e-12][::order]
    reset_transition = [40e-12, 20e-12, 70e-12, 50e-12][::order]
    runs, results = fabricated_probe(
        job, lambda state, corner: reset[corner] - state * 1e-12, lambda corner: clock[corner],
        lambda related, corner: (clock_transition if related == "CLK" else reset_transition)[corner])
    _, windows = measure.probe_results(job, runs, results)
    delays = [max(pair) for pair in zip(clock, reset)]
    transitions = [max(pair) for pair in zip(clock_transition, reset_transition)]
    assert [value for pair in windows.delays for value in pair] == pytest.approx(delays)
    assert [value for pair in windows.transitions for value in pair] == pytest.approx(transitions)
    slews, loads = job.si_slew(2.5074), job.si_load(0.3)
    assert windows.delay(slews, loads) == pytest.approx(delays[3])


def test_probe_without_results_fails(tmp_path, conditions, dff):
    job = probe_job(dff, conditions, tmp_path)
    runs, results = fabricated_probe(job, lambda state, corner: 200e-12, lambda corner: 250e-12, lambda related, corner: 20e-12)
    del results[runs[5][2].label]
    with pytest.raises(measure.MeasureError, match=r"probe, side state 1, .*: no results"):
        measure.probe_results(job, runs, results)


def test_probe_runs_name_their_point_in_the_library_units(tmp_path, conditions, dff):
    job = probe_job(dff, conditions, tmp_path)
    points = {run.where.split(" at ")[-1] for _, _, run in measure.probe(job)}
    assert points == {f"input transition {slew} ns, load {load} pF"
                      for slew in ("0.0186", "2.5074") for load in ("0.001", "0.3")}


@pytest.fixture(scope="module")
def scan():
    facts = kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", ["sg13g2_sdfbbp_1"])
    return stimulus.cell_kind("sg13g2_sdfbbp_1", facts["cells"]["sg13g2_sdfbbp_1"]["logic"])


def scan_probe(job, delay_of):
    """Probe results of the scan flip-flop whose delays follow
    delay_of(side text, related, output, timing type, corner, output edge, run number)."""
    runs = measure.probe(job)
    results = {}
    for state, corner, run in runs:
        results[run.label] = probe_values(
            run, lambda measured, output: delay_of(measured[3], measured[0], output, measured[2][output][0], corner,
                                                   measured[2][output][1], state),
            lambda related, output: 20e-12, job.conditions.vdd)
    return runs, results


def scan_job(scan, conditions, tmp_path):
    return measure.CellJob(scan, ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"], conditions,
                           [0.0186, 2.5074], [0.001, 0.3], tmp_path, "")


@pytest.mark.parametrize("released_slowest, held_slowest, release_slowest", [(5, 1, 6), (1, 6, 2)])
def test_probe_keeps_the_slowest_state_of_each_arc_of_a_pin(tmp_path, conditions, scan, released_slowest, held_slowest,
                                                            release_slowest):
    # SET_B's release is slower than its assertion, and its assertion slower with RESET_B held low, and
    # each of the three arcs has its own slowest state; a pick over the pin's edges together would keep
    # only the release's, and one over both levels of RESET_B would miss the assertion's with RESET_B high
    job = scan_job(scan, conditions, tmp_path)
    states = measure.side_states(scan)["SET_B"]
    held = [index for index, side in enumerate(states) if side["RESET_B"] == 0]
    released = [index for index, side in enumerate(states) if side["RESET_B"] == 1]
    slowest = {"released": states[released[released_slowest]], "held": states[held[held_slowest]],
               "release": states[held[release_slowest]]}

    def delay_of(side, related, output, timing_type, corner, edge, number):
        if related != "SET_B":
            return 200e-12
        if timing_type == ("clear" if output == "Q" else "preset"):
            arc, slow, fast = "release", 300e-12, 280e-12
        elif "RESET_B=0" in side:
            arc, slow, fast = "held", 260e-12, 255e-12
        else:
            arc, slow, fast = "released", 250e-12, 240e-12
        return slow if side == stimulus.side_text(slowest[arc]) else fast

    runs, results = scan_probe(job, delay_of)
    chosen, _ = measure.probe_results(job, runs, results)
    assert sorted(chosen["SET_B"], key=states.index) == sorted(slowest.values(), key=states.index)


def test_probe_arc_at_some_corners_only_fails(tmp_path, conditions, scan):
    # At one grid corner a state holding RESET_B low is given the results of a state that releases it,
    # so its release arc is missing there
    job = measure.CellJob(scan, ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"], conditions,
                          [0.0186, 2.5074], [0.001, 0.3], tmp_path, "")
    runs, results = scan_probe(job, lambda *arguments: 250e-12)
    states = measure.side_states(scan)["SET_B"]
    held = next(index for index, side in enumerate(states) if side["RESET_B"] == 0)
    released = next(index for index, side in enumerate(states) if side["RESET_B"] == 1)
    position = next(index for index, (state, corner, _) in enumerate(runs) if (state, corner) == (held, 2))
    other = next(run for state, corner, run in runs if (state, corner) == (released, 2))
    runs[position] = (held, 2, other)
    with pytest.raises(measure.MeasureError, match=r"SET_B to Q \(clear when RESET_B=0\) in side state .* at some grid corners"):
        measure.probe_results(job, runs, results)


def test_probe_finds_a_release_arc_missing_from_the_first_state(tmp_path, conditions, scan):
    # The first side state is given the results of one that releases RESET_B at every corner, so the
    # release arcs show only in later states; the slowest release state is still kept
    job = scan_job(scan, conditions, tmp_path)
    states = measure.side_states(scan)["SET_B"]
    assert states[0]["RESET_B"] == 0
    released = next(index for index, side in enumerate(states) if side["RESET_B"] == 1)
    slowest = max(index for index, side in enumerate(states) if side["RESET_B"] == 0)

    def delay_of(side, related, output, timing_type, corner, edge, number):
        if related == "SET_B" and timing_type == ("clear" if output == "Q" else "preset"):
            return 300e-12 if side == stimulus.side_text(states[slowest]) else 280e-12
        return 250e-12

    runs, results = scan_probe(job, delay_of)
    runs = [(state, corner, next(other for index, at, other in runs if (index, at) == (released, corner)))
            if state == 0 else (state, corner, run) for state, corner, run in runs]
    chosen, _ = measure.probe_results(job, runs, results)
    assert states[slowest] in chosen["SET_B"]


def test_probe_wraps_the_states_of_a_pin_with_fewer(tmp_path, conditions, scan):
    # RESET_B has 16 states and the probe runs 32; its slowest run, number 20, is its state 4 again
    job = scan_job(scan, conditions, tmp_path)
    states = measure.side_states(scan)

    def delay_of(side, related, output, timing_type, corner, edge, number):
        return 300e-12 if related == "RESET_B" and number == 20 else 250e-12

    runs, results = scan_probe(job, delay_of)
    chosen, _ = measure.probe_results(job, runs, results)
    assert len(states["RESET_B"]) == 16 and chosen["RESET_B"] == [states["RESET_B"][4]]


@pytest.mark.parametrize("order", [1, -1])
def test_probe_ranks_clock_paths_by_their_slower_edge(tmp_path, conditions, scan, order):
    # One path is slow rising and fast falling, the other even; the first is slower by its slower edge
    job = scan_job(scan, conditions, tmp_path)
    paths = measure.side_states(scan)["CLK"]
    uneven, even = [stimulus.side_text(path) for path in paths[:2]][::order]

    def delay_of(side, related, output, timing_type, corner, edge, number):
        if related != "CLK":
            return 250e-12
        if side == uneven:
            return 300e-12 if edge == "rise" else 100e-12
        return 200e-12 if side == even else 150e-12

    runs, results = scan_probe(job, delay_of)
    chosen, _ = measure.probe_results(job, runs, results)
    assert [stimulus.side_text(path) for path in chosen["CLK"]] == [uneven]


def edge_probe(job, delay_of, transition_of):
    """Probe results whose delays and transitions follow delay_of(side text, related, output edge) and
    transition_of(side text, related, output edge)."""
    runs = measure.probe(job)
    results = {}
    for _, _, run in runs:
        values = probe_values(run, lambda measured, output: delay_of(measured[3], measured[0], measured[2][output][1]),
                              lambda related, output: 0.0, job.conditions.vdd)
        for name, (kind, _, _, output, step) in run.names.items():
            if kind == "transition":
                values[name] = transition_of(step.measured[3], step.measured[0], step.measured[2][output][1])
        results[run.label] = values
    return runs, results


def test_probe_takes_each_output_edge_of_a_clock_arc(tmp_path, conditions, scan):
    # Path 0 is slowest by its rising output and path 1 by its falling one, which has the largest fall
    # transition. Path 2 has the largest rise transition, 1.9 ps above path 0's, and joins as a candidate.
    # Each output edge is judged against its own slowest path, so nothing stops
    job = scan_job(scan, conditions, tmp_path)
    paths = measure.side_states(scan)["CLK"]
    texts = [stimulus.side_text(path) for path in paths]
    delays = {(texts[0], "rise"): 300e-12, (texts[0], "fall"): 100e-12,
              (texts[1], "rise"): 200e-12, (texts[1], "fall"): 250e-12}
    transitions = {(texts[1], "fall"): 23e-12, (texts[2], "rise"): 21.9e-12}

    def delay_of(side, related, edge):
        return delays.get((side, edge), 150e-12) if related == "CLK" else 250e-12

    def transition_of(side, related, edge):
        return transitions.get((side, edge), 20e-12) if related == "CLK" else 20e-12

    runs, results = edge_probe(job, delay_of, transition_of)
    chosen, _ = measure.probe_results(job, runs, results, BOUND)
    assert chosen["CLK"] == paths[:3]


def test_split_advice_gives_both_transitions_and_the_remedy(tmp_path, conditions, scan):
    # An asynchronous pin not yet split is sent to the arcs file, and a clock path has no split to offer
    job = scan_job(scan, conditions, tmp_path)
    corner = (2.5074, 0.001)
    advice = measure.split_advice(job, "SET_B", "SET_B to Q (preset when RESET_B=1)", "rise", corner, 23e-12, 20e-12)
    assert "is 23.00 ps at the largest over the side states and 20.00 ps in the slowest state" in advice
    assert advice.endswith("split the arcs of SET_B by the level of CLK in arcs.toml")
    advice = measure.split_advice(job, "CLK", "CLK to Q (rising_edge)", "rise", corner, 23e-12, 20e-12)
    assert advice.endswith("no split of its arcs is known to part them")


# Mark sources of a deck

def marked_run(conditions, label, edges):
    """A transient of the stand-in inverter whose input makes the given number of marked edges."""
    cell = stand_in("inv", ["A"], {"Y": -1})
    sequence = stimulus.Sequence(conditions.vdd, {"A": 0}, 1e-9)
    for index in range(edges):
        sequence.step({"A": 1 - index % 2}, 1e-10, 1e-9, marks=(0.0, 1e-10, 1e-11))
    return measure.timing_run(label, cell, conditions, sequence, 1e-15, 2e-11)


@pytest.mark.parametrize("edges, sources", [(8, 8), (9, 9), (3, 8)])
def test_mark_sources_of_a_deck(conditions, edges, sources):
    # Eight sources hold up to eight marked edges; a transient with more adds sources to its deck
    cell = stand_in("inv", ["A"], {"Y": -1})
    busy = marked_run(conditions, "busy", edges)
    quiet = marked_run(conditions, "quiet", 2)
    assert busy.sources == max(edges, measure.MARK_SOURCES) and quiet.sources == measure.MARK_SOURCES
    for runs in ([busy, quiet], [quiet, busy]):
        text = measure.deck_text(cell, ["Y", "A", "VDD", "VSS"], conditions, runs, "* case")
        assert text.count("RSTEP") == sources
        # Every run sets every source, so none keeps the marks of the run before it
        for label in ("busy", "quiet"):
            block = text.split(f"* {label}\n")[1].split("destroy all")[0]
            assert sorted(int(line.split("@VSTEP")[1].split("[")[0]) for line in block.splitlines()
                          if line.startswith("alter @VSTEP")) == list(range(sources))
    # A deck within eight sources keeps each run's text as it is
    if sources == measure.MARK_SOURCES:
        text = measure.deck_text(cell, ["Y", "A", "VDD", "VSS"], conditions, [busy, quiet], "* case")
        assert busy.text in text and quiet.text in text


def test_mark_sources_of_a_long_capacitance_run(tmp_path, conditions):
    # Six states of the other inputs make twelve marked edges, so the deck needs twelve sources
    cell = stand_in("wide", ["A", "B", "C", "D"], {"Y": 1})
    job = measure.CellJob(cell, ["Y", "A", "B", "C", "D", "VDD", "VSS"], conditions, [0.0186, 2.5074], [0.001, 0.3],
                          tmp_path, "")
    states = list(measure.assignments(["B", "C", "D"]))[:6]
    run = measure.capacitance_run(job, "A", states, "capacitance:A:long")
    assert run.sources == 12
    text = measure.deck_text(cell, job.ports, conditions, [run], "* case")
    assert text.count("RSTEP") == 12


# Runs split to fit the mark sources and ngspice's alter


def test_capacitance_of_a_wide_cell_in_runs(tmp_path, conditions):
    # Six inputs: 32 states of the other five, four a run, each edge of each state once
    cell = stand_in("wide", ["A", "B", "C", "D", "E", "F"], {"Y": 1})
    job = measure.CellJob(cell, ["Y", "A", "B", "C", "D", "E", "F", "VDD", "VSS"], conditions, [0.0186, 2.5074],
                          [0.001, 0.3], tmp_path, "")
    runs = measure.capacitance_runs(job, "C")
    assert [run.label for run in runs] == [f"capacitance:C:{index}" for index in range(8)]
    seen = [(edge, tuple(sorted(state.items()))) for run in runs for _, edge, state in run.names.values()]
    assert len(seen) == len(set(seen)) == 64
    narrow = stand_in("narrow", ["A", "B", "C"], {"Y": 1})
    job.cell = narrow
    assert [run.label for run in measure.capacitance_runs(job, "A")] == ["capacitance:A"]


def test_leakage_sequence_of_many_states_in_runs(tmp_path, conditions, dff):
    job = measure.CellJob(dff, ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"], conditions, [0.0186, 2.5074],
                          [0.001, 0.3], tmp_path, "")
    states = measure.leakage_states(dff) * 5
    runs = measure.leakage_sequences(job, states)
    assert [run.label for run in runs] == ["sequence:0", "sequence:1", "sequence:2"]
    indices = sorted({index for run in runs for index, _ in run.names.values()})
    assert indices == list(range(len(states)))
    assert [run.label for run in measure.leakage_sequences(job, states[:12])] == ["sequence"]
