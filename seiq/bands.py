"""Band-table figures of the ring: coverage around a target and the overlap of neighbouring bands."""
import numpy as np

TARGET_MHZ = 600.0


def _table(f_low, f_high):
    arrays = []
    for name, values in (("f_low", f_low), ("f_high", f_high)):
        if values is None:
            raise ValueError(f"{name} is missing")
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name} is not numeric") from error
        if values.ndim != 1:
            raise ValueError(f"{name} must be one-dimensional, one value a code")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds NaN or infinite values")
        if np.any(values <= 0):
            raise ValueError(f"{name} holds a frequency that is not positive")
        arrays.append(values)
    low, high = arrays
    if low.shape != high.shape:
        raise ValueError(f"f_low has {low.size} codes and f_high {high.size}")
    if low.size < 2:
        raise ValueError("a band table needs at least two codes")
    swapped = np.flatnonzero(low >= high)
    if swapped.size:
        raise ValueError(f"code {swapped[0]} has its low edge at or above its high edge")
    return low, high


def cover(f_low, f_high, target=TARGET_MHZ):
    """Lowest and highest frequency of the connected band set that contains the target."""
    low, high = _table(f_low, f_high)
    if not np.isfinite(target) or target <= 0:
        raise ValueError("target must be a finite positive frequency")
    if not np.any((low <= target) & (high >= target)):
        raise ValueError(f"no band reaches {target:g}")
    order = np.argsort(low)
    bottom, top = None, None
    for k in order:
        if top is None or low[k] > top:
            if top is not None and bottom <= target <= top:
                break
            bottom, top = low[k], high[k]
        else:
            top = max(top, high[k])
    return float(bottom), float(top)


def cover_low(f_low, f_high, target=TARGET_MHZ):
    return cover(f_low, f_high, target)[0]


def cover_high(f_low, f_high, target=TARGET_MHZ):
    return cover(f_low, f_high, target)[1]


def overlaps_pct(f_low, f_high):
    """Overlap of each pair of neighbouring codes as a share of the narrower band, in percent.
    A gap between the two bands gives a negative value."""
    low, high = _table(f_low, f_high)
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return 100.0 * shared / narrower


def overlap_min_pct(f_low, f_high):
    return float(np.min(overlaps_pct(f_low, f_high)))
