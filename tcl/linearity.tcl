# Conversion linearity

namespace eval linearity {
    variable lsb_per_volt 512.0
    variable mid_code 511.5
}

# Read input and code pairs from ngspice print output
# Rows are "index input code"; header and rule lines are skipped, anything else fails.
proc linearity::read_codes {path} {
    if {![file exists $path]} {
        error "linearity: no code record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pairs {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match -* $line] || [string match Index* $line]} {
            continue
        }
        if {[regexp {^\*|^[A-Za-z]} $line] && ![regexp -nocase {^[+-]?(nan|inf)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "linearity: cannot read line \"$line\" in $path"
        }
        lassign $fields index input code
        foreach value [list $index $input $code] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
                    || !$finite} {
                error "linearity: cannot read line \"$line\" in $path"
            }
        }
        if {$code != round($code) || $code < 0 || $code > 1023} {
            error "linearity: code $code in $path is not a 10-bit code"
        }
        lappend pairs [list [expr {double($input)}] [expr {int(round($code))}]]
    }
    if {[llength $pairs] < 3} {
        error "linearity: $path holds [llength $pairs] codes, at least 3 are needed"
    }
    return $pairs
}

# Fit code = offset + gain * input by least squares
proc linearity::fit {pairs} {
    set count [llength $pairs]
    set sum_x 0.0
    set sum_y 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx < 1e-12} {
        error "linearity: every input is the same, no gain can be fitted"
    }
    set gain [expr {$sxy / $sxx}]
    return [dict create gain $gain offset [expr {$mean_y - $gain * $mean_x}]]
}

# Return the residuals of the codes about a fitted line
proc linearity::residuals {pairs line} {
    set result {}
    foreach pair $pairs {
        lassign $pair x y
        lappend result [expr {$y - ([dict get $line offset] + [dict get $line gain] * $x)}]
    }
    return $result
}

# Pick the largest magnitude
proc linearity::worst {values} {
    if {[llength $values] == 0} {
        error "linearity: no values to pick from"
    }
    set largest 0.0
    foreach value $values {
        if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "linearity: $value is not a finite value"
        }
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
        }
    }
    return $largest
}

# Summarise a record and check its sense
# A negative gain means the comparator sense is inverted, so the end inputs land on the
# opposite side of mid-scale.
proc linearity::summary {pairs} {
    variable lsb_per_volt
    variable mid_code

    set line [fit $pairs]
    set gain [dict get $line gain]
    if {$gain <= 0} {
        error [format "linearity: fitted gain %.1f codes/V is not positive" $gain]
    }
    set sorted [lsort -real -index 0 $pairs]
    lassign [lindex $sorted 0] lowest low_code
    lassign [lindex $sorted end] highest high_code
    if {$lowest < 0 && $low_code >= 512} {
        error "linearity: input $lowest V gives code $low_code, at or above mid-scale"
    }
    if {$highest > 0 && $high_code <= 511} {
        error "linearity: input $highest V gives code $high_code, at or below mid-scale"
    }

    return [dict create \
        error_lsb [worst [residuals $pairs $line]] \
        gain_error_pct [expr {100.0 * ($gain / $lsb_per_volt - 1.0)}] \
        offset_lsb [expr {[dict get $line offset] - $mid_code}]]
}
