source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases layout]
set first_cut [file join $cases ab_stage_first_cut.spice]
set alternative [file join $cases ab_stage_alt.spice]
set stage_rc [file join $cases ab_stage_rc.spice]
set stage_damped [file join $cases ab_stage_damped.spice]
set bias_replica [file join $cases bias_gen_replica.spice]
set bias_example [file join $cases bias_gen_example.spice]
set bias_alternative [file join $cases bias_gen_alt.spice]
set bias_series [file join $cases bias_gen_series.spice]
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

holder = layout.cell('ab_stage_MN4')
if holder:
    channel = (region(holder, 5, 0) & region(holder, 1, 0)).merged().bbox()
    print('mn4 %d %.3f %.3f' % (region(holder, 6, 0).merged().count(), channel.height() * layout.dbu, channel.width() * layout.dbu))

metal2 = region(top, 10, 0).merged()
pins = db.Region(top.shapes(layout.layer(10, 2)))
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

# each device's holder cell: its box and the rows its PCells stand in
for instance in top.each_inst():
    cell = instance.cell
    if not cell.name.startswith(top.name + '_'):
        continue
    rows = set(inner.trans.disp.y for inner in cell.each_inst())
    box = cell.dbbox().transformed(instance.dcplx_trans)
    name = cell.name[len(top.name) + 1:]
    print('holder_%s %.3f %.3f %.3f %.3f %d' % (name, box.left, box.bottom, box.right, box.top, len(rows)))
    active = region(cell, 1, 0).transformed(instance.cplx_trans)
    gates = (region(cell, 5, 0) & region(cell, 1, 0)).merged()
    print('gates_%s %d %.3f %.3f' % (name, gates.count(), gates.bbox().height() * layout.dbu, gates.bbox().width() * layout.dbu))
    well = region(top, 31, 0)
    print('well_%s %s' % (name, 'none' if (active & well).is_empty() else 'all' if (active - well).is_empty() else 'part'))
    bodies = region(cell, 128, 0).transformed(instance.cplx_trans)
    if not bodies.is_empty():
        box = bodies.bbox()
        print('body_%s %.3f %.3f %.3f %.3f' % (name, box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
print('children ' + ' '.join(sorted('%s@%.3f' % (instance.cell.name, instance.dcplx_trans.disp.x) for instance in top.each_inst())))
}

# the net under every label of a cell and of the cells that a top cell places, by Metal1 to Metal4
set net_script {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
stack = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]
regions = [l2n.make_layer(layout.layer(*source), 'layer%d' % n) for n, source in enumerate(stack)]
for region in regions:
    l2n.connect(region)
for lower, upper in zip(regions, regions[1:]):
    l2n.connect(lower, upper)
l2n.extract_netlist()
labels = top.begin_shapes_rec(layout.layer(10, 25))
while not labels.at_end():
    shape = labels.shape()
    if shape.is_text() and len(labels.path()) <= 1:
        net = l2n.probe_net(regions[2], labels.trans() * shape.text.trans.disp.to_p())
        cell = labels.path()[0].inst().cell.name if labels.path() else top.name
        print('%s.%s %s' % (cell, shape.text.string, net.circuit().name + ':' + net.expanded_name() if net else 'none'))
    labels.next()
}

proc python_probe {script gds} {
    global python
    set result {}
    foreach line [split [exec $python - $gds << $script] \n] {
        if {[regexp {^(\S+) ?(.*)$} $line -> key value]} {dict set result $key $value}
    }
    return $result
}

proc probe {gds} {
    global probe_script
    return [python_probe $probe_script $gds]
}

# every label of a cell on a net of its own, by metal alone
proc label_nets {gds cell} {
    global net_script
    set nets [dict filter [python_probe $net_script $gds] key $cell.*]
    list [dict size $nets] [llength [lsort -unique [dict values $nets]]] [llength [lsearch -all [dict values $nets] none]]
}

# a refused netlist leaves the build folder empty
proc refused {name netlist {cell ab_stage}} {
    set build [scratch $name]
    lassign [run_mast [list layout -cell $cell -netlist $netlist] $build] code output
    return [list $code [glob -nocomplain -directory $build *]]
}

# the same, and whether the refusal gives the expected reason
proc refused_for {name netlist reason {cell ab_stage}} {
    set build [scratch $name]
    lassign [run_mast [list layout -cell $cell -netlist $netlist] $build] code output
    return [list $code [glob -nocomplain -directory $build *] [regexp -- $reason $output]]
}

proc edited {name pattern replacement {source {}}} {
    global first_cut
    if {$source eq ""} {set source $first_cut}
    set channel [open $source]
    set text [read $channel]
    close $channel
    set path [file join [scratch input_$name] [file tail $source]]
    mast::write_file $path [regsub -all -line -- $pattern $text $replacement]
    return $path
}

proc laid_out {name netlist {cell ab_stage} {folder {}}} {
    if {$folder eq ""} {set folder [scratch $name]}
    set gds [file join $folder gds $cell.gds]
    lassign [run_mast [list layout -cell $cell -netlist $netlist -out $gds] $folder] code output
    if {$code} {error "mast layout failed: $output"}
    return $gds
}

proc centre {box} {
    lassign $box x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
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

# bias generator

test layout-3.1 {the parser reads the bias generator with its resistor segments} -body {
    set netlist [mast::layout::parse $bias_example bias_gen]
    set devices [dict get $netlist devices]
    set resistor [dict get $devices R2]
    list [llength [dict keys $devices]] [dict get $netlist ports] \
        [lsort -dictionary [lsearch -all -inline [dict keys $devices] R*]] \
        [dict get $resistor s] [dict get $resistor d] [dict get $resistor b] [dict get $resistor kind] \
        [dict get $resistor w] [dict get $resistor l]
} -result {25 {vbn vbp vbm vddb vss {trim[3]} {trim[2]} {trim[1]} {trim[0]}} {R1 R2 R3} r1 r2 vss rppd 500 20000}

test layout-3.2 {a garbled resistor line is refused and nothing is written} -body {
    refused garbled_resistor [edited garbled_resistor {^XR2 .*$} {XR2 r1 r2 vss rppd w=0.5u l=twenty} $bias_example] bias_gen
} -result {2 {}}

test layout-3.3 {a bias generator without MP2B is refused and nothing is written} -body {
    refused no_mp2b [edited no_mp2b {^XMP2B .*$} {} $bias_example] bias_gen
} -result {2 {}}

test layout-3.4 {a bias generator without resistor segments is refused and nothing is written} -body {
    refused no_resistor [edited no_resistor {^XR[0-9]+ .*$} {} $bias_example] bias_gen
} -result {2 {}}

test layout-3.5 {a pmos with its bulk off vddb is refused and nothing is written} -body {
    refused bulk_vss [edited bulk_vss {^XMP3 vbn p1 vddb vddb} {XMP3 vbn p1 vddb vss} $bias_example] bias_gen
} -result {2 {}}

set bias_gds [laid_out bias_example $bias_example bias_gen]
set bias [probe $bias_gds]
set bias_second [probe [laid_out bias_alternative $bias_alternative bias_gen]]

test layout-3.6 {the bias generator's GDS has top cell bias_gen and every port pinned} -body {
    list [dict get $bias top] [dict get $bias pins]
} -result {bias_gen {trim[0] trim[1] trim[2] trim[3] vbm vbn vbp vddb vss}}

test layout-3.7 {the example bias generator stays under 5000 um2} -body {
    lassign [dict get $bias box] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0)}]
    puts "bias_gen example: [format {%.2f x %.2f um, %.0f um2} [expr {$x1 - $x0}] [expr {$y1 - $y0}] $area]"
    expr {$area < 5000}
} -result 1

test layout-3.8 {MP2A, MP1 and MP2B share one row with MP1 at their common centroid} -body {
    set left [dict get $bias holder_MP2A]
    set middle [dict get $bias holder_MP1]
    set right [dict get $bias holder_MP2B]
    list [expr {abs([centre $middle] - ([centre $left] + [centre $right]) / 2.0) < 0.0051}] \
        [expr {[lindex $left 1] == [lindex $middle 1] && [lindex $middle 1] == [lindex $right 1]}] \
        [expr {[centre $left] < [centre $middle] && [centre $middle] < [centre $right]}]
} -result {1 1 1}

test layout-3.9 {MD0 is folded into rows and no device is longer than the fold length of 100 um} -body {
    set longest 0
    dict for {key value} $bias {
        if {![string match holder_* $key] || $key eq "holder_dummy"} continue
        lassign $value x0 - x1
        set longest [expr {max($longest, $x1 - $x0)}]
    }
    list [expr {[lindex [dict get $bias holder_MD0] 4] > 1}] [expr {$longest <= 100.0}]
} -result {1 1}

test layout-3.10 {the DAC legs lie together, and no transistor is nearer to them than MN1 and MN2} -body {
    set legs {MD0 MD1 MD2 MD3 MD4 MW1 MW2 MW3 MW4}
    lassign [dict get $bias holder_MD0] left bottom right top
    foreach name $legs {
        lassign [dict get $bias holder_$name] x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    set intruders {}
    set distances {}
    dict for {key value} $bias {
        if {![regexp {^holder_(.*)$} $key -> name] || $name in $legs || $name eq "dummy"} continue
        lassign $value x0 y0 x1 y1
        if {$x0 < $right && $x1 > $left && $y0 < $top && $y1 > $bottom} {lappend intruders $name}
        if {[string match R* $name]} continue
        dict set distances $name [expr {max(0, $x0 - $right, $left - $x1) + max(0, $y0 - $top, $bottom - $y1)}]
    }
    set nearest [tcl::mathfunc::min {*}[dict values $distances]]
    list $intruders [expr {[dict get $distances MN1] - $nearest < 0.001}] [expr {[dict get $distances MN2] - $nearest < 0.001}]
} -result {{} 1 1}

test layout-3.11 {different bias sizes give a different cell with five segments} -body {
    list [expr {[dict get $bias box] ne [dict get $bias_second box]}] \
        [llength [lsearch -all [dict keys $bias_second] holder_R*]] [dict get $bias_second pins]
} -result {1 5 {trim[0] trim[1] trim[2] trim[3] vbm vbn vbp vddb vss}}

# resistor check

set kit [mast::kit_root]
set models [mast::layout::resistor_models $kit]
set schematic [mast::layout::resistors [dict get [mast::layout::parse $bias_example bias_gen] devices] bias_gen]
set drawn_example {{bias_gen_R1 500 20000} {bias_gen_R2 500 20000} {bias_gen_R3 500 20000}}

proc checked {drawn {against {}}} {
    global schematic models
    if {$against eq ""} {set against $schematic}
    if {[catch {mast::layout::check_resistors $drawn $against $models} result options]} {
        return [list [lindex [dict get $options -errorcode] 1] $result]
    }
    return [list 0 [llength $result]]
}

proc with_body {name width length {drawn {}}} {
    global drawn_example
    if {$drawn eq ""} {set drawn $drawn_example}
    return [lmap entry $drawn {
        expr {[lindex $entry 0] eq $name ? [list $name $width $length] : $entry}
    }]
}

# 260 ohm/sq over 20 um / (0.5 + 0.006 + 0.006) um = 10156.25 ohm, two ends of 35e-6 / 0.5e-6 = 70 ohm
test layout-4.1 {one 0.5 by 20 um segment has the model's 10296.25 ohm} -body {
    format %.2f [mast::layout::resistor_ohms [dict get $models rppd] 500 20000]
} -result 10296.25

test layout-4.2 {the bodies drawn in the example's GDS are read back} -body {
    mast::layout::drawn_resistors $kit $bias_gds [mast::layout::layers $kit]
} -result {{bias_gen_R1 500 20000} {bias_gen_R2 500 20000} {bias_gen_R3 500 20000}}

test layout-4.3 {the drawn bodies agree with the schematic} -body {
    checked [mast::layout::drawn_resistors $kit $bias_gds [mast::layout::layers $kit]]
} -result {0 3}

test layout-4.4 {a body 0.95 % long passes} -body {
    checked [with_body bias_gen_R2 500 20190]
} -result {0 3}

test layout-4.5 {a body 1.05 % long fails on length and squares} -body {
    lassign [checked [with_body bias_gen_R2 500 20210]] code message
    list $code [regexp {bias_gen_R2: l is 2.021e\+04.*bias_gen_R2: squares} $message]
} -result {3 1}

test layout-4.6 {a body of half the squares fails} -body {
    lindex [checked [with_body bias_gen_R3 500 10000]] 0
} -result 3

test layout-4.7 {a body of twice the width fails} -body {
    lassign [checked [with_body bias_gen_R1 1000 20000]] code message
    list $code [regexp {bias_gen_R1: w .*bias_gen_R1: squares} $message]
} -result {3 1}

test layout-4.8 {a layout drawn with half of R2's squares fails against the schematic} -body {
    set short [laid_out short_r2 [edited short_r2 {^XR2 r1 r2 vss rppd w=0.5u l=20u$} {XR2 r1 r2 vss rppd w=0.5u l=10u} $bias_example] bias_gen]
    lassign [checked [mast::layout::drawn_resistors $kit $short [mast::layout::layers $kit]]] code message
    list $code [regexp {bias_gen_R2: l is 1e\+04} $message]
} -result {3 1}

test layout-4.9 {a missing segment fails} -body {
    checked [lrange $drawn_example 0 1]
} -result {3 {resistor check, tolerance 1.0 %: bias_gen_R3 has no drawn body}}

test layout-4.10 {an extra segment and a segment drawn twice fail} -body {
    checked [concat $drawn_example {{bias_gen_R4 500 20000} {bias_gen_R1 500 20000}}]
} -result {3 {resistor check, tolerance 1.0 %: bias_gen_R4 is drawn but not in the schematic; bias_gen_R1 is drawn twice}}

test layout-4.11 {garbled bodies and a garbled schematic are refused} -body {
    set schematic_garbled [dict create bias_gen_R1 {w 500 l twenty}]
    list [lindex [checked [with_body bias_gen_R2 500 -20000]] 0] \
        [lindex [checked [lreplace $drawn_example 0 0 {bias_gen_R1 500}]] 0] \
        [catch {mast::layout::check_resistors $drawn_example $schematic_garbled $models} message options] \
        [lindex [dict get $options -errorcode] 1]
} -result {2 2 1 2}

# line driver: ab_stage and bias_gen side by side

proc line_driver_netlist {folder stage} {
    global bias_example
    set parts {}
    foreach path [list $stage $bias_example] {
        set channel [open $path]
        lappend parts [read $channel]
        close $channel
    }
    lappend parts {.subckt line_driver in out vddo vdd vddb vss trim[3] trim[2] trim[1] trim[0]
Xstage in out vdd vddo vss vbn vbp vbm ab_stage
Xbias vbn vbp vbm vddb vss trim[3] trim[2] trim[1] trim[0] bias_gen
.ends line_driver
}
    set path [file join $folder line_driver.spice]
    mast::write_file $path "* line_driver of the layout tests\n[join $parts {}]"
    return $path
}

set line_folder [scratch line_driver]
set line_netlist [line_driver_netlist $line_folder $first_cut]
laid_out line_stage $first_cut ab_stage $line_folder
laid_out line_bias $bias_example bias_gen $line_folder
set line_gds [laid_out line_top $line_netlist line_driver $line_folder]
set line [probe $line_gds]

test layout-5.1 {the top cell line_driver places ab_stage left of bias_gen} -body {
    set children [dict get $line children]
    regexp {ab_stage@(\S+) bias_gen@(\S+)} $children -> stage_x bias_x
    list [dict get $line top] [llength $children] [expr {$stage_x < $bias_x}]
} -result {line_driver 2 1}

test layout-5.2 {every port of line_driver has a pin and label on metal in the top cell} -body {
    dict get $line pins
} -result {in out trim[0] trim[1] trim[2] trim[3] vdd vddb vddo vss}

test layout-5.3 {vbn, vbp, vbm and vss join the two cells, each on a net of its own} -body {
    set nets [python_probe $net_script $line_gds]
    set joined {}
    foreach net {vbn vbp vbm vss} {
        lappend joined [expr {[dict get $nets ab_stage.$net] eq [dict get $nets bias_gen.$net]}]
        lappend found [dict get $nets ab_stage.$net]
    }
    list $joined [llength [lsort -unique $found]]
} -result {{1 1 1 1} 4}

test layout-5.4 {a top cell without the bias generator's GDS is refused} -body {
    set folder [scratch line_no_bias]
    laid_out line_no_bias $first_cut ab_stage $folder
    set gds [file join $folder gds line_driver.gds]
    lassign [run_mast [list layout -cell line_driver -netlist $line_netlist -out $gds] $folder] code output
    list $code [file exists $gds]
} -result {2 0}

test layout-5.5 {a line_driver without its bias instance is refused} -body {
    set netlist [edited no_xbias {^Xbias .*$} {} $line_netlist]
    set gds [file join $line_folder gds refused.gds]
    lassign [run_mast [list layout -cell line_driver -netlist $netlist -out $gds] $line_folder] code output
    list $code [file exists $gds]
} -result {2 0}

# series RC from B to vss and a narrow MN4

test layout-6.1 {the parser reads RZ, MC and the narrow MN4} -body {
    set devices [dict get [mast::layout::parse $stage_rc ab_stage] devices]
    set resistor [dict get $devices RZ]
    set capacitor [dict get $devices MC]
    list [llength [dict keys $devices]] [dict get $devices MN4 w] \
        [dict get $resistor s] [dict get $resistor d] [dict get $resistor b] [dict get $resistor kind] \
        [dict get $resistor w] [dict get $resistor l] \
        [dict get $capacitor d] [dict get $capacitor g] [dict get $capacitor s] [dict get $capacitor b] \
        [dict get $capacitor kind] [dict get $capacitor w] [dict get $capacitor l] [dict get $capacitor ng]
} -result {14 210 b bz vss rppd 500 9600 vss bz vss vss nmos 6000 6000 1}

test layout-6.2 {a garbled RZ line is refused and nothing is written} -body {
    refused garbled_rz [edited garbled_rz {^XRZ .*$} {XRZ b bz vss rppd w=0.5u l=nine} $stage_rc]
} -result {2 {}}

test layout-6.3 {an MC with its bulk off vss is refused and nothing is written} -body {
    refused mc_bulk [edited mc_bulk {^XMC vss bz vss vss} {XMC vss bz vss vdd} $stage_rc]
} -result {2 {}}

test layout-6.4 {an RZ drawn as an nmos is refused and nothing is written} -body {
    refused rz_nmos [edited rz_nmos {^XRZ .*$} {XRZ b bz vss vss sg13_lv_nmos w=0.5u l=9.6u ng=1} $stage_rc]
} -result {2 {}}

test layout-6.5 {an MN4 finger under 0.3 um and off the 10 nm grid, or under Act.a, is refused} -body {
    list [refused mn4_off_grid [edited mn4_off_grid {^XMN4 (.*) w=0.21u} {XMN4 \1 w=0.215u} $stage_rc]] \
        [refused mn4_under [edited mn4_under {^XMN4 (.*) w=0.21u} {XMN4 \1 w=0.14u} $stage_rc]]
} -result {{3 {}} {3 {}}}

set rc_gds [laid_out stage_rc $stage_rc]
set rc [probe $rc_gds]

test layout-6.6 {MC and RZ are drawn with the stage, and the first cut has neither} -body {
    list [dict exists $rc holder_MC] [dict exists $rc holder_RZ] \
        [dict exists $first holder_MC] [dict exists $first holder_RZ] [dict get $rc pins]
} -result {1 1 0 0 {in out vbm vbn vbp vdd vddo vss}}

test layout-6.7 {MN4 keeps its 0.21 um channel with a contact on its source and on its drain} -body {
    list [dict get $rc mn4] [dict get $first mn4]
} -result {{2 0.210 0.350} {12 2.000 1.000}}

set rc_schematic [mast::layout::resistors [dict get [mast::layout::parse $stage_rc ab_stage] devices] ab_stage]

test layout-6.8 {the drawn RZ body is read back and agrees with the netlist} -body {
    set drawn [mast::layout::drawn_resistors $kit $rc_gds [mast::layout::layers $kit]]
    list $drawn [checked $drawn $rc_schematic]
} -result {{{ab_stage_RZ 500 9600}} {0 1}}

test layout-6.9 {an RZ body 0.95 % off passes and one 1.05 % off fails, long or short} -body {
    set drawn {{ab_stage_RZ 500 9600}}
    list [lindex [checked [with_body ab_stage_RZ 500 9691 $drawn] $rc_schematic] 0] \
        [lindex [checked [with_body ab_stage_RZ 500 9509 $drawn] $rc_schematic] 0] \
        [lindex [checked [with_body ab_stage_RZ 500 9701 $drawn] $rc_schematic] 0] \
        [lindex [checked [with_body ab_stage_RZ 500 9499 $drawn] $rc_schematic] 0]
} -result {0 0 3 3}

set short_rz_gds [laid_out short_rz [edited short_rz {^XRZ b bz vss rppd w=0.5u l=9.6u$} {XRZ b bz vss rppd w=0.5u l=4.8u} $stage_rc]]

test layout-6.10 {a stage drawn with half of RZ's squares fails against the netlist} -body {
    lassign [checked [mast::layout::drawn_resistors $kit $short_rz_gds [mast::layout::layers $kit]] $rc_schematic] code message
    list $code [regexp {ab_stage_RZ: l is 4800} $message]
} -result {3 1}

# line driver with the series RC, from copies of the cells drawn above

proc copied_cells {name stage_gds} {
    global line_folder
    set folder [scratch $name]
    file mkdir [file join $folder gds]
    file copy $stage_gds [file join $folder gds ab_stage.gds]
    file copy [file join $line_folder gds bias_gen.gds] [file join $folder gds bias_gen.gds]
    return $folder
}

set rc_folder [copied_cells line_rc $rc_gds]
set rc_line_netlist [line_driver_netlist $rc_folder $stage_rc]
set rc_line_gds [laid_out line_rc_top $rc_line_netlist line_driver $rc_folder]

test layout-6.11 {the top cell's resistor check covers RZ beside the bias resistors} -body {
    lsort -index 0 [mast::layout::drawn_resistors $kit $rc_line_gds [mast::layout::layers $kit]]
} -result {{ab_stage_RZ 500 9600} {bias_gen_R1 500 20000} {bias_gen_R2 500 20000} {bias_gen_R3 500 20000}}

test layout-6.12 {a top cell over a stage drawn with half of RZ is refused and nothing is written} -body {
    set folder [copied_cells line_short_rz $short_rz_gds]
    set netlist [line_driver_netlist $folder $stage_rc]
    set gds [file join $folder gds line_driver.gds]
    lassign [run_mast [list layout -cell line_driver -netlist $netlist -out $gds] $folder] code output
    list $code [regexp {ab_stage_RZ: l is 4800} $output] [file exists $gds] [file exists $gds.part]
} -result {3 1 0 0}

# a temporary folder in which the kit's PCell library can write none of its modules

proc blocked_tmpdir {name} {
    global kit
    set folder [scratch $name]
    set modules [glob -directory [file join $kit libs.tech klayout python sg13g2_pycell_lib ihp] *_code.py]
    if {![llength $modules]} {error "no PCell modules found under $kit"}
    foreach module $modules {
        file mkdir [file join $folder [file rootname [file tail $module]]_pre.py]
    }
    return $folder
}

set blocked [blocked_tmpdir blocked_tmpdir]

test layout-7.1 {mast layout writes the stage with every PCell module name taken in the caller's TMPDIR} -body {
    set folder [scratch blocked_layout]
    set gds [file join $folder gds ab_stage.gds]
    lassign [run_mast [list layout -cell ab_stage -netlist $stage_rc -out $gds] $folder [list TMPDIR $blocked]] code output
    list $code [file exists $gds] [dict get [probe $gds] top]
} -result {0 1 ab_stage}

test layout-7.2 {KLayout alone fails on the same script with that TMPDIR} -body {
    set script [file join $repo build test scratch blocked_layout layout ab_stage.py]
    set part [file join $repo build test scratch blocked_layout gds ab_stage.gds.part]
    file delete $part
    set status [catch {
        exec env TMPDIR=$blocked KLAYOUT_PATH=[file join $kit libs.tech klayout] klayout -zz -r $script 2>@1
    } output]
    list [file exists $script] [expr {$status || [regexp -line {^(ERROR|Traceback)} $output]}] \
        [regexp {pypreprocessor} $output] [file exists $part]
} -result {1 1 1 0}

test layout-7.3 {each KLayout run's own temporary folder is gone after the run} -body {
    glob -nocomplain -directory [file join $repo build test scratch blocked_layout tmp] *
} -result {}

test layout-7.4 {the caller's blocked folder is left as it was} -body {
    llength [glob -nocomplain -directory $blocked *]
} -result [llength [glob -directory [file join $kit libs.tech klayout python sg13g2_pycell_lib ihp] *_code.py]]

# series RC from A to vdd, MC split into a family and a longer MN4

# a stage with extra lines before its .ends
proc extended {name lines {source {}}} {
    global stage_damped
    if {$source eq ""} {set source $stage_damped}
    return [edited $name {^\.ends ab_stage$} "[join $lines \n]\n.ends ab_stage" $source]
}

proc family {prefix from to line} {
    set result {}
    for {set k $from} {$k <= $to} {incr k} {lappend result "X$prefix$k $line"}
    return $result
}

set mc_line {vss bz vss vss sg13_lv_nmos w=9.06u l=9.06u ng=1}
set mca_line {vdd az vdd vdd sg13_lv_pmos w=9.05u l=9.05u ng=1}

test layout-8.1 {the parser reads RA, the MC family and the MCA family} -body {
    set devices [dict get [mast::layout::parse $stage_damped ab_stage] devices]
    set resistor [dict get $devices RA]
    set capacitor [dict get $devices MC2]
    set load [dict get $devices MCA3]
    list [llength [dict keys $devices]] [lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] MC*]] \
        [dict get $resistor s] [dict get $resistor d] [dict get $resistor b] [dict get $resistor kind] \
        [dict get $resistor w] [dict get $resistor l] \
        [dict get $capacitor d] [dict get $capacitor g] [dict get $capacitor s] [dict get $capacitor b] \
        [dict get $capacitor kind] [dict get $capacitor w] [dict get $capacitor l] \
        [dict get $load d] [dict get $load g] [dict get $load s] [dict get $load b] \
        [dict get $load kind] [dict get $load w] [dict get $load l]
} -result {22 {MC1 MC2 MC3 MC4 MCA1 MCA2 MCA3 MCA4} a az vss rppd 500 19420 vss bz vss vss nmos 9060 9060 vdd az vdd vdd pmos 9050 9050}

test layout-8.2 {families of nine are read, and MC10, MCA10 and MC0 are refused with nothing written} -body {
    set nine [extended nine [concat [family MC 5 9 $mc_line] [family MCA 5 9 $mca_line]]]
    list [llength [dict keys [dict get [mast::layout::parse $nine ab_stage] devices]]] \
        [refused_for mc10 [extended mc10 [family MC 5 10 $mc_line]] {device MC10 has no place}] \
        [refused_for mca10 [extended mca10 [family MCA 5 10 $mca_line]] {device MCA10 has no place}] \
        [refused_for mc0 [extended mc0 [family MC 0 0 $mc_line]] {device MC0 has no place}]
} -result {32 {2 {} 1} {2 {} 1} {2 {} 1}}

test layout-8.3 {garbled RA, MCA and MC lines are refused and nothing is written} -body {
    list [refused_for garbled_ra [edited garbled_ra {^XRA .*$} {XRA a az vss rppd w=0.5u l=nineteen} $stage_damped] \
            {RA l: 'nineteen' is not a number}] \
        [refused_for garbled_mca [edited garbled_mca {^XMCA2 .*$} {XMCA2 vdd az vdd sg13_lv_pmos w=9.05u l=9.05u ng=1} \
            $stage_damped] {cannot read 'XMCA2}] \
        [refused_for garbled_mc [edited garbled_mc {^XMC3 .*$} {XMC3 vss bz vss vss sg13_lv_nmos w=9.06u l=9.06u ng=one} \
            $stage_damped] {cannot read 'XMC3}]
} -result {{2 {} 1} {2 {} 1} {2 {} 1}}

test layout-8.4 {an MCA with its bulk on vss or vddo is refused and nothing is written} -body {
    list [refused_for mca_vss [edited mca_vss {^XMCA4 vdd az vdd vdd} {XMCA4 vdd az vdd vss} $stage_damped] \
            {MCA4 has its bulk on vss, but its ring and well are vdd}] \
        [refused_for mca_vddo [edited mca_vddo {^XMCA1 vdd az vdd vdd} {XMCA1 vdd az vdd vddo} $stage_damped] \
            {MCA1 has its bulk on vddo}]
} -result {{2 {} 1} {2 {} 1}}

test layout-8.5 {MC1 beside a single MC is refused and nothing is written} -body {
    refused_for mc_both [extended mc_both {{XMC vss bz vss vss sg13_lv_nmos w=6u l=6u ng=1}}] \
        {MC and MC1, MC2, MC3, MC4 cannot be in one netlist}
} -result {2 {} 1}

test layout-8.6 {RA needs at least one MCA, and MCA, RZ and MC need their partners} -body {
    set single [edited single_mca {^XMCA[2-4] .*$} {} $stage_damped]
    list [llength [dict keys [dict get [mast::layout::parse $single ab_stage] devices]]] \
        [refused_for no_mca [edited no_mca {^XMCA[1-4] .*$} {} $stage_damped] {RA has no capacitor}] \
        [refused_for no_ra [edited no_ra {^XRA .*$} {} $stage_damped] {RA is missing for MCA1, MCA2, MCA3, MCA4}] \
        [refused_for no_mc [edited no_mc {^XMC[1-4] .*$} {} $stage_damped] {RZ has no capacitor}] \
        [refused_for no_rz [edited no_rz {^XRZ .*$} {} $stage_damped] {RZ is missing for MC1}]
} -result {19 {2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1}}

set damped_gds [laid_out stage_damped $stage_damped]
set damped [probe $damped_gds]

test layout-8.7 {every capacitor is drawn as one gate of its size, the MCA inside an n-well and the MC outside} -body {
    set found {}
    foreach name {MC1 MC2 MC3 MC4 MCA1 MCA2 MCA3 MCA4} {
        lappend found $name [dict get $damped gates_$name] [dict get $damped well_$name]
    }
    list $found [dict exists $damped holder_RA] [dict exists $damped holder_RZ] [dict get $damped pins]
} -result {{MC1 {1 9.060 9.060} none MC2 {1 9.060 9.060} none MC3 {1 9.060 9.060} none MC4 {1 9.060 9.060} none MCA1 {1 9.050 9.050} all MCA2 {1 9.050 9.050} all MCA3 {1 9.050 9.050} all MCA4 {1 9.050 9.050} all} 1 1 {in out vbm vbn vbp vdd vddo vss}}

test layout-8.8 {every labelled net of the damped stage is on its own, az and bz among them} -body {
    set nets [dict filter [python_probe $net_script $damped_gds] key ab_stage.*]
    list [label_nets $damped_gds ab_stage] [dict exists $nets ab_stage.az] [dict exists $nets ab_stage.bz]
} -result {{15 15 0} 1 1}

test layout-8.9 {an MN4 of 0.42 by 0.7 um is drawn with its width and length} -body {
    list [dict get $damped mn4] [dict get $damped gates_MN4] [dict get $damped gates_MND]
} -result {{2 0.420 0.700} {1 0.420 0.700} {1 2.100 0.350}}

set damped_schematic [mast::layout::resistors [dict get [mast::layout::parse $stage_damped ab_stage] devices] ab_stage]

test layout-8.10 {the drawn RA and RZ bodies are read back and agree with the netlist} -body {
    set drawn [lsort -index 0 [mast::layout::drawn_resistors $kit $damped_gds [mast::layout::layers $kit]]]
    list $drawn [checked $drawn $damped_schematic]
} -result {{{ab_stage_RA 500 19420} {ab_stage_RZ 500 19420}} {0 2}}

test layout-8.11 {an RA body 0.95 % off passes and one 1.05 % off fails, long or short} -body {
    set drawn {{ab_stage_RA 500 19420} {ab_stage_RZ 500 19420}}
    list [lindex [checked [with_body ab_stage_RA 500 19604 $drawn] $damped_schematic] 0] \
        [lindex [checked [with_body ab_stage_RA 500 19236 $drawn] $damped_schematic] 0] \
        [lindex [checked [with_body ab_stage_RA 500 19624 $drawn] $damped_schematic] 0] \
        [lindex [checked [with_body ab_stage_RA 500 19216 $drawn] $damped_schematic] 0]
} -result {0 0 3 3}

set short_ra_gds [laid_out short_ra [edited short_ra {^XRA a az vss rppd w=0.5u l=19.42u$} {XRA a az vss rppd w=0.5u l=9.71u} $stage_damped]]

test layout-8.12 {a stage drawn with half of RA's squares fails against the netlist} -body {
    lassign [checked [mast::layout::drawn_resistors $kit $short_ra_gds [mast::layout::layers $kit]] $damped_schematic] code message
    list $code [regexp {ab_stage_RA: l is 9710} $message]
} -result {3 1}

set damped_folder [copied_cells line_damped $damped_gds]
set damped_line_gds [laid_out line_damped_top [line_driver_netlist $damped_folder $stage_damped] line_driver $damped_folder]

test layout-8.13 {the top cell's resistor check covers RA beside RZ and the bias resistors} -body {
    lsort -index 0 [mast::layout::drawn_resistors $kit $damped_line_gds [mast::layout::layers $kit]]
} -result {{ab_stage_RA 500 19420} {ab_stage_RZ 500 19420} {bias_gen_R1 500 20000} {bias_gen_R2 500 20000} {bias_gen_R3 500 20000}}

test layout-8.14 {a top cell over a stage drawn with half of RA is refused and nothing is written} -body {
    set folder [copied_cells line_short_ra $short_ra_gds]
    set netlist [line_driver_netlist $folder $stage_damped]
    set gds [file join $folder gds line_driver.gds]
    lassign [run_mast [list layout -cell line_driver -netlist $netlist -out $gds] $folder] code output
    list $code [regexp {ab_stage_RA: l is 9710} $output] [file exists $gds] [file exists $gds.part]
} -result {3 1 0 0}

# replica MRN as long as MN4, and rows that would cross in a shared channel

test layout-9.1 {an MRN of 0.42 by 5 um, alone in its row, is drawn with its length and leaves every net on its own} -body {
    set gds [laid_out long_mrn [edited long_mrn {^XMRN (.*) w=0.42u l=0.7u} {XMRN \1 w=0.42u l=5u} $bias_replica] bias_gen]
    lassign [label_nets $gds bias_gen] labels nets unnamed
    list [expr {$labels == $nets}] $unnamed [dict get [probe $gds] gates_MRN]
} -result {1 0 {1 0.420 5.000}}

# two single fingers of 2 um length in rows that would share the channel of their sources and
# drains, the lower one flipped; a pad is 0.29 um and M1.b 0.18 um, so drops closer than 0.47 um cross
proc rows_apart {offset upper_source} {
    set lower [dict replace [mast::layout::instance lower nmos 1000 2000 1 g1 p q] x 0]
    set upper [dict replace [mast::layout::instance upper nmos 1000 2000 1 g2 $upper_source q] x $offset]
    return [list [dict create flip 1 items [list $lower]] [dict create flip 0 items [list $upper]]]
}

test layout-9.2 {drops of two nets 0.469 um apart cross where the upper net's track lies lower, and 0.47 um apart do not} -setup {
    mast::layout::use_cell bias_gen
    set mast::layout::rule [mast::layout::rules $kit]
} -body {
    list [mast::layout::crossing {*}[rows_apart 469 r] {r p q}] [mast::layout::crossing {*}[rows_apart 470 r] {r p q}] \
        [mast::layout::crossing {*}[rows_apart 469 r] {p q r}] [mast::layout::crossing {*}[rows_apart 0 p] {p q}]
} -result {1 0 0 0}

# series core resistor of rppd and rsil segments beside the wide core of -core 12

test layout-10.1 {the parser reads rsil segments after the rppd ones} -body {
    set devices [dict get [mast::layout::parse $bias_series bias_gen] devices]
    set segment [dict get $devices R3]
    list [llength [lsearch -all -inline [dict keys $devices] R*]] [dict get $devices R2 kind] \
        [dict get $segment s] [dict get $segment d] [dict get $segment b] [dict get $segment kind] \
        [dict get $segment w] [dict get $segment l]
} -result {43 rppd r2 r3 vss rsil 500 18610}

test layout-10.2 {garbled rsil lines and an rsil in the replica are refused and nothing is written} -body {
    list [refused_for rsil_length [edited rsil_length {^XR7 .*$} {XR7 r6 r7 vss rsil w=0.5u l=eighteen} $bias_series] \
            {R7 l: 'eighteen' is not a number} bias_gen] \
        [refused_for rsil_fingers [edited rsil_fingers {^XR7 .*$} {XR7 r6 r7 vss rsil w=0.5u l=18.61u ng=1} $bias_series] \
            {cannot read 'XR7} bias_gen] \
        [refused_for rsil_bulk [edited rsil_bulk {^XR7 .*$} {XR7 r6 r7 rsil w=0.5u l=18.61u} $bias_series] \
            {cannot read 'XR7} bias_gen] \
        [refused_for rsil_replica [edited rsil_replica {^XRN2 (.*) rppd } {XRN2 \1 rsil } $bias_series] \
            {RN2 must be an rppd} bias_gen]
} -result {{2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1}}

# 7 ohm/sq over 18.61 um / (0.5 + 0.01 + 0.01) um = 250.52 ohm, two ends of 4.5e-6 / 0.5e-6 = 9 ohm
test layout-10.3 {one 0.5 by 18.61 um rsil segment has the model's 268.52 ohm} -body {
    format %.2f [mast::layout::resistor_ohms [dict get $models rsil] 500 18610]
} -result 268.52

test layout-10.4 {a segment inside the chain joined to another device is refused and nothing is written} -body {
    refused_for chain_tapped [edited chain_tapped {^XMS3 s1 n1 } {XMS3 s1 r2 } $bias_series] \
        {R2 and R3 meet at r2, which other devices use} bias_gen
} -result {2 {} 1}

set series_gds [laid_out bias_series $bias_series bias_gen]
set series [probe $series_gds]
set series_schematic [mast::layout::resistors [dict get [mast::layout::parse $bias_series bias_gen] devices] bias_gen]
set series_drawn [mast::layout::drawn_resistors $kit $series_gds [mast::layout::layers $kit]]

# at the fold length of 100 um the transistors leave too little room beside the DAC, so the chains
# stand beside the whole cell
test layout-10.5 {the chains stand right of the DAC and of every transistor} -body {
    set dac 0
    set transistors 0
    set left {}
    set right 0
    set segments 0
    dict for {key value} $series {
        if {![regexp {^holder_(.*)$} $key -> name] || $name eq "dummy"} continue
        lassign $value x0 - x1
        if {[regexp {^R} $name]} {
            incr segments
            set left [expr {$left eq "" ? $x0 : min($left, $x0)}]
            set right [expr {max($right, $x1)}]
        } elseif {[regexp {^M[DW]} $name]} {
            set dac [expr {max($dac, $x1)}]
        } else {
            set transistors [expr {max($transistors, $x1)}]
        }
    }
    list $segments [expr {$left > $dac}] [expr {$left > $transistors}] [dict get $series pins]
} -result {43 1 1 {trim[0] trim[1] trim[2] trim[3] vbm vbn vbp vddb vss}}

test layout-10.6 {neighbours stand Gat.b apart, rppd and rsil 0.69 um, and every labelled net is on its own} -body {
    set gaps {}
    foreach {left right} {R1 R2 R2 R3 R3 R4} {
        lappend gaps [format %.3f [expr {[lindex [dict get $series body_$right] 0] - [lindex [dict get $series body_$left] 2]}]]
    }
    lassign [label_nets $series_gds bias_gen] labels nets unnamed
    list $gaps [expr {$labels == $nets}] $unnamed
} -result {{0.180 0.690 0.180} 1 0}

test layout-10.7 {the drawn rsil and rppd bodies agree with the netlist} -body {
    list [llength $series_drawn] [lsearch -inline -index 0 $series_drawn bias_gen_R3] \
        [lsearch -inline -index 0 $series_drawn bias_gen_R1] [checked $series_drawn $series_schematic]
} -result {43 {bias_gen_R3 500 18610} {bias_gen_R1 500 18020} {0 43}}

test layout-10.8 {an rsil body 0.95 % off passes and one 1.05 % off fails, long or short} -body {
    list [lindex [checked [with_body bias_gen_R20 500 18787 $series_drawn] $series_schematic] 0] \
        [lindex [checked [with_body bias_gen_R20 500 18433 $series_drawn] $series_schematic] 0] \
        [checked [with_body bias_gen_R20 500 18806 $series_drawn] $series_schematic] \
        [lindex [checked [with_body bias_gen_R20 500 18414 $series_drawn] $series_schematic] 0]
} -result {0 0 {3 {resistor check, tolerance 1.0 %: bias_gen_R20: l is 1.881e+04 drawn against 1.861e+04 in the schematic (1.05 %); bias_gen_R20: squares is 37.61 drawn against 37.22 in the schematic (1.05 %)}} 3}

test layout-10.9 {a chain drawn with half of R20's squares fails against the netlist} -body {
    set short [laid_out short_r20 [edited short_r20 {^XR20 (.*) l=18.61u$} {XR20 \1 l=9.3u} $bias_series] bias_gen]
    lassign [checked [mast::layout::drawn_resistors $kit $short [mast::layout::layers $kit]] $series_schematic] code message
    list $code [regexp {bias_gen_R20: l is 9300} $message]
} -result {3 1}

cleanupTests
