# appraise-rc: timing of tm_counter on sky130hd (architecture, section 5).
#
# clk_ref is the tester's 32 MHz reference. The gated clock (gclk, behind the integrated
# clock gate that busy enables) is clk_ref carried through the gate's CLK-to-GCLK arc:
# OpenSTA derives it by itself, and checks busy at the gate's GATE pin.
current_design tm_counter

set clk_period 31.25
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty 0.25 [get_clocks clk_ref]
set_clock_transition 0.15 [get_clocks clk_ref]

# start and osc are asynchronous to clk_ref by design: each enters a two-flop
# synchroniser, so no path from them is timed.
set_false_path -from [get_ports {start osc}]

# rst_n: asserted asynchronously, released by the tester away from a rising clk_ref
# edge; its release is timed (recovery and removal) with a fifth of the period.
set_input_delay -max [expr 0.2 * $clk_period] -clock clk_ref [get_ports rst_n]
set_input_delay -min 0.0 -clock clk_ref [get_ports rst_n]

# sdo, sdo_valid and busy are launched on a rising clk_ref edge and sampled by the
# tester on the falling edge: half a period, less a fifth of the period for the pad
# and the tester.
set_output_delay -max [expr 0.2 * $clk_period] -clock clk_ref -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock clk_ref -clock_fall [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
