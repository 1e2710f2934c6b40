source [file join [file dirname [file normalize [info script]]] common.tcl]

set usage "usage: tclsh study/crossings.tcl ?-jobs N? ?-samples N? ?-seed S? ?-study FOLDER? ?-report PATH?\
?-report-only?"
set jobs 4
set samples 40
set seed 1
set study build/crossings
set report doc/crossings.rst
set report_only 0
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        -jobs {set argv [lassign $argv jobs]}
        -samples {set argv [lassign $argv samples]}
        -seed {set argv [lassign $argv seed]}
        -study {set argv [lassign $argv study]}
        -report {set argv [lassign $argv report]}
        -report-only {set report_only 1}
        default {puts stderr $usage; exit 2}
    }
}
foreach {name value least} [list -jobs $jobs 1 -samples $samples 2 -seed $seed 0] {
    if {![string is integer -strict $value] || $value < $least} {
        puts stderr "crossings study: $name needs an integer of at least $least\n$usage"
        exit 2
    }
}

# crossings of the operating range, in the order of the architecture's table
set crossings {
    ss_cold          {process ss temp -40 vdd 1.2  passives wcs}
    ss_cold_low      {process ss temp -40 vdd 1.14 passives wcs}
    ss_hot_low       {process ss temp 125 vdd 1.14 passives wcs}
    ff_hot_low       {process ff temp 125 vdd 1.14 passives bcs}
    ff_cold_high_bcs {process ff temp -40 vdd 1.26 passives bcs}
    ff_hot_high      {process ff temp 125 vdd 1.26 passives bcs}
    ss_bcs           {process ss temp 27  vdd 1.2  passives bcs}
    ff_wcs           {process ff temp 27  vdd 1.2  passives wcs}
    ff_cold_high_wcs {process ff temp -40 vdd 1.26 passives wcs}
    tt_hot           {process tt temp 125 vdd 1.2  passives bcs}
}
set benches {quiescent startup drive loop thd swing}
# with the generator's drift flattened, I_Q is highest at ff_hot_high, so its samples run too
set iq_points {ss_cold_low ff_cold_high_bcs ff_cold_high_wcs ff_hot_high}
set drive_points {ff_cold_high_bcs ff_cold_high_wcs}

# the generator's own budget, held at its worst point of the range
set budget {figure quiescent.ibias_ua max 20 crossing ff_hot_high}

set config [file join $study crossings.toml]
set project_config signoff/line_driver.toml

# figures in groups: bench, name, heading, format
set groups {
    "Currents and start-up" {
        quiescent iq_out_ua "I_Q (uA)" %.2f
        quiescent idr_ua "I_DR (uA)" %.2f
        quiescent ibias_ua "bias (uA)" %.2f
        quiescent idd_ua "total (uA)" %.2f
        startup startup_us "start-up (us)" %.3g
    }
    "Drive and the kicked holds" {
        drive out_low_v "out_low_v (V)" %.4f
        drive out_high_v "out_high_v (V)" %.4f
        drive ring_mv "ring_mv (mV)" %.3g
        drive held_gm_db "held_gm_db (dB)" %.2f
    }
    "Loop, distortion and swing" {
        loop pm_deg "pm_deg (deg)" %.2f
        thd thd_db "thd_db (dB)" %.2f
        swing swing_vpp "swing_vpp (Vpp)" %.4f
        swing hf_ripple_mv "hf_ripple_mv (mV)" %.3g
    }
}

# figures that a missing one quotes from the same run
set context {
    startup_us {iq_quiescent_ua iq_fast_end_ua iq_slow_end_ua startup_fast_us startup_slow_us}
    pm_deg {crossings ring_mv pm_closed_deg}
    swing_vpp {search_runs thd_at_swing_db}
    held_gm_db {gm_200_db gm_300_db gm_950_db gm_1000_db}
    ring_mv {ring_200_mv ring_300_mv ring_950_mv ring_1000_mv}
}

# a report from earlier runs needs neither the layout nor the commit
if {$report_only} {
    set started [clock milliseconds]
} else {
    study_start "crossings study" build/gds/line_driver.gds $study 0
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- . :!$report] ne ""} {append commit " + changes"}
}
file mkdir $study

set runs [list \
    nominal [list signoff sim $config {*}$benches --corner [join [dict keys $crossings] ,] --samples 0 \
        -j $jobs --out [file join $study nominal]] \
    iq_mismatch [list signoff sim $config quiescent --corner [join $iq_points ,] --samples $samples \
        --seed $seed -j $jobs --out [file join $study iq_mismatch]] \
    drive_mismatch [list signoff sim $config drive --corner [join $drive_points ,] --samples $samples \
        --seed $seed --schematic -j $jobs --out [file join $study drive_mismatch]]]

# runs, each with a record of its command, commit, exit status and time
proc record_path {name} {return [file join $::study $name.record]}

if {!$report_only} {
    file delete {*}[lmap name [dict keys $runs] {record_path $name}]
    mast::write_file $config [mast::crossings::config $project_config $crossings $samples $iq_points $drive_points]
    dict for {name command} $runs {
        # signoff refuses an output folder that it did not write, and one left by an older study
        # must not pass for this run's
        file delete -force [file join $study $name]
        puts "crossings study: $name: [join $command]"
        set start [clock milliseconds]
        set status 0
        if {[catch {exec {*}$command >& [file join $study $name.log]} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            if {$status == -1} {puts stderr "crossings study: $name: $message"}
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000}]
        mast::write_file [record_path $name] \
            [join [list "command\t[join $command]" "commit\t$commit" "status\t$status" "seconds\t$seconds"] \n]\n
        puts "crossings study: $name exited with $status after $seconds s ([elapsed] in all)"
    }
}

set records {}
foreach name [dict keys $runs] {
    set path [record_path $name]
    if {![file exists $path]} {
        dict set records $name {}
        continue
    }
    set record {}
    foreach line [split [string trim [mast::read_file $path record]] \n] {
        lassign [split $line \t] key value
        dict set record $key $value
    }
    foreach key {command commit status seconds} {
        if {![dict exists $record $key]} {
            puts stderr "crossings study: $path holds no $key"
            exit 2
        }
    }
    dict set records $name $record
}

# why the files of a run can't be read, or nothing; a run that signoff ended with an error may
# have left part of its folder
proc run_failed {name} {
    set record [dict get $::records $name]
    if {![dict size $record]} {return "run ``$name`` has no record"}
    if {[dict get $record status] ni {0 1}} {return "run ``$name`` exited with [dict get $record status]"}
    return ""
}

proc run_label {name} {
    set record [dict get $::records $name]
    if {![dict size $record]} {return "run ``$name`` (no record, not run)"}
    return "``[dict get $record command]``, commit [dict get $record commit]"
}

# limits from the project's rows; I_DR has no row, and the bias current has the generator's budget
set without_row [list quiescent.idr_ua [dict get $budget figure]]
try {
    set rows [mast::crossings::read_rows $project_config]
    set limits {}
    dict for {group figures} $groups {
        foreach {bench name heading format} $figures {
            if {"$bench.$name" in $without_row} {
                dict set limits $bench.$name [dict create row "" min "" max "" stretch 0 unit ""]
                continue
            }
            set row [mast::crossings::row_of $rows $bench.$name]
            lassign [mast::crossings::limits [dict get $rows $row]] min max
            set stretch [expr {[dict exists $rows $row stretch] && [dict get $rows $row stretch]}]
            set unit [expr {[dict exists $rows $row unit] ? [dict get $rows $row unit] : ""}]
            dict set limits $bench.$name [dict create row $row min $min max $max stretch $stretch unit $unit]
        }
    }
} trap {MAST} {message} {
    puts stderr "crossings study: $message"
    exit 2
}
dict set limits [dict get $budget figure] unit uA
set iq_row [dict get $limits quiescent.iq_out_ua]

# figures at every crossing
set nominal [file join $study nominal spec]
set readings {}
set misses {}
set stretch_misses {}
set absent {}
dict for {crossing point} $crossings {
    foreach bench $benches {
        set names {}
        dict for {group figures} $groups {
            foreach {from name heading format} $figures {if {$from eq $bench} {lappend names $name}}
        }
        set folder [file join $nominal $bench $crossing]
        set failed [run_failed nominal]
        dict for {name reading} [mast::crossings::read_figures $folder $names $context] {
            if {$failed ne ""} {set reading [list missing $failed]}
            dict set readings $crossing $bench.$name $reading
        }
    }
}

proc label_of {figure} {
    foreach {group figures} $::groups {
        foreach {bench name heading format} $figures {
            if {"$bench.$name" eq $figure} {return [list $heading $format]}
        }
    }
}

# limits that apply to one figure at one crossing
proc limit_at {figure crossing} {
    set limit [dict get $::limits $figure]
    if {$figure eq [dict get $::budget figure]} {
        dict set limit stretch 0
        dict set limit row "budget"
        dict set limit min ""
        dict set limit max [expr {$crossing eq [dict get $::budget crossing] ? [dict get $::budget max] : ""}]
    }
    return $limit
}

set sections {}
lappend sections ".. Generated by study/crossings.tcl, which make crossings runs. Edit the script, not this file."
set title "Crossings of the operating range"
lappend sections "$title\n[string repeat = [string length $title]]"
lappend sections "The line driver is signed off at 1.2 V at tt, slow_hot and fast_cold, while its operating range\
is -40 C to 125 C and 1.14 V to 1.26 V. The ten crossings below, those of the section Crossings study of the\
mast-drive architecture, cover the rest of that range outside CI. At each crossing signoff runs the ``quiescent``,\
``startup``, ``drive``, ``loop``, ``thd`` and ``swing`` testbenches on the extracted line driver at trim code 8.\
Each crossing is a corner of the study's own configuration ``$config``, which the script writes. It includes\
``$project_config`` and adds the crossings and three rows without limits that draw the mismatch samples.\
The passives column gives the corner of both the resistors and the capacitors."
set table {}
dict for {crossing point} $crossings {
    dict with point {}
    lappend table [list $crossing mos_$process "$temp C" "$vdd V" $passives]
}
lappend sections [rst_table "Crossings" {crossing process temperature supply passives} $table]

set heading "Runs"
lappend sections "$heading\n[string repeat - [string length $heading]]"
set table {}
dict for {name record} $records {
    if {![dict size $record]} {
        lappend table [list $name "not run" "" "" ""]
        continue
    }
    lappend table [list $name "``[dict get $record command]``" [dict get $record commit] [dict get $record status] \
        [format "%d min %02d s" [expr {[dict get $record seconds] / 60}] [expr {[dict get $record seconds] % 60}]]]
}
lappend sections [rst_table "signoff runs of the study" {run command commit "exit status" time} $table]
lappend sections "signoff sim exits with 1 when a row of the project's configuration misses or is not measured at\
a crossing, and with 0 when none does. The figures below are judged by the script against the same rows. The drive\
samples run on the schematic, because an extracted ``drive`` run takes about three minutes and 80 of them\
would not fit the study's half hour on five cores."

set heading "Limits"
lappend sections "$heading\n[string repeat - [string length $heading]]"
set table {}
dict for {group figures} $groups {
    foreach {bench name heading format} $figures {
        set limit [dict get $limits $bench.$name]
        dict with limit {}
        set kind [expr {$row eq "" ? "" : ($stretch ? "stretch" : "specification")}]
        set text [mast::crossings::limit_text $min $max $unit]
        if {"$bench.$name" eq [dict get $budget figure]} {
            set kind "budget"
            set text "[mast::crossings::limit_text {} [dict get $budget max] $unit] at\
                [dict get $budget crossing]"
        }
        lappend table [list "``$bench.$name``" [expr {$row eq "" ? "" : "``$row``"}] $kind $text]
    }
}
lappend sections [rst_table "Rows that judge the figures" {figure row kind limit} $table]
lappend sections "A value past a limit of the specification is marked MISS, and one past a stretch row is marked\
stretch miss. The generator's budget is held at ff, 125 C and 1.26 V only, its worst point of the range. A figure\
that a run did not print, or printed as no number, is shown as missing or garbled and is listed with its reason\
under Misses."

# one table for each group
dict for {group figures} $groups {
    lappend sections "$group\n[string repeat - [string length $group]]"
    set header [list crossing]
    foreach {bench name heading format} $figures {lappend header $heading}
    set table {}
    dict for {crossing point} $crossings {
        set row [list $crossing]
        foreach {bench name heading format} $figures {
            set reading [dict get $readings $crossing $bench.$name]
            set limit [limit_at $bench.$name $crossing]
            set verdict [mast::crossings::judge $reading [dict get $limit min] [dict get $limit max]]
            lappend row [mast::crossings::cell $reading $verdict $format [dict get $limit stretch]]
            set entry [list $crossing $bench.$name $reading $verdict $limit]
            if {$verdict in {missing garbled}} {lappend absent $entry}
            if {$verdict in {under over}} {
                if {[dict get $limit stretch]} {lappend stretch_misses $entry} else {lappend misses $entry}
            }
        }
        lappend table $row
    }
    lappend sections [rst_table "$group on the extracted line driver, from [run_label nominal]" $header $table]
}

# mismatch at the worst crossings
set heading "Mismatch at the worst crossings"
lappend sections "$heading\n[string repeat - [string length $heading]]"
lappend sections "signoff draws $samples samples with the kit's mismatch sections (seed $seed) at the worst\
crossings of the section Crossings study of the mast-drive architecture, and at ``ff_hot_high``, where the\
present generator puts the high end of I_Q: the ``quiescent`` testbench on the\
extracted line driver at [join [lmap point $iq_points {string cat ``$point``}] {, }], and the ``drive``\
testbench with its kicked holds on the schematic at [join [lmap point $drive_points {string cat ``$point``}] { and }].\
The I_Q window of the row ``iq_out`` applies to every sample. Sigma is taken with n - 1."
set values {}
set failure ""
foreach name {iq_mismatch drive_mismatch} {
    set path [file join $study $name spec values.csv]
    set failed [run_failed $name]
    if {$failed ne ""} {
        dict set values $name {}
        lappend absent [list "" $name [list missing "$failed, so $path is not read"] missing {}]
    } elseif {[catch {mast::mc::read_values $path} result]} {
        dict set values $name {}
        lappend absent [list "" $name [list missing $result] missing {}]
    } else {
        dict set values $name $result
    }
}
set low [dict get $iq_row min]
set high [dict get $iq_row max]
set gm_limit [dict get $limits drive.held_gm_db]
set ring_limit [dict get $limits drive.ring_mv]
set table {}
foreach crossing $iq_points {
    set iq [mast::mc::corner_samples [dict get $values iq_mismatch] crossing_iq $crossing]
    set gm {}
    set ring {}
    if {$crossing in $drive_points} {
        set gm [mast::mc::corner_samples [dict get $values drive_mismatch] crossing_held_gm $crossing]
        set ring [mast::mc::corner_samples [dict get $values drive_mismatch] crossing_ring $crossing]
    }
    set summary [mast::crossings::mismatch $iq $gm $ring $samples $low $high]
    set counts {}
    foreach {quantity label run} {iq I_Q iq_mismatch gm held_gm_db drive_mismatch ring ring_mv drive_mismatch} {
        if {$quantity ne "iq" && $crossing ni $drive_points} continue
        set count [dict get $summary ${quantity}_count]
        if {$count != $samples && [run_failed $run] eq ""} {
            lappend absent [list $crossing "$label samples" \
                [list missing "[file join $study $run spec values.csv] holds $count of $samples samples"] missing {}]
        }
    }
    if {[dict exists $summary iq_mean]} {
        set outside [dict get $summary iq_outside]
        set iq_cells [list [number [dict get $summary iq_mean] %.2f] [number [dict get $summary iq_sigma] %.2f] \
            "[number [dict get $summary iq_least] %.2f] ([dict get $summary iq_least_sample])" \
            "[number [dict get $summary iq_greatest] %.2f] ([dict get $summary iq_greatest_sample])" \
            [expr {$outside ? "$outside MISS" : 0}]]
        if {$outside} {
            lappend misses [list $crossing "I_Q samples" \
                [list ok $outside] over [dict create row iq_out min $low max $high stretch 0 unit uA] \
                "[dict get $summary iq_least] to [dict get $summary iq_greatest] uA"]
        }
    } else {
        set iq_cells [lrepeat 5 missing]
    }
    set drive_cells [list "not run" "not run"]
    if {$crossing in $drive_points} {
        set drive_cells {}
        foreach {quantity key limit format} [list gm gm_least $gm_limit %.2f ring ring_largest $ring_limit %.3g] {
            if {![dict exists $summary $key]} {
                lappend drive_cells missing
                continue
            }
            set value [dict get $summary $key]
            set sample [dict get $summary ${quantity}_sample]
            set verdict [mast::crossings::judge [list ok $value] [dict get $limit min] [dict get $limit max]]
            set text "[format $format $value] ($sample)"
            if {$verdict in {under over}} {
                append text " stretch miss"
                lappend stretch_misses [list $crossing drive.[expr {$quantity eq "gm" ? "held_gm_db" : "ring_mv"}] \
                    [list ok $value] $verdict $limit "sample $sample"]
            }
            lappend drive_cells $text
        }
    }
    set drive_count [expr {$crossing in $drive_points ? [dict get $summary gm_count] : "not run"}]
    lappend table [list $crossing "[dict get $summary iq_count] / $drive_count" {*}$iq_cells {*}$drive_cells]
}
lappend sections [rst_table "I_Q (uA) of the quiescent samples from [run_label iq_mismatch], and the least held_gm_db (dB)\
and largest ring_mv (mV) of the drive samples from [run_label drive_mismatch]" \
    [list crossing "samples I_Q / drive" mean sigma "least (sample)" "greatest (sample)" \
        "outside [format %g $low] to [format %g $high]" "least held_gm_db (sample)" "largest ring_mv (sample)"] $table]

# every miss in words
set heading "Misses"
lappend sections "$heading\n[string repeat - [string length $heading]]"
proc miss_line {entry} {
    lassign $entry crossing figure reading verdict limit extra
    lassign $reading state value
    set where [expr {$crossing eq "" ? "" : "``$crossing``: "}]
    if {$state ne "ok"} {return "* $where``$figure`` $state, $value."}
    if {$figure eq "I_Q samples"} {
        return "* $where$value of the I_Q samples lie outside [format %g [dict get $limit min]] to\
            [format %g [dict get $limit max]] uA (row ``iq_out``), with samples from $extra."
    }
    set unit [dict get $limit unit]
    set text [mast::crossings::limit_text [dict get $limit min] [dict get $limit max] $unit]
    set row [dict get $limit row]
    set label [expr {$row eq "budget" ? "the generator's budget" : "row ``$row``"}]
    set of [expr {$extra eq "" ? "" : " of $extra"}]
    return "* $where``$figure``$of is [format %.6g $value][expr {$unit eq "" ? "" : " $unit"}],\
        [expr {$verdict eq "over" ? "above" : "below"}] $label ($text)."
}
if {[llength $misses]} {
    lappend sections "Limits of the specification missed:" [join [lmap entry $misses {miss_line $entry}] \n]
} else {
    lappend sections "No figure misses a limit of the specification."
}
if {[llength $stretch_misses]} {
    lappend sections "Stretch rows missed:" [join [lmap entry $stretch_misses {miss_line $entry}] \n]
} else {
    lappend sections "No figure misses a stretch row."
}
if {[llength $absent]} {
    lappend sections "Figures missing or garbled, which count as misses:" [join [lmap entry $absent {miss_line $entry}] \n]
} else {
    lappend sections "Every figure was printed as a number."
}
set errors {}
dict for {name record} $records {
    if {![dict size $record]} {
        lappend errors "* run ``$name`` has no record."
    } elseif {[dict get $record status] ni {0 1}} {
        lappend errors "* run ``$name`` exited with [dict get $record status]."
    }
}
if {[llength $errors]} {lappend sections "Runs that did not end:" [join $errors \n]}

mast::write_file $report [join $sections \n\n]\n
puts "crossings study: [llength $misses] misses, [llength $stretch_misses] stretch misses,\
[llength $absent] missing or garbled, $report written after [elapsed]"
exit [expr {[llength $misses] || [llength $absent] || [llength $errors] ? 1 : 0}]
