appraise-rc: vtoi block bench
* DC: ichg into va with phi high (va at VSS and at vth + 50 mV), the same into vb with
* phib high (the half-period asymmetry), the loop's tracking error vs - vq, margins.
* Least VDS - Vdsat over the block's devices that carry ichg or bias the loop (phi high).
* AC: a copy of the chopped OTA alone (phi phase held), open loop, at the loop's operating
* point: its output is held at the loop's o by a DC level shift from the inverting input
* through a large inductor (DC feedback only); the AC input drives the inverting input.
vdd vdd 0 {vdd}
xb vdd 0 vbn vbp vcas bias
vphi phi 0 {vdd}
vphib phib 0 0
vva va 0 0
vvb vb 0 0
xv vdd 0 vbp vcas phi phib va vb vth vtoi
* the OTA copy for the open-loop gain (bench parts: L, C and sources)
vqo qo 0 0.45
vpo pho 0 {vdd}
vpon phon 0 0
vpbo phbo 0 0
vpbon phbon 0 {vdd}
xo vdd 0 vbp qo fb phi phib pho phon phbo phbon oo vtoi_ota
xcoo oo 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=5
*    the same 1 pF as the OTA's load in the block
lfb oo lsh 1e9
vsh lsh fb 0.43
cfb fb acin 1
vac acin 0 dc 0 ac 1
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
set ov = $&x
let x = v(xv.vq)
set vqv = $&x
* least VDS - Vdsat (magnitudes) over the loop's devices, phi high
set worst = 10
set wname = none
foreach d xv.xota.xmt xv.xota.xm1 xv.xota.xm2 xv.xma xv.xmb xv.xca
  let x = abs(@m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if x < $worst
    set worst = $&x
    set wname = $d
  end
end
foreach d xv.xota.xml1 xv.xota.xml2
  let x = abs(@m.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  if x < $worst
    set worst = $&x
    set wname = $d
  end
end
foreach d xv.xota.xmc1 xv.xota.xmc2 xv.xmf
  let x = abs(@m.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if x < $worst
    set worst = $&x
    set wname = $d
  end
end
echo "least_vds_minus_vdsat_v = $worst"
echo "least_margin_device: $wname"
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
* the OTA copy: inputs at the loop's vq, output held at the loop's o
alter vqo dc = $vqv
let x = $ov - $vqv
alter vsh dc = $&x
alter vphi dc = $&vdd
alter vphib dc = 0
op
let x = v(oo)
echo "ota_copy_out_v = $&x"
ac dec 10 1 1g
let g = abs(v(oo))
let x = 20*log10(g[0])
echo "ota_gain_db = $&x"
meas ac ota_ugf_hz when vdb(oo)=0 fall=1
.endc
.end
