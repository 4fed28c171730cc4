appraise-rc: supply bench (period change from 1.62 to 1.98 V)
* The whole circuit at code 4, typical process, 27 C; the deck sets both supplies itself
* (signoff's vdd is not used): one transient at 1.62 V, one at 1.98 V, each from a set
* latch state. Prints both periods and period_shift_pct = 100*|T(1.98) - T(1.62)|/T(1.62).
* Review R6: each run's measures are preset to -1 in that run's own plot and checked, and
* the first run's plots are destroyed before the second, so a 1.98 V run that aborts or
* gives too few edges prints an error and no figure (it cannot reuse the 1.62 V plot).
* 1 ns steps, trtol = 1 (the default 7 let a latch flip fall inside one step; review R18);
* the figures are also taken only when the periods agree (no false swap).
.options trtol=1
.param vs=1.62
.include top/appraise_rc.spice
vdd vdd 0 {vs}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vs}
ven en 0 {vs}
xdut vdd 0 en c0 c1 c2 osc appraise_rc
.ic v(xdut.xlat.q)={vs} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.sa)=0 v(xdut.sb)=0
* --- unit R and C on their own sources (cells/units.spice, unitrc), only to size the
* transient at this corner's R and C
vru ru 0 1.8
vcu cu 0 pwl(0 0 100n 1)
xunits ru cu 0 unitrc
* gear integration: cells/units.spice sets it for every run
.control
set num_threads=1
* unit RC, in a short transient: R_u = V/I of four strings of four in parallel; C_u
* from the current that a 10 V/us ramp draws; preset and checked
let ir = 1
let ic = 1
tran 0.5n 100n 0 0.5n
meas tran ir find i(vru) at=50n
meas tran ic find i(vcu) at=50n
if ir ge 0 or ic ge 0
  echo "error: unit R or C not measured"
  quit 1
end
let x = 1.8/(-ir)*(-ic/1e7)
set rcu = $&x
destroy all
save v(osc)
set tlov = -1
foreach vsup 1.62 1.98
  alterparam vs = $vsup
  reset
  * rising edges 2 to 6 come at about 2T to 6T: 6.5 periods of 36 x 17 unit RC
  let tstop = 6.5*36*17*$rcu
  set tstopv = $&tstop
  tran 1n $tstopv 0 1n
  let vh = $vsup/2
  * rising edges 2 to 6 of osc, each preset to -1 in this run's plot and checked.
  * Review R10 (no false swap): the four periods agree within 0.5 % of each other and
  * each half (osc high from a rising edge to the next falling edge, osc low from there
  * on) lies within 5 % of half their mean; else an error and no figure.
  let rt = vector(7)*0 - 1
  let tq = -1
  meas tran tq when v(osc)=$&vh rise=2
  if tq lt 0
    echo "error: fewer than two rising edges of osc at $vsup V"
    quit 1
  end
  let rt[2] = tq
  foreach k 3 4 5 6
    let tq = -1
    meas tran tq when v(osc)=$&vh rise=$k
    if tq lt 0
      echo "error: fewer than $k rising edges of osc at $vsup V"
      quit 1
    end
    let rt[$k] = tq
  end
  let t1 = rt[2]
  let t5 = rt[6]
  let tk = (t5 - t1)/4
  let pmin = tk
  let pmax = tk
  foreach k 2 3 4 5
    let pk = rt[$k + 1] - rt[$k]
    if pk lt pmin
      let pmin = pk
    end
    if pk gt pmax
      let pmax = pk
    end
  end
  let x = 100*(pmax/pmin - 1)
  if $tlov < 0
    echo "period_spread_162_pct = $&x"
  else
    echo "period_spread_198_pct = $&x"
  end
  if x gt 0.5
    echo "error: at $vsup V the four periods differ by $&x %, more than 0.5 % (a false swap)"
    quit 1
  end
  foreach k 2 3 4 5
    let tfr = rt[$k]
    let tq = -1
    meas tran tq when v(osc)=$&vh fall=1 from=tfr
    if tq le tfr or tq ge rt[$k + 1]
      echo "error: at $vsup V osc did not fall between its rising edge $k and the next"
      quit 1
    end
    let hh = (tq - tfr)/(tk/2) - 1
    let hl = (rt[$k + 1] - tq)/(tk/2) - 1
    if abs(hh) gt 0.05 or abs(hl) gt 0.05
      let x = 100*hh
      echo "error: at $vsup V the period from rising edge $k splits $&x % from T/2 (a false swap)"
      quit 1
    end
  end
  let x = tk*1e6
  if $tlov < 0
    echo "period_162_us = $&x"
    set tlov = $&tk
  else
    echo "period_198_us = $&x"
    let x = 100*abs(tk - $tlov)/$tlov
    echo "period_shift_pct = $&x"
  end
  destroy all
end
.endc
.end
