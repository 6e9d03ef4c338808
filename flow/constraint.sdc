# Korvane trim logic: constraints for the stock flow (flow/config.mk) and the final timing
# (flow/timing.tcl). Every input comes from a register on clk elsewhere in the chip (the ADC
# interface, the clock source, the production sequencer); every output goes to one, or to the
# TIAs' Cf switches (cf, static during a measurement). Times in ns, loads in pF.
source /opt/signoff/sdc.tcl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Once the tree is built (flow/post_cts.tcl, flow/timing.tcl) the clock is propagated and the
# port budgets below count from the mean arrival at the registers, as the chip's own registers
# on the same tree launch and capture them.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# A kit buffer drives every input (clk too); each output carries 20 fF of route and gate.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation on cells and nets, clock and data: late paths slower, early faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs: a register's clock-to-output at the least (0.1 ns), and a third of the period for the
# far registers' logic and the route across the die at the most. sample_valid, chop_start and
# start are one-clock strobes, sampled at every edge: single-cycle paths, no exceptions.
# rst_n asserts asynchronously; its release is synchronous to clk (recovery and removal).
set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 33.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# Outputs: a third of the period for the receiving register's route and setup; its hold (0 ns)
# at the least.
set_output_delay {*}$outside -max 33.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
