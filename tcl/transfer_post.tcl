# Transfer record post

source [file join [file dirname [info script]] residue.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "transfer_post: SIGNOFF_DIR is not set"
    exit 1
}

# List the continuous codes, then bow, gain and code error
if {[catch {
    set records [residue::read_record [file join $env(SIGNOFF_DIR) residue.txt]]
    foreach pair [residue::fine $records] record $records {
        puts [format "frame %d  input %+.4f V  code %4d  continuous %8.2f" \
            [dict get $record frame] [lindex $pair 0] [dict get $record code] [lindex $pair 1]]
    }
    set transfer [residue::bow $records]
    set codes [linearity::summary [linearity::read_codes [file join $env(SIGNOFF_DIR) codes.txt]]]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "bow_lsb = %.3f" [dict get $transfer bow_lsb]]
puts [format "gain_error_pct = %.2f" [dict get $transfer gain_error_pct]]
puts [format "code_error_lsb = %.3f" [dict get $codes error_lsb]]
