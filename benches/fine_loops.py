"""Loop gain of the fine port's two amplifier loops at each corner, dac code and vctrl level
(benches/fine_loops.spice), by Middlebrook's voltage and current injection at each amplifier's input."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches import osc
from seiq import kit, spice

CODES = (0, 16, 31)
CORNERS = ("tt", "ss_hot", "ff_cold")
PM_MIN = 60.0
FREQ = "dec 40 10k 10g"

# loop: (amplifier instance in osc_fine, the node its input pin is cut from)
BREAKS = {"follow": ("Xampf", "follow"), "centre": ("Xampc", "centre")}
OP_NODES = ("vctrl", "xosc.xfine.follow", "xosc.xfine.centre", "xosc.xfine.gate_follow",
            "xosc.xfine.gate_centre", "xosc.sum", "xosc.vbp")
SUM_DIODE = "@m.xosc.xdp.msky130_fd_pr__pfet_01v8[id]"
SWEEP = (0.4, 1.4, 0.01)
OP_DEVICES = {"i_follow_driver": "xosc.xfine.xdf", "i_centre_driver": "xosc.xfine.xdc",
              "i_sum_copy": "xosc.xfine.xdo"}


class LoopFailure(RuntimeError):
    pass


def levels(vdd):
    return (0.45, round(vdd / 2, 4), 1.35)


def broken_cells(text):
    """The cells netlist with both loops of osc_fine cut at their amplifier's input pin.

    The cut side of the pin (node_in) is driven from the node through a voltage injection and a
    zero-volt probe, and the current injection enters the node itself."""
    match = re.search(r"^\.subckt\s+osc_fine\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise LoopFailure("no subckt osc_fine in the cells netlist")
    body = match.group(0)
    for loop, (instance, node) in BREAKS.items():
        line = re.search(rf"^{instance}\s+(.*)$", body, re.M)
        if not line:
            raise LoopFailure(f"no instance {instance} in osc_fine")
        pins = line.group(1).split()
        if pins.count(node) != 1:
            raise LoopFailure(f"{instance} has {pins.count(node)} pins on {node}, one expected")
        pins[pins.index(node)] = f"{node}_in"
        injection = (f"Ebr_{loop} {node}_in {node}_mid inj_v_{loop} 0 1\n"
                     f"Vbr_{loop} {node}_mid {node} 0\n"
                     f"Gbr_{loop} 0 {node} inj_i_{loop} 0 1\n")
        body = body.replace(line.group(0), f"{instance} {' '.join(pins)}\n{injection}", 1)
    return text[:match.start()] + body + text[match.end():]


def control(vdd, codes=CODES):
    lines = []
    for code in codes:
        lines += [f"alter vb{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(5)]
        for index, level in enumerate(levels(vdd)):
            lines += [f"alter vctrl dc = {level:g}", "op"]
            lines += [f"echo \"op {code} {index} {name} $&v({name})\"" for name in OP_NODES]
            lines += [f"echo \"op {code} {index} {name} $&@m.{path}.msky130_fd_pr__pfet_01v8[id]\""
                      for name, path in OP_DEVICES.items()]
            for loop, (_, node) in BREAKS.items():
                for kind in ("v", "i"):
                    source = f"vinj{kind}{loop[0]}"
                    lines += [f"alter @{source}[acmag]=1", f"ac {FREQ}",
                              f"wrdata loop_{code}_{index}_{loop}_{kind}.txt v(xosc.xfine.{node}) "
                              f"v(xosc.xfine.{node}_in) i(v.xosc.xfine.vbr_{loop})",
                              f"alter @{source}[acmag]=0", "destroy all"]
            if index == 1:
                lines += ["alter @vctrl[acmag]=1", f"ac {FREQ}",
                          f"wrdata closed_{code}.txt v(xosc.vbp) v(vctrl)", "alter @vctrl[acmag]=0", "destroy all"]

    # the ring's current against vctrl, after every ac run because save narrows what they keep
    lines.append(f"save {SUM_DIODE}")
    for code in codes:
        lines += [f"alter vb{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(5)]
        lines += [f"dc vctrl {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", f"wrdata transfer_{code}.txt {SUM_DIODE}",
                  "destroy all"]
    return spice.control(lines)


def columns(path, kind, count, rows, content):
    """The numbers of a wrdata file, which must hold count finite columns over at least rows rows."""
    path = Path(path)
    if not path.exists():
        raise LoopFailure(f"{path.name}: no {kind}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopFailure(f"{path.name}: unreadable ({error})") from error
    if data.shape[1] != count or data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise LoopFailure(f"{path.name}: not {content} over a sweep")
    return data


def read_injection(path):
    """Frequency and the complex node, cut-pin and probe-current responses of one injection run."""
    data = columns(path, "ac output", 9, 10, "three complex vectors")
    freq = data[:, 0]
    node, pin, probe = (data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k] for k in range(3))
    return freq, node, pin, probe


def loop_gain(voltage_run, current_run):
    """Middlebrook's loop gain from the voltage injection (node, pin) and the current injection's
    probe current (from the node into the pin side). T > 0 at DC for negative feedback."""
    _, node, pin, _ = voltage_run
    _, _, _, probe = current_run
    forward = -probe
    if np.any(pin == 0) or np.any(forward == 0):
        raise LoopFailure("an injection left the loop without a response")
    tv = -node / pin
    ti = 1 / forward - 1
    return (tv * ti - 1) / (tv + ti + 2)


def margins(freq, gain):
    """Unity-gain frequency, the smallest phase margin over every unity crossing, the frequency
    where the phase has fallen by 135 degrees (near the second pole of a two-pole loop), the gain
    margin and the DC gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 10 or np.any(np.diff(freq) <= 0):
        raise LoopFailure("the sweep is not a rising frequency list")
    if gain[0].real <= 0:
        raise LoopFailure(f"the loop's low-frequency gain {gain[0].real:.3g} is not negative feedback")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if magnitude[0] < 1 or magnitude[-1] >= 1:
        raise LoopFailure("the loop gain does not cross unity inside the sweep")
    crossings = []
    for k in np.nonzero(np.diff(np.sign(magnitude - 1)) != 0)[0]:
        share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
        f_cross = np.exp(np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k])))
        crossings.append((f_cross, 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    unity = crossings[-1][0]
    pm = min(margin for _, margin in crossings)
    f135 = np.nan
    below = np.nonzero(phase <= -135)[0]
    if below.size:
        k = below[0]
        f135 = float(np.interp(-135, [phase[k], phase[k - 1]], [freq[k], freq[k - 1]]))
    gm = np.inf
    past = np.nonzero(phase <= -180)[0]
    if past.size:
        gm = -20 * np.log10(magnitude[past[0]])
    return {"f_unity": float(unity), "pm": float(pm), "f_135": f135, "gm_db": float(gm),
            "dc_db": float(20 * np.log10(magnitude[0]))}


def transfer(path, vdd):
    """Current per volt of the ring's sum current (its slope at vmid, in uA/V and in %/V of the sum
    current there) and the slope's largest deviation from that over vlow to vhigh, in %."""
    data = columns(path, "dc sweep", 2, 20, "one current")
    vctrl, current = data[:, 0], np.abs(data[:, 1])
    if np.any(np.diff(vctrl) <= 0):
        raise LoopFailure(f"{path.name}: the sweep does not rise")
    vmid, low, high = vdd / 2, vdd * 11 / 36, vdd * 25 / 36
    if vctrl[0] > low or vctrl[-1] < high:
        raise LoopFailure(f"{path.name}: the sweep does not span vlow to vhigh")
    middles = 0.5 * (vctrl[1:] + vctrl[:-1])
    slope = np.diff(current) / np.diff(vctrl)
    slope_mid = float(np.interp(vmid, middles, slope))
    inside = (middles >= low) & (middles <= high)
    deviation = slope[inside] / slope_mid - 1
    return {"g_mid": slope_mid, "g_share": 100 * slope_mid / float(np.interp(vmid, vctrl, current)),
            "g_dev": 100 * float(deviation[np.argmax(np.abs(deviation))])}


def closed_loop(path):
    """The ring's bias (vbp) against vctrl with both loops closed, normalised to its lowest
    frequency: -3 dB frequency, peaking (dB) and the phase lag (degrees) at 1 and 2 MHz."""
    data = columns(path, "closed-loop ac output", 6, 10, "two complex vectors")
    freq = data[:, 0]
    ratio = (data[:, 1] + 1j * data[:, 2]) / (data[:, 4] + 1j * data[:, 5])
    ratio = ratio / ratio[0]
    magnitude = np.abs(ratio)
    below = np.nonzero(magnitude < 2 ** -0.5)[0]
    if below.size == 0:
        raise LoopFailure(f"{Path(path).name}: the response does not fall 3 dB inside the sweep")
    k = below[0]
    f3db = float(np.exp(np.interp(-3.0103, 20 * np.log10(magnitude[[k, k - 1]]), np.log(freq[[k, k - 1]]))))
    lag = -np.degrees(np.unwrap(np.angle(ratio)))
    return {"f_3db": f3db, "peaking_db": float(20 * np.log10(magnitude.max())),
            "lag_1mhz": float(np.interp(np.log(1e6), np.log(freq), lag)),
            "lag_2mhz": float(np.interp(np.log(2e6), np.log(freq), lag))}


def operating_points(log):
    """{(code, level index): {name: value}} from the log's op lines."""
    points = {}
    for code, index, name, value in re.findall(r"^op (\d+) (\d+) (\S+) (\S+)\s*$", log, re.M):
        try:
            number = float(value)
        except ValueError as error:
            raise LoopFailure(f"op line of {name} at code {code}: {value!r} is not a number") from error
        points.setdefault((int(code), int(index)), {})[name] = number
    return points


def run_corner(corner, codes=CODES):
    folder = (kit.ROOT / "build" / "runs" / f"fine_loops_{corner}").resolve()
    osc.prepare(folder, corner)
    netlist = (folder / "cells.spice").read_text()
    (folder / "cells_break.spice").write_text(broken_cells(netlist))
    vdd = osc.supply(corner)
    (folder / "fine_loops_control.spice").write_text(control(vdd, codes))
    deck = (osc.BENCHES / "fine_loops.spice").read_text()
    for stale in [*folder.glob("loop_*.txt"), *folder.glob("transfer_*.txt"), *folder.glob("closed_*.txt")]:
        stale.unlink()
    log = spice.run(deck, folder, "fine_loops_run")
    points = operating_points(log)
    rows = []
    for code in codes:
        for index, level in enumerate(levels(vdd)):
            if (code, index) not in points:
                raise LoopFailure(f"{corner}: no operating point at code {code}, level {level}")
            for loop in BREAKS:
                voltage_run = read_injection(folder / f"loop_{code}_{index}_{loop}_v.txt")
                current_run = read_injection(folder / f"loop_{code}_{index}_{loop}_i.txt")
                figures = margins(voltage_run[0], loop_gain(voltage_run, current_run))
                rows.append({"corner": corner, "code": code, "vctrl": level, "loop": loop, **figures,
                             **points[(code, index)]})
    slopes = [{"corner": corner, "code": code, **transfer(folder / f"transfer_{code}.txt", vdd),
               **closed_loop(folder / f"closed_{code}.txt")} for code in codes]
    return rows, slopes, spice.cost(log)["cpu_min"]


def table(rows):
    lines = ["corner   code  vctrl_V  loop    dc_dB  f_unity_MHz  pm_deg  f_135_MHz  gm_dB  "
             "i_follow_uA  i_centre_uA  i_sum_copy_uA"]
    for row in rows:
        lines.append(f"{row['corner']:8s} {row['code']:4d}  {row['vctrl']:7.3f}  {row['loop']:6s} "
                     f"{row['dc_db']:6.1f}  {row['f_unity'] / 1e6:11.2f}  {row['pm']:6.1f}  "
                     f"{row['f_135'] / 1e6:9.1f}  {row['gm_db']:5.1f}  "
                     f"{1e6 * abs(row['i_follow_driver']):11.2f}  {1e6 * abs(row['i_centre_driver']):11.2f}  "
                     f"{1e6 * abs(row['i_sum_copy']):13.2f}")
    return lines


def worst(rows):
    """The row with the smallest phase margin."""
    if not rows:
        raise LoopFailure("no loop rows")
    return min(rows, key=lambda row: row["pm"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--codes", default=",".join(str(c) for c in CODES))
    parser.add_argument("--record", type=Path, help="write the table to this file")
    parser.add_argument("--note", help="a line for the record, such as which cells were run")
    args = parser.parse_args(argv)

    rows, slopes, cpu = [], [], 0.0
    try:
        for corner in args.corners.split(","):
            corner_rows, corner_slopes, cost = run_corner(corner, [int(c) for c in args.codes.split(",")])
            rows += corner_rows
            slopes += corner_slopes
            cpu += cost
        low = worst(rows)
    except (spice.SimulationError, LoopFailure, FileNotFoundError) as error:
        print(f"fine loops failed: {error}", file=sys.stderr)
        return 1

    lines = table(rows)
    lines += ["", "ring sum current against vctrl (dc sweep, ring at its operating point), and vbp against vctrl at "
              "vmid with both loops closed (ac)",
              "corner   code  g_vmid_uA/V  g_vmid_%/V  g_dev_vlow_vhigh_%  f_3dB_MHz  peaking_dB  lag_1MHz_deg  lag_2MHz_deg"]
    lines += [f"{s['corner']:8s} {s['code']:4d}  {1e6 * s['g_mid']:11.2f}  {s['g_share']:10.2f}  {s['g_dev']:+18.2f}  "
              f"{s['f_3db'] / 1e6:9.2f}  {s['peaking_db']:10.2f}  {s['lag_1mhz']:12.1f}  {s['lag_2mhz']:12.1f}"
              for s in slopes]
    lines += ["", f"pm_min = {low['pm']:.4g}", f"pm_min_at = {low['corner']} code {low['code']} "
              f"vctrl {low['vctrl']:g} V {low['loop']} loop", f"cpu_min = {cpu:.3g}"]
    print("\n".join(lines))
    if args.record:
        command = " ".join(["python3 -m benches.fine_loops"] + (sys.argv[1:] if argv is None else argv))
        head = [f"Written by {command}", "fine port loop gains, schematic (transistor netlist with estimated "
                "wire loads), ac at the operating point of benches/fine_loops.spice",
                "each loop cut at its amplifier's input pin, Middlebrook's voltage and current injection"]
        head += [args.note] if args.note else []
        args.record.write_text("\n".join(head + [""] + lines) + "\n")
    return 0 if low["pm"] >= PM_MIN else 2


if __name__ == "__main__":
    sys.exit(main())
