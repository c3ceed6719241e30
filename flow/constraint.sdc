# Transmitter logic constraints

current_design tx_logic
source /opt/signoff/sdc.tcl

# Word clock
create_clock -name clk_word -period 640 [get_ports clk_word]
set_clock_uncertainty -setup 20 [get_clocks clk_word]
set_clock_uncertainty -hold 10 [get_clocks clk_word]

# Port groups
set asynchronous_inputs [get_ports {reset analog_ready cmp_out}]
set synchronous_inputs [get_ports {reg_addr* reg_write reg_wdata* user_word*}]
set analog_outputs [get_ports {word* slice_sel* pu_code* pd_code* analog_reset cal_enable cal_pulldown cmp_swap cmp_clk}]
set register_outputs [get_ports {reg_rdata* word_take}]

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 $analog_outputs
set_load 2 $register_outputs

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports against the mean clock arrival
set outside [at_mean_arrival clk_word]
set_input_delay {*}$outside -max 200 $synchronous_inputs
set_input_delay {*}$outside -min 20 $synchronous_inputs
set_input_delay {*}$outside 0 $asynchronous_inputs
set_output_delay {*}$outside -max 160 [concat $analog_outputs $register_outputs]
set_output_delay {*}$outside -min 0 [concat $analog_outputs $register_outputs]

# Reset, analog_ready and cmp_out are asynchronous and each enters through two flip-flops, so they keep a one-period bound and no hold check.
set_max_delay 640 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
