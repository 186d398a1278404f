"""Edge times, frequency, duty, I/Q spacing and phase error from simulated waveforms."""
from typing import NamedTuple

import numpy as np


class Duty(NamedTuple):
    percent: float
    cycles: np.ndarray


class Spacing(NamedTuple):
    intervals_deg: np.ndarray
    spacing_error_deg: float
    worst: int
    cycles_deg: np.ndarray


class PhaseError(NamedTuple):
    errors: np.ndarray
    lock_error: float
    worst: int
    ppm: float


def _array(values, name, least=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if values.size < least:
        raise ValueError(f"{name} has {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def _edges(values, name, least=1):
    edges = _array(values, name, least)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def _number(value, name, positive=False):
    if value is None or isinstance(value, bool) or not np.isscalar(value):
        raise ValueError(f"{name} must be a number")
    value = float(value)
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be a finite{' positive' if positive else ''} number")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive integer")
    return int(value)


def worst(values):
    """Largest magnitude and its index (the first one on a tie)."""
    values = _array(values, "values")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation."""
    time = _array(time, "time", 2)
    value = _array(value, "value", 2)
    level = _number(level, "level")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples, value {value.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time decreases")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")

    # Samples exactly on the level take no side. A crossing is a change of side between
    # two off-level samples, so touching the level and turning back is no crossing.
    side = np.sign(value - level)
    off = np.flatnonzero(side)
    before, after = off[:-1], off[1:]
    change = side[before] != side[after]
    before, after = before[change], after[change]

    # adjacent samples, or the middle of a run on the level
    t0, t1, v0, v1 = time[before], time[after], value[before], value[after]
    interpolated = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    middle = 0.5 * (time[before + 1] + time[after - 1])
    times = np.where(after == before + 1, interpolated, middle)

    rising = side[after] > 0
    if edge == "rise":
        return times[rising]
    if edge == "fall":
        return times[~rising]
    return times


def frequency(edges, count=None):
    """Whole periods over the time between the first and last counted edge.

    edges holds one edge a period (rising edges). With count, only the last count
    periods are used.
    """
    edges = _edges(edges, "edges", 2)
    if count is not None:
        count = _count(count, "count")
        if edges.size < count + 1:
            raise ValueError(f"{count} periods asked, {edges.size - 1} measured")
        edges = edges[-(count + 1):]
    return (edges.size - 1) / (edges[-1] - edges[0])


def count_edges(edges, start, stop):
    """Edges in the gate [start, stop), as a counter gated by those times would see them."""
    edges = _edges(edges, "edges")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if stop <= start:
        raise ValueError("gate stop is not after its start")
    return int(np.searchsorted(edges, stop, "left") - np.searchsorted(edges, start, "left"))


def duty(rise_edges, fall_edges):
    """High time over period in %, for every whole period between rising edges, and their mean."""
    rise = _edges(rise_edges, "rise_edges", 2)
    fall = _edges(fall_edges, "fall_edges")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1 or np.any(fall <= rise[:-1]) or np.any(fall >= rise[1:]):
        raise ValueError("rising and falling edges do not alternate")

    cycles = 100 * (fall - rise[:-1]) / np.diff(rise)
    return Duty(float(cycles.mean()), cycles)


def spacing(i_rise, q_rise, ib_rise, qb_rise, period=None):
    """Rising-edge intervals I->Q->Ib->Qb->I in degrees, averaged over the I cycles.

    Every I cycle must hold exactly one rising edge of Q, Ib and Qb, otherwise ValueError.
    An edge out of order gives a negative interval, so swapped phases show as a large
    error. Degrees are taken from each I cycle's own length, or from period when given.
    """
    i = _edges(i_rise, "i_rise", 2)
    cycles = i.size - 1
    columns = [i[:-1]]
    for name, values in (("q_rise", q_rise), ("ib_rise", ib_rise), ("qb_rise", qb_rise)):
        edges = _edges(values, name)
        edges = edges[(edges >= i[0]) & (edges < i[-1])]
        found = np.bincount(np.searchsorted(i, edges, "right") - 1, minlength=cycles)
        if np.any(found != 1):
            k = int(np.flatnonzero(found != 1)[0])
            raise ValueError(f"{name} has {found[k]} edges in I cycle {k}")
        columns.append(edges)
    columns.append(i[1:])

    lengths = np.diff(i)[:, None] if period is None else _number(period, "period", positive=True)
    cycles_deg = 360 * np.diff(np.column_stack(columns), axis=1) / lengths
    intervals = cycles_deg.mean(axis=0)
    error, index = worst(intervals - 90)
    return Spacing(intervals, error, index, cycles_deg)


def phase_error(ref_edges, div_edges, cycles=32):
    """Div edge minus its reference edge for every reference edge (div late is positive).

    Each reference edge must have exactly one div edge within half a reference period,
    otherwise ValueError, so pass only the reference edges of the stretch to judge.
    lock_error is the largest magnitude over the last cycles periods (cycles + 1 edges).
    ppm is the div frequency error against the reference over those periods, from the
    paired div edges: a phase error that grows by d over a span S gives -d/(S + d).
    """
    ref = _edges(ref_edges, "ref_edges", 2)
    div = _edges(div_edges, "div_edges")
    cycles = _count(cycles, "cycles")
    if ref.size < cycles + 1:
        raise ValueError(f"{cycles} reference cycles asked, {ref.size - 1} given")

    # pairing
    half = 0.5 * np.median(np.diff(ref))
    low = np.searchsorted(div, ref - half, "left")
    high = np.searchsorted(div, ref + half, "left")
    found = high - low
    if np.any(found != 1):
        k = int(np.flatnonzero(found != 1)[0])
        raise ValueError(f"reference edge {k} has {found[k]} div edges within half a period")
    paired = div[low]
    errors = paired - ref

    # last cycles
    tail = slice(ref.size - cycles - 1, None)
    lock_error, index = worst(errors[tail])
    ppm = ((ref[-1] - ref[tail][0]) / (paired[-1] - paired[tail][0]) - 1) * 1e6
    return PhaseError(errors, lock_error, index + tail.start, float(ppm))


class Ripple(NamedTuple):
    amplitude: float
    phase: float
    periods: int


def ripple(time, value, f_ref, start, periods):
    """Amplitude (peak) and phase of value's component at f_ref over whole periods from start.

    The straight line through the window's two ends is taken off first. A periodic wave has the
    same value at both ends, so the line removes a slow drift of the level and nothing else. Start
    the window where the wave is quiet (between the pump's pulses), because a step at either end
    would read as a drift.
    """
    time = _array(time, "time", 2)
    value = _array(value, "value", 2)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples, value {value.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    f_ref = _number(f_ref, "f_ref", positive=True)
    start = _number(start, "start")
    periods = _count(periods, "periods")
    stop = start + periods / f_ref
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"{periods} periods from {start:.4e} s run past the record "
                         f"({time[0]:.4e} to {time[-1]:.4e} s)")

    # samples inside, with the window's ends interpolated
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    if t.size < 8 * periods:
        raise ValueError(f"{t.size} samples over {periods} periods, too few to resolve f_ref")

    span = stop - start
    v = v - (v[0] + (v[-1] - v[0]) * (t - start) / span)
    angle = 2 * np.pi * f_ref * (t - start)
    a = 2 / span * np.trapezoid(v * np.cos(angle), t)
    b = 2 / span * np.trapezoid(v * np.sin(angle), t)
    return Ripple(float(np.hypot(a, b)), float(np.arctan2(-b, a)), periods)


def spur_from_ripple(kv, amplitude, f_ref):
    """First reference spur in dBc from a sinusoidal ripple on the tuning input.

    A ripple of amplitude A at f_ref moves the frequency by Kv A, a modulation index of
    beta = Kv A / f_ref, and each first sideband then lies at beta/2: spur = 20 log10(Kv A / (2 f_ref)).
    """
    kv = _number(kv, "kv", positive=True)
    amplitude = _number(amplitude, "amplitude")
    f_ref = _number(f_ref, "f_ref", positive=True)
    if amplitude < 0:
        raise ValueError("amplitude must not be negative")
    if amplitude == 0:
        return -np.inf
    return float(20 * np.log10(kv * amplitude / (2 * f_ref)))


def settled_frequency(edges, start, drift_max, least=4):
    """Frequency over the edges after start, once the ring has settled.

    The mean period of the first half of those edges must agree with that of the second half
    within drift_max (a fraction), otherwise ValueError, so a ring still settling is not read.
    """
    edges = _edges(edges, "edges")
    start = _number(start, "start")
    drift_max = _number(drift_max, "drift_max", positive=True)
    least = _count(least, "least")
    edges = edges[edges > start]
    if edges.size < max(least, 3):
        raise ValueError(f"{edges.size} edges after {start:.3g} s, {max(least, 3)} needed")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    drift = late / early - 1
    if abs(drift) > drift_max:
        raise ValueError(f"the period drifts by {100 * drift:+.3f}% after {start:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def span_pct(values):
    """Spread of positive values as max/min - 1, in %."""
    values = _array(values, "values", 2)
    if np.any(values <= 0):
        raise ValueError("values must be positive")
    return float(100 * (values.max() / values.min() - 1))
