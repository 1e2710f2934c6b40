namespace eval mast {
    # mismatch coefficients of the kit's lv devices, V m (sg13g2_moslv_mismatch.lib)
    variable avt {sg13_lv_nmos 3.9e-9 sg13_lv_pmos 2.2e-9}

    # absolute maximum gate-source voltage of the thin-oxide devices, "SG13G2 Process
    # Specification", sections 2.1 and 2.2 (VGS at most 1.65 V at 125 C)
    variable lv_rating 1.65

    variable size_corners {
        tt       {process tt temp 27}
        slow_hot {process ss temp 125}
        fast_cold {process ff temp -40}
    }
    variable size_defaults {
        -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.2 -n 50 -gamma 5
        -swing 0.8 -lout 1u -lmirror 4u -vov 0.12 -vovm 0.2 -sigma 0.06
        -finger 5u -cc 4p -rc 500 -cascode 1 -lcascode 0 -lift 0 -rz 0 -cz 0 -ra 0 -ca 0 -jobs 2
    }

    # points of the release check: the three corners and slow, cold and low supply
    variable release_points {
        tt        {process tt temp 27 scale 1.0 res res_typ}
        slow_hot  {process ss temp 125 scale 1.0 res res_wcs}
        fast_cold {process ff temp -40 scale 1.0 res res_bcs}
        ss_cold_low {process ss temp -40 scale 0.95 res res_wcs}
    }

    # IB2 must exceed what MN4 can carry by this factor with node B at MNO's full-drive gate voltage
    variable release_rule 1.3

    # least quiescent VDS of MND at fast_cold; below it I_Q follows the VBN replica's mismatch
    variable mnd_floor 0.05

    # inversion gate capacitance of the lv nmos, F/m^2, from an ac run of a 4 um x 4 um device at
    # tt with 0.6 to 0.8 V on its gate (0.19 to 0.20 pF)
    variable nmos_cox 12.2e-3

    # the same for the lv pmos with its gate 0.55 to 0.65 V below its well, from an ac run of a
    # 9.05 um x 9.05 um device at tt (0.92 to 0.96 pF)
    variable pmos_cox 11.5e-3

    # the model card's range of W and L; a larger MOS capacitor is split into equal devices
    variable mos_side_limit 10e-6

    # the most phase, in degrees, that the mirror poles may take at G_Mout/(2 pi C_L)
    variable stability_lag 40.0
}

# bias currents of equation (23), or of (A.1) for the original sizing
proc mast::lv_currents {iq alpha n original} {
    set ib [expr {$iq / ($n * $alpha)}]
    if {$original} {
        set ib1 $ib
    } else {
        set ib1 [expr {(1 - $alpha) * $ib}]
    }
    set ib2 [expr {(1 + $alpha) * $ib}]
    return [dict create ib $ib ib1 $ib1 ib2 $ib2 idr [expr {$ib + $ib1 + $alpha * $ib + $ib2}]]
}

# equation (22)
proc mast::lv_vbn {vtn vdsat} {
    return [expr {$vtn + 2 * $vdsat}]
}

proc mast::lv_vbp {vdd vtp vdsat} {
    return [expr {$vdd - abs($vtp) - 2 * $vdsat}]
}

proc mast::size_check_arguments {settings} {
    dict with settings {}
    if {!($alpha > 0 && $alpha < 1)} {fail 2 "-alpha must lie inside (0, 1), got $alpha"}
    if {!($n > 0)} {fail 2 "-n must be positive, got $n"}
    if {!($gamma > 0)} {fail 2 "-gamma must be positive, got $gamma"}
    foreach name {iq vdd rl cl swing lout lmirror vov vovm sigma finger cc rc cascode} {
        if {![expr {[dict get $settings $name] > 0}]} {
            fail 2 "-$name must be positive, got [dict get $settings $name]"
        }
    }
    if {$swing >= $vdd} {fail 2 "-swing $swing is not below -vdd $vdd"}
    if {$cascode > 1} {fail 2 "-cascode must lie in (0, 1], got $cascode"}
    foreach name {lcascode lift rz cz ra ca} {
        if {![expr {[dict get $settings $name] >= 0}]} {
            fail 2 "-$name must not be negative, got [dict get $settings $name]"
        }
    }
    if {($rz > 0) != ($cz > 0)} {fail 2 "-rz and -cz go together, got -rz $rz -cz $cz"}
    if {($ra > 0) != ($ca > 0)} {fail 2 "-ra and -ca go together, got -ra $ra -ca $ca"}
    if {$lcascode > 0 && $lcascode < $lout} {fail 2 "-lcascode $lcascode is shorter than -lout $lout"}
    if {![string is integer -strict $jobs] || $jobs < 1} {fail 2 "-jobs must be a positive integer, got $jobs"}
}

proc mast::size_parse {words} {
    variable size_defaults
    set original 0
    set rest {}
    foreach word $words {
        if {$word eq "-original"} {set original 1} else {lappend rest $word}
    }
    set raw [options $size_defaults $rest]
    set settings [dict create original $original]
    dict for {name text} $raw {
        if {$name eq "jobs"} {
            dict set settings $name $text
        } else {
            dict set settings $name [value $text -$name]
        }
    }
    size_check_arguments $settings
    return $settings
}

# widths are drawn on a 10 nm grid
proc mast::grid {metres} {
    return [expr {round($metres * 1e8) / 1e8}]
}

proc mast::microns {metres} {
    return [format %gu [expr {round($metres * 1e8) / 100.0}]]
}

# current density of a device at a given saturation voltage, by bisection on the table
proc mast::density_for_vdsat {dev length corner temp vdsat} {
    set low 1e-3
    set high 100.0
    if {[char_vdsat $dev $length $corner $temp $low] > $vdsat} {
        fail 3 "$dev at L = [microns $length] cannot reach a saturation voltage of $vdsat V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[catch {char_vdsat $dev $length $corner $temp $middle} value]} {
            set high $middle
            continue
        }
        if {$value < $vdsat} {set low $middle} else {set high $middle}
    }
    return $low
}

proc mast::gm_id {dev length corner temp id_per_w} {
    return [expr {2.0 / [char_vdsat $dev $length $corner $temp $id_per_w]}]
}

# first cut from the tables at tt, 27 C

proc mast::size_first_cut {settings {ib_scale 1.0}} {
    variable avt
    dict with settings {}
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    set currents [lv_currents $iq $alpha $n $original]
    set ib [expr {[dict get $currents ib] * $ib_scale}]
    dict for {key value} $currents {dict set currents $key [expr {$value * $ib_scale}]}

    # output pair at the chosen quiescent saturation voltage
    set devices {}
    foreach {name dev driver load} [list MNO $nmos MND MN4 MPO $pmos MPD MP4] {
        set density [density_for_vdsat $dev $lout tt 27 $vov]
        set width [expr {$iq / $density}]

        # the driver takes whole fingers of the output device's unit finger
        set driver_width [expr {$width / $n}]
        set fingers [expr {max(1, int(ceil($driver_width / $finger - 1e-9)))}]
        set unit [grid [expr {$driver_width / $fingers}]]
        if {$unit < 0.3e-6} {
            set unit 0.3e-6
        }
        set output_fingers [expr {max(1, int(round($n * $fingers)))}]
        dict set devices $name [list dev $dev w [expr {$unit * $output_fingers}] l $lout ng $output_fingers]
        dict set devices $driver [list dev $dev w [expr {$unit * $fingers}] l $lout ng $fingers]
        dict set devices $load [list dev $dev w [expr {$unit * $fingers}] l $lout ng $fingers]
    }

    # MN4 at the cascode ratio of W/L, so that IB2 can outrun it once M3 lets go of node B; a
    # longer MN4 keeps the ratio on more area, because its VT offset against the VBN replica
    # reaches I_Q
    set length_n4 [expr {$lcascode > 0 ? $lcascode : $lout}]
    set width_n4 [grid [expr {$cascode * [dict get $devices MND w] * $length_n4 / $lout}]]
    set fingers_n4 [dict get $devices MND ng]
    if {$width_n4 / $fingers_n4 < 0.15e-6} {set fingers_n4 [expr {max(1, int($width_n4 / 0.15e-6))}]}
    if {$width_n4 < 0.15e-6} {
        fail 3 [format "-cascode %g gives MN4 %s, below the 0.15 um minimum width" $cascode [microns $width_n4]]
    }
    dict set devices MN4 [list dev $nmos w $width_n4 l $length_n4 ng $fingers_n4]

    # input device: gamma times the beta of MND, equation (7)
    set beta_n [char_beta $nmos $lout tt 27]
    set beta_p [char_beta $pmos $lout tt 27]
    set ratio_nd [expr {[dict get $devices MND w] / $lout}]
    set width_i [expr {$gamma * $ratio_nd * $beta_n / $beta_p * $lout}]
    set fingers_i [expr {max(1, int(ceil($width_i / $finger - 1e-9)))}]
    set width_i [grid [expr {$fingers_i * [grid [expr {$width_i / $fingers_i}]]}]]
    dict set devices MI [list dev $pmos w $width_i l $lout ng $fingers_i]

    # mismatch budget: the driver pairs first, the rest shared by M1-M3 and the IB mirrors
    set k [mirror_units $alpha $original]
    set density_nd [expr {$alpha * $ib / [dict get $devices MND w]}]
    set density_pd [expr {$alpha * $ib / [dict get $devices MPD w]}]
    set gm_nd [gm_id $nmos $lout tt 27 $density_nd]
    set gm_pd [gm_id $pmos $lout tt 27 $density_pd]
    set an [dict get $avt $nmos]
    set ap [dict get $avt $pmos]
    set area_nd [expr {[dict get $devices MND w] * $lout}]
    set area_no [expr {[dict get $devices MNO w] * $lout}]
    set area_pd [expr {[dict get $devices MPD w] * $lout}]
    set area_po [expr {[dict get $devices MPO w] * $lout}]
    set driver_term [expr {($gm_nd ** 2 * $an ** 2 * (1 / $area_nd + 1 / $area_no) \
        + $gm_pd ** 2 * $ap ** 2 * (1 / $area_pd + 1 / $area_po)) / 4}]
    set share [expr {max($sigma ** 2 - $driver_term, 0.25 * $sigma ** 2) / 2}]

    # M1 to M3 in strong inversion, widened where the budget needs more area
    set width_m [grid [expr {$ib / [density_for_vdsat $nmos $lmirror tt 27 $vovm]}]]
    set floor_m $width_m
    for {set pass 0} {$pass < 4} {incr pass} {
        set gm_mirror [gm_id $nmos $lmirror tt 27 [expr {$ib / $width_m}]]
        set area_m [expr {2 * $gm_mirror ** 2 * $an ** 2 / (4 * $alpha ** 2 * $share)}]
        set width_m [grid [expr {max($area_m / $lmirror, $floor_m)}]]
    }
    set fingers_m [expr {max(2, 2 * int(ceil($width_m / $finger / 2 - 1e-9)))}]
    if {$width_m / $fingers_m < 0.3e-6} {set width_m [expr {0.3e-6 * $fingers_m}]}
    set width_m [expr {$fingers_m * [grid [expr {$width_m / $fingers_m}]]}]
    foreach name {M1 M2 M3} {
        dict set devices $name [list dev $nmos w $width_m l $lmirror ng $fingers_m]
    }
    if {$original} {
        set unit_m [expr {$width_m / $fingers_m}]
        dict set devices M2 w [grid [expr {(1 + $alpha) * $width_m}]]
    }

    # IB1 and IB2 as unit fingers of one pmos mirror; the reference carries I_B on k units
    set units [dict get $k units]
    set unit_b [grid [expr {$ib / $units / [density_for_vdsat $pmos $lmirror tt 27 $vovm]}]]
    set floor_b [expr {max($unit_b, 0.3e-6)}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set gm_bias [gm_id $pmos $lmirror tt 27 [expr {$ib / ($units * $unit_b)}]]
        set area_ref [expr {$gm_bias ** 2 * $ap ** 2 * (4 * $alpha ** 2 + 2) / (4 * $alpha ** 2 * $share)}]
        set unit_b [grid [expr {max($area_ref / $units / $lmirror, $floor_b)}]]
    }
    dict set devices MB1 [list dev $pmos w [expr {$unit_b * [dict get $k ib1]}] l $lmirror ng [dict get $k ib1]]
    dict set devices MB2 [list dev $pmos w [expr {$unit_b * [dict get $k ib2]}] l $lmirror ng [dict get $k ib2]]
    set reference [list dev $pmos w [expr {$unit_b * $units}] l $lmirror ng $units]

    # series RCs that damp the released driver nodes: one rppd body each, with nmos gates to vss
    # on node B and pmos gates to vdd on node A
    variable nmos_cox
    variable pmos_cox
    if {$rz > 0} {
        dict set devices RZ [resistor_segments rppd $rz 0.5e-6 1.0]
        dict set devices MC [mos_capacitor $nmos $cz $nmos_cox]
    }
    if {$ra > 0} {
        dict set devices RA [resistor_segments rppd $ra 0.5e-6 1.0]
        dict set devices MCA [mos_capacitor $pmos $ca $pmos_cox]
    }

    set estimate [expr {sqrt($driver_term + [mirror_term $gm_mirror $an $area_m $alpha] \
        + $gm_bias ** 2 * $ap ** 2 * (4 * $alpha ** 2 + 2) / (4 * $alpha ** 2 * $units * $unit_b * $lmirror))}]
    return [dict create devices $devices reference $reference currents $currents \
        sigma_estimate $estimate units $k]
}

# square gates of equal size, as few as keep each within the model's range
proc mast::mos_capacitor {dev capacitance cox} {
    variable mos_side_limit
    set area [expr {$capacitance / $cox}]
    set count [expr {max(1, int(ceil($area / $mos_side_limit ** 2 - 1e-9)))}]
    set side [expr {max(1e-6, ceil(sqrt($area / $count) * 1e8 - 1e-6) / 1e8)}]
    if {$side > $mos_side_limit} {
        incr count
        set side [expr {max(1e-6, ceil(sqrt($area / $count) * 1e8 - 1e-6) / 1e8)}]
    }
    return [dict create dev $dev w $side l $side ng 1 count $count]
}

proc mast::mirror_term {gm avt area alpha} {
    return [expr {2 * $gm ** 2 * $avt ** 2 / $area / (4 * $alpha ** 2)}]
}

# smallest number of units per I_B that gives IB1 and IB2 as whole units
proc mast::mirror_units {alpha original} {
    set low [expr {$original ? 1.0 : 1 - $alpha}]
    set high [expr {1 + $alpha}]
    for {set units 1} {$units <= 40} {incr units} {
        set first [expr {$low * $units}]
        set second [expr {$high * $units}]
        if {abs($first - round($first)) >= 0.01 || abs($second - round($second)) >= 0.01 || round($first) < 1} continue

        # whole units must keep alpha itself, because I_Q follows IB2 - IB1
        set ib1 [expr {int(round($first))}]
        set ib2 [expr {int(round($second))}]
        if {$original} {
            set kept [expr {double($ib2) / $ib1 - 1}]
        } else {
            set kept [expr {double($ib2 - $ib1) / ($ib2 + $ib1)}]
        }
        if {abs($kept / $alpha - 1) < 0.01} {
            return [dict create units $units ib1 $ib1 ib2 $ib2]
        }
    }
    fail 2 "-alpha $alpha gives no IB1:IB2 ratio of whole mirror units up to 40 (use a value such as 0.2 or 0.25)"
}

# netlist of the stage

variable mast::stage_ports {in out vdd vddo vss vbn vbp vbm}
variable mast::stage_devices {
    MI   {mir in vdd vdd}
    M1   {mir mir vss vss}
    M2   {a mir vss vss}
    M3   {b mir vss vss}
    MPD  {dp a vdd vdd}
    MP4  {a vbp dp vdd}
    MPO  {out a vddo vddo}
    MND  {dn b vss vss}
    MN4  {b vbn dn vss}
    MNO  {out b vss vss}
    MB1  {a vbm vdd vdd}
    MB2  {b vbm vdd vdd}
}

# extra ports open inner nodes to a check's deck (node b for the release check)
proc mast::stage_netlist {devices header {extra {}}} {
    variable stage_ports
    variable stage_devices
    set lines {}
    foreach line $header {lappend lines "* $line"}
    lappend lines [string trimright ".subckt ab_stage $stage_ports $extra"]
    dict for {name nets} $stage_devices {
        set device [dict get $devices $name]
        lappend lines [format "X%s %s %s w=%s l=%s ng=%d" $name [join $nets] [dict get $device dev] \
            [microns [dict get $device w]] [microns [dict get $device l]] [dict get $device ng]]
    }
    foreach {resistor capacitor node rail} {RZ MC b vss RA MCA a vdd} {
        if {![dict exists $devices $resistor]} continue
        set body [dict get $devices $resistor]
        lappend lines [format "X%s %s %sz vss rppd w=%s l=%s" $resistor $node $node \
            [microns [dict get $body w]] [microns [dict get $body l]]]
        set cap [dict get $devices $capacitor]
        for {set index 1} {$index <= [dict get $cap count]} {incr index} {
            lappend lines [format "X%s%d %s %sz %s %s %s w=%s l=%s ng=%d" $capacitor $index $rail $node $rail $rail \
                [dict get $cap dev] [microns [dict get $cap w]] [microns [dict get $cap l]] [dict get $cap ng]]
        }
    }
    lappend lines ".ends ab_stage"
    return [join $lines \n]\n
}

# small-signal parameters of every device, printed as name_parameter = value
# cgg and cdd of the kit's PSP model are intrinsic, so the overlaps come on top
variable mast::small_signal {gm gmb gds cgg cdd cjd cgsol cgdol}

proc mast::small_signal_lines {} {
    variable stage_devices
    variable small_signal
    set lines {}
    dict for {name nets} $stage_devices {
        set model [expr {$name in {MI MPD MP4 MPO MB1 MB2} ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set key [string tolower $name]
        foreach parameter $small_signal {
            lappend lines "let ${key}_$parameter = @n.x1.x$key.n$model\[$parameter\]"
            lappend lines "echo \"${key}_$parameter = \$&${key}_$parameter\""
        }
    }
    return [join $lines \n]
}

# operating point with ideal bias and the output held at mid-supply

proc mast::stage_op_deck {netlist reference settings bias corner} {
    dict with settings {}
    variable size_corners
    set process [dict get $size_corners $corner process]
    set temp [dict get $size_corners $corner temp]
    set ref [format "w=%s l=%s ng=%d" [microns [dict get $reference w]] [microns [dict get $reference l]] [dict get $reference ng]]
    set vbn [dict get $bias vbn]
    set vbp [dict get $bias vbp]
    set ib [dict get $bias ib]
    set half [expr {$vdd / 2.0}]
    set start [expr {$vdd - 0.4}]
    set small [small_signal_lines]
    set res [dict get {tt res_typ slow_hot res_wcs fast_cold res_bcs} $corner]
    set models [corner_lines $process $res $temp]
    return [subst -nocommands {ab_stage operating point, $corner
$models
$netlist
x1 in out vdd vddo 0 vbn vbp vbm ab_stage
vdd vdd 0 $vdd
vddo vddo 0 $vdd
vbn vbn 0 $vbn
vbp vbp 0 $vbp
vddb vddb 0 $vdd
xref vbm vbm vddb vddb sg13_lv_pmos $ref
iref vbm 0 $ib
vhold out 0 $half
* at 10 V/uA the servo leaves at most 0.1 uA in the held output, under 1 % of I_Q from 10 uA up;
* at 1 V/nA the op of the tutorial sizing did not converge
bservo in 0 v = max(0, min($vdd, $start + 1e7 * i(vhold)))
.control
set num_threads=1
op
let iq = -i(vddo)
let ino = @n.x1.xmno.nsg13_lv_nmos[ids]
let ind = @n.x1.xmnd.nsg13_lv_nmos[ids]
let ipo = -@n.x1.xmpo.nsg13_lv_pmos[ids]
let ipd = -@n.x1.xmpd.nsg13_lv_pmos[ids]
let im1 = @n.x1.xm1.nsg13_lv_nmos[ids]
let im2 = @n.x1.xm2.nsg13_lv_nmos[ids]
let im3 = @n.x1.xm3.nsg13_lv_nmos[ids]
let idd = -i(vdd)
let ihold = i(vhold)
let vin = v(in)
let vdn = v(x1.dn)
let vdp = $vdd - v(x1.dp)
echo "iq = \$&iq"
echo "ino = \$&ino"
echo "ind = \$&ind"
echo "ipo = \$&ipo"
echo "ipd = \$&ipd"
echo "im1 = \$&im1"
echo "im2 = \$&im2"
echo "im3 = \$&im3"
echo "idd = \$&idd"
echo "ihold = \$&ihold"
echo "vin = \$&vin"
echo "vds_nd = \$&vdn"
echo "vsd_pd = \$&vdp"
$small
.endc
.end
}]
}

# bias voltages of equation (22) at a corner, from MND's and MPD's current density
proc mast::stage_bias {settings devices ib corner} {
    variable size_corners
    variable release_points
    dict with settings {}
    if {[dict exists $size_corners $corner]} {
        set process [dict get $size_corners $corner process]
        set temp [dict get $size_corners $corner temp]
    } else {
        set process [dict get $release_points $corner process]
        set temp [dict get $release_points $corner temp]
    }
    set density_nd [expr {$alpha * $ib / [dict get $devices MND w]}]
    set density_pd [expr {$alpha * $ib / [dict get $devices MPD w]}]
    set vtn [char_vt sg13_lv_nmos $lout $process $temp]
    set vtp [char_vt sg13_lv_pmos $lout $process $temp]
    set vdsat_n [char_vdsat sg13_lv_nmos $lout $process $temp $density_nd]
    set vdsat_p [char_vdsat sg13_lv_pmos $lout $process $temp $density_pd]
    return [dict create ib $ib vbn [expr {[lv_vbn $vtn $vdsat_n] + $lift}] vbp [lv_vbp $vdd $vtp $vdsat_p] \
        vtn $vtn vtp $vtp vdsat_n $vdsat_n vdsat_p $vdsat_p]
}

proc mast::stage_op {netlist reference settings bias corner folder} {
    prepare_run $folder [stage_op_deck $netlist $reference $settings $bias $corner]
    run_pool [list $folder] 1
    set result [figures [file join $folder run.log]]
    variable stage_devices
    variable small_signal
    set names {iq ino ind ipo ipd im1 im2 im3 idd ihold vin vds_nd vsd_pd}
    foreach device [dict keys $stage_devices] {
        foreach parameter $small_signal {lappend names [string tolower $device]_$parameter}
    }
    foreach name $names {
        if {![dict exists $result $name]} {fail 2 "operating point in $folder printed no $name"}
    }
    if {abs([dict get $result ihold]) > 0.01 * [dict get $result iq]} {
        fail 3 "operating point at $corner did not settle: [dict get $result ihold] A left in the held output"
    }
    dict set result n_n [expr {[dict get $result ino] / [dict get $result ind]}]
    dict set result n_p [expr {[dict get $result ipo] / [dict get $result ipd]}]
    dict set result mirror_error [expr {[dict get $result im2] / [dict get $result im1] - 1}]
    return $result
}

# poles of the driver nodes and the stage's unity-gain frequency from the small-signal
# parameters of an operating point; frequencies in Hz

# conductance into the gate node of an adaptive load: the load device with its gate on the
# node and the cascode from its drain back to the node
proc mast::adaptive_load {gm_load gds_load gm_cascode gds_cascode} {
    return [expr {($gm_load * ($gm_cascode + $gds_cascode) + $gds_load * $gds_cascode) \
        / ($gm_cascode + $gds_cascode + $gds_load)}]
}

proc mast::stage_poles {op cl {rz 0} {ra 0}} {
    set pi [expr {acos(-1)}]
    foreach name [dict keys $op] {
        if {[regexp {^(m\w+)_(gm|gmb|gds|cgg|cdd|cjd|cgsol|cgdol)$} $name]} {set $name [dict get $op $name]}
    }
    set drain {{device} {
        upvar 1 ${device}_cdd cdd ${device}_cjd cjd ${device}_cgdol overlap
        return [expr {$cdd + $cjd + $overlap}]
    }}
    set gate {{device} {
        upvar 1 ${device}_cgg cgg ${device}_cgsol source ${device}_cgdol drain
        return [expr {$cgg + $source + $drain}]
    }}

    # node A: MPD through MP4, sunk by M2 and fed by MB1
    set g_a [expr {[adaptive_load $mpd_gm $mpd_gds [expr {$mp4_gm + $mp4_gmb}] $mp4_gds] + $m2_gds + $mb1_gds}]
    set g_a_dc $g_a
    if {$ra > 0} {set g_a [expr {$g_a + 1.0 / $ra}]}
    set c_a [expr {[apply $gate mpo] + [apply $gate mpd] + [apply $drain m2] + [apply $drain mb1] + [apply $drain mp4]}]

    # node B: MND through MN4, sunk by M3 and fed by MB2
    set g_b [expr {[adaptive_load $mnd_gm $mnd_gds [expr {$mn4_gm + $mn4_gmb}] $mn4_gds] + $m3_gds + $mb2_gds}]

    # near f_u a damping RC counts as its resistor (it does above 1/(2 pi RZ CZ)), while G_Mout
    # at DC sees no RC
    set g_b_dc $g_b
    if {$rz > 0} {set g_b [expr {$g_b + 1.0 / $rz}]}
    set c_b [expr {[apply $gate mno] + [apply $gate mnd] + [apply $drain m3] + [apply $drain mb2] + [apply $drain mn4]}]

    # mirror node: M1's diode with the gates of M2 and M3
    set g_m [expr {$m1_gm + $m1_gds + $mi_gds}]
    set c_m [expr {$m1_cgg + $m1_cgsol + $m1_cdd + $m1_cjd + [apply $gate m2] + [apply $gate m3] + [apply $drain mi]}]

    # the two paths to the output add; each carries its share of G_Mout
    set path_a [expr {$m2_gm * $mpo_gm / $g_a}]
    set path_b [expr {$m3_gm * $mno_gm / $g_b}]
    set gmout [expr {$mi_gm / $g_m * ($path_a + $path_b)}]
    set gmout_dc [expr {$mi_gm / $g_m * ($m2_gm * $mpo_gm / $g_a_dc + $m3_gm * $mno_gm / $g_b_dc)}]
    set result [dict create gmout_dc $gmout_dc \
        g_a $g_a c_a $c_a f_a [expr {$g_a / (2 * $pi * $c_a)}] \
        g_b $g_b c_b $c_b f_b [expr {$g_b / (2 * $pi * $c_b)}] \
        g_mir $g_m c_mir $c_m f_mir [expr {$g_m / (2 * $pi * $c_m)}] \
        share_a [expr {$path_a / ($path_a + $path_b)}] \
        gmout $gmout f_u [expr {$gmout / (2 * $pi * $cl)}]]
    dict set result lag [stage_lag $result [dict get $result f_u]]
    return $result
}

# phase lag in degrees of G_Mout(f) against its DC value: the mirror pole in series with
# the two driver paths in parallel
proc mast::stage_lag {poles frequency} {
    set pi [expr {acos(-1)}]
    set share [dict get $poles share_a]
    set real 0.0
    set imaginary 0.0
    foreach weight [list $share [expr {1 - $share}]] pole [list [dict get $poles f_a] [dict get $poles f_b]] {
        set x [expr {$frequency / $pole}]
        set real [expr {$real + $weight / (1 + $x * $x)}]
        set imaginary [expr {$imaginary - $weight * $x / (1 + $x * $x)}]
    }
    set lag [expr {atan($frequency / [dict get $poles f_mir]) - atan2($imaginary, $real)}]
    return [expr {$lag * 180 / $pi}]
}

# the corner where the mirror poles take the most phase at the unity-gain frequency
proc mast::stability_verdict {corners} {
    variable stability_lag
    set worst ""
    dict for {corner data} $corners {
        set poles [dict get $data poles]
        set lag [dict get $poles lag]
        if {$worst eq "" || $lag > [dict get $worst lag]} {
            set worst [dict create corner $corner lag $lag \
                ratio [expr {min([dict get $poles f_a], [dict get $poles f_b]) / [dict get $poles f_u]}]]
        }
    }
    if {$worst eq ""} {fail 2 "no corner to judge the stability on"}
    dict set worst rule $stability_lag
    dict set worst meets [expr {[dict get $worst lag] <= $stability_lag}]
    return $worst
}

proc mast::stability_line {verdict} {
    set head [format "stability: the mirror poles take %.1f degrees at G_Mout/(2 pi C_L) at %s, the rule allows %g" \
        [dict get $verdict lag] [dict get $verdict corner] [dict get $verdict rule]]
    if {[dict get $verdict meets]} {
        return "$head; the follower is expected to settle at 50 pF without a load resistor"
    }
    return "$head; beyond the rule, the follower is expected to oscillate at 50 pF without a load resistor"
}

# scales I_B until I_Q is within 2 % of the target
proc mast::size_close {settings cut folder} {
    dict with settings {}
    set devices [dict get $cut devices]
    set netlist [stage_netlist $devices {}]
    set ib [dict get $cut currents ib]
    set history {}
    for {set step 1} {$step <= 8} {incr step} {
        set bias [stage_bias $settings $devices $ib tt]
        set op [stage_op $netlist [dict get $cut reference] $settings $bias tt [file join $folder close_$step]]
        lappend history [list $ib [dict get $op iq]]
        if {abs([dict get $op iq] / $iq - 1) <= 0.02} {
            return [dict create ib $ib bias $bias op $op steps $step history $history]
        }

        # I_Q follows I_B nearly in proportion; a secant once two points exist
        if {[llength $history] >= 2} {
            lassign [lindex $history end-1] ib_a iq_a
            lassign [lindex $history end] ib_b iq_b
            if {$iq_b != $iq_a} {
                set next [expr {$ib_b + ($iq - $iq_b) * ($ib_b - $ib_a) / ($iq_b - $iq_a)}]
            } else {
                set next [expr {$ib_b * $iq / $iq_b}]
            }
        } else {
            set next [expr {$ib * $iq / [dict get $op iq]}]
        }
        set ib [expr {min(max($next, $ib / 4), $ib * 4)}]
    }
    fail 3 "I_Q did not close within 2 % of [format %g $iq] A after 8 operating points (last [format %.4g [dict get $op iq]] A)"
}

# the output device at the swing's lower (upper) end must deliver the peak load current
# with its gate at the most its driver node can reach, at slow_hot
proc mast::size_drive {settings devices bias} {
    dict with settings {}
    set ib [dict get $bias ib]
    set result {}
    foreach {name dev driver driver_dev current} [list \
        MNO sg13_lv_nmos MB2 sg13_lv_pmos [expr {(1 + $alpha) * $ib}] \
        MPO sg13_lv_pmos M2 sg13_lv_nmos $ib] {
        set device [dict get $devices $name]
        set vt [expr {abs([char_vt $dev $lout ss 125])}]
        set beta [expr {[char_beta $dev $lout ss 125] * [dict get $device w] / [dict get $device l]}]

        # the node that drives the gate stops its driver's saturation voltage short of the rail
        set other [dict get $devices $driver]
        set margin [char_vdsat $driver_dev [dict get $other l] ss 125 [expr {$current / [dict get $other w]}]]
        set drive [expr {$vdd - $margin - $vt}]
        if {$drive <= 0} {
            fail 3 [format "%s has no gate drive at -vdd %g (|VT| %.3f V and %.3f V for %s at slow_hot)" \
                $name $vdd $vt $margin $driver]
        }
        dict set result $name [dict create beta $beta drive $drive]
    }
    return $result
}

proc mast::drive_current {beta drive vds} {
    if {$vds <= 0} {return 0.0}
    if {$vds < $drive} {return [expr {$beta * ($drive - $vds / 2) * $vds}]}
    return [expr {$beta / 2 * $drive ** 2}]
}

# largest swing whose peak load current both output devices can deliver
proc mast::size_swing_limit {settings drive} {
    dict with settings {}
    set low 0.0
    set high $vdd
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set peak [expr {$middle / 2.0 / $rl}]
        set vds [expr {($vdd - $middle) / 2.0}]
        set short 0
        dict for {name data} $drive {
            if {[drive_current [dict get $data beta] [dict get $data drive] $vds] < $peak} {set short 1}
        }
        if {$short} {set high $middle} else {set low $middle}
    }
    return $low
}

# swing from the levels that the released driver nodes reach at a point, slow_hot unless named
proc mast::size_released_swing {settings devices released {process ss} {temp 125}} {
    dict with settings {}
    set supply [dict get $released supply]
    set drive {}
    foreach {name dev gate} [list MNO sg13_lv_nmos [dict get $released vb_sink] \
        MPO sg13_lv_pmos [expr {$supply - [dict get $released va_source]}]] {
        set device [dict get $devices $name]
        set beta [expr {[char_beta $dev $lout $process $temp] * [dict get $device w] / [dict get $device l]}]
        set overdrive [expr {$gate - abs([char_vt $dev $lout $process $temp])}]
        dict set drive $name [dict create beta $beta drive [expr {max($overdrive, 0.0)}]]
    }
    return [size_swing_limit [dict replace $settings vdd $supply] $drive]
}

proc mast::size_swing_check {limit swing released} {
    if {$limit < $swing} {
        fail 3 [format "the released driver nodes leave the output short of the swing at slow_hot: %.4f Vpp against -swing %g (node B reaches %.4f V, node A %.4f V)" \
            $limit $swing [dict get $released vb_sink] [dict get $released va_source]]
    }
}

proc mast::size_headroom {settings devices bias} {
    dict with settings {}
    set drive [size_drive $settings $devices $bias]
    set limit [size_swing_limit $settings $drive]
    set peak [expr {$swing / 2.0 / $rl}]
    set vds [expr {($vdd - $swing) / 2.0}]
    dict for {name data} $drive {
        set available [drive_current [dict get $data beta] [dict get $data drive] $vds]
        if {$available < $peak} {
            fail 3 [format "%s leaves the output short of the swing: %.4g A available with %.3f V across it and %.3f V of gate drive at slow_hot, %.4g A needed for %g Vpp into %g ohm (limit %.4f Vpp)" \
                $name $available $vds [dict get $data drive] $peak $swing $rl $limit]
        }
    }

    size_bias_room $vdd $bias
    return $limit
}

# the adaptive loads need room: MN4 and MP4 must conduct with MND and MPD below saturation
proc mast::size_bias_room {vdd bias} {
    set vgs_n4 [expr {[dict get $bias vtn] + [dict get $bias vdsat_n]}]
    if {[dict get $bias vbn] <= $vgs_n4} {
        fail 3 [format "VBN %.3f V leaves MND no drain voltage (MN4 needs %.3f V)" [dict get $bias vbn] $vgs_n4]
    }
    set vsg_p4 [expr {abs([dict get $bias vtp]) + [dict get $bias vdsat_p]}]
    if {$vdd - [dict get $bias vbp] <= $vsg_p4} {
        fail 3 [format "VBP %.3f V leaves MPD no drain voltage (MP4 needs %.3f V)" [dict get $bias vbp] $vsg_p4]
    }
}

proc mast::size_rating {settings} {
    variable lv_rating
    if {[dict get $settings vdd] > $lv_rating} {
        fail 2 "-vdd [dict get $settings vdd] is above the $lv_rating V rating of the lv devices (SG13G2 Process Specification, sections 2.1 and 2.2)"
    }
}

# gain factor of an output device in A/V^2 at tt, 27 C, for equation (1)
proc mast::output_beta {devices name} {
    set device [dict get $devices $name]
    return [expr {[char_beta [dict get $device dev] [dict get $device l] tt 27] * [dict get $device w] / [dict get $device l]}]
}

proc mast::size_lv {words} {
    variable size_corners
    set settings [size_parse $words]
    dict with settings {}

    # tables first, so a missing one is named before any run
    foreach dev {sg13_lv_nmos sg13_lv_pmos} {
        foreach length [list $lout $lmirror] {
            char_load $dev $length
        }
    }

    set folder [build_dir size runs]
    set cut [size_first_cut $settings]
    set devices [dict get $cut devices]
    set tt_bias [stage_bias $settings $devices [dict get $cut currents ib] tt]
    set swing_rails [size_headroom $settings $devices $tt_bias]
    size_rating $settings

    set closed [size_close $settings $cut $folder]

    # mirrors sized again at the closed I_B, whose density sets their gm/id
    set scale [expr {[dict get $closed ib] / [dict get $cut currents ib]}]
    if {abs($scale - 1) > 0.1} {
        set cut [size_first_cut $settings $scale]
        set devices [dict get $cut devices]
        set closed [size_close $settings $cut $folder]
    }
    set ib [dict get $closed ib]
    puts [format "operating point closed: I_Q %.5g A at I_B %.5g A after %d operating points" \
        [dict get $closed op iq] $ib [dict get $closed steps]]
    set scale [expr {$ib / [dict get $cut currents ib]}]
    set ib1 [expr {[dict get $cut currents ib1] * $scale}]
    set ib2 [expr {[dict get $cut currents ib2] * $scale}]

    # every corner with the bias that the replicas would give there
    set netlist [stage_netlist $devices {}]
    set corners {}
    dict for {corner spec} $size_corners {
        set bias [stage_bias $settings $devices $ib $corner]
        dict set corners $corner [dict create bias $bias \
            op [stage_op $netlist [dict get $cut reference] $settings $bias $corner [file join $folder $corner]]]
    }
    set op [dict get $corners tt op]
    set n_n [dict get $op n_n]
    set n_p [dict get $op n_p]
    set n_eff [expr {2.0 / (1.0 / $n_n + 1.0 / $n_p)}]

    # driver-node poles against the stage's unity-gain frequency at every corner
    dict for {corner data} $corners {
        dict set corners $corner poles [stage_poles [dict get $data op] $cl $rz $ra]
    }
    set stability [stability_verdict $corners]

    # node B must let go at full drive; the released levels set the swing estimate
    variable release_points
    set stage_b [stage_netlist $devices {} b]
    set mno [dict get $devices MNO]
    set mno_size [format "w=%s l=%s ng=%d" [microns [dict get $mno w]] [microns [dict get $mno l]] [dict get $mno ng]]
    set decks {}
    dict for {point spec} $release_points {
        set point_settings [dict replace $settings vdd [expr {$vdd * [dict get $spec scale]}]]
        set bias [stage_bias $point_settings $devices $ib $point]
        dict set decks $point [release_deck $stage_b $mno_size [release_ideal_bias $bias [dict get $cut reference]] \
            $point $vdd $swing $rl]
    }
    set released [release_run $decks $folder $jobs]
    set release [release_check $released]
    set swing_limit [size_released_swing $settings $devices [dict get $released slow_hot]]
    set swing_limit_tt [size_released_swing $settings $devices [dict get $released tt] tt 27]
    size_swing_check $swing_limit $swing [dict get $released slow_hot]

    # MND's floor, then I_Q at the VBN that a copy of MN4 over a resistor gives at every corner,
    # 5 mV and 3 sigma under it, for the replica's share of sigma
    mnd_floor_check [dict get $corners fast_cold op vds_nd]
    set mn4 [dict get $devices MN4]
    set sigma_vbn [vbn_sigma [dict get $mn4 w] [dict get $mn4 l]]
    set replica_current [expr {$alpha * $ib}]
    set replica_r [replica_resistance $mn4 $replica_current [dict get $closed bias vbn] [file join $folder replica]]
    set replica_body [resistor_segments rppd $replica_r 0.5e-6 20e-6]
    set bias_of [list apply {{corners reference ib mn4 current body point shift} {
        set bias [dict get $corners $point bias]
        return [join [list [format "vbp vbp 0 %.6g" [dict get $bias vbp]] \
            [format "xref vbm vbm vddb vddb sg13_lv_pmos w=%s l=%s ng=%d" [microns [dict get $reference w]] \
                [microns [dict get $reference l]] [dict get $reference ng]] \
            [format "iref vbm 0 %.6g" $ib] [replica_lines $mn4 $current $body $shift]] \n]
    } ::mast} $corners [dict get $cut reference] $ib $mn4 $replica_current $replica_body]
    set shifted [vbn_shifts $netlist $bias_of [dict keys $corners] $vdd $sigma_vbn $folder $jobs]
    set worst_vbn 0
    dict for {corner result} $shifted {
        set share [expr {abs([dict get $result slope]) * $sigma_vbn / [dict get $result iq]}]
        dict set corners $corner vbn_slope [dict get $result slope]
        dict set corners $corner vbn_sigma $share
        dict set corners $corner vbn_replica [dict get $result vbn]
        dict set corners $corner iq_vbn_low [dict get $result iq_low]
        set worst_vbn [expr {max($worst_vbn, $share)}]
    }
    set sigma_estimate [expr {hypot([dict get $cut sigma_estimate], $worst_vbn)}]

    # predictions with the effective ratios
    set il_max [expr {6 * $iq}]
    if {$original} {
        set nominal [lv_quality_original $alpha $n $gamma $iq $il_max]
        set predicted [lv_quality_original $alpha $n_eff $gamma $iq $il_max]
    } else {
        set nominal [lv_quality $alpha $n $gamma]
        set predicted [lv_quality $alpha $n_eff $gamma]
    }
    set measured_qc [expr {([dict get $op idd]) / [dict get $op iq]}]

    set header [list \
        "ab_stage, generated by mast size lv ([join $words { }])" \
        [format "I_B %.4g A, IB1 %.4g A, IB2 %.4g A, VBN %.4f V, VBP %.4f V at tt" $ib $ib1 $ib2 \
            [dict get $closed bias vbn] [dict get $closed bias vbp]]]
    write_file [build_dir size ab_stage.spice] [stage_netlist $devices $header]

    set param [list "# line_driver operating point, generated by mast size lv [join $words { }]"]
    foreach {key value} [list \
        vdd $vdd iq_target $iq swing $swing rl $rl lout $lout alpha $alpha n $n gamma $gamma original $original \
        ib $ib ib1 $ib1 ib2 $ib2 \
        vbn [dict get $closed bias vbn] vbp [dict get $closed bias vbp] \
        mirror_units [dict get $cut units units] mirror_unit_w [expr {[dict get $cut reference w] / [dict get $cut reference ng]}] \
        mirror_l [dict get $cut reference l] \
        iq_op [dict get $op iq] idr_op [dict get $op idd] vin_op [dict get $op vin] \
        n_n $n_n n_p $n_p n_eff $n_eff \
        qb [dict get $predicted qb] qc [dict get $predicted qc] qd [dict get $predicted qd] \
        beta_no [output_beta $devices MNO] beta_po [output_beta $devices MPO] \
        qb_nominal [dict get $nominal qb] qc_nominal [dict get $nominal qc] qd_nominal [dict get $nominal qd] \
        sigma_iq_estimate $sigma_estimate sigma_mirrors [dict get $cut sigma_estimate] sigma_vbn $sigma_vbn \
        replica_resistance $replica_r \
        swing_limit $swing_limit swing_limit_tt $swing_limit_tt swing_limit_rails $swing_rails cascode $cascode lift $lift \
        release_ratio [dict get $release ratio] \
        mnd_vds_fast_cold [dict get $corners fast_cold op vds_nd] \
        cc $cc rc $rc stability_lag [dict get $stability lag] stability_rule [dict get $stability rule] \
        stable [dict get $stability meets]] {
        lappend param [format "%s = %.6g" $key $value]
    }
    dict for {corner data} $corners {
        foreach key {vbn vbp} {
            lappend param [format "%s_%s = %.6g" $key $corner [dict get $data bias $key]]
        }
        foreach key {n_n n_p iq} {
            lappend param [format "%s_%s = %.6g" $key $corner [dict get $data op $key]]
        }
        foreach key {f_a f_b f_mir gmout gmout_dc f_u lag} {
            lappend param [format "%s_%s = %.6g" $key $corner [dict get $data poles $key]]
        }
        lappend param [format "mnd_vds_%s = %.6g" $corner [dict get $data op vds_nd]]
        foreach key {vbn_slope vbn_sigma vbn_replica iq_vbn_low} {
            lappend param [format "%s_%s = %.6g" $key $corner [dict get $data $key]]
        }
    }
    dict for {point result} $released {
        foreach key {ratio ib2 in4 vneed vb_sink va_source} {
            lappend param [format "release_%s_%s = %.6g" $key $point [dict get $result $key]]
        }
    }
    write_file [build_dir size line_driver.param] [join $param \n]\n

    # ideal bias of the stage alone, for the stage bench
    set reference [dict get $cut reference]
    write_file [build_dir size ab_stage_bias.spice] [join [list \
        "* ideal bias of ab_stage at tt, generated by mast size lv" \
        [format ".param ib_ref=%.6g vbn_ideal=%.6g vbp_ideal=%.6g" $ib [dict get $closed bias vbn] [dict get $closed bias vbp]] \
        ".subckt ab_stage_reference vbm vddb" \
        [format "xref vbm vbm vddb vddb sg13_lv_pmos w=%s l=%s ng=%d" [microns [dict get $reference w]] \
            [microns [dict get $reference l]] [dict get $reference ng]] \
        ".ends ab_stage_reference"] \n]\n

    write_file [build_dir size miller.spice] [join [list \
        "* Miller network of the line driver's benches, generated by mast size lv" \
        [format ".param cc=%.6g rc=%.6g" $cc $rc]] \n]\n

    size_report $settings $devices $cut $closed $corners $nominal $predicted $measured_qc $ib $ib1 $ib2
    puts [format "sigma(I_Q)/I_Q estimate %.3f: mirrors and driver pairs %.3f, VBN path %.3f (sigma of VBN %.1f mV, MN4 and replica)" \
        $sigma_estimate [dict get $cut sigma_estimate] $worst_vbn [expr {$sigma_vbn * 1e3}]]
    puts ""
    puts [format "I_Q at the VBN of the MN4 copy over %.4g ohm, and with VBN %.1f mV (3 sigma) lower:" \
        $replica_r [expr {3e3 * $sigma_vbn}]]
    puts [vbn_table $shifted]
    puts [format "I_Q with VBN 3 sigma low at fast_cold: %.2f uA" [expr {[dict get $shifted fast_cold iq_low] * 1e6}]]
    puts ""
    puts [release_table $released]
    puts [format "release: least ratio %.3f at %s, the rule asks %g" [dict get $release ratio] [dict get $release point] $::mast::release_rule]
    puts [format "swing limit from the released nodes %.4f Vpp at slow_hot and %.4f Vpp at tt into %g ohm" \
        $swing_limit $swing_limit_tt $rl]
    puts ""
    puts [format "%-10s %8s %8s %8s %9s %9s %8s %8s" corner "f_A MHz" "f_B MHz" "f_M MHz" "G_Mout mS" "at DC mS" "f_u MHz" "lag deg"]
    dict for {corner data} $corners {
        set poles [dict get $data poles]
        puts [format "%-10s %8.2f %8.2f %8.2f %9.3f %9.3f %8.2f %8.1f" $corner \
            [expr {[dict get $poles f_a] / 1e6}] [expr {[dict get $poles f_b] / 1e6}] \
            [expr {[dict get $poles f_mir] / 1e6}] [expr {[dict get $poles gmout] * 1e3}] \
            [expr {[dict get $poles gmout_dc] * 1e3}] [expr {[dict get $poles f_u] / 1e6}] [dict get $poles lag]]
    }
    puts [stability_line $stability]
    return 0
}

proc mast::size_report {settings devices cut closed corners nominal predicted measured_qc ib ib1 ib2} {
    puts [format "%-5s %-13s %10s %8s %4s" device model W L ng]
    foreach name {MNO MPO MND MPD MN4 MP4 M1 M2 M3 MI MB1 MB2} {
        set device [dict get $devices $name]
        puts [format "%-5s %-13s %10s %8s %4d" $name [dict get $device dev] \
            [microns [dict get $device w]] [microns [dict get $device l]] [dict get $device ng]]
    }
    puts ""
    puts [format "I_B  %7.3f uA   (first cut %.3f uA, %d operating points)" [expr {$ib * 1e6}] \
        [expr {[dict get $cut currents ib] * 1e6}] [dict get $closed steps]]
    puts [format "IB1  %7.3f uA" [expr {$ib1 * 1e6}]]
    puts [format "IB2  %7.3f uA" [expr {$ib2 * 1e6}]]
    puts [format "VBN  %7.4f V    VTn %.4f V, VDSsat %.4f V" [dict get $closed bias vbn] \
        [dict get $closed bias vtn] [dict get $closed bias vdsat_n]]
    puts [format "VBP  %7.4f V    |VTp| %.4f V, VDSsat %.4f V" [dict get $closed bias vbp] \
        [expr {abs([dict get $closed bias vtp])}] [dict get $closed bias vdsat_p]]
    puts ""
    puts [format "%-10s %8s %8s %9s %9s %8s %8s %8s" corner VBN VBP "I_Q uA" "I_DR uA" n_N n_P "M2/M1"]
    dict for {corner data} $corners {
        set op [dict get $data op]
        puts [format "%-10s %8.4f %8.4f %9.2f %9.2f %8.2f %8.2f %8.3f" $corner \
            [dict get $data bias vbn] [dict get $data bias vbp] \
            [expr {[dict get $op iq] * 1e6}] [expr {[dict get $op idd] * 1e6}] \
            [dict get $op n_n] [dict get $op n_p] [expr {1 + [dict get $op mirror_error]}]]
    }
    puts ""
    puts [format "%-4s %10s %10s" "" "n" "effective"]
    foreach key {qb qc qd} label {Q_B Q_C Q_D} {
        puts [format "%-4s %10.4g %10.4g" $label [dict get $nominal $key] [dict get $predicted $key]]
    }
    puts [format "Q_C from the operating point %.4g" $measured_qc]
}

mast::register "size lv" {-vdd V -rl R -cl C -iq I -alpha A -n N -gamma G [-original] [-swing V] [-lout L] [-lmirror L] [-vov V] [-vovm V] [-sigma S] [-finger W] [-cc C] [-rc R] [-cascode R] [-lcascode L] [-lift V] [-rz R] [-cz C] [-ra R] [-ca C] [-jobs N]} mast::size_lv
