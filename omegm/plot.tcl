# ==============================================================================
# plot.tcl  Datasheet plots drawn by gnuplot from bench data
# ==============================================================================

namespace eval omegm::plot {
    # keys that each kind needs besides name, kind, data and title
    variable kinds {
        bode        {bench magnitude phase}
        steps       {bench vector label}
        histogram   {row label}
        waves       {bench vectors}
        temperature {rows supply label}
    }

    # keys that a kind may take
    variable optional {
        temperature {bound}
    }

    # A waveform keeps a point where its level moves by more than this
    # share of its span, and the points on either side of it
    variable wave_share 0.005

    # A curve keeps at most this many points, so that an SVG stays small
    variable most_points 200

    # The samples must give the row's mean and spread to this share of the
    # row's largest figure; wrdata prints eleven digits.
    variable statistic_share 1e-6

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc omegm::plot::require_gnuplot {} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox); the datasheet's plots need it"
    }
}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

# A wrdata file with wr_vecnames: a line of vector names, then one line of
# numbers for each point. Returns the names and one list for each column.
proc omegm::plot::read_table {path} {
    variable number_pattern
    if {![file isfile $path] || ![file readable $path]} {
        error "no data file at $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "$path is empty"
    }
    foreach name $names {
        if {[regexp $number_pattern $name]} {
            error "$path has no line of vector names (set wr_vecnames before wrdata)"
        }
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields under [llength $names] names: $line"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path:$number: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    if {$number == 1} {
        error "$path holds no points"
    }
    return [dict create path $path names $names columns $columns]
}

proc omegm::plot::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "[dict get $table path] has no vector $name (it has [join [dict get $table names] {, }])"
    }
    return [lindex [dict get $table columns] $index]
}

proc omegm::plot::scale {table name} {
    set first [lindex [dict get $table names] 0]
    if {$first ne $name} {
        error "[dict get $table path] has the scale '$first', the plot needs '$name' (set wr_singlescale before wrdata)"
    }
    return [lindex [dict get $table columns] 0]
}

# The run folder of a bench at the typical corner's own supply and
# temperature. A row without its own points runs the bench a second time
# there, in a folder named after the corner alone, and that one is taken.
proc omegm::plot::typical_folder {context bench} {
    set typical [dict get $context typical]
    set found {}
    foreach deck [dict get $context decks] {
        if {[dict get $deck bench] eq $bench && [dict get $deck sample] eq ""
            && [dict get $deck corner] eq [dict get $typical name]
            && [dict get $deck vdd] ne "" && [dict get $deck vdd] == [dict get $typical vdd]
            && [dict get $deck temp] ne "" && [dict get $deck temp] == [dict get $typical temp]} {
            lappend found [dict get $deck folder]
        }
    }
    set where "[dict get $typical name], [dict get $typical vdd] V and [dict get $typical temp] C"
    if {[llength $found] == 0} {
        error "the run holds no deck of bench $bench at $where"
    }
    set own [lsearch -inline -all $found */[dict get $typical name]]
    if {[llength $found] == 1 || [llength $own] == 1} {
        return [expr {[llength $found] == 1 ? [lindex $found 0] : [lindex $own 0]}]
    }
    error "the run holds [llength $found] decks of bench $bench at $where, none of them the corner's own"
}

proc omegm::plot::shown {context path} {
    set folder [file normalize [dict get $context folder]]
    set path   [file normalize $path]
    return [string range $path [string length $folder/] end]
}

# Every stride-th point and the last, at most most_points in all
proc omegm::plot::thin {count} {
    variable most_points
    set stride [expr {max(1, int(ceil(double($count) / $most_points)))}]
    set indices {}
    for {set index 0} {$index < $count} {incr index $stride} {
        lappend indices $index
    }
    if {[lindex $indices end] != $count - 1} {
        lappend indices [expr {$count - 1}]
    }
    return $indices
}

# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------

# Reads what a plot of the description needs from the run; each kind fails
# on a missing file, vector or run.
proc omegm::plot::read_data {plot context} {
    set kind [dict get $plot kind]
    set data [dict create kind $kind name [dict get $plot name] title [dict get $plot title] \
                  typical [dict get $context typical]]
    switch -- $kind {
        bode {
            set folder [omegm::plot::typical_folder $context [dict get $plot bench]]
            set table [omegm::plot::read_table [file join $folder [dict get $plot data]]]
            dict set data source    [omegm::plot::shown $context [dict get $table path]]
            dict set data frequency [omegm::plot::scale $table frequency]
            dict set data magnitude [omegm::plot::column $table [dict get $plot magnitude]]
            dict set data phase     [omegm::plot::column $table [dict get $plot phase]]
        }
        steps {
            set folder [omegm::plot::typical_folder $context [dict get $plot bench]]
            set paths [lsort -dictionary [glob -nocomplain -types f -directory $folder [dict get $plot data]]]
            if {[llength $paths] == 0} {
                error "no data file [dict get $plot data] in $folder"
            }
            set curves {}
            foreach path $paths {
                set table [omegm::plot::read_table $path]
                lappend curves [dict create label [string map {_ " "} [file rootname [file tail $path]]] \
                                    source [omegm::plot::shown $context $path] \
                                    time [omegm::plot::scale $table time] \
                                    value [omegm::plot::column $table [dict get $plot vector]]]
            }
            dict set data curves $curves
            dict set data label  [dict get $plot label]
            dict set data folder [omegm::plot::shown $context $folder]
        }
        histogram {
            set data [dict merge $data [omegm::plot::read_samples $plot $context]]
        }
        waves {
            set bench  [dict get $plot bench]
            set folder [omegm::plot::typical_folder $context $bench]
            set table  [omegm::plot::read_table [file join $folder [dict get $plot data]]]
            set names  [omegm::datasheet::string_list "plot [dict get $plot name]" vectors [dict get $plot vectors]]
            if {[llength $names] == 0} {
                error "plot [dict get $plot name] names no vector"
            }
            set time [omegm::plot::scale $table time]
            set curves {}
            foreach name $names {
                set value [omegm::plot::column $table $name]
                set kept  [omegm::plot::edges $value]
                lappend curves [dict create label $name time [lmap index $kept {lindex $time $index}] \
                                    value [lmap index $kept {lindex $value $index}]]
            }
            dict set data curves  $curves
            dict set data source  [omegm::plot::shown $context [dict get $table path]]
            dict set data netlist [omegm::plot::bench_netlists $context $bench]
        }
        temperature {
            set data [dict merge $data [omegm::plot::read_temperature $plot $context]]
        }
    }
    return $data
}

# The netlists on which a bench's rows were measured, or where none was,
# the one that every bench of the run reads
proc omegm::plot::bench_netlists {context bench} {
    set netlists {}
    foreach row [dict get $context rows] {
        if {[lindex [split [dict get $row spec figure] .] 0] eq $bench} {
            lappend netlists {*}[dict get $row netlists]
        }
    }
    if {[llength $netlists] == 0} {
        if {![dict exists $context netlist]} {
            error "no row of the configuration is measured by bench $bench"
        }
        return [list [dict get $context netlist]]
    }
    return [lsort -unique $netlists]
}

# Indices of the points that keep a waveform's shape: both ends, and every
# point that moves by more than wave_share of the span from the one before
# or to the one after it.
proc omegm::plot::edges {values} {
    variable wave_share
    set count [llength $values]
    if {$count < 2} {
        error "a waveform needs two points or more, it has $count"
    }
    set span [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set step [expr {$span > 0 ? $wave_share * $span : 1.0}]
    set kept [list 0]
    set last [lindex $values 0]
    for {set index 1} {$index < $count - 1} {incr index} {
        set value [lindex $values $index]
        set next  [lindex $values [expr {$index + 1}]]
        if {abs($value - $last) > $step || abs($next - $value) > $step} {
            lappend kept $index
            set last $value
        }
    }
    lappend kept [expr {$count - 1}]
    return $kept
}

# A figure against temperature at one supply, a curve for each corner,
# from the points of the named rows in values.csv
proc omegm::plot::read_temperature {plot context} {
    set names  [omegm::datasheet::string_list "plot [dict get $plot name]" rows [dict get $plot rows]]
    set supply [dict get $plot supply]
    if {![string is double -strict $supply]} {
        error "plot [dict get $plot name] has the supply '$supply', not a number"
    }
    set corners [dict get $context corners]
    set curves  [dict create]
    set unit    ""
    set netlists {}
    foreach name $names {
        set found ""
        foreach row [dict get $context rows] {
            if {[dict get $row name] eq $name} {
                set found $row
            }
        }
        if {$found eq ""} {
            error "plot [dict get $plot name] names row $name, which the configuration does not define"
        }
        if {$unit ne "" && [dict get $found unit] ne $unit} {
            error "plot [dict get $plot name] mixes rows in $unit and [dict get $found unit]"
        }
        set unit [dict get $found unit]
        set count 0
        foreach value [dict get $found points] {
            set point [omegm::datasheet::parse_point [dict get $value where] $corners]
            if {[dict get $point corner] eq "" || [dict get $point extra] ne ""
                || [dict get $point vdd] eq "" || abs([dict get $point vdd] - $supply) > 1e-9} {
                continue
            }
            dict lappend curves [dict get $point corner] [list [dict get $point temp] [dict get $value value]]
            lappend netlists [dict get $value netlist]
            incr count
        }
        if {$count == 0} {
            error "row $name has no point at $supply V for plot [dict get $plot name]"
        }
    }
    set series {}
    dict for {corner points} $curves {
        set temps [lmap point $points {lindex $point 0}]
        if {[llength [lsort -unique -real $temps]] != [llength $temps]} {
            error "corner $corner has two values at one temperature and $supply V in plot [dict get $plot name]"
        }
        lappend series [dict create corner $corner points [lsort -real -index 0 $points]]
    }
    set bound ""
    if {[dict exists $plot bound]} {
        set bound [dict get $plot bound]
        if {![string is double -strict $bound]} {
            error "plot [dict get $plot name] has the bound '$bound', not a number"
        }
    }
    return [dict create series $series supply $supply unit $unit label [dict get $plot label] rows $names \
                netlist [lsort -unique $netlists] bound $bound]
}

# The figure of a sampled row, read from the data file of each sample's run
# and held against the statistic that the run gives.
proc omegm::plot::read_samples {plot context} {
    variable statistic_share
    set name [dict get $plot row]
    set row ""
    foreach candidate [dict get $context rows] {
        if {[dict get $candidate name] eq $name} {
            set row $candidate
        }
    }
    if {$row eq ""} {
        error "the histogram [dict get $plot name] names row $name, which the configuration does not define"
    }
    set spec [dict get $row spec]
    if {![dict exists $spec samples]} {
        error "the histogram [dict get $plot name] names row $name, which has no samples"
    }
    lassign [split [dict get $spec figure] .] bench vector

    set decks [lmap deck [dict get $context decks] {
        expr {[dict get $deck bench] eq $bench && [dict get $deck sample] ne "" ? $deck : [continue]}
    }]
    if {[llength $decks] != [dict get $spec samples]} {
        error "the run holds [llength $decks] sample decks of bench $bench, row $name asks for [dict get $spec samples]"
    }
    set values {}
    foreach deck $decks {
        set table [omegm::plot::read_table [file join [dict get $deck folder] [dict get $plot data]]]
        set column [omegm::plot::column $table $vector]
        if {[llength $column] != 1} {
            error "[dict get $table path] holds [llength $column] values of $vector, a sample has one"
        }
        lappend values [lindex $column 0]
    }
    lassign [omegm::plot::mean_sigma $values] mean sigma

    # tie the samples to the row's figures
    set statistic [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : ""}]
    set least    [dict get $row least]
    set greatest [dict get $row greatest]
    switch -- $statistic {
        3sigma {
            set pairs [list $mean [expr {($least + $greatest) / 2.0}] \
                           [expr {3 * $sigma}] [expr {($greatest - $least) / 2.0}]]
        }
        sigma {
            set pairs [list $sigma [dict get $row worst]]
        }
        mean {
            set pairs [list $mean [dict get $row worst]]
        }
        default {
            error "the histogram of row $name cannot be tied to the run's figures, whose statistic is '$statistic'"
        }
    }
    set size [expr {max(abs($least), abs($greatest), 3 * $sigma)}]
    foreach {ours theirs} $pairs {
        if {abs($ours - $theirs) > $statistic_share * $size} {
            error "the samples' $vector in [dict get $plot data] give [format %.6g $ours] where the run's row $name gives\
                [format %.6g $theirs], so they are not the run's samples"
        }
    }

    set unit [dict get $row unit]
    set limits {}
    foreach key {min max} {
        if {[dict exists $spec $key]} {
            lappend limits [dict get $spec $key]
        }
    }
    set first [lindex $decks 0]
    return [dict create row $name values $values mean $mean sigma $sigma unit $unit \
                limits $limits statistic $statistic label [dict get $plot label] \
                corner [dict get $first corner] vdd [dict get $first vdd] temp [dict get $first temp] \
                bins [omegm::plot::bins $values] \
                source "spec/$bench/*/[dict get $plot data]"]
}

# Mean and sample standard deviation (N - 1), as signoff takes them
proc omegm::plot::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two samples or more, there are $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Square-root choice of bins between the least and greatest value; the
# greatest value falls in the last bin. Returns the bin width and, for each
# bin, its left edge and count.
proc omegm::plot::bins {values} {
    set count [llength $values]
    set least    [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    set number [expr {max(1, int(ceil(sqrt($count))))}]
    if {$greatest == $least} {
        set width [expr {$least == 0 ? 1.0 : abs($least) * 0.1}]
        return [list $width [list [list [expr {$least - $width / 2}] $count]]]
    }
    set width [expr {double($greatest - $least) / $number}]
    set counts [lrepeat $number 0]
    foreach value $values {
        set index [expr {min($number - 1, int(floor(($value - $least) / $width)))}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    set result {}
    set index 0
    foreach tally $counts {
        lappend result [list [expr {$least + $index * $width}] $tally]
        incr index
    }
    return [list $width $result]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc omegm::plot::quoted {path} {
    if {[string first ' $path] >= 0} {
        error "gnuplot cannot take the path $path, which holds a quote"
    }
    return '$path'
}

proc omegm::plot::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc omegm::plot::draw {data output} {
    set work $output.work
    file delete -force $work
    file mkdir $work
    set script [file join $work plot.gp]
    set lines [list \
        "set terminal svg size [omegm::plot::size $data] font 'sans,11' noenhanced background rgb 'white'" \
        "set output [omegm::plot::quoted $output]" \
        "set grid" \
        "set key off"]
    lappend lines {*}[omegm::plot::script_[dict get $data kind] $data $work]
    omegm::plot::write_lines $script $lines
    set status [catch {exec gnuplot $script 2>@1} message]
    file delete -force $work
    if {$status} {
        error "gnuplot failed on plot [dict get $data name]: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no plot [dict get $data name]"
    }

    # gnuplot leaves an empty group for every style change, a third of a
    # multiplot's bytes; they draw nothing, so they are dropped.
    set handle [open $output r]
    set svg [read $handle]
    close $handle
    regsub -all {<g [^>]*>\s*</g>\n?} $svg "" svg
    set handle [open $output w]
    puts -nonewline $handle $svg
    close $handle
}

proc omegm::plot::size {data} {
    switch -- [dict get $data kind] {
        bode      { return "640,520" }
        histogram { return "640,400" }
        steps {
            lassign [omegm::plot::grid [llength [dict get $data curves]]] columns rows
            return "[expr {240 * $columns}],[expr {200 * $rows}]"
        }
        waves       { return "900,[expr {60 + 90 * [llength [dict get $data curves]]}]" }
        temperature { return "640,400" }
    }
}

proc omegm::plot::grid {count} {
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows [expr {int(ceil(double($count) / $columns))}]
    return [list $columns $rows]
}

proc omegm::plot::script_bode {data work} {
    set table [file join $work bode.tsv]
    set frequency [dict get $data frequency]
    set lines {}
    foreach index [omegm::plot::thin [llength $frequency]] {
        lappend lines [join [list [lindex $frequency $index] [lindex [dict get $data magnitude] $index] \
                                 [lindex [dict get $data phase] $index]] \t]
    }
    omegm::plot::write_lines $table $lines
    return [list \
        "set multiplot layout 2,1 title [omegm::plot::quoted [dict get $data title]]" \
        "set logscale x" \
        "set autoscale xfix" \
        "set format x '%.0s%c'" \
        "set xlabel 'Frequency (Hz)'" \
        "set ylabel 'Magnitude (dB)'" \
        "plot [omegm::plot::quoted $table] using 1:2 with lines linewidth 2" \
        "set ylabel 'Phase (deg)'" \
        "plot [omegm::plot::quoted $table] using 1:3 with lines linewidth 2" \
        "unset multiplot"]
}

proc omegm::plot::script_steps {data work} {
    set curves [dict get $data curves]
    lassign [omegm::plot::grid [llength $curves]] columns rows
    set lines [list \
        "set multiplot layout $rows,$columns title [omegm::plot::quoted [dict get $data title]]" \
        "set autoscale xfix" \
        "set xlabel 'Time (us)'" \
        "set ylabel [omegm::plot::quoted [dict get $data label]]"]
    set index 0
    foreach curve $curves {
        set table [file join $work step_[incr index].tsv]
        set time  [dict get $curve time]
        set value [dict get $curve value]
        omegm::plot::write_lines $table [lmap point [omegm::plot::thin [llength $time]] {
            format "%.6g\t%s" [expr {[lindex $time $point] * 1e6}] [lindex $value $point]
        }]

        # about four ticks an axis, so that a small panel stays legible
        set span_time  [expr {1e6 * ([tcl::mathfunc::max {*}$time] - [tcl::mathfunc::min {*}$time])}]
        set span_value [expr {[tcl::mathfunc::max {*}$value] - [tcl::mathfunc::min {*}$value]}]
        lappend lines "set title [omegm::plot::quoted [dict get $curve label]]" \
            "set xtics [omegm::plot::tick_step $span_time]" \
            "set ytics [omegm::plot::tick_step $span_value]" \
            "plot [omegm::plot::quoted $table] using 1:2 with lines linewidth 2"
    }
    lappend lines "unset multiplot"
    return $lines
}

# Panels stacked on one time axis in ns, the axis labelled on the last
proc omegm::plot::script_waves {data work} {
    set curves [dict get $data curves]
    set count  [llength $curves]
    set first  [lindex [dict get [lindex $curves 0] time] 0]
    set last   [lindex [dict get [lindex $curves 0] time] end]
    set lines [list \
        "set multiplot layout $count,1 title [omegm::plot::quoted [dict get $data title]] margins 0.12,0.97,0.08,0.94 spacing 0,0.01" \
        "set xrange \[[expr {$first * 1e9}]:[expr {$last * 1e9}]\]" \
        "set format x ''" \
        "set ytics 0.5" \
        "set yrange \[-0.1:1.5\]"]
    set index 0
    foreach curve $curves {
        incr index
        set table [file join $work wave_$index.tsv]
        omegm::plot::write_lines $table [lmap time [dict get $curve time] value [dict get $curve value] {
            format "%.6g\t%s" [expr {$time * 1e9}] $value
        }]
        if {$index == $count} {
            lappend lines "set format x '%g'" "set xlabel 'Time (ns)'"
        }
        lappend lines "set ylabel [omegm::plot::quoted [dict get $curve label]]" \
            "plot [omegm::plot::quoted $table] using 1:2 with lines linewidth 1.5"
    }
    lappend lines "unset multiplot"
    return $lines
}

proc omegm::plot::script_temperature {data work} {
    set lines [list \
        "set title [omegm::plot::quoted [dict get $data title]]" \
        "set xlabel 'Temperature (C)'" \
        "set ylabel [omegm::plot::quoted [dict get $data label]]" \
        "set key on top left" \
        "set offsets graph 0.1, graph 0.1, graph 0.1, graph 0.1"]
    set plots {}
    set index 0
    foreach series [dict get $data series] {
        set table [file join $work corner_[incr index].tsv]
        omegm::plot::write_lines $table [lmap point [dict get $series points] {join $point \t}]
        lappend plots "[omegm::plot::quoted $table] using 1:2 with linespoints linewidth 2 pointtype 7\
            title [omegm::plot::quoted [dict get $series corner]]"
    }
    lappend lines "plot [join $plots {, }]"
    return $lines
}

# A step of 1, 2 or 5 times a power of ten that gives about four ticks
proc omegm::plot::tick_step {span} {
    if {$span <= 0} {
        return 1
    }
    set rough [expr {$span / 4.0}]
    set power [expr {10.0 ** floor(log10($rough))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $rough} {
            return [format %.6g [expr {$factor * $power}]]
        }
    }
}

proc omegm::plot::script_histogram {data work} {
    set table [file join $work bins.tsv]
    lassign [dict get $data bins] width bins
    omegm::plot::write_lines $table [lmap bin $bins {
        lassign $bin left count
        format "%.10g\t%d" [expr {$left + $width / 2}] $count
    }]
    set mean  [dict get $data mean]
    set spread [expr {3 * [dict get $data sigma]}]
    set marks [list [expr {$mean - $spread}] [expr {$mean + $spread}]]
    set edges [concat [lmap bin $bins {lindex $bin 0}] [expr {[lindex $bins end 0] + $width}] \
                   $marks [dict get $data limits]]
    set low  [tcl::mathfunc::min {*}$edges]
    set high [tcl::mathfunc::max {*}$edges]
    set pad  [expr {0.05 * ($high - $low)}]
    set most [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 1}]]
    set lines [list \
        "set title [omegm::plot::quoted [dict get $data title]]" \
        "set xlabel [omegm::plot::quoted [dict get $data label]]" \
        "set ylabel 'Samples'" \
        "set xrange \[[expr {$low - $pad}]:[expr {$high + $pad}]\]" \
        "set yrange \[0:[expr {$most + 1}]\]" \
        "set boxwidth $width absolute" \
        "set style fill solid 0.5 border"]
    foreach mark $marks {
        lappend lines "set arrow from $mark, graph 0 to $mark, graph 1 nohead dashtype 2 linewidth 2"
    }
    foreach limit [dict get $data limits] {
        lappend lines "set arrow from $limit, graph 0 to $limit, graph 1 nohead linecolor rgb 'red' linewidth 2"
    }
    lappend lines "plot [omegm::plot::quoted $table] using 1:2 with boxes"
    return $lines
}

# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

proc omegm::plot::section {figures run} {
    set lines [list "## 4 Characteristic plots" ""]
    if {[llength $figures] == 0} {
        lappend lines "The block's description names no plot." ""
        return $lines
    }
    lappend lines "The plots below were drawn by gnuplot from the data files that the benches of $run wrote." ""
    set number 0
    foreach figure $figures {
        incr number
        set data [dict get $figure data]
        set typical [dict get $data typical]
        set at "[dict get $typical name], [dict get $typical vdd] V and [dict get $typical temp] C"
        set title [dict get $data title]
        switch -- [dict get $data kind] {
            bode {
                lappend lines "Figure $number shows the [omegm::plot::lower $title] in magnitude and phase at $at,\
                    from `[dict get $data source]`." ""
            }
            steps {
                set count [llength [dict get $data curves]]
                lappend lines "Figure $number shows the [omegm::plot::lower $title] at $at, one panel for each of the\
                    $count data files in `[dict get $data folder]`." ""
            }
            waves {
                set on [omegm::plot::netlist_words [dict get $data netlist]]
                set names [lmap curve [dict get $data curves] {string cat "`" [dict get $curve label] "`"}]
                lappend lines "Figure $number shows the [omegm::plot::lower $title] at $at on $on, one panel for each\
                    of [omegm::datasheet::spoken_list $names], from `[dict get $data source]`. Flat stretches are\
                    drawn from their end points." ""
            }
            temperature {
                set on [omegm::plot::netlist_words [dict get $data netlist]]
                set rows [lmap row [dict get $data rows] {string cat "`" $row "`"}]
                set text "Figure $number shows the [omegm::plot::lower $title] at [dict get $data supply] V on $on,\
                    a curve for each corner, from the values of rows [omegm::datasheet::spoken_list $rows] in\
                    `spec/values.csv` of the same run."
                set bound [dict get $data bound]
                if {$bound ne ""} {
                    set at_bound 0
                    foreach series [dict get $data series] {
                        foreach point [dict get $series points] {
                            incr at_bound [expr {[lindex $point 1] >= $bound}]
                        }
                    }
                    append text " The bench ends its hold at [omegm::datasheet::figure $bound] [dict get $data unit] and\
                        prints that length for a node that has not tripped by then, so a point there is a lower bound;\
                        $at_bound of the plot's points lie there."
                }
                lappend lines $text ""
            }
            histogram {
                set unit [dict get $data unit]
                lassign [dict get $data bins] width bins
                set count [llength [dict get $data values]]
                set limits [expr {[llength [dict get $data limits]] > 0 ? " and solid red lines the row's limits" : ""}]
                lappend lines "Figure $number shows the distribution of the [omegm::plot::lower $title] over the $count\
                    mismatch samples of row `[dict get $data row]` at [dict get $data corner] and [dict get $data vdd] V,\
                    in [llength $bins] bins of [omegm::datasheet::figure $width] $unit, from `[dict get $data source]`.\
                    The samples' own files give a mean of [omegm::datasheet::figure [dict get $data mean]] $unit and\
                    a sample standard deviation of [omegm::datasheet::figure [dict get $data sigma]] $unit, which\
                    agree with the row's figures. Dashed lines mark the mean less and plus 3 sigma$limits." ""
            }
        }
        lappend lines "!\[Figure $number. $title\]([dict get $figure link])" ""
    }
    return $lines
}

proc omegm::plot::netlist_words {netlists} {
    set words {}
    foreach netlist $netlists {
        switch -- $netlist {
            layout    { lappend words "the netlist extracted from the layout" }
            schematic { lappend words "the schematic netlist" }
            default   { lappend words "the $netlist netlist" }
        }
    }
    return [omegm::datasheet::spoken_list $words]
}

proc omegm::plot::lower {text} {
    if {[regexp {^[A-Z][a-z]} $text]} {
        return [string tolower $text 0 0]
    }
    return $text
}
