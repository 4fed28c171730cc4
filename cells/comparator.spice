* comparator: two-stage continuous-time comparator of appraise-rc (first cut).
* Ports (architecture, section 2): vdd vss vbn vbp inp inn out; out high when inp > inn.
* inp is the ramp on a timing capacitor (VSS up to about VDD - 0.2 V), inn = vth = VDD/2.
*
* Stage 1: NMOS-LVT pair (the only pair with headroom at vth = 0.81 V, VDD = 1.62 V)
*   on a 0.75 uA tail, PMOS-LVT mirror load. The diode side is on inp, so the ramp node
*   sees the low-impedance node g and no Miller gain. Two anti-parallel PMOS-LVT diodes
*   from o1 to g clamp the swing of o1 to about one VSG either side of balance, so o1
*   starts near its trip point when the ramp arrives and comes back fast after a reset.
* Stage 2: PMOS common source M5 on o1 into an NMOS sink M6. M6's current is a copy of
*   a replica M5r of the mirror (gate at g), so the trip point of stage 2 is set by the
*   ratio of M5 to M5r and M6 to M6r, not by the bias rail.
* Output: one inverter (hvt PMOS, as the sc_hd cells) gives rail-to-rail levels and
*   edges of a few ns into a sky130_fd_sc_hd gate input.
* Current at tt, 1.8 V, 27 C: tail 0.75 + replica 0.37 + stage 2 1.1 uA, about 2.4 uA.
* vbp is not used by this first cut (kept for the port order).
* Sizes in um (the kit sets scale 1e-6); junction areas given where they load a node.
.subckt comparator vdd vss vbn vbp inp inn out
* --- stage 1 -----------------------------------------------------------------
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=4
*    tail: 1.5 NMOS units (vbn unit is W=2 L=4 at 0.5 uA), 0.75 uA; more gm for t_d
xm1 g inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
*    pair: W*L = 12 um2 gives sigma(dVt) = 5.46 mV*sqrt(2/12) = 2.2 mV; weak inversion
*    at 0.37 uA a side for the most gm per uA; larger would load the ramp (cin)
xm3 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 o1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    mirror: narrow and long, so it runs in strong inversion with gm well below the
*    pair's; its large Vt mismatch (10.9 mV*um) then adds under 1 mV at the input
xc1 o1 o1 g g sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    lower clamp: holds o1 about one VSG below g while inp is below inn (idle);
*    well at its source g. L = 0.5: L = 0.35 leaks at ff, 85 C and kills stage-1 gain
xc2 g g o1 o1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    upper clamp: holds o1 one VSG above g after the crossing, for a fast recovery
* --- stage 2 -----------------------------------------------------------------
xm5r d6 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    replica of the mirror (same size as M3): carries the balance current, 0.37 uA
xm6r d6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    its diode; long L so that the 1:3 copy below is well defined
xm6 o2 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    stage-2 sink: 3 x replica, about 1.1 uA; sets o2's falling slew (out's rising edge)
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    stage-2 input: W/L 2.7 x M5r, so it equals M6 near balance; L = 3 keeps its gate
*    (about 10 fF) a small part of o1's load; L = 2 tripped late, L = 4 failed at ff_hot
* --- output inverter ----------------------------------------------------------
xm7 out o2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
*    hvt pull-up (as the sc_hd cells): off with o2 a little below VDD at ff, 85 C
xm8 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    minimum pull-down; a few ns edges into one nor2_1 input
.ends comparator
