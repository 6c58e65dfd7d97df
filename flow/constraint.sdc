# band_search: timing constraints (hand-written). Read by OpenROAD-flow-scripts through
# flow/config.mk, and read again by flow/report.tcl on the routed design at one Liberty corner at a
# time. Times in ns, loads in pF (the IHP SG13G2 Liberty units).

# Reference clock, 40 MHz. (The flow's ABC takes its period from the "set clk_period" line.)
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# The VCO divided by 32 reaches about 92 MHz at the top of its tuning range; 10.5 ns (95 MHz)
# covers it.
create_clock -name vco_div -period 10.5 [get_ports vco_div]

# clk and vco_div are unrelated, and no path between the two domains is timed. In
# rtl/band_search.sv the window enable goes across and back through two-flop synchronisers, and
# the count is read in the clk domain only after the counter has stopped (a held bus).
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks vco_div]

# Reference and divided-VCO jitter with margin.
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The specification's 5% derate: late paths 5% slower, early paths 5% faster, on cell and net
# delays (neither -cell_delay nor -net_delay given: both).
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Ports driven and loaded like the chip's own logic: a buffer of drive 4 into each input, 10 fF
# of wire and gates on each output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Inputs (rst_n, start, target) come from the chip's digital controller, clocked by clk: its
# register and wiring may use up to 30% of the period before they reach this block, and no less
# than 4% (1 ns: a clock-to-Q and a short wire). rst_n, asynchronous, is timed the same way as if
# the controller released it on a clk edge: recovery and removal at the clk registers it reaches
# (in rtl/band_search.sv, its reset synchroniser); its path into the vco_div registers crosses the
# asynchronous groups above and is not timed.
set in_ports [get_ports {rst_n start target[*]}]
set_input_delay -clock clk -max [expr {0.30 * $clk_period}] $in_ports
set_input_delay -clock clk -min [expr {0.04 * $clk_period}] $in_ports

# Outputs (band, hold_mid, busy, done) go to the band bank's drivers and to the controller, which
# samples them with clk: 30% of the period is left to its wiring and setup; its hold needs nothing
# from this block (min 0).
set out_ports [get_ports {band[*] hold_mid busy done}]
set_output_delay -clock clk -max [expr {0.30 * $clk_period}] $out_ports
set_output_delay -clock clk -min 0.0 $out_ports
