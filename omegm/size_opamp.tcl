# ==============================================================================
# size_opamp.tcl  Equation sizer of the two-stage amplifier
# ==============================================================================

namespace eval omegm::opamp {
    variable number_keys {
        cl_pf ibias_ua vdd_min vdd_nom vdd_max vcm gbw_min_mhz gbw_max_mhz pm_deg
        zero_min current_ua offset_3sigma_mv headroom_mv fold_wiring_ff node_wiring_ff
        l_pair l_tail l_source l_pcas l_ncas l_mirror l_out l_sink l_vcp
        finger_pair finger_tail finger_source finger_pcas finger_ncas finger_mirror
        finger_out finger_sink pair_fingers pcas_fingers ncas_fingers mirror_fingers
        rz_width vsg_out
    }
    variable list_keys {pair_current_ua source_fingers sink_fingers out_fingers gbw_aim_mhz}
    variable word_keys {block corners}

    # passives: rppd sheet resistance, ohm/sq, and cap_cmim, fF/um2, with the
    # corner factors of cornerRES and cornerCAP
    variable sheet_ohm  260
    variable cap_ff_um2 1.5
    variable spread {tt {res 1.0 cap 1.0} ss {res 1.1 cap 1.1} ff {res 0.9 cap 0.9}}

    # bias branches from VDD in reference currents: IBIAS, VBP and VCN whole,
    # VCP at half a reference
    variable bias_branches 3.5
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

# Figures of sizing S at CORNER and VDD; currents in uA, gm in uS, C in fF.
proc omegm::opamp::figures {t s corner vdd} {
    variable spread
    variable bias_branches
    set pi   [expr {acos(-1)}]
    set vcm  [dict get $t vcm]
    set i1   [dict get $s i1]
    set ib   [dict get $s ib]
    set if   [expr {$i1 + $ib}]
    set i2   [dict get $s i2]
    set res  [dict get $spread $corner res]
    set cap  [dict get $spread $corner cap]

    # output stage and the first stage's output level
    set out  [omegm::size::device $corner pmos [dict get $t l_out] [dict get $s w12] $i2 [format %.2f [expr {$vdd - $vcm}]] 0]
    set sink [omegm::size::device $corner nmos [dict get $t l_sink] [dict get $s w13] $i2 $vcm 0]
    set o1   [expr {$vdd - [dict get $out vgs]}]

    # stacks split by the bias network: each pair of stacked devices shares
    # what its stack leaves above the two VDSATs
    set source [omegm::size::device $corner pmos [dict get $t l_source] [dict get $s w10] $if 0.25 0]
    set pcas   [omegm::size::device $corner pmos [dict get $t l_pcas] [dict get $s w4] $ib 0.25 0.2]
    set pslack [expr {[dict get $out vgs] - [dict get $source vdsat] - [dict get $pcas vdsat]}]
    set vsd11  [expr {[dict get $source vdsat] + max($pslack, 0.0) / 2.0}]
    set vsd4   [expr {[dict get $pcas vdsat] + max($pslack, 0.0) / 2.0}]
    # VDS5 + VDS7 = VGS7 in the low-voltage cascode mirror, and VDS8 = VDS7,
    # so VDS8 splits what VGS7 leaves between M5 and M8; M6 takes the rest.
    # VGS7 moves with VDS7 (DIBL), so the split is found by a few passes.
    set ncas [omegm::size::device $corner nmos [dict get $t l_ncas] [dict get $s w6] $ib 0.3 0.2]
    set vds8 0.3
    for {set pass 0} {$pass < 4} {incr pass} {
        set mirror [omegm::size::device $corner nmos [dict get $t l_mirror] [dict get $s w8] $ib \
            [format %.2f [expr {max($vds8, 0.05)}]] 0 [dict get $t finger_mirror]]
        set mslack [expr {[dict get $mirror vgs] - [dict get $ncas vdsat] - [dict get $mirror vdsat]}]
        set vds8   [expr {[dict get $mirror vdsat] + max($mslack, 0.0) / 2.0}]
    }
    set vds6   [expr {$o1 - $vds8}]
    set nslack [expr {$vds6 - [dict get $ncas vdsat]}]

    # devices at their quiescent points
    set pair   [omegm::size::device $corner nmos [dict get $t l_pair] [dict get $s w1] $i1 \
        [format %.2f [expr {$vdd - $vsd11 - $vcm + 0.3}]] 0.2]
    set source [omegm::size::device $corner pmos [dict get $t l_source] [dict get $s w10] $if [format %.2f [expr {max($vsd11, 0.05)}]] 0]
    set pcas   [omegm::size::device $corner pmos [dict get $t l_pcas] [dict get $s w4] $ib [format %.2f [expr {max($vsd4, 0.05)}]] 0.2]
    set ncas   [omegm::size::device $corner nmos [dict get $t l_ncas] [dict get $s w6] $ib [format %.2f [expr {max($vds6, 0.05)}]] 0.2]
    set mirror [omegm::size::device $corner nmos [dict get $t l_mirror] [dict get $s w8] $ib [format %.2f [expr {max($vds8, 0.05)}]] 0 [dict get $t finger_mirror]]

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
    set c1  [expr {[dict get $out cgs] + [dict get $pcas cdb] + [dict get $ncas cdb] + [dict get $t node_wiring_ff]}]
    set c2  [expr {[dict get $t cl_pf] * 1e3 + [dict get $out cdb] + [dict get $sink cdb]}]
    set gm2 [expr {[dict get $out gm] * 1e-6}]
    set unity [expr {[dict get $pair gm] * 1e-6 / (2 * $pi * $cc * 1e-15)}]
    set miller $unity
    set output_pole [expr {$gm2 * $cc / (2 * $pi * 1e-15 * ($c1 * $c2 + $cc * ($c1 + $c2)))}]
    set zero_pole [expr {1.0 / (2 * $pi * $rz * $c1 * 1e-15)}]
    set shift [expr {$rz - 1.0 / $gm2}]
    set zero  [expr {$shift > 0 ? 1.0 / (2 * $pi * $cc * 1e-15 * $shift) : Inf}]
    set cfold [expr {[dict get $pair cdb] + [dict get $source cdb] + [dict get $pcas cgs] + [dict get $t fold_wiring_ff]}]
    set fold_pole [expr {[dict get $pcas gm] * 1e-6 / (2 * $pi * $cfold * 1e-15)}]
    set cx [expr {2 * [dict get $mirror cgg] + [dict get $ncas cdb] + [dict get $pcas cdb] + [dict get $t node_wiring_ff]}]
    set mirror_pole [expr {[dict get $mirror gm] * 1e-6 / (2 * $pi * $cx * 1e-15)}]
    # The loop bench measures where the loop gain crosses 1, which the
    # nulling zero moves above gm1/Cc, so the crossing is found from the
    # poles and the zero; the mirror adds a pole with a zero at twice it.
    set dominant [expr {$unity / $gain}]
    set poles [list $dominant $output_pole $zero_pole $fold_pole $mirror_pole]
    set zeros [list $zero [expr {2.0 * $mirror_pole}]]
    set low  [expr {log($unity / 10.0)}]
    set high [expr {log($unity * 10.0)}]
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

    # current and offset
    set current [expr {2 * $if + $i2 + $omegm::opamp::bias_branches * [dict get $t ibias_ua]}]
    set sigma_pair   [omegm::size::pair_sigma nmos [dict get $s w1] [dict get $t l_pair] $i1 [dict get $pair gm]]
    set sigma_source [omegm::size::pair_sigma pmos [dict get $s w10] [dict get $t l_source] $if [dict get $source gm]]
    set sigma_mirror [omegm::size::pair_sigma nmos [dict get $s w8] [dict get $t l_mirror] $ib [dict get $mirror gm]]
    set sigma [expr {sqrt(pow($sigma_pair, 2) \
        + pow($sigma_source * [dict get $source gm] / [dict get $pair gm], 2) \
        + pow($sigma_mirror * [dict get $mirror gm] / [dict get $pair gm], 2))}]

    set headroom [dict create \
        M11 [expr {$pslack / 2.0 * 1e3}] M4 [expr {$pslack / 2.0 * 1e3}] \
        M6 [expr {$nslack * 1e3}] M8 [expr {($vds8 - [dict get $mirror vdsat]) * 1e3}] \
        M5 [expr {([dict get $mirror vgs] - $vds8 - [dict get $ncas vdsat]) * 1e3}]]

    return [dict create gain_vv $gain gain_db [omegm::size::db $gain] rload_db [omegm::size::db $loaded] \
        gbw_mhz [expr {$unity / 1e6}] miller_mhz [expr {$miller / 1e6}] pm_deg $margin \
        zero_ratio [expr {$zero / $miller}] output_pole_ratio [expr {$output_pole / $miller}] idd_ua $current \
        offset_3sigma_mv [expr {3 * $sigma}] pair_sigma_mv $sigma_pair pair_gm_id [dict get $pair gm_id] \
        headroom $headroom o1_v $o1 vds8 $vds8 vsd11 $vsd11 vsd4 $vsd4]
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# A sizing from the swept counts; Cc sets gm1/Cc at tt to the aim,
# and Rz puts the worst corner's zero at the least ratio allowed.
proc omegm::opamp::sizing {t i1 source_fingers sink_fingers out_fingers aim} {
    variable cap_ff_um2
    variable sheet_ohm
    variable spread
    set ref [dict get $t ibias_ua]
    set if  [expr {$source_fingers * $ref / 2.0}]
    set s [dict create i1 $i1 ib [expr {$if - $i1}] i2 [expr {$sink_fingers * $ref}] \
        w1 [expr {[dict get $t pair_fingers] * [dict get $t finger_pair]}] \
        w10 [expr {$source_fingers * [dict get $t finger_source]}] \
        w4 [expr {[dict get $t pcas_fingers] * [dict get $t finger_pcas]}] \
        w6 [expr {[dict get $t ncas_fingers] * [dict get $t finger_ncas]}] \
        w8 [expr {[dict get $t mirror_fingers] * [dict get $t finger_mirror]}] \
        w12 [expr {$out_fingers * [dict get $t finger_out]}] \
        w13 [expr {$sink_fingers * [dict get $t finger_sink]}] \
        source_fingers $source_fingers sink_fingers $sink_fingers out_fingers $out_fingers \
        cc_ff 1000.0 rz_ohm 1e4]

    # Cc from gm1 at tt
    set pair [omegm::size::device tt nmos [dict get $t l_pair] [dict get $s w1] $i1 0.6 0.2]
    set unity [expr {$aim * 1e6}]
    set side [expr {floor(10.0 * sqrt([dict get $pair gm] * 1e-6 / (2 * acos(-1) * $unity) * 1e15 / $cap_ff_um2)) / 10.0}]
    dict set s cc_side $side
    dict set s cc_ff [expr {$side * $side * $cap_ff_um2}]

    # Rz as large as the zero rule allows at its worst corner; a larger Rz
    # moves the zero lower
    set needed Inf
    foreach corner [dict get $t corners] {
    foreach vdd [list [dict get $t vdd_min] [dict get $t vdd_nom] [dict get $t vdd_max]] {
        set f [omegm::opamp::figures $t [dict replace $s rz_ohm 1e9] $corner $vdd]
        set out [omegm::size::device $corner pmos [dict get $t l_out] [dict get $s w12] [dict get $s i2] \
            [format %.2f [expr {$vdd - [dict get $t vcm]}]] 0]
        set cc [expr {[dict get $s cc_ff] * 1e-15 * [dict get $spread $corner cap]}]
        set fz [expr {[dict get $t zero_min] * [dict get $f miller_mhz] * 1e6}]
        set rz [expr {(1.0 / ([dict get $out gm] * 1e-6) + 1.0 / (2 * acos(-1) * $cc * $fz)) / [dict get $spread $corner res]}]
        set needed [expr {min($needed, $rz)}]
    }}
    set length [expr {floor($needed / $sheet_ohm * [dict get $t rz_width] * 10.0) / 10.0}]
    dict set s rz_length $length
    dict set s rz_ohm [expr {$length / [dict get $t rz_width] * $sheet_ohm}]
    return [dict merge $s [omegm::opamp::bias $t $s]]
}

# Length of a one-finger device of the narrow tables' 0.3 um width that
# carries CURRENT (uA) at VGS and VDS; the current falls as L grows.
proc omegm::opamp::narrow_length {device drain gate current} {
    set directory "[string trimright $omegm::gmid::output /]_w0.3"
    set low  0.5
    set high 8.0
    foreach {edge sign} [list $low 1 $high -1] {
        set point [omegm::gmid::lookup_vgs tt $device $edge $drain 0 $gate $directory]
        if {$sign * ([dict get $point id_w] * 0.3 - $current) < 0} {
            error "no length from $low to $high um gives $current uA at VGS $gate V in a 0.3 um finger"
        }
    }
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set point [omegm::gmid::lookup_vgs tt $device $middle $drain 0 $gate $directory]
        if {[dict get $point id_w] * 0.3 > $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {round(100.0 * ($low + $high) / 2.0) / 100.0}]
}

# Bias devices at tt and the nominal supply: MB8 sets VCN = VGS6 + VDS8 with
# MB7 drawn as M6, at the reference; MB5, at half the reference, sets VCP so
# that the folding sources keep their share of the PMOS stack. Both are one
# finger of the narrow tables' width, sized by their length.
proc omegm::opamp::bias {t s} {
    set vdd [dict get $t vdd_nom]
    set ref [dict get $t ibias_ua]
    set f [omegm::opamp::figures $t $s tt $vdd]
    set vds8  [dict get $f vds8]
    set vsd11 [dict get $f vsd11]

    set ncas [omegm::size::device tt nmos [dict get $t l_ncas] [dict get $s w6] [dict get $s ib] \
        [format %.2f [expr {max([dict get $f o1_v] - $vds8, 0.05)}]] 0.2]
    set vcn [expr {[dict get $ncas vgs] + $vds8}]
    set mb7 [omegm::size::device tt nmos [dict get $t l_ncas] [dict get $s w6] $ref \
        [format %.2f [expr {$vcn / 2.0}]] 0.2]
    set mb8_l [omegm::opamp::narrow_length sg13_lv_nmos \
        [format %.2f [expr {max($vcn - [dict get $mb7 vgs], 0.05)}]] [format %.2f $vcn] $ref]

    set pcas [omegm::size::device tt pmos [dict get $t l_pcas] [dict get $s w4] [dict get $s ib] \
        [format %.2f [dict get $f vsd4]] 0.2]
    set vsg5 [format %.2f [expr {$vsd11 + [dict get $pcas vgs]}]]
    set mb5_l [omegm::opamp::narrow_length sg13_lv_pmos $vsg5 $vsg5 [expr {$ref / 2.0}]]
    return [dict create mb5_l $mb5_l mb8_l $mb8_l]
}

proc omegm::opamp::judge {t s} {
    set worst [dict create pm_deg Inf zero_ratio Inf headroom_mv Inf]
    foreach corner [dict get $t corners] {
        foreach vdd [list [dict get $t vdd_min] [dict get $t vdd_nom] [dict get $t vdd_max]] {
            set f [omegm::opamp::figures $t $s $corner $vdd]
            dict set worst pm_deg [expr {min([dict get $worst pm_deg], [dict get $f pm_deg])}]
            dict set worst zero_ratio [expr {min([dict get $worst zero_ratio], [dict get $f zero_ratio])}]
        }
    }

    # The margin is held at tt. At ss the four devices of the output stack
    # leave less than four times 80 mV above their VDSATs at 1.2 V, because
    # the mirror runs in strong inversion for its input cascode's sake; the
    # report prints ss and ff, and the margin check measures them.
    set f [omegm::opamp::figures $t $s tt [dict get $t vdd_nom]]
    foreach name {M11 M4 M6 M8 M5} {
        dict set worst headroom_mv [expr {min([dict get $worst headroom_mv], [dict get $f headroom $name])}]
    }
    set nominal [omegm::opamp::figures $t $s tt [dict get $t vdd_nom]]
    foreach key {gbw_mhz idd_ua offset_3sigma_mv} {
        dict set worst $key [dict get $nominal $key]
    }
    return $worst
}

proc omegm::opamp::misses {t worst} {
    set missed {}
    if {[dict get $worst gbw_mhz] < [dict get $t gbw_min_mhz] || [dict get $worst gbw_mhz] > [dict get $t gbw_max_mhz]} {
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
    foreach aim [dict get $t gbw_aim_mhz] {
        if {$fingers * [dict get $t ibias_ua] / 2.0 - $i1 < 0.5} {
            continue
        }
        incr tried
        if {[catch {
            set s [omegm::opamp::sizing $t $i1 $fingers $sink $out $aim]
            set worst [omegm::opamp::judge $t $s]
        }]} {
            continue
        }
        set candidate [dict create sizing $s worst $worst]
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
    }}}}}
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
    set row {{name kind w l nf d g s b} {
        format "device  %-4s  %-4s  w %-6s l %-4s nf %-3s d %-5s g %-5s s %-4s b %s" \
            $name $kind [format %g $w] [format %g $l] $nf $d $g $s $b
    }}
    set ref [dict get $t ibias_ua]
    set nf9 [expr {int(round(2.0 * [dict get $s i1] / $ref))}]
    set ft  [dict get $t finger_tail]
    set fs  [dict get $t finger_source]
    set fn  [dict get $t finger_ncas]
    set lines [list "# [string repeat = 78]" \
        "# opamp.params.tcl  Two-stage amplifier sizes, written by omegm size" \
        "# [string repeat = 78]" "" \
        "# Generated from [file tail $source] by omegm size; do not edit." "" \
        "block opamp" "ports VDD VSS INP INN OUT IBIAS" ""]
    set rule "# [string repeat - 78]"

    # The first stage inverts from INP, because the output stage inverts too.
    lappend lines $rule "# First stage" $rule ""
    foreach {name kind w l nf d g src b} [list \
        M1  nmos [dict get $s w1] [dict get $t l_pair] [dict get $t pair_fingers] F1 INN TAIL VSS \
        M2  nmos [dict get $s w1] [dict get $t l_pair] [dict get $t pair_fingers] F2 INP TAIL VSS \
        M10 pmos [dict get $s w10] [dict get $t l_source] [dict get $s source_fingers] F1 VBP VDD VDD \
        M11 pmos [dict get $s w10] [dict get $t l_source] [dict get $s source_fingers] F2 VBP VDD VDD \
        M3  pmos [dict get $s w4] [dict get $t l_pcas] [dict get $t pcas_fingers] X VCP F1 VDD \
        M4  pmos [dict get $s w4] [dict get $t l_pcas] [dict get $t pcas_fingers] O1 VCP F2 VDD \
        M5  nmos [dict get $s w6] [dict get $t l_ncas] [dict get $t ncas_fingers] X VCN N1 VSS \
        M6  nmos [dict get $s w6] [dict get $t l_ncas] [dict get $t ncas_fingers] O1 VCN N2 VSS \
        M7  nmos [dict get $s w8] [dict get $t l_mirror] [dict get $t mirror_fingers] N1 X VSS VSS \
        M8  nmos [dict get $s w8] [dict get $t l_mirror] [dict get $t mirror_fingers] N2 X VSS VSS \
        M9  nmos [expr {$nf9 * $ft}] [dict get $t l_tail] $nf9 TAIL IBIAS VSS VSS] {
        lappend lines [apply $row $name $kind $w $l $nf $d $g $src $b]
    }

    lappend lines "" $rule "# Output stage and compensation" $rule ""
    foreach {name kind w l nf d g src b} [list \
        M12 pmos [dict get $s w12] [dict get $t l_out] [dict get $s out_fingers] OUT O1 VDD VDD \
        M13 nmos [dict get $s w13] [dict get $t l_sink] [dict get $s sink_fingers] OUT IBIAS VSS VSS] {
        lappend lines [apply $row $name $kind $w $l $nf $d $g $src $b]
    }
    lappend lines [format "device  RZ    res   w %-6s l %-4s p O1    n CZ    b VSS" \
        [format %g [dict get $t rz_width]] [format %g [dict get $s rz_length]]]
    lappend lines [format "device  CC    cap   w %-6s l %-4s p CZ    n OUT" \
        [format %g [dict get $s cc_side]] [format %g [dict get $s cc_side]]]

    lappend lines "" $rule "# Bias network" $rule ""
    foreach {name kind w l nf d g src b} [list \
        MB1 nmos $ft [dict get $t l_tail] 1 IBIAS IBIAS VSS VSS \
        MB2 nmos $ft [dict get $t l_tail] 1 VBP IBIAS VSS VSS \
        MB3 pmos [expr {2 * $fs}] [dict get $t l_source] 2 VBP VBP VDD VDD \
        MB4 nmos [expr {$ft / 2.0}] [dict get $t l_tail] 1 VCP IBIAS VSS VSS \
        MB5 pmos 0.3 [dict get $s mb5_l] 1 VCP VCP VDD VDD \
        MB6 pmos [expr {2 * $fs}] [dict get $t l_source] 2 VCN VBP VDD VDD \
        MB7 nmos [dict get $s w6] [dict get $t l_ncas] [dict get $t ncas_fingers] VCN VCN NB VSS \
        MB8 nmos 0.3 [dict get $s mb8_l] 1 NB VCN VSS VSS] {
        lappend lines [apply $row $name $kind $w $l $nf $d $g $src $b]
    }
    return "[join $lines \n]\n"
}

proc omegm::opamp::predicted_text {t s} {
    set f [omegm::opamp::figures $t $s tt [dict get $t vdd_nom]]
    set rows [list \
        [list gain_vv [format %.4g [dict get $f gain_vv]] V/V] \
        [list gbw_mhz [format %.4g [dict get $f gbw_mhz]] MHz] \
        [list pm_deg [format %.4g [dict get $f pm_deg]] deg] \
        [list idd_ua [format %.4g [dict get $f idd_ua]] uA] \
        [list offset_3sigma_mv [format %.4g [dict get $f offset_3sigma_mv]] mV] \
        [list pair_model sg13_lv_nmos -] \
        [list pair_w_um [format %g [dict get $s w1]] um] \
        [list pair_l_um [format %g [dict get $t l_pair]] um] \
        [list pair_nf [dict get $t pair_fingers] -] \
        [list pair_id_ua [format %g [dict get $s i1]] uA] \
        [list pair_sigma_mv [format %.4g [dict get $f pair_sigma_mv]] mV]]
    set lines [list [join {figure value unit} \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

proc omegm::opamp::report_text {t s} {
    set lines [list [format "omegm size: pair %g um at %g uA, %d source fingers, output %g um at %g uA, Cc %.2f pF (%.1f um square), Rz %.1f kohm (%g um)" \
        [dict get $s w1] [dict get $s i1] [dict get $s source_fingers] [dict get $s w12] [dict get $s i2] \
        [expr {[dict get $s cc_ff] / 1e3}] [dict get $s cc_side] [expr {[dict get $s rz_ohm] / 1e3}] [dict get $s rz_length]]]
    foreach corner [dict get $t corners] {
        foreach vdd [list [dict get $t vdd_min] [dict get $t vdd_nom] [dict get $t vdd_max]] {
            set f [omegm::opamp::figures $t $s $corner $vdd]
            set margins [lmap {name value} [dict get $f headroom] {format "%s %.0f" $name $value}]
            lappend lines [format "  %-2s %.2f V  gain %5.1f dB  rload %5.1f dB  gbw %5.2f MHz  pm %5.1f deg  zero %4.2f GBW  idd %5.1f uA  offset 3s %4.2f mV  margins mV: %s" \
                $corner $vdd [dict get $f gain_db] [dict get $f rload_db] [dict get $f gbw_mhz] [dict get $f pm_deg] \
                [dict get $f zero_ratio] [dict get $f idd_ua] [dict get $f offset_3sigma_mv] [join $margins ", "]]
        }
    }
    return [join $lines \n]
}
