namespace eval mast::startup {
    # settling band around the final value, and the window of the specification
    variable band 0.1
    variable window {60 160}
}

# time after the end of the ramp from which the trace stays inside the band around its last value
proc mast::startup::settle {times values ramp_end} {
    variable band
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        mast::fail 2 "a start-up trace needs two equal lists of at least two points"
    }
    if {[lindex $times end] <= $ramp_end} {mast::fail 2 "the trace ends before the ramp does"}
    set final [lindex $values end]
    if {!($final > 0)} {return ""}

    # the sample after the last one outside the band, counted from the end of the ramp
    set settled $ramp_end
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        set time [lindex $times $index]
        if {$time >= $ramp_end && abs([lindex $values $index] - $final) > $band * $final} {
            set settled [lindex $times $index+1]
        }
    }
    return [expr {$settled - $ramp_end}]
}

# rows of wrdata with one scale: time, fast trace, slow trace
proc mast::startup::read_traces {path} {
    set times {}
    set fast {}
    set slow {}
    set number 0
    foreach line [split [string trim [mast::read_file $path "start-up traces"]] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$number == 1 && ![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != 3} {mast::fail 2 "$path line $number: [llength $fields] fields, expected 3"}
        foreach field $fields {
            if {![mast::char_is_number $field]} {mast::fail 2 "$path line $number: '$field' is not a number"}
        }
        lassign $fields time first second
        lappend times $time
        lappend fast $first
        lappend slow $second
    }
    return [dict create times $times fast $fast slow $slow]
}

# figures of one run; startup_us only when both ramps end at the quiescent current
proc mast::startup::figures {folder} {
    variable band
    variable window
    set log [mast::figures [file join $folder run.log]]
    foreach name {iq_quiescent_ua ramp_fast_us ramp_slow_us} {
        if {![dict exists $log $name]} {mast::fail 2 "[file join $folder run.log] printed no $name"}
    }
    set traces [read_traces [file join $folder startup.txt]]
    set quiescent [dict get $log iq_quiescent_ua]
    set result [dict create iq_quiescent_ua $quiescent]
    set printable 1
    set times [lmap time [dict get $traces times] {expr {$time * 1e6}}]
    foreach ramp {fast slow} {
        set final [lindex [dict get $traces $ramp] end]
        dict set result iq_${ramp}_end_ua $final
        set time [settle $times [dict get $traces $ramp] [dict get $log ramp_${ramp}_us]]
        if {$time eq ""} {
            set printable 0
            continue
        }
        dict set result startup_${ramp}_us $time
        lassign $window low high
        if {abs($final - $quiescent) > $band * $quiescent || $final < $low || $final > $high} {set printable 0}
    }
    if {$printable} {
        dict set result startup_us [expr {max([dict get $result startup_fast_us], [dict get $result startup_slow_us])}]
    }
    return $result
}

proc mast::startup::post {folder} {
    set result [figures $folder]
    dict for {name value} $result {puts "$name = $value"}
    return 0
}
