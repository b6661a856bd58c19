# ------------------------------------------------------------------------
# constraint.sdc  self-test controller at 100 MHz beside the macro
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Budgets, ns and pF
# ------------------------------------------------------------------------
set period          10.0

# Macro timing from its datasheet, section 5.4: read access and output
# hold after RCLK rises, RA against RCLK rising, WA, WE and DIN set up to
# WCLK rising and held past WCLK falling.
set dout_valid      2.3
set dout_hold       0.65
set ra_setup        0.15
set ra_hold         0.1
set write_setup     0.0
set write_hold      0.25

# start, rst_n and the status outputs meet system flops on clk. Their
# window is an estimate.
set system_latest   2.0
set system_earliest 0.5
set system_hold     0.3

# a macro pin seen through the 1 kOhm of the transistor benches
set pin_load        0.005
set driver          sky130_fd_sc_hd__buf_2

# signoff's at_mean_arrival, found by scripts/bist_flow.sh
source $::env(SIGNOFF_SDC_TCL)

# ------------------------------------------------------------------------
# Clock, drive, load and derate
# ------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]

set_driving_cell -lib_cell $driver [all_inputs]
set_load $pin_load [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port budgets count from the mean arrival at the registers, which is also
# where the macro's RCLK and WCLK pins are taken to see the clock.
set outside [at_mean_arrival clk]

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------
set_input_delay {*}$outside -max $dout_valid [get_ports {dout[*]}]
set_input_delay {*}$outside -min $dout_hold  [get_ports {dout[*]}]

set_input_delay {*}$outside -max $system_latest   [get_ports {start rst_n}]
set_input_delay {*}$outside -min $system_earliest [get_ports {start rst_n}]

# ------------------------------------------------------------------------
# Read address, captured at the next RCLK rise
# ------------------------------------------------------------------------
set_output_delay {*}$outside -max $ra_setup              [get_ports {ra[*]}]
set_output_delay {*}$outside -min [expr {-$ra_hold}]     [get_ports {ra[*]}]

# ------------------------------------------------------------------------
# Write port, on WCLK = not clk
# ------------------------------------------------------------------------
# WA, WE and DIN must be set up before WCLK rises (clk falling) and held
# past WCLK falling (the next clk rise), so setup counts from the falling
# edge and hold from the rising one.
set write_ports [get_ports {wa[*] we din[*]}]
set_output_delay {*}$outside -clock_fall -max $write_setup          $write_ports
set_output_delay {*}$outside -min [expr {-$write_hold}] -add_delay  $write_ports

# ------------------------------------------------------------------------
# Status outputs, to a system flop on clk
# ------------------------------------------------------------------------
set status_ports [get_ports {busy done fail fail_addr[*] fail_bit[*]}]
set_output_delay {*}$outside -max $system_latest          $status_ports
set_output_delay {*}$outside -min [expr {-$system_hold}]  $status_ports
