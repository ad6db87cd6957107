# Conversion bench
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here model_deck.tcl]
source [file join $here bit8.tcl]
source [file join $here sine_fit.tcl]
source [file join $here model_figures.tcl]

set root [file dirname $here]
set settings [model_deck::settings convert]
dict with settings {}

# Take the rate and bridge delays given to the run
# A later .param wins in ngspice, so each one given is set again at the end of the deck.
# A run given trials = 0 converts the row alone.
set overrides ""
set rate 5e6
set wanted 1
if {[info exists env(SIGNOFF_TRIALS)]} {
    set wanted $env(SIGNOFF_TRIALS)
    if {![string is double -strict $wanted]} {
        puts stderr "convert: trials $wanted is not a number"
        exit 1
    }
}
foreach name [lsort [array names env SIGNOFF_*]] {
    set parameter [string tolower [string range $name 8 end]]
    if {$parameter eq "rate" || [string match tco_* $parameter]} {
        append overrides ".param $parameter=$env($name)\n"
        puts "convert: $parameter = $env($name)"
        if {$parameter eq "rate"} {
            set rate $env($name)
        }
    }
}
if {![string is double -strict $rate] || $rate <= 0} {
    puts stderr "convert: rate $rate is not a rate"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a deck from a body text and run it in its own folder
proc convert {name text} {
    global folder header netlist root library overrides
    set run [file join $folder $name]
    file mkdir $run
    set body [file join $run body.sp]
    if {![regsub {\n\.end\s*$} $text "\n$overrides.end\n" text]} {
        error "convert: the $name deck does not close with .end"
    }
    set channel [open $body w]
    puts -nonewline $channel $text
    close $channel
    model_deck::write $body [file join $run deck.sp] $header $netlist $root $library
    set start [clock milliseconds]
    puts "convert: converting $name at $::corner"
    # A comparator clock that the flip-flop misses, as at 10 MS/s with slow logic, leaves
    # its residue unread, and the codes still judge the conversion.
    model_deck::run [file join $run deck.sp] $run run.log {t_clock node}
    puts [format "convert: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $run
}

if {[catch {
    # Convert the row's eight inputs and fit their line
    set run [convert row [read_text [file join $root benches convert.sp]]]
    set pairs [linearity::read_codes [file join $run codes.txt]]
    if {[llength $pairs] != 8} {
        error "convert: [llength $pairs] codes of the row, 8 expected"
    }
    foreach pair $pairs {
        puts [format "input %+.4f V  code %4d" {*}$pair]
    }
    set result [linearity::summary $pairs]
    set line [linearity::fit $pairs]
    set timing [figures::printed [file join $run run.log] \
        {power_mw reset_wrong ph2_to_rst_ns rejoin_to_sign_ns lines_to_bit8_ns}]
    set power [dict get $timing power_mw]
    set reset [dict get $timing reset_wrong]
    set timing [dict remove $timing power_mw reset_wrong]

    # Convert the moving tone and the bit-8 trial inputs placed from the line
    # Both are 5 MS/s rows, so a run at another rate stops after the row.
    set trials [expr {$rate == 5e6 && $wanted != 0}]
    if {$trials} {
        set inputs [bit8::inputs $line]
        set assignments {}
        set index 0
        foreach value [list [lindex $inputs 0] {*}$inputs] {
            lappend assignments [format "in%d=%.6f" $index $value]
            incr index
        }
        set body [read_text [file join $root benches trials.sp]]
        if {[regsub -line -all {^\.param in0=.*$} $body ".param [join $assignments]" body] != 1} {
            error "convert: benches/trials.sp has no single .param line of its held inputs"
        }
        set run [convert trials $body]
        set frames [sine_fit::read_record [file join $run codes.txt]]
        if {[llength $frames] != 16} {
            error "convert: [llength $frames] trial frames, 16 expected"
        }

        # Judge frames 1 to 8 against the row's line
        set held {}
        foreach row [lrange $frames 0 7] {
            lassign $row frame input code
            lappend held [list $input $code]
            puts [format "trial frame %d  input %+.5f V  code %4d  line %8.2f" $frame $input $code \
                [expr {[dict get $line offset] + [dict get $line gain] * $input}]]
        }
        set bit8_error [bit8::error_lsb $held $line]

        # Fit the tone of frames 9 to 16
        set tone [sine_fit::summary [lrange $frames 8 15] 3 8]
        foreach row [lrange $frames 8 15] fitted [dict get $tone fitted_codes] {
            lassign $row frame input code
            puts [format "tone frame %d  input %+.5f V  code %4d  fit %8.2f" $frame $input $code $fitted]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

puts [format "reset_wrong = %d" $reset]
puts [format "power_mw = %.5f" $power]
puts [format "error_lsb = %.3f" [dict get $result error_lsb]]
puts [format "gain_error_pct = %.2f" [dict get $result gain_error_pct]]
puts [format "offset_lsb = %.2f" [dict get $result offset_lsb]]
dict for {name value} $timing {
    puts [format "%s = %.3f" $name $value]
}
if {$trials} {
    puts [format "moving_error_lsb = %.3f" [dict get $tone error_lsb]]
    puts [format "moving_sign_errors = %d" [dict get $tone sign_errors]]
    puts [format "moving_gain_codes_per_v = %.2f" [dict get $tone gain_codes_per_v]]
    puts [format "moving_phase_lag_deg = %.3f" [dict get $tone phase_lag_deg]]
    puts [format "bit8_error_lsb = %.3f" $bit8_error]
}
