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

Units: SI throughout (s, F, V, A, Ω); each function's name ends in its unit.
"""
import math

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
    "c_p_a_f": "whole-circuit run, ramp A (charge over swing, less C(code))",
    "c_p_b_f": "whole-circuit run, ramp B (charge over swing, less C(code))",
    "v0_a_v": "whole-circuit run, ramp A's start voltage",
    "v0_b_v": "whole-circuit run, ramp B's start voltage",
    "ichg_a_a": "whole-circuit run, ramp A's cascode current",
    "ichg_b_a": "whole-circuit run, ramp B's cascode current",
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
