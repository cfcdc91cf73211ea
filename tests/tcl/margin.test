# ==============================================================================
# margin.test  Tests of the margin bench of omegm
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

set margin_cases [file join $::root tests cases margin_bench]
set twin_cases   [file join $::root tests cases margin]
set margin_work  [makeDirectory margin_work]

proc twin_devices {{params twin.params.tcl}} {
    global twin_cases margin_cases
    set path [file join $twin_cases $params]
    if {![file exists $path]} {
        set path [file join $margin_cases $params]
    }
    set devices {}
    foreach {name device} [dict get [omegm::params::read $path] devices] {
        if {[dict get $device kind] in {nmos pmos}} {
            dict set devices $name $device
        }
    }
    return $devices
}

proc twin_assign {netlist {params twin.params.tcl}} {
    global margin_cases twin_cases
    set path [file join $margin_cases $netlist]
    if {![file exists $path]} {
        set path [file join $twin_cases $netlist]
    }
    return [omegm::margin::assign [twin_devices $params] [omegm::margin::read_netlist $path twin]]
}

# Runs the bench on a netlist of the twin cell; returns status and output.
proc twin_bench {netlist args} {
    global margin_cases twin_cases margin_work
    set path [file join $margin_cases $netlist]
    if {![file exists $path]} {
        set path [file join $twin_cases $netlist]
    }
    set work [file join $margin_work [file rootname $netlist]]
    set status [catch {exec tclsh [file join $::root bin omegm] margin [file join $twin_cases twin.params.tcl] \
        -circuit [file join $twin_cases twin_op.sp] -netlist $path -header [file join $margin_cases header_tt.sp] \
        -work $work {*}$args} output]
    return [list $status $output]
}

proc figures {output} {
    set result {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

# ------------------------------------------------------------------------------
# Devices to fingers
# ------------------------------------------------------------------------------

test margin-assign-schematic "finds each device of the schematic as one instance" -body {
    twin_assign twin.spice
} -result {MA xma MB xmb MP xmp MD xmd MC xmc}

test margin-assign-fingers "finds renamed fingers with drain and source in either order, and skips a dummy" -body {
    twin_assign twin_fingers.spice
} -result {MA {x0 x1} MB {x2 x3} MP {x4 x5} MD x6 MC x7}

test margin-missing-finger "fails when a device has fewer fingers than its params" -body {
    twin_assign twin_missing_finger.spice
} -returnCodes error -result {device MB found with 1 of its 2 fingers in the netlist}

test margin-stray "fails on a finger that no device of the params has" -body {
    twin_assign twin_stray.spice
} -returnCodes error -match glob -result {instance x11 (sg13_lv_nmos d out g na s vss b vss, *) matches no device of the params}

test margin-length "fails on a finger of another length" -body {
    twin_assign twin_short.spice
} -returnCodes error -match glob -result {instance x7 (*l 0.5 um) matches no device of the params}

test margin-alike "fails when two devices of the params share nets and sizes" -body {
    twin_assign twin_fingers.spice twin_alike.params.tcl
} -returnCodes error -match glob -result {instance x0 * matches devices MA, MA2 alike}

test margin-garbled "fails on a net after a parameter" -body {
    twin_assign twin_garbled.spice
} -returnCodes error -match glob -result {*garbled instance line, a net after a parameter: X12 BIAS w=2u*}

test margin-bad-size "fails on a width that is no length" -body {
    twin_assign twin_bad_size.spice
} -returnCodes error -match glob -result {*size '2uu' is not a length*}

test margin-no-cell "fails when the netlist lacks the block's subcircuit" -body {
    twin_assign other_cell.spice
} -returnCodes error -match glob -result {netlist * holds no subcircuit twin}

test margin-no-netlist "fails on a missing netlist" -body {
    twin_assign absent.spice
} -returnCodes error -match glob -result {netlist * not found}

# ------------------------------------------------------------------------------
# Log and least margin
# ------------------------------------------------------------------------------

set twin_probes {x0 sg13_lv_nmos x1 sg13_lv_nmos}

proc twin_log {vds0 vdss0 vds1 vdss1} {
    return [join [list \
        "@n.xdut.x0.nsg13_lv_nmos\[vds\] = $vds0" "@n.xdut.x0.nsg13_lv_nmos\[vdss\] = $vdss0" \
        "@n.xdut.x1.nsg13_lv_nmos\[vds\] = $vds1" "@n.xdut.x1.nsg13_lv_nmos\[vdss\] = $vdss1"] \n]
}

test margin-least-finger-first "takes the least finger when it is first" -body {
    set values [omegm::margin::read_log [twin_log 0.279 0.2 0.281 0.2] $twin_probes]
    format %.3f [dict get [omegm::margin::judge MA {MA {x0 x1}} $values] MA]
} -result 79.000

test margin-least-finger-last "takes the least finger when it is last" -body {
    set values [omegm::margin::read_log [twin_log 0.281 0.2 0.279 0.2] $twin_probes]
    format %.3f [dict get [omegm::margin::judge MA {MA {x0 x1}} $values] MA]
} -result 79.000

test margin-pmos-sense "reads a PMOS's negative VDS and VDSAT by magnitude" -body {
    set values [omegm::margin::read_log [twin_log -0.30 -0.21 -0.30 -0.19] $twin_probes]
    format %.3f [dict get [omegm::margin::judge MP {MP {x0 x1}} $values] MP]
} -result 90.000

test margin-log-missing "fails when a probe is not in the log" -body {
    omegm::margin::read_log [lindex [split [twin_log 0.3 0.2 0.3 0.2] \n] 0] $twin_probes
} -returnCodes error -match glob -result {the log holds 0 values of @n.xdut.x0.nsg13_lv_nmos\[vdss\], not one}

test margin-log-twice "fails when a probe is printed twice" -body {
    omegm::margin::read_log "[twin_log 0.3 0.2 0.3 0.2]\n[twin_log 0.3 0.2 0.3 0.2]" $twin_probes
} -returnCodes error -match glob -result {the log holds 2 values of *}

test margin-log-nan "fails on a value that is not a number" -body {
    omegm::margin::read_log [twin_log nan 0.2 0.3 0.2] $twin_probes
} -returnCodes error -match glob -result {the log gives @n.xdut.x0.nsg13_lv_nmos\[vds\] as 'nan', not a number}

test margin-log-range "takes a value just under 1 kV and fails one just over it" -body {
    set good [omegm::margin::read_log [twin_log 999 0.2 0.3 0.2] $twin_probes]
    list [dict get $good "x0 vds"] [catch {omegm::margin::read_log [twin_log 1001 0.2 0.3 0.2] $twin_probes} message] $message
} -result {999 1 {the log gives @n.xdut.x0.nsg13_lv_nmos[vds] as '1001', not a voltage}}

test margin-log-error "fails on an error line of ngspice" -body {
    omegm::margin::read_log "Error: no such vector\n[twin_log 0.3 0.2 0.3 0.2]" $twin_probes
} -returnCodes error -result {ngspice: Error: no such vector}

# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

test margin-bench-fingers "gives the same margins on the split fingers as on the schematic" -body {
    lassign [twin_bench twin.spice -exempt MB] status schematic
    lassign [twin_bench twin_fingers.spice -exempt MB] status_fingers fingers
    set schematic [figures $schematic]
    set fingers   [figures $fingers]
    set worst 0.0
    dict for {name value} $schematic {
        set worst [expr {max($worst, abs($value - [dict get $fingers $name]))}]
    }
    list $status $status_fingers [lsort [dict keys $schematic]] [expr {$worst < 0.05}] \
        [expr {[dict get $schematic margin_mv] == min([dict get $schematic margin_ma_mv], \
                   [dict get $schematic margin_mp_mv], [dict get $schematic margin_mc_mv])}]
} -result {0 0 {margin_ma_mv margin_mc_mv margin_mp_mv margin_mv} 1 1}

test margin-bench-exempt-unknown "fails when an exempt device is not in the params" -body {
    twin_bench twin.spice -exempt MX
} -match glob -result {1 {*exempt device MX is no MOS device of*}}

test margin-bench-missing-finger "prints no figure when a finger is missing" -body {
    twin_bench twin_missing_finger.spice
} -match glob -result {1 {*device MB found with 1 of its 2 fingers*}}

test margin-bench-no-header "fails without a header" -body {
    global margin_cases twin_cases
    set status [catch {exec env -u SIGNOFF_HEADER tclsh [file join $::root bin omegm] margin \
        [file join $twin_cases twin.params.tcl] -circuit [file join $twin_cases twin_op.sp] \
        -netlist [file join $twin_cases twin.spice] -work [file join $::margin_work none]} output]
    list $status [string match "*no header given*" $output]
} -result {1 1}

