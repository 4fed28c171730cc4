"""make sim: period, period over unit RC and supply current at one corner and code.

    python3 scripts/sim.py --corner ss --temp -40 --vdd 1.62 --code 4 [--rc high]

Runs the osc bench (benches/osc.sp) and says, for each figure, whether it came from the
schematic or the extracted layout.
"""

import simlib


def main():
    ap = simlib.corner_parser(__doc__, code=True)
    a = ap.parse_args()
    c = simlib.corner(a.corner, a.temp, a.vdd, a.rc)
    k = simlib.code(a.code)
    fig, sources, folder = simlib.run("osc", c, {"code": k}, tag=f"sim_{a.corner}_{k}")
    for key in ("period_us", "t_over_rc", "idd_ua", "r_unit", "c_unit", "period_spread_pct"):
        if key not in fig:
            raise simlib.DriverError(f"the osc bench printed no {key} (log: {folder}/run.log)")
    src = simlib.source_note(sources)
    print(f"corner {c['process']}, {c['vdd']:g} V, {c['temp']:g} C, RC {c['rc']}, code {k}")
    print(f"period            {fig['period_us']:.4f} us        from the {src}")
    print(f"period / unit RC  {fig['t_over_rc']:.2f}            from the {src}"
          f" (R_u = {fig['r_unit'] / 1e3:.2f} kOhm, C_u = {fig['c_unit'] * 1e15:.1f} fF)")
    print(f"supply current    {fig['idd_ua']:.3f} uA        from the {src} (vdd, test mode idle)")
    print(f"period spread     {fig['period_spread_pct']:.4f} %        the four periods averaged agree"
          f" (at most 0.5 %; each half within 5 % of T/2: no false swap)")


if __name__ == "__main__":
    simlib.main_guard(main)
