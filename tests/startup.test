source [file join [file dirname [file normalize [info script]]] support.tcl]

# a run folder with a quiescent figure and two traces in uA against time in s; each trace rises
# after its ramp end as final (1 - exp(-t/tau)), so it enters the 10 % band at tau ln 10
proc run_folder {name quiescent fast slow {tau_fast 2e-6} {tau_slow 2e-6} {lines {}}} {
    set folder [scratch startup-$name]
    set log "iq_quiescent_ua = $quiescent\nramp_fast_us = 1\nramp_slow_us = 1000\n"
    if {$lines ne ""} {set log $lines}
    mast::write_file [file join $folder run.log] $log
    set rows {}
    for {set step 0} {$step <= 1300} {incr step} {
        set time [expr {$step * 1e-6}]
        set row [format "%.6e" $time]
        foreach final [list $fast $slow] start {1e-6 1e-3} tau [list $tau_fast $tau_slow] {
            set value [expr {$time <= $start ? 0.0 : $final * (1 - exp(-($time - $start) / $tau))}]
            append row [format " %.6e" $value]
        }
        lappend rows $row
    }
    mast::write_file [file join $folder startup.txt] [join $rows \n]\n
    return $folder
}

test startup-1.1 {the settling time against tau ln 10 within one sample} -body {
    set figures [mast::startup::figures [run_folder hand 100 100 100 10e-6 10e-6]]
    set hand [expr {10 * log(10)}]
    list [expr {abs([dict get $figures startup_fast_us] - $hand) <= 1}] \
        [expr {abs([dict get $figures startup_slow_us] - $hand) <= 1}] [dict exists $figures startup_us]
} -result {1 1 1}

test startup-1.2 {startup_us is the larger of the two ramps, in either order} -body {
    set fast_later [mast::startup::figures [run_folder fast-later 100 100 100 20e-6 5e-6]]
    set slow_later [mast::startup::figures [run_folder slow-later 100 100 100 5e-6 20e-6]]
    list [expr {[dict get $fast_later startup_us] == [dict get $fast_later startup_fast_us]}] \
        [expr {[dict get $slow_later startup_us] == [dict get $slow_later startup_slow_us]}] \
        [expr {[dict get $fast_later startup_fast_us] > [dict get $fast_later startup_slow_us]}] \
        [expr {[dict get $slow_later startup_slow_us] > [dict get $slow_later startup_fast_us]}]
} -result {1 1 1 1}

# a sample outside the band at the ramp's end counts, and the figure is the next sample
test startup-1.3 {settling read from the sample after the last one outside the band} -body {
    list [mast::startup::settle {0 1 2 3 4} {0 0 0 50 100} 1] [mast::startup::settle {0 1 2 3 4} {0 50 100 100 100} 1] \
        [mast::startup::settle {0 1 2 3 4} {0 95 100 100 100} 1]
} -result {3 1 0}

# the final current against the quiescent figure and the window
foreach {id quiescent fast slow printed} {
    2.1 100 90.1 100 1
    2.2 100 89.9 100 0
    2.3 100 100 110.1 0
    2.4 60.1 60.1 60.1 1
    2.5 59.9 59.9 59.9 0
    2.6 159.9 159.9 159.9 1
    2.7 160.1 160.1 160.1 0
    2.8 100 0 100 0
} {
    test startup-$id "quiescent $quiescent uA, ends at $fast and $slow uA: startup_us printed $printed" -body {
        dict exists [mast::startup::figures [run_folder case-$id $quiescent $fast $slow]] startup_us
    } -result $printed
}

# garbled and missing input must fail
proc refusal {script} {
    set code [catch {uplevel 1 $script} message options]
    if {!$code} {return ok}
    return [list [lindex [dict get $options -errorcode] 1] $message]
}

test startup-3.1 {a missing trace file fails} -body {
    set folder [run_folder missing 100 100 100]
    file delete [file join $folder startup.txt]
    lindex [refusal {mast::startup::figures $folder}] 0
} -result 2

test startup-3.2 {a row with two fields fails} -body {
    set folder [run_folder short 100 100 100]
    set channel [open [file join $folder startup.txt] a]
    puts $channel "1.301e-3 100"
    close $channel
    lassign [refusal {mast::startup::figures $folder}] code message
    list $code [regexp {line 1302: 2 fields, expected 3} $message]
} -result {2 1}

test startup-3.3 {a field that is not a number fails} -body {
    set folder [run_folder text 100 100 100]
    set channel [open [file join $folder startup.txt] a]
    puts $channel "1.301e-3 100 nan"
    close $channel
    lassign [refusal {mast::startup::figures $folder}] code message
    list $code [regexp {'nan' is not a number} $message]
} -result {2 1}

test startup-3.4 {a log without the quiescent figure fails} -body {
    set folder [run_folder nolog 100 100 100 2e-6 2e-6 "ramp_fast_us = 1\nramp_slow_us = 1000\n"]
    lassign [refusal {mast::startup::figures $folder}] code message
    list $code [regexp {printed no iq_quiescent_ua} $message]
} -result {2 1}

test startup-3.5 {a trace that ends before its ramp fails} -body {
    refusal {mast::startup::settle {0 1 2} {0 1 2} 5}
} -result {2 {the trace ends before the ramp does}}

test startup-3.6 {traces of unequal length fail} -body {
    lindex [refusal {mast::startup::settle {0 1 2} {0 1} 1}] 0
} -result 2

# the post step as signoff runs it
test startup-4.1 {benches/post.tcl startup prints the figures of a run folder} -body {
    set folder [run_folder post 100 100 100 10e-6 10e-6]
    set output [exec [info nameofexecutable] [file join $repo benches post.tcl] startup $folder]
    regexp -line {^startup_us = \S+$} $output
} -result 1

test startup-4.2 {benches/post.tcl refuses a step it does not know} -body {
    set code [catch {exec [info nameofexecutable] [file join $repo benches post.tcl] nokit [scratch post-unknown] 2>@1} output]
    list $code [regexp {name a step \(loop, drive, startup, thd, trim\)} $output]
} -result {1 1}

cleanupTests
