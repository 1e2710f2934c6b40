source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases layout]
set first_cut [file join $cases ab_stage_first_cut.spice]
set alternative [file join $cases ab_stage_alt.spice]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# facts of a GDS through KLayout's Python module
set probe_script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
print('top ' + ' '.join(cell.name for cell in tops))
top = tops[0]
box = top.dbbox()
print('box %.3f %.3f %.3f %.3f' % (box.left, box.bottom, box.right, box.top))

def region(cell, number, datatype):
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))

holder = layout.cell('ab_stage_MNO')
gates = (region(holder, 5, 0) & region(holder, 1, 0)).merged() if holder else db.Region()
print('mno_fingers %d' % gates.count())

metal2 = region(top, 10, 0).merged()
pins = region(top, 10, 2)
labelled = []
for shape in top.shapes(layout.layer(10, 25)).each():
    if not shape.is_text():
        continue
    spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
    if not pins.interacting(spot).is_empty() and not metal2.interacting(spot).is_empty():
        labelled.append(shape.text.string)
    if shape.text.string == 'out':
        widths = [min(piece.bbox().width(), piece.bbox().height()) * layout.dbu for piece in metal2.interacting(spot).each()]
        print('out_width %.3f' % min(widths))
print('pins ' + ' '.join(sorted(labelled)))
}

proc probe {gds} {
    global python probe_script
    set result {}
    foreach line [split [exec $python - $gds << $probe_script] \n] {
        if {[regexp {^(\w+) ?(.*)$} $line -> key value]} {dict set result $key $value}
    }
    return $result
}

# a refused netlist leaves the build folder empty
proc refused {name netlist} {
    set build [scratch $name]
    lassign [run_mast [list layout -netlist $netlist] $build] code output
    return [list $code [glob -nocomplain -directory $build *]]
}

proc edited {name pattern replacement} {
    global first_cut
    set channel [open $first_cut]
    set text [read $channel]
    close $channel
    set path [file join [scratch input_$name] ab_stage.spice]
    mast::write_file $path [regsub -line -- $pattern $text $replacement]
    return $path
}

proc laid_out {name netlist} {
    set build [scratch $name]
    set gds [file join $build gds ab_stage.gds]
    lassign [run_mast [list layout -netlist $netlist -out $gds] $build] code output
    if {$code} {error "mast layout failed: $output"}
    return $gds
}

test layout-1.1 {the parser reads the first-cut netlist} -body {
    set netlist [mast::layout::parse $first_cut ab_stage]
    set mno [dict get $netlist devices MNO]
    list [llength [dict keys [dict get $netlist devices]]] [dict get $netlist ports] \
        [dict get $mno d] [dict get $mno g] [dict get $mno s] [dict get $mno kind] \
        [dict get $mno w] [dict get $mno l] [dict get $mno ng]
} -result {12 {in out vdd vddo vss vbn vbp vbm} out b vss nmos 100000 1000 50}

test layout-1.2 {a garbled device line is refused and nothing is written} -body {
    refused garbled [edited garbled {^XM2 .*$} {XM2 a mir vss vss sg13_lv_nmos w=5u l=2u ng=one}]
} -result {2 {}}

test layout-1.3 {a missing netlist is refused and nothing is written} -body {
    refused missing [file join $cases no_such_netlist.spice]
} -result {2 {}}

test layout-1.4 {a netlist without MB2 is refused and nothing is written} -body {
    refused no_device [edited no_device {^XMB2 .*$} {}]
} -result {2 {}}

set first_gds [laid_out first_cut $first_cut]
set first [probe $first_gds]
set second [probe [laid_out alternative $alternative]]

test layout-2.1 {the first cut gives a GDS whose top cell is ab_stage} -body {
    list [file exists $first_gds] [dict get $first top]
} -result {1 ab_stage}

test layout-2.2 {MNO has as many fingers as ng in each netlist} -body {
    list [dict get $first mno_fingers] [dict get $second mno_fingers]
} -result {50 30}

test layout-2.3 {different sizes give different cell boxes} -body {
    expr {[dict get $first box] ne [dict get $second box]}
} -result 1

test layout-2.4 {out is at least 2 um wide on Metal2} -body {
    expr {[dict get $first out_width] >= 2.0 && [dict get $second out_width] >= 2.0}
} -result 1

test layout-2.5 {every port has a Metal2 pin and label} -body {
    dict get $first pins
} -result {in out vbm vbn vbp vdd vddo vss}

cleanupTests
