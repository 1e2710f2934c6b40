source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases rtl]

# make rtl-test runs in a copy of the Makefile and rtl/, so the real build/ is not touched
proc rtl_copy {name} {
    global repo
    set copy [scratch rtl-$name]
    foreach item {Makefile rtl} {file copy [file join $repo $item] $copy}
    return $copy
}

# returns {exit_code output}
proc rtl_test {copy {path {}}} {
    set prefix [list env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS -u MAKEOVERRIDES]
    if {$path ne ""} {lappend prefix PATH=$path}
    set code [catch {exec {*}$prefix make -C $copy rtl-test 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {return [list [lindex $error 2] $output]}
        return [list -1 $output]
    }
    return [list 0 $output]
}

# a folder of links to the commands that the target needs, leaving out those named
proc tool_folder {name without} {
    set folder [file join [scratch rtl-tools-$name] bin]
    file mkdir $folder
    foreach tool {make mkdir iverilog vvp timeout cat tail grep} {
        if {$tool in $without} continue
        set path [auto_execok $tool]
        if {$path eq ""} {error "$tool is not on PATH"}
        file link -symbolic [file join $folder $tool] [lindex $path 0]
    }
    return $folder
}

proc read_codes {copy} {
    set path [file join $copy build rtl codes.txt]
    if {![file exists $path]} {return missing}
    return [string trim [mast::read_file $path]]
}

test rtl-1.1 {the committed register passes, and the fixed sequence leaves its six codes} -body {
    set copy [rtl_copy committed]
    lassign [rtl_test $copy] code output
    if {$code} {puts $output}
    list $code [regexp -line {^PASS \d+ checks$} $output] [read_codes $copy]
} -result [list 0 1 [join {0011 1100 0101 1010 1111 0000} \n]]

test rtl-1.2 {with the strobe ignored the testbench prints FAIL and the target exits non-zero} -body {
    set copy [rtl_copy strobe-ignored]
    exec patch -s -d $copy -p1 -i [file join $cases strobe_ignored.patch]
    lassign [rtl_test $copy] code output
    list [expr {$code != 0}] [regexp -line {^FAIL \d+ of \d+ checks$} $output] \
        [regexp {FAIL code 5 before strobe: trim 0101, expected 0100} $output] \
        [regexp {does not end in a PASS line} $output]
} -result {1 1 1 1}

test rtl-1.3 {a register that does not compile fails the target before vvp runs} -body {
    set copy [rtl_copy no-compile]
    set path [file join $copy rtl trim_register.v]
    mast::write_file $path [string map {endmodule {}} [mast::read_file $path]]
    lassign [rtl_test $copy] code output
    list [expr {$code != 0}] [regexp {vvp -n} $output] [file exists [file join $copy build rtl trim_register_tb.log]]
} -result {1 0 0}

# a stand-in vvp whose log lacks the result line, has it before another line, or counts no check
foreach {name script} {
    silent {exit 0}
    unfinished {echo "ok   reset: trim 1000, expected 1000"; exit 0}
    trailing {echo "PASS 53 checks"; echo "ok   reset: trim 1000, expected 1000"; exit 0}
    empty {echo "PASS 0 checks"; exit 0}
} {
    test rtl-2-$name "a testbench log that does not end in a PASS line fails ($name)" -body {
        set copy [rtl_copy log-$name]
        set tools [file join $copy tools]
        file mkdir $tools
        mast::write_file [file join $tools vvp] "#!/bin/sh\n$script\n"
        file attributes [file join $tools vvp] -permissions 0755
        lassign [rtl_test $copy $tools:$env(PATH)] code output
        list [expr {$code != 0}] [regexp {does not end in a PASS line} $output]
    } -result {1 1}
}

test rtl-3.1 {without iverilog on PATH the target fails before it compiles} -body {
    set copy [rtl_copy no-iverilog]
    lassign [rtl_test $copy [tool_folder no-iverilog iverilog]] code output
    list [expr {$code != 0}] [regexp {iverilog and vvp are needed} $output] \
        [file exists [file join $copy build rtl trim_register_tb.vvp]]
} -result {1 1 0}

test rtl-3.2 {without vvp on PATH the target fails as well} -body {
    set copy [rtl_copy no-vvp]
    lassign [rtl_test $copy [tool_folder no-vvp vvp]] code output
    list [expr {$code != 0}] [regexp {iverilog and vvp are needed} $output]
} -result {1 1}

cleanupTests
