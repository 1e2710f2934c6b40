source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign [study_options bias $argv] jobs fresh
set command [join [concat tclsh study/bias.tcl $argv]]

set study build/bias_study
set bench benches/quiescent.sp
set choices {
    rppd {-resistor rppd}
    series_0.1 {-resistor series -mix 0.1}
    series_0.25 {-resistor series -mix 0.25}
    series_0.4 {-resistor series -mix 0.4}
    rsil {-resistor rsil}
}
set processes {tt ss ff}
set temps {-40 27 125}
set resistor_corner {tt res_typ ss res_wcs ff res_bcs}

# these three points are the locked corners, the other six are temperature sweeps of the same pairing
set locked {tt {tt 27} slow_hot {ss 125} fast_cold {ff -40}}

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
puts "sizing [llength $to_size] of [dict size $choices] resistor choices, $jobs at a time"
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

proc quiescent_deck {folder process temp} {
    set netlist [file normalize [file join $folder size line_driver.spice]]
    set header [list ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib [dict get $::resistor_corner $process]" \
        ".temp $temp" ".param vdd=1.2" ".include $netlist"]
    set deck [mast::bench::deck $::bench $header $folder]
    set at [string last "\n.endc" $deck]
    if {$at < 0} {mast::fail 2 "$::bench has no .endc line"}
    return "[string range $deck 0 $at][join $::probes \n][string range $deck $at end]"
}

proc bench_folder {choice process temp} {
    return [file join $::study $choice ${process}_$temp]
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
    foreach process $processes {
        foreach temp $temps {
            set folder [bench_folder $choice $process $temp]
            set deck [quiescent_deck [file join $study $choice] $process $temp]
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

proc figure {choice process temp key {format %.6g}} {
    set folder [bench_folder $choice $process $temp]
    if {![dict exists $::benches $folder]} {return -}
    set record [dict get $::benches $folder]
    if {[dict get $record status] ne "ok"} {return failed}
    return [number [dict get $record figures $key] $format]
}

proc sized_ok {choice} {
    return [expr {[dict get $::sized $choice code] eq "0"}]
}

set rows {}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    foreach process $processes {
        foreach temp $temps {
            set row [list $choice $process [dict get $resistor_corner $process] $temp [bench_folder $choice $process $temp]]
            foreach key $keys {lappend row [figure $choice $process $temp $key]}
            lappend rows $row
        }
    }
}
write_tsv [file join $study runs.tsv] [concat {choice process resistor_corner temp folder} $keys] $rows

# tables

proc corner_label {process} {
    return "$process, [dict get $::resistor_corner $process]"
}

set sections {}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
lappend sections "Made by ``$command`` on $date. Every point is the ``quiescent`` testbench at trim code 8 and 1.2 V.\
The resistor corner follows the process corner (tt with res_typ, ss with res_wcs, ff with res_bcs),\
so ss at 125 C is slow_hot and ff at -40 C is fast_cold."

# resistor chains
set rows {}
set refusals {}
dict for {choice arguments} $choices {
    set result [dict get $sized $choice]
    if {![sized_ok $choice]} {
        lappend rows [list $choice $arguments "refused (exit [dict get $result code])" - - -]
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
    lappend rows [list $choice $arguments [number [expr {[dict get $result resistance] / 1e3}] %.2f] [join $parts ", "] \
        [number [dict get $lengths rppd] %.0f] [number [dict get $lengths rsil] %.0f]]
}
lappend sections [rst_table "Resistor of each choice, 0.5 um wide" \
    {choice arguments "R (kohm)" segments "rppd length (um)" "rsil length (um)"} $rows]
if {[llength $refusals]} {
    lappend sections "Refused choices:\n\n[join [lmap line $refusals {string cat "* " $line}] \n]"
}

# I_B and I_Q against temperature
set header {corner}
foreach temp $temps {lappend header "I_B $temp C"}
foreach temp $temps {lappend header "I_Q $temp C"}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    set rows {}
    foreach process $processes {
        set row [list [corner_label $process]]
        foreach temp $temps {lappend row [figure $choice $process $temp ib_ua %.2f]}
        foreach temp $temps {lappend row [figure $choice $process $temp iq_out_ua %.1f]}
        lappend rows $row
    }
    lappend sections [rst_table "I_B and I_Q (uA) of $choice" $header $rows]
}

# I_B drift against 27 C
set rows {}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    foreach process $processes {
        set middle [figure $choice $process 27 ib_ua]
        set row [list $choice [corner_label $process]]
        foreach temp {-40 125} {
            set value [figure $choice $process $temp ib_ua]
            if {[string is double -strict $value] && [string is double -strict $middle]} {
                lappend row [format %+.1f [expr {100 * ($value / $middle - 1)}]]
            } else {
                lappend row -
            }
        }
        lappend rows $row
    }
}
lappend sections [rst_table "Change of I_B against 27 C at the same corner (%)" {choice corner "-40 C" "125 C"} $rows]

# every point
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    set rows {}
    foreach process $processes {
        foreach temp $temps {
            lappend rows [list [corner_label $process] $temp \
                [figure $choice $process $temp ib_ua %.2f] [figure $choice $process $temp iq_out_ua %.1f] \
                [figure $choice $process $temp idr_ua %.1f] [figure $choice $process $temp ibias_ua %.2f] \
                [figure $choice $process $temp idd_ua %.1f] [figure $choice $process $temp qc %.3f] \
                [figure $choice $process $temp offset_mv %.2f] [figure $choice $process $temp startup_ua %.4f]]
        }
    }
    lappend sections [rst_table "Quiescent currents (uA) of $choice" \
        {corner "temp (C)" I_B I_Q I_DR bias total Q_C "offset (mV)" "start-up switch"} $rows]
}

# gm/ID of the multiplier
set over {}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    set rows {}
    foreach process $processes {
        foreach temp $temps {
            set row [list [corner_label $process] $temp]
            foreach {device model} $devices {
                set value [figure $choice $process $temp ${device}_gmid %.2f]
                lappend row $value
                if {[string is double -strict $value] && $value > $gmid_limit} {
                    lappend over "$choice [dict get $names $device] $value at $process $temp C"
                }
            }
            lappend rows $row
        }
    }
    lappend sections [rst_table "gm/ID (1/V) of the multiplier of $choice" {corner "temp (C)" MP1 MP2A MN1 MN2} $rows]
}
if {[llength $over]} {
    lappend sections "gm/ID above [format %g $gmid_limit]:\n\n[join [lmap line $over {string cat "* " $line}] \n]"
} else {
    lappend sections "No device of the multiplier works above a gm/ID of [format %g $gmid_limit] at any point."
}

# margins at the locked corners
proc margins {choice process temp} {
    set iq [figure $choice $process $temp iq_out_ua]
    set total [figure $choice $process $temp idd_ua]
    if {![string is double -strict $iq] || ![string is double -strict $total]} {return {}}
    return [dict create iq $iq total $total low [expr {$iq - $::iq_low}] high [expr {$::iq_high - $iq}] \
        room [expr {$::total_limit - $total}]]
}

set rows {}
set verdicts {}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    set least {}
    dict for {corner point} $locked {
        lassign $point process temp
        set values [margins $choice $process $temp]
        if {![llength $values]} {
            lappend rows [list $choice $corner failed - - - - - -]
            set least failed
            continue
        }
        set margin [expr {min([dict get $values low], [dict get $values high], [dict get $values room])}]
        if {$least ne "failed" && ($least eq "" || $margin < $least)} {set least $margin}
        lappend rows [list $choice $corner [number [dict get $values iq] %.1f] [number [dict get $values total] %.1f] \
            [figure $choice $process $temp ibias_ua %.2f] [number [dict get $values low] %.1f] \
            [number [dict get $values high] %.1f] [number [dict get $values room] %.1f] [number $margin %.1f]]
    }
    dict set verdicts $choice $least
}
lappend sections [rst_table "Margins (uA) at the locked corners, code 8" \
    {choice corner I_Q total bias "I_Q - 60" "160 - I_Q" "220 - total" least} $rows]

# extremes over all nine points
set rows {}
dict for {choice arguments} $choices {
    if {![sized_ok $choice]} continue
    set iq {}
    set total {}
    set gmid {}
    foreach process $processes {
        foreach temp $temps {
            lappend iq [figure $choice $process $temp iq_out_ua]
            lappend total [figure $choice $process $temp idd_ua]
            foreach {device model} $devices {lappend gmid [figure $choice $process $temp ${device}_gmid]}
        }
    }
    if {[lsearch -not -regexp $iq {^[-+0-9.eE]+$}] >= 0} {
        lappend rows [list $choice failed - - - - - -]
        continue
    }
    set least [dict get $verdicts $choice]
    set bias [figure $choice ss 125 ibias_ua]
    lappend rows [list $choice [number [tcl::mathfunc::min {*}$iq] %.1f] [number [tcl::mathfunc::max {*}$iq] %.1f] \
        [number [tcl::mathfunc::max {*}$total] %.1f] [number $bias %.2f] [number [expr {$bias_limit - $bias}] %.2f] \
        [number [tcl::mathfunc::max {*}$gmid] %.2f] [number $least %.1f]]
}
lappend sections [rst_table "Extremes over the nine points and least margin at the locked corners" \
    {choice "least I_Q" "largest I_Q" "largest total" "bias at slow_hot" "20 - bias" "largest gm/ID" "least margin"} $rows]
lappend sections "The study took [elapsed] with -jobs $jobs."
mast::write_file [file join $study tables.rst] [join $sections \n\n]\n

# figures

set shown [lmap choice [dict keys $choices] {expr {[sized_ok $choice] ? $choice : [continue]}}]
set lines {}
foreach choice $shown {
    foreach process $processes {
        lappend lines "# $choice [corner_label $process]"
        foreach temp $temps {
            lappend lines [join [list $temp [number [figure $choice $process $temp iq_out_ua]] \
                [number [figure $choice $process $temp ib_ua]]]]
        }
        lappend lines "" ""
    }
}
set data [file join $study temperature.dat]
mast::write_file $data [join $lines \n]\n
file mkdir doc/figures
foreach {name column label} {
    bias_iq_temperature 2 "I_Q (uA)"
    bias_ib_temperature 3 "I_B (uA)"
} {
    set variables [list "data='$data'" "output='doc/figures/$name.png'" "column=$column" "label='$label'" \
        "choices='[join $shown]'" "window=[expr {$column == 2}]"]
    if {[catch {exec -ignorestderr gnuplot -e [join $variables {; }] study/bias_temperature.gp} message]} {
        puts stderr "bias study: gnuplot failed on $name: $message"
        exit 1
    }
}

puts "study done after [elapsed]: [file join $study tables.rst], doc/figures/bias_iq_temperature.png, doc/figures/bias_ib_temperature.png"
