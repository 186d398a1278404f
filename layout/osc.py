"""osc layout on SKY130, written to build/gds (never committed)."""
import argparse
import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

# GDS layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# cuts: size, space, and the enclosure each layer needs around them (the larger one on the ends
# of a strip)
LICON_SIZE, LICON_SPACE = 0.17, 0.17
MCON_SIZE, MCON_SPACE = 0.17, 0.19
VIA1_SIZE, VIA1_SPACE = 0.15, 0.17
VIA2_SIZE, VIA2_SPACE = 0.20, 0.20
VIA3_SIZE, VIA3_SPACE = 0.20, 0.20

SD = 0.31            # source/drain column: licon 0.17 and 0.07 to each gate
M1_COLUMN = 0.26     # met1 over a column: via1 0.15 with 0.055 each side
M2_BUS = 0.30
GATE_EXT = 0.13      # poly past the diffusion
WELL_ENC = 0.18      # nwell around p diffusion
IMPLANT_ENC = 0.125


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name, labels=True):
        self.cell = gdstk.Cell(name)
        self.labels = labels

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """As many cuts as fit in the box, centred in it."""
        nx = max(int((x1 - x0 + space + 1e-9) // (size + space)), 1)
        ny = max(int((y1 - y0 + space + 1e-9) // (size + space)), 1)
        # snap the first cut and step on the grid from it, so rounding never narrows a space
        left = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y0, y1, width=M1_COLUMN):
        """via1 cuts on a met1 strip and a met2 bus that cross over the box, with their enclosures."""
        self.cuts(VIA1, VIA1_SIZE, VIA1_SPACE, x - width / 2 + 0.055, y0 + 0.085, x + width / 2 - 0.055, y1 - 0.085)

    def label(self, layer, text, x, y, x0=None, y0=None, x1=None, y1=None):
        if not self.labels:
            return
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
        if x0 is not None:
            self.rect(PIN[layer], x0, y0, x1, y1)


class Row:
    """A row of gate fingers on one diffusion: columns 0..n, gate k between columns k and k+1.

    Every column gets licons over the diffusion's height, an li strip, mcons and a met1 strip;
    the met1 strip of column k runs from m1_low[k] to m1_high[k] (default: the diffusion)."""

    def __init__(self, drawing, x0, y0, fingers, width, length, kind):
        self.d, self.x0, self.y0 = drawing, x0, y0
        self.n, self.w, self.l, self.kind = fingers, width, length, kind
        self.pitch = SD + length

    @property
    def x1(self):
        return self.x0 + self.n * self.pitch + SD

    @property
    def y1(self):
        return self.y0 + self.w

    def column(self, k):
        """Centre of source/drain column k."""
        return self.x0 + k * self.pitch + SD / 2

    def gate(self, k):
        left = self.x0 + k * self.pitch + SD
        return left, left + self.l

    def draw(self, gate_low=None, gate_high=None):
        d = self.d
        d.rect(DIFF, self.x0, self.y0, self.x1, self.y1)
        implant = NSDM if self.kind == "n" else PSDM
        d.rect(implant, self.x0 - IMPLANT_ENC, self.y0 - IMPLANT_ENC, self.x1 + IMPLANT_ENC, self.y1 + IMPLANT_ENC)
        low = self.y0 - GATE_EXT if gate_low is None else gate_low
        high = self.y1 + GATE_EXT if gate_high is None else gate_high
        for k in range(self.n):
            g0, g1 = self.gate(k)
            d.rect(POLY, g0, low, g1, high)
        for k in range(self.n + 1):
            self.draw_column(k)

    def draw_column(self, k, m1_low=None, m1_high=None):
        d, x = self.d, self.column(k)
        d.cuts(LICON, LICON_SIZE, LICON_SPACE, x - 0.085, self.y0 + 0.06, x + 0.085, self.y1 - 0.06)
        count = int((self.w - 0.12 + LICON_SPACE) // (LICON_SIZE + LICON_SPACE))
        span = count * LICON_SIZE + (count - 1) * LICON_SPACE
        mid = (self.y0 + self.y1) / 2
        d.rect(LI, x - 0.085, mid - span / 2 - 0.08, x + 0.085, mid + span / 2 + 0.08)
        d.cuts(MCON, MCON_SIZE, MCON_SPACE, x - 0.085, self.y0 + 0.06, x + 0.085, self.y1 - 0.06)
        d.rect(MET1, x - M1_COLUMN / 2, self.y0 if m1_low is None else m1_low,
               x + M1_COLUMN / 2, self.y1 if m1_high is None else m1_high)


def gate_bar(d, x0, x1, y, contacts=True):
    """A poly bar joining fingers from x0 to x1 at y (its lower edge), with licons, npc and li."""
    height = LICON_SIZE + 2 * 0.08
    d.rect(POLY, x0, y, x1, y + height)
    if contacts:
        d.cuts(LICON, LICON_SIZE, LICON_SPACE, x0 + 0.05, y + 0.08, x1 - 0.05, y + height - 0.08)
        d.rect(NPC, x0 - 0.1 + 0.05, y - 0.02, x1 + 0.1 - 0.05, y + height + 0.02)
        d.rect(LI, x0 + 0.05 - 0.08, y + 0.08, x1 - 0.05 + 0.08, y + 0.08 + LICON_SIZE)
    return y + height


def gate_pad(d, g0, g1, y, above=True, shift=0.0):
    """A poly pad on one finger's end, moved sideways by shift, with its licon, npc, li, mcon and
    a met1 pad; returns the met1 box."""
    centre = (g0 + g1) / 2 + shift
    y0 = y if above else y - 0.33
    d.rect(POLY, min(g0, centre - 0.165), y0, max(g1, centre + 0.165), y0 + 0.33)
    d.rect(LICON, centre - 0.085, y0 + 0.08, centre + 0.085, y0 + 0.25)
    d.rect(NPC, centre - 0.265, y0 - 0.02, centre + 0.265, y0 + 0.35)
    d.rect(LI, centre - 0.085, y0, centre + 0.085, y0 + 0.33)
    d.rect(MCON, centre - 0.085, y0 + 0.08, centre + 0.085, y0 + 0.25)
    box = (centre - 0.15, y0 + 0.015, centre + 0.15, y0 + 0.315)
    d.rect(MET1, *box)
    return box


def tap_row(d, x0, x1, y0, kind):
    """A substrate (p) or well (n) tap strip 0.4 high with its rail of met1 0.6 high."""
    d.rect(TAP, x0 + 0.3, y0 + 0.1, x1 - 0.3, y0 + 0.5)
    d.rect(PSDM if kind == "p" else NSDM, x0, y0 - 0.025, x1, y0 + 0.625)
    d.cuts(LICON, LICON_SIZE, LICON_SPACE, x0 + 0.42, y0 + 0.215, x1 - 0.42, y0 + 0.385)
    d.rect(LI, x0 + 0.3, y0 + 0.1, x1 - 0.3, y0 + 0.5)
    d.cuts(MCON, MCON_SIZE, MCON_SPACE, x0 + 0.42, y0 + 0.215, x1 - 0.42, y0 + 0.385)
    d.rect(MET1, x0, y0, x1, y0 + 0.6)


def bus(d, x0, x1, y0, columns, height=M2_BUS):
    """A met2 bus over a row with via1 on the met1 strips of the columns given (their centres);
    it runs 0.1 past the outer columns, for via1's end enclosure."""
    d.rect(MET2, min(x0, min(columns) - 0.175), y0, max(x1, max(columns) + 0.175), y0 + height)
    for x in columns:
        d.via1(x, y0, y0 + height)


def stack(d, x, y, low=MET1, high=MET3):
    """Pads and cuts from low up to high, centred on (x, y): each pad is long in x, where the cuts
    take their larger end enclosure, and as short in y as its cuts allow; a pad between the ends
    keeps its layer's least area."""
    order = [MET1, MET2, MET3, MET4]
    # cut, size, enclosure below and above, end enclosure
    cuts = {MET1: (VIA1, 0.15, 0.055, 0.055, 0.085), MET2: (VIA2, 0.2, 0.04, 0.065, 0.085),
            MET3: (VIA3, 0.2, 0.06, 0.065, 0.09)}
    least = {MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}
    for layer in order[order.index(low):order.index(high) + 1]:
        held = []
        if layer != low:
            _, size, _, enclosure, end = cuts[order[order.index(layer) - 1]]
            held.append((size, enclosure, end))
        if layer != high:
            cut, size, enclosure, _, end = cuts[layer]
            held.append((size, enclosure, end))
            d.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        half_x = max(size / 2 + end for size, _, end in held)
        half_y = max(size / 2 + enclosure for size, enclosure, _ in held)
        if layer not in (low, high):
            half_y = max(half_y, least[layer] / (4 * half_x) + 0.005)
        d.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def side_tap(d, x0, y0, y1, kind):
    """A tap column 0.4 wide from y0 to y1 with li and met1 over it."""
    d.rect(TAP, x0, y0, x0 + 0.4, y1)
    # the implant runs out to the stage's edge, where it meets the next stage's
    edge = 0 if x0 < STAGE_W / 2 else STAGE_W
    d.rect(PSDM if kind == "p" else NSDM, min(edge, x0 - 0.125), y0 - 0.125, max(edge, x0 + 0.525), y1 + 0.125)
    d.cuts(LICON, LICON_SIZE, LICON_SPACE, x0 + 0.115, y0 + 0.12, x0 + 0.285, y1 - 0.12)
    d.rect(LI, x0, y0, x0 + 0.4, y1)
    d.cuts(MCON, MCON_SIZE, MCON_SPACE, x0 + 0.115, y0 + 0.12, x0 + 0.285, y1 - 0.12)
    d.rect(MET1, x0, y0, x0 + 0.4, y1)


def edge_line(d, row, y0, y1):
    """A gate line's met1 carried on met2 from its ends to the stage's edges."""
    for x, edge in ((row.x0 + 0.2, 0), (row.x1 - 0.2, STAGE_W)):
        d.rect(VIA1, x - 0.075, (y0 + y1) / 2 - 0.075, x + 0.075, (y0 + y1) / 2 + 0.075)
        d.rect(MET2, min(edge, x - 0.2), (y0 + y1) / 2 - 0.15, max(edge, x + 0.2), (y0 + y1) / 2 + 0.15)


# stage floorplan (um): the four stages are placed side by side at this pitch
STAGE_W = 22.0


def stage(name="osc_stage", labels=True):
    """One ring stage: starve devices, inverters, latch, standby clamps and node capacitors.

    From the bottom: the substrate tap and vss rail, XSN (18 fingers of 14 at L 0.5), the n row of
    inverters and latch (20 fingers of 2.25), the gate bars, the p row (20 fingers of 4.5), XSP (20
    fingers of 18 at L 0.5), and the well tap and vdd rail. The n and p rows share their gate
    fingers; outp's drains sit on the left half and outn's on the right, mirrored about the
    centre, so both outputs see equal wire. The clamps stand at the stage's outer edges, outp's on
    the left, and the two node capacitors over XSN.
    """
    d = Drawing(name, labels)
    xc = STAGE_W / 2
    pins = {}
    tap_row(d, 0, STAGE_W, 0, "p")
    # XSN
    xsn = Row(d, xc - (18 * 0.81 + SD) / 2, 1.15, 18, 14.0, 0.5, "n")
    xsn.draw()
    for k in range(0, 19, 2):
        xsn.draw_column(k, m1_low=0.3)
    nrow_y0 = xsn.y1 + 0.85
    # vbn bar over XSN's fingers, at its top
    bar_top = gate_bar(d, xsn.gate(0)[0], xsn.gate(17)[1], xsn.y1 + 0.13)
    d.cuts(MCON, MCON_SIZE, MCON_SPACE, xsn.gate(0)[0] + 0.1, xsn.y1 + 0.21, xsn.gate(17)[1] - 0.1, xsn.y1 + 0.38)
    d.rect(MET1, xsn.x0, xsn.y1 + 0.16, xsn.x1, xsn.y1 + 0.43)
    d.label(MET1, "vbn", xsn.x0 + 0.2, xsn.y1 + 0.3)
    pins["vbn"] = (0.1, xsn.y1 + 0.295)
    edge_line(d, xsn, xsn.y1 + 0.16, xsn.y1 + 0.43)
    bus(d, xsn.x0, xsn.x1, xsn.y1 - 0.5, [xsn.column(k) for k in range(1, 19, 2)])
    # vss strap over XSN's bottom for the capacitors' plate
    bus(d, xsn.x0, xsn.x1, xsn.y0 + 0.2, [xsn.column(k) for k in range(0, 19, 2)])

    # n row
    nrow = Row(d, xc - (20 * 0.46 + SD) / 2, nrow_y0, 20, 2.25, 0.15, "n")
    prow_y0 = nrow.y1 + 1.72
    prow = Row(d, nrow.x0, prow_y0, 20, 4.5, 0.15, "p")
    nrow.draw(gate_high=prow.y0)
    prow.draw(gate_low=nrow.y1)
    vn_cols = [nrow.column(k) for k in range(0, 21, 2)]
    bus(d, nrow.x0, nrow.x1, nrow.y0 + 0.2, vn_cols)
    for x in [nrow.column(k) for k in (0, 4, 8, 12, 16, 20)]:
        d.rect(MET2, x - 0.15, xsn.y1 - 0.5, x + 0.15, nrow.y0 + 0.5)

    # standby clamps: outp's on the left, outn's on the right
    cna = Row(d, 1.3, nrow.y1 - 1.9, 1, 1.9, 0.15, "n")
    cnb = Row(d, STAGE_W - 1.3 - (0.15 + 2 * SD), nrow.y1 - 1.9, 1, 1.9, 0.15, "n")
    cpa = Row(d, 1.3, prow.y0, 1, 1.9, 0.15, "p")
    cpb = Row(d, STAGE_W - 1.3 - (0.15 + 2 * SD), prow.y0, 1, 1.9, 0.15, "p")
    for row in (cna, cnb, cpa, cpb):
        row.draw(gate_low=row.y0 - (0.3 if row.kind == "n" else 0.13),
                 gate_high=row.y1 + (0.3 if row.kind == "p" else 0.13))
    xsp_y0 = prow.y1 + 0.85
    xsp_y1 = xsp_y0 + 18.0
    ntap_y0 = xsp_y1 + 0.65
    # clamp sources to the rails, gates to pads
    cna.draw_column(0, m1_low=0.3)
    cnb.draw_column(1, m1_low=0.3)
    cpa.draw_column(0, m1_high=ntap_y0 + 0.3)
    cpb.draw_column(1, m1_high=ntap_y0 + 0.3)
    box = gate_pad(d, *cna.gate(0), cna.y0 - 0.3, above=False)
    d.rect(MET1, cna.column(0) - M1_COLUMN / 2, box[1], box[2], box[3])
    # the enable pads sit over the drain columns, clear of the source strips running to the rails
    box = gate_pad(d, *cnb.gate(0), cnb.y0 - 0.3, above=False, shift=-0.23)
    d.label(MET1, "enb", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, *box)
    # enb on met3 across the stage, clear of the vn straps; en on met2, clear of the p row's buses
    stack(d, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    d.rect(MET3, 0, (box[1] + box[3]) / 2 - 0.185, STAGE_W, (box[1] + box[3]) / 2 + 0.185)
    pins["enb"] = (0.1, (box[1] + box[3]) / 2)
    box = gate_pad(d, *cpa.gate(0), cpa.y1 + 0.3, shift=0.23)
    d.label(MET1, "en", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, *box)
    stack(d, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, high=MET2)
    d.rect(MET2, 0, (box[1] + box[3]) / 2 - 0.16, STAGE_W, (box[1] + box[3]) / 2 + 0.16)
    pins["en"] = (0.1, (box[1] + box[3]) / 2)
    box = gate_pad(d, *cpb.gate(0), cpb.y1 + 0.3)
    d.rect(MET1, box[0], box[1], cpb.column(1) + M1_COLUMN / 2, box[3])

    # output buses and straps: n row at its top, p row at its bottom
    outp_n = [nrow.column(k) for k in range(1, 10, 2)]
    outn_n = [nrow.column(k) for k in range(11, 20, 2)]
    bus(d, cna.column(1) - 0.2, nrow.column(9) + 0.3, nrow.y1 - 0.5, outp_n + [cna.column(1)])
    bus(d, nrow.column(11) - 0.3, cnb.column(0) + 0.2, nrow.y1 - 0.5, outn_n + [cnb.column(0)])
    bus(d, cpa.column(1) - 0.2, prow.column(9) + 0.3, prow.y0 + 0.2, outp_n + [cpa.column(1)])
    bus(d, prow.column(11) - 0.3, cpb.column(0) + 0.2, prow.y0 + 0.2, outn_n + [cpb.column(0)])
    strap_p, strap_n = nrow.column(5), nrow.column(15)
    for x, net in ((strap_p, "outp"), (strap_n, "outn")):
        d.rect(MET2, x - 0.15, nrow.y1 - 0.5, x + 0.15, prow.y0 + 0.5)
        d.label(MET2, net, x, nrow.y1 + 1.0)

    # gate bars between the rows: inp (fingers 0-7), outn (8-9), outp (10-11), inn (12-19)
    bar_y = nrow.y1 + 0.25
    groups = {"inp": (0, 7), "latch_n": (8, 9), "latch_p": (10, 11), "inn": (12, 19)}
    for first, last in groups.values():
        gate_bar(d, nrow.gate(first)[0], nrow.gate(last)[1], bar_y)
    d.rect(NPC, nrow.gate(0)[0] - 0.05, bar_y - 0.02, nrow.gate(19)[1] + 0.05, bar_y + 0.35)
    level_a = (bar_y + 0.05, bar_y + 0.28)
    level_c = (nrow.y1 + 0.74, nrow.y1 + 1.01)
    level_d = (nrow.y1 + 1.15, nrow.y1 + 1.42)
    # inputs rise to met3 one column in from the output straps, which take met3 from their
    # capacitor islands, so a mirrored neighbour's routes come out nearly equal
    for net, (first, last), column in (("inp", groups["inp"], 3), ("inn", groups["inn"], 17)):
        g0, g1 = nrow.gate(first)[0], nrow.gate(last)[1]
        d.cuts(MCON, MCON_SIZE, MCON_SPACE, g0 + 0.1, bar_y + 0.08, g1 - 0.1, bar_y + 0.25)
        d.rect(MET1, g0 - 0.03, level_a[0] - 0.05, g1 + 0.03, level_a[1] + 0.05)
        stack(d, nrow.column(column), sum(level_a) / 2)
        pins[net] = (nrow.column(column), sum(level_a) / 2)
        d.rect(MET3, nrow.column(column) - 0.185, sum(level_a) / 2 - 0.165, nrow.column(column) + 0.185,
               sum(level_a) / 2 + 0.6)
        d.label(MET1, net, nrow.column(column), sum(level_a) / 2)
    # latch: the fingers on outp's side take outn, so each group's li climbs to its own level
    for (first, last), level, strap in ((groups["latch_n"], level_c, strap_n), (groups["latch_p"], level_d, strap_p)):
        g0, g1 = nrow.gate(first)[0], nrow.gate(last)[1]
        d.rect(LI, g0 - 0.03, bar_y + 0.08, g1 + 0.03, level[1] - 0.03)
        d.cuts(MCON, MCON_SIZE, MCON_SPACE, g0, level[0] + 0.05, g1, level[1] - 0.05)
        d.rect(MET1, min(g0 - 0.03, strap - 0.17), level[0], max(g1 + 0.03, strap + 0.17), level[1])
        d.via1(strap, level[0] - 0.03, level[1] + 0.03)

    # p row's vp bus and XSP
    vp_cols = [prow.column(k) for k in range(0, 21, 2)]
    bus(d, prow.x0, prow.x1, prow.y1 - 0.5, vp_cols)
    xsp = Row(d, xc - (20 * 0.81 + SD) / 2, xsp_y0, 20, 18.0, 0.5, "p")
    xsp.draw(gate_low=xsp.y0 - 0.49)
    for k in range(0, 21, 2):
        xsp.draw_column(k, m1_high=ntap_y0 + 0.3)
    gate_bar(d, xsp.gate(0)[0], xsp.gate(19)[1], xsp.y0 - 0.49)
    d.cuts(MCON, MCON_SIZE, MCON_SPACE, xsp.gate(0)[0] + 0.1, xsp.y0 - 0.41, xsp.gate(19)[1] - 0.1, xsp.y0 - 0.24)
    d.rect(MET1, xsp.x0, xsp.y0 - 0.46, xsp.x1, xsp.y0 - 0.19)
    d.label(MET1, "vbp", xsp.x0 + 0.2, xsp.y0 - 0.325)
    pins["vbp"] = (0.1, xsp.y0 - 0.325)
    edge_line(d, xsp, xsp.y0 - 0.46, xsp.y0 - 0.19)
    bus(d, xsp.x0, xsp.x1, xsp.y0 + 0.2, [xsp.column(k) for k in range(1, 21, 2)])
    for x in [prow.column(k) for k in (0, 4, 8, 12, 16, 20)]:
        d.rect(MET2, x - 0.15, prow.y1 - 0.5, x + 0.15, xsp.y0 + 0.5)
    tap_row(d, 0, STAGE_W, ntap_y0, "n")
    # side taps, so that every diffusion lies within 15 um of a tap of its well (LU.2, LU.3)
    for x0 in (0.25, STAGE_W - 0.65):
        side_tap(d, x0, 0.5, nrow.y1, "p")
        side_tap(d, x0, prow.y0, ntap_y0 + 0.1, "n")
    d.rect(NWELL, 0, prow.y0 - WELL_ENC, STAGE_W, ntap_y0 + 0.6 + WELL_ENC)
    d.label(MET1, "vdd", 0.3, ntap_y0 + 0.3)
    d.label(MET1, "vss", 0.3, 0.3)

    # node capacitors over XSN: top plates (capm) to outp and outn, one met3 bottom plate on vss
    side = 4.3
    yc = (xsn.y0 + xsn.y1) / 2 + 1.0
    plate = (xc - 0.42 - side - 0.14, xsn.y0 + 0.15, xc + 0.42 + side + 0.14, yc + side / 2 + 0.14)
    d.rect(MET3, *plate)
    for x0 in (plate[0] + 0.5, plate[2] - 0.5):
        d.cuts(VIA2, VIA2_SIZE, VIA2_SPACE, x0 - 0.3, xsn.y0 + 0.25, x0 + 0.3, xsn.y0 + 0.45)
    for sign, strap in ((-1, strap_p), (1, strap_n)):
        inner = xc + sign * 0.42
        outer = inner + sign * side
        x0, x1 = sorted((inner, outer))
        d.rect(CAPM, x0, yc - side / 2, x1, yc + side / 2)
        d.cuts(VIA3, VIA3_SIZE, VIA3_SPACE, x0 + 0.14, yc - side / 2 + 0.14, x1 - 0.14, yc + side / 2 - 0.14)
        d.rect(MET4, x0 + 0.05, yc - side / 2 + 0.05, x1 - 0.05, yc + side / 2 - 0.05)
        # from the top plate up to the output bus: met4, then a via3 and via2 stack on a met3 island
        ys = nrow.y1 - 0.35
        pins["outp" if sign < 0 else "outn"] = (strap, ys)
        d.rect(MET4, strap - 0.3, yc, strap + 0.3, ys + 0.3)
        d.rect(MET3, strap - 0.3, ys - 0.3, strap + 0.3, ys + 0.3)
        d.rect(VIA2, strap - 0.1, ys - 0.1, strap + 0.1, ys + 0.1)
        d.rect(VIA3, strap - 0.1, ys - 0.1, strap + 0.1, ys + 0.1)
    pins["height"] = ntap_y0 + 0.6
    return d.cell, pins


# ring order along x: I's and Q's stage pairs sit side by side, each second stage mirrored, so
# every route but the ring's one twist (s4) runs parallel and I, Ib, Q and Qb come out of equal wire
RING = [("XST1", False, {"inp": "s4b", "inn": "s4a", "outp": "ri", "outn": "rib"}),
        ("XST2", True, {"inp": "rib", "inn": "ri", "outp": "s2b", "outn": "s2a"}),
        ("XST4", True, {"inp": "rqb", "inn": "rq", "outp": "s4b", "outn": "s4a"}),
        ("XST3", False, {"inp": "s2a", "inn": "s2b", "outp": "rq", "outn": "rqb"})]
TRACK_BASE = 27.0
# Each pair's shorter route takes a track higher by half the difference, so both members carry the
# same length of wire: I and Q (21.08 and 22.92 um across), s2 (43.08, 44.92) and s4 (38.48, 49.52).
TRACKS = {"rib": 0.0, "ri": 0.92, "rq": 0.0, "rqb": 0.92, "s2b": 2.0, "s2a": 2.92, "s4b": 4.0, "s4a": 9.52}


def ring(name="osc_ring", labels=True):
    """The four stages in a row with their routes: met3 drops at each pin, met4 tracks across."""
    d = Drawing(name, labels)
    cell, pins = stage(labels=False)
    ends = {}
    for position, (instance, mirrored, nets) in enumerate(RING):
        offset = position * STAGE_W
        if mirrored:
            d.cell.add(gdstk.Reference(cell, (offset + STAGE_W, 0), rotation=3.141592653589793, x_reflection=True))
        else:
            d.cell.add(gdstk.Reference(cell, (offset, 0)))
        for pin, net in nets.items():
            x, y = pins[pin]
            x = offset + (STAGE_W - x if mirrored else x)
            ends.setdefault(net, []).append((x, y))
    for net, points in ends.items():
        track = TRACK_BASE + TRACKS[net]
        for x, y in points:
            d.rect(MET3, x - 0.2, y, x + 0.2, track + 0.2)
            stack(d, x, track, low=MET3, high=MET4)
        xs = [x for x, _ in points]
        d.rect(MET4, min(xs) - 0.185, track - 0.2, max(xs) + 0.185, track + 0.2)
        d.label(MET4, net, sum(xs) / 2, track)
    width = len(RING) * STAGE_W
    for net, y in (("vss", 0.3), ("vdd", pins["height"] - 0.3)):
        d.label(MET1, net, width / 2, y)
    for net, pin, layer in (("vbp", "vbp", MET2), ("vbn", "vbn", MET2), ("holdb", "en", MET2), ("hold", "enb", MET3)):
        d.label(layer, net, *pins[pin])
    return d.cell, pins


POLYRES = (66, 13)
RPM = (86, 20)

# precision resistor
RES_WIDTH = {"0p35": 0.35, "1p41": 1.41}
# Magic reads the poly in rpm outside 66/13, plus 0.08 of the marker, as the contact head and
# wants it 2.16 long (licon.1c + li.5), so the poly runs 2.08 past each end of the marker; the
# marker's length is the l that Magic extracts.
HEAD = 2.08
SLOT_WIDTH, SLOT_LENGTH, SLOT_SPACE = 0.19, 2.0, 0.52
RPM_ENC, RPM_MIN = 0.2, 1.27
PSDM_ENC = 0.11
NPC_ENC = 0.095
BAR_SPACE = 0.21
# poly resistor to diffusion 0.48 (poly.9); 0.75 also keeps the tap's psdm 0.38 clear of the bars'
TAP_SPACE = 0.75

# MIM capacitor
CAPM_ENC = 0.14
CAPM_SPACE = 0.84
# unrelated met3 1.34 from capm in Magic (capm.11), 1.2 from the plate in KLayout (capm.2b_a)
CAPM_CLEAR = 1.4


def implants(d, x0, y0, x1, y1):
    """rpm, psdm and npc around resistor poly whose bounding box is given."""
    grow_x = max(RPM_ENC, (RPM_MIN - (x1 - x0)) / 2)
    grow_y = max(RPM_ENC, (RPM_MIN - (y1 - y0)) / 2)
    d.rect(RPM, x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)
    d.rect(PSDM, x0 - PSDM_ENC, y0 - PSDM_ENC, x1 + PSDM_ENC, y1 + PSDM_ENC)
    d.rect(NPC, x0 - NPC_ENC, y0 - NPC_ENC, x1 + NPC_ENC, y1 + NPC_ENC)


def head_contact(d, box):
    """mcons and a met1 pad on a head's li; returns the met1 box."""
    x0, y0, x1, y1 = box
    d.cuts(MCON, MCON_SIZE, MCON_SPACE, x0 + 0.09, y0 + 0.06, x1 - 0.09, y1 - 0.06)
    d.rect(MET1, *box)
    return box


def res_bar(d, x0, y0, length, kind, metal=True, own_implants=True):
    """One vertical res_high_po bar, its poly's lower left corner at (x0, y0), the marker (l)
    length long. Returns the bottom and top terminals: met1 boxes, or li boxes without metal."""
    width = RES_WIDTH[kind]
    body0 = y0 + HEAD
    body1 = body0 + length
    top = body1 + HEAD
    d.rect(POLY, x0, y0, x0 + width, top)
    d.rect(POLYRES, x0, body0, x0 + width, body1)

    # heads: licon slots from the marker's edge outward, li over the slot with 0.08 around
    slots = max(int((width - 0.16 + SLOT_SPACE) // (SLOT_WIDTH + SLOT_SPACE)), 1)
    left = x0 + width / 2 - (slots * SLOT_WIDTH + (slots - 1) * SLOT_SPACE) / 2
    for i in range(slots):
        xs = left + i * (SLOT_WIDTH + SLOT_SPACE)
        d.rect(LICON, xs, body0 - SLOT_LENGTH, xs + SLOT_WIDTH, body0)
        d.rect(LICON, xs, body1, xs + SLOT_WIDTH, body1 + SLOT_LENGTH)
    bottom_box = (x0, y0, x0 + width, body0 + 0.08)
    top_box = (x0, body1 - 0.08, x0 + width, top)
    d.rect(LI, *bottom_box)
    d.rect(LI, *top_box)

    if own_implants:
        implants(d, x0, y0, x0 + width, top)
    if metal:
        return head_contact(d, bottom_box), head_contact(d, top_box)
    return bottom_box, top_box


def res_chain(d, x0, y0, total_length, kind, bar_length):
    """Bars of equal length side by side from x0, in series through li at alternating ends, so
    that their marker lengths sum to total_length. Returns the met1 boxes of the first bar's
    bottom and the last bar's free end, and the chain's bounding box."""
    count = math.ceil(total_length / bar_length - 1e-9)
    length = snap(total_length / count)
    width = RES_WIDTH[kind]
    pitch = width + BAR_SPACE
    heads = [res_bar(d, x0 + k * pitch, y0, length, kind, metal=False, own_implants=False)
             for k in range(count)]
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        d.rect(LI, a[0], a[1], b[2], b[3])
    x1 = x0 + count * pitch - BAR_SPACE
    y1 = y0 + length + 2 * HEAD
    # one implant block for the chain: each bar's own npc would leave 0.02 gaps (npc.2 0.27)
    implants(d, x0, y0, x1, y1)
    first = head_contact(d, heads[0][0])
    last = head_contact(d, heads[-1][0 if count % 2 == 0 else 1])
    return first, last, (x0, y0, x1, y1)


def mim(d, x0, y0, side, plate=True):
    """A cap_mim_m3_1 of side x side with capm's lower left corner at (x0, y0): via3 over capm
    with 0.14 to its edge and met4 over the vias. Returns the met4 and met3 boxes."""
    d.rect(CAPM, x0, y0, x0 + side, y0 + side)
    d.cuts(VIA3, VIA3_SIZE, VIA3_SPACE, x0 + 0.14, y0 + 0.14, x0 + side - 0.14, y0 + side - 0.14)
    top = (x0 + 0.05, y0 + 0.05, x0 + side - 0.05, y0 + side - 0.05)
    d.rect(MET4, *top)
    bottom = (x0 - CAPM_ENC, y0 - CAPM_ENC, x0 + side + CAPM_ENC, y0 + side + CAPM_ENC)
    if plate:
        d.rect(MET3, *bottom)
    return top, bottom


def bias_filter(name="bias_filter", labels=True):
    """XRBF0..9 (5000 um of 0p35 in series) folded under XCBF0..2 (three 50 um MIMs stacked).

    The p tap on vss runs up the left side, outside capm so that via2 can take it to the met3
    plate; both resistor ends leave at the bottom on met2, and vbias climbs to met4 below the
    plate."""
    d = Drawing(name, labels)
    side = 50.0
    column = 3 * side + 2 * CAPM_SPACE
    tap_x0 = 0.0
    cap_x0 = tap_x0 + 0.6
    res_x0 = tap_x0 + 0.4 + TAP_SPACE
    y0 = 0.0

    # capacitors: one met3 plate for all three, reaching over the tap
    for k in range(3):
        mim(d, cap_x0, y0 + k * (side + CAPM_SPACE), side, plate=False)
    d.rect(MET3, tap_x0 - 0.1, y0 - CAPM_ENC, cap_x0 + side + CAPM_ENC, y0 + column + CAPM_ENC)
    d.rect(MET4, cap_x0 + 0.05, y0 + 0.05, cap_x0 + side - 0.05, y0 + column - 0.05)

    # resistor
    first, last, box = res_chain(d, res_x0, y0, 5000.0, "0p35", column - 2 * HEAD)

    # vss: tap, met2 over it and via2 up to the plate
    side_tap(d, tap_x0, y0, box[3], "p")
    tap_mid = tap_x0 + 0.2
    d.rect(MET2, tap_mid - 0.15, y0, tap_mid + 0.15, box[3])
    d.cuts(VIA1, VIA1_SIZE, VIA1_SPACE, tap_mid - 0.075, y0 + 0.1, tap_mid + 0.075, box[3] - 0.1)
    d.cuts(VIA2, VIA2_SIZE, VIA2_SPACE, tap_mid - 0.1, y0 + 0.1, tap_mid + 0.1, box[3] - 0.1)
    d.label(MET1, "vss", tap_mid, y0 + 1.0)
    pins = {"vss": (tap_mid, y0 + 1.0, MET1)}

    # resistor ends down to below the plate
    exit_y = y0 - CAPM_ENC - CAPM_CLEAR - 0.3
    for pad, net in ((first, "ibp_osc"), (last, "vbias")):
        x = (pad[0] + pad[2]) / 2
        d.rect(VIA1, x - 0.075, pad[1] + 0.3, x + 0.075, pad[1] + 0.45)
        d.rect(MET2, x - 0.15, exit_y - 0.3, x + 0.15, pad[1] + 0.55)
        if net == "vbias":
            d.rect(VIA2, x - 0.1, exit_y - 0.1, x + 0.1, exit_y + 0.1)
            d.rect(MET3, x - 0.3, exit_y - 0.3, x + 0.3, exit_y + 0.3)
            d.rect(VIA3, x - 0.1, exit_y - 0.1, x + 0.1, exit_y + 0.1)
            d.rect(MET4, x - 0.3, exit_y - 0.3, x + 0.3, y0 + 0.5)
        d.label(MET2, net, x, exit_y - 0.15)
        pins[net] = (x, exit_y - 0.15, MET2)
    return d.cell, pins


ISLAND_SPACE = 0.3
GATE_PITCH = 0.6
TRACK_PITCH = 0.5
TRACK = 0.3
SPINE = 0.4
SPINE_PITCH = 0.8
STRIP_SPACE = 0.6
BAR_LIMIT = 40.0


class Spines:
    """One vertical met3 line per net; every track of the net reaches over to it and drops a via."""

    def __init__(self, d, width):
        self.d, self.width = d, width
        self.x, self.span = {}, {}

    def place(self, net, x):
        self.x[net] = x

    def free(self, nets):
        slots = [0.6 + k * SPINE_PITCH for k in range(int((self.width - 1.2) / SPINE_PITCH) + 1)]
        for net in nets:
            if net in self.x:
                continue
            x = next(s for s in slots if all(abs(s - t) >= SPINE_PITCH - 1e-6 for t in self.x.values()))
            self.x[net] = x

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, top, ports):
        for net, (low, high) in self.span.items():
            x = self.x[net]
            if net in ports:
                high = top
            self.d.rect(MET3, x - SPINE / 2, low - 0.25, x + SPINE / 2, high if net in ports else high + 0.25)

    def finish(self, top, ports):
        """The spines up to top, the ports' ends labelled there; returns the pins."""
        self.draw(top, ports)
        pins = {}
        for net in ports:
            x = self.x[net]
            self.d.label(MET3, net, x, top - 0.3, x - SPINE / 2, top - 0.6, x + SPINE / 2, top)
            pins[net] = (snap(x), snap(top - 0.3), MET3)
        return pins


class Strip:
    """Diffusion segments side by side on one base line. Source and drain columns rise on met1 to
    a met2 track per net above the diffusion; gates fall in poly to a met1 track per net below it,
    over the strip's tap row.

    segments: (columns, gates, width[, length]); a column's net is None where two series gates
    share it."""

    def __init__(self, d, spines, y0, segments, length, kind, width):
        self.d, self.spines = d, spines
        self.y0, self.l, self.kind = y0, length, kind
        self.segments, self.block_width = segments, width
        used = sum(len(s[1]) * (SD + (s[3] if len(s) > 3 else length)) + SD + ISLAND_SPACE for s in segments)
        self.x0 = snap((width - used + ISLAND_SPACE) / 2)
        gate_nets, column_nets = [], []
        for columns, gates, *_ in segments:
            gate_nets += [g for g in dict.fromkeys(gates) if g not in gate_nets]
            column_nets += [c for c in dict.fromkeys(columns) if c is not None and c not in column_nets]
        self.gate_nets, self.column_nets = gate_nets, column_nets
        self.gate_y = {net: y0 + 1.3 + 0.165 + k * GATE_PITCH for k, net in enumerate(reversed(gate_nets))}
        self.diff_y = y0 + 1.3 + len(gate_nets) * GATE_PITCH + 0.5
        tallest = max(segment[2] for segment in segments)
        self.track_y = {net: self.diff_y + tallest + 0.4 + k * TRACK_PITCH for k, net in enumerate(column_nets)}
        self.top = self.diff_y + tallest + 0.4 + len(column_nets) * TRACK_PITCH

    def draw(self):
        d, spines = self.d, self.spines
        tap_row(d, 0, self.block_width, self.y0, "p" if self.kind == "n" else "n")
        rail = "vss" if self.kind == "n" else "vdd"
        stack(d, spines.x[rail], self.y0 + 0.3)
        spines.reach(rail, self.y0 + 0.3)
        columns_at, gates_at = {}, {}
        x = self.x0
        for segment in self.segments:
            columns, gates, w = segment[:3]
            length = segment[3] if len(segment) > 3 else self.l
            pitch = SD + length
            x1 = x + len(gates) * pitch + SD
            d.rect(DIFF, x, self.diff_y, x1, self.diff_y + w)
            for k, net in enumerate(columns):
                if net is not None:
                    self.column(x + k * pitch + SD / 2, w, net)
                    columns_at.setdefault(net, []).append(x + k * pitch + SD / 2)
            k = 0
            while k < len(gates):
                last = k
                while last + 1 < len(gates) and gates[last + 1] == gates[k]:
                    last += 1
                g0 = x + k * pitch + SD
                g1 = x + last * pitch + SD + length
                for j in range(k, last + 1):
                    left = x + j * pitch + SD
                    d.rect(POLY, left, self.gate_y[gates[k]] - 0.165, left + length, self.diff_y + w + 0.13)
                self.pad(g0, g1, gates[k])
                gates_at.setdefault(gates[k], []).append((g0, g1))
                k = last + 1
            x = x1 + ISLAND_SPACE
        self.x1 = x - ISLAND_SPACE
        tallest = max(segment[2] for segment in self.segments)
        # one implant over the strip: the islands are closer than the implant's own spacing
        d.rect(NSDM if self.kind == "n" else PSDM, self.x0 - IMPLANT_ENC, self.diff_y - IMPLANT_ENC,
               self.x1 + IMPLANT_ENC, self.diff_y + tallest + IMPLANT_ENC)
        if self.kind == "p":
            d.rect(NWELL, -0.0, self.y0 - WELL_ENC, self.block_width, self.diff_y + max(segment[2] for segment in self.segments) + WELL_ENC)

        # npc over every gate pad
        low = min(self.gate_y.values()) - 0.165
        high = max(self.gate_y.values()) + 0.165
        d.rect(NPC, self.x0 - 0.1, low - 0.1, self.x1 + 0.1, high + 0.1)

        # gate tracks on met1, source and drain tracks on met2
        for net, spans in gates_at.items():
            y = self.gate_y[net]
            xs = [s for span in spans for s in span] + [spines.x[net]]
            d.rect(MET1, min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
            stack(d, spines.x[net], y)
            spines.reach(net, y)
        for net, xs in columns_at.items():
            y = self.track_y[net] + TRACK / 2
            xs = xs + [spines.x[net]]
            d.rect(MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
            x = spines.x[net]
            d.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            spines.reach(net, y)

    def column(self, x, w, net):
        d = self.d
        y0, y1 = self.diff_y, self.diff_y + w
        d.cuts(LICON, LICON_SIZE, LICON_SPACE, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
        # li over the licons' and the mcons' spans, whichever is taller
        reach = 0.0
        for size, space in ((LICON_SIZE, LICON_SPACE), (MCON_SIZE, MCON_SPACE)):
            count = max(int((w - 0.12 + space + 1e-9) // (size + space)), 1)
            reach = max(reach, (count * size + (count - 1) * space) / 2 + (0.08 if size == LICON_SIZE else 0.0))
        middle = snap((y0 + y1) / 2)
        d.rect(LI, x - 0.085, middle - reach, x + 0.085, middle + reach)
        d.cuts(MCON, MCON_SIZE, MCON_SPACE, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
        track = self.track_y[net] + TRACK / 2
        d.rect(MET1, x - M1_COLUMN / 2, y0, x + M1_COLUMN / 2, track + 0.16)
        d.via1(x, track - TRACK / 2, track + TRACK / 2)

    def pad(self, g0, g1, net):
        """Poly, licon, li and mcon joining the gates from g0 to g1 at their track."""
        d, y = self.d, self.gate_y[net]
        centre = (g0 + g1) / 2
        x0, x1 = min(g0, centre - 0.165), max(g1, centre + 0.165)
        d.rect(POLY, x0, y - 0.165, x1, y + 0.165)
        d.cuts(LICON, LICON_SIZE, LICON_SPACE, x0 + 0.08, y - 0.085, x1 - 0.08, y + 0.085)
        d.rect(LI, x0, y - 0.085, x1, y + 0.085)
        d.cuts(MCON, MCON_SIZE, MCON_SPACE, x0, y - 0.085, x1, y + 0.085)


def strips(d, spines, y, plan, width):
    """Strips of (segments, gate length, kind) stacked from y up; returns the top of the last."""
    for segments, length, kind in plan:
        strip = Strip(d, spines, y, segments, length, kind, width)
        strip.draw()
        y = strip.top + STRIP_SPACE
    return y - STRIP_SPACE


# degeneration resistors: source net, total length
DAC_RESISTORS = [("as0", 452.9), ("as1", 225.8), ("as2", 112.3), ("as3", 55.55), ("os1", 24.12),
             ("es0", 167.6), ("es1", 83.21), ("es2", 41.0), ("os2", 19.89), ("cs0", 83.21),
             ("cs1", 41.0), ("cs2", 19.89), ("b0s", 6.17)]


def dac_resistors(d, spines, x0, y0):
    """Every chain has an even count of bars, so both its ends sit at the bottom: the source end
    climbs to its spine, the other drops to a vss track under the block."""
    vss_y = y0
    bar_y0 = y0 + 0.9
    pitch = RES_WIDTH["1p41"] + BAR_SPACE
    x, ends, top = x0, [], bar_y0
    for net, total in DAC_RESISTORS:
        count = max(2, 2 * math.ceil(total / BAR_LIMIT / 2 - 1e-9))
        length = snap(total / count)
        heads = [res_bar(d, x + k * pitch, bar_y0, length, "1p41", metal=False, own_implants=False)
                 for k in range(count)]
        for k in range(count - 1):
            a, b = heads[k][1 - k % 2], heads[k + 1][1 - k % 2]
            d.rect(LI, a[0], a[1], b[2], b[3])
        source = head_contact(d, heads[0][0])
        ground = head_contact(d, heads[-1][0])
        sx = (source[0] + source[2]) / 2
        sy = (source[1] + source[3]) / 2
        stack(d, sx, sy)
        spines.place(net, sx)
        spines.reach(net, sy)
        ends.append((ground[0] + ground[2]) / 2)
        x += count * pitch
        top = max(top, bar_y0 + length + 2 * HEAD)
    x1 = x - BAR_SPACE
    implants(d, x0, bar_y0, x1, top)
    for gx in ends:
        d.rect(MET1, gx - 0.2, vss_y, gx + 0.2, bar_y0 + 0.5)
        d.via1(gx, vss_y, vss_y + TRACK, width=0.4)
    spines.free(["vss"])
    vx = spines.x["vss"]
    d.rect(MET2, min(ends + [vx]) - 0.3, vss_y, max(ends + [vx]) + 0.3, vss_y + TRACK)
    d.rect(VIA2, vx - 0.1, vss_y + TRACK / 2 - 0.1, vx + 0.1, vss_y + TRACK / 2 + 0.1)
    spines.reach("vss", vss_y + TRACK / 2)
    return x1, top, (x0, vss_y, x1)


def units(count, source, drain, w):
    return [([source, drain], ["vbias"], w)] * count


def dummy(w):
    return [(["vss", "vss"], ["vss"], w)]


def copies(cols, gates, m):
    """m copies side by side, each second one mirrored, so neighbours share their end column."""
    columns, all_gates = [], []
    for k in range(m):
        c, g = (cols[::-1], gates[::-1]) if k % 2 else (cols, gates)
        columns += c if k == 0 else c[1:]
        all_gates += g
    return [(columns, all_gates, 0.84)]


def and2(a, b, ab, bb, d, m):
    return copies(["sum", None, d, "dump", d], [b, a, ab, bb], m)


def and3(a, b, c, ab, bb, cb, d, m):
    return copies(["sum", None, None, d, "dump", d, "dump"], [c, b, a, ab, bb, cb], m)


def bit(b, bb, d, m):
    return copies(["sum", d, "dump"], [b, bb], m)


def inverter(k, fingers, w, rail):
    columns = [f"bandb{k}" if j % 2 == 0 else rail for j in range(fingers + 1)]
    return [(columns, [f"band{k}"] * fingers, w)]


DAC_PORTS = ["vdd", "vss", "vbias", "sum", "dump", "band0", "band1", "band2", "band3", "band4",
             "bandb3", "bandb4", "enb"]


def dac(name="osc_dac", labels=True):
    d = Drawing(name, labels)
    width = 86.0
    spines = Spines(d, width)

    # resistors at the bottom
    _, res_top, _ = dac_resistors(d, spines, 1.0, 0.1)

    # unit sources: each unit a separate island, source left, drain right, dummies at the ends
    u_a = (dummy(0.87) + units(1, "as0", "a0", 0.87) + units(2, "as1", "a1", 0.87)
           + units(4, "as2", "a2", 0.87) + units(8, "as3", "a3", 0.87) + dummy(0.87))
    u_b1 = dummy(1.3) + units(27, "b0s", "sum", 1.3) + dummy(1.3)
    u_b2 = dummy(1.3) + units(15, "b0s", "sum", 1.3) + units(12, "os1", "o1", 1.3) + dummy(1.3)
    u_c = (units(2, "es0", "e0", 1.17) + units(4, "es1", "e1", 1.17)
           + units(8, "es2", "e2", 1.17) + units(16, "os2", "o2", 1.17)
           + units(4, "cs0", "c0", 1.17) + units(8, "cs1", "c1", 1.17)
           + units(16, "cs2", "c2", 1.17))
    u_c1 = dummy(1.17) + u_c[:20] + dummy(1.17)
    u_c2 = dummy(1.17) + u_c[20:39] + dummy(1.17)
    u_c3 = dummy(1.17) + u_c[39:] + dummy(1.17)

    # band switches
    s_1 = (and2("band0", "bandb4", "bandb0", "band4", "a0", 1) + and2("band1", "bandb4", "bandb1", "band4", "a1", 2)
           + and2("band2", "bandb4", "bandb2", "band4", "a2", 3) + and2("band3", "bandb4", "bandb3", "band4", "a3", 6)
           + bit("band4", "bandb4", "o1", 12)
           + and3("band0", "band4", "bandb3", "bandb0", "bandb4", "band3", "e0", 2)
           + and3("band1", "band4", "bandb3", "bandb1", "bandb4", "band3", "e1", 4)
           + and3("band2", "band4", "bandb3", "bandb2", "bandb4", "band3", "e2", 7))
    s_2 = (and2("band3", "band4", "bandb3", "bandb4", "o2", 14)
           + and3("band2", "band4", "band3", "bandb2", "bandb4", "bandb3", "c2", 14))
    s_3 = (and3("band0", "band4", "band3", "bandb0", "bandb4", "bandb3", "c0", 4)
           + and3("band1", "band4", "band3", "bandb1", "bandb4", "bandb3", "c1", 7)
           + [(["dump", "sum", "dump", "sum", "dump"], ["enb"] * 4, 1.625)]  # XSB
           + inverter(0, 1, 0.42, "vss") + inverter(1, 1, 0.42, "vss") + inverter(2, 1, 0.42, "vss")
           + inverter(3, 4, 0.42, "vss") + inverter(4, 4, 0.42, "vss"))
    # band inverters' pfets and the dump diode
    p_1 = (inverter(0, 1, 0.84, "vdd") + inverter(1, 1, 0.84, "vdd") + inverter(2, 1, 0.84, "vdd")
           + inverter(3, 4, 0.84, "vdd") + inverter(4, 4, 0.84, "vdd")
           + [(["vdd" if k % 2 == 0 else "dump" for k in range(17)], ["dump"] * 16, 4.5, 0.5)])

    # strips from the bottom, each centred
    plan = [(u_a, 2.0, "n"), (u_b1, 2.0, "n"), (u_b2, 2.0, "n"), (u_c1, 2.0, "n"), (u_c2, 2.0, "n"),
            (u_c3, 2.0, "n"), (s_1, 0.15, "n"), (s_2, 0.15, "n"), (s_3, 0.15, "n"), (p_1, 0.15, "p")]
    nets = {"vss": None, "vdd": None}
    for segments, _, _ in plan:
        for columns, gates, *_ in segments:
            nets.update((n, None) for n in columns + gates if n is not None)
    spines.free(list(nets))

    top = strips(d, spines, res_top + STRIP_SPACE + 0.4, plan, width) + STRIP_SPACE + 0.5
    return d.cell, spines.finish(top, DAC_PORTS)


BIAS_WIDTH = 62.5
HOLD_CAP = 13.5

BIAS_PORTS = ["vdd", "vss", "en", "enb", "hold", "holdb", "bias_fast", "ibp_osc", "vbias", "sum", "vbp",
         "vbn", "irep", "iband"]

# resistors: first end, last end (None for vss), kind, total length, bars
BIAS_RESISTORS = [("enb", "hd", "0p35", 60.0, 6), ("kick", "kick_foot", "1p41", 10.32, 2),
             ("refs", None, "1p41", 42.2, 4)]

# Mirror of the sum current in 2 um fingers, the widths' common divisor, all in one row with a
# drain column per pair of fingers: XDP 18 columns (a), XCN 9 (b), XRP 5 (c), XIB 4 (d). XIB's
# ninth finger takes the row's right end, whose drain column it has alone, so only the left end
# gets a shorted dummy. The order puts every copy's centroid within 0.1 finger pitch of the row's
# centre.
MIRROR_ORDER = "abaacbadacababdbdacaabaacdaaabbaaacb"
MIRROR_NETS = {"a": "vbp", "b": "vbn", "c": "irep", "d": "iband"}


def bias_resistors(d, spines, x0, y0):
    """Chains of an even count of bars, so both ends sit at the bottom: a signal end climbs to its
    spine, a vss end drops to the vss track under the block."""
    bar_y0 = y0 + 0.9
    x, grounds, top = x0, [], bar_y0
    for first, last, kind, total, count in BIAS_RESISTORS:
        pitch = RES_WIDTH[kind] + BAR_SPACE
        length = snap(total / count)
        heads = [res_bar(d, x + k * pitch, bar_y0, length, kind, metal=False, own_implants=False)
                 for k in range(count)]
        for k in range(count - 1):
            a, b = heads[k][1 - k % 2], heads[k + 1][1 - k % 2]
            d.rect(LI, a[0], a[1], b[2], b[3])
        for net, head in ((first, heads[0][0]), (last, heads[-1][0])):
            box = head_contact(d, head)
            centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            if net is None:
                grounds.append(centre[0])
                continue
            stack(d, *centre)
            spines.place(net, centre[0])
            spines.reach(net, centre[1])
        x += count * pitch
        top = max(top, bar_y0 + length + 2 * HEAD)
    x1 = x - BAR_SPACE
    implants(d, x0, bar_y0, x1, top)
    for gx in grounds:
        d.rect(MET1, gx - 0.2, y0, gx + 0.2, bar_y0 + 0.5)
        d.via1(gx, y0, y0 + TRACK, width=0.4)
    return x1, top, grounds


def hold_capacitor(d, spines, x0, y0, vss_y):
    """XCH with its met3 plate on vss, joined to the vss track beside the capm, and its met4 top
    plate carried left to the hd spine."""
    top, plate = mim(d, x0, y0, HOLD_CAP, plate=False)
    # via2 must stay 0.1 off the capm (capm.8), so the plate reaches left past it and down over
    # the vss track
    ledge = x0 - CAPM_ENC - 1.0
    d.rect(MET3, ledge, vss_y - 0.05, plate[2], plate[3])
    d.cuts(VIA2, 0.2, 0.2, ledge + 0.1, vss_y + 0.05, ledge + 0.9, vss_y + TRACK - 0.05)
    hx = spines.x["hd"]
    y = y0 + HOLD_CAP / 2
    d.rect(MET4, hx - 0.2, y - 0.2, top[0] + 0.5, y + 0.2)
    d.rect(VIA3, hx - 0.1, y - 0.1, hx + 0.1, y + 0.1)
    spines.reach("hd", y)
    return plate, ledge


def mirror():
    columns, gates = ["vdd", "vdd"], ["vdd"]
    for key in MIRROR_ORDER:
        columns += [MIRROR_NETS[key], "vdd"]
        gates += ["vbp", "vbp"]
    columns.append("iband")
    gates.append("vbp")
    return [(columns, gates, 2.0, 0.5)]


def bias(name="osc_bias", labels=True):
    d = Drawing(name, labels)
    spines = Spines(d, BIAS_WIDTH)

    # resistors and hold capacitor along the bottom
    vss_y = 0.1
    res_x1, res_top, grounds = bias_resistors(d, spines, 1.0, vss_y)
    spines.free(["vss"])
    cap_x0 = BIAS_WIDTH - 1.0 - CAPM_ENC - HOLD_CAP
    cap_y0 = vss_y + 0.9
    plate, ledge = hold_capacitor(d, spines, cap_x0, cap_y0, vss_y)
    vx = spines.x["vss"]
    d.rect(MET2, min(grounds + [vx]) - 0.3, vss_y, ledge + 1.0, vss_y + TRACK)
    d.rect(VIA2, vx - 0.1, vss_y + TRACK / 2 - 0.1, vx + 0.1, vss_y + TRACK / 2 + 0.1)
    spines.reach("vss", vss_y + TRACK / 2)

    # n devices: reference, vbn diode and clamp, kick switches, enable switch, bypass nfet, inverters
    n_strip = [
        (["refs", "ibp_osc"] * 4, ["ibp_osc"] * 7, 1.3, 2.0),
        (["vss", "vbn"] * 6 + ["vss"], ["vbn"] * 12, 2.1, 0.5),
        (["vss", "vbn", "vss"], ["enb"] * 2, 1.9),
        (["kick", "sum"] * 4 + ["kick"], ["hold"] * 8, 2.25),
        (["vss", "kick_foot"] * 4 + ["vss"], ["en"] * 8, 2.25),
        (["vbp", "sum"] * 2 + ["vbp"], ["en"] * 4, 1.625),
        (["ibp_osc", "vbias"], ["bias_fast"], 2.0),
        (["enb", "vss"], ["en"], 0.42),
        (["holdb", "vss"], ["hd"], 0.42),
        (["hold", "vss"], ["holdb"], 0.42),
        (["bias_fastb", "vss"], ["bias_fast"], 0.42),
    ]
    # p devices: inverters, bypass pfet, vbp clamp
    p_strip = [
        (["enb", "vdd"], ["en"], 0.84),
        (["holdb", "vdd"], ["hd"], 0.84),
        (["hold", "vdd"], ["holdb"], 0.84),
        (["bias_fastb", "vdd"], ["bias_fast"], 0.84),
        (["vbias", "ibp_osc", "vbias"], ["bias_fastb"] * 2, 2.0),
        (["vdd", "vbp", "vdd"], ["en"] * 2, 1.9),
    ]
    plan = [(n_strip, 0.15, "n"), (p_strip, 0.15, "p"), (mirror(), 0.5, "p")]
    nets = {}
    for segments, _, _ in plan:
        for columns, gates, *_ in segments:
            nets.update((n, None) for n in columns + gates)
    spines.free(list(nets))

    # strips
    y = max(res_top, plate[3] + CAPM_CLEAR) + STRIP_SPACE + 0.4
    top = strips(d, spines, y, plan, BIAS_WIDTH) + STRIP_SPACE + 0.5
    return d.cell, spines.finish(top, BIAS_PORTS)


RING_W = 88.0
# I's group over the first two stages, Q's over the last two; Q's is I's mirrored about the centre
GROUP_CENTRES = (22.0, 66.0)
# from the ring's top (its vdd rail)
GAP = 1.0

# rows (um from the cell's bottom)
N_Y0 = 1.15
PAD_A = N_Y0 + 1.5 + 0.3          # input gate pads, 0.3 over the restorer's n diffusion
PAD_B = PAD_A + 0.45              # load pads and the output run, clear of the input stacks' met2
P_Y0 = PAD_B + 0.33 + 0.37
P_TOP = P_Y0 + 2.6
NTAP_Y0 = P_TOP + 0.65
HEIGHT = NTAP_Y0 + 0.6

# offsets from a group's centre of the left diffusion edge of each device, in a half drawn outward
RESTORER_X = 0.6
LOAD_X = 2.4
DUMMY_X = 4.5
# i's stub poly runs this far into the n and p rows, where the copy's gate would be: with it, i's
# extracted wire comes within 0.1% of ib's (without it, 3.7% under)
STUB_N, STUB_P = 0.23, 0.32


class Half(Drawing):
    """Draws into the parent's cell at x = origin + side * x, so a half drawn once comes out
    mirrored on the other side of its group."""

    def __init__(self, parent, origin, side, omit=()):
        self.cell, self.labels = parent.cell, False
        self.origin, self.side, self.omit = origin, side, omit

    def x(self, value):
        return self.origin + self.side * snap(value)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in self.omit:
            super().rect(layer, self.x(x0), y0, self.x(x1), y1)


def inverter_rows(d, x0, n_width, p_width):
    """A single-finger nfet and pfet on one gate line from below the n diffusion to above the p."""
    n = Row(d, x0, N_Y0, 1, n_width, 0.15, "n")
    p = Row(d, x0, P_Y0, 1, p_width, 0.15, "p")
    n.draw(gate_high=P_Y0)
    p.draw(gate_low=n.y1)
    return n, p


def tied_device(d, x0, n_width, p_width, pad_y):
    """A gate load whose nfet sits on vss and pfet on vdd, both columns to the rails; returns the
    gate pad's x."""
    n, p = inverter_rows(d, x0, n_width, p_width)
    for k in (0, 1):
        n.draw_column(k, m1_low=0.3)
        p.draw_column(k, m1_high=NTAP_Y0 + 0.3)
    box = gate_pad(d, *n.gate(0), pad_y)
    return (box[0] + box[2]) / 2


def half(d, with_load):
    """One phase: its restorer, the divider input copy on its output (or, on i, the same wire
    without the device) and one ring-node dummy. Returns the local x of the restorer's input,
    the dummy's input and the output."""
    restorer_n, restorer_p = inverter_rows(d, RESTORER_X, 1.5, 2.4)
    restorer_n.draw_column(0, m1_low=0.3)
    restorer_n.draw_column(1, m1_high=P_Y0)
    restorer_p.draw_column(0, m1_high=NTAP_Y0 + 0.3)
    box = gate_pad(d, *restorer_n.gate(0), PAD_A, shift=-0.23)
    restorer_in = (box[0] + box[2]) / 2
    stack(d, restorer_in, PAD_A + 0.165)
    d.rect(MET3, restorer_in - 0.2, 0, restorer_in + 0.2, PAD_A + 0.165)

    # divider input copy
    # i's divider inverter sits outside the cell, so i keeps the copy's poly, columns and pad
    # without diffusion, implants or licons: all four phases carry the same wire.
    load = d if with_load else Half(d, d.origin, d.side, omit=(DIFF, NSDM, PSDM, LICON, POLY))
    load_n, load_p = inverter_rows(load, LOAD_X, 0.65, 1.56)
    for k in (0, 1):
        load_n.draw_column(k, m1_low=0.3)
        load_p.draw_column(k, m1_high=NTAP_Y0 + 0.3)
    if not with_load:
        g0, g1 = load_n.gate(0)
        d.rect(POLY, g0, load_n.y1 - STUB_N, g1, P_Y0 + STUB_P)
    box = gate_pad(d, *load_n.gate(0), PAD_B)
    output = (box[0] + box[2]) / 2
    stack(d, output, PAD_B + 0.165)
    stack(d, restorer_n.column(1), PAD_B + 0.165, high=MET2)
    d.rect(MET2, restorer_n.column(1) - 0.16, PAD_B + 0.015, output + 0.185, PAD_B + 0.315)
    d.rect(MET3, output - 0.2, PAD_B + 0.165, output + 0.2, HEIGHT)

    dummy_in = tied_device(d, DUMMY_X, 1.3, 2.6, PAD_A)
    stack(d, dummy_in, PAD_A + 0.165)
    d.rect(MET3, dummy_in - 0.2, 0, dummy_in + 0.2, PAD_A + 0.165)
    return restorer_in, dummy_in, output


# each half: group, side, phase, the ring node it restores, its dummy's node, and whether it
# carries the divider input copy
# q's half mirrors ib's and qb's mirrors i's, and each dummy sits where the ring's pins of its node
# mirror (s4b's and s2b's, s4a's and s2a's), so every drop lands inside its track.
HALVES = [(0, 1, "i", "rib", "s4a", False), (0, -1, "ib", "ri", "s4b", True),
          (1, 1, "q", "rqb", "s2b", True), (1, -1, "qb", "rq", "s2a", True)]


def phases(name="osc_phases", labels=True):
    """Four restorers and the ring's four dummy loads in two mirrored groups over the ring."""
    d = Drawing(name, labels)
    pins = {}
    tap_row(d, 0, RING_W, 0, "p")
    tap_row(d, 0, RING_W, NTAP_Y0, "n")
    d.rect(NWELL, 0, P_Y0 - WELL_ENC, RING_W, HEIGHT + WELL_ENC)
    for group, side, phase, node, dummy_node, with_load in HALVES:
        h = Half(d, GROUP_CENTRES[group], side)
        restorer_in, dummy_in, output = half(h, with_load)
        for net, x, y0, y1 in ((node, restorer_in, 0, 0.4), (dummy_node, dummy_in, 0, 0.4),
                               (phase, output, HEIGHT - 0.4, HEIGHT)):
            x = h.x(x)
            d.label(MET3, net, x, (y0 + y1) / 2, x - 0.2, y0, x + 0.2, y1)
            pins[net] = (x, (y0 + y1) / 2, MET3)
    d.label(MET1, "vss", RING_W / 2, 0.3, 0, 0, RING_W, 0.6)
    d.label(MET1, "vdd", RING_W / 2, NTAP_Y0 + 0.3, 0, NTAP_Y0, RING_W, HEIGHT)
    pins["vss"] = (RING_W / 2, 0.3, MET1)
    pins["vdd"] = (RING_W / 2, NTAP_Y0 + 0.3, MET1)
    return d.cell, pins


FINE_WIDTH = 86.0
FINE_PORTS = ["vdd", "vss", "vctrl", "vmid", "en", "sum", "vbias", "ibp_osc", "band0", "band1", "band2",
         "band3", "band4", "bandb3", "bandb4"]


def alternate(a, b, fingers):
    return [a if k % 2 == 0 else b for k in range(fingers + 1)]


def mirrored(segment):
    columns, gates, *rest = segment
    return (columns[::-1], gates[::-1], *rest)


# sinks and their standby switches; the follow sink is split around the centre sink, so both
# share one centroid
TF_HALF = (alternate("tf", "tfd", 8), ["ibp_osc"] * 8, 1.3, 2.0)
SINKS = [
    (alternate("follow", "tfd", 4), ["en"] * 4, 2.675, 0.15),
    TF_HALF,
    (alternate("tc", "tcd", 14), ["vbias"] * 14, 1.3, 2.0),
    mirrored(TF_HALF),
    (alternate("centre", "tcd", 2), ["en"] * 2, 3.1, 0.15),
]


# branch switches, each chain from its resistor to centre
def chain(ends, gates, fingers, w):
    """A series chain of switches, fingers times, each copy mirrored on its neighbour; a single
    chain leaves its inner nodes uncontacted."""
    if fingers == 1:
        return (ends[:1] + [None] * (len(gates) - 1) + ends[-1:], gates, w, 0.15)
    columns, all_gates = list(ends), list(gates)
    for k in range(1, fingers):
        forward = ends if k % 2 == 0 else ends[::-1]
        columns += forward[1:]
        all_gates += gates if k % 2 == 0 else gates[::-1]
    return (columns, all_gates, w, 0.15)


SWITCHES = [
    chain(["r0", "centre"], ["en"], 3, 2.515),
    chain(["ra2", "ra2_1", "centre"], ["band2", "bandb4"], 1, 1.39),
    chain(["ra3", "ra3_1", "centre"], ["band3", "bandb4"], 1, 2.77),
    chain(["ro1", "centre"], ["band4"], 1, 2.86),
    chain(["re0", "re0_1", "re0_2", "centre"], ["band0", "band4", "bandb3"], 1, 1.4),
    chain(["re1", "re1_1", "re1_2", "centre"], ["band1", "band4", "bandb3"], 1, 2.81),
    chain(["re2", "re2_1", "re2_2", "centre"], ["band2", "band4", "bandb3"], 2, 2.81),
    chain(["ro2", "ro2_1", "centre"], ["band3", "band4"], 3, 2.495),
    chain(["rc0", "rc0_1", "rc0_2", "centre"], ["band0", "band4", "band3"], 1, 2.81),
    chain(["rc1", "rc1_1", "rc1_2", "centre"], ["band1", "band4", "band3"], 2, 2.81),
    chain(["rc2", "rc2_1", "rc2_2", "centre"], ["band2", "band4", "band3"], 4, 2.81),
]

# follow amplifier's nfets
FOLLOW_N = [
    (alternate("af_nts", "af_ntail", 2), ["ibp_osc"] * 2, 1.3, 2.0),
    (["af_ntail", "af_foot"], ["en"], 2.0, 0.15),
    (["af_drain_n", "af_foot", "gate_follow"], ["follow", "vctrl"], 0.84, 4.0),
    (["af_bus", "af_pbias_d"], ["ibp_osc"], 1.3, 2.0),
    (["af_pbias_d", "af_pbias"], ["en"], 0.84, 0.15),
    (["af_drain_p", "vss", "gate_follow", "vss", "af_drain_p"], ["af_drain_p"] * 4, 2.0, 1.0),
]

# centre amplifier's nfets, mirrored about its pair (ABBA)
CENTRE_TAIL = [
    (alternate("ac_tail_a", "ac_switch_a", 2), ["en"] * 2, 2.0, 0.15),
    (alternate("ac_switch_a", "ac_source_a", 6), ["ibp_osc"] * 6, 1.3, 2.0),
]
PAIR_A = (alternate("ac_source_a", "ac_drain", 2), ["centre"] * 2, 2.0, 0.5)
PAIR_B = (alternate("ac_source_b", "gate_centre", 2), ["vmid"] * 2, 2.0, 0.5)


def side_b(segment):
    columns, gates, *rest = segment
    return mirrored(([c.replace("_a", "_b") for c in columns], gates, *rest))


CENTRE_N = CENTRE_TAIL + [PAIR_A, PAIR_B, PAIR_B, PAIR_A] + [side_b(s) for s in reversed(CENTRE_TAIL)]

# pfets: the follow amplifier, the drivers, the centre mirror, the standby pull-ups and the centre
# sink's standby feed
# Drivers in pairs of fingers, common centroid (sum, centre, follow, follow, centre, sum, twice),
# because the current per volt rests on follow's and centre's drivers matching and sum copies centre.
DRIVER_ORDER = ["sum", "centre", "follow", "follow", "centre", "sum"] * 2
DRIVER_GATE = {"sum": "gate_centre", "centre": "gate_centre", "follow": "gate_follow"}
DRIVERS = (
    ["vdd"] + [c for drain in DRIVER_ORDER for c in (drain, "vdd")],
    [DRIVER_GATE[drain] for drain in DRIVER_ORDER for _ in range(2)],
    4.5, 0.5)
P_ROW = [
    (alternate("af_head", "vdd", 2), ["af_pbias"] * 2, 1.0, 1.0),
    (["af_drain_p", "af_head", "gate_follow"], ["follow", "vctrl"], 2.0, 0.3),
    (["af_pbias", "vdd"], ["af_pbias"], 1.0, 1.0),
    (["af_pbias", "vdd", "gate_follow"], ["en", "en"], 0.84, 0.15),
    (["af_drain_n", "vdd", "gate_follow", "vdd", "af_drain_n"], ["af_drain_n"] * 4, 4.0, 1.0),
    DRIVERS,
    (["ac_drain", "vdd", "gate_centre", "vdd"] * 2 + ["ac_drain"], ["ac_drain"] * 8, 4.0, 1.0),
    (["gate_centre", "vdd", "follow"], ["en", "en"], 0.84, 0.15),
    (["centre", "vdd"], ["en"], 0.84, 0.15),
    (["tcd", "vdd"], ["en"], 0.84, 0.15),
]

STRIPS = [(SINKS, "n"), (SWITCHES, "n"), (FOLLOW_N, "n"), (CENTRE_N, "n"), (P_ROW, "p")]

# resistors: name, kind, total l, bars, (end, end); every chain has an even count of bars, so
# both its ends are at the top
FINE_RESISTORS = [
    ("af_rbu", "1p41", 302.7, 6, ("af_bus", "vss")),
    ("af_rnt", "1p41", 150.8, 4, ("af_nts", "vss")),
    ("ac_rta", "1p41", 49.5, 2, ("ac_tail_a", "vss")),
    ("rtf", "1p41", 18.3, 2, ("tf", "vss")),
    ("rtc", "1p41", 20.93, 2, ("tc", "vss")),
    ("ac_rtb", "1p41", 49.5, 2, ("ac_tail_b", "vss")),
    ("ac_rs", "0p35", 20.0, 2, ("ac_source_a", "ac_source_b")),
    # The binary branches are cut into bars of one length (51.75, a unit of 103.5 in two), so
    # their ratios hold with the heads' resistance included.
    ("r0", "0p35", 51.4, 2, ("follow", "r0")),
    ("ra2", "0p35", 558.8, 12, ("follow", "ra2")),
    ("ra3", "0p35", 279.4, 6, ("follow", "ra3")),
    ("ro1", "0p35", 135.5, 4, ("follow", "ro1")),
    ("re0", "0p35", 827.8, 16, ("follow", "re0")),
    ("re1", "0p35", 413.9, 8, ("follow", "re1")),
    ("re2", "0p35", 206.9, 4, ("follow", "re2")),
    ("ro2", "0p35", 103.5, 2, ("follow", "ro2")),
    ("rc0", "0p35", 413.9, 8, ("follow", "rc0")),
    ("rc1", "0p35", 206.9, 4, ("follow", "rc1")),
    ("rc2", "0p35", 103.5, 2, ("follow", "rc2")),
    ("rzf", "0p35", 4.0, 2, ("follow", "zero_follow")),
    ("rzc", "0p35", 4.0, 2, ("centre", "zero_centre")),
]

# Miller capacitors: side, top plate, bottom plate
CAPS = [(10.0, "gate_follow", "zero_follow"), (16.0, "gate_centre", "zero_centre")]
CAP_SPACE = 1.6
# unrelated met3 stays this far from capm (capm.11 in Magic, capm.2b in KLayout)
CAP_CLEAR = 1.75


class Channels(Spines):
    """Spines on the dac's slots, each placed as near a wanted x as a free slot allows."""

    def slots(self, high):
        count = int((self.width - 1.2) / SPINE_PITCH) + 1
        return [0.6 + k * SPINE_PITCH for k in range(count) if 0.6 + k * SPINE_PITCH <= high]

    def near(self, net, x, high=None):
        if net in self.x:
            return
        slots = self.slots(self.width if high is None else high)
        free = [s for s in slots if all(abs(s - t) >= SPINE_PITCH - 1e-6 for t in self.x.values())]
        self.x[net] = min(free, key=lambda s: abs(s - x))

    def draw(self, top, ports):
        for net, (low, high) in self.span.items():
            x = self.x[net]
            high = top if net in ports else high + 0.25
            # a net local to one strip still gets a spine; it must hold met3's area (met3.6)
            low = min(low - 0.25, high - 0.8)
            self.d.rect(MET3, x - SPINE / 2, low, x + SPINE / 2, high)


def resistor_array(d, x0, top):
    """The bars hang from one top line; returns each end's net and head centre x."""
    ends = []
    x = x0
    low = top
    for name, kind, total, bars, (end_a, end_b) in FINE_RESISTORS:
        width = RES_WIDTH[kind]
        length = snap(total / bars)
        assert abs(length * bars - total) / total < 0.005, name
        y0 = top - length - 2 * HEAD
        low = min(low, y0)
        heads = []
        for k in range(bars):
            heads.append(res_bar(d, x, y0, length, kind, metal=False, own_implants=False))
            x += width + BAR_SPACE
        for k in range(bars - 1):
            end = 0 if k % 2 == 0 else 1
            a, b = heads[k][end], heads[k + 1][end]
            d.rect(LI, a[0], a[1], b[2], b[3])
        for net, head in ((end_a, heads[0][1]), (end_b, heads[-1][1])):
            head_contact(d, head)
            ends.append((net, (head[0] + head[2]) / 2))
    implants(d, x0, low, x - BAR_SPACE, top)
    return ends


def pack(spans):
    """Tracks for met2 spans (net, low, high), each on the lowest row it fits."""
    rows = []
    for net, low, high in sorted(spans, key=lambda s: s[1]):
        for k, row in enumerate(rows):
            if all(low > other_high + 0.3 or other_low > high + 0.3 for _, other_low, other_high in row):
                row.append((net, low, high))
                break
        else:
            rows.append([(net, low, high)])
    return {net: k for k, row in enumerate(rows) for net, _, _ in row}, len(rows)


def nets_of(segments):
    nets = []
    for columns, gates, *_ in segments:
        nets += [n for n in columns + gates if n is not None and n not in nets]
    return nets


def fine(name="osc_fine", labels=True):
    d = Drawing(name, labels)
    spines = Channels(d, FINE_WIDTH)

    # capacitors in a column at the right, beside the upper strips; every other spine stays
    # left of them, and the upper one's bottom-plate spine passes left of the lower one
    right = FINE_WIDTH - 0.6 - CAPM_ENC
    cap_x = [right - side for side, _, _ in CAPS]
    limit = min(cap_x) - CAP_CLEAR - SPINE / 2
    for net in FINE_PORTS:
        spines.near(net, 0.0, limit)
    for k, (side, top_net, bottom_net) in enumerate(CAPS):
        spines.near(top_net, limit, limit)
        if k == 0:
            spines.near(bottom_net, cap_x[k] + side / 2)
        else:
            spines.near(bottom_net, (cap_x[k] + cap_x[k - 1] - CAP_CLEAR) / 2)

    # resistors at the bottom, their heads up into a band of tracks
    res_top = max(snap(total / bars) for _, _, total, bars, _ in FINE_RESISTORS) + 2 * HEAD + 0.2
    ends = resistor_array(d, 1.0, res_top)
    heads = {}
    for net, x in ends:
        heads.setdefault(net, []).append(x)
    for net, xs in heads.items():
        spines.near(net, sorted(xs)[len(xs) // 2], limit)
    spans = [(net, min(xs + [spines.x[net]]) - 0.3, max(xs + [spines.x[net]]) + 0.3)
             for net, xs in heads.items()]
    rows, count = pack(spans)
    track_y = {net: res_top + 0.8 + k * TRACK_PITCH for net, k in rows.items()}
    for net, x in ends:
        y = track_y[net]
        d.rect(MET1, x - 0.13, res_top - 0.5, x + 0.13, y + 0.16)
        d.via1(x, y - TRACK / 2, y + TRACK / 2)
    for net, xs in heads.items():
        y = track_y[net]
        xs = xs + [spines.x[net]]
        d.rect(MET2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        d.rect(VIA2, spines.x[net] - 0.1, y - 0.1, spines.x[net] + 0.1, y + 0.1)
        spines.reach(net, y)

    # device strips
    for segments, _ in STRIPS:
        for net in nets_of(segments):
            spines.near(net, FINE_WIDTH / 2, limit)
    y = res_top + 0.8 + count * TRACK_PITCH + STRIP_SPACE
    strips_top = strips(d, spines, y, [(segments, 0.15, kind) for segments, kind in STRIPS], FINE_WIDTH)
    top = strips_top + 0.5

    # capacitors from the top down: bottom plates on their spines, top plates over on met4
    cap_y = strips_top + CAP_SPACE
    for (side, top_net, bottom_net), x0 in reversed(list(zip(CAPS, cap_x))):
        cap_y -= side + CAP_SPACE
        mim(d, x0, cap_y, side)
        spines.reach(bottom_net, cap_y + 1.0)
        x, y = spines.x[top_net], cap_y + side / 2
        spines.reach(top_net, y)
        d.rect(MET4, x - 0.3, y - 0.3, x0 + 0.5, y + 0.3)
        d.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    return d.cell, spines.finish(top, FINE_PORTS)


PITCH = 0.8
LINE = 0.4
POWER = 2.0
CHANNEL_NETS = ["ibp_osc", "vbias", "sum", "en", "enb", "hold", "holdb", "vbp", "vbn", "bias_fast", "irep",
                "iband", "band0", "band1", "band2", "band3", "band4", "bandb3", "bandb4", "vctrl", "vmid"]
OSC_PORTS = {"vdd", "vss", "vctrl", "vmid", "ibp_osc", "band0", "band1", "band2", "band3", "band4", "en",
             "bias_fast", "i", "ib", "q", "qb", "irep", "iband"}


class Channel:
    """Vertical met3 lines at the left, one per net; blocks reach them on met4 tracks."""

    def __init__(self, d):
        self.d = d
        self.x = {"vss": 2.0, "vdd": 4.6}
        for k, net in enumerate(CHANNEL_NETS):
            self.x[net] = 7.0 + k * PITCH
        self.width = 7.0 + len(CHANNEL_NETS) * PITCH + 1.0
        self.span = {}

    def extend(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def reach(self, net, y):
        self.extend(net, y)
        stack(self.d, self.x[net], y, low=MET3, high=MET4)

    def track(self, net, x, y):
        """met4 from x to the net's channel line at y."""
        self.d.rect(MET4, self.x[net] - 0.2, y - LINE / 2, x + 0.2, y + LINE / 2)
        self.reach(net, y)

    def draw(self):
        for net, (low, high) in self.span.items():
            half = POWER / 2 if net in ("vdd", "vss") else LINE / 2
            x = self.x[net]
            self.d.rect(MET3, x - half, low - 0.3, x + half, high + 0.3)
            if net in OSC_PORTS:
                self.d.label(MET3, net, x, high + 0.1)


def top_pins(d, channel, origin, pins, base):
    """Each met3 pin on a block's top edge climbs to its own track above the block, then runs left."""
    ox, oy = origin
    ordered = sorted(pins.items(), key=lambda item: item[1][0])
    for k, (net, (x, y, _)) in enumerate(ordered):
        track = base + k * PITCH
        gx, gy = ox + x, oy + y
        d.rect(MET3, gx - 0.2, gy - 0.3, gx + 0.2, track + 0.2)
        stack(d, gx, track, low=MET3, high=MET4)
        channel.track(net, gx, track)
    return base + len(ordered) * PITCH


def oscillator(name="osc"):
    d = Drawing(name)
    channel = Channel(d)
    x0 = snap(channel.width + 1.0)

    # fine port at the bottom, its pins' tracks between it and the dac
    fine_cell, fine_pins = fine(labels=False)
    (_, _), (_, fine_h) = fine_cell.bounding_box()
    fine_y = snap(-(fine_h + len(fine_pins) * PITCH + 2.0))
    d.cell.add(gdstk.Reference(fine_cell, (x0, fine_y)))
    top_pins(d, channel, (x0, fine_y), fine_pins, fine_y + fine_h + 1.0)

    # band dac, its pins' tracks above it
    dac_cell, dac_pins = dac(labels=False)
    del dac_pins["dump"]
    d.cell.add(gdstk.Reference(dac_cell, (x0, 0)))
    (_, _), (_, dac_top) = dac_cell.bounding_box()
    y = top_pins(d, channel, (x0, 0), dac_pins, dac_top + 1.0)

    # band-bias filter at the right, its two ends dropped to tracks of their own
    filter_cell, filter_pins = bias_filter(labels=False)
    (_, filter_bottom), _ = filter_cell.bounding_box()
    fx, fy = x0 + 92.0, y + 2 * PITCH + 1.0 - filter_bottom + 0.5
    d.cell.add(gdstk.Reference(filter_cell, (fx, fy)))
    for k, net in enumerate(("ibp_osc", "vbias")):
        px, py, _ = filter_pins[net]
        gx = fx + px
        track = y + k * PITCH
        d.rect(MET2, gx - 0.15, track - 0.2, gx + 0.15, fy + py)
        stack(d, gx, track, low=MET2, high=MET4)
        channel.track(net, gx, track)
    vss_track = y + 2 * PITCH
    px, py, _ = filter_pins["vss"]
    gx = fx + px
    d.rect(MET2, gx - 0.15, vss_track, gx + 0.15, fy + py)
    stack(d, gx, vss_track, low=MET2, high=MET4)
    channel.track("vss", gx, vss_track)

    # bias copies above the dac, then the ring
    bias_cell, bias_pins = bias(labels=False)
    bias_y = vss_track + 2.0
    d.cell.add(gdstk.Reference(bias_cell, (x0, bias_y)))
    (_, _), (_, bias_h) = bias_cell.bounding_box()
    y = top_pins(d, channel, (x0, bias_y), bias_pins, bias_y + bias_h + 1.0)

    ring_cell, ring_pins = ring(labels=False)
    ring_y = snap(y + 1.5)
    d.cell.add(gdstk.Reference(ring_cell, (x0, ring_y)))
    for net, pin, layer in (("vbp", "vbp", MET2), ("vbn", "vbn", MET2), ("holdb", "en", MET2), ("hold", "enb", MET3)):
        _, py = ring_pins[pin]
        gy = ring_y + py
        cx = channel.x[net]
        if layer == MET2:
            stack(d, cx, gy, low=MET2, high=MET3)
            d.rect(MET2, cx - 0.2, gy - 0.15, x0 + 0.6, gy + 0.15)
            channel.extend(net, gy)
        else:
            channel.track(net, x0 + 0.3, gy)
            stack(d, x0 + 0.3, gy, low=MET3, high=MET4)
    for net, py in (("vss", 0.3), ("vdd", ring_pins["height"] - 0.3)):
        gy = ring_y + py
        stack(d, x0 + 0.2, gy, low=MET1, high=MET4)
        channel.track(net, x0 + 0.2, gy)

    # phase outputs over the ring, fed by drops from the ring's tracks
    phases_cell, phase_pins = phases(labels=False)
    phases_y = snap(ring_y + ring_pins["height"] + GAP)
    d.cell.add(gdstk.Reference(phases_cell, (x0, phases_y)))
    for net in TRACKS:
        x, _, _ = phase_pins[net]
        track = ring_y + TRACK_BASE + TRACKS[net]
        d.rect(MET3, x0 + x - 0.2, track - 0.2, x0 + x + 0.2, phases_y + 0.4)
        stack(d, x0 + x, track, low=MET3, high=MET4)
    for net in ("i", "ib", "q", "qb"):
        x, y, layer = phase_pins[net]
        d.label(layer, net, x0 + x, phases_y + y)
    for net, py in (("vss", 0.3), ("vdd", 7.65)):
        gy = phases_y + py
        stack(d, x0 + 0.2, gy, low=MET1, high=MET4)
        channel.track(net, x0 + 0.2, gy)

    channel.draw()
    return d.cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="osc", choices=["osc", "osc_stage", "osc_ring"])
    parser.add_argument("--out", type=Path, help="default build/gds/CELL.gds")
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build" / "gds" / f"{args.cell}.gds"
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    if args.cell == "osc":
        top = oscillator()
    else:
        top, _ = {"osc_stage": stage, "osc_ring": ring}[args.cell]()
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
