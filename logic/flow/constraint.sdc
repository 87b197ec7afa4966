# =============================================================================
# constraint.sdc : DQ logic timing, ps and fF
# =============================================================================

current_design argent_dq_logic

# -----------------------------------------------------------------------------
# Clocks
# -----------------------------------------------------------------------------

# One source with fixed phase, rising edges aligned
set core_period 2000
set mid_period  1000
set fast_period 500
set read_period 500

create_clock -name clk_core -period $core_period -waveform [list 0 [expr {$core_period / 2}]] [get_ports clk_core]
create_clock -name clk_mid  -period $mid_period  -waveform [list 0 [expr {$mid_period / 2}]]  [get_ports clk_mid]
create_clock -name clk_fast -period $fast_period -waveform [list 0 [expr {$fast_period / 2}]] [get_ports clk_fast]

# Strobe-derived read clock from demux2, no fixed phase to the others
create_clock -name rclk -period $read_period -waveform [list 0 [expr {$read_period / 2}]] [get_ports rclk]

set_clock_uncertainty 10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# -----------------------------------------------------------------------------
# Read FIFO crossing
# -----------------------------------------------------------------------------

# rclk to clk_core carries only the Gray write pointer and the FIFO slots.
# The pointer is bounded at one rclk period so that its bits reach the
# synchroniser with less skew than one pointer step. A slot is read at least
# two core cycles after its pointer step, so the same bound is conservative.
set_max_delay $read_period -from [get_clocks rclk] -to [get_clocks clk_core]

# clk_core to rclk is only the asynchronous clear of the write side. It is
# released while div2 is held, so no rclk edge follows within a core cycle.
set_max_delay $core_period -from [get_clocks clk_core] -to [get_clocks rclk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set core_inputs [get_ports {reg_address* reg_write reg_write_data* wdata* wr_burst rd_burst}]
set decision_inputs [get_ports {zq_q dqs_stat}]
set core_outputs [get_ports {reg_read_data* rdata* rvalid busy done}]
set analog_outputs [get_ports {oe odt pu* pd* cal trim* sampler_trim* zq_trim* vref* delay* inv duty* gate div_rst zq_clk zq_sel zq_chop rd_req rd_pattern*}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# Controller side, registered at both ends. The controller's flops hang on
# the same core clock tree, so their data arrive no earlier than its
# insertion delay (180 to 230 ps at the slow corner in this flow).
set_input_delay  -clock clk_core -max 400 $core_inputs
set_input_delay  -clock clk_core -min 150 $core_inputs
set_output_delay -clock clk_core -max 400 $core_outputs
set_output_delay -clock clk_core -min 0   $core_outputs
set_load 2 $core_outputs

# Comparator decisions change at any time and enter two-flop synchronisers.
# They get the core input delays so that the first stage's path stays short.
set_input_delay -clock clk_core -max 400 $decision_inputs
set_input_delay -clock clk_core -min 150 $decision_inputs

# rst_n is asserted asynchronously and released through the two-flop reset
# synchroniser of each clock, so its recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# Settings of the transistor lane, held static while they are used
set_output_delay -clock clk_core -max 400 $analog_outputs
set_output_delay -clock clk_core -min 0   $analog_outputs
set_load 4 $analog_outputs

# Serialiser data, taken by ser4 on the next clk_fast edge
set_output_delay -clock clk_fast -max 150 [get_ports dq_tx*]
set_output_delay -clock clk_fast -min 0   [get_ports dq_tx*]
set_load 4 [get_ports dq_tx*]

# Demultiplexer data, launched by demux2 on the div2 edge that gives rclk
set_input_delay -clock rclk -max 150 [get_ports dq_rx*]
set_input_delay -clock rclk -min 30  [get_ports dq_rx*]
