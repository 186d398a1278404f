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
    table = np.full((32, 3), np.nan)
    table[4:7] = [[560e6, 580e6, 600e6], [570e6, 590e6, 610e6], [600e6, 620e6, 640e6]]
    bands = {"nearest": 5, "levels": levels, "table": table}
    code, vctrl = model.lock_point(bands)
    assert code == 5
    assert vctrl == pytest.approx(1.125)
    bands["table"][5] = [610e6, 620e6, 630e6]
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
    first = len(loop_two_run.early_edges()) + 1
    assert edges[first - 1] == loop_two_run.T_RELEASE
    before = np.diff(edges[first:first + 5])
    after = np.diff(edges[first + 4:])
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


def ring_wave(periods, vdd=1.8, start=1e-9, samples=40):
    """A sine on the ring's i node with the given periods, and a current column."""
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.linspace(0.0, edges[-1] + periods[-1], samples * len(periods) + samples)
    phase = np.interp(time, edges, np.arange(edges.size), right=np.nan)
    phase = np.where(np.isnan(phase), edges.size - 1 + (time - edges[-1]) / periods[-1], phase)
    values = np.column_stack([vdd / 2 * (1 - np.cos(2 * math.pi * phase)), np.full(time.size, -1e-4)])
    return time, values, edges


def test_tuning_point_that_still_moves_fails():
    time, values, edges = ring_wave([PERIOD] * 12)
    segment = (5, 0.9, 16, 16, 0.0, edges[4] - 0.1 * PERIOD, edges[-1] + 0.1 * PERIOD)
    model.check_settled(time, values, [segment], 1.8, 1e-3)
    freqs, _, _ = model.ring_table(time, values, [segment], 1.8)
    assert freqs[0] == pytest.approx(600e6, rel=1e-4)
    # each period 0.1% shorter than the one before: 0.3% between the reading and the periods before
    time, values, edges = ring_wave([PERIOD * 0.999 ** k for k in range(12)])
    segment = (5, 0.9, 16, 16, 0.0, edges[4] - 0.1 * PERIOD, edges[-1] + 0.1 * PERIOD)
    with pytest.raises(model.MeasureFailure, match="not settled"):
        model.check_settled(time, values, [segment], 1.8, 1e-3)
    # a reading with too few periods before it cannot be judged
    segment = (5, 0.9, 16, 16, 0.0, 0.0, edges[-1] + 0.1 * PERIOD)
    with pytest.raises(model.MeasureFailure):
        model.check_settled(time, values, [segment], 1.8, 1e-3)


def test_tuning_points_wait_in_proportion_to_the_step():
    points = [(5, 0.45, 16, 16), (5, 0.6, 16, 16), (5, 0.9, 16, 16), (5, 0.9, 8, 16)]
    segments = model.ring_segments(points, model.TUNING_SETTLE)
    waits = [s[5] - s[4] for s in segments]
    assert waits[1] == pytest.approx(model.TUNING_SETTLE + 0.15 * model.VCTRL_SETTLE)
    assert waits[2] == pytest.approx(model.TUNING_SETTLE + 0.3 * model.VCTRL_SETTLE)
    assert waits[3] == pytest.approx(model.RING_SETTLE)


def test_band_run_lag_taken_out_by_the_tuning_codes():
    # the band run reads every code 1.3% low; codes 5 and 6 are tuned and read true
    true_mid = 500e6 * 1.03 ** np.arange(32)
    levels = [0.45, 0.9, 1.35]
    shape = np.array([0.95, 1.0, 1.06])
    f_tune = np.array([true_mid[5] * shape, true_mid[6] * shape])
    table = model.code_rows(true_mid * 0.987, [5, 6], f_tune, levels, 0.9)
    assert table[:, 1] == pytest.approx(true_mid, rel=1e-9)
    assert table[20] == pytest.approx(true_mid[20] * shape, rel=1e-9)
    assert int(np.argmin(np.abs(table[:, 1] - 600e6))) == 6


def test_lock_plot_drawn_again_from_the_run_folder(tmp_path):
    edges = np.cumsum(np.full(200, 1 / 75e6))
    time = np.linspace(0, edges[-1], 500)
    data = {"time": time, "vctrl": np.full(time.size, 0.9), "step_time": edges[100], "run_edges": edges,
            "model_edges": edges, "model_step_time": edges[100]}
    np.savez_compressed(tmp_path / "lock_plot.npz", **data)
    assert model.main(["--loop", "--corner", "tt", "--plot-from", str(tmp_path), "--plot", str(tmp_path / "lock.png")]) == 0
    assert (tmp_path / "lock.png").stat().st_size > 0
    with pytest.raises(FileNotFoundError):
        model.main(["--loop", "--plot-from", str(tmp_path / "none"), "--plot", str(tmp_path / "x.png")])


def test_band_table_tunes_the_codes_either_side_of_600_mhz(monkeypatch):
    true_mid = 500e6 * 1.03 ** np.arange(32)
    runs = []

    def fake_run_ring(folder, name, points, vdd, settle_base=model.RING_SETTLE):
        runs.append((name, points))
        if name == "bands":
            freqs = 0.987 * true_mid
        else:
            freqs = np.array([true_mid[c] * (1 + 0.15 * (v - vdd / 2)) for c, v, _, _ in points])
        return freqs, np.ones(len(points)), 30e-9, (None, None, [None] * len(points)), {"cpu_min": 0.0}

    monkeypatch.setattr(model, "run_ring", fake_run_ring)
    monkeypatch.setattr(model, "check_settled", lambda *args: None)
    monkeypatch.setattr(model, "trim_response", lambda *args: (np.zeros(10), np.zeros(10), [0.0] * 4))
    bands = model.band_table(None, 1.8)
    # the band run reads code 6 at 589.3 MHz and code 7 at 607.0 MHz, 1.3% low, so 7 would look nearest
    assert bands["codes"] == [6, 7]
    assert bands["nearest"] == 6
    assert bands["table"][20][3] == pytest.approx(true_mid[20], rel=1e-9)
    assert bands["table"][6] == pytest.approx(true_mid[6] * (1 + 0.15 * (np.array(bands["levels"]) - 0.9)))
    assert model.lock_point(bands)[0] == 6
    # both tuning codes in one run, then the trims at the lower code's vmid
    assert [name for name, _ in runs] == ["bands", "tuning"]
    tuned = runs[1][1]
    assert [p[0] for p in tuned[:14]] == [6] * 7 + [7] * 7
    assert [p[2:] for p in tuned[14:]] == [(d, 16) for d in model.TRIM_CODES] + [(16, d) for d in model.TRIM_CODES]


def test_band_curve_runs_the_preset_code_alone(monkeypatch):
    runs = []

    def fake_run_ring(folder, name, points, vdd, settle_base=model.RING_SETTLE):
        runs.append((name, points))
        return np.array([600e6 + 140e6 * (v - 0.9) for _, v, _, _ in points]), np.ones(len(points)), 28e-9, \
            (None, None, [None] * len(points)), {"cpu_min": 0.0}

    monkeypatch.setattr(model, "run_ring", fake_run_ring)
    monkeypatch.setattr(model, "check_settled", lambda *args: None)
    bands = model.band_curve(None, 1.8, 9)
    assert [name for name, _ in runs] == ["tuning"]
    assert [p[0] for p in runs[0][1]] == [9] * len(bands["levels"])
    assert np.all(np.isnan(np.delete(bands["table"], 9, axis=0)))
    assert model.lock_point(bands) == (9, pytest.approx(0.9))
    assert bands["ring_start"] == pytest.approx(27e-9)
    assert np.all(np.isnan(bands["trim_duty"]))


OSC = """.subckt osc_stage vdd vss vbp vbn en enb inp inn outp outn
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5
XSN vn vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5
XMPA outp inp vp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMNA outp inp vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMPB outn inn vp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
XMNB outn inn vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XLPA outp outn vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLNA outp outn vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XLPB outn outp vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XLNB outn outp vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends osc_stage
.subckt osc vdd vss vctrl i ib
XST1 vdd vss vbp vbn holdb hold s4b s4a i ib osc_stage
XST2 vdd vss vbp vbn holdb hold ib i s2b s2a osc_stage
XST3 vdd vss vbp vbn holdb hold s2a s2b q qb osc_stage
XST4 vdd vss vbp vbn holdb hold qb q s4b s4a osc_stage
.ends osc
"""


def test_offset_cells_put_a_source_on_every_grouped_gate():
    text = model.offset_cells(OSC)
    assert "XMNA outp gate_xmna vn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\nvoff_xmna gate_xmna inp {dmn}" in text
    assert "XLPB outn gate_xlpb vp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\nvoff_xlpb gate_xlpb outp {dlp}" in text
    assert "voff_xsn gate_xsn vbn {dsn}" in text
    assert text.count("osc_stage_offset dmn={dmn}") == 4
    assert ".subckt osc_offset vdd vss vctrl i ib params: dmn=0" in text
    with pytest.raises(model.MeasureFailure):
        model.offset_cells(OSC.replace("XLNB", "XQNB"))
    with pytest.raises(model.MeasureFailure):
        model.offset_cells(OSC.replace("XST4", "* XST4"))


def test_offset_shift_reads_each_half():
    clean = PERIOD * np.arange(60)
    faster = clean / 1.002
    whole, first, second = model.offset_shift(clean, faster, 5 * PERIOD, 55 * PERIOD)
    assert whole == pytest.approx(0.002, rel=1e-3)
    assert first == pytest.approx(0.002, rel=1e-3) and second == pytest.approx(0.002, rel=1e-3)
    with pytest.raises(model.MeasureFailure):
        model.offset_shift(clean, faster, 70 * PERIOD, 80 * PERIOD)


def test_stage_gm_by_group():
    text = "".join(f"@m.xpoint{k}.xst.x{d}.msky130_fd_pr__nfet_01v8[gm] = {k + 1:e}\n"
                   for k in range(8) for d in ("mna", "mpa", "lna", "lpa"))
    gm = model.stage_gm(text)
    assert gm["ln"] == pytest.approx(np.arange(1, 9))
    with pytest.raises(model.MeasureFailure):
        model.stage_gm(text.replace("xpoint7.xst.xlpa", "xpoint7.xst.xqpa"))


def test_gate_flicker_weights_points_by_gm_squared():
    # drain flicker gm^2 times 1e-9 V^2 where the device conducts, nothing where it is off
    gm = np.array([1e-3, 2e-3, 0, 0, 0, 0, 0, 0])
    static = {"stage_noise": [{"st.mna": (0.0, 1e-9 * g ** 2)} for g in gm],
              "stage_gm": {"mn": gm}}
    assert model.gate_flicker(static, "mn") == pytest.approx(1e-9)
    static["stage_gm"]["mn"] = np.zeros(8)
    with pytest.raises(model.MeasureFailure):
        model.gate_flicker(static, "mn")


def test_bias_noise_adds_sides_with_their_correlation():
    freq = np.array([1e5, 1e6])
    gates = {"freq": freq, "vbp": np.full(2, 4e-16), "vbn": np.full(2, 1e-16), "cross": np.full(2, -2e-16),
             "own_p": np.full(2, 4e-16), "own_n": np.zeros(2)}
    _, parts = model.bias_noise_y({"gates": gates}, {"sp": -2.0, "sn": 4.0})
    # shared: (-2 * 2e-8 + 4 * -1e-8)^2 = 64e-16 exactly as the coherent sum; own pfets a quarter
    assert parts["p"] == pytest.approx(4 * (4e-16 + 1e-16))
    assert parts["n"] == pytest.approx(16 * 1e-16)
    assert parts["all"] == pytest.approx(64e-16 + 4 * 1e-16)



def chain_waves(slopes_rise, slopes_fall, vdd=1.8, step=1e-12):
    """Six nodes of an inverting chain: trapezoids at 600 MHz, node k delayed by 20 ps a node and
    inverted at every other node, each edge with its own slope."""
    time = np.arange(0, 5 * PERIOD, step)
    waves = []
    for node in range(6):
        delay = 20e-12 * node
        invert = (5 - node) % 2 == 1
        phase = (time - delay) % PERIOD
        # the output's sense: rising at 0.1 of the period, falling at 0.6
        up, down = (slopes_fall[node], slopes_rise[node]) if invert else (slopes_rise[node], slopes_fall[node])
        rise_at, fall_at = 0.1 * PERIOD, 0.6 * PERIOD
        v = np.clip(vdd / 2 + up * (phase - rise_at), 0, vdd)
        v = np.where(phase > fall_at - vdd / 2 / down, np.clip(vdd / 2 - down * (phase - fall_at), 0, vdd), v)
        waves.append(vdd - v if invert else v)
    return time, np.column_stack(waves)


def test_trim_slopes_pairs_each_node_with_the_output_edge():
    rise = [10e9, 20e9, 30e9, 40e9, 50e9, 60e9]
    fall = [15e9, 25e9, 35e9, 45e9, 55e9, 65e9]
    time, waves = chain_waves(rise, fall)
    slopes = model.trim_slopes(time, waves, 1.8)
    # the output rises on odd nodes' falls and even nodes' rises (counted back from the output)
    expect_rise = [-fall[0], rise[1], -fall[2], rise[3], -fall[4], rise[5]]
    expect_fall = [rise[0], -fall[1], rise[2], -fall[3], rise[4], -fall[5]]
    assert slopes["rise"] == pytest.approx(expect_rise, rel=0.02)
    assert slopes["fall"] == pytest.approx(expect_fall, rel=0.02)


def test_trim_slopes_refuses_a_wrong_node_count():
    time, waves = chain_waves([10e9] * 6, [10e9] * 6)
    with pytest.raises(model.MeasureFailure):
        model.trim_slopes(time, waves[:, :5], 1.8)


# held band over temperature

def test_drift_temperatures_span_the_junction_range():
    assert model.drift_temperatures(27.0) == [-40.0, 27.0, 125.0]
    # at an end of the range the middle point moves to the range's middle
    assert model.drift_temperatures(125.0) == [-40.0, 42.5, 125.0]
    assert model.drift_temperatures(-40.0) == [-40.0, 42.5, 125.0]
    with pytest.raises(model.MeasureFailure):
        model.drift_temperatures(150.0)


def parabola(temps, temp, per_c, per_c2, f0=600e6):
    return [f0 * (1 + per_c * (t - temp) + per_c2 * (t - temp) ** 2) for t in temps]


@pytest.mark.parametrize("temps, temp", [
    ([-40.0, 27.0, 125.0], 27.0),
    ([-40.0, 42.5, 125.0], -40.0),
    ([-40.0, 42.5, 125.0], 125.0),
])
def test_drift_term_recovers_a_parabola_through_unequal_points(temps, temp):
    found = model.drift_term(temps, parabola(temps, temp, 2e-4, 3e-6), [1e-5] * 3, temp)
    assert found["per_c"] == pytest.approx(2e-4, rel=1e-9)
    assert found["per_c2"] == pytest.approx(3e-6, rel=1e-9)
    assert found["resolution"] == pytest.approx(1e-5)
    line = model.drift_term(temps, parabola(temps, temp, -1e-4, 0.0), [0.0] * 3, temp)
    assert line["per_c"] == pytest.approx(-1e-4, rel=1e-9)
    assert abs(line["per_c2"]) < 1e-15 and abs(line["bow"]) < 1e-12


def test_drift_range_of_a_band_that_rises_over_the_range_is_its_end_points():
    # make osc-temp's ff at 1.89 V, with the middle point read between its 35 and 50 C figures
    temps = [-40.0, 42.5, 125.0]
    freqs = [594.22e6, 609.0e6, 617.61e6]
    found = model.drift_term(temps, freqs, [1e-4] * 3, -40.0)
    assert model.drift_range(found["per_c"], found["per_c2"], -40.0) == pytest.approx(617.61 / 594.22 - 1,
                                                                                         rel=1e-9)
    chord = 594.22 + (617.61 - 594.22) / 2
    assert found["bow"] == pytest.approx(609.0 / chord - 1, rel=1e-9)


@pytest.mark.parametrize("temps, freqs, halves, temp", [
    # a point missing
    ([-40.0, 27.0, 125.0], [590e6, 600e6], [0.0] * 3, 27.0),
    ([-40.0, 125.0], [590e6, 610e6], [0.0] * 2, -40.0),
    # points that do not span the range, or out of order
    ([7.0, 27.0, 47.0], [590e6, 600e6, 610e6], [0.0] * 3, 27.0),
    ([-40.0, 27.0, 100.0], [590e6, 600e6, 610e6], [0.0] * 3, 27.0),
    ([125.0, 27.0, -40.0], [590e6, 600e6, 610e6], [0.0] * 3, 27.0),
    ([-40.0, -40.0, 125.0], [590e6, 600e6, 610e6], [0.0] * 3, -40.0),
    # a garbled frequency
    ([-40.0, 27.0, 125.0], [590e6, 0.0, 610e6], [0.0] * 3, 27.0),
    ([-40.0, 27.0, 125.0], [590e6, math.nan, 610e6], [0.0] * 3, 27.0),
    ([-40.0, 27.0, 125.0], [590e6, 600e6, -610e6], [0.0] * 3, 27.0),
    # the corner's temperature not among the points
    ([-40.0, 27.0, 125.0], [590e6, 600e6, 610e6], [0.0] * 3, 30.0),
    # the two read windows apart
    ([-40.0, 27.0, 125.0], [590e6, 600e6, 610e6], [0.0, 2e-3, 0.0], 27.0),
    ([-40.0, 27.0, 125.0], [590e6, 600e6, 610e6], [0.0, math.nan, 0.0], 27.0),
])
def test_drift_term_rejects_bad_points(temps, freqs, halves, temp):
    with pytest.raises(model.MeasureFailure):
        model.drift_term(temps, freqs, halves, temp)


DRIFT_LOG = """drift point 0 at -40 C
first_half          =  2.000000e-08 targ=  7.0e-08 trig=  5.0e-08
second_half         =  2.000000e-08 targ=  9.0e-08 trig=  7.0e-08
drift point 1 at 42.5 C
first_half          =  1.900000e-08 targ=  6.9e-08 trig=  5.0e-08
second_half         =  1.900000e-08 targ=  8.8e-08 trig=  6.9e-08
drift point 2 at 125 C
first_half          =  1.800000e-08 targ=  6.8e-08 trig=  5.0e-08
second_half         =  1.801800e-08 targ=  8.6e-08 trig=  6.8e-08
"""
DRIFT_TEMPS = [-40.0, 42.5, 125.0]


def test_drift_points_from_the_log():
    freqs, halves = model.drift_points(DRIFT_LOG, DRIFT_TEMPS)
    assert freqs[0] == pytest.approx(model.DRIFT_PERIODS / 2e-8)
    assert freqs[1] == pytest.approx(model.DRIFT_PERIODS / 1.9e-8)
    assert freqs[2] == pytest.approx(2 * model.DRIFT_PERIODS / (1.8e-8 + 1.8018e-8))
    assert halves[2] == pytest.approx(1e-3) and halves[0] == 0.0


@pytest.mark.parametrize("log", [
    DRIFT_LOG.replace("second_half         =  1.900000e-08", "second_half = failed"),
    DRIFT_LOG.replace("drift point 2 at 125 C\n", ""),
    DRIFT_LOG.replace("drift point 1 at 42.5 C\n", ""),
    DRIFT_LOG.replace("at 42.5 C", "at 27 C"),
    DRIFT_LOG.replace("point 1 at", "point 3 at"),
    DRIFT_LOG.replace("first_half          =  1.800000e-08", "first_half          =  -1.8e-08"),
    DRIFT_LOG.replace("first_half          =  1.900000e-08 targ", "first_half          =  x targ"),
    "",
])
def test_drift_points_reject_a_garbled_log(log):
    with pytest.raises(model.MeasureFailure):
        model.drift_points(log, DRIFT_TEMPS)


def test_drift_points_reported_out_of_order_fail():
    first, second, third = DRIFT_LOG.split("drift point ")[1:]
    swapped = "drift point " + "drift point ".join([second, first, third])
    with pytest.raises(model.MeasureFailure):
        model.drift_points(swapped, DRIFT_TEMPS)


def test_drift_range_over_the_junction_range():
    assert model.drift_range(1e-4, 0.0, 27.0) == pytest.approx(165e-4)
    # a parabola with its vertex inside: the larger side sets the top
    assert model.drift_range(0.0, 1e-6, 27.0) == pytest.approx(1e-6 * 98 ** 2)


def test_drift_run_goes_into_the_fit_and_the_figures(tmp_path):
    import dataclasses
    from seiq.model import Fit
    temps = [-40.0, 27.0, 125.0]
    freqs = np.array([614.22e6, 603.944e6, 604.66e6])
    drift = {"band": 7, "temp": 27.0, "temps": temps, "freqs": list(freqs),
             "halves": [5e-6] * 3, **model.drift_term(temps, freqs, [5e-6] * 3, 27.0)}
    fit = dataclasses.replace(Fit.load("tests/cases/fit_typed_tt.toml"), **model.drift_fields(drift))
    fit.dump(tmp_path / "fit.toml")
    again = Fit.load(tmp_path / "fit.toml")
    # twelve digits in the file
    assert again.drift_per_c == pytest.approx(fit.drift_per_c, rel=1e-11)
    assert again.drift_per_c2 == pytest.approx(fit.drift_per_c2, rel=1e-11)
    assert (again.drift_band, again.drift_temp, again.drift_temps) == (7, 27.0, temps)
    assert again.drift(125.0) == pytest.approx(604.66 / 603.944 - 1, rel=1e-9)
    assert again.drift(-40.0) == pytest.approx(614.22 / 603.944 - 1, rel=1e-9)
    # the parabola by hand: y = a x + b x^2 through x = -67 and 98
    y1, y2 = 614.22 / 603.944 - 1, 604.66 / 603.944 - 1
    b = (y2 / 98 - y1 / -67) / (98 + 67)
    figures = model.drift_figures(drift)
    assert figures["drift_curvature_ppm_per_c2"] == pytest.approx(1e6 * b, rel=1e-9)
    assert figures["drift_pct_per_c"] == pytest.approx(100 * (y2 / 98 - b * 98), rel=1e-9)
    assert figures["drift_f1_mhz"] == pytest.approx(603.944) and figures["drift_temp2_c"] == 125.0
    assert figures["drift_bow_pct"] == pytest.approx(100 * (603.944 / (614.22 + (604.66 - 614.22) * 67 / 165) - 1))
    assert "drift_curvature_kept" not in figures


def test_ring_window_holds_the_slow_middle_codes_of_ss_hot():
    # code 15 at 0.45 V at ss_hot ran at 487.7 MHz, 0.668 of the rough 430 + 20 * code MHz
    points = [(code, 0.45, 16, 16) for code in (0, 15, 17, 31)]
    for segment in model.ring_segments(points):
        slow = 0.66 * (430e6 + 20e6 * segment[0])
        assert (segment[6] - segment[5]) * slow >= model.RING_CYCLES + 1
