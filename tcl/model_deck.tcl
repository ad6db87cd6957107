# Model block decks
package require Tcl 8.6

namespace eval model_deck {
    namespace export stdcells write run
}

# Read the settings that sign-off gives a command bench
# The result holds the run folder, corner, header, netlist and kit cell library, and a
# missing setting fails.
proc model_deck::settings {label} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$label: $name is not set"
        }
    }
    return [dict create \
        folder [file normalize $::env(SIGNOFF_DIR)] \
        corner $::env(SIGNOFF_CORNER) \
        header [file normalize $::env(SIGNOFF_HEADER)] \
        netlist [file normalize $::env(SIGNOFF_NETLIST)] \
        library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
}

# Copy the kit cells that the text instantiates from the kit's SPICE library
proc model_deck::stdcells {text library} {
    if {![file isfile $library]} {
        error "model_deck: no cell library at $library"
    }
    set names [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $text]]
    set channel [open $library r]
    set kit [read $channel]
    close $channel

    # Index the library's subcircuits by name
    set blocks {}
    set name ""
    foreach line [split $kit \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set block ""
        }
        if {$name ne ""} {
            append block $line \n
            if {[regexp -nocase {^\.ends} $line]} {
                dict set blocks $name $block
                set name ""
            }
        }
    }

    set out ""
    foreach cell $names {
        if {![dict exists $blocks $cell]} {
            error "model_deck: $cell is not in $library"
        }
        append out "* $cell\n" [dict get $blocks $cell]
    }
    return $out
}

# Text of a deck with every include put in its place, $ROOT as the project's root
proc model_deck::inline {text root {depth 0}} {
    if {$depth > 8} {
        error "model_deck: includes nest too deep"
    }
    set out {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            if {![file isfile $path]} {
                error "model_deck: missing include $path"
            }
            set channel [open $path r]
            set inner [read $channel]
            close $channel
            lappend out "* $line" [inline $inner $root [expr {$depth + 1}]]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Write a run deck: title, corner header, cells, then the bench body with its includes
proc model_deck::write {body_path deck_path header netlist root library} {
    foreach path [list $body_path $header $netlist] {
        if {![file isfile $path]} {
            error "model_deck: missing $path"
        }
    }
    set channel [open $body_path r]
    set body [read $channel]
    close $channel
    set title [lindex [split $body \n] 0]
    set body [join [lrange [split $body \n] 1 end] \n]
    set body [inline $body $root]

    # Find the kit cells that the bench and the cells use
    set channel [open $netlist r]
    set expanded "$body\n[read $channel]"
    close $channel

    set channel [open $deck_path w]
    puts $channel $title
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel [stdcells $expanded $library]
    puts $channel $body
    close $channel
}

# Give a run folder the settings of the sign-off runs
proc model_deck::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
}

# Run ngspice in batch in a folder; any error line fails the run
proc model_deck::run {deck folder log {may_fail {}}} {
    spiceinit $folder
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '[file tail $deck]' > '$log' 2>&1"} message]
    set channel [open [file join $folder $log] r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "model_deck: ngspice failed on $deck: $message"
    }
    check [file join $folder $log] $may_fail
    return $text
}

# Fail on any error line of an ngspice log
# A gmin stepping that fails is followed by the next method, so only the last one, source
# stepping, fails the log. The measures named in may_fail may fail.
proc model_deck::check {log {may_fail {}}} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^Warning: (Dynamic|True) gmin stepping failed$} $line]} {
            continue
        }
        if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> name] && $name in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)|simulation interrupted|doAnalyses|aborted|failed} $line]} {
            error "model_deck: $log: $line"
        }
    }
}
