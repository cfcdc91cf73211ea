# ==============================================================================
# datasheet.test  Tests of the datasheet writer
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*
package require sha256

# The run under cases/datasheet/run is a copy of one sign-off run of the OTA,
# with its decks cut to their header and circuit; each report, values or data
# file beside it is that run's file with one edit. The run's data files are
# made up: loop_gain.dat is a single pole of 60 dB at 1 kHz, and the two step
# files under op are 100 mV steps with time constants of 1 and 2 us.
set cases       [file join $::root tests cases datasheet]
set omegm       [file join $::root bin omegm]
set limits      [file join $::root signoff ota.limits.toml]
set config      [file join $cases config.toml]
set description [file join $cases description.toml]
set work        [makeDirectory datasheet_work]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# A GDS of one Activ box whose bounding box has the run's area (56.92 by
# 62.05 um); GDS files are never committed, so the test draws its own.
proc draw_gds {path width height} {
    set script [file join [file dirname $path] draw.py]
    set handle [open $script w]
    puts $handle "import klayout.db as db"
    puts $handle "layout = db.Layout()"
    puts $handle "layout.dbu = 0.001"
    puts $handle "cell = layout.create_cell('ota')"
    puts $handle "cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, $width, $height))"
    puts $handle "layout.write('$path')"
    close $handle
    exec $::env(PYTHON_EXE) $script
    return $path
}

set gds       [draw_gds [file join $work ota.gds] 56.92 62.05]
set small_gds [draw_gds [file join $work small.gds] 50 62.05]

# The offset samples, written into each sample's folder as wrdata writes
# them. Eight samples each lie at the mean and at 1 and 2 steps d either side
# of it, with the mean and 3 sigma of the run's offset row:
#   mean  = (-4.37278674589286 + 3.56538033273036) / 2 = -0.40370320658125 mV
#   sigma = (3.56538033273036 + 4.37278674589286) / 6 = 1.32302784643720 mV
# A sample standard deviation of 8 (4 + 1 + 0 + 1 + 4) d^2 / 39 gives
#   d     = sigma sqrt(39 / 80) = 0.923753921611989 mV.
set offset_mean  -0.40370320658125
set offset_step  0.923753921611989
set offset_samples {}
foreach steps {-2 -1 0 1 2} {
    for {set copy 0} {$copy < 8} {incr copy} {
        lappend offset_samples [expr {$offset_mean + $steps * $offset_step}]
    }
}

proc write_samples {folder values} {
    set index 0
    foreach value $values {
        set handle [open [file join $folder spec offset tt_vdd_1.08_sample_[incr index] offset.dat] w]
        puts $handle " vdd               offset_mv        "
        puts $handle [format " %.10e  %.10e " 1.08 $value]
        close $handle
    }
}

# Copies the base run to a fresh folder with its offset samples, puts each
# replacement in place and deletes the listed files.
proc make_run {replacements {deletions {}} {samples ""}} {
    global cases work offset_samples
    set folder [file join $work run_[incr ::datasheet_runs]]
    file copy [file join $cases run] $folder
    write_samples $folder [expr {$samples eq "" ? $offset_samples : $samples}]
    foreach {source target} $replacements {
        file copy -force [file join $cases $source] [file join $folder $target]
    }
    foreach target $deletions {
        file delete [file join $folder $target]
    }
    return $folder
}

# Runs omegm datasheet; returns exit status, whether the datasheet and the
# picture are left, the names left in the output folder and the message.
proc run_datasheet {folder args} {
    global omegm cases config description gds work
    set output [file join $work out_[incr ::datasheet_outputs]]
    file mkdir $output
    set options [dict create -params [file join $cases ota.params.tcl] -gds $gds -config $config \
                     -description $description]
    set launcher [list tclsh]
    foreach {key value} $args {
        if {$key eq "-launcher"} {
            set launcher $value
        } else {
            dict set options $key $value
        }
    }
    set status [catch {exec {*}$launcher $omegm datasheet ota -report $folder \
                           -o [file join $output ota.md] -picture [file join $output ota_layout.png] \
                           {*}$options} message]
    set left [lsort [lmap path [glob -nocomplain -directory $output *] {file tail $path}]]
    return [dict create status $status left $left message $message output $output \
                markdown [file join $output ota.md] picture [file join $output ota_layout.png]]
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The cells of a Markdown table row, without the code marks of names
proc table_cells {line} {
    set cells [lrange [split $line |] 1 end-1]
    return [lmap cell $cells {string trim [string map {` ""} $cell]}]
}

# Rows of the electrical table by row name: worst, least, greatest, corner,
# supply, temperature and status, or with typical set, the typical figure.
proc electrical_rows {markdown {typical 0}} {
    set rows [dict create]
    set inside 0
    foreach line [split [read_file $markdown] \n] {
        if {[string match "## 2 *" $line]} {
            set inside 1
        } elseif {[string match "## *" $line]} {
            set inside 0
        } elseif {$inside && [string match "| `*" $line]} {
            lassign [table_cells $line] name about limit typical_figure worst least greatest unit corner supply temp status
            regsub { \(.*\)$} $corner "" corner
            if {$typical} {
                dict set rows $name $typical_figure
            } else {
                dict set rows $name [list $worst $least $greatest $corner $supply $temp $status]
            }
        }
    }
    return $rows
}

# The same figures from the run's own table, whose rows follow the limits
# file in order; its points read "CORNER [temp=T] vdd=V", at 27 C unless told.
proc run_table_rows {table names} {
    set rows [dict create]
    set index 0
    foreach line [split [read_file $table] \n] {
        if {![string match "| *" $line] || [string match "| Row *" $line] || [string match "|---*" $line]} {
            continue
        }
        lassign [table_cells $line] about limit worst unit where least greatest status
        set name [lindex $names $index]
        incr index
        set corner [lindex [split [lindex [split $where ,] 0] " "] 0]
        set supply "n/a"
        set temp   "n/a"
        if {$corner in {tt ss ff}} {
            set temp 27
            regexp {vdd=([^\s,]+)} $where -> supply
            regexp {temp=([^\s,]+)} $where -> temp
        } else {
            set corner $where
        }
        dict set rows $name [list $worst $least $greatest $corner $supply $temp $status]
    }
    return $rows
}

set row_names {gain gbw phase_margin current offset swing gain_temp swing_temp area}

# Width, height and size in bytes of a PNG file
proc png_size {path} {
    set handle [open $path rb]
    set header [read $handle 24]
    close $handle
    binary scan $header a8x4a4IuIu signature chunk width height
    if {$signature ne "\x89PNG\r\n\x1a\n" || $chunk ne "IHDR"} {
        return [list 0 0 [file size $path]]
    }
    return [list $width $height [file size $path]]
}

# ------------------------------------------------------------------------------
# Good run
# ------------------------------------------------------------------------------

set good [run_datasheet [make_run {}]]

test datasheet-good-writes "a good run writes the datasheet, its picture and its plots, and nothing else" -body {
    list [dict get $good status] [dict get $good left]
} -result {0 {ota.md ota_layout.png ota_loop_gain.svg ota_offset.svg ota_steps.svg}}

test datasheet-good-sections "the datasheet has the six numbered sections in order" -body {
    set text [read_file [dict get $good markdown]]
    lmap line [split $text \n] {expr {[string match "## *" $line] ? $line : [continue]}}
} -result {{## 1 Description} {## 2 Electrical characteristics} {## 3 Conditions} {## 4 Characteristic plots} {## 5 Layout} {## 6 Sign-off record}}

test datasheet-good-generated "the datasheet opens and closes by saying that it is generated and by what command" -body {
    set lines [split [read_file [dict get $good markdown]] \n]
    list [string match "<!-- Generated by `omegm datasheet ota *` from a sign-off run;*-->" [lindex $lines 0]] \
         [regexp {This datasheet is a generated file\. `omegm datasheet ota [^`]*` wrote it} [lindex $lines end-1]]
} -result {1 1}

# The typical column holds the value at tt, 1.2 V and 27 C, looked up by hand
# in values.csv: gain 62.398749776 dB and current 22.441081221 uA; the
# offset row's two values are at 1.08 V, and area has no corner at all.
test datasheet-good-typical "the typical column holds the values at tt, 1.2 V and 27 C, and n/a elsewhere" -body {
    set typical [electrical_rows [dict get $good markdown] 1]
    lmap name {gain current offset swing area} {dict get $typical $name}
} -result {62.399 22.441 n/a n/a n/a}

test datasheet-good-gain "the gain row holds the run's worst figure, corner and status" -body {
    dict get [electrical_rows [dict get $good markdown]] gain
} -result {61.362 61.362 63.002 ss 1.08 27 met}

test datasheet-good-table "every row equals the run's own table in worst, least, greatest, point and status" -body {
    set ours   [electrical_rows [dict get $good markdown]]
    set theirs [run_table_rows [file join $cases run spec table.md] $row_names]
    set differences {}
    foreach name $row_names {
        set mine  [dict get $ours $name]
        set other [dict get $theirs $name]
        foreach index {0 1 2} {
            if {[lindex $mine $index] != [lindex $other $index]} {
                lappend differences "$name figure $index: [lindex $mine $index] against [lindex $other $index]"
            }
        }
        if {[lrange $mine 3 end] ne [lrange $other 3 end]} {
            lappend differences "$name: [lrange $mine 3 end] against [lrange $other 3 end]"
        }
    }
    set differences
} -result {}

test datasheet-good-report-figure "the printed worst is the report's figure to five digits" -body {
    set rows [electrical_rows [dict get $good markdown]]
    list [expr {abs([lindex [dict get $rows gain] 0] - 61.362234909) <= 5e-4}] \
         [expr {abs([lindex [dict get $rows offset] 0] - -4.37278674589286) <= 5e-5}] \
         [expr {abs([lindex [dict get $rows current] 0] - 23.862695715) <= 5e-4}]
} -result {1 1 1}

test datasheet-good-offset "the offset row gives the mean and 3 sigma of its two values" -body {
    regexp {the mean is (\S+) mV and 3 sigma is (\S+) mV} [read_file [dict get $good markdown]] -> mean sigma
    list $mean $sigma
} -result {-0.4037 3.9691}

test datasheet-good-conditions "the conditions give the run's seeds, samples and load" -body {
    set text [read_file [dict get $good markdown]]
    list [regexp {ran 40 mismatch samples at tt and 1.08 V} $text] \
         [regexp {seeds 1 to 40} $text] \
         [regexp {loads the output with 5 pF on `OUT`} $text] \
         [regexp {\| ss \| mos_ss \| res_wcs \| cap_wcs \| 1.08, 1.2, 1.32 \| -40, 27, 85 \|} $text]
} -result {1 1 1 1}

# A deck whose include sets a list in a control block before the netlist's
# load, as the decay cell's settling benches do: the load after the block
# still counts, and a capacitor inside a control block does not.
test datasheet-load-after-control "a load after a control block counts, one inside it does not" -body {
    set folder [make_run {}]
    foreach path [glob [file join $folder spec * * run.sp]] {
        set text [read_file $path]
        set handle [open $path w]
        puts -nonewline $handle [string map [list "cload      out   0     5p" \
            ".control\nset caselist = ( one two )\n.endc\ncload      out   0     5p\n.control\ncother out 0 7p\n.endc"] $text]
        close $handle
    }
    set result [run_datasheet $folder]
    set text [read_file [dict get $result markdown]]
    list [dict get $result status] [regexp {loads the output with 5 pF on `OUT`} $text] [regexp {7 pF} $text]
} -result {0 1 0}

test datasheet-good-record "the record gives the verdict line, the work tree's commit and the open item" -body {
    set text [read_file [dict get $good markdown]]
    list [regexp {`SIGNOFF OPEN`} $text] \
         [regexp {commit given is that of the work tree that holds the run's folder when this datasheet was written, [0-9a-f]{40}, with (uncommitted changes to files that the run read \(dirty\)|no uncommitted change to the files that the run read \(clean\))} $text] \
         [regexp {\| `ota:spec:swing` \|} $text]
} -result {1 1 1}

# The drawn GDS is 56.92 by 62.05 um and its picture stays under the size
# bar, so render.py draws it 800 px wide and the height follows the frame.
test datasheet-good-picture "the picture is a PNG 800 px wide, taller than wide and under 200 kB, linked beside the datasheet" -body {
    lassign [png_size [dict get $good picture]] width height bytes
    list $width [expr {$width < $height}] [expr {$bytes < 200 * 1024}] \
         [regexp {!\[Layout of ota\]\(ota_layout.png\)} [read_file [dict get $good markdown]]]
} -result {800 1 1 1}

test datasheet-good-same-gds "a GDS whose hash the report records is named as the one that the run read" -body {
    set folder [make_run {}]
    set path [file join $folder report.json]
    set text [read_file $path]
    set hash [sha2::sha256 -hex -filename $gds]
    set handle [open $path w]
    puts -nonewline $handle [string map [list 974d6f3df3f8780edf3da4b4fe05c59de99ea712215e9fd92eaa8997505750f1 $hash] $text]
    close $handle
    set result [run_datasheet $folder]
    list [dict get $result status] [regexp "It is the GDS that the run read \\(sha256 [string range $hash 0 11]\\)" [read_file [dict get $result markdown]]]
} -result {0 1}

# ------------------------------------------------------------------------------
# Resistor and capacitor
# ------------------------------------------------------------------------------

# The tables of section 1, each a list of rows of cells, header first
proc description_tables {markdown} {
    set tables {}
    set table {}
    set inside 0
    foreach line [split [read_file $markdown] \n] {
        if {[string match "## 1 *" $line]} {
            set inside 1
        } elseif {[string match "## *" $line]} {
            set inside 0
        }
        if {$inside && [string match "|*" $line]} {
            if {![string match "|---*" $line]} {
                lappend table [table_cells $line]
            }
        } elseif {[llength $table] > 0} {
            lappend tables $table
            set table {}
        }
    }
    return $tables
}

# The run's report is given the hash of the params file with RZ and CC, so
# that the file is taken as the one that the run read. The nominal values
# are worked out by hand: RZ has 31 / 0.5 = 62 squares of 260 ohm, 16120 ohm,
# and CC has 20 by 30 um of 1.5 fF/um2, 900 fF.
test datasheet-passives "a resistor and a capacitor stand in a table of their own at their nominal values" -body {
    set params [file join $cases passives.params.tcl]
    set folder [make_run {}]
    set path [file join $folder report.json]
    set text [read_file $path]
    set hash [sha2::sha256 -hex -filename $params]
    set handle [open $path w]
    puts -nonewline $handle [string map [list 6868fd5bd30842b635ed4f0feb0cd6a3607ad614b4849aaa784c6ecbadab5dbd $hash] $text]
    close $handle
    set result [run_datasheet $folder -params $params]

    lassign [description_tables [dict get $result markdown]] ports mos passives
    set names [lmap row [lrange $mos 1 end] {lindex $row 0}]
    list [dict get $result status] \
         [regexp {contains 21 devices \(12 sg13_lv_nmos, 7 sg13_lv_pmos, 1 rppd and 1 cap_cmim\)} \
              [read_file [dict get $result markdown]]] \
         [lindex $mos 0] [llength $names] [expr {"RZ" in $names || "CC" in $names}] $passives
} -result [list 0 1 {Device Model {W (um)} {L (um)} Fingers Drain Gate Source Bulk} 19 0 \
               [list {Device Kind Model {W (um)} {L (um)} Terminals {Nominal value}} \
                     {RZ res rppd 0.5 31 {p OUT, n CZ, b VSS} {16.12 kohm}} \
                     {CC cap cap_cmim 20 30 {p CZ, n VSS} {900 fF}}]]

test datasheet-passives-none "a block without passives has no table of them" -body {
    set tables [description_tables [dict get $good markdown]]
    list [llength $tables] [lindex $tables 1 0 0] [llength [lindex $tables 1]]
} -result {2 Device 20}

# ------------------------------------------------------------------------------
# Placed blocks
# ------------------------------------------------------------------------------

# A run whose report records the hash of the given params file
proc run_with_params {params} {
    set folder [make_run {}]
    set path [file join $folder report.json]
    set text [read_file $path]
    set hash [sha2::sha256 -hex -filename $params]
    set handle [open $path w]
    puts -nonewline $handle [string map [list 6868fd5bd30842b635ed4f0feb0cd6a3607ad614b4849aaa784c6ecbadab5dbd $hash] $text]
    close $handle
    return [run_datasheet $folder -params $params]
}

test datasheet-instance "a placed block stands in a table of its own with its nets, linked to its datasheet" -body {
    set result [run_with_params [file join $cases instance.params.tcl]]
    set text [read_file [dict get $result markdown]]
    lassign [description_tables [dict get $result markdown]] ports instances
    list [dict get $result status] $instances \
         [regexp {described in its own datasheet, \[`opamp`\]\(opamp\.md\)\.} $text] \
         [regexp {Besides its placed blocks, the block contains no device, as the params file that the run read} $text]
} -result [list 0 {{Instance Block Connections} {XI1 opamp {VDD VDD, VSS VSS, INP INP, INN INN, OUT OUT, IBIAS IBIAS}}} 1 1]

# ------------------------------------------------------------------------------
# Worst value in either order
# ------------------------------------------------------------------------------

foreach {name replacement row expected} {
    gain-first      {values_gain_first.csv spec/values.csv}      gain    {61.362 61.362 63.002 ss 1.08 27 met}
    gain-last       {values_gain_last.csv spec/values.csv}       gain    {61.362 61.362 63.002 ss 1.08 27 met}
    current-first   {values_current_first.csv spec/values.csv}   current {23.863 20.931 23.863 ff 1.32 27 met}
    current-last    {}                                           current {23.863 20.931 23.863 ff 1.32 27 met}
    offset-first    {}                                           offset  {-4.3728 -4.3728 3.5654 tt 1.08 27 met}
    offset-last     {values_offset_swapped.csv spec/values.csv}  offset  {-4.3728 -4.3728 3.5654 tt 1.08 27 met}
    offset-reported {report_offset_positive.json report.json}    offset  {3.5654 -4.3728 3.5654 tt 1.08 27 met}
} {
    test datasheet-worst-$name "the worst of row $row does not depend on the order of values.csv" -body {
        set result [run_datasheet [make_run $replacement]]
        list [dict get $result status] [dict get [electrical_rows [dict get $result markdown]] $row]
    } -result [list 0 $expected]
}

# ------------------------------------------------------------------------------
# Bad input: each fails and leaves no file
# ------------------------------------------------------------------------------

foreach {name replacements deletions options pattern} {
    missing-report  {}                                         {report.json}     {} {no report.json at }
    garbled-report  {report_garbled.json report.json}          {}                {} {cannot be parsed as JSON}
    no-figure       {report_no_figure.json report.json}        {}                {} {gives no figure for row gbw}
    missing-values  {}                                         {spec/values.csv} {} {no values.csv at }
    garbled-values  {values_garbled.csv spec/values.csv}       {}                {} {value '2.568x15' of row gbw is not a number}
    lacks-figure    {values_lacks_figure.csv spec/values.csv}  {}                {} {lacks the figure 61.362234909 of row gain}
    other-limit     {report_other_limit.json report.json}      {}                {} {states limit 'at least 59' for row gain}
    missing-decks   {}                                         {spec/offset/tt_vdd_1.08_sample_40/run.sp} {} {holds 39 sample decks of bench offset}
    other-params    {}                                         {}                {-params other.params.tcl} {is not the params file that the run read}
    extra-row       {report_extra_row.json report.json}        {}                {} {holds row bogus, which .*config.toml does not define}
    missing-data    {}                                         {spec/loop/tt_vdd_1.2/loop_gain.dat} {} {no data file at .*loop_gain.dat}
    garbled-data    {loop_gain_garbled.dat spec/loop/tt_vdd_1.2/loop_gain.dat} {} {} {loop_gain.dat:5: '5.69897x0043e\+01' is not a number}
    missing-sample  {}                                         {spec/offset/tt_vdd_1.08_sample_7/offset.dat} {} {no data file at .*sample_7/offset.dat}
    missing-steps   {}                                         {spec/op/tt_vdd_1.2/step_fast.dat spec/op/tt_vdd_1.2/step_slow.dat} {} {no data file step_\*.dat in }
    other-layout    {}                                         {}                {-gds small.gds} {which is not the 3531.886 um2}
} {
    test datasheet-fails-$name "fails on $name and leaves no datasheet or picture" -body {
        set arguments {}
        foreach {key value} $options {
            set value [expr {$key eq "-params" ? [file join $cases $value] : [file join $work $value]}]
            lappend arguments $key $value
        }
        set result [run_datasheet [make_run $replacements $deletions] {*}$arguments]
        list [dict get $result status] [dict get $result left] [regexp -- $pattern [dict get $result message]]
    } -result {1 {} 1}
}

test datasheet-fails-other-samples "samples whose spread is not the row's fail and leave no file" -body {
    set shifted [lmap value $offset_samples {expr {$value + 0.01}}]
    set result [run_datasheet [make_run {} {} $shifted]]
    list [dict get $result status] [dict get $result left] \
         [regexp {give -0.3937\d* where the run's row offset gives -0.4037\d*, so they are not the run's samples} \
              [dict get $result message]]
} -result {1 {} 1}

test datasheet-fails-no-gnuplot "without gnuplot on the path the writer fails, naming the package" -body {
    set result [run_datasheet [make_run {}] -launcher [list env PATH=[file join $work nowhere] [info nameofexecutable]]]
    list [dict get $result status] [dict get $result left] \
         [string match "*gnuplot is not installed (Debian package gnuplot-nox)*" [dict get $result message]]
} -result {1 {} 1}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

# The hand calculation of the samples above: mean -0.40370 mV, sample
# standard deviation 1.3230 mV; 7 bins (the square root of 40, rounded up)
# over 4 d, each 4 d / 7 = 0.52786 mV wide.
test datasheet-plot-histogram-text "the histogram's text gives the samples' mean, spread and bins as worked out by hand" -body {
    set text [read_file [dict get $good markdown]]
    list [regexp {in 7 bins of 0\.52786 mV} $text] \
         [regexp {give a mean of -0\.4037 mV and a sample standard deviation of 1\.323 mV} $text] \
         [regexp {!\[Figure 3\. Input offset\]\(ota_offset\.svg\)} $text]
} -result {1 1 1}

test datasheet-plot-files "each plot is an SVG under 200 kB that names its title, and the steps plot has a panel for each file" -body {
    set output [dict get $good output]
    set sizes [lmap name {loop_gain steps offset} {
        expr {[file size [file join $output ota_$name.svg]] < 200 * 1024}
    }]
    set steps [read_file [file join $output ota_steps.svg]]
    list $sizes [string match "<?xml*<svg*" [read_file [file join $output ota_loop_gain.svg]]] \
         [regexp {Loop gain of a single pole, 60 dB at 1 kHz} [read_file [file join $output ota_loop_gain.svg]]] \
         [regexp {step fast} $steps] [regexp {step slow} $steps]
} -result {{1 1 1} 1 1 1 1}

test datasheet-plot-sources "each plot's text names the data it was drawn from and the typical point" -body {
    set text [read_file [dict get $good markdown]]
    list [regexp {Figure 1 shows the loop gain of a single pole, 60 dB at 1 kHz in magnitude and phase at tt, 1\.2 V and 27 C, from `spec/loop/tt_vdd_1\.2/loop_gain\.dat`} $text] \
         [regexp {one panel for each of the 2 data files in `spec/op/tt_vdd_1\.2`} $text] \
         [regexp {from `spec/offset/\*/offset\.dat`} $text]
} -result {1 1 1}

# A run in a small git repository of its own, whose params file the report
# lists among the files that the run read; after the commit, CHANGE gets a
# line added.
proc run_in_repository {change} {
    global cases work
    set repository [file join $work repository_[incr ::datasheet_repositories]]
    file mkdir [file join $repository designs ota] [file join $repository build signoff]
    file copy [make_run {}] [file join $repository build signoff ota]
    file copy [file join $cases ota.params.tcl] [file join $repository designs ota ota.params.tcl]
    set handle [open [file join $repository notes.txt] w]
    puts $handle "a file that the run did not read"
    close $handle
    exec git -C $repository init -q
    exec git -C $repository add -A
    exec git -C $repository -c user.name=test -c user.email=test@invalid commit -q -m fixture
    set handle [open [file join $repository $change] a]
    puts $handle "# changed after the commit"
    close $handle
    set result [run_datasheet [file join $repository build signoff ota]]
    regexp {with (no uncommitted change to the files that the run read \(clean\)|uncommitted changes to files that the run read \(dirty\))} \
        [read_file [dict get $result markdown]] -> state
    return [list [dict get $result status] [lindex [split $state "("] end]]
}

test datasheet-record-clean "a change to a file that the run did not read leaves the tree clean" -body {
    run_in_repository notes.txt
} -result {0 clean)}

test datasheet-record-dirty "a change to a file that the run read makes the tree dirty" -body {
    run_in_repository designs/ota/ota.params.tcl
} -result {0 dirty)}

# A row without points of its own runs the loop bench again at tt with the
# corner's supply, in a folder named tt; the plot takes that run.
test datasheet-plot-own-corner "of two runs at the typical point, the plot takes the one named after the corner" -body {
    set folder [make_run {}]
    file copy [file join $folder spec loop tt_vdd_1.2] [file join $folder spec loop tt]
    set result [run_datasheet $folder]
    list [dict get $result status] \
         [regexp {from `spec/loop/tt/loop_gain\.dat`} [read_file [dict get $result markdown]]]
} -result {0 1}

# ------------------------------------------------------------------------------
# Cleanup
# ------------------------------------------------------------------------------

removeDirectory datasheet_work

# ------------------------------------------------------------------------------
# Limits over several lines
# ------------------------------------------------------------------------------

source [file join $::root omegm main.tcl]

test datasheet-limits-array "a list over several lines reads as one value, the row's other keys intact" -body {
    set table [omegm::datasheet::read_config $limits $::root]
    set swing [lsearch -inline -index 1 [dict get $table spec] swing]
    list [regexp -all {attempts/ota_[123]_[a-z]+\.md} [dict get $swing out_of_reach]] [dict get $swing min]
} -result {3 0.7}

test datasheet-limits-unclosed "a list never closed fails with the line it opened on" -body {
    list [catch {omegm::datasheet::read_config [file join $cases limits_unclosed.toml] $::root} message] \
        [string match {*limits_unclosed.toml:18: array not closed by the end of the file} $message]
} -result {1 1}

test datasheet-config-include "the included table's rows come first, then the file's own, as the run lists them" -body {
    set table [omegm::datasheet::read_config $config $::root]
    list [lmap spec [dict get $table spec] {dict get $spec name}] [llength [dict get $table corner]] \
         [lmap bench [dict get $table bench] {dict get $bench name}]
} -result {{gain gbw phase_margin current offset swing gain_temp swing_temp area} 3 loop}

test datasheet-config-missing-include "an included file that is missing fails" -body {
    list [catch {omegm::datasheet::read_config [file join $cases config_missing_include.toml] $::root} message] \
        [string match {no configuration at *signoff/nokit.limits.toml} $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Description
# ------------------------------------------------------------------------------

test datasheet-description-bus "a bus port covers each of its bits, high to low" -body {
    set words [omegm::datasheet::read_description [file join $cases description_bus.toml] {VDD VSS A[2] A[1] A[0] Y}]
    list [lmap port [dict get $words ports] {dict get $port members}] [omegm::datasheet::outputs $words]
} -result {{VDD VSS {{A[2]} {A[1]} {A[0]}} Y} Y}

foreach {name ports pattern} {
    lacks-bit  {VDD VSS A[3] A[2] A[1] A[0] Y} {describes no port A\[3\] of the block}
    extra-bit  {VDD VSS A[1] A[0] Y}           {describes A\[2\], which the block does not have}
} {
    test datasheet-description-$name "a description whose ports differ from the block's fails ($name)" -body {
        list [catch {omegm::datasheet::read_description [file join $cases description_bus.toml] $ports} message] \
            [regexp -- $pattern $message]
    } -result {1 1}
}

test datasheet-description-kind "a plot of an unknown kind fails" -body {
    list [catch {omegm::datasheet::read_description [file join $cases description_bad_kind.toml] {VDD VSS A[2] A[1] A[0] Y}} message] \
        [string match {*plot wave has kind 'scope', not one of bode, steps, histogram, waves, temperature} $message]
} -result {1 1}

test datasheet-description-key "a plot with a key of no meaning to its kind fails" -body {
    list [catch {omegm::datasheet::read_description [file join $cases description_bad_key.toml] {VDD VSS A[2] A[1] A[0] Y}} message] \
        [string match {*plot wave has the key vectr, which is not one of name, kind, data, title, bench, vector, label} $message]
} -result {1 1}

# A copy of description_timing.toml with one edit, read as a description
proc timing_words {name old new} {
    set handle [open [file join $::cases description_timing.toml] r]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {
        error "description_timing.toml holds no '$old'"
    }
    set path [file join [makeDirectory datasheet_timing] $name.toml]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return [omegm::datasheet::read_description $path {VDD VSS A[2] A[1] A[0] CK Y}]
}

test datasheet-timing-read "timing rows keep their order, with the words around their table" -body {
    set words [omegm::datasheet::read_description [file join $cases description_timing.toml] {VDD VSS A[2] A[1] A[0] CK Y}]
    list [lmap row [dict get $words timing] {dict get $row signal}] [dict get $words timing_note] \
        [dict get $words characteristics_note]
} -result {{{A[2:0]} CK} {EN must stay high until CK falls.} {The rows hold with no load.}}

test datasheet-timing-lines "the table follows the ports with its sentence before it and its note after it" -body {
    set words [omegm::datasheet::read_description [file join $cases description_timing.toml] {VDD VSS A[2] A[1] A[0] CK Y}]
    set text [join [omegm::datasheet::description_lines $words] \n]
    list [regexp {\| `Y` \| output \| Output \|\n\nThe timing within a 20 ns cycle is given in the following table\.\n\n\| Signal \| Cycle \| State \| From \(ns\) \| To \(ns\) \|\n\|---\|---\|---\|---\|---\|\n\| `A\[2:0\]` \| every \| valid \| 0 \| 20 \|\n\| `CK` \| every \| high \| 5 \| 5\.1 \|\n\nEN must stay high until CK falls\.} $text]
} -result 1

test datasheet-timing-none "a description without timing rows writes no timing table" -body {
    set words [omegm::datasheet::read_description [file join $cases description_bus.toml] {VDD VSS A[2] A[1] A[0] Y}]
    list [dict get $words timing] [regexp {Signal} [join [omegm::datasheet::description_lines $words] \n]]
} -result {{} 0}

test datasheet-timing-note-electrical "the note on the characteristics follows their table" -body {
    set lines [omegm::datasheet::section_electrical {} "the run" {name tt vdd 1.2 temp 27} "The rows hold with no load."]
    set at [lsearch -exact $lines "The rows hold with no load."]
    list [expr {$at > 0}] [string match {| Row | Parameter*} [lindex $lines [expr {$at - 2}]]]
} -result {1 1}

test datasheet-timing-start "a span from the start of the cycle is read, and one just before it fails" -body {
    set words [timing_words start_zero "from_ns = 5\n" "from_ns = 0\n"]
    list [dict get [lindex [dict get $words timing] 1] from_ns] \
        [catch {timing_words start_before "from_ns = 5\n" "from_ns = -0.1\n"} message] \
        [string match {*timing row CK runs from -0.1 to 5.1 ns, not forward from the start of the cycle} $message]
} -result {0 1 1}

foreach {name old new pattern} {
    empty-span   {to_ns   = 5.1}       {to_ns   = 5}         {*timing row CK runs from 5 to 5 ns, not forward*}
    backward     {to_ns   = 5.1}       {to_ns   = 4.9}       {*timing row CK runs from 5 to 4.9 ns, not forward*}
    unit         {to_ns   = 5.1}       {to_ns   = "5.1n"}    {*timing row CK has to_ns '5.1n', not a number}
    lacks-key    {state   = "high"}    {}                     {*a \[\[timing\]\] row lacks its state}
    extra-key    {state   = "high"}    "state = \"high\"\nedge = 1" {*timing row CK has the key edge, which is not one of*}
    not-port     {signal  = "CK"}      {signal  = "CLK"}      {*timing row CLK names no input port of the description}
    output       {signal  = "CK"}      {signal  = "Y"}        {*timing row Y names no input port of the description}
    no-text      {timing_text          = ["The timing within a 20 ns cycle is given in the following table."]} {}
                 {*has \[\[timing\]\] rows but no timing_text to introduce their table}
    empty-note   {characteristics_note = ["The rows hold with no load."]} {characteristics_note = [""]}
                 {*its characteristics_note is empty}
    garbled-note {timing_note          = ["EN must stay high until CK falls."]} {timing_note = "EN must stay high."}
                 {*timing_note is not a list of plain strings*}
} {
    test datasheet-timing-$name "a garbled timing table or note fails ($name)" -body {
        list [catch {timing_words $name $old $new} message] [string match $pattern $message]
    } -result {1 1}
}

test datasheet-timing-note-alone "a timing note without timing rows fails" -body {
    set handle [open [file join $cases description_timing.toml] r]
    set text [read $handle]
    close $handle
    set text [string range $text 0 [expr {[string first {[[timing]]} $text] - 1}]]
    set path [file join [makeDirectory datasheet_timing] alone.toml]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    list [catch {omegm::datasheet::read_description $path {VDD VSS A[2] A[1] A[0] CK Y}} message] \
        [string match {*has a timing_text but no \[\[timing\]\] row} $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------

test datasheet-bins-orders "the bins do not depend on the order of the samples" -body {
    lassign [omegm::plot::bins $offset_samples] width first
    lassign [omegm::plot::bins [lreverse $offset_samples]] other second
    list [format %.5g $width] [lmap bin $first {lindex $bin 1}] [expr {$first eq $second && $width == $other}]
} -result {0.52786 {8 8 0 8 0 8 8} 1}

test datasheet-bins-unequal "unequal samples in both orders give the same least, greatest and counts" -body {
    set values {3.0 -1.0 0.5 2.0}
    set one [omegm::plot::bins $values]
    set two [omegm::plot::bins [lreverse $values]]
    list [expr {$one eq $two}] [lindex $one 0] [lmap bin [lindex $one 1] {lindex $bin 1}] [lindex $one 1 0 0]
} -result {1 2.0 {2 2} -1.0}

test datasheet-thin "a long curve keeps its first and last point and at most 200 points" -body {
    set kept [omegm::plot::thin 1201]
    list [lindex $kept 0] [lindex $kept end] [expr {[llength $kept] <= 200}] [llength [omegm::plot::thin 12]]
} -result {0 1200 1 12}

test datasheet-table-fields "a data line with fewer fields than names fails with its line" -body {
    set path [file join [makeDirectory datasheet_table] short.dat]
    set handle [open $path w]
    puts $handle " time v(y)\n 0 0.6\n 1e-6"
    close $handle
    list [catch {omegm::plot::read_table $path} message] [string match {*short.dat:3: 1 fields under 2 names*} $message]
} -result {1 1}
