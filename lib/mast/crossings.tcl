namespace eval mast::crossings {
    # the files of a signoff run folder that hold printed figures, in the order they are written
    variable logs {run.log post.log command.log}
}

# a finite number as ngspice or a post step prints it
proc mast::crossings::is_number {text} {
    if {![mast::char_is_number $text] || [catch {expr {abs(double($text))}} size]} {return 0}
    return [expr {$size < 1e300}]
}

# [[spec]] rows of a signoff configuration and of the files it includes, as a dict of name to a
# dict of its keys; include paths are taken from root, as signoff takes them from the project's
proc mast::crossings::read_rows {path {root .}} {
    set rows {}
    set table ""
    set row {}
    set number 0
    foreach line [split [mast::read_file $path configuration] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?$} $line -> name]} {
            set rows [add_row $rows $row $path]
            set table $name
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            mast::fail 2 "$path line $number does not read as key = value: $line"
        }
        set value [toml_value $text]
        if {$value eq ""} {
            mast::fail 2 "$path line $number has a value that is not read: $line"
        }
        if {$table eq "" && $key eq "include"} {
            set rows [dict merge $rows [read_rows [file join $root [lindex $value 1]] $root]]
            continue
        }
        if {$table ne "spec"} continue
        if {$key in {min max} && ![is_number [lindex $value 1]]} {
            mast::fail 2 "$path line $number: $key is [lindex $value 1], not a number"
        }
        dict set row $key [lindex $value 1]
    }
    return [add_row $rows $row $path]
}

# a TOML value on one line as {kind value}, or "" where it is not one
proc mast::crossings::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"\s*(#.*)?$} $text -> string]} {return [list string $string]}
    regsub {\s+#.*$} $text {} text
    if {$text in {true false}} {return [list boolean $text]}
    if {[mast::char_is_number $text]} {return [list number $text]}
    if {[regexp {^\[.*\]$} $text] || [regexp {^\{.*\}$} $text]} {return [list list $text]}
    return ""
}

proc mast::crossings::add_row {rows row path} {
    if {![dict size $row]} {return $rows}
    foreach key {name figure} {
        if {![dict exists $row $key]} {mast::fail 2 "$path has a \[\[spec\]\] row without its $key"}
    }
    set name [dict get $row name]
    if {[dict exists $rows $name]} {mast::fail 2 "$path repeats the row $name"}
    dict set rows $name $row
    return $rows
}

# the one row without samples or points of its own that judges a figure such as
# quiescent.iq_out_ua; a row with at runs its own points at every corner, the crossings included
proc mast::crossings::row_of {rows figure} {
    set found {}
    dict for {name row} $rows {
        if {[dict get $row figure] eq $figure && ![dict exists $row samples] && ![dict exists $row at]} {lappend found $name}
    }
    if {[llength $found] != 1} {
        mast::fail 2 "[llength $found] rows without samples or at judge $figure ([join $found {, }])"
    }
    return [lindex $found 0]
}

# limits of a row as {min max}, an empty string where the row has none
proc mast::crossings::limits {row} {
    return [lmap key {min max} {expr {[dict exists $row $key] ? [dict get $row $key] : ""}}]
}

# figures of one run folder: every name as {ok VALUE}, {missing REASON} or {garbled REASON};
# context names the figures that a missing one quotes, as {name {other ...}}
proc mast::crossings::read_figures {folder names {context {}}} {
    variable logs
    set printed {}
    set read {}
    if {[file isdirectory $folder]} {
        foreach log $logs {
            set path [file join $folder $log]
            if {![file exists $path]} continue
            lappend read $log
            foreach line [split [mast::read_file $path log] \n] {
                if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
                    dict lappend printed $name $value
                }
            }
        }
    }
    set result {}
    foreach name $names {
        if {![file isdirectory $folder]} {
            dict set result $name [list missing "no run folder $folder"]
            continue
        }
        if {![llength $read]} {
            dict set result $name [list missing "no log in $folder"]
            continue
        }
        if {![dict exists $printed $name]} {
            set quoted {}
            if {[dict exists $context $name]} {
                foreach other [dict get $context $name] {
                    if {[dict exists $printed $other]} {lappend quoted "$other = [lindex [dict get $printed $other] end]"}
                }
            }
            set reason "$folder printed no $name"
            if {[llength $quoted]} {append reason " ([join $quoted {, }])"}
            dict set result $name [list missing $reason]
            continue
        }
        set values [lsort -unique [dict get $printed $name]]
        set garbled {}
        foreach value $values {
            if {![is_number $value]} {lappend garbled $value}
        }
        if {[llength $garbled]} {
            dict set result $name [list garbled "$folder printed $name = '[lindex $garbled 0]', not a number"]
            continue
        }
        set numbers [lsort -unique -real $values]
        if {[llength $numbers] > 1 && [lindex $numbers 0] != [lindex $numbers end]} {
            dict set result $name [list garbled "$folder printed $name as [join $numbers { and }]"]
            continue
        }
        dict set result $name [list ok [lindex $numbers 0]]
    }
    return $result
}

# verdict of a reading against min and max, either of which may be empty: met, under or over,
# and missing or garbled for a reading without a number
proc mast::crossings::judge {reading min max} {
    lassign $reading state value
    if {$state ne "ok"} {return $state}
    if {$min ne "" && $value < $min} {return under}
    if {$max ne "" && $value > $max} {return over}
    return met
}

# a table cell: the value in its format with the verdict of a miss, or the state of a reading
proc mast::crossings::cell {reading verdict format {stretch 0}} {
    lassign $reading state value
    if {$state ne "ok"} {return $state}
    set text [format $format $value]
    if {$verdict in {under over}} {append text [expr {$stretch ? " stretch miss" : " MISS"}]}
    return $text
}

# a limit in words, as signoff's table gives it
proc mast::crossings::limit_text {min max unit} {
    set parts {}
    if {$min ne ""} {lappend parts "at least [format %g $min]"}
    if {$max ne ""} {lappend parts "at most [format %g $max]"}
    if {![llength $parts]} {return "none"}
    return "[join $parts {, }][expr {$unit eq "" ? "" : " $unit"}]"
}

# mismatch at one crossing from the samples of signoff's values file: I_Q's count, mean, sigma,
# least and greatest and its count outside low to high; the least held margin and the largest
# ring where the drive bench ran. Each samples argument is {sample value ...}, gm and ring may be
# empty where the drive bench did not run; asked is the count of samples that each must hold.
proc mast::crossings::mismatch {iq gm ring asked low high} {
    set result [dict create asked $asked]
    foreach {name samples} [list iq $iq gm $gm ring $ring] {
        dict set result ${name}_count [dict size $samples]
        foreach {sample value} $samples {
            if {![is_number $value]} {mast::fail 2 "sample $sample of $name is '$value', not a number"}
        }
    }
    if {[dict size $iq] >= 2} {
        set statistics [mast::mc::statistics $iq]
        foreach key {mean sigma least least_sample greatest greatest_sample} {
            dict set result iq_$key [dict get $statistics $key]
        }
    }
    dict set result iq_outside [mast::mc::outside $iq $low $high]
    if {[dict size $gm]} {
        lassign [extreme $gm least] sample value
        dict set result gm_least $value
        dict set result gm_sample $sample
    }
    if {[dict size $ring]} {
        lassign [extreme $ring greatest] sample value
        dict set result ring_largest $value
        dict set result ring_sample $sample
    }
    return $result
}

# the sample of the least or greatest value as {sample value}; of equal values, the lowest sample
proc mast::crossings::extreme {samples which} {
    set best {}
    foreach sample [lsort -dictionary [dict keys $samples]] {
        set value [dict get $samples $sample]
        if {$best eq ""
                || ($which eq "least" && $value < [lindex $best 1])
                || ($which eq "greatest" && $value > [lindex $best 1])} {
            set best [list $sample $value]
        }
    }
    return $best
}

# the study's signoff configuration: the project's, each crossing as a corner (name, process,
# temp, vdd and passives, wcs or bcs for both resistors and capacitors), and rows without
# limits that draw samples of I_Q and of the kicked holds at the worst crossings
proc mast::crossings::config {include crossings samples iq_points drive_points} {
    set lines [list "# generated by study/crossings.tcl; edit the script, not this file" "include = \"$include\""]
    dict for {name crossing} $crossings {
        foreach key {process temp vdd passives} {
            if {![dict exists $crossing $key]} {mast::fail 2 "crossing $name has no $key"}
        }
        dict with crossing {}
        if {$passives ni {wcs bcs}} {mast::fail 2 "crossing $name has passives '$passives', not wcs or bcs"}
        if {![is_number $temp] || ![is_number $vdd]} {mast::fail 2 "crossing $name has temp '$temp' and vdd '$vdd'"}
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" "temp = $temp" "vdd = $vdd" \
            "res = \"$passives\"" "cap = \"$passives\""
    }
    foreach {row figure unit about points reason} [list \
            crossing_iq quiescent.iq_out_ua uA "Output-branch quiescent current under mismatch" $iq_points \
            "the ends of I_Q over the crossings" \
            crossing_ring drive.ring_mv mV "Largest ring of the kicked holds under mismatch" $drive_points \
            "the released rings at fast, cold and high supply" \
            crossing_held_gm drive.held_gm_db dB "Least gain margin of the held states under mismatch" $drive_points \
            "the released rings at fast, cold and high supply"] {
        foreach point $points {
            if {![dict exists $crossings $point]} {mast::fail 2 "$row names $point, which is no crossing"}
        }
        lappend lines "" {[[spec]]} "name = \"$row\"" "about = \"$about\"" "figure = \"$figure\"" \
            "cell = \"line_driver\"" "unit = \"$unit\"" "samples = $samples" \
            "corners = \[[join [lmap point $points {string cat \" $point \"}] {, }]\]" \
            "reason = \"$reason\"" "stretch = true"
    }
    return [join $lines \n]\n
}
