* vtoi: V-to-I converter of appraise-rc
.subckt vtoi_ota vdd vss vbp inp inn phi phib pho phon phbo phbon out
* tail, two PMOS units (about 0.9 uA at tt): the slew of o at power-up and the pair's gm
xmt tl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4
* LVT input pair, W = L = 16: wide for gm/Id, long for output resistance; offset chopped
xm1 d1 g1 tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16
xm2 d2 g2 tl vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16
* self-biased cascode load: long bottom devices (1/8) keep VDS above Vdsat under
* wide LVT cascodes (8/1) on one gate line ng
xml1 x1 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xml2 x2 ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xmc1 d1 ng x1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
xmc2 d2 ng x2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
* input chopper, minimum NMOS (inputs near 0.45 V): with phi g1 = inp, g2 = inn; with phib swapped
xsi1 g1 phi  inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsi2 g2 phi  inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsi3 g1 phib inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsi4 g2 phib inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* load chopper, minimum NMOS (ng near 0.5 V): the side on the non-inverting input is the diode
xsd1 d1 phi  ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsd2 d2 phib ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output switches, transmission gates (out near 0.8 V), open in the overlap of phi and phib
xso2n d2 pho   out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xso2p d2 phon  out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xso1n d1 phbo  out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xso1p d1 phbon out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends vtoi_ota

.subckt vtoi vdd vss en enb vbp vcas phi phib va vb vth
* ladder: 32 independent R_u (mismatch) from its top lt to vss; vq = VDD/4, vth = VDD/2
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
* ladder top switch (2/0.5, L for low leakage): open while en is low; scales vq and vth alike
xsl lt enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
* 9 C_u on each tap (1.85 pF at tt): holds vth and vq at the comparators' swaps, tau <= 0.8 us
xcq  vq  vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=9
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=9
* minimum inverters for the PMOS switches' gates
xinp1 phin  phi  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn1 phin  phi  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinp2 phibn phib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn2 phibn phib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NOR2s for the OTA's output switches, series PMOS at twice the width: pho = NOR(phin, phib)
* is high while phi alone is high, phbo = NOR(phibn, phi) while phib alone is
xnop1 nopa phin vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnop2 pho  phib nopa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnon1 pho  phin vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnon2 pho  phib vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnbp1 nopb phibn vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnbp2 phbo phi   nopb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnbn1 phbo phibn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnbn2 phbo phi   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* minimum inverters: phon, phbon for the output switches' PMOS
xinp3 phon  pho  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn3 phon  pho  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinp4 phbon phbo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xinn4 phbon phbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* the OTA, non-inverting input on vq: o rises while vs < vq
xota vdd vss vbp vq vs phi phib pho phon phbo phbon o vtoi_ota
* 3 C_u (0.6 pF) on o: the loop's dominant pole, holds o through the swaps, slews at power-up
xco o vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=3
* LVT follower 160/0.5 in deep weak inversion, body on its source: a low VGS for the OTA's VSD
xmf pg o vs vs sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5
* o to vss while en is low (0.42/0.5, L for low leakage into o while running)
xpdo o enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
* string: 8 R_u from vs to vss, I = vq/(8 R_u)
xrs0 s1 vss vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs1 s2 s1 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs2 s3 s2 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs3 s4 s3 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs4 s5 s4 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs5 s6 s5 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs6 s7 s6 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs7 vs s7 vss sky130_fd_pr__res_high_po_0p69 l={ru_l}
* swapped mirror, LVT 20/8: with phi ma is the input and mb the output, with phib swapped;
* L = 8 for the output resistance (ichg's compliance), W for Vdsat under I3*Rc at ff
xma da pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
xmb db pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8
* input cascode 12/1.2, the steering cascodes' size on vcas: pi = po, one VSD on both sides;
* W/L = 10 for a Vdsat that fits the mirror's VSG less I3*Rc at ff, 85 C
xci pg vcas pi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2
* mirror switches, LVT 1/0.35 (pi, po above 1 V), one size on both sides; both on in the overlap
xsa1 da phin  pi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsb1 db phin  po vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsb2 db phibn pi vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xsa2 da phibn po vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
* steering cascodes 12/1.2 (review L1): ichg into va while phi, vb while phib; one finger,
* junctions as drawn (review R5): ad = as = W*0.29, pd = ps = 2*(W + 0.29)
xca va ga po vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcb vb gb po vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
* cascode gates: vcas through a transmission gate while the phase is high, else VDD (off)
xga1n ga phi  vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xga1p ga phin vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xga2  ga phi  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xgb1n gb phib  vcas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xgb1p gb phibn vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xgb2  gb phib  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends vtoi
