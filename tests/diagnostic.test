# Diagnostic deck tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl diagnostic.tcl]

set core ".subckt sar_core a b\nxsample vinp vinn dacp dacn cmpp cmpn ph1_t ph1_b ph2_t ph2_b vdd vss sampler\nxcompare cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd vss comparator\n.ends sar_core\n"
set sampler ".subckt sampler a\nxinpn vinp ph1 bp vss nfet\nxdacpn dacp ph2 bp vss nfet\nxdacpp dacp ph2_b bp vdd pfet\nxdacnn dacn ph2 bn vss nfet\nxdacnp dacn ph2_b bn vdd pfet\n.ends\n"

test diag-1.1 {linear core feeds the comparator from copies} -body {
    set text [diagnostic::linear_core $core]
    list [regexp {xcompare copy_p copy_n vcmc vdd vss} $text] [regexp {cnode_p cmpp vss 87f} $text] [regexp {\.ends sar_core_linear} $text]
} -result {1 1 1}

test diag-1.2 {a changed comparator line fails} -body {
    diagnostic::linear_core [string map {"conn_b clk_cmp" "clk_cmp"} $core]
} -returnCodes error -match glob -result {*found 0 times*}

test diag-1.3 {a pattern found twice fails} -body {
    diagnostic::rewrite "ab ab" {ab cd}
} -returnCodes error -match glob -result {*found 2 times*}

test diag-2.1 {ideal ph2 core drops the pmos and keeps one switch a side} -body {
    set text [diagnostic::ideal_ph2_core $sampler $core]
    list [regexp -all {ideal_gate\n} $text] [regexp {xdacpp|xdacnp} $text] [regexp {sampler_ideal_ph2\n} $text]
} -result {2 0 1}

test diag-2.2 {a sampler without its ph2 gates fails} -body {
    diagnostic::ideal_ph2_core [string map {xdacnn xother} $sampler] $core
} -returnCodes error -match glob -result {*four ph2 gate lines*}

test diag-2.3 {literal patterns with dots and dollars} -body {
    diagnostic::rewrite {.include $ROOT/x.inc} [list {$ROOT/x.inc} {$ROOT/y.inc}]
} -result {.include $ROOT/y.inc}

cleanupTests
