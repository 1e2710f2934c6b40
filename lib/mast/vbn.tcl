namespace eval mast {
    # shift of VBN for the slope of I_Q, V
    variable vbn_step -0.005
}

# sigma of VBN's offset against MN4: MN4 and its copy in bias_gen, each with the kit's VT mismatch
proc mast::vbn_sigma {width length} {
    variable avt
    return [expr {sqrt(2) * [dict get $avt sg13_lv_nmos] / sqrt($width * $length)}]
}

# the MN4 copy of the generator, fed with alpha I_B from vddb, gate and drain on vrep, source
# on the resistor under it; vbn follows vrep through a series source of the given shift
proc mast::replica_lines {mn4 current resistor shift} {
    set lines [list [format "irep vddb vrep %.6g" $current] \
        [format "xrep vrep vrep rn 0 sg13_lv_nmos w=%s l=%s ng=%d" [microns [dict get $mn4 w]] \
            [microns [dict get $mn4 l]] [dict get $mn4 ng]]]
    set from rn
    set count [dict get $resistor count]
    for {set segment 1} {$segment <= $count} {incr segment} {
        set to [expr {$segment == $count ? "0" : "rn$segment"}]
        lappend lines [format "xrn%d %s %s 0 rppd w=%s l=%s" $segment $from $to \
            [microns [dict get $resistor w]] [microns [dict get $resistor l]]]
        set from $to
    }
    lappend lines [format "vshift vbn vrep %.6g" $shift]
    return [join $lines \n]
}

# the resistor that puts the copy's gate at the VBN target at tt: the copy is forced there and
# carries its current out of its source, which then sits at the resistor's drop
proc mast::replica_resistance {mn4 current vbn folder} {
    set deck [join [list "replica source voltage, tt" [corner_lines tt res_typ 27] \
        [format "vrep vrep 0 %.6g" $vbn] \
        [format "xrep vrep vrep rn 0 sg13_lv_nmos w=%s l=%s ng=%d" [microns [dict get $mn4 w]] \
            [microns [dict get $mn4 l]] [dict get $mn4 ng]] \
        [format "irn rn 0 %.6g" $current] \
        ".control" "set num_threads=1" "op" "let vrn = v(rn)" "echo \"vrn = \$&vrn\"" ".endc" ".end"] \n]
    prepare_run $folder $deck\n
    run_pool [list $folder] 1
    set result [figures [file join $folder run.log]]
    if {![dict exists $result vrn]} {fail 2 "replica op in $folder printed no vrn"}
    set drop [dict get $result vrn]
    bias_replica_room $vbn [expr {$vbn - $drop}] $current
    return [expr {$drop / $current}]
}

# I_Q at the VBN that the replica gives, 5 mV under it and 3 sigma under it, at each point; bias
# is a function of the point and the shift that returns the deck's bias lines
proc mast::vbn_shifts {stage bias points vdd sigma folder jobs} {
    variable vbn_step
    set shifts [list base 0.0 step $vbn_step low [expr {-3 * $sigma}]]
    set decks {}
    foreach point $points {
        dict for {name shift} $shifts {
            dict set decks ${point}_$name [quiescent_deck $stage [{*}$bias $point $shift] $point $vdd]
        }
    }
    set runs [quiescent_run $decks $folder $jobs vbn]
    set result {}
    foreach point $points {
        dict set result $point [vbn_sensitivity [dict get $runs ${point}_base] [dict get $runs ${point}_step] \
            [dict get $runs ${point}_low] $vbn_step [expr {-3 * $sigma}]]
    }
    return $result
}

# slope of I_Q against VBN at the replica's VBN, and I_Q with VBN moved by the low shift
proc mast::vbn_sensitivity {base step low step_shift low_shift} {
    foreach run [list $base $step $low] {
        foreach name {iq vbn vds_nd} {
            if {![dict exists $run $name]} {fail 2 "VBN shift run printed no $name"}
        }
    }
    set moved [expr {[dict get $step vbn] - [dict get $base vbn]}]
    if {abs($moved - $step_shift) > 1e-4} {
        fail 2 [format "VBN moved by %.4g V where the shift was %.4g V" $moved $step_shift]
    }
    set moved [expr {[dict get $low vbn] - [dict get $base vbn]}]
    if {abs($moved - $low_shift) > 1e-4} {
        fail 2 [format "VBN moved by %.4g V where the shift was %.4g V" $moved $low_shift]
    }
    return [dict create vbn [dict get $base vbn] iq [dict get $base iq] vds_nd [dict get $base vds_nd] \
        slope [expr {([dict get $step iq] - [dict get $base iq]) / $step_shift}] \
        iq_low [dict get $low iq] vbn_low [dict get $low vbn] vds_nd_low [dict get $low vds_nd]]
}

proc mast::vbn_table {results} {
    set lines [list [format "%-10s %8s %11s %15s %9s %13s %11s" point "VBN V" "MND VDS mV" "dI_Q/dVBN uA/mV" \
        "I_Q uA" "I_Q -3sig uA" "MND VDS mV"]]
    dict for {point result} $results {
        lappend lines [format "%-10s %8.4f %11.1f %15.3f %9.2f %13.2f %11.1f" $point [dict get $result vbn] \
            [expr {[dict get $result vds_nd] * 1e3}] [expr {[dict get $result slope] * 1e3}] \
            [expr {[dict get $result iq] * 1e6}] [expr {[dict get $result iq_low] * 1e6}] \
            [expr {[dict get $result vds_nd_low] * 1e3}]]
    }
    return [join $lines \n]
}
