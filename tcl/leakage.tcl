# Leakage drift in input LSB

namespace eval leakage {
    variable lsb [expr {2.0 / 1024}]
    variable limit_lsb 0.25
    variable nominal_level 1.4
}

# Read the level rows of the leakage deck
# Rows are "top_level case top_p_drift top_n_drift x_p_drift x_n_drift alpha" in volts, where
# case is both, top (the top at its level, X at vcmc) or node (X at its level, the top at vcm).
proc leakage::read_record {path} {
    if {![file isfile $path]} {
        error "leakage: no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7 || [lindex $fields 1] ni {both top node}} {
            error "leakage: $path line $number is not a level row: $line"
        }
        foreach value [lreplace $fields 1 1] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
                    || !$finite} {
                error "leakage: $path line $number is not a level row: $line"
            }
        }
        lassign $fields level case top_p top_n x_p x_n alpha
        if {!($alpha > 0.0 && $alpha <= 1.0)} {
            error "leakage: $path line $number gives alpha $alpha, outside 0 to 1"
        }
        lappend rows [dict create level [expr {double($level)}] case $case \
            top_p [expr {double($top_p)}] top_n [expr {double($top_n)}] \
            x_p [expr {double($x_p)}] x_n [expr {double($x_n)}] alpha [expr {double($alpha)}]]
    }
    return $rows
}

# Refer one row to the input
# A top drift moves Vx one for one, so it is the input error itself. Node X carries alpha
# times the input, so its drift is divided by alpha. The X drift already holds what the top
# coupled into it, so the error that the comparator sees is the X difference over alpha.
proc leakage::referred {row} {
    variable lsb
    set alpha [dict get $row alpha]
    set x_p [expr {[dict get $row x_p] / $alpha / $lsb}]
    set x_n [expr {[dict get $row x_n] / $alpha / $lsb}]
    return [dict create level [dict get $row level] case [dict get $row case] alpha $alpha \
        top_p [expr {[dict get $row top_p] / $lsb}] top_n [expr {[dict get $row top_n] / $lsb}] \
        x_p $x_p x_n $x_n error [expr {$x_p - $x_n}]]
}

# Gather the three cases of each level, lowest level first
# The drift of a level adds the magnitudes of the top and node errors, since they come in
# different cycles and need not cancel as they do when both are held at once.
proc leakage::levels {rows} {
    set table [dict create]
    foreach row $rows {
        set key [format %.6f [dict get $row level]]
        if {[dict exists $table $key [dict get $row case]]} {
            error [format "leakage: case %s at %.3f V appears twice" [dict get $row case] [dict get $row level]]
        }
        dict set table $key [dict get $row case] [referred $row]
    }
    set levels {}
    foreach key [lsort -real [dict keys $table]] {
        set cases [dict get $table $key]
        foreach case {both top node} {
            if {![dict exists $cases $case]} {
                error [format "leakage: no %s case at %.3f V" $case $key]
            }
        }
        set drift [expr {abs([dict get $cases top error]) + abs([dict get $cases node error])}]
        lappend levels [dict create level [expr {double($key)}] drift $drift \
            both [dict get $cases both] top [dict get $cases top] node [dict get $cases node]]
    }
    if {[llength $levels] < 2} {
        error "leakage: the record holds [llength $levels] levels, at least 2 are needed"
    }
    return $levels
}

# Find the largest level that leaves a conversion undisturbed
# Every level below it must pass too. Between the last passing and the first failing level
# the drift is interpolated linearly, which errs low on a drift that grows exponentially.
# Returns the level and whether the sweep ended before a failure.
proc leakage::range {levels} {
    variable limit_lsb
    set first [lindex $levels 0]
    if {[dict get $first drift] >= $limit_lsb} {
        error [format "leakage: the lowest level, %.3f V, already drifts %.3f LSB" \
            [dict get $first level] [dict get $first drift]]
    }
    set previous $first
    foreach entry [lrange $levels 1 end] {
        if {[dict get $entry drift] >= $limit_lsb} {
            set low [dict get $previous level]
            set high [dict get $entry level]
            set share [expr {($limit_lsb - [dict get $previous drift]) \
                / ([dict get $entry drift] - [dict get $previous drift])}]
            return [list [expr {$low + $share * ($high - $low)}] 0]
        }
        set previous $entry
    }
    return [list [dict get $previous level] 1]
}

# Pick a level
proc leakage::at_level {levels level} {
    foreach entry $levels {
        if {abs([dict get $entry level] - $level) < 1e-6} {
            return $entry
        }
    }
    error [format "leakage: no level at %.3f V" $level]
}

# Run as the bench post
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) leakage.txt]
    } else {
        puts stderr "leakage: give a record, or set SIGNOFF_DIR"
        exit 1
    }

    if {[catch {
        set levels [leakage::levels [leakage::read_record $path]]
        puts "level V  alpha   top_p   top_n     x_p     x_n   both    top     node    drift (LSB)"
        foreach entry $levels {
            set both [dict get $entry both]
            puts [format "%6.3f  %6.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f" \
                [dict get $entry level] [dict get $both alpha] [dict get $both top_p] \
                [dict get $both top_n] [dict get $both x_p] [dict get $both x_n] [dict get $both error] \
                [dict get $entry top error] [dict get $entry node error] [dict get $entry drift]]
        }
        set nominal [leakage::at_level $levels $leakage::nominal_level]
        lassign [leakage::range $levels] level open_end
    } message]} {
        puts stderr $message
        exit 1
    }

    if {$open_end} {
        puts [format "leakage: every level passes, the range reaches at least %.3f V" $level]
    }
    set both [dict get $nominal both]
    puts [format "alpha = %.4f" [dict get $both alpha]]
    foreach name {top_p top_n x_p x_n} {
        puts [format "%s_lsb = %.4f" $name [dict get $both $name]]
    }
    puts [format "both_lsb = %.4f" [dict get $both error]]
    puts [format "top_case_lsb = %.4f" [dict get $nominal top error]]
    puts [format "node_case_lsb = %.4f" [dict get $nominal node error]]
    puts [format "drift_lsb = %.4f" [dict get $nominal drift]]
    puts [format "max_top_level_v = %.4f" $level]
    puts [format "max_input_v = %.4f" [expr {2 * ($level - 0.9)}]]
}
