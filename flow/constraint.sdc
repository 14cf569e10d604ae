# sar_cal: timing constraints (the flow's, and the flow bench's timing at the slow and fast corners).
current_design sar_cal

# 40 MHz calibration clock from the bench
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5 % derate, early and late, on cells and nets (the specification's check)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. Inputs come through the macro's pins from a kit buffer; each output drives
# one kit buffer input (the DAC's switch drivers, DONE and FAIL buffers: 2.8 fF each) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DEC: the comparator decides on CLK's falling edge; its decision is at most 2 ns at 1 mV
# (architecture, comparator) and its SR latch adds < 1 ns: 3 ns after the fall at the latest.
# The earliest is the latch's own delay, taken as 0.2 ns.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports dec]

# CODE, DONE, FAIL: a code set on a rising edge must reach the DAC's switch drivers within
# 2.5 ns, so that the DAC settles (<= 3.5 ns) well inside the 12.5 ns before the decision.
set_output_delay -clock clk -max [expr {$clk_period - 2.5}] [get_ports {code[*] done fail}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done fail}]

# EN is asynchronous: it clears the two synchroniser flops at once (any time), and its release
# reaches the rest of the logic only through them (en_q1 -> en_q2, two clocked stages). Its path to
# their clear pins keeps a bound of 5 ns (short wires, no clock latency counted) and no hold check.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
