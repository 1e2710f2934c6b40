namespace eval mast::trim {
    variable codes 16

    # the register-only deck's clock period, edges and supply
    variable clock 20e-9
    variable edge 1e-9
    variable vdd 1.2
}

# I_Q in uA of each code from the bench's trim.txt, one line "CODE IQ_UA" a code from 0 up
proc mast::trim::read_averages {path} {
    set averages {}
    set number 0
    foreach line [split [mast::read_file $path "trim averages"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {mast::fail 2 "$path line $number: [llength $fields] fields, expected 2"}
        lassign $fields code value
        if {$code ne [llength $averages]} {
            mast::fail 2 "$path line $number: code '$code' where code [llength $averages] was due"
        }
        if {![mast::char_is_number $value]} {mast::fail 2 "$path line $number: '$value' is not a number"}
        lappend averages $value
    }
    return $averages
}

# codes 0, 8 and 15, their ratio, and the least step between adjacent codes where every step rises
proc mast::trim::figures {averages} {
    variable codes
    if {[llength $averages] != $codes} {
        mast::fail 2 "[llength $averages] averages, expected one for each of the $codes codes"
    }
    for {set code 0} {$code < $codes} {incr code} {
        set value [lindex $averages $code]
        if {![mast::char_is_number $value] || $value <= 0} {
            mast::fail 2 "I_Q at code $code is '$value', not a positive number"
        }
    }

    set result [dict create \
        iq_code0_ua [lindex $averages 0] \
        iq_code15_ua [lindex $averages 15] \
        iq_code8_ua [lindex $averages 8] \
        ratio_15_0 [expr {double([lindex $averages 15]) / [lindex $averages 0]}]]
    set least ""
    set falling {}
    for {set code 0} {$code < $codes - 1} {incr code} {
        set step [expr {[lindex $averages $code+1] - [lindex $averages $code]}]
        if {$step <= 0} {lappend falling $code}
        if {$least eq "" || $step < $least} {
            set least $step
            set least_code $code
        }
    }
    if {[llength $falling]} {
        dict set result falling_codes $falling
    } else {
        dict set result min_step_ua $least
        dict set result min_step_code $least_code
    }
    return $result
}

# the bench's post step: prints name = value, exits 1 on any fault of the run's output
proc mast::trim::post {folder} {
    try {
        set result [figures [read_averages [file join $folder trim.txt]]]
    } trap {MAST} {message} {
        puts stderr "trim: $message"
        return 1
    }
    dict for {name value} $result {
        if {$name eq "falling_codes"} {
            set steps [lmap code $value {format "%d to %d" $code [expr {$code + 1}]}]
            puts stderr "trim: no min_step_ua, I_Q does not rise from code [join $steps {, code }]"
        } elseif {$name eq "min_step_code"} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
    return 0
}

# steps of a sequence file, one a line: four bits msb first, then 1 where a strobe follows or 0
proc mast::trim::read_sequence {path} {
    set steps {}
    set number 0
    foreach line [split [mast::read_file $path "trim sequence"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([01]{4})\s+([01])$} $line -> bits strobe]} {
            mast::fail 2 "$path line $number: '$line' is not four bits and a strobe flag"
        }
        lappend steps [list $bits $strobe]
    }
    if {![llength $steps]} {mast::fail 2 "$path holds no step"}
    return $steps
}

# the .subckt trim_register of a bench deck
proc mast::trim::register_subckt {path} {
    set text [mast::read_file $path bench]
    if {![regexp -lineanchor {^\.subckt trim_register .*?^\.ends trim_register$} $text subckt]} {
        mast::fail 2 "$path defines no .subckt trim_register"
    }
    return $subckt
}

# a change of a source's level as a ramp of one edge, in the caller's points and levels
proc mast::trim::ramp {points_name levels_name name time level} {
    variable edge
    upvar 1 $points_name points $levels_name levels
    set old [dict get $levels $name]
    if {$old == $level} return
    dict lappend points $name $time $old [expr {$time + $edge}] $level
    dict set levels $name $level
}

# A deck of the register alone: a reset, then each step (bits and strobe flag, or the word reset),
# with the outputs read at the end of every step. Each step of bits takes five clock periods, and
# the strobe rises half a period after the fourth rising edge.
proc mast::trim::register_deck {subckt steps} {
    variable clock
    variable edge
    variable vdd
    set levels {clk 0 sdi 0 load 0 rst_n 0}
    set points {clk {0 0} sdi {0 0} load {0 0} rst_n {0 0}}
    set reads {}

    # reset
    set time [expr {$clock / 2}]
    ramp points levels rst_n $time $vdd
    set time $clock
    lappend reads [expr {$time - $clock / 4}]

    foreach step $steps {
        if {$step eq "reset"} {
            ramp points levels rst_n [expr {$time + $clock / 4}] 0
            ramp points levels rst_n [expr {$time + $clock / 2}] $vdd
            set time [expr {$time + $clock}]
            lappend reads [expr {$time - $clock / 4}]
            continue
        }
        lassign $step bits strobe
        if {![regexp {^[01]{4}$} $bits] || $strobe ni {0 1}} {
            mast::fail 2 "step '$step' is not four bits and a strobe flag"
        }
        foreach bit [split $bits ""] {
            ramp points levels sdi $time [expr {$bit * $vdd}]
            ramp points levels clk [expr {$time + $clock / 2}] $vdd
            ramp points levels clk [expr {$time + 3 * $clock / 4}] 0
            set time [expr {$time + $clock}]
        }
        if {$strobe} {
            ramp points levels load $time $vdd
            ramp points levels load [expr {$time + $clock / 4}] 0
        }
        set time [expr {$time + $clock}]
        lappend reads [expr {$time - $clock / 4}]
    }

    set lines [list "trim register alone, outputs read after the reset and after each step" \
        ".param vdd=$vdd" $subckt \
        "xtrim clk sdi load rst_n trim3 trim2 trim1 trim0 sdo trim_register"]
    dict for {name values} $points {
        lappend lines "v$name $name 0 pwl([join [lmap value $values {format %.6g $value}] { }])"
    }
    lappend lines [format ".tran %.6g %.6g 0 %.6g" $edge $time [expr {$clock / 4}]] .control "set num_threads=1" run
    set index 0
    foreach read $reads {
        foreach node {trim3 trim2 trim1 trim0 sdo} {
            lappend lines [format "meas tran %s_%d find v(%s) at=%.6g" $node $index $node $read]
        }
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# {code sdo} read after the reset and after each of the steps; a level that is neither 0 nor vdd
# within 10 % is refused
proc mast::trim::register_readings {log count} {
    variable vdd
    set figures [mast::figures $log]
    set readings {}
    for {set index 0} {$index <= $count} {incr index} {
        set bits {}
        foreach node {trim3 trim2 trim1 trim0 sdo} {
            set name ${node}_$index
            if {![dict exists $figures $name]} {mast::fail 2 "$log printed no $name"}
            set level [dict get $figures $name]
            if {abs($level) < 0.1 * $vdd} {
                lappend bits 0
            } elseif {abs($level - $vdd) < 0.1 * $vdd} {
                lappend bits 1
            } else {
                mast::fail 2 "$name is $level V, neither 0 nor $vdd V"
            }
        }
        lassign $bits b3 b2 b1 b0 sdo
        lappend readings [list [expr {8 * $b3 + 4 * $b2 + 2 * $b1 + $b0}] $sdo]
    }
    return $readings
}

# runs the register of a bench deck through the steps in its own folder
proc mast::trim::register_run {bench steps folder} {
    mast::prepare_run $folder [register_deck [register_subckt $bench] $steps]
    mast::run_pool [list $folder] 1
    return [register_readings [file join $folder run.log] [llength $steps]]
}
