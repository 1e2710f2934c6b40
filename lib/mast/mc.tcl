namespace eval mast::mc {
    variable header {row where value unit netlist}
}

# signoff's spec/values.csv as a list of rows, each a dict of its five fields
proc mast::mc::read_values {path} {
    variable header
    package require csv
    set lines [split [string trimright [mast::read_file $path "values file"] \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        mast::fail 2 "$path does not start with the header '[join $header ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        # csv::split takes an unbalanced quote without complaint, so a line must also come back whole
        if {[llength $fields] != [llength $header] || [csv::join $fields] ne $line} {
            mast::fail 2 "$path line $number is not a row of [llength $header] fields: $line"
        }
        set row {}
        foreach key $header field $fields {dict set row $key $field}
        if {![string is double -strict [dict get $row value]]} {
            mast::fail 2 "$path line $number has no number in its value field: $line"
        }
        lappend rows $row
    }
    return $rows
}

# values of one row at one corner, in file order, as {sample value ...}
proc mast::mc::corner_samples {rows name corner} {
    set result {}
    foreach row $rows {
        if {[dict get $row row] ne $name} continue
        if {![regexp "^$corner sample (\\d+)\$" [dict get $row where] -> sample]} continue
        if {[dict exists $result $sample]} {mast::fail 2 "sample $sample of $name at $corner is listed twice"}
        dict set result $sample [dict get $row value]
    }
    return $result
}

# a value of a statistic row at one corner, such as "tt, sigma/mean of 400 samples"
proc mast::mc::corner_statistic {rows name corner statistic count} {
    set result {}
    foreach row $rows {
        if {[dict get $row row] eq $name && [dict get $row where] eq "$corner, $statistic of $count samples"} {
            lappend result [dict get $row value]
        }
    }
    if {![llength $result]} {mast::fail 2 "no $statistic of $count samples in row $name at $corner"}
    return $result
}

# I_Q and offset of every sample of a signoff sim run at one corner: the values file gives the
# samples and their I_Q, each sample's run.log the offset and the same I_Q
proc mast::mc::read_corner {run corner count} {
    set values [file join $run spec values.csv]
    set iq [corner_samples [read_values $values] iq_out_mismatch $corner]
    if {[dict size $iq] != $count} {
        mast::fail 2 "$values has [dict size $iq] samples of iq_out_mismatch at $corner, $count asked"
    }
    set result {}
    dict for {sample value} $iq {
        set log [file join $run spec mc ${corner}_sample_$sample run.log]
        if {![file exists $log]} {mast::fail 2 "sample $sample at $corner has no run.log ($log)"}
        set figures [mast::bench::figures $log {iq_out_ua offset_mv}]
        set logged [dict get $figures iq_out_ua]
        if {abs($logged - $value) > 1e-6 * abs($value)} {
            mast::fail 2 "sample $sample at $corner: iq_out_ua is $logged in $log and $value in $values"
        }
        dict set result $sample [list iq $value offset [dict get $figures offset_mv]]
    }
    return $result
}

# count, mean, sigma (n - 1), sigma/mean, least and greatest of {sample value ...}
proc mast::mc::statistics {samples} {
    set count [dict size $samples]
    if {$count < 2} {mast::fail 2 "statistics need at least 2 samples, got $count"}
    set values [dict values $samples]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set least {}
    set greatest {}
    dict for {sample value} $samples {
        if {$least eq "" || $value < [lindex $least 1]} {set least [list $sample $value]}
        if {$greatest eq "" || $value > [lindex $greatest 1]} {set greatest [list $sample $value]}
    }
    return [dict create count $count mean $mean sigma $sigma \
        ratio [expr {$mean == 0 ? "" : $sigma / $mean}] \
        least [lindex $least 1] least_sample [lindex $least 0] \
        greatest [lindex $greatest 1] greatest_sample [lindex $greatest 0]]
}

proc mast::mc::outside {samples low high} {
    set count 0
    foreach value [dict values $samples] {
        if {$value < $low || $value > $high} {incr count}
    }
    return $count
}

# the sizing's estimate of sigma(I_Q)/I_Q and its parts from line_driver.param; every line must parse
proc mast::mc::read_estimate {path corners} {
    set values {}
    set number 0
    foreach line [split [mast::read_file $path "parameter file"] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> key value]} {
            mast::fail 2 "[file tail $path] line $number does not read as 'name = value': '$line'"
        }
        dict set values $key $value
    }
    set keys {sigma_iq_estimate sigma_mirrors sigma_vbn}
    foreach corner $corners {lappend keys vbn_slope_$corner vbn_sigma_$corner iq_$corner}
    set result {}
    foreach key $keys {
        if {![dict exists $values $key]} {mast::fail 2 "[file tail $path] holds no $key"}
        set value [dict get $values $key]
        if {![string is double -strict $value] || [catch {expr {abs($value)}} size] || $size > 1e300} {
            mast::fail 2 "[file tail $path]: $key is '$value', not a finite number"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# the error in percent of a measured sigma against an estimate, and 1 when it is within limit
proc mast::mc::agreement {measured estimate {limit 30}} {
    set error [mast::qf::error_pct $measured $estimate]
    return [list $error [expr {$error <= $limit}]]
}

# sigma of the input-referred offset from VT mismatch alone: each device is a dict of name,
# model, w and l in metres and weight, the move of in per volt of |VT|; sigma(VT) is
# A_VT / sqrt(W L), and a matched pair of opposite weights gives sqrt(2) of one device
proc mast::mc::offset_sigma {devices avt} {
    set parts {}
    set sum 0.0
    foreach device $devices {
        set model [dict get $device model]
        if {![dict exists $avt $model]} {mast::fail 2 "no A_VT for model '$model' of [dict get $device name]"}
        set area [expr {[dict get $device w] * [dict get $device l]}]
        if {$area <= 0} {mast::fail 2 "[dict get $device name] has no gate area"}
        set sigma_vt [expr {[dict get $avt $model] / sqrt($area)}]
        set share [expr {abs([dict get $device weight]) * $sigma_vt}]
        set sum [expr {$sum + $share ** 2}]
        lappend parts [dict merge $device [dict create sigma_vt $sigma_vt share $share]]
    }
    set parts [lsort -decreasing -command [list apply {{a b} {
        expr {[dict get $a share] < [dict get $b share] ? -1 : [dict get $a share] > [dict get $b share]}
    }}] $parts]
    return [dict create sigma [expr {sqrt($sum)}] parts $parts]
}

# sensitivity of in to each device's threshold

# the netlist with a 0 V source in series with the gate of every MOS device that carries
# current; MOS capacitors (drain on source) are left alone. Returns the text and the devices,
# each with its path below the bench's xdut and the name of its source.
proc mast::mc::gate_sources {text top} {
    set cells {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            dict set cells $current {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne ""} {
            dict lappend cells $current $line
        }
    }
    if {![dict exists $cells $top]} {mast::fail 2 "the netlist has no subcircuit $top"}

    # paths of each cell below xdut
    set paths [dict create $top xdut]
    set queue [list $top]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        foreach line [dict get $cells $cell] {
            set words [regexp -all -inline {\S+} $line]
            set last [string tolower [lindex [lsearch -all -inline -not $words *=*] end]]
            if {[string match -nocase x* [lindex $words 0]] && [dict exists $cells $last]} {
                dict set paths $last "[dict get $paths $cell].[string tolower [lindex $words 0]]"
                lappend queue $last
            }
        }
    }

    set devices {}
    set lines {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        }
        if {$current ne "" && [dict exists $paths $current] && [regexp -nocase \
                {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$} \
                $line -> instance drain gate source bulk model parameters] && $drain ne $source} {
            set instance [string tolower $instance]
            if {![regexp {(?:^|\s)w=(\S+)} $parameters -> w] || ![regexp {(?:^|\s)l=(\S+)} $parameters -> l]} {
                mast::fail 2 "$instance in $current has no w= or l=: $line"
            }
            set node vt_$instance
            set vsource vvt_$instance
            lappend lines "$instance $drain $node $source $bulk $model $parameters" "$vsource $node $gate dc 0"
            lappend devices [dict create name "[dict get $paths $current].$instance" cell $current \
                instance $instance model [string tolower $model] w [mast::value $w] l [mast::value $l] \
                vsource "v.[dict get $paths $current].$vsource"]
            continue
        }
        lappend lines $line
    }
    if {![llength $devices]} {mast::fail 2 "the netlist has no MOS device below $top"}
    return [list [join $lines \n] $devices]
}

# the bench with its control block replaced by a nominal op and, for each device, an op with
# |VT| raised and one with it lowered by step; an nmos gate is lowered, a pmos gate raised
proc mast::mc::sensitivity_deck {bench header build devices step} {
    set deck [mast::bench::deck $bench $header $build]
    set start [string first "\n.control" $deck]
    set end [string first "\n.endc" $deck]
    if {$start < 0 || $end < $start} {mast::fail 2 "$bench has no .control block"}
    set lines [list .control "set num_threads=1" "set numdgt=12" \
        op "let in_nominal = v(in)" "let out_nominal = v(out) - v(mid)" "print in_nominal" "print out_nominal"]
    set index 0
    foreach device $devices {
        incr index
        set sense [expr {[dict get $device model] eq "sg13_lv_nmos" ? -1 : 1}]
        set vsource [dict get $device vsource]
        foreach {label sign} {up 1 down -1} {
            lappend lines [format "alter %s dc = %.6g" $vsource [expr {$sense * $sign * $step}]] op \
                "let in_${index}_$label = v(in)" "print in_${index}_$label"
        }
        lappend lines "alter $vsource dc = 0"
    }
    lappend lines .endc .end
    return "[string range $deck 0 $start][join $lines \n]\n"
}

# weights of each device's |VT| on in (V/V) at a corner, with out held by the bench's loop;
# names, if given, narrow the devices to those paths
proc mast::mc::sensitivities {bench build corner folder netlist {step 2e-3} {names {}}} {
    lassign [gate_sources [mast::read_file $netlist netlist] line_driver] text devices
    if {[llength $names]} {
        set devices [lmap device $devices {expr {[dict get $device name] in $names ? $device : [continue]}}]
        if {[llength $devices] != [llength $names]} {mast::fail 2 "the netlist lacks some of the devices $names"}
    }
    set shifted [file join $folder shifted.spice]
    set deck [sensitivity_deck $bench [mast::bench::corner_header $corner $shifted] $build $devices $step]
    set log [file join $folder run.log]
    mast::prepare_run $folder $deck
    mast::write_file $shifted $text
    mast::run_pool [list $folder] 1
    set printed {}
    foreach line [split [mast::read_file $log] \n] {
        if {[regexp {^(in_\w+|out_nominal) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set printed $name $value
        }
    }
    foreach name {in_nominal out_nominal} {
        if {![dict exists $printed $name]} {mast::fail 2 "$log prints no $name"}
    }
    set result {}
    set index 0
    foreach device $devices {
        incr index
        foreach label {up down} {
            if {![dict exists $printed in_${index}_$label]} {
                mast::fail 2 "$log prints no in_${index}_$label ([dict get $device name])"
            }
        }
        set weight [expr {([dict get $printed in_${index}_up] - [dict get $printed in_${index}_down]) / (2 * $step)}]
        lappend result [dict merge $device [dict create weight $weight]]
    }
    return [dict create devices $result in [dict get $printed in_nominal] out [dict get $printed out_nominal]]
}
