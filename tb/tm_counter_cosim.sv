// appraise-rc: d_cosim wrapper of rtl/tm_counter.sv (review O2).
//
// d_cosim connects Verilator's ports by position, and Verilator does not keep
// the source's port order, so this top has one input vector and one output
// vector only. Inside a vector ngspice's Verilator shim maps the FIRST node of
// the d_cosim list to the vector's MSB:
//
//   din [3:0] = {osc, start, rst_n, clk_ref}   din[0] = clk_ref, din[3] = osc
//   dout[2:0] = {busy, sdo_valid, sdo}         dout[0] = sdo,    dout[2] = busy
//
//   deck:  adut [d_osc d_start d_rst_n d_clk] [d_busy d_sdo_valid d_sdo] dut
//          .model dut d_cosim simulation="$ROOT/build/cosim/tm_counter_cosim"
//
// Built by `make cosim` (ngspice's vlnggen script) into build/cosim/.

module tm_counter_cosim (
    input  wire [3:0] din,
    output wire [2:0] dout
);
  tm_counter u_counter (
      .clk_ref  (din[0]),
      .rst_n    (din[1]),
      .start    (din[2]),
      .osc      (din[3]),
      .sdo      (dout[0]),
      .sdo_valid(dout[1]),
      .busy     (dout[2])
  );
endmodule
