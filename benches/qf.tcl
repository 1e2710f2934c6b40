#!/usr/bin/env tclsh
# command bench of the Quality Factors, run by signoff once a corner from the project's root
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mast

try {
    exit [mast::qf::bench]
} trap {MAST} {message} {
    puts stderr "qf: $message"
    exit 1
}
