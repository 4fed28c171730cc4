# appraise-rc: run by the flow's CTS step after the tree is built (POST_CTS_TCL). The
# tree builder gives every clock net a root and two leaf buffers, even clk_ref's seven
# sinks and each gated clock's six to nine, all within about 40 um; while counting those
# buffers drew about 8 uW of the 42 uW (flow/report.tcl on the routed block, 2026-12-23).
# Here clk_ref keeps its root buffer (the port sees one clock input, as with a tree) and
# every other clock buffer is taken out: the root drives clk_ref's four flops and the
# three integrated clock gates, and each gate drives its flops itself. Timing is then
# repaired again (hold and setup, with the flow's margins) and the cells legalised;
# flow/report.tcl judges slew, setup and hold at five library corners on the routed block.
set block [ord::get_db_block]
set root ""
set leaves {}
foreach inst [$block getInsts] {
  set n [$inst getName]
  if { ![string match "sky130_fd_sc_hd__clkbuf*" [[$inst getMaster] getName]] } { continue }
  # The root of clk_ref's tree: its input is the port's net.
  set in_net [[$inst findITerm A] getNet]
  if { $in_net ne "NULL" && [llength [$in_net getBTerms]] > 0 } {
    if { $root ne "" } { error "cts_post: two clock buffers on the port: $root, $n" }
    set root $n
  } else {
    lappend leaves $n
  }
}
if { $root eq "" } { error "cts_post: no clock buffer on clk_ref's port" }
puts "cts_post: keeping $root; removing [llength $leaves] clock buffers: $leaves"
if { [llength $leaves] > 0 } {
  remove_buffers {*}$leaves
}
foreach inst [$block getInsts] {
  set n [$inst getName]
  if { [string match "sky130_fd_sc_hd__clkbuf*" [[$inst getMaster] getName]] && $n ne $root } {
    error "cts_post: clock buffer $n is still in the design"
  }
}
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
