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
    unknown-key    unknown_key.targets.tcl    {*unknown_key.targets.tcl:28: unknown key 'gain_margin_db'*}
    bad-number     bad_number.targets.tcl     {*bad_number.targets.tcl:27: 'gain_db' has '6l.5', not a positive number*}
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
proc stub_figures {t s corner vdd {scale 1.0} {shrink 1.0}} {
    lassign [dict get $::stub_values $corner] gain unity
    if {$scale != 1.0} { set gain [expr {$gain - 3}] }
    if {$shrink != 1.0} { set unity [expr {$unity * 0.6}] }
    return [dict create gain_db $gain gbw_mhz $unity pm_deg 80 idd_ua 20 offset_3sigma_mv 3 \
        headroom [dict create M8 [expr {$corner eq "ss" ? 85 : 95}]]]
}

proc judge_with {values} {
    set ::stub_values $values
    rename ::omegm::size::figures ::real_figures
    rename ::stub_figures ::omegm::size::figures
    set status [catch {omegm::size::judge [omegm::size::read_targets $::targets] {}} result]
    rename ::omegm::size::figures ::stub_figures
    rename ::real_figures ::omegm::size::figures
    return -code $status $result
}

foreach {name values} {
    ss-lowest {tt {62 2.6} ss {61 2.5} ff {63 2.7}}
    ff-lowest {tt {62 2.6} ss {63 2.7} ff {61 2.5}}
} {
    test size-judge-$name "worst gain and GBW over the corners, highest fault figures ($name)" -body {
        set worst [judge_with $values]
        list [dict get $worst gain_db] [dict get $worst gbw_mhz] [dict get $worst half_gain_db] \
            [format %.2f [dict get $worst quarter_gbw_mhz]] [dict get $worst headroom_mv]
    } -result {61 2.5 60 1.62 95}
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
    set on [dict create gain_db 62.5 gbw_mhz 2.6 pm_deg 65 half_gain_db 61 quarter_gbw_mhz 1.9 \
        idd_ua 30 offset_3sigma_mv 4.0 headroom_mv 80]
    set result [list [omegm::size::misses $t $on]]
    foreach {key past} {gain_db 62.49 gbw_mhz 2.599 pm_deg 64.9 half_gain_db 61.01 quarter_gbw_mhz 1.901
                        idd_ua 30.01 offset_3sigma_mv 4.01 headroom_mv 79.9} {
        lappend result [omegm::size::misses $t [dict replace $on $key $past]]
    }
    set result
} -result {{} gain_db gbw_mhz pm_deg half_gain_db quarter_gbw_mhz current_ua offset_3sigma_mv headroom_mv}

# ------------------------------------------------------------------------------
# Table edges and hand calculations
# ------------------------------------------------------------------------------

test size-density-edge "a current density just past the table's ends fails, just inside passes" -body {
    set rows [omegm::size::curve tt nmos 2 0.2 0]
    set low  [dict get [lindex $rows 0] id_w]
    set high [dict get [lindex $rows end] id_w]
    list [catch {omegm::size::device tt nmos 2 10 [expr {$low * 10 * 1.001}] 0.2 0}] \
         [catch {omegm::size::device tt nmos 2 10 [expr {$high * 10 * 0.999}] 0.2 0}] \
         [catch {omegm::size::device tt nmos 2 10 [expr {$low * 10 * 0.999}] 0.2 0}] \
         [catch {omegm::size::device tt nmos 2 10 [expr {$high * 10 * 1.001}] 0.2 0}]
} -result {0 0 1 1}

# The pair's sigma by hand: 5.5 mV um over the root of 16 x 2 um2 for VT,
# and 0.71 % um over the same root times ID/gm = 1/20 V for the current factor.
test size-pair-sigma "pair sigma against a hand calculation" -body {
    set vt   [expr {5.5 / sqrt(32)}]
    set beta [expr {0.0071 / sqrt(32) * 0.05 * 1000}]
    set hand [expr {sqrt($vt * $vt + $beta * $beta)}]
    set sigma [omegm::size::pair_sigma nmos 16 2 4 80]
    list [format %.4f $hand] [format %.4f $sigma]
} -result {0.9743 0.9743}

# GBW by hand from the pair's gm and the output node's capacitance.
test size-gbw-hand "GBW equals gm1 over 2 pi times the output capacitance" -body {
    set t [omegm::size::read_targets $targets]
    set s [omegm::size::sizing $t 4 6 2 4 0.22 0.26 2 4 2]
    set f [omegm::size::figures $t $s tt 1.2]
    set pair [omegm::size::device tt nmos 2 16 4 [expr {1.2 - 0.26 - 0.6 + 0.35}] 0.2]
    set pcas [omegm::size::device tt pmos 2 16 2 [expr {1.2 - 0.6 - 0.26}] 0.2]
    set ncas [omegm::size::device tt nmos 4 8 2 [expr {0.6 - 0.22}] 0.2]
    set farad [expr {5e-12 + 1e-15 * ([dict get $pcas cdb] + [dict get $pcas cgd] + [dict get $ncas cdb] + [dict get $ncas cgd])}]
    set hand [expr {[dict get $pair gm] * 1e-6 / (2 * acos(-1) * $farad) / 1e6}]
    expr {abs($hand / [dict get $f gbw_mhz] - 1) < 1e-6}
} -result 1

# Current by hand: two folding sources of 6 fingers at 1 uA and four
# reference branches of 2 uA.
test size-current-hand "supply current equals the folding and reference branches" -body {
    set t [omegm::size::read_targets $targets]
    set f [omegm::size::figures $t [omegm::size::sizing $t 4 6 2 4] tt 1.2]
    dict get $f idd_ua
} -result 20.0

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
