from pathlib import Path

import pytest

from seiq import tables

CASES = Path(__file__).resolve().parent / "cases"


def small(device="nfet_01v8", length=0.5, corner="small"):
    return tables.load_gmid(corner, device, length, folder=CASES)


# Interpolation

def test_lookup_between_points():
    rows = small()
    assert tables.lookup(rows, 10, "id_w_ua_um") == pytest.approx(14.0, rel=1e-9)
    assert tables.lookup(rows, 10, "ft_ghz") == pytest.approx(22.5, rel=1e-9)
    assert tables.lookup(rows, 10, "gm_gds") == pytest.approx(25.0, rel=1e-9)


def test_lookup_on_a_point_and_at_the_ends():
    rows = small()
    assert tables.lookup(rows, 8, "id_w_ua_um") == pytest.approx(20.0)
    assert tables.lookup(rows, 4, "vgs") == pytest.approx(1.0)
    assert tables.lookup(rows, 16, "vgs") == pytest.approx(0.65)


def test_rows_chosen_by_device_and_length():
    assert tables.lookup(small("nfet_01v8", 0.15), 10, "id_w_ua_um") == pytest.approx(35.0)
    assert tables.lookup(small("pfet_01v8", 0.5), 10, "id_w_ua_um") == pytest.approx(7.0)
    assert tables.lookup(small("sky130_fd_pr__pfet_01v8", 0.5), 6, "gm_gds") == pytest.approx(18.0)


def test_row_order_does_not_matter():
    forward = small()
    backward = small(corner="reversed")
    assert [r["gm_id"] for r in backward] == [16, 12, 8, 4]
    for column in ("id_w_ua_um", "ft_ghz", "gm_gds"):
        assert tables.lookup(backward, 10, column) == tables.lookup(forward, 10, column)
    assert tables.lookup(list(reversed(forward)), 14, "id_w_ua_um") == pytest.approx(5.0)


# Inverter delay

def test_worst_is_rise_when_rise_is_slower():
    rows = tables.load_inverter("small", folder=CASES)
    result = tables.inverter_delay(rows, 1, 12.5)
    assert result["rise_ps"] == pytest.approx(70.0)
    assert result["fall_ps"] == pytest.approx(55.0)
    assert result["delay_ps"] == pytest.approx(70.0)
    assert result["transition_ps"] == pytest.approx(130.0)


def test_worst_is_fall_when_fall_is_slower():
    rows = tables.load_inverter("small", folder=CASES)
    result = tables.inverter_delay(rows, 2, 12.5)
    assert result["rise_ps"] == pytest.approx(35.0)
    assert result["fall_ps"] == pytest.approx(44.0)
    assert result["delay_ps"] == pytest.approx(44.0)
    assert result["transition_ps"] == pytest.approx(73.0)


def test_inverter_row_order_does_not_matter():
    rows = tables.load_inverter("small", folder=CASES)
    assert tables.inverter_delay(rows[::-1], 2, 5) == tables.inverter_delay(rows, 2, 5)


# Failures

def test_missing_file():
    with pytest.raises(ValueError, match="not found"):
        tables.load_gmid("absent", "nfet_01v8", 0.5, folder=CASES)
    with pytest.raises(ValueError, match="not found"):
        tables.load_inverter("absent", folder=CASES)


def test_missing_column():
    with pytest.raises(ValueError, match="ft_ghz"):
        tables.load_gmid("noft", "nfet_01v8", 0.5, folder=CASES)
    with pytest.raises(ValueError, match="no column"):
        tables.lookup(small(), 10, "gain")


def test_garbled_line():
    with pytest.raises(ValueError, match="line 7"):
        tables.load_gmid("garbled", "nfet_01v8", 0.5, folder=CASES)
    with pytest.raises(ValueError, match="line 7"):
        tables.load_gmid("truncated", "nfet_01v8", 0.5, folder=CASES)


def test_nan():
    with pytest.raises(ValueError, match="gm_gds"):
        tables.load_gmid("nan", "nfet_01v8", 0.5, folder=CASES)
    with pytest.raises(ValueError, match="not a number"):
        tables.lookup(small(), float("nan"), "id_w_ua_um")


@pytest.mark.parametrize("gm_id", [3.99, 16.01, 25])
def test_gm_id_outside_the_table(gm_id):
    with pytest.raises(ValueError, match="outside"):
        tables.lookup(small(), gm_id, "id_w_ua_um")


def test_unknown_length_size_and_load():
    with pytest.raises(ValueError, match="L 0.3"):
        small(length=0.3)
    rows = tables.load_inverter("small", folder=CASES)
    with pytest.raises(ValueError, match="size 3"):
        tables.inverter_delay(rows, 3, 10)
    with pytest.raises(ValueError, match="outside"):
        tables.inverter_delay(rows, 1, 50)


# Committed tables

@pytest.mark.parametrize("corner", tables.CORNERS)
def test_committed_tables(corner):
    for name in (f"gmid_{corner}.csv", f"inverter_{corner}.csv"):
        first = (tables.TABLES / name).read_text().splitlines()[0]
        assert first.startswith("#") and "python3 -m seiq.tables" in first

    for device in tables.DEVICES:
        for length in tables.LENGTHS:
            rows = sorted(tables.load_gmid(corner, device, length), key=lambda r: r["gm_id"])
            assert len(rows) >= 8, f"{device} L {length}: only {len(rows)} rows"
            current = [r["id_w_ua_um"] for r in rows]
            assert all(a > b for a, b in zip(current, current[1:])), f"{device} L {length}"

    rows = tables.load_inverter(corner)
    assert {(r["size"], r["load_ff"]) for r in rows} == {
        (s, c) for s in tables.SIZES for c in tables.LOADS_FF}
