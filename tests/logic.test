# Logic bench summary tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic_bench.tcl]
set cases [file join $here cases]

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench_summary {name} {
    logic_bench::summary [case_text $name] failures check
}

proc reset_summary {name} {
    logic_bench::summary [case_text $name] reset_unknowns unknown
}

# Build a bench log from rule counts in the given order
proc bench_log {rules total} {
    set lines {}
    foreach {rule count} $rules {
        lappend lines "check $rule $count"
    }
    lappend lines "failures = $total" {tb/sar_ctrl_tb.sv:352: $finish called at 1 (1fs)}
    return [join $lines \n]
}

# Counts
test bench-pass "a clean bench log gives no failures over thirteen rules" -body {
    set result [bench_summary logic_bench_pass.txt]
    list [dict get $result total] [dict size [dict get $result rules]]
} -result {0 13}

test bench-failures "the failures are counted, with their rules" -body {
    set result [bench_summary logic_bench_failures.txt]
    list [dict get $result total] [dict get $result rules ramp_codes] [dict get $result rules dac_bits]
} -result {9 4 5}

test bench-orders "the total is the same with the rules in either order" -body {
    list [dict get [logic_bench::summary [bench_log {ramp_codes 2 dac_bits 7} 9] failures check] total] \
        [dict get [logic_bench::summary [bench_log {dac_bits 7 ramp_codes 2} 9] failures check] total]
} -result {9 9}

test reset-pass "a clean reset log gives no unknowns" -body {
    dict get [reset_summary logic_reset_pass.txt] total
} -result 0

test reset-unknowns "unknown outputs are counted, detail lines aside" -body {
    set result [reset_summary logic_reset_unknowns.txt]
    list [dict get $result total] [dict get $result rules asserted] [dict get $result rules released]
} -result {208 2 202}

# Broken logs
test bench-fatal "a bench stopped by a fatal error has no summary and fails" -body {
    bench_summary logic_bench_fatal.txt
} -returnCodes error -result "logic_bench: no failures line"

test bench-garbled "a summary that is not a count fails" -body {
    bench_summary logic_bench_garbled.txt
} -returnCodes error -result "logic_bench: failures is not a count: failures = 0x"

test bench-negative "a negative summary fails" -body {
    logic_bench::summary [bench_log {ramp_codes 0} -1] failures check
} -returnCodes error -result "logic_bench: failures is not a count: failures = -1"

test bench-sum "a summary that its rules do not add up to fails" -body {
    bench_summary logic_bench_sum.txt
} -returnCodes error -result "logic_bench: failures = 5, but its check lines add up to 6"

test bench-twice "a second summary fails" -body {
    logic_bench::summary "[bench_log {ramp_codes 1} 1]\nfailures = 0" failures check
} -returnCodes error -result "logic_bench: failures is given twice"

test bench-unfinished "a log that did not end through \$finish fails" -body {
    bench_summary logic_bench_unfinished.txt
} -returnCodes error -result "logic_bench: the bench did not end through \$finish"

test bench-no-rules "a summary without its rules fails" -body {
    logic_bench::summary [bench_log {} 0] failures check
} -returnCodes error -result "logic_bench: no check lines under failures"

test reset-garbled "a rule that is not a count fails" -body {
    reset_summary logic_reset_garbled.txt
} -returnCodes error -result "logic_bench: garbled unknown line: unknown held some"

test reset-missing "a bench log read as the reset log fails" -body {
    reset_summary logic_bench_pass.txt
} -returnCodes error -result "logic_bench: no reset_unknowns line"

# Simulation
set work [makeDirectory logic_work]

test simulate-runs "a bench that ends through \$finish returns its log" -body {
    set source [makeFile {module good; initial begin $display("failures = 0"); $finish; end endmodule} good.sv $work]
    set text [logic_bench::simulate $work good [list $source] {}]
    regexp -line {^failures = 0$} $text
} -result 1

test simulate-top "only the bench's own module is elaborated" -body {
    set source [makeFile {
        module alone; initial begin $display("failures = 0"); $finish; end endmodule
        module other; initial $fatal(1, "other top elaborated"); endmodule
    } alone.sv $work]
    set text [logic_bench::simulate $work alone [list $source] {}]
    list [regexp -line {^failures = 0$} $text] [string match "*other top*" $text]
} -result {1 0}

test simulate-no-top "a bench without its module fails to compile" -body {
    set source [makeFile {module other; initial $finish; endmodule} missing.sv $work]
    logic_bench::simulate $work missing [list $source] {}
} -returnCodes error -result "logic_bench: missing does not compile, see [file join $work missing.compile.log]"

test simulate-compile "a compile error fails" -body {
    set source [makeFile {module broken; initial begin $display("x") end endmodule} broken.sv $work]
    logic_bench::simulate $work broken [list $source] {}
} -returnCodes error -result "logic_bench: broken does not compile, see [file join $work broken.compile.log]"

test simulate-crash "a fatal stop of vvp fails" -body {
    set source [makeFile {module fatal; initial $fatal(1, "stopped"); endmodule} fatal.sv $work]
    logic_bench::simulate $work fatal [list $source] {}
} -returnCodes error -result "logic_bench: fatal stopped with an error, see [file join $work fatal.log]"

test main-failure "the command exits nonzero when a bench does not compile" -setup {
    set saved $logic_bench::benches
    makeFile {module broken; initial begin $display("x") end endmodule} broken.sv $work
    set logic_bench::benches [list broken [list sources [list [file join $work broken.sv]] \
        plusargs {} figure failures prefix check]]
} -body {
    logic_bench::main [list $work]
} -cleanup {
    set logic_bench::benches $saved
} -result 1 -output "running broken in $work\n" -errorOutput "logic_bench: broken does not compile, see [file join $work broken.compile.log]\n"

test main-no-folder "the command needs a folder" -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    logic_bench::main {}
} -cleanup {
    array set env $saved
} -result 1 -errorOutput "usage: tclsh tcl/logic_bench.tcl \[DIR\] (or set SIGNOFF_DIR)\n"

removeDirectory logic_work
cleanupTests
