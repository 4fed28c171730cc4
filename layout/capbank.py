"""appraise-rc capacitor banks A and B: sky130A, klayout.db (layout/kit.py)."""
from kit import *  # noqa: F401,F403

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


if __name__ == "__main__":
    main(capbank, "capbank")
