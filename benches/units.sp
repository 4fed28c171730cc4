appraise-rc: unit R and C at the corner and temperature
* Four independent R_u in series across vdd give R_u (a quarter of V/I); one C_u on a
* 1 V AC source gives C_u (its admittance at 1 MHz).
vr rt 0 {vdd}
xr00 rt  a1 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr01 a1  a2 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr02 a2  a3 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr03 a3  0  0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
vc ct 0 dc 0 ac 1
xc0 ct 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
.control
set num_threads=1
op
let r = v(rt)/(-i(vr))/4
echo "r_unit = $&r"
ac lin 1 1e6 1e6
let c = -imag(i(vc))/(2*pi*1e6)
echo "c_unit = $&c"
.endc
.end
