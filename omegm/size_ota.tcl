# ==============================================================================
# size_ota.tcl  Equation sizer of the folded-cascode OTA
# ==============================================================================

namespace eval omegm::size {
    # every key a targets file must give; lists may hold several numbers
    variable number_keys {
        cl_pf ibias_ua vdd_min vdd_nom vcm gain_db gbw_mhz pm_deg current_ua
        offset_3sigma_mv headroom_mv half_gain_db quarter_gbw_mhz
        l_pair l_tail l_source l_pcas
        finger_tail finger_source finger_pcas finger_ncas
        pair_fingers pcas_fingers ncas_fingers l_vcp vsb_grid
    }
    variable list_keys {pair_current_ua source_fingers pair_finger_um mirror_fingers mirror_finger_um vds_mirror vsd_source
                        l_ncas l_mirror}
    variable word_keys {block corners}

    # Mismatch of a pair's difference: VT in mV um and current factor in
    # % um, from the kit's per-device sigma times the square root of 2.
    variable mismatch {
        nmos {vt 5.5 beta 0.71}
        pmos {vt 3.1 beta 0.47}
    }

    # bias branches drawn from VDD, each one reference current
    variable bias_branches 4

    # wiring estimate on the folding and mirror nodes, fF
    variable wiring_ff 10

    variable kit {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable curves
    array set curves {}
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
# Device operating points
# ------------------------------------------------------------------------------

# Rows of one gate sweep at the table's VGS steps, used to invert current
# per width into a point; cached, since the sweep repeats the same biases.
proc omegm::size::curve {corner kind length drain bulk {directory ""}} {
    variable curves
    variable kit
    if {$directory eq ""} {
        set directory $omegm::gmid::output
    }
    set key [list $corner $kind $length $drain $bulk $directory]
    if {[info exists curves($key)]} {
        return $curves($key)
    }
    set device [dict get $kit $kind]
    set rows {}
    for {set step 5} {$step <= 132} {incr step} {
        set gate [expr {$step * 0.01}]
        set point [omegm::gmid::lookup_vgs $corner $device $length $drain $bulk $gate $directory]
        if {[llength $rows] == 0 || [dict get $point id_w] > [dict get [lindex $rows end] id_w]} {
            lappend rows $point
        }
    }
    set curves($key) $rows
    return $rows
}

# Operating point of a device of total width WIDTH carrying CURRENT (uA):
# gm and gds in uS, capacitances in fF, voltages in V. Fingers under 1 um
# read the tables drawn at a 0.3 um finger, beside the wide ones, because
# the narrow-width effect raises VTH and VDSAT there.
proc omegm::size::device {corner kind length width current drain bulk {finger 5}} {
    set directory ""
    if {$finger < 1.0} {
        set directory "[string trimright $omegm::gmid::output /]_w0.3"
    }
    set rows    [omegm::size::curve $corner $kind $length $drain $bulk $directory]
    set density [expr {double($current) / $width}]
    set low     [dict get [lindex $rows 0] id_w]
    set high    [dict get [lindex $rows end] id_w]
    if {$density < $low || $density > $high} {
        error "$kind of L $length um at $density uA/um lies outside the table's $low to $high uA/um at $corner"
    }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set upper [lindex $rows $index]
        if {[dict get $upper id_w] >= $density} {
            break
        }
    }
    set lower [lindex $rows $index-1]
    set span  [expr {log([dict get $upper id_w]) - log([dict get $lower id_w])}]
    set share [expr {(log($density) - log([dict get $lower id_w])) / $span}]
    set point [dict create]
    foreach key {vgs gm_id gds_id vth vdsat cgg cgs cgd cdb} {
        set a [dict get $lower $key]
        set b [dict get $upper $key]
        dict set point $key [expr {$a + ($b - $a) * $share}]
    }
    dict set point id  $current
    dict set point w   $width
    dict set point gm  [expr {[dict get $point gm_id] * $current}]
    dict set point gds [expr {[dict get $point gds_id] * $current}]
    foreach key {cgg cgs cgd cdb} {
        dict set point $key [expr {[dict get $point $key] * $width}]
    }
    return $point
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

# Figures of sizing S at CORNER and VDD, with every length times SCALE and
# the pair's width times SHRINK (the planted faults' copies).
proc omegm::size::figures {targets s corner vdd {scale 1.0} {shrink 1.0}} {
    variable wiring_ff
    variable bias_branches
    set t $targets
    set pi [expr {acos(-1)}]
    set grid [dict get $t vsb_grid]

    # assumed quiescent voltages
    set vds8 [dict get $s vds8]
    set vds6 [expr {[dict get $t vcm] - $vds8}]
    set vsd11 [dict get $s vsd11]
    set vsd4 [expr {$vdd - [dict get $t vcm] - $vsd11}]
    if {$vsd4 < 0.05} {
        error "VDD $vdd V leaves the PMOS cascode $vsd4 V"
    }

    set i1 [dict get $s i1]
    set ib [dict get $s ib]
    set if [expr {$i1 + $ib}]
    set pair [omegm::size::device $corner nmos [expr {[dict get $t l_pair] * $scale}] \
        [expr {[dict get $s w1] * $shrink}] $i1 [expr {$vdd - $vsd11 - [dict get $t vcm] + 0.35}] $grid]
    set source [omegm::size::device $corner pmos [expr {[dict get $t l_source] * $scale}] \
        [dict get $s w10] $if $vsd11 0]
    set pcas [omegm::size::device $corner pmos [expr {[dict get $t l_pcas] * $scale}] \
        [dict get $s w4] $ib $vsd4 $grid]
    set ncas [omegm::size::device $corner nmos [expr {[dict get $s l_ncas] * $scale}] \
        [dict get $s w6] $ib $vds6 $grid]
    set mirror [omegm::size::device $corner nmos [expr {[dict get $s l_mirror] * $scale}] \
        [dict get $s w8] $ib $vds8 0]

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
    set cmirror [expr {2 * [dict get $mirror cgg] + [dict get $ncas cdb] + [dict get $pcas cdb] + $wiring_ff}]
    set mirror_pole [expr {[dict get $mirror gm] / (2 * $pi * $cmirror) * 1e3}]
    set margin [expr {90.0 - [degrees [expr {$unity / $fold_pole}]] \
        - [degrees [expr {$unity / $mirror_pole}]] + [degrees [expr {$unity / (2 * $mirror_pole)}]]}]

    # supply current, reference included
    set current [expr {2 * $if + $bias_branches * [dict get $t ibias_ua]}]

    # input-referred offset, mV
    set pair_sigma [omegm::size::pair_sigma nmos [dict get $pair w] [dict get $t l_pair] $i1 [dict get $pair gm]]
    set source_sigma [omegm::size::pair_sigma pmos [dict get $source w] [dict get $t l_source] $if [dict get $source gm]]
    set mirror_sigma [omegm::size::pair_sigma nmos [dict get $mirror w] [dict get $s l_mirror] $ib [dict get $mirror gm]]
    set sigma [expr {sqrt(pow($pair_sigma, 2) \
        + pow($source_sigma * [dict get $source gm] / [dict get $pair gm], 2) \
        + pow($mirror_sigma * [dict get $mirror gm] / [dict get $pair gm], 2))}]

    # VDS less VDSAT of the output stack at the assumed quiescent point, mV.
    # The mirror's input cascode M5 has only what VGS7 leaves above VDS7,
    # and no mirror geometry on the tables gives both M5 and M7 80 mV, so
    # its margin is reported, not held.
    set vds5 [expr {[dict get $mirror vgs] - $vds8}]
    set headroom [dict create \
        M11 [expr {($vsd11 - [dict get $source vdsat]) * 1e3}] \
        M4  [expr {($vsd4 - [dict get $pcas vdsat]) * 1e3}] \
        M6  [expr {($vds6 - [dict get $ncas vdsat]) * 1e3}] \
        M8  [expr {($vds8 - [dict get $mirror vdsat]) * 1e3}]]
    set input_cascode [expr {($vds5 - [dict get $ncas vdsat]) * 1e3}]

    return [dict create gain_vv $gain gain_db [db $gain] gbw_mhz $unity pm_deg $margin \
        idd_ua $current offset_3sigma_mv [expr {3 * $sigma}] pair_sigma_mv $pair_sigma \
        pair_gm_id [dict get $pair gm_id] fold_pole_mhz $fold_pole mirror_pole_mhz $mirror_pole \
        headroom $headroom input_cascode_mv $input_cascode]
}

# Output range at VDD where the gain stays within 6 dB of its peak, as the
# swing bench defines it: the output moves, the cascodes' VDS follow it, and
# the bottom devices and the pair keep their quiescent point.
proc omegm::size::swing {targets s corner vdd} {
    set t $targets
    set grid  [dict get $t vsb_grid]
    set step  0.02
    set vds8  [dict get $s vds8]
    set vsd11 [dict get $s vsd11]
    set ib    [dict get $s ib]
    set pair [omegm::size::device $corner nmos [dict get $t l_pair] [dict get $s w1] [dict get $s i1] \
        [expr {$vdd - $vsd11 - [dict get $t vcm] + 0.35}] $grid]
    set source [omegm::size::device $corner pmos [dict get $t l_source] [dict get $s w10] \
        [expr {[dict get $s i1] + $ib}] $vsd11 0]
    set mirror [omegm::size::device $corner nmos [dict get $s l_mirror] [dict get $s w8] $ib $vds8 0]
    set fold_gds [expr {[dict get $pair gds] + [dict get $source gds]}]

    set outputs {}
    set gains   {}
    for {set index 0} {$index * $step <= $vdd} {incr index} {
        set out  [expr {$index * $step}]
        set vds6 [expr {$out - $vds8}]
        set vsd4 [expr {$vdd - $out - $vsd11}]
        if {$vds6 < 0.05 || $vsd4 < 0.05 || [catch {
            set ncas [omegm::size::device $corner nmos [dict get $s l_ncas] [dict get $s w6] $ib [format %.2f $vds6] $grid]
            set pcas [omegm::size::device $corner pmos [dict get $t l_pcas] [dict get $s w4] $ib [format %.2f $vsd4] $grid]
        }]} {
            continue
        }
        set rn [expr {(1.0 + [dict get $ncas gm] / [dict get $ncas gds]) / [dict get $mirror gds]}]
        set rp [expr {(1.0 + [dict get $pcas gm] / [dict get $pcas gds]) / $fold_gds}]
        lappend outputs $out
        lappend gains [expr {[dict get $pair gm] * $rn * $rp / ($rn + $rp)}]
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

proc omegm::size::sizing {t i1 source_fingers pair_finger mirror_fingers {vds8 ""} {vsd11 ""} {mirror_finger ""} {l_ncas ""} {l_mirror ""}} {
    if {$l_ncas eq ""} { set l_ncas [lindex [dict get $t l_ncas] 0] }
    if {$l_mirror eq ""} { set l_mirror [lindex [dict get $t l_mirror] 0] }
    if {$mirror_finger eq ""} { set mirror_finger [lindex [dict get $t mirror_finger_um] 0] }
    if {$vds8 eq ""} { set vds8 [lindex [dict get $t vds_mirror] 0] }
    if {$vsd11 eq ""} { set vsd11 [lindex [dict get $t vsd_source] 0] }
    set source_unit [expr {[dict get $t ibias_ua] / 2.0}]
    set if [expr {$source_fingers * $source_unit}]
    return [dict create i1 $i1 ib [expr {$if - $i1}] \
        w1  [expr {[dict get $t pair_fingers] * $pair_finger}] \
        w10 [expr {$source_fingers * [dict get $t finger_source]}] \
        w4  [expr {[dict get $t pcas_fingers] * [dict get $t finger_pcas]}] \
        w6  [expr {[dict get $t ncas_fingers] * [dict get $t finger_ncas]}] \
        w8  [expr {$mirror_fingers * $mirror_finger}] mirror_finger $mirror_finger \
        source_fingers $source_fingers pair_finger $pair_finger mirror_fingers $mirror_fingers \
        vds8 $vds8 vsd11 $vsd11 l_ncas $l_ncas l_mirror $l_mirror]
}

# Worst of each figure over the corners at the lowest supply; errors of a
# point (a bias off the table) make it infeasible, not fatal.
proc omegm::size::judge {t s} {
    set worst [dict create gain_db Inf gbw_mhz Inf pm_deg Inf half_gain_db -Inf quarter_gbw_mhz -Inf headroom_mv Inf]
    foreach corner [dict get $t corners] {
        set f [omegm::size::figures $t $s $corner [dict get $t vdd_min]]
        set half [omegm::size::figures $t $s $corner [dict get $t vdd_min] 0.5]
        set quarter [omegm::size::figures $t $s $corner [dict get $t vdd_min] 1.0 0.25]
        foreach key {gain_db gbw_mhz pm_deg} {
            dict set worst $key [expr {min([dict get $worst $key], [dict get $f $key])}]
        }
        dict set worst half_gain_db [expr {max([dict get $worst half_gain_db], [dict get $half gain_db])}]
        dict set worst quarter_gbw_mhz [expr {max([dict get $worst quarter_gbw_mhz], [dict get $quarter gbw_mhz])}]
    }
    set nominal [omegm::size::figures $t $s tt [dict get $t vdd_nom]]
    dict for {name value} [dict get $nominal headroom] {
        dict set worst headroom_mv [expr {min([dict get $worst headroom_mv], $value)}]
    }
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

proc omegm::size::worst_swing {t s} {
    set worst Inf
    foreach corner [dict get $t corners] {
        set worst [expr {min($worst, [omegm::size::swing $t $s $corner [dict get $t vdd_min]])}]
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
    foreach vds8 [dict get $t vds_mirror] {
    foreach vsd11 [dict get $t vsd_source] {
    foreach mirror_finger [dict get $t mirror_finger_um] {
    foreach l_ncas [dict get $t l_ncas] {
    foreach l_mirror [dict get $t l_mirror] {
        set s [omegm::size::sizing $t $i1 $fingers $finger $mirror $vds8 $vsd11 $mirror_finger $l_ncas $l_mirror]
        if {[dict get $s ib] < 0.5} {
            continue
        }
        incr tried
        if {[catch {omegm::size::judge $t $s} worst]} {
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
        if {[catch {omegm::size::worst_swing $t $s} swing]} {
            continue
        }
        dict set candidate worst swing_v $swing
        if {$best eq "" || [omegm::size::better $candidate $best]} {
            set best $candidate
        }
    }}}}}}}}}
    if {$best eq ""} {
        set detail [expr {$near eq "" ? "no point could be evaluated" : "the nearest misses [dict get $near missed]"}]
        error "no sizing of the $tried tried meets the targets ($detail)"
    }
    return $best
}

# ------------------------------------------------------------------------------
# Bias network
# ------------------------------------------------------------------------------

# Sizes of the cascode bias devices at tt and the nominal supply. MB7 runs
# at M6's current density and MB8 sets VCN = VGS6 + VDS8; MB5 sets VCP so
# that the folding sources keep their VSD under the PMOS cascodes.
proc omegm::size::bias {t s} {
    set vdd   [dict get $t vdd_nom]
    set ref   [dict get $t ibias_ua]
    set grid  [dict get $t vsb_grid]
    set vds8  [dict get $s vds8]
    set vsd11 [dict get $s vsd11]
    set ib    [dict get $s ib]

    # VCN
    set mb7_nf [expr {max(1, int(round([dict get $t ncas_fingers] * $ref / $ib)))}]
    set ncas [omegm::size::device tt nmos [dict get $s l_ncas] [dict get $s w6] $ib \
        [expr {[dict get $t vcm] - $vds8}] $grid]
    set vcn [expr {[dict get $ncas vgs] + $vds8}]
    set mb7 [omegm::size::device tt nmos [dict get $s l_ncas] \
        [expr {$mb7_nf * [dict get $t finger_ncas]}] $ref [format %.2f [expr {$vcn / 2.0}]] $grid]
    set mb8_vds [format %.2f [expr {$vcn - [dict get $mb7 vgs]}]]
    set point [omegm::gmid::lookup_vgs tt sg13_lv_nmos [dict get $s l_mirror] $mb8_vds 0 [format %.2f $vcn]]
    set mb8_w [expr {max(0.15, round(100.0 * $ref / [dict get $point id_w]) / 100.0)}]

    # VCP
    set pcas [omegm::size::device tt pmos [dict get $t l_pcas] [dict get $s w4] $ib \
        [expr {$vdd - [dict get $t vcm] - $vsd11}] $grid]
    set vsg5 [format %.2f [expr {$vsd11 + [dict get $pcas vgs]}]]
    set point [omegm::gmid::lookup_vgs tt sg13_lv_pmos [dict get $t l_vcp] $vsg5 0 $vsg5]
    set mb5_w [expr {max(0.15, round(100.0 * $ref / [dict get $point id_w]) / 100.0)}]

    return [dict create mb7_nf $mb7_nf mb8_w $mb8_w mb5_w $mb5_w vcn $vcn vsg5 $vsg5]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc omegm::size::params_text {t s source} {
    set lp [dict get $t l_pair]
    set lt [dict get $t l_tail]
    set ls [dict get $t l_source]
    set lc [dict get $t l_pcas]
    set ln [dict get $s l_ncas]
    set lm [dict get $s l_mirror]
    set ft [dict get $t finger_tail]
    set fs [dict get $t finger_source]
    set nf1 [dict get $t pair_fingers]
    set nf4 [dict get $t pcas_fingers]
    set nf6 [dict get $t ncas_fingers]
    set nf8 [dict get $s mirror_fingers]
    set nf10 [dict get $s source_fingers]
    set nf9 [expr {int(round(2.0 * [dict get $s i1] / [dict get $t ibias_ua]))}]
    set w1 [format %g [dict get $s w1]]
    set b [omegm::size::bias $t $s]
    set fn [dict get $t finger_ncas]
    set rows [list \
        [list M1  nmos $w1 $lp $nf1 F1 INP TAIL VSS] \
        [list M2  nmos $w1 $lp $nf1 F2 INN TAIL VSS] \
        [list M10 pmos [dict get $s w10] $ls $nf10 F1 VBP VDD VDD] \
        [list M11 pmos [dict get $s w10] $ls $nf10 F2 VBP VDD VDD] \
        [list M3  pmos [dict get $s w4] $lc $nf4 X VCP F1 VDD] \
        [list M4  pmos [dict get $s w4] $lc $nf4 OUT VCP F2 VDD] \
        [list M5  nmos [dict get $s w6] $ln $nf6 X VCN N1 VSS] \
        [list M6  nmos [dict get $s w6] $ln $nf6 OUT VCN N2 VSS] \
        [list M7  nmos [dict get $s w8] $lm $nf8 N1 X VSS VSS] \
        [list M8  nmos [dict get $s w8] $lm $nf8 N2 X VSS VSS] \
        {} \
        [list M9  nmos [expr {$nf9 * $ft}] $lt $nf9 TAIL IBIAS VSS VSS] \
        [list MB1 nmos $ft $lt 1 IBIAS IBIAS VSS VSS] \
        [list MB2 nmos $ft $lt 1 VBP IBIAS VSS VSS] \
        [list MB3 pmos [expr {2 * $fs}] $ls 2 VBP VBP VDD VDD] \
        [list MB4 nmos $ft $lt 1 VCP IBIAS VSS VSS] \
        [list MB5 pmos [dict get $b mb5_w] [dict get $t l_vcp] 1 VCP VCP VDD VDD] \
        [list MB6 pmos [expr {2 * $fs}] $ls 2 VCN VBP VDD VDD] \
        [list MB7 nmos [expr {[dict get $b mb7_nf] * $fn}] $ln [dict get $b mb7_nf] VCN VCN NB VSS] \
        [list MB8 nmos [dict get $b mb8_w] $lm 1 NB VCN VSS VSS]]

    set rule "# [string repeat - 78]"
    set lines [list "# [string repeat = 78]" \
        "# ota.params.tcl  Folded-cascode OTA sizes, written by omegm size" \
        "# [string repeat = 78]" "" \
        "# Generated from [file tail $source] by omegm size; do not edit." "" \
        "block ota" "ports VDD VSS INP INN OUT IBIAS" "" $rule "# Signal path" $rule ""]
    foreach row $rows {
        if {$row eq ""} {
            lappend lines "" $rule "# Bias network" $rule ""
            continue
        }
        lassign $row name kind w l nf d g s b
        lappend lines [format "device  %-4s  %-4s  w %-6s l %-4s nf %-3s d %-5s g %-5s s %-4s b %s" \
            $name $kind [format %g $w] [format %g $l] $nf $d $g $s $b]
    }
    return "[join $lines \n]\n"
}

proc omegm::size::predicted_text {t s} {
    set f [omegm::size::figures $t $s tt [dict get $t vdd_nom]]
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

# Report of the chosen point at every corner, for the designer.
proc omegm::size::report_text {t s worst} {
    set lines [list "omegm size: [dict get $s source_fingers] source fingers, pair [format %g [dict get $s w1]] um at [dict get $s i1] uA, branch [dict get $s ib] uA, mirror [dict get $s mirror_fingers] fingers of [dict get $s mirror_finger] um, L [dict get $s l_mirror] um, NMOS cascode L [dict get $s l_ncas] um, VDS8 [dict get $s vds8] V, VSD11 [dict get $s vsd11] V"]
    foreach corner [dict get $t corners] {
        foreach vdd [list [dict get $t vdd_min] [dict get $t vdd_nom]] {
            set f [omegm::size::figures $t $s $corner $vdd]
            lappend lines [format "  %-2s %.2f V  gain %5.2f dB  gbw %5.3f MHz  pm %5.1f deg  idd %5.1f uA  offset 3s %4.2f mV  pair gm/ID %4.1f" \
                $corner $vdd [dict get $f gain_db] [dict get $f gbw_mhz] [dict get $f pm_deg] \
                [dict get $f idd_ua] [dict get $f offset_3sigma_mv] [dict get $f pair_gm_id]]
        }
    }
    set nominal [omegm::size::figures $t $s tt [dict get $t vdd_nom]]
    lappend lines [format "  halved lengths: gain at most %.2f dB; quarter pair: GBW at most %.3f MHz; least swing at %.2f V %.3f V" \
        [dict get $worst half_gain_db] [dict get $worst quarter_gbw_mhz] [dict get $t vdd_min] [dict get $worst swing_v]]
    set margins [lmap {name value} [dict get $nominal headroom] {format "%s %.0f" $name $value}]
    lappend lines [format "  VDS less VDSAT at tt and %.2f V, mV: %s; input cascode M5 %.0f (reported, not held)" \
        [dict get $t vdd_nom] [join $margins ", "] [dict get $nominal input_cascode_mv]]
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
