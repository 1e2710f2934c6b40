source [file join [file dirname [file normalize [info script]]] support.tcl]

ensure_tables {0.35u 1u 2u}
set tables [file join $test_build char]
set chosen {size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u
    -vov 0.12 -vovm 0.25 -cc 6p -rc 500 -cascode 0.07 -lcascode 1u -lift 0.11 -rz 10k -cz 4p -ra 10k -ca 4p}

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
    3.6 {-cascode 0.06 -lcascode 0.35u} 3 {below the 0.15 um minimum}
    3.7 {-cascode} 2 {needs a value}
    3.8 {-ra 10k -ca 0} 2 {-ra and -ca}
    3.9 {-ca -1p} 2 {-ca must not be negative}
    3.10 {-lcascode 0.34u} 2 {-lcascode \S+ is shorter than -lout}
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
test release-4.4 {dI_Q/dVBN at tt lies within 20 % of a follower with VBN moved down by 5 mV} -body {
    set figures {}
    foreach move {0 -0.005} {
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
    set slope [expr {([lindex $figures 1] - [lindex $figures 0]) / -0.005}]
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

# second simulation: each damping capacitor as the tool draws it, in an ac run at tt with the gate
# near its quiescent bias (MC's nmos gates 0.7 V over vss, MCA's pmos gates 0.6 V under vdd), against
# -cz and -ca within 10 %
proc drawn_capacitance {name nets template gate_line} {
    global build
    set sizes [regexp -all -inline -line "^X${name}\\d+ $nets (w=\\S+ l=\\S+ ng=\\d+)\$" \
        [mast::read_file [file join $build size ab_stage.spice]]]
    set lines [list "gate capacitance of $name" ".lib cornerMOSlv.lib mos_tt" ".temp 27" "vdd vdd 0 1.2" $gate_line]
    set index 0
    foreach {line size} $sizes {
        incr index
        lappend lines [string map [list SIZE $size INDEX $index] $template]
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 1meg 1meg" \
        "let cap = -imag(i(vg)) / (2 * pi * 1e6)" {echo "cap = $&cap"} ".endc" ".end"
    set folder [scratch release-cap-$name]
    mast::prepare_run $folder [join $lines \n]\n
    mast::run_pool [list $folder] 1
    return [list [expr {[llength $sizes] / 2}] [dict get [mast::figures [file join $folder run.log]] cap]]
}

test release-5.2 {the drawn MC devices give the -cz of the sizing in an ac run} -body {
    lassign [drawn_capacitance MC {vss bz vss vss sg13_lv_nmos} {xmcINDEX 0 g 0 0 sg13_lv_nmos SIZE} \
        "vg g 0 dc 0.7 ac 1"] count cap
    puts [format "release-5.2 MC, %d devices at 0.7 V: %.4g F against -cz 4e-12" $count $cap]
    list [expr {$count > 1}] [expr {abs($cap / 4e-12 - 1) < 0.1}]
} -result {1 1}

test release-5.6 {the drawn MCA devices give the -ca of the sizing in an ac run} -body {
    lassign [drawn_capacitance MCA {vdd az vdd vdd sg13_lv_pmos} {xmcaINDEX vdd g vdd vdd sg13_lv_pmos SIZE} \
        "vg g 0 dc 0.6 ac 1"] count cap
    puts [format "release-5.6 MCA, %d devices 0.6 V under vdd: %.4g F against -ca 4e-12" $count $cap]
    list [expr {$count > 1}] [expr {abs($cap / 4e-12 - 1) < 0.1}]
} -result {1 1}

# the split into devices within the model's 10 um: the largest area one device holds, just past
# it, and an area that four devices hold exactly
test release-5.7 {a capacitor of one 10 um gate stays one device, a hair more takes two, no side exceeds 10 um} -body {
    set cox 12.2e-3
    set one [mast::mos_capacitor sg13_lv_nmos [expr {100e-12 * $cox}] $cox]
    set two [mast::mos_capacitor sg13_lv_nmos [expr {100.5e-12 * $cox}] $cox]
    set four [mast::mos_capacitor sg13_lv_pmos [expr {4 * 81e-12 * $cox}] $cox]
    list [dict get $one count] [format %.2e [dict get $one w]] [dict get $two count] \
        [expr {[dict get $two w] <= 10e-6}] [dict get $four count] [format %.2e [dict get $four l]] [dict get $four dev]
} -result {1 1.00e-05 2 1 4 9.00e-06 sg13_lv_pmos}

test release-5.8 {the stage netlist repeats each capacitor device and carries no multiplier} -body {
    set text [mast::read_file [file join $build size ab_stage.spice]]
    list [regexp -all -line {^XMC\d+ vss bz vss vss sg13_lv_nmos } $text] \
        [regexp -all -line {^XMCA\d+ vdd az vdd vdd sg13_lv_pmos } $text] \
        [regexp -line {^XRA a az vss rppd w=0.5u l=\S+$} $text] [regexp -line {^XRZ b bz vss rppd } $text] \
        [regexp -nocase -line {^X.* m\s*=} $text]
} -result {4 4 1 1 0}

# the quiescent op with the generator: a servo that leaves 1 % of I_Q in the held output is
# refused just past it, and a run without MND's drain voltage is an error
proc fake_quiescent {name lines} {
    set folder [scratch release-quiet-$name]
    set deck [join [list "fake quiescent op" "r1 1 0 1k" "v1 1 0 1" ".control" "op" \
        {*}[lmap line $lines {format {echo "%s"} $line}] ".endc" ".end"] \n]
    return [verdict [list mast::quiescent_run [dict create fast_cold $deck] $folder 1]]
}

test release-5.3 {a held output with 1.01 % of I_Q left is refused, with 0.99 % accepted} -body {
    set past [fake_quiescent past {{iq = 1e-4} {ihold = 1.01e-6} {vds_nd = 0.06} {vbn = 0.55}}]
    set inside [fake_quiescent inside {{iq = 1e-4} {ihold = -0.99e-6} {vds_nd = 0.06} {vbn = 0.55}}]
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
    lassign [run_mast [list {*}$chosen -cascode 0.069 -lcascode 0.35u] $under] code_under output_under
    set at [linked width-at]
    lassign [run_mast [list {*}$chosen -cascode 0.0715 -lcascode 0.35u] $at] code_at output_at
    regexp -line {^MN4 +\S+ +(\S+)} $output_at -> width
    list $code_under [regexp {MN4 0.14u, below the 0.15 um minimum} $output_under] \
        [regexp {below the 0.15 um minimum} $output_at] $width
} -result {3 1 0 0.15u}

# node A's damping RC in the pole model, against the same hand calculation as node B's
test release-5.9 {the pole model adds 1/RA to node A and leaves G_Mout at DC alone} -body {
    set op [mast::figures [file join $build size runs tt run.log]]
    set bare [mast::stage_poles $op 50e-12]
    set damped [mast::stage_poles $op 50e-12 0 10e3]
    list [expr {abs([dict get $damped g_a] - [dict get $bare g_a] - 1e-4) < 1e-12}] \
        [expr {abs([dict get $damped gmout_dc] / [dict get $bare gmout] - 1) < 1e-9}] \
        [expr {abs([dict get $damped g_b] / [dict get $bare g_b] - 1) < 1e-12}] \
        [expr {[dict get $damped f_a] > [dict get $bare f_a]}]
} -result {1 1 1 1}

test release-5.10 {MN4 keeps the cascode ratio of W/L at -lcascode, and the replica's sigma is that of its area} -body {
    set text [mast::read_file [file join $build size ab_stage.spice]]
    regexp -line {^XMN4 b vbn dn vss sg13_lv_nmos w=(\S+) l=(\S+) ng=1$} $text -> width length
    regexp -line {^XMND dn b vss vss sg13_lv_nmos w=(\S+) l=(\S+) ng=\d+$} $text -> width_nd length_nd
    set ratio [expr {[mast::value $width] / [mast::value $length] / ([mast::value $width_nd] / [mast::value $length_nd])}]

    # sqrt(2) 3.9 mV um / sqrt(0.42 um x 1 um) = 8.5105 mV
    list $length [format %.3f $ratio] [format %.4e [mast::vbn_sigma 0.42e-6 1e-6]] \
        [format %.4e [dict get $param sigma_vbn]]
} -result {1u 0.070 8.5105e-03 8.5105e-03}

# the slope and the 3 sigma shift from three quiescent runs; each VBN must have moved by its shift
proc shift_run {iq vbn} {
    return [dict create iq $iq vbn $vbn vds_nd 0.06 ihold 0]
}

test release-6.1 {the slope and the shifted I_Q come from the runs, with VBN moved as asked} -body {
    set result [mast::vbn_sensitivity [shift_run 100e-6 0.55] [shift_run 101e-6 0.545] [shift_run 108e-6 0.52] -0.005 -0.03]
    list [format %.4g [dict get $result slope]] [format %.4g [dict get $result iq_low]] [dict get $result vbn]
} -result {-0.0002 0.000108 0.55}

test release-6.2 {a VBN moved 0.11 mV off its shift is an error, 0.09 mV off is taken} -body {
    set off [verdict {mast::vbn_sensitivity [shift_run 100e-6 0.55] [shift_run 101e-6 0.54489] [shift_run 108e-6 0.52] -0.005 -0.03}]
    set near [verdict {mast::vbn_sensitivity [shift_run 100e-6 0.55] [shift_run 101e-6 0.54491] [shift_run 108e-6 0.52] -0.005 -0.03}]
    set low [verdict {mast::vbn_sensitivity [shift_run 100e-6 0.55] [shift_run 101e-6 0.545] [shift_run 108e-6 0.51989] -0.005 -0.03}]
    list [lindex $off 0] [regexp {moved by} [lindex $off 1]] [lindex $near 0] [lindex $low 0]
} -result {2 1 0 2}

test release-6.3 {a shift run without VBN or I_Q is an error} -body {
    set run [dict remove [shift_run 101e-6 0.545] vbn]
    set missing [verdict {mast::vbn_sensitivity [shift_run 100e-6 0.55] $run [shift_run 108e-6 0.52] -0.005 -0.03}]
    set garbled [fake_quiescent vbn-garbled {{iq = 1e-4} {ihold = 0} {vds_nd = 0.06} {vbn = low}}]
    list [lindex $missing 0] [regexp {printed no vbn} [lindex $missing 1]] [lindex $garbled 0] [regexp {printed no vbn} [lindex $garbled 1]]
} -result {2 1 2 1}

test release-6.4 {the tool prints I_Q with VBN 3 sigma low at fast_cold, from the replica's VBN under the tool's} -body {
    regexp -line {^I_Q with VBN 3 sigma low at fast_cold: (\S+) uA$} $chosen_output -> low
    list [expr {abs($low * 1e-6 - [dict get $param iq_vbn_low_fast_cold]) < 1e-8}] \
        [expr {[dict get $param iq_vbn_low_fast_cold] > [dict get $param iq_fast_cold] * 0.9}] \
        [expr {[dict get $param vbn_replica_fast_cold] < [dict get $param vbn_fast_cold]}]
} -result {1 1 1}

cleanupTests
