"""osc layout on SKY130, written to build/gds (never committed)."""
import argparse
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
        nx = max(int((x1 - x0 + space) // (size + space)), 1)
        ny = max(int((y1 - y0 + space) // (size + space)), 1)
        left = (x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2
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
    take their larger end enclosure, and as short in y as its cuts allow."""
    order = [MET1, MET2, MET3, MET4]
    cuts = {MET1: (VIA1, 0.15, 0.055, 0.055), MET2: (VIA2, 0.2, 0.04, 0.065), MET3: (VIA3, 0.2, 0.06, 0.065)}
    layers = order[order.index(low):order.index(high) + 1]
    for layer in layers:
        held = []
        if layer != low:
            cut, size, _, enclosure = cuts[order[order.index(layer) - 1]]
            held.append((size, enclosure))
        if layer != high:
            cut, size, enclosure, _ = cuts[layer]
            held.append((size, enclosure))
            d.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        half_x = max(size / 2 + 0.085 for size, _ in held)
        half_y = max(size / 2 + enclosure for size, enclosure in held)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "osc.gds")
    parser.add_argument("--cell", default="osc_stage", choices=["osc_stage", "osc_ring"])
    args = parser.parse_args(argv)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top, _ = {"osc_stage": stage, "osc_ring": ring}[args.cell]()
    library.add(top, *top.dependencies(True))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
