"""Known answers for the two-run loop bench's own measurements."""
import numpy as np
import pytest

from benches.loop_two_run import (FIT_CYCLES, FIT_SETTLE, FIT_SETTLE_PER_V, FIT_STEP_V, F_TARGET,
                                  PREROLL_CYCLES, T_RELEASE, TRANSISTOR_CYCLES, TRANSISTOR_START_PS,
                                  CheckFailure, counts_per_cycle, div_counts, early_edges, fit_levels, level_frequency,
                                  lock_vctrl, release_place, transistor_edges, vctrl_ripple)

T_REF = 1 / 75e6
T_OUT = T_REF / 8


def edges(start, count, period):
    return start + period * np.arange(count)


def test_eight_counts_with_reference_on_an_output_edge():
    out = edges(0.0, 100, T_OUT)
    ref = edges(2 * T_OUT, 10, T_REF)          # every reference edge lands on an output edge
    assert counts_per_cycle(ref, out) == [8] * 9


def test_a_cycle_with_seven_shows():
    # seven output periods stretched over the fourth reference cycle, eight in every other
    parts = [edges(k * T_REF, 8, T_OUT) for k in range(3)]
    parts.append(edges(3 * T_REF, 7, T_REF / 7))
    parts += [edges(k * T_REF, 8, T_OUT) for k in range(4, 12)]
    out = np.concatenate(parts)
    ref = edges(0.4 * T_OUT, 10, T_REF)
    assert counts_per_cycle(ref, out) == [8, 8, 8, 7, 8, 8, 8, 8, 8]


def test_double_rate_is_sixteen():
    out = edges(0.0, 200, T_OUT / 2)
    ref = edges(0.3 * T_OUT, 10, T_REF)
    assert counts_per_cycle(ref, out) == [16] * 9


@pytest.mark.parametrize("ref, out", [([], [1e-9, 2e-9]), ([1e-9, 2e-9], []), ([0.0, 1.0], [0.5, 0.6])])
def test_missing_edges_fail(ref, out):
    with pytest.raises(ValueError):
        counts_per_cycle(ref, out)


def test_div_counts_see_a_slip_between_div_edges():
    # one output edge too many in the third div period and one too few in the fourth
    regular = edges(0.0, 40, T_OUT)
    out = np.sort(np.concatenate([regular[regular != regular[28]], [20.2 * T_OUT]]))
    div = edges(0.5 * T_OUT, 5, T_REF)
    assert div_counts(div, out) == [8, 8, 9, 7]
    assert div_counts(div[:2], edges(0.0, 30, T_OUT / 2)) == [16]


def test_transistor_edges_step_the_reference_on_the_first_counted_edge():
    lag, release = 13.5e-9, T_RELEASE + 0.3e-9
    ref = transistor_edges(lag, release)
    first = len(early_edges()) + 1 + PREROLL_CYCLES
    after = np.array(ref[first - PREROLL_CYCLES:])
    placed = after - release - T_REF * np.arange(1, after.size + 1) - (lag - T_REF)
    assert ref[first - PREROLL_CYCLES - 1] == release
    assert placed[:PREROLL_CYCLES] == pytest.approx(np.zeros(PREROLL_CYCLES), abs=1e-18)
    assert placed[PREROLL_CYCLES:] == pytest.approx(np.full(TRANSISTOR_CYCLES + 1, -TRANSISTOR_START_PS * 1e-12))
    assert all(t < release for t in ref[:first - PREROLL_CYCLES - 1])


def test_lock_vctrl_solves_the_fitted_curve():
    # f = 560 MHz + 100 MHz/V (v - 0.5) + 50 MHz/V^2 (v - 0.5)^2 reaches 600 MHz at v = 0.8292
    coeffs = np.polyfit([0.6, 0.8, 1.0], [560e6 + 100e6 * (v - 0.5) + 50e6 * (v - 0.5) ** 2
                                          for v in (0.6, 0.8, 1.0)], 2)
    v = lock_vctrl(coeffs, 0.6, 1.0)
    assert np.polyval(coeffs, v) == pytest.approx(F_TARGET, rel=1e-9)
    assert v == pytest.approx(0.5 + (-100 + np.sqrt(100 ** 2 + 4 * 50 * 40)) / 100, abs=1e-6)


def test_lock_vctrl_out_of_reach_fails():
    coeffs = np.polyfit([0.6, 0.8, 1.0], [500e6, 510e6, 520e6], 2)
    with pytest.raises(RuntimeError):
        lock_vctrl(coeffs, 0.6, 1.0)


def test_fit_levels_wait_in_proportion_to_the_step():
    levels = fit_levels(0.9)
    assert [round(level[0], 6) for level in levels] == [0.9, 0.9 - FIT_STEP_V, 0.9 + FIT_STEP_V]
    waits = [level[2] - level[1] for level in levels[1:]]
    assert waits == pytest.approx([FIT_SETTLE + FIT_SETTLE_PER_V * FIT_STEP_V,
                                   FIT_SETTLE + FIT_SETTLE_PER_V * 2 * FIT_STEP_V])
    assert all(a[3] == b[1] for a, b in zip(levels, levels[1:]))


def divider_pattern(count, start=0.0, trend=0.0):
    """Ring edges whose periods repeat a pattern of eight, as the running divider makes them, times
    a slow trend per period."""
    pattern = T_OUT * (1 + 3e-4 * np.sin(2 * np.pi * np.arange(count) / 8))
    periods = pattern * (1 + trend) ** np.arange(count)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_level_frequency_averages_out_the_divider_pattern():
    ring = divider_pattern(40)
    level = (0.9, 0.0, ring[3], ring[-1] + 0.1 * T_OUT)
    freq, drift = level_frequency(ring, level, 0)
    assert freq == pytest.approx(F_TARGET, rel=5e-5)
    assert abs(drift) < 1e-6


def test_level_frequency_sees_a_moving_ring():
    ring = divider_pattern(40, trend=-5e-5)
    _, drift = level_frequency(ring, (0.9, 0.0, ring[3], ring[-1] + 0.1 * T_OUT), 0)
    assert drift == pytest.approx(FIT_CYCLES // 2 * 5e-5, rel=0.05)


def test_level_frequency_reads_through_edge_scatter():
    # 0.57 ps of white scatter on every edge of a settled ring, as the fit run's 35 ps steps give
    rng = np.random.default_rng(7)
    worst = 0.0
    for _ in range(50):
        ring = divider_pattern(40) + rng.normal(0.0, 0.57e-12, 41)
        _, drift = level_frequency(ring, (0.9, 0.0, ring[3], ring[-1] + 0.1 * T_OUT), 0)
        worst = max(worst, abs(drift))
    assert worst < 150e-6
    ring = divider_pattern(40, trend=-2e-5) + rng.normal(0.0, 0.57e-12, 41)
    _, drift = level_frequency(ring, (0.9, 0.0, ring[3], ring[-1] + 0.1 * T_OUT), 0)
    assert drift == pytest.approx(FIT_CYCLES // 2 * 2e-5, abs=100e-6)


def test_level_frequency_short_level_fails():
    ring = divider_pattern(FIT_CYCLES - 2)
    with pytest.raises(CheckFailure):
        level_frequency(ring, (0.9, 0.0, 0.0, ring[-1] + 0.1 * T_OUT), 0)


def release_waves(ready_at, clock_period=1.2e-9, clock_first=0.1e-9):
    time = np.arange(0, 12e-9, 5e-12)
    clock = np.where(((time - clock_first) % clock_period) < clock_period / 2, 1.8, 0.0)
    clock[time < clock_first] = 0.0
    ready = np.where(time >= ready_at, 1.8, 0.0)
    return time, ready, clock


def test_release_place_just_after_a_clock_rise():
    # clock rises at 0.1 + 1.2 k ns; ready at 3.9 ns is 0.2 ns after the rise at 3.7 ns
    time, ready, clock = release_waves(3.9e-9)
    place, move = release_place(time, ready, clock, 1.8, 2e-9)
    assert place == pytest.approx(0.2 / 1.2, abs=0.01)
    assert 3.9e-9 + move == pytest.approx(3.7e-9 + 0.6e-9, abs=10e-12)


def test_release_place_without_ready_fails():
    time, _, clock = release_waves(3.9e-9)
    with pytest.raises(CheckFailure):
        release_place(time, np.zeros_like(time), clock, 1.8, 2e-9)


# vctrl's ripple in the ten cycles

def pump_kicks(ref, stop, step=5e-12, height=2e-3, tau=3e-9, slope=1e5):
    """vctrl jumping by height at each reference edge and decaying on tau, on a slow ramp."""
    time = np.arange(0.0, stop, step)
    since = np.mod(time - ref[0], T_REF)
    return time, 0.9 + slope * time + height * np.exp(-since / tau) * (time >= ref[0])


def test_vctrl_ripple_is_the_fundamental_of_the_kicks():
    ref = edges(20e-9, 11, T_REF)
    time, vctrl = pump_kicks(ref, ref[-1] + 0.6 * T_REF)
    found = vctrl_ripple(time, vctrl, ref)
    omega, tau = 2 * np.pi / T_REF, 3e-9
    expected = 2 * 2e-3 / T_REF * (1 - np.exp(-T_REF / tau)) / np.hypot(1 / tau, omega)
    assert found.periods == TRANSISTOR_CYCLES
    assert found.amplitude == pytest.approx(expected, rel=2e-3)
    # twice the kick, twice the ripple
    time, vctrl = pump_kicks(ref, ref[-1] + 0.6 * T_REF, height=4e-3)
    assert vctrl_ripple(time, vctrl, ref).amplitude == pytest.approx(2 * expected, rel=2e-3)


def test_vctrl_ripple_of_a_short_run_fails():
    ref = edges(20e-9, 2, T_REF)
    time, vctrl = pump_kicks(ref, ref[0] + 1.2 * T_REF)
    with pytest.raises(CheckFailure):
        vctrl_ripple(time, vctrl, ref)
