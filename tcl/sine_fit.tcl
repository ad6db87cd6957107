# Sine fit of converted frames

source [file join [file dirname [info script]] linearity.tcl]

namespace eval sine_fit {
    variable nominal_gain 512.0
    variable gain_tolerance 0.2
    variable phase_limit_deg 5.0
    variable pi [expr {acos(-1.0)}]
}

# Read the frame records of a conversion deck
# Rows are "frame input code" and come back as {frame input code} in frame order. Frames
# must run from 1 without a gap or a repeat, because the fit places each code by its frame.
proc sine_fit::read_record {path} {
    if {![file isfile $path]} {
        error "sine_fit: no code record at $path"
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
        if {[lindex $fields 1] eq "missing"} {
            error "sine_fit: $path line $number has no code: $line"
        }
        if {[llength $fields] != 3} {
            error "sine_fit: $path line $number is not a frame record: $line"
        }

        # Refuse NaN and infinity, which pass as doubles
        foreach value $fields {
            if {![string is double -strict $value] || [catch {expr {double($value)}} parsed]
                    || !(abs($parsed) < 1e300)} {
                error "sine_fit: $path line $number is not a frame record: $line"
            }
        }
        lassign $fields frame input code
        if {$frame != round($frame) || $frame < 1} {
            error "sine_fit: $path line $number holds frame $frame, not a frame number"
        }
        if {$code != round($code) || $code < 0 || $code > 1023} {
            error "sine_fit: $path line $number holds $code, not a 10-bit code"
        }
        lappend rows [list [expr {int(round($frame))}] [expr {double($input)}] [expr {int(round($code))}]]
    }
    if {[llength $rows] == 0} {
        error "sine_fit: $path holds no frames"
    }

    # Check the frames run 1, 2, 3 and so on
    set rows [lsort -integer -index 0 $rows]
    set expected 1
    foreach row $rows {
        set frame [lindex $row 0]
        if {$frame < $expected} {
            error "sine_fit: $path holds frame $frame twice"
        }
        if {$frame > $expected} {
            error "sine_fit: $path has no frame $expected"
        }
        incr expected
    }
    return $rows
}

# Solve a small linear system
proc sine_fit::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    if {$scale == 0.0} {
        error "sine_fit: singular normal equations"
    }

    # Eliminate with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-9 * $scale} {
            error "sine_fit: singular normal equations"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    # Substitute back
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fit value = c + a cos(w n) + b sin(w n) by least squares
# The points are {n value} pairs. The phase is that of amplitude * sin(w n + phase), in
# degrees.
proc sine_fit::fit {points cycles period} {
    variable pi
    if {[llength $points] < 4} {
        error "sine_fit: [llength $points] points, at least 4 are needed for a sine fit"
    }
    set w [expr {2.0 * $pi * $cycles / $period}]

    # Sum the normal equations
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set vector [lrepeat 3 0.0]
    foreach point $points {
        lassign $point n value
        set basis [list 1.0 [expr {cos($w * $n)}] [expr {sin($w * $n)}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $value}]
        }
    }
    lassign [solve $matrix $vector] c a b

    set fitted {}
    foreach point $points {
        set n [lindex $point 0]
        lappend fitted [expr {$c + $a * cos($w * $n) + $b * sin($w * $n)}]
    }
    return [dict create offset $c cos $a sin $b \
        amplitude [expr {hypot($a, $b)}] \
        phase_deg [expr {atan2($a, $b) * 180.0 / $pi}] \
        fitted $fitted]
}

# Summarise a tone record
# A free fit follows a negated tone with a 180 degree phase and a halved gain with a small
# residual, so the gain and phase are checked here and fail the record.
proc sine_fit::summary {rows cycles period} {
    variable nominal_gain
    variable gain_tolerance
    variable phase_limit_deg

    set code_points {}
    set input_points {}
    foreach row $rows {
        lassign $row frame input code
        lappend code_points [list $frame $code]
        lappend input_points [list $frame $input]
    }
    set codes [fit $code_points $cycles $period]
    set inputs [fit $input_points $cycles $period]

    # Compare the codes with their fit
    set residuals {}
    set sign_errors 0
    foreach row $rows value [dict get $codes fitted] {
        lassign $row frame input code
        lappend residuals [expr {$code - $value}]
        if {($input > 0 && $code <= 511) || ($input < 0 && $code >= 512)} {
            incr sign_errors
        }
    }

    # Relate the code tone to the input tone
    if {[dict get $inputs amplitude] < 1e-9} {
        error "sine_fit: the input holds no tone at $cycles cycles in $period frames"
    }
    set gain [expr {[dict get $codes amplitude] / [dict get $inputs amplitude]}]
    set lag [expr {[dict get $inputs phase_deg] - [dict get $codes phase_deg]}]
    set lag [expr {$lag - 360.0 * round($lag / 360.0)}]

    if {abs($gain / $nominal_gain - 1.0) > $gain_tolerance} {
        error [format "sine_fit: fitted gain %.1f codes/V is more than %.0f%% from %.0f codes/V" \
            $gain [expr {100.0 * $gain_tolerance}] $nominal_gain]
    }
    if {abs($lag) > $phase_limit_deg} {
        error [format "sine_fit: codes lag the input by %.2f degrees, the limit is %.1f" \
            $lag $phase_limit_deg]
    }

    return [dict create \
        error_lsb [linearity::worst $residuals] \
        sign_errors $sign_errors \
        gain_codes_per_v $gain \
        phase_lag_deg $lag \
        fitted_codes [dict get $codes fitted]]
}
