"""Ring oscillator period"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .decks.rundir import prepare_run_dir, render, run_ngspice
from .liberty import Table, templates_of
from .liberty.operations import resolve
from .measure import Conditions, Run, parse_results

TEMPLATE = Path(__file__).parent / "decks" / "templates" / "ring.sp"
SKIPPED_PERIODS = 3
COUNTED_PERIODS = 20
PERIODS_SIMULATED = 30
TIME_STEP_S = 1e-12
CHECK_FRACTION = 0.15


class RingError(RuntimeError):
    pass


@dataclass
class Ring:
    die: str
    cell: str
    stages: int
    wire: float  # F a stage
    period: float  # s
    transition: float  # s, between the slew thresholds of a rising node

    def text(self):
        return (f"# usher ring: {self.stages} stages of {self.cell} with {self.wire:g} F of wire a stage, die {self.die}\n"
                f"die = {self.die}\ncell = {self.cell}\nstages = {self.stages}\nwire = {self.wire:g}\n"
                f"period = {self.period * 1e12:.6g}ps\ntransition = {self.transition * 1e12:.6g}ps\n")

    def same_ring(self, other):
        return (self.cell, self.stages, self.wire) == (other.cell, other.stages, other.wire)


# Units that each physical option accepts, its kind and an example
QUANTITIES = {
    "s": ({"ps": 1e-12, "ns": 1e-9, "s": 1.0}, "time", "713ps"),
    "F": ({"fF": 1e-15, "pF": 1e-12, "F": 1.0}, "capacitance", "2fF"),
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_quantity(text, base, name, zero=False):
    """SI value of a quantity with its unit (713ps, 2fF); a bare number is refused."""
    units, kind, example = QUANTITIES[base]
    found = re.fullmatch(rf"\s*({NUMBER})\s*({'|'.join(units)})\s*", text or "", re.ASCII)
    if not found:
        raise RingError(f"{name} {text!r} must be a number with a unit: {', '.join(units)} "
                        f"(for example {example})")
    value = float(found.group(1)) * units[found.group(2)]

    # Write a negative zero as zero
    if value == 0:
        value = 0.0
    if zero and not (math.isfinite(value) and value >= 0):
        raise RingError(f"{name} {text!r} is not a finite {kind} of zero or more")
    if not zero and not (math.isfinite(value) and value > 0):
        raise RingError(f"{name} {text!r} is not a finite positive {kind}")
    return value


def parse_time(text, name="period"):
    """Seconds from a time with its unit (713ps, 0.713ns, 7.13e-10s)."""
    return parse_quantity(text, "s", name)


def parse_capacitance(text, name="wire"):
    """Farads from a capacitance with its unit (2fF, 0.002pF), zero allowed."""
    return parse_quantity(text, "F", name, zero=True)


def read_ring(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RingError(f"{path}: cannot read ({error.strerror})") from None
    fields = {}
    for line in lines:
        if line.startswith("#") or not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise RingError(f"{path}: line {line!r} is not NAME = VALUE")
        fields[name.strip()] = value.strip()
    try:
        return Ring(fields["die"], fields["cell"], int(fields["stages"]), float(fields["wire"]),
                    parse_time(fields["period"]), parse_time(fields["transition"]))
    except (KeyError, ValueError) as error:
        raise RingError(f"{path}: not a ring file ({error})") from None


def ring_deck(root, die_name, facts, cell, stages, wire):
    """The ring deck: stage i drives node i+1, node 0 closes the loop, alternate nodes start high."""
    if stages < 3 or stages % 2 == 0:
        raise RingError(f"a ring needs an odd number of stages, three or more, not {stages}")
    if wire < 0 or not math.isfinite(wire):
        raise RingError(f"wire capacitance {wire} F a stage is not usable")
    section, params = kit.die(root, die_name)
    entry = facts["cells"].get(cell)
    if entry is None:
        raise RingError(f"{cell} is not in the kit facts")
    ports = entry["ports"]
    if sorted(ports) != ["A", "VDD", "VSS", "Y"]:
        raise RingError(f"{cell} has ports {' '.join(ports)}, not an inverter's A, Y, VDD and VSS")
    vdd = facts["header"]["nom_voltage"]
    connect = {"VDD": "VDD", "VSS": "0"}
    stage_lines, wire_lines = [], []
    for index in range(stages):
        nodes = {**connect, "A": f"n{index}", "Y": f"n{(index + 1) % stages}"}
        stage_lines.append(f"XS{index} " + " ".join(nodes[port] for port in ports) + f" {cell}")
        if wire > 0:
            wire_lines.append(f"CW{index} n{index} 0 {wire:.6e}")
    starts = " ".join(f"v(n{index})={vdd * (index % 2):g}" for index in range(stages))
    conditions = Conditions.from_facts(facts["header"], section)
    low, high = conditions.slew_levels("rise")
    half = conditions.output_rise * vdd
    first, last = SKIPPED_PERIODS + 1, SKIPPED_PERIODS + 1 + COUNTED_PERIODS
    return render(TEMPLATE.read_text(), {
        "title": f"* ring of {stages} {cell} on die {die_name}, {wire:g} F of wire a stage",
        "process": section,
        "params": kit.param_lines(params),
        "temp": f"{facts['header']['nom_temperature']:g}",
        "vdd": f"{vdd:g}",
        "stages": "\n".join(stage_lines),
        "wires": "\n".join(wire_lines),
        "starts": starts,
        "step": f"{TIME_STEP_S:.3e}",
        "stop": f"{PERIODS_SIMULATED * stages * 120e-12:.6e}",
        "half": f"{half:g}",
        "low": f"{low:g}",
        "high": f"{high:g}",
        "first": str(first),
        "last": str(last),
        "counted": str(COUNTED_PERIODS),
    })


def simulate(root, die_name, facts, run_dir, cell="sg13g2_inv_1", stages=11, wire=0.0):
    # Render the deck before the run folder is made, so that a refusal leaves nothing behind
    netlist = kit.cell_netlist(root, cell)
    deck = ring_deck(root, die_name, facts, cell, stages, wire)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    prepare_run_dir(run_dir, root.root)
    (run_dir / "cell.sp").write_text(netlist)
    (run_dir / "ring.sp").write_text(deck)
    output = run_ngspice(run_dir, "ring.sp", measures_may_fail=True)
    return Ring(die_name, cell, stages, wire, *ring_values(output, die_name))


def ring_values(output, die_name):
    """Period from the first and last counted rising edge, and one rising transition."""
    values = parse_results(output, [Run("ring", "", {}, f"ring on die {die_name}")]).get("ring")
    if values is None:
        raise RingError(f"ring on die {die_name}: ngspice printed no result line")
    start, end, transition = values.get("start"), values.get("end"), values.get("transition")
    if start is None or end is None or transition is None or not end > start > 0:
        raise RingError(f"ring on die {die_name} does not oscillate, or has fewer than "
                        f"{SKIPPED_PERIODS + COUNTED_PERIODS + 1} rising edges")
    return (end - start) / COUNTED_PERIODS, transition


def check_against_table(ring, table_rise, table_fall, tolerance=CHECK_FRACTION):
    """The period against stages times the inverter's rise plus fall delay from its table."""
    expected = ring.stages * (table_rise + table_fall)
    error = (ring.period - expected) / expected
    if abs(error) > tolerance:
        raise RingError(f"ring period {ring.period * 1e12:.1f} ps is {error * 100:+.1f} % from {ring.stages} stages "
                        f"times the table's rise and fall delay ({expected * 1e12:.1f} ps), more than "
                        f"{tolerance * 100:g} %")
    return error


def check_against_library(ring, library):
    """The ring check with the cell's rise and fall delay at its input capacitance and the ring's transition."""
    cell = library.find("cell", ring.cell)
    if cell is None:
        raise RingError(f"the library has no {ring.cell} to check the ring against")
    time_unit = kit.parse_unit(library.value("time_unit") or "", "s")
    load_unit = kit.parse_unit("".join(library.complex("capacitive_load_unit") or []), "F")
    capacitance = float(cell.find("pin", "A").value("capacitance")) * load_unit + ring.wire
    templates = templates_of(library)
    delays = []
    for name in ("cell_rise", "cell_fall"):
        table = Table.from_group(resolve(library, f"{ring.cell}/Y/timing[related_pin=A]/{name}")[1], templates)
        delays.append(table.lookup(ring.transition / time_unit, capacitance / load_unit) * time_unit)
    return check_against_table(ring, *delays)
