"""The drawn oscillator's script and the first-stage bench's own logic (no simulation)."""
import subprocess
import sys

import gdstk
import numpy as np
import pytest

from benches import osc, osc_first_stage
from seiq import kit

STAGE_PORTS = {"vdd", "vss", "vbp", "vbn", "en", "enb", "inp", "inn", "outp", "outn"}


def drawn(tmp_path_factory, cell):
    out = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
    subprocess.run([sys.executable, str(kit.ROOT / "layout" / "osc.py"), "--cell", cell, "--out", str(out)],
                   check=True, capture_output=True)
    return gdstk.read_gds(str(out))


@pytest.fixture(scope="module")
def stage_gds(tmp_path_factory):
    return drawn(tmp_path_factory, "osc_stage")


def test_stage_labels_every_port_on_metal(stage_gds):
    top = stage_gds.top_level()
    assert [cell.name for cell in top] == ["osc_stage"]
    labels = {label.text for label in top[0].labels if label.layer in (67, 68, 69, 70, 71) and label.texttype == 5}
    assert labels == STAGE_PORTS


def test_stage_on_the_grid(stage_gds):
    points = np.concatenate([polygon.points for polygon in stage_gds.top_level()[0].polygons])
    assert np.allclose(points / 0.005, np.round(points / 0.005), atol=1e-6)


@pytest.fixture(scope="module")
def osc_gds(tmp_path_factory):
    return drawn(tmp_path_factory, "osc")


def test_osc_labels_exactly_its_ports_in_the_top_cell(osc_gds):
    top = osc_gds.top_level()[0]
    assert top.name == "osc"
    ports = kit.subckt_ports((kit.ROOT / "cells" / "osc.spice").read_text(), "osc")
    assert {label.text for label in top.labels} == set(ports)
    for cell in osc_gds.cells:
        if cell.name != "osc":
            assert not cell.labels, cell.name


@pytest.fixture(scope="module")
def ring_gds(tmp_path_factory):
    return drawn(tmp_path_factory, "osc_ring")


def test_ring_labels_its_ports_only_in_the_top_cell(ring_gds):
    top = ring_gds.top_level()[0]
    assert top.name == "osc_ring"
    labels = {label.text for label in top.labels}
    assert labels == {"vdd", "vss", "vbp", "vbn", "holdb", "hold", "ri", "rib", "rq", "rqb", "s2a", "s2b", "s4a", "s4b"}
    stage = [cell for cell in ring_gds.cells if cell.name == "osc_stage"][0]
    assert not stage.labels


NETLIST = """* cells
.subckt osc_dummy vdd vss in
XD vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends osc_dummy
.subckt osc_stage vdd vss vbp vbn en enb inp inn outp outn
XSP vp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5
.ends osc_stage
.subckt osc vdd vss
XST1 vdd vss vbp vbn holdb hold s4b s4a ri rib osc_stage
XST2 vdd vss vbp vbn holdb hold rib ri s2b s2a osc_stage
XST3 vdd vss vbp vbn holdb hold s2a s2b rq rqb osc_stage
XST4 vdd vss vbp vbn holdb hold rqb rq s4b s4a osc_stage
Cwsum sum vss 10f
.ends osc
"""
DRAWN = """* osc_stage, extracted by Magic
.subckt osc_stage vdd vss vbp vbn en enb inp inn outp outn
X0 vdd vbp vp vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5
Cw1 outp vss 1e-15
.ends
"""


def test_stage_swapped_replaces_the_one_subcircuit():
    swapped = osc_first_stage.stage_swapped(NETLIST, DRAWN)
    assert "XSP vp" not in swapped and "Cw1 outp vss 1e-15" in swapped
    assert ".subckt osc_dummy" in swapped and "XST1 vdd vss" in swapped


RING = """* osc_ring, extracted by Magic
.subckt osc_ring vdd vss vbp vbn holdb hold ri rib rq rqb s2a s2b s4a s4b
X0 vdd vbp x1_vp vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5
.ends
"""


def test_ring_swapped_places_the_drawn_ring_for_the_stages():
    swapped = osc_first_stage.ring_swapped(NETLIST, RING)
    assert "XST" not in swapped and "Cwsum sum vss 10f" in swapped
    assert "XRING vdd vss vbp vbn holdb hold ri rib rq rqb s2a s2b s4a s4b osc_ring" in swapped
    assert swapped.count(".subckt osc_ring") == 1


def test_ring_swapped_refuses_a_partial_ring():
    with pytest.raises(osc.MeasureFailure):
        osc_first_stage.ring_swapped(NETLIST.replace("XST4", "* XST4"), RING)
    with pytest.raises(osc.MeasureFailure):
        osc_first_stage.ring_swapped(NETLIST, "* nothing\n")


def test_stage_swapped_refuses_a_missing_stage():
    with pytest.raises(osc.MeasureFailure):
        osc_first_stage.stage_swapped(NETLIST.replace("osc_stage", "osc_cell"), DRAWN)
    with pytest.raises(osc.MeasureFailure):
        osc_first_stage.stage_swapped(NETLIST, "* nothing\n")


def test_first_stage_frequency_and_drift():
    time = np.linspace(0, 160e-9, 160001)
    wave = 0.9 * (1 + np.sin(2 * np.pi * 600e6 * time))
    freq, drift = osc_first_stage.frequency(time, wave, 1.8)
    assert freq == pytest.approx(600.0, rel=1e-4) and drift < 1e-3
    chirp = 0.9 * (1 + np.sin(2 * np.pi * (600e6 * time + 2e15 * time ** 2)))
    with pytest.raises(osc.MeasureFailure):
        osc_first_stage.frequency(time, chirp, 1.8)
