"""Known answers for the cal bench's measurements."""
import re
from dataclasses import replace

import numpy as np
import pytest

from benches import cal
from seiq.model import Fit, detector

T = cal.PERIOD
FIT = Fit.load(cal.BASE_FITS / "fit_tt.toml")


def square(rise, duty, periods=4, step=1e-12):
    """A 0..1 V square wave with 1 ps linear edges, rising at rise + k T."""
    time = np.arange(0, periods * T, step)
    phase = (time - rise) % T
    return time, (phase < duty * T).astype(float)


def test_window_edges_and_duty():
    time, wave = square(0.3e-9, 0.52)
    rise, fall = cal.window_edges(time, wave, 0.5, T, T)
    assert rise == pytest.approx(0.3e-9 + T, abs=1e-12)
    assert fall == pytest.approx(0.3e-9 + 0.52 * T, abs=1e-12) or fall == pytest.approx(0.3e-9 + 1.52 * T, abs=1e-12)
    assert cal.periodic_duty(rise, fall, T) == pytest.approx(52.0, abs=0.1)


def test_duty_when_the_fall_comes_first_in_the_window():
    # the window opens inside the high time, so the fall is found before the rise
    time, wave = square(0.0, 0.48)
    rise, fall = cal.window_edges(time, wave, 0.5, T + 0.2 * T, T)
    assert fall < rise
    assert cal.periodic_duty(rise, fall, T) == pytest.approx(48.0, abs=0.1)


def test_window_without_an_edge_fails():
    time = np.linspace(0, 4 * T, 4000)
    with pytest.raises(cal.MeasureFailure):
        cal.window_edges(time, np.zeros_like(time), 0.5, T, T)


def test_window_mean():
    time, wave = square(0.1e-9, 0.3)
    assert cal.window_mean(time, wave, T, 2 * T) == pytest.approx(0.3, abs=2e-3)
    ramp = np.linspace(0, 1, 101)
    assert cal.window_mean(np.linspace(0, 1, 101), ramp, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(cal.MeasureFailure):
        cal.window_mean(time, wave, 3 * T, 5 * T)


def quadrature(shift=None, duty=None):
    rises = {"i": 1e-9, "q": 1e-9 + T / 4, "ib": 1e-9 + T / 2, "qb": 1e-9 + 3 * T / 4}
    duties = {p: 50.0 for p in rises}
    rises.update(shift or {})
    duties.update(duty or {})
    return rises, duties


def test_exact_quadrature_has_no_error():
    duty_error, spacing_error, intervals = cal.phase_figures(*quadrature(), T)
    assert duty_error == pytest.approx(0, abs=1e-9)
    assert spacing_error == pytest.approx(0, abs=1e-6)
    assert intervals == pytest.approx([90, 90, 90, 90])


def test_one_degree_late_q():
    rises, duties = quadrature({"q": 1e-9 + T / 4 + T / 360})
    _, spacing_error, intervals = cal.phase_figures(rises, duties, T)
    assert spacing_error == pytest.approx(1.0, abs=1e-6)
    assert intervals[0] == pytest.approx(91) and intervals[1] == pytest.approx(89)


def test_swapped_i_and_q_is_a_large_error():
    rises, duties = quadrature({"i": 1e-9 + T / 4, "q": 1e-9})
    _, spacing_error, _ = cal.phase_figures(rises, duties, T)
    assert spacing_error == pytest.approx(270, abs=1e-6)


@pytest.mark.parametrize("first, second", [(51.0, 48.5), (48.5, 51.0)])
def test_worst_duty_in_either_order(first, second):
    _, duties = quadrature(duty={"i": first, "qb": second})
    duty_error, _, _ = cal.phase_figures(quadrature()[0], duties, T)
    assert duty_error == pytest.approx(1.5)


def test_missing_phase_fails():
    rises, duties = quadrature()
    del rises["ib"]
    with pytest.raises(cal.MeasureFailure):
        cal.phase_figures(rises, duties, T)


def test_code_table_known_answers():
    line = cal.code_table([4, 16, 28], [48.0, 50.0, 52.0])
    assert line[0] == pytest.approx(48 - 4 / 6) and line[31] == pytest.approx(52.5)
    bent = cal.code_table([4, 16, 28], [16.0, 256.0, 784.0])
    assert bent[10] == pytest.approx(100.0)
    assert len(cal.code_table([0, 31], [0.0, 31.0])) == 32


@pytest.mark.parametrize("codes, values", [([16], [1.0]), ([4, 4], [1.0, 2.0]), ([4, 16], [1.0]),
                                           ([4, 16, 28], [1.0, float("nan"), 2.0])])
def test_code_table_bad_input_fails(codes, values):
    with pytest.raises(cal.MeasureFailure):
        cal.code_table(codes, values)


def test_bisection_finds_the_trip_point():
    calls = []

    def decide(x):
        calls.append(x)
        return int(x < 3e-3)

    trip = cal.bisect_trip(decide, -16e-3, 16e-3, 6)
    assert trip == pytest.approx(3e-3, abs=0.26e-3)
    assert len(calls) == 6
    assert cal.bisect_trip(lambda x: int(x < -5e-3), -16e-3, 16e-3, 8) == pytest.approx(-5e-3, abs=0.2e-3)


@pytest.mark.parametrize("decide", [lambda x: 1, lambda x: 0, lambda x: int(x > 3e-3),
                                    lambda x: int(x > -3e-3), lambda x: int(x < 20e-3)])
def test_bisection_without_a_trip_point_fails(decide):
    with pytest.raises(cal.MeasureFailure):
        cal.bisect_trip(decide, -16e-3, 16e-3, 6)


SEGMENT_CODES = {"mid": (16, 16), "duty4": (4, 16), "duty28": (28, 16), "delay4": (16, 4), "delay28": (16, 28)}


def ideal_views(fit):
    """An ideal detector's outputs in every mode and segment of the first run."""
    views = {}
    for name, (duty, delay) in SEGMENT_CODES.items():
        codes = {**{f"duty_{p}": duty for p in ("i", "ib", "q", "qb")}, **{f"delay_{p}": delay for p in ("q", "ib", "qb")}}
        views[name] = {m: detector(fit, cal.pins_at(codes, m)) for m in range(7)}
    return views


def skewed(fit):
    """A fit with uneven intervals and trims of different slopes and bends."""
    duty = [cal.code_table([4, 16, 28], [48.0 + k * 0.1, 50.5, 52.0 + k * 0.2]) for k in range(4)]
    delay = [cal.code_table([4, 16, 28], [-18e-12 - k * 1e-12, 0.0, 17e-12 + k * 2e-12]) for k in range(3)]
    return replace(fit, duty_code=duty, delay_code=delay,
                   interval_uncal=[T / 4 + 2e-12, T / 4 - 3e-12, T / 4 + 4e-12, T / 4 - 3e-12])


def test_seen_fit_of_an_ideal_detector_is_the_fit():
    true = skewed(FIT)
    seen = cal.seen_fit(true, ideal_views(true), 0.0)
    assert seen.interval_uncal == pytest.approx(true.interval_uncal, abs=1e-16)
    for k in range(4):
        assert seen.duty_code[k] == pytest.approx(true.duty_code[k], abs=1e-9)
    for k in range(3):
        assert seen.delay_code[k] == pytest.approx(true.delay_code[k], abs=1e-16)
    assert cal.detector_offsets(true, ideal_views(true)["mid"]) == pytest.approx(
        {f"detector_offset_pct_mode{m}": 0.0 for m in range(4)}
        | {f"detector_offset_deg_mode{m}": 0.0 for m in range(4, 7)}, abs=1e-9)


def test_seen_fit_carries_a_detector_offset():
    true = skewed(FIT)
    views = ideal_views(true)
    for segment in views.values():
        segment[4] += 5e-12 * true.detector_gain[1]      # the detector reads Q and Qb 5 ps late together
        segment[2] += 0.2 * true.detector_gain[0]        # and the duty of Q 0.2% high
    seen = cal.seen_fit(true, views, 1e-3)
    for name, (duty, delay) in SEGMENT_CODES.items():
        codes = {**{f"duty_{p}": duty for p in ("i", "ib", "q", "qb")}, **{f"delay_{p}": delay for p in ("q", "ib", "qb")}}
        for mode in range(7):
            assert detector(seen, cal.pins_at(codes, mode)) == pytest.approx(views[name][mode] + 1e-3, abs=1e-7)
    offsets = cal.detector_offsets(true, views["mid"])
    assert offsets["detector_offset_pct_mode2"] == pytest.approx(0.2)
    assert offsets["detector_offset_deg_mode4"] == pytest.approx(360 * 5e-12 / T)
    assert offsets["detector_offset_deg_mode5"] == pytest.approx(0, abs=1e-9)


def test_deck_schedule_matches_the_bench():
    text = cal.DECK.read_text()
    period = re.search(r"^\.param period=(\S+)n$", text, re.M)
    start = re.search(r"^\.param tm=(\S+)n$", text, re.M)
    assert float(period.group(1)) * 1e-9 == pytest.approx(cal.PERIOD, rel=1e-9)
    assert float(start.group(1)) * 1e-9 == pytest.approx(cal.MID_START)
    assert re.search(r"^\.param first=0\.2n$", text, re.M) and cal.FIRST == 0.2e-9
    assert "Ven en 0 pwl(0 0 2n 0" in text and cal.EN_ON == 2e-9
    assert re.search(rf"^{cal.TRAN}$", text, re.M)
    later_stop = float(re.search(r"^tran \S+ (\S+)n ", cal.LATER_TRAN).group(1)) * 1e-9
    assert cal.MID_START + 2 * cal.SEGMENT < later_stop


def test_record_reads_samples_and_keeps_failures(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "cal"
    for number, text in ((1, "spacing_error_deg = 1.2\nduty_error_pct = 0.4\n"),
                         (2, "spacing_error_deg = 3.4\nduty_error_pct = 0.3\n"),
                         (10, "cal bench failed: no trip point\n"),
                         (11, "figures of the failed sample, not measured:\n  spacing_error_deg: 0.83\n"
                              "  fit_residual_lsb: 1.02\n  cpu_min: 3.5\ncal bench failed: residual\n")):
        (folder / f"tt_sample_{number}").mkdir(parents=True)
        (folder / f"tt_sample_{number}" / "command.log").write_text(text)
    samples, failed = cal.read_samples(tmp_path, "tt")
    assert sorted(samples) == [1, 2] and samples[2]["spacing_error_deg"] == 3.4
    assert failed == {10: "cal bench failed: no trip point",
                      11: "cal bench failed: residual (unchecked: spacing_error_deg 0.83, fit_residual_lsb 1.02)"}
    monkeypatch.setattr(cal, "RECORDS", tmp_path / "records")
    cal.write_record("tt", samples, failed, "signoff sim")
    text = (tmp_path / "records" / "cal_tt.txt").read_text()
    assert "sample 10 failed" in text and "spacing_error_deg: worst 3.4" in text and "not met" in text


def test_record_carries_the_verdict(tmp_path, monkeypatch):
    output = tmp_path / "sim.out"
    output.write_text("running 8 samples\n"
                      "row iq_spacing_error, met on the schematic: 1.4 deg (at most 3) at tt\n"
                      "row duty_error, not measured: 1 of 8 runs gave no value\n"
                      "Not a sign-off. Schematic of trim, obuf, qed, sacmp\n")
    verdict = cal.verdict_lines(output)
    assert verdict[0].startswith("row iq_spacing_error, met") and len(verdict) == 3
    monkeypatch.setattr(cal, "RECORDS", tmp_path / "records")
    samples = {1: {"spacing_error_deg": 1.4, "duty_error_pct": 0.4, "cpu_min": 3.5},
               2: {"spacing_error_deg": 0.9, "duty_error_pct": 0.6, "cpu_min": 2.5}}
    cal.write_record("tt", samples, {}, "signoff sim signoff/seiq.toml cal", verdict)
    text = (tmp_path / "records" / "cal_tt.txt").read_text()
    assert text.startswith("Written from the output of `signoff sim signoff/seiq.toml cal`")
    assert "row duty_error, not measured" in text and "2.50 to 3.50" in text


@pytest.mark.parametrize("text", ["", "running 8 samples\nNot a sign-off.\n"])
def test_verdict_without_a_row_fails(tmp_path, text):
    output = tmp_path / "sim.out"
    output.write_text(text)
    with pytest.raises(cal.MeasureFailure):
        cal.verdict_lines(output)


def test_verdict_file_missing_fails(tmp_path):
    with pytest.raises(OSError):
        cal.verdict_lines(tmp_path / "none.out")


def test_record_without_samples_fails(tmp_path):
    with pytest.raises(cal.MeasureFailure):
        cal.read_samples(tmp_path, "tt")


def test_reanchored_fit_meets_the_outputs_at_the_codes():
    fit = skewed(FIT)
    codes = {"duty_i": 9, "duty_ib": 20, "duty_q": 13, "duty_qb": 16, "delay_q": 21, "delay_ib": 11, "delay_qb": 6}
    views = {m: detector(fit, cal.pins_at(codes, m)) for m in range(7)}
    views[1] += 0.3 * fit.detector_gain[0]
    views[6] -= 2e-12 * fit.detector_gain[1]
    moved = cal.reanchored(fit, codes, views, -0.5e-3)
    for mode in range(7):
        assert detector(moved, cal.pins_at(codes, mode)) == pytest.approx(views[mode] - 0.5e-3, abs=1e-7)
    assert max(cal.residual_lsb(moved, codes, views, -0.5e-3)) < 1e-3
    assert max(cal.residual_lsb(fit, codes, views, -0.5e-3)) > 1
    # the slopes stay
    assert np.diff(moved.duty_code[1]) == pytest.approx(np.diff(fit.duty_code[1]))
    assert moved.delay_code == fit.delay_code


def test_last_search_balance():
    def step(mode, q, qb):
        return {"mode": mode, "delay_q": q, "delay_qb": qb}

    decisions = [step(4, 16, 16), step(4, 20, 16), step(5, 20, 16), step(6, 20, 16), step(6, 24, 12),
                 step(6, 22, 14)]
    assert cal.balanced_last_search(decisions, {"delay_q": 21, "delay_qb": 15})
    assert not cal.balanced_last_search(decisions, {"delay_q": 21, "delay_qb": 16})
    decisions[4] = step(6, 24, 16)
    assert not cal.balanced_last_search(decisions, {"delay_q": 21, "delay_qb": 15})
    assert not cal.balanced_last_search(decisions[:3], {"delay_q": 20, "delay_qb": 16})


def test_residual_beyond_a_code_step_fails():
    assert cal.check_residual([0.2, 0.57, 0.1]) == 0.57
    with pytest.raises(cal.MeasureFailure):
        cal.check_residual([0.2, 17.5, 0.1])
    with pytest.raises(cal.MeasureFailure):
        cal.check_residual([0.2, float("nan")])


def test_code_step_of_each_search():
    fit = replace(FIT, delay_code=[cal.code_table([4, 16, 28], [-24e-12, 0.0, 24e-12])] * 3,
                  duty_code=[cal.code_table([4, 16, 28], [47.6, 50.0, 52.4])] * 4,
                  interval_uncal=[T / 4] * 4)
    duty_step = 0.2 * fit.detector_gain[0]
    delay_step = 2e-12 * fit.detector_gain[1]
    steps = [cal.lsb_volts(fit, m) for m in range(7)]
    assert steps[:4] == pytest.approx([duty_step] * 4)
    # Ib sits in both averages of mode 5 and Q in both of mode 6
    assert steps[4:] == pytest.approx([delay_step, 2 * delay_step, 2 * delay_step])


def test_seen_rises_judged_by_their_error(monkeypatch):
    fit = skewed(FIT)
    targets = [detector(fit, cal.pins_at(cal.MID_CODES, m)) for m in (4, 5, 6)]
    solve = cal.optimize.fsolve

    def no_progress(*args, **kwargs):
        rises, info, _, _ = solve(*args, **kwargs)
        return rises, info, 5, "The iteration is not making good progress"

    monkeypatch.setattr(cal.optimize, "fsolve", no_progress)
    rises = cal.seen_rises(fit, targets)
    assert rises == pytest.approx(np.cumsum(fit.interval_uncal[:3]), abs=1e-18)
    with pytest.raises(cal.MeasureFailure):
        cal.seen_rises(fit, [float("nan"), targets[1], targets[2]])


# the ring's own phases

def ring_waves(leads_deg, duties, cycles=8, period=T, edge=100e-12):
    """Trapezoid phases crossing 0.9 V a lead after I's edge, high for their duty."""
    time = np.linspace(0, cal.RING_READ + cycles * period, 40001)
    columns = []
    for lead, duty in zip(leads_deg, duties):
        high = duty / 100 * period
        corners = [0, edge / 2, high - edge / 2, high + edge / 2, period - edge / 2, period]
        phase = np.mod(time - 0.3e-9 - lead / 360 * period, period)
        columns.append(1.8 * np.interp(phase, corners, [0.5, 1, 1, 0, 0, 0.5]))
    return time, np.column_stack(columns)


def test_ring_phases_known_intervals_and_duties():
    time, waves = ring_waves([0, 87.6, 180.3, 267.3], [50, 49, 51, 50.5])
    intervals, duty, freq = cal.ring_phases(time, waves, 1.8)
    assert intervals == pytest.approx([87.6, 92.7, 87.0, 92.7], abs=0.02)
    assert [duty[p] for p in cal.RING_PHASES] == pytest.approx([50, 49, 51, 50.5], abs=0.02)
    assert freq == pytest.approx(1 / T, rel=1e-4)


def test_ring_phases_without_enough_cycles_fail():
    time, waves = ring_waves([0, 90, 180, 270], [50] * 4, cycles=2)
    with pytest.raises(cal.MeasureFailure, match="rising edges"):
        cal.ring_phases(time, waves, 1.8)


def test_source_params_known_leads_and_widths():
    text, leads, widths = cal.source_params([87.6, 92.7, 87.0, 92.7], {"i": 50, "q": 49, "ib": 51, "qb": 50.5})
    assert leads["i"] == 0.0 and leads["q"] == pytest.approx(87.6 / 360 * T)
    assert leads["qb"] == pytest.approx(267.3 / 360 * T)
    assert widths["q"] == pytest.approx(0.49 * T - cal.EDGE) and widths["ib"] == pytest.approx(0.51 * T - cal.EDGE)
    assert float(re.search(r"width_q=(\S+)", text).group(1)) == pytest.approx(widths["q"], rel=1e-6)
    assert float(re.search(r"lead_ib=(\S+)", text).group(1)) == pytest.approx(180.3 / 360 * T, rel=1e-6)


@pytest.mark.parametrize("intervals, duty", [
    ([90, 90, 90], {"i": 50, "q": 50, "ib": 50, "qb": 50}),
    ([90, 90, 90, 80], {"i": 50, "q": 50, "ib": 50, "qb": 50}),
    ([90, 90, 90, 90], {"i": 50, "q": 95, "ib": 50, "qb": 50}),
])
def test_source_params_reject_bad_phases(intervals, duty):
    with pytest.raises(cal.MeasureFailure):
        cal.source_params(intervals, duty)


def test_deck_takes_the_ring_phases():
    text = cal.DECK.read_text()
    assert ".include ring_phases.spice" in text
    for phase in ("q", "ib", "qb"):
        assert f"{{first+lead_{phase}}}" in text and f"{{width_{phase}}}" in text
