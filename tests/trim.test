source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases trim]
set bench [file join $repo benches trim.sp]
set post_script [file join $repo benches post.tcl]

# helpers

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set error [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : ""}]
    return [list $code $error $message]
}

# the post step on a run folder that holds the case as trim.txt, or no trim.txt where the case
# does not exist; returns {exit figures output}
proc post_case {name} {
    global cases post_script
    set folder [scratch trim-post-$name]
    set path [file join $cases $name.txt]
    if {[file exists $path]} {file copy $path [file join $folder trim.txt]}
    set code [catch {exec [info nameofexecutable] $post_script trim $folder 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    set figures {}
    foreach {line figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $figure $value
    }
    return [list $code $figures $output]
}

# post step against hand figures
test trim-1.1 {I_Q of 68 + 4k uA gives the DAC's ratio 128/68 and a least step of 4 uA at code 0} -body {
    lassign [post_case design] code figures
    list $code [near [dict get $figures ratio_15_0] [expr {128.0 / 68}] 1e-5] \
        [dict get $figures iq_code0_ua] [dict get $figures iq_code8_ua] [dict get $figures iq_code15_ua] \
        [dict get $figures min_step_ua] [dict get $figures min_step_code]
} -result {0 1 68 100 128 4 0}

test trim-1.2 {equal currents at every code, as a register that did not load gives, print no min_step_ua} -body {
    lassign [post_case equal] code figures output
    list $code [dict exists $figures min_step_ua] [dict exists $figures iq_code0_ua] \
        [regexp {does not rise from code 0 to 1, .*code 14 to 15} $output]
} -result {0 0 1 1}

test trim-1.3 {one step of -0.01 uA prints no min_step_ua} -body {
    lassign [post_case falling] code figures output
    list $code [dict exists $figures min_step_ua] [regexp -line {does not rise from code 9 to 10$} $output]
} -result {0 0 1}

test trim-1.4 {one step of +0.01 uA is the least step} -body {
    lassign [post_case rising] code figures
    list $code [near [dict get $figures min_step_ua] 0.01 1e-9] [dict get $figures min_step_code]
} -result {0 1 9}

test trim-1.5 {the least of steps of 1.5 and 2 uA is found in either order} -body {
    lmap name {least_low least_high} {
        lassign [post_case $name] code figures
        list $code [dict get $figures min_step_ua] [dict get $figures min_step_code]
    }
} -result {{0 1.5 3} {0 1.5 11}}

# faulty run output
foreach {id name} {2.1 fifteen 2.2 seventeen 2.3 garbled 2.4 missing 2.5 zero} {
    test trim-$id "the case $name fails the post step and prints no figure" -body {
        lassign [post_case $name] code figures
        list $code [dict size $figures]
    } -result {1 0}
}

test trim-2.6 {an infinite or negative average is refused} -body {
    set averages [lrepeat 16 100.0]
    list [lrange [failure {mast::trim::figures [lreplace $averages 3 3 Inf]}] 0 1] \
        [lrange [failure {mast::trim::figures [lreplace $averages 3 3 -100.0]}] 0 1]
} -result {{1 {MAST 2}} {1 {MAST 2}}}

# the register of the bench on its own: the case's steps, a reset, then four bits without a strobe
# and a strobe of code 0
set steps [concat [mast::trim::read_sequence [file join $cases sequence.txt]] {reset {0110 0} {0000 1}}]
set start [clock milliseconds]
set readings [mast::trim::register_run $bench $steps [scratch trim-register]]
puts "trim-3 register alone: code/sdo [join [lmap reading $readings {join $reading /}] { }] in [expr {[clock milliseconds] - $start}] ms"

test trim-3.1 {the register reads back codes 3, 12, 5 and 10 after each strobe} -body {
    lmap reading [lrange $readings 1 4] {lindex $reading 0}
} -result {3 12 5 10}

test trim-3.2 {four bits shifted without a strobe keep the code} -body {
    list [lindex $readings 5 0] [lindex $readings 7 0]
} -result {10 8}

test trim-3.3 {code 8 after the first reset and after a reset with code 10 loaded, code 0 at the next strobe} -body {
    list [lindex $readings 0 0] [lindex $readings 6 0] [lindex $readings 8 0]
} -result {8 8 0}

test trim-3.4 {sdo is the first bit shifted in, and 0 after a reset} -body {
    lmap reading $readings {lindex $reading 1}
} -result {0 0 1 0 1 1 0 0 0}

test trim-3.5 {a sequence line of three bits is refused} -body {
    lassign [failure {mast::trim::read_sequence [file join $cases sequence_garbled.txt]}] code error message
    list $code $error [regexp {line 2: '110 1'} $message]
} -result {1 {MAST 2} 1}

test trim-3.6 {a deck without the register is refused} -body {
    lrange [failure {mast::trim::register_subckt [file join $repo benches quiescent.sp]}] 0 1
} -result {1 {MAST 2}}

# line driver schematic at tt: the bench, the bench without its strobe, and the quiescent op at
# codes 0, 8 and 15
set build [file join $repo tests cases line_driver]
set netlist [file join $build 34227b0.spice]
set header [mast::bench::corner_header tt $netlist]
set bench_folder [scratch trim-schematic]
mast::prepare_run $bench_folder [mast::bench::deck $bench $header $build]
set text [mast::read_file $bench]
if {![regsub -line {^vload load 0 .*$} $text {vload load 0 0} text]} {error "$bench has no source vload"}
set unloaded [file join [scratch trim-deck-unloaded] trim.sp]
mast::write_file $unloaded $text
set unloaded_folder [scratch trim-unloaded]
mast::prepare_run $unloaded_folder [mast::bench::deck $unloaded $header $build]
set quiescent [mast::read_file [file join $repo benches quiescent.sp]]
set op_folders {}
foreach code {0 8 15} {
    set text $quiescent
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {$code >> $bit & 1 ? "{vdd}" : 0}]
        if {![regsub -line "^vcode$bit code$bit 0 .*$" $text "vcode$bit code$bit 0 $level" text]} {
            error "benches/quiescent.sp has no source vcode$bit"
        }
    }
    set deck [file join [scratch trim-deck-$code] quiescent.sp]
    mast::write_file $deck $text
    set folder [scratch trim-op-$code]
    mast::prepare_run $folder [mast::bench::deck $deck $header $build]
    lappend op_folders $folder
}
set start [clock milliseconds]
mast::run_pool [list $bench_folder $unloaded_folder {*}$op_folders] 5
set elapsed [expr {[clock milliseconds] - $start}]
set averages [mast::trim::read_averages [file join $bench_folder trim.txt]]
set schematic [mast::trim::figures $averages]
set ops [lmap folder $op_folders {dict get [mast::figures [file join $folder run.log]] iq_out_ua}]
puts "trim-4 schematic at tt: I_Q [join [lmap value $averages {format %.3f $value}] { }] uA, $elapsed ms"
puts "trim-4 ops at codes 0, 8, 15: [join [lmap value $ops {format %.3f $value}] { }] uA"

test trim-4.1 {on the schematic at tt every step rises and the least is at least 1 uA} -body {
    set least [expr {[dict exists $schematic min_step_ua] ? [dict get $schematic min_step_ua] : "none"}]
    puts "trim-4.1 least step [format %.3f $least] uA at code [expr {[dict exists $schematic min_step_code] ? [dict get $schematic min_step_code] : "none"}]"
    expr {$least ne "none" && $least >= 1}
} -result 1

test trim-4.2 {on the schematic at tt code 15 over code 0 lies within 5 % of the DAC's 1.28/0.68} -body {
    set design [expr {1.28 / 0.68}]
    puts [format "trim-4.2 ratio %.4f against %.4f" [dict get $schematic ratio_15_0] $design]
    near [dict get $schematic ratio_15_0] $design [expr {0.05 * $design}]
} -result 1

test trim-4.3 {the averages at codes 0, 8 and 15 agree with the quiescent op within 0.1 uA} -body {
    lmap name {iq_code0_ua iq_code8_ua iq_code15_ua} op $ops {near [dict get $schematic $name] $op 0.1}
} -result {1 1 1}

test trim-4.4 {the post step prints min_step_ua for the schematic's run} -body {
    set code [catch {exec [info nameofexecutable] $post_script trim $bench_folder 2>@1} output]
    list $code [regexp -line {^min_step_ua = \S+$} $output]
} -result {0 1}

test trim-4.5 {without a strobe every code reads code 8 within 0.01 uA and the post step prints no min_step_ua} -body {
    set averages [mast::trim::read_averages [file join $unloaded_folder trim.txt]]
    set code [catch {exec [info nameofexecutable] $post_script trim $unloaded_folder 2>@1} output]
    list [llength [lmap value $averages {if {[near $value [dict get $schematic iq_code8_ua] 0.01]} {set value} continue}]] \
        $code [regexp -line {^min_step_ua = } $output]
} -result {16 0 0}


# the ratio at the other two corners, each run on its own so that the knownBug case stands alone
proc corner_ratio {corner} {
    global bench build netlist
    set folder [scratch trim-schematic-$corner]
    mast::prepare_run $folder [mast::bench::deck $bench [mast::bench::corner_header $corner $netlist] $build]
    mast::run_pool [list $folder] 1
    set figures [mast::trim::figures [mast::trim::read_averages [file join $folder trim.txt]]]
    puts [format "trim-4 %s: ratio %.4f, least step %.3f uA at code %s" $corner [dict get $figures ratio_15_0] \
        [dict get $figures min_step_ua] [dict get $figures min_step_code]]
    return [dict get $figures ratio_15_0]
}

test trim-4.6 {on the schematic at slow_hot code 15 over code 0 lies within 5 % of the DAC's 1.28/0.68} -body {
    set design [expr {1.28 / 0.68}]
    near [corner_ratio slow_hot] $design [expr {0.05 * $design}]
} -result 1

test trim-4.7 {on the schematic at fast_cold code 15 over code 0 lies within 5 % of the DAC's 1.28/0.68} -constraints knownBug -body {
    set design [expr {1.28 / 0.68}]
    near [corner_ratio fast_cold] $design [expr {0.05 * $design}]
} -result 1

# one shift sequence through the Icarus testbench and through the XSPICE model of the bench
test trim-5.1 {the Icarus testbench and the XSPICE register hold the same code after every strobe} -body {
    set folder [scratch trim-agreement]
    set sequence [file join $repo rtl tb sequence.txt]
    foreach tool {iverilog vvp} {
        if {![llength [auto_execok $tool]]} {error "$tool is not on PATH"}
    }
    exec iverilog -g2005 -o [file join $folder tb.vvp] [file join $repo rtl trim_register.v] \
        [file join $repo rtl tb trim_register_tb.v]
    set log [exec vvp -n [file join $folder tb.vvp] +sequence=$sequence +codes=[file join $folder codes.txt]]
    if {![regexp -line {^PASS \d+ checks$} [lindex [split [string trim $log] \n] end]]} {
        error "the Icarus testbench did not pass:\n$log"
    }
    set icarus [lmap line [split [string trim [mast::read_file [file join $folder codes.txt]]] \n] {
        scan [string trim $line] %b
    }]

    set steps [mast::trim::read_sequence $sequence]
    set readings [lrange [mast::trim::register_run $bench $steps [file join $folder xspice]] 1 end]
    set xspice {}
    foreach step $steps reading $readings {
        if {[lindex $step 1]} {lappend xspice [lindex $reading 0]}
    }
    puts "trim-5.1 Icarus $icarus, XSPICE $xspice"
    list [llength $icarus] [expr {$icarus eq $xspice}]
} -result {6 1}

cleanupTests
