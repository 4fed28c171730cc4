"""appraise-rc: the period model (architecture, section 1 and section 5).

    T        = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d]
    C(code)  = (B + code)·C_u,                B = 13, code = 0..7
    vth      = VDD·16/32                      (ladder tap 16 units up of 32)
    vq       = VDD·8/32                       (ladder tap 8 units up of 32)
    ichg     = v_s/(N_s·R_u),                 N_s = 8, v_s = vq·A/(1 + A) + V_ota
               (the OTA of gain A and offset V_ota forces vq across the string)
    T_ideal  = 4·N_s·(B + code)·R_u·C_u       (544·R_u·C_u at code 4: VDD cancels)

The two halves of a period are two ramps, A and B, each with its own C_p, V_0, ichg
(the mirror's two devices swap with phi) and t_d; `period_s` adds the two halves, and
with equal halves that is the 2·[...] above.

Mismatch (σ(T)/T at code 4): each term through the equation above, half by half: the two
comparators' V_os, the ladder's and string's R_u (vth, vq and the string), the banks' C_u,
the OTA's offset through ichg (chopped with phi), and the unit-RC replica's own R_u and C_u
for σ of T/(R_u·C_u); the terms independent, combined as a root sum of squares.
Jitter (cycle-to-cycle): σ_J = 2·sqrt(v_taps² + v_cmp²)/slope, four crossings of rms noise
v in V at the comparator's input, slope = ichg/(C(code) + C_p).

The inputs, each from a block run at the corner (model/bench.py):

    ichg     = (vth + V_os − V_0)/∫ dv/I(v)   over V_0 … vth + V_os: the mean current that
               charges a constant C over the ramp's range in the same time, from the vtoi
               block's DC sweep I(v) of the held ramp pin (each phase its own)
    C_p      = [C_bank(code) − C(code)] + Q_cmp/(vth − V_0) + Q_jct/Δv + C_route
               (the extracted bank's own parasitic, the comparator's input charge, the
               steering cascode's drain, the top netlist's route figure)
    V_0      = v(t_1) − (v(t_2) − v(t_1))·(t_1 − t_0)/(t_2 − t_1): the ramp's straight line
               taken back to the reset's release t_0 (capbank block with the latch)
    C_bank   = I·(t_x − t_0)/(vth − V_0): a constant current from the release to vth

Units: SI throughout (s, F, V, A, Ω); each function's name ends in its unit.
"""
import math

import numpy as np
from scipy.optimize import brentq

B_BASE = 13            # fixed units of each bank (architecture, section 1)
N_STRING = 8           # R_u in the V-to-I string
LADDER_UNITS = 32      # R_u in the ladder, VDD to VSS
VQ_UNITS = 8           # vq's tap, units above VSS
VTH_UNITS = 16         # vth's tap, units above VSS
CODES = range(8)       # the 3-bit trim
CODE_TYPICAL = 4


class ModelError(ValueError):
    """Input that the model refuses: said plainly, nothing is computed."""


def _positive(name, value):
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(v) or v <= 0:
        raise ModelError(f"{name} = {value!r} must be a finite number above zero")
    return v


def _finite(name, value):
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(v):
        raise ModelError(f"{name} = {value!r} is not finite")
    return v


def check_code(code):
    """A trim code: a whole number 0 to 7."""
    if isinstance(code, bool) or not isinstance(code, (int,)) and not (
            isinstance(code, float) and code.is_integer()):
        raise ModelError(f"code = {code!r} is not a whole number: give 0 to 7")
    c = int(code)
    if c not in CODES:
        raise ModelError(f"code = {c} lies outside the 3-bit trim: give 0 to 7")
    return c


# --- the bank ------------------------------------------------------------------------
def c_code_f(code, c_u_f):
    """C(code) = (13 + code)·C_u, in F."""
    return (B_BASE + check_code(code)) * _positive("C_u", c_u_f)


# --- the ladder ----------------------------------------------------------------------
def vth_v(vdd_v):
    """The comparators' threshold, the ladder's tap 16 of 32 units: VDD/2, in V."""
    return _positive("VDD", vdd_v) * VTH_UNITS / LADDER_UNITS


def vq_v(vdd_v):
    """The V-to-I converter's input, the ladder's tap 8 of 32 units: VDD/4, in V."""
    return _positive("VDD", vdd_v) * VQ_UNITS / LADDER_UNITS


# --- the V-to-I converter --------------------------------------------------------------
def string_r_ohm(r_u_ohm):
    """The string across which vq is forced: N_s·R_u = 8·R_u, in Ω."""
    return N_STRING * _positive("R_u", r_u_ohm)


def ichg_a(vdd_v, r_u_ohm, ota_gain=math.inf, ota_offset_v=0.0):
    """ichg = (vq·A/(1 + A) + V_ota)/(8·R_u), in A; with A → ∞, V_ota = 0: VDD/(32·R_u)."""
    if ota_gain == math.inf:
        follow = 1.0
    else:
        a = _positive("OTA gain", ota_gain)
        follow = a / (1.0 + a)
    v_string = vq_v(vdd_v) * follow + _finite("OTA offset", ota_offset_v)
    if v_string <= 0:
        raise ModelError(f"the string's voltage {v_string:g} V is not above zero")
    return v_string / string_r_ohm(r_u_ohm)


# --- one half period -----------------------------------------------------------------
def ramp_time_s(c_code_f_, c_p_f, vth_v_, v_os_v, v0_v, ichg_a_):
    """(C(code) + C_p)·(vth + V_os − V_0)/ichg: the ramp from its start to the trip, in s."""
    c = _positive("C(code)", c_code_f_)
    cp = _finite("C_p", c_p_f)
    if c + cp <= 0:
        raise ModelError(f"C(code) + C_p = {c + cp:g} F is not above zero")
    swing = _positive("vth", vth_v_) + _finite("V_os", v_os_v) - _finite("V_0", v0_v)
    if swing <= 0:
        raise ModelError(f"the ramp's swing vth + V_os − V_0 = {swing:g} V is not above zero")
    return (c + cp) * swing / _positive("ichg", ichg_a_)


def half_period_s(c_code_f_, c_p_f, vth_v_, v_os_v, v0_v, ichg_a_, t_d_s):
    """One ramp plus the delay t_d of comparator and latch to the other ramp's start, in s."""
    return ramp_time_s(c_code_f_, c_p_f, vth_v_, v_os_v, v0_v, ichg_a_) + _positive("t_d", t_d_s)


def period_s(code, c_u_f, vdd_v, halves):
    """T: the sum of the two halves A and B.

    halves: two dicts with c_p_f, v_os_v, v0_v, ichg_a, t_d_s (ramp A and ramp B). With
    equal halves this is T = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d].
    """
    if len(halves) != 2:
        raise ModelError(f"a period has two halves, not {len(halves)}")
    c = c_code_f(code, c_u_f)
    vth = vth_v(vdd_v)
    return sum(half_period_s(c, h["c_p_f"], vth, h["v_os_v"], h["v0_v"], h["ichg_a"], h["t_d_s"])
               for h in halves)


def period_ideal_s(code, r_u_ohm, c_u_f):
    """T_ideal = 4·N_s·(13 + code)·R_u·C_u: no delay, no C_p, ideal ichg and comparator, in s."""
    return 4 * N_STRING * c_code_f(code, c_u_f) * _positive("R_u", r_u_ohm)


# --- the inputs from the block runs ------------------------------------------------------------
def inverse_current_integral_v_a(v_v, i_a, v0_v, v1_v):
    """∫ dv/I(v) from v0 to v1, in V/A (= s per F of a constant C), I(v) sampled at v_v.

    The sweep must span v0 … v1; I is taken linear between the samples and 1/I integrated
    by the trapezoidal rule on the samples and the two ends. A constant I gives
    (v1 − v0)/I exactly.
    """
    v = np.asarray(v_v, dtype=float)
    i = np.asarray(i_a, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 2:
        raise ModelError("I(v): give two sweeps of one length, at least two points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ModelError("I(v) holds a value that is not finite")
    if np.any(np.diff(v) <= 0):
        raise ModelError("I(v): the voltages must rise")
    if np.any(i <= 0):
        raise ModelError("I(v): the current must stay above zero over the sweep")
    a, b = _finite("V_0", v0_v), _finite("the ramp's end", v1_v)
    if b <= a:
        raise ModelError(f"the ramp's end {b:g} V is not above its start {a:g} V")
    if a < v[0] - 1e-12 or b > v[-1] + 1e-12:
        raise ModelError(f"the sweep {v[0]:g} … {v[-1]:g} V does not span the ramp {a:g} … {b:g} V")
    inner = (v > a) & (v < b)
    vv = np.concatenate(([a], v[inner], [b]))
    ii = np.interp(vv, v, i)
    inv = 1.0 / ii
    return float(np.sum((inv[1:] + inv[:-1]) * np.diff(vv)) / 2.0)


def ichg_mean_a(v_v, i_a, v0_v, v1_v):
    """The ramp's ichg: (v1 − v0)/∫ dv/I(v), the constant current that charges a constant C
    from v0 to v1 in the same time as I(v) does, in A."""
    return (_finite("the ramp's end", v1_v) - _finite("V_0", v0_v)) / inverse_current_integral_v_a(
        v_v, i_a, v0_v, v1_v)


def intercept_v(t0_s, t1_s, v1_v, t2_s, v2_v):
    """The straight line through (t1, v1) and (t2, v2), taken back to t0: the ramp's V_0, in V."""
    t0, t1, t2 = _finite("t0", t0_s), _finite("t1", t1_s), _finite("t2", t2_s)
    if not t0 <= t1 < t2:
        raise ModelError(f"the times must run t0 ≤ t1 < t2, not {t0:g}, {t1:g}, {t2:g}")
    a, b = _finite("v1", v1_v), _finite("v2", v2_v)
    return a - (b - a) * (t1 - t0) / (t2 - t1)


def c_from_ramp_f(i_a, dt_s, dv_v):
    """C = I·Δt/ΔV: a constant current's ramp, in F."""
    return _positive("I", i_a) * _positive("Δt", dt_s) / _positive("ΔV", dv_v)


def charge_up_down_c(q_up_c, q_down_c):
    """The charge a node draws over a swing, from the current into it on a ramp up and on
    the same ramp down (the DC part alike in both, the charging part of opposite sign):
    (q_down − q_up)/2, where q is the charge the ramp's source takes in; in C."""
    q = (_finite("q_down", q_down_c) - _finite("q_up", q_up_c)) / 2.0
    if q <= 0:
        raise ModelError(f"the node's charge {q:g} C from the up and down ramps is not above zero")
    return q


def c_p_f(c_bank_f, c_code_f_, c_cmp_f, c_jct_f, c_route_f):
    """C_p = [C_bank(code) − C(code)] + C_cmp + C_jct + C_route: all charge on the ramp node
    that is not C(code), as capacitances over the ramp's swing, in F."""
    return (_positive("C_bank", c_bank_f) - _positive("C(code)", c_code_f_)
            + _finite("C_cmp", c_cmp_f) + _finite("C_jct", c_jct_f) + _finite("C_route", c_route_f))


# --- the error budget by term ------------------------------------------------------------
TERMS = ("delay", "C_p", "offset", "V_0", "ichg")


def budget_pct(code, r_u_ohm, c_u_f, vdd_v, halves):
    """Each term's share of T against T_ideal, in % of T_ideal, one term at a time.

    delay: t_d of both halves; C_p: charge on the ramp node that is not C(code); offset:
    the comparator's V_os; V_0: the ramp's start voltage; ichg: ichg against VDD/(32·R_u)
    (the OTA's gain and offset, the mirror, compliance). 'others' is what the terms give
    together beyond their sum (second order). Returns {term: pct} with 'total'.
    """
    t0 = period_ideal_s(code, r_u_ohm, c_u_f)
    i0 = ichg_a(vdd_v, r_u_ohm)
    ideal = {"c_p_f": 0.0, "v_os_v": 0.0, "v0_v": 0.0, "ichg_a": i0, "t_d_s": 0.0}
    keys = {"delay": "t_d_s", "C_p": "c_p_f", "offset": "v_os_v", "V_0": "v0_v", "ichg": "ichg_a"}
    c = c_code_f(code, c_u_f)
    vth = vth_v(vdd_v)

    def t_of(hs):
        return sum(ramp_time_s(c, h["c_p_f"], vth, h["v_os_v"], h["v0_v"], h["ichg_a"]) + h["t_d_s"]
                   for h in hs)

    out = {}
    for term in TERMS:
        k = keys[term]
        hs = [dict(ideal, **{k: h[k]}) for h in halves]
        out[term] = 100.0 * (t_of(hs) / t0 - 1.0)
    total = 100.0 * (period_s(code, c_u_f, vdd_v, halves) / t0 - 1.0)
    out["others"] = total - sum(out[t] for t in TERMS)
    out["total"] = total
    return out


# --- the model's inputs, from the block runs' figures ---------------------------------------
# Every figure the model needs, with the run that gives it (model/bench.py prints them).
NEEDED = {
    "r_unit_ohm": "unit-RC replica run (units)",
    "c_unit_f": "unit-RC replica run (units)",
    "vdd_v": "the corner",
    "v_os_v": "comparator offset run (comparator with the bias cell)",
    "t_d_a_s": "comparator and latch delay run, ramp A (comparator, bias, latch)",
    "t_d_b_s": "comparator and latch delay run, ramp B (comparator, bias, latch)",
    "c_p_a_f": "bank A's parasitic (capbank run), the comparator's input charge (comparator "
               "run), the cascode's drain (device run) and the top's route figure",
    "c_p_b_f": "bank B's parasitic (capbank run), the comparator's input charge (comparator "
               "run), the cascode's drain (device run) and the top's route figure",
    "v0_a_v": "capbank run with the latch, ramp A's start",
    "v0_b_v": "capbank run with the latch, ramp B's start",
    "ichg_a_a": "vtoi run (with the bias cell), phi high: DC sweep of va",
    "ichg_b_a": "vtoi run (with the bias cell), phib high: DC sweep of vb",
}


def inputs(figures):
    """The model's inputs from a dict of block-run figures; a missing one is refused."""
    missing = [k for k in NEEDED if k not in figures or figures[k] is None]
    if missing:
        raise ModelError("missing block figure(s): " + ", ".join(
            f"{k} (from the {NEEDED[k]})" for k in missing))
    f = {k: float(figures[k]) for k in NEEDED}
    halves = []
    for side in ("a", "b"):
        halves.append({"c_p_f": f[f"c_p_{side}_f"], "v_os_v": f["v_os_v"], "v0_v": f[f"v0_{side}_v"],
                       "ichg_a": f[f"ichg_{side}_a"], "t_d_s": f[f"t_d_{side}_s"]})
    return f, halves


def evaluate(figures, code=CODE_TYPICAL):
    """The model at one corner: every term, T, T_ideal and the budget, from block figures."""
    f, halves = inputs(figures)
    code = check_code(code)
    r_u, c_u, vdd = f["r_unit_ohm"], f["c_unit_f"], f["vdd_v"]
    c = c_code_f(code, c_u)
    vth = vth_v(vdd)
    out = {
        "code": code,
        "r_u_ohm": r_u, "c_u_f": c_u, "vdd_v": vdd,
        "c_code_f": c, "vth_v": vth, "vq_v": vq_v(vdd),
        "ichg_ideal_a": ichg_a(vdd, r_u),
        "halves": [],
        "period_s": period_s(code, c_u, vdd, halves),
        "period_ideal_s": period_ideal_s(code, r_u, c_u),
        "budget_pct": budget_pct(code, r_u, c_u, vdd, halves),
    }
    for name, h in zip(("A", "B"), halves):
        ramp = ramp_time_s(c, h["c_p_f"], vth, h["v_os_v"], h["v0_v"], h["ichg_a"])
        out["halves"].append(dict(h, side=name, ramp_s=ramp, half_s=ramp + h["t_d_s"]))
    return out


def r_u_for_period_ohm(target_s, code, r_u_ohm, c_u_f, vdd_v, halves):
    """The R_u at which the model's T equals target_s, in Ω (the architecture's choice of
    R_u's length: T(code 4, tt) = 5.00 us with 2·t_d included).

    ichg scales as 1/R_u (each half keeps its ichg against VDD/(32·R_u)); C_p, V_os, V_0 and
    t_d stay as given. Solved with scipy's brentq between R_u/4 and 4·R_u.
    """
    r0 = _positive("R_u", r_u_ohm)
    target = _positive("target period", target_s)

    def t_of(r):
        hs = [dict(h, ichg_a=h["ichg_a"] * r0 / r) for h in halves]
        return period_s(code, c_u_f, vdd_v, hs) - target

    lo, hi = r0 / 4, r0 * 4
    if t_of(lo) * t_of(hi) > 0:
        raise ModelError(f"no R_u between {lo:g} and {hi:g} Ω gives T = {target:g} s")
    return brentq(t_of, lo, hi, xtol=1e-9 * r0, rtol=1e-12)


def period_err_pct(period_model_s, period_transistor_s):
    """100·|T_model/T_transistor − 1|, in %."""
    return 100.0 * abs(_positive("T_model", period_model_s)
                       / _positive("T_transistor", period_transistor_s) - 1.0)


# --- mismatch: σ(T)/T at code 4 from its terms (architecture, section 3) ---------------------
# Each device's σ has the kit's form A/sqrt(W·L·mult) (W, L in um). The terms enter T through
# the period's own equation, half by half: a comparator's V_os moves its ramp's end by
# V_os·(C + C_p)/ichg; the ladder's units move vth and vq, the string's ichg; the bank's C_u
# move C(code); the OTA's offset moves ichg, with the opposite sign in the other half (its
# chopper swaps with phi), so it cancels to first order but for the halves' difference.
def pelgrom_sigma(coef, w_um, l_um, mult=1.0):
    """One device's σ, coef/sqrt(W·L·mult): in V for a Vt (coef in V·um), else relative."""
    return _positive("Pelgrom coefficient", coef) / math.sqrt(
        _positive("W", w_um) * _positive("L", l_um) * _positive("mult", mult))


def pair_offset_sigma_v(a_vt_v_um, w_um, l_um, mult=1.0):
    """σ of a differential pair's offset: its two devices' Vt, sqrt(2)·A_vt/sqrt(W·L·mult), in V."""
    return math.sqrt(2.0) * pelgrom_sigma(a_vt_v_um, w_um, l_um, mult)


def r_unit_sigma_rel(body_pelgrom, w_um, l_um, r_end_ohm, end_mm, r_unit_ohm):
    """σ(R_u)/R_u: the body's Pelgrom term on its share of R_u, and the end's on its share."""
    r = _positive("R_u", r_unit_ohm)
    r_end = _positive("R_end", r_end_ohm)
    if r_end >= r:
        raise ModelError(f"R_end = {r_end:g} Ω is not below R_u = {r:g} Ω")
    body = pelgrom_sigma(body_pelgrom, w_um, l_um) * (r - r_end) / r
    end = _positive("end mismatch", end_mm) * r_end / r
    return math.hypot(body, end)


def c_unit_sigma_rel(coef, w_um, l_um, mult=1.0):
    """σ(C_u)/C_u = coef/sqrt(W·L·mult)."""
    return pelgrom_sigma(coef, w_um, l_um, mult)


def _half_terms(code, c_u_f, vdd_v, halves):
    """Per half: the ramp's time, its dT/dV_os = (C + C_p)/ichg, and its C and C_p; and T."""
    if len(halves) != 2:
        raise ModelError(f"a period has two halves, not {len(halves)}")
    c = c_code_f(code, c_u_f)
    vth = vth_v(vdd_v)
    out = []
    for h in halves:
        ramp = ramp_time_s(c, h["c_p_f"], vth, h["v_os_v"], h["v0_v"], h["ichg_a"])
        swing = vth + h["v_os_v"] - h["v0_v"]
        out.append({"ramp_s": ramp, "dt_dvos_s_v": (c + h["c_p_f"]) / h["ichg_a"],
                    "vth_share": vth / swing, "c_share": c / (c + h["c_p_f"])})
    return out, period_s(code, c_u_f, vdd_v, halves)


def sigma_comparators_rel(sigma_vos_v, code, c_u_f, vdd_v, halves):
    """σ(T)/T from the two comparators' offsets, independent: sqrt(Σ (σ_Vos·(C + C_p)/ichg)²)/T."""
    s = _positive("σ(V_os)", sigma_vos_v)
    hs, t = _half_terms(code, c_u_f, vdd_v, halves)
    return math.sqrt(sum((s * h["dt_dvos_s_v"]) ** 2 for h in hs)) / t


def sigma_ladder_string_rel(sigma_r_rel, code, c_u_f, vdd_v, halves):
    """σ(T)/T from the 32 ladder units and the 8 string units, each of σ(R_u)/R_u.

    δln T = a·δln vth − b·δln ichg, a = Σ ramp·vth/(vth + V_os − V_0)/T, b = Σ ramp/T;
    vth = VDD·S16/S32, vq = VDD·S8/S32, ichg = vq/S_string (S_k: the sum of the lowest k
    ladder units). A ladder unit's weight: (a − 3b)/32 in units 1 to 8, (a + b)/32 in 9 to
    16, (b − a)/32 in 17 to 32; a string unit's b/8. With a = b = 1: sqrt(1/16 + 1/8)·σ_R.
    """
    s = _positive("σ(R_u)/R_u", sigma_r_rel)
    hs, t = _half_terms(code, c_u_f, vdd_v, halves)
    a = sum(h["ramp_s"] * h["vth_share"] for h in hs) / t
    b = sum(h["ramp_s"] for h in hs) / t
    var = (8 * (a - 3 * b) ** 2 + 8 * (a + b) ** 2 + 16 * (b - a) ** 2) / 32 ** 2 + 8 * (b / 8) ** 2
    return s * math.sqrt(var)


def sigma_banks_rel(sigma_c_rel, code, c_u_f, vdd_v, halves):
    """σ(T)/T from the banks' C_u: each half's C(code) is 13 + code independent units,
    δln C = σ_C/sqrt(13 + code), weighted by ramp·C/(C + C_p)/T; the two banks independent."""
    s = _positive("σ(C_u)/C_u", sigma_c_rel)
    hs, t = _half_terms(code, c_u_f, vdd_v, halves)
    n = B_BASE + check_code(code)
    return math.sqrt(sum((h["ramp_s"] * h["c_share"] * s / math.sqrt(n)) ** 2 for h in hs)) / t


def sigma_ota_rel(sigma_vota_v, code, c_u_f, vdd_v, halves):
    """σ(T)/T from the OTA's offset V, chopped with phi: ichg·(1 + x) in half A, ichg·(1 − x)
    in half B, x = V/vq. T(x) = r_A/(1 + x) + r_B/(1 − x) + t_d: first order (r_B − r_A)·x,
    second order (r_A + r_B)·x² (of σ sqrt(2)·σ_x²); the two combined, over T."""
    sx = _positive("σ(V_ota)", sigma_vota_v) / vq_v(vdd_v)
    hs, t = _half_terms(code, c_u_f, vdd_v, halves)
    ra, rb = hs[0]["ramp_s"], hs[1]["ramp_s"]
    return math.hypot((rb - ra) * sx, (ra + rb) * math.sqrt(2.0) * sx ** 2) / t


def sigma_replica_rel(sigma_r_rel, sigma_c_rel):
    """σ of R_u·C_u as the unit-RC replica measures it (architecture, section 4): 16 R_u, four
    strings of four in parallel (σ_R/4), and one C_u (σ_C)."""
    return math.hypot(_positive("σ(R_u)/R_u", sigma_r_rel) / 4, _positive("σ(C_u)/C_u", sigma_c_rel))


def sigma_budget_pct(code, c_u_f, vdd_v, halves, sigma_vos_v, sigma_r_rel, sigma_c_rel, sigma_vota_v):
    """The mismatch budget in %: each term's σ(T)/T, their RSS ('period'), and with the
    unit-RC replica's own σ ('t_over_rc', the figure of the mismatch row)."""
    out = {
        "comparators": 100 * sigma_comparators_rel(sigma_vos_v, code, c_u_f, vdd_v, halves),
        "ladder_string": 100 * sigma_ladder_string_rel(sigma_r_rel, code, c_u_f, vdd_v, halves),
        "banks": 100 * sigma_banks_rel(sigma_c_rel, code, c_u_f, vdd_v, halves),
        "ota": 100 * sigma_ota_rel(sigma_vota_v, code, c_u_f, vdd_v, halves),
    }
    out["period"] = math.sqrt(sum(v ** 2 for v in out.values()))
    out["replica"] = 100 * sigma_replica_rel(sigma_r_rel, sigma_c_rel)
    out["t_over_rc"] = math.hypot(out["period"], out["replica"])
    return out


# --- jitter: cycle-to-cycle, from the per-crossing noise voltages (architecture, section 3) ----
def ramp_slope_v_s(code, c_u_f, halves):
    """The ramps' slope at the crossing, ichg/(C(code) + C_p), the mean of the two halves, in V/s."""
    c = c_code_f(code, c_u_f)
    if len(halves) != 2:
        raise ModelError(f"a period has two halves, not {len(halves)}")
    return sum(_positive("ichg", h["ichg_a"]) / _positive("C(code) + C_p", c + h["c_p_f"])
               for h in halves) / 2


def jitter_cc_s(v_taps_v, v_cmp_v, slope_v_s):
    """σ of J = T(n) − T(n−1): four crossings, each of rms noise sqrt(v_taps² + v_cmp²) in V at
    the comparator's input (v_taps: ichg and vth together, as the jitter bench runs them,
    so ichg's own figure is inside it), over the slope: σ_J = 2·sqrt(v_taps² + v_cmp²)/slope, in s."""
    v = math.hypot(_positive("v_taps", v_taps_v), _positive("v_cmp", v_cmp_v))
    return 2 * v / _positive("slope", slope_v_s)


def jitter_cc_pct(v_taps_v, v_cmp_v, slope_v_s, period_s_):
    """100·σ_J/T."""
    return 100 * jitter_cc_s(v_taps_v, v_cmp_v, slope_v_s) / _positive("T", period_s_)
