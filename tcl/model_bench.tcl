# Model bench
package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here model_deck.tcl]
source [file join $here model_chain.tcl]
source [file join $here model_figures.tcl]
source [file join $here spectrum.tcl]
source [file join $here model_run.tcl]

set root [file dirname $here]
set settings [model_deck::settings model]
dict with settings {}

# Write a deck from a bench body into its own folder
proc prepare {name body} {
    global folder header netlist root library
    set run [file join $folder $name]
    file mkdir $run
    model_deck::write $body [file join $run deck.sp] $header $netlist $root $library
    return $run
}

# Run a block deck and report its time
proc block {name body} {
    set run [prepare $name $body]
    set start [clock milliseconds]
    puts "model: running $name at $::corner"
    model_deck::run [file join $run deck.sp] $run run.log
    puts [format "model: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $run
}

# Start the transistor conversion of the eight held inputs
# It runs beside the block runs and is read last.
set convert [prepare convert [file join $root benches convert.sp]]
model_deck::spiceinit $convert
puts "model: starting the transistor conversion at $corner"
set conversion_start [clock milliseconds]
set conversion [open "|sh -c {cd '$convert' && ngspice -b deck.sp > run.log 2>&1; echo status \$?}" r]

# Run the coupled chain
set frames [chain::frames]
set body [file join $folder chain_body.sp]
set channel [open $body w]
puts $channel [chain::deck $frames]
close $channel
set run [block chain $body]
set fit [chain::fit $frames [chain::levels [file join $run chain.txt] [llength $frames]]]
set u [dict get $fit u]
if {$u <= 0} {
    puts stderr "model: the chain fit gives a node gain of 1/$u"
    exit 1
}

# Run the comparator
set run_decision [block decision [file join $root benches model decision.sp]]
set timing [figures::decision [figures::read_table [file join $run_decision decision.txt] 4]]
set run [block threshold [file join $root benches model threshold.sp]]
set thresholds [figures::threshold [figures::read_table [file join $run threshold.txt] 3]]
set run [block sign_slope [file join $root benches model sign_slope.sp]]
set sign [figures::sign_slope [figures::read_table [file join $run sign_slope.txt] 2] \
    [dict get $fit a0]]

# Run the noise analyses
set run [block noise [file join $root benches model noise.sp]]
set noise [figures::printed [file join $run noise.txt]]
foreach name {sampled_v preamp_out_v preamp_gain} {
    if {![dict exists $noise $name]} {
        puts stderr "model: the noise run gave no $name"
        exit 1
    }
}

# Take the comparator clock's delay from the decision run
set clock [figures::printed [file join $run_decision clock.txt]]
if {![dict exists $clock clock_to_output_ns]} {
    puts stderr "model: the decision run gave no clock_to_output_ns"
    exit 1
}
set clock_to_output [dict get $clock clock_to_output_ns]

# Write the parameters, each with the run that made it
set parameters [list \
    sample_offset [dict get $fit s0] chain \
    sample_gain 1 "definition, thresholds in input volts" \
    sample_square [dict get $fit s2] chain \
    sample_cube [dict get $fit s3] chain \
    memory [dict get $fit m] chain \
    tracking_lag [dict get $fit a0] "chain, slewing frames" \
    tracking_lag_square [dict get $fit a2] "chain, slewing frames"]
set low_up [expr {[dict get $fit up_low] / 15.0}]
set low_dn [expr {[dict get $fit dn_low] / 15.0}]
for {set bit 0} {$bit < 9} {incr bit} {
    foreach side {up dn} low [list $low_up $low_dn] {
        if {$bit < 4} {
            set weight [expr {$low * (1 << $bit)}]
            set source "chain, binary part of bits 0 to 3"
        } else {
            set weight [dict get $fit $side$bit]
            set source chain
        }
        lappend parameters ${side}_weight_$bit $weight $source
    }
}
lappend parameters \
    offset_after_low [expr {-$u * [dict get $thresholds small,0]}] "threshold, chain gain" \
    offset_after_high [expr {-$u * [dict get $thresholds small,1]}] "threshold, chain gain" \
    offset_after_large_low [expr {-$u * [dict get $thresholds large,0]}] "threshold, chain gain" \
    offset_after_large_high [expr {-$u * [dict get $thresholds large,1]}] "threshold, chain gain" \
    small_decision [dict get $thresholds small,prior] "threshold, prior plate step" \
    large_decision [dict get $thresholds large,prior] "threshold, prior plate step" \
    sign_slope $sign "sign slope, less the chain's tracking lag" \
    node_gain [expr {1.0 / $u}] chain \
    decision_1mv_ns [dict get $timing at_1mv_ns] decision \
    decision_tau_ns [dict get $timing tau_ns] decision \
    decision_floor_ns [dict get $timing floor_ns] decision \
    clock_to_output_ns $clock_to_output "decision, clock net to comparator clock" \
    ktc_sigma [dict get $noise sampled_v] "noise, .noise of the held difference in track" \
    comparator_sigma [expr {$u * [dict get $noise preamp_out_v] / [dict get $noise preamp_gain]}] \
        "noise, .noise of the preamp output over its gain, an estimate" \
    mim_unit_sigma 0.00313 "kit MIM matching, 0.47 % um over a 1.5 um unit"

set params [file join $folder model.params]
set channel [open $params w]
puts $channel "# Model parameters at $corner, from the block runs named beside each"
foreach {name value source} $parameters {
    puts $channel [format "%s %.9g" $name $value]
    puts [format "model parameter %-20s %.6g  (%s at %s)" $name $value $source $corner]
}
close $channel
puts [format "model: chain fit residual %.2g V at the input" [dict get $fit residual]]

# Compile the model
set model [file join $folder model]
model_run::compile $root $model
proc simulate {name args} {
    return [model_run::simulate $::model $::params $name {*}$args]
}

set full_scale [model_run::full_scale [model_run::parameters $params]]
puts [format "model: full scale +-%.4f V at %s" $full_scale $corner]

# Code density over every code, noise on
set span [expr {1.02 * $full_scale}]
set ramp [simulate ramp +mode=ramp +points=65536 +low=-$span +high=$span +model_seed=1]
set density [figures::density $ramp 32]

# Tone at -1 dBFS, 1879 cycles in 4096 samples, noise on
set amplitude [expr {$full_scale * pow(10.0, -1.0 / 20.0)}]
set tone [simulate tone +mode=tone +points=4096 +cycles=1879 +amplitude=$amplitude +model_seed=2]
set sndr [spectrum::sndr $tone 1879]

# Eight held inputs, noise off
set held [simulate held +mode=held +model_noise=0]

# Read the transistor conversion
set status [string trim [read $conversion]]
close $conversion
puts [format "model: the transistor conversion took %.1f s" \
    [expr {([clock milliseconds] - $conversion_start) / 1000.0}]]
if {$status ne "status 0"} {
    puts stderr "model: the transistor conversion failed ($status), see $convert/run.log"
    exit 1
}
model_deck::check [file join $convert run.log]
set transistor {}
foreach row [figures::read_table [file join $convert codes.txt] 3] {
    lappend transistor [lindex $row 2]
}
set agreement [figures::agreement $held $transistor]
puts "model: model codes      $held"
puts "model: transistor codes $transistor"

# Keep the curves for the documents
set channel [open [file join $folder linearity.txt] w]
puts $channel "# code dnl_lsb inl_lsb"
set code 1
foreach step [dict get $density dnl] level [dict get $density inl] {
    puts $channel [format "%d %.4f %.4f" $code $step $level]
    incr code
}
close $channel

puts [format "inl_lsb = %.3f" [dict get $density inl_lsb]]
puts [format "least_hits = %d" [dict get $density least_hits]]
puts [format "full_scale_v = %.4f" $full_scale]
puts [format "dnl_lsb = %.3f" [dict get $density dnl_lsb]]
puts [format "missing_codes = %d" [dict get $density missing_codes]]
puts [format "sndr_db = %.2f" $sndr]
puts [format "agreement_lsb = %d" $agreement]
