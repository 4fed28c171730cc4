"""appraise-rc whole IP: the five blocks placed and routed, sky130A, klayout.db (layout/kit.py)."""
from kit import *  # noqa: F401,F403
import bias as bias_py
import capbank as capbank_py
import comparator as comparator_py
import srlatch as srlatch_py
import vtoi as vtoi_py

# Floorplan: two rows about one routing channel. Below it vtoi (turned left to right), the
# latch and bias, their pins (met3 pads) on their top edges, under the banks' middle where no
# drop comes down; above it comparator A, the banks and comparator B. Every route runs on a
# met3 track of the channel and reaches its pins on met4, which no block uses but for its
# MIM plates.
PITCH = 1.0      # track pitch: a 0.5 met3 track (a via3's pad) and 0.5 of space
TW = 0.5         # signal track and via3 pad
VW = 0.3         # met4 vertical (least width)
PW = 0.8         # vdd and vss: tracks and verticals
CH0 = 2.0        # the channel's first track above the lower row's top edge
# Tracks from the bottom up. The ramp and sensed nets (va, vb, sa, sb) each lie between quiet
# ones (vth, vbn, vcas, vdd) and far from the switching ones (phi, phib, r, s, osc).
TRACKS = ["osc", "phib", "phi", "s", "r", "c2", "c1", "c0", "en", "enb", "vbp", "vdd", "vb",
          "vcas", "va", "vbn", "sb", "vth", "sa", "vss"]
POWER = ("vdd", "vss")
PORTS = ["vdd", "vss", "en", "c0", "c1", "c2", "osc"]     # the IP's pins, at its left edge
HC = CH0 + PITCH * len(TRACKS) + 1.5                   # channel height: the upper row's base
GAP = 8.0        # between blocks in a row
XL = -12.0       # the IP's left edge: its pins

# Comparator: where each port is reached from above, in the cell's own frame (layout/comparator.py):
# a met3 spine takes a via3; a met2 pad is carried on met2 to a spot clear of the met3 spines,
# where a via2 and a via3 take it up.
CMP_DROPS = {
    "vbp": (9.9, 0.3, "m2"),      # the bottom edge's met2 stub
    "vss": (10.9, 0.5, "m3"),     # spine
    "vdd": (12.18, 15.2, "m3"),   # spine (14.85 to 34.09)
    "inp": (13.35, 6.38, "m2"),   # from the pad (14.585, 6.38) under o1's spine, carried left
    "inn": (15.6, 6.88, "m2"),    # the inn line, between o1's spine and the next
    "enb": (16.6, 5.06, "m2"),    # from the hold's pad (14.795, 5.06), carried right
    "out": (18.09, 34.6, "m3"),   # spine (33.09 to 36.01)
    "vbn": (19.86, 6.0, "m3"),    # spine (5.31 to 40.41)
}
CMP_CARRY = {"inp": (14.585, 6.38), "enb": (14.795, 5.06)}     # met2 pads carried to the drop
# Banks: the side risers (met2) in the cell's own frame (layout/capbank.py), each reached at
# y = 20.5, between the band's met3 tracks (to 16.85) and the plates of the row above (capm
# from 23.4; capm.11 keeps unrelated met3 1.34 away).
BANK_DROPS = {
    "vss": (-1.34, 20.5, "m2"), "va": (-3.34, 20.5, "m2"), "sa": (-4.14, 20.5, "m2"),
    "vdd": (-6.14, 20.5, "m2"), "c0": (-6.94, 20.5, "m2"), "c1": (-7.74, 20.5, "m2"),
    "c2": (-8.54, 20.5, "m2"), "vb": (139.62, 20.5, "m2"), "sb": (140.42, 20.5, "m2"),
}
BANK_GATES = {"phib": (-14.17, 49.165, -1.0), "phi": (150.45, 49.165, 1.0)}   # met1 end, outward


def labels(cell):
    """A block's port labels: {name: (x, y)} from its met3 label texts."""
    out = {}
    for s in cell.shapes(LAYOUT.layer(*LABEL["m3"])).each():
        if s.is_text():
            out[s.text.string] = (s.text.x / 1000, s.text.y / 1000)
    return out


def put_cell(top, child, x, y, mirror=False):
    """Place child with its frame's origin at (x, y), turned left to right if mirror; returns
    a point map."""
    t = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
    top.insert(db.CellInstArray(child.cell_index(), t))
    return lambda p: ((t * db.Point(nm(p[0]), nm(p[1]))).x / 1000,
                      (t * db.Point(nm(p[0]), nm(p[1]))).y / 1000)


def bbox(cell):
    b = cell.dbbox()
    return b.left, b.bottom, b.right, b.top


class Router:
    """Vertical met4 drops to channel tracks; refuses two drops that would touch."""

    def __init__(self, top):
        self.top, self.drops = top, []

    def drop(self, net, x, y, lo="m3", wide=True):
        """A pin at (x, y) on layer lo, reached by a stack up to met4 and a met4 line to the
        net's track; vdd and vss wide unless the pin is a narrow line (wide=False)."""
        w = PW if net in POWER and wide else VW
        yt = track_y(net)
        if lo != "m4":
            stack(self.top, x, y, lo, "m4")
        via(self.top, "via3", x, yt)
        if w == PW:
            box(self.top, "m3", x - PW / 2, yt - PW / 2, x + PW / 2, yt + PW / 2)
        box(self.top, "m4", x - w / 2, min(y, yt) - 0.25, x + w / 2, max(y, yt) + 0.25)
        self.drops.append((net, x, min(y, yt) - 0.25, max(y, yt) + 0.25, max(w, 0.5)))

    def check(self):
        """Two met4 drops of different nets closer than met4's 0.3 um spacing: an error."""
        for i, (n1, x1, a1, b1, w1) in enumerate(self.drops):
            for n2, x2, a2, b2, w2 in self.drops[i + 1:]:
                if n1 != n2 and a1 < b2 + 0.3 and a2 < b1 + 0.3 and \
                        abs(x1 - x2) < (w1 + w2) / 2 + 0.3 - 1e-6:
                    raise SystemExit(f"appraise_rc: the drops of {n1} at x = {x1:.2f} and {n2} "
                                     f"at x = {x2:.2f} touch")

    def tracks(self, left_pins):
        """Each net's met3 track from its leftmost to its rightmost drop (to the IP's left edge
        for a pin), and the pin's label there."""
        for net in TRACKS:
            xs = [x for (n, x, *_r) in self.drops if n == net]
            if not xs:
                raise SystemExit(f"appraise_rc: the net {net} has no drop")
            w = PW if net in POWER else TW
            x0 = XL if net in left_pins else min(xs) - w / 2
            yt = track_y(net)
            box(self.top, "m3", x0, yt - w / 2, max(xs) + w / 2, yt + w / 2)
            if net in left_pins:
                box(self.top, "m3", XL, yt - w / 2, XL + 1.0, yt + w / 2)
                label(self.top, "m3", XL + 0.5, yt, net)


def track_y(net):
    return CH0 + PITCH * TRACKS.index(net)


def appraise_rc():
    """The whole IP (top/appraise_rc.spice): vtoi, the latch and bias below the channel;
    comparator A, the banks and comparator B above it."""
    c_vtoi, c_bias = vtoi_py.vtoi(), bias_py.bias()
    c_bank, c_cmp, c_lat = capbank_py.capbank(), comparator_py.comparator(), srlatch_py.srlatch()
    top = LAYOUT.create_cell("appraise_rc")
    r = Router(top)
    # ---- the upper row, bases at y = HC: comparator A, the banks, comparator B
    cx0, cy0, cx1, cy1 = bbox(c_cmp)
    ax = 2.0 - cx0
    at_a = put_cell(top, c_cmp, ax, HC - cy0)
    kx0, ky0, kx1, ky1 = bbox(c_bank)
    kx = ax + cx1 + GAP - kx0
    at_k = put_cell(top, c_bank, kx, HC - ky0)
    bxc = kx + kx1 + GAP - cx0
    at_c = put_cell(top, c_cmp, bxc, HC - cy0)
    for at, nets in ((at_a, {"inp": "sa", "out": "r"}), (at_c, {"inp": "sb", "out": "s"})):
        for port, (x, y, lo) in CMP_DROPS.items():
            net = nets.get(port, "vth" if port == "inn" else port)
            if port in CMP_CARRY:
                p, q = at(CMP_CARRY[port]), at((x, y))
                box(top, "m2", min(p[0], q[0]) - 0.185, q[1] - 0.16, max(p[0], q[0]) + 0.185,
                    q[1] + 0.16)
            gx, gy = at((x, y))
            r.drop(net, gx, gy, lo)
    for net, (x, y, lo) in BANK_DROPS.items():
        gx, gy = at_k((x, y))
        r.drop(net, gx, gy, lo, wide=False)
    for net, (x, y, d) in BANK_GATES.items():     # met1 carried out of the bank, then a stack
        gx, gy = at_k((x, y))
        box(top, "m1", min(gx, gx + 1.6 * d), gy - 0.16, max(gx, gx + 1.6 * d), gy + 0.16)
        r.drop(net, gx + 1.2 * d, gy, "m1")
    # ---- the lower row, top edges at y = 0: vtoi, then bias, both with their pins under the
    # banks' middle, where no drop comes down
    x0, y0, x1, y1 = bbox(c_vtoi)
    at_v = put_cell(top, c_vtoi, x1, -y1, mirror=True)     # its pins (left end) to the right
    lx0, ly0, lx1, ly1 = bbox(c_lat)
    at_l = put_cell(top, c_lat, x1 - x0 + GAP - lx0, -ly1)   # between them: r and s alike long
    bx0, by0, bx1, by1 = bbox(c_bias)
    at_b = put_cell(top, c_bias, x1 - x0 + GAP + (lx1 - lx0) + GAP - bx0, -by1)
    for cell, at in ((c_vtoi, at_v), (c_lat, at_l), (c_bias, at_b)):
        for net, p in labels(cell).items():
            x, y = at(p)
            r.drop(net, x, y)
    r.check()
    r.tracks(PORTS)
    return top


if __name__ == "__main__":
    main(appraise_rc, "appraise_rc", colours=dict(DEVICE_COLOURS, capm="#c0c0c0", m4="#c02020"))
