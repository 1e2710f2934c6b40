source [file join [file dirname [file normalize [info script]]] common.tcl]

# -netlist and -samples are taken here, the rest by study_options
set netlist build/size/line_driver.spice
set samples 40
set rest {}
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        -netlist {set argv [lassign $argv netlist]}
        -samples {set argv [lassign $argv samples]}
        default {lappend rest $option}
    }
}
if {![string is integer -strict $samples] || $samples < 1} {
    puts stderr "held mismatch study: -samples needs a positive integer"
    exit 2
}
lassign [study_options held_mismatch $rest] jobs fresh

# the kicked holds of the drive bench with the kit's mismatch sections, fast and cold at the
# high supply, with either resistor corner
set points {
    ff_cold_high_wcs {process ff temp -40 vdd 1.26 res wcs}
    ff_cold_high_bcs {process ff temp -40 vdd 1.26 res bcs}
}
set study build/study/held_mismatch/[file rootname [file tail $netlist]]

# the bench stops 1.5 us after its pulse; here it runs to 3 us and reads 2.5 to 3 us
if {![regexp -line {^tran 0.2n 1.52u 0 0.2n$} [mast::read_file benches/drive.sp]]} {
    puts stderr "held mismatch study: benches/drive.sp has no transient to 1.52 us to lengthen"
    exit 2
}
set mast::drive::kick_span 3e-6
study_start "held mismatch study" $netlist $study $fresh

set folders {}
dict for {name point} $points {
    dict with point {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [file join $study ${name}_$seed]
        if {[file exists [file join $folder run.log]]} continue
        set header [bench_header $process res_$res $temp $vdd $netlist $seed]
        mast::prepare_run $folder [string map {{tran 0.2n 1.52u 0 0.2n} {tran 0.2n 3.02u 0 0.2n}} \
            [mast::bench::deck benches/drive.sp $header build]]
        lappend folders $folder
    }
}
if {[catch {mast::run_pool $folders $jobs} message]} {puts "held mismatch: $message"}

# a hold still rings when its output moves by more than 0.01 mV, 2.5 to 3 us after its pulse
set threshold 0.01
puts "netlist $netlist, $samples samples a point, [elapsed]"
puts [format "%-18s %8s %12s %14s %14s %14s" point samples "holds over" "largest ring" "at seed" "least GM dB"]
dict for {name point} $points {
    set over 0
    set largest {0 -}
    set least {}
    set holds 0
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [file join $study ${name}_$seed]
        if {[catch {mast::drive::figures $folder} figures]} {
            puts "$name seed $seed: $figures"
            continue
        }
        dict for {key value} $figures {
            if {![regexp {^ring_(\d+)_mv$} $key -> level]} continue
            incr holds
            if {$value > $threshold} {incr over}
            if {$value > [lindex $largest 0]} {set largest [list $value "$seed at $level mV"]}
        }
        dict for {key value} $figures {
            if {[regexp {^gm_\d+_db$} $key] && ($least eq "" || $value < $least)} {set least $value}
        }
    }
    puts [format "%-18s %8d %12s %14.3g %14s %14s" $name $samples "$over of $holds" [lindex $largest 0] \
        [lindex $largest 1] [expr {$least eq "" ? "-" : [format %.2f $least]}]]
}
