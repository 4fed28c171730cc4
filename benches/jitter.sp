appraise-rc: jitter bench (cycle-to-cycle jitter, an ESTIMATE from .noise)
* An estimate, not a transient-noise run (review B4, rebuilt as review R4 asks). The
* cycle-to-cycle jitter J(n) = T(n) - T(n-1). Each half period ends where the ramp, started
* from VSS at the swap, crosses vth; so a period error, in volts at the comparator input,
* is the sum of the two crossings' errors. Each noise spectrum S(f) (one-sided, from
* .noise at the operating point below) is weighted by its transfer into J and integrated:
*   ichg   the ramp integrates ichg's noise over the whole period (two ramps of T/2,
*          back to back): window (sin(pi f T)/(pi f C))^2, volts at the crossing
*   vth    sampled at the two crossings of a period, T/2 apart: window 4 cos^2(pi f T/2)
*   cmp    the comparator's input-referred noise (inoise at its input source: o1's noise
*          over stage 1's gain at each frequency, not over its DC gain), sampled like vth
*          and averaged over the comparator's integrating window t_d, its delay measured
*          below at this corner's slope: window sinc^2(pi f t_d) 4 cos^2(pi f T/2), a
*          noise bandwidth of 1/(2 t_d)
* and each by the cycle-to-cycle difference 4 sin^2(pi f T). Each part prints as
* jit_<part>_mv, the rms voltage per crossing that four independent crossings would need
* to give that part of J (sigma_J/2, in volts at the comparator input): the unit of the
* architecture's noise shares (comparator 0.2, ichg 0.25, vth tap 0.1 mV).
* vq and vth are taps of one ladder, so the ladder's noise reaches ichg (through vq) and
* vth together: jit_taps_mv is one run of both, correlated, on the period's own error
* e = vth(t) + vth(t - T/2) - (T/C) * mean of i_n over [t - T, t], made of noiseless
* controlled sources and delay lines, weighted by the cycle-to-cycle difference alone.
* The sum (jit_sum_mv) adds the taps' run and the comparator as independent parts.
* jitter_pct = 100 * sigma_J / T. Left out: the OTA's and mirror's chopping (phi is held,
* so their noise counts unchopped, the pessimistic side) and the reset switches' kT/C on
* the emptied bank (the ramp starts from the rail through an on switch).
* Operating point: phi high (A ramps), va held at vth by a source that carries ichg,
* comparator inputs both at vth (its balanced point). Sparse solver: KLU breaks .noise.
.options sparse
.include top/appraise_rc.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
xb vdd 0 en enb vbn vbp vcas bias
vphi phi 0 {vdd}
vphib phib 0 0
vva va 0 {vdd/2}
vvb vb 0 0
xv vdd 0 en enb vbp vcas phi phib va vb vth vtoi
* ichg as a voltage (1 V per A) for the noise analysis: a bench probe, not a cell part
hi ni 0 vva 1
* the taps together, exactly: the period's error in volts at the crossing, built of
* noiseless elements (controlled sources, lossless delay lines) so that .noise gives the
* correlated sum of both paths: e = vth(t) + vth(t - T/2) - 2 y(t), y the mean of x
* over the period [t - T, t], x = i_n * vth/ichg (kx set after the op; tpp, the period,
* by alterparam and reset)
.param tpp=4.8u
vkx kx 0 0
bx xt 0 v = v(kx)*v(ni)
gint 0 zi xt 0 1
cint zi 0 1
gleak zi 0 zi 0 1e-9
ezb zb 0 zi 0 1
tdz zb 0 zd 0 z0=50 td={tpp}
gtz zd 0 zd 0 0.02
eth1 tb 0 vth 0 1
tdt tb 0 vthd 0 z0=50 td={tpp/2}
gtt vthd 0 vthd 0 0.02
be pe 0 v = v(vth) + v(vthd) - 2*(v(zi) - v(zd))/{tpp}
* comparator at its balanced point: inp on vth through a 0 V source (the gain's input)
vin inp vth dc 0 ac 1
xc vdd 0 enb vbn vbp inp vth out comparator
* a second comparator for its delay t_d: inp2 ramps through vth at this corner's slope
* (v(sl) in V/us, set after the op), from 50 mV below vth, inn on a copy of vth
vsl sl 0 0
eth th2 0 vth 0 1
bramp inp2 0 v = v(th2) - 0.05 + v(sl)*1e6*time
xc2 vdd 0 enb vbn vbp inp2 th2 out2 comparator
* C_u for C(code 4) = 17 C_u
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
.control
set num_threads=1
op
let x = abs(i(vva))
set ichg = $&x
let x = v(vth)
set vthv = $&x
let x = $ichg*1e6
echo "ichg_ua = $&x"
echo "vth_v = $vthv"
* C(code 4) from the admittance of one C_u at 1 MHz
ac lin 1 1meg 1meg
let x = 17*(abs(imag(i(vcu)))/(2*pi*1e6))
set cbank = $&x
let tr = $cbank*$vthv/$ichg
set trv = $&tr
let tp = 2*tr
set tpv = $&tp
let x = tp*1e6
echo "period_est_us = $&x"
let slope = $ichg/$cbank
set slv = $&slope
* the comparator's delay at this slope: inp2 crosses vth at 0.05/slope
let x = $slv*1e-6
alter vsl dc = $&x
let x = 0.05/$slv + 1.5u
set tstv = $&x
tran 0.2n $tstv 0 0.2n
let vh = v(vdd)[0]/2
set vhv = $&vh
let tdo = -1
meas tran tdo when v(out2)=$vhv rise=1
if tdo le 0
  echo "error: the delay comparator never switched"
  quit 1
end
let td = tdo - 0.05/$slv
if td le 0
  echo "error: the delay comparator switched before its input crossed vth"
  quit 1
end
set tdv = $&td
let x = td*1e9
echo "cmp_delay_ns = $&x"
* each noise run leaves two plots, the spectrum and then the totals: check their names
* 1. ichg: the period's ramp window and the cycle-to-cycle difference
noise v(ni) vin dec 40 1 1g
strcmp pcmp $curplot noise2
if $pcmp ne 0
  echo "error: ichg noise totals in $curplot, not noise2"
  quit 1
end
setplot noise1
let w = (sin(pi*frequency*$tpv)/(pi*frequency*$cbank))^2 * 4*sin(pi*frequency*$tpv)^2
let var = integ(onoise_spectrum^2*w)
let x = sqrt(var[length(var)-1])/2
set sig_ichg = $&x
let x = $sig_ichg*1e3
echo "jit_ichg_mv = $&x"
* 2. the vth tap: sampled at two crossings a period
noise v(vth) vin dec 40 1 1g
strcmp pcmp $curplot noise4
if $pcmp ne 0
  echo "error: vth noise totals in $curplot, not noise4"
  quit 1
end
setplot noise3
let w = 4*cos(pi*frequency*$tpv/2)^2 * 4*sin(pi*frequency*$tpv)^2
let var = integ(onoise_spectrum^2*w)
let x = sqrt(var[length(var)-1])/2
set sig_vth = $&x
let x = $sig_vth*1e3
echo "jit_vth_mv = $&x"
* 3. the comparator: input-referred (inoise at vin), over its integrating window t_d
noise v(xc.o1) vin dec 40 1 1g
strcmp pcmp $curplot noise6
if $pcmp ne 0
  echo "error: comparator noise totals in $curplot, not noise6"
  quit 1
end
setplot noise5
let sx = sin(pi*frequency*$tdv)/(pi*frequency*$tdv)
let w = sx^2 * 4*cos(pi*frequency*$tpv/2)^2 * 4*sin(pi*frequency*$tpv)^2
let var = integ(inoise_spectrum^2*w)
let x = sqrt(var[length(var)-1])/2
set sig_cmp = $&x
let x = $sig_cmp*1e3
echo "jit_cmp_mv = $&x"
* 4. ichg and the vth tap together (one ladder): the period error e, weighted by the
* cycle-to-cycle difference alone; the circuit is read again with tpp and kx
alterparam tpp = $tpv
reset
let x = $vthv/$ichg
alter vkx dc = $&x
noise v(pe) vin dec 40 1 1g
strcmp pcmp $curplot noise8
if $pcmp ne 0
  echo "error: the taps' noise totals in $curplot, not noise8"
  quit 1
end
setplot noise7
let w = 4*sin(pi*frequency*$tpv)^2
let var = integ(onoise_spectrum^2*w)
let x = sqrt(var[length(var)-1])/2
set sig_taps = $&x
let x = $sig_taps*1e3
echo "jit_taps_mv = $&x"
* the sum, per crossing, in time; then the cycle-to-cycle figure (an estimate): the taps
* together (ichg and vth, correlated) and the comparator, independent of them
let sigv = sqrt($sig_taps^2 + $sig_cmp^2)
let x = sigv*1e3
echo "jit_sum_mv = $&x"
let sigj = 2*sigv/$slv
let x = sigj*1e9
echo "sigma_cc_ns = $&x"
let x = 100*sigj/$tpv
echo "jitter_pct = $&x"
.endc
.end
