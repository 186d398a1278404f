import numpy as np
import pytest

from benches import bias_noise

SHARES = """frequency = 1.000000e+06
inoise_spectrum = 3.0e-12
onoise.m.xosc.xb0.msky130_fd_pr__nfet_01v8 = 4.0e-22
onoise.m.xosc.xb0.msky130_fd_pr__nfet_01v8.1overf = 3.0e-22
onoise.m.xosc.xb0.msky130_fd_pr__nfet_01v8.id = 1.0e-22
onoise.m.xprobe_p.msky130_fd_pr__pfet_01v8 = 1.0e-22
onoise.m.xprobe_p.msky130_fd_pr__pfet_01v8.1overf = 0.0e+00
onoise.m.xprobe_p.msky130_fd_pr__pfet_01v8.id = 1.0e-22
onoise_r.xosc.xrbf0.x0.rbody = 2.0e-22
onoise_r.xosc.xrbf0.x0.rbody_1overf = 0.000000e+00
onoise_r.xosc.xrbf0.x0.rbody_thermal = 2.0e-22
onoise_r.xosc.xrbf0.x0.rhead = 1.0e-22
onoise_r.xosc.xrbf0.x0.rhead_1overf = 0.000000e+00
onoise_r.xosc.xrbf0.x0.rhead_thermal = 1.0e-22
onoise_spectrum = 8.0e-22
"""

STAGE = """.subckt osc_stage vdd vss vbp vbn en enb inp inn outp outn
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
XSN vn vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5
.ends osc_stage
"""


def write_outputs(folder, ip=1e-5, inn=2e-5):
    (folder / "bias_noise_op.txt").write_text(f"ip = {ip:e}\nin = {inn:e}\n")
    for out in ("p", "n"):
        (folder / f"bias_noise_shares_{out}.txt").write_text(SHARES)


def test_shares_per_device():
    table, total = bias_noise.shares(SHARES)
    assert total == pytest.approx(8e-22)
    assert table["osc.b0"] == pytest.approx({"total": 4e-22, "flicker": 3e-22})
    assert table["probe_p"] == pytest.approx({"total": 1e-22, "flicker": 0.0})
    # head and body of one resistor bar are one device
    assert table["osc.rbf0"] == pytest.approx({"total": 3e-22, "flicker": 0.0})
    assert set(table) == {"osc.b0", "probe_p", "osc.rbf0"}


def test_shares_fail_when_they_miss_the_total():
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.shares(SHARES.replace("onoise_spectrum = 8.0e-22", "onoise_spectrum = 1.6e-21"))


def test_shares_fail_on_missing_or_garbled_lines():
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.shares(SHARES.replace("onoise_spectrum = 8.0e-22\n", ""))
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.shares(SHARES + "onoise.m.xosc.broken = 1.0e-22\n")
    # a line cut by a warning leaves a short number, so the sum no longer meets the total
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.shares(SHARES.replace("rbody = 2.0e-22", "rbody = 1.01"))
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.shares("")


def test_outputs_divide_by_the_current_squared(tmp_path):
    write_outputs(tmp_path, ip=1e-5, inn=2e-5)
    result = bias_noise.parse_outputs(tmp_path)
    assert result["p"]["total"] == pytest.approx(8e-22 / 1e-10)
    assert result["n"]["total"] == pytest.approx(8e-22 / 4e-10)
    assert result["p"]["devices"]["osc.b0"]["flicker"] == pytest.approx(3e-12)


def test_outputs_fail_without_files_or_current(tmp_path):
    with pytest.raises(OSError):
        bias_noise.parse_outputs(tmp_path)
    write_outputs(tmp_path, ip=0.0)
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.parse_outputs(tmp_path)
    (tmp_path / "bias_noise_op.txt").write_text("ip = 1e-5\n")
    with pytest.raises(Exception):
        bias_noise.parse_outputs(tmp_path)


def test_interpolation_follows_flicker_exactly():
    freq = np.logspace(3, 8, 51)
    spectrum = 1e-9 / freq
    values = bias_noise.at(freq, spectrum, [3e4, 1e6, 2.5e7])
    assert values == pytest.approx(1e-9 / np.array([3e4, 1e6, 2.5e7]), rel=1e-9)
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.at(freq, spectrum, [500.0])


def test_spectrum_file_checks(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("1e3 2e-12 4e-12\n1e4 1e-12 2e-12\n")
    freq, p, n = bias_noise.read_spectrum(path)
    assert list(freq) == [1e3, 1e4] and p[1] == 1e-12 and n[0] == 4e-12
    for text in ["1e4 1e-12 2e-12\n1e3 2e-12 4e-12\n", "1e3 2e-12\n1e4 1e-12\n",
                 "1e3 2e-12 -4e-12\n1e4 1e-12 2e-12\n", ""]:
        path.write_text(text)
        with pytest.raises((bias_noise.MeasureFailure, ValueError)):
            bias_noise.read_spectrum(path)


def test_probe_copies_the_stage_devices():
    text = bias_noise.probe_text(STAGE)
    assert "xprobe_p dp_s xosc.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5" in text
    assert "xprobe_n dn_s xosc.vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.5" in text
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.probe_text(STAGE.replace("XSN", "XQN"))
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.probe_text("")


@pytest.mark.parametrize("order", [1, -1])
def test_table_puts_the_largest_share_first(order):
    devices = {"a": {"total": 1e-15, "flicker": 0.0}, "b": {"total": 3e-15, "flicker": 1e-15}}
    items = dict(list(devices.items())[::order])
    result = {"p": {"total": 4e-15, "devices": items}}
    lines = bias_noise.table_lines(result, "p", rows=2)
    assert lines[1].startswith("b ") and lines[2].startswith("a ")
    assert "75.0%" in lines[1]


def test_dac_probe_copies_the_base_device():
    osc = (".subckt osc vdd vss a\nXB0 sum vbias vss vss sky130_fd_pr__nfet_01v8 w=18.7 l=1\n.ends osc\n")
    text = bias_noise.dac_probe_text(osc)
    assert text.startswith("xprobe_b db_s xosc.vbias 0 0 sky130_fd_pr__nfet_01v8 w=18.7 l=1\n")
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.dac_probe_text(osc.replace("XB0", "XB9"))
    # a device of that name in another subcircuit is not the dac
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.dac_probe_text(osc.replace(".subckt osc ", ".subckt osc_stage "))


def test_dac_probe_keeps_the_base_device_degeneration():
    osc = (".subckt osc vdd vss a\nXB0 sum vbias b0s vss sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=38\n"
           "XRB0 b0s vss vss sky130_fd_pr__res_high_po_1p41 l=6.79\n.ends osc\n")
    text = bias_noise.dac_probe_text(osc)
    assert "xprobe_b db_s xosc.vbias db_src 0 sky130_fd_pr__nfet_01v8 w=1.3 l=2 m=38\n" in text
    assert "xprobe_rb db_src 0 0 sky130_fd_pr__res_high_po_1p41 l=6.79\n" in text
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.dac_probe_text(osc.replace("XRB0 b0s", "XRB0 b9s"))


def test_probe_quiet_copies_sit_behind_a_slow_filter():
    text = bias_noise.probe_text(STAGE)
    assert "xquiet_p dqp_s gqp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5" in text
    assert "rquiet_n gqn xosc.vbn 1e12" in text
    assert "cquiet_n gqn 0 1" in text


def write_gates(folder, rows, gm=(1e-3, 2e-3, 1e-3, 2e-3)):
    np.savetxt(folder / "bias_noise_gates.txt", rows)
    names = ("probe_p", "probe_n", "quiet_p", "quiet_n")
    (folder / "bias_noise_gm.txt").write_text(
        "".join(f"@m.x{name}.msky130_fd_pr__{'p' if name.endswith('p') else 'n'}fet_01v8[gm] = {g:e}\n"
                for name, g in zip(names, gm)))


def test_gates_give_the_cross_spectrum_and_own_noise_at_the_gate(tmp_path):
    # vbp and vbn fully anticorrelated: their difference carries both amplitudes added
    rows = [[1e5, 4e-16, 1e-16, 9e-16, 1e-21, 4e-21], [1e6, 4e-17, 1e-17, 9e-17, 1e-22, 4e-22]]
    write_gates(tmp_path, rows)
    gates = bias_noise.read_gates(tmp_path)
    assert gates["cross"] == pytest.approx([-2e-16, -2e-17])
    assert gates["own_p"] == pytest.approx([1e-15, 1e-16])
    assert gates["own_n"] == pytest.approx([1e-15, 1e-16])
    assert gates["gm_n"] == pytest.approx(2e-3)


def test_gates_fail_on_missing_columns_or_gm(tmp_path):
    write_gates(tmp_path, [[1e5, 4e-16, 1e-16, 9e-16, 1e-21], [1e6, 4e-17, 1e-17, 9e-17, 1e-22]])
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.read_gates(tmp_path)
    write_gates(tmp_path, [[1e5, 4e-16, 1e-16, 9e-16, 1e-21, 1e-21]] * 2, gm=(1e-3, 2e-3, 0.0, 2e-3))
    with pytest.raises(bias_noise.MeasureFailure):
        bias_noise.read_gates(tmp_path)
