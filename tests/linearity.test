# Linearity measurement tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl linearity.tcl]
set cases [file join $here cases]

# Build the eight held inputs of the conversion bench
proc held_inputs {} {
    set inputs {}
    for {set i 0} {$i < 8} {incr i} {
        lappend inputs [expr {-0.75 + $i * 1.5 / 7}]
    }
    return $inputs
}

# Make a record from a code formula
proc record {formula} {
    set pairs {}
    foreach x [held_inputs] {
        lappend pairs [list $x [expr {int(round([expr $formula]))}]]
    }
    return $pairs
}

# Read records
test read-print "ngspice print output is read row by row" -body {
    set pairs [linearity::read_codes [file join $cases convert_codes_print.txt]]
    list [llength $pairs] [lindex $pairs 0] [lindex $pairs end]
} -result {8 {-0.75 124} {0.75 894}}

test read-missing "a missing record fails" -body {
    linearity::read_codes [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result "linearity: no code record*"

test read-garbled "a garbled row fails" -body {
    linearity::read_codes [file join $cases convert_codes_garbled.txt]
} -returnCodes error -match glob -result "linearity: cannot read line*"

test read-fraction "a code that is not an integer fails" -body {
    linearity::read_codes [file join $cases convert_codes_fraction.txt]
} -returnCodes error -match glob -result "*is not a 10-bit code"

test read-empty "an empty record fails" -setup {
    set path [makeFile "" empty_codes.txt]
} -body {
    linearity::read_codes $path
} -cleanup {
    removeFile empty_codes.txt
} -returnCodes error -match glob -result "*holds 0 codes*"

# Fit known lines
test fit-print "the print record has gain 110 codes a step and offset 509" -body {
    set pairs [linearity::read_codes [file join $cases convert_codes_print.txt]]
    set result [linearity::summary $pairs]
    list [format %.3f [dict get $result error_lsb]] \
        [format %.3f [dict get $result gain_error_pct]] \
        [format %.2f [dict get $result offset_lsb]]
} -result {0.000 0.260 -2.50}

test fit-half-gain "half the gain shows as -50 percent" -body {
    set result [linearity::summary [record {511.5 + 256.0 * $x}]]
    format %.0f [dict get $result gain_error_pct]
} -result -50

test fit-double-gain "twice the gain shows as +100 percent" -body {
    set pairs {}
    foreach x {-0.4 -0.2 0.2 0.4} {
        lappend pairs [list $x [expr {int(round(511.5 + 1024.0 * $x))}]]
    }
    format %.0f [dict get [linearity::summary $pairs] gain_error_pct]
} -result 100

test fit-swapped-sign "an inverted sense fails on its gain" -body {
    linearity::summary [record {511.5 - 512.0 * $x}]
} -returnCodes error -match glob -result "*is not positive"

test fit-wrong-half "a low end code above mid-scale fails" -body {
    linearity::summary {{-0.75 512} {0.0 600} {0.75 900}}
} -returnCodes error -match glob -result "*at or above mid-scale"

test fit-wrong-half-high "a high end code below mid-scale fails" -body {
    linearity::summary {{-0.75 100} {0.0 300} {0.75 511}}
} -returnCodes error -match glob -result "*at or below mid-scale"

test fit-one-input "a record of one input fails" -body {
    linearity::fit {{0.1 560} {0.1 561} {0.1 562}}
} -returnCodes error -match glob -result "*no gain can be fitted"

# Pick the worst error
test worst-first "the larger error is found when it comes first" -body {
    linearity::worst {-1.5 0.7 0.2}
} -result 1.5

test worst-last "the larger error is found when it comes last" -body {
    linearity::worst {0.2 0.7 -1.5}
} -result 1.5

test worst-sign "a positive error beats a smaller negative one" -body {
    linearity::worst {-0.4 0.9}
} -result 0.9

test worst-empty "no values fails" -body {
    linearity::worst {}
} -returnCodes error -match glob -result "*no values*"

test error-one-code "one code 4 LSB high gives its residual about the fit" -body {
    set pairs [record {511.5 + 512.0 * $x}]
    lset pairs 0 1 [expr {[lindex $pairs 0 1] + 4}]
    set result [linearity::summary $pairs]
    expr {[dict get $result error_lsb] > 2.5 && [dict get $result error_lsb] < 4.0}
} -result 1

test worst-nan "a value that is not a number fails" -body {
    linearity::worst {0.2 NaN 0.4}
} -returnCodes error -match glob -result "*not a finite value"

test read-nan "a row whose input is not a number fails" -setup {
    set path [makeFile "* frame input code\n1 -0.75 110\nnan 0.1 512\n2 0.75 913\n" nan_codes.txt]
} -body {
    linearity::read_codes $path
} -cleanup {
    removeFile nan_codes.txt
} -returnCodes error -match glob -result "linearity: cannot read line*"

test read-infinite "a row with an infinite input fails" -setup {
    set path [makeFile "1 -0.75 110\n2 Inf 512\n3 0.75 913\n" inf_codes.txt]
} -body {
    linearity::read_codes $path
} -cleanup {
    removeFile inf_codes.txt
} -returnCodes error -match glob -result "linearity: cannot read line*"

cleanupTests
