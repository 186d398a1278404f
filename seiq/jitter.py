"""Phase noise of the loop's sources, shaped by the fitted loop, and its integral to rms jitter.

Every spectrum here is L(f), the single-sideband phase noise on one side of the carrier in 1/Hz
(S_phi = 2 L). The results are estimates from simulated sensitivities and device noise.
"""
import math

import numpy as np

from seiq.model import Loop

BOLTZMANN = 1.380649e-23


def grid(f_low=10e3, f_high=30e6, points=4001):
    return np.logspace(math.log10(f_low), math.log10(f_high), points)


def rms_jitter(f, l, f_carrier):
    """rms jitter (s) of L(f) sampled on the increasing offsets f, over their span."""
    f = np.asarray(f, dtype=float)
    l = np.asarray(l, dtype=float)
    if f.size < 2 or f.size != l.size or np.any(np.diff(f) <= 0):
        raise ValueError("need increasing offsets and one L value for each")
    if not np.all(np.isfinite(l)) or np.any(l < 0):
        raise ValueError("L must be finite and not negative")
    # trapezoids in log f keep a steep spectrum accurate on a log grid
    x = np.log(f)
    y = l * f
    return math.sqrt(2 * float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))) / (2 * math.pi * f_carrier)


def spectrum(f_points, values):
    """L(f) through measured points, straight between them on log-log axes, extended by the end slopes."""
    x = np.log(np.asarray(f_points, dtype=float))
    y = np.log(np.asarray(values, dtype=float))
    if x.size < 2 or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
        raise ValueError("need increasing frequencies and positive values")

    def at(f):
        u = np.log(np.asarray(f, dtype=float))
        inside = np.interp(u, x, y)
        low = y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (u - x[0])
        high = y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (u - x[-1])
        return np.exp(np.where(u < x[0], low, np.where(u > x[-1], high, inside)))
    return at


# ring

def isf_from_kicks(phase_shift, charge, q_max):
    """Impulse sensitivity at each kick: the phase shift (rad) per injected charge, times q_max."""
    return q_max * np.asarray(phase_shift, dtype=float) / charge


def isf_moments(gamma):
    """rms and mean of an ISF sampled evenly over one period."""
    gamma = np.asarray(gamma, dtype=float)
    if gamma.size < 4 or not np.all(np.isfinite(gamma)):
        raise ValueError("need at least four finite ISF samples")
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def weighted_isf(gamma, density):
    """ISF moments with a noise density that changes over the cycle, and that density's peak.

    The density at each ISF sample (A^2/Hz) is taken as its peak times alpha^2, and the moments
    are those of gamma times alpha, so the peak density then goes into ring_phase_noise.
    """
    density = np.asarray(density, dtype=float)
    if density.shape != np.shape(gamma) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("need one finite, non-negative density per ISF sample")
    peak = float(density.max())
    if peak == 0:
        raise ValueError("noise density is zero over the whole cycle")
    gamma_rms, gamma_dc = isf_moments(np.asarray(gamma, dtype=float) * np.sqrt(density / peak))
    return gamma_rms, gamma_dc, peak


def ring_phase_noise(f, gamma_rms, gamma_dc, white, flicker_1hz, q_max):
    """Free-running L(f) of a ring from each node's ISF and noise current (Hajimiri and Lee).

    Per node: white is its noise current density (A^2/Hz), flicker_1hz its flicker density at 1 Hz
    (A^2/Hz, falling as 1/f), which only the ISF's mean turns into phase noise, and q_max its charge
    swing. L = sum of (gamma_rms^2 white + gamma_dc^2 flicker_1hz / f) / (2 q_max^2 (2 pi f)^2).
    """
    f = np.asarray(f, dtype=float)[:, None]
    gamma_rms, gamma_dc, white, flicker_1hz, q_max = (
        np.atleast_1d(np.asarray(v, dtype=float)) for v in (gamma_rms, gamma_dc, white, flicker_1hz, q_max))
    per_node = (gamma_rms ** 2 * white + gamma_dc ** 2 * flicker_1hz / f) / (2 * q_max ** 2 * (2 * math.pi * f) ** 2)
    return per_node.sum(axis=1)


# bias chain

def log_sensitivity(current, frequency, at):
    """d ln f / d ln I at the current at, from the two table points either side of it."""
    x = np.log(np.asarray(current, dtype=float))
    y = np.log(np.asarray(frequency, dtype=float))
    if x.size < 2 or x.size != y.size or np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
        raise ValueError("need increasing currents and positive frequencies")
    k = int(np.clip(np.searchsorted(x, math.log(at)) - 1, 0, x.size - 2))
    return float((y[k + 1] - y[k]) / (x[k + 1] - x[k]))


def frequency_noise_l(f, s_y, f_carrier):
    """L(f) from the fractional frequency noise S_y = S_(df/f) (1/Hz)."""
    f = np.asarray(f, dtype=float)
    return f_carrier ** 2 * np.asarray(s_y, dtype=float) / (2 * f ** 2)


def bias_phase_noise(f, current_noise, f_carrier, sensitivity):
    """L(f) of the ring from its bias current's fractional noise S_I/I^2 (1/Hz).

    sensitivity is d ln f / d ln I, so the frequency noise is f_carrier^2 sensitivity^2 S_I/I^2.
    """
    return frequency_noise_l(f, sensitivity ** 2 * np.asarray(current_noise, dtype=float), f_carrier)


# shaping by the loop

def shaped_sources(loop, f, ring_l, bias_l, pump_noise, ref_l, temperature, pump_on_fraction=1.0):
    """Each source's L(f) at the ring's output after the loop.

    ring_l and bias_l are free-running L of the ring (1/Hz). pump_noise is the pump's output
    current noise (A^2/Hz) while on, scaled by the fraction of the period it is on. ref_l is the
    reference path's L referred to the pfd input (reference, divider and pfd together).
    """
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    closed = loop.closed_loop(f)
    error = loop.error_transfer(f)

    # vctrl per volt in series with R: C2 across, C1 below
    c_total = loop.c1 + loop.c2
    to_vctrl = loop.c1 / (c_total * (1 + s * loop.r * loop.c1 * loop.c2 / c_total))
    ring_phase_per_volt = 2 * math.pi * loop.kv / s
    resistor = 4 * BOLTZMANN * temperature * loop.r

    # pump noise referred to the pfd input in rad^2/Hz, then N times at the ring
    pump_in = pump_on_fraction * np.asarray(pump_noise, dtype=float) * (2 * math.pi / loop.icp) ** 2
    return {
        "ring": np.asarray(ring_l, dtype=float) * abs(error) ** 2,
        "bias": np.asarray(bias_l, dtype=float) * abs(error) ** 2,
        "cp": loop.n ** 2 * pump_in / 2 * abs(closed) ** 2,
        "r": resistor * abs(ring_phase_per_volt * to_vctrl * error) ** 2 / 2,
        "ref": loop.n ** 2 * np.asarray(ref_l, dtype=float) * abs(closed) ** 2,
    }


def jitter_estimate(loop, ring_l, bias_l, pump_noise, ref_l, temperature, pump_on_fraction=1.0,
                    f_low=10e3, f_high=30e6, points=4001):
    """rms jitter in ps of each source and their rss, from 10 kHz to 30 MHz by default.

    The sources are functions of the offset frequency in Hz, as for shaped_sources.
    """
    f = grid(f_low, f_high, points)
    f_carrier = loop.n * loop.f_ref
    shaped = shaped_sources(loop, f, ring_l(f), bias_l(f), pump_noise(f), ref_l(f), temperature, pump_on_fraction)
    result = {f"jitter_{name}_ps": 1e12 * rms_jitter(f, l, f_carrier) for name, l in shaped.items()}
    result["jitter_ps"] = math.sqrt(sum(v ** 2 for v in result.values()))
    return result


def free_running_jitter_ps(loop, l, f_low=10e3, f_high=30e6, points=4001):
    """rms jitter in ps of one free-running source of the ring after the loop, as jitter_estimate."""
    f = grid(f_low, f_high, points)
    shaped = l(f) * np.abs(loop.error_transfer(f)) ** 2
    return 1e12 * rms_jitter(f, shaped, loop.n * loop.f_ref)


def edge_jitter(nodes, temperature):
    """rms timing jitter (s) that a chain of gates adds to one edge: kT/C on each switching node over
    that node's slope at its crossing, the nodes independent. nodes holds (capacitance F, slope V/s)."""
    if temperature <= 0 or not math.isfinite(temperature):
        raise ValueError("temperature must be a positive number of kelvin")
    total = 0.0
    for capacitance, slope in nodes:
        if not (capacitance > 0 and math.isfinite(capacitance)):
            raise ValueError(f"node capacitance {capacitance} is not a positive number")
        if not (math.isfinite(slope) and slope != 0):
            raise ValueError(f"node slope {slope} is not a finite, non-zero number")
        total += BOLTZMANN * temperature / capacitance / slope ** 2
    if not total > 0:
        raise ValueError("no node to take the jitter from")
    return math.sqrt(total)


def edge_jitter_l(sigma, f_carrier):
    """L(f) of a white timing jitter sigma (s) on every edge of a carrier at f_carrier, as a source."""
    return white_l((2 * math.pi * f_carrier * sigma) ** 2 / f_carrier)


def white_l(level):
    """A flat L(f) of level (1/Hz), as a source function."""
    return lambda f: np.full(np.shape(f), float(level))


# reference spur

def spur_dbc(f_ref, n, icp, kv, r, c1, c2, updn_mismatch=0.0, reset_delay=0.0, leakage=0.0, static_error=None):
    """Level of the first reference spur beside the ring's carrier, in dBc.

    In lock the pump's net charge per period is zero: up and dn overlap for the reset delay, and
    the stronger side's excess and the leakage (A drawn off vctrl) are made up by a static phase
    error. The current's fundamental at f_ref through the filter frequency-modulates the ring.
    A measured static_error (s, div late positive) replaces the solved one, and the overlap then
    carries whatever current balances the period.
    """
    period = 1 / f_ref
    omega = 2 * math.pi * f_ref
    up = icp * (1 + updn_mismatch / 2)
    dn = icp * (1 - updn_mismatch / 2)

    if static_error is None:
        net_overlap = (up - dn) * reset_delay - leakage * period
        error = -net_overlap / up if net_overlap < 0 else -net_overlap / dn
        overlap_current = up - dn
    else:
        error = static_error
        if reset_delay <= 0:
            raise ValueError("a measured static error needs the reset delay")
        lone_charge = (up if error > 0 else -dn) * abs(error)
        overlap_current = (leakage * period - lone_charge) / reset_delay

    # pulses as (start, end, current) from the earlier edge
    lone = abs(error)
    pulses = [(0.0, lone, up if error > 0 else -dn), (lone, lone + reset_delay, overlap_current)]
    fundamental = sum(a / (-1j * omega * period) * (np.exp(-1j * omega * t1) - np.exp(-1j * omega * t0))
                      for t0, t1, a in pulses)
    # the leakage is constant, so it has no fundamental of its own
    current = 2 * abs(fundamental)
    if current == 0:
        return -math.inf

    loop = Loop(f_ref, n, icp, kv, r, c1, c2)
    s = 1j * omega
    vctrl = current * abs(loop.impedance(s))
    beta = kv * vctrl / f_ref * abs(loop.error_transfer(f_ref))
    return 20 * math.log10(beta / 2)
