# Flow report tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow flow.tcl]
set cases [file join $here cases]

proc case {name} {
    global cases
    flow::read_report [file join $cases $name]
}

# Build a slack report as OpenSTA writes it
proc slack_report {setup hold} {
    return "worst slack max $setup\nworst slack min $hold\n"
}

proc path_named {end} {
    foreach path [flow::paths [case flow_paths.txt]] {
        if {[regexp -line "^Endpoint: [flow::literal $end] " $path]} {
            return $path
        }
    }
    error "no path to $end"
}

# Join the named paths of the case into one report, in the given order
proc report_of {args} {
    set text ""
    foreach end $args {
        append text [path_named $end]
    }
    return $text
}

# Read the worst of every group, as group and figure pairs
proc group_figures {report} {
    set figures {}
    dict for {group measured} [flow::group_clock_to_output $report] {
        lappend figures $group [lindex $measured 0]
    }
    return $figures
}

set all_ports {cmp_en ph1 ph1e ph2 rst up[8] up[3] dn[3] dn[0]}

# Route violations
test route-count "three entries are three violations" -body {
    flow::route_violations [case flow_route_drc.txt]
} -result 3

test route-empty "an empty report is a clean route" -body {
    flow::route_violations ""
} -result 0

test route-garbled "a line outside any entry fails" -body {
    flow::route_violations [case flow_route_drc_garbled.txt]
} -returnCodes error -match glob -result "flow: unreadable line in the route DRC report: Segmentation*"

test route-log-last "the last pass of the route log counts" -body {
    flow::logged_route_violations [case flow_route_log.txt]
} -result 3

test route-log-missing "a log without a violation count fails" -body {
    flow::logged_route_violations "Design area 3801 um^2 50% utilization.\n"
} -returnCodes error -result "flow: no detailed-route violation count in the route log"

# Antenna violations
test antenna-count "two listed nets are two violations" -body {
    flow::antenna_nets [case flow_antenna.txt]
} -result 2

test antenna-garbled "an unknown line fails" -body {
    flow::antenna_nets [case flow_antenna_garbled.txt]
} -returnCodes error -match glob -result "flow: unreadable line in the antenna report: antenna checker*"

test antenna-log-last "the last check of the route log counts nets" -body {
    flow::logged_antenna_nets [case flow_route_log.txt]
} -result 2

# Power
test power-corners "each corner keeps its own total in watts" -body {
    flow::corner_power [case flow_power.txt]
} -result {slow 2.50e-04 fast 4.00e-04}

test power-worst "the larger corner is taken, in milliwatts" -body {
    lassign [flow::logic_power_mw [case flow_power.txt]] corner power
    list $corner [format %.4f $power]
} -result {fast 0.4000}

test power-order "the larger total wins when the slow corner comes second" -body {
    set text [case flow_power.txt]
    set slow [string first "Corner: slow" $text]
    set fast [string first "Corner: fast" $text]
    set swapped "finish report_power\n[string range $text $fast end][string range $text $slow $fast-1]"
    set swapped [string map {"Corner: slow" "Corner: x" "Corner: fast" "Corner: slow"} $swapped]
    set swapped [string map {"Corner: x" "Corner: fast"} $swapped]
    lassign [flow::logic_power_mw $swapped] corner power
    list $corner [format %.4f $power]
} -result {slow 0.4000}

test power-one-corner "a report without the fast corner fails" -body {
    flow::logic_power_mw [case flow_power_one_corner.txt]
} -returnCodes error -result "flow: no power total for corner fast"

test power-garbled "a total that is not a number fails" -body {
    flow::logic_power_mw [case flow_power_garbled.txt]
} -returnCodes error -match glob -result "flow: unreadable power total:*"

test power-missing "a report without report_power fails" -body {
    flow::logic_power_mw "finish report_tns\ntns max 0.00\n"
} -returnCodes error -result "flow: no report_power section in the final report"

# Slack
test slack-read "setup and hold keep their signs" -body {
    set report [slack_report -0.1234 0.0567]
    list [flow::worst_slack $report max] [flow::worst_slack $report min]
} -result {-0.1234 0.0567}

test slack-worst-slow "the slow corner's smaller setup slack wins" -body {
    set reports [dict create slow [slack_report -0.2000 0.9000] fast [slack_report 1.5000 0.1000]]
    list [flow::worst_of_corners $reports max] [flow::worst_of_corners $reports min]
} -result {{-0.2000 slow} {0.1000 fast}}

test slack-worst-fast "the fast corner's smaller slacks win" -body {
    set reports [dict create slow [slack_report 1.5000 0.3000] fast [slack_report 0.4000 -0.0500]]
    list [flow::worst_of_corners $reports max] [flow::worst_of_corners $reports min]
} -result {{0.4000 fast} {-0.0500 fast}}

test slack-missing-corner "a missing corner fails" -body {
    flow::worst_of_corners [dict create slow [slack_report 1.0 0.1]] max
} -returnCodes error -result "flow: no timing report for corner fast"

test slack-garbled "a slack that is not a number fails" -body {
    flow::worst_slack "worst slack max INF\nworst slack min 0.1\n" max
} -returnCodes error -result "flow: expected one worst max slack in the timing report"

test slack-twice "two setup slacks in one report fail" -body {
    flow::worst_slack "[slack_report 0.1 0.2][slack_report 0.3 0.4]" max
} -returnCodes error -result "flow: expected one worst max slack in the timing report"

test check-setup "a check_setup warning fails" -body {
    flow::check_setup [case flow_check_setup.txt]
} -returnCodes error -match glob -result "flow: check_setup is not clean: Warning: There is 1 output port*"

test check-setup-clean "an empty check_setup passes" -body {
    flow::check_setup ""
} -result ""

# Clock-to-output
test output-falling "a falling-edge output counts from its own edge, half a period in" -body {
    lrange [flow::clock_to_output [path_named cmp_en]] 0 2
} -result {1.7500 {cmp_en$_DFF_NN0_/Q (sky130_fd_sc_hd__dfrtn_1)} cmp_en}

test output-inverted "an output launched through an inverted clock counts from the fall" -body {
    lrange [flow::clock_to_output [path_named ph1e]] 0 2
} -result {2.7500 {ph1$_DFFE_NN1P_/Q (sky130_fd_sc_hd__dfstp_1)} ph1e}

test output-rising "a rising-edge output counts from zero" -body {
    lindex [flow::clock_to_output [path_named ph2]] 0
} -result 1.8000

test output-swapped-edge "the launching edge is read from the path" -body {
    set path [string map {"4.1665    4.1665   clock clk (fall edge)" "0.0000    0.0000   clock clk (rise edge)"} \
        [path_named cmp_en]]
    lindex [flow::clock_to_output $path] 0
} -result 5.9165

test output-double "twice the delay to the port reads twice the figure" -body {
    set path [string map {"0.0003    1.8000 v ph2 (out)" "0.0003    3.6000 v ph2 (out)"} [path_named ph2]]
    lindex [flow::clock_to_output $path] 0
} -result 3.6000

test output-no-arrival "a path that never reaches its port fails" -body {
    flow::clock_to_output [string map {"ph2 (out)" "ph2_pad (out)"} [path_named ph2]]
} -returnCodes error -result "flow: no arrival at output ph2"

test output-garbled "a garbled arrival fails" -body {
    flow::clock_to_output [string map {"5.9165 ^ cmp_en (out)" "5.91x5 ^ cmp_en (out)"} [path_named cmp_en]]
} -returnCodes error -result "flow: no arrival at output cmp_en"

# Port groups
test group-each "every group keeps its slowest output" -body {
    group_figures [flow::read_report [file join $cases flow_paths.txt]]
} -result {cmp_en 1.7500 ph1 2.5000 ph1e 2.7500 ph2 1.8000 rst 2.4000 up 2.7000 dn 2.9000}

test group-orders "the slower bit of a group wins in either order" -body {
    set forward [report_of cmp_en ph1 ph1e ph2 rst {up[8]} {up[3]} {dn[3]} {dn[0]}]
    set backward [report_of {dn[0]} {dn[3]} {up[3]} {up[8]} rst ph2 ph1e ph1 cmp_en]
    list [dict get [group_figures $forward] up] [dict get [group_figures $backward] up] \
        [dict get [group_figures $forward] dn] [dict get [group_figures $backward] dn]
} -result {2.7000 2.7000 2.9000 2.9000}

test group-worst "the slowest of all is the worst group in either order" -body {
    set forward [flow::group_clock_to_output [report_of {*}$all_ports]]
    set backward [flow::group_clock_to_output [report_of {*}[lreverse $all_ports]]]
    list [lrange [flow::worst_clock_to_output $forward] 0 2] [lindex [flow::worst_clock_to_output $backward] 0]
} -result {{2.9000 {dn[0]$_DFFE_PN0P_/Q (sky130_fd_sc_hd__dfrtp_1)} {dn[0]}} 2.9000}

test group-figures "the figures are named by group" -body {
    flow::output_figures [flow::group_clock_to_output [flow::read_report [file join $cases flow_paths.txt]]]
} -result "clock_to_output_ns = 2.9000
clock_to_output_cmp_en_ns = 1.7500
clock_to_output_ph1_ns = 2.5000
clock_to_output_ph1e_ns = 2.7500
clock_to_output_ph2_ns = 1.8000
clock_to_output_rst_ns = 2.4000
clock_to_output_up_ns = 2.7000
clock_to_output_dn_ns = 2.9000"

test group-missing "a report without one group fails" -body {
    flow::group_clock_to_output [report_of cmp_en ph1 ph1e ph2 rst {up[8]} {up[3]}]
} -returnCodes error -result "flow: no path to the dn outputs in the timing report"

test group-empty "a report without paths fails" -body {
    flow::group_clock_to_output "No paths found.\n"
} -returnCodes error -result "flow: no path to the cmp_en outputs in the timing report"

test group-unknown "an output outside the groups fails" -body {
    set path [string map {"Endpoint: ph2 " "Endpoint: clk_cmp " "v ph2 (out)" "v clk_cmp (out)"} [path_named ph2]]
    flow::group_clock_to_output "[report_of {*}$all_ports]$path"
} -returnCodes error -result "flow: output clk_cmp is in no port group"

test group-garbled "a garbled path in the report fails" -body {
    set report [string map {"2.9000 v dn[0] (out)" "2.9000 v dn[0] (out"} [report_of {*}$all_ports]]
    flow::group_clock_to_output $report
} -returnCodes error -result "flow: no arrival at output dn\[0\]"

# Comparator decision time
test frame-known "the named spec row gives its max, whatever else holds a max" -body {
    flow::row_max [file join $cases flow_frame_rows.txt] comparator_frame
} -result 1.75

test frame-project "the project's own table holds the row" -body {
    string is double -strict [flow::row_max [file join $here .. signoff comparator.toml] comparator_frame]
} -result 1

test frame-missing "a table without the row fails" -body {
    flow::row_max [file join $cases flow_frame_missing.txt] comparator_frame
} -returnCodes error -match glob -result "flow: no row comparator_frame in *flow_frame_missing.txt"

test frame-garbled "a max that is not a number fails" -body {
    flow::row_max [file join $cases flow_frame_garbled.txt] comparator_frame
} -returnCodes error -match glob -result "flow: unreadable max of row comparator_frame in *: \"2.0 ns\""

test frame-no-table "a missing table fails" -body {
    flow::row_max [file join $cases flow_no_such_table.txt] comparator_frame
} -returnCodes error -match glob -result "flow: no table *flow_no_such_table.txt"

test frame-main "the flow stops on a missing row before it runs anything" -setup {
    set saved $flow::frame_table
    set flow::frame_table [file join $cases flow_frame_missing.txt]
} -body {
    flow::main [file join [temporaryDirectory] flow_frame_main]
} -cleanup {
    set flow::frame_table $saved
} -returnCodes error -match glob -result "flow: no row comparator_frame in *flow_frame_missing.txt"

# Timing script
test sta-corner "the corner is named before the constraint is read" -body {
    set lines [split [flow::sta_script slow ss.lib results constraint.sdc report] \n]
    list [lsearch -exact $lines "set sta_corner slow"] [lsearch -exact $lines "read_sdc constraint.sdc"]
} -result {4 5}

test sta-outputs "cmp_en and every analog output are reported" -body {
    set script [flow::sta_script fast ff.lib results constraint.sdc report]
    list [regexp {report_checks -path_delay max -to \[get_ports cmp_en\]} $script] \
        [regexp {get_ports \{ph1 ph1e ph2 rst up\[\*\] dn\[\*\]\}} $script]
} -result {1 1}

# Missing reports
test report-missing "a missing report fails" -body {
    flow::read_report [file join $cases flow_no_such_report.txt]
} -returnCodes error -match glob -result "flow: no report *flow_no_such_report.txt"

cleanupTests
