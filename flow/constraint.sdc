# Timing constraints of channel_logic

# Clocks
create_clock -name clk -period 5.0 [get_ports clk]
create_clock -name sclk -period 4.0 [get_ports sclk]

# The configuration crosses from sclk only while the host holds sclk idle, and the
# synchronised load guards the copy, so the two clocks are not timed against each other.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks sclk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Serial interface at up to 250 MHz, sdata set 1 ns before each rising sclk
set_input_delay -clock sclk -max 3.0 [get_ports sdata]
set_input_delay -clock sclk -min 1.0 [get_ports sdata]

# Registered outputs to the switch buffers
set registered [get_ports {ready valid cc nul fb shr clamp clr strobe code1[*] code2[*] rng}]
set_output_delay -clock clk -max 2.0 $registered
set_output_delay -clock clk -min 0.0 $registered

# rst_n, load, q1, q2 and tp are asynchronous and reach clk only through two-stage
# synchronisers, so every path from them is false. strobe also reads the raw q1 and q2, which
# are asynchronous there as well.
set_false_path -from [get_ports {rst_n load q1 q2 tp}]

# timediff is the raw q1 & ~q2 pulse, whose width is measured on the analog side. It gets no
# output delay and is not timed against clk.
