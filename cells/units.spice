* appraise-rc: the unit devices, defined once for cells and benches alike.
* R_u: the receiver filter's unit resistor, sky130_fd_pr__res_high_po_0p69.
*      Its length sets the period: T(code 4, tt) = 5.00 us with the comparator
*      delay included (architecture, section 1).
* C_u: the filter's unit capacitor, sky130_fd_pr__cap_mim_m3_1, 10 um x 10 um.
* Unit bias devices (gate rails of the bias cell, 0.5 uA each at tt):
*      vbn: sky130_fd_pr__nfet_01v8     W=2 L=4, source at vss
*      vbp: sky130_fd_pr__pfet_01v8_lvt W=2 L=4, source at vdd
.param ru_l = 89.4
.param cu_w = 10
