"""Start-up of the ring through en, and from a forced common-mode state, with its real loads."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, measure, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
RECORDS = kit.ROOT / "doc" / "runs"
EN_RISE = 1e-9
EN_EDGE = 100e-12
SETTLED = 0.02
FREQ_TOLERANCE = 0.05
VCTRL_LOW, VCTRL_HIGH = osc.LEVELS

# Both outputs of stages 1 and 3 high, of stages 2 and 4 low: the DC state of the
# eight-inverter loop that the en clamp is there to avoid.
COMMON_MODE = {"xosc.ri": "vdd", "xosc.rib": "vdd", "xosc.rq": "vdd", "xosc.rqb": "vdd",
               "xosc.s2a": "0", "xosc.s2b": "0", "xosc.s4a": "0", "xosc.s4b": "0"}

# name, band code, vctrl, forced common mode
CASES = [("en_code0", 0, VCTRL_LOW, False), ("en_code31", 31, VCTRL_HIGH, False),
         ("cm_code0", 0, VCTRL_LOW, True), ("cm_code31", 31, VCTRL_HIGH, True)]


class MeasureFailure(RuntimeError):
    pass


def case_sources(vdd, code, vctrl, common_mode):
    """start_case.spice: vctrl, en and the band bits of one case, and the .ic of the common-mode state."""
    lines = [f"Vctrl vctrl_src 0 {vctrl}"]
    if common_mode:
        # en already high: the state is held by .ic through the operating point and released at 0
        lines.append(f"Ven en_src 0 {vdd}")
        level = {"vdd": vdd, "0": 0.0}
        lines.append(".ic " + " ".join(f"v({node})={level[value]}" for node, value in COMMON_MODE.items()))
    else:
        lines.append(f"Ven en_src 0 pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + EN_EDGE:.4e} {vdd})")
    lines += [f"Vb{bit} b{bit}_src 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
    return "\n".join(lines) + "\n"


def falling(time, wave, level):
    return measure.crossings(time, wave, level, "fall")


def judge(time, columns, vdd, release):
    """Start time, final frequency and whether the phases run in the differential mode."""
    half = vdd / 2
    rising = measure.crossings(time, columns[:, 0], half, "rise")
    rising = rising[rising > release]
    if rising.size < 8:
        raise MeasureFailure(f"only {rising.size} rising edges of i after release")
    periods = np.diff(rising)
    final = np.mean(periods[-3:])
    settled = np.abs(periods / final - 1) <= SETTLED
    # the first edge after which every period stays settled
    unsettled = np.flatnonzero(~settled)
    first = 0 if unsettled.size == 0 else unsettled[-1] + 1
    if first >= periods.size - 2:
        raise MeasureFailure("the period had not settled by the end of the run")
    start = rising[first] - release

    # ib falls as i rises, and q rises a quarter period after i
    last = rising[-3]
    ib_fall = falling(time, columns[:, 1], half)
    q_rise = measure.crossings(time, columns[:, 2], half, "rise")
    ib_offset = np.min(np.abs(ib_fall - last)) / final
    q_after = q_rise[q_rise > last]
    if q_after.size == 0:
        raise MeasureFailure("no q edge after the last i edges")
    q_phase = (q_after[0] - last) / final
    differential = ib_offset < 0.125 and abs(q_phase - 0.25) < 0.125
    return start, 1 / final, differential, ib_offset, q_phase


def run_corner(corner, reuse=False):
    """Each case's figures, or the reason it gave none (a ring that never left a stuck state)."""
    workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"osc_start_{corner}"))
    vdd = osc.supply(corner)
    found, reasons = {}, {}
    for name, code, vctrl, common_mode in CASES:
        folder = workdir / name
        if not reuse:
            osc.prepare(folder, corner, loads="whole")
            (folder / "start_case.spice").write_text(case_sources(vdd, code, vctrl, common_mode))
            osc.run_deck(folder, "osc_start.spice")
        time, columns = spice.read_wrdata(folder / "start_wave.txt")
        release = 0.0 if common_mode else EN_RISE
        try:
            found[name] = judge(time, columns, vdd, release)
        except MeasureFailure as error:
            reasons[name] = str(error)

    # a common-mode case is judged against the start through en at its code
    for name, code, vctrl, common_mode in CASES:
        if name in found and f"en_code{code}" not in found:
            reasons[name] = f"no start through en at code {code} to compare its frequency with"
            del found[name]

    values = {}
    for name, code, vctrl, common_mode in CASES:
        if name in reasons:
            values[f"{name}_ok"] = 0
            continue
        start, freq, differential, ib_offset, q_phase = found[name]
        right = abs(freq / found[f"en_code{code}"][1] - 1) <= FREQ_TOLERANCE
        values[f"{name}_start_ns"] = start * 1e9
        values[f"{name}_f_mhz"] = freq / 1e6
        values[f"{name}_q_phase_deg"] = q_phase * 360
        values[f"{name}_ok"] = int(differential and right)
    values["start_ok"] = int(all(values[f"{name}_ok"] for name, *_ in CASES))
    started = [values[f"{name}_start_ns"] for name, *_ in CASES if name not in reasons]
    if started:
        values["start_ns"] = max(started)
    return values, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat for several); all three by default")
    parser.add_argument("--record", action="store_true", help="write doc/runs/osc_start.txt")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of the last run again")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS

    results, notes, failed = {}, {}, False
    for corner in corners:
        try:
            results[corner], notes[corner] = run_corner(corner, args.reuse)
        except (spice.SimulationError, FileNotFoundError, ValueError) as error:
            print(f"osc start-up at {corner} failed: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in results[corner].items():
            print(f"{corner}.{name} = {value:.6g}")
        for name, reason in notes[corner].items():
            print(f"{corner}.{name} failed: {reason}", file=sys.stderr)
        failed |= results[corner]["start_ok"] != 1

    if args.record and results:
        command = " ".join(["python3 -m benches.osc_start"] + (sys.argv[1:] if argv is None else argv))
        lines = ["osc start-up", f"command: {command}", "corners: " + ", ".join(results),
                 "source: schematic (transistor netlist with estimated wire loads), the whole loads of benches/osc_loads.spice",
                 "deck: benches/osc_start.spice",
                 "cases: en rising from standby, and a common-mode state (i, ib, q, qb high, stage 2 and 4",
                 "outputs low) held through the operating point and released at 0 with en high,",
                 "each at code 0 with vctrl 0.45 V and code 31 with vctrl 1.35 V", ""]
        for corner, values in results.items():
            lines += [f"{corner}.{name} = {value:.4g}" for name, value in values.items()]
            lines += [f"{corner}.{name}: {reason}" for name, reason in notes[corner].items()]
        RECORDS.mkdir(parents=True, exist_ok=True)
        (RECORDS / "osc_start.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed or len(results) < len(corners) else 0


if __name__ == "__main__":
    sys.exit(main())
