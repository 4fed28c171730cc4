* bias: beta-multiplier bias of appraise-rc, with its start-up branch.
* Ports (architecture, sections 2 and 8): vdd vss en enb vbn vbp vcas
*   en    1.8 V logic, high to run (power-down, architecture section 8)
*   enb   NOT en, made here (one inverter) for the IP's NMOS power-down switches
*   vbn   gate rail of the NMOS unit, nfet_01v8 W=2 L=4, source at vss: 0.5 uA at tt
*   vbp   gate rail of the PMOS unit, pfet_01v8_lvt W=2 L=4, source at vdd: 0.5 uA at tt
*   vcas  gate bias of vtoi's cascodes (pfet_01v8_lvt W=12 L=1.2 at ichg):
*         vcas = VDD - I3*Rc - VSG(replica), so the cascodes' sources, the mirror's
*         output and input nodes, sit I3*Rc (about 0.32 V at tt) below VDD.
* The core current is set by Rb, made of the filter's own R_u: I = n*UT*ln(K)/Rb in
* weak inversion, so a comparator's gm = I/(n*UT) = ln(K)/Rb follows 1/R_u and its
* delay keeps its share of the period T ~ R_u*C_u (review B2).
* No path stacks more than one VSG and one saturation voltage, so it runs and starts
* at 1.62 V, -40 C with ss devices (review L2).
* Power-down (en low): vbn to vss, vbp and vcas to vdd, st to vss and the start-up's
* pull-up chain cut: no device of the core, the cascode bias or the start-up carries
* current, and the rails turn off every unit that they bias in the other cells. On en's
* rise the start-up branch starts the core as at power-up. Every power-down switch is off
* while running and sits on a low-impedance rail node (vbn, vbp and vcas are diodes),
* where its off leakage (nA at ff_hot) moves no rail by a measurable amount.
.subckt bias vdd vss en enb vbn vbp vcas
* --- power-down ---------------------------------------------------------------
xeip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xein enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*    enb = NOT en: one minimum inverter, PMOS twice as wide; it drives only switch gates
*    (three here, one in vtoi, one in each comparator)
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
*    vbn to vss while en is low: the NMOS units (here, the comparators' tails and M6)
*    off. L = 0.5, not 0.15, for less off leakage out of the running vbn diode. With
*    all five switches the block draws 0.026 nA with en low and 1.432 uA running, its
*    settling 0.87 us (bias bench, tt, 2026-12-23)
xpdp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
*    vbp to vdd while en is low: the PMOS units (mp1, mp2, the OTA's tail) off
xpdc vcas en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
*    vcas to vdd while en is low: the replica, the input cascode and (through the gate
*    switches, both phases high) the steering cascodes off; the Rc string then has
*    vdd at both ends and carries nothing
xpds st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
*    st to vss while en is low: ms3 off, so it does not fight xpdp on vbp
xpdu su0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
*    cuts the start-up's pull-up chain while en is low (with vbn at vss its four PMOS
*    are fully on and would feed xpds); while running it is fully on (VSG = VDD) in
*    series with the chain's four weakly-on PMOS of L = 10, so the chain is unchanged

* --- core: NMOS beta multiplier, K = 4, with a 1:1 PMOS mirror --------------
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
*    the NMOS unit as a diode: defines vbn; L = 4 keeps lambda low
xmn2 vbp vbn ns2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=4 mult=4
*    K = 4 units: n*UT*ln(K), about 45 mV at 27 C, drops across Rb; mult = m so that
*    the kit's mismatch sees all four units' area (it scales by 1/sqrt(W*L*mult))
xrb1 ns2 nrb vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrb2 nrb nrb2 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrb3 nrb2 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
*    Rb = 3 R_u, set with the bias bench for 0.5 uA at tt (2 R_u gave 0.73 uA)
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
*    PMOS unit: feeds the NMOS diode
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
*    PMOS unit as a diode: defines vbp
* --- cascode bias: one unit through Rc and a replica of the cascode -------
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
*    Rc = 16 R_u: I3*Rc, the VSD of vtoi's mirror on both sides, 0.24 to 0.33 V over the
*    corners (vtoi bench): above the mirror's Vdsat and below its VSG less the input
*    cascode's Vdsat, each by 50 mV or more at ff, 85 C
xmpc rcx vcas vcas vdd sky130_fd_pr__pfet_01v8_lvt w=4.32 l=1.2
*    replica of vtoi's cascodes (W=12 L=1.2 at about 1.39 uA) at their current density
xmnc vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
*    one NMOS unit: I3 = I
xcc vcas vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=6
*    1.2 pF (6 C_u, 600 um2 of MIM, 4 C_u more than before) holds vcas against the
*    cascode gates' switched charge (about 18 fC a swap: on 0.4 pF vcas rose 45 mV at
*    each swap and po with it, and recovered over the whole half period at
*    ss_cold_lowrc; osc bench, 2026-12-22, review R3). With 1.2 pF vcas moves 20 mV at a
*    swap there (a copy of the osc deck, ss_cold_lowrc, 2026-12-22)
* --- start-up: st high while vbn is low; off once vbn is up -----------------
xms1a st  vbn su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xms1b su1 vbn su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xms1c su2 vbn su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xms1d su3 vbn su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
*    weak pull-up, L = 40 um in four pieces of L = 10, gates on vbn: at power-up vbn
*    is at vss and the chain pulls st up with the full VSG; once the core runs, vbn
*    (0.6 V) takes VSG near |Vt| and the chain draws a few tens of nA, the start-up
*    branch's only static cost (bias bench: block 1.43 uA at tt; with the gates at vss
*    and L = 80 um it drew about 0.1 uA, 1.54 uA in all, over the 1.5 uA budget). Eight
*    pieces on vbn slowed the settling at ss_cold to 1.95 us; four give 0.56 us.
*    L = 10 sits inside its model bin (L 8 to 20.2 um at W = 0.42); at L = 20, the
*    bin's top edge, BSIM4's parameter check stops ngspice at ss ("Pclm is not
*    positive", review R1)
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
*    pulls st to vss once vbn carries the unit current (sinks far more than ms1)
xms3 vbp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
*    pulls vbp down while st is high: the PMOS feed the diode and the loop starts
.ends bias
