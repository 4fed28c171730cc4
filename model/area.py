"""appraise-rc: the area of the IP, each part named.

    drawn cells     the bounding box of the cell's top in its GDS (make layout), read with
                    KLayout's Python (klayout.db, in $PYTHON_EXE): capbank once, comparator
                    twice (comparators A and B)
    undrawn cells   the sum of their device areas: MOS W·L (gate) for each device, resistor
                    body W·L (res_high_po_0p69: W = 0.69 um), MIM plate W·L, and a standard
                    cell's size from the kit's LEF; a floor, not a floorplan (no spacing,
                    wells, contacts or routes)

The test-mode counter (on its own supply) is not in this sum: its flow reports its area.
"""
import os
import re
import subprocess

from appraise_model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = (("capbank", 1), ("comparator", 2))
UNDRAWN = ("bias", "vtoi", "srlatch")
RES_W_UM = {"sky130_fd_pr__res_high_po_0p69": 0.69}

_BBOX = """
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
tops = ly.top_cells()
if len(tops) != 1:
    sys.exit("expected one top cell, found %d" % len(tops))
b = tops[0].dbbox()
print(tops[0].name, b.width(), b.height())
"""


def gds_bbox_um(path, cell):
    """(width, height) of the top cell of a GDS file, in um, through $PYTHON_EXE."""
    if not os.path.isfile(path):
        raise ModelError(f"missing layout {path}: run 'make layout'")
    py = os.environ.get("PYTHON_EXE") or "python3"
    proc = subprocess.run([py, "-c", _BBOX, path], capture_output=True, text=True)
    if proc.returncode != 0:
        raise ModelError(f"could not read {path} with {py}: {proc.stderr.strip() or proc.stdout.strip()}")
    words = proc.stdout.split()
    if len(words) != 3 or words[0] != cell:
        raise ModelError(f"{path}: expected top cell {cell}, read {proc.stdout.strip()!r}")
    w, h = float(words[1]), float(words[2])
    if not (w > 0 and h > 0):
        raise ModelError(f"{path}: empty bounding box")
    return w, h


def _params(path):
    """The .param values of a SPICE file (plain numbers only)."""
    out = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line, re.I)
            if m:
                out[m.group(1).lower()] = float(m.group(2))
    return out


def _value(raw, params):
    raw = raw.strip("{}'\"").lower()
    if raw in params:
        return params[raw]
    try:
        return float(raw)
    except ValueError:
        raise ModelError(f"cannot read the device size {raw!r}") from None


def _subckts(path):
    """{name: [device lines]} of a SPICE file, continuation lines joined."""
    lines, cur = [], ""
    with open(path) as f:
        for raw in f:
            s = raw.split("*", 1)[0] if raw.lstrip().startswith("*") else raw
            s = s.rstrip("\n")
            if s.startswith("+"):
                cur += " " + s[1:]
                continue
            if cur:
                lines.append(cur)
            cur = s
    if cur:
        lines.append(cur)
    subs, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            subs[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].lower() == "x":
            subs[name].append(words)
    return subs


def lef_sizes_um2(names):
    """The sizes (width·height, um²) of standard cells from the kit's LEF."""
    lef = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                       "lef", "sky130_fd_sc_hd.lef")
    if not os.path.isfile(lef):
        raise ModelError(f"the kit's LEF is missing: {lef}")
    want, out, cur = set(names), {}, None
    with open(lef) as f:
        for line in f:
            w = line.split()
            if w[:1] == ["MACRO"]:
                cur = w[1] if w[1] in want else None
            elif cur and w[:1] == ["SIZE"]:
                out[cur] = float(w[1]) * float(w[3])
                cur = None
    missing = want - set(out)
    if missing:
        raise ModelError(f"the kit's LEF has no size for {', '.join(sorted(missing))}")
    return out


def device_area_um2(cell, path, params):
    """Device area of one undrawn cell (its subcircuits counted as instanced), um²."""
    subs = _subckts(path)
    if cell not in subs:
        raise ModelError(f"{path} has no subcircuit {cell}")
    std = sorted({w[-1] for ws in subs.values() for w in ws if w[-1].startswith("sky130_fd_sc_hd__")})
    sizes = lef_sizes_um2(std) if std else {}

    def area(name, depth=0):
        if depth > 5:
            raise ModelError(f"{path}: subcircuits nest too deep at {name}")
        total = 0.0
        for words in subs[name]:
            kw = {}
            pos = []
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    kw[k.lower()] = v
                else:
                    pos.append(w)
            model = pos[-1]
            m = _value(kw.get("m", kw.get("mult", "1")), params)
            if model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet"):
                total += m * _value(kw["w"], params) * _value(kw["l"], params)
            elif model in RES_W_UM:
                total += m * RES_W_UM[model] * _value(kw["l"], params)
            elif model.startswith("sky130_fd_pr__cap_mim"):
                total += m * _value(kw["w"], params) * _value(kw["l"], params)
            elif model in sizes:
                total += m * sizes[model]
            elif model in subs:
                total += m * area(model, depth + 1)
            else:
                raise ModelError(f"{path}: no area for device {words[0]} ({model})")
        return total

    return area(cell)


def area_parts_um2():
    """[(part, um², how)] for the whole IP, and the total."""
    params = _params(os.path.join(ROOT, "cells", "units.spice"))
    parts = []
    for cell, n in DRAWN:
        w, h = gds_bbox_um(os.path.join(ROOT, "build", "gds", f"{cell}.gds"), cell)
        parts.append((f"{cell} x{n}", n * w * h, f"drawn: bounding box {w:.2f} x {h:.2f} um"))
    for cell in UNDRAWN:
        a = device_area_um2(cell, os.path.join(ROOT, "cells", f"{cell}.spice"), params)
        parts.append((cell, a, "not drawn: sum of device areas"))
    return parts, sum(a for _, a, _ in parts)
