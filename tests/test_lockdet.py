import re

import numpy as np
import pytest

from benches import lockdet_clear, lockdet_sweep
from seiq import lockdet

VDD = 1.8
EDGE = 100e-12
STEP = 5e-12


def trapezoid(time, pulses):
    """Sum of pulses (rise, fall) with EDGE-wide ramps starting at rise and at fall."""
    wave = np.zeros_like(time)
    for rise, fall in pulses:
        wave += np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1)
    return VDD * wave


def grid(stop):
    return np.arange(0, stop, STEP)


# levels

def test_levels_read_high_and_low():
    time = grid(20e-9)
    wave = trapezoid(time, [(5e-9, 12e-9)])
    got = lockdet.levels(time, wave, [3e-9, 8e-9, 15e-9], VDD, 200e-12, 100e-12)
    assert list(got) == [0, 1, 0]


def test_levels_edge_inside_the_window_is_undecided():
    time = grid(20e-9)
    wave = trapezoid(time, [(5e-9, 12e-9)])
    # the rise is mid-supply at 5.05 ns: inside the setup window of a read at 5.2 ns
    with pytest.raises(ValueError, match="undecided"):
        lockdet.levels(time, wave, [5.2e-9], VDD, 200e-12, 100e-12)
    # and inside the hold window of a read at 4.9 ns
    with pytest.raises(ValueError, match="undecided"):
        lockdet.levels(time, wave, [4.9e-9], VDD, 200e-12, 200e-12)


def test_levels_glitch_between_samples_is_undecided():
    time = grid(20e-9)
    wave = VDD - trapezoid(time, [(7.9e-9, 8.0e-9)])
    with pytest.raises(ValueError, match="undecided"):
        lockdet.levels(time, wave, [8.05e-9], VDD, 200e-12, 100e-12)


@pytest.mark.parametrize("instant", [0.1e-9, 19.95e-9])
def test_levels_read_outside_the_waveform_fails(instant):
    time = grid(20e-9)
    with pytest.raises(ValueError, match="outside"):
        lockdet.levels(time, np.zeros_like(time), [instant], VDD, 200e-12, 100e-12)


def test_levels_garbled_input_fails():
    time = grid(20e-9)
    wave = np.zeros_like(time)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        lockdet.levels(time, wave, [5e-9], VDD, 200e-12, 100e-12)
    with pytest.raises(ValueError):
        lockdet.levels(time, wave[:-1], [5e-9], VDD, 200e-12, 100e-12)


# skews

def test_skews_sign_and_size():
    time = grid(30e-9)
    up = trapezoid(time, [(2e-9, 3e-9), (12e-9, 13e-9), (22e-9, 23.2e-9)])
    dn = trapezoid(time, [(2.25e-9, 3e-9), (11.6e-9, 13e-9), (22e-9, 23.2e-9)])
    got = lockdet.skews(time, up, dn, VDD, [0, 10e-9, 20e-9, 29e-9])
    assert got == pytest.approx([250e-12, -400e-12, 0], abs=1e-13)


def test_skews_missing_pulse_fails():
    time = grid(30e-9)
    up = trapezoid(time, [(2e-9, 3e-9), (12e-9, 13e-9)])
    dn = trapezoid(time, [(2e-9, 3e-9)])
    with pytest.raises(ValueError, match="0 dn"):
        lockdet.skews(time, up, dn, VDD, [0, 10e-9, 20e-9])


def test_skews_two_pulses_in_one_interval_fail():
    time = grid(30e-9)
    up = trapezoid(time, [(2e-9, 3e-9), (6e-9, 7e-9)])
    with pytest.raises(ValueError, match="2 up"):
        lockdet.skews(time, up, up, VDD, [0, 10e-9])


# threshold

def test_threshold_per_lead():
    skews = [100, 200, 300, 400, -100, -200, -300, -400]
    flags = [0, 0, 1, 1, 0, 1, 1, 1]
    assert lockdet.threshold(skews, flags, "up") == (300.0, True)
    assert lockdet.threshold(skews, flags, "dn") == (200.0, True)


def test_threshold_independent_of_order():
    skews = [400, 300, 200, 100]
    flags = [1, 1, 0, 0]
    assert lockdet.threshold(skews, flags, "up") == (300.0, True)
    assert lockdet.threshold(skews[::-1], flags[::-1], "up") == (300.0, True)


def test_threshold_gap_above_is_reported():
    assert lockdet.threshold([100, 200, 300, 400], [0, 1, 0, 1], "up") == (200.0, False)


def test_threshold_none_set_and_bad_input():
    assert lockdet.threshold([100, 200], [0, 0], "up") == (None, False)
    with pytest.raises(ValueError):
        lockdet.threshold([100, 200], [0, 0], "dn")
    with pytest.raises(ValueError):
        lockdet.threshold([100, 200], [0], "up")
    with pytest.raises(ValueError):
        lockdet.threshold([100, 200], [0, 0], "both")


# expected reads

def test_event_goes_to_the_first_read_after_the_delay():
    reads = [1e-9, 11e-9, 21e-9, 31e-9]
    # 0.5 ns before a read and the delay of 5 ns: the read after
    got = lockdet.expected_reads([10.5e-9, 12e-9, 25e-9], reads, 5e-9)
    assert list(got) == [0, 0, 2, 1]


def test_event_after_the_last_read_fails():
    with pytest.raises(ValueError, match="after the last read"):
        lockdet.expected_reads([30e-9], [1e-9, 11e-9, 21e-9], 5e-9)


# clear check

PERIOD = 1 / 75e6


def handshake(skewed, miss_pulses, cycles=12, read_every=4, read_first=1):
    """Reference, up/dn with the skewed cycles (cycle: skew), clr edges every read_every cycles."""
    time = grid(cycles * PERIOD + 10e-9)
    start = 10e-9
    ref = trapezoid(time, [(start + n * PERIOD - EDGE / 2, start + (n + 0.5) * PERIOD) for n in range(cycles)])
    up_pulses, dn_pulses = [], []
    for n in range(cycles):
        edge = start + n * PERIOD + 0.4e-9
        skew = skewed.get(n, 0.0)
        end = edge + max(skew, 0) + 0.35e-9
        up_pulses.append((edge, end))
        dn_pulses.append((edge + skew, end))
    clr = trapezoid(time, [(start + n * PERIOD + 0.3e-9, start + (n + 2) * PERIOD)
                           for n in range(read_first, cycles, read_every)])
    miss = trapezoid(time, [(start + a * PERIOD, start + b * PERIOD) for a, b in miss_pulses])
    return time, ref, trapezoid(time, up_pulses), trapezoid(time, dn_pulses), clr, miss


def test_clear_check_passes_a_correct_handshake():
    # skews in cycles 5 (place 0) and 10 (place 1); reads at cycles 1, 5, 9
    signals = handshake({5: 400e-12, 10: -400e-12}, [(5.4, 9.1), (10.4, 13.1)], cycles=14)
    rows, events = lockdet_clear.check(*signals, VDD)
    assert events == 2
    assert [(r["cycle"], r["expected"], r["read"]) for r in rows] == [(5, 0, 0), (9, 1, 1), (13, 1, 1)]
    assert rows[1]["skews"][0][0] == 5 and rows[1]["skews"][0][2] == 0
    assert lockdet_clear.wrong(rows) == []


def test_clear_check_finds_a_lost_miss():
    signals = handshake({6: 400e-12}, [], cycles=12)
    rows, _ = lockdet_clear.check(*signals, VDD)
    assert [r["cycle"] for r in lockdet_clear.wrong(rows)] == [9]


def test_clear_check_finds_a_double_read():
    signals = handshake({6: 400e-12}, [(6.4, 13.5)], cycles=16)
    rows, _ = lockdet_clear.check(*signals, VDD)
    assert [r["cycle"] for r in lockdet_clear.wrong(rows)] == [13]


def late_reads(signals, delay, taken_pulses):
    """The handshake's reads moved delay later, of a taken miss with the given pulses (in cycles)."""
    time, ref, up, dn, clr, _ = signals
    start = 10e-9
    clock = np.interp(time - delay, time, clr, left=0.0)
    taken = trapezoid(time, [(start + a * PERIOD, start + b * PERIOD) for a, b in taken_pulses])
    return time, ref, up, dn, clock, taken


def test_clear_check_reads_a_late_logic_edge():
    # miss taken on the falling edges after cycles 5 and 10, cleared by clr at cycles 9 and 13
    signals = late_reads(handshake({5: 400e-12, 10: -400e-12}, [], cycles=14), 3e-9, [(5.5, 9.5), (10.5, 13.5)])
    rows, events = lockdet_clear.check(*signals, VDD)
    assert events == 2
    assert [(r["cycle"], r["expected"], r["read"]) for r in rows] == [(5, 0, 0), (9, 1, 1), (13, 1, 1)]
    assert lockdet_clear.wrong(rows) == []


def test_clear_check_finds_a_miss_cleared_before_a_late_edge():
    # a miss read straight from lockdet falls 0.3 ns after clr, before the logic edge 3 ns late
    signals = late_reads(handshake({5: 400e-12}, [], cycles=12), 3e-9, [(5.3, 9.05)])
    rows, _ = lockdet_clear.check(*signals, VDD)
    assert [r["cycle"] for r in lockdet_clear.wrong(rows)] == [9]


def test_direct_read_counts_a_lost_miss_and_an_undecided_one():
    # miss straight from lockdet, set 3.3 ns and cleared 0.67 ns after its edges
    clr = handshake({5: 400e-12}, [], cycles=12)[4]
    time, ref, up, dn, clock, _ = late_reads(handshake({5: 400e-12}, [], cycles=12), 3e-9, [])
    miss = trapezoid(time, [(10e-9 + 5.25 * PERIOD, 10e-9 + 9.05 * PERIOD)])
    assert lockdet_clear.direct(time, ref, up, dn, clock, miss, VDD) is None
    late = trapezoid(time, [(10e-9 + 5.3 * PERIOD, 10e-9 + 9.05 * PERIOD)])
    assert lockdet_clear.direct(time, ref, up, dn, clock, late, VDD) == 1
    # the same miss read at clr's own edges, before it falls
    assert lockdet_clear.direct(time, ref, up, dn, clr, late, VDD) == 0


def test_lateness_known_answer_and_missing_edges():
    time, _, _, _, clr, _ = handshake({}, [], cycles=12)
    late = np.interp(time - 3e-9, time, clr, left=0.0)
    assert lockdet_clear.lateness(time, clr, late, VDD) == pytest.approx(3e-9, abs=STEP)
    assert lockdet_clear.lateness(time, late, clr, VDD) == pytest.approx(-3e-9, abs=STEP)
    with pytest.raises(ValueError, match="edges"):
        lockdet_clear.lateness(time, clr, np.zeros_like(time), VDD)


def test_clear_evaluate_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(OSError):
        lockdet_clear.evaluate("tt", tmp_path, 6, None)
    (tmp_path / "lockdet_clear.log").write_text("f_mhz = 600.0\nirep_ua = 25.0\n")
    np.savetxt(tmp_path / "lockdet_clear.txt", np.zeros((4, 10)))
    with pytest.raises(ValueError, match="columns"):
        lockdet_clear.evaluate("tt", tmp_path, 6, None)


def test_clear_timing_known_answer():
    time, ref, _, _, clr, miss = handshake({}, [(5.25, 9.05), (13.2, 17.02)], cycles=20)
    set_after, clear_after = lockdet_clear.timing(time, ref, clr, miss, VDD)
    # miss crosses mid-supply EDGE/2 after each ramp starts; ref crosses at its edge time
    assert set_after == pytest.approx(0.25 * PERIOD + EDGE / 2, abs=STEP)
    assert clear_after == pytest.approx(0.05 * PERIOD - 0.3e-9, abs=STEP)


def test_clear_timing_without_a_miss_fails():
    time, ref, _, _, clr, miss = handshake({}, [], cycles=12)
    with pytest.raises(ValueError, match="never"):
        lockdet_clear.timing(time, ref, clr, miss, VDD)


def test_clear_check_refuses_a_skew_inside_the_window():
    signals = handshake({6: 250e-12}, [], cycles=12)
    with pytest.raises(ValueError, match="inside the window"):
        lockdet_clear.check(*signals, VDD)


# deck parameters

def test_deck_parameter_is_replaced_once():
    text = lockdet_sweep.deck("lockdet_sweep", code=17)
    assert ".param code=17" in text
    assert "code=4" not in text


def test_deck_unknown_parameter_fails():
    with pytest.raises(ValueError, match="no .param nokit"):
        lockdet_sweep.deck("lockdet_sweep", nokit=1)


# replica against the ring

CELLS = lockdet_sweep.kit.ROOT / "cells"


def devices(cell, subckt):
    """Name: (w, l) of each MOSFET, and name: value of each capacitor, in one subcircuit."""
    text = (CELLS / f"{cell}.spice").read_text()
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
    assert body, f"no subckt {subckt} in {cell}.spice"
    mos, caps = {}, {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if line.startswith("X") and "fet_" in line:
            size = dict(f.split("=") for f in fields if f.startswith(("w=", "l=")))
            mos[fields[0]] = (float(size["w"]), float(size["l"]))
        elif line.startswith("C"):
            caps[fields[0]] = float(fields[3].rstrip("f"))
    return mos, caps


def test_replica_stage_is_a_ninth_of_the_ring_stage():
    ring, _ = devices("osc", "osc_stage")
    replica, replica_caps = devices("lockdet", "lockdet_stage")
    dummy, _ = devices("osc", "osc_dummy")
    for name, (w, l) in ring.items():
        # the replica's clamps sit at minimum width
        expected = 0.42 if name.startswith("XC") else w / 9
        assert replica[name] == pytest.approx((expected, l), rel=0.01), name
    for side in "AB":
        assert replica[f"XGN{side}"] == pytest.approx((ring[f"XMN{side}"][0] / 9, ring[f"XMN{side}"][1]), rel=0.01)
        assert replica[f"XGP{side}"] == pytest.approx((ring[f"XMP{side}"][0] / 9, ring[f"XMP{side}"][1]), rel=0.01)
        assert replica[f"XPN{side}"] == pytest.approx((dummy["XDN"][0] / 2, dummy["XDN"][1]))
        assert replica[f"XPP{side}"] == pytest.approx((dummy["XDP"][0] / 2, dummy["XDP"][1]))
    assert replica_caps["Cwp"] == replica_caps["Cwn"] == 3


def test_replica_bias_is_the_rings_at_its_density():
    ring, _ = devices("osc", "osc")
    replica, _ = devices("lockdet", "lockdet")
    stage, _ = devices("osc", "osc_stage")
    # irep is 5/18 of the sum current and the replica stage runs on twice irep, a ninth of a ring stage
    assert ring["XRP"][0] == pytest.approx(ring["XDP"][0] * 5 / 18, rel=0.01)
    assert stage["XSP"][0] == pytest.approx(5 * ring["XDP"][0])
    assert stage["XSN"][0] == pytest.approx(10 * ring["XDN"][0])
    assert replica["XDN"][0] == pytest.approx(ring["XDN"][0] * 2 * 5 / 18, rel=0.01)
    assert replica["XDP"][0] == pytest.approx(ring["XDP"][0] * 5 / 18 / 4, rel=0.01)
    assert replica["XMN"][0] == pytest.approx(replica["XDN"][0] / 4)
    assert devices("lockdet", "lockdet_stage")[0]["XSP"][0] == pytest.approx(8 * replica["XDP"][0])


# band pick

@pytest.mark.parametrize("f0, step", [(422.7, 0.02), (480.0, 0.037), (560.0, 0.023), (610.0, 0.02),
                                      (300.0, 0.02), (150.0, 0.045)])
def test_band_pick_finds_the_nearest_code(monkeypatch, f0, step):
    table = {code: f0 * (1 + step) ** code * (1 + 0.004 * np.sin(code)) for code in range(32)}
    runs = []

    def band(workdir, netlist, code):
        runs.append(code)
        return table[code], 30.0, 1.0

    monkeypatch.setattr(lockdet_sweep, "band", band)
    code, found, minutes = lockdet_sweep.pick_band(None, None)
    assert code == min(table, key=lambda c: abs(table[c] - 600.0))
    assert len(runs) == len(set(runs)) == len(found) == minutes
    assert len(runs) <= 6
