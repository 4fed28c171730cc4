appraise-rc srlatch: phase overlap, reset dominance and supply current
* s and r are comparator-like pulses (5 ns edges, 50 ns wide) at 200 kHz: s at 1, 6 and 11 us,
* r at 3.5, 8.5 and 13.5 us; the latch starts with q low (phib high). Loads: 20 fF on phi and
* phib (the capbank reset gate is about 3 fF; the rest stands in for vtoi's steering switches
* and wiring), 10 fF on osc.
* overlap_rise_ns: at the swap where phi rises (s), phib's fall minus phi's rise at VDD/2.
* overlap_fall_ns: at the swap where phi falls (r), phi's fall minus phib's rise at VDD/2.
* gap_ns: how long phi and phib are both below VDD/2 at either swap (0 if never).
* hi_min_v: the lowest value over the whole run of the higher of phi and phib.
* phase_sr11: 1 if s = r = 1 gives phib high and phi low in both cases below, else 0:
*   q high, s held high, r rises at 16.1 us (checked at 16.3 us);
*   q high (s pulse at 16.7 us), s and r rise together at 17.0 us (checked at 17.2 us).
* idd_ua: the current from vdd averaged over the two whole periods from 5 to 15 us.
* Power-down (architecture, section 8): a second latch on its own supply, en low, under the
* same s and r: off_hold is 1 if phi and phib stay above 0.9 VDD and osc below 0.1 VDD from
* 0.1 us to the end (both banks held in reset, osc low, whatever s and r do), else 0;
* ioff_na its supply current averaged over 14 to 15.9 us, away from the s and r pulses (whose
* edges move the gates' inner nodes even while the latch is held).
vvdd vdd 0 {vdd}
vs s 0 pwl(0 0 1u 0 1005n {vdd} 1.05u {vdd} 1055n 0 6u 0 6005n {vdd} 6.05u {vdd} 6055n 0 11u 0 11005n {vdd} 11.05u {vdd} 11055n 0 16u 0 16005n {vdd} 16.4u {vdd} 16405n 0 16.7u 0 16705n {vdd} 16.75u {vdd} 16755n 0 17u 0 17005n {vdd} 17.4u {vdd} 17405n 0)
vr r 0 pwl(0 0 3.5u 0 3505n {vdd} 3.55u {vdd} 3555n 0 8.5u 0 8505n {vdd} 8.55u {vdd} 8555n 0 13.5u 0 13505n {vdd} 13.55u {vdd} 13555n 0 16.1u 0 16105n {vdd} 16.5u {vdd} 16505n 0 17u 0 17005n {vdd} 17.5u {vdd} 17505n 0)
* en high: the latch runs (power-down off)
ven en 0 {vdd}
xdut vdd 0 en s r phi phib osc srlatch
vvddo vddo 0 {vdd}
xoff vddo 0 0 s r phio phibo osco srlatch
cphio phio 0 20f
cphibo phibo 0 20f
cosco osco 0 10f
cphi phi 0 20f
cphib phib 0 20f
cosc osc 0 10f
.ic v(xdut.q) = 0 v(xdut.qb) = {vdd}
.save v(phi) v(phib) v(vdd) i(vvdd) v(s) v(r) v(osc) v(phio) v(phibo) v(osco) i(vvddo)
.control
set num_threads=1
option trtol=1
* trtol = 1: the default (7) lets the step grow past the sub-ns gate edges after each
* input edge and read 0.11 ns for a 0.57 ns overlap; checked against a 20 ps step
tran 10p 18u 0 1n
let vh = v(vdd)[0]/2
meas tran tpr when v(phi)=$&vh rise=1 td=5.9u
meas tran tbf when v(phib)=$&vh fall=1 td=5.9u
meas tran tbr when v(phib)=$&vh rise=1 td=8.4u
meas tran tpf when v(phi)=$&vh fall=1 td=8.4u
let overlap_rise_ns = (tbf - tpr)*1e9
let overlap_fall_ns = (tpf - tbr)*1e9
echo "overlap_rise_ns = $&overlap_rise_ns"
echo "overlap_fall_ns = $&overlap_fall_ns"
let gap_ns = 0
if overlap_rise_ns < 0
  let gap_ns = -overlap_rise_ns
end
if -overlap_fall_ns > gap_ns
  let gap_ns = -overlap_fall_ns
end
echo "gap_ns = $&gap_ns"
let hi = (v(phi) + v(phib) + abs(v(phi) - v(phib)))/2
let hi_min_v = vecmin(hi)
echo "hi_min_v = $&hi_min_v"
meas tran p1 find v(phi) at=16.3u
meas tran b1 find v(phib) at=16.3u
meas tran p2 find v(phi) at=17.2u
meas tran b2 find v(phib) at=17.2u
let phase_sr11 = 0
if (p1 < 0.1*vh) & (p2 < 0.1*vh) & (b1 > 1.9*vh) & (b2 > 1.9*vh)
  let phase_sr11 = 1
end
echo "phase_sr11 = $&phase_sr11"
meas tran iavg avg i(vvdd) from=5u to=15u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
meas tran pomin min v(phio) from=0.1u to=18u
meas tran pbomin min v(phibo) from=0.1u to=18u
meas tran oomax max v(osco) from=0.1u to=18u
let off_hold = 0
if (pomin > 1.8*vh) & (pbomin > 1.8*vh) & (oomax < 0.2*vh)
  let off_hold = 1
end
echo "off_hold = $&off_hold"
if off_hold = 0
  echo "error: the latch with en low let phi or phib fall or osc rise (power-down hold)"
  quit 1
end
meas tran ioavg avg i(vvddo) from=14u to=15.9u
let ioff_na = -ioavg*1e9
echo "ioff_na = $&ioff_na"
.endc
.end
