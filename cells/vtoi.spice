* vtoi: V-to-I converter of appraise-rc: ladder, chopped OTA, follower, string,
* swapped mirror and cascode steering.
* Ports (architecture, sections 2 and 8): vdd vss en enb vbp vcas phi phib va vb vth
*   en, enb  power-down (en 1.8 V logic, high to run; enb = NOT en from the bias cell);
*            only enb drives a device here, en is kept for the port order
*   vth   = VDD/2 from the ladder (16 of 32 R_u), the comparators' threshold
*   va/vb receive ichg = (VDD/4)/(8 R_u) through their steering cascodes:
*         va while phi is high, vb while phib is high (the two overlap at a swap).
* Principle: the OTA forces the ladder tap vq = VDD/4 onto the top of a string of
* 8 R_u through an LVT NMOS follower; the follower's drain current I = VDD/(32 R_u)
* is mirrored into the ramp capacitor. The comparator threshold comes from the same
* ladder, so VDD cancels and the half period is C*vth/ichg = 16*C*R_u.
* Chopping (review B1): with phi the OTA's pair inputs and its load's diode and output
* sides swap, and the mirror's two PMOS swap between input and output. One half
* period runs at I(1+e), the other at I(1-e): the period moves by e^2 only.
* Internal nets benches may probe: vq, vs (string top), o (OTA out), pg (mirror
* gate), pi (input cascode's source), po (mirror output, the cascodes' sources).
* Power-down (en low, architecture section 8): a switch at the top of the ladder opens it;
* o goes to vss, so the follower, and with it the string and the mirror, carry nothing; the
* OTA's tail is off by vbp (bias cell) and its output switches are open (phi and phib both
* high). The steering cascodes' gates sit at vcas, taken to vdd by the bias cell: nothing
* reaches va or vb, and nothing is added on them.
* Where the switches sit (a departure from the architecture's "a switch at each foot"):
* - the ladder's switch is at its top, not its foot. Opened at the foot, the ladder lets
*   its taps' 3.7 pF charge from vq and vth up to VDD out of vdd through 24 R_u (slowest
*   time constant about 3 us): vdd still drew 216 nA 6 to 8 us and 118 nA 8 to 10 us
*   after en fell (powerdown bench, tt, 2026-12-23, first cut), a tail of some 30 us over
*   the 50 nA budget. Opened at the top, the taps discharge into vss and vdd sees only
*   leakage. In the ratio a top switch Rt scales vq and vth alike (each by
*   32 R_u/(32 R_u + Rt)), so vth/ichg, and T, do not move at all.
* - the string has no switch: with the follower's gate at vss (and the mirror's input
*   cascode off, its gate at vcas = VDD) nothing feeds it, and a foot switch Rs would only
*   move T by Rs/(8 R_u) (T goes as vth/ichg, ichg = vq/(8 R_u + Rs)).
*
* vtoi_ota: the chopped five-transistor OTA, a subcircuit of its own so that the
* vtoi bench can measure its open-loop gain. Ports: vdd vss vbp inp inn phi phib
* pho phon phbo phbon out; out rises when inp > inn. pho (phbo) is phi (phib) without
* the overlap: high only while phi (phib) alone is high; phon, phbon their inverses.
.subckt vtoi_ota vdd vss vbp inp inn phi phib pho phon phbo phbon out
xmt tl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
*    tail: two PMOS units, about 0.9 uA at tt: twice one unit's slew into o at power-up
*    (first good period 15.10 us at ss_cold against 16.18 us with one unit; startup
*    bench on a copy, 2026-12-22) and the pair's gm
xm1 d1 g1 tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16
xm2 d2 g2 tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16
*    LVT input pair, well at VDD (review L2), W = L = 16 (256 um2 each): wide for gm/Id
*    (12 /V at W = 8, L = 8 against 6 /V at W = 1, L = 8, ff_hot), long for the output
*    resistance. The gain rests on the output side's VSD - Vdsat, about the pair's |Vt|
*    less the follower's VGS: 0.125 V at ff_hot for W = 1, L = 8, where its gds was
*    25 nS and gm/gds 75.
*    At W = 1, L = 8 (strong inversion) the gain was 37.2 dB at ff_hot; W = 3, L = 16
*    36.0; W = 8, L = 8 40.4; W = 16, L = 16 41.8; with the follower at W = 80 44.8
*    and at W = 160 47.1 dB (vtoi block bench's DC and AC part, ff_hot, 2026-12-22).
*    A standard-Vt pair (W = 1, L = 8) gave 61 dB but left the tail in triode at
*    ss_cold (VSD 29 mV). Its offset is chopped
xml1 x1 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xml2 x2 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xmc1 d1 ng x1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
xmc2 d2 ng x2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
*    self-biased cascode NMOS load: long narrow bottom devices under wide LVT cascodes
*    on one gate line; the bottom keeps VDS = VGS(bottom) - VGS(cascode) > Vdsat. W = 8
*    cascodes (VGS about 25 mV below W = 4's) give the bottom 27 mV more VDS (ff_hot).
*    The output side has room (o sits near 0.75 to 0.85 V), so the gain rests on the
*    PMOS pair alone (a plain W=2 L=4 mirror load gave 18 to 39 dB)
* input chopper: with phi g1 = inp (non-inverting side) and g2 = inn; with phib swapped
xsi1 g1 phi  inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsi2 g2 phi  inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsi3 g1 phib inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsi4 g2 phib inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*    minimum NMOS: the inputs sit near 0.45 V, so VGS >= 1.1 V keeps them on
* load chopper: the side on the non-inverting input is the diode, the other the output
xsd1 d1 phi  ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsd2 d2 phib ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*    diode switches: ng sits near 0.5 V
xso2n d2 pho   out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xso2p d2 phon  out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xso1n d1 phbo  out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xso1p d1 phbon out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
*    output switches are transmission gates: out sits near 0.75 to 0.85 V, where an
*    NMOS alone has too little VGS at 1.62 V. They open for the overlap of phi and phib
*    (out holds on its 0.6 pF): on phi and phib, both diode switches and both output switches
*    conducted together and tied out to the diode node for the overlap, a 27 mV drop
*    of out at every swap that took about 1 us to recover
.ends vtoi_ota

.subckt vtoi vdd vss en enb vbp vcas phi phib va vb vth
* --- ladder: 32 independent R_u from vss (l0) to its top (lt); vq = l8, vth = l16 -----
xrl0 l1 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl1 l2 l1 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl2 l3 l2 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl3 l4 l3 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl4 l5 l4 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl5 l6 l5 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl6 l7 l6 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl7 vq l7 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl8 l9 vq vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl9 l10 l9 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl10 l11 l10 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl11 l12 l11 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl12 l13 l12 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl13 l14 l13 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl14 l15 l14 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl15 vth l15 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl16 l17 vth vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl17 l18 l17 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl18 l19 l18 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl19 l20 l19 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl20 l21 l20 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl21 l22 l21 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl22 l23 l22 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl23 l24 l23 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl24 l25 l24 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl25 l26 l25 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl26 l27 l26 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl27 l28 l27 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl28 l29 l28 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl29 l30 l29 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl30 l31 l30 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrl31 lt l31 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xsl lt enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
*    ladder top switch, open while en is low (enb high): the ladder and its taps then
*    discharge into vss and draw nothing (header). Its on-resistance scales both taps
*    alike and leaves T alone; L = 0.5 for a low off leakage. The IP with en low: 2.21 nA
*    tt, 95 nA ff_hot (powerdown bench, 2026-12-23)
*    32 R_u draw VDD/(32 R_u) = 1.27 uA; independent instances for mismatch
xcq  vq  vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=9
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=9
*    9 C_u each, 1.85 pF at tt (review R3), the most that the architecture allows
*    (section 2: 0.5 to 2 pF a tap; section 3: tap tau <= 0.8 us at ss_cold, vth's tau
*    8 R_u * 9 C_u = 0.78 us there, vq's 6 R_u * 9 C_u = 0.59 us; osc bench's R_u, C_u).
*    Each comparator draws about 15 fC from vth at a swap (its input pair's tail follows
*    the ramp that resets) and gives it back as the next ramp nears vth; on 1 pF each,
*    vth fell 15 mV and vq, one ladder, 6 mV, and ichg followed vq through the loop:
*    -0.16 % to +0.29 % within a ramp at ss_cold_lowrc (osc bench). Also the taps'
*    noise bandwidth (review B4). MIM area 18 C_u, 1800 um2 (10 x 10 um units), 8 C_u
*    more than at 1 pF
* --- phase inverters for the PMOS switches ----------------------------------
xinp1 phin  phi  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn1 phin  phi  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinp2 phibn phib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn2 phibn phib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*    minimum inverters: they drive only switch gates
* non-overlapping phases for the OTA's output switches: pho = NOR(phin, phib), high
* while phi alone is high; phbo = NOR(phibn, phi); phon, phbon their inverses
xnop1 nopa phin vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnop2 pho  phib nopa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnon1 pho  phin vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnon2 pho  phib vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnbp1 nopb phibn vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnbp2 phbo phi   nopb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnbn1 phbo phibn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnbn2 phbo phi   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*    NOR2s: two series PMOS at twice the width; they drive two switch gates each
xinp3 phon  pho  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn3 phon  pho  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinp4 phbon phbo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn4 phbon phbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
*    minimum inverters for the output switches' PMOS
* --- OTA and follower --------------------------------------------------------
xota vdd vss vbp vq vs phi phib pho phon phbo phbon o vtoi_ota
*    non-inverting input on vq: o rises while vs < vq
xco o vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=3
*    0.6 pF at the OTA output: the loop's dominant pole, and holds o through the swaps;
*    0.6 rather than 1 pF for the slew at power-up (o rises about 0.85 V from VSS on the
*    tail current): first good period 14.73 us at ss_cold against 15.10 us on 1 pF
*    (startup bench on a copy, 2026-12-22)
xmf pg o vs vs sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5
*    LVT follower, W/L = 320 for deep weak inversion, in its own p-well over deep
*    n-well with the body on its source: no body effect. Its VGS sets o and so the OTA
*    pair's VSD: each doubling of W lowers VGS by about n*UT*ln2 and lifted the OTA's
*    gain about 2.3 dB at ff_hot (W = 40: 41.8 dB, 80: 44.8, 160: 47.1; vtoi block
*    bench, 2026-12-22). With the body at vss the pair's output side sat at VSD 0.36 V
*    against a Vdsat of 0.32 V at ff_hot and the OTA's gain was 27 dB there
xpdo o enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
*    the follower's gate to vss while en is low (the OTA's output switches are open then);
*    L = 0.5 for a low off leakage into o while running: o is the OTA's high-impedance
*    output inside the loop, where a nA of leakage is a few uV of input offset
* --- string: 8 R_u from vs to vss; I = vq/(8 R_u) ---------------------------
xrs0 s1 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs1 s2 s1 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs2 s3 s2 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs3 s4 s3 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs4 s5 s4 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs5 s6 s5 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs6 s7 s6 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs7 vs s7 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
* --- swapped mirror: with phi ma is the input device and mb the output; with phib
* swapped. Both sit under cascodes of one size on one vcas, so both see one VSD.
xma da pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4
xmb db pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4
*    LVT (review L2), L = 4 for output resistance; W = 12 lowers Vdsat below the VSD
*    that Rc sets (0.25 V at ff_hot_highrc): at W = 4 they were in triode at the ff
*    corners and ichg moved 0.56 % from va = VSS to vth + 50 mV; at W = 8 VSD - Vdsat
*    was 44.5 mV at ff_hot_highrc against the architecture's 50 mV, at W = 12 68.7 mV
*    (vtoi block bench, 2026-12-22); their mismatch is chopped by the swap (review B1)
xci pg vcas pi vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2
*    input cascode, the steering cascodes' size at their current, gate on vcas for good:
*    pi = po, so input and output devices have one VSD (a wide-swing cascode mirror;
*    the gate node pg stays one VSG below VDD, the follower's headroom unchanged). With
*    the input device diode-connected at VSD = VSG (0.55 to 0.88 V) and the output at
*    0.2 to 0.28 V, ichg was 4.6 % (tt) to 13.7 % (ff_hot_highrc) below VDD/(32 R_u)
xsa1 da phin  pi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsb1 db phin  po vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsb2 db phibn pi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsa2 da phibn po vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
*    PMOS switches (pi and po sit above 1 V), one size on both sides so that equal
*    currents drop equal voltages; both sets conduct in the overlap, so the mirror
*    never floats
* --- steering cascodes: ichg into va while phi, into vb while phib ------------
xca va ga po vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb vb gb po vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
*    PMOS cascodes (review L1): a ramp up to vth + 50 mV leaves ichg within 0.3 %;
*    the replica in bias sets po about 0.28 V below VDD. Junctions as drawn (review R5):
*    one finger, each end contacted diffusion 0.29 um beyond the poly, ad = as =
*    W*0.29, pd = ps = 2*(W + 0.29); the drain's junction loads the ramp node
xga1n ga phi  vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xga1p ga phin vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xga2  ga phi  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xgb1n gb phib  vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xgb1p gb phibn vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xgb2  gb phib  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
*    each cascode gate: vcas through a transmission gate while its phase is high,
*    pulled to VDD (off) otherwise
.ends vtoi
