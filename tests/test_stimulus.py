"""Cell kinds and their stimulus against the kit's logic"""

import copy

import pytest

from usher_tables import kit, measure, stimulus

CELLS = ["sg13g2_dfrbp_1", "sg13g2_dllr_1", "sg13g2_slgcp_1", "sg13g2_inv_1"]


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
        if forced:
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
        return {output: self.state if polarity > 0 else 1 - self.state for output, polarity in self.cell.outputs.items()}


def checked_sequence(cell, conditions, sides):
    windows = measure.ProbeWindows()
    sequence = stimulus.cell_sequence(cell, conditions, 100e-12, 10e-15, 18.6e-12, sides, windows)
    model = Behaviour(cell, cell.cleared)
    measured = []
    for step in sequence.steps:
        before = model.outputs()
        model.apply(step.changes)
        after = model.outputs()
        if step.measured:
            related, input_edge, expected, side = step.measured
            assert step.changes == {related: 1 if input_edge == "rise" else 0}
            for output, (timing_type, edge) in expected.items():
                assert (before[output], after[output]) == ((0, 1) if edge == "rise" else (1, 0)), (related, output, side)
            measured.append((related, input_edge, tuple(sorted(expected.items())), side))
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
    kinds = [(related, edge) for related, edge, _, _ in measured]
    assert kinds == [("CLK", "rise"), ("CLK", "rise")] + [("RESET_B", "fall")] * 4


# Latch


def test_latch_from_the_kit(facts):
    cell = stimulus.cell_kind("sg13g2_dllr_1", logic_of(facts, "sg13g2_dllr_1"))
    assert isinstance(cell, stimulus.Latch)
    assert (cell.clock, cell.clock_edge, cell.clock_on, cell.clock_type) == ("GATE_N", "fall", 0, "falling_edge")
    assert cell.asynchronous == {"RESET_B": (0, 0)}
    assert cell.data_pins == ["D"]
    assert cell.idle == {"D": 0, "GATE_N": 1, "RESET_B": 1}
    arcs = [(related, output, timing_type) for related, output, timing_type, _ in cell.arcs()]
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
    kinds = [(related, edge) for related, edge, _, _ in measured]
    assert kinds == [("D", "rise"), ("D", "fall"), ("GATE_N", "fall"), ("GATE_N", "fall")] + [("RESET_B", "fall")] * 3
    assert [side for related, _, _, side in measured if related == "RESET_B"] == ["D=0 GATE_N=1", "D=1 GATE_N=0", "D=1 GATE_N=1"]


def test_latch_with_inverted_data(facts, conditions):
    # A data_in of !D stores 1 on a falling D, and the sense of D to Q follows
    logic = logic_of(facts, "sg13g2_dllr_1")
    logic["latch"]["data_in"] = "!D"
    cell = stimulus.cell_kind("case_latch", logic)
    measured = checked_sequence(cell, conditions, stimulus.side_states(cell))
    assert measured[0][:2] == ("D", "fall")
    assert dict(measured[0][2])["Q"] == ("combinational", "rise")


# Kinds that are not known, and garbled groups


@pytest.mark.parametrize("name, change, message", [
    ("sg13g2_dllr_1", lambda logic: logic["latch"].pop("enable"), "latch group has no enable"),
    ("sg13g2_dllr_1", lambda logic: logic["latch"].update(enable="!GATE_N &"), "enable '!GATE_N &'"),
    ("sg13g2_dllr_1", lambda logic: logic["latch"].update(enable="GATE_N ^ D"), "is not a single pin"),
    ("sg13g2_dllr_1", lambda logic: logic["latch"].update(data_in="DX"), "names DX, which are not input pins"),
    ("sg13g2_dfrbp_1", lambda logic: logic["ff"].pop("next_state"), "ff group has no next_state"),
    ("sg13g2_dfrbp_1", lambda logic: logic.update(latch={"names": ["A", "B"]}), "more than one storage group"),
    ("sg13g2_slgcp_1", lambda logic: None, "sg13g2_slgcp_1: cells with a statetable group are not characterised yet"),
    ("sg13g2_inv_1", lambda logic: None, "sg13g2_inv_1: combinational cells are not characterised yet"),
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
