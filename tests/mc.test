source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases mc]
set line_cases [file join $repo tests cases line_driver]
set schematic [file join $line_cases 34227b0.spice]
set bench [file join $repo benches mc.sp]

# helpers

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set error [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
    return [list $code $error $message]
}

# a signoff sim folder of the four hand-made tt samples: values names a case file in place of
# four/values.csv ("" for none), and logs gives a case file for a sample's run.log
proc run_folder {name {values four/values.csv} {logs {}}} {
    global cases
    set folder [scratch mc-$name]
    file mkdir [file join $folder spec]
    if {$values ne ""} {file copy [file join $cases $values] [file join $folder spec values.csv]}
    foreach sample {1 2 3 4} {
        set log [file join $folder spec mc tt_sample_$sample run.log]
        file mkdir [file dirname $log]
        set source [expr {[dict exists $logs $sample] ? [dict get $logs $sample] : "four/tt_sample_$sample.txt"}]
        file copy [file join $cases $source] $log
    }
    return $folder
}

proc rounded {statistics keys} {
    return [lmap key $keys {
        set value [dict get $statistics $key]
        expr {[string is double -strict $value] && ![string is integer -strict $value] ? [format %.6g $value] : $value}
    }]
}

# statistics of the hand-made samples

foreach {order values} {rising four/values.csv falling falling.csv} {
    set samples($order) [mast::mc::read_corner [run_folder $order $values] tt 4]
}

test mc-1.1 {I_Q of four samples in rising order: mean, sigma with n - 1, sigma/mean, least and greatest} -body {
    set iq [dict map {sample record} $samples(rising) {dict get $record iq}]
    rounded [mast::mc::statistics $iq] {count mean sigma ratio least least_sample greatest greatest_sample}
} -result {4 106 13.6626 0.128892 92 1 124 4}

test mc-1.2 {the same samples in falling order give the same figures} -body {
    set iq [dict map {sample record} $samples(falling) {dict get $record iq}]
    list [dict keys $iq] [rounded [mast::mc::statistics $iq] {count mean sigma ratio least least_sample greatest greatest_sample}]
} -result {{4 3 2 1} {4 106 13.6626 0.128892 92 1 124 4}}

test mc-1.3 {offsets from the run logs, least and greatest inside the list} -body {
    set offset [dict map {sample record} $samples(rising) {dict get $record offset}]
    rounded [mast::mc::statistics $offset] {mean sigma least least_sample greatest greatest_sample}
} -result {216 3.74166 212 2 221 3}

test mc-1.4 {two samples outside 95 to 120, none outside 60 to 160} -body {
    set iq [dict map {sample record} $samples(rising) {dict get $record iq}]
    list [mast::mc::outside $iq 95 120] [mast::mc::outside $iq 60 160]
} -result {2 0}

test mc-1.5 {signoff's statistic rows of the hand-made file match the samples} -body {
    set rows [mast::mc::read_values [file join $cases four values.csv]]
    list [format %.6g [mast::mc::corner_statistic $rows iq_sigma tt sigma/mean 4]] \
        [lmap value [mast::mc::corner_statistic $rows offset tt 3sigma 4] {format %.6g $value}] \
        [lrange [failure {mast::mc::corner_statistic $rows iq_sigma tt sigma/mean 5}] 0 1]
} -result {0.128892 {204.775 227.225} {1 {MAST 2}}}

test mc-1.6 {one sample gives no sigma} -body {
    lrange [failure {mast::mc::statistics {1 100.0}}] 0 1
} -result {1 {MAST 2}}

# values files and logs that must fail

test mc-2.1 {a missing values file fails} -body {
    set result [failure {mast::mc::read_corner [run_folder missing ""] tt 4}]
    list [lrange $result 0 1] [string match "*values file*values.csv is missing*" [lindex $result 2]]
} -result {{1 {MAST 2}} 1}

test mc-2.2 {a wrong header, an open quote, a value that is no number and a cut line each fail} -body {
    lmap name {header quote value cut} {
        lrange [failure {mast::mc::read_corner [run_folder $name $name.csv] tt 4}] 0 1
    }
} -result {{1 {MAST 2}} {1 {MAST 2}} {1 {MAST 2}} {1 {MAST 2}}}

test mc-2.3 {three samples where four are asked fail with the count, and four where five are asked} -body {
    set short [failure {mast::mc::read_corner [run_folder short short.csv] tt 4}]
    set long [failure {mast::mc::read_corner [run_folder four] tt 5}]
    list [lrange $short 0 1] [string match "*3 samples of iq_out_mismatch at tt, 4 asked" [lindex $short 2]] \
        [lrange $long 0 1] [string match "*4 samples of iq_out_mismatch at tt, 5 asked" [lindex $long 2]]
} -result {{1 {MAST 2}} 1 {1 {MAST 2}} 1}

test mc-2.4 {a sample whose log prints no offset_mv fails and names it} -body {
    set result [failure {mast::mc::read_corner [run_folder no_offset four/values.csv {3 no_offset.txt}] tt 4}]
    list [lrange $result 0 1] [string match "*prints no offset_mv*" [lindex $result 2]]
} -result {{1 {MAST 2}} 1}

test mc-2.5 {a sample whose log and values file disagree on I_Q fails, as does one without a log} -body {
    set other [failure {mast::mc::read_corner [run_folder other_iq four/values.csv {2 other_iq.txt}] tt 4}]
    set folder [run_folder no_log]
    file delete -force [file join $folder spec mc tt_sample_4]
    set missing [failure {mast::mc::read_corner $folder tt 4}]
    list [lrange $other 0 1] [lrange $missing 0 1] [string match "*sample 4 at tt has no run.log*" [lindex $missing 2]]
} -result {{1 {MAST 2}} {1 {MAST 2}} 1}

test mc-2.6 {the study script stops on the short file with exit 2 and its message, and writes no report} -body {
    set folder [run_folder script short.csv]
    set report [file join $folder mc.rst]
    set code [catch {exec [info nameofexecutable] [file join $repo study mc.tcl] -run $folder -samples 4 -seed 1 \
        -command "hand-made run" -netlist $schematic -report $report -figures $folder 2>@1} output options]
    set status [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $status [string match "mc study: *3 samples of iq_out_mismatch at tt, 4 asked*" $output] [file exists $report]
} -result {2 1 0}

# sigma estimate against the samples, 30 % each way

test mc-3.1 {29.9 % above and below the estimate agree, 30.1 % above and below do not} -body {
    lmap measured {0.06495 0.06505 0.03505 0.03495} {
        lassign [mast::mc::agreement $measured 0.05 30] error within
        list [format %.1f $error] $within
    }
} -result {{29.9 1} {30.1 0} {29.9 1} {30.1 0}}

test mc-3.2 {an estimate that is no positive number fails} -body {
    list [lrange [failure {mast::mc::agreement 0.06 0}] 0 1] [lrange [failure {mast::mc::agreement 0.06 O.05}] 0 1]
} -result {{1 {MAST 2}} {1 {MAST 2}}}

# offset by hand from known weights

set avt {sg13_lv_nmos 3.9e-9 sg13_lv_pmos 2.2e-9}
set pair [list \
    [dict create name a model sg13_lv_nmos w 2e-6 l 1e-6 weight 0.5] \
    [dict create name b model sg13_lv_nmos w 2e-6 l 1e-6 weight -0.5]]
set single [dict create name c model sg13_lv_pmos w 4e-6 l 1e-6 weight -1.0]

test mc-4.1 {a matched pair of weights 0.5 and -0.5 gives sqrt(2) times 0.5 A_VT / sqrt(W L)} -body {
    set hand [mast::mc::offset_sigma $pair $avt]
    format %.4f [expr {[dict get $hand sigma] * 1e3}]
} -result [format %.4f [expr {sqrt(2) * 0.5 * 3.9 / sqrt(2)}]]

test mc-4.2 {the pair and a pmos of weight -1 over 4 um2 add in quadrature, largest share first, in either order} -body {
    set forward [mast::mc::offset_sigma [concat $pair [list $single]] $avt]
    set backward [mast::mc::offset_sigma [concat [list $single] [lreverse $pair]] $avt]
    list [format %.4f [expr {[dict get $forward sigma] * 1e3}]] \
        [lmap part [dict get $forward parts] {format "%s %.4f" [dict get $part name] [expr {[dict get $part share] * 1e3}]}] \
        [lmap part [dict get $backward parts] {dict get $part name}]
} -result [list [format %.4f [expr {sqrt(2 * (0.5 * 3.9 / sqrt(2)) ** 2 + 1.1 ** 2)}]] {{a 1.3789} {b 1.3789} {c 1.1000}} {b a c}]

test mc-4.3 {a model without A_VT fails} -body {
    lrange [failure {mast::mc::offset_sigma [list [dict create name d model nokit_nmos w 1e-6 l 1e-6 weight 1]] $avt}] 0 1
} -result {1 {MAST 2}}

# gate sources and the bench on the schematic of 34227b0

test mc-5.1 {every MOS device but the capacitors gets a gate source below xdut} -body {
    lassign [mast::mc::gate_sources [mast::read_file $schematic] line_driver] text devices
    set names [lmap device $devices {dict get $device name}]
    list [llength $devices] [llength [lsearch -all -glob $names xdut.xstage.*]] [llength [lsearch -all -glob $names xdut.xbias.*]] \
        [lsearch -glob $names *xmc*] [dict get [lindex $devices 0] vsource] \
        [regexp -line {^xmi mir vt_xmi vdd vdd sg13_lv_pmos w=25.86u l=0.35u ng=6$} $text] \
        [regexp -line {^vvt_xmi vt_xmi in dc 0$} $text]
} -result {34 12 22 -1 v.xdut.xstage.vvt_xmi 1 1}

set started [clock milliseconds]
set figures [mast::bench::run $bench $line_cases tt [scratch mc-bench] $schematic {iq_out_ua offset_mv}]
set weights [mast::mc::sensitivities $bench $line_cases tt [scratch mc-sensitivity] $schematic 2e-3 \
    {xdut.xstage.xmi xdut.xstage.xm1}]
puts [format "mc-6 bench and sensitivities on 34227b0 at tt: iq_out_ua %.3f, offset_mv %.3f, weights %s, %.1f s" \
    [dict get $figures iq_out_ua] [dict get $figures offset_mv] \
    [join [lmap device [dict get $weights devices] {format "%s %+.4f" [dict get $device name] [dict get $device weight]}] ", "] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]

test mc-6.1 {the mc bench on the schematic at tt without mismatch prints I_Q near 101 uA and the offset near 215 mV} -body {
    list [near [dict get $figures iq_out_ua] 101 2] [near [dict get $figures offset_mv] 215 3]
} -result {1 1}

test mc-6.2 {the nominal op of the sensitivity deck holds in where the bench does} -body {
    near [expr {1e3 * ([dict get $weights in] - 0.6)}] [dict get $figures offset_mv] 0.01
} -result 1

test mc-6.3 {MI's threshold moves in by minus one volt per volt, M1's by a positive fraction} -body {
    lassign [lmap device [dict get $weights devices] {dict get $device weight}] mi m1
    list [near $mi -1 0.05] [expr {$m1 > 0.1 && $m1 < 0.9}]
} -result {1 1}

cleanupTests
