source [file join [file dirname [file normalize [info script]]] support.tcl]

ensure_tables {0.35u 0.5u 2u}
set tables [file join $test_build char]
set cases [file join $repo tests cases sdi]
set chosen {-vdd 1.2 -rl 500 -cl 50p -iq 100u -alpha 0.5 -n 15 -gamma 3 -lout 0.35u -lmirror 2u -vov 0.12 -vovm 0.25
    -cascode 0.07 -lcascode 1u -lift 0.11 -rz 10k -cz 4p -ra 10k -ca 4p}
set sdi_args {-vdd 1.2 -rl 500 -cl 50p -iq 100u -m 5 -n 12 -gamma 5}

proc linked_build {name} {
    global tables
    set build [scratch arguments-$name]
    file link -symbolic [file join $build char] $tables
    return $build
}

# exit code, whether the message matched, and whether anything beside the tables was written
proc refused {build words pattern} {
    lassign [run_mast $words $build] code output
    set written [lsearch -all -inline -not [glob -nocomplain -tails -directory $build *] char]
    if {![regexp -- $pattern $output]} {puts "output of $words:\n$output"}
    return [list $code [regexp -- $pattern $output] [llength $written]]
}

# mast size lv, beyond the limits tested with the sizing
foreach {id words pattern} {
    1.1 {-alpha 0.999} {-alpha 0.999 gives no IB1:IB2 ratio}
    1.2 {-alpha 0.001} {-alpha 0.001 gives no IB1:IB2 ratio}
    1.3 {-gamma -5} {-gamma must be positive}
    1.4 {-rl 500x} {-rl: '500x' is not a number}
    1.5 {-vdd} {option -vdd needs a value}
    1.6 {-lout 3u -lcascode 3u} {sg13_lv_nmos_3u\.tsv is missing}
    1.7 {-m 5} {unknown option '-m'}
    1.8 {-jobs 0} {-jobs must be a positive integer}
} {
    test arguments-lv-$id "mast size lv refuses $words" -body {
        refused [linked_build lv-$id] [list size lv {*}$chosen {*}$words] $pattern
    } -result {2 1 0}
}

test arguments-lv-2.1 {a table cut short is named and refused} -body {
    set build [scratch arguments-lv-cut]
    file mkdir [file join $build char]
    foreach path [glob -directory $tables *_0.35u*.tsv *_2u*.tsv] {
        file copy $path [file join $build char]
    }
    set path [file join $build char sg13_lv_pmos_2u.tsv]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    close $channel
    refused $build [list size lv {*}$chosen] {sg13_lv_pmos_2u\.tsv is cut short}
} -result {2 1 0}

# the line driver's first cut asked for 0.1 A of I_Q: the closure quadruples I_B, and at four
# times I_B the output pair can no longer hold the output at mid-supply
test arguments-lv-3.1 {an operating point that leaves current in the held output is refused} -body {
    set env(MAST_BUILD) [linked_build lv-settle]
    set settings [mast::size_parse $chosen]
    set cut [mast::size_first_cut $settings]
    dict set settings iq 0.1
    set code [catch {mast::size_close $settings $cut [file join $env(MAST_BUILD) runs]} message options]
    unset env(MAST_BUILD)
    list $code [lindex [dict get $options -errorcode] 1] [regexp {operating point at tt did not settle: \S+ A left in the held output} $message]
} -result {1 3 1}

# the servo leaves about 8 nA of a 5 uA I_Q in the held output
# the closure runs before the release check, which a stage in weak inversion can't pass
test arguments-lv-3.3 {a 5 uA stage closes its operating point and is then judged on its release} -body {
    set build [linked_build lv-small]
    lassign [run_mast [list size lv {*}$chosen -iq 5u -swing 0.1 -cascode 0.5 -lift 0] $build] code output
    regexp -line {^operating point closed: I_Q (\S+) A} $output -> iq
    list $code [expr {abs($iq / 5e-6 - 1) <= 0.02}] [regexp {node B does not let go} $output]
} -result {3 1 1}

# a stage whose I_Q does not follow I_B, in place of the simulator
test arguments-lv-3.2 {I_Q that does not close after 8 operating points is refused} -setup {
    rename mast::stage_op saved_stage_op
    rename mast::stage_bias saved_stage_bias
    proc mast::stage_bias {settings devices ib corner} {return [dict create ib $ib vbn 0.5 vbp 0.6]}
    proc mast::stage_op {args} {
        incr ::operating_points
        return [dict create iq 50e-6]
    }
    set ::operating_points 0
} -body {
    set settings [dict create iq 100e-6]
    set devices {}
    foreach name {MI M1 M2 M3 MPD MP4 MPO MND MN4 MNO MB1 MB2} {
        dict set devices $name {dev sg13_lv_nmos w 1e-6 l 1e-6 ng 1}
    }
    set cut [dict create devices $devices reference {} currents {ib 10e-6}]
    set code [catch {mast::size_close $settings $cut [scratch arguments-close]} message options]
    list $code [lindex [dict get $options -errorcode] 1] $::operating_points \
        [regexp {I_Q did not close within 2 % of 0.0001 A after 8 operating points \(last 5e-05 A\)} $message]
} -cleanup {
    rename mast::stage_op {}
    rename mast::stage_bias {}
    rename saved_stage_op mast::stage_op
    rename saved_stage_bias mast::stage_bias
} -result {1 3 8 1}

# mast size sdi
foreach {id words pattern} {
    4.1 {-m 0} {-m must be positive, got 0}
    4.2 {-m -5} {-m must be positive}
    4.3 {-n 0} {-n must be positive}
    4.4 {-gamma 0} {-gamma must be positive}
    4.5 {-iq 100uu} {-iq: '100uu' is not a number}
    4.6 {-iq -1u} {-iq must be positive}
    4.7 {-cl 50pp} {-cl: '50pp' is not a number}
    4.8 {-vov 0} {-vov must be positive}
    4.9 {-alpha 0.2} {unknown option '-alpha'}
    4.10 {-gamma} {option -gamma needs a value}
    4.11 {-l 3u} {sg13_lv_nmos_3u\.tsv is missing}
    4.12 {-tech nokit.tech} {technology table nokit\.tech is missing}
    4.13 {-tech CASES/cut_short.tech} {cut_short\.tech is cut short}
    4.14 {-tech CASES/missing_column.tech} {column 'kp' is missing}
    4.15 {-tech CASES/nonnumeric.tech} {vt '0\.55V' is not a number}
    4.16 {-tech CASES/no_pmos.tech} {has no pmos at nominal}
    4.17 {-tech CASES/short_row.tech} {line 2: 3 fields, expected 4}
    4.18 {-tech CASES/no_typical.tech} {none named 'typical'}
    4.19 {-tech CASES/rated.tech -l 0.3u} {-l applies to the kit's tables only}
} {
    test arguments-sdi-$id "mast size sdi refuses $words" -body {
        set words [string map [list CASES $cases] $words]
        refused [linked_build sdi-$id] [list size sdi {*}$sdi_args {*}$words] $pattern
    } -result {2 1 0}
}

cleanupTests
