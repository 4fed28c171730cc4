"""make trimproc: the tester's trim procedure on the model at every locked corner.

    python3 scripts/trimproc.py [--jobs 5]       runs the model at the five corners now
    python3 scripts/trimproc.py --cached         reads the model's runs left under
                                                 build/model_CORNER/ by make model

Per corner: the model's code-4 period (model/bench.py), the count over four periods at
32 MHz, accept (440 to 900) or reject, the code chosen from the count, and the filter's
residual R·C error after trim (model/trim.py). R·C at a corner relative to tt is the unit
R_u·C_u of the corner's own run over that of the tt run. It says which runs it used, and
refuses to go on when a corner's figures are missing.
"""
import argparse
import concurrent.futures
import json
import os
import sys

import simlib

sys.path.insert(0, os.path.join(simlib.ROOT, "model"))
import trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_lowrc", "ff_hot_highrc")


def _model_driver():
    """scripts/model.py, loaded by its path (the name 'model' is also the model's folder)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_driver", os.path.join(simlib.ROOT, "scripts", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def cached(name):
    """The record of a model run left by make model at a locked corner; refused if missing."""
    c = simlib.corner(name)
    path = os.path.join(simlib.ROOT, "build", f"model_{name}", "model.json")
    if not os.path.isfile(path):
        raise simlib.DriverError(f"no model run at {name}: {path} is missing "
                                 f"(run 'make model CORNER={name}', or make trimproc without CACHED)")
    with open(path) as f:
        rec = json.load(f)
    if rec.get("corner") != name or abs(float(rec.get("vdd", -1)) - c["vdd"]) > 1e-9 \
            or abs(float(rec.get("temp", 1e9)) - c["temp"]) > 1e-9:
        raise simlib.DriverError(f"{path} was made at another corner ({rec.get('corner')})")
    for key in ("period_model_s", "period_transistor_s", "figures", "written"):
        if key not in rec:
            raise simlib.DriverError(f"{path} has no {key}: run 'make model CORNER={name}' again")
    return rec, os.path.dirname(path)


def fresh(names, jobs):
    """Run the model at each corner, in parallel (one ngspice thread a run)."""
    drv = _model_driver()
    out = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(drv.run_corner, n, simlib.corner(n), True): n for n in names}
        errors = []
        for fu in concurrent.futures.as_completed(futs):
            n = futs[fu]
            try:
                out[n] = fu.result()
            except simlib.DriverError as e:
                errors.append(str(e))
        if errors:
            raise simlib.DriverError("; ".join(errors))
    return out


def rc_of(rec):
    f = rec["figures"]
    for k in ("r_unit_ohm", "c_unit_f"):
        if k not in f:
            raise simlib.DriverError(f"the model run in {rec.get('folder')} has no {k}")
    return f["r_unit_ohm"] * f["c_unit_f"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cached", action="store_true")
    ap.add_argument("--jobs", type=int, default=len(CORNERS))
    a = ap.parse_args()
    if a.jobs < 1:
        raise simlib.DriverError("--jobs must be 1 or more")
    if a.cached:
        runs = {n: cached(n) for n in CORNERS}
        how = "cached model runs (made by make model)"
    else:
        runs = fresh(CORNERS, a.jobs)
        how = f"model runs made now ({a.jobs} at a time)"
    rc_tt = rc_of(runs["tt"][0])
    print(f"tester's procedure on the model, code 4, count = 4·T·32 MHz; accept {trim.COUNT_MIN} "
          f"to {trim.COUNT_MAX}; typical count {trim.COUNT_TYPICAL:.0f} (T = 5.00 us)")
    print(f"figures from {how}:")
    for n in CORNERS:
        rec, folder = runs[n]
        print(f"  {n:14s} {os.path.relpath(folder, simlib.ROOT)}/model.json, written {rec['written']}"
              + (f", {rec['sources']}" if n == "tt" and "sources" in rec else ""))
    print()
    print(f"{'corner':14s} {'T_model':>9s} {'T_trans':>9s} {'count':>5s} {'(trans)':>7s} "
          f"{'RC/tt':>6s} {'RC(count)':>9s} {'code':>4s} {'ideal':>6s} {'residual':>9s}  note")
    missed = []
    for n in CORNERS:
        rec, _ = runs[n]
        t_m = rec["period_model_s"]
        t_t = rec["period_transistor_s"]
        count = trim.count_from_period(t_m)
        count_t = trim.count_from_period(t_t)
        k = rc_of(rec) / rc_tt
        try:
            r = trim.procedure(count, k_true=k)
        except trim.Rejected as e:
            print(f"{n:14s} {t_m * 1e6:8.4f}u {t_t * 1e6:8.4f}u {count:5d} {count_t:7d} {k:6.3f} "
                  f"{'':9s} {'-':>4s} {'':6s} {'':9s}  rejected: {e}")
            missed.append(n)
            continue
        note = "centred within half a step" if r["centred"] else \
            "the 3-bit range cannot centre it (ideal code %.1f lies outside 0 to 7)" % r["ideal_code"]
        print(f"{n:14s} {t_m * 1e6:8.4f}u {t_t * 1e6:8.4f}u {count:5d} {count_t:7d} {k:6.3f} "
              f"{r['k_count']:9.3f} {r['code']:4d} {r['ideal_code']:6.2f} {r['residual_pct']:+8.2f}%  {note}")
    print()
    print("T_model: the model's code-4 period; T_trans and (trans): the transistors' period and count")
    print("of the same run, for comparison only. RC/tt: the corner's R_u·C_u over tt's (units runs).")
    print("RC(count): R·C as the count says it (count/640). residual: the filter's R·C after trim,")
    print("RC/tt·(13 + code)/17 − 1.")
    if missed:
        print(f"rejected at: {', '.join(missed)}")


if __name__ == "__main__":
    simlib.main_guard(main)
