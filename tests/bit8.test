# Bit-8 trial tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl bit8.tcl]

# Round to micro volts for comparison
proc rounded {values} {
    lmap value $values {format %.6f $value}
}

test inputs-ideal "an ideal line places inputs 3 and 6 LSB either side of each trial level" -body {
    rounded [bit8::inputs {gain 512.0 offset 511.5}]
} -result [rounded [list [expr {250.0 / 512}] [expr {-250.0 / 512}] [expr {253.0 / 512}] \
    [expr {-253.0 / 512}] [expr {259.0 / 512}] [expr {-259.0 / 512}] [expr {262.0 / 512}] \
    [expr {-262.0 / 512}]]]

test inputs-gain "twice the gain halves every input" -body {
    set single [bit8::inputs {gain 512.0 offset 511.5}]
    set double [bit8::inputs {gain 1024.0 offset 511.5}]
    lmap a $single b $double {format %.6f [expr {$a / $b}]}
} -result [lrepeat 8 2.000000]

test inputs-offset "an offset of 2 codes moves every input by 2 LSB the other way" -body {
    set shifted [bit8::inputs {gain 512.0 offset 513.5}]
    set ideal [bit8::inputs {gain 512.0 offset 511.5}]
    lmap a $shifted b $ideal {format %.3f [expr {512 * ($a - $b)}]}
} -result [lrepeat 8 -2.000]

test inputs-signs "the inputs alternate in sign, positive first" -body {
    lmap value [bit8::inputs {gain 540.0 offset 511.0}] {expr {$value > 0}}
} -result {1 0 1 0 1 0 1 0}

test inputs-negative-gain "a line of negative gain fails" -body {
    bit8::inputs {gain -512.0 offset 511.5}
} -returnCodes error -match glob -result "*not positive"

# Judge codes against the line
proc trial_pairs {line errors} {
    set pairs {}
    foreach input [bit8::inputs $line] error $errors {
        set ideal [expr {[dict get $line offset] + [dict get $line gain] * $input}]
        lappend pairs [list $input [expr {int(round($ideal + $error))}]]
    }
    return $pairs
}

test error-on-line "codes on the line give at most half a code" -body {
    set line {gain 512.0 offset 511.5}
    expr {[bit8::error_lsb [trial_pairs $line {0 0 0 0 0 0 0 0}] $line] <= 0.5}
} -result 1

test error-worst-first "a code 7 LSB off at the first trial is the worst" -body {
    set line {gain 512.0 offset 511.5}
    bit8::error_lsb [trial_pairs $line {6.5 0 0 0 2.5 0 0 0}] $line
} -result 6.5

test error-worst-last "a code 7 LSB off at the last trial is the worst" -body {
    set line {gain 512.0 offset 511.5}
    bit8::error_lsb [trial_pairs $line {0 0 0 2.5 0 0 0 -6.5}] $line
} -result 6.5

test error-short "seven trial codes fail" -body {
    set line {gain 512.0 offset 511.5}
    bit8::error_lsb [lrange [trial_pairs $line {0 0 0 0 0 0 0 0}] 0 6] $line
} -returnCodes error -match glob -result "*7 trial codes, 8 expected"

cleanupTests
