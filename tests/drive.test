source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases drive]
set bench [file join $repo benches drive.sp]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc drive {name} {
    global bench cases
    set figures [mast::bench::run $bench $cases tt [scratch drive-$name] [file join $cases $name.spice]]
    puts [format "drive %s: out %.4f to %.4f V, held at %.4f and %.4f V, ring %.4g and %.4g mV" $name \
        [dict get $figures out_low_v] [dict get $figures out_high_v] [dict get $figures held_low_v] \
        [dict get $figures held_high_v] [dict get $figures ring_low_mv] [dict get $figures ring_high_mv]]
    return $figures
}

set ringing [drive ringing]
set damped [drive damped]
set landed [drive landed]
set high_ring [drive high_ring]

# released line drivers at tt
test drive-1.1 {the released node B rings with out held at 0.3 V} -body {
    list [expr {[dict get $ringing ring_mv] > 1}] [expr {[dict get $ringing ring_mv] == [dict get $ringing ring_low_mv]}] \
        [near [dict get $ringing held_low_v] 0.3 0.01] [near [dict get $ringing held_high_v] 0.9 0.01]
} -result {1 1 1 1}

test drive-1.2 {the RC from node B to vss settles at both held points} -body {
    list [expr {[dict get $damped ring_mv] < 1}] \
        [near [dict get $damped held_low_v] 0.3 0.01] [near [dict get $damped held_high_v] 0.9 0.01]
} -result {1 1 1}

test drive-1.3 {both released line drivers sink below 0.2 V and source above 1 V} -body {
    list [expr {[dict get $ringing out_low_v] < 0.2}] [expr {[dict get $damped out_low_v] < 0.2}] \
        [expr {[dict get $ringing out_high_v] > 1}] [expr {[dict get $damped out_high_v] > 1}]
} -result {1 1 1 1}

# landed line driver
test drive-2.1 {the landed line driver stops near 0.39 V and can't hold out at 0.3 V} -body {
    list [near [dict get $landed out_low_v] 0.394 0.01] [expr {[dict get $landed held_low_v] > 0.35}]
} -result {1 1}

# behavioural stage
test drive-3.1 {ring_mv is the larger figure when the high point rings} -body {
    list [expr {[dict get $high_ring ring_high_mv] > 1}] [expr {[dict get $high_ring ring_low_mv] < 1}] \
        [expr {[dict get $high_ring ring_mv] == [dict get $high_ring ring_high_mv]}]
} -result {1 1 1}

test drive-3.2 {the transfer is swept from 0 V to vdd} -body {
    list [near [dict get $high_ring out_low_v] -0.6 1e-6] [near [dict get $high_ring out_high_v] 1.8 1e-6]
} -result {1 1}

# ab_stage with ideal bias
set stage_bench [file join $repo benches stage_drive.sp]

proc stage_drive {name} {
    global stage_bench cases
    set build [file join $cases stage_$name]
    set figures [mast::bench::run $stage_bench $build tt [scratch stage-drive-$name] [file join $build size ab_stage.spice]]
    puts [format "stage drive %s: out %.4f to %.4f V, held at %.4f and %.4f V, ring %.4g and %.4g mV" $name \
        [dict get $figures out_low_v] [dict get $figures out_high_v] [dict get $figures held_low_v] \
        [dict get $figures held_high_v] [dict get $figures ring_low_mv] [dict get $figures ring_high_mv]]
    return $figures
}

set stage_ringing [stage_drive ringing]
set stage_damped [stage_drive damped]
set stage_high_ring [stage_drive high_ring]

test drive-4.1 {the stage without its RC rings with out held at 0.3 V} -body {
    list [expr {[dict get $stage_ringing ring_mv] > 1}] \
        [expr {[dict get $stage_ringing ring_mv] == [dict get $stage_ringing ring_low_mv]}] \
        [near [dict get $stage_ringing held_low_v] 0.3 0.01] [near [dict get $stage_ringing held_high_v] 0.9 0.01]
} -result {1 1 1 1}

test drive-4.2 {the line driver's stage settles at both held points} -body {
    list [expr {[dict get $stage_damped ring_mv] < 1}] \
        [near [dict get $stage_damped held_low_v] 0.3 0.01] [near [dict get $stage_damped held_high_v] 0.9 0.01]
} -result {1 1 1}

test drive-4.3 {both stages sink below 0.2 V and source above 1 V} -body {
    list [expr {[dict get $stage_ringing out_low_v] < 0.2}] [expr {[dict get $stage_damped out_low_v] < 0.2}] \
        [expr {[dict get $stage_ringing out_high_v] > 1}] [expr {[dict get $stage_damped out_high_v] > 1}]
} -result {1 1 1 1}

test drive-4.4 {ring_mv of the stage bench is the larger figure when the high point rings} -body {
    list [expr {[dict get $stage_high_ring ring_high_mv] > 1}] [expr {[dict get $stage_high_ring ring_low_mv] < 1}] \
        [expr {[dict get $stage_high_ring ring_mv] == [dict get $stage_high_ring ring_high_mv]}] \
        [near [dict get $stage_high_ring out_low_v] -0.6 1e-6] [near [dict get $stage_high_ring out_high_v] 1.8 1e-6]
} -result {1 1 1 1 1}

test drive-4.5 {a build folder without the ideal bias fails the run} -body {
    set build [scratch stage-drive-no-bias]
    file mkdir [file join $build size]
    foreach name {ab_stage.spice miller.spice} {
        file copy [file join $cases stage_damped size $name] [file join $build size $name]
    }
    set code [catch {mast::bench::run $stage_bench $build tt [file join $build run] [file join $build size ab_stage.spice]} \
        message options]
    list $code [dict get $options -errorcode] [string match "ngspice failed in *" $message]
} -result {1 {MAST 2} 1}

cleanupTests
