appraise-rc: the whole IP extracted
.options trtol=1
.include top/appraise_rc.spice
vdd vdd 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en c0 c1 c2 osc appraise_rc
vru ru 0 {vdd}
vcu cu 0 pwl(0 0 100n 1)
xunits ru cu 0 unitrc
.csparam vddv={vdd}
* code 4 from the set latch state (q high: A ramps, B held), as the osc bench; the whole IP is
* one flat extracted netlist, so its inner nodes are named xlat_q, va and so on
.ic v(xdut.xlat_q)={vdd} v(xdut.xlat_qb)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.sa)=0 v(xdut.sb)=0
.control
set num_threads=1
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
* to the fifth falling edge of osc (about 4.5T) with a margin, as the osc bench
let tstop = 4.8*36*17*$runit*$cunit
set tstopv = $&tstop
let vhalf = vddv/2
set vh = $&vhalf
save v(osc) i(vdd) v(xdut.xlat_q)
tran 1n $tstopv 0 1n
* the start state: q high at the start of the run, else the start was not the one set
let q0 = v(xdut.xlat_q)[0]
echo "q_start_v = $&q0"
if q0 lt $vh
  echo "error: the latch did not start set"
  quit 1
end
* four periods from the first falling edge to the fifth; each preset and checked, and the
* four within 0.5 % of each other (no false swap)
let rt = vector(6)*0 - 1
foreach k 1 2 3 4 5
  let tq = -1
  meas tran tq when v(osc)=$vh fall=$k
  if tq lt 0
    echo "error: osc fell fewer than $k times"
    quit 1
  end
  let rt[$k] = tq
end
let pmin = 1
let pmax = 0
foreach k 1 2 3 4
  let pk = rt[$k + 1] - rt[$k]
  if pk lt pmin
    let pmin = pk
  end
  if pk gt pmax
    let pmax = pk
  end
end
let pspread = 100*(pmax/pmin - 1)
echo "period_spread_pct = $&pspread"
if pspread gt 0.5
  echo "error: the four periods differ by $&pspread %, more than 0.5 % (a false swap)"
  quit 1
end
let t1 = rt[1]
let t5 = rt[5]
let period = (t5 - t1)/4
let period_us = period*1e6
echo "period_us = $&period_us"
let ratio = period/($runit*$cunit)
echo "t_over_rc = $&ratio"
let iavg = 1
meas tran iavg avg i(vdd) from=t1 to=t5
if iavg ge 0
  echo "error: the supply current was not measured"
  quit 1
end
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
