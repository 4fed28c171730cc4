* appraise_rc: the RC time-constant monitor
.subckt appraise_rc vdd vss en c0 c1 c2 osc
xbias vdd vss en enb vbn vbp vcas bias
xvtoi vdd vss en enb vbp vcas phi phib va vb vth vtoi
xcap  vdd vss phi phib c0 c1 c2 va vb sa sb capbank
* each comparator reads its bank's sensed plates (architecture, section 8)
xcmpa vdd vss enb vbn vbp sa vth r comparator
xcmpb vdd vss enb vbn vbp sb vth s comparator
xlat  vdd vss en s r phi phib osc srlatch
* route estimates, marked as such until the whole IP is drawn (review R5): about 100 um of met3
* at 0.1 fF/um from the bank's ramp port to vtoi's steering cascode, and from its sensed port to
* the comparator's gate, alike for A and B; about 50 um from a comparator's output to the latch
cwa va vss 10f
cwb vb vss 10f
csa sa vss 10f
csb sb vss 10f
cwr r  vss 5f
cws s  vss 5f
.ends appraise_rc
