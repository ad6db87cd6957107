# Tests of the offset groups
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl offset_groups.tcl]

# A small netlist with one device of several groups
set netlist {* test cells
.subckt comparator cmpp cmpn vcmc ph1e_b conn_b clk_cmp ibias outp outn vdd vss
xpair_p amp_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.6 nf=4
xneutral_p amp_p gate_p amp_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
xinput_p drain_p amp_p common vss sky130_fd_pr__nfet_01v8 w=4 l=0.3
+ nf=2
xload_p1 vdd load_p1 vss sky130_fd_pr__res_high_po_1p41 l=22.82 mult=2
xsense_p latch_p vss vss vdd vdd set_p sky130_fd_sc_hd__inv_1
.ends
.subckt sampler vinp cmpp
xin vinp ph1 cmpp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
xtop dacp vcm sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 mult=512 m=512
.control
echo "offset_mv = $&x"
.endc
}

# The mult of the named instance in a muted text
proc mult_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name && [regexp {mult=(\S+)} $line -> value]} {
            return [format %g $value]
        }
    }
    return none
}

# Write a log and read its offset
proc offset_of {text} {
    set path [makeFile $text run.log]
    offset_groups::read_offset $path
}

test group-pair "an LVT device on the preamp gate is the pair" -body {
    offset_groups::group_of sky130_fd_pr__nfet_01v8_lvt {amp_n gate_p tail vss}
} -result pair

test group-neutral "a standard device on the preamp gate is the neutralisation" -body {
    offset_groups::group_of sky130_fd_pr__nfet_01v8 {amp_p gate_p amp_p vss}
} -result neutral

test group-latch "the latch input and the cross-coupled devices differ by their gate" -body {
    list [offset_groups::group_of sky130_fd_pr__nfet_01v8 {drain_p amp_p common vss}] \
        [offset_groups::group_of sky130_fd_pr__pfet_01v8 {latch_p latch_n vdd vdd}]
} -result {latch_input cross}

test group-output "a device on an output latch net is the output group" -body {
    offset_groups::group_of sky130_fd_pr__pfet_01v8 {outp set_n vdd vdd}
} -result output

test group-unknown "a device on no known net fails" -body {
    offset_groups::group_of sky130_fd_pr__nfet_01v8 {a b c vss}
} -returnCodes error -match glob -result {*no group*}

test census "every instance is counted in its group, a kit cell's devices with its caller" -body {
    set counts [offset_groups::census $netlist]
    lmap group {pair neutral latch_input loads output sampler bench} {dict get $counts $group}
} -result {1 1 1 1 1 1 1}

test mute-kept "a kept group keeps its mult and the others are scaled" -body {
    set text [offset_groups::mute $netlist {pair}]
    list [string match "*xpair_p amp_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.6 nf=4\n*" $text] \
        [mult_of $text xneutral_p] [mult_of $text xinput_p] [mult_of $text xload_p1] [mult_of $text xtop] \
        [mult_of $text X0]
} -result {1 1e+12 1e+12 2e+12 5.12e+14 1e+12}

test mute-all "with every group kept nothing is scaled" -body {
    set text [offset_groups::mute $netlist $offset_groups::groups]
    list [mult_of $text xpair_p] [mult_of $text xload_p1] [mult_of $text xtop]
} -result {none 2 512}

test mute-control "the control block passes unchanged" -body {
    string match {*echo "offset_mv = $&x"*} [offset_groups::mute $netlist {}]
} -result 1

test mute-unknown "an unknown group fails" -body {
    offset_groups::mute $netlist {pairs}
} -returnCodes error -result "offset_groups: no group pairs"

test read-value "the offset is read with its sign and scale" -body {
    list [offset_of "offset_mv = -1.25\noffset_bracket_mv = 0.039\n"] \
        [offset_of "offset_mv = 2.5e-1\noffset_bracket_mv = 0.039\n"]
} -result {-1.25 0.25}

test read-missing "a missing log fails" -body {
    offset_groups::read_offset [file join [temporaryDirectory] nothing.log]
} -returnCodes error -match glob -result {*no log at*}

test read-none "a log without an offset fails" -body {
    offset_of "offset_bracket_mv = 0.039\n"
} -returnCodes error -match glob -result {*holds 0 offset lines*}

test read-twice "a log with two offsets fails" -body {
    offset_of "offset_mv = 1\noffset_mv = 2\noffset_bracket_mv = 0.039\n"
} -returnCodes error -match glob -result {*holds 2 offset lines*}

test read-garbled "a garbled offset fails" -body {
    offset_of "offset_mv = 1.2.3\noffset_bracket_mv = 0.039\n"
} -returnCodes error -match glob -result {*not a threshold*}

test read-edge "an offset at the end of the search window fails" -body {
    offset_of "offset_mv = 39.98\noffset_bracket_mv = 0.039\n"
} -returnCodes error -match glob -result {*not a threshold*}

test read-open "an open bracket fails" -body {
    offset_of "offset_mv = 1\noffset_bracket_mv = 0.078\n"
} -returnCodes error -match glob -result {*does not close its bracket*}

cleanupTests
