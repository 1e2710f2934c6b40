source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign [study_options bias $argv] jobs fresh
set command [join [concat tclsh study/bias.tcl $argv]]

set study build/bias_study
set bench benches/quiescent.sp

# the attempts in order; the first is the generator of the crossings study, and the first two
# break the budget and the gm/ID bound at the range's ends, so they are checked at the locked
# corners only to get their figures
set choices {
    rppd {-resistor rppd -core 6 -reference 2 -centre 1 -cascodes 0 -range 0}
    rppd_half_mr {-resistor rppd -core 12 -reference 1 -centre 1 -cascodes 0 -range 0}
    series_0.4 {-resistor series -mix 0.4 -core 12 -reference 1 -centre 1 -cascodes 0}
    series_0.5 {-resistor series -mix 0.5 -core 12 -reference 1 -centre 1 -cascodes 0}
    series_0.5_centre {-resistor series -mix 0.5 -core 12 -reference 1 -centre 0.95 -cascodes 0}
    cascode {-resistor series -mix 0.5 -core 12 -reference 1 -centre 0.94 -cascodes 1}
    chosen {}
}

# the temperature sweep at 1.2 V pairs the resistor corner with the process, so ss at 125 C is
# slow_hot and ff at -40 C is fast_cold; the crossings add the supply ends and the passives
# against the transistors
set processes {tt ss ff}
set temps {-40 27 125}
set resistor_corner {tt res_typ ss res_wcs ff res_bcs}
set points {}
foreach process $processes {
    foreach temp $temps {
        dict set points ${process}_$temp [list $process $temp 1.2 [dict get $resistor_corner $process]]
    }
}
foreach {name process temp vdd res} {
    ss_cold_low ss -40 1.14 res_wcs
    ss_hot_low ss 125 1.14 res_wcs
    ff_hot_low ff 125 1.14 res_bcs
    ff_cold_high_bcs ff -40 1.26 res_bcs
    ff_hot_high ff 125 1.26 res_bcs
    ss_bcs ss 27 1.2 res_bcs
    ff_wcs ff 27 1.2 res_wcs
    ff_cold_high_wcs ff -40 1.26 res_wcs
    tt_hot tt 125 1.2 res_bcs
} {
    dict set points $name [list $process $temp $vdd $res]
}
set locked {tt tt_27 slow_hot ss_125 fast_cold ff_-40}

set iq_low 60.0
set iq_high 160.0
set total_limit 220.0
set bias_limit 20.0
set gmid_limit 12.0
set devices {mp1 pmos mp2a pmos mn1 nmos mn2 nmos}
set names {mp1 MP1 mp2a MP2A mn1 MN1 mn2 MN2}

set inputs {ab_stage.spice line_driver.param miller.spice}
foreach path [concat build/char [lmap name $inputs {file join build size $name}]] {
    if {![file exists $path]} {
        puts stderr "bias study: $path is missing, run make size first"
        exit 2
    }
}
if {$fresh} {file delete -force $study}
file mkdir $study
set started [clock milliseconds]

# sizing pool

# a sizing is reused only when it is newer than the code, the tables and the stage it came from
set size_sources [concat bin/mast [glob lib/mast/*.tcl] [glob build/char/*.tsv] \
    [lmap name $inputs {file join build size $name}]]
set size_newest [tcl::mathfunc::max {*}[lmap path $size_sources {file mtime $path}]]

proc size_reusable {folder arguments} {
    set path [file join $folder size.status]
    if {![file exists $path] || [file mtime $path] < $::size_newest} {return 0}
    lassign [split [mast::read_file $path] \n] code recorded
    if {$recorded ne $arguments} {return 0}
    foreach name $::inputs {
        set copy [file join $folder size $name]
        if {![file exists $copy] || [mast::read_file $copy] ne [mast::read_file [file join build size $name]]} {return 0}
    }
    if {$code eq "0"} {return [file exists [file join $folder size line_driver.spice]]}
    return [expr {$code in {2 3}}]
}

proc size_start {folder arguments} {
    file delete -force $folder
    file mkdir [file join $folder size]
    exec ln -s ../../char [file join $folder char]
    foreach name $::inputs {
        file copy [file join build size $name] [file join $folder size $name]
    }
    size_launch $folder $arguments {size bias}
}

set to_size {}
dict for {choice arguments} $choices {
    set folder [file join $study $choice]
    if {![size_reusable $folder $arguments]} {lappend to_size [list $folder $arguments]}
}
puts "sizing [llength $to_size] of [dict size $choices] choices, $jobs at a time"
size_pool $to_size $jobs size_start
puts "sizing done after [elapsed]"

# resistor chains from the sizing report
proc size_result {folder} {
    lassign [split [mast::read_file [file join $folder size.status]] \n] code
    set result [dict create code $code chains {}]
    if {$code ne "0"} {
        dict set result refusal [size_refusal $folder {size bias} $code]
        return $result
    }
    set chains {}
    foreach line [split [mast::read_file [file join $folder size.log]] \n] {
        if {[regexp {^(\w+): (\d+) segments of (\S+) x (\S+), (\S+) squares, (\S+) ohm$} $line \
                -> kind count width length squares value]} {
            lappend chains [dict create kind $kind count $count w [mast::value $width] l [mast::value $length] \
                squares $squares value $value]
        } elseif {[regexp {^R (\S+) ohm$} $line -> value]} {
            dict set result resistance $value
        }
    }
    if {![llength $chains] || ![dict exists $result resistance]} {
        puts stderr "bias study: [file join $folder size.log] names no resistor"
        exit 2
    }
    dict set result chains $chains
    return $result
}

set sized {}
dict for {choice arguments} $choices {
    dict set sized $choice [size_result [file join $study $choice]]
}

# quiescent decks

set probes [list \
    "let ib_ua = abs(@n.xdut.xbias.xmr.nsg13_lv_pmos\[ids\]) * 1e6" {echo "ib_ua = $&ib_ua"} \
    "let core_ua = abs(@n.xdut.xbias.xmn1.nsg13_lv_nmos\[ids\]) * 1e6" {echo "core_ua = $&core_ua"} \
    "let startup_ua = abs(@n.xdut.xbias.xms2.nsg13_lv_nmos\[ids\]) * 1e6" {echo "startup_ua = $&startup_ua"}]
foreach {device model} $devices {
    set instance "@n.xdut.xbias.x$device.nsg13_lv_$model"
    lappend probes "let ${device}_gmid = abs($instance\[gm\] / $instance\[ids\])" "echo \"${device}_gmid = \$&${device}_gmid\""
}
set keys {iq_out_ua idr_ua ibias_ua idd_ua qc offset_mv ib_ua core_ua startup_ua}
foreach {device model} $devices {lappend keys ${device}_gmid}

proc quiescent_deck {folder point} {
    lassign [dict get $::points $point] process temp vdd res
    set netlist [file join $folder size line_driver.spice]
    set deck [mast::bench::deck $::bench [bench_header $process $res $temp $vdd $netlist] $folder]
    set at [string last "\n.endc" $deck]
    if {$at < 0} {mast::fail 2 "$::bench has no .endc line"}
    return "[string range $deck 0 $at][join $::probes \n][string range $deck $at end]"
}

proc bench_folder {choice point} {
    return [file join $::study $choice $point]
}

proc bench_complete {folder} {
    set log [file join $folder run.log]
    if {[mast::ngspice_failed $log]} {return 0}
    set values [mast::figures $log]
    foreach key $::keys {
        if {![dict exists $values $key]} {return 0}
    }
    return 1
}

set bench_folders {}
set bench_pending {}
dict for {choice result} $sized {
    if {[dict get $result code] ne "0"} continue
    set netlist [file join $study $choice size line_driver.spice]
    foreach point [dict keys $points] {
        set folder [bench_folder $choice $point]
        set deck [quiescent_deck [file join $study $choice] $point]
        lappend bench_folders $folder
        set previous [file join $folder run.sp]
        set log [file join $folder run.log]
        if {[file exists $previous] && [mast::read_file $previous] eq $deck && [file exists $log]
                && [file mtime $log] >= [file mtime $netlist] && [bench_complete $folder]} {
            continue
        }
        mast::prepare_run $folder $deck
        lappend bench_pending $folder
    }
}

puts "running [llength $bench_pending] of [llength $bench_folders] quiescent decks"
set pool_failed [bench_pool $bench_pending $jobs bias]
puts "benches done after [elapsed]"

set benches {}
foreach folder $bench_folders {
    if {$folder ni $pool_failed && [bench_complete $folder]} {
        dict set benches $folder [dict create status ok figures [mast::figures [file join $folder run.log]]]
    } else {
        dict set benches $folder [dict create status failed]
    }
}

# records

proc figure {choice point key {format %.6g}} {
    set folder [bench_folder $choice $point]
    if {![dict exists $::benches $folder]} {return -}
    set record [dict get $::benches $folder]
    if {[dict get $record status] ne "ok"} {return failed}
    return [number [dict get $record figures $key] $format]
}

proc sized_ok {choice} {
    return [expr {[dict get $::sized $choice code] eq "0"}]
}

proc point_label {point} {
    lassign [dict get $::points $point] process temp vdd res
    return "$process, $temp C, $vdd V, [string range $res 4 end]"
}

set rows {}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    dict for {point setting} $points {
        set row [list $choice $point {*}$setting [bench_folder $choice $point]]
        foreach key $keys {lappend row [figure $choice $point $key]}
        lappend rows $row
    }
}
write_tsv [file join $study runs.tsv] [concat {choice point process temp vdd resistor_corner folder} $keys] $rows

# tables

set sections {}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
lappend sections "Made by ``$command`` on $date. Every point is the ``quiescent`` testbench at trim code 8 on the\
schematic line driver of its choice. I_MR is the current of MR, which the DAC delivers."

# resistor chains
set rows {}
set refusals {}
dict for {choice arguments} $choices {
    set result [dict get $sized $choice]
    set shown [expr {$arguments eq "" ? "(defaults)" : "``$arguments``"}]
    if {![sized_ok $choice]} {
        lappend rows [list $choice $shown "refused (exit [dict get $result code])" - - -]
        lappend refusals "$choice: [dict get $result refusal]"
        continue
    }
    set parts {}
    set lengths {rppd 0.0 rsil 0.0}
    foreach chain [dict get $result chains] {
        set kind [dict get $chain kind]
        lappend parts [format "%s %d x %.2f um" $kind [dict get $chain count] [expr {[dict get $chain l] * 1e6}]]
        dict set lengths $kind [expr {[dict get $lengths $kind] + [dict get $chain count] * [dict get $chain l] * 1e6}]
    }
    lappend rows [list $choice $shown [number [expr {[dict get $result resistance] / 1e3}] %.2f] [join $parts ", "] \
        [number [dict get $lengths rppd] %.0f] [number [dict get $lengths rsil] %.0f]]
}
lappend sections [rst_table "Resistor of each choice, 0.5 um wide" \
    {choice arguments "R (kohm)" segments "rppd length (um)" "rsil length (um)"} $rows]
if {[llength $refusals]} {
    lappend sections "Refused choices:\n\n[join [lmap line $refusals {string cat "* " $line}] \n]"
}

# every point of each choice
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    set rows {}
    foreach point [dict keys $points] {
        set gmid {}
        foreach {device model} $devices {lappend gmid [figure $choice $point ${device}_gmid]}
        set largest -
        if {[lsearch -not -regexp $gmid {^[-+0-9.eE]+$}] < 0} {set largest [format %.2f [tcl::mathfunc::max {*}$gmid]]}
        lappend rows [list $point [point_label $point] [figure $choice $point ib_ua %.3f] \
            [figure $choice $point iq_out_ua %.1f] [figure $choice $point idr_ua %.1f] \
            [figure $choice $point ibias_ua %.2f] [figure $choice $point idd_ua %.1f] $largest]
    }
    lappend sections [rst_table "Quiescent currents (uA) of $choice" \
        {point "process, temp, supply, passives" I_MR I_Q I_DR bias total "gm/ID"} $rows]
}

# extremes and margins over every point
proc extreme {choice key pick} {
    set best {}
    foreach point [dict keys $::points] {
        set value [figure $choice $point $key]
        if {![string is double -strict $value]} {return [list failed $point]}
        if {$best eq "" || ($pick eq "max" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $point]
        }
    }
    return $best
}

proc largest_gmid {choice} {
    set best {}
    foreach point [dict keys $::points] {
        foreach {device model} $::devices {
            set value [figure $choice $point ${device}_gmid]
            if {![string is double -strict $value]} {return [list failed $point]}
            if {$best eq "" || $value > [lindex $best 0]} {set best [list $value "[dict get $::names $device] at $point"]}
        }
    }
    return $best
}

set rows {}
set margins {}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    set least [extreme $choice iq_out_ua min]
    set most [extreme $choice iq_out_ua max]
    set total [extreme $choice idd_ua max]
    set bias [extreme $choice ibias_ua max]
    set gmid [largest_gmid $choice]
    if {"failed" in [list [lindex $least 0] [lindex $most 0] [lindex $total 0] [lindex $bias 0] [lindex $gmid 0]]} {
        lappend rows [list $choice failed - - - - - -]
        continue
    }
    set high [figure $choice ff_cold_high_bcs iq_out_ua]
    set low [figure $choice ss_cold_low iq_out_ua]
    lappend rows [list $choice "[format %.1f [lindex $least 0]] ([lindex $least 1])" \
        "[format %.1f [lindex $most 0]] ([lindex $most 1])" "[format %.1f [lindex $total 0]] ([lindex $total 1])" \
        "[format %.2f [lindex $bias 0]] ([lindex $bias 1])" "[format %.2f [lindex $gmid 0]] ([lindex $gmid 1])" \
        [format %.3f [expr {$high / $low}]] [figure $choice tt_27 iq_out_ua %.1f]]
    set margin [expr {min([lindex $least 0] - $iq_low, $iq_high - [lindex $most 0], $total_limit - [lindex $total 0])}]
    lappend margins [list $choice [format %.1f [expr {[lindex $least 0] - $iq_low}]] \
        [format %.1f [expr {$iq_high - [lindex $most 0]}]] [format %.1f [expr {$total_limit - [lindex $total 0]}]] \
        [format %.2f [expr {$bias_limit - [lindex $bias 0]}]] [format %.1f $margin]]
}
lappend sections [rst_table "Extremes over the [dict size $points] points" \
    {choice "least I_Q" "largest I_Q" "largest total" "largest bias" "largest gm/ID" "ff_cold_high_bcs / ss_cold_low" "I_Q at tt"} $rows]
lappend sections [rst_table "Margins (uA) over the [dict size $points] points" \
    {choice "I_Q - 60" "160 - I_Q" "220 - total" "20 - bias" "least of the first three"} $margins]
lappend sections "The study took [elapsed] with -jobs $jobs."
mast::write_file [file join $study tables.rst] [join $sections \n\n]\n

# figures of the temperature sweep: the first attempt, the last without cascodes and the choice

set shown [lmap choice {rppd series_0.5_centre chosen} {expr {[sized_ok $choice] ? $choice : [continue]}}]
set lines {}
foreach choice $shown {
    foreach process $processes {
        lappend lines "# $choice $process, [dict get $resistor_corner $process]"
        foreach temp $temps {
            lappend lines [join [list $temp [number [figure $choice ${process}_$temp iq_out_ua]] \
                [number [figure $choice ${process}_$temp ib_ua]]]]
        }
        lappend lines "" ""
    }
}
set data [file join $study temperature.dat]
mast::write_file $data [join $lines \n]\n
file mkdir doc/figures
foreach {name column label} {
    bias_iq_temperature 2 "I_Q (uA)"
    bias_ib_temperature 3 "I_MR (uA)"
} {
    set variables [list "data='$data'" "output='doc/figures/$name.png'" "column=$column" "label='$label'" \
        "choices='[join $shown]'" "window=[expr {$column == 2}]"]
    if {[catch {exec -ignorestderr gnuplot -e [join $variables {; }] study/bias_temperature.gp} message]} {
        puts stderr "bias study: gnuplot failed on $name: $message"
        exit 1
    }
}

puts "study done after [elapsed]: [file join $study tables.rst], doc/figures/bias_iq_temperature.png, doc/figures/bias_ib_temperature.png"
