source [file join [file dirname [file normalize [info script]]] support.tcl]

# tests/all.tcl on a scratch tree of one test file and a pending list
proc run_all {name body pending} {
    global repo
    set root [scratch runner-$name]
    file mkdir [file join $root tests] [file join $root signoff]
    file copy [file join $repo tests all.tcl] [file join $root tests all.tcl]
    mast::write_file [file join $root tests sample.test] [join [list \
        "package require tcltest" "namespace import ::tcltest::*" "configure -verbose {error skip}" \
        {configure {*}$argv} "test sample-1 {passes} -body {expr 1} -result 1" $body "cleanupTests"] \n]\n
    mast::write_file [file join $root signoff pending] $pending
    set code [catch {exec [info nameofexecutable] [file join $root tests all.tcl] 2>@1} output]
    return [list $code $output]
}

set failing {test sample-2 {a listed miss} -constraints knownBug -body {expr 1} -result 2}
set passing {test sample-2 {a listed miss} -constraints knownBug -body {expr 2} -result 2}
set listed "miss:sample-case   sample-2 reads 1 against 2\n"

test runner-1.1 {a knownBug test named in a miss row that still fails is run and does not fail the run} -body {
    lassign [run_all listed $failing $listed] code output
    list $code [regexp {known miss sample-2: fails as} $output] [regexp {1 passed, 0 failed} $output]
} -result {0 1 1}

test runner-1.2 {a knownBug test that no miss row names counts as a failure} -body {
    lassign [run_all unlisted $failing "miss:other   sample-3 reads 1\n"] code output
    list $code [regexp {1 passed, 1 failed} $output]
} -result {1 1}

test runner-1.3 {a listed knownBug test that passes counts as a failure, because its row must go} -body {
    lassign [run_all mended $passing $listed] code output
    list $code [regexp {does not fail as listed} $output] [regexp {1 passed, 1 failed} $output]
} -result {1 1 1}

test runner-1.4 {an empty pending list leaves every knownBug test a failure} -body {
    lassign [run_all nolist $failing ""] code output
    list $code [regexp {1 passed, 1 failed} $output]
} -result {1 1}

cleanupTests
