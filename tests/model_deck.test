# Model block decks
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model_deck.tcl]
source [file join $here .. tcl model_chain.tcl]
set cases [file join $here cases]
set library [file join $cases model_kit_cells.spice]

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test stdcells-used {only the kit cells that the text uses are copied} -body {
    set out [model_deck::stdcells "xa a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2" $library]
    list [regexp -all {\.subckt} $out] [string match *buf_2* $out] [string match *inv_2* $out]
} -result {1 1 0}

test stdcells-missing {a cell the library lacks fails} -body {
    model_deck::stdcells "xa a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1" $library
} -returnCodes error -match glob -result {*nand2_1 is not in*}

test check-error {an error line in an ngspice log fails} -body {
    model_deck::check [file join $cases model_ngspice_error.log]
} -returnCodes error -match glob -result {*no such vector*}

test check-clean {a clean log passes} -body {
    model_deck::check [file join $cases model_ngspice_clean.log]
} -result {}

test inline-missing {a missing include fails} -body {
    model_deck::inline ".include \$ROOT/no_such_file.inc" $cases
} -returnCodes error -match glob -result {*missing include*}

test inline-root {includes are put in place with the root mapped} -body {
    set text [model_deck::inline ".include \$ROOT/model_kit_cells.spice\nr1 a b 1k" $cases]
    list [regexp -all {\.subckt} $text] [string match "*r1 a b 1k*" $text]
} -result {2 1}

# Join continuation lines and return the fields of the first line that starts with word
proc card {text word} {
    set joined [regsub -all {\n\+} $text " "]
    foreach line [split $joined \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $word} {
            return $fields
        }
    }
    error "no $word line"
}

set core_text [slurp [file join $here .. cells sar_core.spice]]
set chain_text [chain::deck [chain::frames]]

test chain-core-ports {the chain deck connects every sar_core port, the clock and cmp_en in place} -body {
    set ports [lrange [card $core_text .subckt] 2 end]
    set nodes [lrange [card $chain_text xcore] 1 end-1]
    list [expr {[llength $ports] == [llength $nodes]}] [lindex $nodes [lsearch $ports clk]] \
        [lindex $nodes [lsearch $ports cmp_en]]
} -result {1 clk cmp_en}

test chain-core-ports-short {a sar_core with one port fewer does not match the deck} -body {
    set ports [lrange [card [string map {" cmp_en" ""} $core_text] .subckt] 2 end]
    expr {[llength $ports] == [llength [lrange [card $chain_text xcore] 1 end-1]]}
} -result 0

test chain-clock-cleared {the chain deck gives the comparator clock flip-flop one falling edge with cmp_en low} -body {
    list [join [card $chain_text vcmp_en]] [join [card $chain_text vclk]]
} -result {{vcmp_en cmp_en 0 0} {vclk clk 0 pwl(0 {vdd} {edge} 0)}}

test check-gmin {a gmin stepping that a later method completes passes} -body {
    model_deck::check [file join $cases model_ngspice_gmin.log]
} -result {}

test check-source {a failed source stepping fails} -body {
    model_deck::check [file join $cases model_ngspice_source.log]
} -returnCodes error -match glob -result {*source stepping failed*}

test check-measure {a failed measure fails unless it may fail} -body {
    model_deck::check [file join $cases model_ngspice_meas.log]
} -returnCodes error -match glob -result {*t_clock*failed*}

test check-measure-allowed {the measures named may fail} -body {
    model_deck::check [file join $cases model_ngspice_meas.log] {t_clock node}
} -result {}

test check-measure-other {a measure not named still fails} -body {
    model_deck::check [file join $cases model_ngspice_meas.log] {t_clock}
} -returnCodes error -match glob -result {*node find*failed*}

test settings-all {the settings of a command bench come back by name} -setup {
    set saved [array get env]
    foreach {name value} {SIGNOFF_DIR /tmp/run SIGNOFF_HEADER /tmp/run/header.spice
            SIGNOFF_NETLIST /tmp/run/cells.spice SIGNOFF_CORNER ss_hot PDK_ROOT /opt/kit} {
        set env($name) $value
    }
} -body {
    set settings [model_deck::settings bench]
    list [dict get $settings folder] [dict get $settings corner] [dict get $settings header] \
        [dict get $settings library]
} -cleanup {
    array unset env
    array set env $saved
} -result {/tmp/run ss_hot /tmp/run/header.spice /opt/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}

test settings-missing {a missing setting fails with the bench's name} -setup {
    set saved [array get env]
    foreach {name value} {SIGNOFF_DIR /tmp/run SIGNOFF_HEADER /tmp/run/header.spice
            SIGNOFF_CORNER tt PDK_ROOT /opt/kit} {
        set env($name) $value
    }
    unset -nocomplain env(SIGNOFF_NETLIST)
} -body {
    model_deck::settings bench
} -cleanup {
    array unset env
    array set env $saved
} -returnCodes error -result {bench: SIGNOFF_NETLIST is not set}

cleanupTests
