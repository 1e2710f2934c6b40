package require json

namespace eval mast::layout {
    # device, kind and block of every transistor in the stage
    variable devices {
        MNO nmos output_n  MND nmos driver_n  MN4 nmos driver_n
        M1 nmos mirror  M2 nmos mirror  M3 nmos mirror
        MPO pmos output_p  MPD pmos driver_p  MP4 pmos driver_p
        MB1 pmos bias  MB2 pmos bias  MI pmos input
    }
    variable ports {in out vdd vddo vss vbn vbp vbm}

    # tiers bottom to top, blocks left to right, each with the net of its ring
    variable tiers {
        {output_n vss driver_n vss mirror vss}
        {output_p vddo driver_p vdd bias vdd input vdd}
    }

    # nets of the output current
    variable wide_nets {out vss vddo vdd}

    # drawing choices in nm
    variable style {
        track 300 wide_track 2000 track_space 300 track_end 200 channel_gap 500
        column 300 wide_column 2000 column_space 500 spine_gap 1500
        instance_gap 500 pad 290 gate_stub 200 poly_overlap 30
        ring 500 ring_clearance 800 block_gap 3000 tier_gap 3000
        well_margin 400 select_margin 100 fold_length 80000
    }

    variable layer_names {
        Activ.drawing GatPoly.drawing Cont.drawing pSD.drawing NWell.drawing Metal1.drawing
        Via1.drawing Metal2.drawing Metal2.pin Metal2.text Via2.drawing Metal3.drawing
    }
}

# netlist

proc mast::layout::parse {path cell} {
    variable devices
    variable ports
    set text [mast::read_file $path netlist]
    set file [file tail $path]
    set found {}
    set subcircuit_ports {}
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        set where "$file line $number"
        if {$number == 1 && ![regexp -nocase {^\.subckt\s} $line]} continue
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            if {$state ne "before" || $name ne $cell} {
                mast::fail 2 "$where: unexpected subcircuit '$name' (wanted one .subckt $cell)"
            }
            set subcircuit_ports [regexp -all -inline {\S+} $rest]
            set state inside
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            if {$state ne "inside"} {mast::fail 2 "$where: .ends without .subckt"}
            set state after
            continue
        }
        if {$state ne "inside"} {mast::fail 2 "$where: '$line' lies outside the subcircuit"}
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+w=(\S+)\s+l=(\S+)\s+ng=([0-9]+)$} \
                $line -> name drain gate source bulk model width length fingers]} {
            mast::fail 2 "$where: cannot read '$line'"
        }
        set name [string toupper $name]
        if {[dict exists $found $name]} {mast::fail 2 "$where: device $name appears twice"}
        if {$fingers < 1} {mast::fail 2 "$where: $name has ng=$fingers"}
        dict set found $name [dict create \
            d $drain g $gate s $source b $bulk \
            kind [expr {[string match -nocase *nmos $model] ? "nmos" : "pmos"}] \
            w [expr {round([mast::value $width "$name w"] * 1e9)}] \
            l [expr {round([mast::value $length "$name l"] * 1e9)}] \
            ng [scan $fingers %d]]
    }
    if {$state eq "before"} {mast::fail 2 "$file: no .subckt $cell"}
    if {$state eq "inside"} {mast::fail 2 "$file: .subckt $cell has no .ends"}
    foreach port $ports {
        if {$port ni $subcircuit_ports} {mast::fail 2 "$file: port '$port' is missing from .subckt $cell"}
    }
    set known {}
    foreach {name kind block} $devices {
        if {![dict exists $found $name]} {mast::fail 2 "$file: device $name is missing"}
        if {[dict get $found $name kind] ne $kind} {mast::fail 2 "$file: $name must be an $kind"}
        lappend known $name
    }
    foreach name [dict keys $found] {
        if {$name ni $known} {mast::fail 2 "$file: device $name has no place in $cell"}
    }
    return [dict create ports $subcircuit_ports devices $found]
}

# kit

proc mast::layout::rules {kit} {
    set path [file join $kit libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    set params [dict get [json::json2dict [mast::read_file $path "kit rule file"]] techParams]
    set result {}
    foreach key {grid Act_b Gat_a Gat_c Cnt_a Cnt_b Cnt_c Cnt_d Cnt_e Cnt_f M1_b M1_c1
                 V1_a V1_b V1_b1 V1_c1 Mn_a Mn_e Vn_a Vn_b Vn_b1 Vn_c1 NW_b1 NW_e pSD_c pSD_c1 pSD_i} {
        if {![dict exists $params $key]} {mast::fail 2 "$path has no rule $key"}
        dict set result $key [expr {round([dict get $params $key] * 1000)}]
    }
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
        {$well_margin >= $NW_e && $select_margin >= $pSD_c1}    "well and pSD around the ties"
        {$ring_clearance >= $pSD_i + $well_margin}               "pSD of the pmos to the n+ ties"
    }
    dict with rule {}
    dict with style {}
    foreach {test what} $needs {
        if {![expr $test]} {mast::fail 3 "the layout style breaks a kit rule: $what"}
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

proc mast::layout::via2 {x0 y0 x1 y1} {
    variable rule
    set margin [expr {[dict get $rule Vn_c1] + 5}]
    cuts Via2.drawing $x0 $y0 $x1 $y1 [dict get $rule Vn_a] [dict get $rule Vn_b] [dict get $rule Vn_b1] $margin $margin
}

# finger geometry of the kit's nmos and pmos PCells, origin at the lower left of Activ

proc mast::layout::pitch {length} {
    variable rule
    return [expr {[dict get $rule Cnt_a] + 2 * [dict get $rule Cnt_f] + $length}]
}

proc mast::layout::activ_width {fingers length} {
    variable rule
    return [expr {$fingers * [pitch $length] + [dict get $rule Cnt_a] + 2 * [dict get $rule Cnt_c]}]
}

proc mast::layout::strip_centre {x index length} {
    variable rule
    return [expr {$x + [dict get $rule Cnt_c] + [dict get $rule Cnt_a] / 2 + $index * [pitch $length]}]
}

proc mast::layout::gate_left {x index length} {
    variable rule
    return [expr {$x + [dict get $rule Cnt_c] + [dict get $rule Cnt_a] + [dict get $rule Cnt_f] + $index * [pitch $length]}]
}

# height of the gate bar's Metal1 above the top of a finger
proc mast::layout::gate_reach {} {
    variable rule
    return [expr {[dict get $rule Gat_c] + [dict get $rule Cnt_d] + [dict get $rule Cnt_a] + [dict get $rule M1_c1]}]
}

# instances

proc mast::layout::instance {device kind finger length fingers gate source drain} {
    return [dict create device $device kind $kind wf $finger l $length ng $fingers g $gate s $source d $drain]
}

proc mast::layout::finger_width {name device} {
    variable rule
    set fingers [dict get $device ng]
    set finger [snap [expr {double([dict get $device w]) / $fingers}]]
    set least [expr {2 * [dict get $rule Cnt_c] + [dict get $rule Cnt_a]}]
    if {$finger < $least} {
        mast::fail 3 "$name has fingers of [expr {$finger / 1000.0}] um, under the [expr {$least / 1000.0}] um of a contacted finger"
    }
    if {abs($finger * $fingers - [dict get $device w]) > 0.005 * [dict get $device w]} {
        mast::fail 3 "$name: w/ng misses the [dict get $rule grid] nm grid by more than 0.5 %"
    }
    return $finger
}

proc mast::layout::gate_length {name device} {
    variable rule
    set length [snap [dict get $device l]]
    if {$length < [dict get $rule Gat_a]} {mast::fail 3 "$name has l under [dict get $rule Gat_a] nm"}
    return $length
}

proc mast::layout::whole {name device} {
    return [instance $name [dict get $device kind] [finger_width $name $device] [gate_length $name $device] \
        [dict get $device ng] [dict get $device g] [dict get $device s] [dict get $device d]]
}

# a long device is folded into two rows of the same finger
proc mast::layout::folded {name device} {
    variable style
    set unit [whole $name $device]
    set fingers [dict get $device ng]
    if {$fingers < 2 || [activ_width $fingers [dict get $unit l]] <= [dict get $style fold_length]} {
        return [list [list $unit]]
    }
    set lower [expr {($fingers + 1) / 2}]
    return [list [list [dict replace $unit ng $lower]] [list [dict replace $unit ng [expr {$fingers - $lower}]]]]
}

# fingers of M1 M2 M3 spread evenly over one row, a dummy at each end
proc mast::layout::mirror_row {devices ground} {
    set order {}
    foreach name {M1 M2 M3} {
        set fingers [dict get $devices $name ng]
        for {set k 0} {$k < $fingers} {incr k} {
            lappend order [list [expr {($k + 0.5) / $fingers}] $name]
        }
    }
    set row {}
    foreach entry [lsort -real -index 0 $order] {
        set name [lindex $entry 1]
        lappend row [dict replace [whole $name [dict get $devices $name]] ng 1]
    }
    set first [lindex $row 0]
    set last [lindex $row end]
    set row [linsert $row 0 [instance dummy nmos [dict get $first wf] [dict get $first l] 1 $ground $ground $ground]]
    lappend row [instance dummy nmos [dict get $last wf] [dict get $last l] 1 $ground $ground $ground]
    return [list $row]
}

proc mast::layout::block_rows {block devices well} {
    switch -- $block {
        output_n {return [folded MNO [dict get $devices MNO]]}
        output_p {return [folded MPO [dict get $devices MPO]]}
        driver_n {return [list [list [whole MND [dict get $devices MND]] [whole MN4 [dict get $devices MN4]]]]}
        driver_p {return [list [list [whole MPD [dict get $devices MPD]] [whole MP4 [dict get $devices MP4]]]]}
        mirror {return [mirror_row $devices $well]}
        bias {return [list [list [whole MB1 [dict get $devices MB1]] [whole MB2 [dict get $devices MB2]]]]}
        input {return [list [list [whole MI [dict get $devices MI]]]]}
    }
}

# tracks: one per net and channel, keyed tier,row,side,net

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
    set y0 [dict get $tracks $key y0]
    set y1 [dict get $tracks $key y1]
    set half [expr {$width / 2}]
    set pad [expr {[dict get $style pad] / 2}]
    shape Metal1.drawing [expr {$x - $half}] [expr {min($from_y, $y0)}] [expr {$x + $half}] [expr {max($from_y, $y1)}]
    shape Metal1.drawing [expr {$x - $pad}] $y0 [expr {$x + $pad}] $y1
    via1 [expr {$x - $pad}] $y0 [expr {$x + $pad}] $y1
    touch $key [expr {$x - $pad}] [expr {$x + $pad}]
}

proc mast::layout::place_instance {item y prefix} {
    variable rule
    variable style
    variable placements
    set x [dict get $item x]
    set finger [dict get $item wf]
    set length [dict get $item l]
    set fingers [dict get $item ng]
    lappend placements [list [dict get $item device] [dict get $item kind] [expr {$finger * $fingers}] $length $fingers \
        $x $y [activ_width $fingers $length] $finger [gate_left 0 0 $length] [gate_left 0 [expr {$fingers - 1}] $length] \
        [dict get $rule Gat_c]]

    # source and drain strips down to their tracks
    set strip [dict get $rule Cnt_a]
    for {set k 0} {$k <= $fingers} {incr k} {
        set net [dict get $item [expr {$k % 2 ? "d" : "s"}]]
        drop $prefix,sd,$net [strip_centre $x $k $length] $strip [expr {$y + $strip}]
    }

    # gate bar over the finger ends, a contact on each finger
    set contact [dict get $rule Cnt_a]
    set enclosure [dict get $rule Cnt_d]
    set end [dict get $rule M1_c1]
    set top [expr {$y + $finger}]
    set bar_y0 [expr {$top + [dict get $rule Gat_c] - [dict get $style poly_overlap]}]
    set cut_y0 [expr {$top + [dict get $rule Gat_c] + $enclosure}]
    set cut_y1 [expr {$cut_y0 + $contact}]
    set bar_y1 [expr {$cut_y1 + $enclosure}]
    set centres {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend centres [expr {[gate_left $x $k $length] + [snap [expr {$length / 2.0}]]}]
    }
    set first [lindex $centres 0]
    set last [lindex $centres end]
    set half [expr {$contact / 2 + $enclosure}]
    shape GatPoly.drawing [expr {min([gate_left $x 0 $length], $first - $half)}] $bar_y0 \
        [expr {max([gate_left $x [expr {$fingers - 1}] $length] + $length, $last + $half)}] $bar_y1
    foreach centre $centres {
        shape Cont.drawing [expr {$centre - $contact / 2}] $cut_y0 [expr {$centre + $contact / 2}] $cut_y1
    }
    set metal_y0 [expr {$cut_y0 - $end}]
    shape Metal1.drawing [expr {$first - $contact / 2 - $end}] $metal_y0 [expr {$last + $contact / 2 + $end}] [expr {$cut_y1 + $end}]
    set middle [lindex $centres [expr {($fingers - 1) / 2}]]
    drop $prefix,gate,[dict get $item g] $middle [dict get $style gate_stub] $metal_y0
}

# one pSD box over a row of pmos, so that the gaps between instances leave no notch
proc mast::layout::select_row {row y} {
    variable rule
    set first [lindex $row 0]
    set last [lindex $row end]
    set tallest 0
    foreach item $row {set tallest [expr {max($tallest, [dict get $item wf])}]}
    set side [dict get $rule pSD_c]
    set end [dict get $rule pSD_i]
    shape pSD.drawing [expr {[dict get $first x] - $side}] [expr {$y - $end}] \
        [expr {[dict get $last x] + [activ_width [dict get $last ng] [dict get $last l]] + $side}] [expr {$y + $tallest + $end}]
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
        foreach row [block_rows $name $devices $well] {
            set at [expr {$x + $inset}]
            set line {}
            foreach item $row {
                lappend line [dict replace $item x $at]
                set at [expr {$at + [activ_width [dict get $item ng] [dict get $item l]] + $gap}]
            }
            lappend placed $line
            set width [expr {max($width, $at - $gap - $x - $inset)}]
        }
        set right [expr {$x + 2 * $inset + $width}]
        lappend blocks [dict create name $name well $well x0 $x x1 $right rows $placed \
            kind [dict get [lindex $placed 0 0] kind]]
        set x [expr {$right + [dict get $style block_gap]}]
    }
    return $blocks
}

# one tier from height y; returns its top
proc mast::layout::tier {index blocks y} {
    variable style
    variable rule
    variable tracks
    set ring [dict get $style ring]
    set clearance [dict get $style ring_clearance]
    set space [dict get $style track_space]
    set row_count 0
    foreach block $blocks {set row_count [expr {max($row_count, [llength [dict get $block rows]])}]}

    # tracks below each row for sources and drains, above it for gates
    set cursor [expr {$y + $ring + $clearance}]
    set row_y {}
    set row_top {}
    for {set r 0} {$r < $row_count} {incr r} {
        set tallest 0
        set below {}
        set above {}
        foreach block $blocks {
            if {$r == 0 && [dict get $block well] ni $below} {lappend below [dict get $block well]}
            foreach item [lindex [dict get $block rows] $r] {
                set tallest [expr {max($tallest, [dict get $item wf])}]
                foreach net [list [dict get $item s] [dict get $item d]] {
                    if {$net ni $below} {lappend below $net}
                }
                if {[dict get $item g] ni $above} {lappend above [dict get $item g]}
            }
        }
        foreach net $below {
            set cursor [expr {[add_track $index,$r,sd,$net $net $cursor] + $space}]
        }
        set base [expr {$cursor - $space + [dict get $rule Gat_c] + [dict get $style channel_gap]}]
        lappend row_y $base
        set cursor [expr {$base + $tallest + [gate_reach] + [dict get $style channel_gap]}]
        foreach net $above {
            set cursor [expr {[add_track $index,$r,gate,$net $net $cursor] + $space}]
        }
        lappend row_top [expr {$cursor - $space + $clearance}]
        set cursor [expr {[lindex $row_top end] + $ring + $clearance}]
    }

    # devices, then the ring with its via to the first track of its net
    set top $y
    foreach block $blocks {
        set r 0
        foreach row [dict get $block rows] {
            foreach item $row {place_instance $item [lindex $row_y $r] $index,$r}
            if {[dict get $block kind] eq "pmos"} {select_row $row [lindex $row_y $r]}
            incr r
        }
        set x0 [dict get $block x0]
        set x1 [dict get $block x1]
        set block_top [expr {[lindex $row_top [expr {$r - 1}]] + $ring}]
        ring $x0 $y $x1 $block_top [lrange $row_top 0 [expr {$r - 2}]] [dict get $block kind]
        set key $index,0,sd,[dict get $block well]
        via1 $x0 [dict get $tracks $key y0] [expr {$x0 + $ring}] [dict get $tracks $key y1]
        touch $key $x0 [expr {$x0 + $ring}]
        set top [expr {max($top, $block_top)}]
    }
    return $top
}

# floorplan and routing
proc mast::layout::plan {netlist} {
    variable tiers
    variable style
    variable ports
    variable tracks {}
    variable shapes {}
    variable placements {}
    variable texts {}
    set devices [dict get $netlist devices]

    foreach tier $tiers {
        foreach {block well} $tier {
            foreach {name kind home} $mast::layout::devices {
                if {$home eq $block && [dict get $devices $name b] ne $well} {
                    mast::fail 2 "$name has its bulk on [dict get $devices $name b], but its ring and well are $well"
                }
            }
        }
    }

    set y 0
    set right 0
    set index 0
    foreach tier $tiers {
        set blocks [tier_blocks $tier $devices]
        set y [expr {[tier $index $blocks $y] + [dict get $style tier_gap]}]
        set right [expr {max($right, [dict get [lindex $blocks end] x1])}]
        incr index
    }

    # spine: a Metal3 column for each net with more than one track
    set count {}
    dict for {key track} $tracks {dict incr count [dict get $track net]}
    foreach port $ports {
        if {![dict exists $count $port]} {mast::fail 3 "port $port reaches no device"}
    }
    set x [expr {$right + [dict get $style spine_gap]}]
    set columns {}
    dict for {net number} $count {
        if {$number < 2} continue
        set width [dict get $style [expr {[track_width $net] > [dict get $style track] ? "wide_column" : "column"}]]
        dict set columns $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + [dict get $style column_space]}]
    }
    dict for {net span} $columns {
        lassign $span x0 x1
        set low {}
        set high {}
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
            if {![dict exists $columns $net]} {set x1 [expr {$x1 + $end}]}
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
    lassign [lindex $shapes 0] - left bottom right top
    foreach item $shapes {
        lassign $item - x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

# KLayout script

proc mast::layout::script {cell gds layers} {
    variable shapes
    variable placements
    variable texts
    set lines {}
    lappend lines "import pya" ""
    lappend lines "if pya.Library.library_by_name('SG13_dev') is None:"
    lappend lines "    raise RuntimeError('the SG13_dev PCell library is not loaded')"
    lappend lines "layout = pya.Layout()" "layout.dbu = 0.001" "layout.technology_name = 'sg13g2'"
    lappend lines "top = layout.create_cell('$cell')"
    lappend lines "layers = {}"
    dict for {name source} $layers {
        lassign $source number datatype
        lappend lines "layers\['$name'\] = layout.layer($number, $datatype)"
    }
    lappend lines "holders = {}" ""
    lappend lines "def device(holder, kind, width, length, fingers, x, y, activ, finger, gate0, gate1, over):"
    lappend lines "    pcell = layout.create_cell(kind, 'SG13_dev', {'w': width, 'l': length, 'ng': fingers})"
    lappend lines "    if pcell is None:"
    lappend lines "        raise RuntimeError('no PCell ' + kind)"
    lappend lines "    # the routing follows the kit's finger geometry, so check it"
    lappend lines "    gate = int(round(float(length\[:-1\]) * 1000))"
    lappend lines "    wanted = \[('Activ.drawing', pya.Box(0, 0, activ, finger)), ('GatPoly.drawing', pya.Box(gate0, -over, gate1 + gate, finger + over))\]"
    lappend lines "    for name, box in wanted:"
    lappend lines "        drawn = pcell.bbox_per_layer(layers\[name\])"
    lappend lines "        if drawn != box:"
    lappend lines "            raise RuntimeError('%s: %s of the PCell is %s, not %s' % (holder, name, drawn, box))"
    lappend lines "    if holder not in holders:"
    lappend lines "        holders\[holder\] = layout.create_cell('${cell}_' + holder)"
    lappend lines "        top.insert(pya.CellInstArray(holders\[holder\].cell_index(), pya.Trans()))"
    lappend lines "    holders\[holder\].insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(x, y)))" ""
    lappend lines "devices = \["
    foreach item $placements {
        lassign $item holder kind width length fingers x y activ finger gate0 gate1 over
        lappend lines "    ('$holder', '$kind', '[microns $width]', '[microns $length]', '$fingers', $x, $y, $activ, $finger, $gate0, $gate1, $over),"
    }
    lappend lines "\]"
    lappend lines "for entry in devices:" "    device(*entry)" ""
    lappend lines "boxes = \["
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
    return [join $lines \n]\n
}

proc mast::layout::microns {nm} {
    set text [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
    return ${text}u
}

proc mast::layout::command {words} {
    variable rule
    set options [mast::options {-cell ab_stage -netlist {} -out {}} $words]
    set cell [dict get $options cell]
    if {$cell ne "ab_stage"} {mast::fail 2 "no layout generator for cell '$cell' (known: ab_stage)"}
    set netlist_path [dict get $options netlist]
    if {$netlist_path eq ""} {set netlist_path [mast::build_dir size $cell.spice]}
    set gds [dict get $options out]
    if {$gds eq ""} {set gds [mast::build_dir gds $cell.gds]}
    set gds [file normalize $gds]
    set script_path [mast::build_dir layout [file rootname [file tail $gds]].py]

    set netlist [parse $netlist_path $cell]
    set kit [mast::kit_root]
    set rule [rules $kit]
    check_style
    set layers [layers $kit]
    plan $netlist
    if {![llength [auto_execok klayout]]} {mast::fail 2 "klayout is not on PATH"}

    mast::write_file $script_path [script $cell $gds.part $layers]
    file mkdir [file dirname $gds]
    file delete $gds.part
    set status [catch {exec env KLAYOUT_PATH=[file join $kit libs.tech klayout] klayout -zz -r $script_path 2>@1} output]
    if {$status || ![file exists $gds.part] || [regexp -line {^(ERROR|Traceback)} $output]} {
        file delete $gds.part
        mast::fail 2 "klayout failed on $script_path: [string range [string trim $output] 0 2000]"
    }
    file rename -force $gds.part $gds
    lassign [extent] x0 y0 x1 y1
    puts [format "wrote %s (%.2f x %.2f um)" $gds [expr {($x1 - $x0) / 1000.0}] [expr {($y1 - $y0) / 1000.0}]]
}

mast::register "layout" {[-cell ab_stage] [-netlist PATH] [-out PATH]} mast::layout::command
