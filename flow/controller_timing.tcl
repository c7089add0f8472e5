# ---------------------------------------------------------------------------
# controller_timing.tcl  controller setup and hold check at slow and fast
# ---------------------------------------------------------------------------
set platform $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_verilog build/timing/controller.v
link_design controller

# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
# The comparators launch on the same rising clk edge that captures, and take
# up to 0.9 ns to decide at slow_cold. The earliest change is taken at the edge
# itself, which bounds hold for any decision time.
create_clock -name clk -period 2.5 [get_ports clk]
set decisions [get_ports {hi lo lo1 lo2}]
set_input_delay -clock clk -max 0.9 $decisions
set_input_delay -clock clk -min 0.0 $decisions
set_input_transition 0.1 [all_inputs]

# fdr_en is a static configuration pin, and rst_n is asynchronous and passes
# the reset synchroniser before it reaches the state registers.
set_false_path -from [get_ports {fdr_en rst_n}]
set_load 0.02 [all_outputs]
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ---------------------------------------------------------------------------
# Buffering
# ---------------------------------------------------------------------------
# Yosys leaves the move decode unbuffered (one gate on 24 mux selects). The
# resizer buffers it as the flow's repair step will, with no wire load.
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
set_max_fanout 8 [current_design]
repair_design
repair_timing -setup

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
foreach corner {slow fast} {
    foreach check {max min} {
        puts "=== $check paths at $corner"
        report_checks -path_delay $check -corner $corner -format full_clock_expanded -digits 3
    }
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
