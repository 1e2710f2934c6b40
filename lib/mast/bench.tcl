namespace eval mast::bench {}

# a bench deck as signoff would run it on a schematic: the title line, then the corner's
# models, temperature and supply, then the deck with its $ROOT files taken from a build folder
proc mast::bench::deck {path header build} {
    set text [mast::read_file $path bench]
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {$title eq "" || [string index $title 0] in {. *}} {mast::fail 2 "$path has no title line"}
    set body [string map [list {$ROOT/build/} [file normalize $build]/] [join [lrange $lines 1 end] \n]]
    if {[string first {$ROOT} $body] >= 0} {mast::fail 2 "$path names a \$ROOT file outside build/"}
    return [join [list $title {*}$header $body] \n]
}

proc mast::bench::corner_header {corner netlist {vdd 1.2}} {
    variable ::mast::size_corners
    if {![dict exists $size_corners $corner]} {
        mast::fail 2 "unknown corner '$corner' (known: [join [dict keys $size_corners] {, }])"
    }
    set resistors [dict get {tt res_typ slow_hot res_wcs fast_cold res_bcs} $corner]
    return [list \
        ".lib cornerMOSlv.lib mos_[dict get $size_corners $corner process]" \
        ".lib cornerRES.lib $resistors" \
        ".temp [dict get $size_corners $corner temp]" \
        ".param vdd=$vdd" \
        ".include [file normalize $netlist]"]
}

# runs a bench at a corner in its own folder and returns the figures that the deck prints
proc mast::bench::run {path build corner folder netlist {required {}}} {
    mast::prepare_run $folder [deck $path [corner_header $corner $netlist] $build]
    mast::run_pool [list $folder] 1
    return [figures [file join $folder run.log] $required]
}

# the figures of a run's log; each required one must be there and be a number
proc mast::bench::figures {log {required {}}} {
    set result [mast::figures $log]
    foreach name $required {
        if {![dict exists $result $name]} {mast::fail 2 "$log prints no $name"}
        set value [dict get $result $name]
        if {![string is double -strict $value]} {mast::fail 2 "$log prints $name = $value, not a number"}
    }
    return $result
}

# runs a loop bench and returns the figures of its post step
proc mast::bench::loop {path build corner folder {netlist ""}} {
    if {$netlist eq ""} {set netlist [file join $build size ab_stage.spice]}
    run $path $build $corner $folder $netlist
    return [mast::loop::figures $folder]
}

# a deck that a command bench writes: line_driver's supplies at trim code 8 under the corner's
# header, the netlist and the Miller network; body holds the rest of the circuit
proc mast::bench::generated {setup title options body analysis} {
    set template {%TITLE%
.include "%HEADER%"
.include "%NETLIST%"
.include "%MILLER%"
%OPTIONS%
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}

* trim code 8
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

.model clamp d is=1e-15
vmid mid 0 {vdd/2}
%BODY%

.control
set num_threads=1
%ANALYSIS%
.endc
.end
}
    return [string map [list %TITLE% $title %HEADER% [dict get $setup header] %NETLIST% [dict get $setup netlist] \
        %MILLER% [dict get $setup miller] %OPTIONS% $options %BODY% $body %ANALYSIS% $analysis] $template]
}
