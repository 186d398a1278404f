"""Lock detector reads: miss at the logic's sampling edges, and the up/dn skew of each reference cycle."""
import numpy as np

from seiq import measure

LOW, HIGH = 0.2, 0.8


def levels(time, wave, instants, vdd, setup, hold):
    """Logic level (0 or 1) of wave held from setup before to hold after each instant.

    A level between 20% and 80% of vdd, or one that changes inside the window, is
    undecided and raises, as does an instant outside the waveform.
    """
    time = measure._array(time, "time", 2)
    wave = measure._array(wave, "wave", 2)
    instants = measure._array(instants, "instants")
    vdd = measure._number(vdd, "vdd", positive=True)
    setup = measure._number(setup, "setup")
    hold = measure._number(hold, "hold")
    if time.size != wave.size:
        raise ValueError(f"time has {time.size} samples, wave {wave.size}")
    if setup < 0 or hold < 0:
        raise ValueError("setup and hold must not be negative")

    result = []
    for instant in instants:
        start, stop = instant - setup, instant + hold
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"read at {instant:.4e} s lies outside the waveform")
        inside = (time > start) & (time < stop)
        window = np.concatenate([np.interp([start, stop], time, wave), wave[inside]])
        if np.all(window > HIGH * vdd):
            result.append(1)
        elif np.all(window < LOW * vdd):
            result.append(0)
        else:
            raise ValueError(f"miss is undecided at {instant:.4e} s "
                             f"({window.min():.2f} to {window.max():.2f} V)")
    return np.array(result, dtype=int)


def skews(time, up, dn, vdd, bounds):
    """dn's rise minus up's rise in each interval between bounds (positive: up leads).

    Every interval must hold exactly one rising edge of each.
    """
    vdd = measure._number(vdd, "vdd", positive=True)
    bounds = measure._edges(bounds, "bounds", 2)
    up_rise = measure.crossings(time, up, vdd / 2, "rise")
    dn_rise = measure.crossings(time, dn, vdd / 2, "rise")

    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        ups = up_rise[(up_rise >= start) & (up_rise < stop)]
        dns = dn_rise[(dn_rise >= start) & (dn_rise < stop)]
        if ups.size != 1 or dns.size != 1:
            raise ValueError(f"{ups.size} up and {dns.size} dn edges from {start:.4e} to {stop:.4e} s")
        result.append(dns[0] - ups[0])
    return np.array(result)


def threshold(skew_values, flags, lead):
    """Smallest skew with up (or dn) leading that set miss, and whether every larger one did too."""
    if lead not in ("up", "dn"):
        raise ValueError(f"lead must be up or dn, not {lead!r}")
    skew_values = measure._array(skew_values, "skews")
    flags = np.asarray(flags)
    if flags.shape != skew_values.shape:
        raise ValueError(f"{skew_values.size} skews and {flags.size} flags")
    sign = 1 if lead == "up" else -1
    chosen = sign * skew_values > 0
    if not np.any(chosen):
        raise ValueError(f"no case with {lead} leading")
    size, hit = sign * skew_values[chosen], flags[chosen].astype(bool)
    if not np.any(hit):
        return None, False
    first = size[hit].min()
    return float(first), bool(np.all(hit[size >= first]))


def expected_reads(events, reads, delay):
    """Misses each read must carry: an event is read at the first read at least delay after it."""
    events = measure._array(events, "events", 0)
    reads = measure._edges(reads, "reads")
    delay = measure._number(delay, "delay")
    slot = np.searchsorted(reads, events + delay, "left")
    if np.any(slot >= reads.size):
        raise ValueError("an event comes after the last read")
    return np.bincount(slot, minlength=reads.size)
