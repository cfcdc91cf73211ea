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
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

# Returns a dict: block, ports, devices (ordered list of name/dict pairs).
proc omegm::params::read {path} {
    if {![file readable $path]} {
        error "params file $path cannot be read"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set result [dict create block "" ports {} devices {}]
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
        set words [lrange $line 1 end]
        switch -- [lindex $line 0] {
            block   { dict set result block [omegm::params::one_word $path $number $words] }
            ports   { dict set result ports $words }
            device  { omegm::params::add_device result $path $number $words }
            default { error "$path:$number: garbled line: $line" }
        }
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
    return $result
}

proc omegm::params::one_word {path number words} {
    if {[llength $words] != 1} {
        error "$path:$number: expected one word, got '$words'"
    }
    return [lindex $words 0]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

proc omegm::params::add_device {resultVar path number words} {
    upvar 1 $resultVar result
    variable kinds
    variable min_length_um
    variable min_finger_um

    lassign $words name kind
    set pairs [lrange $words 2 end]
    if {$name eq "" || $kind eq ""} {
        error "$path:$number: a device line takes a name, a kind and key-value pairs"
    }
    if {![dict exists $kinds $kind]} {
        error "$path:$number: unknown device kind '$kind' for $name (known: [dict keys $kinds])"
    }
    if {[llength $pairs] % 2 != 0} {
        error "$path:$number: odd key-value list for $name"
    }
    if {[dict exists [dict get $result devices] $name]} {
        error "$path:$number: device $name given twice"
    }

    set keys [dict get $kinds $kind keys]
    foreach {key value} $pairs {
        if {$key ni $keys} {
            error "$path:$number: unknown key '$key' for $kind device $name"
        }
    }
    foreach key $keys {
        if {![dict exists $pairs $key]} {
            error "$path:$number: $name lacks key '$key'"
        }
    }

    foreach key {w l} {
        if {![string is double -strict [dict get $pairs $key]] || [dict get $pairs $key] <= 0} {
            error "$path:$number: $name has $key '[dict get $pairs $key]', not a positive number in um"
        }
    }
    set fingers [dict get $pairs nf]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$path:$number: $name has nf '$fingers', not a whole number of fingers"
    }
    if {[dict get $pairs l] < $min_length_um - 1e-9} {
        error "$path:$number: $name has l [dict get $pairs l] um, under the kit's minimum of $min_length_um um"
    }
    if {[dict get $pairs w] / $fingers < $min_finger_um - 1e-9} {
        error "$path:$number: $name has fingers of [expr {[dict get $pairs w] / $fingers}] um, under the kit's minimum of $min_finger_um um"
    }

    dict set pairs kind  $kind
    dict set pairs model [dict get $kinds $kind model]
    dict set result devices $name $pairs
}
