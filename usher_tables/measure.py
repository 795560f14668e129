"""Cell measurement with ngspice"""

import csv
import dataclasses
import json
import math
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from .decks.rundir import prepare_run_dir, render, run_ngspice
from .files import replace_text
from .kit import PREFIXES, param_lines
from .logic import assignments, when_text
from .grids import LIMITS_FILE, Bound
from .stimulus import ARCS_FILE, QUIET_S, MeasureError, Sequence, cell_kind, cell_sequence, leakage_states, side_states

TEMPLATES = Path(__file__).parent / "decks" / "templates"
RESULT_LINE = re.compile(r"^USHER (\S+)(.*)$")
GROUND_PORT = "VSS"
SETTLED_FRACTION = 0.05
RAIL_FRACTION = 0.10


def template(name):
    return (TEMPLATES / name).read_text()


def measure_blocks():
    blocks = {}
    current = None
    for line in template("measures.sp").splitlines():
        if line.startswith("*@ "):
            current = line[3:].strip()
            blocks[current] = []
        elif current and line.strip():
            blocks[current].append(line)
    return {name: "\n".join(lines) for name, lines in blocks.items()}


# Conditions from the kit header


@dataclass
class Conditions:
    vdd: float
    temp: float
    process: str
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float
    time_unit: float
    capacitance_unit: float
    leakage_unit: float
    params: dict = field(default_factory=dict)

    @classmethod
    def from_facts(cls, header, process, vdd=None, temp=None, params=None):
        thresholds = header["thresholds"]
        units = header["si"]
        return cls(
            vdd=header["nom_voltage"] if vdd is None else vdd,
            temp=header["nom_temperature"] if temp is None else temp,
            process=process,
            input_rise=thresholds["input_threshold_pct_rise"] / 100,
            input_fall=thresholds["input_threshold_pct_fall"] / 100,
            output_rise=thresholds["output_threshold_pct_rise"] / 100,
            output_fall=thresholds["output_threshold_pct_fall"] / 100,
            slew_lower_rise=thresholds["slew_lower_threshold_pct_rise"] / 100,
            slew_upper_rise=thresholds["slew_upper_threshold_pct_rise"] / 100,
            slew_lower_fall=thresholds["slew_lower_threshold_pct_fall"] / 100,
            slew_upper_fall=thresholds["slew_upper_threshold_pct_fall"] / 100,
            derate=header["slew_derate_from_library"],
            time_unit=units["time_unit"],
            capacitance_unit=units["capacitive_load_unit"],
            leakage_unit=units["leakage_power_unit"],
            params=dict(params or {}),
        )

    def ramp(self, transition, edge):
        """Full 0 to 100 % ramp time in seconds for a library transition in seconds."""
        if edge == "rise":
            span = self.slew_upper_rise - self.slew_lower_rise
        else:
            span = self.slew_upper_fall - self.slew_lower_fall
        return transition / self.derate / span

    def slew_levels(self, edge):
        if edge == "rise":
            return self.slew_lower_rise * self.vdd, self.slew_upper_rise * self.vdd
        return self.slew_upper_fall * self.vdd, self.slew_lower_fall * self.vdd


@dataclass
class Windows:
    """Settling time after an edge that moves the output, sized from the grid point.

    Delay and transition are interpolated between the four grid corners that the
    probe ran, and the settling time keeps a wide margin over them, because every
    level after an edge is checked in the transient anyway."""

    slews: tuple  # smallest and largest input transition, s
    loads: tuple  # smallest and largest load, F
    delays: tuple  # ((smallest slew: smallest load, largest load), (largest slew: ...)), s
    transitions: tuple

    def _interpolate(self, corners, slew, load):
        x = min(1.0, max(0.0, (slew - self.slews[0]) / (self.slews[1] - self.slews[0])))
        y = min(1.0, max(0.0, (load - self.loads[0]) / (self.loads[1] - self.loads[0])))
        low = corners[0][0] + (corners[0][1] - corners[0][0]) * y
        high = corners[1][0] + (corners[1][1] - corners[1][0]) * y
        return low + (high - low) * x

    def delay(self, slew, load):
        return self._interpolate(self.delays, slew, load)

    def transition(self, slew, load):
        return self._interpolate(self.transitions, slew, load)

    def settle(self, slew, load):
        return 2 * self.delay(slew, load) + 5 * self.transition(slew, load) + 50e-12

    def marks(self, slew, load):
        transition = self.transition(slew, load)
        return 2 * self.delay(slew, load) + 4 * transition, max(MARK_MIN_S, transition / MARKS_PER_TRANSITION)


class ProbeWindows:
    """Generous settling for the probe, which runs before any delay is known."""

    def settle(self, slew, load):
        return PROBE_SETTLE_S + PROBE_SETTLE_S_PER_F * load

    def marks(self, slew, load):
        transition = PROBE_TRANSITION_S + PROBE_TRANSITION_S_PER_F * load
        return self.settle(slew, load), max(MARK_MIN_S, transition / MARKS_PER_TRANSITION)


PROBE_TRANSITION_S = 5e-12
PROBE_TRANSITION_S_PER_F = 3e3
PROBE_SETTLE_S = 2e-9
PROBE_SETTLE_S_PER_F = 3e4
SIDE_STATE_TOLERANCE = 0.002


MARKS_PER_TRANSITION = 12

MARK_SOURCES = 8
MARK_MIN_S = 0.5e-12
TIMING_STEP_S = 20e-12
PROGRESS_EVERY_S = 10


# Deck assembly


@dataclass
class Run:
    label: str
    text: str
    names: dict  # measurement name -> meaning
    where: str = ""
    sources: int = MARK_SOURCES  # mark sources that its alters set


def mark_alters(sequence):
    """One mark source for each finely stepped edge; the sources left over get none."""
    marks = sequence.marks()
    marks += ["0 0"] * (MARK_SOURCES - len(marks))
    return [f"alter @VSTEP{index}[pwl] = [ {pwl} ]" for index, pwl in enumerate(marks)]


def mark_sources(runs):
    """Mark sources of a deck: MARK_SOURCES, or as many as its busiest transient has finely stepped edges."""
    return max([MARK_SOURCES, *(run.sources for run in runs)])


def padded_text(run, sources):
    """A run's text that also empties the mark sources it leaves unset, so none keeps an earlier run's marks."""
    if run.sources >= sources:
        return run.text
    head, _, rest = run.text.partition("\n")
    empties = [f"alter @VSTEP{index}[pwl] = [ 0 0 ]" for index in range(run.sources, sources)]
    return "\n".join([head, *empties, rest])


def run_text(label, alters, sequence, tmax, measures, names):
    """One transient of a deck's loop: its sources, the analysis, its measures and their echo."""
    return render(template("run.sp"), {
        "label": label,
        "alters": "\n".join(alters),
        "tstep": f"{tmax:.3e}",
        "tstop": f"{sequence.time + QUIET_S:.6e}",
        "tmax": f"{tmax:.3e}",
        "measures": "\n".join(measures),
        "echoes": " ".join(f"{name}=$&{name}" for name in names),
    })


def timing_run(label, cell, conditions, sequence, load, tmax):
    """One transient with every output loaded by the grid point's load."""
    blocks = measure_blocks()
    alters = [f"alter @V{pin}[pwl] = [ {sequence.pwl(pin)} ]" for pin in cell.inputs]
    marks = mark_alters(sequence)
    alters += marks
    alters += [f"alter CLOAD_{output} = {load:.6e}" for output in cell.outputs]
    measures = []
    names = {}
    index = 0
    for step in sequence.steps:
        if not step.moves_output:
            continue
        for number, output in enumerate(cell.outputs):
            before, after = f"b{index}o{number}", f"a{index}o{number}"
            measures.append(render(blocks["level"], {"name": before, "node": output, "time": f"{step.start:.6e}"}))
            measures.append(render(blocks["level"], {"name": after, "node": output, "time": f"{step.end:.6e}"}))
            names[before] = ("level_before", index, number, output, step)
            names[after] = ("level_after", index, number, output, step)
            if not step.measured:
                continue
            related, input_edge, expected = step.measured[:3]
            output_edge = expected[output][1]
            input_level = conditions.vdd * (conditions.input_rise if input_edge == "rise" else conditions.input_fall)
            output_level = conditions.vdd * (conditions.output_rise if output_edge == "rise" else conditions.output_fall)
            first, second = conditions.slew_levels(output_edge)
            delay, transition = f"d{index}o{number}", f"t{index}o{number}"
            measures.append(render(blocks["delay"], {
                "name": delay, "input": related, "input_level": f"{input_level:.6g}", "input_edge": input_edge,
                "start": f"{step.start:.6e}", "output": output, "output_level": f"{output_level:.6g}",
                "output_edge": output_edge}))
            measures.append(render(blocks["transition"], {
                "name": transition, "output": output, "first_level": f"{first:.6g}",
                "second_level": f"{second:.6g}", "output_edge": output_edge, "start": f"{step.start:.6e}"}))
            names[delay] = ("delay", index, number, output, step)
            names[transition] = ("transition", index, number, output, step)
        index += 1
    return Run(label, run_text(label, alters, sequence, tmax, measures, names), names, sources=len(marks))


def deck_text(cell, ports, conditions, runs, title):
    sources = "\n".join(f"V{pin} {pin} 0 PWL(0 0)" for pin in cell.inputs)
    loads = "\n".join(f"CLOAD_{output} {output} 0 0" for output in cell.outputs)
    count = mark_sources(runs)
    marks = "\n".join(f"VSTEP{index} usher_step{index} 0 PWL(0 0)\nRSTEP{index} usher_step{index} 0 1meg"
                      for index in range(count))
    return render(template("cell.sp"), {
        "marks": marks,
        "title": title,
        "process": conditions.process,
        "params": param_lines(conditions.params),
        "temp": f"{conditions.temp:g}",
        "vdd": f"{conditions.vdd:g}",
        "sources": sources,
        "ports": " ".join("0" if port == GROUND_PORT else port for port in ports),
        "cell": cell.name,
        "loads": loads,
        "runs": "\n\n".join(padded_text(run, count) for run in runs),
    })


def parse_results(text, runs):
    """Values of each run, by measurement name; a missing or empty value stays out."""
    wanted = {run.label: run.where or run.label for run in runs}
    results = {}
    aborted = False
    for line in text.splitlines():
        if "simulation(s) aborted" in line or "Timestep too small" in line:
            aborted = True
        match = RESULT_LINE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        if aborted:
            raise MeasureError(f"{wanted[match.group(1)]}: transient aborted by ngspice (timestep too small)")
        values = {}
        for item in match.group(2).split():
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError:
                continue
            if not math.isfinite(values[name]):
                del values[name]
        results[match.group(1)] = values
    return results


def progress_text(done, total, seconds):
    """Count of finished analyses with the time taken and the time left at the rate so far."""
    left = seconds / done * (total - done) if done else None
    return (f"{done} of {total} after {seconds:.0f} s"
            + (f", about {left:.0f} s left" if left is not None else ""))


def unit_name(factor, base):
    """Name of a Liberty unit from its size in SI (1e-9, s gives ns)."""
    for prefix, size in PREFIXES.items():
        if math.isclose(factor, size, rel_tol=1e-9):
            return prefix + base
    return f"x {factor:g} {base}"


def point_text(conditions, slew, load):
    """A grid point with the library's own units."""
    return (f"input transition {slew:g} {unit_name(conditions.time_unit, 's')}, "
            f"load {load:g} {unit_name(conditions.capacitance_unit, 'F')}")


def run_deck(run_dir, deck_name, text, runs):
    (Path(run_dir) / deck_name).write_text(text)
    start = time.monotonic()
    done = []
    where = {run.label: run.where or run.label for run in runs}
    reported = [start]

    # Report the analyses of a long deck as ngspice finishes them, a line every few seconds
    def progress(line):
        match = RESULT_LINE.match(line.strip())
        if not match or match.group(1) not in where:
            return
        done.append(match.group(1))
        now = time.monotonic()
        if now - reported[0] >= PROGRESS_EVERY_S and len(done) < len(runs):
            reported[0] = now
            print(f"  {Path(run_dir).name}/{deck_name}: {progress_text(len(done), len(runs), now - start)} "
                  f"(last {where[match.group(1)]})", flush=True)

    output = run_ngspice(run_dir, deck_name, measures_may_fail=True, progress=progress)
    seconds = time.monotonic() - start
    print(f"  {Path(run_dir).name}/{deck_name}: {len(runs)} analyses in {seconds:.1f} s", flush=True)
    return parse_results(output, runs)


# Timing tables


def rail(value, vdd):
    if value is None:
        return None
    if abs(value) <= SETTLED_FRACTION * vdd:
        return 0
    if abs(value - vdd) <= SETTLED_FRACTION * vdd:
        return 1
    return None


def edges_of_run(run, values, conditions, where):
    """Delay and transition of each measured edge of each output, with the edge seen in the levels."""
    found = []
    for name, (kind, index, number, output, step) in run.names.items():
        if kind != "level_before":
            continue
        suffix = f"{index}o{number}"
        before = rail(values.get(f"b{suffix}"), conditions.vdd)
        after = rail(values.get(f"a{suffix}"), conditions.vdd)
        label = f"{step.measured[0]} {step.measured[1]}" if step.measured else "an unmeasured edge"
        if before is None or after is None:
            raise MeasureError(f"{where}: {output} not settled around {label} "
                               f"(levels {values.get(f'b{suffix}')}, {values.get(f'a{suffix}')})")
        if not step.measured:
            continue
        related, input_edge, expected, side, when = step.measured
        timing_type, expected_edge = expected[output]
        arc = f"{related} to {output} {timing_type} ({input_edge})"
        if before == after:
            raise MeasureError(f"{where}: {arc}: output never crosses (stays at {before})")
        seen = "rise" if after > before else "fall"
        delay = values.get(f"d{suffix}")
        transition = values.get(f"t{suffix}")
        if seen != expected_edge or delay is None or transition is None:
            raise MeasureError(f"{where}: {arc}: measurement failed (edge {seen}, delay {delay}, transition {transition})")
        if transition <= 0:
            raise MeasureError(f"{where}: {arc}: transition of {transition:.4g} s is not above zero")
        found.append({
            "related": related, "output": output, "timing_type": timing_type, "input_edge": input_edge,
            "output_edge": seen, "delay": delay, "transition": transition * conditions.derate, "side": side,
            "when": when,
        })
    return found


@dataclass
class CellJob:
    cell: object
    ports: list
    conditions: Conditions
    slews: list  # library time units
    loads: list  # library capacitance units
    run_dir: Path
    netlist: str

    def si_slew(self, slew):
        return slew * self.conditions.time_unit

    def si_load(self, load):
        return load * self.conditions.capacitance_unit

    def prepare(self, kit_root):
        self.run_dir.mkdir(parents=True, exist_ok=True)
        prepare_run_dir(self.run_dir, kit_root)
        (self.run_dir / "cell.sp").write_text(self.netlist)

    def title(self, what):
        return f"* {self.cell.name} {what} at {self.conditions.process}, {self.conditions.vdd:g} V, {self.conditions.temp:g} C"


def largest_states(values_by_state, tolerance=SIDE_STATE_TOLERANCE, chosen=()):
    """Indices of the side states whose delay or transition is the largest at one or more grid corners,
    added to those already chosen.

    A state joins only where no state already chosen comes within the tolerance
    of the largest at that corner, so states that tie are run once."""
    if not values_by_state or not values_by_state[0]:
        raise MeasureError("no side state was measured")
    chosen = list(chosen)
    for corner in range(len(values_by_state[0])):
        column = [values[corner] for values in values_by_state]
        largest = max(column)
        if any(column[index] >= largest * (1 - tolerance) for index in chosen):
            continue
        chosen.append(max(range(len(column)), key=lambda index: (column[index], -index)))
    return sorted(chosen)


def slowest_state_gaps(delays_by_state, transitions_by_state, bound):
    """At each grid corner, the largest transition over the states, the transition of the state with the
    largest delay (the first of equal ones), and whether the two differ by more than the bound of the latter."""
    gaps = []
    for corner in range(len(delays_by_state[0])):
        delays = [values[corner] for values in delays_by_state]
        transitions = [values[corner] for values in transitions_by_state]
        slowest = max(range(len(delays)), key=lambda index: (delays[index], -index))
        own = transitions[slowest]
        largest = max(transitions)
        gaps.append((largest, own, bound.misses(largest, own)))
    return gaps


def split_advice(job, pin, name, output_edge, corner, largest, own):
    """Why a transition table cannot hold both the largest transition and the slowest state's, and the remedy."""
    cell = job.cell
    remedy = (f"split the arcs of {pin} by the level of {cell.clock} in {ARCS_FILE.name}"
              if pin in getattr(cell, "asynchronous", {}) and pin not in cell.clock_level
              else "no split of its arcs is known to part them")
    return (f"{cell.name} probe: {name} {output_edge}_transition at {point_text(job.conditions, *corner)} is "
            f"{largest * 1e12:.2f} ps at the largest over the side states and {own * 1e12:.2f} ps in the slowest "
            f"state, past the arc limit, so one table cannot hold both; {remedy}")


def grid_corners(job):
    return [(job.slews[0], job.loads[0]), (job.slews[0], job.loads[-1]),
            (job.slews[-1], job.loads[0]), (job.slews[-1], job.loads[-1])]


def probe(job):
    """Runs at the four grid corners in every side state of the asynchronous arcs."""
    conditions = job.conditions
    states = side_states(job.cell)
    count = max((len(options) for options in states.values()), default=1)
    runs = []
    for state_index in range(count):
        sides = {pin: [options[state_index % len(options)]] for pin, options in states.items()}
        for corner_index, (slew, load) in enumerate(grid_corners(job)):
            slew_s, load_s = job.si_slew(slew), job.si_load(load)
            sequence = cell_sequence(job.cell, conditions, slew_s, load_s, job.si_slew(job.slews[0]), sides, ProbeWindows())
            run = timing_run(f"probe:{state_index}:{corner_index}", job.cell, conditions, sequence, load_s, TIMING_STEP_S)
            run.where = f"{job.cell.name} probe, side state {state_index}, at {point_text(conditions, slew, load)}"
            runs.append((state_index, corner_index, run))
    return runs


def probe_alone(job, bound=None):
    """Side states and windows from a deck that holds the probe and nothing else."""
    runs = probe(job)
    analyses = [run for _, _, run in runs]
    text = deck_text(job.cell, job.ports, job.conditions, analyses, job.title("probe"))
    return probe_results(job, runs, run_deck(job.run_dir, "probe.sp", text, analyses), bound)


def probe_edges(job, runs, results):
    """Measured edges of each probe run, by side state number and grid corner."""
    edges = {}
    for state_index, corner_index, run in runs:
        if run.label not in results:
            raise MeasureError(f"{run.where}: no results")
        edges[(state_index, corner_index)] = edges_of_run(run, results[run.label], job.conditions, run.where)
    return edges


def probe_arcs(job, edges):
    """Each arc of a pin with side states, among the states that make its edge under its when: the pin, the
    arc's key and name, the state number of each of those states, and each state's edges at each grid corner."""
    states = side_states(job.cell)
    count = max((len(options) for options in states.values()), default=1)
    corners = range(len(grid_corners(job)))
    for pin in states:
        arcs = sorted({(edge["output"], edge["timing_type"], edge["when"]) for seen in edges.values() for edge in seen
                       if edge["related"] == pin})
        for output, timing_type, when in arcs:
            name = arc_name(pin, output, timing_type, when)
            having, measured = [], []
            for state_index in range(count):
                found = [[edge for edge in edges[(state_index, corner_index)] if edge["related"] == pin
                          and edge["output"] == output and edge["timing_type"] == timing_type and edge["when"] == when]
                         for corner_index in corners]
                if not any(found):
                    continue
                if not all(found):
                    raise MeasureError(f"{job.cell.name} probe: {name} in side state "
                                       f"{state_index} is measured at some grid corners and not at others")
                having.append(state_index % len(states[pin]))
                measured.append(found)
            yield pin, (output, timing_type, when), name, having, measured


def edge_series(job, name, measured, output_edge):
    """Delays and transitions of one output edge of an arc, by state and grid corner."""
    delays, transitions = [], []
    for found in measured:
        picked = [[edge for edge in seen if edge["output_edge"] == output_edge] for seen in found]
        if not all(picked):
            raise MeasureError(f"{job.cell.name} probe: {name} {output_edge} is measured in some side "
                               f"states or grid corners and not in others")
        delays.append([max(edge["delay"] for edge in seen) for seen in picked])
        transitions.append([max(edge["transition"] for edge in seen) for seen in picked])
    return delays, transitions


def output_edges(measured):
    return sorted({edge["output_edge"] for found in measured for seen in found for edge in seen})


def probe_results(job, runs, results, bound=None):
    """Candidate side states of each pin that has them, and window sizes.

    A state is a candidate where its delay or one of its transitions is the largest of an arc at a grid
    corner. The arc limit (from the limits file unless given) bounds how far the largest transition may
    lie above that of the slowest state, so that a table that holds the one stays within the limit of the other."""
    bound = bound or Bound.from_limits(LIMITS_FILE)
    corners = grid_corners(job)
    states = side_states(job.cell)
    edges = probe_edges(job, runs, results)

    # Candidate side states of each pin that has them, over every arc of the pin
    indices = {pin: set() for pin in states}
    for pin, _, name, having, measured in probe_arcs(job, edges):
        picked_here = largest_states([[max(edge["delay"] for edge in seen) for seen in found] for found in measured])

        # Candidates by the transition of each output edge too. A table holds the largest transition,
        # which must also stay within the arc limit of the slowest state's own.
        for output_edge in output_edges(measured):
            delays, transitions = edge_series(job, name, measured, output_edge)
            picked_here = largest_states(transitions, chosen=picked_here)
            for corner_index, (largest, own, misses) in enumerate(slowest_state_gaps(delays, transitions, bound)):
                if misses:
                    raise MeasureError(split_advice(job, pin, name, output_edge, corners[corner_index], largest, own))
        indices[pin].update(having[index] for index in picked_here)
    chosen = {pin: [states[pin][index] for index in sorted(found)] for pin, found in indices.items()}

    # Window sizes from the slowest edge of any output at each grid corner
    delays, transitions = [], []
    for corner_index in range(len(corners)):
        found = [edge for (_, corner), seen in edges.items() if corner == corner_index for edge in seen]
        delays.append(max(edge["delay"] for edge in found))
        transitions.append(max(edge["transition"] for edge in found))
    windows = Windows(
        (job.si_slew(job.slews[0]), job.si_slew(job.slews[-1])), (job.si_load(job.loads[0]), job.si_load(job.loads[-1])),
        ((delays[0], delays[1]), (delays[2], delays[3])), ((transitions[0], transitions[1]), (transitions[2], transitions[3])))
    return chosen, windows


def timing_points(job, points, chosen, windows, deck_name="timing.sp"):
    """Every edge of every output at each (slew, load) point, one transient a point."""
    conditions = job.conditions
    runs = []
    for point_index, (slew, load) in enumerate(points):
        slew_s, load_s = job.si_slew(slew), job.si_load(load)
        sequence = cell_sequence(job.cell, conditions, slew_s, load_s, job.si_slew(job.slews[0]), chosen, windows)
        run = timing_run(f"point:{point_index}", job.cell, conditions, sequence, load_s, TIMING_STEP_S)
        run.where = f"{job.cell.name} at {point_text(conditions, slew, load)}"
        runs.append((point_index, run))
    text = deck_text(job.cell, job.ports, conditions, [run for _, run in runs], job.title("timing"))
    results = run_deck(job.run_dir, deck_name, text, [run for _, run in runs])
    measured = []
    for point_index, run in runs:
        slew, load = points[point_index]
        if run.label not in results:
            raise MeasureError(f"{run.where}: no results")
        for edge in edges_of_run(run, results[run.label], conditions, run.where):
            measured.append({"slew": slew, "load": load, **edge})
    return measured


def arc_tables(cell, measured, conditions):
    """One table an arc: rows of input transition, load and the four quantities in library units."""
    tables = {}
    for related, output, timing_type, _, when in cell.arcs():
        rows = {}
        for edge in measured:
            if (edge["related"], edge["output"], edge["timing_type"], edge["when"]) != (related, output, timing_type, when):
                continue
            row = rows.setdefault((edge["slew"], edge["load"]), {"output_edges": set(), "sides": {}})
            delay = "cell_" + edge["output_edge"]
            transition = edge["output_edge"] + "_transition"
            row["output_edges"].add((edge["input_edge"], edge["output_edge"]))

            # The largest over the candidate side states, each quantity on its own, so
            # that a table has no step where two states cross
            row[transition] = max(row.get(transition, 0.0), edge["transition"] / conditions.time_unit)
            if delay in row and row[delay] >= edge["delay"] / conditions.time_unit:
                continue
            row[delay] = edge["delay"] / conditions.time_unit
            row["sides"][edge["output_edge"]] = edge["side"]
        tables[(related, output, timing_type, when)] = rows
    return tables


TABLE_COLUMNS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def table_file_name(related, output, timing_type, when=()):
    condition = "".join(f".{pin}={level}" for pin, level in when)
    return f"{related}-{output}.{timing_type}{condition}.csv"


def arc_name(related, output, timing_type, when=()):
    condition = f" when {' '.join(f'{pin}={level}' for pin, level in when)}" if when else ""
    return f"{related} to {output} ({timing_type}{condition})"


def write_tables(directory, cell, tables, chosen, windows=None):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for (related, output, timing_type, when), rows in tables.items():
        columns = [name for name in TABLE_COLUMNS if any(name in row for row in rows.values())]
        path = directory / table_file_name(related, output, timing_type, when)
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["input_transition", "load", *columns, "edges", "side_state"])
            for (slew, load), row in sorted(rows.items()):
                edges = " ".join(f"{a}>{b}" for a, b in sorted(row["output_edges"]))
                sides = "; ".join(f"{edge}: {side}" for edge, side in sorted(row["sides"].items()) if side)
                writer.writerow([f"{slew:.6g}", f"{load:.6g}", *(f"{row[name]:.6g}" for name in columns), edges, sides])
    if windows is not None:
        replace_text(directory / "windows.json", json.dumps(dataclasses.asdict(windows), indent=2) + "\n")
    sides = {pin: states for pin, states in chosen.items()}
    replace_text(directory / "sides.json", json.dumps(sides, indent=2, sort_keys=True) + "\n")


def read_windows(path):
    """Windows of the probe that sized the tables' timing deck, so that other points run the same stimulus."""
    path = Path(path)
    try:
        items = json.loads(path.read_text())
        windows = Windows(**{name: tuple(tuple(pair) if isinstance(pair, list) else pair for pair in items[name])
                             for name in ("slews", "loads", "delays", "transitions")})
        flat = [*windows.slews, *windows.loads, *(value for pair in (*windows.delays, *windows.transitions)
                                                  for value in pair)]
        if len(items) != 4 or len(flat) != 12 or not all(isinstance(value, float) and value > 0 for value in flat):
            raise ValueError("twelve positive times and loads are needed")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not the windows of a probe ({error})") from None
    return windows


def read_table(path):
    """Rows of an arc table, checked for a full grid and no empty value."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"missing arc table {path}")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
        columns = [name for name in reader.fieldnames or [] if name in TABLE_COLUMNS]
    if not rows or not columns:
        raise MeasureError(f"{path}: no rows or no table columns")
    table = {}
    edges = set()
    for number, row in enumerate(rows, start=2):
        try:
            key = (float(row["input_transition"]), float(row["load"]))
            table[key] = {name: float(row[name]) for name in columns}
        except (TypeError, ValueError, KeyError) as error:
            raise MeasureError(f"{path}:{number}: unreadable row ({error})") from None
        for item in (row.get("edges") or "").split():
            first, _, second = item.partition(">")
            edges.add((first, second))
    slews = sorted({key[0] for key in table})
    loads = sorted({key[1] for key in table})
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in table]
    if missing:
        raise MeasureError(f"{path}: missing grid point {missing[0]}")
    return slews, loads, table, columns, edges


# Pin capacitance and leakage

CAPACITANCE_SETTLE_S = 1e-9
CAPACITANCE_STEPS_PER_RAMP = 100
CAPACITANCE_MARKED_RAMPS = 3
LEAKAGE_SETTLE_S = 20e-9
LEAKAGE_STEP_S = 50e-12


def capacitance_runs(job, pin):
    """The capacitance runs of one pin, each holding as many states as there are mark sources for."""
    states = list(assignments([other for other in job.cell.inputs if other != pin]))
    size = MARK_SOURCES // 2
    if len(states) <= size:
        return [capacitance_run(job, pin)]
    return [capacitance_run(job, pin, states[start:start + size], f"capacitance:{pin}:{start // size}")
            for start in range(0, len(states), size)]


def capacitance_run(job, pin, states=None, label=None):
    """Charge drawn from one input's source on each edge, in every state of the other inputs, or in the given ones."""
    cell = job.cell
    conditions = job.conditions
    fast_ramp = conditions.ramp(job.si_slew(job.slews[0]), "rise")
    settle = CAPACITANCE_SETTLE_S
    sequence = Sequence(conditions.vdd, cell.cleared, QUIET_S)
    sequence.step(cell.idle, fast_ramp, settle)
    blocks = measure_blocks()
    measures, names = [], {}
    if states is None:
        states = list(assignments([other for other in cell.inputs if other != pin]))
    for state_index, state in enumerate(states):
        sequence.step({**state, pin: 0}, fast_ramp, settle)
        for edge, level in (("rise", 1), ("fall", 0)):
            ramp = conditions.ramp(job.si_slew(job.slews[0]), edge)
            step = sequence.step({pin: level}, ramp, ramp + settle,
                                 marks=(0.0, CAPACITANCE_MARKED_RAMPS * ramp, ramp / CAPACITANCE_STEPS_PER_RAMP))
            name = f"q{state_index}{edge[0]}"
            measures.append(render(blocks["charge"], {"name": name, "source": f"V{pin}", "start": f"{step.start:.6e}", "stop": f"{step.end:.6e}"}))
            names[name] = (pin, edge, state)
    alters = [f"alter @V{name}[pwl] = [ {sequence.pwl(name)} ]" for name in cell.inputs]
    alters += [f"alter CLOAD_{output} = 0" for output in cell.outputs]
    marks = mark_alters(sequence)
    alters += marks
    label = label or f"capacitance:{pin}"
    return Run(label, run_text(label, alters, sequence, TIMING_STEP_S, measures, names), names, sources=len(marks))


def capacitance_values(run, values, conditions, where):
    """Charge over swing of each edge and state, in farads."""
    found = []
    for name, (pin, edge, state) in run.names.items():
        if name not in values:
            raise MeasureError(f"{where}: {pin} {edge} charge not measured in state {state}")
        found.append({"pin": pin, "edge": edge, "state": state, "capacitance": abs(values[name]) / conditions.vdd})
    return found


def internal_nodes(netlist, ports):
    """Nodes of the cell's devices that are not its ports, in order of appearance."""
    nodes = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0][0].upper() in "XMN" or words[0].startswith("."):
            continue
        for word in [word for word in words[1:] if "=" not in word][:-1]:
            if word not in ports and word != "0" and word not in nodes:
                nodes.append(word)
    return nodes


LEAKAGE_STATES_A_RUN = 24


def leakage_sequences(job, states):
    """The leakage sequence in runs of a few states each, so that no input's PWL outgrows alter."""
    if len(states) <= LEAKAGE_STATES_A_RUN:
        return [leakage_run(job, states)]
    return [leakage_run(job, states, start, f"sequence:{start // LEAKAGE_STATES_A_RUN}")
            for start in range(0, len(states), LEAKAGE_STATES_A_RUN)]


def leakage_run(job, states, first=0, label="sequence"):
    """Each state set by the timing decks' sequence; every node's level at its end.

    With first, the run holds the states from that index on, as many as a run takes."""
    cell = job.cell
    chosen = list(enumerate(states))[first:first + LEAKAGE_STATES_A_RUN]
    conditions = job.conditions
    fast_ramp = conditions.ramp(job.si_slew(job.slews[0]), "rise")
    quiet = fast_ramp + QUIET_S
    blocks = measure_blocks()
    sequence = Sequence(conditions.vdd, cell.cleared, QUIET_S)
    nodes = [*cell.outputs, *(f"XDUT.{node}" for node in internal_nodes(job.netlist, job.ports))]
    measures, names = [], {}
    for index, (inputs, stored) in chosen:
        step = cell.set_state(sequence, inputs, stored, fast_ramp, quiet, LEAKAGE_SETTLE_S)
        for number, node in enumerate(nodes):
            name = f"l{index}n{number}"
            measures.append(render(blocks["level"], {"name": name, "node": node, "time": f"{step.end:.6e}"}))
            names[name] = (index, node)
    alters = [f"alter @V{name}[pwl] = [ {sequence.pwl(name)} ]" for name in cell.inputs]
    alters += [f"alter CLOAD_{output} = 0" for output in cell.outputs]
    alters += [f"alter @VSTEP{index}[pwl] = [ 0 0 ]" for index in range(MARK_SOURCES)]
    text = run_text(label, alters, sequence, LEAKAGE_STEP_S, measures, names)
    return Run(label, text, names, f"{cell.name} leakage {label}")


def state_when(cell, inputs, stored):
    outputs = cell.output_levels(inputs, stored)
    return outputs, when_text({**inputs, **outputs}, [*cell.inputs, *cell.outputs])


def leakage_deck(job, states, run, values):
    """Operating point of each state, every node started where the sequence left it."""
    cell = job.cell
    conditions = job.conditions
    nodes = sorted({node for index, node in run.names.values()}, key=str)
    node_parameter = {node: f"n{number}" for number, node in enumerate(nodes)}
    input_parameter = {pin: f"v{number}" for number, pin in enumerate(cell.inputs)}
    runs = []
    for index, (inputs, stored) in enumerate(states):
        _, when = state_when(cell, inputs, stored)
        assigned = [f"alterparam {input_parameter[pin]}={inputs[pin] * conditions.vdd:g}" for pin in cell.inputs]
        for name, (state_index, node) in run.names.items():
            if state_index != index:
                continue
            if name not in values:
                raise MeasureError(f"{cell.name} leakage: level of {node} not measured for {when}")
            assigned.append(f"alterparam {node_parameter[node]}={values[name]:.6g}")
        label = f"state:{index}"
        levels = " ".join(f"o{number}=$&v({output})" for number, output in enumerate(cell.outputs))
        levels += " " + " ".join(f"c{number}=$&i(V{pin})" for number, pin in enumerate(cell.inputs))
        text = render(template("leakage_run.sp"), {"label": label, "alterparams": "\n".join(assigned), "levels": levels})
        runs.append(Run(label, text, {}, f"{cell.name} leakage {when}"))
    parameters = [f"{name}=0" for name in input_parameter.values()] + [f"{name}=0" for name in node_parameter.values()]
    deck = render(template("leakage.sp"), {
        "title": job.title("leakage"),
        "process": conditions.process,
        "params": param_lines(conditions.params),
        "temp": f"{conditions.temp:g}",
        "parameters": " ".join(parameters),
        "vdd": f"{conditions.vdd:g}",
        "sources": "\n".join(f"V{pin} {pin} 0 {{{input_parameter[pin]}}}" for pin in cell.inputs),
        "ports": " ".join("0" if port == GROUND_PORT else port for port in job.ports),
        "cell": cell.name,
        "nodesets": (".nodeset " + " ".join(f"v({node})={{{parameter}}}" for node, parameter in node_parameter.items())
                     if node_parameter else ""),
        "runs": "\n\n".join(item.text for item in runs),
    })
    return deck, runs


def leakage_values(runs, results, states, cell, conditions):
    """Leakage power of each state in watts, with the outputs checked against its when."""
    found = []
    for index, (inputs, stored) in enumerate(states):
        outputs, when = state_when(cell, inputs, stored)
        run = runs[index]
        values = results.get(run.label, {})
        current = values.get("current")
        if current is None:
            raise MeasureError(f"{run.where}: supply current not measured")
        for number, (output, expected) in enumerate(outputs.items()):
            level = values.get(f"o{number}")
            if level is None or abs(level - expected * conditions.vdd) > RAIL_FRACTION * conditions.vdd:
                raise MeasureError(f"{run.where}: state not reached, {output} is at {level} V")
        power = -current * conditions.vdd

        # Inputs held high supply their gate leakage too
        for number, pin in enumerate(cell.inputs):
            source = values.get(f"c{number}")
            if source is None:
                raise MeasureError(f"{run.where}: current of input {pin} not measured")
            power -= source * inputs[pin] * conditions.vdd
        found.append({"when": when, "power": power})
    return found


def characteristics(job):
    """Side states, windows, pin capacitance and leakage: the runs before the grid."""
    probe_runs = probe(job)
    states = leakage_states(job.cell)
    capacitance = [run for pin in job.cell.inputs for run in capacitance_runs(job, pin)]
    sequences = leakage_sequences(job, states)
    runs = [*(run for _, _, run in probe_runs), *capacitance, *sequences]
    text = deck_text(job.cell, job.ports, job.conditions, runs, job.title("probe, capacitance and leakage states"))
    results = run_deck(job.run_dir, "prepare.sp", text, runs)
    chosen, windows = probe_results(job, probe_runs, results)
    capacitances = []
    for run in capacitance:
        if run.label not in results:
            raise MeasureError(f"{job.cell.name} {run.label}: no results")
        capacitances += capacitance_values(run, results[run.label], job.conditions, f"{job.cell.name} {run.label}")
    levels, names = {}, {}
    for run in sequences:
        if run.label not in results:
            raise MeasureError(f"{run.where}: no results")
        levels.update(results[run.label])
        names.update(run.names)
    deck, leakage_runs = leakage_deck(job, states, Run("sequence", "", names), levels)
    results = run_deck(job.run_dir, "leakage.sp", deck, leakage_runs)
    leakage = leakage_values(leakage_runs, results, states, job.cell, job.conditions)
    return chosen, windows, capacitances, leakage


def write_static(directory, capacitances, leakage, conditions):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    with (directory / "capacitance.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin", "edge", "state", "capacitance"])
        for row in capacitances:
            state = " ".join(f"{name}={level}" for name, level in row["state"].items())
            writer.writerow([row["pin"], row["edge"], state, f"{row['capacitance'] / conditions.capacitance_unit:.6g}"])
    with (directory / "leakage.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["when", "power"])
        for row in leakage:
            writer.writerow([row["when"], f"{row['power'] / conditions.leakage_unit:.6g}"])


# One cell at one corner


def make_job(facts, cell_name, process, slews, loads, run_dir, netlist, params=None):
    if cell_name not in facts["cells"]:
        raise MeasureError(f"{cell_name} is not in the kit facts")
    entry = facts["cells"][cell_name]
    cell = cell_kind(cell_name, entry["logic"])
    conditions = Conditions.from_facts(facts["header"], process, params=params)
    return CellJob(cell, entry["ports"], conditions, list(slews), list(loads), Path(run_dir), netlist)


def measure_cell(job, kit_root, tables_dir):
    """Every table of one cell; nothing is written when any point fails."""
    tables_dir = Path(tables_dir)
    if tables_dir.exists():
        shutil.rmtree(tables_dir)
    job.prepare(kit_root)
    chosen, windows, capacitances, leakage = characteristics(job)
    points = [(slew, load) for slew in job.slews for load in job.loads]
    measured = timing_points(job, points, chosen, windows)
    tables = arc_tables(job.cell, measured, job.conditions)
    write_static(tables_dir, capacitances, leakage, job.conditions)
    write_tables(tables_dir, job.cell, tables, chosen, windows)
    return tables, chosen, windows
