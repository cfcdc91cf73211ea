# ==============================================================================
# datasheet.tcl  Block datasheet from a sign-off run
# ==============================================================================

package require json
package require csv
package require sha256

namespace eval omegm::datasheet {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable values_header  {row where value unit netlist}

    # Two figures are one when they agree to this share of their size; the
    # report and values.csv print every digit, so only rounding can differ.
    variable same_share 1e-9

    # Bounding box against the report's area, after rounding to 0.1 nm
    variable area_share 1e-4

    variable check_titles {
        lock    "Locked files"
        drc     "DRC"
        lvs     "LVS"
        pex     "Extraction"
        lef     "LEF"
        spec    "Specification"
        rebuilt "Rebuilt views"
        goals   "Goals"
        faults  "Planted faults"
    }
    variable check_words {
        pass "passed"
        fail "failed"
        open "open"
        n/a  "nothing to judge"
    }
    variable spice_scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}

    # Typical sheet values of the kit's passives, for the nominal values
    variable rppd_ohm_per_square 260
    variable cmim_ff_per_um2     1.5
}

# ------------------------------------------------------------------------------
# Numbers and text
# ------------------------------------------------------------------------------

proc omegm::datasheet::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern [string trim $text]]
}

proc omegm::datasheet::same {a b} {
    variable same_share
    set scale [expr {max(abs($a), abs($b))}]
    return [expr {abs($a - $b) <= $same_share * $scale || $a == $b}]
}

# Five significant digits, as the run's own table prints them
proc omegm::datasheet::figure {value} {
    if {abs($value) >= 1e5} {
        return [format %.0f $value]
    }
    set text [format %.5g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc omegm::datasheet::cell {text} {
    return [string map {| \\|} $text]
}

proc omegm::datasheet::table_row {cells} {
    return "| [join [lmap cell $cells {omegm::datasheet::cell $cell}] { | }] |"
}

proc omegm::datasheet::table {header rows} {
    set lines [list [omegm::datasheet::table_row $header]]
    lappend lines "|[string repeat ---| [llength $header]]"
    foreach row $rows {
        lappend lines [omegm::datasheet::table_row $row]
    }
    return [join $lines \n]
}

proc omegm::datasheet::spoken_list {words} {
    set count [llength $words]
    if {$count == 0} {
        return ""
    } elseif {$count == 1} {
        return [lindex $words 0]
    } elseif {$count == 2} {
        return "[lindex $words 0] and [lindex $words 1]"
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Whole numbers that follow on are written as a range
proc omegm::datasheet::spoken_numbers {numbers} {
    set sorted [lsort -integer -unique $numbers]
    if {[llength $sorted] > 2 && [lindex $sorted end] - [lindex $sorted 0] == [llength $sorted] - 1} {
        return "[lindex $sorted 0] to [lindex $sorted end]"
    }
    return [omegm::datasheet::spoken_list $sorted]
}

proc omegm::datasheet::sorted_numbers {numbers} {
    return [lsort -real -unique $numbers]
}

proc omegm::datasheet::spice_value {text} {
    variable spice_scales
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)[a-z]*$} $text -> number suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $spice_scales $suffix]}]
}

proc omegm::datasheet::capacitance {farad} {
    foreach {unit scale} {pF 1e-12 fF 1e-15 nF 1e-9} {
        if {abs($farad) >= $scale} {
            return "[omegm::datasheet::figure [expr {$farad / $scale}]] $unit"
        }
    }
    return "[omegm::datasheet::figure [expr {$farad / 1e-15}]] fF"
}

proc omegm::datasheet::resistance {ohm} {
    foreach {unit scale} {Mohm 1e6 kohm 1e3} {
        if {abs($ohm) >= $scale} {
            return "[omegm::datasheet::figure [expr {$ohm / $scale}]] $unit"
        }
    }
    return "[omegm::datasheet::figure $ohm] ohm"
}

# Path of target as seen from the folder of the file that links to it
proc omegm::datasheet::relative {from_folder target} {
    set from [file split [file normalize $from_folder]]
    set to   [file split [file normalize $target]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] - 1
           && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [join [concat $parts [lrange $to $common end]] /]
}

proc omegm::datasheet::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Configuration and description
# ------------------------------------------------------------------------------

# Reads the subset of TOML that the project's configurations use: top-level
# keys, [table] and [[array]] headers, and one-line strings, numbers,
# booleans, arrays (over several lines too) and inline tables. Arrays and
# inline tables are kept as their text.
proc omegm::datasheet::read_toml {path what} {
    set text [omegm::datasheet::read_text $path $what]
    set result [dict create top {} tables {} arrays {}]
    set place  top
    set name   ""
    set number 0
    set held   ""
    foreach line [split $text \n] {
        incr number
        set line [string trim [omegm::datasheet::strip_comment $line]]

        # An array may run over several lines until its brackets close
        if {$held ne ""} {
            append held " " $line
            if {[omegm::datasheet::open_brackets $held] > 0} {
                continue
            }
            set line  $held
            set held  ""
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*\s*=\s*\[} $line] && [omegm::datasheet::open_brackets $line] > 0} {
            set held  $line
            set start $number
            continue
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z_]+)\]\]$} $line -> name]} {
            set place arrays
            set entries [expr {[dict exists $result arrays $name] ? [dict get $result arrays $name] : {}}]
            dict set result arrays $name [linsert $entries end {}]
            continue
        }
        if {[regexp {^\[([A-Za-z_]+)\]$} $line -> name]} {
            if {[dict exists $result tables $name]} {
                error "$path:$number: table \[$name\] given twice"
            }
            set place tables
            dict set result tables $name {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key raw]} {
            error "$path:$number: garbled line: $line"
        }
        set value [omegm::datasheet::toml_value $path $number $raw]
        switch -- $place {
            top {
                set entry [dict get $result top]
            }
            tables {
                set entry [dict get $result tables $name]
            }
            arrays {
                set entries [dict get $result arrays $name]
                set entry [lindex $entries end]
            }
        }
        if {[dict exists $entry $key]} {
            error "$path:$number: key $key given twice"
        }
        dict set entry $key $value
        switch -- $place {
            top {
                dict set result top $entry
            }
            tables {
                dict set result tables $name $entry
            }
            arrays {
                lset entries end $entry
                dict set result arrays $name $entries
            }
        }
    }
    if {$held ne ""} {
        error "$path:$start: array not closed by the end of the file"
    }
    return $result
}

proc omegm::datasheet::toml_array {toml name} {
    if {[dict exists $toml arrays $name]} {
        return [dict get $toml arrays $name]
    }
    return {}
}

# The strings of an array kept as its text, each one-line and unescaped
proc omegm::datasheet::string_list {path key text} {
    set inner [string trim [string range [string trim $text] 1 end-1]]
    set strings {}
    foreach {whole content} [regexp -all -inline {"([^"\\]*)"} $inner] {
        lappend strings $content
    }
    regsub -all {"[^"\\]*"} $inner "" rest
    if {[string index [string trim $text] 0] ne "\[" || [string trim [string map {, ""} $rest]] ne ""} {
        error "$path: $key is not a list of plain strings: $text"
    }
    return $strings
}

# A block's sign-off configuration with the files that it includes, included
# rows first as the run's own table lists them. Paths are taken from the
# project's root, as signoff takes them.
proc omegm::datasheet::read_config {path root} {
    set result [dict create corner {} spec {} bench {} cell {}]
    omegm::datasheet::read_config_file $path $root result {}

    if {[llength [dict get $result spec]] == 0} {
        error "$path: no \[\[spec\]\] row"
    }
    set names {}
    foreach spec [dict get $result spec] {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "$path: a \[\[spec\]\] row lacks its $key"
            }
        }
        set name [dict get $spec name]
        if {$name in $names} {
            error "$path: row $name given twice"
        }
        lappend names $name
        foreach key {min max samples} {
            if {[dict exists $spec $key] && ![omegm::datasheet::is_number [dict get $spec $key]]} {
                error "$path: row $name has $key '[dict get $spec $key]', not a number"
            }
        }
    }
    foreach corner [dict get $result corner] {
        foreach key {name vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a \[\[corner\]\] lacks its $key"
            }
        }
    }
    return $result
}

proc omegm::datasheet::read_config_file {path root resultVar chain} {
    upvar 1 $resultVar result
    if {[file normalize $path] in $chain} {
        error "$path includes itself"
    }
    lappend chain [file normalize $path]
    set toml [omegm::datasheet::read_toml $path "configuration"]

    set includes {}
    if {[dict exists $toml top include]} {
        set include [dict get $toml top include]
        if {[string index $include 0] eq "\["} {
            set includes [omegm::datasheet::string_list $path include $include]
        } else {
            set includes [list $include]
        }
    }
    foreach include $includes {
        set included [expr {[file pathtype $include] eq "absolute" ? $include : [file join $root $include]}]
        omegm::datasheet::read_config_file $included $root result $chain
    }
    foreach array {corner spec bench cell} {
        dict lappend result $array {*}[omegm::datasheet::toml_array $toml $array]
    }
}

# The words of a datasheet that no run can give: the title, a description
# of the circuit, each port's direction and use, and the plots to draw.
proc omegm::datasheet::read_description {path ports} {
    set plot_kinds $omegm::plot::kinds
    set toml [omegm::datasheet::read_toml $path "description"]
    foreach key {title description} {
        if {![dict exists $toml top $key]} {
            error "$path has no $key"
        }
    }

    # A key or table of no meaning here is more likely a typing error
    omegm::datasheet::known_keys $path "the file" [dict get $toml top] \
        {title description timing_text timing_note characteristics_note}
    if {[dict size [dict get $toml tables]] > 0} {
        error "$path has the table \[[lindex [dict keys [dict get $toml tables]] 0]\], which a description does not take"
    }
    foreach name [dict keys [dict get $toml arrays]] {
        if {$name ni {port plot timing}} {
            error "$path has the table \[\[$name\]\], which a description does not take"
        }
    }
    set text [join [omegm::datasheet::string_list $path description [dict get $toml top description]] " "]
    if {[string trim $text] eq ""} {
        error "$path: its description is empty"
    }
    set words [dict create]
    foreach key {timing_text timing_note characteristics_note} {
        set words_text ""
        if {[dict exists $toml top $key]} {
            set words_text [join [omegm::datasheet::string_list $path $key [dict get $toml top $key]] " "]
            if {[string trim $words_text] eq ""} {
                error "$path: its $key is empty"
            }
        }
        dict set words $key $words_text
    }

    # ports, a bus given as NAME[HIGH:LOW]
    set port_rows {}
    set covered   {}
    foreach port [omegm::datasheet::toml_array $toml port] {
        foreach key {name direction use} {
            if {![dict exists $port $key]} {
                error "$path: a \[\[port\]\] lacks its $key"
            }
        }
        omegm::datasheet::known_keys $path "port [dict get $port name]" $port {name direction use}
        set name [dict get $port name]
        if {[dict get $port direction] ni {supply input output inout}} {
            error "$path: port $name has direction '[dict get $port direction]', not supply, input, output or inout"
        }
        set members [omegm::datasheet::bus_members $name]
        foreach member $members {
            if {$member in $covered} {
                error "$path: port $member is described twice"
            }
            lappend covered $member
        }
        lappend port_rows [dict create name $name direction [dict get $port direction] use [dict get $port use] \
                               members $members]
    }
    set missing [lmap port $ports {expr {$port in $covered ? [continue] : $port}}]
    set extra   [lmap port $covered {expr {$port in $ports ? [continue] : $port}}]
    if {[llength $missing] > 0} {
        error "$path describes no port [join $missing {, }] of the block"
    }
    if {[llength $extra] > 0} {
        error "$path describes [join $extra {, }], which the block does not have"
    }

    set timing [omegm::datasheet::read_timing $path $toml $port_rows $words]

    set plots {}
    foreach plot [omegm::datasheet::toml_array $toml plot] {
        foreach key {name kind data title} {
            if {![dict exists $plot $key]} {
                error "$path: a \[\[plot\]\] lacks its $key"
            }
        }
        set kind [dict get $plot kind]
        if {![dict exists $plot_kinds $kind]} {
            error "$path: plot [dict get $plot name] has kind '$kind', not one of [join [dict keys $plot_kinds] {, }]"
        }
        foreach key [dict get $plot_kinds $kind] {
            if {![dict exists $plot $key]} {
                error "$path: plot [dict get $plot name] of kind $kind lacks its $key"
            }
        }
        set optional [expr {[dict exists $omegm::plot::optional $kind] ? [dict get $omegm::plot::optional $kind] : {}}]
        omegm::datasheet::known_keys $path "plot [dict get $plot name]" $plot \
            [concat {name kind data title} [dict get $plot_kinds $kind] $optional]
        if {![regexp {^[a-z][a-z0-9_]*$} [dict get $plot name]]} {
            error "$path: plot name '[dict get $plot name]' is not lower-case letters, digits and underscores"
        }
        if {[dict get $plot name] in [lmap other $plots {dict get $other name}]} {
            error "$path: plot [dict get $plot name] given twice"
        }
        lappend plots $plot
    }
    return [dict create path $path title [dict get $toml top title] text $text ports $port_rows plots $plots \
                timing $timing timing_text [dict get $words timing_text] timing_note [dict get $words timing_note] \
                characteristics_note [dict get $words characteristics_note]]
}

# Timing within a cycle: each row names an input port as the description
# gives it, the cycle it acts in, its state, and the span of that state in
# ns from the start of the cycle.
proc omegm::datasheet::read_timing {path toml port_rows words} {
    set rows [omegm::datasheet::toml_array $toml timing]
    if {[llength $rows] == 0} {
        foreach key {timing_text timing_note} {
            if {[dict get $words $key] ne ""} {
                error "$path has a $key but no \[\[timing\]\] row"
            }
        }
        return {}
    }
    if {[dict get $words timing_text] eq ""} {
        error "$path has \[\[timing\]\] rows but no timing_text to introduce their table"
    }
    set inputs [lmap port $port_rows {
        expr {[dict get $port direction] eq "input" ? [dict get $port name] : [continue]}
    }]
    set timing {}
    foreach row $rows {
        foreach key {signal cycle state from_ns to_ns} {
            if {![dict exists $row $key]} {
                error "$path: a \[\[timing\]\] row lacks its $key"
            }
        }
        set signal [dict get $row signal]
        omegm::datasheet::known_keys $path "timing row $signal" $row {signal cycle state from_ns to_ns}
        if {$signal ni $inputs} {
            error "$path: timing row $signal names no input port of the description"
        }
        foreach key {from_ns to_ns} {
            if {![omegm::datasheet::is_number [dict get $row $key]]} {
                error "$path: timing row $signal has $key '[dict get $row $key]', not a number"
            }
        }
        set from [dict get $row from_ns]
        set to   [dict get $row to_ns]
        if {$from < 0 || $to <= $from} {
            error "$path: timing row $signal runs from $from to $to ns, not forward from the start of the cycle"
        }
        lappend timing $row
    }
    return $timing
}

# The description, the ports and the timing within a cycle, for a block
# with or without its own layout
proc omegm::datasheet::description_lines {description} {
    set lines {}
    lappend lines "## 1 Description" ""
    lappend lines [dict get $description text] ""
    lappend lines "The ports are given in the following table." ""
    set rows {}
    foreach port [dict get $description ports] {
        lappend rows [list "`[dict get $port name]`" [dict get $port direction] [dict get $port use]]
    }
    lappend lines [omegm::datasheet::table {Port Direction Use} $rows] ""

    if {[llength [dict get $description timing]] > 0} {
        lappend lines [dict get $description timing_text] ""
        set rows [lmap row [dict get $description timing] {
            list "`[dict get $row signal]`" [dict get $row cycle] [dict get $row state] \
                [dict get $row from_ns] [dict get $row to_ns]
        }]
        lappend lines [omegm::datasheet::table {Signal Cycle State {From (ns)} {To (ns)}} $rows] ""
        if {[dict get $description timing_note] ne ""} {
            lappend lines [dict get $description timing_note] ""
        }
    }
    return $lines
}

proc omegm::datasheet::known_keys {path owner entry keys} {
    foreach key [dict keys $entry] {
        if {$key ni $keys} {
            error "$path: $owner has the key $key, which is not one of [join $keys {, }]"
        }
    }
}

proc omegm::datasheet::outputs {description} {
    set outputs {}
    foreach port [dict get $description ports] {
        if {[dict get $port direction] eq "output"} {
            lappend outputs {*}[dict get $port members]
        }
    }
    return $outputs
}

proc omegm::datasheet::bus_members {name} {
    if {[regexp {^([A-Za-z][A-Za-z0-9_]*)\[([0-9]+):([0-9]+)\]$} $name -> stem high low]} {
        set step [expr {$high >= $low ? -1 : 1}]
        set members {}
        for {set index $high} {1} {incr index $step} {
            lappend members "$stem\[$index\]"
            if {$index == $low} {
                break
            }
        }
        return $members
    }
    return [list $name]
}

proc omegm::datasheet::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

# Square brackets opened and not yet closed, outside quotes.
proc omegm::datasheet::open_brackets {text} {
    set depth  0
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "\["} {
            incr depth
        } elseif {!$quoted && $char eq "\]"} {
            incr depth -1
        }
    }
    return $depth
}

proc omegm::datasheet::toml_value {path number raw} {
    set raw [string trim $raw]
    if {[regexp {^"([^"\\]*)"$} $raw -> text]} {
        return $text
    }
    if {$raw in {true false}} {
        return $raw
    }
    if {[omegm::datasheet::is_number $raw]} {
        return $raw
    }
    set first [string index $raw 0]
    set last  [string index $raw end]
    if {($first eq "\[" && $last eq "\]") || ($first eq "\{" && $last eq "\}")} {
        return $raw
    }
    error "$path:$number: value '$raw' is not one this reader takes"
}

proc omegm::datasheet::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    if {[llength $parts] == 0} {
        return "no limit"
    }
    return [join $parts ", "]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc omegm::datasheet::read_report {folder block} {
    set path [file join $folder report.json]
    set text [omegm::datasheet::read_text $path "report.json"]
    if {[catch {json::json2dict $text} report]} {
        error "$path cannot be parsed as JSON: $report"
    }
    if {![string is list $report] || [llength $report] % 2 != 0} {
        error "$path holds no JSON object"
    }
    foreach key {name verdict figures checks} {
        if {![dict exists $report $key]} {
            error "$path has no '$key'"
        }
    }
    if {[dict get $report name] ne $block} {
        error "$path is the report of '[dict get $report name]', not of '$block'"
    }
    if {![regexp {^[A-Z]+$} [dict get $report verdict]]} {
        error "$path has verdict '[dict get $report verdict]', not a word of signoff's"
    }
    if {![dict exists $report checks spec items]} {
        if {[dict exists $report not_run] && "spec" in [dict get $report not_run]} {
            error "$path is of a run that left out the spec check (verdict [dict get $report verdict]), so it holds no figures"
        }
        error "$path has no spec check with items"
    }
    dict for {name value} [dict get $report figures] {
        if {![omegm::datasheet::is_number $value]} {
            error "$path gives figure $name as '$value', not a number"
        }
    }
    dict for {name check} [dict get $report checks] {
        foreach key {status items} {
            if {![dict exists $check $key]} {
                error "$path: check $name has no '$key'"
            }
        }
        foreach item [dict get $check items] {
            foreach key {name status text} {
                if {![dict exists $item $key]} {
                    error "$path: an item of check $name has no '$key'"
                }
            }
        }
    }
    dict set report path $path
    return $report
}

proc omegm::datasheet::spec_item {report name} {
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    return ""
}

# Stretch rows stand among the spec check's notes as
# "stretch row NAME, STATE: TEXT".
proc omegm::datasheet::stretch_note {report name} {
    set notes {}
    if {[dict exists $report checks spec notes]} {
        set notes [dict get $report checks spec notes]
    }
    foreach note $notes {
        if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> row state text] && $row eq $name} {
            return [dict create state $state text $text]
        }
    }
    return ""
}

# The limit that the report's text states in parentheses, held against the
# limits file so that a datasheet never mixes two specifications.
proc omegm::datasheet::check_limit {path spec text} {
    set name [dict get $spec name]
    if {![regexp {\(([^()]*)\)} $text -> stated]} {
        error "$path states no limit for row $name in '$text'"
    }
    set found {}
    foreach part [split $stated ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> number] && [omegm::datasheet::is_number $number]} {
            dict set found min $number
        } elseif {[regexp {^at most (\S+)$} $part -> number] && [omegm::datasheet::is_number $number]} {
            dict set found max $number
        } elseif {$part ne "no limit"} {
            error "$path states limit '$stated' for row $name, which is not read"
        }
    }
    foreach key {min max} {
        set given [dict exists $spec $key]
        set said  [dict exists $found $key]
        if {$given != $said || ($given && ![omegm::datasheet::same [dict get $spec $key] [dict get $found $key]])} {
            error "$path states limit '$stated' for row $name, the limits file '[omegm::datasheet::limit_text $spec]'"
        }
    }
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

proc omegm::datasheet::read_values {folder} {
    variable values_header
    set path [file join $folder spec values.csv]
    set text [omegm::datasheet::read_text $path "values.csv"]
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 2} {
        error "$path holds no values"
    }
    if {[catch {csv::split [lindex $lines 0]} header] || $header ne $values_header} {
        error "$path has header '[lindex $lines 0]', expected '[join $values_header ,]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $values_header]} {
            error "$path:$number: garbled line: $line"
        }
        lassign $fields row where value unit netlist
        if {![omegm::datasheet::is_number $value]} {
            error "$path:$number: value '$value' of row $row is not a number"
        }
        if {$row eq "" || $where eq ""} {
            error "$path:$number: line lacks its row or point: $line"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist line $number]
    }
    return [dict create path $path values $values]
}

# A point reads "CORNER key=value ...", then after a comma any words of the
# run's own (a statistic). A point that starts with no corner is kept whole.
proc omegm::datasheet::parse_point {where corners} {
    set head  $where
    set extra ""
    set comma [string first ", " $where]
    if {$comma >= 0} {
        set head  [string range $where 0 [expr {$comma - 1}]]
        set extra [string range $where [expr {$comma + 2}] end]
    }
    set words [split [string trim $head] " "]
    set corner [lindex $words 0]
    if {![dict exists $corners $corner]} {
        return [dict create corner "" text $where]
    }
    set point [dict create corner $corner vdd [dict get $corners $corner vdd] \
                   temp [dict get $corners $corner temp] extra $extra text $where]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "point '$where' has '$word', not key=value"
        }
        dict set point $key $value
    }
    return $point
}

# ------------------------------------------------------------------------------
# Rows of the electrical table
# ------------------------------------------------------------------------------

# The worst of a one-sided row is its least or greatest value; of a two-sided
# row, the value nearest a limit; of a statistic, the report's own figure.
proc omegm::datasheet::row_figures {report values spec corners typical_corner} {
    set path [dict get $report path]
    set name [dict get $spec name]

    # A block without a layout has each binding row judged on its
    # schematic by an item NAME/schematic, and its figures so named.
    set figure_key spec.$name
    set on ""
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        set note [omegm::datasheet::stretch_note $report $name]
        if {$note eq ""} {
            error "$path has no result for stretch row $name"
        }
        set stretch 1
        set state [dict get $note state]
        set text  [dict get $note text]
        if {$state eq "not measured"} {
            return [omegm::datasheet::unmeasured $name $spec 1 $text ""]
        }
        if {[regexp {^(\S+) on the schematic$} $state -> state]} {
            set on schematic
            set figure_key spec.$name.schematic
        }
        if {$state ni {met missed measured}} {
            error "$path gives stretch row $name the state '[dict get $note state]', which is not read"
        }
        set status [expr {$on eq "" ? "$state (stretch)" : "$state (stretch, schematic)"}]
    } else {
        set item [omegm::datasheet::spec_item $report $name]
        if {$item eq ""} {
            error "$path has no result for row $name"
        }
        set stretch 0
        set pending_text [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
        set schematic [omegm::datasheet::spec_item $report $name/schematic]
        if {$schematic ne ""} {
            set on schematic
            set figure_key spec.$name.schematic
            set item $schematic
        }
        set text [dict get $item text]
        switch -- [dict get $item status] {
            pass    { set status met }
            fail    { set status missed }
            error {
                if {$on eq ""} {
                    error "$path gives row $name the status 'error', which is not read"
                }
                return [omegm::datasheet::unmeasured $name $spec 0 $text $pending_text]
            }
            default { error "$path gives row $name the status '[dict get $item status]', which is not read" }
        }
        if {$on ne ""} {
            append status " (schematic)"
        }
    }
    omegm::datasheet::check_limit $path $spec $text

    if {![dict exists $report figures $figure_key]} {
        error "$path gives no figure for row $name (no $figure_key among its figures)"
    }
    set reported [dict get $report figures $figure_key]

    set points {}
    foreach value [dict get $values values] {
        if {[dict get $value row] eq $name} {
            lappend points $value
        }
    }
    if {[llength $points] == 0} {
        error "[dict get $values path] holds no value of row $name, whose figure $reported $path names"
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    foreach point $points {
        if {$unit ne "" && [dict get $point unit] ne $unit} {
            error "[dict get $values path]:[dict get $point line]: row $name in '[dict get $point unit]', the limits file gives '$unit'"
        }
    }

    set match ""
    foreach point $points {
        if {[omegm::datasheet::same [dict get $point value] $reported]} {
            set match $point
            break
        }
    }
    if {$match eq ""} {
        error "[dict get $values path] lacks the figure $reported of row $name that $path names"
    }

    set numbers  [lmap point $points {dict get $point value}]
    set least    [tcl::mathfunc::min {*}$numbers]
    set greatest [tcl::mathfunc::max {*}$numbers]
    set has_min  [dict exists $spec min]
    set has_max  [dict exists $spec max]

    if {[dict exists $spec statistic] || (!$has_min && !$has_max)} {
        set worst $match
    } else {
        set worst ""
        set worst_margin ""
        foreach point $points {
            set value [dict get $point value]
            set margin {}
            if {$has_min} { lappend margin [expr {$value - [dict get $spec min]}] }
            if {$has_max} { lappend margin [expr {[dict get $spec max] - $value}] }
            set margin [tcl::mathfunc::min {*}$margin]
            if {$worst eq "" || $margin < $worst_margin} {
                set worst $point
                set worst_margin $margin
            }
        }
        if {![omegm::datasheet::same [dict get $worst value] $reported]} {
            error "the worst value of row $name in [dict get $values path] is [dict get $worst value] at [dict get $worst where], $path gives $reported"
        }
    }

    # the values at the typical corner's own supply and temperature
    set typical {}
    foreach point $points {
        set parsed [omegm::datasheet::parse_point [dict get $point where] $corners]
        if {[omegm::datasheet::at_typical $parsed $typical_corner]} {
            lappend typical [dict get $point value]
        }
    }

    set pending ""
    if {!$stretch} {
        set pending $pending_text
    }
    set netlists [lsort -unique [lmap point $points {dict get $point netlist}]]
    if {$on ne "" && $netlists ne $on} {
        error "[dict get $values path] holds row $name on the [join $netlists {, }], $path judged it on the $on"
    }
    return [dict create name $name spec $spec stretch $stretch status $status reason "" \
                worst [dict get $worst value] point [omegm::datasheet::parse_point [dict get $worst where] $corners] \
                least $least greatest $greatest typical $typical unit $unit points $points netlists $netlists \
                pending $pending]
}

# A row that the run could not measure, with the run's reason
proc omegm::datasheet::unmeasured {name spec stretch reason pending} {
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    return [dict create name $name spec $spec stretch $stretch \
                status [expr {$stretch ? "not measured (stretch)" : "not measured"}] reason $reason \
                worst "" point [dict create corner "" text "n/a" vdd "" temp "" extra ""] least "" greatest "" \
                typical {} unit $unit points {} netlists {} pending $pending]
}

# The typical corner is the one of process tt, at its own supply and
# temperature; a statistic's values are never typical ones.
proc omegm::datasheet::typical_corner {path corners} {
    set found {}
    dict for {name corner} $corners {
        if {[dict exists $corner process] && [dict get $corner process] eq "tt"} {
            lappend found $corner
        }
    }
    if {[llength $found] != 1} {
        error "$path defines [llength $found] corners of process tt, so no typical corner"
    }
    return [lindex $found 0]
}

proc omegm::datasheet::at_typical {point corner} {
    if {[dict get $point corner] ne [dict get $corner name] || [dict get $point extra] ne ""} {
        return 0
    }
    foreach key {vdd temp} {
        if {[dict get $point $key] != [dict get $corner $key]} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Decks of the run
# ------------------------------------------------------------------------------

# Each run folder under spec/ holds the deck that signoff wrote, which states
# the corner's model sections, the seed and the bench's load.
proc omegm::datasheet::read_decks {folder outputs} {
    set decks {}
    foreach path [lsort [glob -nocomplain -types f -directory [file join $folder spec] */*/run.sp]] {
        set point [file tail [file dirname $path]]
        set bench [file tail [file dirname [file dirname $path]]]
        set deck [dict create path $path folder [file dirname $path] bench $bench point $point sample "" seed "" \
                      corner "" vdd "" temp "" mos "" res "" cap "" loads {}]
        if {[regexp {_sample_([0-9]+)$} $point -> sample]} {
            dict set deck sample $sample
        }
        set lines [split [omegm::datasheet::read_text $path "deck"] \n]
        if {![regexp {^\* run at ([A-Za-z0-9_]+),} [lindex $lines 0] -> corner]} {
            error "$path does not open with signoff's '* run at' title"
        }
        dict set deck corner $corner
        if {[regexp {^\* run at [A-Za-z0-9_]+, ([-+0-9.eE]+) V, ([-+0-9.eE]+) C} [lindex $lines 0] -> vdd temp]} {
            dict set deck vdd  $vdd
            dict set deck temp $temp
        }
        # A deck may hold several control blocks, with netlist lines between
        # them (a bench's include that sets a list first), so only the lines
        # inside .control and .endc are passed over.
        set control 0
        foreach line $lines {
            set line [string trim $line]
            set word [string tolower [lindex [split $line] 0]]
            if {$word eq ".control"} {
                set control 1
                continue
            } elseif {$word eq ".endc"} {
                set control 0
                continue
            } elseif {$control} {
                continue
            }
            if {[regexp {^\.lib\s+(\S+)\s+(\S+)$} $line -> library section]} {
                switch -- [file tail $library] {
                    cornerMOSlv.lib { dict set deck mos $section }
                    cornerRES.lib   { dict set deck res $section }
                    cornerCAP.lib   { dict set deck cap $section }
                }
            } elseif {[regexp -nocase {^\.options?\s+seed\s*=\s*([0-9]+)} $line -> seed]} {
                dict set deck seed $seed
            } elseif {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> one two value]} {
                foreach node [list $one $two] {
                    if {[string toupper $node] in $outputs} {
                        dict lappend deck loads [list [string toupper $node] $value]
                    }
                }
            }
        }
        foreach key {mos res cap} {
            if {[dict get $deck $key] eq ""} {
                error "$path names no section of the kit's [dict get {mos cornerMOSlv.lib res cornerRES.lib cap cornerCAP.lib} $key]"
            }
        }
        lappend decks $deck
    }
    if {[llength $decks] == 0} {
        error "no run decks under [file join $folder spec]"
    }
    return $decks
}

# ------------------------------------------------------------------------------
# Run identity
# ------------------------------------------------------------------------------

# Without a commit in the report, the run is tied to the work tree that holds
# its folder, which need not be the one of this omegm. Only the files that the
# run read count as changes, so that datasheets written one after another do
# not call the tree dirty for each other. git is asked not to take its
# optional index lock, so that reading a tree never writes to it.
proc omegm::datasheet::run_identity {report folder} {
    set path [dict get $report path]
    set identity [dict create]

    if {[dict exists $report date] && [dict get $report date] ne "null"} {
        dict set identity date [dict get $report date]
        dict set identity date_source report
    } else {
        set stamp [file mtime $path]
        dict set identity date [clock format $stamp -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
        dict set identity date_source file
    }

    if {[dict exists $report commit] && [dict get $report commit] ne "null"} {
        dict set identity commit [dict get $report commit]
        dict set identity commit_source report
    } else {
        if {[catch {exec git -C $folder rev-parse HEAD} commit]
            || [catch {exec git -C $folder rev-parse --show-toplevel} top]} {
            error "report.json holds no commit, and git gives none for $folder: $commit"
        }
        set read [expr {[dict exists $report inputs] ? [dict keys [dict get $report inputs]] : {}}]
        if {[llength $read] == 0} {
            error "$path records neither a commit nor the files that the run read"
        }
        if {[catch {exec git --no-optional-locks -C $top status --porcelain -- {*}$read} changes]} {
            error "git status fails in $top: $changes"
        }
        dict set identity commit $commit
        dict set identity commit_source worktree
        dict set identity dirty [expr {[string trim $changes] ne ""}]
    }
    return $identity
}

proc omegm::datasheet::run_name {identity} {
    return "the sign-off run of [dict get $identity date]"
}

# ------------------------------------------------------------------------------
# Layout picture
# ------------------------------------------------------------------------------

proc omegm::datasheet::render {gds picture} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "set PYTHON_EXE to a Python with the klayout module to draw the layout"
    }
    if {![file isfile $gds]} {
        error "no layout at $gds"
    }
    set script [file join [file dirname $omegm::home] layout render.py]
    if {[catch {exec $env(PYTHON_EXE) $script $gds $picture 2>@1} output]} {
        error "layout picture failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^bbox_um (\S+) (\S+) (\S+) (\S+)$} $line -> left bottom right top]} {
            dict set result width  [expr {$right - $left}]
            dict set result height [expr {$top - $bottom}]
        } elseif {[regexp {^picture_px ([0-9]+) ([0-9]+)$} $line -> width height]} {
            dict set result pixels [list $width $height]
        } elseif {[regexp {^cell (\S+)$} $line -> cell]} {
            dict set result cell $cell
        }
    }
    foreach key {width height pixels cell} {
        if {![dict exists $result $key]} {
            error "layout/render.py printed no $key: $output"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

proc omegm::datasheet::section_description {block description params params_path params_hash} {
    set lines [omegm::datasheet::description_lines $description]

    # placed blocks, each with its own datasheet
    set instances [dict get $params instances]
    if {[dict size $instances] > 0} {
        set rows {}
        set placed {}
        dict for {name instance} $instances {
            set child [dict get $instance block]
            set connections [lmap {port net} [dict get $instance map] {string cat $port " " $net}]
            lappend rows [list $name "`$child`" [join $connections {, }]]
            if {$child ni $placed} {
                lappend placed $child
            }
        }
        set links [lmap child $placed {string cat "\[`$child`\](" $child ".md)"}]
        lappend lines "The block places [dict size $instances] [expr {[dict size $instances] == 1 ? "instance" : "instances"}]\
            of other blocks of the project, given in the following table with the nets on their ports. Each placed block\
            is described in its own datasheet, [omegm::datasheet::spoken_list $links]." ""
        lappend lines [omegm::datasheet::table {Instance Block Connections} $rows] ""
    }

    set devices [dict get $params devices]
    set counts [dict create]
    set mos_rows {}
    set passive_rows {}
    dict for {name device} $devices {
        dict incr counts [dict get $device model]
        if {[dict get $device kind] in {nmos pmos}} {
            lappend mos_rows [list $name [dict get $device model] [dict get $device w] [dict get $device l] \
                                  [dict get $device nf] [dict get $device d] [dict get $device g] \
                                  [dict get $device s] [dict get $device b]]
        } else {
            lappend passive_rows [omegm::datasheet::passive_row $name $device]
        }
    }
    set parts {}
    dict for {model count} $counts {
        lappend parts "$count $model"
    }
    set own [expr {[dict size $instances] > 0 ? "Besides its placed blocks, the block" : "The block"}]
    set read "the params file that the run read (`$params_path`, sha256 [string range $params_hash 0 11])"
    if {[dict size $devices] == 0} {
        set text "$own contains no device, as $read gives it."
    } else {
        set text "$own contains [dict size $devices] devices ([omegm::datasheet::spoken_list $parts]),\
            sized as in $read."
    }
    if {[llength $mos_rows] > 0} {
        set whose [expr {[llength $passive_rows] > 0 ? "The MOS devices'" : "Their"}]
        append text " $whose sizes and connections are given in the following table, W being the total width of\
            all fingers."
    }
    lappend lines $text ""
    if {[llength $mos_rows] > 0} {
        lappend lines [omegm::datasheet::table {Device Model {W (um)} {L (um)} Fingers Drain Gate Source Bulk} \
                           $mos_rows] ""
    }

    if {[llength $passive_rows] > 0} {
        lappend lines "The resistors and capacitors are given in the following table. Each nominal value is worked\
            out from the kit's typical figures, $omegm::datasheet::rppd_ohm_per_square ohm per square of rppd over\
            L / W squares and $omegm::datasheet::cmim_ff_per_um2 fF/um2 of cap_cmim over an area of W L, and leaves\
            out end resistance and fringe capacitance." ""
        lappend lines [omegm::datasheet::table {Device Kind Model {W (um)} {L (um)} Terminals {Nominal value}} \
                           $passive_rows] ""
    }
    return $lines
}

proc omegm::datasheet::passive_row {name device} {
    variable rppd_ohm_per_square
    variable cmim_ff_per_um2
    set kind   [dict get $device kind]
    set width  [dict get $device w]
    set length [dict get $device l]
    if {$kind eq "res"} {
        set nominal [omegm::datasheet::resistance [expr {$rppd_ohm_per_square * double($length) / $width}]]
    } else {
        set nominal [omegm::datasheet::capacitance [expr {$cmim_ff_per_um2 * 1e-15 * $width * $length}]]
    }
    set terminals [lmap key [dict keys [dict get $omegm::params::kinds $kind terminals]] {
        string cat $key " " [dict get $device $key]
    }]
    return [list $name $kind [dict get $device model] $width $length [join $terminals {, }] $nominal]
}

proc omegm::datasheet::section_electrical {rows run typical_corner {note ""}} {
    set lines {}
    lappend lines "## 2 Electrical characteristics" ""

    set netlists [lsort -unique [concat {*}[lmap row $rows {dict get $row netlists}]]]
    if {$netlists eq "layout"} {
        set measured "measured on the netlist extracted from the layout"
    } elseif {$netlists eq "schematic"} {
        set measured "measured on the schematic netlist"
    } else {
        set measured "measured on the netlists named in section 3"
    }
    lappend lines "The following table holds every row of the specification with the figures that $run $measured.\
        Typical is the figure at the typical corner, [dict get $typical_corner name] at\
        [dict get $typical_corner vdd] V and [dict get $typical_corner temp] C, and n/a for a row not measured there.\
        Worst is the figure that the run held against the limit, found at the corner, supply and temperature given.\
        Least and greatest span every point of the row, and stretch rows are measured without gating the sign-off." ""

    set table {}
    foreach row $rows {
        set spec  [dict get $row spec]
        set point [dict get $row point]
        if {[dict get $point corner] eq ""} {
            set corner [dict get $point text]
            set supply "n/a"
            set temp   "n/a"
        } else {
            set corner [dict get $point corner]
            if {[dict get $point extra] ne ""} {
                append corner " ([dict get $point extra])"
            }
            set supply [dict get $point vdd]
            set temp   [dict get $point temp]
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : [dict get $row name]}]
        set typical [lsort -real -unique [dict get $row typical]]
        if {[llength $typical] == 0} {
            set typical "n/a"
        } elseif {[llength $typical] == 1} {
            set typical [omegm::datasheet::figure $typical]
        } else {
            set typical "[omegm::datasheet::figure [lindex $typical 0]] to [omegm::datasheet::figure [lindex $typical end]]"
        }
        set shown {}
        foreach key {worst least greatest} {
            lappend shown [expr {[dict get $row $key] eq "" ? "n/a" : [omegm::datasheet::figure [dict get $row $key]]}]
        }
        lappend table [list "`[dict get $row name]`" $about [omegm::datasheet::limit_text $spec] $typical \
                           {*}$shown [dict get $row unit] $corner $supply $temp [dict get $row status]]
    }
    lappend lines [omegm::datasheet::table \
        {Row Parameter Limit Typical Worst Least Greatest Unit Corner {Supply (V)} {Temperature (C)} Status} $table] ""
    if {$note ne ""} {
        lappend lines $note ""
    }

    foreach row $rows {
        set spec [dict get $row spec]
        if {![dict exists $spec statistic]} {
            continue
        }
        set name      [dict get $row name]
        set statistic [dict get $spec statistic]
        set samples   [expr {[dict exists $spec samples] ? [dict get $spec samples] : "the"}]
        set unit      [dict get $row unit]
        set points    [dict get $row points]
        if {$statistic eq "3sigma" && [llength $points] == 2} {
            set low  [dict get $row least]
            set high [dict get $row greatest]
            set mean [expr {($low + $high) / 2.0}]
            set wide [expr {($high - $low) / 2.0}]
            lappend lines "The `$name` row is a statistic over $samples mismatch samples. Its two values are the mean\
                minus and plus 3 sigma, so the mean is [omegm::datasheet::figure $mean] $unit and 3 sigma is\
                [omegm::datasheet::figure $wide] $unit. Its worst is the figure that the run reports." ""
        } else {
            lappend lines "The `$name` row is the $statistic statistic over $samples mismatch samples, and its worst\
                is the figure that the run reports." ""
        }
    }

    foreach row $rows {
        if {[dict get $row reason] ne ""} {
            lappend lines "The `[dict get $row name]` row was not measured. The run gives the reason as follows:\
                [dict get $row reason]." ""
        }
    }

    set pending [lmap row $rows {expr {[dict get $row pending] ne "" ? [dict get $row name] : [continue]}}]
    if {[llength $pending] > 0} {
        set names [lmap name $pending {string cat "`" $name "`"}]
        set missed [lmap row $rows {expr {[dict get $row pending] ne "" && [dict get $row status] ne "missed" ? [continue] : 1}}]
        if {[llength $missed] == [llength $rows]} {
            lappend lines "The missed binding [expr {[llength $pending] == 1 ? "row is" : "rows are"}]\
                [omegm::datasheet::spoken_list $names], on the run's list of open items (section 6)." ""
        } else {
            lappend lines "The binding [expr {[llength $pending] == 1 ? "row" : "rows"}]\
                [omegm::datasheet::spoken_list $names] [expr {[llength $pending] == 1 ? "stands" : "stand"}] on the\
                run's list of open items (section 6), with the reason given there." ""
        }
    }
    return $lines
}

proc omegm::datasheet::section_conditions {rows decks report corners run description} {
    set path [dict get $report path]
    set lines {}
    lappend lines "## 3 Conditions" ""

    set corners_item [omegm::datasheet::spec_item $report corners]
    if {$corners_item eq ""} {
        error "$path has no corners item in its spec check"
    }
    set run_corners [lmap word [split [dict get $corners_item text] ,] {string trim $word}]
    foreach corner $run_corners {
        if {![dict exists $corners $corner]} {
            error "$path names corner '$corner', which the limits file does not define"
        }
    }

    # supplies and temperatures of each corner, from the points of every row
    set supplies [dict create]
    set temps    [dict create]
    foreach row $rows {
        foreach value [dict get $row points] {
            set point [omegm::datasheet::parse_point [dict get $value where] $corners]
            set corner [dict get $point corner]
            if {$corner eq ""} {
                continue
            }
            if {$corner ni $run_corners} {
                error "values.csv holds a point at corner '$corner', which $path does not list"
            }
            dict lappend supplies $corner [dict get $point vdd]
            dict lappend temps    $corner [dict get $point temp]
        }
    }

    lappend lines "[string toupper $run 0 0] covered the corners below. The model sections are those that the run's decks load, and the\
        supplies and temperatures are those at which its rows were measured." ""
    set table {}
    foreach corner $run_corners {
        set sections [dict create]
        foreach deck $decks {
            if {[dict get $deck corner] eq $corner && [dict get $deck sample] eq ""} {
                dict set sections [list [dict get $deck mos] [dict get $deck res] [dict get $deck cap]] 1
            }
        }
        if {[dict size $sections] == 0} {
            error "no deck of the run states the models of corner $corner"
        }
        if {[dict size $sections] > 1} {
            error "the decks of corner $corner load different model sections: [dict keys $sections]"
        }
        lassign [lindex [dict keys $sections] 0] mos res cap
        set corner_supplies [expr {[dict exists $supplies $corner] ? [join [omegm::datasheet::sorted_numbers [dict get $supplies $corner]] {, }] : "none"}]
        set corner_temps    [expr {[dict exists $temps $corner] ? [join [omegm::datasheet::sorted_numbers [dict get $temps $corner]] {, }] : "none"}]
        lappend table [list $corner $mos $res $cap $corner_supplies $corner_temps]
    }
    lappend lines [omegm::datasheet::table {Corner MOS rppd cap_cmim {Supplies (V)} {Temperatures (C)}} $table] ""

    lappend lines "Each row was measured at the following points." ""
    set table {}
    foreach row $rows {
        set spec [dict get $row spec]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set row_corners {}
        set row_supplies {}
        set row_temps {}
        foreach value [dict get $row points] {
            set point [omegm::datasheet::parse_point [dict get $value where] $corners]
            if {[dict get $point corner] eq ""} {
                continue
            }
            lappend row_corners  [dict get $point corner]
            lappend row_supplies [dict get $point vdd]
            lappend row_temps    [dict get $point temp]
        }
        if {[llength [dict get $row points]] == 0} {
            lappend table [list "`[dict get $row name]`" $bench 0 "not measured" "n/a" "n/a"]
            continue
        }
        if {[llength $row_corners] == 0} {
            set bench "layout"
            set where [dict get $row point text]
            lappend table [list "`[dict get $row name]`" $bench [llength [dict get $row points]] $where "n/a" "n/a"]
            continue
        }
        set ordered [lmap corner $run_corners {expr {$corner in $row_corners ? $corner : [continue]}}]
        lappend table [list "`[dict get $row name]`" $bench [llength [dict get $row points]] [join $ordered {, }] \
                           [join [omegm::datasheet::sorted_numbers $row_supplies] {, }] \
                           [join [omegm::datasheet::sorted_numbers $row_temps] {, }]]
    }
    lappend lines [omegm::datasheet::table {Row Bench Points Corners {Supplies (V)} {Temperatures (C)}} $table] ""

    # load
    set outputs [omegm::datasheet::outputs $description]
    set loads [dict create]
    foreach deck $decks {
        foreach load [dict get $deck loads] {
            lassign $load node value
            set farad [omegm::datasheet::spice_value $value]
            if {$farad eq ""} {
                error "[dict get $deck path] loads $node with '$value', not a capacitance"
            }
            dict set loads [dict get $deck bench] "[omegm::datasheet::capacitance $farad] on `$node`" 1
        }
    }
    set benches [lsort -unique [lmap deck $decks {dict get $deck bench}]]
    set phrases [dict create]
    foreach bench $benches {
        if {![dict exists $loads $bench]} {
            dict lappend phrases "no capacitor on [join $outputs {, }]" "`$bench`"
        } else {
            dict lappend phrases [join [dict keys [dict get $loads $bench]] " and "] "`$bench`"
        }
    }
    if {[dict size $phrases] == 1} {
        lappend lines "Every bench of the run ([omegm::datasheet::spoken_list [lindex [dict values $phrases] 0]]) loads the output with [lindex [dict keys $phrases] 0]." ""
    } else {
        set parts {}
        dict for {phrase names} $phrases {
            lappend parts "[omegm::datasheet::spoken_list $names] with $phrase"
        }
        lappend lines "The run's benches load the output as follows: [omegm::datasheet::spoken_list $parts]." ""
    }

    # mismatch samples
    foreach row $rows {
        set spec [dict get $row spec]
        if {![dict exists $spec samples]} {
            continue
        }
        set bench [lindex [split [dict get $spec figure] .] 0]
        set samples [lmap deck $decks {expr {[dict get $deck bench] eq $bench && [dict get $deck sample] ne "" ? $deck : [continue]}}]
        if {[llength $samples] != [dict get $spec samples]} {
            error "the run holds [llength $samples] sample decks of bench $bench, row [dict get $row name] asks for [dict get $spec samples]"
        }
        set seeds [lmap deck $samples {dict get $deck seed}]
        if {"" in $seeds} {
            error "a sample deck of bench $bench states no seed"
        }
        if {[llength [lsort -unique $seeds]] != [llength $seeds]} {
            error "the sample decks of bench $bench repeat a seed"
        }
        set sections [lsort -unique [lmap deck $samples {list [dict get $deck mos] [dict get $deck res] [dict get $deck cap]}]]
        if {[llength $sections] != 1} {
            error "the sample decks of bench $bench load different model sections"
        }
        set point [dict get $row point]
        set at "[dict get $point corner] and [dict get $point vdd] V"
        lappend lines "The `[dict get $row name]` row ran [llength $samples] mismatch samples at $at with the model sections\
            [omegm::datasheet::spoken_list [lindex $sections 0]], one fixed seed to a sample\
            (seeds [omegm::datasheet::spoken_numbers $seeds])." ""
    }
    return $lines
}

proc omegm::datasheet::section_layout {block report layout gds gds_hash picture_link run} {
    set path [dict get $report path]
    set lines {}
    lappend lines "## 5 Layout" ""

    if {![dict exists $report figures $block.area_um2]} {
        error "$path gives no $block.area_um2"
    }
    set area   [dict get $report figures $block.area_um2]
    set width  [dict get $layout width]
    set height [dict get $layout height]
    if {abs($width * $height - $area) > $omegm::datasheet::area_share * $area} {
        error "$gds measures [format %.3f $width] by [format %.3f $height] um, which is not the $area um2 that $path gives"
    }
    lappend lines "The layout of `$block` measures [format %.2f $width] um by [format %.2f $height] um, and its bounding\
        box takes [omegm::datasheet::figure $area] um2 as $run records it." ""

    set inputs [expr {[dict exists $report inputs] ? [dict get $report inputs] : {}}]
    set key build/gds/$block.gds
    if {[dict exists $inputs $key] && [dict get $inputs $key] eq $gds_hash} {
        set origin "It is the GDS that the run read (sha256 [string range $gds_hash 0 11])."
    } elseif {[dict exists $inputs $key]} {
        set origin "This GDS (sha256 [string range $gds_hash 0 11]) is not the file that the run read\
            (sha256 [string range [dict get $inputs $key] 0 11]) but has its bounding box. A GDS holds the time at which it\
            was written, so every rebuild changes its hash."
    } else {
        set origin "The run's report records no hash of its GDS, and the drawn layout has the run's bounding box."
    }
    lappend lines "The layout is shown below, drawn by KLayout with the kit's layer properties from `$gds`. $origin" ""
    lappend lines "!\[Layout of $block\]($picture_link)" ""

    set table {}
    set notes {}
    foreach check {drc lvs pex} {
        if {![dict exists $report checks $check]} {
            error "$path has no $check check"
        }
        set entry [dict get $report checks $check]
        foreach item [dict get $entry items] {
            lappend table [list [dict get $omegm::datasheet::check_titles $check] "`[dict get $item name]`" \
                               [omegm::datasheet::check_word [dict get $item status]] [dict get $item text]]
        }
        if {[llength [dict get $entry items]] == 0} {
            lappend table [list [dict get $omegm::datasheet::check_titles $check] "n/a" \
                               [omegm::datasheet::check_word [dict get $entry status]] "no item"]
        }
        if {[dict exists $entry notes]} {
            foreach note [dict get $entry notes] {
                lappend notes "- [dict get $omegm::datasheet::check_titles $check] notes that $note."
            }
        }
    }
    lappend lines "The kit's DRC and LVS and the extraction of $run gave the following results." ""
    lappend lines [omegm::datasheet::table {Check Item Result Detail} $table] ""
    if {[llength $notes] > 0} {
        lappend lines "The run states what these checks leave out." "" {*}$notes ""
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Blocks without a layout
# ------------------------------------------------------------------------------

# The configuration's [[cell]] entry of the block, or an empty dict
proc omegm::datasheet::block_cell {configuration block} {
    foreach cell [dict get $configuration cell] {
        if {[dict exists $cell name] && [dict get $cell name] eq $block} {
            return $cell
        }
    }
    return {}
}

# Kit devices of a subcircuit of a SPICE netlist, counted through every
# level of its own subcircuits: a dict of model and count.
proc omegm::datasheet::netlist_devices {path top} {
    set text [omegm::datasheet::read_text $path "netlist"]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    set cells [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} {
                error "$path: subcircuit [lindex $words 1] opens inside $name"
            }
            set name [lindex $words 1]
            dict set cells $name {}
        } elseif {$head eq ".ends"} {
            if {$name eq ""} {
                error "$path: .ends outside a subcircuit"
            }
            set name ""
        } elseif {$name ne "" && [string match -nocase x* $head]} {
            set plain [lmap word [lrange $words 1 end] {expr {[string first = $word] < 0 ? $word : [continue]}}]
            if {[llength $plain] < 2} {
                error "$path: instance without a cell: $line"
            }
            dict lappend cells $name [lindex $plain end]
        } elseif {$name ne "" && [regexp -nocase {^[rcmdlq]} $head]} {
            error "$path: element $head in $name is not a kit device that this reader counts: $line"
        }
    }
    if {$name ne ""} {
        error "$path: subcircuit $name is not closed"
    }
    if {![dict exists $cells $top]} {
        error "$path has no subcircuit $top"
    }
    return [omegm::datasheet::count_devices $cells $top {}]
}

proc omegm::datasheet::count_devices {cells name chain} {
    if {$name in $chain} {
        error "subcircuit $name places itself"
    }
    set counts [dict create]
    foreach child [dict get $cells $name] {
        if {[dict exists $cells $child]} {
            dict for {model count} [omegm::datasheet::count_devices $cells $child [linsert $chain end $name]] {
                dict incr counts $model $count
            }
        } else {
            dict incr counts $child
        }
    }
    return $counts
}

proc omegm::datasheet::section_schematic {block description counts netlist_path netlist_hash} {
    set lines [omegm::datasheet::description_lines $description]
    set parts {}
    set total 0
    foreach model [lsort [dict keys $counts]] {
        lappend parts "[dict get $counts $model] $model"
        incr total [dict get $counts $model]
    }
    lappend lines "The block contains $total devices ([omegm::datasheet::spoken_list $parts]) in the schematic netlist\
        that the run read (`$netlist_path`, sha256 [string range $netlist_hash 0 11]), where their sizes and\
        connections are given." ""
    return $lines
}

# The layout section of a block whose layout is not drawn yet
proc omegm::datasheet::section_undrawn {block report schematic run} {
    set path [dict get $report path]
    set lines {}
    lappend lines "## 5 Layout" ""
    lappend lines "No layout of `$block` is drawn yet, so every figure of this datasheet was measured on the schematic\
        netlist `$schematic`, without the wiring's resistance and capacitance. The kit's DRC, LVS and extraction\
        in $run gave the following results; where they judged a cell, it is a drawn part of the block, not the\
        block." ""
    # A check that ran judges only drawn parts of the block, each an item of
    # its own; one that judged the block itself, or judged nothing, contradicts
    # a configuration without the block's layout.
    set table {}
    foreach check {drc lvs pex} {
        if {![dict exists $report checks $check]} {
            error "$path has no $check check"
        }
        set entry [dict get $report checks $check]
        set status [dict get $entry status]
        set title [dict get $omegm::datasheet::check_titles $check]
        if {$status eq "n/a"} {
            set reason [expr {[dict exists $entry notes] ? [join [dict get $entry notes] "; "] : "no item"}]
            lappend table [list $title "n/a" [omegm::datasheet::check_word $status] $reason]
            continue
        }
        set items [expr {[dict exists $entry items] ? [dict get $entry items] : {}}]
        if {[llength $items] == 0} {
            error "$path gives the $check check as $status, but the configuration draws no layout of $block"
        }
        foreach item $items {
            set name [dict get $item name]
            if {$name eq $block || [string match "$block/*" $name]} {
                error "$path gives the $check check an item $name, but the configuration draws no layout of $block"
            }
            lappend table [list $title "`$name`" [omegm::datasheet::check_word [dict get $item status]] [dict get $item text]]
        }
    }
    lappend lines [omegm::datasheet::table {Check Item Result Detail} $table] ""
    return $lines
}

proc omegm::datasheet::check_word {status} {
    variable check_words
    if {[dict exists $check_words $status]} {
        return [dict get $check_words $status]
    }
    return $status
}

proc omegm::datasheet::section_record {block report identity folder root config description params command {drawn 1}} {
    set path [dict get $report path]
    set lines {}
    lappend lines "## 6 Sign-off record" ""

    set verdict [dict get $report verdict]
    set release [expr {[dict exists $report release] && [dict get $report release] eq "true"}]
    lappend lines "The run of `signoff run [omegm::datasheet::inside $root $config]` ended with the verdict line `SIGNOFF $verdict`[expr {$release ? " as a release run" : ""}]." ""

    if {[dict get $identity date_source] eq "report"} {
        set date "The run is dated [dict get $identity date] in its report."
    } else {
        set date "The report holds no date, so the run is dated by its report file, written [dict get $identity date]."
    }
    if {[dict get $identity commit_source] eq "report"} {
        set commit "It signed off commit [dict get $identity commit]."
    } else {
        set state [expr {[dict get $identity dirty] ? "with uncommitted changes to files that the run read (dirty)"
                                                     : "with no uncommitted change to the files that the run read (clean)"}]
        set commit "The report holds no commit, so the commit given is that of the work tree that holds the run's\
            folder when this datasheet was written, [dict get $identity commit], $state."
    }
    set shown [omegm::datasheet::inside $root $folder]
    lappend lines "$date $commit The figures were read from `report.json` and `spec/values.csv` in `$shown`, and the\
        plots from the data files that the run's benches wrote beside their decks under `$shown/spec`." ""

    set table {}
    dict for {name check} [dict get $report checks] {
        set items  [dict get $check items]
        set passed [llength [lmap item $items {expr {[dict get $item status] eq "pass" ? 1 : [continue]}}]]
        set title [expr {[dict exists $omegm::datasheet::check_titles $name] ? [dict get $omegm::datasheet::check_titles $name] : $name}]
        lappend table [list "`$name`" $title [omegm::datasheet::check_word [dict get $check status]] \
                           "$passed of [llength $items]"]
    }
    lappend lines "Each check of the run gave the result in the following table." ""
    lappend lines [omegm::datasheet::table {Check What {Result} {Items passed}} $table] ""

    if {[dict exists $report checks faults] && [llength [dict get $report checks faults items]] > 0} {
        set table {}
        foreach item [dict get $report checks faults items] {
            lappend table [list "`[dict get $item name]`" [omegm::datasheet::check_word [dict get $item status]] [dict get $item text]]
        }
        lappend lines "Each planted fault was applied to a copy of the design, with the result in the following table." ""
        lappend lines [omegm::datasheet::table {Fault Result {How it was caught}} $table] ""
    }

    set table {}
    dict for {name check} [dict get $report checks] {
        foreach item [dict get $check items] {
            if {[dict exists $item pending]} {
                lappend table [list "`$block:$name:[dict get $item name]`" [dict get $item text] [dict get $item pending]]
            }
        }
    }
    if {[llength $table] > 0} {
        lappend lines "The run listed the following open items, which stand on the pending list." ""
        lappend lines [omegm::datasheet::table {Item Measured Reason} $table] ""
    } else {
        lappend lines "The run listed no open item." ""
    }

    set not_run [expr {[dict exists $report not_run] ? [dict get $report not_run] : {}}]
    if {[llength $not_run] > 0} {
        lappend lines "The run left out the checks [omegm::datasheet::spoken_list $not_run]." ""
    } else {
        lappend lines "Every check of the configuration was run." ""
    }

    set sources [lmap path [list $config $params $description] {
        string cat "`" [omegm::datasheet::inside $root $path] "`"
    }]
    lappend lines "This datasheet is a generated file. $command wrote it, as `make datasheets` does after the sign-off\
        runs, from the run's report, values and data files and from [omegm::datasheet::spoken_list $sources].\
        [expr {$drawn ? "gnuplot drew its plots and `layout/render.py` its layout picture." : "gnuplot drew its plots."}]\
        It is rewritten after each sign-off run and never edited by hand."
    return $lines
}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

proc omegm::datasheet_command {arguments} {
    set block       ""
    set folder      ""
    set output      ""
    set picture     ""
    set params      ""
    set gds         ""
    set config      ""
    set description ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -report      { set arguments [lassign $arguments folder] }
            -o           { set arguments [lassign $arguments output] }
            -picture     { set arguments [lassign $arguments picture] }
            -params      { set arguments [lassign $arguments params] }
            -gds         { set arguments [lassign $arguments gds] }
            -config      { set arguments [lassign $arguments config] }
            -description { set arguments [lassign $arguments description] }
            default {
                if {$block ne "" || [string index $word 0] eq "-"} { error [omegm::usage] }
                set block $word
            }
        }
    }
    if {$block eq ""} {
        error [omegm::usage]
    }
    foreach {name fallback} [list folder      build/signoff/$block \
                                  output      doc/$block.md \
                                  picture     doc/${block}_layout.png \
                                  params      designs/$block/$block.params.tcl \
                                  gds         build/gds/$block.gds \
                                  config      signoff/$block.toml \
                                  description designs/$block/datasheet.toml] {
        if {[set $name] eq ""} {
            set $name $fallback
        }
    }
    set root [file dirname $omegm::home]
    omegm::plot::require_gnuplot

    # inputs, each checked before anything is written
    set report [omegm::datasheet::read_report $folder $block]
    set values [omegm::datasheet::read_values $folder]
    set configuration [omegm::datasheet::read_config $config $root]
    set corners [dict create]
    foreach corner [dict get $configuration corner] {
        dict set corners [dict get $corner name] $corner
    }
    set typical_corner [omegm::datasheet::typical_corner $config $corners]
    set rows [lmap spec [dict get $configuration spec] {
        omegm::datasheet::row_figures $report $values $spec $corners $typical_corner
    }]
    set row_names [lmap row $rows {dict get $row name}]
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        if {$name ne "corners" && [string first / $name] < 0 && $name ni $row_names} {
            error "[dict get $report path] holds row $name, which $config does not define"
        }
    }

    # A block with a layout is described from its params file; one whose
    # layout is not drawn yet from the schematic netlist that the run read.
    set cell  [omegm::datasheet::block_cell $configuration $block]
    set drawn [expr {[dict size $cell] == 0 || ![dict exists $cell layout] || [dict get $cell layout] ne ""}]
    set inputs [expr {[dict exists $report inputs] ? [dict get $report inputs] : {}}]
    if {$drawn} {
        set device_params [omegm::params::read $params]
        if {[dict get $device_params block] ne $block} {
            error "$params is the params file of '[dict get $device_params block]', not of '$block'"
        }
        set ports [dict get $device_params ports]
        set source_path $params
        set source_key designs/$block/$block.params.tcl
        set what "params file"
    } else {
        foreach key {schematic ports} {
            if {![dict exists $cell $key] || [dict get $cell $key] eq ""} {
                error "$config: the cell $block has no layout and no $key"
            }
        }
        set ports [regexp -all -inline {\S+} [dict get $cell ports]]
        set source_key [dict get $cell schematic]
        set source_path [file join $root $source_key]
        set what "schematic netlist"
    }
    set words [omegm::datasheet::read_description $description $ports]
    set source_hash [sha2::sha256 -hex -filename $source_path]
    if {![dict exists $inputs $source_key]} {
        error "[dict get $report path] records no hash of $source_key, so its $what cannot be tied to the run"
    }
    if {[dict get $inputs $source_key] ne $source_hash} {
        error "$source_path (sha256 [string range $source_hash 0 11]) is not the $what that the run read\
            (sha256 [string range [dict get $inputs $source_key] 0 11])"
    }
    if {!$drawn} {
        set counts [omegm::datasheet::netlist_devices $source_path $block]
    }

    set decks    [omegm::datasheet::read_decks $folder [omegm::datasheet::outputs $words]]
    set identity [omegm::datasheet::run_identity $report $folder]
    set run      [omegm::datasheet::run_name $identity]
    set context  [dict create block $block folder $folder rows $rows decks $decks typical $typical_corner run $run \
                      corners $corners]
    if {!$drawn} {
        dict set context netlist schematic
    }
    set plot_data [lmap plot [dict get $words plots] {omegm::plot::read_data $plot $context}]

    # Every file is written whole or not at all; a failed run leaves any
    # older ones as they were.
    set here [file dirname $output]
    set finished {}
    foreach plot [dict get $words plots] {
        set path [file join $here ${block}_[dict get $plot name].svg]
        lappend finished [file rootname $path].partial.svg $path
    }
    if {$drawn} {
        lappend finished [file rootname $picture].partial.png $picture
    }
    lappend finished $output.partial $output
    set plot_count [llength [dict get $words plots]]
    if {[catch {
        file mkdir [file dirname $picture] $here
        set figures {}
        foreach data $plot_data {partial path} [lrange $finished 0 [expr {2 * $plot_count - 1}]] {
            omegm::plot::draw $data $partial
            lappend figures [dict create data $data link [file tail $path]]
        }
        set command [omegm::datasheet::command_line $block $root $folder $output]

        set lines [list "<!-- Generated by $command from a sign-off run; not to be edited by hand. -->" ""]
        lappend lines "# `$block` [dict get $words title]" ""
        if {$drawn} {
            lappend lines {*}[omegm::datasheet::section_description $block $words $device_params $source_key $source_hash]
        } else {
            lappend lines {*}[omegm::datasheet::section_schematic $block $words $counts $source_key $source_hash]
        }
        lappend lines {*}[omegm::datasheet::section_electrical $rows $run $typical_corner \
                              [dict get $words characteristics_note]]
        lappend lines {*}[omegm::datasheet::section_conditions $rows $decks $report $corners $run $words]
        lappend lines {*}[omegm::plot::section $figures $run]
        if {$drawn} {
            set picture_partial [lindex $finished end-3]
            set layout   [omegm::datasheet::render $gds $picture_partial]
            set gds_hash [sha2::sha256 -hex -filename $gds]
            set link     [omegm::datasheet::relative $here $picture]
            lappend lines {*}[omegm::datasheet::section_layout $block $report $layout $gds $gds_hash $link $run]
        } else {
            lappend lines {*}[omegm::datasheet::section_undrawn $block $report $source_key $run]
        }
        lappend lines {*}[omegm::datasheet::section_record $block $report $identity $folder $root $config $description \
                              $source_path $command $drawn]

        set handle [open [lindex $finished end-1] w]
        puts $handle [join $lines \n]
        close $handle
        foreach {partial path} $finished {
            file rename -force $partial $path
        }
    } message]} {
        foreach {partial path} $finished {
            file delete -force $partial
        }
        error $message
    }
    return $output
}

# The command as make datasheets gives it, for the datasheet's own record
proc omegm::datasheet::command_line {block root folder output} {
    set words [list omegm datasheet $block]
    set shown_folder [omegm::datasheet::inside $root $folder]
    set shown_output [omegm::datasheet::inside $root $output]
    if {$shown_folder ne "build/signoff/$block"} {
        lappend words -report $shown_folder
    }
    if {$shown_output ne "doc/$block.md"} {
        lappend words -o $shown_output
    }
    return "`[join $words]`"
}

# A path under the project's root as seen from the root
proc omegm::datasheet::inside {root path} {
    set shown  [file normalize $path]
    set inside [file normalize $root]
    if {[string first $inside/ $shown] == 0} {
        return [string range $shown [string length $inside/] end]
    }
    return $shown
}
