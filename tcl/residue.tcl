# Fine transfer from conversion residues

source [file join [file dirname [info script]] linearity.tcl]

namespace eval residue {
    variable bits {4 3 2 1 0}
}

# Read the frame records of a conversion deck
# Rows are "frame input code r4 r3 r2 r1 r0", residues in volts; anything else fails.
proc residue::read_record {path} {
    if {![file isfile $path]} {
        error "residue: no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "residue: $path line $number is not a frame record: $line"
        }
        foreach value $fields {
            if {![string is double -strict $value] || [catch {expr {double($value)}} parsed]
                    || !(abs($parsed) < 1e300)} {
                error "residue: $path line $number is not a frame record: $line"
            }
        }
        lassign $fields frame input code
        if {$code != round($code) || $code < 0 || $code > 1023} {
            error "residue: $path line $number holds $code, not a 10-bit code"
        }
        lappend records [dict create frame [expr {int($frame)}] input [expr {double($input)}] \
            code [expr {int(round($code))}] residues [lmap value [lrange $fields 3 end] {expr {double($value)}}]]
    }
    if {[llength $records] < 2} {
        error "residue: $path holds [llength $records] frames, at least 2 are needed"
    }
    return $records
}

# Code boundary of each trial from the final code
# The trial of bit k keeps the bits above k and sets bit k; its boundary is 512 plus the
# trial magnitude for a positive sign and 512 less it for a negative one.
proc residue::boundaries {code} {
    variable bits
    if {$code >= 512} {
        set sign 1
        set magnitude [expr {$code - 512}]
    } else {
        set sign -1
        set magnitude [expr {511 - $code}]
    }
    set result {}
    foreach bit $bits {
        set above [expr {$magnitude & ~((1 << ($bit + 1)) - 1)}]
        lappend result [expr {512 + $sign * ($above | (1 << $bit))}]
    }
    return $result
}

# Node volts per code near balance
# Each frame gives the least-squares slope of its residues against their boundaries; the
# median of the frames is taken. The slope is positive, because the node difference
# rises with the DAC level.
proc residue::slope {records} {
    set slopes {}
    foreach record $records {
        set pairs {}
        foreach boundary [boundaries [dict get $record code]] value [dict get $record residues] {
            lappend pairs [list $boundary $value]
        }
        lappend slopes [dict get [linearity::fit $pairs] gain]
    }
    set slopes [lsort -real $slopes]
    set count [llength $slopes]
    if {$count % 2} {
        set median [lindex $slopes [expr {$count / 2}]]
    } else {
        set median [expr {([lindex $slopes [expr {$count / 2 - 1}]] + [lindex $slopes [expr {$count / 2}]]) / 2.0}]
    }
    if {$median <= 0} {
        error [format "residue: node slope %.3g V per code is not positive, so the sense is inverted" $median]
    }
    return $median
}

# Continuous code of each frame
# The last trial boundary less its residue in codes. The final code must be the integer
# part to within one code, or the record is refused.
proc residue::fine {records} {
    set slope [slope $records]
    set result {}
    foreach record $records {
        set code [dict get $record code]
        set value [expr {[lindex [boundaries $code] end] - [lindex [dict get $record residues] end] / $slope}]
        if {abs($value - ($code + 0.5)) > 1.5} {
            error [format "residue: frame %d has code %d but a residue that gives %.2f" \
                [dict get $record frame] $code $value]
        }
        lappend result [list [dict get $record input] $value]
    }
    return $result
}

# Bow and gain of the fine transfer
proc residue::bow {records} {
    set pairs [fine $records]
    set line [linearity::fit $pairs]
    if {[dict get $line gain] <= 0} {
        error [format "residue: fitted gain %.1f codes/V is not positive" [dict get $line gain]]
    }
    return [dict create \
        bow_lsb [linearity::worst [linearity::residuals $pairs $line]] \
        gain_error_pct [expr {100.0 * ([dict get $line gain] / $linearity::lsb_per_volt - 1.0)}]]
}

# Worst spread between conversions of one input
# Inputs within 1 uV are taken as the same; at least one input must repeat.
proc residue::memory {records} {
    set groups [dict create]
    foreach pair [fine $records] {
        lassign $pair input value
        dict lappend groups [expr {round($input * 1e6)}] $value
    }
    set worst -1.0
    dict for {key values} $groups {
        if {[llength $values] < 2} {
            continue
        }
        set sorted [lsort -real $values]
        set spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]
        if {$spread > $worst} {
            set worst $spread
        }
    }
    if {$worst < 0} {
        error "residue: no input is converted twice"
    }
    return $worst
}
