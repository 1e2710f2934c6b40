namespace eval mast::thd {
    # the thd bench's test frequency and the periods in its window
    variable frequency 10e3
    variable periods 4

    # harmonics summed into thd_db, as ngspice's fourier does with its ten frequencies
    variable highest 9
}

# times and values of a linearized window: one row past a power of two is cut, and every time must
# lie within a thousandth of a step of an equal grid
proc mast::thd::samples {rows} {
    set count [llength $rows]
    if {$count > 2 && (($count - 1) & ($count - 2)) == 0} {
        set rows [lrange $rows 0 end-1]
        incr count -1
    }
    if {$count < 4} {mast::fail 2 "the window holds $count samples"}
    set start [lindex $rows 0 0]
    set step [expr {([lindex $rows end 0] - $start) / ($count - 1)}]
    if {$step <= 0} {mast::fail 2 "the window's times do not rise"}
    set values {}
    set index 0
    foreach row $rows {
        lassign $row time value
        if {abs($time - $start - $index * $step) > 1e-3 * $step} {
            mast::fail 2 "sample $index at $time s lies off the equal grid of [format %.6g $step] s"
        }
        lappend values $value
        incr index
    }
    return [list $step $values]
}

# radix-2 transform of real samples, as lists of real and imaginary parts
proc mast::thd::fft {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1))} {mast::fail 2 "$count samples are not a power of two"}
    set bits 0
    while {(1 << $bits) < $count} {incr bits}

    # bit-reversed order
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset real $reversed [expr {double([lindex $values $index])}]
    }

    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set first $k} {$first < $count} {incr first $size} {
                set second [expr {$first + $half}]
                set xr [lindex $real $second]
                set xi [lindex $imaginary $second]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $first]
                set ui [lindex $imaginary $first]
                lset real $first [expr {$ur + $tr}]
                lset imaginary $first [expr {$ui + $ti}]
                lset real $second [expr {$ur - $tr}]
                lset imaginary $second [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# peak amplitudes of bins 0 to 2^(N-1)
proc mast::thd::spectrum {values} {
    lassign [fft $values] real imaginary
    set count [llength $values]
    set half [expr {$count / 2}]
    set amplitudes {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set scale [expr {$bin == 0 || $bin == $half ? 1.0 / $count : 2.0 / $count}]
        lappend amplitudes [expr {$scale * hypot([lindex $real $bin], [lindex $imaginary $bin])}]
    }
    return $amplitudes
}

# a spectrum of 2^(N-1)+1 points whose bin `periods` sits at the test frequency within 0.1 %, with
# room for the highest harmonic below the last bin
proc mast::thd::check {amplitudes count step frequency periods} {
    variable highest
    if {[llength $amplitudes] != $count / 2 + 1} {
        mast::fail 2 "the spectrum of $count samples holds [llength $amplitudes] points, not [expr {$count / 2 + 1}]"
    }
    set bin_frequency [expr {$periods / ($count * $step)}]
    if {abs($bin_frequency - $frequency) > 1e-3 * $frequency} {
        mast::fail 2 [format "bin %d sits at %.6g Hz, not within 0.1 %% of %.6g Hz" $periods $bin_frequency $frequency]
    }
    if {$highest * $periods >= $count / 2} {
        mast::fail 2 "$count samples leave no bin for harmonic $highest of bin $periods"
    }
}

# HD2, HD3 and THD of harmonics 2 to 9 of a window of `periods` periods
proc mast::thd::harmonics {rows frequency periods} {
    variable highest
    lassign [samples $rows] step values
    set count [llength $values]
    set amplitudes [spectrum $values]
    check $amplitudes $count $step $frequency $periods

    set fundamental [lindex $amplitudes $periods]
    if {$fundamental <= 0} {mast::fail 2 "the window holds no fundamental"}
    set power 0.0
    for {set order 2} {$order <= $highest} {incr order} {
        set power [expr {$power + [lindex $amplitudes [expr {$order * $periods}]] ** 2}]
    }
    set decibels [list apply {{amplitude fundamental} {
        expr {20 * log10(max($amplitude, 1e-300) / $fundamental)}
    }}]
    return [dict create \
        thd_db [expr {10 * log10(max($power, 1e-300)) - 20 * log10($fundamental)}] \
        hd2_db [{*}$decibels [lindex $amplitudes [expr {2 * $periods}]] $fundamental] \
        hd3_db [{*}$decibels [lindex $amplitudes [expr {3 * $periods}]] $fundamental] \
        fundamental_v $fundamental]
}

# THD in percent that the deck wrote from ngspice's fourier
proc mast::thd::fourier_percent {path} {
    if {![file readable $path]} {mast::fail 2 "[file tail $path] is missing"}
    set text [string trim [mast::read_file $path]]
    if {![regexp {^thd_pct\s*=\s*(\S+)$} $text -> value]
            || ![string is double -strict $value] || $value <= 0} {
        mast::fail 2 "[file tail $path] does not hold one positive thd_pct, got '$text'"
    }
    return $value
}

# figures of a run folder that holds wave.txt and fourier.txt
proc mast::thd::figures {folder} {
    variable frequency
    variable periods
    set result [harmonics [mast::loop::read_rows [file join $folder wave.txt] 2 10] $frequency $periods]
    set percent [fourier_percent [file join $folder fourier.txt]]
    dict set result thd_fourier_db [expr {20 * log10($percent / 100.0)}]
    dict set result fundamental_vpp [expr {2 * [dict get $result fundamental_v]}]
    dict unset result fundamental_v
    return $result
}

# the bench's post step: prints name = value, exits 1 on any fault of the run's output
proc mast::thd::post {folder} {
    return [mast::post_figures "thd" [list mast::thd::figures $folder]]
}
