"""Fractional noise of a ring stage's starve current from the bias chain, per device, at each corner."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import loop
from seiq import kit, spice

DECK = kit.ROOT / "benches" / "bias_noise.spice"
RECORD = kit.ROOT / "doc" / "runs" / "bias_noise.txt"
CORNERS = ["tt", "ss_hot", "ff_cold"]
LIMIT = 8e-16
SPOT = 1e6
POINTS = [10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 10e6, 30e6]
OUTPUTS = ("p", "n")
# the netlist before the band-bias filter, for the record's first table
FIRST_CUT = "38eb01d"

NUMBER = spice.NUMBER
MOS_LINE = re.compile(rf"^onoise\.m\.(\S+?)\s*=\s*({NUMBER})\s*$", re.M)
RES_LINE = re.compile(rf"^onoise_r\.(\S+?)\s*=\s*({NUMBER})\s*$", re.M)
TOTAL_LINE = re.compile(rf"^onoise_spectrum\s*=\s*({NUMBER})\s*$", re.M)


class MeasureFailure(RuntimeError):
    pass


def probe_text(osc_text):
    """Copies of the stage's starve devices on the osc's vbp and vbn, each drain through a sense source."""
    stage = re.search(r"^\.subckt\s+osc_stage\b.*?^\.ends", osc_text, re.M | re.S | re.I)
    if not stage:
        raise MeasureFailure("no osc_stage subcircuit in the osc netlist")
    lines = []
    for name, side, gate, rail in (("XSP", "p", "xosc.vbp", "vdd"), ("XSN", "n", "xosc.vbn", "0")):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$", stage.group(0), re.M)
        if not match:
            raise MeasureFailure(f"no starve device {name} in osc_stage")
        lines.append(f"xprobe_{side} d{side}_s {gate} {rail} {rail} {match.group(1)} {match.group(2)}")
        # 1 Tohm into 1 F: the gate sits at the rail's dc level, and no noise reaches it above 1e-12 Hz
        lines += [f"xquiet_{side} dq{side}_s gq{side} {rail} {rail} {match.group(1)} {match.group(2)}",
                  f"rquiet_{side} gq{side} {gate} 1e12", f"cquiet_{side} gq{side} {rail} 1"]
    lines += ["vsense_p dp_s dp 0", "vsense_n dn dn_s 0", "vsense_qp dqp_s dqp 0", "vsense_qn dqn dqn_s 0"]
    return "* copies of XSP and XSN in osc_stage\n" + "\n".join(lines) + "\n"


def device_name(path):
    """The project's instance a noise source belongs to: kit model and resistor segments dropped."""
    parts = path.split(".")
    while parts and (parts[-1].startswith("msky130") or parts[-1] in ("rbody", "rhead", "x0")):
        parts.pop()
    if not parts:
        raise MeasureFailure(f"noise source {path} names no device")
    return ".".join(part[1:] if part.startswith("x") else part for part in parts)


def shares(block):
    """Each device's total and flicker noise at the output (V^2/Hz) from one `print all` block."""
    table = {}
    for match in MOS_LINE.finditer(block):
        key, value = match.group(1), float(match.group(2))
        parts = key.split(".")
        if parts[-1].startswith("msky130"):
            kind = "total"
        elif len(parts) > 1 and parts[-2].startswith("msky130"):
            kind = parts[-1]
        else:
            raise MeasureFailure(f"unparsed noise source onoise.m.{key}")
        base = parts if kind == "total" else parts[:-1]
        entry = table.setdefault(device_name(".".join(base)), {"total": 0.0, "flicker": 0.0})
        if kind == "total":
            entry["total"] += value
        elif kind == "1overf":
            entry["flicker"] += value
    for match in RES_LINE.finditer(block):
        key, value = match.group(1), float(match.group(2))
        base, _, kind = key.rpartition("_")
        if kind in ("1overf", "thermal") and base:
            if kind == "1overf":
                table.setdefault(device_name(base), {"total": 0.0, "flicker": 0.0})["flicker"] += value
            continue
        table.setdefault(device_name(key), {"total": 0.0, "flicker": 0.0})["total"] += value
    totals = TOTAL_LINE.findall(block)
    if len(totals) != 1 or not table:
        raise MeasureFailure("a noise share block without exactly one onoise_spectrum or without sources")
    total = float(totals[0])
    summed = sum(entry["total"] for entry in table.values())
    if total <= 0 or abs(summed - total) > 1e-3 * total:
        raise MeasureFailure(f"device shares sum to {summed:.4e} against onoise_spectrum {total:.4e}")
    return table, total


def parse_outputs(folder):
    """Stage currents and the share tables of both outputs from the files the deck prints."""
    folder = Path(folder)
    values = spice.measures((folder / "bias_noise_op.txt").read_text(), required=["ip", "in"])
    result = {}
    for out in OUTPUTS:
        current = values[f"i{out}"]
        if current <= 0:
            raise MeasureFailure(f"starve current {out} is {current:.3e} A")
        table, total = shares((folder / f"bias_noise_shares_{out}.txt").read_text())
        result[out] = {"current": current, "total": total / current ** 2,
                       "devices": {name: {"total": e["total"] / current ** 2,
                                          "flicker": e["flicker"] / current ** 2}
                                   for name, e in table.items()}}
    return result


def read_spectrum(path):
    """Frequency and S_I/I^2 of both outputs from the deck's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise MeasureFailure(f"{path}: expected rows of frequency and two positive spectra")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureFailure(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def read_gates(folder):
    """Noise of the shared gates and of each starve device alone, referred to its gate (V^2/Hz).

    vbp and vbn move against each other (a larger sum current lowers vbp and raises vbn), so their
    cross spectrum, from the spectrum of their difference, is kept with them."""
    folder = Path(folder)
    data = np.loadtxt(folder / "bias_noise_gates.txt", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 6 or not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise MeasureFailure("bias_noise_gates.txt: expected rows of frequency and five positive spectra")
    gm = re.findall(rf"^@m\.x(probe|quiet)_([pn])\.\S+\[gm\]\s*=\s*({NUMBER})", (folder / "bias_noise_gm.txt").read_text(),
                    re.M)
    gm = {(kind, side): float(value) for kind, side, value in gm}
    if len(gm) != 4 or min(gm.values()) <= 0:
        raise MeasureFailure("bias_noise_gm.txt: expected the gm of both probes and both quiet copies")
    freq, vbp, vbn, diff, own_p, own_n = data.T
    return {"freq": freq, "vbp": vbp, "vbn": vbn, "cross": (vbp + vbn - diff) / 2,
            "own_p": own_p / gm["quiet", "p"] ** 2, "own_n": own_n / gm["quiet", "n"] ** 2,
            "gm_p": gm["probe", "p"], "gm_n": gm["probe", "n"]}


def at(freq, spectrum, points):
    """Log-log interpolation of a spectrum at points inside its range."""
    points = np.asarray(points, dtype=float)
    if points.min() < freq[0] or points.max() > freq[-1]:
        raise MeasureFailure(f"points outside the swept {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(spectrum)))


def cells_text(osc_text=None):
    """The cells netlist, with another osc subcircuit in place of cells/osc.spice where given."""
    text = kit.cells_netlist()
    if osc_text is None:
        return text
    current = (kit.ROOT / "cells" / "osc.spice").read_text()
    if current not in text:
        raise MeasureFailure("the cells netlist does not hold cells/osc.spice verbatim")
    return text.replace(current, osc_text)


def first_cut_band(corner):
    """The band nearest 600 MHz in the first cut, from its loop presets."""
    text = subprocess.run(["git", "show", f"{FIRST_CUT}:tests/cases/loop_presets.toml"], cwd=kit.ROOT, check=True,
                          capture_output=True, text=True).stdout
    table = tomllib.loads(text)
    if corner not in table:
        raise KeyError(f"no first-cut loop preset for corner {corner}")
    return int(table[corner]["band"])


def first_cut_osc():
    """The osc before the band-bias filter, given the newer ports unused."""
    old = subprocess.run(["git", "show", f"{FIRST_CUT}:cells/osc.spice"], cwd=kit.ROOT, check=True,
                         capture_output=True, text=True).stdout
    old = re.sub(r"^(\.subckt\s+osc\s+.*?\ben)\b", r"\1 bias_fast", old, count=1, flags=re.M)
    return re.sub(r"^(\.subckt\s+osc\s+.*\birep)[ \t]*$", r"\1 iband", old, count=1, flags=re.M)


def link_inputs(folder, header, netlist):
    """The corner's header and the cells netlist, linked into the run folder under the names the decks include."""
    for name, target in (("header.spice", header), ("cells.spice", netlist)):
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        os.symlink(Path(target).resolve(), link)


def run(corner, band, vctrl, workdir, osc_text=None):
    """The deck at one corner in its own folder, with another osc where given; the parsed shares and spectra."""
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = kit.bench_inputs(corner, workdir=folder / "inputs")
    if osc_text is not None:
        netlist = folder / "inputs" / "cells_other_osc.spice"
        netlist.write_text(cells_text(osc_text))
    link_inputs(folder, header, netlist)
    (folder / "params.spice").write_text(f".param band={int(band)} vctrl={float(vctrl):.4f}\n")
    osc_text = Path(netlist).read_text()
    (folder / "probe.spice").write_text(probe_text(osc_text))
    for stale in folder.glob("bias_noise_*.txt"):
        stale.unlink()
    log = spice.run(DECK.read_text(), folder, "bias_noise")
    result = parse_outputs(folder)
    freq, sii_p, sii_n = read_spectrum(folder / "bias_noise_spectrum.txt")
    result["p"]["spectrum"], result["n"]["spectrum"] = sii_p, sii_n
    result["freq"] = freq
    result["gates"] = read_gates(folder)
    result["cpu_s"] = float(re.findall(rf"Total analysis time \(seconds\)\s*=\s*({NUMBER})", log)[-1])
    spot = at(freq, sii_p, [SPOT])[0]
    if abs(spot - result["p"]["total"]) > 0.02 * spot:
        raise MeasureFailure(f"spectrum at 1 MHz {spot:.3e} disagrees with the share run {result['p']['total']:.3e}")
    return result


SETTLE_DECK = kit.ROOT / "benches" / "bias_fast.spice"
SETTLE_POINTS = ["i_peak", "i_low", "i_10u", "i_50u", "i_100u", "i_end"]


def dac_probe_text(osc_text):
    """A copy of the dac's base device XB0 on vbias with its source resistor, its drain through a sense source."""
    body = re.search(r"^\.subckt\s+osc\s.*?^\.ends", osc_text, re.M | re.S | re.I)
    match = body and re.search(r"^XB0\s+\S+\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s+(.*)$", body.group(0), re.M)
    if not match:
        raise MeasureFailure("no dac base device XB0 in osc")
    source, model, params = match.groups()
    if source == "vss":
        return f"xprobe_b db_s xosc.vbias 0 0 {model} {params}\nvsense_b db db_s 0\n"
    resistor = re.search(rf"^X\S+\s+{re.escape(source)}\s+vss\s+vss\s+(\S+res\S+)\s+(.*)$", body.group(0), re.M)
    if not resistor:
        raise MeasureFailure(f"no source resistor on node {source} of XB0")
    return (f"xprobe_b db_s xosc.vbias db_src 0 {model} {params}\n"
            f"xprobe_rb db_src 0 0 {resistor.group(1)} {resistor.group(2)}\nvsense_b db db_s 0\n")


def settle(corner, band, workdir):
    """Fractional change of the dac copy's current after bias_fast falls, from the transient deck."""
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = kit.bench_inputs(corner, workdir=folder / "inputs")
    link_inputs(folder, header, netlist)
    (folder / "params.spice").write_text(f".param band={int(band)}\n")
    (folder / "probe.spice").write_text(dac_probe_text(Path(netlist).read_text()))
    for stale in folder.glob("bias_fast_*.txt"):
        stale.unlink()
    log = spice.run(SETTLE_DECK.read_text(), folder, "bias_fast")
    values = spice.measures((folder / "bias_fast_measures.txt").read_text(), required=["i_before"] + SETTLE_POINTS)
    if values["i_before"] <= 0:
        raise MeasureFailure(f"dac copy current {values['i_before']:.3e} A before bias_fast falls")
    steps = {name: values[name] / values["i_before"] - 1 for name in SETTLE_POINTS}
    cost = spice.cost(log)
    steps["cpu_s"], steps["accepted"] = cost["cpu_min"] * 60, cost["accepted_steps"]
    return steps


def settle_lines(steps):
    labels = {"i_peak": "peak to 3 us", "i_low": "low to 3 us", "i_10u": "10 us", "i_50u": "50 us",
              "i_100u": "100 us", "i_end": "398 us"}
    return ["", "dac base copy after bias_fast falls (ring in standby), change of its current in ppm",
            "  ".join(f"{labels[k]} {1e6 * steps[k]:+.0f}" for k in SETTLE_POINTS),
            f"(transient: {steps['accepted']} accepted steps, {steps['cpu_s']:.1f} s of CPU)"]


def table_lines(result, out, rows=12):
    entry = result[out]
    devices = sorted(entry["devices"].items(), key=lambda item: -item[1]["total"])
    lines = [f"{'device':28s} {'S_I/I2 /Hz':>11s} {'flicker':>10s} {'thermal':>10s} {'share':>6s}"]
    for name, e in devices[:rows]:
        lines.append(f"{name:28s} {e['total']:11.2e} {e['flicker']:10.2e} {e['total'] - e['flicker']:10.2e} "
                     f"{100 * e['total'] / entry['total']:5.1f}%")
    rest = sum(e["total"] for _, e in devices[rows:])
    lines.append(f"{'other ' + str(len(devices) - rows) + ' devices':28s} {rest:11.2e}")
    lines.append(f"{'total':28s} {entry['total']:11.2e}")
    return lines


def report(corner, band, vctrl, result):
    own = result["p"]["devices"].get("probe_p", {"total": float("nan")})["total"]
    lines = [f"{corner}: band {band}, vctrl {vctrl:.3f} V, stage current {1e6 * result['p']['current']:.1f} uA "
             f"(pfet copy), {1e6 * result['n']['current']:.1f} uA (nfet copy)",
             f"starve pfet at 1 MHz: {result['p']['total']:.2e} /Hz, of which the stage's own pfet "
             f"(probe_p) {own:.2e} and the shared chain {result['p']['total'] - own:.2e}"]
    for out, label in (("p", "starve pfet"), ("n", "starve nfet")):
        lines += ["", f"{label} current, each device's share at 1 MHz"] + table_lines(result, out)
    gates = result["gates"]
    spot = {name: at(gates["freq"], np.abs(gates[name]), [SPOT])[0] for name in ("vbp", "vbn", "cross", "own_p", "own_n")}
    correlation = np.sign(np.interp(SPOT, gates["freq"], gates["cross"])) * spot["cross"] / np.sqrt(spot["vbp"] * spot["vbn"])
    lines += ["", f"gates at 1 MHz (V^2/Hz): shared vbp {spot['vbp']:.2e}, shared vbn {spot['vbn']:.2e}, "
              f"correlation {correlation:+.2f}; one starve pfet's own {spot['own_p']:.2e}, one starve nfet's own "
              f"{spot['own_n']:.2e}"]
    lines += ["", "S_I/I2 (/Hz)  " + " ".join(f"{f / 1e6:>8.2g}M" for f in POINTS)]
    for out, label in (("p", "starve pfet "), ("n", "starve nfet ")):
        values = at(result["freq"], result[out]["spectrum"], POINTS)
        lines.append(f"{label:13s} " + " ".join(f"{v:9.2e}" for v in values))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=CORNERS)
    parser.add_argument("--band", type=int, help="band code (default: the loop preset of the corner)")
    parser.add_argument("--vctrl", type=float, help="fine port level in V (default: vdd/2)")
    parser.add_argument("--osc", help="an osc netlist to measure in place of cells/osc.spice (not recorded)")
    parser.add_argument("--workdir", default=str(kit.ROOT / "build" / "bias_noise"))
    parser.add_argument("--record", action="store_true",
                        help=f"also run the first cut, and write {RECORD.relative_to(kit.ROOT)}")
    args = parser.parse_args(argv)
    if args.osc and args.record:
        parser.error("--osc runs are not recorded")
    other = Path(args.osc).read_text() if args.osc else None

    sections = {False: [], True: []}
    met, figures = True, []
    for first_cut in ([False, True] if args.record else [False]):
        for corner in args.corner:
            try:
                band = args.band if args.band is not None else \
                    first_cut_band(corner) if first_cut else loop.preset(corner)[0]
            except (subprocess.CalledProcessError, KeyError) as error:
                print(f"bias-noise {corner}: {error}", file=sys.stderr)
                return 1
            vctrl = args.vctrl if args.vctrl is not None else float(kit.corner(corner)["vdd"]) / 2
            tag = f"{corner}_first_cut" if first_cut else f"{corner}_other" if other else corner
            try:
                result = run(corner, band, vctrl, Path(args.workdir) / tag, first_cut_osc() if first_cut else other)
            except (MeasureFailure, spice.SimulationError, subprocess.CalledProcessError, OSError, ValueError,
                    KeyError) as error:
                print(f"bias-noise {tag}: {error}", file=sys.stderr)
                return 1
            sections[first_cut].append(report(corner, band, vctrl, result))
            if first_cut:
                continue
            if args.record and other is None:
                try:
                    steps = settle(corner, band, Path(args.workdir) / f"{corner}_settle")
                except (MeasureFailure, spice.SimulationError, OSError) as error:
                    print(f"bias-fast {corner}: {error}", file=sys.stderr)
                    return 1
                sections[False][-1] += settle_lines(steps)
            met &= result["p"]["total"] <= LIMIT
            figures.append(f"bias_noise_{corner} = {result['p']['total']:.4e}")
            figures.append(f"bias_noise_nfet_{corner} = {result['n']['total']:.4e}")
            figures.append(f"bias_noise_cpu_s_{corner} = {result['cpu_s']:.2f}")
            print("\n".join(sections[False][-1]) + "\n")
    print("\n".join(figures))
    verdict = "met" if met else "not met"
    print(f"S_I/I2 of the starve pfet at 1 MHz at most {LIMIT:.0e} /Hz at every corner run: {verdict}")
    if args.record:
        command = "python3 -m benches.bias_noise --corner " + " ".join(args.corner) + " --record"
        write_record(command, sections, verdict)
    return 0 if met else 1


def write_record(command, sections, verdict):
    body = ["bias-noise", f"command: {command}",
            "source: schematic (.noise of bias and osc with copies of one stage's starve devices on vbp and vbn)",
            "output: a starve device's drain current over its dc current squared; the band nearest 600 MHz",
            "(the loop presets of each netlist), vctrl at vdd/2, bias_fast low",
            "gates: the noise of vbp and vbn and their correlation (from the noise of their difference), and a",
            "starve device's own noise referred to its gate (a copy whose gate follows its rail only at dc)", ""]
    for first_cut, title in ((False, "with the band-bias filter"),
                             (True, f"first cut ({FIRST_CUT}, no filter)")):
        body += [f"== {title}", ""]
        for section in sections[first_cut]:
            body += section + [""]
    body.append(f"limit: S_I/I2 of the starve pfet at 1 MHz at most {LIMIT:.0e} /Hz: {verdict}")
    RECORD.write_text("\n".join(body) + "\n")


if __name__ == "__main__":
    sys.exit(main())
