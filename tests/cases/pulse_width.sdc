# One 6 ns clock with 50% duty, reaching the cells through five ports
create_clock -name clk -period 6 -waveform {0 3} [get_ports {clk clk_high_fail clk_low_fail clk_high_pass clk_low_pass}]
set_min_pulse_width -high 3.0 [get_clocks clk]
set_min_pulse_width -low 2.0 [get_clocks clk]

# Duty-cycle distortion per port
#
# OpenSTA leaves ideal network latency on a load pin out of the pulse-width
# arrivals, so we shift the edges with source latency on the clock ports.
# High pulses: clk_high_fail 2.99 ns, clk_high_pass 3.01 ns.
# Low pulses: clk_low_fail 1.99 ns, clk_low_pass 2.01 ns.
set_clock_latency -source -rise 0.01 [get_ports clk_high_fail]
set_clock_latency -source -fall 1.01 [get_ports clk_low_fail]
set_clock_latency -source -fall 0.01 [get_ports clk_high_pass]
set_clock_latency -source -fall 0.99 [get_ports clk_low_pass]
