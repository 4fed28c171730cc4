* comparator: two-stage continuous-time comparator of appraise-rc.
* Ports (architecture, sections 2 and 8): vdd vss enb vbn vbp inp inn out; out high when
* inp > inn. enb is NOT en (from the bias cell): high while the IP is powered down.
* inp is the ramp on a timing capacitor (VSS up to about VDD - 0.2 V), inn = vth = VDD/2.
*
* The delay is stage 1 integrating on o1: t_d ~ sqrt(2*C_o1*dV/(gm*slope)), dV being o1's
* idle distance from stage 2's trip point (design review, "Review of the first cut", R2).
* Here dV is set by ratios of replica devices at bias-unit currents, not by one PMOS
* threshold: o1 idles dV above the trip level, held there by a clamp whose gate comes from
* a replica of the trip device and of the clamp itself.
*
* Stage 1: NMOS-LVT pair (the only pair with headroom at vth = 0.81 V, VDD = 1.62 V) on a
*   tail of two bias units, PMOS-LVT mirror with its diode g on the inn side: while
*   inp < inn the mirror pushes the whole tail into o1 and o1 idles high, on the clamp.
*   When inp passes inn, M1 pulls o1 down through the trip point. The inn side is the
*   low-impedance one, so the threshold tap shared by both comparators sees only g's
*   small swing; inp carries M1's Miller part, which flows only after the crossing (cin at
*   balance 137 to 164 fF small-signal; the charge the ramp draws up to vth, 26 to 28 fF).
* Clamp: PMOS-LVT follower Mc, source o1, gate vgc, drain vss: it sinks the tail current
*   once o1 reaches vgc + VSG_c. Replica chain Mr1 (4 copies of M5) and Mr2 (4 copies of
*   Mc) on half a bias unit: vgc = VDD - VSG_r1 - VSG_r2, so o1 idles at
*   VDD - VSG_r1(I/2) - VSG_r2(I/2) + VSG_c(2I), against the trip level VDD - VSG_5(I):
*   dV = [VSG_5(I) - VSG_r1(I/2)] + [VSG_c(2I) - VSG_r2(I/2)], each bracket n*UT*ln of a
*   current-density ratio (8 and 16) in weak inversion; the thresholds cancel pairwise.
*   dV from DC sweeps of this cell with the bias cell (o1 at inp = 0.4 V less o1 at the
*   trip, 2026-12-22): 289 mV tt, 256 ss_cold, 270 ff_hot, 271 ss_cold_lowrc,
*   246 ff_hot_highrc (Mc runs in moderate inversion, so dV exceeds n*UT*ln 128).
* Stage 2: PMOS-LVT common source M5 on o1 against one NMOS bias unit M6: o2 low while o1
*   idles (M5 off), high once o1 falls below VDD - VSG_5(I).
* Output: two minimum inverters (o2 -> o3 -> out), rail-to-rail edges into a sc_hd gate.
* Figures, comparator block bench with the bias cell, 2026-12-22 (tt, ss_cold, ff_hot,
*   ss_cold_lowrc, ff_hot_highrc): share 2*t_d/T 1.68, 1.52, 1.77, 2.05, 1.25 % (swing
*   0.80 %); t_d 40.9, 45.7, 33.7, 35.6, 41.0 ns; idd 1.91, 1.38, 2.21, 1.91, 1.62 uA.
*   Offset sigma 2.6 mV, mean -1.5 mV: DC trip of this cell with the bias cell, tt, kit
*   mismatch on, 40 seeds (2026-12-22), not a signoff run.
* Layout: keep o1 short (M1 and M4 drains, Mc source, M5 gate): each fF on o1 lengthens
*   t_d by sqrt(1 + dC/C_o1) at every corner. Pair M1/M2 common-centroid (ABBA), mirror
*   M3/M4 interdigitated, Mc beside Mr2 and M5 beside Mr1 (ratio pairs), one n-well;
*   M1's two fingers share their drain (o1), which halves the junction given below.
* Power-down (architecture, section 8): the bias cell takes vbn to vss, which turns off the
*   tail, the chain's half unit and M6. Mh holds o1 at vss, so M5 is on and o2 sits at vdd
*   with M6, its only pull-down, off: every node is defined and no path conducts; out is
*   high (s = r = 1 into the latch, whose dominant reset agrees with en holding q low).
*   On en's rise the comparator comes up as at power-up: out high until the tail and the
*   mirror lift o1 to its idle level (the start-up bench's forcing window covers that).
*   Holding o2 at vss instead (first cut) left o1 floating: after a supply ramp with en
*   low o1 stayed near vss, M5 drove o2 against the hold, and r rose at the wake
*   (powerdown bench, tt, 2026-12-23).
* vbp is not used (kept for the port order).
* Sizes in um (the kit sets scale 1e-6); junction areas given where they load a node.
.subckt comparator vdd vss enb vbn vbp inp inn out
* --- stage 1 -----------------------------------------------------------------
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2
*    tail: 2 NMOS bias units (the unit is W=2 L=4, 0.5 uA at tt), 1.0 uA; the most
*    stage-1 current that keeps the comparator within its 2.5 uA
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 g inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
*    pair: W*L = 12 um2 a side gives sigma(dVt) = 5.46 mV*um*sqrt(2/12) = 2.2 mV; weak
*    inversion for the most gm per uA; larger would load the ramp. m=2 for common centroid
*    (mult = m, as for every multiple below, so that the kit's mismatch sees the whole area)
xm3 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=2 mult=2
xm4 o1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*    mirror: narrow and long (W/L = 1/3), so its gm stays well below the pair's and its
*    Vt mismatch (10.89 mV*um/sqrt(12 um2) a side) adds little at the input; W=2 L=3 gave
*    an offset sigma of 3.2 mV (DC trip, tt, 30 seeds), W=2 L=6 a slow g node (share
*    2.05 % tt, comparator block bench; both 2026-12-22). At idle M4 sits
*    near triode at ff_hot_highrc (VSD 94 mV, DC sweep 2026-12-22); o1 still idles 246 mV
*    above the trip. mult = m: the kit scales Vt mismatch by 1/sqrt(W*L*mult)
* --- clamp and its replica chain --------------------------------------------
xmc vss vgc o1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*    clamp follower: sinks the 1.0 uA tail at idle; W = 2 (not 4) for less load on o1
*    (share 1.75 -> 1.68 % tt, comparator block bench, 2026-12-22); L = 1, as Mr2 and M5
xmr2 vgc vgc n1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 mult=4
*    4 copies of Mc on half a unit: density 16 times lower than Mc's, the second term of dV
xmr1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=4 mult=4
*    4 copies of M5 on half a unit: density 8 times lower than M5's at its trip current
xmb vgc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
*    half a bias unit, 0.25 uA, for the chain (the chain's share of the supply)
xmh o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    power-down hold: o1 to vss while enb is high (header). Minimum size: it only has to
*    beat M4's leakage. Off while running it loads o1, whose every fF lengthens t_d: its
*    drain (0.12 um2) and, drawn beside M0 and Mb below the pair, 1.8 fF more of o1's
*    wiring (6.46 against 4.65 fF extracted; placed in the pair's row as an LVT device it
*    was 5.96 fF, for an LVT's leakage on o1). t_d 53.6 -> 56.7 ns, share 2.19 -> 2.32 %
*    (comparator bench on the extracted comparator, tt, 2026-12-23, against main's)
* --- stage 2 -----------------------------------------------------------------
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
*    trip device: weak inversion at one unit, a small gate on o1
xm6 o2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
*    one bias unit, 0.5 uA: sets the trip current; conducts only while M5 is on
* --- output inverters ---------------------------------------------------------
xm7 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm8 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    first inverter: minimum, hvt pull-up as the sc_hd cells (off with o2 low at ff, 85 C)
xm9 out o3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm10 out o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    second inverter: restores the polarity; sub-ns edges into one nor2_1 input
.ends comparator
