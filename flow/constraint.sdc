# ----------------------------------------------------------------------------
# constraint.sdc    Sequencer timing constraints, 50 MHz tester clock
# ----------------------------------------------------------------------------

current_design wealdo_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# The flow reads the period from the plain 'set clk_period' line below
set clk_period 20.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set io_delay    [expr {$clk_period * $clk_io_pct}]
set inputs      [get_ports {rst_n test_en uv ov}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max $io_delay $inputs
set_input_delay  -clock clk -min 0.0       $inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0       $outputs

# Every input is asynchronous to clk: uv and ov from the window comparators
# enter two-flop synchronisers, and rst_n and test_en clear the registers at
# once, while their release reaches the sequence only through the run_sync
# pair, two edges later. The input delays keep setup and recovery bounded;
# hold and removal are cut, since no edge of these inputs is placed against
# clk.
set_false_path -hold -from $inputs
