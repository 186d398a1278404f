import math

import numpy as np
import pytest

from benches import loop_sizing, pdcp

RECORD = """osc tuning curves at tt

code_600 = 6
kv_600_mhz_per_v = 126.5
kv_600_dev_pct = -4.1
"""


def test_tuning_figures_read_code_and_kv():
    code, kv = loop_sizing.tuning_figures(RECORD)
    assert code == 6
    assert kv == pytest.approx(126.5e6)


@pytest.mark.parametrize("text", [RECORD.replace("code_600 = 6\n", ""), RECORD.replace("126.5", "x"),
                                  RECORD.replace("126.5", "-126.5"), ""])
def test_tuning_figures_fail_on_missing_or_garbled(text):
    with pytest.raises(loop_sizing.MeasureFailure):
        loop_sizing.tuning_figures(text)


def test_loop_figures_of_a_textbook_loop():
    icp, kv = 100e-6, 100e6
    omega = 2 * math.pi * 1e6
    c1 = icp * kv / (8 * omega ** 2)
    r = 2 / (c1 * omega)
    fn, zeta = loop_sizing.loop_figures(icp, kv, r, c1)
    assert fn == pytest.approx(1e6, rel=1e-9)
    assert zeta == pytest.approx(1.0, rel=1e-9)
    fn_half, zeta_half = loop_sizing.loop_figures(icp, kv, r / 2, 4 * c1)
    assert fn_half == pytest.approx(0.5e6)
    assert zeta_half == pytest.approx(1.0)


def test_loop_figures_reject_a_negative_value():
    with pytest.raises(loop_sizing.MeasureFailure):
        loop_sizing.loop_figures(-1e-4, 1e8, 1e4, 1e-11)


@pytest.mark.parametrize("up, dn, sign", [(102e-6, 98e-6, 1), (98e-6, 102e-6, -1)])
def test_pump_current_mean_and_mismatch_either_way(up, dn, sign):
    log = f"i(vam_up) = {-up:e}\ni(vam_dn) = {dn:e}\n"
    icp, mismatch = loop_sizing.pump_current(log)
    assert icp == pytest.approx(100e-6)
    assert mismatch == pytest.approx(sign * 4.0)


@pytest.mark.parametrize("log", ["i(vam_up) = 1e-4\ni(vam_dn) = 1e-4\n", "i(vam_dn) = 1e-4\n", "garbage"])
def test_pump_current_fails_on_wrong_direction_or_missing(log):
    with pytest.raises(loop_sizing.MeasureFailure):
        loop_sizing.pump_current(log)


def test_read_impedance_fits_a_known_network(tmp_path):
    r, c1, c2 = 6e3, 50e-12, 1e-12
    freq = np.logspace(3, 8, 51)
    s = 2j * np.pi * freq
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    path = tmp_path / "z.txt"
    np.savetxt(path, np.column_stack([freq, z.real, z.imag]))
    got_freq, got_z = loop_sizing.read_impedance(path)
    fit = loop_sizing.vctrl_network(got_freq, got_z)
    assert fit[0] == pytest.approx(r, rel=0.02)
    assert fit[1] == pytest.approx(c1, rel=0.02)
    assert fit[2] == pytest.approx(c2, rel=0.05)


def test_read_impedance_fails_on_garbled(tmp_path):
    path = tmp_path / "z.txt"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(loop_sizing.MeasureFailure):
        loop_sizing.read_impedance(path)


def test_pdcp_leads_in_then_holds_each_offset():
    offsets = [pdcp.offset_of(k) for k in range(pdcp.CYCLES + 1)]
    assert offsets[:pdcp.LEAD + 1] == [0] * (pdcp.LEAD + 1)
    first = pdcp.LEAD + 1
    assert offsets[first:first + pdcp.HOLD] == [pdcp.OFFSETS_PS[0]] * pdcp.HOLD
    assert offsets[first + pdcp.HOLD:first + 2 * pdcp.HOLD] == [pdcp.OFFSETS_PS[1]] * pdcp.HOLD
    for k, offset in pdcp.measured_cycles():
        assert pdcp.offset_of(k) == offset
        assert pdcp.offset_of(k - pdcp.HOLD + 1) == offset


@pytest.mark.parametrize("code, high", [(6, {1, 2}), (1, {0}), (17, {0, 4})])
def test_pdcp_band_lines_hold_each_bit(code, high):
    lines = pdcp.band_lines(code, 1.8)
    for b in range(5):
        source = next(line for line in lines if line.startswith(f"vb{b} "))
        assert float(source.split()[-1]) == (1.8 if b in high else 0.0)
