"""Scale figures"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from usher_tables import kit, measure, ring

DIES = ("mos_tt", "mos_ss", "mos_ff", "mid_ss", "mid_ff")
SCALED_DIES = ("mos_ss", "mos_ff", "mid_ss", "mid_ff")
CALIBRATION = {"mid_ss": "mos_ss", "mid_ff": "mos_ff"}
CELLS = ("sg13g2_inv_1", "sg13g2_dfrbp_1", "sg13g2_dllr_1", "sg13g2_slgcp_1")
SLEWS = (0.0186, 0.216, 2.5074)  # ns
LOADS = (0.001, 0.0173, 0.3)  # pF
POINTS = [(slew, load) for slew in SLEWS for load in LOADS]
WORKERS = 4
BOUND_FRACTION = 0.05
BOUND_FLOOR_S = 2e-12

# cell, related pin, output, timing type, output edge
ARCS = (
    ("sg13g2_inv_1", "A", "Y", "combinational", "rise"),
    ("sg13g2_inv_1", "A", "Y", "combinational", "fall"),
    ("sg13g2_dfrbp_1", "CLK", "Q", "rising_edge", "rise"),
    ("sg13g2_dfrbp_1", "CLK", "Q", "rising_edge", "fall"),
    ("sg13g2_dfrbp_1", "RESET_B", "Q", "clear", "fall"),
    ("sg13g2_dllr_1", "D", "Q", "combinational", "rise"),
    ("sg13g2_dllr_1", "D", "Q", "combinational", "fall"),
    ("sg13g2_dllr_1", "RESET_B", "Q", "clear", "fall"),
    ("sg13g2_slgcp_1", "CLK", "GCLK", "combinational", "rise"),
    ("sg13g2_slgcp_1", "CLK", "GCLK", "combinational", "fall"),
)


def log(text):
    print(text, flush=True)


def ring_period(root, facts, base, die):
    log(f"ring {die}: start")
    period = ring.simulate(root, die, facts, base / die / "ring").period
    log(f"ring {die}: {period * 1e12:.2f} ps")
    return period


def cell_values(root, facts, base, die, cell):
    """Largest delay and largest transition over side states, by (arc, point), in seconds."""
    log(f"{die} {cell}: start")
    section, params = kit.die(root, die)
    job = measure.make_job(facts, cell, section, SLEWS, LOADS, base / die / cell, kit.cell_netlist(root, cell), params)
    job.prepare(root.root)
    chosen, windows = measure.probe_alone(job)
    edges = measure.timing_points(job, POINTS, chosen, windows)

    values = {}
    for edge in edges:
        arc = (cell, edge["related"], edge["output"], edge["timing_type"], edge["output_edge"])
        if arc not in ARCS:
            continue
        key = (arc, (edge["slew"], edge["load"]))
        delay, transition = values.get(key, (0.0, 0.0))
        values[key] = (max(delay, edge["delay"]), max(transition, edge["transition"]))
    missing = [(arc, point) for arc in ARCS if arc[0] == cell for point in POINTS if (arc, point) not in values]
    if missing:
        raise RuntimeError(f"{die} {cell}: no edge for {missing[0]}")
    log(f"{die} {cell}: done")
    return values


def arc_name(arc):
    cell, related, output, _, edge = arc
    return f"{cell} {related} to {output} {edge}"


def within(scaled, direct):
    return abs(scaled - direct) <= max(BOUND_FRACTION * direct, BOUND_FLOOR_S)


def main():
    parser = argparse.ArgumentParser(
        description="Compare the plain and the sensitivity scale with direct runs of four cells at five dies")
    parser.add_argument("output", type=Path, help="folder for the ring and cell runs of every die")
    base = parser.parse_args().output
    base.mkdir(parents=True, exist_ok=True)
    root = kit.Kit.from_env()
    facts = kit.read_kit_facts("build/kit/typ.json")
    start = time.monotonic()

    # Run rings and cells, four ngspice processes at most
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ring_runs = {die: pool.submit(ring_period, root, facts, base, die) for die in DIES}
        cell_runs = {(die, cell): pool.submit(cell_values, root, facts, base, die, cell)
                     for die in DIES for cell in CELLS}
    failed = [(name, run.exception()) for name, run in [*ring_runs.items(), *cell_runs.items()] if run.exception()]
    for name, error in failed:
        log(f"failed: {name}: {error}")
    if failed:
        sys.exit(1)
    log(f"all runs done in {time.monotonic() - start:.0f} s")

    periods = {die: run.result() for die, run in ring_runs.items()}
    direct = {die: {} for die in DIES}
    for (die, _), run in cell_runs.items():
        direct[die].update(run.result())

    # Print ring periods and factors
    factor = {die: periods[die] / periods["mos_tt"] for die in DIES}
    weight = {die: (factor[die] - 1) / (factor[calibration] - 1) for die, calibration in CALIBRATION.items()}
    log("\n| die | ring period (ps) | k | a |")
    log("|---|---|---|---|")
    for die in DIES:
        shown = f"{weight[die]:.4f}" if die in weight else ""
        log(f"| {die} | {periods[die] * 1e12:.2f} | {factor[die]:.4f} | {shown} |")

    # Compare both scales at every point
    errors = {}
    for arc in ARCS:
        for point in POINTS:
            for quantity in (0, 1):
                typical = direct["mos_tt"][(arc, point)][quantity]
                for die in SCALED_DIES:
                    measured = direct[die][(arc, point)][quantity]
                    plain = factor[die] * typical
                    errors[("plain", die, quantity, arc, point)] = ((plain - measured) / measured, within(plain, measured))
                    if die in CALIBRATION:
                        calibrated = direct[CALIBRATION[die]][(arc, point)][quantity]
                        sensitive = typical + weight[die] * (calibrated - typical)
                        errors[("sensitivity", die, quantity, arc, point)] = (
                            (sensitive - measured) / measured, within(sensitive, measured))

    # Print the worst error of each arc
    columns = [("plain", die) for die in SCALED_DIES] + [("sensitivity", die) for die in CALIBRATION]
    for quantity, title in ((0, "delay"), (1, "transition")):
        log(f"\nWorst {title} error, with the point (ns, pF) where it sits; * marks a miss of the bound\n")
        log("| arc | " + " | ".join(f"{scale} {die}" for scale, die in columns) + " |")
        log("|---|" + "---|" * len(columns))
        for arc in ARCS:
            cells = []
            for scale, die in columns:
                point = max(POINTS, key=lambda point: abs(errors[(scale, die, quantity, arc, point)][0]))
                error, good = errors[(scale, die, quantity, arc, point)]
                cells.append(f"{error * 100:+.1f} %{'' if good else '*'} ({point[0]:g}, {point[1]:g})")
            log(f"| {arc_name(arc)} | " + " | ".join(cells) + " |")

    # Count misses at the halfway dies
    total = len(ARCS) * len(POINTS)
    log(f"\nEntries (arc, point) outside the bound, of {total} at each die\n")
    log("| die | quantity | plain | sensitivity |")
    log("|---|---|---|---|")
    for die in CALIBRATION:
        for quantity, title in ((0, "delay"), (1, "transition")):
            misses = [sum(not errors[(scale, die, quantity, arc, point)][1] for arc in ARCS for point in POINTS)
                      for scale in ("plain", "sensitivity")]
            log(f"| {die} | {title} | {misses[0]} | {misses[1]} |")


if __name__ == "__main__":
    main()
