appraise-rc: supply bench (period change from 1.62 to 1.98 V)
* The whole circuit at code 4, typical process, 27 C; the deck sets both supplies itself
* (signoff's vdd is not used): one transient at 1.62 V, one at 1.98 V, each from a set
* latch state. Prints both periods and period_shift_pct = 100*|T(1.98) - T(1.62)|/T(1.62).
* Review R6: each run's measures are preset to -1 in that run's own plot and checked, and
* the first run's plots are destroyed before the second, so a 1.98 V run that aborts or
* gives too few edges prints an error and no figure (it cannot reuse the 1.62 V plot).
.param vs=1.62
.include top/appraise_rc.spice
vdd vdd 0 {vs}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vs}
xdut vdd 0 c0 c1 c2 osc appraise_rc
.ic v(xdut.xlat.q)={vs} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0
* gear integration: cells/units.spice sets it for every run
.control
set num_threads=1
save v(osc)
set tlov = -1
foreach vsup 1.62 1.98
  alterparam vs = $vsup
  reset
  * seven periods of about 5 us
  tran 1n 40u 0 1n
  let vh = $vsup/2
  let t1 = -1
  let t5 = -1
  meas tran t1 when v(osc)=$&vh rise=2
  meas tran t5 when v(osc)=$&vh rise=6
  if t1 < 0
    echo "error: fewer than two rising edges of osc at $vsup V"
    quit 1
  end
  if t5 < 0
    echo "error: fewer than six rising edges of osc at $vsup V"
    quit 1
  end
  let tk = (t5 - t1)/4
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
