# ==============================================================================
# size.test  Tests of the OTA equation sizer
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

set cases   [file join $::root tests cases size]
set targets [file join $::root designs ota targets.tcl]
set tables  [file join $::root build gmid]
set omegm   [file join $::root bin omegm]
set sized   [file join [makeDirectory size_out] ota.params.tcl]
set guessed [file join [makeDirectory size_out] predicted.tsv]

# The sweep and the hand checks read the device tables that make builds;
# without them those tests fail.
set omegm::gmid::output $tables

test size-tables "the device tables of ss, tt and ff are built (make gmid)" -body {
    set missing {}
    foreach corner {tt ss ff} {
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            if {![file readable [file join $tables $corner $device.tsv]]} {
                lappend missing $corner/$device
            }
        }
    }
    set missing
} -result {}

# ------------------------------------------------------------------------------
# Bad targets: each fails, names the file and writes nothing
# ------------------------------------------------------------------------------

proc run_size {file} {
    global omegm sized guessed tables
    file delete -force $sized $guessed
    set status [catch {exec tclsh $omegm size $file -o $sized -p $guessed -tables $tables} message]
    set left [glob -nocomplain [file dirname $sized]/*]
    return [list $status [llength $left] $message]
}

foreach {name file pattern} {
    missing-file   no_such.targets.tcl        {*no_such.targets.tcl cannot be read*}
    unknown-key    unknown_key.targets.tcl    {*unknown_key.targets.tcl:30: unknown key 'gain_margin_db'*}
    bad-number     bad_number.targets.tcl     {*bad_number.targets.tcl:29: 'gain_db' has '6l.5', not a positive number*}
    missing-key    missing_key.targets.tcl    {*missing_key.targets.tcl: key 'pm_deg' is missing*}
    doubled-key    doubled_key.targets.tcl    {*doubled_key.targets.tcl:12: key 'cl_pf' given twice*}
    garbled        garbled.targets.tcl        {*garbled.targets.tcl:16: garbled line*}
    other-block    other_block.targets.tcl    {*sizes the blocks ota and opamp, not 'decay'*}
    unknown-corner unknown_corner.targets.tcl {*corner 'nokit' has no device table*}
} {
    test size-$name "fails on $file and writes no file" -body {
        lassign [run_size [file join $cases $file]] status left message
        list $status $left [string match $pattern $message]
    } -result {1 0 1}
}

test size-unreachable "targets that no point meets fail and leave older files untouched" -body {
    foreach path [list $sized $guessed] {
        set handle [open $path w]
        puts $handle "older"
        close $handle
    }
    set status [catch {exec tclsh $omegm size [file join $cases unreachable.targets.tcl] \
        -o $sized -p $guessed -tables $tables} message]
    set handle [open $sized r]
    set kept [string trim [read $handle]]
    close $handle
    list $status [string match {*unreachable.targets.tcl: no sizing of the * tried meets the targets (the nearest misses gain_db)*} $message] \
        $kept [llength [glob -nocomplain [file dirname $sized]/*.partial]]
} -result {1 1 older 0}

# ------------------------------------------------------------------------------
# Worst and best points, fed unequal values in both orders
# ------------------------------------------------------------------------------

# Stands in for the table figures: gain and GBW by corner from STUB_VALUES,
# the faults' copies 3 dB and 40 % lower.
proc stub_figures {t s corner point {scale 1.0} {shrink 1.0}} {
    lassign [dict get $::stub_values $corner] gain unity
    if {$scale != 1.0} { set gain [expr {$gain - 3}] }
    if {$shrink != 1.0} { set unity [expr {$unity * 0.6}] }
    return [dict create gain_db $gain gbw_mhz $unity pm_deg 80 idd_ua 20 offset_3sigma_mv 3]
}

# Points whose only held device M8 keeps MARGIN mV at the nominal supply
# of each corner in MARGINS, and 200 mV at the lowest.
proc stub_points {margins} {
    set points [dict create]
    dict for {corner margin} $margins {
        dict set points "$corner 1.08" [dict create points [dict create M8 {vds 0.4 vdsat 0.2}]]
        dict set points "$corner 1.2" [dict create points [dict create M8 \
            [dict create vds [expr {0.2 + $margin / 1e3}] vdsat 0.2]]]
    }
    return $points
}

proc judge_with {values margins} {
    set ::stub_values $values
    rename ::omegm::size::figures ::real_figures
    rename ::stub_figures ::omegm::size::figures
    set status [catch {omegm::size::judge [omegm::size::read_targets $::targets] {} [stub_points $margins]} result]
    rename ::omegm::size::figures ::stub_figures
    rename ::real_figures ::omegm::size::figures
    return -code $status $result
}

foreach {name values margins} {
    ss-lowest {tt {62 2.6} ss {61 2.5} ff {63 2.7}} {tt 95 ss 85 ff 99}
    ff-lowest {tt {62 2.6} ss {63 2.7} ff {61 2.5}} {tt 95 ss 99 ff 85}
} {
    test size-judge-$name "worst gain, GBW and margin over the corners, highest fault figures ($name)" -body {
        set worst [judge_with $values $margins]
        list [dict get $worst gain_db] [dict get $worst gbw_mhz] [dict get $worst half_gain_db] \
            [format %.2f [dict get $worst quarter_gbw_mhz]] [format %.1f [dict get $worst headroom_mv]]
    } -result {61 2.5 60 1.62 85.0}
}

test size-better "widest swing wins, then the least current, then the larger gain, in both orders" -body {
    set wide  [dict create worst [dict create swing_v 0.40 idd_ua 24 gain_db 61]]
    set cheap [dict create worst [dict create swing_v 0.30 idd_ua 20 gain_db 61]]
    set dear  [dict create worst [dict create swing_v 0.30 idd_ua 22 gain_db 64]]
    set high  [dict create worst [dict create swing_v 0.30 idd_ua 20 gain_db 62]]
    list [omegm::size::better $wide $cheap] [omegm::size::better $cheap $wide] \
         [omegm::size::better $cheap $dear] [omegm::size::better $dear $cheap] \
         [omegm::size::better $high $cheap] [omegm::size::better $cheap $high]
} -result {1 0 1 0 1 0}

test size-misses "a figure just past each target is a miss, one on it is not" -body {
    set t [omegm::size::read_targets $targets]
    set on [dict create gain_db 62.2 gbw_mhz 2.6 pm_deg 65 half_gain_db 59.8 quarter_gbw_mhz 1.95 \
        idd_ua 30 offset_3sigma_mv 4.0 headroom_mv 90]
    set result [list [omegm::size::misses $t $on]]
    foreach {key past} {gain_db 62.19 gbw_mhz 2.599 pm_deg 64.9 half_gain_db 59.81 quarter_gbw_mhz 1.951
                        idd_ua 30.01 offset_3sigma_mv 4.01 headroom_mv 89.9} {
        lappend result [omegm::size::misses $t [dict replace $on $key $past]]
    }
    set result
} -result {{} gain_db gbw_mhz pm_deg half_gain_db quarter_gbw_mhz current_ua offset_3sigma_mv headroom_mv}

# ------------------------------------------------------------------------------
# Quiescent point: tables, blends and table edges
# ------------------------------------------------------------------------------

test size-finger-sets "a finger reads the two table sets around it, an exact one only its own" -body {
    set base [string trimright $omegm::gmid::output /]
    set result {}
    foreach finger {7.5 2 0.3 20 1.5} {
        lassign [omegm::stack::folders $finger] narrow wide share
        lappend result [string map [list $base T] $narrow] [string map [list $base T] $wide] [format %.3f $share]
    }
    lappend result [catch {omegm::stack::folders 0.2}] [catch {omegm::stack::folders 21}]
} -result {T T_w10 0.500 T_w2 T_w2 0.000 T_w0.3 T_w0.3 0.000 T_w20 T_w20 0.000 T_w1 T_w2 0.500 1 1}

# The body effect follows sqrt(phi + VSB) with phi 0.8 V: 0 V reads the 0 V
# table alone, 0.2 V the 0.2 V one, and 0.4 V lies past it by
# (sqrt(1.2) - sqrt(0.8)) / (1 - sqrt(0.8)) = 1.904069, worked by hand.
test size-body-share "VSB blend share against the square-root law by hand" -body {
    list [omegm::stack::body_share 0] [format %.6f [omegm::stack::body_share 0.2]] \
         [format %.6f [omegm::stack::body_share 0.4]] [omegm::stack::body_share -0.1]
} -result {0.0 1.000000 1.904069 0.0}

test size-density-edge "a current density just past the table's ends fails, just inside passes" -body {
    set device [omegm::stack::device nmos 2 10 2]
    set rows [omegm::stack::sweep tt $device 0.2 0 [string trimright $omegm::gmid::output /]]
    set low  [dict get [lindex $rows 0] id_w]
    set high [dict get [lindex $rows end] id_w]
    list [catch {omegm::stack::at_current tt $device [expr {$low * 10 * 1.001}] 0.2 0}] \
         [catch {omegm::stack::at_current tt $device [expr {$high * 10 * 0.999}] 0.2 0}] \
         [catch {omegm::stack::at_current tt $device [expr {$low * 10 * 0.999}] 0.2 0}] \
         [catch {omegm::stack::at_current tt $device [expr {$high * 10 * 1.001}] 0.2 0}]
} -result {0 0 1 1}

# A current found from a gate voltage gives that gate voltage back: within
# 0.2 mV on one VSB table, within 1 mV between the two, where the gate
# blends the current's logarithm and the inversion the gate voltage.
test size-gate-current "at_current inverts at_gate" -body {
    set device [omegm::stack::device pmos 4 72 6]
    set result {}
    foreach {vsb limit} {0 2e-4 0.1 1e-3} {
        set forward [omegm::stack::at_gate ss $device 0.42 0.27 $vsb]
        set back [omegm::stack::at_current ss $device [dict get $forward id] 0.27 $vsb]
        lappend result [expr {abs([dict get $back vgs] - 0.42) < $limit}]
    }
    set result
} -result {1 1}

# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

# The pair's sigma by hand: 5.5 mV um over the root of 16 x 2 um2 for VT,
# and 0.71 % um over the same root times ID/gm = 1/20 V for the current factor.
test size-pair-sigma "pair sigma against a hand calculation" -body {
    set vt   [expr {5.5 / sqrt(32)}]
    set beta [expr {0.0071 / sqrt(32) * 0.05 * 1000}]
    set hand [expr {sqrt($vt * $vt + $beta * $beta)}]
    set sigma [omegm::size::pair_sigma nmos 16 2 4 80]
    list [format %.4f $hand] [format %.4f $sigma]
} -result {0.9743 0.9743}

set hand_sizing [dict create i1 4 tail_fingers 4 source_fingers 12 pair_finger 2 mirror_fingers 6 \
    mirror_finger 2 l_ncas 2 l_mirror 6 vsd11 0.24 mb5_l 2.74]

# GBW by hand from the pair's gm and the output node's capacitance.
test size-gbw-hand "GBW equals gm1 over 2 pi times the output capacitance" -body {
    set t [omegm::size::read_targets $targets]
    set point [omegm::size::solve $t $hand_sizing tt 1.2]
    set f [omegm::size::figures $t $hand_sizing tt $point]
    set p [dict get $point points]
    set farad [expr {5e-12 + 1e-15 * ([dict get $p M4 cdb] + [dict get $p M4 cgd] + [dict get $p M6 cdb] + [dict get $p M6 cgd])}]
    set hand [expr {[dict get $p M1 gm] * 1e-6 / (2 * acos(-1) * $farad) / 1e6}]
    expr {abs($hand / [dict get $f gbw_mhz] - 1) < 1e-6}
} -result 1

# Current by hand: the reference, MB3, MB5 and MB6 and the two folding
# sources, each as the quiescent point has it.
test size-current-hand "supply current equals the folding and reference branches" -body {
    set t [omegm::size::read_targets $targets]
    set point [omegm::size::solve $t $hand_sizing tt 1.2]
    set p [dict get $point points]
    set hand 2.0
    foreach name {MB3 MB5 MB6 M10 M11} {
        set hand [expr {$hand + [dict get $p $name id]}]
    }
    list [expr {abs($hand - [dict get $point idd_ua]) < 1e-9}] [expr {$hand > 20 && $hand < 26}]
} -result {1 1}

# VDS of M8 equals the two copying diodes less VGS of M6, and VSD of the
# PMOS cascode what VSD of the folding source leaves of VDD - VOUT.
test size-stack-hand "the stacks' node sums hold at the quiescent point" -body {
    set t [omegm::size::read_targets $targets]
    set point [omegm::size::solve $t $hand_sizing ss 1.2]
    set p [dict get $point points]
    set vds8 [expr {[dict get $p MB8 vgs] + [dict get $p MB7 vgs] - [dict get $p M6 vgs]}]
    set vsd4 [expr {1.2 - 0.6 - [dict get $p M11 vds]}]
    list [expr {abs($vds8 - [dict get $p M8 vds]) < 1e-4}] [expr {abs($vsd4 - [dict get $p M4 vds]) < 1e-4}]
} -result {1 1}

# ------------------------------------------------------------------------------
# The committed sizing
# ------------------------------------------------------------------------------

test size-committed "the sizer reproduces the committed params file" -body {
    exec tclsh $omegm size $targets -o $sized -p $guessed -tables $tables
    set files {}
    foreach path [list $sized [file join $::root designs ota ota.params.tcl]] {
        set handle [open $path r]
        lappend files [read $handle]
        close $handle
    }
    expr {[lindex $files 0] eq [lindex $files 1]}
} -result 1
