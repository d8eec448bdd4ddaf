# dewfall_ctrl: clocks and ports (ps and fF, as the ASAP7 libraries)
current_design dewfall_ctrl

set ref_period 4000

# 12.34 GHz at the fastest band over N = 16 gives 1296 ps; 1250 keeps a margin
set div_period 1250

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty 20 [all_clocks]

# on-chip variation, 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set_input_delay [expr 0.2 * $ref_period] -clock clk_ref \
    [get_ports {rst_n lock_sample reg_wr reg_addr[*] reg_wdata[*]}]
set_output_delay [expr 0.2 * $ref_period] -clock clk_ref [all_outputs]

# The window comparators decide on ref's falling edge.
set_input_delay 400 -clock clk_ref -clock_fall [get_ports {above below}]

# Clock-domain crossings. The search flag and the Gray count cross through two flops, and the
# watchdog parks the outputs without clk_ref, so these paths have no cycle relationship. They
# are held to one divided period of wire and logic, with the clocks' latency left out, and
# have no hold check.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]

# div_rst, rst_n and the level of clk_ref clear the div_clk counters asynchronously. div_rst
# holds the divider while it clears them, and rst_n is released with div_rst still high, so
# these clears get the same bound and no removal check.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
