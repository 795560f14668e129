"""Figures of the method document"""

import argparse
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

from usher_tables import cli, kit, measure, stimulus

CELL = "sg13g2_dfrbp_1"
CORNER = "typ"
PLAIN_CAPACITOR = Path("tests/cases/measure/plain_cap.sp")


def cell_job(build, folder, netlist=None):
    _, job = cli.job_for(CORNER, CELL, run_dir=build / folder)
    if netlist is not None:
        job.netlist = netlist
    job.prepare(kit.Kit.from_env().root)
    return job


def point_edges(job, points, chosen, windows, deck, tmax=measure.TIMING_STEP_S, edit=None):
    """Edges at each point, as in measure.timing_points, with each run's text open to an edit."""
    conditions = job.conditions
    runs = []
    for index, (slew, load) in enumerate(points):
        sequence = measure.cell_sequence(job.cell, conditions, job.si_slew(slew), job.si_load(load),
                                         job.si_slew(job.slews[0]), chosen, windows)
        run = measure.timing_run(f"point:{index}", job.cell, conditions, sequence, job.si_load(load), tmax)
        run.where = f"{CELL} at input transition {slew:g}, load {load:g}"
        if edit:
            run.text = edit(run.text)
        runs.append(run)
    text = measure.deck_text(job.cell, job.ports, conditions, runs, job.title("timing"))
    results = measure.run_deck(job.run_dir, deck, text, runs)
    return [measure.edges_of_run(run, results.get(run.label, {}), conditions, run.where) for run in runs]


def find(edges, related, output, output_edge, side=None):
    found = [edge for edge in edges if edge["related"] == related and edge["output"] == output
             and edge["output_edge"] == output_edge and (side is None or edge["side"] == side)]
    if len(found) != 1:
        raise SystemExit(f"method figures: {len(found)} edges of {related} to {output} {output_edge} {side or ''}")
    return found[0]


def without_marks(text):
    return re.sub(r"^(alter @VSTEP\d+\[pwl\] = ).*$", r"\1[ 0 0 ]", text, flags=re.M)


def percent(value, reference):
    return (value - reference) / reference * 100


# Studies


def study_qn_load(build):
    point = (0.0186, 0.039)
    job = cell_job(build, "run")
    chosen, windows = measure.probe_alone(job)

    # Load Q_N, then leave it open
    loaded = point_edges(job, [point], chosen, windows, "loaded.sp")[0]
    opened = point_edges(job, [point], chosen, windows, "open.sp",
                         edit=lambda text: re.sub(r"^alter CLOAD_Q_N = .*$", "alter CLOAD_Q_N = 0", text, flags=re.M))[0]

    rise_loaded = find(loaded, "CLK", "Q", "rise")["delay"]
    rise_open = find(opened, "CLK", "Q", "rise")["delay"]
    print(f"CLK to Q rise at {point[0]:g} ns, {point[1]:g} pF: "
          f"{rise_open * 1e12:.1f} ps with Q_N open, {rise_loaded * 1e12:.1f} ps with Q_N loaded")


def study_side_state(build):
    point = (0.0186, 0.18)
    job = cell_job(build, "run")
    states = measure.side_states(job.cell)["RESET_B"]

    # Probe every state at the four grid corners
    probe_runs = measure.probe(job)
    runs = [run for _, _, run in probe_runs]
    results = measure.run_deck(job.run_dir, "probe.sp", measure.deck_text(job.cell, job.ports, job.conditions, runs,
                                                                          job.title("probe")), runs)
    chosen, windows = measure.probe_results(job, probe_runs, results)

    # Keep the state slowest over the smallest and the largest corner, the old rule
    corners = {0: "smallest", 3: "largest"}
    delays = {}
    for state_index, corner_index, run in probe_runs:
        if corner_index in corners:
            edges = measure.edges_of_run(run, results[run.label], job.conditions, run.where)
            delays[(state_index, corner_index)] = find(edges, "RESET_B", "Q_N", "rise")["delay"]
    for state_index, state in enumerate(states):
        print(f"RESET_B to Q_N, {stimulus.side_text(state)}: " + ", ".join(
            f"{delays[(state_index, corner)] * 1e12:.1f} ps at the {name} corner" for corner, name in corners.items()))
    pick = max(range(len(states)), key=lambda index: sum(delays[(index, corner)] for corner in corners))
    old = stimulus.side_text(states[pick])
    print(f"old rule keeps {old}, the current rule keeps "
          + "; ".join(stimulus.side_text(state) for state in chosen["RESET_B"]))

    # Measure every state at the point
    edges = point_edges(job, [point], {"RESET_B": states}, windows, "point.sp")[0]
    found = {stimulus.side_text(state): find(edges, "RESET_B", "Q_N", "rise", stimulus.side_text(state))["delay"]
             for state in states}
    for side, delay in found.items():
        print(f"RESET_B to Q_N at {point[0]:g} ns, {point[1]:g} pF, {side}: {delay * 1e12:.1f} ps")
    slowest = max(found, key=found.get)
    print(f"old rule state {old} is {-percent(found[old], found[slowest]):.1f} % faster than the slowest ({slowest})")


def study_marks(build):
    points = [(0.0186, 0.0066), (0.174, 0.039), (0.6408, 0.108)]
    probe_job = cell_job(build, "probe")
    chosen, windows = measure.probe_alone(probe_job)
    cases = {"20 ps with marks": (measure.TIMING_STEP_S, None),
             "0.2 ps without marks": (0.2e-12, without_marks),
             "2 ps without marks": (2e-12, without_marks)}

    # Run the three cases side by side, one folder each
    def run_case(index, name):
        tmax, edit = cases[name]
        job = cell_job(build, f"case{index}")
        start = time.monotonic()
        try:
            edges = point_edges(job, points, chosen, windows, "timing.sp", tmax, edit)
        except measure.MeasureError as error:
            edges = str(error)
        return edges, time.monotonic() - start

    with ThreadPoolExecutor(len(cases)) as pool:
        done = dict(zip(cases, pool.map(run_case, range(len(cases)), cases)))

    reference = done["0.2 ps without marks"][0]
    for name, (edges, seconds) in done.items():
        if isinstance(edges, str) or isinstance(reference, str):
            print(f"{name}: {seconds:.1f} s wall, no comparison ({edges if isinstance(edges, str) else reference})")
            continue
        worst = {"transition": (0.0, 0.0), "delay": (0.0, 0.0)}
        for point_index, point in enumerate(edges):
            for edge in point:
                match = find(reference[point_index], edge["related"], edge["output"], edge["output_edge"], edge["side"])
                for quantity in worst:
                    difference = abs(edge[quantity] - match[quantity])
                    worst[quantity] = max(worst[quantity], (difference, difference / match[quantity] * 100))
        print(f"{name}: {seconds:.1f} s wall, largest difference to 0.2 ps " + ", ".join(
            f"{quantity} {value * 1e12:.3f} ps ({share:.2f} %)" for quantity, (value, share) in worst.items()))


def study_capacitor(build):
    facts = kit.read_kit_facts(cli.facts_path(CORNER))
    conditions = measure.Conditions.from_facts(facts["header"], kit.corner(CORNER).process)
    cell = SimpleNamespace(name="plain_cap", inputs=["A"], outputs={}, idle={"A": 0}, cleared={"A": 0})
    job = measure.CellJob(cell, ["A", "VDD", "VSS"], conditions, [0.0186, 2.5074], [0.001, 0.3],
                          build / "run", PLAIN_CAPACITOR.read_text())
    job.prepare(kit.Kit.from_env().root)

    # Measure the charge of each edge with and without the marks
    for name, edit in (("with marks", None), ("without marks", without_marks)):
        run = measure.capacitance_run(job, "A")
        if edit:
            run.text = edit(run.text)
        text = measure.deck_text(cell, job.ports, conditions, [run], "* plain capacitor")
        results = measure.run_deck(job.run_dir, f"{name.replace(' ', '_')}.sp", text, [run])
        for row in measure.capacitance_values(run, results[run.label], conditions, "plain_cap"):
            print(f"2 fF capacitor {name}, {row['edge']}: {row['capacitance'] * 1e15:.4f} fF, "
                  f"{percent(row['capacitance'], 2e-15):+.2f} %")


def study_leakage_average(build):
    boundaries = [0.02e-6, 0.1e-6, 0.3e-6, 1e-6, 2e-6, 4e-6, 6e-6, 8e-6, 10e-6]
    job = cell_job(build, "run")
    cell, conditions = job.cell, job.conditions
    states = measure.leakage_states(cell)
    picked = [index for index, (inputs, _) in enumerate(states) if inputs == {"CLK": 0, "D": 0, "RESET_B": 1}]

    # Solve the operating points as the project does
    sequence_run = measure.leakage_run(job, states)
    results = measure.run_deck(job.run_dir, "prepare.sp", measure.deck_text(
        cell, job.ports, conditions, [sequence_run], job.title("leakage states")), [sequence_run])
    deck, leakage_runs = measure.leakage_deck(job, states, sequence_run, results[sequence_run.label])
    points = measure.run_deck(job.run_dir, "leakage.sp", deck, leakage_runs)

    # Hold each state after the same sequence and average the supply current
    fast_ramp = conditions.ramp(job.si_slew(job.slews[0]), "rise")
    quiet = fast_ramp + measure.QUIET_S
    average = measure.measure_blocks()["average"]
    runs = []
    for index in picked:
        inputs, stored = states[index]
        sequence = measure.Sequence(conditions.vdd, cell.cleared, measure.QUIET_S)
        sequence.step(cell.idle, fast_ramp, quiet)
        sequence.step(cell.data_for(stored), fast_ramp, quiet)
        sequence.step({cell.clock: cell.clock_on}, fast_ramp, quiet)
        sequence.step({cell.clock: inputs[cell.clock]}, fast_ramp, quiet)
        hold = sequence.step({name: level for name, level in inputs.items() if name != cell.clock}, fast_ramp,
                             boundaries[-1])
        begin = hold.start + fast_ramp
        measures, names = [], {}
        for number, (first, last) in enumerate(zip(boundaries, boundaries[1:])):
            name = f"w{number}"
            measures.append(measure.render(average, {"name": name, "source": "VVDD", "start": f"{begin + first:.6e}",
                                                     "stop": f"{begin + last:.6e}"}))
            names[name] = (first, last)
        alters = [f"alter @V{pin}[pwl] = [ {sequence.pwl(pin)} ]" for pin in cell.inputs]
        alters += [f"alter CLOAD_{output} = 0" for output in cell.outputs]
        alters += [f"alter @VSTEP{number}[pwl] = [ 0 0 ]" for number in range(measure.MARK_SOURCES)]
        label = f"hold:{index}"
        runs.append(measure.Run(label, measure.run_text(label, alters, sequence, measure.LEAKAGE_STEP_S, measures,
                                                        names), names))
    held = measure.run_deck(job.run_dir, "hold.sp", measure.deck_text(cell, job.ports, conditions, runs,
                                                                       job.title("leakage hold")), runs)

    for index, run in zip(picked, runs):
        _, when = measure.state_when(cell, *states[index])
        operating = -points[f"state:{index}"]["current"]
        print(f"{when}: supply current at the operating point {operating * 1e12:.2f} pA")
        for name, (first, last) in run.names.items():
            value = -held[run.label][name]
            print(f"{when}: average from {first * 1e6:g} to {last * 1e6:g} us {value * 1e12:.2f} pA, "
                  f"{percent(value, operating):+.1f} % of the operating point")


def doubled_length(netlist, device):
    def double(line):
        return re.sub(r"\bl=([\d.]+)n", lambda match: f"l={2 * float(match.group(1)):.2f}n", line)
    lines = [double(line) if line.split()[:1] == [device] else line for line in netlist.splitlines()]
    if lines == netlist.splitlines():
        raise SystemExit(f"method figures: {device} not found in the netlist")
    return "\n".join(lines) + "\n"


def study_netlist_fault(build):
    points = [(0.174, 0.001), (0.0186, 0.039)]
    probe_job = cell_job(build, "probe")
    chosen, windows = measure.probe_alone(probe_job)
    netlists = {"kit": probe_job.netlist,
                "XN8 doubled": doubled_length(probe_job.netlist, "XN8"),
                "XP8 doubled": doubled_length(probe_job.netlist, "XP8")}

    # Run every netlist with the kit netlist's windows, one folder each
    def run_netlist(index, name):
        job = cell_job(build, f"netlist{index}", netlists[name])
        return point_edges(job, points, chosen, windows, "timing.sp")

    with ThreadPoolExecutor(len(netlists)) as pool:
        done = dict(zip(netlists, pool.map(run_netlist, range(len(netlists)), netlists)))

    for point_index, (slew, load) in enumerate(points):
        for output_edge in ("rise", "fall"):
            reference = find(done["kit"][point_index], "CLK", "Q", output_edge)["delay"]
            moved = ", ".join(
                f"{name} {percent(find(done[name][point_index], 'CLK', 'Q', output_edge)['delay'], reference):+.1f} %"
                for name in netlists if name != "kit")
            print(f"CLK to Q {output_edge} at {slew:g} ns, {load:g} pF: kit {reference * 1e12:.1f} ps, {moved}")


def study_transition_rule(build):
    point = (0.6408, 0.001)
    job = cell_job(build, "run")
    states = measure.side_states(job.cell)["RESET_B"]
    _, windows = measure.probe_alone(job)

    # Every state at one point: the delay of the slowest state against the largest transition
    edges = point_edges(job, [point], {"RESET_B": states}, windows, "point.sp")[0]
    found = {stimulus.side_text(state): find(edges, "RESET_B", "Q", "fall", stimulus.side_text(state)) for state in states}
    for side, edge in found.items():
        print(f"RESET_B to Q fall at {point[0]:g} ns, {point[1]:g} pF, {side}: delay {edge['delay'] * 1e12:.2f} ps, "
              f"transition {edge['transition'] * 1e12:.2f} ps")
    slowest = max(found, key=lambda side: found[side]["delay"])
    largest = max(edge["transition"] for edge in found.values())
    print(f"slowest state {slowest}: its own transition {found[slowest]['transition'] * 1e12:.2f} ps, "
          f"largest over the states {largest * 1e12:.2f} ps")


STUDIES = {
    "qn-load": study_qn_load,
    "side-state": study_side_state,
    "marks": study_marks,
    "capacitor": study_capacitor,
    "leakage-average": study_leakage_average,
    "netlist-fault": study_netlist_fault,
    "transition-rule": study_transition_rule,
}


def main():
    parser = argparse.ArgumentParser(description=f"studies of the method document on {CELL} at {CORNER}")
    parser.add_argument("study", choices=STUDIES, help="study to run")
    parser.add_argument("output", type=Path, help="folder for the study's runs")
    arguments = parser.parse_args()
    print(f"method figures: {arguments.study}", flush=True)
    STUDIES[arguments.study](arguments.output)


if __name__ == "__main__":
    main()
