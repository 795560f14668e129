"""Session cost: one ngspice session against one process a grid point"""

import argparse
import time
from pathlib import Path

from usher_tables import cli, kit, measure

CELL = "sg13g2_dfrbp_1"
CORNER = "typ"


def main():
    parser = argparse.ArgumentParser(
        description=f"Time the {CELL} grid in one ngspice session and in one ngspice process a grid point")
    parser.add_argument("output", type=Path, help="folder for the probe, the session and the runs of single points")
    build = parser.parse_args().output
    root = kit.Kit.from_env().root

    # Probe once, shared by both ways
    _, job = cli.job_for(CORNER, CELL, run_dir=build / "probe")
    job.prepare(root)
    chosen, windows = measure.probe_alone(job)
    points = [(slew, load) for slew in job.slews for load in job.loads]
    print(f"session cost: {CELL}, {len(points)} grid points", flush=True)

    # One session for the whole table
    _, session = cli.job_for(CORNER, CELL, run_dir=build / "session")
    session.prepare(root)
    start = time.monotonic()
    together = measure.timing_points(session, points, chosen, windows)
    one_session = time.monotonic() - start
    print(f"one session: {one_session:.1f} s", flush=True)

    # One process a grid point
    start = time.monotonic()
    apart = []
    for index, point in enumerate(points):
        _, single = cli.job_for(CORNER, CELL, run_dir=build / f"point{index}")
        single.prepare(root)
        apart += measure.timing_points(single, [point], chosen, windows)
    per_point = time.monotonic() - start
    print(f"one process a point: {per_point:.1f} s", flush=True)

    # Both ways must give the same numbers
    key = lambda edge: (edge["slew"], edge["load"], edge["related"], edge["output"], edge["output_edge"], edge["side"])
    first = {key(edge): edge["delay"] for edge in together}
    second = {key(edge): edge["delay"] for edge in apart}
    if first.keys() != second.keys():
        raise SystemExit("session cost: the two ways measured different edges")
    worst = max(abs(first[name] - second[name]) for name in first)
    print(f"largest delay difference between the two ways: {worst * 1e12:.3f} ps")
    print(f"| {CELL}, {len(points)} points | {one_session:.0f} s | {per_point:.0f} s | {per_point / one_session:.2f} |")


if __name__ == "__main__":
    main()
