"""The first drawn stage in the ring: the band frequency at vctrl = vmid at a few codes, with the
schematic's osc_stage and with the stage's extraction (build/extracted/osc_stage.spice) in all four
positions, and the ratio of the two (benches/osc_first_stage.spice)."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, measure, spice

EXTRACTED = kit.ROOT / "build" / "extracted" / "osc_stage.spice"
WINDOW = (100e-9, 160e-9)
DRIFT_MAX = 0.002


def stage_swapped(netlist_text, extracted_text):
    """The netlist with its osc_stage subcircuit replaced by the extracted one."""
    pattern = re.compile(r"^\.subckt\s+osc_stage\s.*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)
    drawn = pattern.search(extracted_text)
    if drawn is None:
        raise osc.MeasureFailure("no osc_stage subcircuit in the extraction")
    swapped, count = pattern.subn(lambda _: drawn.group(0), netlist_text)
    if count != 1:
        raise osc.MeasureFailure(f"{count} osc_stage subcircuits in the netlist, one expected")
    return swapped


def frequency(time, wave, vdd):
    """Mean frequency (MHz) over the window, and the drift between its halves."""
    edges = measure.crossings(time, wave, vdd / 2, "rise")
    inside = edges[(edges > WINDOW[0]) & (edges < WINDOW[1])]
    if inside.size < 11:
        raise osc.MeasureFailure(f"{inside.size} rising edges in the window, 11 needed")
    periods = np.diff(inside)
    half = periods.size // 2
    drift = abs(periods[half:].mean() / periods[:half].mean() - 1)
    if drift > DRIFT_MAX:
        raise osc.MeasureFailure(f"the period drifts by {100 * drift:.2f}% across the window")
    return 1e-6 / periods.mean(), drift


def run(folder, corner, code, variant, loads):
    osc.prepare(folder, corner, loads=loads)
    (folder / "tuning_code.spice").write_text(f".param code={code}\n")
    if variant == "extracted":
        cells = folder / "cells.spice"
        text = cells.read_text()
        cells.unlink()
        cells.write_text(stage_swapped(text, EXTRACTED.read_text()))
    log = osc.run_deck(folder, "osc_first_stage.spice")
    time, columns = spice.read_wrdata(folder / "first_stage_wave.txt")
    return time, columns[:, 0], spice.cost(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default="0,16,31")
    parser.add_argument("--loads", default="fronts", choices=sorted(osc.LOADS))
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side, one ngspice thread each")
    parser.add_argument("--record", action="store_true")
    args = parser.parse_args(argv)

    codes = [int(c) for c in args.codes.split(",")]
    vdd = osc.supply(args.corner)
    top = (kit.ROOT / "build" / "runs" / f"osc_first_stage_{args.corner}").resolve()
    cases = [(code, variant) for code in codes for variant in ("schematic", "extracted")]
    try:
        if not EXTRACTED.exists():
            raise FileNotFoundError(f"no extraction at {EXTRACTED}: make osc-first-stage extracts it")
        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            runs = list(pool.map(lambda case: run(top / f"{case[1]}_code{case[0]}", args.corner, case[0],
                                                  case[1], args.loads), cases))
        found, cpu = {}, 0.0
        for case, (time, wave, cost) in zip(cases, runs):
            found[case] = frequency(time, wave, vdd)[0]
            cpu += cost["cpu_min"]
    except (spice.SimulationError, osc.MeasureFailure, FileNotFoundError) as error:
        print(f"osc first stage failed: {error}", file=sys.stderr)
        return 1

    lines = ["code  schematic_MHz  extracted_MHz  ratio"]
    values = {}
    for code in codes:
        ratio = found[(code, "extracted")] / found[(code, "schematic")]
        values[f"ratio_code{code}"] = ratio
        lines.append(f"{code:4d}  {found[(code, 'schematic')]:13.2f}  {found[(code, 'extracted')]:13.2f}  {ratio:.4f}")
    values["cpu_min"] = cpu
    print("\n".join(lines))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if args.record:
        command = " ".join(["python3 -m benches.osc_first_stage"] + (sys.argv[1:] if argv is None else argv))
        record = [f"osc first stage at {args.corner}", f"command: {command}",
                  "source: schematic against the drawn stage's extraction (signoff extract "
                  "signoff/stage/osc_stage.toml osc_stage, capacitance only) in all four stage positions, "
                  "with the drawn junction areas; the rest of the oscillator is the schematic, and its 6 fF "
                  "estimate of each route between stages stays in both",
                  f"deck: benches/osc_first_stage.spice, vctrl at vmid, {osc.LOAD_TEXT[args.loads]}; "
                  f"mean frequency over {WINDOW[0] * 1e9:.0f} to {WINDOW[1] * 1e9:.0f} ns after en", ""]
        record += lines + [""] + [f"{name} = {value:.4g}" for name, value in values.items()]
        (kit.ROOT / "doc" / "runs" / f"osc_first_stage_{args.corner}.txt").write_text("\n".join(record) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
