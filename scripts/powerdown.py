"""make powerdown: the off current and the wake time at one corner (powerdown bench).

    python3 scripts/powerdown.py --corner tt [--temp 27] [--vdd 1.8] [--rc typ]

One copy of the whole circuit at code 4 (architecture, section 8): the supply ramps with en
low, en rises (wake 1, the latch forced set), falls in the middle of a ramp, stays low for
10 us and rises again (wake 2, the latch forced cleared). The deck prints the off current;
benches/powerdown_post.py, run on the deck's folder as the sign-off command runs it, prints
the wake times and fails on any of its checks (a phase not set, a fall outside the ramp, osc
not stopped, a false swap). Each figure says whether it came from the schematic or the
extracted layout.
"""
import os
import subprocess
import sys

import simlib


def main():
    ap = simlib.corner_parser(__doc__)
    a = ap.parse_args()
    c = simlib.corner(a.corner, a.temp, a.vdd, a.rc)
    fig, sources, folder = simlib.run("powerdown", c, tag=f"powerdown_{a.corner}")
    for key in ("idd_off_na", "idd_off_early_na", "idd_on_ua"):
        if key not in fig:
            raise simlib.DriverError(f"the powerdown bench printed no {key} (log: {folder}/run.log)")
    env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD=f"{c['vdd']:g}")
    post = subprocess.run([sys.executable, os.path.join(simlib.ROOT, "benches", "powerdown_post.py")],
                          cwd=simlib.ROOT, env=env, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as f:
        f.write(post.stdout + post.stderr)
    errors = [l for l in post.stdout.splitlines() if l.startswith("error")]
    if post.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {post.returncode}"
        raise simlib.DriverError(f"the powerdown checks failed: {first} (log: {folder}/post.log)")
    for line in post.stdout.splitlines():
        m = simlib.FIGURE.match(line)
        if m:
            fig[m.group(1)] = float(m.group(2))
    for key in ("t_wake_us", "t_wake1_us", "t_wake2_us", "wake1_first", "wake2_first",
                "fall_ramp_frac", "osc_stop_ns", "t_settled_us"):
        if key not in fig:
            raise simlib.DriverError(f"the powerdown checks printed no {key} (log: {folder}/post.log)")
    src = simlib.source_note(sources)
    print(f"corner {c['process']}, {c['vdd']:g} V, {c['temp']:g} C, RC {c['rc']}, code 4; from the {src}")
    print(f"off current       {fig['idd_off_na']:.3f} nA   (vdd, 8 to 10 us after en falls; "
          f"{fig['idd_off_early_na']:.3f} nA over 6 to 8 us; running {fig['idd_on_ua']:.3f} uA)")
    print(f"wake              {fig['t_wake_us']:.3f} us   (the worse of: latch set "
          f"{fig['t_wake1_us']:.3f} us, bank {'A' if fig['wake1_first'] else 'B'} first; latch cleared "
          f"{fig['t_wake2_us']:.3f} us, bank {'A' if fig['wake2_first'] else 'B'} first)")
    print(f"en falling at {100 * fig['fall_ramp_frac']:.1f} % of bank A's ramp: osc fell "
          f"{fig['osc_stop_ns']:.1f} ns later and stayed low; the second wake settled "
          f"(period {fig['t_settled_us']:.4f} us)")
    print("the architecture (section 8): off current at most 50 nA at tt and 1 uA at ff_hot; "
          "wake at most 20 us")


if __name__ == "__main__":
    simlib.main_guard(main)
