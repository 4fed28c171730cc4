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
xcap  vdd vss phi phib c0 c1 c2 va vb sa sb capbank
xcmpa vdd vss enb vbn vbp sa vth r comparator
xcmpb vdd vss enb vbn vbp sb vth s comparator
xlat  vdd vss en s r phi phib osc srlatch
* Route estimates between cells, marked as such (review R5): the capbank is drawn and its
* extraction carries its own lines, switches and spines; the routes from it to the other
* cells are not drawn until the whole IP is. Sized from the drawn bank (185.7 x 128.3 um,
* layout/core.py, 2026-12-23): bank A's ramp port va is a met3 spine on its left edge and
* bank B's vb the mirror image on its right edge, both at y = 24.5 um; vtoi (whose two
* steering cascodes sit side by side) and the two comparators in a row below the bank's
* centre leave about 100 um of met3 from each port to its cascode drain and comparator gate
* (about 0.1 fF/um: 10 fF each, alike for A and B); a comparator output runs about 50 um to
* the latch (5 fF).
cwa va vss 10f
cwb vb vss 10f
cwr r  vss 5f
cws s  vss 5f
.ends appraise_rc
