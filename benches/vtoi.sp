appraise-rc: vtoi block bench
* the block with its bias cell, phi high: ichg into va, held by vva; the devices' margins
* are benches/vtoi_margins.sp's (device probes: the schematic only)
.include benches/vtoi_core.inc
* a copy of the chopped OTA alone, open loop at the loop's operating point: its output
* held at the loop's o by a DC level shift through a large inductor; AC into inn
vqo qo 0 0.45
vpo pho 0 {vdd}
vpon phon 0 0
vpbo phbo 0 0
vpbon phbon 0 {vdd}
xo vdd 0 vbp qo fb phi phib pho phon phbo phbon oo vtoi_ota
xcoo oo 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=3
*    the same 0.6 pF as the OTA's load in the block
lfb oo lsh 1e9
vsh lsh fb 0.43
cfb fb acin 1
vac acin 0 dc 0 ac 1
* review R3: a second bias and vtoi ramp two C(code 4) = 17 C_u through 0 V probes, each
* reset as in capbank, with both comparators on vth; phases overlap 5 ns at each swap
xb2 vdd 0 en enb2 vbn2 vbp2 vcas2 bias
vph2 ph2 0 pulse(0 {vdd} 0 1n 1n 2.5u 5u)
vphb2 phb2 0 pulse(0 {vdd} 2.5u 1n 1n 2.5u 5u)
xv2 vdd 0 en enb2 vbp2 vcas2 ph2 phb2 pa pb vth2 vtoi
vpa pa ra 0
vpb pb rb 0
xcra ra 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=17
xcrb rb 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=17
xmra ra phb2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrb rb ph2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcpa vdd 0 enb2 vbn2 vbp2 ra vth2 ra2 comparator
xcpb vdd 0 enb2 vbn2 vbp2 rb vth2 rb2 comparator
* one C_u for C(code 4)
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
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
let x = v(vth)
set vthv2 = $&x
let x = v(vdd)
set vddv = $&x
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
* the transient: half period 1.03 C*vth/ichg (each ramp crosses vth); ichg into each ramp
* in tenths of its third ramp (5 % of its time to its end) against its mean: ichg_dev_pct
ac lin 1 1meg 1meg
let x = 17*(abs(imag(i(vcu)))/(2*pi*1e6))
set cbank = $&x
let th = 1.03*$cbank*$vthv2/abs($ia0)
set thv = $&th
let x = th + 5n
set thov = $&x
let x = 2*th
set tpv = $&x
alter @vph2[pulse] = [ 0 $vddv 0 1n 1n $thov $tpv ]
alter @vphb2[pulse] = [ 0 $vddv $thv 1n 1n $thov $tpv ]
let x = 4*2*th
set tstv = $&x
save i(vpa) i(vpb) v(ra) v(rb) v(vth2)
* the OTA copy's 1e9 H and 1 F (DC feedback for its AC run) held the transient to
* steps of picoseconds after the first swap; it plays no part in the transient
alter lfb = 1e-3
alter cfb = 1e-12
tran 1n $tstv 0 1n
let sdev = 0
foreach k 1 2
  if $k eq 1
    set side = a
    let t0 = 2*2*$thv + 5n
  else
    set side = b
    let t0 = 2*2*$thv + $thv + 5n
  end
  let ts = t0 + 0.05*($thv - 5n)
  let te = t0 + $thv - 5n
  let tl = te - ts
  set tsv = $&ts
  set tev = $&te
  let im = 0
  meas tran im avg i(vp{$side}) from=$tsv to=$tev
  if im eq 0
    echo "error: no mean current into the ramp of $side"
    quit 1
  end
  foreach j 0 1 2 3 4 5 6 7 8 9
    let t1 = ts + $j*tl/10
    let t2 = ts + ($j + 1)*tl/10
    set t1v = $&t1
    set t2v = $&t2
    let ij = 0
    meas tran ij avg i(vp{$side}) from=$t1v to=$t2v
    if ij eq 0
      echo "error: no current into the ramp of $side in tenth $j"
      quit 1
    end
    let dj = 100*(ij/im - 1)
    echo "ichg_{$side}{$j}_pct = $&dj"
    if abs(dj) gt sdev
      let sdev = abs(dj)
    end
  end
end
echo "ichg_dev_pct = $&sdev"
.endc
.end
