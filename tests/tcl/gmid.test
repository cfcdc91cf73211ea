# ==============================================================================
# gmid.test  Tests of the device tables and their lookup
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

set gmid_cases [file join $::root tests cases gmid]
set gmid_good  [file join $gmid_cases good]
set gmid_fake  [file join $gmid_cases fake]
set gmid_omegm [file join $::root bin omegm]

# The built-table test reads build/gmid, which make builds before the tests,
# and fails when the tables are missing.

proc gmid_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc gmid_relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Returns 1 when every key of EXPECTED matches the looked-up point.
proc gmid_matches {point expected} {
    dict for {key value} $expected {
        if {![gmid_near [dict get $point $key] $value 1e-9]} {
            return "$key [dict get $point $key], not $value"
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Interpolation on the hand-made table
# ------------------------------------------------------------------------------

# gm/ID 16 lies midway between the rows at VGS 0.2 and 0.3 at both lengths,
# and L 4.065 um midway between 0.13 and 8 um, so every column is the mean of
# those four rows.
test gmid-midway "midway between two lengths and two gm/ID points" -body {
    set point [omegm::gmid::lookup tt sg13_lv_nmos 4.065 0.05 0 16 $gmid_good]
    gmid_matches $point {
        l 4.065 vds 0.05 vsb 0 gm_id 16 vgs 0.25 id_w 0.3025 gds_id 1.925
        vth 0.35 vdsat 0.145 cgg 13.15 cgs 6.575 cgd 0.7 cdb 0.325
    }
} -result 1

# At VDS 1.2 V gm/ID 16 lies a quarter of the way from 22 to 14, so that
# row is 0.25 of VGS 0.2 and 0.75 of VGS 0.3; VDS 0.625 V takes the mean.
test gmid-vds-midway "midway between two VDS values" -body {
    set point [omegm::gmid::lookup tt sg13_lv_nmos 0.13 0.625 0 16 $gmid_good]
    gmid_matches $point {vgs 0.2625 id_w 1.05 gds_id 2.075 cgs 0.7125 cgd 0.3}
} -result 1

# The peak of gm/ID lies at the second VGS row at L 0.13 um and VDS 0.05 V,
# at the first at L 8 um and VDS 1.2 V, and at both equal first rows at
# L 0.13 um and VDS 1.2 V, where the later one counts.
test gmid-peak-second "gm/ID is read above its peak, not on the leakage side" -body {
    set point [omegm::gmid::lookup tt sg13_lv_nmos 0.13 0.05 0 19 $gmid_good]
    gmid_matches $point {vgs 0.2125 id_w 0.2125}
} -result 1

test gmid-peak-first "gm/ID below a peak at the first VGS row" -body {
    set point [omegm::gmid::lookup tt sg13_lv_nmos 8 1.2 0 25.5 $gmid_good]
    gmid_matches $point {vgs 0.15 id_w 0.011}
} -result 1

test gmid-peak-first-above "gm/ID just above a peak at the first VGS row fails" -body {
    list [catch {omegm::gmid::lookup tt sg13_lv_nmos 8 1.2 0 26.001 $gmid_good} message] \
        [string match {*outside the reachable 7 to 26 per V*} $message]
} -result {1 1}

test gmid-peak-tie "gm/ID at two equal peak rows reads the later one" -body {
    set point [omegm::gmid::lookup tt sg13_lv_nmos 0.13 1.2 0 22 $gmid_good]
    gmid_matches $point {vgs 0.2 id_w 0.2}
} -result 1

test gmid-vgs-midway "lookup at a VGS midway between two rows" -body {
    set point [omegm::gmid::lookup_vgs tt sg13_lv_nmos 0.13 0.05 0 0.25 $gmid_good]
    gmid_matches $point {gm_id 16 id_w 0.55 vdsat 0.14}
} -result 1

# ------------------------------------------------------------------------------
# Table edges: just outside fails, just inside passes
# ------------------------------------------------------------------------------

# The table holds L 0.13 and 8 um, VDS 0.05 and 1.2 V, VSB 0 V and VGS 0.1 to
# 0.4 V; at L 0.13 um and VDS 0.05 V gm/ID reaches 6 to 20 per V.
foreach {name by length drain bulk value pattern} {
    l-below      lookup      0.1299  0.05    0       16      {*L 0.1299 um outside the table's 0.13 to 8 um*}
    l-low        lookup      0.1301  0.05    0       16      {}
    l-above      lookup      8.0001  0.05    0       16      {*L 8.0001 um outside*}
    l-high       lookup      7.9999  0.05    0       16      {}
    vds-below    lookup      0.13    0.0499  0       16      {*VDS 0.0499 V outside the table's 0.05 to 1.2 V*}
    vds-low      lookup      0.13    0.0501  0       16      {}
    vds-above    lookup      0.13    1.2001  0       16      {*VDS 1.2001 V outside*}
    vds-high     lookup      0.13    1.1999  0       16      {}
    gmid-above   lookup      0.13    0.05    0       20.001  {*gm/ID 20.001 outside the reachable 6 to 20 per V*}
    gmid-high    lookup      0.13    0.05    0       19.999  {}
    gmid-below   lookup      0.13    0.05    0       5.999   {*gm/ID 5.999 outside the reachable 6 to 20 per V*}
    gmid-low     lookup      0.13    0.05    0       6.001   {}
    vgs-below    lookup_vgs  0.13    0.05    0       0.0999  {*VGS 0.0999 V outside the table's 0.1 to 0.4 V*}
    vgs-low      lookup_vgs  0.13    0.05    0       0.1001  {}
    vgs-above    lookup_vgs  0.13    0.05    0       0.4001  {*VGS 0.4001 V outside*}
    vgs-high     lookup_vgs  0.13    0.05    0       0.3999  {}
    vsb-off-grid lookup      0.13    0.05    0.2     16      {*VSB 0.2 V is not a table value*}
    l-not-number lookup      1um     0.05    0       16      {*L '1um' is not a number*}
} {
    set expect [expr {$pattern eq "" ? "passes" : "fails"}]
    test gmid-edge-$name "$by at L $length, VDS $drain, VSB $bulk, $value $expect" -body {
        set status [catch {omegm::gmid::$by tt sg13_lv_nmos $length $drain $bulk $value $gmid_good} result]
        if {$pattern eq ""} {
            set key [expr {$by eq "lookup" ? "gm_id" : "vgs"}]
            list $status [gmid_near [dict get $result $key] $value 1e-9]
        } else {
            list $status [string match $pattern $result]
        }
    } -result [expr {$pattern eq "" ? {0 1} : {1 1}}]
}

# ------------------------------------------------------------------------------
# Bad tables and names
# ------------------------------------------------------------------------------

foreach {name folder corner device pattern} {
    unknown-corner  good       nokit  sg13_lv_nmos  {*unknown corner 'nokit'*}
    unknown-device  good       tt     nokit_nmos    {*unknown device 'nokit_nmos'*}
    missing-table   good       ss     sg13_lv_nmos  {*ss/sg13_lv_nmos.tsv cannot be read*}
    garbled         garbled    tt     sg13_lv_nmos  {*sg13_lv_nmos.tsv:8: '2uA' is not a number*}
    nan             nan        tt     sg13_lv_nmos  {*sg13_lv_nmos.tsv:12: 'nan' is not a number*}
    malformed       malformed  tt     sg13_lv_nmos  {*'0.2.2' in the sweep at VSB, VDS, L = 0 0.05 0.13 is not a number*}
    short           short      tt     sg13_lv_nmos  {*other VGS points than the first (short or garbled table)*}
    wrong-header    header     tt     sg13_lv_nmos  {*sg13_lv_nmos.tsv:1: header is not the sg13_lv_nmos header*}
} {
    test gmid-bad-$name "a lookup in $folder/$corner/$device fails" -body {
        set status [catch {omegm::gmid::lookup $corner $device 1 0.3 0 16 [file join $gmid_cases $folder]} message]
        list $status [string match $pattern $message]
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Command against a stand-in ngspice
# ------------------------------------------------------------------------------

# Runs omegm gmid for tt NMOS with the stand-in in MODE over a stale table;
# returns the exit status, the lines of the table left (0 for none), whether
# a partial table is left, and the message.
proc gmid_fake_run {mode} {
    global gmid_fake gmid_omegm
    set output [makeDirectory gmid_fake_[pid]_$mode]
    file mkdir [file join $output tt]
    set table [file join $output tt sg13_lv_nmos.tsv]
    set handle [open $table w]
    puts $handle stale
    close $handle
    set status [catch {
        exec env FAKE_NGSPICE=$mode PATH=$gmid_fake:$::env(PATH) \
            tclsh $gmid_omegm gmid -corner tt -device sg13_lv_nmos -o $output
    } message]
    set rows 0
    if {[file exists $table]} {
        set handle [open $table r]
        set rows [llength [split [string trim [read $handle]] \n]]
        close $handle
    }
    return [list $status $rows [file exists $table.partial] $message]
}

test gmid-command-good "the stand-in's complete output gives a full table" -body {
    lrange [gmid_fake_run good] 0 2
} -result [list 0 [expr {1 + 13 * 12 * 2 * 133}] 0]

foreach {mode pattern} {
    fail     {*tt sg13_lv_nmos: ngspice failed (exit status 1)*}
    silent   {*ngspice wrote no *sweep_1.dat*}
    nan      {*sweep_1.dat (VDS 0.05 V, VSB 0 V): row 133 holds 'nan'*}
    missing  {*sweep_1.dat (VDS 0.05 V, VSB 0 V) lacks 1 quantities*}
    short    {*has 132 gate steps, not 133*}
} {
    test gmid-command-$mode "a run with '$mode' output fails and leaves no table" -body {
        lassign [gmid_fake_run $mode] status rows partial message
        list $status $rows $partial [string match $pattern $message]
    } -result {1 0 0 1}
}

foreach {name arguments pattern} {
    corner  {-corner nokit}       {*unknown corner 'nokit'*}
    device  {-device nokit_nmos}  {*unknown device 'nokit_nmos'*}
    jobs    {-jobs 0}             {*-jobs takes a whole number of at least 1*}
    usage   {-jobs}               {*usage: omegm netlist*}
} {
    test gmid-command-bad-$name "omegm gmid $arguments fails" -body {
        set status [catch {exec tclsh $gmid_omegm gmid {*}$arguments -o [makeDirectory gmid_bad_[pid]]} message]
        list $status [string match $pattern $message]
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Table against a second simulation (kit models, one length)
# ------------------------------------------------------------------------------

# The check decks take finite differences of the terminal current over 2 mV
# and capacitances from AC terminal currents at 1 MHz, at L = 1 um,
# |VGS| = 0.5 V, |VDS| = 0.3 V, |VSB| = 0.2 V.
set gmid_mini [makeDirectory gmid_mini_[pid]]
set gmid_mini_status [catch {
    omegm::gmid::build tt {sg13_lv_nmos sg13_lv_pmos} $gmid_mini 2 {1} {0.05 0.3} {0 0.2}
} gmid_mini_message]

proc gmid_check_deck {device} {
    global gmid_cases
    set folder [makeDirectory gmid_check_[pid]_$device]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b [file join $gmid_cases check_$device.sp] 2>@1} output]
    cd $here
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

foreach {device short} {sg13_lv_nmos nmos sg13_lv_pmos pmos} {
    test gmid-second-sim-$short "$device table against finite differences and AC currents" -body {
        if {$gmid_mini_status} {
            error $gmid_mini_message
        }
        set figures [gmid_check_deck $short]
        set point [omegm::gmid::lookup_vgs tt $device 1 0.3 0.2 0.5 $gmid_mini]
        set current [expr {[dict get $point id_w] * 5e-6}]
        list [dict get $figures status] \
            [gmid_relative $current [dict get $figures id_a] 0.001] \
            [gmid_relative [expr {$current * [dict get $point gm_id]}] [dict get $figures gm_s] 0.01] \
            [gmid_relative [expr {$current * [dict get $point gds_id]}] [dict get $figures gds_s] 0.01] \
            [gmid_relative [expr {[dict get $point cgg] * 5e-15}] [dict get $figures cgg_f] 0.01] \
            [gmid_relative [expr {[dict get $point cgs] * 5e-15}] [dict get $figures cgs_f] 0.01] \
            [gmid_relative [expr {[dict get $point cgd] * 5e-15}] [dict get $figures cgd_f] 0.01] \
            [gmid_relative [expr {([dict get $point cgd] + [dict get $point cdb]) * 5e-15}] [dict get $figures cdd_f] 0.01]
    } -result {0 1 1 1 1 1 1 1}

    # VTH against the extrapolation of ID from its steepest point at VDS
    # 0.05 V, the body effect's sign and size, and VDSAT in strong inversion
    # against (VGS - VTH) / n with n from the peak of gm/ID.
    test gmid-hand-vth-$short "$device VTH and VDSAT against hand calculations" -body {
        if {$gmid_mini_status} {
            error $gmid_mini_message
        }
        set results {}
        foreach bulk {0 0.2} {
            set rows [omegm::gmid::sweep tt $device 1 0.05 $bulk $gmid_mini]
            set steepest 0
            for {set index 1} {$index < [llength $rows] - 1} {incr index} {
                set slope [expr {([lindex $rows $index+1 4] - [lindex $rows $index-1 4]) / 0.02}]
                if {$slope > $steepest} {
                    set steepest $slope
                    set row [lindex $rows $index]
                }
            }
            set extrapolated($bulk) [expr {[lindex $row 3] - [lindex $row 4] / $steepest - 0.025}]
            set model($bulk) [lindex $row 7]
            lappend results [gmid_relative $model($bulk) $extrapolated($bulk) 0.2]
        }
        set shift [expr {$model(0.2) - $model(0)}]
        lappend results [expr {$shift > 0}] \
            [gmid_relative $shift [expr {$extrapolated(0.2) - $extrapolated(0)}] 0.25]

        set rows [omegm::gmid::sweep tt $device 1 0.3 0 $gmid_mini]
        set peak [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 5}]]
        set slope_factor [expr {1.0 / (0.025865 * $peak)}]
        set point [omegm::gmid::lookup_vgs tt $device 1 0.3 0 0.7 $gmid_mini]
        lappend results [gmid_relative [dict get $point vdsat] \
            [expr {(0.7 - [dict get $point vth]) / $slope_factor}] 0.1]
    } -result {1 1 1 1 1}
}

# ------------------------------------------------------------------------------
# Built tables against the kit notes
# ------------------------------------------------------------------------------

# Kit notes, section 2 (Devices): sg13_lv_nmos at tt, L 1 um, VDS 0.3 V and
# gm/ID 11.6 has gm/gds 23. A missing table fails this test.
test gmid-built-gain "built tt NMOS table gives gm/gds 23 within 10 %" -body {
    set point [omegm::gmid::lookup tt sg13_lv_nmos 1 0.3 0 11.6 [file join $::root build gmid]]
    set gain [expr {[dict get $point gm_id] / [dict get $point gds_id]}]
    gmid_relative $gain 23.0 0.1
} -result 1
