"""Known answers for the two-run loop bench's own measurements."""
import numpy as np
import pytest

from benches.loop_two_run import F_TARGET, counts_per_cycle, lock_vctrl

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
