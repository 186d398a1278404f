"""The kit's standard cells with their layout parasitics: each cell's own layout extracted in Magic
(capacitance only, with junction areas and perimeters), put in place of the kit's bare netlists."""
import re
import subprocess
from pathlib import Path

from seiq import kit

LAYOUTS = kit.KIT / "libs.ref" / "sky130_fd_sc_hd" / "mag"
MAGICRC = kit.KIT / "libs.tech" / "magic" / "sky130A.magicrc"
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends.*?$", re.M | re.S | re.I)


def extract(names, folder):
    """Subcircuit texts of the named kit cells, extracted from their layouts in one Magic run in folder.

    Each keeps the kit netlist's port order, which is checked, not assumed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = sorted(set(names))
    for name in names:
        if not (LAYOUTS / f"{name}.mag").exists():
            raise FileNotFoundError(f"no layout of kit cell {name} under {LAYOUTS}")
    script = [f"load {LAYOUTS / name}.mag\nselect top cell\nextract path .\nextract all\n"
              f"ext2spice cthresh 0\next2spice subcircuit top on\next2spice -o {name}.spice" for name in names]
    (folder / "extract.tcl").write_text("\n".join(script) + "\nquit -noprompt\n")
    for name in names:
        (folder / f"{name}.spice").unlink(missing_ok=True)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    bare = kit.std_cell_text(names)
    texts = []
    for name in names:
        path = folder / f"{name}.spice"
        if done.returncode != 0 or not path.exists():
            raise RuntimeError(f"Magic did not extract {name} (see {folder / 'magic.log'})")
        texts.append(cell_text(path.read_text(), name, kit.subckt_ports(bare, name)))
    return "\n".join(texts) + "\n"


def cell_text(extracted, name, ports):
    """One extracted subcircuit, its port order checked against the kit's and its zero capacitors dropped."""
    found = SUBCKT.search(extracted)
    if not found or found.group(1) != name:
        raise ValueError(f"the extraction of {name} holds no subcircuit of that name")
    lines = found.group(0).splitlines()
    if [p.lower() for p in lines[0].split()[2:]] != ports:
        raise ValueError(f"{name}: extracted ports {lines[0].split()[2:]} are not the kit's {ports}")
    kept = []
    for line in lines:
        line = line.split("**")[0].rstrip()
        words = line.split()
        if words and words[0][0] in "Cc" and float(words[3].rstrip("fF") or 0) == 0:
            continue
        kept.append(line)
    return "\n".join(kept)


def with_parasitics(netlist_text, folder):
    """The netlist with every kit cell it defines replaced by that cell's extraction."""
    kits = [m.group(1) for m in SUBCKT.finditer(netlist_text) if m.group(1).lower().startswith("sky130_fd_sc_hd__")]
    if not kits:
        return netlist_text
    extracted = {m.group(1): m.group(0) for m in SUBCKT.finditer(extract(kits, folder))}
    return SUBCKT.sub(lambda m: extracted.get(m.group(1), m.group(0)), netlist_text)
