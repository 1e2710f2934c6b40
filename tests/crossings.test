source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases crossings]
set script [file join $repo study crossings.tcl]

# helpers

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set error [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
    return [list $code $error $message]
}

# a case folder copied to scratch, each .txt file named .log as signoff names its logs
proc case_copy {name} {
    global cases
    set folder [scratch crossings-[string map {/ -} $name]]
    file delete -force $folder
    file copy [file join $cases $name] $folder
    foreach path [find_files $folder] {
        if {[file extension $path] eq ".txt"} {file rename $path [file rootname $path].log}
    }
    return $folder
}

proc find_files {folder} {
    set result {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {lappend result {*}[find_files $path]} else {lappend result $path}
    }
    return $result
}

proc verdicts {values min max} {
    lmap value $values {mast::crossings::judge [list ok $value] $min $max}
}

# limits of the project's rows

set rows [mast::crossings::read_rows [file join $repo signoff line_driver.toml] $repo]
set figures {
    quiescent.iq_out_ua quiescent.idd_ua loop.pm_deg thd.thd_db swing.swing_vpp startup.startup_us
    drive.out_low_v drive.out_high_v drive.ring_mv drive.held_gm_db swing.hf_ripple_mv
}

test crossings-1.1 {the project's rows give the specification's limits for every judged figure} -body {
    lmap figure $figures {
        set row [mast::crossings::row_of $rows $figure]
        list $row {*}[mast::crossings::limits [dict get $rows $row]]
    }
} -result {{iq_out 60 160} {idd_total {} 220} {pm 55 {}} {thd {} -60} {swing 0.8 {}} {startup {} 100} {drive_out_low {} 0.2} {drive_out_high 1.0 {}} {drive_ring {} 1} {drive_held_gm 10 {}} {hf_ripple {} 1}}

test crossings-1.2 {I_Q 0.01 uA either side of 60 and of 160} -body {
    verdicts {59.99 60.01 159.99 160.01} 60 160
} -result {under met met over}

test crossings-1.3 {the total 0.01 uA either side of 220, the bias either side of its 20 uA budget} -body {
    list [verdicts {219.99 220.01} {} 220] [verdicts {19.99 20.01} {} 20]
} -result {{met over} {met over}}

test crossings-1.4 {margin either side of 55 deg, THD either side of -60 dB} -body {
    list [verdicts {54.99 55.01} 55 {}] [verdicts {-60.01 -59.99} {} -60]
} -result {{under met} {met over}}

test crossings-1.5 {swing either side of 0.8 Vpp, start-up either side of 100 us} -body {
    list [verdicts {0.7999 0.8001} 0.8 {}] [verdicts {99.99 100.01} {} 100]
} -result {{under met} {met over}}

test crossings-1.6 {the stretch rows of drive and ripple just past and just inside their limits} -body {
    list [verdicts {0.1999 0.2001} {} 0.2] [verdicts {0.9999 1.0001} 1.0 {}] [verdicts {0.999 1.001} {} 1] \
        [verdicts {9.99 10.01} 10 {}]
} -result {{met over} {under met} {met over} {under met}}

test crossings-1.7 {a value exactly at a limit meets it, and a figure without a row is only printed} -body {
    list [verdicts {60 160} 60 160] [verdicts {-1e6 1e6} {} {}]
} -result {{met met} {met met}}

test crossings-1.8 {cells mark a miss of the specification and of a stretch row, never a missing figure} -body {
    list [mast::crossings::cell {ok 160.01} over %.2f] [mast::crossings::cell {ok 0.2001} over %.4f 1] \
        [mast::crossings::cell {ok 159.99} met %.2f] [mast::crossings::cell {missing "no run"} missing %.2f] \
        [mast::crossings::cell {garbled "nan"} garbled %.2f]
} -result {{160.01 MISS} {0.2001 stretch miss} 159.99 missing garbled}

test crossings-1.9 {a missing or garbled reading is judged missing or garbled, never met} -body {
    list [mast::crossings::judge {missing "no run folder"} 60 160] [mast::crossings::judge {garbled "abc"} {} {}]
} -result {missing garbled}

test crossings-1.10 {limits in words} -body {
    list [mast::crossings::limit_text 60 160 uA] [mast::crossings::limit_text {} -60 dB] \
        [mast::crossings::limit_text 0.8 {} Vpp] [mast::crossings::limit_text {} {} {}]
} -result {{at least 60, at most 160 uA} {at most -60 dB} {at least 0.8 Vpp} none}

# configuration files

test crossings-2.1 {rows of an included file count, and a row with samples or at does not judge the nominal figure} -body {
    set hand [mast::crossings::read_rows [file join $cases rows main.toml] $repo]
    lassign [mast::crossings::limits [dict get $hand pm]] min max
    list [lsort [dict keys $hand]] [mast::crossings::row_of $hand quiescent.iq_out_ua] [expr {$min == 55.5}] $max \
        [dict get $hand drive_ring stretch]
} -result {{drive_ring iq_out iq_out_mismatch iq_out_range pm} iq_out 1 {} true}

test crossings-2.2 {a limit that is no number, a row without its figure, a value over two lines and a missing include fail} -body {
    lmap name {garbled_min no_figure unparsed no_include} {
        lrange [failure {mast::crossings::read_rows [file join $cases rows $name.toml] $repo}] 0 1
    }
} -result {{1 {MAST 2}} {1 {MAST 2}} {1 {MAST 2}} {1 {MAST 2}}}

test crossings-2.3 {a figure that no row judges, or two rows judge, fails} -body {
    set twice [mast::crossings::read_rows [file join $cases rows twice.toml] $repo]
    list [lrange [failure {mast::crossings::row_of $twice thd.thd_fourier_db}] 0 1] \
        [lrange [failure {mast::crossings::row_of $twice thd.thd_db}] 0 1]
} -result {{1 {MAST 2}} {1 {MAST 2}}}

# figures of a run folder

test crossings-3.1 {figures of run.log and post.log, an equal figure printed twice, a missing one with its context} -body {
    set folder [case_copy figures/good]
    set result [mast::crossings::read_figures $folder {iq_quiescent_ua startup_fast_us startup_us} \
        {startup_us {iq_fast_end_ua iq_slow_end_ua}}]
    list [dict get $result iq_quiescent_ua] [dict get $result startup_fast_us] [lindex [dict get $result startup_us] 0] \
        [string match "*printed no startup_us (iq_fast_end_ua = 183.6)" [lindex [dict get $result startup_us] 1]]
} -result {{ok 183.7} {ok 0.31} missing 1}

test crossings-3.2 {nan, a garbled number and an overflow are garbled, a good figure beside them is read} -body {
    set result [mast::crossings::read_figures [case_copy figures/garbled] {iq_out_ua idd_ua pm_deg thd_db}]
    lmap name {iq_out_ua idd_ua pm_deg thd_db} {lindex [dict get $result $name] 0}
} -result {garbled garbled garbled ok}

test crossings-3.3 {a figure printed twice with two values is garbled} -body {
    set result [mast::crossings::read_figures [case_copy figures/twice] ring_mv]
    list [lindex [dict get $result ring_mv] 0] [string match "*ring_mv as 0.0021 and 0.0034" [lindex [dict get $result ring_mv] 1]]
} -result {garbled 1}

test crossings-3.4 {a folder without logs and a missing folder give missing figures} -body {
    set empty [scratch crossings-empty]
    list [dict get [mast::crossings::read_figures $empty iq_out_ua] iq_out_ua] \
        [lindex [dict get [mast::crossings::read_figures [file join $empty nokit] iq_out_ua] iq_out_ua] 0]
} -result [list [list missing "no log in [file join $repo build test scratch crossings-empty]"] missing]

# mismatch statistics

proc summary {file} {
    global cases
    set rows [mast::mc::read_values [file join $cases values $file]]
    set iq [mast::mc::corner_samples $rows crossing_iq x]
    set gm [mast::mc::corner_samples $rows crossing_held_gm x]
    set ring [mast::mc::corner_samples $rows crossing_ring x]
    set result [mast::crossings::mismatch $iq $gm $ring 4 60 160]
    return [lmap key {iq_count iq_mean iq_sigma iq_least iq_least_sample iq_greatest iq_greatest_sample iq_outside
            gm_least gm_sample ring_largest ring_sample} {
        set value [dict get $result $key]
        expr {[string is integer -strict $value] ? $value : [format %.6g $value]}
    }]
}

test crossings-4.1 {four samples in rising order: mean, sigma with n - 1, least, greatest, two outside, least margin, largest ring} -body {
    summary rising.csv
} -result {4 115 44.4223 59.9 1 160.1 4 2 9.9 2 1.2 2}

test crossings-4.2 {the same samples in falling order give the same figures} -body {
    summary falling.csv
} -result {4 115 44.4223 59.9 1 160.1 4 2 9.9 2 1.2 2}

test crossings-4.3 {equal margins and rings name the lowest sample in either order} -body {
    list [mast::crossings::extreme {4 9.9 2 9.9 3 11} least] [mast::crossings::extreme {2 9.9 4 9.9 3 11} least] \
        [mast::crossings::extreme {3 1.2 1 0.5 2 1.2} greatest]
} -result {{2 9.9} {2 9.9} {2 1.2}}

test crossings-4.4 {a garbled values file fails, an empty one gives no statistics and counts none} -body {
    set garbled [failure {mast::mc::read_values [file join $cases values garbled.csv]}]
    set empty [mast::crossings::mismatch {} {} {} 4 60 160]
    list [lrange $garbled 0 1] [dict get $empty iq_count] [dict exists $empty iq_mean] [dict exists $empty gm_least]
} -result {{1 {MAST 2}} 0 0 0}

test crossings-4.5 {a sample value that is no number fails} -body {
    lrange [failure {mast::crossings::mismatch {1 100 2 abc} {} {} 2 60 160}] 0 1
} -result {1 {MAST 2}}

# the study's configuration

test crossings-5.1 {the generated configuration passes signoff validate} -body {
    set folder [scratch crossings-config]
    set text [mast::crossings::config signoff/line_driver.toml \
        {cold_low {process ss temp -40 vdd 1.14 passives wcs} hot_high {process ff temp 125 vdd 1.26 passives bcs}} \
        40 {cold_low hot_high} hot_high]
    mast::write_file [file join $folder crossings.toml] $text
    set code [catch {exec signoff validate [file join $folder crossings.toml] 2>@1} output]
    list $code [string match "*valid*" $output] [regexp -line {^corners = \["cold_low", "hot_high"\]$} $text] \
        [regexp {name = "hot_high"\nprocess = "ff"\ntemp = 125\nvdd = 1.26\nres = "bcs"\ncap = "bcs"} $text]
} -result {0 1 1 1}

test crossings-5.2 {passives other than wcs or bcs and a sample point that is no crossing fail} -body {
    list [lrange [failure {mast::crossings::config x.toml {a {process ss temp -40 vdd 1.14 passives typ}} 4 a a}] 0 1] \
        [lrange [failure {mast::crossings::config x.toml {a {process ss temp -40 vdd 1.14 passives wcs}} 4 b a}] 0 1]
} -result {{1 {MAST 2}} {1 {MAST 2}}}

# the report from a hand-made study folder

test crossings-6.1 {the report marks each miss, shows missing and garbled figures as such, and the script fails} -body {
    set study [case_copy study]
    set report [file join [scratch crossings-report] crossings.rst]
    set code [catch {exec [info nameofexecutable] $script -report-only -samples 2 -study $study -report $report 2>@1} \
        output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    set text [mast::read_file $report report]
    list $status \
        [regexp -line {^   ff_hot_high +160\.01 MISS +garbled +20\.01 MISS +219\.99 +missing$} $text] \
        [regexp -line {^   ss_cold +missing +missing +missing +missing +missing$} $text] \
        [regexp -line {^   ss_cold_low +2 / not run +80\.00 .* 1 MISS +not run +not run$} $text] \
        [regexp -line {^   ff_cold_high_wcs +2 / 2 .* 0 +9\.99 \(10002\) stretch miss +1\.01 \(10001\) stretch miss$} $text] \
        [regexp -line {startup_us \(iq_quiescent_ua = 160\.01, iq_fast_end_ua = 160\.0, iq_slow_end_ua = 160\.0,} $text] \
        [regexp -line {^\* ``ff_cold_high_bcs``: ``I_Q samples`` missing, .* holds 0 of 2 samples\.$} $text] \
        [regexp {\mmet\M} $text]
} -result {1 1 1 1 1 1 1 0}

test crossings-6.2 {figures that a run left before it exited with an error are missing, not read} -body {
    set study [case_copy study]
    mast::write_file [file join $study nominal.record] \
        "command\thand-made nominal run\ncommit\tcase\nstatus\t2\nseconds\t3\n"
    file delete [file join $study drive_mismatch.record]
    set report [file join [scratch crossings-error] crossings.rst]
    set code [catch {exec [info nameofexecutable] $script -report-only -samples 2 -study $study -report $report 2>@1} \
        output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    set text [mast::read_file $report report]
    list $status \
        [regexp -line {^   ff_hot_high +missing +missing +missing +missing +missing$} $text] \
        [regexp -line {^\* ``ff_hot_high``: ``quiescent.iq_out_ua`` missing, run ``nominal`` exited with 2\.$} $text] \
        [regexp -line {^   ff_cold_high_wcs +2 / 0 .* +missing +missing$} $text] \
        [regexp -line {^\* ``drive_mismatch`` missing, run ``drive_mismatch`` has no record, so } $text] \
        [regexp -line {^\* run ``nominal`` exited with 2\.$} $text] [regexp {160\.01} $text]
} -result {1 1 1 1 1 1 0}

cleanupTests
