appraise-rc capbank: capacitance per code, parasitics, reset and leakage
* Three copies of the bank, each on ideal sources:
*  xcb  the capacitance of bank A at each code: va released from reset (phib falls at
*       100 ns), then a constant ichg into va from 200 ns; C = ichg*(t(vth) - 200 ns)/(vth - V0),
*       V0 = va at 200 ns (the reset's release pedestal). vth = VDD/2, as the ladder gives.
*       A lone C_u charged by ichg/20 over the same swing gives C_u in the same run;
*       extra = C(code) - (13 + code) C_u is what the bank adds that is not C_u;
*       ratio_4_0 = C(code 4)/C(code 0), 17/13 for a bank of bare units.
*  xcbb bank B the same way (phi and phib exchanged, ichg into vb): cb_code{N}_ff, ratio_b_4_0;
*       bank B is drawn as bank A mirrored, so the two should agree (ratio_worst_4_0 shows it).
*  xrs  the reset: bank A at code 7 starts at vth + 0.1 V; phib high for 2 us from 100 ns.
*  xlk  the leakage: reset off, code 0 (every bit off, its top plates held at vss), va forced
*       to 1.0 V from 10 ns; the current into va after 1 us is the reset's and the off series
*       switches' leakage. The figure is meant at ff_hot (vth 0.99 V there). At 1.62 V, 1.0 V
*       lies above vth (0.81 V), where the fixed groups' always-on switches barely conduct, so
*       leak_na there also holds those groups' slow charging (0.90 nA at ss_cold).
*  ratio_worst_4_0: of ratio_4_0 (A) and ratio_b_4_0 (B), the one further from 17/13.
*  sw_drop_pct: the series switch's drop at the ramp's top, at code 7 on bank A: when va
*       crosses vth, vth less the top plates of bit 2's lower-row pair (xcb.a21, two units
*       behind two fingers) and of bit 0 (xcb.a0, one unit behind one finger), the larger,
*       in % of vth. Each unit draws ichg/20 there, so this is the drop of every unit's
*       switch. The architecture allows 0.05 % at ss_cold (1.62 V): at a 1.62 V supply
*       the bench fails above it.
.param ichg = 1.27u
vvdd vdd 0 {vdd}
* ---- capacitance, code set by the loop below
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vphib phib 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vphi  phi  0 pwl(0 0 50n 0 50.2n {vdd})
ichg 0 va pwl(0 0 200n 0 200.1n {ichg})
xcb vdd 0 phi phib c0 c1 c2 va vb capbank
ichgb 0 vbb pwl(0 0 200n 0 200.1n {ichg})
xcbb vdd 0 phib phi c0 c1 c2 vab vbb capbank
iref 0 cr pwl(0 0 200n 0 200.1n {ichg/20})
xcref cr 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
rcr cr 0 1e15
*    holds the lone C_u at 0 V for the operating point (1 fA at 1 V: no error)
* ---- reset of C(code 7) from vth + 0.1 V
vphibr phibr 0 pwl(0 0 100n 0 100.2n {vdd} 2100n {vdd} 2100.2n 0)
vphir  phir  0 pwl(0 {vdd} 100n {vdd} 100.2n 0 2099.8n 0 2100n {vdd})
xrs vdd 0 phir phibr vdd vdd vdd var vbr capbank
.ic v(var) = {vdd/2 + 0.1}
* ---- leakage at va = 1.0 V, reset off, all bits off
vlk val 0 pwl(0 0 10n 0 20n 1.0)
xlk vdd 0 vdd 0 0 0 0 val vbl capbank
.csparam vddv={vdd}
.save v(va) v(vbb) v(cr) v(var) v(vdd) i(vlk) v(xcb.a21) v(xcb.a0)
.control
set num_threads=1
let ichgv = 1.27e-6
* the same ichg as .param ichg: params do not reach .control)
let cmax = 0
let cmin = 1
let c0v = 0
let c4v = 0
let cb0v = 0
let cb4v = 0
let code = 0
while code < 8
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  * the code pins at the corner's supply (review R14: they were at 1.8 V at every corner)
  let vb0 = b0*vddv
  let vb1 = b1*vddv
  let vb2 = b2*vddv
  alter vc0 dc = $&vb0
  alter vc1 dc = $&vb1
  alter vc2 dc = $&vb2
  * 5 us: C(code 7) at ff_hot_highrc (cap high, vth 0.99 V) crosses at about 4.1 us
  tran 0.2n 5u 0 2n
  let vthv = v(vdd)[0]/2
  let tva = -1
  let tcr = -1
  meas tran tva when v(va)=$&vthv cross=1
  meas tran tcr when v(cr)=$&vthv cross=1
  let tvb = -1
  meas tran tvb when v(vbb)=$&vthv cross=1
  * each crossing must lie after the current starts at 200 ns (review R14: unchecked before)
  if tva le 200n or tcr le 200n or tvb le 200n
    echo "error: code $&code: a ramp (va, vb or the lone C_u) did not cross vth after 200 ns"
    quit 1
  end
  meas tran vb0 find v(vbb) at=199n
  meas tran v0 find v(va) at=199n
  meas tran vcr0 find v(cr) at=199n
  let cu = (ichgv/20)*(tcr - 200n)/(vthv - vcr0)
  let cva = ichgv*(tva - 200n)/(vthv - v0)
  let extra = cva - (13 + code)*cu
  let cff = cva*1e15
  set cs = "$&code"
  echo "c_code{$cs}_ff = $&cff"
  let cvb = ichgv*(tvb - 200n)/(vthv - vb0)
  let cbff = cvb*1e15
  echo "cb_code{$cs}_ff = $&cbff"
  let eff = extra*1e15
  echo "extra_code{$cs}_ff = $&eff"
  if code = 0
    let v0mv = v0*1e3
    echo "v0_code0_mv = $&v0mv"
    let cuff = cu*1e15
    echo "c_unit_ff = $&cuff"
    meas tran vr_on find v(var) at=2099n
    meas tran vr_off find v(var) at=2200n
    let t_rst = -1
    meas tran t_rst when v(var)=0.01 fall=1
    if t_rst le 100n
      echo "error: the reset never pulled C(code 7) below 10 mV"
      quit 1
    end
    let reset_mv = abs(vr_on)*1e3
    let reset_off_mv = vr_off*1e3
    let reset_ns = (t_rst - 100.1n)*1e9
    echo "reset_mv = $&reset_mv"
    echo "reset_release_mv = $&reset_off_mv"
    echo "reset_ns = $&reset_ns"
    meas tran ilk avg i(vlk) from=1u to=2u
    let leak_na = -ilk*1e9
    echo "leak_na = $&leak_na"
  end
  if code = 0
    let c0v = cva
    let cb0v = cvb
  end
  if code = 4
    let c4v = cva
    let cb4v = cvb
  end
  if code = 7
    let v0mv = v0*1e3
    echo "v0_code7_mv = $&v0mv"
    let v21 = -1
    let v00 = -1
    meas tran v21 find v(xcb.a21) when v(va)=$&vthv cross=1
    meas tran v00 find v(xcb.a0) when v(va)=$&vthv cross=1
    if v21 < 0 or v00 < 0
      echo "error: the bit top plates a21, a0 were not read at the crossing"
      quit 1
    end
    let d21 = 100*(vthv - v21)/vthv
    let d00 = 100*(vthv - v00)/vthv
    echo "sw_drop2_pct = $&d21"
    echo "sw_drop0_pct = $&d00"
    let dmax = d21
    if d00 > d21
      let dmax = d00
    end
    echo "sw_drop_pct = $&dmax"
    if dmax > 0.05 and vddv < 1.7
      echo "error: the series switch drops $&dmax % of vth at the ramp's top, over 0.05 % at 1.62 V"
      quit 1
    end
  end
  if extra > cmax
    let cmax = extra
  end
  if extra < cmin
    let cmin = extra
  end
  destroy all
  let code = code + 1
end
let extra_ff = cmax*1e15
echo "extra_ff = $&extra_ff"
let ratio_4_0 = c4v/c0v
echo "ratio_4_0 = $&ratio_4_0"
let ratio_b_4_0 = cb4v/cb0v
echo "ratio_b_4_0 = $&ratio_b_4_0"
let ratio_worst_4_0 = ratio_4_0
if abs(ratio_b_4_0 - 17/13) > abs(ratio_4_0 - 17/13)
  let ratio_worst_4_0 = ratio_b_4_0
end
echo "ratio_worst_4_0 = $&ratio_worst_4_0"
.endc
.end
