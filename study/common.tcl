set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require mast

# options of a study: -jobs N and -fresh
proc study_options {name words} {
    set jobs 4
    set fresh 0
    while {[llength $words]} {
        set words [lassign $words option]
        switch -- $option {
            -jobs {
                set words [lassign $words jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    puts stderr "$name study: -jobs needs a positive integer"
                    exit 2
                }
            }
            -fresh {set fresh 1}
            default {
                puts stderr "usage: tclsh study/$name.tcl ?-jobs N? ?-fresh?"
                exit 2
            }
        }
    }
    return [list $jobs $fresh]
}

proc elapsed {} {
    return [format "%.0f s" [expr {([clock milliseconds] - $::started) / 1000.0}]]
}

# sizing runs, each a mast command in its own build folder, a fixed number at a time

proc size_launch {folder arguments words} {
    set command [list | env MAST_BUILD=$folder tclsh bin/mast {*}$words {*}$arguments 2> [file join $folder size.err]]
    set channel [open $command r]
    fconfigure $channel -blocking 0
    set ::size_output($channel) ""
    fileevent $channel readable [list size_read $channel $folder $arguments]
    incr ::size_running
}

proc size_read {channel folder arguments} {
    append ::size_output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    mast::write_file [file join $folder size.log] $::size_output($channel)
    unset ::size_output($channel)
    mast::write_file [file join $folder size.status] "$code\n$arguments\n"
    incr ::size_running -1
    set ::size_event $folder
}

# items are argument lists of the start command
proc size_pool {items jobs start} {
    set ::size_running 0
    set pending $items
    while {[llength $pending] || $::size_running} {
        while {[llength $pending] && $::size_running < $jobs} {
            set pending [lassign $pending item]
            {*}$start {*}$item
        }
        vwait ::size_event
    }
}

proc number {value {format %.6g}} {
    if {$value eq "" || ![string is double -strict $value]} {return -}
    return [format $format $value]
}

proc rst_table {caption header rows} {
    set widths {}
    foreach cell $header {lappend widths [string length $cell]}
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {lappend rule [string repeat = $width]}
    set format [join [lmap width $widths {format %%-%ds $width}] "  "]
    set lines [list [join $rule "  "] [string trimright [format $format {*}$header]] [join $rule "  "]]
    foreach row $rows {lappend lines [string trimright [format $format {*}$row]]}
    lappend lines [join $rule "  "]
    return ".. table:: $caption\n\n[join [lmap line $lines {string cat "   " $line}] \n]"
}

# ngspice runs of a study; returns the folders whose run failed, which the study reports
proc bench_pool {folders jobs name} {
    if {![catch {mast::run_pool $folders $jobs} message]} {return {}}
    if {[regexp {^ngspice failed in (.*) \(see run.log there\)$} $message -> list]} {
        return [split [string map {", " \x01} $list] \x01]
    }
    puts stderr "$name study: $message"
    exit 2
}

# the message of a refused sizing, on one line
proc size_refusal {folder command code} {
    set text [string trim [mast::read_file [file join $folder size.err]]]
    regsub "^mast $command: " $text {} text
    if {$text eq ""} {set text "exit $code without a message"}
    return [string map {\n " "} $text]
}

proc write_tsv {path header rows} {
    set lines [list [join $header \t]]
    foreach row $rows {lappend lines [join $row \t]}
    mast::write_file $path [join $lines \n]\n
}

# models, temperature, supply and netlist of a bench deck; a seed picks the kit's mismatch sections
proc bench_header {process res temp vdd netlist {seed ""}} {
    set sections [expr {$seed eq "" ? "" : "_mismatch"}]
    set lines [list ".lib cornerMOSlv.lib mos_$process$sections" ".lib cornerRES.lib $res$sections"]
    if {$seed ne ""} {lappend lines ".option seed=$seed"}
    lappend lines ".temp $temp" ".param vdd=$vdd" ".include [file normalize $netlist]"
    return $lines
}

# a study's netlist must exist; -fresh empties its folder, and the clock starts
proc study_start {name netlist study fresh} {
    if {![file exists $netlist]} {
        puts stderr "$name: $netlist is missing, run make size first"
        exit 2
    }
    if {$fresh} {file delete -force $study}
    set ::started [clock milliseconds]
}
