# clock
# The flow builds the controller at 1 us, and flow/sta.tcl times the routed
# result again at 250 ns (RATE = 1) by setting clock_period_ns first. The
# flow's synthesis takes the period from the first line below.
set clk_period 1000.0
if {[info exists ::clock_period_ns]} {
    set clk_period $::clock_period_ns
}
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups and their drive
set from_data [get_ports {q[*]}]
set from_replica [get_ports qr]
set from_mcu [get_ports {rd rate[*] pd cal}]
set to_macro [get_ports {act_d stb_d act_r hold_r stb_r wle wlp pdm trim[*]}]
set to_mcu [get_ports {dout[*] cal_done cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [concat $from_data $from_replica $from_mcu [get_ports rst_n]]
set_load 0.02 [concat $to_macro $to_mcu]

# ports of the analog macro
# QR follows its bit line through the clocked inverter from the clock fall that
# strobes the read. A '0' has fallen and a '1' has been lifted within the sensing
# time, so it settles by mid-cycle plus 100 ns at any period. It changes only
# after a register of the macro has switched on the rise, hence 1 ns least.
set_input_delay -clock clk -max [expr {$clk_period / 2 + 100.0}] $from_replica
set_input_delay -clock clk -min 1.0 $from_replica

# Q is taken at the fall after the rise that ends its read, so both of its
# delays are given against the fall. The latch closes as EN falls, at most 1.7 ns
# after that rise, and its feedback restores a level caught near the trip within
# a few ns, so Q is settled 10 ns after the rise, half a period after the fall
# that launched the read. Q holds until EN rises again after the capture fall,
# when a read strobed in the next cycle opens the latch. The timing bench puts
# that rise 0.52 ns after the fall at the earliest (ff_hot), and the clocked
# inverter and the latch behind it are left out as margin.
set_input_delay -clock clk -clock_fall -max [expr {$clk_period / 2 + 10.0}] $from_data
set_input_delay -clock clk -clock_fall -min 0.52 $from_data

# The macro registers the controls on the next rise behind its input inverters and
# clock buffer, which 50 ns covers at ss. PDM drives the PBIAS pull-up through one
# inverter and is given the same.
set_output_delay -clock clk -max 50.0 $to_macro
set_output_delay -clock clk -min 0.0 $to_macro

# ports of the microcontroller
# RD, RATE, PD and CAL come from registers of the microcontroller on the same
# clock, and DOUT, CAL_DONE and CAL_FAIL are read by it on the next rise. Its bus
# logic is given 30% of the period on either side (300 ns at 1 us). DOUT changes
# on the fall, so the controller keeps a fifth of the period for it.
set_input_delay -clock clk -max [expr {0.3 * $clk_period}] $from_mcu
set_input_delay -clock clk -min 1.0 $from_mcu
set_output_delay -clock clk -max [expr {0.3 * $clk_period}] $to_mcu
set_output_delay -clock clk -min 0.0 $to_mcu

# rst_n clears the synchroniser asynchronously and is released through its two
# stages, so no path from the port is timed. The recovery and removal checks of
# the registers behind the synchroniser are kept.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
