"""Quadrature detector and comparator: ripple, balance and one-LSB decisions."""
import argparse
import shlex
import sys

import numpy as np

from seiq import kit, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
CELLS = ["qed", "sacmp"]
RUNS = kit.ROOT / "build" / "runs" / "qed_ripple"
RECORD_QED = kit.ROOT / "doc" / "runs" / "qed_ripple.txt"
RECORD_SACMP = kit.ROOT / "doc" / "runs" / "sacmp.txt"

F_RING = 600e6
RING = 1 / F_RING
LOGIC = 32 * RING
EDGE = 40e-12
SOURCE_OHMS = 50
STEP = 25e-12
DUTY_LSB = 0.0025
SPACING_LSB_DEG = 0.5
CHOP_DELAY = 2e-9
SAMPLES = 8
RAMP_MV = 12.0

MODES = [0, 1, 2, 3, 4, 5, 6]
PHASES = ["i", "ib", "q", "qb"]
QUARTER = {"i": 0.0, "q": 0.25, "ib": 0.5, "qb": 0.75}
SWAPPED = {"i": "q", "q": "i", "ib": "qb", "qb": "ib"}


def pwl_text(points):
    lines = []
    for k in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{t:.6e} {v:.4g}" for t, v in points[k:k + 6]))
    return "\n".join(lines)


def phase_points(vdd, start, stop, quarter, shift=lambda t: 0.0, duty=lambda t: 0.0):
    """PWL of one ring phase with linear edges; shift and duty are functions of time in seconds and
    fractions of a period, so a trim step can be placed at any logic edge."""
    points = [(0.0, 0.0)]
    n = 0
    while True:
        centre = start + (n + quarter) * RING
        rise = centre + shift(centre) * RING
        fall = rise + (0.5 + duty(centre)) * RING
        if fall + EDGE > stop:
            break
        if rise - EDGE / 2 > points[-1][0]:
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd),
                       (fall + EDGE / 2, 0.0)]
        n += 1
    return points


def logic_edges(start, count):
    return [start + k * LOGIC for k in range(count)]


def step_source(name, node, vdd, levels, times):
    """A logic level source that changes 1 ns after given clock edges, through 50 ohm."""
    points = [(0.0, levels[0] * vdd)]
    for t, level in zip(times, levels[1:]):
        points += [(t + 1e-9, points[-1][1]), (t + 1e-9 + 100e-12, level * vdd)]
    return f"V{name} {node}_s 0 pwl(\n{pwl_text(points)} )\nR{name} {node}_s {node} {SOURCE_OHMS}\n"


def clock_sources(vdd, first_edge, stop):
    """Logic clock and chop; chop toggles 2 ns after every rising edge as a logic flop would."""
    high = LOGIC / 2 - 100e-12
    clock = f"Vclk clk_s 0 pulse(0 {vdd} {first_edge - 50e-12:.6e} 100p 100p {high:.6e} {LOGIC:.6e})\n"
    clock += f"Rclk clk_s clk {SOURCE_OHMS}\n"
    chop = (f"Vchop chop_s 0 pulse(0 {vdd} {first_edge + CHOP_DELAY:.6e} 100p 100p {LOGIC - 100e-12:.6e} "
            f"{2 * LOGIC:.6e})\nRchop chop_s chop {SOURCE_OHMS}\n")
    return clock + chop


def qed_deck(header, netlist, vdd, pins, mode_plan, en_plan, stop, shifts=None, duties=None):
    """qed with the comparator as its load; pins maps each qed input to the ring phase driving it."""
    shifts = shifts or {}
    duties = duties or {}
    start = 1e-9
    sources = []
    for pin in PHASES:
        phase = pins[pin]
        points = phase_points(vdd, start, stop, QUARTER[phase], shifts.get(phase, lambda t: 0.0),
                              duties.get(phase, lambda t: 0.0))
        sources.append(f"V{pin} {pin}_s 0 pwl(\n{pwl_text(points)} )\nR{pin} {pin}_s {pin} {SOURCE_OHMS}\n")
    times, modes = mode_plan
    mode_sources = "".join(step_source(f"m{b}", f"mode{b}", vdd, [(m >> b) & 1 for m in modes], times)
                           for b in range(3))
    en_times, en_levels = en_plan
    first_edge = start + 32 * RING
    return f"""* qed ripple and decisions
.include {header}
.include {netlist}
Vqed vdd_qed 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vmid vmid_s 0 {vdd / 2}
Rmid vmid_s vmid 5k
Cmid vmid 0 2p
{''.join(sources)}{mode_sources}{step_source('en', 'en', vdd, en_levels, en_times)}{clock_sources(vdd, first_edge, stop)}
Xqed vdd_qed 0 i ib q qb vmid mode0 mode1 mode2 en avg_p avg_n qed
Xcmp vdd_cmp 0 clk chop avg_p avg_n out sacmp
Cout out 0 5f
.options method=trap
.tran {STEP:.3e} {stop:.6e}
""" + spice.control([
        "run",
        "wrdata qed.dat v(avg_p) v(avg_n) v(clk) v(out) i(Vqed) i(Vi) i(Vib) i(Vq) i(Vqb) v(vmid)",
    ])


def read_run(path):
    time, values = spice.read_wrdata(path)
    names = ["avg_p", "avg_n", "clk", "out", "i_qed", "i_i", "i_ib", "i_q", "i_qb", "vmid"]
    if values.shape[1] != len(names):
        raise spice.SimulationError(f"{path}: expected {len(names)} columns, found {values.shape[1]}")
    return time, dict(zip(names, values.T))


def sampling_edges(time, clock, vdd):
    above = clock > vdd / 2
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return time[k] + (vdd / 2 - clock[k]) / (clock[k + 1] - clock[k]) * (time[k + 1] - time[k])


def at_edge(time, wave, edge):
    """Mean and peak-to-peak over the ring period that ends at a sampling edge."""
    window = (time > edge - RING) & (time <= edge)
    if window.sum() < 20:
        raise spice.SimulationError(f"too few points before the edge at {edge * 1e9:.1f} ns")
    return wave[window].mean(), np.ptp(wave[window])


def decision(time, out, edge, vdd):
    """The comparator output read one logic period later, where the logic would sample it."""
    k = np.searchsorted(time, edge + LOGIC - 0.5e-9)
    if k >= len(time):
        raise spice.SimulationError("run ends before a decision can be read")
    return int(out[k] > vdd / 2)


def input_capacitance(time, currents, vdd, t_from, t_to):
    """Charge the source delivers on rising edges over whole ring periods, divided by vdd."""
    window = (time >= t_from) & (time < t_to)
    t = time[window]
    periods = (t_to - t_from) / RING
    charge = {}
    for pin in PHASES:
        current = -currents[f"i_{pin}"][window]
        charge[pin] = np.trapezoid(np.clip(current, 0, None), t) / periods
    return {pin: charge[pin] / vdd for pin in PHASES}


def run_modes(header, netlist, vdd, order):
    """Every mode for two logic cycles from idle, then idle again."""
    pins = {p: p for p in PHASES} if order == "normal" else {p: SWAPPED[p] for p in PHASES}
    first_edge = 1e-9 + 32 * RING
    settle_cycles = 4
    edges = logic_edges(first_edge, settle_cycles + 2 * len(MODES) + 4)
    mode_times = [edges[0]] + [edges[settle_cycles + 2 * k] for k in range(1, len(MODES))] \
        + [edges[settle_cycles + 2 * len(MODES)]]
    mode_values = [0] + MODES + [7]
    stop = edges[-1] + 2e-9
    deck = qed_deck(header, netlist, vdd, pins, (mode_times, mode_values), ([edges[0]], [0, 1]), stop)
    workdir = RUNS / f"modes_{order}"
    spice.run(deck, workdir, "modes")
    time, wave = read_run(workdir / "qed.dat")
    sampled = sampling_edges(time, wave["clk"], vdd)
    figures = {}
    for k, mode in enumerate(MODES):
        change = mode_times[k + 1]
        edge = sampled[np.argmin(np.abs(sampled - change))]
        p_mean, p_pp = at_edge(time, wave["avg_p"], edge)
        n_mean, n_pp = at_edge(time, wave["avg_n"], edge)
        figures[f"diff_mv_mode{mode}_{order}"] = abs(p_mean - n_mean) * 1e3
        figures[f"ripple_p_mv_mode{mode}_{order}"] = p_pp * 1e3
        figures[f"ripple_n_mv_mode{mode}_{order}"] = n_pp * 1e3
        figures[f"level_p_v_mode{mode}_{order}"] = p_mean
    idle_edge = sampled[-1]
    vmid, _ = at_edge(time, wave["vmid"], idle_edge)
    p_idle, _ = at_edge(time, wave["avg_p"], idle_edge)
    n_idle, _ = at_edge(time, wave["avg_n"], idle_edge)
    figures[f"idle_offset_mv_{order}"] = max(abs(p_idle - vmid), abs(n_idle - vmid)) * 1e3
    active = (time > mode_times[1]) & (time < mode_times[-1])
    idle = (time > mode_times[-1] + 50e-9)
    figures[f"power_mw_{order}"] = -np.mean(wave["i_qed"][active]) * vdd * 1e3
    figures[f"idle_power_uw_{order}"] = -np.mean(wave["i_qed"][idle]) * vdd * 1e6
    cin = input_capacitance(time, wave, vdd, mode_times[1], mode_times[1] + 60 * RING)
    for pin in PHASES:
        figures[f"cin_ff_{pin}_{order}"] = cin[pin] * 1e15
    return figures


def run_lsb(header, netlist, vdd):
    """One-LSB steps across balance: duty of i in mode 0, then the position of q in mode 4."""
    first_edge = 1e-9 + 32 * RING
    edges = logic_edges(first_edge, 16)
    half_duty = DUTY_LSB / 2
    half_shift = SPACING_LSB_DEG / 360 / 2
    duty_step, mode_change, shift_step = edges[4], edges[8], edges[11]

    def duty_i(t):
        if t < duty_step:
            return -half_duty
        return half_duty if t < mode_change else 0.0

    def shift_q(t):
        return -half_shift if t < shift_step else half_shift

    stop = edges[15] + 2e-9
    deck = qed_deck(header, netlist, vdd, {p: p for p in PHASES},
                    ([edges[0], mode_change], [0, 0, 4]), ([edges[0]], [0, 1]), stop,
                    shifts={"q": shift_q}, duties={"i": duty_i})
    workdir = RUNS / "lsb"
    spice.run(deck, workdir, "lsb")
    time, wave = read_run(workdir / "qed.dat")
    sampled = sampling_edges(time, wave["clk"], vdd)

    def first_correct(step, expect, end):
        """Logic cycles from the step to the first edge where the logic reads the right answer and
        keeps reading it until end."""
        decisions = [(e, decision(time, wave["out"], e, vdd)) for e in sampled
                     if step + LOGIC / 2 < e < end - LOGIC / 2]
        for k, (e, value) in enumerate(decisions):
            if all(v == expect for _, v in decisions[k:]):
                return round((e - step) / LOGIC) + 1
        return 99

    settled_low = [decision(time, wave["out"], e, vdd) for e in sampled if edges[2] < e < duty_step]
    figures = {
        "duty_before_step_wrong": float(sum(v != 0 for v in settled_low)),
        "duty_lsb_cycles": float(first_correct(duty_step, 1, mode_change)),
        "mode_change_cycles": float(first_correct(mode_change, 0, shift_step)),
        "spacing_lsb_cycles": float(first_correct(shift_step, 1, edges[15])),
    }
    return figures


def sacmp_deck(header, netlist, vdd, count, inputs, stop, source, probes, step):
    """count comparators on one input pair; source is the series R and shunt C on each input."""
    units = "\n".join(f"Xcmp{k} vdd 0 clk chop inp inn out{k} sacmp\nCout{k} out{k} 0 5f" for k in range(count))
    ohms, farads = source
    return f"""* sacmp decisions
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
{clock_sources(vdd, LOGIC / 2, stop)}{inputs}
Rp p_s inp {ohms:g}
Cp inp 0 {farads:g}
Rn n_s inn {ohms:g}
Cn inn 0 {farads:g}
{units}
.options method=trap reltol=1e-4
.tran {step:.3e} {stop:.6e}
""" + spice.control(["run", "wrdata sacmp.dat " + " ".join(probes)])


def sacmp_signs(corner):
    """+0.5 mV for five decisions, then -0.5 mV, so each sign meets both chop states."""
    header, netlist = kit.bench_inputs(corner, CELLS)
    vdd = kit.corner(corner)["vdd"]
    half = 0.25e-3
    flip = 4.5 * LOGIC + 5e-9
    inputs = (f"Vp p_s 0 pwl(0 {vdd / 2 + half} {flip:.6e} {vdd / 2 + half} {flip + 100e-12:.6e} {vdd / 2 - half})\n"
              f"Vn n_s 0 pwl(0 {vdd / 2 - half} {flip:.6e} {vdd / 2 - half} {flip + 100e-12:.6e} {vdd / 2 + half})\n")
    stop = 11 * LOGIC
    workdir = RUNS / f"sacmp_{corner}"
    deck = sacmp_deck(header, netlist, vdd, 1, inputs, stop, (200e3, 70e-15),
                      ["v(clk)", "v(xcmp0.swap)", "v(out0)", "v(xcmp0.a)", "v(xcmp0.b)"], 50e-12)
    spice.run(deck, workdir, "signs")
    time, values = spice.read_wrdata(workdir / "sacmp.dat")
    clock, swap, out, node_a, node_b = values.T
    edges = sampling_edges(time, clock, vdd)
    wrong, states, resolve = 0, set(), []
    for e in edges[:-1]:
        expect = 1 if e < flip else 0
        k = np.searchsorted(time, e + LOGIC / 2 - 1e-9)
        value = int(out[k] > vdd / 2)
        wrong += value != expect
        states.add((expect, int(swap[np.searchsorted(time, e)] > vdd / 2)))
        window = (time > e) & (time < e + LOGIC / 2)
        split = np.abs(node_a[window] - node_b[window]) > 0.9 * vdd
        if not split.any():
            raise spice.SimulationError(f"{corner}: latch did not resolve within the half cycle at {e * 1e9:.1f} ns")
        resolve.append(time[window][np.argmax(split)] - e)
    if len(states) != 4:
        raise spice.SimulationError(f"{corner}: not every sign met both chop states: {sorted(states)}")
    return {f"wrong_{corner}": float(wrong), f"decisions_{corner}": float(len(edges) - 1),
            f"resolve_ns_{corner}": max(resolve) * 1e9}


def sacmp_offset(corner):
    """Fixed-seed mismatch: SAMPLES comparators in one deck, each with its own device draws, under a
    slow differential ramp; the trip point in each chop state is that comparator's offset."""
    header, netlist = kit.bench_inputs(corner, CELLS)
    text = header.read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise spice.SimulationError(f"{header}: no MC_MM_SWITCH line to switch mismatch on")
    workdir = RUNS / f"sacmp_mismatch_{corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    mismatch_header = workdir / "header_mismatch.spice"
    mismatch_header.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    vdd = kit.corner(corner)["vdd"]
    decisions = int(4 * RAMP_MV)
    stop = (decisions + 1.5) * LOGIC
    ramp = RAMP_MV * 1e-3
    start, end = LOGIC / 2, LOGIC / 2 + decisions * LOGIC
    inputs = (f"Vp p_s 0 pwl(0 {vdd / 2 - ramp / 2} {start:.6e} {vdd / 2 - ramp / 2} {end:.6e} {vdd / 2 + ramp / 2})\n"
              f"Vn n_s 0 pwl(0 {vdd / 2 + ramp / 2} {start:.6e} {vdd / 2 + ramp / 2} {end:.6e} {vdd / 2 - ramp / 2})\n")
    probes = ["v(clk)", "v(xcmp0.swap)"] + [f"v(out{k})" for k in range(SAMPLES)]
    deck = sacmp_deck(mismatch_header, netlist, vdd, SAMPLES, inputs, stop, (20e3, 200e-15), probes, 0.5e-9)
    spice.run(deck, workdir, "mismatch")
    time, values = spice.read_wrdata(workdir / "sacmp.dat")
    clock, swap, outs = values[:, 0], values[:, 1], values[:, 2:]
    edges = sampling_edges(time, clock, vdd)
    edges = edges[(edges > start) & (edges < end)]
    differential = -ramp + 2 * ramp * (edges - start) / (end - start)
    states = np.array([int(swap[np.searchsorted(time, e)] > vdd / 2) for e in edges])
    reads = np.array([[outs[np.searchsorted(time, e + LOGIC / 2), k] > vdd / 2 for k in range(SAMPLES)]
                      for e in edges])
    offsets = {0: [], 1: []}
    for k in range(SAMPLES):
        for state in (0, 1):
            picked = states == state
            ones = reads[picked, k]
            volts = differential[picked]
            if ones.all() or not ones.any():
                raise spice.SimulationError(f"comparator {k} chop {state}: trip point outside +-{RAMP_MV} mV")
            last_zero = volts[np.nonzero(~ones)[0][-1]]
            first_one = volts[np.nonzero(ones)[0][0]]
            offsets[state].append((last_zero + first_one) / 2)
    a, b = np.array(offsets[0]) * 1e3, np.array(offsets[1]) * 1e3
    return {
        f"offset_sigma_mv_chop0_{corner}": float(np.std(a, ddof=1)),
        f"offset_sigma_mv_chop1_{corner}": float(np.std(b, ddof=1)),
        f"offset_max_mv_{corner}": float(np.max(np.abs(np.concatenate([a, b])))),
        f"offset_chopped_max_mv_{corner}": float(np.max(np.abs((a + b) / 2))),
        f"offset_resolution_mv_{corner}": float(2 * 2 * ramp / decisions * 1e3),
    }


def write_record(path, title, corners, figures, notes):
    lines = [title, "", f"command: python3 -m benches.qed_ripple {' '.join(shlex.quote(a) for a in sys.argv[1:])}",
             f"corners: {', '.join(corners)}",
             "figures come from the schematic (transistor netlists of cells/qed.spice and cells/sacmp.spice "
             "with estimated wire loads), not from an extracted layout", ""]
    lines += notes + [""]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS, help="corner of the qed runs")
    parser.add_argument("--part", default="all", choices=["qed", "sacmp", "all"])
    parser.add_argument("--no-mismatch", action="store_true", help="skip the sacmp offset run")
    args = parser.parse_args()

    if args.part in ("qed", "all"):
        header, netlist = kit.bench_inputs(args.corner, CELLS)
        vdd = kit.corner(args.corner)["vdd"]
        figures = {}
        for order in ("normal", "swapped"):
            figures.update(run_modes(header, netlist, vdd, order))
        figures.update(run_lsb(header, netlist, vdd))
        figures["ripple_max_mv"] = max(v for k, v in figures.items() if k.startswith("ripple_"))
        figures["diff_max_mv"] = max(v for k, v in figures.items() if k.startswith("diff_"))
        figures["cin_max_ff"] = max(v for k, v in figures.items() if k.startswith("cin_"))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        notes = [
            "Inputs are exact four-phase 600 MHz PWL sources with 40 ps edges through 50 ohm. The sacmp is the",
            "load, clocked at 18.75 MHz (32 ring periods) with chop toggling 2 ns after each rising edge. Each mode",
            "runs two logic cycles from the edge where it is set, and avg_p, avg_n and their ripple are taken over",
            "the ring period that ends at the sampling edge where the next mode is set. 'swapped' drives pin i",
            "with Q, q with I, ib with Qb and qb with Ib. The LSB run steps the duty of I by 0.25% (mode 0)",
            "and the position of Q by 0.5 deg (mode 4) across balance; *_cycles counts logic cycles from the",
            "step to the edge where the logic reads the right answer for good. Power is the qed supply alone.",
        ]
        write_record(RECORD_QED, "qed ripple, balance and one-LSB decisions", [args.corner], figures, notes)

    if args.part in ("sacmp", "all"):
        figures = {}
        for corner in CORNERS:
            figures.update(sacmp_signs(corner))
        if not args.no_mismatch:
            figures.update(sacmp_offset("tt"))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        notes = [
            "Each corner runs ten decisions at 18.75 MHz, five at +0.5 mV and five at -0.5 mV through 200 kohm",
            "and 70 fF (the qed's output), so each sign meets both chop states; wrong counts wrong decisions,",
            "resolve_ns the worst time from the clock edge until the latch nodes differ by 90% of vdd.",
        ]
        if args.no_mismatch:
            notes.append("The mismatch run was skipped (--no-mismatch), so no offset figure is given.")
        else:
            notes += [
                f"The offset run sets MC_MM_SWITCH=1 in the header and puts {SAMPLES} comparators in one deck.",
                "Each instance gets its own draws from the kit's mismatch terms under the header's fixed seed.",
                f"The differential input ramps from -{RAMP_MV:g} to +{RAMP_MV:g} mV over the decisions and each",
                "comparator's trip point is taken in each chop state. Only tt was run with mismatch.",
            ]
        write_record(RECORD_SACMP, "sacmp decisions and offset", CORNERS, figures, notes)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, FileNotFoundError, KeyError) as error:
        print(f"qed_ripple: {error}", file=sys.stderr)
        sys.exit(1)
