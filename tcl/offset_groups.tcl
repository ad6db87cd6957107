# Offset by device group
package require Tcl 8.6

namespace eval offset_groups {
    namespace export group_of mark mute read_offset
    variable groups {pair loads neutral latch_input cross switches bias output sampler bench}
    variable mute_factor 1e12
}

# Name the group of one comparator element
# The schematic and the extracted netlist name their nets alike, so the nets decide. In
# the extracted netlist the kit cells of the output latch come flattened, and only they
# touch set_p, set_n, outp, outn or an xhold net.
proc offset_groups::group_of {model nodes} {
    set model [string tolower $model]
    set nodes [string tolower $nodes]
    if {[string match sky130_fd_sc_hd__* $model]} {
        return output
    }
    foreach node $nodes {
        if {$node in {set_p set_n outp outn} || [string match *xhold* $node]} {
            return output
        }
    }
    if {[string match sky130_fd_pr__res_* $model]} {
        return loads
    }
    if {![string match sky130_fd_pr__?fet_* $model] || [llength $nodes] != 4} {
        error "offset_groups: no group for $model on $nodes"
    }
    lassign $nodes drain gate source
    switch -- $gate {
        gate_p - gate_n {
            return [expr {[string match *_lvt $model] ? "pair" : "neutral"}]
        }
        amp_p - amp_n {return latch_input}
        latch_p - latch_n {return cross}
        ph1e_b - conn_b - clk_cmp {return switches}
        ibias {return bias}
        vss {
            # Dummies: off fingers at the ends of the pair rows and of the tail row
            if {[string match *_lvt $model] && "tail" in [list $drain $source]} {
                return pair
            }
            if {$drain eq "vss" && $source eq "vss"} {
                return bias
            }
        }
    }
    error "offset_groups: no group for $model on $nodes"
}

# Join continuation lines and drop comments
# The control block is kept as written, since its $& references look like comments.
proc offset_groups::cards {text} {
    set out {}
    set control 0
    foreach line [split $text \n] {
        set first [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$control || $first eq ".control"} {
            set control [expr {$first ne ".endc"}]
            lappend out $line
            continue
        }
        regsub {\s+(\$\s|\$$|;).*$} $line {} line
        set line [string trimright $line]
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend out $line
        }
    }
    return $out
}

# Split an instance card into its name, nodes, model and parameters
proc offset_groups::instance {card} {
    set words [regexp -all -inline {\S+} $card]
    set positional {}
    set parameters {}
    foreach word $words {
        if {[string first = $word] > 0} {
            lappend parameters $word
        } else {
            if {[llength $parameters]} {
                error "offset_groups: a node after the parameters in: $card"
            }
            lappend positional $word
        }
    }
    if {[llength $positional] < 3} {
        error "offset_groups: too few nodes in: $card"
    }
    return [list [lindex $positional 0] [lrange $positional 1 end-1] [lindex $positional end] $parameters]
}

# Give every instance card its group
# Returns a list of {card group}, the group being empty for a card that is no instance.
# Cards at the top level are the bench's own, the sampler's are the sampler group, and a
# kit cell's inner devices take the group of the instances that call it.
proc offset_groups::mark {text} {
    set cards [cards $text]

    set scope ""
    set callers [dict create]
    set control 0
    foreach card $cards {
        set first [string tolower [lindex [regexp -inline {\S+} $card] 0]]
        if {$control || $first eq ".control"} {
            set control [expr {$first ne ".endc"}]
        } elseif {$first eq ".subckt"} {
            set scope [string tolower [lindex [regexp -all -inline {\S+} $card] 1]]
        } elseif {$first eq ".ends"} {
            set scope ""
        } elseif {[string index $first 0] eq "x"} {
            lassign [instance $card] name nodes model
            set model [string tolower $model]
            if {[string match sky130_fd_sc_hd__* $model]} {
                set group [scope_group $scope $model $nodes]
                if {[dict exists $callers $model] && [dict get $callers $model] ne $group} {
                    error "offset_groups: $model is called from both [dict get $callers $model] and $group"
                }
                dict set callers $model $group
            }
        }
    }

    set marked {}
    set scope ""
    set control 0
    foreach card $cards {
        set first [string tolower [lindex [regexp -inline {\S+} $card] 0]]
        if {$control || $first eq ".control"} {
            set control [expr {$first ne ".endc"}]
            lappend marked [list $card ""]
        } elseif {$first eq ".subckt"} {
            set scope [string tolower [lindex [regexp -all -inline {\S+} $card] 1]]
            lappend marked [list $card ""]
        } elseif {$first eq ".ends"} {
            set scope ""
            lappend marked [list $card ""]
        } elseif {[string index $first 0] eq "x"} {
            lassign [instance $card] name nodes model
            set model [string tolower $model]
            if {[string match sky130_fd_sc_hd__* $scope]} {
                if {![dict exists $callers $scope]} {
                    error "offset_groups: nothing calls $scope"
                }
                set group [dict get $callers $scope]
            } elseif {[string match sky130_fd_sc_hd__* $model]} {
                set group ""
            } else {
                set group [scope_group $scope $model $nodes]
            }
            lappend marked [list $card $group]
        } elseif {[string index $first 0] in {m r c} && $scope ni {"" comparator sampler}
                && ![string match sky130_fd_sc_hd__* $scope]} {
            error "offset_groups: $scope is neither a cell nor a kit cell: $card"
        } else {
            lappend marked [list $card ""]
        }
    }
    return $marked
}

proc offset_groups::scope_group {scope model nodes} {
    switch -- $scope {
        "" {return bench}
        comparator {return [group_of $model $nodes]}
        sampler {return sampler}
    }
    error "offset_groups: no group for $model in $scope"
}

# Mute the mismatch of every kit device outside the kept groups
# The kit's mult only scales the matching area (sqrt(l w mult)), so a very large mult
# takes a device's draw out and leaves its size, its currents and the order of draws as
# they were.
proc offset_groups::mute {text kept} {
    variable groups
    variable mute_factor
    foreach group $kept {
        if {$group ni $groups} {
            error "offset_groups: no group $group"
        }
    }
    set out {}
    foreach entry [mark $text] {
        lassign $entry card group
        if {$group eq "" || $group in $kept || ![string match -nocase *sky130_fd_pr__* $card]} {
            lappend out $card
            continue
        }
        lassign [instance $card] name nodes model parameters
        set scaled {}
        set found 0
        foreach parameter $parameters {
            if {[regexp -nocase {^mult=(.*)$} $parameter -> value]} {
                if {![string is double -strict $value]} {
                    error "offset_groups: mult is not a number in: $card"
                }
                set parameter mult=[expr {$value * $mute_factor}]
                set found 1
            }
            lappend scaled $parameter
        }
        if {!$found} {
            lappend scaled mult=$mute_factor
        }
        lappend out [join [list $name {*}$nodes $model {*}$scaled] " "]
    }
    return [join $out \n]
}

# Count the kit devices of each group
proc offset_groups::census {text} {
    set counts [dict create]
    foreach entry [mark $text] {
        lassign $entry card group
        if {$group ne "" && [string match -nocase *sky130_fd_pr__* $card]} {
            dict incr counts $group
        }
    }
    return $counts
}

# Read the offset that one bisection printed
proc offset_groups::read_offset {log} {
    if {![file isfile $log]} {
        error "offset_groups: no log at $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^offset_mv\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {
        error "offset_groups: $log holds [expr {[llength $found] / 2}] offset lines, not one"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || abs($value) > 39.9} {
        error "offset_groups: $log gives offset $value mV, not a threshold inside the search window"
    }
    set bracket [regexp -inline -line {^offset_bracket_mv\s*=\s*(\S+)\s*$} $text]
    if {![llength $bracket] || ![string is double -strict [lindex $bracket 1]]
            || [lindex $bracket 1] > 0.05} {
        error "offset_groups: $log does not close its bracket"
    }
    return [expr {double($value)}]
}
