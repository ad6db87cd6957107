# Offset group bench
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here model_deck.tcl]
source [file join $here offset_groups.tcl]

set root [file dirname $here]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "offset_groups: $name is not set"
        exit 1
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]

# Read the deck and the cells
proc slurp {path} {
    if {![file isfile $path]} {
        error "offset_groups: missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set deck [split [slurp [file join $root benches offset_groups.sp]] \n]
set title [lindex $deck 0]
set body [model_deck::inline [join [lrange $deck 1 end] \n] $root]
set netlist [slurp $env(SIGNOFF_NETLIST)]

# Add the kit cells that the bench and the cells use
set text "$netlist\n[model_deck::stdcells "$netlist\n$body" $library]\n$body"

# Show the device count of each group
set counts [offset_groups::census $text]
puts "offset_groups: [join [lmap group $offset_groups::groups {format %s=%d $group [expr {[dict exists $counts $group] ? [dict get $counts $group] : 0}]}] { }]"
foreach group $offset_groups::groups {
    if {![dict exists $counts $group]} {
        puts stderr "offset_groups: the group $group has no device"
        exit 1
    }
}

# Run the bisection once for each group
# "none" mutes every draw and must give the nominal threshold; "all" mutes none and
# equals the plain deck at the same seed.
set cases [list none {}]
foreach group $offset_groups::groups {
    lappend cases $group $group
}
lappend cases all $offset_groups::groups
foreach {name kept} $cases {
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run deck.sp] w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel [offset_groups::mute $text $kept]
    close $channel

    set start [clock milliseconds]
    puts "offset_groups: running $name, seed $seed"
    if {[catch {model_deck::run [file join $run deck.sp] $run run.log} message]} {
        puts stderr $message
        exit 1
    }
    if {[catch {offset_groups::read_offset [file join $run run.log]} offset]} {
        puts stderr $offset
        exit 1
    }
    puts [format "offset_%s_mv = %.6f" $name $offset]
    puts [format "offset_groups: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}
