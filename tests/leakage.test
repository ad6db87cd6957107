# Leakage drift tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl leakage.tcl]
set cases [file join $here cases]
set lsb [expr {2.0 / 1024}]

# Build a row from input-referred LSB figures
# The X drifts are scaled by alpha, as the comparator nodes carry them.
proc row {level case top_p top_n x_p x_n alpha} {
    global lsb
    return [dict create level $level case $case top_p [expr {$top_p * $lsb}] \
        top_n [expr {$top_n * $lsb}] x_p [expr {$x_p * $alpha * $lsb}] \
        x_n [expr {$x_n * $alpha * $lsb}] alpha $alpha]
}

# Build the three cases of a level from its top and node errors
proc level_rows {level top_error node_error {alpha 0.9}} {
    list [row $level both $top_error 0 $top_error [expr {-$node_error}] $alpha] \
        [row $level top $top_error 0 $top_error 0 $alpha] \
        [row $level node 0 0 0 [expr {-$node_error}] $alpha]
}

# Write rows as the deck does
proc record_text {rows} {
    set lines {"* top_level case top_p_drift top_n_drift x_p_drift x_n_drift alpha"}
    foreach row $rows {
        lappend lines [join [lmap key {level case top_p top_n x_p x_n alpha} {dict get $row $key}] " "]
    }
    return [join $lines \n]
}

proc record_of {rows} {
    set path [makeFile [record_text $rows] synthetic_leakage.txt]
    try {
        return [leakage::read_record $path]
    } finally {
        removeFile synthetic_leakage.txt
    }
}

proc drift_of {top_error node_error} {
    format %.4f [dict get [lindex [leakage::levels [concat [level_rows 1.0 0 0] \
        [level_rows 1.4 $top_error $node_error]]] 1] drift]
}

# Referring to the input
test referred-lsb "half an LSB of top drift is 0.977 mV" -body {
    format %.4f [dict get [leakage::referred [dict create level 1.4 case both top_p -0.9765625e-3 \
        top_n 0 x_p 0 x_n 0 alpha 0.9]] top_p]
} -result -0.5000

test referred-alpha "X drift is divided by alpha, the top drift is not" -body {
    set entry [leakage::referred [dict create level 1.4 case both top_p [expr {0.5 * $lsb}] \
        top_n 0 x_p [expr {0.5 * $lsb}] x_n 0 alpha 0.5]]
    list [format %.4f [dict get $entry top_p]] [format %.4f [dict get $entry x_p]]
} -result {0.5000 1.0000}

test referred-error "the error is the X difference, so common drift cancels" -body {
    list [format %.4f [dict get [leakage::referred [row 1.4 both 0 0 -0.3 -0.2 0.88]] error]] \
        [format %.4f [dict get [leakage::referred [row 1.4 both 0 0 0.3 -0.2 0.88]] error]]
} -result {-0.1000 0.5000}

# Levels
test levels-order "the larger of the two errors counts in either order" -body {
    list [drift_of 0.9 -0.1] [drift_of -0.1 0.9]
} -result {1.0000 1.0000}

test levels-no-cancel "top and node errors of opposite sign add" -body {
    drift_of 0.3 -0.2
} -result 0.5000

test levels-missing-case "a level without its node case fails" -body {
    leakage::levels [concat [level_rows 1.2 0 0] [lrange [level_rows 1.4 0.1 0.1] 0 1]]
} -returnCodes error -result "leakage: no node case at 1.400 V"

test levels-twice "a case written twice fails" -body {
    leakage::levels [concat [level_rows 1.2 0 0] [level_rows 1.2 0 0]]
} -returnCodes error -result "leakage: case both at 1.200 V appears twice"

test levels-single "one level is too few" -body {
    leakage::levels [level_rows 1.4 0 0]
} -returnCodes error -result "leakage: the record holds 1 levels, at least 2 are needed"

test levels-sorted "levels written from the top down are sorted" -body {
    set levels [leakage::levels [record_of [concat [level_rows 1.2 0.4 0] [level_rows 1.1 0.1 0]]]]
    lassign [leakage::range $levels] level
    list [lmap entry $levels {dict get $entry level}] [format %.4f $level]
} -result {{1.1 1.2} 1.1500}

# Undisturbed range
test range-interpolate "0.1 LSB at 1.1 V and 0.4 LSB at 1.2 V cross 0.25 LSB at 1.15 V" -body {
    lassign [leakage::range [leakage::levels [concat [level_rows 1.1 0 0.1] \
        [level_rows 1.2 0 0.4]]]] level open_end
    list [format %.4f $level] $open_end
} -result {1.1500 0}

test range-first-failure "a passing level above a failing one does not extend the range" -body {
    lassign [leakage::range [leakage::levels [concat [level_rows 1.0 0.1 0] \
        [level_rows 1.1 0.3 0] [level_rows 1.2 0.1 0]]]] level
    format %.4f $level
} -result 1.0750

test range-open-end "a sweep that passes throughout reports its highest level" -body {
    lassign [leakage::range [leakage::levels [concat [level_rows 1.0 0.05 0.05] \
        [level_rows 1.5 0.1 0.1]]]] level open_end
    list [format %.4f $level] $open_end
} -result {1.5000 1}

test range-lowest-fails "a sweep that fails at its lowest level has no range" -body {
    leakage::range [leakage::levels [concat [level_rows 1.0 0.2 0.1] [level_rows 1.1 0.3 0.2]]]
} -returnCodes error -result "leakage: the lowest level, 1.000 V, already drifts 0.300 LSB"

test at-level-missing "a record without the nominal level fails" -body {
    leakage::at_level [leakage::levels [concat [level_rows 1.1 0 0.1] [level_rows 1.2 0 0.4]]] 1.4
} -returnCodes error -result "leakage: no level at 1.400 V"

# Bad records
test read-missing "a missing record fails" -body {
    leakage::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result "leakage: no record at*"

test read-garbled "a nan drift fails" -body {
    leakage::read_record [file join $cases leakage_garbled.txt]
} -returnCodes error -match glob -result "*line 3 is not a level row*"

test read-short-row "a row with a missing field fails" -body {
    leakage::read_record [file join $cases leakage_short_row.txt]
} -returnCodes error -match glob -result "*line 3 is not a level row*"

test read-unknown-case "a row of an unknown case fails" -body {
    leakage::read_record [file join $cases leakage_unknown_case.txt]
} -returnCodes error -match glob -result "*line 3 is not a level row*"

test read-alpha "an alpha of zero fails" -body {
    leakage::read_record [file join $cases leakage_alpha_missing.txt]
} -returnCodes error -match glob -result "*gives alpha 0, outside 0 to 1"

# Post
test post-figures "the post prints the nominal figures and the range" -body {
    set path [makeFile [record_text [concat [level_rows 1.3 0.05 -0.05 0.88] \
        [level_rows 1.4 -0.5 0.75 0.88]]] post_leakage.txt]
    set output [exec [info nameofexecutable] [file join $here .. tcl leakage.tcl] $path]
    removeFile post_leakage.txt
    lmap name {alpha top_p_lsb x_n_lsb both_lsb top_case_lsb node_case_lsb drift_lsb
            max_top_level_v max_input_v} {
        regexp -line "^$name = (\\S+)\$" $output -> value
        set value
    }
} -result {0.8800 -0.5000 -0.7500 0.2500 -0.5000 0.7500 1.2500 1.3130 0.8261}

test post-missing "the post fails without a record" -body {
    exec [info nameofexecutable] [file join $here .. tcl leakage.tcl] [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result "leakage: no record at*"

cleanupTests
