"""Block runs of the clock path: div8, trim and obuf at the three corners."""
import argparse
import math
import re
import sys

import numpy as np

from seiq import kit, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
BLOCKS = ["div8", "trim", "obuf"]
RUNS = kit.ROOT / "build" / "runs" / "clock_path"
RECORDS = kit.ROOT / "doc" / "runs"

F_PHASE = 600e6
TRIM_LSB_DELAY_MAX_PS = 2.3
TRIM_LSB_DUTY_MAX_PCT = 0.25
OBUF_EDGE_MAX_PS = 80.0


class MeasureFailure(RuntimeError):
    pass


def model_lines(corner, cells, bench_text):
    """Models, the cells, and the kit cells that the bench itself places."""
    netlist = kit.cells_netlist(cells)
    extra = kit.std_cells_used(bench_text) - kit.std_cells_used(netlist) - set(
        re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    return kit.header(corner) + netlist + (kit.std_cell_text(extra) if extra else "")


# Bench parts. The clock source is 50 ohm with 100 ps edges, reshaped by two kit inverters
# the way a ring phase reaches its loads.
DRIVE = """.subckt bench_drive vdd vss src out
Xi1 src vss vss vdd vdd x sky130_fd_sc_hd__inv_1
Xi2 x vss vss vdd vdd out sky130_fd_sc_hd__inv_2
Cw out vss 5f
.ends bench_drive
"""

PHASE_LOAD = """.subckt bench_phase_load vdd vss s
Xm1 vss vdd s vss vss vdd vdd y1 sky130_fd_sc_hd__mux2i_2
Xm2 vdd vss s vss vss vdd vdd y2 sky130_fd_sc_hd__mux2i_2
Cwire s vss 50f
.ends bench_phase_load
"""


SOURCE_DELAY = 0.2e-9


def clock_source(name, node, period, delay=SOURCE_DELAY, edge=100e-12):
    width = period / 2 - edge
    return (f"V{name} {name}_ideal 0 pulse(0 {{vdd}} {delay:.4g} {edge:.4g} {edge:.4g} "
            f"{width:.6g} {period:.6g})\nR{name} {name}_ideal {node} 50\n")


# trim

def trim_deck(corner, period, start):
    """One trim with its own driver and an obuf with the phase load behind it. The codes are
    DC sources, stepped in the control block: every delay code at duty 16, then every duty
    code at delay 16."""
    cases = [(16, d) for d in range(32)] + [(u, 16) for u in range(32) if u != 16]
    names = [f"u{k}" for k in range(5)] + [f"d{k}" for k in range(5)]
    lines = [f"* trim codes at {corner}",
             model_lines(corner, ["trim", "obuf"], DRIVE + PHASE_LOAD), DRIVE, PHASE_LOAD,
             "Vdd vdd 0 {vdd}", "Vtrim vddt 0 {vdd}", "Vobuf vddo 0 {vdd}",
             clock_source("clk", "src", period),
             "Xd vdd 0 src drv bench_drive",
             "Vsense drv in 0",
             "Xt vddt 0 in u0 u1 u2 u3 u4 d0 d1 d2 d3 d4 t trim",
             "Xo vddo 0 t o obuf",
             "Xl vdd 0 o bench_phase_load"]
    lines += [f"V{n} {n} 0 0" for n in names]
    stop = start + 2 * period
    # Each edge is searched from the source edge that causes it, so a delay up to nearly a
    # period pairs the right edges.
    edge_rise = start + SOURCE_DELAY
    edge_fall = edge_rise + period / 2
    vdd = kit.corner(corner)["vdd"]
    half = f"{vdd / 2:.4g}"
    control = ["save v(in) v(o) i(vtrim) i(vobuf) i(vsense)"]
    for k, (duty, delay) in enumerate(cases):
        for j in range(5):
            control.append(f"alter vu{j} dc={vdd if (duty >> j) & 1 else 0}")
            control.append(f"alter vd{j} dc={vdd if (delay >> j) & 1 else 0}")
        control += [
            f"tran 1p {stop:.5g} 0 5p",
            f"meas tran tir{k} when v(in)={half} rise=1 td={edge_rise:.5g}",
            f"meas tran tif{k} when v(in)={half} fall=1 td={edge_fall:.5g}",
            f"meas tran tor{k} when v(o)={half} rise=1 td={edge_rise:.5g}",
            f"meas tran tof{k} when v(o)={half} fall=1 td={edge_fall:.5g}",
        ]
        if (duty, delay) == (16, 16):
            control += [
                f"meas tran itrim avg i(vtrim) from={start:.5g} to={stop:.5g}",
                f"meas tran iobuf avg i(vobuf) from={start:.5g} to={stop:.5g}",
                f"meas tran qin integ i(vsense) from={start:.5g} to={start + period / 2:.5g}",
            ]
        control.append("destroy all")
    lines += [".option method=trap", spice.control(control), ".end"]
    return "\n".join(lines), cases


def trim_corner(corner, workdir):
    period = 1 / F_PHASE
    start = 2 * period
    deck, cases = trim_deck(corner, period, start)
    log = spice.run(deck, workdir / f"trim_{corner}", "trim")
    names = [f"{p}{k}" for k in range(len(cases)) for p in ("tir", "tif", "tor", "tof")]
    values = spice.measures(log, required=names + ["itrim", "iobuf", "qin"])
    rows = {}
    for k, case in enumerate(cases):
        rise = values[f"tor{k}"] - values[f"tir{k}"]
        fall = values[f"tof{k}"] - values[f"tif{k}"]
        high = values[f"tof{k}"] - values[f"tor{k}"]
        if not (0 < rise < period and 0 < fall < period):
            raise MeasureFailure(f"trim {case}: edge pairing failed (rise {rise}, fall {fall})")
        if high < 0:
            high += period
        rows[case] = {"delay": (rise + fall) / 2, "duty": 100 * high / period}
    high_in = values["tif0"] - values["tir0"]
    if high_in < 0:
        high_in += period
    values["duty_in"] = 100 * high_in / period
    return rows, values


MISMATCH_SAMPLES = 8


def trim_mismatch_deck(corner, period, samples):
    """Copies of trim and obuf at mid-code, each with its own device mismatch draw."""
    start = 2 * period
    edge_rise = start + SOURCE_DELAY
    edge_fall = edge_rise + period / 2
    vdd = kit.corner(corner)["vdd"]
    half = f"{vdd / 2:.4g}"
    # The kit's mismatch switch is set after the header; every instance then draws its own.
    lines = [f"* trim mismatch at {corner}",
             model_lines(corner, ["trim", "obuf"], DRIVE + PHASE_LOAD), ".param MC_MM_SWITCH=1",
             DRIVE, PHASE_LOAD, "Vdd vdd 0 {vdd}",
             clock_source("clk", "src", period), "Xd vdd 0 src in bench_drive"]
    for k in range(samples):
        lines += [f"Xt{k} vdd 0 in 0 0 0 0 vdd 0 0 0 0 vdd t{k} trim",
                  f"Xo{k} vdd 0 t{k} o{k} obuf", f"Xl{k} vdd 0 o{k} bench_phase_load"]
    control = ["save v(in) " + " ".join(f"v(o{k})" for k in range(samples)),
               f"tran 1p {start + 1.6 * period:.5g} 0 5p",
               f"meas tran tir when v(in)={half} rise=1 td={edge_rise:.5g}",
               f"meas tran tif when v(in)={half} fall=1 td={edge_fall:.5g}"]
    for k in range(samples):
        control += [f"meas tran tor{k} when v(o{k})={half} rise=1 td={edge_rise:.5g}",
                    f"meas tran tof{k} when v(o{k})={half} fall=1 td={edge_fall:.5g}"]
    lines += [".option method=trap", spice.control(control), ".end"]
    return "\n".join(lines)


def trim_mismatch(corner, workdir, samples=MISMATCH_SAMPLES):
    period = 1 / F_PHASE
    deck = trim_mismatch_deck(corner, period, samples)
    log = spice.run(deck, workdir / f"trim_mm_{corner}", "mm")
    need = ["tir", "tif"] + [f"to{e}{k}" for k in range(samples) for e in "rf"]
    v = spice.measures(log, required=need)
    delays = [((v[f"tor{k}"] - v["tir"]) + (v[f"tof{k}"] - v["tif"])) / 2 for k in range(samples)]
    duties = [100 * (v[f"tof{k}"] - v[f"tor{k}"]) / period for k in range(samples)]
    return np.std(delays, ddof=1), np.std(duties, ddof=1)


def code_figures(series, scale):
    """LSB, range and monotonicity of one code's 32 values."""
    steps = [series[k + 1] - series[k] for k in range(31)]
    span = series[31] - series[0]
    lsb = abs(span) / 31
    sign = 1 if span > 0 else -1
    monotone = all(s * sign > 0 for s in steps)
    worst_step = max(abs(s) for s in steps)
    smallest_step = min(s * sign for s in steps)
    return {"lsb": lsb * scale, "range": abs(span) * scale, "monotone": monotone,
            "step_max": worst_step * scale, "step_min": smallest_step * scale}


def run_trim(corners, workdir):
    figures, fails = {}, []
    for corner in corners:
        rows, values = trim_corner(corner, workdir)
        delay = code_figures([rows[(16, d)]["delay"] for d in range(32)], 1e12)
        duty = code_figures([rows[(u, 16)]["duty"] for u in range(32)], 1)
        vdd = kit.corner(corner)["vdd"]
        got = {
            "delay_lsb_ps": delay["lsb"],
            "delay_range_ps": delay["range"],
            "delay_step_min_ps": delay["step_min"],
            "delay_step_max_ps": delay["step_max"],
            "delay_monotonic": int(delay["monotone"]),
            "duty_lsb_pct": duty["lsb"],
            "duty_range_pct": duty["range"],
            "duty_step_min_pct": duty["step_min"],
            "duty_step_max_pct": duty["step_max"],
            "duty_monotonic": int(duty["monotone"]),
            "mid_delay_ps": rows[(16, 16)]["delay"] * 1e12,
            "mid_duty_pct": rows[(16, 16)]["duty"],
            "input_duty_pct": values["duty_in"],
            "trim_power_mw": abs(values["itrim"]) * vdd * 1e3,
            "obuf_power_mw": abs(values["iobuf"]) * vdd * 1e3,
            "input_cap_ff": abs(values["qin"]) / vdd * 1e15,
        }
        sigma_delay, sigma_duty = trim_mismatch(corner, workdir)
        got["mismatch_delay_sigma_ps"] = sigma_delay * 1e12
        got["mismatch_duty_sigma_pct"] = sigma_duty
        # Uncalibrated spread of trim and obuf alone (the ring's own errors come on top): the
        # offset from the input duty plus 3 sigma, and 3 sigma of the difference of two phases.
        duty_spread = abs(got["mid_duty_pct"] - got["input_duty_pct"]) + 3 * sigma_duty
        delay_spread = 3 * math.sqrt(2) * got["mismatch_delay_sigma_ps"]
        got["duty_spread_pct"] = duty_spread
        got["delay_spread_ps"] = delay_spread
        got["duty_range_over_twice_spread"] = duty["range"] / 2 / (2 * duty_spread)
        got["delay_range_over_twice_spread"] = delay["range"] / 2 / (2 * delay_spread)
        for name, value in got.items():
            figures[f"{corner}.{name}"] = value
        if delay["step_max"] > TRIM_LSB_DELAY_MAX_PS:
            fails.append(f"{corner}: delay step {delay['step_max']:.2f} ps "
                         f"above {TRIM_LSB_DELAY_MAX_PS}")
        if duty["step_max"] > TRIM_LSB_DUTY_MAX_PCT:
            fails.append(f"{corner}: duty step {duty['step_max']:.3f} % "
                         f"above {TRIM_LSB_DUTY_MAX_PCT}")
        if not delay["monotone"]:
            fails.append(f"{corner}: delay code not monotonic")
        if not duty["monotone"]:
            fails.append(f"{corner}: duty code not monotonic")
    return figures, fails


# div8

F_REF = 75e6
# the top band at ff_cold is about 1013 MHz, and 1.4 GHz leaves the divider a margin beyond it
DIV8_CASES = [("tt", 600e6), ("ss_hot", 600e6), ("ff_cold", 600e6),
              ("ss_hot", 570e6), ("ff_cold", 1013e6), ("ff_cold", 1.4e9)]

READY_LOAD = """.subckt bench_ready_load vdd vss r
Xf1 vss vss r vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xf2 vss vss r vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
Cw r vss 5f
.ends bench_ready_load
"""

# The band counter's 18 flops on cnt (rtl/seiq_counter.sv: two synchronizers, the gate edge flop,
# the carry and 12 count bits), unbuffered, with its clock net and the wire from the divider. The
# least significant bit is wired as a toggle, so its output shows whether the counter takes every edge.
COUNTER_FLOPS = 18
COUNTER_LOAD = """.subckt bench_counter_load vdd vss c lsb
Xlsb c lsbn vdd vss vss vdd vdd lsb sky130_fd_sc_hd__dfrtp_1
Xlsbn lsb vss vss vdd vdd lsbn sky130_fd_sc_hd__inv_1
""" + "".join(f"Xf{k} c vss vdd vss vss vdd vdd q{k} sky130_fd_sc_hd__dfrtp_1\n"
              for k in range(1, COUNTER_FLOPS)) + """Cnet c vss 10f
Cw c vss 20f
.ends bench_counter_load
"""


def div8_deck(corner, f_clk):
    """Hold, release on a reference edge, run, hold again, release again."""
    t_clk, t_ref = 1 / f_clk, 1 / F_REF
    ref_delay = 1e-9
    release_1 = 5e-9
    hold_2 = ref_delay + 6 * t_ref + 4e-9
    release_2 = hold_2 + 7e-9
    stop = ref_delay + 9 * t_ref + 3e-9
    vdd = kit.corner(corner)["vdd"]
    half = f"{vdd / 2:.4g}"
    rst = (f"Vrst rst_ideal 0 pwl(0 0 {release_1:.5g} 0 {release_1 + 100e-12:.5g} {{vdd}} "
           f"{hold_2:.5g} {{vdd}} {hold_2 + 100e-12:.5g} 0 {release_2:.5g} 0 "
           f"{release_2 + 100e-12:.5g} {{vdd}})\nRrst rst_ideal rst_src 50\n")
    bench_text = DRIVE + READY_LOAD + COUNTER_LOAD + "sky130_fd_sc_hd__buf_2"
    lines = [f"* div8 at {corner}, {f_clk / 1e6:.0f} MHz",
             model_lines(corner, ["div8"], bench_text),
             DRIVE,
             READY_LOAD, COUNTER_LOAD, "Vdd vdd 0 {vdd}", "Vdiv vddd 0 {vdd}",
             clock_source("clk", "clk_src", t_clk, delay=0.3e-9),
             clock_source("ref", "ref_src", t_ref, delay=ref_delay), rst,
             "Xdc vdd 0 clk_src clk_drv bench_drive", "Vsense clk_drv clk 0",
             "Xdr vdd 0 ref_src ref bench_drive", "Xdn vdd 0 rst_src rst_n bench_drive",
             "Xdiv vddd 0 clk ref rst_n div ready cnt div8",
             "Xpfd div 0 0 vdd vdd pfd_in sky130_fd_sc_hd__buf_2", "Cwdiv div 0 5f",
             "Xrl vdd 0 ready bench_ready_load", "Xcl vdd 0 cnt lsb bench_counter_load"]
    run_start = release_1 + 2 * t_ref
    edge_1 = ref_delay + math.ceil((release_1 - ref_delay) / t_ref) * t_ref
    edge_2 = ref_delay + math.ceil((release_2 - ref_delay) / t_ref) * t_ref
    clk_edge = 0.3e-9 + math.ceil((run_start - 0.3e-9) / t_clk) * t_clk
    count = count_periods(f_clk, hold_2 - run_start)
    low, high = f"{0.1 * vdd:.4g}", f"{0.9 * vdd:.4g}"
    control = [
        "save v(div) v(ready) v(ref) v(clk) v(cnt) v(lsb) i(vdiv) i(vsense)",
        f"tran {t_clk / 50:.4g} {stop:.6g} 0 {t_clk / 50:.4g}",
        f"meas tran ref1 when v(ref)={half} rise=1 td={release_1:.6g}",
        f"meas tran ref2 when v(ref)={half} rise=1 td={release_2:.6g}",
        f"meas tran ready1 when v(ready)={half} rise=1 td={release_1:.6g}",
        f"meas tran ready2 when v(ready)={half} rise=1 td={release_2:.6g}",
        f"meas tran div1 when v(div)={half} rise=1 td={release_1:.6g}",
        f"meas tran div5 when v(div)={half} rise=5 td={release_1:.6g}",
        f"meas tran divfall1 when v(div)={half} fall=1 td={release_1:.6g}",
        f"meas tran div2a when v(div)={half} rise=1 td={release_2:.6g}",
        f"meas tran div2b when v(div)={half} rise=2 td={release_2:.6g}",
        f"meas tran held1 max v(div) from=0 to={edge_1:.6g}",
        f"meas tran held2 max v(div) from={hold_2 + 1e-9:.6g} to={edge_2:.6g}",
        f"meas tran clk0 when v(clk)={half} rise=1 td={run_start:.6g}",
        f"meas tran clk8 when v(clk)={half} rise=9 td={run_start:.6g}",
        f"meas tran idiv avg i(vdiv) from={run_start:.6g} to={run_start + 2 * t_ref:.6g}",
        f"meas tran cnt0 when v(cnt)={half} rise=1 td={run_start:.6g}",
        f"meas tran cntn when v(cnt)={half} rise={count + 1} td={run_start:.6g}",
        f"meas tran cntfall when v(cnt)={half} fall=1 td={run_start:.6g}",
        f"meas tran lsb0 when v(lsb)={half} rise=1 td={run_start:.6g}",
        f"meas tran lsbn when v(lsb)={half} rise={count // 2 + 1} td={run_start:.6g}",
        f"meas tran cntmin min v(cnt) from={run_start:.6g} to={hold_2:.6g}",
        f"meas tran cntmax max v(cnt) from={run_start:.6g} to={hold_2:.6g}",
        f"meas tran cntheld min v(cnt) from={hold_2 + 1e-9:.6g} to={edge_2:.6g}",
        f"meas tran cntrise trig v(cnt) val={low} rise=1 td={run_start:.6g} "
        f"targ v(cnt) val={high} rise=1 td={run_start:.6g}",
        f"meas tran cntfalltime trig v(cnt) val={high} fall=1 td={run_start:.6g} "
        f"targ v(cnt) val={low} fall=1 td={run_start:.6g}",
        f"meas tran qclk integ i(vsense) from={clk_edge - 0.05 * t_clk:.6g} "
        f"to={clk_edge + 0.45 * t_clk:.6g}",
    ]
    lines += [".option method=trap", spice.control(control), ".end"]
    return "\n".join(lines), count


def count_periods(f_clk, span):
    """Whole cnt periods (two clock periods each) in 0.8 of span, even, so the toggle flop's
    periods fit too."""
    periods = int(0.8 * span * f_clk / 2)
    return periods - periods % 2


def cnt_figures(v, t_clk, count):
    """cnt's period in clock periods, its duty, and the toggle flop's period in cnt periods."""
    period = (v["cntn"] - v["cnt0"]) / count
    high = v["cntfall"] - v["cnt0"]
    if high < 0:
        high += period
    return {"cnt_ratio": period / t_clk, "cnt_duty_pct": 100 * high / period,
            "lsb_ratio": (v["lsbn"] - v["lsb0"]) / (count // 2) / period}


def run_div8(corners, workdir):
    figures, fails = {}, []
    for corner, f_clk in DIV8_CASES:
        if corner not in corners:
            continue
        deck, count = div8_deck(corner, f_clk)
        tag = f"{corner}_{f_clk / 1e6:.0f}mhz"
        log = spice.run(deck, workdir / f"div8_{tag}", "div8")
        need = ["ref1", "ref2", "ready1", "ready2", "div1", "div5", "divfall1", "div2a", "div2b",
                "held1", "held2", "clk0", "clk8", "idiv", "qclk", "cnt0", "cntn", "cntfall", "lsb0",
                "lsbn", "cntmin", "cntmax", "cntheld", "cntrise", "cntfalltime"]
        v = spice.measures(log, required=need)
        vdd = kit.corner(corner)["vdd"]
        t_clk = (v["clk8"] - v["clk0"]) / 8
        ratio = (v["div5"] - v["div1"]) / 4 / t_clk
        duty = 100 * (v["divfall1"] - v["div1"]) / ((v["div5"] - v["div1"]) / 4)
        restart_1 = v["div1"] - v["ref1"]
        restart_2 = v["div2a"] - v["ref2"]
        second = (v["div2b"] - v["div2a"]) / t_clk
        got = {
            "ratio": ratio,
            "duty_pct": duty,
            "restart1_ps": restart_1 * 1e12,
            "restart2_ps": restart_2 * 1e12,
            "restart1_cycles": restart_1 / t_clk,
            "restart2_cycles": restart_2 / t_clk,
            "ready_delay_ps": (v["ready1"] - v["ref1"]) * 1e12,
            "held_max_v": max(v["held1"], v["held2"]),
            "power_mw": abs(v["idiv"]) * vdd * 1e3,
            "input_cap_ff": abs(v["qclk"]) / vdd * 1e15,
        }
        got.update(cnt_figures(v, t_clk, count))
        got.update({"cnt_periods": count, "cnt_rise_ps": v["cntrise"] * 1e12,
                    "cnt_fall_ps": v["cntfalltime"] * 1e12, "cnt_low_v": v["cntmin"],
                    "cnt_high_v": v["cntmax"], "cnt_held_min_v": v["cntheld"]})
        key = f"{corner}.f{f_clk / 1e6:.0f}"
        for name, value in got.items():
            figures[f"{key}.{name}"] = value
        if abs(ratio - 8) > 0.01 or abs(second - 8) > 0.05:
            fails.append(f"{key}: division ratio {ratio:.4f}, "
                         f"{second:.3f} after the second release")
        if got["held_max_v"] > 0.1 * vdd:
            fails.append(f"{key}: div reached {got['held_max_v']:.2f} V while held")
        for name in ("restart1_cycles", "restart2_cycles"):
            if not 7 < got[name] < 9.5:
                fails.append(f"{key}: {name} {got[name]:.2f} outside 7 to 9.5 clock periods")
        if not 40 < duty < 60:
            fails.append(f"{key}: div duty {duty:.1f} %")
        if abs(got["cnt_ratio"] - 2) > 0.01 or abs(got["lsb_ratio"] - 2) > 0.01:
            fails.append(f"{key}: cnt at {got['cnt_ratio']:.4f} clock periods, the counter's toggle flop "
                         f"at {got['lsb_ratio']:.4f} cnt periods")
        if not 40 < got["cnt_duty_pct"] < 60:
            fails.append(f"{key}: cnt duty {got['cnt_duty_pct']:.1f} %")
        if got["cnt_low_v"] > 0.1 * vdd or got["cnt_high_v"] < 0.9 * vdd:
            fails.append(f"{key}: cnt swings only {got['cnt_low_v']:.2f} to {got['cnt_high_v']:.2f} V")
        if got["cnt_held_min_v"] < 0.9 * vdd:
            fails.append(f"{key}: cnt fell to {got['cnt_held_min_v']:.2f} V while held")
    return figures, fails


# obuf

def obuf_deck(corner, period):
    """obuf behind a trim, with the trim's delay code at 0, 16 and 31 for three input edges."""
    start = 2 * period
    stop = start + period
    vdd = kit.corner(corner)["vdd"]
    low, high, half = (f"{vdd * x:.4g}" for x in (0.1, 0.9, 0.5))
    lines = [f"* obuf at {corner}", model_lines(corner, ["trim", "obuf"], DRIVE + PHASE_LOAD),
             DRIVE, PHASE_LOAD, "Vdd vdd 0 {vdd}", "Vobuf vddo 0 {vdd}",
             clock_source("clk", "src", period),
             "Xd vdd 0 src in bench_drive",
             "Xt vdd 0 in 0 0 0 0 vdd d0 d1 d2 d3 d4 t trim",
             "Vsense t t_in 0",
             "Xo vddo 0 t_in o obuf",
             "Xl vdd 0 o bench_phase_load"]
    lines += [f"Vd{k} d{k} 0 {vdd if k == 4 else 0}" for k in range(5)]
    control = ["save v(o) v(t_in) i(vobuf) i(vsense)"]
    for code in (0, 16, 31):
        for k in range(5):
            control.append(f"alter vd{k} dc={vdd if (code >> k) & 1 else 0}")
        control += [
            f"tran 1p {stop:.5g} 0 4p",
            f"meas tran rise{code} trig v(o) val={low} rise=1 td={start:.5g} "
            f"targ v(o) val={high} rise=1 td={start:.5g}",
            f"meas tran fall{code} trig v(o) val={high} fall=1 td={start:.5g} "
            f"targ v(o) val={low} fall=1 td={start:.5g}",
            f"meas tran inrise{code} trig v(t_in) val={low} rise=1 td={start:.5g} "
            f"targ v(t_in) val={high} rise=1 td={start:.5g}",
        ]
        if code == 16:
            control += [
                f"meas tran iobuf avg i(vobuf) from={start:.5g} to={stop:.5g}",
                f"meas tran qin integ i(vsense) from={start + SOURCE_DELAY:.5g} "
                f"to={start + SOURCE_DELAY + period / 2:.5g}",
            ]
        control.append("destroy all")
    lines += [".option method=trap", spice.control(control), ".end"]
    return "\n".join(lines)


def run_obuf(corners, workdir):
    figures, fails = {}, []
    for corner in corners:
        log = spice.run(obuf_deck(corner, 1 / F_PHASE), workdir / f"obuf_{corner}", "obuf")
        need = [f"{e}{c}" for e in ("rise", "fall", "inrise") for c in (0, 16, 31)]
        need += ["iobuf", "qin"]
        v = spice.measures(log, required=need)
        vdd = kit.corner(corner)["vdd"]
        rise = max(v[f"rise{c}"] for c in (0, 16, 31))
        fall = max(v[f"fall{c}"] for c in (0, 16, 31))
        got = {
            "rise_ps": rise * 1e12,
            "fall_ps": fall * 1e12,
            "input_rise_ps": max(v[f"inrise{c}"] for c in (0, 16, 31)) * 1e12,
            "power_mw": abs(v["iobuf"]) * vdd * 1e3,
            "input_cap_ff": abs(v["qin"]) / vdd * 1e15,
        }
        for name, value in got.items():
            figures[f"{corner}.{name}"] = value
        for name in ("rise_ps", "fall_ps"):
            if got[name] > OBUF_EDGE_MAX_PS:
                fails.append(f"{corner}: {name} {got[name]:.1f} above {OBUF_EDGE_MAX_PS}")
    return figures, fails


NOTES = {
    "div8": "Clock, ref and rst_n come from 50 ohm with 100 ps edges through two kit inverters. "
            "div is loaded by a sky130_fd_sc_hd__buf_2 input and 5 fF, and ready by two "
            "sky130_fd_sc_hd__dfrtp_1 RESET_B pins and 5 fF. cnt drives the band counter's 18 "
            "sky130_fd_sc_hd__dfrtp_1 CLK pins, one of them a toggle flop (lsb), with 10 fF of clock "
            "net and 20 fF of wire. The restart figures run from the ref edge that releases the "
            "divider to the first div rise, in ps and in clock periods. cnt_ratio is cnt's period in "
            "clock periods and lsb_ratio the toggle flop's period in cnt periods, both over "
            "cnt_periods periods of the run, and cnt edges are 10-90%.",
    "trim": "600 MHz from 50 ohm with 100 ps edges through two kit inverters, trim loaded by an "
            "obuf with two sky130_fd_sc_hd__mux2i_2 S pins and 50 fF. Delay and duty are taken "
            "at the obuf output; each code is swept 0 to 31 with the other at 16. The mismatch "
            "figures come from 8 copies at mid-code with the kit's mismatch switch on (seed 1). "
            "Spreads count trim and obuf only, and the range figures compare half the range "
            "with twice the spread.",
    "obuf": "obuf behind a trim (duty 16, delay 0, 16 and 31) at 600 MHz, loaded by two "
            "sky130_fd_sc_hd__mux2i_2 S pins and 50 fF. Edges are 10-90%, the worst of the "
            "three codes.",
}


def write_record(block, corners, figures, fails, error, argv):
    RECORDS.mkdir(parents=True, exist_ok=True)
    command = "python3 -m benches.clock_path " + " ".join(argv)
    lines = [f"{block} block run",
             "",
             f"command: {command}",
             f"corners: {', '.join(corners)}",
             "source: schematic (transistor netlist with estimated wire loads), ngspice",
             f"bench: {NOTES[block]}",
             f"result: {'fail' if fails or error else 'pass'}",
             ""]
    if error:
        lines.append(f"error: {error}")
    lines += [f"miss: {fail}" for fail in fails]
    if figures:
        width = max(len(name) for name in figures) + 2
        lines += ["", f"{'figure':<{width}}value"]
        lines += [f"{name:<{width}}{value:.6g}" for name, value in figures.items()]
    (RECORDS / f"{block}.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--block", choices=BLOCKS, action="append")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--record", action="store_true", help="write doc/runs/BLOCK.txt")
    args = parser.parse_args(argv)
    blocks = args.block or BLOCKS
    corners = args.corner or CORNERS
    runners = {"div8": run_div8, "trim": run_trim, "obuf": run_obuf}
    status = 0
    for block in blocks:
        figures, fails, error = {}, [], None
        try:
            figures, fails = runners[block](corners, RUNS)
        except (spice.SimulationError, MeasureFailure, OSError) as exc:
            error = str(exc)
        for name, value in figures.items():
            print(f"{block}.{name} = {value:.6g}")
        for fail in fails:
            print(f"FAIL {block}: {fail}")
        if error:
            print(f"ERROR {block}: {error}")
        if args.record:
            write_record(block, corners, figures, fails, error, argv)
        status |= bool(fails or error)
    return status


if __name__ == "__main__":
    sys.exit(main())
