# Figures of the model bench
package require Tcl 8.6

namespace eval figures {
    namespace export read_table printed codes density agreement decision threshold
}

# Read the numeric rows of a whitespace table, skipping comment lines
# Every row must have the given number of fields, all numbers.
proc figures::read_table {path fields {comment "*#"}} {
    if {![file isfile $path]} {
        error "figures: no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string first [string index $line 0] $comment] >= 0} continue
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $fields} {
            error "figures: $path line $number has [llength $row] fields, not $fields: $line"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "figures: $path line $number is garbled: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "figures: $path holds no rows"
    }
    return $rows
}

# Figures printed as "name = number" in a log, as a dict
# Lines whose value is not a number are skipped, and a later line of a name wins. Given
# names, only those are read, and each must be printed once with a number.
proc figures::printed {path {names {}}} {
    if {![file isfile $path]} {
        error "figures: no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set count {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[llength $names] && $name ni $names} {
            continue
        }
        dict incr count $name
        if {[string is double -strict $value]} {
            dict set result $name $value
        } elseif {[llength $names]} {
            error "figures: $path gives $name as $value"
        }
    }
    foreach name $names {
        if {![dict exists $count $name]} {
            error "figures: $path gives no $name"
        }
        if {[dict get $count $name] != 1} {
            error "figures: $path gives $name [dict get $count $name] times"
        }
    }
    return $result
}

# Codes of a model run, in order: rows of index, input and code
proc figures::codes {path} {
    set codes {}
    foreach row [read_table $path 3] {
        set code [lindex $row 2]
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "figures: $path has a code out of 0 to 1023: $code"
        }
        lappend codes $code
    }
    return $codes
}

# DNL, INL and missing codes by code density of a ramp
# The end codes take the over-range and are left out. A code with no hit is missing; the
# average must reach the least hits a code that the caller asks for.
proc figures::density {codes {least 32}} {
    set hits [lrepeat 1024 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set inner [lrange $hits 1 1022]
    set total [tcl::mathop::+ {*}$inner]
    set average [expr {$total / 1022.0}]
    if {$average < $least} {
        error "figures: $average hits a code on average, fewer than $least"
    }

    set dnl {}
    set inl {}
    set sum 0.0
    set worst_dnl 0.0
    set worst_inl 0.0
    set missing 0
    foreach count $inner {
        set step [expr {$count / $average - 1.0}]
        if {$count == 0} {
            incr missing
        }
        set sum [expr {$sum + $step}]
        lappend dnl $step
        lappend inl $sum
        set worst_dnl [expr {max($worst_dnl, abs($step))}]
    }

    # Take the INL against the end-point line
    set slope [expr {[lindex $inl end] / double([llength $inl])}]
    set corrected {}
    set i 0
    foreach value $inl {
        incr i
        set value [expr {$value - $slope * $i}]
        lappend corrected $value
        set worst_inl [expr {max($worst_inl, abs($value))}]
    }
    foreach end {0 1023} {
        if {[lindex $hits $end] == 0} {
            incr missing
        }
    }
    set least_hits [tcl::mathfunc::min {*}$inner]
    return [dict create dnl_lsb $worst_dnl inl_lsb $worst_inl missing_codes $missing \
        average_hits $average least_hits $least_hits dnl $dnl inl $corrected]
}

# Largest code difference between two runs of the same inputs
proc figures::agreement {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "figures: [llength $model] model codes against [llength $transistor] transistor codes"
    }
    set worst 0
    foreach a $model b $transistor {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Decision time from the comparator run
# Rows: decision, node level, cmp, time in ns. Decisions 2 and 4 make cmp fall at about
# 1 mV and 10 mV, decisions 6 and 8 make it rise. The regeneration constant is the larger
# of the two edges' slopes, and the time at 1 mV the later of the two edges.
proc figures::decision {rows} {
    if {[llength $rows] != 8} {
        error "figures: the decision record has [llength $rows] decisions, not 8"
    }
    set expected {1 0 1 0 0 1 0 1}
    foreach row $rows want $expected {
        lassign $row number level state time
        if {$state != $want} {
            error "figures: decision $number gave cmp $state, not $want"
        }
    }
    set taus {}
    set times {}
    foreach {small large} {1 3 5 7} {
        lassign [lindex $rows $small] - level_small - time_small
        lassign [lindex $rows $large] - level_large - time_large
        if {$time_small <= 0 || $time_large <= 0} {
            error "figures: decisions [expr {$small + 1}] and [expr {$large + 1}] have no cmp edge"
        }
        set ratio [expr {abs($level_large) / abs($level_small)}]
        if {$ratio <= 1.0} {
            error "figures: decision [expr {$large + 1}] is not larger than [expr {$small + 1}]"
        }
        set tau [expr {($time_small - $time_large) / log($ratio)}]
        lappend taus $tau
        lappend times [list $time_small $level_small]
    }
    set tau [tcl::mathfunc::max {*}$taus]
    if {$tau <= 0} {
        error "figures: the decision time does not fall with the input"
    }
    set at_1mv {}
    foreach pair $times {
        lassign $pair time level
        lappend at_1mv [expr {$time + $tau * log(abs($level) / 1e-3)}]
    }
    set floor {}
    foreach row $rows {
        if {[lindex $row 3] > 0} {
            lappend floor [lindex $row 3]
        }
    }
    return [dict create tau_ns $tau at_1mv_ns [tcl::mathfunc::max {*}$at_1mv] \
        floor_ns [tcl::mathfunc::min {*}$floor]]
}

# Comparator thresholds from the search: rows of prior decision, previous cmp and node level
# A prior below 0.1 V is a small one, the residue of the last bits, and one above it a
# large one, the sign of a near full-scale input. Each size needs both signs, and a sign's
# previous cmp must be the opposite of the other's.
proc figures::threshold {rows} {
    set result {}
    foreach row $rows {
        lassign $row prior previous level
        if {$previous != 0 && $previous != 1} {
            error "figures: threshold row with previous cmp $previous"
        }
        set size [expr {abs($prior) < 0.1 ? "small" : "large"}]
        if {[dict exists $result $size,$previous]} {
            error "figures: two thresholds after a $size decision with cmp $previous"
        }
        dict set result $size,$previous $level
        dict set result $size,prior [expr {abs($prior)}]
    }
    foreach size {small large} {
        foreach previous {0 1} {
            if {![dict exists $result $size,$previous]} {
                error "figures: no threshold after a $size decision with cmp $previous"
            }
        }
    }
    return $result
}

# Slope term of the sign decision from the thresholds of a rising and a falling input
# The threshold T is the input at the sample at which the sign flips. The model decides
# the sign on held + k v', with held carrying the chain's lag a0 v', so dT/dv' = -(a0 + k).
proc figures::sign_slope {rows lag} {
    if {[llength $rows] != 2} {
        error "figures: the sign slope record has [llength $rows] rows, not 2"
    }
    lassign [lindex $rows 0] rising_slope rising
    lassign [lindex $rows 1] falling_slope falling
    if {!($rising_slope > 0) || $falling_slope != -$rising_slope} {
        error "figures: the sign slope record needs a rising slope and its opposite, not $rising_slope and $falling_slope"
    }
    return [expr {-($rising - $falling) / (2.0 * $rising_slope) - $lag}]
}
