# ==============================================================================
# stack.tcl  Quiescent point of the folded-cascode amplifiers
# ==============================================================================

namespace eval omegm::stack {
    # Finger widths of the table sets, um, and their folders' suffixes. The
    # current per width at equal bias grows with the finger: in weak
    # inversion a 20 um NMOS finger carries twice what a 5 um one does. It
    # grows about linearly above 1 um, so each device reads the two sets
    # around its finger and blends them linearly in the width.
    variable finger_sets {0.3 _w0.3 1 _w1 2 _w2 5 {} 10 _w10 20 _w20}

    # Body effect: VSB between the tables' 0 and 0.2 V, and past 0.2 V, is
    # blended in sqrt(phi + VSB), which follows the threshold's own law.
    variable phi         0.8
    variable grid        0.2

    # the tables' VDS span, V
    variable drain_low   0.05
    variable drain_high  1.2

    # most passes of the fixed-point loop, which ends once no node moves
    # by 0.1 mV
    variable passes      12

    variable kit {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable cache
    array set cache {}
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# A device as the solver needs it: kind, length, total width and fingers.
proc omegm::stack::device {kind length width fingers} {
    dict create kind $kind l $length w $width nf $fingers finger [expr {double($width) / $fingers}]
}

# The two table folders around FINGER and the share of the wider one.
proc omegm::stack::folders {finger} {
    variable finger_sets
    set base   [string trimright $omegm::gmid::output /]
    set widths [dict keys $finger_sets]
    if {$finger < [lindex $widths 0] - 1e-9 || $finger > [lindex $widths end] + 1e-9} {
        error "finger of $finger um outside the tables' [lindex $widths 0] to [lindex $widths end] um"
    }
    foreach width $widths {
        if {abs($finger - $width) <= 1e-9} {
            set folder $base[dict get $finger_sets $width]
            return [list $folder $folder 0.0]
        }
    }
    foreach narrow [lrange $widths 0 end-1] wide [lrange $widths 1 end] {
        if {$finger < $wide} {
            set share [expr {($finger - $narrow) / ($wide - $narrow)}]
            return [list $base[dict get $finger_sets $narrow] $base[dict get $finger_sets $wide] $share]
        }
    }
}

# Share of the 0.2 V table in a blend at VSB.
proc omegm::stack::body_share {vsb} {
    variable phi
    variable grid
    if {$vsb < 0} {
        set vsb 0.0
    }
    return [expr {(sqrt($phi + $vsb) - sqrt($phi)) / (sqrt($phi + $grid) - sqrt($phi))}]
}

proc omegm::stack::clamp_drain {vds} {
    variable drain_low
    variable drain_high
    return [expr {min(max($vds, $drain_low), $drain_high)}]
}

proc omegm::stack::blend {low high share} {
    if {$share == 0.0} {
        return $low
    }
    set result [dict create]
    dict for {key value} $low {
        dict set result $key [expr {$value + ([dict get $high $key] - $value) * $share}]
    }
    return $result
}

# The same with the current per width blended in its logarithm, as at a
# fixed gate voltage a threshold shift moves the current exponentially.
proc omegm::stack::blend_current {low high share} {
    set result [blend $low $high $share]
    if {$share != 0.0} {
        set a [dict get $low id_w]
        set b [dict get $high id_w]
        dict set result id_w [expr {exp(log($a) + (log($b) - log($a)) * $share)}]
    }
    return $result
}

# The table VSB values a point at VSB needs: the 0.2 V one only off 0 V.
proc omegm::stack::bulks {vsb} {
    variable grid
    expr {$vsb > 0.0 ? [list 0 $grid] : [list 0]}
}

# Point at a gate voltage: the table row at VGS, VDS and VSB, scaled to the
# device: id in uA, gm and gds in uS, capacitances in fF.
proc omegm::stack::at_gate {corner device vgs vds vsb} {
    variable kit
    variable grid
    set model [dict get $kit [dict get $device kind]]
    set drain [clamp_drain $vds]
    lassign [folders [dict get $device finger]] narrow wide share
    set rows {}
    foreach folder [expr {$narrow eq $wide ? [list $narrow] : [list $narrow $wide]}] {
        set points {}
        foreach bulk [bulks $vsb] {
            lappend points [omegm::gmid::lookup_vgs $corner $model [dict get $device l] $drain $bulk $vgs $folder]
        }
        lappend rows [blend_current [lindex $points 0] [lindex $points end] [body_share $vsb]]
    }
    return [scaled $device [blend_current [lindex $rows 0] [lindex $rows end] $share] $vgs $vds $vsb]
}

proc omegm::stack::scaled {device row vgs vds vsb} {
    set width [dict get $device w]
    set id    [expr {[dict get $row id_w] * $width}]
    set point [dict create w $width l [dict get $device l] vgs $vgs vds $vds vsb $vsb id $id vdsat [dict get $row vdsat] vth [dict get $row vth] \
        gm_id [dict get $row gm_id] gm [expr {[dict get $row gm_id] * $id}] gds [expr {[dict get $row gds_id] * $id}]]
    foreach key {cgg cgs cgd cdb} {
        dict set point $key [expr {[dict get $row $key] * $width}]
    }
    return $point
}

# Gate sweep at a table VSB and a table VDS, rising in current; cached,
# because every point of a sizing returns to the same sweeps.
proc omegm::stack::sweep {corner device drain bulk folder} {
    variable kit
    variable cache
    set model  [dict get $kit [dict get $device kind]]
    set length [dict get $device l]
    set key [list $corner $model $length $drain $bulk $folder]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set rows {}
    for {set step 5} {$step <= 132} {incr step} {
        set gate  [expr {$step * 0.01}]
        set point [omegm::gmid::lookup_vgs $corner $model $length $drain $bulk $gate $folder]
        if {[llength $rows] == 0 || [dict get $point id_w] > [dict get [lindex $rows end] id_w]} {
            lappend rows $point
        }
    }
    set cache($key) $rows
    return $rows
}

# The table VDS values around VDS and the share of the upper one.
proc omegm::stack::drain_span {corner device folder vds} {
    variable kit
    set path   [omegm::gmid::table $folder $corner [dict get $kit [dict get $device kind]]]
    set drains [dict get $omegm::gmid::loaded($path) drains]
    set vds    [clamp_drain $vds]
    foreach lower [lrange $drains 0 end-1] upper [lrange $drains 1 end] {
        if {$vds <= $upper + 1e-12} {
            return [list $lower $upper [expr {max(0.0, ($vds - $lower) / ($upper - $lower))}]]
        }
    }
    return [list [lindex $drains end-1] [lindex $drains end] 1.0]
}

# Table row carrying DENSITY (uA/um) in one sweep, interpolated in the
# logarithm of the current.
proc omegm::stack::row_at {rows density where} {
    set low  [dict get [lindex $rows 0] id_w]
    set high [dict get [lindex $rows end] id_w]
    if {$density < $low || $density > $high} {
        error "$where carries [format %.4g $density] uA/um, outside the table's [format %.3g $low] to [format %.3g $high] uA/um"
    }
    set below 0
    set index [expr {[llength $rows] - 1}]
    while {$index - $below > 1} {
        set middle [expr {($below + $index) / 2}]
        if {[dict get [lindex $rows $middle] id_w] >= $density} {
            set index $middle
        } else {
            set below $middle
        }
    }
    set upper [lindex $rows $index]
    set lower [lindex $rows $index-1]
    set share [expr {(log($density) - log([dict get $lower id_w])) / (log([dict get $upper id_w]) - log([dict get $lower id_w]))}]
    return [blend $lower $upper $share]
}

# Point at a drain current (uA): the gate voltage that carries it.
proc omegm::stack::at_current {corner device current vds vsb {name device}} {
    variable grid
    set density [expr {double($current) / [dict get $device w]}]
    set where "$name ([dict get $device kind] [dict get $device w]/[dict get $device l] um) at $corner"
    set body [body_share $vsb]
    lassign [folders [dict get $device finger]] narrow wide share
    set rows {}
    foreach folder [expr {$narrow eq $wide ? [list $narrow] : [list $narrow $wide]}] {
        lassign [drain_span $corner $device $folder $vds] lower upper part
        if {$part >= 1.0} {
            set lower $upper
            set part  0.0
        }
        set drains {}
        foreach drain [expr {$part > 0.0 ? [list $lower $upper] : [list $lower]}] {
            set points {}
            foreach bulk [bulks $vsb] {
                lappend points [row_at [sweep $corner $device $drain $bulk $folder] $density $where]
            }
            lappend drains [blend [lindex $points 0] [lindex $points end] $body]
        }
        lappend rows [blend [lindex $drains 0] [lindex $drains end] $part]
    }
    set row [blend [lindex $rows 0] [lindex $rows end] $share]
    return [scaled $device $row [dict get $row vgs] $vds $vsb]
}

# A diode: VDS equals VGS, found from a first guess of VGS.
proc omegm::stack::diode {corner device current vsb {name device} {vgs 0.4}} {
    for {set pass 0} {$pass < 3} {incr pass} {
        set point [at_current $corner $device $current $vgs $vsb $name]
        set vgs [dict get $point vgs]
    }
    return [dict replace $point vds $vgs]
}

# ------------------------------------------------------------------------------
# Quiescent point
# ------------------------------------------------------------------------------

# Nodes, currents and device points of the folded-cascode stage, with the
# common-source output stage when DEVICES holds M12 and M13, as a follower
# at VCM with its output at VOUT. Voltages in V, currents in uA; the PMOS
# values are magnitudes. The mirror runs as a diode M7 at X, and the gate
# of the output cascode M6 sits on the diodes MB7 over MB8.
proc omegm::stack::solve {corner vdd vcm vout reference devices} {
    variable passes
    set two_stage [dict exists $devices M12]
    foreach name {M1 M2 M3 M4 M6 M7 M8 M9 M10 M11 MB1 MB2 MB3 MB4 MB5 MB6 MB7 MB8} {
        if {![dict exists $devices $name]} {
            error "the quiescent point needs device $name"
        }
    }

    # reference
    set mb1 [diode $corner [dict get $devices MB1] $reference 0 MB1]
    set vgn [dict get $mb1 vgs]

    # starting guesses
    set vsg_p 0.45
    set vtail 0.3
    set vf1   [expr {$vdd - 0.25}]
    set vf2   $vf1
    set vcp   [expr {$vdd - 0.65}]
    set vcn   0.6
    set vn2   0.3
    set vx    0.4
    set vnb   0.35
    set vo1   $vout

    set nodes {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        # folding-source gate
        set mb2   [at_gate $corner [dict get $devices MB2] $vgn [expr {$vdd - $vsg_p}] 0]
        set mb3   [diode $corner [dict get $devices MB3] [dict get $mb2 id] 0 MB3 $vsg_p]
        set vsg_p [dict get $mb3 vgs]

        # tail and pair
        set m9    [at_gate $corner [dict get $devices M9] $vgn $vtail 0]
        set i1    [expr {[dict get $m9 id] / 2.0}]
        set m1    [at_current $corner [dict get $devices M1] $i1 [expr {$vf1 - $vtail}] $vtail M1]
        set m2    [at_current $corner [dict get $devices M2] $i1 [expr {$vf2 - $vtail}] $vtail M2]
        set vtail [expr {$vcm - [dict get $m1 vgs]}]

        # folding sources and the cascode branches
        set m10 [at_gate $corner [dict get $devices M10] $vsg_p [expr {$vdd - $vf1}] 0]
        set m11 [at_gate $corner [dict get $devices M11] $vsg_p [expr {$vdd - $vf2}] 0]
        set ib3 [expr {[dict get $m10 id] - $i1}]
        set ib4 [expr {[dict get $m11 id] - $i1}]
        if {$ib3 <= 0 || $ib4 <= 0} {
            error "the folding sources carry less than the pair at $corner, $vdd V"
        }

        # PMOS cascode gate
        set mb4 [at_gate $corner [dict get $devices MB4] $vgn $vcp 0]
        set mb5 [diode $corner [dict get $devices MB5] [dict get $mb4 id] 0 MB5 [expr {$vdd - $vcp}]]
        set vcp [expr {$vdd - [dict get $mb5 vgs]}]

        # output stage
        if {$two_stage} {
            set m13 [at_gate $corner [dict get $devices M13] $vgn $vout 0]
            set m12 [at_current $corner [dict get $devices M12] [dict get $m13 id] [expr {$vdd - $vout}] 0 M12]
            set vo1 [expr {$vdd - [dict get $m12 vgs]}]
        }

        # mirror diode and PMOS cascodes
        set m7  [diode $corner [dict get $devices M7] $ib3 0 M7 $vx]
        set vx  [dict get $m7 vgs]
        set m3  [at_current $corner [dict get $devices M3] $ib3 [expr {$vf1 - $vx}] [expr {$vdd - $vf1}] M3]
        set m4  [at_current $corner [dict get $devices M4] $ib4 [expr {$vf2 - $vo1}] [expr {$vdd - $vf2}] M4]
        set vf1 [expr {$vcp + [dict get $m3 vgs]}]
        set vf2 [expr {$vcp + [dict get $m4 vgs]}]

        # NMOS cascode gate
        set mb6 [at_gate $corner [dict get $devices MB6] $vsg_p [expr {$vdd - $vcn}] 0]
        set mb8 [diode $corner [dict get $devices MB8] [dict get $mb6 id] 0 MB8 $vnb]
        set vnb [dict get $mb8 vgs]
        set mb7 [diode $corner [dict get $devices MB7] [dict get $mb6 id] $vnb MB7 [expr {$vcn - $vnb}]]
        set vcn [expr {[dict get $mb8 vgs] + [dict get $mb7 vgs]}]

        # output cascode, carrying the right branch
        set m6  [at_current $corner [dict get $devices M6] $ib4 [expr {$vo1 - $vn2}] $vn2 M6]
        set vn2 [expr {$vcn - [dict get $m6 vgs]}]

        # settled when no node moves by 0.1 mV
        set moved [list $vsg_p $vtail $vf1 $vf2 $vcp $vcn $vn2 $vx $vo1]
        if {$nodes ne "" && [tcl::mathfunc::max {*}[lmap a $moved b $nodes {expr {abs($a - $b)}}]] < 1e-4} {
            break
        }
        set nodes $moved
    }

    # final points at the solved nodes
    set m8 [at_gate $corner [dict get $devices M8] $vx $vn2 0]
    set points [dict create MB1 $mb1 MB2 $mb2 MB3 $mb3 MB4 $mb4 MB5 $mb5 MB6 $mb6 MB7 $mb7 MB8 $mb8 \
        M1 $m1 M2 $m2 M3 $m3 M4 $m4 M6 $m6 M7 $m7 M8 $m8 M9 $m9 M10 $m10 M11 $m11]
    set supply [expr {$reference + [dict get $mb3 id] + [dict get $mb5 id] + [dict get $mb6 id] \
        + [dict get $m10 id] + [dict get $m11 id]}]
    if {$two_stage} {
        dict set points M12 $m12
        dict set points M13 $m13
        set supply [expr {$supply + [dict get $m13 id]}]
    }
    set nodes [dict create IBIAS $vgn VBP [expr {$vdd - $vsg_p}] VCP $vcp VCN $vcn NB [dict get $mb8 vgs] \
        TAIL $vtail F1 $vf1 F2 $vf2 X $vx N2 $vn2 O1 $vo1 OUT $vout]
    return [dict create nodes $nodes points $points idd_ua $supply i1 $i1 ib $ib4 \
        if [dict get $m11 id] vsd11 [expr {$vdd - $vf2}] vsd4 [expr {$vf2 - $vo1}] vds8 $vn2 \
        vds6 [expr {$vo1 - $vn2}] o1_v $vo1]
}

# VDS less VDSAT of every device that is not a diode, mV.
proc omegm::stack::margins {point} {
    set result [dict create]
    dict for {name device} [dict get $point points] {
        if {$name in {MB1 MB3 MB5 MB7 MB8 M7}} {
            continue
        }
        dict set result $name [expr {([dict get $device vds] - [dict get $device vdsat]) * 1e3}]
    }
    return $result
}

# Devices of a params-style list: name kind w l nf ...
proc omegm::stack::devices {rows} {
    set result [dict create]
    foreach row $rows {
        lassign $row name kind width length fingers
        dict set result $name [device $kind $length $width $fingers]
    }
    return $result
}
