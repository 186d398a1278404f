import math

import numpy as np
import pytest

from benches import loop_two_run, model

PERIOD = 1 / 600e6


def kicked_edges(steps, phases, spacing=3, lead=6, tail=4):
    """Clean edges and the edges of a copy that jumps ahead by steps[j] seconds at each kick."""
    count = lead + spacing * len(steps) + tail
    clean = PERIOD * np.arange(count)
    centres = np.array([(lead + spacing * j + phases[j]) * PERIOD for j in range(len(steps))])
    lead_time = np.zeros(count)
    for centre, step in zip(centres, steps):
        lead_time[clean > centre] += step
    return clean, clean - lead_time, centres


def test_isf_from_edges_known_steps():
    phases = [0.1, 0.6, 0.35]
    steps = [2e-12, -1e-12, 0.5e-12]
    clean, kicked, centres = kicked_edges(steps, phases)
    found_phases, sensitivity, period, drift = model.isf_from_edges(clean, kicked, centres, 1e-15)
    assert period == pytest.approx(PERIOD)
    order = np.argsort(phases)
    # against the kicked copy's own edges, which the earlier kicks moved by up to 2 ps
    assert found_phases == pytest.approx(np.array(phases)[order], abs=5e-3)
    expected = 2 * math.pi * np.array(steps)[order] / PERIOD / 1e-15
    assert sensitivity == pytest.approx(expected, rel=1e-3)


def test_isf_sign_follows_the_lead():
    clean, kicked, centres = kicked_edges([1e-12, 1e-12], [0.2, 0.7])
    _, ahead, _, _ = model.isf_from_edges(clean, kicked, centres, 1e-15)
    _, behind, _, _ = model.isf_from_edges(clean, 2 * clean - kicked, centres, 1e-15)
    assert np.all(ahead > 0) and np.all(behind < 0)


def test_isf_rejects_short_or_lost_runs():
    clean, kicked, centres = kicked_edges([1e-12, 1e-12], [0.2, 0.7], tail=1)
    with pytest.raises(model.MeasureFailure):
        model.isf_from_edges(clean, kicked, centres, 1e-15)
    clean, kicked, centres = kicked_edges([1e-12, 1e-12], [0.2, 0.7])
    with pytest.raises(model.MeasureFailure):
        model.isf_from_edges(clean, kicked + 0.4 * PERIOD, centres, 1e-15)
    with pytest.raises(model.MeasureFailure):
        model.isf_from_edges(clean[:2], kicked[:2], centres, 1e-15)


def share_block(point, entries):
    lines = []
    for device, (total, flicker) in entries.items():
        base = f"onoise.m.xpoint{point}.xst.x{device}.msky130_fd_pr__nfet_01v8"
        lines += [f"{base} = {total:.6e}", f"{base}.1overf = {flicker:.6e}", f"{base}.id = {total - flicker:.6e}"]
    lines.append(f"onoise_spectrum = {sum(v[0] for v in entries.values()):.6e}")
    return "\n".join(lines) + "\n"


def test_stage_shares_split_white_and_flicker():
    block = share_block(3, {"mna": (5e-23, 2e-23), "mpa": (9e-23, 6e-23)})
    found = model.stage_shares(block, 3)
    assert set(found) == {"st.mna", "st.mpa"}
    assert found["st.mpa"][0] == pytest.approx(3e-23)
    assert found["st.mpa"][1] == pytest.approx(6e-17)
    assert found["st.mna"][0] == pytest.approx(3e-23)


def test_stage_shares_reject_other_points_and_garbled_blocks():
    block = share_block(3, {"mna": (5e-23, 2e-23)})
    with pytest.raises(model.MeasureFailure):
        model.stage_shares(block, 4)
    with pytest.raises(RuntimeError):
        model.stage_shares(block.replace("onoise_spectrum", "spectrum"), 3)


def test_vctrl_network_recovers_the_filter():
    freq = np.logspace(3, 9.5, 60)
    s = 2j * np.pi * freq
    r, c1, c2 = 30.9e3, 10.3e-12, 0.23e-12
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    found = model.vctrl_network(freq, z)
    assert found[0] == pytest.approx(r, rel=1e-3)
    assert found[1] == pytest.approx(c1, rel=1e-3)
    assert found[2] == pytest.approx(c2, rel=1e-3)
    # C1 and C2 swapped in the data must not fit as the same filter
    z_swapped = 1 / (s * c1 + 1 / (r + 1 / (s * c2)))
    assert model.vctrl_network(freq, z_swapped)[2] > 5 * c2


def test_comparator_sigma_known_spectrum():
    freq = np.linspace(1e3, 1e9, 10001)
    gain = 6.0
    out = np.full(freq.size, 1e-7)
    cmp = np.column_stack([freq, out, out / gain])
    assert model.comparator_sigma(cmp) == pytest.approx(1e-7 * math.sqrt(1e9 - 1e3) / gain, rel=1e-3)
    with pytest.raises(model.MeasureFailure):
        model.comparator_sigma(np.column_stack([freq, out, out * 2]))


def test_lock_point_interpolates_600_mhz():
    levels = [0.45, 0.9, 1.35]
    bands = {"nearest": 5, "codes": [4, 5, 6], "levels": levels,
             "f_tune": np.array([[560e6, 580e6, 600e6], [570e6, 590e6, 610e6], [600e6, 620e6, 640e6]])}
    code, vctrl = model.lock_point(bands)
    assert code == 5
    assert vctrl == pytest.approx(1.125)
    bands["f_tune"][1] = [610e6, 620e6, 630e6]
    with pytest.raises(model.MeasureFailure):
        model.lock_point(bands)


def test_code_table_is_straight_between_points():
    table = model.code_table([0, 16, 31], [48.0, 50.0, 53.0])
    assert len(table) == 32
    assert table[8] == pytest.approx(49.0)
    assert table[31] == pytest.approx(53.0)


def test_periodic_wraps():
    grid = np.array([0.0, 0.95])
    values = model.periodic([0.1, 0.9], [1.0, 3.0], grid)
    assert values[0] == pytest.approx(2.0)
    assert values[1] == pytest.approx(2.5)


def test_settle_edges_step_of_two_percent():
    edges = loop_two_run.settle_edges(5, 0, step_cycles=4)
    before = np.diff(edges[2:7])
    after = np.diff(edges[6:])
    assert before == pytest.approx(np.full(4, loop_two_run.PERIOD))
    assert after == pytest.approx(np.full(4, loop_two_run.PERIOD / 1.02))


def test_whole_cycles_drops_a_double_crossing():
    edges = np.array([0.0, 1.0, 1.05, 2.0, 3.0]) * PERIOD
    assert model.whole_cycles(edges) == pytest.approx(np.array([0.0, 1.0, 2.0, 3.0]) * PERIOD)
    assert model.whole_cycles(edges[[0, 1, 3, 4]]).size == 4


def test_isf_takes_out_a_frequency_offset():
    steps = [2e-12, -1e-12, 0.5e-12, 1e-12]
    clean, kicked, centres = kicked_edges(steps, [0.1, 0.6, 0.35, 0.8])
    slow = kicked + 3e-3 * np.clip(clean - centres[0], 0.0, None)
    _, plain, _, _ = model.isf_from_edges(clean, kicked, centres, 1e-15)
    _, found, _, drift = model.isf_from_edges(clean, slow, centres, 1e-15)
    assert drift == pytest.approx(-3e-3, rel=1e-2)
    assert found == pytest.approx(plain, rel=0.05)
