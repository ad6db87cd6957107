# Logic bench in Icarus

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {
        sar_ctrl_tb {
            sources {tb/sar_ctrl_tb.sv model/sar_adc_model.sv rtl/sar_ctrl.sv}
            plusargs {+model_params=ROOT/model/typical.params +model_noise=0}
            figure failures
            prefix check
        }
        sar_ctrl_reset_tb {
            sources {tb/sar_ctrl_reset_tb.sv rtl/sar_ctrl.sv}
            plusargs {}
            figure reset_unknowns
            prefix unknown
        }
    }
}

# Read a bench summary from its log text
# The log must end through $finish and hold exactly one "NAME = N" line, with N a count. The
# "PREFIX RULE N" lines are its breakdown and must add up to it.
proc logic_bench::summary {text name prefix} {
    set total ""
    set rules {}
    set finished 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {\$finish called} $line]} {
            set finished 1
        }
        if {[regexp "^$name\\s*=(.*)\$" $line -> value]} {
            set value [string trim $value]
            if {$total ne ""} {
                error "logic_bench: $name is given twice"
            }
            if {![string is digit -strict $value]} {
                error "logic_bench: $name is not a count: $line"
            }
            set total [scan $value %d]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $prefix} {
            lassign $fields -> rule value
            if {[llength $fields] != 3 || ![string is digit -strict $value]} {
                error "logic_bench: garbled $prefix line: $line"
            }
            if {[dict exists $rules $rule]} {
                error "logic_bench: $prefix $rule is given twice"
            }
            dict set rules $rule [scan $value %d]
        }
    }

    if {$total eq ""} {
        error "logic_bench: no $name line"
    }
    if {!$finished} {
        error "logic_bench: the bench did not end through \$finish"
    }
    if {[dict size $rules] == 0} {
        error "logic_bench: no $prefix lines under $name"
    }
    set sum [tcl::mathop::+ {*}[dict values $rules]]
    if {$sum != $total} {
        error "logic_bench: $name = $total, but its $prefix lines add up to $sum"
    }
    return [dict create total $total rules $rules]
}

# Compile and run one bench, returning its log text
# Only the module named after the bench is elaborated, so other top modules in the sources
# (the model's converter) are left out. A compile error, a nonzero exit of vvp or a
# missing log fails.
proc logic_bench::simulate {dir name sources plusargs} {
    set image [file join $dir $name.vvp]
    set compile_log [file join $dir $name.compile.log]
    set run_log [file join $dir $name.log]
    file delete -force $image $run_log

    if {[catch {exec iverilog -g2012 -s $name -o $image {*}$sources >& $compile_log}]} {
        error "logic_bench: $name does not compile, see $compile_log"
    }
    if {[catch {exec vvp -n $image {*}$plusargs >& $run_log}]} {
        error "logic_bench: $name stopped with an error, see $run_log"
    }
    if {![file isfile $run_log]} {
        error "logic_bench: $name wrote no log"
    }
    set channel [open $run_log r]
    set text [read $channel]
    close $channel
    return $text
}

# Run both benches and print their figures
proc logic_bench::main {arguments} {
    variable root
    variable benches
    global env

    if {[llength $arguments] == 1} {
        set dir [file normalize [lindex $arguments 0]]
    } elseif {[llength $arguments] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh tcl/logic_bench.tcl \[DIR\] (or set SIGNOFF_DIR)"
        return 1
    }
    file mkdir $dir

    set status 0
    dict for {name bench} $benches {
        dict with bench {}
        puts "running $name in $dir"
        flush stdout
        set paths [lmap source $sources {file join $root $source}]
        set run_arguments [string map [list ROOT $root] $plusargs]
        if {[catch {
            set result [summary [simulate $dir $name $paths $run_arguments] $figure $prefix]
        } message]} {
            puts stderr $message
            set status 1
            continue
        }
        dict for {rule count} [dict get $result rules] {
            puts [format "  %-16s %d" $rule $count]
        }
        puts "$figure = [dict get $result total]"
        flush stdout
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [logic_bench::main $::argv]
}
