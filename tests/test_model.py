"""The period model (model/appraise_model.py): each equation against a value worked by hand,
VDD cancelling, the code steps, bad input refused, and the area's missing layout."""
import math
import subprocess
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import appraise_model as am  # noqa: E402
import area  # noqa: E402

R_U = 44.3e3      # Ω
C_U = 206e-15     # F


# --- each equation, worked by hand ---------------------------------------------------------
def test_c_code():
    # (13 + 4)·206 fF = 3502 fF; code 0: 13·206 = 2678 fF; code 7: 20·206 = 4120 fF
    assert am.c_code_f(4, C_U) == pytest.approx(3502e-15, rel=1e-12)
    assert am.c_code_f(0, C_U) == pytest.approx(2678e-15, rel=1e-12)
    assert am.c_code_f(7, C_U) == pytest.approx(4120e-15, rel=1e-12)


def test_ladder_taps():
    # 16 of 32 and 8 of 32 units of 1.8 V: 0.9 V and 0.45 V
    assert am.vth_v(1.8) == pytest.approx(0.9, rel=1e-12)
    assert am.vq_v(1.8) == pytest.approx(0.45, rel=1e-12)


def test_ichg_ideal():
    # 1.8 V/(32·44.3 kΩ) = 1.8/1 417 600 = 1.269752 uA
    assert am.ichg_a(1.8, R_U) == pytest.approx(1.269752e-6, rel=1e-6)


def test_ichg_ota_gain_and_offset():
    # A = 1000, V_ota = 0.5 mV: (0.45·1000/1001 + 0.0005) V/(8·44.3 kΩ)
    # = 0.450050449 V/354 400 Ω = 1.269894 uA
    assert am.ichg_a(1.8, R_U, ota_gain=1000, ota_offset_v=0.5e-3) == pytest.approx(1.269894e-6, rel=1e-6)


def test_ramp_time():
    # (3502 + 80) fF·(0.9 + 0.001 + 0.0003) V/1.27 uA = 3.582 pF·0.9013 V/1.27 uA
    # = 3.2284566 pC/1.27 uA = 2.5420918 us
    t = am.ramp_time_s(3502e-15, 80e-15, 0.9, 1e-3, -0.3e-3, 1.27e-6)
    assert t == pytest.approx(2.5420918e-6, rel=1e-7)


def test_period_two_halves():
    # each half 2.5420918 us + 55 ns = 2.5970918 us; T = 5.1941836 us
    h = {"c_p_f": 80e-15, "v_os_v": 1e-3, "v0_v": -0.3e-3, "ichg_a": 1.27e-6, "t_d_s": 55e-9}
    assert am.period_s(4, C_U, 1.8, [h, h]) == pytest.approx(5.1941836e-6, rel=1e-7)


def test_period_ideal():
    # 544·44.3 kΩ·206 fF = 544·9.1258 ns = 4.9644352 us
    assert am.period_ideal_s(4, R_U, C_U) == pytest.approx(4.9644352e-6, rel=1e-9)


def test_period_err():
    # |5.05/5.00 − 1| = 1 %
    assert am.period_err_pct(5.05e-6, 5.00e-6) == pytest.approx(1.0, rel=1e-9)
    assert am.period_err_pct(4.95e-6, 5.00e-6) == pytest.approx(1.0, rel=1e-9)


def test_budget_delay_alone():
    # only t_d = 55 ns on each half: 2·55 ns/4.9644352 us = 2.21576 %
    i0 = am.ichg_a(1.8, R_U)
    h = {"c_p_f": 0.0, "v_os_v": 0.0, "v0_v": 0.0, "ichg_a": i0, "t_d_s": 55e-9}
    b = am.budget_pct(4, R_U, C_U, 1.8, [h, h])
    assert b["delay"] == pytest.approx(2.21576, rel=1e-5)
    assert b["C_p"] == pytest.approx(0.0, abs=1e-9)
    assert b["total"] == pytest.approx(2.21576, rel=1e-5)
    assert b["others"] == pytest.approx(0.0, abs=1e-9)


def test_budget_c_p_alone():
    # C_p = 35.02 fF is 1 % of C(4): the period grows 1 %
    i0 = am.ichg_a(1.8, R_U)
    h = {"c_p_f": 35.02e-15, "v_os_v": 0.0, "v0_v": 0.0, "ichg_a": i0, "t_d_s": 1e-15}
    b = am.budget_pct(4, R_U, C_U, 1.8, [h, h])
    assert b["C_p"] == pytest.approx(1.0, rel=1e-6)


# --- VDD cancels ------------------------------------------------------------------------------
@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_vdd_cancels(vdd):
    # with ideal ichg and vth from the same ladder, T = 544·R_u·C_u + 2·t_d at any VDD
    h = {"c_p_f": 0.0, "v_os_v": 0.0, "v0_v": 0.0, "ichg_a": am.ichg_a(vdd, R_U), "t_d_s": 50e-9}
    t = am.period_s(4, C_U, vdd, [h, h])
    assert t == pytest.approx(544 * R_U * C_U + 100e-9, rel=1e-12)


# --- the code steps -----------------------------------------------------------------------------
def test_code_steps():
    # T_ideal ∝ 13 + code: steps (14/13 − 1) = 7.692 % down to (20/19 − 1) = 5.263 %
    t = [am.period_ideal_s(c, R_U, C_U) for c in range(8)]
    steps = [100 * (t[i + 1] / t[i] - 1) for i in range(7)]
    assert steps[0] == pytest.approx(7.6923, rel=1e-4)
    assert steps[-1] == pytest.approx(5.2632, rel=1e-4)
    assert all(a > b for a, b in zip(steps, steps[1:]))
    assert t[0] == pytest.approx(416 * R_U * C_U, rel=1e-12)
    assert t[7] == pytest.approx(640 * R_U * C_U, rel=1e-12)


# --- bad input ------------------------------------------------------------------------------------
@pytest.mark.parametrize("r", [-44.3e3, 0.0, float("nan"), "abc"])
def test_bad_resistor(r):
    with pytest.raises(am.ModelError, match="R_u"):
        am.ichg_a(1.8, r)
    with pytest.raises(am.ModelError, match="R_u"):
        am.period_ideal_s(4, r, C_U)


@pytest.mark.parametrize("code", [-1, 8, 4.5, "4", True, None])
def test_bad_code(code):
    with pytest.raises(am.ModelError, match="code"):
        am.c_code_f(code, C_U)


def test_bad_capacitor():
    with pytest.raises(am.ModelError, match="C_u"):
        am.c_code_f(4, -206e-15)


def test_bad_swing():
    with pytest.raises(am.ModelError, match="swing"):
        am.ramp_time_s(3502e-15, 0.0, 0.9, 0.0, 0.95, 1.27e-6)


def _figures():
    return {"r_unit_ohm": R_U, "c_unit_f": C_U, "vdd_v": 1.8, "v_os_v": 0.1e-3,
            "t_d_a_s": 55e-9, "t_d_b_s": 56e-9, "c_p_a_f": 80e-15, "c_p_b_f": 81e-15,
            "v0_a_v": -0.3e-3, "v0_b_v": -0.3e-3, "ichg_a_a": 1.27e-6, "ichg_b_a": 1.268e-6}


@pytest.mark.parametrize("key", sorted(am.NEEDED))
def test_missing_block_figure(key):
    f = _figures()
    del f[key]
    with pytest.raises(am.ModelError, match=f"missing block figure.*{key}"):
        am.evaluate(f)


def test_evaluate_halves():
    m = am.evaluate(_figures())
    # half A: 3.582 pF·0.9004 V/1.27 uA + 55 ns; half B: 3.583 pF·0.9004 V/1.268 uA + 56 ns
    a = 3.582e-12 * 0.9004 / 1.27e-6 + 55e-9
    b = 3.583e-12 * 0.9004 / 1.268e-6 + 56e-9
    assert m["period_s"] == pytest.approx(a + b, rel=1e-12)
    assert m["budget_pct"]["total"] == pytest.approx(100 * ((a + b) / (544 * R_U * C_U) - 1), rel=1e-9)


# --- the inputs from the block runs, worked by hand ------------------------------------------------
def test_inverse_current_constant():
    # I = 1.32 uA flat: ∫ dv/I from 0 to 0.9 V = 0.9/1.32e-6 = 681 818.18 V/A; ichg = 1.32 uA
    v = [-0.02 + 0.005 * k for k in range(205)]
    i = [1.32e-6] * len(v)
    assert am.inverse_current_integral_v_a(v, i, 0.0, 0.9) == pytest.approx(681818.1818, rel=1e-9)
    assert am.ichg_mean_a(v, i, 0.0, 0.9) == pytest.approx(1.32e-6, rel=1e-12)


def test_inverse_current_two_points():
    # two samples, I = 1 uA at 0 V and 2 uA at 1 V, integrated between them by the trapezoid
    # on 1/I: (1/1u + 1/2u)/2·1 V = 750 000 V/A; ichg = 1 V/750 000 = 1.33333 uA
    assert am.inverse_current_integral_v_a([0.0, 1.0], [1e-6, 2e-6], 0.0, 1.0) == pytest.approx(
        750000.0, rel=1e-12)
    assert am.ichg_mean_a([0.0, 1.0], [1e-6, 2e-6], 0.0, 1.0) == pytest.approx(1.333333e-6, rel=1e-6)


def test_inverse_current_between_samples():
    # the same line, from 0.25 to 0.75 V: I = 1.25 and 1.75 uA at the ends (linear between the
    # samples), trapezoid (1/1.25u + 1/1.75u)/2·0.5 V = (800 000 + 571 428.57)/4 = 342 857.14 V/A
    assert am.inverse_current_integral_v_a([0.0, 1.0], [1e-6, 2e-6], 0.25, 0.75) == pytest.approx(
        342857.142857, rel=1e-9)


def test_inverse_current_falling_current():
    # a current that falls 0.1 % over the ramp, 1.32 uA to 1.31868 uA, 0 to 0.9 V in 0.45 V
    # steps: (1/1.32u + 2/1.31934u + 1/1.31868u)·0.45/2 V = 682 159.3 V/A: 0.05 % more time
    v = [0.0, 0.45, 0.9]
    i = [1.32e-6, 1.31934e-6, 1.31868e-6]
    x = (1 / 1.32e-6 + 2 / 1.31934e-6 + 1 / 1.31868e-6) * 0.45 / 2
    assert am.inverse_current_integral_v_a(v, i, 0.0, 0.9) == pytest.approx(x, rel=1e-12)
    assert x == pytest.approx(682159.3, rel=1e-6)


@pytest.mark.parametrize("v, i, a, b, words", [
    ([0.0, 0.5], [1e-6, 1e-6], 0.0, 0.9, "does not span"),
    ([0.0, 1.0], [1e-6, 0.0], 0.0, 0.9, "above zero"),
    ([1.0, 0.0], [1e-6, 1e-6], 0.0, 0.9, "must rise"),
    ([0.0, 1.0], [1e-6, 1e-6], 0.5, 0.4, "not above its start"),
    ([0.0, 1.0], [1e-6], 0.0, 0.9, "two sweeps of one length"),
])
def test_inverse_current_refuses(v, i, a, b, words):
    with pytest.raises(am.ModelError, match=words):
        am.inverse_current_integral_v_a(v, i, a, b)


def test_intercept():
    # a ramp of 0.37 mV/ns: 36.5 mV at 100 ns and 73.5 mV at 200 ns after the release;
    # back to 0: 36.5 − 37.0 = −0.5 mV
    assert am.intercept_v(0.0, 100e-9, 36.5e-3, 200e-9, 73.5e-3) == pytest.approx(-0.5e-3, abs=1e-12)
    # the same with the release at 1 us
    assert am.intercept_v(1e-6, 1.1e-6, 36.5e-3, 1.2e-6, 73.5e-3) == pytest.approx(-0.5e-3, abs=1e-12)
    with pytest.raises(am.ModelError, match="t0 ≤ t1 < t2"):
        am.intercept_v(0.0, 200e-9, 0.0, 100e-9, 0.0)


def test_c_from_ramp():
    # 1.32 uA for 2.4 us over 0.9005 V: 3.168 pC/0.9005 V = 3518.045 fF
    assert am.c_from_ramp_f(1.32e-6, 2.4e-6, 0.9005) == pytest.approx(3518.045e-15, rel=1e-6)


def test_charge_up_down():
    # the source takes in 2.9 pC on the way up and 2.904 pC on the way down: (2.904 − 2.9)/2
    # = 2 fC drawn by the node over the swing
    assert am.charge_up_down_c(2.9e-12, 2.904e-12) == pytest.approx(2e-15, rel=1e-9)
    with pytest.raises(am.ModelError, match="not above zero"):
        am.charge_up_down_c(2.904e-12, 2.9e-12)


def test_c_p_sum():
    # bank 3546.4 fF at C(4) = 3502.76 fF: 43.64 fF, + 29.98 + 2.09 + 6 = 81.71 fF
    assert am.c_p_f(3546.4e-15, 3502.76e-15, 29.98e-15, 2.09e-15, 6e-15) == pytest.approx(
        81.71e-15, rel=1e-9)


# --- area -------------------------------------------------------------------------------------------
def test_missing_layout(tmp_path):
    with pytest.raises(am.ModelError, match="make layout"):
        area.gds_bbox_um(str(tmp_path / "none.gds"), "capbank")


def test_r_u_for_period():
    # ideal halves (no t_d would be refused, so 1 fs): R_u = 5.00 us/(544·206 fF) = 44.617 kΩ;
    # with t_d = 50 ns a half: (5.00 us − 100 ns)/(544·206 fF) = 43.725 kΩ
    def halves(td):
        i0 = am.ichg_a(1.8, R_U)
        h = {"c_p_f": 0.0, "v_os_v": 0.0, "v0_v": 0.0, "ichg_a": i0, "t_d_s": td}
        return [h, h]
    r = am.r_u_for_period_ohm(5.00e-6, 4, R_U, C_U, 1.8, halves(1e-15))
    assert r == pytest.approx(44617.2, rel=1e-5)
    r = am.r_u_for_period_ohm(5.00e-6, 4, R_U, C_U, 1.8, halves(50e-9))
    assert r == pytest.approx(43725.0, rel=1e-5)


@pytest.mark.parametrize("args, words", [
    (["--corner", "xx"], "unknown corner 'xx'"),
    (["--corner", "ss_cold", "--temp", "27"], "corner ss_cold is at TEMP=-40"),
    (["--corner", "tt", "--vdd", "2.5"], "outside the specification's 1.62 to 1.98 V"),
])
def test_make_model_refuses_wrong_corner(args, words):
    # refused before any run (scripts/simlib.py's corner checks)
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "model.py")] + args,
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2
    assert words in proc.stderr


# --- mismatch σ from its terms, worked by hand ----------------------------------------------------
H = {"c_p_f": 80e-15, "v_os_v": 1e-3, "v0_v": -0.3e-3, "ichg_a": 1.27e-6, "t_d_s": 55e-9}
T_H = 5.1941836e-6     # test_period_two_halves: each ramp 2.5420918 us, each half 2.5970918 us


def ideal_halves():
    # no C_p, V_os, V_0; t_d of 1 fs (none is refused): T = 544·R_u·C_u
    h = {"c_p_f": 0.0, "v_os_v": 0.0, "v0_v": 0.0, "ichg_a": am.ichg_a(1.8, R_U), "t_d_s": 1e-15}
    return [h, dict(h)]


def test_pair_offset_sigma():
    # sqrt(2)·5.456 mV·um/sqrt(3·2·2 um²) = 1.41421·5.456/3.46410 mV = 2.22740 mV
    assert am.pair_offset_sigma_v(5.456e-3, 3, 2, 2) == pytest.approx(2.227403e-3, rel=1e-6)


def test_r_unit_sigma():
    # body 0.02/sqrt(0.5·200) = 0.2 % on 9 of 10 kΩ: 0.18 %; end 5 % on 1 of 10 kΩ: 0.5 %;
    # sqrt(0.18² + 0.5²) = 0.531413 %
    assert am.r_unit_sigma_rel(0.02, 0.5, 200, 1e3, 0.05, 10e3) == pytest.approx(5.314132e-3, rel=1e-6)


def test_c_unit_sigma():
    # 0.0047/sqrt(10·10) = 0.047 %
    assert am.c_unit_sigma_rel(0.0047, 10, 10) == pytest.approx(4.7e-4, rel=1e-12)


def test_sigma_comparators():
    # dT/dV_os = (3502 + 80) fF/1.27 uA = 2.8204724 us/V; σ 2 mV: 5.6409449 ns a half;
    # two comparators, independent: sqrt(2)·5.6409449 = 7.9775008 ns; over T: 0.15358527 %
    s = am.sigma_comparators_rel(2e-3, 4, C_U, 1.8, [H, H])
    assert s == pytest.approx(7.9775008e-9 / T_H, rel=1e-6)


def test_sigma_ladder_string_ideal():
    # a = b = 1: ladder 8·(−2)² + 8·2² + 0 = 64 over 32² = 1/16; string 8·(1/8)² = 1/8;
    # sqrt(3/16) = 0.4330127 of σ_R: 0.4 % gives 0.1732051 %
    s = am.sigma_ladder_string_rel(0.004, 4, C_U, 1.8, ideal_halves())
    assert s == pytest.approx(0.4330127 * 0.004, rel=1e-6)


def test_sigma_ladder_string_worked():
    # a = 2·2.5420918·(0.9/0.9013)/5.1941836 = 0.9774107, b = 2·2.5420918/5.1941836 = 0.9788225;
    # [8(a − 3b)² + 8(a + b)² + 16(b − a)²]/1024 + b²/8 = 0.0598809 + 0.1197617 = 0.1796426,
    # sqrt = 0.4238426; σ_R 0.4 %: 0.1695370 %
    s = am.sigma_ladder_string_rel(0.004, 4, C_U, 1.8, [H, H])
    assert s == pytest.approx(1.6953705e-3, rel=1e-5)


def test_sigma_banks():
    # ideal: each bank 17 C_u, σ_C/sqrt(17) a half, half of T each, two banks: σ_C/sqrt(34);
    # 0.3 %/5.8309519 = 0.0514496 %
    assert am.sigma_banks_rel(0.003, 4, C_U, 1.8, ideal_halves()) == pytest.approx(
        0.003 / math.sqrt(34), rel=1e-6)
    # with C_p: the share 3502/3582 of each ramp 2.5420918 us: sqrt(2)·2.5420918·0.9776661·
    # 0.003/sqrt(17)/5.1941836 = 0.0492353 %
    assert am.sigma_banks_rel(0.003, 4, C_U, 1.8, [H, H]) == pytest.approx(4.923527e-4, rel=1e-5)


def test_sigma_ota_chopped():
    # equal halves: first order cancels; (r_A + r_B)/T·sqrt(2)·(σ/vq)², σ 1 mV, vq 0.45 V:
    # 1·1.41421·(2.2222e-3)² = 6.98377e-6
    s = am.sigma_ota_rel(1e-3, 4, C_U, 1.8, ideal_halves())
    assert s == pytest.approx(math.sqrt(2) * (1e-3 / 0.45) ** 2, rel=1e-6)
    # halves 1 % apart in ichg: ramps differ by about 1 % of T/2, first order 0.5 %·σ_x
    hb = dict(ideal_halves()[0], ichg_a=am.ichg_a(1.8, R_U) * 1.01)
    s = am.sigma_ota_rel(1e-3, 4, C_U, 1.8, [ideal_halves()[0], hb])
    ra = 0.5
    rb = 0.5 / 1.01
    t = ra + rb
    want = math.hypot((rb - ra) * 1e-3 / 0.45, (ra + rb) * math.sqrt(2) * (1e-3 / 0.45) ** 2) / t
    assert s == pytest.approx(want, rel=1e-6)


def test_sigma_replica():
    # 16 R_u as four strings of four in parallel: σ_R/4; one C_u: sqrt(0.1² + 0.3²) % = 0.316228 %
    assert am.sigma_replica_rel(0.004, 0.003) == pytest.approx(3.162278e-3, rel=1e-6)


def test_sigma_budget_rss():
    b = am.sigma_budget_pct(4, C_U, 1.8, ideal_halves(), sigma_vos_v=2e-3, sigma_r_rel=0.004,
                            sigma_c_rel=0.003, sigma_vota_v=1e-3)
    parts = [b[k] for k in ("comparators", "ladder_string", "banks", "ota")]
    assert b["period"] == pytest.approx(math.sqrt(sum(p * p for p in parts)), rel=1e-12)
    assert b["t_over_rc"] == pytest.approx(math.hypot(b["period"], b["replica"]), rel=1e-12)
    # comparators, ideal halves: sqrt(2)·2 mV/(2·0.9 V) = 0.157135 %
    assert b["comparators"] == pytest.approx(100 * math.sqrt(2) * 2e-3 / 1.8, rel=1e-6)


@pytest.mark.parametrize("call, words", [
    (lambda: am.pair_offset_sigma_v(-5e-3, 3, 2, 2), "Pelgrom coefficient"),
    (lambda: am.pair_offset_sigma_v(5e-3, 0, 2, 2), "W = 0"),
    (lambda: am.r_unit_sigma_rel(0.02, 0.5, 200, 20e3, 0.05, 10e3), "is not below R_u"),
    (lambda: am.c_unit_sigma_rel(0.0047, 10, float("nan")), "L = nan"),
    (lambda: am.sigma_comparators_rel(0.0, 4, C_U, 1.8, [H, H]), "σ\\(V_os\\)"),
    (lambda: am.sigma_ladder_string_rel(0.004, 4, C_U, 1.8, [H]), "two halves"),
    (lambda: am.sigma_banks_rel(0.003, 8, C_U, 1.8, [H, H]), "outside the 3-bit trim"),
    (lambda: am.sigma_ota_rel(-1e-3, 4, C_U, 1.8, [H, H]), "σ\\(V_ota\\)"),
    (lambda: am.sigma_replica_rel(0.004, None), "not a number"),
])
def test_sigma_refuses_bad_input(call, words):
    with pytest.raises(am.ModelError, match=words):
        call()


# --- jitter from the noise terms, worked by hand --------------------------------------------------
def test_jitter_cc():
    # v = sqrt(0.256² + 0.258²) mV = 0.3634556 mV; slope 0.4 V/us: σ_J = 2·0.3634556 mV/0.4 V/us
    # = 1.817278 ns; over T = 5 us: 0.0363456 %
    assert am.jitter_cc_s(0.256e-3, 0.258e-3, 0.4e6) == pytest.approx(1.817278e-9, rel=1e-6)
    assert am.jitter_cc_pct(0.256e-3, 0.258e-3, 0.4e6, 5e-6) == pytest.approx(0.0363456, rel=1e-6)


def test_jitter_as_the_jitter_bench():
    # the jitter bench's own period 2·C·vth/ichg and slope ichg/C: 100·v/vth = 0.0403840 %
    # (its printed jitter_pct 0.040 at tt, jitter bench on the extracted core, 2026-12-22)
    c, i = am.c_code_f(4, C_U), am.ichg_a(1.8, R_U)
    t = 2 * c * 0.9 / i
    assert am.jitter_cc_pct(0.256e-3, 0.258e-3, i / c, t) == pytest.approx(0.0403840, rel=1e-5)


def test_ramp_slope():
    # 1.27 uA/(3502 + 80) fF = 354.5505 V/ms, both halves alike
    assert am.ramp_slope_v_s(4, C_U, [H, H]) == pytest.approx(1.27e-6 / 3.582e-12, rel=1e-12)


@pytest.mark.parametrize("call, words", [
    (lambda: am.jitter_cc_s(-0.256e-3, 0.258e-3, 0.4e6), "v_taps"),
    (lambda: am.jitter_cc_s(0.256e-3, "x", 0.4e6), "not a number"),
    (lambda: am.jitter_cc_s(0.256e-3, 0.258e-3, 0.0), "slope"),
    (lambda: am.jitter_cc_pct(0.256e-3, 0.258e-3, 0.4e6, -5e-6), "T = "),
    (lambda: am.ramp_slope_v_s(4, C_U, [H, H, H]), "two halves"),
])
def test_jitter_refuses_bad_input(call, words):
    with pytest.raises(am.ModelError, match=words):
        call()


# --- the bench's reading of the top netlist's route figures (text only) ---------------------------
def _bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "model", "bench.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_spice_number():
    b = _bench()
    assert b.spice_number("6f") == pytest.approx(6e-15, rel=1e-12)
    assert b.spice_number("5meg") == pytest.approx(5e6, rel=1e-12)
    assert b.spice_number("1.5e-15") == pytest.approx(1.5e-15, rel=1e-12)
    assert b.spice_number("2.2pF") == pytest.approx(2.2e-12, rel=1e-12)
    with pytest.raises(b.BenchError, match="not a SPICE value"):
        b.spice_number("{cw}")


def test_route_figures_of_the_top():
    # top/appraise_rc.spice: cwa va, cwb vb, csa sa, csb sb 10f each; cwr r, cws s 5f each
    r = _bench().route_figures()
    assert r == pytest.approx({"cwa": 10e-15, "cwb": 10e-15, "csa": 10e-15, "csb": 10e-15,
                               "cwr": 5e-15, "cws": 5e-15}, rel=1e-12)


def test_route_figures_refused(tmp_path):
    b = _bench()
    p = tmp_path / "top.spice"
    p.write_text("cwa va vss 6f\ncwb vb vss 6f\ncwr r vss 5f\n")
    with pytest.raises(b.BenchError, match="no route capacitor csa"):
        b.route_figures(str(p))
    p.write_text("cwa vb vss 6f\ncwb vb vss 6f\ncwr r vss 5f\ncws s vss 5f\n")
    with pytest.raises(b.BenchError, match="cwa is not from va to vss"):
        b.route_figures(str(p))


@pytest.mark.parametrize("raw, codes", [("", [4]), ("4", [4]), ("all", list(range(8))), ("0,7", [0, 4, 7])])
def test_bench_codes(raw, codes):
    assert _bench().parse_codes(raw) == codes


@pytest.mark.parametrize("raw, words", [("8", "outside 0 to 7"), ("x", "give 'all'")])
def test_bench_codes_refused(raw, words):
    b = _bench()
    with pytest.raises(b.BenchError, match=words):
        b.parse_codes(raw)
