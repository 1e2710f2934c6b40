#!/usr/bin/env tclsh
# post step of the start-up bench: reads run.log and startup.txt of one run
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mast

if {[llength $argv]} {
    set folder [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "start-up time: give the run folder or set SIGNOFF_DIR"
    exit 1
}
exit [mast::startup::post $folder]
