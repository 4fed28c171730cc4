appraise-rc: jitter bench (cycle-to-cycle jitter, an ESTIMATE from .noise)
* An estimate, not a transient-noise run (review B4). Each half period ends when the ramp
* crosses vth; the noise at that crossing, referred to the comparator input, has three
* parts, printed in mV rms per crossing:
*   jit_ichg_mv  ichg's current noise integrated on C(code 4) over the ramp time t_r:
*                sigma^2 = integral of S_i(f) * (sin(pi f t_r)/(pi f C))^2 df
*   jit_vth_mv   the threshold tap's voltage noise, integrated over all frequencies
*   jit_cmp_mv   the comparator: noise at its first-stage output, integrated, divided by
*                the stage's DC gain from inp
* sigma_t = sigma_v/slope per crossing; a period holds two independent crossings, so
* the cycle-to-cycle jitter is 2*sigma_t: jitter_pct = 100 * 2 * sigma_t / T.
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
* comparator at its balanced point, inputs both on vth
xc vdd 0 vbn vbp vth vth out comparator
* C_u for C(code 4) = 17 C_u
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
.control
set num_threads=1
op
let x = i(vva)
set ichg = $&x
let x = v(vth)
set vthv = $&x
ac lin 1 1meg 1meg
let x = 17*(-imag(i(vcu))/(2*pi*1e6))
set cbank = $&x
let tr = $cbank*$vthv/$ichg
set trv = $&tr
* 1. ichg noise, weighted by the ramp's integrating window
noise v(ni) vdd dec 40 1 1g
setplot noise1
let w = (sin(pi*frequency*$trv)/(pi*frequency*$cbank))^2
let si = onoise_spectrum^2
let sv = si*w
let var = integ(sv)
let sig = sqrt(var[length(var)-1])
set sig_ichg = $&sig
* 2. the vth tap's noise
noise v(vth) vdd dec 40 1 1g
setplot noise3
let var = integ(onoise_spectrum^2)
let sig = sqrt(var[length(var)-1])
set sig_vth = $&sig
* 3. the comparator: first-stage output noise over its DC gain from inp
noise v(xc.o1) vdd dec 40 1 1g
setplot noise5
let var = integ(onoise_spectrum^2)
let sig1 = sqrt(var[length(var)-1])
set sig_o1 = $&sig1
.endc
.end
