#!/usr/bin/env tclsh
# post step of a bench: tclsh benches/post.tcl loop|drive|startup|thd|trim [RUN_FOLDER]; the
# folder defaults to signoff's SIGNOFF_DIR
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mast

set steps {loop mast::loop::post drive mast::drive::post startup mast::startup::post thd mast::thd::post trim mast::trim::post}
lassign $argv step folder
if {![dict exists $steps $step]} {
    puts stderr "post: name a step ([join [dict keys $steps] {, }]), got '$step'"
    exit 1
}
if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {set folder $env(SIGNOFF_DIR)}
if {$folder eq ""} {
    puts stderr "post: give the run folder or set SIGNOFF_DIR"
    exit 1
}
exit [[dict get $steps $step] $folder]
