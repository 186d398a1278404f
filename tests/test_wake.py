import numpy as np
import pytest

from benches import osc_wake, pump_first

VDD = 1.8


def test_settled_after_takes_the_last_period_outside():
    periods = np.array([1.10, 1.05, 1.002, 1.0005, 1.004, 1.0, 1.0, 1.0, 1.0])
    middles = np.arange(periods.size, dtype=float)
    assert osc_wake.settled_after(middles, periods, 1.0, 0.3) == 5.0
    assert osc_wake.settled_after(middles, periods, 1.0, 1.0) == 2.0


def test_settled_after_is_nan_while_the_end_still_moves():
    periods = np.array([1.0, 1.0, 1.0, 1.0, 1.01, 1.0])
    assert np.isnan(osc_wake.settled_after(np.arange(6.0), periods, 1.0, 0.3))


def test_lock_run_goes_to_standby_and_wakes():
    text = osc_wake.case_lines(VDD, 11, "lock")
    assert "Istart" in text
    en = next(line for line in text.splitlines() if line.startswith("Ven"))
    levels = [float(value) for value in en[en.index("(") + 1:-1].split()[1::2]]
    assert levels == [VDD, VDD, 0, 0, VDD]
    # band 11 is bits 0, 1 and 3
    assert [f"Vb{bit} b{bit}_src 0 {VDD if bit in (0, 1, 3) else 0}" in text for bit in range(5)] == [True] * 5


def test_settled_run_starts_in_standby_without_a_kick():
    text = osc_wake.case_lines(VDD, 2, "settled")
    assert "Istart" not in text
    en = next(line for line in text.splitlines() if line.startswith("Ven"))
    assert [float(value) for value in en[en.index("(") + 1:-1].split()[1::2]] == [0, 0, VDD]


def test_periods_between_needs_edges():
    with pytest.raises(osc_wake.MeasureFailure):
        osc_wake.periods_between(np.array([1e-9, 2e-9]), 0, 1e-6)


def test_pump_case_presets_the_dump_only_when_asked():
    plain = pump_first.case_lines("tt", VDD, 100)
    preset = pump_first.case_lines("tt", VDD, 100, dump=0.86)
    assert "xcp.dump" not in plain
    assert "v(xcp.dump)=0.86000" in preset


def test_woken_pump_reference_starts_at_zero():
    text = pump_first.case_lines("ff_cold", VDD, 100, woken=True)
    iband = next(line for line in text.splitlines() if line.startswith("Iband"))
    assert iband.startswith(f"Iband vdd iband pwl({pump_first.WAKE:.6e} 0")


def test_per_cycle_reads_a_steady_charge():
    step = 10e-12
    time = np.arange(0, pump_first.IDLE + (pump_first.CYCLES + 0.5) * pump_first.PERIOD, step)
    refs = pump_first.ref_edges()
    columns = np.zeros((time.size, 10))
    columns[:, 0] = np.where(((time - pump_first.IDLE) % pump_first.PERIOD < pump_first.PERIOD / 2)
                             & (time >= pump_first.IDLE), VDD, 0.0)
    # a 10 uA pulse of 1 ns after each reference edge: 10 fC a cycle
    for edge in refs:
        columns[(time >= edge) & (time < edge + 1e-9), 2] = 10e-6
    charge, _, _ = pump_first.per_cycle(time, columns, VDD)
    assert charge.size == pump_first.CYCLES - 1
    assert charge == pytest.approx(np.full(charge.size, 10.0), rel=0.02)
