"""The ring's wake from standby in lock conditions: vbias's step, the frequency against its value
before standby, every period after en, and each block's supply current in operation and standby.

Two runs of benches/osc_wake.spice a corner. The lock run starts running (en high through the
operating point and a kick), goes to standby for a microsecond and wakes. The settled run starts
in standby at its operating point, which is where every node ends after a standby much longer than
the band-bias filter's 75 us, and wakes; it is judged against the lock run's figures before standby.
"""
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, measure, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
RECORDS = kit.ROOT / "doc" / "runs"

# The band nearest 600 MHz in lock at vctrl = vmid. Before standby this bench reads 589.3 and 600.2
# MHz on codes 11 and 12 at tt, and 582.4 and 604.2 MHz on codes 17 and 18 at ss_hot. The tuning
# records put 600 MHz on codes 11, 17 and 2, but they wake the ring with the bypass open and were
# made on cells whose wake left vbias 4.9 to 6.6 mV high, 1.2 to 1.9% of frequency.
CODES = {"tt": 12, "ss_hot": 18, "ff_cold": 2}

# lock run: running from the operating point, standby from T_OFF for STANDBY
T_OFF = 150e-9
STANDBY = 1e-6
# settled run: en rises at T_WAKE
T_WAKE = 2e-9
AFTER = 250e-9
EDGE = 100e-12
MAX_STEP = 30e-12

# windows
BEFORE = (90e-9, T_OFF - 2e-9)           # the settled ring before standby
AT = 100e-9                              # the frequency after en is read here
AT_HALF = 5e-9                           # over the periods whose middles lie this near AT
FINAL = 40e-9                            # the final period: the mean over the run's last FINAL
VBIAS_WINDOW = 10e-9
CURRENT_WINDOW = 50e-9
STANDBY_WINDOW = 200e-9

# limits
VBIAS_STEP_MAX_MV = 1.0
FREQ_AFTER_MAX_PCT = 0.3
SETTLE_BANDS_PCT = (0.3, 0.1)
BEFORE_DRIFT_MAX_PCT = 0.05

# iband after en, the pump's reference as the ring wakes: means over IBAND_WINDOW at these times
IBAND_TIMES_NS = (5, 8, 10, 12, 15, 20, 25, 30, 40, 60, 100)
IBAND_WINDOW = 1e-9

RUNS = ("lock", "settled")


class MeasureFailure(RuntimeError):
    pass


def wake_time(run):
    return T_OFF + STANDBY if run == "lock" else T_WAKE


def case_lines(vdd, code, run):
    """wake_case.spice: the band bits, en's wave, the kick that starts a running ring and the .tran line."""
    lines = [f"Vb{bit} b{bit}_src 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
    wake = wake_time(run)
    if run == "lock":
        points = [(0, vdd), (T_OFF, vdd), (T_OFF + EDGE, 0), (wake, 0), (wake + EDGE, vdd)]
        # en is high from the operating point, so every node starts where it runs, and one charge
        # kick starts the ring, as in the model's drift deck
        lines.append("Istart 0 i pulse(0 9m 0.2n 10p 10p 10p 1)")
    else:
        points = [(0, 0), (wake, 0), (wake + EDGE, vdd)]
    lines.append("Ven en_src 0 pwl(" + " ".join(f"{t:.4e} {v:g}" for t, v in points) + ")")
    lines.append(f".tran {MAX_STEP / 10:.3e} {wake + AFTER:.4e} 0 {MAX_STEP:.3e}")
    return "\n".join(lines) + "\n"


def mean_over(time, wave, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureFailure(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return np.trapezoid(wave[window], time[window]) / (time[window][-1] - time[window][0])


def periods_between(edges, start, stop):
    """Periods whose both edges lie in [start, stop], with their middles."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureFailure(f"{inside.size} rising edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return np.diff(inside), 0.5 * (inside[1:] + inside[:-1])


def settled_after(middles, periods, reference, band_pct):
    """Time of the first period from which every period stays within band_pct of reference, or
    nan when the last periods are still outside."""
    outside = np.flatnonzero(np.abs(periods / reference - 1) * 100 > band_pct)
    if outside.size == 0:
        return middles[0]
    if outside[-1] >= periods.size - 3:
        return np.nan
    return middles[outside[-1] + 1]


def before_standby(time, columns, vdd):
    """The lock run's figures before standby and in standby."""
    edges = measure.crossings(time, columns[:, 0], vdd / 2, "rise")
    before, _ = periods_between(edges, *BEFORE)
    half = before.size // 2
    drift_pct = 100 * abs(before[half:].mean() / before[:half].mean() - 1)
    if drift_pct > BEFORE_DRIFT_MAX_PCT:
        raise MeasureFailure(f"the period before standby drifts by {drift_pct:.3f}%")
    # the clamps set i high once in standby; a second edge is a ring that runs on
    if edges[(edges > T_OFF + 5e-9) & (edges < T_OFF + STANDBY)].size > 1:
        raise MeasureFailure("the ring ran on in standby")

    wake = wake_time("lock")
    vbias = columns[:, 1]
    values = {"period_before": before.mean(), "f_before_mhz": 1e-6 / before.mean(),
              "f_before_drift_pct": drift_pct,
              "vbias_before_v": mean_over(time, vbias, T_OFF - VBIAS_WINDOW, T_OFF),
              "vbias_standby_v": mean_over(time, vbias, wake - VBIAS_WINDOW, wake)}
    supplies = {"bias": -columns[:, 2], "osc": -columns[:, 3], "loads": -columns[:, 4]}
    for name, current in supplies.items():
        values[f"{name}_run_ma"] = 1e3 * mean_over(time, current, T_OFF - CURRENT_WINDOW, T_OFF)
        values[f"{name}_standby_ma"] = 1e3 * mean_over(time, current, wake - STANDBY_WINDOW, wake)
    values["iband_run_ua"] = 1e6 * mean_over(time, columns[:, 5], T_OFF - CURRENT_WINDOW, T_OFF)
    return values


def after_wake(time, columns, vdd, wake, period_before, vbias_before):
    """Frequency, settling and vbias after en, against the lock run's figures before standby."""
    edges = measure.crossings(time, columns[:, 0], vdd / 2, "rise")
    after, middles = periods_between(edges, wake, time[-1])
    near = np.abs(middles - (wake + AT)) <= AT_HALF
    if np.count_nonzero(near) < 3:
        raise MeasureFailure(f"{np.count_nonzero(near)} periods near {AT * 1e9:.0f} ns after en")
    period_at = after[near].mean()
    final = after[middles >= time[-1] - FINAL].mean()
    vbias = columns[:, 1]
    values = {
        "first_edge_ns": (edges[edges > wake][0] - wake) * 1e9,
        "f_100ns_mhz": 1e-6 / period_at,
        "f_100ns_err_pct": 100 * (period_before / period_at - 1),
        "f_final_mhz": 1e-6 / final,
        "f_final_err_pct": 100 * (period_before / final - 1),
        "vbias_step_mv": 1e3 * (mean_over(time, vbias, wake + AT - VBIAS_WINDOW / 2, wake + AT + VBIAS_WINDOW / 2)
                                - vbias_before),
        "vbias_end_step_mv": 1e3 * (mean_over(time, vbias, time[-1] - VBIAS_WINDOW, time[-1]) - vbias_before),
    }
    for at in IBAND_TIMES_NS:
        middle = wake + at * 1e-9
        values[f"iband_{at}ns_ua"] = 1e6 * mean_over(time, columns[:, 5], middle - IBAND_WINDOW / 2,
                                                      middle + IBAND_WINDOW / 2)
    for band in SETTLE_BANDS_PCT:
        tag = f"{band:g}".replace(".", "p")
        values[f"settle_{tag}pct_final_ns"] = (settled_after(middles, after, final, band) - wake) * 1e9
        values[f"settle_{tag}pct_before_ns"] = (settled_after(middles, after, period_before, band) - wake) * 1e9
    return values, (middles - wake, after)


def run_corner(corner, reuse=False, code=None):
    code = CODES[corner] if code is None else code
    top = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"osc_wake_{corner}_{code}"))
    vdd = osc.supply(corner)
    waves, cpu, steps = {}, 0.0, 0
    for run in RUNS:
        folder = top / run
        if not reuse:
            osc.prepare(folder, corner, loads="fronts")
            link = folder / "osc_wake.spice"
            link.unlink(missing_ok=True)
            link.symlink_to(osc.BENCHES / "osc_wake.spice")
            (folder / "wake_case.spice").write_text(case_lines(vdd, code, run))
            osc.run_deck(folder, "osc_wake.spice")
        cost = spice.cost((folder / "osc_wake_run.log").read_text(errors="replace"))
        cpu, steps = cpu + cost["cpu_min"], steps + cost["accepted_steps"]
        waves[run] = spice.read_wrdata(folder / "wake_wave.txt")

    found = before_standby(*waves["lock"], vdd)
    values = {"code": code}
    values.update({k: v for k, v in found.items() if k != "period_before"})
    values["vbias_standby_step_mv"] = 1e3 * (found["vbias_standby_v"] - found["vbias_before_v"])
    del values["vbias_standby_v"]
    periods = {}
    for run in RUNS:
        figures, periods[run] = after_wake(*waves[run], vdd, wake_time(run), found["period_before"],
                                           found["vbias_before_v"])
        values.update({f"{run}_{name}": value for name, value in figures.items()})
    values["wake_ok"] = int(all(abs(values[f"{run}_vbias_step_mv"]) < VBIAS_STEP_MAX_MV
                                and abs(values[f"{run}_f_100ns_err_pct"]) < FREQ_AFTER_MAX_PCT for run in RUNS))
    values.update({"accepted_steps": steps, "cpu_min": cpu})
    return values, periods


def period_table(periods):
    lines = ["corner   run      after_en_ns  period_ps"]
    for corner, runs in periods.items():
        for run, (middles, values) in runs.items():
            lines += [f"{corner:8s} {run:8s} {t * 1e9:11.2f} {p * 1e12:10.2f}" for t, p in zip(middles, values)]
    return lines


def plot(path, periods, results):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=90)
    for corner, runs in periods.items():
        middles, values = runs["settled"]
        before = 1e-6 / results[corner]["f_before_mhz"]
        axes.plot(middles * 1e9, 100 * (values / before - 1), linewidth=0.9,
                  label=f"{corner}, code {results[corner]['code']:.0f}")
    for band in SETTLE_BANDS_PCT:
        for sign in (-1, 1):
            axes.axhline(sign * band, color="grey", linewidth=0.5, linestyle="--")
    axes.set_ylim(-3, 3)
    axes.set_xlabel("time after en (ns)")
    axes.set_ylabel("period against before standby (%)")
    axes.set_title("ring woken from a settled standby, schematic")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat for several); all three by default")
    parser.add_argument("--record", type=Path, nargs="?", const=RECORDS / "osc_wake.txt",
                        help="write the record (doc/runs/osc_wake.txt unless a path is given)")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of the last run again")
    parser.add_argument("--note", action="append", default=[], help="a line for the record")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once")
    parser.add_argument("--plot", type=Path, help="plot the settled runs' periods after en")
    parser.add_argument("--code", action="append", default=[], metavar="CORNER:CODE",
                        help="another band code at a corner than the band nearest 600 MHz")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS
    codes = {corner: int(code) for corner, code in (item.split(":") for item in args.code)}

    results, periods, failed = {}, {}, False
    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = {corner: pool.submit(run_corner, corner, args.reuse, codes.get(corner)) for corner in corners}
    for corner in corners:
        try:
            results[corner], periods[corner] = runs[corner].result()
        except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError) as error:
            print(f"osc wake at {corner} failed: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in results[corner].items():
            print(f"{corner}.{name} = {value:.6g}")
        failed |= results[corner]["wake_ok"] != 1

    if args.plot and results:
        plot(args.plot, periods, results)
    if args.record and results:
        command = " ".join(["python3 -m benches.osc_wake"] + (sys.argv[1:] if argv is None else argv))
        lines = [
            "osc wake from standby", f"command: {command}", f"run: {kit.run_stamp()}",
            "corners: " + ", ".join(results),
            "source: schematic (transistor netlist with estimated wire loads), the ring's loads cut to what "
            "moves (benches/osc_fronts.spice)",
            "deck: benches/osc_wake.spice (bias, osc, the pump's iband diode and the ring's loads, each of "
            "bias, osc and loads on its own supply source)",
            "case: the band nearest 600 MHz, vctrl on vmid through 1 kohm, bias_fast low; "
            f"trap with a {MAX_STEP * 1e12:.0f} ps largest step",
            f"lock run: en high from the operating point (ring kicked at 0.2 ns), low at {T_OFF * 1e9:.0f} ns for "
            f"{STANDBY * 1e6:g} us, then high for {AFTER * 1e9:.0f} ns",
            f"settled run: en low through the operating point (a standby long against the band-bias filter's "
            f"75 us), high at {T_WAKE * 1e9:g} ns for {AFTER * 1e9:.0f} ns",
            f"f_before: mean period from {BEFORE[0] * 1e9:.0f} to {BEFORE[1] * 1e9:.0f} ns of the lock run; "
            f"f_100ns: mean of the periods centred within {AT_HALF * 1e9:.0f} ns of {AT * 1e9:.0f} ns after en; "
            f"f_final: mean over the last {FINAL * 1e9:.0f} ns; err: against f_before",
            f"vbias_step: mean over {VBIAS_WINDOW * 1e9:.0f} ns at {AT * 1e9:.0f} ns after en against the "
            f"{VBIAS_WINDOW * 1e9:.0f} ns before the lock run's standby; vbias_standby_step: the end of the lock "
            "run's standby against the same",
            f"currents: the {CURRENT_WINDOW * 1e9:.0f} ns before standby (run) and the last "
            f"{STANDBY_WINDOW * 1e9:.0f} ns of the lock run's standby; loads are the trims, obufs, divider front, "
            "lock detector front and the kit buffers",
            f"iband_Tns: the pump's reference current T ns after en, the mean over {IBAND_WINDOW * 1e9:g} ns",
            "settle_X_final (_before): time after en from which every period stays within X% of the run's final "
            "period (of f_before's period)",
            f"limits: vbias step under {VBIAS_STEP_MAX_MV:g} mV and f_100ns within {FREQ_AFTER_MAX_PCT:g}% in both runs",
            *args.note, ""]
        for corner, values in results.items():
            lines += [f"{corner}.{name} = {value:.4g}" for name, value in values.items()]
        lines += ["", "every period after en"] + period_table(periods)
        args.record.parent.mkdir(parents=True, exist_ok=True)
        args.record.write_text("\n".join(lines) + "\n")
    return 1 if failed or len(results) < len(corners) else 0


if __name__ == "__main__":
    sys.exit(main())
