# Bit-8 trial bench
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here model_deck.tcl]
source [file join $here bit8.tcl]

set root [file dirname $here]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "bit8: $name is not set"
        exit 1
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set corner $env(SIGNOFF_CORNER)
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Take the bridge delays given to the run
# A later .param wins in ngspice, so each one given is set again at the end of the deck.
set overrides ""
foreach name [lsort [array names env SIGNOFF_TCO_*]] {
    set parameter [string tolower [string range $name 8 end]]
    append overrides ".param $parameter=$env($name)\n"
    puts "bit8: $parameter = $env($name)"
}

# Write a deck from a body text and run it in its own folder
proc convert {name text} {
    global folder header netlist root library overrides
    set run [file join $folder $name]
    file mkdir $run
    set body [file join $run body.sp]
    set channel [open $body w]
    puts -nonewline $channel [string map [list "\n.end" "\n$overrides.end"] $text]
    close $channel
    model_deck::write $body [file join $run deck.sp] $header $netlist $root $library
    set start [clock milliseconds]
    puts "bit8: converting $name at $::corner"
    model_deck::run [file join $run deck.sp] $run run.log
    puts [format "bit8: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [linearity::read_codes [file join $run codes.txt]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[catch {
    # Fit the line of the conversion row's eight inputs
    set pairs [convert line [read_text [file join $root benches convert.sp]]]
    if {[llength $pairs] != 8} {
        error "bit8: [llength $pairs] codes of the conversion row, 8 expected"
    }
    set summary [linearity::summary $pairs]
    set line [linearity::fit $pairs]
    puts [format "bit8: line %.3f codes/V, %.3f at zero, conversion row error %.3f LSB" \
        [dict get $line gain] [dict get $line offset] [dict get $summary error_lsb]]

    # Place the trial inputs and convert them
    set inputs [bit8::inputs $line]
    set values [list [lindex $inputs 0] {*}$inputs]
    set assignments {}
    set index 0
    foreach value $values {
        lappend assignments [format "in%d=%.6f" $index $value]
        incr index
    }
    set body [read_text [file join $root benches bit8_trial.sp]]
    if {[regsub -line -all {^\.param in0=.*$} $body ".param [join $assignments]" body] != 1} {
        error "bit8: benches/bit8_trial.sp has no single .param line of its inputs"
    }
    set trials [convert trial $body]
    set error [bit8::error_lsb $trials $line]
    foreach pair $trials {
        lassign $pair input code
        puts [format "input %+.5f V  code %4d  line %8.2f" $input $code \
            [expr {[dict get $line offset] + [dict get $line gain] * $input}]]
    }
} message]} {
    puts stderr $message
    exit 1
}

puts [format "line_error_lsb = %.3f" [dict get $summary error_lsb]]
puts [format "error_lsb = %.3f" $error]
