namespace eval mast::drive {
    # a held output must sit this close to its level; the transient stops 1.5 us after the pulse,
    # and the ring is read over its last half microsecond
    variable hold_limit 0.01
    variable kick_span 1.5e-6
    variable ring_window 0.5e-6
}

# unity-gain crossings, the phase margin at the last one modulo 360 degrees, and the margin -|T| in
# dB wherever the phase passes -180 degrees modulo 360 above it; a passage is interpolated in
# phase, the gain there in dB
proc mast::drive::margins {rows} {
    set points [mast::loop::unwrap $rows]
    lassign [mast::loop::crossings $points] crossings last
    set result [dict create crossings $crossings margins {}]
    if {$last eq ""} {return $result}
    lassign $last start ugf phase
    set pm [expr {180 + $phase}]
    dict set result ugf $ugf
    dict set result pm [expr {$pm - 360 * ceil(($pm - 180) / 360.0)}]

    set margins {}
    for {set index $start} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 m0 p0
        lassign [lindex $points $index] f1 m1 p1
        set turn0 [expr {floor(($p0 + 180) / 360.0)}]
        set turn1 [expr {floor(($p1 + 180) / 360.0)}]
        if {$turn0 == $turn1} continue
        set level [expr {360 * max($turn0, $turn1) - 180}]
        set share [expr {($p0 - $level) / ($p0 - $p1)}]
        set frequency [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
        if {$frequency < $ugf} continue
        set d0 [expr {20 * log10(max($m0, 1e-300))}]
        set d1 [expr {20 * log10(max($m1, 1e-300))}]
        lappend margins [list $frequency [expr {-($d0 + $share * ($d1 - $d0))}]]
    }
    dict set result margins $margins
    if {[llength $margins]} {
        dict set result least [tcl::mathfunc::min {*}[lmap margin $margins {lindex $margin 1}]]
    }
    return $result
}

# held levels in mV from the held_<mV>_v lines of the deck, each with the voltage it reached
proc mast::drive::levels {log} {
    set result {}
    dict for {name value} [mast::figures $log] {
        if {[regexp {^held_(\d+)_v$} $name -> level]} {dict set result $level $value}
    }
    if {![dict size $result]} {mast::fail 2 "[file tail $log] names no held level"}
    return $result
}

# figures of a run folder that holds run.log, gain_<mV>.txt and kick_<mV>.txt; the reasons that
# withhold held_gm_db go to the variable named by reasons_name
proc mast::drive::figures {folder {reasons_name ""}} {
    variable hold_limit
    variable kick_span
    variable ring_window
    if {$reasons_name ne ""} {upvar 1 $reasons_name reasons}
    set reasons {}
    set result {}
    set rings {}
    set least {}
    dict for {level held} [levels [file join $folder run.log]] {
        set loop [margins [mast::loop::read_rows [file join $folder gain_$level.txt] 3 10]]
        set kick [mast::loop::read_rows [file join $folder kick_$level.txt] 2 10]
        set span [expr {[lindex $kick end 0] - [lindex $kick 0 0]}]
        if {$span < $kick_span} {
            mast::fail 2 "kick_$level.txt spans [format %.3g $span] s,\
                shorter than the [format %g $kick_span] s after the pulse"
        }
        set ring [expr {1e3 * [mast::loop::ring $kick $ring_window]}]
        dict set result ring_${level}_mv $ring
        lappend rings $ring
        dict set result crossings_$level [dict get $loop crossings]
        if {[dict exists $loop pm]} {dict set result pm_${level}_deg [dict get $loop pm]}
        if {[dict exists $loop least]} {
            dict set result gm_${level}_db [dict get $loop least]
            lappend least [dict get $loop least]
        }

        if {abs($held - $level / 1000.0) > $hold_limit} {
            lappend reasons "out held at [format %.4f $held] V, not within [format %g [expr {1e3 * $hold_limit}]] mV of $level mV"
        }
        if {[dict get $loop crossings] != 1} {
            lappend reasons "the loop held at $level mV crosses unity [dict get $loop crossings] times"
        } elseif {[dict get $loop pm] <= 0} {
            lappend reasons "the loop held at $level mV has [format %.1f [dict get $loop pm]] degrees of phase margin"
        }
    }
    dict set result ring_mv [tcl::mathfunc::max {*}$rings]
    if {![llength $least]} {
        lappend reasons "no held loop's phase passes -180 degrees above its unity-gain crossing"
    }
    if {![llength $reasons]} {dict set result held_gm_db [tcl::mathfunc::min {*}$least]}
    return $result
}

# the bench's post step: prints name = value, exits 1 on any fault of the run's output
proc mast::drive::post {folder} {
    try {
        set result [figures $folder reasons]
    } trap {MAST} {message} {
        puts stderr "drive: $message"
        return 1
    }
    foreach reason $reasons {puts stderr "drive: no held_gm_db, $reason"}
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
    return 0
}

# peak of the closed-loop response |1/(1 + T)| between two frequencies, and its Q from the
# half-power points either side, interpolated in frequency
proc mast::drive::resonance {rows low high} {
    set frequencies {}
    set gains {}
    foreach row $rows {
        lassign $row frequency real imaginary
        lappend frequencies $frequency
        lappend gains [expr {1 / hypot(1 + $real, $imaginary)}]
    }
    set peak -1
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set frequency [lindex $frequencies $index]
        if {$frequency < $low || $frequency > $high} continue
        if {$peak < 0 || [lindex $gains $index] > [lindex $gains $peak]} {set peak $index}
    }
    if {$peak < 0} {mast::fail 2 "no point of the loop gain lies between $low and $high Hz"}
    set half [expr {[lindex $gains $peak] / sqrt(2)}]

    set edges {}
    foreach step {-1 1} {
        set index $peak
        while {[lindex $gains $index] > $half} {
            incr index $step
            if {$index < 0 || $index >= [llength $gains]} {
                mast::fail 2 "the peak at [format %.4g [lindex $frequencies $peak]] Hz has no half-power point inside the sweep"
            }
        }
        set inside [expr {$index - $step}]
        set g0 [lindex $gains $inside]
        set g1 [lindex $gains $index]
        set f0 [lindex $frequencies $inside]
        set f1 [lindex $frequencies $index]
        lappend edges [expr {$f0 + ($g0 - $half) / ($g0 - $g1) * ($f1 - $f0)}]
    }
    lassign $edges lower upper
    set frequency [lindex $frequencies $peak]
    return [dict create frequency $frequency q [expr {$frequency / ($upper - $lower)}]]
}

# frequency and Q of a decaying ring from its successive maxima after a time, down to a fraction of
# the first, with the fitted amplitude at the maxima's mean time; each maximum is placed by a
# parabola through its sample and the two beside it
proc mast::drive::envelope {rows start {fraction 0.01}} {
    set peaks {}
    for {set index 1} {$index < [llength $rows] - 1} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] t0 v0
        lassign [lindex $rows $index] t1 v1
        lassign [lindex $rows [expr {$index + 1}]] t2 v2
        if {$t1 < $start || $v1 <= 0 || $v1 <= $v0 || $v1 < $v2} continue
        set curve [expr {$v0 - 2 * $v1 + $v2}]
        set shift [expr {$curve == 0 ? 0.0 : 0.5 * ($v0 - $v2) / $curve}]
        set time [expr {$t1 + $shift * ($shift > 0 ? $t2 - $t1 : $t1 - $t0)}]
        set value [expr {$v1 - 0.25 * ($v0 - $v2) * $shift}]
        if {[llength $peaks] && $value < $fraction * [lindex $peaks 0 1]} break
        lappend peaks [list $time $value]
    }
    if {[llength $peaks] < 4} {mast::fail 2 "the ring has [llength $peaks] maxima above its floor, at least 4 are needed"}

    # least-squares line through the log of the maxima
    set count [llength $peaks]
    set time_sum 0.0
    set log_sum 0.0
    foreach peak $peaks {
        lassign $peak time value
        set time_sum [expr {$time_sum + $time}]
        set log_sum [expr {$log_sum + log($value)}]
    }
    set mean_time [expr {$time_sum / $count}]
    set mean_log [expr {$log_sum / $count}]
    set covariance 0.0
    set variance 0.0
    foreach peak $peaks {
        lassign $peak time value
        set covariance [expr {$covariance + ($time - $mean_time) * (log($value) - $mean_log)}]
        set variance [expr {$variance + ($time - $mean_time) ** 2}]
    }
    set decay [expr {-$covariance / $variance}]
    if {$decay <= 0} {mast::fail 2 "the ring does not decay"}
    set frequency [expr {($count - 1) / ([lindex $peaks end 0] - [lindex $peaks 0 0])}]
    return [dict create frequency $frequency q [expr {acos(-1) * $frequency / $decay}] decay $decay \
        peaks $count centre $mean_time amplitude [expr {exp($mean_log)}]]
}
