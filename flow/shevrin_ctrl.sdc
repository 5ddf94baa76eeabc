# Shevrin loop control constraints

current_design shevrin_ctrl

# Clocks
# The registers run on the falling edge at 5 ns. The divided clock reaches 0.42 GHz and is
# constrained at 2.4 ns, with no phase relation to the reference.
create_clock -name clk_ref -period 10.0 -waveform {0.0 5.0} [get_ports clk_ref]
create_clock -name div_clk -period 2.4 [get_ports div_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Port groups
set tdc_inputs [get_ports {tdc_q[*]}]
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set bus_outputs [get_ports {reg_rdata[*]}]
set word_outputs [get_ports {crange[*] band[*] fine_t[*] fine_b[*] div_rst_n}]
set control_outputs [get_ports {bias_en dco_en settle n_sel[*]}]
set status_outputs [get_ports {locked cal_done cal_fail}]
set line_outputs [concat $word_outputs $control_outputs $status_outputs]

# Drivers and loads
# The TDC's TSPC flops drive their outputs about as weakly as the kit's smallest buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref div_clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $bus_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $tdc_inputs
set_load 0.005 $line_outputs
set_load 0.010 $bus_outputs

# Register port reference
# The tile's bus runs from its own tree of the reference, so once the tree is built the
# register port counts from the clock at a falling-edge register, not from the port. That
# pin sees the reference inverted, so its own rising edge is the reference's falling edge,
# and -clock_fall is given only while the clock is ideal.
set bus_reference [list -clock_fall]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set clock_pins [all_registers -fall_clock clk_ref -edge_triggered -clock_pins]
  if {[llength $clock_pins] == 0} {
    error "no falling-edge register to count the register port from"
  }
  set first {}
  foreach pin $clock_pins {
    if {$first eq {} || [string compare [get_full_name $pin] [get_full_name $first]] < 0} {
      set first $pin
    }
  }
  set bus_reference [list -reference_pin $first]
}

# TDC word
# q is valid 0.3 ns after the rising edge at the TDC's samplers, and 0.1 ns more covers
# their own clock driver and the lines. It holds until the next rising edge and is taken on
# the falling edge between.
set_input_delay -clock clk_ref -max 0.4 $tdc_inputs
set_input_delay -clock clk_ref -min 0.1 $tdc_inputs

# Register port
# The tile's bus launches from registers on the falling edge of the same reference and takes
# the read data and the status lines on its next falling edge. 3 ns each way covers those
# registers, the wire across the tile and the skew between the two clock trees.
set_input_delay -clock clk_ref {*}$bus_reference -max 3.0 $bus_inputs
set_input_delay -clock clk_ref {*}$bus_reference -min 0.2 $bus_inputs
set_output_delay -clock clk_ref {*}$bus_reference -max 3.0 [concat $bus_outputs $status_outputs]
set_output_delay -clock clk_ref {*}$bus_reference -min 0.0 [concat $bus_outputs $status_outputs]

# DCO words
# The words leave on the falling edge through kit buffers (0.5 ns into the line) and the fine
# DAC settles within 2 ns, so they must be at the port 2.5 ns before the rising edge on which
# the TDC samples. The divider's release is held to the same budget.
set_output_delay -clock clk_ref -max 2.5 $word_outputs
set_output_delay -clock clk_ref -min 0.0 $word_outputs

# Enables, settle and N
# The enables and settle act on the bias filter and the ring's start over microseconds, and
# the divider takes a new N only once div_rst_n releases it on a later rising edge, so these
# lines have the cycle to the next falling edge less 3 ns for their buffers and wires.
set_output_delay -clock clk_ref -clock_fall -max 3.0 $control_outputs
set_output_delay -clock clk_ref -clock_fall -min 0.0 $control_outputs

# Reset
# rst_n is asynchronous and only clears the two-stage reset synchroniser, so it is bound in
# delay and has no hold check. Its input delay only keeps the port constrained.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Frequency counter crossings
# The window is raised and dropped on the reference and taken by a two-flop synchroniser on
# div_clk, and the done flag comes back through another. The count is read on the reference
# only after the done flag has crossed back, when the divided-clock counter is still. Each
# crossing is bound to one divided-clock period and has no hold check.
proc shevrin_registers {pattern} {
  set cells [get_cells -quiet $pattern]
  if {[llength $cells] == 0} {
    error "no register matches $pattern"
  }
  return $cells
}

proc shevrin_data_pins {cells} {
  return [get_pins -of_objects $cells -filter "direction == input && lib_pin_name == D"]
}

set window_first [shevrin_data_pins [shevrin_registers {*window_sync[0]*}]]
set done_first [shevrin_data_pins [shevrin_registers {*done_sync[0]*}]]
set count_read [shevrin_data_pins [shevrin_registers {*counter.count[*}]]
set_max_delay 2.4 -ignore_clock_latency -from [get_clocks clk_ref] -to $window_first
set_false_path -hold -from [get_clocks clk_ref] -to $window_first
set_max_delay 2.4 -ignore_clock_latency -from [get_clocks div_clk] -to $done_first
set_false_path -hold -from [get_clocks div_clk] -to $done_first
set_max_delay 2.4 -ignore_clock_latency -from [get_clocks div_clk] -to $count_read
set_false_path -hold -from [get_clocks div_clk] -to $count_read

# Clock gates
# The gate on div_clk takes its enable from the reference. The enable is raised well before
# the window opens and dropped after the count has been read, so it is bound as a crossing.
# The gates on the reference are timed as they stand.
foreach gate [get_cells -quiet -filter "ref_name == sg13g2_lgcp_1" *] {
  set gate_clocks {}
  foreach clock [get_property [get_pins -of_objects $gate -filter "lib_pin_name == CLK"] clocks] {
    lappend gate_clocks [get_name $clock]
  }
  if {[lsearch -exact $gate_clocks div_clk] >= 0} {
    set enable [get_pins -of_objects $gate -filter "lib_pin_name == GATE"]
    set_max_delay 2.4 -ignore_clock_latency -from [get_clocks clk_ref] -to $enable
    set_false_path -hold -from [get_clocks clk_ref] -to $enable
  }
}

# Reset into the divided-clock domain
# The synchronised reset is released without regard to div_clk while the DCO is still off,
# so its recovery into that domain is bound to one divided period and has no removal check.
set divided_resets [get_pins -of_objects [all_registers -clock div_clk -cells] \
                      -filter "direction == input && lib_pin_name == RESET_B"]
set_max_delay 2.4 -ignore_clock_latency -from [get_clocks clk_ref] -to $divided_resets
set_false_path -hold -from [get_clocks clk_ref] -to $divided_resets
