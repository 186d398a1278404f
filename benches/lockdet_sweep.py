"""Lock detector window: the up/dn skew sweep of benches/lockdet_sweep.spice with irep from the ring near 600 MHz,
the kit cells taken from their own layouts with their parasitics."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from seiq import kit, kitcells, lockdet, measure, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
CELLS = ["bias", "osc", "trim", "lockdet"]
BENCHES = kit.ROOT / "benches"
RECORD = kit.ROOT / "doc" / "runs" / "lockdet_sweep_{corner}.txt"
# the cells netlist with the kit cells extracted, which the decks include in place of cells.spice
EXTRACTED = "cells_extracted.spice"
SOURCE = ("source: schematic (transistor netlist with estimated wire loads), the kit cells extracted from the"
          " kit's own layouts in Magic (capacitance, junction areas and perimeters)")

LIMIT_PS = (200.0, 300.0)
TARGET_MHZ = 600.0
SETUP = 200e-12
HOLD = 100e-12


# run folder

def place(corner, workdir):
    """Link the corner's header and the ring include into the run folder, and write there the cells
    netlist with each kit cell's extraction in place of its bare netlist (beside signoff's own
    cells.spice, which may sit in the same folder)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, bare = kit.bench_inputs(corner, CELLS, workdir / "inputs")
    for name, target in (("header.spice", header), ("lockdet_ring.spice", BENCHES / "lockdet_ring.spice")):
        link = workdir / name
        if Path(target).resolve() == link.resolve():
            continue
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    netlist = workdir / EXTRACTED
    netlist.write_text(kitcells.with_parasitics(Path(bare).read_text(), workdir / "kitcells"))
    return workdir, netlist


def deck(name, **params):
    """A bench deck's text with the named .param values replaced; a name not found raises."""
    text = (BENCHES / f"{name}.spice").read_text()
    for key, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{key}=)(\S+)", re.M)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text, count=1)
        if count != 1:
            raise ValueError(f"{name}.spice sets no .param {key}")
    return text


def run(name, workdir, netlist, **params):
    text = deck(name, **params).replace(".include cells.spice", f".include {Path(netlist).name}")
    missing = kit.bench_cells(text, netlist)
    if missing:
        raise ValueError(f"{name}.spice places kit cells that the netlist lacks")
    return spice.run(text, workdir, name)


# band pick

def band(workdir, netlist, code):
    log = run("lockdet_band", workdir, netlist, code=code)
    values = spice.measures(log, required=["f_mhz", "irep_ua"])
    return values["f_mhz"], values["irep_ua"], spice.cost(log)["cpu_min"]


def pick_band(workdir, netlist):
    """The code nearest 600 MHz, from codes run until two neighbours bracket it (or an end code is
    the nearest), each next code interpolated on log frequency. This picks the code a bisection
    would, in fewer runs. Returns the code, MHz and irep of every code run, and their CPU minutes.
    """
    found, minutes = {}, []
    for _ in range(32):
        below = [c for c in found if found[c][0] < TARGET_MHZ]
        above = [c for c in found if found[c][0] >= TARGET_MHZ]
        low, high = max(below, default=None), min(above, default=None)
        if high == 0 or low == 31 or (low is not None and high == low + 1):
            break
        code = next_code(found, low, high)
        f_mhz, irep_ua, cpu_min = band(workdir, netlist, code)
        found[code] = (f_mhz, irep_ua)
        minutes.append(cpu_min)
    else:
        raise ValueError("the band pick ran 32 codes without bracketing 600 MHz")
    codes = [c for c in (low, high) if c is not None]
    code = min(codes, key=lambda c: abs(found[c][0] - TARGET_MHZ))
    return code, found, sum(minutes)


def next_code(found, low, high, step=0.025):
    """The code to run next: interpolated inside the bracket, or stepped out from the nearest code
    run by the slope of the two nearest, or by step a code when only one code has run."""
    if not found:
        return 16
    target = np.log(TARGET_MHZ)
    if low is not None and high is not None:
        f_low, f_high = np.log(found[low][0]), np.log(found[high][0])
        guess = low + (target - f_low) / (f_high - f_low) * (high - low)
        return int(min(max(round(guess), low + 1), high - 1))
    near = low if low is not None else high
    ordered = sorted(found, key=lambda c: abs(c - near))
    if len(ordered) > 1 and ordered[1] != near:
        slope = (np.log(found[near][0]) - np.log(found[ordered[1]][0])) / (near - ordered[1])
    else:
        slope = np.log(1 + step)
    guess = near + (target - np.log(found[near][0])) / max(slope, 1e-3)
    if low is not None:
        return int(min(max(round(guess), low + 1), 31))
    return int(max(min(round(guess), high - 1), 0))


# sweep

def measure_sweep(path, vdd):
    """Skew and miss of every case: each clr edge reads the case before it."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8:
        raise ValueError(f"{path} holds {data.shape[1]} columns, 8 expected")
    time, up, dn, clr, miss = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    reads = measure.crossings(time, clr, vdd / 2, "rise")
    if reads.size < 2:
        raise ValueError("fewer than two clr edges")
    flags = lockdet.levels(time, miss, reads[1:], vdd, SETUP, HOLD)
    skew = lockdet.skews(time, up, dn, vdd, reads)
    return skew, flags


def run_corner(corner, workdir):
    workdir, netlist = place(corner, workdir)
    vdd = float(kit.corner(corner)["vdd"])
    code, found, band_min = pick_band(workdir, netlist)
    log = run("lockdet_sweep", workdir, netlist, code=code)
    values = spice.measures(log, required=["f_mhz", "irep_ua"])
    skew, flags = measure_sweep(workdir / "lockdet_sweep.txt", vdd)
    up_ps, up_clean = lockdet.threshold(skew * 1e12, flags, "up")
    dn_ps, dn_clean = lockdet.threshold(skew * 1e12, flags, "dn")
    return {
        "code": code, "codes": found, "f_mhz": values["f_mhz"], "irep_ua": values["irep_ua"],
        "up_ps": up_ps, "dn_ps": dn_ps, "monotonic": up_clean and dn_clean,
        "skew_ps": skew * 1e12, "flags": flags, "cost": spice.cost(log), "band_min": band_min,
    }


# record

def write_record(command, results):
    """One record a corner, so a corner run alone keeps the others' records."""
    for corner, result in results.items():
        write_corner(command, corner, result)


def write_corner(command, corner, r):
    lines = ["Lock detector window, up/dn skew sweep",
             f"command: {command}",
             "decks: benches/lockdet_band.spice (band pick), benches/lockdet_sweep.spice (sweep), both on"
             " benches/lockdet_ring.spice",
             SOURCE,
             "irep: from the osc free-running on vmid at the band code nearest 600 MHz (found by interpolation"
             " in the same command), bias from the real bias cell, ring phases loaded by trims at mid-code",
             "pulses: up and dn through 50 ohm with 100 ps edges, the later one skew after the earlier,"
             " both ending 350 ps after the later; clr rises before each case and reads the case before",
             f"limit: threshold within {LIMIT_PS[0]:.0f} to {LIMIT_PS[1]:.0f} ps at every corner",
             "steps and cpu_min: the sweep deck; band_min: the band pick's runs",
             "",
             "corner   code  f_MHz   irep_uA  up_leads_ps  dn_leads_ps  monotonic  steps  cpu_min  band_min"]
    up = f"{r['up_ps']:.0f}" if r["up_ps"] is not None else "none"
    dn = f"{r['dn_ps']:.0f}" if r["dn_ps"] is not None else "none"
    lines.append(f"{corner:8s} {r['code']:4d}  {r['f_mhz']:6.1f}  {r['irep_ua']:7.2f}  {up:>11s}  {dn:>11s}"
                 f"  {'yes' if r['monotonic'] else 'no':>9s}  {r['cost']['accepted_steps']:5d}"
                 f"  {r['cost']['cpu_min']:7.1f}  {r['band_min']:8.1f}")
    lines += ["", "band pick (code: MHz, irep uA)",
              ", ".join(f"{c}: {f:.1f}, {i:.1f}" for c, (f, i) in sorted(r["codes"].items()))]
    pairs = {}
    for skew, flag in zip(r["skew_ps"], r["flags"]):
        pairs.setdefault(round(abs(skew)), {})["up" if skew > 0 else "dn"] = int(flag)
    lines += ["", "miss per skew (ps: up leading / dn leading)",
              " ".join(f"{s}:{v.get('up', '-')}/{v.get('dn', '-')}" for s, v in sorted(pairs.items()))]
    record = Path(str(RECORD).format(corner=corner))
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines) + "\n")


def arguments(description, record, argv):
    """Corners to run and whether to write the record, from the command line or signoff's corner."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat for several); all three when omitted")
    parser.add_argument("--record", action="store_true", help=f"write {record.relative_to(kit.ROOT)}")
    args = parser.parse_args(argv)
    corners = args.corner or ([os.environ["SIGNOFF_CORNER"]] if os.environ.get("SIGNOFF_CORNER") else CORNERS)
    return corners, args.record


def run_corners(name, corners, run_corner):
    """Every corner in its own run folder (build/NAME/CORNER, or signoff's); None after a failed run."""
    results = {}
    for corner in corners:
        workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / name / corner))
        try:
            results[corner] = run_corner(corner, workdir)
        except (spice.SimulationError, OSError, ValueError) as error:
            print(f"{name} failed at {corner}: {error}", file=sys.stderr)
            return None
    return results


def main(argv=None):
    corners, record = arguments(__doc__, RECORD, argv)
    results = run_corners("lockdet_sweep", corners, run_corner)
    if results is None:
        return 1

    failed = False
    for corner, r in results.items():
        suffix = "" if len(corners) == 1 else f"_{corner}"
        for name, key in (("threshold_up_ps", "up_ps"), ("threshold_dn_ps", "dn_ps")):
            value = r[key]
            if value is None:
                print(f"{name}{suffix}: no skew up to 400 ps set miss", file=sys.stderr)
                failed = True
                continue
            print(f"{name}{suffix} = {value:.0f}")
            if not LIMIT_PS[0] <= value <= LIMIT_PS[1]:
                failed = True
        print(f"band_code{suffix} = {r['code']}")
        print(f"f_ring_mhz{suffix} = {r['f_mhz']:.1f}")
        print(f"irep_ua{suffix} = {r['irep_ua']:.2f}")
        if not r["monotonic"]:
            print(f"lockdet sweep at {corner}: a skew above the threshold left miss low", file=sys.stderr)
            failed = True

    if record:
        command = "python3 -m benches.lockdet_sweep" + "".join(f" --corner {c}" for c in corners) + " --record"
        write_record(command, results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
