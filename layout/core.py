#!/usr/bin/env python3
# ============================================================================
# core.py   draws gulpix_core (circuits/core.sp) with gdstk on IHP SG13G2
# ============================================================================
"""The drawn core of gulpix: photoreceptor, follower, differencer with its cap
array, both comparators, the DAC switch and the two level-down shifters.

Every device is drawn on the kit's layers without PCells. The sizes are those
of the leaf files in circuits/, and a resize is a change in SIZE, COUNT or
CAP, from which the placement follows. Writes build/layout/gulpix_core.gds.
"""

import os

import gdstk

# ----------------------------------------------------------------------------
# Device sizes (w, l in um), as in circuits/*.sp
# ----------------------------------------------------------------------------

SIZE = {
    "mfb": (0.5, 1), "min": (2, 1), "mcas": (10, 0.5), "mload": (1, 4),      # photoreceptor
    "msf": (5, 1), "msk_sf": (0.3, 10),                                     # follower
    "unit": (0.75, 1.5), "msk_diff": (2, 8), "mrs": (0.3, 0.4),                        # differencer
    "mn_on": (0.4, 25), "mn_off": (0.4, 25),                                # comparator loads
    "msp": (0.3, 0.45), "msd": (0.3, 0.45), "mdp_dac": (0.15, 0.45),        # DAC switch
    "mn1": (0.3, 0.45), "mp1": (0.6, 0.4), "mn2": (0.6, 0.45), "mp2": (1.2, 0.4),   # level-down
}
COUNT = {"mdp": 24, "off": 16, "on": 9}                 # pFET units: MDP, OFF pFET, ON stack
CAP = {"unit": 2.3, "cm": 7.5}                          # cap_cmim unit side and Cm side, um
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


def mim(d, cx, cy, a, plate=True, pad=True):
    """A cap_cmim of a x a um centred at cx, cy: Vmim cuts under a TopMetal1 pad, and the Metal5 plate."""
    d.box("MIM", cx, cy, a, a)
    n = max(1, int((a - 0.72 + 0.42) / 0.84))
    pitch = 0.84
    for i in range(n):
        for j in range(n):
            d.box("Vmim", cx + (i - (n - 1) / 2) * pitch, cy + (j - (n - 1) / 2) * pitch, 0.42, 0.42)
    if pad:
        t = max(1.9, (n - 1) * pitch + 0.42 + 0.84)
        d.box("TM1", cx, cy, min(t, a), min(t, a))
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
    t = 0.95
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
    return {"vsf": vsf, "fg_y": fg_y, "fg_x": hi[0], "right": rhi[0] + e, "left": rlo[0] - e,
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
    vx, vy = 17.7, arr["vsf"][1]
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
    mrs = mos(d, ux + 1.10, ytop + 1.0, *SIZE["mrs"], "p", tail=0.6)
    d.rect("NWell", ux - 1.17, uc["bottom"] - 0.62, ux + uc["ln"] + 0.62, ytop + 2.0)
    # FG: down from the array's sheet between VSS shields to the MDP gates and the reset pair
    fy = arr["fg_y"]
    d.via(ux + 0.69, fy, "M1", "M4")
    d.rect("M4", arr["fg_x"], fy - 0.15, ux + 0.69, fy + 0.15)
    for y0 in (fy - 0.75, fy + 0.45):
        d.rect("M4", arr["right"] - 0.1, y0, ux + 1.1, y0 + 0.3)
    d.rect("M5", arr["right"] - 0.1, fy - 0.8, ux + 1.1, fy + 0.8)
    # RST_B up to the top edge
    g = mrs["gate"]
    d.via(*g, "M1", "M3")
    d.wire("M3", [g, (g[0], H - 0.1)])
    # VDDA: well tie column to the top rail
    d.wire("M1", [(ux - 0.4, ytop - 0.7), (ux - 0.9, ytop - 0.7), (ux - 0.9, H - 0.6)])
    d.via(ux - 0.9, H - 0.6, "M1", "M2")
    # comparator loads and the differencer's current sink, sources to a tie column
    nx = ux + uc["ln"] + 1.32
    mnon = mos(d, nx, 11.0, *SIZE["mn_on"], "n", orient="E")
    mnoff = mos(d, nx, mnon["box"][1][1] + 0.82, *SIZE["mn_off"], "n", orient="E")
    mskd = mos(d, nx, mnoff["box"][1][1] + 0.82, *SIZE["msk_diff"], "n", orient="E")
    tx = nx + 3.2
    d.rect("Activ", tx, 2.0, tx + 0.3, 73.0)
    d.rect("pSD", tx - 0.03, 1.97, tx + 0.33, 73.03)
    tap_contacts(d, tx + 0.15, 2.0, 73.0)
    d.wire("M1", [(tx + 0.15, 2.2), (tx + 0.15, 0.6)])
    d.via(tx + 0.15, 0.6, "M1", "M2")
    for m in (mskd, mnoff, mnon):
        ys = m["sd"][1][1]
        d.wire("M1", [(m["sd"][1][0], ys), (tx + 0.15, ys)])
    d.wire("M1", [mskd["sd"][0], (xd, mskd["sd"][0][1])])                 # VDIFF
    d.wire("M1", [mnoff["sd"][0], (xd, mnoff["sd"][0][1])])               # COFF
    d.wire("M1", [uc["con"], (xd, mnon["sd"][0][1]), mnon["sd"][0]])     # CON
    bias = {}
    for k, (name, m) in enumerate((("VBN_DIFF", mskd), ("VBN_OFF", mnoff), ("VBN_ON", mnon))):
        x = tx + 1.0 + 0.6 * k
        d.via(*m["gate"], "M1", "M2")
        d.via(x, m["gate"][1], "M2", "M3")
        d.wire("M2", [m["gate"], (x, m["gate"][1])])
        d.wire("M3", [(x, m["gate"][1]), (x, 0.1)])
        bias[name] = x

    # ---- level-down shifters and the digital lines along the far edge ----------
    sx = tx + 4.0
    lines = {}
    for k, (ev, out, yb) in enumerate((("EV_ON", "ON", 3.5), ("EV_OFF", "OFF", 8.0))):
        ld = level_down(d, sx, yb)
        xv, xo = ld["right"] + 0.8, ld["right"] + 1.5 + 0.7 * k
        lines["VDDD"], lines[out] = xv, xo
        d.via(*ld["out"], "M1", "M2")
        d.wire("M2", [ld["out"], (xo, ld["out"][1])])
        d.via(xo, ld["out"][1], "M2", "M3")
        d.via(*ld["vddd"], "M1", "M2")
        d.wire("M2", [ld["vddd"], (ld["vddd"][0], yb - 1.1), (xv, yb - 1.1)])
        d.via(xv, yb - 1.1, "M2", "M3")
        xin = sx + 0.565 - 1.2 * k
        d.via(sx + 0.565, ld["in"][1], "M1", "M3")
        d.wire("M3", [(sx + 0.565, ld["in"][1]), (xin, ld["in"][1]), (xin, 0.1)])
        lines[ev] = xin
        for v in ld["vss"]:
            d.wire("M1", [v, (v[0], 0.6)])
            d.via(v[0], 0.6, "M1", "M2")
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
             ("M3", "RST_B", mrs["gate"][0], H - 0.3),
             ("M1", "CON", *uc["con"]), ("M1", "COFF", xd, sum(uc["coff_y"]) / 2),
             ("M3", "EV_ON", lines["EV_ON"], 0.3), ("M3", "EV_OFF", lines["EV_OFF"], 0.3),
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
