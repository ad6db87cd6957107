# Model bench figures
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model_figures.tcl]
source [file join $here .. tcl model_chain.tcl]
set cases [file join $here cases]

# Build a ramp's codes with given hits on some codes and 40 on the rest
proc ramp_codes {special} {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        set count [expr {[dict exists $special $code] ? [dict get $special $code] : 40}]
        for {set i 0} {$i < $count} {incr i} {
            lappend codes $code
        }
    }
    return $codes
}

test density-flat {an even ramp has no DNL, INL or missing code} -body {
    set result [figures::density [ramp_codes {}]]
    list [dict get $result dnl_lsb] [dict get $result inl_lsb] [dict get $result missing_codes]
} -result {0.0 0.0 0}

test density-wide-narrow {a code of half and a code of one and a half widths} -body {
    set result [figures::density [ramp_codes {500 20 501 60}]]
    format %.3f [dict get $result dnl_lsb]
} -result 0.500

test density-double {a code of twice the width reads as 1 LSB, not 2} -body {
    set result [figures::density [ramp_codes {300 80 301 0}]]
    list [format %.3f [dict get $result dnl_lsb]] [dict get $result missing_codes]
} -result {1.000 1}

test density-missing-end {an end code with no hit is missing} -body {
    dict get [figures::density [ramp_codes {1023 0}]] missing_codes
} -result 1

test density-too-few {fewer than 32 hits a code on average fails} -body {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        lappend codes $code $code
    }
    figures::density $codes 32
} -returnCodes error -match glob -result {*fewer than 32*}

test agreement-both-orders {the largest difference, either run first} -body {
    list [figures::agreement {10 20 30} {10 23 29}] [figures::agreement {10 23 29} {10 20 30}]
} -result {3 3}

test agreement-length {runs of different length fail} -body {
    figures::agreement {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 model codes against 2*}

# Build a decision record: fall edge tau 0.1 ns, rise edge tau 0.2 ns, both at 1 mV and 10 mV
proc decision_rows {fall_tau rise_tau} {
    set fall_1 1.0
    set rise_1 1.3
    return [list \
        [list 1 -0.03 1 1.0] [list 2 0.001 0 $fall_1] \
        [list 3 -0.03 1 1.0] [list 4 0.01 0 [expr {$fall_1 - $fall_tau * log(10)}]] \
        [list 5 0.03 0 -1] [list 6 -0.001 1 $rise_1] \
        [list 7 0.03 0 0.6] [list 8 -0.01 1 [expr {$rise_1 - $rise_tau * log(10)}]]]
}

test decision-worst-edge {the slower regeneration of the two edges is taken} -body {
    set first [figures::decision [decision_rows 0.1 0.2]]
    set second [figures::decision [decision_rows 0.2 0.1]]
    list [format %.3f [dict get $first tau_ns]] [format %.3f [dict get $second tau_ns]] \
        [format %.3f [dict get $first at_1mv_ns]] [format %.3f [dict get $first floor_ns]]
} -result {0.200 0.200 1.300 0.600}

test decision-wrong-sign {a decision of the wrong sign fails} -body {
    set rows [decision_rows 0.1 0.1]
    lset rows 1 2 1
    figures::decision $rows
} -returnCodes error -match glob -result {*decision 2 gave cmp 1*}

test decision-no-edge {a small decision without a cmp edge fails} -body {
    set rows [decision_rows 0.1 0.1]
    lset rows 5 3 -1
    figures::decision $rows
} -returnCodes error -match glob -result {*no cmp edge*}

test threshold-both {thresholds after each size and sign of decision} -body {
    set result [figures::threshold {{0.003 0 -0.0003} {-0.003 1 -0.0001} {0.9 0 -0.0008} {-0.9 1 0.0004}}]
    list [dict get $result small,0] [dict get $result small,1] [dict get $result large,0] \
        [dict get $result large,1] [dict get $result small,prior] [dict get $result large,prior]
} -result {-0.0003 -0.0001 -0.0008 0.0004 0.003 0.9}

test threshold-order {the rows may come in any order} -body {
    set result [figures::threshold {{-0.9 1 0.0004} {0.9 0 -0.0008} {-0.003 1 -0.0001} {0.003 0 -0.0003}}]
    list [dict get $result small,0] [dict get $result large,1]
} -result {-0.0003 0.0004}

test threshold-missing {a missing threshold fails} -body {
    figures::threshold {{0.003 0 -0.0003} {-0.003 1 -0.0001} {0.9 0 -0.0008}}
} -returnCodes error -match glob -result {*no threshold after a large decision with cmp 1*}

test threshold-same-cmp {two priors with the same previous cmp fail} -body {
    figures::threshold {{0.003 0 -0.0003} {-0.003 0 -0.0001} {0.9 0 -0.0008} {-0.9 1 0.0004}}
} -returnCodes error -match glob -result {*two thresholds after a small decision*}

test table-garbled {a garbled record fails} -body {
    figures::read_table [file join $cases model_decision_garbled.txt] 4
} -returnCodes error -match glob -result {*garbled*}

test table-missing {a missing record fails} -body {
    figures::read_table [file join $cases no_such_record.txt] 4
} -returnCodes error -match glob -result {*no record*}

test printed-read {printed figures are read and other lines skipped} -body {
    set path [makeFile "note: a line\npower_mw = 1.25\n  lag_ns = -0.5 \nsize = 3 at 4\nnote = none\n" printed_good.log]
    figures::printed $path
} -result {power_mw 1.25 lag_ns -0.5}

test printed-names {given names, only they are read} -body {
    set path [makeFile "level = 1\nlevel = 2\npower_mw = 1.25\nlag_ns = -0.5\n" printed_names.log]
    figures::printed $path {lag_ns power_mw}
} -result {power_mw 1.25 lag_ns -0.5}

test printed-twice {a given name printed twice fails} -body {
    set path [makeFile "power_mw = 2.5\npower_mw = 2.5\n" printed_twice.log]
    figures::printed $path {power_mw}
} -returnCodes error -match glob -result {*power_mw 2 times*}

test printed-absent {a given name that is not printed fails} -body {
    set path [makeFile "power_mw = 2.5\n" printed_absent.log]
    figures::printed $path {power_mw reset_wrong}
} -returnCodes error -match glob -result {*no reset_wrong*}

test printed-garbled {a given name with a value that is not a number fails} -body {
    set path [makeFile "power_mw = 1.2.5\n" printed_garbled.log]
    figures::printed $path {power_mw}
} -returnCodes error -match glob -result {*power_mw as 1.2.5*}

test printed-missing {a missing log fails} -body {
    figures::printed [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {*no record*}

# Make the node levels that a chain with known parameters would give
proc chain_levels {frames truth} {
    set levels {}
    set previous 0.0
    set f 0
    foreach frame $frames {
        lassign $frame v code sign rate
        foreach r {0 1} {
            set read_code [expr {$r == 0 ? $code : ($code ^ 1)}]
            set side [expr {$sign ? "up" : "dn"}]
            set level 0.0
            for {set bit 4} {$bit <= 8} {incr bit} {
                if {($read_code >> $bit) & 1} {
                    set level [expr {$level + [dict get $truth $side$bit]}]
                }
            }
            set level [expr {$level + [dict get $truth ${side}_low] * ($read_code & 15) / 15.0}]
            if {!$sign} {
                set level [expr {-$level}]
            }
            set held [expr {$v + [dict get $truth s0] + [dict get $truth s2] * $v * $v
                + [dict get $truth s3] * $v ** 3 + [dict get $truth m] * $previous
                + ([dict get $truth a0] + [dict get $truth a2] * $v * $v) * $rate}]
            dict set levels $f,$r [expr {-($held - $level) / [dict get $truth u]}]
        }
        set previous $v
        incr f
    }
    return $levels
}

test chain-fit {the fit returns the chain's own parameters} -body {
    set truth [dict create s0 0.0002 s2 0.0003 s3 0.0011 m -0.0004 u 1.2 \
        up4 0.0299 up5 0.0598 up6 0.1197 up7 0.2395 up8 0.4791 up_low 0.0280 \
        dn4 0.0301 dn5 0.0597 dn6 0.1196 dn7 0.2396 dn8 0.4789 dn_low 0.0281 \
        a0 -1.5e-10 a2 -4e-11]
    set frames [chain::frames]
    set fit [chain::fit $frames [chain_levels $frames $truth]]
    set worst 0.0
    dict for {name value} $truth {
        set scale [expr {[string match a* $name] ? 1e9 : 1.0}]
        set worst [expr {max($worst, $scale * abs([dict get $fit $name] - $value))}]
    }
    expr {$worst < 1e-9}
} -result 1

test chain-levels-missing {a chain record without every read fails} -body {
    chain::levels [file join $cases model_chain_short.txt] 17
} -returnCodes error -match glob -result {*no read*}

test sign-slope-known {a threshold 3 mV lower on a rising input than on a falling one} -body {
    format %.3e [figures::sign_slope {{12e6 -0.0015} {-12e6 0.0015}} 0.0]
} -result 1.250e-10

test sign-slope-lag {the chain's lag is taken off} -body {
    format %.3e [figures::sign_slope {{12e6 -0.0015} {-12e6 0.0015}} 1e-10]
} -result 2.500e-11

test sign-slope-order {a falling row first fails} -body {
    figures::sign_slope {{-12e6 0.0015} {12e6 -0.0015}} 0.0
} -returnCodes error -match glob -result {*needs a rising slope*}

test sign-slope-short {a record with one row fails} -body {
    figures::sign_slope {{12e6 -0.0015}} 0.0
} -returnCodes error -match glob -result {*1 rows, not 2*}

cleanupTests
