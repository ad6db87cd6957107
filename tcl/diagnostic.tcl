# Diagnostic transfer decks

# The two decks of the bow search are derived from the cells at run time and written to
# build/diagnostic, so they follow every change of the converter. One replaces the
# comparator input by a linear 87 fF on each node, the other the ph2 gates by ideal
# switches. Neither is a product netlist.

namespace eval diagnostic {}

# Replace each pattern once; a pattern missing or found twice fails
proc diagnostic::rewrite {text pairs} {
    foreach {pattern replacement} $pairs {
        set count [regexp -all -- ***=$pattern $text]
        if {$count != 1} {
            error "diagnostic: '$pattern' found $count times, once expected"
        }
        set at [string first $pattern $text]
        set text [string replace $text $at [expr {$at + [string length $pattern] - 1}] $replacement]
    }
    return $text
}

proc diagnostic::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc diagnostic::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Comparator fed by ideal copies of its nodes, which see a linear 87 fF and the ph1e switch
proc diagnostic::linear_core {core} {
    rewrite $core {
        {.subckt sar_core } {.subckt sar_core_linear }
        {.ends sar_core} {.ends sar_core_linear}
        {xcompare cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd vss comparator}
        {xcompare copy_p copy_n vcmc vdd vss clk_cmp ibias outp outn vdd vss comparator
ecopy_p copy_p 0 cmpp 0 1
ecopy_n copy_n 0 cmpn 0 1
cnode_p cmpp vss 87f
cnode_n cmpn vss 87f
xnode_p cmpp ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnode_n cmpn ph1e_b vcmc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16}
    }
}

# Sampler whose ph2 gates are ideal switches, and a core that uses it
proc diagnostic::ideal_ph2_core {sampler core} {
    set sampler [rewrite $sampler {
        {.subckt sampler } {.subckt sampler_ideal_ph2 }
        {.ends} {.ends sampler_ideal_ph2
.model ideal_gate sw(vt=0.9 vh=0.1 ron=1k roff=1e12)}
    }]
    set kept {}
    set seen {}
    foreach line [split $sampler \n] {
        switch -glob -- $line {
            "xdacpn *" {lappend kept "sdacp dacp bp ph2 0 ideal_gate"; lappend seen xdacpn}
            "xdacnn *" {lappend kept "sdacn dacn bn ph2 0 ideal_gate"; lappend seen xdacnn}
            "xdacpp *" {lappend seen xdacpp}
            "xdacnp *" {lappend seen xdacnp}
            default {lappend kept $line}
        }
    }
    if {[lsort $seen] ne {xdacnn xdacnp xdacpn xdacpp}} {
        error "diagnostic: the sampler has not exactly four ph2 gate lines ([lsort $seen])"
    }
    set core [rewrite $core {
        {.subckt sar_core } {.subckt sar_core_ideal_ph2 }
        {.ends sar_core} {.ends sar_core_ideal_ph2}
        { vdd vss sampler} { vdd vss sampler_ideal_ph2}
    }]
    return "[join $kept \n]\n$core"
}

# Conversion include and transfer deck for a core
proc diagnostic::decks {root variant core_text} {
    set out [file join $root build diagnostic]
    file mkdir $out
    write_file [file join $out sar_core_$variant.spice] $core_text
    set conversion [rewrite [read_file [file join $root benches conversion.inc]] [list \
        {$ROOT/cells/sar_core.spice} "\$ROOT/build/diagnostic/sar_core_$variant.spice" \
        " cmp vdd 0 sar_core\n" " cmp vdd 0 sar_core_$variant\n"]]
    write_file [file join $out conversion_$variant.inc] $conversion
    set transfer [rewrite [read_file [file join $root benches transfer.sp]] [list \
        {$ROOT/benches/conversion.inc} "\$ROOT/build/diagnostic/conversion_$variant.inc"]]
    write_file [file join $out transfer_$variant.sp] $transfer
    puts "diagnostic: wrote $out/transfer_$variant.sp"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        set core [diagnostic::read_file [file join $root cells sar_core.spice]]
        set sampler [diagnostic::read_file [file join $root cells sampler.spice]]
        diagnostic::decks $root linear [diagnostic::linear_core $core]
        diagnostic::decks $root ideal_ph2 [diagnostic::ideal_ph2_core $sampler $core]
    } message]} {
        puts stderr $message
        exit 1
    }
}
