"""appraise-rc: the area of the IP, from its drawn layout.

    the IP          the bounding box of the top cell appraise_rc in its GDS (make layout), read
                    with KLayout's Python (klayout.db, in $PYTHON_EXE): the area figure
    its blocks      each block's bounding box in its own GDS (capbank, bias, vtoi, srlatch once,
                    comparator twice), for the breakdown; the rest of the IP's box is routing
                    channel and space between blocks

The test-mode counter (on its own supply) is not in this sum: its flow reports its area.
"""
import os
import subprocess

from appraise_model import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IP = "appraise_rc"
BLOCKS = (("capbank", 1), ("comparator", 2), ("vtoi", 1), ("bias", 1), ("srlatch", 1))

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


def area_parts_um2():
    """[(part, um², how)] for the blocks, and the IP's own area (its bounding box), um²."""
    parts = []
    for cell, n in BLOCKS:
        w, h = gds_bbox_um(os.path.join(ROOT, "build", "gds", f"{cell}.gds"), cell)
        parts.append((f"{cell} x{n}", n * w * h, f"drawn: bounding box {w:.2f} x {h:.2f} um"))
    w, h = gds_bbox_um(os.path.join(ROOT, "build", "gds", f"{IP}.gds"), IP)
    parts.append(("IP (top)", w * h, f"drawn: bounding box {w:.2f} x {h:.2f} um, blocks and routes"))
    return parts, w * h
