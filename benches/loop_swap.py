"""The loop with behavioural stand-ins swapped for transistor blocks one group at a time, at one corner."""
import argparse
import sys
from pathlib import Path

import numpy as np

from seiq import kit, measure, spice

F_REF = 75e6
N_DIV = 8
F_TARGET = F_REF * N_DIV
STAGES = {
    "pdcp": "transistor bias, pfd, cp and lf; behavioural oscillator and divider",
    "div8": "transistor bias, pfd, cp, lf and div8; behavioural oscillator",
}


def reference(vdd, phase_ps, cycles):
    period = 1 / F_REF
    edges = [period, 2 * period] + [(3 + k) * period + phase_ps * 1e-12 for k in range(cycles)]
    pwl = ["0 0"]
    for edge in edges:
        pwl += [f"{edge:.6e} 0", f"{edge + 100e-12:.6e} {vdd}",
                f"{edge + 0.5 * period:.6e} {vdd}", f"{edge + 0.5 * period + 100e-12:.6e} 0"]
    body = "\n+ ".join(" ".join(pwl[k:k + 4]) for k in range(0, len(pwl), 4))
    return f"vref ref_src 0 pwl(\n+ {body} )\nrref ref_src ref 50\n", edges[-1] + period


def deck(stage, corner, header, netlist, kv, phase_ps, cycles):
    vdd = float(kit.corner(corner)["vdd"])
    source, stop = reference(vdd, phase_ps, cycles)
    # behavioural oscillator: phase in cycles, started so its divided edge lines up with the release
    osc = [f"bph 0 ph i = {F_TARGET} + {kv}*(v(vctrl) - {vdd / 2})",
           "cph ph 0 1"]
    if stage == "pdcp":
        osc += [f"bdiv div_raw 0 v = {vdd / 2}*(1 + tanh(20*sin(2*pi*(v(ph) - 4)/{N_DIV})))",
                "rdiv div_raw div 50"]
        divider = [f"vready ready 0 pwl(0 0 {2 / F_REF + 0.3e-9:.4e} 0 {2 / F_REF + 0.4e-9:.4e} {vdd})"]
        start = 2 / F_REF + 0.3e-9 - 4 / F_TARGET
    else:
        osc += [f"bclk clk_raw 0 v = {vdd / 2}*(1 + tanh(20*sin(2*pi*v(ph))))",
                "rclk clk_raw clk 50"]
        divider = [f"vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})",
                   "xdiv vdd 0 clk ref rst_n div ready cnt div8"]
        start = 0.0
    lines = [f"* seiq loop swap {stage}, {corner}", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", source,
             "xbias vdd 0 ref ibp_osc ibp_cp vmid ref_lost bias",
             "xosc_load ibp_osc ibp_osc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
             "xpfd vdd 0 ref div ready up dn upb dnb pfd",
             f"vcp_en cp_en 0 {vdd}",
             "xcp vdd 0 up dn upb dnb cp_en vctrl vlow vhigh ibp_cp vmid cp",
             "vpre pre 0 0",
             "xlf vctrl 0 pre vmid lf",
             *osc, *divider,
             f".ic v(vctrl)={vdd / 2} v(xlf.zero)={vdd / 2} v(ph)={start * F_TARGET:.4f}",
             ".option method=trap",
             f".tran 5p {stop:.6e} 0 50p",
             spice.control(["run", "wrdata probes.txt v(ref) v(div) v(vctrl)"]),
             ".end"]
    return "\n".join(lines) + "\n", stop


def run(stage, corner, kv, phase_ps=1500, cycles=130):
    workdir = kit.ROOT / "build" / "runs" / f"loop_swap_{stage}_{corner}"
    header, netlist = kit.bench_inputs(corner, ["bias", "pfd", "cp", "lf", "div8"], workdir / "inputs")
    text, stop = deck(stage, corner, header, netlist, kv, phase_ps, cycles)
    log = spice.run(text, workdir, "swap")
    time, values = spice.read_wrdata(workdir / "probes.txt")
    vdd = float(kit.corner(corner)["vdd"])
    ref = measure.crossings(time, values[:, 0], vdd / 2, "rise")
    div = measure.crossings(time, values[:, 1], vdd / 2, "rise")
    ref = ref[(ref > 2.5 / F_REF) & (ref < stop - 0.6 / F_REF)]
    locked = measure.phase_error(ref, div)
    return {"start_error_ps": measure.worst(locked.errors[:3])[0] * 1e12,
            "lock_error_ps": locked.lock_error * 1e12, "lock_ppm": abs(locked.ppm),
            "vctrl_end_v": float(values[-1, 2]), **spice.cost(log)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kv-mhz", type=float, default=65.0, help="oscillator gain of the stand-in")
    parser.add_argument("--stage", action="append", choices=sorted(STAGES))
    parser.add_argument("--record", action="store_true")
    args = parser.parse_args(argv)
    stages = args.stage or list(STAGES)
    report = []
    for stage in stages:
        result = run(stage, args.corner, args.kv_mhz * 1e6)
        block = [f"{stage}: {STAGES[stage]}"] + [f"  {name} = {value:.6g}" for name, value in result.items()]
        print("\n".join(block))
        report += block + [""]
    if args.record:
        out = kit.ROOT / "doc" / "runs" / f"loop_swap_{args.corner}.txt"
        out.write_text(f"Written by `python3 -m benches.loop_swap --corner {args.corner} --record` (make loop-swap).\n"
                       f"Lock from a 1.5 ns phase error over 130 reference cycles, with the stand-in oscillator's\n"
                       f"gain at {args.kv_mhz:g} MHz/V. Transistor blocks are schematic netlists with estimated wire\n"
                       "loads; the full transistor loop is `make loop`.\n\n" + "\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
