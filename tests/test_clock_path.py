import pytest

from benches.clock_path import cnt_figures, count_periods

NS = 1e-9


def edges(duty=0.5, lsb_periods=4):
    """cnt at half of a 1 ns clock from 5 ns, ten periods, and the toggle flop at half of cnt."""
    return {"cnt0": 5 * NS, "cntn": 25 * NS, "cntfall": 5 * NS + duty * 2 * NS,
            "lsb0": 5.1 * NS, "lsbn": 5.1 * NS + 5 * lsb_periods * NS}


def test_cnt_at_half_the_clock_with_the_toggle_flop_at_half_of_cnt():
    got = cnt_figures(edges(), 1 * NS, 10)
    assert got["cnt_ratio"] == pytest.approx(2, rel=1e-9)
    assert got["cnt_duty_pct"] == pytest.approx(50, rel=1e-9)
    assert got["lsb_ratio"] == pytest.approx(2, rel=1e-9)


def test_a_toggle_flop_that_takes_every_other_edge_reads_four():
    assert cnt_figures(edges(lsb_periods=8), 1 * NS, 10)["lsb_ratio"] == pytest.approx(4, rel=1e-9)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_follows_the_high_time(duty):
    assert cnt_figures(edges(duty), 1 * NS, 10)["cnt_duty_pct"] == pytest.approx(100 * duty, rel=1e-9)


def test_a_fall_before_the_first_rise_wraps_by_one_period():
    v = {**edges(), "cntfall": 4.2 * NS}
    assert cnt_figures(v, 1 * NS, 10)["cnt_duty_pct"] == pytest.approx(60, rel=1e-9)


def test_a_missing_measure_fails():
    v = edges()
    del v["lsbn"]
    with pytest.raises(KeyError):
        cnt_figures(v, 1 * NS, 10)


@pytest.mark.parametrize("f_clk,span,periods", [(1e9, 50 * NS, 20), (570e6, 53.3 * NS, 12),
                                                (1.4e9, 53.33 * NS, 28)])
def test_count_periods_fit_the_run_and_are_even(f_clk, span, periods):
    assert count_periods(f_clk, span) == periods
