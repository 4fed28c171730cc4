* srlatch: reset-dominant latch and overlapping phases
.subckt srlatch vdd vss en s r phi phib osc
* s from comparator B sets q (bank A ramps); r from comparator A clears it and dominates
xlat s q r vss vss vdd vdd qb sky130_fd_sc_hd__o21bai_1
*    qb = NOT((s OR q) AND NOT r): set, hold and the dominant reset in one gate
xinv qb en vss vss vdd vdd q sky130_fd_sc_hd__nor2b_1
*    q = NOT qb AND en: closes the loop; en low holds q, and osc, low (power-down)
xdq1 q   vss vss vdd vdd qd1 sky130_fd_sc_hd__clkdlybuf4s25_1
xdq2 qd1 vss vss vdd vdd qd2 sky130_fd_sc_hd__clkdlybuf4s25_1
xdq3 qd2 vss vss vdd vdd qd  sky130_fd_sc_hd__clkdlybuf4s25_1
*    q delayed by three s25 stages: phi's overlap at q's fall, 0.5 to 2 ns as drawn
xdb1 qb   vss vss vdd vdd qbd1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb2 qbd1 vss vss vdd vdd qbd2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdb3 qbd2 vss vss vdd vdd qbd  sky130_fd_sc_hd__clkdlybuf4s50_1
*    qb delayed by three s50 stages: phib's overlap at q's rise
xorp q  qd  en vss vss vdd vdd phi  sky130_fd_sc_hd__or3b_1
*    phi = q OR q delayed OR NOT en: never low with phib; high while en is low (B in reset)
xqn q vss vss vdd vdd qn sky130_fd_sc_hd__inv_1
*    qn = NOT q: high only once the latch loop has closed
xorn qn qbd vss vss vdd vdd phib sky130_fd_sc_hd__or2_1
*    phib = qn OR qb delayed: rises after q has fallen, so a reset cannot release r early
xbuf q vss vss vdd vdd osc sky130_fd_sc_hd__buf_1
*    osc: q buffered, so the counter's input does not load the loop
.ends srlatch
