import math

import numpy as np
import pytest

from seiq import bands

# five bands: the first four chain up to 650 MHz, the last stands apart above a gap
LOW = [400.0, 450.0, 520.0, 560.0, 700.0]
HIGH = [470.0, 530.0, 590.0, 650.0, 760.0]


def test_cover_of_the_set_around_600():
    assert bands.cover(LOW, HIGH) == pytest.approx((400.0, 650.0))
    assert bands.cover_low(LOW, HIGH) == pytest.approx(400.0)
    assert bands.cover_high(LOW, HIGH) == pytest.approx(650.0)


def test_cover_picks_the_set_that_holds_the_target():
    low = [100.0, 150.0, 400.0, 650.0]
    high = [200.0, 250.0, 700.0, 900.0]
    assert bands.cover(low, high, target=600.0) == pytest.approx((400.0, 900.0))
    assert bands.cover(low, high, target=180.0) == pytest.approx((100.0, 250.0))


def test_cover_does_not_depend_on_code_order():
    low = [650.0, 100.0, 400.0]
    high = [900.0, 200.0, 700.0]
    assert bands.cover(low, high) == pytest.approx((400.0, 900.0))


def test_touching_bands_join():
    assert bands.cover([500.0, 600.0], [600.0, 640.0]) == pytest.approx((500.0, 640.0))


def test_overlaps_of_each_pair():
    expected = [20 / 70, 10 / 70, 30 / 70, -50 / 60]
    assert bands.overlaps_pct(LOW, HIGH) == pytest.approx([100 * e for e in expected])
    assert bands.overlap_min_pct(LOW, HIGH) == pytest.approx(-5000 / 60)


def test_overlap_uses_the_narrower_band_in_either_order():
    # 50 MHz shared; the narrower band is 100 MHz wide, the wider 250 MHz
    assert bands.overlap_min_pct([100.0, 150.0], [200.0, 400.0]) == pytest.approx(50.0)
    assert bands.overlap_min_pct([150.0, 100.0], [400.0, 200.0]) == pytest.approx(50.0)


def test_overlap_worst_pair_first_or_last():
    low = [500.0, 530.0, 540.0]
    high = [560.0, 590.0, 600.0]
    # pairs: 30 of 60 (50%) and 50 of 60 (83.3%)
    assert bands.overlap_min_pct(low, high) == pytest.approx(50.0)
    assert bands.overlap_min_pct(low[::-1], high[::-1]) == pytest.approx(50.0)


def test_even_spacing_at_one_third():
    low = [500.0, 540.0, 580.0]
    high = [560.0, 600.0, 640.0]
    assert bands.overlap_min_pct(low, high) == pytest.approx(100 / 3)


@pytest.mark.parametrize("low, high", [
    ([500.0, math.nan], [560.0, 600.0]),
    ([500.0, 540.0], [560.0, math.inf]),
    ([500.0, 540.0, 580.0], [560.0, 600.0]),
    ([[500.0, 540.0]], [[560.0, 600.0]]),
    ([500.0], [560.0]),
    (None, [560.0, 600.0]),
    (["a", "b"], [560.0, 600.0]),
    ([500.0, 620.0], [560.0, 600.0]),
    ([500.0, -540.0], [560.0, 600.0]),
])
def test_garbled_tables_raise(low, high):
    with pytest.raises(ValueError):
        bands.overlap_min_pct(low, high)
    with pytest.raises(ValueError):
        bands.cover(low, high)


def test_no_band_at_the_target_raises():
    with pytest.raises(ValueError, match="no band"):
        bands.cover([400.0, 450.0], [470.0, 530.0])


def test_bad_target_raises():
    with pytest.raises(ValueError):
        bands.cover(LOW, HIGH, target=float("nan"))


def test_arrays_and_lists_agree():
    assert bands.overlap_min_pct(np.array(LOW), np.array(HIGH)) == bands.overlap_min_pct(LOW, HIGH)
