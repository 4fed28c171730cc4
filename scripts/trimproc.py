"""make trimproc: the tester's trim procedure on the model (architecture, section 5; review R15).

    python3 scripts/trimproc.py [--jobs 3] [--temp 27]   runs the model now
    python3 scripts/trimproc.py --cached                 reads the model runs left under
                                                         build/model_TAG/ (by make model or
                                                         an earlier make trimproc)
    python3 scripts/trimproc.py --corners tt,ss_cold     a subset of the locked corners

Table 1, at each locked corner (its own process, supply, temperature and R·C): the model's
code-4 period (model/bench.py), the count over four periods at 32 MHz, accept (440 to 900) or
reject, the code chosen from the count, and the filter's residual R·C error after trim
(model/trim.py). R·C at a corner relative to tt is the unit R_u·C_u of the corner's model run
over that of the tt run.

Table 2, as the tester runs it: at one temperature (27 C, or --temp) and 1.8 V, at each
locked corner's process and R·C pair (tt/typ, ss/high, ff/low, ss/low, ff/high): the model's
count there and the code it chooses; then the trimmed filter's R·C error at −40, 27 and 85 C,
R_u·C_u(process, RC, T)/R_u·C_u(tt, typ, 27 C)·(13 + code)/17 − 1, with R_u·C_u from the
unit-RC replica (cells/units.spice, unitrc) run at each point (cheap decks). The tester's
supply is its own, nominal 1.8 V; the corner's supply moves the model's period by about 0.2 %
(the supply row), far less than a code step.

The model runs skip the whole circuit (APPRAISE_MODEL_NO_TRANSISTOR=1): the procedure needs
the model's period alone; the output says so. Each model run uses one ngspice thread at a
time; --jobs of them go at once. It says which runs it used, and refuses to go on when a
figure is missing, a corner is unknown or a temperature lies outside the specification.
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
TESTER_VDD = 1.8
DRIFT_TEMPS = (-40.0, 27.0, 85.0)


def _model_driver():
    """scripts/model.py, loaded by its path (the name 'model' is also the model's folder)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_driver", os.path.join(simlib.ROOT, "scripts", "model.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(simlib.ROOT, "model", "bench.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _tag(name, c):
    if name in simlib.NAMED and simlib.NAMED[name] == (c["process"], c["vdd"], c["temp"], c["rc"]):
        return name
    return f"{c['process']}_{c['temp']:g}C_{c['vdd']:g}V_rc{c['rc']}"


def cached(name, c=None):
    """The record of a model run left under build/model_TAG/; refused if missing or made elsewhere."""
    c = c or simlib.corner(name)
    path = os.path.join(simlib.ROOT, "build", f"model_{_tag(name, c)}", "model.json")
    if not os.path.isfile(path):
        how = (f"CORNER={name}" if name in simlib.NAMED and _tag(name, c) == name else
               f"CORNER={c['process']} TEMP={c['temp']:g} VDD={c['vdd']:g} RC={c['rc']}")
        raise simlib.DriverError(f"no model run at {name}: {path} is missing "
                                 f"(run 'make model {how}', or make trimproc without CACHED)")
    with open(path) as f:
        rec = json.load(f)
    try:
        same = (abs(float(rec.get("vdd", -1)) - c["vdd"]) < 1e-9
                and abs(float(rec.get("temp", 1e9)) - c["temp"]) < 1e-9
                and rec.get("process") in (None, c["process"]))
    except (TypeError, ValueError):
        same = False
    if not same:
        raise simlib.DriverError(f"{path} was made at another corner ({rec.get('corner')})")
    for key in ("period_model_s", "figures", "written"):
        if key not in rec:
            raise simlib.DriverError(f"{path} has no {key}: run 'make model CORNER={name}' again")
    return rec, os.path.dirname(path)


def fresh(points, jobs):
    """Run the model (no whole-circuit run) at each point {key: (name, c)}, jobs at a time."""
    drv = _model_driver()
    out, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(drv.run_corner, n, c, True, "4", False, 1): k for k, (n, c) in points.items()}
        for fu in concurrent.futures.as_completed(futs):
            try:
                out[futs[fu]] = fu.result()
            except simlib.DriverError as e:
                errors.append(str(e))
    if errors:
        raise simlib.DriverError("; ".join(errors))
    return out


def unit_rc(points, jobs):
    """R_u·C_u of the unit-RC replica at each point {key: c}, in s: {key: (r_u, c_u, folder)}."""
    bench = _bench()
    units = os.path.join(simlib.ROOT, "cells", "units.spice")

    def one(key, c):
        folder = os.path.join(simlib.ROOT, "build", "trimproc", f"units_{_tag(c['process'], c)}")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write(simlib.SPICEINIT)
        hdr = os.path.join(folder, "header.spice")
        with open(hdr, "w") as f:
            f.write("\n".join(simlib.header(c)) + "\n")
        try:
            figs, _ = bench.run_deck(folder, "units", bench.units_deck(hdr, units), 300)
            r_u, c_u = bench.need(figs, ["r_unit_ohm", "c_unit_f"], f"the units run in {folder}")
        except bench.BenchError as e:
            raise simlib.DriverError(str(e)) from None
        return r_u, c_u, folder

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {k: ex.submit(one, k, c) for k, c in points.items()}
        return {k: f.result() for k, f in futs.items()}


def rc_of(rec):
    f = rec["figures"]
    for k in ("r_unit_ohm", "c_unit_f"):
        if k not in f:
            raise simlib.DriverError(f"the model run in {rec.get('folder')} has no {k}")
    return f["r_unit_ohm"] * f["c_unit_f"]


def parse_corners(raw):
    names = [n for n in (raw or ",".join(CORNERS)).split(",") if n]
    bad = [n for n in names if n not in CORNERS]
    if bad or not names:
        raise simlib.DriverError(f"unknown corner {', '.join(bad) or '(none)'}: give locked corners "
                                 f"from {', '.join(CORNERS)}")
    if "tt" not in names:
        names = ["tt"] + names          # R·C is reckoned against tt
    return [n for n in CORNERS if n in names]


def key(c):
    return (c["process"], round(c["vdd"], 6), round(c["temp"], 6), c["rc"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cached", action="store_true")
    ap.add_argument("--jobs", default="3")
    ap.add_argument("--temp", default="", help="the tester's temperature, C (default 27)")
    ap.add_argument("--corners", default="", help="locked corners, comma-separated (default all five)")
    a = ap.parse_args()
    try:
        jobs = int(a.jobs)
    except ValueError:
        raise simlib.DriverError(f"--jobs {a.jobs!r} is not a whole number") from None
    if jobs < 1:
        raise simlib.DriverError("--jobs must be 1 or more")
    names = parse_corners(a.corners)
    # the tester's temperature: checked against the specification's range by simlib.corner
    tester = {n: simlib.corner(simlib.NAMED[n][0], a.temp if a.temp != "" else "27",
                               str(TESTER_VDD), simlib.NAMED[n][3]) for n in names}
    t_test = tester["tt"]["temp"]
    locked = {n: simlib.corner(n) for n in names}

    points = {}
    for n in names:
        points.setdefault(key(locked[n]), (n, locked[n]))
        points.setdefault(key(tester[n]), (tester[n]["process"], tester[n]))
    if a.cached:
        runs = {k: cached(n, c) for k, (n, c) in points.items()}
        how = "cached model runs (make model or an earlier make trimproc)"
    else:
        runs = fresh(points, jobs)
        how = f"model runs made now, {jobs} at a time, without the whole circuit"
    drift = {}
    for n in names:
        for t in DRIFT_TEMPS:
            drift[(n, t)] = simlib.corner(simlib.NAMED[n][0], str(t), str(TESTER_VDD), simlib.NAMED[n][3])
    urc = unit_rc(drift, jobs)

    rc_tt = rc_of(runs[key(locked["tt"])][0])
    print(f"tester's procedure on the model, code 4, count = 4·T·32 MHz; accept {trim.COUNT_MIN} "
          f"to {trim.COUNT_MAX}; typical count {trim.COUNT_TYPICAL:.0f} (T = 5.00 us)")
    print(f"figures from {how}:")
    for k, (n, c) in points.items():
        rec, folder = runs[k]
        tr = ("; the whole circuit was not run (the procedure needs the model's period alone)"
              if not rec.get("period_transistor_s") else "")
        print(f"  {n:14s} {c['vdd']:g} V {c['temp']:+4g} C RC {c['rc']:4s} "
              f"{os.path.relpath(folder, simlib.ROOT)}/model.json, written {rec['written']}{tr}")
    if "sources" in runs[key(locked["tt"])][0]:
        print(f"  cells: {runs[key(locked['tt'])][0]['sources']}")
    print()
    print("table 1: at each locked corner (its own supply, temperature and R·C)")
    print(f"{'corner':14s} {'T_model':>9s} {'count':>5s} {'RC/tt':>6s} {'RC(count)':>9s} {'code':>4s} "
          f"{'ideal':>6s} {'residual':>9s}  note")
    missed = []
    for n in names:
        rec, _ = runs[key(locked[n])]
        t_m = rec["period_model_s"]
        count = trim.count_from_period(t_m)
        k = rc_of(rec) / rc_tt
        try:
            r = trim.procedure(count, k_true=k)
        except trim.Rejected as e:
            print(f"{n:14s} {t_m * 1e6:8.4f}u {count:5d} {k:6.3f} {'':9s} {'-':>4s} {'':6s} {'':9s}  "
                  f"rejected: {e}")
            missed.append(n)
            continue
        note = "centred within half a step" if r["centred"] else \
            "the 3-bit range cannot centre it (ideal code %.1f lies outside 0 to 7)" % r["ideal_code"]
        print(f"{n:14s} {t_m * 1e6:8.4f}u {count:5d} {k:6.3f} {r['k_count']:9.3f} {r['code']:4d} "
              f"{r['ideal_code']:6.2f} {r['residual_pct']:+8.2f}%  {note}")
    print("T_model: the model's code-4 period. RC/tt: the corner's R_u·C_u over tt's (the model")
    print("runs' unit-RC replica). RC(count): R·C as the count says it (count/640). residual: the")
    print("filter's R·C after trim, RC/tt·(13 + code)/17 − 1.")
    if missed:
        print(f"rejected at: {', '.join(missed)}")
    print()
    ref = urc[("tt", 27.0)]
    rc_ref = ref[0] * ref[1]
    print(f"table 2: as the tester trims, at {t_test:g} C and {TESTER_VDD:g} V at each process and R·C, "
          f"then the trimmed filter's R·C error at -40, 27 and 85 C")
    print(f"{'process/RC':11s} {'T_model':>9s} {'count':>5s} {'code':>4s} "
          + " ".join(f"{'RC/ref ' + format(t, 'g') + 'C':>11s}" for t in DRIFT_TEMPS) + "  "
          + " ".join(f"{'err ' + format(t, 'g') + 'C':>9s}" for t in DRIFT_TEMPS))
    for n in names:
        c = tester[n]
        rec, _ = runs[key(c)]
        t_m = rec["period_model_s"]
        count = trim.count_from_period(t_m)
        label = f"{c['process']}/{c['rc']}"
        ks = [urc[(n, t)][0] * urc[(n, t)][1] / rc_ref for t in DRIFT_TEMPS]
        try:
            code = trim.procedure(count)["code"]
        except trim.Rejected as e:
            print(f"{label:11s} {t_m * 1e6:8.4f}u {count:5d} {'-':>4s} "
                  + " ".join(f"{k:11.4f}" for k in ks) + f"  rejected: {e}")
            continue
        errs = [trim.residual_pct(k, code) for k in ks]
        print(f"{label:11s} {t_m * 1e6:8.4f}u {count:5d} {code:4d} "
              + " ".join(f"{k:11.4f}" for k in ks) + "  " + " ".join(f"{e:+8.2f}%" for e in errs))
    print(f"RC/ref: R_u·C_u of the unit-RC replica at that process, R·C and temperature over tt/typ at "
          f"27 C ({rc_ref * 1e9:.4f} ns; {os.path.relpath(ref[2], simlib.ROOT)}); err: the filter's R·C "
          f"after the trim made at {t_test:g} C, RC/ref·(13 + code)/17 − 1.")


if __name__ == "__main__":
    simlib.main_guard(main)
