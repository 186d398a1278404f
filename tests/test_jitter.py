"""Known answers for the jitter integral, the ring's phase noise and the reference spur."""
import math

import numpy as np
import pytest

from seiq.jitter import (BOLTZMANN, bias_phase_noise, edge_jitter, edge_jitter_l, free_running_jitter_ps, frequency_noise_l, grid, isf_from_kicks,
                         isf_moments, jitter_estimate, log_sensitivity, weighted_isf,
                         ring_phase_noise, rms_jitter, shaped_sources, spectrum, spur_dbc, white_l)
from seiq.model import Loop

F0 = 600e6


def design_loop():
    return Loop(75e6, 8, 50e-6, 70e6, 30.9e3, 10.3e-12, 0.23e-12)


def test_white_phase_noise_integrates_to_the_closed_form():
    level, low, high = 1e-14, 10e3, 30e6
    f = grid(low, high)
    expect = math.sqrt(2 * level * (high - low)) / (2 * math.pi * F0)
    assert rms_jitter(f, np.full(f.size, level), F0) == pytest.approx(expect, rel=1e-5)


def test_one_over_f2_through_a_first_order_high_pass():
    # a / f^2 times f^2 / (f^2 + fc^2) integrates to (a / fc)(atan(f2 / fc) - atan(f1 / fc))
    a, fc, low, high = 1e3, 1e6, 10e3, 30e6
    f = grid(low, high)
    l = a / f ** 2 * f ** 2 / (f ** 2 + fc ** 2)
    area = a / fc * (math.atan(high / fc) - math.atan(low / fc))
    assert rms_jitter(f, l, F0) == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * F0), rel=1e-5)


def test_jitter_fails_on_bad_spectra():
    f = grid()
    with pytest.raises(ValueError):
        rms_jitter(f[::-1], np.ones(f.size), F0)
    with pytest.raises(ValueError):
        rms_jitter(f, np.ones(f.size - 1), F0)
    with pytest.raises(ValueError):
        rms_jitter(f, np.r_[np.ones(f.size - 1), np.nan], F0)
    with pytest.raises(ValueError):
        rms_jitter(f, -np.ones(f.size), F0)
    with pytest.raises(ValueError):
        spectrum([1e6, 1e5], [1e-10, 1e-9])


def test_spectrum_through_points_keeps_slopes():
    l = spectrum([1e5, 1e6, 1e7], [1e-8, 1e-10, 1e-12])
    assert l(3e5) == pytest.approx(1e-8 / 9, rel=1e-9)
    assert l(1e4) == pytest.approx(1e-6, rel=1e-9)
    assert l(3e7) == pytest.approx(1e-12 / 9, rel=1e-9)


def test_ring_phase_noise_of_a_sinusoidal_isf():
    # Gamma = cos: rms 1/sqrt(2), mean 0, so flicker does not appear
    x = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    gamma_rms, gamma_dc = isf_moments(np.cos(x))
    assert gamma_rms == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert gamma_dc == pytest.approx(0, abs=1e-12)
    q_max, white = 10e-15, 1e-23
    l = ring_phase_noise([1e6], gamma_rms, gamma_dc, white, 1e-15, q_max)
    assert l[0] == pytest.approx(0.5 * white / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2), rel=1e-9)


def test_flicker_upconverts_through_the_isf_mean():
    q_max = 10e-15
    l = ring_phase_noise([1e4, 1e5], 0.0, 0.2, 0.0, 1e-16, q_max)
    assert l[0] == pytest.approx(0.04 * 1e-16 / 1e4 / (2 * q_max ** 2 * (2 * math.pi * 1e4) ** 2), rel=1e-9)
    assert l[0] / l[1] == pytest.approx(1000, rel=1e-9)          # 1/f^3


def test_ring_nodes_add_in_power():
    one = ring_phase_noise([1e6], 0.3, 0.05, 1e-23, 1e-16, 10e-15)
    eight = ring_phase_noise([1e6], [0.3] * 8, [0.05] * 8, [1e-23] * 8, [1e-16] * 8, [10e-15] * 8)
    assert eight[0] == pytest.approx(8 * one[0], rel=1e-12)


def test_noise_that_flows_half_the_cycle_halves_the_isf_power():
    x = np.linspace(0, 2 * np.pi, 400, endpoint=False)
    gamma = 0.2 + np.cos(x)
    steady = weighted_isf(gamma, np.full(400, 3e-23))
    assert steady == pytest.approx((*isf_moments(gamma), 3e-23), rel=1e-12)
    half = np.where(x < np.pi, 3e-23, 0.0)
    gamma_rms, gamma_dc, peak = weighted_isf(gamma, half)
    assert peak == 3e-23
    assert gamma_rms ** 2 == pytest.approx(np.mean(np.where(x < np.pi, gamma, 0.0) ** 2), rel=1e-12)
    assert gamma_dc == pytest.approx(np.mean(np.where(x < np.pi, gamma, 0.0)), rel=1e-12)
    assert gamma_dc == pytest.approx(0.1, abs=0.005)          # 0.2 over half the cycle, the cosine's half nearly cancels
    with pytest.raises(ValueError):
        weighted_isf(gamma, np.zeros(400))
    with pytest.raises(ValueError):
        weighted_isf(gamma, np.ones(399))


def test_isf_from_kicks():
    assert isf_from_kicks([0.01, -0.02], 1e-15, 20e-15) == pytest.approx([0.2, -0.4])
    with pytest.raises(ValueError):
        isf_moments([0.1, 0.2, np.nan, 0.3])


def test_bias_noise_as_frequency_noise():
    # S_I/I^2 of 4e-13 at 1 MHz with f ~ I^0.83 is about -73 dBc/Hz at 600 MHz
    l = bias_phase_noise([1e6], 4e-13, F0, 0.83)
    assert 10 * math.log10(l[0]) == pytest.approx(10 * math.log10(F0 ** 2 * 0.83 ** 2 * 4e-13 / 2e12), abs=1e-9)
    assert 10 * math.log10(l[0]) == pytest.approx(-73.0, abs=0.1)


def test_log_sensitivity_of_a_power_law():
    current = np.linspace(20e-6, 90e-6, 32)
    assert log_sensitivity(current, 1e13 * current ** 0.83, 45e-6) == pytest.approx(0.83, rel=1e-9)
    # a ring that saturates: the slope falls toward the top
    bent = np.r_[current[:16] ** 0.9, current[15] ** 0.9 * (current[16:] / current[15]) ** 0.4]
    assert log_sensitivity(current, bent, 30e-6) == pytest.approx(0.9, rel=1e-9)
    assert log_sensitivity(current, bent, 80e-6) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(ValueError):
        log_sensitivity(current[::-1], bent, 50e-6)


def test_shaping_at_the_band_edges():
    loop = design_loop()
    f = np.array([1e3, 1e9])
    shaped = shaped_sources(loop, f, np.ones(2), np.ones(2), np.ones(2) * 1e-24, np.ones(2), 300.0)
    # inside the loop the reference is multiplied by N^2, far outside the ring stays free
    assert shaped["ref"][0] == pytest.approx(64, rel=1e-3)
    assert shaped["ring"][1] == pytest.approx(1, rel=1e-3)
    assert shaped["ring"][0] < 1e-4
    assert shaped["ref"][1] < 1e-6
    # pump noise inside the loop: N^2 (2 pi / icp)^2 S_I / 2
    assert shaped["cp"][0] == pytest.approx(64 * (2 * math.pi / 50e-6) ** 2 * 1e-24 / 2, rel=1e-3)


def test_resistor_noise_far_outside_the_loop():
    # above the loop and below the C2 pole, vctrl sees R's noise times C1 / (C1 + C2)
    loop = design_loop()
    f = np.array([30e6])
    shaped = shaped_sources(loop, f, [0], [0], [0], [0], 300.0)
    v2 = 4 * BOLTZMANN * 300.0 * loop.r
    pole = 1 / (2 * math.pi * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2))
    expect = v2 * (loop.kv / 30e6) ** 2 * (loop.c1 / (loop.c1 + loop.c2)) ** 2 / (1 + (30e6 / pole) ** 2) / 2
    assert shaped["r"][0] == pytest.approx(expect, rel=0.01)


def test_each_source_printed_apart_and_rss():
    loop = design_loop()
    ring = lambda f: 1e-9 * (1e6 / f) ** 2
    result = jitter_estimate(loop, ring, white_l(0.0), white_l(1e-24), white_l(1e-16), 300.0)
    parts = [result[f"jitter_{name}_ps"] for name in ("ring", "bias", "cp", "r", "ref")]
    assert result["jitter_bias_ps"] == 0
    assert all(p > 0 for p in parts[:1] + parts[2:])
    assert result["jitter_ps"] == pytest.approx(math.sqrt(sum(p ** 2 for p in parts)), rel=1e-12)


def test_twice_a_source_gives_root_two_in_its_jitter():
    loop = design_loop()
    ring = lambda f: 1e-9 * (1e6 / f) ** 2
    bias = lambda f: bias_phase_noise(f, 1e-15 * 1e6 / f, F0, 0.83)
    one = jitter_estimate(loop, ring, bias, white_l(1e-24), white_l(1e-16), 300.0)
    two = jitter_estimate(loop, lambda f: 2 * ring(f), bias, white_l(1e-24), white_l(1e-16), 300.0)
    assert two["jitter_ring_ps"] / one["jitter_ring_ps"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert two["jitter_bias_ps"] == pytest.approx(one["jitter_bias_ps"], rel=1e-12)
    three = jitter_estimate(loop, ring, lambda f: 2 * bias(f), white_l(2e-24), white_l(1e-16), 300.0)
    assert three["jitter_bias_ps"] / one["jitter_bias_ps"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert three["jitter_cp_ps"] / one["jitter_cp_ps"] == pytest.approx(math.sqrt(2), rel=1e-9)


def test_spur_from_leakage():
    # the pump makes up the leakage in one short pulse, so the current's fundamental is 2 i_leak,
    # and far above the loop and the C2 pole vctrl moves by that over omega (C1 + C2)
    f_ref, kv, c1, c2, leak = 75e6, 70e6, 10e-12, 1e-12, 1e-9
    omega = 2 * math.pi * f_ref
    level = spur_dbc(f_ref, 8, 1e-6, kv, 1.0, c1, c2, leakage=leak)
    beta = kv * 2 * leak / (omega * (c1 + c2)) / f_ref
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=0.05)
    assert spur_dbc(f_ref, 8, 1e-6, kv, 1.0, c1, c2, leakage=2 * leak) - level == pytest.approx(6.02, abs=0.05)


def test_spur_from_mismatch_grows_with_it_and_either_sign():
    args = (75e6, 8, 50e-6, 70e6, 30.9e3, 10.3e-12, 0.23e-12)
    small = spur_dbc(*args, updn_mismatch=0.002, reset_delay=260e-12)
    large = spur_dbc(*args, updn_mismatch=0.004, reset_delay=260e-12)
    assert large - small == pytest.approx(6.02, abs=0.1)
    assert spur_dbc(*args, updn_mismatch=-0.002, reset_delay=260e-12) == pytest.approx(small, abs=0.05)
    assert spur_dbc(*args) == -math.inf


def test_spur_from_a_measured_static_error():
    args = (75e6, 8, 50e-6, 70e6, 30.9e3, 10.3e-12, 0.23e-12)
    m, reset = 0.004, 260e-12
    solved = -(m * 50e-6 * reset) / (50e-6 * (1 - m / 2))
    assert spur_dbc(*args, updn_mismatch=m, reset_delay=reset, static_error=solved) == pytest.approx(
        spur_dbc(*args, updn_mismatch=m, reset_delay=reset), abs=1e-6)
    # ten times the error: ten times the doublet's charge, its halves a little further apart
    rise = spur_dbc(*args, reset_delay=reset, static_error=10 * solved) - spur_dbc(
        *args, reset_delay=reset, static_error=solved)
    apart = 20 * math.log10((10 * abs(solved) + reset) / (abs(solved) + reset))
    assert rise == pytest.approx(20.0 + apart, abs=0.02)
    with pytest.raises(ValueError):
        spur_dbc(*args, static_error=30e-12)


def test_frequency_noise_of_a_white_fm_source():
    # S_y of 1e-14 /Hz at 600 MHz: L = (600 MHz)^2 1e-14 / (2 f^2), -110.5 dBc/Hz at 1 MHz
    level = frequency_noise_l(np.array([1e6]), 1e-14, F0)[0]
    assert level == pytest.approx(F0 ** 2 * 1e-14 / 2e12)
    assert bias_phase_noise(np.array([1e6]), 1e-14, F0, 2.0)[0] == pytest.approx(4 * level)


def test_one_source_alone_matches_its_part_of_the_estimate():
    loop = design_loop()
    ring = lambda f: 1e-9 * (1e6 / f) ** 2
    result = jitter_estimate(loop, ring, white_l(0.0), white_l(0.0), white_l(0.0), 0.0)
    assert free_running_jitter_ps(loop, ring) == pytest.approx(result["jitter_ring_ps"], rel=1e-12)


def test_edge_jitter_is_kt_over_c_over_the_slope():
    # 10 fF at 300 K holds 0.643 mV rms, which a 10 V/ns edge turns into 64.3 fs
    sigma = edge_jitter([(10e-15, 10e9)], 300.0)
    assert sigma == pytest.approx(math.sqrt(BOLTZMANN * 300 / 10e-15) / 10e9, rel=1e-12)
    assert sigma == pytest.approx(64.36e-15, rel=1e-3)
    # half the slope doubles it, a falling edge counts as a rising one, and nodes add in power
    assert edge_jitter([(10e-15, -5e9)], 300.0) == pytest.approx(2 * sigma, rel=1e-12)
    assert edge_jitter([(10e-15, 10e9), (10e-15, 10e9)], 300.0) == pytest.approx(math.sqrt(2) * sigma, rel=1e-12)


@pytest.mark.parametrize("nodes, temperature", [([], 300.0), ([(0.0, 1e10)], 300.0), ([(-1e-15, 1e10)], 300.0),
                                                 ([(1e-15, 0.0)], 300.0), ([(float("nan"), 1e10)], 300.0),
                                                 ([(1e-15, 1e10)], 0.0)])
def test_edge_jitter_refuses_a_garbled_node(nodes, temperature):
    with pytest.raises(ValueError):
        edge_jitter(nodes, temperature)


def test_edge_jitter_l_integrates_back_to_the_in_band_share():
    # white jitter on every edge spreads over f_carrier / 2 of offsets on each side, so 10 kHz to
    # 30 MHz of a 600 MHz carrier holds 2 * 30 MHz / 600 MHz of its power
    sigma = 1e-12
    f = grid(10e3, 30e6)
    rms = rms_jitter(f, edge_jitter_l(sigma, F0)(f), F0)
    assert rms == pytest.approx(sigma * math.sqrt(2 * (30e6 - 10e3) / F0), rel=1e-4)
