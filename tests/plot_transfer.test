# Transfer bow plot tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl plot_transfer.tcl]

# Write a record whose continuous code is 512 + 512 v + extra
proc synthetic {inputs extras} {
    set lines {"* frame input code residue_bit4 residue_bit3 residue_bit2 residue_bit1 residue_bit0"}
    set frame 1
    foreach input $inputs extra $extras {
        set value [expr {512 + 512 * $input + $extra}]
        set code [expr {int(floor($value))}]
        set row [list $frame $input $code]
        foreach boundary [residue::boundaries $code] {
            lappend row [expr {0.0017 * ($boundary - $value)}]
        }
        lappend lines [join $row " "]
        incr frame
    }
    return [join $lines \n]
}

proc points_of {text} {
    set path [makeFile $text plot_residue.txt]
    try {
        return [plot::bow_points [residue::read_record $path]]
    } finally {
        removeFile plot_residue.txt
    }
}

test bow-line "a straight transfer with offset and gain leaves no bow" -body {
    lmap point [points_of [synthetic {-0.8 -0.3 0.2 0.7} {1.3 1.05 0.8 0.55}]] {expr {abs([lindex $point 1]) < 1e-3}}
} -result {1 1 1 1}

test bow-cubic "an odd bend shows with its sign, ends against the middle" -body {
    # extra = 0.4 v^3 about a line: ends bend outward, the middle inward
    set inputs {-0.9 -0.45 0.0 0.45 0.9}
    set extras [lmap v $inputs {expr {0.4 * $v ** 3}}]
    set points [points_of [synthetic $inputs $extras]]
    list [expr {[lindex $points 0 1] < 0}] [expr {[lindex $points end 1] > 0}] \
        [expr {abs([lindex $points end 1] + [lindex $points 0 1]) < 1e-3}]
} -result {1 1 1}

test bow-scale "a bend twice as deep gives twice the distance" -body {
    set inputs {-0.9 -0.45 0.0 0.45 0.9}
    set one [points_of [synthetic $inputs [lmap v $inputs {expr {0.2 * $v ** 3}}]]]
    set two [points_of [synthetic $inputs [lmap v $inputs {expr {0.4 * $v ** 3}}]]]
    format %.3f [expr {[lindex $two end 1] / [lindex $one end 1]}]
} -result 2.000

test bow-inputs-kept "each point keeps its own input" -body {
    lmap point [points_of [synthetic {-0.5 0.25 0.75} {0.5 0.5 0.5}]] {format %.2f [lindex $point 0]}
} -result {-0.50 0.25 0.75}

test bow-garbled "a garbled record fails" -body {
    points_of "1 -0.5 256 0.001 x 0.002 0.001 0.000\n2 0.5 768 0.001 0.002 0.001 0.0 0.0"
} -returnCodes error -match glob -result {*not a frame record*}

test bow-missing "a missing record fails" -body {
    residue::read_record /nonexistent/residue.txt
} -returnCodes error -match glob -result {*no record*}

cleanupTests
