appraise-rc capbank: code ratios, sensed error, reset and leakage
* ichg as the product's vtoi makes it (review R20): a unitrc replica at VDD/8 across four
* R_u in series gives R_u at the string's own VDD/32 a unit; ichg = (VDD/4)/(8 R_u).
* xcb: both banks ramp at once (resets released at 100 ns, ichg from 200 ns). C(code) is
* the charge into the ramp node over the sensed node's swing from V0 (at 200 ns) to vth =
* VDD/2; a lone C_u charged by ichg/13 gives C_u, and extra = C(code) - (13 + code) C_u.
* xrs: the reset of bank A at code 7 from vth + 0.1 V, for 1.3 us (the shortest half period).
* xlk, xlk7: the leakage of bank A at code 0 (the bit switches off) and at code 7 (the holds
*       off), with the reset off, va forced to vth.
vvdd vdd 0 {vdd}
vru ru 0 {vdd/8}
xunits ru cu 0 unitrc
* the replica's C_u is not used here (xcref below is the lone C_u)
vcu cu 0 0
* ---- the ramps, code set by the loop below
vc0 c0 0 dc 0
vc1 c1 0 dc 0
vc2 c2 0 dc 0
vph ph 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xcb vdd 0 ph ph c0 c1 c2 va vb sa sb capbank
bia 0 va i = -i(vru)/4*min(max((time - 200n)/0.1n, 0), 1)
bib 0 vb i = -i(vru)/4*min(max((time - 200n)/0.1n, 0), 1)
bir 0 cr i = -i(vru)/52*min(max((time - 200n)/0.1n, 0), 1)
xcref cr 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
rcr cr 0 1e15
* ---- reset of C(code 7) from vth + 0.1 V: phib high from 100 ns to 1400 ns
vphibr phibr 0 pwl(0 0 100n 0 100.2n {vdd} 1400n {vdd} 1400.2n 0)
xrs vdd 0 0 phibr vdd vdd vdd var vbr sar sbr capbank
.ic v(var) = {vdd/2 + 0.1}
* ---- leakage at va = vth (the ramp's top), reset off, at code 0 and code 7
vlk val 0 pwl(0 0 10n 0 20n {vdd/2})
xlk vdd 0 0 0 0 0 0 val vbl sal sbl capbank
vlk7 val7 0 pwl(0 0 10n 0 20n {vdd/2})
xlk7 vdd 0 0 0 vdd vdd vdd val7 vbl7 sal7 sbl7 capbank
.csparam vddv={vdd}
.save v(va) v(vb) v(sa) v(sb) v(cr) v(var) v(sar) i(vlk) i(vlk7) i(vru)
+ v(xcb.pa00) v(xcb.pa10) v(xcb.pa11) v(xcb.pa20) v(xcb.pa21) v(xcb.pa22) v(xcb.pa23)
+ v(xcb.pb00) v(xcb.pb10) v(xcb.pb11) v(xcb.pb20) v(xcb.pb21) v(xcb.pb22) v(xcb.pb23)
.control
set num_threads=1
* vectors kept across the runs (made before any run, in the constant plot)
let iru = 0
let vthv = vddv/2
let ichgv = 0
let ca0 = 0
let cb0 = 0
let errw = 0
let r4a = 0
let r4b = 0
let code = 0
* ---- R_u and ichg from the replica
op
let iru = -i(vru)
if iru le 0
  echo "error: the unit resistor replica drew no current"
  quit 1
end
let ichgv = (vddv/4)/(8*(vddv/8)/iru)
let x = ichgv*1e6
echo "ichg_ua = $&x"
let x = (vddv/8)/iru/1e3
echo "r_unit_kohm = $&x"
destroy all
while code < 8
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  * the code pins at the corner's supply (review R14)
  let vb0 = b0*vddv
  let vb1 = b1*vddv
  let vb2 = b2*vddv
  alter vc0 dc = $&vb0
  alter vc1 dc = $&vb1
  alter vc2 dc = $&vb2
  * long enough for C_u up to 240 fF and 15 % of other charge; code 7 also holds the
  * reset (to 1.5 us) and the leakage (1 to 1.5 us)
  let tstop = 200n + 1.15*(13 + code)*240f*vthv/ichgv
  if tstop < 1.6u
    let tstop = 1.6u
  end
  set ts = $&tstop
  tran 0.2n $ts 0 2n
  let ta = -1
  let tb = -1
  let tcr = -1
  meas tran ta when v(sa)=$&vthv cross=1
  meas tran tb when v(sb)=$&vthv cross=1
  meas tran tcr when v(cr)=$&vthv cross=1
  * each crossing must lie after the current starts at 200 ns (review R14)
  if ta le 200n or tb le 200n or tcr le 200n
    echo "error: code $&code: a ramp (sa, sb or the lone C_u) did not cross vth after 200 ns"
    quit 1
  end
  let v0a = 1
  let v0b = 1
  let vcr0 = 1
  meas tran v0a find v(sa) at=199n
  meas tran v0b find v(sb) at=199n
  meas tran vcr0 find v(cr) at=199n
  if abs(v0a) > 0.1 or abs(v0b) > 0.1 or abs(vcr0) > 0.1
    echo "error: code $&code: a ramp did not start near vss"
    quit 1
  end
  let cu = (ichgv/13)*(tcr - 200n)/(vthv - vcr0)
  let cva = ichgv*(ta - 200n)/(vthv - v0a)
  let cvb = ichgv*(tb - 200n)/(vthv - v0b)
  set cs = "$&code"
  let x = cva*1e15
  echo "c_code{$cs}_ff = $&x"
  let x = cvb*1e15
  echo "cb_code{$cs}_ff = $&x"
  let x = (cva - (13 + code)*cu)*1e15
  echo "extra_code{$cs}_ff = $&x"
  let x = (cvb - (13 + code)*cu)*1e15
  echo "extra_b_code{$cs}_ff = $&x"
  if code = 0
    let ca0 = cva
    let cb0 = cvb
    let x = v0a*1e3
    echo "v0_code0_mv = $&x"
    let x = cu*1e15
    echo "c_unit_ff = $&x"
  else
    * C(k)/C(0) against (13 + k)/13
    let ra = cva/ca0
    let rb = cvb/cb0
    echo "ratio_{$cs}_0 = $&ra"
    echo "ratio_b_{$cs}_0 = $&rb"
    let ideal = (13 + code)/13
    let ea = 100*abs(ra/ideal - 1)
    let eb = 100*abs(rb/ideal - 1)
    if ea > errw
      let errw = ea
    end
    if eb > errw
      let errw = eb
    end
    if code = 4
      let r4a = ra
      let r4b = rb
    end
  end
  if code = 7
    * sensed error at the ramp's top: sa against the mean of the 20 units' plates
    let vs = -1
    meas tran vs find v(sa) at=$&ta
    let psum = 0
    foreach p pa00 pa10 pa11 pa20 pa21 pa22 pa23
      let vp = -1
      meas tran vp find v(xcb.$p) at=$&ta
      if vp < 0.5*vthv
        echo "error: plate $p not read (or not on) at the crossing"
        quit 1
      end
      let psum = psum + vp
    end
    let dra = 100*abs(vs - (13*vs + psum)/20)/vthv
    let vsb = -1
    meas tran vsb find v(sb) at=$&tb
    let psum = 0
    foreach p pb00 pb10 pb11 pb20 pb21 pb22 pb23
      let vp = -1
      meas tran vp find v(xcb.$p) at=$&tb
      if vp < 0.5*vthv
        echo "error: plate $p not read (or not on) at the crossing"
        quit 1
      end
      let psum = psum + vp
    end
    let drb = 100*abs(vsb - (13*vsb + psum)/20)/vthv
    let vra = -1
    meas tran vra find v(va) at=$&ta
    if vs < 0 or vsb < 0 or vra < 0
      echo "error: sa, sb or va not read at the crossing"
      quit 1
    end
    let x = (vra - vs)*1e3
    echo "ramp_to_sense_mv = $&x"
    echo "sw_drop_pct = $&dra"
    echo "sw_drop_b_pct = $&drb"
    * reset: C(code 7) from vth + 0.1 V, after 1.3 us of reset; then its release
    let vr_on = 1
    let vs_on = 1
    let vr_off = 1
    meas tran vr_on find v(var) at=1399n
    meas tran vs_on find v(sar) at=1399n
    meas tran vr_off find v(sar) at=1500n
    if vr_on = 1 or vs_on = 1 or vr_off = 1
      echo "error: the reset copy was not read"
      quit 1
    end
    let t_rst = -1
    meas tran t_rst when v(sar)=1m fall=1
    if t_rst le 100n
      echo "error: the reset never pulled C(code 7) below 1 mV"
      quit 1
    end
    let x = abs(vr_on)*1e3
    if abs(vs_on) > abs(vr_on)
      let x = abs(vs_on)*1e3
    end
    echo "reset_mv = $&x"
    let x = vr_off*1e3
    echo "reset_release_mv = $&x"
    let x = (t_rst - 100.1n)*1e9
    echo "reset_ns = $&x"
    let ilk = 1
    meas tran ilk avg i(vlk) from=1u to=1.5u
    let x = -ilk*1e9
    echo "leak_na = $&x"
    let ilk7 = 1
    meas tran ilk7 avg i(vlk7) from=1u to=1.5u
    if ilk = 1 or ilk7 = 1
      echo "error: the leakage was not read"
      quit 1
    end
    let x = -ilk7*1e9
    echo "leak7_na = $&x"
    if ilk7 < ilk
      let ilk = ilk7
    end
    let x = -100*ilk/ichgv
    echo "leak_pct = $&x"
    if dra > 0.05 and vddv < 1.7
      echo "error: the sensed error is $&dra % of vth at the ramp's top, over 0.05 % at 1.62 V"
      quit 1
    end
  end
  destroy all
  let code = code + 1
end
echo "ratio_err_worst_pct = $&errw"
echo "ratio_4_0 = $&r4a"
echo "ratio_b_4_0 = $&r4b"
let ratio_worst_4_0 = r4a
if abs(r4b - 17/13) > abs(r4a - 17/13)
  let ratio_worst_4_0 = r4b
end
echo "ratio_worst_4_0 = $&ratio_worst_4_0"
.endc
.end
