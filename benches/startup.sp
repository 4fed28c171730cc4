appraise-rc: start-up bench (oscillation within 20 us of a 1 us supply ramp)
* Three copies of the whole circuit at code 4, each on its own supply, each ramped from
* 0 V to vdd in 1 us (review L4, L5):
*   1: the latch leaning to q high (A ramps first)   2: leaning to q low (B first)
*   3: both capacitors charged near VDD (s = r = 1 at power-up)
* The deck writes the three osc waveforms; benches/startup_post.py finds each start:
* the end of the first period within 2 % of the settled period, where the settled period
* is the mean of the last five, which must agree within 0.1 % (else no figure).
.include top/appraise_rc.spice
vdd1 vdd1 0 pwl(0 0 1u {vdd})
vdd2 vdd2 0 pwl(0 0 1u {vdd})
vdd3 vdd3 0 pwl(0 0 1u {vdd})
vc1 c2a 0 pwl(0 0 1u {vdd})
vz  cz  0 0
x1 vdd1 0 cz cz c2a osc1 appraise_rc
x2 vdd2 0 cz cz c2a osc2 appraise_rc
x3 vdd3 0 cz cz c2a osc3 appraise_rc
* --- unit R and C on their own sources (cells/units.spice, unitrc) -------------
vru ru 0 {vdd}
vcu cu 0 pwl(0 0 100n 1)
xunits ru cu 0 unitrc
.csparam vddv={vdd}
* gear integration: cells/units.spice sets it for every run
.ic v(x1.xlat.q)=0.3 v(x1.xlat.qb)=0 v(x2.xlat.q)=0 v(x2.xlat.qb)=0.3
.ic v(x3.va)={0.95*vdd} v(x3.vb)={0.95*vdd}
.control
set num_threads=1
* unit RC first, in a short transient from the start state (a plain op has no .ic, and
* the latch then has no defined state): R_u = V/I of four strings of four in parallel;
* C_u from the current that a 10 V/us ramp draws
tran 1n 100n 0 1n uic
meas tran ir find i(vru) at=50n
meas tran ic find i(vcu) at=50n
let x = vddv/(-ir)
set runit = $&x
let x = -ic/1e7
set cunit = $&x
* 20 us and ten expected periods (of 36 x 17 unit RC) after it
let tstop = 20u + 10*36*17*$runit*$cunit
set tstopv = $&tstop
save v(osc1) v(osc2) v(osc3)
tran 1n $tstopv 0 1n uic
wrdata startup_osc.txt v(osc1) v(osc2) v(osc3)
.endc
.end
