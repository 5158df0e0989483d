current_design event_readout

set clk_period 20.0
set io_share 0.3

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set asynchronous_inputs [get_ports {rst req_on req_off}]
set setting_inputs [get_ports {refractory_cycles[*]}]
set pixel_outputs [get_ports ack]
set synchronous_inputs {}
foreach port [all_inputs] {
  set name [get_full_name $port]
  if {$name ni {clk rst req_on req_off} && ![string match {refractory_cycles*} $name]} {
    lappend synchronous_inputs $port
  }
}
set synchronous_outputs {}
foreach port [all_outputs] {
  if {[get_full_name $port] ne "ack"} {
    lappend synchronous_outputs $port
  }
}

# drivers and loads, ack on its 50 fF column line
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_load 0.05 $pixel_outputs

# valid-ready event word
set_input_delay -max [expr {$clk_period * $io_share}] -clock clk $synchronous_inputs
set_input_delay -min 0.0 -clock clk $synchronous_inputs
set_output_delay -max [expr {$clk_period * $io_share}] -clock clk $synchronous_outputs
set_output_delay -min 0.0 -clock clk $synchronous_outputs

# rst, req_on and req_off have no relation to clk, and each enters a two-flop
# synchroniser (rst on its release). Their input delay of zero only puts them in the
# timing graph. The setup and recovery checks become a bound of half a period to the
# first flop, and the hold and removal checks are dropped.
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay -ignore_clock_latency [expr {$clk_period / 2}] -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# refractory_cycles is a quasi-static setting from the clk domain that only the hold
# counter reads, so it is given two periods. Its hold check stays where it was.
set_input_delay -max [expr {$clk_period * $io_share}] -clock clk $setting_inputs
set_input_delay -min 0.0 -clock clk $setting_inputs
set_multicycle_path -setup 2 -from $setting_inputs
set_multicycle_path -hold 1 -from $setting_inputs

# ack drives the pixel's reset, which has no clock. Its output delay of zero only puts
# it in the timing graph. Its delay from the clock pin is bounded to half a period, and
# its hold check is dropped.
set_output_delay 0.0 -clock clk $pixel_outputs
set_max_delay [expr {$clk_period / 2}] -to $pixel_outputs
set_false_path -hold -to $pixel_outputs
