# spectrum tests
package require tcltest 2
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl spectrum.tcl]

# Synthesize count samples from {bin amplitude phase} triples
proc synthesize {count components {dc 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set x $dc
        foreach {bin amplitude phase} $components {
            set x [expr {$x + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $x
    }
    return $samples
}

# Flat noise of exactly the given power, one sinusoid in every bin but the tone
proc flat_noise {count tone power} {
    set pi [expr {acos(-1)}]
    set bins [expr {$count / 2 - 2}]
    set amplitude [expr {sqrt(2.0 * $power / $bins)}]
    set seed 12345
    set components {}
    for {set bin 1} {2 * $bin < $count} {incr bin} {
        if {$bin == $tone} {
            continue
        }
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        lappend components $bin $amplitude [expr {2.0 * $pi * $seed / 2147483648.0}]
    }
    return $components
}

# Write samples as a two-column record and return its path
proc write_record {samples {header {}}} {
    set channel [file tempfile path spectrum.txt]
    foreach {key value} $header {
        puts $channel "# $key $value"
    }
    set n 0
    foreach x $samples {
        puts $channel [format "%.9e %.12e" [expr {$n * 2e-7}] $x]
        incr n
    }
    close $channel
    lappend ::records $path
    return $path
}
set records {}

# Record size and bins shared by the cases
set count 1024
set tone 469
set third [spectrum::fold 3 $tone $count]

puts "synthesizing records of $count points, tone in bin $tone"
set noise [flat_noise $count $tone 1.25e-6]

test read-1.1 {samples come from the last column, header from # lines} -body {
    set path [write_record {0.5 -0.25 0.125} {tone_bin 1 input_peak 0.891}]
    list [spectrum::read_record $path] [spectrum::read_header $path]
} -result {{0.5 -0.25 0.125} {tone_bin 1 input_peak 0.891}}

test read-1.2 {a missing record fails} -body {
    spectrum::read_record [file join $here cases spectrum_absent.txt]
} -returnCodes error -match glob -result {spectrum: no record at *}

test read-1.3 {a record without samples fails} -body {
    spectrum::read_record [file join $here cases spectrum_empty.txt]
} -returnCodes error -match glob -result {spectrum: * holds no samples}

test read-1.4 {a garbled line fails with its number} -body {
    spectrum::read_record [file join $here cases spectrum_garbled.txt]
} -returnCodes error -match glob -result {spectrum: * line 5 is not a sample: 1.0e-06  --}

test read-1.5 {an empty file fails} -body {
    spectrum::read_record [write_record {} {}]
} -returnCodes error -match glob -result {spectrum: * holds no samples}

test read-1.6 {NaN and Inf are refused} -body {
    set channel [file tempfile path spectrum.txt]
    puts $channel "0.1\n0.2\nInf\n0.3"
    close $channel
    lappend records $path
    spectrum::read_record $path
} -returnCodes error -match glob -result {spectrum: * line 3 is not a sample: Inf}

test read-1.7 {a column other than the last can be read} -body {
    set channel [file tempfile path spectrum.txt]
    puts $channel "# columns time top node\n0.0 0.5 0.001\n2e-7 -0.25 0.002"
    close $channel
    lappend records $path
    list [spectrum::read_record $path 1] [spectrum::read_record $path 2]
} -result {{0.5 -0.25} {0.001 0.002}}

test fold-2.1 {harmonics of the converter tone fold as expected} -body {
    list [spectrum::fold 2 1879 4096] [spectrum::fold 3 1879 4096] [spectrum::fold 3 $tone $count]
} -result {338 1541 383}

test power-3.1 {a 0.25 V tone has 31.25 mV^2 and reads back as 0.25 V} -body {
    set samples [synthesize $count [list $tone 0.25 0.3]]
    list [format %.6f [expr {1e3 * [spectrum::bin_power $samples $tone]}]] \
        [format %.6f [spectrum::amplitude $samples $tone]]
} -result {31.250000 0.250000}

test power-3.2 {a DC offset leaves the total power alone} -body {
    set samples [synthesize $count [list $tone 0.25 0.3] 0.5]
    format %.6f [expr {1e3 * [spectrum::total_power $samples]}]
} -result 31.250000

test hd-4.1 {a third harmonic at -60 dBc reads -60 dB} -body {
    set samples [synthesize $count [list $tone 0.8 0.0 $third 0.8e-3 1.1]]
    list [format %.2f [spectrum::hd $samples $tone 3]] [format %.2f [spectrum::sndr $samples $tone]]
} -result {-60.00 60.00}

test hd-4.2 {a harmonic at half the tone amplitude reads -6.02 dB} -body {
    set samples [synthesize $count [list $tone 0.8 0.0 $third 0.4 0.0]]
    format %.2f [spectrum::hd $samples $tone 3]
} -result -6.02

test hd-4.3 {swapping tone and harmonic gives +60 dB, not -60 dB} -body {
    set samples [synthesize $count [list $tone 0.8e-3 0.0 $third 0.8 1.1]]
    list [format %.2f [spectrum::hd $samples $tone 3]] [format %.2f [spectrum::sndr $samples $tone]]
} -result {60.00 -60.00}

test sndr-5.1 {a 0.5 V tone over 1.25 uV^2 of flat noise reads 50 dB} -body {
    set samples [synthesize $count [concat [list $tone 0.5 0.7] $noise]]
    format %.2f [spectrum::sndr $samples $tone]
} -result 50.00

test sndr-5.2 {halving the tone over the same noise costs 6.02 dB} -body {
    set full [synthesize $count [concat [list $tone 0.5 0.7] $noise]]
    set half [synthesize $count [concat [list $tone 0.25 0.7] $noise]]
    format %.2f [expr {[spectrum::sndr $full $tone] - [spectrum::sndr $half $tone]}]
} -result 6.02

test sndr-5.3 {the SNDR is read from a written record, DC included} -body {
    set samples [synthesize $count [concat [list $tone 0.5 0.7] $noise] 0.9]
    format %.2f [spectrum::sndr [spectrum::read_record [write_record $samples]] $tone]
} -result 50.00

test bin-6.1 {a tone bin at DC fails} -body {
    spectrum::sndr [synthesize 64 {5 1.0 0.0}] 0
} -returnCodes error -result {spectrum: bin 0 is outside 1 to 31}

test bin-6.2 {a tone bin at Nyquist fails} -body {
    spectrum::hd [synthesize 64 {5 1.0 0.0}] 32 3
} -returnCodes error -result {spectrum: bin 32 is outside 1 to 31}

test bin-6.3 {a harmonic folding onto DC fails} -body {
    spectrum::hd [synthesize 64 {16 1.0 0.0}] 16 4
} -returnCodes error -result {spectrum: harmonic 4 of bin 16 folds onto bin 0}

test bin-6.4 {a record too short for a spectrum fails} -body {
    spectrum::sndr {0.1 0.2 0.3} 1
} -returnCodes error -result {spectrum: record of 3 samples is too short}

# Remove the written records
foreach path $records {
    file delete $path
}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
