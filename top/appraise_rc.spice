* appraise_rc: the whole RC time-constant monitor (the five blocks wired).
* Ports (architecture, section 8): vdd vss en c0 c1 c2 osc
*   en        power-down, 1.8 V logic, high to run; low: every static path off, both banks
*             held in reset, osc low (the blocks' headers say how each is held)
*   c2 c1 c0  the filter's 3-bit capacitor trim code, 1.8 V logic levels (c0 the LSB)
*   osc       the oscillator output, buffered q of the latch: period
*             T = 2*[C(code)*vth/ichg + t_d] = 4*8*(13 + code)*R_u*C_u + 2*t_d
* Not a listed cell: benches .include this file; the blocks are the listed cells.
* Switching (architecture, section 2): phi high, va ramps and vb is held at vss; the
* comparator on va resets the latch (r), the one on vb sets it (s).
.subckt appraise_rc vdd vss en c0 c1 c2 osc
xbias vdd vss en enb vbn vbp vcas bias
xvtoi vdd vss en enb vbp vcas phi phib va vb vth vtoi
xcap  vdd vss phi phib c0 c1 c2 va vb capbank
xcmpa vdd vss enb vbn vbp va vth r comparator
xcmpb vdd vss enb vbn vbp vb vth s comparator
xlat  vdd vss en s r phi phib osc srlatch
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
