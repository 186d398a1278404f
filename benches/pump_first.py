"""The pump's first pulses after idling: pfd, cp and lf with the pump enabled and no edges, then a
train of reference and divider edges with div a fixed time late; the charge into the filter and
C1's step in each cycle against their steady values."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches.pdcp import EDGE, clock, pwl, supply
from seiq import kit, measure, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
RECORDS = kit.ROOT / "doc" / "runs"
BENCHES = kit.ROOT / "benches"
CELLS = ["bias", "pfd", "cp", "lf", "lockdet"]

F_REF = 75e6
PERIOD = 1 / F_REF
IDLE = 100e-9                    # from the operating point to the first reference edge
PRESET_IDLE = 6e-9               # the same with the dump node preset
RESET_LEAD = 5e-9                # rst_n rises this long before it
CYCLES = 24
STEADY = 6                       # the steady value: the mean of the last cycles
SHOWN = 6                        # cycles listed one by one
OFFSETS_PS = (100, 200)
WINDOW_LEAD = 2e-9               # a cycle's window starts this long before its reference edge
MAX_STEP = 20e-12

# The ring's iband at vctrl = vmid on the band nearest 600 MHz (iband_run_ua of doc/runs/osc_wake.txt);
# irep is 20/18 of it, as XRP and XIB are sized in osc.
IBAND_UA = {"tt": 25.92, "ss_hot": 25.09, "ff_cold": 26.62}
IREP_OVER_IBAND = 20 / 18

# The same after en as the ring wakes from a settled standby, (ns after en, uA), from the settled
# run's iband_Tns_ua in doc/runs/osc_wake.txt (the leakage read at 5 ns at tt and ss_hot taken as
# zero): zero in standby, where vbp is held at vdd, then a peak from the wake kick. The woken case
# enables nothing at en; the pump runs from the operating point as in the loop bench's ten cycles,
# and its first reference edge comes WOKEN_FIRST after en.
IBAND_WAKE = {
    "tt": [(0, 0.0), (5, 0.0), (8, 20.52), (10, 42.49), (12, 57.27), (15, 65.25), (20, 56.41), (25, 34.55),
           (30, 28.01), (40, 25.95), (60, 26.07), (100, 25.92)],
    "ss_hot": [(0, 0.0), (5, 0.0), (8, 11.16), (10, 29.93), (12, 44.19), (15, 54.08), (20, 62.01), (25, 50.59),
               (30, 32.59), (40, 25.65), (60, 25.18), (100, 25.09)],
    "ff_cold": [(0, 0.0), (5, 0.74), (8, 38.56), (10, 63.99), (12, 77.82), (15, 72.15), (20, 37.40), (25, 28.62),
                (30, 27.91), (40, 27.01), (60, 26.65), (100, 26.62)],
}
WAKE = 2e-9
WOKEN_FIRST = 36e-9


class MeasureFailure(RuntimeError):
    pass


def ref_edges(idle=IDLE):
    return idle + PERIOD * np.arange(CYCLES + 1)


def first_edge(dump=None, woken=False):
    if woken:
        return WAKE + WOKEN_FIRST
    return IDLE if dump is None else PRESET_IDLE


def case_lines(corner, vdd, offset_ps, dump=None, woken=False):
    """pulse_case.spice. With dump, the pump's dump node starts at that level instead of at vctrl,
    and the edges follow the operating point at once, before the dump buffer pulls it back. Woken,
    iband and irep start from zero at WAKE as the ring's do."""
    idle = first_edge(dump, woken)
    refs = ref_edges(idle)
    stop = refs[-1] + PERIOD / 2
    reset = idle - RESET_LEAD
    if woken:
        iband = pwl([(WAKE + at * 1e-9, ua * 1e-6) for at, ua in IBAND_WAKE[corner]])
        irep = pwl([(WAKE + at * 1e-9, ua * 1e-6 * IREP_OVER_IBAND) for at, ua in IBAND_WAKE[corner]])
    else:
        iband = f"{IBAND_UA[corner] * 1e-6:.4e}"
        irep = f"{IBAND_UA[corner] * 1e-6 * IREP_OVER_IBAND:.4e}"
    lines = [f"Vref ref_src 0 {clock(refs, vdd)}",
             f"Vdiv div_src 0 {clock(refs + offset_ps * 1e-12, vdd)}",
             f"Vrst rst_src 0 {pwl([(0, 0), (reset, 0), (reset + EDGE, vdd)])}",
             "* the ring's iband and irep",
             f"Iband vdd iband {iband}",
             f"Irep vdd irep {irep}",
             "* the filter starts at vmid, C1's plate too",
             f".ic v(vctrl)={vdd / 2:.4f} v(xlf.zero)={vdd / 2:.4f}" + ("" if dump is None else f" v(xcp.dump)={dump:.5f}"),
             f".tran {MAX_STEP / 10:.3e} {stop:.6e} 0 {MAX_STEP:.3e}"]
    return "\n".join(lines) + "\n"


def prepare(folder, corner):
    netlist = kit.link_bench_inputs(folder, corner, CELLS)
    deck = (BENCHES / "pump_first.spice").read_text()
    (folder / "bench_cells.spice").write_text("* kit cells placed by the bench\n" + kit.bench_cells(deck, netlist))
    return deck


def per_cycle(time, columns, vdd):
    """Charge into the filter (fC), C1's step (mV) and the dump node's offset from vctrl at the
    cycle's start (mV) in each reference cycle."""
    refs = measure.crossings(time, columns[:, 0], vdd / 2, "rise")
    if refs.size < CYCLES:
        raise MeasureFailure(f"{refs.size} reference edges, {CYCLES} expected")
    bounds = np.append(refs[:CYCLES] - WINDOW_LEAD, time[-1])
    current, zero, vctrl, dump = columns[:, 2], columns[:, 3], columns[:, 4], columns[:, 7]
    charge, step, offset = [], [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window = (time >= start) & (time <= stop)
        charge.append(np.trapezoid(current[window], time[window]) * 1e15)
        step.append((np.interp(stop, time, zero) - np.interp(start, time, zero)) * 1e3)
        offset.append((np.interp(start, time, dump) - np.interp(start, time, vctrl)) * 1e3)
    # the last window is half a period: compare whole cycles only
    return np.array(charge[:-1]), np.array(step[:-1]), np.array(offset[:-1])


def idle_drift(time, columns):
    """C1's change over the last reference period of the idle time (mV)."""
    zero = columns[:, 3]
    start, stop = IDLE - WINDOW_LEAD - PERIOD, IDLE - WINDOW_LEAD
    return (np.interp(stop, time, zero) - np.interp(start, time, zero)) * 1e3


def run_case(corner, name, offset_ps, dump=None, woken=False, reuse=False):
    top = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"pump_first_{corner}"))
    folder = top / name
    vdd = supply(corner)
    if not reuse:
        deck = prepare(folder, corner)
        (folder / "pulse_case.spice").write_text(case_lines(corner, vdd, offset_ps, dump, woken))
        spice.run(deck, folder, "pump_first_run")
    cost = spice.cost((folder / "pump_first_run.log").read_text(errors="replace"))
    time, columns = spice.read_wrdata(folder / "pulse_wave.txt")
    charge, step, offset = per_cycle(time, columns, vdd)
    steady_charge, steady_step = charge[-STEADY:].mean(), step[-STEADY:].mean()
    values = {"steady_charge_fc": steady_charge, "steady_c1_step_mv": steady_step,
              "steady_dump_offset_mv": offset[-STEADY:].mean()}
    if dump is None and not woken:
        values["idle_c1_drift_mv"] = idle_drift(time, columns)
    for k in range(SHOWN):
        values[f"cycle{k + 1}_charge_ratio"] = charge[k] / steady_charge
    values["first4_charge_excess_fc"] = charge[:4].sum() - 4 * steady_charge
    values["first4_c1_excess_mv"] = step[:4].sum() - 4 * steady_step
    # the cycles until the charge stays within 1% of its steady value
    outside = np.flatnonzero(np.abs(charge / steady_charge - 1) > 0.01)
    values["cycles_to_1pct"] = 0 if outside.size == 0 else int(outside[-1]) + 1
    values["first4_c1_mv"] = step[:4].sum()
    pulsing = time > first_edge(dump, woken) - WINDOW_LEAD
    swing = columns[pulsing, 7] - columns[pulsing, 4]
    values["dump_offset_max_mv"] = 1e3 * swing.max()
    values["dump_offset_min_mv"] = 1e3 * swing.min()
    values["steady_dump_v"] = float(np.mean(columns[time > time[-1] - STEADY * PERIOD, 7]))
    values.update(cost)
    return values, (charge, step, offset)


def run_corner(corner, reuse=False):
    """div late by each offset after idling, then the first offset again with the dump node
    preset to the level it reached under pulses."""
    results, tables = {}, {}
    for offset in OFFSETS_PS:
        name = f"late_{offset}ps"
        results[name], tables[name] = run_case(corner, name, offset, reuse=reuse)
    level = results[f"late_{OFFSETS_PS[0]}ps"]["steady_dump_v"]
    name = f"late_{OFFSETS_PS[0]}ps_dump_preset"
    results[name], tables[name] = run_case(corner, name, OFFSETS_PS[0], dump=level, reuse=reuse)
    name = f"late_{OFFSETS_PS[0]}ps_woken"
    results[name], tables[name] = run_case(corner, name, OFFSETS_PS[0], woken=True, reuse=reuse)
    # the woken pump's cycles against the idle one's steady charge
    steady = results[f"late_{OFFSETS_PS[0]}ps"]["steady_charge_fc"]
    charge = tables[name][0]
    for k in range(SHOWN):
        results[name][f"cycle{k + 1}_charge_vs_idle"] = charge[k] / steady
    results[name]["first4_charge_vs_idle_fc"] = charge[:4].sum() - 4 * steady
    return results, tables


def cause_lines(results):
    """The first cycles against the dump node's move, corner by corner."""
    first = OFFSETS_PS[0]
    lines = ["cause: the pump's dump node, which its buffer holds at vctrl while the pump idles and the pulses "
             "move; its offset from vctrl changes the charge the switched sources share at each edge. Woken, the "
             "pump's vbp and its replica loop's vbn_rep start from their off levels as iband rises, the loop "
             "overshoots, and the sources' difference drives the dump node far from vctrl"]
    for corner, cases in results.items():
        idle, preset = cases[f"late_{first}ps"], cases[f"late_{first}ps_dump_preset"]
        woken = cases[f"late_{first}ps_woken"]
        lines.append(
            f"{corner}: after idling the first cycle brings {100 * (idle['cycle1_charge_ratio'] - 1):+.1f}% against "
            f"steady while the dump node moves to {idle['steady_dump_offset_mv']:.0f} mV from vctrl, and "
            f"{100 * (preset['cycle1_charge_ratio'] - 1):+.1f}% with the dump node preset there; woken with the "
            f"ring's iband, the dump node swings from {woken['dump_offset_max_mv']:+.0f} to "
            f"{woken['dump_offset_min_mv']:+.0f} mV, the first four cycles bring "
            f"{woken['first4_charge_vs_idle_fc']:+.1f} fC against four idle steady cycles and C1 moves "
            f"{woken['first4_c1_mv']:+.3f} mV in them (idle steady {4 * idle['steady_c1_step_mv']:+.3f} mV)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat for several); all three by default")
    parser.add_argument("--record", action="store_true", help="write doc/runs/pump_first_pulses.txt")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of the last run again")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS

    results, tables, failed = {}, {}, False
    for corner in corners:
        try:
            results[corner], tables[corner] = run_corner(corner, args.reuse)
        except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError) as error:
            print(f"pump first pulses at {corner} failed: {error}", file=sys.stderr)
            failed = True
            continue
        for case, values in results[corner].items():
            for name, value in values.items():
                print(f"{corner}.{case}.{name} = {value:.6g}")

    if args.record and results:
        command = " ".join(["python3 -m benches.pump_first"] + (sys.argv[1:] if argv is None else argv))
        lines = [
            "pump's first pulses after idling", f"command: {command}", f"run: {kit.run_stamp()}",
            "corners: " + ", ".join(results),
            "source: schematic (transistor netlist with estimated wire loads)",
            "deck: benches/pump_first.spice (bias, pfd, cp, lf and lockdet on up and dn; iband and irep as dc "
            "sources at the ring's value on the band nearest 600 MHz at vmid)",
            f"case: cp enabled from the operating point, filter at vmid, no edges and pfd in reset for "
            f"{IDLE * 1e9:.0f} ns, then {CYCLES} reference cycles at {F_REF / 1e6:g} MHz with div late by each offset; "
            f"trap with a {MAX_STEP * 1e12:.0f} ps largest step",
            "dump preset: the first offset again, with the pump's dump node started at the level it held in the "
            f"last cycles of that run and the edges {PRESET_IDLE * 1e9:g} ns after the operating point",
            "woken: the first offset again, with iband and irep zero through the operating point and rising at "
            f"{WAKE * 1e9:g} ns as the ring's do after en (the settled run of doc/runs/osc_wake.txt), the pump "
            f"enabled throughout and the first reference edge {WOKEN_FIRST * 1e9:g} ns after that; vs_idle: against "
            "the steady charge of the idle run at the same offset",
            f"a cycle runs from {WINDOW_LEAD * 1e9:g} ns before one reference edge to as much before the next; "
            "charge: into the filter (C1 and C2) through the pump's output; C1 step: xlf.zero's change, which "
            "lags the charge through R C2 (about 8 ns); dump offset: xcp.dump less vctrl at the cycle's start",
            f"steady: the mean of the last {STEADY} of {CYCLES} cycles; ratio: a cycle's charge over the steady "
            "charge; first4 excess: the first four cycles' sum less four steady cycles", ""]
        for corner, cases in results.items():
            for case, values in cases.items():
                lines += [f"{corner}.{case}.{name} = {value:.4g}" for name, value in values.items()]
        lines += ["", *cause_lines(results)]
        lines += ["", "every cycle: corner, case, cycle, charge_fC, c1_step_uV, dump_offset_mV"]
        for corner, cases in tables.items():
            for case, (charge, step, offset) in cases.items():
                lines += [f"{corner:8s} {case:24s} {k + 1:3d} {q:8.3f} {s * 1e3:8.1f} {o:8.2f}"
                          for k, (q, s, o) in enumerate(zip(charge, step, offset))]
        RECORDS.mkdir(parents=True, exist_ok=True)
        (RECORDS / "pump_first_pulses.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed or len(results) < len(corners) else 0


if __name__ == "__main__":
    sys.exit(main())
