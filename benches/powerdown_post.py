"""Post-processing of the power-down bench: reads what benches/powerdown.sp wrote in the run folder.

powerdown_osc.txt: osc and en; powerdown_ramps.txt: va, vb and vth; powerdown_sr.txt: s
and r; powerdown_set.txt: ten1 (wake 1), tpulse (how long each phase is forced from en's
rise) and the expected period (from the deck's unit RC).

Checks, each an "error: ..." line and exit 1 when it fails:
  en       rises (wake 1), falls, rises again (wake 2), and nothing else
  phases   wake 1 was forced set (s), wake 2 cleared (r): the first bank to rise through
           VDD/4 after en's rise must be A at wake 1 and B at wake 2 (printed as
           wake1_first, wake2_first: 1 for A, 0 for B). Both comparators' outputs are
           high while en is low and as they come up, so the other one (r at wake 1, s at
           wake 2) must fall (its release, wake<n>_release_us from en's rise) at least
           20 ns before the forcing window ends, or the bench set nothing
  settled  the settled period is the mean of the last two whole periods of wake 1
           before the fall, which must agree within 0.1 %, each split in two halves
           within 5 % of half of it (no false swap)
  wake     t_wake<n>_us: from en's rise to the end of the first period within 2 % of
           the settled one; t_wake_us the worse of the two; both must be found
  fall     en falls while bank A ramps: the ramp's voltage at the fall (fall_ramp_v,
           fall_ramp_frac as a share of vth) must lie inside the ramp, between 10 % and
           90 % of vth; osc must fall within one settled period of en's fall and show no
           rising edge until wake 2 (osc_stop_ns: osc's fall after en's)
  wake 2   the periods after wake 2 are checked like wake 1's (no false swap in the last
           whole one), so the fall left no state that the wake could not leave
"""
import os
import sys

SETTLE_TOL = 0.001     # the two reference periods agree within 0.1 %
HALF_TOL = 0.05        # each half within 5 % of T/2 (review R10)
WAKE_TOL = 0.02        # the wake row: first period within 2 % of the settled one
RAMP_LO, RAMP_HI = 0.10, 0.90   # the fall must find the ramp inside 10 % to 90 % of vth
RELEASE_MARGIN = 20e-9  # the forcing acts at least this long after the comparator's release


# The deck's columns are read and refused as in the start-up bench's post script (beside
# this one: python3 puts this script's folder first on sys.path).
from startup_post import PostError, read_columns


def crossings(t, v, level, rising, after=0.0, before=float("inf")):
    out = []
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        if t[i - 1] >= before:
            break
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1]))
    return out


def value_at(t, v, when):
    for i in range(1, len(t)):
        if t[i] >= when:
            a = (when - t[i - 1]) / (t[i] - t[i - 1]) if t[i] > t[i - 1] else 1.0
            return v[i - 1] + a * (v[i] - v[i - 1])
    raise PostError(f"no sample at {when * 1e6:.3f} us")


def max_between(t, v, t0, t1):
    vals = [x for (tt, x) in zip(t, v) if t0 <= tt <= t1]
    if not vals:
        raise PostError(f"no sample between {t0 * 1e6:.3f} and {t1 * 1e6:.3f} us")
    return max(vals)


def release(t, v, level, t0):
    """When a comparator output lets go after en's rise: t0 if it is already low there,
    else its first fall through level after t0; None if it never falls."""
    if value_at(t, v, t0) < level:
        return t0
    falls = crossings(t, v, level, False, t0)
    return falls[0] if falls else None


def first_bank(t, va, vb, level, after):
    ca = crossings(t, va, level, True, after)
    cb = crossings(t, vb, level, True, after)
    if not ca and not cb:
        raise PostError("neither ramp rises through VDD/4 after en's rise")
    ta = ca[0] if ca else float("inf")
    tb = cb[0] if cb else float("inf")
    return (1, ta) if ta < tb else (0, tb)


def halves_ok(rise, fall, k, settled, what):
    """Period k (rise[k] to rise[k+1]): one falling edge inside, both halves near T/2."""
    r0, r1 = rise[k], rise[k + 1]
    inside = [f for f in fall if r0 < f < r1]
    if len(inside) != 1:
        raise PostError(f"{what}: {len(inside)} falling edges of osc in the period from "
                        f"{r0 * 1e6:.3f} us (a false swap)")
    for name, half in (("high", inside[0] - r0), ("low", r1 - inside[0])):
        dev = half / (settled / 2) - 1
        if abs(dev) > HALF_TOL:
            raise PostError(f"{what}: osc {name} for {half * 1e6:.4f} us in the period from "
                            f"{r0 * 1e6:.3f} us, {100 * dev:+.2f} % from T/2 (a false swap)")


def wake_time(rise, t_en, settled, until):
    """End of the first period after t_en within 2 % of the settled one, before until."""
    rs = [r for r in rise if t_en < r < until]
    for a, b in zip(rs, rs[1:]):
        if abs((b - a) / settled - 1) <= WAKE_TOL:
            return b
    return None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise PostError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(folder, "powerdown_set.txt")
    if not os.path.isfile(path):
        raise PostError("the deck wrote no powerdown_set.txt")
    with open(path) as f:
        words = f.read().split()
    if len(words) != 3:
        raise PostError("powerdown_set.txt does not hold ten1, tpulse and the expected period")
    ten1, tpulse, test = (float(w) for w in words)
    t, osc, _, en = read_columns(os.path.join(folder, "powerdown_osc.txt"), 4)
    tr, va, _, vb, _, vth = read_columns(os.path.join(folder, "powerdown_ramps.txt"), 6)
    ts, s, _, r = read_columns(os.path.join(folder, "powerdown_sr.txt"), 4)
    half = vdd / 2
    ok = True

    # en: rise, fall, rise
    en_r = crossings(t, en, half, True)
    en_f = crossings(t, en, half, False)
    if len(en_r) != 2 or len(en_f) != 1 or not en_r[0] < en_f[0] < en_r[1]:
        raise PostError(f"en rose {len(en_r)} times and fell {len(en_f)} times, "
                        "not rise, fall, rise")
    t_w1, t_fall, t_w2 = en_r[0], en_f[0], en_r[1]
    print(f"en_rise1_us = {t_w1 * 1e6:.4f}")
    print(f"en_fall_us = {t_fall * 1e6:.4f}")
    print(f"en_rise2_us = {t_w2 * 1e6:.4f}")

    # phases
    firsts = []
    for n, (t_en, other, oname, want) in enumerate(((t_w1, r, "r", 1), (t_w2, s, "s", 0)), 1):
        rel = release(ts, other, half, t_en)
        if rel is None:
            raise PostError(f"wake {n}: {oname} never falls after en's rise")
        print(f"wake{n}_release_us = {(rel - t_en) * 1e6:.4f}")
        if rel > t_en + tpulse - RELEASE_MARGIN:
            print(f"error: wake {n}: the comparator released {oname} {(rel - t_en) * 1e6:.3f} us "
                  f"after en's rise, after the forcing window ({tpulse * 1e6:.3f} us): the "
                  "phase was not set")
            ok = False
        elif max_between(ts, other, rel + RELEASE_MARGIN, t_en + tpulse) > half:
            hi = max_between(ts, other, rel + RELEASE_MARGIN, t_en + tpulse)
            print(f"error: wake {n}: {oname} rose again to {hi:.3f} V inside the forcing window")
            ok = False
        bank, when = first_bank(tr, va, vb, vdd / 4, t_en)
        firsts.append(bank)
        print(f"wake{n}_first = {bank}")
        print(f"wake {n}: bank {'A' if bank else 'B'} is the first to rise through VDD/4 after "
              f"en's rise, at {when * 1e6:.3f} us (forced: bank {'A' if want else 'B'})")
        if bank != want:
            print(f"error: wake {n} began with bank {'A' if bank else 'B'}, against the phase forced")
            ok = False

    rise = crossings(t, osc, half, True)
    fall = crossings(t, osc, half, False)

    # the settled period: the last two whole periods before en's fall
    before = [x for x in rise if x < t_fall]
    if len(before) < 3:
        raise PostError(f"{len(before)} rising edges of osc before en's fall, fewer than three")
    p1, p2 = before[-2] - before[-3], before[-1] - before[-2]
    if abs(p2 / p1 - 1) > SETTLE_TOL:
        print(f"error: the two periods before the fall differ by {100 * abs(p2 / p1 - 1):.3f} %, "
              "more than 0.1 % (not settled)")
        ok = False
    settled = (p1 + p2) / 2
    for k in (len(before) - 3, len(before) - 2):
        halves_ok(rise, fall, k, settled, "wake 1")
    print(f"t_settled_us = {settled * 1e6:.5f}")
    print(f"settled_over_expected = {settled / test:.4f}")

    # the wakes
    waits = []
    for n, (t_en, until) in enumerate(((t_w1, t_fall), (t_w2, float("inf"))), 1):
        tw = wake_time(rise, t_en, settled, until)
        if tw is None:
            print(f"error: wake {n}: no period within 2 % of the settled one "
                  f"({'before the fall' if n == 1 else 'by the end of the run'})")
            ok = False
            continue
        waits.append(tw - t_en)
        print(f"t_wake{n}_us = {(tw - t_en) * 1e6:.4f}")

    # the fall: inside A's ramp, osc stopped within a period, no edge until wake 2
    vfa = value_at(tr, va, t_fall)
    vfb = value_at(tr, vb, t_fall)
    vthf = value_at(tr, vth, t_fall)
    frac = vfa / vthf
    print(f"fall_ramp_v = {vfa:.4f}")
    print(f"fall_ramp_frac = {frac:.4f}")
    print(f"fall: va {vfa:.4f} V, vb {vfb:.4f} V, vth {vthf:.4f} V at en's fall")
    if not RAMP_LO <= frac <= RAMP_HI:
        print(f"error: at en's fall va is {100 * frac:.1f} % of vth, not inside the ramp "
              f"({100 * RAMP_LO:.0f} to {100 * RAMP_HI:.0f} %)")
        ok = False
    if vfb > 0.05:
        print(f"error: at en's fall vb is {vfb:.3f} V: bank B was not in reset, A was not ramping")
        ok = False
    stop = [x for x in fall if x > t_fall]
    if not stop or stop[0] > t_fall + settled:
        print("error: osc did not fall within one period of en's fall")
        ok = False
    else:
        print(f"osc_stop_ns = {(stop[0] - t_fall) * 1e9:.2f}")
    late = [x for x in rise if t_fall < x < t_w2]
    if late:
        print(f"error: osc rose at {late[0] * 1e6:.3f} us, while en was low")
        ok = False
    if value_at(t, osc, t_fall + settled) > half:
        print("error: osc is high one period after en's fall")
        ok = False
    # wake 2: its last whole period is split evenly (no false swap)
    after = [x for x in rise if x > t_w2]
    if len(after) >= 2:
        halves_ok(rise, fall, len(rise) - 2, settled, "wake 2")
    else:
        print("error: wake 2: fewer than two rising edges of osc")
        ok = False

    if not ok or len(waits) != 2:
        sys.exit(1)
    print(f"t_wake_us = {max(waits) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except PostError as e:
        print(f"error: {e}")
        sys.exit(1)
