# sar_ctrl timing

set period 8.333
set resolve 6.0
set resolve_min 0.2
set analog_outputs [get_ports {ph1 ph1e ph2 rst up[*] dn[*]}]
set reader_outputs [get_ports {data[*] valid}]

# Clock at 24 times the 5 MS/s rate
create_clock -name clk -period $period [get_ports clk]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# The inputs arrive through a kit buffer with 100 ps edges. Each output drives a kit
# inverter or DAC driver in sar_core and the wire to it, about 12 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.012 [all_outputs]

# Switch every analog output before the next clk edge
# The steps of the frame are half a cycle apart, so each output must settle before the
# next edge of either polarity to keep them in order. ph1 and rst are launched on the
# falling edge and ph1e on both, so every output is checked against both edges.
set_output_delay -max 0 -clock clk $analog_outputs
set_output_delay -max 0 -clock clk -clock_fall -add_delay $analog_outputs

# Leave the analog side no hold requirement
set_output_delay -min 0 -clock clk -add_delay $analog_outputs
set_output_delay -min 0 -clock clk -clock_fall -add_delay $analog_outputs

# Give the reader a third of the cycle
# It registers data and valid on the next rising edge of clk.
set_output_delay -max [expr {$period / 3}] -clock clk $reader_outputs
set_output_delay -min 0 -clock clk -add_delay $reader_outputs

# Hand cmp_en to the comparator clock flip-flop
# The dfxtp_4 in sar_core samples cmp_en on the rising edge of clk. Setup from
# sky130_fd_sc_hd__ss_n40C_1v60.lib is 0.343 ns (fall, 0.01 ns edges) and 0.39 ns
# with a 0.1 ns data edge. Hold from sky130_fd_sc_hd__ff_n40C_1v95.lib is -0.015 ns
# (rise, 0.01 ns edges) and lower for slower edges.
set enable_setup 0.40
set enable_hold -0.015
set_output_delay -max $enable_setup -clock clk [get_ports cmp_en]
set_output_delay -min [expr {-$enable_hold}] -clock clk -add_delay [get_ports cmp_en]

# Time cmp from the comparator clock flip-flop
# The flip-flop hangs on the clk net of the logic, so cmp is timed from clk as an input
# arriving clock-to-Q plus the resolve time after the edge, and is captured on the next
# rising edge. Input delays count from the edge ahead of the buf_2 that drives clk, which
# the logic's registers and the flip-flop both see late, so that buffer's delay is added.
# The output latch holds the previous decision until the comparator has regenerated, so
# cmp never changes sooner than resolve_min after clk_cmp rises.
set late_derate 1.05
set early_derate 0.95

# Flip-flop delay per corner, late and early
# buf_2 plus dfxtp_4 into 15 fF with the 0.21 ns (slow) and 0.08 ns (fast) clock edge it
# gives, from sky130_fd_sc_hd__ss_n40C_1v60.lib (0.15 + 0.85 ns rise, 0.14 + 0.79 ns
# fall) and sky130_fd_sc_hd__ff_n40C_1v95.lib (0.05 + 0.235 ns). The slow figure is
# above the 0.43 ns of the transistor flip-flop from clk to clk_cmp at ss_cold.
set clock_to_q {
    slow {1.00 0.93}
    fast {0.29 0.285}
}

# Take the delay of the corner being timed
# flow.tcl times one corner at a time and names it in sta_corner. The flow holds both
# corners in one session, where the slow delay bounds setup and the fast one hold. A
# slow comparator clock against fast logic cannot occur on one die, and that pairing
# failed hold at the slow corner by the gated clock's 1.5 ns of latency.
if {[info exists ::sta_corner]} {
    lassign [dict get $clock_to_q $::sta_corner] strobe_late strobe_early
} else {
    set strobe_late [lindex [dict get $clock_to_q slow] 0]
    set strobe_early [lindex [dict get $clock_to_q fast] 1]
}
set_input_delay -max [expr {$late_derate * $strobe_late + $resolve}] -clock clk [get_ports cmp]
set_input_delay -min [expr {$early_derate * $strobe_early + $resolve_min}] -clock clk \
    -add_delay [get_ports cmp]

# Release rst_n asynchronously
# Its release is synchronised by two registers in the logic, so no path from the port
# is timed.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]
