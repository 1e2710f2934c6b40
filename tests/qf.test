source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases qf]
set line_cases [file join $repo tests cases line_driver]
set schematic [file join $line_cases 34227b0.spice]
set bench_script [file join $repo benches qf.tcl]
set gmout_bench [file join $repo benches gmout.sp]
set pi [expr {acos(-1)}]

# helpers

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set error [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
    return [list $code $error $message]
}

proc write_rows {path rows} {
    mast::write_file $path [join [lmap row $rows {join [lmap value $row {format %.10e $value}] { }}] \n]\n
    return $path
}

# the locked limit of an agreement row
proc row_limit {name} {
    global repo
    set text [mast::read_file [file join $repo signoff line_driver.limits.toml]]
    if {![regexp "name = \"$name\"\[^\\\[\]*?\nmax = (\[^\n\]+)\n" $text -> limit]} {error "no max for $name"}
    return $limit
}

# a0 / ((1 + jf/f1) (1 + jf/f2)) from 10 Hz to 1 GHz, 100 points a decade
proc two_pole_rows {a0 f1 f2} {
    set rows {}
    for {set k 0} {$k <= 800} {incr k} {
        set f [expr {10 ** (1 + $k / 100.0)}]
        set real [expr {1 - $f ** 2 / ($f1 * $f2)}]
        set imaginary [expr {$f / $f1 + $f / $f2}]
        set scale [expr {$a0 / ($real ** 2 + $imaginary ** 2)}]
        lappend rows [list $f [expr {$scale * $real}] [expr {-$scale * $imaginary}]]
    }
    return $rows
}

# a DC transfer about 0.6 V, swept from -0.2 to 0.2 V in 0.5 mV, out = 0.6 - 5 x - square x^2 - 5 cube x^3
proc transfer {square cube} {
    set rows {}
    for {set k -400} {$k <= 400} {incr k} {
        set x [expr {$k * 0.5e-3}]
        lappend rows [list $x [expr {0.6 - 5 * $x - $square * $x ** 2 - 5 * $cube * $x ** 3}]]
    }
    return $rows
}

# hand numbers: I_TOT of 100 uA, sqrt(2 beta_PO) of 0.2 and sqrt(2 beta_NO) of 0.3 (hand.param)
set hand {iq 80e-6 idr 20e-6 gmout 10e-3 p2 100e6 thd_4 -24 thd_6 -20 thd_8 -16 peak_6 0.25 thd_closed -70 loop_gain 40}
set hand_param [file join $cases hand.param]

proc hand_figures {{drop {}} {predicted ""}} {
    global hand hand_param
    if {$predicted eq ""} {set predicted [mast::qf::read_param $hand_param]}
    set measured $hand
    foreach key $drop {dict unset measured $key}
    return [mast::qf::figures $measured $predicted]
}

# error against the prediction

test qf-1.1 {the error is the magnitude of the relative difference, simulated above and below} -body {
    list [mast::qf::error_pct 2.5 2.0] [mast::qf::error_pct 1.5 2.0]
} -result {25.0 25.0}

test qf-1.2 {errors of 29.9 % and 30.1 % on each side of the prediction fall either side of the rows' limit} -body {
    set result {}
    foreach row {qb_agreement qc_agreement qd_agreement} predicted {2.13089 0.321387 0.0137644} {
        set limit [row_limit $row]
        foreach scale {1.299 1.301 0.701 0.699} expected {29.9 30.1 29.9 30.1} {
            set error [mast::qf::error_pct [expr {$predicted * $scale}] $predicted]
            lappend result [expr {[near $error $expected 1e-9] && ($error <= $limit) == ($expected < 30)}]
        }
    }
    list [lsort -unique $result] [llength $result]
} -result {1 12}

test qf-1.3 {a predicted zero or a value that is not a number fails} -body {
    list [failure {mast::qf::error_pct 1.0 0}] [failure {mast::qf::error_pct 1.O 2.0}]
} -result {{1 {MAST 2} {the predicted value is 0}} {1 {MAST 2} {the simulated value '1.O' is not a finite number}}}

# line_driver.param

test qf-2.1 {the schematic's param holds the predictions and the output pair's betas, each in its place} -body {
    set param [mast::qf::read_param [file join $line_cases size line_driver.param]]
    set netlist [mast::read_file $schematic]
    regexp -line {^XMNO .* w=(\S+)u l=(\S+)u} $netlist -> w_no l_no
    regexp -line {^XMPO .* w=(\S+)u l=(\S+)u} $netlist -> w_po l_po
    set nmos [expr {[dict get $param beta_no] * $l_no / $w_no}]
    set pmos [expr {[dict get $param beta_po] * $l_po / $w_po}]
    puts [format "qf-2.1 beta per square from the param: nmos %.4g A/V^2, pmos %.4g A/V^2" $nmos $pmos]
    list [dict get $param qb] [dict get $param qc] [dict get $param qd] [dict get $param beta_no] \
        [dict get $param beta_po] [expr {$nmos > 2 * $pmos}]
} -result {2.13089 0.321387 0.0137644 0.0255006 0.0215875 1}

test qf-2.2 {mast size lv takes each output device's own beta per square times its own W/L} -setup {
    rename mast::char_beta saved_char_beta
    proc mast::char_beta {dev length corner temp} {
        if {$corner ne "tt" || $temp != 27} {error "beta asked at $corner, $temp C"}
        return [dict get {sg13_lv_nmos 300e-6 sg13_lv_pmos 70e-6} $dev]
    }
} -body {
    set devices {MNO {dev sg13_lv_nmos w 31.5e-6 l 0.35e-6} MPO {dev sg13_lv_pmos w 109.5e-6 l 0.35e-6}}
    list [near [mast::output_beta $devices MNO] 0.027 1e-12] [near [mast::output_beta $devices MPO] 0.0219 1e-12]
} -cleanup {
    rename mast::char_beta {}
    rename saved_char_beta mast::char_beta
} -result {1 1}

test qf-2.3 {a missing param fails} -body {
    lrange [failure {mast::qf::read_param [file join $cases missing.param]}] 0 1
} -result {1 {MAST 2}}

test qf-2.4 {a garbled value, a missing key or an unparsed line fails} -body {
    lmap name {garbled_value missing_key unparsed_line} {
        failure {mast::qf::read_param [file join $cases $name.param]}
    }
} -result {{1 {MAST 2} {garbled_value.param: qb is '2.5O', not a positive number}} {1 {MAST 2} {missing_key.param holds no beta_po}} {1 {MAST 2} {unparsed_line.param line 5 does not read as 'name = value': 'qd 0.025'}}}

test qf-2.5 {without a readable param the bench prints no Q_B and no error, and fails} -body {
    set result {}
    foreach name {missing garbled_value} {
        set mast::qf::problems {}
        set predicted [mast::qf::attempt prediction {mast::qf::read_param [file join $cases $name.param]}]
        lassign [mast::qf::conclude $hand $predicted] lines errors
        set names [lmap line $lines {lindex $line 0}]
        lappend result [lsort $names] [llength $errors] [string match "qf: prediction: *$name.param*" [lindex $errors 0]]
    }
    set result
} -result {{gmout_ms idr_ua iq_out_ua p2_mrad qc qd thd_ol_4_db thd_ol_6_db thd_ol_8_db thd_ol_est_db} 1 1 {gmout_ms idr_ua iq_out_ua p2_mrad qc qd thd_ol_4_db thd_ol_6_db thd_ol_8_db thd_ol_est_db} 1 1}

test qf-2.6 {with the param and every value the bench fails nothing} -body {
    set mast::qf::problems {}
    lassign [mast::qf::conclude $hand [mast::qf::read_param $hand_param]] lines errors
    list [llength $lines] $errors
} -result {15 {}}

# Quality Factors from hand numbers

test qf-3.1 {Q_B is 2 with each beta doubled under its root, and not 2 with beta_no in both places} -body {
    set figures [hand_figures]
    set both [hand_figures {} {qb 2.5 qc 0.2 qd 0.025 beta_no 0.045 beta_po 0.045}]
    set swapped [hand_figures {} {qb 2.5 qc 0.2 qd 0.025 beta_no 0.02 beta_po 0.045}]
    # equation (1) holds the two betas alike, so a swap leaves Q_B as it is
    list [near [dict get $figures qb] 2.0 1e-12] [near [dict get $both qb] [expr {10e-3 / (0.6 * 0.01)}] 1e-12] \
        [near [dict get $swapped qb] 2.0 1e-12]
} -result {1 1 1}

test qf-3.2 {Q_C is I_DR over I_Q, 20 over 80 uA} -body {
    near [dict get [hand_figures] qc] 0.25 1e-12
} -result 1

test qf-3.3 {Q_D takes THD as a ratio and i_L(max) from the output peak: 0.1 times 100 uA over 0.5 mA} -body {
    near [dict get [hand_figures] qd] 0.02 1e-12
} -result 1

test qf-3.4 {Q_B of the loop is its second pole times 50 pF, 100 Mrad/s giving 5 mS and so 1} -body {
    near [dict get [hand_figures] qb_loop] 1.0 1e-12
} -result 1

test qf-3.5 {the other figures in their units, and the estimate as closed-loop THD plus the loop gain} -body {
    set figures [hand_figures]
    lmap name {iq_out_ua idr_ua gmout_ms p2_mrad thd_ol_4_db thd_ol_6_db thd_ol_8_db thd_ol_est_db} {
        format %.6g [dict get $figures $name]
    }
} -result {80 20 10 100 -24 -20 -16 -30}

test qf-3.6 {the errors of 2 against 2.5, 0.25 against 0.2 and 0.02 against 0.025} -body {
    set figures [hand_figures]
    lmap name {qb_error_pct qc_error_pct qd_error_pct} {format %.6g [dict get $figures $name]}
} -result {20 25 20}

test qf-3.7 {a missing value leaves out exactly the figures that need it} -body {
    list [lsort [dict keys [hand_figures p2]]] [lsort [dict keys [hand_figures {thd_6}]]]
} -result {{gmout_ms idr_ua iq_out_ua qb qb_error_pct qc qc_error_pct qd qd_error_pct thd_ol_4_db thd_ol_6_db thd_ol_8_db thd_ol_est_db} {gmout_ms idr_ua iq_out_ua p2_mrad qb qb_error_pct qb_loop qc qc_error_pct thd_ol_4_db thd_ol_8_db thd_ol_est_db}}

test qf-3.8 {the report prints name = value in the bench's order} -body {
    lrange [mast::qf::report [hand_figures]] 0 4
} -result {{iq_out_ua = 80} {idr_ua = 20} {qc = 0.25} {gmout_ms = 10} {p2_mrad = 100}}

# second pole and loop gain

test qf-4.1 {the second pole of a two-pole loop gain is read within 0.2 % of its -135 degree frequency} -body {
    # the phase is -135 degrees where f^2 - (f1 + f2) f - f1 f2 = 0
    set f1 200.0
    set f2 9e6
    set expected [expr {2 * $pi * (($f1 + $f2) + sqrt(($f1 + $f2) ** 2 + 4 * $f1 * $f2)) / 2}]
    set p2 [mast::qf::second_pole [two_pole_rows 1e4 $f1 $f2]]
    puts [format "qf-4.1 p2 %.5g rad/s against %.5g" $p2 $expected]
    near [expr {$p2 / $expected}] 1 0.002
} -result 1

test qf-4.2 {a loop gain whose phase stays above -135 degrees, or starts near 180, fails} -body {
    set single [two_pole_rows 1e4 200.0 1e12]
    set inverted [lmap row [two_pole_rows 1e4 200.0 9e6] {lassign $row f re im; list $f [expr {-$re}] [expr {-$im}]}]
    list [lrange [failure {mast::qf::second_pole $single}] 0 1] [lrange [failure {mast::qf::second_pole $inverted}] 0 1]
} -result {{1 {MAST 2}} {1 {MAST 2}}}

test qf-4.3 {the loop gain is read at its point within 0.1 %, and a missing point fails} -body {
    set rows {{10000 30 40} {20000 0 -10} {30000 0.1 0}}
    list [format %.6f [mast::qf::gain_at $rows 10e3]] [format %.6f [mast::qf::gain_at $rows 20e3]] \
        [failure {mast::qf::gain_at $rows 25e3}]
} -result {33.979400 20.000000 {1 {MAST 2} {the loop gain holds no point at 25000 Hz}}}

# drive from the DC transfer

test qf-5.1 {a linear transfer of gain 5 needs 60 mV for a 0.3 V peak and gives no harmonics} -body {
    set rows [transfer 0 0]
    list [near [mast::qf::drive_amplitude $rows 0.3] 0.06 1e-9] [expr {[mast::qf::quasi_static_thd $rows 0.06] < -100}]
} -result {1 1}

test qf-5.2 {a square term gives HD2 of kA/10 and a cube term HD3 of 25 c A^2/(1 + 75 c A^2)} -body {
    # out = 0.6 - 5 x - 20 x^2 at 50 mV: -20 dB; out = 0.6 - 5 (x + 100 x^3) at 50 mV: b1 0.296875 V, HD3 -25.575 dB
    set square [transfer 20 0]
    set cube [transfer 0 100]
    list [near [mast::qf::quasi_static_thd $square 0.05] -20 0.02] \
        [near [mast::qf::quasi_static_thd $cube 0.05] [expr {20 * log10(0.015625 / 0.296875)}] 0.02] \
        [near [mast::qf::drive_amplitude $cube 0.296875] 0.05 1e-4]
} -result {1 1 1}

test qf-5.3 {a peak beyond the sweep, a sweep that misses the stored voltage and falling offsets fail} -body {
    set folder [scratch qf-transfer]
    set above [write_rows [file join $folder above.txt] [lrange [transfer 0 0] 401 end]]
    set falling [write_rows [file join $folder falling.txt] [lreverse [transfer 0 0]]]
    list [lrange [failure {mast::qf::drive_amplitude [transfer 0 0] 1.1}] 0 1] \
        [failure {mast::qf::transfer_rows $above}] [lrange [failure {mast::qf::transfer_rows $falling}] 0 1]
} -result {{1 {MAST 2}} {1 {MAST 2} {above.txt does not span the stored input voltage}} {1 {MAST 2}}}

# the gmout bench at tt on the schematic, against G_Mout from the device parameters of the same op

# the gmout bench with its control lines replaced by an op that prints the held copy's devices
proc device_deck {path} {
    global gmout_bench schematic
    set text [mast::read_file $gmout_bench]
    set cut [string first "\n.control\n" $text]
    if {$cut < 0} {error "$gmout_bench has no .control line"}
    set lines [list ".control" "set num_threads=1" "op" [string map {@n.x1. @n.xheld.xstage.} [mast::small_signal_lines]]]
    foreach {line name} [regexp -all -inline -line {^X(MCA?\d+) } [mast::read_file $schematic]] {
        set key [string tolower $name]
        set model [expr {[string match MCA* $name] ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        foreach parameter {cgg cgsol cgdol} {
            lappend lines "let ${key}_$parameter = @n.xheld.xstage.x$key.n$model\[$parameter\]" \
                "echo \"${key}_$parameter = \$&${key}_$parameter\""
        }
    }
    mast::write_file $path "[string range $text 0 $cut][join $lines \n]\n.endc\n.end\n"
    return $path
}

# |G_Mout(f)| of the stage from its op: the mirror node, then nodes A and B, each with its
# damping RC of 10 kohm (the sizing's -ra and -rz) and the gate capacitance of its MOS capacitors
proc gmout_at {op poles frequency} {
    global pi
    set w [expr {2 * $pi * $frequency}]
    set divide {{a b c d} {
        set size [expr {$c * $c + $d * $d}]
        list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]
    }}
    set sum {0.0 0.0}
    foreach node {a b} prefix {mca mc} driver {m2 m3} output {mpo mno} {
        set damping 0.0
        dict for {name value} $op {
            if {[regexp "^${prefix}\\d+_(cgg|cgsol|cgdol)\$" $name]} {set damping [expr {$damping + $value}]}
        }
        lassign [apply $divide 1.0 0.0 10e3 [expr {-1 / ($w * $damping)}]] yr yi
        set conductance [expr {[dict get $poles g_$node] + $yr}]
        set susceptance [expr {$w * [dict get $poles c_$node] + $yi}]
        lassign [apply $divide [expr {[dict get $op ${driver}_gm] * [dict get $op ${output}_gm]}] 0.0 $conductance $susceptance] \
            path_real path_imaginary
        set sum [list [expr {[lindex $sum 0] + $path_real}] [expr {[lindex $sum 1] + $path_imaginary}]]
    }
    lassign [apply $divide [dict get $op mi_gm] 0.0 [dict get $poles g_mir] [expr {$w * [dict get $poles c_mir]}]] mr mi
    lassign $sum sr si
    return [expr {hypot($mr * $sr - $mi * $si, $mr * $si + $mi * $sr)}]
}

# where the model falls 3 dB below its DC value, by bisection in log frequency
proc gmout_corner {op poles} {
    set target [expr {[dict get $poles gmout_dc] / sqrt(2)}]
    set low 4.0
    set high 8.0
    for {set pass 0} {$pass < 50} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        if {[gmout_at $op $poles [expr {10 ** $middle}]] > $target} {set low $middle} else {set high $middle}
    }
    return [expr {10 ** $low}]
}

set gmout_figures [mast::bench::run $gmout_bench $line_cases tt [scratch qf-gmout] $schematic]
set device_op [mast::bench::run [device_deck [file join [scratch qf-devices-deck] devices.sp]] $line_cases tt \
    [scratch qf-devices] $schematic]
set device_poles [mast::stage_poles $device_op 50e-12]
set device_gmout [dict get $device_poles gmout_dc]
set device_corner [gmout_corner $device_op $device_poles]
puts [format "qf-6 gmout bench at tt on 34227b0: G_Mout %.4f mS, f3dB %.4f MHz, w2 %.2f Mrad/s, held output %.3f uA" \
    [dict get $gmout_figures gmout_ms] [dict get $gmout_figures gmout_f3db_mhz] [dict get $gmout_figures w2_mrad] \
    [dict get $gmout_figures iheld_ua]]
puts [format "qf-6 from the device parameters of the op: G_Mout %.4f mS, f3dB %.4f MHz" \
    [expr {$device_gmout * 1e3}] [expr {$device_corner / 1e6}]]

test qf-6.1 {G_Mout of the gmout bench lies within 10 % of the sum of the stage's path gains at its op} -body {
    near [expr {[dict get $gmout_figures gmout_ms] / ($device_gmout * 1e3)}] 1 0.1
} -result 1

test qf-6.2 {the -3 dB frequency lies within 10 % of the op's model with the damping RCs of nodes A and B} -body {
    near [expr {[dict get $gmout_figures gmout_f3db_mhz] * 1e6 / $device_corner}] 1 0.1
} -result 1

test qf-6.3 {w2 is G_Mout over 50 pF, and the held copy carries under a tenth of I_Q at DC} -body {
    list [near [dict get $gmout_figures w2_mrad] [expr {[dict get $gmout_figures gmout_ms] * 1e-3 / 50e-12 / 1e6}] 0.01] \
        [expr {abs([dict get $gmout_figures iheld_ua]) < 10}]
} -result {1 1}

# the qf bench at tt on the schematic, as signoff runs a command bench

proc bench_run {tag corner {netlist ""} {unset {}} {build ""}} {
    global repo bench_script schematic line_cases
    if {$netlist eq ""} {set netlist $schematic}
    if {$build eq ""} {set build $line_cases}
    set folder [scratch qf-bench-$tag]
    set header [file join $folder header.spice]
    set lines [lrange [mast::bench::corner_header $corner $netlist] 0 end-1]
    mast::write_file $header "* $corner\n[join $lines \n]\n.option seed=1\n"
    file mkdir [file join $folder run]
    set environment [list SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=[file join $folder run] \
        SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.2 SIGNOFF_TEMP=27 SIGNOFF_SEED= MAST_BUILD=$build]
    foreach name $unset {set environment [lsearch -all -inline -not -glob $environment $name=*]}
    set code [catch {exec env {*}$environment [info nameofexecutable] $bench_script 2>[file join $folder stderr.txt]} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    mast::write_file [file join $folder stdout.txt] $output\n
    return [dict create code $code output $output folder $folder \
        figures [mast::figures [file join $folder stdout.txt]] stderr [mast::read_file [file join $folder stderr.txt]]]
}

set schematic_run [bench_run schematic tt]
puts "qf bench at tt on 34227b0:\n[dict get $schematic_run output]"
set printed [dict get $schematic_run figures]
set run_folder [file join [dict get $schematic_run folder] run]

# output peak reached by each open-loop run, from the bench's lines
proc reached {} {
    global schematic_run
    set result {}
    foreach {line multiple peak} [regexp -all -inline -line {^open loop at tt, (\d+) I_Q: .* (\S+) V reached} [dict get $schematic_run output]] {
        dict set result $multiple $peak
    }
    return $result
}

test qf-7.1 {the bench at tt exits 0 and prints every figure once, each a number} -body {
    set names {}
    foreach line [split [dict get $schematic_run output] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]} {
            if {![string is double -strict $value] || [string trim $rest] ne ""} {lappend names bad:$name}
            lappend names $name
        }
    }
    list [dict get $schematic_run code] [string trim [dict get $schematic_run stderr]] [lsort $names]
} -result {0 {} {gmout_ms idr_ua iq_out_ua p2_mrad qb qb_error_pct qb_loop qc qc_error_pct qd qd_error_pct thd_ol_4_db thd_ol_6_db thd_ol_8_db thd_ol_est_db}}

test qf-7.2 {each open-loop run reaches its multiple of I_Q within 1 %, and G_Mout is the gmout bench's} -body {
    set iq [expr {[dict get $printed iq_out_ua] * 1e-6}]
    set result {}
    dict for {multiple peak} [reached] {lappend result $multiple [near [expr {$peak / ($multiple * $iq * 500)}] 1 0.01]}
    lappend result [expr {[dict get $printed gmout_ms] == [dict get $gmout_figures gmout_ms]}]
} -result {4 1 6 1 8 1 1}

test qf-7.3 {open-loop THD at 6 I_Q lies within 0.5 dB of the quasi-static THD of the stage's DC transfer} -body {
    set deck [mast::read_file [file join $run_folder open_6 run.sp]]
    regexp -line {^vdrive in 0 dc \S+ sin\(\S+ (\S+) } $deck -> amplitude
    set rows [mast::qf::transfer_rows [file join $run_folder transfer transfer.txt]]
    set static [mast::qf::quasi_static_thd $rows $amplitude]
    puts [format "qf-7.3 open loop at 6 I_Q: %.3f dB by the transient, %.3f dB quasi-static" [dict get $printed thd_ol_6_db] $static]
    near [dict get $printed thd_ol_6_db] $static 0.5
} -result 1

test qf-7.4 {Q_B, Q_B of the loop, Q_C, Q_D and their errors follow from the printed figures and the param by hand} -body {
    set param [mast::qf::read_param [file join $line_cases size line_driver.param]]
    set iq [expr {[dict get $printed iq_out_ua] * 1e-6}]
    set itot [expr {$iq + [dict get $printed idr_ua] * 1e-6}]
    set normal [expr {(sqrt(2 * [dict get $param beta_po]) + sqrt(2 * [dict get $param beta_no])) * sqrt($itot)}]
    set qb [expr {[dict get $printed gmout_ms] * 1e-3 / $normal}]
    set qb_loop [expr {[dict get $printed p2_mrad] * 1e6 * 50e-12 / $normal}]
    set qc [expr {[dict get $printed idr_ua] * 1e-6 / $iq}]
    set qd [expr {10 ** ([dict get $printed thd_ol_6_db] / 20) * $itot / ([dict get [reached] 6] / 500)}]
    set result {}
    foreach name {qb qb_loop qc qd} {lappend result [near [expr {[dict get $printed $name] / [set $name]}] 1 1e-4]}
    foreach name {qb qc qd} {
        set error [expr {100 * abs([set $name] - [dict get $param $name]) / [dict get $param $name]}]
        lappend result [near [dict get $printed ${name}_error_pct] $error [expr {1e-4 * $error + 1e-4}]]
    }
    set result
} -result {1 1 1 1 1 1 1}

test qf-7.5 {the estimate is the closed-loop THD plus the loop gain at 20 kHz, both as printed} -body {
    regexp -line {^closed loop at tt: (\S+) V peak, THD (\S+) dB, .* (\S+) at 20 kHz} [dict get $schematic_run output] -> peak thd gain
    list [near [expr {$peak / [dict get [reached] 6]}] 1 0.01] [near [dict get $printed thd_ol_est_db] [expr {$thd + $gain}] 0.01]
} -result {1 1}

test qf-7.6 {every run has its own folder with the kit's .spiceinit and one thread, and the transients KLU} -body {
    set folders [lsort [glob -type d -tails -directory $run_folder *]]
    set good 0
    foreach name $folders {
        set folder [file join $run_folder $name]
        set deck [mast::read_file [file join $folder run.sp]]
        set transient [regexp -line {^tran } $deck]
        if {[file exists [file join $folder .spiceinit]] && [string match "*set num_threads=1*" $deck]
                && (!$transient || [string match "*.option reltol=1e-5 klu*" $deck])
                && (!$transient || [string match "*tran 4.8828125e-08 0.000599951171875 0.0002 4.8828125e-08*" $deck])} {
            incr good
        }
    }
    list $folders [expr {$good == [llength $folders]}]
} -result {{closed_6 gmout loop open_4 open_6 open_8 quiescent transfer} 1}

test qf-7.7 {a failed simulation exits non-zero, prints no figure and names the run} -body {
    set run [bench_run no-driver tt [file join $cases no_driver.spice]]
    list [expr {[dict get $run code] != 0}] [dict size [dict get $run figures]] \
        [string match "*quiescent: ngspice failed*" [dict get $run stderr]]
} -result {1 0 1}

test qf-7.8 {without the param the bench at slow_hot prints its measurements but no Q_B and no error, and fails} -body {
    set build [scratch qf-no-param]
    file mkdir [file join $build size]
    file copy [file join $line_cases size miller.spice] [file join $build size miller.spice]
    set run [bench_run no-param slow_hot "" {} $build]
    puts "qf-7.8 slow_hot without the param:\n[dict get $run output]"
    list [expr {[dict get $run code] != 0}] [lsort [dict keys [dict get $run figures]]] \
        [string match "*prediction: *line_driver.param is missing*" [dict get $run stderr]]
} -result {1 {gmout_ms idr_ua iq_out_ua p2_mrad qc} 1}

test qf-7.9 {a missing SIGNOFF_HEADER exits non-zero before any run} -body {
    set run [bench_run no-header tt "" {SIGNOFF_HEADER}]
    list [expr {[dict get $run code] != 0}] [string trim [dict get $run stderr]] \
        [glob -nocomplain -directory [file join [dict get $run folder] run] *]
} -result {1 {qf: SIGNOFF_HEADER is not set} {}}

# mast qf line-driver
proc command_build {name {files {line_driver.spice miller.spice line_driver.param}}} {
    global line_cases schematic
    set build [scratch qf-command-$name]
    file mkdir [file join $build size]
    foreach file $files {
        set source [expr {$file eq "line_driver.spice" ? $schematic : [file join $line_cases size $file]}]
        file copy $source [file join $build size $file]
    }
    return $build
}

foreach {id name words files pattern} {
    8.1 {an unknown configuration} {qf nokit-driver} {line_driver.spice miller.spice line_driver.param}
        {unknown configuration 'nokit-driver'}
    8.2 {an unknown corner} {qf line-driver -corner nokit_corner} {line_driver.spice miller.spice line_driver.param}
        {unknown corner 'nokit_corner'}
    8.3 {a missing sizing} {qf line-driver} {miller.spice line_driver.param}
        {line_driver.spice is missing}
    8.4 {a missing prediction} {qf line-driver} {line_driver.spice miller.spice}
        {line_driver.param is missing}
    8.5 {a count of jobs that is not a whole number} {qf line-driver -jobs two} {line_driver.spice miller.spice line_driver.param}
        {-jobs 'two'}
} {
    test qf-$id "mast qf refuses $name with exit 2 and writes nothing" -body {
        set build [command_build [string map {. _} $id] $files]
        lassign [run_mast $words $build] code output
        list $code [regexp -- $pattern $output] [file exists [file join $build qf]]
    } -result {2 1 0}
}

test qf-8.7 "mast qf refuses a garbled prediction with exit 2 and writes nothing" -body {
    set build [command_build 8_7 {line_driver.spice miller.spice}]
    file copy [file join $cases garbled_value.param] [file join $build size line_driver.param]
    lassign [run_mast {qf line-driver} $build] code output
    list $code [regexp {line_driver.param: qb is} $output] [file exists [file join $build qf]]
} -result {2 1 0}

test qf-8.6 {mast qf line-driver tabulates at tt what the bench prints on the same schematic} -body {
    set build [command_build table]
    lassign [run_mast {qf line-driver -corner tt} $build] code output
    puts "qf-8.6 mast qf line-driver:\n$output"
    set rows {}
    foreach {key label} {qb Q_B qc Q_C qd Q_D} {
        regexp -line "^$label +(\\S+) +(\\S+) +(\\S+)\$" $output -> measured predicted error
        lappend rows [expr {abs($measured - [dict get $printed $key]) <= 1e-3 * abs($measured)}] \
            [expr {abs($error - [dict get $printed ${key}_error_pct]) <= 0.1}]
    }
    regexp -line {^I_Q uA +(\S+)$} $output -> iq
    list $code {*}$rows [expr {abs($iq - [dict get $printed iq_out_ua]) <= 0.01}]
} -result {0 1 1 1 1 1 1 1}

cleanupTests
