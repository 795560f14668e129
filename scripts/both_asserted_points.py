"""Random points of the both-asserted arcs against decks of their own"""

import argparse
import json
import math
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from usher_tables import kit  # noqa: E402
from usher_tables.decks.rundir import prepare_run_dir  # noqa: E402
from usher_tables.liberty import Table, parse_file, templates_of  # noqa: E402
from usher_tables.liberty.operations import resolve  # noqa: E402

CELL = "sg13g2_sdfbbp_1"
NAMES = ("CLK", "D", "SCD", "SCE")
EDGE = 20e-12
SETTLE = 3e-9
ARCS = {
    "assertion to Q rise": ("Q/timing[related_pin=SET_B,timing_type=preset,when=!RESET_B]/cell_rise", "fall", "Q", "rise"),
    "assertion to Q_N fall": ("Q_N/timing[related_pin=SET_B,timing_type=clear,when=!RESET_B]/cell_fall", "fall", "Q_N", "fall"),
    "release to Q fall": ("Q/timing[related_pin=SET_B,timing_type=clear,when=!RESET_B]/cell_fall", "rise", "Q", "fall"),
    "release to Q_N rise": ("Q_N/timing[related_pin=SET_B,timing_type=preset,when=!RESET_B]/cell_rise", "rise", "Q_N", "rise"),
}

DECK = """* {cell} SET_B asserted and released with RESET_B held low, in every level of CLK, D, SCD and SCE
.lib cornerMOSlv.lib {process}
.include {spice}
.temp {temp}

VVDD VDD 0 {vdd}
{sources}

XDUT Q Q_N CLK D RESET_B SCD SCE SET_B VDD 0 {cell}
CQ Q 0 {load}
CQN Q_N 0 {load}

.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran 2p {stop} 0 2p
{measures}
echo "POINT {echoes}"
quit
.endc
.end
"""


def timeline(ramp):
    """Start of SET_B's fall and rise within a state, and the length of a state."""
    fall = 2e-9
    rise = fall + ramp + SETTLE
    return fall, rise, rise + ramp + SETTLE + 1.2e-9


def stimulus(vdd, ramp):
    """Sources of the 16 states: RESET_B clears and stays low, the side levels are set, SET_B falls and rises."""
    fall, rise, period = timeline(ramp)
    sources = {name: [(0, 0)] for name in ("RESET_B", "SET_B", *NAMES)}
    sources["RESET_B"], sources["SET_B"] = [(0, vdd)], [(0, vdd)]

    def move(name, time, level, length=EDGE):
        sources[name] += [(time, sources[name][-1][1]), (time + length, level)]

    for index in range(16):
        start = index * period
        levels = dict(zip(NAMES, (index >> 3 & 1, index >> 2 & 1, index >> 1 & 1, index & 1)))
        move("RESET_B", start + 0.2e-9, 0)
        if levels["CLK"]:
            move("CLK", start + 1.0e-9, vdd)
        for position, name in enumerate(NAMES[1:]):
            if levels[name]:
                move(name, start + 1.4e-9 + 0.1e-9 * position, vdd)
        move("SET_B", start + fall, 0, ramp)
        move("SET_B", start + rise, vdd, ramp)
        move("RESET_B", start + period - 1.2e-9, vdd)
        for name in NAMES:
            if levels[name]:
                move(name, start + period - 0.6e-9, 0)
    return sources


def run_point(run_dir, root, facts, slew, load):
    """Slowest delay of each arc over the 16 states at one point, in seconds."""
    conditions, header = facts["conditions"], facts["header"]
    vdd = conditions["voltage"]
    thresholds = header["thresholds"]
    span = (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"]) / 100
    ramp = slew * 1e-9 / header["slew_derate_from_library"] / span
    sources = stimulus(vdd, ramp)
    fall, rise, period = timeline(ramp)
    measures, echoes = [], []
    for number, (name, (_, input_edge, output, output_edge)) in enumerate(ARCS.items()):
        for index in range(16):
            label = f"m{number}s{index}"
            trigger = vdd * thresholds[f"input_threshold_pct_{input_edge}"] / 100
            target = vdd * thresholds[f"output_threshold_pct_{output_edge}"] / 100
            # Count edges from the state's own edge of SET_B, so an output level left by power-up never shifts a count
            start = index * period + (fall if input_edge == "fall" else rise) - 0.1e-9
            measures.append(f"meas tran {label} trig v(SET_B) val={trigger:g} td={start:.6e} {input_edge}=1 "
                            f"targ v({output}) val={target:g} td={start:.6e} {output_edge}=1")
            echoes.append(f"{label}=$&{label}")
    text = DECK.format(cell=CELL, process=conditions["process"], spice=root.spice, temp=f"{conditions['temperature']:g}",
                       vdd=f"{vdd:g}", load=f"{load * 1e-12:.6e}", stop=f"{16 * period:.6e}",
                       sources="\n".join(f"V{name} {name} 0 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in points)})"
                                         for name, points in sources.items()),
                       measures="\n".join(measures), echoes=" ".join(echoes))
    run_dir.mkdir(parents=True, exist_ok=True)
    prepare_run_dir(run_dir, root.root)
    (run_dir / "point.sp").write_text(text)
    output = subprocess.run(["ngspice", "-b", "point.sp"], cwd=run_dir, capture_output=True, text=True, timeout=1800).stdout
    found = re.search(r"^POINT (.*)$", output, re.M)
    if not found:
        raise RuntimeError(f"{run_dir}: no result line")
    values = dict(item.split("=") for item in found.group(1).split())
    delays = {}
    for number, name in enumerate(ARCS):
        measured = [float(values[f"m{number}s{index}"]) for index in range(16)]
        delays[name] = max(measured)
    return delays


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, help="folder for the run of every corner and point")
    parser.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"], help="corners to compare")
    parser.add_argument("--points", type=int, default=3, help="points drawn at each corner")
    parser.add_argument("--seed", type=int, default=11, help="seed of the random points")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    arguments = parser.parse_args()
    root = kit.Kit.from_env("ihp-sg13g2")
    output = arguments.output

    # Draw points off the grid, uniform in the logarithm of each axis
    generator = random.Random(arguments.seed)
    jobs = []
    for corner in arguments.corners:
        facts = json.loads((ROOT / "build" / "kit" / f"{corner}.json").read_text())
        library = parse_file(ROOT / "liberty" / corner / f"{CELL}.lib")
        tables = {name: Table.from_group(resolve(library, f"{CELL}/{address}")[1], templates_of(library))
                  for name, (address, *_) in ARCS.items()}
        first = next(iter(tables.values()))
        slews, loads = list(first.index_1), list(first.index_2)
        for number in range(arguments.points):
            while True:
                slew = math.exp(generator.uniform(math.log(slews[0]), math.log(slews[-1])))
                load = math.exp(generator.uniform(math.log(loads[0]), math.log(loads[-1])))
                if min(abs(slew / value - 1) for value in slews) > 0.05 and min(abs(load / value - 1) for value in loads) > 0.05:
                    break
            jobs.append((corner, number, facts, tables, slew, load))

    # Run each point in its own folder, one ngspice thread each
    def run(job):
        corner, number, facts, tables, slew, load = job
        print(f"running {corner} point {number}: {slew:.4g} ns, {load:.4g} pF", flush=True)
        return job, run_point(output / corner / f"point{number}", root, facts, slew, load)

    misses = 0
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for (corner, number, facts, tables, slew, load), delays in pool.map(run, jobs):
            for name, delay in delays.items():
                table = tables[name].lookup(slew, load) * 1e-9
                allowed = max(0.05 * delay, 2e-12)
                misses += abs(table - delay) > allowed
                print(f"{corner} {slew:.4g} ns {load:.4g} pF SET_B {name}: table {table * 1e12:.2f} ps, "
                      f"own deck {delay * 1e12:.2f} ps, {(table - delay) / delay * 100:+.2f} %"
                      f"{'' if abs(table - delay) <= allowed else ' (misses 5 % or 2 ps)'}", flush=True)
    print(f"{len(jobs) * len(ARCS)} comparisons, {misses} outside 5 % or 2 ps")


if __name__ == "__main__":
    main()
