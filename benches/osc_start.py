"""Start-up of the ring through en, and from a forced common-mode state, with its real loads."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
RECORDS = kit.ROOT / "doc" / "runs"
STOP = 45e-9
EN_RISE = 1e-9
TSTEP = 35e-12
SETTLED = 0.02
FREQ_TOLERANCE = 0.05

# Both outputs of stages 1 and 3 high, of stages 2 and 4 low: the DC state of the
# eight-inverter loop that the en clamp is there to avoid.
COMMON_MODE = {"i": "vdd", "ib": "vdd", "q": "vdd", "qb": "vdd",
               "xosc.s2a": "0", "xosc.s2b": "0", "xosc.s4a": "0", "xosc.s4b": "0"}

# name, band code, vctrl, forced common mode
CASES = [("en_code0", 0, osc.VCTRL_LOW, False), ("en_code31", 31, osc.VCTRL_HIGH, False),
         ("cm_code0", 0, osc.VCTRL_LOW, True), ("cm_code31", 31, osc.VCTRL_HIGH, True)]


class MeasureFailure(RuntimeError):
    pass


def deck(corner, header, netlist, vdd, code, vctrl, common_mode):
    lines = [f"* osc start-up at {corner}", f".include {header}", f".include {netlist}", osc.PHASE_LOAD,
             "Vdd vdd 0 {vdd}", "Vosc vdd_osc 0 {vdd}",
             "Xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias",
             "XNcp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             f"Vctrl vctrl_src 0 {vctrl}", "Rctrl vctrl_src vctrl 1k"]
    if common_mode:
        # en already high: the state is held by .ic through the operating point and released at 0
        lines.append(f"Ven en_src 0 {vdd}")
        level = {"vdd": vdd, "0": 0.0}
        lines.append(".ic " + " ".join(f"v({node})={level[value]}" for node, value in COMMON_MODE.items()))
    else:
        lines.append(f"Ven en_src 0 pwl(0 0 {EN_RISE:.4e} 0 {EN_RISE + osc.EDGE:.4e} {vdd})")
    lines.append("Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2")
    for bit in range(5):
        lines += [f"Vb{bit} b{bit}_src 0 {vdd if (code >> bit) & 1 else 0}",
                  f"Xbb{bit} b{bit}_src 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2"]
    lines += ["Xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en 0 i ib q qb irep osc",
              "Xdiv vdd 0 i 0 0 div ready div8"]
    lines += osc.ring_loads()
    control = spice.control([f"tran {TSTEP:.3e} {STOP:.4e}",
                             "wrdata start_wave.txt v(i) v(ib) v(q)"])
    lines.insert(3, kit.bench_cells("\n".join(lines), netlist))
    return "\n".join(lines) + "\n" + control + ".end\n"


def falling(time, wave, level):
    return osc.crossings(time, -wave, -level)


def judge(time, columns, vdd, release):
    """Start time, final frequency and whether the phases run in the differential mode."""
    half = vdd / 2
    rising = osc.crossings(time, columns[:, 0], half)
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
    q_rise = osc.crossings(time, columns[:, 2], half)
    ib_offset = np.min(np.abs(ib_fall - last)) / final
    q_after = q_rise[q_rise > last]
    if q_after.size == 0:
        raise MeasureFailure("no q edge after the last i edges")
    q_phase = (q_after[0] - last) / final
    differential = ib_offset < 0.125 and abs(q_phase - 0.25) < 0.125
    return start, 1 / final, differential, ib_offset, q_phase


def run_corner(corner):
    workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"osc_start_{corner}"))
    os.environ["SIGNOFF_DIR"] = str(workdir)
    header, netlist = kit.bench_inputs(corner, osc.CELLS)
    vdd = osc.supply(corner)
    found = {}
    for name, code, vctrl, common_mode in CASES:
        text = deck(corner, header, netlist, vdd, code, vctrl, common_mode)
        spice.run(text, workdir, f"start_{name}")
        time, columns = spice.read_wrdata(workdir / "start_wave.txt")
        release = 0.0 if common_mode else EN_RISE
        found[name] = judge(time, columns, vdd, release)
    values = {}
    for name, code, vctrl, common_mode in CASES:
        start, freq, differential, ib_offset, q_phase = found[name]
        reference = found[f"en_code{code}"][1]
        right = abs(freq / reference - 1) <= FREQ_TOLERANCE
        values[f"{name}_start_ns"] = start * 1e9
        values[f"{name}_f_mhz"] = freq / 1e6
        values[f"{name}_q_phase_deg"] = q_phase * 360
        values[f"{name}_ok"] = int(differential and right)
    values["start_ok"] = int(all(values[f"{name}_ok"] for name, *_ in CASES))
    values["start_ns"] = max(values[f"{name}_start_ns"] for name, *_ in CASES)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat for several); all three by default")
    parser.add_argument("--record", action="store_true", help="write doc/runs/osc_start.txt")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS

    results, failed = {}, False
    for corner in corners:
        try:
            results[corner] = run_corner(corner)
        except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError) as error:
            print(f"osc start-up at {corner} failed: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in results[corner].items():
            print(f"{corner}.{name} = {value:.6g}")
        failed |= results[corner]["start_ok"] != 1

    if args.record and results:
        command = "python3 -m benches.osc_start " + " ".join(f"--corner {c}" for c in corners) + " --record"
        lines = ["osc start-up", f"command: {command}", "corners: " + ", ".join(results),
                 "source: schematic (transistor netlist with estimated wire loads), real loads as in the osc bench",
                 "cases: en rising from standby, and a common-mode state (i, ib, q, qb high, stage 2 and 4",
                 "outputs low) held through the operating point and released at 0 with en high,",
                 "each at code 0 with vctrl 0.45 V and code 31 with vctrl 1.35 V", ""]
        for corner, values in results.items():
            lines += [f"{corner}.{name} = {value:.4g}" for name, value in values.items()]
        RECORDS.mkdir(parents=True, exist_ok=True)
        (RECORDS / "osc_start.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed or len(results) < len(corners) else 0


if __name__ == "__main__":
    sys.exit(main())
