# Moving input bench post

source [file join [file dirname [info script]] sine_fit.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "moving_post: SIGNOFF_DIR is not set"
    exit 1
}

# Fit the tone and list the frames
if {[catch {
    set rows [sine_fit::read_record [file join $env(SIGNOFF_DIR) codes.txt]]
    if {[llength $rows] != 8} {
        error "moving_post: [llength $rows] frames, 8 expected"
    }
    set result [sine_fit::summary $rows 3 8]
    foreach row $rows value [dict get $result fitted_codes] {
        puts [format "frame %d  input %+.4f V  code %4d  fitted %7.2f" {*}$row $value]
    }
} message]} {
    puts stderr $message
    exit 1
}

# Print the figures
puts [format "error_lsb = %.3f" [dict get $result error_lsb]]
puts [format "sign_errors = %d" [dict get $result sign_errors]]
puts [format "gain_codes_per_v = %.2f" [dict get $result gain_codes_per_v]]
puts [format "phase_lag_deg = %.3f" [dict get $result phase_lag_deg]]
