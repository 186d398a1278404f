"""Model and loop benches: block runs at the corner, the loop model fitted to them, and its figures."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from scipy.optimize import least_squares

from benches.loop import F_REF, F_TARGET, MID_CODE, N_DIV
from seiq import kit, measure, progress, spice
from seiq.model import PUMP_WINDOW, TEMP_RANGE, Fit, Loop

DECKS = Path(__file__).resolve().parent
RECORDS = kit.ROOT / "doc" / "runs"

CODES = 32
EDGE = 100e-12
SOURCE_OHMS = 50

# band table
RING_STEP = 35e-12
# The third cut's ring starts its first edge about 22 ns after en at ss_hot and then settles with
# a time constant of about 6 ns: after 60 ns the tuning run's first point at 0.45 V still moved by
# 2089 ppm, so the first point of a run waits 100 ns.
RING_START = 100e-9
RING_SETTLE = 2.5e-9
# The ring's bias follows a vctrl step with a time constant of about 7.5 ns at ss_hot, so a tuning
# point waits TUNING_SETTLE plus VCTRL_SETTLE a volt of step, and its reading must agree with the
# periods just before it within TUNING_DRIFT. At 2.5 ns plus 30 ns a volt a 0.15 V step still read
# about 1% toward the level before, and the narrow steps around vmid put Kv there 20 to 40% off.
# Single periods read from 35 ps steps scatter by about 0.1%, which sets the check's width.
# On the third cut single runs at ss_hot and ff_cold still moved by 0.12 to 0.17% after 12 ns plus
# 75 ns a volt, so both were doubled. The fine port on nfet_01v8 and pfet_01v8 follows a step at
# 1.35 V at ss_hot more slowly, where its follow amplifier's pfet pair is off, and code 18 there
# still moved by 1034 ppm after 24 ns plus 150 ns a volt, so the wait a volt is 250 ns.
TUNING_SETTLE = 24e-9
VCTRL_SETTLE = 250e-9           # s per V of vctrl step
TUNING_DRIFT = 1e-3
RING_CYCLES = 3
TUNING_POINTS = np.linspace(0.45, 1.35, 7)
TUNING_CODES = 2


MODEL_BENCH = "model bench"
LOOP_BENCH = "loop bench"


class MeasureFailure(RuntimeError):
    pass


class RunFolder:
    """A run folder per deck, holding links to the corner's header and netlist beside the deck."""

    def __init__(self, root, header, netlist):
        self.root = Path(root)
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()

    def run(self, deck, name, stimulus):
        folder = self.root / name
        folder.mkdir(parents=True, exist_ok=True)
        for link, target in (("header.spice", self.header), ("cells.spice", self.netlist),
                             ("trim_front.spice", DECKS / "trim_front.spice")):
            path = folder / link
            if path.is_symlink() or path.exists():
                path.unlink()
            path.symlink_to(target)
        (folder / "stimulus.spice").write_text(stimulus)
        log = spice.run((DECKS / deck).read_text(), folder, Path(deck).stem)
        return folder, log


def pwl(points):
    body = " ".join(f"{t:.6e} {v:.5g}" for t, v in points)
    return f"pwl({body})"


def held(values, starts):
    """A PWL holding values[k] from starts[k], with real edges at each change."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points += [(starts[k] - EDGE, values[k - 1]), (starts[k], values[k])]
    return pwl(points)


# band table, tuning curves and the trim's codes

TRIM_CODES = [0, 8, 16, 24, 31]


def ring_segments(points, settle_base=RING_SETTLE):
    """(code, vctrl, duty, delay, start, measure from, end) for each point of (code, vctrl, duty,
    delay), long enough at 0.6 of each code's rough frequency."""
    segments, t = [], 1e-9
    for code, vctrl, duty, delay in points:
        # At ss_hot the middle codes run at 0.67 to 0.69 of the rough figure at 0.45 V, and at 0.8 of
        # it the loop bench's tuning window on code 17 held 3 rising edges where it needs 4.
        guess = 0.6 * (430e6 + 20e6 * code)
        if not segments:
            settle = RING_SETTLE + RING_START
        elif vctrl != segments[-1][1]:
            settle = settle_base + VCTRL_SETTLE * abs(vctrl - segments[-1][1])
        else:
            settle = RING_SETTLE
        end = t + settle + (RING_CYCLES + 1.5) / guess
        segments.append((code, vctrl, duty, delay, t, t + settle, end))
        t = end
    return segments


def ring_stimulus(segments, vdd, bias_fast=True):
    starts = [s[4] for s in segments]
    lines = ["* vctrl through 1 kohm, codes through 50 ohm, en rising at 1 ns",
             f"vctrl vctrl_source 0 {held([s[1] for s in segments], starts)}",
             "rctrl vctrl_source vctrl 1k",
             f"ven en_source 0 {pwl([(0, 0), (0.9e-9, 0), (1e-9, vdd)])}",
             f"ren en_source en {SOURCE_OHMS}",
             f"vfast fast_source 0 {vdd if bias_fast else 0}",
             f"rfast fast_source bias_fast {SOURCE_OHMS}"]
    for index, name in ((0, "band"), (2, "duty"), (3, "delay")):
        for bit in range(5):
            values = [vdd * ((s[index] >> bit) & 1) for s in segments]
            lines += [f"v{name}{bit} {name}{bit}_source 0 {held(values, starts)}",
                      f"r{name}{bit} {name}{bit}_source {name}{bit} {SOURCE_OHMS}"]
    lines.append(f".tran {RING_STEP:.3e} {segments[-1][6]:.6e} 0 {RING_STEP:.3e}")
    return "\n".join(lines) + "\n"


def segment_edges(edges, segment, what):
    inside = edges[(edges >= segment[5]) & (edges <= segment[6])]
    if inside.size < RING_CYCLES + 1:
        raise MeasureFailure(f"{what} at code {segment[0]}, {segment[1]:.3f} V: {inside.size} rising edges, "
                             f"{RING_CYCLES + 1} needed")
    return inside[:RING_CYCLES + 1]


def check_settled(time, values, segments, vdd, limit):
    """Fail a segment whose reading differs from the same number of periods just before it by more
    than the fraction limit."""
    edges = measure.crossings(time, values[:, 0], vdd / 2, "rise")
    for segment in segments:
        inside = segment_edges(edges, segment, "ring")
        before = edges[edges <= inside[0]][-(RING_CYCLES + 1):]
        if before.size < RING_CYCLES + 1:
            raise MeasureFailure(f"ring at code {segment[0]}, {segment[1]:.3f} V: too few periods before the reading")
        moved = (before[-1] - before[0]) / (inside[-1] - inside[0]) - 1
        if abs(moved) > limit:
            raise MeasureFailure(f"ring at code {segment[0]}, {segment[1]:.3f} V has not settled: its frequency "
                                 f"moved by {1e6 * moved:.0f} ppm from the periods before the reading, "
                                 f"{1e6 * limit:.0f} allowed")


def ring_table(time, values, segments, vdd):
    """Frequency and mean ring supply current of each segment, and the time the ring starts running."""
    edges = measure.crossings(time, values[:, 0], vdd / 2, "rise")
    freqs, amps = [], []
    for segment in segments:
        inside = segment_edges(edges, segment, "ring")
        freqs.append(RING_CYCLES / (inside[-1] - inside[0]))
        window = (time >= inside[0]) & (time <= inside[-1])
        amps.append(-np.trapezoid(values[window, 1], time[window]) / (inside[-1] - inside[0]))
    # the ring runs from the first of two periods within a tenth of the first segment's
    periods = np.diff(edges)
    regular = np.abs(periods * freqs[0] - 1) < 0.1
    running = np.nonzero(regular[:-1] & regular[1:])[0]
    return np.array(freqs), np.array(amps), float(edges[running[0]])


def trim_response(time, values, segments, vdd):
    """Duty (%) of the q trim's obuf output and its delay after the ring's q, per segment, and the
    four rising-edge intervals i, q, ib, qb at the ring in the first."""
    half = vdd / 2
    ring = {name: measure.crossings(time, values[:, k], half, "rise") for name, k in
            (("i", 0), ("q", 2), ("ib", 4), ("qb", 5))}
    out_rise = measure.crossings(time, values[:, 3], half, "rise")
    out_fall = measure.crossings(time, values[:, 3], half, "fall")
    duty, delay = [], []
    for segment in segments:
        q = segment_edges(ring["q"], segment, "ring q")
        period = (q[-1] - q[0]) / RING_CYCLES
        rises = np.array([out_rise[out_rise > t][0] for t in q[:-1]])
        falls = np.array([out_fall[out_fall > r][0] for r in rises])
        duty.append(100 * float(np.mean(falls - rises)) / period)
        delay.append(float(np.mean(rises - q[:-1])))
    first = segments[0]
    i = segment_edges(ring["i"], first, "ring i")[:RING_CYCLES]
    marks = [i]
    for name in ("q", "ib", "qb"):
        marks.append(np.array([ring[name][ring[name] > t][0] for t in i]))
    marks.append(i + np.median(np.diff(segment_edges(ring["i"], first, "ring i"))))
    intervals = [float(np.mean(b - a)) for a, b in zip(marks[:-1], marks[1:])]
    return np.array(duty), np.array(delay), intervals


def run_ring(folder, name, points, vdd, settle_base=RING_SETTLE):
    segments = ring_segments(points, settle_base)
    path, log = folder.run("model_ring.spice", name, ring_stimulus(segments, vdd))
    time, values = spice.read_wrdata(path / "ring.txt")
    freqs, amps, first = ring_table(time, values, segments, vdd)
    return freqs, amps, first, (time, values, segments), spice.cost(log)


def tuning_points(vdd):
    points = list(TUNING_POINTS)
    if min(abs(p - vdd / 2) for p in points) > 1e-3:
        points.append(vdd / 2)
    return sorted(points)


def mid_level(levels, vmid):
    return levels.index(min(levels, key=lambda v: abs(v - vmid)))


def code_rows(f_mid, codes, f_tune, levels, vmid):
    """Frequency of every code at every tuning level. Every code of the band run reads low by about
    the same fraction, because it follows its neighbour's step for only 2.5 ns, so a code outside
    the tuning set takes its band-run frequency times the tuning codes' mean ratio at vmid, and
    the shape of the nearest tuning code."""
    at_mid = mid_level(levels, vmid)
    lag = float(np.mean(f_tune[:, at_mid] / f_mid[codes]))
    table = np.empty((len(f_mid), len(levels)))
    for code in range(len(f_mid)):
        if code in codes:
            table[code] = f_tune[codes.index(code)]
        else:
            shape = f_tune[codes.index(min(codes, key=lambda c: abs(c - code)))]
            table[code] = lag * f_mid[code] * shape / shape[at_mid]
    return table


def tuning_run(folder, codes, levels, vdd, trims=True):
    """The codes over the tuning levels in one run, checked for settling, and with trims the q trim's
    codes at the first code's vmid after them. Returns the frequencies (a row a code), the trim
    response (None without trims), the time the ring starts and the run's cost."""
    vmid = vdd / 2
    points = [(c, v, MID_CODE, MID_CODE) for c in codes for v in levels]
    if trims:
        points += [(codes[0], vmid, d, MID_CODE) for d in TRIM_CODES]
        points += [(codes[0], vmid, MID_CODE, d) for d in TRIM_CODES]
    freqs, _, first, (time, values, segments), cost = run_ring(folder, "tuning", points, vdd, TUNING_SETTLE)
    count = len(codes) * len(levels)
    check_settled(time, values, segments[:count], vdd, TUNING_DRIFT)
    response = trim_response(time, values, segments[count:], vdd) if trims else None
    return freqs[:count].reshape(len(codes), len(levels)), response, first, cost


def band_table(folder, vdd):
    """Every code at vmid, then the two codes either side of 600 MHz over the fine range, then the q
    trim's codes.

    Codes outside the tuning set take the relative tuning curve of the nearest code in it, scaled to
    their own frequency at vmid."""
    vmid = vdd / 2
    f_mid, i_mid, first_edge, _, cost_mid = run_ring(
        folder, "bands", [(c, vmid, MID_CODE, MID_CODE) for c in range(CODES)], vdd)
    below = int(np.clip(np.count_nonzero(f_mid < F_TARGET) - 1, 0, CODES - TUNING_CODES))
    codes = list(range(below, below + TUNING_CODES))
    levels = tuning_points(vdd)
    f_tune, (duty, delay, intervals), _, cost_tune = tuning_run(folder, codes, levels, vdd)

    table = code_rows(f_mid, codes, f_tune, levels, vmid)
    at_mid = mid_level(levels, vmid)
    nearest = int(np.argmin(np.abs(table[:, at_mid] - F_TARGET)))
    repeat = float(np.max(np.abs(f_tune[:, at_mid] / f_mid[codes] - 1)))
    return {"levels": levels, "table": table, "f_mid": f_mid, "i_mid": i_mid, "codes": codes,
            "f_tune": f_tune, "nearest": nearest, "repeat_error": repeat, "ring_start": first_edge - 1e-9,
            "trim_duty": duty[:len(TRIM_CODES)], "trim_delay": delay[len(TRIM_CODES):],
            "trim_duty_delay": delay[:len(TRIM_CODES)], "intervals": intervals,
            "cost": {"bands": cost_mid, "tuning": cost_tune}}


def band_curve(folder, vdd, code):
    """The tuning curve of one code alone, for the loop bench's step, which reads no other code and
    no trim: their rows and the trim response stay NaN, not measured, and the model refuses to read
    them. The run is the model bench's tuning run up to the end of this code's levels. The ring's
    start comes from the same run, at the code's lowest level."""
    levels = tuning_points(vdd)
    curve, _, first, cost = tuning_run(folder, [code], levels, vdd, trims=False)
    table = np.full((CODES, len(levels)), np.nan)
    table[code] = curve[0]
    unmeasured = np.full(len(TRIM_CODES), np.nan)
    return {"levels": levels, "table": table, "codes": [code], "f_tune": curve, "nearest": code,
            "ring_start": first - 1e-9, "trim_duty": unmeasured, "trim_delay": unmeasured,
            "trim_duty_delay": unmeasured, "intervals": [math.nan] * 4, "cost": {"tuning": cost}}


# held band over temperature

DRIFT_READ = 40e-9
DRIFT_PERIODS = 12
# each point reads two runs of DRIFT_PERIODS periods, which must agree within DRIFT_SETTLED
DRIFT_SETTLED = 1e-3
DRIFT_POINT = re.compile(rf"^drift point (\d+) at ({spice.NUMBER}) C$", re.M)


def drift_temperatures(temp):
    """Both ends of the junction range and the corner's temperature between them, or the range's
    middle where the corner sits at an end."""
    low, high = TEMP_RANGE
    if not low <= temp <= high:
        raise MeasureFailure(f"the corner's {temp:g} C is outside the junction range")
    middle = temp if low < temp < high else (low + high) / 2
    return [low, middle, high]


def drift_stimulus(code, vdd, temps, f_guess, netlist_text):
    # the slowest point may run a quarter below the band's frequency at the corner
    stop = DRIFT_READ + (2 * DRIFT_PERIODS + 2) / (0.75 * f_guess)
    lines = [f"* held band {code} at vmid", *kit.osc_lines(netlist_text, "xosc")]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    lines += [f".csparam temp_{k}={t:g}" for k, t in enumerate(temps)]
    lines += [f".csparam step={RING_STEP:.3e}", f".csparam stop={stop:.6e}", f".csparam read={DRIFT_READ:.3e}",
              f".csparam middle={1 + DRIFT_PERIODS}", f".csparam last={1 + 2 * DRIFT_PERIODS}",
              f".csparam half={vdd / 2:.6g}"]
    return "\n".join(lines) + "\n"


def drift_points(text, temps):
    """Frequency of each point from its two read windows, and the windows' relative disagreement."""
    marks = list(DRIFT_POINT.finditer(text))
    if [int(m.group(1)) for m in marks] != list(range(len(temps))):
        raise MeasureFailure(f"the drift deck reported points {[m.group(1) for m in marks]}, {len(temps)} expected")
    freqs, halves = [], []
    for k, mark in enumerate(marks):
        if abs(float(mark.group(2)) - temps[k]) > 1e-6:
            raise MeasureFailure(f"drift point {k} ran at {mark.group(2)} C, {temps[k]:g} C asked")
        end = marks[k + 1].start() if k + 1 < len(marks) else len(text)
        try:
            found = spice.measures(text[mark.end():end], ["first_half", "second_half"])
        except spice.SimulationError as error:
            raise MeasureFailure(f"drift point {k} at {temps[k]:g} C: {error}") from None
        first, second = found["first_half"], found["second_half"]
        if not (first > 0 and second > 0):
            raise MeasureFailure(f"drift point {k} at {temps[k]:g} C: read windows of {first:.4g} and {second:.4g} s")
        halves.append(second / first - 1)
        freqs.append(2 * DRIFT_PERIODS / (first + second))
    return freqs, halves


def drift_term(temps, freqs, halves, temp):
    """Drift from temp as a slope (1/C) and a curvature (1/C^2): the parabola through the three
    points, which span the junction range, so the term interpolates wherever it is used."""
    temps, freqs = np.asarray(temps, dtype=float), np.asarray(freqs, dtype=float)
    if temps.shape != (3,) or freqs.shape != (3,) or len(halves) != 3:
        raise MeasureFailure("the drift term needs three points")
    if np.any(np.diff(temps) <= 0) or (temps[0], temps[-1]) != TEMP_RANGE:
        raise MeasureFailure(f"drift points at {list(temps)} C do not rise from {TEMP_RANGE[0]:g} "
                             f"to {TEMP_RANGE[1]:g} C")
    if not np.all(np.isfinite(freqs) & (freqs > 0)) or temp not in list(temps):
        raise MeasureFailure("drift points need positive frequencies and the corner's temperature among them")
    worst = float(np.max(np.abs(halves)))
    if not worst <= DRIFT_SETTLED:
        raise MeasureFailure(f"a drift point's two read windows differ by {1e6 * worst:.0f} ppm, "
                             f"{1e6 * DRIFT_SETTLED:.0f} allowed")

    # y = per_c x + per_c2 x^2 passes through (0, 0), so the other two points fix both terms
    f0 = freqs[list(temps).index(temp)]
    x, y = temps - temp, freqs / f0 - 1
    (x1, x2), (y1, y2) = x[x != 0], y[x != 0]
    per_c2 = (y2 / x2 - y1 / x1) / (x2 - x1)
    per_c = y1 / x1 - per_c2 * x1

    # the middle point against the chord through the ends
    chord = freqs[0] + (freqs[2] - freqs[0]) * (temps[1] - temps[0]) / (temps[2] - temps[0])
    return {"per_c": float(per_c), "per_c2": float(per_c2), "bow": float(freqs[1] / chord - 1),
            "resolution": worst}


def run_drift(folder, code, vdd, temp, f_guess):
    temps = drift_temperatures(temp)
    stimulus = drift_stimulus(code, vdd, temps, f_guess, folder.netlist.read_text())
    _, log = folder.run("model_drift.spice", "drift", stimulus)
    freqs, halves = drift_points(log, temps)
    term = drift_term(temps, freqs, halves, temp)
    return {"band": code, "temp": temp, "temps": temps, "freqs": freqs, "halves": halves, **term,
            "cost": spice.cost(log)}


def drift_range(per_c, per_c2, temp):
    """Largest less smallest fractional frequency of the drift term over the junction range."""
    t = np.linspace(TEMP_RANGE[0], TEMP_RANGE[1], 166) - temp
    y = per_c * t + per_c2 * t * t
    return float(y.max() - y.min())


# impulse sensitivity

KICKS = 24
KICK_SPACING = 3                # cycles between kicks; the amplitude has settled by the next
# kicks and the start kick scale with the ring's node capacitance (164 fF on the third cut, 4.5 times
# the second cut's), so each kick moves a node by the same share of its swing
KICK_CHARGE = 4.5e-15
KICK_EDGE = 5e-12
KICK_TOP = 1e-12
# at tt the ISF's rms read 9% low at 100 steps a cycle and 2% high at 200, against 400
ISF_STEPS_PER_CYCLE = 200
ISF_LEAD_CYCLES = 6
BIAS_POINTS = 8
ISF_START = 15e-9
START_KICK = 180e-15
GOLDEN = (math.sqrt(5) - 1) / 2


def lock_point(bands):
    """The band nearest 600 MHz at vmid and the vctrl that gives 600 MHz on its tuning curve."""
    code = bands["nearest"]
    curve = bands["table"][code]
    levels = np.asarray(bands["levels"])
    if not curve.min() <= F_TARGET <= curve.max():
        raise MeasureFailure(f"band {code} does not reach 600 MHz between {levels[0]} and {levels[-1]} V")
    k = int(np.nonzero(np.diff(np.sign(curve - F_TARGET)) != 0)[0][0])
    vctrl = levels[k] + (F_TARGET - curve[k]) * (levels[k + 1] - levels[k]) / (curve[k + 1] - curve[k])
    return code, float(vctrl)


def isf_schedule(period, start):
    first = ISF_LEAD_CYCLES * period + start
    # the golden-ratio step spreads the kicks over the cycle even when the ring runs a percent or two
    # off the period assumed here, where a step of 1/KICKS would bunch them
    spacing = (KICK_SPACING + GOLDEN) * period
    centres = first + KICK_EDGE + KICK_TOP / 2 + spacing * np.arange(KICKS)
    stop = first + spacing * KICKS + 3 * period
    return first, spacing, centres, stop


def isf_stimulus(code, vctrl, vdd, period, start):
    first, spacing, _, stop = isf_schedule(period, start)
    amplitude = KICK_CHARGE / (KICK_EDGE + KICK_TOP)
    step = period / ISF_STEPS_PER_CYCLE
    # en is high from the operating point, so the rails need not recover from standby, and one
    # common kick starts both copies out of their balanced point alike
    lines = ["* codes and vctrl straight from sources, so that no shared node couples the two copies",
             f"vctrl vctrl 0 {vctrl:.5f}",
             f"ven en 0 {vdd}",
             f"istart_clean 0 xclean.xosc.ri pulse(0 {START_KICK / 20e-12:.4e} 0.2n 10p 10p 10p 1)",
             f"istart_kicked 0 xkicked.xosc.ri pulse(0 {START_KICK / 20e-12:.4e} 0.2n 10p 10p 10p 1)"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    # a pulse width of 0 would read as the whole run, so the top is 1 ps
    lines += [f"* kicks of {KICK_CHARGE * 1e15:g} fC on the kicked copy's ring node under i, {KICKS} over one "
              "period's phases",
              f"ikick 0 xkicked.xosc.ri pulse(0 {amplitude:.5e} {first:.6e} {KICK_EDGE:.3e} {KICK_EDGE:.3e} {KICK_TOP:.3e} "
              f"{spacing:.6e})",
              f".tran {step:.4e} {stop:.6e} 0 {step:.4e}"]
    return "\n".join(lines) + "\n"


def isf_from_edges(clean, kicked, centres, charge):
    """Phase of each kick in the kicked copy's cycle (0 at i rising) and the phase step it caused,
    per coulomb: the lead of the kicked copy's rising edges over the clean copy's, settled just before
    the next kick, less the lead before this one."""
    clean = np.asarray(clean, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if clean.size < 4 or kicked.size < 4 or centres.size < 2:
        raise MeasureFailure("too few edges or kicks for the impulse sensitivity")
    count = min(clean.size, kicked.size)
    clean, kicked = clean[:count], kicked[:count]
    period = float(np.median(np.diff(clean)))
    if np.any(np.diff(centres) < 2 * period):
        raise MeasureFailure("kicks closer than two periods")

    # A constant drift of the lead between kicks is a frequency offset, not a kick's phase step
    # (seen at ss_hot from the first kick on), so it is taken out before the steps are read.
    lead = clean - kicked
    slopes = []
    for low, high in zip(centres[:-1], centres[1:]):
        inside = np.nonzero((clean > low + 1.2 * period) & (clean < high - 0.05 * period))[0]
        if inside.size >= 2:
            slopes.append((lead[inside[-1]] - lead[inside[0]]) / (clean[inside[-1]] - clean[inside[0]]))
    drift = float(np.median(slopes)) if slopes else 0.0
    kicked = kicked + drift * np.clip(clean - centres[0], 0.0, None)
    if np.max(np.abs(clean - kicked)) > 0.25 * period:
        worst = int(np.argmax(np.abs(clean - kicked)))
        raise MeasureFailure(f"the kicked copy lost its edge count against the clean one at {clean[worst] * 1e9:.2f} ns "
                             f"({clean.size} and {kicked.size} edges)")

    def lead_before(t):
        picks = np.nonzero(clean < t - 0.05 * period)[0][-2:]
        if picks.size < 2:
            raise MeasureFailure("no settled edges before a kick")
        return float(np.mean(clean[picks] - kicked[picks]))

    bounds = list(centres[1:]) + [clean[-1] + 0.1 * period]
    if np.any(kicked[-2:] < centres[-1] + 1.5 * period):
        raise MeasureFailure("the run ends too soon after the last kick")
    leads = [lead_before(centres[0])] + [lead_before(t) for t in bounds]
    phases, steps = [], []
    for j, t in enumerate(centres):
        before = kicked[kicked <= t]
        if before.size == 0:
            raise MeasureFailure("a kick before the first edge")
        phases.append(((t - before[-1]) / period) % 1.0)
        steps.append(2 * math.pi * (leads[j + 1] - leads[j]) / period / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(steps)[order], period, drift


def whole_cycles(edges):
    """Rising edges less any within 0.4 of a period of the one kept before it, as a kick on a slow
    edge can cross the threshold twice."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        return edges
    least = 0.4 * np.median(np.diff(edges))
    kept = [edges[0]]
    for t in edges[1:]:
        if t - kept[-1] > least:
            kept.append(t)
    return np.array(kept)


def run_isf(folder, code, vctrl, vdd, period):
    start = ISF_START
    path, log = folder.run("model_isf.spice", "isf", isf_stimulus(code, vctrl, vdd, period, start))
    time, values = spice.read_wrdata(path / "isf.txt")
    half = vdd / 2
    clean = whole_cycles(measure.crossings(time, values[:, 0], half, "rise"))
    kicked = whole_cycles(measure.crossings(time, values[:, 1], half, "rise"))
    _, _, centres, _ = isf_schedule(period, start)
    phases, sensitivity, measured, drift = isf_from_edges(clean, kicked, centres, KICK_CHARGE)

    # bias points: one clean cycle before the first kick, at evenly spaced phases; columns outp,
    # outn, inp, inn and the stage's own rails
    start = clean[(clean < centres[0] - 2 * measured)][-1]
    at = start + measured * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = np.column_stack([np.interp(at, time, values[:, k]) for k in (0, 2, 3, 4, 5, 6)])
    return {"phases": phases, "sensitivity": sensitivity, "period": measured, "bias_points": points,
            "drift_ppm": 1e6 * drift, "cost": spice.cost(log)}


# gate offsets: each device group's slow noise as the ring turns it into frequency

# group and its devices in osc_stage; the deck's copies (columns of offset.txt after the clean one)
OFFSET_GROUPS = {"mn": ("XMNA", "XMNB"), "mp": ("XMPA", "XMPB"), "ln": ("XLNA", "XLNB"),
                 "lp": ("XLPA", "XLPB"), "sp": ("XSP",), "sn": ("XSN",)}
OFFSET_RUNS = ["mn", "ln", "sp", "sn"]
# instance names in benches/model_offset.spice: the clean copy, then one a run
OFFSET_COPIES = ["xclean"] + [f"x{group}" for group in OFFSET_RUNS]
# The pfets' flicker at the gate is about a fiftieth of the nfets', so the inverter and latch pfets
# take their nfet partner's response instead of a copy of the ring each (at tt, band 7, the copies
# gave 0.90 and 0.44 /V against 0.69 and 0.53 /V, and the pfets' share of the ring's flicker 1.5%).
OFFSET_PARTNER = {"mp": "mn", "lp": "ln"}
# At ff_cold every copy's shift against the clean one wanders by about 400 ppm over the reading, so
# the inverter and latch devices take 20 mV, which moves the ring by about 1.5%; the starve devices
# move it by 4% with 5 mV.
# The latch nfets take -20 mV: with +20 mV the stronger latch held its copy in a dc state from the
# start at ss_hot on the cells with the phase restorers (code 18, 0.78 V), and the slope is the same
# either way.
OFFSET = {"mn": 20e-3, "ln": -20e-3, "sp": 5e-3, "sn": 5e-3}
# The copies start from their operating point with a kick; at ff_cold the frequency shift still
# moved by 20% between 15 and 40 ns, so the reading starts at 30 ns.
OFFSET_READ = 30e-9
OFFSET_STOP = 60e-9
OFFSET_STEPS_PER_CYCLE = 100
# the two halves of the read window must agree within this part of the shift, or 20 ppm
OFFSET_SETTLED = 0.1
OFFSET_FLOOR = 20e-6


def offset_cells(netlist_text):
    """osc_stage and osc copied as osc_stage_offset and osc_offset, a source in series with the gate
    of every device of OFFSET_GROUPS, set by the group's parameter."""
    stage = re.search(r"^\.subckt\s+osc_stage\s(.*?)$(.*?)^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    osc = re.search(r"^\.subckt\s+osc\s(.*?)$(.*?)^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    if not stage or not osc:
        raise MeasureFailure("no osc_stage or osc subcircuit in the netlist")
    params = " ".join(f"d{group}=0" for group in OFFSET_GROUPS)
    body = stage.group(2)
    for group, devices in OFFSET_GROUPS.items():
        for device in devices:
            line = re.search(rf"^{device}\s+(\S+)\s+(\S+)\s+(.*)$", body, re.M)
            if not line:
                raise MeasureFailure(f"no device {device} in osc_stage")
            gate = f"gate_{device.lower()}"
            body = body.replace(line.group(0), f"{device} {line.group(1)} {gate} {line.group(3)}\n"
                                f"voff_{device.lower()} {gate} {line.group(2)} {{d{group}}}")
    text = f".subckt osc_stage_offset {stage.group(1).strip()} params: {params}{body}.ends osc_stage_offset\n"
    passed = " ".join(f"d{group}={{d{group}}}" for group in OFFSET_GROUPS)
    ring, count = re.subn(r"^(XST\d\s.*\s)osc_stage[ \t]*$", rf"\1osc_stage_offset {passed}", osc.group(2),
                          flags=re.M | re.I)
    if count != 4:
        raise MeasureFailure(f"osc places {count} ring stages, 4 expected")
    return text + f".subckt osc_offset {osc.group(1).strip()} params: {params}{ring}.ends osc_offset\n"


def offset_stimulus(code, vctrl, vdd, period, netlist_text):
    step = period / OFFSET_STEPS_PER_CYCLE
    lines = [offset_cells(netlist_text), ".param " + " ".join(f"offset_{g}={OFFSET[g]}" for g in OFFSET_RUNS),
             f"vctrl vctrl 0 {vctrl:.5f}", f"ven en 0 {vdd}"]
    lines += [f"vband{bit} band{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    # the start kick goes on the ring node ri; i itself is a restorer's output, driven from rib
    lines += [f"istart{k} 0 {copy}.xosc.ri pulse(0 {START_KICK / 20e-12:.4e} 0.2n 10p 10p 10p 1)"
              for k, copy in enumerate(OFFSET_COPIES)]
    lines.append(f".tran {step:.4e} {OFFSET_STOP:.4e} 0 {step:.4e}")
    return "\n".join(lines) + "\n"


def offset_shift(clean, shifted, start, stop):
    """Fractional frequency change of a copy against the clean one over the read window, and the
    same over each half of it."""
    def freq(edges, low, high):
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < 4:
            raise MeasureFailure(f"{inside.size} rising edges between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
        return (inside.size - 1) / (inside[-1] - inside[0])
    middle = (start + stop) / 2
    return [freq(shifted, a, b) / freq(clean, a, b) - 1 for a, b in ((start, stop), (start, middle), (middle, stop))]


def run_offsets(folder, code, vctrl, vdd, period):
    """d ln f / d V for an offset on every gate of each group, all four stages at once."""
    stimulus = offset_stimulus(code, vctrl, vdd, period, folder.netlist.read_text())
    path, log = folder.run("model_offset.spice", "offset", stimulus)
    time, values = spice.read_wrdata(path / "offset.txt")
    edges = [measure.crossings(time, values[:, k], vdd / 2, "rise") for k in range(values.shape[1])]
    slopes = {}
    for k, group in enumerate(OFFSET_RUNS, start=1):
        whole, first, second = offset_shift(edges[0], edges[k], OFFSET_READ, OFFSET_STOP)
        if abs(first - second) > max(OFFSET_SETTLED * abs(whole), OFFSET_FLOOR):
            raise MeasureFailure(f"offset on {group}: the frequency shift moved from {1e6 * first:.0f} to "
                                 f"{1e6 * second:.0f} ppm between the halves of the read window")
        slopes[group] = whole / OFFSET[group]
    slopes.update({group: slopes[partner] for group, partner in OFFSET_PARTNER.items()})
    clean = edges[0][edges[0] >= OFFSET_READ]
    return {"dlnf_dv": slopes, "f_clean": (clean.size - 1) / (clean[-1] - clean[0]), "cost": spice.cost(log)}


# operating points, vctrl impedance and noise at the lock point

def stage_core(netlist_text):
    """osc_stage without its starve devices, its rails vp and vn made ports."""
    stage = re.search(r"^\.subckt\s+osc_stage\s+vdd\s+vss\s+vbp\s+vbn\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.M | re.S | re.I)
    if not stage:
        raise MeasureFailure("no osc_stage subcircuit with ports vdd vss vbp vbn in the netlist")
    body = [line for line in stage.group(2).splitlines() if not re.match(r"\s*XS[PN]\s", line, re.I)]
    if any(re.search(r"\bvb[pn]\b", line, re.I) for line in body if not line.startswith("*")):
        raise MeasureFailure("osc_stage uses vbp or vbn beyond its starve devices")
    return (f".subckt model_stage_core vdd vss vp vn {stage.group(1).strip()}\n"
            + "\n".join(body).strip("\n") + "\n.ends model_stage_core\n")


def static_stimulus(code, vctrl, isf, netlist_text, noise=True):
    lines = [f".param vctrl={vctrl:.5f}", f".csparam noise_runs={int(noise)}"]
    lines.append(".param " + " ".join(f"b{bit}={(code >> bit) & 1}" for bit in range(5)))
    for k, (outp, outn, inp, inn, vp, vn) in enumerate(isf["bias_points"]):
        lines.append(f".param inp{k}={inp:.5f} inn{k}={inn:.5f} outp{k}={outp:.5f} outn{k}={outn:.5f} "
                     f"vp{k}={vp:.5f} vn{k}={vn:.5f}")
    return "\n".join(lines) + "\n" + stage_core(netlist_text)


def read_columns(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureFailure(f"{path}: expected rows of {columns} finite values")
    return data


def vctrl_network(freq, z):
    """R, C1 and C2 of R in series with C1, C2 across both, fitted to the impedance seen on vctrl."""
    omega = 2 * np.pi * np.asarray(freq)
    y = 1 / np.asarray(z)
    c_total = float(np.imag(y[0]) / omega[0])

    def admittance(p):
        r, c2 = p[0] * 1e4, p[1] * 1e-13
        c1 = c_total - c2
        return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * c1))

    def residual(p):
        error = (admittance(p) - y) / np.abs(y)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [3.0, 2.0], bounds=([0.1, 0.01], [100.0, 100.0]))
    r, c2 = fit.x[0] * 1e4, fit.x[1] * 1e-13
    worst = float(np.max(np.abs(admittance(fit.x) - y) / np.abs(y)))
    return r, c_total - c2, c2, worst


def stage_shares(text, point, spot=1e6):
    """White density (A^2/Hz) and flicker at 1 Hz (A^2) of each device of one stage point, from a
    one-point noise analysis at spot."""
    from benches.bias_noise import shares
    table, _ = shares(text)
    prefix = f"point{point}."
    found = {name[len(prefix):]: (entry["total"] - entry["flicker"], entry["flicker"] * spot)
             for name, entry in table.items() if name.startswith(prefix)}
    if not found:
        raise MeasureFailure(f"no noise sources of stage point {point}")
    return found


# the stage point's outp devices whose gm the static deck prints, by offset group
POINT_DEVICES = {"mn": "XMNA", "mp": "XMPA", "ln": "XLNA", "lp": "XLPA"}


def stage_gm(text):
    """gm of each outp device at each stage point, {group: array over the points}."""
    found = re.findall(rf"^@m\.xpoint(\d)\.xst\.(x\w+)\.\S+\[gm\]\s*=\s*({spice.NUMBER})", text, re.M | re.I)
    table = {(int(k), device.upper()): float(value) for k, device, value in found}
    result = {}
    for group, device in POINT_DEVICES.items():
        values = [table.get((k, device)) for k in range(BIAS_POINTS)]
        if any(v is None or not v >= 0 for v in values):
            raise MeasureFailure(f"no gm of {device} at every stage point")
        result[group] = np.array(values)
    return result


def run_static(folder, code, vctrl, isf, noise=True):
    """Pump currents, the vctrl network and the detector's swings; with noise, the pump's, the
    comparator's and the stage points' noise too, for the jitter estimate."""
    stimulus = static_stimulus(code, vctrl, isf, folder.netlist.read_text(), noise)
    path, log = folder.run("model_static.spice", "static", stimulus)
    text = (path / "model_static_op.txt").read_text()
    numbers = {}
    for name in ("i(vpump_up)", "i(vpump_dn)", "v(xqed.a_i)", "v(xqed.a_ib)", "v(xqed.a_iq)", "v(xqed.a_iqb)"):
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({spice.NUMBER})", text, re.I | re.M)
        if len(found) != 1:
            raise MeasureFailure(f"no {name} in the operating point")
        numbers[name] = float(found[0])
    up, dn = -numbers["i(vpump_up)"], numbers["i(vpump_dn)"]
    if up <= 0 or dn <= 0:
        raise MeasureFailure(f"pump currents {up:.3e} and {dn:.3e} A flow the wrong way")

    z = read_columns(path / "model_static_z.txt", 3)
    r, c1, c2, worst = vctrl_network(z[:, 0], z[:, 1] + 1j * z[:, 2])

    # the averages' swing for a phase and for an XOR: duty in V per %, spacing in V per s of the
    # model's half-period measure
    duty_swing = numbers["v(xqed.a_i)"] - numbers["v(xqed.a_ib)"]
    xor_swing = numbers["v(xqed.a_iqb)"] - numbers["v(xqed.a_iq)"]
    if duty_swing <= 0 or xor_swing <= 0:
        raise MeasureFailure(f"detector swings {duty_swing:.3f} and {xor_swing:.3f} V")
    gain = [duty_swing / 100, xor_swing * 2 * F_TARGET]
    found = {"icp": (up + dn) / 2, "updn_mismatch": (up - dn) / ((up + dn) / 2), "detector_gain": gain,
             "r": r, "c1": c1, "c2": c2, "network_error": worst, "cost": spice.cost(log)}
    if not noise:
        return found

    # the pump's spectrum comes as a density per root hertz, squared here
    pump = read_columns(path / "model_static_pump.txt", 2)
    block = (path / "model_static_stages.txt").read_text()
    found.update({"pump_freq": pump[:, 0], "pump_noise": pump[:, 1] ** 2,
                  "stage_noise": [stage_shares(block, k) for k in range(BIAS_POINTS)],
                  "stage_gm": stage_gm((path / "model_static_gm.txt").read_text()),
                  "cmp": read_columns(path / "model_static_cmp.txt", 3)})
    return found


# pfd overlap, divider latency, detector gain, comparator offset, bias start-up

TIMING_REF = [5e-9 + k / F_REF for k in range(4)]
DIV_RELEASE = TIMING_REF[1]
TIMING_STOP = 60e-9
CLOCK_EDGE = 40e-12
CMP_PERIOD = 4e-9
CMP_DECISIONS = 12
CMP_SPAN = 3e-3
BIAS_RAMP = 1e-6
BIAS_SETTLED = 0.98


def clock_points(rises, width, vdd, edge=CLOCK_EDGE):
    points = [(0.0, 0.0)]
    for t in rises:
        points += [(t, 0.0), (t + edge, vdd), (t + width, vdd), (t + width + edge, 0.0)]
    return points


def source(name, node, points):
    body = "\n+ ".join(" ".join(f"{t:.6e} {v:.5g}" for t, v in points[k:k + 4]) for k in range(0, len(points), 4))
    return f"v{name} {node}_source 0 pwl(\n+ {body} )\nr{name} {node}_source {node} {SOURCE_OHMS}\n"


def timing_stimulus(vdd, netlist, start=True):
    period = 1 / F_TARGET
    half_ref = 0.5 / F_REF
    text = f".param ramp={BIAS_RAMP:.3e}\n.csparam start_run={int(start)}\n"
    for name in ("pref", "pdiv", "dref"):
        text += source(name, name, clock_points(TIMING_REF, half_ref, vdd, EDGE))
    clocks = 2e-9 + period * np.arange(int((TIMING_STOP - 3e-9) / period))
    text += source("dclk", "dclk", clock_points(clocks, period / 2, vdd))
    text += source("drst", "drst", [(0.0, 0.0), (DIV_RELEASE - 3e-9, 0.0), (DIV_RELEASE - 3e-9 + EDGE, vdd)])

    decisions = 2e-9 + CMP_PERIOD * np.arange(CMP_DECISIONS)
    text += source("cclk", "cclk", clock_points(decisions, CMP_PERIOD / 2, vdd, EDGE))
    ramp = [(0.0, vdd / 2 - CMP_SPAN / 2), (decisions[-1] + CMP_PERIOD, vdd / 2 + CMP_SPAN / 2)]
    text += source("cinp", "cinp", ramp)
    text += f"vcinn cinn 0 {vdd / 2}\n"
    text += kit.bench_cells(text + (DECKS / "model_timing.spice").read_text(), netlist)
    return text, decisions


def run_timing(folder, vdd, start=True):
    """pfd overlap, divider latency and comparator offset; with start, the bias start-up too."""
    stimulus, decisions = timing_stimulus(vdd, folder.netlist, start)
    path, log = folder.run("model_timing.spice", "timing", stimulus)
    half = vdd / 2
    time, fast = spice.read_wrdata(path / "timing_fast.txt")

    # pfd: both pulses' width at zero phase error, from the third ref edge
    widths = []
    for k in (2, 3):
        rises = measure.crossings(time, fast[:, k], half, "rise")
        falls = measure.crossings(time, fast[:, k], half, "fall")
        rise = rises[rises > TIMING_REF[2] - 1e-9][0]
        widths.append(falls[falls > rise][0] - rise)
    ref_buf = fast[:, 4]
    at = np.searchsorted(time, measure.crossings(time, ref_buf, half, "rise")[-1])
    slope = float((ref_buf[at] - ref_buf[at - 1]) / (time[at] - time[at - 1]))

    # divider: first div edge after the releasing ref edge, less eight clock periods
    clocks = measure.crossings(time, fast[:, 5], half, "rise")
    refs = measure.crossings(time, fast[:, 6], half, "rise")
    release = refs[refs > DIV_RELEASE - 1e-9][0]
    divs = measure.crossings(time, fast[:, 7], half, "rise")
    after = divs[divs > release]
    if after.size < 2:
        raise MeasureFailure("the divider gave fewer than two edges after its release")
    clock_period = float(np.median(np.diff(clocks)))
    div_delay = float(after[0] - release - N_DIV * clock_period)
    if abs(after[1] - after[0] - N_DIV * clock_period) > 0.02 * clock_period:
        raise MeasureFailure("the divider's second period is not eight clock periods")

    # comparator: the decision held just before each next clock edge, against the ramp
    levels = np.interp(decisions + CMP_PERIOD - EDGE, time, fast[:, 9]) > half
    diff = np.interp(decisions + EDGE, time, fast[:, 10] - fast[:, 11])
    flips = np.nonzero(levels[1:] != levels[:-1])[0]
    if flips.size != 1:
        raise MeasureFailure(f"the comparator's decisions flipped {flips.size} times over the ramp")
    offset = -0.5 * (diff[flips[0]] + diff[flips[0] + 1])

    bias_start = math.nan
    if start:
        time_s, wave = spice.read_wrdata(path / "timing_start.txt")
        current = np.abs(wave[:, 0])
        below = np.nonzero(current < BIAS_SETTLED * current[-1])[0]
        bias_start = float(time_s[below[-1] + 1]) if below.size else 0.0
    return {"reset_delay": float(np.mean(widths)), "ref_slope": slope, "div_delay": div_delay,
            "comparator_offset": float(offset),
            "bias_start": bias_start, "cost": spice.cost(log)}


# trim and obuf: one phase's path outside the loop

TRIM_NODES = ("itn1", "ita", "itb", "itout", "itmid", "itouto")
TRIM_START = 1e-9


def trim_stimulus(vdd, netlist):
    period = 1 / F_TARGET
    rises = TRIM_START + period * np.arange(5)
    text = source("phase", "phase_pwl", clock_points(rises, period / 2, vdd, EDGE))
    text += kit.bench_cells(text + (DECKS / "model_trim.spice").read_text(), netlist)
    return text


def trim_slopes(time, waves, vdd):
    """Slope of every node of an inverting chain at its crossing for the output's last rising and
    last falling edge; waves holds one column a node, the output last."""
    nodes = waves.shape[1]
    if nodes != len(TRIM_NODES):
        raise MeasureFailure(f"trim run wrote {nodes} node waves, not {len(TRIM_NODES)}")
    other = {"rise": "fall", "fall": "rise"}
    slopes = {"rise": [], "fall": []}
    for edge in slopes:
        t_out = measure.crossings(time, waves[:, -1], vdd / 2, edge)[-1]
        for node in range(nodes):
            kind = edge if (nodes - 1 - node) % 2 == 0 else other[edge]
            crossings = measure.crossings(time, waves[:, node], vdd / 2, kind)
            before = crossings[(crossings <= t_out) & (crossings > t_out - 0.5 / F_TARGET)]
            if before.size != 1:
                raise MeasureFailure(f"trim node {TRIM_NODES[node]}: {before.size} {kind} crossings "
                                     "in the half period before the output edge")
            at = int(np.searchsorted(time, before[0]))
            slopes[edge].append(float((waves[at, node] - waves[at - 1, node]) / (time[at] - time[at - 1])))
    return slopes


def run_trim(folder, vdd, temp_c):
    """Jitter that one trim at mid-code and its obuf add to a phase edge, kT/C on each of their
    switching nodes over its slope, for the output's rising and falling edge."""
    from seiq import jitter
    path, log = folder.run("model_trim.spice", "trim", trim_stimulus(vdd, folder.netlist))
    values = spice.measures(log, [f"{probe}_c{level}" for probe in TRIM_NODES for level in (0, 1)])
    caps = [0.5 * (values[f"{probe}_c0"] + values[f"{probe}_c1"]) for probe in TRIM_NODES]
    time, waves = spice.read_wrdata(path / "trim_wave.txt")
    slopes = trim_slopes(time, waves, vdd)
    kelvin = temp_c + 273.15
    sigma = {edge: jitter.edge_jitter(list(zip(caps, slopes[edge])), kelvin) for edge in slopes}
    return {"sigma": max(sigma.values()), "sigma_rise": sigma["rise"], "sigma_fall": sigma["fall"],
            "caps": caps, "cost": spice.cost(log)}


# fit

# Not measured here: the lock detector's window from its own sweep (the mean of the two leads in
# make lockdet-sweep's records, with the kit cells extracted), and vlow and vhigh as the pump's
# 11:14:11 divider of vdd.
LOCKDET_WINDOW = {"tt": 255e-12, "ss_hot": 275e-12, "ff_cold": 260e-12}
VLOW_SHARE, VHIGH_SHARE = PUMP_WINDOW


def code_table(codes, values):
    """Values at the measured codes, straight between them, for all 32 codes."""
    return [float(v) for v in np.interp(np.arange(CODES), codes, values)]


def comparator_sigma(cmp):
    """Input-referred rms noise of the preamplifier, from its output and input noise spectra."""
    freq, out, inp = cmp[:, 0], cmp[:, 1], cmp[:, 2]
    gain = out[0] / inp[0]
    if not gain > 1:
        raise MeasureFailure(f"preamplifier gain {gain:.3g} at {freq[0]:.3g} Hz")
    variance = np.trapezoid(out ** 2, freq)
    return float(math.sqrt(variance) / gain)


def make_fit(corner, vdd, bands, static, timing, drift=None):
    """The loop model's parameters from the block runs. The loop bench's runs leave the codes other
    than its preset band, the trims, the comparator's noise and the bias start-up NaN, which the
    step never reads."""
    sigma = comparator_sigma(static["cmp"]) if "cmp" in static else math.nan
    trim_codes = np.array(TRIM_CODES, dtype=float)
    duty = code_table(trim_codes, bands["trim_duty"])
    delay = np.interp(np.arange(CODES), trim_codes, bands["trim_delay"])
    delay = [float(v) for v in delay - delay[MID_CODE]]
    return Fit(corner=corner, f_ref=F_REF, n=N_DIV, vdd=vdd, vmid=vdd / 2,
               vlow=VLOW_SHARE * vdd, vhigh=VHIGH_SHARE * vdd,
               icp=static["icp"], r=static["r"], c1=static["c1"], c2=static["c2"],
               updn_mismatch=static["updn_mismatch"], reset_delay=timing["reset_delay"],
               div_delay=timing["div_delay"], lockdet_window=LOCKDET_WINDOW[corner],
               band_vctrl=[float(v) for v in bands["levels"]],
               band_freq=[[float(f) for f in row] for row in bands["table"]],
               count_divide=2, duty_code=[duty] * 4, delay_code=[delay] * 3,
               interval_uncal=bands["intervals"], detector_gain=static["detector_gain"],
               comparator_offset=timing["comparator_offset"], comparator_sigma=sigma,
               bias_start=timing["bias_start"], ring_start=bands["ring_start"],
               source=f"model bench at {corner} (schematic)", **drift_fields(drift))


def drift_fields(drift):
    if drift is None:
        return {}
    return {"drift_band": drift["band"], "drift_temp": drift["temp"], "drift_temps": drift["temps"],
            "drift_freq": [float(f) for f in drift["freqs"]], "drift_per_c": drift["per_c"],
            "drift_per_c2": drift["per_c2"]}


# jitter

Q_NOMINAL = 1e-15               # cancels between the ISF and the phase noise formula
RING_NODES = 8
RING_STAGES = 4
RING_INSTANCES = 8              # devices of an offset group in the ring, A and B of every stage
ISF_GRID = 48
# Reference path: kT/C on each switching node over the edge rate at the pfd's input buffer, for six
# gate edges (ref buffer and flip-flop, the divider's last stage, div buffer and flip-flop).
REF_NODE_F = 5e-15
REF_EDGES = 6
LOOP_LINES = ("jitter_ring_ps", "jitter_bias_ps", "jitter_cp_ps", "jitter_r_ps", "jitter_ref_ps")


def periodic(phases, values, grid):
    phases = np.asarray(phases, dtype=float)
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    y = np.tile(np.asarray(values, dtype=float)[order], 3)
    return np.interp(grid, x, y)


def gate_flicker(static, group):
    """Flicker of one device of the group referred to its gate, at 1 Hz (V^2/Hz): its drain flicker
    over gm^2, both summed over the stage points, so the points where it barely conducts count little."""
    key = "st." + POINT_DEVICES[group].lower()[1:]
    if not any(key in point for point in static["stage_noise"]):
        raise MeasureFailure(f"no noise of {POINT_DEVICES[group]} at any stage point")
    flicker = sum(point.get(key, (0.0, 0.0))[1] for point in static["stage_noise"])
    gm2 = float(np.sum(np.square(static["stage_gm"][group])))
    if not gm2 > 0:
        raise MeasureFailure(f"{POINT_DEVICES[group]} conducts at none of the stage points")
    return flicker / gm2


def ring_noise(isf, static, offsets, f_carrier):
    """Free-running L(f) of the ring, white and flicker apart, and what lies behind them.

    White noise goes through the ISF's rms, taken as the node's total over the cycle. Flicker is a slow
    offset on each device's gate, so it moves the frequency as the ring's own response to an offset on
    that group's gates says. The stage points can't give that response, because their rails are held
    by sources, where the ring's rails are fed by saturated starve devices: there a slow change of an
    inverter device's current mostly moves its rail and hardly the stage current."""
    from seiq import jitter
    grid = np.arange(ISF_GRID) / ISF_GRID
    gamma = jitter.isf_from_kicks(periodic(isf["phases"], isf["sensitivity"], grid), 1.0, Q_NOMINAL)
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    devices = sorted(set().union(*static["stage_noise"]))
    white = sum(periodic(points, [p.get(d, (0.0, 0.0))[0] for p in static["stage_noise"]], grid) for d in devices)
    rms_w, _, white_peak = jitter.weighted_isf(gamma, white)

    # every group has RING_INSTANCES independent devices, and the offset moved all of them
    flicker = {group: gate_flicker(static, group) for group in POINT_DEVICES}
    flicker_y = sum(offsets[group] ** 2 * flicker[group] for group in POINT_DEVICES) / RING_INSTANCES

    def l_white(f):
        return RING_NODES * jitter.ring_phase_noise(f, [rms_w], [0.0], [white_peak], [0.0], [Q_NOMINAL])

    def l_flicker(f):
        return jitter.frequency_noise_l(f, flicker_y / np.asarray(f, dtype=float), f_carrier)

    info = {"isf_rms_w": rms_w, "node_white_a2hz": white_peak, "isf_drift_ppm": isf["drift_ppm"]}
    info.update({f"gate_flicker_{group}_v2": value for group, value in flicker.items()})
    return l_white, l_flicker, info


def bias_noise_y(bias, offsets):
    """Fractional frequency noise of the ring from its bias (1/Hz), the p side, the n side and all.

    The shared vbp and vbn move every stage alike and against each other, so they add with their
    cross spectrum. Each stage's own starve devices are independent, a quarter of the ring each."""
    gates = bias["gates"]
    slope_p, slope_n = offsets["sp"], offsets["sn"]
    p = slope_p ** 2 * (gates["vbp"] + gates["own_p"] / RING_STAGES)
    n = slope_n ** 2 * (gates["vbn"] + gates["own_n"] / RING_STAGES)
    return gates["freq"], {"p": p, "n": n, "all": p + n + 2 * slope_p * slope_n * gates["cross"]}


def jitter_parts(fit, band, vctrl, isf, offsets, static, timing, bias, trim, temp_c):
    from seiq import jitter
    loop = fit.loop(band, vctrl)
    f_carrier = N_DIV * F_REF
    slopes = offsets["dlnf_dv"]
    l_white, l_flicker, ring_info = ring_noise(isf, static, slopes, f_carrier)

    def l_ring(f):
        return l_white(f) + l_flicker(f)

    freq, bias_y = bias_noise_y(bias, slopes)
    l_bias = {side: jitter.spectrum(freq, jitter.frequency_noise_l(freq, y, f_carrier)) for side, y in bias_y.items()}

    pump = jitter.spectrum(static["pump_freq"], static["pump_noise"])
    sigma_ref = math.sqrt(REF_EDGES * jitter.BOLTZMANN * (temp_c + 273.15) / REF_NODE_F) / timing["ref_slope"]
    l_ref = jitter.white_l((2 * math.pi * F_REF * sigma_ref) ** 2 / F_REF)

    parts = jitter.jitter_estimate(loop, l_ring, l_bias["all"], pump, l_ref, temp_c + 273.15,
                                   pump_on_fraction=timing["reset_delay"] * F_REF)
    parts = {**{name: value for name, value in parts.items() if name != "jitter_ps"},
             "jitter_ring_white_ps": jitter.free_running_jitter_ps(loop, l_white),
             "jitter_ring_flicker_ps": jitter.free_running_jitter_ps(loop, l_flicker),
             "jitter_bias_p_ps": jitter.free_running_jitter_ps(loop, l_bias["p"]),
             "jitter_bias_n_ps": jitter.free_running_jitter_ps(loop, l_bias["n"])}
    # the trim and obuf sit outside the loop, so their edge jitter passes unshaped
    f = jitter.grid()
    parts["jitter_trim_ps"] = 1e12 * jitter.rms_jitter(f, jitter.edge_jitter_l(trim["sigma"], f_carrier)(f), f_carrier)
    loop_parts = [value for name, value in parts.items() if name in LOOP_LINES]
    parts["jitter_ps"] = math.sqrt(sum(value ** 2 for value in loop_parts) + parts["jitter_trim_ps"] ** 2)
    spot = np.array([1e6])
    info = {**ring_info, **{f"dlnf_dv_{group}": value for group, value in slopes.items()},
            "dlnf_dlnip": -slopes["sp"] * bias["p"]["current"] / bias["gates"]["gm_p"],
            "dlnf_dlnin": slopes["sn"] * bias["n"]["current"] / bias["gates"]["gm_n"],
            "f_offset_run_mhz": offsets["f_clean"] / 1e6,
            "sigma_ref_ps": sigma_ref * 1e12, "sigma_trim_edge_fs": trim["sigma"] * 1e15,
            "trim_node_c_ff_min": min(trim["caps"]) * 1e15, "trim_node_c_ff_max": max(trim["caps"]) * 1e15,
            "ring_free_dbc_1mhz": 10 * math.log10(float(l_ring(spot)[0])),
            "bias_free_dbc_1mhz": 10 * math.log10(float(l_bias["all"](spot)[0])),
            "bias_sii_1mhz": float(np.exp(np.interp(math.log(1e6), np.log(bias["freq"]),
                                                    np.log(bias["p"]["spectrum"]))))}
    return parts, info, loop


# the bench

def supply(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(kit.corner(corner)["vdd"])


def temperature(corner):
    env = os.environ.get("SIGNOFF_TEMP")
    return float(env) if env else float(kit.corner(corner)["temp"])


def block_runs(corner, workdir, jitter_runs=True, band=None, label=MODEL_BENCH):
    """Every block run the model needs at the corner, each deck in its own folder, the decks that
    need nothing from each other side by side. With band, that band's tuning curve alone is run, and
    the lock point is taken on it instead of the band nearest 600 MHz. Without the jitter runs the
    held band's temperature runs, the trim run, the static run's noise runs and the bias start-up
    are left out too, none of which the loop's step reads."""
    from benches import bias_noise
    header, netlist = kit.bench_inputs(corner, workdir=workdir / "inputs")
    vdd = supply(corner)
    folder = RunFolder(workdir, header, netlist)
    tuning = (lambda: band_table(folder, vdd)) if band is None else (lambda: band_curve(folder, vdd, band))
    first = {"timing run": lambda: run_timing(folder, vdd, start=jitter_runs), "band and tuning runs": tuning}
    if jitter_runs:
        first["trim and obuf run"] = lambda: run_trim(folder, vdd, temperature(corner))
    done = progress.concurrent(label, first)
    timing, bands, trim = done["timing run"], done["band and tuning runs"], done.get("trim and obuf run")
    code, vctrl = lock_point(bands)
    isf = bias = offsets = drift = None
    if jitter_runs:
        done = progress.concurrent(label, {
            "held band at three temperatures": lambda: run_drift(folder, code, vdd, temperature(corner),
                                                                 bands["f_mid"][code]),
            "bias noise run": lambda: bias_noise.run(corner, code, vctrl, workdir / "bias_noise"),
            "impulse sensitivity run": lambda: run_isf(folder, code, vctrl, vdd, 1 / F_TARGET),
            "gate offset run": lambda: run_offsets(folder, code, vctrl, vdd, 1 / F_TARGET)})
        drift, bias = done["held band at three temperatures"], done["bias noise run"]
        isf, offsets = done["impulse sensitivity run"], done["gate offset run"]
    # the static deck takes its stage bias points from the impulse sensitivity run
    with progress.stage(label, "static run"):
        static = run_static(folder, code, vctrl, isf or dummy_points(vdd), noise=jitter_runs)
    return {"vdd": vdd, "band": code, "vctrl": vctrl, "bands": bands, "isf": isf, "offsets": offsets,
            "static": static, "timing": timing, "bias": bias, "drift": drift, "trim": trim}


def dummy_points(vdd):
    """Stage bias points for the static deck when the jitter runs are left out: every node at vmid."""
    points = np.full((BIAS_POINTS, 6), vdd / 2)
    points[:, 4], points[:, 5] = vdd, 0.0
    return {"bias_points": points}


def block_cpu(runs):
    """CPU minutes of each block run, as ngspice reports its analyses."""
    costs = {name: cost["cpu_min"] for name, cost in runs["bands"]["cost"].items()}
    costs.update({"static": runs["static"]["cost"]["cpu_min"], "timing": runs["timing"]["cost"]["cpu_min"]})
    if runs["isf"]:
        costs.update({"isf": runs["isf"]["cost"]["cpu_min"], "offset": runs["offsets"]["cost"]["cpu_min"],
                      "bias_noise": runs["bias"]["cpu_s"] / 60, "trim": runs["trim"]["cost"]["cpu_min"]})
    if runs.get("drift"):
        costs["drift"] = runs["drift"]["cost"]["cpu_min"]
    return costs


def cpu_minutes(runs):
    return sum(block_cpu(runs).values())


def model_figures(corner, runs, fit):
    band, vctrl = runs["band"], runs["vctrl"]
    loop = fit.loop(band, vctrl)
    from seiq import jitter
    figures = {"peaking_db": loop.peaking_db(), "bandwidth_mhz": loop.bandwidth_hz() / 1e6,
               "damping": loop.damping(), "fn_mhz": loop.natural_frequency_hz() / 1e6,
               "phase_margin_deg": loop.phase_margin_deg(), "kv_mhz_per_v": loop.kv / 1e6,
               "spur_dbc": jitter.spur_dbc(F_REF, N_DIV, fit.icp, loop.kv, fit.r, fit.c1, fit.c2,
                                           fit.updn_mismatch, fit.reset_delay)}
    info = {}
    if runs["isf"]:
        parts, info, _ = jitter_parts(fit, band, vctrl, runs["isf"], runs["offsets"], runs["static"],
                                      runs["timing"], runs["bias"], runs["trim"], temperature(corner))
        figures.update(parts)
    return figures, info


def drift_figures(drift):
    """The held band's points and drift term as printed figures."""
    figures = {"drift_band": drift["band"]}
    for k, (t, f) in enumerate(zip(drift["temps"], drift["freqs"])):
        figures[f"drift_temp{k}_c"] = t
        figures[f"drift_f{k}_mhz"] = f / 1e6
    figures.update({"drift_pct_per_c": 100 * drift["per_c"], "drift_curvature_ppm_per_c2": 1e6 * drift["per_c2"],
                    "drift_bow_pct": 100 * drift["bow"], "drift_read_ppm": 1e6 * drift["resolution"],
                    "drift_whole_range_pct": 100 * drift_range(drift["per_c"], drift["per_c2"], drift["temp"])})
    return figures


def describe(corner, runs, fit):
    bands, static, timing = runs["bands"], runs["static"], runs["timing"]
    return {"band": runs["band"], "vctrl_lock_v": runs["vctrl"],
            "f_band_vmid_mhz": bands["f_mid"][runs["band"]] / 1e6,
            "band_repeat_pct": 100 * bands["repeat_error"],
            "icp_ua": fit.icp * 1e6, "updn_mismatch_pct": 100 * fit.updn_mismatch,
            "r_kohm": fit.r / 1e3, "c1_pf": fit.c1 * 1e12, "c2_pf": fit.c2 * 1e12,
            "vctrl_fit_error_pct": 100 * static["network_error"],
            "reset_overlap_ps": fit.reset_delay * 1e12, "div_delay_ps": fit.div_delay * 1e12,
            "trim_duty_lsb_pct": (bands["trim_duty"][-1] - bands["trim_duty"][0]) / 31,
            "trim_delay_lsb_ps": (bands["trim_delay"][-1] - bands["trim_delay"][0]) / 31 * 1e12,
            "detector_duty_mv_per_pct": fit.detector_gain[0] * 1e3,
            "comparator_offset_mv": fit.comparator_offset * 1e3,
            "comparator_sigma_mv": fit.comparator_sigma * 1e3,
            "bias_start_us": fit.bias_start * 1e6, "ring_start_ns": fit.ring_start * 1e9}


def cold_start_us(fit):
    from seiq import cosim
    result = cosim.run_cold_start(fit, seed=1)
    if not math.isfinite(result.time):
        raise MeasureFailure("cold start: no lock flag with the ring within 100 ppm in the time allowed")
    return result.time * 1e6


def write_record(path, command, corner, lines):
    text = [f"Written by `{command}`.",
            f"Corner {corner}. Block runs on the schematic (transistor netlists with estimated wire loads);",
            "every figure below the block runs is the loop model's, fitted to them in the same command.",
            "Jitter and spur are estimates from simulated sensitivities and device noise (ngspice has no",
            "periodic noise analysis and its devices are silent in transient).", ""]
    path.write_text("\n".join(text + lines) + "\n")


# the loop bench: the model fitted without its jitter runs, then the two runs with the step

def step_settling(fit, band, settled):
    """Settling time of the 2% step in the model and in the settling run, on one definition."""
    from seiq.model import settling_from_edges, step_run
    from benches.loop_two_run import STEP
    f_after = F_REF * (1 + STEP)
    t_run = settling_from_edges(settled["step_div_edges"], settled["step_time"], F_REF, f_after)
    model = step_run(fit, STEP, band=band)
    t_model = settling_from_edges(model["div_edges"], model["t_step"], model["f_before"], model["f_after"])
    return t_model, t_run, model


def step_cycles(fit, band):
    """Reference cycles after the step in the settling run: three times as long as the model takes
    to settle, and never fewer than the loop bench's own count.

    At ff_cold the settling run took 1.45 times the model's time, so a record of 1.5 times left the
    transistor side no room to be slower and the bench stopped instead of printing the difference."""
    from benches.loop_two_run import STEP, STEP_CYCLES
    from seiq.model import settling_from_edges, step_run
    model = step_run(fit, STEP, band=band)
    t_model = settling_from_edges(model["div_edges"], model["t_step"], model["f_before"], model["f_after"])
    return max(STEP_CYCLES, math.ceil(3 * t_model * F_REF) + 20)


def plot_data(wave, settled, model):
    """What the lock plot needs from the settling run and the model, kept in the run folder."""
    time, values, _, _ = wave
    return {"time": time, "vctrl": values[:, 2], "step_time": settled["step_time"],
            "run_edges": settled["step_div_edges"], "model_edges": model["div_edges"],
            "model_step_time": model["t_step"]}


def lock_plot(path, corner, data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from seiq.loopfit import cycle_frequency
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6))
    top.plot(1e6 * data["time"], data["vctrl"], lw=0.8)
    top.axvline(1e6 * data["step_time"], color="grey", ls=":", lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"seiq settling run at {corner}: lock, then a 2% reference step (schematic)")
    for edges, t_step, label in ((data["run_edges"], data["step_time"], "settling run"),
                                 (data["model_edges"], data["model_step_time"], "model")):
        mid, freq = cycle_frequency(edges)
        keep = mid > t_step - 0.1e-6
        bottom.plot(1e9 * (mid[keep] - t_step), (freq[keep] - F_REF) / (0.02 * F_REF), lw=0.9, label=label)
    bottom.axhline(1.01, color="grey", lw=0.5)
    bottom.axhline(0.99, color="grey", lw=0.5)
    bottom.set_xlabel("time after the step (ns)")
    bottom.set_ylabel("div frequency change / step")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def model_spur(fit, band):
    from seiq import jitter
    loop = fit.loop(band)
    return jitter.spur_dbc(F_REF, N_DIV, fit.icp, loop.kv, fit.r, fit.c1, fit.c2, fit.updn_mismatch,
                           fit.reset_delay)


def loop_main(corner, workdir, plot=None, record=False):
    from benches import loop_two_run
    from seiq.model import step_agreement_pct
    try:
        band, _ = loop_two_run.loop.preset(corner)

        def model_side():
            runs = block_runs(corner, workdir / "model", jitter_runs=False, band=band, label=LOOP_BENCH)
            fit = make_fit(corner, runs["vdd"], runs["bands"], runs["static"], runs["timing"])
            fit.check()
            return runs, fit, step_cycles(fit, band)

        # the model's block runs and the transistor fit run need nothing from each other
        done = progress.concurrent(LOOP_BENCH, {
            "model block runs, fit and the step's length in the model": model_side,
            "fit run": lambda: loop_two_run.fit_stage(corner, workdir / "two_run")})
        runs, fit, cycles = done["model block runs, fit and the step's length in the model"]
        result, problems, settled, wave = loop_two_run.closing_runs(corner, workdir / "two_run", done["fit run"],
                                                                    step_cycles=cycles)
        with progress.stage(LOOP_BENCH, "the step in the model"):
            t_model, t_run, model = step_settling(fit, band, settled)
        spur_model = model_spur(fit, band)
    except (spice.SimulationError, MeasureFailure, loop_two_run.CheckFailure, FileNotFoundError,
            ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    figures = {name: result[name] for name in ("lock_error_ps", "lock_ppm", "start_error_ps", "power_mw")}
    figures["step_agreement_pct"] = step_agreement_pct(t_model, t_run)
    extra = {"step_settle_model_ns": t_model * 1e9, "step_settle_run_ns": t_run * 1e9,
             "step_vctrl_end_v": settled["step_vctrl_end_v"], "spur_model_dbc": spur_model,
             **{k: v for k, v in result.items() if k not in figures and k != "cpu_min"},
             "two_run_spice_cpu_min": result["cpu_min"], "model_spice_cpu_min": cpu_minutes(runs),
             "cpu_min": progress.cpu_minutes()}
    text = "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())
    rest = "\n".join(f"{name} = {value:.6g}" for name, value in extra.items())
    print(text)
    print(rest)
    data = plot_data(wave, settled, model)
    np.savez_compressed(workdir / "lock_plot.npz", **data)
    if plot:
        lock_plot(plot, corner, data)
    if record:
        command = f"python3 -m benches.model --loop --corner {corner} --record"
        (RECORDS / f"loop_two_run_{corner}.txt").write_text(
            f"Written by `{command}`.\n"
            "Schematic (transistor netlists with estimated wire loads). The runs:\n"
            + "".join(f"  {name}: {about}\n" for name, about in loop_two_run.RUNS.items())
            + "  model: the loop model fitted at this corner to the model bench's timing and static decks and the\n"
            "         preset band's tuning curve (no band run, trims, jitter runs, noise runs or bias start-up)\n"
            "start_error_ps, lock_error_ps and lock_ppm come from the settling run before the step;\n"
            "step_settle_run_ns from its divider after the 2% reference step and step_settle_model_ns\n"
            "from the model's, both the time until the divider's per-period frequency stays within 1% of\n"
            "the step; power_mw and the ten_* figures from the ten cycles on transistors. ten_spur_dbc is\n"
            "vctrl's component at f_ref over the ten cycles (ten_ripple_mv) through the fit run's Kv at the\n"
            "lock point, beside spur_model_dbc, the model's estimate from the pump's mismatch and reset overlap.\n"
            + ("The ten-cycle checks failed: " + "; ".join(problems) + "\n" if problems else
               loop_two_run.TEN_PASSED)
            + "\n" + text + "\n" + rest + "\n")
    if problems:
        print("loop bench failed: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true", help="the loop bench: the fit, then the two runs with a 2%% step")
    parser.add_argument("--plot", type=Path, help="with --loop, the settling run's lock and step plot")
    parser.add_argument("--plot-from", type=Path, metavar="DIR",
                        help="with --loop and --plot, draw the plot from a finished loop run's folder instead of running")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fit-out", type=Path, help="write the fitted parameters to this TOML file")
    parser.add_argument("--record", action="store_true", help="write doc/runs/model_<corner>.txt")
    args = parser.parse_args(argv)

    if args.loop and args.plot_from:
        if not args.plot:
            parser.error("--plot-from needs --plot")
        with np.load(args.plot_from / "lock_plot.npz") as saved:
            lock_plot(args.plot, args.corner, dict(saved))
        return 0
    if args.loop:
        workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"loop_{args.corner}"))
        return loop_main(args.corner, workdir, args.plot, args.record)
    workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"model_{args.corner}"))
    try:
        runs = block_runs(args.corner, workdir)
        with progress.stage(MODEL_BENCH, "fit and the model's figures"):
            fit = make_fit(args.corner, runs["vdd"], runs["bands"], runs["static"], runs["timing"], runs["drift"])
            fit.check()
            figures, info = model_figures(args.corner, runs, fit)
        before = progress.cpu_minutes()
        with progress.stage(MODEL_BENCH, "cold start with the logic in Icarus"):
            figures["cold_start_us"] = cold_start_us(fit)
        cold_cpu = progress.cpu_minutes() - before
    except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    blocks = describe(args.corner, runs, fit)
    blocks.update(drift_figures(runs["drift"]))
    blocks.update(info)
    blocks.update({f"cpu_{name}_min": value for name, value in block_cpu(runs).items()})
    blocks["cpu_cold_start_min"] = cold_cpu
    blocks["spice_analysis_cpu_min"] = cpu_minutes(runs)
    blocks["cpu_min"] = progress.cpu_minutes()
    text = "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())
    extra = "\n".join(f"{name} = {value:.6g}" for name, value in blocks.items())
    print(text)
    print(extra)
    notes = []
    if runs["drift"]["temp"] not in runs["drift"]["temps"][1:-1]:
        notes.append(f"The corner sits at an end of {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C, so the held band's "
                     f"middle point was run at {runs['drift']['temps'][1]:g} C.")
    for note in notes:
        print(note)
    header = (f"Fitted by the model bench (benches/model.py) at {args.corner} from its block runs on the "
              "schematic;\nmake model-fit writes it here. Not measured by the bench: lockdet_window (the lock "
              "detector's sweep),\nvlow and vhigh (the pump's divider of vdd), bias_tau, bias_tau_fast and "
              "detector_tau (0, settled at once).\nThe drift_* keys come from the held band at vmid at both ends of the "
              "junction range and\nthe corner's temperature, or the range's middle where the corner sits at an end.")
    fit.dump(workdir / f"fit_{args.corner}.toml", header=header)
    if args.fit_out:
        fit.dump(args.fit_out, header=header)
    if args.record:
        command = f"python3 -m benches.model --corner {args.corner} --record"
        write_record(RECORDS / f"model_{args.corner}.txt", command, args.corner,
                     ["Model figures:", text, "", "Block runs and fit:", extra] + ([""] + notes if notes else []))
    return 0


if __name__ == "__main__":
    sys.exit(main())
