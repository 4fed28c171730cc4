* srlatch: the reset-dominant SR latch of appraise-rc and its overlapping phases.
* Ports (architecture, sections 2 and 8): vdd vss en s r phi phib osc
*   en    1.8 V logic, high to run; low holds q low (osc low) and phi and phib both high,
*         so that both banks sit in reset (capbank: A on phib, B on phi) with nothing
*         added on va or vb. On en's rise phi falls and bank B ramps first unless s is set.
*   s     from comparator B (vb crossed vth): sets q, so phi rises and bank A ramps
*   r     from comparator A (va crossed vth): clears q, so phib rises and bank B ramps
*   phi   = q  OR (q delayed);   phib = (NOT q) OR (qb delayed)
*         each rises once the latch loop has closed (q is the loop's last node both
*         ways) and falls one delay after its state node, so at every swap both are
*         high for about that delay and never both low (review O3); a reset that
*         starts only after the loop has closed cannot release r or s too early
*   osc   q buffered, to the test-mode counter
* State nodes, for benches: q and qb (.ic v(x<inst>.q) = {vdd}, v(x<inst>.qb) = 0, or the other way).
* Latch: qb = NOT((s OR q) AND NOT r), q = (NOT qb) AND en: one o21bai and one nor2b in a
*   loop (en low forces q low whatever s and r are).
*   r high forces qb = 1, q = 0 whatever s is (reset-dominant: s = r = 1 is one defined
*   phase, phib high and phi low); s high with r low gives q = 1; both low hold.
* Only sky130_fd_sc_hd cells; VNB at vss, VPB at vdd.
* Delay: three clkdlybuf4s50_1 in series. dlygate4sd3_1 was the first choice and cannot be
*   simulated at ss: its pfet_01v8_hvt W=0.42 L=0.5 stops BSIM4 on a negative Dsub.
*   srlatch bench (schematic, 20 fF on phi and phib): overlap 0.67 ns (ff_hot) to 1.61 ns
*   (ss_cold), 0.89 and 1.01 ns at tt, in the 0.5 to 2 ns window; 0.065 uA at 200 kHz, tt.
*   Cell wiring and junctions are not in the cells' netlists: the drawn latch runs slower.
.subckt srlatch vdd vss en s r phi phib osc
xlat s q r vss vss vdd vdd qb sky130_fd_sc_hd__o21bai_1
*    qb = NOT((s OR q) AND NOT r): the set/hold term and the dominant reset in one gate
xinv qb en vss vss vdd vdd q sky130_fd_sc_hd__nor2b_1
*    q = NOT qb AND en (Y = NOT(A OR NOT B_N)), closing the loop; q and qb are the latch's
*    two state nodes. Was an inv_1: qb reaches q through the nor2b's own NOR input (its
*    inverter is on en only), so the loop's delay grows only by a NOR's series PMOS; en
*    low holds q low (power-down, architecture section 8). With this and the or3b below,
*    overlap at phi's rise / fall 0.758 / 1.063 ns tt, 0.582 / 0.785 ff_hot, 1.152 / 1.748
*    ss_cold, against 0.860 / 0.944, 0.643 / 0.710, 1.382 / 1.516 with inv_1 and or2_1
*    (srlatch bench, 2026-12-23): inside 0.5 to 2 ns
xdq1 q   vss vss vdd vdd qd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdq2 qd1 vss vss vdd vdd qd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdq3 qd2 vss vss vdd vdd qd  sky130_fd_sc_hd__clkdlybuf4s50_1
*    q delayed by three stages of 0.3 to 0.7 ns (ff_hot to ss_cold, schematic)
xdb1 qb   vss vss vdd vdd qbd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb2 qbd1 vss vss vdd vdd qbd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb3 qbd2 vss vss vdd vdd qbd  sky130_fd_sc_hd__clkdlybuf4s50_1
*    qb delayed, the same three stages
xorp q  qd  en vss vss vdd vdd phi  sky130_fd_sc_hd__or3b_1
*    phi: rises with q, falls with q delayed; held high while en is low (X = A OR B OR
*    NOT C_N), so bank B is held in reset beside bank A. Was an or2_1
xqn q vss vss vdd vdd qn sky130_fd_sc_hd__inv_1
*    qn = NOT q: high only once q has fallen, that is once the latch loop has closed
xorn qn qbd vss vss vdd vdd phib sky130_fd_sc_hd__or2_1
*    phib: rises with qn, falls with qb delayed. Taken from qb, phib rose (and reset A
*    began) before q had fallen: the ramp's drop then released r within 0.5 ns and
*    the latch fell back (a double osc edge in a mismatch sample at tt)
xbuf q vss vss vdd vdd osc sky130_fd_sc_hd__buf_1
*    osc: q buffered, so the counter's input and wiring do not load the latch loop
.ends srlatch
