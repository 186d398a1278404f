import numpy as np
import pytest

from benches import osc_temp


def fake_runs(monkeypatch, table):
    calls = []

    def run_temps(folder, code, temps, vdd):
        calls.append(code)
        return np.array([table[code]] * len(temps)), 0.1

    monkeypatch.setattr(osc_temp, "run_temps", run_temps)
    return calls


def bands(f0, step):
    return f0 * (1 + step) ** np.arange(32)


@pytest.mark.parametrize("first", [0, 8, 31])
def test_pick_finds_the_nearest_code_from_either_side(monkeypatch, first):
    table = bands(450.0, 0.03)
    calls = fake_runs(monkeypatch, table)
    code, freq, seen, cpu = osc_temp.pick_code(None, 1.8, first)
    assert code == int(np.argmin(np.abs(table - 600)))
    assert freq == pytest.approx(table[code])
    assert table[code - 1] <= 600 < table[code + 1] or table[code] <= 600 < table[code + 1]
    assert len(calls) <= 6
    assert cpu == pytest.approx(0.1 * len(calls))


def test_pick_takes_the_upper_neighbour_when_nearer(monkeypatch):
    table = bands(500.0, 0.05)
    table[4], table[5] = 590.0, 605.0
    fake_runs(monkeypatch, table)
    assert osc_temp.pick_code(None, 1.8, 8)[0] == 5
    table[4], table[5] = 597.0, 620.0
    fake_runs(monkeypatch, table)
    assert osc_temp.pick_code(None, 1.8, 0)[0] == 4


def test_pick_stops_at_the_end_codes(monkeypatch):
    fake_runs(monkeypatch, bands(650.0, 0.03))
    assert osc_temp.pick_code(None, 1.8, 8)[0] == 0
    fake_runs(monkeypatch, bands(300.0, 0.01))
    assert osc_temp.pick_code(None, 1.8, 8)[0] == 31


def test_case_names_and_selection():
    every = osc_temp.cases()
    assert len(every) == 8
    assert [osc_temp.case_name(*c) for c in osc_temp.cases(["tt_1.71v", "ss_1.71v_headroom"])] == \
        ["tt_1.71v", "ss_1.71v_headroom"]
    assert osc_temp.cases(["nokit_1.80v"]) == []
