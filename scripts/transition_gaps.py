"""Transition gaps of the side states"""

import argparse
import sys
from pathlib import Path

from usher_tables import cli, grids, kit, measure


def arc_gaps(job, bound):
    """Largest share of the arc limit by which an arc's largest transition lies above its slowest state's own."""
    runs = measure.probe(job)
    analyses = [run for _, _, run in runs]
    text = measure.deck_text(job.cell, job.ports, job.conditions, analyses, job.title("probe"))
    edges = measure.probe_edges(job, runs, measure.run_deck(job.run_dir, "probe.sp", text, analyses))
    gaps = {}
    for pin, arc, name, _, measured in measure.probe_arcs(job, edges):
        for output_edge in measure.output_edges(measured):
            delays, transitions = measure.edge_series(job, name, measured, output_edge)
            gaps[(pin, *arc, output_edge)] = max(
                ((largest - own) / bound.allowed(own), corner, largest, own)
                for corner, (largest, own, _) in enumerate(measure.slowest_state_gaps(delays, transitions, bound)))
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
