# Sine fit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sine_fit.tcl]
set cases [file join $here cases]

# Build a tone of 3 cycles in 8 frames with a given converter gain and lag
# Frame 1 samples the rising slope at first volts, frame 5 the falling slope at -first.
# Each code is the integer part of 512 + gain * input, taken lag degrees late.
proc tone {gain {lag 0.0} {amplitude 0.842} {first 0.0285}} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * 3 / 8}]
    set phase [expr {asin($first / $amplitude) - $w}]
    set rows {}
    for {set n 1} {$n <= 8} {incr n} {
        set input [expr {$amplitude * sin($w * $n + $phase)}]
        set late [expr {$amplitude * sin($w * $n + $phase - $lag * $pi / 180.0)}]
        lappend rows [list $n $input [expr {int(floor(512 + $gain * $late))}]]
    }
    return $rows
}

# Add an offset to the code of each frame
proc shifted {rows offsets} {
    set index 0
    foreach offset $offsets {
        lset rows $index 2 [expr {[lindex $rows $index 2] + $offset}]
        incr index
    }
    return $rows
}

# Read a record written in the test
proc read_text {text} {
    set path [makeFile $text moving_record.txt]
    try {
        return [sine_fit::read_record $path]
    } finally {
        removeFile moving_record.txt
    }
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

# Read records
test read-sign "the sign case is read in frame order" -body {
    set rows [sine_fit::read_record [file join $cases moving_sign.txt]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {8 {1 0.0285 511} {8 -0.6151953 179}}

test read-order "frames are sorted by number" -body {
    read_text "* frame input code\n2 -0.1 400\n1 0.1 600\n3 0.2 700\n"
} -result {{1 0.1 600} {2 -0.1 400} {3 0.2 700}}

test read-ngspice-numbers "frame and code numbers in exponent form are read" -body {
    read_text "1.000000e+00 2.5e-02 5.270000e+02\n"
} -result {{1 0.025 527}}

test read-missing "a missing record fails" -body {
    sine_fit::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result "sine_fit: no code record*"

test read-garbled "a garbled row fails" -body {
    sine_fit::read_record [file join $cases moving_garbled.txt]
} -returnCodes error -match glob -result "*line 5 is not a frame record*"

test read-missing-valid "a frame written as missing fails" -body {
    sine_fit::read_record [file join $cases moving_missing_valid.txt]
} -returnCodes error -match glob -result "*line 4 has no code: 3 missing valid"

test read-fraction "a code that is not an integer fails" -body {
    read_text "1 0.1 600.5\n"
} -returnCodes error -match glob -result "*holds 600.5, not a 10-bit code"

test read-high-code "code 1024 fails" -body {
    read_text "1 0.9 1024\n"
} -returnCodes error -match glob -result "*holds 1024, not a 10-bit code"

test read-negative-code "code -1 fails" -body {
    read_text "1 -0.9 -1\n"
} -returnCodes error -match glob -result "*holds -1, not a 10-bit code"

test read-nan "an input of NaN fails" -body {
    read_text "1 NaN 512\n"
} -returnCodes error -match glob -result "*is not a frame record*"

test read-extra-field "a row of four fields fails" -body {
    read_text "1 0.1 600 0.002\n"
} -returnCodes error -match glob -result "*is not a frame record*"

test read-frame-zero "frame 0 fails" -body {
    read_text "0 0.1 600\n1 0.2 700\n"
} -returnCodes error -match glob -result "*holds frame 0, not a frame number"

test read-duplicate "a frame given twice fails" -body {
    read_text "1 0.1 600\n2 0.2 700\n2 0.2 700\n3 0.3 750\n"
} -returnCodes error -match glob -result "*holds frame 2 twice"

test read-gap "an absent frame fails" -body {
    read_text "1 0.1 600\n2 0.2 700\n4 0.3 750\n"
} -returnCodes error -match glob -result "*has no frame 3"

test read-empty "a record of only a header fails" -body {
    read_text "* frame input code\n"
} -returnCodes error -match glob -result "*holds no frames"

# Fit known sines
test fit-exact "an unrounded sine gives back its offset and terms" -body {
    set points {}
    for {set n 1} {$n <= 8} {incr n} {
        set w [expr {acos(-1.0) * 3 / 4}]
        lappend points [list $n [expr {500.0 + 30.0 * cos($w * $n) - 40.0 * sin($w * $n)}]]
    }
    set line [sine_fit::fit $points 3 8]
    lmap key {offset cos sin amplitude} {format %.6f [dict get $line $key]}
} -result {500.000000 30.000000 -40.000000 50.000000}

test fit-phase "a sine at 30 degrees gives phase 30" -body {
    set points {}
    for {set n 1} {$n <= 8} {incr n} {
        lappend points [list $n [expr {sin(acos(-1.0) * (3 * $n / 4.0 + 1 / 6.0))}]]
    }
    format %.4f [dict get [sine_fit::fit $points 3 8] phase_deg]
} -result 30.0000

test fit-three-points "three points are too few" -body {
    sine_fit::fit {{1 1.0} {2 2.0} {3 1.5}} 3 8
} -returnCodes error -match glob -result "*at least 4 are needed*"

test fit-alias "4 cycles in 8 frames samples sin at zero and cannot be fitted" -body {
    sine_fit::fit {{1 1.0} {2 2.0} {3 1.5} {4 0.5} {5 1.0} {6 2.0}} 4 8
} -returnCodes error -match glob -result "*singular normal equations"

test fit-no-cycles "no cycles leaves cos equal to the offset" -body {
    sine_fit::fit {{1 1.0} {2 2.0} {3 1.5} {4 0.5}} 0 8
} -returnCodes error -match glob -result "*singular normal equations"

# Summarise ideal and faulty converters
test summary-exact "a rounded tone at 540 codes/V fits as built" -body {
    set result [sine_fit::summary [tone 540] 3 8]
    list [within [dict get $result error_lsb] 0.0 0.5] \
        [dict get $result sign_errors] \
        [within [dict get $result gain_codes_per_v] 539.5 540.5] \
        [within [dict get $result phase_lag_deg] -0.05 0.05] \
        [llength [dict get $result fitted_codes]]
} -result {1 0 1 1 8}

test summary-fitted "the fitted codes follow the codes" -body {
    set rows [tone 540]
    set result [sine_fit::summary $rows 3 8]
    set largest 0.0
    foreach row $rows value [dict get $result fitted_codes] {
        set largest [expr {max($largest, abs([lindex $row 2] - $value))}]
    }
    expr {$largest == [dict get $result error_lsb]}
} -result 1

test summary-lag "a code 2 degrees late shows a lag of +2" -body {
    set result [sine_fit::summary [tone 540 2.0] 3 8]
    within [dict get $result phase_lag_deg] 1.9 2.1
} -result 1

test summary-lead "a code 3 degrees early shows a lag of -3" -body {
    set result [sine_fit::summary [tone 540 -3.0] 3 8]
    within [dict get $result phase_lag_deg] -3.1 -2.9
} -result 1

test summary-wrong-sign "511 where 527 is due counts one sign error of 10 LSB" -body {
    set rows [tone 540]
    set due [lindex $rows 0 2]
    lset rows 0 2 511
    set result [sine_fit::summary $rows 3 8]
    list $due [dict get $result sign_errors] [within [dict get $result error_lsb] 9.5 10.5]
} -result {527 1 1}

test summary-wrong-sign-negative "512 on a negative input counts one sign error" -body {
    set rows [tone 540]
    set due [lindex $rows 4 2]
    lset rows 4 2 512
    list $due [dict get [sine_fit::summary $rows 3 8] sign_errors]
} -result {496 1}

test summary-worst-late "the 7 LSB residual is picked after a 3 LSB one" -body {
    set result [sine_fit::summary [shifted [tone 540] {3 -3 7 -7 3 -3 7 -7}] 3 8]
    within [dict get $result error_lsb] 6.5 7.5
} -result 1

test summary-worst-early "the 7 LSB residual is picked before a 3 LSB one" -body {
    set result [sine_fit::summary [shifted [tone 540] {7 -7 3 -3 7 -7 3 -3}] 3 8]
    within [dict get $result error_lsb] 6.5 7.5
} -result 1

test summary-half-gain "half the gain fails" -body {
    sine_fit::summary [tone 270] 3 8
} -returnCodes error -match glob -result "*fitted gain 270.* codes/V is more than 20%*"

test summary-negated "codes mirrored about mid-scale fail on phase" -body {
    set rows [lmap row [tone 540] {lreplace $row 2 2 [expr {1023 - [lindex $row 2]}]}]
    sine_fit::summary $rows 3 8
} -returnCodes error -match regexp -result {lag the input by -?1(79\.[5-9]\d|80\.00) degrees}

test summary-gain-low-inside "420 codes/V is within 20 percent" -body {
    within [dict get [sine_fit::summary [tone 420] 3 8] gain_codes_per_v] 419.5 420.5
} -result 1

test summary-gain-low-outside "400 codes/V fails" -body {
    sine_fit::summary [tone 400] 3 8
} -returnCodes error -match glob -result "*fitted gain 399.* codes/V*"

test summary-gain-high-inside "600 codes/V is within 20 percent" -body {
    within [dict get [sine_fit::summary [tone 600 0.0 0.8] 3 8] gain_codes_per_v] 599.5 600.5
} -result 1

test summary-gain-high-outside "625 codes/V fails" -body {
    sine_fit::summary [tone 625 0.0 0.8] 3 8
} -returnCodes error -match glob -result "*fitted gain 62*.* codes/V*"

test summary-lag-inside "a lag of 4.5 degrees passes" -body {
    within [dict get [sine_fit::summary [tone 540 4.5] 3 8] phase_lag_deg] 4.4 4.6
} -result 1

test summary-lag-outside "a lag of 5.5 degrees fails" -body {
    sine_fit::summary [tone 540 5.5] 3 8
} -returnCodes error -match glob -result "*lag the input by 5.* degrees*"

test summary-lead-outside "a lead of 5.5 degrees fails" -body {
    sine_fit::summary [tone 540 -5.5] 3 8
} -returnCodes error -match glob -result "*lag the input by -5.* degrees*"

test summary-flat-input "an input without a tone fails" -body {
    sine_fit::summary [lmap row [tone 540] {lreplace $row 1 1 0.0}] 3 8
} -returnCodes error -match glob -result "*input holds no tone*"

cleanupTests
