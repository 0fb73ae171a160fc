# Offset search constraints

current_design offset_search

# line card clock, 25 MHz
create_clock -name clk -period 40.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# inputs
# The comparator's latch and the line card both change their outputs after the rising
# edge, so each input arrives within a quarter of the period and holds no time at all.
# EN may also change at any phase, which its two-flop synchroniser absorbs, so the delays
# given to it only time the wire to the first flop.
set_input_delay -max 10.0 -clock clk [get_ports {rst_n en cmp}]
set_input_delay -min 0.0 -clock clk [get_ports {rst_n en cmp}]
set_input_transition 0.5 [get_ports {rst_n en cmp}]

# outputs into the DAC switches and the comparator
set_output_delay -max 10.0 -clock clk [get_ports {code[*] cal done clipped}]
set_output_delay -min 0.0 -clock clk [get_ports {code[*] cal done clipped}]
set_load 0.05 [get_ports {code[*] cal done clipped}]
