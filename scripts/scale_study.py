"""Scale study: k*D(S, C) against k*D(S/k, C) on sg13g2_inv_1"""

import argparse
from pathlib import Path

from usher_tables import kit
from usher_tables.decks.rundir import prepare_run_dir, run_ngspice

STAGES = 11
TRANSITION = 2.5074e-9
LOAD = 1e-15
DECK = """* ring and inverter at {process}
.lib cornerMOSlv.lib {process}
.include cells.sp
.temp {temp}
VVDD VDD 0 {vdd}
{ring}
.ic v(n0)=0
VA A 0 PWL(0 0 1n 0 {rise_end:.6e} {vdd} 30n {vdd} {fall_end:.6e} 0)
XINV Y A VDD 0 sg13g2_inv_1
CY Y 0 {load:.6e}
VB B 0 PWL(0 0 1n 0 {short_rise_end:.6e} {vdd} 30n {vdd} {short_fall_end:.6e} 0)
XSHORT Z B VDD 0 sg13g2_inv_1
CZ Z 0 {load:.6e}
.control
pre_osdi ./psp103.osdi
pre_osdi ./psp103_nqs.osdi
set num_threads=1
tran 1p 40n 0 5p uic
meas tran t3 when v(n0)={half} rise=4
meas tran t8 when v(n0)={half} rise=9
meas tran fall trig v(A) val={half} rise=1 targ v(Y) val={half} fall=1 td=1n
meas tran rise trig v(A) val={half} fall=1 targ v(Y) val={half} rise=1 td=30n
meas tran short_fall trig v(B) val={half} rise=1 targ v(Z) val={half} fall=1 td=1n
meas tran short_rise trig v(B) val={half} fall=1 targ v(Z) val={half} rise=1 td=30n
echo "USHER period=$&t8 start=$&t3 fall=$&fall rise=$&rise short_fall=$&short_fall short_rise=$&short_rise"
.endc
.end
"""


def simulate(base, kit_root, facts, process, short_factor):
    header = facts["header"]
    vdd, temp = header["nom_voltage"], header["nom_temperature"]
    span = (header["thresholds"]["slew_upper_threshold_pct_rise"] - header["thresholds"]["slew_lower_threshold_pct_rise"]) / 100
    ramp = TRANSITION / header["slew_derate_from_library"] / span
    ring = "\n".join(f"XR{index} n{(index + 1) % STAGES} n{index} VDD 0 sg13g2_inv_1" for index in range(STAGES))
    run_dir = base / process
    run_dir.mkdir(parents=True, exist_ok=True)
    prepare_run_dir(run_dir, kit_root)
    (run_dir / "cells.sp").write_text(kit.cell_netlist(kit.Kit.from_env(), "sg13g2_inv_1"))
    deck = DECK.format(process=process, temp=temp, vdd=vdd, ring=ring, half=vdd / 2, load=LOAD,
                       rise_end=1e-9 + ramp, fall_end=30e-9 + ramp,
                       short_rise_end=1e-9 + ramp / short_factor, short_fall_end=30e-9 + ramp / short_factor)
    (run_dir / "study.sp").write_text(deck)
    output = run_ngspice(run_dir, "study.sp")
    line = next(line for line in output.splitlines() if line.startswith("USHER "))
    values = {}
    for item in line.split()[1:]:
        name, _, value = item.partition("=")
        if not value:
            raise SystemExit(f"scale study: {name} not measured at {process}")
        values[name] = float(value)
    values["period"] = (values["period"] - values["start"]) / 5
    return values


def main():
    parser = argparse.ArgumentParser(
        description="Compare k*D(S, C) and k*D(S/k, C) of sg13g2_inv_1 at mos_tt with its delay at mos_ss")
    parser.add_argument("output", type=Path, help="folder for the runs at mos_tt and mos_ss")
    base = parser.parse_args().output
    kit_root = kit.Kit.from_env().root
    facts = kit.kit_facts(kit.Kit.from_env(), "typ", ["sg13g2_inv_1"])
    typical = simulate(base, kit_root, facts, "mos_tt", 1.0)
    slow = simulate(base, kit_root, facts, "mos_ss", 1.0)
    factor = slow["period"] / typical["period"]
    typical_short = simulate(base, kit_root, facts, "mos_tt", factor)
    print(f"ring of {STAGES} sg13g2_inv_1: {typical['period'] * 1e12:.1f} ps at mos_tt, "
          f"{slow['period'] * 1e12:.1f} ps at mos_ss, k = {factor:.3f}")
    print(f"sg13g2_inv_1 at {TRANSITION * 1e9:.4g} ns, {LOAD * 1e15:g} fF")
    print("| edge | mos_ss (ps) | k*D(S) (ps) | error | k*D(S/k) (ps) | error |")
    print("|---|---|---|---|---|---|")
    for edge in ("fall", "rise"):
        direct = slow[edge]
        same = factor * typical[edge]
        shortened = factor * typical_short[f"short_{edge}"]
        print(f"| {edge} | {direct * 1e12:.1f} | {same * 1e12:.1f} | {(same - direct) / direct * 100:+.1f} % | "
              f"{shortened * 1e12:.1f} | {(shortened - direct) / direct * 100:+.1f} % |")


if __name__ == "__main__":
    main()
