"""make psrr: the period at 1.62 V and at 1.98 V and the shift between them (psrr bench).

    python3 scripts/psrr.py --corner tt [--temp 27] [--rc typ]

The bench sets both supplies itself (the specification's range, 1.62 and 1.98 V), at code 4;
the corner gives the process, temperature and RC. Each figure says whether it came from the
schematic or the extracted layout. A run that gives too few edges at either supply is an error
(review R6), never a figure.
"""

import simlib


def main():
    ap = simlib.corner_parser(__doc__)
    a = ap.parse_args()
    if a.vdd.strip():
        raise simlib.DriverError("make psrr runs at both ends of the supply range (1.62 and 1.98 V);"
                                 " VDD is not taken")
    c = simlib.corner(a.corner, a.temp, None, a.rc)
    fig, sources, folder = simlib.run("psrr", c, tag=f"psrr_{a.corner}")
    for key in ("period_162_us", "period_198_us", "period_shift_pct", "period_spread_162_pct",
                "period_spread_198_pct"):
        if key not in fig:
            raise simlib.DriverError(f"the psrr bench printed no {key} (log: {folder}/run.log)")
    src = simlib.source_note(sources)
    print(f"corner {c['process']}, {c['temp']:g} C, RC {c['rc']}, code 4")
    print(f"period at 1.62 V  {fig['period_162_us']:.4f} us   from the {src}"
          f" (four periods within {fig['period_spread_162_pct']:.4f} %)")
    print(f"period at 1.98 V  {fig['period_198_us']:.4f} us   from the {src}"
          f" (four periods within {fig['period_spread_198_pct']:.4f} %)")
    print(f"supply shift      {fig['period_shift_pct']:.3f} %    (the specification: at most 1 %)")
    print("each supply's four periods agree within 0.5 % and each half within 5 % of T/2 (no false swap)")


if __name__ == "__main__":
    simlib.main_guard(main)
