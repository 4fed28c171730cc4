* bias block bench stimulus
* the supply ramps from 0 to vdd in 1 us, en (high: running) with it
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
xb vdd 0 en enb vbn vbp vcas bias
* the powered-down copy, on its own supply, en at vss
vdo vddo 0 pwl(0 0 1u {vdd})
xbo vddo 0 0 enbo vbno vbpo vcaso bias
* unit loads: what a 0.5 uA unit gives at each rail (drains to fixed levels)
vn dn 0 {vdd/2}
xun dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4
vp dp 0 {vdd/2}
xup dp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
* one steering cascode as vtoi has it (xca, pfet_01v8_lvt 12/1.2 with its junctions), fed at its
* source po by ichg at tt (ideal, the same at every corner)
ic vdd po 1.35u
xcas 0 vcas po vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
