# Squill sequencer: 20 MHz clock, trigger-clocked Gray counter, ports to the analog channel
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk -period 50 [get_ports clk]
# TRIG clocks the Gray counter. The discriminator cannot fire again within 40 ns, since the fast
# shaper peaks at about 50 ns and must fall below the threshold between two triggers.
create_clock -name trig -period 40 [get_ports trig]
set_clock_uncertainty -setup 0.25 [get_clocks {clk trig}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk trig}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# CLK, RST_N and READ_REQ come from the chip's logic. TRIG comes from the kit inverter of the level-down shifter.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n read_req}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports trig]
# Each phase line drives a level-up shifter, about 17 fF of gates, and its wire.
set_load 0.030 [get_ports {trk_n wr_n rd}]
set_load 0.020 [get_ports {valid trig_out pileup}]
set_max_fanout 8 [current_design]

# Port budgets from the clock's mean arrival at the registers
set clk_outside [at_mean_arrival clk]
# RST_N leaves the chip's reset synchroniser on CLK.
set_input_delay {*}$clk_outside -max 5.0 [get_ports rst_n]
set_input_delay {*}$clk_outside -min 0.5 [get_ports rst_n]
# The phase lines must settle within 10 ns, so the shifters and switch gates finish inside the cycle.
set_output_delay {*}$clk_outside -max 40.0 [get_ports {trk_n wr_n rd}]
set_output_delay {*}$clk_outside -min 0.0 [get_ports {trk_n wr_n rd}]
# The readout samples the status outputs at the next rising edge.
set_output_delay {*}$clk_outside -max 25.0 [get_ports {valid trig_out pileup}]
set_output_delay {*}$clk_outside -min 0.0 [get_ports {valid trig_out pileup}]

# Crossings
# The Gray count enters the clock domain through the two-stage synchroniser. The bound keeps the
# bits' skew far below the shortest trigger interval, so the first stage never sees two steps.
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks trig] -to [get_pins sync_first*/D]
set_false_path -hold -from [get_clocks trig] -to [get_pins sync_first*/D]
# READ_REQ is asynchronous and enters through its own two-stage synchroniser. Its input delay only
# gives the port a clock; the bound replaces it.
set_input_delay {*}$clk_outside 0.0 [get_ports read_req]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports read_req] -to [get_pins request_sync*/D]
set_false_path -hold -from [get_ports read_req]
# The reset is released while TRIG is idle, so its release at the Gray counter is bounded only,
# 5 ns outside as at the other registers and 5 ns inside.
set_max_delay -ignore_clock_latency 10.0 -from [get_ports rst_n] -to [get_clocks trig]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks trig]
