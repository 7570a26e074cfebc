# Reset tree constraints

# Set the ideal clock
create_clock -name clk -period 4.0 -waveform {0 2.0} [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]

# Time the asynchronous reset input against clk
set_input_delay 3.0 -clock clk [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]

# Load the outputs unequally
set_load 0.0005 [get_ports q1]
set_load 0.002 [get_ports q2]
set_load 0.005 [get_ports q3]
set_load 0.010 [get_ports q4]
