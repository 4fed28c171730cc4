* bias: beta multiplier with start-up
.subckt bias vdd vss en enb vbn vbp vcas
* vbn, vbp: gate rails of the 0.5 uA units (nfet_01v8 2/4, pfet_01v8_lvt 2/4); vcas: vtoi's cascodes
* --- power-down: en low takes vbn to vss, vbp and vcas to vdd, the start-up off ------
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*    enb = NOT en, minimum inverter: it drives only switch gates
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
*    vbn to vss while en is low; L = 0.5 for less leakage out of the running diode
xpdp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
*    vbp to vdd while en is low: the PMOS units off
xpdc vcas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
*    vcas to vdd while en is low: the replica and vtoi's cascodes off, Rc carries nothing
xpds st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
*    st to vss while en is low, so ms3 does not fight xpdp
xpdu su0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
*    cuts the start-up's pull-up chain while en is low; fully on while running
* --- core: NMOS beta multiplier, K = 4: I = n*UT*ln(K)/Rb, so gm follows 1/R_u (review B2)
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
*    the NMOS unit as a diode: defines vbn; L = 4 for low lambda
xmn2 vbp vbn ns2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4
*    K = 4 units: n*UT*ln(K), about 45 mV at 27 C, across Rb
xrb1 ns2 nrb vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrb2 nrb nrb2 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrb3 nrb2 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
*    Rb = 3 R_u, the filter's own resistor: 0.5 uA at tt
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
*    PMOS unit: feeds the NMOS diode
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
*    PMOS unit as a diode: defines vbp
* --- cascode bias: vcas = VDD - I*Rc - VSG(replica) ---------------------------------
xrc1 vdd rc1 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc4 rc3 rc4 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc5 rc4 rc5 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc6 rc5 rc6 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc7 rc6 rc7 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc8 rc7 rc8 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc9 rc8 rc9 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc10 rc9 rc10 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc11 rc10 rc11 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc12 rc11 rc12 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc13 rc12 rc13 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc14 rc13 rc14 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc15 rc14 rc15 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrc16 rc15 rcx vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
*    Rc = 16 R_u: vtoi's mirror VSD 0.24 to 0.33 V, 50 mV clear of its Vdsat and of its cascode's
xmpc rcx vcas vcas vdd sky130_fd_pr__pfet_01v8_lvt w=4.32 l=1.2
*    replica of vtoi's cascodes (12/1.2 at about 1.35 uA) at their current density
xmnc vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
*    one NMOS unit: I3 = I
xcc vcas vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=6
*    6 C_u (1.2 pF): holds vcas against the cascode gates' switched charge (review R3)
* --- start-up: st high while vbn is low; off once vbn is up ------------------------
xms1a st  vbn su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xms1b su1 vbn su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xms1c su2 vbn su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xms1d su3 vbn su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
*    weak pull-up, four pieces of L = 10 (inside the model bin, review R1), gates on vbn
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
*    pulls st to vss once vbn carries the unit current
xms3 vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
*    pulls vbp down while st is high: the loop starts
.ends bias
