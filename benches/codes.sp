appraise-rc: code bench (period at all eight codes, least and largest step)
* The whole circuit at this corner, code 0 to 7 in turn, each transient from a set latch
* state. Steps are (T(k+1) - T(k))/T(k); a least step of 4 % also proves monotonic.
.param code=0
.include top/appraise_rc.spice
vdd vdd 0 {vdd}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
xdut vdd 0 c0 c1 c2 osc appraise_rc
* --- unit R and C on their own sources (cells/units.spice, unitrc) -------------
vru ru 0 {vdd}
vcu cu 0 pwl(0 0 100n 1)
xunits ru cu 0 unitrc
.csparam vddv={vdd}
* gear integration: cells/units.spice sets it for every run
.ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0
.control
set num_threads=1
* unit RC first, in a short transient from the start state (a plain op has no .ic, and
* the latch then has no defined state): R_u = V/I of four strings of four in parallel;
* C_u from the current that a 10 V/us ramp draws
tran 1n 100n 0 1n
meas tran ir find i(vru) at=50n
meas tran ic find i(vcu) at=50n
let x = vddv/(-ir)
set runit = $&x
let x = -ic/1e7
set cunit = $&x
let x = vddv/2
set vh = $&x
save v(osc)
set smin = 100
set smax = -100
set first = 1
foreach kk 0 1 2 3 4 5 6 7
  alterparam code = $kk
  reset
  * five periods of 36 (13 + code) unit RC each, with a margin of 30 %
  let tstop = 5*1.3*36*(13 + $kk)*$runit*$cunit
  set tstopv = $&tstop
  tran 1n $tstopv 0 1n
  * a failed meas keeps no value here: both are preset to -1 in this run's plot
  let t1 = -1
  let t3 = -1
  meas tran t1 when v(osc)=$vh rise=2
  meas tran t3 when v(osc)=$vh rise=4
  if t1 < 0
    echo "error: code $kk gave fewer than two rising edges of osc"
    quit 1
  end
  if t3 < 0
    echo "error: code $kk gave fewer than four rising edges of osc"
    quit 1
  end
  let tk = (t3 - t1)/2
  let x = tk*1e6
  echo "period_c{$kk}_us = $&x"
  if $first = 0
    let step = 100*(tk - $tprev)/$tprev
    if step < $smin
      set smin = $&step
    end
    if step > $smax
      set smax = $&step
    end
  end
  set first = 0
  set tprev = $&tk
  destroy all
end
echo "step_min_pct = $smin"
echo "step_max_pct = $smax"
.endc
.end
