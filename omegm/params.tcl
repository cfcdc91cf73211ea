# ==============================================================================
# params.tcl  Reader of a block's params file
# ==============================================================================

namespace eval omegm::params {
    # Kit device names, the keys each one needs, and what each terminal is
    # to the connectivity check: a channel carries DC current, a gate, body
    # or capacitor plate does not.
    variable kinds {
        nmos {model sg13_lv_nmos keys {w l nf d g s b} terminals {d channel g gate s channel b body}}
        pmos {model sg13_lv_pmos keys {w l nf d g s b} terminals {d channel g gate s channel b body}}
        res  {model rppd         keys {w l p n b}      terminals {p channel n channel b body}}
        cap  {model cap_cmim     keys {w l p n}        terminals {p plate n plate}}
    }

    # MOS bounds in um, from the keys KIND_minW, KIND_maxW, KIND_minL,
    # KIND_maxL and KIND_maxNG of the kit's KLayout PyCell technology file.
    # The PyCell divides w by ng, so the width bounds hold one finger.
    variable mos_bounds {
        nmos {min_finger 0.15 max_finger 10 min_length 0.13 max_length 10 max_fingers 100}
        pmos {min_finger 0.15 max_finger 10 min_length 0.13 max_length 10 max_fingers 100}
    }
    variable kit_file "the kit's KLayout PyCell technology file"

    # Passive bounds in um and um2, after the SG13G2 layout rules (Rppd.a,
    # Rppd.e, MIM.a, MIM.f, MIM.g) and the kit's PCell limit of 1 mm a side.
    # A MIM's area is bounded apart from its sides, because a 1.14 um square
    # has 1.2996 um2 and fails MIM.f.
    variable passive_bounds {
        res {w {0.5 1000} l {0.5 1000}}
        cap {w {1.14 1000} l {1.14 1000} area {1.3 5625}}
    }

    # Names that SPICE, Magic and netgen all read alike. ngspice folds case,
    # so two nets may not differ in case alone.
    variable name_pattern {^[A-Za-z][A-Za-z0-9_]*$}
    variable net_pattern  {^[A-Za-z][A-Za-z0-9_]*(\[[0-9]+\])?$}

    # a plain decimal: no sign, hex, inf or nan
    variable size_pattern {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable count_pattern {^[1-9][0-9]*$}

    # A placed block's params file is DESIGNS/BLOCK/BLOCK.params.tcl, with the
    # project's designs folder unless the caller names another.
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable designs [file join $root designs]

    # A port of a placed block counts in the parent as the strongest terminal
    # that it reaches inside the block, in this order.
    variable role_order {channel plate gate body}
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

# Returns a dict: block, ports, devices (ordered list of name/dict pairs),
# instances (ordered, each with its block, port map and line), blocks (the
# params of each placed block by name) and roles (each port's role in a
# parent). Placed blocks are looked up in DESIGNS, by default the project's.
proc omegm::params::read {path {designs ""}} {
    if {$designs eq ""} {
        set designs $omegm::params::designs
    }
    set done {}
    return [omegm::params::read_block $path $designs {} done]
}

# CHAIN holds the blocks being read above this one, DONE the blocks already
# read in full.
proc omegm::params::read_block {path designs chain doneVar} {
    upvar 1 $doneVar done
    if {![file readable $path] || ![file isfile $path]} {
        error "params file $path cannot be read"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set result [dict create block "" ports {} devices {} instances {} blocks {} roles {}]
    set seen   {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line]} {
            error "$path:$number: garbled line: $line"
        }
        set keyword [lindex $line 0]
        set words   [lrange $line 1 end]
        if {$keyword in {block ports} && [dict exists $seen $keyword]} {
            error "$path:$number: second $keyword line (the first is line [dict get $seen $keyword])"
        }
        switch -- $keyword {
            block {
                set name [omegm::params::one_word $path $number $words]
                omegm::params::check_name $path $number "block name" $name
                dict set result block $name
            }
            ports {
                omegm::params::check_ports $path $number $words
                dict set result ports $words
            }
            device {
                omegm::params::add_device result $path $number $words
            }
            instance {
                omegm::params::add_instance result $path $number $words
            }
            default {
                error "$path:$number: garbled line: $line"
            }
        }
        dict set seen $keyword $number
    }

    if {[dict get $result block] eq ""} {
        error "$path: no block line"
    }
    if {[llength [dict get $result ports]] == 0} {
        error "$path: no ports line"
    }
    if {[dict size [dict get $result devices]] == 0 && [dict size [dict get $result instances]] == 0} {
        error "$path: no device or instance lines"
    }
    lappend chain [dict get $result block]
    foreach name [dict keys [dict get $result instances]] {
        omegm::params::place result $path $designs $chain done $name
    }
    dict set result roles [omegm::params::check_nets $path $result [dict get $seen ports]]
    return $result
}

proc omegm::params::one_word {path number words} {
    if {[llength $words] != 1} {
        error "$path:$number: expected one word, got '$words'"
    }
    return [lindex $words 0]
}

# ------------------------------------------------------------------------------
# Names
# ------------------------------------------------------------------------------

proc omegm::params::check_name {path number what name} {
    variable name_pattern
    if {![regexp $name_pattern $name]} {
        error "$path:$number: $what '$name' is not a legal SPICE name (a letter, then letters, digits or _)"
    }
}

proc omegm::params::check_net {path number owner net} {
    variable net_pattern
    if {![regexp $net_pattern $net]} {
        error "$path:$number: net '$net' of $owner is not a legal node name (a letter, then letters, digits or _, and an optional \[N\])"
    }
}

proc omegm::params::check_ports {path number ports} {
    if {[llength $ports] == 0} {
        error "$path:$number: ports line names no port"
    }
    set folded {}
    foreach port $ports {
        omegm::params::check_net $path $number "the ports line" $port
        set key [string tolower $port]
        if {[dict exists $folded $key]} {
            error "$path:$number: port '$port' given twice (as '[dict get $folded $key]' too)"
        }
        dict set folded $key $port
    }
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

proc omegm::params::add_device {resultVar path number words} {
    upvar 1 $resultVar result
    variable kinds
    variable size_pattern
    variable count_pattern

    lassign $words name kind
    set pairs [lrange $words 2 end]
    if {$name eq "" || $kind eq ""} {
        error "$path:$number: a device line takes a name, a kind and key-value pairs"
    }
    omegm::params::check_name $path $number "device name" $name
    if {![dict exists $kinds $kind]} {
        error "$path:$number: unknown device kind '$kind' for $name (known: [dict keys $kinds])"
    }
    if {[llength $pairs] % 2 != 0} {
        error "$path:$number: odd key-value list for $name"
    }
    omegm::params::check_unique $result $path $number device $name

    set keys  [dict get $kinds $kind keys]
    set given {}
    foreach {key value} $pairs {
        if {$key ni $keys} {
            error "$path:$number: unknown key '$key' for $kind device $name"
        }
        if {[dict exists $given $key]} {
            error "$path:$number: $name gives key '$key' twice ('[dict get $given $key]' and '$value')"
        }
        dict set given $key $value
    }
    foreach key $keys {
        if {![dict exists $given $key]} {
            error "$path:$number: $name lacks key '$key'"
        }
    }

    # sizes
    foreach key {w l} {
        set value [dict get $pairs $key]
        if {![regexp $size_pattern $value]} {
            error "$path:$number: $name has $key '$value', not a positive number in um"
        }
        set converted [expr {double($value)}]
        if {!($converted > 0 && $converted < Inf)} {
            error "$path:$number: $name has $key '$value', which converts to $converted, not a finite positive number in um"
        }
    }
    if {$kind in {nmos pmos}} {
        omegm::params::check_mos_size $path $number $name $kind $pairs
    } else {
        omegm::params::check_passive_size $path $number $name $kind $pairs
    }

    # terminals
    foreach key [dict keys [dict get $kinds $kind terminals]] {
        omegm::params::check_net $path $number "$name ($key)" [dict get $pairs $key]
    }
    if {$kind in {nmos pmos}} {
        if {[dict get $pairs d] eq [dict get $pairs g] && [dict get $pairs g] eq [dict get $pairs s]} {
            error "$path:$number: $name has drain, gate and source all on '[dict get $pairs d]', so it does nothing"
        }
    } elseif {[dict get $pairs p] eq [dict get $pairs n]} {
        error "$path:$number: $name has both terminals on '[dict get $pairs p]', so it does nothing"
    }

    dict set pairs kind  $kind
    dict set pairs model [dict get $kinds $kind model]
    dict set pairs line  $number
    dict set result devices $name $pairs
}

# Finger count, total width, length and finger width against the kit's
# bounds. The total comes before the finger, so that a width no layout
# can hold is named as such.
proc omegm::params::check_mos_size {path number name kind pairs} {
    variable kinds
    variable count_pattern
    variable mos_bounds
    variable kit_file
    set model   [dict get $kinds $kind model]
    set bounds  [dict get $mos_bounds $kind]
    set width   [dict get $pairs w]
    set length  [dict get $pairs l]
    set fingers [dict get $pairs nf]
    dict with bounds {}

    # finger count
    if {![regexp $count_pattern $fingers]} {
        error "$path:$number: $name has nf '$fingers', not a whole number of fingers"
    }
    if {$fingers > $max_fingers} {
        error "$path:$number: $name has nf $fingers, over the kit's maximum of $max_fingers fingers for $model (${kind}_maxNG in $kit_file)"
    }

    # total width
    set most [expr {$max_fingers * $max_finger}]
    if {$width > $most + 1e-9} {
        error "$path:$number: $name has w $width um, over the greatest total width of [format %.10g $most] um that a layout of $model can hold ($max_fingers fingers of $max_finger um, ${kind}_maxNG and ${kind}_maxW in $kit_file)"
    }

    # length
    if {$length < $min_length - 1e-9} {
        error "$path:$number: $name has l $length um, under the kit's minimum length of $min_length um for $model (${kind}_minL in $kit_file)"
    }
    if {$length > $max_length + 1e-9} {
        error "$path:$number: $name has l $length um, over the kit's maximum length of $max_length um for $model (${kind}_maxL in $kit_file)"
    }

    # finger width
    set finger [expr {double($width) / $fingers}]
    set shown  [format %.10g $finger]
    if {$finger < $min_finger - 1e-9} {
        error "$path:$number: $name has fingers of $shown um (w $width over nf $fingers), under the kit's minimum finger width of $min_finger um for $model (${kind}_minW in $kit_file)"
    }
    if {$finger > $max_finger + 1e-9} {
        error "$path:$number: $name has fingers of $shown um (w $width over nf $fingers), over the kit's maximum finger width of $max_finger um for $model (${kind}_maxW in $kit_file)"
    }
}

# Sides, and for a capacitor its area, against the kit's bounds.
proc omegm::params::check_passive_size {path number name kind pairs} {
    variable kinds
    variable passive_bounds
    set model  [dict get $kinds $kind model]
    set bounds [dict get $passive_bounds $kind]
    dict for {key range} $bounds {
        lassign $range least most
        if {$key eq "area"} {
            set value [expr {double([dict get $pairs w]) * [dict get $pairs l]}]
            set shown "an area of [format %.10g $value] um2"
            set unit  um2
        } else {
            set value [dict get $pairs $key]
            set shown "$key $value um"
            set unit  um
        }
        if {$value < $least - 1e-9} {
            error "$path:$number: $name has $shown, under the kit's minimum of $least $unit for $model"
        }
        if {$value > $most + 1e-9} {
            error "$path:$number: $name has $shown, over the kit's maximum of $most $unit for $model"
        }
    }
}

# Devices and instances share the netlist's X names, which SPICE reads
# without regard to case.
proc omegm::params::check_unique {result path number what name} {
    foreach group {devices instances} other_what {device instance} {
        foreach other [dict keys [dict get $result $group]] {
            if {![string equal -nocase $other $name]} {
                continue
            }
            set line [dict get $result $group $other line]
            if {$other_what eq $what} {
                error "$path:$number: $what $name given twice (line $line)"
            }
            error "$path:$number: $what $name takes the name of $other_what $other (line $line)"
        }
    }
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

# instance NAME BLOCK PORT=NET ...; the block is looked up once the whole
# file is read.
proc omegm::params::add_instance {resultVar path number words} {
    upvar 1 $resultVar result
    lassign $words name block
    if {$name eq "" || $block eq ""} {
        error "$path:$number: an instance line takes a name, a block and PORT=NET pairs"
    }
    omegm::params::check_name $path $number "instance name" $name
    omegm::params::check_unique $result $path $number instance $name
    omegm::params::check_name $path $number "block name" $block

    set map {}
    foreach pair [lrange $words 2 end] {
        if {![regexp {^([^=]+)=([^=]+)$} $pair -> port net]} {
            error "$path:$number: '$pair' of instance $name is not PORT=NET"
        }
        if {[dict exists $map $port]} {
            error "$path:$number: instance $name maps port '$port' twice (to '[dict get $map $port]' and '$net')"
        }
        omegm::params::check_net $path $number "$name ($port)" $net
        dict set map $port $net
    }
    dict set result instances $name [dict create block $block map $map line $number]
}

# Reads the placed block, unless read already, and holds the port map
# against its ports.
proc omegm::params::place {resultVar path designs chain doneVar name} {
    upvar 1 $resultVar result $doneVar done
    variable root
    set instance [dict get $result instances $name]
    set block    [dict get $instance block]
    set where    "$path:[dict get $instance line]: instance $name"

    # self and cycles
    set folded [lmap entry $chain {string tolower $entry}]
    set at     [lsearch -exact $folded [string tolower $block]]
    if {$at == [llength $chain] - 1} {
        error "$where places '$block', the block itself"
    }
    if {$at >= 0} {
        error "$where places '$block', which closes the cycle [join [concat [lrange $chain $at end] [list $block]] { -> }]"
    }

    # the block's own params, checked by this reader
    if {![dict exists $done $block]} {
        set file [file join $designs $block $block.params.tcl]
        if {![file isfile $file]} {
            error "$where places unknown block '$block' (no params file $file)"
        }
        if {[catch {omegm::params::read_block $file $designs $chain done} child]} {
            error "$where of '$block': $child"
        }
        if {[dict get $child block] ne $block} {
            error "$where places '$block', but $file is the params file of '[dict get $child block]'"
        }
        set shown $file
        if {[string first $root/ $file] == 0} {
            set shown [string range $file [string length $root/] end]
        }
        dict set child source $shown
        dict set done $block $child
    }
    set child [dict get $done $block]

    # port map
    set ports [dict get $child ports]
    set map   [dict get $instance map]
    foreach port [dict keys $map] {
        if {$port ni $ports} {
            error "$where maps port '$port', which $block does not have (ports: $ports)"
        }
    }
    set missing [lmap port $ports {expr {[dict exists $map $port] ? [continue] : $port}}]
    if {[llength $missing] > 0} {
        error "$where leaves [join $missing {, }] of $block unmapped"
    }
    dict set result blocks $block $child
}

# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

# Every port reaches a device or an instance, and every inner net reaches at
# least two terminals, one of them a channel (a drain, a source or a
# resistor's end), so that no node is left without a DC path. A capacitor
# plate carries no DC current, so an inner net that reaches only plates,
# gates and bodies floats and is refused. A port of a placed block counts as
# the strongest terminal that it reaches inside that block, so two amplifier
# inputs alone do not make a DC path. Returns each port's own role.
proc omegm::params::check_nets {path params ports_line} {
    variable kinds
    variable role_order
    set ports    [dict get $params ports]
    set spelling {}
    set uses     {}
    foreach port $ports {
        dict set spelling [string tolower $port] $port
    }

    # terminals of devices and instances: owner, terminal, net, line, role
    set terminals {}
    dict for {name device} [dict get $params devices] {
        dict for {key role} [dict get $kinds [dict get $device kind] terminals] {
            lappend terminals [list $name $key [dict get $device $key] [dict get $device line] $role]
        }
    }
    dict for {name instance} [dict get $params instances] {
        set child [dict get $params blocks [dict get $instance block]]
        foreach port [dict get $child ports] {
            lappend terminals [list $name $port [dict get $instance map $port] [dict get $instance line] \
                                   [dict get $child roles $port]]
        }
    }

    foreach terminal $terminals {
        lassign $terminal name key net line role
        set key_folded [string tolower $net]
        if {[dict exists $spelling $key_folded] && [dict get $spelling $key_folded] ne $net} {
            error "$path:$line: net '$net' of $name differs from '[dict get $spelling $key_folded]' in case alone, which SPICE reads as one node"
        }
        dict set spelling $key_folded $net
        dict lappend uses $net [list $name $key $line $role]
    }

    set roles {}
    foreach port $ports {
        if {![dict exists $uses $port]} {
            error "$path:$ports_line: port '$port' reaches no device or instance"
        }
        set reached [lmap terminal [dict get $uses $port] {lindex $terminal 3}]
        foreach role $role_order {
            if {$role in $reached} {
                dict set roles $port $role
                break
            }
        }
    }
    dict for {net terminals} $uses {
        if {$net in $ports} {
            continue
        }
        lassign [lindex $terminals 0] name key line
        if {[llength $terminals] < 2} {
            error "$path:$line: inner net '$net' reaches only $name ($key), so it floats"
        }
        set reached [lmap terminal $terminals {lindex $terminal 3}]
        if {"channel" in $reached} {
            continue
        }
        if {"plate" in $reached} {
            error "$path:$line: inner net '$net' reaches only capacitor plates, gates and bodies, so it has no DC path"
        }
        error "$path:$line: inner net '$net' reaches only gates and bodies, so nothing drives it"
    }
    return $roles
}
