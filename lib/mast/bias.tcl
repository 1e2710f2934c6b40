namespace eval mast {
    variable bias_defaults {
        -param {} -core 16 -reference 1 -centre 0.94 -cascodes 1 -range 1 -lcore 8u -lmirror 4u -gmid 12 -resistor series -mix 0.5 -rw 0.5u
        -segment 60u -trim-low 0.7 -trim-high 1.3 -budget 20u -jobs 3
    }
    variable bias_keys {vdd ib lout mirror_units mirror_unit_w mirror_l vbn vbp swing rl}
    variable bias_k 4

    # rppd and rsil of the kit's typical corner: sheet resistance in ohm, contact term in ohm m, and
    # the width the model adds to the drawn one (its weff offset and xw together)
    variable resistor_kinds {
        rppd {sheet 260.0 contact 35e-6 widen 12e-9}
        rsil {sheet 7.0 contact 4.5e-6 widen 20e-9}
    }

    # start-up branch: a weak pull-up, its sense device and the switch that pulls p1 down; the
    # sense sits on VBN, because n1 can rise while cascodes on VBN keep the core off
    variable startup_devices {
        MS1 {s1 vss vddb vddb sg13_lv_pmos 0.3e-6 16e-6 1}
        MS2 {p1 s1 vss vss sg13_lv_nmos 0.5e-6 1e-6 1}
        MS3 {s1 vbn vss vss sg13_lv_nmos 1e-6 1e-6 1}
    }

    # trim bits in DAC order, weights 1, 2, 4 and 8 units
    variable trim_bits {trim[0] trim[1] trim[2] trim[3]}

    # operating points of the generator alone: the locked corners at 1.2 V, and the ends of the
    # operating range where it draws most (its budget) and where its core works nearest weak
    # inversion
    variable bias_points {
        tt          {process tt temp 27 vdd 1.2 res res_typ}
        slow_hot    {process ss temp 125 vdd 1.2 res res_wcs}
        fast_cold   {process ff temp -40 vdd 1.2 res res_bcs}
        ff_hot_high {process ff temp 125 vdd 1.26 res res_bcs}
        ss_cold_low {process ss temp -40 vdd 1.14 res res_wcs}
        ff_cold_high_wcs {process ff temp -40 vdd 1.26 res res_wcs}
    }
}

proc mast::bias_param {path} {
    variable bias_keys
    set result {}
    set number 0
    foreach line [split [read_file $path "operating point file"] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> key value] || ![char_is_number $value]} {
            fail 2 "$path line $number: cannot read '$line'"
        }
        dict set result $key $value
    }
    foreach key $bias_keys {
        if {![dict exists $result $key]} {fail 2 "$path has no '$key' (written by mast size lv)"}
    }
    foreach key {vdd ib mirror_units mirror_unit_w mirror_l lout} {
        if {!([dict get $result $key] > 0)} {fail 2 "$path: $key must be positive, got [dict get $result $key]"}
    }
    return $result
}

# units of the DAC at code 8 whose codes 0 and 15 come nearest the range asked for
proc mast::trim_units {low high} {
    if {!($low > 0 && $low < 1 && $high > 1)} {
        fail 2 "-trim-low $low and -trim-high $high must bracket code 8 (0 < low < 1 < high)"
    }
    set best {}
    for {set units 9} {$units <= 64} {incr units} {
        set first [expr {double($units - 8) / $units}]
        set last [expr {double($units + 7) / $units}]
        set error [expr {max(abs($first - $low), abs($last - $high))}]
        if {$best eq "" || $error < [lindex $best 1]} {set best [list $units $error $first $last]}
    }
    lassign $best units error first last
    if {$error > 0.03} {
        fail 2 [format "-trim-low %g -trim-high %g can't be met by a 4-bit binary DAC with code 8 nominal (nearest %.3f to %.3f)" \
            $low $high $first $last]
    }
    return [dict create units $units base [expr {$units - 8}] low $first high $last]
}

# lowest current density that keeps gm/ID at or below the bound at every corner and temperature
proc mast::strong_density {dev length gmid} {
    set table [char_load $dev $length]
    set vdsat [expr {2.0 / $gmid}]
    set worst 0
    dict for {corner temps} [dict get $table summary] {
        foreach temp [dict keys $temps] {
            set density [density_in_table $dev $length $corner $temp $vdsat]
            if {$density > $worst} {set worst $density; set where "$corner $temp"}
        }
    }
    return [list $worst $where]
}

# density for a saturation voltage, searched above the peak of gm/ID, because leakage lowers
# gm/ID again at the bottom of the table
proc mast::density_in_table {dev length corner temp vdsat} {
    set sweep [char_group [char_load $dev $length] vgs $corner $temp]
    set densities [dict get $sweep id_per_w]
    set ratios [dict get $sweep gm_id]
    set peak [lsearch -exact -real $ratios [tcl::mathfunc::max {*}$ratios]]
    set low [expr {max([lindex $densities $peak], [lindex $densities [char_rising_start $densities]]) * 1.001}]
    set high [expr {[lindex $densities end] * 0.999}]
    if {[char_vdsat $dev $length $corner $temp $low] > $vdsat || [char_vdsat $dev $length $corner $temp $high] < $vdsat} {
        fail 3 "$dev at L = [microns $length] has no density with a saturation voltage of $vdsat V at $corner $temp C"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[char_vdsat $dev $length $corner $temp $middle] < $vdsat} {set low $middle} else {set high $middle}
    }
    return $high
}

# density at which a diode's gate voltage reaches a target, at tt 27 C
proc mast::density_for_vgs {dev length vgs what} {
    set sweep [char_group [char_load $dev $length] vgs tt 27]
    set densities [dict get $sweep id_per_w]
    set low [expr {[lindex $densities [char_rising_start $densities]] * 1.001}]
    set high [expr {[lindex $densities end] * 0.999}]
    if {[char_vgs_for $dev $length tt 27 $high] < $vgs} {
        fail 3 "$what of $vgs V is above what a $dev diode at L = [microns $length] reaches"
    }
    set threshold [expr {abs([char_vt $dev $length tt 27])}]
    if {$vgs < $threshold + 0.05} {
        fail 3 [format "%s of %.4g V is below what a %s diode at L = %s reaches in strong inversion (VT %.3f V)" \
            $what $vgs $dev [microns $length] $threshold]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[char_vgs_for $dev $length tt 27 $middle] < $vgs} {set low $middle} else {set high $middle}
    }
    return $low
}

proc mast::bias_parse {words} {
    variable bias_defaults
    set raw [options $bias_defaults $words]
    set settings {}
    dict for {name text} $raw {
        switch -- $name {
            param - resistor {dict set settings $name $text}
            core - jobs {
                if {![string is integer -strict $text] || $text < 1} {fail 2 "-$name must be a positive integer, got $text"}
                dict set settings $name $text
            }
            reference {
                if {![string is integer -strict $text] || $text < 0} {fail 2 "-reference must be a whole number of units, got $text"}
                dict set settings $name $text
            }
            cascodes - range {
                if {$text ni {0 1}} {fail 2 "-$name must be 1 or 0, got $text"}
                dict set settings $name $text
            }
            default {dict set settings [string map {- _} $name] [value $text -$name]}
        }
    }
    if {[dict get $settings param] eq ""} {dict set settings param [build_dir size line_driver.param]}
    # only a -lmirror left at its default may step to 8 um for the DAC unit
    dict set settings lmirror_step [expr {![dict exists $words -lmirror]}]
    foreach name {lcore lmirror gmid rw segment budget} {
        if {!([dict get $settings $name] > 0)} {fail 2 "-$name must be positive, got [dict get $settings $name]"}
    }
    if {!([dict get $settings centre] >= 0.5 && [dict get $settings centre] <= 1.5)} {
        fail 2 "-centre must lie within 0.5 to 1.5, got [dict get $settings centre]"
    }
    if {[dict get $settings resistor] ni {rppd rsil series}} {
        fail 2 "-resistor must be rppd, rsil or series, got [dict get $settings resistor]"
    }
    if {!([dict get $settings mix] > 0 && [dict get $settings mix] < 1)} {
        fail 2 "-mix must lie inside (0, 1), got [dict get $settings mix]"
    }
    return $settings
}

# nmos mirror and DAC unit at the density of strong inversion everywhere; a unit below the
# 0.15 um minimum steps the length to 8 um, where the density is about half, if step is set
proc mast::bias_dac_unit {unit_current length gmid step} {
    lassign [strong_density sg13_lv_nmos $length $gmid] density where
    set unit [expr {floor($unit_current / $density * 1e8) / 1e8}]
    if {$unit >= 0.15e-6} {return [list $length $unit $where]}
    set need [format "a DAC unit of %.3g A at L = %s needs %.3g m to keep gm/ID at %g at %s, below the 0.15 um minimum" \
        $unit_current [microns $length] [expr {$unit_current / $density}] $gmid $where]
    if {$step && $length < 8e-6} {
        puts "$need; the nmos mirror and DAC step to L = 8u"
        return [bias_dac_unit $unit_current 8e-6 $gmid 0]
    }
    fail 3 "$need; [expr {$length < 8e-6 ? {-lmirror 8u widens it} : {a longer -lmirror widens it}}]"
}

# resistor segments of one kind for a resistance, each at most -segment long
proc mast::resistor_segments {kind resistance width longest} {
    variable resistor_kinds
    set sheet [dict get $resistor_kinds $kind sheet]
    set contact [expr {[dict get $resistor_kinds $kind contact] / $width}]
    set effective [expr {$width + [dict get $resistor_kinds $kind widen]}]
    set count [expr {max(1, int(ceil($resistance / $sheet * $effective / $longest)))}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set length [expr {($resistance - 2 * $count * $contact) / $count / $sheet * $effective}]
        if {$length <= 0} {fail 3 "$kind of [format %.4g $resistance] ohm is below its contact resistance"}
        set count [expr {max($count, int(ceil($length * $count / $longest)))}]
    }
    set length [expr {round($length * 1e8) / 1e8}]
    return [dict create kind $kind count $count w $width l $length sheet $sheet contact $contact \
        squares [expr {$count * $length / $width}] value [expr {$count * ($sheet * $length / $effective + 2 * $contact)}]]
}

proc mast::bias_resistors {settings resistance} {
    dict with settings {}
    switch -- $resistor {
        rppd {return [list [resistor_segments rppd $resistance $rw $segment]]}
        rsil {return [list [resistor_segments rsil $resistance $rw $segment]]}
        series {
            return [list [resistor_segments rppd [expr {(1 - $mix) * $resistance}] $rw $segment] \
                [resistor_segments rsil [expr {$mix * $resistance}] $rw $segment]]
        }
    }
}

# device table of the generator
proc mast::bias_devices {plan} {
    variable startup_devices
    variable trim_bits
    dict with plan {}
    set devices {}
    set unit_n [dict get $nmos unit]
    set unit_p [dict get $pmos unit]
    set lengthn [dict get $nmos l]
    set lengthp [dict get $pmos l]

    # K = 4 pair, the 4x device in two halves about the 1x one
    dict set devices MP1 [list p1 p1 vddb vddb sg13_lv_pmos $unit_p $lengthp 1]
    dict set devices MP2A [list n1 p1 rp vddb sg13_lv_pmos [expr {2 * $unit_p}] $lengthp 2]
    dict set devices MP2B [list n1 p1 rp vddb sg13_lv_pmos [expr {2 * $unit_p}] $lengthp 2]
    if {![llength $cascode]} {
        dict set devices MN1 [list n1 n1 vss vss sg13_lv_nmos [expr {$core * $unit_n}] $lengthn $core]
        dict set devices MN2 [list p1 n1 vss vss sg13_lv_nmos [expr {$core * $unit_n}] $lengthn $core]
    } else {
        dict set devices MN1 [list x1 n1 vss vss sg13_lv_nmos [expr {$core * $unit_n}] $lengthn $core]
        dict set devices MN2 [list x2 n1 vss vss sg13_lv_nmos [expr {$core * $unit_n}] $lengthn $core]

        # cascodes on VBN hold MN1 and MN2 at one drain voltage, which MN2 would otherwise take
        # from vddb through p1
        lassign $cascode width length fingers
        dict set devices MN1C [list n1 vbn x1 vss sg13_lv_nmos $width $length $fingers]
        dict set devices MN2C [list p1 vbn x2 vss sg13_lv_nmos $width $length $fingers]
    }
    dict for {name spec} $startup_devices {dict set devices $name $spec}

    # current DAC into the reference of the IB1 and IB2 mirror
    set base [dict get $trim base]
    dict set devices MD0 [list vbm n1 vss vss sg13_lv_nmos [expr {$base * $unit_n}] $lengthn $base]
    foreach bit $trim_bits index {0 1 2 3} {
        set weight [expr {1 << $index}]
        set number [expr {$index + 1}]
        dict set devices MD$number [list t$index n1 vss vss sg13_lv_nmos [expr {$weight * $unit_n}] $lengthn $weight]
        dict set devices MW$number [list vbm $bit t$index vss sg13_lv_nmos 0.5e-6 0.13e-6 1]
    }
    dict set devices MR [list vbm vbm vddb vddb sg13_lv_pmos [expr {$reference_units * $reference_w}] $reference_l $reference_units]

    # VBN from a copy of MN4 at MN4's quiescent current over a resistor that stands for MND;
    # VBP from a replica of MPD
    dict set devices MP3 [list vbn p1 vddb vddb sg13_lv_pmos $replica_feed_w $lengthp 1]
    dict set devices MRN [list vbn vbn rn vss sg13_lv_nmos [dict get $replica_n w] [dict get $replica_n l] [dict get $replica_n ng]]
    dict set devices MN3 [list vbp n1 vss vss sg13_lv_nmos $replica_sink_w $lengthn 1]
    dict set devices MRP [list vbp vbp vddb vddb sg13_lv_pmos $replica_w $lout 1]
    return $devices
}

proc mast::bias_netlist {plan header} {
    variable trim_bits
    set lines {}
    foreach line $header {lappend lines "* $line"}
    lappend lines ".subckt bias_gen vbn vbp vbm vddb vss [join [lreverse $trim_bits]]"
    dict for {name spec} [bias_devices $plan] {
        lassign $spec drain gate source bulk model width length fingers
        lappend lines [format "X%s %s %s %s %s %s w=%s l=%s ng=%d" $name $drain $gate $source $bulk $model \
            [microns [grid $width]] [microns $length] $fingers]
    }

    # resistor segments in series from vddb to the source of the 4x device
    set from vddb
    set index 0
    set chains [dict get $plan resistors]
    set total [tcl::mathop::+ {*}[lmap chain $chains {dict get $chain count}]]
    foreach chain $chains {
        for {set segment 0} {$segment < [dict get $chain count]} {incr segment} {
            incr index
            set to [expr {$index == $total ? "rp" : "r$index"}]
            lappend lines [format "XR%d %s %s vss %s w=%s l=%s" $index $from $to [dict get $chain kind] \
                [microns [dict get $chain w]] [microns [dict get $chain l]]]
            set from $to
        }
    }

    # the replica's source resistor from rn to vss
    set chain [dict get $plan shift]
    set from rn
    for {set segment 1} {$segment <= [dict get $chain count]} {incr segment} {
        set to [expr {$segment == [dict get $chain count] ? "vss" : "rn$segment"}]
        lappend lines [format "XRN%d %s %s vss %s w=%s l=%s" $segment $from $to [dict get $chain kind] \
            [microns [dict get $chain w]] [microns [dict get $chain l]]]
        set from $to
    }
    lappend lines ".ends bias_gen"
    return [join $lines \n]\n
}

proc mast::bias_op_deck {netlist corner {solver klu}} {
    variable bias_points
    variable trim_bits
    dict with bias_points $corner {}
    set code8 [lreverse [list 1 0 0 0]]
    set lines [list "bias_gen operating point, $corner" ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib $res" \
        ".temp $temp" $netlist "x1 vbn vbp vbm vddb 0 [join [lreverse $trim_bits]] bias_gen" "vddb vddb 0 $vdd"]
    foreach bit $trim_bits level $code8 {
        lappend lines "v[string map {[ {} ] {}} $bit] $bit 0 [expr {$level ? $vdd : 0}]"
    }
    # klu pivots through the long resistor chain, where the default solver can lose its pivot
    if {$solver eq "klu"} {lappend lines ".option klu"}
    lappend lines ".control" "set num_threads=1" "op"
    lappend lines "let ibias = -i(vddb)" "echo \"ibias = \$&ibias\""
    foreach {name model} {mp1 pmos mp2a pmos mn1 nmos mn2 nmos mr pmos ms2 nmos mp3 pmos mn3 nmos} {
        foreach parameter {ids gm} {
            lappend lines "let ${name}_$parameter = @n.x1.x$name.nsg13_lv_$model\[$parameter\]"
            lappend lines "echo \"${name}_$parameter = \$&${name}_$parameter\""
        }
    }
    foreach node {vbn vbp vbm} {
        lappend lines "let $node = v($node)" "echo \"$node = \$&$node\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# KLU once reached a point at ss_cold_low where p1 took 9 uA from MP1 and gave 0.3 uA to MN2, and
# once lost its pivot at ff_cold_high_wcs where the default solver did not, so an op that fails
# or whose branches do not balance is run again with the default solver, and refused if it
# still does
proc mast::bias_op {plan corner folder} {
    set balance 1
    foreach solver {klu sparse} {
        set run [file join $folder $solver]
        prepare_run $run [bias_op_deck [bias_netlist $plan {}] $corner $solver]
        if {[catch {run_pool [list $run] 1} message]} {
            if {$solver eq "klu"} continue
            fail 3 "bias_gen has no operating point at $corner with either solver: $message"
        }
        set result [figures [file join $run run.log]]
        foreach name {ibias mp1_ids mp2a_ids mn1_ids mn2_ids mr_ids ms2_ids vbn vbp vbm} {
            if {![dict exists $result $name]} {fail 2 "bias_gen operating point in $run printed no $name"}
        }
        foreach name {mp1 mp2a mn1 mn2 mr ms2 mp3 mn3} {
            dict set result ${name}_ids [expr {abs([dict get $result ${name}_ids])}]
        }
        set balance [bias_balance $result]
        if {$balance <= 0.01} break
    }
    if {$balance > 0.01} {
        fail 3 [format "bias_gen has no balanced operating point at %s: its branches differ by %.1f %% (see %s)" \
            $corner [expr {100 * $balance}] $folder]
    }
    dict set result iref [dict get $result mr_ids]
    dict set result icore [dict get $result mn1_ids]
    foreach name {mp1 mp2a mn1 mn2} {
        dict set result ${name}_gmid [expr {[dict get $result ${name}_gm] / [dict get $result ${name}_ids]}]
    }
    return $result
}

# the larger relative error of the two core branches: MP1 feeds MN2 and the start-up switch, and
# the two halves of the 4x device feed MN1
proc mast::bias_balance {result} {
    dict with result {}
    set first [expr {abs($mp1_ids - $mn2_ids - $ms2_ids) / max($mp1_ids, 1e-12)}]
    set second [expr {abs(2 * $mp2a_ids - $mn1_ids) / max($mn1_ids, 1e-12)}]
    return [expr {max($first, $second)}]
}

# the multiplier's devices in the operating points, against the bound of strong inversion
proc mast::bias_strong_check {corners gmid} {
    set worst ""
    dict for {corner result} $corners {
        foreach name {mp1 mp2a mn1 mn2} {
            set value [dict get $result ${name}_gmid]
            if {$worst eq "" || $value > [lindex $worst 0]} {set worst [list $value $name $corner]}
        }
    }
    lassign $worst value name corner
    if {$value > $gmid} {
        fail 3 [format "%s works at gm/ID %.2f at %s, above the bound of %g for strong inversion" \
            [string toupper $name] $value $corner $gmid]
    }
    return $worst
}

# the resistor under the MN4 replica needs at least 10 mV
proc mast::bias_replica_room {vbn vgs current} {
    if {$vbn - $vgs < 0.01} {
        fail 3 [format "the VBN target %.4f V leaves the MN4 replica no source voltage (its VGS is %.4f V at %.3g A)" $vbn $vgs $current]
    }
}

# MP3 feeds the MN4 replica from vddb and must stay in saturation at the VBN target
proc mast::bias_replica_reach {vbn vdd feed_vdsat} {
    if {$vbn > $vdd - $feed_vdsat} {
        fail 3 [format "the VBN target of %.4g V is above what the MN4 replica's feed MP3 reaches (%.4f V, its saturation voltage below %g V)" \
            $vbn [expr {$vdd - $feed_vdsat}] $vdd]
    }
}

# the start-up switch must let go of p1 once the core runs
proc mast::bias_startup_check {result {corner tt}} {
    if {[dict get $result ms2_ids] > 0.01 * [dict get $result icore]} {
        fail 3 [format "the start-up switch still carries %.3g A with the core at %.3g A at %s" [dict get $result ms2_ids] [dict get $result icore] $corner]
    }
}

# the generator's largest draw over the points run, against its budget
proc mast::bias_budget_check {corners budget} {
    set worst ""
    dict for {corner result} $corners {
        set value [dict get $result ibias]
        if {$worst eq "" || $value > [lindex $worst 0]} {set worst [list $value $corner]}
    }
    lassign $worst value corner
    if {$value > $budget} {
        fail 3 [format "bias_gen draws %.4g A at %s, above its budget of %.4g A" $value $corner $budget]
    }
    return $worst
}

proc mast::size_bias {words} {
    variable bias_k
    variable size_corners
    set settings [bias_parse $words]
    dict with settings {}
    set op [bias_param $param]
    set ib [dict get $op ib]
    set vdd [dict get $op vdd]
    set lout [dict get $op lout]
    foreach dev {sg13_lv_nmos sg13_lv_pmos} {char_load $dev $lout}
    char_load sg13_lv_nmos $lmirror
    char_load sg13_lv_pmos $lcore

    # MR holds -reference units of the stage's mirror (0: as many as IB1 and IB2 count against
    # I_B), so it carries I_B times its share and the DAC delivers that current at code 8; -centre
    # scales I_B at code 8 to centre the range's spread of I_Q in its window
    set units_ib [dict get $op mirror_units]
    if {$reference == 0} {set reference [expr {int($units_ib)}]}
    if {$reference > $units_ib} {
        fail 2 [format "-reference %d is more than the %g mirror units that carry I_B" $reference $units_ib]
    }
    set iref_target [expr {$ib * $centre * $reference / $units_ib}]
    set trim [trim_units $trim_low $trim_high]
    set unit_current [expr {$iref_target / [dict get $trim units]}]

    # the core carries a fifth less than its nominal current at ff, -40 C, 1.26 V with res_wcs,
    # which lifts gm/ID over the table's value, so the nmos unit is sized 5 % under the bound
    lassign [bias_dac_unit $unit_current $lmirror [expr {0.95 * $gmid}] $lmirror_step] lmirror unit_n where_n
    set icore [expr {$core * $unit_current}]

    # the 4x device at the density of strong inversion, the 1x device one quarter of it; the 4x
    # device's source sits I R below vddb, and its body effect lifts gm/ID above the table's
    lassign [strong_density sg13_lv_pmos $lcore [expr {0.85 * $gmid}]] density_p where_p
    set unit_p [expr {floor($icore / $bias_k / $density_p * 1e8) / 1e8}]
    if {$unit_p < 0.3e-6} {fail 3 "the 4x device's unit of [microns $unit_p] is below 0.3 um at -core $core"}

    # equation of the beta multiplier for the first resistor
    set beta [expr {[char_beta sg13_lv_pmos $lcore tt 27] * $unit_p / $lcore}]
    set resistance [expr {(1 - 1 / sqrt($bias_k)) * sqrt(2 / ($beta * $icore))}]

    # the VBN replica copies MN4 and carries its quiescent current alpha I_B, so its gate-source
    # voltage follows MN4's at every corner; the resistor under it is closed on the VBN target.
    # The VBP replica has a fixed width at the output pair's length, fed with the current that
    # gives its target.
    set stage [read_file [build_dir size ab_stage.spice] "stage netlist"]
    if {![regexp -line {^XMN4 b vbn dn vss sg13_lv_nmos w=(\S+) l=(\S+) ng=(\d+)\s*$} $stage -> mn4_w mn4_l mn4_ng]} {
        fail 2 "[build_dir size ab_stage.spice] has no MN4 line"
    }
    set replica_n [dict create w [value $mn4_w MN4] l [value $mn4_l MN4] ng $mn4_ng]
    set replica_w 0.18e-6
    set vbn [dict get $op vbn]
    set vsg [expr {$vdd - [dict get $op vbp]}]
    set current_n [expr {[dict get $op alpha] * $ib * $centre}]
    set folder [build_dir size bias_runs]
    set shift [replica_resistance $replica_n $current_n $vbn [file join $folder replica]]
    bias_replica_reach $vbn $vdd [char_vdsat sg13_lv_pmos $lcore tt 27 [expr {$icore / $unit_p}]]
    set current_p [expr {$replica_w * [density_for_vgs sg13_lv_pmos $lout $vsg "VDD - VBP target"]}]
    set feed_w [expr {$unit_p * $current_n / $icore}]
    set sink_w [expr {$unit_n * $current_p / $unit_current}]

    # the cascodes take MN4's length at a twentieth of the replica's current density, so their
    # sources sit 0.2 to 0.35 V above vss over the range
    set cascode_w [expr {max(1e-6, round(20.0 * [dict get $replica_n w] * $icore / $current_n * 1e6) * 1e-6)}]
    set cascode [expr {$cascodes ? [list $cascode_w [dict get $replica_n l] [expr {int(round($cascode_w / 1e-6))}]] : {}}]

    set plan [dict create nmos [dict create unit $unit_n l $lmirror] pmos [dict create unit $unit_p l $lcore] cascode $cascode \
        core $core trim $trim reference_units $reference \
        reference_w [dict get $op mirror_unit_w] reference_l [dict get $op mirror_l] lout $lout \
        replica_w $replica_w replica_n $replica_n replica_feed_w $feed_w replica_sink_w $sink_w \
        resistors [bias_resistors $settings $resistance] shift [resistor_segments rppd $shift $rw $segment]]

    # operating points at tt: resistor to I_B at code 8, replicas to their targets
    set previous {}
    for {set step 1} {$step <= 8} {incr step} {
        set result [bias_op $plan tt [file join $folder tt_$step]]
        set error_i [expr {[dict get $result iref] / $iref_target - 1}]
        set error_n [expr {[dict get $result vbn] - $vbn}]
        set error_p [expr {[dict get $result vbp] - [dict get $op vbp]}]
        if {abs($error_i) <= 0.01 && abs($error_n) <= 0.002 && abs($error_p) <= 0.002} break
        if {$step == 8} {
            fail 3 [format "bias_gen did not close after 8 operating points: I_B %.4g A for %.4g A, VBN %.4f V for %.4f V, VBP %.4f V for %.4f V" \
                [dict get $result iref] $iref_target [dict get $result vbn] $vbn [dict get $result vbp] [dict get $op vbp]]
        }
        set resistance [expr {$resistance * sqrt(1 + $error_i)}]
        dict set plan resistors [bias_resistors $settings $resistance]

        # the replica's resistor carries the error of VBN at the replica's current
        set replica_current [dict get $result mp3_ids]
        set shift [expr {min(3 * $shift, max($shift / 3, $shift - $error_n / $replica_current))}]
        dict set plan shift [resistor_segments rppd $shift $rw $segment]

        # secant on the log of the feed width, first guessing 60 mV for each factor e of current
        foreach key {replica_sink_w} error [list $error_p] {
            set now [expr {log([dict get $plan $key])}]
            set slope -0.06
            if {[dict exists $previous $key]} {
                lassign [dict get $previous $key] before error_before
                if {$now != $before} {
                    set measured [expr {($error - $error_before) / ($now - $before)}]
                    if {$measured < -0.01 && $measured > -0.5} {set slope $measured}
                }
            }
            dict set previous $key [list $now $error]
            set move [expr {min(0.7, max(-0.7, -$error / $slope))}]
            dict set plan $key [expr {exp($now + $move)}]
        }
    }

    # every corner with its resistor corner, and the ends of the operating range
    set corners [dict create tt $result]
    foreach corner [expr {$range ? {slow_hot fast_cold ff_hot_high ss_cold_low ff_cold_high_wcs} : {slow_hot fast_cold}}] {
        dict set corners $corner [bias_op $plan $corner [file join $folder $corner]]
    }
    dict for {corner point} $corners {bias_startup_check $point $corner}
    set strongest [bias_strong_check $corners $gmid]
    set hungriest [bias_budget_check $corners $budget]

    # node B must let go with the replica's VBN and the generator's IB2, code 8
    if {![regsub -line {^\.subckt ab_stage (.*)$} $stage {.subckt ab_stage \1 b} stage_b]} {
        fail 2 "[build_dir size ab_stage.spice] has no .subckt ab_stage line"
    }
    if {![regexp -line {^XMNO out b vss vss sg13_lv_nmos (w=\S+ l=\S+ ng=\d+)\s*$} $stage -> mno_size]} {
        fail 2 "[build_dir size ab_stage.spice] has no MNO line"
    }
    variable release_points
    set generator [join [list [bias_netlist $plan {}] "xbias vbn vbp vbm vddb 0 vddb 0 0 0 bias_gen"] \n]
    set decks {}
    foreach point [dict keys $release_points] {
        dict set decks $point [release_deck $stage_b $mno_size $generator $point $vdd [dict get $op swing] [dict get $op rl]]
    }
    set released [release_run $decks $folder $jobs]
    set release [release_check $released]

    # MND's floor with the replica's VBN
    set decks {}
    foreach point {tt slow_hot fast_cold} {
        dict set decks $point [quiescent_deck $stage $generator $point $vdd]
    }
    set quiet [quiescent_run $decks $folder $jobs]
    mnd_floor_check [dict get $quiet fast_cold vds_nd]

    # I_Q at the replica's VBN, 5 mV and 3 sigma under it, through a source in series with VBN
    set sigma_vbn [vbn_sigma [dict get $replica_n w] [dict get $replica_n l]]
    set bias_of [list apply {{generator point shift} {
        return [join [list [string map {{xbias vbn } {xbias vrep }} $generator] [format "vshift vbn vrep %.6g" $shift]] \n]
    }} $generator]
    set shifted [vbn_shifts $stage $bias_of {tt slow_hot fast_cold} $vdd $sigma_vbn $folder $jobs]

    set header [list "bias_gen, generated by mast size bias [join $words { }]" \
        [format "I_B %.4g A at code 8 from %s, R %.4g ohm" $ib [file tail $param] $resistance]]
    set netlist [bias_netlist $plan $header]
    set stage [read_file [build_dir size ab_stage.spice] "stage netlist"]
    write_file [build_dir size bias_gen.spice] $netlist
    write_file [build_dir size line_driver.spice] [join [list \
        "* line_driver, generated by mast size bias from ab_stage.spice and bias_gen.spice" \
        [string trimright $stage] [string trimright $netlist] \
        ".subckt line_driver in out vddo vdd vddb vss trim\[3\] trim\[2\] trim\[1\] trim\[0\]" \
        "Xstage in out vdd vddo vss vbn vbp vbm ab_stage" \
        "Xbias vbn vbp vbm vddb vss trim\[3\] trim\[2\] trim\[1\] trim\[0\] bias_gen" \
        ".ends line_driver"] \n]\n

    bias_report $plan $op $trim $corners $resistance $beta $icore $unit_current [list $where_n $where_p] $centre
    puts [format "largest gm/ID %.2f (%s at %s), bound %g; largest draw %.3f uA at %s, budget %.3g uA" \
        [lindex $strongest 0] [string toupper [lindex $strongest 1]] [lindex $strongest 2] $gmid \
        [expr {[lindex $hungriest 0] * 1e6}] [lindex $hungriest 1] [expr {$budget * 1e6}]]
    puts ""
    puts "release check with the replica's VBN and the generator's IB2 at code 8:"
    puts [release_table $released]
    puts [format "release: least ratio %.3f at %s, the rule asks %g" [dict get $release ratio] [dict get $release point] $::mast::release_rule]
    puts ""
    puts "quiescent stage with the generator at code 8, output held at mid-supply:"
    puts [format "%-10s %8s %11s" corner "I_Q uA" "MND VDS mV"]
    dict for {point result} $quiet {
        puts [format "%-10s %8.2f %11.1f" $point [expr {[dict get $result iq] * 1e6}] [expr {[dict get $result vds_nd] * 1e3}]]
    }
    puts ""
    puts [format "I_Q at the replica's VBN, and with VBN %.1f mV (3 sigma of MN4 against MRN) lower:" [expr {3e3 * $sigma_vbn}]]
    puts [vbn_table $shifted]
    puts [format "I_Q with VBN 3 sigma low at fast_cold: %.2f uA" [expr {[dict get $shifted fast_cold iq_low] * 1e6}]]
    return 0
}

proc mast::bias_report {plan op trim corners resistance beta icore unit_current where centre} {
    variable bias_k
    puts [format "%-5s %-13s %10s %8s %4s" device model W L ng]
    dict for {name spec} [bias_devices $plan] {
        lassign $spec drain gate source bulk model width length fingers
        puts [format "%-5s %-13s %10s %8s %4d" $name $model [microns [grid $width]] [microns $length] $fingers]
    }
    puts ""
    set total 0
    foreach chain [dict get $plan resistors] {
        puts [format "%s: %d segments of %s x %s, %.1f squares, %.4g ohm" [dict get $chain kind] [dict get $chain count] \
            [microns [dict get $chain w]] [microns [dict get $chain l]] [dict get $chain squares] [dict get $chain value]]
        set total [expr {$total + [dict get $chain value]}]
    }
    puts [format "R %.4g ohm" $total]
    set shift [dict get $plan shift]
    puts [format "replica resistor under MRN: %d segments of %s x %s, %.4g ohm" [dict get $shift count] \
        [microns [dict get $shift w]] [microns [dict get $shift l]] [dict get $shift value]]
    set hand [expr {2 / ($beta * $total ** 2) * (1 - 1 / sqrt($bias_k)) ** 2}]
    puts [format "core current at tt: 2/(beta R^2) (1 - 1/sqrt(K))^2 = %.4g A, operating point %.4g A" $hand [dict get $corners tt icore]]
    puts [format "trim: %d units at code 8 (%.4g A each), code 0 at %.3f, code 15 at %.3f" \
        [dict get $trim units] $unit_current [dict get $trim low] [dict get $trim high]]
    puts [format "strong inversion: devices sized at the tables' worst corner, %s (nmos) and %s (pmos); gm/ID in the operating points below" {*}$where]
    puts ""
    puts [format "%-16s %9s %9s %9s %8s %8s %7s %7s %7s %7s" point "I_MR uA" "core uA" "bias uA" VBN VBP \
        MP1 MP2 MN1 MN2]
    dict for {corner result} $corners {
        puts [format "%-16s %9.3f %9.3f %9.3f %8.4f %8.4f %7.2f %7.2f %7.2f %7.2f" $corner \
            [expr {[dict get $result iref] * 1e6}] [expr {[dict get $result icore] * 1e6}] \
            [expr {[dict get $result ibias] * 1e6}] [dict get $result vbn] [dict get $result vbp] \
            [dict get $result mp1_gmid] [dict get $result mp2a_gmid] [dict get $result mn1_gmid] [dict get $result mn2_gmid]]
    }
    puts [format "targets at tt: I_MR %.4g A (I_B %.4g A times -centre %g, %d of %g units), VBN %.4f V, VBP %.4f V" \
        [expr {[dict get $op ib] * $centre * [dict get $plan reference_units] / [dict get $op mirror_units]}] [dict get $op ib] \
        $centre [dict get $plan reference_units] [dict get $op mirror_units] [dict get $op vbn] [dict get $op vbp]]
    puts [format "start-up switch MS2 at tt: %.4g A with the core at %.4g A" [dict get $corners tt ms2_ids] [dict get $corners tt icore]]
}

mast::register "size bias" {[-param PATH] [-core N] [-reference N] [-centre F] [-cascodes 1|0] [-range 1|0] [-lcore L] [-lmirror L] [-gmid G] [-resistor rppd|rsil|series] [-mix F] [-rw W] [-segment L] [-trim-low F] [-trim-high F] [-budget I]} mast::size_bias
