# Registers named in an exception must exist, so a renamed flop stops the run
# here instead of leaving its crossing timed as a synchronous path.
proc registers {pattern} {
    set cells [get_cells -quiet $pattern]
    if {![llength $cells]} { error "porvex_cal.sdc: no register matches $pattern" }
    return $cells
}

# CLOCKS
create_clock -name div_clk -period 5.882 [get_ports div_clk]
create_clock -name ref_clk -period 40.0 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# OUTPUTS
# code, done and div_en drive analog blocks. A new code has the SETTLE reference
# period to take effect, of which the block is given 10 ns and the DAC and oscillator
# the remaining 30 ns. done and div_en get the same budget. None of them has a hold
# requirement.
set_output_delay -clock ref_clk -max 30.0 [get_ports {code[*] done div_en}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {code[*] done div_en}]

# ASYNCHRONOUS INPUTS
# rst_n and en assert asynchronously. On release, every register they clear keeps its
# reset value at the next edge, except the first start_sync stage, which is a
# synchroniser. Release is bounded to one div_clk period and has no removal check.
set_input_delay -clock ref_clk 0.0 [get_ports {rst_n en}]
set_max_delay 5.882 -ignore_clock_latency -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# CROSSINGS
# window enters div_clk through the two-flop synchroniser window_sync. One div_clk
# period bounds the wire to its first stage.
set_max_delay 5.882 -ignore_clock_latency \
    -from [registers {window$*}] -to [registers {window_sync[0]*}]
set_false_path -hold -from [registers {window$*}] -to [registers {window_sync[0]*}]

# count is read into code at the decision, two reference periods after the window
# closed and well after window_sync stopped it. The path is bounded to one reference
# period.
set_max_delay 40.0 -ignore_clock_latency \
    -from [registers {count[*}] -to [registers {code[*}]
set_false_path -hold -from [registers {count[*}] -to [registers {code[*}]

# count_clear clears the count asynchronously and is released as the window opens.
# window_sync[1] is still low for two div_clk edges after that, so the count holds 0
# through the release. The release is bounded to one div_clk period.
set_max_delay 5.882 -ignore_clock_latency \
    -from [registers {count_clear*}] -to [registers {count[*}]
set_false_path -hold -from [registers {count_clear*}] -to [registers {count[*}]
