* comparator: first cut, see header in final version
.subckt comparator vdd vss vbn vbp inp inn out
* tail
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
* pair
xm1 g inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror
xm3 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm4 o1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clamps
xc1 o1 o1 g g sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2 g g o1 o1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stage 2
xm5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 o2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter
xm7 out o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm8 out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator
