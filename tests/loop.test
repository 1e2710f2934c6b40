source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases loop]
set bench [file join $repo benches stage_loop.sp]
set post_script [file join $repo benches post.tcl]
set pi [expr {acos(-1)}]

# helpers

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [dict get $options -errorcode] $message]
}

proc write_rows {path rows} {
    set lines {}
    foreach row $rows {
        set words {}
        foreach value $row {lappend words [format %.10e $value]}
        lappend lines " [join $words { }] "
    }
    mast::write_file $path [join $lines \n]\n
}

# the bench's ac sweep, 100 points a decade from 10 Hz to 1 GHz
proc sweep {} {
    set frequencies {}
    for {set k 0} {$k <= 800} {incr k} {lappend frequencies [expr {10 ** (1 + $k / 100.0)}]}
    return $frequencies
}

proc polar_rows {frequencies magnitudes phases} {
    global pi
    set rows {}
    foreach f $frequencies m $magnitudes p $phases {
        set angle [expr {$p * $pi / 180}]
        lappend rows [list $f [expr {$m * cos($angle)}] [expr {$m * sin($angle)}]]
    }
    return $rows
}

# a0 / ((1 + jf/f1) (1 + jf/f2)) at each frequency
proc two_pole_rows {a0 f1 f2} {
    set rows {}
    foreach f [sweep] {
        set real [expr {1 - $f ** 2 / ($f1 * $f2)}]
        set imaginary [expr {$f / $f1 + $f / $f2}]
        set scale [expr {$a0 / ($real ** 2 + $imaginary ** 2)}]
        lappend rows [list $f [expr {$scale * $real}] [expr {-$scale * $imaginary}]]
    }
    return $rows
}

# unity crossing in closed form, where (1 + u/f1^2) (1 + u/f2^2) = a0^2 is a quadratic in u = f^2
proc two_pole_margin {a0 f1 f2} {
    global pi
    set a [expr {1 / ($f1 * $f2) ** 2}]
    set b [expr {1 / $f1 ** 2 + 1 / $f2 ** 2}]
    set c [expr {$a0 ** 2 - 1}]
    set ugf [expr {sqrt(2 * $c / ($b + sqrt($b ** 2 + 4 * $a * $c)))}]
    set pm [expr {180 - (atan($ugf / $f1) + atan($ugf / $f2)) * 180 / $pi}]
    set gain_db [expr {20 * log10($a0) - 10 * log10((1 + (10 / $f1) ** 2) * (1 + (10 / $f2) ** 2))}]
    return [dict create ugf $ugf pm $pm gain_db $gain_db]
}

# a settled step, 0 to 3.2 us in 10 ns, that moves by high - low in its last microsecond
proc step_rows {{high 0.0} {low 0.0}} {
    set rows {}
    for {set k 0} {$k <= 320} {incr k} {
        set time [expr {$k * 10e-9}]
        set value [expr {$k < 20 ? 0.0 : 10e-3}]
        if {$k == 250} {set value [expr {10e-3 + $high}]}
        if {$k == 300} {set value [expr {10e-3 + $low}]}
        lappend rows [list $time $value]
    }
    return $rows
}

# the closed-loop gain T/(1 + T) of loop gain rows, or -T/(1 - T) for the loop with its sign swapped
proc closed_rows {rows {sign 1}} {
    set result {}
    foreach row $rows {
        lassign $row f real imaginary
        set real [expr {$sign * $real}]
        set imaginary [expr {$sign * $imaginary}]
        set denominator [expr {(1 + $real) ** 2 + $imaginary ** 2}]
        lappend result [list $f \
            [expr {$sign * ($real * (1 + $real) + $imaginary ** 2) / $denominator}] \
            [expr {$sign * $imaginary / $denominator}]]
    }
    return $result
}

# a run folder made here, in which each text replaces its file and an empty text deletes it
set hand_loop [two_pole_rows 1000 2e3 3e6]

proc hand_folder {name {step {}} {texts {}}} {
    global hand_loop
    if {$step eq ""} {set step [step_rows]}
    set folder [scratch $name]
    write_rows [file join $folder loop.txt] $hand_loop
    write_rows [file join $folder local.txt] $hand_loop
    write_rows [file join $folder closed.txt] [closed_rows $hand_loop]
    write_rows [file join $folder step.txt] $step
    dict for {file text} $texts {
        set path [file join $folder $file]
        if {$text eq ""} {file delete $path} else {mast::write_file $path $text}
    }
    return $folder
}

proc post {folder} {
    global post_script
    set code [catch {exec [info nameofexecutable] $post_script loop $folder 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    return [list $code $output]
}

# landed sizing
set netlist [file join $cases landed size ab_stage.spice]

foreach {network first} {landed 1 tutorial 4} {
    if {$network eq "landed"} {
        set build [file join $cases landed]
    } else {
        set build [scratch loop-build-$network]
        file mkdir [file join $build size]
        file copy [file join $cases landed size ab_stage_bias.spice] [file join $build size]
        file copy [file join $cases $network size miller.spice] [file join $build size]
    }
    foreach corner {tt slow_hot fast_cold} id [list 1.$first 1.[incr first] 1.[incr first]] {
        test loop-$id "the landed sizing with the $network Miller network rings at $corner" -body {
            set figures [mast::bench::loop $bench $build $corner [scratch loop-$network-$corner] $netlist]
            puts [format "loop-%s ring %.1f mV, %d crossings" $id [dict get $figures ring_mv] [dict get $figures crossings]]
            list [dict exists $figures pm_deg] [expr {[dict get $figures ring_mv] > 1}]
        } -result {0 1}
    }
}

# ideal two-pole loop
# A0 = 100 uA/V * 1 Mohm * 5 mS * 2 kohm = 1000 (60 dB), p1 = 1/(2 pi 1 Mohm 150 pF) = 1.061 kHz and
# p2 = 1/(2 pi 2 kohm 50 pF) = 1.592 MHz. Unity falls at 0.9189 MHz with 60.07 degrees of margin, and
# the closed loop has zeta 0.61 with a 0.2 us envelope.
set ideal_a0 [expr {100e-6 * 1e6 * 5e-3 * 2e3}]
set ideal_f1 [expr {1 / (2 * $pi * 1e6 * 150e-12)}]
set ideal_f2 [expr {1 / (2 * $pi * 2e3 * 50e-12)}]
set ideal [two_pole_margin $ideal_a0 $ideal_f1 $ideal_f2]
set two_pole [file join $cases two_pole]
set two_pole_figures [mast::bench::loop $bench $two_pole tt [scratch loop-two-pole] \
    [file join $two_pole size ab_stage.spice]]
puts [format "loop-2 margin %.3f deg against %.3f by hand" [dict get $two_pole_figures pm_deg] [dict get $ideal pm]]

test loop-2.1 {the two-pole loop's margin matches the hand calculation within 1 degree} -body {
    list [dict get $two_pole_figures crossings] \
        [near [dict get $two_pole_figures pm_deg] [dict get $ideal pm] 1.0] \
        [near [dict get $two_pole_figures pm_local_deg] [dict get $ideal pm] 1.0]
} -result {1 1 1}

test loop-2.2 {unity crossing within 0.5 % and low-frequency gain within 0.01 dB} -body {
    list [near [dict get $two_pole_figures ugf_mhz] [expr {[dict get $ideal ugf] / 1e6}] \
            [expr {0.005 * [dict get $ideal ugf] / 1e6}]] \
        [near [dict get $two_pole_figures gain_db] [dict get $ideal gain_db] 0.01]
} -result {1 1}

test loop-2.4 {the closed-loop gain of the two-pole loop gives its margin within 1 degree} -body {
    near [dict get $two_pole_figures pm_closed_deg] [dict get $ideal pm] 1.0
} -result 1

test loop-2.3 {the two-pole loop settles within the step window} -body {
    expr {[dict get $two_pole_figures ring_mv] < 1}
} -result 1

# right-half-plane pair
test loop-3.1 {a negatively damped section looks alike in ac but gives no margin} -body {
    set figures [mast::bench::loop $bench $two_pole tt [scratch loop-unstable] \
        [file join $cases unstable ab_stage.spice]]
    list [dict get $figures crossings] [dict exists $figures pm_deg] [expr {[dict get $figures ring_mv] > 1}] \
        [near [dict get $figures gain_db] [dict get $two_pole_figures gain_db] 0.01] \
        [near [dict get $figures ugf_mhz] [dict get $two_pole_figures ugf_mhz] \
            [expr {0.01 * [dict get $two_pole_figures ugf_mhz]}]]
} -result {1 0 1 1 1}

# bench output faults
test loop-4.0 {the post script prints the margin of a clean folder} -body {
    lassign [post [hand_folder loop-clean]] code output
    list $code [regexp -line {^pm_deg = } $output]
} -result {0 1}

set short_rows {}
for {set k 0} {$k < 9} {incr k} {lappend short_rows [format "%g 1000 -1" [expr {10.0 * 2 ** $k}]]}
set falling_rows {}
for {set k 0} {$k < 12} {incr k} {lappend falling_rows [format "%g 1000 -1" [expr {1e6 / 2 ** $k}]]}
set brief_step {}
for {set k 0} {$k <= 50} {incr k} {lappend brief_step [format "%g 0.01" [expr {$k * 10e-9}]]}

foreach {id name texts pattern} [list \
    4.1 {loop.txt missing} {loop.txt {}} {loop.txt is missing} \
    4.2 {a word in local.txt} [dict create local.txt "10 1000 -1\n20 abc -2\n"] {'abc' is not a finite number} \
    4.7 {nan in loop.txt} [dict create loop.txt "10 1000 -1\n20 -nan 0\n"] {'-nan' is not a finite number} \
    4.3 {two columns in loop.txt} [dict create loop.txt "10 1000 -1\n20 1000\n"] {line 2: expected 3 columns} \
    4.4 {nine rows in loop.txt} [dict create loop.txt [join $short_rows \n]] {holds 9 rows} \
    4.5 {falling frequencies} [dict create loop.txt [join $falling_rows \n]] {do not rise} \
    4.6 {a 0.5 us step} [dict create step.txt [join $brief_step \n]] {shorter than its} \
    4.11 {closed.txt missing} {closed.txt {}} {closed.txt is missing} \
    4.12 {a closed-loop sweep short of the crossing} [dict create closed.txt [join $short_rows \n]] {holds 9 rows} \
    4.13 {a closed-loop sweep that ends below the crossing} [dict create closed.txt [join [lrange $falling_rows 0 end] \n]] {do not rise} \
] {
    test loop-$id "refused: $name" -body {
        set folder [hand_folder loop-fault-$id {} $texts]
        lassign [failure {mast::loop::figures $folder}] code errorcode message
        lassign [post $folder] exit output
        list $code $errorcode [regexp -- $pattern $message] $exit [regexp -line {^\w+ = } $output]
    } -result {1 {MAST 2} 1 1 0}
}

# bench decks that the runner refuses
test loop-4.8 {a deck without a title line is refused} -body {
    set folder [scratch loop-untitled]
    mast::write_file [file join $folder deck.sp] ".include \$ROOT/build/size/miller.spice\n.end\n"
    lassign [failure {mast::bench::deck [file join $folder deck.sp] {} $folder}] code errorcode message
    list $code $errorcode [regexp {no title line} $message]
} -result {1 {MAST 2} 1}

test loop-4.9 {a deck naming a $ROOT file outside build/ is refused} -body {
    set folder [scratch loop-outside]
    mast::write_file [file join $folder deck.sp] "outside\n.include \$ROOT/benches/other.sp\n.end\n"
    lassign [failure {mast::bench::deck [file join $folder deck.sp] {} $folder}] code errorcode message
    list $code $errorcode [regexp {outside build/} $message]
} -result {1 {MAST 2} 1}

test loop-4.10 {a corner that the sizing does not know is refused} -body {
    lassign [failure {mast::bench::corner_header nokit_corner netlist.spice}] code errorcode message
    list $code $errorcode [regexp {unknown corner 'nokit_corner'} $message]
} -result {1 {MAST 2} 1}

# procedures on data written here
proc window_rows {before points} {
    set rows {}
    for {set k 0} {$k <= 320} {incr k} {
        set time [expr {$k * 10e-9}]
        lappend rows [list $time [expr {$k < 220 ? $before : 1e-3}]]
    }
    foreach {k value} $points {lset rows $k 1 $value}
    return $rows
}

test loop-5.1 {ring: maximum before minimum, the pulse before the window left out} -body {
    format %.6e [mast::loop::ring [window_rows 20e-3 {250 1.7e-3 300 0.6e-3}]]
} -result 1.100000e-03

test loop-5.2 {ring: minimum before maximum} -body {
    format %.6e [mast::loop::ring [window_rows -20e-3 {240 0.1e-3 310 1.35e-3}]]
} -result 1.250000e-03

test loop-5.3 {margins on a two-pole T(jw) within 0.1 degree of the closed form} -body {
    set result [mast::loop::margins $hand_loop]
    set expected [two_pole_margin 1000 2e3 3e6]
    list [dict get $result crossings] [near [dict get $result pm] [dict get $expected pm] 0.1] \
        [near [dict get $result ugf] [dict get $expected ugf] [expr {0.002 * [dict get $expected ugf]}]] \
        [near [dict get $result gain_db] [dict get $expected gain_db] 1e-9] [dict exists $result gm_db]
} -result {1 1 1 1 0}

# 15 dB at 10 kHz falling 40 dB a decade either side crosses unity at 10^3.625 and 10^4.375 Hz. The
# phase falls 21 degrees a decade from -30 degrees at 10 Hz and passes -180 degrees where the gain is
# 15 - 40 (150/21 - 3) dB.
test loop-5.4 {with two crossings the margin is read at the last one} -body {
    set magnitudes {}
    set phases {}
    foreach f [sweep] {
        set decade [expr {log10($f)}]
        lappend magnitudes [expr {10 ** ((15 - 40 * abs($decade - 4)) / 20)}]
        lappend phases [expr {-30 - 21 * ($decade - 1)}]
    }
    set result [mast::loop::margins [polar_rows [sweep] $magnitudes $phases]]
    list [dict get $result crossings] [near [dict get $result ugf] [expr {10 ** 4.375}] 1e-6] \
        [near [dict get $result pm] [expr {180 - 30 - 21 * 3.375}] 1e-6] \
        [near [dict get $result gm_db] [expr {-(15 - 40 * (150.0 / 21 - 3))}] 1e-6]
} -result {2 1 1 1}

# 2 / (1 + jf/1 MHz)^3 has unity gain where (1 + x^2)^1.5 = 2 and reaches -180 degrees at x = sqrt(3),
# where the gain is 2/8
test loop-5.5 {gain margin of a three-pole loop} -body {
    set magnitudes {}
    set phases {}
    foreach f [sweep] {
        set x [expr {$f / 1e6}]
        lappend magnitudes [expr {2 / (1 + $x ** 2) ** 1.5}]
        lappend phases [expr {-3 * atan($x) * 180 / $pi}]
    }
    set result [mast::loop::margins [polar_rows [sweep] $magnitudes $phases]]
    set x [expr {sqrt(2 ** (2 / 3.0) - 1)}]
    list [near [dict get $result pm] [expr {180 - 3 * atan($x) * 180 / $pi}] 0.1] \
        [near [dict get $result ugf] [expr {1e6 * $x}] 2e3] \
        [near [dict get $result gm_db] [expr {20 * log10(4)}] 0.05]
} -result {1 1 1}

test loop-5.6 {a ring of 1.001 mV withholds the margin, 0.999 mV gives it} -body {
    set above [mast::loop::figures [hand_folder loop-ring-above [step_rows 0.6006e-3 -0.4004e-3]]]
    set below [mast::loop::figures [hand_folder loop-ring-below [step_rows 0.5994e-3 -0.3996e-3]]]
    list [format %.4f [dict get $above ring_mv]] [dict exists $above pm_deg] \
        [format %.4f [dict get $below ring_mv]] \
        [near [dict get $below pm_deg] [dict get [two_pole_margin 1000 2e3 3e6] pm] 0.1]
} -result {1.0010 0 0.9990 1}

# second reading of the margin from the closed-loop gain
test loop-6.1 {the closed-loop gain of the hand loop gives its margin within 0.1 degree} -body {
    set figures [mast::loop::figures [hand_folder loop-closed]]
    list [near [dict get $figures pm_closed_deg] [dict get [two_pole_margin 1000 2e3 3e6] pm] 0.1] \
        [near [dict get $figures pm_closed_deg] [dict get $figures pm_deg] 0.1]
} -result {1 1}

test loop-6.2 {the closed-loop gain of the loop with its sign swapped is 50 degrees off or gives none} -body {
    set folder [hand_folder loop-closed-swapped {} \
        [dict create closed.txt [join [lmap row [closed_rows $hand_loop -1] {join $row { }}] \n]]]
    set figures [mast::loop::figures $folder]
    expr {![dict exists $figures pm_closed_deg]
        || abs([dict get $figures pm_closed_deg] - [dict get $figures pm_deg]) > 50}
} -result 1

test loop-6.3 {a closed-loop gain under 1/2 at the crossing gives no second margin} -body {
    set rows [lmap row [closed_rows $hand_loop] {list [lindex $row 0] [expr {0.45 * [lindex $row 1]}] [expr {0.45 * [lindex $row 2]}]}]
    set figures [mast::loop::figures [hand_folder loop-closed-low {} \
        [dict create closed.txt [join [lmap row $rows {join $row { }}] \n]]]]
    list [dict exists $figures pm_closed_deg] [dict exists $figures pm_deg]
} -result {0 1}

test loop-6.4 {a sweep that ends below the crossing is refused} -body {
    set rows [lrange [closed_rows $hand_loop] 0 500]
    set folder [hand_folder loop-closed-end {} [dict create closed.txt [join [lmap row $rows {join $row { }}] \n]]]
    lassign [failure {mast::loop::figures $folder}] code errorcode message
    list $code $errorcode [regexp {does not reach} $message]
} -result {1 {MAST 2} 1}

# the line driver's loop bench on schematics
set line_bench [file join $repo benches loop.sp]
set line_cases [file join $repo tests cases line_driver]
set tutorial_line [file join $line_cases tutorial]

foreach corner {tt slow_hot fast_cold} id {7.1 7.2 7.3} {
    test loop-$id "the tutorial's default sizing as a line driver prints no margin at $corner" -body {
        set figures [mast::bench::loop $line_bench $tutorial_line $corner [scratch loop-line-tutorial-$corner] \
            [file join $tutorial_line line_driver.spice]]
        puts [format "loop-%s ring %.1f mV, %d crossings" $id [dict get $figures ring_mv] [dict get $figures crossings]]
        list [dict exists $figures pm_deg] [expr {[dict get $figures ring_mv] > 1}]
    } -result {0 1}
}

test loop-7.4 {the line driver at tt: one crossing, a settled step, and the closed-loop gain's margin within 2 degrees} -body {
    set figures [mast::bench::loop $line_bench $line_cases tt [scratch loop-line-tt] \
        [file join $line_cases 34227b0.spice]]
    puts [format "loop-7.4 pm %.2f deg, from the closed-loop gain %.2f deg, ugf %.3f MHz, gain %.1f dB, ring %.3g mV" \
        [dict get $figures pm_deg] [dict get $figures pm_closed_deg] [dict get $figures ugf_mhz] \
        [dict get $figures gain_db] [dict get $figures ring_mv]]
    list [dict get $figures crossings] [expr {[dict get $figures ring_mv] < 1}] \
        [near [dict get $figures pm_closed_deg] [dict get $figures pm_deg] 2.0]
} -result {1 1 1}

cleanupTests
