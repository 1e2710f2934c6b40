source [file join [file dirname [file normalize [info script]]] support.tcl]

proc failed {name lines} {
    set folder [scratch util-$name]
    set log [file join $folder run.log]
    mast::write_file $log [join $lines \n]\n
    return [mast::ngspice_failed $log]
}

test util-1.1 {a clean log passes} -body {
    failed clean {"Note: No compatibility mode selected!" "iq = 1e-4"}
} -result 0

test util-1.2 {a singular matrix that gmin stepping then clears passes} -body {
    failed recovered {"Warning: singular matrix:  check node n.x1.xrz.nr1#i2" "Note: Starting dynamic gmin stepping"
        "Note: Dynamic gmin stepping completed" "iq = 1e-4"}
} -result 0

test util-1.3 {a singular matrix with no stepping completed after it fails} -body {
    failed stuck {"Warning: singular matrix:  check node x1.dn" "Note: Starting dynamic gmin stepping"
        "Warning: Dynamic gmin stepping failed" "iq = 1e-4"}
} -result 1

test util-1.4 {a singular matrix after the last completed stepping fails, in either order of two analyses} -body {
    list [failed late {"Note: Source stepping completed" "Warning: singular matrix:  check node x1.b"}] \
        [failed early {"Warning: singular matrix:  check node x1.b" "Note: Source stepping completed"}]
} -result {1 0}

# ngspice's last resort for an op: a transient from zero that settles
test util-1.6 {a singular matrix that the transient op then clears passes, and one after it fails} -body {
    list [failed transient_op {"Warning: singular matrix:  check node xdut.xbias_t3" "Warning: source stepping failed"
            "Note: Transient op started" "Note: Transient op finished successfully" "iq = 1e-4"}] \
        [failed transient_op_late {"Note: Transient op finished successfully" "Warning: singular matrix:  check node x1.b"}] \
        [failed transient_op_failed {"Warning: singular matrix:  check node x1.b" "Note: Transient op started"
            "Warning: Transient op failed"}]
} -result {0 1 1}

test util-1.7 {a message run into the resistor model's debug text counts as its own line, a note and an error alike} -body {
    list [failed glued_note {"Warning: singular matrix:  check node n.x1.x40.nr1#i1" "Note: Starting source stepping"
            "OSDI(debug) Note: Source stepping completed" "iq = 1e-4"}] \
        [failed glued_error {"Note: Dynamic gmin stepping completed"
            "OSDI(debug) n.x1.x2.nr1: WARNING: V(i1,c) voltage is greater than specified by Error: unknown subckt: x1.xrz"}]
} -result {0 1}

test util-1.5 {an error, an aborted run or a missing log fails whatever else it says} -body {
    list [failed error {"Note: Dynamic gmin stepping completed" "Error: unknown subckt: x1.xrz"}] \
        [failed aborted {"Note: True gmin stepping completed" "run simulation(s) aborted"}] \
        [mast::ngspice_failed [file join [scratch util-none] run.log]]
} -result {1 1 1}

cleanupTests
