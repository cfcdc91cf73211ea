# ==============================================================================
# merge.tcl  Parallel fingers of an extracted netlist as one device
# ==============================================================================

namespace eval omegm::merge {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# A SPICE number with an optional scale suffix, as a double.
proc omegm::merge::number {value where} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $value -> mantissa scale]} {
        error "$where: '$value' is not a number"
    }
    set factor 1.0
    if {$scale ne ""} {
        set factor [dict get $scales [string tolower $scale]]
    }
    set result [expr {double($mantissa) * $factor}]
    if {$result != $result || abs($result) > 1e30} {
        error "$where: '$value' is not a finite number"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Instance lines
# ------------------------------------------------------------------------------

# A kit MOS instance as a dict (name, nets d g s b, model, params in order),
# or an empty dict for any other line.
proc omegm::merge::instance {line where} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] == 0} {
            lappend positional $word
        } else {
            error "$where: a net after a parameter: $line"
        }
    }
    set model [string tolower [lindex $positional end]]
    if {$model ni $models} {
        return {}
    }
    if {[llength $positional] != 5} {
        error "$where: $model instance without four nets: $line"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$where: $model instance lacks $key: $line"
        }
    }
    set count 1
    if {[dict exists $params m]} {
        set count [dict get $params m]
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "$where: m '$count' is not a device count: $line"
        }
    }
    set fingers 1
    if {[dict exists $params ng]} {
        set fingers [dict get $params ng]
        if {![regexp {^[1-9][0-9]*$} $fingers]} {
            error "$where: ng '$fingers' is not a finger count: $line"
        }
    }
    set width [number [dict get $params w] $where]
    set length [number [dict get $params l] $where]
    if {$width <= 0 || $length <= 0} {
        error "$where: $model instance with a size that is not positive: $line"
    }
    foreach key {ad as pd ps} {
        if {[dict exists $params $key] && [number [dict get $params $key] $where] < 0} {
            error "$where: $model instance with a negative $key: $line"
        }
    }
    set result [dict create name [lindex $words 0] model $model params $params \
        width $width length $length fingers $fingers count $count]
    foreach terminal {d g s b} net [lrange $positional 0 3] {
        dict set result $terminal $net
    }
    return $result
}

# Devices are parallel when model, gate, body, the pair of drain and source,
# width, length, finger count and every other parameter agree.
proc omegm::merge::key {device} {
    set ends [lsort [list [dict get $device d] [dict get $device s]]]
    set others {}
    foreach {key value} [dict get $device params] {
        if {$key ni {w l ng ad as pd ps m}} {
            lappend others $key=$value
        }
    }
    return [list [dict get $device model] [dict get $device g] [dict get $device b] $ends \
        [format %.6g [dict get $device width]] [format %.6g [dict get $device length]] \
        [dict get $device fingers] [lsort $others]]
}

# One instance line for a group of parallel devices, oriented as the first:
# the first one's sizes with m set to the count of devices, and the diffusion areas and
# perimeters averaged by net, so a finger drawn the other way round adds its
# source area to the drain's. The kit's lv models divide the outer fringe
# capacitance by ng, so fingers merged into ng would lose part of it; m
# multiplies every part of the device alike.
proc omegm::merge::merged_line {group where} {
    set first [lindex $group 0]
    set drain [dict get $first d]
    set count 0
    set totals [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]
    set given [dict create ad 0 as 0 pd 0 ps 0]
    foreach device $group {
        set params [dict get $device params]
        set weight [dict get $device count]
        incr count $weight
        set flipped [expr {[dict get $device d] ne $drain}]
        foreach {own other} {ad as as ad pd ps ps pd} {
            if {![dict exists $params $own]} {
                continue
            }
            set target [expr {$flipped ? $other : $own}]
            dict set given $target 1
            dict set totals $target [expr {[dict get $totals $target] + $weight * [number [dict get $params $own] $where]}]
        }
    }
    set words [list [dict get $first name]]
    foreach terminal {d g s b} {
        lappend words [dict get $first $terminal]
    }
    lappend words [dict get $first model]
    foreach key {ad pd as ps} {
        if {[dict get $given $key]} {
            lappend words $key=[format %.6g [expr {[dict get $totals $key] / $count}]]
        }
    }
    foreach {key value} [dict get $first params] {
        if {$key ni {ad as pd ps m}} {
            lappend words $key=$value
        }
    }
    lappend words m=$count
    return [join $words " "]
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# The netlist's text with the parallel MOS fingers of every subcircuit
# merged; every other line is kept as read. Returns the text and the
# counts of devices before and after.
proc omegm::merge::text {text path} {
    set joined {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
            lappend numbers $number
        }
    }

    set output {}
    set groups [dict create]
    set order {}
    set inside 0
    set subcircuits 0
    set before 0
    set after 0
    foreach line $joined number $numbers {
        set where "$path:$number"
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$where: .subckt inside a subcircuit"
            }
            set inside 1
            incr subcircuits
            lappend output $line
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {
                error "$where: .ends outside a subcircuit"
            }
            foreach key $order {
                set group [dict get $groups $key]
                if {[llength $group] == 1} {
                    lappend output [dict get [lindex $group 0] line]
                } else {
                    lappend output [merged_line $group $where]
                }
                incr after
            }
            set groups [dict create]
            set order {}
            set inside 0
            lappend output $line
            continue
        }
        set device [instance $line $where]
        if {[dict size $device] == 0} {
            lappend output $line
            continue
        }
        if {!$inside} {
            error "$where: MOS instance outside a subcircuit"
        }
        dict set device line $line
        incr before
        set key [key $device]
        if {![dict exists $groups $key]} {
            lappend order $key
        }
        dict lappend groups $key $device
    }
    if {$inside} {
        error "$path: subcircuit without .ends"
    }
    if {$subcircuits == 0} {
        error "$path: no subcircuit"
    }
    if {$before == 0} {
        error "$path: no MOS instance of the kit"
    }
    return [list [join $output \n] $before $after]
}

proc omegm::merge_command {arguments} {
    set usage "usage: omegm merge NETLIST -o FILE"
    set input ""
    set output ""
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        if {$word eq "-o"} {
            incr index
            if {$index >= [llength $arguments]} {
                error "-o needs a value\n$usage"
            }
            set output [lindex $arguments $index]
        } elseif {$input eq "" && ![string match -* $word]} {
            set input $word
        } else {
            error "unexpected argument '$word'\n$usage"
        }
    }
    if {$input eq "" || $output eq ""} {
        error $usage
    }
    if {![file isfile $input]} {
        error "netlist $input not found"
    }
    set channel [open $input]
    set text [read $channel]
    close $channel
    lassign [omegm::merge::text $text $input] merged before after

    file mkdir [file dirname $output]
    set partial $output.partial
    set channel [open $partial w]
    puts $channel "* Parallel MOS fingers of $input merged by omegm merge"
    puts -nonewline $channel $merged
    close $channel
    file rename -force $partial $output
    puts "merged $before MOS fingers into $after devices: $output"
}
