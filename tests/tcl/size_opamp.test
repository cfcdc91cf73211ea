# ==============================================================================
# size_opamp.test  Tests of the two-stage amplifier's equation sizer
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

set opamp_cases   [file join $::root tests cases size_opamp]
set opamp_targets [file join $::root designs opamp targets.tcl]
set opamp_omegm   [file join $::root bin omegm]
set opamp_out     [file join [makeDirectory size_opamp_out] opamp.params.tcl]
set opamp_guess   [file join [makeDirectory size_opamp_out] predicted.tsv]

# The sweep reads the tables of every finger width that make builds;
# without them these tests fail.
set omegm::gmid::output [file join $::root build gmid]

# ------------------------------------------------------------------------------
# Bad targets: each fails, names the file and writes nothing
# ------------------------------------------------------------------------------

foreach {name file pattern} {
    missing-file   no_such.targets.tcl        {*no_such.targets.tcl cannot be read*}
    unknown-key    unknown_key.targets.tcl    {*unknown_key.targets.tcl:37: unknown key 'pm_margin_deg'*}
    missing-key    missing_key.targets.tcl    {*missing_key.targets.tcl: key 'zero_min' is missing*}
    bad-number     bad_number.targets.tcl     {*bad_number.targets.tcl:11: 'cl_pf' has 'five', not a positive number*}
    unknown-corner unknown_corner.targets.tcl {*corner 'sf' has no passive corner*}
    unreachable    unreachable.targets.tcl    {*unreachable.targets.tcl: no sizing of the * tried meets the targets (the nearest misses current_ua)*}
} {
    test size-opamp-$name "fails on $file and writes no file" -body {
        file delete -force $opamp_out $opamp_guess
        set status [catch {exec tclsh $opamp_omegm size [file join $opamp_cases $file] \
            -o $opamp_out -p $opamp_guess} message]
        list $status [llength [glob -nocomplain [file dirname $opamp_out]/*]] [string match $pattern $message]
    } -result {1 0 1}
}

# ------------------------------------------------------------------------------
# Worst and best points, fed unequal values in both orders
# ------------------------------------------------------------------------------

# Stands in for the table figures: phase margin, zero ratio and the margin
# of M11 by corner from OPAMP_STUB; the stub's points carry their supply.
proc opamp_stub {t s corner point} {
    lassign [dict get $::opamp_stub $corner] margin zero headroom
    set vdd [dict get $point vdd]
    if {$vdd > 1.3} { set margin [expr {$margin - 1}] }
    if {$vdd < 1.1} { set headroom 10 }
    return [dict create pm_deg $margin zero_ratio $zero gbw_mhz [expr {7 + $vdd}] idd_ua [expr {40 + $vdd}] \
        offset_3sigma_mv [expr {$corner eq "tt" ? 1.2 : 9}] headroom [dict create M11 $headroom M4 99]]
}

proc opamp_judge_with {values} {
    set ::opamp_stub $values
    set points [dict create]
    foreach corner {tt ss ff} {
        foreach vdd {1.08 1.2 1.32} {
            dict set points "$corner $vdd" [dict create vdd $vdd]
        }
    }
    rename ::omegm::opamp::figures ::opamp_real_figures
    rename ::opamp_stub ::omegm::opamp::figures
    set status [catch {omegm::opamp::judge [omegm::opamp::read_targets $::opamp_targets] {} $points} result]
    rename ::omegm::opamp::figures ::opamp_stub
    rename ::opamp_real_figures ::omegm::opamp::figures
    return -code $status $result
}

foreach {name values} {
    ff-lowest {tt {75 0.9 95} ss {80 0.76 97} ff {66 1.0 91}}
    ss-lowest {tt {75 0.9 95} ss {66 1.0 91} ff {80 0.76 97}}
} {
    test size-opamp-judge-$name "worst figures over nine points, margins at the nominal supply ($name)" -body {
        set worst [opamp_judge_with $values]
        list [dict get $worst pm_deg] [dict get $worst zero_ratio] [dict get $worst headroom_mv] \
            [dict get $worst gbw_mhz] [dict get $worst gbw_high_mhz] [dict get $worst idd_ua] \
            [dict get $worst offset_3sigma_mv]
    } -result {65 0.76 91 8.08 8.32 41.32 1.2}
}

test size-opamp-better "least current wins, then the larger phase margin, in both orders" -body {
    set cheap [dict create worst [dict create idd_ua 38 pm_deg 66]]
    set dear  [dict create worst [dict create idd_ua 41 pm_deg 75]]
    set steady [dict create worst [dict create idd_ua 38 pm_deg 70]]
    list [omegm::opamp::better $cheap $dear] [omegm::opamp::better $dear $cheap] \
         [omegm::opamp::better $steady $cheap] [omegm::opamp::better $cheap $steady]
} -result {1 0 1 0}

test size-opamp-misses "a figure just past each target is a miss, one on it is not" -body {
    set t [omegm::opamp::read_targets $opamp_targets]
    set on [dict create gbw_mhz 7 gbw_high_mhz 9 pm_deg 67 zero_ratio 0.75 idd_ua 49 offset_3sigma_mv 1.5 \
        headroom_mv 90]
    set result [list [omegm::opamp::misses $t $on]]
    foreach {key past} {gbw_mhz 6.99 gbw_high_mhz 9.01 pm_deg 66.9 zero_ratio 0.749 idd_ua 49.01
                        offset_3sigma_mv 1.51 headroom_mv 89.9} {
        lappend result [omegm::opamp::misses $t [dict replace $on $key $past]]
    }
    set result
} -result {{} gbw gbw pm_deg zero_min current_ua offset_3sigma_mv headroom_mv}

# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------

# One pole below the crossing: |T| = gain / sqrt(1 + (f/p)^2), so at f = gain p
# the magnitude is 1/sqrt(1 + 1/gain^2), just under 1.
test size-opamp-loop-hand "loop magnitude of one pole and one zero by hand" -body {
    set one [omegm::opamp::loop_magnitude 1000.0 {1e3} {} 1e6]
    set two [omegm::opamp::loop_magnitude 10.0 {1e6} {2e6} 2e6]
    list [format %.9f $one] [format %.9f [expr {1.0 / sqrt(1 + 1e-6)}]] \
         [format %.6f $two] [format %.6f [expr {10.0 * sqrt(2.0) / sqrt(5.0)}]]
} -result {0.999999500 0.999999500 6.324555 6.324555}

set opamp_hand [dict create i1 3 tail_fingers 3 source_fingers 12 sink_fingers 11 out_fingers 3 mb5_l 1.15 \
    cc_side 39.7 cc_ff [expr {39.7 * 39.7 * 1.5}] rz_length 31.2 rz_ohm [expr {31.2 / 0.5 * 260}]]

# gm1/Cc, the zero 1/(2 pi Cc (Rz - 1/gm12)) and the branch currents at tt.
test size-opamp-figures-hand "Miller GBW, zero and current against hand figures" -body {
    set t [omegm::opamp::read_targets $opamp_targets]
    set point [omegm::opamp::solve $t $opamp_hand tt 1.2]
    set f [omegm::opamp::figures $t $opamp_hand tt $point]
    set p [dict get $point points]
    set pi [expr {acos(-1)}]
    set cc [expr {39.7 * 39.7 * 1.5e-15}]
    set miller [expr {[dict get $p M1 gm] * 1e-6 / (2 * $pi * $cc) / 1e6}]
    set zero [expr {1.0 / (2 * $pi * $cc * (31.2 / 0.5 * 260 - 1e6 / [dict get $p M12 gm])) / 1e6}]
    set current 2.0
    foreach name {MB3 MB5 MB6 M10 M11 M13} {
        set current [expr {$current + [dict get $p $name id]}]
    }
    list [expr {abs($miller / [dict get $f miller_mhz] - 1) < 1e-6}] \
         [expr {abs($zero / ([dict get $f zero_ratio] * [dict get $f miller_mhz]) - 1) < 1e-6}] \
         [expr {abs($current - [dict get $f idd_ua]) < 1e-9}] [expr {$current > 40 && $current < 50}]
} -result {1 1 1 1}

# VDS of M8 follows the copying diodes, and M11 and M4 share VSG of M12.
test size-opamp-stack-hand "the stacks' node sums hold at the quiescent point" -body {
    set t [omegm::opamp::read_targets $opamp_targets]
    set point [omegm::opamp::solve $t $opamp_hand ff 1.2]
    set p [dict get $point points]
    set vds8 [expr {[dict get $p MB8 vgs] + [dict get $p MB7 vgs] - [dict get $p M6 vgs]}]
    set vsg12 [expr {[dict get $p M11 vds] + [dict get $p M4 vds]}]
    list [expr {abs($vds8 - [dict get $p M8 vds]) < 1e-4}] [expr {abs($vsg12 - [dict get $p M12 vgs]) < 1e-4}]
} -result {1 1}

# The bisected MB5 balances the least margins of the folding sources and of
# the PMOS cascodes, and 0.1 um either side tips the balance each way.
test size-opamp-vcp-length "MB5's length balances the PMOS stack" -body {
    set t [omegm::opamp::read_targets $opamp_targets]
    set length [omegm::opamp::vcp_length $t $opamp_hand]
    set result {}
    foreach shift {0 -0.1 0.1} {
        lassign [omegm::opamp::pmos_split $t [dict replace $opamp_hand mb5_l [expr {$length + $shift}]]] sources cascodes
        lappend result [expr {$shift == 0 ? abs($sources - $cascodes) < 2.0 : ($sources > $cascodes) == ($shift > 0)}]
    }
    set result
} -result {1 1 1}

# ------------------------------------------------------------------------------
# The committed sizing
# ------------------------------------------------------------------------------

test size-opamp-committed "the sizer reproduces the committed params file" -body {
    exec tclsh $opamp_omegm size $opamp_targets -o $opamp_out -p $opamp_guess
    set files {}
    foreach path [list $opamp_out [file join $::root designs opamp opamp.params.tcl]] {
        set handle [open $path r]
        lappend files [read $handle]
        close $handle
    }
    expr {[lindex $files 0] eq [lindex $files 1]}
} -result 1
