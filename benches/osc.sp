appraise-rc: oscillator bench (period, unit RC, period over unit RC, supply current)
* The whole circuit at code {code} (default 4), fed from {vdd}. The test-mode counter is
* not in this deck: it sits on its own supply vddd/vssd and is idle here, so idd_ua is
* the current of vdd alone, with the test mode idle, averaged over whole periods of the
* transient. It also prints each ramp's start voltage (va_start*_mv, vb_start*_mv).
* Start: a set latch state (q high: A ramps, B held), both ramps at vss (review B5).
* Unit RC is measured in the same deck on its own source: 16 independent R_u (four
* strings of four in parallel) and one C_u, at this corner and temperature.
* 1 ns steps, trtol = 1 (the default 7 let a latch flip fall inside one step; review R18);
* the figures are also taken only when the periods agree (no false swap).
.options trtol=1
.param code=4
.include top/appraise_rc.spice
vdd vdd 0 {vdd}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
ven en 0 {vdd}
xdut vdd 0 en c0 c1 c2 osc appraise_rc
* --- unit R and C on their own sources (cells/units.spice, unitrc) -------------
vru ru 0 {vdd}
vcu cu 0 pwl(0 0 100n 1)
xunits ru cu 0 unitrc
.csparam codev={code}
.csparam mmsw={MC_MM_SWITCH}
.csparam vddv={vdd}
* gear integration: cells/units.spice sets it for every run
.ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.sa)=0 v(xdut.sb)=0
.control
set num_threads=1
* unit RC first: R_u = V/I of four strings of four in parallel; C_u from its admittance
* unit RC first, in a short transient from the start state (a plain op has no .ic, and
* the latch then has no defined state): R_u = V/I of four strings of four in parallel;
* C_u from the current that a 10 V/us ramp draws
let ir = 1
let ic = 1
tran 0.5n 100n 0 0.5n
meas tran ir find i(vru) at=50n
meas tran ic find i(vcu) at=50n
if ir ge 0 or ic ge 0
  echo "error: unit R or C not measured"
  quit 1
end
let x = vddv/(-ir)
set runit = $&x
let x = -ic/1e7
set cunit = $&x
echo "r_unit = $runit"
echo "c_unit = $cunit"
* A mismatch sample (MC_MM_SWITCH = 1) needs the mismatch row's figure alone: it measures T
* over two periods, checked as below, and stops there; the corners measure four periods and
* the ramps. Transient to the last falling edge measured (osc first falls at about T/2, from
* the set state) with a margin: (periods + 0.8) times 36 (13 + code) unit RC, about 10 % past
* it at the corners' T/(R_u C_u) of 573 to 596 at code 4 against 36 x 17 = 612
if mmsw > 0.5
  set nper = 2
else
  set nper = 4
end
echo "periods_measured = $nper"
let tstop = ($nper + 0.8)*36*(13 + codev)*$runit*$cunit
set tstopv = $&tstop
let vhalf = vddv/2
set vh = $&vhalf
save v(osc) i(vdd) v(xdut.sa) v(xdut.sb) v(xdut.phi) v(xdut.phib) v(xdut.vth)
+ v(xdut.xvtoi.vs)
tran 1n $tstopv 0 1n
* periods between falling edges of osc, skipping the start (the set state, up to the first
* fall). Review R10 (no false swap): the periods agree within 0.5 % of each other and each
* half (osc low from a falling edge to the next rising edge, osc high from there to the next
* falling edge) lies within 5 % of half their mean; else an error and no figure. Each
* measure preset and checked.
let nedge = $nper + 1
let rt = vector(7)*0 - 1
foreach k 1 2 3 4 5
  if $k le nedge
    let tq = -1
    meas tran tq when v(osc)=$vh fall=$k
    if tq lt 0
      echo "error: osc fell fewer than $k times"
      quit 1
    end
    let rt[$k] = tq
  end
end
let t1 = rt[1]
let tn = rt[$nper + 1]
let pmean = (tn - t1)/$nper
let pmin = pmean
let pmax = pmean
foreach k 1 2 3 4
  if $k le $nper
    let pk = rt[$k + 1] - rt[$k]
    if pk lt pmin
      let pmin = pk
    end
    if pk gt pmax
      let pmax = pk
    end
  end
end
let pspread = 100*(pmax/pmin - 1)
echo "period_spread_pct = $&pspread"
if pspread gt 0.5
  echo "error: the periods differ by $&pspread %, more than 0.5 % (a false swap)"
  quit 1
end
foreach k 1 2 3 4
  if $k le $nper
    let tfr = rt[$k]
    let tq = -1
    meas tran tq when v(osc)=$vh rise=1 from=tfr
    if tq le tfr or tq ge rt[$k + 1]
      echo "error: osc did not rise between its falling edge $k and the next"
      quit 1
    end
    let hl = (tq - tfr)/(pmean/2) - 1
    let hh = (rt[$k + 1] - tq)/(pmean/2) - 1
    if abs(hh) gt 0.05 or abs(hl) gt 0.05
      let x = 100*hl
      echo "error: the period from falling edge $k splits $&x % from T/2 (a false swap)"
      quit 1
    end
  end
end
let period = pmean
let period_us = period*1e6
echo "period_us = $&period_us"
let ratio = period/($runit*$cunit)
echo "t_over_rc = $&ratio"
let iavg = 1
meas tran iavg avg i(vdd) from=t1 to=tn
if iavg ge 0
  echo "error: the supply current was not measured"
  quit 1
end
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
if $nper lt 4
  echo "mismatch sample: T over two periods; the ramps are the corners' figures"
  quit 0
end
* V_0, the start voltage of each ramp (review B3), at the sensed plates: sa where phib falls
* (bank A's reset opens and A starts its ramp k at phib's fall k - 1: A's first ramp starts
* from the set state), sb where phi falls (B's ramp k at phi's fall k), for the ramps from the
* second to the fifth; va_start_mv is the one of largest magnitude. Each measure is preset
* and checked.
set v0 = 0
foreach k 2 3 4 5
  let ka = $k - 1
  let tq = -1
  meas tran tq when v(xdut.phib)=$vh fall=$&ka
  if tq lt 0
    echo "error: phib fell fewer than $&ka times"
    quit 1
  end
  let vq0 = 1e9
  meas tran vq0 find v(xdut.sa) at=tq
  if vq0 gt 1e8
    echo "error: sa not found at the start of its ramp $k"
    quit 1
  end
  let x = vq0*1e3
  echo "va_start{$k}_mv = $&x"
  if abs(x) gt abs($v0)
    set v0 = $&x
  end
  let tq = -1
  meas tran tq when v(xdut.phi)=$vh fall=$k
  if tq lt 0
    echo "error: phi fell fewer than $k times"
    quit 1
  end
  let vq0 = 1e9
  meas tran vq0 find v(xdut.sb) at=tq
  if vq0 gt 1e8
    echo "error: sb not found at the start of its ramp $k"
    quit 1
  end
  let x = vq0*1e3
  echo "vb_start{$k}_mv = $&x"
  if abs(x) gt abs($v0)
    set v0 = $&x
  end
end
echo "va_start_mv = $v0"
* The ramp's slope within one ramp (review R3), at the sensed plates: for the ramp of sa from
* the third fall of phib (A's reset opens) and the ramp of sb from the third fall of phi, each after
* the first period. The ramp's start (the reset opening and the cascode turning on, a
* few ns) is a time offset, not a slope: the tenths run from the ramp's crossing of 5 %
* of its rise (v_0 + 0.05*(vth - v_0)) to its crossing of vth, and the start's offset
* is printed on its own as ramp_lag_a_ns, ramp_lag_b_ns: the time from the reset's
* opening to where the line through those two crossings meets v_0. Printed: the
* end-point slope of each tenth against the mean slope of the ninety-five percent,
* slope_a0_pct .. slope_a9_pct, slope_b0_pct .. slope_b9_pct (not rows); slope_dev_pct
* is the largest magnitude of the twenty. The slope holds the current (ichg) and the
* charge the ramp node draws at each voltage (the comparator's input, junctions).
* Each measure is preset and checked: a missing edge ends the run with an error.
let sdev = 0
foreach k 1 2
  if $k eq 1
    set side = a
    set ph = phib
  else
    set side = b
    set ph = phi
  end
  let tq = -1
  meas tran tq when v(xdut.$ph)=$vh fall=3
  if tq lt 0
    echo "error: no start of the third ramp of s$side"
    quit 1
  end
  let tx = -1
  meas tran tx when v(xdut.s{$side})=v(xdut.vth) rise=1 from=tq
  if tx le tq
    echo "error: the ramp of s$side from its third start never crosses vth"
    quit 1
  end
  let vs0 = 1e9
  meas tran vs0 find v(xdut.s{$side}) at=tq
  let vs1 = 1e9
  meas tran vs1 find v(xdut.s{$side}) at=tx
  if vs0 gt 1e8 or vs1 gt 1e8
    echo "error: ramp end points of s$side not found"
    quit 1
  end
  let v5 = vs0 + 0.05*(vs1 - vs0)
  set v5v = $&v5
  let ts = -1
  meas tran ts when v(xdut.s{$side})=$v5v rise=1 from=tq
  if ts le tq or ts ge tx
    echo "error: the ramp of s$side never crosses 5 % of its rise"
    quit 1
  end
  let tl = tx - ts
  let smean = (vs1 - v5)/tl
  let lag = (ts - (v5 - vs0)/smean - tq)*1e9
  echo "ramp_lag_{$side}_ns = $&lag"
  let vprev = v5
  foreach j 0 1 2 3 4 5 6 7 8 9
    let tj = ts + ($j + 1)*tl/10
    let vj = 1e9
    meas tran vj find v(xdut.s{$side}) at=tj
    if vj gt 1e8
      echo "error: s$side not found at tenth $j"
      quit 1
    end
    let dj = 100*((vj - vprev)/(tl/10)/smean - 1)
    echo "slope_{$side}{$j}_pct = $&dj"
    if abs(dj) gt sdev
      let sdev = abs(dj)
    end
    let vprev = vj
  end
end
echo "slope_dev_pct = $&sdev"
* The charge the ramp draws (review R5, large signal): over the third ramp of bank A, from
* A's reset opening (tq) to the crossing of vth (tx), the charge that ichg delivers into va,
* over the sensed plates' swing: c_ramp_ff = Q/(sa(tx) - sa(tq)). ichg is read as the string's
* current, v(vs)/(8 R_u) with this run's R_u, which the mirror copies into va (the drawn vtoi's
* devices are numbered, not named, so no device current is probed). Everything on va and sa
* takes its share: the bank (C_u and what is not C_u), the comparator's input, the cascode's
* drain and the routes.
* c_other_ff = c_ramp_ff - (13 + code) C_u is what is not C_u; c_other_pct is its part
* of C(code 0) = 13 C_u (the architecture's budget: 2 %). Preset and checked.
let tq = -1
meas tran tq when v(xdut.phib)=$vh fall=3
let tx = -1
meas tran tx when v(xdut.sa)=v(xdut.vth) rise=1 from=tq
if tq lt 0 or tx le tq
  echo "error: no third ramp of sa for the charge"
  quit 1
end
let ica = v(xdut.xvtoi.vs)/(8*$runit)
let qa = -1
meas tran qa integ ica from=tq to=tx
let vs0 = 1e9
meas tran vs0 find v(xdut.sa) at=tq
let vs1 = 1e9
meas tran vs1 find v(xdut.sa) at=tx
if qa le 0 or vs0 gt 1e8 or vs1 gt 1e8
  echo "error: the charge of the ramp of sa was not measured"
  quit 1
end
let cr = qa/(vs1 - vs0)
let crff = cr*1e15
echo "c_ramp_ff = $&crff"
let cox = (cr - (13 + codev)*$cunit)*1e15
echo "c_other_ff = $&cox"
let coxp = 100*cox*1e-15/(13*$cunit)
echo "c_other_pct = $&coxp"
.endc
.end
