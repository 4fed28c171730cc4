// appraise-rc: techmap of the RTL's clock gate onto sky130hd's integrated clock gate
// (read by flow/clkgate_icg.tcl in the flow's synthesis). The module's name is the cell
// type that it replaces.
module tm_clkgate (input clk, input en, output gclk);
  sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(en), .GCLK(gclk));
endmodule
