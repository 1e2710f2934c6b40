source [file join [file dirname [file normalize [info script]]] support.tcl]

set cases [file join $repo tests cases equations]
set pi [expr {acos(-1)}]

# helpers

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    if {!$code} {return [list 0 $message]}
    return [list [lindex [dict get $options -errorcode] 1] $message]
}

proc case_text {name result} {
    dict with result {}
    if {$kind eq "compare"} {
        if {$expected == 0} {
            return [format "%s:%d compare %-15s computed %-12.6g %s %g" $name $line $quantity $value $label $expected]
        }
        return [format "%s:%d compare %-15s computed %-12.6g %s %g, computed %+.1f %%" $name $line $quantity \
            $value $label $expected [expr {100 * ($value / $expected - 1)}]]
    }
    return [format "%s:%d %-7s %-15s computed %-14.9g expected %-14.9g %s difference %.3g, tolerance %s, %s" \
        $name $line $kind $quantity $value $expected $mode $difference $tolerance \
        [expr {$within ? "within" : "beyond"}]]
}

# case files

set case_files [lsort [glob -nocomplain -directory $cases *.case]]

test equations-1.1 {there is a case file for every stage} -body {
    set stages {}
    foreach path $case_files {
        lappend stages [dict get [lindex [mast::equation_case $path] 0] stage]
    }
    lsort -unique $stages
} -result {lv original sdi}

set index 1
foreach path $case_files {
    incr index
    test equations-1.$index "[file tail $path]: every check within its tolerance, every past just beyond it" -body {
        set name [file tail $path]
        set wrong {}
        set pending {}
        foreach result [mast::equation_case $path] {
            puts [case_text $name $result]
            dict with result {}
            switch $kind {
                check {
                    if {!$within} {lappend wrong "line $line: $quantity is beyond its tolerance"}
                    if {$pending ne ""} {lappend wrong "line [dict get $pending line]: check without a past line"}
                    set pending $result
                }
                past {
                    if {$within} {lappend wrong "line $line: past $quantity is within its tolerance"}
                    if {$pending eq "" || [dict get $pending quantity] ne $quantity || [dict get $pending mode] ne $mode
                            || [dict get $pending tolerance] != $tolerance} {
                        lappend wrong "line $line: past without a check of the same quantity and tolerance"
                    } elseif {$difference > 2 * $tolerance} {
                        lappend wrong "line $line: past lies [format %.2f [expr {$difference / $tolerance}]] tolerances away"
                    }
                    set pending {}
                }
            }
        }
        if {$pending ne ""} {lappend wrong "line [dict get $pending line]: check without a past line"}
        set wrong
    } -result {}
}

# refusals of the case reader

test equations-2.1 {a missing case file is named} -body {
    set path [file join $cases bad absent.case]
    lassign [failure {mast::equation_case $path}] code message
    list $code [string match "*$path*" $message]
} -result {2 1}

foreach {id file line pattern} {
    2.2 unknown_stage.case 2 {unknown stage 'sdl'}
    2.3 unknown_quantity.case 5 {unknown quantity 'q_c'}
    2.4 unparsed_keyword.case 5 {cannot read}
    2.5 unparsed_short.case 5 {cannot read}
    2.6 unparsed_mode.case 5 {cannot read .* mode is abs or rel}
    2.7 unparsed_quote.case 6 {cannot read}
    2.8 missing_set.case 6 {qb needs 'set gamma'}
    2.9 nonnumeric_set.case 3 {n: '50x' is not a number}
    2.10 nonnumeric_expected.case 5 {expected: '0.32.1' is not a number}
    2.11 nonnumeric_tolerance.case 5 {tolerance: 'small' is not a number}
    2.12 nonnumeric_compare.case 6 {'about' is not a number}
    2.13 no_stage.case 3 {before the stage line}
    2.14 second_stage.case 4 {second stage line}
    2.15 refused_setting.case 5 {qc: n must be positive}
    2.16 zero_relative.case 6 {non-zero expected value}
    2.17 negative_tolerance.case 5 {tolerance must not be negative}
    2.18 no_check.case {} {no check line}
} {
    test equations-$id "refused with its file and line: $file" -body {
        set path [file join $cases bad $file]
        lassign [failure {mast::equation_case $path}] code message
        set place [expr {$line eq "" ? "$path: " : "$path:$line: "}]
        list $code [string match "$place*" $message] [regexp -- $pattern $message]
    } -result {2 1 1}
}

# symmetric differential-input stage

# MND of the SDI example is 5/0.3 at 175 uA/V^2; MNIA is gamma times it, MNO n times
set sdi_beta_d [expr {175e-6 * 5 / 0.3}]

test equations-3.1 {(16) with (17) to (19) equals the closed form of (20), to 1e-12} -body {
    set m 5
    set n 12
    set ib 1.5e-6
    set rl 500
    set gm1 [expr {sqrt(2 * 5 * $sdi_beta_d * $m * $ib)}]
    set iq [mast::sdi_iq $n $m $ib]
    set wrong {}
    foreach va {0.01 0.05 0.1 0.445 1.0} {
        set hd3 [mast::hd3 [mast::sdi_a1 $n $gm1 $rl] [mast::sdi_a_plus $n $gm1 $rl $m $ib $va] \
            [mast::sdi_a_minus $n $gm1 $rl $m $ib $va]]
        set thd [mast::sdi_thd [expr {[mast::sdi_gmout $n $gm1] * $va}] $iq]
        puts [format "equations-3.1 V_A %g V: HD3 of (16) %.12g, THD of (20) %.12g" $va $hd3 $thd]
        if {![near [expr {abs($hd3)}] $thd 1e-12]} {lappend wrong $va}
    }
    set wrong
} -result {}

test equations-3.2 {(21) from (13) to (15), (20) and the definitions (1) to (3), to 1e-12} -body {
    set wrong {}
    foreach {m n gamma} {5 12 5  1 4 1  6 30 6  3 8 2.5} {
        set ib 1.5e-6
        set beta [expr {$n * $sdi_beta_d}]
        set il_max 2.5e-3
        set iq [mast::sdi_iq $n $m $ib]
        set itot [mast::sdi_itot $iq $m $n]
        set gmout [mast::sdi_gmout_output $gamma [expr {sqrt(2 * $beta * $iq)}]]
        set derived [dict create \
            qb [mast::quality_qb $gmout $beta $beta $itot] \
            qc [mast::quality_qc [expr {$itot - $iq}] $iq] \
            qd [mast::quality_qd [mast::sdi_thd_approx $il_max $iq] $itot $il_max]]
        set closed [mast::sdi_quality $m $n $gamma]
        foreach key {qb qc qd} {
            puts [format "equations-3.2 m %g n %g gamma %g: %s from (1) to (3) %.12g, (21) %.12g" \
                $m $n $gamma $key [dict get $derived $key] [dict get $closed $key]]
            if {![near [dict get $derived $key] [dict get $closed $key] 1e-12]} {lappend wrong "$m $n $gamma $key"}
        }
    }
    set wrong
} -result {}

test equations-3.3 {both forms of (15) agree under the square law, to 1e-12} -body {
    set wrong {}
    foreach {m n gamma} {5 12 5  2 20 3} {
        set ib 1.5e-6
        set iq [mast::sdi_iq $n $m $ib]
        set gm1 [expr {sqrt(2 * $gamma * $sdi_beta_d * $m * $ib)}]
        set gmo [expr {sqrt(2 * $n * $sdi_beta_d * $iq)}]
        set driver [mast::sdi_gmout $n $gm1]
        set output [mast::sdi_gmout_output $gamma $gmo]
        puts [format "equations-3.3 m %g n %g gamma %g: n g_m1 %.12g S, sqrt(gamma) g_mO %.12g S" $m $n $gamma $driver $output]
        if {![near $driver $output 1e-12]} {lappend wrong "$m $n $gamma"}
    }
    set wrong
} -result {}

# (11a) with sign 1, (11b) with sign -1
proc sdi_output_current {n beta_i m ib vin sign} {
    return [expr {$n * $beta_i / 2 * (sqrt(2 * $m * $ib / $beta_i) + $sign * $vin / 2) ** 2}]
}

# (12): R_L (i_DPO - i_DNO) in class AB, R_L i_DPO once MNO is off
proc sdi_output {n beta_i m ib rl vin region} {
    set pull [sdi_output_current $n $beta_i $m $ib $vin 1]
    if {$region eq "pull"} {return [expr {$rl * $pull}]}
    return [expr {$rl * ($pull - [sdi_output_current $n $beta_i $m $ib $vin -1])}]
}

# the slopes are central differences with h = 0.1 mV
test equations-3.4 {(17) and (18) against numerical slopes of (11) and (12), within 1e-6} -body {
    set m 5
    set n 12
    set ib 1.5e-6
    set rl 500
    set beta_i [expr {5 * $sdi_beta_d}]
    set gm1 [expr {sqrt(2 * $beta_i * $m * $ib)}]
    set step 1e-4
    set va 0.3
    set slope_rest [expr {([sdi_output $n $beta_i $m $ib $rl $step both] - [sdi_output $n $beta_i $m $ib $rl -$step both]) / (2 * $step)}]
    set slope_peak [expr {([sdi_output $n $beta_i $m $ib $rl [expr {$va + $step}] pull] \
        - [sdi_output $n $beta_i $m $ib $rl [expr {$va - $step}] pull]) / (2 * $step)}]
    set a1 [mast::sdi_a1 $n $gm1 $rl]
    set a_plus [mast::sdi_a_plus $n $gm1 $rl $m $ib $va]
    puts [format "equations-3.4 a_1 of (17) %.9g, slope of (11) at rest %.9g" $a1 $slope_rest]
    puts [format "equations-3.4 a+ of (18) %.9g, slope of (11a) at %g V %.9g" $a_plus $va $slope_peak]
    list [near $slope_rest $a1 1e-6] [near $slope_peak $a_plus 1e-6] \
        [expr {[mast::sdi_a_minus $n $gm1 $rl $m $ib $va] == $a_plus}]
} -result {1 1 1}

test equations-3.5 {THD of (20) exact and approximate} -body {
    list [mast::sdi_thd 360e-6 90e-6] [format %.6f [mast::sdi_thd 2.5e-3 90e-6]] \
        [format %.6f [mast::sdi_thd_approx 2.5e-3 90e-6]] [format %.6f [mast::sdi_thd 1e-9 90e-6]]
} -result {0.0 0.247685 0.289352 0.041667}

# low-voltage stage

# the LV example of Table 2: M1 15/0.6, MND and MN4 3/0.6, MNO 150/0.6 at 175 uA/V^2, I_B 10 uA
set lv [dict create alpha 0.2 n 50 gamma 5 ib 10e-6 rl 500 vdd 1.0 vtp -0.65 \
    beta1 [expr {175e-6 * 15 / 0.6}] beta_nd [expr {175e-6 * 3 / 0.6}]]

test equations-4.1 {(16) with (28), (32) and (33) equals the closed form of (34), to 1e-12} -body {
    dict with lv {}
    set gm1 [expr {sqrt(2 * $beta1 * $ib)}]
    set iq [mast::lv_iq $n $alpha $ib]
    set wrong {}
    foreach va {0.001 0.01 0.03 0.1 0.3} {
        set hd3 [mast::hd3 [mast::lv_a1 $n $gm1 $rl] [mast::lv_a_plus $n $gm1 $rl $alpha $ib $va] \
            [mast::lv_a_minus $n $gm1 $rl $alpha $ib $va]]
        set thd [mast::lv_thd [expr {[mast::lv_gmout $n $gm1] * $va}] $iq]
        puts [format "equations-4.1 V_A %g V: HD3 of (16) %.12g, THD of (34) %.12g" $va $hd3 $thd]
        if {![near [expr {abs($hd3)}] $thd 1e-12]} {lappend wrong $va}
    }
    set wrong
} -result {}

# (31) gives i_DND, the approximate (30) inverted gives v_GSNO - V_Tn = i_DND/(beta_ND VDSsat), and
# (29) gives v_OUT; VDSsat is that of MND at alpha I_B
proc lv_chain {settings vin} {
    dict with settings {}
    set current [mast::lv_ind_input [expr {(1 + $alpha) * $ib}] $beta1 $vdd $vin $vtp]
    set vdsat [expr {sqrt(2 * $alpha * $ib / $beta_nd)}]
    return [mast::lv_vout [expr {$n * $beta_nd}] [expr {$current / ($beta_nd * $vdsat)}] $rl]
}

# MI at I_B sets the quiescent input, and the slope is a central difference with h = 1 uV. At
# V_A = 1 mV the linearised (31) in (32) accounts for V_A/V_ov1 = 1.5 % (V_ov1 is 67.6 mV), so 2 %
# still catches a factor of 2, a sign swap or a missing g_m1 V_A (15 % here).
test equations-4.2 {a+ of (32) against a numerical slope of (29) to (31) at V_A = 1 mV, within 2 %} -body {
    dict with lv {}
    set gm1 [expr {sqrt(2 * $beta1 * $ib)}]
    set vdsat [expr {sqrt(2 * $alpha * $ib / $beta_nd)}]
    set rest [expr {$vdd - abs($vtp) - sqrt(2 * $ib / $beta1)}]
    set va 1e-3
    set step 1e-6
    set slope [expr {([lv_chain $lv [expr {$rest + $va + $step}]] - [lv_chain $lv [expr {$rest + $va - $step}]]) / (2 * $step)}]
    set a_plus [mast::lv_a_plus $n $gm1 $rl $alpha $ib $va]
    set first_form [expr {-$n * $gm1 * $rl * ($alpha * $ib + $gm1 * $va) / ($beta_nd * $vdsat ** 2)}]
    puts [format "equations-4.2 a+ of (32) %.6g, slope of (29) to (31) %.6g, ratio %.4f" $a_plus $slope [expr {$slope / $a_plus}]]
    list [near $slope $a_plus 0.02] [near $first_form $a_plus 1e-12] [expr {[mast::lv_a_minus $n $gm1 $rl $alpha $ib $va] == $a_plus}]
} -result {1 1 1}

test equations-4.3 {(35) from (25) to (27), (34) and the definitions (1) to (3), to 1e-12} -body {
    set wrong {}
    foreach {alpha n gamma} {0.2 50 5  0.5 15 3  0.1 100 1  0.8 4 2} {
        set ib 10e-6
        set beta [expr {$n * 875e-6}]
        set il_max 600e-6
        set iq [mast::lv_iq $n $alpha $ib]
        set itot [mast::lv_itot $iq $alpha $n]
        set gmout [mast::lv_gmout_output $gamma $alpha [expr {sqrt(2 * $beta * $iq)}]]
        set derived [dict create \
            qb [mast::quality_qb $gmout $beta $beta $itot] \
            qc [mast::quality_qc [expr {$itot - $iq}] $iq] \
            qd [mast::quality_qd [mast::lv_thd_approx $il_max $iq] $itot $il_max]]
        set closed [mast::lv_quality $alpha $n $gamma]
        foreach key {qb qc qd} {
            puts [format "equations-4.3 alpha %g n %g gamma %g: %s from (1) to (3) %.12g, (35) %.12g" \
                $alpha $n $gamma $key [dict get $derived $key] [dict get $closed $key]]
            if {![near [dict get $derived $key] [dict get $closed $key] 1e-12]} {lappend wrong "$alpha $n $gamma $key"}
        }
    }
    set wrong
} -result {}

# the identity needs beta_1 = gamma beta_D, so g_m1 is that of the input device at I_B
test equations-4.4 {both forms of (27) and of (A.4) agree under the square law, to 1e-12} -body {
    set wrong {}
    foreach {alpha n gamma} {0.2 50 5  0.5 15 3} {
        set ib 10e-6
        set beta_d 875e-6
        set gm1 [expr {sqrt(2 * $gamma * $beta_d * $ib)}]
        set gmo [expr {sqrt(2 * $n * $beta_d * [mast::lv_iq $n $alpha $ib])}]
        set pairs [list [mast::lv_gmout $n $gm1] [mast::lv_gmout_output $gamma $alpha $gmo] \
            [mast::original_gmout $n $alpha $gm1] [mast::original_gmout_output $gamma $alpha $gmo]]
        puts [format "equations-4.4 alpha %g n %g gamma %g: (27) %.12g and %.12g S, (A.4) %.12g and %.12g S" \
            $alpha $n $gamma {*}$pairs]
        foreach {driver output} $pairs {
            if {![near $driver $output 1e-12]} {lappend wrong "$alpha $n $gamma"}
        }
    }
    set wrong
} -result {}

test equations-4.5 {(30) against its approximation, (29) and (31) at hand values} -body {
    set exact [mast::lv_ind_triode 875e-6 0.2 0.05]
    set approx [mast::lv_ind_triode_approx 875e-6 0.2 0.05]
    list [near [expr {$approx - $exact}] [expr {875e-6 * 0.05 ** 2 / 2}] 1e-12] \
        [near [mast::lv_vout 43.75e-3 0.1 500] -0.109375 1e-12] \
        [near [mast::lv_ind_input 12e-6 4.375e-3 1.0 0.3 -0.65] [expr {12e-6 - 4.375e-3 / 2 * 0.05 ** 2}] 1e-12]
} -result {1 1 1}

test equations-4.6 {THD of (34) exact and approximate} -body {
    list [format %.6f [mast::lv_thd 600e-6 100e-6]] [format %.6f [mast::lv_thd 1.5e-3 100e-6]] \
        [format %.6f [mast::lv_thd_approx 1.5e-3 100e-6]] [format %.6f [mast::lv_thd 1e-9 100e-6]]
} -result {0.000000 0.093750 0.156250 0.062500}

# low-voltage stage sized as in its original work

test equations-5.1 {(A.21) equals (3) with (A.3) and the right-hand (A.18), to 1e-12} -body {
    set wrong {}
    foreach {alpha n ratio} {0.2 50 6  0.2 50 1  0.5 15 10  0.1 100 0.5  0.8 4 30} {
        set ib 10e-6
        set iq [mast::original_iq $n $alpha $ib]
        set il_max [expr {$ratio * $iq}]
        set itot [mast::original_itot $iq $alpha $n]
        set derived [mast::quality_qd [mast::original_hd2_load_approx $alpha $il_max $iq] $itot $il_max]
        set closed [mast::original_qd $alpha $n $iq $il_max]
        puts [format "equations-5.1 alpha %g n %g i_L %g I_Q: Q_D from (3) %.12g, (A.21) %.12g" $alpha $n $ratio $derived $closed]
        if {![near $derived $closed 1e-12]} {lappend wrong "$alpha $n $ratio"}
    }
    set wrong
} -result {}

test equations-5.2 {(A.19) and (A.20) from (A.2) to (A.4) and the definitions (1) and (2), to 1e-12} -body {
    set wrong {}
    foreach {alpha n gamma} {0.2 50 5  0.5 15 3  0.1 100 1} {
        set ib 10e-6
        set beta [expr {$n * 875e-6}]
        set iq [mast::original_iq $n $alpha $ib]
        set itot [mast::original_itot $iq $alpha $n]
        set gmout [mast::original_gmout_output $gamma $alpha [expr {sqrt(2 * $beta * $iq)}]]
        set qb [mast::quality_qb $gmout $beta $beta $itot]
        set qc [mast::quality_qc [expr {$itot - $iq}] $iq]
        set quality [mast::lv_quality_original $alpha $n $gamma $iq 600e-6]
        puts [format "equations-5.2 alpha %g n %g gamma %g: Q_B %.12g and (A.20) %.12g, Q_C %.12g and (A.19) %.12g" \
            $alpha $n $gamma $qb [dict get $quality qb] $qc [dict get $quality qc]]
        if {![near $qb [dict get $quality qb] 1e-12] || ![near $qc [dict get $quality qc] 1e-12]} {
            lappend wrong "$alpha $n $gamma"
        }
    }
    set wrong
} -result {}

test equations-5.3 {(A.17) equals the exact (A.18) with i_L(max) = G_Mout V_A of (A.4) and I_Q of (A.2), to 1e-12} -body {
    dict with lv {}
    set gm1 [expr {sqrt(2 * $beta1 * $ib)}]
    set iq [mast::original_iq $n $alpha $ib]
    set wrong {}
    foreach va {0.001 0.01 0.0184 0.05 0.2} {
        set hd2 [mast::original_hd2 $alpha $ib $gm1 $va]
        set load [mast::original_hd2_load $alpha [expr {[mast::original_gmout $n $alpha $gm1] * $va}] $iq]
        puts [format "equations-5.3 V_A %g V: HD2 of (A.17) %.12g, of (A.18) %.12g" $va $hd2 $load]
        if {![near $hd2 $load 1e-12]} {lappend wrong $va}
    }
    set wrong
} -result {}

# the right-hand form drops (1 + x/2)/(1 + x/(2 + alpha)), x = i_L/I_Q, which lies in [1, 1 + alpha/2)
test equations-5.4 {the right-hand (A.18) lies below the exact form by less than 1 + alpha/2} -body {
    set wrong {}
    foreach alpha {0.2 0.5} {
        foreach ratio {0.1 1 6 30 1000} {
            set exact [mast::original_hd2_load $alpha [expr {$ratio * 100e-6}] 100e-6]
            set approx [mast::original_hd2_load_approx $alpha [expr {$ratio * 100e-6}] 100e-6]
            set factor [expr {$exact / $approx}]
            puts [format "equations-5.4 alpha %g i_L %g I_Q: exact/right-hand %.6f" $alpha $ratio $factor]
            if {!($factor >= 1 && $factor < 1 + $alpha / 2)} {lappend wrong "$alpha $ratio"}
        }
    }
    set wrong
} -result {}

# the original stage of Table 2 geometry: MNO 150/0.6, MND and MN4 3/0.6, V_BN - V_Tn = 0.725 - 0.55 V
set appendix [dict create alpha 0.2 ib 10e-6 rl 500 beta_o 43.75e-3 beta_d 875e-6 beta_4 875e-6 room 0.175 \
    gm1 [expr {sqrt(2 * 175e-6 * 15 / 0.6 * 10e-6)}]]

# with V_PO = K P^2 and V_NO = -K N^2, (A.5) gives (P^2 - N^2)/(P^2 + N^2) and (A.17) takes
# P^2 + N^2 as 2 N^2; P/N lies in [1, 1 + alpha), so the two differ by a factor in [1, 1 + alpha + alpha^2/2)
test equations-5.5 {(A.5) with (A.14) to (A.16) against (A.17), within the 1 + alpha ~ 1 step} -body {
    dict with appendix {}
    set wrong {}
    foreach va {0.001 0.005 0.01 0.02 0.03} {
        set k [mast::original_k $beta_o $beta_d $beta_4 $rl $room $alpha $ib $gm1 $va]
        set vpo [mast::original_vpo_approx $k $alpha $ib $gm1 $va]
        set vno [mast::original_vno $beta_o $beta_d $beta_4 $rl $room $alpha $ib $gm1 $va]
        set swing [mast::original_hd2_swing $vpo $vno]
        set closed [mast::original_hd2 $alpha $ib $gm1 $va]
        set factor [expr {$closed / $swing}]
        puts [format "equations-5.5 V_A %g V: HD2 of (A.5) %.6g, of (A.17) %.6g, ratio %.4f" $va $swing $closed $factor]
        if {!($factor >= 1 && $factor < 1 + $alpha + $alpha ** 2 / 2)} {lappend wrong $va}
    }
    set wrong
} -result {}

test equations-5.6 {(A.15) is -K N^2 with K of (A.16), and (A.14) lies above K P^2} -body {
    dict with appendix {}
    set wrong {}
    foreach va {0.001 0.01 0.02} {
        set k [mast::original_k $beta_o $beta_d $beta_4 $rl $room $alpha $ib $gm1 $va]
        set vno [mast::original_vno $beta_o $beta_d $beta_4 $rl $room $alpha $ib $gm1 $va]
        set vpo [mast::original_vpo $beta_o $beta_d $beta_4 $rl $room $alpha $ib $gm1 $va]
        set vpo_k [mast::original_vpo_approx $k $alpha $ib $gm1 $va]
        puts [format "equations-5.6 V_A %g V: V_NO %.9g V, -K N^2 %.9g V, V_PO %.6g V, K P^2 %.6g V" \
            $va $vno [expr {-$k * ($alpha * $ib + $gm1 * $va) ** 2}] $vpo $vpo_k]
        if {![near $vno [expr {-$k * ($alpha * $ib + $gm1 * $va) ** 2}] 1e-12]} {lappend wrong "$va V_NO"}
        if {!($vpo > $vpo_k)} {lappend wrong "$va V_PO"}
    }
    set wrong
} -result {}

test equations-5.7 {(A.14) and (A.15) follow from (A.10) to (A.13) at v_IN = -V_A and +V_A, to 1e-12} -body {
    dict with appendix {}
    set va 0.015
    set vpo [mast::original_vpo $beta_o $beta_d $beta_4 $rl $room $alpha $ib $gm1 $va]
    set vno [mast::original_vno $beta_o $beta_d $beta_4 $rl $room $alpha $ib $gm1 $va]
    set ipo [mast::original_output_current [mast::original_ipd $alpha $ib $gm1 -$va] $beta_o $beta_d $beta_4 $room]
    set ino [mast::original_output_current [mast::original_ind $alpha $ib $gm1 $va] $beta_o $beta_d $beta_4 $room]
    puts [format "equations-5.7 V_PO %.9g V, R_L i_DPO %.9g V, V_NO %.9g V, -R_L i_DNO %.9g V" \
        $vpo [expr {$rl * $ipo}] $vno [expr {-$rl * $ino}]]
    list [near $vpo [expr {$rl * $ipo}] 1e-12] [near $vno [expr {-$rl * $ino}] 1e-12]
} -result {1 1}

test equations-5.8 {(A.9) solves (A.6) with (A.7), and (A.10) is (A.8) of it, to 1e-12} -body {
    dict with appendix {}
    set vt 0.55
    set vbn [expr {$vt + $room}]
    set wrong {}
    foreach id {1e-6 2e-6 5e-6 10e-6} {
        set vov [mast::original_vov $id $beta_d $beta_4 $room]
        set vgs4 [mast::original_vgs4 $vt $id $beta_4]
        set back [mast::original_ind_triode $beta_d $vov $vbn $vgs4]
        set output [mast::original_output_current $id $beta_o $beta_d $beta_4 $room]
        puts [format "equations-5.8 i_DND %g A: overdrive %.6g V, (A.6) gives %.12g A back, i_DNO %.6g A" $id $vov $back $output]
        if {![near $back $id 1e-12] || ![near $output [mast::original_ino $beta_o $vov] 1e-12]} {lappend wrong $id}
    }
    set wrong
} -result {}

test equations-5.9 {(A.5) prints 3/2 - 16/(5 pi), which rounds to the 0.48 carried on} -body {
    set coefficient [expr {1.5 - 16 / (5 * $pi)}]
    list [format %.4f $coefficient] $::mast::hd2_coefficient [format %.6f [mast::original_hd2_swing 0.3 -0.1]]
} -result {0.4814 0.48 0.240000}

# refusals of the procedures

foreach {id script name} {
    6.1 {mast::sdi_quality 0 12 5} m
    6.2 {mast::sdi_quality 5 -12 5} n
    6.3 {mast::sdi_quality 5 12 0} gamma
    6.4 {mast::sdi_itot 0 5 12} iq
    6.5 {mast::sdi_iq 12 5 0} ib
    6.6 {mast::lv_quality 0 50 5} alpha
    6.7 {mast::lv_quality 1 50 5} alpha
    6.8 {mast::lv_quality 0.2 50 x} gamma
    6.9 {mast::lv_thd 600e-6 0} iq
    6.10 {mast::lv_thd_approx -1e-3 100e-6} il_max
    6.11 {mast::lv_quality_original 0.2 50 5 0 600e-6} iq
    6.12 {mast::lv_quality_original 0.2 50 5 100e-6 0} il_max
    6.13 {mast::original_qd 0.2 0 100e-6 600e-6} n
    6.14 {mast::hd3 0 1 1} a1
    6.15 {mast::original_hd2_swing 0.2 0.2} vpo
    6.16 {mast::original_vov 10e-6 875e-6 875e-6 0.1} room
    6.17 {mast::lv_ind_input 12e-6 4.375e-3 1.0 0.5 -0.65} vin
    6.18 {mast::quality_qb 0 1e-3 1e-3 100e-6} gmout
    6.19 {mast::quality_qc -1e-6 100e-6} idr
    6.20 {mast::lv_a_plus 50 0 500 0.2 10e-6 1e-3} gm1
    6.21 {mast::original_hd2 0.2 -10e-6 300e-6 1e-3} ib
} {
    test equations-$id "refused, naming the argument: $script" -body {
        lassign [failure $script] code message
        list $code [string match "$name *" $message]
    } -result {2 1}
}

# sizing rules of size.tcl

test equations-22a.1 {VBN = VTn + 2 VDSsat} -body {
    list [mast::lv_vbn 0.25 0.1] [near [mast::lv_vbn 0.55 0.0676] 0.6852 1e-12]
} -result {0.45 1}

test equations-22b.1 {VBP = VDD - |VTp| - 2 VDSsat, whatever the sign of VTp} -body {
    list [near [mast::lv_vbp 1.2 -0.35 0.1] 0.65 1e-12] [near [mast::lv_vbp 1.2 0.35 0.1] 0.65 1e-12] \
        [near [mast::lv_vbp 1.0 -0.65 0.0667] 0.2166 1e-12]
} -result {1 1 1}

test equations-23.1 {IB1 = (1 - alpha) I_B and IB2 = (1 + alpha) I_B with I_B = I_Q/(n alpha)} -body {
    set currents [mast::lv_currents 100e-6 0.2 50 0]
    dict with currents {}
    list [near $ib 10e-6 1e-12] [near $ib1 8e-6 1e-12] [near $ib2 12e-6 1e-12] \
        [near [expr {($ib1 + $ib2) / 2}] $ib 1e-12]
} -result {1 1 1 1}

test equations-23.2 {with the original sizing IB1 = I_B and IB2 = (1 + alpha) I_B} -body {
    set currents [mast::lv_currents 100e-6 0.2 50 1]
    dict with currents {}
    list [near $ib 10e-6 1e-12] [near $ib1 10e-6 1e-12] [near $ib2 12e-6 1e-12]
} -result {1 1 1}

test equations-23.3 {the driver current of the bias is I_TOT - I_Q of (26), and of (A.3) with the original sizing} -body {
    set wrong {}
    foreach {alpha n} {0.2 50  0.5 15} {
        set iq 100e-6
        set sized [dict get [mast::lv_currents $iq $alpha $n 0] idr]
        set original [dict get [mast::lv_currents $iq $alpha $n 1] idr]
        if {![near $sized [expr {[mast::lv_itot $iq $alpha $n] - $iq}] 1e-12]} {lappend wrong "$alpha (26)"}
        if {![near $original [expr {[mast::original_itot $iq $alpha $n] - $iq}] 1e-12]} {lappend wrong "$alpha (A.3)"}
    }
    set wrong
} -result {}

test equations-23.4 {mirror units of IB1 and IB2 at alpha 0.5 and 0.2} -body {
    list [dict values [mast::mirror_units 0.5 0]] [dict values [mast::mirror_units 0.2 0]]
} -result {{2 1 3} {5 4 6}}

test equations-23.5 {mirror units keep (1 - alpha):(1 + alpha), or 1:(1 + alpha) with the original sizing} -body {
    set wrong {}
    foreach {alpha original} {0.2 0  0.25 0  0.5 0  0.2 1  0.25 1} {
        set counts [mast::mirror_units $alpha $original]
        dict with counts {}
        set low [expr {$original ? 1.0 : 1 - $alpha}]
        if {![near [expr {double($ib1) / $units}] $low 1e-12] || ![near [expr {double($ib2) / $units}] [expr {1 + $alpha}] 1e-12]
                || $ib1 >= $ib2} {
            lappend wrong "$alpha $original"
        }
    }
    set wrong
} -result {}

cleanupTests
