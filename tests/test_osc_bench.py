import re

import numpy as np
import pytest

from benches import osc, osc_tuning

VDD = 1.8


def sine(time, freqs, schedule):
    """A sine whose frequency is freqs[k] (Hz) in segment k, phase-continuous, rail to rail."""
    phase = freqs[0] * np.minimum(time, schedule[0][2])
    for k, (_, _, start, end) in enumerate(schedule):
        span = np.clip(time - start, 0.0, end - start)
        phase = phase + freqs[k] * span
    return 0.5 * VDD * (1 - np.cos(2 * np.pi * phase))


def known_table():
    low = 500e6 + 20e6 * np.arange(osc.CODES)
    return low, low + 70e6


def runs_for(low, high, step=5e-12):
    runs = []
    for level, freqs in enumerate((low, high)):
        schedule = osc.segments(level)
        time = np.arange(0, schedule[-1][3], step)
        runs.append((time, sine(time, freqs, schedule), -1e-3 * np.ones_like(time), schedule))
    return runs


def test_band_table_reads_each_segment():
    low, high = known_table()
    table, amps = osc.band_table(runs_for(low, high), VDD)
    assert table[:, 0] == pytest.approx(low / 1e6, rel=2e-3)
    assert table[:, 1] == pytest.approx(high / 1e6, rel=2e-3)
    assert amps == pytest.approx(np.full_like(amps, 1e-3), rel=1e-6)


def test_band_table_levels_not_swapped():
    low, high = known_table()
    table, _ = osc.band_table(runs_for(high, low), VDD)
    assert np.all(table[:, 0] > table[:, 1])


def test_band_table_fails_on_a_dead_segment():
    low, high = known_table()
    runs = runs_for(low, high)
    time, wave, current, schedule = runs[1]
    _, _, start, end = schedule[5]
    wave[(time > start) & (time < end)] = 0.0
    with pytest.raises(osc.MeasureFailure, match="code 5 at 1.35"):
        osc.band_table(runs, VDD)


def test_band_table_needs_both_levels():
    low, high = known_table()
    with pytest.raises(osc.MeasureFailure):
        osc.band_table(runs_for(low, high)[:1], VDD)


def test_segment_frequency_flags_drift():
    edges = np.cumsum([0, 2.0e-9, 2.0e-9, 2.1e-9])
    freq, drift = osc.segment_frequency(edges, -1.0, 1.0, "x")
    assert drift == pytest.approx(0.05)
    assert freq == pytest.approx(2 / 4.1e-9)


def test_node_capacitance_parses_every_node():
    log = "\n".join(f"nodecap {k} {k * 1e-15:.5E}" for k in range(1, len(osc.RING_NODES) + 1))
    caps = osc.node_capacitance("noise\n" + log + "\n")
    assert caps["xosc.ri"] == pytest.approx(1e-15)
    assert caps["xosc.xst4.vn"] == pytest.approx(16e-15)


@pytest.mark.parametrize("log", ["", "nodecap 1 4e-14\n", "nodecap 1 nan\n" * 16,
                                 "\n".join(f"nodecap {k} -1e-15" for k in range(1, 17))])
def test_node_capacitance_rejects_missing_or_garbled(log):
    with pytest.raises((osc.MeasureFailure, ValueError)):
        osc.node_capacitance(log)


def test_extraction_capacitors_for_a_ratio():
    lines = osc.extraction_lines({"i": 30e-15, "ib": 60e-15}, 0.6)
    assert lines[0].split()[1:3] == ["i", "0"]
    assert float(lines[0].split()[3]) == pytest.approx(20e-15)
    assert float(lines[1].split()[3]) == pytest.approx(40e-15)
    with pytest.raises(ValueError):
        osc.extraction_lines({"i": 30e-15}, 1.6)


def test_nearest_code_and_step():
    table = np.column_stack([np.linspace(400, 1000, 32), np.linspace(460, 1060, 32)])
    code = osc.nearest_code(table)
    assert abs(table[code].mean() - 600) <= 10
    assert osc.step_pct(table, code) == pytest.approx(100 * (600 / 31) / table[code].mean())


def test_tuning_kv_and_worst_deviation_either_side():
    levels = osc_tuning.LEVELS
    freqs = 550 + 80 * (levels - 0.45)
    figures = osc_tuning.code_figures(freqs, 1.8)
    assert figures["kv_mid"] == pytest.approx(80)
    assert figures["kv_dev_pct"] == pytest.approx(0, abs=1e-9)
    # one interval 20% steeper inside the window, then one 30% shallower: the shallower is the worst
    bent = np.cumsum(np.r_[550, 8, 8, 9.6, 8, 8, 8, 5.6, 8, 8])
    assert osc_tuning.code_figures(bent, 1.8)["kv_dev_pct"] == pytest.approx(-30)
    bent = np.cumsum(np.r_[550, 8, 8, 5.6, 8, 8, 8, 9.6, 8, 8])
    assert osc_tuning.code_figures(bent, 1.8)["kv_dev_pct"] == pytest.approx(-30)


def test_residual_margin_of_a_known_band_set():
    levels = osc_tuning.LEVELS
    curves = {c: 600 + 24 * (c - 2) + 80 * (levels - 0.9) for c in range(4)}
    result = osc_tuning.residual_margin(curves, 1.8)
    assert result["code_600"] == 2
    assert result["step_600_pct"] == pytest.approx(4.0)
    assert result["reach_up_pct"] == pytest.approx(100 * 80 * 0.35 / 600)
    assert result["residual_margin_pct"] == pytest.approx(100 * 28 / 600 - (2.0 + 0.2 + 2.5 + 0.5))


def test_residual_window_scales_with_vdd():
    levels = osc_tuning.LEVELS
    curves = {c: 600 + 24 * (c - 2) + 80 * (levels - 0.855) for c in range(4)}
    result = osc_tuning.residual_margin(curves, 1.71)
    assert osc_tuning.window(1.71) == pytest.approx((0.5225, 1.1875))
    assert result["reach_down_pct"] == pytest.approx(100 * 80 * (0.855 - 0.5225) / 600)
    assert result["reach_up_pct"] == pytest.approx(100 * 80 * (1.1875 - 0.855) / 600)


def test_residual_margin_needs_a_neighbour():
    curves = {3: 600 + 80 * (osc_tuning.LEVELS - 0.9)}
    with pytest.raises(ValueError):
        osc_tuning.residual_margin(curves, 1.8)


def test_residual_margin_takes_the_window_from_the_supply():
    # at 1.71 V the pump puts vlow and vhigh at 0.5225 and 1.1875 V, 0.3325 V either side of vmid
    levels = osc_tuning.LEVELS
    curves = {c: 600 + 24 * (c - 2) + 80 * (levels - 0.855) for c in range(4)}
    result = osc_tuning.residual_margin(curves, 1.71)
    assert (result["vlow_v"], result["vhigh_v"]) == pytest.approx((0.5225, 1.1875))
    assert result["reach_down_pct"] == pytest.approx(100 * 80 * 0.3325 / 600)
    assert result["reach_up_pct"] == pytest.approx(100 * 80 * 0.3325 / 600)


def seconds(text):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def pulse_high(line, time):
    """Whether an ngspice pulse source (0 to {vdd}) is high at a time in seconds."""
    delay, rise, _, width, period = [seconds(f) for f in line.split("pulse(")[1].rstrip(")").split()[2:7]]
    if time < delay:
        return False
    phase = (time - delay) % period
    return rise <= phase <= rise + width


def test_band_deck_holds_each_code_through_its_segment():
    deck = (osc.BENCHES / "osc_bands.spice").read_text().splitlines()
    sources = {int(line[2]): line for line in deck if line.startswith("Vb") and "pulse(" in line}
    assert sorted(sources) == list(range(5))
    for code, _, start, end in osc.segments(0):
        for time in (start + osc.GUARD / 2, end - 1e-12):
            held = sum(pulse_high(sources[bit], time) << bit for bit in range(5))
            assert held == code, f"code {code} at {time * 1e9:.2f} ns"


def test_band_deck_steps_give_fifty_a_cycle_at_1p1_ghz():
    deck = (osc.BENCHES / "osc_bands.spice").read_text()
    step = re.search(r"^tran\s+(\d+)p\s", deck, re.M)
    assert step and float(step.group(1)) * 1e-12 * 1.1e9 <= 1 / 50
    assert "trtol" not in deck.split(".control")[1]


def band_record(tmp_path, table):
    values = {"cpu_min": 1.0}
    path = tmp_path / "bands.txt"
    osc.record(path, "tt", "cmd", table, values, "schematic", "whole")
    return path


def test_band_record_reads_back(tmp_path):
    table = np.column_stack([np.linspace(400, 1000, 32), np.linspace(460, 1060, 32)])
    assert osc.read_table(band_record(tmp_path, table)) == pytest.approx(np.round(table, 2))


def test_band_record_compares_with_the_whole_loads(tmp_path):
    whole = np.column_stack([np.linspace(400, 1000, 32), np.linspace(460, 1060, 32)])
    fronts = whole.copy()
    fronts[7, 1] *= 1.0015
    path = tmp_path / "fronts.txt"
    osc.record(path, "tt", "cmd", fronts, {"cpu_min": 1.0}, "schematic", "fronts",
               against=("make osc-bands-whole", whole))
    text = path.read_text()
    assert "largest difference +0.150% at code 7, 1.35 V" in text
    assert osc.read_table(path) == pytest.approx(np.round(fronts, 2))


def test_read_table_needs_every_code(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("code  f_0.45V_MHz  f_1.35V_MHz\n" + "".join(f"{k:4d}  500.00  560.00\n" for k in range(31)))
    with pytest.raises(osc.MeasureFailure):
        osc.read_table(path)


def test_front_capacitance_parses_and_subtracts():
    values = [26e-15, 130e-15, 27e-15, 55e-15, 27e-15, 90e-15, 28e-15, 94e-15]
    caps = osc.front_capacitance("".join(f"frontcap {k} {v:.5E}\n" for k, v in enumerate(values, 1)))
    assert caps["whole", "a", 0] == pytest.approx(130e-15)
    assert caps["front", "n1", 1] == pytest.approx(28e-15)
    line = osc.front_lines("tt", caps)[1].split()
    placed = float(line[-1]) * 1e-15
    assert float(line[4]) * 1e-15 == pytest.approx(130e-15 - (90e-15 - placed), abs=1e-17)
    with pytest.raises(osc.MeasureFailure):
        osc.front_capacitance("frontcap 1 2e-14\n")


def loaded_nodes(deck):
    ring = {"i", "ib", "q", "qb", "irep"}
    text = (osc.BENCHES / deck).read_text()
    return sorted(sorted(set(line.split()) & ring) for line in text.splitlines() if re.match(r"X(trim|div|lock)", line))


def test_fronts_load_the_ring_nodes_that_the_whole_blocks_load():
    assert loaded_nodes("osc_fronts.spice") == loaded_nodes("osc_loads.spice")
    assert {node for nodes in loaded_nodes("osc_fronts.spice") for node in nodes} == {"i", "ib", "q", "qb", "irep"}


def devices(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S | re.I).group(0)
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            params = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0].lower()] = (fields[1:-len(params) or None], params)
    return found


def test_trim_mid_holds_the_trims_units_at_mid_code():
    trim = devices((osc.BENCHES.parent / "cells" / "trim.spice").read_text(), "trim")
    mid = devices((osc.BENCHES / "osc_fronts.spice").read_text(), "trim_mid")
    for bank, on_bits in (("a", range(4)), ("b", [4]), ("d", [4])):
        units = {bit: int(trim[f"xs{bank}{bit}"][1].get("m", 1)) for bit in range(5)}
        on = sum(units[bit] for bit in on_bits)
        assert int(mid[f"xs{bank}on"][1]["m"]) == on
        assert int(mid[f"xs{bank}off"][1]["m"]) == sum(units.values()) - on
        assert mid[f"xs{bank}on"][1]["w"] == trim[f"xs{bank}0"][1]["w"]
    for stage in range(1, 5):
        for kind in "np":
            assert mid[f"x{kind}{stage}"][1] == trim[f"xm{kind}{stage}"][1]


def test_prepare_links_the_loads_asked_for(tmp_path, monkeypatch):
    monkeypatch.setattr(osc.kit, "bench_inputs", lambda corner, cells, workdir: (
        tmp_path / "h.spice", tmp_path / "n.spice"))
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* netlist\n")
    osc.prepare(tmp_path / "a", "tt")
    osc.prepare(tmp_path / "b", "tt", loads="whole")
    assert (tmp_path / "a" / "ring_loads.spice").resolve().name == "osc_fronts.spice"
    assert (tmp_path / "b" / "ring_loads.spice").resolve().name == "osc_loads.spice"


def test_tuning_unsettled_share_of_a_step():
    freqs = 550 + 10 * np.arange(10.0)
    early = freqs.copy()
    early[1:] -= 2.5
    early[4] = freqs[4] - 4
    assert osc_tuning.unsettled_pct(freqs, early) == pytest.approx(40)


def test_tuning_deck_levels_match_the_bench():
    text = (osc.BENCHES / "osc_tuning.spice").read_text()
    steps = [float(t) * 1e-9 for t in re.findall(r"^\+ \S+n \S+ (\S+)n ", text, re.M)]
    assert steps == pytest.approx([osc_tuning.START + k * osc_tuning.SEGMENT for k in range(1, 10)])
    stop = float(re.search(r"tran 25p (\S+)n", text).group(1)) * 1e-9
    assert stop == pytest.approx(osc_tuning.START + 10 * osc_tuning.SEGMENT)
