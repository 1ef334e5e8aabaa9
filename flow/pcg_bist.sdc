source /opt/signoff/sdc.tcl

set clk_period 1.40
set budget [expr {0.2 * $clk_period}]

# CLOCK
create_clock -name clk -period $clk_period [get_ports {in[0]}]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set outside [at_mean_arrival clk]

# CHAIN OUTPUTS
# The sense-amplifier flip-flop of chain A fires as PC_B rises, which is CLK falling, and chain B's as CLK rises.
set_input_delay {*}$outside -clock_fall -max $budget [get_ports {in[1]}]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports {in[1]}]
set_input_delay {*}$outside -max $budget [get_ports {in[2]}]
set_input_delay {*}$outside -min 0.0 [get_ports {in[2]}]

# PATTERN OUTPUTS
# Each DIN is launched as its conversion buffer's phase rises and must settle before the window of the next
# rise closes. The window was measured at pcg_top's pins on the system bench at the 600 MHz setting and moved
# to this block's pins by the delay of the bench's buffers on CLK and DIN. It is counted from CLK at the
# port, so these two ports take no reference pin and the clock tree counts against them. The output delays
# turn the latest settling into a required time at this clock's period.
set din_a_settle 1.14
set din_b_settle 1.04
set din_change 0.19
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $din_a_settle}] [get_ports {out[0]}]
set_output_delay -clock clk -clock_fall -min $din_change [get_ports {out[0]}]
set_output_delay -clock clk -max [expr {$clk_period - $din_b_settle}] [get_ports {out[1]}]
set_output_delay -clock clk -min $din_change [get_ports {out[1]}]

# COUNTS
# Each count is timed on the edge that launches it.
set good_a {}
set good_b {}
for {set bit 0} {$bit < 6} {incr bit} {
  lappend good_a "out\[[expr {$bit + 2}]\]"
  lappend good_b "out\[[expr {$bit + 8}]\]"
}
set_output_delay {*}$outside -max $budget [get_ports $good_a]
set_output_delay {*}$outside -min 0.0 [get_ports $good_a]
set_output_delay {*}$outside -clock_fall -max $budget [get_ports $good_b]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports $good_b]

# RESET
# rst_n comes from the bench at any time and drives only the synchronisers' reset pins. A release near an
# edge can leave only the first flop of each late or metastable, and the second flop has a whole period to
# resolve it, so no path from rst_n is timed. The synchronised resets are timed on CLK by the recovery and
# removal checks of each chain's registers.
set_false_path -from [get_ports {in[3]}]
