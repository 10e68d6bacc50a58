# Lakhv start-up controller on the 5 MHz CLK
current_design lakhv_ctrl

create_clock -name clk -period 200 [get_ports clk]

# 5% early and late, on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# 1 ns edges from the top level and the comparator, and the 5 V gates of a level shifter
set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets
# The neighbours take CLK straight from the top level and not from this block's tree, so
# every budget counts from the clock edge at the port.

# The comparator latches on the falling edge and decides within 80 ns, so CMP is settled
# 180 ns after the rising edge that samples it. It may move right at the falling edge.
set_input_delay -clock clk -clock_fall -max 80 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# TRIM and CAL change on a rising edge and must be at the comparator's level shifters
# before it latches on the next falling edge
set_output_delay -clock clk -clock_fall -max 0 [get_ports {trim[*] cal}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {trim[*] cal}]

# RST crosses into the VDD domain, where the divider acts from the next rising edge. We keep
# 10 ns in hand for the level shifter, the delay that the divider's release row allows.
set_output_delay -clock clk -max 10 [get_ports rst]
set_output_delay -clock clk -min 0 [get_ports rst]

# PEN leaves on the falling edge. The clock driver's latch on PEN closes just after every
# rising edge, so PEN must reach the port a quarter period from the rising edges either side.
set_output_delay -clock clk -max 50 [get_ports pen]
set_output_delay -clock clk -min -50 [get_ports pen]

# READY leaves the generator for the memory's own logic, which gets half the period
set_output_delay -clock clk -max 100 [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]

# RSTN is asynchronous and reaches only the reset synchroniser, which retimes its release.
# A 10 ns bound on the reset net stands in for its recovery check, and it has no removal check.
set_max_delay 10 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

# The LEVEL pins are asynchronous as well and reach only the first flops of their synchroniser.
# The bound keeps the skew that the block adds between them small against the 100 ns allowed at the pins.
set_max_delay 10 -ignore_clock_latency -from [get_ports {level_pin[*]}]
set_false_path -hold -from [get_ports {level_pin[*]}]

# The level code and the discharge enable cross into the VDD domain, to switches that nothing
# samples, so they get half the period as READY does
set_output_delay -clock clk -max 100 [get_ports {level[*] dis}]
set_output_delay -clock clk -min 0 [get_ports {level[*] dis}]
