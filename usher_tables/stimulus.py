"""Cell kinds and their stimulus"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from .files import read_toml
from .logic import Expression, LogicError, assignments

QUIET_S = 0.5e-9
ARCS_FILE = Path(__file__).with_name("arcs.toml")
STATE_VALUES = ("L", "H", "N", "T", "X")

# ngspice's alter takes fewer than 1000 values, so a PWL holds 400 points at most
MARK_POINTS = 400
PWL_POINTS = 400


class MeasureError(RuntimeError):
    pass


# Input waveforms


@dataclass
class Step:
    start: float
    ramp: float
    end: float
    changes: dict
    measured: tuple = None  # (related pin, input edge, {output: (timing type, edge)}, side state, when)
    moves_output: bool = False
    marks: tuple = None  # (start after the step's start, length, spacing) of the finely stepped span


@dataclass
class Sequence:
    vdd: float
    levels: dict
    time: float
    steps: list = field(default_factory=list)
    points: dict = field(default_factory=dict)

    def __post_init__(self):
        self.points = {pin: [(0.0, level * self.vdd)] for pin, level in self.levels.items()}

    def step(self, changes, ramp, settle, measured=None, moves_output=False, marks=None):
        changes = {pin: value for pin, value in changes.items() if self.levels[pin] != value}
        start = self.time
        for pin, value in changes.items():
            self.points[pin].append((start, self.levels[pin] * self.vdd))
            self.points[pin].append((start + ramp, value * self.vdd))
            self.levels[pin] = value
        step = Step(start, ramp, start + ramp + settle, changes, measured, moves_output, marks)
        self.steps.append(step)
        self.time = step.end
        return step

    def pwl(self, pin):
        if len(self.points[pin]) > PWL_POINTS:
            raise MeasureError(f"input {pin} has {len(self.points[pin])} points, more than ngspice's alter takes")
        return " ".join(f"{time:.6e} {value:.6g}" for time, value in self.points[pin])

    def marks(self):
        """Time points every spacing across each measured output edge, one flat PWL an edge."""
        pwls = []
        for step in self.steps:
            if not step.marks:
                continue
            offset, length, spacing = step.marks
            spacing = max(spacing, length / MARK_POINTS)

            # Count whole spacings with some slack, because a length over its capped spacing can come to 399.999...
            count = math.floor(length / spacing + 1e-9)
            times = [step.start + offset + index * spacing for index in range(count + 1)]
            pwls.append(" ".join(f"{time:.6e} 0" for time in [0.0, *times]))
        return pwls


# Storing cells


def _expression(name, group, attribute):
    text = group.get(attribute)
    if not text:
        raise MeasureError(f"{name}: {group.get('kind', 'storage')} group has no {attribute}")
    try:
        return Expression(text)
    except LogicError as error:
        raise MeasureError(f"{name}: {attribute} {text!r}: {error}") from None


@dataclass
class Storage:
    """A cell built around one ff or latch group.

    The clock is the ff's clocked_on pin or the latch's enable pin, and its
    edge is the one that stores (ff) or opens the latch (latch)."""

    name: str
    inputs: list
    outputs: dict  # pin -> +1 (follows the state) or -1 (inverts it)
    clock: str
    clock_edge: str
    data: Expression
    asynchronous: dict  # pin -> (active level, state value it forces)
    clock_level: tuple = ()  # asynchronous pins whose arcs also carry the clock's level in their when

    group = None
    clock_attribute = None
    data_attribute = None
    both = None  # state value while clear and preset are both asserted, where the group defines one

    @classmethod
    def from_logic(cls, name, logic):
        group = logic.get(cls.group)
        if not group:
            raise MeasureError(f"{name}: no {cls.group} group")
        group = {"kind": cls.group, **group}
        state, inverted = group["names"]
        pins = logic["pins"]
        inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
        outputs = {}
        for pin in pins:
            if pin["direction"] != "output":
                continue
            function = (pin.get("function") or "").strip()
            if function == state:
                outputs[pin["name"]] = 1
            elif function == inverted:
                outputs[pin["name"]] = -1
            else:
                raise MeasureError(f"{name}: output {pin['name']} has function {function!r}, not {state} or {inverted}")

        # clock or enable pin and its active edge
        clocked_on = _expression(name, group, cls.clock_attribute)
        clock_pins = clocked_on.variables()
        if len(clock_pins) != 1:
            raise MeasureError(f"{name}: {cls.clock_attribute} {group[cls.clock_attribute]!r} is not a single pin")
        clock = clock_pins[0]
        clock_edge = {"positive": "rise", "negative": "fall"}.get(clocked_on.unateness(clock))
        if clock_edge is None:
            raise MeasureError(f"{name}: {cls.clock_attribute} {group[cls.clock_attribute]!r} has no single active edge")
        data = _expression(name, group, cls.data_attribute)

        # asynchronous clear and preset
        asynchronous = {}
        for kind, forced in (("clear", 0), ("preset", 1)):
            if not group.get(kind):
                continue
            expression = _expression(name, group, kind)
            for pin in expression.variables():
                active = {"positive": 1, "negative": 0}.get(expression.unateness(pin))
                if active is None:
                    raise MeasureError(f"{name}: {kind} {group[kind]!r} is not unate in {pin}")
                asynchronous[pin] = (active, forced)
        unknown = [pin for pin in [clock, *data.variables(), *asynchronous] if pin not in inputs]
        if unknown:
            raise MeasureError(f"{name}: {cls.group} group names {', '.join(unknown)}, which are not input pins")
        storage = cls(name, inputs, outputs, clock, clock_edge, data, asynchronous)
        both = (group.get("clear_preset_var1"), group.get("clear_preset_var2"))
        for attribute, value in zip(("clear_preset_var1", "clear_preset_var2"), both):
            if value is not None and value not in STATE_VALUES:
                raise MeasureError(f"{name}: {attribute} is {value!r}, not one of {', '.join(STATE_VALUES)}")
        storage.both = {("H", "L"): 1, ("L", "H"): 0}.get(both)
        return storage

    @property
    def data_pins(self):
        return [pin for pin in self.data.variables() if pin in self.inputs]

    @property
    def clock_on(self):
        return 1 if self.clock_edge == "rise" else 0

    @property
    def clock_type(self):
        return f"{'rising' if self.clock_edge == 'rise' else 'falling'}_edge"

    @property
    def idle(self):
        """Inputs that leave the state alone: clock inactive, asynchronous pins released, data low."""
        levels = {pin: 0 for pin in self.inputs}
        levels[self.clock] = 1 - self.clock_on
        for pin, (active, _) in self.asynchronous.items():
            levels[pin] = 1 - active
        return levels

    @property
    def cleared(self):
        """Idle inputs with the first clear asserted, so the state starts known."""
        levels = self.idle
        for pin, (active, forced) in self.asynchronous.items():
            if forced == 0:
                levels[pin] = active
                break
        return levels

    def data_for(self, value):
        """First data assignment whose next state is the value."""
        return self.data_with({}, value)

    def overridden(self, pin):
        """Asynchronous pins that may stay asserted while this one moves the state: those whose
        forced value the group's clear_preset_var gives way to when both are asserted."""
        if self.both is None or pin not in self.asynchronous or self.asynchronous[pin][1] != self.both:
            return []
        return [other for other, (_, forced) in self.asynchronous.items() if forced != self.both]

    def side_pins(self, pin):
        """Inputs free to take either level while an asynchronous pin is measured."""
        return [other for other in self.inputs
                if other != pin and (other not in self.asynchronous or other in self.overridden(pin))]

    def asserted_with(self, pin, side):
        """The overridden pins that the side state holds asserted: the state returns to their value
        when the pin is released."""
        return [other for other in self.overridden(pin) if side.get(other) == self.asynchronous[other][0]]

    def when_pins(self, pin):
        """Pins whose levels make the when of an asynchronous pin's arcs: those it overrides, and the
        clock where the pin is split by its level."""
        return self.overridden(pin) + ([self.clock] if pin in self.clock_level else [])

    def condition(self, pin, side):
        """The when of an asynchronous pin's arcs in a side state, as (pin, level) pairs, empty where
        it has none."""
        return tuple((other, side[other]) for other in self.when_pins(pin))

    def when_levels(self, pin):
        """Levels of the when pins that some side state of the pin holds, one arc each."""
        states = self.side_states(pin)
        return [levels for levels in assignments(self.when_pins(pin))
                if any(all(side[other] == level for other, level in levels.items()) for side in states)]

    writes_combinational = True

    @property
    def side_state_pins(self):
        return list(self.asynchronous) + ([self.clock] if len(self.clock_sides()) > 1 else [])

    def clock_sides(self):
        """Levels of all data pins but one, at which that one decides the stored value: one a data path."""
        sides = []
        for pin in self.data_pins:
            others = [other for other in self.data_pins if other != pin]
            for side in assignments(others):
                levels = {**self.idle, **side}
                if self.data.evaluate({**levels, pin: 0}) != self.data.evaluate({**levels, pin: 1}):
                    sides.append(side)
        return sides

    def data_with(self, side, value):
        """Data levels that store the value with the side's pins held."""
        free = [pin for pin in self.data_pins if pin not in side]
        for values in assignments(free):
            if self.data.evaluate({**self.idle, **side, **values}) == bool(value):
                return {**side, **values}
        held = f" with {side_text(side)}" if side else ""
        raise MeasureError(f"{self.name}: no data input stores {value}{held}")

    def transparent(self, inputs):
        return False

    def side_states(self, pin):
        """Data paths of the clock, or side states of an asynchronous pin that keep the stored value
        opposite to the one it forces."""
        if pin == self.clock:
            return self.clock_sides()
        _, forced = self.asynchronous[pin]
        states = []
        for side in assignments(self.side_pins(pin)):
            levels = {**self.idle, **side}
            if not self.asserted_with(pin, side) and self.transparent(levels) and self.data.evaluate(levels) == bool(forced):
                continue
            states.append(side)
        return states

    def stored_values(self, inputs):
        """State values that the inputs allow: forced by an asynchronous pin, followed through an open latch, or either."""
        forced = {value for pin, (active, value) in self.asynchronous.items() if inputs[pin] == active}
        if len(forced) > 1:
            return () if self.both is None else (self.both,)
        if forced:
            return tuple(forced)
        if self.transparent(inputs):
            return (int(self.data.evaluate(inputs)),)
        return (0, 1)

    def output_levels(self, inputs, stored):
        return {output: stored if polarity > 0 else 1 - stored for output, polarity in self.outputs.items()}

    def set_state(self, sequence, inputs, stored, fast_ramp, quiet, settle):
        """Steps that store a value and then hold the inputs of a leakage state; the last step."""
        sequence.step(self.idle, fast_ramp, quiet)
        sequence.step(self.data_for(stored), fast_ramp, quiet)
        sequence.step({self.clock: self.clock_on}, fast_ramp, quiet)
        sequence.step({self.clock: inputs[self.clock]}, fast_ramp, quiet)
        return sequence.step({name: level for name, level in inputs.items() if name != self.clock}, fast_ramp, settle)

    def implied_sense(self, related, output, timing_type):
        """timing_sense that the logic implies for one arc."""
        if timing_type.endswith("_edge"):
            return "non_unate"
        if timing_type == "combinational":
            unate = self.data.unateness(related)
            if unate not in ("positive", "negative"):
                raise MeasureError(f"{self.name}: the data function is {unate} unate in {related}")
            follows = (unate == "positive") == (self.outputs[output] > 0)
            return "positive_unate" if follows else "negative_unate"
        if related not in self.asynchronous:
            raise MeasureError(f"{self.name}: {related} is not an asynchronous pin of the {self.group} group")
        active, forced = self.asynchronous[related]
        value = forced if self.outputs[output] > 0 else 1 - forced
        return "positive_unate" if active == value else "negative_unate"

    def output_edges(self, timing_type, state):
        """Edge of each output when the state becomes the value."""
        return {output: (timing_type, "rise" if (state if polarity > 0 else 1 - state) else "fall")
                for output, polarity in self.outputs.items()}

    def arcs(self):
        """Arcs of every output: (related pin, output, timing type, output edges, when).

        A pin that overrides others while both are asserted has an arc in each level of those pins,
        and its release while one of them is asserted is an arc of its own."""
        arcs = []
        for output, polarity in self.outputs.items():
            arcs += self.data_arcs(output)
            arcs.append((self.clock, output, self.clock_type, ("rise", "fall"), ()))
            for pin, (_, forced) in self.asynchronous.items():
                value = forced if polarity > 0 else 1 - forced
                timing_type = "preset" if value else "clear"
                levels_of_arcs = self.when_levels(pin)
                for levels in levels_of_arcs:
                    arcs.append((pin, output, timing_type, ("rise" if value else "fall",), self.condition(pin, levels)))
                for levels in levels_of_arcs:
                    if self.asserted_with(pin, levels):
                        arcs.append((pin, output, "clear" if value else "preset", ("fall" if value else "rise",),
                                     self.condition(pin, levels)))
        return arcs

    def data_arcs(self, output):
        return []

    def sequence(self, conditions, slew, load, fast, sides, windows):
        """Every edge of every output in one transient."""
        sequence = Sequence(conditions.vdd, self.cleared, QUIET_S)
        fast_ramp = conditions.ramp(fast, "rise")
        quiet = fast_ramp + QUIET_S
        output_settle = windows.settle(fast, load)
        marks = windows.marks(slew, load)
        clock_on = self.clock_on

        def measured_step(changes, edge, measured):
            ramp = conditions.ramp(slew, edge)
            sequence.step(changes, ramp, ramp + windows.settle(slew, load), measured=measured, moves_output=True,
                          marks=(ramp / 2, *marks))

        def clock_pulse():
            sequence.step({self.clock: clock_on}, fast_ramp, output_settle, moves_output=True)
            sequence.step({self.clock: 1 - clock_on}, fast_ramp, quiet)

        # Clear, then store the value opposite to the first measured edge
        sequence.step(self.idle, fast_ramp, output_settle)
        sequence.step(self.data_for(0), fast_ramp, quiet)
        clock_pulse()

        # Data edges through an open latch
        self.data_edges(sequence, measured_step, fast_ramp, quiet)

        # Clock edges in each data path: the state rises, then falls
        for side in sides.get(self.clock, [{}]):
            for state in (1, 0):
                sequence.step(self.data_with(side, state), fast_ramp, quiet)
                measured_step({self.clock: clock_on}, self.clock_edge,
                              (self.clock, self.clock_edge, self.output_edges(self.clock_type, state), side_text(side), ()))
                sequence.step({self.clock: 1 - clock_on}, fast_ramp, quiet)

        # Asynchronous edges, each from the opposite stored value, once in every candidate side state.
        # Where the side state holds an overridden pin asserted, the release is measured too:
        # the state returns to that pin's value.
        for pin, (active, forced) in self.asynchronous.items():
            input_edge = "rise" if active else "fall"
            release_edge = "fall" if active else "rise"
            expected = {output: ("preset" if edge == "rise" else "clear", edge)
                        for output, (_, edge) in self.output_edges("", forced).items()}
            released = {output: ("preset" if edge == "rise" else "clear", edge)
                        for output, (_, edge) in self.output_edges("", 1 - forced).items()}
            for side in sides.get(pin, [{}]):
                sequence.step(self.data_for(1 - forced), fast_ramp, quiet)
                clock_pulse()
                if side.get(self.clock) == clock_on:
                    sequence.step({self.clock: clock_on}, fast_ramp, quiet)
                sequence.step({name: level for name, level in side.items() if name != self.clock}, fast_ramp, quiet)
                when = self.condition(pin, side)
                measured_step({pin: active}, input_edge, (pin, input_edge, expected, side_text(side), when))
                if self.asserted_with(pin, side):
                    measured_step({pin: 1 - active}, release_edge, (pin, release_edge, released, side_text(side), when))
                else:
                    sequence.step({pin: 1 - active}, fast_ramp, output_settle, moves_output=True)

                # Close an open latch before its data moves, so the two never race
                if self.transparent({**self.idle, **side}):
                    sequence.step({self.clock: 1 - clock_on}, fast_ramp, quiet)
                sequence.step(self.idle, fast_ramp, quiet)
        return sequence

    def data_edges(self, sequence, measured_step, fast_ramp, quiet):
        pass


class FlipFlop(Storage):
    group = "ff"
    clock_attribute = "clocked_on"
    data_attribute = "next_state"


class Latch(Storage):
    """A latch: its data reaches the outputs while the enable is active."""

    group = "latch"
    clock_attribute = "enable"
    data_attribute = "data_in"

    def transparent(self, inputs):
        return inputs[self.clock] == self.clock_on

    def data_arcs(self, output):
        return [(pin, output, "combinational", ("rise", "fall"), ()) for pin in self.data_pins]

    def data_edges(self, sequence, measured_step, fast_ramp, quiet):
        """Each data pin rises and falls while the latch is open, the other data pins holding."""
        sequence.step({self.clock: self.clock_on}, fast_ramp, quiet)
        for pin in self.data_pins:
            for state in (1, 0):
                levels = self.data_for(state)
                if any(levels[other] != sequence.levels[other] for other in levels if other != pin):
                    raise MeasureError(f"{self.name}: data input {pin} alone cannot store {state}")
                edge = "rise" if levels[pin] else "fall"
                measured_step({pin: levels[pin]}, edge, (pin, edge, self.output_edges("combinational", state), "", ()))
        sequence.step({self.clock: 1 - self.clock_on}, fast_ramp, quiet)


def statetable_function(name, table, pin):
    """Sum of products of the rows that set the internal node high while the pin is low.

    The rows with the pin high must hold the node (N), so the node is a latch
    that is open while the pin is low."""
    inputs = table["inputs"]
    if len(table.get("internal") or []) != 1:
        raise MeasureError(f"{name}: statetable must have one internal node")
    position = inputs.index(pin)
    products, covered = [], set()
    for row in table["table"]:
        levels, following = row["inputs"], row["next"]
        if len(levels) != len(inputs) or len(following) != 1:
            raise MeasureError(f"{name}: statetable row {' '.join(levels)} : {' '.join(row['current'])} : "
                               f"{' '.join(following)} does not match {len(inputs)} inputs and one internal node")
        if any(level not in ("L", "H", "-") for level in levels) or following[0] not in ("L", "H", "N"):
            raise MeasureError(f"{name}: statetable row {' '.join(levels)} : {following[0]} is not read")
        if levels[position] == "H":
            if following[0] != "N":
                raise MeasureError(f"{name}: statetable changes its node while {pin} is high")
            continue
        if levels[position] != "L":
            raise MeasureError(f"{name}: statetable row {' '.join(levels)} leaves {pin} open")
        others = [(inputs[index], level) for index, level in enumerate(levels) if index != position]
        for values in assignments([other for other, level in others if level == "-"]):
            key = tuple(values.get(other, 1 if level == "H" else 0) for other, level in others)
            if key in covered:
                raise MeasureError(f"{name}: statetable gives the state {key} twice")
            covered.add(key)
        if following[0] == "H":
            terms = [other if level == "H" else f"!{other}" for other, level in others if level != "-"]
            products.append("(" + "&".join(terms) + ")" if terms else "1")
        elif following[0] != "L":
            raise MeasureError(f"{name}: statetable holds its node while {pin} is low")
    if len(covered) != 2 ** (len(inputs) - 1):
        raise MeasureError(f"{name}: statetable covers {len(covered)} of {2 ** (len(inputs) - 1)} input states "
                           f"while {pin} is low")
    return Expression(" | ".join(products) if products else "0")


class ClockGate(Latch):
    """An integrated clock gate: a latch open while the clock is low, and the clock anded with it."""

    group = "statetable"

    @classmethod
    def from_logic(cls, name, logic):
        table = logic.get("statetable")
        if not table:
            raise MeasureError(f"{name}: no statetable group")
        pins = logic["pins"]
        inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
        clocks = [pin["name"] for pin in pins if pin.get("clock_gate_clock_pin")]
        gated = [pin for pin in pins if pin.get("clock_gate_out_pin")]
        if len(clocks) != 1 or len(gated) != 1:
            raise MeasureError(f"{name}: a clock gate needs one clock_gate_clock_pin and one clock_gate_out_pin")
        clock = clocks[0]
        if sorted(table["inputs"]) != sorted(inputs):
            raise MeasureError(f"{name}: statetable inputs {' '.join(table['inputs'])} are not the input pins")
        data = statetable_function(name, table, clock)
        output = gated[0]
        function = _expression(name, output, "state_function")
        node = table["internal"][0]
        anded = all(function.evaluate({clock: high, node: stored}) == bool(high and stored)
                    for high in (0, 1) for stored in (0, 1))
        if sorted(function.variables()) != sorted([clock, node]) or not anded:
            raise MeasureError(f"{name}: {output['name']} state_function {output['state_function']!r} "
                               f"is not {clock} and {node}")
        gate = cls(name, inputs, {output["name"]: 1}, clock, "fall", data, {})
        gate.function, gate.node = function, node
        return gate

    writes_combinational = False

    @property
    def clock_type(self):
        return "combinational"

    @property
    def side_state_pins(self):
        return [self.clock]

    def output_levels(self, inputs, stored):
        return {output: int(self.function.evaluate({**inputs, self.node: stored})) for output in self.outputs}

    def arcs(self):
        return [(self.clock, output, "combinational", ("rise", "fall"), ()) for output in self.outputs]

    def implied_sense(self, related, output, timing_type):
        if related != self.clock or timing_type != "combinational":
            raise MeasureError(f"{self.name}: {related} to {output} ({timing_type}) is not an arc of the clock gate")
        return "positive_unate"

    def side_states(self, pin):
        """Enable pin levels that let the clock through."""
        return [side for side in assignments(self.data_pins) if self.data.evaluate({**self.idle, **side})]

    def sequence(self, conditions, slew, load, fast, sides, windows):
        """The clock rises and falls once in every enabling side state, which is set while the clock is low."""
        sequence = Sequence(conditions.vdd, {**self.idle, self.clock: 0}, QUIET_S)
        fast_ramp = conditions.ramp(fast, "rise")
        quiet = fast_ramp + QUIET_S
        marks = windows.marks(slew, load)
        for side in sides.get(self.clock, [{}]):
            sequence.step(side, fast_ramp, quiet)
            for level, edge in ((1, "rise"), (0, "fall")):
                ramp = conditions.ramp(slew, edge)
                expected = {output: ("combinational", edge) for output in self.outputs}
                sequence.step({self.clock: level}, ramp, ramp + windows.settle(slew, load), moves_output=True,
                              measured=(self.clock, edge, expected, side_text(side), ()), marks=(ramp / 2, *marks))
            sequence.step({pin: 0 for pin in self.data_pins}, fast_ramp, quiet)
        return sequence


@dataclass
class Combinational:
    """A cell whose outputs are functions of its inputs."""

    name: str
    inputs: list
    outputs: dict  # pin -> Expression
    group = None
    asynchronous = {}
    writes_combinational = False

    @property
    def side_state_pins(self):
        return list(self.inputs)

    @classmethod
    def from_logic(cls, name, logic):
        pins = logic["pins"]
        inputs = [pin["name"] for pin in pins if pin["direction"] == "input"]
        outputs = {pin["name"]: _expression(name, pin, "function") for pin in pins if pin["direction"] == "output"}
        if not outputs:
            raise MeasureError(f"{name}: no output pin")
        for output, function in outputs.items():
            unknown = [pin for pin in function.variables() if pin not in inputs]
            if unknown:
                raise MeasureError(f"{name}: function of {output} names {', '.join(unknown)}, which are not input pins")
        return cls(name, inputs, outputs)

    @property
    def idle(self):
        return {pin: 0 for pin in self.inputs}

    @property
    def cleared(self):
        return self.idle

    def arcs(self):
        return [(pin, output, "combinational", ("rise", "fall"), ())
                for output, function in self.outputs.items() for pin in function.variables()]

    def side_states(self, pin):
        """Levels of the other inputs at which the pin moves every output that it drives."""
        others = [other for other in self.inputs if other != pin]
        driven = [function for function in self.outputs.values() if pin in function.variables()]
        return [side for side in assignments(others)
                if all(function.evaluate({**side, pin: 0}) != function.evaluate({**side, pin: 1}) for function in driven)]

    def stored_values(self, inputs):
        return (None,)

    def output_levels(self, inputs, stored):
        return {output: int(function.evaluate(inputs)) for output, function in self.outputs.items()}

    def set_state(self, sequence, inputs, stored, fast_ramp, quiet, settle):
        return sequence.step(inputs, fast_ramp, settle)

    def implied_sense(self, related, output, timing_type):
        unate = self.outputs[output].unateness(related)
        if timing_type != "combinational" or unate == "none":
            raise MeasureError(f"{self.name}: {related} to {output} ({timing_type}) is not an arc of the function")
        return {"positive": "positive_unate", "negative": "negative_unate"}.get(unate, "non_unate")

    def sequence(self, conditions, slew, load, fast, sides, windows):
        """Each input rises and falls in every candidate side state."""
        sequence = Sequence(conditions.vdd, self.idle, QUIET_S)
        fast_ramp = conditions.ramp(fast, "rise")
        quiet = fast_ramp + QUIET_S
        marks = windows.marks(slew, load)
        for pin in self.inputs:
            for side in sides.get(pin, []):
                sequence.step({**side, pin: 0}, fast_ramp, windows.settle(fast, load))
                for level, edge in ((1, "rise"), (0, "fall")):
                    levels = {**side, pin: level}
                    expected = {output: ("combinational", "rise" if function.evaluate(levels) else "fall")
                                for output, function in self.outputs.items() if pin in function.variables()}
                    ramp = conditions.ramp(slew, edge)
                    sequence.step({pin: level}, ramp, ramp + windows.settle(slew, load), moves_output=True,
                                  measured=(pin, edge, expected, side_text(side), ()), marks=(ramp / 2, *marks))
        return sequence


def clock_level_pins(name, path=ARCS_FILE):
    """Asynchronous pins of a cell whose arcs are split by the clock's level, from the arcs file."""
    path = Path(path)
    table = read_toml(path, MeasureError)
    entry = table.get(name, {})
    pins = entry.get("clock_level", []) if isinstance(entry, dict) else None
    if (not isinstance(entry, dict) or set(entry) - {"clock_level"} or not isinstance(pins, list)
            or not all(isinstance(pin, str) for pin in pins) or len(set(pins)) != len(pins)):
        raise MeasureError(f"{path}: {name} must hold clock_level alone, a list of distinct pin names")
    return pins


def cell_kind(name, logic, arcs_file=ARCS_FILE):
    """The stimulus class of a cell, from the storage group of its logic."""
    present = [group for group in ("ff", "latch", "statetable") if logic.get(group)]
    if len(present) > 1:
        raise MeasureError(f"{name}: more than one storage group ({', '.join(present)})")
    if not present:
        cell = Combinational.from_logic(name, logic)
    elif present[0] == "statetable":
        if not logic.get("clock_gating_integrated_cell"):
            raise MeasureError(f"{name}: cells with a statetable group other than clock gates are not characterised yet")
        cell = ClockGate.from_logic(name, logic)
    else:
        cell = {"ff": FlipFlop, "latch": Latch}[present[0]].from_logic(name, logic)

    # Split the arcs of the listed asynchronous pins by the clock's level
    pins = clock_level_pins(name, arcs_file)
    unknown = [pin for pin in pins if pin not in getattr(cell, "asynchronous", {})]
    if unknown:
        raise MeasureError(f"{arcs_file}: {', '.join(unknown)} of {name} is not an asynchronous pin of the cell")
    if pins:
        cell.clock_level = tuple(pins)
    return cell


def cell_sequence(cell, conditions, slew, load, fast, sides, windows):
    return cell.sequence(conditions, slew, load, fast, sides, windows)


def side_text(side):
    return " ".join(f"{name}={level}" for name, level in side.items())


def side_states(cell):
    """Every usable side state of each pin whose arcs have them, as a list of dicts."""
    states = {pin: cell.side_states(pin) for pin in cell.side_state_pins}
    for pin, options in states.items():
        if not options:
            raise MeasureError(f"{cell.name}: no side state lets {pin} move an output")
    return states


def leakage_states(cell):
    """Reachable states: every input assignment with each stored value it allows."""
    return [(inputs, stored) for inputs in assignments(cell.inputs) for stored in cell.stored_values(inputs)]
