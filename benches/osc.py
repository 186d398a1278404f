"""Band table of the ring with its real loads: 32 codes at vctrl 0.45 V, vmid and 1.35 V."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from seiq import bands, kit, spice

CELLS = ["bias", "osc", "div8", "trim", "obuf", "lockdet"]
RECORDS = kit.ROOT / "doc" / "runs"

CODES = 32
VCTRL_LOW, VCTRL_HIGH = 0.45, 1.35
TARGET_MHZ = 600.0
EDGE = 100e-12
TSTEP = 35e-12
EN_RISE = 1e-9
START = 30e-9
SETTLE = 6e-9
MEASURED_CYCLES = 4
DRIFT_MAX = 0.003


class MeasureFailure(RuntimeError):
    pass


# Beyond each obuf the bench puts the two select pins (6.4 fF each in the kit's Liberty), the
# detector's input (4 fF) and 50 fF of wire as one capacitor. They sit two stages from the ring,
# and as cells they doubled the deck's CPU time.
PHASE_LOAD = """.subckt bench_phase_load vdd vss s
Cload s vss 67f
.ends bench_phase_load
"""


def ring_loads():
    """The ring's loads besides the divider: the trims at mid-code, each with its obuf and the
    serializer's load beyond it, and the lock detector on irep."""
    lines = ["* trims at mid-code, each with its obuf and the serializer's select pins"]
    mid = "0 0 0 0 vdd"
    for phase in ["i", "ib", "q", "qb"]:
        lines += [f"Xtrim_{phase} vdd 0 {phase} {mid} {mid} t_{phase} trim",
                  f"Xobuf_{phase} vdd 0 t_{phase} o_{phase} obuf",
                  f"Xload_{phase} vdd 0 o_{phase} bench_phase_load"]
    return lines + ["* lock detector on irep", "Xlock vdd 0 0 0 irep 0 miss lockdet"]


def supply(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(kit.corner(corner)["vdd"])


def f_guess(code):
    """A low guess of a band's frequency, only to size its window."""
    return 0.8 * (440e6 + 18e6 * code)


def schedule(vdd):
    """Segments of the single transient: (level index, code, start, measure from, end)."""
    levels = [VCTRL_LOW, vdd / 2, VCTRL_HIGH]
    orders = [range(CODES), range(CODES - 1, -1, -1), range(CODES)]
    segments, t = [], EN_RISE
    for index, order in enumerate(orders):
        for code in order:
            settle = SETTLE + (START if not segments else 0.0)
            end = t + settle + (MEASURED_CYCLES + 1.5) / f_guess(code)
            segments.append((index, code, t, t + settle, end))
            t = end
    return levels, segments


def stepped(values, segments):
    """A PWL that holds values[k] over segment k, with real edges at the boundaries."""
    points = [(0.0, values[0])]
    for k in range(1, len(segments)):
        if values[k] != values[k - 1]:
            t = segments[k][2]
            points += [(t - EDGE, values[k - 1]), (t, values[k])]
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def deck(corner, header, netlist, vdd):
    """One transient: en rises, then the code steps through 0..31 at each fine-port level."""
    levels, segments = schedule(vdd)
    lines = [f"* osc band table at {corner}", f".include {header}", f".include {netlist}", PHASE_LOAD,
             "Vdd vdd 0 {vdd}", "Vosc vdd_osc 0 {vdd}",
             "* bias with ref held low",
             "Xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias",
             "XNcp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "* fine port through 1 kohm",
             f"Vctrl vctrl_src 0 {stepped([levels[s[0]] for s in segments], segments)}",
             "Rctrl vctrl_src vctrl 1k",
             "* enable and band code through kit buffers",
             f"Ven en_src 0 pwl(0 0 {EN_RISE - EDGE:.4e} 0 {EN_RISE:.4e} {vdd})",
             "Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2"]
    for bit in range(5):
        values = [vdd if (s[1] >> bit) & 1 else 0.0 for s in segments]
        lines += [f"Vb{bit} b{bit}_src 0 {stepped(values, segments)}",
                  f"Xbb{bit} b{bit}_src 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2"]
    lines += [
        "* ring",
        "Xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en vdd i ib q qb irep osc",
        "* divider on i, held in reset",
        "Xdiv vdd 0 i 0 0 div ready div8",
    ]
    lines += ring_loads()
    lines.insert(3, kit.bench_cells("\n".join(lines), netlist))
    control = spice.control([f"tran {TSTEP:.3e} {segments[-1][4]:.5e}", "wrdata osc_wave.txt v(i) i(Vosc)"])
    return "\n".join(lines) + "\n" + control + ".end\n", levels, segments


def crossings(time, wave, level):
    """Rising crossings of a level, by linear interpolation."""
    above = wave >= level
    k = np.flatnonzero(~above[:-1] & above[1:])
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def band_table(time, wave, current, segments, vdd):
    """Frequency, mean ring supply current and period drift of each segment over a fixed count
    of cycles after its settling time."""
    edges = crossings(time, wave, vdd / 2)
    table = np.full((CODES, 3), np.nan)
    amps = np.full((CODES, 3), np.nan)
    drift = np.full((CODES, 3), np.nan)
    for index, code, start, measure, end in segments:
        inside = edges[(edges >= measure) & (edges <= end)]
        if inside.size < MEASURED_CYCLES + 1:
            raise MeasureFailure(f"code {code} at level {index}: {inside.size} rising edges in its "
                                 f"window, {MEASURED_CYCLES + 1} needed")
        inside = inside[:MEASURED_CYCLES + 1]
        span = inside[-1] - inside[0]
        half = MEASURED_CYCLES // 2
        drift[code, index] = abs((inside[half] - inside[0]) / (inside[-1] - inside[half]) - 1)
        table[code, index] = MEASURED_CYCLES / span / 1e6
        window = (time >= inside[0]) & (time <= inside[-1])
        amps[code, index] = -np.trapezoid(current[window], time[window]) / span
    worst = np.unravel_index(np.argmax(drift), drift.shape)
    if drift[worst] > DRIFT_MAX:
        raise MeasureFailure(f"code {worst[0]} at level {worst[1]}: the period drifts by "
                             f"{100 * drift[worst]:.2f}% within the measured cycles")
    return table, amps, float(drift.max())


def figures(table, current, vdd):
    low, mid, high = table[:, 0], table[:, 1], table[:, 2]
    nearest = int(np.argmin(np.abs(mid - TARGET_MHZ)))
    return {
        "cover_low_mhz": bands.cover_low(low, high, TARGET_MHZ),
        "cover_high_mhz": bands.cover_high(low, high, TARGET_MHZ),
        "overlap_min_pct": bands.overlap_min_pct(low, high),
        "kv_mhz_per_v": (high[nearest] - low[nearest]) / (VCTRL_HIGH - VCTRL_LOW),
        "code_600": nearest,
        "f_code_600_mid_mhz": mid[nearest],
        "f_code0_mid_mhz": mid[0],
        "f_code31_mid_mhz": mid[-1],
        "fine_range_pct": 100 * (high[nearest] - low[nearest]) / mid[nearest],
        "power_600_mw": current[nearest, 1] * vdd * 1e3,
    }


def record(path, corner, command, table, values):
    lines = [f"osc band table at {corner}",
             f"command: {command}",
             f"corner: {corner}",
             "source: schematic (transistor netlist with estimated wire loads)"]
    lines.append("loads: the real cells (bias, div8, trim with obuf, lockdet); beyond each obuf one 67 fF capacitor stands for two select pins, the detector input and 50 fF of wire")
    lines += ["", "code  f_0.45V_MHz  f_vmid_MHz  f_1.35V_MHz"]
    for code in range(CODES):
        lines.append(f"{code:4d}  {table[code, 0]:11.2f}  {table[code, 1]:10.2f}  {table[code, 2]:11.2f}")
    lines.append("")
    lines += [f"{name} = {value:.4g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--record", action="store_true", help="write doc/runs/osc_bands_<corner>.txt")
    parser.add_argument("--plot", type=Path, help="write a PNG of the tuning curves")
    args = parser.parse_args(argv)

    # our own folder, so that a parallel bench at the same corner keeps its own netlist
    workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"osc_{args.corner}"))
    os.environ.setdefault("SIGNOFF_DIR", str(workdir))
    try:
        header, netlist = kit.bench_inputs(args.corner, CELLS)
        vdd = supply(args.corner)
        text, levels, segments = deck(args.corner, header, netlist, vdd)
        spice.run(text, workdir, "osc_bands")
        time, columns = spice.read_wrdata(workdir / "osc_wave.txt")
        table, current, drift = band_table(time, columns[:, 0], columns[:, 1], segments, vdd)
        values = figures(table, current, vdd)
        values["period_drift_max_pct"] = 100 * drift
    except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if args.record:
        RECORDS.mkdir(parents=True, exist_ok=True)
        command = "python3 -m benches.osc --corner " + args.corner + " --record"
        record(RECORDS / f"osc_bands_{args.corner}.txt", args.corner, command, table, values)
    if args.plot:
        plot(args.plot, args.corner, table, levels)
    return 0


def plot(path, corner, table, levels):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=90)
    for code in range(CODES):
        axes.plot(levels, table[code], color="tab:blue", linewidth=0.8)
    axes.axhline(TARGET_MHZ, color="tab:red", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"osc tuning, 32 bands, {corner}, schematic")
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
