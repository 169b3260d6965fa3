# ============================================================================
# uxel_block.sdc: clock and port timing of the routed block
# ============================================================================

# ---- Clock -----------------------------------------------------------------
# 5 ns leaves the launch flop, isolation cell and both shifters about half the
# period at the slow corner (lsup_x1 alone takes about 1 ns there).
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- Ports -----------------------------------------------------------------
set port_delay [expr {0.2 * $clk_period}]
set_input_delay  $port_delay -clock clk [get_ports {rst_n iso din[*]}]
set_output_delay $port_delay -clock clk [get_ports {dout[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n iso din[*]}]
set_load 0.01 [get_ports {dout[*]}]
