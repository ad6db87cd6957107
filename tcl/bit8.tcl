# Inputs beside the bit-8 trial level

source [file join [file dirname [info script]] linearity.tcl]

namespace eval bit8 {
    # Codes at the bit-8 trial level of each sign, between 767 and 768 and between 255 and 256
    variable positive_trial 767.5
    variable negative_trial 255.5
    # Distances from the trial level in LSB of magnitude, short of it first
    variable distances {-6 -3 3 6}
}

# Inputs at each distance from the trial level of each sign, on a fitted line
# The signs alternate, so every conversion follows a large one of the other sign.
proc bit8::inputs {line} {
    variable positive_trial
    variable negative_trial
    variable distances
    set gain [dict get $line gain]
    set offset [dict get $line offset]
    if {!($gain > 0)} {
        error "bit8: the line's gain $gain codes/V is not positive"
    }
    set inputs {}
    foreach distance $distances {
        lappend inputs [expr {($positive_trial + $distance - $offset) / $gain}]
        lappend inputs [expr {($negative_trial - $distance - $offset) / $gain}]
    }
    return $inputs
}

# Worst code error of the trial conversions against the line
proc bit8::error_lsb {pairs line} {
    if {[llength $pairs] != 2 * [llength $bit8::distances]} {
        error "bit8: [llength $pairs] trial codes, [expr {2 * [llength $bit8::distances]}] expected"
    }
    return [linearity::worst [linearity::residuals $pairs $line]]
}
