* appraise_rc: the whole RC time-constant monitor (the five blocks wired).
* Ports: vdd vss c0 c1 c2 osc
*   c2 c1 c0  the filter's 3-bit capacitor trim code, 1.8 V logic levels (c0 the LSB)
*   osc       the oscillator output, buffered q of the latch: period
*             T = 2*[C(code)*vth/ichg + t_d] = 4*8*(13 + code)*R_u*C_u + 2*t_d
* Not a listed cell: benches .include this file; the blocks are the listed cells.
* Switching (architecture, section 2): phi high, va ramps and vb is held at vss; the
* comparator on va resets the latch (r), the one on vb sets it (s).
.subckt appraise_rc vdd vss c0 c1 c2 osc
xbias vdd vss vbn vbp vcas bias
xvtoi vdd vss vbp vcas phi phib va vb vth vtoi
xcap  vdd vss phi phib c0 c1 c2 va vb capbank
xcmpa vdd vss vbn vbp va vth r comparator
xcmpb vdd vss vbn vbp vb vth s comparator
xlat  vdd vss s r phi phib osc srlatch
* Estimated wire loads, marked as such: no layout is drawn yet. A ramp node runs
* about 150 um of metal 2/3 from the bank to the steering cascode and the comparator
* (about 0.1 fF/um); a comparator output about 50 um to the latch.
cwa va vss 15f
cwb vb vss 15f
cwr r  vss 5f
cws s  vss 5f
.ends appraise_rc
