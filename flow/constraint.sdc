# sar_ctrl timing

set period 8.333
set resolve_min 0.2
set analog_outputs [get_ports {ph1 ph1e ph2 rst up[*] dn[*]}]
set reader_outputs [get_ports {data[*] valid}]

# Take the comparator's decision time from flow.tcl
# The figure is the max of row comparator_frame in signoff/comparator.toml, which the
# flow bench reads and passes in the environment, since the stock flow reads this file
# itself. Without it the constraint stops, so no run can time cmp against a stale figure.
if {![info exists ::env(COMPARATOR_RESOLVE_NS)]} {
    error "constraint.sdc: COMPARATOR_RESOLVE_NS is not set, run the flow through flow/flow.tcl"
}
set resolve $::env(COMPARATOR_RESOLVE_NS)

# Clock at 24 times the 5 MS/s rate
create_clock -name clk -period $period [get_ports clk]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
# The inputs arrive through a kit buffer with 100 ps edges.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Load the analog outputs
# Each port carries the gates it drives in sar_core and an estimated wire of 20 fF for up
# and dn, which run to both DAC halves, or 10 fF for the rest. The kit pins are from
# sky130_fd_sc_hd__tt_025C_1v80.lib (inv_2 A 4.46 fF, nor2_1 A 2.37 fF, dfxtp_4 D
# 1.55 fF). up[k] drives the up gates of bit k in one cdac_half and the dn gates in the
# other, and dn[k] the reverse, so both lines of a bit carry the same load. Those gates
# take 25.1 fF a line at bit 8, 12.7 fF at bit 7, 7.4 fF at bit 6 and 5.9 to 6.0 fF
# below, as the charge of a 1.8 V step on each pin of cdac_half in ngspice at tt.
set_load 0.0145 [get_ports {ph1 ph2 rst}]
set_load 0.0168 [get_ports ph1e]
set_load 0.0116 [get_ports cmp_en]
set_load 0.0451 [get_ports {up[8] dn[8]}]
set_load 0.0327 [get_ports {up[7] dn[7]}]
set_load 0.0274 [get_ports {up[6] dn[6]}]
set_load 0.0260 [get_ports {up[5] up[4] up[3] up[2] up[1] up[0] dn[5] dn[4] dn[3] dn[2] dn[1] dn[0]}]

# Load the reader outputs
set_load 0.012 $reader_outputs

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
# The dfxtp_4 in sar_core samples cmp_en on the falling edge of clk, through a clkinv_2.
# Setup from sky130_fd_sc_hd__ss_n40C_1v60.lib is 0.343 ns (fall, 0.01 ns edges) and
# 0.39 ns with a 0.1 ns data edge. Hold from sky130_fd_sc_hd__ff_n40C_1v95.lib is
# -0.015 ns (rise, 0.01 ns edges) and lower for slower edges. The buf_2 and clkinv_2
# ahead of the flip-flop's clock are left out, which only adds margin.
set enable_setup 0.40
set enable_hold -0.015
set_output_delay -max $enable_setup -clock clk -clock_fall [get_ports cmp_en]
set_output_delay -min [expr {-$enable_hold}] -clock clk -clock_fall -add_delay [get_ports cmp_en]

# Time cmp from the comparator clock flip-flop
# The flip-flop hangs on the clk net of the logic, so cmp is timed from the falling edge
# of clk as an input arriving the comparator clock delay plus the resolve time after it,
# and is captured on the next rising edge. Input delays count from the edge ahead of the
# buf_2 that drives clk, which the logic's registers and the flip-flop both see late, so
# that buffer's delay is added. The output latch holds the previous decision until the
# comparator has regenerated, so cmp never changes sooner than resolve_min after clk_cmp
# rises.
set late_derate 1.05
set early_derate 0.95

# Comparator clock delay per corner, late and early
# buf_2 fall, clkinv_2 rise and dfxtp_4 clock to Q, from the Liberty tables with a 0.1 ns
# edge on the clock pin. The buf_2 drives the clkinv_2 and the logic's routed clock net
# (10.7 fF), the clkinv_2 only the CLK pin and the dfxtp_4 15 fF of clk_cmp. The late
# figure is the rise of clk_cmp, which fires the comparator, and the early one its fall.
# sky130_fd_sc_hd__ss_n40C_1v60.lib gives 0.310 + 0.076 + 0.753 ns (rise) or 0.700 ns
# (fall) and sky130_fd_sc_hd__ff_n40C_1v95.lib 0.122 + 0.025 + 0.217 ns either way.
set strobe_delay {
    slow {1.14 1.09}
    fast {0.364 0.364}
}

# Take the delay of the corner being timed
# flow.tcl times one corner at a time and names it in sta_corner, because a slow
# comparator clock against fast logic cannot occur on one die. The flow holds both
# corners in one session, where the slow delay bounds setup and the fast one hold.
if {[info exists ::sta_corner]} {
    lassign [dict get $strobe_delay $::sta_corner] strobe_late strobe_early
} else {
    set strobe_late [lindex [dict get $strobe_delay slow] 0]
    set strobe_early [lindex [dict get $strobe_delay fast] 1]
}
set_input_delay -max [expr {$late_derate * $strobe_late + $resolve}] -clock clk -clock_fall \
    [get_ports cmp]
set_input_delay -min [expr {$early_derate * $strobe_early + $resolve_min}] -clock clk -clock_fall \
    -add_delay [get_ports cmp]

# Release rst_n asynchronously
# Its release is synchronised by two registers in the logic, so no path from the port
# is timed.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]
