# ==============================================================================
# size_ota.tcl  Equation sizer of the folded-cascode OTA
# ==============================================================================

namespace eval omegm::size {
    # every key a targets file must give; lists may hold several numbers
    variable number_keys {
        cl_pf ibias_ua vdd_min vdd_nom vcm gain_db gbw_mhz pm_deg current_ua
        offset_3sigma_mv headroom_mv half_gain_db quarter_gbw_mhz
        l_pair l_tail l_source l_pcas
        finger_tail finger_source finger_pcas finger_ncas finger_vcp
        pair_fingers pcas_fingers ncas_fingers reference_fingers
    }
    variable list_keys {pair_current_ua source_fingers pair_finger_um mirror_fingers mirror_finger_um vsd_source
                        l_ncas l_mirror}
    variable word_keys {block corners}

    # Mismatch of a pair's difference: VT in mV um and current factor in
    # % um, from the kit's per-device sigma times the square root of 2.
    variable mismatch {
        nmos {vt 5.5 beta 0.71}
        pmos {vt 3.1 beta 0.47}
    }

    # wiring estimate on the folding and mirror nodes, fF
    variable wiring_ff 10

    # stacked devices, whose VDS and VDSAT the prediction file carries
    variable stacked {M1 M2 M3 M4 M6 M8 M9 M10 M11 MB2 MB4 MB6}

    # lengths searched for the PMOS cascode bias diode MB5, um, and those
    # found
    variable vcp_lengths {0.13 8.0}
    variable lengths
    array set lengths {}
}

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

proc omegm::size::read_targets {path} {
    variable number_keys
    variable list_keys
    variable word_keys
    set targets [omegm::size::read_keyed $path $number_keys $list_keys $word_keys]
    foreach corner [dict get $targets corners] {
        if {$corner ni $omegm::gmid::corners} {
            error "$path: corner '$corner' has no device table (known: $omegm::gmid::corners)"
        }
    }
    if {[dict get $targets block] ne "ota"} {
        error "$path: omegm size sizes block ota, not '[dict get $targets block]'"
    }
    return $targets
}

# Lines of KEY VALUE, each key once: numbers positive, lists of positive
# numbers, words as written; every key of the three lists is required.
proc omegm::size::read_keyed {path number_keys list_keys word_keys} {
    if {![file readable $path] || ![file isfile $path]} {
        error "targets file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set targets [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "$path:$number: garbled line (a key and one value or one braced list): $line"
        }
        lassign $line key value
        if {$key ni [concat $number_keys $list_keys $word_keys]} {
            error "$path:$number: unknown key '$key'"
        }
        if {[dict exists $targets $key]} {
            error "$path:$number: key '$key' given twice"
        }
        if {$key in $number_keys} {
            omegm::size::check_number $path $number $key $value
        }
        if {$key in $list_keys} {
            if {[llength $value] == 0} {
                error "$path:$number: '$key' lists no value"
            }
            foreach item $value {
                omegm::size::check_number $path $number $key $item
            }
        }
        dict set targets $key $value
    }
    foreach key [concat $number_keys $list_keys $word_keys] {
        if {![dict exists $targets $key]} {
            error "$path: key '$key' is missing"
        }
    }
    return $targets
}

# The block a targets file names, read before its own reader checks it.
proc omegm::size::block_of {path} {
    if {![file readable $path] || ![file isfile $path]} {
        error "targets file $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*block\s+(\S+)\s*$} $line -> block]} {
            return $block
        }
    }
    return ""
}

proc omegm::size::check_number {path number key value} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        error "$path:$number: '$key' has '$value', not a positive number"
    }
}

# ------------------------------------------------------------------------------
# Devices and quiescent points
# ------------------------------------------------------------------------------

# Rows of name, kind, width, length, fingers, drain, gate, source and bulk,
# with every length times SCALE and the pair's width times SHRINK (the
# planted faults' copies). The mirror's input device M7 is a diode at X,
# and the gate of the output cascode M6 sits on MB7 over MB8, drawn as M6
# and M7, so that VDS of M8 follows VGS of M7.
proc omegm::size::rows {t s {scale 1.0} {shrink 1.0}} {
    set ft  [dict get $t finger_tail]
    set fs  [dict get $t finger_source]
    set nfr [dict get $t reference_fingers]
    set w1  [expr {[dict get $t pair_fingers] * [dict get $s pair_finger] * $shrink}]
    set w4  [expr {[dict get $t pcas_fingers] * [dict get $t finger_pcas]}]
    set w6  [expr {[dict get $t ncas_fingers] * [dict get $t finger_ncas]}]
    set w8  [expr {[dict get $s mirror_fingers] * [dict get $s mirror_finger]}]
    set w10 [expr {[dict get $s source_fingers] * $fs}]
    set nf9 [dict get $s tail_fingers]
    set lp  [expr {[dict get $t l_pair] * $scale}]
    set lt  [expr {[dict get $t l_tail] * $scale}]
    set ls  [expr {[dict get $t l_source] * $scale}]
    set lc  [expr {[dict get $t l_pcas] * $scale}]
    set ln  [expr {[dict get $s l_ncas] * $scale}]
    set lm  [expr {[dict get $s l_mirror] * $scale}]
    set lv  [expr {[dict get $s mb5_l] * $scale}]
    list \
        [list M1  nmos $w1  $lp [dict get $t pair_fingers] F1 INP TAIL VSS] \
        [list M2  nmos $w1  $lp [dict get $t pair_fingers] F2 INN TAIL VSS] \
        [list M10 pmos $w10 $ls [dict get $s source_fingers] F1 VBP VDD VDD] \
        [list M11 pmos $w10 $ls [dict get $s source_fingers] F2 VBP VDD VDD] \
        [list M3  pmos $w4  $lc [dict get $t pcas_fingers] X VCP F1 VDD] \
        [list M4  pmos $w4  $lc [dict get $t pcas_fingers] OUT VCP F2 VDD] \
        [list M6  nmos $w6  $ln [dict get $t ncas_fingers] OUT VCN N2 VSS] \
        [list M7  nmos $w8  $lm [dict get $s mirror_fingers] X X VSS VSS] \
        [list M8  nmos $w8  $lm [dict get $s mirror_fingers] N2 X VSS VSS] \
        {} \
        [list M9  nmos [expr {$nf9 * $ft}] $lt $nf9 TAIL IBIAS VSS VSS] \
        [list MB1 nmos $ft $lt 1 IBIAS IBIAS VSS VSS] \
        [list MB2 nmos $ft $lt 1 VBP IBIAS VSS VSS] \
        [list MB3 pmos [expr {$nfr * $fs}] $ls $nfr VBP VBP VDD VDD] \
        [list MB4 nmos $ft $lt 1 VCP IBIAS VSS VSS] \
        [list MB5 pmos [dict get $t finger_vcp] $lv 1 VCP VCP VDD VDD] \
        [list MB6 pmos [expr {$nfr * $fs}] $ls $nfr VCN VBP VDD VDD] \
        [list MB7 nmos $w6 $ln [dict get $t ncas_fingers] VCN VCN NB VSS] \
        [list MB8 nmos $w8 $lm [dict get $s mirror_fingers] NB NB VSS VSS]
}

proc omegm::size::solve {t s corner vdd} {
    set rows [lsearch -all -inline -not -exact [omegm::size::rows $t $s] {}]
    omegm::stack::solve $corner $vdd [dict get $t vcm] [dict get $t vcm] [dict get $t ibias_ua] \
        [omegm::stack::devices $rows]
}

# MB5 sets VCP and so VSD of the folding sources, which the sweep asks for
# at tt and the nominal supply; a longer MB5 gives them more. A length at
# which MB5 cannot carry its current counts as too long.
proc omegm::size::vcp_length {t s} {
    variable vcp_lengths
    lassign $vcp_lengths low high
    set wanted [dict get $s vsd11]
    set vdd [dict get $t vdd_nom]
    for {set step 0} {$step < 14} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {![catch {omegm::size::solve $t [dict replace $s mb5_l $middle] tt $vdd} point]
            && [dict get $point vsd11] < $wanted} {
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

proc omegm::size::db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

proc omegm::size::degrees {ratio} {
    return [expr {atan($ratio) * 180.0 / acos(-1)}]
}

# Figures of sizing S at CORNER from its quiescent POINT. The faults'
# copies (every length times SCALE, the pair's width times SHRINK) keep the
# point's currents and voltages.
proc omegm::size::figures {t s corner point {scale 1.0} {shrink 1.0}} {
    variable wiring_ff
    set pi [expr {acos(-1)}]
    set p  [dict get $point points]
    if {$scale == 1.0 && $shrink == 1.0} {
        foreach {role name} {pair M1 source M11 pcas M4 ncas M6 diode M7 mirror M8} {
            set $role [dict get $p $name]
        }
    } else {
        set devices [omegm::stack::devices [lsearch -all -inline -not -exact [omegm::size::rows $t $s $scale $shrink] {}]]
        foreach {role name} {pair M1 source M11 pcas M4 ncas M6 diode M7 mirror M8} {
            set at [dict get $p $name]
            set $role [omegm::stack::at_current $corner [dict get $devices $name] [dict get $at id] \
                [dict get $at vds] [dict get $at vsb] $name]
        }
    }

    # DC gain
    set rn [expr {(1.0 + [dict get $ncas gm] / [dict get $ncas gds]) / [dict get $mirror gds]}]
    set rp [expr {(1.0 + [dict get $pcas gm] / [dict get $pcas gds]) / ([dict get $pair gds] + [dict get $source gds])}]
    set gain [expr {[dict get $pair gm] * $rn * $rp / ($rn + $rp)}]

    # unity frequency and poles, fF and uS
    set cout [expr {[dict get $t cl_pf] * 1000.0 + [dict get $pcas cdb] + [dict get $pcas cgd] \
        + [dict get $ncas cdb] + [dict get $ncas cgd]}]
    set unity [expr {[dict get $pair gm] / (2 * $pi * $cout) * 1e3}]
    set cfold [expr {[dict get $pair cdb] + [dict get $pair cgd] + [dict get $source cdb] \
        + [dict get $source cgd] + [dict get $pcas cgs] + $wiring_ff}]
    set fold_pole [expr {[dict get $pcas gm] / (2 * $pi * $cfold) * 1e3}]
    set cmirror [expr {[dict get $diode cgg] + [dict get $mirror cgg] + [dict get $diode cdb] \
        + [dict get $pcas cdb] + [dict get $pcas cgd] + $wiring_ff}]
    set mirror_pole [expr {[dict get $diode gm] / (2 * $pi * $cmirror) * 1e3}]
    set margin [expr {90.0 - [degrees [expr {$unity / $fold_pole}]] \
        - [degrees [expr {$unity / $mirror_pole}]] + [degrees [expr {$unity / (2 * $mirror_pole)}]]}]

    # input-referred offset, mV
    set pair_sigma [omegm::size::pair_sigma nmos [dict get $pair w] [dict get $pair l] [dict get $pair id] [dict get $pair gm]]
    set source_sigma [omegm::size::pair_sigma pmos [dict get $source w] [dict get $source l] [dict get $source id] [dict get $source gm]]
    set mirror_sigma [omegm::size::pair_sigma nmos [dict get $mirror w] [dict get $mirror l] [dict get $mirror id] [dict get $mirror gm]]
    set sigma [expr {sqrt(pow($pair_sigma, 2) \
        + pow($source_sigma * [dict get $source gm] / [dict get $pair gm], 2) \
        + pow($mirror_sigma * [dict get $mirror gm] / [dict get $pair gm], 2))}]

    return [dict create gain_vv $gain gain_db [db $gain] gbw_mhz $unity pm_deg $margin \
        idd_ua [dict get $point idd_ua] offset_3sigma_mv [expr {3 * $sigma}] pair_sigma_mv $pair_sigma \
        pair_gm_id [dict get $pair gm_id] fold_pole_mhz $fold_pole mirror_pole_mhz $mirror_pole \
        headroom [omegm::stack::margins $point]]
}

# Output range at VDD where the gain stays within 6 dB of its peak, as the
# swing bench defines it: the output moves, the cascodes' VDS follow it, and
# the bottom devices and the pair keep their quiescent POINT.
proc omegm::size::swing {t s corner vdd point} {
    set step  0.02
    set p     [dict get $point points]
    set vds8  [dict get $point vds8]
    set vsd11 [dict get $point vsd11]
    set ib    [dict get $point ib]
    set devices [omegm::stack::devices [lsearch -all -inline -not -exact [omegm::size::rows $t $s] {}]]
    set fold_gds [expr {[dict get $p M1 gds] + [dict get $p M11 gds]}]
    set mirror [dict get $p M8]

    set outputs {}
    set gains   {}
    for {set index 0} {$index * $step <= $vdd} {incr index} {
        set out  [expr {$index * $step}]
        set vds6 [expr {$out - $vds8}]
        set vsd4 [expr {$vdd - $out - $vsd11}]
        if {$vds6 < 0.05 || $vsd4 < 0.05 || [catch {
            set ncas [omegm::stack::at_current $corner [dict get $devices M6] $ib $vds6 $vds8 M6]
            set pcas [omegm::stack::at_current $corner [dict get $devices M4] $ib $vsd4 $vsd11 M4]
        }]} {
            continue
        }
        set rn [expr {(1.0 + [dict get $ncas gm] / [dict get $ncas gds]) / [dict get $mirror gds]}]
        set rp [expr {(1.0 + [dict get $pcas gm] / [dict get $pcas gds]) / $fold_gds}]
        lappend outputs $out
        lappend gains [expr {[dict get $p M1 gm] * $rn * $rp / ($rn + $rp)}]
    }
    if {[llength $gains] == 0} {
        error "no output level at $corner and $vdd V leaves both cascodes on the table"
    }

    # contiguous window about the peak
    set peak [lindex [lsort -real -decreasing -indices $gains] 0]
    set half [expr {[lindex $gains $peak] / 2.0}]
    set low  $peak
    while {$low > 0 && [lindex $gains $low-1] >= $half} { incr low -1 }
    set high $peak
    while {$high < [llength $gains] - 1 && [lindex $gains $high+1] >= $half} { incr high }
    return [expr {[lindex $outputs $high] - [lindex $outputs $low]}]
}

# Sigma of a pair's gate-voltage difference, mV: W, L in um, current in uA,
# gm in uS.
proc omegm::size::pair_sigma {kind width length current gm} {
    variable mismatch
    set area [expr {sqrt($width * $length)}]
    set vt   [expr {[dict get $mismatch $kind vt] / $area}]
    set beta [expr {[dict get $mismatch $kind beta] / 100.0 / $area * $current / $gm * 1e3}]
    return [expr {sqrt($vt * $vt + $beta * $beta)}]
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# A sizing from the swept values: the tail carries twice I1 in fingers of
# the reference, and MB5's length gives the folding sources VSD11 at tt.
proc omegm::size::sizing {t i1 source_fingers pair_finger mirror_fingers mirror_finger l_ncas l_mirror vsd11} {
    set ref [dict get $t ibias_ua]
    set s [dict create i1 $i1 tail_fingers [expr {int(round(2.0 * $i1 / $ref))}] \
        source_fingers $source_fingers pair_finger $pair_finger mirror_fingers $mirror_fingers \
        mirror_finger $mirror_finger l_ncas $l_ncas l_mirror $l_mirror vsd11 $vsd11 mb5_l 1.0]
    # the pair's width leaves VCP alone, so its length is kept for the
    # other widths
    variable lengths
    set key [list $i1 $source_fingers $mirror_fingers $mirror_finger $l_ncas $l_mirror $vsd11]
    if {![info exists lengths($key)]} {
        set lengths($key) [omegm::size::vcp_length $t $s]
    }
    dict set s mb5_l $lengths($key)
    return $s
}

# Points of every corner at the lowest and the nominal supply, keyed
# "CORNER VDD".
proc omegm::size::solve_all {t s} {
    set points [dict create]
    foreach corner [dict get $t corners] {
        foreach vdd [list [dict get $t vdd_min] [dict get $t vdd_nom]] {
            dict set points "$corner $vdd" [omegm::size::solve $t $s $corner $vdd]
        }
    }
    return $points
}

# Worst of each figure over the corners at the lowest supply, the margins
# at the nominal supply at every corner, current and offset at tt there.
proc omegm::size::judge {t s points} {
    set worst [dict create gain_db Inf gbw_mhz Inf pm_deg Inf half_gain_db -Inf quarter_gbw_mhz -Inf headroom_mv Inf]
    foreach corner [dict get $t corners] {
        set point [dict get $points "$corner [dict get $t vdd_min]"]
        set f [omegm::size::figures $t $s $corner $point]
        set half [omegm::size::figures $t $s $corner $point 0.5]
        set quarter [omegm::size::figures $t $s $corner $point 1.0 0.25]
        foreach key {gain_db gbw_mhz pm_deg} {
            dict set worst $key [expr {min([dict get $worst $key], [dict get $f $key])}]
        }
        dict set worst half_gain_db [expr {max([dict get $worst half_gain_db], [dict get $half gain_db])}]
        dict set worst quarter_gbw_mhz [expr {max([dict get $worst quarter_gbw_mhz], [dict get $quarter gbw_mhz])}]
        dict for {name value} [omegm::stack::margins [dict get $points "$corner [dict get $t vdd_nom]"]] {
            dict set worst headroom_mv [expr {min([dict get $worst headroom_mv], $value)}]
        }
    }
    set nominal [omegm::size::figures $t $s tt [dict get $points "tt [dict get $t vdd_nom]"]]
    dict set worst idd_ua [dict get $nominal idd_ua]
    dict set worst offset_3sigma_mv [dict get $nominal offset_3sigma_mv]
    return $worst
}

# Names of the targets that WORST misses.
proc omegm::size::misses {t worst} {
    set missed {}
    foreach key {gain_db gbw_mhz pm_deg} {
        if {[dict get $worst $key] < [dict get $t $key]} { lappend missed $key }
    }
    foreach key {half_gain_db quarter_gbw_mhz} {
        if {[dict get $worst $key] > [dict get $t $key]} { lappend missed $key }
    }
    if {[dict get $worst idd_ua] > [dict get $t current_ua]} { lappend missed current_ua }
    if {[dict get $worst offset_3sigma_mv] > [dict get $t offset_3sigma_mv]} { lappend missed offset_3sigma_mv }
    if {[dict get $worst headroom_mv] < [dict get $t headroom_mv]} { lappend missed headroom_mv }
    return $missed
}

proc omegm::size::worst_swing {t s points} {
    set worst Inf
    foreach corner [dict get $t corners] {
        set vdd [dict get $t vdd_min]
        set worst [expr {min($worst, [omegm::size::swing $t $s $corner $vdd [dict get $points "$corner $vdd"]])}]
    }
    return $worst
}

# The widest swing first (the swing row is the one a single stage misses),
# then the least current, then the largest gain.
proc omegm::size::better {a b} {
    set wide [expr {round([dict get $a worst swing_v] * 100) - round([dict get $b worst swing_v] * 100)}]
    if {$wide != 0} {
        return [expr {$wide > 0}]
    }
    if {[dict get $a worst idd_ua] != [dict get $b worst idd_ua]} {
        return [expr {[dict get $a worst idd_ua] < [dict get $b worst idd_ua]}]
    }
    return [expr {[dict get $a worst gain_db] > [dict get $b worst gain_db]}]
}

proc omegm::size::sweep {t} {
    set best  ""
    set tried 0
    set near  ""
    foreach i1 [dict get $t pair_current_ua] {
    foreach fingers [dict get $t source_fingers] {
    foreach finger [dict get $t pair_finger_um] {
    foreach mirror [dict get $t mirror_fingers] {
    foreach vsd11 [dict get $t vsd_source] {
    foreach mirror_finger [dict get $t mirror_finger_um] {
    foreach l_ncas [dict get $t l_ncas] {
    foreach l_mirror [dict get $t l_mirror] {
        if {$fingers * [dict get $t ibias_ua] / [dict get $t reference_fingers] - $i1 < 0.5} {
            continue
        }
        incr tried
        if {[catch {
            set s [omegm::size::sizing $t $i1 $fingers $finger $mirror $mirror_finger $l_ncas $l_mirror $vsd11]
            set points [omegm::size::solve_all $t $s]
            set worst [omegm::size::judge $t $s $points]
        }]} {
            continue
        }
        set candidate [dict create sizing $s worst $worst]
        set missed [omegm::size::misses $t $worst]
        if {[llength $missed] > 0} {
            if {$near eq "" || [llength $missed] < [llength [dict get $near missed]]} {
                set near [dict merge $candidate [dict create missed $missed]]
            }
            continue
        }

        # the swing only for points that meet every other target
        if {[catch {omegm::size::worst_swing $t $s $points} swing]} {
            continue
        }
        dict set candidate worst swing_v $swing
        if {$best eq "" || [omegm::size::better $candidate $best]} {
            set best $candidate
        }
    }}}}}}}}
    if {$best eq ""} {
        set detail [expr {$near eq "" ? "no point could be evaluated" : "the nearest misses [dict get $near missed]"}]
        error "no sizing of the $tried tried meets the targets ($detail)"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc omegm::size::params_text {t s source} {
    set rule "# [string repeat - 78]"
    set lines [list "# [string repeat = 78]" \
        "# ota.params.tcl  Folded-cascode OTA sizes, written by omegm size" \
        "# [string repeat = 78]" "" \
        "# Generated from [file tail $source] by omegm size; do not edit." "" \
        "block ota" "ports VDD VSS INP INN OUT IBIAS" "" $rule "# Signal path" $rule ""]
    foreach row [omegm::size::rows $t $s] {
        if {$row eq ""} {
            lappend lines "" $rule "# Bias network" $rule ""
            continue
        }
        lassign $row name kind w l nf d g src b
        lappend lines [format "device  %-4s  %-4s  w %-6s l %-4s nf %-3s d %-5s g %-5s s %-4s b %s" \
            $name $kind [format %g $w] [format %g $l] $nf $d $g $src $b]
    }
    return "[join $lines \n]\n"
}

# Figures at tt and the nominal supply, with VDS and VDSAT of every
# stacked device in mV as magnitudes.
proc omegm::size::predicted_text {t s} {
    variable stacked
    set point [omegm::size::solve $t $s tt [dict get $t vdd_nom]]
    set f [omegm::size::figures $t $s tt $point]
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

# Report of the chosen point at every corner, for the designer.
proc omegm::size::report_text {t s worst} {
    set lines [list "omegm size: [dict get $s source_fingers] source fingers, pair [format %g [expr {[dict get $t pair_fingers] * [dict get $s pair_finger]}]] um at [dict get $s i1] uA, mirror [dict get $s mirror_fingers] fingers of [dict get $s mirror_finger] um, L [dict get $s l_mirror] um, NMOS cascode L [dict get $s l_ncas] um, VSD11 [dict get $s vsd11] V at MB5 L [dict get $s mb5_l] um"]
    foreach corner [dict get $t corners] {
        foreach vdd [list [dict get $t vdd_min] [dict get $t vdd_nom]] {
            set point [omegm::size::solve $t $s $corner $vdd]
            set f [omegm::size::figures $t $s $corner $point]
            set margins [lmap {name value} [dict get $f headroom] {format "%s %.0f" $name $value}]
            lappend lines [format "  %-2s %.2f V  gain %5.2f dB  gbw %5.3f MHz  pm %5.1f deg  idd %5.1f uA  offset 3s %4.2f mV  pair gm/ID %4.1f  margins mV: %s" \
                $corner $vdd [dict get $f gain_db] [dict get $f gbw_mhz] [dict get $f pm_deg] \
                [dict get $f idd_ua] [dict get $f offset_3sigma_mv] [dict get $f pair_gm_id] [join $margins ", "]]
        }
    }
    lappend lines [format "  halved lengths: gain at most %.2f dB; quarter pair: GBW at most %.3f MHz; least swing at %.2f V %.3f V" \
        [dict get $worst half_gain_db] [dict get $worst quarter_gbw_mhz] [dict get $t vdd_min] [dict get $worst swing_v]]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc omegm::size_command {arguments} {
    set source    ""
    set output    build/ota/ota.params.tcl
    set predicted build/ota/predicted.tsv
    set tables    ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -o       { set arguments [lassign $arguments output] }
            -p       { set arguments [lassign $arguments predicted] }
            -tables  { set arguments [lassign $arguments tables] }
            default {
                if {$source ne "" || [string index $word 0] eq "-"} { error [omegm::usage] }
                set source $word
            }
        }
    }
    if {$source eq "" || $output eq "" || $predicted eq ""} {
        error [omegm::usage]
    }
    if {$tables ne ""} {
        set omegm::gmid::output $tables
    }

    # Both files are written whole or not at all; a failed run leaves any
    # older ones as they were, older than their inputs, so make runs it again.
    set block [omegm::size::block_of $source]
    if {$block ni {ota opamp}} {
        error "$source: omegm size sizes the blocks ota and opamp, not '$block'"
    }
    if {$block eq "opamp"} {
        set t [omegm::opamp::read_targets $source]
        if {[catch {omegm::opamp::sweep $t} best]} {
            error "$source: $best"
        }
        set s [dict get $best sizing]
        set texts [list [omegm::opamp::params_text $t $s $source] [omegm::opamp::predicted_text $t $s]]
        set report [omegm::opamp::report_text $t $s]
    } else {
        set t [omegm::size::read_targets $source]
        if {[catch {omegm::size::sweep $t} best]} {
            error "$source: $best"
        }
        set s [dict get $best sizing]
        set texts [list [omegm::size::params_text $t $s $source] [omegm::size::predicted_text $t $s]]
        set report [omegm::size::report_text $t $s [dict get $best worst]]
    }
    if {[catch {
        foreach {path text} [list $output [lindex $texts 0] $predicted [lindex $texts 1]] {
            file mkdir [file dirname $path]
            set handle [open $path.partial w]
            puts -nonewline $handle $text
            close $handle
        }
    } message]} {
        file delete -force $output.partial $predicted.partial
        error $message
    }
    file rename -force $output.partial $output
    file rename -force $predicted.partial $predicted
    puts $report
    return $output
}
