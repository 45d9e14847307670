# PLL control logic constraints (ps, fF)

current_design pll_ctrl

# clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
create_clock -name fb -period 1000 [get_ports fb]
set_clock_uncertainty -setup 40 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drive and load
set clock_ports [get_ports {clk_ref fb}]
set data_inputs [get_ports {rst_n sel we addr[*] wdata[*] count[*] early}]
set host_outputs [get_ports {rdata[*] lock lock_lost cal_failed}]
set analog_outputs [get_ports {en pfd_en preset vsel[*] band[*] trim[*] cnt_en cnt_clear}]
set divider_outputs [get_ports {carry m[*]}]
set converter_outputs [get_ports {dtc_code[*] dtc_sel}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $clock_ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 4 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is
# built, because the host's flops hang on the same clk_ref tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]

# Register bus from the host, launched by its own clk_ref flops: 40% of the
# period for its wiring, and at least a fast clock-to-output
set_input_delay {*}$outside -max 1600 [get_ports {sel we addr[*] wdata[*]}]
set_input_delay {*}$outside -min 20 [get_ports {sel we addr[*] wdata[*]}]

# The host's reset synchroniser releases rst_n on clk_ref
set_input_delay {*}$outside -max 1600 [get_ports rst_n]
set_input_delay {*}$outside -min 20 [get_ports rst_n]

# The ripple counter is stopped four reference cycles before count is read, so
# half a period is left for its last stage and the wires from the analog side
set_input_delay {*}$outside -max 2000 [get_ports {count[*]}]
set_input_delay {*}$outside -min 0 [get_ports {count[*]}]

# Read data and status are sampled by the host's clk_ref flops
set_output_delay {*}$outside -max 1600 $host_outputs
set_output_delay {*}$outside -min 0 $host_outputs

# Codes and enables drive level shifters and switches in the analog blocks,
# which settle over many reference cycles and have no hold requirement
set_output_delay {*}$outside -max 2000 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# divn takes carry and m at its load, which comes at least 2 ns after the rising
# clk_ref edge that launches them and at least 0.3 ns before it
set_output_delay {*}$outside -max 2200 $divider_outputs
set_output_delay {*}$outside -min 0 $divider_outputs

# The converter loads code and sel on its output edge, which lies close to the
# rising clk_ref edge after the falling edge that launches them. 300 ps are left
# for the wires and the converter's register.
set_output_delay {*}$outside -max 300 $converter_outputs
set_output_delay {*}$outside -min 0 $converter_outputs

# The detector trim is launched on the falling edge and held for several cycles,
# so a nanosecond before the next rising edge is ample
set_output_delay {*}$outside -max 1000 [get_ports {bbpd_trim[*]}]
set_output_delay {*}$outside -min 0 [get_ports {bbpd_trim[*]}]

# The detector's flip-flop samples fb on the rising ref edge and settles before
# the falling edge, on which early is sampled
set_input_delay {*}$outside -max 1600 [get_ports early]
set_input_delay {*}$outside -min 20 [get_ports early]

# Gray count from fb into the two-flop synchroniser on clk_ref. Bound the wires
# to one fb period, so the bits seen by one clk_ref edge differ by one count at most.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
# The synchroniser samples asynchronously, so no hold check holds for it.
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# preset clears the fb counter while divn holds fb still, and fb's first edge
# comes about a reference period after release. Bound the clear to one fb period.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
# Clear release and fb edges are a reference period apart, so no removal check holds.
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# m moves from M - 1 to M once, on the falling edge after release, and must reach divn within
# 1.2 ns of that edge, before its first terminal-count load at M = 5. OpenSTA takes the divider
# ports' 2200 ps output delay off a max delay, so the budget is written as 1200 + 2200 ps.
set_max_delay 3400 -fall_from [get_clocks clk_ref] -to [get_ports {m[*]}]
