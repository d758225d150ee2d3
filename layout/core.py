#!/usr/bin/env python3
# ============================================================================
# core.py   draws gulpix_core (circuits/core.sp) with gdstk on IHP SG13G2
# ============================================================================
"""The drawn core of gulpix: photoreceptor, follower, differencer with its cap
array, both comparators, the reset loop, the DAC switch and the two level-down
shifters.

Every device is drawn on the kit's layers without PCells. The sizes are those
of the leaf files in circuits/, and a resize is a change in SIZE, COUNT or
CAP, from which the placement follows. Writes build/layout/gulpix_core.gds.
"""

import math
import os

import gdstk

# ----------------------------------------------------------------------------
# Device sizes (w, l in um), as in circuits/*.sp
# ----------------------------------------------------------------------------

SIZE = {
    "mfb": (0.5, 1), "min": (2, 1), "mcas": (10, 0.5), "mload": (1, 4),      # photoreceptor
    "msf": (5, 1), "msk_sf": (0.3, 10),                                     # follower
    "unit": (0.75, 1.5), "msk_diff": (4, 16), "mrs": (0.3, 0.4),                       # differencer
    "mn_on": (0.8, 50), "mn_off": (0.4, 25),                                # comparator loads
    "msp": (0.3, 0.45), "msd": (0.3, 0.45), "mdp_dac": (0.15, 0.45),        # DAC switch
    "mn1": (0.3, 0.45), "mp1": (0.6, 0.4), "mn2": (0.6, 0.45), "mp2": (1.2, 0.4),   # level-down
    # reset loop
    "mon1": (0.15, 0.45), "mon2": (0.15, 1), "moff1": (0.15, 1), "moff2": (0.3, 0.4),        # input thresholds
    "moff3": (0.3, 0.45), "moff4": (0.3, 0.4),
    "mlon1": (0.3, 0.45), "mlon9": (0.3, 0.45), "mlon2": (0.3, 0.45), "mlon3": (0.3, 0.4),   # ON latch
    "mlon10": (0.3, 0.4), "mlon4": (0.3, 0.4), "mlon5": (0.3, 0.45), "mlon6": (0.3, 0.45),
    "mlon7": (0.3, 0.4), "mlon8": (0.3, 0.4),
    "mlof1": (0.3, 0.45), "mlof9": (0.3, 0.45), "mlof2": (0.3, 0.45), "mlof3": (0.3, 0.4),   # OFF latch
    "mlof10": (0.3, 0.4), "mlof4": (0.3, 0.4), "mlof5": (0.3, 0.45), "mlof6": (0.3, 0.45),
    "mlof7": (0.3, 0.4), "mlof8": (0.3, 0.4),
    "mev1": (0.3, 0.45), "mev2": (0.6, 0.4), "mev3": (0.3, 0.45), "mev4": (0.6, 0.4),        # event outputs
    "mfb1": (0.3, 0.45), "mfb2": (0.3, 0.4), "mfl1": (0.3, 0.45), "mfl2": (0.3, 0.45),       # forced reset latch
    "mfl3": (0.3, 0.45), "mfl4": (0.3, 0.4), "mfl5": (0.3, 0.4), "mfl6": (0.3, 0.4),
    "mfl7": (0.3, 0.45), "mfl8": (0.3, 0.4), "mfl9": (0.3, 0.4), "mfl10": (0.3, 0.45),
    "mpo1": (0.3, 2), "mpo2": (0.3, 2), "mpo3": (0.3, 0.45), "mpo4": (0.3, 2),               # power-on state
    "mpo5": (0.3, 0.45),
    "mlt1": (0.3, 0.45), "mlt2": (0.3, 6), "mlt3": (0.3, 0.4), "mlt4": (0.3, 0.45),          # delayed RESET
    "mlt5": (0.3, 0.4),
    "mrt1": (0.3, 0.45), "mrt2": (0.3, 0.45), "mrt3": (0.3, 0.4), "mrt4": (0.3, 0.4),        # timer restart
    "mrt5": (0.3, 0.4),
    "mrq1": (0.3, 0.45), "mrq2": (0.3, 0.45), "mrq3": (0.3, 0.45), "mrq4": (0.3, 0.4),       # reset request
    "mrq5": (0.3, 0.4), "mrq6": (0.3, 0.4), "mrq7": (0.3, 0.45), "mrq8": (0.3, 0.4),
    "mrs1": (0.3, 0.4), "mrs2": (0.3, 0.45), "mrs3": (0.3, 1.2),                             # RST driver
    "mpb1": (0.3, 1.2), "mpb2": (0.3, 0.45), "mpb3": (0.3, 1.2),                             # release bias
    "mrb1": (0.3, 0.45), "mrb2": (0.3, 0.4), "mrb3": (0.3, 1.2), "mrb4": (0.15, 2),          # RST_B driver
    "mdn1": (0.6, 0.45), "mdn2": (0.15, 2), "mdn3": (0.3, 0.45), "mdn4": (0.3, 0.4),         # keeper control
    "mtpre": (0.3, 0.4), "mten": (0.3, 0.45), "mtsw": (0.3, 0.45), "mtsk": (1, 20),          # delay timer
    "mtpw": (0.3, 0.45), "mtsp": (0.3, 20),
    "mtm1": (0.15, 4), "mtm2": (0.45, 4),                                                    # timer threshold
    "mcl1": (0.3, 0.45), "mcl2": (0.3, 0.45), "mcl3": (0.15, 2), "mcl4": (0.3, 0.45),        # latch clear
    "mcl5": (0.3, 0.4), "mcl6": (0.3, 0.4), "mcl7": (0.15, 2), "mcl8": (0.3, 0.4),
}
COUNT = {"mdp": 24, "off": 16, "on": 9}                 # pFET units: MDP, OFF pFET, ON stack
CAP = {"unit": 2.3, "cm": 7.5, "timer": 7.25, "pon": 4.0}  # cap_cmim sides, um
ROWS = 16                                               # cap array rows of three units: C1 46, C2 2
PITCH = 3.8                                             # cap array pitch
ARRAY_X, ARRAY_Y = 21.3, 4.3                            # centre of the array's corner dummy
UNIT_X = 43.5                                           # left edge of the pFET units

# ----------------------------------------------------------------------------
# Kit layers and the rules that the helpers keep
# ----------------------------------------------------------------------------

GRID = 0.005
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
VIAS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1", "TM1": "TV2"}
# via: (size, space, enclosure below, enclosure above)
VIA_RULE = {"V1": (0.19, 0.22, 0.05, 0.05), "V2": (0.19, 0.22, 0.05, 0.05), "V3": (0.19, 0.22, 0.05, 0.05),
            "V4": (0.19, 0.22, 0.05, 0.05), "TV1": (0.42, 0.42, 0.1, 0.42), "TV2": (0.9, 1.06, 0.5, 0.5)}
MIN_W = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}
MIN_AREA = {"M1": 0.09, "M2": 0.144, "M3": 0.144, "M4": 0.144, "M5": 0.144, "TM1": 0, "TM2": 0}


def snap(v):
    return round(round(v / GRID) * GRID, 4)


# ============================================================================
# Helpers: shapes, wires, vias, MOSFETs and MIM units
# ============================================================================


class Drawing:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        return (x0, y0, x1, y1)

    def box(self, layer, cx, cy, w, h):
        cx, cy = snap(cx), snap(cy)
        return self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def label(self, layer, text, x, y):
        n, _ = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=n, texttype=25))

    def wire(self, layer, points, width=None):
        """A Manhattan path of rectangles, each segment extended by half the width at its ends."""
        w = width or MIN_W[layer]
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"wire segment not Manhattan: {(xa, ya)} {(xb, yb)}")
            self.rect(layer, min(xa, xb) - w / 2, min(ya, yb) - w / 2, max(xa, xb) + w / 2, max(ya, yb) + w / 2)

    def via(self, x, y, low, high, nx=1, ny=1):
        """A via stack from metal low up to metal high, centred at x, y, with nx by ny cuts at each level."""
        a, b = METALS.index(low), METALS.index(high)
        for i in range(a, b):
            cut = VIAS[METALS[i]]
            size, space, enc_lo, enc_hi = VIA_RULE[cut]
            pitch = size + space
            wx, wy = (nx - 1) * pitch + size, (ny - 1) * pitch + size
            for ix in range(nx):
                for iy in range(ny):
                    self.box(cut, x - wx / 2 + size / 2 + ix * pitch, y - wy / 2 + size / 2 + iy * pitch, size, size)
            for metal, enc in ((METALS[i], enc_lo), (METALS[i + 1], enc_hi)):
                pw, ph = wx + 2 * enc, wy + 2 * enc
                while pw * ph < MIN_AREA[metal]:
                    pw, ph = pw + 0.02, ph + 0.02
                pw, ph = max(pw, MIN_W[metal]), max(ph, MIN_W[metal])
                self.box(metal, x, y, pw, ph)


def mos(d, x, y, w, l, kind="n", nf=1, orient="N", tail=0.3):
    """A thick-oxide MOSFET: Activ along u, nf gate fingers across it, a poly strap and gate contacts on the
    far side of v (orient N: strap above, S: below, E: Activ vertical and strap to the right, W: to the left).
    The M1 source/drain columns reach `tail` beyond the Activ on the near side. Returns the column ends
    and the gate pad centre in layout coordinates."""
    dog = w < 0.3 - 1e-9                     # dogbone: contact pads wider than the channel
    top = 0.3 if dog else w                  # Activ extent in v
    end = 0.37 if dog else 0.34              # source/drain length at the ends
    mid = 0.38                               # between fingers
    length = 2 * end + nf * l + (nf - 1) * mid

    def T(u, v):
        return {"N": (x + u, y + v), "S": (x + u, y - v), "E": (x + v, y + u), "W": (x - v, y + u)}[orient]

    def R(layer, u0, v0, u1, v1):
        (a, b), (c, e) = T(u0, v0), T(u1, v1)
        return d.rect(layer, a, b, c, e)

    cols, gates, u = [0.15], [], end
    for i in range(nf):
        gates.append(u + l / 2)
        u += l
        cols.append(u + (0.22 if dog else 0.19))
        u += mid
    if dog:
        ch0, ch1 = 0.15 - w / 2, 0.15 + w / 2
        R("Activ", 0, ch0, length, ch1)
        for c in cols:
            R("Activ", c - 0.15, 0, c + 0.15, 0.3)
        pol0, pol1 = ch0 - 0.18, top + 0.48
        conts = [0.15]
    else:
        R("Activ", 0, 0, length, w)
        pol0, pol1 = -0.18, top + 0.48
        n = max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-6))
        first = w / 2 - (n * 0.34 - 0.18) / 2
        conts = [first + 0.08 + k * 0.34 for k in range(n)]
    for g in gates:
        R("GatPoly", g - l / 2, pol0, g + l / 2, pol1)
    R("GatPoly", gates[0] - l / 2, top + 0.18, gates[-1] + l / 2, pol1)
    for g in gates:
        R("Cont", g - 0.08, top + 0.25, g + 0.08, top + 0.41)
    R("M1", gates[0] - 0.15, top + 0.18, gates[-1] + 0.15, top + 0.48)
    for c in cols:
        for v in conts:
            R("Cont", c - 0.08, v - 0.08, c + 0.08, v + 0.08)
        R("M1", c - 0.08, -tail, c + 0.08, max(conts) + 0.13)
    if kind == "p":
        R("pSD", -0.18, min(-0.40, pol0), length + 0.18, top + 0.40)
    return {"sd": [T(c, -tail) for c in cols], "gate": T((gates[0] + gates[-1]) / 2, top + 0.33),
            "box": (T(0, 0), T(length, top)), "length": length, "top": top}


def vmim_span(a):
    """Number of Vmim cuts a side of an a x a um cap_cmim, and the width of the cut array: the cuts keep
    the kit's 0.36 um MIM enclosure (MIM.d) at the TopVia1 size and space (TV1.a, TV1.b)."""
    n = max(1, int((a - 0.72 + 0.42) / 0.84))
    return n, (n - 1) * 0.84 + 0.42


def mim(d, cx, cy, a, plate=True, pad=True):
    """A cap_cmim of a x a um centred at cx, cy: Vmim cuts under a TopMetal1 pad, and the Metal5 plate.
    The pad encloses the cuts by TV1.d (0.42 um), as the kit's cmim PCell draws it. A cap drawn without
    its pad (a dummy of the array) has its cuts enclosed as much by the TopMetal1 that covers it."""
    d.box("MIM", cx, cy, a, a)
    n, span = vmim_span(a)
    pitch = 0.84
    for i in range(n):
        for j in range(n):
            d.box("Vmim", cx + (i - (n - 1) / 2) * pitch, cy + (j - (n - 1) / 2) * pitch, 0.42, 0.42)
    if pad:
        t = max(1.9, span + 2 * VIA_RULE["TV1"][3])
        assert t <= a, "a TopMetal1 pad wider than its cap_cmim"
        d.box("TM1", cx, cy, t, t)
    if plate:
        d.box("M5", cx, cy, a + 1.2, a + 1.2)


# ============================================================================
# Cap array: C1 (46) and C2 (2) units of cap_cmim inside a ring of dummies
# ============================================================================

def cap_array(d, x0, y0, p):
    """ROWS x 3 active units at pitch p, centre of unit (row, col) at x0 + col p, y0 + row p, in a ring
    of dummies (rows 0 and ROWS + 1, columns 0 and 4). C2 is the two middle units of column 2, so C1 and
    C2 share one centroid. Bottom plates (FG): a Metal5 plate on each unit, joined by narrow necks, so
    that little of FG lies under the top-plate wiring. Top plates: TopMetal1 strips along the columns
    over C1 (VSF), a pad on each C2 unit (VC2). Dummies: both plates on a VSS ring."""
    a = CAP["unit"]
    rows, cols = ROWS + 2, 5
    top, mid = ROWS, ROWS // 2
    at = lambda r, c: (x0 + c * p, y0 + r * p)
    c2 = [(mid, 2), (mid + 1, 2)]
    for r in range(rows):
        for c in range(cols):
            mim(d, *at(r, c), a, plate=False, pad=0 < r < rows - 1 and 0 < c < cols - 1)
    e = a / 2 + 0.6                                      # Metal5 beyond the MIM
    lo, hi = at(1, 1), at(top, 3)
    for r in range(1, rows - 1):
        for c in range(1, cols - 1):
            x, y = at(r, c)
            d.box("M5", x, y, 2 * e, 2 * e)
            if r < rows - 2:
                d.rect("M5", x - 0.25, y, x + 0.25, y + p)                   # neck up the column
            if r in (1, mid, top) and c < cols - 2:
                d.rect("M5", x, y - 0.25, x + p, y + 0.25)                   # neck across
    s = 0.82                                             # half a TopMetal1 strip
    for c in (1, 2, 3):
        for r0, r1 in ((1, top),) if c != 2 else ((1, mid - 1), (mid + 2, top)):
            d.rect("TM1", at(r0, c)[0] - s, at(r0, c)[1], at(r1, c)[0] + s, at(r1, c)[1])
    for r in (1, top):
        d.rect("TM1", at(r, 1)[0], at(r, 1)[1] - s, at(r, 3)[0], at(r, 1)[1] + s)
    # VSS ring: Metal5 plates and a TopMetal1 band, joined by TopVia1 in the gaps between dummies
    rlo, rhi = at(0, 0), at(rows - 1, 4)
    ring = gdstk.boolean(gdstk.rectangle((rlo[0] - e, rlo[1] - e), (rhi[0] + e, rhi[1] + e)),
                         gdstk.rectangle((rlo[0] + e, rlo[1] + e), (rhi[0] - e, rhi[1] - e)), "not")
    for poly in ring:
        d.cell.add(gdstk.Polygon(poly.points, layer=67))
    # FG leaves on Metal4 under the ring, between the two top rows, through a gap in the ring's Metal4
    fg_y = at(top - 1, 4)[1] + p / 2
    d.via(hi[0], fg_y - 0.4, "M4", "M5")
    d.rect("M4", hi[0] - 0.2, fg_y - 0.6, hi[0] + 0.2, fg_y + 0.15)
    cut = gdstk.rectangle((rhi[0] - e - 0.1, fg_y - 0.45), (rhi[0] + e + 0.1, fg_y + 0.45))
    for poly in gdstk.boolean(ring, cut, "not", layer=50, datatype=0):
        d.cell.add(poly)
    t = vmim_span(a)[1] / 2 + VIA_RULE["TV1"][3]        # half the band: over the dummies' cuts by TV1.d
    for poly in gdstk.boolean(gdstk.rectangle((rlo[0] - t, rlo[1] - t), (rhi[0] + t, rhi[1] + t)),
                              gdstk.rectangle((rlo[0] + t, rlo[1] + t), (rhi[0] - t, rhi[1] - t)), "not", layer=126, datatype=0):
        d.cell.add(poly)
    gaps = [(at(0, c)[0] + p / 2, at(0, c)[1]) for c in range(cols - 1)] + \
           [(at(rows - 1, c)[0] + p / 2, at(rows - 1, c)[1]) for c in range(cols - 1)] + \
           [(at(r, 0)[0], at(r, 0)[1] + p / 2) for r in range(rows - 1)] + \
           [(at(r, 4)[0], at(r, 4)[1] + p / 2) for r in range(rows - 1) if r != top - 1]
    for x, y in gaps:
        d.box("TV1", x, y, 0.42, 0.42)
        d.via(x, y, "M4", "M5", nx=2, ny=2)
    # TopMetal2: VSF leaves to the left below the top row, VC2 to the right from the C2 units
    vsf = at(top - 1, 1)
    d.box("TV2", *vsf, 0.9, 0.9)
    for u in c2:
        d.box("TV2", *at(*u), 0.9, 0.9)
    d.rect("TM2", at(*c2[0])[0] - 1.0, at(*c2[0])[1] - 1.0, rhi[0] + e + 2.3, at(*c2[1])[1] + 1.0)
    vc2_x = rhi[0] + e + 1.3
    d.rect("TM2", vc2_x - 1.0, at(*c2[0])[1] - 1.0, vc2_x + 1.0, at(*c2[1])[1] + 1.0)
    return {"vsf": vsf, "fg_y": fg_y, "fg_x": hi[0], "right": rhi[0] + e, "left": rlo[0] - e, "band_left": rlo[0] - t,
            "bottom": rlo[1] - e, "top": rhi[1] + e, "vc2": (vc2_x, (at(*c2[0])[1] + at(*c2[1])[1]) / 2)}


# ============================================================================
# pFET unit column: MDP, the OFF pFET and the ON stack from one 0.75/1.5 um unit
# ============================================================================

def unit_column(d, ux, ytop):
    """The units stacked down from ytop, all with one orientation: Activ from ux to the right, source
    contact at the top left, drain contact at the bottom right. Returns the tops of the units."""
    w, l = SIZE["unit"]
    n_mdp, n_off, n_on = COUNT["mdp"], COUNT["off"], COUNT["on"]
    ln, gap = 0.68 + l, 0.25                     # Gat.b1: 0.25 between gates
    tops, y = [], ytop
    for i in range(n_mdp + n_off + n_on):
        if i == n_mdp:
            y -= 0.9 - gap                                # the gate net changes: room for the poly gap
        tops.append(y)
        y -= w + gap
    xs, xd, gx = ux + 0.15, ux + ln - 0.15, ux + 0.34 + l / 2
    for t in tops:
        d.rect("Activ", ux, t - w, ux + ln, t)
        d.box("Cont", xs, t - 0.15, 0.16, 0.16)
        d.box("Cont", xd, t - w + 0.15, 0.16, 0.16)
    first_off, first_on, last = tops[n_mdp], tops[n_mdp + n_off], tops[-1]
    # gates: FG on MDP, VDIFF on the OFF and ON units, each contacted above its group
    for g_top, g_bot in ((ytop, tops[n_mdp - 1] - w), (first_off, last - w)):
        d.rect("GatPoly", gx - l / 2, g_bot - 0.18, gx + l / 2, g_top + 0.47)
        for dx in (-0.25, 0.25):
            d.box("Cont", gx + dx, g_top + 0.32, 0.16, 0.16)
    d.rect("M1", ux - 0.25, ytop + 0.18, ux + 1.45, ytop + 0.46)                  # FG pad
    d.rect("M1", gx - 0.4, first_off + 0.18, xd + 0.08, first_off + 0.46)          # VDIFF to the gates
    # sources: VDDA strip over MDP, OFF and the first ON unit
    d.rect("M1", xs - 0.08, first_on - 0.28, xs + 0.08, ytop - 0.02)
    # drains: VDIFF strip (MDP, up to the reset switch), COFF strip (OFF)
    d.rect("M1", xd - 0.08, first_off + 0.18, xd + 0.08, ytop + 0.5)
    d.rect("M1", xd - 0.08, tops[n_mdp + n_off - 1] - w + 0.02, xd + 0.08, first_off - w + 0.28)
    # ON stack: each drain to the next source across the gap
    on = tops[n_mdp + n_off:]
    for k, t in enumerate(on):
        if k:
            d.rect("M1", xs - 0.08, t - 0.28, xs + 0.08, t + gap / 2 + 0.08)
        if k < len(on) - 1:
            d.rect("M1", xd - 0.08, t - w - gap / 2 - 0.08, xd + 0.08, t - w + 0.28)
            d.rect("M1", xs - 0.08, t - w - gap / 2 - 0.08, xd + 0.08, t - w - gap / 2 + 0.08)
    d.rect("M1", xd - 0.08, last - w - 0.6, xd + 0.08, last - w + 0.28)           # CON
    # well tie column, bridged to the source strip between the MDP and OFF units
    d.rect("Activ", ux - 0.55, last - w, ux - 0.25, ytop - 0.5)
    tap_contacts(d, ux - 0.4, last - w, ytop - 0.5)
    for t in tops[:n_mdp + n_off - 1:3]:
        d.rect("M1", ux - 0.48, t - w - gap / 2 - 0.08, xs + 0.08, t - w - gap / 2 + 0.08)
    d.rect("pSD", ux - 0.18, last - w - 0.4, ux + ln + 0.18, ytop + 0.7)
    return {"tops": tops, "xs": xs, "xd": xd, "gx": gx, "ln": ln,
            "con": (xd, last - w - 0.52), "coff_y": (tops[n_mdp + n_off - 1] - w + 0.1, first_off - w + 0.2),
            "vdiff_y": (first_off + 0.3, ytop), "bottom": last - w}


def above(m):
    """The baseline for a device above m in a column of N-facing devices (default tails)."""
    return m["box"][1][1] + 0.48 + 0.62


def tap_contacts(d, x, y0, y1):
    """A column of contacts at x from y0 to y1 in a tie, with Metal1 over them."""
    n = max(1, int((y1 - y0 - 0.14 + 0.2) / 0.36 + 1e-6))
    start = (y0 + y1) / 2 - (n * 0.36 - 0.2) / 2 + 0.08
    for k in range(n):
        d.box("Cont", x, start + k * 0.36, 0.16, 0.16)
    d.rect("M1", x - 0.08, start - 0.13, x + 0.08, start + (n - 1) * 0.36 + 0.13)


# ============================================================================
# Level-down shifter: two VDDD inverters, pFETs in the middle on one well
# ============================================================================

def level_down(d, x0, yb):
    """MN1 | MP1 tie MP2 | MN2 on one baseline yb (bottom of every Activ), gates on top, drains joined by
    bars below. Returns the places of IN, OUT, VDDD and the two VSS ends."""
    (wn1, ln1), (wp1, lp1), (wn2, ln2), (wp2, lp2) = SIZE["mn1"], SIZE["mp1"], SIZE["mn2"], SIZE["mp2"]
    tail = 0.5
    n1 = mos(d, x0, yb, wn1, ln1, "n", tail=tail)
    xp1 = x0 + n1["length"] + 1.3
    p1 = mos(d, xp1, yb, wp1, lp1, "p", tail=tail)
    xt = xp1 + p1["length"] + 0.25
    d.rect("Activ", xt, yb, xt + 0.3, yb + max(wp1, 0.6))
    tap_contacts(d, xt + 0.15, yb, yb + max(wp1, 0.6))
    xp2 = xt + 0.55
    p2 = mos(d, xp2, yb, wp2, lp2, "p", tail=tail)
    xn2 = xp2 + p2["length"] + 1.3
    n2 = mos(d, xn2, yb, wn2, ln2, "n", tail=tail)
    d.rect("NWell", xp1 - 0.62, yb - 0.62, xp2 + p2["length"] + 0.62, yb + max(wp1, wp2) + 0.62)
    bar = yb - tail
    d.rect("M1", n1["sd"][1][0] - 0.08, bar, p1["sd"][0][0] + 0.08, bar + 0.16)            # MID
    d.rect("M1", p1["sd"][1][0] - 0.08, bar, p2["sd"][0][0] + 0.08, bar + 0.16)            # VDDD
    d.rect("M1", xt + 0.07, bar, xt + 0.23, yb + max(wp1, 0.6) - 0.05)
    d.rect("M1", p2["sd"][1][0] - 0.08, bar, n2["sd"][0][0] + 0.08, bar + 0.16)            # OUT
    # gate bars: IN on the first inverter, MID on the second
    for a, b in ((n1, p1), (p2, n2)):
        lo, hi = sorted((a["gate"], b["gate"]), key=lambda g: g[1])
        d.rect("M1", a["gate"][0] - 0.15, hi[1] - 0.15, b["gate"][0] + 0.15, hi[1] + 0.15)
        d.rect("M1", lo[0] - 0.15, lo[1] - 0.15, lo[0] + 0.15, hi[1])
    mid_top = ((p2["gate"][0] + n2["gate"][0]) / 2, max(p2["gate"][1], n2["gate"][1]))
    mid_bot = ((n1["sd"][1][0] + p1["sd"][0][0]) / 2, bar + 0.08)
    d.via(*mid_bot, "M1", "M2")
    d.wire("M2", [mid_bot, (mid_bot[0], mid_top[1]), mid_top])
    d.via(*mid_top, "M1", "M2")
    return {"in": ((n1["gate"][0] + p1["gate"][0]) / 2, max(n1["gate"][1], p1["gate"][1])),
            "out": ((p2["sd"][1][0] + n2["sd"][0][0]) / 2, bar + 0.08),
            "vddd": (xt + 0.15, bar + 0.08), "vss": (n1["sd"][0], n2["sd"][1]),
            "right": xn2 + n2["length"]}


# ============================================================================
# Reset loop: four lanes of devices around two routing channels
# ============================================================================

# device: kind, drain, gate, source, as in circuits/reset_loop.sp
RESET = {
    "mon1":   ("n", "SET_ON_B",    "CON",         "VSS"),
    "mon2":   ("p", "SET_ON_B",    "CON",         "VDDR"),
    "moff1":  ("n", "TRIP_OFF",    "COFF",        "VSS"),
    "moff2":  ("p", "TRIP_OFF",    "COFF",        "VDDR"),
    "moff3":  ("n", "SET_OFF_B",   "TRIP_OFF",    "VSS"),
    "moff4":  ("p", "SET_OFF_B",   "TRIP_OFF",    "VDDR"),
    "mlon1":  ("n", "HOLD_ON",     "SET_ON_B",    "HNM1"),
    "mlon9":  ("n", "HOLD_ON",     "FORCE",       "HNM1"),
    "mlon2":  ("n", "HNM1",        "LATCH_ON_B",  "VSS"),
    "mlon3":  ("p", "HOLD_ON",     "SET_ON_B",    "HPM1"),
    "mlon10": ("p", "HPM1",        "FORCE",       "VDDR"),
    "mlon4":  ("p", "HOLD_ON",     "LATCH_ON_B",  "VDDR"),
    "mlon5":  ("n", "LATCH_ON_B",  "CLEAR_B",     "LNM1"),
    "mlon6":  ("n", "LNM1",        "HOLD_ON",     "VSS"),
    "mlon7":  ("p", "LATCH_ON_B",  "CLEAR_B",     "VDDR"),
    "mlon8":  ("p", "LATCH_ON_B",  "HOLD_ON",     "VDDR"),
    "mlof1":  ("n", "HOLD_OFF",    "SET_OFF_B",   "HFM1"),
    "mlof9":  ("n", "HOLD_OFF",    "FORCE",       "HFM1"),
    "mlof2":  ("n", "HFM1",        "LATCH_OFF_B", "VSS"),
    "mlof3":  ("p", "HOLD_OFF",    "SET_OFF_B",   "HFP1"),
    "mlof10": ("p", "HFP1",        "FORCE",       "VDDR"),
    "mlof4":  ("p", "HOLD_OFF",    "LATCH_OFF_B", "VDDR"),
    "mlof5":  ("n", "LATCH_OFF_B", "CLEAR_B",     "LFM1"),
    "mlof6":  ("n", "LFM1",        "HOLD_OFF",    "VSS"),
    "mlof7":  ("p", "LATCH_OFF_B", "CLEAR_B",     "VDDR"),
    "mlof8":  ("p", "LATCH_OFF_B", "HOLD_OFF",    "VDDR"),
    "mev1":   ("n", "EV_ON",       "LATCH_ON_B",  "VSS"),
    "mev2":   ("p", "EV_ON",       "LATCH_ON_B",  "VDDR"),
    "mev3":   ("n", "EV_OFF",      "LATCH_OFF_B", "VSS"),
    "mev4":   ("p", "EV_OFF",      "LATCH_OFF_B", "VDDR"),
    "mfb1":   ("n", "RESET_B",     "RESET_A",     "VSS"),
    "mfb2":   ("p", "RESET_B",     "RESET_A",     "VDDR"),
    "mfl10":  ("n", "FORCE",       "PON_B",       "FLM0"),
    "mfl1":   ("n", "FLM0",        "RESET_B",     "FLM1"),
    "mfl2":   ("n", "FLM1",        "FORCE_B",     "VSS"),
    "mfl3":   ("n", "FLM1",        "EXPIRED",     "VSS"),
    "mfl4":   ("p", "FORCE",       "RESET_B",     "VDDR"),
    "mfl5":   ("p", "FORCE",       "FORCE_B",     "FLP1"),
    "mfl6":   ("p", "FLP1",        "EXPIRED",     "VDDR"),
    "mfl7":   ("n", "FORCE_B",     "FORCE",       "VSS"),
    "mfl8":   ("p", "FORCE_B",     "FORCE",       "VDDR"),
    "mfl9":   ("p", "FORCE",       "PON_B",       "VDDR"),
    "mpo1":   ("n", "PON",         "PON_B",       "VSS"),
    "mpo2":   ("p", "PON",         "PON_B",       "VDDR"),
    "mpo3":   ("n", "PON_B",       "PON",         "VSS"),
    "mpo4":   ("p", "PON_B",       "PON",         "VDDR"),
    "mpo5":   ("n", "PON",         "EXPIRED",     "VSS"),
    "mlt1":   ("n", "LATE_B",      "RESET_A",     "LTM1"),
    "mlt2":   ("n", "LTM1",        "VBN_RST",     "VSS"),
    "mlt3":   ("p", "LATE_B",      "RESET_A",     "VDDR"),
    "mlt4":   ("n", "LATE",        "LATE_B",      "VSS"),
    "mlt5":   ("p", "LATE",        "LATE_B",      "VDDR"),
    "mrt1":   ("n", "RESTART_B",   "RESET_A",     "RTM1"),
    "mrt2":   ("n", "RTM1",        "LATE_B",      "VSS"),
    "mrt3":   ("p", "RESTART_B",   "RESET_A",     "VDDR"),
    "mrt4":   ("p", "RESTART_B",   "LATE_B",      "VDDR"),
    "mrt5":   ("p", "TIMER",       "RESTART_B",   "VDDR"),
    "mrq1":   ("n", "REQUEST",     "LATCH_ON_B",  "RQM1"),
    "mrq2":   ("n", "RQM1",        "LATCH_OFF_B", "RQM2"),
    "mrq3":   ("n", "RQM2",        "FORCE_B",     "VSS"),
    "mrq4":   ("p", "REQUEST",     "LATCH_ON_B",  "VDDR"),
    "mrq5":   ("p", "REQUEST",     "LATCH_OFF_B", "VDDR"),
    "mrq6":   ("p", "REQUEST",     "FORCE_B",     "VDDR"),
    "mrq7":   ("n", "REQUEST_B",   "REQUEST",     "VSS"),
    "mrq8":   ("p", "REQUEST_B",   "REQUEST",     "VDDR"),
    "mrs1":   ("p", "RST",         "REQUEST_B",   "VDDR"),
    "mrs2":   ("n", "RST",         "REQUEST_B",   "PULLDN"),
    "mrs3":   ("n", "PULLDN",      "VBN_RST",     "VSS"),
    "mpb1":   ("n", "PSINK",       "VBN_RST",     "VSS"),
    "mpb2":   ("n", "PBIAS",       "RST",         "PSINK"),
    "mpb3":   ("p", "PBIAS",       "PBIAS",       "VDDR"),
    "mrb1":   ("n", "RST_B",       "REQUEST",     "VSS"),
    "mrb2":   ("p", "RST_B",       "REQUEST",     "PULLUP"),
    "mrb3":   ("p", "PULLUP",      "PBIAS",       "VDDR"),
    "mrb4":   ("p", "RST_B",       "DONE_B",      "VDDR"),
    "mdn1":   ("n", "DONE",        "RST",         "VSS"),
    "mdn2":   ("p", "DONE",        "RST",         "VDDR"),
    "mdn3":   ("n", "DONE_B",      "DONE",        "VSS"),
    "mdn4":   ("p", "DONE_B",      "DONE",        "VDDR"),
    "mtpre":  ("p", "TIMER",       "RST",         "VDDR"),
    "mten":   ("n", "TIMER",       "RST",         "SINK"),
    "mtsw":   ("n", "SINK",        "PON_B",       "SINKM"),
    "mtsk":   ("n", "SINKM",       "VBN_RST",     "VSS"),
    "mtpw":   ("n", "SINK",        "PON",         "SINKP"),
    "mtsp":   ("n", "SINKP",       "VBN_RST",     "VSS"),
    "mtm1":   ("n", "EXPIRED",     "TIMER",       "VSS"),
    "mtm2":   ("p", "EXPIRED",     "TIMER",       "VDDR"),
    "mcl1":   ("n", "CLEAR_B",     "EXPIRED",     "VSS"),
    "mcl2":   ("n", "CLEAR_B",     "PON",         "VSS"),
    "mcl3":   ("n", "CLEAR_B",     "RST",         "CLM1"),
    "mcl4":   ("n", "CLM1",        "REQUEST_B",   "VSS"),
    "mcl5":   ("p", "CLP1",        "EXPIRED",     "CLP0"),
    "mcl6":   ("p", "CLP0",        "PON",         "VDDR"),
    "mcl7":   ("p", "CLEAR_B",     "RST",         "CLP1"),
    "mcl8":   ("p", "CLEAR_B",     "REQUEST_B",   "CLP1"),
}

# Lanes, bottom to top: nFETs in event_left and timer_right, pFETs in event_right,
# and in timer_left pFETs above nFETs. The event lanes face channel A, the timer
# lanes channel B.
LANE = {
    "event_left":  ["mcl1", "mcl2", "mcl3", "mcl4", "mlon1", "mlon9", "mlon2", "mlon5", "mlon6", "mev1",
                    "mev3", "mlof1", "mlof9", "mlof2", "mlof5", "mlof6", "mrq1", "mrq2", "mrq3", "mrq7",
                    "mrs2", "mrs3", "mpb1", "mpb2", "mrb1", "mdn1", "mdn3"],
    "event_right": ["mcl5", "mcl6", "mcl7", "mcl8", "mlon3", "mlon10", "mlon4", "mlon7", "mlon8", "mev2",
                    "mev4", "mlof3", "mlof10", "mlof4", "mlof7", "mlof8", "mrq4", "mrq5", "mrq6", "mrq8",
                    "mrs1", "mpb3", "mrb2", "mrb3", "mrb4", "mdn2", "mdn4"],
    "timer_left":  ["mfb1", "mfl10", "mfl1", "mfl2", "mfl3", "mfl7", "mpo1", "mpo3", "mpo5", "mlt1", "mlt2",
                    "mlt4", "mrt1", "mrt2", "mfb2", "mfl4", "mfl5", "mfl6", "mfl8", "mfl9", "mpo2",
                    "mpo4", "mlt3", "mlt5", "mrt3", "mrt4", "mrt5", "mtpre", "mtm2"],
    "timer_right": ["mtsk", "mtsp", "mtsw", "mtpw", "mten", "mtm1"],
}
# Input stage beside the comparator loads: each stack bottom to top, and its Metal2
# columns from the Activ edge out (None leaves a column free between CON or COFF
# and a switching net).
STAGE = {
    "CON":  (["mon1", "mon2"], ["CON", None, "SET_ON_B"]),
    "COFF": (["moff3", "moff1", "moff2", "moff4"], ["COFF", None, "TRIP_OFF", "SET_OFF_B"]),
}
# nets that leave the channels, in the order of their lines below and above the lanes,
# and the shield lines (VSS, VDDR) between them
BELOW = ["EV_ON", "EV_OFF", "VSS", "VBN_RST", "VSS", "FORCE_B", "VDDR", "PON", "VDDR", "EXPIRED", "VSS",
         "RESET_A"]
ABOVE = ["RST_B", "TIMER", "RST", "VSS", "FORCE"]
# Quiet nets and the shield beside their tracks. VBN_RST is shared by an array. PON
# must rise with VDDR through its 24 fF, so it is shielded by VDDR, and a VSS shield
# would hold it down at power-up.
QUIET = ("VBN_RST", "PON")
SHIELD = {"VBN_RST": "VSS", "PON": "VDDR"}
QUIET_GAP = 1.0                                         # QUIET track end to the next track in its column
QUIET_PITCH = 0.84                                      # QUIET pin to the next pin in its lane
SHIELD_RUN = 26.0                                       # side-by-side run that earns a VSS shield column
# Magic merges via cuts closer than 0.225 um into one contact, so every via pitch
# between different nets, along a lane as across tracks, is kept at 0.42 um.
TRACK = 0.42
WELL_GAP = 1.3                                          # Activ to Activ across a well edge
SUPPLY = {"n": "VSS", "p": "VDDR"}


def reset_device(name, y0, quiet=QUIET):
    """A reset loop device with its Activ from y0 up: source at the bottom, drain at the top. Its pins go
    to the channel, its supply terminals to the tie strap. A pin on a quiet net keeps QUIET_PITCH from
    the device's other pins."""
    kind, drain, gate, source = RESET[name]
    w, l = SIZE[name]
    end = 0.37 if w < 0.3 - 1e-9 else max(0.34, snap(0.57 - l / 2))
    pins = [net for net in (source, gate, drain) if net != SUPPLY[kind]]
    if len(pins) > 1 and set(pins) & set(quiet):
        end = max(end, snap(QUIET_PITCH + 0.15 - l / 2))
    length = snap(2 * end + l)
    terminals = [(source, y0 + 0.15, "sd"), (gate, y0 + end + l / 2, "gate"), (drain, y0 + length - 0.15, "sd")]
    return {"name": name, "kind": kind, "y0": y0, "end": end, "length": length, "w": w, "l": l,
            "pins": [terminal for terminal in terminals if terminal[0] != SUPPLY[kind]],
            "supply": [y for net, y, _ in terminals if net == SUPPLY[kind]]}


def plan_lane(names, y0, quiet=QUIET):
    """The devices of a lane stacked up from y0, with a well gap where the kind changes and QUIET_PITCH
    between a pin on a quiet net and the pin across the gap to the next device."""
    out, y, kind = [], y0, None
    for name in names:
        source = RESET[name][3]
        top = out[-1]["pins"][-1] if out else None
        if kind and RESET[name][0] != kind:
            y += WELL_GAP - 0.21
        elif top and top[1] > y - 0.51 and source != SUPPLY[kind] and {top[0], source} & set(quiet):
            y += QUIET_PITCH - 0.51
        dev = reset_device(name, snap(y), quiet)
        out.append(dev)
        y = dev["y0"] + dev["length"] + 0.21
        kind = dev["kind"]
    return out


def lane_width(devices):
    return max(0.3 if dev["w"] < 0.3 else dev["w"] for dev in devices)


def draw_lane(d, devices, xe, s):
    """Draws the devices of a lane with the inner Activ edge at xe and the channel on side s (+1 right).
    Ties, well and implant follow each run of one kind on the outer side. Returns the pins as (net, y,
    x where their Metal1 starts), the centre of the tie strap and the runs as (kind, y low, y high)."""
    width = lane_width(devices)
    X = lambda u: xe - s * u
    R = lambda layer, u0, y0, u1, y1: d.rect(layer, X(u0), y0, X(u1), y1)
    strap = width + 0.58
    pins = []
    for dev in devices:
        w, l, y0, end, length = dev["w"], dev["l"], dev["y0"], dev["end"], dev["length"]
        if w < 0.3 - 1e-9:
            inner, outer, conts = 0.15 - w / 2, 0.15 + w / 2, [0.15]
            R("Activ", inner, y0, outer, y0 + length)
            R("Activ", 0, y0, 0.3, y0 + 0.3)
            R("Activ", 0, y0 + length - 0.3, 0.3, y0 + length)
        else:
            n = max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-6))
            first = w / 2 - (n * 0.34 - 0.18) / 2
            inner, outer, conts = 0, w, [first + 0.08 + k * 0.34 for k in range(n)]
            R("Activ", 0, y0, w, y0 + length)
        yg = y0 + end + l / 2
        R("GatPoly", inner - 0.37, y0 + end, outer + 0.18, y0 + end + l)
        R("Cont", inner - 0.30, yg - 0.08, inner - 0.14, yg + 0.08)
        for y in (y0 + 0.15, y0 + length - 0.15):
            for c in conts:
                R("Cont", c - 0.08, y - 0.08, c + 0.08, y + 0.08)
        for net, y, role in dev["pins"]:
            pins.append((net, y, X(inner - 0.09 if role == "gate" else conts[-1] + 0.13)))
        for y in dev["supply"]:
            R("M1", conts[0] - 0.13, y - 0.105, strap, y + 0.105)
    # runs of one kind: tie, strap, well and implant
    runs = []
    for dev in devices:
        if runs and runs[-1][0] == dev["kind"]:
            runs[-1][2] = dev["y0"] + dev["length"]
        else:
            runs.append([dev["kind"], dev["y0"], dev["y0"] + dev["length"]])
    for kind, y0, y1 in runs:
        R("Activ", width + 0.43, y0, width + 0.73, y1)
        R("M1", width + 0.43, y0, width + 0.73, y1)
        n = int((y1 - y0 - 0.14 + 0.2) / 0.36 + 1e-6)
        start = (y0 + y1) / 2 - (n * 0.36 - 0.2) / 2 + 0.08
        for k in range(n):
            R("Cont", strap - 0.08, start + k * 0.36 - 0.08, strap + 0.08, start + k * 0.36 + 0.08)
        if kind == "p":
            R("NWell", -0.62, y0 - 0.62, width + 1.35, y1 + 0.62)
            R("pSD", -0.40, y0 - 0.18, width + 0.40, y1 + 0.18)
        else:
            R("pSD", width + 0.40, y0 - 0.03, width + 0.76, y1 + 0.03)
    return pins, X(strap), [tuple(run) for run in runs]


def track_key(net, side):
    """The track that a pin of a lane on `side` of its channel joins. A QUIET net has one track by each lane,
    so its stubs stay short, and every other net one track in the channel."""
    return (net, side if net in QUIET else "")


def plan_channel(pins, ends):
    """Columns of one channel at TRACK pitch, each holding Metal2 tracks one above the other. pins: (key, y,
    side) with key from track_key; ends: net -> y of its line outside the lanes.

    The QUIET tracks take the outer columns, in the order of QUIET from each lane inward, with a shield
    column on either side that rises from below the lanes to QUIET_GAP above their ends. The other tracks
    are packed by left-edge assignment above those and into new columns between them, left-only nets
    from the left and right-only nets from the right. A full-height VSS shield column goes between two
    new columns where two of their tracks run side by side for more than SHIELD_RUN. Returns key ->
    (column, y low, y high), the shields as (column, net, y high or None for full height) and the column
    count."""
    span, sides = {}, {}
    for key, y, side in pins:
        sides.setdefault(key, set()).add(side)
        for v in (y, ends.get(key[0], y)):
            lo, hi = span.get(key, (v, v))
            span[key] = (min(lo, v), max(hi, v))
    span = {key: (lo - 0.145, max(hi + 0.145, lo + 0.605)) for key, (lo, hi) in span.items()}
    rank = {net: k for k, net in enumerate(QUIET)}
    left = sorted((key for key in span if key[1] == "left"), key=lambda key: rank[key[0]])
    right = sorted((key for key in span if key[1] == "right"), key=lambda key: rank[key[0]])

    # outer columns as [key, top, net]: a QUIET track, or a shield (key None) beside it. The stack of
    # the right lane's vias is a neighbour as well, so a shield goes there too.
    def block(keys, stack):
        columns = []
        for before, key in zip([None] + keys, keys + [None]):
            flank = [(SHIELD[other[0]], span[other][1]) for other in (before, key) if other and (before or stack)]
            for net in dict.fromkeys(net for net, _ in flank):
                top = max(hi for other, hi in flank if other == net)
                columns.append([None, top + QUIET_GAP - 0.21, net])
            if key:
                columns.append([key, span[key][1] + QUIET_GAP - 0.21, key[0]])
        return columns

    outer_left, outer_right = block(left, False), block(right, True)[::-1]
    reserved = {id(column): column[1] for column in outer_left + outer_right}
    middle, column_of = [], {}
    for key in sorted((key for key in span if not key[1]), key=lambda key: span[key]):
        lo, hi = span[key]
        if sides[key] == {"left"}:
            columns = outer_left + middle
        elif sides[key] == {"right"}:
            columns = outer_right[::-1] + middle[::-1]
        else:
            columns = middle + outer_left + outer_right
        for column in columns:
            if column[1] + 0.21 <= lo + 1e-9:
                column[1] = hi
                break
        else:
            column = [key, hi, key[0]]
            middle.insert(0 if sides[key] == {"left"} else len(middle), column)
        column_of[key] = column

    # new columns in the order that leaves the least run side by side, shields where it is still long
    runs = {id(column): [span[key] for key, other in column_of.items() if other is column] for column in middle}

    def side(a, b):
        return [min(hi_a, hi_b) - max(lo_a, lo_b) for lo_a, hi_a in runs[id(a)] for lo_b, hi_b in runs[id(b)]]

    middle = shortest_path(middle, lambda a, b: sum(max(0, run) for run in side(a, b)))
    inner = []
    for k, column in enumerate(middle):
        if k and max(side(middle[k - 1], column)) > SHIELD_RUN:
            inner.append([None, None, "VSS"])
        inner.append(column)
    columns = outer_left + inner + outer_right
    index = {id(column): k for k, column in enumerate(columns)}
    column_of.update({column[0]: column for column in outer_left + outer_right if column[0]})
    tracks = {key: (index[id(column)], *span[key]) for key, column in column_of.items()}
    shields = [(k, column[2], reserved.get(id(column))) for k, column in enumerate(columns) if not column[0]]
    return tracks, shields, len(columns)


def shortest_path(items, cost):
    """The order of items that visits each once at the least summed cost(a, b) of neighbours."""
    best = {(1 << k, k): (0, [k]) for k in range(len(items))}
    for _ in range(len(items) - 1):
        grown = {}
        for (used, last), (total, path) in best.items():
            for k in range(len(items)):
                if not used >> k & 1:
                    entry = (total + cost(items[last], items[k]), path + [k])
                    if (used | 1 << k, k) not in grown or entry[0] < grown[(used | 1 << k, k)][0]:
                        grown[(used | 1 << k, k)] = entry
        best = grown
    return [items[k] for k in min(best.values())[1]] if items else []


def via_cut(d, cut, x, y):
    d.box(cut, x, y, 0.19, 0.19)


def route_channel(d, tracks, x_of, left, right, stack):
    """Draws the tracks of one channel at x_of (key -> x), the Metal1 stubs of the left lane and the Metal3
    stubs of the right lane, whose Metal1 ends at the via stack at x = stack. A QUIET pin of the right lane
    runs on Metal1 past the stack to its own track."""
    for key, (k, lo, hi) in tracks.items():
        d.rect("M2", x_of[key] - 0.1, lo, x_of[key] + 0.1, hi)
    for net, y, xs in left:
        x = x_of[track_key(net, "left")]
        d.rect("M1", xs, y - 0.105, x + 0.145, y + 0.105)
        via_cut(d, "V1", x, y)
    for net, y, xs in right:
        x = x_of[track_key(net, "right")]
        if net in QUIET:
            d.rect("M1", x - 0.145, y - 0.105, xs, y + 0.105)
            via_cut(d, "V1", x, y)
            continue
        d.rect("M1", stack - 0.145, y - 0.105, xs, y + 0.105)
        via_cut(d, "V1", stack, y)
        d.rect("M2", stack - 0.145, y - 0.1, stack + 0.585, y + 0.1)
        via_cut(d, "V2", stack, y)
        d.rect("M3", x - 0.145, y - 0.1, stack + 0.145, y + 0.1)
        via_cut(d, "V2", x, y)


def plan_reset(x0, y_below, y_above, entries):
    """Places the lanes, assigns the tracks and lines, and sets every x from the left edge x0. The lines
    below the lanes rise from y_below, those above fall from y_above. entries: net -> y near which that
    net comes in from the left on a Metal3 line of its own across event_left."""
    order = {"below": [(net, snap(y_below + k * TRACK)) for k, net in enumerate(BELOW)],
             "above": [(net, snap(y_above - k * TRACK)) for k, net in enumerate(ABOVE)]}
    line = {net: y for group in order.values() for net, y in group if net not in ("VSS", "VDDR")}
    y0 = snap(max(y for _, y in order["below"]) + 0.45)
    lanes = {name: plan_lane(names, y0) for name, names in LANE.items()}
    width = {name: lane_width(devices) for name, devices in lanes.items()}

    # An entry line crosses the Metal3 stubs of event_right, so it keeps a track pitch from their pins.
    stubs = [y for dev in lanes["event_right"] for _, y, _ in dev["pins"]]
    for net, y in entries.items():
        free = (snap(max(y, y0) + k * sign * 0.05) for k in range(200) for sign in (1, -1))
        line[net] = next(v for v in free if v >= y0 and min(abs(v - other) for other in stubs) >= TRACK)

    tracks, shields, count = {}, {}, {}
    for channel, (left, right) in (("A", ("event_left", "event_right")), ("B", ("timer_left", "timer_right"))):
        pins = [(track_key(net, side), y, side) for name, side in ((left, "left"), (right, "right"))
                for dev in lanes[name] for net, y, _ in dev["pins"]]
        tracks[channel], shields[channel], count[channel] = plan_channel(pins, line)
    x = {"left": x0, "VBN_RST": x0 + 0.3}
    xe = {"event_left": x["VBN_RST"] + width["event_left"] + 0.58}        # VBN_RST over the tie strap
    x["A"] = xe["event_left"] + 0.65
    x["stack_A"] = x["A"] + (count["A"] - 1) * TRACK + 0.47
    xe["event_right"] = x["stack_A"] + 0.47
    spine = xe["event_right"] + width["event_right"] + 0.73                # outer edge of the event_right tie
    xe["timer_left"] = spine + 1.24 + width["timer_left"] + 0.73
    x["B"] = xe["timer_left"] + 0.65
    x["stack_B"] = x["B"] + (count["B"] - 1) * TRACK + 0.47
    xe["timer_right"] = x["stack_B"] + 0.47
    x["right"] = xe["timer_right"] + width["timer_right"] + 0.73
    x["VDDR"] = spine + 0.62                                              # middle of the VDDR rail
    x["VSS"] = spine + 1.39                                               # VSS strap of timer_left
    x = {key: snap(value) for key, value in x.items()}
    track_x = {channel: {key: snap(x[channel] + k * TRACK) for key, (k, _, _) in tracks[channel].items()}
               for channel in tracks}
    shield_x = {channel: [(snap(x[channel] + k * TRACK), net, top) for k, net, top in shields[channel]]
                for channel in shields}
    return {"lanes": lanes, "width": width, "tracks": tracks, "line": line, "order": order, "y0": y0, "x": x,
            "xe": {key: snap(value) for key, value in xe.items()}, "track_x": track_x, "shield_x": shield_x,
            "top": max(dev["y0"] + dev["length"] for devices in lanes.values() for dev in devices)}


def draw_reset(d, plan, reach, cross, height):
    """Draws the planned reset loop. reach: net -> x that its line must reach for the wiring outside;
    cross: Metal3 verticals of that wiring as (x, y low, y high), which the shield lines stop short of.
    Returns the places of its ports."""
    lanes, x, xe, line, y0 = plan["lanes"], plan["x"], plan["xe"], plan["line"], plan["y0"]
    side = {"event_left": 1, "event_right": -1, "timer_left": 1, "timer_right": -1}
    pins, strap, runs = {}, {}, {}
    for name, devices in lanes.items():
        pins[name], strap[name], runs[name] = draw_lane(d, devices, xe[name], side[name])
    track_x = plan["track_x"]
    for channel, (left, right) in (("A", ("event_left", "event_right")), ("B", ("timer_left", "timer_right"))):
        route_channel(d, plan["tracks"][channel], track_x[channel], pins[left], pins[right],
                      x["stack_" + channel])
    reach = {net: list(xs) for net, xs in reach.items()}

    # ---- capacitors over the middle, plates on the VDDR rail ---------------------
    xv = x["VDDR"]
    d.rect("M4", xv - 0.92, 0.0, xv + 0.92, height)
    a = CAP["timer"]
    timer = (xv, snap(height - 0.5 - a / 2 - 0.6))
    mim(d, *timer, a)
    d.via(xv, timer[1], "M4", "M5", nx=2, ny=int(a / 0.41) - 2)
    pon = (xv, line["PON"])
    mim(d, *pon, CAP["pon"])
    d.via(xv, pon[1], "M4", "M5", nx=2, ny=2)
    for net, (cx, cy), plate in (("TIMER", timer, a + 1.2), ("PON", pon, CAP["pon"] + 1.2)):
        tab = snap(cx + plate / 2 + 0.55)
        y = line[net]
        d.rect("TM1", cx - 0.82, y - 0.82, tab + 0.82, y + 0.82)
        d.box("TV1", tab, y, 0.42, 0.42)
        d.box("M5", tab, y, 0.62, 0.62)
        via_cut(d, "V4", tab, y)
        d.box("M4", tab, y, 0.39, 0.39)
        via_cut(d, "V3", tab, y)
        reach.setdefault(net, []).append(tab)

    # ---- lines below and above the lanes ------------------------------------------
    span = {}
    for net, y in line.items():
        xs = [xt for channel in "AB" for key, xt in track_x[channel].items() if key[0] == net]
        for xt in xs:
            via_cut(d, "V2", xt, y)
        xs += reach.get(net, [])
        # a via needs 0.145 of line beyond its centre, a Metal3 vertical that ends on the line 0.1
        verticals = {xc for xc, lo, hi in cross if lo - 1e-6 <= y <= hi + 1e-6}
        half = {xt: 0.1 if xt in verticals else 0.145 for xt in xs}
        span[net] = (min(xt - half[xt] for xt in xs), max(xt + half[xt] for xt in xs))
        d.rect("M3", span[net][0], y - 0.1, span[net][1], y + 0.1)

    # ---- shields: columns in the channels, lines between the lines -----------------
    # PON is shielded by VDDR, to which its cap lifts it at power-up, and the rest by VSS. Channel A's
    # VSS columns drop to the VSS rail, the VDDR lines take a via up to the VDDR rail, and the shield
    # lines cross every column of their net, which grounds them and channel B's columns.
    columns = [xc for channel in "AB" for xc, _, _ in plan["shield_x"][channel]]
    first, last = min(columns), max(columns)
    sheet = (x["stack_B"] + 0.36, strap["timer_right"] + 0.3)
    shield_lines = []
    for name, group in plan["order"].items():
        for k, (net, y) in enumerate(group):
            if net in line:
                continue
            ends = [span[other] for other, _ in group[max(0, k - 1):k + 2] if other in span]
            left = max(x["left"], min([first - 0.145] + [lo for lo, _ in ends]))
            right = max([last + 0.145] + [hi for _, hi in ends])
            if name == "above":
                right = sheet[0] + 0.2
            for xc, lo, hi in cross:
                if lo - 0.41 < y < hi + 0.41:
                    if xc < first:
                        left = max(left, xc + 0.41)
                    else:
                        right = min(right, xc - 0.41)
            d.rect("M3", left, y - 0.1, right, y + 0.1)
            if net == "VDDR":
                via_cut(d, "V3", x["VDDR"], y)
            shield_lines.append((net, y, left, right))
    for channel in "AB":
        for xc, net, top in plan["shield_x"][channel]:
            top = top or max(y for _, y, _, _ in shield_lines) + 0.145
            crossed = [y for other, y, left, right in shield_lines
                       if other == net and left + 0.145 <= xc <= right - 0.145 and y < top]
            bottom = 0.8 if channel == "A" and net == "VSS" else min(crossed) - 0.145
            d.rect("M2", xc - 0.1, bottom, xc + 0.1, top)
            for y in crossed:
                via_cut(d, "V2", xc, y)

    # The RESET_A strip on Metal4 runs beside the long VBN_RST gates of the timer sinks, so a VSS sheet
    # on Metal3 covers timer_right from its via stack to its tie strap. The shield lines above the lanes
    # end on it.
    _, r0, _ = runs["timer_right"][0]
    r1 = max([runs["timer_right"][-1][2]] + [y + 0.1 for net, y, _, _ in shield_lines if y > r0])
    d.rect("M3", sheet[0], r0 - 0.1, sheet[1], r1)
    for k in range(4):
        d.via(strap["timer_right"], r0 + 0.4 + k * (runs["timer_right"][-1][2] - r0 - 0.8) / 3, "M1", "M3")

    # ---- supplies: VSS straps to the bottom rail, VDDR ties to the rail above them
    for name in ("event_left", "timer_left"):
        _, r0, _ = runs[name][0]
        d.rect("M1", strap[name] - 0.15, 0.45, strap[name] + 0.15, r0)
        d.via(strap[name], 0.6, "M1", "M2")
    # A VSS column on Metal2 over the event_left strap screens channel A from the input stage's outputs.
    d.rect("M2", strap["event_left"] - 0.1, 0.6, strap["event_left"] + 0.1, runs["event_left"][-1][2])
    # The shifters sit under timer_right, so its strap joins that of timer_left below the lanes.
    _, r0, _ = runs["timer_right"][0]
    d.rect("M1", strap["timer_right"] - 0.15, y0 - 0.505, strap["timer_right"] + 0.15, r0)
    d.rect("M1", strap["timer_left"], y0 - 0.505, strap["timer_right"], y0 - 0.295)
    for name in ("event_right", "timer_left"):
        for kind, r0, r1 in runs[name]:
            if kind == "p":
                n = max(2, int((r1 - r0) / 4))
                for k in range(n):
                    y = r0 + 0.4 + k * (r1 - r0 - 0.8) / (n - 1)
                    via_cut(d, "V1", strap[name], y)
                    d.via(strap[name], y, "M2", "M4")
    return {"VDDR": (xv, height / 2), "VBN_RST": (x["VBN_RST"], 0.3)}


# ============================================================================
# Input stage: the inverters on CON and COFF, beside the comparator loads
# ============================================================================

def plan_stage(net, y_in):
    """The stack of the input stage on `net`, placed so that its lowest gate on that net lies at y_in."""
    names, _ = STAGE[net]
    trial = plan_lane(names, 0.0, (net,))
    y_gate = min(y for dev in trial for other, y, _ in dev["pins"] if other == net)
    return plan_lane(names, snap(y_in - y_gate), (net,))


def draw_stage(d, net, devices, xe, line):
    """Draws one stack with its tie straps to the left of the Activ edge xe and its nets on Metal2 columns
    to the right. The output, the last column, runs on to its line into the reset loop. Returns the x of
    each column, the strap and the runs."""
    _, columns = STAGE[net]
    pins, strap, runs = draw_lane(d, devices, xe, 1)
    x_of = {(name, ""): snap(xe + 0.65 + k * TRACK) for k, name in enumerate(columns) if name}
    ys = {}
    for name, y, _ in pins:
        ys.setdefault((name, ""), []).append(y)
    out = columns[-1]
    ys[(out, "")].append(line[out])
    tracks = {key: (0, min(values) - 0.145, max(values) + 0.145) for key, values in ys.items()}
    route_channel(d, tracks, x_of, pins, [], None)
    via_cut(d, "V2", x_of[(out, "")], line[out])
    return {name: x for (name, _), x in x_of.items()}, strap, runs


# ============================================================================
# The core
# ============================================================================

def build():
    d = Drawing("gulpix_core")
    p = PITCH

    # ---- cap array in the middle ------------------------------------------------
    arr = cap_array(d, ARRAY_X, ARRAY_Y, p)
    H = arr["top"] + 4.55

    # ---- photoreceptor, Cm, follower and the DAC switch on the left -------------
    cx = 12.0                                                         # left edge of the device column
    base = arr["vsf"][1] - 8.2
    mfb = mos(d, cx, base, *SIZE["mfb"], "n")
    mn_in = mos(d, cx, above(mfb), *SIZE["min"], "n")
    mcas = mos(d, cx, above(mn_in), *SIZE["mcas"], "n")
    mload_x = mcas["sd"][1][0] + 0.15 - (0.68 + SIZE["mload"][1])     # drains of MCAS and MLOAD in line
    mload_y = mcas["box"][1][1] + 1.3
    mload = mos(d, mload_x, mload_y, *SIZE["mload"], "p", tail=mload_y - mcas["box"][1][1] + 0.3)
    msf_w = SIZE["msf"][0]
    msf = mos(d, mcas["box"][1][0] + 0.6 + msf_w, mcas["box"][1][1] - 5.5, *SIZE["msf"], "n", orient="W")
    msk = mos(d, 17.0, base - 3.4, *SIZE["msk_sf"], "n", orient="E")
    dac_y = base - 5.4
    mdd = mos(d, 1.0, dac_y, *SIZE["mdp_dac"], "n")
    msd = mos(d, mdd["box"][1][0] + 0.8, dac_y, *SIZE["msd"], "n")
    msp = mos(d, msd["box"][1][0] + 1.8, dac_y, *SIZE["msp"], "n")
    casn_x, vpr_x = mcas["sd"][0][0], mcas["sd"][1][0]

    # Cm beside the column: VPR on top, PD below
    a = CAP["cm"]
    cm = (cx - 2.9 - a / 2 - 0.6, mcas["box"][0][1] - 0.6)
    mim(d, *cm, a)
    tab = (cx - 1.7, cm[1] + 2.6)                                     # TopVia1 off the plate, on VPR

    # MLOAD's well and tie, VDDA to the top rail
    (lx0, ly0), (lx1, ly1) = mload["box"]
    d.rect("NWell", lx0 - 1.22, ly0 - 0.62, lx1 + 0.62, ly1 + 0.62)
    d.rect("Activ", lx0 - 0.6, ly0, lx0 - 0.3, ly1)
    tap_contacts(d, lx0 - 0.45, ly0, ly1)
    d.rect("M1", lx0 - 0.53, (ly0 + ly1) / 2 - 0.08, mload["sd"][0][0] + 0.08, (ly0 + ly1) / 2 + 0.08)
    d.wire("M1", [(lx0 - 0.45, ly0 + 0.2), (lx0 - 0.45, H - 0.6)])
    d.via(lx0 - 0.45, H - 0.6, "M1", "M2")
    # substrate ties of the left column, VSS to the bottom rail
    tx_l = cx - 0.8
    d.rect("Activ", tx_l, 2.0, tx_l + 0.3, ly0 - 1.4)
    d.rect("pSD", tx_l - 0.03, 1.97, tx_l + 0.33, ly0 - 1.37)
    tap_contacts(d, tx_l + 0.15, 2.0, ly0 - 1.4)
    vss_l = tx_l + 0.15
    d.wire("M1", [(vss_l, 2.2), (vss_l, 0.6)])
    d.via(vss_l, 0.6, "M1", "M2")

    # VPR: Cm top plate through TopVia1, MCAS and MLOAD drains, MSF gate
    d.rect("TM1", cm[0] + a / 2 - 0.6, min(tab[1] - 0.95, cm[1] + a / 2 - 2.1), tab[0] + 0.63, tab[1] + 0.95)
    d.via(*tab, "M5", "TM1")
    d.via(*tab, "M2", "M5")
    d.via(vpr_x, tab[1], "M1", "M2")
    d.wire("M2", [tab, (vpr_x, tab[1])])
    (gx, gy) = msf["gate"]
    d.rect("M1", vpr_x - 0.03, gy - 0.15, gx, gy + 0.15)                # MSF gate to the MCAS drain
    for y in (tab[1] - 0.7, tab[1] + 0.7):                              # VSS shields beside the VPR wire
        d.wire("M2", [(tab[0] - 0.4, y), (vpr_x - 0.13, y)])
        d.via(vss_l, y, "M1", "M2")
    # CASN: MIN drain up to the MCAS source
    d.rect("M1", casn_x - 0.08, mn_in["box"][1][1] - 0.2, casn_x + 0.08, mcas["sd"][0][1] + 0.1)
    # PD: Cm bottom plate, MIN gate, MFB source, DAC switch
    pd_x = cm[0] + a / 2 + 0.3
    low = mfb["sd"][0][1] - 0.15
    d.via(mfb["sd"][0][0], low, "M1", "M2")
    d.via(*mn_in["gate"], "M1", "M2")
    d.via(pd_x, (low + mn_in["gate"][1]) / 2, "M2", "M5")
    d.wire("M2", [(mfb["sd"][0][0], low), (pd_x, low), (pd_x, mn_in["gate"][1]), mn_in["gate"]])
    pd_y = mdd["sd"][0][1] - 0.7
    d.wire("M2", [(pd_x, low), (pd_x, pd_y), (mdd["sd"][0][0], pd_y)])
    for x, y in (mdd["sd"][0], mdd["sd"][1], msp["sd"][1]):
        d.wire("M1", [(x, y), (x, pd_y)])
        d.via(x, pd_y, "M1", "M2")
    # PRD: MFB drain to the left edge
    d.via(mfb["sd"][1][0], low, "M1", "M3")
    d.wire("M3", [(mfb["sd"][1][0], low), (0.1, low)])
    # MIN and MSK sources to the tie column
    x_s, y_s = mn_in["sd"][1]
    d.wire("M1", [(x_s, y_s + 0.05), (x_s + 0.77, y_s + 0.05), (x_s + 0.77, msk["sd"][0][1])])
    d.wire("M1", [msk["sd"][0], (vss_l, msk["sd"][0][1])])
    # VSF: MSF source, MSK drain, up to the array's TopMetal2
    tm1_half = VIA_RULE["TV2"][0] / 2 + VIA_RULE["TV2"][2]                 # the stack's TopMetal1 pad
    vx = math.floor((arr["band_left"] - 1.64 - tm1_half) / 0.1) * 0.1      # TM1.b from the ring's band
    vy = arr["vsf"][1]
    d.wire("M1", [msk["sd"][1], (vx, msk["sd"][1][1]), (vx, msf["sd"][0][1])])
    d.via(vx, vy, "M1", "M5")
    d.via(vx, vy, "M5", "TM1")
    d.via(vx, vy, "TM1", "TM2")
    d.rect("TM2", vx - 1.0, vy - 1.0, arr["vsf"][0] + 1.0, vy + 1.0)
    # MSF drain to VDDA
    d.wire("M1", [msf["sd"][1], (msf["sd"][1][0], H - 0.6)])
    d.via(msf["sd"][1][0], H - 0.6, "M1", "M2")
    # VBN_SF: MSK and MCAS gates, to the left edge
    bx = vss_l + 0.15
    d.via(*msk["gate"], "M1", "M2")
    d.via(bx, msk["gate"][1], "M2", "M3")
    d.wire("M2", [msk["gate"], (bx, msk["gate"][1])])
    d.wire("M3", [(bx, msk["gate"][1]), (bx, mcas["gate"][1])])
    d.via(bx, mcas["gate"][1], "M2", "M3")
    d.via(*mcas["gate"], "M1", "M2")
    d.wire("M2", [(0.1, mcas["gate"][1]), mcas["gate"]])
    # VBP_PR: MLOAD gate to the left edge
    vbp_y = mload["gate"][1] + 1.2
    d.via(*mload["gate"], "M1", "M2")
    d.wire("M2", [mload["gate"], (mload["gate"][0], vbp_y), (0.1, vbp_y)])
    # DAC switch: OUT between the switches, DUMP, T and T_B to the left edge
    out_y = msd["sd"][1][1]
    d.rect("M1", msd["sd"][1][0] - 0.08, out_y - 0.08, msp["sd"][0][0] + 0.08, out_y + 0.08)
    out_x = (msd["sd"][1][0] + msp["sd"][0][0]) / 2
    d.via(out_x, out_y, "M1", "M3")
    d.wire("M3", [(out_x, out_y), (out_x, pd_y - 1.4), (0.1, pd_y - 1.4)])
    dump_x = msd["sd"][0][0]
    d.wire("M1", [msd["sd"][0], (dump_x, pd_y - 0.8)])
    d.via(dump_x, pd_y - 0.8, "M1", "M2")
    d.wire("M2", [(dump_x, pd_y - 0.8), (0.1, pd_y - 0.8)])
    t_y = msp["gate"][1] + 0.57
    d.via(*msp["gate"], "M1", "M2")
    d.wire("M2", [msp["gate"], (msp["gate"][0], t_y), (0.1, t_y)])
    gb = mdd["gate"][1]
    d.rect("M1", mdd["gate"][0] - 0.15, gb - 0.15, msd["gate"][0] + 0.15, gb + 0.15)
    d.via(mdd["gate"][0] + 0.9, gb, "M1", "M2")
    d.wire("M2", [(mdd["gate"][0] + 0.9, gb), (0.1, gb)])
    left = {"PD": (pd_x, pd_y + 3.0), "PRD": (0.3, low), "VPR": ((tab[0] + vpr_x) / 2, tab[1]),
            "VFB": mfb["gate"], "VSF": (vx, vy), "OUT": (0.3, pd_y - 1.4), "DUMP": (0.3, pd_y - 0.8),
            "T": (0.3, t_y), "T_B": (0.3, gb), "VBP_PR": (0.3, vbp_y), "VBN_SF": (0.3, mcas["gate"][1])}

    # ---- pFET units, reset switch and comparator loads on the right -------------
    ux, ytop = UNIT_X, arr["fg_y"] - 0.32
    uc = unit_column(d, ux, ytop)
    xd = uc["xd"]
    # The FG side of MRS is its source, at the least contacted extension (0.30 x 0.34 um), because that
    # junction leaks into FG when hot and drifts VDIFF.
    mrs = mos(d, ux + 1.10, ytop + 1.0, *SIZE["mrs"], "p", tail=0.6)
    d.rect("NWell", ux - 1.17, uc["bottom"] - 0.62, ux + uc["ln"] + 0.62, ytop + 2.0)
    # FG: down from the array's sheet between VSS shields to the MDP gates and the reset pair
    fy = arr["fg_y"]
    d.via(ux + 0.69, fy, "M1", "M4")
    d.rect("M4", arr["fg_x"], fy - 0.15, ux + 0.69, fy + 0.15)
    for y0 in (fy - 0.75, fy + 0.45):
        d.rect("M4", arr["right"] - 0.1, y0, ux + 1.1, y0 + 0.3)
    d.rect("M5", arr["right"] - 0.1, fy - 0.8, ux + 1.1, fy + 0.8)
    # RST_B up to its line from the reset loop
    g = mrs["gate"]
    d.via(*g, "M1", "M3")
    # VDDA: well tie column to the top rail
    d.wire("M1", [(ux - 0.4, ytop - 0.7), (ux - 0.9, ytop - 0.7), (ux - 0.9, H - 0.6)])
    d.via(ux - 0.9, H - 0.6, "M1", "M2")
    # comparator loads and the differencer's current sink, sources to a tie column
    # The 50 um ON load takes a column of its own. The OFF load and the sink keep the first column with
    # their drains up, so VDIFF leaves above the VBN_DIFF line's top and crosses no bias line.
    nx = ux + uc["ln"] + 1.32
    mx = nx + SIZE["msk_diff"][0] + 1.0
    mnoff = mos(d, nx, 12.1, *SIZE["mn_off"], "n", orient="E")
    mskd = mos(d, nx, mnoff["box"][1][1] + 0.82, *SIZE["msk_diff"], "n", orient="E")
    mnon = mos(d, mx, 11.0, *SIZE["mn_on"], "n", orient="E")
    tx = mx + 1.9
    d.rect("Activ", tx, 2.0, tx + 0.3, 73.0)
    d.rect("pSD", tx - 0.03, 1.97, tx + 0.33, 73.03)
    tap_contacts(d, tx + 0.15, 2.0, 73.0)
    d.wire("M1", [(tx + 0.15, 2.2), (tx + 0.15, 0.6)])
    d.via(tx + 0.15, 0.6, "M1", "M2")
    for source in (mskd["sd"][0], mnoff["sd"][0], mnon["sd"][1]):
        d.wire("M1", [source, (tx + 0.15, source[1])])
    drain = {"VDIFF": mskd["sd"][1], "COFF": mnoff["sd"][1], "CON": mnon["sd"][0]}
    d.wire("M1", [drain["VDIFF"], (xd, drain["VDIFF"][1])])
    d.wire("M1", [drain["COFF"], (xd, drain["COFF"][1])])
    d.wire("M1", [uc["con"], (xd, drain["CON"][1]), drain["CON"]])
    bias = {}
    for name, m, x in (("VBN_OFF", mnoff, nx + 1.4), ("VBN_DIFF", mskd, nx + 2.0), ("VBN_ON", mnon, mx + 0.4)):
        d.via(*m["gate"], "M1", "M2")
        d.via(x, m["gate"][1], "M2", "M3")
        d.wire("M2", [m["gate"], (x, m["gate"][1])])
        d.wire("M3", [(x, m["gate"][1]), (x, 0.1)])
        bias[name] = x

    # ---- input stage beside the loads, reset loop beside it, shifters below ------
    # The stage takes CON and COFF at the load drains, so only its rail-to-rail
    # outputs run into the reset loop.
    stage = {net: plan_stage(net, drain[net][1]) for net in ("CON", "COFF")}
    entries = {STAGE[net][1][-1]: max(y for dev in devices for other, y, _ in dev["pins"]
                                      if other == STAGE[net][1][-1]) for net, devices in stage.items()}
    xs = tx + 2.8                                                     # stage Activ edge, well clear of the tie
    plan = plan_reset(xs + 2.1, 10.4, H - 1.7, entries)              # lowest line just above the shifters
    rx, line = plan["x"], plan["line"]
    sx = rx["VSS"] + 0.65
    reach = {"RST_B": [g[0]], "VBN_RST": [rx["VBN_RST"]]}
    cross = [(rx["VBN_RST"], 0.1, line["VBN_RST"])]
    d.wire("M3", [g, (g[0], line["RST_B"])])
    d.wire("M3", [(rx["VBN_RST"], line["VBN_RST"]), (rx["VBN_RST"], 0.1)])
    for net in ("CON", "COFF"):
        columns, strap, runs = draw_stage(d, net, stage[net], xs, line)
        out = STAGE[net][1][-1]
        reach[out] = [columns[out]]
        (x, y) = drain[net]
        d.via(x, y, "M1", "M2")
        d.rect("M2", x, y - 0.1, columns[net] + 0.145, y + 0.1)
        # nFET ties to the VSS tie column, n-wells to the VDDR rail on Metal4
        for kind, y0, y1 in runs:
            if kind == "n":
                d.rect("M1", tx + 0.07, y0 + 0.045, strap, y0 + 0.255)
            else:
                y = snap((y0 + y1) / 2)
                via_cut(d, "V1", strap, y)
                d.via(strap, y, "M2", "M4")
                d.rect("M4", strap - 0.25, y - 0.25, rx["VDDR"], y + 0.25)
    x_reset = rx["right"] + 0.6
    d.rect("M4", x_reset - 0.2, 0.0, x_reset + 0.2, H)
    via_cut(d, "V3", x_reset, line["RESET_A"])
    reach["RESET_A"] = [x_reset]
    lines = {}
    for k, (ev, out, yb) in enumerate((("EV_ON", "ON", 3.5), ("EV_OFF", "OFF", 8.0))):
        ld = level_down(d, sx, yb)
        right = max(ld["right"], x_reset)
        xv, xo = right + 0.8, right + 1.5 + 0.7 * k
        lines["VDDD"], lines[out] = xv, xo
        d.via(*ld["out"], "M1", "M2")
        d.wire("M2", [ld["out"], (xo, ld["out"][1])])
        d.via(xo, ld["out"][1], "M2", "M3")
        d.via(*ld["vddd"], "M1", "M2")
        d.wire("M2", [ld["vddd"], (ld["vddd"][0], yb - 1.1), (xv, yb - 1.1)])
        d.via(xv, yb - 1.1, "M2", "M3")
        xin = sx + 0.565 - 1.2 * (1 - k)
        d.via(sx + 0.565, ld["in"][1], "M1", "M3")
        d.wire("M3", [(sx + 0.565, ld["in"][1]), (xin, ld["in"][1]), (xin, line[ev])])
        reach[ev] = [xin]
        cross.append((xin, ld["in"][1], line[ev]))
        for v in ld["vss"]:
            d.wire("M1", [v, (v[0], 0.6)])
            d.via(v[0], 0.6, "M1", "M2")
    reset = draw_reset(d, plan, reach, cross, H)
    W = lines["OFF"] + 0.8
    for name in ("VDDD", "ON", "OFF"):
        d.wire("M3", [(lines[name], 0.1), (lines[name], H - 0.1)])

    # ---- supplies, shields, oxide ------------------------------------------------
    d.rect("M2", 0.0, 0.0, W, 1.2)                                        # VSS
    d.rect("M2", 0.0, H - 1.2, W, H)                                      # VDDA
    for x in (arr["left"] + 1.0, (arr["left"] + arr["right"]) / 2, arr["right"] - 1.0):
        d.rect("M4", x - 0.4, 0.3, x + 0.4, arr["bottom"] + 0.5)
        d.via(x, 0.6, "M2", "M4")
    d.rect("TGO", 0.3, 0.3, W - 0.3, H - 0.3)

    # ---- port labels ----------------------------------------------------------------
    layer = {"PD": "M2", "PRD": "M3", "VPR": "M2", "VFB": "M1", "VSF": "M1", "OUT": "M3", "DUMP": "M2",
             "T": "M2", "T_B": "M2", "VBP_PR": "M2", "VBN_SF": "M2"}
    pins = [(layer[name], name, *xy) for name, xy in left.items()]
    pins += [("M1", "FG", ux + 0.69, fy), ("M1", "VDIFF", xd, uc["vdiff_y"][0] + 1.0), ("TM2", "VC2", *arr["vc2"]),
             ("M3", "RST_B", g[0], g[1] + 2.0), ("M4", "RESET_A", x_reset, H / 2),
             ("M1", "CON", *uc["con"]), ("M1", "COFF", xd, sum(uc["coff_y"]) / 2),
             ("M4", "VDDR", *reset["VDDR"]), ("M3", "VBN_RST", *reset["VBN_RST"]),
             ("M3", "ON", lines["ON"], H / 2), ("M3", "OFF", lines["OFF"], H / 2),
             ("M3", "VBN_DIFF", bias["VBN_DIFF"], 0.3), ("M3", "VBN_ON", bias["VBN_ON"], 0.3),
             ("M3", "VBN_OFF", bias["VBN_OFF"], 0.3),
             ("M2", "VDDA", W / 2, H - 0.6), ("M3", "VDDD", lines["VDDD"], H / 2), ("M2", "VSS", W / 2, 0.6)]
    for layer, text, x, y in pins:
        d.label(layer, text, x, y)
    return d, (W, H)


def main():
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")
    os.makedirs(out, exist_ok=True)
    d, (w, h) = build()
    d.lib.write_gds(os.path.join(out, "gulpix_core.gds"))
    print(f"gulpix_core: {w:.2f} x {h:.2f} um, written to build/layout/gulpix_core.gds")


if __name__ == "__main__":
    main()
