* appraise-rc: the unit devices, defined once for cells and benches alike.
* R_u: the receiver filter's unit resistor, sky130_fd_pr__res_high_po_0p69.
*      Its length sets the period: T(code 4, tt) = 5.00 us with the comparator
*      delay included (architecture, section 1). With the top-plate switched bank (section
*      8's exact bank, about 11 % of C(code 0) on a ramp node that is not C_u) L = 89.4 um
*      gave 5.300 us and L = 84.4 um 5.009 us (osc bench, tt, 2026-12-23): 84.25 um by
*      the line through the two.
* C_u: the filter's unit capacitor, sky130_fd_pr__cap_mim_m3_1, 10 um x 10 um.
* Unit bias devices (gate rails of the bias cell, 0.5 uA each at tt):
*      vbn: sky130_fd_pr__nfet_01v8     W=2 L=4, source at vss
*      vbp: sky130_fd_pr__pfet_01v8_lvt W=2 L=4, source at vdd
.param ru_l = 84.25
.param cu_w = 10

* unitrc: the unit-RC replica that the benches measure R_u and C_u on (review R7), on
* sources of the bench's own, at the corner and temperature of the run.
*   ru  16 independent R_u, four strings of four in parallel, to vss: R_u = V(ru)/I(ru)
*   cu  one C_u to vss: C_u = I(cu)/(dV/dt) under a ramp
* Independent instances (no m), so that each unit draws its own mismatch.
.subckt unitrc ru cu vss
xr00 ru  r01 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr01 r01 r02 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr02 r02 r03 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr03 r03 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr10 ru  r11 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr11 r11 r12 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr12 r12 r13 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr13 r13 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr20 ru  r21 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr21 r21 r22 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr22 r22 r23 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr23 r23 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr30 ru  r31 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr31 r31 r32 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr32 r32 r33 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xr33 r33 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xcu cu vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
.ends unitrc

* Integration for every run: gear. The whole-circuit benches also take at most 1 ns a
* step; trapezoidal steps, or longer ones, gave false double edges at the latch flip
* (design failures, "Trapezoidal steps and long steps"). Operating points, .ac and
* .noise are not affected.
.options method=gear
* Matrix solver: KLU, for the run time: ngspice's default (Sparse 1.3) took 19 % longer on a
* 6 us cut of the startup deck at ss_cold and 10 % longer on the osc deck at tt (each pair run
* side by side, 2026-12-23). The figures moved by 0.002 % or less: osc t_over_rc 571.006 tt
* (unchanged) and 568.745 ss_cold against 568.733; startup t_start_us 12.2708 tt and 14.7542
* ss_cold against 12.2713 and 14.7551 (signoff sim with KLU, 2026-12-23, against the .ci/run
* of 7adb26d the same day).
.options klu
