# onecim_ctrl: timing of the calibration logic in the ONECIM column.
# 100 MHz; every register of the logic is clocked on the FALLING edge of clk.
# Port delays count from the clock at the block's clk pin, where the column's
# own timing is defined (doc/design.md, one clock cycle): y, from the
# amplifier's SR latch, moves in the clock-high phase after SAE; t, cal and
# rd must settle in the clock-low phase (precharge), before the next SAE.

current_design onecim_ctrl

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
# setup: jitter and the margin of the column's own replica timing; hold: skew
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# after clock tree synthesis the tree's delays count (the flow sources this
# file again then, with clock_tree_built = 1)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % derate on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the column drives the inputs through kit buffers (spice/ctrl.sp: buf_2);
# outputs load the trim gates and ~20 um of wire, ~10 fF
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
# the kit's Liberty limit, on the clock too
set_max_fanout 8 [current_design]

# y: SAE rises about 2 ns after the rising edge and the SR latch follows in
# 0.5 ns: valid from 3.5 ns (max) to the next decision, not before 1.5 ns
# after a rising edge (min); the registers take it at the falling edge
set_input_delay -max 3.5 -clock clk [get_ports y]
set_input_delay -min 1.5 -clock clk [get_ports y]

# pd, rd_req, recal and the reset's release come from the host's registers,
# which change after the rising edge
set host_inputs [get_ports {pd rd_req recal rst_n}]
set_input_delay -max 2.5 -clock clk $host_inputs
set_input_delay -min 0.5 -clock clk $host_inputs

# t, cal, rd, ready: launched at the falling edge, settled 1 ns before the
# next rising edge (the trim and input switches settle before the read)
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
