"""Static phase error of pfd, cp and lf over the fine range, with the oscillator's measured gain."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from seiq import kit, progress, spice

RECORDS = kit.ROOT / "doc" / "runs"

F_REF = 75e6
T_REF = 1 / F_REF
EDGE = 100e-12
SOURCE_OHMS = 50
F_TARGET_MHZ = 600.0
VCTRL_LEVELS = [0.45, 0.675, 0.9, 1.125, 1.35]
CELLS = ["bias", "pfd", "cp", "lf", "lockdet", "osc"]

# Each level runs as its own deck. The pump's current is the running
# oscillator's iband, so div follows ref for LEAD cycles while the ring and
# its fine port start. Then div is held behind ref by each of these offsets
# in turn for HOLD cycles, and the last cycle of each is measured, once the
# pump's own loops have settled to it as they do in lock.
LEAD = 5
OFFSETS_PS = [-60, 60]
HOLD = 3
CYCLES = 1 + LEAD + HOLD * len(OFFSETS_PS)
# Steps follow the local truncation error (trtol 1) between the pulses; the
# static error moves by under 5 ps against a run at a fixed 20 ps step (tt).
MAX_STEP = 400e-12
TRTOL = 1
DC_STEP = 0.05


class MeasureFailure(RuntimeError):
    pass


def supply(corner):
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else float(kit.corner(corner)["vdd"])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def clock(edges_rise, vdd):
    """A clock with 50% duty from its rising edge times, with real edges."""
    points = [(0.0, 0.0)]
    for t in edges_rise:
        fall = t + T_REF / 2
        points += [(t, 0.0), (t + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points)


def steps(changes, initial):
    """A logic level from (time, value) changes, each with a real edge."""
    points, level = [(0.0, initial)], initial
    for t, value in changes:
        points += [(t, level), (t + EDGE, value)]
        level = value
    return pwl(points)


def ref_time(k):
    return 2e-9 + k * T_REF


def with_kit_cells(text, netlist):
    """The deck with the kit cells it places itself and the netlist lacks."""
    extra = kit.bench_cells(text, netlist)
    return text.replace(".control\n", extra + ".control\n", 1) if extra else text


def offset_of(k):
    return 0 if k <= LEAD else OFFSETS_PS[min((k - 1 - LEAD) // HOLD, len(OFFSETS_PS) - 1)]


def measured_cycles():
    return [(LEAD + HOLD * (m + 1), offset) for m, offset in enumerate(OFFSETS_PS)]


def band_lines(code, vdd):
    """A held band code through kit buffers."""
    lines = []
    for b in range(5):
        lines += [f"vb{b} b{b}_src 0 {vdd * ((code >> b) & 1)}",
                  f"xbb{b} b{b}_src 0 0 vdd vdd band{b} sky130_fd_sc_hd__buf_2"]
    return lines


def phase_loads():
    """A kit inverter on each phase as the next stage."""
    return [f"xl_{phase} {phase} 0 0 vdd vdd l_{phase} sky130_fd_sc_hd__inv_2" for phase in ["i", "ib", "q", "qb"]]


def up_dn_load(netlist):
    """lockdet on up and dn, or its input gates when the netlist lacks it."""
    if re.search(r"^\.subckt\s+lockdet\s", Path(netlist).read_text(), re.M | re.I):
        return ["xlock vdd 0 up dn irep 0 miss lockdet"]
    return ["* lockdet's input gates (the netlist has no lockdet)",
            "xlock_first up dn 0 0 vdd vdd lock_first sky130_fd_sc_hd__or2_1",
            "xlock_firstb up dn 0 0 vdd vdd lock_firstb sky130_fd_sc_hd__nor2_1",
            "xlock_bothb up dn 0 0 vdd vdd lock_bothb sky130_fd_sc_hd__nand2_1"]


def deck(corner, header, netlist, vdd, level, code):
    """Bias, pfd, cp, lf and their loads with the filter set to one vctrl level, and the osc
    running at the band code whose iband sets the pump's current."""
    ref_edges = [ref_time(k) for k in range(CYCLES + 1)]
    div_edges = [t + offset_of(k) * 1e-12 for k, t in enumerate(ref_edges)]
    tstop = ref_time(CYCLES) + T_REF / 2

    lines = [
        f"* pdcp: pfd, cp and lf at {corner}, vctrl {level} V",
        f".include {header}",
        f".include {netlist}",
        f".option trtol={TRTOL}",
        f"vdd vdd 0 {vdd}",
        f"* clocks through {SOURCE_OHMS} ohm",
        f"vref ref_src 0 {clock(ref_edges, vdd)}",
        f"rref ref_src ref {SOURCE_OHMS}",
        f"vdiv div_src 0 {clock(div_edges, vdd)}",
        f"rdiv div_src div {SOURCE_OHMS}",
        "* controls through kit buffers: pump enabled, pfd out of reset after the first edge",
        "xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        f"vrst rst_src 0 {steps([(ref_time(0) + T_REF / 2, vdd)], 0.0)}",
        "xbrst rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
        "xbpre 0 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2",
        "",
        *band_lines(code, vdd),
        "",
        "xbias vdd 0 ref ibp_osc ibp_cp_bias vmid ref_lost bias",
        "xpfd vdd 0 ref div rst_n up dn upb dnb pfd",
        *up_dn_load(netlist),
        "xcp vdd 0 up dn upb dnb en out vlow vhigh iband vmid cp",
        "* charge into the filter",
        "vam out vctrl 0",
        "xlf vctrl 0 pre vmid lf",
        "* oscillator at the band nearest 600 MHz, its band-bias bypass closed so the band settles",
        "xosc vdd 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en vdd i ib q qb irep iband osc",
        "vrep irep 0 0",
        *phase_loads(),
        "* top-level wire on vctrl",
        "cw_vctrl vctrl 0 20f",
        "* the filter starts at the level, C1's plate too: the precharge nfet can't pass 1.35 V",
        f".ic v(vctrl)={level} v(xlf.zero)={level}",
    ]
    control = spice.control([
        "set wr_singlescale",
        f"tran {MAX_STEP / 10:.3e} {tstop:.6e} 0 {MAX_STEP:.3e}",
        "wrdata pdcp_wave.txt i(vam) v(vctrl) v(up) v(dn) v(xpfd.reset_n)",
    ])
    return "\n".join(lines) + "\n" + control + ".end\n"


def dc_deck(corner, header, netlist, vdd, code):
    """Pump currents with the switches held: one copy pumping up, one pumping down, each fed by
    its own osc at the band code, with the osc's vctrl on the swept output."""
    lines = [
        f"* pdcp: pump currents at {corner}",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        "vsweep sweep 0 0.9",
        "xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        *band_lines(code, vdd),
    ]
    for tag, switches in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
        lines += [
            f"xbias_{tag} vdd 0 0 ibp_osc_{tag} ibp_cp_{tag} vmid_{tag} ref_lost_{tag} bias",
            f"xosc_{tag} vdd 0 sweep vmid_{tag} ibp_osc_{tag} band0 band1 band2 band3 band4 en vdd "
            f"i_{tag} ib_{tag} q_{tag} qb_{tag} irep_{tag} iband_{tag} osc",
            f"vrep_{tag} irep_{tag} 0 0",
            f"xcp_{tag} vdd 0 {switches} en out_{tag} vlow_{tag} vhigh_{tag} iband_{tag} vmid_{tag} cp",
            f"vam_{tag} sweep out_{tag} 0",
        ]
    low, high = VCTRL_LEVELS[0], VCTRL_LEVELS[-1]
    control = spice.control([
        "set wr_singlescale",
        f"dc vsweep {low} {high + DC_STEP / 2:.4f} {DC_STEP}",
        "wrdata pdcp_dc.txt i(vam_up) i(vam_dn) v(vmid_up)",
    ])
    return "\n".join(lines) + "\n" + control + ".end\n"


def read_columns(path):
    """Time and value columns of a wrdata file written with wr_singlescale."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise MeasureFailure(f"{path} holds no data")
    return data[:, 0], data[:, 1:]


def crossings(time, wave, level, rising=True):
    above = wave >= level
    k = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])


def first_in(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        raise MeasureFailure(f"no {what} edge between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return inside[0]


def cycle(time, wave, k):
    t0 = ref_time(k) - T_REF / 2
    window = (time >= t0) & (time <= t0 + T_REF)
    return window, np.interp(t0, time, wave)


def analyse(time, data, vdd, level):
    """Static error, ripple, reset delay and pulse width at one level."""
    half = vdd / 2
    current, vctrl, up, dn, reset_n = (data[:, k] for k in range(5))
    charges, before, ripple = [], [], []
    for k, offset in measured_cycles():
        window, _ = cycle(time, vctrl, k)
        t, v = time[window], vctrl[window]
        charges.append(np.trapezoid(current[window], t))
        ripple.append(np.max(np.abs(v - np.trapezoid(v, t) / (t[-1] - t[0]))))
        window, _ = cycle(time, vctrl, k - 1)
        before.append(np.trapezoid(current[window], time[window]))
    (x0, x1), (q0, q1) = OFFSETS_PS, charges
    slope = (q1 - q0) / ((x1 - x0) * 1e-12)
    if slope <= 0:
        raise MeasureFailure(f"net charge does not rise with the offset at {level} V")
    error_ps = x0 - q0 / slope * 1e12
    if abs(error_ps) > 300:
        raise MeasureFailure(f"zero net charge at {error_ps:.0f} ps, outside the range the offsets cover")
    share = (error_ps - x0) / (x1 - x0)
    ripple_v = ripple[0] + share * (ripple[1] - ripple[0])
    settling = max(abs(a - b) for a, b in zip(charges, before)) / slope * 1e12

    # reset path and pulse width, in the measured cycle nearer zero net charge
    near = int(np.argmin(np.abs(np.asarray(OFFSETS_PS) - error_ps)))
    k = measured_cycles()[near][0]
    t0 = ref_time(k) - T_REF / 2
    rise_u = first_in(crossings(time, up, half), t0, t0 + T_REF, "up rising")
    rise_d = first_in(crossings(time, dn, half), t0, t0 + T_REF, "dn rising")
    both = max(rise_u, rise_d)
    reset = first_in(crossings(time, reset_n, half, rising=False), both, t0 + T_REF, "reset_n falling")
    width = min(first_in(crossings(time, up, half, rising=False), rise_u, t0 + T_REF, "up falling") - rise_u,
                first_in(crossings(time, dn, half, rising=False), rise_d, t0 + T_REF, "dn falling") - rise_d)
    return {
        "vctrl": float(np.interp(ref_time(k), time, vctrl)),
        "error_ps": error_ps,
        "slope_ua": slope * 1e6,
        "settling_ps": settling,
        "ripple_v": ripple_v,
        "reset_ps": (reset - both) * 1e12,
        "width_ps": width * 1e12,
    }


def pump_currents(sweep, data):
    """Up and dn currents and their mismatch over the fine range."""
    i_up, i_dn = -data[:, 0], data[:, 1]
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise MeasureFailure("a pump current is not flowing in the direction it should")
    mismatch = 200 * (i_up - i_dn) / (i_up + i_dn)
    return i_up, i_dn, mismatch, data[:, 2]


# Oscillator gain: five codes at vmid give a first guess of the band nearest
# 600 MHz; then the two codes around it run at vmid, 0.45 V and 1.35 V, and
# the one nearer 600 MHz at vmid gives the gain. If 600 MHz is not between
# those two, the guess moves and that run repeats.

# The second cut's ring starts about 16 ns after en and is within 1% of its band by about 40 ns,
# and its degenerated fine pair takes a few ns to follow a step of vctrl, so each segment settles
# for a time in proportion to its vctrl step.
KV_START = 50e-9
KV_SETTLE = 6e-9
VCTRL_SETTLE = 30e-9            # s per V of vctrl step
KV_CYCLES = 5
KV_ANCHORS = [0, 8, 16, 24, 31]
KV_STEP = 1 / (50 * 1.5e9)
KV_TRIES = 4


def build_segments(points):
    """(vctrl, code, start, end, settle) per segment, long enough at a third below its guess."""
    segments, t = [], 1e-9
    for vctrl, code, f_guess in points:
        settle = KV_SETTLE + (VCTRL_SETTLE * abs(vctrl - segments[-1][0]) if segments else KV_START)
        length = settle + (KV_CYCLES + 2) / (0.75 * f_guess)
        segments.append((vctrl, code, t, t + length, settle))
        t += length
    return segments


def osc_deck(corner, header, netlist, vdd, segments, tag):
    """One transient of the osc with its band code and vctrl held over each segment."""
    lines = [f"* pdcp oscillator gain at {corner}, {tag}", f".include {header}", f".include {netlist}"]

    def held(values):
        points = [(0.0, values[0])]
        for n in range(1, len(segments)):
            if values[n] != values[n - 1]:
                t = segments[n][2]
                points += [(t - EDGE, values[n - 1]), (t, values[n])]
        return pwl(points)

    lines += [
        f"vdd vdd 0 {vdd}",
        "xbias vdd 0 0 ibp_osc ibp_cp vmid ref_lost bias",
        "* the pump's bias diode as the load on iband",
        "xncp iband iband 0 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=15.18 ps=15.18",
        "* fine port through 1 kohm",
        f"vctrl_src vset 0 {held([s[0] for s in segments])}",
        "rctrl vset vctrl 1k",
        "* enable and band code through kit buffers",
        f"ven en_src 0 {steps([(0.5e-9, vdd)], 0.0)}",
        "xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
    ]
    for b in range(5):
        lines += [f"vb{b} b{b}_src 0 {held([vdd * ((s[1] >> b) & 1) for s in segments])}",
                  f"xbb{b} b{b}_src 0 0 vdd vdd band{b} sky130_fd_sc_hd__buf_2"]
    lines += [
        "xosc vdd 0 vctrl vmid ibp_osc band0 band1 band2 band3 band4 en vdd i ib q qb irep iband osc",
        "* a kit inverter on each phase and a diode on irep as the next stages",
    ]
    for phase in ["i", "ib", "q", "qb"]:
        lines.append(f"xl_{phase} {phase} 0 0 vdd vdd l_{phase} sky130_fd_sc_hd__inv_2")
    lines.append("xnrep irep irep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58")
    control = spice.control([
        "set wr_singlescale",
        f"tran {KV_STEP:.3e} {segments[-1][3]:.5e} 0 {KV_STEP:.3e}",
        "wrdata osc_wave.txt v(i)",
    ])
    return "\n".join(lines) + "\n" + control + ".end\n"


def segment_frequencies(time, wave, segments, vdd):
    edges = crossings(time, wave, vdd / 2)
    freqs = []
    for vctrl, code, start, end, settle in segments:
        inside = edges[(edges >= start + settle) & (edges <= end)]
        if inside.size < KV_CYCLES + 1:
            raise MeasureFailure(f"osc code {code} at {vctrl} V: {inside.size} rising edges, "
                                 f"{KV_CYCLES + 1} needed")
        freqs.append(KV_CYCLES / (inside[KV_CYCLES] - inside[0]) / 1e6)
    return freqs


def run_osc(corner, header, netlist, vdd, workdir, points, tag):
    segments = build_segments(points)
    text = with_kit_cells(osc_deck(corner, header, netlist, vdd, segments, tag), netlist)
    spice.run(text, workdir, f"pdcp_osc_{tag}")
    time, columns = read_columns(workdir / "osc_wave.txt")
    return segment_frequencies(time, columns[:, 0], segments, vdd)


def oscillator_gain(corner, header, netlist, vdd, workdir):
    vmid = vdd / 2
    guesses = [300e6 + 600e6 * c / 31 for c in KV_ANCHORS]
    anchors = run_osc(corner, header, netlist, vdd, workdir,
                      [(vmid, c, f) for c, f in zip(KV_ANCHORS, guesses)], "anchors")
    if np.any(np.diff(anchors) <= 0):
        raise MeasureFailure("the band frequencies do not rise with the code")
    code = int(np.clip(np.floor(np.interp(F_TARGET_MHZ, anchors, KV_ANCHORS)), 0, 30))
    for attempt in range(KV_TRIES):
        f_guess = np.interp(code, KV_ANCHORS, anchors) * 1e6
        points = [(v, c, f_guess) for c in (code, code + 1) for v in (vmid, 0.45, 1.35)]
        freqs = run_osc(corner, header, netlist, vdd, workdir, points, f"gain{attempt}")
        below, above = freqs[0], freqs[3]
        if below > F_TARGET_MHZ and code > 0:
            code -= 1
        elif above < F_TARGET_MHZ and code < 30:
            code += 1
        else:
            break
    else:
        raise MeasureFailure(f"no pair of codes around {F_TARGET_MHZ:.0f} MHz after {KV_TRIES} runs")
    nearer = 0 if abs(below - F_TARGET_MHZ) <= abs(above - F_TARGET_MHZ) else 1
    f_mid, f_low, f_high = freqs[3 * nearer:3 * nearer + 3]
    return code + nearer, f_mid, (f_high - f_low) / (VCTRL_LEVELS[-1] - VCTRL_LEVELS[0])


def run_levels(corner, header, netlist, vdd, code, workdir):
    """Every vctrl level's deck in a folder of its own, side by side, one ngspice thread each."""
    def one(n, level):
        folder = Path(workdir) / f"level_{n}"
        text = with_kit_cells(deck(corner, header, netlist, vdd, level, code), netlist)
        spice.run(text, folder, f"pdcp_{n}")
        time, columns = read_columns(folder / "pdcp_wave.txt")
        return analyse(time, columns, vdd, level)

    jobs = {f"level {level:g} V": (lambda n=n, level=level: one(n, level)) for n, level in enumerate(VCTRL_LEVELS)}
    return list(progress.concurrent("pdcp bench", jobs).values())


def record(path, corner, command, levels, sweep, currents, values, load):
    lines = [f"pdcp at {corner}",
             f"command: {command}",
             f"corner: {corner}",
             "source: schematic (transistor netlist with estimated wire loads)",
             "",
             "static error: div behind ref at zero net charge into lf per ref cycle, "
             "from the charge at -60 and +60 ps",
             "reset: from the later of up and dn rising to the flip-flops' reset_n falling; "
             "width: the shorter of the two pulses",
             f"kv: osc at code {values['osc_code']:.0f} ({values['osc_f_mid_mhz']:.1f} MHz at vmid), "
             "0.45 and 1.35 V; ripple: peak vctrl deviation from its cycle mean at zero net charge",
             "",
             f"transient: bias, pfd, cp, lf, with {load} on up/dn, and the osc running at code "
             f"{values['osc_code']:.0f} on vctrl, its iband setting the pump's current",
             f"lead-in of {LEAD} cycles with div on ref while the ring and its fine port start",
             "vctrl_V  static_error_ps  slope_uA  settling_ps  ripple_mV  reset_ps  width_ps"]
    for row in levels:
        lines.append(f"{row['vctrl']:7.3f}  {row['error_ps']:15.1f}  {row['slope_ua']:8.2f}  "
                     f"{row['settling_ps']:11.1f}  {row['ripple_v'] * 1e3:9.2f}  "
                     f"{row['reset_ps']:8.1f}  {row['width_ps']:8.1f}")
    lines += ["", "dc: bias, osc at the same code and cp, switches held", "vctrl_V  i_up_uA  i_dn_uA  mismatch_pct"]
    i_up, i_dn, mismatch, _ = currents
    for v, a, b, m in zip(sweep, i_up, i_dn, mismatch):
        lines.append(f"{v:7.3f}  {a * 1e6:7.2f}  {b * 1e6:7.2f}  {m:12.3f}")
    lines.append("")
    lines += [f"{name} = {value:.4g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--record", action="store_true", help="write doc/runs/pdcp_<corner>.txt")
    args = parser.parse_args(argv)

    # decks and netlist go to a folder of our own when signoff names none
    workdir = Path(os.environ.setdefault("SIGNOFF_DIR", str(kit.ROOT / "build" / "runs" / f"pdcp_{args.corner}")))
    try:
        header, netlist = (path.resolve() for path in kit.bench_inputs(args.corner, CELLS))
        vdd = supply(args.corner)
        code, f_mid, kv = oscillator_gain(args.corner, header, netlist, vdd, workdir)
        levels = run_levels(args.corner, header, netlist, vdd, code, workdir)
        text = with_kit_cells(dc_deck(args.corner, header, netlist, vdd, code), netlist)
        spice.run(text, workdir, "pdcp_dc")
        sweep, columns = read_columns(workdir / "pdcp_dc.txt")
        currents = pump_currents(sweep, columns)
    except (spice.SimulationError, MeasureFailure, FileNotFoundError, ValueError, KeyError) as error:
        print(f"pdcp bench failed: {error}", file=sys.stderr)
        return 1

    i_up, i_dn, mismatch, vmid = currents
    centre = int(np.argmin(np.abs(sweep - vmid)))
    middle = min(levels, key=lambda row: abs(row["vctrl"] - vdd / 2))
    ripple = max(row["ripple_v"] for row in levels)
    values = {
        "static_error_ps": max(abs(row["error_ps"]) for row in levels),
        "up_dn_mismatch_pct": float(np.max(np.abs(mismatch))),
        "icp_ua": 0.5 * (i_up[centre] + i_dn[centre]) * 1e6,
        "reset_delay_ps": middle["reset_ps"],
        "pulse_width_ps": middle["width_ps"],
        "kv_mhz_per_v": kv,
        "osc_code": code,
        "osc_f_mid_mhz": f_mid,
        "ripple_mv": ripple * 1e3,
        "ripple_ppm": ripple * kv / F_TARGET_MHZ * 1e6,
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if args.record:
        RECORDS.mkdir(parents=True, exist_ok=True)
        command = f"python3 -m benches.pdcp --corner {args.corner} --record"
        load = "lockdet" if len(up_dn_load(netlist)) == 1 else "lockdet's input gates"
        record(RECORDS / f"pdcp_{args.corner}.txt", args.corner, command, levels, sweep, currents, values, load)
    return 0


if __name__ == "__main__":
    sys.exit(main())
