"""make model: the period model at one corner, each term and T beside the transistors' T.

    python3 scripts/model.py --corner ss_cold          (a locked corner)
    python3 scripts/model.py --corner ss --temp -40 --vdd 1.62 [--rc high]
    python3 scripts/model.py --corner tt --codes 4     (code 4 alone, no codes bench)

Runs the model's command bench (model/bench.py, the [[bench]] "model" of the sign-off
configuration) as the sign-off command runs it: a header with the kit's models for the
corner and the unit devices, and a netlist of the cells (the drawn ones extracted), written
under build/model_TAG/ with the bench's own runs and its figures (model.json, which make
trimproc can read). Corners and their checks are those of scripts/simlib.py.

With --codes all (the default) the model predicts codes 0 to 7 (its bank and delay runs at
each code) and, in parallel, the codes bench (benches/codes.sp, the whole circuit at each
code, via simlib.run) gives the transistors' eight periods; it prints both and the largest
error over the eight codes (a printed figure, not a row). At most three ngspice runs go at
once: the codes bench and two of the model bench's.
"""
import concurrent.futures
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


def run_corner(name, c, quiet=False, codes="4", transistor=True, jobs=None):
    """Run the model bench at one corner; return (record, folder). Fails on any error.

    codes: '4' or 'all' (APPRAISE_MODEL_CODES); transistor=False skips the whole-circuit run
    (the record then has no transistor period); jobs: ngspice runs at once in the bench."""
    simlib.need_tool("ngspice")
    if jobs is None:
        jobs = os.environ.get("APPRAISE_MODEL_JOBS") or "2"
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
               SIGNOFF_VDD=f"{c['vdd']:g}", SIGNOFF_TEMP=f"{c['temp']:g}", SIGNOFF_SEED="",
               APPRAISE_MODEL_CODES=codes, APPRAISE_MODEL_JOBS=str(jobs),
               APPRAISE_MODEL_NO_TRANSISTOR="" if transistor else "1")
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
    if transistor and not record.get("period_transistor_s"):
        raise simlib.DriverError(f"the model bench at {name} gave no transistor period ({stale})")
    record["sources"] = simlib.source_note({k: s for k, (_, s) in nets.items()})
    record["wall_s"] = time.time() - t0
    with open(stale, "w") as f:
        json.dump(record, f, indent=1)
    if not quiet:
        print(proc.stdout, end="")
    return record, folder


def codes_bench(name, c):
    """The transistors' period at codes 0 to 7 (benches/codes.sp via simlib.run), in s."""
    figs, sources, folder = simlib.run("codes", c, tag=f"model_codes_{tag(name, c)}")
    out = {}
    for k in simlib.CODES:
        key = f"period_c{k}_us"
        if key not in figs:
            raise simlib.DriverError(f"the codes bench printed no {key} (log: {folder}/run.log)")
        out[k] = figs[key] * 1e-6
    return out, sources, folder


def main():
    ap = simlib.corner_parser(__doc__)
    ap.add_argument("--codes", default="all", help="'all' (codes 0 to 7 and the codes bench) or '4'")
    a = ap.parse_args()
    if a.codes not in ("all", "4"):
        raise simlib.DriverError(f"--codes {a.codes!r}: give 'all' or '4'")
    c = simlib.corner(a.corner, a.temp, a.vdd, a.rc)
    print(f"corner {c['process']}, {c['vdd']:g} V, {c['temp']:g} C, RC {c['rc']}, code 4"
          + (" and codes 0 to 7" if a.codes == "all" else ""))
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        fm = pool.submit(run_corner, a.corner, c, True, a.codes)
        fc = pool.submit(codes_bench, a.corner, c) if a.codes == "all" else None
        rec, folder = fm.result()
        with open(os.path.join(folder, "bench.log")) as f:
            print(f.read(), end="")
        codes = fc.result() if fc else None
    print(f"cells: {rec['sources']}")
    print(f"T_model {rec['period_model_s'] * 1e6:.5f} us beside the transistors' "
          f"T {rec['period_transistor_s'] * 1e6:.5f} us: {rec['period_err_pct']:.3f} % apart "
          f"(row model_match: at most 1 %); run in {os.path.relpath(folder, simlib.ROOT)}, "
          f"{rec['wall_s']:.0f} s")
    print(f"sigma of T/(R_u·C_u) from its terms {rec['sigma_pct']['t_over_rc']:.3f} % beside "
          f"{rec['sigma_transistor_pct']:.2f} % ({rec['sigma_transistor_run']}); jitter from the noise "
          f"terms {rec['jitter_model_pct']:.4f} % beside {rec['jitter_transistor_pct']:.3f} % "
          f"({rec['jitter_run']})")
    if codes:
        t_tr, sources, cfolder = codes
        print(f"the eight codes: the model's period against the transistors' (codes bench, "
              f"{os.path.relpath(cfolder, simlib.ROOT)}, {simlib.source_note(sources)}):")
        print("code  T_model_us  T_trans_us  err_pct")
        worst = 0.0
        for k in simlib.CODES:
            tm = rec["period_model_codes_s"][str(k)]
            e = 100 * (tm / t_tr[k] - 1)
            worst = max(worst, abs(e))
            print(f"{k:4d}  {tm * 1e6:10.5f}  {t_tr[k] * 1e6:10.5f}  {e:+7.3f}")
        print(f"largest error over codes 0 to 7: {worst:.3f} % (a printed figure, not a row); "
              f"code 4's transistor period here is the codes bench's (1 ns steps, the four periods from its first rising edge to the fifth), "
              f"the row's is the model bench's own whole-circuit run; whole make model "
              f"{time.time() - t0:.0f} s")


if __name__ == "__main__":
    simlib.main_guard(main)
