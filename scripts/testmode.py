"""make testmode: the whole circuit with the test-mode counter and a 32 MHz reference.

    python3 scripts/testmode.py --code 5 [--corner tt ...]

Runs the testmode bench (benches/testmode.sp; the counter in d_cosim, built by
`make cosim`) and prints the count shifted out next to 32 MHz times four periods
measured on the waveform.
"""
import os

import simlib


def main():
    ap = simlib.corner_parser(__doc__, code=True)
    a = ap.parse_args()
    c = simlib.corner(a.corner, a.temp, a.vdd, a.rc)
    k = simlib.code(a.code)
    lib = os.path.join(simlib.ROOT, "build", "cosim", "tm_counter_cosim.so")
    if not os.path.isfile(lib):
        raise simlib.DriverError(f"{lib} is missing: run 'make cosim'")
    fig, sources, folder = simlib.run("testmode", c, {"code": k}, tag=f"testmode_{a.corner}_{k}")
    for key in ("count", "count_ideal", "count_err", "period_spread_pct"):
        if key not in fig:
            raise simlib.DriverError(f"the testmode bench printed no {key} (log: {folder}/run.log)")
    print(f"corner {c['process']}, {c['vdd']:g} V, {c['temp']:g} C, RC {c['rc']}, code {k}")
    print(f"count shifted out          {fig['count']:.0f}")
    print(f"32 MHz x four periods      {fig['count_ideal']:.2f}   (from the osc waveform)")
    print(f"difference                 {fig['count_err']:.2f} counts")
    print(f"four counted periods agree {fig['period_spread_pct']:.4f} %   (at most 0.5 %, each half"
          f" within 5 % of T/2: no false swap)")
    print(f"analog part from the {simlib.source_note(sources)}; counter: RTL in d_cosim")


if __name__ == "__main__":
    simlib.main_guard(main)
