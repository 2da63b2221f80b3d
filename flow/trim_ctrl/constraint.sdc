# trim_ctrl, times in ns and loads in pF
set clk_period 61035.156

create_clock -name clks -period $clk_period [get_ports clks]
set_clock_uncertainty -setup 0.2 [get_clocks clks]
set_clock_uncertainty -hold 0.05 [get_clocks clks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports {busy done fail}]

# The trim loads are the gates and wiring on integrator1's T0 to T4, from its netlist.
source $::env(TRIM_LOAD_SDC)

# Bitstream
# BS is stable at the CLKS rise, and the comparator decides within 100 ns of its strobe, so a latest
# arrival at 60 % of the period is a loose bound.
# The minimum of 0 lets it change right at the CLKS rise, which keeps the hold check pessimistic.
set_input_delay -max [expr {0.6 * $clk_period}] -clock clks [get_ports bs]
set_input_delay -min 0 -clock clks [get_ports bs]

# Asynchronous inputs
# rst_n and start each pass two synchroniser flops, so they keep the period as a bound and have no
# hold or removal check.
set_input_delay 0 -clock clks [get_ports {rst_n start}]
set_false_path -hold -from [get_ports {rst_n start}]

# Outputs
# trim sets switches in integrator1 and a host reads busy, done and fail, both at their own pace,
# so half a period is left outside.
set_output_delay -max [expr {0.5 * $clk_period}] -clock clks [all_outputs]
set_output_delay -min 0 -clock clks [all_outputs]
