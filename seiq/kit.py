"""Kit model cards, corners and the cells netlist for the project's own decks."""
import datetime
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "seiq.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
STD_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

LEAF_CELLS = ["bias", "pfd", "cp", "lf", "osc", "div8", "trim", "obuf", "qed", "sacmp", "lockdet"]

RESCAP = {"typ": "typical", "high": "high", "low": "low"}
PARAM_RES = {"typ": "nom", "high": "high", "low": "low"}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise KeyError(f"no corner {name!r} in {LIMITS.name}")
    c = dict(table[name])
    c.setdefault("res", "typ")
    c.setdefault("cap", "typ")
    return c


def header(name, temp=None, vdd=None):
    """Model includes, temperature and supply for one corner, as ngspice text."""
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"kit models not found under {COMBINED}")
    c = corner(name)
    proc = c["process"]
    res, cap = RESCAP[c["res"]], RESCAP[c["cap"]]
    cont = COMBINED / "continuous"
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{proc}.spice",
        f".include {cont}/parameters_res_{PARAM_RES[c['res']]}.spice",
        f".include {cont}/parameters_cap_{PARAM_RES[c['cap']]}.spice",
    ]
    for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{proc}.spice",
        f".include {COMBINED}/corners/{proc}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        ".option seed=1",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def std_cell_text(names):
    """The kit's standard-cell subcircuits that are named, each once, taken from the kit's SPICE."""
    text = STD_CELLS.read_text()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.M | re.S | re.I):
        found[match.group(1)] = match.group(0)
    missing = sorted(set(names) - set(found))
    if missing:
        raise KeyError(f"no kit cell {', '.join(missing)} in {STD_CELLS}")
    return "\n".join(found[name] for name in sorted(set(names))) + "\n"


def std_cells_used(text):
    return set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text, re.I)) - set(
        re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", text, re.M | re.I))


def cells_netlist(names=None):
    """The leaf cells with the kit cells they use, for runs outside signoff."""
    names = LEAF_CELLS if names is None else names
    parts = []
    for cell in names:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"cell {cell} has no netlist at {path}")
        parts.append(path.read_text())
    text = "\n".join(parts)
    used = std_cells_used(text)
    return (std_cell_text(used) if used else "") + text + "\n"


def bench_cells(deck_text, netlist_path):
    """Kit cells that a bench deck itself places and the netlist does not define."""
    netlist = Path(netlist_path).read_text()
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    wanted = std_cells_used(deck_text) - defined
    return std_cell_text(wanted) if wanted else ""


def bench_inputs(corner_name, cells=None, workdir=None):
    """Header and netlist paths from signoff's environment, else written here for this process."""
    env_header = os.environ.get("SIGNOFF_HEADER")
    env_netlist = os.environ.get("SIGNOFF_NETLIST")
    if env_header and env_netlist:
        return Path(env_header), Path(env_netlist)
    if workdir is None:
        workdir = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "inputs" / f"{corner_name}-{os.getpid()}"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    head = workdir / "header.spice"
    head.write_text(header(corner_name))
    net = workdir / "cells.spice"
    net.write_text(cells_netlist(cells))
    return head, net


def link_bench_inputs(folder, corner_name, cells):
    """header.spice and cells.spice in a run folder, linked to signoff's or to ones written here;
    returns the netlist's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head, netlist = bench_inputs(corner_name, cells, workdir=folder)
    for name, target in (("header.spice", head), ("cells.spice", netlist)):
        link = folder / name
        if link.resolve() != Path(target).resolve():
            link.unlink(missing_ok=True)
            link.symlink_to(Path(target).resolve())
    return netlist


def verdict_lines(path, keep=("row ",)):
    """The lines of signoff sim's saved output that start with keep. At least one must be a row's
    verdict, or the output is not what the record says it is."""
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.startswith(keep)]
    if not any(line.startswith("row ") for line in lines):
        raise ValueError(f"{path}: no verdict on a row")
    return lines


def subckt_ports(netlist_text, name):
    """Port names of one subcircuit of a netlist, in order."""
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)\s*$((?:\n\+.*$)*)", netlist_text, re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    words = (found.group(1) + " " + found.group(2).replace("\n+", " ")).split()
    return [w.lower() for w in words if "=" not in w and w.lower() != "params:"]


def instance(netlist_text, name, label, nodes):
    """An instance line of subcircuit name, each port wired to nodes[port] (or to a node of the
    port's own name where nodes leaves it out). A port that the bench does not know fails, so a
    changed port list is never wired by position."""
    ports = subckt_ports(netlist_text, name)
    unknown = [p for p in ports if p not in nodes]
    if unknown:
        raise ValueError(f"{name} has ports {', '.join(unknown)} that the bench does not wire")
    return f"{label} " + " ".join(nodes[p] for p in ports) + f" {name}"


# oscillator ports as the benches' own decks wire them, the supply on vdd_osc
OSC_NODES = {"vdd": "vdd_osc", "vss": "0", "vctrl": "vctrl", "vmid": "vmid", "ibp_osc": "ibp_osc",
             **{f"band{bit}": f"band{bit}" for bit in range(5)}, "en": "en", "bias_fast": "bias_fast",
             "i": "i", "ib": "ib", "q": "q", "qb": "qb", "irep": "irep", "iband": "iband"}


def osc_lines(netlist_text, label):
    """The oscillator's instance for a bench deck, with the pump's input diode on iband where the
    oscillator has that port."""
    lines = [instance(netlist_text, "osc", label, OSC_NODES)]
    if "iband" in subckt_ports(netlist_text, "osc"):
        lines += ["* the pump's input diode on iband",
                  f"{label}_iband iband iband 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    return lines


def run_stamp():
    """The date and the commit a run was made on, for a record; cells or benches changed since that
    commit are named."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    commit = head.stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "seiq"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    stamp = f"{datetime.date.today().isoformat()}, commit {commit}"
    return stamp + (" with uncommitted changes to cells, benches or seiq" if changed else "")


def clamp_state(vdd, label):
    """The ring nodes in the standby clamp's state, as .ic values under the oscillator's instance."""
    state = {"ri": vdd, "rib": 0.0, "rq": vdd, "rqb": 0.0, "s2b": vdd, "s2a": 0.0, "s4b": vdd, "s4a": 0.0}
    return {f"{label}.{node}": value for node, value in state.items()}
