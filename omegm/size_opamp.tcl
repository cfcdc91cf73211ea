# ==============================================================================
# size_opamp.tcl  Equation sizer of the two-stage amplifier
# ==============================================================================

namespace eval omegm::opamp {
    variable number_keys {
        cl_pf ibias_ua vdd_min vdd_nom vdd_max vcm gbw_min_mhz gbw_max_mhz pm_deg
        zero_min current_ua offset_3sigma_mv headroom_mv fold_wiring_ff node_wiring_ff
        l_pair l_tail l_source l_pcas l_ncas l_mirror l_out l_sink l_vcp
        finger_pair finger_tail finger_source finger_pcas finger_ncas finger_mirror
        finger_out finger_sink finger_vcp pair_fingers pcas_fingers ncas_fingers mirror_fingers
        reference_fingers rz_width
    }
    variable list_keys {pair_current_ua source_fingers sink_fingers out_fingers gbw_aim_mhz}
    variable word_keys {block corners}

    # passives: rppd sheet resistance, ohm/sq, and cap_cmim, fF/um2, with the
    # corner factors of cornerRES and cornerCAP
    variable sheet_ohm  260
    variable cap_ff_um2 1.5
    variable spread {tt {res 1.0 cap 1.0} ss {res 1.1 cap 1.1} ff {res 0.9 cap 0.9}}

    # stacked devices, whose VDS and VDSAT the prediction file carries
    variable stacked {M1 M2 M3 M4 M6 M8 M9 M10 M11 M12 M13 MB2 MB4 MB6}

    # lengths searched for the PMOS cascode bias diode MB5, um
    variable vcp_lengths {0.3 8.0}
}

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

proc omegm::opamp::read_targets {path} {
    variable number_keys
    variable list_keys
    variable word_keys
    set targets [omegm::size::read_keyed $path $number_keys $list_keys $word_keys]
    if {[dict get $targets block] ne "opamp"} {
        error "$path: the two-stage sizer sizes block opamp, not '[dict get $targets block]'"
    }
    foreach corner [dict get $targets corners] {
        if {$corner ni {tt ss ff}} {
            error "$path: corner '$corner' has no passive corner (known: tt ss ff)"
        }
    }
    return $targets
}

proc omegm::opamp::supplies {t} {
    list [dict get $t vdd_min] [dict get $t vdd_nom] [dict get $t vdd_max]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Rows of name, kind, width, length, fingers, drain, gate, source and bulk.
# The mirror's input device M7 is a diode at X, and the gate of the output
# cascode M6 sits on MB7 over MB8, drawn as M6 and M7, so that VDS of M8
# follows VGS of M7.
proc omegm::opamp::rows {t s} {
    set ft  [dict get $t finger_tail]
    set fs  [dict get $t finger_source]
    set w1  [expr {[dict get $t pair_fingers] * [dict get $t finger_pair]}]
    set w4  [expr {[dict get $t pcas_fingers] * [dict get $t finger_pcas]}]
    set w6  [expr {[dict get $t ncas_fingers] * [dict get $t finger_ncas]}]
    set w8  [expr {[dict get $t mirror_fingers] * [dict get $t finger_mirror]}]
    set nf9 [dict get $s tail_fingers]
    set nfr [dict get $t reference_fingers]
    list \
        [list M1  nmos $w1 [dict get $t l_pair] [dict get $t pair_fingers] F1 INN TAIL VSS] \
        [list M2  nmos $w1 [dict get $t l_pair] [dict get $t pair_fingers] F2 INP TAIL VSS] \
        [list M10 pmos [expr {[dict get $s source_fingers] * $fs}] [dict get $t l_source] [dict get $s source_fingers] F1 VBP VDD VDD] \
        [list M11 pmos [expr {[dict get $s source_fingers] * $fs}] [dict get $t l_source] [dict get $s source_fingers] F2 VBP VDD VDD] \
        [list M3  pmos $w4 [dict get $t l_pcas] [dict get $t pcas_fingers] X VCP F1 VDD] \
        [list M4  pmos $w4 [dict get $t l_pcas] [dict get $t pcas_fingers] O1 VCP F2 VDD] \
        [list M6  nmos $w6 [dict get $t l_ncas] [dict get $t ncas_fingers] O1 VCN N2 VSS] \
        [list M7  nmos $w8 [dict get $t l_mirror] [dict get $t mirror_fingers] X X VSS VSS] \
        [list M8  nmos $w8 [dict get $t l_mirror] [dict get $t mirror_fingers] N2 X VSS VSS] \
        [list M9  nmos [expr {$nf9 * $ft}] [dict get $t l_tail] $nf9 TAIL IBIAS VSS VSS] \
        [list M12 pmos [expr {[dict get $s out_fingers] * [dict get $t finger_out]}] [dict get $t l_out] [dict get $s out_fingers] OUT O1 VDD VDD] \
        [list M13 nmos [expr {[dict get $s sink_fingers] * [dict get $t finger_sink]}] [dict get $t l_sink] [dict get $s sink_fingers] OUT IBIAS VSS VSS] \
        [list MB1 nmos $ft [dict get $t l_tail] 1 IBIAS IBIAS VSS VSS] \
        [list MB2 nmos $ft [dict get $t l_tail] 1 VBP IBIAS VSS VSS] \
        [list MB3 pmos [expr {$nfr * $fs}] [dict get $t l_source] $nfr VBP VBP VDD VDD] \
        [list MB4 nmos $ft [dict get $t l_vcp] 1 VCP IBIAS VSS VSS] \
        [list MB5 pmos [dict get $t finger_vcp] [dict get $s mb5_l] 1 VCP VCP VDD VDD] \
        [list MB6 pmos [expr {$nfr * $fs}] [dict get $t l_source] $nfr VCN VBP VDD VDD] \
        [list MB7 nmos $w6 [dict get $t l_ncas] [dict get $t ncas_fingers] VCN VCN NB VSS] \
        [list MB8 nmos $w8 [dict get $t l_mirror] [dict get $t mirror_fingers] NB NB VSS VSS]
}

proc omegm::opamp::devices {t s} {
    omegm::stack::devices [omegm::opamp::rows $t $s]
}

# ------------------------------------------------------------------------------
# Quiescent points
# ------------------------------------------------------------------------------

proc omegm::opamp::solve {t s corner vdd} {
    omegm::stack::solve $corner $vdd [dict get $t vcm] [dict get $t vcm] [dict get $t ibias_ua] \
        [omegm::opamp::devices $t $s]
}

# Points of every corner and supply, keyed "CORNER VDD".
proc omegm::opamp::solve_all {t s} {
    set points [dict create]
    foreach corner [dict get $t corners] {
        foreach vdd [omegm::opamp::supplies $t] {
            dict set points "$corner $vdd" [omegm::opamp::solve $t $s $corner $vdd]
        }
    }
    return $points
}

# Least margin of the folding sources and of the PMOS cascodes over the
# corners at the nominal supply, mV.
proc omegm::opamp::pmos_split {t s} {
    set sources Inf
    set cascodes Inf
    foreach corner [dict get $t corners] {
        set margins [omegm::stack::margins [omegm::opamp::solve $t $s $corner [dict get $t vdd_nom]]]
        set sources  [expr {min($sources, [dict get $margins M10], [dict get $margins M11])}]
        set cascodes [expr {min($cascodes, [dict get $margins M3], [dict get $margins M4])}]
    }
    list $sources $cascodes
}

# MB5 sets VCP, which splits VSG of M12 between the folding sources and the
# PMOS cascodes. A longer MB5 gives the sources more, so its length is
# bisected until both keep the same least margin over the corners. A length
# at which MB5 cannot carry its current counts as too long.
proc omegm::opamp::vcp_length {t s} {
    variable vcp_lengths
    lassign $vcp_lengths low high
    if {[catch {omegm::opamp::pmos_split $t [dict replace $s mb5_l $low]} split]} {
        error "MB5 of $low um cannot carry its current"
    }
    lassign $split sources cascodes
    if {$sources >= $cascodes} {
        return $low
    }
    for {set step 0} {$step < 14} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {![catch {omegm::opamp::pmos_split $t [dict replace $s mb5_l $middle]} split]
            && [lindex $split 0] < [lindex $split 1]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {round(100.0 * ($low + $high) / 2.0) / 100.0}]
}

# ------------------------------------------------------------------------------
# Figures of one sizing
# ------------------------------------------------------------------------------

proc omegm::opamp::loop_magnitude {gain poles zeros frequency} {
    set magnitude $gain
    foreach pole $poles {
        set magnitude [expr {$magnitude / hypot(1.0, $frequency / $pole)}]
    }
    foreach zero $zeros {
        set magnitude [expr {$magnitude * hypot(1.0, $frequency / $zero)}]
    }
    return $magnitude
}

proc omegm::opamp::degrees {ratio} {
    return [expr {atan($ratio) * 180.0 / acos(-1)}]
}

# Small-signal figures of sizing S at its quiescent POINT; currents in uA,
# gm in uS, C in fF.
proc omegm::opamp::figures {t s corner point} {
    variable spread
    set pi  [expr {acos(-1)}]
    set res [dict get $spread $corner res]
    set cap [dict get $spread $corner cap]
    set p   [dict get $point points]
    foreach {role name} {pair M1 source M11 pcas M4 ncas M6 diode M7 mirror M8 out M12 sink M13 cascode M3} {
        set $role [dict get $p $name]
    }

    # DC gain, alone and into 100 kohm
    set rn [expr {(1.0 + [dict get $ncas gm] / [dict get $ncas gds]) / [dict get $mirror gds]}]
    set rp [expr {(1.0 + [dict get $pcas gm] / [dict get $pcas gds]) / ([dict get $pair gds] + [dict get $source gds])}]
    set first [expr {[dict get $pair gm] * $rn * $rp / ($rn + $rp)}]
    set gout  [expr {[dict get $out gds] + [dict get $sink gds]}]
    set gain  [expr {$first * [dict get $out gm] / $gout}]
    set loaded [expr {$first * [dict get $out gm] / ($gout + 10.0)}]

    # poles and zero, Hz
    set cc  [expr {[dict get $s cc_ff] * $cap}]
    set rz  [expr {[dict get $s rz_ohm] * $res}]
    set c1  [expr {[dict get $out cgs] + [dict get $pcas cdb] + [dict get $pcas cgd] + [dict get $ncas cdb] \
        + [dict get $ncas cgd] + [dict get $t node_wiring_ff]}]
    set c2  [expr {[dict get $t cl_pf] * 1e3 + [dict get $out cdb] + [dict get $sink cdb]}]
    set gm2 [expr {[dict get $out gm] * 1e-6}]
    set miller [expr {[dict get $pair gm] * 1e-6 / (2 * $pi * $cc * 1e-15)}]
    set output_pole [expr {$gm2 * $cc / (2 * $pi * 1e-15 * ($c1 * $c2 + $cc * ($c1 + $c2)))}]
    set zero_pole [expr {1.0 / (2 * $pi * $rz * $c1 * 1e-15)}]
    set shift [expr {$rz - 1.0 / $gm2}]
    set zero  [expr {$shift > 0 ? 1.0 / (2 * $pi * $cc * 1e-15 * $shift) : Inf}]
    set cfold [expr {[dict get $pair cdb] + [dict get $pair cgd] + [dict get $source cdb] + [dict get $source cgd] \
        + [dict get $pcas cgs] + [dict get $t fold_wiring_ff]}]
    set fold_pole [expr {[dict get $pcas gm] * 1e-6 / (2 * $pi * $cfold * 1e-15)}]
    set cx [expr {[dict get $diode cgg] + [dict get $mirror cgg] + [dict get $diode cdb] + [dict get $cascode cdb] \
        + [dict get $cascode cgd] + [dict get $t node_wiring_ff]}]
    set mirror_pole [expr {[dict get $diode gm] * 1e-6 / (2 * $pi * $cx * 1e-15)}]

    # The loop bench measures where the loop gain crosses 1, which the
    # nulling zero moves above gm1/Cc, so the crossing is found from the
    # poles and the zero; the mirror adds a pole with a zero at twice it.
    set dominant [expr {$miller / $gain}]
    set poles [list $dominant $output_pole $zero_pole $fold_pole $mirror_pole]
    set zeros [list $zero [expr {2.0 * $mirror_pole}]]
    set low  [expr {log($miller / 10.0)}]
    set high [expr {log($miller * 10.0)}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[omegm::opamp::loop_magnitude $gain $poles $zeros [expr {exp($middle)}]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {exp(($low + $high) / 2.0)}]
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - [degrees [expr {$unity / $pole}]]}]
    }
    foreach frequency $zeros {
        set margin [expr {$margin + [degrees [expr {$unity / $frequency}]]}]
    }

    # offset of the pair, the folding sources and the mirror
    set sigma_pair   [omegm::size::pair_sigma nmos [dict get $pair w] [dict get $t l_pair] [dict get $pair id] [dict get $pair gm]]
    set sigma_source [omegm::size::pair_sigma pmos [dict get $source w] [dict get $t l_source] [dict get $source id] [dict get $source gm]]
    set sigma_mirror [omegm::size::pair_sigma nmos [dict get $mirror w] [dict get $t l_mirror] [dict get $mirror id] [dict get $mirror gm]]
    set sigma [expr {sqrt(pow($sigma_pair, 2) \
        + pow($sigma_source * [dict get $source gm] / [dict get $pair gm], 2) \
        + pow($sigma_mirror * [dict get $mirror gm] / [dict get $pair gm], 2))}]

    return [dict create gain_vv $gain gain_db [omegm::size::db $gain] rload_db [omegm::size::db $loaded] \
        gbw_mhz [expr {$unity / 1e6}] miller_mhz [expr {$miller / 1e6}] pm_deg $margin \
        zero_ratio [expr {$zero / $miller}] output_pole_ratio [expr {$output_pole / $miller}] \
        idd_ua [dict get $point idd_ua] offset_3sigma_mv [expr {3 * $sigma}] pair_sigma_mv $sigma_pair \
        pair_gm_id [dict get $pair gm_id] headroom [omegm::stack::margins $point]]
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# The DC part of a sizing from the swept counts: the tail carries twice I1
# in fingers of the reference, and MB5's length is found from the corners.
proc omegm::opamp::direct {t i1 source_fingers sink_fingers out_fingers} {
    set ref [dict get $t ibias_ua]
    set s [dict create i1 $i1 tail_fingers [expr {int(round(2.0 * $i1 / $ref))}] source_fingers $source_fingers \
        sink_fingers $sink_fingers out_fingers $out_fingers mb5_l 1.0]
    dict set s mb5_l [omegm::opamp::vcp_length $t $s]
    return $s
}

# Cc sets gm1/Cc at tt and the nominal supply to the aim, and Rz puts the
# worst point's zero at the least ratio allowed.
proc omegm::opamp::compensation {t s points aim} {
    variable cap_ff_um2
    variable sheet_ohm
    variable spread
    set pi   [expr {acos(-1)}]
    set pair [dict get $points "tt [dict get $t vdd_nom]" points M1]
    set side [expr {floor(10.0 * sqrt([dict get $pair gm] * 1e-6 / (2 * $pi * $aim * 1e6) * 1e15 / $cap_ff_um2)) / 10.0}]
    dict set s cc_side $side
    dict set s cc_ff [expr {$side * $side * $cap_ff_um2}]

    # Rz as large as the zero rule allows at its worst point; a larger Rz
    # moves the zero lower
    set needed Inf
    dict for {key point} $points {
        set corner [lindex $key 0]
        set p  [dict get $point points]
        set cc [expr {[dict get $s cc_ff] * 1e-15 * [dict get $spread $corner cap]}]
        set fz [expr {[dict get $t zero_min] * [dict get $p M1 gm] * 1e-6 / (2 * $pi * $cc)}]
        set rz [expr {(1.0 / ([dict get $p M12 gm] * 1e-6) + 1.0 / (2 * $pi * $cc * $fz)) / [dict get $spread $corner res]}]
        set needed [expr {min($needed, $rz)}]
    }
    set length [expr {floor($needed / $sheet_ohm * [dict get $t rz_width] * 10.0) / 10.0}]
    dict set s rz_length $length
    dict set s rz_ohm [expr {$length / [dict get $t rz_width] * $sheet_ohm}]
    return $s
}

# Worst figures over the points: phase margin, zero ratio, GBW and the
# current at every corner and supply, the margins at the nominal supply,
# and the offset at tt.
proc omegm::opamp::judge {t s points} {
    set worst [dict create pm_deg Inf zero_ratio Inf gbw_mhz Inf gbw_high_mhz -Inf idd_ua -Inf headroom_mv Inf]
    dict for {key point} $points {
        lassign $key corner vdd
        set f [omegm::opamp::figures $t $s $corner $point]
        foreach name {pm_deg zero_ratio gbw_mhz} {
            dict set worst $name [expr {min([dict get $worst $name], [dict get $f $name])}]
        }
        dict set worst idd_ua [expr {max([dict get $worst idd_ua], [dict get $f idd_ua])}]
        dict set worst gbw_high_mhz [expr {max([dict get $worst gbw_high_mhz], [dict get $f gbw_mhz])}]
        if {$vdd == [dict get $t vdd_nom]} {
            dict for {name value} [dict get $f headroom] {
                dict set worst headroom_mv [expr {min([dict get $worst headroom_mv], $value)}]
            }
        }
        if {$corner eq "tt" && $vdd == [dict get $t vdd_nom]} {
            dict set worst offset_3sigma_mv [dict get $f offset_3sigma_mv]
        }
    }
    return $worst
}

proc omegm::opamp::misses {t worst} {
    set missed {}
    if {[dict get $worst gbw_mhz] < [dict get $t gbw_min_mhz] || [dict get $worst gbw_high_mhz] > [dict get $t gbw_max_mhz]} {
        lappend missed gbw
    }
    if {[dict get $worst pm_deg] < [dict get $t pm_deg]} { lappend missed pm_deg }
    if {[dict get $worst zero_ratio] < [dict get $t zero_min] - 1e-9} { lappend missed zero_min }
    if {[dict get $worst idd_ua] > [dict get $t current_ua]} { lappend missed current_ua }
    if {[dict get $worst offset_3sigma_mv] > [dict get $t offset_3sigma_mv]} { lappend missed offset_3sigma_mv }
    if {[dict get $worst headroom_mv] < [dict get $t headroom_mv]} { lappend missed headroom_mv }
    return $missed
}

# Least current first, then the larger phase margin.
proc omegm::opamp::better {a b} {
    if {[dict get $a worst idd_ua] != [dict get $b worst idd_ua]} {
        return [expr {[dict get $a worst idd_ua] < [dict get $b worst idd_ua]}]
    }
    return [expr {[dict get $a worst pm_deg] > [dict get $b worst pm_deg]}]
}

proc omegm::opamp::sweep {t} {
    set best ""
    set near ""
    set tried 0
    foreach i1 [dict get $t pair_current_ua] {
    foreach fingers [dict get $t source_fingers] {
    foreach sink [dict get $t sink_fingers] {
    foreach out [dict get $t out_fingers] {
        if {$fingers * [dict get $t ibias_ua] / [dict get $t reference_fingers] - $i1 < 0.5} {
            continue
        }
        if {[catch {
            set s [omegm::opamp::direct $t $i1 $fingers $sink $out]
            set points [omegm::opamp::solve_all $t $s]
        }]} {
            incr tried [llength [dict get $t gbw_aim_mhz]]
            continue
        }
        foreach aim [dict get $t gbw_aim_mhz] {
            incr tried
            if {[catch {
                set sized [omegm::opamp::compensation $t $s $points $aim]
                set worst [omegm::opamp::judge $t $sized $points]
            }]} {
                continue
            }
            set candidate [dict create sizing $sized worst $worst]
            set missed [omegm::opamp::misses $t $worst]
            if {[llength $missed] > 0} {
                if {$near eq "" || [llength $missed] < [llength [dict get $near missed]]} {
                    set near [dict merge $candidate [dict create missed $missed]]
                }
                continue
            }
            if {$best eq "" || [omegm::opamp::better $candidate $best]} {
                set best $candidate
            }
        }
    }}}}
    if {$best eq ""} {
        set detail [expr {$near eq "" ? "no point could be evaluated" : "the nearest misses [dict get $near missed]"}]
        error "no sizing of the $tried tried meets the targets ($detail)"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc omegm::opamp::params_text {t s source} {
    set lines [list "# [string repeat = 78]" \
        "# opamp.params.tcl  Two-stage amplifier sizes, written by omegm size" \
        "# [string repeat = 78]" "" \
        "# Generated from [file tail $source] by omegm size; do not edit." "" \
        "block opamp" "ports VDD VSS INP INN OUT IBIAS" ""]
    set rule "# [string repeat - 78]"
    set rows [dict create]
    foreach row [omegm::opamp::rows $t $s] {
        dict set rows [lindex $row 0] $row
    }
    set format_row {{row} {
        lassign $row name kind w l nf d g src b
        format "device  %-4s  %-4s  w %-6s l %-4s nf %-3s d %-5s g %-5s s %-4s b %s" \
            $name $kind [format %g $w] [format %g $l] $nf $d $g $src $b
    }}

    # The first stage inverts from INP, because the output stage inverts too.
    lappend lines $rule "# First stage" $rule ""
    foreach name {M1 M2 M10 M11 M3 M4 M6 M7 M8 M9} {
        lappend lines [apply $format_row [dict get $rows $name]]
    }

    lappend lines "" $rule "# Output stage and compensation" $rule ""
    foreach name {M12 M13} {
        lappend lines [apply $format_row [dict get $rows $name]]
    }
    lappend lines [format "device  RZ    res   w %-6s l %-4s p O1    n CZ    b VSS" \
        [format %g [dict get $t rz_width]] [format %g [dict get $s rz_length]]]
    lappend lines [format "device  CC    cap   w %-6s l %-4s p CZ    n OUT" \
        [format %g [dict get $s cc_side]] [format %g [dict get $s cc_side]]]

    lappend lines "" $rule "# Bias network" $rule ""
    foreach name {MB1 MB2 MB3 MB4 MB5 MB6 MB7 MB8} {
        lappend lines [apply $format_row [dict get $rows $name]]
    }
    return "[join $lines \n]\n"
}

# Figures at tt and the nominal supply, with VDS and VDSAT of every
# stacked device in mV as magnitudes.
proc omegm::opamp::predicted_text {t s} {
    variable stacked
    set point [omegm::opamp::solve $t $s tt [dict get $t vdd_nom]]
    set f [omegm::opamp::figures $t $s tt $point]
    set pair [dict get $point points M1]
    set rows [list \
        [list gain_vv [format %.4g [dict get $f gain_vv]] V/V] \
        [list gbw_mhz [format %.4g [dict get $f gbw_mhz]] MHz] \
        [list pm_deg [format %.4g [dict get $f pm_deg]] deg] \
        [list idd_ua [format %.4g [dict get $f idd_ua]] uA] \
        [list offset_3sigma_mv [format %.4g [dict get $f offset_3sigma_mv]] mV] \
        [list pair_model sg13_lv_nmos -] \
        [list pair_w_um [format %g [dict get $pair w]] um] \
        [list pair_l_um [format %g [dict get $t l_pair]] um] \
        [list pair_nf [dict get $t pair_fingers] -] \
        [list pair_id_ua [format %.4g [dict get $pair id]] uA] \
        [list pair_sigma_mv [format %.4g [dict get $f pair_sigma_mv]] mV]]
    foreach name $stacked {
        set device [dict get $point points $name]
        lappend rows [list vds_${name}_mv [format %.1f [expr {[dict get $device vds] * 1e3}]] mV] \
                     [list vdsat_${name}_mv [format %.1f [expr {[dict get $device vdsat] * 1e3}]] mV]
    }
    set lines [list [join {figure value unit} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

proc omegm::opamp::report_text {t s} {
    set lines [list [format "omegm size: pair %g uA, %d source fingers, %d output fingers at %d sink fingers, MB5 L %g um, Cc %.2f pF (%.1f um square), Rz %.1f kohm (%g um)" \
        [dict get $s i1] [dict get $s source_fingers] [dict get $s out_fingers] [dict get $s sink_fingers] \
        [dict get $s mb5_l] [expr {[dict get $s cc_ff] / 1e3}] [dict get $s cc_side] \
        [expr {[dict get $s rz_ohm] / 1e3}] [dict get $s rz_length]]]
    foreach corner [dict get $t corners] {
        foreach vdd [omegm::opamp::supplies $t] {
            set point [omegm::opamp::solve $t $s $corner $vdd]
            set f [omegm::opamp::figures $t $s $corner $point]
            set margins [lmap {name value} [dict get $f headroom] {format "%s %.0f" $name $value}]
            lappend lines [format "  %-2s %.2f V  gain %5.1f dB  rload %5.1f dB  gbw %5.2f MHz  pm %5.1f deg  zero %4.2f GBW  idd %5.1f uA  offset 3s %4.2f mV  margins mV: %s" \
                $corner $vdd [dict get $f gain_db] [dict get $f rload_db] [dict get $f gbw_mhz] [dict get $f pm_deg] \
                [dict get $f zero_ratio] [dict get $f idd_ua] [dict get $f offset_3sigma_mv] [join $margins ", "]]
        }
    }
    return [join $lines \n]
}
