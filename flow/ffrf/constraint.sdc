# ------------------------------------------------------------------------
# constraint.sdc  flip-flop register file at 100 MHz
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Budgets, ns and pF
# ------------------------------------------------------------------------
set period       10.0
set input_delay  2.0
set output_delay 2.0
set pin_load     0.005
set driver       sky130_fd_sc_hd__buf_2

# ------------------------------------------------------------------------
# Clocks, drive and load
# ------------------------------------------------------------------------
create_clock -name rclk -period $period [get_ports RCLK]
create_clock -name wclk -period $period [get_ports WCLK]

set data_inputs [delete_from_list [all_inputs] [get_ports {RCLK WCLK}]]
set_driving_cell -lib_cell $driver $data_inputs
set_load $pin_load [all_outputs]

# ------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------
set_input_delay  $input_delay  -clock rclk [get_ports {RA[*]}]
set_input_delay  $input_delay  -clock wclk [get_ports {WE WA[*] DIN[*]}]
set_output_delay $output_delay -clock rclk [get_ports {DOUT[*]}]
