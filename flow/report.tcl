# appraise-rc: the figures of tm_counter's routed block (flow/run_flow.sh runs it in
# OpenROAD after the flow). Reads the final database, its SDC and its extracted SPEF
# (environment: TM_RESULTS, TM_LIBDIR) and prints, as "name = number":
#   setup_slack_ns, hold_slack_ns   worst over five library corners (ss 100 C and -40 C
#                                   at 1.60 V, tt 25 C 1.80 V, ff -40 C and 100 C at 1.95 V);
#                                   hold includes removal, setup includes recovery and
#                                   the clock gate's enable check
#   area_um2                        standard-cell area (fill and taps not counted)
#   counting_current_ua             tt 25 C 1.80 V, counting: clk_ref at 32 MHz through the
#                                   enabled gate, osc toggling at 200 kHz (review O1)
set results $::env(TM_RESULTS)
set libdir  $::env(TM_LIBDIR)

read_db $results/6_final.odb
set corners {ss_hot ss_cold tt ff_cold ff_hot}
set libs {
  ss_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
  ss_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
  tt      sky130_fd_sc_hd__tt_025C_1v80.lib
  ff_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
  ff_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}
define_corners {*}$corners
foreach {c f} $libs {
  read_liberty -corner $c $libdir/$f
}
read_sdc $results/6_final.sdc
foreach c $corners {
  read_spef -corner $c $results/6_final.spef
}
set_propagated_clock [all_clocks]

# A register that no clock reaches would leave its paths untimed: refuse.
set nregs [llength [all_registers -cells]]
set nclocked [llength [all_registers -clock clk_ref -cells]]
puts "registers on clk_ref: $nclocked of $nregs"
if { $nregs == 0 || $nclocked != $nregs } {
  puts stderr "report: $nclocked of $nregs registers are clocked by clk_ref"
  exit 1
}
# The gated domain must be reached through the integrated clock gate.
set icg [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
puts "integrated clock gates: [llength $icg] ([get_property $icg ref_name])"
if { [llength $icg] != 1 } {
  puts stderr "report: expected one sky130_fd_sc_hd__dlclkp, found [llength $icg]"
  exit 1
}

set setup 1e30
set hold 1e30
foreach c $corners {
  set s [expr {[sta::worst_slack_scene $c max] * 1e9}]
  set h [expr {[sta::worst_slack_scene $c min] * 1e9}]
  puts [format "corner %-8s setup slack %8.3f ns, hold slack %8.3f ns" $c $s $h]
  if { $s < $setup } { set setup $s }
  if { $h < $hold } { set hold $h }
}
report_checks -path_delay max -scenes ss_cold -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes ff_cold -format full_clock_expanded -digits 3

# Area of the standard cells (without fill, decap and tap cells).
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set name [$m getName]
  if { [string match "*fill*" $name] || [string match "*tap*" $name] || [string match "*decap*" $name] } {
    continue
  }
  set area [expr { $area + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]] }]
}

# Counting: busy high, the gate enabled, count[i] toggling 2^-i times a cycle, osc and
# its synchroniser at 400 000 transitions a second (200 kHz), aux at the osc edges.
set fclk 32.0e6
set fosc 200.0e3
set_power_activity -input_ports [get_ports osc]   -activity [expr {2.0 * $fosc / $fclk}] -duty 0.5 -clock clk_ref
set_power_activity -input_ports [get_ports start] -activity 0.0 -duty 0.0 -clock clk_ref
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0 -clock clk_ref
foreach reg [all_registers -cells] {
  set n [get_full_name $reg]
  set q [get_pins -of_objects $reg -filter "direction == output"]
  if { [regexp {^count\[([0-9]+)\]} $n -> i] } {
    set a [expr {pow(2.0, -$i)}]; set d 0.5
  } elseif { [regexp {^osc_s[123]} $n] } {
    set a [expr {2.0 * $fosc / $fclk}]; set d 0.5
  } elseif { [regexp {^aux\[([0-9]+)\]} $n -> i] } {
    set a [expr {$i < 2 ? $fosc / $fclk / pow(2.0, $i) : 0.0}]; set d 0.5
  } elseif { [regexp {^(busy|counting)\$} $n] } {
    set a 0.0; set d 1.0
  } elseif { [regexp {^(start_s[123]|sdo_valid)\$} $n] } {
    set a 0.0; set d 0.0
  } else {
    puts stderr "report: register $n has no counting activity"
    exit 1
  }
  set_power_activity -pins $q -activity $a -duty $d -clock clk_ref
}
report_power -scene tt -digits 4
# design_power: internal, switching, leakage and total of the whole design first
set p [lindex [sta::design_power tt] 3]
puts [format "counting power at tt: %.4g W" $p]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts [format "area_um2 = %.1f" $area]
puts [format "counting_current_ua = %.2f" [expr {$p / 1.8 * 1.0e6}]]
