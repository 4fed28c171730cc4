"""appraise-rc: the model's command bench (architecture, section 4 and section 5; review R8).

    python3 model/bench.py        (signoff's [[bench]] "model"; scripts/model.py likewise)

The model predicts the period from BLOCK runs at the corner; the whole circuit is run only
to give the transistors' period, which is compared with the prediction and never used.
Every deck goes through $SIGNOFF_HEADER (the kit's models for the corner, the unit devices)
and $SIGNOFF_NETLIST (the cells, the drawn ones extracted), written at run time into
$SIGNOFF_DIR. Nothing of top/appraise_rc.spice is simulated in a block run: the top's route
capacitors (cwa, cwb on the ramp nodes; csa, csb on the sensed plates; cwr, cws on the
latch's inputs) are read as text.

    T = 2·[(C(code) + C_p)·(vth + V_os − V_0)/ichg + t_d]   (halves A and B, each its own)

Each input and the block run it comes from:

  R_u, C_u   units.sp: the unit-RC replica (cells/units.spice, unitrc): R_u = V/I of four
             strings of four R_u, C_u from the current that a 10 V/us ramp draws
  C(code)    (13 + code)·C_u
  vth        VDD·16/32, the ladder (the vtoi run prints the ladder's own tap beside it)
  ichg       vtoi.sp: the vtoi cell with the bias cell, DC sweeps of the held ramp pin, va
             with phi high and vb with phib high (the chopped OTA and the swapped mirror in
             each phase), over V_0 … vth + V_os; ichg = (vth + V_os − V_0)/∫ dv/I(v), the
             constant current that charges a constant C over that range in the same time
             (I moves by a few 0.01 % over the ramp at tt)
  C_p        the sum of four parts, each over the ramp's swing:
             - capbank.sp: the extracted bank A and bank B at each code, their reset released
               by the latch's phases and a constant current into the ramp node until the
               sensed plates (sa, sb) cross vth: C_bank = I·(t_x − t_0)/(vth − V_0); the
               bank's part is C_bank − C(code)
             - cmpq.sp: the comparator cell with the bias cell on an ideal ramp from 0 to vth
               at the model's slope (the bank's C and ichg): the charge its input draws
             - jct.sp: the steering cascode alone (pfet_01v8_lvt as xca/xcb in
               cells/vtoi.spice, its size and junctions read from there), gate on the bias
               cell's vcas, source fed ichg, drain ramped up and down between 0 and vth: the
               charge its drain draws, from the two ramps' difference
             - the top's route capacitors on the ramp node and the sensed plates, cwa + csa
               (A) and cwb + csb (B), read as text
  V_0        capbank.sp: the ramp's straight line (100 and 200 ns after the reset opens)
             taken back to the moment the reset opens (the other phase's fall), with the
             phases made by the srlatch cell from set and reset pulses, and ichg into each
             ramp node shared between the two in the overlap (I·phi/(phi + phib))
  V_os       cmpos.sp: the comparator with the bias cell on a slow ramp up and down
             (2 mV/us), the mean of the two trip points
  t_d        cmp_cN.sp: comparators A and B with the bias cell and the latch, each driven
             by an ideal ramp from its V_0 at the slope the model gives, ichg/(C(code) + C_p),
             against vth; the crossing to the latch's swap, less V_os/slope; the capbank
             loads phi and phib as at that code, the top's cwr and cws the latch's inputs

The whole circuit (osc.sp, top/appraise_rc.spice at code 4 from a set latch state, 0.5 ns
steps) gives only the transistors' period over four periods and its regularity check: the
four periods within 0.5 %, each half within 5 % of T/2, else the run fails.
APPRAISE_MODEL_NO_TRANSISTOR=1 skips it (make trimproc wants the model's period alone): the
bench then says so and prints no period_err_pct, so the row model_match cannot pass on it.
APPRAISE_MODEL_CODES=all (make model) predicts codes 0 to 7 (the bank and the delay run at
each code); the default is code 4 alone. APPRAISE_MODEL_JOBS (default 2) is how many
ngspice runs go at once (one thread each).

It prints each term with its run, T_model beside the transistors' T, period_err_pct =
100·|T_model/T − 1| (row model_match), the error budget by term (each from the block runs),
the mismatch σ from its terms (the kit's coefficients and the cells' sizes) beside the
sign-off run's mismatch figure, the jitter from the jitter bench's per-crossing noise
voltages beside its figure (both named as runs of their own, not this one), and
area_total_um2 (row area; model/area.py). All figures go also to $SIGNOFF_DIR/model.json.
It exits non-zero when a run fails or a figure is missing.
"""
import concurrent.futures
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
# The whole-circuit deck's largest step and print step: 1 ns with trtol = 1, as the osc bench
# (at ngspice's default trtol, 7, a latch's flip fell inside one 1 ns step and the deck swapped
# falsely; review R18): T within 0.005 % of 0.25 ns at each locked corner (design failures).
OSC_STEP_S = 1e-9
# The vtoi run's DC sweep of the held ramp pin: from 20 mV below VSS to 100 mV above vth, in
# 5 mV steps (the ramp's range V_0 … vth + V_os lies inside it at every corner).
SWEEP_LO_V, SWEEP_ABOVE_VTH_V, SWEEP_STEP_V = -0.02, 0.10, 0.005
# The capbank run: V_0 from the ramp's line 100 and 200 ns after the reset opens.
V0_T1_S, V0_T2_S = 100e-9, 200e-9
# ngspice's start-up file as signoff writes it for its own runs (known traps: signoff).
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
FIG = re.compile(r"^\s*(m_[A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")
TOP = os.path.join(ROOT, "top", "appraise_rc.spice")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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


def spice_number(text):
    """A SPICE value with its suffix (6f, 5meg, 1.2e-15), as a float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise BenchError(f"'{text}' is not a SPICE value")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def route_figures(path=TOP):
    """The top netlist's route capacitors, read as text: {'cwa': F, 'cwb': F, 'csa': F,
    'csb': F, 'cwr': F, 'cws': F}.

    Each must be one capacitor from its node to vss (va, vb, sa, sb, r, s); a missing or other one
    fails the bench (the model would leave out a load it does not see)."""
    if not os.path.isfile(path):
        raise BenchError(f"missing {path} (for the route figures)")
    with open(path) as f:
        text = f.read()
    out = {}
    for name, node in (("cwa", "va"), ("cwb", "vb"), ("csa", "sa"), ("csb", "sb"),
                       ("cwr", "r"), ("cws", "s")):
        m = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.M | re.I)
        if not m:
            raise BenchError(f"{path} has no route capacitor {name}")
        if m.group(1).lower() != node or m.group(2).lower() != "vss":
            raise BenchError(f"{path}: {name} is not from {node} to vss")
        out[name] = spice_number(m.group(3))
    return out


def device_line(cell_file, inst):
    """The instance line of one device of a cell file (its model and sizes), as text."""
    path = os.path.join(ROOT, "cells", cell_file)
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path) as f:
        m = re.search(rf"^{inst}\s.*$", f.read(), re.M | re.I)
    if not m:
        raise BenchError(f"cells/{cell_file} has no device {inst}")
    return m.group(0)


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


# --- the vtoi block: I(v) of the held ramp pin in each phase --------------------------------
VTOI_CONTROL = r"""
.control
op
let x = v(vth)
echo "m_vth_tap_v = $&x"
dc vva @lo@ @hi@ @step@
wrdata vtoi_a.dat i(vva)
alter vphi dc = 0
alter vphib dc = @vdd@
dc vvb @lo@ @hi@ @step@
wrdata vtoi_b.dat i(vvb)
echo "m_vtoi_done = 1"
.endc
.end
"""


def vtoi_deck(header, netlist, vdd):
    """vtoi with the bias cell: va swept with phi high (vb held at VSS), then vb with phib high."""
    lines = head("model: vtoi with the bias cell, DC sweeps of the ramp pins", header, netlist) + [
        "vdd vdd 0 {vdd}",
        "xb vdd 0 vdd enb vbn vbp vcas bias",
        "vphi phi 0 {vdd}",
        "vphib phib 0 0",
        "vva va 0 0",
        "vvb vb 0 0",
        "xv vdd 0 vdd enb vbp vcas phi phib va vb vth vtoi",
    ]
    hi = am.vth_v(vdd) + SWEEP_ABOVE_VTH_V
    return "\n".join(lines) + fill(VTOI_CONTROL, lo=f"{SWEEP_LO_V:g}", hi=f"{hi:.4f}",
                                   step=f"{SWEEP_STEP_V:g}", vdd=f"{vdd:g}")


def read_sweep(folder, name):
    """(v, i) of one wrdata file: the swept voltage and the current into the pin's source."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"the vtoi run wrote no {path}")
    v, i = [], []
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if len(w) != 2:
                raise BenchError(f"{path}: unparsed line '{line.strip()}'")
            v.append(float(w[0]))
            i.append(float(w[1]))
    if len(v) < 10:
        raise BenchError(f"{path} holds {len(v)} points, not a sweep")
    return v, i


# --- the steering cascode's drain: its charge over the ramp -----------------------------------
JCT_CONTROL = r"""
.control
tran 1n @tstop@ 0 2n
let qu = 0
let qd = 0
meas tran qu integ i(vdn) from=@t1@ to=@t2@
meas tran qd integ i(vdn) from=@t3@ to=@t4@
if qu eq 0 or qd eq 0
  echo "missing: the drain's charge on the ramps"
  quit 1
end
echo "m_q_up_c = $&qu"
echo "m_q_down_c = $&qd"
.endc
.end
"""


def jct_deck(header, netlist, vdd, ichg, slope):
    """The steering cascode alone: gate on the bias cell's vcas, source fed ichg, drain ramped
    0 → vth → 0 at the ramp's slope."""
    line = device_line("vtoi.spice", "xca")
    w = line.split()
    if len(w) < 6 or w[1].lower() != "va" or w[3].lower() != "po":
        raise BenchError(f"cells/vtoi.spice, xca: not 'xca va ga po vdd model ...': {line}")
    dev = " ".join(["xd", "dn", "vcas", "ps", "vdd"] + w[5:])
    vth = am.vth_v(vdd)
    t1 = 3e-6
    tr = vth / slope
    t2 = t1 + tr
    t3 = t2 + 1e-6
    t4 = t3 + tr
    tstop = t4 + 0.5e-6
    lines = head("model: the steering cascode's drain charge (xca of cells/vtoi.spice)", header, netlist) + [
        "vdd vdd 0 {vdd}",
        "xb vdd 0 vdd enb vbn vbp vcas bias",
        f"ich 0 ps {ichg:.6e}",
        dev,
        f"vdn dn 0 pwl(0 0 {t1:.6e} 0 {t2:.6e} {vth:.6e} {t3:.6e} {vth:.6e} {t4:.6e} 0)",
    ]
    return "\n".join(lines) + fill(JCT_CONTROL, tstop=f"{tstop:.4e}", t1=f"{t1:.6e}", t2=f"{t2:.6e}",
                                   t3=f"{t3:.6e}", t4=f"{t4:.6e}"), vth


# --- the comparator's input charge over the ramp ---------------------------------------------
CMPQ_CONTROL = r"""
.control
tran 1n @tstop@ 0 2n
let q = 0
meas tran q integ i(vinp) from=@t1@ to=@t2@
if q eq 0
  echo "missing: the comparator's input charge"
  quit 1
end
let q = -q
echo "m_q_cmp_c = $&q"
.endc
.end
"""


def cmpq_deck(header, netlist, vdd, slope):
    """The comparator with the bias cell, inp on an ideal ramp from VSS to vth + 50 mV (held
    at VSS for 4 us first, as a reset ramp node), inn on an ideal vth."""
    vth = am.vth_v(vdd)
    t1 = 4e-6
    t2 = t1 + vth / slope
    t3 = t1 + (vth + 0.05) / slope
    tstop = t3 + 0.3e-6
    lines = head("model: the comparator's input charge (comparator with the bias cell)", header, netlist) + [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 vdd enb vbn vbp vcas bias",
        f"vinn inn 0 {vth:.6e}",
        f"vinp inp 0 pwl(0 0 {t1:.6e} 0 {t3:.6e} {vth + 0.05:.6e})",
        "xcmp vdd 0 enb vbn vbp inp inn out comparator",
    ]
    return "\n".join(lines) + fill(CMPQ_CONTROL, tstop=f"{tstop:.4e}", t1=f"{t1:.6e}",
                                   t2=f"{t2:.6e}"), vth


# --- the capbank: C_bank(code) and V_0, with the latch's phases --------------------------------
CAPBANK_CONTROL = r"""
.control
tran 1n @tend@ 0 1n
* the latch's phases before and after each pulse: the bench proves the phase it sets
let pa0 = 9
let pb0 = 9
let pa1 = 9
let pb1 = 9
let pa2 = 9
let pb2 = 9
meas tran pa0 find v(phi) at=@tc0@
meas tran pb0 find v(phib) at=@tc0@
meas tran pa1 find v(phi) at=@tc1@
meas tran pb1 find v(phib) at=@tc1@
meas tran pa2 find v(phi) at=@tc2@
meas tran pb2 find v(phib) at=@tc2@
echo "m_phi_before_a_v = $&pa0"
echo "m_phib_before_a_v = $&pb0"
echo "m_phi_ramp_a_v = $&pa1"
echo "m_phib_ramp_a_v = $&pb1"
echo "m_phi_ramp_b_v = $&pa2"
echo "m_phib_ramp_b_v = $&pb2"
* ramp A from phib's fall (A's reset opens), ramp B from phi's fall
let t0a = -1
meas tran t0a when v(phib)=@vh@ fall=1 from=@ts@
let txa = -1
meas tran txa when v(sa)=@vth@ rise=1 from=t0a
let t0b = -1
meas tran t0b when v(phi)=@vh@ fall=1 from=@tr@
let txb = -1
meas tran txb when v(sb)=@vth@ rise=1 from=t0b
if t0a le @ts@ or txa le t0a or t0b le @tr@ or txb le t0b or t0b le txa
  echo "missing: a reset's release or a ramp's crossing of vth"
  quit 1
end
let v1a = 9
let v2a = 9
let v1b = 9
let v2b = 9
let t = t0a + @t1@
meas tran v1a find v(sa) at=t
let t = t0a + @t2@
meas tran v2a find v(sa) at=t
let t = t0b + @t1@
meas tran v1b find v(sb) at=t
let t = t0b + @t2@
meas tran v2b find v(sb) at=t
if v1a eq 9 or v2a eq 9 or v1b eq 9 or v2b eq 9
  echo "missing: a ramp's start"
  quit 1
end
echo "m_t0_a_s = $&t0a"
echo "m_tx_a_s = $&txa"
echo "m_v1_a_v = $&v1a"
echo "m_v2_a_v = $&v2a"
echo "m_t0_b_s = $&t0b"
echo "m_tx_b_s = $&txb"
echo "m_v1_b_v = $&v1b"
echo "m_v2_b_v = $&v2b"
.endc
.end
"""


def pulses(times, vdd, width=20e-9, edge=0.2e-9):
    """A PWL of logic pulses of the given width starting at the given times."""
    pts = ["0 0"]
    for t in times:
        pts += [f"{t:.6e} 0", f"{t + edge:.6e} {vdd:g}", f"{t + width:.6e} {vdd:g}",
                f"{t + width + edge:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def capbank_deck(header, netlist, vdd, ichg, c_u, code):
    """The extracted capbank at one code with the srlatch cell making its phases from set and
    reset pulses: r at 50 ns (phib high), then s and r in turn every half period h, three
    ramps of each bank; A's third ramp (from the third s) and B's third (from the third r)
    are measured, as the circuit's ramps are, in the steady swing of ramps and resets (the
    first ramp after the operating point is not held to be one of them). ichg goes into va while phi, into vb while phib,
    shared in the overlap."""
    vth = am.vth_v(vdd)
    # a half period: the bank's units and 400 fF to vth (the top-plate switched bank carries
    # 194 to 310 fF that is not C_u over the codes, capbank bench, 2026-12-23), and 60 ns on
    # (about the delay t_d); a longer h only lengthens the run
    h = (am.c_code_f(code, c_u) + 400e-15) * vth / ichg + 60e-9
    t_s = [400e-9 + 2 * k * h for k in range(3)]
    t_r = [50e-9] + [t + h for t in t_s]
    ta, tb = t_s[2], t_r[3]
    tend = tb + h
    lines = head(f"model: the capbank with the latch at code {code} (C_bank, V_0)", header, netlist) + [
        "vdd vdd 0 {vdd}",
        f"vs s 0 {pulses(t_s, vdd)}",
        f"vr r 0 {pulses(t_r, vdd)}",
        "xlat vdd 0 vdd s r phi phib osc srlatch",
        f"vc0 c0 0 {vdd * (code & 1):g}",
        f"vc1 c1 0 {vdd * ((code >> 1) & 1):g}",
        f"vc2 c2 0 {vdd * ((code >> 2) & 1):g}",
        "xcap vdd 0 phi phib c0 c1 c2 va vb sa sb capbank",
        # ichg shared between the two ramp nodes as the steering cascodes share it: all into
        # va while phi alone is high, all into vb while phib alone is high
        f"bia 0 va i={ichg:.6e}*v(phi)/max(v(phi) + v(phib), 0.1)",
        f"bib 0 vb i={ichg:.6e}*v(phib)/max(v(phi) + v(phib), 0.1)",
    ]
    return "\n".join(lines) + fill(
        CAPBANK_CONTROL, tend=f"{tend:.6e}", tc0=f"{ta - 20e-9:.6e}", tc1=f"{ta + 100e-9:.6e}",
        tc2=f"{tb + 100e-9:.6e}", vh=f"{vdd / 2:.6g}", vth=f"{vth:.6e}", ts=f"{ta - 10e-9:.6e}",
        tr=f"{tb - 10e-9:.6e}", t1=f"{V0_T1_S:.3e}", t2=f"{V0_T2_S:.3e}")


# --- the comparators with the bias cell and the latch: t_d; the comparator's offset: V_os -----
CMP_CONTROL = r"""
.control
save inpa inpb r s phi phib
tran 0.1n @tstop@ 0 0.5n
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
.endc
.end
"""


def cmp_deck(header, netlist, vdd, code, side_a, side_b, routes):
    """Comparators A and B with the bias cell and the latch, on ideal ramps at the model's slope
    from the model's V_0; the capbank loads phi and phib as at this code; the top's route
    figures cwr and cws load the latch's inputs."""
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
    pa = (f"pwl(0 {side_a['v0']:.6e} {ta0:.6e} {side_a['v0']:.6e} {tra:.6e} {vend_a:.6e} "
          f"{tra + 5e-9:.6e} 0)")
    pb = (f"pwl(0 {side_b['v0']:.6e} {tb0:.6e} {side_b['v0']:.6e} {trb:.6e} {vend_b:.6e} "
          f"{trb + 5e-9:.6e} 0)")
    lines = head(f"model: comparators with the bias cell and the latch at code {code} (t_d)",
                 header, netlist) + [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 vdd enb vbn vbp vcas bias",
        f"vinn inn 0 {vth:.6e}",
        f"vina inpa 0 {pa}",
        f"vinb inpb 0 {pb}",
        "xcmpa vdd 0 enb vbn vbp inpa inn r comparator",
        "xcmpb vdd 0 enb vbn vbp inpb inn s comparator",
        f"cwr r 0 {routes['cwr']:.4e}",
        f"cws s 0 {routes['cws']:.4e}",
        "xlat vdd 0 vdd s r phi phib osc srlatch",
        # the bank loads phi and phib as in the circuit; its ramp nodes are the ideal ramps,
        # which the bank's reset switches cannot pull, and its sensed plates follow them
        f"vc0 c0 0 {vdd * (code & 1):g}",
        f"vc1 c1 0 {vdd * ((code >> 1) & 1):g}",
        f"vc2 c2 0 {vdd * ((code >> 2) & 1):g}",
        "xcap vdd 0 phi phib c0 c1 c2 inpa inpb sna snb capbank",
        ".ic v(xlat.q)={vdd} v(xlat.qb)=0",
    ]
    return "\n".join(lines) + fill(CMP_CONTROL, tstop=f"{tstop:.4e}", vh=f"{vdd / 2:.6g}",
                                   vth=f"{vth:.6e}")


CMPOS_CONTROL = r"""
.control
save inpo outo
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


def cmpos_deck(header, netlist, vdd):
    """The comparator's static offset with the bias cell: inp from vth − 10 mV to vth + 10 mV
    and back at 2 mV/us (as the comparator bench), the mean of the two trip points."""
    vth = am.vth_v(vdd)
    rate, span, t_up0 = 2e3, 0.010, 1e-6
    t_dn0 = t_up0 + 2 * span / rate
    toff = t_dn0 + 2 * span / rate + 0.5e-6
    po = (f"pwl(0 {vth - span:.6e} {t_up0:.6e} {vth - span:.6e} {t_dn0:.6e} {vth + span:.6e} "
          f"{t_dn0 + 2 * span / rate:.6e} {vth - span:.6e})")
    lines = head("model: the comparator's offset (comparator with the bias cell)", header, netlist) + [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 vdd enb vbn vbp vcas bias",
        f"vinn inn 0 {vth:.6e}",
        f"vino inpo 0 {po}",
        "xcmpo vdd 0 enb vbn vbp inpo inn outo comparator",
    ]
    return "\n".join(lines) + fill(CMPOS_CONTROL, toff=f"{toff:.4e}", vh=f"{vdd / 2:.6g}",
                                   vth=f"{vth:.6e}", t_up0=f"{t_up0:.4e}", t_dn0=f"{t_dn0:.4e}",
                                   vlo=f"{vth - span:.6e}", vhi=f"{vth + span:.6e}", rate=f"{rate:g}")


# --- the whole circuit: the transistors' period only (compared, never used) -------------------
OSC_CONTROL = r"""
.control
save v(osc) v(xdut.sa) v(xdut.sb) v(xdut.phi) v(xdut.phib) v(xdut.vth)
tran @step@ @tstop@ 0 @step@
let t1 = -1
let t5 = -1
meas tran t1 when v(osc)=@vh@ fall=1
meas tran t5 when v(osc)=@vh@ fall=5
if t1 le 0 or t5 le t1
  echo "missing: five falling edges of osc"
  quit 1
end
let period = (t5 - t1)/4
echo "m_period_s = $&period"
* each of the four periods, for the bench's check that they agree
let r3 = -1
let r4 = -1
let r5 = -1
meas tran r3 when v(osc)=@vh@ fall=2
meas tran r4 when v(osc)=@vh@ fall=3
meas tran r5 when v(osc)=@vh@ fall=4
if r3 le t1 or r4 le r3 or r5 le r4 or t5 le r5
  echo "missing: falling edges 2 to 4 of osc"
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
* each half: from the reset's release to the ramp's crossing of the tap, and on to the swap
foreach k 1 2
  if $k eq 1
    set side = a
    set ph = phib
    set oth = phi
  else
    set side = b
    set ph = phi
    set oth = phib
  end
  let tq = -1
  meas tran tq when v(xdut.$ph)=@vh@ fall=3
  let tx = -1
  meas tran tx when v(xdut.s{$side})=v(xdut.vth) rise=1 from=tq
  let tn = -1
  meas tran tn when v(xdut.$oth)=@vh@ fall=1 from=tx
  if tq le 0 or tx le tq or tn le tx
    echo "missing: the third ramp of v$side, its crossing or the swap after it"
    quit 1
  end
  let tr = tx - tq
  let td = tn - tx
  echo "m_ramp_{$side}_s = $&tr"
  echo "m_td_circuit_{$side}_s = $&td"
end
.endc
.end
"""


def osc_deck(header, netlist, tstop, vdd):
    lines = head("model: the whole circuit at code 4 (the transistors' period)", header, netlist) + [
        f".include {TOP}",
        "vdd vdd 0 {vdd}",
        # code 4: c2 high, c1 and c0 low
        "vc0 c0 0 0",
        "vc1 c1 0 0",
        "vc2 c2 0 {vdd}",
        "xdut vdd 0 vdd c0 c1 c2 osc appraise_rc",
        ".options trtol=1",
        # a set latch state: q high, A ramps, B held (review B5), both ramps at vss
        ".ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.sa)=0 v(xdut.sb)=0",
    ]
    return "\n".join(lines) + fill(OSC_CONTROL, tstop=f"{tstop:.4e}", vh=f"{vdd / 2:.6g}",
                                   step=f"{OSC_STEP_S:.3g}")


# --- mismatch and jitter: the inputs and the transistor figures they are printed against ---------
# The kit whose mismatch the sign-off run samples: the combined models ($SIGNOFF_HEADER
# includes them), each device's σ in the form coefficient/sqrt(W·L·mult).
KIT_GLOBAL = os.path.join("sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
KIT_RES = os.path.join("sky130A", "libs.tech", "combined", "continuous", "models_resistors.spice")
# The transistor figure of the mismatch row: the bench cannot run 40 samples itself.
SIGMA_TRANSISTOR_PCT = 0.26
SIGMA_TRANSISTOR_RUN = ("whole sign-off run of 4f5dc89 (2026-12-23), osc bench, row mismatch (sigma/mean "
                        "of T/(R_u·C_u) 0.0026, tt, 40 fixed seeds), not this run")
# The jitter bench's per-crossing noise voltages and its figure (benches/jitter.sp in the whole
# sign-off run of 4f5dc89, tt, 2026-12-23): taken as named inputs, not run here.
JITTER_RUN = "jitter bench in the whole sign-off run of 4f5dc89, tt, 2026-12-23, not this run"
JIT_ICHG_V, JIT_TAPS_V, JIT_CMP_V, JITTER_TRANSISTOR_PCT = 0.2431e-3, 0.2461e-3, 0.2649e-3, 0.0403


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
    line = device_line(cell_file, inst)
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


def parse_codes(raw):
    """APPRAISE_MODEL_CODES: empty or '4' (code 4 alone), 'all' (0 to 7), or a list '0,4,7'."""
    if raw in (None, "", "4"):
        return [CODE]
    if raw == "all":
        return list(am.CODES)
    try:
        codes = sorted({int(c) for c in raw.split(",")})
    except ValueError:
        raise BenchError(f"APPRAISE_MODEL_CODES={raw!r}: give 'all' or codes such as 0,4,7") from None
    for c in codes:
        if c not in am.CODES:
            raise BenchError(f"APPRAISE_MODEL_CODES: code {c} lies outside 0 to 7")
    if CODE not in codes:
        codes = sorted(codes + [CODE])
    return codes


class Runner:
    """The bench's ngspice runs, at most `jobs` at once (one thread each)."""

    def __init__(self, folder, jobs):
        self.folder = folder
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.times = {}

    def submit(self, name, text, timeout=1200):
        return self.pool.submit(self._run, name, text, timeout)

    def _run(self, name, text, timeout):
        figs, t = run_deck(self.folder, name, text, timeout)
        self.times[name] = t
        return figs

    def run_all(self, decks):
        """{name: figures} of several decks run together; the first failure fails the bench."""
        futs = {n: self.submit(n, t) for n, t in decks.items()}
        return {n: f.result() for n, f in futs.items()}


def main():
    t_start = time.time()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    folder = env("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(env("SIGNOFF_VDD"))
    codes = parse_codes(os.environ.get("APPRAISE_MODEL_CODES"))
    skip_tr = os.environ.get("APPRAISE_MODEL_NO_TRANSISTOR", "") == "1"
    try:
        jobs = int(os.environ.get("APPRAISE_MODEL_JOBS", "2"))
    except ValueError:
        raise BenchError("APPRAISE_MODEL_JOBS must be a whole number") from None
    if jobs < 1:
        raise BenchError("APPRAISE_MODEL_JOBS must be 1 or more")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise BenchError(f"missing {p}")
    with open(netlist) as f:
        net_text = f.read()
    for cell in ("bias", "vtoi", "capbank", "comparator", "srlatch"):
        if not re.search(rf"^\.subckt\s+{cell}\s", net_text, re.M | re.I):
            raise BenchError(f"$SIGNOFF_NETLIST has no subcircuit {cell}: list it in the bench's cell")
    if re.search(r"^\.subckt\s+appraise_rc\s", net_text, re.M | re.I):
        raise BenchError("$SIGNOFF_NETLIST holds the top appraise_rc: the block runs must not see it")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    routes = route_figures()
    run = Runner(folder, jobs)
    vth = am.vth_v(vdd)

    # 0. unit R and C (a second), then the whole circuit (compared only), started first of
    #    the rest as it is the longest run: to osc's fifth fall (about 4.5 T), 5.4 ideal
    #    periods (4.8 times 36 (13 + code) unit RC, as the osc bench)
    u = run.run_all({"units": units_deck(header, netlist)})["units"]
    r_u, c_u = need(u, ["r_unit_ohm", "c_unit_f"], "the units run")
    osc_future = None
    if not skip_tr:
        tstop = 5.4 * am.period_ideal_s(CODE, r_u, c_u)
        osc_future = run.submit("osc", osc_deck(header, netlist, tstop, vdd))

    # 1. the vtoi block's I(v) in each phase; the comparator's offset
    s1 = run.run_all({"vtoi": vtoi_deck(header, netlist, vdd), "cmpos": cmpos_deck(header, netlist, vdd)})
    (vth_tap,) = need(s1["vtoi"], ["vth_tap_v"], "the vtoi run")
    v_os, hyst = need(s1["cmpos"], ["v_os_v", "hyst_v"], "the comparator's offset run")
    sweep = {"a": read_sweep(folder, "vtoi_a.dat"), "b": read_sweep(folder, "vtoi_b.dat")}
    # a first ichg (at VSS … vth) for the decks that need a current or a slope before V_0
    ichg0 = am.ichg_mean_a(*sweep["a"], 0.0, vth)
    slope0 = ichg0 / am.c_code_f(CODE, c_u)

    # 2. the bank at each code (C_bank, V_0), the cascode's drain, the comparator's input
    decks = {f"capbank_c{c}": capbank_deck(header, netlist, vdd, ichg0, c_u, c) for c in codes}
    jtext, _ = jct_deck(header, netlist, vdd, ichg0, slope0)
    qtext, _ = cmpq_deck(header, netlist, vdd, slope0)
    decks.update({"jct": jtext, "cmpq": qtext})
    s2 = run.run_all(decks)
    q_up, q_dn = need(s2["jct"], ["q_up_c", "q_down_c"], "the cascode's run")
    c_jct = am.charge_up_down_c(q_up, q_dn) / vth
    (q_cmp,) = need(s2["cmpq"], ["q_cmp_c"], "the comparator's input charge run")
    c_cmp = q_cmp / vth
    bank, phases = {}, {}
    for c in codes:
        f = s2[f"capbank_c{c}"]
        phases[c] = need(f, ["phi_before_a_v", "phib_before_a_v", "phi_ramp_a_v", "phib_ramp_a_v",
                             "phi_ramp_b_v", "phib_ramp_b_v"], f"the capbank run at code {c}")
        bank[c] = {}
        for s in "ab":
            t0, tx, v1, v2 = need(f, [f"t0_{s}_s", f"tx_{s}_s", f"v1_{s}_v", f"v2_{s}_v"],
                                  f"the capbank run at code {c}")
            v0 = am.intercept_v(t0, t0 + V0_T1_S, v1, t0 + V0_T2_S, v2)
            c_bank = am.c_from_ramp_f(ichg0, tx - t0, vth - v0)
            cp = am.c_p_f(c_bank, am.c_code_f(c, c_u), c_cmp, c_jct, routes["cw" + s] + routes["cs" + s])
            ichg = am.ichg_mean_a(*sweep[s], v0, vth + v_os)
            bank[c][s] = {"v0": v0, "c_bank": c_bank, "c_p": cp, "ichg": ichg,
                          "slope": ichg / (am.c_code_f(c, c_u) + cp)}

    # 3. the comparators' delay with the latch at each code's slope
    s3 = run.run_all({f"cmp_c{c}": cmp_deck(header, netlist, vdd, c, bank[c]["a"], bank[c]["b"], routes)
                      for c in codes})
    halves_of, t_model = {}, {}
    for c in codes:
        tda, tdb = need(s3[f"cmp_c{c}"], ["tdraw_a_s", "tdraw_b_s"], f"the comparator run at code {c}")
        for s, td in zip("ab", (tda, tdb)):
            # t_d from the crossing of vth + V_os: the raw delay less the offset's share
            bank[c][s]["t_d"] = td - v_os / bank[c][s]["slope"]
            bank[c][s]["t_d_raw"] = td
        halves_of[c] = [{"c_p_f": bank[c][s]["c_p"], "v_os_v": v_os, "v0_v": bank[c][s]["v0"],
                         "ichg_a": bank[c][s]["ichg"], "t_d_s": bank[c][s]["t_d"]} for s in "ab"]
        t_model[c] = am.period_s(c, c_u, vdd, halves_of[c])

    # 4. the transistors' period (compared, never used)
    o = None
    if osc_future is not None:
        o = osc_future.result()
        need(o, ["period_s"] + [f"{n}_{s}_s" for s in "ab" for n in ("ramp", "td_circuit")],
             "the whole-circuit run")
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
    run.pool.shutdown()

    b4 = bank[CODE]
    figures = {
        "r_unit_ohm": r_u, "c_unit_f": c_u, "vdd_v": vdd, "v_os_v": v_os,
        "t_d_a_s": b4["a"]["t_d"], "t_d_b_s": b4["b"]["t_d"],
        "c_p_a_f": b4["a"]["c_p"], "c_p_b_f": b4["b"]["c_p"],
        "v0_a_v": b4["a"]["v0"], "v0_b_v": b4["b"]["v0"],
        "ichg_a_a": b4["a"]["ichg"], "ichg_b_a": b4["b"]["ichg"],
    }
    m = am.evaluate(figures, CODE)
    halves = am.inputs(figures)[1]
    t_tr = o["period_s"] if o else None
    err = am.period_err_pct(m["period_s"], t_tr) if o else None
    parts, a_total = area.area_parts_um2()
    r_5us = am.r_u_for_period_ohm(5.00e-6, CODE, r_u, c_u, vdd, halves)
    sig_in, sig_how = mismatch_inputs(r_u)
    sig = am.sigma_budget_pct(CODE, c_u, vdd, halves, **sig_in)
    slope = am.ramp_slope_v_s(CODE, c_u, halves)
    jit = am.jitter_cc_pct(JIT_TAPS_V, JIT_CMP_V, slope, m["period_s"])
    i_move = {s: 100 * (max(sweep[s][1]) / min(sweep[s][1]) - 1) for s in "ab"}

    p = print
    p(f"model at corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {vdd:g} V, "
      f"{os.environ.get('SIGNOFF_TEMP', '?')} C), code {CODE}; netlists from $SIGNOFF_NETLIST; "
      f"every input from a block run")
    p("terms (each from the block run named):")
    p(f"  R_u          {r_u / 1e3:10.4f} kOhm  units run (unitrc)")
    p(f"  C_u          {c_u * 1e15:10.3f} fF    units run (unitrc)")
    p(f"  C(4)         {m['c_code_f'] * 1e15:10.2f} fF    (13 + 4)·C_u")
    p(f"  vth          {m['vth_v'] * 1e3:10.3f} mV    VDD·16/32 (the ladder; the vtoi run's tap "
      f"{vth_tap * 1e3:.3f} mV)")
    p(f"  ichg ideal   {m['ichg_ideal_a'] * 1e6:10.5f} uA    VDD/(32·R_u)")
    p(f"  V_os         {v_os * 1e3:10.4f} mV    comparator offset run (slow ramp, mean of the trip "
      f"points; hysteresis {hyst * 1e3:.3f} mV)")
    p(f"  C_cmp        {c_cmp * 1e15:10.3f} fF    comparator input charge run ({q_cmp * 1e15:.2f} fC "
      f"from VSS to vth)")
    p(f"  C_jct        {c_jct * 1e15:10.3f} fF    steering cascode run (its drain's charge, VSS to vth)")
    p(f"  C_route      {(routes['cwa'] + routes['csa']) * 1e15:.2f} fF (A), "
      f"{(routes['cwb'] + routes['csb']) * 1e15:.2f} fF (B)  "
      f"top/appraise_rc.spice's cwa + csa, cwb + csb, read as text")
    ph = phases[CODE]
    p(f"  the capbank run's phases as the latch made them (code {CODE}; the deck fails otherwise): "
      f"phi/phib before A's ramp {ph[0]:.2f}/{ph[1]:.2f} V, during A's {ph[2]:.2f}/{ph[3]:.2f} V, "
      f"during B's {ph[4]:.2f}/{ph[5]:.2f} V")
    for s, h in zip("ab", m["halves"]):
        S = s.upper()
        bs = b4[s]
        p(f"  ramp {S}: ichg {h['ichg_a'] * 1e6:.5f} uA ({100 * (h['ichg_a'] / m['ichg_ideal_a'] - 1):+.3f} % "
          f"of ideal; vtoi run, {'phi' if s == 'a' else 'phib'} high, I moves {i_move[s]:.3f} % over "
          f"the sweep)")
        p(f"          C_bank {bs['c_bank'] * 1e15:.2f} fF (capbank run; its own part "
          f"{(bs['c_bank'] - m['c_code_f']) * 1e15:.2f} fF), C_p {h['c_p_f'] * 1e15:.2f} fF, "
          f"V_0 {h['v0_v'] * 1e3:+.4f} mV (capbank run with the latch)")
        line = (f"          t_d {h['t_d_s'] * 1e9:.3f} ns (comparator run at {bs['slope'] * 1e-6:.5f} V/us; "
                f"raw {bs['t_d_raw'] * 1e9:.3f} ns), ramp {h['ramp_s'] * 1e6:.5f} us")
        if o:
            line += (f"; the transistors' half: ramp {o[f'ramp_{s}_s'] * 1e6:.5f} us to the tap, "
                     f"then {o[f'td_circuit_{s}_s'] * 1e9:.3f} ns")
        p(line)
    p(f"  T_ideal      {m['period_ideal_s'] * 1e6:10.5f} us    4·8·17·R_u·C_u = 544·R_u·C_u")
    p(f"  T_model      {m['period_s'] * 1e6:10.5f} us    sum of the two halves")
    if o:
        p(f"  T transistor {t_tr * 1e6:10.5f} us    whole-circuit run, four periods (compared, not a model "
          f"input; they agree within {spread:.3f} %)")
    else:
        p("  T transistor  not run: APPRAISE_MODEL_NO_TRANSISTOR=1 (the model's period alone was asked);")
        p("               no period_err_pct is printed, so the row model_match cannot pass on this run")
    p(f"  R_u for 5.00 us {r_5us / 1e3:7.4f} kOhm  the model solved for T = 5.00 us at this corner "
      f"(ichg as 1/R_u, the rest as above)")
    if len(codes) > 1:
        p("the model at each code (the bank, V_0 and the delay run at that code; ichg over that ramp):")
        for c in codes:
            ha, hb = halves_of[c]
            p(f"  code {c}: T_model {t_model[c] * 1e6:.5f} us  (C_p A {ha['c_p_f'] * 1e15:.2f} fF, "
              f"B {hb['c_p_f'] * 1e15:.2f} fF; t_d A {ha['t_d_s'] * 1e9:.3f} ns, B {hb['t_d_s'] * 1e9:.3f} ns; "
              f"V_0 A {ha['v0_v'] * 1e3:+.3f} mV, B {hb['v0_v'] * 1e3:+.3f} mV)")
    p("error budget, each term alone against T_ideal (% of T_ideal; every term from the block runs):")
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
    p("run times: " + ", ".join(f"{n} {t:.0f} s" for n, t in sorted(run.times.items()))
      + f"; whole bench {time.time() - t_start:.0f} s ({jobs} runs at once)")
    # the figures (rows model_match and area, and the terms)
    p(f"period_model_us = {m['period_s'] * 1e6:.6f}")
    if o:
        p(f"period_transistor_us = {t_tr * 1e6:.6f}")
    for c in codes:
        if c != CODE:
            p(f"period_model_c{c}_us = {t_model[c] * 1e6:.6f}")
    for term, v in m["budget_pct"].items():
        p(f"budget_{term.lower()}_pct = {v:.5f}")
    p(f"r_u_for_5us_kohm = {r_5us / 1e3:.5f}")
    p(f"td_a_ns = {figures['t_d_a_s'] * 1e9:.4f}")
    p(f"td_b_ns = {figures['t_d_b_s'] * 1e9:.4f}")
    p(f"v_os_mv = {v_os * 1e3:.5f}")
    p(f"sigma_model_pct = {sig['t_over_rc']:.5f}")
    p(f"jitter_model_pct = {jit:.5f}")
    if o:
        p(f"period_err_pct = {err:.5f}")
    p(f"area_total_um2 = {a_total:.1f}")

    record = {
        "bench": "model", "corner": corner,
        "process": os.environ.get("SIGNOFF_PROCESS"), "vdd": vdd,
        "temp": os.environ.get("SIGNOFF_TEMP"),
        "written": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "folder": folder, "netlist": netlist, "transistor_run": bool(o),
        "figures": figures, "period_model_s": m["period_s"], "period_transistor_s": t_tr,
        "period_model_codes_s": {str(c): t_model[c] for c in codes},
        "period_ideal_s": m["period_ideal_s"], "period_err_pct": err,
        "block_figures": {"vth_tap_v": vth_tap, "hyst_v": hyst, "c_cmp_f": c_cmp, "c_jct_f": c_jct,
                          "routes_f": routes, "ichg_sweep_move_pct": i_move,
                          "bank": {str(c): bank[c] for c in codes}},
        "transistor_halves_s": ({s: [o[f"ramp_{s}_s"], o[f"td_circuit_{s}_s"]] for s in "ab"}
                                if o else None),
        "budget_pct": m["budget_pct"], "area_total_um2": a_total,
        "sigma_inputs": sig_in, "sigma_pct": sig, "sigma_transistor_pct": SIGMA_TRANSISTOR_PCT,
        "sigma_transistor_run": SIGMA_TRANSISTOR_RUN, "jitter_model_pct": jit,
        "jitter_inputs_v": {"ichg": JIT_ICHG_V, "taps": JIT_TAPS_V, "cmp": JIT_CMP_V},
        "jitter_transistor_pct": JITTER_TRANSISTOR_PCT, "jitter_run": JITTER_RUN, "osc_step_s": OSC_STEP_S,
        "area_parts_um2": {n: a for n, a, _ in parts}, "run_times_s": run.times,
    }
    with open(os.path.join(folder, "model.json"), "w") as f:
        json.dump(record, f, indent=1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, am.ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
