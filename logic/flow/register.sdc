# Test-mode register: test_clk from the tester at 10 MHz
set period 100.0
create_clock -name test_clk -period $period [get_ports test_clk]
set_clock_uncertainty 0.5 [get_clocks test_clk]

# Tester drives reset_n, test_select and test_sdi 5 to 30 ns after the falling edge of test_clk
set tester_inputs [get_ports {reset_n test_select test_sdi}]
set_input_delay -clock test_clk -clock_fall -max 30.0 $tester_inputs
set_input_delay -clock test_clk -clock_fall -min 5.0 $tester_inputs
set_input_transition 2.0 $tester_inputs

# Tester samples test_sdo on the rising edge with 20 ns setup and 2 ns hold, cable included. The mode outputs
# go to the level shifters and get the same budget.
set register_outputs [get_ports {test_sdo n_off p_off bias_monitor}]
set_output_delay -clock test_clk -max 20.0 $register_outputs
set_output_delay -clock test_clk -min -2.0 $register_outputs
set_load 0.05 $register_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
