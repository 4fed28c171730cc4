appraise-rc: supply bench (period change from 1.62 to 1.98 V)
* The whole circuit at code 4, typical process, 27 C; the deck sets both supplies itself
* (signoff's vdd is not used): one transient at 1.62 V, one at 1.98 V, each from a set
* latch state. Prints both periods and period_shift_pct = 100*|T(1.98) - T(1.62)|/T(1.62).
.param vs=1.62
.include top/appraise_rc.spice
vdd vdd 0 {vs}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vs}
xdut vdd 0 c0 c1 c2 osc appraise_rc
.ic v(xdut.xlat.q)={vs} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0
* Gear integration with at most 1 ns a step: trapezoidal steps, or longer ones, gave
* false double edges at the latch flip (see the design failures, transient step)
.options method=gear
.control
set num_threads=1
save v(osc)
* 1.62 V: seven periods of about 5 us
tran 1n 40u 0 1n
meas tran t1 when v(osc)=0.81 rise=2
meas tran t5 when v(osc)=0.81 rise=6
let tlo = (t5 - t1)/4
set tlov = $&tlo
let x = tlo*1e6
echo "period_162_us = $&x"
alterparam vs=1.98
reset
tran 1n 40u 0 1n
meas tran t1 when v(osc)=0.99 rise=2
meas tran t5 when v(osc)=0.99 rise=6
let thi = (t5 - t1)/4
let x = thi*1e6
echo "period_198_us = $&x"
let x = 100*abs(thi - $tlov)/$tlov
echo "period_shift_pct = $&x"
.endc
.end
