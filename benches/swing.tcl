#!/usr/bin/env tclsh
# command bench of the swing row, run by signoff once a corner from the project's root
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require mast

try {
    exit [mast::swing::bench]
} trap {MAST} {message} {
    puts stderr "swing: $message"
    exit 1
}
