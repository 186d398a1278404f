"""Closed loop on transistors: lock from a preset phase error, then a 2% reference frequency step."""
import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from seiq import kit, loopfit, measure, spice

F_REF = 75e6
N_DIV = 8
F_TARGET = F_REF * N_DIV
MID_CODE = 16
TRIM_PORTS = [f"duty_{p}{b}" for p in ("i", "ib", "q", "qb") for b in range(5)] + \
             [f"delay_{p}{b}" for p in ("q", "ib", "qb") for b in range(5)]
OUTPUTS = ["div", "ready", "vlow", "vhigh", "ref_lost", "miss", "cmp"]
# div8's count tap into the band counter's 18 flop clock pins and its clock net (cells/seiq.spice
# carries the wire to the logic)
COUNT = "cnt"
COUNT_LOAD = "42f"
PHASES = ["out_i", "out_ib", "out_q", "out_qb"]


def top_ports():
    text = (kit.ROOT / "cells" / "seiq.spice").read_text()
    match = re.search(r"^\.subckt\s+seiq\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not match:
        raise ValueError("cells/seiq.spice has no .subckt seiq line")
    return match.group(1).replace("\n+", " ").split()


def bits(value, prefix):
    return {f"{prefix}{b}": (value >> b) & 1 for b in range(5)}


def reference_lines(vdd, edges):
    """The reference through 50 ohm with 100 ps edges, rising at each of edges."""
    pwl = ["0 0"]
    for edge in edges:
        pwl += [f"{edge:.6e} 0", f"{edge + 100e-12:.6e} {vdd}",
                f"{edge + 0.5 / F_REF:.6e} {vdd}", f"{edge + 0.5 / F_REF + 100e-12:.6e} 0"]
    body = "\n+ ".join(" ".join(pwl[k:k + 4]) for k in range(0, len(pwl), 4))
    return [f"vref ref_src 0 pwl(\n+ {body} )", "rref ref_src ref 50"]


class Bench:
    """One transistor deck of the whole top level, with the logic's drivers and the serializer's loads."""

    def __init__(self, corner, workdir):
        self.corner = kit.corner(corner)
        self.vdd = float(self.corner["vdd"])
        self.header, self.netlist = kit.bench_inputs(corner)
        self.workdir = Path(workdir)
        self.ports = top_ports()

    def deck(self, levels, waves, ref_edges, stop, ics, probes, measures=(), max_step=30e-12):
        vdd = self.vdd
        lines = [f"* seiq closed loop, {self.corner['name']}",
                 f".include {self.header}", f".include {self.netlist}",
                 f".include {kit.ROOT / 'cells' / 'seiq.spice'}", "",
                 "* supplies: core, logic drivers, serializer",
                 f"vdd vdd 0 {vdd}", f"vlogic vlogic 0 {vdd}", f"vser vser 0 {vdd}", ""]

        # logic drivers through kit buffers: one a moving input, one a level for the held codes
        lines.append("* logic drivers")
        held = set()
        for port in self.ports[3:]:
            if port in OUTPUTS or port in PHASES or port == COUNT:
                continue
            if port in waves:
                lines.append(f"vl_{port} l_{port} 0 pwl({waves[port]})")
                lines.append(f"xb_{port} l_{port} 0 0 vlogic vlogic d_{port} sky130_fd_sc_hd__buf_2")
            elif port in levels:
                held.add(levels[port])
            else:
                raise ValueError(f"no drive for port {port}")
        for level in sorted(held):
            lines.append(f"vl_held{level} l_held{level} 0 {vdd * level}")
            lines.append(f"xb_held{level} l_held{level} 0 0 vlogic vlogic d_held{level} sky130_fd_sc_hd__buf_2")
        lines.append("")

        lines += ["* reference", *reference_lines(vdd, ref_edges), ""]

        # device under test
        nodes = []
        for port in self.ports:
            if port in ("vdd", "vss", "ref", COUNT) or port in OUTPUTS or port in PHASES:
                nodes.append({"vss": "0"}.get(port, port))
            elif port in waves:
                nodes.append(f"d_{port}")
            else:
                nodes.append(f"d_held{levels[port]}")
        lines += ["xtop " + " ".join(nodes) + " seiq", ""]

        # serializer loads: two mux2i_2 select pins and 50 fF of wire a phase
        lines.append("* serializer loads")
        for phase in PHASES:
            for k in range(2):
                lines.append(f"xm_{phase}_{k} 0 vser {phase} 0 0 vser vser y_{phase}_{k} sky130_fd_sc_hd__mux2i_2")
            lines.append(f"cw_{phase} {phase} 0 50f")
        lines.append("* logic inputs on the status outputs")
        for out in OUTPUTS:
            lines.append(f"xr_{out} {out} 0 0 vlogic vlogic r_{out} sky130_fd_sc_hd__buf_2")
        lines.append(f"c_{COUNT} {COUNT} 0 {COUNT_LOAD}")
        lines.append("")

        if ics:
            lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in ics.items()))
        lines += [".option method=trap", f".tran 5p {stop:.6e} 0 {max_step:.3e}"]
        lines += list(measures)
        commands = ["run", "wrdata probes.txt " + " ".join(f"v({p})" for p in probes)]
        lines.append(spice.control(commands))
        lines.append(".end")
        text = "\n".join(lines) + "\n"
        extra = kit.bench_cells(text, self.netlist)
        if extra:
            text = text.replace(f".include {self.netlist}\n", f".include {self.netlist}\n{extra}", 1)
        return text

    def run(self, name, *args, **kwargs):
        text = self.deck(*args, **kwargs)
        folder = self.workdir / name
        log = spice.run(text, folder, name)
        time, values = spice.read_wrdata(folder / "probes.txt")
        return log, time, values


def base_levels(band):
    levels = {"osc_en": 1, "bias_fast": 0, "cp_en": 0, "pre": 0, "rst_n": 0, "qed_en": 0,
              "mode0": 1, "mode1": 1, "mode2": 1, "cmp_clk": 0, "chop": 0, "clr": 0}
    levels.update(bits(band, "band"))
    for port in TRIM_PORTS:
        levels[port] = (MID_CODE >> int(port[-1])) & 1
    return levels


def open_loop_frequency(bench, band, vctrl, index):
    """Ring frequency with the pump off and vctrl held on the filter, from 30 periods of out_i."""
    levels = base_levels(band)
    waves = {"osc_en": f"0 0 1n 0 1.1n {bench.vdd}"}
    ics = {"xtop.vctrl": vctrl, **filter_nodes(vctrl)}
    edges = [10e-9 + k / F_REF for k in range(4)]
    _, time, values = bench.run(f"open_{index:02d}", levels, waves, edges, 40e-9, ics, ["out_i"])
    rises = measure.crossings(time, values[:, 0], bench.vdd / 2, "rise")
    rises = rises[rises > 15e-9]
    return measure.frequency(rises)


def filter_nodes(vctrl):
    """C1's plate starts where vctrl does, so the loop starts without a kick through R."""
    return {"xtop.xlf.zero": vctrl}


def preset(corner):
    """Band code and vctrl preset for a corner, as the logic would hold them after its search."""
    path = kit.ROOT / "tests" / "cases" / "loop_presets.toml"
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise KeyError(f"no loop preset for corner {corner} in {path}")
    return int(table[corner]["band"]), float(table[corner]["vctrl"])


def pick_band(bench):
    """Binary search over the band code at vmid, then the nearer of the two neighbours across 600 MHz."""
    vmid = bench.vdd / 2
    runs = {}

    def freq(code):
        if code not in runs:
            runs[code] = open_loop_frequency(bench, code, vmid, len(runs))
        return runs[code]

    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if freq(trial) <= F_TARGET:
            code = trial
    if freq(code) > F_TARGET:
        best = code
    else:
        best = min([code, min(code + 1, 31)], key=lambda c: abs(freq(c) - F_TARGET))
    return best, runs


def preset_vctrl(bench, band):
    """vctrl for 600 MHz on the chosen band, from two open-loop points."""
    low, high = 0.6, 1.2
    f_low = open_loop_frequency(bench, band, low, 90)
    f_high = open_loop_frequency(bench, band, high, 91)
    kv = (f_high - f_low) / (high - low)
    vctrl = low + (F_TARGET - f_low) / kv
    return float(np.clip(vctrl, 0.45, 1.35)), kv, f_low, f_high


def closed_loop(bench, band, vctrl, phase_ps, settle_cycles, step_pct, step_cycles):
    """Lock from a preset vctrl and phase error, then a reference frequency step."""
    levels = base_levels(band)
    levels["cp_en"] = 1
    t_reset = 20e-9
    waves = {"osc_en": f"0 0 1n 0 1.1n {bench.vdd}",
             "rst_n": f"0 0 {t_reset:.3e} 0 {t_reset + 0.1e-9:.3e} {bench.vdd}",
             "clr": clear_pulses(bench.vdd, settle_cycles + step_cycles + 4)}
    period = 1 / F_REF
    release = 2 * period
    edges = [period, release]
    t = release + period + phase_ps * 1e-12
    for _ in range(settle_cycles):
        edges.append(t)
        t += period
    t_step = t
    for _ in range(step_cycles):
        edges.append(t)
        t += 1 / (F_REF * (1 + step_pct / 100))
    stop = t
    window = (t_step - 32 * period - 0.2 * period, t_step - 0.2 * period)
    meas = [f".meas tran power_w avg par('-v(vdd)*i(vdd)') from={window[0]:.6e} to={window[1]:.6e}"]
    ics = {"xtop.vctrl": vctrl, **filter_nodes(vctrl)}
    log, time, values = bench.run("closed", levels, waves, edges, stop, ics,
                                  ["ref", "div", "xtop.vctrl", "miss"], meas)
    power = spice.measures(log, ["power_w"])["power_w"]
    cost = spice.cost(log)
    return time, values, t_step, window, power, cost


def clear_pulses(vdd, cycles):
    """One clear pulse a logic cycle (four reference cycles), as the logic reads the miss flag."""
    points = ["0 0"]
    for k in range(1, cycles // 4 + 1):
        t = k * 4 / F_REF + 5e-9
        points += [f"{t:.5e} 0", f"{t + 0.1e-9:.5e} {vdd}", f"{t + 2e-9:.5e} {vdd}", f"{t + 2.1e-9:.5e} 0"]
    return " ".join(points)


def figures(bench, time, values, t_step, window, power, step_cycles):
    half = bench.vdd / 2
    ref = measure.crossings(time, values[:, 0], half, "rise")
    div = measure.crossings(time, values[:, 1], half, "rise")
    ref_lock = ref[(ref > 2.5 / F_REF) & (ref < t_step)]
    div_lock = div[(div > 2.5 / F_REF) & (div < t_step + 0.5 / F_REF)]
    locked = measure.phase_error(ref_lock, div_lock)
    start_error, _ = measure.worst(locked.errors[:3])
    found = {}
    if step_cycles:
        fit = loopfit.fit_step(div[div > t_step - 0.5e-6], t_step, F_REF * 0.02)
        found = {"step_fn_mhz": fit["wn"] / 2 / np.pi / 1e6, "step_zeta": fit["zeta"],
                 "step_settle_ns": fit["settle_ns"]}
    return {**found, "start_error_ps": start_error * 1e12, "lock_error_ps": locked.lock_error * 1e12,
            "lock_ppm": abs(locked.ppm), "power_mw": power * 1e3}, locked.errors, ref_lock


def plot(path, time, values, error, ref_lock, corner, t_step=None):
    """Phase error before any step and vctrl; with a step, also the divider's frequency per cycle."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = 3 if t_step is not None else 2
    fig, axes = plt.subplots(rows, 1, figsize=(6, 1.6 + 1.5 * rows), sharex=True)
    top, bottom = axes[0], axes[-1]
    top.plot(ref_lock[:len(error)] * 1e6, error * 1e12, ".-", ms=2, lw=0.6)
    top.axhline(300, color="grey", lw=0.5, ls="--")
    top.axhline(-300, color="grey", lw=0.5, ls="--")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"seiq closed loop on transistors, {corner} (schematic)")
    if t_step is not None:
        div = measure.crossings(time, values[:, 1], values[:, 1].max() / 2, "rise")
        mid, freq = loopfit.cycle_frequency(div[div > 2.5 / F_REF])
        axes[1].plot(mid * 1e6, freq / 1e6, lw=0.6)
        axes[1].axvline(t_step * 1e6, color="grey", lw=0.5, ls="--")
        axes[1].set_ylabel("div (MHz)")
    bottom.plot(time * 1e6, values[:, 2], lw=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--phase-ps", type=float, default=2000)
    parser.add_argument("--settle-cycles", type=int, default=120)
    parser.add_argument("--step-cycles", type=int, default=0)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--search", action="store_true", help="pick band and vctrl by open-loop runs")
    parser.add_argument("--plot")
    parser.add_argument("--record", action="store_true")
    args = parser.parse_args(argv)

    workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"loop_{args.corner}"))
    bench = Bench(args.corner, workdir)
    result = {}
    if args.search:
        band, runs = pick_band(bench)
        vctrl, kv, f_low, f_high = preset_vctrl(bench, band)
        result.update({"kv_mhz_per_v": kv / 1e6, "open_loop_mhz": runs[band] / 1e6})
    else:
        band, vctrl = preset(args.corner)
    band = band if args.band is None else args.band
    vctrl = vctrl if args.vctrl is None else args.vctrl
    time, values, t_step, window, power, cost = closed_loop(bench, band, vctrl, args.phase_ps,
                                                      args.settle_cycles, 2.0, args.step_cycles)
    figures_found, error, ref_lock = figures(bench, time, values, t_step, window, power, args.step_cycles)
    result = {**figures_found, "band": band, "vctrl_preset_v": vctrl, **result, **cost}
    text = "\n".join(f"{name} = {value:.6g}" for name, value in result.items())
    print(text)
    if args.plot:
        plot(args.plot, time, values, error, ref_lock, args.corner, t_step if args.step_cycles else None)
    if args.record:
        name = f"loop_step_{args.corner}" if args.step_cycles else f"loop_{args.corner}"
        out = kit.ROOT / "doc" / "runs" / f"{name}.txt"
        out.parent.mkdir(parents=True, exist_ok=True)
        command = " ".join(["python3 -m benches.loop"] + (argv if argv is not None else sys.argv[1:]))
        out.write_text(f"Written by `{command}`.\n"
                       "Closed loop on transistors (schematic with estimated wire loads), every block as\n"
                       "transistors, codes through kit buffers, serializer loads on each phase.\n\n"
                       + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
