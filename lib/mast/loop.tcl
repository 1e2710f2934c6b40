namespace eval mast::loop {
    # the closed-loop step has settled when the output moves less than this, peak to peak
    variable ring_limit_mv 1.0
    variable ring_window 1e-6
}

# rows of numbers written by ngspice's wrdata: frequency, real, imaginary (or time, value)
proc mast::loop::read_rows {path columns minimum} {
    if {![file readable $path]} {mast::fail 2 "[file tail $path] is missing"}
    set rows {}
    set number 0
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < $columns} {
            mast::fail 2 "[file tail $path] line $number: expected $columns columns, got '$line'"
        }
        set row {}
        foreach word [lrange $words 0 [expr {$columns - 1}]] {
            if {![string is double -strict $word] || [catch {expr {double($word)}} value]
                    || abs($value) > 1.7976931348623157e308} {
                mast::fail 2 "[file tail $path] line $number: '$word' is not a finite number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < $minimum} {
        mast::fail 2 "[file tail $path] holds [llength $rows] rows, at least $minimum are needed"
    }
    return $rows
}

# magnitude and phase in degrees, unwrapped from the first point on
proc mast::loop::unwrap {rows} {
    set pi [expr {acos(-1)}]
    set result {}
    set previous ""
    set turns 0.0
    set last_frequency -1
    foreach row $rows {
        lassign $row frequency real imaginary
        if {$frequency <= $last_frequency} {mast::fail 2 "loop gain frequencies do not rise at $frequency Hz"}
        set last_frequency $frequency
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase + $turns - $previous > 180} {set turns [expr {$turns - 360}]}
            while {$phase + $turns - $previous < -180} {set turns [expr {$turns + 360}]}
        }
        set previous [expr {$phase + $turns}]
        lappend result [list $frequency $magnitude $previous]
    }
    return $result
}

# unity-gain crossings of unwrapped points, and the last one as its index, frequency and phase;
# a crossing is interpolated in log frequency and in dB
proc mast::loop::crossings {points} {
    set count 0
    set last ""
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 m0 p0
        lassign [lindex $points $index] f1 m1 p1
        set d0 [expr {20 * log10(max($m0, 1e-300))}]
        set d1 [expr {20 * log10(max($m1, 1e-300))}]
        if {($d0 > 0) != ($d1 > 0)} {
            incr count
            set share [expr {$d0 / ($d0 - $d1)}]
            set last [list $index \
                [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}] \
                [expr {$p0 + $share * ($p1 - $p0)}]]
        }
    }
    return [list $count $last]
}

# unity-gain crossings, the margin at the last one, the gain margin where the phase next
# reaches -180 degrees
proc mast::loop::margins {rows} {
    set points [unwrap $rows]
    set result [dict create gain_db [expr {20 * log10(max([lindex $points 0 1], 1e-300))}]]
    lassign [crossings $points] count crossing
    dict set result crossings $count
    if {$crossing eq ""} {return $result}
    lassign $crossing start frequency phase
    dict set result ugf $frequency
    dict set result pm [expr {180 + $phase}]

    # gain margin at the first phase of -180 degrees above the last crossing
    for {set index $start} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 m0 p0
        lassign [lindex $points $index] f1 m1 p1
        if {($p0 > -180) != ($p1 > -180)} {
            set share [expr {($p0 + 180) / ($p0 - $p1)}]
            set d0 [expr {20 * log10(max($m0, 1e-300))}]
            set d1 [expr {20 * log10(max($m1, 1e-300))}]
            dict set result gm_db [expr {-($d0 + $share * ($d1 - $d0))}]
            break
        }
    }
    return $result
}

# peak to peak over the last window of a transient, by default the step's
proc mast::loop::ring {rows {window ""}} {
    variable ring_window
    if {$window eq ""} {set window $ring_window}
    set end [lindex $rows end 0]
    set low ""
    set high ""
    set last_time -1e99
    foreach row $rows {
        lassign $row time value
        if {$time < $last_time} {mast::fail 2 "step times fall back at $time s"}
        set last_time $time
        if {$time < $end - $window} continue
        if {$low eq "" || $value < $low} {set low $value}
        if {$high eq "" || $value > $high} {set high $value}
    }
    if {[lindex $rows 0 0] > $end - $window} {
        mast::fail 2 "the step lasts [format %.3g $end] s, shorter than its [format %g $window] s window"
    }
    return [expr {$high - $low}]
}

# the margin that the closed-loop gain A/(1 + A) gives at the loop's unity-gain frequency, where
# |1 + T| = 2 sin(pm/2); none where |A/(1 + A)| there is under 1/2
proc mast::loop::closed_margin {rows ugf} {
    set pi [expr {acos(-1)}]
    set last_frequency -1
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] f0 r0 i0
        lassign [lindex $rows $index] f1 r1 i1
        if {$f0 <= $last_frequency || $f1 <= $f0} {mast::fail 2 "closed-loop frequencies do not rise at $f1 Hz"}
        set last_frequency $f0
        if {$ugf < $f0 || $ugf > $f1} continue
        set share [expr {(log10($ugf) - log10($f0)) / (log10($f1) - log10($f0))}]
        set d0 [expr {20 * log10(max(hypot($r0, $i0), 1e-300))}]
        set d1 [expr {20 * log10(max(hypot($r1, $i1), 1e-300))}]
        set gain [expr {10 ** (($d0 + $share * ($d1 - $d0)) / 20)}]
        if {$gain < 0.5} {return ""}
        return [expr {2 * asin(1 / (2 * $gain)) * 180 / $pi}]
    }
    mast::fail 2 "the closed-loop sweep does not reach [format %.4g $ugf] Hz"
}

# figures of a run folder that holds loop.txt, local.txt, closed.txt and step.txt
proc mast::loop::figures {folder} {
    variable ring_limit_mv
    set loop [margins [read_rows [file join $folder loop.txt] 3 10]]
    set local [margins [read_rows [file join $folder local.txt] 3 10]]
    set closed [read_rows [file join $folder closed.txt] 3 10]
    set ring_mv [expr {1e3 * [ring [read_rows [file join $folder step.txt] 2 10]]}]

    set result [dict create crossings [dict get $loop crossings] gain_db [dict get $loop gain_db] ring_mv $ring_mv]
    if {[dict exists $loop ugf]} {
        dict set result ugf_mhz [expr {[dict get $loop ugf] / 1e6}]
        set margin [closed_margin $closed [dict get $loop ugf]]
        if {$margin ne ""} {dict set result pm_closed_deg $margin}
    }
    if {[dict exists $loop gm_db]} {dict set result gm_db [dict get $loop gm_db]}
    if {[dict get $loop crossings] == 1 && $ring_mv < $ring_limit_mv} {
        dict set result pm_deg [dict get $loop pm]
    }

    # the loop broken at the stage output holds the Miller loop too; its phase is taken
    # modulo 360 degrees because the high-gain region below the crossing is not unwrapped reliably
    if {[dict exists $local pm]} {
        set margin [dict get $local pm]
        dict set result pm_local_deg [expr {$margin - 360 * round($margin / 360.0)}]
    }
    return $result
}

# the bench's post step: prints name = value, exits 1 on any fault of the run's output
proc mast::loop::post {folder} {
    return [mast::post_figures "loop margin" [list mast::loop::figures $folder]]
}
