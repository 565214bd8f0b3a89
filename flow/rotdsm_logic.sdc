# ==============================================================================
# rotdsm_logic.sdc        Timing constraints of the test-mode logic
# ==============================================================================
current_design rotdsm_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clock_period  15.625
set sclk_period   125.0

create_clock -name CLK -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]
set_clock_transition          0.10 [get_clocks CLK]

# The serial port runs from the tester's SCLK, which no register uses as a
# clock, so it is a virtual clock for the port's input delays.
create_clock -name SCLK -period $sclk_period

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# ------------------------------------------------------------------------------
# Q from the quantizer
# ------------------------------------------------------------------------------
# Q settles 2.5 ns after the rising CLK edge and holds until the next rising
# edge; the logic registers it on the falling edge between.
set_input_delay -clock CLK -max 2.5 [get_ports {q[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {q[*]}]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
set_input_delay -clock SCLK 0.0 [get_ports {sclk cs_n sdi test}]

# SCLK, CS_N, SDI and TEST each enter a two-flop synchroniser: the path to
# its first stage is bounded at a quarter period and has no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports {sclk cs_n sdi test}]
set_false_path -hold -from [get_ports {sclk cs_n sdi test}]

# RST_N asserts asynchronously; its release reaches the logic through the
# reset synchroniser, and the overload counters only start from zero.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set_output_delay -clock CLK -max 2.0 [get_ports {code[*] rst sdo}]
set_output_delay -clock CLK -min 0.0 [get_ports {code[*] rst sdo}]
