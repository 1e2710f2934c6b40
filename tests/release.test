source [file join [file dirname [file normalize [info script]]] support.tcl]

ensure_tables {0.35u 1u 2u}
set tables [file join $test_build char]
set chosen {size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u
    -vov 0.12 -vovm 0.25 -cc 6p -rc 500 -cascode 0.1 -lift 0.13 -rz 10k -cz 4p}

proc linked {name} {
    global tables
    set build [scratch release-$name]
    file link -symbolic [file join $build char] $tables
    return $build
}

# exit code and message of a check that may refuse
proc verdict {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list [lindex [dict get $options -errorcode] 1] $message]
    }
    return [list 0 $message]
}

proc point {ratio} {
    return [dict create ratio $ratio ib2 [expr {1.3e-5}] in4 [expr {1.3e-5 / $ratio}] vneed 0.6]
}

# checks on their own, just either side of each limit

test release-1.1 {a ratio just under 1.3 is refused with the point named, just over it is accepted} -body {
    set below [verdict {mast::release_check [dict create tt [point 1.299]]}]
    set above [verdict {mast::release_check [dict create tt [point 1.301]]}]
    list [lindex $below 0] [regexp {at tt: .*ratio 1.299} [lindex $below 1]] [lindex $above 0] [dict get [lindex $above 1] point]
} -result {3 1 0 tt}

test release-1.2 {the least ratio decides, in either order} -body {
    set first [mast::release_check [dict create tt [point 2.0] fast_cold [point 1.5]]]
    set second [mast::release_check [dict create fast_cold [point 1.5] tt [point 2.0]]]
    set refused [verdict {mast::release_check [dict create slow_hot [point 1.2] tt [point 2.0]]}]
    list [dict get $first point] [dict get $second point] [lindex $refused 0] [regexp {at slow_hot} [lindex $refused 1]]
} -result {fast_cold fast_cold 3 1}

test release-1.3 {no point at all is an error, not a pass} -body {
    lindex [verdict {mast::release_check {}}] 0
} -result 2

test release-1.4 {MND's VDS at fast_cold just under the floor is refused, just over it is accepted} -body {
    list [lindex [verdict {mast::mnd_floor_check 0.0499}] 0] [lindex [verdict {mast::mnd_floor_check 0.0501}] 0]
} -result {3 0}

test release-1.5 {a released swing just short of -swing is refused, just above it is accepted} -body {
    set released {vb_sink 1.1 va_source 0.1}
    list [lindex [verdict {mast::size_swing_check 0.799 0.8 $released}] 0] \
        [lindex [verdict {mast::size_swing_check 0.801 0.8 $released}] 0]
} -result {3 0}

# garbled runs: decks that print too little or nonsense

proc fake_run {name lines} {
    set folder [scratch release-fake-$name]
    set deck [join [list "fake release check" "r1 1 0 1k" "v1 1 0 1" ".control" "op" \
        {*}[lmap line $lines {format {echo "%s"} $line}] ".endc" ".end"] \n]
    return [verdict [list mast::release_run [dict create tt $deck] $folder 1]]
}

test release-2.1 {a run that prints no ratio currents is an error} -body {
    set result [fake_run missing {{mno_reach = 0.002} {peak = 0.0008} {supply = 1.2}}]
    list [lindex $result 0] [regexp {printed no vneed} [lindex $result 1]]
} -result {2 1}

test release-2.2 {MNO that can't carry the peak with its gate at the supply is refused} -body {
    set result [fake_run weak {{mno_reach = 0.0007} {peak = 0.0008} {supply = 1.2}}]
    list [lindex $result 0] [regexp {MNO carries only} [lindex $result 1]]
} -result {3 1}

test release-2.3 {a run with no current in MN4 is an error} -body {
    set result [fake_run zero {{mno_reach = 0.002} {peak = 0.0008} {supply = 1.2} {vneed = 0.6} {ib2 = 1e-05}
        {in4 = 0} {vbn = 0.5} {vb_sink = 1.1} {ino_sink = 0.0008} {va_source = 0.1} {ipo_source = 0.0008}}]
    lindex $result 0
} -result 2

test release-2.4 {an unknown point is refused} -body {
    lindex [verdict {mast::release_deck {} {} {} nowhere 1.2 0.8 500}] 0
} -result 2

# arguments

foreach {id words code pattern} {
    3.1 {-cascode 0} 2 {-cascode}
    3.2 {-cascode 1.01} 2 {-cascode}
    3.3 {-cascode wide} 2 {-cascode}
    3.4 {-lift -0.01} 2 {-lift}
    3.5 {-rz 10k -cz 0} 2 {-rz and -cz}
    3.6 {-cascode 0.06} 3 {below the 0.15 um minimum}
    3.7 {-cascode} 2 {needs a value}
} {
    test release-$id "mast size lv refuses $words" -body {
        set build [linked arguments-$id]
        lassign [run_mast [list {*}$chosen {*}$words] $build] code output
        list $code [regexp -- $pattern $output] [file exists [file join $build size ab_stage.spice]]
    } -result [list $code 1 0]
}

# the line driver's sizing and a second simulation of what it prints

set build [linked chosen]
lassign [run_mast $chosen $build] chosen_code chosen_output
set param [read_param [file join $build size line_driver.param]]

test release-4.1 {the line driver's sizing passes the release check at the four points and the floor} -body {
    set ratios {}
    foreach point {tt slow_hot fast_cold ss_cold_low} {
        lappend ratios [expr {[dict get $param release_ratio_$point] >= 1.3}]
    }
    list $chosen_code {*}$ratios [expr {[dict get $param mnd_vds_fast_cold] >= 0.05}]
} -result {0 1 1 1 1 1}

test release-4.2 {with IB2 above MN4's current, the free node B of the second copy rises above the forced level} -body {
    set result {}
    foreach point {tt slow_hot fast_cold ss_cold_low} {
        lappend result [expr {[dict get $param release_vb_sink_$point] > [dict get $param release_vneed_$point]}]
    }
    set result
} -result {1 1 1 1}

# the landed stage, MN4 as wide as MND, at tt with its own ideal bias: IB2 below MN4's current and
# node B held below the level that MNO needs
test release-4.3 {the landed stage does not let go, and its free node B stays below the forced level} -body {
    set stage [mast::read_file [file join $repo tests cases release landed_stage.spice]]
    set bias [mast::release_ideal_bias {vbn 0.4732 vbp 0.6355 ib 8.629e-6} {w 7.56e-6 l 2e-6 ng 2}]
    set deck [mast::release_deck $stage "w=31.5u l=0.35u ng=15" $bias tt 1.2 0.8 500]
    set results [mast::release_run [dict create tt $deck] [scratch release-landed] 1]
    set tt [dict get $results tt]
    puts [format "release-4.3 landed stage at tt: ratio %.3f, node B free %.3f V, forced %.3f V" \
        [dict get $tt ratio] [dict get $tt vb_sink] [dict get $tt vneed]]
    list [expr {[dict get $tt ratio] < 1}] [expr {[dict get $tt vb_sink] < [dict get $tt vneed]}] \
        [lindex [verdict {mast::release_check $results}] 0]
} -result {1 1 3}

# I_Q against VBN: the tool's slope at tt against a follower that it did not write
test release-4.4 {dI_Q/dVBN at tt lies within 20 % of a follower with VBN moved by 5 mV} -body {
    set figures {}
    foreach move {0 0.005} {
        set folder [scratch release-follower-$move]
        mast::prepare_run $folder [mast::read_file [file join $repo tests cases release follower_vbn.sp]]
        file copy [file join $build size ab_stage.spice] [file join $folder ab_stage.spice]
        set lines [list ".param dvbn=$move"]
        foreach key {vdd ib vbn vbp mirror_units mirror_unit_w mirror_l} {
            lappend lines ".param $key=[dict get $param $key]"
        }
        mast::write_file [file join $folder params.inc] [join $lines \n]\n
        mast::run_pool [list $folder] 1
        lappend figures [dict get [mast::figures [file join $folder run.log]] follower_iq]
    }
    set slope [expr {([lindex $figures 1] - [lindex $figures 0]) / 0.005}]
    puts [format "release-4.4 dI_Q/dVBN at tt: tool %.4g A/V, follower %.4g A/V" [dict get $param vbn_slope_tt] $slope]
    expr {abs([dict get $param vbn_slope_tt] / $slope - 1) < 0.2}
} -result 1

# the damping RC in the pole model, against a hand calculation on the tool's own tt op: near f_u
# node B gains 1/RZ of conductance, while G_Mout at DC stays that of the stage without the RC
test release-5.1 {the pole model adds 1/RZ to node B and leaves G_Mout at DC alone} -body {
    set op [mast::figures [file join $build size runs tt run.log]]
    set bare [mast::stage_poles $op 50e-12]
    set damped [mast::stage_poles $op 50e-12 10e3]
    list [expr {abs([dict get $damped g_b] - [dict get $bare g_b] - 1e-4) < 1e-12}] \
        [expr {abs([dict get $damped gmout_dc] / [dict get $bare gmout] - 1) < 1e-9}] \
        [expr {abs([dict get $damped f_b] / [dict get $bare f_b] - [dict get $damped g_b] / [dict get $bare g_b]) < 1e-9}] \
        [expr {[dict get $damped gmout] < [dict get $bare gmout]}]
} -result {1 1 1 1}

# second simulation: MC as the tool draws it, its gate at 0.7 V at tt, against -cz within 10 %
test release-5.2 {the drawn MC gives the -cz of the sizing in an ac run} -body {
    regexp -line {^XMC vss bz vss vss sg13_lv_nmos (w=\S+ l=\S+ ng=\d+)} [mast::read_file [file join $build size ab_stage.spice]] -> size
    set folder [scratch release-cap]
    mast::prepare_run $folder [join [list "gate capacitance of MC" ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
        "xmc 0 g 0 0 sg13_lv_nmos $size" "vg g 0 dc 0.7 ac 1" ".control" "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let cap = -imag(i(vg)) / (2 * pi * 1e6)" {echo "cap = $&cap"} ".endc" ".end"] \n]\n
    mast::run_pool [list $folder] 1
    set cap [dict get [mast::figures [file join $folder run.log]] cap]
    puts [format "release-5.2 MC (%s) at 0.7 V: %.4g F against -cz 4e-12" $size $cap]
    expr {abs($cap / 4e-12 - 1) < 0.1}
} -result 1

# the quiescent op with the generator: a servo that leaves 1 % of I_Q in the held output is
# refused just past it, and a run without MND's drain voltage is an error
proc fake_quiescent {name lines} {
    set folder [scratch release-quiet-$name]
    set deck [join [list "fake quiescent op" "r1 1 0 1k" "v1 1 0 1" ".control" "op" \
        {*}[lmap line $lines {format {echo "%s"} $line}] ".endc" ".end"] \n]
    return [verdict [list mast::quiescent_run [dict create fast_cold $deck] $folder 1]]
}

test release-5.3 {a held output with 1.01 % of I_Q left is refused, with 0.99 % accepted} -body {
    set past [fake_quiescent past {{iq = 1e-4} {ihold = 1.01e-6} {vds_nd = 0.06}}]
    set inside [fake_quiescent inside {{iq = 1e-4} {ihold = -0.99e-6} {vds_nd = 0.06}}]
    list [lindex $past 0] [regexp {did not settle} [lindex $past 1]] [lindex $inside 0] \
        [dict get [lindex $inside 1] fast_cold vds_nd]
} -result {3 1 0 0.06}

test release-5.4 {a quiescent run that prints no MND drain voltage is an error} -body {
    set result [fake_quiescent garbled {{iq = 1e-4} {ihold = 0} {vds_nd = high}}]
    list [lindex $result 0] [regexp {printed no vds_nd} [lindex $result 1]]
} -result {2 1}

# MN4's width: 0.069 of MND's 2.1 um grids to 0.14 um, 0.0715 to 0.15 um
test release-5.5 {MN4 one grid step under 0.15 um is refused, at 0.15 um it is sized} -body {
    set under [linked width-under]
    lassign [run_mast [list {*}$chosen -cascode 0.069] $under] code_under output_under
    set at [linked width-at]
    lassign [run_mast [list {*}$chosen -cascode 0.0715] $at] code_at output_at
    regexp -line {^MN4 +\S+ +(\S+)} $output_at -> width
    list $code_under [regexp {MN4 0.14u, below the 0.15 um minimum} $output_under] \
        [regexp {below the 0.15 um minimum} $output_at] $width
} -result {3 1 0 0.15u}

cleanupTests
