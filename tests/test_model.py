"""The period model (model/appraise_model.py): each equation against a value worked by hand,
VDD cancelling, the code steps, bad input refused, and the area's parts."""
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


# --- area -------------------------------------------------------------------------------------------
def test_device_area_worked(tmp_path):
    # nfet 2 x 4 (8 um²) x3, one res_high_po_0p69 of L = 10 (6.9 um²), one MIM 10 x 10 (100 um²),
    # and a subcircuit of one pfet 1 x 1 instanced twice: 24 + 6.9 + 100 + 2 = 132.9 um²
    p = tmp_path / "c.spice"
    p.write_text(".subckt sub a b\nxm1 a b a a sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends sub\n"
                 ".subckt top a b\nxm1 a b a a sky130_fd_pr__nfet_01v8 w=2 l=4 m=3\n"
                 "xr1 a b b sky130_fd_pr__res_high_po_0p69 l={ru_l}\n"
                 "xc1 a b sky130_fd_pr__cap_mim_m3_1 w={cu_w}\n+ l={cu_w}\n"
                 "xs1 a b sub m=2\n.ends top\n")
    assert area.device_area_um2("top", str(p), {"ru_l": 10.0, "cu_w": 10.0}) == pytest.approx(132.9)


def test_device_area_unknown_device(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text(".subckt top a b\nxq1 a b a mystery\n.ends top\n")
    with pytest.raises(am.ModelError, match="no area for device"):
        area.device_area_um2("top", str(p), {})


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
