* units: the unit devices and the unit-RC replica
* R_u: the filter's unit resistor, res_high_po_0p69; its length sets T(code 4, tt) = 5.00 us
.param ru_l = 87.25
* C_u: the filter's unit capacitor, cap_mim_m3_1, 10 um x 10 um
.param cu_w = 10

* unitrc: R_u and C_u measured at the run's corner and temperature, on the bench's own sources
*   ru  16 R_u, four strings of four in parallel, to vss: R_u = V(ru)/I(ru)
*   cu  one C_u to vss: C_u = I(cu)/(dV/dt) under a ramp
* Independent instances (no m): each unit draws its own mismatch.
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

* gear for every run: trapezoidal or long steps gave false double edges at the latch's flip
.options method=gear
* KLU: 10 to 19 % less run time than Sparse 1.3, the figures within 0.002 %
.options klu
