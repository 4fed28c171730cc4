appraise-rc: code bench (period at all eight codes, least and largest step)
* The whole circuit at this corner, code 0 to 7 in turn, each transient from a set latch
* state. Steps are (T(k+1) - T(k))/T(k); a least step of 4 % also proves monotonic.
* Step 1 ns, shown equal to 0.25 ns at each locked corner (review R10; this deck, signoff
* sim, 2026-12-23): every code's period within 0.055 % (ss_cold_lowrc; 0.026 % tt), the
* least and largest steps within 0.022 points, no false swap at either step; at 0.5 ns the
* sign-off run's longest job (14 min at ff_hot_highrc), at 1 ns about half. At 1 ns a
* whole-circuit deck of the model bench made a false swap at ss, -40 C, 1.62 V, typical RC
* (not a locked corner): the figures below are taken only when the four periods agree and
* each half lies near T/2, so a false swap stops the bench with an error.
.param code=0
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
.csparam vddv={vdd}
* gear integration: cells/units.spice sets it for every run
.ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.sa)=0 v(xdut.sb)=0
.control
set num_threads=1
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
let x = vddv/2
set vh = $&x
save v(osc)
set smin = 100
set smax = -100
set first = 1
foreach kk 0 1 2 3 4 5 6 7
  alterparam code = $kk
  reset
  * falling edges 1 to 5 come at about T/2 to 4.5T (T at most 35 (13 + code) unit RC, at
  * ss_cold_lowrc): 4.8 times 36 (13 + code) unit RC, about 4.9 T at the longest
  let tstop = 4.8*36*(13 + $kk)*$runit*$cunit
  set tstopv = $&tstop
  tran 1n $tstopv 0 1n
  * falling edges 1 to 5 of osc (the start, from the set state to the first fall, is
  * skipped), each preset to -1 in this run's plot and checked. Review R10 (no false swap):
  * the four periods agree within 0.5 % of each other and each half (osc low from a
  * falling edge to the next rising edge, osc high from there on) lies within 5 % of half
  * their mean; else an error and no figure.
  let rt = vector(7)*0 - 1
  foreach k 1 2 3 4 5
    let tq = -1
    meas tran tq when v(osc)=$vh fall=$k
    if tq lt 0
      echo "error: code $kk gave fewer than $k falling edges of osc"
      quit 1
    end
    let rt[$k] = tq
  end
  let tk = (rt[5] - rt[1])/4
  let pmin = tk
  let pmax = tk
  foreach k 1 2 3 4
    let pk = rt[$k + 1] - rt[$k]
    if pk lt pmin
      let pmin = pk
    end
    if pk gt pmax
      let pmax = pk
    end
  end
  let x = 100*(pmax/pmin - 1)
  echo "period_spread_c{$kk}_pct = $&x"
  if x gt 0.5
    echo "error: code $kk: the four periods differ by $&x %, more than 0.5 % (a false swap)"
    quit 1
  end
  foreach k 1 2 3 4
    let tfr = rt[$k]
    let tq = -1
    meas tran tq when v(osc)=$vh rise=1 from=tfr
    if tq le tfr or tq ge rt[$k + 1]
      echo "error: code $kk: osc did not rise between its falling edge $k and the next"
      quit 1
    end
    let hl = (tq - tfr)/(tk/2) - 1
    let hh = (rt[$k + 1] - tq)/(tk/2) - 1
    if abs(hh) gt 0.05 or abs(hl) gt 0.05
      let x = 100*hl
      echo "error: code $kk: the period from falling edge $k splits $&x % from T/2 (a false swap)"
      quit 1
    end
  end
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
