# sar_ctrl flow bench

namespace eval flow {
    variable corners {slow fast}
    variable libraries {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
    variable analog_outputs {ph1 ph1e ph2 rst up[*] dn[*]}
    variable port_groups {cmp_en ph1 ph1e ph2 rst up dn}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frame_table signoff/comparator.toml
    variable frame_row comparator_frame
}

proc flow::read_report {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::last_match {pattern text what} {
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {
        error "flow: no $what"
    }
    return [lindex $matches end]
}

proc flow::literal {text} {
    regsub -all {[][$^.*+?(){}|\\]} $text {\\&} text
    return $text
}

# Read the max of one spec row of a sign-off table
# Only the row itself is parsed. The row must appear once and hold a positive number.
proc flow::row_max {path row} {
    variable number
    if {![file isfile $path]} {
        error "flow: no table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Gather the keys of every spec table
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend rows $keys
            }
            set inside [regexp {^\s*\[\[spec\]\]\s*(#.*)?$} $line]
            set keys [dict create]
        } elseif {$inside && [regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set keys $key $value
        }
    }
    if {$inside} {
        lappend rows $keys
    }

    # Pick the named row
    set found {}
    foreach keys $rows {
        if {[dict exists $keys name]
                && [regexp {^(?:"([^"]*)"|'([^']*)')\s*(#.*)?$} [dict get $keys name] -> double single]
                && "$double$single" eq $row} {
            lappend found $keys
        }
    }
    if {[llength $found] == 0} {
        error "flow: no row $row in $path"
    }
    if {[llength $found] > 1} {
        error "flow: more than one row $row in $path"
    }
    set keys [lindex $found 0]
    if {![dict exists $keys max]} {
        error "flow: row $row in $path has no max"
    }
    set value [dict get $keys max]
    if {![regexp "^($number)\\s*(#.*)?\$" $value -> figure] || $figure <= 0} {
        error "flow: unreadable max of row $row in $path: $value"
    }
    return $figure
}

# Count the detailed-route violations
# Every entry opens with its type and has indented detail lines.
proc flow::route_violations {report} {
    set count 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox =|congestion information:)} $line] || $count == 0} {
            error "flow: unreadable line in the route DRC report: $line"
        }
    }
    return $count
}

# Read the count of the last detailed-route pass
proc flow::logged_route_violations {log} {
    variable number
    set pattern {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.}
    return [last_match $pattern $log "detailed-route violation count in the route log"]
}

# Count the nets in the antenna report
proc flow::antenna_nets {report} {
    set count 0
    foreach line [split $report \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Net: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(Pin:|Layer:|Partial area ratio:|Cumulative area ratio:|Required ratio:|Partial area|Cumulative)} $line] || $count == 0} {
            error "flow: unreadable line in the antenna report: $line"
        }
    }
    return $count
}

# Read the last antenna check of the route log
proc flow::logged_antenna_nets {log} {
    set pattern {\[INFO ANT-0002\] Found ([0-9]+) net violations\.}
    return [last_match $pattern $log "antenna check in the route log"]
}

# Read the total power of each corner
# The flow writes one report_power table for each corner, in watts.
proc flow::corner_power {report} {
    variable number
    set start [string first "report_power" $report]
    if {$start < 0} {
        error "flow: no report_power section in the final report"
    }
    set power [dict create]
    set corner ""
    set watts 0
    foreach line [split [string range $report $start end] \n] {
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            set watts 0
        } elseif {[string match "*Power (Watts)*" $line]} {
            set watts 1
        } elseif {[regexp {^Total\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {$corner eq "" || !$watts || [llength $fields] != 6
                    || ![regexp "^$number\$" [lindex $fields 4]]} {
                error "flow: unreadable power total: $line"
            }
            if {[dict exists $power $corner]} {
                error "flow: two power totals for corner $corner"
            }
            dict set power $corner [lindex $fields 4]
            set corner ""
        }
    }
    return $power
}

# Take the larger power of the two corners, in milliwatts
proc flow::logic_power_mw {report} {
    variable corners
    set power [corner_power $report]
    set worst ""
    foreach corner $corners {
        if {![dict exists $power $corner]} {
            error "flow: no power total for corner $corner"
        }
        set milliwatts [expr {[dict get $power $corner] * 1e3}]
        if {$worst eq "" || $milliwatts > [lindex $worst 1]} {
            set worst [list $corner $milliwatts]
        }
    }
    return $worst
}

# Read the worst slack of a check
proc flow::worst_slack {report check} {
    variable number
    set matches [regexp -all -inline -line "^worst slack $check ($number)\$" $report]
    if {[llength $matches] != 2} {
        error "flow: expected one worst $check slack in the timing report"
    }
    return [lindex $matches 1]
}

# Take the worst slack over the corners
proc flow::worst_of_corners {reports check} {
    variable corners
    set worst ""
    foreach corner $corners {
        if {![dict exists $reports $corner]} {
            error "flow: no timing report for corner $corner"
        }
        set slack [worst_slack [dict get $reports $corner] $check]
        if {$worst eq "" || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    return $worst
}

# Fail on any constraint gap
proc flow::check_setup {report} {
    set lines [regexp -all -inline -line {^Warning: .*$} $report]
    if {[llength $lines] > 0} {
        error "flow: check_setup is not clean: [join $lines {; }]"
    }
}

# Split a path report into paths
proc flow::paths {report} {
    set paths {}
    set starts [regexp -all -indices -inline -line {^Startpoint: } $report]
    lappend starts [list [string length $report] 0]
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set first [lindex $starts $index 0]
        set last [expr {[lindex $starts $index+1 0] - 1}]
        lappend paths [string range $report $first $last]
    }
    return $paths
}

# Measure a path from its launching clock edge
# The figure is the arrival at the output port less the time of the launching edge, so a
# path launched on the falling edge counts from that edge.
proc flow::clock_to_output {path} {
    variable number
    if {![regexp -line {^Startpoint: (\S+)} $path -> start]
            || ![regexp -line {^Endpoint: (\S+)} $path -> end]} {
        error "flow: path without start and end points"
    }
    if {![regexp -line "^\\s*$number\\s+($number)\\s+clock (\\S+) \\((rise|fall) edge\\)\$" \
            $path -> edge clock]} {
        error "flow: no launching clock edge in the path to $end"
    }
    set port [literal $end]
    if {![regexp -line "^\\s*$number\\s+($number) \[\\^v\] $port \\(out\\)\$" $path -> arrival]} {
        error "flow: no arrival at output $end"
    }
    set pins [regexp -all -inline -line "^\\s*$number\\s+$number \[\\^v\] [literal $start]/(\\S+) \\((\\S+)\\)\$" $path]
    if {[llength $pins] == 0} {
        error "flow: no output pin of $start in the path to $end"
    }
    lassign [lrange $pins end-1 end] pin cell
    return [list [format %.4f [expr {$arrival - $edge}]] "$start/$pin ($cell)" $end]
}

# Name the port group of an output
proc flow::port_group {port} {
    variable port_groups
    regsub {\[[0-9]+\]$} $port {} group
    if {$group ni $port_groups} {
        error "flow: output $port is in no port group"
    }
    return $group
}

# Take the slowest output of each port group
# Every group must have a path, and the result lists the groups in their own order.
proc flow::group_clock_to_output {report} {
    variable port_groups
    set worst [dict create]
    foreach path [paths $report] {
        set measured [clock_to_output $path]
        set group [port_group [lindex $measured 2]]
        if {![dict exists $worst $group] || [lindex $measured 0] > [lindex [dict get $worst $group] 0]} {
            dict set worst $group $measured
        }
    }
    set ordered [dict create]
    foreach group $port_groups {
        if {![dict exists $worst $group]} {
            error "flow: no path to the $group outputs in the timing report"
        }
        dict set ordered $group [dict get $worst $group]
    }
    return $ordered
}

# Take the slowest output of all
proc flow::worst_clock_to_output {groups} {
    set worst ""
    dict for {group measured} $groups {
        if {$worst eq "" || [lindex $measured 0] > [lindex $worst 0]} {
            set worst $measured
        }
    }
    if {$worst eq ""} {
        error "flow: no output paths in the timing report"
    }
    return $worst
}

# Print the clock-to-output figures
# clock_to_output_ns is the slowest of all, then each group follows under its own name.
proc flow::output_figures {groups} {
    set worst [worst_clock_to_output $groups]
    set lines [list [format "clock_to_output_ns = %.4f" [lindex $worst 0]]]
    dict for {group measured} $groups {
        lappend lines [format "clock_to_output_%s_ns = %.4f" $group [lindex $measured 0]]
    }
    return [join $lines \n]
}

# Write the timing script of one corner
proc flow::sta_script {corner library results sdc report} {
    variable analog_outputs
    return [join [list \
        "read_liberty $library" \
        "read_verilog $results/6_final.v" \
        "link_design sar_ctrl" \
        "read_spef $results/6_final.spef" \
        "set sta_corner $corner" \
        "read_sdc $sdc" \
        "set_propagated_clock \[all_clocks\]" \
        "check_setup -verbose > $report.check" \
        "report_worst_slack -max -digits 4 > $report.slack" \
        "report_worst_slack -min -digits 4 >> $report.slack" \
        "report_checks -path_delay max -from \[get_ports cmp\] -format full_clock_expanded -digits 4 > $report.cmp" \
        "report_checks -path_delay min -from \[get_ports cmp\] -format full_clock_expanded -digits 4 >> $report.cmp" \
        "report_checks -path_delay max -to \[get_ports cmp_en\] -format full_clock_expanded -digits 4 > $report.paths" \
        "foreach port \[get_ports {$analog_outputs}\] {" \
        "    report_checks -path_delay max -to \$port -format full_clock_expanded -digits 4 >> $report.paths" \
        "}" \
        ""] \n]
}

proc flow::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the stock flow and report its figures
proc flow::main {work} {
    variable corners
    variable libraries
    variable root
    variable frame_table
    variable frame_row

    # Hand the comparator's decision time to the constraint
    # The stock flow reads the SDC itself, so the figure travels in the environment.
    set resolve [row_max [file join $root $frame_table] $frame_row]
    set ::env(COMPARATOR_RESOLVE_NS) $resolve
    puts "flow: comparator decision time $resolve ns from row $frame_row of $frame_table"

    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "flow: $name is not set"
        }
    }
    set work [file normalize $work]
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work
    set base [file join sky130hd sar_ctrl base]
    set results [file join $work results $base]
    set reports [file join $work reports $base]
    set logs [file join $work logs $base]

    # Run the stock flow
    puts "flow: running the stock flow in $work"
    set started [clock seconds]
    set log [open [file join $work flow.log] w]
    set make [open "|make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1 finish 2>@1"]
    while {[gets $make line] >= 0} {
        puts $log $line
        if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
            puts "flow: stage $stage"
            flush stdout
        }
    }
    close $log
    if {[catch {close $make} message]} {
        error "flow: the stock flow failed, see [file join $work flow.log]: $message"
    }
    puts "flow: the stock flow took [expr {[clock seconds] - $started}] s"

    # Time each corner on its own
    set slacks [dict create]
    foreach corner $corners {
        set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib [dict get $libraries $corner]]
        set report [file join $reports sta_$corner]
        set script [file join $work sta_$corner.tcl]
        write_file $script [sta_script $corner $library $results [file join $root flow constraint.sdc] $report]
        puts "flow: timing the $corner corner"
        if {[catch {exec sta -no_init -exit $script > [file join $logs sta_$corner.log] 2>@1}]} {
            error "flow: OpenSTA failed at the $corner corner, see [file join $logs sta_$corner.log]"
        }
        check_setup [read_report $report.check]
        dict set slacks $corner [read_report $report.slack]
        puts "flow: $corner corner, setup slack [worst_slack [dict get $slacks $corner] max] ns,\
            hold slack [worst_slack [dict get $slacks $corner] min] ns"
    }
    lassign [worst_of_corners $slacks max] setup
    lassign [worst_of_corners $slacks min] hold
    set groups [group_clock_to_output [read_report [file join $reports sta_slow.paths]]]

    # Read the flow's own reports
    set route_log [read_report [file join $logs 5_2_route.log]]
    set drc [route_violations [read_report [file join $reports 5_route_drc.rpt]]]
    set logged [logged_route_violations $route_log]
    if {$drc != $logged} {
        error "flow: the route DRC report lists $drc violations and the route log $logged"
    }
    set antennas [antenna_nets [read_report [file join $reports drt_antennas.log]]]
    set logged [logged_antenna_nets $route_log]
    if {$antennas != $logged} {
        error "flow: the antenna report lists $antennas nets and the route log $logged"
    }
    lassign [logic_power_mw [read_report [file join $reports 6_finish.rpt]]] power_corner power

    puts "flow: power at the $power_corner corner and 120 MHz, with OpenSTA's default input activity of 0.1 propagated"
    dict for {group measured} $groups {
        puts "flow: slowest $group output at the slow corner is [lindex $measured 2] from [lindex $measured 1]"
    }
    puts "route_violations = $drc"
    puts "antenna_violations = $antennas"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts [format "logic_power_mw = %.4f" $power]
    puts [output_figures $groups]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 1} {
        set work [lindex $::argv 0]
    } elseif {[llength $::argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set work [file join $::env(SIGNOFF_DIR) flow]
    } else {
        puts stderr "usage: tclsh flow/flow.tcl \[folder\], or under signoff with SIGNOFF_DIR set"
        exit 2
    }
    if {[catch {flow::main $work} message]} {
        puts stderr $message
        exit 1
    }
}
