package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]
lappend auto_path [file join $root lib]
package require mast

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mast-char-[pid]]
file delete -force $scratch
file mkdir $scratch

# helpers

proc square_law {vt beta {step 0.005}} {
    set vgs {}
    set ids {}
    for {set i 0} {$i <= round(1.2 / $step)} {incr i} {
        set drive [expr {$i * $step}]
        lappend vgs $drive
        lappend ids [expr {$drive > $vt ? $beta / 2 * ($drive - $vt) ** 2 : 0.0}]
    }
    return [list $vgs $ids]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    return [list $code [dict get $options -errorcode] $message]
}

# copies a case table in as the sg13_lv_nmos 1u table of a fresh build folder
proc install_table {name {summary square_law}} {
    global env cases scratch
    set build [file join $scratch table-[incr ::installs]]
    file mkdir [file join $build char]
    file copy [file join $cases $name.tsv] [file join $build char sg13_lv_nmos_1u.tsv]
    file copy [file join $cases $summary.summary.tsv] [file join $build char sg13_lv_nmos_1u.summary.tsv]
    set env(MAST_BUILD) $build
    return [file join $build char sg13_lv_nmos_1u.tsv]
}

# runs bin/mast in a fresh folder; changes are pairs of variable and value, an empty value unsets
proc mast_run {changes args} {
    global env root scratch
    set folder [file join $scratch run-[incr ::runs]]
    file mkdir $folder
    set saved [array get env]
    set here [pwd]
    unset -nocomplain env(MAST_BUILD)
    foreach {name value} $changes {
        if {$value eq ""} {unset -nocomplain env($name)} else {set env($name) $value}
    }
    cd $folder
    try {
        set code [catch {
            exec [info nameofexecutable] [file join $root bin mast] {*}$args 2> stderr.txt
        } output options]
        if {$code} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
        set errors [string trim [mast::read_file stderr.txt]]
        file delete stderr.txt
    } finally {
        cd $here
        # element by element, because unsetting the whole env array cuts it off from the environment
        foreach name [array names env] {
            if {![dict exists $saved $name]} {unset env($name)}
        }
        array set env $saved
    }
    return [dict create code $code output $output errors $errors \
        build [file exists [file join $folder build]] folder $folder]
}

# extraction on synthetic square-law data

test char-fit-1 {vt and beta of a square law with vt = 0.40} -body {
    lassign [mast::char_fit_sqrt {*}[square_law 0.40 2e-4]] vt beta
    list [near $vt 0.40 0.005] [near $beta 2e-4 4e-6]
} -result {1 1}

test char-fit-2 {the fit follows vt = 0.25} -body {
    lassign [mast::char_fit_sqrt {*}[square_law 0.25 2e-4]] vt beta
    list [near $vt 0.25 0.005] [near $beta 2e-4 4e-6]
} -result {1 1}

test char-fit-3 {a current that never rises cannot be fitted} -body {
    lrange [failure {mast::char_fit_sqrt {0 0.5 1} {0 0 0}}] 0 1
} -result {1 {MAST 2}}

test char-cc-1 {constant-current vt against vt + sqrt(2 iref / beta)} -body {
    set reference [expr {100e-9 * 10 / 0.5}]
    set vt_cc [mast::char_vt_cc {*}[square_law 0.40 2e-4] $reference]
    near $vt_cc [expr {0.40 + sqrt(2 * $reference / 2e-4)}] 0.001
} -result 1

test char-cc-2 {a current that never reaches iref fails} -body {
    lassign [failure {mast::char_vt_cc {*}[square_law 0.40 2e-4] 1e-3}] code status message
    list $code $status [string match {*never reaches*} $message]
} -result {1 {MAST 2} 1}

# reader

test char-path-1 {one table name for every spelling of the length} -body {
    set env(MAST_BUILD) /build
    list [mast::char_table_path sg13_lv_nmos 0.5u] [mast::char_table_path sg13_lv_nmos 500n] \
        [mast::char_table_path sg13_lv_pmos 2e-6]
} -cleanup {
    unset env(MAST_BUILD)
} -result {/build/char/sg13_lv_nmos_0.5u.tsv /build/char/sg13_lv_nmos_0.5u.tsv /build/char/sg13_lv_pmos_2u.tsv}

test char-load-1 {figures of the synthetic table} -body {
    install_table square_law
    list [mast::char_vt sg13_lv_nmos 1u tt 27] [mast::char_beta sg13_lv_nmos 1u tt 27] \
        [mast::char_vt sg13_lv_nmos 1u ss 27] [dict get [mast::char_load sg13_lv_nmos 1u] curves]
} -cleanup {
    unset env(MAST_BUILD)
} -result {0.4000 2.0000e-04 0.4500 {0.6 1.2}}

test char-load-2 {vgs and vdsat for a current density} -body {
    install_table square_law
    # 0.8 V is a grid point: id/w = 2e-3 / 2 x 0.4^2 x 1.06 / 10u, and vdsat = vgs - vt
    set density [expr {2e-3 / 2 * 0.4 ** 2 * 1.06 / 10e-6}]
    list [near [mast::char_vgs_for sg13_lv_nmos 1u tt 27 $density] 0.8 1e-6] \
        [near [mast::char_vdsat sg13_lv_nmos 1u tt 27 $density] 0.4 1e-6] \
        [near [mast::char_vgs_for sg13_lv_nmos 1u ss 27 $density] 0.85 1e-6]
} -cleanup {
    unset env(MAST_BUILD)
} -result {1 1 1}

test char-load-3 {a density above the table fails} -body {
    install_table square_law
    lrange [failure {mast::char_vgs_for sg13_lv_nmos 1u tt 27 1e3}] 0 1
} -cleanup {
    unset env(MAST_BUILD)
} -result {1 {MAST 2}}

test char-load-4 {an unknown corner fails} -body {
    install_table square_law
    lassign [failure {mast::char_vt sg13_lv_nmos 1u ff 27}] code status message
    list $code $status [string match {*no ff at 27 C*} $message]
} -cleanup {
    unset env(MAST_BUILD)
} -result {1 {MAST 2} 1}

foreach {name defect} {
    nonnumeric {*line 41: gds_id '9.478673x-02' is not a number*}
    missing_column {*line 61: 7 fields, expected 8*}
    cut_short {*cut short*}
} {
    test char-garbled-$name "a table with $name is refused" -body {
        set path [install_table $name]
        lassign [failure {mast::char_load sg13_lv_nmos 1u}] code status message
        list $code $status [string match *$path* $message] [string match $defect $message]
    } -cleanup {
        unset env(MAST_BUILD)
    } -result {1 {MAST 2} 1 1}
}

test char-garbled-missing {a missing table is refused with its path} -body {
    set env(MAST_BUILD) [file join $scratch empty]
    lassign [failure {mast::char_load sg13_lv_pmos 2u}] code status message
    list $code $status [string match *[file join $scratch empty char sg13_lv_pmos_2u.tsv]* $message]
} -cleanup {
    unset env(MAST_BUILD)
} -result {1 {MAST 2} 1}

# command line refusals write nothing

test char-cli-1 {unknown device} -body {
    set run [mast_run {} char -dev sg13_hv_nmos -L 0.5u]
    list [dict get $run code] [dict get $run build] \
        [string match {*unknown device 'sg13_hv_nmos'*sg13_lv_nmos, sg13_lv_pmos*} [dict get $run errors]]
} -result {2 0 1}

test char-cli-2 {kit not on this machine} -body {
    set run [mast_run {MAST_KIT nokit} char -dev sg13_lv_nmos -L 0.5u]
    list [dict get $run code] [dict get $run build] [string match {*kit 'nokit'*} [dict get $run errors]]
} -result {2 0 1}

test char-cli-3 {PDK_ROOT unset} -body {
    set run [mast_run {PDK_ROOT {}} char -dev sg13_lv_nmos -L 0.5u]
    list [dict get $run code] [dict get $run build] [string match {*PDK_ROOT is not set*} [dict get $run errors]]
} -result {2 0 1}

test char-cli-4 {a length that does not parse} -body {
    set run [mast_run {} char -dev sg13_lv_nmos -L half]
    list [dict get $run code] [dict get $run build] [string match {*-L*half*} [dict get $run errors]]
} -result {2 0 1}

# a stand-in ngspice that fails, or ends well but leaves nothing to read
foreach {name script} {
    error {echo "Error: simulated failure"; exit 1}
    silent {echo "Note: Simulation executed from .control section"; exit 0}
} {
    test char-cli-ngspice-$name "ngspice run that goes wrong ($name) writes no table" -body {
        set tools [file join $scratch tools-$name]
        file mkdir $tools
        mast::write_file [file join $tools ngspice] "#!/bin/sh\n$script\n"
        file attributes [file join $tools ngspice] -permissions 0755
        set run [mast_run [list PATH $tools:$env(PATH)] char -dev sg13_lv_nmos -L 0.5u]
        list [dict get $run code] [string match {mast char: *} [dict get $run errors]] \
            [glob -nocomplain -directory [file join [dict get $run folder] build char] *.tsv]
    } -result {2 1 {}}
}

# one real characterisation

test char-run-1 {sg13_lv_nmos at L = 0.5u in every corner} -body {
    set build [file join $scratch real build]
    set run [mast_run [list MAST_BUILD $build] char -dev sg13_lv_nmos -L 0.5u -jobs 2]
    if {[dict get $run code] != 0} {error "mast char failed: [dict get $run errors]"}
    set env(MAST_BUILD) $build
    set vt [mast::char_vt sg13_lv_nmos 0.5u tt 27]
    set beta [mast::char_beta sg13_lv_nmos 0.5u tt 27]
    list [expr {$vt > 0.15 && $vt < 0.35}] [expr {$beta > 150e-6 && $beta < 500e-6}] \
        [expr {[mast::char_vt sg13_lv_nmos 0.5u ss 27] > [mast::char_vt sg13_lv_nmos 0.5u ff 27]}] \
        [expr {[mast::char_vt sg13_lv_nmos 0.5u tt -40] > [mast::char_vt sg13_lv_nmos 0.5u tt 125]}] \
        [lsort [glob -tails -directory [file join $build char runs sg13_lv_nmos_0.5u] *]]
} -cleanup {
    unset -nocomplain env(MAST_BUILD)
} -result {1 1 1 1 {ff fs sf ss tt}}

# at L = 8 um the lv nmos carries 100 nA x W/L already at vgs = 0 at ff and 125 C (about 132 nA
# for 125 nA), so vt_cc lies a few mV below the table and is found on the sweep below 0
test char-run-2 {sg13_lv_nmos at L = 8u, whose vt_cc at ff and 125 C lies below 0} -body {
    set build [file join $scratch long build]
    set run [mast_run [list MAST_BUILD $build] char -dev sg13_lv_nmos -L 8u -jobs 2]
    if {[dict get $run code] != 0} {error "mast char failed: [dict get $run errors]"}
    set env(MAST_BUILD) $build
    set table [mast::char_load sg13_lv_nmos 8u]
    set sweep [mast::char_group $table vgs ff 125]
    set reference [expr {100e-9 * 10 / 8}]
    set vt_cc [dict get [mast::char_group $table summary ff 125] vt_cc]
    list [lindex [dict get $sweep vgs] 0] [expr {[lindex [dict get $sweep id_per_w] 0] * 10e-6 > $reference}] \
        [expr {$vt_cc < 0 && $vt_cc > -0.02}] [expr {[dict get [mast::char_group $table summary tt 27] vt_cc] > 0.1}]
} -cleanup {
    unset -nocomplain env(MAST_BUILD)
} -result {0.000 1 1 1}

file delete -force $scratch
cleanupTests
