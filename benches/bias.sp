appraise-rc: bias block bench
* Prints the unit currents that vbn and vbp set, the cascode bias, the block's own
* supply current, the settling time after a 1 us supply ramp and the mirror's headroom;
* the devices' least VDS - Vdsat is benches/bias_margins.sp's (device probes: the
* schematic only, since an extracted cell's devices are numbered, not named).
* Power-down (architecture, section 8): ioff_na, the supply current of a second copy held
* with en low, averaged over 8 to 10 us of the same transient (the block alone; the IP's
* figure is the powerdown bench's), and its rails (vbn at vss, vbp and vcas at vdd).
.include benches/bias_stim.inc
.control
set num_threads=1
save vdd vbn vbp vcas po i(vn) i(vp) i(vdd) xb.st i(vdo) vbno vbpo vcaso
tran 2n 10u
meas tran iun find i(vn) at=9.9u
meas tran iup find i(vp) at=9.9u
let iun_ua = -iun*1e6
let iup_ua = iup*1e6
echo "iunit_n_ua = $&iun_ua"
echo "iunit_p_ua = $&iup_ua"
meas tran ivdd avg i(vdd) from=8u to=10u
* own current: total from vdd less the PMOS unit load and the cascode's 1.35 uA (ic)
let ibias_ua = -ivdd*1e6 - 1.35 - iup_ua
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
.endc
.end
