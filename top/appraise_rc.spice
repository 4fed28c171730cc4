* appraise_rc: the RC time-constant monitor
.subckt appraise_rc vdd vss en c0 c1 c2 osc
xbias vdd vss en enb vbn vbp vcas bias
xvtoi vdd vss en enb vbp vcas phi phib va vb vth vtoi
xcap  vdd vss phi phib c0 c1 c2 va vb sa sb capbank
* each comparator reads its bank's sensed plates (architecture, section 8)
xcmpa vdd vss enb vbn vbp sa vth r comparator
xcmpb vdd vss enb vbn vbp sb vth s comparator
xlat  vdd vss en s r phi phib osc srlatch
* the routes: each net's capacitance in the whole IP's extraction less what the blocks' own
* extractions put on its ports (make routes: scripts/routes.py; every coupling lumped to
* vss), from the drawn IP of layout/appraise_rc.py at 455722b (2026-12-23)
cwa   va    vss 19.29f
cwb   vb    vss 17.72f
csa   sa    vss 13.41f
csb   sb    vss 12.59f
cwr   r     vss 24.03f
cws   s     vss 12.48f
cth   vth   vss 33.24f
cphi  phi   vss 18.92f
cphib phib  vss 27.52f
cbn   vbn   vss 32.96f
cbp   vbp   vss 49.30f
ccas  vcas  vss 16.42f
cen   en    vss 40.49f
cenb  enb   vss 49.10f
cc0   c0    vss 18.35f
cc1   c1    vss 18.54f
cc2   c2    vss 14.96f
cosc  osc   vss 25.52f
.ends appraise_rc
