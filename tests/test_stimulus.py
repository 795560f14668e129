"""Cell kinds and their stimulus against the kit's logic"""

import copy

import pytest

from usher_tables import kit, measure, stimulus

CELLS = ["sg13g2_dfrbp_1", "sg13g2_dllr_1", "sg13g2_slgcp_1", "sg13g2_inv_1", "sg13g2_sdfbbp_1"]


@pytest.fixture(scope="module")
def facts():
    return kit.kit_facts(kit.Kit.from_env("ihp-sg13g2"), "typ", CELLS)


@pytest.fixture(scope="module")
def conditions(facts):
    return measure.Conditions.from_facts(facts["header"], "mos_tt")


def logic_of(facts, name):
    return copy.deepcopy(facts["cells"][name]["logic"])


class Behaviour:
    """The stored value that the logic gives after each step of a sequence."""

    def __init__(self, cell, levels):
        self.cell = cell
        self.levels = dict(levels)
        self.state = None
        self.update(dict(levels))

    def update(self, before):
        cell = self.cell
        forced = {value for pin, (active, value) in cell.asynchronous.items() if self.levels[pin] == active}
        if isinstance(cell, stimulus.Combinational):
            self.state = 0
        elif len(forced) > 1:
            self.state = cell.both
        elif forced:
            self.state = forced.pop()
        elif isinstance(cell, stimulus.Latch):
            if self.levels[cell.clock] == cell.clock_on:
                self.state = int(cell.data.evaluate(self.levels))
        elif before[cell.clock] != cell.clock_on and self.levels[cell.clock] == cell.clock_on:
            self.state = int(cell.data.evaluate(before))

    def apply(self, changes):
        before = dict(self.levels)
        self.levels.update(changes)
        self.update(before)

    def outputs(self):
        if self.state is None:
            return None
        if isinstance(self.cell, stimulus.ClockGate):
            return {"GCLK": int(self.levels["CLK"] and self.state)}
        if isinstance(self.cell, stimulus.Combinational):
            return {output: int(function.evaluate(self.levels)) for output, function in self.cell.outputs.items()}
        return {output: self.state if polarity > 0 else 1 - self.state for output, polarity in self.cell.outputs.items()}


def checked_sequence(cell, conditions, sides):
    windows = measure.ProbeWindows()
    sequence = stimulus.cell_sequence(cell, conditions, 100e-12, 10e-15, 18.6e-12, sides, windows)
    model = Behaviour(cell, {pin: points[0][1] / conditions.vdd for pin, points in sequence.points.items()})
    measured = []
    for step in sequence.steps:
        before = model.outputs()
        model.apply(step.changes)
        after = model.outputs()
        if step.measured:
            related, input_edge, expected, side, when = step.measured
            assert step.changes == {related: 1 if input_edge == "rise" else 0}
            for output, (timing_type, edge) in expected.items():
                assert (before[output], after[output]) == ((0, 1) if edge == "rise" else (1, 0)), (related, output, side)
            measured.append((related, input_edge, tuple(sorted(expected.items())), side, when))
        elif not step.moves_output:
            assert before == after or before is None, f"an unmeasured step moves the outputs: {step.changes}"
    return measured


# Flip-flop


def test_flip_flop_sequence_follows_the_logic(facts, conditions):
    cell = stimulus.cell_kind("sg13g2_dfrbp_1", logic_of(facts, "sg13g2_dfrbp_1"))
    assert isinstance(cell, stimulus.FlipFlop)
    sides = stimulus.side_states(cell)
    assert len(sides["RESET_B"]) == 4
    measured = checked_sequence(cell, conditions, sides)
    kinds = [(related, edge) for related, edge, _, _, _ in measured]
    assert kinds == [("CLK", "rise"), ("CLK", "rise")] + [("RESET_B", "fall")] * 4


def test_reset_arcs_split_by_the_clock_level(facts, conditions):
    # The arcs file splits RESET_B of sg13g2_dfrbp_1 by CLK: one arc a level and output, and each
    # measured reset edge carries the level of its side state
    cell = stimulus.cell_kind("sg13g2_dfrbp_1", logic_of(facts, "sg13g2_dfrbp_1"))
    assert cell.clock_level == ("RESET_B",)
    resets = sorted((output, timing_type, when) for related, output, timing_type, _, when in cell.arcs()
                    if related == "RESET_B")
    assert resets == [("Q", "clear", (("CLK", 0),)), ("Q", "clear", (("CLK", 1),)),
                      ("Q_N", "preset", (("CLK", 0),)), ("Q_N", "preset", (("CLK", 1),))]
    sides = stimulus.side_states(cell)
    measured = checked_sequence(cell, conditions, sides)
    whens = [(side, when) for related, _, _, side, when in measured if related == "RESET_B"]
    assert whens == [(stimulus.side_text(side), (("CLK", side["CLK"]),)) for side in sides["RESET_B"]]


def test_unsplit_flip_flop_has_no_when(facts):
    cell = stimulus.FlipFlop.from_logic("sg13g2_dfrbp_1", logic_of(facts, "sg13g2_dfrbp_1"))
    assert cell.clock_level == ()
    assert {when for related, _, _, _, when in cell.arcs() if related == "RESET_B"} == {()}


def test_scan_flip_flop_is_not_split(facts):
    cell = stimulus.cell_kind("sg13g2_sdfbbp_1", logic_of(facts, "sg13g2_sdfbbp_1"))
    assert cell.clock_level == ()
    assert all("CLK" not in dict(when) for _, _, _, _, when in cell.arcs())


def test_clock_level_pins_from_the_arcs_file(tmp_path):
    path = tmp_path / "arcs.toml"
    path.write_text('[cell_a]\nclock_level = ["RESET_B"]\n')
    assert stimulus.clock_level_pins("cell_a", path) == ["RESET_B"]
    assert stimulus.clock_level_pins("cell_b", path) == []
    assert stimulus.clock_level_pins("sg13g2_dfrbpq_2") == ["RESET_B"]


@pytest.mark.parametrize("text, message", [
    ('[cell_a]\nclock_level = "RESET_B"\n', "a list of distinct pin names"),
    ('[cell_a]\nclock_level = ["RESET_B", "RESET_B"]\n', "a list of distinct pin names"),
    ('[cell_a]\nclock_level = [1]\n', "a list of distinct pin names"),
    ('[cell_a]\nclock_levels = ["RESET_B"]\n', "must hold clock_level alone"),
    ('cell_a = ["RESET_B"]\n', "must hold clock_level alone"),
    ('[cell_a\nclock_level = ["RESET_B"]\n', "not TOML"),
    ('[cell_a]\nclock_level = "SET_B"\n', "a list of distinct pin names"),
    ('cell_a = 1\n', "must hold clock_level alone"),
])
def test_garbled_arcs_file_fails(tmp_path, text, message):
    path = tmp_path / "arcs.toml"
    path.write_text(text)
    with pytest.raises(stimulus.MeasureError, match=message):
        stimulus.clock_level_pins("cell_a", path)


def test_clock_level_pins_of_two_pins_from_a_path_text(tmp_path):
    path = tmp_path / "arcs.toml"
    path.write_text('[cell_a]\nclock_level = ["RESET_B", "SET_B"]\n')
    assert stimulus.clock_level_pins("cell_a", str(path)) == ["RESET_B", "SET_B"]


def test_missing_arcs_file_fails(tmp_path, facts):
    with pytest.raises(stimulus.MeasureError, match="cannot read"):
        stimulus.cell_kind("sg13g2_dfrbp_1", logic_of(facts, "sg13g2_dfrbp_1"), tmp_path / "arcs.toml")


@pytest.mark.parametrize("name, pin", [("sg13g2_dfrbp_1", "D"), ("sg13g2_dfrbp_1", "CLK"), ("sg13g2_inv_1", "A"),
                                       ("sg13g2_slgcp_1", "GATE")])
def test_arcs_file_naming_no_asynchronous_pin_fails(tmp_path, facts, name, pin):
    path = tmp_path / "arcs.toml"
    path.write_text(f'[{name}]\nclock_level = ["{pin}"]\n')
    with pytest.raises(stimulus.MeasureError, match=f"{pin} of {name} is not an asynchronous pin"):
        stimulus.cell_kind(name, logic_of(facts, name), path)


def test_latch_split_keeps_the_levels_with_side_states(tmp_path, facts):
    # With GATE_N low the latch is open and only D high keeps Q at 1, so that level has one state
    path = tmp_path / "arcs.toml"
    path.write_text('[sg13g2_dllr_1]\nclock_level = ["RESET_B"]\n')
    cell = stimulus.cell_kind("sg13g2_dllr_1", logic_of(facts, "sg13g2_dllr_1"), path)
    assert cell.when_levels("RESET_B") == [{"GATE_N": 0}, {"GATE_N": 1}]
    assert [side for side in cell.side_states("RESET_B") if side["GATE_N"] == 0] == [{"D": 1, "GATE_N": 0}]
    cell.side_states = lambda pin: [{"D": 0, "GATE_N": 1}]
    assert cell.when_levels("RESET_B") == [{"GATE_N": 1}]
    assert {when for related, _, _, _, when in cell.arcs() if related == "RESET_B"} == {(("GATE_N", 1),)}


def test_split_pin_that_overrides_another_keeps_both_in_its_when(tmp_path, facts):
    # SET_B overrides RESET_B and is split by CLK as well, so its when names RESET_B and then CLK. Its
    # release with RESET_B held low has an arc in each level of CLK
    path = tmp_path / "arcs.toml"
    path.write_text('[sg13g2_sdfbbp_1]\nclock_level = ["RESET_B", "SET_B"]\n')
    cell = stimulus.cell_kind("sg13g2_sdfbbp_1", logic_of(facts, "sg13g2_sdfbbp_1"), path)
    assert cell.clock_level == ("RESET_B", "SET_B")
    sets = {(timing_type, when) for related, output, timing_type, _, when in cell.arcs() if (related, output) == ("SET_B", "Q")}
    assert sets == ({("preset", (("RESET_B", reset), ("CLK", clock))) for reset in (0, 1) for clock in (0, 1)}
                    | {("clear", (("RESET_B", 0), ("CLK", clock))) for clock in (0, 1)})


def test_scan_flip_flop_with_clear_and_set(facts, conditions):
    cell = stimulus.cell_kind("sg13g2_sdfbbp_1", logic_of(facts, "sg13g2_sdfbbp_1"))
    assert cell.asynchronous == {"RESET_B": (0, 0), "SET_B": (0, 1)}
    assert cell.both == 1
    sides = stimulus.side_states(cell)

    # SET_B wins when both are asserted, so it also moves Q with RESET_B held low; RESET_B never does with SET_B low
    assert {pin: len(states) for pin, states in sides.items()} == {"RESET_B": 16, "SET_B": 32, "CLK": 6}
    assert all("SET_B" not in side for side in sides["RESET_B"])
    assert sum(side["RESET_B"] == 0 for side in sides["SET_B"]) == 16
    assert cell.overridden("SET_B") == ["RESET_B"] and cell.overridden("RESET_B") == []
    assert {"SCE": 1, "D": 0} in sides["CLK"] and {"SCE": 0, "SCD": 1} in sides["CLK"]
    assert cell.data_with({"SCE": 1, "D": 0}, 1) == {"SCE": 1, "D": 0, "SCD": 1}

    # Both asserted: the ff group's clear_preset_var1 H gives Q high
    states = stimulus.leakage_states(cell)
    assert len(states) == 80
    assert ({"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 0}, 1) in states
    assert cell.output_levels({}, 1) == {"Q": 1, "Q_N": 0}

    # Every clock path and every side state of both asynchronous pins, against the logic
    chosen = {"CLK": [{"SCE": 0, "SCD": 1}, {"SCE": 1, "D": 0}], "RESET_B": [{"CLK": 1, "D": 0, "SCD": 0, "SCE": 1}],
              "SET_B": [{"CLK": 0, "D": 1, "RESET_B": 1, "SCD": 1, "SCE": 0},
                        {"CLK": 1, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 1}]}
    measured = checked_sequence(cell, conditions, chosen)
    assert [(related, edge, side) for related, edge, _, side, _ in measured] == [
        ("CLK", "rise", "SCE=0 SCD=1"), ("CLK", "rise", "SCE=0 SCD=1"), ("CLK", "rise", "SCE=1 D=0"),
        ("CLK", "rise", "SCE=1 D=0"), ("RESET_B", "fall", "CLK=1 D=0 SCD=0 SCE=1"),
        ("SET_B", "fall", "CLK=0 D=1 RESET_B=1 SCD=1 SCE=0"), ("SET_B", "fall", "CLK=1 D=0 RESET_B=0 SCD=0 SCE=1"),
        ("SET_B", "rise", "CLK=1 D=0 RESET_B=0 SCD=0 SCE=1")]

    # The release of SET_B with RESET_B low returns Q to the clear: SET_B to Q is a clear arc there.
    # Each SET_B edge names the level of RESET_B, and each RESET_B edge nothing
    assert dict(measured[-1][2]) == {"Q": ("clear", "fall"), "Q_N": ("preset", "rise")}
    assert [item[4] for item in measured[-3:]] == [(("RESET_B", 1),), (("RESET_B", 0),), (("RESET_B", 0),)]
    assert all(item[4] == () for item in measured[:-3])
    arcs = [(arc[1], arc[2], arc[4]) for arc in cell.arcs() if arc[0] == "SET_B"]
    assert arcs == [("Q", "preset", (("RESET_B", 0),)), ("Q", "preset", (("RESET_B", 1),)), ("Q", "clear", (("RESET_B", 0),)),
                    ("Q_N", "clear", (("RESET_B", 0),)), ("Q_N", "clear", (("RESET_B", 1),)), ("Q_N", "preset", (("RESET_B", 0),))]
    assert [arc[4] for arc in cell.arcs() if arc[0] != "SET_B"] == [()] * 4
    assert cell.implied_sense("SET_B", "Q", "clear") == "negative_unate"
    assert cell.implied_sense("SET_B", "Q_N", "preset") == "positive_unate"


@pytest.mark.parametrize("var1, var2, winner, loser", [("L", "H", "RESET_B", "SET_B"), ("H", "L", "SET_B", "RESET_B")])
def test_clear_and_preset_both_asserted_in_both_orders(facts, conditions, var1, var2, winner, loser):
    # With clear_preset_var1 L the clear wins: RESET_B moves Q with SET_B held low, and its release sets Q
    logic = logic_of(facts, "sg13g2_sdfbbp_1")
    logic["ff"]["clear_preset_var1"], logic["ff"]["clear_preset_var2"] = var1, var2
    cell = stimulus.cell_kind("case_scan", logic)
    assert cell.overridden(winner) == [loser] and cell.overridden(loser) == []
    sides = stimulus.side_states(cell)
    assert len(sides[winner]) == 32 and len(sides[loser]) == 16
    held = {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, loser: 0}
    measured = checked_sequence(cell, conditions, {winner: [held], loser: [{"CLK": 0, "D": 0, "SCD": 0, "SCE": 0}]})
    releases = [item for item in measured if item[0] == winner and item[1] == "rise"]
    assert len(releases) == 1
    forced = cell.asynchronous[winner][1]
    assert dict(releases[0][2])["Q"] == ("preset" if forced == 0 else "clear", "rise" if forced == 0 else "fall")
    assert releases[0][4] == ((loser, 0),)
    assert (winner, "Q", "preset" if forced == 0 else "clear", ((loser, 0),)) in [
        (arc[0], arc[1], arc[2], arc[4]) for arc in cell.arcs()]


@pytest.mark.parametrize("var1, var2", [(None, None), ("X", "X"), ("L", "L"), ("N", "N")])
def test_both_asserted_without_a_defined_pair_has_no_release_arc(facts, var1, var2):
    # Only H with L, or L with H, defines both outputs; otherwise each pin is measured with the other released
    logic = logic_of(facts, "sg13g2_sdfbbp_1")
    for name, value in (("clear_preset_var1", var1), ("clear_preset_var2", var2)):
        if value is None:
            logic["ff"].pop(name, None)
        else:
            logic["ff"][name] = value
    cell = stimulus.cell_kind("case_scan", logic)
    assert cell.both is None
    assert [arc[2:] for arc in cell.arcs() if arc[0] == "SET_B"] == [("preset", ("rise",), ()), ("clear", ("fall",), ())]
    assert {pin: len(states) for pin, states in stimulus.side_states(cell).items()} == {"RESET_B": 16, "SET_B": 16, "CLK": 6}


# Latch


def test_latch_from_the_kit(facts):
    cell = stimulus.cell_kind("sg13g2_dllr_1", logic_of(facts, "sg13g2_dllr_1"))
    assert isinstance(cell, stimulus.Latch)
    assert (cell.clock, cell.clock_edge, cell.clock_on, cell.clock_type) == ("GATE_N", "fall", 0, "falling_edge")
    assert cell.asynchronous == {"RESET_B": (0, 0)}
    assert cell.data_pins == ["D"]
    assert cell.idle == {"D": 0, "GATE_N": 1, "RESET_B": 1}
    arcs = [(related, output, timing_type) for related, output, timing_type, _, _ in cell.arcs()]
    assert arcs == [("D", "Q", "combinational"), ("GATE_N", "Q", "falling_edge"), ("RESET_B", "Q", "clear"),
                    ("D", "Q_N", "combinational"), ("GATE_N", "Q_N", "falling_edge"), ("RESET_B", "Q_N", "preset")]


def test_latch_side_states_keep_the_stored_one(facts):
    # Open with D low would lose the stored 1 before the reset edge
    cell = stimulus.cell_kind("sg13g2_dllr_1", logic_of(facts, "sg13g2_dllr_1"))
    assert cell.side_states("RESET_B") == [{"D": 0, "GATE_N": 1}, {"D": 1, "GATE_N": 0}, {"D": 1, "GATE_N": 1}]


def test_latch_leakage_states(facts):
    cell = stimulus.cell_kind("sg13g2_dllr_1", logic_of(facts, "sg13g2_dllr_1"))
    states = stimulus.leakage_states(cell)
    assert len(states) == 10
    assert ({"D": 1, "GATE_N": 0, "RESET_B": 1}, 1) in states
    assert ({"D": 1, "GATE_N": 0, "RESET_B": 1}, 0) not in states
    assert ({"D": 1, "GATE_N": 1, "RESET_B": 1}, 0) in states
    assert all(stored == 0 for inputs, stored in states if inputs["RESET_B"] == 0)


def test_latch_sequence_follows_the_logic(facts, conditions):
    cell = stimulus.cell_kind("sg13g2_dllr_1", logic_of(facts, "sg13g2_dllr_1"))
    sides = stimulus.side_states(cell)
    measured = checked_sequence(cell, conditions, sides)
    kinds = [(related, edge) for related, edge, _, _, _ in measured]
    assert kinds == [("D", "rise"), ("D", "fall"), ("GATE_N", "fall"), ("GATE_N", "fall")] + [("RESET_B", "fall")] * 3
    assert [side for related, _, _, side, _ in measured if related == "RESET_B"] == ["D=0 GATE_N=1", "D=1 GATE_N=0", "D=1 GATE_N=1"]


def test_latch_with_clear_and_preset_both_asserted(facts, conditions):
    # A latch given a preset SET_B that wins: with RESET_B held low the open latch with D high is a side
    # state of SET_B, because the clear holds the stored 0 that SET_B must change
    logic = logic_of(facts, "sg13g2_dllr_1")
    logic["pins"].append({"name": "SET_B", "direction": "input"})
    logic["latch"].update(preset="!SET_B", clear_preset_var1="H", clear_preset_var2="L")
    cell = stimulus.cell_kind("case_latch", logic)
    assert cell.overridden("SET_B") == ["RESET_B"]
    sides = cell.side_states("SET_B")
    assert {"D": 1, "GATE_N": 0, "RESET_B": 0} in sides
    assert {"D": 1, "GATE_N": 0, "RESET_B": 1} not in sides
    measured = checked_sequence(cell, conditions, {"SET_B": [{"D": 1, "GATE_N": 0, "RESET_B": 0}], "RESET_B": []})
    assert [(related, edge) for related, edge, _, _, _ in measured if related == "SET_B"] == [("SET_B", "fall"), ("SET_B", "rise")]


def test_latch_with_inverted_data(facts, conditions):
    # A data_in of !D stores 1 on a falling D, and the sense of D to Q follows
    logic = logic_of(facts, "sg13g2_dllr_1")
    logic["latch"]["data_in"] = "!D"
    cell = stimulus.cell_kind("case_latch", logic)
    measured = checked_sequence(cell, conditions, stimulus.side_states(cell))
    assert measured[0][:2] == ("D", "fall")
    assert dict(measured[0][2])["Q"] == ("combinational", "rise")


# Clock gate and combinational cells


def test_clock_gate_from_the_kit(facts, conditions):
    cell = stimulus.cell_kind("sg13g2_slgcp_1", logic_of(facts, "sg13g2_slgcp_1"))
    assert isinstance(cell, stimulus.ClockGate)
    assert cell.clock == "CLK" and cell.clock_on == 0
    assert [cell.data.evaluate({"GATE": gate, "SCE": scan}) for gate in (0, 1) for scan in (0, 1)] == [False, True, True, True]
    assert [arc[:3] for arc in cell.arcs()] == [("CLK", "GCLK", "combinational")]
    assert cell.implied_sense("CLK", "GCLK", "combinational") == "positive_unate"
    assert stimulus.side_states(cell) == {"CLK": [{"GATE": 0, "SCE": 1}, {"GATE": 1, "SCE": 0}, {"GATE": 1, "SCE": 1}]}

    # The clock rises and falls once in each enabling state
    measured = checked_sequence(cell, conditions, stimulus.side_states(cell))
    assert [(related, edge, side) for related, edge, _, side, _ in measured] == [
        ("CLK", "rise", "GATE=0 SCE=1"), ("CLK", "fall", "GATE=0 SCE=1"), ("CLK", "rise", "GATE=1 SCE=0"),
        ("CLK", "fall", "GATE=1 SCE=0"), ("CLK", "rise", "GATE=1 SCE=1"), ("CLK", "fall", "GATE=1 SCE=1")]

    # Leakage: the enable passes while the clock is low, and is held either way while it is high
    states = stimulus.leakage_states(cell)
    assert len(states) == 12
    assert ({"CLK": 0, "GATE": 1, "SCE": 0}, 1) in states and ({"CLK": 0, "GATE": 1, "SCE": 0}, 0) not in states
    assert cell.output_levels({"CLK": 1, "GATE": 0, "SCE": 0}, 1) == {"GCLK": 1}
    assert cell.output_levels({"CLK": 0, "GATE": 1, "SCE": 0}, 1) == {"GCLK": 0}


def test_inverter_from_the_kit(facts, conditions):
    cell = stimulus.cell_kind("sg13g2_inv_1", logic_of(facts, "sg13g2_inv_1"))
    assert isinstance(cell, stimulus.Combinational)
    assert [arc[:3] for arc in cell.arcs()] == [("A", "Y", "combinational")]
    assert cell.implied_sense("A", "Y", "combinational") == "negative_unate"
    assert stimulus.leakage_states(cell) == [({"A": 0}, None), ({"A": 1}, None)]
    measured = checked_sequence(cell, conditions, stimulus.side_states(cell))
    assert [(related, edge, dict(expected)["Y"][1]) for related, edge, expected, _, _ in measured] == [
        ("A", "rise", "fall"), ("A", "fall", "rise")]


def test_combinational_side_states():
    # Each input of a two-input and gate moves the output only with the other one high
    logic = {"pins": [{"name": "Y", "direction": "output", "function": "A&B"},
                      {"name": "A", "direction": "input"}, {"name": "B", "direction": "input"}]}
    cell = stimulus.cell_kind("case_and2", logic)
    assert stimulus.side_states(cell) == {"A": [{"B": 1}], "B": [{"A": 1}]}
    assert cell.implied_sense("B", "Y", "combinational") == "positive_unate"
    logic["pins"][0]["function"] = "A^B"
    assert stimulus.cell_kind("case_xor2", logic).implied_sense("A", "Y", "combinational") == "non_unate"


# Kinds that are not known, and garbled groups


@pytest.mark.parametrize("name, change, message", [
    ("sg13g2_dllr_1", lambda logic: logic["latch"].pop("enable"), "latch group has no enable"),
    ("sg13g2_dllr_1", lambda logic: logic["latch"].update(enable="!GATE_N &"), "enable '!GATE_N &'"),
    ("sg13g2_dllr_1", lambda logic: logic["latch"].update(enable="GATE_N ^ D"), "is not a single pin"),
    ("sg13g2_dllr_1", lambda logic: logic["latch"].update(data_in="DX"), "names DX, which are not input pins"),
    ("sg13g2_dfrbp_1", lambda logic: logic["ff"].pop("next_state"), "ff group has no next_state"),
    ("sg13g2_sdfbbp_1", lambda logic: logic["ff"].update(clear_preset_var1="Q"), "clear_preset_var1 is 'Q', not one of"),
    ("sg13g2_dfrbp_1", lambda logic: logic.update(latch={"names": ["A", "B"]}), "more than one storage group"),
    ("sg13g2_slgcp_1", lambda logic: logic.update(clock_gating_integrated_cell=None),
     "sg13g2_slgcp_1: cells with a statetable group other than clock gates are not characterised yet"),
    ("sg13g2_slgcp_1", lambda logic: logic["statetable"]["table"][0]["inputs"].pop(),
     "statetable row L L : - : L does not match 3 inputs"),
    ("sg13g2_slgcp_1", lambda logic: logic["statetable"]["table"].pop(1), "covers 3 of 4 input states"),
    ("sg13g2_slgcp_1", lambda logic: logic["statetable"]["table"][4].update(next=["H"]),
     "changes its node while CLK is high"),
    ("sg13g2_slgcp_1", lambda logic: logic["pins"][1].update(state_function="CLK + int_GATE"),
     "is not CLK and int_GATE"),
    ("sg13g2_inv_1", lambda logic: logic["pins"][0].update(function="!B"), "names B, which are not input pins"),
    ("sg13g2_inv_1", lambda logic: logic["pins"][0].update(function="!A &"), "function '!A &'"),
])
def test_unknown_or_garbled_kind_fails(facts, name, change, message):
    logic = logic_of(facts, name)
    change(logic)
    with pytest.raises(stimulus.MeasureError, match=message.replace("(", r"\(").replace("^", r"\^")):
        stimulus.cell_kind(name, logic)


def test_behaviour_model_sees_a_wrong_expected_edge(facts, conditions):
    # The check itself: a sequence whose expected edge is flipped must fail
    cell = stimulus.cell_kind("sg13g2_dllr_1", logic_of(facts, "sg13g2_dllr_1"))
    original = cell.output_edges
    cell.output_edges = lambda timing_type, state: original(timing_type, 1 - state)
    with pytest.raises(AssertionError):
        checked_sequence(cell, conditions, stimulus.side_states(cell))


def test_clear_and_preset_together_follow_the_group(facts):
    # L and H give Q low while both are asserted; two equal values define no complementary state
    logic = logic_of(facts, "sg13g2_sdfbbp_1")
    logic["ff"].update(clear_preset_var1="L", clear_preset_var2="H")
    assert stimulus.cell_kind("sg13g2_sdfbbp_1", logic).both == 0
    logic["ff"].update(clear_preset_var1="L", clear_preset_var2="L")
    cell = stimulus.cell_kind("sg13g2_sdfbbp_1", logic)
    assert cell.both is None and len(stimulus.leakage_states(cell)) == 64


# Input waveforms and fine time marks


@pytest.mark.parametrize("points, passes", [(stimulus.PWL_POINTS, True), (stimulus.PWL_POINTS + 1, False)])
def test_pwl_point_limit(points, passes):
    sequence = stimulus.Sequence(1.2, {"A": 0}, 1e-9)
    sequence.points["A"] = [(index * 1e-10, index % 2 * 1.2) for index in range(points)]
    if passes:
        words = sequence.pwl("A").split()
        assert len(words) == 2 * points and float(words[-2]) == pytest.approx((points - 1) * 1e-10)
    else:
        with pytest.raises(stimulus.MeasureError, match=f"input A has {points} points, more than ngspice's alter takes"):
            sequence.pwl("A")


def edge_marks(offset, length, spacing):
    """Start of a single marked edge, and the times of its mark source after the one at zero."""
    sequence = stimulus.Sequence(1.2, {"A": 0}, 1e-9)
    step = sequence.step({"A": 1}, 1e-10, 1e-9, marks=(offset, length, spacing))
    words = sequence.marks()[0].split()
    assert float(words[0]) == 0 and all(float(level) == 0 for level in words[1::2])
    return step.start, [float(time) for time in words[2::2]]


# Whole spacings below the cap of marks, at it, just past it and well past it. Times are written
# to seven digits, so each is read back within 1 fs
@pytest.mark.parametrize("length, spacing, count", [
    (200e-12, 1e-12, 201),
    (400e-12, 1e-12, stimulus.MARK_POINTS + 1),
    (400e-12, 0.99e-12, stimulus.MARK_POINTS + 1),
    (600e-12, 1e-12, stimulus.MARK_POINTS + 1),
    (396e-12, 0.5e-12, stimulus.MARK_POINTS + 1),
])
def test_marks_end_at_offset_plus_length(length, spacing, count):
    offset = 50e-12
    start, times = edge_marks(offset, length, spacing)
    print(f"{length * 1e12:g} ps at {spacing * 1e12:g} ps: {len(times)} marks")
    assert times[0] == pytest.approx(start + offset, abs=1e-15)
    assert times[-1] == pytest.approx(start + offset + length, abs=1e-15)
    assert len(times) == count
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert max(steps) - min(steps) < 2e-15


def test_marks_of_a_span_of_no_whole_spacing():
    # 500 ps at 3 ps: no mark past the end, and the last one within a spacing of it
    offset, length, spacing = 50e-12, 500e-12, 3e-12
    start, times = edge_marks(offset, length, spacing)
    assert times[0] == pytest.approx(start + offset, abs=1e-15)
    assert start + offset + length - spacing < times[-1] <= start + offset + length
