# Transfer bow plot

# Generates doc/transfer_bow.png: the distance of each continuous code from the
# corner's own best-fit line, from the residue records of the transfer runs.
# Usage: tclsh tcl/plot_transfer.tcl RUNS PNG CORNER ...
# where RUNS/CORNER/residue.txt is the record of one run.

source [file join [file dirname [info script]] residue.tcl]

namespace eval plot {}

# Pair each input with its distance from the best-fit line, in LSB
proc plot::bow_points {records} {
    set pairs [residue::fine $records]
    set line [linearity::fit $pairs]
    if {[dict get $line gain] <= 0} {
        error "plot: fitted gain [dict get $line gain] codes/V is not positive"
    }
    return [lmap pair $pairs residual [linearity::residuals $pairs $line] {
        list [lindex $pair 0] $residual
    }]
}

proc plot::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tcl/plot_transfer.tcl RUNS PNG CORNER ..."
        exit 1
    }
    set corners [lassign $argv runs png]
    set data [file join [file dirname [file dirname [file normalize [info script]]]] build plots]
    file mkdir $data

    # Write one data file a corner
    set curves {}
    if {[catch {
        foreach corner $corners {
            puts "plot_transfer: reading $corner"
            set records [residue::read_record [file join $runs $corner residue.txt]]
            set rows [lmap point [plot::bow_points $records] {format "%.5f %.4f" {*}$point}]
            set path [file join $data transfer_$corner.dat]
            plot::write_file $path "[join $rows \n]\n"
            lappend curves "'$path' using 1:2 with linespoints title '$corner'"
        }
    } message]} {
        puts stderr $message
        exit 1
    }

    # Draw them with gnuplot
    set script [join [list \
        "set terminal pngcairo size 800,480 font ',11' noenhanced" \
        "set output '$png'" \
        "set xlabel 'differential input (V)'" \
        "set ylabel 'distance from best-fit line (LSB)'" \
        "set yrange \[-0.4:0.4\]" \
        "set grid" \
        "set key outside right" \
        "plot [join $curves {, }]"] \n]
    plot::write_file [file join $data transfer.gp] "$script\n"
    if {[catch {exec gnuplot [file join $data transfer.gp]} message]} {
        puts stderr "plot_transfer: gnuplot failed: $message"
        exit 1
    }
    puts "plot_transfer: wrote $png"
}
