"""Post-processing of the start-up bench: reads what benches/startup.sp wrote in the run folder.

startup_osc.txt: the three osc waveforms; startup_ramps.txt: va and vb of each copy;
startup_sr.txt: s and r of each copy; startup_set.txt: tset and tpulse, the window in
which the bench forced each start state.

The forcing can act only once the comparators release s and r (before, both follow the
supply and the dominant reset holds q low): start 1 needs r low and start 2 needs s low
before the window ends (20 ns of margin), or the bench set nothing; each release time
(the first fall of r, or s, through VDD/2 once the supply is up) is printed as
start1_r_release_us and start2_s_release_us, and checked.

For each of the three starts:
  start<n>_first  1 when bank A ramps first after the start state was set, 0 when B:
                  the first rising crossing of VDD/4 by va or vb after the phase was
                  set (start 1: r's release; start 2: s's release; start 3: the end
                  of the window that held both banks high)
  the periods     between rising edges of osc at VDD/2; the settled period is the mean of
                  the last five, which must agree within 0.1 % (review L5), and each of
                  those five must be split in two halves (osc high, osc low) each within
                  5 % of half the settled period (review R10: no false swap)
  t_start<n>_us   the end of the first period within 2 % of the settled one (the startup
                  row's criterion)
  t_good<n>_us    the end of the first good period (architecture, section 3): the first
                  period that begins five in a row agreeing within 0.1 % of each other,
                  each also within 0.1 % of the settled period
t_start_us and t_good_us are the worst of the three. Checks: start 1 begins with bank A
and start 2 with bank B (the bench forced them so; review R9), every start settles and
passes the half-period check. A failed check prints an "error: ..." line, no t_start or
t_good figure, and exits non-zero; so does a missing file, column or edge.
"""
import os
import sys

SETTLE_TOL = 0.001     # last five periods agree within 0.1 % (review L5)
HALF_TOL = 0.05        # each half within 5 % of T/2 (review R10)
START_TOL = 0.02       # the startup row: first period within 2 % of the settled one
GOOD_TOL = 0.001       # architecture, section 3: five in a row within 0.1 %
RELEASE_MARGIN = 20e-9  # the forcing acts at least this long after the comparator's release


class PostError(Exception):
    pass


def read_columns(path, ncols):
    if not os.path.isfile(path):
        raise PostError(f"the deck wrote no {os.path.basename(path)}")
    cols = [[] for _ in range(ncols)]
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != ncols:
                raise PostError(f"{os.path.basename(path)} line {n}: {len(parts)} columns, not {ncols}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise PostError(f"{os.path.basename(path)} line {n}: not numbers") from None
            for c, v in zip(cols, vals):
                c.append(v)
    if len(cols[0]) < 100:
        raise PostError(f"{os.path.basename(path)} holds {len(cols[0])} points")
    return cols


def crossings(t, v, level, rising, after=0.0):
    out = []
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1]))
    return out


def release(t, v, level, tset):
    """When a comparator output lets go once the supply is up: tset if it is already low
    there, else its first fall through level after tset; None if it never falls."""
    for i in range(len(t)):
        if t[i] >= tset:
            if v[i] < level:
                return tset
            break
    falls = crossings(t, v, level, False, tset)
    return falls[0] if falls else None


def first_bank(t, va, vb, level, after):
    ca = crossings(t, va, level, True, after)
    cb = crossings(t, vb, level, True, after)
    if not ca and not cb:
        raise PostError("neither ramp rises through VDD/4 after the start state was set")
    ta = ca[0] if ca else float("inf")
    tb = cb[0] if cb else float("inf")
    return (1, ta) if ta < tb else (0, tb)


def analyse(t, v, vdd):
    """(t_start, t_good, settled period) of one start; PostError if it does not settle."""
    rise = crossings(t, v, vdd / 2, True)
    fall = crossings(t, v, vdd / 2, False)
    periods = [b - a for a, b in zip(rise, rise[1:])]
    if len(periods) < 6:
        raise PostError(f"{len(periods)} periods, fewer than six")
    last = periods[-5:]
    spread = max(last) / min(last) - 1
    if spread > SETTLE_TOL:
        raise PostError(f"the last five periods differ by {100 * spread:.3f} %, more than 0.1 %")
    settled = sum(last) / 5
    # each of the last five periods: one falling edge inside, both halves near T/2
    for k in range(len(periods) - 5, len(periods)):
        r0, r1 = rise[k], rise[k + 1]
        inside = [f for f in fall if r0 < f < r1]
        if len(inside) != 1:
            raise PostError(f"{len(inside)} falling edges of osc in the period from "
                            f"{r0 * 1e6:.3f} us (a false swap)")
        for name, half in (("high", inside[0] - r0), ("low", r1 - inside[0])):
            dev = half / (settled / 2) - 1
            if abs(dev) > HALF_TOL:
                raise PostError(f"osc {name} for {half * 1e6:.4f} us in the period from "
                                f"{r0 * 1e6:.3f} us, {100 * dev:+.2f} % from T/2 (a false swap)")
    t_start = None
    for k, p in enumerate(periods):
        if abs(p / settled - 1) <= START_TOL:
            t_start = rise[k + 1]
            break
    t_good = None
    for k in range(len(periods) - 4):
        run = periods[k:k + 5]
        if max(run) / min(run) - 1 <= GOOD_TOL and all(abs(p / settled - 1) <= GOOD_TOL for p in run):
            t_good = rise[k + 1]
            break
    if t_start is None or t_good is None:
        raise PostError("no period meets the start criteria")
    return t_start, t_good, settled


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise PostError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, "startup_set.txt")
    if not os.path.isfile(path):
        raise PostError("the deck wrote no startup_set.txt")
    with open(path) as f:
        words = f.read().split()
    if len(words) != 2:
        raise PostError("startup_set.txt does not hold tset and tpulse")
    tset, tpulse = float(words[0]), float(words[1])
    osc = read_columns(os.path.join(folder, "startup_osc.txt"), 6)
    ramps = read_columns(os.path.join(folder, "startup_ramps.txt"), 12)
    sr = read_columns(os.path.join(folder, "startup_sr.txt"), 12)
    ok = True
    # the comparators' release: r of copy 1 (columns 2, 3), s of copy 2 (columns 4, 5);
    # each start's phase is set from then on (start 3's at the window's end)
    since = [None, None, tset + tpulse]
    for n, col, name in ((1, 3, "r"), (2, 5, "s")):
        rel = release(sr[col - 1], sr[col], vdd / 2, tset)
        if rel is None:
            raise PostError(f"start {n}: {name} never falls after the supply is up")
        print(f"start{n}_{name}_release_us = {rel * 1e6:.4f}")
        if rel > tset + tpulse - RELEASE_MARGIN:
            print(f"error: start {n}: the comparator released {name} at {rel * 1e6:.3f} us, after "
                  f"the forcing window ({(tset + tpulse) * 1e6:.3f} us): the phase was not set")
            ok = False
        since[n - 1] = rel
    firsts = []
    for n in range(3):
        tr = ramps[4 * n]
        va, vb = ramps[4 * n + 1], ramps[4 * n + 3]
        if ramps[4 * n + 2] != tr:
            raise PostError("the ramp file's time columns differ")
        bank, when = first_bank(tr, va, vb, vdd / 4, since[n])
        firsts.append(bank)
        print(f"start{n + 1}_first = {bank}")
        print(f"start {n + 1}: from {since[n] * 1e6:.3f} us bank {'A' if bank else 'B'} is the "
              f"first to rise through VDD/4, at {when * 1e6:.3f} us")
    if firsts[0] == firsts[1]:
        print(f"error: starts 1 and 2 both begin with bank {'A' if firsts[0] else 'B'}: "
              "the latch's phase was not set")
        ok = False
    elif firsts[0] != 1 or firsts[1] != 0:
        print("error: start 1 begins with bank B and start 2 with bank A, against the states forced")
        ok = False
    results = []
    for n in range(3):
        try:
            results.append(analyse(osc[2 * n], osc[2 * n + 1], vdd))
        except PostError as e:
            print(f"error: start {n + 1}: {e}")
            ok = False
    if not ok:
        sys.exit(1)
    for n, (ts, tg, tp) in enumerate(results):
        print(f"t_settled{n + 1}_us = {tp * 1e6:.5f}")
        print(f"t_start{n + 1}_us = {ts * 1e6:.4f}")
        print(f"t_good{n + 1}_us = {tg * 1e6:.4f}")
    print(f"t_good_us = {max(r[1] for r in results) * 1e6:.4f}")
    print(f"t_start_us = {max(r[0] for r in results) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except PostError as e:
        print(f"error: {e}")
        sys.exit(1)
