# appraise-rc: run by the flow's synthesis (SYNTH_CANONICALIZE_TCL), after the RTL is read
# and before it is flattened. Each instance of the RTL's clock gate tm_clkgate (a latch
# open while clk is low, and an AND) is replaced by the library's integrated clock gate,
# which is the same circuit in one cell: sky130_fd_sc_hd__dlclkp (GATE latched while CLK
# is low, GCLK = CLK & latch). OpenSTA then checks the enable at the gate's GATE pin.
#
# The slang frontend names the module after its instance (tm_clkgate$tm_counter.u_cg):
# its instances are given the plain type first, which the map file's module replaces.
set gates [tee -q -s result.string select -list t:tm_clkgate*]
if { [string trim $gates] eq "" } {
  error "clkgate_icg: no instance of tm_clkgate in the design"
}
chtype -set tm_clkgate t:tm_clkgate*
techmap -map $::env(TM_FLOW_DIR)/clkgate_icg_map.v
hierarchy -top $::env(DESIGN_NAME)
if { [string trim [tee -q -s result.string select -list t:tm_clkgate*]] ne "" } {
  error "clkgate_icg: tm_clkgate is still in the design after the map"
}
