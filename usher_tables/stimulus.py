"""Cell kinds and their stimulus"""

from dataclasses import dataclass, field

from .logic import Expression, LogicError, assignments

QUIET_S = 0.5e-9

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
    measured: tuple = None  # (related pin, input edge, {output: (timing type, edge)}, side state)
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
            times = [step.start + offset + index * spacing for index in range(int(length / spacing) + 1)]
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

    group = None
    clock_attribute = None
    data_attribute = None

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
        return cls(name, inputs, outputs, clock, clock_edge, data, asynchronous)

    @property
    def next_state(self):
        return self.data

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
        for values in assignments(self.data_pins):
            if self.data.evaluate({**self.idle, **values}) == bool(value):
                return values
        raise MeasureError(f"{self.name}: no data input stores {value}")

    def side_pins(self, pin):
        """Inputs free to take either level while an asynchronous pin is measured."""
        return [other for other in self.inputs if other != pin and other not in self.asynchronous]

    def transparent(self, inputs):
        return False

    def side_states(self, pin):
        """Side states of an asynchronous pin that keep the stored value opposite to the one it forces."""
        _, forced = self.asynchronous[pin]
        states = []
        for side in assignments(self.side_pins(pin)):
            levels = {**self.idle, **side}
            if self.transparent(levels) and self.data.evaluate(levels) == bool(forced):
                continue
            states.append(side)
        return states

    def stored_values(self, inputs):
        """State values that the inputs allow: forced by an asynchronous pin, followed through an open latch, or either."""
        forced = {value for pin, (active, value) in self.asynchronous.items() if inputs[pin] == active}
        if len(forced) > 1:
            return ()
        if forced:
            return tuple(forced)
        if self.transparent(inputs):
            return (int(self.data.evaluate(inputs)),)
        return (0, 1)

    def output_edges(self, timing_type, state):
        """Edge of each output when the state becomes the value."""
        return {output: (timing_type, "rise" if (state if polarity > 0 else 1 - state) else "fall")
                for output, polarity in self.outputs.items()}

    def arcs(self):
        """Arcs of every output: (related pin, output, timing type, output edges)."""
        arcs = []
        for output, polarity in self.outputs.items():
            arcs += self.data_arcs(output)
            arcs.append((self.clock, output, self.clock_type, ("rise", "fall")))
            for pin, (_, forced) in self.asynchronous.items():
                value = forced if polarity > 0 else 1 - forced
                timing_type = "preset" if value else "clear"
                arcs.append((pin, output, timing_type, ("rise" if value else "fall",)))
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

        # Clock edges: the state rises, then falls
        for state in (1, 0):
            sequence.step(self.data_for(state), fast_ramp, quiet)
            measured_step({self.clock: clock_on}, self.clock_edge,
                          (self.clock, self.clock_edge, self.output_edges(self.clock_type, state), ""))
            sequence.step({self.clock: 1 - clock_on}, fast_ramp, quiet)

        # Asynchronous edges, each from the opposite stored value, once in every candidate side state
        for pin, (active, forced) in self.asynchronous.items():
            input_edge = "rise" if active else "fall"
            expected = {output: ("preset" if edge == "rise" else "clear", edge)
                        for output, (_, edge) in self.output_edges("", forced).items()}
            for side in sides.get(pin, [{}]):
                sequence.step(self.data_for(1 - forced), fast_ramp, quiet)
                clock_pulse()
                if side.get(self.clock) == clock_on:
                    sequence.step({self.clock: clock_on}, fast_ramp, quiet)
                sequence.step({name: level for name, level in side.items() if name != self.clock}, fast_ramp, quiet)
                measured_step({pin: active}, input_edge, (pin, input_edge, expected, side_text(side)))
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
        return [(pin, output, "combinational", ("rise", "fall")) for pin in self.data_pins]

    def data_edges(self, sequence, measured_step, fast_ramp, quiet):
        """Each data pin rises and falls while the latch is open, the other data pins holding."""
        sequence.step({self.clock: self.clock_on}, fast_ramp, quiet)
        for pin in self.data_pins:
            for state in (1, 0):
                levels = self.data_for(state)
                if any(levels[other] != sequence.levels[other] for other in levels if other != pin):
                    raise MeasureError(f"{self.name}: data input {pin} alone cannot store {state}")
                edge = "rise" if levels[pin] else "fall"
                measured_step({pin: levels[pin]}, edge, (pin, edge, self.output_edges("combinational", state), ""))
        sequence.step({self.clock: 1 - self.clock_on}, fast_ramp, quiet)


KINDS = {"ff": FlipFlop, "latch": Latch}


def cell_kind(name, logic):
    """The stimulus class of a cell, from the storage group of its logic."""
    present = [group for group in ("ff", "latch", "statetable") if logic.get(group)]
    if len(present) > 1:
        raise MeasureError(f"{name}: more than one storage group ({', '.join(present)})")
    if not present:
        raise MeasureError(f"{name}: combinational cells are not characterised yet")
    if present[0] not in KINDS:
        raise MeasureError(f"{name}: cells with a {present[0]} group are not characterised yet")
    return KINDS[present[0]].from_logic(name, logic)


def cell_sequence(cell, conditions, slew, load, fast, sides, windows):
    return cell.sequence(conditions, slew, load, fast, sides, windows)


def side_text(side):
    return " ".join(f"{name}={level}" for name, level in side.items())


def side_states(cell):
    """Every usable side state of each asynchronous pin, as a list of dicts."""
    return {pin: cell.side_states(pin) for pin in cell.asynchronous}


def leakage_states(cell):
    """Reachable states: every input assignment with each stored value it allows."""
    return [(inputs, stored) for inputs in assignments(cell.inputs) for stored in cell.stored_values(inputs)]
