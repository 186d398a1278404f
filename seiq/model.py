"""Loop model of seiq: the linear loop, the fitted parameters and the sampled plant."""
import math
import tomllib
from dataclasses import MISSING, dataclass, field, fields
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from seiq.loopfit import cycle_frequency

PHASES = ("i", "ib", "q", "qb")
DELAYED = ("q", "ib", "qb")

# logic outputs that the analog blocks do not take
STATUS_PINS = {"cmp_clk", "lock", "band_err", "cal_err", "rdata"}

# vlow and vhigh as shares of vdd, from the pump's 11:14:11 divider
PUMP_WINDOW = (11 / 36, 25 / 36)

# junction range (C), and the fit's keys of the held band's drift
TEMP_RANGE = (-40.0, 125.0)
DRIFT_KEYS = ("drift_band", "drift_temp", "drift_temps", "drift_freq", "drift_per_c", "drift_per_c2")
DRIFT_POINT_TOLERANCE = 1e-9


class DriftAbsent(ValueError):
    pass


class Loop:
    """Continuous-time charge-pump loop: pfd and pump, R in series with C1, C2 across, ring, divider."""

    def __init__(self, f_ref, n, icp, kv, r, c1, c2):
        self.f_ref, self.n, self.icp, self.kv = f_ref, n, icp, kv
        self.r, self.c1, self.c2 = r, c1, c2

    def impedance(self, s):
        c_series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * c_series))

    def open_loop(self, f):
        # icp/2pi A/rad into Z(s), then 2pi kv / s rad/V, then 1/N
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp * self.kv * self.impedance(s) / (self.n * s)

    def closed_loop(self, f):
        """Phase transfer from the reference to the divider, 1 at low frequency (N times it at the ring)."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def crossover_hz(self):
        return math.exp(optimize.brentq(lambda x: abs(self.open_loop(math.exp(x))) - 1,
                                        math.log(1.0), math.log(1e4 * self.f_ref)))

    def phase_margin_deg(self):
        return 180 + math.degrees(np.angle(self.open_loop(self.crossover_hz())))

    def _grid(self):
        return np.logspace(math.log10(self.natural_frequency_hz()) - 3,
                           math.log10(self.natural_frequency_hz()) + 3, 6001)

    def bandwidth_hz(self):
        """Frequency where the closed loop falls 3 dB below its low-frequency gain."""
        f = self._grid()
        gain = 20 * np.log10(abs(self.closed_loop(f)))
        peak = int(np.argmax(gain))
        below = np.nonzero(gain[peak:] < -3.0103)[0]
        if not below.size:
            raise ValueError("closed loop does not fall 3 dB inside the search range")
        k = peak + below[0]
        return math.exp(optimize.brentq(lambda x: 20 * math.log10(abs(self.closed_loop(math.exp(x)))) + 3.0103,
                                        math.log(f[k - 1]), math.log(f[k])))

    def peaking_db(self):
        f = self._grid()
        return max(0.0, float(np.max(20 * np.log10(abs(self.closed_loop(f))))))

    def omega_n(self):
        return math.sqrt(self.icp * self.kv / (self.n * self.c1))

    def natural_frequency_hz(self):
        return self.omega_n() / (2 * math.pi)

    def damping(self):
        return self.r * self.c1 * self.omega_n() / 2

    def frequency_step_error(self, t):
        """Ring frequency error after a unit reference frequency step, from 1 - H at s (no sampling)."""
        # 1 - H = 1/(1 + G) with G = icp kv (1 + s R C1) / (N s^2 (C1 + C2)(1 + s R Cs))
        c_total = self.c1 + self.c2
        tau_z = self.r * self.c1
        tau_p = self.r * self.c1 * self.c2 / c_total
        k = self.icp * self.kv / (self.n * c_total)
        den = np.polyadd([tau_p, 1, 0, 0], [k * tau_z, k])
        # a unit frequency step gives the frequency error (1 - H)/s, taken here as an impulse response
        t = np.asarray(t, dtype=float)
        _, y = signal.impulse(signal.lti([tau_p, 1, 0], den), T=t)
        return y


def settling_time(t, error, fraction=0.01):
    """Time from the step until |error| stays within fraction (error is per unit of the step)."""
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.size < 2 or t.size != error.size or not np.all(np.isfinite(error)) or np.any(np.diff(t) <= 0):
        raise ValueError("need increasing times and finite errors of the same length")
    outside = np.nonzero(np.abs(error) > fraction)[0]
    if not outside.size:
        return float(t[0])
    k = outside[-1]
    if k == t.size - 1:
        raise ValueError("error has not settled by the end of the record")
    # interpolate the last crossing into the band
    e0, e1 = abs(error[k]), abs(error[k + 1])
    return float(t[k] + (t[k + 1] - t[k]) * (e0 - fraction) / (e0 - e1))


def settling_from_frequency(t, freq, f_before, f_after, fraction=0.01):
    """Settling time of a measured per-cycle frequency after a step from f_before to f_after at t = 0."""
    step = f_after - f_before
    if step == 0:
        raise ValueError("no step")
    t = np.asarray(t, dtype=float)
    keep = t >= 0
    return settling_time(t[keep], (np.asarray(freq, dtype=float)[keep] - f_after) / step, fraction)


def step_agreement_pct(t_model, t_transistor):
    return 100 * abs(t_model - t_transistor) / t_transistor


@dataclass
class Fit:
    """One corner's parameters in SI units, as the model bench fits them."""
    corner: str
    f_ref: float
    n: int
    vdd: float
    vmid: float
    vlow: float
    vhigh: float
    icp: float
    r: float
    c1: float
    c2: float
    updn_mismatch: float
    reset_delay: float
    div_delay: float
    lockdet_window: float
    band_vctrl: list
    band_freq: list
    count_divide: int
    duty_code: list
    delay_code: list
    interval_uncal: list
    detector_gain: list
    comparator_offset: float
    comparator_sigma: float
    bias_start: float
    ring_start: float
    # band bias settling with its filter in and bypassed, each qed RC section, 0 for none
    bias_tau: float = 0.0
    bias_tau_fast: float = 0.0
    detector_tau: float = 0.0
    source: str = ""
    # The held band at vmid measured at both ends of the junction range and at the corner's
    # temperature (the range's middle where the corner sits at an end): its drift from drift_temp
    # as drift_per_c (1/C) and drift_per_c2 (1/C^2), the parabola through the three points. None
    # in a fit made before those runs, and drift() then fails instead of reading no drift.
    drift_band: int = None
    drift_temp: float = None
    drift_temps: list = None
    drift_freq: list = None
    drift_per_c: float = None
    drift_per_c2: float = None

    @classmethod
    def load(cls, path):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        names = {f.name for f in fields(cls)}
        required = {f.name for f in fields(cls) if f.default is MISSING}
        unknown, missing = set(table) - names, required - set(table)
        if unknown or missing:
            raise ValueError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        fit = cls(**table)
        fit.check()
        fit._check_measured(path)
        return fit

    def _check_measured(self, where):
        """A fit read from a file holds measured values only. A fit that leaves codes or trims
        unmeasured (NaN), as the loop bench's does, is used in its own bench alone."""
        for f in fields(self):
            value = getattr(self, f.name)
            if isinstance(value, (int, float, list)) and not np.all(np.isfinite(np.asarray(value, dtype=float))):
                raise ValueError(f"{where}: {f.name} holds values that were not measured")

    def check(self):
        if len(self.band_freq) != 32 or any(len(row) != len(self.band_vctrl) for row in self.band_freq):
            raise ValueError("band_freq needs 32 rows, one value per band_vctrl point")
        if np.any(np.diff(self.band_vctrl) <= 0):
            raise ValueError("band_vctrl must increase")
        if len(self.duty_code) != 4 or any(len(row) != 32 for row in self.duty_code):
            raise ValueError("duty_code needs 4 rows of 32")
        if len(self.delay_code) != 3 or any(len(row) != 32 for row in self.delay_code):
            raise ValueError("delay_code needs 3 rows of 32")
        if len(self.interval_uncal) != 4 or len(self.detector_gain) != 2:
            raise ValueError("interval_uncal needs 4 values and detector_gain 2")
        for name in ("f_ref", "n", "vdd", "icp", "r", "c1", "c2", "lockdet_window", "count_divide"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        # the logic sees vlow and vhigh where the pump's divider puts them at this supply
        for name, share in zip(("vlow", "vhigh"), PUMP_WINDOW):
            if abs(getattr(self, name) - share * self.vdd) > 1e-3:
                raise ValueError(f"{name} = {getattr(self, name):g} V, where the pump gives {share * self.vdd:.4f} V "
                                 f"at {self.vdd:g} V")
        self._check_drift()

    def _check_drift(self):
        given = {name: getattr(self, name) is not None for name in DRIFT_KEYS}
        if not any(given.values()):
            return
        if not all(given.values()):
            raise ValueError(f"drift term incomplete: {', '.join(n for n, g in given.items() if not g)} missing")
        temps, freqs = np.asarray(self.drift_temps, dtype=float), np.asarray(self.drift_freq, dtype=float)
        if temps.shape != (3,) or freqs.shape != (3,):
            raise ValueError("drift_temps and drift_freq need three values each")
        if np.any(np.diff(temps) <= 0) or (temps[0], temps[-1]) != TEMP_RANGE:
            raise ValueError(f"drift_temps must increase from {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
        if not np.all(freqs > 0) or not np.all(np.isfinite(freqs)):
            raise ValueError("drift_freq must be finite and positive")
        if self.drift_temp not in list(temps):
            raise ValueError("drift_temp must be one of drift_temps")
        if not 0 <= self.drift_band <= 31:
            raise ValueError("drift_band must be a band code")
        for name in ("drift_per_c", "drift_per_c2"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} must be finite")

        # the term must pass through its own points, to the twelve digits the file keeps
        f0 = freqs[list(temps).index(self.drift_temp)]
        for temp, freq in zip(temps, freqs):
            if abs(self.drift(temp) - (freq / f0 - 1)) > DRIFT_POINT_TOLERANCE:
                raise ValueError(f"the drift term misses its point at {temp:g} C by "
                                 f"{1e6 * (self.drift(temp) - (freq / f0 - 1)):.3g} ppm")

    def drift(self, temp):
        """Fractional change of the held band's frequency from drift_temp to temp (C)."""
        if self.drift_per_c is None:
            raise DriftAbsent(f"the {self.corner} fit holds no measured drift term (it was written before the "
                              "model bench ran the held band at three temperatures)")
        if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
            raise ValueError(f"{temp:g} C is outside the junction range")
        dt = temp - self.drift_temp
        return self.drift_per_c * dt + self.drift_per_c2 * dt * dt

    def dump(self, path, header=""):
        lines = [f"# {line}" if line else "#" for line in header.splitlines()]
        for f in fields(self):
            if getattr(self, f.name) is not None:
                lines.append(f"{f.name} = {_toml(getattr(self, f.name))}")
        Path(path).write_text("\n".join(lines) + "\n")

    def loop(self, band=None, vctrl=None):
        """Linear loop with the table's local gain, by default at the nearest band's lock point."""
        ring = Ring(self)
        band = nearest_band(self) if band is None else band
        vctrl = ring.vctrl_at(band, self.n * self.f_ref) if vctrl is None else vctrl
        return Loop(self.f_ref, self.n, self.icp, ring.kv(band, vctrl), self.r, self.c1, self.c2)


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        # twelve digits, so a value read from a record prints as typed
        return repr(float(f"{value:.12g}"))
    if isinstance(value, (list, tuple)):
        if any(isinstance(v, (list, tuple)) for v in value):
            rows = "".join(f"  {_toml(v)},\n" for v in value)
            return f"[\n{rows}]"
        return "[" + ", ".join(_toml(v) for v in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


class Ring:
    """Frequency against band code and vctrl, from the fitted table, extended by the end slopes."""

    def __init__(self, fit):
        self.v = np.asarray(fit.band_vctrl, dtype=float)
        self.f = np.asarray(fit.band_freq, dtype=float)
        self.measured = np.all(np.isfinite(self.f), axis=1)

    def _piece(self, vctrl):
        return int(np.clip(np.searchsorted(self.v, vctrl) - 1, 0, self.v.size - 2))

    def _rows(self, band):
        """The table's rows that a band reads and their weights. A row of NaN was not measured (the
        loop bench's fit holds its preset band alone), and reading it fails."""
        low = int(np.clip(math.floor(band), 0, 31))
        high = min(low + 1, 31)
        weight = band - low if high != low else 0.0
        codes, weights = ([low, high], (1 - weight, weight)) if weight else ([low], (1.0,))
        missing = [c for c in codes if not self.measured[c]]
        if missing:
            raise ValueError(f"band {missing[0]} was not measured in this fit")
        return self.f[codes], weights

    def frequency(self, band, vctrl):
        """band may be fractional while the band bias settles; the bands are blended linearly."""
        rows, weights = self._rows(band)
        k = self._piece(vctrl)
        v0, v1 = self.v[k], self.v[k + 1]
        at = rows[:, k] + (rows[:, k + 1] - rows[:, k]) * (vctrl - v0) / (v1 - v0)
        return max(0.0, float(sum(w * f for w, f in zip(weights, at))))

    def vctrl_at(self, band, frequency):
        """vctrl where the band runs at frequency, on the table's straight pieces and end slopes."""
        return optimize.brentq(lambda v: self.frequency(band, v) - frequency, -10.0, 10.0)

    def kv(self, band, vctrl):
        rows, weights = self._rows(band)
        k = self._piece(vctrl)
        slopes = (rows[:, k + 1] - rows[:, k]) / (self.v[k + 1] - self.v[k])
        return float(sum(w * s for w, s in zip(weights, slopes)))


@dataclass
class Cycle:
    """What one reference period shows, times in s after its ref edge.

    cnt_clk is div8's first stage, so count_edges is empty while the ring is off or the divider is
    held. phase_error (div edge less ref edge) is given in the period where the pfd resets, else nan.
    miss is lockdet's held flag at the period's end. freq is the ring's frequency at the end, and
    mean_freq its mean over the period.
    """
    count_edges: list = field(default_factory=list)
    div_edges: list = field(default_factory=list)
    miss: bool = False
    vlow: bool = False
    vhigh: bool = False
    phase_error: float = math.nan
    freq: float = 0.0
    mean_freq: float = 0.0
    vctrl: float = 0.0


class Filter:
    """R in series with C1, C2 across both, charged by a constant current over a time."""

    def __init__(self, r, c1, c2, vdd):
        self.r, self.c1, self.c2, self.vdd = r, c1, c2, vdd
        self.c_total = c1 + c2
        self.tau = r * c1 * c2 / self.c_total

    def _free(self, v1, v2, current, dt, precharge):
        """(v1, v2) after dt and the integral of v2, with the pump in compliance."""
        if precharge is not None:
            # C1 held, so v2 settles on R C2 toward precharge + i R
            tau = self.r * self.c2
            d_end = current * self.r
            d0 = v2 - precharge
            decay = math.exp(-dt / tau)
            area = (precharge + d_end) * dt + (d0 - d_end) * tau * (1 - decay)
            return precharge, precharge + d_end + (d0 - d_end) * decay, area

        # total charge q ramps with i, the difference d = v2 - v1 settles on R Cs
        q0 = self.c1 * v1 + self.c2 * v2
        d0 = v2 - v1
        d_end = current * self.r * self.c1 / self.c_total
        decay = math.exp(-dt / self.tau)
        q = q0 + current * dt
        d = d_end + (d0 - d_end) * decay
        q_area = q0 * dt + current * dt * dt / 2
        d_area = d_end * dt + (d0 - d_end) * self.tau * (1 - decay)
        return (q - self.c2 * d) / self.c_total, (q + self.c1 * d) / self.c_total, (q_area + self.c1 * d_area) / self.c_total

    def step(self, v1, v2, current, dt, precharge=None):
        """New (v1, v2) and the integral of v2 over dt. precharge holds C1's plate at that voltage.

        A pump driving vctrl into a rail leaves compliance there: vctrl stays on the rail and C1
        relaxes toward it through R.
        """
        v1_end, v2_end, area = self._free(v1, v2, current, dt, precharge)
        if 0.0 <= v2_end <= self.vdd:
            return v1_end, v2_end, area
        rail = 0.0 if v2_end < 0 else self.vdd
        if v2 == rail:
            reach = 0.0
        else:
            reach = optimize.brentq(lambda tau: self._free(v1, v2, current, tau, precharge)[1] - rail, 0.0, dt)
        v1, _, area = self._free(v1, v2, current, reach, precharge)
        rest = dt - reach
        if precharge is None:
            v1 = rail + (v1 - rail) * math.exp(-rest / (self.r * self.c1))
        return v1, rail, area + rail * rest


def phase_pulses(fit, pins):
    """Each phase's high time as (rising edge, width) in s for the pins' trim codes, and the period."""
    period = sum(fit.interval_uncal)
    duty = {p: fit.duty_code[k][pins[f"duty_{p}"]] / 100 for k, p in enumerate(PHASES)}
    mid_duty = {p: fit.duty_code[k][16] / 100 for k, p in enumerate(PHASES)}

    # rising edges at mid-code, then the delay codes; a duty code widens the pulse about its centre
    rise = dict(zip(("i", "q", "ib", "qb"), np.cumsum([0.0] + list(fit.interval_uncal[:3]))))
    for k, p in enumerate(DELAYED):
        rise[p] += fit.delay_code[k][pins[f"delay_{p}"]] - fit.delay_code[k][16]
    pulses = {p: (float(rise[p] - (duty[p] - mid_duty[p]) * period / 2), duty[p] * period) for p in PHASES}
    return pulses, period


def intervals(fit, pins):
    """The four rising-edge intervals I to Q to Ib to Qb to I, in s."""
    pulses, period = phase_pulses(fit, pins)
    order = ("i", "q", "ib", "qb", "i")
    return [(pulses[b][0] - pulses[a][0]) % period for a, b in zip(order, order[1:])]


def detector(fit, pins):
    """The qed's differential average (V) for the pins' mode and trim codes."""
    pulse, period = phase_pulses(fit, pins)
    gain_duty, gain_spacing = fit.detector_gain

    def xor(a, b):
        return (pulse[a][1] + pulse[b][1] - 2 * _overlap(pulse[a], pulse[b], period)) / period

    mode = pins["mode"]
    if mode < 4:
        return gain_duty * (100 * pulse[PHASES[mode]][1] / period - 50)
    pairs = {4: (("i", "q"), ("i", "qb")), 5: (("ib", "qb"), ("ib", "q")), 6: (("i", "q"), ("q", "ib"))}
    if mode not in pairs:
        return 0.0
    positive, negative = pairs[mode]
    # half a period per unit of average difference, as for one of two 50% phases moved alone
    return gain_spacing * (xor(*positive) - xor(*negative)) * period / 2


def _overlap(a, b, period):
    """Overlap in time of two pulses (start, width) repeating with the period."""
    start_a, start_b = a[0] % period, b[0] % period
    total = 0.0
    for wrap in (-period, 0.0, period):
        total += max(0.0, min(start_a + a[1], start_b + wrap + b[1]) - max(start_a, start_b + wrap))
    return total


class Plant:
    """The sampled loop and the analog blocks as the logic sees them, one reference period a step.

    The logic's pins are applied just after a ref edge and hold over the period that follows.
    Between events (ref edge, div edge, pfd reset) the pump current is constant and the filter
    is solved exactly. The ring's phase uses the table's slope at the start of each piece.
    """

    def __init__(self, fit, seed=1):
        self.fit = fit
        self.ring = Ring(fit)
        self.filter = Filter(fit.r, fit.c1, fit.c2, fit.vdd)
        self.rng = np.random.default_rng(seed)
        self.f_ref = fit.f_ref
        self.t = 0.0

        self.pins = {"band": 0, "osc_en": 0, "cp_en": 0, "pre": 1, "div_rst_n": 0, "bias_fast": 1,
                     "qed_en": 0, "mode": 7, "chop": 0, "clr": 0}
        self.pins.update({f"duty_{p}": 16 for p in PHASES})
        self.pins.update({f"delay_{p}": 16 for p in DELAYED})
        self.rst_n_at_edge = 0

        self.v1 = self.v2 = fit.vmid
        self.band = 0.0
        self.ring_on_at = None
        self.theta = 0.0

        self.div_running = False
        self.next_div = self.next_count = math.inf

        self.up = self.dn = False
        self.up_rise = self.dn_rise = None
        self.reset_at = None
        self.pair_checked = False
        self.miss = False

        # each mode's average as two equal RC sections
        self.averages = np.zeros((8, 2))

    # pins

    def apply(self, pins):
        unknown = set(pins) - set(self.pins) - STATUS_PINS
        if unknown:
            raise KeyError(f"unknown pins {sorted(unknown)}")
        before = dict(self.pins)
        self.pins.update({name: int(value) for name, value in pins.items() if name in self.pins})

        if self.pins["osc_en"] and not before["osc_en"]:
            self.ring_on_at = self.t + self.fit.ring_start
        if not self.pins["osc_en"]:
            self.ring_on_at = None

        # divider and pfd reset at once, release waits for a ref edge
        if not self.pins["div_rst_n"]:
            self._hold_divider()

        # reset wins: a rising clr clears the flag before this period's pulses are judged
        if self.pins["clr"] and not before["clr"]:
            self.miss = False

        self._settle_band(0.0)

    def _hold_divider(self):
        self.div_running = False
        self.next_div = self.next_count = math.inf
        self._clear_pfd()

    def _clear_pfd(self):
        self.up = self.dn = False
        self.up_rise = self.dn_rise = None
        self.reset_at = None
        self.pair_checked = False

    # ring

    def ring_running(self, t=None):
        t = self.t if t is None else t
        return self.ring_on_at is not None and t >= self.ring_on_at

    def frequency(self):
        return self.ring.frequency(self.band, self.v2) if self.ring_running() else 0.0

    def set_temperature(self, temp):
        """Move every band by the fit's drift term from its own temperature to temp (C)."""
        self.ring.f = Ring(self.fit).f * (1 + self.fit.drift(temp))

    def _settle_band(self, dt):
        target = float(self.pins["band"])
        tau = self.fit.bias_tau_fast if self.pins["bias_fast"] else self.fit.bias_tau
        self.band = target if tau == 0 else target + (self.band - target) * math.exp(-dt / tau)

    # one reference period

    def ref_cycle(self):
        return self._advance(1 / self.f_ref, ref_edge=True)

    def idle(self, duration):
        """Advance by duration with no ref edge, as while the reference is stopped."""
        return self._advance(duration, ref_edge=False)

    def _advance(self, period, ref_edge):
        start, end = self.t, self.t + period
        theta_start = self.theta
        cycle = Cycle()

        if ref_edge:
            # the release flop on ref sees the rst_n of the period before, and ready comes too
            # late for the pfd to take this same edge
            if self.rst_n_at_edge and not self.div_running:
                self._release()
            elif self.div_running and not self.up:
                self._rise("up")
        self.rst_n_at_edge = self.pins["div_rst_n"]

        while self.t < end:
            t_next = end
            if self.reset_at is not None:
                t_next = min(t_next, self.reset_at)
            if self.ring_on_at is not None and self.t < self.ring_on_at < t_next:
                t_next = self.ring_on_at
            if self._run_to(t_next, start, cycle):
                cycle.div_edges.append(self.t - start)
                self.next_div += self.fit.n
                if not self.dn:
                    self._rise("dn")
                continue
            if self.reset_at is not None and self.t >= self.reset_at:
                cycle.phase_error = self.dn_rise - self.up_rise
                self._clear_pfd()

        # a pulse whose partner has not come within the window by the period's end
        first = self.up_rise if self.dn_rise is None else self.dn_rise
        if first is not None and not self.pair_checked and end - first > self.fit.lockdet_window:
            self.miss = True
            self.pair_checked = True

        self._settle_band(period)
        self._settle_averages(period)
        cycle.miss = self.miss
        cycle.vctrl = self.v2
        cycle.vlow = self.v2 < self.fit.vlow
        cycle.vhigh = self.v2 > self.fit.vhigh
        cycle.freq = self.frequency()
        cycle.mean_freq = (self.theta - theta_start) / period
        return cycle

    def _release(self):
        self.div_running = True
        self._clear_pfd()
        # first div edge N ring cycles after the releasing edge, plus the divider's own offset
        self.next_div = self.theta + self.fit.n + self.fit.div_delay * self.frequency()
        self.next_count = self.theta + self.fit.count_divide

    def _rise(self, pulse):
        setattr(self, pulse, True)
        setattr(self, f"{pulse}_rise", self.t)
        if self.up and self.dn:
            self.reset_at = self.t + self.fit.reset_delay
            if not self.pair_checked and abs(self.dn_rise - self.up_rise) > self.fit.lockdet_window:
                self.miss = True
            self.pair_checked = True

    def _current(self):
        if not self.pins["cp_en"]:
            return 0.0
        m = self.fit.updn_mismatch
        return self.fit.icp * ((1 + m / 2) * self.up - (1 - m / 2) * self.dn)

    def _run_to(self, t_end, start, cycle):
        """Run to t_end, or stop at a div edge before it and return True."""
        dt = t_end - self.t
        if dt <= 0:
            return False
        precharge = self.fit.vmid if self.pins["pre"] else None
        current = self._current()
        v1, v2 = self.v1, self.v2
        if self.ring_running():
            f0, kv = self.ring.frequency(self.band, v2), self.ring.kv(self.band, v2)
        else:
            f0 = kv = 0.0

        def phase(tau):
            _, _, area = self.filter.step(v1, v2, current, tau, precharge)
            return max(0.0, f0 * tau + kv * (area - v2 * tau))

        hit = self.div_running and phase(dt) >= self.next_div - self.theta
        if hit:
            dt = _crossing(phase, self.next_div - self.theta, dt)
        if self.div_running:
            while phase(dt) >= self.next_count - self.theta:
                cycle.count_edges.append(self.t + _crossing(phase, self.next_count - self.theta, dt) - start)
                self.next_count += self.fit.count_divide

        self.v1, self.v2, _ = self.filter.step(v1, v2, current, dt, precharge)
        self.theta = self.next_div if hit else self.theta + phase(dt)
        self.t = self.t + dt if hit else t_end
        return hit

    # comparator

    def _detector_inputs(self):
        if not (self.pins["qed_en"] and self.ring_running()):
            return np.zeros(8)
        return np.array([detector(self.fit, dict(self.pins, mode=mode)) for mode in range(8)])

    def _settle_averages(self, dt):
        tau = self.fit.detector_tau
        if tau == 0:
            return
        target = self._detector_inputs()
        first, second = self.averages[:, 0] - target, self.averages[:, 1] - target
        decay = math.exp(-dt / tau)
        self.averages[:, 0] = target + first * decay
        self.averages[:, 1] = target + (second + first * dt / tau) * decay

    def comparator(self):
        """Decision at a rising cmp_clk: chop swaps both sides, so it flips the offset, not the answer."""
        if self.fit.detector_tau == 0:
            diff = self._detector_inputs()[self.pins["mode"]]
        else:
            diff = self.averages[self.pins["mode"], 1]
        offset = self.fit.comparator_offset * (-1 if self.pins["chop"] else 1)
        return int(diff + offset + self.rng.normal(0.0, self.fit.comparator_sigma) > 0)


def _crossing(phase, target, span):
    """Time within span at which the phase reaches target."""
    if target <= 0:
        return 0.0
    if phase(span) <= target:
        return span
    return optimize.brentq(lambda tau: phase(tau) - target, 0.0, span, xtol=1e-18, rtol=1e-15)


def nearest_band(fit):
    """Band whose frequency at vmid is nearest N f_ref."""
    ring = Ring(fit)
    return int(np.argmin([abs(ring.frequency(code, fit.vmid) - fit.n * fit.f_ref) for code in range(32)]))


def wake(fit, band=None, seed=1):
    """A plant taken through the wake sequence at a held band: ring on, divider released, loop closed."""
    plant = Plant(fit, seed=seed)
    plant.apply({"band": nearest_band(fit) if band is None else band, "osc_en": 1, "pre": 1,
                 "div_rst_n": 0, "cp_en": 0, "bias_fast": 0})
    for _ in range(math.ceil(fit.ring_start * fit.f_ref) + 1):
        plant.ref_cycle()
    plant.apply({"div_rst_n": 1})
    for _ in range(2):
        plant.ref_cycle()
    plant.apply({"pre": 0, "cp_en": 1})
    return plant


def step_run(fit, step, band=None, lock_cycles=400, cycles=600, seed=1):
    """Lock the plant, then step the reference frequency by the fraction step.

    Returns the div edges (s, absolute), the time of the step and the divider's frequency
    before and after, so that a transistor run can be judged on the same definition.
    """
    plant = wake(fit, band, seed)
    edges = []
    for k in range(lock_cycles + cycles):
        if k == lock_cycles:
            t_step = plant.t
            plant.f_ref = fit.f_ref * (1 + step)
        start = plant.t
        edges += [start + t for t in plant.ref_cycle().div_edges]
    return {"div_edges": np.array(edges), "t_step": t_step,
            "f_before": fit.f_ref, "f_after": fit.f_ref * (1 + step)}


def settling_from_edges(div_edges, t_step, f_before, f_after, fraction=0.01):
    """Settling of the divider's per-period frequency after a step, from its edge times."""
    mid, freq = cycle_frequency(div_edges)
    return settling_from_frequency(mid - t_step, freq, f_before, f_after, fraction)
