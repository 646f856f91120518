# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.15 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# On-chip variation on cells and nets, clock and data
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT GROUPS
set switch_ports [get_ports {trk1 up1[*] dn1[*] cmp1 rst_amp trk2 up2[*] dn2[*] cmp2}]
set falling_ports [get_ports {trk1 up1[*] dn1[*] rst_amp}]
set code_ports [get_ports {dout[*] dvalid}]
set control_ports [get_ports {rst_n test_en test_code[*]}]
set decision_ports [get_ports {dec1 dec2}]

# The largest switch driver has 9.7 um of gate at 0.15 um; 25 fF covers it with its wiring.
set_input_transition 0.2 [concat $control_ports $decision_ports]
set_load 0.025 $switch_ports
set_load 0.02 $code_ports

# SWITCH OUTPUTS
# Each switch output must settle within 2.0 ns of the clock edge that launched it, counted from the
# clk port with the tree included. The virtual clocks capture one period after the rising and the
# falling edge, so an output delay of 8.0 ns leaves exactly 2.0 ns from either edge.
create_clock -name switch_rise -period 10 -waveform {0 5}
create_clock -name switch_fall -period 10 -waveform {5 10}
set_output_delay -clock switch_rise -max 8.0 $switch_ports
set_output_delay -clock switch_rise -min 0.0 $switch_ports
set_output_delay -clock switch_fall -max 8.0 -add_delay $falling_ports
set_output_delay -clock switch_fall -min 0.0 -add_delay $falling_ports

# trk1, rst_amp, up1 and dn1 move on both edges (late0 and its gates on the falling edge). Each
# edge is judged against its own budget only, never against the capture half a period away.
set_false_path -fall_from [get_clocks clk] -to [get_clocks switch_rise]
set_false_path -rise_from [get_clocks clk] -to [get_clocks switch_fall]

# DECISIONS
# The comparator strobe comes 5.8 ns after the rising edge (2.0 ns logic, 0.3 ns drivers, 3.5 ns
# DAC) and the decision takes 3 ns, so the latch output settles at 8.8 ns. It cannot move before
# the falling edge, which starts the strobe delay.
set_input_delay -clock clk -max 8.8 $decision_ports
set_input_delay -clock clk -min 5.0 $decision_ports

# CONTROL INPUTS AND CODE
# rst_n, test_en and test_code come from registers of the same clock elsewhere on the die, and
# dout and dvalid go to one. Each side gets 3 ns of the period for its own wiring and buffering.
set_input_delay -clock clk -max 3.0 $control_ports
set_input_delay -clock clk -min 0.0 $control_ports
set_output_delay -clock clk -max 3.0 $code_ports
set_output_delay -clock clk -min 0.0 $code_ports
