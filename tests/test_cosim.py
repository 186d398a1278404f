import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from benches import logic
from benches.logic import judge, summarize
from seiq.cosim import CODES, Harness, best_band, drift_room, locked_in_frequency, residuals
from seiq.model import Fit, Ring

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 600e6


def flat_fit():
    fit = Fit.load("tests/cases/fit_tt.toml")
    fit.duty_code = [[50 + 0.15 * (c - 16) for c in range(32)] for _ in range(4)]
    fit.delay_code = [[1e-12 * (c - 16) for c in range(32)] for _ in range(3)]
    fit.interval_uncal = [PERIOD / 4] * 4
    return fit


def mid():
    return {name: 16 for name in CODES}


def test_residuals_at_mid_code_are_zero():
    duty, spacing = residuals(flat_fit(), mid())
    assert duty == pytest.approx(0, abs=1e-9)
    assert spacing == pytest.approx(0, abs=1e-9)


def test_delay_code_moves_one_interval():
    codes = {**mid(), "delay_q": 21}
    duty, spacing = residuals(flat_fit(), codes)
    assert duty == pytest.approx(0, abs=1e-9)
    assert spacing == pytest.approx(5e-12 / PERIOD * 360, rel=1e-6)


def test_duty_code_moves_the_rising_edge_earlier():
    # duty_i 4 codes up is 0.6% wider about its centre, so I rises 0.3% of a period (1.08 deg) early
    codes = {**mid(), "duty_i": 20}
    duty, spacing = residuals(flat_fit(), codes)
    assert duty == pytest.approx(0.6, rel=1e-6)
    assert spacing == pytest.approx(1.08, rel=1e-6)

    # Q 5 ps later lengthens I->Q further, 5 ps earlier restores it
    _, spacing = residuals(flat_fit(), {**codes, "delay_q": 21})
    assert spacing == pytest.approx(2.16, rel=1e-6)
    _, spacing = residuals(flat_fit(), {**codes, "delay_q": 11})
    assert spacing == pytest.approx(1.08, rel=1e-6)


@pytest.mark.parametrize("first,second", [("duty_i", "duty_qb"), ("duty_qb", "duty_i")])
def test_residuals_take_the_worst_phase_in_either_order(first, second):
    codes = {**mid(), first: 26, second: 18}
    duty, _ = residuals(flat_fit(), codes)
    assert duty == pytest.approx(1.5, rel=1e-6)


def test_residuals_need_every_code():
    codes = mid()
    del codes["delay_ib"]
    with pytest.raises(KeyError):
        residuals(flat_fit(), codes)
    with pytest.raises(IndexError):
        residuals(flat_fit(), {**mid(), "duty_q": 40})


def harness(lock, freq):
    return SimpleNamespace(lock=lock, cycle=SimpleNamespace(mean_freq=freq),
                           fit=SimpleNamespace(n=8), plant=SimpleNamespace(f_ref=75e6))


@pytest.mark.parametrize("ppm,expected", [(99, True), (-99, True), (101, False), (-101, False)])
def test_lock_needs_frequency_within_100_ppm(ppm, expected):
    assert locked_in_frequency(harness(1, 600e6 * (1 + ppm * 1e-6))) is expected


def test_lock_needs_the_flag():
    assert not locked_in_frequency(harness(0, 600e6))


def test_best_band_is_nearest_at_vmid():
    fit = Fit.load("tests/cases/fit_typed_tt.toml")
    assert best_band(fit) == 5
    assert best_band(fit, fit.band_freq[0][1] / 8) == 0


def linear_fit():
    # 600 MHz at vmid on band 10, 100 MHz/V, 3% a band; the window 0.35 V either side of vmid
    fit = Fit.load("tests/cases/fit_tt.toml")
    fit.band_vctrl = [0.45, 0.9, 1.35]
    fit.band_freq = [[600e6 * 1.03 ** (b - 10) + 100e6 * (v - 0.9) for v in fit.band_vctrl] for b in range(32)]
    fit.vmid, fit.vlow, fit.vhigh = 0.9, 0.55, 1.25
    return fit


def test_drift_room_of_a_band_above_the_target():
    # band 10 runs at 565 MHz at vlow, so 580 MHz allows 580/565 - 1 of upward drift
    assert drift_room(linear_fit(), 10, 580e6) == pytest.approx(580 / 565 - 1, rel=1e-9)


def test_drift_room_of_a_band_below_the_target():
    # band 10 runs at 635 MHz at vhigh, so 620 MHz allows 1 - 620/635 of downward drift
    assert drift_room(linear_fit(), 10, 620e6) == pytest.approx(1 - 620 / 635, rel=1e-9)


@pytest.mark.parametrize("band,expected", [(9, 1 - 600 / (600 / 1.03 + 35)), (11, 600 / (618 - 35) - 1)])
def test_drift_room_of_either_neighbour(band, expected):
    assert drift_room(linear_fit(), band, 600e6) == pytest.approx(expected, rel=1e-9)


def lines(*entries):
    return [json.dumps(entry) for entry in entries]


def test_summary_counts_failed_and_missing_cases():
    failed, details, unknown = summarize(
        lines({"case": "a", "pass": True, "detail": ""}, {"case": "b", "pass": False, "detail": "x"},
              {"reset": ["lock"]}), cases=("a", "b", "c"))
    assert failed == ["b", "c"]
    assert unknown == ["lock"]


def test_summary_without_reset_record_is_undecided():
    _, _, unknown = summarize(lines({"case": "a", "pass": True, "detail": ""}), cases=("a",))
    assert unknown is None


def test_summary_rejects_garbled_input():
    with pytest.raises(json.JSONDecodeError):
        summarize(["{case: a"], cases=("a",))
    with pytest.raises(ValueError):
        summarize(lines({"case": "z", "pass": True, "detail": ""}), cases=("a",))


def test_judge_counts_only_the_cases_not_listed():
    cases = ("a", "b", "c", "d")
    listed = {"b": "reason b", "d": "reason d"}
    # the failed cases come back in the order of the cases, whatever order they are given in
    for failed in (["a", "b", "c"], ["c", "b", "a"]):
        counted, missed, mended = judge(failed, cases, listed, known=cases)
        assert (counted, missed, mended) == (["a", "c"], ["b"], ["d"])
    assert judge(["d", "b"], cases, listed, known=cases) == ([], ["b", "d"], [])
    assert judge(["b", "d"], cases, listed, known=cases) == ([], ["b", "d"], [])
    assert judge([], cases, {}, known=cases) == ([], [], [])


def test_judge_of_a_part_of_the_cases_leaves_the_other_listed_names_alone():
    assert judge(["b"], ("a", "b"), {"b": "x", "d": "y"}, known=("a", "b", "c", "d")) == ([], ["b"], [])


@pytest.mark.parametrize("failed, listed", [
    (["a"], {"z": "not a case"}),
    (["z"], {}),
    (["a", "b", "z"], {"b": "x"}),
])
def test_judge_rejects_a_name_that_is_not_a_case(failed, listed):
    with pytest.raises(ValueError, match="not a case"):
        judge(failed, ("a", "b", "c"), listed, known=("a", "b", "c"))


def test_the_bench_list_of_misses_names_its_cases():
    assert set(logic.LISTED_MISSES) <= set(logic.CASES) and all(logic.LISTED_MISSES.values())
    assert judge([], logic.CASES) == ([], [], list(logic.LISTED_MISSES))


def ring_pins(osc_en):
    return {"band": 7, "osc_en": osc_en, "cp_en": 0, "pre": 1, "div_rst_n": 1, "bias_fast": 1}


def test_balanced_ring_starts_only_after_enable_is_cycled():
    harness = Harness(None, Fit.load("tests/cases/fit_tt.toml"), balanced_starts=1)
    harness.apply(ring_pins(1), ring_pins(0))
    assert harness.plant.ring_on_at is None
    harness.apply(ring_pins(1), ring_pins(1))
    assert harness.plant.ring_on_at is None
    harness.apply(ring_pins(0), ring_pins(1))
    harness.apply(ring_pins(1), ring_pins(0))
    assert harness.plant.ring_on_at == pytest.approx(harness.fit.ring_start)


def test_ring_that_never_starts_gives_no_edges():
    harness = Harness(None, Fit.load("tests/cases/fit_tt.toml"), balanced_starts=math.inf)
    for _ in range(3):
        harness.apply(ring_pins(0), ring_pins(1))
        harness.apply(ring_pins(1), ring_pins(0))
        for _ in range(4):
            assert not harness.plant.ref_cycle().count_edges
    assert harness.ring_starts == 3


def test_normal_ring_counts_after_its_start():
    harness = Harness(None, Fit.load("tests/cases/fit_tt.toml"))
    harness.apply(ring_pins(1), ring_pins(0))
    for _ in range(8):
        edges = len(harness.plant.ref_cycle().count_edges)
    expected = harness.plant.frequency() / harness.fit.count_divide / harness.plant.f_ref
    assert abs(edges - expected) <= 1


def test_static_span_of_a_linear_drift_on_the_typed_fit():
    from benches.logic_cases import static_span
    fit = dataclasses.replace(Fit.load(CASES / "fit_typed_tt.toml"), drift_band=5, drift_temp=27.0,
                              drift_temps=[-40.0, 27.0, 125.0], drift_freq=[559.8e6, 600e6, 658.8e6],
                              drift_per_c=1e-3, drift_per_c2=0.0)
    fit.check()
    ring = Ring(fit)
    rise = 600e6 / ring.frequency(5, fit.vlow) - 1
    fall = 1 - 600e6 / ring.frequency(5, fit.vhigh)
    low, high = static_span(fit, 5)
    # the table's rise reaches vlow first on this band, its fall vhigh later
    assert high == pytest.approx(27 + rise / 1e-3, abs=0.11)
    assert low == pytest.approx(27 - fall / 1e-3, abs=0.11)
    assert high - 27 < 27 - low
    # a falling term swaps the sides
    low, high = static_span(dataclasses.replace(fit, drift_per_c=-1e-3), 5)
    assert high == pytest.approx(27 + fall / 1e-3, abs=0.11) and low == pytest.approx(27 - rise / 1e-3, abs=0.11)
