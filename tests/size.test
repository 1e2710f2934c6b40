source [file join [file dirname [file normalize [info script]]] support.tcl]

ensure_tables {0.35u 0.5u 1u 2u 4u}
set tables [file join $test_build char]
set default_args {size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.2 -n 50 -gamma 5}
set chosen_args {size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u
    -vov 0.12 -vovm 0.25 -cc 6p -rc 500 -cascode 0.07 -lcascode 1u -lift 0.11 -rz 10k -cz 4p -ra 10k -ca 4p}

# a build folder that sees the shared tables
proc sized_build {name} {
    global tables
    set build [scratch $name]
    file link -symbolic [file join $build char] $tables
    return $build
}

proc refused {name words expected_code pattern} {
    set build [sized_build $name]
    lassign [run_mast $words $build] code output
    set wrote [file exists [file join $build size]]
    return [list $code [regexp -- $pattern $output] $wrote]
}

# default sizing, shared by the tests below
set build [sized_build default]
lassign [run_mast $default_args $build] default_code default_output
set param [read_param [file join $build size line_driver.param]]
set netlist_path [file join $build size ab_stage.spice]

test size-1.1 {the default sizing runs and prints every device} -body {
    list $default_code [regexp -all -line {^(MNO|MPO|MND|MPD|MN4|MP4|M1|M2|M3|MI) } $default_output]
} -result {0 10}

test size-1.2 {I_Q closes within 2 % of -iq in the tool's own operating point} -body {
    expr {abs([dict get $param iq_op] / 100e-6 - 1) <= 0.02}
} -result 1

# rows of the table under the header that names the given column
proc table_rows {output column} {
    set rows {}
    set inside 0
    foreach line [split $output \n] {
        if {[string match "corner *$column*" $line]} {set inside 1; continue}
        if {$inside && ([string trim $line] eq "" || [string match stability:* $line])} break
        if {$inside} {lappend rows [lindex $line 0]}
    }
    return $rows
}

test size-1.3 {ratios are printed at tt, slow_hot and fast_cold} -body {
    table_rows $default_output M2/M1
} -result {tt slow_hot fast_cold}

test size-1.4 {mirror poles and G_Mout/(2 pi C_L) are printed at tt, slow_hot and fast_cold} -body {
    table_rows $default_output {lag deg}
} -result {tt slow_hot fast_cold}

# second simulation, a follower the tool did not write
test size-2.1 {I_Q of the emitted netlist in a follower lies within 10 % of -iq} -body {
    set folder [scratch follower]
    set channel [open [file join $repo tests cases size follower.sp]]
    set deck [read $channel]
    close $channel
    mast::prepare_run $folder $deck
    file copy $netlist_path [file join $folder ab_stage.spice]
    set lines {}
    foreach key {vdd ib vbn vbp mirror_units mirror_unit_w mirror_l} {
        lappend lines ".param $key=[dict get $param $key]"
    }
    mast::write_file [file join $folder params.inc] [join $lines \n]\n
    mast::run_pool [list $folder] 1
    set figures [mast::figures [file join $folder run.log]]
    set iq [dict get $figures follower_iq]
    list [expr {$iq > 90e-6 && $iq < 110e-6}] [expr {abs([dict get $figures follower_offset]) < 0.01}]
} -result {1 1}

# netlist against the equations
proc device {text name} {
    regexp -line "^X$name (\\S+ \\S+ \\S+ \\S+) (\\S+) w=(\\S+) l=(\\S+) ng=(\\d+)" $text -> nets model w l ng
    return [dict create nets $nets model $model w [mast::value $w] l [mast::value $l] ng $ng]
}
set netlist [mast::read_file $netlist_path]

test size-3.1 {W_MNO/W_MND and W_MPO/W_MPD equal n, and the drivers share the unit finger} -body {
    set mno [device $netlist MNO]
    set mnd [device $netlist MND]
    set mpo [device $netlist MPO]
    set mpd [device $netlist MPD]
    list [expr {abs([dict get $mno w] / [dict get $mnd w] - 50) < 1e-6}] \
        [expr {abs([dict get $mpo w] / [dict get $mpd w] - 50) < 1e-6}] \
        [expr {[dict get $mno ng] == 50 * [dict get $mnd ng]}] \
        [expr {[dict get $mno l] == [dict get $mnd l]}]
} -result {1 1 1 1}

test size-3.2 {equation (23): IB1 = (1 - alpha) I_B, IB2 = (1 + alpha) I_B, beta_1 = beta_2 = beta_3} -body {
    set ib [dict get $param ib]
    set m1 [device $netlist M1]
    list [expr {abs([dict get $param ib1] / $ib - 0.8) < 1e-4}] \
        [expr {abs([dict get $param ib2] / $ib - 1.2) < 1e-4}] \
        [expr {[dict get [device $netlist M2] w] == [dict get $m1 w]}] \
        [expr {[dict get [device $netlist M3] w] == [dict get $m1 w]}] \
        [format %.4f [expr {[dict get [device $netlist MB2] w] / [dict get [device $netlist MB1] w]}]]
} -result {1 1 1 1 1.5000}

test size-3.3 {equation (22a) and (22b) against the tables} -body {
    set ib [dict get $param ib]
    set mnd [device $netlist MND]
    set mpd [device $netlist MPD]
    set env(MAST_BUILD) [file join $repo build test scratch default]
    set vtn [mast::char_vt sg13_lv_nmos 1u tt 27]
    set vtp [mast::char_vt sg13_lv_pmos 1u tt 27]
    set vdsat_n [mast::char_vdsat sg13_lv_nmos 1u tt 27 [expr {0.2 * $ib / [dict get $mnd w]}]]
    set vdsat_p [mast::char_vdsat sg13_lv_pmos 1u tt 27 [expr {0.2 * $ib / [dict get $mpd w]}]]
    unset env(MAST_BUILD)
    list [expr {abs([dict get $param vbn] - ($vtn + 2 * $vdsat_n)) < 1e-4}] \
        [expr {abs([dict get $param vbp] - (1.2 - abs($vtp) - 2 * $vdsat_p)) < 1e-4}] \
        [expr {$vdsat_n > 0.05 && $vdsat_n < 0.3}]
} -result {1 1 1}

test size-3.4 {the stage's devices sit on the nets of Fig. 8} -body {
    list [dict get [device $netlist MPO] nets] [dict get [device $netlist MNO] nets] \
        [dict get [device $netlist MP4] nets] [dict get [device $netlist MN4] nets] \
        [dict get [device $netlist MI] nets]
} -result {{out a vddo vddo} {out b vss vss} {a vbp dp vdd} {b vbn dn vss} {mir in vdd vdd}}

# quality factors
test size-4.1 {equation (35) at alpha 0.2, n 50, gamma 5} -body {
    set q [mast::lv_quality 0.2 50 5]
    list [format %.2f [dict get $q qc]] [format %.2f [dict get $q qb]] [format %.5f [dict get $q qd]]
} -result {0.32 4.35 0.01375}

test size-4.2 {the original sizing gives Q_C = (2 + 3/alpha)/n} -body {
    format %.2f [dict get [mast::lv_quality_original 0.2 50 5 100e-6 600e-6] qc]
} -result 0.34

# equation (A.1): M2 (1 + alpha) times M3, IB1 = I_B and IB2 = (1 + alpha) I_B
test size-4.3 {mast size lv -original sizes M2, M3 and the IB mirrors by equation (A.1)} -body {
    set build [sized_build original]
    lassign [run_mast [list {*}$chosen_args -original] $build] code
    set text [mast::read_file [file join $build size ab_stage.spice]]
    set original [read_param [file join $build size line_driver.param]]
    list $code [format %.3f [expr {[dict get [device $text M2] w] / [dict get [device $text M3] w]}]] \
        [format %.3f [expr {[dict get [device $text MB2] w] / [dict get [device $text MB1] w]}]] \
        [format %.3f [expr {[dict get $original ib1] / [dict get $original ib]}]] \
        [dict get $original original] [format %.4f [dict get $original qc_nominal]]
} -result {0 1.500 1.500 1.000 1 0.5333}

# argument checks, each just past its limit; nothing may be written
foreach {id words code pattern} {
    5.1 {-alpha 0} 2 {-alpha}
    5.2 {-alpha 1} 2 {-alpha}
    5.3 {-alpha -0.2} 2 {-alpha}
    5.4 {-n 0} 2 {-n must}
    5.5 {-n -50} 2 {-n must}
    5.6 {-gamma 0} 2 {-gamma}
    5.7 {-iq 0} 2 {-iq}
    5.8 {-iq -100u} 2 {-iq}
    5.9 {-iq 100uu} 2 {-iq: '100uu'}
    5.10 {-alpha x} 2 {-alpha}
    5.11 {-speed 3} 2 {unknown option '-speed'}
    5.12 {-n} 2 {needs a value}
    5.13 {-vdd 1.66} 2 {rating}
    5.14 {-swing 1.2} 2 {-swing}
    5.15 {-alpha 0.013} 2 {whole mirror units}
    5.16 {-cc 0} 2 {-cc must be positive}
    5.17 {-cc 4pp} 2 {-cc: '4pp'}
    5.18 {-rc -1} 2 {-rc must be positive}
    5.19 {-rc 0} 2 {-rc must be positive}
} {
    test size-$id "refused: $words" -body {
        refused size-$id [list size lv {*}$words] $code $pattern
    } -result [list $code 1 0]
}

test size-5.20 {a missing table is named} -body {
    set build [scratch missing]
    lassign [run_mast $default_args $build] code output
    list $code [regexp {sg13_lv_nmos_1u\.tsv} $output] [file exists [file join $build size]]
} -result {2 1 0}

# the line driver's sizing, whose node B lets go at the larger peak current as well
test size-5.21 {a swing 1 mV past the headroom limit is refused, 1 mV inside is accepted} -body {
    set build [sized_build swing-limit]
    run_mast $chosen_args $build
    set limit [dict get [read_param [file join $build size line_driver.param]] swing_limit_rails]
    set above [refused swing-above [list {*}$chosen_args -swing [expr {$limit + 0.001}]] 3 {short of the swing}]
    set build [sized_build swing-below]
    lassign [run_mast [list {*}$chosen_args -swing [expr {$limit - 0.001}]] $build] below
    list $above $below
} -result {{3 1 0} 0}

test size-5.22 {-vdd 1.26 at the top of the operating range is accepted} -body {
    set build [sized_build vdd-high]
    lindex [run_mast [list {*}$default_args -vdd 1.26] $build] 0
} -result 0

test size-5.23 {an output length of 0.5 um is sized, whatever its ratios, and judged for stability} -body {
    set build [sized_build short]
    lassign [run_mast [list {*}$default_args -lout 0.5u] $build] code output
    list $code [regexp -line {^stability: } $output]
} -result {0 1}

# the swing estimate against a hand calculation: beta 10 mA/V^2 and 0.5 V of drive into 500 ohm
# at 1.2 V gives x^2 + 0.4 x - 0.96 = 0, so 0.8 Vpp; the weaker device sets it in either order
test size-6.1 {swing limit against the hand calculation, weaker device first} -body {
    set drive {MNO {beta 0.01 drive 0.5} MPO {beta 0.02 drive 0.5}}
    format %.4f [mast::size_swing_limit {vdd 1.2 rl 500} $drive]
} -result 0.8000

test size-6.2 {swing limit against the hand calculation, weaker device second} -body {
    set drive {MNO {beta 0.02 drive 0.5} MPO {beta 0.01 drive 0.5}}
    format %.4f [mast::size_swing_limit {vdd 1.2 rl 500} $drive]
} -result 0.8000

test size-6.3 {drive current in saturation and in triode} -body {
    list [format %.6f [mast::drive_current 0.01 0.5 0.6]] [format %.6f [mast::drive_current 0.01 0.5 0.2]] \
        [mast::drive_current 0.01 0.5 0]
} -result {0.001250 0.000800 0.0}

# the mismatch estimate rests on dI_Q/I_Q = e2/(2 alpha) for an error e2 of M2 against M1; a 1 mV
# step on M2's gate in a second simulation must move I_Q by that much within 30 %
proc stage_iq {name netlist step} {
    global param repo
    set folder [scratch $name]
    regsub -line {^XM2 a mir } $netlist "XM2 a mir_step " netlist
    regsub {\.ends ab_stage} $netlist "vstep mir_step mir $step\n.ends ab_stage" netlist
    set channel [open [file join $repo tests cases size follower.sp]]
    set deck [read $channel]
    close $channel
    mast::prepare_run $folder $deck
    mast::write_file [file join $folder ab_stage.spice] $netlist
    set lines {}
    foreach key {vdd ib vbn vbp mirror_units mirror_unit_w mirror_l} {
        lappend lines ".param $key=[dict get $param $key]"
    }
    mast::write_file [file join $folder params.inc] [join $lines \n]\n
    mast::run_pool [list $folder] 1
    return [dict get [mast::figures [file join $folder run.log]] follower_iq]
}

test size-6.4 {I_Q moves by gm/ID x 1 mV / (2 alpha) for 1 mV on M2} -body {
    set base [stage_iq step0 $netlist 0]
    set moved [stage_iq step1 $netlist 1m]
    set m2 [device $netlist M2]
    set env(MAST_BUILD) [file join $repo build test scratch default]
    set ratio [mast::gm_id sg13_lv_nmos [dict get $m2 l] tt 27 [expr {[dict get $param ib] / [dict get $m2 w]}]]
    unset env(MAST_BUILD)
    set alpha_eff [expr {[dict get $param iq_op] / [dict get $param n_eff] / [dict get $param ib]}]
    set predicted [expr {$ratio * 1e-3 / (2 * $alpha_eff)}]
    set simulated [expr {$moved / $base - 1}]
    expr {$simulated / $predicted > 0.7 && $simulated / $predicted < 1.3}
} -result 1

# bias room just either side of VTn + VDSsat and VDD - |VTp| - VDSsat
proc room {vbn vbp} {
    set bias [dict create vtn 0.25 vdsat_n 0.1 vtp -0.35 vdsat_p 0.1 vbn $vbn vbp $vbp]
    set code [catch {mast::size_bias_room 1.2 $bias} message options]
    if {$code} {return [list [lindex [dict get $options -errorcode] 1] [lindex $message 0]]}
    return ok
}

test size-7.1 {VBN 1 mV above the room of MN4 is accepted, at it refused} -body {
    list [room 0.351 0.70] [room 0.350 0.70]
} -result {ok {3 VBN}}

test size-7.2 {VBP 1 mV below the room of MP4 is accepted, at it refused} -body {
    list [room 0.45 0.749] [room 0.45 0.750]
} -result {ok {3 VBP}}

# stability rule: the mirror poles' phase at G_Mout/(2 pi C_L)
proc corner_poles {lag} {
    return [dict create poles [dict create lag $lag f_a 50e6 f_b 150e6 f_u 25e6]]
}

test size-8.1 {a lag 0.1 degree inside the rule meets it, 0.1 degree beyond misses it} -body {
    set inside [mast::stability_verdict [dict create tt [corner_poles 39.9]]]
    set beyond [mast::stability_verdict [dict create tt [corner_poles 40.1]]]
    list [dict get $inside meets] [dict get $beyond meets]
} -result {1 0}

test size-8.2 {the verdict takes the corner with the larger lag, in either order} -body {
    set first [mast::stability_verdict [dict create tt [corner_poles 20] slow_hot [corner_poles 45]]]
    set second [mast::stability_verdict [dict create slow_hot [corner_poles 45] tt [corner_poles 20]]]
    list [dict get $first corner] [dict get $second corner] [dict get $first meets]
} -result {slow_hot slow_hot 0}

test size-8.3 {an empty corner list is refused} -body {
    catch {mast::stability_verdict {}} message options
    list [lindex [dict get $options -errorcode] 1] $message
} -result {2 {no corner to judge the stability on}}

# lag against hand calculations: one path with its pole at f gives 45 degrees; a second path of
# equal share with no pole gives atan2(0.5, 1.5) = 18.43 degrees; the mirror pole at f adds 45
test size-8.4 {lag of the pole model against hand calculations} -body {
    set one [mast::stage_lag {share_a 1.0 f_a 10e6 f_b 1e15 f_mir 1e15} 10e6]
    set two [mast::stage_lag {share_a 0.5 f_a 10e6 f_b 1e15 f_mir 1e15} 10e6]
    set three [mast::stage_lag {share_a 0.5 f_a 1e15 f_b 10e6 f_mir 10e6} 10e6]
    list [format %.2f $one] [format %.2f $two] [format %.2f $three]
} -result {45.00 18.43 63.43}

# adaptive load: (gm (gm4 + gds4) + gds gds4)/(gm4 + gds4 + gds) with 100, 10, 100 and 1 uS
# gives 91.08 uS; a load far in saturation (gds 0) gives gm
test size-8.5 {conductance of the adaptive load against the hand calculation} -body {
    list [format %.2f [expr {1e6 * [mast::adaptive_load 100e-6 10e-6 100e-6 1e-6]}]] \
        [format %.2f [expr {1e6 * [mast::adaptive_load 100e-6 0 100e-6 1e-6]}]]
} -result {91.08 100.00}

test size-8.6 {the tutorial's sizing is run, written and reported as expected to oscillate} -body {
    list $default_code [regexp -line {^stability: .*beyond the rule, the follower is expected to oscillate} $default_output] \
        [dict get $param stable]
} -result {0 1 0}

set chosen [sized_build chosen]
lassign [run_mast $chosen_args $chosen] chosen_code chosen_output
set chosen_param [read_param [file join $chosen size line_driver.param]]

test size-8.7 {the line driver's sizing meets the stability rule at every corner} -body {
    set lags {}
    foreach corner {tt slow_hot fast_cold} {
        lappend lags [expr {[dict get $chosen_param lag_$corner] <= 40}]
    }
    list $chosen_code [regexp -line {^stability: .*expected to settle} $chosen_output] [dict get $chosen_param stable] $lags
} -result {0 1 1 {1 1 1}}

test size-8.8 {the Miller network is written for the benches} -body {
    mast::read_file [file join $chosen size miller.spice]
} -match regexp -result {\.param cc=6e-12 rc=500\n}

# second simulation: an ac run of the emitted stage with its output held reads the driver-node
# and mirror poles as -3 dB points and G_Mout at low frequency. The damping RCs of nodes A and B
# are left out of the copy, because their doublets sit below the -3 dB points of the nodes, and
# f_A and f_B are predicted again from the tool's own tt op without them.
test size-9.1 {predicted poles and G_Mout at tt lie within 20 % of an ac run of the stage} -body {
    set folder [scratch poles]
    mast::prepare_run $folder [mast::read_file [file join $repo tests cases size poles.sp]]
    set stage [mast::read_file [file join $chosen size ab_stage.spice]]
    regsub -all -line {^X(RZ|MC\d*|RA|MCA\d*) .*\n} $stage {} stage
    mast::write_file [file join $folder ab_stage.spice] $stage
    set op [mast::figures [file join $chosen size runs tt run.log]]
    set bare [mast::stage_poles $op 50e-12]
    dict set chosen_param f_a_tt [dict get $bare f_a]
    dict set chosen_param f_b_tt [dict get $bare f_b]
    set lines {}
    foreach key {vdd ib vbn vbp mirror_units mirror_unit_w mirror_l vin_op} {
        lappend lines ".param $key=[dict get $chosen_param $key]"
    }
    mast::write_file [file join $folder params.inc] [join $lines \n]\n
    mast::run_pool [list $folder] 1
    set log [mast::read_file [file join $folder run.log]]
    set ::pole_checks {}
    foreach {name key} {f_a f_a_tt f_b f_b_tt f_mir f_mir_tt gmout_dc gmout_dc_tt} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> simulated]} {
            dict set ::pole_checks $name "$name missing"
            continue
        }
        set error [expr {abs([dict get $chosen_param $key] / $simulated - 1)}]
        puts [format "size-9.1 %s predicted %.4g, ac %.4g" $name [dict get $chosen_param $key] $simulated]
        dict set ::pole_checks $name [expr {$error < 0.2 ? "ok" : "$name off by [format %.0f [expr {100 * $error}]] %"}]
    }
    lmap name {f_a f_b f_mir gmout_dc} {dict get $::pole_checks $name}
} -result {ok ok ok ok}

cleanupTests
