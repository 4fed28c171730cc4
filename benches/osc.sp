appraise-rc: oscillator bench (period, unit RC, period over unit RC, supply current)
* The whole circuit at code {code} (default 4), fed from {vdd}. The test-mode counter is
* not in this deck: it sits on its own supply vddd/vssd and is idle here, so idd_ua is
* the current of vdd alone, with the test mode idle, averaged over whole periods of the
* transient. It also prints each ramp's start voltage (va_start*_mv, vb_start*_mv).
* Start: a set latch state (q high: A ramps, B held), both ramps at vss (review B5).
* Unit RC is measured in the same deck on its own source: 16 independent R_u (four
* strings of four in parallel) and one C_u, at this corner and temperature.
.param code=4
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
.csparam codev={code}
.csparam vddv={vdd}
* gear integration: cells/units.spice sets it for every run
.ic v(xdut.xlat.q)={vdd} v(xdut.xlat.qb)=0 v(xdut.va)=0 v(xdut.vb)=0
.control
set num_threads=1
* unit RC first: R_u = V/I of four strings of four in parallel; C_u from its admittance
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
echo "r_unit = $runit"
echo "c_unit = $cunit"
* transient long enough for seven periods, from the expected period (with 20 % margin)
let tstop = 7*1.2*32*(13 + codev)*$runit*$cunit
set tstopv = $&tstop
let vhalf = vddv/2
set vh = $&vhalf
save v(osc) i(vdd) v(xdut.va) v(xdut.vb) v(xdut.phi) v(xdut.phib)
tran 1n $tstopv 0 1n
* periods between rising edges of osc, skipping the first (start from a set state)
meas tran t1 when v(osc)=$vh rise=2
meas tran t5 when v(osc)=$vh rise=6
let period = (t5 - t1)/4
let period_us = period*1e6
echo "period_us = $&period_us"
let ratio = period/($runit*$cunit)
echo "t_over_rc = $&ratio"
meas tran iavg avg i(vdd) from=t1 to=t5
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
* V_0, the start voltage of each ramp (review B3): va where phib falls (bank A's reset
* opens and A starts), vb where phi falls, for the ramps from the second to the fifth;
* va_start_mv is the one of largest magnitude. Each measure is preset and checked.
set v0 = 0
foreach k 2 3 4 5
  let tq = -1
  meas tran tq when v(xdut.phib)=$vh fall=$k
  if tq lt 0
    echo "error: phib fell fewer than $k times"
    quit 1
  end
  meas tran vq0 find v(xdut.va) at=tq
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
  meas tran vq0 find v(xdut.vb) at=tq
  let x = vq0*1e3
  echo "vb_start{$k}_mv = $&x"
  if abs(x) gt abs($v0)
    set v0 = $&x
  end
end
echo "va_start_mv = $v0"
.endc
.end
