# kagres wake-up sequencer: timing constraints for the stock flow.
current_design sequencer

# clk is the clock generator's P1 phase: 20 MHz, one register stage per 50 ns period.
set period 50.0
create_clock -name p1 -period $period [get_ports clk]
# setup: jitter of P1's edge from the clock generator, and margin; hold: the same edge launches
# and captures, so only an error in the tree's skew, beside the 5 % derate below
set_clock_uncertainty -setup 0.5 [get_clocks p1]
set_clock_uncertainty -hold  0.2 [get_clocks p1]
# P1 comes from the clock generator's own driver, slower than a library clock buffer (before the
# tree is built; propagated after it)
set_clock_transition  0.5 [get_clocks p1]

# PD comes from the receiver's DSP logic, asynchronous to P1. Its release is taken through the
# two-flop synchroniser, so the flow need not meet it; its assertion and release still reach every
# register's reset pin, and a user would budget 20 % of the period for the route from the
# receiver's register: recovery and removal of the reset tree are timed against that.
set io_pct 0.20
set_input_delay  [expr {$period * $io_pct}] -clock p1 [get_ports pd]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]

# RES and RES_N cross the macro to the resonators' clearing switch drivers, VALID to the
# receiver's logic: 20 % of the period left for that wire and the far register's setup.
set_output_delay [expr {$period * $io_pct}] -clock p1 [get_ports {res res_n valid}]
# a route across the analog core and the switch drivers' inputs: about 50 fF each
set_load 0.05 [get_ports {res res_n valid}]

# 5 % on-chip variation at each Liberty corner (the specification's check): early paths 5 % faster,
# late paths 5 % slower, cells and nets, data and clock.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
