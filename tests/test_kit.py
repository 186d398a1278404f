import pytest

from seiq import kit

NETLIST = """* two cells
.subckt osc vdd vss vctrl en
+ i ib irep
m1 i vctrl vss vss n
.ends osc
.subckt trim vdd vss in out params: w=1
.ends trim
"""


def test_ports_with_a_continuation_line_and_parameters():
    assert kit.subckt_ports(NETLIST, "osc") == ["vdd", "vss", "vctrl", "en", "i", "ib", "irep"]
    assert kit.subckt_ports(NETLIST, "trim") == ["vdd", "vss", "in", "out"]


def test_instance_wires_by_name_in_the_cell_order():
    nodes = {"vdd": "vdd_osc", "vss": "0", "vctrl": "vc", "en": "en", "i": "i", "ib": "ib", "irep": "irep",
             "iband": "iband"}
    assert kit.instance(NETLIST, "osc", "xosc", nodes) == "xosc vdd_osc 0 vc en i ib irep osc"


def test_instance_fails_on_a_port_it_does_not_know_and_on_a_missing_cell():
    with pytest.raises(ValueError, match="irep"):
        kit.instance(NETLIST, "osc", "xosc", {"vdd": "vdd", "vss": "0", "vctrl": "v", "en": "en", "i": "i",
                                              "ib": "ib"})
    with pytest.raises(ValueError, match="no subcircuit"):
        kit.subckt_ports(NETLIST, "nokit_cell")


def test_osc_lines_load_iband_only_where_the_port_exists():
    plain = NETLIST.replace("+ i ib irep", "+ vmid ibp_osc band0 band1 band2 band3 band4 bias_fast i ib q qb irep")
    lines = kit.osc_lines(plain, "xosc")
    assert len(lines) == 1 and lines[0].startswith("xosc vdd_osc 0 vctrl en vmid")
    third = plain.replace("q qb irep", "q qb irep iband")
    lines = kit.osc_lines(third, "xosc")
    assert lines[0].endswith("irep iband osc") and lines[-1].startswith("xosc_iband iband iband 0 0")
