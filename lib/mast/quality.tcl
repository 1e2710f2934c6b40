namespace eval mast {
    # (A.5) carries 3/2 - 16/(5 pi) = 0.4814, and Appendix A rounds it to 0.48 from there on
    variable hd2_coefficient 0.48

    # quantities of the equation case files: settings each one needs, then the script that gives it
    variable equation_quantities {
        sdi {
            iq {{n m ib} {sdi_iq $n $m $ib}}
            itot {{n m ib} {sdi_itot [sdi_iq $n $m $ib] $m $n}}
            idr {{n m ib} {expr {[sdi_itot [sdi_iq $n $m $ib] $m $n] - [sdi_iq $n $m $ib]}}}
            qb {{m n gamma} {dict get [sdi_quality $m $n $gamma] qb}}
            qc {{m n gamma} {dict get [sdi_quality $m $n $gamma] qc}}
            qd {{m n gamma} {dict get [sdi_quality $m $n $gamma] qd}}
            gmout {{n gm1} {sdi_gmout $n $gm1}}
            a1 {{n gm1 rl} {sdi_a1 $n $gm1 $rl}}
            a_plus {{n gm1 rl m ib va} {sdi_a_plus $n $gm1 $rl $m $ib $va}}
            a_minus {{n gm1 rl m ib va} {sdi_a_minus $n $gm1 $rl $m $ib $va}}
            hd3 {{n gm1 rl m ib va} {
                hd3 [sdi_a1 $n $gm1 $rl] [sdi_a_plus $n $gm1 $rl $m $ib $va] [sdi_a_minus $n $gm1 $rl $m $ib $va]
            }}
            thd {{il_max n m ib} {sdi_thd $il_max [sdi_iq $n $m $ib]}}
            thd_approx {{il_max n m ib} {sdi_thd_approx $il_max [sdi_iq $n $m $ib]}}
        }
        lv {
            iq {{n alpha ib} {lv_iq $n $alpha $ib}}
            itot {{n alpha ib} {lv_itot [lv_iq $n $alpha $ib] $alpha $n}}
            idr {{n alpha ib} {expr {[lv_itot [lv_iq $n $alpha $ib] $alpha $n] - [lv_iq $n $alpha $ib]}}}
            ib1 {{n alpha ib} {dict get [lv_currents [lv_iq $n $alpha $ib] $alpha $n 0] ib1}}
            ib2 {{n alpha ib} {dict get [lv_currents [lv_iq $n $alpha $ib] $alpha $n 0] ib2}}
            qb {{alpha n gamma} {dict get [lv_quality $alpha $n $gamma] qb}}
            qc {{alpha n gamma} {dict get [lv_quality $alpha $n $gamma] qc}}
            qd {{alpha n gamma} {dict get [lv_quality $alpha $n $gamma] qd}}
            vbn {{vtn vdsat_n} {lv_vbn $vtn $vdsat_n}}
            vbp {{vdd vtp vdsat_p} {lv_vbp $vdd $vtp $vdsat_p}}
            gmout {{n gm1} {lv_gmout $n $gm1}}
            a1 {{n gm1 rl} {lv_a1 $n $gm1 $rl}}
            a_plus {{n gm1 rl alpha ib va} {lv_a_plus $n $gm1 $rl $alpha $ib $va}}
            a_minus {{n gm1 rl alpha ib va} {lv_a_minus $n $gm1 $rl $alpha $ib $va}}
            hd3 {{n gm1 rl alpha ib va} {
                hd3 [lv_a1 $n $gm1 $rl] [lv_a_plus $n $gm1 $rl $alpha $ib $va] [lv_a_minus $n $gm1 $rl $alpha $ib $va]
            }}
            thd {{il_max n alpha ib} {lv_thd $il_max [lv_iq $n $alpha $ib]}}
            thd_approx {{il_max n alpha ib} {lv_thd_approx $il_max [lv_iq $n $alpha $ib]}}
        }
        original {
            iq {{n alpha ib} {original_iq $n $alpha $ib}}
            itot {{n alpha ib} {original_itot [original_iq $n $alpha $ib] $alpha $n}}
            idr {{n alpha ib} {expr {[original_itot [original_iq $n $alpha $ib] $alpha $n] - [original_iq $n $alpha $ib]}}}
            ib1 {{n alpha ib} {dict get [lv_currents [original_iq $n $alpha $ib] $alpha $n 1] ib1}}
            ib2 {{n alpha ib} {dict get [lv_currents [original_iq $n $alpha $ib] $alpha $n 1] ib2}}
            qb {{alpha n gamma} {original_qb $alpha $n $gamma}}
            qc {{alpha n} {original_qc $alpha $n}}
            qd {{alpha n ib il_max} {original_qd $alpha $n [original_iq $n $alpha $ib] $il_max}}
            gmout {{n alpha gm1} {original_gmout $n $alpha $gm1}}
            hd2 {{alpha ib gm1 va} {original_hd2 $alpha $ib $gm1 $va}}
            hd2_load {{alpha n ib il_max} {original_hd2_load $alpha $il_max [original_iq $n $alpha $ib]}}
            hd2_load_approx {{alpha n ib il_max} {original_hd2_load_approx $alpha $il_max [original_iq $n $alpha $ib]}}
        }
    }
}

# argument checks

proc mast::positive {args} {
    foreach name $args {
        upvar 1 $name value
        if {![string is double -strict $value] || !($value > 0)} {
            fail 2 "$name must be positive, got '$value'"
        }
    }
}

proc mast::fraction {name value} {
    if {![string is double -strict $value] || !($value > 0 && $value < 1)} {
        fail 2 "$name must lie inside (0, 1), got '$value'"
    }
}

# definitions, equations (1) to (3)

proc mast::quality_qb {gmout beta_po beta_no itot} {
    positive gmout beta_po beta_no itot
    return [expr {$gmout / ((sqrt(2 * $beta_po) + sqrt(2 * $beta_no)) * sqrt($itot))}]
}

proc mast::quality_qc {idr iq} {
    positive iq
    if {![string is double -strict $idr] || $idr < 0} {fail 2 "idr must not be negative, got '$idr'"}
    return [expr {double($idr) / $iq}]
}

proc mast::quality_qd {thd itot il_max} {
    positive itot il_max
    return [expr {$thd * $itot / $il_max}]
}

# (16), from the gain at rest and at either peak
proc mast::hd3 {a1 a_plus a_minus} {
    if {![string is double -strict $a1] || $a1 == 0} {fail 2 "a1 must be a non-zero number, got '$a1'"}
    return [expr {($a_plus + $a_minus - 2.0 * $a1) / (24.0 * $a1)}]
}

# symmetric differential-input stage

# (13)
proc mast::sdi_iq {n m ib} {
    positive n m ib
    return [expr {$n * $m * $ib}]
}

# (14)
proc mast::sdi_itot {iq m n} {
    positive iq m n
    return [expr {(1 + 2.0 * ($m + 1) / ($n * $m)) * $iq}]
}

# (15)
proc mast::sdi_gmout {n gm1} {
    positive n gm1
    return [expr {$n * $gm1}]
}

proc mast::sdi_gmout_output {gamma gmo} {
    positive gamma gmo
    return [expr {sqrt($gamma) * $gmo}]
}

# (17)
proc mast::sdi_a1 {n gm1 rl} {
    positive n gm1 rl
    return [expr {$n * $gm1 * $rl}]
}

# (18)
proc mast::sdi_a_plus {n gm1 rl m ib va} {
    positive n gm1 rl m ib
    return [expr {$n * $gm1 * $rl / 2.0 * (1 + $gm1 * $va / (4.0 * $m * $ib))}]
}

# (19), the slope at -V_A equals that at +V_A in a stage whose transfer is odd
proc mast::sdi_a_minus {n gm1 rl m ib va} {
    positive n gm1 rl m ib
    return [expr {$n * $gm1 * $rl / 2.0 * (1 + $gm1 * $va / (4.0 * $m * $ib))}]
}

# (20)
proc mast::sdi_thd {il_max iq} {
    positive il_max iq
    return [expr {abs($il_max / (4.0 * $iq) - 1) / 24.0}]
}

proc mast::sdi_thd_approx {il_max iq} {
    positive il_max iq
    return [expr {$il_max / (96.0 * $iq)}]
}

# (21)
proc mast::sdi_quality {m n gamma} {
    positive m n gamma
    set qc [expr {2.0 * ($m + 1) / ($n * $m)}]
    return [dict create \
        qb [expr {sqrt($gamma) / (2 * sqrt(1 + $qc))}] \
        qc $qc \
        qd [expr {(1 + $qc) / 96.0}]]
}

# low-voltage stage sized by (23)

# (25)
proc mast::lv_iq {n alpha ib} {
    positive n ib
    fraction alpha $alpha
    return [expr {$n * $alpha * $ib}]
}

# (26)
proc mast::lv_itot {iq alpha n} {
    positive iq n
    fraction alpha $alpha
    return [expr {(1 + (3 + $alpha) / ($n * $alpha)) * $iq}]
}

# (27)
proc mast::lv_gmout {n gm1} {
    positive n gm1
    return [expr {2 * $n * $gm1}]
}

proc mast::lv_gmout_output {gamma alpha gmo} {
    positive gamma gmo
    fraction alpha $alpha
    return [expr {2 * sqrt(double($gamma) / $alpha) * $gmo}]
}

# (28)
proc mast::lv_a1 {n gm1 rl} {
    positive n gm1 rl
    return [expr {-2.0 * $n * $gm1 * $rl}]
}

# (29), vov = v_GSNO - V_Tn
proc mast::lv_vout {beta_no vov rl} {
    positive beta_no rl
    return [expr {-$beta_no / 2.0 * $vov ** 2 * $rl}]
}

# (30), MND in triode
proc mast::lv_ind_triode {beta_nd vov vds} {
    positive beta_nd
    return [expr {$beta_nd * ($vov - $vds / 2.0) * $vds}]
}

proc mast::lv_ind_triode_approx {beta_nd vov vdsat} {
    positive beta_nd
    return [expr {$beta_nd * $vov * $vdsat}]
}

# (31); the square law gives a current again below threshold, so MI must stay on
proc mast::lv_ind_input {ib2 beta1 vdd vin vtp} {
    positive ib2 beta1
    set overdrive [expr {$vdd - $vin - abs($vtp)}]
    if {$overdrive <= 0} {fail 2 "vin $vin leaves MI off (VDD - vin - |VTp| = $overdrive V)"}
    return [expr {$ib2 - $beta1 / 2.0 * $overdrive ** 2}]
}

# (32); the right-hand form, used here, takes beta_ND VDSsat^2 = 2 alpha I_B
proc mast::lv_a_plus {n gm1 rl alpha ib va} {
    positive n gm1 rl ib
    fraction alpha $alpha
    return [expr {-$n * $gm1 * $rl * ($alpha * $ib + $gm1 * $va) / (2.0 * $alpha * $ib)}]
}

# (33)
proc mast::lv_a_minus {n gm1 rl alpha ib va} {
    positive n gm1 rl ib
    fraction alpha $alpha
    return [expr {-$n * $gm1 * $rl * ($alpha * $ib + $gm1 * $va) / (2.0 * $alpha * $ib)}]
}

# (34)
proc mast::lv_thd {il_max iq} {
    positive il_max iq
    return [expr {abs($il_max / (4.0 * $iq) - 1.5) / 24.0}]
}

proc mast::lv_thd_approx {il_max iq} {
    positive il_max iq
    return [expr {$il_max / (96.0 * $iq)}]
}

# (35)
proc mast::lv_quality {alpha n gamma} {
    positive n gamma
    fraction alpha $alpha
    return [dict create \
        qb [expr {sqrt($gamma * $n / ($alpha * ($n + 1) + 3))}] \
        qc [expr {(1 + 3.0 / $alpha) / $n}] \
        qd [expr {($n + 1 + 3.0 / $alpha) / (96.0 * $n)}]]
}

# low-voltage stage sized as in its original work, (A.1)

# (A.2)
proc mast::original_iq {n alpha ib} {
    positive n ib
    fraction alpha $alpha
    return [expr {$n * $alpha * $ib}]
}

# (A.3)
proc mast::original_itot {iq alpha n} {
    positive iq n
    fraction alpha $alpha
    return [expr {(1 + (3 + 2 * $alpha) / ($n * $alpha)) * $iq}]
}

# (A.4)
proc mast::original_gmout {n alpha gm1} {
    positive n gm1
    fraction alpha $alpha
    return [expr {(2 + $alpha) * $n * $gm1}]
}

proc mast::original_gmout_output {gamma alpha gmo} {
    positive gamma gmo
    fraction alpha $alpha
    return [expr {(2 + $alpha) * sqrt(double($gamma) / $alpha) * $gmo}]
}

# (A.5), from the output at -V_A and at +V_A
proc mast::original_hd2_swing {vpo vno} {
    variable hd2_coefficient
    if {$vpo == $vno} {fail 2 "vpo must differ from vno, both are $vpo"}
    return [expr {$hd2_coefficient * abs(($vpo + $vno) / double($vpo - $vno))}]
}

# (A.6), v_DSND = V_BN - v_GSN4
proc mast::original_ind_triode {beta_nd vov vbn vgs4} {
    positive beta_nd
    return [expr {$beta_nd * $vov * ($vbn - $vgs4)}]
}

# (A.7)
proc mast::original_vgs4 {vt id beta_4} {
    positive id beta_4
    return [expr {$vt + sqrt($id / ($beta_4 / 2.0))}]
}

# (A.8)
proc mast::original_ino {beta_no vov} {
    positive beta_no
    return [expr {$beta_no / 2.0 * $vov ** 2}]
}

# (A.9); room is V_BN - V_T, or (V_DD - V_BP) - V_T on the PMOS side
proc mast::original_vov {id beta_d beta_4 room} {
    positive id beta_d beta_4
    set left [expr {$room - sqrt($id / ($beta_4 / 2.0))}]
    if {$left <= 0} {fail 2 "room $room V is taken by the cascode at $id A, so the driver leaves triode"}
    return [expr {$id / $beta_d / $left}]
}

# (A.10) and (A.12)
proc mast::original_output_current {id beta_o beta_d beta_4 room} {
    positive beta_o
    return [expr {$beta_o / 2.0 * [original_vov $id $beta_d $beta_4 $room] ** 2}]
}

# (A.11)
proc mast::original_ind {alpha ib gm1 vin} {
    positive ib gm1
    fraction alpha $alpha
    return [expr {$alpha * $ib + $gm1 * $vin}]
}

# (A.13)
proc mast::original_ipd {alpha ib gm1 vin} {
    positive ib gm1
    fraction alpha $alpha
    return [expr {$alpha * $ib - (1 + $alpha) * $gm1 * $vin}]
}

# (A.14), with (1 + alpha) kept in the cascode term and as K times the square
proc mast::original_vpo {beta_po beta_pd beta_p4 rl room alpha ib gm1 va} {
    positive beta_po beta_pd beta_p4 rl ib gm1
    fraction alpha $alpha
    set current [expr {$alpha * $ib + (1 + $alpha) * $gm1 * $va}]
    positive current
    set left [expr {$room - sqrt($current / ($beta_p4 / 2.0))}]
    if {$left <= 0} {fail 2 "room $room V is taken by the cascode at $current A, so the driver leaves triode"}
    return [expr {$beta_po * $rl / 2.0 * ($current / $beta_pd / $left) ** 2}]
}

proc mast::original_vpo_approx {k alpha ib gm1 va} {
    positive k ib gm1
    fraction alpha $alpha
    return [expr {$k * ($alpha * $ib + (1 + $alpha) * $gm1 * $va) ** 2}]
}

# (A.15)
proc mast::original_vno {beta_no beta_nd beta_n4 rl room alpha ib gm1 va} {
    positive beta_no beta_nd beta_n4 rl ib gm1
    fraction alpha $alpha
    set current [expr {$alpha * $ib + $gm1 * $va}]
    positive current
    set left [expr {$room - sqrt($current / ($beta_n4 / 2.0))}]
    if {$left <= 0} {fail 2 "room $room V is taken by the cascode at $current A, so the driver leaves triode"}
    return [expr {-$beta_no * $rl / 2.0 * ($current / $beta_nd / $left) ** 2}]
}

# (A.16), either side of the symmetric stage
proc mast::original_k {beta_o beta_d beta_4 rl room alpha ib gm1 va} {
    positive beta_o beta_d beta_4 rl ib gm1
    fraction alpha $alpha
    set current [expr {$alpha * $ib + $gm1 * $va}]
    positive current
    set left [expr {$room - sqrt($current / ($beta_4 / 2.0))}]
    if {$left <= 0} {fail 2 "room $room V is taken by the cascode at $current A, so the driver leaves triode"}
    return [expr {$beta_o * $rl / (2.0 * $beta_d ** 2) / $left ** 2}]
}

# (A.17)
proc mast::original_hd2 {alpha ib gm1 va} {
    variable hd2_coefficient
    positive ib gm1
    fraction alpha $alpha
    set swing [expr {$gm1 * $va}]
    return [expr {$hd2_coefficient * $alpha * $swing * ((2 + $alpha) * $swing + 2 * $alpha * $ib) \
        / (2.0 * ($swing + $alpha * $ib) ** 2)}]
}

# (A.18), exact and for 2 + alpha taken as 2
proc mast::original_hd2_load {alpha il_max iq} {
    variable hd2_coefficient
    positive il_max iq
    fraction alpha $alpha
    set ratio [expr {double($il_max) / $iq}]
    return [expr {$hd2_coefficient * $alpha / (2 + $alpha) * $ratio * (1 + $ratio / 2) \
        / (1 + $ratio / (2 + $alpha)) ** 2}]
}

proc mast::original_hd2_load_approx {alpha il_max iq} {
    variable hd2_coefficient
    positive il_max iq
    fraction alpha $alpha
    set ratio [expr {double($il_max) / $iq}]
    return [expr {$hd2_coefficient * $alpha / (2 + $alpha) * $ratio / (1 + $ratio / (2 + $alpha))}]
}

# (A.19)
proc mast::original_qc {alpha n} {
    positive n
    fraction alpha $alpha
    return [expr {(2 + 3.0 / $alpha) / $n}]
}

# (A.20)
proc mast::original_qb {alpha n gamma} {
    positive n gamma
    fraction alpha $alpha
    return [expr {(2 + $alpha) / 2.0 * sqrt($gamma * $n / ($alpha * ($n + 2) + 3))}]
}

# (A.21) is printed garbled, with i_L(max) multiplying (3+2 alpha)/(nz); this is (3) with (A.3) and the right-hand (A.18)
proc mast::original_qd {alpha n iq il_max} {
    variable hd2_coefficient
    positive n iq il_max
    fraction alpha $alpha
    return [expr {$hd2_coefficient * $alpha / (2 + $alpha) * (1 + (3 + 2 * $alpha) / ($n * $alpha)) \
        / (1 + $il_max / ((2 + $alpha) * $iq))}]
}

proc mast::lv_quality_original {alpha n gamma iq il_max} {
    return [dict create \
        qb [original_qb $alpha $n $gamma] \
        qc [original_qc $alpha $n] \
        qd [original_qd $alpha $n $iq $il_max]]
}

# equation case files

proc mast::equation_case {path} {
    variable equation_quantities
    set text [read_file $path "case file"]
    set stage ""
    set settings {}
    set results {}
    set checks 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![string is list $line]} {fail 2 "$where: cannot read '$line'"}
        set keyword [lindex $line 0]

        switch -- $keyword/[llength $line] {
            stage/2 {
                if {$stage ne ""} {fail 2 "$where: a second stage line"}
                set stage [lindex $line 1]
                if {![dict exists $equation_quantities $stage]} {
                    fail 2 "$where: unknown stage '$stage' (known: [join [dict keys $equation_quantities] {, }])"
                }
            }
            set/3 {
                lassign [lrange $line 1 end] name text
                if {![regexp {^[a-z][a-z0-9_]*$} $name]} {fail 2 "$where: '$name' is not a setting name"}
                dict set settings $name [case_number $where $name $text]
            }
            check/5 - past/5 {
                lassign [lrange $line 1 end] quantity expected mode tolerance
                if {$keyword eq "check"} {incr checks}
                if {$mode ni {abs rel}} {fail 2 "$where: cannot read '$line' (the mode is abs or rel)"}
                set value [case_quantity $where $stage $quantity $settings]
                set expected [case_number $where expected $expected]
                set tolerance [case_number $where tolerance $tolerance]
                if {$tolerance < 0} {fail 2 "$where: tolerance must not be negative, got $tolerance"}
                if {$mode eq "rel" && $expected == 0} {fail 2 "$where: a relative tolerance needs a non-zero expected value"}
                set difference [expr {abs($value - $expected)}]
                if {$mode eq "rel"} {set difference [expr {$difference / abs($expected)}]}
                lappend results [dict create stage $stage line $number kind $keyword quantity $quantity \
                    value $value expected $expected difference $difference mode $mode tolerance $tolerance \
                    within [expr {$difference <= $tolerance}] label ""]
            }
            compare/4 {
                lassign [lrange $line 1 end] quantity expected label
                set value [case_quantity $where $stage $quantity $settings]
                set expected [case_number $where value $expected]
                set mode [expr {$expected == 0 ? "abs" : "rel"}]
                set difference [expr {abs($value - $expected)}]
                if {$mode eq "rel"} {set difference [expr {$difference / abs($expected)}]}
                lappend results [dict create stage $stage line $number kind compare quantity $quantity \
                    value $value expected $expected difference $difference mode $mode tolerance "" \
                    within "" label $label]
            }
            default {
                fail 2 "$where: cannot read '$line'"
            }
        }
    }
    if {$checks == 0} {fail 2 "$path: no check line"}
    return $results
}

proc mast::case_number {where name text} {
    if {[catch {value $text $name} number]} {fail 2 "$where: $number"}
    return $number
}

proc mast::case_quantity {where stage quantity settings} {
    variable equation_quantities
    if {$stage eq ""} {fail 2 "$where: $quantity comes before the stage line"}
    set known [dict get $equation_quantities $stage]
    if {![dict exists $known $quantity]} {
        fail 2 "$where: unknown quantity '$quantity' for stage $stage (known: [join [dict keys $known] {, }])"
    }
    lassign [dict get $known $quantity] needs script
    set missing {}
    foreach name $needs {
        if {![dict exists $settings $name]} {lappend missing $name}
    }
    if {[llength $missing]} {
        fail 2 "$where: $quantity needs 'set [join $missing {', 'set }]'"
    }
    set arguments [lmap name $needs {dict get $settings $name}]
    if {[catch {apply [list $needs $script ::mast] {*}$arguments} value]} {
        fail 2 "$where: $quantity: $value"
    }
    return $value
}
