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

cleanupTests
