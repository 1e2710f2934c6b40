source [file join [file dirname [file normalize [info script]]] support.tcl]

set bench [file join $repo benches psrr.sp]
set build [file join $repo tests cases line_driver]
set names {psrr_1k_db psrr_db psrr_100k_db psrr_tran_db}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set error [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
    return [list $code $error $message]
}

# hand values of the stand-in: 4e-3 flat from vddo, vddb and the high trim bit, and 1e-2 from
# vdd through a first-order high pass at 10 kHz
proc standin_db {frequency} {
    set ratio [expr {$frequency / 10e3}]
    set real [expr {4e-3 + 1e-2 * $ratio * $ratio / (1 + $ratio * $ratio)}]
    set imaginary [expr {1e-2 * $ratio / (1 + $ratio * $ratio)}]
    return [expr {-20 * log10(hypot($real, $imaginary))}]
}

# a copy of a run's log with its psrr_db line replaced, or deleted where line is empty
proc faulty_log {name line} {
    global schematic_folder
    set lines {}
    foreach old [split [mast::read_file [file join $schematic_folder run.log]] \n] {
        if {[regexp {^\s*psrr_db\s*=} $old]} {
            if {$line ne ""} {lappend lines $line}
        } else {
            lappend lines $old
        }
    }
    set path [file join [scratch psrr-$name] run.log]
    mast::write_file $path [join $lines \n]
    return $path
}

# stand-in with a known supply coupling in place of line_driver
set standin_folder [scratch psrr-standin]
set standin [mast::bench::run $bench $build tt $standin_folder [file join $repo tests cases psrr standin.spice] $names]
puts [format "psrr-1 stand-in: %.3f dB at 1 kHz, %.3f dB at 10 kHz, %.3f dB at 100 kHz, transient %.3f dB" \
    [dict get $standin psrr_1k_db] [dict get $standin psrr_db] [dict get $standin psrr_100k_db] \
    [dict get $standin psrr_tran_db]]

test psrr-1.1 {the stand-in reads its hand values at 1, 10 and 100 kHz within 0.05 dB} -body {
    lmap {name frequency} {psrr_1k_db 1e3 psrr_db 10e3 psrr_100k_db 100e3} {
        near [dict get $standin $name] [standin_db $frequency] 0.05
    }
} -result {1 1 1}

test psrr-1.2 {the stand-in's transient reads its hand value at 10 kHz within 0.05 dB} -body {
    near [dict get $standin psrr_tran_db] [standin_db 10e3] 0.05
} -result 1

# line driver schematic at tt
set schematic_folder [scratch psrr-schematic]
set schematic [mast::bench::run $bench $build tt $schematic_folder [file join $build 34227b0.spice] $names]
puts [format "psrr-2 schematic at tt: %.2f dB at 1 kHz, %.2f dB at 10 kHz, %.2f dB at 100 kHz, transient %.2f dB" \
    [dict get $schematic psrr_1k_db] [dict get $schematic psrr_db] [dict get $schematic psrr_100k_db] \
    [dict get $schematic psrr_tran_db]]

test psrr-2.1 {on the schematic at tt the ac run and the transient agree within 1 dB at 10 kHz} -body {
    near [dict get $schematic psrr_db] [dict get $schematic psrr_tran_db] 1.0
} -result 1

# faulty logs
test psrr-3.1 {a log without psrr_db is refused} -body {
    lrange [failure {mast::bench::figures [faulty_log missing ""] $names}] 0 1
} -result {1 {MAST 2}}

test psrr-3.2 {a psrr_db that is not a number is refused, both where the reader drops it and where it keeps it} -body {
    lmap {name line} {letters "psrr_db             =  3.9x8283e+01" points "psrr_db = 3.94.8283e+01"} {
        lrange [failure {mast::bench::figures [faulty_log $name $line] $names}] 0 1
    }
} -result {{1 {MAST 2}} {1 {MAST 2}}}

test psrr-3.3 {a missing log is refused} -body {
    lrange [failure {mast::bench::figures [file join [scratch psrr-nolog] run.log] $names}] 0 1
} -result {1 {MAST 2}}

test psrr-3.4 {the unchanged log of the schematic run is read} -body {
    dict get [mast::bench::figures [faulty_log same "psrr_db = [dict get $schematic psrr_db]"] $names] psrr_db
} -result [dict get $schematic psrr_db]

cleanupTests
