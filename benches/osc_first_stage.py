"""The drawn ring in the schematic oscillator: band frequency at vctrl = vmid at a few codes, with the
drawn stage in all four positions and with the drawn ring, against the schematic."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, measure, spice

EXTRACTED = {"stage": kit.ROOT / "build" / "extracted" / "osc_stage.spice",
             "ring": kit.ROOT / "build" / "extracted" / "osc_ring.spice"}
VARIANTS = ("schematic", "stage", "ring")
RING_LINES = 4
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


def ring_swapped(netlist_text, extracted_text):
    """The netlist with osc's four stage instances replaced by the drawn ring."""
    drawn = re.search(r"^\.subckt\s+osc_ring\s.*?^\.ends\b[^\n]*\n", extracted_text, re.M | re.S | re.I)
    if drawn is None:
        raise osc.MeasureFailure("no osc_ring subcircuit in the extraction")
    text, stages = re.subn(r"^XST[1-4]\s[^\n]*\sosc_stage[ \t]*\n", "", netlist_text, flags=re.M | re.I)
    if stages != RING_LINES:
        raise osc.MeasureFailure(f"{stages} stage instances in the netlist, {RING_LINES} expected")
    text, placed = re.subn(r"^(\.subckt\s+osc\s[^\n]*\n)",
                           r"\1XRING vdd vss vbp vbn holdb hold ri rib rq rqb s2a s2b s4a s4b osc_ring\n",
                           text, flags=re.M | re.I)
    if placed != 1:
        raise osc.MeasureFailure(f"{placed} osc subcircuits in the netlist, one expected")
    return text + "\n" + drawn.group(0)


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
    if variant != "schematic":
        cells = folder / "cells.spice"
        text = cells.read_text()
        cells.unlink()
        swap = stage_swapped if variant == "stage" else ring_swapped
        cells.write_text(swap(text, EXTRACTED[variant].read_text()))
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
    cases = [(code, variant) for code in codes for variant in VARIANTS]
    try:
        for path in EXTRACTED.values():
            if not path.exists():
                raise FileNotFoundError(f"no extraction at {path}: make osc-first-stage extracts it")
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

    lines = ["code  schematic_MHz  stage_MHz  ring_MHz  stage_ratio  ring_ratio"]
    values = {}
    for code in codes:
        schematic, stage, drawn = (found[(code, variant)] for variant in VARIANTS)
        values[f"stage_ratio_code{code}"] = stage / schematic
        values[f"ring_ratio_code{code}"] = drawn / schematic
        lines.append(f"{code:4d}  {schematic:13.2f}  {stage:9.2f}  {drawn:8.2f}  {stage / schematic:11.4f}  "
                     f"{drawn / schematic:10.4f}")
    values["cpu_min"] = cpu
    print("\n".join(lines))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if args.record:
        command = " ".join(["python3 -m benches.osc_first_stage"] + (sys.argv[1:] if argv is None else argv))
        record = [f"osc first stage at {args.corner}", f"command: {command}",
                  "source: the schematic against two extractions (signoff extract signoff/stage/osc_stage.toml, "
                  "capacitance only, with the drawn junction areas): the stage in all four positions, with no wire "
                  "between stages, and the ring of four stages with its drawn routes; the schematic stage's own "
                  "estimates (6 fF on each output, 10 fF on each starved rail) go with it; the rest of the "
                  "oscillator is the schematic",
                  f"deck: benches/osc_first_stage.spice, vctrl at vmid, {osc.LOAD_TEXT[args.loads]}; "
                  f"mean frequency over {WINDOW[0] * 1e9:.0f} to {WINDOW[1] * 1e9:.0f} ns after en", ""]
        record += lines + [""] + [f"{name} = {value:.4g}" for name, value in values.items()]
        (kit.ROOT / "doc" / "runs" / f"osc_first_stage_{args.corner}.txt").write_text("\n".join(record) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
