namespace eval mast {
    variable char_devices {sg13_lv_nmos sg13_lv_pmos}
    variable char_corners {tt ss ff sf fs}
    variable char_temps {-40 27 125}
    variable char_vdd 1.2
    variable char_step 0.005
    variable char_curves {0.4 0.6 0.8 1.0 1.2}
    # a second vgs sweep from this far below 0 up to 0, for a vt_cc that lies below the table
    variable char_below 0.1
    variable char_sweep_columns {corner temp sweep vgs vds id_per_w gm_id gds_id}
    variable char_summary_columns {corner temp vt_sqrt beta beta_per_square vt_cc}
    variable char_cache {}
}

# file names

# lengths are rewritten in microns with %g, so 0.5u, 500n and 5e-7 share one table
proc mast::char_length_tag {length} {
    set metres [value $length -L]
    if {$metres < 0.13e-6 || $metres > 100e-6} {
        fail 2 "-L: '$length' is outside 0.13u to 100u"
    }
    return [char_microns $metres]
}

proc mast::char_microns {metres} {
    return [format %gu [expr {$metres * 1e6}]]
}

proc mast::char_table_path {dev length} {
    return [build_dir char ${dev}_[char_length_tag $length].tsv]
}

proc mast::char_summary_path {table} {
    return [file rootname $table].summary.tsv
}

# extraction

proc mast::char_check_lists {vgs ids} {
    if {[llength $vgs] != [llength $ids] || [llength $vgs] < 2} {
        fail 2 "need two equal lists of at least two points ([llength $vgs] vgs, [llength $ids] id)"
    }
}

proc mast::char_fit_sqrt {vgs ids} {
    char_check_lists $vgs $ids
    set roots {}
    foreach current $ids {
        lappend roots [expr {sqrt(max($current, 0.0))}]
    }

    # steepest segment of sqrt(id)
    set best -1
    set slope 0.0
    for {set i 0} {$i < [llength $vgs] - 1} {incr i} {
        set step [expr {[lindex $vgs $i+1] - [lindex $vgs $i]}]
        if {$step <= 0} {fail 2 "vgs must rise (point $i)"}
        set gradient [expr {([lindex $roots $i+1] - [lindex $roots $i]) / $step}]
        if {$gradient > $slope} {
            set slope $gradient
            set best $i
        }
    }
    if {$best < 0} {fail 2 "sqrt(id) never rises, no threshold to fit"}

    # tangent through the segment midpoint
    set middle [expr {([lindex $vgs $best] + [lindex $vgs $best+1]) / 2.0}]
    set root [expr {([lindex $roots $best] + [lindex $roots $best+1]) / 2.0}]
    set vt [expr {$middle - $root / $slope}]
    return [list $vt [expr {2.0 * $slope * $slope}]]
}

proc mast::char_vt_cc {vgs ids reference} {
    char_check_lists $vgs $ids
    if {[lindex $ids 0] >= $reference} {
        fail 2 "id is already above $reference A at vgs = [lindex $vgs 0]"
    }
    for {set i 0} {$i < [llength $vgs] - 1} {incr i} {
        set low [lindex $ids $i]
        set high [lindex $ids $i+1]
        if {$low < $reference && $high >= $reference} {
            set start [lindex $vgs $i]
            set step [expr {[lindex $vgs $i+1] - $start}]
            return [expr {$start + ($reference - $low) * $step / ($high - $low)}]
        }
    }
    fail 2 "id never reaches $reference A (at most [tcl::mathfunc::max {*}$ids] A)"
}

# interpolation on tables

# start of the rising run that ends at the last point
proc mast::char_rising_start {values} {
    set start [expr {[llength $values] - 1}]
    while {$start > 0 && [lindex $values $start-1] < [lindex $values $start]} {
        incr start -1
    }
    return $start
}

# x for a given y, on the part where y rises to the end of the list
proc mast::char_invert {xs ys target} {
    set start [char_rising_start $ys]
    set xs [lrange $xs $start end]
    set ys [lrange $ys $start end]
    if {[llength $ys] < 2 || $target < [lindex $ys 0] || $target > [lindex $ys end]} {
        fail 2 "$target is outside the rising part of the table ([lindex $ys 0] to [lindex $ys end])"
    }
    return [char_interpolate $ys $xs $target]
}

proc mast::char_interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail 2 "$x is outside the table ([lindex $xs 0] to [lindex $xs end])"
    }
    for {set i 0} {$i < [llength $xs] - 2} {incr i} {
        if {$x <= [lindex $xs $i+1]} break
    }
    set start [lindex $xs $i]
    set low [lindex $ys $i]
    return [expr {$low + ($x - $start) * ([lindex $ys $i+1] - $low) / ([lindex $xs $i+1] - $start)}]
}

# reader

proc mast::char_load {dev length} {
    return [char_read [char_table_path $dev $length]]
}

# the parsed tables are kept per path and reused while the text is unchanged
proc mast::char_read {path} {
    variable char_cache
    set text [read_file $path "characterisation table"]
    set summary_path [char_summary_path $path]
    set summary_text [read_file $summary_path "characterisation summary"]
    if {[dict exists $char_cache $path]} {
        lassign [dict get $char_cache $path] old_text old_summary table
        if {$old_text eq $text && $old_summary eq $summary_text} {return $table}
    }
    set table [char_parse $path $text $summary_path $summary_text]
    dict set char_cache $path [list $text $summary_text $table]
    return $table
}

# rows of a tab-separated file: comments skipped, exact header, "# end" last
proc mast::char_rows {path text columns} {
    set header {}
    set rows {}
    foreach {number fields} [table_lines $path $text] {
        if {$header eq ""} {
            if {$fields ne $columns} {
                fail 2 "$path line $number: header is '[join $fields { }]', expected '[join $columns { }]'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail 2 "$path line $number: [llength $fields] fields, expected [llength $columns]"
        }
        lappend rows $number $fields
    }
    if {$header eq ""} {fail 2 "$path has no header line"}
    if {![llength $rows]} {fail 2 "$path has no data"}
    return $rows
}

# plain decimal numbers only, because string is double also takes nan, inf and hex
proc mast::char_is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc mast::char_number {path number column text} {
    if {![char_is_number $text]} {
        fail 2 "$path line $number: $column '$text' is not a number"
    }
    return $text
}

proc mast::char_temp_key {temp} {
    return [format %g $temp]
}

proc mast::char_parse {path text summary_path summary_text} {
    variable char_corners
    variable char_sweep_columns
    variable char_summary_columns

    # sweep rows, gathered as one list per corner, temperature and column
    set groups {}
    set curves {}
    set lists {}
    foreach {number fields} [char_rows $path $text $char_sweep_columns] {
        lassign $fields corner temp sweep
        if {$corner ni $char_corners} {
            fail 2 "$path line $number: unknown corner '$corner'"
        }
        set temp [char_temp_key [char_number $path $number temp $temp]]
        set values {}
        foreach column [lrange $char_sweep_columns 3 end] field [lrange $fields 3 end] {
            dict set values $column [char_number $path $number $column $field]
        }
        switch -- $sweep {
            vgs {
                if {[list $corner $temp] ni $groups} {lappend groups [list $corner $temp]}
                set key [list vgs $corner $temp]
            }
            vds {
                set curve [format %g [dict get $values vgs]]
                if {$curve ni $curves} {lappend curves $curve}
                set key [list vds $corner $temp $curve]
            }
            default {fail 2 "$path line $number: sweep '$sweep' is neither vgs nor vds"}
        }
        dict for {column value} $values {
            dict lappend lists [list {*}$key $column] $value
        }
    }
    if {![llength $groups]} {fail 2 "$path has no vgs sweep"}
    if {![llength $curves]} {fail 2 "$path has no vds sweep"}

    # every corner and temperature on the grid of the first
    lassign [lindex $groups 0] corner temp
    set grid [dict get $lists [list vgs $corner $temp vgs]]
    char_check_grid $path vgs $grid
    set drain_grid [dict get $lists [list vds $corner $temp [lindex $curves 0] vds]]
    char_check_grid $path vds $drain_grid
    set result [dict create path $path curves [lsort -real $curves]]
    foreach group $groups {
        lassign $group corner temp
        set sweep {}
        foreach column {vgs vds id_per_w gm_id gds_id} {
            dict set sweep $column [dict get $lists [list vgs $corner $temp $column]]
        }
        if {[dict get $sweep vgs] ne $grid} {
            fail 2 "$path: vgs sweep of $corner $temp is incomplete ([llength [dict get $sweep vgs]] of [llength $grid] points)"
        }
        if {[llength [lsort -unique [dict get $sweep vds]]] != 1} {
            fail 2 "$path: vgs sweep of $corner $temp is not at one vds"
        }
        dict set result vgs $corner $temp $sweep
        foreach curve $curves {
            if {![dict exists $lists [list vds $corner $temp $curve vds]]} {
                fail 2 "$path: $corner $temp has no vds sweep at vgs = $curve"
            }
            set sweep {}
            foreach column {vds id_per_w gm_id gds_id} {
                dict set sweep $column [dict get $lists [list vds $corner $temp $curve $column]]
            }
            if {[dict get $sweep vds] ne $drain_grid} {
                fail 2 "$path: vds sweep of $corner $temp at vgs = $curve is incomplete ([llength [dict get $sweep vds]] of [llength $drain_grid] points)"
            }
            dict set result vds $corner $temp $curve $sweep
        }
    }
    dict for {key values} $lists {
        if {[lindex $key 0] eq "vds" && [lrange $key 1 2] ni $groups} {
            fail 2 "$path: [join [lrange $key 1 2] { }] has a vds sweep but no vgs sweep"
        }
    }

    # summary rows, one per corner and temperature of the sweeps
    set seen {}
    foreach {number fields} [char_rows $summary_path $summary_text $char_summary_columns] {
        lassign $fields corner temp
        set temp [char_temp_key [char_number $summary_path $number temp $temp]]
        if {[list $corner $temp] ni $groups} {
            fail 2 "$summary_path line $number: $corner $temp is not in $path"
        }
        foreach column [lrange $char_summary_columns 2 end] field [lrange $fields 2 end] {
            dict set result summary $corner $temp $column [char_number $summary_path $number $column $field]
        }
        lappend seen [list $corner $temp]
    }
    foreach group $groups {
        if {$group ni $seen} {
            fail 2 "$summary_path has no line for [join $group { }]"
        }
    }
    return $result
}

proc mast::char_check_grid {path name grid} {
    if {[llength $grid] < 2 || [lindex $grid 0] != 0} {
        fail 2 "$path: the $name sweep must start at 0"
    }
    foreach previous [lrange $grid 0 end-1] next [lrange $grid 1 end] {
        if {$next <= $previous} {fail 2 "$path: $name does not rise at $next"}
    }
}

# lookups for the sizing

proc mast::char_group {table part corner temp} {
    set temp [char_temp_key $temp]
    if {![dict exists $table $part $corner $temp]} {
        set known {}
        dict for {name temps} [dict get $table $part] {
            foreach value [dict keys $temps] {lappend known "$name $value"}
        }
        fail 2 "[dict get $table path] has no $corner at $temp C (known: [join $known {, }])"
    }
    return [dict get $table $part $corner $temp]
}

proc mast::char_vt {dev length corner temp} {
    set table [char_load $dev $length]
    return [dict get [char_group $table summary $corner $temp] vt_sqrt]
}

proc mast::char_beta {dev length corner temp} {
    set table [char_load $dev $length]
    return [dict get [char_group $table summary $corner $temp] beta_per_square]
}

proc mast::char_vgs_for {dev length corner temp id_per_w} {
    set table [char_load $dev $length]
    set sweep [char_group $table vgs $corner $temp]
    try {
        return [char_invert [dict get $sweep vgs] [dict get $sweep id_per_w] $id_per_w]
    } trap {MAST} {message} {
        fail 2 "[dict get $table path], $corner at $temp C: id_per_w $message"
    }
}

# saturation voltage in the gm/id sense, 2/(gm/id), at the vgs of that density
proc mast::char_vdsat {dev length corner temp id_per_w} {
    set sweep [char_group [char_load $dev $length] vgs $corner $temp]
    set vgs [char_vgs_for $dev $length $corner $temp $id_per_w]
    set ratio [char_interpolate [dict get $sweep vgs] [dict get $sweep gm_id] $vgs]
    if {$ratio <= 0} {fail 2 "gm/id is $ratio at vgs = $vgs, no saturation voltage"}
    return [expr {2.0 / $ratio}]
}

# ngspice deck, one corner, every temperature

proc mast::char_deck {dev width length corner} {
    variable char_temps
    variable char_vdd
    variable char_step
    variable char_curves
    variable char_below
    set sign [expr {$dev eq "sg13_lv_pmos" ? -1 : 1}]
    set half [expr {$sign * $char_vdd / 2.0}]
    set top [expr {$sign * $char_vdd}]
    set step [expr {$sign * $char_step}]
    set device "@n.xm1.n$dev"
    set vectors "i(vd) $device\[gm\] $device\[gds\]"

    set deck "* mast char $dev w=[char_microns $width] l=[char_microns $length] corner $corner\n"
    append deck ".lib cornerMOSlv.lib mos_$corner\n\n"
    append deck "vg g 0 0\n"
    append deck "vd d 0 $half\n"
    append deck "xm1 d g 0 0 $dev w=[char_microns $width] l=[char_microns $length] ng=1\n\n"
    append deck ".control\n"
    append deck "set num_threads=1\n"
    append deck "set wr_singlescale\n"
    append deck "set wr_vecnames\n"
    append deck "save $vectors\n"

    # option temp takes effect at the next analysis, which a .temp card cannot do
    foreach temp $char_temps {
        append deck "\noption temp=$temp\n"
        append deck "alter vd dc=$half\n"
        append deck "dc vg 0 $top $step\n"
        append deck "wrdata vgs_$temp.dat $vectors\n"
        foreach curve $char_curves {
            append deck "alter vg dc=[expr {$sign * $curve}]\n"
            append deck "dc vd 0 $top $step\n"
            append deck "wrdata vds_${temp}_$curve.dat $vectors\n"
        }
    }

    # the sweeps below 0 come last, so the runs before them are those of the table alone
    foreach temp $char_temps {
        append deck "\noption temp=$temp\n"
        append deck "alter vd dc=$half\n"
        append deck "dc vg [expr {-$sign * $char_below}] 0 $step\n"
        append deck "wrdata below_$temp.dat $vectors\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# results of one corner run

# a sweep from 0 to VDD unless its ends are given
proc mast::char_points {path {from 0} {to {}}} {
    variable char_vdd
    variable char_step
    if {$to eq ""} {set to $char_vdd}
    set expected [expr {int(round(($to - $from) / $char_step)) + 1}]
    set lines [split [string trim [read_file $path "ngspice output"]] \n]
    if {[llength $lines] != $expected + 1} {
        fail 2 "$path has [expr {[llength $lines] - 1}] points, expected $expected"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {fail 2 "$path line $number is not understood: $line"}
        foreach field $fields {
            if {![char_is_number $field]} {fail 2 "$path line $number is not understood: $line"}
        }
        lappend points $fields
    }
    return $points
}

# the log names the temperature of every analysis, which proves that option temp took effect
proc mast::char_check_temps {folder} {
    variable char_temps
    variable char_curves
    set expected {}
    foreach temp $char_temps {
        lappend expected {*}[lrepeat [expr {[llength $char_curves] + 1}] [format %g $temp]]
    }
    foreach temp $char_temps {
        lappend expected [format %g $temp]
    }
    set log [file join $folder run.log]
    set found {}
    foreach {line temp} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} [read_file $log]] {
        lappend found [format %g $temp]
    }
    if {$found ne $expected} {
        fail 2 "$log ran at temperatures '$found', expected '$expected'"
    }
}

# one row in the folded sign convention, so pmos reads as vsg, vsd and |id|
proc mast::char_row {corner temp sweep sign width vgs vds point} {
    lassign $point drive current gm gds
    set current [expr {-$sign * $current}]
    set gm_id 0.0
    set gds_id 0.0
    if {$current != 0} {
        set gm_id [expr {$gm / $current}]
        set gds_id [expr {$gds / $current}]
    }
    return [join [list $corner $temp $sweep [format %.3f $vgs] [format %.3f $vds] \
        [format %.6e [expr {$current / $width}]] [format %.6e $gm_id] [format %.6e $gds_id]] \t]
}

proc mast::char_collect {folder dev width length corner} {
    variable char_temps
    variable char_curves
    variable char_vdd
    variable char_below
    set sign [expr {$dev eq "sg13_lv_pmos" ? -1 : 1}]
    set reference [expr {100e-9 * $width / $length}]
    char_check_temps $folder

    set rows {}
    set summary {}
    foreach temp $char_temps {
        set vgs {}
        set ids {}
        foreach point [char_points [file join $folder vgs_$temp.dat]] {
            set drive [expr {$sign * [lindex $point 0]}]
            lappend rows [char_row $corner $temp vgs $sign $width $drive [expr {$char_vdd / 2.0}] $point]
            lappend vgs $drive
            lappend ids [expr {-$sign * [lindex $point 1]}]
        }
        lassign [char_fit_sqrt $vgs $ids] vt beta

        # a long nmos at ff and 125 C carries the reference current already at vgs = 0, so
        # its vt_cc is sought on the sweep below 0 (whose last point, 0, the table holds)
        set low_vgs {}
        set low_ids {}
        foreach point [lrange [char_points [file join $folder below_$temp.dat] -$char_below 0] 0 end-1] {
            lappend low_vgs [expr {$sign * [lindex $point 0]}]
            lappend low_ids [expr {-$sign * [lindex $point 1]}]
        }
        if {[lindex $ids 0] < $reference} {
            set vt_cc [char_vt_cc $vgs $ids $reference]
        } else {
            set vt_cc [char_vt_cc [concat $low_vgs $vgs] [concat $low_ids $ids] $reference]
        }
        lappend summary [join [list $corner $temp [format %.4f $vt] [format %.4e $beta] \
            [format %.4e [expr {$beta * $length / $width}]] [format %.4f $vt_cc]] \t]

        foreach curve $char_curves {
            foreach point [char_points [file join $folder vds_${temp}_$curve.dat]] {
                set drain [expr {$sign * [lindex $point 0]}]
                lappend rows [char_row $corner $temp vds $sign $width $curve $drain $point]
            }
        }
    }
    return [list $rows $summary]
}

# command

proc mast::char_command {words} {
    variable char_devices
    variable char_corners
    variable char_sweep_columns
    variable char_summary_columns
    variable char_vdd
    variable char_curves
    set settings [options {-dev "" -L "" -W 10u -jobs 2 -out ""} $words]
    dict with settings {}

    # arguments and kit before any folder is made
    if {$dev eq ""} {fail 2 "-dev is required (known: [join $char_devices {, }])"}
    if {$dev ni $char_devices} {
        fail 2 "unknown device '$dev' (known: [join $char_devices {, }])"
    }
    if {$L eq ""} {fail 2 "-L is required"}
    set tag [char_length_tag $L]
    set length [value $L -L]
    set width [value $W -W]
    if {$width < 0.15e-6 || $width > 1000e-6} {fail 2 "-W: '$W' is outside 0.15u to 1000u"}
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail 2 "-jobs: '$jobs' is not a positive whole number"
    }
    kit_root
    if {![llength [auto_execok ngspice]]} {fail 2 "ngspice is not on PATH"}
    if {$out eq ""} {set out [build_dir char]}

    # a failed run must not leave an older table behind for the sizing
    set table [file join $out ${dev}_$tag.tsv]
    set summary_path [char_summary_path $table]
    file delete $table $summary_path

    set folders {}
    foreach corner $char_corners {
        set folder [file join $out runs ${dev}_$tag $corner]
        prepare_run $folder [char_deck $dev $width $length $corner]
        lappend folders $folder
    }
    run_pool $folders $jobs

    set rows {}
    set summary {}
    foreach corner $char_corners folder $folders {
        lassign [char_collect $folder $dev $width $length $corner] corner_rows corner_summary
        lappend rows {*}$corner_rows
        lappend summary {*}$corner_summary
    }

    # tables
    set command "# mast char -dev $dev -L $tag -W [char_microns $width]"
    if {$dev eq "sg13_lv_pmos"} {
        set polarity "# pmos: vgs, vds and id are the magnitudes vsg, vsd and |id|"
    } else {
        set polarity "# nmos: source and bulk at 0"
    }
    set text "$command\n$polarity\n"
    append text "# vgs sweep at vds = [expr {$char_vdd / 2.0}] V, vds sweeps at vgs = [join $char_curves {, }] V\n"
    append text "# units: temp C, vgs and vds V, id_per_w A/m (uA/um), gm_id and gds_id 1/V\n"
    append text [join $char_sweep_columns \t]\n[join $rows \n]\n "# end\n"
    set reference [expr {100e-9 * $width / $length}]
    set brief "$command\n$polarity\n"
    append brief "# vt_sqrt and beta from the tangent to sqrt(id) at its steepest point, beta_per_square = beta L/W\n"
    append brief "# vt_cc where id = 100 nA x W/L = [format %.4g $reference] A, for nmos and pmos alike\n"
    append brief "# units: temp C, vt_sqrt and vt_cc V, beta and beta_per_square A/V^2\n"
    append brief [join $char_summary_columns \t]\n[join $summary \n]\n "# end\n"

    # checked by the reader before anything is written
    char_parse $table $text $summary_path $brief
    write_file $summary_path $brief
    write_file $table $text

    puts $table
    puts $summary_path
    foreach line $summary {
        lassign [split $line \t] corner temp vt beta per_square vt_cc
        if {$corner eq "tt" && $temp == 27} {
            puts "tt 27 C: vt_sqrt = $vt V, beta_per_square = $per_square A/V^2, vt_cc = $vt_cc V"
        }
    }
}

mast::register "char" "-dev NAME -L LENGTH \[-W WIDTH\] \[-jobs N\] \[-out FOLDER\]" mast::char_command
