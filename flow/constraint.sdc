set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive, and one latch input with its wiring on each D line
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# code, reset and DEM from registers of the same clock; DEM is static, and timed as the code is
set input_max 4.0
set input_min 0.5
set_input_delay -clock clk -max $input_max [get_ports {CODE[*] RST_N DEM}]
set_input_delay -clock clk -min $input_min [get_ports {CODE[*] RST_N DEM}]

# The retiming latches open when CLK falls, so every decoded line must settle
# within the high half of the cycle. They close at most 100 ps after CLK
# rises, so D must not move until 200 ps after the rising edge at CLK.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {D[*]}]
set_output_delay -clock clk -min -0.2 [get_ports {D[*]}]
