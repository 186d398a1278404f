"""Loop sizing at one corner: Icp from the pump fed by the osc's iband at the held band, R, C1 and C2
fitted to the impedance on vctrl, and Kv from the corner's tuning record, giving fn and zeta."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches.model import vctrl_network
from seiq import kit, spice

RECORDS = kit.ROOT / "doc" / "runs"
CELLS = ["bias", "osc", "cp", "lf"]
N = 8
Z_FREQS = (1e3, 100e6)


class MeasureFailure(RuntimeError):
    pass


def tuning_figures(text):
    """Band code and Kv (Hz/V) near 600 MHz from an osc tuning record."""
    values = dict(re.findall(rf"^(code_600|kv_600_mhz_per_v) = ({spice.NUMBER})\s*$", text, re.M))
    if set(values) != {"code_600", "kv_600_mhz_per_v"}:
        raise MeasureFailure("the tuning record lacks code_600 or kv_600_mhz_per_v")
    kv = float(values["kv_600_mhz_per_v"]) * 1e6
    if not kv > 0:
        raise MeasureFailure(f"Kv of {kv:g} Hz/V")
    return int(float(values["code_600"])), kv


def loop_figures(icp, kv, r, c1):
    """fn (Hz) and zeta with omega_n = sqrt(Icp Kv / (N C1)), Kv in Hz/V, and zeta = R C1 omega_n / 2."""
    if min(icp, kv, r, c1) <= 0:
        raise MeasureFailure("Icp, Kv, R and C1 must be positive")
    omega = math.sqrt(icp * kv / (N * c1))
    return omega / (2 * math.pi), r * c1 * omega / 2


def deck(corner, header, netlist, vdd, code):
    """Pump currents at vmid from two copies fed by their own osc's iband, and the impedance on
    vctrl with the idle pump, the filter, the osc's fine port and the top-level wire."""
    lines = [f"* loop sizing at {corner}", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vlock lock 0 {vdd / 2}", f"ven en 0 {vdd}"]
    lines += [f"vb{b} band{b} 0 {vdd * ((code >> b) & 1)}" for b in range(5)]
    for tag, switches in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0"), ("z", "0 0 vdd vdd")):
        out = "vz" if tag == "z" else f"out_{tag}"
        lines += [
            f"xbias_{tag} vdd 0 0 ibp_osc_{tag} ibp_cp_{tag} vmid_{tag} ref_lost_{tag} bias",
            f"xosc_{tag} vdd 0 {out} vmid_{tag} ibp_osc_{tag} band0 band1 band2 band3 band4 en 0 "
            f"i_{tag} ib_{tag} q_{tag} qb_{tag} irep_{tag} iband_{tag} osc",
            f"vrep_{tag} irep_{tag} 0 0",
            f"xcp_{tag} vdd 0 {switches} en {out} vlow_{tag} vhigh_{tag} iband_{tag} vmid_{tag} cp",
        ]
    lines += ["vam_up lock out_up 0", "vam_dn lock out_dn 0",
              "xlf vz 0 0 vmid_z lf", "cw_vz vz 0 20f", "iz 0 vz dc 0 ac 1", "rhold vz lock 1g"]
    control = spice.control([
        "set wr_singlescale",
        "op",
        "print i(vam_up) i(vam_dn)",
        f"ac dec 10 {Z_FREQS[0]:g} {Z_FREQS[1]:g}",
        "wrdata loop_sizing_z.txt real(v(vz)) imag(v(vz))",
    ])
    return "\n".join(lines) + "\n" + control + ".end\n"


def pump_current(text):
    """Mean of the up and dn currents at vmid, and their mismatch in %."""
    found = {name: float(value) for name, value in
             re.findall(rf"^\s*i\((vam_up|vam_dn)\)\s*=\s*({spice.NUMBER})", text, re.M | re.I)}
    if set(found) != {"vam_up", "vam_dn"}:
        raise MeasureFailure("no up or dn current in the log")
    up, dn = -found["vam_up"], found["vam_dn"]
    if up <= 0 or dn <= 0:
        raise MeasureFailure(f"pump currents {up:.3e} and {dn:.3e} A flow the wrong way")
    return (up + dn) / 2, 200 * (up - dn) / (up + dn)


def read_impedance(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasureFailure(f"{path}: expected rows of frequency and impedance")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", action="store_true")
    parser.add_argument("--tuning", type=Path, help="the record that gives code_600 and Kv (default: "
                        "the corner's osc tuning record)")
    parser.add_argument("--name", help="the record's name after loop_sizing_ (default: the corner)")
    args = parser.parse_args(argv)

    label = args.name or args.corner
    folder = kit.ROOT / "build" / "runs" / f"loop_sizing_{label}"
    tuning = (kit.ROOT / args.tuning).resolve() if args.tuning else RECORDS / f"osc_tuning_{args.corner}.txt"
    try:
        code, kv = tuning_figures(tuning.read_text())
        header, netlist = kit.bench_inputs(args.corner, CELLS, workdir=folder)
        vdd = float(kit.corner(args.corner)["vdd"])
        log = spice.run(deck(args.corner, header.resolve(), netlist.resolve(), vdd, code), folder, "loop_sizing")
        icp, mismatch = pump_current(log)
        freq, z = read_impedance(folder / "loop_sizing_z.txt")
        r, c1, c2, worst = vctrl_network(freq, z)
        fn, zeta = loop_figures(icp, kv, r, c1)
        cost = spice.cost(log)
    except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError) as error:
        print(f"loop sizing failed: {error}", file=sys.stderr)
        return 1

    values = {"code": code, "kv_mhz_per_v": kv / 1e6, "icp_ua": icp * 1e6, "updn_mismatch_pct": mismatch,
              "r_kohm": r / 1e3, "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "c1_over_c2": c1 / c2,
              "network_error": worst, "fn_mhz": fn / 1e6, "zeta": zeta, "cpu_min": cost["cpu_min"]}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if args.record:
        command = " ".join(["python3 -m benches.loop_sizing"] + (sys.argv[1:] if argv is None else argv))
        lines = [f"loop sizing at {args.corner}", f"command: {command}",
                 "source: schematic (transistor netlist with estimated wire loads)",
                 f"Kv: {tuning.relative_to(kit.ROOT)} at code {code}; Icp: mean of up and dn at vmid, each "
                 "pump fed by its own osc's iband at that code (operating point)",
                 "R, C1, C2: fitted to the impedance on vctrl with the idle pump, lf, the osc's fine port "
                 f"and 20 fF of wire, {Z_FREQS[0]:g} to {Z_FREQS[1]:g} Hz",
                 f"fn = sqrt(Icp Kv / (N C1)) / 2 pi with N = {N} and Kv in Hz/V; zeta = R C1 omega_n / 2", ""]
        lines += [f"{name} = {value:.4g}" for name, value in values.items()]
        (RECORDS / f"loop_sizing_{label}.txt").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
