appraise-rc: power-down bench (off current, wake time, en falling mid-ramp)
* One copy of the whole circuit at code 4 (architecture, section 8). The supply ramps from
* 0 V to vdd in 1 us with en low; then, in one transient:
*   wake 1   en rises at ten1 = 2 us; the bench forces the latch set (s) from en's rise
*            for tpulse = 1.5 us, so bank A ramps first. While en is low both comparators'
*            outputs are held high (s = r = 1) and they come up as at power-up: until the
*            bias is up the dominant reset holds q low whatever s does, so the window must
*            hold the release of r (post script: at least 20 ns before its end)
*   fall     en falls a quarter of a period (estimated from this deck's unit RC) into
*            the first whole high phase of osc after tarm = ten1 + 20 us + 2 periods:
*            in the middle of bank A's ramp (osc is high while A ramps)
*   off      toff = 10 us with en low; idd_off_na is vdd's current averaged over the
*            window's last 2 us (8 to 10 us after the fall), once the ladder's taps and
*            vcas, which charge towards vdd through the opened ladder, have settled;
*            idd_off_early_na, over 6 to 8 us after the fall, shows that they have
*   wake 2   en rises toff after the fall; the bench forces the latch cleared (r) from
*            en's rise for tpulse, so bank B ramps first (s must be released inside it)
* en is made by bench elements (not part of the IP): a capacitor cm charged while osc is
* high, once osc has been low after tarm (cm0), whose crossing of 1 V drops en, and a
* second one, cm2, charged once en has dropped, whose crossing of 1 V raises it again;
* en's edges take about 5 ns.
* The forcing switches (100 Ohm, as in the start-up bench) run from a source of their own,
* vfs, so that i(vdd) is the IP's current alone; so do en and the code pins.
* powerdown_post.py reads what the deck writes and prints t_wake1_us, t_wake2_us,
* t_wake_us (the worse: from en's rise to the end of the first period within 2 % of the
* settled one, the settled period being the mean of the last two whole periods before the
* fall), the phase each wake got, the ramp's voltage at the fall, and fails on any check.
* 1 ns steps, trtol = 1 (the default 7 let a latch flip fall inside one step; review R18).
.options trtol=1
.param ten1=2u
.param tpulse=1.5u
.param tarm=40u
.param kq=1u
.param kq2=0.1u
.include top/appraise_rc.spice
vdd vdd 0 pwl(0 0 1u {vdd})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 {vdd}
xdut vdd 0 en c0 c1 c2 osc appraise_rc
* --- en, from bench elements ----------------------------------------------------
* g1: 0 before wake 1, 1 after; garm: 0 before tarm, 1 after
vg1 g1 0 pwl(0 0 {ten1} 0 {ten1 + 5n} 1)
vgarm garm 0 pwl(0 0 {tarm} 0 {tarm + 5n} 1)
* cm0: armed (1) once osc has been low after tarm, so that cm counts a whole high phase
bm0 0 m0 i = 1p/10n*v(garm)*min(max(({vdd/2} - v(osc))/0.1, 0), 1)*(1 - v(armd))
cm0 m0 0 1p
rm0 m0 0 1e12
barm armd 0 v = min(max((v(m0) - 0.5)/0.004, 0), 1)
* cm charges at kq (1 V in a quarter period) while osc is high, once armed; once past
* 1 V (d) it goes on to 2 V by itself, so that d latches at 1 when osc falls with en
bm 0 m i = {kq}*(v(armd)*min(max((v(osc) - {vdd/2})/0.1, 0), 1)*(1 - v(d)) + v(d)*min(max((2 - v(m))/0.01, 0), 1))
cm m 0 1p
rm m 0 1e12
* d: 1 once en has dropped (cm past 1 V); cm2 then charges 1 V in toff (kq2)
bd d 0 v = min(max((v(m) - 1)/0.004, 0), 1)
bm2 0 m2 i = {kq2}*v(d)
cm2 m2 0 1p
rm2 m2 0 1e12
bu u 0 v = min(max((v(m2) - 1)/0.004, 0), 1)
ben enr 0 v = {vdd}*v(g1)*(1 - v(d)*(1 - v(u)))
ren enr en 1k
cen en 0 1p
* --- the latch's phase at each wake: s forced at wake 1, r at wake 2 -------------
vfs fs 0 {vdd}
bf1 frc1 0 v = v(g1)*(1 - v(d))*(time < {ten1 + tpulse} ? 1 : 0)
bf2 frc2 0 v = v(u)*v(pulse2)
* pulse2: 1 for tpulse after en's second rise (cm3 charges from u's rise)
bm3 0 m3 i = 1p/{tpulse}*v(u)
cm3 m3 0 1p
rm3 m3 0 1e12
bp2 pulse2 0 v = 1 - min(max((v(m3) - 1)/0.004, 0), 1)
sset fs xdut.s frc1 0 swforce
srst fs xdut.r frc2 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e12
* --- unit R and C on their own sources (cells/units.spice, unitrc) -------------
vru ru 0 {vdd}
vcu cu 0 pwl(0 0 100n 1)
xunits ru cu 0 unitrc
.csparam vddv={vdd}
.csparam ten1v={ten1}
.csparam tpulsev={tpulse}
* gear integration: cells/units.spice sets it for every run
.control
set num_threads=1
* unit RC first, in a short transient: R_u = V/I of four strings of four in parallel;
* C_u from the current that a 10 V/us ramp draws
let ir = 1
let ic = 1
tran 0.5n 100n 0 0.5n uic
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
* the period expected at code 4: 34 x 17 unit RC (T/(R_u C_u) is 563 to 577 over the
* locked corners, osc bench, Run A)
let test = 34*17*$runit*$cunit
* tarm: 20 us (the wake row's limit) and two periods after wake 1; cm reaches 1 V a
* quarter period after osc rises; toff = 10 us (cm2); the run ends 20.5 us after wake 2
* (the row's limit) and the latest fall (tarm, a period, a quarter)
let tarmv = ten1v + 20u + 2*test
let kqv = 1p/(test/4)
let toffv = 10u
let kq2v = 1p/toffv
let tstop = tarmv + 1.25*test + toffv + 20.5u
let tonv = tarmv - 2*test
set tests = $&test
set tarms = $&tarmv
set kqs = $&kqv
set kq2s = $&kq2v
set tstops = $&tstop
set tons = $&tonv
alterparam tarm = $tarms
alterparam kq = $kqs
alterparam kq2 = $kq2s
reset
echo "t_expected_us = $tests"
save v(osc) v(en) i(vdd) v(xdut.va) v(xdut.vb) v(xdut.s) v(xdut.r) v(xdut.vth)
tran 1n $tstops 0 1n uic
* off current: en's fall, then the average of i(vdd) over 6 to 8 and 8 to 10 us after it
let vh = vddv/2
let tfall = -1
let ten2 = -1
meas tran tfall when v(en)=$&vh fall=1
meas tran ten2 when v(en)=$&vh rise=2
if tfall < 0 or ten2 < tfall
  echo "error: en did not fall and rise again"
  quit 1
end
let t1 = tfall + 6u
let t2 = tfall + 8u
let t3 = tfall + 10u
if t3 > ten2
  echo "error: en rose again before the off current's window ended"
  quit 1
end
meas tran ioffe avg i(vdd) from=$&t1 to=$&t2
meas tran ioff avg i(vdd) from=$&t2 to=$&t3
let x = -ioffe*1e9
echo "idd_off_early_na = $&x"
let x = -ioff*1e9
echo "idd_off_na = $&x"
* the on current while running, over the two expected periods before tarm
meas tran ion avg i(vdd) from=$tons to=$tarms
let x = -ion*1e6
echo "idd_on_ua = $&x"
wrdata powerdown_osc.txt v(osc) v(en)
wrdata powerdown_ramps.txt v(xdut.va) v(xdut.vb) v(xdut.vth)
wrdata powerdown_sr.txt v(xdut.s) v(xdut.r)
echo $&ten1v $&tpulsev $tests > powerdown_set.txt
.endc
.end
