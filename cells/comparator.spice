* comparator: two-stage continuous-time comparator
.subckt comparator vdd vss enb vbn vbp inp inn out
* out high when inp (a bank's sensed plates) > inn (vth); vbp unused, kept for the port order
* --- stage 1: the delay is stage 1 integrating on o1 (review R2) -------------
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 mult=2
*    tail, two NMOS bias units (1.0 uA): the most stage-1 current within 2.5 uA
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 g inn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=2 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
*    NMOS-LVT pair 3/2 x2: the only pair with headroom at 0.81 V; 12 um2 a side, offset 2.2 mV
xm3 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=2 mult=2
xm4 o1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
*    mirror 1/6 x2, diode on the inn side: gm well below the pair's, little offset added
* --- clamp: o1 idles dV above the trip level, dV from replica ratios ----------
xmc vss vgc o1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*    clamp follower 2/1: sinks the tail at idle; small, since every fF on o1 adds delay
xmr2 vgc vgc n1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4 mult=4
*    4 copies of Mc on half a unit: 16 times Mc's density, dV's second term
xmr1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 m=4 mult=4
*    4 copies of M5 on half a unit: 8 times M5's density at its trip, dV's first term
xmb vgc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
*    half a bias unit (0.25 uA) for the replica chain
xmh o1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    power-down hold 0.42/0.15: o1 to vss while enb is high, so o2 and out are defined
* --- stage 2 -------------------------------------------------------------------
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
*    trip device 0.84/1: weak inversion at one unit, a small gate on o1
xm6 o2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
*    one bias unit (0.5 uA): sets the trip current
* --- output inverters -----------------------------------------------------------
xm7 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm8 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    minimum inverter, HVT pull-up: off with o2 low at ff, 85 C
xm9 out o3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm10 out o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
*    second inverter: restores the polarity, sub-ns edges into the latch
.ends comparator
