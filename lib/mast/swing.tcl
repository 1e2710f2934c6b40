namespace eval mast::swing {
    # amplitude search in Vpp of input
    variable limit_db -40.0
    variable starts {0.8 1.0}
    variable budget 6
    variable resolution 0.002
    variable step_down 0.75

    # sine and its windows: the short runs settle for 2 periods and read the third in 2^11
    # samples, the full run reads 4 periods in 2^13 samples as the thd bench does
    variable frequency 10e3
    variable settle_periods 2
    variable short {periods 1 samples 2048}
    variable full {periods 4 samples 8192}

    # ripple windows: peak 6 us after the start, 10 us long, a step of at most 1 ns; the first
    # 2 us are left out, and what the polynomial leaves is high-passed by a 1 us average
    variable window_peak 6e-6
    variable window_length 10e-6
    variable ripple_step 1e-9
    variable ripple_skip 2e-6
    variable ripple_order 4
    variable ripple_average 1e-6
    variable ripple_span 5e-6

    # first stage's current limit, doubled by a test to show that it does not set the figures
    variable first_stage_limit 5e-6

    variable search_count 0
}

# greatest passing amplitude and the least failing one above it, either "" when there is none
proc mast::swing::bracket {points} {
    variable limit_db
    set low ""
    foreach point $points {
        lassign $point amplitude thd
        if {$thd <= $limit_db && ($low eq "" || $amplitude > [lindex $low 0])} {set low $point}
    }
    set high ""
    foreach point $points {
        lassign $point amplitude thd
        if {$thd <= $limit_db} continue
        if {$low ne "" && $amplitude <= [lindex $low 0]} continue
        if {$high eq "" || $amplitude < [lindex $high 0]} {set high $point}
    }
    return [list $low $high]
}

# Amplitude search. The command is called with an input amplitude in Vpp and returns THD in dB.
# Both start points are measured first, then THD = limit is bracketed below the rail and the
# bracket narrowed by regula falsi in dB. Returns points (amplitude thd, in the order measured)
# and, once bracketed, amplitude and thd_db of the greatest passing point.
#
# THD sits on a floor of -60 to -75 dB until the output clips and then rises by tens of dB within
# 50 mVpp, so plain regula falsi keeps landing on the steep side. Every run that sets one end of
# the bracket therefore halves the distance in dB of the other end, from the run that forms the
# bracket on (Illinois halves it only when an end is kept twice).
proc mast::swing::search {command rail args} {
    variable limit_db
    variable starts
    variable budget
    variable resolution
    variable step_down
    set settings [mast::options [list -starts $starts -budget $budget -resolution $resolution] $args]
    set queue [dict get $settings starts]
    set count [dict get $settings budget]
    set width_limit [dict get $settings resolution]
    if {![string is double -strict $rail] || $rail <= 0} {mast::fail 2 "rail '$rail' is not a positive amplitude"}
    foreach start $queue {
        if {![string is double -strict $start] || $start <= 0 || $start > $rail} {
            mast::fail 2 "start point '$start' does not lie between 0 and the rail of $rail Vpp"
        }
    }

    set points {}
    set scale_low 1.0
    set scale_high 1.0
    while {[llength $points] < $count} {
        if {[llength $queue]} {
            set queue [lassign $queue next]
        } else {
            lassign [bracket $points] low high
            if {$low ne "" && $high ne ""} {
                # narrowing
                lassign $low a0 t0
                lassign $high a1 t1
                set width [expr {$a1 - $a0}]
                if {$width <= $width_limit} break
                set below [expr {($limit_db - $t0) * $scale_low}]
                set above [expr {($t1 - $limit_db) * $scale_high}]
                set next [expr {$a0 + $width * $below / ($below + $above)}]
                set guard [expr {max(0.1 * $width, $width_limit / 2.0)}]
                set next [expr {min(max($next, $a0 + $guard), $a1 - $guard)}]
            } elseif {$low ne ""} {
                # passes only: extrapolate from the two greatest points, at most to the rail
                lassign $low a0 t0
                if {$a0 >= $rail} break
                set next $rail
                set lower [lmap point $points {
                    if {[lindex $point 0] >= $a0} continue
                    set point
                }]
                if {[llength $lower]} {
                    lassign [lindex [lsort -real -index 0 $lower] end] a1 t1
                    set slope [expr {($t0 - $t1) / ($a0 - $a1)}]
                    if {$slope > 0} {
                        set next [expr {min($rail, max($a0 + $width_limit, $a0 + ($limit_db - $t0) / $slope))}]
                    }
                }
            } else {
                # fails only: step down from the least amplitude
                set least [tcl::mathfunc::min {*}[lmap point $points {lindex $point 0}]]
                set next [expr {$least * $step_down}]
            }
        }

        set thd [{*}$command $next]
        if {![string is double -strict $thd] || [catch {expr {abs($thd)}} size] || $size > 1e300} {
            mast::fail 2 "THD at $next Vpp is '$thd', not a number"
        }
        lappend points [list $next $thd]

        # an end that a run leaves in place has its distance to the limit halved
        lassign [bracket $points] low high
        if {$low ne "" && $high ne ""} {
            if {[lindex $points end] eq $low} {
                set scale_low 1.0
                set scale_high [expr {$scale_high / 2}]
            } elseif {[lindex $points end] eq $high} {
                set scale_high 1.0
                set scale_low [expr {$scale_low / 2}]
            }
        }
    }

    set result [dict create points $points]
    lassign [bracket $points] low high
    if {$low ne "" && $high ne ""} {
        dict set result amplitude [lindex $low 0]
        dict set result thd_db [lindex $low 1]
    }
    return $result
}

# Peak to peak of what lies above about 1 MHz in a window of (time value) rows with a step of
# at most 1 ns. The rows after the skip are put on a 1 ns grid, a least-squares polynomial is
# taken out, and the residual is high-passed by subtracting its centred 1 us average, which
# passes every multiple of 1 MHz whole and a sixth of a 300 kHz component. A polynomial alone
# would read the clipped shape of the peak. Note that the edge by which the output leaves a
# clipped peak reaches above 1 MHz too, and is read as ripple of up to a few millivolts.
proc mast::swing::ripple {rows} {
    variable ripple_step
    variable ripple_skip
    variable ripple_order
    variable ripple_average
    variable ripple_span
    if {[llength $rows] < 2} {mast::fail 2 "a ripple window needs at least two rows"}
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$previous ne ""} {
            set step [expr {$time - $previous}]
            if {$step < 0} {mast::fail 2 "the window's time falls back at $time s"}
            if {$step > $ripple_step * 1.001} {
                mast::fail 2 "the window steps [format %.4g $step] s at $time s, more than [format %g $ripple_step] s"
            }
        }
        set previous $time
    }
    set start [expr {[lindex $rows 0 0] + $ripple_skip}]
    set end [lindex $rows end 0]
    if {$end - $start < $ripple_span} {
        mast::fail 2 "the window holds [format %.3g [expr {max(0, $end - $start)}]] s after its first\
            [format %g $ripple_skip] s, less than [format %g $ripple_span] s"
    }

    # 1 ns grid
    set count [expr {int(floor(($end - $start) / $ripple_step + 1e-6)) + 1}]
    set values {}
    set index 0
    lassign [lindex $rows 0] t0 v0
    lassign [lindex $rows 1] t1 v1
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $ripple_step}]
        while {$t1 < $time && $index < [llength $rows] - 2} {
            incr index
            lassign [lindex $rows $index] t0 v0
            lassign [lindex $rows $index+1] t1 v1
        }
        lappend values [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
    }

    # least squares in Legendre polynomials of x on -1 to 1
    set size [expr {$ripple_order + 1}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    set bases {}
    set k 0
    foreach value $values {
        set x [expr {2.0 * $k / ($count - 1) - 1}]
        set basis [list 1.0 $x]
        for {set n 1} {$n < $ripple_order} {incr n} {
            lappend basis [expr {((2 * $n + 1) * $x * [lindex $basis $n] - $n * [lindex $basis $n-1]) / ($n + 1)}]
        }
        set basis [lrange $basis 0 $ripple_order]
        lappend bases $basis
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            lset right $i [expr {[lindex $right $i] + $bi * $value}]
            for {set j 0} {$j <= $i} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $bi * [lindex $basis $j]}]
            }
        }
        incr k
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {lset normal $i $j [lindex $normal $j $i]}
    }
    set coefficients [solve $normal $right]
    set residual [lmap value $values basis $bases {
        set fit 0.0
        foreach b $basis c $coefficients {set fit [expr {$fit + $b * $c}]}
        expr {$value - $fit}
    }]

    # less its centred average over 1 us
    set half [expr {int(round($ripple_average / $ripple_step / 2))}]
    set sums [list 0.0]
    foreach value $residual {lappend sums [expr {[lindex $sums end] + $value}]}
    set low ""
    set high ""
    for {set k $half} {$k < $count - $half} {incr k} {
        set mean [expr {([lindex $sums [expr {$k + $half + 1}]] - [lindex $sums [expr {$k - $half}]]) / (2 * $half + 1)}]
        set value [expr {[lindex $residual $k] - $mean}]
        if {$low eq "" || $value < $low} {set low $value}
        if {$high eq "" || $value > $high} {set high $value}
    }
    return [expr {$high - $low}]
}

# Gaussian elimination with partial pivoting
proc mast::swing::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {set pivot $row}
        }
        if {[lindex $matrix $pivot $column] == 0} {mast::fail 2 "the ripple fit is singular"}
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# ripple of each window file in V, and the largest
proc mast::swing::hf_ripple {paths} {
    if {![llength $paths]} {mast::fail 2 "no ripple window is named"}
    set ripples [lmap path $paths {ripple [mast::loop::read_rows $path 2 2]}]
    return [dict create windows $ripples largest [tcl::mathfunc::max {*}$ripples]]
}

# a deck of the follower driven by vref, generated into a run folder
proc mast::swing::deck {title setup source analysis} {
    variable first_stage_limit
    set body [join [list \
        "xdut in out vddo vdd vddb 0 code3 code2 code1 code0 line_driver" \
        "" \
        "* first stage of the quiescent bench, fed with out - ref" \
        "vref ref 0 $source" \
        [format ".param ilimit=%g" $first_stage_limit] \
        "bota 0 in i = {ilimit} * tanh(100u * (v(out) - v(ref)) / {ilimit})" \
        "rota in mid 1meg" \
        "dtop in vdd clamp" \
        "dbottom 0 in clamp" \
        "ccomp in miller {cc}" \
        "rcomp miller out {rc}" \
        "rload out mid 500" \
        "cload out mid 50p"] \n]
    return [mast::bench::generated $setup $title ".option reltol=1e-5 klu" $body "save out\n$analysis"]
}

# sine about mid-supply with its phase in degrees at t = 0
proc mast::swing::sine {amplitude {phase 0}} {
    variable frequency
    return [format "sin({vdd/2} %.9g %g 0 0 %.6g)" [expr {$amplitude / 2.0}] $frequency $phase]
}

# transient and coherent window of a run, periods after two of settling in a power of 2 samples
proc mast::swing::fft_analysis {window} {
    variable frequency
    variable settle_periods
    set samples [dict get $window samples]
    set step [expr {[dict get $window periods] / $frequency / $samples}]
    set start [expr {$settle_periods / $frequency}]
    set stop [expr {$start + ($samples - 1) * $step}]
    return [format "tran %.12g %.12g %.12g %.12g\nlinearize out\nwrdata out.txt out" $step $stop $start $step]
}

# one ngspice run in its own folder under the bench's; returns the rows it wrote
proc mast::swing::simulate {setup name title source analysis} {
    set folder [file join [dict get $setup folder] $name]
    mast::prepare_run $folder [deck $title $setup $source $analysis]
    mast::run_pool [list $folder] 1
    return [file join $folder out.txt]
}

proc mast::swing::spectrum {path window} {
    variable frequency
    if {![llength [info commands ::mast::thd::harmonics]]} {mast::fail 2 "mast::thd::harmonics is missing (lib/mast/thd.tcl)"}
    set rows [mast::loop::read_rows $path 2 2]
    return [mast::thd::harmonics $rows $frequency [dict get $window periods]]
}

# THD of a short run, for the search
proc mast::swing::short_thd {setup amplitude} {
    variable short
    variable search_count
    incr search_count
    set title [format "swing search run %d of line_driver at %.6g Vpp, generated by benches/swing.tcl" $search_count $amplitude]
    set path [simulate $setup search_$search_count $title [sine $amplitude] [fft_analysis $short]]
    return [dict get [spectrum $path $short] thd_db]
}

# settings of a command bench from signoff's variables
proc mast::swing::setup {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {mast::fail 2 "$name is not set"}
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {mast::fail 2 "$name names $env($name), which is missing or unreadable"}
    }
    set miller [mast::build_dir size miller.spice]
    if {![file readable $miller]} {mast::fail 2 "the Miller network $miller is missing"}
    set vdd [mast::value $env(SIGNOFF_VDD) SIGNOFF_VDD]
    return [dict create header [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)] \
        miller [file normalize $miller] folder [file normalize $env(SIGNOFF_DIR)] vdd $vdd corner $env(SIGNOFF_CORNER)]
}

# the command bench: search, full FFT at the amplitude found, and the two ripple windows
proc mast::swing::bench {} {
    variable limit_db
    variable full
    variable search_count
    variable frequency
    variable window_peak
    variable window_length
    variable ripple_step
    set setup [setup]
    set corner [dict get $setup corner]
    set search_count 0

    set found [search [list mast::swing::short_thd $setup] [dict get $setup vdd]]
    set number 0
    foreach point [dict get $found points] {
        puts [format "search point %d at %s: %.6g Vpp in, THD %.3f dB" [incr number] $corner {*}$point]
    }
    puts [format "search_runs = %d" [llength [dict get $found points]]]
    if {![dict exists $found amplitude]} {
        puts "no swing at $corner: THD of [format %g $limit_db] dB is not bracketed"
        return 0
    }
    set amplitude [dict get $found amplitude]

    # full FFT
    set title [format "swing full FFT of line_driver at %.6g Vpp, generated by benches/swing.tcl" $amplitude]
    set spectrum [spectrum [simulate $setup full $title [sine $amplitude] [fft_analysis $full]] $full]
    set thd [dict get $spectrum thd_db]
    puts [format "full FFT at %s: %.6g Vpp in, HD2 %.3f dB, HD3 %.3f dB" $corner $amplitude \
        [dict get $spectrum hd2_db] [dict get $spectrum hd3_db]]
    puts [format "thd_at_swing_db = %.4f" $thd]
    if {$thd <= $limit_db} {
        puts [format "swing_vpp = %.5f" [expr {2 * [dict get $spectrum fundamental_v]}]]
    } else {
        puts "no swing at $corner: the full FFT reads above [format %g $limit_db] dB"
    }

    # ripple windows, each from its operating point 6 us before the peak
    set paths {}
    foreach name {negative positive} peak {-90 90} {
        set phase [expr {$peak - 360.0 * $frequency * $window_peak}]
        set title [format "swing ripple window of line_driver at the %s peak of %.6g Vpp, generated by benches/swing.tcl" $name $amplitude]
        set analysis [format "tran %g %g 0 %g\nwrdata out.txt out" $ripple_step $window_length $ripple_step]
        lappend paths [simulate $setup window_$name $title [sine $amplitude $phase] $analysis]
    }
    set ripple [hf_ripple $paths]
    foreach name {negative positive} value [dict get $ripple windows] {
        puts [format "ripple of the %s peak at %s: %.4g mV" $name $corner [expr {1e3 * $value}]]
    }
    puts [format "hf_ripple_mv = %.6g" [expr {1e3 * [dict get $ripple largest]}]]
    return 0
}
