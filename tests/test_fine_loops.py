import numpy as np
import pytest

from benches import fine_loops

FREQ = np.logspace(4, 10, 481)
VDD = 1.8


def two_pole(freq, gain, first, second):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    """Unity frequency and phase margin of a two-pole loop, from |T| = 1 solved in f squared."""
    a, b = 1 / first ** 2, 1 / second ** 2
    square = (-(a + b) + np.sqrt((a + b) ** 2 + 4 * a * b * (gain ** 2 - 1))) / (2 * a * b)
    unity = np.sqrt(square)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def injections(loop, z_in, z_out):
    """Node, pin and probe responses of both injections for a loop of forward gain loop (open
    circuit, at the return side) with the pin side's impedance z_in and the return side's z_out."""
    pin = 1 / (1 + loop + z_out / z_in)
    voltage_run = (FREQ, pin - 1, pin, -pin / z_in)
    node = 1 / (1 / z_in + (loop + 1) / z_out)
    current_run = (FREQ, node, node, -node / z_in)
    return voltage_run, current_run


def test_loop_gain_recovers_the_loaded_loop():
    loop = two_pole(FREQ, 300, 1e6, 80e6)
    z_in = 1 / (2j * np.pi * FREQ * 50e-15)
    z_out = 20e3 * np.ones_like(FREQ)
    gain = fine_loops.loop_gain(*injections(loop, z_in, z_out))
    assert gain == pytest.approx(loop * z_in / (z_in + z_out), rel=1e-9)


def test_loop_gain_sees_a_heavy_load():
    loop = two_pole(FREQ, 300, 1e6, 80e6)
    z_in = 10e3 * np.ones_like(FREQ)
    z_out = 10e3 * np.ones_like(FREQ)
    gain = fine_loops.loop_gain(*injections(loop, z_in, z_out))
    assert abs(gain[0]) == pytest.approx(150, rel=1e-4)


def test_margins_of_a_two_pole_loop():
    for first, second in ((1e5, 20e6), (1e5, 200e6)):
        unity, margin = exact_margin(1000, first, second)
        found = fine_loops.margins(FREQ, two_pole(FREQ, 1000, first, second))
        assert found["f_unity"] == pytest.approx(unity, rel=0.01)
        assert found["pm"] == pytest.approx(margin, abs=0.3)
        assert found["dc_db"] == pytest.approx(60, abs=0.1)
    low = fine_loops.margins(FREQ, two_pole(FREQ, 1000, 1e5, 20e6))["pm"]
    high = fine_loops.margins(FREQ, two_pole(FREQ, 1000, 1e5, 200e6))["pm"]
    assert low < 30 < 60 < high


def test_third_pole_sets_the_gain_margin():
    s = 2j * np.pi * FREQ
    gain = two_pole(FREQ, 1000, 1e5, 50e6) / (1 + s / (2 * np.pi * 50e6))
    found = fine_loops.margins(FREQ, gain)
    assert np.isfinite(found["gm_db"]) and found["gm_db"] > 0
    assert found["f_135"] < 50e6


def test_margins_refuse_positive_feedback():
    with pytest.raises(fine_loops.LoopFailure, match="negative feedback"):
        fine_loops.margins(FREQ, -two_pole(FREQ, 1000, 1e5, 20e6))


def test_margins_need_a_crossing():
    with pytest.raises(fine_loops.LoopFailure, match="unity"):
        fine_loops.margins(FREQ, two_pole(FREQ, 0.5, 1e5, 20e6))
    with pytest.raises(fine_loops.LoopFailure, match="unity"):
        fine_loops.margins(FREQ, two_pole(FREQ, 1e9, 1e9, 1e12))


def test_worst_picks_the_smallest_margin_in_either_order():
    rows = [{"pm": 72.0, "loop": "follow"}, {"pm": 61.0, "loop": "centre"}]
    assert fine_loops.worst(rows)["loop"] == "centre"
    assert fine_loops.worst(rows[::-1])["loop"] == "centre"
    with pytest.raises(fine_loops.LoopFailure):
        fine_loops.worst([])


def test_read_injection_fails_on_missing_and_garbled_files(tmp_path):
    with pytest.raises(fine_loops.LoopFailure, match="no ac output"):
        fine_loops.read_injection(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e4 0.5 nan\nnot a number\n")
    with pytest.raises(fine_loops.LoopFailure):
        fine_loops.read_injection(garbled)
    short = tmp_path / "short.txt"
    short.write_text("\n".join("1e4 1 0 1e4 1 0" for _ in range(20)))
    with pytest.raises(fine_loops.LoopFailure, match="three complex"):
        fine_loops.read_injection(short)


def test_read_injection_reads_complex_columns(tmp_path):
    path = tmp_path / "run.txt"
    rows = [f"{f:e} 1 2 {f:e} 3 4 {f:e} 5 -6" for f in np.logspace(4, 5, 12)]
    path.write_text("\n".join(rows) + "\n")
    freq, node, pin, probe = fine_loops.read_injection(path)
    assert freq.size == 12
    assert node[0] == 1 + 2j and pin[0] == 3 + 4j and probe[0] == 5 - 6j


NETLIST = """.subckt osc_fine vdd vss vctrl vmid en enb sum vbias ibp_osc band1 band2 band3 band4
Xampf follow vctrl gate_follow en ibp_osc vdd vss osc_fine_amp
Xampc centre vmid gate_centre en ibp_osc vdd vss osc_fine_centre_amp
XDF follow gate_follow vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5
.ends osc_fine
"""


def test_broken_cells_cut_each_amplifier_input():
    text = fine_loops.broken_cells(NETLIST)
    assert "Xampf follow_in vctrl gate_follow" in text
    assert "Xampc centre_in vmid gate_centre" in text
    assert "Ebr_follow follow_in follow_mid inj_v_follow 0 1" in text
    assert "Gbr_centre 0 centre inj_i_centre 0 1" in text
    assert "XDF follow gate_follow" in text


def test_broken_cells_fail_without_the_amplifier():
    with pytest.raises(fine_loops.LoopFailure, match="Xampc"):
        fine_loops.broken_cells(NETLIST.replace("Xampc", "Xother"))
    with pytest.raises(fine_loops.LoopFailure, match="osc_fine"):
        fine_loops.broken_cells(NETLIST.replace("osc_fine vdd", "osc_coarse vdd"))


def sweep_file(path, current):
    vctrl = np.arange(0.4, 1.4001, 0.01)
    path.write_text("\n".join(f"{v:.4f} {-current(v):.9e}" for v in vctrl) + "\n")
    return path


def test_transfer_reads_the_slope_and_its_bow(tmp_path):
    vmid = VDD / 2
    path = sweep_file(tmp_path / "t.txt", lambda v: 100e-6 + 20e-6 * (v - vmid) + 10e-6 * (v - vmid) ** 3)
    found = fine_loops.transfer(path, VDD)
    assert found["g_mid"] == pytest.approx(20e-6, rel=1e-3)
    assert found["g_share"] == pytest.approx(20.0, rel=1e-3)
    # slope 20 + 30 (v - vmid)^2 uA/V, at the last steps inside vlow and vhigh: +17.9%
    assert found["g_dev"] == pytest.approx(17.9, abs=0.4)
    falling = sweep_file(tmp_path / "f.txt", lambda v: 100e-6 + 20e-6 * (v - vmid) - 10e-6 * (v - vmid) ** 3)
    assert fine_loops.transfer(falling, VDD)["g_dev"] == pytest.approx(-17.9, abs=0.4)


def test_transfer_fails_on_missing_or_short_sweeps(tmp_path):
    with pytest.raises(fine_loops.LoopFailure, match="no dc sweep"):
        fine_loops.transfer(tmp_path / "absent.txt", VDD)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{v:.3f} -1e-4" for v in np.arange(0.8, 1.0, 0.005)) + "\n")
    with pytest.raises(fine_loops.LoopFailure, match="span"):
        fine_loops.transfer(short, VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.4 -1e-4\n0.41 abc\n")
    with pytest.raises(fine_loops.LoopFailure):
        fine_loops.transfer(garbled, VDD)


def test_operating_points_reject_a_garbled_value():
    log = "op 31 0 vctrl 0.45\nop 31 0 i_follow_driver 7.4E-06\n"
    assert fine_loops.operating_points(log)[(31, 0)]["i_follow_driver"] == pytest.approx(7.4e-6)
    with pytest.raises(fine_loops.LoopFailure, match="not a number"):
        fine_loops.operating_points(log + "op 31 1 vctrl nan_value\n")


def closed_file(path, response):
    rows = [f"{f:e} {r.real:e} {r.imag:e} {f:e} 1 0" for f, r in zip(FREQ, response)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_closed_loop_of_a_first_order_port(tmp_path):
    s = 2j * np.pi * FREQ
    found = fine_loops.closed_loop(closed_file(tmp_path / "c.txt", 0.3 / (1 + s / (2 * np.pi * 20e6))))
    assert found["f_3db"] == pytest.approx(20e6, rel=0.01)
    assert found["peaking_db"] == pytest.approx(0.0, abs=0.01)
    assert found["lag_2mhz"] == pytest.approx(np.degrees(np.arctan(0.1)), abs=0.1)
    assert found["lag_1mhz"] < found["lag_2mhz"]


def test_closed_loop_shows_peaking(tmp_path):
    s = 2j * np.pi * FREQ / (2 * np.pi * 20e6)
    found = fine_loops.closed_loop(closed_file(tmp_path / "c.txt", 1 / (s ** 2 + s / 2 + 1)))
    # Q 2: peak of Q / sqrt(1 - 1/(4 Q^2)), 6.3 dB
    assert found["peaking_db"] == pytest.approx(20 * np.log10(2 / np.sqrt(1 - 1 / 16)), abs=0.1)
    assert found["f_3db"] > 20e6


def test_closed_loop_needs_a_fall(tmp_path):
    with pytest.raises(fine_loops.LoopFailure, match="3 dB"):
        fine_loops.closed_loop(closed_file(tmp_path / "c.txt", np.ones_like(FREQ, dtype=complex)))
    with pytest.raises(fine_loops.LoopFailure):
        fine_loops.closed_loop(tmp_path / "absent.txt")
