import re

import pytest

from seiq import kit, kitcells

EXTRACTED = """* SPICE3 file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 Y VPB 0
C1 A Y 0.0311f
C2 Y VNB 0.2f **FLOATING
.ends
"""
PORTS = ["a", "vgnd", "vnb", "vpb", "vpwr", "y"]


def test_cell_text_keeps_devices_and_capacitors():
    text = kitcells.cell_text(EXTRACTED, "sky130_fd_sc_hd__inv_1", PORTS)
    lines = text.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    assert [line.split()[0] for line in lines[1:-1]] == ["X0", "X1", "C1", "C2"]
    assert lines[-2] == "C2 Y VNB 0.2f"


def test_cell_text_refuses_other_port_order():
    with pytest.raises(ValueError, match="not the kit's"):
        kitcells.cell_text(EXTRACTED, "sky130_fd_sc_hd__inv_1", ["vgnd", "a", "vnb", "vpb", "vpwr", "y"])


def test_cell_text_refuses_other_cell():
    with pytest.raises(ValueError, match="no subcircuit"):
        kitcells.cell_text(EXTRACTED, "sky130_fd_sc_hd__buf_2", PORTS)


def test_with_parasitics_replaces_each_kit_cell(tmp_path):
    bare = kit.cells_netlist(["lockdet"])
    text = kitcells.with_parasitics(bare, tmp_path)
    names = re.findall(r"^\.subckt\s+(\S+)", bare, re.M)
    assert re.findall(r"^\.subckt\s+(\S+)", text, re.M) == names
    for name in names:
        if not name.startswith("sky130_fd_sc_hd__"):
            continue
        body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)
        bare_body = re.search(rf"^\.subckt {name} .*?^\.ends", bare, re.M | re.S).group(0)
        assert kit.subckt_ports(body, name) == kit.subckt_ports(bare_body, name)
        devices = len(re.findall(r"^X", body, re.M))
        assert devices == len(re.findall(r"^X", bare_body, re.M))
        assert re.search(r"^C\d+ \S+ \S+ [0-9.e-]+f$", body, re.M)
        assert " ad=" in body


def test_extract_names_a_missing_cell(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit"):
        kitcells.extract(["sky130_fd_sc_hd__nokit_1"], tmp_path)
