"""Post-processing of the start-up bench: reads startup_osc.txt from the run folder.

For each of the three starts: rising edges of osc at VDD/2, the periods between them,
the settled period (mean of the last five, which must agree within 0.1 %), and the start
time: the end of the first period within 2 % of the settled one. Prints t_start1_us,
t_start2_us, t_start3_us and t_start_us (the worst). A start that never settles prints no
figure for itself or for t_start_us, and the script exits non-zero.
"""
import os
import sys


def rising_edges(t, v, level):
    edges = []
    for i in range(1, len(t)):
        if v[i - 1] < level <= v[i]:
            frac = (level - v[i - 1]) / (v[i] - v[i - 1])
            edges.append(t[i - 1] + frac * (t[i] - t[i - 1]))
    return edges


def start_time(edges):
    periods = [b - a for a, b in zip(edges, edges[1:])]
    if len(periods) < 6:
        return None, "fewer than six periods"
    last = periods[-5:]
    if max(last) / min(last) - 1 > 0.001:
        return None, "the last five periods differ by more than 0.1 %"
    settled = sum(last) / 5
    for k, p in enumerate(periods):
        if abs(p / settled - 1) <= 0.02:
            return edges[k + 1], None
    return None, "no period within 2 %"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    cols = [[] for _ in range(6)]
    with open(os.path.join(folder, "startup_osc.txt")) as f:
        for line in f:
            parts = line.split()
            if len(parts) != 6:
                continue
            for c, p in zip(cols, parts):
                c.append(float(p))
    worst = 0.0
    ok = True
    for n in range(3):
        t, v = cols[2 * n], cols[2 * n + 1]
        tstart, why = start_time(rising_edges(t, v, vdd / 2))
        if tstart is None:
            print(f"start {n + 1}: {why}")
            ok = False
            continue
        print(f"t_start{n + 1}_us = {tstart * 1e6:.4f}")
        worst = max(worst, tstart)
    if not ok:
        sys.exit(1)
    print(f"t_start_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main()
