# ==============================================================================
# constraint.sdc   Clocks, ports and crossings of the conversion logic
# ==============================================================================
# mean clock arrival for the port budgets
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# CK4 is the VCO divided by 4. Its period is set by the highest allowed VCO
# frequency, 818 MHz, with 20 % margin: 4 / (818 MHz * 1.2) = 4.07 ns.
create_clock -name CLK -period 20.00 [get_ports CLK]
create_clock -name CK4 -period 4.07  [get_ports CK4]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# CLK-domain ports
# ------------------------------------------------------------------------------
# The host drives START from a CLK register and samples COUNT, DONE, OVF and
# EN with the same clock. It keeps 30 % of the period for its side of every
# path and at least 0.5 ns of clock-to-output. RST_N has the same budget.
set outside [at_mean_arrival CLK]
set_input_delay  {*}$outside -max 6.0 [get_ports {START RST_N}]
set_input_delay  {*}$outside -min 0.5 [get_ports {START RST_N}]
set_output_delay {*}$outside -max 6.0 [get_ports {COUNT[*] DONE OVF EN}]
set_output_delay {*}$outside -min 0.0 [get_ports {COUNT[*] DONE OVF EN}]

# RST_N may be released at any time against CLK, and reset_pipe resynchronises
# the release, so its removal check is cut. Its recovery check keeps the
# budget above.
set_false_path -hold -from [get_ports RST_N]

# ------------------------------------------------------------------------------
# Crossings between CLK and CK4
# ------------------------------------------------------------------------------
# Each crossing is bounded by a maximum delay without clock latency, and its
# hold check is cut because the two clocks have no phase relation.

# window enters the CK4 domain through window_meta and window_sync. The bound
# of one CK4 period leaves the first stage a full cycle to resolve.
set_max_delay 4.07 -ignore_clock_latency \
    -from [get_cells {window$*}] -to [get_pins {window_meta$*/D}]
set_false_path -hold -from [get_cells {window$*}] -to [get_pins {window_meta$*/D}]

# counter_clear is released only while the window is closed, when every CK4
# flop already holds its cleared value, so a CK4 edge near the release changes
# none of them. It must still settle within one CLK cycle.
set ck4_clears [get_pins -of_objects [all_registers -clock CK4] -filter "direction == input && name == RESET_B"]
set_max_delay 20.00 -ignore_clock_latency -from [get_cells {counter_clear$*}] -to $ck4_clears
set_false_path -hold -from [get_cells {counter_clear$*}] -to $ck4_clears

# edges is captured into COUNT and OVF 8 CLK cycles after the window closes,
# when CK4 has stopped, so it is static at the capture. One CLK period bounds
# the path well inside those 8 cycles.
set count_inputs [get_pins -of_objects [get_cells {COUNT[* OVF$*}] -filter "direction == input && name == D"]
set_max_delay 20.00 -ignore_clock_latency -from [get_cells {edges[*}] -to $count_inputs
set_false_path -hold -from [get_cells {edges[*}] -to $count_inputs
