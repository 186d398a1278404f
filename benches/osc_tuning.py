"""Tuning curves of the bands around 600 MHz: ten vctrl levels a code (benches/osc_tuning.spice)."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, measure, spice
from seiq.model import PUMP_WINDOW

LEVELS = np.round(0.45 + 0.1 * np.arange(10), 3)
START = 60e-9
SEGMENT = 80e-9
EARLY = 30e-9
COUNT_PCT = 0.2
DRIFT_PCT = 2.5
MARGIN_PCT = 0.5
KV_SPREAD = 0.15


def curve(time, wave, vdd):
    """Frequency (MHz) at the end of each level of the staircase, and at EARLY after its step."""
    edges = measure.crossings(time, wave, vdd / 2, "rise")
    freqs, early = [], []
    for k, level in enumerate(LEVELS):
        begin = START + k * SEGMENT
        freq, drift = osc.segment_frequency(edges, begin, begin + SEGMENT, f"vctrl {level:.2f} V")
        if drift > osc.DRIFT_MAX:
            raise osc.MeasureFailure(f"vctrl {level:.2f} V: the period drifts by {100 * drift:.2f}%")
        freqs.append(freq / 1e6)
        early.append(osc.segment_frequency(edges, begin, begin + EARLY, f"vctrl {level:.2f} V, early")[0] / 1e6)
    return np.array(freqs), np.array(early)


def unsettled_pct(freqs, early):
    """The largest share of a level's step still to come EARLY after the step, in %."""
    steps = np.diff(freqs)
    return float(100 * np.max(np.abs((freqs[1:] - early[1:]) / steps)))


def local_kv(freqs):
    """Slope of each interval (MHz/V) at the interval's middle."""
    return 0.5 * (LEVELS[1:] + LEVELS[:-1]), np.diff(freqs) / np.diff(LEVELS)


def window(vdd):
    """vlow and vhigh as the pump makes them at this supply."""
    return PUMP_WINDOW[0] * vdd, PUMP_WINDOW[1] * vdd


def code_figures(freqs, vdd):
    """Kv at vmid, its largest deviation between vlow and vhigh, and the frequency at vmid."""
    vmid = vdd / 2
    low, high = window(vdd)
    middles, kv = local_kv(freqs)
    kv_mid = float(np.interp(vmid, middles, kv))
    inside = (middles >= low) & (middles <= high)
    deviation = kv[inside] / kv_mid - 1
    worst = deviation[np.argmax(np.abs(deviation))]
    return {"kv_mid": kv_mid, "kv_dev_pct": 100 * float(worst), "kv_low": float(kv[inside].min()),
            "f_mid": float(np.interp(vmid, LEVELS, freqs))}


def residual_margin(curves, vdd, target=osc.TARGET_MHZ):
    """Fine range left for drift by the band nearest the target, in % of the target.

    The search leaves the target at most half a band step plus one count from the band's centre
    (its frequency at vmid), and the range from there to vlow or vhigh, as the pump scales them
    with vdd, must hold the held band's 2.5% of drift and 0.5% of margin."""
    vmid = vdd / 2
    low, high = window(vdd)
    codes = sorted(curves)
    centre = {c: float(np.interp(vmid, LEVELS, curves[c])) for c in codes}
    best = min(codes, key=lambda c: abs(centre[c] - target))
    index = codes.index(best)
    neighbours = codes[max(index - 1, 0):index + 2]
    if len(neighbours) < 2:
        raise ValueError("the band step needs a neighbour of the band nearest the target")
    step = max(100 * (centre[b] - centre[a]) / target for a, b in zip(neighbours[:-1], neighbours[1:]))
    up = 100 * (np.interp(high, LEVELS, curves[best]) - centre[best]) / target
    down = 100 * (centre[best] - np.interp(low, LEVELS, curves[best])) / target
    need = step / 2 + COUNT_PCT + DRIFT_PCT + MARGIN_PCT
    return {"code_600": best, "step_600_pct": step, "vlow_v": low, "vhigh_v": high,
            "reach_up_pct": up, "reach_down_pct": down,
            "residual_need_pct": need, "residual_margin_pct": min(up, down) - need}


def run_code(folder, corner, code):
    osc.prepare(folder, corner)
    (folder / "tuning_code.spice").write_text(f".param code={code}\n")
    log = osc.run_deck(folder, "osc_tuning.spice")
    time, columns = spice.read_wrdata(folder / "osc_tuning_wave.txt")
    return time, columns, spice.cost(log)


def record(path, corner, command, curves, per_code, values, vmid):
    lines = [f"osc tuning curves at {corner}", f"command: {command}",
             "source: schematic (transistor netlist with estimated wire loads)",
             "deck: benches/osc_tuning.spice with benches/osc_ring.spice and the whole loads of "
             "benches/osc_loads.spice; "
             f"each level held {SEGMENT * 1e9:.0f} ns, frequency over its last {osc.MEASURED_CYCLES} periods; "
             f"unsettled_pct is the largest share of a level's step still to come {EARLY * 1e9:.0f} ns "
             "after the step", f"vmid = {vmid:g} V", "",
             "vctrl_V  " + "  ".join(f"code{c:<3d}MHz" for c in curves)]
    for k, level in enumerate(LEVELS):
        lines.append(f"{level:7.2f}  " + "  ".join(f"{curves[c][k]:10.2f}" for c in curves))
    lines += ["", "code  kv_vmid_MHz/V  kv_low_MHz/V  kv_dev_pct  f_vmid_MHz  unsettled_pct"]
    for c, fig in per_code.items():
        lines.append(f"{c:4d}  {fig['kv_mid']:13.1f}  {fig['kv_low']:12.1f}  {fig['kv_dev_pct']:10.1f}  "
                     f"{fig['f_mid']:10.1f}  {fig['unsettled_pct']:13.1f}")
    lines += [""] + [f"{name} = {value:.4g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def plot(path, corner, curves, vdd):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=90)
    for code, freqs in curves.items():
        axes.plot(LEVELS, freqs, marker=".", linewidth=0.9, label=f"code {code}")
    axes.axhline(osc.TARGET_MHZ, color="tab:red", linewidth=0.6)
    for edge in window(vdd):
        axes.axvline(edge, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"osc tuning near 600 MHz, {corner}, schematic")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", required=True, help="band codes, comma separated")
    parser.add_argument("--record", action="store_true")
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--jobs", type=int, default=1, help="codes run side by side, one ngspice thread each")
    args = parser.parse_args(argv)

    codes = [int(c) for c in args.codes.split(",")]
    folder = (kit.ROOT / "build" / "runs" / f"osc_tuning_{args.corner}").resolve()
    vdd = osc.supply(args.corner)
    vmid = vdd / 2
    curves, per_code, cpu = {}, {}, 0.0
    try:
        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            runs = list(pool.map(lambda c: run_code(folder / f"code{c}", args.corner, c), codes))
        for code, (time, columns, cost) in zip(codes, runs):
            curves[code], early = curve(time, columns[:, 0], vdd)
            per_code[code] = {**code_figures(curves[code], vdd),
                              "unsettled_pct": unsettled_pct(curves[code], early)}
            cpu += cost["cpu_min"]
        values = residual_margin(curves, vdd)
        best = per_code[values["code_600"]]
        values.update({"kv_600_mhz_per_v": best["kv_mid"], "kv_600_low_mhz_per_v": best["kv_low"],
                       "kv_600_dev_pct": best["kv_dev_pct"],
                       "kv_dev_worst_pct": max((f["kv_dev_pct"] for f in per_code.values()), key=abs),
                       "unsettled_worst_pct": max(f["unsettled_pct"] for f in per_code.values()),
                       "cpu_min": cpu})
    except (spice.SimulationError, osc.MeasureFailure, FileNotFoundError, ValueError) as error:
        print(f"osc tuning failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if args.record:
        command = " ".join(["python3 -m benches.osc_tuning"] + (sys.argv[1:] if argv is None else argv))
        record(kit.ROOT / "doc" / "runs" / f"osc_tuning_{args.corner}.txt", args.corner, command,
               curves, per_code, values, vmid)
    if args.plot:
        plot(args.plot, args.corner, curves, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
