"""Known answers for the loop model and the plant that the logic runs against."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from seiq.model import Fit, Loop, Plant, detector

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def typed(corner="tt", **changes):
    return dataclasses.replace(Fit.load(CASES / f"fit_{corner}.toml"), **changes)


def locked(fit, cycles=400, band=5, seed=1):
    plant = Plant(fit, seed=seed)
    plant.apply({"band": band, "osc_en": 1, "pre": 1, "div_rst_n": 0, "cp_en": 0})
    for _ in range(3):
        plant.ref_cycle()
    plant.apply({"div_rst_n": 1})
    for _ in range(3):
        plant.ref_cycle()
    plant.apply({"pre": 0, "cp_en": 1})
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
    with pytest.raises(TypeError):
        Fit.load(tmp_path / "short.toml")


def test_fit_with_a_short_band_table_fails(tmp_path):
    fit = typed(band_freq=typed().band_freq[:31])
    fit.dump(tmp_path / "bands.toml")
    with pytest.raises(ValueError):
        Fit.load(tmp_path / "bands.toml")


def test_garbled_fit_file_fails(tmp_path):
    (tmp_path / "garbled.toml").write_text("corner = tt\nicp = \n")
    with pytest.raises(Exception):
        Fit.load(tmp_path / "garbled.toml")


# plant

@pytest.mark.parametrize("corner", CORNERS)
def test_plant_locks_at_each_typed_corner(corner):
    fit = typed(corner)
    band = int(np.argmin([abs(row[1] - 600e6) for row in fit.band_freq]))
    plant, last = locked(fit, band=band)
    tail = last[-32:]
    assert max(abs(c.phase_error) for c in tail) < 5e-12
    assert all(abs(c.mean_freq / 600e6 - 1) < 1e-5 for c in tail)
    assert not any(c.miss or c.vlow or c.vhigh for c in tail)
    assert all(len(c.div_edges) == 1 for c in tail)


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


def test_comparator_chop_flips_the_offset_only():
    fit = typed(comparator_offset=3e-3, comparator_sigma=1e-5)
    plant, _ = locked(fit, cycles=5)
    plant.apply(pins(mode=7, chop=0))
    assert plant.comparator() == 1
    plant.apply(pins(mode=7, chop=1))
    assert plant.comparator() == 0
    for chop in (0, 1):
        plant.apply(pins(mode=0, duty_i=31, chop=chop))
        assert plant.comparator() == 1
        plant.apply(pins(mode=0, duty_i=0, chop=chop))
        assert plant.comparator() == 0


def test_comparator_noise_is_seeded():
    fit = typed(comparator_offset=0.0, comparator_sigma=1e-3)
    runs = []
    for _ in range(2):
        plant, _ = locked(fit, cycles=5, seed=7)
        plant.apply(pins(mode=7))
        runs.append([plant.comparator() for _ in range(200)])
    assert runs[0] == runs[1]
    assert 60 < sum(runs[0]) < 140
