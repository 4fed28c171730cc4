appraise-rc: comparator block bench
* Figures (architecture, section 2 and section 4; design review B2, B3, L4):
*   idd_ua      the code-4 comparator's own supply current, averaged over one whole cycle
*               (idle, ramp, crossing, reset and recovery), between two crossings
*   td_ns       delay from inp crossing inn to out crossing VDD/2 (rising), code-4 slope
*               (td_second_ns: the same at the second crossing, after a reset and recovery);
*               td_c0_ns, td_c7_ns at the slopes of codes 0 (13 C_u) and 7 (20 C_u)
*   share_pct   100*2*t_d/T, T = 544*R_u*C_u + 2*t_d from this deck's R_u and C_u (code 4);
*               share_c0_pct, share_c7_pct likewise with 416 and 640 R_u*C_u
*   trec_ns     recovery: inp held at 1.0 V is pulled to 0 in 5 ns; time from the start
*               of the pull to out falling through VDD/2
*   tr_ns, tf_ns  out's 10-90 % rise and fall times at the code-4 crossing and reset
*   cin_ff      small-signal input capacitance at 1 MHz, inp = inn = VDD/2 (pair in balance;
*               includes the Miller part of stage 1 at that operating point)
*   cramp_ff    charge drawn by inp while the code-4 ramp runs from VSS to vth, over vth:
*               the comparator's share of the ramp node as the period sees it
*   offset_mv   static trip point minus inn, from a slow ramp up and down (2 mV/us, the
*               mean of the two cancels the delay); its random part comes from --samples
*   hyst_mv     half the difference of the up and down trip points (dynamic, not static)
*   vout_top_mv out's level with inp held at VDD - 0.2 V, the highest va (must be VDD)
*   vout_bottom_mv  out's level with inp at VSS (must be 0)
*   r_unit_kohm, c_unit_ff  this deck's R_u (from the 8 R_u string) and C_u (one MIM, ac)
* ngspice also echoes each raw measurement (ta, oa, iavg, ...); only the names above are figures.
* A failed measurement prints nothing: each is preset to a sentinel and checked.

* --- bias rails from the bias cell, as in the product: its unit current follows 1/R_u,
* so the delay keeps its share of the period (review B2). (The first cut of this bench
* fed an ideal 0.5 uA at every corner, which does not follow R_u.)
vdb vddb 0 {vdd}
* en high (the IP runs); enb from the bias cell to every comparator, as in the top
ven en 0 {vdd}
xbias vddb 0 en enb vbn vbp vcas bias

* --- threshold: inn = VDD/2 (ideal; the ladder tap in the product)
vinn inn 0 {vdd/2}

* --- charging current: (VDD/4) across 8 R_u, copied by a CCCS into each ramp
vq q 0 {vdd/4}
xrs1 q  s1 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs2 s1 s2 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs3 s2 s3 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs4 s3 s4 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs5 s4 s5 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs6 s5 s6 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs7 s6 s7 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
xrs8 s7 s8 0 sky130_fd_pr__res_high_po_0p69 l={ru_l}
vsense s8 0 0
* one C_u alone, for the deck's own C_u (ac)
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}

* ramps held at VSS until 1 us, then free until the code-4 and code-7 DUTs have
* crossed twice; each ramp is reset by its own comparator's out through an RC of
* 20 ns behind an ideal buffer (the latch's job; held long enough for out to complete its edge)
vhold hold 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd})
.model swhold sw vt=0.8 vh=0.05 ron=100 roff=1e12
.model swrst  sw vt=0.8 vh=0.05 ron=300 roff=1e12

* --- code 4: 17 C_u
f4 0 r4 vsense 1
xc4 r4 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=17
sh4 r4 0 hold 0 swhold
e4 eo4 0 out4 0 1
rd4 eo4 dl4 1k
cd4 dl4 0 20p
sr4 r4 0 dl4 0 swrst
vi4 r4 inp4 0
vd4 vd4 0 {vdd}
x4 vd4 0 enb vbn vbp inp4 inn out4 comparator
xl4 out4 0 0 0 vddb vddb y4 sky130_fd_sc_hd__nor2_1

* --- code 0: 13 C_u
f0 0 r0 vsense 1
xc0 r0 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=13
sh0 r0 0 hold 0 swhold
e0 eo0 0 out0 0 1
rd0 eo0 dl0 1k
cd0 dl0 0 20p
sr0 r0 0 dl0 0 swrst
vd0 vd0 0 {vdd}
x0 vd0 0 enb vbn vbp r0 inn out0 comparator
xl0 out0 0 0 0 vddb vddb y0 sky130_fd_sc_hd__nor2_1

* --- code 7: 20 C_u
f7 0 r7 vsense 1
xc7 r7 0 sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w} m=20
sh7 r7 0 hold 0 swhold
e7 eo7 0 out7 0 1
rd7 eo7 dl7 1k
cd7 dl7 0 20p
sr7 r7 0 dl7 0 swrst
vd7 vd7 0 {vdd}
x7 vd7 0 enb vbn vbp r7 inn out7 comparator
xl7 out7 0 0 0 vddb vddb y7 sky130_fd_sc_hd__nor2_1

* --- recovery: inp up to 1.0 V (1 V/us), held, then pulled to 0 in 5 ns at 4 us;
* then up to VDD - 0.2 V (the highest va) and held, for vlo_top
vrec inpr 0 pwl(0 0 0.5u 0 1.5u 1.0 4u 1.0 4.005u 0 6u 0 6.5u {vdd-0.2})
vdr vdr 0 {vdd}
xr vdr 0 enb vbn vbp inpr inn outr comparator
xlr outr 0 0 0 vddb vddb yr sky130_fd_sc_hd__nor2_1

* --- offset: slow ramp, inn - 25 mV to inn + 25 mV and back, 2 mV/us, from 12 us
voff inpo 0 pwl(0 {vdd/2-0.025} 12u {vdd/2-0.025} 37u {vdd/2+0.025} 62u {vdd/2-0.025})
vdo vdo 0 {vdd}
xo vdo 0 enb vbn vbp inpo inn outo comparator
xlo outo 0 0 0 vddb vddb yo sky130_fd_sc_hd__nor2_1

* --- input capacitance: inp = inn = VDD/2, ac on inp
vci inpc 0 dc {vdd/2} ac 1
vdc vdc 0 {vdd}
xcc vdc 0 enb vbn vbp inpc inn outc comparator

.control
set num_threads=1
* deck's own R_u and C_u; values kept in variables, since vectors stay in their plot
op
let vddv = v(vd4)
let vthv = v(inn)
let ruv = v(q)/(8*i(vsense))
set vdd_v = "$&vddv"
set vth_v = "$&vthv"
set ru_v = "$&ruv"
ac lin 1 1e6 1e6
let cuv = -imag(i(vcu))/(2*pi*1e6)
let cin = imag(i(vci))/(2*pi*1e6)
let cin_ff = abs(cin)*1e15
set cu_v = "$&cuv"
let rucu = $ru_v*$cu_v
set rucu_v = "$&rucu"
let ru_kohm = $ru_v/1e3
let cu_ff = $cu_v*1e15
echo "r_unit_kohm = $&ru_kohm"
echo "c_unit_ff = $&cu_ff"
echo "cin_ff = $&cin_ff"

* first run: the ramps, recovery and levels, to 10 us. Steps of at most 0.5 ns: out's
* edge lasts about 1 ns, and 5 ns steps moved t_d by up to 1.5 ns (0.1 % of share)
save inp4 r4 out4 r0 out0 r7 out7 inpr outr inn i(vd4) i(vi4)
tran 0.1n 10u 0 0.5n
let vthx = $vth_v
let vhx = $vdd_v/2
let vlox = 0.1*$vdd_v
let vhix = 0.9*$vdd_v
let rucu = $rucu_v
set vh = "$&vhx"
set vlo = "$&vlox"
set vhi = "$&vhix"

* code 4: two crossings; delay, edges, supply over one cycle, charge on inp
let ta = -1
let tb = -1
let oa = -1
let ob = -1
meas tran ta when v(inp4)=$vth_v rise=1
meas tran tb when v(inp4)=$vth_v rise=2
meas tran oa when v(out4)=$vh rise=1
meas tran ob when v(out4)=$vh rise=2
if ta > 0 and oa > ta
  let td = oa - ta
  let td_ns = td*1e9
  let t4 = 544*rucu + 2*td
  let share_pct = 100*2*td/t4
  echo "td_ns = $&td_ns"
  echo "share_pct = $&share_pct"
end
if tb > 0 and ob > tb
  let td2_ns = (ob - tb)*1e9
  echo "td_second_ns = $&td2_ns"
end
if ta > 0 and tb > ta
  let iavg = -1
  meas tran iavg avg i(vd4) from=$&ta to=$&tb
  if iavg > -1
    let idd_ua = -iavg*1e6
    echo "idd_ua = $&idd_ua"
  end
  let q4 = -1
  meas tran q4 integ i(vi4) from=1.001u to=$&ta
  if q4 > -1
    let cramp_ff = q4/vthx*1e15
    echo "cramp_ff = $&cramp_ff"
  end
end
let tr1 = -1
let tr2 = -1
meas tran tr1 when v(out4)=$vlo rise=1
meas tran tr2 when v(out4)=$vhi rise=1
if tr1 > 0 and tr2 > tr1
  let tr_ns = (tr2 - tr1)*1e9
  echo "tr_ns = $&tr_ns"
end
let tf1 = -1
let tf2 = -1
meas tran tf1 when v(out4)=$vhi fall=1
meas tran tf2 when v(out4)=$vlo fall=1
if tf1 > 0 and tf2 > tf1
  let tf_ns = (tf2 - tf1)*1e9
  echo "tf_ns = $&tf_ns"
end

* code 0 and code 7
let tc0 = -1
let oc0 = -1
meas tran tc0 when v(r0)=$vth_v rise=1
meas tran oc0 when v(out0)=$vh rise=1
if tc0 > 0 and oc0 > tc0
  let td0 = oc0 - tc0
  let td_c0_ns = td0*1e9
  let share_c0_pct = 100*2*td0/(416*rucu + 2*td0)
  echo "td_c0_ns = $&td_c0_ns"
  echo "share_c0_pct = $&share_c0_pct"
end
let tc7 = -1
let oc7 = -1
meas tran tc7 when v(r7)=$vth_v rise=1
meas tran oc7 when v(out7)=$vh rise=1
if tc7 > 0 and oc7 > tc7
  let td7 = oc7 - tc7
  let td_c7_ns = td7*1e9
  let share_c7_pct = 100*2*td7/(640*rucu + 2*td7)
  echo "td_c7_ns = $&td_c7_ns"
  echo "share_c7_pct = $&share_c7_pct"
end

* recovery from inp = 1.0 V pulled to 0 in 5 ns at 4 us
let orr = -1
meas tran orr when v(outr)=$vh fall=1 from=3.9u
if orr > 4u
  let trec_ns = (orr - 4u)*1e9
  echo "trec_ns = $&trec_ns"
end
* out with inp at VDD - 0.2 V
let vtop = -1
meas tran vtop find v(outr) at=8u
if vtop > -1
  let vtop_mv = vtop*1e3
  echo "vout_top_mv = $&vtop_mv"
end
* out low before the 1 V step: inp at VSS
let vbot = -1
meas tran vbot find v(outr) at=0.4u
if vbot > -1
  let vbot_mv = vbot*1e3
  echo "vout_bottom_mv = $&vbot_mv"
end

* offset: trip points of the slow ramp up and down, in a second run to 62 us
* (a trip point moves 0.04 mV for each 20 ns of step)
save inpo outo inn
tran 1n 62u 0 20n
let vthx = $vth_v
let tup = -1
let tdn = -1
meas tran tup when v(outo)=$vh rise=1 from=12u
meas tran tdn when v(outo)=$vh fall=1 from=37u
if tup > 12u and tdn > 37u
  let vup = vthx - 0.025 + 2e3*(tup - 12u)
  let vdn = vthx + 0.025 - 2e3*(tdn - 37u)
  let offset_mv = ((vup + vdn)/2 - vthx)*1e3
  let hyst_mv = (vup - vdn)/2*1e3
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
end
.endc
.end
