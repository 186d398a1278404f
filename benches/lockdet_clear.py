"""Lock detector clear handshake: benches/lockdet_clear.spice, every skewed reference cycle read exactly once at each clock-tree delay."""
import sys
from pathlib import Path

import numpy as np

from benches import lockdet_sweep
from seiq import kit, lockdet, measure, spice

RECORD = kit.ROOT / "doc" / "runs" / "lockdet_clear.txt"

# A skew at or above the window's top must be read, one at or below its bottom never.
MUST_SET_PS = 300.0
MUST_NOT_PS = 200.0

# The deck's clock-tree delays of the logic's reads against clr (its delay1 to delay3). They stand
# in for the flow's figure until the flow reports one.
DELAYS_NS = (0.0, 1.0, 3.0)
COLUMNS = 10 + 4 * len(DELAYS_NS)


def reference_cycles(time, ref, vdd):
    """Rising reference edges, and the bounds (half a period either side) of the whole cycles among them."""
    edges = measure.crossings(time, ref, vdd / 2, "rise")
    if edges.size < 2:
        raise ValueError("fewer than two reference edges")
    period = float(np.median(np.diff(edges)))
    bounds = np.append(edges - period / 2, edges[-1] + period / 2)
    if bounds[0] < time[0]:
        raise ValueError("the first reference cycle starts before the waveform")
    count = int(np.searchsorted(bounds, time[-1], "right")) - 1
    return edges, bounds[:count + 1], period


def check(time, ref, up, dn, clock, level, vdd):
    """Reads of level at clock's rising edges against the skewed cycles; one row a read after the first."""
    edges, bounds, period = reference_cycles(time, ref, vdd)
    skew_ps = lockdet.skews(time, up, dn, vdd, bounds) * 1e12
    cycles = edges[:skew_ps.size]
    unclear = (np.abs(skew_ps) > MUST_NOT_PS) & (np.abs(skew_ps) < MUST_SET_PS)
    if np.any(unclear):
        raise ValueError(f"skews of {skew_ps[unclear]} ps lie inside the window")
    event = np.abs(skew_ps) >= MUST_SET_PS

    reads = measure.crossings(time, clock, vdd / 2, "rise")
    if reads.size < 2:
        raise ValueError("fewer than two read edges")
    levels = lockdet.levels(time, level, reads, vdd, lockdet_sweep.SETUP, lockdet_sweep.HOLD)
    counts = lockdet.expected_reads(cycles[event], reads, period / 2)
    if counts[0]:
        raise ValueError("a skewed cycle comes before the first read")

    # Each row: the read's reference cycle, the skewed cycle it carries and its place in the
    # logic cycle (0: the cycle in which the read before rose), the count expected and the level read.
    read_cycle = np.searchsorted(edges, reads) - 1
    rows = []
    for k in range(1, reads.size):
        inside = [n for n in np.flatnonzero(event) if read_cycle[k - 1] <= n < read_cycle[k]]
        rows.append({
            "cycle": int(read_cycle[k]),
            "skews": [(int(n), float(skew_ps[n]), int(n - read_cycle[k - 1])) for n in inside],
            "expected": int(counts[k]), "read": int(levels[k]),
        })
    return rows, int(np.count_nonzero(event))


def timing(time, ref, clr, miss, vdd):
    """Latest rise of miss after its reference edge, and earliest fall of miss after a clr edge."""
    ref_rise = measure.crossings(time, ref, vdd / 2, "rise")
    reads = measure.crossings(time, clr, vdd / 2, "rise")
    sets = measure.crossings(time, miss, vdd / 2, "rise")
    clears = measure.crossings(time, miss, vdd / 2, "fall")
    sets, clears = sets[sets > ref_rise[0]], clears[clears > reads[0]]
    if sets.size == 0 or clears.size == 0:
        raise ValueError("miss never rises after a reference edge or falls after a clr edge")
    set_after = sets - ref_rise[np.searchsorted(ref_rise, sets) - 1]
    clear_after = clears - reads[np.searchsorted(reads, clears) - 1]
    return float(set_after.max()), float(clear_after.min())


def direct(time, ref, up, dn, clock, miss, vdd):
    """Wrong reads of miss taken straight at the logic edge, as before the falling-edge flop; None
    when miss changes inside a read's window."""
    try:
        rows, _ = check(time, ref, up, dn, clock, miss, vdd)
    except ValueError as error:
        if "undecided" not in str(error):
            raise
        return None
    return len(wrong(rows))


def wrong(rows):
    """Reads that differ from the skewed cycles they cover, or cover more than one."""
    return [r for r in rows if r["expected"] > 1 or r["read"] != min(r["expected"], 1)]


def lateness(time, clr, clock, vdd):
    """Median delay of clock's rising edges after clr's."""
    clears = measure.crossings(time, clr, vdd / 2, "rise")
    reads = measure.crossings(time, clock, vdd / 2, "rise")
    if clears.size == 0 or clears.size != reads.size:
        raise ValueError(f"{clears.size} clr edges and {reads.size} read edges")
    return float(np.median(reads - clears))


def run_corner(corner, workdir):
    workdir, netlist = lockdet_sweep.place(corner, workdir)
    code, _, band_min = lockdet_sweep.pick_band(workdir, netlist)
    lockdet_sweep.run("lockdet_clear", workdir, netlist, code=code,
                      **{f"delay{k + 1}": f"{d}n" for k, d in enumerate(DELAYS_NS)})
    return evaluate(corner, workdir, code, band_min)


def evaluate(corner, workdir, code, band_min):
    """The reads of a finished clear run in workdir."""
    vdd = float(kit.corner(corner)["vdd"])
    log = (Path(workdir) / "lockdet_clear.log").read_text(errors="replace")
    values = spice.measures(log, required=["f_mhz", "irep_ua"])
    data = np.loadtxt(Path(workdir) / "lockdet_clear.txt", ndmin=2)
    if data.shape[1] != COLUMNS:
        raise ValueError(f"lockdet_clear.txt holds {data.shape[1]} columns, {COLUMNS} expected")
    time, ref, up, dn, clr, miss = (data[:, c] for c in (0, 1, 3, 5, 7, 9))

    reads = {}
    for k, delay in enumerate(DELAYS_NS):
        clock, taken = data[:, 11 + 4 * k], data[:, 13 + 4 * k]
        rows, events = check(time, ref, up, dn, clock, taken, vdd)
        reads[delay] = {"rows": rows, "events": events, "wrong": len(wrong(rows)),
                        "late_ns": lateness(time, clr, clock, vdd) * 1e9, "direct": direct(
                            time, ref, up, dn, clock, miss, vdd)}
    set_after, clear_after = timing(time, ref, clr, miss, vdd)
    return {"code": code, "f_mhz": values["f_mhz"], "irep_ua": values["irep_ua"], "reads": reads,
            "set_ns": set_after * 1e9, "clear_ps": clear_after * 1e12, "cost": spice.cost(log),
            "band_min": band_min}


def band_minutes(value):
    return "-" if value is None else f"{value:.1f}"


def write_record(command, results, notes=()):
    lines = ["Lock detector clear handshake",
             f"command: {command}",
             "deck: benches/lockdet_clear.spice on benches/lockdet_ring.spice, band code from"
             " benches/lockdet_band.spice in the same command",
             lockdet_sweep.SOURCE,
             "stimulus: 75 MHz reference through 50 ohm with 100 ps edges; clr from a two-bit Johnson counter of"
             " kit flip-flops on the reference; up 400 ps after each reference edge, dn with it except in"
             " cycles 5 to 20 (every fifth, 400 ps late) and 25 to 40 (400 ps early)",
             "logic reads: at each clock-tree delay a reference copy delayed by its own source clocks a copy of"
             " the counter (the logic clock) and a falling-edge flop that takes miss; the delays of 0, 1 and 3 ns"
             " stand in for the flow's clock-tree figure, which the flow does not report yet",
             "read: the taken miss held high or low from 200 ps before to 100 ps after each logic clock edge;"
             " a skewed cycle must be read at the first logic edge at least half a reference cycle after it,"
             " and at no other",
             "late_ns: logic clock edge after clr's edge; set_ns: latest rise of miss after its reference edge;"
             " clear_ps: earliest fall of miss after a clr edge",
             "steps and cpu_min: the clear deck; band_min: the band pick's runs",
             "",
             "corner   code  f_MHz   irep_uA  set_ns  clear_ps  steps  cpu_min  band_min"]
    for corner, r in results.items():
        lines.append(f"{corner:8s} {r['code']:4d}  {r['f_mhz']:6.1f}  {r['irep_ua']:7.2f}  {r['set_ns']:6.2f}"
                     f"  {r['clear_ps']:8.0f}  {r['cost']['accepted_steps']:5d}  {r['cost']['cpu_min']:7.1f}"
                     f"  {band_minutes(r['band_min']):>8s}")
    lines += ["", "wrong_direct: wrong reads of miss taken straight at the same logic edge, as the logic did before"
              " the falling-edge flop (undecided: miss moves inside a read's window)",
              "", "corner   delay_ns  late_ns  skewed_cycles  reads  wrong  wrong_direct"]
    for corner, r in results.items():
        for delay, read in r["reads"].items():
            shown = "undecided" if read["direct"] is None else str(read["direct"])
            lines.append(f"{corner:8s} {delay:8.1f}  {read['late_ns']:7.2f}  {read['events']:13d}"
                         f"  {len(read['rows']):5d}  {read['wrong']:5d}  {shown:>12s}")
    lines += ["", "reads (logic edge in reference cycle n: skewed cycles read, as cycle/skew ps/place 0 to 3;"
              " expected; read)"]
    for corner, r in results.items():
        for delay, read in r["reads"].items():
            lines.append(f"{corner}, {delay:.0f} ns:")
            for row in read["rows"]:
                skews = " ".join(f"{n}/{s:+.0f}/{p}" for n, s, p in row["skews"]) or "none"
                lines.append(f"  {row['cycle']:3d}: {skews:18s} {row['expected']} {row['read']}")
    if notes:
        lines += [""] + list(notes)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv=None):
    corners, record = lockdet_sweep.arguments(__doc__, RECORD, argv)
    results = lockdet_sweep.run_corners("lockdet_clear", corners, run_corner)
    if results is None:
        return 1

    failed = False
    for corner, r in results.items():
        for delay, read in r["reads"].items():
            suffix = ("" if len(corners) == 1 else f"_{corner}") + f"_{delay:.0f}ns"
            print(f"skewed_cycles{suffix} = {read['events']}")
            print(f"reads{suffix} = {len(read['rows'])}")
            print(f"reads_wrong{suffix} = {read['wrong']}")
            if read["wrong"] or read["events"] == 0:
                failed = True

    if record:
        command = "python3 -m benches.lockdet_clear" + "".join(f" --corner {c}" for c in corners) + " --record"
        write_record(command, results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
