"""Known answers for the loop model and the plant that the logic runs against."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from seiq.loopfit import cycle_frequency, step_error
from seiq.model import (DriftAbsent, Fit, Loop, Plant, Ring, detector, intervals, settling_from_frequency,
                        settling_time, step_agreement_pct, step_run, wake)

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def typed(**changes):
    return dataclasses.replace(Fit.load(CASES / "fit_typed_tt.toml"), **changes)


def measured(corner):
    return Fit.load(CASES / f"fit_{corner}.toml")


def locked(fit, cycles=400, band=5, seed=1):
    plant = wake(fit, band, seed)
    last = []
    for k in range(cycles):
        # clr every fourth period, as the logic reads miss
        plant.apply({"clr": int(k % 4 == 0)})
        last.append(plant.ref_cycle())
    plant.apply({"clr": 0})
    return plant, last


# fit files

def test_typed_fits_load_and_round_trip(tmp_path):
    for corner in CORNERS:
        fit = Fit.load(CASES / f"fit_{corner}.toml")
        assert fit.corner == corner
        fit.dump(tmp_path / "again.toml", "round trip")
        assert Fit.load(tmp_path / "again.toml") == fit


def test_fit_with_a_missing_key_fails(tmp_path):
    text = (CASES / "fit_tt.toml").read_text()
    (tmp_path / "short.toml").write_text("\n".join(l for l in text.splitlines() if not l.startswith("icp ")))
    with pytest.raises(ValueError, match="icp"):
        Fit.load(tmp_path / "short.toml")


def test_one_band_fit_steps_as_the_whole_table_and_refuses_other_bands(tmp_path):
    # the loop bench's fit: the preset band's row alone, every other row and the trims not measured
    whole = measured("tt")
    band = 12
    rows = np.full((32, len(whole.band_vctrl)), np.nan)
    rows[band] = whole.band_freq[band]
    nan = [[math.nan] * 32]
    alone = dataclasses.replace(whole, band_freq=rows.tolist(), duty_code=nan * 4, delay_code=nan * 3)
    alone.check()
    assert alone.loop(band).kv == whole.loop(band).kv
    assert step_run(alone, 0.02, band=band, lock_cycles=50, cycles=50)["div_edges"] == \
        pytest.approx(step_run(whole, 0.02, band=band, lock_cycles=50, cycles=50)["div_edges"], rel=0, abs=0)
    with pytest.raises(ValueError, match="band 13 was not measured"):
        Ring(alone).frequency(12.5, 0.9)
    with pytest.raises(ValueError, match="not measured"):
        alone.loop()
    alone.dump(tmp_path / "alone.toml")
    with pytest.raises(ValueError, match="band_freq holds values that were not measured"):
        Fit.load(tmp_path / "alone.toml")


def test_fit_with_a_short_band_table_fails(tmp_path):
    fit = typed(band_freq=typed().band_freq[:31])
    fit.dump(tmp_path / "bands.toml")
    with pytest.raises(ValueError):
        Fit.load(tmp_path / "bands.toml")


def test_fit_with_an_unknown_key_fails(tmp_path):
    (tmp_path / "extra.toml").write_text((CASES / "fit_tt.toml").read_text() + "icp_typo = 1.0\n")
    with pytest.raises(ValueError, match="icp_typo"):
        Fit.load(tmp_path / "extra.toml")


def test_garbled_fit_file_fails(tmp_path):
    (tmp_path / "garbled.toml").write_text("corner = tt\nicp = \n")
    with pytest.raises(Exception):
        Fit.load(tmp_path / "garbled.toml")


# drift term

# 600 MHz at 27 C, 1e-3/C and 2e-6/C^2: 1 - 0.067 + 0.008978 at -40 C, 1 + 0.098 + 0.019208 at 125 C
DRIFT = {"drift_band": 6, "drift_temp": 27.0, "drift_temps": [-40.0, 27.0, 125.0],
         "drift_freq": [565186800.0, 600e6, 670324800.0], "drift_per_c": 1e-3, "drift_per_c2": 2e-6}
# the same kind of term from the cold end, its middle point at the range's middle
DRIFT_COLD = {"drift_band": 2, "drift_temp": -40.0, "drift_temps": [-40.0, 42.5, 125.0],
              "drift_freq": [594e6, 594e6 * (1 + 2e-4 * 82.5 - 5e-7 * 82.5 ** 2), 594e6 * (1 + 2e-4 * 165 - 5e-7 * 165 ** 2)],
              "drift_per_c": 2e-4, "drift_per_c2": -5e-7}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_fits_carry_a_drift_term_over_the_range(corner):
    fit = measured(corner)
    fit.check()
    assert fit.drift(fit.drift_temp) == 0.0
    assert (fit.drift_temps[0], fit.drift_temps[-1]) == (-40.0, 125.0)
    f0 = fit.drift_freq[fit.drift_temps.index(fit.drift_temp)]
    for temp, freq in zip(fit.drift_temps, fit.drift_freq):
        assert fit.drift(temp) == pytest.approx(freq / f0 - 1, abs=1e-9)


def test_a_fit_without_a_drift_term_fails_loudly():
    with pytest.raises(DriftAbsent, match="no measured drift term"):
        typed().drift(27.0)


def test_drift_term_known_answer_and_round_trip(tmp_path):
    fit = typed(**DRIFT)
    fit.check()
    assert fit.drift(27.0) == 0.0
    assert fit.drift(77.0) == pytest.approx(1e-3 * 50 + 2e-6 * 2500)
    assert fit.drift(-23.0) == pytest.approx(-1e-3 * 50 + 2e-6 * 2500)
    fit.dump(tmp_path / "drift.toml")
    assert Fit.load(tmp_path / "drift.toml") == fit
    with pytest.raises(ValueError, match="junction range"):
        fit.drift(126.0)


def test_drift_term_from_the_cold_end_through_unequal_points(tmp_path):
    fit = typed(**DRIFT_COLD)
    fit.dump(tmp_path / "cold.toml")
    fit = Fit.load(tmp_path / "cold.toml")
    assert fit.drift(-40.0) == 0.0
    assert fit.drift(42.5) == pytest.approx(2e-4 * 82.5 - 5e-7 * 82.5 ** 2, rel=1e-12)
    assert fit.drift(125.0) == pytest.approx(2e-4 * 165 - 5e-7 * 165 ** 2, rel=1e-12)
    assert fit.drift(0.0) == pytest.approx(2e-4 * 40 - 5e-7 * 1600, rel=1e-12)


def test_plant_moves_the_bands_by_the_drift_term():
    fit = typed(**DRIFT)
    plant = Plant(fit)
    before = Ring(fit).frequency(5, fit.vmid)
    plant.set_temperature(77.0)
    assert plant.ring.frequency(5, fit.vmid) == pytest.approx(before * (1 + 0.05 + 2e-6 * 2500))
    plant.set_temperature(27.0)
    assert plant.ring.frequency(5, fit.vmid) == pytest.approx(before)
    with pytest.raises(DriftAbsent):
        Plant(typed()).set_temperature(30.0)


@pytest.mark.parametrize("changes, message", [
    ({"drift_per_c2": None}, "incomplete"),
    ({"drift_temps": [-40.0, 27.0]}, "three values"),
    ({"drift_freq": [565186800.0, 600e6]}, "three values"),
    ({"drift_temps": [125.0, 27.0, -40.0]}, "increase"),
    ({"drift_temps": [-60.0, -40.0, -20.0], "drift_temp": -40.0}, "increase"),
    # a term read over part of the range only
    ({"drift_temps": [7.0, 27.0, 47.0]}, "increase from -40 to 125"),
    ({"drift_temps": [-40.0, 27.0, 85.0]}, "increase from -40 to 125"),
    ({"drift_freq": [565186800.0, -1.0, 670324800.0]}, "positive"),
    ({"drift_temp": 30.0}, "one of drift_temps"),
    ({"drift_band": 32}, "band code"),
    ({"drift_per_c": math.nan}, "finite"),
    # a garbled point, or a term that does not pass through its points
    ({"drift_freq": [565186800.0, 600e6, 670424800.0]}, "misses its point at 125 C"),
    ({"drift_freq": [565186800.0, 600.001e6, 670324800.0]}, "misses its point"),
    ({"drift_per_c2": 2.1e-6}, "misses its point"),
    ({"drift_temp": -40.0}, "misses its point"),
])
def test_garbled_drift_term_fails(tmp_path, changes, message):
    fit = typed(**{**DRIFT, **changes})
    fit.dump(tmp_path / "bad.toml")
    with pytest.raises(ValueError, match=message):
        Fit.load(tmp_path / "bad.toml")


# plant

@pytest.mark.parametrize("corner", CORNERS)
def test_plant_locks_at_each_measured_corner(corner):
    plant, last = locked(measured(corner), band=None)
    tail = last[-32:]
    assert max(abs(c.phase_error) for c in tail) < 5e-12
    assert all(abs(c.mean_freq / 600e6 - 1) < 1e-5 for c in tail)
    assert not any(c.miss or c.vlow or c.vhigh for c in tail)
    assert all(len(c.div_edges) == 1 for c in tail)


def test_lock_point_and_local_gain_from_the_table():
    fit = typed()
    ring = Ring(fit)
    # band 5 at tt: 570.93, 602.14 and 642.69 MHz at 0.45, 0.9 and 1.35 V
    assert ring.vctrl_at(5, 600e6) == pytest.approx(0.45 + 0.45 * (600 - 570.93) / (602.14 - 570.93), rel=1e-9)
    assert ring.kv(5, 0.6) == pytest.approx((602.14e6 - 570.93e6) / 0.45, rel=1e-9)
    assert ring.kv(5, 1.2) == pytest.approx((642.69e6 - 602.14e6) / 0.45, rel=1e-9)
    assert ring.frequency(5.5, 0.9) == pytest.approx((602.14e6 + 625.54e6) / 2, rel=1e-9)
    _, last = locked(fit)
    assert last[-1].vctrl == pytest.approx(ring.vctrl_at(5, 600e6), abs=2e-3)


def test_linear_loop_at_the_lock_point():
    # band 5 at tt crosses 600 MHz on its lower piece, 31.21 MHz over 0.45 V
    loop = typed().loop()
    assert loop.kv == pytest.approx((602.14e6 - 570.93e6) / 0.45, rel=1e-9)
    assert typed().loop(band=5, vctrl=1.0).kv == pytest.approx((642.69e6 - 602.14e6) / 0.45, rel=1e-9)


def test_static_phase_error_from_mismatch_and_reset_delay():
    # up stronger by m for t_rst every cycle, so the div edge must lead by m t_rst
    fit = typed(updn_mismatch=0.02, reset_delay=300e-12)
    _, last = locked(fit)
    assert last[-1].phase_error == pytest.approx(-0.02 * 300e-12, rel=0.02)
    _, last = locked(dataclasses.replace(fit, updn_mismatch=-0.02))
    assert last[-1].phase_error == pytest.approx(0.02 * 300e-12, rel=0.02)


def test_count_clock_is_half_the_ring_in_lock():
    _, last = locked(typed())
    edges = last[-1].count_edges
    assert len(edges) == 4
    assert np.diff(edges) == pytest.approx([2 / 600e6] * 3, rel=1e-4)
    assert all(0 <= t < 1 / 75e6 for t in edges)


def test_ring_off_and_held_divider_give_no_count_edges():
    plant = Plant(typed())
    plant.apply({"band": 5, "osc_en": 0})
    cycle = plant.ref_cycle()
    assert cycle.freq == 0 and cycle.count_edges == [] and cycle.mean_freq == 0

    plant.apply({"osc_en": 1})
    plant.ref_cycle()
    cycle = plant.ref_cycle()
    assert cycle.freq == pytest.approx(602.14e6)
    assert cycle.count_edges == [] and cycle.div_edges == []


def test_ring_starts_after_its_start_time():
    fit = typed(ring_start=20e-9)
    plant = Plant(fit)
    plant.apply({"band": 5, "osc_en": 1, "div_rst_n": 1})
    assert plant.ref_cycle().freq == 0
    second = plant.ref_cycle()
    assert second.freq > 0
    assert second.mean_freq == pytest.approx(602.14e6 * (2 / 75e6 - 20e-9) * 75e6, rel=1e-6)


def test_divider_restarts_one_reference_period_after_release():
    fit = typed(div_delay=0.0)
    plant = Plant(fit)
    plant.apply({"band": 5, "osc_en": 1, "pre": 1})
    plant.ref_cycle()
    plant.apply({"div_rst_n": 1})
    assert plant.ref_cycle().div_edges == []       # the release flop takes the next ref edge
    cycle = plant.ref_cycle()
    assert cycle.div_edges == pytest.approx([8 / 602.14e6], rel=1e-9)


def test_precharge_holds_vctrl_at_vmid_against_the_pump():
    fit = typed()
    plant = Plant(fit)
    plant.apply({"band": 0, "osc_en": 1, "pre": 1, "div_rst_n": 1, "cp_en": 1})
    for _ in range(50):
        cycle = plant.ref_cycle()
    # band 0 is slow, so up pulses push, and only R C2 lifts vctrl above C1's plate
    assert abs(plant.v1 - fit.vmid) < 1e-12
    assert cycle.vctrl - fit.vmid < fit.icp * fit.r


def test_vctrl_window_flags():
    _, last = locked(typed(), band=0, cycles=200)
    assert last[-1].vhigh and not last[-1].vlow
    _, last = locked(typed(), band=10, cycles=200)
    assert last[-1].vlow and not last[-1].vhigh


def test_lockdet_miss_held_until_clr_rises():
    plant, _ = locked(typed(), cycles=100)
    plant.idle(1e-9)                                 # the reference 1 ns late
    cycle = plant.ref_cycle()
    assert cycle.miss and cycle.phase_error == pytest.approx(-1e-9, rel=0.05)
    for _ in range(300):
        plant.ref_cycle()
    assert plant.ref_cycle().miss                    # held without clr
    plant.apply({"clr": 1})
    assert not plant.ref_cycle().miss
    plant.apply({"clr": 0})
    assert not plant.ref_cycle().miss


def test_lockdet_window_in_both_directions():
    # the start error of a preset vctrl, either side of the window
    for window, expect in ((50e-12, True), (5e-9, False)):
        _, last = locked(typed(lockdet_window=window), cycles=3)
        assert last[-1].miss is expect


# comparator

def pins(**codes):
    base = {"mode": 7, "chop": 0, "qed_en": 1}
    base.update({f"duty_{p}": 16 for p in ("i", "ib", "q", "qb")})
    base.update({f"delay_{p}": 16 for p in ("q", "ib", "qb")})
    base.update(codes)
    return base


def test_detector_duty_response():
    fit = typed()
    lsb = fit.duty_code[0][17] - fit.duty_code[0][16]
    mid = fit.duty_code[0][16]
    for mode, name in enumerate(("i", "ib", "q", "qb")):
        high = detector(fit, pins(mode=mode, **{f"duty_{name}": 24}))
        assert high == pytest.approx(fit.detector_gain[0] * (mid + 8 * lsb - 50), rel=1e-4)
        low = detector(fit, pins(mode=mode, **{f"duty_{name}": 0}))
        assert low == pytest.approx(fit.detector_gain[0] * (mid - 16 * lsb - 50), rel=1e-4)
        assert low < 0 < high


def test_detector_spacing_response_and_sign():
    fit = typed(duty_code=[[50.0] * 32] * 4)
    gain = fit.detector_gain[1]
    lsb = fit.delay_code[0][17] - fit.delay_code[0][16]
    assert detector(fit, pins(mode=4)) == pytest.approx(0, abs=1e-9)
    # Q late: I to Q longer, I to Qb shorter
    assert detector(fit, pins(mode=4, delay_q=20)) == pytest.approx(gain * 4 * lsb, rel=1e-4)
    assert detector(fit, pins(mode=4, delay_q=12)) == pytest.approx(-gain * 4 * lsb, rel=1e-4)
    # a phase common to both sides counts twice: Ib late shortens Ib to Qb and lengthens Q to Ib
    assert detector(fit, pins(mode=5, delay_ib=20)) == pytest.approx(-2 * gain * 4 * lsb, rel=1e-4)
    assert detector(fit, pins(mode=5, delay_qb=20)) == pytest.approx(gain * 4 * lsb, rel=1e-4)
    assert detector(fit, pins(mode=6, delay_q=20)) == pytest.approx(2 * gain * 4 * lsb, rel=1e-4)
    assert detector(fit, pins(mode=6, delay_ib=20)) == pytest.approx(-gain * 4 * lsb, rel=1e-4)
    assert detector(fit, pins(mode=7, delay_q=31)) == 0


def test_intervals_from_the_delay_codes():
    fit = typed(duty_code=[[50.0] * 32] * 4)
    quarter = 1 / 600e6 / 4
    lsb = fit.delay_code[0][17] - fit.delay_code[0][16]
    assert intervals(fit, pins()) == pytest.approx([quarter] * 4, rel=1e-9)
    late_q = intervals(fit, pins(delay_q=20))
    assert late_q == pytest.approx([quarter + 4 * lsb, quarter - 4 * lsb, quarter, quarter], rel=1e-6)
    late_qb = intervals(fit, pins(delay_qb=12))
    assert late_qb == pytest.approx([quarter, quarter, quarter - 4 * lsb, quarter + 4 * lsb], rel=1e-6)


def test_comparator_chop_flips_the_offset_only():
    fit = typed(comparator_offset=3e-3, comparator_sigma=1e-5)
    plant, _ = locked(fit, cycles=5)

    def decide(**codes):
        plant.apply(pins(**codes))
        for _ in range(8):
            plant.ref_cycle()
        return plant.comparator()

    assert decide(mode=7, chop=0) == 1
    assert decide(mode=7, chop=1) == 0
    for chop in (0, 1):
        assert decide(mode=0, duty_i=31, chop=chop) == 1
        assert decide(mode=0, duty_i=0, chop=chop) == 0


def test_detector_averages_settle_as_two_rc_sections():
    fit = typed(comparator_offset=0.0, comparator_sigma=1e-6)
    plant, _ = locked(fit, cycles=5)
    plant.apply(pins(mode=0, duty_i=0))
    for _ in range(40):
        plant.ref_cycle()
    low = detector(fit, pins(mode=0, duty_i=0))
    high = detector(fit, pins(mode=0, duty_i=31))
    assert plant.averages[0, 1] == pytest.approx(low, rel=1e-6)
    assert plant.comparator() == 0

    plant.apply(pins(mode=0, duty_i=31))
    plant.ref_cycle()
    x = (1 / 75e6) / fit.detector_tau
    assert plant.averages[0, 1] == pytest.approx(high + (low - high) * (1 + x) * math.exp(-x), rel=1e-6)
    # the other modes keep their own averages, so a mode change reads a settled value
    assert plant.averages[1, 1] == pytest.approx(detector(fit, pins(mode=1)), rel=1e-6)
    for _ in range(8):
        plant.ref_cycle()
    assert plant.comparator() == 1


def test_comparator_noise_is_seeded():
    fit = typed(comparator_offset=0.0, comparator_sigma=1e-3)
    runs = []
    for _ in range(2):
        plant, _ = locked(fit, cycles=5, seed=7)
        plant.apply(pins(mode=7))
        plant.ref_cycle()
        runs.append([plant.comparator() for _ in range(200)])
    assert runs[0] == runs[1]
    assert 60 < sum(runs[0]) < 140


# linear loop

def third_order(b, fc=1e6, n=8, r=10e3):
    """A loop whose crossover sits at the geometric mean of its zero and pole."""
    omega_z = 2 * math.pi * fc / math.sqrt(b)
    c1 = 1 / (r * omega_z)
    c2 = c1 / (b - 1)
    omega_c = 2 * math.pi * fc
    gain = n * omega_c ** 2 * (c1 + c2) / math.sqrt(b)
    return Loop(75e6, n, gain / 100e6, 100e6, r, c1, c2)


@pytest.mark.parametrize("b", [11.0, 41.0, 81.0])
def test_phase_margin_of_the_third_order_loop(b):
    loop = third_order(b)
    assert loop.crossover_hz() == pytest.approx(1e6, rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=0.01)


def test_phase_margin_falls_with_a_larger_c2():
    loop = third_order(41.0)
    bigger = Loop(loop.f_ref, loop.n, loop.icp, loop.kv, loop.r, loop.c1, 2 * loop.c2)
    assert bigger.phase_margin_deg() < loop.phase_margin_deg() - 5


def critical(fn=1e6, c2_ratio=1e-4, icp=50e-6, n=8):
    c1 = icp * 100e6 / (n * (2 * math.pi * fn) ** 2)
    r = 2 / (c1 * 2 * math.pi * fn)
    return Loop(75e6, n, icp, 100e6, r, c1, c1 * c2_ratio)


def test_natural_frequency_and_damping_of_the_textbook_loop():
    loop = critical(fn=1e6)
    assert loop.natural_frequency_hz() == pytest.approx(1e6, rel=1e-9)
    assert loop.damping() == pytest.approx(1.0, rel=1e-9)
    half = Loop(loop.f_ref, loop.n, loop.icp / 2, loop.kv, loop.r, loop.c1, loop.c2)
    assert loop.natural_frequency_hz() / half.natural_frequency_hz() == pytest.approx(math.sqrt(2), rel=1e-9)
    assert half.damping() == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_bandwidth_and_peaking_of_the_critically_damped_loop():
    # |H|^2 = (1 + 4x^2) / (1 + x^2)^2 with x = f/fn: -3 dB at x^2 = 3 + sqrt(10), peak 4/3 at x^2 = 1/2
    loop = critical(fn=1e6)
    assert loop.bandwidth_hz() == pytest.approx(1e6 * math.sqrt(3 + math.sqrt(10)), rel=1e-3)
    assert loop.peaking_db() == pytest.approx(10 * math.log10(4 / 3), abs=0.01)
    assert abs(loop.closed_loop(1.0)) == pytest.approx(1.0, abs=1e-6)
    assert abs(loop.error_transfer(1e3)) == pytest.approx((1e3 / 1e6) ** 2, rel=0.01)


def test_continuous_frequency_step_of_the_critically_damped_loop():
    loop = critical(fn=1e6)
    omega = 2 * math.pi * 1e6
    t = np.linspace(0, 5e-6, 501)
    assert loop.frequency_step_error(t) == pytest.approx((1 - omega * t) * np.exp(-omega * t), abs=2e-3)


def textbook_fit(fn, icp=20e-6, kv=100e6, zeta=1.0):
    """Typed fit with a straight tuning line of gain kv, no mismatch and a tiny C2."""
    fit = typed()
    c1 = icp * kv / (fit.n * (2 * math.pi * fn) ** 2)
    r = 2 * zeta / (c1 * 2 * math.pi * fn)
    vctrl = [0.0, 1.8]
    freq = [[600e6 + kv * (v - 0.9) for v in vctrl] for _ in range(32)]
    return dataclasses.replace(fit, icp=icp, r=r, c1=c1, c2=c1 * 1e-4, updn_mismatch=0.0, reset_delay=0.0,
                               band_vctrl=vctrl, band_freq=freq, vlow=0.0, vhigh=1.8)


def test_sampled_frequency_step_is_critically_damped():
    # f_ref / fn = 375, so the sampled loop should follow the continuous answer closely
    t, error = sampled_step_error(textbook_fit(200e3))
    omega = 2 * math.pi * 200e3
    expect = (1 - omega * t) * np.exp(-omega * t)
    assert np.max(np.abs(error - expect)) < 0.03
    # a factor of 2 in omega_n or a swapped sign would not fit
    assert np.max(np.abs(error - (1 - 2 * omega * t) * np.exp(-2 * omega * t))) > 0.1
    assert np.max(np.abs(error + expect)) > 0.5


def sampled_step_error(fit, cycles=600):
    run = step_run(fit, 1e-3, band=5, lock_cycles=300, cycles=cycles)
    mid, freq = cycle_frequency(run["div_edges"])
    t = mid - run["t_step"]
    after = t > 0
    return t[after], (freq[after] - run["f_after"]) / (run["f_before"] - run["f_after"])


def test_halving_icp_moves_the_sampled_omega_n_by_root_two():
    # omega_n goes as sqrt(icp) and zeta with omega_n, so half the pump gives 1/sqrt(2) of each
    fit = textbook_fit(200e3, icp=20e-6)
    t, error = sampled_step_error(dataclasses.replace(fit, icp=10e-6))
    omega = 2 * math.pi * 200e3
    assert np.max(np.abs(error - step_error(t, omega / math.sqrt(2), 1 / math.sqrt(2)))) < 0.03
    assert np.max(np.abs(error - step_error(t, omega, 1 / math.sqrt(2)))) > 0.1
    assert np.max(np.abs(error - step_error(t, omega / 2, 0.5))) > 0.1


# settling time

def test_settling_time_of_an_exponential():
    tau = 100e-9
    t = np.linspace(0, 1e-6, 20001)
    assert settling_time(t, np.exp(-t / tau), 0.01) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert settling_time(t, -np.exp(-t / tau), 0.01) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert settling_time(t, np.exp(-t / tau), 0.02) == pytest.approx(tau * math.log(50), rel=1e-4)


def test_settling_time_of_the_critically_damped_step():
    # (1 - x) e^-x last leaves 1% on its tail, where (x - 1) e^-x = 0.01
    omega = 2 * math.pi * 1e6
    t = np.linspace(0, 3e-6, 30001)
    x = optimize.brentq(lambda x: (x - 1) * math.exp(-x) - 0.01, 3, 20)
    assert settling_time(t, (1 - omega * t) * np.exp(-omega * t)) == pytest.approx(x / omega, rel=1e-4)


def test_settling_from_a_frequency_record():
    tau = 200e-9
    t = np.arange(-50, 400) / 75e6
    freq = np.where(t < 0, 600e6, 612e6 - 12e6 * np.exp(-t / tau))
    assert settling_from_frequency(t, freq, 600e6, 612e6) == pytest.approx(tau * math.log(100), rel=0.01)
    assert settling_from_frequency(t, 1200e6 - freq, 600e6, 588e6) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_fails_on_bad_records():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        settling_time(t, np.ones(100))                       # never settles
    with pytest.raises(ValueError):
        settling_time(t, np.r_[np.exp(-t[:-1] / 1e-7), np.nan])
    with pytest.raises(ValueError):
        settling_time(t[::-1], np.exp(-t / 1e-7))
    with pytest.raises(ValueError):
        settling_time(t[:50], np.exp(-t / 1e-7))
    with pytest.raises(ValueError):
        settling_from_frequency(t, np.ones(100), 1.0, 1.0)


def test_step_agreement():
    assert step_agreement_pct(1.2e-6, 1.0e-6) == pytest.approx(20.0)
    assert step_agreement_pct(0.8e-6, 1.0e-6) == pytest.approx(20.0)


def test_stopped_reference_leaves_dn_on_until_the_pump_is_off():
    # icp R is 1.5 V, so a dn held on puts vctrl on ground and C1 drains through R
    fit = typed(updn_mismatch=0.0)
    plant, _ = locked(fit, cycles=200)
    plant.idle(40e-9)
    first = plant.v1
    second = plant.idle(100e-9)
    assert second.vctrl == 0.0 and second.vlow and second.miss
    assert plant.v1 == pytest.approx(first * math.exp(-100e-9 / (fit.r * fit.c1)), rel=1e-6)
    assert second.div_edges

    plant.apply({"cp_en": 0})
    plant.idle(100e-9)
    # with the pump off vctrl rejoins C1's plate on R C2 and stays there
    held = plant.idle(100e-9).vctrl
    assert held == pytest.approx(plant.v1, rel=1e-6)
    assert plant.idle(100e-9).vctrl == pytest.approx(held, rel=1e-9)


def test_filter_charge_is_kept_inside_the_rails():
    fit = typed()
    plant = Plant(fit)
    v1, v2, _ = plant.filter.step(0.9, 0.9, 10e-6, 20e-9)
    assert (fit.c1 * v1 + fit.c2 * v2) == pytest.approx(fit.c1 * 0.9 + fit.c2 * 0.9 + 10e-6 * 20e-9, rel=1e-9)
    assert v2 - v1 == pytest.approx(10e-6 * fit.r * fit.c1 / (fit.c1 + fit.c2)
                                    * (1 - math.exp(-20e-9 / plant.filter.tau)), rel=1e-9)


def test_fit_with_a_window_that_does_not_follow_vdd_fails(tmp_path):
    fit = dataclasses.replace(measured("ss_hot"), vlow=0.55, vhigh=1.25)
    fit.dump(tmp_path / "fixed.toml")
    with pytest.raises(ValueError, match="vlow = 0.55 V, where the pump gives 0.5225 V"):
        Fit.load(tmp_path / "fixed.toml")
    fit = dataclasses.replace(measured("ss_hot"), vhigh=1.25)
    fit.dump(tmp_path / "high.toml")
    with pytest.raises(ValueError, match="vhigh"):
        Fit.load(tmp_path / "high.toml")
