"""appraise-rc: the tester's trim procedure (architecture, section 1 and section 5).

    count     = 4·T(code 4)·f_ref,  f_ref = 32 MHz   (the counter's four periods)
    accept    440 ≤ count ≤ 900                     (a dead part reads the watchdog's 4095)
    k_count   = count/COUNT_TYPICAL                 (R·C relative to typical, as the count says)
    code      the one of 0..7 whose k_count·(13 + code)/17 lies nearest 1
    residual  k·(13 + code)/17 − 1                  (the filter's R·C after trim, k its true
                                                     R_u·C_u relative to tt)

The filter's bank is C(code) = (13 + code)·C_u, typical at code 4: the trim multiplies the
filter's R·C by (13 + code)/17. COUNT_TYPICAL is the procedure's constant, the count of the
architecture's typical period, T(code 4, tt) = 5.00 us: 640.
"""
import math

import numpy as np

from appraise_model import B_BASE, CODES, CODE_TYPICAL, ModelError

F_REF_HZ = 32e6
PERIODS = 4
COUNT_MIN = 440
COUNT_MAX = 900
WATCHDOG = 4095
T_TYPICAL_S = 5.00e-6
COUNT_TYPICAL = PERIODS * T_TYPICAL_S * F_REF_HZ     # 640


class Rejected(Exception):
    """A part that the procedure rejects, with the reason."""


def count_from_period(period_s):
    """The counter's reading: clk_ref edges over four periods, 4·T·32 MHz, to the nearest count."""
    t = float(period_s)
    if not math.isfinite(t) or t <= 0:
        raise ModelError(f"period {period_s!r} s must be a finite number above zero")
    return min(int(round(PERIODS * t * F_REF_HZ)), WATCHDOG)


def check_count(count):
    """Accept a code-4 count of 440 to 900; else raise Rejected with the reason."""
    if isinstance(count, bool) or not float(count).is_integer():
        raise ModelError(f"count {count!r} is not a whole number")
    n = int(count)
    if n == WATCHDOG:
        raise Rejected(f"count {n}: the watchdog's value, the oscillator gave no edges (dead part)")
    if n < COUNT_MIN:
        raise Rejected(f"count {n} lies below {COUNT_MIN}: R·C or the oscillator is out of range")
    if n > COUNT_MAX:
        raise Rejected(f"count {n} lies above {COUNT_MAX}: R·C or the oscillator is out of range")
    return n


def rc_factor(code):
    """The filter's R·C at this code over its R·C at code 4: (13 + code)/17."""
    if code not in CODES:
        raise ModelError(f"code = {code!r} lies outside the 3-bit trim: give 0 to 7")
    return (B_BASE + code) / (B_BASE + CODE_TYPICAL)


def ideal_code(k):
    """The fractional code that would centre R·C exactly: 17/k − 13 (may lie outside 0..7)."""
    if not k > 0:
        raise ModelError(f"R·C factor {k!r} must be above zero")
    return (B_BASE + CODE_TYPICAL) / k - B_BASE


def choose_code(k):
    """The code of 0..7 whose R·C, k·(13 + code)/17, lies nearest the typical value."""
    if not k > 0:
        raise ModelError(f"R·C factor {k!r} must be above zero")
    codes = np.arange(len(CODES))
    return int(codes[np.argmin(np.abs(k * (B_BASE + codes) / (B_BASE + CODE_TYPICAL) - 1.0))])


def residual_pct(k, code):
    """The filter's R·C error after trim: 100·(k·(13 + code)/17 − 1), in %."""
    return 100.0 * (k * rc_factor(code) - 1.0)


def procedure(count, k_true=None):
    """The tester's procedure on one part's code-4 count.

    Returns a dict: count, k_count, code, ideal_code, residual_pct (against k_true when it
    is given, the part's own R·C, else against k_count), centred (False where the 3-bit
    range cannot bring R·C within half a step). Raises Rejected for a count out of range.
    """
    n = check_count(count)
    k_count = n / COUNT_TYPICAL
    code = choose_code(k_count)
    k = k_count if k_true is None else float(k_true)
    c_star = ideal_code(k_count)
    return {
        "count": n,
        "k_count": k_count,
        "code": code,
        "ideal_code": c_star,
        "residual_pct": residual_pct(k, code),
        "residual_count_pct": residual_pct(k_count, code),
        "centred": -0.5 <= c_star <= max(CODES) + 0.5,
    }
