# appraise-rc: the figures of tm_counter's routed block (flow/run_flow.sh runs it in
# OpenROAD after the flow). Reads the final database, its SDC and its extracted SPEF
# (environment: TM_RESULTS, TM_LIBDIR) and prints, as "name = number":
#   setup_slack_ns, hold_slack_ns   worst over five library corners (ss 100 C and -40 C
#                                   at 1.60 V, tt 25 C 1.80 V, ff -40 C and 100 C at 1.95 V);
#                                   hold includes removal, setup includes recovery and
#                                   the clock gates' enable checks
#   area_um2                        standard-cell area (fill and taps not counted)
#   counting_current_ua             tt 25 C 1.80 V, counting: clk_ref at 32 MHz, osc at
#                                   200 kHz (a count of 640), the activities below (review
#                                   O1, R11)
# and, before them, the flops on each clock: clk_ref itself and each of the RTL's three
# clock gates (u_cg_run, u_cg_hi, u_cg_ctl, each one sky130_fd_sc_hd__dlclkp), found by
# tracing every register's clock pin back through the clock tree's buffers.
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
# The gated domains must be reached through the three integrated clock gates, and
# every register's clock must come from clk_ref or one of them through buffers only.
set gate_names {u_cg_run u_cg_hi u_cg_ctl}
set icg [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *]
set icg_names {}
foreach c $icg { lappend icg_names "[get_full_name $c] [get_property $c ref_name]" }
puts "integrated clock gates: [llength $icg] ([join [lsort $icg_names] {, }])"
if { [llength $icg] != [llength $gate_names] } {
  puts stderr "report: expected [llength $gate_names] sky130_fd_sc_hd__dlclkp, found [llength $icg]"
  exit 1
}
foreach g $gate_names {
  if { [llength [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" $g.*]] != 1 } {
    puts stderr "report: no integrated clock gate for the RTL's $g"
    exit 1
  }
}
# The clock root of a register: the gate (its RTL name) or the port that drives its
# clock pin through clock buffers and inverters only.
proc clock_root { reg } {
  set it [[sta::sta_to_db_inst $reg] findITerm CLK]
  for { set depth 0 } { $depth < 20 } { incr depth } {
    set net [$it getNet]
    if { $net == "NULL" } { return "unconnected" }
    foreach bt [$net getBTerms] {
      if { [$bt getIoType] == "INPUT" } { return [$bt getName] }
    }
    set drv [$net getFirstOutput]
    if { $drv == "NULL" } { return "undriven" }
    set d [$drv getInst]
    set m [[$d getMaster] getName]
    if { [string match "sky130_fd_sc_hd__dlclkp*" $m] } {
      return [lindex [split [$d getName] .] 0]
    }
    if { ![regexp {^sky130_fd_sc_hd__(clkbuf|clkinv|buf|inv|clkdlybuf)} $m] } {
      return "logic:[$d getName]"
    }
    set it [$d findITerm A]
    if { $it == "NULL" } { return "logic:[$d getName]" }
  }
  return "too deep"
}
array set on_clock {}
foreach reg [all_registers -cells] {
  set n [get_full_name $reg]
  set r [clock_root $reg]
  if { $r ni [concat clk_ref $gate_names] } {
    puts stderr "report: register $n is clocked from $r"
    exit 1
  }
  lappend on_clock($r) [regsub {\$.*} $n {}]
}
foreach r [concat clk_ref $gate_names] {
  if { ![info exists on_clock($r)] } { set on_clock($r) {} }
  puts [format "flops on %-8s %2d: %s" $r [llength $on_clock($r)] [lsort -dictionary $on_clock($r)]]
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

# Counting, the state that the figure describes (review O1, R11): busy high, osc at
# 200 kHz (a period of 5 us, a count of 640; the specification's counts span 350 to 1000),
# clk_ref at 32 MHz. Per clk_ref cycle:
#   clk_ref flops   start_s1..3 and busy see every edge and hold still (start low, busy 1)
#   u_cg_run        enable busy: duty 1; osc_s1..3 toggle at osc's 400 000 transitions a
#                   second, count[i] (i < 3) toggles 2^-i times a cycle
#   u_cg_hi         enable: the carry out of count[2:0] (one cycle in eight) or an osc rise
#                   (one cycle in 160): duty 1/8 + fosc/fclk; count[i] (i >= 3) toggles
#                   2^-i times a cycle
#   u_cg_ctl        enable: an osc rise: duty fosc/fclk; aux[0] toggles at each osc rise,
#                   aux[1] at every second, aux[3:2], counting (high) and shifting (low)
#                   hold still
# The gates' enables are set at their GATE pins: propagated through the logic from the
# flops, osc_s2 & ~osc_s3 would be taken as a quarter of the cycles (the power engine
# treats its inputs as independent), not one in 160. The bench (tb/tm_counter_tb.sv)
# prints the shares that it saw while counting, over counts of 40 to 4400.
set fclk 32.0e6
set fosc 200.0e3
set tclk [expr {1.0 / $fclk}]
set_power_activity -input_ports [get_ports osc]   -activity [expr {2.0 * $fosc / $fclk}] -duty 0.5 -clock clk_ref
set_power_activity -input_ports [get_ports start] -activity 0.0 -duty 0.0 -clock clk_ref
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0 -clock clk_ref
set gate_duty(u_cg_run) 1.0
set gate_dens(u_cg_run) 0.0
set gate_duty(u_cg_hi)  [expr {1.0 / 8.0 + $fosc / $fclk}]
set gate_dens(u_cg_hi)  [expr {2.0 / 8.0 + 2.0 * $fosc / $fclk}]
set gate_duty(u_cg_ctl) [expr {$fosc / $fclk}]
set gate_dens(u_cg_ctl) [expr {2.0 * $fosc / $fclk}]
foreach g $gate_names {
  set en [get_pins -of_objects [get_cells $g.*] -filter "lib_pin_name == GATE"]
  if { [llength $en] != 1 } {
    puts stderr "report: no GATE pin on the gate $g"
    exit 1
  }
  set_power_activity -pins $en -activity $gate_dens($g) -duty $gate_duty($g) -clock clk_ref
  puts [format "gate %-8s enable duty %.5f (%.3f edges of 8)" $g $gate_duty($g) [expr {8.0 * $gate_duty($g)}]]
}
foreach reg [all_registers -cells] {
  set n [get_full_name $reg]
  set q [get_pins -of_objects $reg -filter "direction == output"]
  if { [regexp {^count_(lo|hi)\[([0-9]+)\]} $n -> part i] } {
    set a [expr {pow(2.0, -$i)}]; set d 0.5
  } elseif { [regexp {^osc_s[123]} $n] } {
    set a [expr {2.0 * $fosc / $fclk}]; set d 0.5
  } elseif { [regexp {^aux\[([0-9]+)\]} $n -> i] } {
    set a [expr {$i < 2 ? $fosc / $fclk / pow(2.0, $i) : 0.0}]; set d [expr {$i < 2 ? 0.5 : 0.0}]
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
# The gated clocks. The power engine (OpenSTA in OpenROAD 26Q2) takes a clock gate as an
# AND of clock and enable: its gated clock gets clk_ref's transitions times the enable's
# duty plus the enable's transitions times clk_ref's duty, so each opening and closing
# of the enable counts as a clock edge. The integrated gate latches its enable while
# clk_ref is high and passes whole clk_ref pulses only: a gated clock makes clk_ref's
# transitions times the enable's duty, and each gated clock is annotated with that.
# The figure with the engine's own propagation is printed too (it is the higher one).
set p_engine [lindex [sta::design_power tt] 3]
set gclk_pins {}
foreach g $gate_names {
  set gclk [get_pins -of_objects [get_cells $g.*] -filter "lib_pin_name == GCLK"]
  if { [llength $gclk] != 1 } {
    puts stderr "report: no GCLK pin on the gate $g"
    exit 1
  }
  set act [get_property $gclk activity]
  puts [format "gate %-8s gated clock by the engine's propagation: %.4g transitions/s (%s)" \
          $g [lindex $act 0] [lindex $act 2]]
  lappend gclk_pins $g $gclk
}
puts [format "counting current with the engine's propagation through the gates: %.2f uA" \
        [expr {$p_engine / 1.8 * 1.0e6}]]
foreach {g gclk} $gclk_pins {
  set want [expr {2.0 * $fclk * $gate_duty($g)}]
  set_power_activity -pins $gclk -activity [expr {$want * $tclk}] -duty [expr {0.5 * $gate_duty($g)}] -clock clk_ref
  set act [get_property $gclk activity]
  puts [format "gate %-8s gated clock annotated: %.4g transitions/s (%s)" $g [lindex $act 0] [lindex $act 2]]
  if { ![string is double -strict [lindex $act 0]] || abs([lindex $act 0] - $want) > 0.01 * $want } {
    puts stderr "report: the annotation of $g's gated clock did not take ($act)"
    exit 1
  }
}
report_power -scene tt -digits 4
# design_power: internal, switching, leakage and total of the whole design first
set p [lindex [sta::design_power tt] 3]
puts [format "counting power at tt: %.4g W" $p]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts [format "area_um2 = %.1f" $area]
puts [format "counting_current_ua = %.2f" [expr {$p / 1.8 * 1.0e6}]]
