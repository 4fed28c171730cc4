* capbank: the two sensed, top-plate switched banks
.subckt capbank vdd vss phi phib c0 c1 c2 va vb sa sb
* ==== bank A: ramp node va, sensed at sa ====
* 13 fixed units C_u, top plates joined on sa, the node the comparator reads;
* series nfet_01v8_lvt 0.42/0.15 a unit, gate at vdd: least charge (the drop is not sensed)
xcaf0 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf0 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf1 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf1 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf2 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf2 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf3 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf3 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf4 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf4 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf5 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf5 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf6 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf6 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf7 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf7 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf8 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf8 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf9 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf9 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf10 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf10 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf11 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf11 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcaf12 sa vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsaf12 va vdd sa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0: 1 unit C_u, each its own plate pa0k; series nfet_01v8_lvt 0.42/0.15 at c0, as above;
* hold nfet_01v8 4.6/0.3 at ca0b, plate to vss while off; 4.6 um: its drain weighs a bit
* unit as a fixed unit with its share of the va and sa wiring (every code exact);
* L 0.3: a fifth of L 0.15's leakage while off (code 7, ff_hot)
xca00 pa00 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsa00 va c0 pa00 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha00 pa00 ca0b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
* bit 1: 2 units C_u, each its own plate pa1k; series nfet_01v8_lvt 0.42/0.15 at c1, as above;
* hold nfet_01v8 4.6/0.3 at ca1b, plate to vss while off; 4.6 um: its drain weighs a bit
* unit as a fixed unit with its share of the va and sa wiring (every code exact);
* L 0.3: a fifth of L 0.15's leakage while off (code 7, ff_hot)
xca10 pa10 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsa10 va c1 pa10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha10 pa10 ca1b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xca11 pa11 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsa11 va c1 pa11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha11 pa11 ca1b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
* bit 2: 4 units C_u, each its own plate pa2k; series nfet_01v8_lvt 0.42/0.15 at c2, as above;
* hold nfet_01v8 4.6/0.3 at ca2b, plate to vss while off; 4.6 um: its drain weighs a bit
* unit as a fixed unit with its share of the va and sa wiring (every code exact);
* L 0.3: a fifth of L 0.15's leakage while off (code 7, ff_hot)
xca20 pa20 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsa20 va c2 pa20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha20 pa20 ca2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xca21 pa21 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsa21 va c2 pa21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha21 pa21 ca2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xca22 pa22 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsa22 va c2 pa22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha22 pa22 ca2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xca23 pa23 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsa23 va c2 pa23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha23 pa23 ca2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
* code inverters of bank A: nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.84/0.15 (static; HVT: low leakage)
xipa0 ca0b c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xina0 ca0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipa1 ca1b c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xina1 ca1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipa2 ca2b c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xina2 ca2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset of bank A while phib is high: nfet_01v8 1.5/0.15 (standard Vt: low leakage)
xra va phib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ==== bank B: ramp node vb, sensed at sb ====
* 13 fixed units C_u, top plates joined on sb, the node the comparator reads;
* series nfet_01v8_lvt 0.42/0.15 a unit, gate at vdd: least charge (the drop is not sensed)
xcbf0 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf0 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf1 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf1 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf2 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf2 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf3 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf3 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf4 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf4 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf5 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf5 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf6 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf6 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf7 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf7 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf8 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf8 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf9 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf9 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf10 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf10 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf11 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf11 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbf12 sb vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsbf12 vb vdd sb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0: 1 unit C_u, each its own plate pb0k; series nfet_01v8_lvt 0.42/0.15 at c0, as above;
* hold nfet_01v8 4.6/0.3 at cb0b, plate to vss while off; 4.6 um: its drain weighs a bit
* unit as a fixed unit with its share of the vb and sb wiring (every code exact);
* L 0.3: a fifth of L 0.15's leakage while off (code 7, ff_hot)
xcb00 pb00 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsb00 vb c0 pb00 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb00 pb00 cb0b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
* bit 1: 2 units C_u, each its own plate pb1k; series nfet_01v8_lvt 0.42/0.15 at c1, as above;
* hold nfet_01v8 4.6/0.3 at cb1b, plate to vss while off; 4.6 um: its drain weighs a bit
* unit as a fixed unit with its share of the vb and sb wiring (every code exact);
* L 0.3: a fifth of L 0.15's leakage while off (code 7, ff_hot)
xcb10 pb10 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsb10 vb c1 pb10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb10 pb10 cb1b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcb11 pb11 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsb11 vb c1 pb11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb11 pb11 cb1b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
* bit 2: 4 units C_u, each its own plate pb2k; series nfet_01v8_lvt 0.42/0.15 at c2, as above;
* hold nfet_01v8 4.6/0.3 at cb2b, plate to vss while off; 4.6 um: its drain weighs a bit
* unit as a fixed unit with its share of the vb and sb wiring (every code exact);
* L 0.3: a fifth of L 0.15's leakage while off (code 7, ff_hot)
xcb20 pb20 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsb20 vb c2 pb20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb20 pb20 cb2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcb21 pb21 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsb21 vb c2 pb21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb21 pb21 cb2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcb22 pb22 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsb22 vb c2 pb22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb22 pb22 cb2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcb23 pb23 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xsb23 vb c2 pb23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb23 pb23 cb2b vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
* code inverters of bank B: nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.84/0.15 (static; HVT: low leakage)
xipb0 cb0b c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinb0 cb0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipb1 cb1b c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinb1 cb1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipb2 cb2b c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinb2 cb2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset of bank B while phi is high: nfet_01v8 1.5/0.15 (standard Vt: low leakage)
xrb vb phi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends capbank
