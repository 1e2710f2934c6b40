namespace eval mast::qf {
    # load of the benches and the test sine, with the thd bench's coherent window
    variable load 500.0
    variable cl 50e-12
    variable frequency 10e3
    variable settle_periods 2
    variable periods 4
    variable samples 8192

    # open-loop output peaks in multiples of I_Q into the load; Q_D is taken at 6, as in the
    # tutorial's section 5.2
    variable multiples {4 6 8}
    variable row_multiple 6

    # the loop's second pole lies where the phase has fallen 45 degrees below the dominant pole's 90
    variable pole_phase -135.0

    # the harmonic at which the loop gain scales the closed-loop THD into the open-loop estimate
    variable estimate_harmonic 2

    # The drive of each open-loop run is set from the stage's DC transfer into the load, swept
    # about the stored input voltage and read as quasi-static. The small-signal gain at rest
    # overshoots because the adaptive loads raise the gain with the signal: at tt it sent the
    # runs meant for 4, 6 and 8 times I_Q to 8.3, 11.2 and 12.4 times.
    variable transfer_span 0.2
    variable transfer_step 0.5e-3
    variable transfer_samples 256
    variable highest 9

    variable jobs 2
    variable problems {}
}

# magnitude of 100 (simulated - predicted)/predicted
proc mast::qf::error_pct {simulated predicted} {
    foreach {name value} [list simulated $simulated predicted $predicted] {
        if {![string is double -strict $value] || [catch {expr {abs($value)}} size] || $size > 1e300} {
            mast::fail 2 "the $name value '$value' is not a finite number"
        }
    }
    if {$predicted == 0} {mast::fail 2 "the predicted value is 0"}
    return [expr {abs(100.0 * ($simulated - $predicted) / $predicted)}]
}

# predictions and output-pair gain factors that mast size lv writes; every line must parse
proc mast::qf::read_param {path} {
    if {![file readable $path]} {mast::fail 2 "$path is missing or unreadable"}
    set values {}
    set number 0
    foreach line [split [mast::read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> key value]} {
            mast::fail 2 "[file tail $path] line $number does not read as 'name = value': '$line'"
        }
        dict set values $key $value
    }
    set result {}
    foreach key {qb qc qd beta_no beta_po} {
        if {![dict exists $values $key]} {mast::fail 2 "[file tail $path] holds no $key"}
        set value [dict get $values $key]
        if {![string is double -strict $value] || [catch {expr {abs($value)}} size] || $size > 1e300 || $value <= 0} {
            mast::fail 2 "[file tail $path]: $key is '$value', not a positive number"
        }
        dict set result $key [expr {double($value)}]
    }
    return $result
}

# the loop's second pole in rad/s from loop-gain rows (frequency, real, imaginary)
proc mast::qf::second_pole {rows} {
    variable pole_phase
    set points [mast::loop::unwrap $rows]
    lassign [lindex $points 0] f0 m0 p0
    if {abs($p0) > 45} {
        mast::fail 2 [format "the loop gain's phase at %.4g Hz is %.1f degrees, not near 0" $f0 $p0]
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] f0 m0 p0
        lassign [lindex $points $index] f1 m1 p1
        if {$p0 >= $pole_phase && $p1 < $pole_phase} {
            set share [expr {($p0 - $pole_phase) / ($p0 - $p1)}]
            set frequency [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
            return [expr {2 * acos(-1) * $frequency}]
        }
    }
    mast::fail 2 [format "the loop gain's phase does not fall to %g degrees up to %.4g Hz" $pole_phase [lindex $points end 0]]
}

# loop gain in dB at a frequency of the rows, within 0.1 %
proc mast::qf::gain_at {rows frequency} {
    foreach row $rows {
        lassign $row f real imaginary
        if {abs($f - $frequency) <= 1e-3 * $frequency} {
            return [expr {20 * log10(max(hypot($real, $imaginary), 1e-300))}]
        }
    }
    mast::fail 2 [format "the loop gain holds no point at %.6g Hz" $frequency]
}

# (offset, output) rows of a DC sweep, checked to rise in offset and to span both signs
proc mast::qf::transfer_rows {path} {
    set rows [mast::loop::read_rows $path 2 3]
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] <= $previous} {
            mast::fail 2 "[file tail $path]: the offset does not rise at [lindex $row 0] V"
        }
        set previous [lindex $row 0]
    }
    if {[lindex $rows 0 0] >= 0 || [lindex $rows end 0] <= 0} {
        mast::fail 2 "[file tail $path] does not span the stored input voltage"
    }
    return $rows
}

# output at an offset, linear between the rows
proc mast::qf::transfer_at {rows offset} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$offset < [lindex $rows $low 0] || $offset > [lindex $rows $high 0]} {
        mast::fail 2 [format "an offset of %.6g V lies outside the sweep" $offset]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $offset} {set low $middle} else {set high $middle}
    }
    lassign [lindex $rows $low] x0 y0
    lassign [lindex $rows $high] x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($offset - $x0) / ($x1 - $x0)}]
}

# magnitudes of harmonics 1 to highest of the output for an input sine of the given amplitude
proc mast::qf::quasi_static {rows amplitude {highest 1}} {
    variable transfer_samples
    set pi [expr {acos(-1)}]
    set sines [lrepeat $highest 0.0]
    set cosines [lrepeat $highest 0.0]
    for {set k 0} {$k < $transfer_samples} {incr k} {
        set angle [expr {2 * $pi * ($k + 0.5) / $transfer_samples}]
        set value [transfer_at $rows [expr {$amplitude * sin($angle)}]]
        for {set order 1} {$order <= $highest} {incr order} {
            lset sines $order-1 [expr {[lindex $sines $order-1] + $value * sin($order * $angle)}]
            lset cosines $order-1 [expr {[lindex $cosines $order-1] + $value * cos($order * $angle)}]
        }
    }
    return [lmap sine $sines cosine $cosines {expr {2.0 * hypot($sine, $cosine) / $transfer_samples}}]
}

# THD in dB of harmonics 2 to 9 of the quasi-static output
proc mast::qf::quasi_static_thd {rows amplitude} {
    variable highest
    set magnitudes [quasi_static $rows $amplitude $highest]
    set power 0.0
    foreach magnitude [lrange $magnitudes 1 end] {set power [expr {$power + $magnitude ** 2}]}
    return [expr {10 * log10(max($power, 1e-300)) - 20 * log10([lindex $magnitudes 0])}]
}

# input amplitude whose quasi-static output fundamental is the given peak, by bisection
proc mast::qf::drive_amplitude {rows peak} {
    set reach [expr {min(-[lindex $rows 0 0], [lindex $rows end 0])}]
    if {[quasi_static $rows $reach] < $peak} {
        mast::fail 2 [format "the sweep of %.4g V reaches no output fundamental of %.4g V" $reach $peak]
    }
    set low 0.0
    set high $reach
    for {set pass 0} {$pass < 40} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        if {[quasi_static $rows $middle] < $peak} {set low $middle} else {set high $middle}
    }
    return [expr {($low + $high) / 2}]
}

# Figures from measured values and the predictions. Measured keys, each optional: iq and idr (A),
# gmout (S), p2 (rad/s), thd_4, thd_6 and thd_8 (dB), peak_6 (V, output fundamental), thd_closed
# (dB), loop_gain (dB). A figure whose inputs are missing is left out.
proc mast::qf::figures {measured predicted} {
    variable cl
    variable load
    variable multiples
    variable row_multiple
    set have [list apply {{measured keys} {
        foreach key $keys {if {![dict exists $measured $key]} {return 0}}
        return 1
    }} $measured]
    set result {}
    if {[{*}$have {iq idr}]} {
        set iq [dict get $measured iq]
        set idr [dict get $measured idr]
        set itot [expr {$iq + $idr}]
        dict set result iq_out_ua [expr {$iq * 1e6}]
        dict set result idr_ua [expr {$idr * 1e6}]
        dict set result qc [mast::quality_qc $idr $iq]
    }
    if {[{*}$have gmout]} {dict set result gmout_ms [expr {[dict get $measured gmout] * 1e3}]}
    if {[{*}$have p2]} {dict set result p2_mrad [expr {[dict get $measured p2] / 1e6}]}
    set betas [expr {[dict exists $predicted beta_po] && [dict exists $predicted beta_no]}]
    if {$betas && [{*}$have {iq idr gmout}]} {
        dict set result qb [mast::quality_qb [dict get $measured gmout] \
            [dict get $predicted beta_po] [dict get $predicted beta_no] $itot]
    }
    if {$betas && [{*}$have {iq idr p2}]} {
        dict set result qb_loop [mast::quality_qb [expr {[dict get $measured p2] * $cl}] \
            [dict get $predicted beta_po] [dict get $predicted beta_no] $itot]
    }
    foreach multiple $multiples {
        if {[{*}$have thd_$multiple]} {dict set result thd_ol_${multiple}_db [dict get $measured thd_$multiple]}
    }
    if {[{*}$have [list iq idr thd_$row_multiple peak_$row_multiple]]} {
        set thd [expr {10 ** ([dict get $measured thd_$row_multiple] / 20.0)}]
        dict set result qd [mast::quality_qd $thd $itot [expr {[dict get $measured peak_$row_multiple] / $load}]]
    }
    if {[{*}$have {thd_closed loop_gain}]} {
        dict set result thd_ol_est_db [expr {[dict get $measured thd_closed] + [dict get $measured loop_gain]}]
    }
    foreach key {qb qc qd} {
        if {[dict exists $result $key] && [dict exists $predicted $key]} {
            dict set result ${key}_error_pct [error_pct [dict get $result $key] [dict get $predicted $key]]
        }
    }
    return $result
}

# figures in the order of the bench
proc mast::qf::report {figures} {
    set lines {}
    foreach name {iq_out_ua idr_ua qc gmout_ms p2_mrad qb qb_loop qb_error_pct qc_error_pct
            thd_ol_4_db thd_ol_6_db thd_ol_8_db qd qd_error_pct thd_ol_est_db} {
        if {[dict exists $figures $name]} {lappend lines [format "%s = %.6g" $name [dict get $figures $name]]}
    }
    return $lines
}

# runs a script; a MAST error becomes a problem of the bench and the script gives ""
proc mast::qf::attempt {what script} {
    variable problems
    try {
        return [uplevel 1 $script]
    } trap {MAST} {message} {
        lappend problems "$what: $message"
        return ""
    }
}

# decks

# the follower of the benches with Tian's probe at the first stage's input
proc mast::qf::follower {miller load} {
    return [join [list \
        "xdut in out vddo vdd vddb 0 code3 code2 code1 code0 line_driver" \
        "bota 0 in i = 5u * tanh(100u * (v(fb) - v(ref)) / 5u)" \
        "rota in mid 1meg" \
        "dtop in vdd clamp" \
        "dbottom 0 in clamp" \
        {*}$miller {*}$load \
        "vloop out fb dc 0 ac 0" \
        "iloop 0 fb dc 0 ac 0"] \n]
}

# two ac runs of Tian's probe, T = -(Tv i + 1 + i) / (Tv (1 + i) + i + 2) as in the loop bench
proc mast::qf::probe_analysis {sweep} {
    return [join [list \
        "alter vloop ac = 1" "ac $sweep" "alter vloop ac = 0" \
        "alter iloop ac = 1" "ac $sweep" "alter iloop ac = 0" \
        "let tv_loop = -ac1.v(out) / ac1.v(fb)" \
        "let i_loop = ac2.i(vloop)" \
        "let loop_gain = -(tv_loop * i_loop + 1 + i_loop) / (tv_loop * (1 + i_loop) + i_loop + 2)" \
        "wrdata loop.txt loop_gain"] \n]
}

# transient of the coherent window, 2^13 samples over 4 periods after 2 of settling
proc mast::qf::window_analysis {} {
    variable frequency
    variable settle_periods
    variable periods
    variable samples
    set step [expr {$periods / $frequency / $samples}]
    set start [expr {$settle_periods / $frequency}]
    set stop [expr {$start + ($samples - 1) * $step}]
    return [format "tran %.12g %.12g %.12g %.12g\nlinearize out\nwrdata out.txt out" $step $stop $start $step]
}

proc mast::qf::loop_deck {setup} {
    set miller [list "ccomp in out {cc}"]
    set body [join [list "vref ref mid dc 0" [follower $miller [list "cload out mid 50p"]]] \n]
    return [mast::bench::generated $setup "line_driver loop gain with rc = 0 at 50 pF, generated by benches/qf.tcl" "" $body \
        "op\n[probe_analysis {dec 100 10 1g}]"]
}

# follower for the operating point, and a copy whose in follows the follower's plus a swept offset
proc mast::qf::transfer_deck {setup} {
    variable transfer_span
    variable transfer_step
    set miller [list "ccomp in miller {cc}" "rcomp miller out {rc}"]
    set load [list "rload out mid 500" "cload out mid 50p"]
    set body [join [list "vref ref mid dc 0" [follower $miller $load] "" \
        "xopen ino outo vddo vdd vddb 0 code3 code2 code1 code0 line_driver" \
        "ecopy copy 0 in 0 1" \
        "vdrive ino copy dc 0" \
        "ccompo ino millero {cc}" \
        "rcompo millero outo {rc}" \
        "rloado outo mid 500" \
        "cloado outo mid 50p"] \n]
    set analysis [join [list "set numdgt=12" op "let vin = v(in)" "print vin" \
        [format "dc vdrive %g %g %g" [expr {-$transfer_span}] $transfer_span $transfer_step] \
        "wrdata transfer.txt v(outo)"] \n]
    return [mast::bench::generated $setup "line_driver open-loop DC transfer into the load, generated by benches/qf.tcl" "" $body $analysis]
}

# the stage without its first stage, in driven by the stored voltage plus a sine
proc mast::qf::open_deck {setup vin amplitude multiple} {
    variable frequency
    set body [join [list \
        "xdut in out vddo vdd vddb 0 code3 code2 code1 code0 line_driver" \
        [format "vdrive in 0 dc %.12g sin(%.12g %.9g %g)" $vin $vin $amplitude $frequency] \
        "ccomp in miller {cc}" \
        "rcomp miller out {rc}" \
        "rload out mid 500" \
        "cload out mid 50p"] \n]
    set title [format "line_driver open loop at %g times I_Q into the load, %.6g V in, generated by benches/qf.tcl" $multiple $amplitude]
    return [mast::bench::generated $setup $title ".option reltol=1e-5 klu" $body [join [list "save out" [window_analysis]] \n]]
}

# the follower of the thd bench at an output peak, with the loop gain at the harmonics first
proc mast::qf::closed_deck {setup amplitude} {
    variable frequency
    set miller [list "ccomp in miller {cc}" "rcomp miller out {rc}"]
    set load [list "rload out mid 500" "cload out mid 50p"]
    set body [join [list [format "vref ref mid dc 0 sin(0 %.9g %g)" $amplitude $frequency] [follower $miller $load]] \n]
    set title [format "line_driver follower at %.6g V peak with its loop gain, generated by benches/qf.tcl" $amplitude]
    set analysis [join [list op [probe_analysis [format "lin 3 %g %g" $frequency [expr {3 * $frequency}]]] \
        [window_analysis]] \n]
    return [mast::bench::generated $setup $title ".option reltol=1e-5 klu" $body $analysis]
}

# runs

# runs named decks, each in its own folder under the bench's; returns the folders that ran
proc mast::qf::run {setup decks} {
    variable jobs
    variable problems
    set folders {}
    dict for {name text} $decks {
        set folder [file join [dict get $setup folder] $name]
        mast::prepare_run $folder $text
        dict set folders $name $folder
    }
    if {[catch {mast::run_pool [dict values $folders] $jobs} message] && ![string match "ngspice failed in *" $message]} {
        lappend problems $message
    }
    set good {}
    dict for {name folder} $folders {
        if {[mast::ngspice_failed [file join $folder run.log]]} {
            lappend problems "$name: ngspice failed in $folder (see run.log there)"
        } else {
            dict set good $name $folder
        }
    }
    return $good
}

proc mast::qf::printed {folder names} {
    set figures [mast::figures [file join $folder run.log]]
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {mast::fail 2 "[file tail $folder] printed no $name"}
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {mast::fail 2 "[file tail $folder] printed $name = $value"}
        lappend result $value
    }
    return $result
}

proc mast::qf::harmonics {folder} {
    variable frequency
    variable periods
    return [mast::thd::harmonics [mast::loop::read_rows [file join $folder out.txt] 2 2] $frequency $periods]
}

# the bench's printed figures and its errors; none of the latter means exit 0
proc mast::qf::conclude {measured predicted} {
    variable problems
    set lines [report [attempt figures {figures $measured $predicted}]]
    return [list $lines [lmap problem $problems {string cat "qf: " $problem}]]
}

# the runs of a corner and the values they give
proc mast::qf::measure {setup} {
    variable multiples
    variable row_multiple
    variable load
    variable frequency
    variable estimate_harmonic
    set corner [dict get $setup corner]
    set build [file dirname [file dirname [dict get $setup miller]]]
    set header [list [format {.include "%s"} [dict get $setup header]] [format {.include "%s"} [dict get $setup netlist]]]
    set measured {}

    # the open-loop THD and Q_D at tt alone, because qd_agreement, the only row that needs them,
    # holds at tt only
    set typical [expr {$corner eq "tt"}]

    set decks [dict create \
        quiescent [mast::bench::deck [file join $::mast::root benches quiescent.sp] $header $build] \
        gmout [mast::bench::deck [file join $::mast::root benches gmout.sp] $header $build] \
        loop [loop_deck $setup]]
    if {$typical} {dict set decks transfer [transfer_deck $setup]}
    set folders [run $setup $decks]

    if {[dict exists $folders quiescent]} {
        attempt quiescent {
            lassign [printed [dict get $folders quiescent] {iq_out_ua idr_ua}] iq idr
            if {$iq <= 0 || $idr < 0} {mast::fail 2 "I_Q of $iq uA and I_DR of $idr uA"}
            dict set measured iq [expr {$iq * 1e-6}]
            dict set measured idr [expr {$idr * 1e-6}]
        }
    }
    if {[dict exists $folders gmout]} {
        attempt gmout {
            set gmout [lindex [printed [dict get $folders gmout] gmout_ms] 0]
            if {$gmout <= 0} {mast::fail 2 "G_Mout of $gmout mS"}
            dict set measured gmout [expr {$gmout * 1e-3}]
        }
    }
    if {[dict exists $folders loop]} {
        attempt "loop with rc = 0" {
            dict set measured p2 [second_pole [mast::loop::read_rows [file join [dict get $folders loop] loop.txt] 3 10]]
        }
    }

    if {$typical && [dict exists $folders transfer] && [dict exists $measured iq]} {
        set open [attempt "open-loop transfer" {
            set folder [dict get $folders transfer]
            set vin [lindex [printed $folder vin] 0]
            set rows [transfer_rows [file join $folder transfer.txt]]
            set amplitudes {}
            foreach multiple $multiples {
                lappend amplitudes $multiple [drive_amplitude $rows [expr {$multiple * [dict get $measured iq] * $load}]]
            }
            set gain [expr {([transfer_at $rows -1e-3] - [transfer_at $rows 1e-3]) / 2e-3}]
            list $vin $amplitudes $gain $rows
        }]
    } else {
        set open ""
        if {$typical} {lappend problems "open loop: no THD without the transfer's run and I_Q"}
    }
    if {$open ne ""} {
        lassign $open vin amplitudes gain rows
        set decks {}
        dict for {multiple amplitude} $amplitudes {
            dict set decks open_$multiple [open_deck $setup $vin $amplitude $multiple]
        }
        set folders [run $setup $decks]
        dict for {multiple amplitude} $amplitudes {
            if {![dict exists $folders open_$multiple]} continue
            attempt "open loop at $multiple I_Q" {
                set spectrum [harmonics [dict get $folders open_$multiple]]
                set peak [dict get $spectrum fundamental_v]
                dict set measured thd_$multiple [dict get $spectrum thd_db]
                dict set measured peak_$multiple $peak
                puts [format "open loop at %s, %g I_Q: %.5f V in (%.5f V by the gain of %.3f at rest), %.5f V peak asked, %.5f V reached (%.3f I_Q), HD2 %.2f dB, HD3 %.2f dB, quasi-static THD %.2f dB" \
                    $corner $multiple $amplitude [expr {$multiple * [dict get $measured iq] * $load / $gain}] $gain \
                    [expr {$multiple * [dict get $measured iq] * $load}] $peak [expr {$peak / $load / [dict get $measured iq]}] \
                    [dict get $spectrum hd2_db] [dict get $spectrum hd3_db] [quasi_static_thd $rows $amplitude]]
            }
        }
    }

    # The tutorial scales the closed-loop THD by the DC gain of its amplifier. The follower's
    # dominant pole lies far below 10 kHz, so the estimate takes the loop gain of the follower
    # with its load and Miller network (Tian's probe at the first stage's input) at the second
    # harmonic, 20 kHz, because HD2 rules the open-loop THD: node B lets go well before node A.
    if {[dict exists $measured peak_$row_multiple]} {
        set peak [dict get $measured peak_$row_multiple]
        set folders [run $setup [dict create closed_$row_multiple [closed_deck $setup $peak]]]
        if {[dict exists $folders closed_$row_multiple]} {
            attempt "closed loop at the peak of $row_multiple I_Q" {
                set folder [dict get $folders closed_$row_multiple]
                set spectrum [harmonics $folder]
                set gains [mast::loop::read_rows [file join $folder loop.txt] 3 3]
                set loop_gain [gain_at $gains [expr {$estimate_harmonic * $frequency}]]
                dict set measured thd_closed [dict get $spectrum thd_db]
                dict set measured loop_gain $loop_gain
                puts [format "closed loop at %s: %.5f V peak, THD %.2f dB, HD2 %.2f dB, HD3 %.2f dB, loop gain %.2f dB at 10 kHz, %.2f at 20 kHz, %.2f at 30 kHz" \
                    $corner [dict get $spectrum fundamental_v] [dict get $spectrum thd_db] \
                    [dict get $spectrum hd2_db] [dict get $spectrum hd3_db] \
                    {*}[lmap k {1 2 3} {gain_at $gains [expr {$k * $frequency}]}]]
            }
        }
    }

    return $measured
}

# the command bench
proc mast::qf::bench {} {
    variable problems
    set problems {}
    set setup [mast::swing::setup]
    set predicted [attempt prediction {read_param [mast::build_dir size line_driver.param]}]
    lassign [conclude [measure $setup] $predicted] lines errors
    foreach line $lines {puts $line}
    foreach line $errors {puts stderr $line}
    return [expr {[llength $errors] > 0}]
}

# mast qf line-driver: the same runs on the schematic netlist at one corner, as a table
proc mast::qf::command {words} {
    variable problems
    variable multiples
    variable ::mast::size_corners
    set configuration [lindex $words 0]
    if {$configuration ne "line-driver"} {
        mast::fail 2 "unknown configuration '$configuration' (known: line-driver)"
    }
    set options [mast::options {-corner tt -jobs 2} [lrange $words 1 end]]
    set corner [dict get $options corner]
    if {![dict exists $size_corners $corner]} {
        mast::fail 2 "unknown corner '$corner' (known: [join [dict keys $size_corners] {, }])"
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {mast::fail 2 "-jobs '$jobs' is not a positive whole number"}

    # every input before anything is written
    set netlist [mast::build_dir size line_driver.spice]
    set miller [mast::build_dir size miller.spice]
    set param [mast::build_dir size line_driver.param]
    foreach path [list $netlist $miller $param] {
        if {![file readable $path]} {mast::fail 2 "$path is missing; run make size first"}
    }
    set predicted [read_param $param]
    mast::kit_root

    set folder [mast::build_dir qf $corner]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    mast::write_file $header "* $corner, schematic, written by mast qf\n[join [lrange [mast::bench::corner_header $corner $netlist] 0 end-1] \n]\n"
    set setup [dict create header [file normalize $header] netlist [file normalize $netlist] \
        miller [file normalize $miller] folder [file normalize $folder] vdd 1.2 corner $corner]

    set problems {}
    set saved_jobs [set [namespace current]::jobs]
    set [namespace current]::jobs $jobs
    try {
        set measured [measure $setup]
    } finally {
        set [namespace current]::jobs $saved_jobs
    }
    set figures [attempt figures {figures $measured $predicted}]
    if {$figures eq ""} {set figures {}}

    set show [list apply {{figures name format {scale 1}} {
        if {![dict exists $figures $name]} {return -}
        return [format $format [expr {[dict get $figures $name] * $scale}]]
    }}]
    puts [format "line driver at %s, schematic netlist %s" $corner $netlist]
    puts ""
    puts [format "%-26s %12s" quantity measured]
    puts [format "%-26s %12s" "I_Q uA" [{*}$show $figures iq_out_ua %.2f]]
    puts [format "%-26s %12s" "I_DR uA" [{*}$show $figures idr_ua %.2f]]
    puts [format "%-26s %12s" "G_Mout mS" [{*}$show $figures gmout_ms %.3f]]
    puts [format "%-26s %12s" "second pole Mrad/s" [{*}$show $figures p2_mrad %.2f]]
    foreach multiple $multiples {
        puts [format "%-26s %12s" "open-loop THD at $multiple I_Q dB" [{*}$show $figures thd_ol_${multiple}_db %.2f]]
    }
    puts [format "%-26s %12s" "estimate at 6 I_Q dB" [{*}$show $figures thd_ol_est_db %.2f]]
    puts ""
    puts [format "%-6s %12s %12s %10s" factor measured predicted "error %"]
    foreach key {qb qc qd} label {Q_B Q_C Q_D} {
        puts [format "%-6s %12s %12.4g %10s" $label [{*}$show $figures $key %.4g] [dict get $predicted $key] \
            [{*}$show $figures ${key}_error_pct %.1f]]
    }
    puts [format "%-6s %12s" "Q_B loop" [{*}$show $figures qb_loop %.4g]]
    if {[llength $problems]} {
        mast::fail 1 "[join $problems {; }]"
    }
}

mast::register "qf" {line-driver [-corner tt|slow_hot|fast_cold] [-jobs N]} mast::qf::command
