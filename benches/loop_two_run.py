"""The closed loop in two runs, where the whole transistor loop takes over 30 minutes a corner.

fit        the oscillator with its real loads and the divider, on transistors at the corner:
           frequency at three vctrl levels on the preset band, and the divider's latency from
           its release edge to its first output edge.
settle     transistor bias, pfd, cp and lf around a behavioural oscillator and divider fitted
           from the fit run: lock from the preset vctrl and a reference shifted by 2 ns, then a
           2% reference frequency step. start_error_ps, lock_error_ps and lock_ppm come from
           this run before the step, and the step's settling time after it.
transistor the whole transistor deck (benches.loop) started in lock, with the ring running
           from the operating point and three reference cycles in lock before a 100 ps step
           of the reference, then ten counted cycles: eight output cycles in every reference
           cycle, and a start error that the pump corrects with the right sign. power_mw
           comes from this run.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import loop
from seiq import kit, measure, progress, spice

F_REF = loop.F_REF
N_DIV = loop.N_DIV
F_TARGET = loop.F_TARGET
PERIOD = 1 / F_REF
EDGE = 100e-12
# The ring runs from the operating point with en high, started from the standby clamp's state, so
# no run here carries a wake. Woken through en at ss_hot, its period was still 2.6% short of its
# final value 110 ns later; started this way it is within 0.1% after about 35 ns. The divider and
# pfd leave reset on the third reference edge.
RELEASE_PERIODS = 3
T_RELEASE = RELEASE_PERIODS * PERIOD
T_RESET = T_RELEASE - 6.7e-9    # rst_n rises; the divider restarts on the next reference edge
FIT_STEP_V = 0.15               # fit levels: the preset and 0.15 V either side
# The ring's bias follows a vctrl step with a time constant of about 7.5 ns at ss_hot, so each level
# waits in proportion to its step and is read over its last 32 periods, whose two halves must agree
# within FIT_DRIFT. After 6 ns a 0.15 V step still read 1.5% short at ss_hot. The running divider
# moves single periods in a pattern of eight, so each half holds two whole patterns.
# At a 35 ps time step single periods scattered by about 500 ppm (rms), and means of eight periods
# wandered by 0.6 ps on a settled level, so at tt the last level read 414 ppm against 300 in the CI
# run of 22 December and 0.2% slow. At 20 ps the same level reads 12 ppm and its eight-period means
# stay within 0.1 ps.
FIT_MAX_STEP = 20e-12
FIT_START = 60e-9
# doubled on the third cut, as the model bench's tuning waits are
FIT_SETTLE = 30e-9
FIT_SETTLE_PER_V = 200e-9
FIT_CYCLES = 32
FIT_DRIFT = 300e-6
TRANSISTOR_CYCLES = 10
# The loop runs in lock for PREROLL_CYCLES reference cycles before the counted ten, so that the pump
# has left its idle state. At ff_cold its first pulses after idling moved C1 down by 0.45 mV over
# four cycles while div was 60 to 216 ps late. The reference then steps by TRANSISTOR_START_PS on
# the first counted edge.
PREROLL_CYCLES = 3
STEP = 0.02
STEP_CYCLES = 100
# At ss_hot the 2 ns start leaves a tail on R C1 (0.42 us) that still read 172 ppm over the last 32
# of 120 cycles, so the lock figures are read after 160.
SETTLE_CYCLES = 160
# The step's settling is read against a band of 1% of the step, 2.7 ps of a divider period. At 50 ps
# the pump's pulses moved the phase error by up to 8 ps from cycle to cycle at ff_cold, all of it
# numerical (0.8 ps at 25 ps), and the settling time was set by the last noise excursion past the band.
SETTLE_MAX_STEP = 25e-12
TRANSISTOR_START_PS = 100       # inside the lock detector's window, three times the static error
# The divider starts counting on the first clock rise after ready, so a release with ready close to a
# clock rise can start one ring period early or late in a deck that differs a little from the latency
# run's. At ss_hot ready rose within about 50 ps of a clock rise, and the ten cycles started 1445 ps
# early instead of 100 ps late. The release edge is moved until ready lies at least this fraction of
# a clock period from either rise.
RELEASE_MARGIN = 0.25

RUNS = {
    "fit": "oscillator with its loads and the divider on transistors, vctrl stepped",
    "settle": "transistor bias, pfd, cp and lf; behavioural oscillator and divider fitted at the corner",
    "transistor": "every block on transistors, the ring running from the operating point, three reference "
                  "cycles in lock, then a 100 ps reference step and ten counted cycles",
}


BENCH = "loop bench"
TEN_PASSED = ("The ten-cycle checks passed: eight out_i cycles in every reference cycle and between every\n"
              "pair of div edges, C1 moved with the sign of the start error in the first counted cycle,\n"
              "and the error shrank. ten_preroll_error*_ps are div's errors in the cycles in lock before the\n"
              "reference step, ten_error*_ps those of the counted cycles.\n")


class CheckFailure(RuntimeError):
    pass


# Beyond each obuf the fit run puts the two select pins (6.4 fF each in the kit's Liberty), the
# detector's input (4 fF) and 50 fF of wire as one capacitor. They sit two stages from the ring,
# and as cells they doubled the deck's CPU time.
PHASE_LOAD = """.subckt bench_phase_load vdd vss s
Cload s vss 67f
.ends bench_phase_load
"""


def ring_loads():
    """The ring's loads besides the divider: the trims at mid-code, each with its obuf and the
    serializer's load beyond it, and the lock detector on irep."""
    lines = ["* trims at mid-code, each with its obuf and the serializer's select pins"]
    mid = "0 0 0 0 vdd"
    for phase in ["i", "ib", "q", "qb"]:
        lines += [f"Xtrim_{phase} vdd 0 {phase} {mid} {mid} t_{phase} trim",
                  f"Xobuf_{phase} vdd 0 t_{phase} o_{phase} obuf",
                  f"Xload_{phase} vdd 0 o_{phase} bench_phase_load"]
    return lines + ["* lock detector on irep", "Xlock vdd 0 0 0 irep 0 miss lockdet"]


def ramp(vdd, at):
    return f"pwl(0 0 {at - EDGE:.4e} 0 {at:.4e} {vdd})"


def early_edges():
    """Reference edges before the release edge."""
    return [PERIOD * k for k in range(1, RELEASE_PERIODS)]


# fit run

def fit_levels(vctrl, steps=True, release=T_RELEASE):
    """(vctrl, start, read from, end) of each level. Without steps, vctrl is held until the
    divider's first edge, for its latency alone."""
    first_end = release + PERIOD + 1.5e-9 + 4e-9
    if not steps:
        return [(vctrl, 0.0, first_end, first_end)]
    window = (FIT_CYCLES + 1.5) / (0.9 * F_TARGET)
    levels, start = [], 0.0
    for level in (vctrl, vctrl - FIT_STEP_V, vctrl + FIT_STEP_V):
        if levels:
            read = start + FIT_SETTLE + FIT_SETTLE_PER_V * abs(level - levels[-1][0])
        else:
            read = max(FIT_START, first_end)
        levels.append((level, start, read, read + window))
        start = read + window
    return levels


def fit_deck(corner, header, netlist, vdd, band, vctrl, steps=True, release=T_RELEASE):
    levels = fit_levels(vctrl, steps, release)
    points = [f"0 {levels[0][0]:.4f}"]
    for before, level in zip(levels, levels[1:]):
        points += [f"{level[1] - EDGE:.5e} {before[0]:.4f}", f"{level[1]:.5e} {level[0]:.4f}"]
    lines = [f"* oscillator and divider fit at {corner}", f".include {header}", f".include {netlist}",
             PHASE_LOAD, f"vdd vdd 0 {vdd}", f"vosc vdd_osc 0 {vdd}",
             *loop.reference_lines(vdd, early_edges() + [release] + [release + PERIOD * k for k in range(1, 6)]),
             "xbias vdd 0 ref ibp_osc ibp_cp vmid ref_lost bias",
             "* iband into the pump's input diode, 7.2/1 as in cp",
             "viband iband iband_diode 0",
             "xncp iband_diode iband_diode 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=15.18 ps=15.18",
             "* fine port through 1 kohm",
             f"vctrl vctrl_src 0 pwl({' '.join(points)})", "rctrl vctrl_src vctrl 1k",
             "* enable, reset and band code through kit buffers; en high from the operating point",
             f"ven en_src 0 {vdd}",
             "xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
             f"vrst rst_src 0 {ramp(vdd, T_RESET + EDGE)}",
             "xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2"]
    for bit in range(5):
        level = vdd if (band >> bit) & 1 else 0.0
        lines += [f"vb{bit} b{bit}_src 0 {level}", f"xbb{bit} b{bit}_src 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2"]
    lines += ["xosc vdd_osc 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en 0 i ib q qb irep iband osc",
              "xdiv vdd 0 i ref rst_n div ready cnt div8",
              "* the pfd's div input: a buf_2 pin, as the full deck's status buffer",
              "xrdiv div 0 0 vdd vdd r_div sky130_fd_sc_hd__buf_2"]
    lines += ring_loads()
    lines.append(".ic " + " ".join(f"v({node})={value:.4f}" for node, value in kit.clamp_state(vdd, "xosc").items()))
    lines.insert(3, kit.bench_cells("\n".join(lines), netlist))
    probes = "v(i) v(ref) v(div) i(viband)" if steps else "v(i) v(ref) v(div) v(ready) v(xdiv.ck)"
    control = spice.control([f"tran {FIT_MAX_STEP:.3g} {levels[-1][3]:.5e}", f"wrdata fit.txt {probes}"])
    return "\n".join(lines) + "\n" + control + ".end\n", levels


def latency(time, values, vdd, release=T_RELEASE):
    """Release edge of the reference to the divider's first output edge."""
    ref = measure.crossings(time, values[:, 1], vdd / 2, "rise")
    div = measure.crossings(time, values[:, 2], vdd / 2, "rise")
    release = ref[np.argmin(np.abs(ref - release))]
    after = div[div > release]
    if after.size == 0:
        raise CheckFailure("fit: the divider gave no edge after its release")
    return float(after[0] - release)


def release_place(time, ready, clock, vdd, release):
    """Where ready rises between two rises of the divider's clock, as a fraction of that period, and
    the move of the release edge that puts it half-way."""
    rises = measure.crossings(time, ready, vdd / 2, "rise")
    rises = rises[rises > release]
    ticks = measure.crossings(time, clock, vdd / 2, "rise")
    if rises.size == 0:
        raise CheckFailure("latency run: ready did not rise after the release edge")
    before, after = ticks[ticks <= rises[0]], ticks[ticks > rises[0]]
    if before.size == 0 or after.size == 0:
        raise CheckFailure("latency run: no divider clock rise on both sides of ready")
    period = after[0] - before[-1]
    place = (rises[0] - before[-1]) / period
    return float(place), float((0.5 - place) * period)


def fit_latency(corner, header, netlist, vdd, band, vctrl, workdir):
    """The divider's latency depends on where the ring's phase stands at the release, and so on the
    vctrl it started at: measured again at the vctrl of the transistor run. Where ready rises too
    close to a clock rise, the release edge is moved half-way between two and the run repeated.
    Returns the latency, the release edge, ready's place in its clock period and the runs' cost."""
    release, costs = T_RELEASE, []
    for attempt in range(2):
        text, _ = fit_deck(corner, header, netlist, vdd, band, vctrl, steps=False, release=release)
        folder = workdir / ("latency" if attempt == 0 else "latency_moved")
        costs.append(spice.cost(spice.run(text, folder, "fit")))
        time, values = spice.read_wrdata(folder / "fit.txt")
        place, move = release_place(time, values[:, 3], values[:, 4], vdd, release)
        if min(place, 1 - place) >= RELEASE_MARGIN:
            cost = {key: sum(c[key] for c in costs) for key in costs[0]}
            return latency(time, values, vdd, release), release, place, cost
        release += move
    raise CheckFailure(f"latency run: ready still rose at {place:.2f} of a divider clock period after "
                       "the release edge was moved")


def level_frequency(ring, level, index):
    """Frequency over a level's last FIT_CYCLES periods, and the relative change of frequency
    between their halves.

    Halves read from their end edges alone carry the scatter of three edges. The change is read
    instead from a least-squares fit of every edge time: a quadratic in the cycle count, which
    carries the drift, plus the divider's pattern of eight, which repeats in every half."""
    _, _, read, end = level
    inside = ring[(ring >= read) & (ring <= end)]
    if inside.size < FIT_CYCLES + 1:
        raise CheckFailure(f"fit level {index}: {inside.size} ring edges, {FIT_CYCLES + 1} needed")
    inside = inside[-(FIT_CYCLES + 1):]
    k = np.arange(FIT_CYCLES + 1, dtype=float)
    columns = [np.ones_like(k), k, k * k, np.cos(np.pi * k)]
    for harmonic in (1, 2, 3):
        columns += [np.sin(2 * np.pi * harmonic * k / 8), np.cos(2 * np.pi * harmonic * k / 8)]
    coeffs, *_ = np.linalg.lstsq(np.column_stack(columns), inside - inside[0], rcond=None)
    trend = np.polyval(coeffs[2::-1], [0.0, FIT_CYCLES / 2, FIT_CYCLES])
    first, second = trend[1] - trend[0], trend[2] - trend[1]
    return measure.frequency(inside), first / second - 1


def fit(corner, header, netlist, vdd, band, vctrl, workdir):
    text, levels = fit_deck(corner, header, netlist, vdd, band, vctrl)
    log = spice.run(text, workdir / "fit", "fit")
    time, values = spice.read_wrdata(workdir / "fit" / "fit.txt")
    ring = measure.crossings(time, values[:, 0], vdd / 2, "rise")
    freqs, drifts, ibands = [], [], []
    for k, level in enumerate(levels):
        inside = (time >= level[2]) & (time <= level[3])
        ibands.append(float(np.mean(values[inside, 3])))
        freq, drift = level_frequency(ring, level, k)
        if abs(drift) > FIT_DRIFT:
            raise CheckFailure(f"fit level {k} ({level[0]:.3f} V) has not settled: its frequency moved by "
                               f"{drift * 1e6:.0f} ppm over its window, {FIT_DRIFT * 1e6:.0f} allowed")
        freqs.append(freq)
        drifts.append(drift)
    volts = np.array([level[0] for level in levels])
    order = np.argsort(volts)
    coeffs = np.polyfit(volts[order], np.array(freqs)[order], 2)
    iband_coeffs = np.polyfit(volts[order], np.array(ibands)[order], 2)
    if not min(ibands) > 0:
        raise CheckFailure(f"fit: iband read {min(ibands) * 1e6:.2f} uA at one of its levels")
    # the settling run drives the curve a step beyond the levels; a curve that turns over there
    # runs vctrl into a rail
    reach = [volts.min() - FIT_STEP_V, volts.max() + FIT_STEP_V]
    if np.any(np.polyval(np.polyder(coeffs), reach) <= 0):
        raise CheckFailure(f"the fitted curve turns over between {reach[0]:.2f} and {reach[1]:.2f} V")
    return {"levels": list(volts), "freqs": freqs, "drifts": drifts, "coeffs": coeffs,
            "ibands": ibands, "iband_coeffs": iband_coeffs,
            "latency": latency(time, values, vdd), **spice.cost(log)}


def lock_vctrl(coeffs, low, high):
    """vctrl at which the fitted curve gives the target frequency."""
    roots = np.roots(coeffs - np.array([0, 0, F_TARGET]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and low - 0.2 <= r.real <= high + 0.2]
    if not real:
        raise CheckFailure("the fitted curve does not reach 600 MHz near the preset")
    return float(min(real, key=lambda r: abs(r - (low + high) / 2)))


# settling run

def settle_edges(cycles, phase_ps, step_cycles=0, step=STEP):
    """Reference edges: release, cycles at f_ref with the preset shift, then step_cycles at f_ref (1 + step)."""
    edges = early_edges() + [T_RELEASE] + [T_RELEASE + (1 + k) * PERIOD + phase_ps * 1e-12 for k in range(cycles)]
    edges += [edges[-1] + (1 + k) * PERIOD / (1 + step) for k in range(step_cycles)]
    return edges


def settle_deck(corner, header, netlist, vdd, fitted, vctrl, phase_ps, cycles, step_cycles=0):
    a2, a1, a0 = fitted["coeffs"]
    i2, i1, i0 = fitted["iband_coeffs"]
    f_start = np.polyval(fitted["coeffs"], vctrl)
    edges = settle_edges(cycles, phase_ps, step_cycles)
    stop = edges[-1] + 0.6 * PERIOD
    first_div = T_RELEASE + fitted["latency"]
    # behavioural divider: output rises where the phase in oscillator cycles passes a multiple of 8
    phase0 = (-f_start * first_div) % N_DIV
    ready_at = T_RELEASE + 0.3e-9
    arm_at = first_div - 0.5 * N_DIV / f_start
    lines = [f"* seiq settling run, {corner}", f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd}", f"vlogic vlogic 0 {vdd}",
             *loop.reference_lines(vdd, edges),
             "xbias vdd 0 ref ibp_osc ibp_cp vmid ref_lost bias",
             "* the oscillator's bias input: its reference diode, 2/1 as in osc",
             "xosc_load ibp_osc ibp_osc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "xpfd vdd 0 ref div ready up dn upb dnb pfd",
             f"vl_cp_en l_cp_en 0 {vdd}",
             "xb_cp_en l_cp_en 0 0 vlogic vlogic cp_en sky130_fd_sc_hd__buf_2",
             "xcp vdd 0 up dn upb dnb cp_en vctrl vlow vhigh iband vmid cp",
             "vl_pre l_pre 0 0",
             "xb_pre l_pre 0 0 vlogic vlogic pre sky130_fd_sc_hd__buf_2",
             "xlf vctrl 0 pre vmid lf",
             "* vctrl's other loads: the fine pair's gate (0.8 x 1 um at about 8.4 fF/um2) and the top-level wire",
             "cfp vctrl 0 7f", "cw_vctrl vctrl 0 20f",
             f"* behavioural oscillator fitted at {corner}: f = {a0:.6e} + {a1:.6e} v + {a2:.6e} v^2",
             f"bph 0 ph i = {a0:.9e} + {a1:.9e}*v(vctrl) + {a2:.9e}*v(vctrl)*v(vctrl)",
             "* its iband, the pump's current reference, fitted at the same levels",
             f"biband vdd iband i = {i0:.9e} + {i1:.9e}*v(vctrl) + {i2:.9e}*v(vctrl)*v(vctrl)",
             "cph ph 0 1",
             "* behavioural divider: first edge at the fitted latency after release, 8 cycles a period;",
             "* held low until half a period before that edge, as div8 gates its output until its first count",
             f"varm arm 0 pwl(0 0 {arm_at:.4e} 0 {arm_at + EDGE:.4e} 1)",
             f"bdiv div_raw 0 v = v(arm)*{vdd / 2}*(1 + tanh(40*sin(2*pi*v(ph)/{N_DIV})))",
             "rdiv div_raw div 50",
             "xrdiv div 0 0 vlogic vlogic r_div sky130_fd_sc_hd__buf_2",
             f"vready ready_raw 0 pwl(0 0 {ready_at:.4e} 0 {ready_at + EDGE:.4e} {vdd})",
             "rready ready_raw ready 50",
             f".ic v(vctrl)={vctrl:.4f} v(xlf.zero)={vctrl:.4f} v(ph)={phase0:.6f}",
             ".option method=trap",
             f".tran 5p {stop:.6e} 0 {SETTLE_MAX_STEP:.3e}",
             spice.control(["run", "wrdata settle.txt v(ref) v(div) v(vctrl)"]),
             ".end"]
    lines.insert(3, kit.bench_cells("\n".join(lines), netlist))
    return "\n".join(lines) + "\n", edges, stop


def settle(corner, header, netlist, vdd, fitted, vctrl, phase_ps, cycles, workdir, step_cycles=0):
    """Lock figures from the cycles before the step; with step_cycles, the divider's edges after it."""
    text, edges, stop = settle_deck(corner, header, netlist, vdd, fitted, vctrl, phase_ps, cycles, step_cycles)
    log = spice.run(text, workdir / "settle", "settle")
    time, values = spice.read_wrdata(workdir / "settle" / "settle.txt")
    ref = measure.crossings(time, values[:, 0], vdd / 2, "rise")
    div = measure.crossings(time, values[:, 1], vdd / 2, "rise")
    t_step = edges[len(early_edges()) + cycles] if step_cycles else stop
    ref = ref[(ref > T_RELEASE + 0.5 * PERIOD) & (ref < min(stop - 0.55 * PERIOD, t_step + 0.5 * PERIOD))]
    locked = measure.phase_error(ref, div[div < t_step + 0.5 * PERIOD])
    at_step = int(np.searchsorted(time, t_step))
    found = {"start_error_ps": measure.worst(locked.errors[:3])[0] * 1e12,
             "lock_error_ps": locked.lock_error * 1e12, "lock_ppm": abs(locked.ppm),
             "settle_vctrl_end_v": float(values[at_step - 1, 2]), **spice.cost(log)}
    if step_cycles:
        found["step_time"] = t_step
        found["step_div_edges"] = div[div > t_step - 4 * PERIOD]
        found["step_vctrl_end_v"] = float(values[-1, 2])
    return found, (time, values, ref, locked)


# ten cycles on transistors

def counts_per_cycle(ref, out):
    """Output edges in each reference cycle. The gates are the reference edges moved by one fixed
    offset, which puts the first gate in the middle of the output period that the first reference
    edge falls in; a count other than 8 then needs the output to slip by half a period against the
    reference, and an output edge next to a reference edge is neither counted twice nor missed."""
    ref = np.asarray(ref, dtype=float)
    out = np.asarray(out, dtype=float)
    if ref.size < 2 or out.size < 2:
        raise ValueError(f"{ref.size} reference and {out.size} output edges; two of each needed")
    if ref[0] < out[0] or ref[-1] >= out[-1]:
        raise ValueError("the output edges do not span the reference edges")
    k = np.searchsorted(out, ref[0], "right") - 1
    gates = ref + 0.5 * (out[k] + out[k + 1]) - ref[0]
    if gates[-1] >= out[-1]:
        raise ValueError("the output edges end before the last gate")
    return [measure.count_edges(out, a, b) for a, b in zip(gates[:-1], gates[1:])]


def vctrl_ripple(time, vctrl, ref):
    """vctrl's component at f_ref over the whole reference periods of the run, up to
    TRANSISTOR_CYCLES, read from the middle of the first, where the pump is quiet."""
    start = float(ref[0] + 0.5 * PERIOD)
    periods = int(np.floor((time[-1] - start) * F_REF * (1 + 1e-9)))
    if periods < 1:
        raise CheckFailure("transistor run: no whole reference period of vctrl after the first edge")
    return measure.ripple(time, vctrl, F_REF, start, min(periods, TRANSISTOR_CYCLES))


def transistor_edges(lag, release):
    """Reference edges of the ten-cycle run. Through the pre-roll the reference sits where the
    latency run puts div's edges, and from the first counted edge on it is TRANSISTOR_START_PS
    earlier, so div starts that much late."""
    aligned = lag - PERIOD
    edges = early_edges() + [release]
    for k in range(PREROLL_CYCLES + TRANSISTOR_CYCLES + 1):
        step = TRANSISTOR_START_PS * 1e-12 if k >= PREROLL_CYCLES else 0.0
        edges.append(release + (1 + k) * PERIOD + aligned - step)
    return edges


def div_counts(div, out):
    """Output edges between each pair of div edges."""
    return [measure.count_edges(out, a, b) for a, b in zip(div[:-1], div[1:])]


def transistor(corner, band, vctrl, lag, release, workdir):
    bench = loop.Bench(corner, workdir / "transistor")
    vdd = bench.vdd
    levels = loop.base_levels(band)
    levels["cp_en"] = 1
    edges = transistor_edges(lag, release)
    waves = {"rst_n": f"0 0 {T_RESET:.3e} 0 {T_RESET + 0.1e-9:.3e} {vdd}",
             "clr": loop.clear_pulses(vdd, len(edges) + 4)}
    stop = edges[-1] + 0.6 * PERIOD
    window = (edges[-9], edges[-1])
    meas = [f".meas tran power_w avg par('-v(vdd)*i(vdd)') from={window[0]:.6e} to={window[1]:.6e}"]
    ics = {"xtop.vctrl": vctrl, **loop.filter_nodes(vctrl), **kit.clamp_state(vdd, "xtop.xosc")}
    log, time, values = bench.run("ten", levels, waves, edges, stop, ics,
                                  ["ref", "div", "xtop.xlf.zero", "out_i", "xtop.vctrl"], meas)
    power = spice.measures(log, ["power_w"])["power_w"]
    half = vdd / 2
    ref = measure.crossings(time, values[:, 0], half, "rise")
    div = measure.crossings(time, values[:, 1], half, "rise")
    out = measure.crossings(time, values[:, 3], half, "rise")
    ref = ref[(ref > T_RELEASE + 0.5 * PERIOD) & (ref < stop - 0.55 * PERIOD)]
    if ref.size < PREROLL_CYCLES + TRANSISTOR_CYCLES + 1:
        raise CheckFailure(f"transistor run: {ref.size} reference edges, "
                           f"{PREROLL_CYCLES + TRANSISTOR_CYCLES + 1} needed")
    every = measure.phase_error(ref, div, cycles=TRANSISTOR_CYCLES).errors
    errors = every[PREROLL_CYCLES:]
    counted = ref[PREROLL_CYCLES:]
    paired = counted + errors
    counts = counts_per_cycle(counted, out)
    ring_counts = div_counts(paired, out)
    # C1's step over the first counted cycle: the start error's charge, before the loop moves on
    zero = values[:, 2]
    at = np.searchsorted(time, [counted[0], counted[1]])
    zero_step = float(zero[at[1]] - zero[at[0]])

    ripple = vctrl_ripple(time, values[:, 4], counted)
    found = {"ten_start_error_ps": errors[0] * 1e12, "ten_end_error_ps": errors[-1] * 1e12,
             "ten_counts_min": min(counts), "ten_counts_max": max(counts),
             "ten_div_counts_min": min(ring_counts), "ten_div_counts_max": max(ring_counts),
             "ten_c1_first_step_mv": zero_step * 1e3, "ten_ripple_mv": ripple.amplitude * 1e3,
             "ten_ripple_periods": ripple.periods, "power_mw": power * 1e3,
             **{f"ten_preroll_error{k}_ps": e * 1e12 for k, e in enumerate(every[:PREROLL_CYCLES])},
             **{f"ten_error{k}_ps": e * 1e12 for k, e in enumerate(errors)}, **spice.cost(log)}
    problems = []
    # a start a ring period away from the latency run's means the divider's count began on another
    # clock edge than there, and the counts below would judge the bench instead of the loop
    if abs(errors[0] * 1e12 - TRANSISTOR_START_PS) > 0.25e12 / F_TARGET:
        problems.append(f"the ten cycles started {errors[0] * 1e12:.0f} ps from lock, the latency run put "
                        f"them {TRANSISTOR_START_PS} ps late")
    if min(counts) != N_DIV or max(counts) != N_DIV:
        problems.append(f"out_i counts per reference cycle {counts}, {N_DIV} expected")
    if min(ring_counts) != N_DIV or max(ring_counts) != N_DIV:
        problems.append(f"out_i counts between div edges {ring_counts}, {N_DIV} expected")
    # div late (positive error) must raise C1 and speed the ring up, and the error must shrink
    if np.sign(zero_step) != np.sign(errors[0]):
        problems.append(f"C1 moved by {zero_step * 1e3:.2f} mV in the first cycle against a start error of "
                        f"{errors[0] * 1e12:.0f} ps")
    if abs(errors[-1]) >= abs(errors[0]):
        problems.append(f"the error went from {errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps")
    return found, problems


def fit_stage(corner, workdir):
    """The fit run at a corner, with the inputs the later runs share."""
    header, netlist = kit.bench_inputs(corner, workdir=workdir / "inputs")
    vdd = float(kit.corner(corner)["vdd"])
    band, vctrl = loop.preset(corner)
    fitted = fit(corner, header, netlist, vdd, band, vctrl, workdir)
    return {"header": header, "netlist": netlist, "vdd": vdd, "band": band, "vctrl": vctrl, "fitted": fitted}


def closing_runs(corner, workdir, staged, phase_ps=2000, settle_cycles=SETTLE_CYCLES, step_cycles=0):
    """The settling run beside the latency and ten-cycle runs, which need nothing from it, after
    the fit run: the figures, the ten-cycle problems, the settling run's own results (with the
    step's divider edges when step_cycles is given) and its waveforms."""
    header, netlist, vdd = staged["header"], staged["netlist"], staged["vdd"]
    band, vctrl, fitted = staged["band"], staged["vctrl"], staged["fitted"]
    v_lock = lock_vctrl(fitted["coeffs"], min(fitted["levels"]), max(fitted["levels"]))

    def transistor_side():
        lag, release, place, lag_cost = fit_latency(corner, header, netlist, vdd, band, v_lock, workdir)
        print(f"{BENCH}: latency run done, {progress.cpu_minutes():.2f} CPU min so far", file=sys.stderr, flush=True)
        ten, problems = transistor(corner, band, v_lock, lag, release, workdir)
        return lag, release, place, lag_cost, ten, problems

    done = progress.concurrent(BENCH, {
        "settling run": lambda: settle(corner, header, netlist, vdd, fitted, vctrl, phase_ps, settle_cycles,
                                       workdir, step_cycles),
        "latency run and ten cycles on transistors": transistor_side})
    settled, wave = done["settling run"]
    lag, release, place, lag_cost, ten, problems = done["latency run and ten cycles on transistors"]
    kv_lock = float(np.polyval(np.polyder(fitted["coeffs"]), v_lock))
    ten["ten_kv_mhz_per_v"] = kv_lock / 1e6
    ten["ten_spur_dbc"] = measure.spur_from_ripple(kv_lock, ten["ten_ripple_mv"] * 1e-3, F_REF)

    result = {
        "start_error_ps": abs(settled["start_error_ps"]),
        "lock_error_ps": settled["lock_error_ps"],
        "lock_ppm": settled["lock_ppm"],
        "power_mw": ten["power_mw"],
        "band": band,
        "vctrl_preset_v": vctrl,
        "fit_f_preset_mhz": fitted["freqs"][0] / 1e6,
        "fit_kv_mhz_per_v": (fitted["freqs"][2] - fitted["freqs"][1]) / (2 * FIT_STEP_V) / 1e6,
        "fit_latency_ns": fitted["latency"] * 1e9,
        "fit_drift_ppm": max(abs(d) for d in fitted["drifts"]) * 1e6,
        "vctrl_lock_v": v_lock,
        "fit_latency_lock_ns": lag * 1e9,
        "release_move_ps": (release - T_RELEASE) * 1e12,
        "release_ready_place": place,
        "settle_vctrl_end_v": settled["settle_vctrl_end_v"],
        **{k: v for k, v in ten.items() if k.startswith("ten_")},
        "fit_cpu_min": fitted["cpu_min"] + lag_cost["cpu_min"], "settle_cpu_min": settled["cpu_min"],
        "ten_cpu_min": ten["cpu_min"],
        "accepted_steps": fitted["accepted_steps"] + lag_cost["accepted_steps"] + settled["accepted_steps"]
        + ten["accepted_steps"],
        "cpu_min": fitted["cpu_min"] + lag_cost["cpu_min"] + settled["cpu_min"] + ten["cpu_min"],
    }
    return result, problems, settled, wave


def two_runs(corner, workdir, phase_ps=2000, settle_cycles=SETTLE_CYCLES, step_cycles=0):
    """The fit run, then the settling run beside the latency and ten-cycle runs."""
    with progress.stage(BENCH, "fit run"):
        staged = fit_stage(corner, workdir)
    return closing_runs(corner, workdir, staged, phase_ps, settle_cycles, step_cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--phase-ps", type=float, default=2000)
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--record", action="store_true")
    args = parser.parse_args(argv)

    workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"loop_two_run_{args.corner}"))
    try:
        result, problems, _, _ = two_runs(args.corner, workdir, args.phase_ps, args.settle_cycles)
    except (spice.SimulationError, CheckFailure, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    text = "\n".join(f"{name} = {value:.6g}" for name, value in result.items())
    print(text)
    print("runs: start_error_ps, lock_error_ps and lock_ppm from the settling run (behavioural oscillator "
          "and divider fitted at this corner); power_mw and ten_* from the ten cycles on transistors",
          file=sys.stderr)
    if args.record:
        out = kit.ROOT / "doc" / "runs" / f"loop_two_run_{args.corner}.txt"
        out.write_text(f"Written by `python3 -m benches.loop_two_run --corner {args.corner} --record`.\n"
                       "Schematic (transistor netlists with estimated wire loads). The runs:\n"
                       + "".join(f"  {name}: {about}\n" for name, about in RUNS.items())
                       + "start_error_ps, lock_error_ps and lock_ppm come from the settling run; power_mw\n"
                       "and the ten_* figures from the ten cycles on transistors; fit_* from the fit run.\n"
                       + ("The ten-cycle checks failed: " + "; ".join(problems) + "\n" if problems else
                          TEN_PASSED)
                       + "\n" + text + "\n")
    if problems:
        print("loop bench failed: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
