import numpy as np
import pytest

from benches import fine_step

HELD, STEP, END = 100e-9, 130e-9, 230e-9


def edges_for(period_at, stop=END + 5e-9):
    """Rising edges of a ring whose period follows period_at(time)."""
    edges = [90e-9]
    while edges[-1] < stop:
        edges.append(edges[-1] + period_at(edges[-1]))
    return np.array(edges)


def settling(tau, ring_hz=0.0):
    """500 MHz stepping to 520 MHz at STEP with time constant tau, ringing at ring_hz if set."""
    def period(time):
        if time < STEP:
            return 1 / 500e6
        t = time - STEP
        shape = np.exp(-t / tau) * (np.cos(2 * np.pi * ring_hz * t) if ring_hz else 1.0)
        return 1 / (520e6 - 20e6 * shape)
    return period


def test_first_order_step_settles_at_its_log_time():
    found = fine_step.step_response(edges_for(settling(5e-9)), HELD, STEP, END)
    assert found["f_before"] == pytest.approx(500e6, rel=1e-6)
    assert found["f_after"] == pytest.approx(520e6, rel=1e-4)
    # 20 MHz of step falls to 0.1% of 520 MHz after 5 ns x ln(20 / 0.52)
    assert found["settle"] == pytest.approx(5e-9 * np.log(20 / 0.52), abs=2.5e-9)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert found["spread_pct"] < 0.1 and found["held_spread_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ringing_step_shows_its_overshoot():
    found = fine_step.step_response(edges_for(settling(10e-9, 75e6)), HELD, STEP, END)
    slow = fine_step.step_response(edges_for(settling(10e-9)), HELD, STEP, END)
    assert found["overshoot_pct"] > 30
    assert slow["overshoot_pct"] < 1
    assert found["settle"] > slow["settle"] * 0.8


def test_falling_step_is_measured_the_same_way():
    def period(time):
        return 1 / 520e6 if time < STEP else 1 / (500e6 + 20e6 * np.exp(-(time - STEP) / 5e-9))
    found = fine_step.step_response(edges_for(period), HELD, STEP, END)
    assert found["f_after"] < found["f_before"]
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=0.1)


def test_unsettled_or_short_runs_fail():
    ringing = edges_for(settling(1e-6, 75e6))
    with pytest.raises(fine_step.StepFailure, match="settles"):
        fine_step.step_response(ringing, HELD, STEP, END)
    steady = edges_for(settling(5e-9))
    with pytest.raises(fine_step.StepFailure, match="before the step"):
        fine_step.step_response(steady, STEP - 15e-9, STEP, END)
    with pytest.raises(fine_step.StepFailure, match="after the step"):
        fine_step.step_response(steady[steady < STEP + 20e-9], HELD, STEP, END)
    with pytest.raises(fine_step.StepFailure, match="did not move"):
        fine_step.step_response(edges_for(lambda time: 2e-9), HELD, STEP, END)
