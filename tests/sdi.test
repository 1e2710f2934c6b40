source [file join [file dirname [file normalize [info script]]] support.tcl]

ensure_tables {0.35u 0.5u}
set tables [file join $test_build char]
set fixture [file join $repo tests fixtures tutorial_035um.tech]
set cases [file join $repo tests cases sdi]
set tutorial {-iq 90u -m 5 -n 12 -gamma 5 -vov 71.714m}

proc kit_build {name} {
    global tables
    set build [scratch sdi-$name]
    file link -symbolic [file join $build char] $tables
    return $build
}

# exit code, output, and whether anything beside the tables was written
proc sdi {name words} {
    set build [kit_build $name]
    lassign [run_mast [list size sdi {*}$words] $build] code output
    set written [lsearch -all -inline -not [glob -nocomplain -tails -directory $build *] char]
    return [list $code $output [llength $written]]
}

proc minimum {output} {
    if {![regexp {minimum supply is ([0-9.]+) V} $output -> value]} {return missing}
    return $value
}

proc device_size {output name} {
    if {![regexp -line "^$name +\\S+ +(\\S+) +(\\S+) " $output -> width length]} {return {}}
    return [list [mast::value $width] [mast::value $length]]
}

# refusal at the line driver's supply
lassign [sdi refused {-vdd 1.2 -rl 500 -cl 50p -iq 100u -m 5 -n 12 -gamma 5}] kit_code kit_output kit_written
set kit_minimum [minimum $kit_output]

test sdi-1.1 {at 1.2 V the kit's devices lack the headroom, and each stacked drop is named} -body {
    list $kit_code $kit_written [regexp {lacks the headroom for the stacked gate-source drops} $kit_output] \
        [regexp {at ss at -40 C: 2 x \(VTn 0\.\d+ V \+ \|VTp\| 0\.\d+ V\) \+ VDSsat 0\.\d+ V \(MNIA\) \+ VDSsat 0\.\d+ V \(MPIA\)} $kit_output]
} -result {3 0 1 1}

# the drops read again from the summary tables, a second path to the same figure
proc summary_vt {dev corner temp} {
    global tables
    set channel [open [file join $tables ${dev}_0.5u.summary.tsv]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $corner && [lindex $fields 1] == $temp} {return [lindex $fields 2]}
    }
    return missing
}

test sdi-1.2 {the minimum supply is 2 (VTn + |VTp|) + 2 VDSsat with the thresholds of the summary table at ss, -40 C} -body {
    regexp {VDSsat ([0-9.]+) V \(MNIA\) \+ VDSsat ([0-9.]+) V \(MPIA\)} $kit_output -> vdsat_n vdsat_p
    set expected [expr {2 * ([summary_vt sg13_lv_nmos ss -40] + abs([summary_vt sg13_lv_pmos ss -40])) + $vdsat_n + $vdsat_p}]
    list [expr {abs($kit_minimum - $expected) < 2e-4}] [expr {$kit_minimum > 1.5 && $kit_minimum < 1.8}]
} -result {1 1}

test sdi-1.6 {the refusal names the corner with the largest of the 15 printed minima} -body {
    set largest 0
    set rows 0
    foreach line [split $kit_output \n] {
        if {[regexp {^(\w+ at -?\d+ C) +\S+ +\S+ +\S+ +\S+ +([0-9.]+)$} $line -> corner value]} {
            incr rows
            if {$value > $largest} {set largest $value; set where $corner}
        }
    }
    list $rows $where $largest [expr {$largest == $kit_minimum}]
} -result {15 {ss at -40 C} 1.6422 1}

test sdi-1.3 {the kit's minimum at ss, -40 C is the largest of its 15 corners and temperatures} -body {
    set env(MAST_BUILD) [kit_build corners]
    set largest 0
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            set value [expr {2 * ([mast::char_vt sg13_lv_nmos 0.5u $corner $temp] + abs([mast::char_vt sg13_lv_pmos 0.5u $corner $temp]))}]
            if {$value > $largest} {set largest $value; set where "$corner $temp"}
        }
    }
    unset env(MAST_BUILD)
    set where
} -result {ss -40}

# the worst corner in either order of the table
test sdi-1.4 {the slow corner sets the minimum supply whether it comes before or after the fast one} -body {
    set first [sdi order-a [list -vdd 2 {*}$tutorial -vov 0.1 -tech [file join $cases corners.tech]]]
    set second [sdi order-b [list -vdd 2 {*}$tutorial -vov 0.1 -tech [file join $cases corners_reversed.tech]]]
    list [lindex $first 0] [minimum [lindex $first 1]] [regexp {at slow:} [lindex $first 1]] \
        [lindex $second 0] [minimum [lindex $second 1]] [regexp {at slow:} [lindex $second 1]]
} -result {3 2.6973 1 3 2.6973 1}

# hand calculation of the slow corner: VDSsat of MNIA at typical is 0.1/sqrt(5) = 44.72 mV, and
# scales with sqrt(kp_typical/kp_slow) to 48.30 mV (nmos) and 48.99 mV (pmos): 2.6 + 0.0973 V
test sdi-1.5 {the slow corner's minimum against the hand calculation} -body {
    set output [lindex [sdi hand [list -vdd 2 {*}$tutorial -vov 0.1 -tech [file join $cases corners.tech]]] 1]
    regexp {VDSsat ([0-9.]+) V \(MNIA\) \+ VDSsat ([0-9.]+) V \(MPIA\)} $output -> vdsat_n vdsat_p
    list $vdsat_n $vdsat_p
} -result {0.0483 0.0490}

# either side of the headroom limit
test sdi-2.1 {the kit's tables: 1 mV under the minimum supply is refused, 1 mV over it is sized} -body {
    set under [sdi kit-under [list -vdd [expr {$kit_minimum - 0.001}] -iq 100u -m 5 -n 12 -gamma 5]]
    set over [sdi kit-over [list -vdd [expr {$kit_minimum + 0.001}] -iq 100u -m 5 -n 12 -gamma 5]]
    list [lindex $under 0] [regexp {lacks the headroom} [lindex $under 1]] [lindex $over 0] \
        [regexp -line {^MNO +sg13_lv_nmos } [lindex $over 1]]
} -result {3 1 0 1}

lassign [sdi fixture-refused [list -vdd 1.2 {*}$tutorial -tech $fixture]] fixture_code fixture_output
set fixture_minimum [minimum $fixture_output]

test sdi-2.2 {the 0.35 um table: 1 mV under the minimum supply is refused, 1 mV over it is sized} -body {
    set under [sdi fixture-under [list -vdd [expr {$fixture_minimum - 0.001}] {*}$tutorial -tech $fixture]]
    set over [sdi fixture-over [list -vdd [expr {$fixture_minimum + 0.001}] {*}$tutorial -tech $fixture]]
    list $fixture_code [lindex $under 0] [regexp {lacks the headroom} [lindex $under 1]] [lindex $over 0] \
        [regexp -line {^MNO +nmos } [lindex $over 1]]
} -result {3 3 1 0 1}

# hand calculation: 2 (0.55 + 0.65) V and twice 71.714 mV / sqrt(5) = 32.07 mV
test sdi-2.3 {the 0.35 um table's minimum supply against the hand calculation} -body {
    set fixture_minimum
} -result 2.4641

test sdi-2.4 {headroom is checked before the rating: 1.68 V at 0.35 um fails headroom, 1.66 V at 0.5 um the rating} -body {
    set headroom [sdi order-headroom {-vdd 1.68 -l 0.35u}]
    set rating [sdi order-rating {-vdd 1.66}]
    list [lindex $headroom 0] [regexp {lacks the headroom} [lindex $headroom 1]] \
        [lindex $rating 0] [regexp {above the 1.65 V rating} [lindex $rating 1]] [lindex $rating 2]
} -result {3 1 2 1 0}

test sdi-2.5 {a table's own rating is checked after its headroom, 0.1 V either side} -body {
    set table [file join $cases rated.tech]
    set over [sdi rated-over [list -vdd 2.6 {*}$tutorial -tech $table]]
    set under [sdi rated-under [list -vdd 2.5 {*}$tutorial -tech $table]]
    list [lindex $over 0] [regexp {above the 2.5 V rating} [lindex $over 1]] [lindex $under 0]
} -result {2 1 0}

test sdi-2.6 {a table without a rating says that the rating is not checked} -body {
    regexp {gives no vmax column, so the supply is not checked against a rating} \
        [lindex [sdi no-rating [list -vdd 3 {*}$tutorial -tech $fixture]] 1]
} -result 1

# the SDI column of the tutorial's Table 2; the output overdrive of 71.714 mV is the one that
# gives its MNO of 60/0.3 at 90 uA, because the tutorial does not state how it set the scale
lassign [sdi table2 [list -vdd 3 -rl 500 -cl 50p {*}$tutorial -tech $fixture]] table2_code table2_output

test sdi-3.1 {the 0.35 um sizing lies within 5 % of every W/L of Table 2} -body {
    set result {}
    foreach {name width} {MNIA 25 MNIB 25 MPIA 75 MPIB 75 MN1A 5 MN1B 5 MP1A 15 MP1B 15 MND 5 MPD 15 MNO 60 MPO 180} {
        lassign [device_size $table2_output $name] w l
        set error [expr {abs($w * 1e6 / $width - 1)}]
        puts [format "sdi-3.1 %-5s %7.2f/%.2f against %g/0.3 (%.1f %%)" $name [expr {$w * 1e6}] [expr {$l * 1e6}] $width [expr {100 * $error}]]
        if {$error > 0.05 || abs($l - 0.3e-6) > 1e-12} {lappend result $name}
    }
    list $table2_code $result
} -result {0 {}}

test sdi-3.2 {I_B is 1.5 uA, as in Table 2, and the Quality Factors are those of equation (21)} -body {
    regexp -line {^I_B +([0-9.]+) uA} $table2_output -> ib
    regexp -line {^Q_B (\S+)  Q_C (\S+)  Q_D (\S+)} $table2_output -> qb qc qd
    list $ib $qb $qc $qd
} -result {1.5000 1.021 0.2 0.0125}

# hand calculation: sqrt(5) x 2 x 90 uA / 71.714 mV = 5.6125 mS, over 50 pF 112.25 Mrad/s
test sdi-3.3 {G_Mout and omega_2 against the hand calculation} -body {
    regexp -line {^G_Mout +([0-9.]+) mS} $table2_output -> gmout
    regexp -line {^omega_2 +([0-9.]+) Mrad/s} $table2_output -> omega
    list $gmout $omega
} -result {5.6125 112.25}

cleanupTests
