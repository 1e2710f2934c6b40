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
