"""Register-to-register timing of the band counter alone: Yosys onto sky130_fd_sc_hd, OpenSTA at the
slow and fast Liberty corners, for the counter in rtl/ and the 8-bit-carry counter it replaced."""
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "runs" / "counter_timing.txt"
WORK = ROOT / "build" / "counter_timing"
COMMAND = "make counter-timing"

DESIGNS = {
    "segments": ROOT / "rtl" / "seiq_counter.sv",
    "carry8": ROOT / "tests" / "cases" / "seiq_counter_carry8.sv",
}
SYNC = ROOT / "rtl" / "seiq_sync.sv"
CELLS = "sky130_fd_sc_hd"
SYNTH_CORNER = "ss_100C_1v60"

# cnt_clk is f_vco/2: half the top band at ss_hot and at ff_cold on the schematic's band tables
CORNERS = (("ss_100C_1v60", 525e6), ("ff_n40C_1v95", 831e6))
DERATE = 0.05

# kit cells that the flow keeps out of synthesis (power-domain and probe cells)
DONT_USE = ("*lpflow*", "*probe*")

# checks by OpenSTA's path group and delay type: setup and hold to the flip-flops' D pins, recovery
# and removal to their reset pins
CHECKS = {("cnt_clk", "max"): "setup", ("asynchronous", "max"): "recovery",
          ("cnt_clk", "min"): "hold", ("asynchronous", "min"): "removal"}


class ToolError(RuntimeError):
    pass


def tool(name):
    """A tool on PATH, or for OpenSTA the one installed beside the flow."""
    found = shutil.which(name)
    if not found and name == "sta" and os.environ.get("FLOW_HOME"):
        beside = Path(os.environ["FLOW_HOME"]).parent / "tools" / "install" / "OpenROAD" / "bin" / "sta"
        found = str(beside) if beside.exists() else None
    if not found:
        raise ToolError(f"{name} not found")
    return found


def liberty(corner):
    if not os.environ.get("PDK_ROOT"):
        raise ToolError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / CELLS / "lib" / f"{CELLS}__{corner}.lib"
    if not path.exists():
        raise ToolError(f"no Liberty file {path}")
    return path


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ToolError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {log}")
    return result.stdout


def synthesize(name, source, work):
    lib = liberty(SYNTH_CORNER)
    netlist = work / f"{name}.v"
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = (f"read_liberty -lib {lib}; read_slang {source} {SYNC}; synth -top seiq_counter -flatten; "
              f"dfflibmap -liberty {lib} {dont_use}; abc -liberty {lib} {dont_use}; opt_clean; "
              f"check -assert; tee -o {work / f'{name}.stat'} stat -liberty {lib}; "
              f"write_verilog -noattr {netlist}")
    run([tool("yosys"), "-p", script], work / f"{name}.yosys.log")
    stat = (work / f"{name}.stat").read_text()
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", stat, re.M)
    flops = sum(int(m.group(1)) for m in re.finditer(r"^\s*(\d+)\s+\S+\s+\S*__df\w+$", stat, re.M))
    area = re.search(r"Chip area for module '\\seiq_counter': ([\d.]+)", stat)
    if not (cells and area and flops):
        raise ToolError(f"unparsed cell count in {work / f'{name}.stat'}")
    return netlist, {"cells": int(cells.group(1)), "flops": flops, "area": float(area.group(1))}


def parse_paths(text):
    """Each reported path's check, slack, arrival and required time, and the cells from its start to
    its end."""
    paths = {}
    for block in text.split("Startpoint:")[1:]:
        group = re.search(r"^Path Group: (\S+)", block, re.M)
        kind = re.search(r"^Path Type: (max|min)", block, re.M)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", block, re.M)
        required = re.search(r"^\s*(-?[\d.]+)\s+data required time", block, re.M)
        if not (group and kind and slack and arrival and required):
            raise ToolError("an unparsed path in the OpenSTA report")
        check = CHECKS.get((group.group(1), kind.group(1)))
        if check is None:
            raise ToolError(f"an unexpected path group {group.group(1)} in the OpenSTA report")
        data = block[:arrival.start()]
        cells = []
        for instance, cell in re.findall(r"^\s*-?[\d.]+\s+-?[\d.]+ [v^] (\S+)/\w+ \(sky130_fd_sc_hd__(\w+)\)", data, re.M):
            if not cells or cells[-1][0] != instance:
                cells.append((instance, cell))
        paths[check] = {"slack": float(slack.group(1)), "arrival": float(arrival.group(1)),
                        "required": float(required.group(1)), "cells": [cell for _, cell in cells]}
    return paths


def time_corner(name, netlist, corner, frequency, work):
    period = 1e9 / frequency
    lines = [f"read_liberty {liberty(corner)}", f"read_verilog {netlist}", "link_design seiq_counter",
             f"create_clock -name cnt_clk -period {period:.4f} [get_ports cnt_clk]",
             f"set_timing_derate -late {1 + DERATE}", f"set_timing_derate -early {1 - DERATE}",
             "set sta_recovery_removal_checks_enabled 1"]
    for kind in ("max", "min"):
        lines.append(f"report_checks -path_delay {kind} -from [all_registers -clock_pins] -format full -digits 3")
    script = work / f"{name}_{corner}.tcl"
    script.write_text("\n".join(lines) + "\nexit\n")
    output = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], work / f"{name}_{corner}.sta.log")
    results = parse_paths(output)
    missing = [check for check in CHECKS.values() if check not in results]
    if missing:
        raise ToolError(f"{name} at {corner}: no {', '.join(missing)} path, see {work / f'{name}_{corner}.sta.log'}")
    return period, results


def versions():
    yosys = subprocess.run([tool("yosys"), "-V"], capture_output=True, text=True).stdout.split("(")[0].strip()
    sta = subprocess.run([tool("sta"), "-version"], capture_output=True, text=True).stdout.strip()
    return yosys, f"OpenSTA {sta}"


def write_record(stats, timing, yosys, sta):
    today = datetime.date.today().isoformat()
    out = [
        "Band counter timing, register to register at cnt_clk",
        f"Written by benches/counter_timing.py, command: {COMMAND}, run on {today}.",
        f"Tools: {yosys} (read_slang, synth, dfflibmap and abc onto {CELLS} at {SYNTH_CORNER}, "
        f"no {' or '.join(DONT_USE)} cells), {sta}.",
        "The counter alone is synthesized and timed with an ideal clock: no placement, no resizing or "
        "buffering, no wires, only the pins' own capacitance. One netlist is timed at both corners.",
        f"Clock: cnt_clk at 525 MHz ({1e9 / CORNERS[0][1]:.3f} ns) at ss_100C_1v60 and 831 MHz "
        f"({1e9 / CORNERS[1][1]:.3f} ns) at ff_n40C_1v95, half the top band at ss_hot and ff_cold; "
        f"timing derate {1 + DERATE:.2f} late and {1 - DERATE:.2f} early at both corners.",
        "Designs: segments is rtl/seiq_counter.sv (2-bit segments, each stepped by the registered carry of "
        "the one below); carry8 is tests/cases/seiq_counter_carry8.sv, the counter before it (a 4-bit low "
        "part whose registered carry feeds an 8-bit increment).",
        "Times in ns. Setup and hold go to the flip-flops' D pins, recovery and removal to their reset pins.",
        "Not timed here: the count's crossing into the logic clock, which the busy handshake covers (the logic "
        "reads the count after busy has come back low through two flip-flops), and the inputs gate and por_n, "
        "which enter through synchronizers.",
        "",
        "design    cells  flops  area_um2",
    ]
    for name, stat in stats.items():
        out.append(f"{name:9} {stat['cells']:5d}  {stat['flops']:5d}  {stat['area']:8.1f}")
    out += ["", "design    corner         period  setup_arrival  setup_required  setup_slack  "
            "recovery_slack  hold_slack  removal_slack  worst setup path"]
    for (name, corner), (period, results) in timing.items():
        setup = results["setup"]
        out.append(f"{name:9} {corner:13} {period:7.3f}  {setup['arrival']:13.3f}  {setup['required']:14.3f}  "
                   f"{setup['slack']:11.3f}  {results['recovery']['slack']:14.3f}  "
                   f"{results['hold']['slack']:10.3f}  {results['removal']['slack']:13.3f}  "
                   + " > ".join(setup["cells"]))
    RECORD.write_text("\n".join(out) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true", help=f"write {RECORD.relative_to(ROOT)}")
    args = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        yosys, sta = versions()
        stats, timing = {}, {}
        for name, source in DESIGNS.items():
            netlist, stats[name] = synthesize(name, source, WORK)
            for corner, frequency in CORNERS:
                timing[name, corner] = time_corner(name, netlist, corner, frequency, WORK)
    except ToolError as error:
        print(f"counter timing not run: {error}")
        return 1

    failed = []
    for (name, corner), (period, results) in timing.items():
        for check, path in results.items():
            print(f"{name}.{corner}.{check}_slack_ns = {path['slack']:.3f}")
            if name == "segments" and path["slack"] < 0:
                failed.append(f"{check} at {corner}")
    if args.record:
        write_record(stats, timing, yosys, sta)
    if failed:
        print("rtl/seiq_counter.sv misses " + ", ".join(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
