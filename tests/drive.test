source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases drive]
set bench [file join $repo benches drive.sp]
set stage_bench [file join $repo benches stage_drive.sp]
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

proc post {folder} {
    global post_script
    set code [catch {exec [info nameofexecutable] $post_script drive $folder 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    return [list $code $output]
}

# runs of the bench: netlist, corner and, where it is not the deck's own, the pulse; a stage run
# names the build folder of ab_stage under tests/cases/drive/stage_* and takes the stage bench
set runs {
    ringing                 {netlist ringing corner tt}
    damped                  {netlist damped corner tt}
    landed                  {netlist landed corner tt}
    high_ring               {netlist high_ring corner tt}
    c13d236_fast_cold       {netlist c13d236 corner fast_cold}
    trial_fast_cold         {netlist trial_node_a corner fast_cold}
    c13d236_ff_cold         {netlist c13d236 corner ff_cold}
    trial_ff_cold           {netlist trial_node_a corner ff_cold}
    c13d236_ff_cold_doubled {netlist c13d236 corner ff_cold kick 400u}
    stage_ringing           {stage ringing corner tt}
    stage_damped            {stage damped corner tt}
    stage_high_ring         {stage high_ring corner tt}
    stage_line_driver       {stage line_driver corner tt}
}

# ff, -40 C, 1.26 V with res_wcs lies outside the locked corners
proc header {corner netlist} {
    if {$corner eq "ff_cold"} {
        return [list ".lib cornerMOSlv.lib mos_ff" ".lib cornerRES.lib res_wcs" ".temp -40" \
            ".param vdd=1.26" ".include [file normalize $netlist]"]
    }
    return [mast::bench::corner_header $corner $netlist]
}

# makes the named runs that are not made yet, two at a time
proc ensure {names} {
    global runs cases bench stage_bench run_figures run_reasons run_folders
    set pending {}
    foreach name $names {
        if {[info exists run_figures($name)]} continue
        set settings [dict get $runs $name]
        if {[dict exists $settings stage]} {
            set deck $stage_bench
            set build [file join $cases stage_[dict get $settings stage]]
            set netlist [file join $build size ab_stage.spice]
        } else {
            set deck $bench
            set build $cases
            set netlist [file join $cases [dict get $settings netlist].spice]
        }
        if {[dict exists $settings kick]} {
            set text [mast::read_file $deck]
            set changed [string map [list ".param kick=200u" ".param kick=[dict get $settings kick]"] $text]
            if {$changed eq $text} {error "[file tail $deck] holds no .param kick=200u"}
            set deck [file join [scratch drive-deck-$name] [file tail $deck]]
            mast::write_file $deck $changed
        }
        set folder [scratch drive-$name]
        mast::prepare_run $folder [mast::bench::deck $deck [header [dict get $settings corner] $netlist] $build]
        set run_folders($name) $folder
        lappend pending $name
    }
    if {![llength $pending]} return
    mast::run_pool [lmap name $pending {set run_folders($name)}] 2
    foreach name $pending {
        set run_figures($name) [dict merge [mast::figures [file join $run_folders($name) run.log]] \
            [mast::drive::figures $run_folders($name) withheld]]
        set run_reasons($name) $withheld
        set line [format "drive %s: out %.4f to %.4f V" $name \
            [dict get $run_figures($name) out_low_v] [dict get $run_figures($name) out_high_v]]
        foreach level [dict keys [mast::drive::levels [file join $run_folders($name) run.log]]] {
            append line [format ", %d mV: held %.4f V, ring %.3g mV" $level \
                [dict get $run_figures($name) held_${level}_v] [dict get $run_figures($name) ring_${level}_mv]]
            if {[dict exists $run_figures($name) gm_${level}_db]} {
                append line [format ", gm %.2f dB" [dict get $run_figures($name) gm_${level}_db]]
            }
        }
        if {[dict exists $run_figures($name) held_gm_db]} {
            append line [format "; held_gm_db %.2f dB" [dict get $run_figures($name) held_gm_db]]
        } else {
            append line "; no held_gm_db: [join $withheld {, }]"
        }
        puts $line
    }
}

proc figure {name key} {
    global run_figures
    ensure [list $name]
    return [dict get $run_figures($name) $key]
}

proc has {name key} {
    global run_figures
    ensure [list $name]
    return [dict exists $run_figures($name) $key]
}

proc levels {name} {
    global run_folders
    ensure [list $name]
    return [dict keys [mast::drive::levels [file join $run_folders($name) run.log]]]
}

proc all_held {name} {
    foreach level [levels $name] {
        if {![near [figure $name held_${level}_v] [expr {$level / 1000.0}] 0.01]} {return 0}
    }
    return 1
}

proc largest_ring {name} {
    return [tcl::mathfunc::max {*}[lmap level [levels $name] {figure $name ring_${level}_mv}]]
}

# a full run makes every run at once; -match makes only those its tests ask for
if {[tcltest::configure -match] eq "*"} {ensure [dict keys $runs]}

# released line drivers at tt
test drive-1.1 {the released node B oscillates with out held at 0.2 and 0.3 V, so no held margin} -body {
    list [expr {[figure ringing ring_200_mv] > 1}] [expr {[figure ringing ring_300_mv] > 1}] \
        [expr {[figure ringing ring_mv] == [largest_ring ringing]}] [all_held ringing] \
        [expr {[figure ringing pm_300_deg] <= 0}] [has ringing held_gm_db]
} -result {1 1 1 1 1 0}

test drive-1.2 {the RC from node B to vss settles at every held level, node A keeps under 10 dB} -body {
    list [expr {[figure damped ring_mv] < 1}] [all_held damped] [expr {[figure damped held_gm_db] < 10}]
} -result {1 1 1}

test drive-1.3 {both released line drivers sink below 0.2 V and source above 1 V} -body {
    list [expr {[figure ringing out_low_v] < 0.2}] [expr {[figure damped out_low_v] < 0.2}] \
        [expr {[figure ringing out_high_v] > 1}] [expr {[figure damped out_high_v] > 1}]
} -result {1 1 1 1}

# landed line driver
test drive-2.1 {the landed line driver stops near 0.39 V, can't hold 0.2 or 0.3 V and gives no held margin} -body {
    ensure landed
    list [near [figure landed out_low_v] 0.394 0.01] [expr {[figure landed held_300_v] > 0.35}] \
        [has landed held_gm_db] [llength [lsearch -all $run_reasons(landed) "out held at *"]]
} -result {1 1 0 2}

# behavioural stage
test drive-3.1 {ring_mv is the largest figure when the high levels ring} -body {
    list [expr {[figure high_ring ring_950_mv] > 1}] [expr {[figure high_ring ring_300_mv] < 1}] \
        [expr {[figure high_ring ring_mv] == [largest_ring high_ring]}]
} -result {1 1 1}

test drive-3.2 {the transfer is swept from 0 V to vdd} -body {
    list [near [figure high_ring out_low_v] -0.6 1e-6] [near [figure high_ring out_high_v] 1.8 1e-6]
} -result {1 1}

# ab_stage with ideal bias
test drive-4.1 {the stage without its RC oscillates with out held at 0.2 and 0.3 V, so no held margin} -body {
    list [expr {[figure stage_ringing ring_200_mv] > 1}] [expr {[figure stage_ringing ring_300_mv] > 1}] \
        [expr {[figure stage_ringing ring_mv] == max([figure stage_ringing ring_200_mv], [figure stage_ringing ring_300_mv])}] \
        [expr {[figure stage_ringing ring_mv] == [largest_ring stage_ringing]}] [all_held stage_ringing] \
        [expr {[figure stage_ringing pm_300_deg] <= 0}] [has stage_ringing held_gm_db]
} -result {1 1 1 1 1 1 0}

test drive-4.2 {the stage with the RC on node B settles at every level, node A keeps under 10 dB} -body {
    list [expr {[figure stage_damped ring_mv] < 1}] [all_held stage_damped] \
        [llength $run_reasons(stage_damped)] [expr {[figure stage_damped held_gm_db] < 10}]
} -result {1 1 0 1}

test drive-4.3 {the stages sink below 0.2 V and source above 1 V} -body {
    set result {}
    foreach name {stage_ringing stage_damped stage_line_driver} {
        lappend result [expr {[figure $name out_low_v] < 0.2}] [expr {[figure $name out_high_v] > 1}]
    }
    set result
} -result {1 1 1 1 1 1}

test drive-4.4 {ring_mv of the stage bench is the largest ring when only the high levels ring} -body {
    set high {}
    foreach level [levels stage_high_ring] {
        if {$level > 600} {lappend high [figure stage_high_ring ring_${level}_mv]}
    }
    list [expr {[tcl::mathfunc::min {*}$high] > 1}] [expr {[figure stage_high_ring ring_200_mv] < 1}] \
        [expr {[figure stage_high_ring ring_300_mv] < 1}] \
        [expr {[figure stage_high_ring ring_mv] == [tcl::mathfunc::max {*}$high]}] \
        [expr {[figure stage_high_ring ring_mv] == [largest_ring stage_high_ring]}] \
        [near [figure stage_high_ring out_low_v] -0.6 1e-6] [near [figure stage_high_ring out_high_v] 1.8 1e-6]
} -result {1 1 1 1 1 1 1}

test drive-4.5 {a build folder without the ideal bias fails the run} -body {
    set build [scratch stage-drive-no-bias]
    file mkdir [file join $build size]
    foreach name {ab_stage.spice miller.spice} {
        file copy [file join $cases stage_damped size $name] [file join $build size $name]
    }
    set code [catch {mast::bench::run $stage_bench $build tt [file join $build run] [file join $build size ab_stage.spice]} \
        message options]
    list $code [dict get $options -errorcode] [string match "ngspice failed in *" $message]
} -result {1 {MAST 2} 1}

test drive-4.6 {the line driver's stage with the RC on node A holds every level with 10 dB or more and no ring} -body {
    list [all_held stage_line_driver] [llength $run_reasons(stage_line_driver)] \
        [expr {[figure stage_line_driver held_gm_db] >= 10}] [expr {[figure stage_line_driver ring_mv] < 1}]
} -result {1 0 1 1}

test drive-4.7 {the post step prints held_gm_db of a stage run, and fails it once a kick is cut short} -body {
    ensure stage_line_driver
    set folder [scratch stage-drive-cut]
    foreach path [glob -directory $run_folders(stage_line_driver) run.log gain_*.txt kick_*.txt] {
        file copy $path $folder
    }
    lassign [post $folder] code output
    set result [list $code [regexp -line {^held_gm_db = } $output]]
    set lines [split [mast::read_file [file join $folder kick_1000.txt]] \n]
    mast::write_file [file join $folder kick_1000.txt] [join [lrange $lines 0 999] \n]\n
    lassign [post $folder] code output
    lappend result $code [regexp -line {^\w+ = } $output] [regexp {kick_1000.txt spans} $output]
} -result {0 1 1 0 1}

# node A of c13d236, undamped, and with the trial RC to vdd
test drive-5.1 {c13d236 holds every level with one crossing and keeps under 10 dB at fast_cold} -body {
    ensure c13d236_fast_cold
    list [all_held c13d236_fast_cold] [llength $run_reasons(c13d236_fast_cold)] \
        [expr {[figure c13d236_fast_cold held_gm_db] < 10}] [expr {[figure c13d236_fast_cold ring_mv] < 1}]
} -result {1 0 1 1}

test drive-5.2 {c13d236 keeps under 10 dB at ff, -40 C, 1.26 V with res_wcs} -body {
    ensure c13d236_ff_cold
    list [all_held c13d236_ff_cold] [llength $run_reasons(c13d236_ff_cold)] \
        [expr {[figure c13d236_ff_cold held_gm_db] < 10}]
} -result {1 0 1}

# The ring at 1.0 V is extrapolated from the fitted decay to the start of the window, and
# ring_mv must fall on the same side of 0.01 mV; above 1e-4 mV the two must agree within a factor
# of 2.
test drive-5.3 {c13d236's ring at 1.0 V follows its decay, above 0.01 mV only if the mode is that slow} -body {
    set result {}
    foreach name {c13d236_fast_cold c13d236_ff_cold} {
        ensure [list $name]
        set kick [mast::loop::read_rows [file join $run_folders($name) kick_1000.txt] 2 10]
        set decay [mast::drive::envelope $kick 40e-9]
        set window [expr {[lindex $kick end 0] - $mast::drive::ring_window}]
        set expected [expr {2e3 * [dict get $decay amplitude] \
            * exp(-[dict get $decay decay] * ($window - [dict get $decay centre]))}]
        set ring [figure $name ring_1000_mv]
        puts [format "drive-5.3 %s: ring %.3g mV, %.3g mV from the decay (Q %.1f)" $name $ring $expected \
            [dict get $decay q]]
        lappend result [expr {($ring > 0.01) == ($expected > 0.01)}]
        if {$expected > 1e-4} {lappend result [expr {$ring < 2 * $expected && $expected < 2 * $ring}]}
    }
    set result
} -result {1 1 1}

test drive-5.4 {the trial RC on node A gives 10 dB or more and no ring at both points} -body {
    set result {}
    foreach name {trial_fast_cold trial_ff_cold} {
        lappend result [all_held $name] [expr {[figure $name held_gm_db] >= 10}] [expr {[figure $name ring_mv] < 1}]
    }
    set result
} -result {1 1 1 1 1 1}

test drive-5.5 {the Q and frequency of the ring agree between the ac run and the kick at 1.0 V} -body {
    ensure c13d236_fast_cold
    set folder $run_folders(c13d236_fast_cold)
    set decay [mast::drive::envelope [mast::loop::read_rows [file join $folder kick_1000.txt] 2 10] 40e-9]
    set frequency [dict get $decay frequency]
    set peak [mast::drive::resonance [mast::loop::read_rows [file join $folder gain_1000.txt] 3 10] \
        [expr {$frequency / 2}] [expr {2 * $frequency}]]
    puts [format "drive-5.5 kick: %.2f MHz, Q %.2f; ac: %.2f MHz, Q %.2f" [expr {$frequency / 1e6}] \
        [dict get $decay q] [expr {[dict get $peak frequency] / 1e6}] [dict get $peak q]]
    list [near [dict get $peak q] [dict get $decay q] [expr {0.3 * [dict get $decay q]}]] \
        [near [dict get $peak frequency] $frequency [expr {0.1 * $frequency}]]
} -result {1 1}

# the pulse doubled
test drive-5.6 {doubling the pulse moves no held level, margin or crossing count} -body {
    ensure {c13d236_ff_cold c13d236_ff_cold_doubled}
    set moved {}
    dict for {key value} $run_figures(c13d236_ff_cold) {
        if {[string match ring_* $key]} continue
        set tolerance [expr {[string match *_db $key] ? 0.01 : [string match *_deg $key] ? 0.1 : 1e-4}]
        if {![near [figure c13d236_ff_cold_doubled $key] $value $tolerance]} {lappend moved $key}
    }
    set names [lsort [dict keys $run_figures(c13d236_ff_cold)]]
    list [expr {$names eq [lsort [dict keys $run_figures(c13d236_ff_cold_doubled)]]}] $moved
} -result {1 {}}

# A ring above 1e-5 mV, a thousand times the numerical floor, must scale with the pulse within 10 %.
test drive-5.7 {doubling the pulse doubles each ring within 10 %} -constraints knownBug -body {
    ensure {c13d236_ff_cold c13d236_ff_cold_doubled}
    set moved {}
    foreach level [levels c13d236_ff_cold] {
        set single [figure c13d236_ff_cold ring_${level}_mv]
        set double [figure c13d236_ff_cold_doubled ring_${level}_mv]
        if {$single > 1e-5 && ![near [expr {$double / 2}] $single [expr {0.1 * $single}]]} {
            lappend moved [format "%d mV: %.4g against %.4g" $level [expr {$double / 2}] $single]
        }
    }
    set moved
} -result {}

# procedures on data written here

# the bench's ac sweep, 100 points a decade from 10 Hz to 1 GHz, as decades
proc decades {} {
    set result {}
    for {set k 0} {$k <= 800} {incr k} {lappend result [expr {1 + $k / 100.0}]}
    return $result
}

# loop gain rows from gain in dB and phase in degrees, each a function of the decade
proc loop_rows {gain phase} {
    global pi
    set rows {}
    foreach d [decades] {
        set magnitude [expr {10 ** ([apply [list d $gain] $d] / 20.0)}]
        set angle [expr {[apply [list d $phase] $d] * $pi / 180}]
        lappend rows [list [expr {10 ** $d}] [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    return $rows
}

# a / (1 + jf/30 MHz)^3 reaches -180 degrees at sqrt(3) times 30 MHz, where the gain is a/8
proc three_pole_rows {margin} {
    set a [expr {8 * 10 ** (-$margin / 20.0)}]
    set rows {}
    foreach d [decades] {
        set x [expr {10 ** $d / 30e6}]
        set real [expr {1 - 3 * $x ** 2}]
        set imaginary [expr {3 * $x - $x ** 3}]
        set scale [expr {$a / ($real ** 2 + $imaginary ** 2)}]
        lappend rows [list [expr {10 ** $d}] [expr {$scale * $real}] [expr {-$scale * $imaginary}]]
    }
    return $rows
}

# a quiet trace of 3.02 us in 10 ns, with a high and a low sample in its last half microsecond
proc kick_rows {high low {high_first 1}} {
    set rows {}
    for {set k 0} {$k <= 302} {incr k} {lappend rows [list [expr {$k * 10e-9}] 0.0]}
    lset rows [expr {$high_first ? 260 : 290}] 1 $high
    lset rows [expr {$high_first ? 290 : 260}] 1 $low
    return $rows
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

# a run folder made here: each level maps to its held voltage, loop gain rows and kick rows
proc hand_folder {name levels} {
    set folder [scratch $name]
    set log {}
    dict for {level settings} $levels {
        lassign $settings held gain kick
        lappend log "held_${level}_v = $held"
        write_rows [file join $folder gain_$level.txt] $gain
        write_rows [file join $folder kick_$level.txt] $kick
    }
    mast::write_file [file join $folder run.log] [join $log \n]\n
    return $folder
}

proc clean_levels {{low_margin 6} {high_margin 4}} {
    return [dict create \
        300 [list 0.3 [three_pole_rows $low_margin] [kick_rows 2e-6 -1e-6]] \
        1000 [list 1.0 [three_pole_rows $high_margin] [kick_rows 1e-6 -1e-6]]]
}

# Unity falls at 10 kHz. The phase dips to -200 degrees near 1 kHz, below the crossing, then passes
# -180 degrees at decades 5.25, 6 and 7, where the gain is -25, -40 and -60 dB.
test drive-6.1 {margins: the least of three passages, the first, and none below the crossing} -body {
    set result [mast::drive::margins [loop_rows {expr {80 - 20 * $d}} {
        expr {$d < 2.5 ? -90 : $d < 3 ? -90 - 220 * ($d - 2.5) : $d < 3.5 ? -200 + 220 * ($d - 3) :
            $d < 4.5 ? -90 : $d < 5.5 ? -90 - 120 * ($d - 4.5) : $d < 6.5 ? -210 + 60 * ($d - 5.5) :
            $d < 7.5 ? -150 - 60 * ($d - 6.5) : -210}
    }]]
    list [dict get $result crossings] [near [dict get $result ugf] 1e4 1] \
        [lmap margin [dict get $result margins] {format %.3f [lindex $margin 1]}] \
        [format %.3f [dict get $result least]]
} -result {1 1 {25.000 40.000 60.000} 25.000}

# The same passages with the gain rising toward -2 dB, and the phase falling on to pass -540
# degrees at decade 8.5: the margins are 18, 12, 4 and 2 dB.
test drive-6.2 {margins: the least of four passages, the last, at -540 degrees} -body {
    set result [mast::drive::margins [loop_rows {
        expr {$d <= 5 ? 80 - 20 * $d : $d <= 7.1 ? -20 + 8 * ($d - 5) : -3.2 + 1.2 * ($d - 7.1) / 1.4}
    } {
        expr {$d < 4.5 ? -90 : $d < 5.5 ? -90 - 120 * ($d - 4.5) : $d < 6.5 ? -210 + 60 * ($d - 5.5) :
            $d < 7.5 ? -150 - 60 * ($d - 6.5) : -210 - 330 * ($d - 7.5)}
    }]]
    list [dict get $result crossings] \
        [lmap margin [dict get $result margins] {format %.3f [lindex $margin 1]}] \
        [format %.3f [dict get $result least]] [near [lindex [dict get $result margins] end 0] [expr {10 ** 8.5}] 1]
} -result {1 {18.000 12.000 4.000 2.000} 2.000 1}

# a bump after the crossing reaches 0.01 dB above or below unity at decade 6
proc bump_rows {top} {
    return [loop_rows [list expr "\$d <= 5 ? 80 - 20 * \$d : \$d <= 6 ? -20 + (20 + $top) * (\$d - 5) : $top - 20 * (\$d - 6)"] {
        expr {$d < 6.5 ? -90 : $d < 7.5 ? -90 - 180 * ($d - 6.5) : -270}
    }]
}

test drive-6.3 {a bump 0.01 dB over unity makes three crossings and withholds held_gm_db, 0.01 dB under does not} -body {
    set result {}
    foreach top {0.01 -0.01} {
        set levels [clean_levels]
        dict set levels 1000 [list 1.0 [bump_rows $top] [kick_rows 1e-6 -1e-6]]
        set folder [hand_folder drive-bump-$top $levels]
        set figures [mast::drive::figures $folder withheld]
        lassign [post $folder] code output
        lappend result [dict get $figures crossings_1000] [dict exists $figures held_gm_db] \
            $code [regexp -line {^held_gm_db = } $output] [llength $withheld]
    }
    lappend result [format %.2f [dict get $figures held_gm_db]]
} -result {3 0 0 0 1 1 1 0 1 0 6.00}

test drive-6.4 {a hold 10.01 mV off its level withholds held_gm_db, 9.99 mV does not} -body {
    set result {}
    foreach held {1.01001 0.98999 1.00999 0.99001} {
        set levels [clean_levels]
        lset levels 3 0 $held
        set folder [hand_folder drive-hold-$held $levels]
        lassign [post $folder] code output
        lappend result $code [regexp -line {^held_gm_db = } $output]
    }
    set result
} -result {0 0 0 0 0 1 0 1}

# The phase falls from -90 degrees at decade 3 to the given phase at the crossing, decade 4, and
# on at the same rate.
test drive-6.5 {a phase margin of -1 degree at the crossing withholds held_gm_db, +1 degree does not} -body {
    set result {}
    foreach phase {-181 -179} {
        set levels [clean_levels]
        dict set levels 1000 [list 1.0 [loop_rows {expr {80 - 20 * $d}} \
            [list expr "\$d < 3 ? -90 : -90 + ($phase + 90) * (\$d - 3)"]] [kick_rows 1e-6 -1e-6]]
        set folder [hand_folder drive-phase-$phase $levels]
        set figures [mast::drive::figures $folder withheld]
        lappend result [format %.2f [dict get $figures pm_1000_deg]] [dict exists $figures held_gm_db] \
            [llength $withheld]
    }
    set result
} -result {-1.00 0 1 1.00 1 0}

test drive-6.6 {held_gm_db is the least margin over the levels, in either order} -body {
    set result {}
    foreach {low high} {6 4 4 6} {
        set figures [mast::drive::figures [hand_folder drive-least-$low [clean_levels $low $high]]]
        lappend result [format %.2f [dict get $figures gm_300_db]] [format %.2f [dict get $figures gm_1000_db]] \
            [format %.2f [dict get $figures held_gm_db]]
    }
    set result
} -result {6.00 4.00 4.00 4.00 6.00 4.00}

test drive-6.7 {ring_mv is the largest ring over the levels, in either order and either sign first} -body {
    set result {}
    foreach {first second high_first} {3 2 1 2 3 0} {
        set levels [clean_levels]
        lset levels 1 2 [kick_rows [expr {$first * 1e-6}] -1e-6 $high_first]
        lset levels 3 2 [kick_rows [expr {$second * 1e-6}] -1e-6 $high_first]
        set figures [mast::drive::figures [hand_folder drive-largest-$first $levels]]
        lappend result [format %.4f [dict get $figures ring_300_mv]] [format %.4f [dict get $figures ring_1000_mv]] \
            [format %.4f [dict get $figures ring_mv]]
    }
    set result
} -result {0.0040 0.0030 0.0040 0.0030 0.0040 0.0040}

set brief_kick {}
for {set k 0} {$k <= 149} {incr k} {lappend brief_kick [format "%g 0" [expr {$k * 10e-9}]]}

foreach {id name change pattern} [list \
    8.1 {gain_1000.txt missing} {file delete [file join $folder gain_1000.txt]} {gain_1000.txt is missing} \
    8.2 {a word in kick_300.txt} {mast::write_file [file join $folder kick_300.txt] "0 0\n1e-8 abc\n"} \
        {'abc' is not a finite number} \
    8.3 {nan in gain_300.txt} {mast::write_file [file join $folder gain_300.txt] "10 1000 -1\n20 -nan 0\n"} \
        {'-nan' is not a finite number} \
    8.4 {a kick of 1.49 us} {mast::write_file [file join $folder kick_1000.txt] [join $brief_kick \n]} \
        {shorter than the 1.5e-06 s after the pulse} \
    8.5 {no held level in run.log} {mast::write_file [file join $folder run.log] "out_low_v = 0.05\n"} \
        {names no held level} \
    8.6 {run.log missing} {file delete [file join $folder run.log]} {run.log} \
] {
    test drive-$id "refused: $name" -body {
        set folder [hand_folder drive-fault-$id [clean_levels]]
        eval $change
        lassign [failure {mast::drive::figures $folder}] code errorcode message
        lassign [post $folder] exit output
        list $code $errorcode [regexp -- $pattern $message] $exit [regexp -line {^\w+ = } $output]
    } -result {1 {MAST 2} 1 1 0}
}

# 1/(1 + T) with T = -jQ (f0^2 - f^2) / (f f0) is a band-pass of exactly that Q around f0
test drive-9.1 {resonance: the Q of a band-pass within 3 %, its frequency within a sweep step} -body {
    set result {}
    foreach q {5 8.5} {
        set rows {}
        foreach d [decades] {
            set f [expr {10 ** $d}]
            lappend rows [list $f 0.0 [expr {-$q * (50e6 ** 2 - $f ** 2) / ($f * 50e6)}]]
        }
        set peak [mast::drive::resonance $rows 25e6 100e6]
        lappend result [near [dict get $peak q] $q [expr {0.03 * $q}]] [near [dict get $peak frequency] 50e6 0.6e6]
    }
    set result
} -result {1 1 1 1}

test drive-9.2 {envelope: the Q and frequency of a damped sine within 1 %} -body {
    set frequency 48e6
    set q 8.5
    set decay [expr {$pi * $frequency / $q}]
    set rows {}
    for {set k 0} {$k <= 5000} {incr k} {
        set time [expr {$k * 0.2e-9}]
        set value [expr {$time < 20e-9 ? 0.0 : 0.01 * exp(-$decay * ($time - 20e-9)) * sin(2 * $pi * $frequency * ($time - 20e-9))}]
        lappend rows [list $time $value]
    }
    set ring [mast::drive::envelope $rows 20e-9]
    list [near [dict get $ring q] $q [expr {0.01 * $q}]] [near [dict get $ring frequency] $frequency [expr {0.01 * $frequency}]] \
        [dict get $ring peaks]
} -result {1 1 13}

test drive-9.3 {envelope and resonance refuse data that hold no ring} -body {
    set flat {}
    for {set k 0} {$k <= 100} {incr k} {lappend flat [list [expr {$k * 1e-9}] [expr {$k == 50 ? 1e-3 : 0.0}]]}
    lassign [failure {mast::drive::envelope $flat 0}] code errorcode message
    set wide [loop_rows {expr {-3}} {expr {0}}]
    lassign [failure {mast::drive::resonance $wide 1e6 1e8}] code2 errorcode2 message2
    list $code $errorcode [regexp {1 maxima} $message] $code2 $errorcode2 [regexp {no half-power point} $message2]
} -result {1 {MAST 2} 1 1 {MAST 2} 1}

cleanupTests
