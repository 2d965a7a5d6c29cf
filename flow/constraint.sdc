# trio_tx_ctrl timing

# clocks
# Both clocks come from one source with coincident rising edges, so they stay in one group and the
# ck125 to ck250 paths are timed as ordinary single-cycle paths.
create_clock -name ck250 -period 4.0 -waveform {0 2.0} [get_ports ck250]
create_clock -name ck125 -period 8.0 -waveform {0 4.0} [get_ports ck125]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers, because ser5's phases and the
# register bus are aligned to the clock that the registers see, not to the one at the pin.
source /opt/signoff/sdc.tcl
set at_ck250 [at_mean_arrival ck250]
set at_ck125 [at_mean_arrival ck125]

# rails to ser5, loaded on ph3
set rails [get_ports rail_*]
set_output_delay {*}$at_ck250 -max 2.0 $rails
set_output_delay {*}$at_ck250 -min 0.2 $rails

# register bus and link layer
set bus_inputs [get_ports {reg_addr* reg_wdata* reg_we sym_in* sym_valid}]
set_input_delay {*}$at_ck125 -max 2.0 $bus_inputs
set_input_delay {*}$at_ck125 -min 0.5 $bus_inputs

# register read data, delay, driver and replica codes
set codes [get_ports {reg_rdata* dly_* main_* post_* zcal_en zcal_sel_pd zcal_swap zcal_pu* zcal_pd*}]
set_output_delay {*}$at_ck125 -max 2.0 $codes
set_output_delay {*}$at_ck125 -min 0.0 $codes

# asynchronous inputs
# cal_res and zcal_out land on two-flop synchronisers and rst_n on the reset synchronisers, so each
# keeps a bound of one ck250 period and no hold check.
set asynchronous [get_ports {cal_res zcal_out rst_n}]
set_input_delay {*}$at_ck125 0.0 $asynchronous
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
