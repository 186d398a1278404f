"""Band table of the ring with its loads: every code at vctrl 0.45 and 1.35 V, one run of
benches/osc_bands.spice for each level."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from seiq import bands, kit, measure, spice

CELLS = ["bias", "osc", "div8", "trim", "obuf", "lockdet"]
BENCHES = kit.ROOT / "benches"
RECORDS = kit.ROOT / "doc" / "runs"

# the ring's loads: cut to what moves, or the whole blocks
LOADS = {"fronts": "osc_fronts.spice", "whole": "osc_loads.spice"}
LOAD_TEXT = {
    "fronts": "the loads cut to what moves, from benches/osc_fronts.spice: each trim at mid-code with its code "
              "drivers replaced by their levels and its obuf and 67 fF load, the divider's buffer and first stage "
              "held in reset, the lock detector's starve bias on irep",
    "whole": "the whole loads from benches/osc_loads.spice: div8 on i, a trim at mid-code with its obuf on "
             "each phase, lockdet on irep; beyond each obuf one 67 fF capacitor stands for two select pins, "
             "the detector input and 50 fF of wire",
}
DECKS = ("osc_ring.spice", "osc_bands.spice", "osc_nodecap.spice", "osc_tuning.spice", "osc_frontcap.spice", "osc_first_stage.spice",
         "osc_start.spice", "osc_loads.spice", "osc_fronts.spice", "trim_front.spice")

CODES = 32
LEVELS = (0.45, 1.35)
TARGET_MHZ = 600.0

# segment timing of osc_bands.spice
START = 61e-9
SEGMENT = 24e-9
GUARD = 1e-9
MEASURED_CYCLES = 2
DRIFT_MAX = 0.003

RING_NODES = ["xosc.ri", "xosc.rib", "xosc.rq", "xosc.rqb", "xosc.s2a", "xosc.s2b", "xosc.s4a", "xosc.s4b"] + \
             [f"xosc.xst{k}.{rail}" for k in range(1, 5) for rail in ("vp", "vn")]


class MeasureFailure(RuntimeError):
    pass


def supply(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(kit.corner(corner)["vdd"])


def prepare(folder, corner, extra_lines=(), loads="fronts"):
    """Link the header, netlist and shared decks into the run folder, with ring_loads.spice on the
    loads asked for, and write the two small includes the decks expect: the kit cells the bench
    places, and the ring's added capacitance."""
    netlist = kit.link_bench_inputs(folder, corner, CELLS)
    for name, deck in [(deck, deck) for deck in DECKS] + [("ring_loads.spice", LOADS[loads])]:
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(BENCHES / deck)
    placed = "".join((BENCHES / deck).read_text() for deck in ("osc_ring.spice", *LOADS.values()))
    (folder / "bench_cells.spice").write_text("* kit cells placed by the bench\n" + kit.bench_cells(placed, netlist))
    (folder / "ring_extra.spice").write_text("* added ring capacitance\n" + "".join(f"{line}\n" for line in extra_lines))


def run_deck(folder, deck):
    """Run a copy of a deck linked into the folder, so the run never writes through the link; return its log."""
    return spice.run((folder / deck).read_text(), folder, Path(deck).stem + "_run")


def node_capacitance(log):
    """Capacitance of each ring node from the echo lines of osc_nodecap.spice."""
    found = {int(k): float(v) for k, v in re.findall(r"^nodecap\s+(\d+)\s+(\S+)\s*$", log, re.M)}
    missing = [k for k in range(1, len(RING_NODES) + 1) if k not in found]
    if missing:
        raise MeasureFailure(f"no node capacitance for ring node {missing[0]} in the log")
    caps = np.array([found[k] for k in range(1, len(RING_NODES) + 1)])
    if not np.all(np.isfinite(caps)) or np.any(caps <= 0):
        raise MeasureFailure("a ring node's capacitance is not a positive number")
    return dict(zip(RING_NODES, caps))


def extraction_lines(caps, ratio):
    """Capacitors that slow each ring node by an extraction ratio: 1/ratio - 1 of its own."""
    if not 0 < ratio <= 1:
        raise ValueError("the extraction ratio must lie in (0, 1]")
    share = 1 / ratio - 1
    return [f"Cext{k} {node} 0 {share * cap:.4e}" for k, (node, cap) in enumerate(caps.items(), 1)]


def reused_folder(top, name):
    """The one run folder of this name below top that holds a band waveform."""
    found = [path.parent for path in sorted(Path(top).rglob("osc_bands_wave.txt")) if path.parent.name == name]
    if len(found) != 1:
        raise FileNotFoundError(f"{len(found)} band waveforms in folders {name} below {top}, one expected")
    return found[0]


def segments(level):
    """(code, level index, start, end) of each segment of one run of osc_bands.spice."""
    return [(code, level, START + code * SEGMENT, START + (code + 1) * SEGMENT) for code in range(CODES)]


def segment_frequency(edges, start, end, label):
    """Frequency over the last MEASURED_CYCLES periods of a segment, and how far its period drifts."""
    inside = edges[(edges > start + GUARD) & (edges < end)]
    if inside.size < MEASURED_CYCLES + 1:
        raise MeasureFailure(f"{label}: {inside.size} rising edges, {MEASURED_CYCLES + 1} needed")
    inside = inside[-(MEASURED_CYCLES + 1):]
    periods = np.diff(inside)
    return 1 / periods.mean(), abs(periods[-1] / periods[0] - 1)


def band_table(runs, vdd):
    """Frequency (MHz) and mean ring supply current (A) of each code at each level, from one
    (time, wave, current, schedule) run a level."""
    table = np.full((CODES, len(LEVELS)), np.nan)
    amps = np.full((CODES, len(LEVELS)), np.nan)
    for time, wave, current, schedule in runs:
        edges = measure.crossings(time, wave, vdd / 2, "rise")
        measure_run(time, edges, current, schedule, table, amps)
    if np.isnan(table).any():
        raise MeasureFailure("a code was not measured at both levels")
    return table, amps


def measure_run(time, edges, current, schedule, table, amps):
    for code, level, start, end in schedule:
        label = f"code {code} at {LEVELS[level]} V"
        freq, drift = segment_frequency(edges, start, end, label)
        if drift > DRIFT_MAX:
            raise MeasureFailure(f"{label}: the period drifts by {100 * drift:.2f}% over the measured cycles")
        table[code, level] = freq / 1e6
        window = (time > end - MEASURED_CYCLES / freq) & (time <= end)
        amps[code, level] = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])


def nearest_code(table, target=TARGET_MHZ):
    """The code whose band centre (mean of its two ends) lies nearest the target."""
    centre = table.mean(axis=1)
    return int(np.argmin(np.abs(centre - target)))


def step_pct(table, code):
    """Band step from a code to the next one up, in % of the code's centre."""
    centre = table.mean(axis=1)
    upper = min(code + 1, CODES - 1)
    lower = upper - 1
    return 100 * (centre[upper] - centre[lower]) / centre[lower]


def figures(table, current, vdd):
    low, high = table[:, 0], table[:, 1]
    code = nearest_code(table)
    return {
        "cover_low_mhz": bands.cover_low(low, high, TARGET_MHZ),
        "cover_high_mhz": bands.cover_high(low, high, TARGET_MHZ),
        "overlap_min_pct": bands.overlap_min_pct(low, high),
        "code_600": code,
        "kv_600_mhz_per_v": (high[code] - low[code]) / (LEVELS[1] - LEVELS[0]),
        "step_600_pct": step_pct(table, code),
        "f_code0_low_mhz": low[0],
        "f_code31_high_mhz": high[-1],
        "power_600_mw": current[code].mean() * vdd * 1e3,
    }


def read_table(path):
    """The code table of an earlier band record."""
    rows = re.findall(r"^\s*(\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)(?:\s+[+-]\d+\.\d+){0,2}\s*$",
                      Path(path).read_text(), re.M)
    table = np.array([[float(low), float(high)] for _, low, high in rows])
    if table.shape != (CODES, len(LEVELS)) or [int(code) for code, _, _ in rows] != list(range(CODES)):
        raise MeasureFailure(f"{path}: no table of {CODES} codes")
    return table


def record(path, corner, command, table, values, source, loads, caps=None, ratio=None, verdict=(), against=None,
           note=None):
    lines = [f"Written by {command}", f"osc band table at {corner}",
             f"{values['cpu_min']:.1f} CPU minutes of ngspice analysis over both levels", f"source: {source}",
             f"deck: benches/osc_bands.spice with benches/osc_ring.spice (bias, osc) and {LOAD_TEXT[loads]}",
             f"one run a level, each code for {SEGMENT * 1e9:.0f} ns, frequency over its last {MEASURED_CYCLES} periods"]
    if note:
        lines.append(note)
    if caps is not None:
        lines += ["", f"added capacitance for an extraction ratio of {ratio:g}: {1 / ratio - 1:.3f} x each ring "
                  "node's own, from benches/osc_nodecap.spice at the operating point (code 0, vctrl at vmid)",
                  "node            own_fF   added_fF"]
        lines += [f"{node:14s}  {cap * 1e15:7.2f}  {cap * 1e15 * (1 / ratio - 1):8.2f}" for node, cap in caps.items()]
    if verdict:
        lines += ["", "signoff's verdict on the rows:"] + list(verdict)
    if against is None:
        lines += ["", "code  f_0.45V_MHz  f_1.35V_MHz"]
        lines += [f"{code:4d}  {table[code, 0]:11.2f}  {table[code, 1]:11.2f}" for code in range(CODES)]
    else:
        name, other = against
        diff = 100 * (table / other - 1)
        worst = np.unravel_index(np.argmax(np.abs(diff)), diff.shape)
        lines += ["", f"against the whole loads ({name}): largest difference {diff[worst]:+.3f}% at code "
                  f"{worst[0]}, {LEVELS[worst[1]]} V", "",
                  "code  f_0.45V_MHz  f_1.35V_MHz  whole_0.45V_%  whole_1.35V_%"]
        lines += [f"{code:4d}  {table[code, 0]:11.2f}  {table[code, 1]:11.2f}  {diff[code, 0]:+13.3f}  "
                  f"{diff[code, 1]:+13.3f}" for code in range(CODES)]
    lines += [""] + [f"{name} = {value:.4g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def front_capacitance(log):
    """Capacitance of n1 and a in the whole trim and the front, input low and high, from the echo
    lines of osc_frontcap.spice: {(circuit, node, state): farad}."""
    found = {int(k): float(v) for k, v in re.findall(r"^frontcap\s+(\d+)\s+(\S+)\s*$", log, re.M)}
    keys = [(circuit, node, state) for circuit in ("whole", "front") for state in (0, 1) for node in ("n1", "a")]
    if sorted(found) != list(range(1, len(keys) + 1)) or not all(np.isfinite(list(found.values()))):
        raise MeasureFailure("the log lacks a node of osc_frontcap.spice")
    return {key: found[k] for k, key in enumerate(keys, 1)}


def front_lines(corner, caps):
    """What the whole trim adds beyond the front's own devices, each node and input state."""
    front = (BENCHES / "trim_front.spice").read_text()
    placed = {node: spice_value(re.search(rf"^c\w+\s+{node}\s+vss\s+(\S+)", front, re.M | re.I).group(1))
              for node in ("n1", "a")}
    lines = []
    for node in ("n1", "a"):
        added = [caps["whole", node, state] - (caps["front", node, state] - placed[node]) for state in (0, 1)]
        lines.append(f"{corner:8s} {node:3s}  {1e15 * caps['whole', node, 0]:9.2f}  {1e15 * caps['whole', node, 1]:9.2f}  "
                     f"{1e15 * added[0]:8.2f}  {1e15 * added[1]:8.2f}  {1e15 * np.mean(added):7.2f}  "
                     f"{1e15 * placed[node]:7.2f}")
    return lines


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)


def front_caps(corners, record_path=None, command=""):
    lines = ["corner   node  whole_lo  whole_hi  added_lo  added_hi  mean_fF  placed"]
    for corner in corners:
        folder = kit.ROOT / "build" / "runs" / f"osc_frontcap_{corner}"
        prepare(folder, corner)
        lines += front_lines(corner, front_capacitance(run_deck(folder, "osc_frontcap.spice")))
    print("\n".join(lines))
    if record_path:
        head = [f"Written by {command}", "trim front capacitors: what the whole trim at mid-code adds on n1 and a "
                "beyond the front's own devices, with the trim's input low (lo) and high (hi)",
                "source: schematic (transistor netlist with estimated wire loads), ac at 100 MHz by "
                "benches/osc_frontcap.spice", "whole: the node in the whole trim; added: whole less the front's "
                "devices; placed: the front's capacitor (fF)", ""]
        record_path.write_text("\n".join(head + lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--extraction", type=float,
                        help="raise every ring node's capacitance to model this extraction ratio")
    parser.add_argument("--whole", action="store_true",
                        help="place the whole divider, lock detector and trims in place of their input stages")
    parser.add_argument("--record", action="store_true", help="write the table to doc/runs")
    parser.add_argument("--reuse", type=Path, help="measure the waveform of an earlier run below this folder")
    parser.add_argument("--command", help="the command that made the reused run, for the record")
    parser.add_argument("--verdict", type=Path, help="signoff's printed output of the reused run, whose row "
                        "lines go into the record")
    parser.add_argument("--against", type=Path, help="a record of the whole loads to compare with, in the record")
    parser.add_argument("--note", help="a line for the record on how the reused run differs from today's deck")
    parser.add_argument("--front-caps", action="store_true",
                        help="measure the trim's n1 and a at tt, ss_hot and ff_cold for trim_front.spice")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m benches.osc"] + (sys.argv[1:] if argv is None else argv))

    if args.front_caps:
        try:
            front_caps(("tt", "ss_hot", "ff_cold"), RECORDS / "osc_frontcap.txt" if args.record else None, command)
        except (spice.SimulationError, MeasureFailure) as error:
            print(f"osc bench failed: {error}", file=sys.stderr)
            return 1
        return 0

    loads = "whole" if args.whole else "fronts"
    name = f"osc_headroom_{args.corner}" if args.extraction else f"osc_{args.corner}"
    if args.whole:
        name = name.replace("osc_", "osc_whole_", 1)
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / name)).resolve()
    caps = None
    try:
        vdd = supply(args.corner)
        extra = []
        if args.extraction and not args.reuse:
            prepare(folder / "nodecap", args.corner, loads=loads)
            caps = node_capacitance(run_deck(folder / "nodecap", "osc_nodecap.spice"))
            extra = extraction_lines(caps, args.extraction)
        runs, offsets, steps, cpu = [], [], 0, 0.0
        for index, level in enumerate(LEVELS):
            if args.reuse:
                sub = reused_folder(args.reuse, f"level{index}")
            else:
                sub = folder / f"level{index}"
                prepare(sub, args.corner, extra, loads)
                (sub / "bands_level.spice").write_text(f".param level={level}\n")
                run_deck(sub, "osc_bands.spice")
            cost = spice.cost((sub / "osc_bands_run.log").read_text(errors="replace"))
            steps, cpu = steps + cost["accepted_steps"], cpu + cost["cpu_min"]
            time, columns = spice.read_wrdata(sub / "osc_bands_wave.txt")
            if columns.shape[1] < 4:
                raise MeasureFailure(f"{sub / 'osc_bands_wave.txt'} lacks the vbias and ibp_osc columns")
            runs.append((time, columns[:, 0], columns[:, 1], segments(index)))

            # vbias still holds part of the charge that en put on it, draining through the bypass
            ends = [end for _, _, _, end in segments(index)]
            offsets.extend(1e3 * np.interp(ends, time, columns[:, 2] - columns[:, 3]))
        table, current = band_table(runs, vdd)
        values = figures(table, current, vdd)
        values.update({"vbias_offset_max_mv": max(offsets), "vbias_offset_min_mv": min(offsets),
                       "accepted_steps": steps, "cpu_min": cpu})
        against = ("make osc-bands-whole", read_table(args.against)) if args.against else None
    except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    if args.record:
        RECORDS.mkdir(parents=True, exist_ok=True)
        if args.reuse:
            command = f"`{args.command or 'an earlier run'}`, measured by `{command}`"
        source = "schematic (transistor netlist with estimated wire loads)"
        if args.extraction:
            source += f", every ring node's capacitance raised for an extraction ratio of {args.extraction:g}"
        stem = f"osc_headroom_{args.corner}" if args.extraction else f"osc_bands_{args.corner}"
        if args.whole:
            stem = stem.replace("osc_", "osc_whole_", 1) if args.extraction else f"osc_bands_whole_{args.corner}"
        verdict = []
        if args.verdict:
            try:
                verdict = kit.verdict_lines(args.verdict)
            except ValueError:
                print(f"osc bench failed: no row lines in {args.verdict}", file=sys.stderr)
                return 1
        record(RECORDS / f"{stem}.txt", args.corner, command, table, values, source, loads, caps, args.extraction,
               verdict, against, args.note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
