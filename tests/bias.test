source [file join [file dirname [file normalize [info script]]] support.tcl]

ensure_tables {0.35u 1u 2u 4u}
ensure_tables {8u} sg13_lv_pmos
ensure_tables {8u} sg13_lv_nmos
set tables [file join $test_build char]
set chosen {size lv -vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u
    -vov 0.12 -vovm 0.25 -cc 6p -rc 500 -cascode 0.07 -lcascode 1u -lift 0.11 -rz 10k -cz 4p -ra 10k -ca 4p}

# the line driver's stage, sized once; every bias run starts from a copy of its size folder
set stage [scratch bias-stage]
file link -symbolic [file join $stage char] $tables
lassign [run_mast $chosen $stage] stage_code
set param [read_param [file join $stage size line_driver.param]]

proc bias_build {name {edit {}}} {
    global stage tables
    set build [scratch bias-$name]
    file link -symbolic [file join $build char] $tables
    file mkdir [file join $build size]
    foreach file {ab_stage.spice line_driver.param} {
        file copy [file join $stage size $file] [file join $build size $file]
    }
    if {$edit ne ""} {
        set path [file join $build size line_driver.param]
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [apply [list text $edit] $text]
        close $channel
    }
    return $build
}

proc written {build} {
    return [lsort [glob -nocomplain -tails -directory [file join $build size] bias_gen.spice line_driver.spice]]
}

set build [bias_build default]
lassign [run_mast {size bias} $build] bias_code bias_output
set netlist [mast::read_file [file join $build size bias_gen.spice]]

# each corner stands in the generator's table, the release table (with ss_cold_low), the
# quiescent table and the table of VBN shifts
test bias-1.1 {mast size bias sizes the generator, checks the release and the floor and writes both netlists} -body {
    list $stage_code $bias_code [written $build] [regexp -all -line {^(tt|slow_hot|fast_cold) } $bias_output] \
        [regexp -all -line {^ss_cold_low } $bias_output] [regexp -all -line {^(ff_hot_high|ff_cold_high_wcs) } $bias_output] \
        [regexp -line {^release: least ratio} $bias_output] [regexp -line {^quiescent stage with the generator} $bias_output]
} -result {0 0 {bias_gen.spice line_driver.spice} 12 2 2 1 1}

proc corner_row {output corner} {
    regexp -line "^$corner +(.*)$" $output -> rest
    return [regexp -all -inline {\S+} $rest]
}

# MR holds one of the two units that count against I_B, and -centre is 0.94
test bias-1.2 {MR carries 0.47 of the stage's I_B at tt within 1 % at code 8} -body {
    set iref [lindex [corner_row $bias_output tt] 0]
    expr {abs($iref * 1e-6 / (0.47 * [dict get $param ib]) - 1) <= 0.01}
} -result 1

# 2/(beta R^2) (1 - 1/sqrt(4))^2 with beta of MP1 from the 8 um table; the body effect of the 4x
# device, whose source sits I R below vddb, leaves the op about a quarter below it
test bias-1.3 {the core current of the op against the hand calculation of the beta multiplier} -body {
    regexp -line {^R ([0-9.e+-]+) ohm} $bias_output -> resistance
    regexp -line {^XMP1 \S+ \S+ \S+ \S+ \S+ w=(\S+) l=(\S+)} $netlist -> width length
    set env(MAST_BUILD) $build
    set beta [expr {[mast::char_beta sg13_lv_pmos 8u tt 27] * [mast::value $width] / [mast::value $length]}]
    unset env(MAST_BUILD)
    set hand [expr {2 / ($beta * $resistance ** 2) * 0.25}]
    set op [expr {[lindex [corner_row $bias_output tt] 1] * 1e-6}]
    puts [format "bias-1.3 core current: hand %.4g A, op %.4g A, ratio %.3f" $hand $op [expr {$op / $hand}]]
    expr {$op / $hand > 0.6 && $op / $hand < 1.0}
} -result 1

# the kit's rppd model widens the drawn body by 12 nm and adds 35e-6/w ohm at each end
test bias-1.4 {the resistor's value is 260 ohm a square of its modelled width plus two contacts a segment} -body {
    regexp -line {^rppd: (\d+) segments of (\S+) x (\S+), ([0-9.]+) squares, ([0-9.e+-]+) ohm} $bias_output -> count width length squares value
    set w [mast::value $width]
    set l [mast::value $length]
    list [expr {abs($squares - $count * $l / $w) < 0.1}] \
        [expr {abs($value / ($count * (260 * $l / ($w + 12e-9) + 2 * 35e-6 / $w)) - 1) < 1e-3}] \
        [regexp -all -line {^XR\d+ \S+ \S+ vss rppd } $netlist] $count
} -match glob -result {1 1 * *}

# a second simulation of one segment of each kind, 1 V across it at the typical corner and 27 C
test bias-1.9 {an ngspice op of one segment of each kind gives the tool's value a segment within 0.5 %} -body {
    set result {}
    foreach kind {rppd rsil} {
        regexp -line "^$kind: (\\d+) segments of (\\S+) x (\\S+), \\S+ squares, (\\S+) ohm" $bias_output -> count width length value
        set folder [file join $build segment_$kind]
        mast::prepare_run $folder [join [list "one $kind segment" ".lib cornerRES.lib res_typ" ".temp 27" \
            "xr a 0 0 $kind w=$width l=$length" "va a 0 1" ".control" "set num_threads=1" "op" \
            "let r = -1 / i(va)" {echo "r = $&r"} ".endc" ".end"] \n]
        mast::run_pool [list $folder] 1
        set simulated [dict get [mast::figures [file join $folder run.log]] r]
        puts [format "bias-1.9 %s: tool %.2f ohm a segment, ngspice %.2f ohm" $kind [expr {$value / $count}] $simulated]
        lappend result [expr {abs($simulated / ($value / $count) - 1) <= 0.005}]
    }
    set result
} -result {1 1}

test bias-1.5 {the replicas give VBN and VBP of the stage within 2 mV at tt} -body {
    lassign [corner_row $bias_output tt] - - - vbn vbp
    list [expr {abs($vbn - [dict get $param vbn]) <= 0.002}] [expr {abs($vbp - [dict get $param vbp]) <= 0.002}]
} -result {1 1}

test bias-1.6 {the generator draws most at ff_hot_high and stays within 20 uA there} -body {
    set draws {}
    foreach point {tt slow_hot fast_cold ff_hot_high ss_cold_low ff_cold_high_wcs} {
        lappend draws [lindex [corner_row $bias_output $point] 2] $point
    }
    set worst [lindex [lsort -real -decreasing -stride 2 $draws] 1]
    list $worst [expr {[lindex [corner_row $bias_output ff_hot_high] 2] <= 20}] \
        [regexp -line {largest draw [0-9.]+ uA at ff_hot_high, budget 20 uA$} $bias_output]
} -result {ff_hot_high 1 1}

test bias-1.7 {the line driver's netlist holds both cells and its own ports} -body {
    set text [mast::read_file [file join $build size line_driver.spice]]
    list [regexp -line {^\.subckt ab_stage } $text] [regexp -line {^\.subckt bias_gen vbn vbp vbm vddb vss trim\[3\] trim\[2\] trim\[1\] trim\[0\]$} $text] \
        [regexp -line {^\.subckt line_driver in out vddo vdd vddb vss trim\[3\] trim\[2\] trim\[1\] trim\[0\]$} $text]
} -result {1 1 1}

test bias-1.8 {the trim DAC has 17 units and bits of 1, 2, 4 and 8 behind switches on the trim pins} -body {
    set fingers {}
    foreach name {MD0 MD1 MD2 MD3 MD4} {
        regexp -line "^X$name \\S+ n1 vss vss sg13_lv_nmos \\S+ \\S+ ng=(\\d+)" $netlist -> count
        lappend fingers $count
    }
    list $fingers [regexp -all -line {^XMW[1-4] vbm trim\[[0-3]\] t[0-3] vss } $netlist]
} -result {{17 1 2 4 8} 4}

# start-up: MS1 pulls s1 up while the core is off, MS3 pulls it down once n1 rises, and MS2 then
# stops pulling p1 down
test bias-5.1 {the start-up branch sits on its nets and its switch is off once the core runs} -body {
    set nets {}
    foreach name {MS1 MS2 MS3} {
        regexp -line "^X$name (\\S+ \\S+ \\S+ \\S+) " $netlist -> found
        lappend nets $found
    }
    regexp -line {^start-up switch MS2 at tt: (\S+) A with the core at (\S+) A} $bias_output -> switch core
    list $nets [expr {$switch < 0.01 * $core}]
} -result {{{s1 vss vddb vddb} {p1 s1 vss vss} {s1 vbn vss vss}} 1}

# I_Q against VBN at fast_cold: the generator's slope that mast size bias prints, against a follower
# on the built line driver with a source in series with VBN (the second simulation of R23)
proc vbn_row {output point} {
    set section [string range $output [string first "I_Q at the replica's VBN" $output] end]
    regexp -line "^$point +(.*)$" $section -> rest
    return [regexp -all -inline {\S+} $rest]
}

test bias-7.1 {dI_Q/dVBN at fast_cold lies within 20 % of a follower with a 5 mV source in series with VBN} -body {
    set netlist_text [mast::read_file [file join $build size line_driver.spice]]
    if {![regsub -line {^Xstage in out vdd vddo vss vbn vbp vbm ab_stage$} $netlist_text \
            "Xstage in out vdd vddo vss vbns vbp vbm ab_stage\nvseries vbns vbn {dvbn}" edited]} {
        error "no Xstage line in the built line driver"
    }
    set figures {}
    foreach move {0 -0.005} {
        set folder [scratch bias-series-$move]
        mast::prepare_run $folder [mast::read_file [file join $repo tests cases bias follower_vbn_series.sp]]
        mast::write_file [file join $folder line_driver.spice] ".param dvbn=$move\n$edited"
        mast::run_pool [list $folder] 1
        lappend figures [mast::figures [file join $folder run.log]]
    }
    # the stage's VBN moved by 4.985 mV for the 5 mV source on the line driver of d33d61b, so the
    # slope takes the measured move
    set moved [expr {[dict get [lindex $figures 1] follower_vbn] - [dict get [lindex $figures 0] follower_vbn]}]
    set slope [expr {([dict get [lindex $figures 1] follower_iq] - [dict get [lindex $figures 0] follower_iq]) / $moved}]
    lassign [vbn_row $bias_output fast_cold] vbn vds tool_slope
    puts [format "bias-7.1 dI_Q/dVBN at fast_cold: mast size bias %.4g uA/mV, follower %.4g uA/mV (VBN %.4f V)" \
        $tool_slope [expr {$slope * 1e3}] [dict get [lindex $figures 0] follower_vbn]]
    list [expr {abs($moved + 0.005) < 1e-4}] [expr {abs($tool_slope / ($slope * 1e3) - 1) < 0.2}]
} -result {1 1}

test bias-7.2 {mast size bias prints I_Q at the replica's VBN and 3 sigma under it at each corner} -body {
    set rows {}
    foreach point {tt slow_hot fast_cold} {
        lassign [vbn_row $bias_output $point] vbn vds slope iq low
        lappend rows [expr {$slope < 0 && $low > $iq}]
    }
    regexp -line {^I_Q with VBN 3 sigma low at fast_cold: (\S+) uA$} $bias_output -> printed
    lappend rows [expr {$printed == $low}]
} -result {1 1 1 1}

# a change of the VBN target reaches the generator (design review R4)
test bias-2.1 {VBN 20 mV higher in line_driver.param moves the replica's VBN by 20 mV} -body {
    set target [expr {[dict get $param vbn] + 0.02}]
    set moved [bias_build moved [format {regsub -line {^vbn = \S+$} $text {vbn = %s}} $target]]
    lassign [run_mast {size bias} $moved] code output
    lassign [corner_row $output tt] - - - vbn
    list $code [expr {abs($vbn - $target) <= 0.002}]
} -result {0 1}

# trim: units at code 8 whose codes 0 and 15 lie nearest the range
test bias-3.1 {70 % to 130 % gives 25 units, so 68 % at code 0 and 128 % at code 15} -body {
    set trim [mast::trim_units 0.7 1.3]
    list [dict get $trim units] [dict get $trim base] [format %.2f [dict get $trim low]] [format %.2f [dict get $trim high]]
} -result {25 17 0.68 1.28}

# 0.58 to 1.2 is met best by 24 units (0.667 and 1.292), 0.0917 away; the same range with the
# refusal at 0.03 must fail, and 0.68 to 1.28 (25 units) lies within 1e-9
test bias-3.2 {a range the DAC meets exactly is taken, one 0.09 away is refused} -body {
    set exact [dict get [mast::trim_units 0.68 1.28] units]
    set code [catch {mast::trim_units 0.58 1.2} message]
    list $exact $code [regexp {nearest 0.667 to 1.292} $message]
} -result {25 1 1}

# 14 units give 0.429 and 1.5; 0.42 to 1.5295 misses by 0.0295, 0.42 to 1.5305 by 0.0305
test bias-3.3 {a range 0.0005 inside the 0.03 reach is met, 0.0005 beyond it refused} -body {
    set inside [dict get [mast::trim_units 0.42 1.5295] units]
    set code [catch {mast::trim_units 0.42 1.5305} message]
    list $inside $code
} -result {14 1}

test bias-3.4 {the largest of two densities sets the device, in either order} -body {
    set env(MAST_BUILD) $build
    set whole [lindex [mast::strong_density sg13_lv_nmos 4u 12] 0]
    set each {}
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 125} {lappend each [mast::density_in_table sg13_lv_nmos 4u $corner $temp [expr {2.0 / 12}]]}
    }
    unset env(MAST_BUILD)
    list [expr {$whole == [tcl::mathfunc::max {*}$each]}] [expr {$whole == [tcl::mathfunc::max {*}[lreverse $each]]}]
} -result {1 1}

proc gmid_corners {first second} {
    return [dict create tt [dict create mp1_gmid 5 mp2a_gmid $first mn1_gmid 9 mn2_gmid 9] \
        fast_cold [dict create mp1_gmid 5 mp2a_gmid 6 mn1_gmid $second mn2_gmid 9]]
}

test bias-3.5 {gm/ID 0.01 under the bound passes, 0.01 over it is refused, the worst named in either order} -body {
    set below [mast::bias_strong_check [gmid_corners 11.99 11.5] 12]
    set code [catch {mast::bias_strong_check [gmid_corners 11.5 12.01] 12} message]
    set swapped [catch {mast::bias_strong_check [gmid_corners 12.01 11.5] 12} other]
    list [lrange $below 1 2] $code [regexp {^MN1 works at gm/ID 12.01 at fast_cold} $message] \
        $swapped [regexp {^MP2A works at gm/ID 12.01 at tt} $other]
} -result {{mp2a tt} 1 1 1 1}

test bias-3.6 {20 uA at the largest point is within the budget, 20.01 uA is refused, the worst named in either order} -body {
    set within [mast::bias_budget_check {tt {ibias 14e-6} ff_hot_high {ibias 20e-6}} 20e-6]
    set code [catch {mast::bias_budget_check {tt {ibias 14e-6} ff_hot_high {ibias 20.01e-6}} 20e-6} message]
    set swapped [catch {mast::bias_budget_check {ff_hot_high {ibias 14e-6} tt {ibias 20.01e-6}} 20e-6} other]
    list [expr {[lindex $within 0] == 20e-6}] [lindex $within 1] $code [regexp {draws 2.001e-05 A at ff_hot_high, above its budget} $message] \
        $swapped [regexp {at tt, above its budget} $other]
} -result {1 ff_hot_high 1 1 1 1}

test bias-3.7 {a start-up switch at 0.99 % of the core current passes, at 1.01 % it is refused} -body {
    set below [catch {mast::bias_startup_check {ms2_ids 0.99e-8 icore 1e-6}}]
    set above [catch {mast::bias_startup_check {ms2_ids 1.01e-8 icore 1e-6} ff_hot_high} message]
    list $below $above [regexp {start-up switch still carries .* at ff_hot_high} $message]
} -result {0 1 1}

# MP1 feeds MN2 and MS2, and MP2A with its twin feeds MN1
proc branches {mp1 mn2 ms2 mp2a mn1} {
    return [dict create mp1_ids $mp1 mn2_ids $mn2 ms2_ids $ms2 mp2a_ids $mp2a mn1_ids $mn1]
}

test bias-3.9 {each branch of the core is held to 1 %, the larger error counts in either branch} -body {
    set balanced [mast::bias_balance [branches 2.0e-6 1.99e-6 0.01e-6 1.0e-6 2.0e-6]]
    set first [mast::bias_balance [branches 2.0e-6 1.97e-6 0.009e-6 1.0e-6 2.0e-6]]
    set second [mast::bias_balance [branches 2.0e-6 1.99e-6 0.01e-6 1.0101e-6 2.0e-6]]
    set false [mast::bias_balance [branches 9.11e-6 0.34e-6 0 1.0e-6 2.0e-6]]
    list [expr {$balanced < 0.001}] [expr {$first > 0.01 && $first < 0.0106}] [expr {$second > 0.01 && $second < 0.0102}] \
        [expr {$false > 0.9}]
} -result {1 1 1 1}

# a replica's gate voltage must lie at least 50 mV above the tables' VT at tt, 27 C
test bias-3.8 {VDD - VBP 49 mV over |VTp| is refused, 51 mV over it reached} -body {
    set env(MAST_BUILD) $build
    set vt [expr {abs([mast::char_vt sg13_lv_pmos 0.35u tt 27])}]
    set below [catch {mast::density_for_vgs sg13_lv_pmos 0.35e-6 [expr {$vt + 0.049}] "VDD - VBP target"} message]
    set above [catch {mast::density_for_vgs sg13_lv_pmos 0.35e-6 [expr {$vt + 0.051}] "VDD - VBP target"} density]
    unset env(MAST_BUILD)
    list $below [regexp {is below what} $message] $above [expr {$density > 0}]
} -result {1 1 0 1}

# bad input: a clear error, a non-zero exit and no netlist written
foreach {id words edit code pattern} {
    4.1 {-param nokit.param} {} 2 {operating point file nokit.param is missing}
    4.2 {} {regsub -line {^ib = .*$} $text {ib = 8.6u}} 2 {cannot read 'ib = 8.6u'}
    4.3 {} {regsub -line {^mirror_l = .*\n} $text {}} 2 {has no 'mirror_l'}
    4.4 {} {regsub -line {^ib = .*$} $text {ib = -8.6e-06}} 2 {ib must be positive}
    4.5 {} {regsub -line {^vbn = .*$} $text {vbn = 1.25}} 3 {VBN target of 1.25 V is above what the MN4 replica}
    4.6 {} {regsub -line {^vbp = .*$} $text {vbp = 1.15}} 3 {VDD - VBP target of 0.05 V is below}
    4.7 {-trim-low 0.5 -trim-high 1.1} {} 2 {can't be met by a 4-bit binary DAC}
    4.8 {-trim-low 1.1} {} 2 {must bracket code 8}
    4.9 {-resistor rhigh} {} 2 {-resistor must be rppd, rsil or series}
    4.10 {-mix 1} {} 2 {-mix must lie inside}
    4.11 {-core 0} {} 2 {-core must be a positive integer}
    4.12 {-gmid 12x} {} 2 {-gmid: '12x' is not a number}
    4.13 {-lcore 3u} {} 2 {sg13_lv_pmos_3u\.tsv is missing}
    4.14 {-speed 2} {} 2 {unknown option '-speed'}
    4.15 {-budget 15u} {} 3 {above its budget of 1.5e-05 A}
    4.16 {-lmirror 4u} {} 3 {needs \S+ m to keep gm/ID at 11.4 .* below the 0.15 um minimum; -lmirror 8u widens it}
    4.17 {} {regsub -line {^vbn = .*$} $text {vbn = 0.535}} 3 {MND sits at a VDS of .* at fast_cold, below the floor of 50 mV}
    4.23 {-reference 3} {} 2 {-reference 3 is more than the 2 mirror units that carry I_B}
    4.24 {-reference 1.5} {} 2 {-reference must be a whole number of units, got 1.5}
    4.25 {-centre 0.49} {} 2 {-centre must lie within 0.5 to 1.5, got 0.49}
    4.26 {-centre 1.51} {} 2 {-centre must lie within 0.5 to 1.5, got 1.51}
    4.27 {-cascodes yes} {} 2 {-cascodes must be 1 or 0, got yes}
    4.28 {-range 2} {} 2 {-range must be 1 or 0, got 2}
} {
    test bias-$id "mast size bias refuses [expr {$words eq {} ? {a garbled operating point} : $words}]" -body {
        set build [bias_build bad-$id $edit]
        lassign [run_mast [list size bias {*}$words] $build] exit output
        if {![regexp -- $pattern $output]} {puts "bias-$id output: $output"}
        list $exit [regexp -- $pattern $output] [written $build]
    } -result [list $code 1 {}]
}

test bias-4.18 {a VBN target 1 mV above the reach of the replica's feed is refused, 1 mV below it is accepted} -body {
    set above [catch {mast::bias_replica_reach 1.001 1.2 0.2} message]
    set below [catch {mast::bias_replica_reach 0.999 1.2 0.2}]
    list $above [regexp {above what the MN4 replica's feed MP3 reaches \(1.0000 V} $message] $below
} -result {1 1 0}

test bias-4.20 {a VBN target 9 mV over the replica's VGS is refused, 11 mV over it is accepted} -body {
    set under [catch {mast::bias_replica_room 0.509 0.5 4e-6} message]
    set over [catch {mast::bias_replica_room 0.511 0.5 4e-6}]
    list $under [regexp {leaves the MN4 replica no source voltage} $message] $over
} -result {1 1 0}

# the replica's resistor from a simulated op: the copy forced to its target carries alpha I_B, so
# the source voltage over that current is the resistor (hand: drop / current), and a target whose
# drop lands under 10 mV is refused through the same op; the copy's VGS is found again at a drop
# near 10 mV, because body effect moves it with the source voltage
test bias-4.22 {the replica's resistor is its simulated source drop over its current, and a drop under 10 mV is refused} -body {
    set mn4 {w 0.42e-6 l 1e-6 ng 1}
    set current 4.144e-6
    set folder [scratch bias-replica-op]
    set resistance [mast::replica_resistance $mn4 $current 0.5807 [file join $folder a]]
    set drop [expr {$resistance * $current}]
    set vgs [expr {0.5807 - $drop}]
    foreach pass {b c} {
        set target [expr {$vgs + 0.01}]
        set vgs [expr {$target - [mast::replica_resistance $mn4 $current $target [file join $folder $pass]] * $current}]
    }
    set under [catch {mast::replica_resistance $mn4 $current [expr {$vgs + 0.008}] [file join $folder under]} message]
    set over [catch {mast::replica_resistance $mn4 $current [expr {$vgs + 0.012}] [file join $folder over]}]
    puts [format "bias-4.22 replica resistor %.1f ohm, drop %.4f V, VGS near 10 mV of drop %.4f V" $resistance $drop $vgs]
    list [expr {$drop > 0.01 && $drop < 0.2}] [expr {abs($resistance / [dict get $param replica_resistance] - 1) < 0.01}] \
        $under [regexp {leaves the MN4 replica no source voltage} $message] $over
} -result {1 1 1 1 0}

test bias-4.21 {a stage netlist without its MN4 line is refused before any run} -body {
    set build [bias_build no-mn4]
    set path [file join $build size ab_stage.spice]
    set text [mast::read_file $path]
    regsub -line {^XMN4 .*\n} $text {} text
    mast::write_file $path $text
    lassign [run_mast {size bias} $build] exit output
    list $exit [regexp {has no MN4 line} $output] [written $build]
} -result {2 1 {}}

# the stage of the landed line driver, MN4 as wide as MND: the generator is sized, and its release
# check then refuses it; the VBN replica copies the wide MN4, so VBN stays the target's
test bias-4.19 {mast size bias refuses a stage whose node B does not let go with the generator's bias} -body {
    set build [bias_build wide-cascode]
    set path [file join $build size ab_stage.spice]
    set text [mast::read_file $path]
    regsub -line {^XMN4 b vbn dn vss sg13_lv_nmos w=\S+ } $text {XMN4 b vbn dn vss sg13_lv_nmos w=2.1u } text
    mast::write_file $path $text
    lassign [run_mast {size bias} $build] exit output
    list $exit [regexp {node B does not let go at \S+: .*ratio 0\.\d+} $output] [written $build]
} -result {3 1 {}}

# with MR at one unit the line driver's DAC unit of 0.156 uA needs 8 um; the README's mast size lv
# example (I_B 6.1 uA) fits at 8 um only with MR at two units
proc nmos_lengths {netlist} {
    set lengths {}
    foreach {- length} [regexp -all -inline -line {^XM(?:N[1-3]|D[0-4]) .* sg13_lv_nmos \S+ l=(\S+) } $netlist] {
        lappend lengths $length
    }
    return [list [llength $lengths] [lsort -unique $lengths]]
}

test bias-6.1 {the line driver's generator steps its nmos mirror and DAC to 8 um, because MR carries half of I_B} -body {
    list [regexp {step to L = 8u} $bias_output] [nmos_lengths $netlist]
} -result {1 {8 8u}}

# the line driver's stage does not let go with 6.1 uA at code 8, so -centre 1.1 lifts IB2
test bias-6.2 {with MR at two units, a DAC unit below 0.15 um at 4 um steps the nmos mirror and DAC to 8 um} -body {
    set build [bias_build step {regsub -line {^ib = .*$} $text {ib = 6.1e-06}}]
    lassign [run_mast {size bias -reference 2 -centre 1.1 -budget 30u} $build] code output
    set text [mast::read_file [file join $build size bias_gen.spice]]
    list $code [regexp -line {needs 1\.\d\de-07 m .* below the 0.15 um minimum; the nmos mirror and DAC step to L = 8u$} $output] \
        [nmos_lengths $text] [regexp -line {^XMR .* l=2u } $text]
} -result {0 1 {8 8u} 1}

test bias-6.3 {with MR at one unit, the same I_B leaves the DAC unit under 0.15 um at 8 um, which is refused} -body {
    set build [bias_build step-one {regsub -line {^ib = .*$} $text {ib = 6.1e-06}}]
    lassign [run_mast {size bias} $build] code output
    list $code [regexp {at L = 8u needs \S+ m .* below the 0.15 um minimum; a longer -lmirror widens it} $output] [written $build]
} -result {3 1 {}}

cleanupTests
