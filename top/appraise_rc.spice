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
* Route estimates between cells, marked as such (review R5): the capbank is drawn and its
* extraction carries its own straps, lines and switches; the routes from it to the other
* cells are not drawn until the whole IP is. Sized from the drawn floorplan: the bank's
* va and vb ports sit on its right edge (met4, x = 141.6 um, at y = 41.2 and 11.5 um),
* and vtoi's steering cascodes and the two comparators stand in a column right of the
* bank, about 60 um of met3 from each port to a cascode drain and a comparator gate
* (about 0.1 fF/um: 6 fF); a comparator output runs about 50 um to the latch (5 fF).
cwa va vss 6f
cwb vb vss 6f
cwr r  vss 5f
cws s  vss 5f
.ends appraise_rc
