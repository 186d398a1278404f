"""The ring's period after 0.15 V steps of vctrl, at one code a run (benches/fine_step.spice)."""
import argparse
import sys
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, measure, spice

CORNERS = ("tt", "ss_hot", "ff_cold")
CODES = (0, 31)
STOP = 390e-9
SETTLE_TOL = 0.001
COUNT = 20
HELD_COUNT = 10

# step: (label, held level's first time, step time, end)
STEPS = (("0.45 to 0.60 V", 100e-9, 130e-9, 230e-9),
         ("vmid to vmid + 0.15 V", 230e-9, 290e-9, 390e-9))


class StepFailure(RuntimeError):
    pass


def step_response(edges, held, step, end, label="step", tol=SETTLE_TOL, count=COUNT):
    """Figures of one step from the ring's rising edges: the frequency before (its last HELD_COUNT
    periods) and after, the settling time to tol of the final period, the overshoot in % of the
    frequency step, and the period spread (max - min over mean, %) over count periods from the
    settling time and over the held level's last periods before the step."""
    edges = np.asarray(edges, dtype=float)
    period = np.diff(edges)
    ends = edges[1:]
    before = period[(edges[:-1] >= held) & (ends <= step)][-HELD_COUNT:]
    after = (edges[:-1] >= step) & (ends <= end)
    if before.size < HELD_COUNT:
        raise StepFailure(f"{label}: {before.size} periods before the step, {HELD_COUNT} needed")
    if np.count_nonzero(after) < 2 * count:
        raise StepFailure(f"{label}: {np.count_nonzero(after)} periods after the step, {2 * count} needed")
    tail, tail_end = period[after], ends[after]
    final = tail[-count:].mean()
    outside = np.nonzero(np.abs(tail / final - 1) > tol)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if tail.size - first < count:
        raise StepFailure(f"{label}: settles to {100 * tol:g}% only {tail.size - first} periods before the end, "
                          f"{count} needed")
    settle = (tail_end[outside[-1]] if outside.size else step) - step
    settled = tail[first:first + count]
    f_before, f_after = 1 / before.mean(), 1 / final
    change = f_after - f_before
    if abs(change) < 1e-4 * f_after:
        raise StepFailure(f"{label}: the frequency did not move")
    beyond = (1 / tail - f_after) * np.sign(change)
    return {"f_before": f_before, "f_after": f_after, "settle": settle,
            "overshoot_pct": 100 * max(float(beyond.max()), 0.0) / abs(change),
            "spread_pct": 100 * float(np.ptp(settled) / settled.mean()),
            "held_spread_pct": 100 * float(np.ptp(before) / before.mean())}


def run_case(corner, code, reuse=False):
    """Figures of both steps at one corner and code; with reuse, read the waveform and log of the
    run already in the case's folder."""
    folder = (kit.ROOT / "build" / "runs" / f"fine_step_{corner}" / f"code{code}").resolve()
    vdd = osc.supply(corner)
    if reuse:
        log = (folder / "fine_step_run.log").read_text()
    else:
        osc.prepare(folder, corner)
        (folder / "step_case.spice").write_text(f".param code={code}\n.param vmid_level={vdd / 2:.4f}\n")
        (folder / "fine_step_wave.txt").unlink(missing_ok=True)
        log = spice.run((osc.BENCHES / "fine_step.spice").read_text(), folder, "fine_step_run")
    time, columns = spice.read_wrdata(folder / "fine_step_wave.txt")
    if time[-1] < STOP * 0.999:
        raise StepFailure(f"{corner} code {code}: the run stopped at {time[-1] * 1e9:.1f} ns")
    edges = measure.crossings(time, columns[:, 0], vdd / 2, "rise")
    rows = [{"corner": corner, "code": code, "step": label,
             **step_response(edges, held, step, end, f"{corner} code {code}, {label}")}
            for label, held, step, end in STEPS]
    return rows, spice.cost(log)["cpu_min"]


def table(rows):
    lines = ["corner   code  step                    f_before_MHz  f_after_MHz  settle_0.1%_ns  overshoot_%  "
             "spread_20_%  held_spread_%"]
    for row in rows:
        lines.append(f"{row['corner']:8s} {row['code']:4d}  {row['step']:22s}  {row['f_before'] / 1e6:12.2f}  "
                     f"{row['f_after'] / 1e6:11.2f}  {row['settle'] * 1e9:14.1f}  {row['overshoot_pct']:11.1f}  "
                     f"{row['spread_pct']:11.3f}  {row['held_spread_pct']:13.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--codes", default=",".join(str(c) for c in CODES))
    parser.add_argument("--record", type=Path, help="write the table to this file")
    parser.add_argument("--reuse", action="store_true", help="measure the runs already in build/runs")
    parser.add_argument("--note", help="a line for the record, such as the run that --reuse reads")
    args = parser.parse_args(argv)

    rows, cpu = [], 0.0
    try:
        for corner in args.corners.split(","):
            for code in (int(c) for c in args.codes.split(",")):
                case_rows, cost = run_case(corner, code, args.reuse)
                rows += case_rows
                cpu += cost
                print("\n".join(table(case_rows)[1:]), flush=True)
    except (spice.SimulationError, StepFailure, ValueError, FileNotFoundError) as error:
        print(f"fine step failed: {error}", file=sys.stderr)
        return 1

    lines = table(rows) + ["", f"settle_max_ns = {max(r['settle'] for r in rows) * 1e9:.4g}",
                           f"spread_max_pct = {max(r['spread_pct'] for r in rows):.4g}",
                           f"overshoot_max_pct = {max(r['overshoot_pct'] for r in rows):.4g}",
                           f"cpu_min = {cpu:.3g}"]
    print("\n".join(lines))
    if args.record:
        command = " ".join(["python3 -m benches.fine_step"] + (sys.argv[1:] if argv is None else argv))
        head = [f"Written by {command}", "fine port steps, schematic (transistor netlist with estimated wire "
                "loads): the ring with the cut loads of benches/osc_fronts.spice, benches/fine_step.spice",
                f"settling to {100 * SETTLE_TOL:g}% of the final period; spread over {COUNT} periods from there "
                "and over the held level before the step"]
        head += [args.note] if args.note else []
        head.append("")
        args.record.write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
