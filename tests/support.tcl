package require tcltest
namespace import ::tcltest::*
configure -verbose {error skip}

# -match from tests/all.tcl narrows a file to the tests a planted fault needs
configure {*}$argv

set repo [file dirname [file dirname [file normalize [info script]]]]
set mast [file join $repo bin mast]
lappend auto_path [file join $repo lib]
package require mast

# tables shared by the test files, built once under build/test
set test_build [file join $repo build test]

proc ensure_tables {lengths {devices {sg13_lv_nmos sg13_lv_pmos}}} {
    global mast test_build
    foreach dev $devices {
        foreach length $lengths {
            set path [file join $test_build char ${dev}_$length.tsv]
            if {![file exists $path]} {
                run_mast [list char -dev $dev -L $length -jobs 2] $test_build
            }
        }
    }
}

# runs bin/mast in a child environment; returns {exit_code output}
proc run_mast {words build {environment {}}} {
    global mast
    set prefix [list env MAST_BUILD=$build]
    foreach {name value} $environment {
        if {$value eq "UNSET"} {lappend prefix -u $name} else {lappend prefix $name=$value}
    }
    set code [catch {exec {*}$prefix [info nameofexecutable] $mast {*}$words 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {return [list [lindex $error 2] $output]}
        return [list -1 $output]
    }
    return [list 0 $output]
}

proc scratch {name} {
    global repo
    set folder [file join $repo build test scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc read_param {path} {
    set result {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {dict set result $key $value}
    }
    close $channel
    return $result
}
