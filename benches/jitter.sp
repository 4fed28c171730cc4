appraise-rc: jitter bench (cycle-to-cycle jitter, an ESTIMATE from .noise)
* An estimate, not a transient-noise run (review B4). Each half period ends when the ramp
* crosses vth; the noise at that crossing, referred to the comparator input, has three
* parts, printed in mV rms per crossing:
*   jit_ichg_mv  ichg's current noise integrated on C(code 4) over the ramp time t_r:
*                sigma^2 = integral of S_i(f) * (sin(pi f t_r)/(pi f C))^2 df
*   jit_vth_mv   the threshold tap's voltage noise, integrated over all frequencies
*   jit_cmp_mv   the comparator: noise at its first-stage output, integrated, divided by
*                the stage's DC gain from inp
* sigma_t = sigma_v/slope per crossing, slope = ichg/C; a period holds two independent
* crossings, so the period's rms error is sqrt(2)*sigma_t and the cycle-to-cycle jitter
* (the difference of two periods) is 2*sigma_t: jitter_pct = 100 * 2 * sigma_t / T, with
* T = 2 * C * vth / ichg. Left out: the OTA's chopping (phi is held, so its 1/f noise is
* counted unchopped, a pessimistic part) and the reset switches' kT/C on the emptied bank
* (the ramp starts from the rail through an on switch).
* Operating point: phi high (A ramps), va held at vth by a source that carries ichg,
* comparator inputs both at vth (its balanced point). Sparse solver: KLU breaks .noise.
.options sparse
.include top/appraise_rc.spice
vdd vdd 0 {vdd}
xb vdd 0 vbn vbp vcas bias
vphi phi 0 {vdd}
vphib phib 0 0
vva va 0 {vdd/2}
vvb vb 0 0
xv vdd 0 vbp vcas phi phib va vb vth vtoi
* ichg as a voltage (1 V per A) for the noise analysis: a bench probe, not a cell part
hi ni 0 vva 1
* comparator at its balanced point: inp on vth through a 0 V source (the gain's input)
vin inp vth dc 0 ac 1
xc vdd 0 vbn vbp inp vth out comparator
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
* C(code 4) from the admittance of one C_u at 1 MHz; stage-1 gain at 10 Hz (DC)
ac lin 1 1meg 1meg
let x = 17*(abs(imag(i(vcu)))/(2*pi*1e6))
set cbank = $&x
ac lin 1 10 10
let x = abs(v(xc.o1))
set a1 = $&x
echo "cmp_gain1 = $a1"
let tr = $cbank*$vthv/$ichg
set trv = $&tr
let x = 2*tr*1e6
echo "period_est_us = $&x"
* 1. ichg noise, weighted by the ramp's integrating window over t_r
noise v(ni) vin dec 40 1 1g
setplot previous
let w = (sin(pi*frequency*$trv)/(pi*frequency*$cbank))^2
let sv = onoise_spectrum^2*w
let var = integ(sv)
let x = sqrt(var[length(var)-1])
set sig_ichg = $&x
let x = $sig_ichg*1e3
echo "jit_ichg_mv = $&x"
* 2. the vth tap's noise, 1 Hz to 1 GHz
noise v(vth) vin dec 40 1 1g
let x = onoise_total
set sig_vth = $&x
let x = $sig_vth*1e3
echo "jit_vth_mv = $&x"
* 3. the comparator: stage-1 output noise, 1 Hz to 1 GHz, over its DC gain
noise v(xc.o1) vin dec 40 1 1g
let x = onoise_total/$a1
set sig_cmp = $&x
let x = $sig_cmp*1e3
echo "jit_cmp_mv = $&x"
* sum, per crossing, in time; then the cycle-to-cycle figure
let sigv = sqrt($sig_ichg^2 + $sig_vth^2 + $sig_cmp^2)
let slope = $ichg/$cbank
let sigt = sigv/slope
let x = sigt*1e9
echo "sigma_t_ns = $&x"
let x = 100*2*sigt/(2*$trv)
echo "jitter_pct = $&x"
.endc
.end
