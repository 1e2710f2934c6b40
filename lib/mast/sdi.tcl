namespace eval mast {
    variable sdi_defaults {
        -vdd 1.2 -rl 500 -cl 50p -iq 100u -m 5 -n 12 -gamma 5 -l 0.5u -vov 0.12 -tech {}
    }
    variable tech_required {device kp vt l}
    variable tech_optional {corner vmax}
}

# technology table: square-law devices, one row per device and corner
proc mast::tech_read {path} {
    variable tech_required
    variable tech_optional
    set header {}
    set groups {}
    foreach {number fields} [table_lines $path [read_file $path "technology table"]] {
        if {$header eq ""} {
            foreach column $tech_required {
                if {$column ni $fields} {
                    fail 2 "$path line $number: column '$column' is missing (needs [join $tech_required {, }])"
                }
            }
            foreach column $fields {
                if {$column ni [concat $tech_required $tech_optional]} {
                    fail 2 "$path line $number: unknown column '$column'"
                }
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail 2 "$path line $number: [llength $fields] fields, expected [llength $header]"
        }
        set row [dict create corner nominal]
        foreach column $header field $fields {
            dict set row $column $field
        }
        set device [dict get $row device]
        if {$device ni {nmos pmos}} {
            fail 2 "$path line $number: device '$device' is neither nmos nor pmos"
        }
        foreach column {kp vt l vmax} {
            if {![dict exists $row $column]} continue
            if {![char_is_number [dict get $row $column]]} {
                fail 2 "$path line $number: $column '[dict get $row $column]' is not a number"
            }
        }
        foreach column {kp l vmax} {
            if {[dict exists $row $column] && [dict get $row $column] <= 0} {
                fail 2 "$path line $number: $column must be positive, got [dict get $row $column]"
            }
        }
        set corner [dict get $row corner]
        if {[dict exists $groups $corner $device]} {
            fail 2 "$path line $number: $device at $corner is given twice"
        }
        dict set groups $corner $device $row
    }
    if {$header eq ""} {fail 2 "$path has no header line"}
    if {![dict size $groups]} {fail 2 "$path has no data"}

    # both devices at every corner, on one length and one rating
    set lengths {}
    set ratings {}
    dict for {corner devices} $groups {
        foreach device {nmos pmos} {
            if {![dict exists $devices $device]} {fail 2 "$path has no $device at $corner"}
            set row [dict get $devices $device]
            lappend lengths [dict get $row l]
            if {[dict exists $row vmax]} {lappend ratings [dict get $row vmax]}
        }
    }
    if {[llength [lsort -unique -real $lengths]] != 1} {fail 2 "$path gives more than one length"}
    set rating [expr {[llength $ratings] ? [tcl::mathfunc::min {*}$ratings] : ""}]

    # the sizing is done at the typical corner, whatever the order of the rows
    if {[dict size $groups] == 1} {
        set nominal [lindex [dict keys $groups] 0]
    } elseif {[dict exists $groups typical]} {
        set nominal typical
    } else {
        fail 2 "$path gives [dict size $groups] corners but none named 'typical'"
    }
    return [dict create kind table path $path groups $groups length [lindex $lengths 0] \
        rating $rating nominal $nominal]
}

# the kit's characterisation tables at one length, every corner and temperature
proc mast::tech_kit {length} {
    variable lv_rating
    set groups {}
    foreach dev {sg13_lv_nmos sg13_lv_pmos} {
        set table [char_load $dev $length]
        foreach corner [dict keys [dict get $table summary]] {
            foreach temp [dict keys [dict get $table summary $corner]] {
                if {[list $corner $temp] ni $groups} {lappend groups [list $corner $temp]}
            }
        }
    }
    return [dict create kind kit length $length rating $lv_rating nominal {tt 27} \
        corners $groups models {nmos sg13_lv_nmos pmos sg13_lv_pmos}]
}

proc mast::tech_corners {tech} {
    if {[dict get $tech kind] eq "kit"} {return [dict get $tech corners]}
    return [dict keys [dict get $tech groups]]
}

proc mast::tech_model {tech device} {
    if {[dict get $tech kind] eq "kit"} {return [dict get $tech models $device]}
    return $device
}

proc mast::tech_vt {tech device corner} {
    if {[dict get $tech kind] eq "kit"} {
        return [char_vt [tech_model $tech $device] [dict get $tech length] {*}$corner]
    }
    return [dict get $tech groups $corner $device vt]
}

# beta per square at the nominal corner
proc mast::tech_beta {tech device} {
    set nominal [dict get $tech nominal]
    if {[dict get $tech kind] eq "kit"} {
        return [char_beta [tech_model $tech $device] [dict get $tech length] {*}$nominal]
    }
    return [dict get $tech groups $nominal $device kp]
}

proc mast::tech_vdsat {tech device corner density} {
    if {[dict get $tech kind] eq "kit"} {
        return [char_vdsat [tech_model $tech $device] [dict get $tech length] {*}$corner $density]
    }
    set kp [dict get $tech groups $corner $device kp]
    return [expr {sqrt(2 * $density * [dict get $tech length] / $kp)}]
}

# current density at the nominal corner that gives a saturation voltage
proc mast::tech_density {tech device vdsat} {
    set length [dict get $tech length]
    if {[dict get $tech kind] eq "kit"} {
        return [density_for_vdsat [tech_model $tech $device] $length {*}[dict get $tech nominal] $vdsat]
    }
    return [expr {[tech_beta $tech $device] * $vdsat ** 2 / (2 * $length)}]
}

proc mast::sdi_parse {words} {
    variable sdi_defaults
    set raw [options $sdi_defaults $words]
    set settings {}
    dict for {name text} $raw {
        if {$name eq "tech"} {
            dict set settings tech $text
        } else {
            dict set settings $name [value $text -$name]
        }
    }
    dict with settings {}
    foreach name {m n gamma} {
        if {![expr {[dict get $settings $name] > 0}]} {
            fail 2 "-$name must be positive, got [dict get $settings $name]"
        }
    }
    foreach name {iq vdd rl cl l vov} {
        if {![expr {[dict get $settings $name] > 0}]} {
            fail 2 "-$name must be positive, got [dict get $settings $name]"
        }
    }
    if {$tech ne "" && "-l" in $words} {
        fail 2 "-l applies to the kit's tables only; the technology table $tech sets the length"
    }
    return $settings
}

# ratios of section 4.1: beta_NO = n beta_ND, beta_NI = gamma beta_ND, beta_I = m beta_1,
# and every pmos with the beta of its nmos
proc mast::sdi_devices {settings technology} {
    dict with settings {}
    set length [dict get $technology length]
    set ib [expr {$iq / ($n * $m)}]
    set width_no [expr {$iq / [tech_density $technology nmos $vov]}]
    set width_nd [expr {$width_no / $n}]
    set width_ni [expr {$gamma * $width_nd}]
    set width_n1 [expr {$width_ni / $m}]
    set scale [expr {[tech_beta $technology nmos] / [tech_beta $technology pmos]}]
    set devices {}
    foreach {name width current} [list \
        MNIA $width_ni [expr {$m * $ib}] MNIB $width_ni [expr {$m * $ib}] \
        MN1A $width_n1 $ib MN1B $width_n1 $ib \
        MND $width_nd [expr {$iq / $n}] MNO $width_no $iq] {
        set partner [string map {MN MP} $name]
        dict set devices $name [dict create device nmos w [grid $width] l $length id $current]
        dict set devices $partner [dict create device pmos w [grid [expr {$width * $scale}]] l $length id $current]
    }
    return [dict create ib $ib devices $devices]
}

# validity of equation (11) at zero input: each half of the supply holds two thresholds and
# the input pair's saturation voltage
proc mast::sdi_headroom {technology devices} {
    set worst ""
    set every {}
    foreach corner [tech_corners $technology] {
        set drops [dict create vtn [tech_vt $technology nmos $corner] vtp [expr {abs([tech_vt $technology pmos $corner])}]]
        foreach {device name} {nmos MNIA pmos MPIA} {
            set data [dict get $devices $name]
            dict set drops vdsat_$device [tech_vdsat $technology $device $corner \
                [expr {[dict get $data id] / [dict get $data w]}]]
        }
        set minimum [expr {2 * ([dict get $drops vtn] + [dict get $drops vtp]) \
            + [dict get $drops vdsat_nmos] + [dict get $drops vdsat_pmos]}]
        dict set drops minimum $minimum
        dict set drops corner $corner
        lappend every $drops
        if {$worst eq "" || $minimum > [dict get $worst minimum]} {set worst $drops}
    }
    dict set worst every $every
    return $worst
}

proc mast::sdi_headroom_table {drops} {
    puts [format "%-14s %8s %8s %11s %11s %9s" corner VTn |VTp| "VDSsat n" "VDSsat p" minimum]
    foreach row [dict get $drops every] {
        puts [format "%-14s %8.4f %8.4f %11.4f %11.4f %9.4f" [corner_text [dict get $row corner]] \
            [dict get $row vtn] [dict get $row vtp] [dict get $row vdsat_nmos] [dict get $row vdsat_pmos] \
            [dict get $row minimum]]
    }
}

proc mast::corner_text {corner} {
    if {[llength $corner] == 2} {return "[lindex $corner 0] at [lindex $corner 1] C"}
    return $corner
}

proc mast::sdi_headroom_text {drops} {
    return [format "%.4f V at %s: 2 x (VTn %.4f V + |VTp| %.4f V) + VDSsat %.4f V (MNIA) + VDSsat %.4f V (MPIA)" \
        [dict get $drops minimum] [corner_text [dict get $drops corner]] [dict get $drops vtn] [dict get $drops vtp] \
        [dict get $drops vdsat_nmos] [dict get $drops vdsat_pmos]]
}

proc mast::size_sdi {words} {
    set settings [sdi_parse $words]
    dict with settings {}
    if {$tech ne ""} {
        set technology [tech_read $tech]
    } else {
        set technology [tech_kit $l]
    }
    set sized [sdi_devices $settings $technology]
    set devices [dict get $sized devices]

    # headroom before the rating, so the accept side of the headroom check can be reached
    set drops [sdi_headroom $technology $devices]
    sdi_headroom_table $drops
    if {$vdd < [dict get $drops minimum]} {
        fail 3 "-vdd $vdd lacks the headroom for the stacked gate-source drops, the minimum supply is [sdi_headroom_text $drops]"
    }
    set rating [dict get $technology rating]
    if {$rating ne "" && $vdd > $rating} {
        fail 2 "-vdd $vdd is above the $rating V rating of the devices ([expr {[dict get $technology kind] eq "kit" ? "SG13G2 Process Specification, sections 2.1 and 2.2" : $tech}])"
    }

    set ib [dict get $sized ib]
    set quality [sdi_quality $m $n $gamma]
    set itot [sdi_itot $iq $m $n]
    set gmo [expr {2 * $iq / $vov}]
    set gmout [expr {sqrt($gamma) * $gmo}]

    puts ""
    puts [format "%-5s %-13s %10s %8s %10s" device model W L "I_D uA"]
    foreach name {MNIA MNIB MPIA MPIB MN1A MN1B MP1A MP1B MND MPD MNO MPO} {
        set data [dict get $devices $name]
        puts [format "%-5s %-13s %10s %8s %10.3f" $name [tech_model $technology [dict get $data device]] \
            [microns [dict get $data w]] [microns [dict get $data l]] [expr {[dict get $data id] * 1e6}]]
    }
    puts ""
    puts [format "I_B    %8.4f uA   I_Q = n m I_B, equation (13)" [expr {$ib * 1e6}]]
    puts [format "I_Q    %8.3f uA" [expr {$iq * 1e6}]]
    puts [format "I_TOT  %8.3f uA   equation (14)" [expr {$itot * 1e6}]]
    puts [format "G_Mout %8.4f mS   sqrt(gamma) g_mO, equation (15), g_mO = 2 I_Q / %g V" [expr {$gmout * 1e3}] $vov]
    puts [format "omega_2 %7.2f Mrad/s at %g F" [expr {$gmout / $cl / 1e6}] $cl]
    puts [format "Q_B %.4g  Q_C %.4g  Q_D %.4g   equation (21)" [dict get $quality qb] [dict get $quality qc] [dict get $quality qd]]
    puts "headroom: minimum supply [sdi_headroom_text $drops], -vdd $vdd"
    if {$rating eq ""} {
        puts "rating: $tech gives no vmax column, so the supply is not checked against a rating"
    } else {
        puts "rating: $rating V"
    }
    return 0
}

mast::register "size sdi" {-vdd V -rl R -cl C -iq I -m M -n N -gamma G [-l L | -tech FILE] [-vov V]} mast::size_sdi
