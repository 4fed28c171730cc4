"""appraise-rc layout kit: sky130A's layers, devices, contacts and vias."""
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def units_param(name):
    """A size from cells/units.spice (.param NAME = value), which the cells and benches use."""
    with open(os.path.join(ROOT, "cells", "units.spice")) as f:
        for line in f:
            m = re.match(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                return float(m.group(1))
    raise SystemExit(f"layout: cells/units.spice sets no {name}")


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

LAYOUT = db.Layout()      # every block and the top in one layout; lengths in um
LAYOUT.dbu = 0.001        # 1 nm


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
CU = units_param("cu_w")   # C_u: cap_mim_m3_1, W = L, the cells' unit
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


def write(cell, name):
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, f"{name}.gds")
    opts = db.SaveLayoutOptions()
    opts.add_cell(cell.cell_index())
    LAYOUT.write(path, opts)
    print(f"wrote {os.path.relpath(path, ROOT)}")
    return path


# picture colours: the bank's plates and metals; a device block's wells, diffusion, poly, li, metals
PLATE_COLOURS = {"m3": "#3050ff", "capm": "#c0c0c0", "m4": "#c02020", "diff": "#20a020",
                 "poly": "#d0a000", "m1": "#8020c0", "m2": "#00a0a0", "tap": "#606060"}
DEVICE_COLOURS = {"nwell": "#e8e0a0", "diff": "#20a020", "tap": "#606060", "poly": "#d04000",
                  "li": "#a0a0ff", "m1": "#8020c0", "m2": "#00a0a0", "m3": "#3050ff"}


def png(cell, path, width=900, colours=None):
    """A small picture of the cell from build/gds/CELL.gds, in the colours given."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(os.path.join(ROOT, "build", "gds", f"{cell}.gds"), True)
    colours = colours or PLATE_COLOURS
    for name, col in colours.items():
        lp = lay.LayerPropertiesNode()
        lp.source = f"{L[name][0]}/{L[name][1]}@1"
        lp.fill_color = int(col[1:], 16)
        lp.frame_color = int(col[1:], 16)
        lp.dither_pattern = 1 if name in ("m3", "nwell") else 5
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    b = view.cellview(idx).cell.dbbox()
    height = int(width * b.height() / b.width())
    view.save_image(path, width, height)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def main(draw, name, colours=None):
    """A block script's command line: draws the cell into build/gds/NAME.gds; with --png
    also docs/NAME_layout.png (the command that drew the committed picture)."""
    write(draw(), name)
    if "--png" in sys.argv[1:]:
        png(name, os.path.join(ROOT, "docs", f"{name}_layout.png"), colours=colours)


# ---------------------------------------------------------------- standard cells (srlatch)
# The kit's sky130_fd_sc_hd cells, read from its GDS into the layout once each, under their own
# names; their pins (li1) from the library's LEF. Sites are 0.46 x 2.72 um.
SC_HD = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd")
SITE_W, SITE_H = 0.46, 2.72
_SC = {}
_SC_LIB = []
_SC_GDS = []


def sc_pins(name):
    """{pin: [(x0, y0, x1, y1)]} of a sc_hd cell's signal pins on li1, and its width, from the LEF."""
    import re
    if not _SC_LIB:
        with open(os.path.join(SC_HD, "lef", "sky130_fd_sc_hd.lef")) as f:
            _SC_LIB.append(f.read())
    full = "sky130_fd_sc_hd__" + name
    m = re.search(rf"MACRO {full}\n(.*?)END {full}\n", _SC_LIB[0], re.S).group(1)
    width = float(re.search(r"SIZE ([\d.]+) BY", m).group(1))
    pins = {}
    for p in re.finditer(r"PIN (\S+)(.*?)END \1", m, re.S):
        for layer, body in re.findall(r"LAYER (\S+) ;(.*?)(?=LAYER|END)", p.group(2), re.S):
            if layer == "li1":
                pins.setdefault(p.group(1), []).extend(
                    tuple(map(float, r)) for r in
                    re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+)", body))
    return pins, width


def sc_cell(name):
    """The cell sky130_fd_sc_hd__NAME in the layout (read from the kit's GDS once), its pins
    and width."""
    full = "sky130_fd_sc_hd__" + name
    if full not in _SC:
        if LAYOUT.has_cell(full):
            c = LAYOUT.cell(full)
        else:
            if not _SC_GDS:
                _SC_GDS.append(db.Layout())
                _SC_GDS[0].read(os.path.join(SC_HD, "gds", "sky130_fd_sc_hd.gds"))
            c = LAYOUT.create_cell(full)
            c.copy_tree(_SC_GDS[0].cell(full))
        _SC[full] = (c,) + sc_pins(name)
    return _SC[full]


def sc_place(parent, name, x, y, mirror=False, flip=False):
    """Place sc_hd cell NAME with its site box's lower left corner at (x, y); mirror turns it
    left to right, flip upside down (a row that shares its lower neighbour's VPWR rail).
    Returns {pin: [global boxes]} and the cell's width."""
    c, pins, w = sc_cell(name)
    code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror, flip)]
    t = db.Trans(code, nm(x + (w if mirror else 0)), nm(y + (SITE_H if flip else 0)))
    parent.insert(db.CellInstArray(c.cell_index(), t))
    out = {}
    for p, rs in pins.items():
        for r in rs:
            b = t * db.Box(nm(r[0]), nm(r[1]), nm(r[2]), nm(r[3]))
            out.setdefault(p, []).append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return out, w


# ---------------------------------------------------------------- unit resistor R_u
# res_high_po_0p69 as the kit's Magic generator draws it: poly 0.69 wide, the resistor marker
# (poly.res, 66/13) as long as the model's L, each end a 2.08 head with one 0.19 x 2.0 licon
# slot, li, two columns of mcons and a met1 pad; psdm, rpm and npc around.
RU_W = 0.69


RU_L = units_param("ru_l")   # R_u's length: the drawing follows the cells' unit
RU_HEAD = 2.08   # poly beyond the marker: the 2.0 slot and its 0.08 poly surround
RU_PITCH = RU_W + 0.48   # the kit generator's spacing between side-by-side units
RU_IMPLANT = {"psdm": 0.11, "rpm": (0.29, 0.2), "npc": 0.095}   # beyond the poly (x, y)
L["polyres"] = (66, 13)
L["rpm"] = (86, 20)


class _Turn:
    """A unit's own frame: x across the unit (centre 0), y along it (marker from 0 to l);
    rot 0 keeps the unit upright at (x, y), rot 90 lays it along x."""

    def __init__(self, cell, x, y, rot):
        self.cell, self.x, self.y, self.rot = cell, x, y, rot

    def at(self, px, py):
        return (self.x + py, self.y + px) if self.rot else (self.x + px, self.y + py)

    def box(self, layer, x0, y0, x1, y1):
        a, b = self.at(x0, y0), self.at(x1, y1)
        box(self.cell, layer, a[0], a[1], b[0], b[1])


def _res_implants(u, x0, x1, l):
    """psdm, rpm and npc over poly that spans x0..x1 across and the unit's length l."""
    for layer, e in RU_IMPLANT.items():
        ex, ey = e if isinstance(e, tuple) else (e, e)
        u.box(layer, x0 - ex, -RU_HEAD - ey, x1 + ex, l + RU_HEAD + ey)


def res_unit(cell, x, y, rot=0, l=RU_L, implants=True):
    """One R_u with its marker's lower (rot 90: left) end centred at (x, y); upright, or laid
    along x if rot is 90. Returns its two terminals on met1: the heads' pad centres (lower
    end first)."""
    u = _Turn(cell, x, y, rot)
    h = RU_W / 2
    u.box("poly", -h, -RU_HEAD, h, l + RU_HEAD)
    u.box("polyres", -h, 0, h, l)
    ends = []
    for (y0, y1) in ((-2.0, 0.0), (l, l + 2.0)):
        u.box("licon", -0.095, y0, 0.095, y1)
        u.box("li", -h, y0 - 0.08, h, y1 + 0.08)
        for k in range(6):                     # mcons at 0.36 over the slot
            yc = y0 + 0.095 + 0.36 * k
            for xc in (-0.18, 0.18):
                u.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        u.box("m1", -0.295, y0 - 0.055, 0.295, y1 + 0.05)
        ends.append(u.at(0, (y0 + y1) / 2))
    if implants:
        _res_implants(u, -h, h, l)
    return ends


def res_run(cell, x, y, n, rot=0, dummies=1, pitch=RU_PITCH, l=RU_L):
    """n units side by side at pitch, with dummies at each end, under one psdm, rpm and npc;
    the first unit's marker end at (x, y) (the first dummy to its left, or below if rot 90).
    Returns (units, dummies): each a list of terminal pairs as res_unit gives them."""
    units, dums = [], []
    for k in range(-dummies, n + dummies):
        at = (x, y + k * pitch) if rot else (x + k * pitch, y)
        t = res_unit(cell, at[0], at[1], rot, l, implants=False)
        (units if 0 <= k < n else dums).append(t)
    u = _Turn(cell, x, y, rot)
    _res_implants(u, -dummies * pitch - RU_W / 2, (n + dummies - 1) * pitch + RU_W / 2, l)
    return units, dums


def res_series(cell, terms, first=0):
    """Joins side-by-side units in series, a serpentine of met1 straps between neighbours'
    heads; the chain enters at terms[0][first]. Returns the chain's two free terminals."""
    end = 1 - first
    for a, b in zip(terms, terms[1:]):
        pa, pb = a[end], b[end]
        if abs(pa[0] - pb[0]) > abs(pa[1] - pb[1]):     # upright units: a strap along x
            box(cell, "m1", pa[0], pa[1] - 0.5, pb[0], pa[1] + 0.5)
        else:
            box(cell, "m1", pa[0] - 0.5, pa[1], pa[0] + 0.5, pb[1])
        end = 1 - end
    return terms[0][first], terms[-1][end]


# ---------------------------------------------------------------- deep n-well
# An NMOS whose body is not vss sits in a p-well that a deep n-well isolates from the
# substrate; the deep n-well's n-well ring laps 0.4 outside its edge and 1.03 inside (nwell.5a, 7).
L["dnwell"] = (64, 18)
DNW_OUT, DNW_IN = 0.4, 1.03


def deep_nwell(cell, x0, y0, x1, y1):
    """A deep n-well over x0..x1, y0..y1 and its n-well ring; returns the deep n-well's box.
    The ring still needs an n-tap (on the supply) and the p-well inside its p-tap."""
    box(cell, "dnwell", x0, y0, x1, y1)
    a, b = DNW_OUT, DNW_IN
    box(cell, "nwell", x0 - a, y0 - a, x1 + a, y0 + b)
    box(cell, "nwell", x0 - a, y1 - b, x1 + a, y1 + a)
    box(cell, "nwell", x0 - a, y0 - a, x0 + b, y1 + a)
    box(cell, "nwell", x1 - b, y0 - a, x1 + a, y1 + a)
    return (x0, y0, x1, y1)


# ---------------------------------------------------------------- a finger row wired to its tracks
def row_wires(c, row, body, y0, yt, sdn, ysd, gn, yg, tracks, sg=1):
    """A placed finger row's met1 to its tracks: each source/drain on the body straight to the
    tap strip at yt, every other one to its net's track in ysd (order sdn) with a via; each gate
    to its net's track in yg (order gn), a dummy's gate to its own source and drain. sg = -1 for
    a row turned upside down. Adds each via's point to tracks {net: [(y, x0, x1)]}."""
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


def m2_tracks(c, tracks, xv):
    """Each net's met2 tracks {net: [(y, x0, x1)]}: a point is a via already drawn, a span a
    tap strip (a via where the net's met3 line at xv[net] meets it, else at its left end);
    a via2 up to the net's met3 line where it has one; no notch between two close pads."""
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


def row_nets(dev, names, body):
    """A finger row's source/drain nets and gate nets other than its body, in order of first
    use, from the device table dev {name: (flavour, d, g, s, ...)}."""
    sdn, gn = [], []
    for n in names:
        _, d, g, s_, *_ = dev[n]
        sdn += [m for m in (d, s_) if m != body and m not in sdn]
        if g not in gn and g != body:
            gn.append(g)
    return sdn, gn


def row_wells(c, wells):
    """The rows' n-wells [[body, x0, y0, x1, y1]], bottom up: one box a row, joined to the next
    row's where that row has the same body."""
    for k, wl in enumerate(wells):
        if k + 1 < len(wells) and wells[k + 1][0] == wl[0]:
            wl[4] = wells[k + 1][2]
            wl[1] = min(wl[1], wells[k + 1][1])
            wells[k + 1][1] = wl[1]
            wl[3] = wells[k + 1][3] = max(wl[3], wells[k + 1][3])
        box(c, "nwell", *wl[1:])
