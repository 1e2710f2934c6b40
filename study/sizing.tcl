source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign [study_options sizing $argv] jobs fresh

set study build/study
set bench_decks {loop benches/stage_loop.sp drive benches/stage_drive.sp}
set corners {tt slow_hot fast_cold}
set rule $mast::stability_lag

# one ngspice run a sizing, so that -jobs counts the cores in use
set fixed {-vdd 1.2 -rl 500 -cl 50p -iq 100u -swing 0.8 -jobs 1}
set keys {alpha n gamma lout vov lmirror vovm cc rc cascode lcascode lift rz cz ra ca}
set chosen {alpha 0.5 n 15 gamma 3 lout 0.35u vov 0.12 lmirror 2u vovm 0.25 cc 6p rc 500 cascode 0.07 lcascode 1u lift 0.11
    rz 10k cz 4p ra 10k ca 4p}
set tutorial {alpha 0.2 n 50 gamma 5 lout 1u vov 0.12 lmirror 4u vovm 0.2 cc 6p rc 500 cascode 1 lcascode 0 lift 0
    rz 0 cz 0 ra 0 ca 0}
set undamped [dict replace $chosen rz 0 cz 0 ra 0 ca 0]
set node_b_only [dict replace $chosen ra 0 ca 0]
set sweeps {
    alpha {0.2 0.3 0.4 0.5 0.6}
    n {10 12 15 20 25 50}
    gamma {1.5 2 3 5}
    lout {0.35u 0.5u 1u}
    vov {0.10 0.12 0.15}
    vovm {0.2 0.25 0.3}
    lmirror {2u 4u}
    cascode {0.04 0.05 0.07 0.1 0.15}
    lcascode {0.35u 0.5u 1u 2u}
    lift {0.05 0.08 0.11 0.13 0.15}
    rz {5k 10k 20k}
    cz {0.4p 1p 2p 4p 6p}
    ra {5k 10k 20k}
    ca {1p 2p 4p 6p}
}
set grid_axes {
    alpha {0.3 0.4 0.5}
    n {15 20 25}
    gamma {1.5 2 3}
    lout {0.35u 0.5u}
    vov {0.12 0.15}
}
set grid_fixed {lmirror 2u vovm 0.2 cc 4p rc 500 cascode 0.07 lcascode 1u lift 0.11 rz 10k cz 4p ra 10k ca 4p}
set miller_cc {2p 3p 4p 6p 8p}
set miller_rc {100 250 500 1k 2k}

if {![file isdirectory build/char]} {
    puts stderr "sizing study: build/char is missing, run make tables first"
    exit 2
}
# -fresh clears only this study's files, because other studies keep their folders under build/study
if {$fresh} {
    foreach name {points miller figures sizing.tsv miller.tsv grid.tsv tables.rst} {
        file delete -force [file join $study $name]
    }
}
file mkdir $study
set started [clock milliseconds]

# points

proc point_folder {settings} {
    set parts {}
    foreach key $::keys {lappend parts $key[dict get $settings $key]}
    return [file join $::study points [join $parts _]]
}

proc size_arguments {settings} {
    set arguments $::fixed
    foreach key $::keys {lappend arguments -$key [dict get $settings $key]}
    return $arguments
}

set points {}
proc add_point {settings} {
    set folder [point_folder $settings]
    dict set ::points $folder $settings
    return $folder
}

set sweep_rows {}
dict for {swept values} $sweeps {
    foreach value $values {
        lappend sweep_rows [list $swept $value [add_point [dict replace $chosen $swept $value]]]
    }
}
lappend sweep_rows [list tutorial - [add_point $tutorial]]
lappend sweep_rows [list undamped - [add_point $undamped]]
lappend sweep_rows [list node_b_only - [add_point $node_b_only]]
set chosen_folder [point_folder $chosen]
set tutorial_folder [point_folder $tutorial]
set undamped_folder [point_folder $undamped]
set node_b_only_folder [point_folder $node_b_only]

set grid_rows {}
foreach alpha [dict get $grid_axes alpha] {
    foreach n [dict get $grid_axes n] {
        foreach gamma [dict get $grid_axes gamma] {
            foreach lout [dict get $grid_axes lout] {
                foreach vov [dict get $grid_axes vov] {
                    set settings [dict merge $grid_fixed [dict create alpha $alpha n $n gamma $gamma lout $lout vov $vov]]
                    lappend grid_rows [list $settings [add_point $settings]]
                }
            }
        }
    }
}

# sizing pool

# a sizing is reused only when it is newer than the code and the tables it came from
set size_sources [concat bin/mast [glob lib/mast/*.tcl] [glob build/char/*.tsv]]
set size_newest [tcl::mathfunc::max {*}[lmap path $size_sources {file mtime $path}]]

proc size_reusable {folder} {
    set path [file join $folder size.status]
    if {![file exists $path] || [file mtime $path] < $::size_newest} {return 0}
    lassign [split [mast::read_file $path] \n] code arguments
    if {$arguments ne [size_arguments [dict get $::points $folder]]} {return 0}
    if {$code eq "0"} {return [file exists [file join $folder size line_driver.param]]}
    return [expr {$code in {2 3}}]
}

proc size_start {folder} {
    set arguments [size_arguments [dict get $::points $folder]]
    file delete -force $folder
    file mkdir $folder

    # the link is relative so that the study folder can move with the build folder
    exec ln -s ../../../char [file join $folder char]
    size_launch $folder $arguments {size lv}
}

set to_size {}
dict for {folder settings} $points {
    if {![size_reusable $folder]} {lappend to_size $folder}
}
puts "sizing [llength $to_size] of [dict size $points] points, $jobs at a time"
size_pool $to_size $jobs size_start
puts "sizing done after [elapsed]"

proc size_result {folder} {
    lassign [split [mast::read_file [file join $folder size.status]] \n] code
    set result [dict create code $code folder $folder]
    if {$code ne "0"} {
        dict set result refusal [size_refusal $folder {size lv} $code]
        return $result
    }
    set param {}
    foreach line [split [mast::read_file [file join $folder size line_driver.param]] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {dict set param $key $value}
    }
    dict set result param $param
    set area 0.0
    foreach line [split [mast::read_file [file join $folder size ab_stage.spice]] \n] {
        if {[regexp -nocase {^X\S+\s.*\sw=(\S+)\s+l=(\S+)} $line -> width length]} {
            set area [expr {$area + [mast::value $width] * [mast::value $length] * 1e12}]
        }
    }
    dict set result area $area
    return $result
}

set sized {}
dict for {folder settings} $points {
    dict set sized $folder [size_result $folder]
}

# bench decks

set bench_folders {}
set bench_pending {}

# held levels in mV, as the drive deck lists them
if {![regexp -line {^set levels = \(([0-9 ]+)\)$} [mast::read_file [dict get $bench_decks drive]] -> levels]} {
    puts stderr "sizing study: [dict get $bench_decks drive] lists no held levels"
    exit 2
}

proc bench_folder {build kind corner} {
    if {$kind eq "loop"} {return [file join $build $corner]}
    return [file join $build ${kind}_$corner]
}

# a drive run must print the transfer and every held level, and its post step must read the
# run; the reasons that withhold held_gm_db are kept beside the figures
proc bench_figures {kind folder} {
    if {$kind eq "loop"} {return [mast::loop::figures $folder]}
    set figures [mast::figures [file join $folder run.log]]
    foreach name [concat {out_low_v out_high_v} [lmap level $::levels {string cat held_ $level _v}]] {
        if {![dict exists $figures $name]} {mast::fail 2 "$folder printed no $name"}
    }
    set figures [dict merge $figures [mast::drive::figures $folder withheld]]
    dict set figures withheld $withheld
    return $figures
}

proc bench_prepare {build corner} {
    foreach {kind path} $::bench_decks {
        set folder [bench_folder $build $kind $corner]
        set deck [mast::bench::deck $path [mast::bench::corner_header $corner [file join $build size ab_stage.spice]] $build]
        lappend ::bench_folders [list $kind $folder]
        set previous [file join $folder run.sp]
        if {[file exists $previous] && [mast::read_file $previous] eq $deck && ![catch {bench_figures $kind $folder}]
            && ![mast::ngspice_failed [file join $folder run.log]]} {
            continue
        }
        mast::prepare_run $folder $deck
        lappend ::bench_pending $folder
    }
}

dict for {folder result} $sized {
    if {[dict get $result code] ne "0"} continue
    foreach corner $corners {
        bench_prepare $folder $corner
    }
}

# miller networks on copies of the chosen sizing
set miller_rows {}
if {[dict get $sized $chosen_folder code] eq "0"} {
    foreach cc $miller_cc {
        foreach rc $miller_rc {
            set folder [file join $study miller cc${cc}_rc$rc]
            set files [dict create \
                ab_stage.spice [mast::read_file [file join $chosen_folder size ab_stage.spice]] \
                ab_stage_bias.spice [mast::read_file [file join $chosen_folder size ab_stage_bias.spice]] \
                miller.spice [join [list \
                    "* Miller network of the sizing study, cc $cc rc $rc" \
                    [format ".param cc=%.6g rc=%.6g" [mast::value $cc] [mast::value $rc]]] \n]\n]
            set changed 0
            dict for {name text} $files {
                set path [file join $folder size $name]
                if {![file exists $path] || [mast::read_file $path] ne $text} {
                    mast::write_file $path $text
                    set changed 1
                }
            }
            foreach corner $corners {
                if {$changed} {
                    foreach kind [dict keys $bench_decks] {file delete -force [bench_folder $folder $kind $corner]}
                }
                bench_prepare $folder $corner
            }
            lappend miller_rows [list $cc $rc $folder]
        }
    }
}

# bench pool

puts "running [llength $bench_pending] of [llength $bench_folders] bench decks"
set pool_failed [bench_pool $bench_pending $jobs sizing]
puts "benches done after [elapsed]"

set benches {}
foreach item $bench_folders {
    lassign $item kind folder
    set failed [expr {$folder in $pool_failed || [mast::ngspice_failed [file join $folder run.log]]}]
    if {!$failed && ![catch {bench_figures $kind $folder} values]} {
        dict set benches $folder [dict create status ok figures $values]
    } else {
        dict set benches $folder [dict create status "failed $folder"]
    }
}

# helpers for the records

proc param {result key {format %.6g} {scale 1}} {
    if {![dict exists $result param $key]} {return -}
    return [number [expr {[dict get $result param $key] * $scale}] $format]
}

proc figure {folder key {format %.6g}} {
    set record [dict get $::benches $folder]
    if {[dict get $record status] ne "ok" || ![dict exists $record figures $key]} {return -}
    return [number [dict get $record figures $key] $format]
}

proc bench_ok {folder} {
    return [expr {[dict exists $::benches $folder] && [dict get $::benches $folder status] eq "ok"}]
}

# extremes over the corners, where a missing or failed value wins because it is worse than any number
proc extreme {function values} {
    if {![llength $values]} {return -}
    foreach value $values {
        if {![string is double -strict $value]} {return $value}
    }
    return [tcl::mathfunc::$function {*}$values]
}

proc least {values} {return [extreme min $values]}
proc largest {values} {return [extreme max $values]}

proc held {bench key target} {
    set value [figure $bench $key]
    return [expr {[string is double -strict $value] && abs($value - $target) <= 0.01}]
}

# least held margin over the corners, or the corners at which the post step printed none
proc held_margin {summary {format %.6g}} {
    if {[llength [dict get $summary drive_failed]]} {return failed}
    if {[llength [dict get $summary withheld]]} {return "none at [join [dict get $summary withheld] {, }]"}
    return [number [dict get $summary held_gm] $format]
}

# level in volts of the largest or least value of a dict keyed by level in mV
proc worst_level {values function} {
    set best ""
    dict for {level value} $values {
        if {![string is double -strict $value]} {return [format %g [expr {$level / 1000.0}]]}
        if {$best eq "" || ($function eq "max" ? $value > $found : $value < $found)} {
            set best $level
            set found $value
        }
    }
    return [expr {$best eq "" ? "-" : [format %g [expr {$best / 1000.0}]]}]
}

# the short reason of a refusal, with the release ratio or MND's VDS where the message gives them
proc refusal_summary {result} {
    set text [dict get $result refusal]
    if {[dict get $result code] ne "3"} {
        return [dict create label "failed, exit [dict get $result code]" kind failed ratio - vds -]
    }
    set summary [dict create label "refused, exit 3" kind other ratio - vds -]
    if {[regexp {^node B does not let go at (\w+):.*\(ratio ([0-9.]+),} $text -> point ratio]} {
        return [dict replace $summary label "refused, release at $point" kind release ratio $ratio]
    }
    if {[regexp {^MND sits at a VDS of ([0-9.]+) mV} $text -> vds]} {
        return [dict replace $summary label "refused, MND VDS" kind floor vds $vds]
    }
    if {[string match "*below the 0.15 um minimum width*" $text]} {return [dict replace $summary label "refused, MN4 width" kind width]}
    if {[string match "*short of the swing*" $text]} {return [dict replace $summary label "refused, swing" kind swing]}
    if {[string match "*leaves MND no drain voltage*" $text]} {return [dict replace $summary label "refused, VBN headroom"]}
    return $summary
}

# per-point summary over corners
proc point_summary {folder} {
    set result [dict get $::sized $folder]
    if {[dict get $result code] ne "0"} {
        return [dict merge [refusal_summary $result] \
            [dict create status refused code [dict get $result code] refusal [dict get $result refusal]]]
    }
    set summary [dict create status sized]
    set ratios {}
    set pm {}
    set local {}
    set ring {}
    set failed {}
    set drive_ring {}
    set out_low {}
    set out_high {}
    set drive_failed {}
    set unheld {}
    set held_gm {}
    set withheld {}
    set level_rings {}
    set level_gm {}
    foreach corner $::corners {
        lappend ratios [expr {[dict get $result param f_a_$corner] / [dict get $result param f_u_$corner]}]
        set bench [bench_folder $folder loop $corner]
        if {[bench_ok $bench]} {
            lappend pm [figure $bench pm_deg]
            lappend local [figure $bench pm_local_deg]
            lappend ring [figure $bench ring_mv]
        } else {
            lappend failed $corner
        }
        set bench [bench_folder $folder drive $corner]
        if {![bench_ok $bench]} {
            lappend drive_failed $corner
            continue
        }
        lappend drive_ring [figure $bench ring_mv]
        lappend out_low [figure $bench out_low_v]
        lappend out_high [figure $bench out_high_v]
        if {[dict exists $::benches $bench figures held_gm_db]} {
            lappend held_gm [figure $bench held_gm_db]
        } else {
            lappend withheld $corner
        }
        set all_held 1
        foreach level $::levels {
            dict lappend level_rings $level [figure $bench ring_${level}_mv]
            set gm [figure $bench gm_${level}_db]
            if {[string is double -strict $gm]} {dict lappend level_gm $level $gm}
            if {![held $bench held_${level}_v [expr {$level / 1000.0}]]} {set all_held 0}
        }
        if {!$all_held} {lappend unheld $corner}
    }
    dict set summary failed $failed
    dict set summary lag [dict get $result param stability_lag]
    dict set summary ratio [tcl::mathfunc::min {*}$ratios]
    dict set summary pm [least $pm]
    dict set summary local [least $local]
    dict set summary ring [largest $ring]
    dict set summary drive_failed $drive_failed
    dict set summary unheld $unheld
    dict set summary drive_ring [largest $drive_ring]
    dict set summary out_low [largest $out_low]
    dict set summary out_high [least $out_high]
    dict set summary held_gm [least $held_gm]
    dict set summary withheld $withheld
    dict set summary level_rings [dict map {level values} $level_rings {largest $values}]
    dict set summary level_gm [dict map {level values} $level_gm {least $values}]
    return $summary
}

# sweep records

set release_names [dict keys $mast::release_points]
set header {sweep value folder arguments exit refusal qb qc qd qb_nominal qc_nominal qd_nominal qc_op sensitivity
    sigma_iq_estimate sigma_mirrors sigma_vbn swing_limit swing_limit_rails area_um2 n_eff worst_lag stable
    release_ratio}
foreach point $release_names {lappend header release_ratio_$point}
lappend header mnd_vds_fast_cold_mv
set drive_keys {out_low_v out_high_v}
foreach level $levels {lappend drive_keys held_${level}_v ring_${level}_mv gm_${level}_db}
lappend drive_keys ring_mv held_gm_db
foreach corner $corners {
    foreach key [concat {f_a_mhz f_b_mhz f_mir_mhz f_u_mhz lag_deg iq_vbn_low_ua bench pm_deg pm_local_deg ugf_mhz
            ring_mv crossings drive_bench} [lmap key $drive_keys {string cat drive_ $key}]] {
        lappend header ${key}_$corner
    }
}
set rows {}
foreach item $sweep_rows {
    lassign $item swept value folder
    set result [dict get $sized $folder]
    set settings [dict get $points $folder]
    set row [list $swept $value $folder [size_arguments $settings] [dict get $result code]]
    if {[dict get $result code] ne "0"} {
        lappend row [dict get $result refusal]
        while {[llength $row] < [llength $header]} {lappend row -}
        lappend rows $row
        continue
    }
    set param [dict get $result param]
    lappend row -
    foreach key {qb qc qd qb_nominal qc_nominal qd_nominal} {lappend row [param $result $key]}
    lappend row [number [expr {[dict get $param idr_op] / [dict get $param iq_op]}]]
    lappend row [number [expr {1.0 / (2 * [dict get $settings alpha])}]]
    foreach key {sigma_iq_estimate sigma_mirrors sigma_vbn swing_limit swing_limit_rails} {lappend row [param $result $key]}
    lappend row [number [dict get $result area]]
    lappend row [param $result n_eff] [param $result stability_lag] [param $result stable %d] [param $result release_ratio]
    foreach point $release_names {lappend row [param $result release_ratio_$point]}
    lappend row [param $result mnd_vds_fast_cold %.6g 1e3]
    foreach corner $corners {
        foreach key {f_a f_b f_mir f_u} {lappend row [param $result ${key}_$corner %.6g 1e-6]}
        lappend row [param $result lag_$corner] [param $result iq_vbn_low_$corner %.6g 1e6]
        set bench [bench_folder $folder loop $corner]
        lappend row [dict get $benches $bench status]
        foreach key {pm_deg pm_local_deg ugf_mhz ring_mv} {lappend row [figure $bench $key]}
        lappend row [figure $bench crossings %d]
        set bench [bench_folder $folder drive $corner]
        lappend row [dict get $benches $bench status]
        foreach key $drive_keys {lappend row [figure $bench $key]}
    }
    lappend rows $row
}
write_tsv [file join $study sizing.tsv] $header $rows

# miller records

set rows {}
foreach item $miller_rows {
    lassign $item cc rc folder
    foreach corner $corners {
        set bench [bench_folder $folder loop $corner]
        set drive [bench_folder $folder drive $corner]
        set row [list $cc $rc $corner $bench [dict get $benches $bench status]]
        foreach key {pm_deg pm_local_deg ugf_mhz ring_mv} {lappend row [figure $bench $key]}
        lappend row [figure $bench crossings %d] [dict get $benches $drive status]
        foreach key $drive_keys {lappend row [figure $drive $key]}
        lappend rows $row
    }
}
write_tsv [file join $study miller.tsv] [concat {cc rc corner folder bench pm_deg pm_local_deg ugf_mhz ring_mv crossings
    drive_bench} [lmap key $drive_keys {string cat drive_ $key}]] $rows

# grid records

set grid_header [concat $keys {folder exit refusal release_ratio mnd_vds_fast_cold_mv}]
foreach corner $corners {lappend grid_header lag_$corner}
foreach corner $corners {lappend grid_header pm_local_$corner}
lappend grid_header drive_ring_mv held_gm_db worst_lag least_pm_local within_rule
set rows {}
foreach item $grid_rows {
    lassign $item settings folder
    set result [dict get $sized $folder]
    set row {}
    foreach key $keys {lappend row [dict get $settings $key]}
    lappend row $folder [dict get $result code]
    if {[dict get $result code] ne "0"} {
        set refusal [refusal_summary $result]
        lappend row [dict get $result refusal] [dict get $refusal ratio] [dict get $refusal vds]
        while {[llength $row] < [llength $grid_header]} {lappend row -}
        lappend rows $row
        continue
    }
    lappend row - [param $result release_ratio] [param $result mnd_vds_fast_cold %.6g 1e3]
    set lags {}
    foreach corner $corners {
        lappend lags [param $result lag_$corner]
        lappend row [lindex $lags end]
    }
    set locals {}
    foreach corner $corners {
        set bench [bench_folder $folder loop $corner]
        lappend locals [expr {[bench_ok $bench] ? [figure $bench pm_local_deg] : "failed"}]
        lappend row [lindex $locals end]
    }
    set worst [largest $lags]
    set summary [point_summary $folder]
    lappend row [dict get $summary drive_ring] [held_margin $summary] $worst [least $locals] [expr {$worst <= $rule}]
    lappend rows $row
}
set grid_records $rows
write_tsv [file join $study grid.tsv] $grid_header $rows

# tables

set sweep_header {value Q_B "Q_C pred" "Q_C op" "Q_D x 1e3" "1/(2 alpha)" sigma "swing limit (Vpp)" "area (um2)"
    "least release ratio" "MND VDS fast_cold (mV)" "worst lag (deg)" "worst f_a/f_u" "least PM (deg)"
    "least local PM (deg)" "largest step ring (mV)" "largest drive ring (mV)" "least held GM (dB)"
    "highest out_low (V)" "lowest out_high (V)"}

proc sweep_table_row {value folder} {
    set result [dict get $::sized $folder]
    set summary [point_summary $folder]
    set width [llength $::sweep_header]
    if {[dict get $summary status] eq "refused"} {
        set row [list $value [dict get $summary label] - - - - - - - \
            [number [dict get $summary ratio] %.2f] [number [dict get $summary vds] %.1f]]
        while {[llength $row] < $width} {lappend row -}
        return $row
    }
    set param [dict get $result param]
    set settings [dict get $::points $folder]
    set row [list $value [param $result qb %.3f] [param $result qc %.3f] \
        [number [expr {[dict get $param idr_op] / [dict get $param iq_op]}] %.3f] \
        [number [expr {1e3 * [dict get $param qd]}] %.2f] \
        [number [expr {1.0 / (2 * [dict get $settings alpha])}] %.2f] \
        [param $result sigma_iq_estimate %.3f] [param $result swing_limit %.3f] \
        [number [dict get $result area] %.0f] [param $result release_ratio %.2f] \
        [param $result mnd_vds_fast_cold %.1f 1e3] [number [dict get $summary lag] %.1f] \
        [number [dict get $summary ratio] %.2f]]
    if {[llength [dict get $summary failed]]} {
        lappend row "failed at [join [dict get $summary failed] {, }]" - -
    } else {
        lappend row [number [dict get $summary pm] %.1f] [number [dict get $summary local] %.1f] \
            [number [dict get $summary ring] %.3f]
    }
    if {[llength [dict get $summary drive_failed]]} {
        lappend row "failed at [join [dict get $summary drive_failed] {, }]" - - -
        return $row
    }
    set ring [number [dict get $summary drive_ring] %.3f]
    if {[llength [dict get $summary unheld]]} {append ring ", not held at [join [dict get $summary unheld] {, }]"}
    return [concat $row [list $ring [held_margin $summary %.2f] [number [dict get $summary out_low] %.3f] \
        [number [dict get $summary out_high] %.3f]]]
}

# stretch rows of ab_stage that a sized point misses, and the line driver's rows on Q_B and sigma
# as the tool predicts them, each with its figure
proc misses {folder} {
    set result [dict get $::sized $folder]
    set param [dict get $result param]
    set summary [point_summary $folder]
    set found {}
    set qc [expr {[dict get $param idr_op] / [dict get $param iq_op]}]
    if {$qc > 0.45} {lappend found [format "Q_C from the op %.3f" $qc]}
    if {[dict get $param qb] < 2} {lappend found [format "Q_B %.2f" [dict get $param qb]]}
    if {[dict get $param sigma_iq_estimate] > 0.10} {lappend found [format "sigma %.3f" [dict get $param sigma_iq_estimate]]}
    if {[llength [dict get $summary failed]]} {
        lappend found "stage loop bench failed at [join [dict get $summary failed] {, }]"
    } else {
        set pm [dict get $summary pm]
        if {![string is double -strict $pm]} {
            lappend found "no outer PM"
        } elseif {$pm < 65} {
            lappend found [format "outer PM %.1f deg" $pm]
        }
        set local [dict get $summary local]
        if {![string is double -strict $local] || $local < 40} {lappend found "local PM [number $local %.1f] deg"}
        set ring [dict get $summary ring]
        if {![string is double -strict $ring] || $ring >= 1} {lappend found "step ring [number $ring %.3g] mV"}
    }
    if {[llength [dict get $summary drive_failed]]} {
        lappend found "stage drive bench failed at [join [dict get $summary drive_failed] {, }]"
        return $found
    }
    if {[llength [dict get $summary unheld]]} {lappend found "a follower not held at [join [dict get $summary unheld] {, }]"}
    set ring [dict get $summary drive_ring]
    if {![string is double -strict $ring] || $ring >= 1} {
        lappend found "drive ring [number $ring %.3g] mV at [worst_level [dict get $summary level_rings] max] V"
    }
    set margin [held_margin $summary]
    if {![string is double -strict $margin]} {
        lappend found "no held GM ($margin)"
    } elseif {$margin < 10} {
        lappend found [format "held GM %.2f dB at %s V" $margin [worst_level [dict get $summary level_gm] min]]
    }
    set low [dict get $summary out_low]
    if {![string is double -strict $low] || $low > 0.2} {lappend found "out_low [number $low %.3f] V"}
    set high [dict get $summary out_high]
    if {![string is double -strict $high] || $high < 1.0} {lappend found "out_high [number $high %.3f] V"}
    return $found
}

# largest ring at each held level over the corners, with the least held margin and its level
proc level_row {label folder} {
    set summary [point_summary $folder]
    set row [list $label]
    foreach level $::levels {
        set ring [expr {[dict exists $summary level_rings $level] ? [dict get $summary level_rings $level] : "-"}]
        lappend row [number $ring %.3g]
    }
    set margin [held_margin $summary %.2f]
    lappend row $margin [expr {[string is double -strict $margin] ? [worst_level [dict get $summary level_gm] min] : "-"}]
    return $row
}

proc describe {settings} {
    set words {}
    dict for {key value} $settings {
        lappend words [expr {$key in {alpha n gamma} ? "$key $value" : "-$key $value"}]
    }
    return [join $words {, }]
}

set sections {}
lappend sections "The chosen point is [describe $chosen].\
Every sweep row changes one argument of it. Extremes are taken over tt, slow_hot and fast_cold, and the drive ring\
and held margin over the held levels as well.\
A PM of \"-\" means that the outer loop crossed unity more than once or that the step still rang by 1 mV or more at some corner.\
A drive ring marked \"not held\" comes from a follower that stayed more than 10 mV from its held point, and a held\
margin of \"none\" names the corners at which the post step printed no held_gm_db."
set refusals {}
dict for {swept values} $sweeps {
    set rows {}
    foreach item $sweep_rows {
        lassign $item name value folder
        if {$name ne $swept} continue
        lappend rows [sweep_table_row $value $folder]
        if {[dict get $sized $folder code] ne "0"} {
            lappend refusals "$swept $value: [dict get $sized $folder refusal]"
        }
    }
    lappend sections [rst_table "Sweep of $swept" [lreplace $sweep_header 0 0 $swept] $rows]
}
foreach name {tutorial undamped node_b_only} caption [list "Tutorial point ([describe $tutorial])" \
        "Chosen point without the damping RCs (-rz 0, -cz 0, -ra 0, -ca 0)" \
        "Chosen point without the RC on node A (-ra 0, -ca 0)"] {
    set folder [set ${name}_folder]
    lappend sections [rst_table $caption [lreplace $sweep_header 0 0 point] [list [sweep_table_row $name $folder]]]
    if {[dict get $sized $folder code] ne "0"} {
        lappend refusals "$name point: [dict get $sized $folder refusal]"
    }
}
if {[llength $refusals]} {
    lappend sections "Refused or failed points:\n\n[join [lmap line $refusals {string cat "* " $line}] \n]"
}

# sized points of the sweeps and the three other points, each once
set labelled [dict create $chosen_folder "chosen point"]
set names {tutorial "tutorial point" undamped "without both RCs" node_b_only "without the RC on node A"}
foreach item $sweep_rows {
    lassign $item swept value folder
    if {[dict exists $labelled $folder] || [dict get $sized $folder code] ne "0"} continue
    dict set labelled $folder [expr {[dict exists $names $swept] ? [dict get $names $swept] : "$swept $value"}]
}
set missed {}
set level_rows {}
dict for {folder label} $labelled {
    set found [misses $folder]
    if {[llength $found]} {lappend missed "$label: [join $found {, }]"}
    set drive_miss [expr {[llength [lsearch -all -inline -regexp $found {^(drive ring|no held GM|held GM|stage drive)}]] > 0}]
    if {$drive_miss || $folder in [list $chosen_folder $undamped_folder $node_b_only_folder $tutorial_folder]} {
        lappend level_rows [level_row $label $folder]
    }
}
lappend sections [rst_table "Largest drive ring (mV) at each held level over the three corners, and the least held margin" \
    [concat point [lmap level $levels {format "%g V" [expr {$level / 1000.0}]}] {"least held GM (dB)" "at (V)"}] $level_rows]
if {[llength $missed]} {
    lappend sections "Sized points that miss a stretch row of ab_stage (Q_C from the op 0.45, PM 65 deg, local PM\
40 deg, step and drive ring 1 mV, held GM 10 dB, out_low 0.2 V, out_high 1.0 V), or whose predicted Q_B and sigma miss\
the line driver's rows (2 and 0.10):\n\n[join [lmap line $missed {string cat "* " $line}] \n]"
}

# miller tables, cc down and rc across
foreach kind {loop loop drive drive} key {pm_deg pm_local_deg ring_mv held_gm_db} function {least least largest least} \
        format {%.1f %.1f %.3f %.2f} caption {"Least PM (deg) of the Miller network" "Least local PM (deg) of the Miller network"
            "Largest drive ring (mV) of the Miller network" "Least held GM (dB) of the Miller network"} {
    set rows {}
    foreach cc $miller_cc {
        set row [list $cc]
        foreach rc $miller_rc {
            set folder [file join $study miller cc${cc}_rc$rc]
            set values {}
            foreach corner $corners {
                set bench [bench_folder $folder $kind $corner]
                if {![dict exists $benches $bench]} {
                    lappend values -
                } elseif {![bench_ok $bench]} {
                    lappend values failed
                } else {
                    lappend values [figure $bench $key]
                }
            }
            if {"failed" in $values} {
                lappend row failed
                continue
            }
            set value [number [$function $values] $format]
            if {$value eq "-" && $key eq "held_gm_db"} {set value none}
            lappend row $value
        }
        lappend rows $row
    }
    lappend sections [rst_table "$caption at the chosen sizing, cc down and rc (ohm) across" \
        [concat cc [lmap rc $miller_rc {string cat "rc " $rc}]] $rows]
}

# grid summary
set inside {}
set outside {}
set refused [dict create release 0 floor 0 width 0 swing 0 other 0 failed 0]
set grid_refusals {}
set unknown 0
set grid_ringing 0
set grid_low_margin 0
set exit_column [lsearch $grid_header exit]
set ring_column [lsearch $grid_header drive_ring_mv]
set margin_column [lsearch $grid_header held_gm_db]
foreach item $grid_rows row $grid_records {
    lassign $item settings folder
    if {[lindex $row $exit_column] ne "0"} {
        set kind [dict get [refusal_summary [dict get $sized $folder]] kind]
        dict incr refused $kind
        if {$kind eq "width"} continue
        lappend grid_refusals "[describe [dict filter $settings script {key value} {dict exists $grid_axes $key}]]:\
            [dict get $sized $folder refusal]"
        continue
    }
    set ring [lindex $row $ring_column]
    if {![string is double -strict $ring] || $ring >= 1} {incr grid_ringing}
    set margin [lindex $row $margin_column]
    if {![string is double -strict $margin] || $margin < 10} {incr grid_low_margin}
    set local [lindex $row end-1]
    if {![string is double -strict $local]} {
        incr unknown
        continue
    }
    if {[lindex $row end]} {lappend inside $local} else {lappend outside $local}
}
set total_refused [tcl::mathop::+ {*}[dict values $refused]]
set line "Of the [llength $grid_records] points of the calibration grid ([describe $grid_fixed]),\
the sizing refused or failed on $total_refused: [dict get $refused release] by the release check,\
[dict get $refused floor] by MND's floor, [dict get $refused width] by MN4's minimum width,\
[dict get $refused swing] by the swing check,\
[dict get $refused other] by other checks and [dict get $refused failed] with a failed run.\
Of the [expr {[llength $grid_records] - $total_refused}] sized points, [llength $inside] lie within the rule of\
[format %g $rule] degrees of worst lag with a least local PM of\
[expr {[llength $inside] ? [format %.1f [tcl::mathfunc::min {*}$inside]] : "-"}] degrees, and\
[llength $outside] outside it reach a least local PM of\
[expr {[llength $outside] ? [format %.1f [tcl::mathfunc::min {*}$outside]] : "-"}] degrees.\
In the drive bench, $grid_ringing of the sized points ring by 1 mV or more or have no figure at some corner,\
and $grid_low_margin keep less than 10 dB of held margin or print none at some corner."
if {$unknown} {append line " $unknown of the sized points have no local PM or a failed bench at some corner."}
lappend sections $line
if {[llength $grid_refusals]} {
    lappend sections "Grid points refused or failed other than by MN4's width:\n\n[join [lmap line $grid_refusals {string cat "* " $line}] \n]"
}
mast::write_file [file join $study tables.rst] [join $sections \n\n]\n

# figures

set figures doc/figures
set scratch [file join $study figures]
file mkdir $figures $scratch
proc plot {name script {height 500}} {
    set path [file join $::scratch $name.gp]
    set terminal "set terminal pngcairo size 800,$height font 'sans,10'"
    mast::write_file $path "$terminal\nset output '[file join $::figures $name.png]'\n$script\n"
    if {[catch {exec gnuplot $path} message]} {
        puts stderr "sizing study: gnuplot failed on $path: $message"
        exit 1
    }
}

proc data_file {name lines} {
    set path [file join $::scratch $name.dat]
    mast::write_file $path [join $lines \n]\n
    return $path
}

# closed-loop steps at tt
set panels {}
foreach folder [list $tutorial_folder $chosen_folder] title {"tutorial point" "chosen point"} {
    set step [file join $folder tt step.txt]
    if {[bench_ok [file join $folder tt]]} {lappend panels $step $title}
}
if {[llength $panels]} {
    set script "set multiplot layout [expr {[llength $panels] / 2}],1\nset xrange \[0.1:1.5\]\nset grid"
    append script "\nset xlabel 'time (us)'\nset ylabel 'v(out) (V)'\nset format y '%.3f'"
    foreach {step title} $panels {
        append script "\nset title '$title, tt'\nplot '$step' using (\$1*1e6):2 with lines lw 1.5 notitle"
    }
    plot step "$script\nunset multiplot"
}

# kicked followers at 0.3 V and 0.95 V of the chosen point, without the RC on node A and without both RCs
set drive_corner tt
set panels {}
foreach folder [list $chosen_folder $node_b_only_folder $undamped_folder] \
        title {"chosen point" "without the RC on node A" "without both RCs"} {
    set bench [bench_folder $folder drive $drive_corner]
    if {[bench_ok $bench]} {lappend panels $bench $title}
}
if {[llength $panels]} {
    set script "set multiplot layout [expr {[llength $panels] / 2}],1\nset xrange \[0:0.6\]\nset grid"
    append script "\nset xlabel 'time (us)'\nset ylabel 'move of v(out) (mV)'\nset key top right opaque"
    foreach {bench title} $panels {
        append script "\nset title '$title, [string map {_ \\_} $drive_corner]'"
        append script "\nplot '[file join $bench kick_300.txt]' using (\$1*1e6):(\$2*1e3) with lines lw 1.5 title 'held at 0.3 V', \\"
        append script "\n     '[file join $bench kick_950.txt]' using (\$1*1e6):(\$2*1e3) with lines lw 1.5 title 'held at 0.95 V'"
    }
    plot drive "$script\nunset multiplot" 900
}

# local margin against lag over the grid
set lines {}
foreach corner $corners {
    lappend lines "# $corner"
    set lag_column [lsearch $grid_header lag_$corner]
    set local_column [lsearch $grid_header pm_local_$corner]
    foreach row $grid_records {
        set lag [lindex $row $lag_column]
        set local [lindex $row $local_column]
        if {[string is double -strict $lag] && [string is double -strict $local]} {lappend lines "$lag $local"}
    }
    lappend lines "" ""
}
set path [data_file lag_margin $lines]
plot lag_margin "set grid
set xlabel 'lag of the mirror poles at f_u (deg)'
set ylabel 'local PM (deg)'
set key top right opaque
set arrow from $rule, graph 0 to $rule, graph 1 nohead dashtype 2 lw 1.5
set label 'rule' at $rule, graph 0.95 offset 0.5,0
plot '$path' index 0 with points pt 7 ps 0.8 title 'tt', \\
     '' index 1 with points pt 5 ps 0.8 title 'slow\\_hot', \\
     '' index 2 with points pt 9 ps 0.9 title 'fast\\_cold'"

# poles against n at tt
set lines {}
foreach item $sweep_rows {
    lassign $item swept value folder
    if {$swept ne "n" || [dict get $sized $folder code] ne "0"} continue
    set result [dict get $sized $folder]
    lappend lines [join [list $value {*}[lmap key {f_a f_b f_mir f_u} {param $result ${key}_tt %.6g 1e-6}]]]
}
set path [data_file poles_n $lines]
plot poles_n "set grid
set logscale y
set xlabel 'n'
set ylabel 'frequency (MHz)'
set key top right opaque
set offsets graph 0.02, graph 0.02, 0, 0
set title 'poles and unity-gain frequency of the stage at tt'
plot '$path' using 1:2 with linespoints pt 7 title 'f_A', \\
     '' using 1:3 with linespoints pt 5 title 'f_B', \\
     '' using 1:4 with linespoints pt 9 title 'f_{mir}', \\
     '' using 1:5 with linespoints pt 11 lw 2 title 'f_u'"

# quality factors and margin against alpha
set lines {}
foreach item $sweep_rows {
    lassign $item swept value folder
    if {$swept ne "alpha" || [dict get $sized $folder code] ne "0"} continue
    set result [dict get $sized $folder]
    set param [dict get $result param]
    set summary [point_summary $folder]
    lappend lines [join [list $value [param $result qb] [param $result qc] \
        [number [expr {[dict get $param idr_op] / [dict get $param iq_op]}]] [dict get $summary local]]]
}
set path [data_file quality_alpha $lines]
plot quality_alpha "set grid
set datafile missing '-'
set xlabel 'alpha'
set ylabel 'quality factor'
set y2label 'local PM at the worst corner (deg)'
set ytics nomirror
set y2tics
set offsets graph 0.03, graph 0.03, 0, 0
set key below
plot '$path' using 1:2 with linespoints pt 7 title 'Q_B', \\
     '' using 1:3 with linespoints pt 5 title 'Q_C predicted', \\
     '' using 1:4 with points pt 4 ps 1.2 title 'Q_C from the op', \\
     '' using 1:5 axes x1y2 with linespoints pt 9 dashtype 2 title 'local PM'"

set pictures [lmap name {step drive lag_margin poles_n quality_alpha} {file join $figures $name.png}]
puts "study done after [elapsed]: [file join $study tables.rst], [join $pictures {, }]"
