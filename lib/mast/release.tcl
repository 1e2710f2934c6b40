namespace eval mast {}

# process, temperature, resistor corner and supply of a release point
proc mast::point_spec {point vdd} {
    variable release_points
    if {![dict exists $release_points $point]} {
        fail 2 "unknown point '$point' (known: [join [dict keys $release_points] {, }])"
    }
    set spec [dict get $release_points $point]
    dict set spec supply [expr {$vdd * [dict get $spec scale]}]
    return $spec
}

# models and temperature of a deck
proc mast::corner_lines {process res temp} {
    return [join [list ".lib cornerMOSlv.lib mos_$process" ".lib cornerRES.lib $res" ".temp $temp"] \n]
}

# release check of node B and the released levels of both driver nodes at one point
#
# Three copies of the stage share one bias. The first has `in` at the supply, so M3 lets go of
# node B, and node B forced to the gate voltage at which a copy of MNO carries the peak load
# current with the swing's lower end on its drain; IB2 against MN4's current there is the release
# ratio. The other two hold `out` at the swing's ends with `in` at either rail and leave the
# driver nodes free, for the swing estimate.
proc mast::release_deck {stage mno bias point vdd swing rl} {
    set spec [point_spec $point $vdd]
    dict with spec {}
    set low [expr {($supply - $swing) / 2.0}]
    set high [expr {($supply + $swing) / 2.0}]
    set peak [expr {$swing / 2.0 / $rl}]
    set models [corner_lines $process $res $temp]
    return [subst -nocommands {release check, $point
$models
$stage
xcopy dcopy gcopy 0 0 sg13_lv_nmos $mno
vdcopy dcopy 0 $low
vgcopy gcopy 0 0
xforced vdd outforced vdd vddo 0 vbn vbp vbm bforced ab_stage
voutforced outforced 0 $low
vforce bforced 0 0
xsink vdd outsink vdd vddo 0 vbn vbp vbm bsink ab_stage
voutsink outsink 0 $low
xsource 0 outsource vdd vddo 0 vbn vbp vbm bsource ab_stage
voutsource outsource 0 $high
vdd vdd 0 $supply
vddo vddo 0 $supply
vddb vddb 0 $supply
$bias
.option klu
.control
set num_threads=1
dc vgcopy 0 $supply 1m
let icopy = -i(vdcopy)
let reach = icopy[length(icopy) - 1]
echo "mno_reach = \$&reach"
if reach > $peak
  meas dc vneed find v(gcopy) when i(vdcopy)=-$peak
  echo "vneed = \$&vneed"
  alter vforce dc = \$&vneed
end
op
let ib2 = abs(@n.xforced.xmb2.nsg13_lv_pmos[ids])
let in4 = @n.xforced.xmn4.nsg13_lv_nmos[ids]
let vbn_point = v(vbn)
let vb_sink = v(bsink)
let ino_sink = @n.xsink.xmno.nsg13_lv_nmos[ids]
let va_source = v(xsource.a)
let ipo_source = abs(@n.xsource.xmpo.nsg13_lv_pmos[ids])
echo "ib2 = \$&ib2"
echo "in4 = \$&in4"
echo "vbn = \$&vbn_point"
echo "vb_sink = \$&vb_sink"
echo "ino_sink = \$&ino_sink"
echo "va_source = \$&va_source"
echo "ipo_source = \$&ipo_source"
echo "peak = $peak"
echo "supply = $supply"
.endc
.end
}]
}

# ideal bias of the sizing: VBN and VBP of the point, I_B into the reference of the IB mirror
proc mast::release_ideal_bias {bias reference} {
    return [join [list \
        [format "vbn vbn 0 %.6g" [dict get $bias vbn]] \
        [format "vbp vbp 0 %.6g" [dict get $bias vbp]] \
        [format "xref vbm vbm vddb vddb sg13_lv_pmos w=%s l=%s ng=%d" [microns [dict get $reference w]] \
            [microns [dict get $reference l]] [dict get $reference ng]] \
        [format "iref vbm 0 %.6g" [dict get $bias ib]]] \n]
}

# runs the decks of a dict point -> deck, each in folder/PREFIX_POINT, and returns point -> figures,
# refusing a run that printed fewer than the names asked for
proc mast::point_runs {decks folder prefix jobs what names} {
    set folders {}
    dict for {point deck} $decks {
        prepare_run [file join $folder ${prefix}_$point] $deck
        lappend folders [file join $folder ${prefix}_$point]
    }
    run_pool $folders $jobs
    set results {}
    dict for {point deck} $decks {
        set run [file join $folder ${prefix}_$point]
        set result [figures [file join $run run.log]]
        foreach name $names {
            if {![dict exists $result $name]} {fail 2 "$what in $run printed no $name"}
        }
        dict set results $point $result
    }
    return $results
}

# release decks of a dict point -> deck; returns point -> figures with the ratio added
proc mast::release_run {decks folder jobs} {
    set results {}
    dict for {point result} [point_runs $decks $folder release $jobs "release check" {mno_reach peak supply}] {
        set run [file join $folder release_$point]
        if {[dict get $result mno_reach] <= [dict get $result peak]} {
            fail 3 [format "MNO carries only %.4g A at %s with its gate at the supply, %.4g A needed at the swing's end" \
                [dict get $result mno_reach] $point [dict get $result peak]]
        }
        foreach name {vneed ib2 in4 vbn vb_sink ino_sink va_source ipo_source} {
            if {![dict exists $result $name]} {fail 2 "release check in $run printed no $name"}
        }
        dict set results $point [release_ratio $result]
    }
    return $results
}

proc mast::release_ratio {result} {
    if {!([dict get $result in4] > 0)} {
        fail 2 "release check: MN4 carries no current ([dict get $result in4] A)"
    }
    dict set result ratio [expr {[dict get $result ib2] / [dict get $result in4]}]
    return $result
}

# the point with the least ratio, refused below the rule
proc mast::release_check {results} {
    variable release_rule
    set worst ""
    dict for {point result} $results {
        if {$worst eq "" || [dict get $result ratio] < [dict get $worst ratio]} {
            set worst [dict merge $result [dict create point $point]]
        }
    }
    if {$worst eq ""} {fail 2 "no point to judge the release on"}
    if {[dict get $worst ratio] < $release_rule} {
        fail 3 [format "node B does not let go at %s: IB2 %.4g A against %.4g A in MN4 (ratio %.3f, the rule asks %g) with node B at %.4f V" \
            [dict get $worst point] [dict get $worst ib2] [dict get $worst in4] [dict get $worst ratio] \
            $release_rule [dict get $worst vneed]]
    }
    return $worst
}

proc mast::release_table {results} {
    set lines [list [format "%-12s %8s %9s %9s %7s %9s %9s %9s" point "VBN V" "IB2 uA" "MN4 uA" ratio "node B V" "B free V" "A free V"]]
    dict for {point result} $results {
        lappend lines [format "%-12s %8.4f %9.3f %9.3f %7.3f %9.4f %9.4f %9.4f" $point [dict get $result vbn] \
            [expr {[dict get $result ib2] * 1e6}] [expr {[dict get $result in4] * 1e6}] [dict get $result ratio] \
            [dict get $result vneed] [dict get $result vb_sink] [dict get $result va_source]]
    }
    return [join $lines \n]
}

# MND's quiescent drain voltage at fast_cold against the floor
proc mast::mnd_floor_check {vds} {
    variable mnd_floor
    if {$vds < $mnd_floor} {
        fail 3 [format "MND sits at a VDS of %.1f mV at fast_cold, below the floor of %.0f mV, where I_Q follows the VBN replica's mismatch" \
            [expr {$vds * 1e3}] [expr {$mnd_floor * 1e3}]]
    }
}

# quiescent op of the stage under a given bias, the output held at mid-supply by a servo on `in`
proc mast::quiescent_deck {stage bias point vdd} {
    set spec [point_spec $point $vdd]
    dict with spec {}
    set half [expr {$supply / 2.0}]
    set start [expr {$supply - 0.4}]
    set models [corner_lines $process $res $temp]
    return [subst -nocommands {quiescent stage, $point
$models
$stage
x1 in out vdd vddo 0 vbn vbp vbm ab_stage
vdd vdd 0 $supply
vddo vddo 0 $supply
vddb vddb 0 $supply
$bias
vhold out 0 $half
bservo in 0 v = max(0, min($supply, $start + 1e7 * i(vhold)))
.option klu
.control
set num_threads=1
op
let iq = -i(vddo)
let ihold = i(vhold)
let vds_nd = v(x1.dn)
let vbn_point = v(vbn)
echo "vbn = \$&vbn_point"
echo "iq = \$&iq"
echo "ihold = \$&ihold"
echo "vds_nd = \$&vds_nd"
.endc
.end
}]
}

proc mast::quiescent_run {decks folder jobs {prefix quiescent}} {
    set results [point_runs $decks $folder $prefix $jobs "quiescent op" {iq ihold vds_nd vbn}]
    dict for {point result} $results {
        if {abs([dict get $result ihold]) > 0.01 * abs([dict get $result iq])} {
            fail 3 "quiescent op at $point did not settle: [dict get $result ihold] A left in the held output"
        }
    }
    return $results
}
