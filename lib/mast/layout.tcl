package require json

namespace eval mast::layout {
    # per cell: ports, device blocks, devices a netlist may leave out, resistors that come
    # with their capacitors, devices that exclude each other, row arrangements, tiers with
    # ring nets, chains of resistor segments with their substrate net, wide nets, style
    variable cells {
        ab_stage {
            ports {in out vdd vddo vss vbn vbp vbm}
            devices {
                MNO nmos output_n  MND nmos driver_n  MN4 nmos driver_n
                M1 nmos mirror  M2 nmos mirror  M3 nmos mirror
                MC nmos driver_n  MC[1-9] nmos driver_n  RZ rppd mirror  RA rppd mirror
                MPO pmos output_p  MPD pmos driver_p  MP4 pmos driver_p
                MB1 pmos bias  MB2 pmos bias  MI pmos input  MCA[1-9] pmos capacitor_a
            }
            optional {MC MC[1-9] RZ RA MCA[1-9]}
            pairs {RZ {MC MC[1-9]} RA {MCA[1-9]}}
            exclusive {{MC MC[1-9]}}
            blocks {
                output_n {{fold MNO}}
                output_p {{fold MPO}}
                driver_n {{stack MND MN4 MC MC[1-9]}}
                driver_p {{row MPD MP4}}
                mirror {{interleave 1 M1 M2 M3} {stack RZ} {stack RA}}
                bias {{row MB1 MB2}}
                input {{row MI}}
                capacitor_a {{stack MCA[1-9]}}
            }
            tiers {
                {output_n vss driver_n vss mirror vss}
                {output_p vddo driver_p vdd bias vdd input vdd capacitor_a vdd}
            }
            chains {}
            wide {out vss vddo vdd}
            style {}
        }
        bias_gen {
            ports {vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0]}
            devices {
                MN1 nmos core_n  MN2 nmos core_n
                MD0 nmos dac  MD1 nmos dac  MD2 nmos dac  MD3 nmos dac  MD4 nmos dac
                MW1 nmos dac  MW2 nmos dac  MW3 nmos dac  MW4 nmos dac
                MS2 nmos support_n  MS3 nmos support_n  MRN nmos support_n  MN3 nmos support_n
                MN1C nmos support_n  MN2C nmos support_n
                R[0-9]* {rppd rsil} chain  RN* rppd replica
                MP1 pmos pmos  MP2A pmos pmos  MP2B pmos pmos
                MR pmos pmos  MP3 pmos pmos  MRP pmos pmos  MS1 pmos pmos
            }
            blocks {
                dac {{stack MD4 MD3 MD2 MD1 MD0 MW1 MW2 MW3 MW4}}
                core_n {{cross MN1 MN2}}
                support_n {{stack 10000 MN1C MN2C MN3 MRN MS3 MS2}}
                pmos {{centroid MP2A MP1 MP2B} {stack 66000 MR MP3 MRP MS1}}
            }
            tiers {
                {dac vss}
                {core_n vss support_n vss}
                {pmos vddb}
            }
            chains {chain vss replica vss}
            optional {RN* MN1C MN2C}
            pairs {}
            exclusive {}
            wide {}
            style {fold_length 100000 strip_height 30000 column_space 300 spine_inside 1 tier_gap 1500}
        }
    }

    # the cell being drawn
    variable ports {}
    variable devices {}
    variable optional {}
    variable pairs {}
    variable exclusive {}
    variable blocks {}
    variable tiers {}
    variable chains {}
    variable wide_nets {}

    # drawing choices in nm; a strip_height of 0 puts a tie strip between every two rows
    variable base_style {
        track 300 wide_track 2000 track_space 300 track_end 200 channel_gap 500
        column 300 wide_column 2000 column_space 500 spine_gap 1500
        instance_gap 500 pad 290 gate_stub 200 poly_overlap 30
        ring 500 ring_clearance 800 block_gap 3000 tier_gap 3000
        well_margin 400 select_margin 100 fold_length 80000 strip_height 0
        spine_inside 0 cell_gap 3000 chain_gap 1000
    }
    variable style $base_style

    variable layer_names {
        Activ.drawing GatPoly.drawing Cont.drawing pSD.drawing NWell.drawing Metal1.drawing
        Via1.drawing Metal2.drawing Metal2.pin Metal2.text Via2.drawing Metal3.drawing
        Via3.drawing Metal4.drawing PolyRes.drawing
    }

    # line_driver ports and cells, left to right
    variable top_ports {in out vddo vdd vddb vss trim[3] trim[2] trim[1] trim[0]}
    variable top_children {ab_stage bias_gen}

    # resistor body tolerance, that of signoff's device sizes
    variable resistor_tolerance 0.01

    # resistor PCells
    variable resistor_kinds {rppd rsil}
}

proc mast::layout::use_cell {cell} {
    variable cells
    variable base_style
    foreach name {ports devices optional pairs exclusive blocks tiers chains} {
        variable $name [dict get $cells $cell $name]
    }
    variable wide_nets [dict get $cells $cell wide]
    variable style [dict merge $base_style [dict get $cells $cell style]]
}

# netlist

# subcircuits of a netlist, each with its ports and its lines
proc mast::layout::subcircuits {path} {
    set text [mast::read_file $path netlist]
    set file [file tail $path]
    set result {}
    set name {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set where "$file line $number"
        if {$number == 1 && ![regexp -nocase {^\.subckt\s} $line]} continue
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> found rest]} {
            if {$name ne ""} {mast::fail 2 "$where: .subckt $found inside .subckt $name"}
            if {[dict exists $result $found]} {mast::fail 2 "$where: subcircuit $found appears twice"}
            set name $found
            dict set result $name [dict create ports [regexp -all -inline {\S+} $rest] lines {}]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            if {$name eq ""} {mast::fail 2 "$where: .ends without .subckt"}
            set name {}
            continue
        }
        if {$name eq "" && [regexp -nocase {^\.end$} $line]} continue
        if {$name eq ""} {mast::fail 2 "$where: '$line' lies outside a subcircuit"}
        dict with result $name {lappend lines [list $where $line]}
    }
    if {$name ne ""} {mast::fail 2 "$file: .subckt $name has no .ends"}
    return $result
}

proc mast::layout::parse {path cell} {
    variable devices
    variable optional
    variable pairs
    variable exclusive
    variable ports
    use_cell $cell
    set file [file tail $path]
    set circuits [subcircuits $path]
    if {![dict exists $circuits $cell]} {mast::fail 2 "$file: no .subckt $cell"}
    set subcircuit_ports [dict get $circuits $cell ports]
    set found {}
    foreach entry [dict get $circuits $cell lines] {
        lassign $entry where line
        if {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+w=(\S+)\s+l=(\S+)\s+ng=([0-9]+)$} \
                $line -> name drain gate source bulk model width length fingers]} {
            set kind [expr {[string match -nocase *nmos $model] ? "nmos" : "pmos"}]
        } elseif {[regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rsil)\s+w=(\S+)\s+l=(\S+)$} \
                $line -> name source drain bulk model width length]} {
            set kind [string tolower $model]
            set gate {}
            set fingers 1
        } else {
            mast::fail 2 "$where: cannot read '$line'"
        }
        set name [string toupper $name]
        if {[dict exists $found $name]} {mast::fail 2 "$where: device $name appears twice"}
        if {$fingers < 1} {mast::fail 2 "$where: $name has ng=$fingers"}
        set width [expr {round([mast::value $width "$name w"] * 1e9)}]
        set length [expr {round([mast::value $length "$name l"] * 1e9)}]
        if {$width <= 0 || $length <= 0} {mast::fail 2 "$where: $name has a size that is not positive"}
        dict set found $name [dict create d $drain g $gate s $source b $bulk kind $kind \
            w $width l $length ng [scan $fingers %d]]
    }
    foreach port $ports {
        if {$port ni $subcircuit_ports} {mast::fail 2 "$file: port '$port' is missing from .subckt $cell"}
    }
    set known {}
    foreach {pattern kind block} $devices {
        set matched [lsearch -all -inline -glob [dict keys $found] $pattern]
        if {![llength $matched] && $pattern ni $optional} {mast::fail 2 "$file: device $pattern is missing"}
        foreach name $matched {
            if {[dict get $found $name kind] ni $kind} {mast::fail 2 "$file: $name must be an [join $kind { or }]"}
            lappend known $name
        }
    }
    foreach name [dict keys $found] {
        if {$name ni $known} {mast::fail 2 "$file: device $name has no place in $cell"}
    }

    # damping resistors and their capacitors
    dict for {resistor capacitors} $pairs {
        set present [names $found $resistor]
        set loads [names $found $capacitors]
        if {[llength $present] && ![llength $loads]} {
            mast::fail 2 "$file: $resistor has no capacitor ([join $capacitors { or }])"
        }
        if {[llength $loads] && ![llength $present]} {
            mast::fail 2 "$file: $resistor is missing for [join $loads {, }]"
        }
    }

    # devices that exclude each other
    foreach group $exclusive {
        set present {}
        foreach pattern $group {
            set matched [names $found $pattern]
            if {[llength $matched]} {lappend present [join $matched {, }]}
        }
        if {[llength $present] > 1} {
            mast::fail 2 "$file: [join $present { and }] cannot be in one netlist"
        }
    }
    return [dict create ports $subcircuit_ports devices $found]
}

# device names of a block entry, in numeric order
proc mast::layout::names {devices patterns} {
    set result {}
    foreach pattern $patterns {
        lappend result {*}[lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] $pattern]]
    }
    return $result
}

# kit

proc mast::layout::rules {kit} {
    set path [file join $kit libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    set params [dict get [json::json2dict [mast::read_file $path "kit rule file"]] techParams]
    set result {}
    foreach key {grid Act_a Act_b Gat_a Gat_c Gat_d Cnt_a Cnt_b Cnt_c Cnt_d Cnt_e Cnt_f M1_b M1_c1
                 V1_a V1_b V1_b1 V1_c1 Mn_a Mn_b Mn_e Vn_a Vn_b Vn_b1 Vn_c1 NW_b1 NW_e pSD_c pSD_c1 pSD_i
                 Sal_b Sal_c Sal_e Rppd_b Gat_b CntB_b CntB_d EXTB_b EXTB_c pSD_b pSD_m Rsil_b Rsil_e
                 rppd_met_over_cont rsil_met_over_cont} {
        if {![dict exists $params $key]} {mast::fail 2 "$path has no rule $key"}
        dict set result $key [expr {round([dict get $params $key] * 1000)}]
    }

    # an area, in nm2
    if {![dict exists $params Mn_d]} {mast::fail 2 "$path has no rule Mn_d"}
    dict set result Mn_d [expr {round([dict get $params Mn_d] * 1e6)}]
    return $result
}

proc mast::layout::layers {kit} {
    variable layer_names
    set path [file join $kit libs.tech klayout tech sg13g2.lyp]
    set text [mast::read_file $path "kit layer file"]
    set all {}
    foreach {- name number datatype} [regexp -all -inline {<name>([^<]+)</name>\s*<source>([0-9]+)/([0-9]+)</source>} $text] {
        dict set all $name [list $number $datatype]
    }
    set result {}
    foreach name $layer_names {
        if {![dict exists $all $name]} {mast::fail 2 "$path has no layer $name"}
        dict set result $name [dict get $all $name]
    }
    return $result
}

# the drawing choices must meet the kit's rules
proc mast::layout::check_style {} {
    variable rule
    variable style
    set needs {
        {$track >= $Mn_a && $track >= $Vn_a + 2 * $Vn_c1 + 10}   "tracks hold a via"
        {$track_space >= $Mn_e && $column_space >= $Mn_e}        "wide Metal2 and Metal3 spacing"
        {$pad >= $V1_a + 2 * $V1_c1}                             "Metal1 pads hold a via"
        {$instance_gap >= $Act_b}                                "Activ spacing between instances"
        {$instance_gap + 2 * $Cnt_c + $Cnt_a - $pad >= $M1_b}    "pads of neighbouring instances"
        {$Gat_c + $Cnt_d - $M1_c1 >= $M1_b}                      "gate bar to the source and drain strips"
        {$Gat_c + $Cnt_d >= $Cnt_e}                              "gate contacts to Activ"
        {$ring >= 2 * $Cnt_c + $Cnt_a}                           "contacts in the tie ring"
        {$block_gap - 2 * $well_margin >= $NW_b1}                "wells of different nets"
        {$cell_gap - 2 * $well_margin >= $NW_b1}                 "wells of neighbouring cells"
        {$well_margin >= $NW_e && $select_margin >= $pSD_c1}    "well and pSD around the ties"
        {$ring_clearance >= $pSD_i + $well_margin}               "pSD of the pmos to the n+ ties"
        {$chain_gap >= $well_margin + max($EXTB_c, $pSD_b)}       "resistor chains to the rings and wells"
        {$Gat_b + 2 * ($CntB_d - $M1_c1) >= $M1_b && $Gat_b + 2 * $CntB_d >= $CntB_b} "heads of neighbouring segments"
    }
    dict with rule {}
    dict with style {}
    foreach {test what} $needs {
        if {![expr $test]} {mast::fail 3 "the layout style breaks a kit rule: $what"}
    }

    # segments of one kind stand Gat.b apart, where their implants must overlap
    variable resistor_kinds
    foreach kind $resistor_kinds {
        if {$Gat_b >= 2 * [dict get [resistor_head $kind] side]} {
            mast::fail 3 "the layout style breaks a kit rule: implants of neighbouring $kind segments"
        }
    }
}

# geometry, all in nm

proc mast::layout::snap {value} {
    variable rule
    set grid [dict get $rule grid]
    return [expr {int(floor(double($value) / $grid)) * $grid}]
}

proc mast::layout::shape {layer x0 y0 x1 y1} {
    variable shapes
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
}

# an array of cuts centred in a box; arrays of 3 by 3 or more take the wider spacing
proc mast::layout::cuts {layer x0 y0 x1 y1 size space array_space margin_x margin_y} {
    foreach spacing [list $space $array_space] {
        set nx [expr {($x1 - $x0 - 2 * $margin_x + $spacing) / ($size + $spacing)}]
        set ny [expr {($y1 - $y0 - 2 * $margin_y + $spacing) / ($size + $spacing)}]
        if {$nx < 3 || $ny < 3} break
    }
    if {$nx < 1 || $ny < 1} {
        mast::fail 3 "no room for $layer in ($x0 $y0 $x1 $y1)"
    }
    set start_x [expr {$x0 + [snap [expr {($x1 - $x0 - $nx * $size - ($nx - 1) * $spacing) / 2.0}]]}]
    set start_y [expr {$y0 + [snap [expr {($y1 - $y0 - $ny * $size - ($ny - 1) * $spacing) / 2.0}]]}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$start_x + $i * ($size + $spacing)}]
            set y [expr {$start_y + $j * ($size + $spacing)}]
            shape $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
}

proc mast::layout::via1 {x0 y0 x1 y1} {
    variable rule
    cuts Via1.drawing $x0 $y0 $x1 $y1 [dict get $rule V1_a] [dict get $rule V1_b] [dict get $rule V1_b1] \
        [dict get $rule V1_c1] [expr {[dict get $rule V1_c1] + 5}]
}

proc mast::layout::via2 {x0 y0 x1 y1 {layer Via2.drawing}} {
    variable rule
    set margin [expr {[dict get $rule Vn_c1] + 5}]
    cuts $layer $x0 $y0 $x1 $y1 [dict get $rule Vn_a] [dict get $rule Vn_b] [dict get $rule Vn_b1] $margin $margin
}

# a resistor PCell's head beyond each end of its body: poly, contact centre, Metal1 (inner and
# outer edge, inset from the body's sides) and implants; and its implants beyond the body's sides
# with the space they keep to other implants
proc mast::layout::resistor_head {kind} {
    variable rule
    dict with rule {}
    switch -- $kind {
        rppd {
            set gap $Sal_e
            set cover [expr {max($rppd_met_over_cont, $M1_c1)}]
            set implant $Rppd_b
            set side [expr {max($Rppd_b, $Sal_c)}]
            set space $Sal_b
        }
        rsil {
            set gap $Rsil_b
            set cover [expr {max($rsil_met_over_cont, $M1_c1)}]
            set implant $Rsil_e
            set side $Rsil_e
            set space [expr {max($EXTB_b, $EXTB_c)}]
        }
        default {mast::fail 2 "no resistor kind '$kind'"}
    }
    set poly [expr {$gap + $Cnt_a + $Cnt_d}]
    return [dict create poly $poly contact [expr {$gap + $Cnt_a / 2}] metal_in [expr {$gap - $cover}] \
        metal_out [expr {$gap + $Cnt_a + $cover}] metal_side [expr {$CntB_d - $M1_c1}] \
        end [expr {$poly + $implant}] side $side space $space]
}

# extent, pitch and gate bar of one item, from the lower left of its Activ or resistor implant
proc mast::layout::geometry {item} {
    variable rule
    variable resistor_kinds
    dict with rule {}
    set finger [dict get $item wf]
    set length [dict get $item l]
    if {[dict get $item kind] in $resistor_kinds} {
        set head [resistor_head [dict get $item kind]]
        set body [dict get $head end]

        # the implants beside the body keep half of their space to each side, for rows that
        # face each other across an empty channel
        return [dict create width [expr {$length + 2 * $body}] height $finger \
            reach [expr {$finger + [dict get $head side] + [dict get $head space] / 2}] body $body \
            head [dict get $head poly] contact [dict get $head contact]]
    }

    # fingers narrower than a contacted one get square source and drain pads, and the
    # gate keeps Gat.d from the pads, so the pitch grows
    set least [expr {2 * $Cnt_c + $Cnt_a}]
    set narrow [expr {$finger < $least}]
    set space [expr {$narrow ? $Cnt_c + $Gat_d : $Cnt_f}]
    set pitch [expr {$Cnt_a + 2 * $space + $length}]
    set height [expr {max($finger, $least)}]
    set offset [expr {$narrow ? [snap [expr {($least - $finger) / 2.0}]] : 0}]
    set strip_top [expr {max($offset + $finger, $height - $Cnt_c + $M1_c1)}]
    set poly_top [expr {$offset + $finger + $Gat_c}]
    set cut [expr {max($poly_top + $Cnt_d, $strip_top + $M1_b + $M1_c1, $height + $Cnt_e)}]
    return [dict create width [expr {[dict get $item ng] * $pitch + $least}] height $height \
        reach [expr {$cut + $Cnt_a + $M1_c1}] pitch $pitch space $space offset $offset \
        poly_top $poly_top cut $cut]
}

proc mast::layout::strip_centre {x index geometry} {
    variable rule
    return [expr {$x + [dict get $rule Cnt_c] + [dict get $rule Cnt_a] / 2 + $index * [dict get $geometry pitch]}]
}

proc mast::layout::gate_left {x index geometry} {
    variable rule
    return [expr {$x + [dict get $rule Cnt_c] + [dict get $rule Cnt_a] + [dict get $geometry space] \
        + $index * [dict get $geometry pitch]}]
}

# instances

proc mast::layout::instance {device kind finger length fingers gate source drain} {
    return [dict create device $device kind $kind wf $finger l $length ng $fingers g $gate s $source d $drain]
}

proc mast::layout::finger_width {name device} {
    variable rule
    variable resistor_kinds
    set fingers [dict get $device ng]
    set finger [snap [expr {double([dict get $device w]) / $fingers}]]
    if {[dict get $device kind] in $resistor_kinds} {
        if {$finger != [dict get $device w]} {mast::fail 3 "$name: w misses the [dict get $rule grid] nm grid"}
        return $finger
    }

    # the kit's PCell leaves a narrow finger without contacts unless it is on the 10 nm grid
    set least [expr {2 * [dict get $rule Cnt_c] + [dict get $rule Cnt_a]}]
    if {$finger < $least && $finger % 10} {
        mast::fail 3 "$name has fingers of [expr {$finger / 1000.0}] um, which are under [expr {$least / 1000.0}] um and off the 10 nm grid"
    }
    if {$finger < [dict get $rule Act_a]} {
        mast::fail 3 "$name has fingers of [expr {$finger / 1000.0}] um, under the [dict get $rule Act_a] nm of Act.a"
    }
    if {abs($finger * $fingers - [dict get $device w]) > 0.005 * [dict get $device w]} {
        mast::fail 3 "$name: w/ng misses the [dict get $rule grid] nm grid by more than 0.5 %"
    }
    return $finger
}

proc mast::layout::gate_length {name device} {
    variable rule
    variable resistor_kinds
    set length [snap [dict get $device l]]
    if {[dict get $device kind] ni $resistor_kinds && $length < [dict get $rule Gat_a]} {
        mast::fail 3 "$name has l under [dict get $rule Gat_a] nm"
    }
    return $length
}

proc mast::layout::whole {name device} {
    return [instance $name [dict get $device kind] [finger_width $name $device] [gate_length $name $device] \
        [dict get $device ng] [dict get $device g] [dict get $device s] [dict get $device d]]
}

proc mast::layout::dummy {item well} {
    return [instance dummy [dict get $item kind] [dict get $item wf] [dict get $item l] 1 $well $well $well]
}

# long device folded into rows
proc mast::layout::fold {name device} {
    variable style
    set unit [whole $name $device]
    set fingers [dict get $device ng]
    set count [expr {min($fingers, int(ceil(double([dict get [geometry $unit] width]) / [dict get $style fold_length])))}]
    set rows {}
    for {set r 0} {$r < $count} {incr r} {
        set share [expr {$fingers / $count + ($r < $fingers % $count)}]
        lappend rows [list [dict replace $unit ng $share]]
    }
    return $rows
}

# single fingers spread evenly, dummies at the row ends
proc mast::layout::interleave {count names devices well} {
    set order {}
    foreach name $names {
        set fingers [dict get $devices $name ng]
        for {set k 0} {$k < $fingers} {incr k} {
            lappend order [list [expr {($k + 0.5) / $fingers}] $name]
        }
    }
    set items {}
    foreach entry [lsort -real -index 0 $order] {
        set name [lindex $entry 1]
        lappend items [dict replace [whole $name [dict get $devices $name]] ng 1]
    }
    set rows {}
    set per_row [expr {int(ceil(double([llength $items]) / $count))}]
    for {set r 0} {$r < $count} {incr r} {
        set row [lrange $items [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
        if {![llength $row]} break
        if {$r % 2} {set row [lreverse $row]}
        set row [linsert $row 0 [dummy [lindex $row 0] $well]]
        lappend row [dummy [lindex $row end] $well]
        lappend rows $row
    }
    return $rows
}

# first halves below, second halves reversed above, dummies at the row ends
# a matched pair split into an even number of rows, each row holding one part of every device
# and the next row the same parts in reverse order; rows are added in pairs until a row fits
# the fold length
proc mast::layout::cross {names devices well} {
    variable style
    set items [lmap name $names {whole $name [dict get $devices $name]}]
    set most [tcl::mathfunc::max {*}[lmap item $items {dict get $item ng}]]
    for {set count 2} {$count < $most} {incr count 2} {
        set width 0
        foreach item $items {
            set part [expr {([dict get $item ng] + $count - 1) / $count}]
            incr width [dict get [geometry [dict replace $item ng $part]] width]
        }
        if {$width <= [dict get $style fold_length]} break
    }
    set rows {}
    for {set r 0} {$r < $count} {incr r} {
        set row {}
        foreach item $items {
            set fingers [dict get $item ng]
            set part [expr {$fingers / $count + ($r < $fingers % $count)}]
            if {$part > 0} {lappend row [dict replace $item ng $part]}
        }
        if {![llength $row]} continue
        if {$r % 2} {set row [lreverse $row]}
        set row [linsert $row 0 [dummy [lindex $row 0] $well]]
        lappend row [dummy [lindex $row end] $well]
        lappend rows $row
    }
    return $rows
}

# devices packed in order, split where a row fills up
proc mast::layout::pack {items capacity} {
    variable style
    set gap [dict get $style instance_gap]
    set rows {}
    set row {}
    set used 0
    foreach item $items {
        set left [dict get $item ng]
        while {$left > 0} {
            set room [expr {$capacity - $used - ([llength $row] ? $gap : 0)}]
            set take 0
            while {$take < $left && [dict get [geometry [dict replace $item ng [expr {$take + 1}]]] width] <= $room} {
                incr take
            }
            if {$take == 0 && [llength $row]} {
                lappend rows $row
                set row {}
                set used 0
                continue
            }
            set take [expr {max($take, 1)}]
            set part [dict replace $item ng $take]
            set used [expr {$used + ([llength $row] ? $gap : 0) + [dict get [geometry $part] width]}]
            lappend row $part
            set left [expr {$left - $take}]
        }
    }
    if {[llength $row]} {lappend rows $row}
    return $rows
}

# fewest rows under the fold length, evened out
proc mast::layout::stack {names devices fold} {
    set items [lmap name $names {whole $name [dict get $devices $name]}]
    set fewest [llength [pack $items $fold]]
    set capacity [expr {$fold / $fewest}]
    while {[llength [set rows [pack $items $capacity]]] > $fewest} {
        set capacity [expr {$capacity + max(10, $fold / 200)}]
    }
    return $rows
}

proc mast::layout::block_rows {block devices well} {
    variable blocks
    variable style
    set rows {}
    foreach part [dict get $blocks $block] {
        set rest [lassign $part recipe]
        set count 1
        set fold [dict get $style fold_length]
        if {$recipe eq "interleave"} {set rest [lassign $rest count]}
        if {$recipe eq "stack" && [string is integer -strict [lindex $rest 0]]} {set rest [lassign $rest fold]}

        # a part whose devices the netlist leaves out draws nothing
        set present [names $devices $rest]
        if {![llength $present]} continue
        switch -- $recipe {
            fold {lappend rows {*}[fold $present [dict get $devices $present]]}
            row {
                lappend rows [lmap name $present {whole $name [dict get $devices $name]}]
            }
            centroid {
                set row [lmap name $present {whole $name [dict get $devices $name]}]
                set row [linsert $row 0 [dummy [lindex $row 0] $well]]
                lappend row [dummy [lindex $row end] $well]
                lappend rows $row
            }
            interleave {lappend rows {*}[interleave $count $present $devices $well]}
            cross {lappend rows {*}[cross $present $devices $well]}
            stack {lappend rows {*}[stack $present $devices $fold]}
            default {mast::fail 2 "block $block: no arrangement '$recipe'"}
        }
    }
    return $rows
}

# tracks: one per net and channel, keyed tier,channel,net

proc mast::layout::track_width {net} {
    variable style
    variable wide_nets
    return [dict get $style [expr {$net in $wide_nets ? "wide_track" : "track"}]]
}

proc mast::layout::add_track {key net y} {
    variable tracks
    set top [expr {$y + [track_width $net]}]
    dict set tracks $key [dict create net $net y0 $y y1 $top x0 {} x1 {}]
    return $top
}

proc mast::layout::touch {key x0 x1} {
    variable tracks
    set low [dict get $tracks $key x0]
    set high [dict get $tracks $key x1]
    dict set tracks $key x0 [expr {$low eq "" ? $x0 : min($low, $x0)}]
    dict set tracks $key x1 [expr {$high eq "" ? $x1 : max($high, $x1)}]
}

# a Metal1 line from a terminal at height from_y to its track, with a pad and vias there
proc mast::layout::drop {key x width from_y} {
    variable tracks
    variable style
    variable rule
    variable pads
    set y0 [dict get $tracks $key y0]
    set y1 [dict get $tracks $key y1]
    set half [expr {$width / 2}]
    set pad [expr {[dict get $style pad] / 2}]
    shape Metal1.drawing [expr {$x - $half}] [expr {min($from_y, $y0)}] [expr {$x + $half}] [expr {max($from_y, $y1)}]

    # rows on both sides of a shared channel can drop the same net close together: the
    # nearer pad then takes this line as well, so that no two vias crowd each other
    if {[dict exists $pads $key]} {
        foreach other [dict get $pads $key] {
            if {abs($other - $x) < 2 * $pad + [dict get $rule M1_b]} {
                shape Metal1.drawing [expr {min($x, $other) - $pad}] $y0 [expr {max($x, $other) + $pad}] $y1
                return
            }
        }
    }
    shape Metal1.drawing [expr {$x - $pad}] $y0 [expr {$x + $pad}] $y1
    via1 [expr {$x - $pad}] $y0 [expr {$x + $pad}] $y1
    dict lappend pads $key $x
    touch $key [expr {$x - $pad}] [expr {$x + $pad}]
}

# height within a row, mirrored in a flipped row
proc mast::layout::level {y height flip value} {
    return [expr {$flip ? $y + $height - $value : $y + $value}]
}

proc mast::layout::span {y height flip low high} {
    set a [level $y $height $flip $low]
    set b [level $y $height $flip $high]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# drops of an item as {side net x width}, side being the channel of sources or of gates
proc mast::layout::terminals {item} {
    variable rule
    variable style
    variable resistor_kinds
    set x [dict get $item x]
    set geometry [geometry $item]
    set contact [dict get $rule Cnt_a]
    if {[dict get $item kind] in $resistor_kinds} {
        set body [expr {$x + [dict get $geometry body]}]
        set end [dict get $geometry contact]
        return [list [list sources [dict get $item s] [expr {$body + [dict get $item l] + $end}] $contact] \
            [list sources [dict get $item d] [expr {$body - $end}] $contact]]
    }
    set result {}
    set fingers [dict get $item ng]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend result [list sources [dict get $item [expr {$k % 2 ? "d" : "s"}]] [strip_centre $x $k $geometry] $contact]
    }
    set middle [expr {[gate_left $x [expr {($fingers - 1) / 2}] $geometry] + [snap [expr {[dict get $item l] / 2.0}]]}]
    lappend result [list gates [dict get $item g] $middle [dict get $style gate_stub]]
    return $result
}

# a resistor lies along the row: its PCell is turned by 90 degrees, so the PCell's lower
# head (terminal 1) is at the right end
proc mast::layout::place_resistor {item y row} {
    variable placements
    set x [dict get $item x]
    set width [dict get $item wf]
    set length [dict get $item l]
    set geometry [geometry $item]
    set body [expr {$x + [dict get $geometry body]}]
    set head [dict get $geometry head]
    lappend placements [list [dict get $item device] [dict get $item kind] [dict create w [microns $width] l [microns $length]] \
        [expr {$body + $length}] $y 1 \
        [list PolyRes.drawing [list 0 0 $width $length] GatPoly.drawing [list 0 -$head $width [expr {$length + $head}]]]]
    foreach terminal [terminals $item] {
        lassign $terminal side net at size
        drop [dict get $row $side],$net $at $size [expr {$y + $width / 2}]
    }
}

# transistor with its Activ's lower edge at y
proc mast::layout::place_instance {item y row} {
    variable rule
    variable style
    variable placements
    variable resistor_kinds
    if {[dict get $item kind] in $resistor_kinds} {
        place_resistor $item $y $row
        return
    }
    set x [dict get $item x]
    set finger [dict get $item wf]
    set length [dict get $item l]
    set fingers [dict get $item ng]
    set geometry [geometry $item]
    set offset [dict get $geometry offset]
    set height [dict get $geometry height]
    set flip [dict get $row flip]
    lappend placements [list [dict get $item device] [dict get $item kind] \
        [dict create w [microns [expr {$finger * $fingers}]] l [microns $length] ng $fingers] $x $y 0 \
        [list Activ.drawing [list 0 0 [dict get $geometry width] $height] \
            GatPoly.drawing [list [gate_left 0 0 $geometry] [expr {$offset - [dict get $rule Gat_c]}] \
                [expr {[gate_left 0 [expr {$fingers - 1}] $geometry] + $length}] [dict get $geometry poly_top]]]]

    # gate bar beyond the finger ends, a contact on each finger
    set contact [dict get $rule Cnt_a]
    set enclosure [dict get $rule Cnt_d]
    set end [dict get $rule M1_c1]
    set cut [dict get $geometry cut]
    lassign [span $y $height $flip [expr {[dict get $geometry poly_top] - [dict get $style poly_overlap]}] \
        [expr {$cut + $contact + $enclosure}]] bar_y0 bar_y1
    lassign [span $y $height $flip $cut [expr {$cut + $contact}]] cut_y0 cut_y1
    lassign [span $y $height $flip [expr {$cut - $end}] [expr {$cut + $contact + $end}]] metal_y0 metal_y1
    set centres {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend centres [expr {[gate_left $x $k $geometry] + [snap [expr {$length / 2.0}]]}]
    }
    set first [lindex $centres 0]
    set last [lindex $centres end]
    set half [expr {$contact / 2 + $enclosure}]
    shape GatPoly.drawing [expr {min([gate_left $x 0 $geometry], $first - $half)}] $bar_y0 \
        [expr {max([gate_left $x [expr {$fingers - 1}] $geometry] + $length, $last + $half)}] $bar_y1
    foreach centre $centres {
        shape Cont.drawing [expr {$centre - $contact / 2}] $cut_y0 [expr {$centre + $contact / 2}] $cut_y1
    }
    shape Metal1.drawing [expr {$first - $contact / 2 - $end}] $metal_y0 [expr {$last + $contact / 2 + $end}] $metal_y1

    # source and drain strips and the gate bar to their tracks
    foreach terminal [terminals $item] {
        lassign $terminal side net at size
        set from [expr {$side eq "gates" ? ($flip ? $metal_y1 : $metal_y0) : [level $y $height $flip $contact]}]
        drop [dict get $row $side],$net $at $size $from
    }
}

# one pSD box over a row of pmos, so that the gaps between instances leave no notch
proc mast::layout::select_row {row y} {
    variable rule
    set first [lindex $row 0]
    set last [lindex $row end]
    set tallest 0
    foreach item $row {set tallest [expr {max($tallest, [dict get [geometry $item] height])}]}
    set side [dict get $rule pSD_c]
    set end [dict get $rule pSD_i]
    shape pSD.drawing [expr {[dict get $first x] - $side}] [expr {$y - $end}] \
        [expr {[dict get $last x] + [dict get [geometry $last] width] + $side}] [expr {$y + $tallest + $end}]
}

# tie ring around a block, with strips across it between rows
proc mast::layout::ring {x0 y0 x1 y1 strips kind} {
    variable style
    variable rule
    set width [dict get $style ring]
    set contact [dict get $rule Cnt_a]
    set space [expr {[dict get $rule Cnt_b] + 20}]
    set margin [expr {($width - $contact) / 2}]
    set across {}
    foreach strip [list $y0 {*}$strips [expr {$y1 - $width}]] {
        lappend across [list $x0 $strip $x1 [expr {$strip + $width}]]
    }
    set upright {}
    set edges {}
    foreach box $across {lappend edges [lindex $box 1] [lindex $box 3]}
    foreach {low high} [lrange $edges 1 end-1] {
        lappend upright [list $x0 $low [expr {$x0 + $width}] $high] [list [expr {$x1 - $width}] $low $x1 $high]
    }
    foreach box $across {
        lassign $box a b c d
        cuts Cont.drawing $a $b $c $d $contact $space $space $margin $margin
    }
    foreach box $upright {
        lassign $box a b c d
        cuts Cont.drawing $a [expr {$b + $space}] $c [expr {$d - $space}] $contact $space $space $margin 0
    }
    set grow [dict get $style select_margin]
    foreach box [concat $across $upright] {
        lassign $box a b c d
        shape Activ.drawing $a $b $c $d
        shape Metal1.drawing $a $b $c $d
        if {$kind eq "nmos"} {
            shape pSD.drawing [expr {$a - $grow}] [expr {$b - $grow}] [expr {$c + $grow}] [expr {$d + $grow}]
        }
    }
    if {$kind eq "pmos"} {
        set grow [dict get $style well_margin]
        shape NWell.drawing [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
}

# blocks of a tier side by side from x = 0, instances placed along each row
proc mast::layout::tier_blocks {tier devices} {
    variable style
    set inset [expr {[dict get $style ring] + [dict get $style ring_clearance]}]
    set gap [dict get $style instance_gap]
    set blocks {}
    set x 0
    foreach {name well} $tier {
        set placed {}
        set width 0
        set rows [block_rows $name $devices $well]
        if {![llength $rows]} continue
        foreach row $rows {
            set at [expr {$x + $inset}]
            set line {}
            foreach item $row {
                lappend line [dict replace $item x $at]
                set at [expr {$at + [dict get [geometry $item] width] + $gap}]
            }
            lappend placed $line
            set width [expr {max($width, $at - $gap - $x - $inset)}]
        }
        set right [expr {$x + 2 * $inset + $width}]
        lappend blocks [dict create name $name well $well x0 $x x1 $right rows $placed \
            kind [expr {[dict get [lindex $placed 0 0] kind] eq "pmos" ? "pmos" : "nmos"}]]
        set x [expr {$right + [dict get $style block_gap]}]
    }
    return $blocks
}

# height of a channel of tracks
proc mast::layout::channel {nets} {
    variable style
    set height [expr {-[dict get $style track_space]}]
    foreach net $nets {set height [expr {$height + [track_width $net] + [dict get $style track_space]}]}
    return [expr {max($height, 0)}]
}

proc mast::layout::merge {first second} {
    foreach net $second {
        if {$net ni $first} {lappend first $net}
    }
    return $first
}

# whether a drop of the upper row would pass the track of another net that the lower row drops
# to, within a pad and M1.b of that drop, in the channel the two rows would share
proc mast::layout::crossing {lower upper nets} {
    variable rule
    variable style
    set reach [expr {[dict get $style pad] + [dict get $rule M1_b]}]
    set facing [expr {[dict get $lower flip] ? "sources" : "gates"}]
    set rising {}
    foreach item [dict get $lower items] {
        foreach terminal [terminals $item] {
            if {[lindex $terminal 0] eq $facing} {lappend rising $terminal}
        }
    }
    foreach item [dict get $upper items] {
        foreach terminal [terminals $item] {
            lassign $terminal side net x
            if {$side ne $facing} continue
            foreach other $rising {
                lassign $other - other_net other_x
                if {$other_net ne $net && abs($other_x - $x) < $reach
                        && [lsearch -exact $nets $net] < [lsearch -exact $nets $other_net]} {
                    return 1
                }
            }
        }
    }
    return 0
}

# one tier from height y; returns its top
proc mast::layout::tier {index blocks y} {
    variable style
    variable rule
    variable tracks
    variable resistor_kinds
    set ring [dict get $style ring]
    set clearance [dict get $style ring_clearance]
    set space [dict get $style track_space]
    set gap [dict get $style channel_gap]
    set row_count 0
    foreach block $blocks {set row_count [expr {max($row_count, [llength [dict get $block rows]])}]}

    # nets, height and gate reach of each row
    set rows {}
    for {set r 0} {$r < $row_count} {incr r} {
        set row [dict create sd {} gate {} height 0 reach 0 depth 0 items {}]
        foreach block $blocks {
            if {$r == 0} {dict set row sd [merge [dict get $row sd] [list [dict get $block well]]]}
            foreach item [lindex [dict get $block rows] $r] {
                set geometry [geometry $item]
                dict lappend row items $item
                dict set row sd [merge [dict get $row sd] [list [dict get $item s] [dict get $item d]]]
                if {[dict get $item kind] ni $resistor_kinds} {dict set row gate [merge [dict get $row gate] [list [dict get $item g]]]}
                dict set row height [expr {max([dict get $row height], [dict get $geometry height])}]
                dict set row reach [expr {max([dict get $row reach], [dict get $geometry reach])}]
                dict set row depth [expr {max([dict get $row depth], [dict get $geometry reach] - [dict get $geometry height])}]
            }
        }
        lappend rows $row
    }

    # a tie strip follows a row unless the rows since the last tie fit in strip_height; a row
    # that follows another without a strip between them is flipped, its gates below and its
    # sources and drains above, so that the two share the channel between them
    set strips {}
    set channels {}
    set since 0
    set flipped 0
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        set height [expr {[channel [dict get $row sd]] + [channel [dict get $row gate]] + 2 * $space + 2 * $gap \
            + [dict get $rule Gat_c] + [dict get $row reach]}]
        set shared [expr {$r > 0 && [dict get $style strip_height] > 0 \
            && $since + $height + 2 * $clearance <= [dict get $style strip_height]}]

        # a drop that passes the track of another net would short it on Metal1, so two rows whose
        # drops would cross in the shared channel get a strip between them instead
        set facing [dict get $row [expr {$flipped ? "sd" : "gate"}]]
        if {$shared && [crossing [lindex $rows $r-1] $row [merge [lindex $channels end] $facing]]} {set shared 0}
        if {$r > 0 && !$shared} {
            lappend strips [expr {$r - 1}]
            set since 0
        }
        set since [expr {$since + $height}]
        set flipped [expr {$shared && !$flipped}]
        set low [dict get $row [expr {$flipped ? "gate" : "sd"}]]
        set high [dict get $row [expr {$flipped ? "sd" : "gate"}]]
        if {$shared} {
            lset channels end [merge [lindex $channels end] $low]
        } else {
            lappend channels $low
        }
        lappend channels $high
        dict set row flip $flipped
        dict set row below [expr {[llength $channels] - 2}]
        dict set row above [expr {[llength $channels] - 1}]
        dict set row [expr {$flipped ? "gates" : "sources"}] $index,[dict get $row below]
        dict set row [expr {$flipped ? "sources" : "gates"}] $index,[dict get $row above]
        lset rows $r $row
    }

    # channels and rows upwards
    set cursor [expr {$y + $ring + $clearance}]
    set row_y {}
    set row_top {}
    set strip_y {}
    for {set r 0} {$r < $row_count} {incr r} {
        set row [lindex $rows $r]
        if {$r == 0 || ($r - 1) in $strips} {
            foreach net [lindex $channels [dict get $row below]] {
                set cursor [expr {[add_track $index,[dict get $row below],$net $net $cursor] + $space}]
            }
        }
        if {[dict get $row flip]} {
            set base [expr {$cursor - $space + [dict get $row depth] + $gap}]
            set cursor [expr {$base + [dict get $row height] + [dict get $rule Gat_c] + $gap}]
        } else {
            set base [expr {$cursor - $space + [dict get $rule Gat_c] + $gap}]
            set cursor [expr {$base + [dict get $row reach] + $gap}]
        }
        lappend row_y $base
        foreach net [lindex $channels [dict get $row above]] {
            set cursor [expr {[add_track $index,[dict get $row above],$net $net $cursor] + $space}]
        }
        set end [expr {$cursor - $space + $clearance}]
        lappend row_top $end
        if {$r in $strips} {
            lappend strip_y $end
            set cursor [expr {$end + $ring + $clearance}]
        }
    }

    # devices, then the ring with its via to the first track of its net
    set top $y
    foreach block $blocks {
        set r 0
        foreach items [dict get $block rows] {
            foreach item $items {place_instance $item [lindex $row_y $r] [lindex $rows $r]}
            if {[dict get $block kind] eq "pmos"} {select_row $items [lindex $row_y $r]}
            incr r
        }
        set x0 [dict get $block x0]
        set x1 [dict get $block x1]
        set block_top [expr {[lindex $row_top [expr {$r - 1}]] + $ring}]
        set inside {}
        foreach after $strips strip $strip_y {
            if {$after < $r - 1} {lappend inside $strip}
        }
        ring $x0 $y $x1 $block_top $inside [dict get $block kind]
        set key $index,0,[dict get $block well]
        via1 $x0 [dict get $tracks $key y0] [expr {$x0 + $ring}] [dict get $tracks $key y1]
        touch $key $x0 [expr {$x0 + $ring}]
        set top [expr {max($top, $block_top)}]
    }
    return $top
}

# resistor chains

# segments of a chain block in series order, with the nets at its two ends; the nets inside the
# chain are joined on Metal1 beside the segments, so no other device may use them
proc mast::layout::chain_order {names devices} {
    set users {}
    foreach name $names {
        set device [dict get $devices $name]
        if {[dict get $device s] eq [dict get $device d]} {mast::fail 2 "$name has both ends on [dict get $device s]"}
        foreach key {s d} {dict lappend users [dict get $device $key] $name}
    }
    set outside {}
    dict for {name device} $devices {
        if {$name ni $names} {lappend outside {*}[lmap key {d g s b} {dict get $device $key}]}
    }
    set ends {}
    dict for {net members} $users {
        if {[llength $members] == 1} {
            lappend ends $net
        } elseif {[llength $members] > 2} {
            mast::fail 2 "[join $members {, }] meet at $net, so they are no series chain"
        } elseif {$net in $outside} {
            mast::fail 2 "[join $members { and }] meet at $net, which other devices use"
        }
    }
    if {[llength $ends] != 2} {mast::fail 2 "[join $names {, }] are no series chain with two ends"}

    # from the end on the first segment
    set first [dict get $devices [lindex $names 0]]
    set net [expr {[dict get $first s] in $ends ? [dict get $first s] : [dict get $first d]}]
    if {$net ni $ends} {set net [lindex $ends 0]}
    set start $net
    set order {}
    set nets [list $net]
    set previous {}
    while {[llength [set next [lsearch -all -inline -not -exact [dict get $users $net] $previous]]]} {
        set previous [lindex $next 0]
        lappend order $previous
        set device [dict get $devices $previous]
        set net [expr {[dict get $device s] eq $net ? [dict get $device d] : [dict get $device s]}]
        lappend nets $net
    }
    if {[llength $order] != [llength $names]} {mast::fail 2 "[join $names {, }] are no single series chain"}
    return [dict create order $order nets $nets start $start stop $net]
}

# space between the implants of two resistors end to end, or across the gap of a meander
proc mast::layout::implant_space {} {
    variable rule
    return [expr {max([dict get $rule EXTB_b], [dict get $rule EXTB_c], [dict get $rule pSD_b])}]
}

# gap between the bodies of two neighbouring segments: Gat.b for one kind, whose implants then
# merge; across kinds the implants of each keep EXTB.b and EXTB.c from the other's
proc mast::layout::segment_gap {kind other} {
    variable rule
    if {$kind eq $other} {return [dict get $rule Gat_b]}
    return [expr {[dict get [resistor_head $kind] side] + [dict get [resistor_head $other] side] + [implant_space]}]
}

# Metal1 of a segment's head at its bottom or top end
proc mast::layout::head_metal {item end} {
    set head [dict get $item head]
    set x0 [expr {[dict get $item x] + [dict get $head metal_side]}]
    set x1 [expr {[dict get $item x] + [dict get $item w] - [dict get $head metal_side]}]
    if {$end eq "bottom"} {
        set y [dict get $item y]
        return [list $x0 [expr {$y - [dict get $head metal_out]}] $x1 [expr {$y - [dict get $head metal_in]}]]
    }
    set y [expr {[dict get $item y] + [dict get $item l]}]
    return [list $x0 [expr {$y + [dict get $head metal_in]}] $x1 [expr {$y + [dict get $head metal_out]}]]
}

proc mast::layout::union {box other} {
    lassign $box x0 y0 x1 y1
    lassign $other a0 b0 a1 b1
    return [list [expr {min($x0, $a0)}] [expr {min($y0, $b0)}] [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
}

# via stack pad beyond a head, as wide as its Metal1 and tall enough for a via and Mn.d
proc mast::layout::stack_pad {metal end} {
    variable rule
    variable style
    lassign $metal x0 y0 x1 y1
    set least [expr {max([dict get $rule V1_a] + 2 * [dict get $rule V1_c1] + 10, \
        [dict get $rule Vn_a] + 2 * [dict get $rule Vn_c1] + 10, [dict get $style track])}]
    set grid [dict get $rule grid]
    set height [expr {max($least, $grid * int(ceil(double([dict get $rule Mn_d]) / ($x1 - $x0) / $grid)))}]
    if {$end eq "bottom"} {return [list $x0 [expr {$y0 - $height}] $x1 $y0]}
    return [list $x0 $y1 $x1 [expr {$y1 + $height}]]
}

# a chain as a meander of upright segments from the lower left: bands of segments side by side,
# each band joined to its neighbours by Metal1 straps at alternating ends; bands stack upwards,
# and every second band runs from right to left, so that a band of an odd count ends at its top
# above the start of the next
proc mast::layout::meander {segments per_band} {
    variable rule
    set space [implant_space]
    set items {}
    set x 0
    set y 0
    set count [llength $segments]
    for {set first 0} {$first < $count} {incr first $per_band} {
        set band [lrange $segments $first [expr {$first + $per_band - 1}]]
        set leftwards [expr {($first / $per_band) % 2}]
        set height 0
        set previous {}
        foreach segment $band {
            set end [dict get $segment head end]
            set height [expr {max($height, [dict get $segment l] + 2 * $end)}]
            if {$previous ne ""} {
                set gap [segment_gap [dict get $previous kind] [dict get $segment kind]]
                if {$leftwards} {
                    set x [expr {$x - [dict get $segment w] - $gap}]
                } else {
                    set x [expr {$x + [dict get $previous w] + $gap}]
                }
            }
            lappend items [dict replace $segment x $x y [expr {$y + $end}]]
            set previous $segment
        }
        set y [expr {$y + $height + $space}]
    }

    # straps, and the free ends of the first and last segment
    set straps {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set item [lindex $items $k]
        set next [lindex $items $k+1]
        if {$k % $per_band == $per_band - 1} {
            lappend straps [union [head_metal $item top] [head_metal $next bottom]]
        } else {
            set end [expr {$k % $per_band % 2 ? "bottom" : "top"}]
            lappend straps [union [head_metal $item $end] [head_metal $next $end]]
        }
    }
    set last [expr {($count - 1) % $per_band % 2 ? "bottom" : "top"}]
    set ends [list [list [lindex $items 0] bottom] [list [lindex $items end] $last]]
    set pads {}
    foreach entry $ends {
        lassign $entry item end
        set metal [head_metal $item $end]
        lappend pads [list $metal [stack_pad $metal $end] $end]
    }

    # a second pad level with the first would meet the first's Metal4 line: it moves out by a pad
    lassign $pads start stop
    lassign [lindex $start 1] - s0 - s1
    lassign [lindex $stop 1] - t0 - t1
    set clearance [dict get $rule Mn_b]
    if {$t0 < $s1 + $clearance && $s0 < $t1 + $clearance} {
        lassign $stop metal pad end
        set shift [expr {($t1 - $t0 + $clearance) * ($end eq "bottom" ? -1 : 1)}]
        lassign $pad x0 y0 x1 y1
        set pad [list $x0 [expr {$y0 + $shift}] $x1 [expr {$y1 + $shift}]]
        lset pads 1 [list [union $metal $pad] $pad $end]
    }

    set box [segment_extent [lindex $items 0]]
    foreach item $items {set box [union $box [segment_extent $item]]}
    foreach pad $pads {set box [union $box [lindex $pad 1]]}
    return [dict create items $items straps $straps pads $pads box $box]
}

# the band count that gives the smallest cell beside blocks of the given right edge and height
proc mast::layout::fit_meander {segments left height} {
    set count [llength $segments]
    set best {}
    set candidates [list $count]
    for {set per_band 1} {$per_band < $count} {incr per_band 2} {lappend candidates $per_band}
    foreach per_band $candidates {
        set drawn [meander $segments $per_band]
        lassign [dict get $drawn box] x0 y0 x1 y1
        set area [expr {double($left + $x1 - $x0) * max($height, $y1 - $y0)}]
        if {$best eq "" || $area < [lindex $best 0]} {set best [list $area $drawn]}
    }
    return [lindex $best 1]
}

# a meander with its lower left at x, y: PCells, straps and a via stack up to Metal4 at each end
proc mast::layout::place_meander {drawn x y} {
    lassign [dict get $drawn box] x0 y0
    set dx [expr {$x - $x0}]
    set dy [expr {$y - $y0}]
    foreach item [dict get $drawn items] {
        place_segment [dict replace $item x [expr {[dict get $item x] + $dx}] y [expr {[dict get $item y] + $dy}]]
    }
    foreach strap [dict get $drawn straps] {shape Metal1.drawing {*}[moved $strap $dx $dy]}
    set result {}
    foreach entry [dict get $drawn pads] {
        lassign $entry metal pad
        set pad [moved $pad $dx $dy]
        end_stack [moved $metal $dx $dy] $pad
        lappend result $pad
    }
    return [list $result [moved [dict get $drawn box] $dx $dy]]
}

# an upright segment's PCell, its body's lower left at x, y
proc mast::layout::place_segment {item} {
    variable placements
    set head [dict get $item head]
    set width [dict get $item w]
    set length [dict get $item l]
    set poly [dict get $head poly]
    set side [dict get $head metal_side]
    set out [dict get $head metal_out]
    lappend placements [list [dict get $item name] [dict get $item kind] [dict create w [microns $width] l [microns $length]] \
        [dict get $item x] [dict get $item y] 0 \
        [list PolyRes.drawing [list 0 0 $width $length] GatPoly.drawing [list 0 -$poly $width [expr {$length + $poly}]] \
            Metal1.drawing [list $side -$out [expr {$width - $side}] [expr {$length + $out}]]]]
}

# a head's Metal1 run out to its pad, and vias up to Metal3 there
proc mast::layout::end_stack {metal pad} {
    shape Metal1.drawing {*}[union $metal $pad]
    via1 {*}$pad
    shape Metal2.drawing {*}$pad
    via2 {*}$pad
    shape Metal3.drawing {*}$pad
}

# rows of segments in the free slots right of the tiers, each slot {x0 x1 y0 y1 floor}: a chain
# fills a slot from the left and goes on in the next slot up, and another chain follows in the
# same row; every row is a chain of its own whose two ends reach the spine
proc mast::layout::fill_slots {meanders slots} {
    set rows {}
    set slot 0
    set previous {}
    foreach meander $meanders {
        set rest [dict get $meander segments]
        while {[llength $rest]} {
            if {$slot >= [llength $slots]} {return {}}
            lassign [lindex $slots $slot] x0 x1 y0 y1 floor
            set items {}
            set last $previous
            foreach segment $rest {
                set head [dict get $segment head]
                if {[dict get $segment l] + 2 * [dict get $head end] > $y1 - $y0} break
                if {$last eq ""} {
                    set x [expr {$x0 + [dict get $head side]}]
                } else {
                    set x [expr {[dict get $last x] + [dict get $last w] + [segment_gap [dict get $last kind] [dict get $segment kind]]}]
                }
                if {$x + [dict get $segment w] + [dict get $head side] > $x1} break
                set last [dict replace $segment x $x]
                lappend items $last
            }

            # a row that the chain leaves ends at its top where it can, so that its two ends
            # take one pad below it and one above
            if {[llength $items] < [llength $rest] && [llength $items] > 1 && [llength $items] % 2 == 0} {
                set items [lrange $items 0 end-1]
            }
            if {![llength $items]} {
                incr slot
                set previous {}
                continue
            }
            set height 0
            foreach item $items {
                set height [expr {max($height, [dict get $item l] + 2 * [dict get $item head end])}]
            }
            set base [expr {$y0 + [snap [expr {($y1 - $y0 - $height) / 2.0}]]}]
            set items [lmap item $items {dict replace $item y [expr {$base + [dict get $item head end]}]}]
            lappend rows [dict create floor $floor items $items]
            set rest [lrange $rest [llength $items] end]
            set previous [lindex $items end]
            if {[llength $rest]} {
                incr slot
                set previous {}
            }
        }
    }
    return $rows
}

# straps of a row from the left, with its two ends as {net end metal window}; a row enters its
# first segment from below
proc mast::layout::row_links {row} {
    set items [dict get $row items]
    set floor [dict get $row floor]
    set straps {}
    for {set k 0} {$k < [llength $items] - 1} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        lappend straps [union [head_metal [lindex $items $k] $end] [head_metal [lindex $items $k+1] $end]]
    }
    set first [lindex $items 0]
    set last [lindex $items end]
    set exit [expr {([llength $items] - 1) % 2 ? "bottom" : "top"}]
    set ends [list [list [dict get $first from] bottom [head_metal $first bottom] $floor] \
        [list [dict get $last to] $exit [head_metal $last $exit] [expr {$exit eq "top" ? $floor + 1 : $floor}]]]
    return [list $straps $ends]
}

# pads of the row ends in the windows between the tiers, window w lying below tier w: the ends
# of the row above take levels down from its top and those of the row below levels up from its
# bottom; the windows below the first tier and above the last have no bound outwards
proc mast::layout::end_pads {ends floors} {
    variable rule
    set pitch_space [dict get $rule Mn_b]
    set margin [dict get $rule M1_b]
    set last [llength $floors]
    set above {}
    set below {}
    set result {}
    foreach entry $ends {
        lassign $entry net end metal window
        lassign [stack_pad $metal $end] x0 y0 x1 y1
        set height [expr {$y1 - $y0}]
        if {$end eq "bottom"} {
            set top [expr {$window == 0 ? [lindex $floors 0 0] : [lindex $floors $window 0] - $margin}]
            set level [expr {[dict exists $above $window] ? [dict get $above $window] : $top}]
            set pad [list $x0 [expr {$level - $height}] $x1 $level]
            dict set above $window [expr {$level - $height - $pitch_space}]
        } else {
            set bottom [expr {$window == $last ? [lindex $floors end 1] : [lindex $floors $window-1 1] + $margin}]
            set level [expr {[dict exists $below $window] ? [dict get $below $window] : $bottom}]
            set pad [list $x0 $level $x1 [expr {$level + $height}]]
            dict set below $window [expr {$level + $height + $pitch_space}]
        }
        lappend result [list $net $metal $pad]
    }

    # the pads of an inner window must fit between its tiers and keep Mn.b from each other
    for {set window 1} {$window < $last} {incr window} {
        set low [expr {[lindex $floors $window-1 1] + $margin}]
        set high [expr {[lindex $floors $window 0] - $margin}]
        if {[dict exists $above $window]} {set high [expr {[dict get $above $window] + $pitch_space}]}
        if {[dict exists $below $window]} {set low [expr {[dict get $below $window] - $pitch_space}]}
        if {$high - $low < ([dict exists $above $window] && [dict exists $below $window] ? $pitch_space : 0)} {return {}}
        if {$high < [lindex $floors $window-1 1] + $margin || $low > [lindex $floors $window 0] - $margin} {return {}}
    }
    return $result
}

# track counts with one more for each chain end
proc mast::layout::counted {count ends} {
    foreach net $ends {dict incr count $net}
    return $count
}

# Metal3 columns for the nets with more than one track or end, and the x after them; they may
# stand over the blocks, since every track has a height of its own
proc mast::layout::spine {count right} {
    variable style
    set widths {}
    set total 0
    dict for {net number} $count {
        if {$number < 2} continue
        set width [dict get $style [expr {[track_width $net] > [dict get $style track] ? "wide_column" : "column"}]]
        dict set widths $net $width
        set total [expr {$total + $width + [dict get $style column_space]}]
    }
    set x [expr {$right + [dict get $style spine_gap]}]
    if {[dict get $style spine_inside] && $total <= $right} {set x [expr {$right - $total}]}
    set columns {}
    dict for {net width} $widths {
        dict set columns $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + [dict get $style column_space]}]
    }
    return [list $columns $x]
}

proc mast::layout::spine_left {columns right} {
    set left $right
    dict for {net span} $columns {set left [expr {min($left, [lindex $span 0])}]}
    return $left
}

proc mast::layout::segment_extent {item} {
    set side [dict get $item head side]
    set end [dict get $item head end]
    return [list [expr {[dict get $item x] - $side}] [expr {[dict get $item y] - $end}] \
        [expr {[dict get $item x] + [dict get $item w] + $side}] [expr {[dict get $item y] + [dict get $item l] + $end}]]
}

# floorplan and routing
proc mast::layout::plan {netlist} {
    variable tiers
    variable chains
    variable rule
    variable style
    variable ports
    variable devices
    variable tracks {}
    variable pads {}
    variable shapes {}
    variable placements {}
    variable texts {}
    variable frames {}
    set found [dict get $netlist devices]

    foreach {block well} [concat {*}$tiers $chains] {
        foreach {pattern kind home} $devices {
            if {$home ne $block} continue
            foreach name [names $found $pattern] {
                if {[dict get $found $name b] ne $well} {
                    mast::fail 2 "$name has its bulk on [dict get $found $name b], but its ring and well are $well"
                }
            }
        }
    }

    set y 0
    set right 0
    set index 0
    set floors {}
    foreach tier $tiers {
        set blocks [tier_blocks $tier $found]
        if {![llength $blocks]} continue
        set top [tier $index $blocks $y]
        lappend floors [list $y $top [dict get [lindex $blocks end] x1]]
        set y [expr {$top + [dict get $style tier_gap]}]
        set right [expr {max($right, [dict get [lindex $blocks end] x1])}]
        incr index
    }
    set height [expr {$y - [dict get $style tier_gap]}]

    # resistor chains in series order
    set meanders {}
    set heads {}
    foreach {block bulk} $chains {
        set present {}
        foreach {pattern kind home} $devices {
            if {$home eq $block} {lappend present {*}[names $found $pattern]}
        }
        if {![llength $present]} continue
        set chain [chain_order $present $found]
        set segments {}
        foreach name [dict get $chain order] from [lrange [dict get $chain nets] 0 end-1] to [lrange [dict get $chain nets] 1 end] {
            set device [dict get $found $name]
            set kind [dict get $device kind]
            if {![dict exists $heads $kind]} {dict set heads $kind [resistor_head $kind]}
            lappend segments [dict create name $name kind $kind w [finger_width $name $device] l [gate_length $name $device] \
                from $from to $to head [dict get $heads $kind]]
        }
        lappend meanders [dict replace $chain segments $segments]
    }

    # spine: a Metal3 column for each net with more than one track or chain end
    set count {}
    dict for {key track} $tracks {dict incr count [dict get $track net]}
    foreach port $ports {
        if {![dict exists $count $port] && $port ni [concat {*}[lmap meander $meanders {dict get $meander nets}]]} {
            mast::fail 3 "port $port reaches no device"
        }
    }

    # the chains fill the free slots right of the narrower tiers, left of the spine, in rows whose
    # ends count towards the spine; the spine then changes, so the rows are fitted again until
    # their ends stay the same
    set gap [dict get $style chain_gap]
    set ends [concat {*}[lmap meander $meanders {list [dict get $meander start] [dict get $meander stop]}]]
    set rows {}
    set landings {}
    if {[llength $meanders]} {
        set assumed $ends
        for {set attempt 0} {$attempt < 4} {incr attempt} {
            lassign [spine [counted $count $assumed] $right] columns x
            set limit [expr {min($right, [spine_left $columns $right]) - $gap}]
            set slots {}
            set number 0
            foreach floor $floors {
                lassign $floor y0 y1 edge
                lappend slots [list [expr {$edge + $gap}] $limit $y0 $y1 $number]
                incr number
            }
            set rows [fill_slots $meanders $slots]
            if {![llength $rows]} break
            set row_ends {}
            foreach row $rows {lappend row_ends {*}[lmap end [lindex [row_links $row] 1] {lindex $end 0}]}
            if {[lsort $row_ends] eq [lsort $assumed]} {
                set all {}
                foreach row $rows {lappend all {*}[lindex [row_links $row] 1]}
                set landings [end_pads $all $floors]
                break
            }
            set assumed $row_ends
            set rows {}
        }
    }
    if {[llength $landings]} {
        set ends $assumed
    } else {
        set rows {}
    }
    lassign [spine [counted $count $ends] $right] columns x

    # ends on Metal4 to their columns
    set bridges {}
    set links {}
    foreach row $rows {
        lassign [row_links $row] straps
        foreach item [dict get $row items] {
            place_segment $item
            lappend frames [segment_extent $item]
        }
        foreach strap $straps {shape Metal1.drawing {*}$strap}
    }
    foreach entry $landings {
        lassign $entry net metal pad
        end_stack $metal $pad
        lappend frames $pad
        lappend links $net $pad
    }

    # with no room in the slots, each chain is a meander beside the blocks and the spine; the
    # Metal4 of a later one passes over the pads of the earlier ones, so it moves up until its
    # pads are clear of theirs
    if {![llength $rows]} {
        set left [expr {max($right, $x) + $gap}]
        set clearance [dict get $rule Mn_b]
        set taken {}
        foreach meander $meanders {
            set drawn [fit_meander [dict get $meander segments] $left $height]
            set bottom [lindex [dict get $drawn box] 1]
            set lift 0
            set moved 1
            while {$moved} {
                set moved 0
                foreach entry [dict get $drawn pads] {
                    lassign [lindex $entry 1] - y0 - y1
                    set y0 [expr {$y0 - $bottom + $lift}]
                    set y1 [expr {$y1 - $bottom + $lift}]
                    foreach span $taken {
                        lassign $span low high
                        if {$y0 < $high + $clearance && $low < $y1 + $clearance} {
                            set lift [expr {$lift + $high + $clearance - $y0}]
                            set moved 1
                        }
                    }
                }
            }
            lassign [place_meander $drawn $left $lift] stacks box
            lappend frames $box
            foreach net [list [dict get $meander start] [dict get $meander stop]] pad $stacks {
                lappend links $net $pad
                lappend taken [list [lindex $pad 1] [lindex $pad 3]]
            }
            set left [expr {[lindex $box 2] + $gap}]
        }
    }
    set half [expr {[dict get $style track] / 2}]
    foreach {net pad} $links {
        if {![dict exists $columns $net]} {mast::fail 3 "$net at an end of a resistor chain reaches no track"}
        lassign [dict get $columns $net] c0 c1
        lassign $pad x0 y0 x1 y1
        set middle [snap [expr {($y0 + $y1) / 2.0}]]
        set low [expr {$middle - $half}]
        set high [expr {$middle + $half}]
        shape Metal4.drawing [expr {min($c0, $x0)}] $low [expr {max($c1, $x1)}] $high
        via2 $c0 $low $c1 $high Via3.drawing
        via2 $x0 $low $x1 $high Via3.drawing
        dict lappend bridges $net [list $low $high]
    }

    dict for {net span} $columns {
        lassign $span x0 x1
        set low {}
        set high {}
        if {[dict exists $bridges $net]} {
            foreach bridge [dict get $bridges $net] {
                lassign $bridge y0 y1
                set low [expr {$low eq "" ? $y0 : min($low, $y0)}]
                set high [expr {$high eq "" ? $y1 : max($high, $y1)}]
            }
        }
        dict for {key track} $tracks {
            if {[dict get $track net] ne $net} continue
            set y0 [dict get $track y0]
            set y1 [dict get $track y1]
            via2 $x0 $y0 $x1 $y1
            touch $key $x0 $x1
            set low [expr {$low eq "" ? $y0 : min($low, $y0)}]
            set high [expr {$high eq "" ? $y1 : max($high, $y1)}]
        }
        shape Metal3.drawing $x0 $low $x1 $high
    }

    # Metal2 tracks, a pin on the first track of each port and a label on every net
    set end [dict get $style track_end]
    set named {}
    dict for {key track} $tracks {
        dict with track {
            set x0 [expr {$x0 - $end}]
            if {![dict exists $columns $net] || $x1 != [lindex [dict get $columns $net] 1]} {set x1 [expr {$x1 + $end}]}
            shape Metal2.drawing $x0 $y0 $x1 $y1
            if {$net ni $named} {
                lappend named $net
                if {$net in $ports} {shape Metal2.pin $x0 $y0 $x1 $y1}
                lappend texts [list Metal2.text $net [snap [expr {($x0 + $x1) / 2.0}]] [expr {($y0 + $y1) / 2}]]
            }
        }
    }
}

proc mast::layout::extent {} {
    variable shapes
    variable frames
    lassign [lindex $shapes 0] - left bottom right top
    foreach item [concat $shapes [lmap frame $frames {linsert $frame 0 frame}]] {
        lassign $item - x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

# KLayout script

proc mast::layout::python_dict {values} {
    set pairs {}
    dict for {key value} $values {lappend pairs "'$key': '$value'"}
    return "{[join $pairs {, }]}"
}

# a new layout with the top cell and the kit's layers of a KLayout script
proc mast::layout::script_head {cell layers} {
    set lines {}
    lappend lines "layout = pya.Layout()" "layout.dbu = 0.001" "layout.technology_name = 'sg13g2'"
    lappend lines "top = layout.create_cell('$cell')"
    lappend lines "layers = {}"
    dict for {name source} $layers {
        lassign $source number datatype
        lappend lines "layers\['$name'\] = layout.layer($number, $datatype)"
    }
    return $lines
}

# boxes, labels and the write of a KLayout script
proc mast::layout::script_tail {gds} {
    variable shapes
    variable texts
    set lines {}
    foreach item $shapes {
        lassign $item layer x0 y0 x1 y1
        lappend lines "    ('$layer', $x0, $y0, $x1, $y1),"
    }
    lappend lines "\]"
    lappend lines "for name, x0, y0, x1, y1 in boxes:" "    top.shapes(layers\[name\]).insert(pya.Box(x0, y0, x1, y1))" ""
    foreach item $texts {
        lassign $item layer text x y
        lappend lines "top.shapes(layers\['$layer'\]).insert(pya.Text('$text', pya.Trans(pya.Trans.R0, $x, $y)))"
    }
    lappend lines "" "options = pya.SaveLayoutOptions()" "options.format = 'GDS2'" "layout.write('$gds', options)"
    return $lines
}

proc mast::layout::script {cell gds layers} {
    variable shapes
    variable placements
    variable texts
    set lines {}
    lappend lines "import pya" ""
    lappend lines "if pya.Library.library_by_name('SG13_dev') is None:"
    lappend lines "    raise RuntimeError('the SG13_dev PCell library is not loaded')"
    lappend lines {*}[script_head $cell $layers]
    lappend lines "holders = {}" ""
    lappend lines "def device(holder, kind, params, x, y, turn, wanted):"
    lappend lines "    pcell = layout.create_cell(kind, 'SG13_dev', params)"
    lappend lines "    if pcell is None:"
    lappend lines "        raise RuntimeError('no PCell ' + kind)"
    lappend lines "    # the routing follows the kit's geometry, so check it"
    lappend lines "    for name, box in wanted:"
    lappend lines "        drawn = pcell.bbox_per_layer(layers\[name\])"
    lappend lines "        if drawn != pya.Box(*box):"
    lappend lines "            raise RuntimeError('%s: %s of the PCell is %s, not %s' % (holder, name, drawn, pya.Box(*box)))"
    lappend lines "    if holder not in holders:"
    lappend lines "        holders\[holder\] = layout.create_cell('${cell}_' + holder)"
    lappend lines "        top.insert(pya.CellInstArray(holders\[holder\].cell_index(), pya.Trans()))"
    lappend lines "    holders\[holder\].insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(turn, False, x, y)))" ""
    lappend lines "devices = \["
    foreach item $placements {
        lassign $item holder kind params x y turn wanted
        set boxes {}
        foreach {layer box} $wanted {lappend boxes "('$layer', ([join $box {, }]))"}
        lappend lines "    ('$holder', '$kind', [python_dict $params], $x, $y, $turn, \[[join $boxes {, }]\]),"
    }
    lappend lines "\]"
    lappend lines "for entry in devices:" "    device(*entry)" ""
    lappend lines "boxes = \["
    return [join [concat $lines [script_tail $gds]] \n]\n
}

proc mast::layout::microns {nm} {
    set text [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
    return ${text}u
}

# KLayout with the kit's PCells
#
# The kit's PCell library writes each preprocessed module to the temporary folder under a fixed
# name and deletes it after loading, so runs that share a folder lose each other's files. Each
# run therefore gets a fresh TMPDIR of its own, whatever the caller's TMPDIR is.
proc mast::layout::klayout {kit script_path} {
    if {![llength [auto_execok klayout]]} {mast::fail 2 "klayout is not on PATH"}
    set scratch [private_folder]
    try {
        set status [catch {
            exec env KLAYOUT_PATH=[file join $kit libs.tech klayout] TMPDIR=$scratch klayout -zz -r $script_path 2>@1
        } output]
    } finally {
        file delete -force $scratch
    }
    if {$status || [regexp -line {^(ERROR|Traceback)} $output]} {
        mast::fail 2 "klayout failed on $script_path: [string range [string trim $output] 0 2000]"
    }
    return $output
}

# an empty folder under build/tmp that no other run uses
proc mast::layout::private_folder {} {
    set base [mast::build_dir tmp]
    file mkdir $base
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set path [file join $base klayout-[pid]-[clock clicks]-$attempt]
        if {[catch {exec mkdir $path}]} continue
        return $path
    }
    mast::fail 2 "no private temporary folder could be made under $base"
}

# script that writes path.part
proc mast::layout::run_script {kit path text} {
    set script_path [mast::build_dir layout [file rootname [file tail $path]].py]
    mast::write_file $script_path $text
    file mkdir [file dirname $path]
    file delete $path.part
    try {
        klayout $kit $script_path
    } on error {message options} {
        file delete $path.part
        return -options $options $message
    }
    if {![file exists $path.part]} {mast::fail 2 "klayout wrote no $path.part from $script_path"}
}

# resistor bodies

# lines between two patterns
proc mast::layout::section {text start stop} {
    set result {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [regexp -nocase $start $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase $stop $line]} {
            break
        }
        if {$inside} {lappend result $line}
    }
    return [join $result \n]
}

# models of the resistor kinds at the typical corner
proc mast::layout::resistor_models {kit} {
    variable resistor_kinds
    set folder [file join $kit libs.tech ngspice models]
    set corners [mast::read_file [file join $folder cornerRES.lib] "kit resistor corners"]
    set models [mast::read_file [file join $folder resistors_mod.lib] "kit resistor models"]
    set typical [section $corners {^\.lib\s+res_typ\s*$} {^\.endl}]
    set result {}
    foreach kind $resistor_kinds {
        if {![regexp -nocase -line "^\\s*\\.param\\s+rsh_$kind\\s*=\\s*(\[0-9.eE+-\]+)\\s*\$" $typical -> sheet]} {
            mast::fail 2 "cornerRES.lib gives no rsh_$kind for res_typ"
        }
        set body [section $models "^\\.subckt\\s+$kind\\s" {^\.ends}]
        foreach {key pattern} {
            offset {weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)}
            end {rzspec\s*=\s*([0-9.eE+-]+)}
            model_offset {\mxw\s*=\s*([0-9.eE+-]+)}
        } {
            if {![regexp -nocase $pattern $body -> value]} {mast::fail 2 "resistors_mod.lib: $kind has no $key term"}
            set $key $value
        }

        # the model's xw is in um, the subcircuit's offset in m (an op of one segment agrees)
        dict set result $kind [dict create sheet $sheet width_offset [expr {round(($offset + $model_offset * 1e-6) * 1e9)}] \
            end $end]
    }
    return $result
}

# resistance of one body, w and l in nm
proc mast::layout::resistor_ohms {model width length} {
    return [expr {[dict get $model sheet] * double($length) / ($width + [dict get $model width_offset]) \
        + 2 * [dict get $model end] / ($width * 1e-9)}]
}

# schematic resistors, named like their holder cells
proc mast::layout::resistors {devices cell} {
    variable resistor_kinds
    set result {}
    foreach name [lsort -dictionary [dict keys $devices]] {
        set device [dict get $devices $name]
        if {[dict get $device kind] ni $resistor_kinds} continue
        dict set result ${cell}_$name [dict create kind [dict get $device kind] w [dict get $device w] l [dict get $device l]]
    }
    return $result
}

# PolyRes bodies of a GDS by holder cell
proc mast::layout::drawn_resistors {kit gds layers} {
    lassign [dict get $layers PolyRes.drawing] number datatype
    set lines {}
    lappend lines "import pya" ""
    lappend lines "layout = pya.Layout()" "layout.read('$gds')"
    lappend lines "tops = layout.top_cells()"
    lappend lines "if len(tops) != 1:" "    raise RuntimeError('%d top cells' % len(tops))"
    lappend lines "top = tops\[0\]"
    lappend lines "body = layout.find_layer($number, $datatype)"
    lappend lines "if body is not None:"
    lappend lines "    shapes = top.begin_shapes_rec(body)"
    lappend lines "    while not shapes.at_end():"
    lappend lines "        path = shapes.path()"
    lappend lines "        holder = path\[-2\].inst().cell.name if len(path) > 1 else top.name"
    lappend lines "        box = shapes.shape().polygon.transformed(shapes.trans())"
    lappend lines "        if not box.is_box():"
    lappend lines "            raise RuntimeError('a PolyRes body in %s is no rectangle' % holder)"
    lappend lines "        box = box.bbox()"
    lappend lines "        print('body %s %d %d' % (holder, min(box.width(), box.height()), max(box.width(), box.height())))"
    lappend lines "        shapes.next()"
    set script_path [mast::build_dir layout [file rootname [file tail $gds]]_resistors.py]
    mast::write_file $script_path [join $lines \n]\n
    set drawn {}
    foreach line [split [klayout $kit $script_path] \n] {
        if {[regexp {^body (\S+) (\d+) (\d+)$} $line -> holder width length]} {
            lappend drawn [list $holder $width $length]
        }
    }
    return $drawn
}

# drawn bodies against the schematic
proc mast::layout::check_resistors {drawn schematic models} {
    variable resistor_tolerance
    set faults {}
    set bodies {}
    foreach entry $drawn {
        if {[llength $entry] != 3} {mast::fail 2 "resistor check: garbled body '$entry'"}
        lassign $entry name width length
        foreach value [list $width $length] {
            if {![string is double -strict $value] || $value <= 0} {
                mast::fail 2 "resistor check: garbled body '$entry'"
            }
        }
        if {[dict exists $bodies $name]} {
            lappend faults "$name is drawn twice"
        } elseif {![dict exists $schematic $name]} {
            lappend faults "$name is drawn but not in the schematic"
        }
        dict set bodies $name [list $width $length]
    }
    set rows {}
    dict for {name sizes} $schematic {
        foreach key {w l} {
            if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]] || [dict get $sizes $key] <= 0} {
                mast::fail 2 "resistor check: garbled schematic entry $name '$sizes'"
            }
        }
        if {![dict exists $sizes kind] || ![dict exists $models [dict get $sizes kind]]} {
            mast::fail 2 "resistor check: garbled schematic entry $name '$sizes'"
        }
        set model [dict get $models [dict get $sizes kind]]
        if {![dict exists $bodies $name]} {
            lappend faults "$name has no drawn body"
            continue
        }
        lassign [dict get $bodies $name] width length
        set wanted_width [dict get $sizes w]
        set wanted_length [dict get $sizes l]
        set squares [expr {double($length) / $width}]
        set wanted_squares [expr {double($wanted_length) / $wanted_width}]
        foreach {what value wanted} [list w $width $wanted_width l $length $wanted_length squares $squares $wanted_squares] {
            set error [expr {abs($value - $wanted) / double($wanted)}]
            if {$error > $resistor_tolerance} {
                lappend faults [format "%s: %s is %.4g drawn against %.4g in the schematic (%.2f %%)" \
                    $name $what $value $wanted [expr {100 * $error}]]
            }
        }
        lappend rows [list $name [dict get $sizes kind] $width $length $squares [resistor_ohms $model $width $length] \
            $wanted_width $wanted_length $wanted_squares [resistor_ohms $model $wanted_width $wanted_length]]
    }
    if {[llength $faults]} {
        mast::fail 3 "resistor check, tolerance [expr {100 * $resistor_tolerance}] %: [join $faults {; }]"
    }
    return $rows
}

proc mast::layout::report_resistors {rows} {
    puts [format "%-16s %-5s %8s %8s %8s %9s   %s" resistor kind "w um" "l um" squares ohms "schematic w, l, squares, ohms"]
    foreach row $rows {
        lassign $row name kind width length squares ohms wanted_width wanted_length wanted_squares wanted_ohms
        puts [format "%-16s %-5s %8.3f %8.3f %8.2f %9.1f   %.3f %.3f %.2f %.1f" $name $kind [expr {$width / 1000.0}] \
            [expr {$length / 1000.0}] $squares $ohms [expr {$wanted_width / 1000.0}] [expr {$wanted_length / 1000.0}] \
            $wanted_squares $wanted_ohms]
    }
}

# top cell

# instances of the top subcircuit
proc mast::layout::parse_top {path cell} {
    variable top_ports
    variable top_children
    set file [file tail $path]
    set circuits [subcircuits $path]
    if {![dict exists $circuits $cell]} {mast::fail 2 "$file: no .subckt $cell"}
    set subcircuit_ports [dict get $circuits $cell ports]
    foreach port $top_ports {
        if {$port ni $subcircuit_ports} {mast::fail 2 "$file: port '$port' is missing from .subckt $cell"}
    }
    set instances {}
    foreach entry [dict get $circuits $cell lines] {
        lassign $entry where line
        set words [regexp -all -inline {\S+} $line]
        set child [lindex $words end]
        if {![string match -nocase x* [lindex $words 0]] || $child ni $top_children} {
            mast::fail 2 "$where: cannot read '$line' (wanted an instance of [join $top_children { or }])"
        }
        if {[dict exists $instances $child]} {mast::fail 2 "$where: a second instance of $child"}
        if {![dict exists $circuits $child]} {mast::fail 2 "$file: no .subckt $child for '$line'"}
        set child_ports [dict get $circuits $child ports]
        set nets [lrange $words 1 end-1]
        if {[llength $nets] != [llength $child_ports]} {
            mast::fail 2 "$where: [llength $nets] nets for the [llength $child_ports] ports of $child"
        }
        set map {}
        foreach port $child_ports net $nets {dict set map $port $net}
        dict set instances $child $map
    }
    foreach child $top_children {
        if {![dict exists $instances $child]} {mast::fail 2 "$file: .subckt $cell has no instance of $child"}
    }
    return [dict create ports $subcircuit_ports instances $instances circuits $circuits]
}

# box and port pins of each cell's GDS
proc mast::layout::child_pins {kit folder layers} {
    variable top_children
    lassign [dict get $layers Metal2.pin] pin_number pin_datatype
    lassign [dict get $layers Metal2.text] text_number text_datatype
    set lines {}
    lappend lines "import pya" ""
    foreach child $top_children {
        set path [file join $folder $child.gds]
        if {![file readable $path]} {mast::fail 2 "$path is missing (mast layout -cell $child writes it)"}
        lappend lines "layout = pya.Layout()" "layout.read('$path')"
        lappend lines "cell = layout.cell('$child')"
        lappend lines "if cell is None or len(layout.top_cells()) != 1 or layout.top_cell().name != '$child':"
        lappend lines "    raise RuntimeError('$path has no single top cell $child')"
        lappend lines "box = cell.bbox()"
        lappend lines "print('box $child %d %d %d %d' % (box.left, box.bottom, box.right, box.top))"
        lappend lines "pins = pya.Region(cell.shapes(layout.layer($pin_number, $pin_datatype)))"
        lappend lines "for shape in cell.shapes(layout.layer($text_number, $text_datatype)).each():"
        lappend lines "    if not shape.is_text():"
        lappend lines "        continue"
        lappend lines "    spot = pya.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)"
        lappend lines "    for pin in pins.interacting(pya.Region(spot)).each():"
        lappend lines "        box = pin.bbox()"
        lappend lines "        print('pin $child %s %d %d %d %d' % (shape.text.string, box.left, box.bottom, box.right, box.top))"
        lappend lines ""
    }
    set script_path [mast::build_dir layout line_driver_pins.py]
    mast::write_file $script_path [join $lines \n]\n
    set result {}
    foreach line [split [klayout $kit $script_path] \n] {
        if {[regexp {^box (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> child x0 y0 x1 y1]} {
            dict set result $child box [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^pin (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> child name x0 y0 x1 y1]} {
            dict set result $child pins $name [list $x0 $y0 $x1 $y1]
        }
    }
    return $result
}

proc mast::layout::moved {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# the cells side by side with their bottoms level; each net they share runs from the left
# cell's pin on Metal2 to a Metal3 column in the gap, and from there on Metal4 to a via stack
# beside the right cell, which reaches its pin on Metal2
proc mast::layout::top_plan {netlist found} {
    variable style
    variable rule
    variable top_children
    variable top_ports
    variable shapes {}
    variable texts {}
    lassign $top_children left right
    lassign [dict get $found $left box] left_x0 left_y0 left_x1 left_y1
    lassign [dict get $found $right box] right_x0 right_y0 right_x1 right_y1

    # pins by top net
    set pins {}
    foreach child $top_children {
        dict for {port net} [dict get $netlist instances $child] {
            if {![dict exists $found $child pins $port]} {mast::fail 2 "$child.gds has no pin $port"}
            dict set pins $child $net [dict get $found $child pins $port]
        }
    }
    set shared {}
    foreach net [dict keys [dict get $pins $left]] {
        if {[dict exists $pins $right $net]} {lappend shared $net}
    }

    set column [dict get $style column]
    set space [dict get $style column_space]
    set x [expr {$left_x1 + 2 * $space}]
    set columns {}
    foreach net $shared {
        dict set columns $net $x
        set x [expr {$x + $column + $space}]
    }
    set stack $x

    # the Metal3 pad of a stack takes the height of its track, and its width gives it Mn.d
    set pad $column
    foreach net $shared {
        lassign [dict get $pins $right $net] - q_y0 - q_y1
        set pad [expr {max($pad, [snap [expr {double([dict get $rule Mn_d]) / ($q_y1 - $q_y0) + [dict get $rule grid] - 1}]])}]
    }
    set gap [expr {max([dict get $style cell_gap], $stack + $pad + 2 * $space - $left_x1)}]
    set dx [expr {$left_x1 + $gap - $right_x0}]
    set dy [expr {$left_y0 - $right_y0}]
    set offsets [dict create $left {0 0} $right [list $dx $dy]]
    dict set pins $right [dict map {net box} [dict get $pins $right] {moved $box $dx $dy}]

    foreach net $shared {
        lassign [dict get $pins $left $net] p_x0 p_y0 p_x1 p_y1
        lassign [dict get $pins $right $net] q_x0 q_y0 q_x1 q_y1
        set c0 [dict get $columns $net]
        set c1 [expr {$c0 + $column}]
        shape Metal2.drawing $p_x1 $p_y0 $c1 $p_y1
        via2 $c0 $p_y0 $c1 $p_y1
        shape Metal3.drawing $c0 [expr {min($p_y0, $q_y0)}] $c1 [expr {max($p_y1, $q_y1)}]
        via2 $c0 $q_y0 $c1 $q_y1 Via3.drawing
        shape Metal4.drawing $c0 $q_y0 [expr {$stack + $pad}] $q_y1
        via2 $stack $q_y0 [expr {$stack + $pad}] $q_y1 Via3.drawing
        shape Metal3.drawing $stack $q_y0 [expr {$stack + $pad}] $q_y1
        via2 $stack $q_y0 [expr {$stack + $pad}] $q_y1
        shape Metal2.drawing $stack $q_y0 $q_x0 $q_y1
    }

    # port pins and labels
    foreach port $top_ports {
        set box {}
        foreach child $top_children {
            if {[dict exists $pins $child $port]} {
                set box [dict get $pins $child $port]
                break
            }
        }
        if {$box eq ""} {mast::fail 2 "port $port of line_driver reaches neither cell"}
        lassign $box x0 y0 x1 y1
        shape Metal2.pin $x0 $y0 $x1 $y1
        lappend texts [list Metal2.text $port [snap [expr {($x0 + $x1) / 2.0}]] [snap [expr {($y0 + $y1) / 2.0}]]]
    }
    return [list $offsets [list $left_x0 [expr {min($left_y0, $right_y0 + $dy)}] \
        [expr {$right_x1 + $dx}] [expr {max($left_y1, $right_y1 + $dy)}]]]
}

proc mast::layout::top_script {cell folder offsets gds layers} {
    variable shapes
    variable texts
    set lines {}
    lappend lines "import pya" ""
    lappend lines {*}[script_head $cell $layers]
    lappend lines ""
    lappend lines "def child(name, path, x, y):"
    lappend lines "    source = pya.Layout()"
    lappend lines "    source.read(path)"
    lappend lines "    if source.dbu != layout.dbu:"
    lappend lines "        raise RuntimeError(path + ' has another database unit')"
    lappend lines "    copy = layout.create_cell(name)"
    lappend lines "    copy.copy_tree(source.cell(name))"
    lappend lines "    top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(x, y)))" ""
    dict for {child offset} $offsets {
        lassign $offset x y
        lappend lines "child('$child', '[file join $folder $child.gds]', $x, $y)"
    }
    lappend lines "" "boxes = \["
    return [join [concat $lines [script_tail $gds]] \n]\n
}

proc mast::layout::top_command {netlist_path gds} {
    variable rule
    variable top_children
    variable base_style
    variable style $base_style
    set netlist [parse_top $netlist_path line_driver]
    set kit [mast::kit_root]
    set rule [rules $kit]
    check_style
    set layers [layers $kit]
    set folder [file dirname $gds]
    lassign [top_plan $netlist [child_pins $kit $folder $layers]] offsets box
    run_script $kit $gds [top_script line_driver $folder $offsets $gds.part $layers]

    # resistors of both cells as the top netlist holds them
    set schematic {}
    foreach child $top_children {
        set schematic [dict merge $schematic [resistors [dict get [parse $netlist_path $child] devices] $child]]
    }
    finish $kit $gds $layers $schematic $box
}

# resistor check, then the GDS into place
proc mast::layout::finish {kit gds layers schematic box} {
    if {[llength $schematic]} {
        if {[catch {check_resistors [drawn_resistors $kit $gds.part $layers] $schematic [resistor_models $kit]} rows options]} {
            file delete $gds.part
            return -options $options $rows
        }
    }
    file rename -force $gds.part $gds
    lassign $box x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 1000.0}]
    set height [expr {($y1 - $y0) / 1000.0}]
    puts [format "wrote %s (%.2f x %.2f um, %.0f um2)" $gds $width $height [expr {$width * $height}]]
    if {[llength $schematic]} {report_resistors $rows}
}

proc mast::layout::command {words} {
    variable rule
    variable cells
    set options [mast::options {-cell ab_stage -netlist {} -out {}} $words]
    set cell [dict get $options cell]
    set known [list {*}[dict keys $cells] line_driver]
    if {$cell ni $known} {mast::fail 2 "no layout generator for cell '$cell' (known: [join $known {, }])"}
    set netlist_path [dict get $options netlist]
    if {$netlist_path eq ""} {set netlist_path [mast::build_dir size $cell.spice]}
    set gds [dict get $options out]
    if {$gds eq ""} {set gds [mast::build_dir gds $cell.gds]}
    set gds [file normalize $gds]
    if {$cell eq "line_driver"} {
        top_command $netlist_path $gds
        return
    }

    set netlist [parse $netlist_path $cell]
    set kit [mast::kit_root]
    set rule [rules $kit]
    check_style
    set layers [layers $kit]
    plan $netlist
    run_script $kit $gds [script $cell $gds.part $layers]
    finish $kit $gds $layers [resistors [dict get $netlist devices] $cell] [extent]
}

mast::register "layout" {[-cell ab_stage|bias_gen|line_driver] [-netlist PATH] [-out PATH]} mast::layout::command
