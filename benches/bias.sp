appraise-rc: bias block bench
* Prints the unit currents that vbn and vbp set, the cascode bias, the block's own
* supply current, the settling time after a 1 us supply ramp, the mirror's headroom and
* the least VDS - Vdsat of the block's devices (at the end of the transient).
* Power-down (architecture, section 8): ioff_na, the supply current of a second copy held
* with en low, averaged over 8 to 10 us of the same transient (the block alone; the IP's
* figure is the powerdown bench's), and its rails (vbn at vss, vbp and vcas at vdd).
* the supply ramps from 0 to vdd in 1 us, en (high: running) with it
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
xb vdd 0 en enb vbn vbp vcas bias
* the powered-down copy, on its own supply, en at vss
vdo vddo 0 pwl(0 0 1u {vdd})
xbo vddo 0 0 enbo vbno vbpo vcaso bias
* unit loads: what a 0.5 uA unit gives at each rail (drains to fixed levels)
vn dn 0 {vdd/2}
xun dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
vp dp 0 {vdd/2}
xup dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
* one steering cascode as vtoi has it (xca, pfet_01v8_lvt 12/1.2 with its junctions), fed at its
* source po by ichg at tt (ideal, the same at every corner)
ic vdd po 1.35u
xcas 0 vcas po vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
.control
set num_threads=1
save vdd vbn vbp vcas po i(vn) i(vp) i(vdd) xb.st i(vdo) vbno vbpo vcaso
save @m.xb.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xb.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xb.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xmnc.msky130_fd_pr__nfet_01v8[vds] @m.xb.xmnc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xb.xmpc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xb.xmpc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 10u
meas tran iun find i(vn) at=9.9u
meas tran iup find i(vp) at=9.9u
let iun_ua = -iun*1e6
let iup_ua = iup*1e6
echo "iunit_n_ua = $&iun_ua"
echo "iunit_p_ua = $&iup_ua"
meas tran ivdd avg i(vdd) from=8u to=10u
* own current: total from vdd less the PMOS unit load and the cascode's 1.27 uA
let ibias_ua = -ivdd*1e6 - 1.27 - iup_ua
echo "ibias_ua = $&ibias_ua"
meas tran ivdo avg i(vdo) from=8u to=10u
let ioff_na = -ivdo*1e9
echo "ioff_na = $&ioff_na"
meas tran vbnoff find v(vbno) at=9.9u
meas tran vbpoff find v(vbpo) at=9.9u
meas tran vcasoff find v(vcaso) at=9.9u
let x = vbnoff*1e3
echo "off_vbn_mv = $&x"
let x = (v(vdd)[length(v(vdd))-1] - vbpoff)*1e3
echo "off_vdd_minus_vbp_mv = $&x"
let x = (v(vdd)[length(v(vdd))-1] - vcasoff)*1e3
echo "off_vdd_minus_vcas_mv = $&x"
meas tran vcasv find v(vcas) at=9.9u
meas tran pov find v(po) at=9.9u
meas tran vddv find v(vdd) at=9.9u
let headroom = vddv - pov
echo "mirror_headroom_v = $&headroom"
meas tran stv find v(xb.st) at=9.9u
* settling: from VDD reaching 1.62 V to the last time vbn is 1 % off its final value
meas tran vbnfin find v(vbn) at=9.9u
let lo = vbnfin*0.99
meas tran tlo when v(vbn)=lo cross=last
let tset_us = max(tlo - 1.62/vddv*1e-6, 0)*1e6
echo "settle_us = $&tset_us"
* margins at the end of the transient (9.9 us)
set worst = 10
set wname = none
foreach d xb.xmn1 xb.xmn2 xb.xmnc
  let x = abs(@m.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  meas tran xe find x at=9.9u
  if xe < $worst
    set worst = $&xe
    set wname = $d
  end
end
foreach d xb.xmp1 xb.xmp2 xb.xmpc
  let x = abs(@m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  meas tran xe find x at=9.9u
  if xe < $worst
    set worst = $&xe
    set wname = $d
  end
end
echo "least_vds_minus_vdsat_v = $worst"
echo "least_margin_device: $wname"
.endc
.end
