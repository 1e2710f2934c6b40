namespace eval mast {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable commands {}
}

# errors carry the exit code: 2 bad argument or input, 3 refused by a design check
proc mast::fail {code message} {
    return -code error -errorcode [list MAST $code] $message
}

proc mast::register {name usage body} {
    variable commands
    dict set commands $name [list $usage $body]
}

proc mast::main {argv} {
    variable commands
    set words $argv
    set name [lindex $words 0]
    if {$name eq "" || $name in {help -h --help}} {
        puts "usage: mast COMMAND ..."
        dict for {command spec} $commands {
            puts "  mast $command [lindex $spec 0]"
        }
        return [expr {$name eq "" ? 2 : 0}]
    }
    # two-word commands such as "size lv"
    set key $name
    set rest [lrange $words 1 end]
    if {![dict exists $commands $key]} {
        set key "$name [lindex $words 1]"
        set rest [lrange $words 2 end]
    }
    if {![dict exists $commands $key]} {
        puts stderr "mast: unknown command '[join [lrange $words 0 1] { }]' (known: [join [dict keys $commands] {, }])"
        return 2
    }
    try {
        {*}[lindex [dict get $commands $key] 1] $rest
    } trap {MAST} {message options} {
        puts stderr "mast $key: $message"
        return [lindex [dict get $options -errorcode] 1]
    }
    return 0
}

# engineering values: 100u, 50p, 1.2, 2meg, 1e-6
proc mast::value {text {what value}} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string trim $text]
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> number suffix]} {
        if {$suffix eq ""} {return [expr {double($number)}]}
        return [expr {double($number) * [dict get $scales [string tolower $suffix]]}]
    }
    fail 2 "$what: '$text' is not a number"
}

# option parsing: spec is a dict of -name default; every option takes a value
proc mast::options {spec words} {
    set result {}
    dict for {name default} $spec {dict set result [string range $name 1 end] $default}
    while {[llength $words]} {
        set words [lassign $words name]
        if {![dict exists $spec $name]} {
            fail 2 "unknown option '$name' (known: [join [dict keys $spec] {, }])"
        }
        if {![llength $words]} {fail 2 "option $name needs a value"}
        set words [lassign $words item]
        dict set result [string range $name 1 end] $item
    }
    return $result
}

proc mast::kit_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail 2 "PDK_ROOT is not set"
    }
    set kit [expr {[info exists env(MAST_KIT)] ? $env(MAST_KIT) : "ihp-sg13g2"}]
    set path [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $path libs.tech ngspice models]]} {
        fail 2 "kit '$kit' has no ngspice models under $env(PDK_ROOT)"
    }
    return $path
}

proc mast::build_dir {args} {
    variable root
    global env
    set base [expr {[info exists env(MAST_BUILD)] ? $env(MAST_BUILD) : [file join [pwd] build]}]
    return [file join $base {*}$args]
}

proc mast::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc mast::read_file {path {what file}} {
    if {![file readable $path]} {fail 2 "$what $path is missing or unreadable"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# numbered fields of a tab-separated file whose last line is "# end"; comments skipped
proc mast::table_lines {path text} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines end] ne "# end"} {
        fail 2 "$path is cut short (no '# end' line)"
    }
    set result {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} continue
        lappend result $number [split $line \t]
    }
    return $result
}

# one folder and one thread per ngspice run; the kit's .spiceinit sits beside the deck
proc mast::prepare_run {folder deck} {
    set kit [kit_root]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    write_file [file join $folder run.sp] $deck
}

# runs the decks of a list of folders through a pool of fixed size
proc mast::run_pool {folders {jobs 2}} {
    global env
    set env(PDK) [file tail [kit_root]]
    if {![llength [auto_execok ngspice]]} {fail 2 "ngspice is not on PATH"}
    set pending $folders
    set running {}
    set failed {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set pending [lassign $pending folder]
            set command [list | sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1; echo \$?"]
            set channel [open $command r]
            dict set running $channel $folder
        }
        # wait for the oldest run; the others go on meanwhile
        set channel [lindex [dict keys $running] 0]
        set folder [dict get $running $channel]
        set status [string trim [read $channel]]
        catch {close $channel}
        dict unset running $channel
        set log [file join $folder run.log]
        if {$status ne "0" || [ngspice_failed $log]} {lappend failed $folder}
    }
    if {[llength $failed]} {
        fail 2 "ngspice failed in [join $failed {, }] (see run.log there)"
    }
}

# A singular matrix in the first Newton pass of an op is common where a node hangs on a resistor
# and a gate (the damping RC of node B), and ngspice then steps gmin or the sources; such a run
# counts as failed only where no stepping completed after its last singular matrix.
proc mast::ngspice_failed {log} {
    if {![file exists $log]} {return 1}
    set text [read_file $log]

    # the kit's Verilog-A resistors print debug text without a line end, which runs into the
    # simulator's own messages
    regsub -all {([^\n])(Warning:|Note:|Error:)} $text "\\1\n\\2" text
    if {[regexp -line -nocase {^\s*(error|.*fatal|.*could not find|.*no such|.*timestep too small|.*simulation\(s\) aborted)} $text]} {
        return 1
    }
    set singular [lindex [regexp -all -inline -indices -line -nocase {^.*singular matrix.*$} $text] end]
    if {$singular eq ""} {return 0}
    set rest [string range $text [lindex $singular 1] end]
    return [expr {![regexp -line -nocase {^\s*note: ((dynamic gmin|true gmin|gmin|source) stepping completed|transient op finished successfully)} $rest]}]
}

# name = value lines that a deck prints
proc mast::figures {log} {
    set result {}
    foreach line [split [read_file $log] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name number]} {
            dict set result $name $number
        }
    }
    return $result
}

# a post step's figures as name = value, or its fault on stderr and 1
proc mast::post_figures {label command} {
    try {
        set result [{*}$command]
    } trap {MAST} {message} {
        puts stderr "$label: $message"
        return 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
    return 0
}

namespace eval mast {namespace export fail value options}
