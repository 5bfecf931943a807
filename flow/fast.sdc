# Readout at the fast corner (sky130_fd_sc_hd ff_100C_1v95)

# Ring f2 at ff_hot: 575 MHz on the first cut, 511 MHz at the held codes since the VCO input
# network was widened; declared at 625 MHz
set clk_period  10.0
set ring_period 1.6

# Crossings into and out of the ring domains must settle within half a ring
# period. The bound ignores clock latency and keeps 5% of the period for the
# ring clock's tree, which the bench's counter window then times in full.
set crossing_bound [expr {0.45 * $ring_period}]
# The counters' paths get 10%, since the ring clock's tree to stage 0's own
# sampling flop is shorter than the tree to the counters by up to a few tenths
# of a ns at the slow corner.
set counter_bound [expr {0.40 * $ring_period}]

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring_p -period $ring_period [get_ports {php[0]}]
create_clock -name ring_n -period $ring_period [get_ports {phn[0]}]

# The flow repairs against the same 5% derate that the bench times with.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {dout[*] valid}]

# testp and testn are the rings divided by 16 for a frequency counter, which
# reads only their period, so they are not timed.
set_false_path -to [get_ports {testp testn}]

# rst_n is released with en low, when every register it clears already holds
# its reset value, so its release is not timed.
set_false_path -from [get_ports rst_n]

# Asynchronous inputs
# en is synchronised before it clears the counters and is sampled beside the
# phases, and the phases go to sampling flops and a bubble-tolerant decoder.
# OpenSTA has no -datapath_only, so each crossing is a max delay that ignores
# clock latency, and its hold check is removed. A clock group would also
# remove the max delay.
set asynchronous_inputs [get_ports en]
for {set stage 1} {$stage < 15} {incr stage} {
  lappend asynchronous_inputs [get_ports "php\[$stage\]"] [get_ports "phn\[$stage\]"]
}
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay $crossing_bound -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Counters to sampling flops
# The decoder reads the counter whose last edge is half a period to a period
# old, so that counter must reach the sampling flops within half a period,
# with the tree's share counted in the bench's window.
set rings [get_clocks {ring_p ring_n}]
set_max_delay $counter_bound -ignore_clock_latency -from $rings -to [get_clocks clk]
set_false_path -hold -from $rings -to [get_clocks clk]

# Counter clear from the en synchroniser
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk] -to $rings
set_false_path -hold -from [get_clocks clk] -to $rings
