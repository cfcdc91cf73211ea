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

# The sweep reads the wide and the narrow tables that make builds; without
# them these tests fail.
set omegm::gmid::output [file join $::root build gmid]

# ------------------------------------------------------------------------------
# Bad targets: each fails, names the file and writes nothing
# ------------------------------------------------------------------------------

foreach {name file pattern} {
    missing-file   no_such.targets.tcl        {*no_such.targets.tcl cannot be read*}
    unknown-key    unknown_key.targets.tcl    {*unknown_key.targets.tcl:36: unknown key 'pm_margin_deg'*}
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

# Stands in for the table figures: phase margin and zero ratio by corner
# and supply, from OPAMP_STUB.
proc opamp_stub {t s corner vdd} {
    lassign [dict get $::opamp_stub $corner] margin zero
    if {$vdd > 1.3} { set margin [expr {$margin - 1}] }
    return [dict create pm_deg $margin zero_ratio $zero gbw_mhz 7 idd_ua 40 offset_3sigma_mv 1.2 \
        headroom [dict create M11 [expr {$corner eq "tt" ? 85 : 60}] M4 90 M6 95 M8 99 M5 88]]
}

proc opamp_judge_with {values} {
    set ::opamp_stub $values
    rename ::omegm::opamp::figures ::opamp_real_figures
    rename ::opamp_stub ::omegm::opamp::figures
    set status [catch {omegm::opamp::judge [omegm::opamp::read_targets $::opamp_targets] {}} result]
    rename ::omegm::opamp::figures ::opamp_stub
    rename ::opamp_real_figures ::omegm::opamp::figures
    return -code $status $result
}

foreach {name values} {
    ff-lowest {tt {75 0.9} ss {80 0.76} ff {66 1.0}}
    ss-lowest {tt {75 0.9} ss {66 1.0} ff {80 0.76}}
} {
    test size-opamp-judge-$name "worst phase margin and zero over nine points, headroom at tt ($name)" -body {
        set worst [opamp_judge_with $values]
        list [dict get $worst pm_deg] [dict get $worst zero_ratio] [dict get $worst headroom_mv]
    } -result {65 0.76 85}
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
    set on [dict create gbw_mhz 6 pm_deg 70 zero_ratio 0.75 idd_ua 41 offset_3sigma_mv 1.5 headroom_mv 80]
    set result [list [omegm::opamp::misses $t $on]]
    foreach {key past} {gbw_mhz 5.99 gbw_mhz 8.01 pm_deg 69.9 zero_ratio 0.749 idd_ua 41.01
                        offset_3sigma_mv 1.51 headroom_mv 79.9} {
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

# gm1/Cc, the zero 1/(2 pi Cc (Rz - 1/gm12)) and the branch currents at tt.
test size-opamp-figures-hand "Miller GBW, zero and current against hand figures" -body {
    set t [omegm::opamp::read_targets $opamp_targets]
    set s [omegm::opamp::sizing $t 3 6 11 5 6]
    set f [omegm::opamp::figures $t $s tt 1.2]
    set pi [expr {acos(-1)}]
    set pair [omegm::size::device tt nmos 3 120 3 [format %.2f [expr {1.2 - [dict get $f vsd11] - 0.6 + 0.3}]] 0.2]
    set out  [omegm::size::device tt pmos 0.5 25 22 0.60 0]
    set cc   [expr {[dict get $s cc_ff] * 1e-15}]
    set miller [expr {[dict get $pair gm] * 1e-6 / (2 * $pi * $cc) / 1e6}]
    set zero [expr {1.0 / (2 * $pi * $cc * ([dict get $s rz_ohm] - 1e6 / [dict get $out gm])) / 1e6}]
    list [expr {abs($miller / [dict get $f miller_mhz] - 1) < 1e-6}] \
         [expr {abs($zero / ([dict get $f zero_ratio] * [dict get $f miller_mhz]) - 1) < 1e-6}] \
         [dict get $f idd_ua]
} -result {1 1 41.0}

# The bias length carries the asked current in the narrow table, and a
# current no length can carry fails.
test size-opamp-narrow-length "narrow bias length against its own table point" -body {
    set length [omegm::opamp::narrow_length sg13_lv_nmos 0.3 0.6 2.0]
    set point [omegm::gmid::lookup_vgs tt sg13_lv_nmos $length 0.3 0 0.6 "$omegm::gmid::output\_w0.3"]
    list [expr {abs([dict get $point id_w] * 0.3 / 2.0 - 1) < 0.01}] \
         [catch {omegm::opamp::narrow_length sg13_lv_nmos 0.3 0.72 0.01}]
} -result {1 1}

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
