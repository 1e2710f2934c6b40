source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign [study_options drive_crossings $argv] jobs fresh

# crossings of the operating range outside the locked corners, on the schematic line driver
set crossings {
    ss_cold_low {process ss temp -40 vdd 1.14 res res_wcs}
    ff_hot_high {process ff temp 125 vdd 1.26 res res_bcs}
}
set benches {quiescent drive}
set study build/study/drive_crossings
set netlist build/size/line_driver.spice

study_start "drive crossings" $netlist $study $fresh

set folders {}
dict for {name crossing} $crossings {
    dict with crossing {}
    set header [bench_header $process $res $temp $vdd $netlist]
    foreach bench $benches {
        set folder [file join $study ${name}_$bench]
        mast::prepare_run $folder [mast::bench::deck benches/$bench.sp $header build]
        lappend folders $folder
    }
}
# a run that ngspice warns about still prints its figures; the table shows what each printed
if {[catch {mast::run_pool $folders $jobs} message]} {puts "drive crossings: $message"}

set names {iq_out_ua idr_ua ibias_ua idd_ua qc out_low_v out_high_v ring_mv held_gm_db}
puts [format "%-12s %s" crossing [join $names " "]]
dict for {name crossing} $crossings {
    set figures {}
    foreach bench $benches {
        set folder [file join $study ${name}_$bench]
        set figures [dict merge $figures [mast::figures [file join $folder run.log]]]
        if {$bench eq "drive" && ![catch {mast::drive::figures $folder} drive]} {
            set figures [dict merge $figures $drive]
        }
    }
    set row {}
    foreach key $names {
        lappend row [expr {[dict exists $figures $key] ? [format %.4g [dict get $figures $key]] : "-"}]
    }
    puts [format "%-12s %s" $name [join $row " "]]
}
puts "took [elapsed] on $jobs jobs"
