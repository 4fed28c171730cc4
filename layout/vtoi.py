"""appraise-rc V-to-I converter: sky130A, klayout.db (layout/kit.py)."""
from kit import *  # noqa: F401,F403

# ---- devices as in the schematic (cells/vtoi.spice): flavour, d, g, s, b, W (all fingers),
# L, fingers. The OTA (vtoi_ota) is a cell of its own, placed in vtoi.
OTA = {
    "xmt": ("pfet_01v8_lvt", "tl", "vbp", "vdd", "vdd", 4, 4, 1),        # tail
    "xm1": ("pfet_01v8_lvt", "d1", "g1", "tl", "vdd", 16, 16, 2),        # pair, two fingers each
    "xm2": ("pfet_01v8_lvt", "d2", "g2", "tl", "vdd", 16, 16, 2),        # for a common centroid
    "xml1": ("nfet_01v8", "x1", "ng", "vss", "vss", 1, 8, 1),            # load, bottom
    "xml2": ("nfet_01v8", "x2", "ng", "vss", "vss", 1, 8, 1),
    "xmc1": ("nfet_01v8_lvt", "d1", "ng", "x1", "vss", 8, 1, 1),         # load, cascode
    "xmc2": ("nfet_01v8_lvt", "d2", "ng", "x2", "vss", 8, 1, 1),
    "xsi1": ("nfet_01v8", "g1", "phi", "inp", "vss", 0.42, 0.15, 1),     # input chopper
    "xsi2": ("nfet_01v8", "g2", "phi", "inn", "vss", 0.42, 0.15, 1),
    "xsi3": ("nfet_01v8", "g1", "phib", "inn", "vss", 0.42, 0.15, 1),
    "xsi4": ("nfet_01v8", "g2", "phib", "inp", "vss", 0.42, 0.15, 1),
    "xsd1": ("nfet_01v8", "d1", "phi", "ng", "vss", 0.42, 0.15, 1),      # load chopper
    "xsd2": ("nfet_01v8", "d2", "phib", "ng", "vss", 0.42, 0.15, 1),
    "xso2n": ("nfet_01v8", "d2", "pho", "out", "vss", 0.42, 0.15, 1),    # output gates
    "xso2p": ("pfet_01v8_lvt", "d2", "phon", "out", "vdd", 0.42, 0.35, 1),
    "xso1n": ("nfet_01v8", "d1", "phbo", "out", "vss", 0.42, 0.15, 1),
    "xso1p": ("pfet_01v8_lvt", "d1", "phbon", "out", "vdd", 0.42, 0.35, 1),
}
OTA_ROWS = [
    ["xsi1", "xsi4", "xsi2", "xsi3", "xsd1", "xsd2", "xso2n", "xso1n", "xml1", "xml2"],
    ["xmc1", "xmc2"],
    ["xso2p", "xso1p"],                                   # their gates apart from g1, g2
    ["xmt", "xm2", "xm1", "xm1", "xm2"],                  # the pair: common centroid
]
OTA_PORTS = ["vdd", "vss", "vbp", "inp", "inn", "phi", "phib", "pho", "phon", "phbo", "phbon",
             "out"]
OTA_NETS = {"inp": "vq", "inn": "vs", "out": "o"}           # its ports' nets in vtoi (xota)
DEV = {
    # ladder switch, inverters, NOR2s
    "xsl": ("pfet_01v8", "lt", "enb", "vdd", "vdd", 2, 0.5, 1),
    "xinp1": ("pfet_01v8", "phin", "phi", "vdd", "vdd", 0.42, 0.15, 1),
    "xinn1": ("nfet_01v8", "phin", "phi", "vss", "vss", 0.42, 0.15, 1),
    "xinp2": ("pfet_01v8", "phibn", "phib", "vdd", "vdd", 0.42, 0.15, 1),
    "xinn2": ("nfet_01v8", "phibn", "phib", "vss", "vss", 0.42, 0.15, 1),
    "xnop1": ("pfet_01v8", "nopa", "phin", "vdd", "vdd", 0.84, 0.15, 1),
    "xnop2": ("pfet_01v8", "pho", "phib", "nopa", "vdd", 0.84, 0.15, 1),
    "xnon1": ("nfet_01v8", "pho", "phin", "vss", "vss", 0.42, 0.15, 1),
    "xnon2": ("nfet_01v8", "pho", "phib", "vss", "vss", 0.42, 0.15, 1),
    "xnbp1": ("pfet_01v8", "nopb", "phibn", "vdd", "vdd", 0.84, 0.15, 1),
    "xnbp2": ("pfet_01v8", "phbo", "phi", "nopb", "vdd", 0.84, 0.15, 1),
    "xnbn1": ("nfet_01v8", "phbo", "phibn", "vss", "vss", 0.42, 0.15, 1),
    "xnbn2": ("nfet_01v8", "phbo", "phi", "vss", "vss", 0.42, 0.15, 1),
    "xinp3": ("pfet_01v8", "phon", "pho", "vdd", "vdd", 0.42, 0.15, 1),
    "xinn3": ("nfet_01v8", "phon", "pho", "vss", "vss", 0.42, 0.15, 1),
    "xinp4": ("pfet_01v8", "phbon", "phbo", "vdd", "vdd", 0.42, 0.15, 1),
    "xinn4": ("nfet_01v8", "phbon", "phbo", "vss", "vss", 0.42, 0.15, 1),
    # follower in its own p-well (body on vs), power-down of o
    "xmf": ("nfet_01v8_lvt", "pg", "o", "vs", "vs", 160, 0.5, 16),       # 16 fingers of 10
    "xpdo": ("nfet_01v8", "o", "enb", "vss", "vss", 0.42, 0.5, 1),
    # swapped mirror, its input cascode, switches, steering cascodes and their gates
    "xma": ("pfet_01v8_lvt", "da", "pg", "vdd", "vdd", 20, 8, 4),        # four fingers of 5 each,
    "xmb": ("pfet_01v8_lvt", "db", "pg", "vdd", "vdd", 20, 8, 4),        # in pairs
    "xci": ("pfet_01v8_lvt", "pg", "vcas", "pi", "vdd", 12, 1.2, 1),
    "xsa1": ("pfet_01v8_lvt", "da", "phin", "pi", "vdd", 1, 0.35, 1),
    "xsb1": ("pfet_01v8_lvt", "db", "phin", "po", "vdd", 1, 0.35, 1),
    "xsb2": ("pfet_01v8_lvt", "db", "phibn", "pi", "vdd", 1, 0.35, 1),
    "xsa2": ("pfet_01v8_lvt", "da", "phibn", "po", "vdd", 1, 0.35, 1),
    "xca": ("pfet_01v8_lvt", "va", "ga", "po", "vdd", 12, 1.2, 1),       # one finger each, its
    "xcb": ("pfet_01v8_lvt", "vb", "gb", "po", "vdd", 12, 1.2, 1),       # own 0.29 junctions
    "xga1n": ("nfet_01v8", "ga", "phi", "vcas", "vss", 0.42, 0.15, 1),
    "xga1p": ("pfet_01v8_lvt", "ga", "phin", "vcas", "vdd", 0.42, 0.35, 1),
    "xga2": ("pfet_01v8", "ga", "phi", "vdd", "vdd", 0.42, 0.15, 1),
    "xgb1n": ("nfet_01v8", "gb", "phib", "vcas", "vss", 0.42, 0.15, 1),
    "xgb1p": ("pfet_01v8_lvt", "gb", "phibn", "vcas", "vdd", 0.42, 0.35, 1),
    "xgb2": ("pfet_01v8", "gb", "phib", "vdd", "vdd", 0.42, 0.15, 1),
}
# ---- rows, bottom up, fingers left to right ("dnw": the row in its deep n-well)
ROWS = [
    ["dnw"] + ["xmf"] * 16,
    ["xpdo"],                                          # o's own row, no phase beside it
    ["xga1n", "xgb1n", "xinn1", "xinn2", "xnon1", "xnon2", "xnbn1", "xnbn2", "xinn3", "xinn4"],
    ["xsl", "xinp1", "xinp2", "xnop1", "xnop2", "xnbp1", "xnbp2", "xinp3", "xinp4", "xga2",
     "xgb2"],
    ["xsa1", "xsb2", "xsb1", "xsa2", "xga1p", "xgb1p"],
    ["xca", "xci", "xcb"],                             # xca and xcb apart: no shared po
    ["xma", "xma", "xmb", "xmb", "xmb", "xmb", "xma", "xma"],   # A A B B B B A A: common
    # centroid, two drain columns each (da and db alike)
]
PORTS = ["vdd", "vss", "en", "enb", "vbp", "vcas", "phi", "phib", "va", "vb", "vth"]
WIDE = ("vdd", "vss")      # supply pads 2.4 wide
# nets from the rows to the OTA, the ladder, the string and the MIM units: a channel of met2
# tracks below the rows, in this order bottom up: the loop's nets, the supplies, the phases
CHANNEL = ["vq", "vth", "vs", "o", "lt", "vss", "vdd", "vbp", "phi", "phib", "pho", "phon",
           "phbo", "phbon"]
CH_PITCH = 0.8
# the loop's nodes keep KEEP more from the lines that swing at each swap: charge coupled
# into vs, o or pg at a swap is a kick that the loop must settle within the ramp
QUIET = {"vs", "o", "vq", "vth", "pg", "inp", "inn", "out", "g1", "g2", "d1", "d2", "ng",
         "tl", "x1", "x2"}
SWING = {"phi", "phib", "pho", "phon", "phbo", "phbon", "phin", "phibn", "ga", "gb", "da",
         "db"}
KEEP = 2.0
M3W = 0.3                  # a met3 line
HALF = 0.25                # a met3 line's half width at its via pads (0.5); 0.3 apart
# ladder and string: 32 + 8 R_u side by side, one string unit after every four ladder units
# (L L S L L), two dummies at each end
PATTERN = "LLSLL" * 8
MIMS = {"vq": 3, "o": 1, "vth": 3}   # columns of three C_u: 9, 3 and 9 units
MPX = CU + 2 * ENC3 + 1.2            # C_u pitch, as in the banks


def apart(a, b):
    """More room between a line of the loop and one that swings at the swaps."""
    return KEEP if {a, b} & QUIET and {a, b} & SWING else 0.0


class V3:
    """The met3 lines (x, y0, y1, net): a new line takes the nearest x that keeps clear."""

    def __init__(self):
        self.lines = []

    def free(self, net, pref, y0, y1, half=HALF, lo=None, hi=None):
        for k in range(3000):
            x = round(pref + 0.1 * ((k + 1) // 2) * (1 if k % 2 else -1), 2)
            if (lo is not None and x < lo) or (hi is not None and x > hi):
                continue
            if all(abs(x - x1) >= half + h1 + 0.3 + apart(n, net)
                   or y0 > b1 + 0.6 or y1 < a1 - 0.6 for (n, x1, a1, b1, h1) in self.lines):
                return x
        raise RuntimeError(f"no room for a met3 line of {net}")

    def add(self, c, net, x, y0, y1, half=HALF):
        self.lines.append((net, x, min(y0, y1), max(y0, y1), half))
        box(c, "m3", x - M3W / 2, min(y0, y1) - 0.25, x + M3W / 2, max(y0, y1) + 0.25)


def rows_block(c, rows_spec, dev, y):
    """Transistor rows from y up, each with its tap strip, its source/drain tracks (met2)
    below the diffusion and its gate tracks above; returns (tracks, top, right edge)."""
    count = {}
    spec = []
    for r in rows_spec:
        dnw = r[0] == "dnw"
        r = [n for n in r if n != "dnw"]
        for n in r:
            assert dev[n][0] == dev[r[0]][0] and dev[n][4] == dev[r[0]][4], f"a row: {r}"
            count[n] = count.get(n, 0) + 1
        spec.append((dnw, r))
    for n, d in dev.items():
        assert count.get(n, 0) == d[7], f"{n}: {count.get(n, 0)} fingers drawn, {d[7]} meant"
    rows = [finger_row(dev[r[0]][0], dev, r, dev[r[0]][4]) for (_, r) in spec]
    tracks = {}                                # net: [(y, x_from, x_to)] on met2
    wells = []
    prev = None
    right = 0.0
    for (dnw, r), row in zip(spec, rows):
        fl, body = dev[r[0]][0], dev[r[0]][4]
        pmos = FLAVOUR[fl][2]
        sdn, gn = row_nets(dev, r, body)
        length, w = row["len"], row["w"]
        if prev is not None and prev[0] != pmos:
            y += 1.5                           # n-well to n-diffusion, and well to well
        elif prev is not None and prev[2]:
            y += 1.6                           # the deep n-well's ring and its spacing
        y0 = y + 0.16 + 0.45 + TRACK * len(sdn)
        ysd = [y0 - (0.45 + TRACK * k) for k in range(len(sdn))]
        yg = [y0 + w + 0.95 + TRACK * k for k in range(len(gn))]
        yt = y0 - (0.45 + TRACK * len(sdn))
        put(c, row, 0.0, y0)
        right = max(right, length)
        tap(c, "n" if pmos else "p", 0.0, yt - 0.145, length, yt + 0.145)
        tracks.setdefault(body, []).append((yt, 0.3, length - 0.3))
        row_wires(c, row, body, y0, yt, sdn, ysd, gn, yg, tracks)
        top = max([yt + 0.16, y0 + w + 0.6] + [v + 0.16 for v in yg])
        if pmos:
            wells.append([-0.4, yt - 0.345, length + 0.4, max(yt + 0.345, top + 0.2)])
        if dnw:                                # the follower's own p-well (body vs)
            dn = deep_nwell(c, -1.63, yt - 0.145 - 1.63, length + 1.63, top + 1.4)
            yr = dn[1] + 0.3                   # the ring's n-tap, on vdd
            tap(c, "n", dn[0] + 0.6, yr - 0.145, dn[2] - 0.6, yr + 0.145)
            tracks.setdefault("vdd", []).append((yr, dn[0] + 0.9, dn[2] - 0.9))
            top = dn[3] + DNW_OUT
        prev = (pmos, body, dnw)
        y = top + 0.5
    # one n-well over the PMOS rows
    box(c, "nwell", min(w[0] for w in wells), min(w[1] for w in wells),
        max(w[2] for w in wells), max(w[3] for w in wells))
    return tracks, y, right


def route(c, tracks, v3, ends, lo_x, hi_x, half_of):
    """A met3 line for each net on more than one track or with ends (the y that it must
    reach: a channel track, a pad); the tracks (met2) reach it. Returns {net: x}."""
    PRIO = ["vss", "vdd", "o", "vq", "vs", "out", "inp", "inn", "lt", "vth", "pg", "ng",
            "d1", "d2"]
    nets = set(tracks) | set(ends)
    order = sorted(nets, key=lambda n: (PRIO.index(n) if n in PRIO else len(PRIO), n))
    xv = {}
    for n in order:
        ts = tracks.get(n, [])
        yy = [t[0] for t in ts] + ends.get(n, [])
        if len(set(yy)) < 2:
            continue
        pins = sorted(t[1] for t in ts if t[1] == t[2])
        lo = max([t[1] for t in ts if t[1] != t[2]], default=lo_x)
        hi = min([t[2] for t in ts if t[1] != t[2]], default=hi_x)
        pref = pins[len(pins) // 2] if pins else (lo + hi) / 2
        half = half_of.get(n, HALF)
        x = v3.free(n, min(max(pref, lo), hi), min(yy), max(yy), half, lo_x, hi_x)
        xv[n] = x
        v3.add(c, n, x, min(yy), max(yy), half)
    m2_tracks(c, tracks, xv)
    return xv


def vtoi_ota():
    """The chopped OTA (vtoi_ota): its rows from y = 0.5, its ports as met3 pads on its
    upper edge. Returns the cell, its width, its height and each port's x."""
    c = LAYOUT.create_cell("vtoi_ota")
    v3 = V3()
    tracks, top, right = rows_block(c, OTA_ROWS, OTA, 0.5)
    yp = top + 1.0                             # the pads' centre
    xv = route(c, tracks, v3, {p: [yp] for p in OTA_PORTS}, 1.0, right - 1.0,
               {p: 0.5 for p in OTA_PORTS})
    for p in OTA_PORTS:
        box(c, "m3", xv[p] - 0.5, yp - 0.5, xv[p] + 0.5, yp + 0.5)
        label(c, "m3", xv[p], yp, p)
    return c, right, yp + 0.5, {p: xv[p] for p in OTA_PORTS}


def resistors(c, x0, y0, v3, ch):
    """Ladder and string: units upright from marker end y0, the first dummy's centre at x0;
    series joins on met2 at the heads (ladder at 0.4 from the marker's end, string at 1.6),
    p-taps on vss below and above. Returns the array's top and right edge."""
    units, dums = res_run(c, x0 + 2 * RU_PITCH, y0, len(PATTERN), dummies=2)
    lad = [t for t, k in zip(units, PATTERN) if k == "L"]
    strg = [t for t, k in zip(units, PATTERN) if k == "S"]
    ya = {0: y0 - 0.4, 1: y0 + RU_L + 0.4}       # ladder joins, at the lower/upper head
    yb = {0: y0 - 1.6, 1: y0 + RU_L + 1.6}       # string joins
    xl, xr = dums[0][0][0], dums[-1][0][0]
    tb, tt = y0 - 2.0 - 1.6, y0 + RU_L + 2.0 + 1.6     # tap strips' centres
    tap(c, "p", xl - 0.6, tb - 0.145, xr + 0.6, tb + 0.145)
    tap(c, "p", xl - 0.6, tt - 0.145, xr + 0.6, tt + 0.145)
    for (lo, hi) in dums:                         # dummies: both ends on vss
        box(c, "m1", lo[0] - 0.15, tb, lo[0] + 0.15, lo[1])
        box(c, "m1", hi[0] - 0.15, hi[1], hi[0] + 0.15, tt)
    drops = {}

    def chain(terms, yj, first_net, taps):
        """Units in series from their lower end (unit 0's lower head = first_net): unit k
        joins k + 1 at the upper head if k is even, else at the lower one."""
        node = 1
        for k in range(len(terms) - 1):
            end = 1 if k % 2 == 0 else 0
            a, b = terms[k][end], terms[k + 1][end]
            for p in (a, b):
                via(c, "via", p[0], yj[end])
            box(c, "m2", a[0] - 0.16, yj[end] - 0.16, b[0] + 0.16, yj[end] + 0.16)
            if node in taps:
                drops[taps[node]] = ((a[0] + b[0]) / 2, yj[end])
            node += 1
        last = terms[-1][1 if (len(terms) - 1) % 2 == 0 else 0]
        via(c, "via", last[0], yj[0])
        box(c, "m2", last[0] - 0.16, yj[0] - 0.16, last[0] + 0.16, yj[0] + 0.16)
        drops[taps["top"]] = (last[0], yj[0])
        f = terms[0][0]
        box(c, "m1", f[0] - 0.15, tb, f[0] + 0.15, f[1])       # the foot on vss
    chain(lad, ya, "vss", {8: "vq", 16: "vth", "top": "lt"})
    chain(strg, yb, "vss", {"top": "vs"})
    for n, (x, y) in drops.items():               # down to the channel
        via(c, "via2", x, y)
        v3.add(c, n, x, ch[n][0], y)
        via(c, "via2", x, ch[n][0])
        ch[n][1].append(x)
    # vss: both tap strips, by a met3 line at the array's left, to the channel
    xs = xl - 1.4
    for ty in (tb, tt):
        box(c, "m1", xs - 0.2, ty - 0.16, xl, ty + 0.16)
        stack(c, xs, ty, "m1", "m3")
    v3.add(c, "vss", xs, ch["vss"][0], tt)
    via(c, "via2", xs, ch["vss"][0])
    ch["vss"][1].append(xs)
    return tt + 0.5, xr + 1.0


def mim_array(c, x0, y0, v3, ch):
    """21 C_u in three rows of columns (vq, o, vth), one met3 bottom plate on vss; each
    column's top plates joined by met4 over the plates, down to a met3 bar above."""
    cols = [n for n, k in MIMS.items() for _ in range(k)]
    for i, n in enumerate(cols):
        for j in range(3):
            x, y = x0 + i * MPX, y0 + j * MPX
            box(c, "capm", x, y, x + CU, y + CU)
            for yy in (1.0, 5.0, 9.0):          # top plate: via3s under the column's met4
                for xx in (-0.3, 0.3):          # 0.1 inside the met4 (m4.3)
                    sq(c, "via3", x + CU / 2 + xx, y + yy, 0.2)
    xe = x0 + (len(cols) - 1) * MPX + CU
    ye = y0 + 2 * MPX + CU
    box(c, "m3", x0 - ENC3, y0 - ENC3, xe + ENC3, ye + ENC3)      # the bottom plates
    yi = ye + ENC3 + 1.3 + 0.25                 # the bars: 1.2 from the plate (capm.2b, capm.11)
    for i, n in enumerate(cols):
        xc = x0 + i * MPX + CU / 2
        box(c, "m4", xc - 0.5, y0 + 0.6, xc + 0.5, yi + 0.25)
        sq(c, "via3", xc, yi, 0.2)
    k = 0
    for n, m in MIMS.items():
        xa, xb = x0 + k * MPX + CU / 2, x0 + (k + m - 1) * MPX + CU / 2
        box(c, "m3", xa - 0.25, yi - 0.25, xb + 0.25, yi + 0.25)
        xr = v3.free(n, (xa + xb) / 2 + 1.5, yi, ch[n][0], lo=xa, hi=xb + 3)
        if not xa - 0.25 <= xr <= xb + 0.25:
            box(c, "m3", min(xa, xr) - 0.25, yi - 0.25, max(xb, xr) + 0.25, yi + 0.25)
        v3.add(c, n, xr, yi, ch[n][0])
        via(c, "via2", xr, ch[n][0])
        ch[n][1].append(xr)
        k += m
    # vss onto the bottom plate, at its upper left corner, clear of the first bar
    xs = v3.free("vss", x0 + 1.0, ye, ch["vss"][0], lo=x0 - ENC3 + 0.4, hi=x0 + CU / 2 - 1.2)
    v3.add(c, "vss", xs, ye, ch["vss"][0])
    via(c, "via2", xs, ch["vss"][0])
    ch["vss"][1].append(xs)
    return xe + ENC3, yi + 0.5


def vtoi():
    ota, ota_w, ota_h, ota_x = vtoi_ota()
    c = LAYOUT.create_cell("vtoi")
    v3 = V3()
    # below the channel: the OTA, its ports up to the channel, and the MIM units beside it
    # from (xm, 0); above it: the rows, and the ladder and string beside them
    xo = 0.0
    xm = xo + ota_w + 4.0
    ych = max(3 * MPX + 2.0, ota_h + 1.5)      # the channel's first track
    ch = {n: (ych + CH_PITCH * k, []) for k, n in enumerate(CHANNEL)}
    ybase = ych + CH_PITCH * len(CHANNEL) + 0.4
    tracks, ytr, xrow = rows_block(c, ROWS, DEV, ybase + 2.6)
    place(c, ota, xo, 0.0)
    for p, px in ota_x.items():
        n = OTA_NETS.get(p, p)
        v3.add(c, n, xo + px, ota_h - 0.5, ch[n][0], 0.5)
        via(c, "via2", xo + px, ch[n][0])
        ch[n][1].append(xo + px)
    xres = max(xrow, xo + ota_w) + 5.0
    yr0 = ybase + 2.0 + 1.6 + 0.6              # the ladder's lower marker end
    ytop = max(ytr, yr0 + RU_L + 2.0 + 1.6 + 0.6) + 2.0
    ends = {n: [ch[n][0]] for n in CHANNEL}
    for p in PORTS:
        ends.setdefault(p, []).append(ytop - 0.5)
    xv = route(c, tracks, v3, ends, 1.3, xrow - 1.3,
               {p: (2.4 if p in WIDE else 1.0) / 2 for p in PORTS})
    for n in CHANNEL:
        if n in xv:
            via(c, "via2", xv[n], ch[n][0])
            ch[n][1].append(xv[n])
    resistors(c, xres, yr0, v3, ch)
    mim_array(c, xm, 0.0, v3, ch)
    for n, (y, xs) in ch.items():              # the channel's tracks
        box(c, "m2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    # ---- ports: pads on the top edge
    for p in PORTS:
        w = 2.4 if p in WIDE else 1.0
        if p in xv:
            x = xv[p]
        else:                                  # a port no device uses: a pad alone
            x = v3.free(p, xrow / 2, ytop - 3, ytop, 0.5, 1.3, xrow - 1.3)
            v3.add(c, p, x, ytop - 0.5, ytop - 0.5, 0.5)
        box(c, "m3", x - w / 2, ytop - 1.0, x + w / 2, ytop)
        label(c, "m3", x, ytop - 0.5, p)
    return c


if __name__ == "__main__":
    main(vtoi, "vtoi", colours=DEVICE_COLOURS)
