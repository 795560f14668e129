"""Transition gaps of the side states"""

import argparse
import sys
from pathlib import Path

from usher_tables import cli, grids, kit, measure
from usher_tables.stimulus import side_states


def arc_gaps(job, bound):
    """Largest share of the arc limit by which an arc's largest transition lies above its slowest state's own."""
    runs = measure.probe(job)
    analyses = [run for _, _, run in runs]
    text = measure.deck_text(job.cell, job.ports, job.conditions, analyses, job.title("probe"))
    results = measure.run_deck(job.run_dir, "probe.sp", text, analyses)
    states = side_states(job.cell)
    found = {}
    for state, corner, run in runs:
        for edge in measure.edges_of_run(run, results[run.label], job.conditions, run.where):
            if edge["related"] not in states:
                continue
            key = (edge["related"], edge["output"], edge["timing_type"], edge["when"], edge["output_edge"])
            found.setdefault(key, {}).setdefault(state, {})[corner] = edge
    gaps = {}
    for key, by_state in found.items():
        complete = [by_corner for by_corner in by_state.values() if len(by_corner) == 4]
        delays = [[by_corner[corner]["delay"] for corner in range(4)] for by_corner in complete]
        transitions = [[by_corner[corner]["transition"] for corner in range(4)] for by_corner in complete]
        shares = [((largest - own) / bound.allowed(own), corner, largest, own) for corner, (largest, own, _)
                  in enumerate(measure.slowest_state_gaps(delays, transitions, bound))]
        gaps[key] = max(shares)
    return gaps


def main():
    parser = argparse.ArgumentParser(description="gap between the largest transition of each arc over its side "
                                                 "states and its slowest state's own, at the four grid corners")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("output", type=Path, help="folder for the probe's runs")
    parser.add_argument("--build", type=Path, default=cli.BUILD, help="build folder with the corner's kit facts")
    arguments = parser.parse_args()
    print(f"transition gaps: {arguments.cell} at {arguments.corner}", flush=True)
    try:
        _, job = cli.job_for(arguments.corner, arguments.cell,
                             run_dir=arguments.output / arguments.corner / arguments.cell, build=arguments.build)
    except (cli.UsherError, kit.KitError, measure.MeasureError) as error:
        sys.exit(f"transition gaps: {error}")
    job.prepare(kit.Kit.from_env().root)
    bound = grids.Bound.from_limits(grids.LIMITS_FILE)
    corners = measure.grid_corners(job)
    for (related, output, timing_type, when, edge), (share, corner, largest, own) in sorted(arc_gaps(job, bound).items()):
        slew, load = corners[corner]
        print(f"{arguments.cell} {arguments.corner} {measure.arc_name(related, output, timing_type, when)} "
              f"{edge}_transition: {share:.2f} of the limit at {slew:g} ns and {load:g} pF "
              f"(largest {largest * 1e12:.2f} ps, slowest state {own * 1e12:.2f} ps)", flush=True)


if __name__ == "__main__":
    main()
