"""Second-order type-II loop: the frequency-step response and its fit to simulated edges."""
import numpy as np
from scipy.optimize import least_squares


def step_error(t, wn, zeta):
    """Frequency error after a unit reference frequency step, E(s) = s / (s^2 + 2 zeta wn s + wn^2)."""
    t = np.asarray(t, dtype=float)
    wd = wn * np.sqrt(complex(1 - zeta ** 2))
    if abs(wd) < 1e-9 * wn:
        shape = (1 - wn * t) * np.exp(-wn * t)
    else:
        shape = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
        shape = np.real(shape)
    return np.where(t >= 0, shape, 0.0)


def cycle_frequency(edges):
    """Frequency of each period between consecutive edges, at the period's middle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least three increasing edges")
    return 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)


def fit_step(div_edges, t_step, df_div, band=0.1):
    """Fit wn and zeta to the divider's frequency after a reference step of df_div (Hz at div)."""
    mid, freq = cycle_frequency(div_edges)
    after = mid > t_step
    f_new = np.median(freq[-16:])
    error = (freq - f_new) / -df_div
    t = mid[after] - t_step

    def residual(p):
        return step_error(t - p[2], p[0], p[1]) - error[after]

    guess = [2 * np.pi * 1e6, 1.0, 0.0]
    result = least_squares(residual, guess, bounds=([2 * np.pi * 1e5, 0.2, -20e-9], [2 * np.pi * 1e7, 5, 20e-9]))
    wn, zeta, delay = result.x
    outside = np.nonzero(np.abs(error[after]) > band)[0]
    settle = t[outside[-1]] if outside.size else 0.0
    return {"wn": wn, "zeta": zeta, "delay": delay, "settle_ns": settle * 1e9,
            "rms": float(np.sqrt(np.mean(result.fun ** 2)))}
