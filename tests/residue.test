# Residue transfer tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl residue.tcl]
set cases [file join $here cases]

# Write a record of an ideal converter with a given transfer
# Each frame converts u = 512 + 512 v + extra, takes the integer part as its code and
# leaves residues of slope volts per code about each trial boundary.
proc synthetic {inputs extras {slope 0.0017}} {
    set lines {"* frame input code residue_bit4 residue_bit3 residue_bit2 residue_bit1 residue_bit0"}
    set frame 1
    foreach input $inputs extra $extras {
        set value [expr {512 + 512 * $input + $extra}]
        set code [expr {int(floor($value))}]
        set row [list $frame $input $code]
        foreach boundary [residue::boundaries $code] {
            lappend row [expr {$slope * ($boundary - $value)}]
        }
        lappend lines [join $row " "]
        incr frame
    }
    return [join $lines \n]
}

proc record_of {text} {
    set path [makeFile $text synthetic_residue.txt]
    try {
        return [residue::read_record $path]
    } finally {
        removeFile synthetic_residue.txt
    }
}

# Trial boundaries
test boundaries-positive "code 512 + 0b101101 tries 512 + 0b110000, 0b101000, ..." -body {
    residue::boundaries [expr {512 + 0b101101}]
} -result [list [expr {512 + 0b110000}] [expr {512 + 0b101000}] [expr {512 + 0b101100}] \
    [expr {512 + 0b101110}] [expr {512 + 0b101101}]]

test boundaries-negative "a negative sign mirrors the boundaries below 512" -body {
    residue::boundaries [expr {511 - 0b101101}]
} -result [list [expr {512 - 0b110000}] [expr {512 - 0b101000}] [expr {512 - 0b101100}] \
    [expr {512 - 0b101110}] [expr {512 - 0b101101}]]

# Continuous codes
test fine-recovers "the continuous code of an ideal record is its value" -body {
    set records [record_of [synthetic {-0.7 -0.2 0.1 0.6} {0.3 0.71 0.05 0.9}]]
    lmap pair [residue::fine $records] {format %.4f [lindex $pair 1]}
} -result [list [format %.4f [expr {512 - 0.7 * 512 + 0.3}]] [format %.4f [expr {512 - 0.2 * 512 + 0.71}]] \
    [format %.4f [expr {512 + 0.1 * 512 + 0.05}]] [format %.4f [expr {512 + 0.6 * 512 + 0.9}]]]

test fine-slope-scale "residues twice as large are read with twice the slope" -body {
    set records [record_of [synthetic {-0.3 0.4} {0.25 0.6} 0.0034]]
    list [format %.4f [residue::slope $records]] \
        [lmap pair [residue::fine $records] {format %.3f [lindex $pair 1]}]
} -result [list 0.0034 [list [format %.3f [expr {512 - 0.3 * 512 + 0.25}]] [format %.3f [expr {512 + 0.4 * 512 + 0.6}]]]]

test fine-inverted "residues of the wrong sign fail" -body {
    residue::fine [record_of [synthetic {-0.3 0.4} {0.25 0.6} -0.0017]]
} -returnCodes error -match glob -result "*not positive, so the sense is inverted"

test fine-mismatch "a residue that contradicts the code fails" -body {
    set text [synthetic {-0.3 0.4} {0.25 0.6}]
    set lines [split $text \n]
    set row [lindex $lines 2]
    lset row end [expr {[lindex $row end] + 0.0017 * 5}]
    lset lines 2 $row
    residue::fine [record_of [join $lines \n]]
} -returnCodes error -match glob -result "*has code * but a residue that gives*"

# Bow and gain
test bow-known "a pattern orthogonal to the line is the bow, not half or twice it" -body {
    set result [residue::bow [record_of [synthetic {-0.9 -0.45 0.0 0.45 0.9} {0.2 -0.4 0.4 -0.4 0.2}]]]
    list [format %.3f [dict get $result bow_lsb]] [format %.2f [expr {abs([dict get $result gain_error_pct])}]]
} -result {0.400 0.00}

test bow-gain "a gain of 540 codes/V is +5.47 %" -body {
    set inputs {-0.8 -0.4 0.0 0.4 0.8}
    set extras [lmap v $inputs {expr {28 * $v}}]
    set result [residue::bow [record_of [synthetic $inputs $extras]]]
    format %.2f [dict get $result gain_error_pct]
} -result 5.47

# Memory
test memory-worst-first "the larger spread wins when it comes first" -body {
    format %.3f [residue::memory [record_of [synthetic {0.8 0.8 -0.8 -0.8} {0.2 0.8 0.1 0.4}]]]
} -result 0.600

test memory-worst-last "the larger spread wins when it comes last" -body {
    format %.3f [residue::memory [record_of [synthetic {0.8 0.8 -0.8 -0.8} {0.1 0.4 0.2 0.8}]]]
} -result 0.600

test memory-sign "a spread counts whichever conversion is higher" -body {
    format %.3f [residue::memory [record_of [synthetic {0.5 0.5} {0.9 0.2}]]]
} -result 0.700

test memory-no-repeat "a record with no repeated input fails" -body {
    residue::memory [record_of [synthetic {0.1 0.2 0.3} {0.5 0.5 0.5}]]
} -returnCodes error -result "residue: no input is converted twice"

# Bad records
test read-missing "a missing record fails" -body {
    residue::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result "residue: no record at*"

test read-missing-frame "a frame written as missing fails" -body {
    residue::read_record [file join $cases residue_missing_valid.txt]
} -returnCodes error -match glob -result "*is not a frame record: 2 missing valid"

test read-garbled "a garbled residue fails" -body {
    residue::read_record [file join $cases residue_garbled.txt]
} -returnCodes error -match glob -result "*is not a frame record*"

test read-short "a single frame is too few" -body {
    record_of [synthetic {0.1} {0.5}]
} -returnCodes error -match glob -result "*holds 1 frames, at least 2 are needed"

cleanupTests
