# every tests/*.test, or those named, in its own tclsh; a skipped test counts as a failure
# unless -match narrows the run, which must then still pass at least one test in each file, or it
# is a knownBug test that a miss row of signoff/pending names
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
set names {}
set options {}
foreach word $argv {
    if {[string match *.test $word]} {lappend names $word} else {lappend options $word}
}
if {[llength $options] % 2 || [llength [lsearch -all -inline -not -exact [dict keys $options] -match]]} {
    puts "all.tcl takes test file names and -match PATTERN only, got: $options"
    exit 1
}
set narrowed [dict exists $options -match]
set pending_path [file join [file dirname $here] signoff pending]
set pending ""
if {[file readable $pending_path]} {
    set channel [open $pending_path]
    set pending [read $channel]
    close $channel
}

# test files named on the command line, or every one
set files [lmap name $names {file join $here $name}]
if {![llength $files]} {set files [lsort [glob -directory $here *.test]]}
foreach file $files {
    if {![file readable $file]} {
        puts "missing test file [file tail $file]"
        incr failed
        lappend broken [file tail $file]
        continue
    }
    puts "== [file tail $file]"
    set status [catch {exec [info nameofexecutable] $file {*}$options 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        incr failed
        continue
    }
    incr passed $pass
    if {$narrowed} {
        if {$pass == 0} {incr fail}
        set skip 0
    }

    # a knownBug test is a listed miss: named in a miss row of signoff/pending, run on its own, and
    # still failing; one that passes counts as a failure, because its row must then go. It runs
    # with -match alone, so it must not lean on the state of the tests before it.
    foreach {line name} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: knownBug$} $output] {
        if {$narrowed} break
        if {![regexp -line "^miss:\\S+\\s.*\\m[string map {. \\.} $name]\\M" $pending]} continue
        catch {exec [info nameofexecutable] $file -constraints knownBug -match $name 2>@1} alone
        if {[regexp {Total\s+\d+\s+Passed\s+0\s+Skipped\s+\d+\s+Failed\s+1} $alone]} {
            puts "known miss $name: fails as signoff/pending lists it"
            incr skip -1
        } else {
            puts "known miss $name: does not fail as listed\n$alone"
        }
    }
    incr failed [expr {$fail + $skip}]
    if {$fail + $skip > 0 || $status} {lappend broken [file tail $file]}
}
if {[llength $broken]} {puts "failing files: [join $broken {, }]"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
