# ==============================================================================
# model.tcl  Macromodel cards of the amplifiers and the decay cell
# ==============================================================================

namespace eval omegm::model {
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

    # the sizing point: tt, nominal supply, 27 C
    variable header {
        .lib cornerMOSlv.lib mos_tt
        .lib cornerRES.lib res_typ
        .lib cornerCAP.lib cap_typ
        .temp 27
        .param vdd=1.2
    }
    variable reference_a 2e-6
    variable supplies    {VDD VSS}
}

# ------------------------------------------------------------------------------
# Roles of the devices
# ------------------------------------------------------------------------------

# The pair device driven by INP; the output devices with a channel on OUT.
# A two-stage amplifier has an output device whose source is a supply and
# whose gate is an inner node, the first stage's output; the other output
# device is its sink. A single stage drives OUT with its cascodes, and the
# one on the pair's side (sharing its source node with the pair's drain) is
# the stage that the first-stage current passes.
proc omegm::model::roles {params} {
    variable supplies
    set devices [dict get $params devices]
    set mos {}
    foreach {name device} $devices {
        if {[dict get $device kind] in {nmos pmos}} {
            dict set mos $name $device
        }
    }
    set pair {}
    dict for {name device} $mos {
        if {[dict get $device g] eq "INP"} {
            lappend pair $name
        }
    }
    if {[llength $pair] != 1} {
        error "[llength $pair] devices are driven by INP, not one"
    }
    set pair [lindex $pair 0]

    set output {}
    dict for {name device} $mos {
        if {"OUT" in [list [dict get $device d] [dict get $device s]]} {
            lappend output $name
        }
    }
    set driver {}
    foreach name $output {
        set device [dict get $mos $name]
        if {[dict get $device s] in $supplies && [dict get $device g] ni [concat $supplies IBIAS INP INN OUT]
            && [string match V* [dict get $device g]] == 0} {
            lappend driver $name
        }
    }
    if {[llength $driver] > 1} {
        error "devices [join $driver {, }] all drive OUT from a supply"
    }
    if {[llength $driver] == 1} {
        set driver [lindex $driver 0]
        set sink [lsearch -all -inline -not -exact $output $driver]
        if {[llength $sink] != 1} {
            error "the output stage of $driver has [llength $sink] sinks, not one"
        }
        set first [dict get $mos $driver g]
        set cap {}
        set res {}
        foreach {name device} $devices {
            if {[dict get $device kind] eq "cap" && "OUT" in [list [dict get $device p] [dict get $device n]]} {
                lappend cap $name
            }
            if {[dict get $device kind] eq "res" && $first in [list [dict get $device p] [dict get $device n]]} {
                lappend res $name
            }
        }
        if {[llength $cap] != 1 || [llength $res] != 1} {
            error "the Miller network holds [llength $cap] capacitors on OUT and [llength $res] resistors on $first, not one each"
        }
        return [dict create stages 2 pair $pair driver $driver sink [lindex $sink 0] first $first \
                    cc [lindex $cap 0] rz [lindex $res 0] output $output]
    }

    # the side of the pair whose drain feeds an output cascode
    set cascode {}
    dict for {side device} $mos {
        if {[dict get $device g] ni {INP INN}} {
            continue
        }
        foreach name $output {
            if {[dict get $device d] in [list [dict get $mos $name d] [dict get $mos $name s]]} {
                lappend cascode [list $side $name [dict get $device d]]
            }
        }
    }
    if {[llength $cascode] != 1} {
        error "[llength $cascode] output devices share a drain node of the pair, not one"
    }
    lassign [lindex $cascode 0] side driver drain
    return [dict create stages 1 pair $side driver $driver first $drain output $output]
}

# Devices in series from OUT to each rail, along their channels.
proc omegm::model::stacks {params} {
    variable supplies
    set devices {}
    foreach {name device} [dict get $params devices] {
        if {[dict get $device kind] in {nmos pmos}} {
            dict set devices $name $device
        }
    }
    set result {}
    foreach rail $supplies {
        set kind [expr {$rail eq "VDD" ? "pmos" : "nmos"}]
        set node OUT
        set chain {}
        while {$node ne $rail} {
            set next {}
            dict for {name device} $devices {
                if {[dict get $device kind] ne $kind || $name in $chain} {
                    continue
                }
                if {[dict get $device d] eq $node} {
                    lappend next [list $name [dict get $device s]]
                } elseif {[dict get $device s] eq $node} {
                    lappend next [list $name [dict get $device d]]
                }
            }
            if {[llength $next] != 1} {
                error "OUT reaches $rail through [llength $next] $kind devices at $node, not one"
            }
            lassign [lindex $next 0] name node
            lappend chain $name
        }
        dict set result $rail $chain
    }
    return $result
}

# ------------------------------------------------------------------------------
# Card
# ------------------------------------------------------------------------------

proc omegm::model::probe {name model quantity} {
    return "@n.xdut.x[string tolower $name].n$model\[$quantity\]"
}

proc omegm::model::card {name work} {
    variable models
    variable header
    variable reference_a
    set root    [file dirname $omegm::home]
    set params  [omegm::params::read [file join $root designs $name $name.params.tcl]]
    set netlist [file join $root build netlist $name.spice]
    set benches [file join $root designs $name benches]
    set roles   [roles $params]
    set stacks  [stacks $params]
    set devices [dict get $params devices]
    set head    [lmap line [split [string trim $header] \n] {string trim $line}]

    # devices probed: the roles, both output stacks and every channel on
    # the first stage's output
    set first  [dict get $roles first]
    set on_first {}
    foreach {device entry} $devices {
        if {[dict get $entry kind] in {nmos pmos} && $first in [list [dict get $entry d] [dict get $entry s]]} {
            lappend on_first $device
        }
    }
    set probed [lsort -unique [concat [dict get $roles pair] [dict get $roles driver] [dict get $roles output] \
                                   {*}[dict values $stacks] $on_first]]

    # operating point of the follower at 0.6 V
    set lines [list "* model  Operating point of $name for its macromodel" {*}$head ".include $netlist"]
    lappend lines {*}[omegm::spice::circuit [file join $benches op.sp]]
    if {[dict get $roles stages] == 2} {
        set rz [dict get $devices [dict get $roles rz]]
        lappend lines "vzero zp 0 dc 1" "xzero zp 0 0 rppd w=[dict get $rz w]u l=[dict get $rz l]u"
    }
    lappend lines ".control" "set num_threads=1" "op" "print v(out)" "print v(inp)" "print v(ibias)" "print i(vsupply)"
    if {[dict get $roles stages] == 2} {
        lappend lines "print i(vzero)" "print @c.xdut.x[string tolower [dict get $roles cc]].c1\[capacitance\]"
    }
    foreach device $probed {
        set model [dict get $models [dict get $devices $device kind]]
        foreach quantity {gm gds vdss cgg cgsol cgdol cdd cjd cgd} {
            lappend lines "print [probe $device $model $quantity]"
        }
    }
    lappend lines ".endc" ".end"
    set log [omegm::spice::run [file join $work op] op $lines]

    set get [dict create]
    foreach device $probed {
        set model [dict get $models [dict get $devices $device kind]]
        foreach quantity {gm gds vdss cgg cgsol cgdol cdd cjd cgd} {
            dict set get $device $quantity [omegm::spice::value $log [probe $device $model $quantity]]
        }
        dict set get $device cdb [expr {[dict get $get $device cdd] + [dict get $get $device cjd] - [dict get $get $device cgd]}]
        dict set get $device cin [expr {[dict get $get $device cgg] + [dict get $get $device cgsol] + [dict get $get $device cgdol]}]
    }

    # loop gain of the follower, by the block's own loop bench
    set loop [omegm::spice::run [file join $work loop] loop [list "* loop  Loop gain of $name for its macromodel" {*}$head \
        ".include $netlist" {*}[lrange [split [omegm::spice::read_file [file join $benches loop.sp]] \n] 1 end]]]
    set gain [expr {pow(10.0, [omegm::spice::value $loop gain_db] / 20.0)}]

    # parameters
    set pair   [dict get $roles pair]
    set driver [dict get $roles driver]
    set gm1    [dict get $get $pair gm]
    set gm2    [dict get $get $driver gm]
    set card [dict create gm1 $gm1 gm2 $gm2 \
                  vos   [expr {[omegm::spice::value $log v(out)] - [omegm::spice::value $log v(inp)]}] \
                  idd   [expr {-[omegm::spice::value $log i(vsupply)] - $reference_a}] \
                  vbias [omegm::spice::value $log v(ibias)] iref $reference_a]
    foreach rail {VDD VSS} key {vhigh vlow} {
        set sum 0.0
        foreach device [dict get $stacks $rail] {
            set sum [expr {$sum + abs([dict get $get $device vdss])}]
        }
        dict set card $key $sum
    }
    set c1 0.0
    foreach device $on_first {
        if {[dict get $devices $device d] eq $first} {
            set c1 [expr {$c1 + [dict get $get $device cdb]}]
        }
    }
    set c2 0.0
    foreach device [dict get $roles output] {
        set c2 [expr {$c2 + [dict get $get $device cdb]}]
    }
    if {[dict get $roles stages] == 2} {
        set sink [dict get $roles sink]
        set r2 [expr {1.0 / ([dict get $get $driver gds] + [dict get $get $sink gds])}]
        dict set card r2 $r2
        dict set card r1 [expr {$gain / ($gm1 * $gm2 * $r2)}]
        dict set card c1 [expr {$c1 + [dict get $get $driver cin]}]
        dict set card c2 $c2
        dict set card cc [omegm::spice::value $log @c.xdut.x[string tolower [dict get $roles cc]].c1\[capacitance\]]
        dict set card rz [expr {1.0 / [omegm::spice::value $log i(vzero)] * -1.0}]
    } else {
        dict set card r1 [expr {1.0 / $gm2}]
        dict set card r2 [expr {$gain / $gm1}]
        dict set card c1 [expr {$c1 + [dict get $get $driver cin]}]
        dict set card c2 $c2
        dict set card cc 0
        dict set card rz 1
    }
    dict for {key value} $card {
        if {$value != $value || ($key ni {vos} && $value < 0)} {
            error "parameter $key of $name is $value"
        }
    }
    dict set card gbw_mhz [omegm::spice::value $loop gbw_mhz]
    dict set card fitted [expr {[dict get $roles stages] == 2 ? "c1" : "c2"}]
    return $card
}

# GBW of the card in the block's own loop bench, MHz.
proc omegm::model::card_gbw {name card osdi work} {
    variable header
    set root    [file dirname $omegm::home]
    set benches [file join $root designs $name benches]
    file mkdir $work
    set channel [open [file join $work card.spice] w]
    puts -nonewline $channel [card_text $name $card]
    close $channel
    set head [lmap line [split [string trim $header] \n] {string trim $line}]
    set lines [list "* loop  Loop gain of the macromodel of $name" {*}$head ".include [file join $work card.spice]" \
                   {*}[lrange [split [omegm::spice::read_file [file join $benches loop.sp]] \n] 1 end]]
    return [omegm::spice::value [omegm::spice::run $work loop $lines [file normalize $osdi]] gbw_mhz]
}

# The one capacitance that the device figures leave least certain (the
# first stage's node of a two-stage amplifier, the output node of a single
# stage, which stand in for the poles and the mirror doublet left out) is
# fitted by bisection on a log scale until the card's GBW in the loop bench
# lies within 0.2 % of the block's. A fit that does not close in 40 runs
# fails.
proc omegm::model::fit {name card osdi work} {
    set key    [dict get $card fitted]
    set target [dict get $card gbw_mhz]
    set low    -18.0
    set high   -10.0
    for {set run 0} {$run < 40} {incr run} {
        set middle [expr {($low + $high) / 2.0}]
        dict set card $key [expr {pow(10.0, $middle)}]
        set gbw [card_gbw $name $card $osdi [file join $work fit]]
        if {abs($gbw / $target - 1) < 0.002} {
            return $card
        }
        # more capacitance, less GBW
        if {$gbw > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    error "the fit of $key of $name did not reach $target MHz in 40 runs"
}

# The card: a model of the amplifier module and a subcircuit of the block's
# own name and ports, so that a bench takes it in place of the netlist.
proc omegm::model::card_text {name card} {
    set lines [list "* $name  Macromodel card of $name, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit" \
                   "* [dict get $card fitted] is fitted to the block's GBW of [format %.4g [dict get $card gbw_mhz]] MHz in its loop bench"]
    set parameters {}
    foreach key {gm1 r1 c1 gm2 r2 c2 cc rz vos vlow vhigh idd vbias iref} {
        lappend parameters [format "%s=%.4g" $key [dict get $card $key]]
    }
    lappend lines ".model ${name}_macro amplifier [lrange $parameters 0 6]"
    lappend lines "+ [lrange $parameters 7 end]"
    lappend lines ".subckt $name VDD VSS INP INN OUT IBIAS"
    lappend lines "Namp VDD VSS INP INN OUT IBIAS ${name}_macro"
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Decay cell
# ------------------------------------------------------------------------------

# The figures of an amplifier card that the decay model takes: its DC gain,
# its unity-gain frequency from the Miller capacitor (gm1 / 2 pi Cc), its
# offset and its output window.
proc omegm::model::amplifier {path} {
    set text [omegm::spice::read_file $path]
    set values {}
    foreach key {gm1 r1 gm2 r2 cc vos vlow vhigh} {
        set hits [regexp -all -inline -nocase "\\s$key=(\\S+)" $text]
        if {[llength $hits] != 2} {
            error "$path gives $key [expr {[llength $hits] / 2}] times, not once"
        }
        set value [lindex $hits 1]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$path gives $key as '$value', not a number"
        }
        if {$key ne "vos" && $value <= 0} {
            error "$path gives $key as $value, not a positive figure"
        }
        dict set values $key $value
    }
    set pi [expr {acos(-1.0)}]
    return [dict create \
                gain  [expr {[dict get $values gm1] * [dict get $values r1] * [dict get $values gm2] * [dict get $values r2]}] \
                gbw   [expr {[dict get $values gm1] / (2 * $pi * [dict get $values cc])}] \
                vos   [dict get $values vos] \
                vlow  [dict get $values vlow] \
                vhigh [dict get $values vhigh]]
}

# The one rppd unit that every resistor of the cell is built from.
proc omegm::model::unit {params} {
    set sizes {}
    foreach {name device} [dict get $params devices] {
        if {[dict get $device kind] eq "res"} {
            lappend sizes [list [dict get $device w] [dict get $device l]]
        }
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        error "the resistors come in [llength $sizes] sizes, not one unit"
    }
    return [lindex $sizes 0]
}

# The decay cell's card at tt, 1.2 V and 27 C: the rppd unit's resistance
# and capacitance, the capacitors as drawn, the supply current and the
# references' inputs at rest; the amplifiers' figures come from their card.
proc omegm::model::decay_card {params netlist amplifier work} {
    variable header
    variable reference_a
    set head    [lmap line [split [string trim $header] \n] {string trim $line}]
    set devices [dict get $params devices]
    lassign [unit $params] unit_w unit_l
    set capacitors {cf CF ct0 CT0 ct1 CT1 ct2 CT2}
    foreach {key name} $capacitors {
        if {![dict exists $devices $name] || [dict get $devices $name kind] ne "cap"} {
            error "the decay params hold no capacitor $name"
        }
    }

    # at rest: VIN and U at VCM, the word of t1c1 (a = 1, b = 2), code 0
    set nets {VDD vdd VSS 0 VCM vcm VIN vin U u UEN uen Y y IBIAS1 ibias1 IBIAS2 ibias2 A[1] high B[2] high}
    set instance xdut
    foreach port [dict get $params ports] {
        if {[dict exists $nets $port]} {
            append instance " " [dict get $nets $port]
        } elseif {[regexp {^[ABT]\[[0-9]+\]$} $port]} {
            append instance " 0"
        } else {
            error "the decay cell has a port $port that its macromodel lacks"
        }
    }
    set lines [list "* model  Operating point of decay for its macromodel" {*}$head ".include $netlist" \
                   "vsupply  vdd    0       dc 1.2" \
                   "vcommon  vcm    0       dc 0.6" \
                   "vinput   vin    0       dc 0.6" \
                   "vaux     u      0       dc 0.6" \
                   "venable  uen    0       dc 0" \
                   "vword    high   0       dc 1.2" \
                   "iref1    vdd    ibias1  dc $reference_a" \
                   "iref2    vdd    ibias2  dc $reference_a" \
                   "$instance decay" \
                   "cload    y      0       1p" \
                   "vunit    up     0       dc 1" \
                   "xunit    up     0       0  rppd w=${unit_w}u l=${unit_l}u" \
                   "vshunt   us     0       dc 0 ac 1" \
                   "xshunt   us     us      0  rppd w=${unit_w}u l=${unit_l}u"]
    lappend lines ".control" "set num_threads=1" "op" "print v(ibias1)" "print v(ibias2)" \
        "print i(vsupply)" "print i(vunit)"
    foreach {key name} $capacitors {
        lappend lines "print @c.xdut.x[string tolower $name].c1\[capacitance\]"
    }

    # the unit's capacitance to the substrate, both ends driven
    lappend lines "ac lin 1 1k 1k" "let cunit = -imag(i(vshunt))/(2*pi*1e3)" "print cunit" ".endc" ".end"
    set log [omegm::spice::run [file join $work op] op $lines]

    set card [dict create ru [expr {-1.0 / [omegm::spice::value $log i(vunit)]}] cu [omegm::spice::value $log cunit]]
    foreach {key name} $capacitors {
        dict set card $key [omegm::spice::value $log @c.xdut.x[string tolower $name].c1\[capacitance\]]
    }
    set card [dict merge $card [omegm::model::amplifier $amplifier]]
    dict set card idd   [expr {-[omegm::spice::value $log i(vsupply)] - 2 * $reference_a}]
    dict set card vbias [expr {([omegm::spice::value $log v(ibias1)] + [omegm::spice::value $log v(ibias2)]) / 2}]
    dict set card iref  $reference_a
    dict for {key value} $card {
        if {$value != $value || ($key ne "vos" && $value <= 0)} {
            error "parameter $key of decay is $value"
        }
    }
    dict set card ports [dict get $params ports]
    return $card
}

proc omegm::model::decay_text {card amplifier} {
    set lines [list "* decay  Macromodel card of decay, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit" \
                   "* gbw (gm1 / 2 pi cc), gain, vos, vlow and vhigh come from the amplifier card [file tail $amplifier]"]
    set parameters {}
    foreach key {ru cu cf ct0 ct1 ct2 gbw gain vos vlow vhigh idd vbias iref} {
        lappend parameters [format "%s=%.4g" $key [dict get $card $key]]
    }
    set ports [join [dict get $card ports]]
    lappend lines ".model decay_macro decay [lrange $parameters 0 6]"
    lappend lines "+ [lrange $parameters 7 end]"
    lappend lines ".subckt decay $ports"
    lappend lines "Ncell $ports decay_macro"
    lappend lines ".ends decay"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Coefficient store
# ------------------------------------------------------------------------------

# Time from the falling edge of RE at half VDD to QA at half VDD, over
# its eight bits, at the pattern bench's timing: 0x00 written to row 0 and
# read, then row 2 read, which holds a fresh 1 in every cell. The store's
# idle supply current comes from an operating point with every input low.
proc omegm::model::edram_card {store retention work} {
    variable header
    set head [lmap line [split [string trim $header] \n] {string trim $line}]
    set head [linsert $head 0 ".lib cornerHBT.lib hbt_typ"]
    if {![string is double -strict $retention] || $retention <= 0} {
        error "retention '$retention' is not a time in seconds above 0"
    }
    if {![file isfile $store]} {
        error "netlist $store not found"
    }

    # three cycles of 50 ns from 20 ns: write row 0, read row 0, read row 2
    set outputs {}
    foreach latch {qa qb} {
        foreach bit {7 6 5 4 3 2 1 0} {
            lappend outputs $latch$bit
        }
    }
    set lines [list "* model  Read delay of the store for its macromodel" {*}$head ".include $store" \
                   ".csparam supply={vdd}" \
                   ".option method=gear" \
                   "vsupply  vdd    0       {vdd}" \
                   "xdut     vdd 0 0 a1 0 we re pre_n 0 0 0 0 0 0 0 0 [join $outputs { }] edram" \
                   "va1      a1     0       pwl(0 0 119.9n 0 120n {vdd})" \
                   "vwe      we     0       pwl(0 0 24.9n 0 25n {vdd} 44.9n {vdd} 45n 0)" \
                   "vre      re     0       pwl(0 0 79.9n 0 80n {vdd} 99.9n {vdd} 100n 0 129.9n 0 130n {vdd} 149.9n {vdd} 150n 0)" \
                   "vpre_n   pre_n  0       pwl(0 0 77.9n 0 78n {vdd} 109.9n {vdd} 110n 0 127.9n 0 128n {vdd} 159.9n {vdd} 160n 0)"]
    for {set column 0} {$column < 8} {incr column} {
        lappend lines [format "cwbl%d    xdut.wbl%d 0    10f" $column $column] [format "crbl%d    xdut.rbl%d 0    10f" $column $column]
    }
    for {set row 0} {$row < 8} {incr row} {
        lappend lines [format "cwwl%d    xdut.wwl%d 0    40f" $row $row] [format "crwl%d    xdut.rwl%d 0    40f" $row $row]
    }
    set preset {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            lappend preset "v(xdut.xcell${row}_$column.sn)={vdd}"
        }
    }
    lappend lines ".ic [join $preset { }]"
    lappend lines ".control" "set num_threads=1" "let half = supply/2" "tran 10p 170n 0 0.2n" \
        "meas tran re_fall when v(re)=\$&half fall=1" "meas tran re_rise when v(re)=\$&half fall=2"
    foreach bit {7 6 5 4 3 2 1 0} {
        lappend lines "meas tran fall_$bit when v(qa$bit)=\$&half fall=1 from=100n to=120n" \
            "meas tran rise_$bit when v(qa$bit)=\$&half rise=1 from=150n to=170n" \
            "let tfall_$bit = fall_$bit - re_fall" "let trise_$bit = rise_$bit - re_rise" \
            "print tfall_$bit" "print trise_$bit"
    }
    lappend lines ".endc" ".end"
    set log [omegm::spice::run [file join $work read] read $lines]
    set card [dict create]
    foreach edge {trise tfall} {
        set total 0.0
        foreach bit {7 6 5 4 3 2 1 0} {
            set total [expr {$total + [omegm::spice::value $log ${edge}_$bit]}]
        }
        dict set card $edge [expr {$total / 8}]
    }

    # idle supply current of the whole store
    set instance "xdut     vdd 0 [lrepeat 14 0]"
    for {set bit 0} {$bit < 16} {incr bit} {
        append instance " q$bit"
    }
    set lines [list "* model  Idle supply current of the store for its macromodel" {*}$head ".include $store" \
                   "vsupply  vdd    0       dc 1.2" "$instance edram" \
                   ".control" "set num_threads=1" "op" "let idle = -i(vsupply)" "print idle" ".endc" ".end"]
    set log [omegm::spice::run [file join $work idle] idle $lines]
    dict set card idd [omegm::spice::value $log idle]
    dict set card retention $retention
    dict for {key value} $card {
        if {$value != $value || $value <= 0} {
            error "parameter $key of edram is $value"
        }
    }
    return $card
}

proc omegm::model::edram_text {card} {
    set ports {VDD VSS A[2] A[1] A[0] WE RE PRE_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
               QA[7] QA[6] QA[5] QA[4] QA[3] QA[2] QA[1] QA[0] QB[7] QB[6] QB[5] QB[4] QB[3] QB[2] QB[1] QB[0]}
    set ports [join $ports]
    set parameters {}
    foreach key {trise tfall retention idd} {
        lappend parameters [format "%s=%.4g" $key [dict get $card $key]]
    }
    set lines [list "* edram  Macromodel card of edram, written by omegm model at tt, 1.2 V, 27 C; do not edit" \
                   "* trise and tfall from reads of the store at the pattern's timing, idd from its operating point, retention as given" \
                   ".model edram_macro edram [join $parameters { }]" \
                   ".subckt edram $ports" \
                   "Nstore $ports edram_macro" \
                   ".ends edram"]
    return [join $lines \n]\n
}

proc omegm::model_command {arguments} {
    set usage "usage: omegm model NAME -osdi FILE -o FILE \[-work DIR\]\n       omegm model decay -amplifier CARD -o FILE \[-work DIR\]\n       omegm model edram -retention SECONDS -o FILE \[-work DIR\]"
    set name [lindex $arguments 0]
    set options [dict create -o "" -osdi "" -amplifier "" -retention "" -work [file join [file dirname $omegm::home] build models $name]]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key] || $value eq ""} {
            error $usage
        }
        dict set options $key $value
    }
    if {$name eq "" || [llength $arguments] % 2 != 1 || [dict get $options -o] eq ""} {
        error $usage
    }

    # the decay cell takes an amplifier card, the store its retention, an
    # amplifier a compiled model
    if {$name eq "decay"} {
        if {[dict get $options -amplifier] eq "" || [dict get $options -osdi] ne "" || [dict get $options -retention] ne ""} {
            error $usage
        }
    } elseif {$name eq "edram"} {
        if {[dict get $options -retention] eq "" || [dict get $options -osdi] ne "" || [dict get $options -amplifier] ne ""} {
            error $usage
        }
    } elseif {[dict get $options -retention] ne ""} {
        error $usage
    } elseif {[dict get $options -osdi] eq "" || [dict get $options -amplifier] ne ""} {
        error $usage
    }

    set output [dict get $options -o]
    set work   [dict get $options -work]
    set root   [file dirname $omegm::home]
    if {$name eq "decay"} {
        set amplifier [dict get $options -amplifier]
        set params  [omegm::params::read [file join $root designs decay decay.params.tcl]]
        set netlist [file join $root build netlist decay.spice]
        set text [omegm::model::decay_text [omegm::model::decay_card $params $netlist $amplifier $work] $amplifier]
    } elseif {$name eq "edram"} {
        set store [file join $root build netlist edram.spice]
        set text [omegm::model::edram_text [omegm::model::edram_card $store [dict get $options -retention] $work]]
    } else {
        set card [omegm::model::card $name $work]
        set card [omegm::model::fit $name $card [dict get $options -osdi] $work]
        set text [omegm::model::card_text $name $card]
    }
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
