# ==============================================================================
# params.tcl  Reader of a block's params file
# ==============================================================================

namespace eval omegm::params {
    # kit device names and the keys each one needs
    variable kinds {
        nmos {model sg13_lv_nmos keys {w l nf d g s b}}
        pmos {model sg13_lv_pmos keys {w l nf d g s b}}
    }
    variable min_length_um 0.13
    variable min_finger_um 0.15

    # Names that SPICE, Magic and netgen all read alike. ngspice folds case,
    # so two nets may not differ in case alone.
    variable name_pattern {^[A-Za-z][A-Za-z0-9_]*$}
    variable net_pattern  {^[A-Za-z][A-Za-z0-9_]*(\[[0-9]+\])?$}

    # a plain decimal: no sign, hex, inf or nan
    variable size_pattern {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable count_pattern {^[1-9][0-9]*$}
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

# Returns a dict: block, ports, devices (ordered list of name/dict pairs).
proc omegm::params::read {path} {
    if {![file readable $path] || ![file isfile $path]} {
        error "params file $path cannot be read"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set result [dict create block "" ports {} devices {}]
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
    if {[llength [dict get $result devices]] == 0} {
        error "$path: no device lines"
    }
    omegm::params::check_nets $path $result [dict get $seen ports]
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
    variable min_length_um
    variable min_finger_um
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
    foreach other [dict keys [dict get $result devices]] {
        if {[string equal -nocase $other $name]} {
            error "$path:$number: device $name given twice (line [dict get $result devices $other line])"
        }
    }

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
        if {![regexp $size_pattern $value] || $value <= 0} {
            error "$path:$number: $name has $key '$value', not a positive number in um"
        }
    }
    set fingers [dict get $pairs nf]
    if {![regexp $count_pattern $fingers]} {
        error "$path:$number: $name has nf '$fingers', not a whole number of fingers"
    }
    if {[dict get $pairs l] < $min_length_um - 1e-9} {
        error "$path:$number: $name has l [dict get $pairs l] um, under the kit's minimum of $min_length_um um"
    }
    if {double([dict get $pairs w]) / $fingers < $min_finger_um - 1e-9} {
        error "$path:$number: $name has fingers of [expr {double([dict get $pairs w]) / $fingers}] um, under the kit's minimum of $min_finger_um um"
    }

    # terminals
    foreach key {d g s b} {
        omegm::params::check_net $path $number "$name ($key)" [dict get $pairs $key]
    }
    if {[dict get $pairs d] eq [dict get $pairs g] && [dict get $pairs g] eq [dict get $pairs s]} {
        error "$path:$number: $name has drain, gate and source all on '[dict get $pairs d]', so it does nothing"
    }

    dict set pairs kind  $kind
    dict set pairs model [dict get $kinds $kind model]
    dict set pairs line  $number
    dict set result devices $name $pairs
}

# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

# Every port reaches a device, and every inner net reaches a drain or source
# and at least two terminals, so that no node is left without a DC path.
proc omegm::params::check_nets {path params ports_line} {
    set ports    [dict get $params ports]
    set spelling {}
    set uses     {}
    foreach port $ports {
        dict set spelling [string tolower $port] $port
    }
    dict for {name device} [dict get $params devices] {
        foreach key {d g s b} {
            set net [dict get $device $key]
            set key_folded [string tolower $net]
            if {[dict exists $spelling $key_folded] && [dict get $spelling $key_folded] ne $net} {
                error "$path:[dict get $device line]: net '$net' of $name differs from '[dict get $spelling $key_folded]' in case alone, which SPICE reads as one node"
            }
            dict set spelling $key_folded $net
            dict lappend uses $net [list $name $key [dict get $device line]]
        }
    }

    foreach port $ports {
        if {![dict exists $uses $port]} {
            error "$path:$ports_line: port '$port' reaches no device"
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
        set channel [lsearch -all -inline -regexp [lmap terminal $terminals {lindex $terminal 1}] {^[ds]$}]
        if {[llength $channel] == 0} {
            error "$path:$line: inner net '$net' reaches only gates and bodies, so nothing drives it"
        }
    }
}
