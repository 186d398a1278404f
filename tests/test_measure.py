import numpy as np
import pytest

from seiq import measure

VDD = 1.8
MID = VDD / 2
PERIOD = 1 / 600e6
REF = 1 / 75e6
EDGE = 100e-12
EXACT = 1e-15


def sample_times(stop, period, steps=100, seed=1):
    rng = np.random.default_rng(seed)
    step = period / steps
    return np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.5, 1.5, int(stop / step)))])


def clock(time, period, delay=0.0, duty=0.5):
    """Trapezoid clock crossing mid-supply rising at delay + n*period, falling duty*period later."""
    high = duty * period
    corners = [0, EDGE / 2, high - EDGE / 2, high + EDGE / 2, period - EDGE / 2, period]
    return VDD * np.interp(np.mod(time - delay, period), corners, [0.5, 1, 1, 0, 0, 0.5])


def rises(time, wave):
    return measure.crossings(time, wave, MID, "rise")


def falls(time, wave):
    return measure.crossings(time, wave, MID, "fall")


def quadrature(offsets_deg=(0, 0, 0), duty=0.5, cycles=10):
    """Rising edges of i, q, ib, qb, with q, ib, qb moved by offsets_deg from 90, 180, 270."""
    time = sample_times(cycles * PERIOD, PERIOD)
    base = 0.3e-9
    phases = [0, 90 + offsets_deg[0], 180 + offsets_deg[1], 270 + offsets_deg[2]]
    return [rises(time, clock(time, PERIOD, base + p / 360 * PERIOD, duty)) for p in phases]


# crossings

def test_sine_crossings_at_known_times():
    time = sample_times(10 * PERIOD, PERIOD, steps=200)
    start = 0.123e-9
    wave = MID + MID * np.sin(2 * np.pi * (time - start) / PERIOD)
    n = np.arange(10)
    assert measure.crossings(time, wave, MID, "rise") == pytest.approx(start + n * PERIOD, abs=1e-13)
    assert measure.crossings(time, wave, MID, "fall") == pytest.approx(start + (n + 0.5) * PERIOD, abs=1e-13)


def test_square_crossings_exact_and_both_alternate():
    time = sample_times(6 * PERIOD, PERIOD)
    wave = clock(time, PERIOD, delay=0.2e-9, duty=0.3)
    rise, fall = rises(time, wave), falls(time, wave)
    assert rise == pytest.approx(0.2e-9 + np.arange(6) * PERIOD, abs=EXACT)
    assert fall == pytest.approx(0.2e-9 + (np.arange(6) + 0.3) * PERIOD, abs=EXACT)
    both = measure.crossings(time, wave, MID, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rise, fall])), abs=EXACT)


@pytest.mark.parametrize("value, edge, expected", [
    ([0, 0.5, 0.9, 1.3, 1.8], "rise", [2.0]),
    ([1.8, 1.3, 0.9, 0.5, 0], "fall", [2.0]),
    ([0, 0.9, 0.9, 0.9, 1.8], "rise", [2.0]),
    ([0, 0.9, 0.9, 0.1, 0.0], "both", []),
    ([1.8, 0.9, 1.8, 0.9, 1.8], "both", []),
])
def test_samples_on_the_level(value, edge, expected):
    crossings = measure.crossings(np.arange(5.0), value, 0.9, edge)
    assert crossings == pytest.approx(expected)


def test_repeated_time_point_is_accepted():
    crossings = measure.crossings([0, 1, 1, 2], [0, 0.4, 1.4, 1.8], 0.9, "rise")
    assert crossings == pytest.approx([1.0])


@pytest.mark.parametrize("time, value, level, edge", [
    (None, [0, 1], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], None, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
])
def test_crossings_reject_bad_input(time, value, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, level, edge)


# frequency and counter

def test_frequency_of_sampled_clock():
    time = sample_times(20 * PERIOD, PERIOD)
    assert measure.frequency(rises(time, clock(time, PERIOD, 0.1e-9))) == pytest.approx(600e6, rel=1e-9)


def test_frequency_counts_last_periods():
    slow = np.arange(6) * 2e-9
    fast = slow[-1] + np.arange(1, 7) * PERIOD
    edges = np.concatenate([slow, fast])
    assert measure.frequency(edges) == pytest.approx(550e6, rel=1e-12)
    assert measure.frequency(edges, count=6) == pytest.approx(600e6, rel=1e-12)
    assert measure.frequency(edges, count=11) == pytest.approx(550e6, rel=1e-12)


@pytest.mark.parametrize("edges, count", [
    (None, None), ([1e-9], None), (np.arange(5) * 1e-9, 5), (np.arange(5) * 1e-9, 0),
    ([0, 2e-9, 1e-9], None), ([0, 1e-9, 1e-9], None),
])
def test_frequency_rejects_bad_input(edges, count):
    with pytest.raises(ValueError):
        measure.frequency(edges, count)


def test_counter_gate():
    div = 0.4e-9 + np.arange(2000) * REF / 8
    assert measure.count_edges(div, 5e-9, 5e-9 + 128 * REF) == 1024
    assert measure.count_edges([1, 2, 3, 4], 2, 4) == 2
    with pytest.raises(ValueError):
        measure.count_edges([], 0, 1)
    with pytest.raises(ValueError):
        measure.count_edges([1, 2], 3, 3)


# duty

def test_duty_of_sampled_clock():
    time = sample_times(10 * PERIOD, PERIOD)
    wave = clock(time, PERIOD, 0.1e-9, duty=0.3)
    result = measure.duty(rises(time, wave), falls(time, wave))
    assert result.percent == pytest.approx(30, abs=1e-6)
    assert result.cycles == pytest.approx(np.full(9, 30), abs=1e-6)
    assert measure.duty(falls(time, wave), rises(time, wave)).percent == pytest.approx(70, abs=1e-6)


@pytest.mark.parametrize("fall, cycles", [
    ([4, 16, 24, 36], [40, 60, 40, 60]),
    ([6, 14, 26, 34], [60, 40, 60, 40]),
])
def test_duty_per_cycle_in_order(fall, cycles):
    result = measure.duty([0, 10, 20, 30, 40], fall)
    assert result.cycles == pytest.approx(cycles)
    assert result.percent == pytest.approx(50)


def test_duty_ignores_partial_periods():
    assert measure.duty([10, 20, 30], [5, 13, 23, 33]).cycles == pytest.approx([30, 30])


@pytest.mark.parametrize("rise, fall", [
    ([0, 10, 20], [3, 6, 13]), ([0, 10, 20], [3]), ([0, 10, 20], [0, 13]), ([0], [3]),
    ([0, 10, 20], []), (None, [3, 13]), ([0, 10, 20], [3, np.nan]),
])
def test_duty_rejects_bad_edges(rise, fall):
    with pytest.raises(ValueError):
        measure.duty(rise, fall)


# I/Q spacing

def test_spacing_exact_quadrature():
    result = measure.spacing(*quadrature())
    assert result.intervals_deg == pytest.approx([90, 90, 90, 90], abs=1e-6)
    assert result.spacing_error_deg == pytest.approx(0, abs=1e-6)
    assert result.cycles_deg.shape == (9, 4)


def test_spacing_ignores_duty_and_takes_period():
    edges = quadrature(duty=0.4)
    assert measure.spacing(*edges).intervals_deg == pytest.approx([90] * 4, abs=1e-6)
    assert measure.spacing(*edges, period=PERIOD).intervals_deg == pytest.approx([90] * 4, abs=1e-6)


@pytest.mark.parametrize("offsets, intervals, index", [
    ((1, 4, 0), [91, 93, 86, 90], 2),
    ((4, 1, 0), [94, 87, 89, 90], 0),
    ((0, 2, -1), [90, 92, 87, 91], 2),
    ((-1, 3, 1), [89, 94, 88, 89], 1),
    ((-1, 2, 5), [89, 93, 93, 85], 3),
])
def test_spacing_worst_interval(offsets, intervals, index):
    result = measure.spacing(*quadrature(offsets))
    assert result.intervals_deg == pytest.approx(intervals, abs=1e-6)
    assert result.worst == index
    assert result.spacing_error_deg == pytest.approx(abs(intervals[index] - 90), abs=1e-6)


def test_spacing_swapped_i_and_q():
    i, q, ib, qb = quadrature()
    result = measure.spacing(q, i, ib, qb)
    assert result.intervals_deg == pytest.approx([270, -180, 90, 180], abs=1e-6)
    assert result.spacing_error_deg == pytest.approx(270, abs=1e-6)


def test_spacing_falling_edge_for_rising():
    time = sample_times(10 * PERIOD, PERIOD)
    waves = [clock(time, PERIOD, 0.3e-9 + k * PERIOD / 4) for k in range(4)]
    i, ib, qb = (rises(time, waves[k]) for k in (0, 2, 3))
    result = measure.spacing(i, falls(time, waves[1]), ib, qb)
    assert result.spacing_error_deg == pytest.approx(180, abs=1e-6)


def test_spacing_halved_period_given():
    result = measure.spacing(*quadrature(), period=PERIOD / 2)
    assert result.intervals_deg == pytest.approx([180] * 4, abs=1e-6)
    assert result.spacing_error_deg == pytest.approx(90, abs=1e-6)


def test_spacing_rejects_i_at_twice_the_rate():
    time = sample_times(10 * PERIOD, PERIOD)
    i_wave = clock(time, PERIOD, 0.3e-9)
    i_both = measure.crossings(time, i_wave, MID, "both")
    _, q, ib, qb = quadrature()
    with pytest.raises(ValueError, match="q_rise has 0 edges"):
        measure.spacing(i_both, q, ib, qb)


def test_spacing_rejects_q_at_twice_the_rate():
    time = sample_times(10 * PERIOD, PERIOD)
    i, _, ib, qb = quadrature()
    with pytest.raises(ValueError, match="q_rise has 2 edges"):
        measure.spacing(i, rises(time, clock(time, PERIOD / 2, 0.3e-9 + PERIOD / 4)), ib, qb)


@pytest.mark.parametrize("damage", ["drop", "nan", "none", "reverse"])
def test_spacing_rejects_bad_edges(damage):
    i, q, ib, qb = quadrature()
    q = {"drop": np.delete(q, 4), "nan": np.where(np.arange(q.size) == 3, np.nan, q),
         "none": None, "reverse": q[::-1]}[damage]
    with pytest.raises(ValueError):
        measure.spacing(i, q, ib, qb)


# phase error

def reference(count=40):
    return 2e-9 + np.arange(count) * REF


@pytest.mark.parametrize("shift", [50e-12, -30e-12])
def test_phase_error_sign(shift):
    ref = reference()
    result = measure.phase_error(ref, ref + shift)
    assert result.errors == pytest.approx(np.full(ref.size, shift), abs=EXACT)
    assert result.lock_error == pytest.approx(abs(shift), abs=EXACT)
    assert result.ppm == pytest.approx(0, abs=1e-6)


def test_phase_error_of_sampled_clocks():
    time = sample_times(20 * REF, REF, steps=400)
    ref = rises(time, clock(time, REF, 0.5e-9))
    div = rises(time, clock(time, REF, 0.5e-9 + 120e-12))
    result = measure.phase_error(ref[:-1], div, cycles=16)
    assert result.errors == pytest.approx(np.full(ref.size - 1, 120e-12), abs=EXACT)


@pytest.mark.parametrize("ppm", [100, -100, 2000])
def test_phase_error_frequency(ppm):
    ref = reference()
    div = ref[0] + 10e-12 + np.arange(ref.size) * REF / (1 + ppm * 1e-6)
    result = measure.phase_error(ref, div)
    assert result.ppm == pytest.approx(ppm, abs=1e-3)
    counted = measure.frequency(div[-33:]) / measure.frequency(ref[-33:])
    assert result.ppm == pytest.approx((counted - 1) * 1e6, abs=1e-3)


@pytest.mark.parametrize("window, index", [
    (np.linspace(80, 10, 33), 7),
    (np.linspace(10, 80, 33), 39),
    (np.where(np.arange(33) == 20, -90, 40), 27),
])
def test_lock_error_over_last_cycles(window, index):
    ref = reference()
    errors = np.zeros(ref.size)
    errors[0] = 300
    errors[7:] = window
    result = measure.phase_error(ref, ref + errors * 1e-12)
    assert result.lock_error == pytest.approx(abs(errors[index]) * 1e-12, abs=EXACT)
    assert result.worst == index


@pytest.mark.parametrize("damage", ["double", "half", "drop", "nan", "none", "short", "cycles0"])
def test_phase_error_rejects_bad_input(damage):
    ref = reference()
    div = ref + 50e-12
    cycles = 32
    if damage == "double":
        div = np.sort(np.concatenate([div, div + REF / 2]))
    elif damage == "half":
        div = div[::2]
    elif damage == "drop":
        div = np.delete(div, 12)
    elif damage == "nan":
        div[5] = np.nan
    elif damage == "none":
        div = None
    elif damage == "short":
        ref, div = ref[:20], div[:20]
    elif damage == "cycles0":
        cycles = 0
    with pytest.raises(ValueError):
        measure.phase_error(ref, div, cycles)


# worst

@pytest.mark.parametrize("values, index", [
    ([1, -5, 3], 1), ([-5, 1, 3], 0), ([1, 3, -5], 2), ([4, 4.5], 1), ([4.5, 4], 0),
    ([2, -3, 3], 1),
])
def test_worst_in_any_order(values, index):
    assert measure.worst(values) == (pytest.approx(abs(values[index])), index)


@pytest.mark.parametrize("values", [None, [], [1, np.nan], [[1, 2], [3, 4]]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# ripple at f_ref and the spur it gives

def test_ripple_of_a_sine_on_a_drift():
    time = sample_times(10 * REF, REF, steps=400)
    start = 0.37 * REF
    wave = 0.9 + 2e6 * time + 1.5e-3 * np.cos(2 * np.pi * (time - start) / REF + 0.4)
    found = measure.ripple(time, wave, 1 / REF, start, 8)
    assert found.amplitude == pytest.approx(1.5e-3, rel=1e-3)
    assert found.phase == pytest.approx(0.4, abs=2e-3)
    assert found.periods == 8


def test_ripple_of_a_pulse_train_is_its_fundamental():
    # pulses of 1 mV for 0.1 of each period: 2 h / pi sin(pi w / T) = 0.1967 mV
    time = sample_times(10 * REF, REF, steps=2000)
    wave = 0.9 + 1e-3 * (np.mod(time, REF) < 0.1 * REF)
    found = measure.ripple(time, wave, 1 / REF, 0.5 * REF, 8)
    assert found.amplitude == pytest.approx(2e-3 / np.pi * np.sin(0.1 * np.pi), rel=1e-3)


def test_ripple_reads_no_component_at_twice_f_ref():
    time = sample_times(10 * REF, REF, steps=400)
    wave = 0.9 + 1e-3 * np.sin(4 * np.pi * time / REF)
    assert measure.ripple(time, wave, 1 / REF, 0.5 * REF, 8).amplitude < 1e-6


def test_ripple_rejects_bad_input():
    time = sample_times(10 * REF, REF, steps=400)
    wave = 0.9 + 1e-3 * np.sin(2 * np.pi * time / REF)
    with pytest.raises(ValueError, match="past the record"):
        measure.ripple(time, wave, 1 / REF, 3 * REF, 8)
    with pytest.raises(ValueError, match="NaN"):
        measure.ripple(time, np.where(time > 5 * REF, np.nan, wave), 1 / REF, REF, 8)
    with pytest.raises(ValueError, match="samples"):
        measure.ripple(time, wave[:-3], 1 / REF, REF, 8)
    with pytest.raises(ValueError, match="increasing"):
        measure.ripple(time[::-1], wave, 1 / REF, REF, 8)
    with pytest.raises(ValueError, match="too few"):
        coarse = np.linspace(0, 10 * REF, 30)
        measure.ripple(coarse, np.sin(2 * np.pi * coarse / REF), 1 / REF, REF, 8)
    with pytest.raises(ValueError, match="positive integer"):
        measure.ripple(time, wave, 1 / REF, REF, 0)


def test_spur_from_ripple_known_level():
    # 100 MHz/V and 1 mV at 75 MHz: beta = 1.333e-3, each sideband 6.667e-4 of the carrier
    assert measure.spur_from_ripple(100e6, 1e-3, 75e6) == pytest.approx(-63.522, abs=1e-3)
    assert measure.spur_from_ripple(100e6, 2e-3, 75e6) == pytest.approx(-63.522 + 6.0206, abs=1e-3)
    assert measure.spur_from_ripple(100e6, 0.0, 75e6) == -np.inf


def test_spur_from_ripple_rejects_bad_input():
    for kv, amplitude, f_ref in ((-1e8, 1e-3, 75e6), (1e8, -1e-3, 75e6), (1e8, np.nan, 75e6), (1e8, 1e-3, 0.0),
                                 (1e8, None, 75e6)):
        with pytest.raises(ValueError):
            measure.spur_from_ripple(kv, amplitude, f_ref)


# settled frequency

def ring_edges(freq, start=0.0, count=12, chirp=0.0):
    """Rising edges of a ring at freq whose period changes by chirp (a fraction) each cycle."""
    periods = (1 / freq) * (1 + chirp) ** np.arange(count)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_settled_frequency_known_answer():
    edges = ring_edges(600e6, start=20e-9)
    assert measure.settled_frequency(edges, 10e-9, 1e-3) == pytest.approx(600e6, rel=1e-9)
    assert measure.settled_frequency(ring_edges(300e6), -1.0, 1e-3) == pytest.approx(300e6, rel=1e-9)


def test_settled_frequency_reads_only_after_start():
    early = ring_edges(400e6, count=10)
    late = ring_edges(600e6, start=early[-1] + 1 / 600e6, count=10)
    edges = np.concatenate([early, late])
    assert measure.settled_frequency(edges, early[-1] + 0.1e-9, 1e-3) == pytest.approx(600e6, rel=1e-9)


def test_settled_frequency_rejects_drift_either_way():
    for chirp in (1e-3, -1e-3):
        with pytest.raises(ValueError, match="drifts"):
            measure.settled_frequency(ring_edges(600e6, chirp=chirp), 0.0, 1e-3)
    assert measure.settled_frequency(ring_edges(600e6, chirp=1e-5), -1.0, 1e-3) == pytest.approx(600e6, rel=1e-3)


def test_settled_frequency_bad_input_fails():
    edges = ring_edges(600e6)
    with pytest.raises(ValueError):
        measure.settled_frequency(edges, edges[-2], 1e-3)
    with pytest.raises(ValueError):
        measure.settled_frequency(edges[::-1], 0.0, 1e-3)
    with pytest.raises(ValueError):
        measure.settled_frequency(np.append(edges, np.nan), 0.0, 1e-3)
    with pytest.raises(ValueError):
        measure.settled_frequency(None, 0.0, 1e-3)
    with pytest.raises(ValueError):
        measure.settled_frequency(edges, 0.0, 0.0)


# span

def test_span_known_answer_in_either_order():
    assert measure.span_pct([500.0, 600.0, 550.0]) == pytest.approx(20.0)
    assert measure.span_pct([600.0, 550.0, 500.0]) == pytest.approx(20.0)
    assert measure.span_pct([500.0, 1000.0]) == pytest.approx(100.0)
    assert measure.span_pct([1000.0, 500.0]) == pytest.approx(100.0)


def test_span_bad_input_fails():
    for values in ([600.0], [600.0, 0.0], [600.0, -1.0], [600.0, np.nan], "600 610", None):
        with pytest.raises(ValueError):
            measure.span_pct(values)
