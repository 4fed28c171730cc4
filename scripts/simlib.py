"""Shared parts of the make drivers: argument checks, the netlist choice, the run deck.

The drivers run the project's own benches (benches/*.sp) in ngspice at any process,
temperature, supply and RC corner within the specification's ranges. The run deck is
built as the sign-off command builds its own: the kit's model files for the chosen
section (included directly, which avoids the 12 s .lib call), the unit definitions,
the cells, then the bench. A cell with a layout key in signoff/appraise_rc.toml is taken
from its extracted netlist; every figure says which netlist made it.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "appraise_rc.toml")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC_CORNERS = {"typ": "typical", "low": "low", "high": "high"}
RES_PARAMS = {"typ": "nom", "low": "low", "high": "high"}
TEMP_RANGE = (-40.0, 85.0)   # the specification's temperature range, C
VDD_RANGE = (1.62, 1.98)     # the specification's supply range, V
CODES = range(8)

# The locked corners of the limits file, by name: (process, vdd, temp, rc)
NAMED = {
    "tt": ("tt", 1.8, 27.0, "typ"),
    "ss_cold": ("ss", 1.62, -40.0, "high"),
    "ff_hot": ("ff", 1.98, 85.0, "low"),
    "ss_cold_lowrc": ("ss", 1.62, -40.0, "low"),
    "ff_hot_highrc": ("ff", 1.98, 85.0, "high"),
}


class DriverError(Exception):
    """A bad argument or a missing tool or file: said plainly, nothing is run."""


def corner_parser(doc, code=False):
    """The make drivers' arguments: --corner --temp --vdd --rc (and --code), as the Makefile
    passes CORNER, TEMP, VDD, RC (and CODE); simlib.corner and simlib.code check them."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="")
    ap.add_argument("--vdd", default="")
    ap.add_argument("--rc", default="")
    if code:
        ap.add_argument("--code", default="4")
    return ap


def corner(name, temp=None, vdd=None, rc=None):
    """Resolve CORNER (a process or a locked corner name) with TEMP, VDD and RC.

    A process takes 27 C, 1.8 V and typical RC unless given; a locked corner name takes
    its own values, and TEMP, VDD or RC given with it must agree with them.
    """
    if name in NAMED:
        process, v0, t0, rc0 = NAMED[name]
    elif name in PROCESSES:
        process, v0, t0, rc0 = name, 1.8, 27.0, "typ"
    else:
        raise DriverError(
            f"unknown corner '{name}': give a process ({', '.join(PROCESSES)}) "
            f"or a locked corner ({', '.join(NAMED)})")
    t = _number("TEMP", temp, t0)
    v = _number("VDD", vdd, v0)
    r = rc0 if rc in (None, "") else rc
    if r not in RC_CORNERS:
        raise DriverError(f"unknown RC corner '{r}': give typ, low or high")
    if name in NAMED and name not in PROCESSES:
        given = {"TEMP": (temp, t0, t), "VDD": (vdd, v0, v)}
        for key, (raw, want, got) in given.items():
            if raw not in (None, "") and abs(got - want) > 1e-9:
                raise DriverError(f"corner {name} is at {key}={want:g}; {key}={got:g} contradicts it")
        if rc not in (None, "") and rc != rc0:
            raise DriverError(f"corner {name} has RC={rc0}; RC={rc} contradicts it")
    if not TEMP_RANGE[0] <= t <= TEMP_RANGE[1]:
        raise DriverError(f"TEMP={t:g} C lies outside the specification's {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not VDD_RANGE[0] - 1e-9 <= v <= VDD_RANGE[1] + 1e-9:
        raise DriverError(f"VDD={v:g} V lies outside the specification's {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    return {"process": process, "vdd": v, "temp": t, "rc": r}


def code(raw):
    """A trim code 0 to 7."""
    try:
        value = int(str(raw), 10)
    except ValueError:
        raise DriverError(f"CODE={raw!r} is not a whole number: give 0 to 7") from None
    if value not in CODES:
        raise DriverError(f"CODE={value} lies outside the 3-bit trim: give 0 to 7")
    return value


def _number(key, raw, default):
    if raw in (None, ""):
        return default
    try:
        return float(raw)
    except ValueError:
        raise DriverError(f"{key}={raw!r} is not a number") from None


def need_tool(name):
    if shutil.which(name) is None:
        raise DriverError(f"'{name}' is not on PATH: the drivers need it")


def kit_dir():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DriverError("PDK_ROOT is not set: the drivers need sky130A under $PDK_ROOT")
    path = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(path):
        raise DriverError(f"the kit's combined models are missing: {path}")
    return path


def netlists(config=CONFIG):
    """For each listed cell: (path, 'schematic' or 'extracted layout')."""
    if not os.path.isfile(config):
        raise DriverError(f"missing configuration {config}")
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    lib = cfg.get("library", {})
    cells = lib.get("cells", [])
    if not cells:
        raise DriverError(f"{config} lists no cells")
    own = {c["name"]: c for c in cfg.get("cell", [])}
    out = {}
    for cell in cells:
        layout = own.get(cell, {}).get("layout", lib.get("layout", ""))
        if layout:
            path = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
            if not os.path.isfile(path):
                raise DriverError(
                    f"{cell} is drawn (it has a layout key) but {path} is missing: run 'make extract'")
            out[cell] = (path, "extracted layout")
        else:
            path = os.path.join(ROOT, lib.get("schematic", "cells/{cell}.spice").format(cell=cell))
            if not os.path.isfile(path):
                raise DriverError(f"missing schematic {path}")
            out[cell] = (path, "schematic")
    return out


def header(c):
    """The kit's model files for one corner, as the sign-off command includes them."""
    k = kit_dir()
    rc = RC_CORNERS[c["rc"]]
    res = RES_PARAMS[c["rc"]]
    rescap = "res_typical__cap_typical" if c["rc"] == "typ" else f"res_{rc}__cap_{rc}"
    files = [
        f"continuous/parameters_fet_{c['process']}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{res}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{c['process']}.spice",
        f"corners/{c['process']}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* run at {c['process']}, {c['vdd']:g} V, {c['temp']:g} C, RC {c['rc']}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                        "process_mc_factor=1", "mismatch_factor=1")]
    for name in files:
        path = os.path.join(k, name)
        if not os.path.isfile(path):
            raise DriverError(f"the kit file {path} is missing")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {c['temp']:g}", f".param vdd={c['vdd']:g}"]
    return lines


def kit_cells(nets):
    """The sky130_fd_sc_hd subcircuits that the cells use, copied from the kit's netlist."""
    used = set()
    for net, _ in nets.values():
        with open(net) as f:
            used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", f.read()))
    if not used:
        return []
    lib = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                       "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isfile(lib):
        raise DriverError(f"the kit's standard-cell netlist is missing: {lib}")
    out, keep = [], False
    found = set()
    with open(lib) as f:
        for line in f:
            words = line.split()
            if words[:1] == [".subckt"] and len(words) > 1:
                keep = words[1] in used
                if keep:
                    found.add(words[1])
            if keep:
                out.append(line.rstrip("\n"))
            if words[:1] == [".ends"]:
                keep = False
    missing = used - found
    if missing:
        raise DriverError(f"the kit has no {', '.join(sorted(missing))}")
    return out


def build_deck(bench, c, params=None, config=CONFIG):
    """The run deck for benches/BENCH.sp: (text, {cell: source})."""
    path = os.path.join(ROOT, "benches", f"{bench}.sp")
    if not os.path.isfile(path):
        raise DriverError(f"missing bench {path}")
    nets = netlists(config)
    lines = header(c)
    lines.append(f".include {os.path.join(ROOT, 'cells', 'units.spice')}")
    lines += kit_cells(nets)
    for cell, (net, _) in nets.items():
        lines.append(f".include {net}")
    with open(path) as f:
        body = f.read().splitlines()[1:]          # the bench's title line is replaced
    for line in body:
        if line.strip().lower() == ".end":
            continue
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m and not os.path.isabs(m.group(1).strip('"')):
            line = f".include {os.path.join(ROOT, m.group(1).strip(chr(34)))}"
        lines.append(line.replace("$ROOT", ROOT))
    lines.append(f".param vdd={c['vdd']:g}")
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    lines.append(".end")
    return "\n".join(lines) + "\n", {cell: src for cell, (_, src) in nets.items()}


# ngspice's start-up file, as the sign-off command writes it for its own runs (review R1):
# a deck that passes in signoff runs the same here. ng_nomodcheck skips BSIM4's parameter
# check; tests/test_models_check.py runs every cell with that check on, at every locked corner.
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(bench, c, params=None, tag=None, timeout=3600):
    """Run one bench at one corner; return ({figure: value}, {cell: source}, folder)."""
    need_tool("ngspice")
    text, sources = build_deck(bench, c, params)
    name = tag or bench
    folder = os.path.join(ROOT, "build", "sim", name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as f:
        f.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DriverError(f"ngspice took longer than {timeout} s on {deck}") from None
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    errors = [l for l in log.splitlines() if re.search(r"\berror\b", l, re.I)]
    if proc.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {proc.returncode}"
        raise DriverError(f"ngspice failed on {deck}: {first} (log: {folder}/run.log)")
    return figures, sources, folder


def source_note(sources):
    """One line: which cells were simulated from which netlist."""
    kinds = sorted(set(sources.values()))
    if kinds == ["schematic"]:
        return "schematic (no cell is drawn yet)"
    if kinds == ["extracted layout"]:
        return ("extracted layout of every block (" + ", ".join(sources)
                + "), with the routes from the whole IP's extraction")
    return "; ".join(f"{cell}: {src}" for cell, src in sources.items())


def main_guard(fn):
    try:
        fn()
    except DriverError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(2)
