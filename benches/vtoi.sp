appraise-rc: vtoi block bench
* DC: ichg into va with phi high (va at VSS and at vth + 50 mV), the same into vb with
* phib high (the half-period asymmetry), the loop's tracking error vs - vq, margins.
* AC: the chopped OTA alone, open loop, at the loop's operating point.
vdd vdd 0 {vdd}
xb vdd 0 vbn vbp vcas bias
vphi phi 0 {vdd}
vphib phib 0 0
vva va 0 0
vvb vb 0 0
xv vdd 0 vbp vcas phi phib va vb vth vtoi
.control
set num_threads=1
* ngspice keeps each analysis in its own plot: carry figures across in variables
op
let ia = i(vva)
set ia0 = $&ia
let x = (v(xv.vs) - v(xv.vq))*1e3
echo "track_err_mv = $&x"
let x = v(vdd) - v(xv.po)
echo "po_headroom_v = $&x"
let x = v(vth) + 0.05
set vtop = $&x
let x = v(xv.o)
echo "ota_out_v = $&x"
alter vva dc = $vtop
op
let ia1 = i(vva)
let x = 100*($ia0 - ia1)/$ia0
echo "compliance_pct = $&x"
alter vva dc = 0
alter vphi dc = 0
alter vphib dc = $&vdd
op
let ib = i(vvb)
let x = 100*($ia0 - ib)/($ia0 + ib)*2
echo "asym_pct = $&x"
let x = ($ia0 + ib)/2*1e6
echo "ichg_ua = $&x"
let x = -i(vdd)*1e6
echo "idd_total_ua = $&x"
.endc
.end
