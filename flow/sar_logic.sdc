set clk_period 2.0
# ==============================================================================
# sar_logic.sdc  --  logic timing against the analog macro's latches
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# create_clock makes the clock ideal again whenever this file is read, so the
# tree's latency is only taken once it exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Boundary cells
# ------------------------------------------------------------------------------

# Every port meets a kit buf_1 of the channel (2.3 fF) and its wire
set output_ports  [get_ports {dout[*] dvalid}]
set decision_ports [get_ports {bits_a[*] bits_b[*] held_a held_b}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n bits_a[*] bits_b[*] held_a held_b}]
set_load 0.005 [all_outputs]

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

# Counted from the falling edge that starts the evaluation: the comparator's
# 0.9 ns and 0.5 ns for its bit latch or SR latch and the boundary gate. In
# the channel runs the latest decision reached the logic 1.39 ns after that
# edge at ss_cold, and the earliest 0.41 ns after it at ff_hot.
set decision_max 1.4
set decision_min 0.3

set_input_delay -clock clk -clock_fall -max $decision_max $decision_ports
set_input_delay -clock clk -clock_fall -min $decision_min $decision_ports

# The last decision is read at the rising edge 1.5 periods after its
# evaluation starts, and holds until the falling edge after that read
set_multicycle_path -setup 2 -from [get_ports {held_a held_b}]
set_multicycle_path -hold  1 -from [get_ports {held_a held_b}]

# Reset is released by a register of the same clock at the converter's edge
set_input_delay -clock clk -max 0.2 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# ------------------------------------------------------------------------------
# Controls into the macro's latches
# ------------------------------------------------------------------------------

# Setup and hold of each control latch at its cdac, follower or comparator
# pin at ss_cold and ff_hot (interface benches, schematic), in ns. They are
# taken behind the channel's boundary buffer and against the macro's buffered
# clock, and both buffers are left out here. Latches open while clk is high
# close at the falling edge, those open while clk is low at the rising edge.
#        port      setup            hold             closing edge
#                  ss_cold ff_hot   ss_cold ff_hot
set control_latches {
    en_r       0.242   0.092   -0.008   0.008   rise
    sel_a      0.305   0.106    0.038   0.002   rise
    sel_b      0.290   0.107   -0.008   0.008   rise
    en_s       0.220   0.088   -0.112  -0.031   fall
    clr_a      0.155   0.069   -0.088  -0.037   fall
    clr_b      0.155   0.069   -0.088  -0.037   fall
    en_a       0.094   0.047   -0.019  -0.001   fall
    en_b       0.094   0.047   -0.019  -0.001   fall
    ptr_a[*]  -0.158  -0.072    0.301   0.135   fall
    ptr_b[*]  -0.158  -0.072    0.301   0.135   fall
}

# The hold is taken at ff_hot, the corner of the fastest logic. The pointers'
# 0.301 ns of ss_cold, applied at the fast Liberty, put a delay cell on every
# pointer, which then reached the macro 1.43 ns after the falling edge at the
# slow Liberty and cost 0.29 bit of ENOB at ss_cold. At the slow Liberty the
# pointers arrive at least 0.68 ns after that edge, well past 0.301 ns.
foreach {port setup_slow setup_fast hold_slow hold_fast edge} $control_latches {
    set closing [expr {$edge eq "fall" ? "-clock_fall" : ""}]
    set_output_delay -clock clk {*}$closing -max [expr {max($setup_slow, $setup_fast)}] [get_ports $port]
    set_output_delay -clock clk {*}$closing -min [expr {-$hold_fast}] [get_ports $port]
}

# ------------------------------------------------------------------------------
# Output code
# ------------------------------------------------------------------------------

# The merger of the tiled converter captures dout at the rising edge that
# ends dvalid, with a kit register's 0.2 ns of setup at the slow corner and
# 0.3 ns of wire and clock skew
set_output_delay -clock clk -max 0.5 $output_ports
set_output_delay -clock clk -min 0.0 $output_ports

# Bits 6 to 1 are loaded at a falling edge 2.5 periods before that capture,
# and move next 1.5 periods after it
set_multicycle_path -setup 3 -to [get_ports {dout[6] dout[5] dout[4] dout[3] dout[2] dout[1]}]
set_multicycle_path -hold  2 -to [get_ports {dout[6] dout[5] dout[4] dout[3] dout[2] dout[1]}]
