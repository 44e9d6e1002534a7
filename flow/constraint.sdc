current_design sequencer

# the sequencer clock is the bench clock after the enable and ready gates, 50 mhz
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# en and pump are asynchronous and each enters through a two-flop synchroniser
# timeout only clears ready_q, and lifts while pump_low_sync still holds its input low
set_false_path -from [get_ports {en pump timeout}]
set_input_transition 0.2 [get_ports {en pump timeout}]

# outputs drive buffers of the macro's own logic
set_output_delay 4 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
