# ==============================================================================
# margin.tcl  VDS less VDSAT of every stacked device
# ==============================================================================

namespace eval omegm::margin {
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

    # sizes of one finger agree within this, um
    variable size_tolerance 0.001
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Instances of the kit's MOS models in subcircuit CELL, each a dict of name,
# model, d g s b (lower case), w, l (um) and fingers. Continuation lines are
# joined first. Other elements of the cell are skipped.
proc omegm::margin::read_netlist {path cell} {
    variable models
    if {![file isfile $path]} {
        error "netlist $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set inside 0
    set found  0
    set result {}
    set wanted [dict values $models]
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            incr found
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match x* $first]} {
            continue
        }
        set positional {}
        set keys {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
                dict set keys [string tolower $key] $value
            } elseif {[dict size $keys] == 0} {
                lappend positional $word
            } else {
                error "$path: garbled instance line, a net after a parameter: $line"
            }
        }
        set model [lindex $positional end]
        if {$model ni $wanted} {
            continue
        }
        if {[llength $positional] != 5} {
            error "$path: $model instance without four nets: $line"
        }
        set instance [dict create name $first model $model]
        foreach terminal {d g s b} net [lrange $positional 0 3] {
            dict set instance $terminal [string tolower $net]
        }
        foreach key {w l} {
            if {![dict exists $keys $key]} {
                error "$path: $model instance $first lacks $key: $line"
            }
            dict set instance $key [omegm::margin::metres_um $path $line [dict get $keys $key]]
        }
        set fingers 1
        if {[dict exists $keys ng]} {
            set fingers [dict get $keys ng]
            if {![regexp {^[1-9][0-9]*$} $fingers]} {
                error "$path: ng '$fingers' is not a finger count: $line"
            }
        }
        dict set instance fingers $fingers
        lappend result $instance
    }
    if {$found == 0} {
        error "netlist $path holds no subcircuit $cell"
    }
    if {$found > 1} {
        error "netlist $path holds subcircuit $cell $found times"
    }
    if {$inside} {
        error "netlist $path: subcircuit $cell has no .ends"
    }
    return $result
}

# A SPICE length with an optional scale letter, returned in um.
proc omegm::margin::metres_um {path line value} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $value -> number scale]} {
        error "$path: size '$value' is not a length: $line"
    }
    set factor 1.0
    if {$scale ne ""} {
        set factor [dict get $scales [string tolower $scale]]
    }
    set um [expr {$number * $factor * 1e6}]
    if {$um <= 0 || $um != $um || $um > 1e6} {
        error "$path: size '$value' is not a length: $line"
    }
    return $um
}

# ------------------------------------------------------------------------------
# Devices to instances
# ------------------------------------------------------------------------------

# Assigns every MOS instance of the netlist to the device of the params with
# the same model, gate, body, drain and source (in either order), length and
# finger width. Extraction splits devices into fingers and renames them, so
# names are never compared. An instance with all four terminals on one net is
# a dummy. Returns a dict from device name to its list of instance names;
# every device must be found with all its fingers.
proc omegm::margin::assign {devices instances} {
    variable models
    variable size_tolerance
    set found {}
    set count {}
    dict for {name device} $devices {
        dict set found $name {}
        dict set count $name 0
    }

    foreach instance $instances {
        set nets [list [dict get $instance d] [dict get $instance g] [dict get $instance s] [dict get $instance b]]
        if {[llength [lsort -unique $nets]] == 1} {
            continue
        }
        set finger [expr {[dict get $instance w] / [dict get $instance fingers]}]
        set ends   [lsort [list [dict get $instance d] [dict get $instance s]]]
        set matches {}
        dict for {name device} $devices {
            if {[dict get $models [dict get $device kind]] ne [dict get $instance model]} {
                continue
            }
            if {[string tolower [dict get $device g]] ne [dict get $instance g]
                || [string tolower [dict get $device b]] ne [dict get $instance b]} {
                continue
            }
            if {[lsort [list [string tolower [dict get $device d]] [string tolower [dict get $device s]]]] ne $ends} {
                continue
            }
            set device_finger [expr {double([dict get $device w]) / [dict get $device nf]}]
            if {abs([dict get $device l] - [dict get $instance l]) > $size_tolerance
                || abs($device_finger - $finger) > $size_tolerance} {
                continue
            }
            lappend matches $name
        }
        set label "[dict get $instance name] ([dict get $instance model] d [dict get $instance d] g [dict get $instance g]\
                   s [dict get $instance s] b [dict get $instance b], finger [format %.4g $finger] um, l [format %.4g [dict get $instance l]] um)"
        if {[llength $matches] == 0} {
            error "instance $label matches no device of the params"
        }
        if {[llength $matches] > 1} {
            error "instance $label matches devices [join $matches {, }] alike"
        }
        set name [lindex $matches 0]
        dict lappend found $name [dict get $instance name]
        dict incr count $name [dict get $instance fingers]
    }

    dict for {name device} $devices {
        if {[dict get $count $name] != [dict get $device nf]} {
            error "device $name found with [dict get $count $name] of its [dict get $device nf] fingers in the netlist"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Deck and log
# ------------------------------------------------------------------------------

proc omegm::margin::probe {instance model quantity} {
    return "@n.xdut.$instance.n$model\[$quantity\]"
}

proc omegm::margin::deck_lines {header netlist circuit probes} {
    set lines [list "* margin  VDS and VDSAT of every stacked finger at quiescence"]
    lappend lines ".include $header" ".include $netlist" {*}$circuit
    lappend lines ".control" "set num_threads=1" "op"
    foreach {instance model} $probes {
        foreach quantity {vds vdss} {
            lappend lines "print [omegm::margin::probe $instance $model $quantity]"
        }
    }
    lappend lines ".endc" ".end"
    return $lines
}

# The value of every probe in the log, which must appear exactly once and be
# finite; an error line voids the run.
proc omegm::margin::read_log {text probes} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp -nocase {\m(aborted|interrupted due to error)\M} $line]} {
            error "ngspice: $line"
        }
    }
    set values {}
    foreach {instance model} $probes {
        foreach quantity {vds vdss} {
            set name [omegm::margin::probe $instance $model $quantity]
            set value [omegm::spice::value $text $name]
            if {abs($value) > 1e3} {
                error "the log gives $name as '$value', not a voltage"
            }
            dict set values "$instance $quantity" $value
        }
    }
    return $values
}

# Least margin of each stacked device over its fingers, mV, in the order of
# the params.
proc omegm::margin::judge {stacked found values} {
    set result {}
    foreach name $stacked {
        set least {}
        foreach instance [dict get $found $name] {
            set vds  [dict get $values "$instance vds"]
            set vdss [dict get $values "$instance vdss"]
            set margin [expr {(abs($vds) - abs($vdss)) * 1e3}]
            if {$least eq "" || $margin < $least} {
                set least $margin
            }
        }
        dict set result $name $least
    }
    return $result
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc omegm::margin_command {arguments} {
    global env
    set usage "usage: omegm margin PARAMS -circuit DECK \[-exempt NAME ...\] \[-netlist FILE\] \[-header FILE\] \[-work DIR\]"
    set params_path ""
    set circuit_path ""
    set exempt {}
    set options {}
    foreach name {netlist header work} variable {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {[info exists env($variable)]} {
            dict set options $name $env($variable)
        } else {
            dict set options $name ""
        }
    }
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set word [lindex $arguments $index]
        switch -- $word {
            -circuit - -exempt - -netlist - -header - -work {
                incr index
                if {$index >= [llength $arguments]} {
                    error "$word needs a value\n$usage"
                }
                set value [lindex $arguments $index]
                switch -- $word {
                    -circuit { set circuit_path $value }
                    -exempt  { lappend exempt $value }
                    default  { dict set options [string range $word 1 end] $value }
                }
            }
            default {
                if {$params_path ne "" || [string match -* $word]} {
                    error "unexpected argument '$word'\n$usage"
                }
                set params_path $word
            }
        }
    }
    if {$params_path eq "" || $circuit_path eq ""} {
        error $usage
    }
    dict for {name value} $options {
        if {$value eq ""} {
            error "no $name given: set -$name or the signoff variable"
        }
    }

    set params  [omegm::params::read $params_path]
    set block   [dict get $params block]
    set devices {}
    foreach {name device} [dict get $params devices] {
        if {[dict get $device kind] in {nmos pmos}} {
            dict set devices $name $device
        }
    }
    foreach name $exempt {
        if {![dict exists $devices $name]} {
            error "exempt device $name is no MOS device of $params_path"
        }
    }

    # Diodes and the exempt devices are mapped but not held.
    set stacked {}
    dict for {name device} $devices {
        if {[dict get $device d] ne [dict get $device g] && $name ni $exempt} {
            lappend stacked $name
        }
    }
    if {[llength $stacked] == 0} {
        error "$params_path has no stacked device to hold"
    }

    set instances [omegm::margin::read_netlist [dict get $options netlist] $block]
    set found     [omegm::margin::assign $devices $instances]
    set probes {}
    foreach name $stacked {
        foreach instance [dict get $found $name] {
            lappend probes $instance [dict get $omegm::margin::models [dict get $devices $name kind]]
        }
    }

    set lines [omegm::margin::deck_lines [file normalize [dict get $options header]] \
        [file normalize [dict get $options netlist]] [omegm::spice::circuit $circuit_path] $probes]
    set text [omegm::spice::run [dict get $options work] margin $lines]
    set margins [omegm::margin::judge $stacked $found [omegm::margin::read_log $text $probes]]

    set least {}
    dict for {name value} $margins {
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    puts [format "margin_mv = %.2f" $least]
    dict for {name value} $margins {
        puts [format "margin_%s_mv = %.2f" [string tolower $name] $value]
    }
}
