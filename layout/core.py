"""appraise-rc core layout: sky130A, drawn from the kit's layers with klayout.db.

    $PYTHON_EXE layout/core.py [CELL ...]        writes build/gds/CELL.gds (default: capbank)
    $PYTHON_EXE layout/core.py --png capbank     also docs/capbank_layout.png; this command
                                                 drew the committed picture
    $PYTHON_EXE layout/core.py comparator --png  build/gds/comparator.gds and
                                                 docs/comparator_layout.png (likewise)

The first part holds the shared primitives (layers, MOS, taps, vias, MIM unit, labels,
rows of fingers); the second draws the cells. Lengths in um; the database unit is 1 nm.
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- layers
# GDS numbers from the kit's KLayout layer map (libs.tech/klayout/tech/sky130A.map)
# and the sky130 GDS layer table.
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001


def nm(v):
    return int(round(v * 1000))


def box(cell, layer, x0, y0, x1, y1):
    """A rectangle in um on a named layer."""
    cell.shapes(LAYOUT.layer(*L[layer])).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def sq(cell, layer, x, y, a):
    box(cell, layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def label(cell, layer, x, y, text):
    """A port label on metal: text on the layer's label purpose, and a small pin shape."""
    cell.shapes(LAYOUT.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    cell.shapes(LAYOUT.layer(*PIN[layer])).insert(
        db.Box(nm(x) - 50, nm(y) - 50, nm(x) + 50, nm(y) + 50))


# ---------------------------------------------------------------- contacts and vias
# cut size, enclosure below, enclosure above (sky130: ct, via, via2, via3 rules, with the
# larger "adjacent sides" enclosure taken all round, and pads grown to each metal's least area)
CUT = {  # name: (cut layer, size, lower layer, lower pad, upper layer, upper pad)
    "mcon": ("mcon", 0.17, "li", 0.33, "m1", 0.32),
    "via": ("via", 0.15, "m1", 0.32, "m2", 0.32),
    "via2": ("via2", 0.20, "m2", 0.37, "m3", 0.50),
    "via3": ("via3", 0.20, "m3", 0.50, "m4", 0.50),
}
ORDER = ["li", "m1", "m2", "m3", "m4"]
CUT_ABOVE = {"li": "mcon", "m1": "via", "m2": "via2", "m3": "via3"}


def via(cell, name, x, y):
    """One cut with square pads on both layers."""
    cut, a, lo, plo, hi, phi = CUT[name]
    sq(cell, cut, x, y, a)
    sq(cell, lo, x, y, plo)
    sq(cell, hi, x, y, phi)


def stack(cell, x, y, lo, hi):
    """Stacked cuts from layer lo up to layer hi (li, m1, m2, m3, m4) at one point."""
    for layer in ORDER[ORDER.index(lo):ORDER.index(hi)]:
        via(cell, CUT_ABOVE[layer], x, y)


def licons(cell, x0, y0, x1, y1, pitch=0.36):
    """A row or column of 0.17 um licons centred in the box, at least one."""
    cuts = []
    along_x = (x1 - x0) > (y1 - y0)
    span = (x1 - x0) if along_x else (y1 - y0)
    n = max(1, int((span - 0.17) / pitch + 1e-9) + 1)
    first = -(n - 1) * pitch / 2
    for i in range(n):
        cx = (x0 + x1) / 2 + (first + i * pitch if along_x else 0)
        cy = (y0 + y1) / 2 + (0 if along_x else first + i * pitch)
        sq(cell, "licon", cx, cy, 0.17)
        cuts.append((cx, cy))
    return cuts


# ---------------------------------------------------------------- MOS transistor
FLAVOUR = {  # implant, marker, n-well
    "nfet_01v8": ("nsdm", None, False),
    "nfet_01v8_lvt": ("nsdm", "lvtn", False),
    "pfet_01v8": ("psdm", None, True),
    "pfet_01v8_lvt": ("psdm", "lvtn", True),
    "pfet_01v8_hvt": ("psdm", "hvtp", True),
}
SD = 0.29        # contacted source/drain length: licon 0.17, 0.055 to the gate, 0.065 to the end
_MOS = {}


def mos(flavour, w, l, nf=1):
    """A MOS cell: diffusion along x from 0, gates vertical, W along y from 0.

    Every source/drain gets licons, a li column and met1 over mcons; the gates are joined by
    a poly bar above the diffusion with licons, li, mcon and a met1 bar. Returns the cell and
    its pins: 'sd' [(x, y)] centres of the source/drain met1 columns, left to right (even
    index = source side of finger 0), 'g' the centre of the gate met1 bar, and 'bbox'.
    PMOS gets its n-well (0.18 around the diffusion); its tap is placed by the user inside a
    well that joins this one. LVT/HVT get lvtn/hvtp 0.18 around the diffusion.
    """
    key = (flavour, round(w, 3), round(l, 3), nf)
    if key in _MOS:
        return _MOS[key]
    implant, marker, well = FLAVOUR[flavour]
    name = f"{flavour}_w{nm(w)}_l{nm(l)}_nf{nf}"
    c = LAYOUT.create_cell(name)
    length = nf * l + (nf + 1) * SD
    box(c, "diff", 0, 0, length, w)
    pins = {"sd": [], "g": None}
    # source/drain contacts
    cy0, cy1 = 0.06, w - 0.06
    for i in range(nf + 1):
        x0 = i * (SD + l) + (0.065 if i == 0 else 0.06)
        cx = x0 + 0.085
        cuts = licons(c, cx - 0.085, cy0, cx + 0.085, cy1)
        ylo, yhi = cuts[0][1] - 0.085, cuts[-1][1] + 0.085
        box(c, "li", cx - 0.085, ylo - 0.1, cx + 0.085, yhi + 0.1)
        for (_, yy) in cuts:
            sq(c, "mcon", cx, yy, 0.17)
        box(c, "m1", cx - 0.115, min(ylo - 0.06, (ylo + yhi) / 2 - 0.2),
            cx + 0.115, max(yhi + 0.06, (ylo + yhi) / 2 + 0.2))
        pins["sd"].append((cx, w / 2))
    # gates and their bar
    bar0 = w + 0.2
    gx = []
    for i in range(nf):
        x0 = SD + i * (SD + l)
        box(c, "poly", x0, -0.13, x0 + l, bar0)
        gx.append(x0 + l / 2)
    bx0, bx1 = min(SD - 0.0, gx[0] - 0.135), max(SD + nf * l + (nf - 1) * SD, gx[-1] + 0.135)
    box(c, "poly", bx0, bar0, bx1, bar0 + 0.33)
    ly = bar0 + 0.165
    cuts = []
    for x in gx:
        if not cuts or x - cuts[-1] >= 0.36:
            sq(c, "licon", x, ly, 0.17)
            cuts.append(x)
    box(c, "npc", cuts[0] - 0.185, ly - 0.185, cuts[-1] + 0.185, ly + 0.185)
    box(c, "li", cuts[0] - 0.165, ly - 0.085, cuts[-1] + 0.165, ly + 0.085)
    for x in cuts:
        sq(c, "mcon", x, ly, 0.17)
    box(c, "m1", cuts[0] - 0.145, ly - 0.16, cuts[-1] + 0.145, ly + 0.16)
    pins["g"] = ((cuts[0] + cuts[-1]) / 2, ly)
    # implants, threshold markers, well
    box(c, implant, -0.125, -0.125, length + 0.125, w + 0.125)
    if marker:
        box(c, marker, -0.18, -0.18, length + 0.18, w + 0.18)
    if well:
        box(c, "nwell", -0.18, -0.18, length + 0.18, max(w + 0.18, bar0 + 0.33))
    pins["bbox"] = (-0.2, -0.2, length + 0.2, bar0 + 0.5)
    _MOS[key] = (c, pins)
    return c, pins


def place(parent, child, x, y, rot=0):
    """Place a cell at (x, y) turned by rot degrees (0, 90, 180, 270); returns a point map."""
    t = db.Trans(rot // 90, False, nm(x), nm(y))
    parent.insert(db.CellInstArray(child.cell_index(), t))

    def at(p):
        q = t * db.Point(nm(p[0]), nm(p[1]))
        return (q.x / 1000, q.y / 1000)
    return at


# ---------------------------------------------------------------- taps
def tap(cell, kind, x0, y0, x1, y1, metal=True):
    """A substrate (kind 'p') or n-well (kind 'n') tap strip with licons, li and, if metal,
    mcons and met1 along it. An n tap draws its n-well 0.18 around the tap."""
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    box(cell, "tap", x0, y0, x1, y1)
    along_x = (x1 - x0) >= (y1 - y0)
    if along_x:
        cuts = licons(cell, x0 + 0.12, (y0 + y1) / 2 - 0.085, x1 - 0.12, (y0 + y1) / 2 + 0.085)
        box(cell, "li", cuts[0][0] - 0.085, (y0 + y1) / 2 - 0.085 - (0.08 if len(cuts) == 1 else 0),
            cuts[-1][0] + 0.085, (y0 + y1) / 2 + 0.085 + (0.08 if len(cuts) == 1 else 0))
        if len(cuts) > 1:
            box(cell, "li", cuts[0][0] - 0.165, (y0 + y1) / 2 - 0.085, cuts[-1][0] + 0.165,
                (y0 + y1) / 2 + 0.085)
    else:
        cuts = licons(cell, (x0 + x1) / 2 - 0.085, y0 + 0.12, (x0 + x1) / 2 + 0.085, y1 - 0.12)
        box(cell, "li", (x0 + x1) / 2 - 0.085, cuts[0][1] - 0.165, (x0 + x1) / 2 + 0.085,
            cuts[-1][1] + 0.165)
    if metal:
        for (cx, cy) in cuts:
            sq(cell, "mcon", cx, cy, 0.17)
        xs = [p[0] for p in cuts]
        ys = [p[1] for p in cuts]
        box(cell, "m1", min(xs) - 0.16, min(ys) - 0.16, max(xs) + 0.16, max(ys) + 0.16)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "n":
        box(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    return cuts


# ---------------------------------------------------------------- MIM unit
CU = 10.0        # cap_mim_m3_1, W = L = 10 um (cells/units.spice: cu_w)
ENC3 = 0.14      # capm.3: met3 around capm
MARGIN = 0.55    # met3 below capm that holds a via2 (0.25 from capm) and a via3 (0.14 from capm)
VIA2Y = -0.35    # the bottom plate's via2, below the capm


def mim(cell, x, y, hub=None, rot=False):
    """One C_u at capm corner (x, y): capm 10 x 10 on a met3 bottom plate, 0.14 around and
    MARGIN on one side (below; above if rot, the unit turned 180 degrees) for the plate's
    own cuts. hub: one via3 at the capm edge opposite the margin, under a met4 stub that
    reaches hub um beyond the capm (to a strap); None for no hub.
    Returns the points for the bottom plate's via2 and via3 (in the margin, clear of capm)."""
    u = Unit(cell, x, y, rot)
    box(cell, "capm", x, y, x + CU, y + CU)
    u.box("m3", -ENC3, -MARGIN, CU + ENC3, CU + ENC3)
    if hub is not None:        # one via3, 0.14 inside the capm: the least met4 over the plate
        cx, cy = CU / 2, CU - 0.24
        u.sq("via3", cx, cy, 0.2)
        u.box("m4", cx - 0.165, cy - 0.165, cx + 0.165, CU + hub + 0.2)
    return {"via2": u.at(1.29, VIA2Y), "via3": u.at(3.0, -0.24)}


class Unit:
    """Drawing in a unit's own frame: capm corner at (0, 0), margin below; rot turns the unit
    by 180 degrees about its centre."""

    def __init__(self, cell, x, y, rot):
        self.cell, self.x, self.y, self.rot = cell, x, y, rot

    def at(self, px, py):
        if self.rot:
            px, py = CU - px, CU - py
        return (self.x + px, self.y + py)

    def box(self, layer, x0, y0, x1, y1):
        a, b = self.at(x0, y0), self.at(x1, y1)
        box(self.cell, layer, a[0], a[1], b[0], b[1])

    def sq(self, layer, px, py, a):
        self.box(layer, px - a / 2, py - a / 2, px + a / 2, py + a / 2)


def mim_tie_top(cell, x, y, rot=False):
    """Tie a unit's top plate to its own bottom plate (a dummy): one via3 in the capm and
    one on the margin, joined by met4."""
    u = Unit(cell, x, y, rot)
    u.sq("via3", 3.0, 0.5, 0.2)
    u.sq("via3", 3.0, -0.24, 0.2)
    u.box("m4", 2.8, -0.405, 3.2, 0.665)


# =================================================================== cells
PX = CU + 2 * ENC3 + 1.2           # unit pitch along x: plates 1.2 apart (capm.2b)
DH = 13.4                          # capm to capm across a band: one row's switches and tracks
DM = 3.0                           # capm to capm between the two inner rows' margins

# Active array, 10 columns x 4 rows, row 0 at the bottom: B A A B, so both banks' centroids
# are at the centre. A's rows in A's frame (B's rows are A's mirrored about the array's
# vertical centre line): a fixed unit, or the bit (0, 1, 2) whose plate it carries. Bit 2:
# (lower, 3) (lower, 6) (upper, 3) (upper, 6); bit 1: (lower, 4) (upper, 5), a point-symmetric
# pair about the centre; bit 0, a single unit, by the centre at (lower, 5).
LOWER = "aaa2102aaa"
UPPER = "aaa2a12aaa"
# Grid rows gj 0 to 5 (0 and 5 dummies): 1 B lower, 2 A lower, 3 A upper, 4 B upper. Each
# active row turns its top-plate hubs to a band of its own and its margin (bottom-plate cuts,
# vss line) to the other side:
#   0-1: B's lower row's band | 1-2: A's lower row's band | 2-3: two vss lines |
#   3-4: A's upper row's band | 4-5: B's upper row's band   (each band ends at the margin of
#   the row across it: the dummy rows turn their margins inward for this)
ROT = [True, True, True, False, False, False]   # True: margin above, hubs below
GAPS = [DH, DH, DM, DH, DH]        # capm to capm above grid row gj
VSSD = -VIA2Y                      # a row's vss line (met1) runs under its plates' via2
WS, LS = 0.42, 0.15                # series switch, nfet_01v8_lvt, one a unit (cells/capbank.spice)
WH, LH = 4.6, 0.3                  # hold switch, nfet_01v8, one a bit unit (cells/capbank.spice)
WR = 1.5                           # reset switch, nfet_01v8, L = 0.15
DP = 2.5                           # a unit's plate-side S/D, from its capm edge into its band
# a band's tracks (met3), from the capm edge: the ramp node first (next to the switches),
# then the sensed node (both move together: their coupling draws no charge), the gates
# 2 um on (at 0.5 um the sensed track took 29 fF from its neighbour vdd)
TRK = {"ramp": 4.0, "sense": 4.8, "vdd": 6.8, "c0": 7.6, "c1": 8.4, "c2": 9.2,
       "0b": 10.0, "1b": 10.8, "2b": 11.6}
TAPD = 12.2                        # the band's substrate tap, next to the facing row's vss line
RISERS = ["ramp", "sense", "vdd", "c0", "c1", "c2", "0b", "1b", "2b"]
SHARED = ("vdd", "c0", "c1", "c2")
BANKS = {"a": {"ramp": "va", "sense": "sa", "rst": "phib", "rows": (2, 3)},
         "b": {"ramp": "vb", "sense": "sb", "rst": "phi", "rows": (1, 4)}}


def unit(c, bank, xc, e, mx, sy, ch, plate):
    """One active unit's hub, series switch and (bit units) hold, in its band.

    Local frame: x across the row (mirrored for bank B), d from the hub-side capm edge e into
    the band. The top plate's hub drops (met4, via stack) to a met1 line onto the switch's
    plate-side S/D at d = DP; the switch's ramp side goes by met1 straight to the ramp track,
    its gate by met2 to its gate track. A fixed unit's plate goes on by met1 and met2 to the
    sense track; a bit unit's plate to its hold's drain, whose source drops by met1 to the
    vss line and gate by met2 to the inverted code's track."""
    def X(x):
        return xc + mx * x

    def Yd(d):
        return e + sy * d

    def bx(layer, x0, d0, x1, d1):
        box(c, layer, X(x0), Yd(d0), X(x1), Yd(d1))

    def vi(name, x, d):
        via(c, name, X(x), Yd(d))

    code = {(1, 1): db.Trans.R0, (-1, 1): db.Trans.M90, (1, -1): db.Trans.M0,
            (-1, -1): db.Trans.R180}[(mx, sy)]
    frame = db.Trans(code, db.Vector(nm(xc), nm(e)))

    def put(flav, w, l, rot, dx, dd):
        dev, p = mos(flav, w, l, 1)
        t = db.Trans(rot, db.Vector(nm(dx), nm(dd)))
        c.insert(db.CellInstArray(dev.cell_index(), frame * t))

        def loc(q):
            r = t * db.Point(nm(q[0]), nm(q[1]))
            return (r.x / 1000, r.y / 1000)
        return [loc(q) for q in p["sd"]], loc(p["g"])
    # hub: one via3 in the capm, met4 out to a stack down to met1, met1 to the switch
    sq(c, "via3", X(0), Yd(-0.24), 0.2)
    bx("m4", -0.2, -0.405, 0.2, 1.95)
    stack(c, X(0), Yd(1.7), "m1", "m4")
    bx("m1", -0.15, 1.7, 0.15, DP)
    if plate:
        c.shapes(LAYOUT.layer(*LABEL["m1"])).insert(db.Text(plate, db.Trans(nm(X(0)), nm(Yd(2.1)))))
    # series switch: diffusion along d, plate side (sd 1) at DP, gate bar to -x
    ln = LS + 2 * SD
    sd, g = put("nfet_01v8_lvt", WS, LS, db.Trans.M135, WS / 2, DP + ln - 0.15)
    dr = sd[0][1]
    bx("m1", -0.15, dr, 0.15, TRK["ramp"])
    stack(c, X(0), Yd(TRK["ramp"]), "m1", "m3")
    gt = "vdd" if ch == "a" else "c" + ch
    vi("via", g[0], g[1])
    bx("m2", g[0] - 0.15, g[1], g[0] + 0.15, TRK[gt])
    vi("via2", g[0], TRK[gt])
    if ch == "a":                                   # fixed: plate on to the sense track
        xs = 1.2
        bx("m1", 0, DP - 0.115, xs, DP + 0.115)
        vi("via", xs, DP)
        bx("m2", xs - 0.15, DP, xs + 0.15, TRK["sense"])
        vi("via2", xs, TRK["sense"])
    else:                                           # bit: plate to the hold's drain
        lh = LH + 2 * SD
        xh = WS / 2 + 0.8 + WH / 2
        sdh, gh = put("nfet_01v8", WH, LH, db.Trans.R270, xh - WH / 2, DP + lh - 0.15)
        bx("m1", 0, DP - 0.115, xh, DP + 0.115)
        vi("via", gh[0], gh[1])
        bx("m2", gh[0] - 0.15, gh[1], gh[0] + 0.15, TRK[ch + "b"])
        vi("via2", gh[0], TRK[ch + "b"])
        bx("m1", xh - 0.15, sdh[0][1], xh + 0.15, DH - VSSD)


def capbank():
    """Banks A and B in one array with a ring of dummies; every unit its own series switch
    (and hold, bit units) right under its plate, in the band beside its row.

    Why here: every unit is drawn alike, one hub and the same short met1 line to the same
    switch, so a unit's weight does not depend on its group (review R16's fault); a bit
    unit differs from a fixed one only by its hold, whose width balances the codes. Only the
    ramp, the sensed node and the gates run along the rows, on met3 tracks in each row's
    band. Each bank's tracks join risers (met2) beside the array, A's on the left, B's on
    the right, each the other's mirror image; the ramp and sense risers span all four bands
    on both sides, so that A and B carry the same wiring. The code inverters and the reset
    sit beyond the risers, by the array's middle."""
    c = LAYOUT.create_cell("capbank")
    ncol, nrow = len(LOWER), 4
    gw, gh = ncol + 2, nrow + 2
    Y = [0.0]
    for g in GAPS:
        Y.append(Y[-1] + CU + g)
    x_left, x_right = -ENC3, (gw - 1) * PX + CU + ENC3
    xmid = (x_left + x_right) / 2
    # ---- units: plates, bottom plates onto their row's vss line, dummies tied
    x_avss = x_left - 1.2                          # the array's vss trunk (A side)
    vss_lines = []
    for gj in range(gh):
        rot = ROT[gj]
        edge = Y[gj] + (CU if rot else 0)          # the capm edge on the margin side
        yv = edge + (1 if rot else -1) * VSSD
        vss_lines.append(yv)
        for gi in range(gw):
            x, y = gi * PX, Y[gj]
            pts = mim(c, x, y, hub=None, rot=rot)
            if not (1 <= gi <= ncol and 1 <= gj <= nrow):
                mim_tie_top(c, x, y, rot)
            px, py = pts["via2"]
            stack(c, px, py, "m1", "m3")
        box(c, "m1", x_avss - 0.2, yv - 0.16, 2 * xmid - x_avss + 0.2, yv + 0.16)
        for xv in (x_avss, 2 * xmid - x_avss):
            via(c, "via", xv, yv)
    # ---- risers (met2) beside the array, in A's frame
    # ramp and sense side by side, 2 um clear of the vss trunk and of the gate risers
    xr = {"ramp": x_avss - 2.0, "sense": x_avss - 2.8}
    xr.update({n: x_avss - 4.8 - 0.8 * k for k, n in enumerate(RISERS[2:])})
    x_far = (gw - 1) * PX - 0.6                    # own tracks end before the far dummies
    riser_y = {}                                    # (bank, name): [y]
    bands = []
    for bank, bd in BANKS.items():
        mx = 1 if bank == "a" else -1
        for upper, gj in ((False, bd["rows"][0]), (True, bd["rows"][1])):
            sy = 1 if upper else -1
            e = Y[gj] + (CU if upper else 0)
            row = UPPER if upper else LOWER
            count = {}
            for k, ch in enumerate(row):
                gi = k + 1 if bank == "a" else ncol - k
                plate = None
                if ch != "a":
                    order = [(r, kk) for r, rr in ((False, LOWER), (True, UPPER))
                             for kk, q in enumerate(rr) if q == ch]
                    plate = f"p{bank}{ch}{order.index((upper, k))}"
                unit(c, bank, gi * PX + CU / 2, e, mx, sy, ch, plate)
            bands.append((bank, mx, sy, e))
    for bank, mx, sy, e in bands:
        def fx(x):
            return x if mx == 1 else 2 * xmid - x
        for name in RISERS:
            y = e + sy * TRK[name]
            xa = xr[name]
            xb = 2 * xmid - xr[name] if name in SHARED else fx(x_far)
            if mx == -1 and name not in SHARED:
                xa = fx(xr[name])
            box(c, "m3", xa, y - 0.15, xb, y + 0.15)
            via(c, "via2", xa, y)
            riser_y.setdefault((bank, name), []).append(y)
            if name in SHARED:
                via(c, "via2", 2 * xmid - xr[name], y)
                other = "b" if bank == "a" else "a"
                riser_y.setdefault((other, name), []).append(y)
        # the band's substrate tap, joined to the facing row's vss line
        yt = e + sy * (TAPD + 0.145)
        tap(c, "p", PX - 0.6, yt - 0.145, 2 * xmid - PX + 0.6, yt + 0.145)
        box(c, "m1", PX - 0.6, yt, 2 * xmid - PX + 0.6, e + sy * (DH - VSSD))
    # ---- the reset and the code inverters beyond the risers, by the array's middle
    ln = 0.15 + 2 * SD
    x_dev = min(xr.values()) - 1.5 - ln            # devices' diffusion left edge
    y_dev = Y[2] + 0.5
    devs = [("r", None, WR)] + [("n", b, 0.42) for b in "012"] + [("p", b, 0.84) for b in "012"]
    for bank, bd in BANKS.items():
        mir = bank == "b"

        def fx(x):
            return 2 * xmid - x if mir else x

        def bx(layer, x0, y0, x1, y1):
            box(c, layer, fx(x0), y0, fx(x1), y1)

        def vi(name, x, y):
            via(c, name, fx(x), y)
        def join(y, xs):
            """a vss line that ends near a row's vss line joins it (no notch between the vias)"""
            for yv in vss_lines:
                if xs == x_avss and abs(y - yv) < 0.8:
                    bx("m1", xs - 0.6, min(y, yv) - 0.16, xs + 0.16, max(y, yv) + 0.16)
                    bx("m2", xs - 0.16, min(y, yv) - 0.16, xs + 0.16, max(y, yv) + 0.16)
        ys = []
        y0 = y_dev
        nw = []
        for kind, b, w in devs:
            if kind == "p" and not nw:
                y0 += 1.2                              # n-well clear of the NMOS taps
            flav = {"r": "nfet_01v8", "n": "nfet_01v8", "p": "pfet_01v8_hvt"}[kind]
            dev, p = mos(flav, w, 0.15, 1)
            t = db.Trans(db.Trans.M90 if mir else db.Trans.R0, db.Vector(nm(fx(x_dev)), nm(y0)))
            c.insert(db.CellInstArray(dev.cell_index(), t))
            sd = [(x_dev + q[0], y0 + q[1]) for q in p["sd"]]
            g = (x_dev + p["g"][0], y0 + p["g"][1])
            ym = y0 + w / 2
            # drain (left S/D) by met3 to its riser
            dest = "ramp" if kind == "r" else b + "b"
            stack(c, fx(sd[0][0]), ym, "m1", "m3")
            bx("m3", sd[0][0], ym - 0.15, xr[dest], ym + 0.15)
            vi("via2", xr[dest], ym)
            ys.append((dest, ym))
            # source (right S/D) by met1 to vss (the array's trunk) or vdd (its riser)
            xs = x_avss if kind != "p" else xr["vdd"]
            bx("m1", sd[1][0], ym - 0.15, xs, ym + 0.15)
            vi("via", xs, ym)
            join(ym, xs)
            ys.append(("vss" if kind != "p" else "vdd", ym))
            # gate by met1 to its code riser; the reset's gate is the port phi / phib
            if kind == "r":
                bx("m1", g[0], g[1] - 0.16, x_dev - 1.0, g[1] + 0.16)
                label(c, "m1", fx(x_dev - 0.8), g[1], bd["rst"])
            else:
                bx("m1", g[0], g[1] - 0.16, xr["c" + b], g[1] + 0.16)
                vi("via", xr["c" + b], g[1])
                ys.append(("c" + b, g[1]))
            # tap strip above the gate bar, by met1 to vss or vdd
            yt = y0 + w + 1.0
            tap(c, "p" if kind != "p" else "n", fx(x_dev), yt, fx(x_dev + ln), yt + 0.29)
            bx("m1", x_dev + 0.1, yt + 0.145 - 0.15, xs, yt + 0.145 + 0.15)
            vi("via", xs, yt + 0.145)
            join(yt + 0.145, xs)
            ys.append(("vss" if kind != "p" else "vdd", yt + 0.145))
            if kind == "p":
                nw.append((y0, yt + 0.29))
            y0 = yt + 0.29 + 1.0
        bx("nwell", x_dev - 0.4, nw[0][0] - 0.4, x_dev + ln + 0.4, nw[-1][1] + 0.4)
        for name, y in ys:
            if name != "vss":
                riser_y.setdefault((bank, name), []).append(y)
            else:
                riser_y.setdefault((bank, "vss"), []).append(y)
    # ---- risers and trunks, with the ports' labels (A's side names the shared ones)
    for bank, bd in BANKS.items():
        mir = bank == "b"
        for name in RISERS + ["vss"]:
            xa = x_avss if name == "vss" else xr[name]
            x = 2 * xmid - xa if mir else xa
            ys = riser_y.get((bank, name), []) + [yv for yv in (vss_lines[0], vss_lines[-1])
                                                  if name == "vss"]
            if name in ("ramp", "sense"):           # A's and B's alike: all four bands
                ys += [y for (bk, nn), yy in riser_y.items() for y in yy if nn == name]
            box(c, "m2", x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)
            text = {"ramp": bd["ramp"], "sense": bd["sense"]}.get(name, name)
            if name in ("ramp", "sense") or (not mir and name in SHARED + ("vss",)):
                label(c, "m2", x, (min(ys) + max(ys)) / 2, text)
    return c


def test_devices():
    """A check cell (not a product cell): one device of each flavour the comparator uses
    most, each tapped; terminals labelled mN_s, mN_d, mN_t (the second finger's source)."""
    c = LAYOUT.create_cell("prim_test")
    x = 0.0
    for i, (fl, w, l, nf) in enumerate((("nfet_01v8", 3.0, 4.0, 1), ("pfet_01v8_lvt", 0.42, 0.5, 2),
                                        ("nfet_01v8_lvt", 6.0, 2.0, 2), ("pfet_01v8_hvt", 0.84, 0.15, 1))):
        cell, p = mos(fl, w, l, nf)
        at = place(c, cell, x, 0)
        n = f"m{i}"
        for k, q in enumerate(p["sd"]):
            q = at(q)
            label(c, "m1", q[0], q[1], f"{n}_{'sdt'[k]}")
        g = at(p["g"])
        label(c, "m1", g[0], g[1], f"{n}_g")
        length = nf * l + (nf + 1) * SD
        if fl.startswith("p"):
            tap(c, "n", x, -1.0, x + length, -0.71)
            box(c, "nwell", x - 0.18, -1.18, x + length + 0.18, 0.5)
            label(c, "m1", x + length / 2, -0.855, f"{n}_b")
        else:
            tap(c, "p", x, -1.0, x + length, -0.71)
            if i == 0:
                label(c, "m1", x + length / 2, -0.855, "vsub")
        x += length + 3.0
    return c


# ---------------------------------------------------------------- finger rows (comparator)
TRACK = 0.5      # pitch of the met2 tracks beside a row: a via's 0.32 pad and 0.14 of space
GAP = 0.27       # diffusion to diffusion between islands (difftap.3)
SPREAD = 1.0     # the same beside a fast node's diffusion: less coupling from its contacts


def gate_pad(c, xs, l, y):
    """One poly bar over the gates at xs (centres) at height y (its lower edge), with licons,
    npc, li, mcons and a met1 bar; returns the bar's centre."""
    bx0, bx1 = min(xs[0] - l / 2, xs[0] - 0.135), max(xs[-1] + l / 2, xs[-1] + 0.135)
    box(c, "poly", bx0, y, bx1, y + 0.33)
    ly = y + 0.165
    cuts = []
    for x in xs:
        if not cuts or x - cuts[-1] >= 0.36:
            cuts.append(x)
    for x in cuts:
        sq(c, "licon", x, ly, 0.17)
        sq(c, "mcon", x, ly, 0.17)
    box(c, "npc", cuts[0] - 0.185, ly - 0.185, cuts[-1] + 0.185, ly + 0.185)
    box(c, "li", cuts[0] - 0.165, ly - 0.085, cuts[-1] + 0.165, ly + 0.085)
    box(c, "m1", cuts[0] - 0.145, ly - 0.16, cuts[-1] + 0.145, ly + 0.16)
    return ((cuts[0] + cuts[-1]) / 2, ly)


def sd_column(c, cx, w):
    """A contacted source/drain at centre cx of a diffusion 0..w: licons, li, mcons, met1."""
    cuts = licons(c, cx - 0.085, 0.06, cx + 0.085, w - 0.06)
    ylo, yhi = cuts[0][1] - 0.085, cuts[-1][1] + 0.085
    box(c, "li", cx - 0.085, ylo - 0.1, cx + 0.085, yhi + 0.1)
    for (_, yy) in cuts:
        sq(c, "mcon", cx, yy, 0.17)
    y0, y1 = min(ylo - 0.06, (ylo + yhi) / 2 - 0.2), max(yhi + 0.06, (ylo + yhi) / 2 + 0.2)
    box(c, "m1", cx - 0.115, y0, cx + 0.115, y1)
    return y0


def island(c, x, w, l, fingers):
    """One diffusion from x along x, W = w from y = 0, with fingers [(gate net, left net,
    right net)]; consecutive fingers on one gate net share a gate bar. Returns its length,
    the source/drain pins [(net, x, lower end of met1)] and gate pins [(net, x, y)]."""
    nf = len(fingers)
    length = nf * l + (nf + 1) * SD
    box(c, "diff", x, 0, x + length, w)
    sds, gates = [], []
    nets = [fingers[0][1]] + [f[2] for f in fingers]
    for i, n in enumerate(nets):
        cx = x + i * (SD + l) + (0.065 if i == 0 else 0.06) + 0.085
        sds.append((n, cx, sd_column(c, cx, w)))
    i = 0
    while i < nf:
        j = i
        while j + 1 < nf and fingers[j + 1][0] == fingers[i][0]:
            j += 1
        xs = []
        for k in range(i, j + 1):
            x0 = x + SD + k * (SD + l)
            box(c, "poly", x0, -0.13, x0 + l, w + 0.2)
            xs.append(x0 + l / 2)
        gates.append((fingers[i][0],) + gate_pad(c, xs, l, w + 0.2))
        i = j + 1
    return length, sds, gates


def finger_row(flavour, rows_devs, order, body, dummy_l=None, apart=()):
    """A row of islands in its own cell, diffusion from y = 0: fingers in the order given (device names, one entry a
    finger), each island's fingers sharing source/drain where the nets allow, a new island
    where they don't or W changes; a dummy island (gate, source and drain on the body net)
    at each end; an island edge on a net in apart keeps SPREAD from the next island.
    Returns the cell, its pins (in its own frame), its length and largest W."""
    implant, marker, well = FLAVOUR[flavour]
    sub = LAYOUT.create_cell(f"row_{len(_ROWS)}")
    _ROWS.append(sub)
    fl = []                                    # (gate, net a, net b, w, l)
    for name in order:
        fv, d, g, s, b, W, Lg, nf = rows_devs[name]
        fl.append((g, d, s, W / nf, Lg))
    groups = []                                # islands: [(w, l, [(g, left, right)])]
    left = None
    for k, (g, d, s, w, l) in enumerate(fl):
        cur = groups[-1] if groups else None
        if cur and cur[0] == w and cur[1] == l and left in (d, s) and \
                (l >= 0.27 or cur[2][-1][0] == g):
            right = s if left == d else d
            cur[2].append((g, left, right))
        else:                                  # a new island: start on the net the next one shares
            nxt = fl[k + 1] if k + 1 < len(fl) else None
            first = s if nxt and d in (nxt[1], nxt[2]) else d
            right = s if first == d else d
            groups.append((w, l, [(g, first, right)]))
        left = groups[-1][2][-1][2]
    dl = dummy_l or min(groups[0][1], 1.0)     # a dummy's poly edge is what matters
    isl = [(groups[0][0], dl, [(body, body, body)])] + groups + \
        [(groups[-1][0], dl, [(body, body, body)])]
    x = 0.0
    sds, gates, wmax = [], [], 0
    for k, (w, l, f) in enumerate(isl):
        if k and (f[0][1] in apart or isl[k - 1][2][-1][2] in apart):
            x += SPREAD - GAP
        n, s_, g_ = island(sub, x, w, l, f)
        sds += s_
        gates += g_
        wmax = max(wmax, w)
        x += n + GAP
    length = x - GAP
    box(sub, implant, -0.125, -0.125, length + 0.125, wmax + 0.125)
    if marker:
        box(sub, marker, -0.18, -0.18, length + 0.18, wmax + 0.18)
    return {"cell": sub, "sd": sds, "g": gates, "len": length, "w": wmax}


def put(c, row, x, y, flip=False):
    """Place a finger row with its diffusion's lower left corner at (x, y), or, flipped
    upside down, its upper left corner; its pins move too."""
    sg = -1 if flip else 1
    c.insert(db.CellInstArray(row["cell"].cell_index(), db.Trans(0, flip, nm(x), nm(y))))
    row["sd"] = [(n, x + px, y + sg * py) for (n, px, py) in row["sd"]]
    row["g"] = [(n, x + px, y + sg * py) for (n, px, py) in row["g"]]


_ROWS = []


def comparator():
    """The comparator (cells/comparator.spice): rows of fingers from the bottom up, each row
    with its tap strip below, its source/drain tracks (met2) between the tap and the
    diffusion and its gate tracks (met2) above, dummies at its ends; a flipped row ("^")
    has its gate tracks below and its tap on top. o1 is kept short: its rows sit one above
    the other, shifted so that their o1 pins line up on one met3 spine, their o1 tracks
    outermost, facing each other; the other rows are centred on the spine. Every other net
    on more than one track gets one met3 line near the middle of its pins."""
    # ---- devices as in the schematic: flavour, d, g, s, b, W (w times m), L, fingers
    # (one finger a copy: m in the schematic is drawn as that many fingers)
    DEV = {
        "m0": ("nfet_01v8", "tail", "vbn", "vss", "vss", 4.0, 4, 2),       # tail, 2 bias units
        "m1": ("nfet_01v8_lvt", "o1", "inp", "tail", "vss", 6.0, 2, 2),    # pair, inp side
        "m2": ("nfet_01v8_lvt", "g", "inn", "tail", "vss", 6.0, 2, 2),     # pair, inn side
        "m3": ("pfet_01v8_lvt", "g", "g", "vdd", "vdd", 2.0, 6, 2),        # mirror diode
        "m4": ("pfet_01v8_lvt", "o1", "g", "vdd", "vdd", 2.0, 6, 2),       # mirror out
        "mc": ("pfet_01v8_lvt", "vss", "vgc", "o1", "vdd", 2.0, 1, 1),     # clamp follower
        "mr2": ("pfet_01v8_lvt", "vgc", "vgc", "n1", "vdd", 8.0, 1, 4),    # 4 copies of mc
        "mr1": ("pfet_01v8_lvt", "n1", "n1", "vdd", "vdd", 3.36, 1, 4),    # 4 copies of m5
        "mb": ("nfet_01v8", "vgc", "vbn", "vss", "vss", 1.0, 4, 1),        # half a bias unit
        "m5": ("pfet_01v8_lvt", "o2", "o1", "vdd", "vdd", 0.84, 1, 1),     # trip device
        "m6": ("nfet_01v8", "o2", "vbn", "vss", "vss", 2.0, 4, 1),         # one bias unit
        "m7": ("pfet_01v8_hvt", "o3", "o2", "vdd", "vdd", 0.84, 0.15, 1),  # inverter 1
        "m8": ("nfet_01v8", "o3", "o2", "vss", "vss", 0.42, 0.15, 1),
        "m9": ("pfet_01v8_hvt", "out", "o3", "vdd", "vdd", 0.84, 0.15, 1),  # inverter 2
        "m10": ("nfet_01v8", "out", "o3", "vss", "vss", 0.42, 0.15, 1),
        "mh": ("nfet_01v8", "o1", "enb", "vss", "vss", 0.42, 0.15, 1),    # power-down hold
    }
    # ---- rows, bottom up, fingers left to right: the pair B A A B with o1 (A's drain) in
    # the middle, the mirror interdigitated likewise, each copy pair (mc in mr2, m5 in mr1)
    # with the single device at the centre; the rows on o1 one above the other
    ROWS = [
        ["mh", "m0", "m0", "mb"],
        ["^", "m2", "m1", "m1", "m2"],
        ["m3", "m4", "m4", "m3"],
        ["mr2", "mr2", "mc", "mr2", "mr2"],
        ["^", "mr1", "mr1", "m5", "mr1", "mr1"],
        ["^", "m7", "m9"],
        ["m6", "m8", "m10"],
    ]
    PORTS = ["vdd", "vss", "enb", "vbn", "vbp", "inp", "inn", "out"]
    SPINE = "o1"                               # the net on the met3 spine
    c = LAYOUT.create_cell("comparator")
    count = {}
    spec = [(r[0] == "^", [n for n in r if n != "^"]) for r in ROWS]
    for (_, r) in spec:
        for n in r:
            assert DEV[n][0] == DEV[r[0]][0] and DEV[n][4] == DEV[r[0]][4], f"a row: {r}"
            count[n] = count.get(n, 0) + 1
    for n, d in DEV.items():
        assert count.get(n, 0) == d[7], f"{n}: {count.get(n, 0)} fingers drawn, {d[7]} meant"
    rows = [finger_row(DEV[r[0]][0], DEV, r, DEV[r[0]][4], apart=(SPINE,)) for (_, r) in spec]
    # ---- shift the rows that reach o1 so that their o1 pins line up on the spine, and
    # centre the others on it
    def centre(row):
        xs = [q for (n, q, _) in row["sd"] + row["g"] if n == SPINE]
        return sum(xs) / len(xs) if xs else None
    xsp = round(max(centre(row) for row in rows if centre(row) is not None), 2)
    tracks = {}                                # net: [(y, x_from, x_to)] on met2
    y = 0.0
    wells = []                                 # (body, x0, y0, x1, y1)
    prev = None
    for (flip, r), row in zip(spec, rows):
        fl, body = DEV[r[0]][0], DEV[r[0]][4]
        pmos = FLAVOUR[fl][2]
        dx = round(xsp - (centre(row) if centre(row) is not None else row["len"] / 2), 2)
        sdn, gn = [], []
        for n in r:
            _, d, g, s_, *_ = DEV[n]
            sdn += [m for m in (d, s_) if m != body and m not in sdn]
            if g not in gn and g != body:
                gn.append(g)
        sdn.sort(key=lambda m: m == SPINE)     # o1 outermost: the spine ends there
        gn.sort(key=lambda m: m == SPINE)
        length, w = row["len"], row["w"]
        # vertical plan of the row, bottom up: tap, sd tracks, diffusion, gate tracks; or,
        # flipped (sg = -1), gate tracks, diffusion (hanging from y0), sd tracks, tap
        if prev is not None and prev[:2] != (pmos, body):
            y += 1.5 if pmos else 0.6          # n-well to n-well 1.27, n-well to ndiff 0.34
        elif prev is not None and prev[2] and not flip:
            y += 0.2                           # two tap strips face: implant spacing 0.38
        sg = -1 if flip else 1
        if not flip:
            y0 = y + 0.16 + 0.45 + TRACK * len(sdn)
        else:
            y0 = y + (0.16 + TRACK * (len(gn) - 1) + 0.95 if gn else 0.6) + w
        ysd = [y0 - sg * (0.45 + TRACK * k) for k in range(len(sdn))]
        yg = [y0 + sg * (w + 0.95 + TRACK * k) for k in range(len(gn))]
        yt = y0 - sg * (0.45 + TRACK * len(sdn))
        put(c, row, dx, y0, flip)
        # tap strip and the body's way to the channel
        tap(c, "n" if pmos else "p", dx, yt - 0.145, dx + length, yt + 0.145)
        tracks.setdefault(body, []).append((yt, dx + 0.3, dx + length - 0.3))
        for (n, px, py) in row["sd"]:
            if n == body:                      # straight to the tap
                box(c, "m1", px - 0.115, yt, px + 0.115, py + sg * 0.1)
            else:
                ty = ysd[sdn.index(n)]
                box(c, "m1", px - 0.115, ty, px + 0.115, py + sg * 0.1)
                via(c, "via", px, ty)
                tracks.setdefault(n, []).append((ty, px, px))
        for (n, px, py) in row["g"]:
            if n == body:                      # a dummy: gate to its source and drain
                sx = max(q for (m, q, _) in row["sd"] if q < px)
                sx1 = min(q for (m, q, _) in row["sd"] if q > px)
                box(c, "m1", sx - 0.115, y0 + sg * 0.2, sx1 + 0.115, py + sg * 0.16)
                continue
            ty = yg[gn.index(n)]
            box(c, "m1", px - 0.115, py, px + 0.115, ty)
            via(c, "via", px, ty)
            tracks.setdefault(n, []).append((ty, px, px))
        ends = sorted([yt - 0.16, yt + 0.16, y0 + sg * (w + 0.6)] + [v + sg * 0.16 for v in yg])
        if pmos:
            wells.append([body, dx - 0.4, min(yt - 0.345, y0 - w - 0.18),
                          dx + length + 0.18, max(yt + 0.345, y0 + w + 0.18)])
        prev = (pmos, body, flip)
        y = ends[-1] + 0.5
    # ---- wells: one box a row, joined where the next row has the same body
    for k, wl in enumerate(wells):
        if k + 1 < len(wells) and wells[k + 1][0] == wl[0]:
            wl[4] = wells[k + 1][2]
            wl[1] = min(wl[1], wells[k + 1][1])
            wells[k + 1][1] = wl[1]
            wl[3] = wells[k + 1][3] = max(wl[3], wells[k + 1][3])
        box(c, "nwell", *wl[1:])
    # ---- verticals: each net on more than one track gets one met3 line, o1's at the spine,
    # the others as near the middle of their pins as the lines already drawn allow
    # (0.8 apart, or KEEP from the fast nodes); a tap strip is met there by a via anywhere
    KEEP = {SPINE: 2.0, "o2": 1.6}
    PRIO = [SPINE, "o2", "g", "o3", "out", "tail"]
    order = sorted(tracks, key=lambda n: (n in ("vdd", "vss"), PRIO.index(n) if n in PRIO
                                          else len(PRIO), n))
    xv, lines = {}, []
    for n in order:
        ts = tracks[n]
        yy = [t[0] for t in ts]
        if len(set(yy)) < 2:
            continue
        pins = sorted(t[1] for t in ts if t[1] == t[2])
        if n == SPINE:
            x = xsp
        else:
            lo = max(t[1] for t in ts)             # within every tap strip if it can
            hi = min(t[2] for t in ts)
            pref = pins[len(pins) // 2] if pins else (lo + hi) / 2
            for k in range(80):
                x = round(pref + 0.8 * ((k + 1) // 2) * (1 if k % 2 else -1), 2)
                if all(abs(x - x1) >= max(0.8, KEEP.get(m, 0), KEEP.get(n, 0))
                       or min(yy) > y1b + 0.5 or max(yy) < y1a - 0.5
                       for (m, x1, y1a, y1b) in lines):
                    break
        xv[n] = x
        lines.append((n, x, min(yy), max(yy)))
    for n, ts in tracks.items():
        for ty in sorted(set(t[0] for t in ts)):
            here = [t for t in ts if t[0] == ty]
            xs = [t[1] for t in here if t[1] == t[2]]
            for (_, a0, a1) in (t for t in here if t[1] != t[2]):   # a tap strip
                xt = min(max(xv.get(n, a0), a0), a1)
                via(c, "via", xt, ty)
                xs.append(xt)
            if n in xv:
                xs.append(xv[n])
                via(c, "via2", xv[n], ty)
            box(c, "m2", min(xs) - 0.1, ty - 0.1, max(xs) + 0.1, ty + 0.1)
            xs.sort()
            for xa, xb in zip(xs, xs[1:]):        # no notch between two close pads
                if 0 < xb - xa < 0.6:
                    box(c, "m2", xa, ty - 0.16, xb, ty + 0.16)
        if n in xv:
            yy = [t[0] for t in ts]
            box(c, "m3", xv[n] - 0.15, min(yy), xv[n] + 0.15, max(yy))
    # ---- ports, on the top cell's metal
    x0 = min(x for (_, x, _, _) in lines) - 1.0
    for p in PORTS:
        if p in xv:
            yy = [t[0] for t in tracks[p]]
            label(c, "m3", xv[p], (min(yy) + max(yy)) / 2, p)
        elif p in tracks:
            ty, xa, xb = tracks[p][0]
            label(c, "m2", xa, ty, p)
        else:                                  # a port no device uses: a labelled stub
            box(c, "m2", x0 - 0.1, 0.0, x0 + 0.1, 0.6)
            label(c, "m2", x0, 0.3, p)
    return c


def write(cell, name):
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, f"{name}.gds")
    opts = db.SaveLayoutOptions()
    opts.add_cell(cell.cell_index())
    LAYOUT.write(path, opts)
    print(f"wrote {os.path.relpath(path, ROOT)}")
    return path


def png(cell, path, width=900):
    """A small picture of the cell: plates, capm, met4, diffusion and met1/met2 lines."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(os.path.join(ROOT, "build", "gds", f"{cell}.gds"), True)
    colours = {"m3": "#3050ff", "capm": "#c0c0c0", "m4": "#c02020", "diff": "#20a020",
               "poly": "#d0a000", "m1": "#8020c0", "m2": "#00a0a0", "tap": "#606060"}
    if cell == "comparator":                   # devices: wells, diffusion, poly, li, met1-3
        colours = {"nwell": "#e8e0a0", "diff": "#20a020", "tap": "#606060", "poly": "#d04000",
                   "li": "#a0a0ff", "m1": "#8020c0", "m2": "#00a0a0", "m3": "#3050ff"}
    for name, col in colours.items():
        lp = lay.LayerPropertiesNode()
        lp.source = f"{L[name][0]}/{L[name][1]}@1"
        lp.fill_color = int(col[1:], 16)
        lp.frame_color = int(col[1:], 16)
        lp.dither_pattern = 1 if name in ("m3",) or (cell == "comparator" and name == "nwell") else 5
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    b = view.cellview(idx).cell.dbbox()
    height = int(width * b.height() / b.width())
    view.save_image(path, width, height)
    print(f"wrote {os.path.relpath(path, ROOT)}")


CELLS = {"capbank": capbank, "comparator": comparator, "prim_test": test_devices}

if __name__ == "__main__":
    args = sys.argv[1:]
    make_png = "--png" in args
    names = [a for a in args if not a.startswith("--")] or ["capbank"]
    for n in names:
        write(CELLS[n](), n)
        if make_png:
            png(n, os.path.join(ROOT, "docs", f"{n}_layout.png"))
