# Memory bench post

source [file join [file dirname [info script]] residue.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "memory_post: SIGNOFF_DIR is not set"
    exit 1
}

# List the continuous codes and the worst spread
if {[catch {
    set records [residue::read_record [file join $env(SIGNOFF_DIR) residue.txt]]
    foreach pair [residue::fine $records] record $records {
        puts [format "frame %d  input %+.4f V  code %4d  continuous %8.2f" \
            [dict get $record frame] [lindex $pair 0] [dict get $record code] [lindex $pair 1]]
    }
    set spread [residue::memory $records]
} message]} {
    puts stderr $message
    exit 1
}

puts [format "memory_lsb = %.3f" $spread]
