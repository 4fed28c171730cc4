* capbank: the two ping-pong capacitor banks of appraise-rc, with their resets.
* Ports (architecture, section 2): vdd vss phi phib c0 c1 c2 va vb
*   va, vb    ramp nodes of banks A and B
*   c2 c1 c0  the filter's 3-bit trim code (1.8 V logic, c0 the LSB): C(code) = (13 + code) C_u
*   phi       high: bank B held at vss (A ramps);  phib high: bank A held at vss (B ramps)
*   vdd       the code inverters and the gates of the always-on switches
* Top-plate switching (architecture, section 8, "The exact bank"). Every C_u has its bottom
* plate (met3, next to the substrate) at vss. Its top plate sits on a group net of its row:
* the row's fixed units, or a bit's units in that row. Each group joins the ramp node through
* a series NMOS-LVT of one 2.8/0.3 finger a unit; a bit's group is held at vss by a hold
* switch while the bit is off, so an off bit loads the ramp by its switch's ramp-side
* junction and overlap only. The fixed units sit behind always-on switches of the same
* finger a unit (gate at vdd): every unit then carries the same switch, so the on switch's
* channel charge (about 11 fF a unit, see below) scales with the units and C(4)/C(0) stays
* 17/13; bits alone behind switches would need 13 times that on the ramp node to balance.
* Every C_u is its own instance (no m), so each unit draws its own mismatch.
* Groups (layout/core.py, rows bottom up B A A B): bank A lower row fa1 (6 fixed), a21
* (2 units of bit 2), a0 (bit 0), a11 (1 unit of bit 1); upper row fa2 (7 fixed), a22 (2),
* a12 (1). Bank B the same (fb1 ... b12): the drawn bank B is bank A mirrored.
* Series switch, sky130_fd_pr__nfet_01v8_lvt, W = 2.8 um a unit, L = 0.3:
*   its drop at the ramp's top (code 7, ichg/20 a unit) is 0.0383 % of vth at ss_cold, 1.62 V,
*   against the 0.05 % allowed (0.0139 % tt, 0.0093 % ff_hot); 2.2 um gave 0.0507 %
*   (capbank bench, extracted, 2026-12-23). L = 0.3 rather than 0.15: the kit's LVT at 0.15
*   has twice the on-resistance a um (38 against 19 kOhm um at VGS 0.81 V, ss, -40 C) and
*   five times the leakage (143 against 28 pA/um at 1.0 V, ff, 85 C; device study,
*   2026-12-23). On, a finger's channel and junctions add about 11 fF to the ramp.
* Hold switch, nfet_01v8, W = 2.8 um a unit, L = 0.15: pulls its group to vss while the bit
*   is off. Its width is set by the ratio, not by speed: its drain junction on each bit
*   unit balances the junctions and wiring that stay on the ramp node at every code (the
*   series switches' ramp side, the reset, the spine), so that C(4)/C(0) = 17/13: 0.42 um
*   gave 1.3029 at tt, 1.5 um 1.3058 (tt), 1.3061 (ss_cold), 1.3053 (ff_hot); 2.8 um gives
*   1.3078, 1.3080, 1.3072 (17/13 = 1.3077; capbank bench, extracted, 2026-12-23).
*   Off (bit on), 2.8 um leaks about 0.05 nA at 1.0 V, ff_hot, into its group.
* Code inverters (one set a bank, beside its switches): nfet_01v8 0.42/0.15 and
*   pfet_01v8_hvt 0.84/0.15 (as the comparator's output inverters): static, they only turn
*   the holds on and off; HVT keeps their off current at pA.
* Figures, extracted bank (signoff run of the capbank configuration, 2026-12-23):
*   C(4)/C(0) 1.3078 tt, 1.3080 ss_cold, 1.3072 ff_hot (bank B 1.3074 at ff_hot: A and B
*   within 0.02 %); not C_u on the ramp node (extra = C - (13 + code) C_u, tt): 195.6 fF at
*   code 0, 255.6 at code 4, 307.0 at code 7 (the switches' channel charge, which the drop
*   limit sets, is most of it); leakage of the ramp node with the reset off, code 0, 1.0 V,
*   ff_hot: 0.67 nA against 1.27 nA (0.1 % of ichg); reset of C(code 7) below 10 mV in 11 to
*   16 ns; release pedestal under 0.6 mV.
.subckt capbank vdd vss phi phib c0 c1 c2 va vb
* ---- bank A on va ----------------------------------------
* lower row: 6 fixed units on fa1, bit 2's two on a21, bit 0 on a0, bit 1's one on a11
xcaf10 fa1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf11 fa1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf12 fa1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf13 fa1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf14 fa1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf15 fa1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xca210 a21 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xca211 a21 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xca00 a0 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xca110 a11 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
* upper row: 7 fixed units on fa2, bit 2's two on a22, bit 1's one on a12
xcaf20 fa2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf21 fa2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf22 fa2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf23 fa2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf24 fa2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf25 fa2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcaf26 fa2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xca220 a22 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xca221 a22 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xca120 a12 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
*    13 fixed units (the base B of C(code) = (B + code) C_u) and 1 + 2 + 4 bit units
xmsfa1 va vdd fa1 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=6 mult=6 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsfa2 va vdd fa2 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=7 mult=7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsa21 va c2 a21 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsa22 va c2 a22 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsa0 va c0 a0 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsa11 va c1 a11 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsa12 va c1 a12 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
*    series switches: one 2.8/0.3 LVT finger a unit of the group (see the header); the
*    fixed groups' gates at vdd (always on), the bits' at their code line
xmha21 a21 ca2b vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmha22 a22 ca2b vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmha0 a0 ca0b vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmha11 a11 ca1b vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmha12 a12 ca1b vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
*    hold switches: 0.42/0.15 a unit, gate at the inverted code: a bit's top plates
*    at vss while it is off
xipa0 ca0b c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xina0 ca0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipa1 ca1b c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xina1 ca1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipa2 ca2b c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xina2 ca2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*    code inverters of bank A: caNb = not cN for its holds (see the header)
xmar va phib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
*    reset of bank A while phib is high. W = 1.5 pulls C(code 7) from vth + 0.1 V
*    below 10 mV in about 13 ns (its series switches in the path; capbank bench, tt);
*    L = 0.15 keeps the release pedestal (channel charge) under 1 mV at code 0; a longer L
*    with the same pull-down doubles it (L = 0.25: 1.5 mV). Standard-Vt nfet_01v8: LVT of
*    the same size leaks 7 times more with the ramp node high and the reset off.
* ---- bank B on vb ----------------------------------------
* lower row: 6 fixed units on fb1, bit 2's two on b21, bit 0 on b0, bit 1's one on b11
xcbf10 fb1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf11 fb1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf12 fb1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf13 fb1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf14 fb1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf15 fb1 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcb210 b21 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcb211 b21 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcb00 b0 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcb110 b11 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
* upper row: 7 fixed units on fb2, bit 2's two on b22, bit 1's one on b12
xcbf20 fb2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf21 fb2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf22 fb2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf23 fb2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf24 fb2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf25 fb2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcbf26 fb2 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcb220 b22 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcb221 b22 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
xcb120 b12 vss sky130_fd_pr__cap_mim_m3_1 w={cu_w} l={cu_w}
*    13 fixed units (the base B of C(code) = (B + code) C_u) and 1 + 2 + 4 bit units
xmsfb1 vb vdd fb1 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=6 mult=6 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsfb2 vb vdd fb2 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=7 mult=7 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsb21 vb c2 b21 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsb22 vb c2 b22 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsb0 vb c0 b0 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsb11 vb c1 b11 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmsb12 vb c1 b12 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.3 m=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
*    series switches: one 2.8/0.3 LVT finger a unit of the group (see the header); the
*    fixed groups' gates at vdd (always on), the bits' at their code line
xmhb21 b21 cb2b vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmhb22 b22 cb2b vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmhb0 b0 cb0b vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmhb11 b11 cb1b vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmhb12 b12 cb1b vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
*    hold switches: 0.42/0.15 a unit, gate at the inverted code: a bit's top plates
*    at vss while it is off
xipb0 cb0b c0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinb0 cb0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipb1 cb1b c1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinb1 cb1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xipb2 cb2b c2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinb2 cb2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*    code inverters of bank B: cbNb = not cN for its holds (see the header)
xmbr vb phi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
*    reset of bank B while phi is high. W = 1.5 pulls C(code 7) from vth + 0.1 V
*    below 10 mV in about 13 ns (its series switches in the path; capbank bench, tt);
*    L = 0.15 keeps the release pedestal (channel charge) under 1 mV at code 0; a longer L
*    with the same pull-down doubles it (L = 0.25: 1.5 mV). Standard-Vt nfet_01v8: LVT of
*    the same size leaks 7 times more with the ramp node high and the reset off.
.ends capbank
