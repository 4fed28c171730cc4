* capbank: the two ping-pong capacitor banks of appraise-rc, with their resets.
* Ports (architecture, section 2): vdd vss phi phib c0 c1 c2 va vb
*   va, vb    ramp nodes of banks A and B; every C_u has its top plate (c0 terminal) here
*   c2 c1 c0  the filter's 3-bit trim code (1.8 V logic, c0 the LSB): C(code) = (13 + code) C_u
*   phi       high: bank B held at vss (A ramps);  phib high: bank A held at vss (B ramps)
*   vdd       not used by a device; kept for the port order (the drawn core's guard ring)
* Each bank: 13 fixed C_u (bottom plate at vss) and bits of 1, 2 and 4 C_u whose bottom
* plates go to vss through binary-sized NMOS switches, as in the filter's own bank. Every
* C_u is its own instance (no m), so each unit draws its own mismatch.
* Capacitance on va, vb that is not C_u: the reset switch's drain junction and overlap, the
* straps, and each off bit's floating bottom plates with their line to the switch column,
* which load the ramp through C_bit in series (about their own capacitance to ground).
* The cap model has no bottom-plate parasitic; the drawn core's extraction adds it. Drawn
* bank A, extracted (capbank bench, tt, 2026-12-22): 65.9 fF at code 0, 43.5 at code 4,
* 16.6 at code 7; bank B 16 to 23 fF more (two straps and a spine); C(4)/C(0) =
* 1.2922 against 17/13 = 1.3077 (design failures, "capbank: the off bits' floating plates").
* Junctions are given as drawn: one finger, contacted diffusion 0.29 um long
* (ad = W*0.29, pd = 2*(W + 0.29)).
.subckt capbank vdd vss phi phib c0 c1 c2 va vb
* ---- bank A on va --------------------------------------------------
xcaf00 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf01 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf02 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf03 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf04 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf05 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf06 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf07 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf08 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf09 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf10 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf11 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf12 va vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
*    13 fixed units: the base B of C(code) = (B + code) C_u
xcab00 va abp0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcab10 va abp1 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcab11 va abp1 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcab20 va abp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcab21 va abp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcab22 va abp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcab23 va abp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xmas0 abp0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmas1 abp1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmas2 abp2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
*    bit switches: one a bit, 1:2:4 as the bits (W 0.42, 0.84, 1.68; L 0.15), in the
*    drawn core's column beside the array; each bit's units share one bottom-plate net.
*    On, about 2 kOhm x C_u a unit, 0.4 ns, settled within any reset; off, the bit's
*    floating plates and their line to the column load the ramp (see the header);
*    18 pA/um leakage at ff_hot, 1.0 V (the floating plates' only path)
xmar va phib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
*    reset of bank A while phib is high. W = 1.5 pulls C(code 7)
*    from vth + 0.1 V below 10 mV in 16 ns at ss_cold (high RC), below vth in about 1 ns;
*    L = 0.15 keeps the release pedestal (channel charge) under 1 mV at code 0 (0.77 mV,
*    ff_hot); a longer L with the same pull-down doubles it (L = 0.25: 1.5 mV). Off at
*    1.0 V, ff_hot, this switch leaks 0.03 nA and the ramp node 0.1 nA with the off bits'
*    switches (through their floating plates): under 1.3 nA (0.1 % of ichg) 13 times over.
*    Standard-Vt nfet_01v8: nfet_01v8_lvt of the same size leaks 7 times more.
* ---- bank B on vb --------------------------------------------------
xcbf00 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf01 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf02 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf03 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf04 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf05 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf06 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf07 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf08 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf09 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf10 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf11 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf12 vb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
*    13 fixed units: the base B of C(code) = (B + code) C_u
xcbb00 vb bbp0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbb10 vb bbp1 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbb11 vb bbp1 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbb20 vb bbp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbb21 vb bbp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbb22 vb bbp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbb23 vb bbp2 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xmbs0 bbp0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbs1 bbp1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbs2 bbp2 c2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
*    bit switches: one a bit, 1:2:4 as the bits (W 0.42, 0.84, 1.68; L 0.15), in the
*    drawn core's column beside the array; each bit's units share one bottom-plate net.
*    On, about 2 kOhm x C_u a unit, 0.4 ns, settled within any reset; off, the bit's
*    floating plates and their line to the column load the ramp (see the header);
*    18 pA/um leakage at ff_hot, 1.0 V (the floating plates' only path)
xmbr vb phi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
*    reset of bank B while phi is high. W = 1.5 pulls C(code 7)
*    from vth + 0.1 V below 10 mV in 16 ns at ss_cold (high RC), below vth in about 1 ns;
*    L = 0.15 keeps the release pedestal (channel charge) under 1 mV at code 0 (0.77 mV,
*    ff_hot); a longer L with the same pull-down doubles it (L = 0.25: 1.5 mV). Off at
*    1.0 V, ff_hot, this switch leaks 0.03 nA and the ramp node 0.1 nA with the off bits'
*    switches (through their floating plates): under 1.3 nA (0.1 % of ichg) 13 times over.
*    Standard-Vt nfet_01v8: nfet_01v8_lvt of the same size leaks 7 times more.
.ends capbank
