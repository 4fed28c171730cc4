"""make model: the period model at one corner, each term and T beside the transistors' T.

    python3 scripts/model.py --corner ss_cold          (a locked corner)
    python3 scripts/model.py --corner ss --temp -40 --vdd 1.62 [--rc high]

Runs the model's command bench (model/bench.py, the [[bench]] "model" of the sign-off
configuration) as the sign-off command runs it: a header with the kit's models for the
corner and the unit devices, and a netlist of the cells (the drawn ones extracted), written
under build/model_TAG/ with the bench's own runs and its figures (model.json, which make
trimproc can read). Corners and their checks are those of scripts/simlib.py.
"""
import json
import os
import subprocess
import sys
import time

import simlib

BENCH = os.path.join(simlib.ROOT, "model", "bench.py")


def tag(name, c):
    """The run folder's name: the locked corner's own, else process, temp, vdd and RC."""
    if name in simlib.NAMED and simlib.NAMED[name] == (c["process"], c["vdd"], c["temp"], c["rc"]):
        return name
    return f"{c['process']}_{c['temp']:g}C_{c['vdd']:g}V_rc{c['rc']}"


def run_corner(name, c, quiet=False):
    """Run the model bench at one corner; return (record, folder). Fails on any error."""
    simlib.need_tool("ngspice")
    folder = os.path.join(simlib.ROOT, "build", f"model_{tag(name, c)}")
    os.makedirs(folder, exist_ok=True)
    stale = os.path.join(folder, "model.json")
    if os.path.exists(stale):
        os.remove(stale)
    nets = simlib.netlists()
    header = simlib.header(c) + [f".include {os.path.join(simlib.ROOT, 'cells', 'units.spice')}"]
    with open(os.path.join(folder, "header.spice"), "w") as f:
        f.write("\n".join(header) + "\n")
    body = []
    for cell, (net, src) in nets.items():
        body.append(f"* {cell}: {src} ({os.path.relpath(net, simlib.ROOT)})")
        with open(net) as g:
            body.append(g.read())
    body += simlib.kit_cells(nets)
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        f.write("\n".join(body) + "\n")
    env = dict(os.environ,
               SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
               SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
               SIGNOFF_DIR=folder, SIGNOFF_CORNER=name, SIGNOFF_PROCESS=c["process"],
               SIGNOFF_VDD=f"{c['vdd']:g}", SIGNOFF_TEMP=f"{c['temp']:g}", SIGNOFF_SEED="")
    t0 = time.time()
    proc = subprocess.run([sys.executable, BENCH], cwd=simlib.ROOT, env=env,
                          capture_output=True, text=True)
    with open(os.path.join(folder, "bench.log"), "w") as f:
        f.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise simlib.DriverError(f"the model bench failed at {name}: {proc.stderr.strip()} "
                                 f"(log {folder}/bench.log)")
    if not os.path.isfile(stale):
        raise simlib.DriverError(f"the model bench wrote no {stale}")
    with open(stale) as f:
        record = json.load(f)
    record["sources"] = simlib.source_note({k: s for k, (_, s) in nets.items()})
    record["wall_s"] = time.time() - t0
    with open(stale, "w") as f:
        json.dump(record, f, indent=1)
    if not quiet:
        print(proc.stdout, end="")
    return record, folder


def main():
    ap = simlib.corner_parser(__doc__)
    a = ap.parse_args()
    c = simlib.corner(a.corner, a.temp, a.vdd, a.rc)
    print(f"corner {c['process']}, {c['vdd']:g} V, {c['temp']:g} C, RC {c['rc']}, code 4")
    rec, folder = run_corner(a.corner, c)
    print(f"cells: {rec['sources']}")
    print(f"T_model {rec['period_model_s'] * 1e6:.5f} us beside the transistors' "
          f"T {rec['period_transistor_s'] * 1e6:.5f} us: {rec['period_err_pct']:.3f} % apart "
          f"(row model_match: at most 1 %); run in {os.path.relpath(folder, simlib.ROOT)}, "
          f"{rec['wall_s']:.0f} s")
    print(f"sigma of T/(R_u·C_u) from its terms {rec['sigma_pct']['t_over_rc']:.3f} % beside "
          f"{rec['sigma_transistor_pct']:.2f} % ({rec['sigma_transistor_run']}); jitter from the noise "
          f"terms {rec['jitter_model_pct']:.4f} % beside {rec['jitter_transistor_pct']:.3f} % "
          f"({rec['jitter_run']})")


if __name__ == "__main__":
    simlib.main_guard(main)
