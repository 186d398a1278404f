"""Lock detector window: up/dn skew sweep with irep from the ring running near 600 MHz."""
import argparse
import os
import sys
from pathlib import Path

from seiq import kit, spice

CORNERS = ["tt", "ss_hot", "ff_cold"]
CELLS = ["bias", "osc", "trim", "lockdet"]
RECORD = kit.ROOT / "doc" / "runs" / "lockdet_sweep.txt"

SKEWS_PS = list(range(100, 401, 10))
LIMIT_PS = (200.0, 300.0)
TARGET_MHZ = 600.0
FIRST_CODES = [0, 8, 16, 24, 31]

EDGE = 100e-12
SOURCE_OHMS = 50
RESET_WIDTH = 350e-12
CYCLE = 2.5e-9
SETTLE = 8e-9
BAND_STOP = 16e-9
SAMPLE_AT = 1.3e-9
CLEAR_AT = 1.5e-9
CLEAR_WIDTH = 0.5e-9


def common(header, netlist, vdd):
    """Bias, ring at a band code set by sources, trims at mid-code as the ring's phase loads, lockdet."""
    trims = "\n".join(f"Xtrim_{p} vdd 0 {p} 0 0 0 0 vdd 0 0 0 0 vdd trim_{p} trim" for p in ["i", "ib", "q", "qb"])
    return f"""* lockdet sweep
.include {header}
.include {netlist}
Vdd vdd 0 {vdd}
Vref ref 0 0
Xbias vdd 0 ref ibp_osc ibp_cp vmid ref_lost bias
XLcp ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ven en 0 {vdd}
Xosc vdd 0 vmid vmid ibp_osc band0 band1 band2 band3 band4 en 0 i ib q qb irep osc
{trims}
Virep irep irep_in 0
Xlockdet vdd 0 up dn irep_in clr miss lockdet
.ic v(i)=0 v(ib)={vdd}
"""


def band_sources(code, vdd):
    return "\n".join(f"Vband{k} band{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(5))


def alter_band(code, vdd):
    return [f"alter vband{k} dc={vdd if (code >> k) & 1 else 0}" for k in range(5)]


# band pick

def band_deck(header, netlist, vdd, codes):
    lines = ["set num_threads=1"]
    for code in codes:
        lines += alter_band(code, vdd)
        lines += [f"tran 10p {BAND_STOP} 0 20p",
                  f"meas tran ta_{code} when v(i)={vdd / 2} rise=1 td={SETTLE}",
                  f"meas tran tb_{code} when v(i)={vdd / 2} rise=3 td={SETTLE}",
                  f"meas tran irep_{code} avg i(virep) from={SETTLE} to={BAND_STOP}"]
    text = common(header, netlist, vdd) + band_sources(codes[0], vdd) + "\n"
    text += "Vup up 0 0\nVdn dn 0 0\nVclr clr 0 0\n"
    return text + spice.control(lines) + ".end\n"


def run_codes(header, netlist, vdd, codes, workdir, name):
    log = spice.run(band_deck(header, netlist, vdd, codes), workdir, name)
    names = [f"{p}_{c}" for c in codes for p in ("ta", "tb", "irep")]
    values = spice.measures(log, required=names)
    return {c: (2e-6 / (values[f"tb_{c}"] - values[f"ta_{c}"]), abs(values[f"irep_{c}"]) * 1e6) for c in codes}


def pick_band(header, netlist, vdd, workdir):
    """Coarse codes, then the neighbours of the interpolated code; the code nearest 600 MHz."""
    found = run_codes(header, netlist, vdd, FIRST_CODES, workdir, "band_coarse")
    codes = sorted(found)
    guess = codes[-1]
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = found[low][0], found[high][0]
        if f_low <= TARGET_MHZ <= f_high:
            guess = round(low + (high - low) * (TARGET_MHZ - f_low) / (f_high - f_low))
            break
    else:
        guess = codes[0] if TARGET_MHZ < found[codes[0]][0] else codes[-1]
    near = [c for c in (guess - 1, guess, guess + 1) if 0 <= c <= 31 and c not in found]
    if near:
        found.update(run_codes(header, netlist, vdd, near, workdir, "band_fine"))
    code = min(found, key=lambda c: abs(found[c][0] - TARGET_MHZ))
    return code, found[code][0], found[code][1], found


# skew sweep

def pwl(pulses, vdd):
    points = ["0 0"]
    for rise, fall in pulses:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + EDGE:.6e} 0"]
    return "pwl(\n+ " + "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4)) + " )"


def sweep_cases():
    """Up leading over the whole range, then dn leading."""
    return [(s, "up") for s in SKEWS_PS] + [(s, "dn") for s in SKEWS_PS]


def sweep_deck(header, netlist, vdd, code, cases):
    up, dn, clear = [], [], [(1e-9, 1e-9 + CLEAR_WIDTH)]
    for k, (skew_ps, lead) in enumerate(cases):
        start = SETTLE + k * CYCLE
        late = start + skew_ps * 1e-12
        end = late + RESET_WIDTH
        first, second = (up, dn) if lead == "up" else (dn, up)
        first.append((start, end))
        second.append((late, end))
        clear.append((start + CLEAR_AT, start + CLEAR_AT + CLEAR_WIDTH))
    stop = SETTLE + len(cases) * CYCLE
    text = common(header, netlist, vdd) + band_sources(code, vdd) + "\n"
    for name, pulses in (("up", up), ("dn", dn), ("clr", clear)):
        text += f"V{name} {name}_source 0 {pwl(pulses, vdd)}\nR{name} {name}_source {name} {SOURCE_OHMS}\n"
    lines = ["set num_threads=1", f"tran 10p {stop:.6e} 0 20p"]
    for k in range(len(cases)):
        lines.append(f"meas tran miss_{k} find v(miss) at={SETTLE + k * CYCLE + SAMPLE_AT:.6e}")
    lines.append(f"meas tran irep avg i(virep) from={SETTLE} to={stop:.6e}")
    lines.append(f"meas tran ta when v(i)={vdd / 2} rise=1 td={SETTLE}")
    lines.append(f"meas tran tb when v(i)={vdd / 2} rise=11 td={SETTLE}")
    lines.append(f"meas tran idd avg i(vdd) from={SETTLE} to={stop:.6e}")
    return text + spice.control(lines) + ".end\n"


def threshold(flags, cases, lead):
    """Smallest skew that sets miss, and whether every larger skew sets it too."""
    rows = [(s, f) for (s, l), f in zip(cases, flags) if l == lead]
    hits = [s for s, f in rows if f]
    if not hits:
        return None, False
    first = min(hits)
    return first, all(f for s, f in rows if s >= first)


def run_corner(corner, workdir):
    header, netlist = kit.bench_inputs(corner, CELLS)
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.corner(corner)["vdd"]))
    code, f_mhz, irep_ua, found = pick_band(header, netlist, vdd, workdir)
    cases = sweep_cases()
    log = spice.run(sweep_deck(header, netlist, vdd, code, cases), workdir, "sweep")
    required = [f"miss_{k}" for k in range(len(cases))] + ["irep", "ta", "tb"]
    values = spice.measures(log, required=required)
    flags = [values[f"miss_{k}"] > vdd / 2 for k in range(len(cases))]
    up_ps, up_clean = threshold(flags, cases, "up")
    dn_ps, dn_clean = threshold(flags, cases, "dn")
    return {
        "code": code, "f_pick_mhz": f_mhz, "irep_pick_ua": irep_ua, "codes": found,
        "f_sweep_mhz": 10e-6 / (values["tb"] - values["ta"]),
        "irep_ua": abs(values["irep"]) * 1e6,
        "up_ps": up_ps, "dn_ps": dn_ps, "monotonic": up_clean and dn_clean,
        "flags": flags, "cases": cases,
    }


def write_record(command, results):
    lines = ["Lock detector window, up/dn skew sweep",
             f"command: {command}",
             "corners: " + ", ".join(results),
             "source: schematic (transistor netlist with estimated wire loads)",
             "irep: from the real osc running at the band code nearest 600 MHz (picked by short runs in the"
             " same command), with vctrl at vmid, ibp_osc and vmid from the real bias; ring phases loaded by"
             " trim cells at mid-code",
             f"pulses: up and dn through {SOURCE_OHMS} ohm with {EDGE * 1e12:.0f} ps edges; the later pulse"
             f" starts skew after the earlier and both end {RESET_WIDTH * 1e12:.0f} ps after the later;"
             " clr pulse after each case",
             f"limit: threshold within {LIMIT_PS[0]:.0f} to {LIMIT_PS[1]:.0f} ps at every corner",
             "",
             "corner   code  f_MHz   irep_uA  up_leads_ps  dn_leads_ps  monotonic"]
    for corner, r in results.items():
        up = f"{r['up_ps']:.0f}" if r["up_ps"] is not None else "none"
        dn = f"{r['dn_ps']:.0f}" if r["dn_ps"] is not None else "none"
        lines.append(f"{corner:8s} {r['code']:4d}  {r['f_sweep_mhz']:6.1f}  {r['irep_ua']:7.2f}  {up:>11s}  {dn:>11s}"
                     f"  {'yes' if r['monotonic'] else 'no'}")
    lines.append("")
    lines.append("band pick (code: MHz, irep uA)")
    for corner, r in results.items():
        lines.append(f"{corner}: " + ", ".join(f"{c}: {f:.1f}, {i:.1f}" for c, (f, i) in sorted(r["codes"].items())))
    lines.append("")
    lines.append("miss per skew (ps: up leading / dn leading)")
    for corner, r in results.items():
        pairs = {}
        for (skew, lead), flag in zip(r["cases"], r["flags"]):
            pairs.setdefault(skew, {})[lead] = int(flag)
        lines.append(f"{corner}: " + " ".join(f"{s}:{v['up']}/{v['dn']}" for s, v in sorted(pairs.items())))
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner to run (repeat for several); all three when omitted")
    parser.add_argument("--record", action="store_true", help=f"write {RECORD.relative_to(kit.ROOT)}")
    args = parser.parse_args(argv)
    corners = args.corner or ([os.environ["SIGNOFF_CORNER"]] if os.environ.get("SIGNOFF_CORNER") else CORNERS)

    results = {}
    failed = False
    for corner in corners:
        workdir = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "runs" / f"lockdet_{corner}"))
        try:
            r = run_corner(corner, workdir)
        except (spice.SimulationError, FileNotFoundError, ValueError, ZeroDivisionError) as error:
            print(f"lockdet sweep failed at {corner}: {error}", file=sys.stderr)
            return 1
        results[corner] = r
        suffix = "" if len(corners) == 1 else f"_{corner}"
        for name, key in (("threshold_up_ps", "up_ps"), ("threshold_dn_ps", "dn_ps")):
            if r[key] is None:
                print(f"{name}{suffix}: no skew up to {SKEWS_PS[-1]} ps set miss", file=sys.stderr)
                failed = True
            else:
                print(f"{name}{suffix} = {r[key]:.0f}")
        print(f"band_code{suffix} = {r['code']}")
        print(f"f_ring_mhz{suffix} = {r['f_sweep_mhz']:.1f}")
        print(f"irep_ua{suffix} = {r['irep_ua']:.2f}")
        if not r["monotonic"]:
            print(f"note: at {corner} a skew above the threshold left miss low", file=sys.stderr)

    if args.record:
        command = "python3 -m benches.lockdet_sweep" + "".join(f" --corner {c}" for c in corners) + " --record"
        write_record(command, results)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
