source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases thd]
set bench [file join $repo benches thd.sp]
set post_script [file join $repo benches post.tcl]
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

proc post {folder} {
    global post_script
    set code [catch {exec [info nameofexecutable] $post_script thd $folder 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    return [list $code [regexp -line {^\w+ = \S+$} $output] $output]
}

proc write_rows {path rows} {
    mast::write_file $path [join [lmap row $rows {format " %.8e  %.8e " {*}$row}] \n]\n
}

# 2^N samples of 0.6 V plus harmonics {order amplitude ...} with 4 periods of 10 kHz in the
# window, each harmonic at a phase of its own
proc sine_rows {count harmonics {frequency 10e3}} {
    global pi
    set step [expr {4 / ($frequency * $count)}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {200e-6 + $k * $step}]
        set value 0.6
        foreach {order amplitude} $harmonics {
            set value [expr {$value + $amplitude * sin(2 * $pi * $order * $frequency * $time + 0.3 * $order)}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

# the ideal source with the bench's own .option and .control lines
proc ideal_deck {scale} {
    global cases bench
    set source [string trim [mast::read_file [file join $cases ideal.sp]]]
    set source [string map [list ".param scale=1\n" ".param scale=$scale\n"] $source]
    set text [mast::read_file $bench]
    set options [regexp -all -inline -line {^\.option.*$} $text]
    if {![llength $options] || ![regexp -lineanchor {^\.control$.*?^\.endc$} $text control]} {
        error "$bench has no .option or .control lines"
    }
    return [join [list $source {*}$options $control .end] \n]\n
}

# a run folder of the ideal source, copied, with each file's text replaced or, if empty, deleted
proc faulty_folder {name texts} {
    global ideal_folder
    set folder [scratch thd-$name]
    foreach file {wave.txt fourier.txt} {file copy -force [file join $ideal_folder $file] $folder}
    dict for {file text} $texts {
        set path [file join $folder $file]
        if {$text eq ""} {file delete $path} else {mast::write_file $path $text}
    }
    return $folder
}

# ideal source through the bench's control lines, at 10 kHz and 0.101 % and 0.099 % above it
set ideal_runs {ideal 1 fast 1.00101 near 1.00099}
set folders {}
foreach {name scale} $ideal_runs {
    set folder [scratch thd-$name]
    mast::prepare_run $folder [ideal_deck $scale]
    lappend folders $folder
}
mast::run_pool $folders 2
set ideal_folder [scratch thd-ideal-post]
foreach file {wave.txt fourier.txt} {file copy [file join [lindex $folders 0] $file] $ideal_folder}
set ideal_rows [mast::loop::read_rows [file join $ideal_folder wave.txt] 2 10]
set ideal [mast::thd::figures $ideal_folder]
puts [format "thd-1 ideal source: thd %.3f dB, hd2 %.3f dB, hd3 %.3f dB, fourier thd %.3f dB, %.5f Vpp in %d rows" \
    [dict get $ideal thd_db] [dict get $ideal hd2_db] [dict get $ideal hd3_db] \
    [dict get $ideal thd_fourier_db] [dict get $ideal fundamental_vpp] [llength $ideal_rows]]

# THD of -60 dB and -70 dB summed in power
set ideal_thd_db [expr {10 * log10(1e-6 + 1e-7)}]

test thd-1.1 {the ideal source reads HD2 of -60 dB and HD3 of -70 dB within 0.5 dB} -body {
    list [near [dict get $ideal hd2_db] -60 0.5] [near [dict get $ideal hd3_db] -70 0.5]
} -result {1 1}

test thd-1.2 {THD of the FFT and of ngspice's fourier match the hand sum within 0.1 dB} -body {
    list [near [dict get $ideal thd_db] $ideal_thd_db 0.1] [near [dict get $ideal thd_fourier_db] $ideal_thd_db 0.1]
} -result {1 1}

test thd-1.3 {the fundamental reads 400 mVpp within 0.1 mV} -body {
    near [dict get $ideal fundamental_vpp] 0.4 1e-4
} -result 1

test thd-1.4 {the post step prints the figures of the ideal run} -body {
    lassign [post $ideal_folder] code printed output
    list $code [regexp -all -line {^(thd_db|hd2_db|hd3_db|thd_fourier_db|fundamental_vpp) = \S+$} $output]
} -result {0 5}

# window and sample count
test thd-2.1 {the FFT refuses the same samples with 2^N+1 points} -body {
    set values [lmap row $ideal_rows {lindex $row 1}]
    lrange [failure {mast::thd::fft [linsert $values end [lindex $values 0]]}] 0 1
} -result {1 {MAST 2}}

test thd-2.2 {the spectrum check refuses a spectrum one point short of 2^(N-1)+1} -body {
    set amplitudes [lrange [mast::thd::spectrum [lmap row $ideal_rows {lindex $row 1}]] 0 end-1]
    lrange [failure {mast::thd::check $amplitudes 8192 [expr {400e-6 / 8192}] 10e3 4}] 0 1
} -result {1 {MAST 2}}

test thd-2.3 {one row past 2^N is cut and reads as the 2^N rows do, two rows past are refused} -body {
    lassign [lindex $ideal_rows end] time
    set step [expr {$time - [lindex $ideal_rows end-1 0]}]
    set longer [linsert $ideal_rows end [list [expr {$time + $step}] [lindex $ideal_rows 0 1]]]
    set cut [mast::thd::harmonics $longer 10e3 4]
    set further [linsert $longer end [list [expr {$time + 2 * $step}] [lindex $ideal_rows 1 1]]]
    list [near [dict get $cut hd2_db] [dict get $ideal hd2_db] 1e-9] \
        [lrange [failure {mast::thd::harmonics $further 10e3 4}] 0 1]
} -result {1 {1 {MAST 2}}}

test thd-2.4 {the source 0.101 % above the window's frequency gives no figure} -body {
    set rows [mast::loop::read_rows [file join [lindex $folders 1] wave.txt] 2 10]
    lrange [failure {mast::thd::harmonics $rows [expr {10e3 * 1.00101}] 4}] 0 1
} -result {1 {MAST 2}}

test thd-2.5 {the source 0.099 % above the window's frequency still gives a figure} -body {
    set rows [mast::loop::read_rows [file join [lindex $folders 2] wave.txt] 2 10]
    set figures [mast::thd::harmonics $rows [expr {10e3 * 1.00099}] 4]
    puts [format "thd-2.5 source 0.099 %% off: thd %.2f dB" [dict get $figures thd_db]]
    dict exists $figures thd_db
} -result 1

test thd-2.6 {a window 0.101 % long fails the post step and prints no figure} -body {
    set rows [lmap row $ideal_rows {list [expr {200e-6 + ([lindex $row 0] - 200e-6) * 1.00101}] [lindex $row 1]}]
    set folder [faulty_folder long {}]
    write_rows [file join $folder wave.txt] $rows
    lrange [post $folder] 0 1
} -result {1 0}

test thd-2.7 {a sample off the equal grid by 1.01e-3 of a step is refused, by 0.99e-3 it is not} -body {
    set step [expr {400e-6 / 8192}]
    set result {}
    foreach share {1.01e-3 0.99e-3} {
        set rows [sine_rows 8192 {1 0.2}]
        lset rows 100 0 [expr {[lindex $rows 100 0] + $share * $step}]
        lappend result [lindex [failure {mast::thd::harmonics $rows 10e3 4}] 0]
    }
    set result
} -result {1 0}

test thd-2.8 {64 samples hold too few bins for harmonic 9 of bin 4, 128 are enough} -body {
    list [lrange [failure {mast::thd::harmonics [sine_rows 64 {1 0.2 2 2e-4}] 10e3 4}] 0 1] \
        [near [dict get [mast::thd::harmonics [sine_rows 128 {1 0.2 2 2e-4}] 10e3 4] hd2_db] -60 1e-6]
} -result {{1 {MAST 2}} 1}

# faulty run output
test thd-3.1 {a missing wave.txt fails the post step} -body {
    lrange [post [faulty_folder missing {wave.txt {}}]] 0 1
} -result {1 0}

test thd-3.2 {a garbled row fails the post step} -body {
    set lines [split [mast::read_file [file join $ideal_folder wave.txt]] \n]
    lset lines 100 " 2.04882812e-04  6.0x0000e-01 "
    lrange [post [faulty_folder garbled [list wave.txt [join $lines \n]]]] 0 1
} -result {1 0}

test thd-3.3 {too few rows fail the post step} -body {
    set lines [lrange [split [mast::read_file [file join $ideal_folder wave.txt]] \n] 0 63]
    lrange [post [faulty_folder short [list wave.txt [join $lines \n]\n]]] 0 1
} -result {1 0}

test thd-3.4 {a missing fourier.txt fails the post step} -body {
    lrange [post [faulty_folder no-fourier {fourier.txt {}}]] 0 1
} -result {1 0}

test thd-3.5 {a garbled fourier.txt fails the post step} -body {
    set text [mast::read_file [file join $cases fourier_garbled.txt]]
    lrange [post [faulty_folder garbled-fourier [list fourier.txt $text]]] 0 1
} -result {1 0}

test thd-3.6 {the raw transient's unequal steps are refused} -body {
    set rows {}
    set time 200e-6
    foreach step [lrepeat 4096 30e-9 70e-9] {
        lappend rows [list $time [expr {0.6 + 0.2 * sin(2 * $pi * 10e3 * $time)}]]
        set time [expr {$time + $step}]
    }
    lrange [failure {mast::thd::harmonics $rows 10e3 4}] 0 1
} -result {1 {MAST 2}}

# amplitudes and bins against the hand values
test thd-4.1 {a pure sine of 0.3 V reads 0.3 V at the fundamental} -body {
    set figures [mast::thd::harmonics [sine_rows 8192 {1 0.3}] 10e3 4]
    near [dict get $figures fundamental_v] 0.3 1e-9
} -result 1

test thd-4.2 {HD2 above HD3 and HD2 below HD3 read in their own bins} -body {
    set above [mast::thd::harmonics [sine_rows 8192 {1 0.2 2 2e-4 3 2e-5}] 10e3 4]
    set below [mast::thd::harmonics [sine_rows 8192 {1 0.2 2 2e-5 3 2e-4}] 10e3 4]
    list [near [dict get $above hd2_db] -60 1e-6] [near [dict get $above hd3_db] -80 1e-6] \
        [near [dict get $below hd2_db] -80 1e-6] [near [dict get $below hd3_db] -60 1e-6]
} -result {1 1 1 1}

test thd-4.3 {THD counts harmonic 9 and not harmonic 10} -body {
    set figures [mast::thd::harmonics [sine_rows 8192 {1 0.2 9 2e-4 10 2e-2}] 10e3 4]
    near [dict get $figures thd_db] -60 1e-6
} -result 1

# line driver schematic at tt, with the first stage's limit doubled as well (design review R15)
set build [file join $repo tests cases line_driver]
set netlist [file join $build 34227b0.spice]
set text [mast::read_file $bench]
if {[string first ".param ilimit=5u\n" $text] < 0} {error "$bench sets no .param ilimit=5u"}
set decks [list $bench [file join [scratch thd-deck] thd_doubled.sp]]
mast::write_file [lindex $decks 1] [string map [list ".param ilimit=5u\n" ".param ilimit=10u\n"] $text]
set schematic_folders {}
foreach deck $decks name {schematic doubled} {
    set folder [scratch thd-$name]
    mast::prepare_run $folder [mast::bench::deck $deck [mast::bench::corner_header tt $netlist] $build]
    lappend schematic_folders $folder
}
mast::run_pool $schematic_folders 2
lassign [lmap folder $schematic_folders {mast::thd::figures $folder}] schematic doubled
puts [format "thd-5 schematic at tt: thd %.2f dB, hd2 %.2f dB, hd3 %.2f dB, fourier thd %.2f dB, %.4f Vpp" \
    [dict get $schematic thd_db] [dict get $schematic hd2_db] [dict get $schematic hd3_db] \
    [dict get $schematic thd_fourier_db] [dict get $schematic fundamental_vpp]]
puts [format "thd-5 limit doubled: thd %.2f dB" [dict get $doubled thd_db]]

test thd-5.1 {on the schematic at tt the FFT's THD agrees with ngspice's fourier within 1 dB} -body {
    near [dict get $schematic thd_db] [dict get $schematic thd_fourier_db] 1.0
} -result 1

test thd-5.2 {doubling the first stage's limit moves THD by at most 0.5 dB} -body {
    near [dict get $doubled thd_db] [dict get $schematic thd_db] 0.5
} -result 1

cleanupTests
