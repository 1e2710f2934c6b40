source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases swing]
set bench_script [file join $repo benches swing.tcl]
set schematic [file join $repo tests cases line_driver 34227b0.spice]
set pi [expr {acos(-1)}]

# helpers

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [dict get $options -errorcode] $message]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# THD against amplitude from a curve file, linear between its points and flat beyond them
proc read_curve {name} {
    global cases
    set points {}
    foreach line [split [mast::read_file [file join $cases $name.curve]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lappend points {*}[regexp -all -inline {\S+} $line]
    }
    return $points
}

proc curve_thd {points amplitude} {
    global evaluations
    incr evaluations
    set previous ""
    foreach {x y} $points {
        if {$amplitude <= $x} {
            if {$previous eq ""} {return $y}
            lassign $previous x0 y0
            return [expr {$y0 + ($y - $y0) * ($amplitude - $x0) / ($x - $x0)}]
        }
        set previous [list $x $y]
    }
    return $y
}

# a search on a curve with the rail at 1.2 Vpp; the result also counts the evaluations
proc search_case {name args} {
    global evaluations
    set evaluations 0
    set result [mast::swing::search [list curve_thd [read_curve $name]] 1.2 {*}$args]
    dict set result evaluations $evaluations
    return $result
}

proc within_budget {result} {
    expr {[dict get $result evaluations] <= 6 && [dict get $result evaluations] == [llength [dict get $result points]]}
}

proc greatest_pass {result} {
    set passes {}
    foreach point [dict get $result points] {
        if {[lindex $point 1] <= -40} {lappend passes [lindex $point 0]}
    }
    return [tcl::mathfunc::max {*}$passes]
}

# a peak of a 1.1 Vpp sine about 0.6 V at 6 us (sign -1 for the negative one), with a ripple of
# the given peak to peak and frequency
proc peak_rows {sign ripple frequency {step 1e-9} {length 10e-6}} {
    global pi
    set rows {}
    set count [expr {int(round($length / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        lappend rows [list $time [expr {0.6 - $sign * 0.55 * cos(2 * $pi * 1e4 * ($time - 6e-6))
            + $ripple / 2 * sin(2 * $pi * $frequency * $time)}]]
    }
    return $rows
}

proc write_rows {path rows} {
    mast::write_file $path [join [lmap row $rows {format " %.9e  %.9e " {*}$row}] \n]\n
    return $path
}

# search

test swing-1.1 {THD of -40.01 dB at 1.0 Vpp is the amplitude found} -body {
    set result [search_case just_below]
    list [dict get $result amplitude] [dict get $result thd_db] [within_budget $result]
} -result {1.0 -40.01 1}

test swing-1.2 {THD of -39.99 dB at 1.0 Vpp is not, and a lower passing point is found} -body {
    set result [search_case just_above]
    list [expr {[dict get $result amplitude] < 1.0}] [expr {[dict get $result thd_db] <= -40}] \
        [expr {[lsearch -exact -index 0 [dict get $result points] 1.0] >= 0}] [within_budget $result]
} -result {1 1 1 1}

test swing-1.3 {THD above -40 dB from the first point gives no amplitude after 6 runs} -body {
    set result [search_case above]
    list [dict exists $result amplitude] [dict get $result evaluations] [lindex [dict get $result points] 0 0]
} -result {0 6 0.8}

test swing-1.4 {THD below -40 dB up to the rails gives no amplitude and stops at the rail} -body {
    set result [search_case below]
    list [dict exists $result amplitude] [lindex [dict get $result points] end 0] [within_budget $result]
} -result {0 1.2 1}

test swing-1.5 {the greatest passing amplitude is found with the start points in either order} -body {
    set rising [search_case flat -starts {0.8 1.0}]
    set falling [search_case flat -starts {1.0 0.8}]
    list [dict get $rising amplitude] [dict get $falling amplitude] \
        [lrange [dict get $rising points] 0 1] [lrange [dict get $falling points] 0 1] \
        [within_budget $rising] [within_budget $falling]
} -result {1.0 1.0 {{0.8 -50} {1.0 -50}} {{1.0 -50} {0.8 -50}} 1 1}

test swing-1.6 {on the schematic's THD curve the search ends within 1 % under the crossing} -body {
    # -40 dB lies at 1.1110 Vpp between the curve's points at 1.11 and 1.12
    set result [search_case schematic_tt]
    set amplitude [dict get $result amplitude]
    list [expr {$amplitude <= 1.1110 && $amplitude >= 0.99 * 1.1110}] \
        [expr {$amplitude == [greatest_pass $result]}] [within_budget $result]
} -result {1 1 1}

test swing-1.7 {a first point above -40 dB sends the search down to bracket a low crossing} -body {
    set result [search_case low]
    set amplitude [dict get $result amplitude]
    list [expr {$amplitude <= 0.6 && $amplitude > 0.5}] [within_budget $result]
} -result {1 1}

test swing-1.8 {a THD that is not a number fails} -body {
    failure {mast::swing::search {apply {{amplitude} {return nan}}} 1.2}
} -match glob -result {1 {MAST 2} {THD at 0.8 Vpp is 'nan', not a number}}

test swing-1.9 {a start point above the rail fails} -body {
    failure {mast::swing::search {apply {{amplitude} {return -60}}} 0.9}
} -match glob -result {1 {MAST 2} {start point '1.0' does not lie between 0 and the rail*}}

# ripple of a window

test swing-2.1 {a 1 mV ripple at 59 MHz on a negative peak reads 1 mV within 5 %} -body {
    near [expr {1e3 * [mast::swing::ripple [peak_rows -1 1e-3 59e6]]}] 1.0 0.05
} -result 1

test swing-2.2 {a peak without ripple reads near 0} -body {
    list [expr {1e3 * [mast::swing::ripple [peak_rows -1 0 0]] < 0.001}] \
        [expr {1e3 * [mast::swing::ripple [peak_rows 1 0 0]] < 0.001}]
} -result {1 1}

test swing-2.3 {a 5 MHz ripple passes whole, a 100 kHz one of 1 mV stays under 0.05 mV} -body {
    list [near [expr {1e3 * [mast::swing::ripple [peak_rows 1 1e-3 5e6]]}] 1.0 0.05] \
        [expr {1e3 * [mast::swing::ripple [peak_rows 1 1e-3 100e3]] < 0.05}]
} -result {1 1}

test swing-2.4 {hf_ripple is the larger window, with the larger ripple on either peak} -body {
    set folder [scratch swing-windows]
    set small [write_rows [file join $folder small.txt] [peak_rows -1 0.5e-3 59e6]]
    set large [write_rows [file join $folder large.txt] [peak_rows 1 1e-3 59e6]]
    set first [mast::swing::hf_ripple [list $large $small]]
    set second [mast::swing::hf_ripple [list $small $large]]
    list [near [expr {1e3 * [dict get $first largest]}] 1.0 0.05] \
        [expr {[dict get $first largest] == [lindex [dict get $first windows] 0]}] \
        [expr {[dict get $second largest] == [lindex [dict get $second windows] 1]}] \
        [expr {[lindex [dict get $first windows] 1] < 0.6e-3}]
} -result {1 1 1 1}

test swing-2.5 {a missing window file fails} -body {
    failure {mast::swing::hf_ripple [list [file join $cases missing.txt]]}
} -result {1 {MAST 2} {missing.txt is missing}}

test swing-2.6 {a garbled number or a short row fails} -body {
    list [failure {mast::swing::hf_ripple [list [file join $cases garbled.txt]]}] \
        [failure {mast::swing::hf_ripple [list [file join $cases one_column.txt]]}]
} -result {{1 {MAST 2} {garbled.txt line 3: '9.1055O236e-02' is not a finite number}} {1 {MAST 2} {one_column.txt line 2: expected 2 columns, got '1.00000000e-09'}}}

test swing-2.7 {a window with steps of 50 ns fails, as does one too short after its first 2 us} -body {
    list [lrange [failure {mast::swing::ripple [peak_rows -1 0 0 50e-9]}] 0 1] \
        [lrange [failure {mast::swing::ripple [peak_rows -1 0 0 1e-9 6e-6]}] 0 1]
} -result {{1 {MAST 2}} {1 {MAST 2}}}

# the bench on the schematic at tt, as signoff runs a command bench

proc bench_run {tag {netlist ""} {unset {}} {limit ""}} {
    global repo bench_script schematic
    if {$netlist eq ""} {set netlist $schematic}
    set folder [scratch swing-bench-$tag]
    set header [file join $folder header.spice]
    set lines [lrange [mast::bench::corner_header tt $netlist] 0 end-1]
    mast::write_file $header "* tt\n[join $lines \n]\n.option seed=1\n"
    file mkdir [file join $folder run]
    set environment [list SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=[file join $folder run] \
        SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_RES=typ SIGNOFF_CAP=typ \
        SIGNOFF_HBT=typ SIGNOFF_SEED= MAST_BUILD=[file join $repo tests cases line_driver]]
    foreach name $unset {set environment [lsearch -all -inline -not -glob $environment $name=*]}
    set command [list env {*}$environment [info nameofexecutable]]
    if {$limit eq ""} {
        lappend command $bench_script
    } else {
        # the bench with the first stage's limit set, in a tclsh of its own
        set script [join [list [list lappend auto_path [file join $repo lib]] "package require mast" \
            [list set mast::swing::first_stage_limit $limit] {exit [mast::swing::bench]}] \n]
        lappend command << $script
    }
    set code [catch {exec {*}$command 2>[file join $folder stderr.txt]} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    mast::write_file [file join $folder stdout.txt] $output\n
    return [dict create code $code output $output folder $folder \
        figures [mast::figures [file join $folder stdout.txt]] stderr [mast::read_file [file join $folder stderr.txt]]]
}

proc schematic_run {} {
    global schematic_result
    if {![info exists schematic_result]} {
        set schematic_result [bench_run schematic]
        puts "swing bench at tt on 34227b0:\n[dict get $schematic_result output]"
    }
    return $schematic_result
}

proc figure {name} {
    return [dict get [schematic_run] figures $name]
}

# search points printed by the bench, amplitude and THD
proc printed_points {} {
    set points {}
    foreach {line amplitude thd} [regexp -all -inline -line {^search point \d+ at tt: (\S+) Vpp in, THD (\S+) dB$} [dict get [schematic_run] output]] {
        lappend points [list $amplitude $thd]
    }
    return $points
}

proc window_rows {name} {
    mast::loop::read_rows [file join [dict get [schematic_run] folder] run window_$name out.txt] 2 2
}

test swing-3.1 {the schematic at tt swings at least 0.8 Vpp within 6 runs and prints its ripple} -body {
    set run [schematic_run]
    list [dict get $run code] [expr {[figure swing_vpp] >= 0.8}] [expr {[figure thd_at_swing_db] <= -40}] \
        [expr {[figure search_runs] <= 6}] [expr {[figure search_runs] == [llength [printed_points]]}] \
        [dict exists $run figures hf_ripple_mv]
} -result {0 1 1 1 1 1}

test swing-3.2 {swing_vpp is twice the follower's output amplitude and near the sizing's prediction} -body {
    # the follower's gain is near 1, and the sizing of 34227b0 predicts 1.058 Vpp at tt
    # (swing_limit_tt of line_driver.param)
    set found [greatest_pass [dict create points [printed_points]]]
    list [near [expr {[figure swing_vpp] / $found}] 1 0.02] [near [expr {[figure swing_vpp] / 1.058}] 1 0.1]
} -result {1 1}

test swing-3.3 {the full FFT agrees with the short run at the amplitude found within 0.5 dB} -body {
    set found [greatest_pass [dict create points [printed_points]]]
    set short [lindex [lsearch -exact -index 0 -inline [printed_points] $found] 1]
    near [figure thd_at_swing_db] $short 0.5
} -result 1

test swing-3.4 {each window holds its own peak: the least output near 6 us, the greatest at the top} -body {
    set negative [window_rows negative]
    set positive [window_rows positive]
    set low [lindex [lsort -real -index 1 $negative] 0]
    set high [lindex [lsort -real -index 1 $positive] end]
    set half [expr {[figure swing_vpp] / 2}]
    list [expr {[lindex $low 0] > 5e-6 && [lindex $low 0] < 7.5e-6}] [near [lindex $low 1] [expr {0.6 - $half}] 0.02] \
        [near [lindex $high 1] [expr {0.6 + $half}] 0.02]
} -result {1 1 1}

test swing-3.5 {every run has its own folder with the kit's .spiceinit, one thread and KLU} -body {
    set run [schematic_run]
    set folders [glob -type d -directory [file join [dict get $run folder] run] *]
    set good 0
    foreach folder $folders {
        set deck [mast::read_file [file join $folder run.sp]]
        if {[file exists [file join $folder .spiceinit]] && [string match "*set num_threads=1*" $deck]
                && [string match "*.option reltol=1e-5 klu*" $deck] && [string match "*header.spice*" $deck]
                && [string match "*34227b0.spice*" $deck]} {incr good}
    }
    list [expr {[llength $folders] == [figure search_runs] + 3}] [expr {$good == [llength $folders]}]
} -result {1 1}

test swing-3.6 {every printed line that reads as name = value is a figure} -body {
    set names {}
    foreach line [split [dict get [schematic_run] output] \n] {
        if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            if {![string is double -strict $value] || [string trim $rest] ne ""} {lappend names bad:$name}
            lappend names $name
        }
    }
    lsort $names
} -result {hf_ripple_mv search_runs swing_vpp thd_at_swing_db}

test swing-3.7 {a failed simulation exits non-zero and prints no swing} -body {
    set run [bench_run no-driver [file join $cases no_driver.spice]]
    list [expr {[dict get $run code] != 0}] [dict exists $run figures swing_vpp] \
        [string match "*ngspice failed*" [dict get $run stderr]]
} -result {1 0 1}

test swing-3.8 {a missing SIGNOFF_HEADER exits non-zero before any run} -body {
    set run [bench_run no-header "" {SIGNOFF_HEADER}]
    list [expr {[dict get $run code] != 0}] [string trim [dict get $run stderr]] \
        [glob -nocomplain -directory [file join [dict get $run folder] run] *]
} -result {1 {swing: SIGNOFF_HEADER is not set} {}}

# design review R15: the first stage's limit doubled
test swing-3.9 {with the first stage's limit doubled the swing at tt moves by under 0.5 %} -body {
    set doubled [bench_run doubled "" {} 10e-6]
    puts [format "swing-3.9 limit doubled: swing %.5f Vpp against %.5f, THD there %.3f dB, ripple %.4g mV" \
        [dict get $doubled figures swing_vpp] [figure swing_vpp] [dict get $doubled figures thd_at_swing_db] \
        [dict get $doubled figures hf_ripple_mv]]
    list [dict get $doubled code] [near [expr {[dict get $doubled figures swing_vpp] / [figure swing_vpp]}] 1 0.005]
} -result {0 1}

cleanupTests
