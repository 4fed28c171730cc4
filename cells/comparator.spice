* comparator: two-stage continuous-time comparator of appraise-rc.
* Ports (architecture, section 2): vdd vss vbn vbp inp inn out; out high when inp > inn.
* inp is the ramp on a timing capacitor (VSS up to about VDD - 0.2 V), inn = vth = VDD/2.
*
* The delay is stage 1 integrating on o1: t_d ~ sqrt(2*C_o1*dV/(gm*slope)), dV being o1's
* idle distance from stage 2's trip point (review R2). Here dV is set from the bias, not
* by a MOS threshold: o1 idles dV = n*UT*ln(K) above the trip level, held there by a
* clamp whose gate comes from a replica of the trip device and of the clamp itself.
*
* Stage 1: NMOS-LVT pair (the only pair with headroom at vth = 0.81 V, VDD = 1.62 V) on
*   a tail of bias units, PMOS-LVT mirror with its diode g on the inn side, so that while
*   inp < inn the mirror pushes the whole tail into o1 and o1 idles high, on the clamp.
*   When inp passes inn, M1 pulls o1 down through the trip point.
* Clamp: PMOS-LVT follower Mc, source o1, gate vgc, drain vss: it sinks the tail current
*   once o1 reaches vgc + VSG_c. Replica chain Mr1 (a copy of M5) and Mr2 (a copy of Mc)
*   at one bias unit: vgc = VDD - VSG_r1 - VSG_r2, so o1 idles at
*   VDD - VSG_5(trip) + [VSG_c(tail) - VSG_r2(unit)], the bracket being n*UT*ln(K),
*   K the ratio of Mc's current density to Mr2's. Thresholds cancel pairwise.
* Stage 2: PMOS-LVT common source M5 on o1 against an NMOS bias unit M6: o2 low while
*   o1 idles (M5 off, no current), high once o1 falls below VDD - VSG_5(I6).
* Output: two inverters (o2 -> o3 -> out) give rail-to-rail edges into a sc_hd gate.
* Current at tt, 1.8 V, 27 C: tail and replica chain; stage 2 only between a crossing
* and the reset.
* Sizes in um (the kit sets scale 1e-6); junction areas given where they load a node.
.subckt comparator vdd vss vbn vbp inp inn out
* --- stage 1 -----------------------------------------------------------------
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
*    tail: 2 NMOS units (vbn unit is W=2 L=4 at 0.5 uA), 1.0 uA
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 g inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
*    pair: W*L = 12 um2 gives sigma(dVt) = 5.46 mV*sqrt(2/12) = 2.2 mV; weak inversion
*    for the most gm per uA; larger would load the ramp
xm3 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3
xm4 o1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
*    mirror: carries the whole tail into o1 at idle with o1 only dV + VSG_5 below VDD, so
*    its overdrive stays small (W/L = 1); 16 um2 keeps its mismatch near the pair's
* --- clamp and its replica chain --------------------------------------------
xmc vss vgc o1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*    clamp follower: small, so it adds little to o1
xmr1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=1
*    copy of M5 at the same current density: n1 = the trip level of o1
xmr2 vgc vgc n1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
*    copy of Mc at a lower density: sets K
xmb vgc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
*    one bias unit, 0.5 uA, for the chain
* --- stage 2 -----------------------------------------------------------------
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
*    trip device: weak inversion at I6, small gate on o1
xm6 o2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
*    one bias unit, 0.5 uA; conducts only while M5 is on
* --- output inverters ---------------------------------------------------------
xm7 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm8 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm9 out o3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm10 out o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator
