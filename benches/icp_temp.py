"""Pump current and Icp*R over temperature, with the rest of the bias: power, vmid, ibp_osc, start-up, refdet."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from seiq import kit, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
RECORD = kit.ROOT / "doc" / "runs" / "icp_temp.txt"

PUMP_GAIN = 5
TEMPS = (-40, 125, 5)
# The loop filter's R (30.9 kohm) in the pump reference's resistor width.
FILTER_R = "sky130_fd_pr__res_high_po_0p69 l=64.5"
FILTER_TEST_V = 0.1

RAMP = 1e-6
REF_START = 1.3e-6
REF_CYCLES = 50
REF_PERIOD = 1 / 75e6
STOP = 2.45e-6
EDGE = 100e-12
SOURCE_OHMS = 50


def loads():
    """The oscillator (standby) as the ibp_osc load; the pump if it has a netlist, else a diode of its size."""
    text = """Ven en 0 0
Xosc vdd 0 vmid vmid osc_in 0 0 0 0 0 en 0 i ib q qb irep iband osc
* the pump's input diode on iband, at gm/ID 10 for 20 uA
XNband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=4.48 l=1 ad=1.3 as=1.3 pd=9.54 ps=9.54
Rirep irep 0 1meg
"""
    if (kit.ROOT / "cells" / "cp.spice").exists():
        text += "Xcp vdd 0 0 0 vdd vdd 0 vmid vlow vhigh cp_in vmid cp\n"
        return text, "the cp cell (en low)", ["bias", "osc", "cp"]
    text += "XLcp cp_in cp_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    return text, "a diode-connected nfet 2/1 in place of the cp cell (no netlist yet)", ["bias", "osc"]


def temperature_deck(header, netlist, vdd, load_text):
    start, stop, step = TEMPS
    return f"""* bias over temperature
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Vref ref 0 0
Xbias vdd_bias 0 ref osc_out cp_out vmid ref_lost bias
Vosc osc_out osc_in 0
Vcp cp_out cp_in 0
{load_text}
XRfilter rf 0 0 {FILTER_R}
Vrf rf 0 {FILTER_TEST_V}
""" + spice.control([
        f"dc temp {start} {stop} {step}",
        "let ibp_cp = i(vcp)",
        "let ibp_osc = i(vosc)",
        f"let rfilter = {FILTER_TEST_V} / (-i(vrf))",
        f"let power = i(vbias) * {vdd}",
        "let vmid_v = v(vmid)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata temperature.txt ibp_cp ibp_osc rfilter power vmid_v",
    ]) + ".end\n"


def pwl_ref(vdd):
    points = ["0 0"]
    for k in range(REF_CYCLES):
        t = REF_START + k * REF_PERIOD
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + REF_PERIOD / 2:.6e} {vdd}",
                   f"{t + REF_PERIOD / 2 + EDGE:.6e} 0"]
    return "pwl(\n+ " + "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4)) + " )"


def transient_deck(header, netlist, vdd, load_text):
    last = REF_START + (REF_CYCLES - 1) * REF_PERIOD + REF_PERIOD / 2
    half = vdd / 2
    return f"""* bias start-up and refdet
.include {header}
.include {netlist}
Vdd vdd 0 pwl(0 0 {RAMP} {vdd})
Vbias vdd vdd_bias 0
Vref ref_source 0 {pwl_ref(vdd)}
Rref ref_source ref {SOURCE_OHMS}
Xbias vdd_bias 0 ref osc_out cp_out vmid ref_lost bias
Vosc osc_out osc_in 0
Vcp cp_out cp_in 0
{load_text}
""" + spice.control([
        f"tran 0.2n {STOP:.6e} 0 0.5n",
        f"meas tran osc_final avg i(vosc) from={STOP - 0.1e-6:.6e} to={STOP:.6e}",
        f"meas tran cp_final avg i(vcp) from={STOP - 0.1e-6:.6e} to={STOP:.6e}",
        "meas tran osc_start when i(vosc)='0.98*osc_final' rise=1",
        "meas tran cp_start when i(vcp)='0.98*cp_final' rise=1",
        f"meas tran lost_running max v(ref_lost) from={REF_START + 0.1e-6:.6e} to={last:.6e}",
        f"meas tran lost_at_start find v(ref_lost) at={REF_START - 10e-9:.6e}",
        f"meas tran lost_rise when v(ref_lost)={half} rise=1 td={last:.6e}",
        f"meas tran lost_high find v(ref_lost) at={STOP - 1e-9:.6e}",
        f"meas tran idd_running avg i(vbias) from={REF_START + 0.1e-6:.6e} to={last:.6e}",
        f"meas tran vmid_final find v(vmid) at={REF_START:.6e}",
    ]) + ".end\n", last


def run_corner(corner):
    load_text, load_note, cells = loads()
    header, netlist = kit.bench_inputs(corner, cells)
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.corner(corner)["vdd"]))
    workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"icp_temp_{corner}"))

    spice.run(temperature_deck(header, netlist, vdd, load_text), workdir, "temperature")
    data = np.loadtxt(workdir / "temperature.txt", skiprows=1, ndmin=2)
    if data.shape[1] != 6 or not np.all(np.isfinite(data)):
        raise ValueError("temperature sweep data is incomplete")
    temp, ibp_cp, ibp_osc, rfilter, power, vmid = data.T
    icp = PUMP_GAIN * ibp_cp
    icp_r = icp * rfilter

    text, last = transient_deck(header, netlist, vdd, load_text)
    log = spice.run(text, workdir, "transient")
    names = ["osc_final", "cp_final", "osc_start", "cp_start", "lost_running", "lost_at_start", "lost_rise",
             "lost_high", "idd_running", "vmid_final"]
    m = spice.measures(log, required=names)

    # start-up again at both ends of the junction range
    ends = {}
    for end_temp in (TEMPS[0], TEMPS[1]):
        end_header = workdir / f"header_{end_temp}.spice"
        end_header.write_text(kit.header(corner, temp=end_temp, vdd=vdd))
        end_text, _ = transient_deck(end_header, netlist, vdd, load_text)
        end = spice.measures(spice.run(end_text, workdir, f"transient_{end_temp}"),
                             required=["osc_final", "osc_start", "cp_start"])
        ends[end_temp] = (end["osc_start"] * 1e6, end["cp_start"] * 1e6, end["osc_final"] * 1e6)

    nominal = float(kit.corner(corner)["temp"])
    at = int(np.argmin(np.abs(temp - nominal)))
    return {
        "vdd": vdd, "load": load_note, "nominal": temp[at],
        "table": np.column_stack([temp, ibp_cp * 1e6, icp * 1e6, rfilter / 1e3, icp_r, ibp_osc * 1e6,
                                  vmid, power * 1e3]),
        "icp_ua": icp[at] * 1e6,
        "icp_r_v": icp_r[at],
        "icp_spread_pct": 100 * (icp.max() - icp.min()) / icp[at],
        "icp_r_spread_pct": 100 * (icp_r.max() - icp_r.min()) / icp_r[at],
        "icp_r_min": icp_r.min(), "icp_r_max": icp_r.max(),
        "ibp_osc_ua": ibp_osc[at] * 1e6,
        "ibp_osc_min_ua": ibp_osc.min() * 1e6, "ibp_osc_max_ua": ibp_osc.max() * 1e6,
        "vmid_v": vmid[at],
        "power_dc_mw": power[at] * 1e3,
        "power_running_mw": abs(m["idd_running"]) * vdd * 1e3,
        "startup_osc_us": m["osc_start"] * 1e6,
        "startup_cp_us": m["cp_start"] * 1e6,
        "startup_osc_cold_us": ends[TEMPS[0]][0], "startup_cp_cold_us": ends[TEMPS[0]][1],
        "startup_osc_hot_us": ends[TEMPS[1]][0], "startup_cp_hot_us": ends[TEMPS[1]][1],
        "ibp_osc_cold_started_ua": ends[TEMPS[0]][2], "ibp_osc_hot_started_ua": ends[TEMPS[1]][2],
        "refdet_delay_ns": (m["lost_rise"] - last) * 1e9,
        "ref_lost_running_v": m["lost_running"],
        "ref_lost_before_ref_v": m["lost_at_start"],
        "ref_lost_after_v": m["lost_high"],
    }


FIGURES = ["icp_ua", "icp_r_v", "icp_spread_pct", "icp_r_spread_pct", "ibp_osc_ua", "vmid_v", "power_dc_mw",
           "power_running_mw", "startup_osc_us", "startup_cp_us", "startup_osc_cold_us", "startup_cp_cold_us",
           "startup_osc_hot_us", "startup_cp_hot_us", "ibp_osc_cold_started_ua", "ibp_osc_hot_started_ua",
           "refdet_delay_ns", "ref_lost_running_v"]


def write_record(command, results, overall):
    lines = ["Pump bias over temperature, with the bias's other outputs",
             f"command: {command}",
             "corners: " + ", ".join(results) + f"; temperature {TEMPS[0]} to {TEMPS[1]} C in {TEMPS[2]} C steps"
             " at each corner's process and supply",
             "source: schematic (transistor netlist with estimated wire loads)",
             f"Icp = {PUMP_GAIN} x ibp_cp; R is a {FILTER_R.split()[0]} sized to the filter's 30.9 kohm at tt",
             "loads: ibp_osc into the osc cell (standby); ibp_cp into " + next(iter(results.values()))["load"],
             "start-up: vdd ramped from 0 in 1 us; time for each output to reach 98% of its settled value, at "
             f"the corner's temperature and again at {TEMPS[0]} and {TEMPS[1]} C (cold, hot), with ibp_osc "
             "settled there",
             f"refdet: ref 75 MHz through {SOURCE_OHMS} ohm with {EDGE * 1e12:.0f} ps edges from"
             f" {REF_START * 1e6:.1f} us for {REF_CYCLES} cycles, then held low; delay from the last edge"
             " to ref_lost at vdd/2",
             ""]
    for corner, r in results.items():
        lines.append(f"{corner} (vdd {r['vdd']} V)")
        lines += [f"  {name} = {r[name]:.4g}" for name in FIGURES]
        lines.append(f"  ibp_osc over temperature {r['ibp_osc_min_ua']:.2f} to {r['ibp_osc_max_ua']:.2f} uA")
        lines.append(f"  ref_lost before the first ref edge {r['ref_lost_before_ref_v']:.3f} V,"
                     f" after the last {r['ref_lost_after_v']:.3f} V")
        lines.append("  temp_C  ibp_cp_uA  Icp_uA  R_kohm  IcpR_V  ibp_osc_uA  vmid_V  power_mW")
        for row in r["table"]:
            lines.append("  " + "  ".join(f"{v:8.4g}" for v in row))
        lines.append("")
    if overall is not None:
        lines.append(f"icp_r_spread_all_pct = {overall:.4g} (every corner and temperature, against tt at 27 C)")
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat for several); all three when omitted")
    parser.add_argument("--record", action="store_true", help=f"write {RECORD.relative_to(kit.ROOT)}")
    args = parser.parse_args(argv)
    corners = args.corner or ([os.environ["SIGNOFF_CORNER"]] if os.environ.get("SIGNOFF_CORNER") else CORNERS)

    results = {}
    for corner in corners:
        try:
            results[corner] = run_corner(corner)
        except (spice.SimulationError, FileNotFoundError, ValueError, OSError) as error:
            print(f"icp_temp failed at {corner}: {error}", file=sys.stderr)
            return 1
        suffix = "" if len(corners) == 1 else f"_{corner}"
        for name in FIGURES:
            print(f"{name}{suffix} = {results[corner][name]:.6g}")

    overall = None
    if "tt" in results and len(results) > 1:
        reference = results["tt"]["icp_r_v"]
        every = np.concatenate([r["table"][:, 4] for r in results.values()])
        overall = 100 * (every.max() - every.min()) / reference
        print(f"icp_r_spread_all_pct = {overall:.6g}")
    if args.record:
        command = "python3 -m benches.icp_temp" + "".join(f" --corner {c}" for c in corners) + " --record"
        write_record(command, results, overall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
