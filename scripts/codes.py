"""make codes: the period at all eight trim codes at one corner.

    python3 scripts/codes.py --corner ff [--temp 85 --vdd 1.98 --rc low]

Runs the osc bench once for each code, a few at a time (one ngspice thread each).
"""
import concurrent.futures
import os

import simlib


def main():
    ap = simlib.corner_parser(__doc__)
    ap.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    a = ap.parse_args()
    c = simlib.corner(a.corner, a.temp, a.vdd, a.rc)
    if a.jobs < 1:
        raise simlib.DriverError("--jobs must be at least 1")
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
        runs = {k: pool.submit(simlib.run, "osc", c, {"code": k}, f"codes_{a.corner}_{k}")
                for k in simlib.CODES}
        results = {k: f.result() for k, f in runs.items()}
    print(f"corner {c['process']}, {c['vdd']:g} V, {c['temp']:g} C, RC {c['rc']}")
    print("code  period_us  T/(R_u*C_u)  step_pct  spread_pct")
    prev = None
    for k in simlib.CODES:
        fig, sources, folder = results[k]
        for key in ("period_us", "t_over_rc", "period_spread_pct"):
            if key not in fig:
                raise simlib.DriverError(f"code {k}: the osc bench printed no {key} (log: {folder}/run.log)")
        step = " " * 8 if prev is None else f"{100 * (fig['period_us'] / prev - 1):8.2f}"
        print(f"{k:4d}  {fig['period_us']:9.4f}  {fig['t_over_rc']:11.2f}  {step}  {fig['period_spread_pct']:10.4f}")
        prev = fig["period_us"]
    print(f"from the {simlib.source_note(results[0][1])}")
    print("spread_pct: the four periods averaged at each code agree within it (at most 0.5 %, each"
          " half within 5 % of T/2, or the osc bench stops: no false swap)")


if __name__ == "__main__":
    simlib.main_guard(main)
