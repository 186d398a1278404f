"""A held band over temperature: the code nearest 600 MHz at 27 C and vctrl = vmid, run from -40 to
125 C at each process corner and supply end, and on the headroom deck."""
import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, measure, spice

RECORD = kit.ROOT / "doc" / "runs" / "osc_temp.txt"
PLOT = kit.ROOT / "doc" / "img" / "osc_temp.png"

# process corner: the sign-off corner whose process and resistor and capacitor corners it takes
PROCESS = {"ss": "ss_hot", "tt": "tt", "ff": "ff_cold"}
SUPPLIES = (1.71, 1.89)
HEADROOM = (("ss", 1.71), ("tt", 1.8))
EXTRACTION = 0.6

TEMPS = tuple(range(-40, 126, 15))
PICK_TEMP = 27
TARGET_MHZ = 600.0
SPAN_LIMIT_PCT = 2.5
FIRST_CODE = 8
# a guess of the band step near 600 MHz for the pick's first jump
BAND_STEP = 0.03

# run timing: from the clamp's state the ring settles to 0.01% within 25 ns at tt on the second-cut
# ring, but on code 0 at ff it settles with a time constant near 8 ns
STOP = 60e-9
SETTLED = 48e-9
# a residual settling of 0.25% between the halves of the read window, a tenth of the span limit
DRIFT_MAX = 2.5e-3
# CPU budget of the whole target, about 30 s a run on the third-cut ring
CPU_BUDGET_MIN = 60.0

MeasureFailure = osc.MeasureFailure


def case_name(process, vdd, headroom=False):
    return f"{process}_{vdd:.2f}v" + ("_headroom" if headroom else "")


def prepare(folder, process, vdd, extra=()):
    """The band deck's folder on the cut loads, with a header at this supply."""
    corner = PROCESS[process]
    osc.prepare(folder, corner, extra, loads="fronts")
    (folder / "header.spice").unlink()
    (folder / "header.spice").write_text(kit.header(corner, temp=PICK_TEMP, vdd=vdd))
    link = folder / "osc_temp.spice"
    link.unlink(missing_ok=True)
    link.symlink_to(osc.BENCHES / "osc_temp.spice")


def run_temps(folder, code, temps, vdd):
    """Frequency (MHz) of one code at each temperature, and the run's CPU minutes."""
    (folder / "temp_code.spice").write_text(f"* held band\n.param code={code}\n")
    (folder / "temp_list.spice").write_text(
        ".control\nset temps = ( " + " ".join(str(t) for t in temps) + f" )\nset stop = {STOP:.4g}\n.endc\n")
    for old in folder.glob("osc_temp_*.txt"):
        old.unlink()
    log = osc.run_deck(folder, "osc_temp.spice")
    # rusage prints the ngspice process's running total after each analysis
    seconds = [float(s) for s in re.findall(r"Total analysis time \(seconds\)\s*=\s*(%s)" % spice.NUMBER, log)]
    if len(seconds) != len(temps):
        raise MeasureFailure(f"{len(seconds)} analyses logged for {len(temps)} temperatures")
    freqs = []
    for temp in temps:
        path = folder / f"osc_temp_{temp}.txt"
        if not path.exists():
            raise MeasureFailure(f"no waveform at {temp} C in {folder}")
        time, columns = spice.read_wrdata(path)
        edges = measure.crossings(time, columns[:, 0], vdd / 2, "rise")
        try:
            freq = measure.settled_frequency(edges, SETTLED, DRIFT_MAX)
        except ValueError as error:
            raise MeasureFailure(f"code {code} at {temp} C: {error}") from error
        freqs.append(freq / 1e6)
    return np.array(freqs), seconds[-1] / 60


def pick_code(folder, vdd, first=FIRST_CODE):
    """The code nearest the target at PICK_TEMP: a jump from the first code's frequency by the
    band step, then a walk until the target is bracketed."""
    seen, cpu = {}, 0.0
    code = first
    while True:
        (freq,), cost = run_temps(folder, code, (PICK_TEMP,), vdd)
        seen[code], cpu = freq, cpu + cost
        below = [c for c in seen if seen[c] <= TARGET_MHZ]
        above = [c for c in seen if seen[c] > TARGET_MHZ]
        if below and above and min(above) - max(below) == 1:
            break
        if freq <= TARGET_MHZ and code == osc.CODES - 1 or freq > TARGET_MHZ and code == 0:
            break
        step = 1 if freq <= TARGET_MHZ else -1
        if len(seen) == 1:
            step = int(np.clip(round(np.log(TARGET_MHZ / freq) / np.log(1 + BAND_STEP)), -osc.CODES, osc.CODES)) or step
        code = int(np.clip(code + step, 0, osc.CODES - 1))
        if code in seen:
            break
    best = min(seen, key=lambda c: abs(seen[c] - TARGET_MHZ))
    return best, seen[best], seen, cpu


def run_case(process, vdd, headroom=False, first=FIRST_CODE):
    name = case_name(process, vdd, headroom)
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / "osc_temp")).resolve() / name
    extra, cpu = [], 0.0
    if headroom:
        prepare(folder / "nodecap", process, vdd)
        log = osc.run_deck(folder / "nodecap", "osc_nodecap.spice")
        extra = osc.extraction_lines(osc.node_capacitance(log), EXTRACTION)
        cpu += spice.cost(log)["cpu_min"] if "Accepted timepoints" in log else 0.0
    prepare(folder, process, vdd, extra)
    code, freq, seen, cost = pick_code(folder, vdd, first)
    freqs, sweep = run_temps(folder, code, TEMPS, vdd)
    by_temp = dict(zip(TEMPS, freqs))
    by_temp[PICK_TEMP] = freq
    temps = sorted(by_temp)
    table = np.array([by_temp[t] for t in temps])
    return {"name": name, "process": process, "vdd": vdd, "headroom": headroom, "code": code, "picked": seen,
            "temps": temps, "mhz": table, "span_pct": measure.span_pct(table), "cpu_min": cpu + cost + sweep}


def cases(selected=None):
    every = [(p, v, False) for p in PROCESS for v in SUPPLIES] + [(p, v, True) for p, v in HEADROOM]
    if not selected:
        return every
    return [c for c in every if case_name(*c) in selected]


def write_record(path, command, results, cpu_total, wall):
    lines = [f"Written by {command}", "held band over temperature at vctrl = vmid",
             "source: schematic (transistor netlist with estimated wire loads); headroom cases with every ring "
             f"node's capacitance raised for an extraction ratio of {EXTRACTION:g} (benches/osc_nodecap.spice at "
             f"{PICK_TEMP} C)",
             f"deck: benches/osc_temp.spice with benches/osc_ring.spice (bias, osc) and {osc.LOAD_TEXT['fronts']}",
             f"code: the one nearest {TARGET_MHZ:.0f} MHz at {PICK_TEMP} C, then held; each temperature its own "
             f"analysis, frequency over the rising edges of i after {SETTLED * 1e9:.0f} ns",
             "process corners take the sign-off corner's process and resistor and capacitor corners (ss from "
             "ss_hot, ff from ff_cold) at the supply named",
             f"span: max/min - 1 over the temperatures, limit {SPAN_LIMIT_PCT} %",
             f"{cpu_total:.1f} CPU minutes of ngspice analysis against a budget of {CPU_BUDGET_MIN:.0f}"
             + (" (over budget)" if cpu_total > CPU_BUDGET_MIN else "") + f", {wall / 60:.1f} minutes wall",
             "", "case                code  " + "  ".join(f"{t:>7d}" for t in results[0]["temps"]) + "   span_%"]
    for r in results:
        lines.append(f"{r['name']:18s}  {r['code']:4d}  " + "  ".join(f"{f:7.2f}" for f in r["mhz"])
                     + f"  {r['span_pct']:7.3f}")
    lines += ["", "codes tried at the pick temperature (MHz):"]
    lines += [f"  {r['name']:18s} " + ", ".join(f"{c}: {f:.2f}" for c, f in sorted(r["picked"].items()))
              for r in results]
    lines += [""] + [f"span_{r['name']}_pct = {r['span_pct']:.4g}" for r in results]
    lines.append(f"span_max_pct = {max(r['span_pct'] for r in results):.4g}")
    lines.append(f"cpu_min = {cpu_total:.2f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_plot(path, results, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for r in results:
        relative = 100 * (r["mhz"] / r["mhz"][list(r["temps"]).index(PICK_TEMP)] - 1)
        style = "--" if r["headroom"] else "-"
        axis.plot(r["temps"], relative, style, marker=".", label=f"{r['name']} (code {r['code']})")
    axis.axhspan(-SPAN_LIMIT_PCT / 2, SPAN_LIMIT_PCT / 2, color="0.9", zorder=0)
    axis.set_xlabel("junction temperature (C)")
    axis.set_ylabel(f"f from its {PICK_TEMP} C value (%)")
    axis.set_title("held band at vctrl = vmid (schematic)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.01, command, fontsize=5, color="0.4")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (ss_1.71v, tt_1.80v_headroom, ...)")
    parser.add_argument("--first-code", type=int, default=FIRST_CODE, help="code to start the pick from")
    parser.add_argument("--jobs", type=int, default=1, help="cases run at once, one ngspice each")
    parser.add_argument("--record", action="store_true", help=f"write {RECORD.relative_to(kit.ROOT)} and the plot")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m benches.osc_temp"] + (sys.argv[1:] if argv is None else argv))

    selected = cases(args.case)
    if not selected:
        print("osc_temp failed: no case selected", file=sys.stderr)
        return 1
    start = clock.time()
    results, failed = [], False
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_case, process, vdd, headroom, args.first_code) for process, vdd, headroom in selected]
        for (process, vdd, headroom), future in zip(selected, futures):
            try:
                result = future.result()
            except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError) as error:
                print(f"osc_temp failed at {case_name(process, vdd, headroom)}: {error}", file=sys.stderr)
                failed = True
                continue
            results.append(result)
            print(f"span_{result['name']}_pct = {result['span_pct']:.4g}  (code {result['code']}, "
                  f"{result['mhz'].min():.1f} to {result['mhz'].max():.1f} MHz, {result['cpu_min']:.1f} CPU min)",
                  flush=True)
    if failed:
        return 1
    cpu_total = sum(r["cpu_min"] for r in results)
    worst = max(r["span_pct"] for r in results)
    print(f"span_max_pct = {worst:.4g}")
    print(f"cpu_min = {cpu_total:.2f}")
    if cpu_total > CPU_BUDGET_MIN:
        print(f"osc_temp: {cpu_total:.1f} CPU minutes, over the budget of {CPU_BUDGET_MIN:.0f}", file=sys.stderr)
    if args.record:
        write_record(RECORD, command, results, cpu_total, clock.time() - start)
        write_plot(PLOT, results, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
