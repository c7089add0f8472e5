# ---------------------------------------------------------------------------
# controller.sdc         controller constraints for the OpenROAD flow
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
create_clock -name clk_g -period 2.5 [get_ports clk]

# ---------------------------------------------------------------------------
# Comparator decisions
# ---------------------------------------------------------------------------
# The comparators take clk_g from the net that feeds the clk port
# (spice/maedro.spice), and evaluate on the rising edge that also captures
# here. Their decisions therefore count from that edge at the port, and the
# clock tree of this block adds to the setup margin and takes from the hold
# margin. They take up to 0.9 ns at slow_cold, and the earliest change is
# taken at the edge itself, which bounds hold for any decision time.
set decisions [get_ports {hi lo lo1 lo2}]
set_input_delay -clock clk_g -max 0.9 $decisions
set_input_delay -clock clk_g -min 0.0 $decisions
set_input_transition 0.1 [all_inputs]

# ---------------------------------------------------------------------------
# Static and asynchronous inputs
# ---------------------------------------------------------------------------
# fdr_en is a static configuration pin, and rst_n passes the reset
# synchroniser. Both keep a one-period bound and get no hold or removal
# check.
set unclocked [get_ports {fdr_en rst_n}]
set_max_delay 2.5 -ignore_clock_latency -from $unclocked
set_false_path -hold -from $unclocked

# ---------------------------------------------------------------------------
# Switch drivers
# ---------------------------------------------------------------------------
# Each on[] bit drives two 2 um gates of a switch driver and its 6 fF
# control line, rounded up to 20 fF.
set_load 0.02 [all_outputs]

# The switch drivers have no clock of their own. The output delay turns the
# clk to on[] budget, counted from the edge at the clk port, into a setup
# check, so the repair steps shorten it. The drivers need no hold margin.
# The clock tree of this block counts against this budget and in favour of
# the decisions above, so a faster tree moves slack from them to on[].
set on_budget 0.80
set switch_controls [get_ports {on[*]}]
set_output_delay -clock clk_g -max [expr {2.5 - $on_budget}] $switch_controls
set_output_delay -clock clk_g -min 0.0 $switch_controls

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95
