# Convert bench post

source [file join [file dirname [info script]] linearity.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "convert_post: SIGNOFF_DIR is not set"
    exit 1
}

# Read and list the codes
if {[catch {
    set pairs [linearity::read_codes [file join $env(SIGNOFF_DIR) codes.txt]]
    if {[llength $pairs] != 8} {
        error "convert_post: [llength $pairs] codes, 8 expected"
    }
    foreach pair $pairs {
        puts [format "input %+.4f V  code %4d" {*}$pair]
    }
    set result [linearity::summary $pairs]
} message]} {
    puts stderr $message
    exit 1
}

# Print the figures
puts [format "error_lsb = %.3f" [dict get $result error_lsb]]
puts [format "gain_error_pct = %.2f" [dict get $result gain_error_pct]]
puts [format "offset_lsb = %.2f" [dict get $result offset_lsb]]
