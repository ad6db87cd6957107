# Generated netlist tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cells [file join $here .. cells]

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test cdac-drivers-current "the DAC driver blocks match their generator" -setup {
    set copy [makeFile "" cdac_half_regenerated.spice]
} -body {
    exec [info nameofexecutable] [file join $cells cdac_half_drivers.tcl] \
        [file join $cells cdac_half.spice] $copy
    expr {[slurp $copy] eq [slurp [file join $cells cdac_half.spice]]}
} -cleanup {
    removeFile cdac_half_regenerated.spice
} -result 1

cleanupTests
