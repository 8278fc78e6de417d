# Sequencer constraints, 25 MHz (the fast speed binds)

source /opt/signoff/sdc.tcl

set clk_period 40.0

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port electrical
set inputs      [get_ports {rst_n slow comp_hi comp_lo}]
set comparators [get_ports {comp_hi comp_lo}]
set asynchronous [get_ports {rst_n slow}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Budgets count from the mean clock arrival at the registers, so at_mean_arrival
# comes after the clock, drivers, loads and derates.
set outside [at_mean_arrival clk]

# comparators
# A decision is ready 10 ns after the strobe edge and is registered one
# half-clock after it, on either edge. We allow 12 ns. The earliest change is
# the phase driver and the latch, taken as 1 ns.
set_input_delay {*}$outside -max 12.0 $comparators
set_input_delay {*}$outside -min 1.0 $comparators
set_input_delay {*}$outside -clock_fall -add_delay -max 12.0 $comparators
set_input_delay {*}$outside -clock_fall -add_delay -min 1.0 $comparators

# phase outputs
# Every output must settle within 5 ns of the edge that launched it, so the
# budget is taken from the next edge of either kind.
set_output_delay {*}$outside -max 15.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -max 15.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [all_outputs]

# reset and speed pin
# rst_n is asserted asynchronously and released through rst_pipe, and slow is
# sampled by slow_pipe, so neither has a setup or hold relation with clk. We
# keep a 10 ns bound on their delay to the first stage.
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
# no hold relation, see the bound above
set_false_path -hold -from $asynchronous
