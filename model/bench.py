"""appraise-rc: the model's command bench (architecture, section 4 and section 5).

    python3 model/bench.py        (signoff's [[bench]] "model"; scripts/model.py likewise)

At one corner, through $SIGNOFF_HEADER (the kit's models for the corner, the unit devices)
and $SIGNOFF_NETLIST (the cells, the drawn ones extracted), it runs three ngspice decks,
written at run time into $SIGNOFF_DIR:

  units.sp   the unit-RC replica (cells/units.spice, unitrc): R_u = V/I of four strings of
             four R_u in parallel, C_u from the current that a 10 V/us ramp draws (as the
             osc bench measures them)
  osc.sp     the whole circuit at code 4 (top/appraise_rc.spice), from a set latch state, at
             0.5 ns steps (OSC_STEP_S):
             the transistors' period T over four periods (as the osc bench), and for ramp A
             (from phib's third fall) and ramp B (from phi's third fall): the start voltage
             V_0, the charge Q that the steering cascode delivers up to the crossing of vth,
             the ramp's swing and time. ichg = Q/time (the cascode's mean current over the
             ramp), C_p = Q/swing − C(4). The four periods must agree within 0.5 % and
             each half lie within 5 % of T/2, else the run fails (a false swap).
  cmp.sp     comparators A and B with the bias cell and the latch (the comparator's delay
             is measured to the latch's swap, the t_d of the model), each driven by an ideal
             ramp from its V_0 at the slope the model gives, ichg/(C(4) + C_p), against an
             ideal vth = VDD/2; the capbank loads phi and phib as in the circuit, and 5 fF
             the latch's inputs (the top netlist's route estimate); and the comparator's
             static offset V_os from a slow ramp up and down (2 mV/us, as the comparator
             bench), the mean of the two trip points.

Then the model (model/appraise_model.py) gives T from those figures. It prints each term,
T_model beside the transistors' T, period_err_pct = 100·|T_model/T − 1| (row model_match),
the error budget by term, the mismatch σ from its terms (sigma_model_pct, the kit's
coefficients and the cells' sizes) beside the sign-off run's mismatch figure, the jitter
from the jitter bench's per-crossing noise voltages (jitter_model_pct) beside its figure
(both named as runs of their own, not this one), and area_total_um2 (row area;
model/area.py). All figures go also to $SIGNOFF_DIR/model.json (for make trimproc). It
exits non-zero when a run fails or a figure is missing.

What the model takes from the whole circuit's run: V_0, and C_p and ichg of each ramp,
which together carry the ramp's duration; its own parts are the ideal threshold VDD/2,
C(4) = 17·C_u, the comparator's offset and the delay t_d from the block run, and the period
as two ramps and two delays. The transistors' T is only compared, never used.
"""
import datetime
import json
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import appraise_model as am  # noqa: E402
import area  # noqa: E402

CODE = 4
PERIOD_SPREAD_PCT = 0.5    # the four transistor periods agree within this, or the run fails
HALF_SPREAD = 0.05         # each half within 5 % of T/2 (the mirror's swap gives about 0.5 %)
# The whole-circuit deck's largest step and print step: 0.5 ns. At 1 ns (the osc bench's step)
# the deck made a false swap at ss, -40 C, 1.62 V, typical RC; at 0.5 ns its four periods agree
# within 0.008 % there (4.80776 us; osc bench 4.8071 us) in 84 s of the bench's 107 s
# (make model, 2026-12-22; design failures, model section).
OSC_STEP_S = 0.5e-9
# ngspice's start-up file as signoff writes it for its own runs (known traps: signoff).
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
FIG = re.compile(r"^\s*(m_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"${name} is not set: run this bench through signoff or scripts/model.py")
    return v


def run_deck(folder, name, text, timeout):
    """Write and run one deck; return its m_* figures. Any ngspice error fails the bench."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(text)
    t0 = time.time()
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran longer than {timeout} s ({deck})") from None
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(log)
    errors = [l for l in log.splitlines() if re.search(r"\berror\b", l, re.I)]
    if proc.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {proc.returncode}"
        raise BenchError(f"{name}: ngspice failed: {first} (log {folder}/{name}.log)")
    figs = {}
    for line in log.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1)[2:]] = float(m.group(2))
    return figs, time.time() - t0


def need(figs, names, run):
    missing = [n for n in names if n not in figs]
    if missing:
        raise BenchError(f"{run} gave no {', '.join(missing)}")
    return [figs[n] for n in names]


def fill(template, **values):
    """The control block with its @name@ fields filled."""
    for k, v in values.items():
        template = template.replace(f"@{k}@", v)
    left = re.findall(r"@\w+@", template)
    if left:
        raise BenchError(f"unfilled fields in a deck: {left}")
    return template


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}"]


def units_deck(header, netlist):
    lines = head("model: unit R and C (cells/units.spice, unitrc)", header, netlist) + [
        "vru ru 0 {vdd}",
        "vcu cu 0 pwl(0 0 100n 1)",
        "xunits ru cu 0 unitrc",
        ".control",
        "tran 1n 100n 0 1n",
        "let ir = 1",
        "let ic = 1",
        "meas tran ir find i(vru) at=50n",
        "meas tran ic find i(vcu) at=50n",
        "if ir ge 0 or ic ge 0",
        "  echo \"missing: unit R or C\"",
        "  quit 1",
        "end",
        "let r = 1",
        "meas tran r find v(ru) at=50n",
        "let ru = r/(-ir)",
        "let cu = -ic/1e7",
        "echo \"m_r_unit_ohm = $&ru\"",
        "echo \"m_c_unit_f = $&cu\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


OSC_CONTROL = r"""
.control
save v(osc) v(xdut.va) v(xdut.vb) v(xdut.phi) v(xdut.phib) v(xdut.vth)
+ @m.xdut.xvtoi.xca.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xvtoi.xcb.msky130_fd_pr__pfet_01v8_lvt[id]
tran @step@ @tstop@ 0 @step@
let vh = @vh@
let t1 = -1
let t5 = -1
meas tran t1 when v(osc)=@vh@ rise=2
meas tran t5 when v(osc)=@vh@ rise=6
if t1 le 0 or t5 le t1
  echo "missing: five rising edges of osc"
  quit 1
end
let period = (t5 - t1)/4
echo "m_period_s = $&period"
* each of the four periods, for the bench's check that they agree
let r3 = -1
let r4 = -1
let r5 = -1
meas tran r3 when v(osc)=@vh@ rise=3
meas tran r4 when v(osc)=@vh@ rise=4
meas tran r5 when v(osc)=@vh@ rise=5
if r3 le t1 or r4 le r3 or r5 le r4 or t5 le r5
  echo "missing: rising edges 3 to 5 of osc"
  quit 1
end
let pk = r3 - t1
echo "m_period3_s = $&pk"
let pk = r4 - r3
echo "m_period4_s = $&pk"
let pk = r5 - r4
echo "m_period5_s = $&pk"
let pk = t5 - r5
echo "m_period6_s = $&pk"
foreach k 1 2
  if $k eq 1
    set side = a
    set ph = phib
    set oth = phi
    set dev = xca
  else
    set side = b
    set ph = phi
    set oth = phib
    set dev = xcb
  end
  let tq = -1
  meas tran tq when v(xdut.$ph)=@vh@ fall=3
  let tx = -1
  meas tran tx when v(xdut.v{$side})=v(xdut.vth) rise=1 from=tq
  let tn = -1
  meas tran tn when v(xdut.$oth)=@vh@ fall=1 from=tx
  if tq le 0 or tx le tq or tn le tx
    echo "missing: the third ramp of v$side, its crossing or the swap after it"
    quit 1
  end
  let v0 = 1e9
  meas tran v0 find v(xdut.v{$side}) at=tq
  let v1 = 1e9
  meas tran v1 find v(xdut.v{$side}) at=tx
  let icas = abs(@m.xdut.xvtoi.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
  let q = -1
  meas tran q integ icas from=tq to=tx
  if v0 gt 1e8 or v1 gt 1e8 or q le 0
    echo "missing: the start, end or charge of the ramp of v$side"
    quit 1
  end
  let tr = tx - tq
  let td = tn - tx
  echo "m_q_{$side}_c = $&q"
  echo "m_v0_{$side}_v = $&v0"
  echo "m_v1_{$side}_v = $&v1"
  echo "m_ramp_{$side}_s = $&tr"
  echo "m_td_circuit_{$side}_s = $&td"
end
.endc
.end
"""


def osc_deck(header, netlist, tstop, vdd):
    lines = head("model: the whole circuit at code 4 (as the osc bench)", header, netlist) + [
        f".include {os.path.join(ROOT, 'top', 'appraise_rc.spice')}",
        "vdd vdd 0 {vdd}",
        # code 4: c2 high, c1 and c0 low
        "vc0 c0 0 0",
        "vc1 c1 0 0",
        "vc2 c2 0 {vdd}",
        "xdut vdd 0 c0 c1 c2 osc appraise_rc",
        # a set latch state: q high, A ramps, B held (review B5), both ramps at vss
        ".ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0",
    ]
    return "\n".join(lines) + fill(OSC_CONTROL, tstop=f"{tstop:.4e}", vh=f"{vdd / 2:.6g}",
                                step=f"{OSC_STEP_S:.3g}")


CMP_CONTROL = r"""
.control
save inpa inpb r s phi phib inpo outo
tran 0.1n @tstop@ 0 0.5n
let vh = @vh@
let vth = @vth@
let txa = -1
let txb = -1
let tpa = -1
let tpb = -1
meas tran txa when v(inpa)=@vth@ rise=1
meas tran tpa when v(phi)=@vh@ fall=1 from=txa
meas tran txb when v(inpb)=@vth@ rise=1
meas tran tpb when v(phib)=@vh@ fall=1 from=txb
if txa le 0 or tpa le txa or txb le 0 or tpb le txb
  echo "missing: a crossing or the latch's swap after it"
  quit 1
end
let tda = tpa - txa
let tdb = tpb - txb
echo "m_tdraw_a_s = $&tda"
echo "m_tdraw_b_s = $&tdb"
tran 1n @toff@ 0 20n
let tup = -1
let tdn = -1
meas tran tup when v(outo)=@vh@ rise=1 from=@t_up0@
meas tran tdn when v(outo)=@vh@ fall=1 from=@t_dn0@
if tup le @t_up0@ or tdn le @t_dn0@
  echo "missing: the offset ramp's trip points"
  quit 1
end
let vup = @vlo@ + @rate@*(tup - @t_up0@)
let vdn = @vhi@ - @rate@*(tdn - @t_dn0@)
let vos = (vup + vdn)/2 - @vth@
let hys = (vup - vdn)/2
echo "m_v_os_v = $&vos"
echo "m_hyst_v = $&hys"
.endc
.end
"""


def cmp_deck(header, netlist, vdd, side_a, side_b):
    """Comparators A and B with the bias cell and the latch, on ideal ramps of the model's slope."""
    vth = am.vth_v(vdd)
    hold = 4e-6                                 # the bias settles, A held at its V_0
    ta0 = hold
    txa = ta0 + (vth - side_a["v0"]) / side_a["slope"]
    over = 300e-9                                # ramp A goes on 300 ns past vth, then resets
    vend_a = vth + side_a["slope"] * over
    tra = txa + over
    tb0 = txa + 100e-9                           # B starts near the swap, as in the circuit
    txb = tb0 + (vth - side_b["v0"]) / side_b["slope"]
    vend_b = vth + side_b["slope"] * over
    trb = txb + over
    tstop = trb + 200e-9
    # offset: inn -10 mV to inn +10 mV and back at 2 mV/us, from 1 us
    rate, span, t_up0 = 2e3, 0.010, 1e-6
    t_dn0 = t_up0 + 2 * span / rate
    toff = t_dn0 + 2 * span / rate + 0.5e-6
    pa = (f"pwl(0 {side_a['v0']:.6e} {ta0:.6e} {side_a['v0']:.6e} {tra:.6e} {vend_a:.6e} "
          f"{tra + 5e-9:.6e} 0)")
    pb = (f"pwl(0 {side_b['v0']:.6e} {tb0:.6e} {side_b['v0']:.6e} {trb:.6e} {vend_b:.6e} "
          f"{trb + 5e-9:.6e} 0)")
    po = (f"pwl(0 {vth - span:.6e} {t_up0:.6e} {vth - span:.6e} {t_dn0:.6e} {vth + span:.6e} "
          f"{t_dn0 + 2 * span / rate:.6e} {vth - span:.6e})")
    lines = head("model: comparators with the bias cell and the latch (t_d, V_os)", header, netlist) + [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 vbn vbp vcas bias",
        f"vinn inn 0 {vth:.6e}",
        f"vina inpa 0 {pa}",
        f"vinb inpb 0 {pb}",
        "xcmpa vdd 0 vbn vbp inpa inn r comparator",
        "xcmpb vdd 0 vbn vbp inpb inn s comparator",
        "cwr r 0 5f",
        "cws s 0 5f",
        "xlat vdd 0 s r phi phib osc srlatch",
        # the bank loads phi and phib as in the circuit (code 4); its ramp nodes are the
        # ideal ramps, which the bank's reset switches cannot pull
        "vc0 c0 0 0",
        "vc1 c1 0 0",
        "vc2 c2 0 {vdd}",
        "xcap vdd 0 phi phib c0 c1 c2 inpa inpb capbank",
        # the offset: a comparator of its own on the same bias rails
        f"vino inpo 0 {po}",
        "xcmpo vdd 0 vbn vbp inpo inn outo comparator",
        ".ic v(xlat.q)={vdd} v(xlat.qb)=0",
    ]
    ctl = fill(CMP_CONTROL, tstop=f"{tstop:.4e}", toff=f"{toff:.4e}", vh=f"{vdd / 2:.6g}",
               vth=f"{vth:.6e}", t_up0=f"{t_up0:.4e}", t_dn0=f"{t_dn0:.4e}",
               vlo=f"{vth - span:.6e}", vhi=f"{vth + span:.6e}", rate=f"{rate:g}")
    return "\n".join(lines) + ctl


# --- mismatch and jitter: the inputs and the transistor figures they are printed against ---------
# The kit whose mismatch the sign-off run samples: the combined models ($SIGNOFF_HEADER
# includes them), each device's σ in the form coefficient/sqrt(W·L·mult).
KIT_GLOBAL = os.path.join("sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
KIT_RES = os.path.join("sky130A", "libs.tech", "combined", "continuous", "models_resistors.spice")
# The transistor figure of the mismatch row: the bench cannot run 40 samples itself.
SIGMA_TRANSISTOR_PCT = 0.29
SIGMA_TRANSISTOR_RUN = ("whole sign-off run of 2026-12-22, osc bench, row mismatch (sigma/mean of "
                        "T/(R_u·C_u) 0.0029, tt, 40 fixed seeds), not this run")
# The jitter bench's per-crossing noise voltages and its figure (benches/jitter.sp on the
# extracted core, tt, 2026-12-22): taken as named inputs, not run here.
JITTER_RUN = "jitter bench on the extracted core, tt, 2026-12-22, not this run"
JIT_ICHG_V, JIT_TAPS_V, JIT_CMP_V, JITTER_TRANSISTOR_PCT = 0.254e-3, 0.256e-3, 0.258e-3, 0.040


def number_in(path, pattern, what):
    """The first number that pattern's group 1 matches in a file; a missing one fails."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path} (for {what})")
    with open(path) as f:
        m = re.search(pattern, f.read(), re.M)
    if not m:
        raise BenchError(f"{path} gives no {what}")
    return float(m.group(1))


def device_size(cell_file, inst):
    """W, L and mult of one device of a cell file (mult 1 when not given), in um."""
    path = os.path.join(ROOT, "cells", cell_file)
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as f:
        m = re.search(rf"^{inst}\s.*$", f.read(), re.M | re.I)
    if not m:
        raise BenchError(f"cells/{cell_file} has no device {inst}")
    line = m.group(0)
    size = {}
    for k in ("w", "l", "mult"):
        g = re.search(rf"\s{k}=([0-9.eE+-]+)", line)
        size[k] = float(g.group(1)) if g else (1.0 if k == "mult" else None)
    if size["w"] is None or size["l"] is None:
        raise BenchError(f"cells/{cell_file}, {inst}: no w or l")
    return size["w"], size["l"], size["mult"]


def mismatch_inputs(r_u):
    """σ of each term from the kit's coefficients and the cells' sizes: (dict, lines saying which)."""
    pdk = env("PDK_ROOT")
    glob = os.path.join(pdk, KIT_GLOBAL)
    res = os.path.join(pdk, KIT_RES)
    num = r"\s*=\s*([0-9.eE+-]+)"
    a_n = number_in(glob, r"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt" + num, "the NMOS-LVT Vt coefficient")
    a_p = number_in(glob, r"sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt" + num, "the PMOS-LVT Vt coefficient")
    a_c = number_in(glob, r"sw_mm_cmim" + num, "the MIM capacitor's coefficient")
    a_r = number_in(glob, r"sw_mm_sky130_fd_pr__res_high_po" + num, "the high-po resistor's coefficient")
    a_h = number_in(glob, r"sw_mm_sky130_fd_pr__res_generic_po_head" + num, "the poly head's coefficient")
    rhead_ps = number_in(res, r"rhead_ps" + num, "the poly head's resistance")
    units = os.path.join(ROOT, "cells", "units.spice")
    ru_l = number_in(units, r"^\.param\s+ru_l" + num, "R_u's length")
    cu_w = number_in(units, r"^\.param\s+cu_w" + num, "C_u's side")
    cw, cl, cm = device_size("comparator.spice", "xm1")
    ow, ol, om = device_size("vtoi.spice", "xm1")
    # the resistor as the kit draws it: body w 0.69 (less 1 nm), l + 0.247; one head of w + 0.156
    w_body, l_body, w_head = 0.689, ru_l + 0.247, 0.689 + 0.1558
    r_head = rhead_ps / w_head
    s = {
        "sigma_vos_v": am.pair_offset_sigma_v(a_n, cw, cl, cm),
        "sigma_vota_v": am.pair_offset_sigma_v(a_p, ow, ol, om),
        "sigma_r_rel": am.r_unit_sigma_rel(a_r, w_body, l_body, r_head, a_h / (w_head ** 0.5), r_u),
        "sigma_c_rel": am.c_unit_sigma_rel(a_c, cu_w, cu_w),
    }
    how = [
        f"V_os   sigma {s['sigma_vos_v'] * 1e3:.3f} mV: the comparator's input pair alone (cells' xm1/xm2, "
        f"W·L·mult {cw:g}·{cl:g}·{cm:g} um2), sqrt(2)·{a_n * 1e3:.3f} mV·um/sqrt(W·L·mult); "
        f"its mirror and stage 2 left out",
        f"V_ota  sigma {s['sigma_vota_v'] * 1e3:.3f} mV: the OTA's input pair alone (vtoi's xm1/xm2, "
        f"{ow:g}·{ol:g}·{om:g} um2), sqrt(2)·{a_p * 1e3:.3f} mV·um/sqrt(W·L·mult); its loads left out",
        f"R_u    sigma {100 * s['sigma_r_rel']:.4f} %: body {a_r:g}/sqrt({w_body:g}·{l_body:.3f}) and one head "
        f"({r_head:.0f} Ohm, {a_h:g}/sqrt({w_head:.3f}))",
        f"C_u    sigma {100 * s['sigma_c_rel']:.4f} %: {a_c:g}/sqrt({cu_w:g}·{cu_w:g}) (the kit's MIM, "
        f"its edge tolerance left out)",
    ]
    return s, how


def main():
    t_start = time.time()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    folder = env("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(env("SIGNOFF_VDD"))
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise BenchError(f"missing {p}")
    with open(netlist) as f:
        net_text = f.read()
    for cell in ("bias", "vtoi", "capbank", "comparator", "srlatch"):
        if not re.search(rf"^\.subckt\s+{cell}\s", net_text, re.M | re.I):
            raise BenchError(f"$SIGNOFF_NETLIST has no subcircuit {cell}: list it in the bench's cell")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    times = {}

    # 1. the unit R and C
    u, times["units"] = run_deck(folder, "units", units_deck(header, netlist), 300)
    r_u, c_u = need(u, ["r_unit_ohm", "c_unit_f"], "the units run")
    c4 = am.c_code_f(CODE, c_u)

    # 2. the whole circuit at code 4: seven periods, from the expected one with 20 % margin
    tstop = 7 * 1.2 * am.period_ideal_s(CODE, r_u, c_u)
    o, times["osc"] = run_deck(folder, "osc", osc_deck(header, netlist, tstop, vdd), 1200)
    need(o, ["period_s"] + [f"{name}_{side}_{unit}" for side in "ab"
                            for name, unit in (("q", "c"), ("v0", "v"), ("v1", "v"), ("ramp", "s"),
                                               ("td_circuit", "s"))], "the whole-circuit run")
    # the transistors' periods must agree, and each half be one ramp and one swap: a false
    # swap (a comparator that fires twice) makes the figures meaningless, and fails the run
    periods = need(o, [f"period{k}_s" for k in (3, 4, 5, 6)], "the whole-circuit run")
    spread = 100 * (max(periods) / min(periods) - 1)
    if spread > PERIOD_SPREAD_PCT:
        raise BenchError(
            "the whole circuit's four periods disagree by %.2f %% (%s us): the oscillator is not "
            "regular at this corner (a false swap?); see %s/osc.log" % (
                spread, ", ".join(f"{p * 1e6:.4f}" for p in periods), folder))
    for s in "ab":
        half = o[f"ramp_{s}_s"] + o[f"td_circuit_{s}_s"]
        if abs(half / (o["period_s"] / 2) - 1) > HALF_SPREAD:
            raise BenchError(
                f"ramp {s.upper()}'s half period ({half * 1e6:.4f} us) is not half of T "
                f"({o['period_s'] * 1e6:.4f} us): the oscillator is not regular at this corner")
    sides = {}
    for s in "ab":
        q, v0, v1, tr = o[f"q_{s}_c"], o[f"v0_{s}_v"], o[f"v1_{s}_v"], o[f"ramp_{s}_s"]
        ichg = q / tr
        c_p = q / (v1 - v0) - c4
        sides[s] = {"ichg": ichg, "c_p": c_p, "v0": v0, "v1": v1,
                    "slope": ichg / (c4 + c_p)}

    # 3. comparators, bias and latch on ideal ramps at the model's slope
    k, times["cmp"] = run_deck(folder, "cmp", cmp_deck(header, netlist, vdd, sides["a"], sides["b"]), 1200)
    tda, tdb, v_os = need(k, ["tdraw_a_s", "tdraw_b_s", "v_os_v"], "the comparator run")

    figures = {
        "r_unit_ohm": r_u, "c_unit_f": c_u, "vdd_v": vdd, "v_os_v": v_os,
        # t_d from the crossing of vth + V_os: the raw delay less the offset's share
        "t_d_a_s": tda - v_os / sides["a"]["slope"],
        "t_d_b_s": tdb - v_os / sides["b"]["slope"],
        "c_p_a_f": sides["a"]["c_p"], "c_p_b_f": sides["b"]["c_p"],
        "v0_a_v": sides["a"]["v0"], "v0_b_v": sides["b"]["v0"],
        "ichg_a_a": sides["a"]["ichg"], "ichg_b_a": sides["b"]["ichg"],
    }
    m = am.evaluate(figures, CODE)
    t_tr = o["period_s"]
    err = am.period_err_pct(m["period_s"], t_tr)
    parts, a_total = area.area_parts_um2()
    # the R_u that would put the model's T at the architecture's 5.00 us (code 4)
    r_5us = am.r_u_for_period_ohm(5.00e-6, CODE, r_u, c_u, vdd, am.inputs(figures)[1])

    # the mismatch σ from its terms and the jitter from the noise terms (architecture, section 3)
    halves = am.inputs(figures)[1]
    sig_in, sig_how = mismatch_inputs(r_u)
    sig = am.sigma_budget_pct(CODE, c_u, vdd, halves, **sig_in)
    slope = am.ramp_slope_v_s(CODE, c_u, halves)
    jit = am.jitter_cc_pct(JIT_TAPS_V, JIT_CMP_V, slope, m["period_s"])

    p = print
    p(f"model at corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd:g} V, "
      f"{os.environ.get('SIGNOFF_TEMP', '?')} C), code {CODE}; netlists from $SIGNOFF_NETLIST")
    p("terms (each from the run named):")
    p(f"  R_u          {r_u / 1e3:10.4f} kOhm  units run (unitrc)")
    p(f"  C_u          {c_u * 1e15:10.3f} fF    units run (unitrc)")
    p(f"  C(4)         {c4 * 1e15:10.2f} fF    (13 + 4)·C_u")
    p(f"  vth          {m['vth_v'] * 1e3:10.3f} mV    VDD·16/32 (the ladder)")
    p(f"  ichg ideal   {m['ichg_ideal_a'] * 1e6:10.5f} uA    VDD/(32·R_u)")
    p(f"  V_os         {v_os * 1e3:10.4f} mV    comparator run (slow ramp, mean of the trip points)")
    for s, h in zip("ab", m["halves"]):
        S = s.upper()
        p(f"  ramp {S}: ichg {h['ichg_a'] * 1e6:.5f} uA ({100 * (h['ichg_a'] / m['ichg_ideal_a'] - 1):+.3f} % of ideal), "
          f"C_p {h['c_p_f'] * 1e15:.2f} fF, V_0 {h['v0_v'] * 1e3:+.4f} mV  (whole-circuit run)")
        p(f"          t_d {h['t_d_s'] * 1e9:.3f} ns (comparator run; in the whole circuit "
          f"{o[f'td_circuit_{s}_s'] * 1e9:.3f} ns), ramp {h['ramp_s'] * 1e6:.5f} us "
          f"(in the whole circuit {o[f'ramp_{s}_s'] * 1e6:.5f} us to the tap's vth "
          f"{o[f'v1_{s}_v'] * 1e3:.3f} mV)")
    p(f"  T_ideal      {m['period_ideal_s'] * 1e6:10.5f} us    4·8·17·R_u·C_u = 544·R_u·C_u")
    p(f"  T_model      {m['period_s'] * 1e6:10.5f} us    sum of the two halves")
    p(f"  T transistor {t_tr * 1e6:10.5f} us    whole-circuit run, four periods (not a model input; "
      f"they agree within {spread:.3f} %)")
    p(f"  R_u for 5.00 us {r_5us / 1e3:7.4f} kOhm  the model solved for T = 5.00 us at this corner "
      f"(ichg as 1/R_u, the rest as above)")
    p("  note: C_p and ichg come from the whole circuit's ramps (charge over swing, charge over")
    p("  time), so together they carry each ramp's duration up to the tap's vth; the model's own")
    p("  parts are vth = VDD/2, V_os and t_d from the comparator run, and T as two ramps and two")
    p("  delays. The transistors' T is compared, never used.")
    p("error budget, each term alone against T_ideal (% of T_ideal):")
    for term, v in m["budget_pct"].items():
        p(f"  {term:8s} {v:+8.4f} %")
    p("mismatch, sigma of T at code 4 from its terms (the kit's coefficients, the cells' sizes):")
    for line in sig_how:
        p(f"  {line}")
    p("  each term's sigma(T)/T through the period's equation (both halves, both comparators):")
    for term, label in (("comparators", "comparators' V_os (two, independent)"),
                        ("ladder_string", "ladder (32 R_u) and string (8 R_u)"),
                        ("banks", "banks' C_u (17 a bank)"),
                        ("ota", "OTA's offset through ichg (chopped: second order)"),
                        ("period", "T, all terms (RSS)"),
                        ("replica", "the unit-RC replica (16 R_u, one C_u)"),
                        ("t_over_rc", "T/(R_u·C_u), as the mismatch row")):
        p(f"    {label:52s} {sig[term]:.4f} %")
    p(f"  sigma_model_pct {sig['t_over_rc']:.3f} % against the transistors' "
      f"{SIGMA_TRANSISTOR_PCT:.2f} %: transistor figure from the {SIGMA_TRANSISTOR_RUN}")
    p("jitter, cycle-to-cycle, from the noise terms: per-crossing noise voltages from the "
      f"{JITTER_RUN}:")
    p(f"  ichg {JIT_ICHG_V * 1e3:.3f} mV (inside the taps' figure), taps (ichg and vth together) "
      f"{JIT_TAPS_V * 1e3:.3f} mV, comparator {JIT_CMP_V * 1e3:.3f} mV; slope {slope * 1e-6:.5f} V/us "
      f"and T from this run's model")
    p(f"  sigma_J = 2·sqrt(v_taps² + v_cmp²)/slope = {am.jitter_cc_s(JIT_TAPS_V, JIT_CMP_V, slope) * 1e9:.4f} ns")
    p(f"  jitter_model_pct {jit:.4f} % against the jitter bench's {JITTER_TRANSISTOR_PCT:.3f} %: the "
      f"noise voltages and that figure from the {JITTER_RUN}" + ("" if corner == "tt" else
      f" (tt's noise; this corner is {corner})"))
    p("area (model/area.py):")
    for name, a, how in parts:
        p(f"  {name:14s} {a:11.1f} um2  {how}")
    p(f"run times: " + ", ".join(f"{n} {t:.0f} s" for n, t in times.items())
      + f", whole bench {time.time() - t_start:.0f} s")
    # the figures (rows model_match and area, and the terms)
    p(f"period_model_us = {m['period_s'] * 1e6:.6f}")
    p(f"period_transistor_us = {t_tr * 1e6:.6f}")
    for term, v in m["budget_pct"].items():
        p(f"budget_{term.lower()}_pct = {v:.5f}")
    p(f"r_u_for_5us_kohm = {r_5us / 1e3:.5f}")
    p(f"td_a_ns = {figures['t_d_a_s'] * 1e9:.4f}")
    p(f"td_b_ns = {figures['t_d_b_s'] * 1e9:.4f}")
    p(f"v_os_mv = {v_os * 1e3:.5f}")
    p(f"sigma_model_pct = {sig['t_over_rc']:.5f}")
    p(f"jitter_model_pct = {jit:.5f}")
    p(f"period_err_pct = {err:.5f}")
    p(f"area_total_um2 = {a_total:.1f}")

    record = {
        "bench": "model", "corner": corner,
        "process": os.environ.get("SIGNOFF_PROCESS"), "vdd": vdd,
        "temp": os.environ.get("SIGNOFF_TEMP"),
        "written": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "folder": folder, "netlist": netlist,
        "figures": figures, "period_model_s": m["period_s"], "period_transistor_s": t_tr,
        "period_ideal_s": m["period_ideal_s"], "period_err_pct": err,
        "budget_pct": m["budget_pct"], "area_total_um2": a_total,
        "sigma_inputs": sig_in, "sigma_pct": sig, "sigma_transistor_pct": SIGMA_TRANSISTOR_PCT,
        "sigma_transistor_run": SIGMA_TRANSISTOR_RUN, "jitter_model_pct": jit,
        "jitter_inputs_v": {"ichg": JIT_ICHG_V, "taps": JIT_TAPS_V, "cmp": JIT_CMP_V},
        "jitter_transistor_pct": JITTER_TRANSISTOR_PCT, "jitter_run": JITTER_RUN, "osc_step_s": OSC_STEP_S,
        "area_parts_um2": {n: a for n, a, _ in parts}, "run_times_s": times,
    }
    with open(os.path.join(folder, "model.json"), "w") as f:
        json.dump(record, f, indent=1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, am.ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
