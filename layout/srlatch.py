"""appraise-rc srlatch: sky130A, klayout.db (layout/kit.py)."""
from kit import *  # noqa: F401,F403

# Two rows of the kit's sc_hd cells on one shared VPWR rail (y = 2.72): row 0 upright, row 1
# upside down. Each delay chain runs right to left, its cells mirrored, so that every stage's
# X meets the next stage's A across the cells' common edge; the latch pair (xlat below, xinv
# above) sits at the right end, each chain starts next to it and ends at its OR gate.
# (instance, cell, mirrored)
ROW0 = [
    ("t0a", "tapvpwrvgnd_1", False),   # taps at both ends: every diffusion within 10 um of one
    ("xqn", "inv_1", False),
    ("xorn", "or2_1", True),           # B (qbd) on its right, next to xdb3's X
    ("xdb3", "clkdlybuf4s50_1", True),
    ("xdb2", "clkdlybuf4s50_1", True),
    ("xdb1", "clkdlybuf4s50_1", True),  # A (qb) at its right edge, next to xlat's Y
    ("xlat", "o21bai_1", False),
    ("xbuf", "buf_1", False),          # osc's buffer: A beside xlat's A2 (q)
    ("t0b", "tapvpwrvgnd_1", False),
]
ROW1 = [
    ("t1a", "tapvpwrvgnd_1", False),
    ("xorp", "or3b_1", True),          # C_N (en) and B (qd) on its right, next to xdq3's X
    ("xdq3", "clkdlybuf4s25_1", True),
    ("xdq2", "clkdlybuf4s25_1", True),
    ("xdq1", "clkdlybuf4s25_1", True),  # A (q) at its right edge, next to xinv's Y
    ("xinv", "nor2b_1", True),         # above xlat: qb reaches its A on one 3 um met2 line
    ("t1b", "tapvpwrvgnd_1", False),   # fill the row to row 0's length: 6 taps
    ("t1c", "tapvpwrvgnd_1", False),
    ("t1d", "tapvpwrvgnd_1", False),
    ("t1e", "tapvpwrvgnd_1", False),
    ("t1f", "tapvpwrvgnd_1", False),
    ("t1g", "tapvpwrvgnd_1", False),
]
H = SITE_H
MID, TOP = H, 2 * H                    # the VPWR rail (shared) and row 1's VGND rail

# Where each net meets its pins on li1 (an mcon at the point): (instance, pin, x, y).
# Row 0's met1 lies between its rails at y = 0.38 to 2.34, row 1's at 3.10 to 5.06.
PINS = {
    "qn": [("xqn", "Y", 1.395, 1.10), ("xorn", "A", 3.00, 1.10)],
    "qbd": [("xorn", "B", 3.82, 1.10), ("xdb3", "X", 4.35, 1.10)],
    "qbd2": [("xdb3", "A", 7.51, 1.18), ("xdb2", "X", 8.03, 1.18)],
    "qbd1": [("xdb2", "A", 11.19, 1.18), ("xdb1", "X", 11.71, 1.18)],
    "qb": [("xdb1", "A", 14.87, 1.18), ("xlat", "Y", 16.45, 1.18), ("xinv", "A", 15.88, 4.245)],
    "q": [("xqn", "A", 0.90, 1.195), ("xlat", "A2", 16.95, 1.18), ("xbuf", "A", 18.20, 1.18),
          ("xorp", "A", 1.50, 4.28), ("xdq1", "A", 14.41, 4.26), ("xinv", "Y", 14.895, 4.26)],
    "qd": [("xorp", "B", 2.90, 3.23), ("xdq3", "X", 3.90, 3.23)],
    "qd2": [("xdq3", "A", 7.05, 4.26), ("xdq2", "X", 7.57, 4.26)],
    "qd1": [("xdq2", "A", 10.73, 4.26), ("xdq1", "X", 11.25, 4.26)],
    "en": [("xorp", "C_N", 3.42, 4.24), ("xinv", "B_N", 16.81, 4.40)],
    "s": [("xlat", "A1", 17.46, 1.18)],
    "r": [("xlat", "B1_N", 15.40, 2.00)],
    "phi": [("xorp", "X", 0.68, 4.85)],
    "phib": [("xorn", "X", 2.20, 2.15)],
    "osc": [("xbuf", "X", 19.145, 2.00)],
}
# met1 straps: the pins of a net at one height in one row, joined along it
STRAPS = [("qn", None), ("qbd", None), ("qbd2", None), ("qbd1", None), ("qd", None),
          ("qd2", None), ("qd1", None), ("qb", ("xdb1", "xlat")), ("q", ("xdq1", "xinv"))]
# met3 tracks (net, y, x from, x to): q along the shared rail, en across row 1
TRACKS = [("q", MID, 0.90, 18.20), ("en", 3.90, 3.42, 16.81)]
# met2 verticals (net, x, y from, y to): pins to tracks and to the pads; a via where a pin is
VERT = [
    ("q", 0.90, 1.195, MID), ("q", 16.95, 1.18, MID), ("q", 18.20, 1.18, MID),
    ("q", 1.50, MID, 4.28), ("q", 14.41, MID, 4.26),
    ("qb", 15.88, 1.18, 4.245),                   # xlat's Y up to xinv's A
    ("en", 3.42, 3.90, 4.24), ("en", 16.81, 3.90, 4.40),
    ("phib", 2.20, 2.15, 5.20), ("r", 15.40, 2.00, 5.20), ("s", 17.46, 1.18, 5.20),
    ("osc", 19.145, 2.00, 5.20),
    ("vdd", 8.00, MID, 5.20), ("vdd", 9.50, MID, 5.20),   # the VPWR rail up to its pad
    ("vss", 5.25, 0.0, TOP), ("vss", 13.00, 0.0, TOP),     # row 0's VGND rail to row 1's
]
# ports: met3 pads on the top edge, y 4.7 to 5.7 (name, x from, x to)
PADS = [("phi", 0.18, 1.18), ("phib", 1.70, 2.70), ("vss", 4.00, 6.50), ("vdd", 7.50, 10.00),
        ("en", 11.50, 12.50), ("r", 14.90, 15.90), ("s", 16.96, 17.96), ("osc", 18.645, 19.645)]
PAD_Y = (4.70, 5.70)
EN_X = 12.00                                       # en's met3 from its track up to its pad


def srlatch():
    """The latch (cells/srlatch.spice): the cells placed, their pins reached by mcons, each net
    joined on met1 in its row, on met2 between the rows and to the pads, on met3 where it is
    long (q, en); vss's and vdd's rails joined and brought to their pads."""
    c = LAYOUT.create_cell("srlatch")
    pins, row_ends = {}, []
    for row, y, flip in ((ROW0, 0.0, False), (ROW1, H, True)):
        x = 0.0
        for inst, cell, mirror in row:
            pins[inst], w = sc_place(c, cell, x, y, mirror, flip)
            x += w
        row_ends.append(round(x, 3))
    assert row_ends[0] == row_ends[1], row_ends        # the rows end together
    # the schematic's instances, each drawn once
    drawn = {i: k for (i, k, _) in ROW0 + ROW1 if not i.startswith("t")}
    assert sorted(drawn) == sorted(["xlat", "xinv", "xdq1", "xdq2", "xdq3", "xdb1", "xdb2",
                                    "xdb3", "xorp", "xqn", "xorn", "xbuf"]), drawn
    # every access point: an mcon wholly on its pin's li1 (met1 from its strap or its via)
    for net, ps in PINS.items():
        for inst, pin, x, y in ps:
            assert any(b[0] <= x - 0.085 and x + 0.085 <= b[2] and b[1] <= y - 0.085 and
                       y + 0.085 <= b[3] for b in pins[inst][pin]), (net, inst, pin, x, y)
            sq(c, "mcon", x, y, 0.17)
    straps = []
    for net, only in STRAPS:
        ps = [p for p in PINS[net] if only is None or p[0] in only]
        ys = {p[3] for p in ps}
        assert len(ys) == 1, (net, ys)
        y = ys.pop()
        x0, x1 = min(p[2] for p in ps), max(p[2] for p in ps)
        box(c, "m1", x0 - 0.145, y - 0.115, x1 + 0.145, y + 0.115)
        straps.append((net, y, x0, x1))
    for net, y, x0, x1 in TRACKS:                       # as wide as a via2's pad: no notch
        box(c, "m3", x0 - 0.25, y - 0.25, x1 + 0.25, y + 0.25)
    ends = {(round(p[2], 3), round(p[3], 3)) for ps in PINS.values() for p in ps}
    tracks = {(n, y) for (n, y, _, _) in TRACKS}
    for net, x, y0, y1 in VERT:
        box(c, "m2", x - 0.1, y0, x + 0.1, y1)
        for y in (y0, y1):
            if (round(x, 3), round(y, 3)) in ends or any(   # a pin's mcon or a strap
                    (n, s) == (net, y) and a <= x <= b for (n, s, a, b) in straps):
                via(c, "via", x, y)
            elif (net, y) in tracks:                    # a track: met2 to met3
                via(c, "via2", x, y)
            elif net in ("vdd", "vss") and y in (0.0, MID, TOP):   # a rail
                via(c, "via", x, y)
            if any(n == net and a <= x <= b and PAD_Y[0] <= y <= PAD_Y[1]
                   for (n, a, b) in PADS):                  # under its pad
                via(c, "via2", x, y)
    for x in (4.50, 6.00):                              # more cuts from the rail to vss's pad
        stack(c, x, TOP, "m1", "m3")
    via(c, "via", 0.68, 4.85)                           # phi: its pin under its pad
    via(c, "via2", 0.68, 4.85)
    box(c, "m3", EN_X - 0.15, 3.90, EN_X + 0.15, PAD_Y[0])
    for name, x0, x1 in PADS:
        box(c, "m3", x0, PAD_Y[0], x1, PAD_Y[1])
        label(c, "m3", (x0 + x1) / 2, (PAD_Y[0] + PAD_Y[1]) / 2, name)
    return c


if __name__ == "__main__":
    main(srlatch, "srlatch", colours=DEVICE_COLOURS)
