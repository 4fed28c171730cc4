appraise-rc: start-up bench (oscillation within 20 us of a 1 us supply ramp)
* Three copies of the whole circuit at code 4, each on its own supply, each ramped from
* 0 V to vdd in 1 us (review L4, L5, R9):
*   1: latch set (q high) by the bench as the comparators come up: bank A ramps first
*   2: latch cleared (q low) by the bench as the comparators come up: bank B ramps first
*   3: both capacitors held near VDD until the comparators are up (s = r = 1)
* An .ic on the latch or the banks under uic at 0 V supply sets nothing that lasts (known
* traps). Nor does a pulse of some tens of ns at the ramp's end: until the bias is up
* (about 1.1 us at tt, 1.4 us at ss_cold) both comparators' outputs follow the supply,
* s = r = 1, and the dominant reset holds q low whatever the bench forces on s. So each
* start state is forced from tset = 1 us (the ramp's end) for tpulse = 1 us, a window
* that holds the comparators' release (s and r falling together) at every corner, by a
* switch of 100 Ohm from the copy's own supply to a node of the copy (a top-level element
* on a hierarchical node; 1 TOhm off, 1.8 pA at most), overriding the minimum inverter
* (comparator output) or the bank switches that drive it otherwise:
*   1: x1.s, the latch's set input: q is set as soon as r falls, and A ramps
*   2: x2.r, the dominant reset: q stays low, and B ramps as soon as s falls
*   3: x3.va and x3.vb: both comparators stay high past their release (s = r = 1)
* The deck writes the three osc waveforms, the six ramp nodes and each copy's s and r;
* startup_post.py shows that the comparators released s and r inside the window, takes
* which bank ramps first after the window from the ramps, fails when starts 1 and 2 begin
* alike (or against the states forced), checks the settled periods, and prints each
* start's time from the start of the supply ramp (the forcing is inside that time).
.param tset=1u
.param tpulse=1u
.include top/appraise_rc.spice
vdd1 vdd1 0 pwl(0 0 1u {vdd})
vdd2 vdd2 0 pwl(0 0 1u {vdd})
vdd3 vdd3 0 pwl(0 0 1u {vdd})
vc1 c2a 0 pwl(0 0 1u {vdd})
vz  cz  0 0
* en (power-down, high to run) on each copy's own supply: it ramps with it
x1 vdd1 0 vdd1 cz cz c2a osc1 appraise_rc
x2 vdd2 0 vdd2 cz cz c2a osc2 appraise_rc
x3 vdd3 0 vdd3 cz cz c2a osc3 appraise_rc
* --- the start states, forced after the supply ramp -----------------------------
vfrc frc 0 pwl(0 0 {tset} 0 {tset + 1n} 1 {tset + tpulse} 1 {tset + tpulse + 1n} 0)
sset1 vdd1 x1.s  frc 0 swforce
srst2 vdd2 x2.r  frc 0 swforce
spa3  vdd3 x3.va frc 0 swforce
spb3  vdd3 x3.vb frc 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e12
* --- unit R and C on their own sources (cells/units.spice, unitrc) -------------
vru ru 0 {vdd}
vcu cu 0 pwl(0 0 100n 1)
xunits ru cu 0 unitrc
.csparam vddv={vdd}
.csparam tsetv={tset}
.csparam tpulsev={tpulse}
* gear integration: cells/units.spice sets it for every run
* 1 ns steps, trtol = 1 (the default 7 let a latch flip fall inside one step; review R18)
.options trtol=1
.control
set num_threads=1
* unit RC first, in a short transient (the latch's state does not matter to it):
* R_u = V/I of four strings of four in parallel; C_u from the current that a 10 V/us
* ramp draws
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
* 20 us (the startup row's limit) and five expected periods (of 36 x 17 unit RC) after
* it: the last five periods, the settled reference, then lie after every start that the
* row passes (10 to 16 us) and each start is judged against them
let tstop = 20u + 5*36*17*$runit*$cunit
set tstopv = $&tstop
save v(osc1) v(osc2) v(osc3) v(x1.va) v(x1.vb) v(x2.va) v(x2.vb) v(x3.va) v(x3.vb)
+ v(x1.s) v(x1.r) v(x2.s) v(x2.r) v(x3.s) v(x3.r)
tran 1n $tstopv 0 1n uic
wrdata startup_osc.txt v(osc1) v(osc2) v(osc3)
wrdata startup_ramps.txt v(x1.va) v(x1.vb) v(x2.va) v(x2.vb) v(x3.va) v(x3.vb)
wrdata startup_sr.txt v(x1.s) v(x1.r) v(x2.s) v(x2.r) v(x3.s) v(x3.r)
* the window in which the start states were forced, for startup_post.py
echo $&tsetv $&tpulsev > startup_set.txt
.endc
.end
