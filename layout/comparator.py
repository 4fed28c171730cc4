"""appraise-rc comparator: sky130A, klayout.db (layout/kit.py)."""
from kit import *  # noqa: F401,F403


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
        sdn, gn = row_nets(DEV, r, body)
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
        row_wires(c, row, body, y0, yt, sdn, ysd, gn, yg, tracks, sg)
        ends = sorted([yt - 0.16, yt + 0.16, y0 + sg * (w + 0.6)] + [v + sg * 0.16 for v in yg])
        if pmos:
            wells.append([body, dx - 0.4, min(yt - 0.345, y0 - w - 0.18),
                          dx + length + 0.18, max(yt + 0.345, y0 + w + 0.18)])
        prev = (pmos, body, flip)
        y = ends[-1] + 0.5
    # ---- wells: one box a row, joined where the next row has the same body
    row_wells(c, wells)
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
    m2_tracks(c, tracks, xv)
    for n, ts in tracks.items():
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


if __name__ == "__main__":
    main(comparator, "comparator", colours=DEVICE_COLOURS)
