"""appraise-rc bias: sky130A, klayout.db (layout/kit.py)."""
from kit import *  # noqa: F401,F403

# ---- devices as in the schematic: flavour, d, g, s, b, W (w times m), L, fingers
# (one finger a copy: m in the schematic is drawn as that many fingers)
DEV = {
    "mn2": ("nfet_01v8", "vbp", "vbn", "ns2", "vss", 8.0, 4, 4),       # K = 4 units
    "mn1": ("nfet_01v8", "vbn", "vbn", "vss", "vss", 2.0, 4, 1),       # the unit, a diode
    "mnc": ("nfet_01v8", "vcas", "vbn", "vss", "vss", 2.0, 4, 1),      # replica's unit
    "ms2": ("nfet_01v8", "st", "vbn", "vss", "vss", 2.0, 1, 1),        # start-up off
    "ms3": ("nfet_01v8", "vbp", "st", "vss", "vss", 0.42, 1, 1),       # start-up kick
    "pdn": ("nfet_01v8", "vbn", "enb", "vss", "vss", 0.42, 0.5, 1),    # power-down
    "pds": ("nfet_01v8", "st", "enb", "vss", "vss", 0.42, 0.5, 1),
    "ein": ("nfet_01v8", "enb", "en", "vss", "vss", 0.42, 0.15, 1),    # enb inverter
    "mp1": ("pfet_01v8_lvt", "vbn", "vbp", "vdd", "vdd", 2.0, 4, 1),   # PMOS units
    "mp2": ("pfet_01v8_lvt", "vbp", "vbp", "vdd", "vdd", 2.0, 4, 1),
    "mpc": ("pfet_01v8_lvt", "rcx", "vcas", "vcas", "vdd", 4.32, 1.2, 1),  # cascode replica
    "ms1a": ("pfet_01v8", "st", "vbn", "su1", "vdd", 0.42, 10, 1),     # start-up pull-up
    "ms1b": ("pfet_01v8", "su1", "vbn", "su2", "vdd", 0.42, 10, 1),
    "ms1c": ("pfet_01v8", "su2", "vbn", "su3", "vdd", 0.42, 10, 1),
    "ms1d": ("pfet_01v8", "su3", "vbn", "su0", "vdd", 0.42, 10, 1),
    "pdu": ("pfet_01v8", "su0", "enb", "vdd", "vdd", 0.42, 0.5, 1),    # power-down
    "pdp": ("pfet_01v8", "vbp", "en", "vdd", "vdd", 0.42, 0.5, 1),
    "pdc": ("pfet_01v8", "vcas", "en", "vdd", "vdd", 0.42, 0.5, 1),
    "eip": ("pfet_01v8", "enb", "en", "vdd", "vdd", 0.84, 0.15, 1),    # enb inverter
}
# ---- rows, bottom up, fingers left to right: the K = 4 device about its unit (2 + 1 + 2,
# one centroid); the other NMOS; the PMOS units beside the replica; the start-up chain in
# one diffusion with the power-down switches after it
ROWS = [
    ["mn2", "mn2", "mn1", "mn2", "mn2"],
    ["mnc", "ms2", "ms3", "pdn", "pds", "ein"],
    ["mp1", "mp2", "mpc"],
    ["ms1a", "ms1b", "ms1c", "ms1d", "pdu", "pdp", "pdc", "eip"],
]
PORTS = ["vdd", "vss", "en", "enb", "vbn", "vbp", "vcas"]
# ---- the R_u run, bottom up: Rc's first half, Rb, Rc's second half (both centroids at
# the run's centre)
RUN = [f"rc{k}" for k in range(1, 9)] + ["rb1", "rb2", "rb3"] + \
    [f"rc{k}" for k in range(9, 17)]
TAPGAP = 0.8                       # resistor poly to its tap strip: psdm 0.38 apart
# ---- the decoupling xcc: 6 C_u, 3 columns x 2 rows on one vss bottom plate
NCOL, NROW = 3, 2
CGAP = 1.2                         # capm to capm in a row (capm.2a: 0.84)
CMID = 3.4                         # capm to capm across the middle: the vcas island, 1.34
#                                    from each capm (capm.11), sits there
ISL = 0.6                          # the island (met3) under the top plate's way down
PADW = {"vdd": 2.0, "vss": 2.0}    # pin pads on the top edge, 1.0 x 1.0 otherwise


def bias():
    """The bias cell (cells/bias.spice): the R_u run laid along x at the bottom between two
    substrate tap strips; above it the rows of fingers (each with its tap strip below, its
    source/drain tracks (met2) between tap and diffusion, its gate tracks (met2) above,
    dummies at its ends) and, to their right, the decoupling. Every net on more than one
    track gets one met3 line; the ports' lines rise to their pads on the top edge."""
    c = LAYOUT.create_cell("bias")
    count = {}
    for r in ROWS:
        for n in r:
            assert DEV[n][0] == DEV[r[0]][0] and DEV[n][4] == DEV[r[0]][4], f"a row: {r}"
            count[n] = count.get(n, 0) + 1
    for n, d in DEV.items():
        assert count.get(n, 0) == d[7], f"{n}: {count.get(n, 0)} fingers drawn, {d[7]} meant"
    tracks = {}                                # net: [(y, x_from, x_to)] on met2

    # ---- the run: units along x, the marker from x = 0 to RU_L, unit k at y = k * pitch
    units, dums = res_run(c, 0.0, 0.0, len(RUN), rot=90)
    assert RUN[8:11] == ["rb1", "rb2", "rb3"]
    rca = res_series(c, units[:8], first=0)    # vdd .. rc8, both on the left
    rcb = res_series(c, units[11:], first=0)   # rc9 .. rcx, both on the left
    rb = res_series(c, units[8:11], first=0)   # ns2 on the left .. vss on the right
    assert rca[1][0] < 0 and rcb[0][0] < 0 and rb[1][0] > RU_L
    xl = -1.6                                  # rc8 to rc9 on met2, past Rb's left heads
    for p in (rca[1], rcb[0]):
        via(c, "via", xl, p[1])
    box(c, "m2", xl - 0.16, rca[1][1], xl + 0.16, rcb[0][1])
    for net, p in (("vdd", rca[0]), ("ns2", rb[0]), ("rcx", rcb[1])):
        via(c, "via", -0.5, p[1])
        tracks.setdefault(net, []).append((p[1], -0.5, -0.5))
    yd0 = dums[0][0][1] - RU_W / 2 - TAPGAP - 0.15
    yd1 = dums[-1][0][1] + RU_W / 2 + TAPGAP + 0.15
    tx0, tx1 = -RU_HEAD - 0.5, RU_L + RU_HEAD + 0.5
    for yt in (yd0, yd1):
        tap(c, "p", tx0, yt - 0.15, tx1, yt + 0.15)
        tracks.setdefault("vss", []).append((yt, tx0 + 0.3, tx1 - 0.3))
    for d, yt in ((dums[0], yd0), (dums[-1], yd1)):   # each dummy's heads to its strip
        for p in d:
            box(c, "m1", p[0] - 0.2, min(p[1], yt), p[0] + 0.2, max(p[1], yt))
    xr = RU_L + 1.5                            # Rb's foot up to the upper strip on met2
    via(c, "via", xr, rb[1][1])
    via(c, "via", xr, yd1)
    box(c, "m2", xr - 0.16, rb[1][1], xr + 0.16, yd1)

    # ---- rows of fingers above the run
    rows = [finger_row(DEV[r[0]][0], DEV, r, DEV[r[0]][4]) for r in ROWS]
    xc = max(row["len"] for row in rows) / 2
    y = yd1 + 1.0
    wells = []                                 # (body, x0, y0, x1, y1)
    prev = None
    for r, row in zip(ROWS, rows):
        fl, body = DEV[r[0]][0], DEV[r[0]][4]
        pmos = FLAVOUR[fl][2]
        dx = round(xc - row["len"] / 2, 2)
        sdn, gn = row_nets(DEV, r, body)
        length, w = row["len"], row["w"]
        # vertical plan of the row, bottom up: tap, sd tracks, diffusion, gate tracks
        if prev is not None and prev != (pmos, body):
            y += 1.5 if pmos else 0.6          # n-well to n-well 1.27, n-well to ndiff 0.34
        y0 = y + 0.16 + 0.45 + TRACK * len(sdn)
        ysd = [y0 - (0.45 + TRACK * k) for k in range(len(sdn))]
        yg = [y0 + w + 0.95 + TRACK * k for k in range(len(gn))]
        yt = y0 - (0.45 + TRACK * len(sdn))
        put(c, row, dx, y0)
        tap(c, "n" if pmos else "p", dx, yt - 0.145, dx + length, yt + 0.145)
        tracks.setdefault(body, []).append((yt, dx + 0.3, dx + length - 0.3))
        row_wires(c, row, body, y0, yt, sdn, ysd, gn, yg, tracks)
        top = max([y0 + w + 0.6] + [v + 0.16 for v in yg])
        if pmos:
            wells.append([body, dx - 0.4, min(yt - 0.345, y0 - 0.18),
                          dx + length + 0.18, max(yt + 0.345, y0 + w + 0.18)])
        prev = (pmos, body)
        y = top + 0.5
    rows_top = y
    row_wells(c, wells)                        # one box a row, joined to the next one's

    # ---- verticals: each net on more than one track gets one met3 line, as near the
    # middle of its pins as the lines already drawn allow (0.8 apart); a port's line rises
    # to its pad, so the ports keep their pads' spacing from each other
    KEEP = {p: PADW.get(p, 1.0) / 2 + 0.3 + 0.5 for p in PORTS}
    order = sorted(tracks, key=lambda n: (n in ("vdd", "vss"), n not in PORTS, n))
    xv, lines = {}, []
    for n in order:
        ts = tracks[n]
        yy = [t[0] for t in ts]
        if len(set(yy)) < 2 and n not in PORTS:
            continue
        ya, yb = min(yy), (1e9 if n in PORTS else max(yy))
        pins = sorted(t[1] for t in ts if t[1] == t[2] and t[0] > yd1)
        lo = max(t[1] for t in ts if t[1] != t[2]) if any(t[1] != t[2] for t in ts) else 0
        hi = min(t[2] for t in ts if t[1] != t[2]) if any(t[1] != t[2] for t in ts) else 2 * xc
        pref = pins[len(pins) // 2] if pins else (lo + hi) / 2
        for k in range(200):
            x = round(pref + 0.8 * ((k + 1) // 2) * (1 if k % 2 else -1), 2)
            if x < 0.5:
                continue
            gap = lambda m: (KEEP[m] + KEEP[n] - 0.5 if m in KEEP and n in KEEP  # noqa: E731
                             else 0.8)
            if all(abs(x - x1) >= gap(m) or ya > y1b + 0.5 or yb < y1a - 0.5
                   for (m, x1, y1a, y1b) in lines):
                break
        else:
            raise SystemExit(f"no room for the line of {n}")
        xv[n] = x
        lines.append((n, x, ya, yb))

    # ---- the decoupling, right of the lines: its island on one of vcas's tracks
    xm = max(max(x for (_, x, _, _) in lines), 2 * xc) + 2.5
    yi = min(t[0] for t in tracks["vcas"] if t[0] - CMID / 2 - CU - 0.6 > yd1)
    ym = yi - CMID / 2 - CU            # the lower row's capm bottom
    xi = xm + ENC3 + CU + CGAP / 2     # the island under the gap left of the middle column
    x1m = xm + 2 * ENC3 + NCOL * CU + (NCOL - 1) * CGAP
    hole = db.Box(nm(xi - ISL / 2 - 0.45), nm(yi - ISL / 2 - 0.45),
                  nm(xi + ISL / 2 + 0.45), nm(yi + ISL / 2 + 0.45))   # 0.4 from wide met3
    plate = db.Region(db.Box(nm(xm), nm(yd1 - 0.3), nm(x1m), nm(ym + 2 * CU + CMID + ENC3)))
    c.shapes(LAYOUT.layer(*L["m3"])).insert(plate - db.Region(hole))
    caps = []
    for j in range(NROW):
        for i in range(NCOL):
            cx0 = xm + ENC3 + i * (CU + CGAP)
            cy0 = ym + j * (CU + CMID)
            box(c, "capm", cx0, cy0, cx0 + CU, cy0 + CU)
            caps.append((cx0, cy0, j))
    sq(c, "m3", xi, yi, ISL)
    via(c, "via2", xi, yi)
    via(c, "via3", xi, yi)
    tracks["vcas"].append((yi, xi, xi))
    # top plates: a row of via3 along each capm's edge on the middle, joined by met4 to
    # the strap over the middle gap and the island
    for (cx0, cy0, j) in caps:
        ey = cy0 + CU - 0.3 if j == 0 else cy0 + 0.3
        for k in range(12):
            sq(c, "via3", cx0 + 0.5 + 0.8 * k, ey, 0.2)
        box(c, "m4", cx0 + 0.3, min(ey, yi) - 0.2, cx0 + CU - 0.3, max(ey, yi) + 0.2)
    box(c, "m4", xm + ENC3 + 0.3, yi - 0.3, x1m - ENC3 - 0.3, yi + 0.3)
    # bottom plate to the upper strip under it: via, via2 stacks
    for k in range(8):
        stack(c, xm + 1.0 + 4.0 * k, yd1, "m1", "m3")

    # ---- tracks (met2) and lines (met3)
    m2_tracks(c, tracks, xv)
    ytop = max(rows_top, ym + 2 * CU + CMID + ENC3) + 1.5
    for n in xv:
        yy = [t[0] for t in tracks[n]]
        box(c, "m3", xv[n] - 0.15, min(yy), xv[n] + 0.15, ytop - 0.5 if n in PORTS else max(yy))

    # ---- ports: met3 pads on the top edge
    for p in PORTS:
        wp = PADW.get(p, 1.0)
        box(c, "m3", xv[p] - wp / 2, ytop - 1.0, xv[p] + wp / 2, ytop)
        label(c, "m3", xv[p], ytop - 0.5, p)
    return c


if __name__ == "__main__":
    main(bias, "bias", colours=dict(DEVICE_COLOURS, capm="#c0c0c0", m4="#c02020"))
