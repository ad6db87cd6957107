# spectrum
package require Tcl 8.6

namespace eval spectrum {
    namespace export read_record read_header bin_power amplitude total_power fold sndr hd
}

# Read the samples of a record, one a line, from one column (the last by default)
proc spectrum::read_record {path {column end}} {
    if {![file isfile $path]} {
        error "spectrum: no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set value [lindex [regexp -all -inline {\S+} $line] $column]
        if {![string is double -strict $value] || [catch {expr {double($value)}} value]
                || !(abs($value) < 1e300)} {
            error "spectrum: $path line $number is not a sample: $line"
        }
        lappend samples $value
    }

    if {[llength $samples] == 0} {
        error "spectrum: $path holds no samples"
    }
    return $samples
}

# Read the "# key value" lines of a record into a dict
proc spectrum::read_header {path} {
    if {![file isfile $path]} {
        error "spectrum: no record at $path"
    }
    set channel [open $path r]
    set header {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*#\s*(\S+)\s+(.*\S)\s*$} $line -> key value]} {
            dict set header $key $value
        }
    }
    close $channel
    return $header
}

# Check a bin against the record length
proc spectrum::check_bin {samples bin} {
    set count [llength $samples]
    if {$count < 8} {
        error "spectrum: record of $count samples is too short"
    }
    if {![string is integer -strict $bin] || $bin < 1 || 2 * $bin >= $count} {
        error "spectrum: bin $bin is outside 1 to [expr {$count / 2 - 1}]"
    }
}

# Fold bin n*bin of an N-point record into the first Nyquist zone
proc spectrum::fold {order bin count} {
    set folded [expr {($order * $bin) % $count}]
    if {2 * $folded > $count} {
        set folded [expr {$count - $folded}]
    }
    return $folded
}

# Mean-square power of one bin, DC removed first (Goertzel)
proc spectrum::bin_power {samples bin} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set coefficient [expr {2.0 * cos(2.0 * acos(-1) * $bin / $count)}]
    set s1 0.0
    set s2 0.0
    foreach x $samples {
        set s0 [expr {$x - $mean + $coefficient * $s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    set magnitude [expr {$s1 * $s1 + $s2 * $s2 - $coefficient * $s1 * $s2}]

    # DC and Nyquist bins have no mirror image
    set scale [expr {($bin == 0 || 2 * $bin == $count) ? 1.0 : 2.0}]
    return [expr {$scale * $magnitude / double($count) / $count}]
}

# Peak amplitude of the tone in one bin
proc spectrum::amplitude {samples bin} {
    check_bin $samples $bin
    return [expr {sqrt(2.0 * [bin_power $samples $bin])}]
}

# Mean-square power of the record without its DC (Parseval)
proc spectrum::total_power {samples} {
    set count [llength $samples]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set sum 0.0
    foreach x $samples {
        set sum [expr {$sum + ($x - $mean) ** 2}]
    }
    return [expr {$sum / $count}]
}

# Signal to noise and distortion in dB
proc spectrum::sndr {samples bin} {
    check_bin $samples $bin
    set signal [bin_power $samples $bin]
    set rest [expr {[total_power $samples] - $signal}]
    if {$signal <= 0.0 || $rest <= 0.0} {
        error "spectrum: SNDR is undefined, tone power $signal, remainder $rest"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# Harmonic of the given order in dBc, folded by the sampling
proc spectrum::hd {samples bin order} {
    check_bin $samples $bin
    set folded [fold $order $bin [llength $samples]]
    if {$folded == 0 || $folded == $bin} {
        error "spectrum: harmonic $order of bin $bin folds onto bin $folded"
    }
    set signal [bin_power $samples $bin]
    set harmonic [bin_power $samples $folded]
    if {$signal <= 0.0 || $harmonic <= 0.0} {
        error "spectrum: HD$order is undefined, tone power $signal, harmonic power $harmonic"
    }
    return [expr {10.0 * log10($harmonic / $signal)}]
}

# Post of the sampler tone testbench
proc spectrum::main {arguments} {
    if {[llength $arguments] > 0} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) sampler_tone.txt]
    } else {
        error "usage: tclsh spectrum.tcl ?record?"
    }

    puts "reading $path"
    set header [read_header $path]
    foreach key {tone_bin input_peak} {
        if {![dict exists $header $key]} {
            error "spectrum: $path has no '# $key' line"
        }
    }
    set bin [expr {int([dict get $header tone_bin])}]

    # Read the top difference and report what the loop left at node X
    if {[dict exists $header columns]} {
        set columns [dict get $header columns]
        foreach name {top node} {
            if {$name ni $columns} {
                error "spectrum: $path has no '$name' column"
            }
        }
        set samples [read_record $path [lsearch -exact $columns top]]
        set largest 0.0
        foreach x [read_record $path [lsearch -exact $columns node]] {
            set largest [expr {max($largest, abs($x))}]
        }
        puts [format "node_mv = %.4f" [expr {1e3 * $largest}]]
    } else {
        set samples [read_record $path]
    }
    puts "[llength $samples] samples, tone in bin $bin"

    puts [format "sndr_db = %.2f" [sndr $samples $bin]]
    puts [format "hd2_dbc = %.2f" [hd $samples $bin 2]]
    puts [format "hd3_dbc = %.2f" [hd $samples $bin 3]]
    puts [format "gain = %.4f" [expr {[amplitude $samples $bin] / [dict get $header input_peak]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
