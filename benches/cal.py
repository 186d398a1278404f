"""Quadrature calibration of one mismatch sample: trims, detector and comparator on transistors, the
logic's searches in Icarus against them, and the final codes back on transistors."""
import argparse
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import optimize

from seiq import kit, measure, progress, spice
from seiq.model import DELAYED, PHASES, Fit, detector
from seiq.ngshared import Session

CELLS = ["bias", "osc", "div8", "lockdet", "trim", "obuf", "qed", "sacmp"]
DECK = kit.ROOT / "benches" / "cal.sp"
RING_DECK = kit.ROOT / "benches" / "cal_ring.sp"
PHASE_LOAD = kit.ROOT / "benches" / "phase_load.spice"
BASE_FITS = kit.ROOT / "tests" / "cases"
RECORDS = kit.ROOT / "doc" / "runs"
CORNERS = ["tt", "ss_hot", "ff_cold"]

# schedule of benches/cal.sp
PERIOD = 1.6666667e-9
EDGE = 100e-12
FIRST = 0.2e-9
MID_START = 3e-9
EN_ON = 2e-9
SEGMENT = 2 * PERIOD
CHARACTERISATION = [("mid", 16, 16), ("duty4", 4, 16), ("duty28", 28, 16), ("delay4", 16, 4),
                    ("delay28", 16, 28)]
# the deck's own analysis line; the later runs keep its steps and stop earlier
TRAN = "tran 2p 19.7n 0 10p"
LATER_TRAN = "tran 2p 9.72n 0 10p"

PHASE_NODES = {"i": "v(oi)", "q": "v(oq)", "ib": "v(oib)", "qb": "v(oqb)"}
AVERAGES = {"i": "xai", "ib": "xaib", "q": "xaq", "qb": "xaqb", "iq": "xaiq", "iqb": "xaiqb",
            "ibqb": "xaibqb", "ibq": "xaibq"}
# avg_p and avg_n of each mode, None for the vmid reference
MODE_INPUTS = {0: ("i", None), 1: ("ib", None), 2: ("q", None), 3: ("qb", None), 4: ("iq", "iqb"),
               5: ("ibqb", "ibq"), 6: ("iq", "ibq")}
CODE_SOURCES = {"duty_i": "vdi", "duty_ib": "vdib", "duty_q": "vdq", "duty_qb": "vdqb",
                "delay_q": "vlq", "delay_ib": "vlib", "delay_qb": "vlqb"}

# comparator offset search
OFFSET_RANGE = 16e-3
OFFSET_STEPS = 6
CHOP_WINDOW = 2e-3
CHOP_STEPS = 3
CLOCK_FALL = 0.2e-9
CLOCK_LOW = 5e-9
DECISION_READ = 2.5e-9

REPEAT_TOLERANCE = 0.01e-12
# the plant's largest distance from the detector at the final codes, in code steps, beyond which
# the codes are not the ones the logic would find on this circuit
RESIDUAL_LIMIT = 1.0


class MeasureFailure(RuntimeError):
    pass


class SampleFailure(MeasureFailure):
    """A sample that ran to its end but failed a check on its figures, which it carries."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# measurement

def window_edges(time, wave, level, start, period):
    """First rising and first falling crossing at or after start; both must fall within one period."""
    edges = {}
    for kind in ("rise", "fall"):
        found = measure.crossings(time, wave, level, kind)
        found = found[found >= start]
        if found.size == 0 or found[0] >= start + period:
            raise MeasureFailure(f"no {kind} edge within one period after {start * 1e9:.3f} ns")
        edges[kind] = float(found[0])
    return edges["rise"], edges["fall"]


def periodic_duty(rise, fall, period):
    """High time over period in %, for a periodic wave with one rising and one falling edge."""
    return 100 * ((fall - rise) % period) / period


def window_mean(time, wave, start, stop):
    """Time average over [start, stop], with the ends interpolated."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureFailure(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.trapezoid(v, t) / (stop - start))


def phase_figures(rises, duties, period):
    """Largest duty error from 50% and largest deviation from 90 deg of the intervals I-Q-Ib-Qb-I,
    for one period of each phase (rising edge time and duty in %)."""
    for name in PHASES:
        if name not in rises or name not in duties:
            raise MeasureFailure(f"phase {name} is missing")
    start = rises["i"]
    placed = {p: start + (rises[p] - start) % period for p in ("q", "ib", "qb")}
    i_rise = start + period * np.arange(3)
    cycles = {p: placed[p] + period * np.arange(2) for p in placed}
    result = measure.spacing(i_rise, cycles["q"], cycles["ib"], cycles["qb"], period=period)
    duty_error, _ = measure.worst([duties[p] - 50 for p in PHASES])
    return duty_error, result.spacing_error_deg, result.intervals_deg


def code_table(codes, values):
    """32 values of a trim code from a few measured codes, by a parabola (a line for two codes)."""
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if codes.size < 2 or codes.size != values.size or np.unique(codes).size != codes.size:
        raise MeasureFailure("a code table needs two or more distinct codes with one value each")
    if not np.all(np.isfinite(values)):
        raise MeasureFailure("a code table value is not finite")
    fitted = np.polyfit(codes, values, min(2, codes.size - 1))
    return [float(v) for v in np.polyval(fitted, np.arange(32))]


def bisect_trip(decide, low, high, steps):
    """The input at which decide(x) turns from 1 (below) to 0 (above), to (high - low) / 2**steps.
    A search that ends against either end of the range found no trip point inside it (or a
    reversed decision), and fails."""
    ends = low, high
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            low = middle
        else:
            high = middle
    if low == ends[0] or high == ends[1]:
        raise MeasureFailure(f"no trip point between {ends[0]:g} and {ends[1]:g}")
    return (low + high) / 2


def pins_at(codes, mode):
    pins = {"mode": mode, "chop": 0, "qed_en": 1}
    pins.update(codes)
    return pins


MID_CODES = {**{f"duty_{p}": 16 for p in PHASES}, **{f"delay_{p}": 16 for p in DELAYED}}


SEEN_DUTY = ("duty4", "mid", "duty28")
SEEN_DELAY = ("delay4", "mid", "delay28")


def seen_rises(fit, targets, codes=MID_CODES):
    """Mid-code rising edges of Q, Ib and Qb after I's at which the plant's detector, at the given
    codes, gives the target outputs of modes 4, 5 and 6."""
    period = sum(fit.interval_uncal)
    targets = np.asarray(targets, float)

    def error(rises):
        intervals = np.diff(np.concatenate([[0.0], rises, [period]]))
        trial = replace(fit, interval_uncal=[float(x) for x in intervals])
        outputs = [detector(trial, pins_at(codes, m)) for m in (4, 5, 6)]
        return (np.array(outputs) - targets) / fit.detector_gain[1]

    start = np.cumsum(fit.interval_uncal[:3])
    # The solution is judged by its error alone: fsolve can report no progress once it has reached
    # the rounding floor, some 1e-26 s here, short of its own step tolerance.
    rises, _, _, message = optimize.fsolve(error, start, full_output=True, xtol=1e-12)
    if not np.max(np.abs(error(rises))) <= 1e-15:
        raise MeasureFailure(f"no edges reproduce the detector's spacing outputs: {message}")
    return rises


def seen_fit(fit, views, offset_common):
    """The fit as the detector sees it. views holds each mode's measured output in the segments of the
    first run; with the comparator's offset common to both chop states added, the duty and delay
    tables and the intervals are set so that the plant's detector gives exactly those outputs at
    codes 4, 16 and 28 of each kind."""
    def seen(segment, mode):
        return views[segment][mode] + offset_common

    duty = [code_table([4, 16, 28], [50 + seen(s, k) / fit.detector_gain[0] for s in SEEN_DUTY])
            for k in range(len(PHASES))]
    fit = replace(fit, duty_code=duty)
    rises = {s: seen_rises(fit, [seen(s, m) for m in (4, 5, 6)]) for s in SEEN_DELAY}
    delay = [code_table([4, 16, 28], [rises[s][k] - rises["mid"][k] for s in SEEN_DELAY])
             for k in range(len(DELAYED))]
    intervals = np.diff(np.concatenate([[0.0], rises["mid"], [sum(fit.interval_uncal)]]))
    return replace(fit, delay_code=delay, interval_uncal=[float(x) for x in intervals])


def reanchored(fit, codes, views, offset_common):
    """The fit moved so that the plant's detector gives the measured outputs at the given codes: each
    duty table by a constant, then the mid-code intervals. The tables keep their slopes."""
    duty = []
    for k in range(len(PHASES)):
        error = views[k] + offset_common - detector(fit, pins_at(codes, k))
        duty.append([v + error / fit.detector_gain[0] for v in fit.duty_code[k]])
    fit = replace(fit, duty_code=duty)
    rises = seen_rises(fit, [views[m] + offset_common for m in (4, 5, 6)], codes)
    intervals = np.diff(np.concatenate([[0.0], rises, [sum(fit.interval_uncal)]]))
    return replace(fit, interval_uncal=[float(x) for x in intervals])


# the ring's own phases

# en is high from the operating point and the ring starts from the standby clamp's state, set by
# .ic on its nodes, which saves the 30 ns of a start through en. A charge kick on i started it
# before, until tt sample 8 of a new draw found the ring's operating point at its common-mode state
# (every ring node near 0.27 V), which the kick on a phase output could not leave. From the clamp's
# state the period still moves 0.8% between 20 and 25 ns at tt, so its phases are read over
# RING_CYCLES I cycles from RING_READ at 20 ps steps, where a 10 ps run through en took 3 CPU
# minutes at tt.
RING_READ = 40e-9
RING_CYCLES = 4
RING_STEP = 20e-12
RING_PHASES = ("i", "q", "ib", "qb")


def ring_stimulus(netlist_text, vdd, band, vctrl):
    stop = RING_READ + (RING_CYCLES + 1.5) * PERIOD / 0.8
    lines = kit.osc_lines(netlist_text, "Xosc")
    lines += [f"Vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(5)]
    lines += [f"Vctrl vctrl_source 0 {vctrl:.4f}", "Rctrl vctrl_source vctrl 1k",
              f"Ven en_source 0 {vdd}", "Ren en_source en 50",
              ".ic " + " ".join(f"v({node})={value:g}" for node, value in kit.clamp_state(vdd, "Xosc").items()),
              f"Vfast bias_fast 0 {vdd}",
              f".tran {RING_STEP:.3e} {stop:.6e} 0 {RING_STEP:.3e}"]
    return "\n".join(lines) + "\n"


def ring_phases(time, waves, vdd):
    """The ring's rising-edge intervals I to Q to Ib to Qb to I (deg) and each phase's duty (%),
    averaged over RING_CYCLES I cycles from RING_READ, and its frequency."""
    rises = {p: measure.crossings(time, waves[:, k], vdd / 2, "rise") for k, p in enumerate(RING_PHASES)}
    falls = {p: measure.crossings(time, waves[:, k], vdd / 2, "fall") for k, p in enumerate(RING_PHASES)}
    i = rises["i"][rises["i"] >= RING_READ][:RING_CYCLES + 1]
    if i.size < RING_CYCLES + 1:
        raise MeasureFailure(f"the ring gave {i.size} rising edges of i after {RING_READ * 1e9:.0f} ns, "
                             f"{RING_CYCLES + 1} needed")
    spacing = measure.spacing(i, rises["q"], rises["ib"], rises["qb"])
    duty = {}
    for p in RING_PHASES:
        first = rises[p][rises[p] >= i[0]][:RING_CYCLES + 1]
        duty[p] = measure.duty(first, falls[p]).percent
    return [float(x) for x in spacing.intervals_deg], duty, RING_CYCLES / (i[-1] - i[0])


def source_params(intervals_deg, duty):
    """The four-phase source's .param lines that give these intervals and duties at PERIOD: each
    phase's lead on I and its pulse width (the trapezoid crosses mid-supply an edge apart)."""
    if len(intervals_deg) != 4 or abs(sum(intervals_deg) - 360) > 1e-6:
        raise MeasureFailure(f"ring intervals {intervals_deg} do not make one period")
    leads = {"i": 0.0, **dict(zip(("q", "ib", "qb"), np.cumsum(intervals_deg[:3]) / 360 * PERIOD))}
    widths = {}
    for p in RING_PHASES:
        if not 10 < duty[p] < 90:
            raise MeasureFailure(f"ring phase {p} has a duty of {duty[p]:.1f}%")
        widths[p] = duty[p] / 100 * PERIOD - EDGE
    lines = [f".param lead_{p}={leads[p]:.6e}" for p in ("q", "ib", "qb")]
    lines += [f".param width_{p}={widths[p]:.6e}" for p in RING_PHASES]
    return "\n".join(lines) + "\n", leads, widths


def run_ring(workdir, corner, vdd):
    """The ring at the corner's preset band and vctrl with its loads, in this sample's own run."""
    from benches.loop import preset
    band, vctrl = preset(corner)
    netlist = (workdir / "cells.spice").read_text()
    (workdir / "ring_stimulus.spice").write_text(ring_stimulus(netlist, vdd, band, vctrl))
    log = spice.run(RING_DECK.read_text(), workdir, "cal_ring")
    time, waves = spice.read_wrdata(workdir / "cal_ring.txt")
    intervals, duty, freq = ring_phases(time, waves, vdd)
    text, leads, widths = source_params(intervals, duty)
    (workdir / "ring_phases.spice").write_text(f"* the ring's phases at {corner}, band {band}, vctrl {vctrl} V\n"
                                               + text)
    figures = {f"ring_interval_{name}_deg": value
               for name, value in zip(("i_q", "q_ib", "ib_qb", "qb_i"), intervals)}
    figures.update({f"ring_duty_{p}_pct": duty[p] for p in RING_PHASES})
    figures.update({"ring_f_mhz": freq / 1e6, "ring_band": band, "ring_cpu_min": spice.cost(log)["cpu_min"]})
    return figures, leads, widths


# runs

class Bench:
    """One sample's circuit, loaded once; every run alters sources and runs again."""

    def __init__(self, workdir, vdd, leads, widths):
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.leads, self.widths = leads, widths
        self.session = Session(self.workdir / "cal.log")
        self.session.command("set num_threads=1")
        self.session.command(f"cd {self.workdir}")
        self.session.command("source cal.sp")
        self.session.command("option noinit")

    def vectors(self, names):
        return self.session.vector("time"), {name: self.session.vector(name) for name in names}

    def done(self):
        self.session.command("destroy all")

    def pwl(self, source, points):
        values = " ".join(f"{t:.12g} {v:.12g}" for t, v in points)
        self.session.command(f"alter @{source}[pwl] = [ {values} ]")

    def levels(self, source, starts, values):
        """A source held at values[k] from starts[k], with real edges between."""
        points = [(0.0, values[0])]
        for start, before, after in zip(starts[1:], values, values[1:]):
            if after != before:
                points += [(start, before), (start + EDGE, after)]
        self.pwl(source, points)

    def set_codes(self, starts, plan):
        """plan holds one dict of the seven codes for each start time."""
        for name, source in CODE_SOURCES.items():
            for bit in range(5):
                values = [self.vdd * ((codes[name] >> bit) & 1) for codes in plan]
                self.levels(f"{source}{bit}", starts, values)


def segment_figures(time, waves, views_wanted, start, vdd):
    """Edges of the four phases and the detector's averages in the second period of a segment."""
    window = start + PERIOD
    rises, falls, duties = {}, {}, {}
    for p, node in PHASE_NODES.items():
        rises[p], falls[p] = window_edges(time, waves[node], vdd / 2, window, PERIOD)
        duties[p] = periodic_duty(rises[p], falls[p], PERIOD)
    centres = {p: rises[p] + duties[p] / 100 * PERIOD / 2 for p in PHASES}
    result = {"rise": rises, "fall": falls, "duty": duties, "centre": centres}
    if views_wanted:
        vmid = window_mean(time, waves["v(vmid)"], window, window + PERIOD)
        average = {name: window_mean(time, waves[f"v(xqed.{inst}.drv)"], window, window + PERIOD)
                   for name, inst in AVERAGES.items()}
        result["views"] = {m: average[p] - (vmid if n is None else average[n])
                           for m, (p, n) in MODE_INPUTS.items()}
    return result


def node_list(views):
    names = list(PHASE_NODES.values())
    if views:
        names += ["v(vmid)"] + [f"v(xqed.{inst}.drv)" for inst in AVERAGES.values()]
    return names


def characterise(bench):
    """The run that sourcing the deck makes: mid-code, then every duty code and every delay code at
    4 and 28."""
    time, waves = bench.vectors(node_list(True))
    segments = {}
    for k, (name, _, _) in enumerate(CHARACTERISATION):
        segments[name] = segment_figures(time, waves, True, MID_START + k * SEGMENT, bench.vdd)
    bench.done()
    return segments


def comparator_offsets(bench):
    """Trip point of the comparator in each chop state, in mode 7 with the phases stopped: each decision
    is a short run from the operating point, clock high, then low (chop taken), then high."""
    session = bench.session
    # A stopped phase source still breaks the time step at every corner of its pulse, so its period
    # is put beyond the decision run. At 2 ns those corners made a third of a decision's steps.
    for source in ("vi", "vq", "vib", "vqb"):
        session.command(f"alter @{source}[pulse] = [ 0 0 0 {EDGE:g} {EDGE:g} 1 2 ]")
    for bit in range(3):
        session.command(f"alter vm{bit} dc={bench.vdd}")
    bench.set_codes([0.0], [MID_CODES])
    fall_at = CLOCK_FALL
    session.command(f"alter @vclk[pulse] = [ {bench.vdd} 0 {fall_at:g} {EDGE:g} {EDGE:g} "
                    f"{CLOCK_LOW:g} {4 * CLOCK_LOW:g} ]")
    read_at = fall_at + 2 * EDGE + CLOCK_LOW + DECISION_READ
    count = [0]

    def decide(volts):
        session.command(f"alter vinj dc={volts:.6g}")
        session.command(f"tran 200p {read_at + 0.1e-9:.4g}")
        time, waves = bench.vectors(["v(out)"])
        value = float(np.interp(read_at, time, waves["v(out)"]))
        bench.done()
        count[0] += 1
        if abs(value - bench.vdd / 2) < 0.3 * bench.vdd:
            raise MeasureFailure(f"comparator output {value:.3f} V undecided at {volts * 1e3:.3f} mV")
        return int(value > bench.vdd / 2)

    offsets = {}
    session.command("alter vchop dc=0")
    offsets[0] = bisect_trip(decide, -OFFSET_RANGE, OFFSET_RANGE, OFFSET_STEPS)
    # Chop turns the offset nearly exactly, so the second search starts in a window about the
    # first one's mirror image and widens to the whole range only if it ends against a side.
    session.command(f"alter vchop dc={bench.vdd}")
    try:
        offsets[1] = bisect_trip(decide, -offsets[0] - CHOP_WINDOW, -offsets[0] + CHOP_WINDOW, CHOP_STEPS)
    except MeasureFailure:
        offsets[1] = bisect_trip(decide, -OFFSET_RANGE, OFFSET_RANGE, OFFSET_STEPS)
    session.command("alter vinj dc=0")
    session.command("alter vchop dc=0")
    for bit in range(3):
        session.command(f"alter vm{bit} dc=0")
    for phase in RING_PHASES:
        session.command(f"alter @v{phase}[pulse] = [ 0 {bench.vdd} {FIRST + bench.leads[phase]:.12g} "
                        f"{EDGE:g} {EDGE:g} {bench.widths[phase]:.12g} {PERIOD:.12g} ]")
    session.command(f"alter @vclk[pulse] = [ 0 {bench.vdd} 0.3n {EDGE:g} {EDGE:g} "
                    f"{16 * PERIOD - EDGE:.12g} {32 * PERIOD:.12g} ]")
    return offsets, count[0]


def first_pass_run(bench, codes):
    """Mid-code as in the first run, then the first pass's codes with the detector on."""
    starts = [0.0, MID_START + SEGMENT]
    bench.set_codes(starts, [MID_CODES, codes])
    # en falls as the on segment ends, as in the check run, because that edge shapes the last steps
    # of the segment's window
    bench.levels("ven", [0.0, EN_ON, starts[1] + SEGMENT], [0.0, bench.vdd, 0.0])
    bench.session.command(LATER_TRAN)
    time, waves = bench.vectors(node_list(True))
    mid = segment_figures(time, waves, True, MID_START, bench.vdd)
    on = segment_figures(time, waves, True, starts[1], bench.vdd)
    bench.done()
    return mid, on


def check_run(bench, codes):
    """The final codes from the start: the detector on, then off."""
    bench.set_codes([0.0], [codes])
    bench.levels("ven", [0.0, EN_ON, MID_START + SEGMENT], [0.0, bench.vdd, 0.0])
    bench.session.command(LATER_TRAN)
    time, waves = bench.vectors(node_list(True))
    on = segment_figures(time, waves, True, MID_START, bench.vdd)
    off = segment_figures(time, waves, False, MID_START + SEGMENT, bench.vdd)
    bench.done()
    return on, off


# the fit of this sample

def sample_fit(base, segments, offsets, vdd):
    mid = segments["mid"]
    gain = [vdd / 100, 2 * vdd / PERIOD]
    duty = [code_table([4, 16, 28], [segments[s]["duty"][p] for s in ("duty4", "mid", "duty28")])
            for p in PHASES]

    def relative(segment, p):
        return (segment["centre"][p] - segment["centre"]["i"]) % PERIOD

    delay = []
    for p in DELAYED:
        shifts = [relative(segments[s], p) - relative(mid, p) for s in ("delay4", "mid", "delay28")]
        delay.append(code_table([4, 16, 28], shifts))
    rises = mid["rise"]
    order = ["i", "q", "ib", "qb"]
    edges = [rises["i"] + (rises[p] - rises["i"]) % PERIOD for p in order] + [rises["i"] + PERIOD]
    intervals = [float(b - a) for a, b in zip(edges, edges[1:])]
    true = replace(base, vdd=vdd, vmid=vdd / 2, duty_code=duty, delay_code=delay,
                   interval_uncal=intervals, detector_gain=gain,
                   comparator_offset=(offsets[0] - offsets[1]) / 2)
    views = {name: segment["views"] for name, segment in segments.items()}
    seen = seen_fit(true, views, (offsets[0] + offsets[1]) / 2)
    return true, seen


def detector_offsets(true, views):
    """The detector's own error in each mode: its output less an ideal detector's on the same edges,
    in % of duty for modes 0 to 3 and in degrees for 4 to 6."""
    result = {}
    for mode in range(7):
        ideal = detector(true, pins_at(MID_CODES, mode))
        if mode < 4:
            result[f"detector_offset_pct_mode{mode}"] = (views[mode] - ideal) / true.detector_gain[0]
        else:
            seconds = (views[mode] - ideal) / true.detector_gain[1]
            result[f"detector_offset_deg_mode{mode}"] = 360 * seconds / PERIOD
    return result


# the codes each mode's search moves, with their sense: the last search moves delay_q against
# delay_qb, and its mode sees only Q
SEARCHED = {0: {"duty_i": 1}, 1: {"duty_ib": 1}, 2: {"duty_q": 1}, 3: {"duty_qb": 1}, 4: {"delay_q": 1},
            5: {"delay_ib": 1}, 6: {"delay_qb": 1, "delay_q": -1}}


def lsb_volts(fit, mode):
    """One code step of the mode's search, in volts at the detector's output, as the plant gives it
    over codes 1 to 31. A phase that takes part in both averages of a spacing mode moves it twice as
    far as one that takes part in one, so the step is not the same in every mode."""
    ends = []
    for reach in (-15, 15):
        codes = dict(MID_CODES)
        codes.update({name: 16 + sense * reach for name, sense in SEARCHED[mode].items()})
        ends.append(detector(fit, pins_at(codes, mode)))
    return abs(ends[1] - ends[0]) / 30


def check_residual(residuals):
    for mode, value in enumerate(residuals):
        if not value <= RESIDUAL_LIMIT:
            raise MeasureFailure(f"the plant is {value:.2f} code steps from the detector at the final codes "
                                 f"(mode {mode}), so they are not the logic's codes on this circuit")
    return max(residuals)


def balanced_last_search(decisions, codes):
    """Whether the last spacing search (mode 6) moved delay_q and delay_qb by equal and opposite
    amounts at every decision and at its end."""
    last = [d for d in decisions if d["mode"] == 6]
    if not last:
        return False
    start_q, start_qb = last[0]["delay_q"], last[0]["delay_qb"]
    return all(d["delay_q"] - start_q == start_qb - d["delay_qb"] for d in last + [codes])


def residual_lsb(fit, codes, views, offset_common):
    """How far the plant's detector is from the measured outputs at the given codes, in code steps of
    each mode's search."""
    return [abs(views[m] + offset_common - detector(fit, pins_at(codes, m))) / lsb_volts(fit, m)
            for m in range(7)]


# one sample

def setup(workdir, corner, seed, mismatch=True):
    """Run folder with the deck and the header, netlist and bench cells it includes."""
    workdir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        own = workdir / "inputs"
        header, netlist = kit.bench_inputs(corner, CELLS, own)
        text = header.read_text()
        if ".param MC_MM_SWITCH=0" not in text or ".option seed=1" not in text:
            raise MeasureFailure(f"{header}: no mismatch switch or seed line to set")
        switch = ".param MC_MM_SWITCH=1" if mismatch else ".param MC_MM_SWITCH=0"
        header.write_text(text.replace(".param MC_MM_SWITCH=0", switch)
                          .replace(".option seed=1", f".option seed={seed}"))
    for name, target in (("header.spice", header), ("cells.spice", netlist), ("cal.sp", DECK),
                         ("phase_load.spice", PHASE_LOAD)):
        link = workdir / name
        target = Path(target).resolve()
        # signoff writes its header and netlist into the run folder under these names already
        if link.exists() and link.resolve() == target:
            continue
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    decks = DECK.read_text() + RING_DECK.read_text() + PHASE_LOAD.read_text()
    (workdir / "bench_cells.spice").write_text(kit.bench_cells(decks, netlist))


def run_sample(corner, seed, workdir, vdd, mismatch=True):
    from seiq.cosim import run_calibration

    spent = {}
    mark = cpu_seconds()
    setup(workdir, corner, seed, mismatch)
    ring, leads, widths = run_ring(workdir, corner, vdd)
    spent["cpu_s_ring"], mark = cpu_seconds() - mark, cpu_seconds()
    bench = Bench(workdir, vdd, leads, widths)
    segments = characterise(bench)
    spent["cpu_s_characterise"], mark = cpu_seconds() - mark, cpu_seconds()
    offsets, decisions = comparator_offsets(bench)
    spent["cpu_s_comparator"], mark = cpu_seconds() - mark, cpu_seconds()
    base = Fit.load(BASE_FITS / f"fit_{corner}.toml")
    true, seen = sample_fit(base, segments, offsets, vdd)
    seen.dump(workdir / "fit_seen.toml", f"cal bench, {corner} sample {seed}: the detector's view")

    calibration = run_calibration(seen, seed=seed)
    first_codes = {name: int(calibration.codes[name]) for name in CODE_SOURCES}
    spent["cpu_s_logic"], mark = cpu_seconds() - mark, cpu_seconds()

    mid, first_on = first_pass_run(bench, first_codes)
    repeat = max(abs(mid[kind][p] - segments["mid"][kind][p]) for kind in ("rise", "fall")
                 for p in PHASES)
    if repeat > REPEAT_TOLERANCE:
        raise MeasureFailure(f"the mid-code edges moved by {repeat * 1e12:.3f} ps between the first "
                             "run and the first pass's, so the runs do not share one sample")
    offset_common = (offsets[0] + offsets[1]) / 2
    first_residual = max(residual_lsb(seen, first_codes, first_on["views"], offset_common))

    # Second pass: the plant is moved onto the detector's outputs at the first pass's codes, which
    # takes in what the fit leaves out near them (a delay code's pull on duty, for one), and the
    # logic calibrates again from mid-code. The final codes always get their own run, because the
    # second pass moved some code in every recorded sample.
    anchored = reanchored(seen, first_codes, first_on["views"], offset_common)
    calibration = run_calibration(anchored, seed=seed)
    codes = {name: int(calibration.codes[name]) for name in CODE_SOURCES}
    on, off = check_run(bench, codes)
    bench.session.close()
    spent["cpu_s_final"] = cpu_seconds() - mark

    uncal = phase_figures(mid["rise"], mid["duty"], PERIOD)
    final = phase_figures(off["rise"], off["duty"], PERIOD)
    residuals = residual_lsb(anchored, codes, on["views"], offset_common)
    en_shift = max(abs(((off[kind][p] - on[kind][p]) + PERIOD / 2) % PERIOD - PERIOD / 2)
                   for kind in ("rise", "fall") for p in PHASES)

    figures = {
        "spacing_error_deg": final[1],
        "duty_error_pct": final[0],
        "spacing_error_uncal_deg": uncal[1],
        "duty_error_uncal_pct": uncal[0],
    }
    for k, name in enumerate(("i_q", "q_ib", "ib_qb", "qb_i")):
        figures[f"interval_{name}_deg"] = final[2][k]
        figures[f"interval_{name}_uncal_deg"] = uncal[2][k]
    for p in PHASES:
        figures[f"duty_{p}_pct"] = off["duty"][p]
        figures[f"duty_{p}_uncal_pct"] = mid["duty"][p]
    figures.update({f"code_{name}": value for name, value in codes.items()})
    figures["code_margin"] = min(min(c, 31 - c) for c in codes.values())
    figures["cal_err"] = calibration.cal_err
    figures["cal_finished"] = int(calibration.finished)
    figures["decisions"] = len(calibration.decisions)
    figures["last_search_decisions"] = sum(d["mode"] == 6 for d in calibration.decisions)
    figures["last_search_balanced"] = int(balanced_last_search(calibration.decisions, codes))
    figures["comparator_offset_mv_chop0"] = offsets[0] * 1e3
    figures["comparator_offset_mv_chop1"] = offsets[1] * 1e3
    figures["comparator_runs"] = decisions
    figures.update(detector_offsets(true, segments["mid"]["views"]))
    for k, p in enumerate(PHASES):
        figures[f"duty_lsb_pct_{p}"] = abs(true.duty_code[k][31] - true.duty_code[k][0]) / 31
    for k, p in enumerate(DELAYED):
        figures[f"delay_lsb_ps_{p}"] = abs(true.delay_code[k][31] - true.delay_code[k][0]) / 31 * 1e12
    figures["fit_residual_lsb"] = max(residuals)
    figures["fit_residual_lsb_first_pass"] = first_residual
    figures["codes_moved_second_pass"] = sum(codes[n] != first_codes[n] for n in codes)
    figures.update({f"fit_residual_lsb_mode{m}": value for m, value in enumerate(residuals)})
    figures["detector_on_shift_ps"] = en_shift * 1e12
    figures["repeat_delta_ps"] = repeat * 1e12
    figures.update(ring)
    figures.update(spent)
    try:
        check_residual(residuals)
    except MeasureFailure as error:
        raise SampleFailure(str(error), figures) from None
    return figures


def supply(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(kit.corner(corner)["vdd"])


def cpu_seconds():
    return 60 * progress.cpu_minutes()


# record

ROWS = {"spacing_error_deg": 3.0, "duty_error_pct": 1.5}
NOTES = [
    "Each sample is one ngspice circuit with the kit's mismatch on (seed = sample), kept loaded in ngspice's",
    "shared library for all its runs. Its own first run is the ring at the corner's preset band and vctrl",
    "with its loads (each phase's trim at mid-code, obuf and serializer load, the divider, the lock detector)",
    "and the sample's mismatch; its rising-edge intervals and duties at the ring (ring_* figures) set a",
    "600 MHz four-phase source (50 ohm, 100 ps edges, two kit inverters per phase that carry the sample's",
    "mismatch), which drives the four trims, each trim its obuf, each obuf two sky130_fd_sc_hd__mux2i_2",
    "select pins, 50 fF and the qed; the sacmp is clocked at 18.75 MHz.",
    "First run: mid-code, then every duty code and every delay code at 4 and 28, two periods each, with the",
    "qed on. Each trim's duty and delay are fitted through codes 4, 16 and 28, and the qed's averages give",
    "its output in every mode and segment. The comparator's trip point is bisected in mode 7, six decisions",
    "in chop 0 and three in chop 1 about the mirror image (0.5 mV). The logic (rtl/, Icarus) calibrates from",
    "mid-code in its own order against a plant that gives the measured detector outputs and comparator",
    "offsets. The next run repeats the first run's mid-code segment (repeat_delta_ps: largest edge",
    "difference, same sample), then runs the codes found with the qed on. The plant is then moved onto the",
    "qed's outputs at those codes and the logic calibrates once more from mid-code; its codes, run from the",
    "start with the qed on and then off, are the final ones. spacing_error_deg and duty_error_pct are",
    "taken at the final codes with the qed off, as in service, the uncal figures at mid-code with the qed on;",
    "detector_on_shift_ps is the largest edge shift between the qed on and off at the final codes, and",
    "fit_residual_lsb the plant's distance from the qed's outputs there, in code steps.",
]


# a failed sample's figures as its log gives them, and those of them the record repeats
UNCHECKED = re.compile(r"^  (\w+): (\S+)$", re.M)
FAILED_FIGURES = ["spacing_error_deg", "duty_error_pct", "spacing_error_uncal_deg", "duty_error_uncal_pct",
                  "fit_residual_lsb", "fit_residual_lsb_first_pass", "codes_moved_second_pass"]


def read_samples(folder, corner):
    """Figures of each sample of one corner from a signoff sim output folder, and the samples that
    printed none, with the last line of their log."""
    runs = sorted((Path(folder) / "spec" / "cal").glob(f"{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureFailure(f"no {corner} samples under {folder}")
    samples, failed = {}, {}
    for run in runs:
        number = int(run.name.rsplit("_", 1)[1])
        log = run / "command.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        try:
            samples[number] = spice.measures(text, required=list(ROWS))
        except spice.SimulationError:
            lines = text.strip().splitlines() or ["no log"]
            reasons = [line for line in lines if line.startswith("cal bench failed")]
            failed[number] = (reasons or lines)[-1]
            unchecked = dict(UNCHECKED.findall(text))
            if unchecked:
                failed[number] += " (unchecked: " + ", ".join(
                    f"{name} {unchecked[name]}" for name in FAILED_FIGURES if name in unchecked) + ")"
    return samples, failed


def verdict_lines(path):
    """signoff's verdict on the rows, with its mismatch summary, from the saved output of its sim command."""
    try:
        return kit.verdict_lines(path, ("row ", "cal ", "Not a sign-off"))
    except ValueError as error:
        raise MeasureFailure(str(error)) from None


def write_record(corner, samples, failed, command, verdict=None):
    lines = [f"Written from the output of `{command}`" if command else f"cal bench at {corner}",
             f"cal bench at {corner}, {len(samples) + len(failed)} mismatch samples"]
    spent = [s["cpu_min"] for s in samples.values() if "cpu_min" in s]
    if spent:
        lines.append(f"CPU minutes a sample: {min(spent):.2f} to {max(spent):.2f} over the samples that ran "
                     f"({sum(spent):.1f} in all)")
    lines += ["source: schematic (transistor netlists of trim, obuf, qed and sacmp with estimated wire loads), "
              "ngspice; the logic in Icarus", ""]
    if verdict:
        lines += ["signoff's verdict on the rows:"] + verdict + [""]
    lines += NOTES + [""]
    for number, reason in failed.items():
        lines.append(f"sample {number} failed: {reason}")
    for name, limit in ROWS.items():
        if samples:
            worst = max(s[name] for s in samples.values())
            state = "met" if worst <= limit and not failed else "not met"
            lines.append(f"{name}: worst {worst:.3g} against at most {limit:g} over the samples that ran, {state}")
    if samples:
        names = [n for n in next(iter(samples.values())) if all(n in s for s in samples.values())]
        width = max(len(n) for n in names) + 2
        lines += ["", f"{'figure':<{width}}" + "".join(f" {f's{k}':>10}" for k in samples)]
        for name in names:
            lines.append(f"{name:<{width}}" + "".join(f" {s[name]:>10.4g}" for s in samples.values()))
    RECORDS.mkdir(parents=True, exist_ok=True)
    (RECORDS / f"cal_{corner}.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=CORNERS)
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", "1")))
    parser.add_argument("--nominal", action="store_true",
                        help="the kit's mismatch off, outside signoff only (the detector's own offsets)")
    parser.add_argument("--record-from", type=Path, metavar="FOLDER",
                        help="write doc/runs/cal_<corner>.txt from a signoff sim output folder")
    parser.add_argument("--command", default="", help="the signoff sim command, for the record")
    parser.add_argument("--verdict", type=Path, metavar="FILE",
                        help="signoff sim's saved output, whose verdict lines go into the record")
    args = parser.parse_args(argv)
    if args.record_from:
        try:
            samples, failed = read_samples(args.record_from, args.corner)
            verdict = verdict_lines(args.verdict) if args.verdict else None
            write_record(args.corner, samples, failed, args.command, verdict)
        except (MeasureFailure, OSError) as error:
            print(f"cal record failed: {error}", file=sys.stderr)
            return 1
        return int(bool(failed) or any(s[n] > limit for s in samples.values() for n, limit in ROWS.items()))
    if args.nominal and os.environ.get("SIGNOFF_HEADER"):
        print("cal bench: --nominal is for runs outside signoff, whose header sets the mismatch", file=sys.stderr)
        return 1
    name = f"{args.corner}_nominal" if args.nominal else f"{args.corner}_{args.seed}"
    workdir = Path(os.environ.get("SIGNOFF_DIR") or kit.ROOT / "build" / "cal" / name)
    # the logic's co-simulation builds in the same folder
    os.environ.setdefault("SIGNOFF_DIR", str(workdir))
    try:
        figures = run_sample(args.corner, args.seed, workdir, supply(args.corner), not args.nominal)
    except SampleFailure as error:
        # Printed without '=', so that neither signoff nor the record reads them as the sample's figures.
        error.figures["cpu_min"] = cpu_seconds() / 60
        print("figures of the failed sample, not measured:")
        for name, value in error.figures.items():
            print(f"  {name}: {value:.6g}")
        sys.stdout.flush()
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1
    except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_min"] = cpu_seconds() / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
