# ==============================================================================
# datasheet_store.test  Datasheet writer on a block without a layout
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

namespace eval datasheet_store {
    variable cases [file join $::root tests cases datasheet store]
}

# ------------------------------------------------------------------------------
# Device count
# ------------------------------------------------------------------------------

# Two cells of one PMOS, one NMOS (on a continuation line) and one cap_cmim,
# and one rppd at the top.
test datasheet-store-count "counts the kit devices through every level of the hierarchy" -body {
    set counts [omegm::datasheet::netlist_devices [file join $datasheet_store::cases store.spice] store]
    lsort -stride 2 $counts
} -result {cap_cmim 2 rppd 1 sg13_lv_nmos 2 sg13_lv_pmos 2}

test datasheet-store-count-cell "counts one level from a lower subcircuit" -body {
    lsort -stride 2 [omegm::datasheet::netlist_devices [file join $datasheet_store::cases store.spice] cell]
} -result {cap_cmim 1 sg13_lv_nmos 1 sg13_lv_pmos 1}

test datasheet-store-count-top "fails where the netlist lacks the block" -body {
    omegm::datasheet::netlist_devices [file join $datasheet_store::cases store.spice] edram
} -returnCodes error -match glob -result {*store.spice has no subcircuit edram}

test datasheet-store-count-unclosed "fails on a subcircuit without its end" -body {
    omegm::datasheet::netlist_devices [file join $datasheet_store::cases unclosed.spice] store
} -returnCodes error -match glob -result {*subcircuit store is not closed}

test datasheet-store-count-element "fails on an element that is not a kit device" -body {
    omegm::datasheet::netlist_devices [file join $datasheet_store::cases element.spice] store
} -returnCodes error -match glob -result {*element r1 in store is not a kit device that this reader counts*}

test datasheet-store-count-loop "fails on a subcircuit that places itself" -body {
    omegm::datasheet::netlist_devices [file join $datasheet_store::cases loop.spice] store
} -returnCodes error -result {subcircuit store places itself}

test datasheet-store-count-missing "fails on a missing netlist" -body {
    omegm::datasheet::netlist_devices [file join $datasheet_store::cases absent.spice] store
} -returnCodes error -match glob -result {*absent.spice*}

# ------------------------------------------------------------------------------
# Waveform points
# ------------------------------------------------------------------------------

# A span of 1.2 V keeps moves over 6 mV: both ends, the points on either
# side of each edge, and none of the flat stretches.
test datasheet-store-edges-rise "keeps the points around a rising edge" -body {
    omegm::plot::edges {0 0 0 0.6 1.2 1.2 1.2}
} -result {0 2 3 4 6}

test datasheet-store-edges-fall "keeps the points around a falling edge" -body {
    omegm::plot::edges {1.2 1.2 1.2 0.6 0 0 0}
} -result {0 2 3 4 6}

test datasheet-store-edges-share "keeps a move just over the share and drops one just under it" -body {
    list [omegm::plot::edges {0 0 0.0061 0.0061 1.2}] [omegm::plot::edges {0 0 0.0059 0.0059 1.2}]
} -result {{0 1 2 3 4} {0 3 4}}

test datasheet-store-edges-short "fails on a waveform of one point" -body {
    omegm::plot::edges {0.6}
} -returnCodes error -result {a waveform needs two points or more, it has 1}

# ------------------------------------------------------------------------------
# Figure against temperature
# ------------------------------------------------------------------------------

proc datasheet_store::context {rows} {
    set corners [dict create \
        tt [dict create name tt process tt vdd 1.2 temp 27] \
        ss [dict create name ss process ss vdd 1.2 temp 27]]
    return [dict create rows $rows corners $corners]
}

proc datasheet_store::row {name unit points} {
    set values [lmap {where value} $points {dict create where $where value $value netlist schematic}]
    return [dict create name $name unit $unit points $values spec [dict create figure retention.retention_us]]
}

proc datasheet_store::plot {args} {
    return [dict merge [dict create name retention rows {["cold", "hot"]} supply 1.08 label "Retention (us)"] $args]
}

# The hot row comes first in the file at one corner and last at the other;
# each curve runs in temperature order.
test datasheet-store-temperature "takes each corner's points at the supply in temperature order" -body {
    set context [datasheet_store::context [list \
        [datasheet_store::row cold us {{tt vdd=1.08} 900 {tt vdd=1.2} 950 {ss vdd=1.08} 800}] \
        [datasheet_store::row hot us {{ss temp=85 vdd=1.08} 300 {tt temp=85 vdd=1.08} 400}]]]
    set data [omegm::plot::read_temperature [datasheet_store::plot] $context]
    lmap series [dict get $data series] {list [dict get $series corner] [dict get $series points]}
} -result {{tt {{27 900} {85 400}}} {ss {{27 800} {85 300}}}}

test datasheet-store-temperature-order "sorts a corner whose hot point comes first" -body {
    set context [datasheet_store::context [list \
        [datasheet_store::row hot us {{tt temp=85 vdd=1.08} 400}] \
        [datasheet_store::row cold us {{tt vdd=1.08} 900}]]]
    set data [omegm::plot::read_temperature [datasheet_store::plot rows {["hot", "cold"]}] $context]
    dict get [lindex [dict get $data series] 0] points
} -result {{27 900} {85 400}}

test datasheet-store-temperature-row "fails on a row that the configuration does not define" -body {
    omegm::plot::read_temperature [datasheet_store::plot] [datasheet_store::context [list \
        [datasheet_store::row cold us {{tt vdd=1.08} 900}]]]
} -returnCodes error -result {plot retention names row hot, which the configuration does not define}

test datasheet-store-temperature-supply "fails on a row without a point at the supply" -body {
    omegm::plot::read_temperature [datasheet_store::plot] [datasheet_store::context [list \
        [datasheet_store::row cold us {{tt vdd=1.08} 900}] [datasheet_store::row hot us {{tt temp=85 vdd=1.2} 400}]]]
} -returnCodes error -result {row hot has no point at 1.08 V for plot retention}

test datasheet-store-temperature-twice "fails on two values at one temperature" -body {
    omegm::plot::read_temperature [datasheet_store::plot] [datasheet_store::context [list \
        [datasheet_store::row cold us {{tt vdd=1.08} 900}] [datasheet_store::row hot us {{tt vdd=1.08} 400}]]]
} -returnCodes error -result {corner tt has two values at one temperature and 1.08 V in plot retention}

test datasheet-store-temperature-unit "fails on rows of two units" -body {
    omegm::plot::read_temperature [datasheet_store::plot] [datasheet_store::context [list \
        [datasheet_store::row cold us {{tt vdd=1.08} 900}] [datasheet_store::row hot ms {{tt temp=85 vdd=1.08} 0.4}]]]
} -returnCodes error -result {plot retention mixes rows in us and ms}

test datasheet-store-temperature-bound "fails on a bound that is not a number" -body {
    omegm::plot::read_temperature [datasheet_store::plot bound 1e3x] [datasheet_store::context [list \
        [datasheet_store::row cold us {{tt vdd=1.08} 900}] [datasheet_store::row hot us {{tt temp=85 vdd=1.08} 400}]]]
} -returnCodes error -result {plot retention has the bound '1e3x', not a number}

test datasheet-store-temperature-rows "fails on rows that are not a list of strings" -body {
    omegm::plot::read_temperature [datasheet_store::plot rows {[cold, hot]}] [datasheet_store::context {}]
} -returnCodes error -match glob -result {*rows is not a list of plain strings*}

# ------------------------------------------------------------------------------
# Whole datasheet
# ------------------------------------------------------------------------------

# The run under cases/datasheet/store/run is a copy of one sign-off run of
# the store on the schematic, with its decks cut to their header. Its
# report names the small stand-in netlist edram.spice in place of the
# store's (three cells of one PMOS, one NMOS and one cap_cmim, and one
# rppd), with that file's hash. Its pattern.dat is made up: the plotted
# vectors at five points.
proc datasheet_store::write {name args} {
    variable cases
    set work [makeDirectory datasheet_store_$name]
    set run  [file join $work run]
    file delete -force $run
    file copy [file join $cases run] $run
    foreach {target old new} $args {
        set path [file join $run $target]
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {[string first $old $text] < 0} {
            error "$path holds no '$old'"
        }
        set handle [open $path w]
        puts -nonewline $handle [string map [list $old $new] $text]
        close $handle
    }
    set output [file join $work edram.md]
    exec tclsh [file join $::root bin omegm] datasheet edram -report $run -o $output \
        -config [file join $cases config.toml] 2>@1
    set handle [open $output r]
    set text [read $handle]
    close $handle
    return $text
}

test datasheet-store-whole "writes the store's datasheet from its schematic run" -body {
    set text [datasheet_store::write whole]
    list [regexp {The block contains 10 devices \(3 cap_cmim, 1 rppd, 3 sg13_lv_nmos and 3 sg13_lv_pmos\) in the schematic netlist that the run read \(`tests/cases/datasheet/store/edram.spice`} $text] \
        [regexp {measured on the schematic netlist\.} $text] \
        [regexp {\| `retention` \| [^\n]* \| met \(schematic\) \|} $text] \
        [regexp {Figure 1 shows the waveforms of the write and read pattern at tt, 1.2 V and 27 C on the schematic netlist} $text] \
        [regexp {Figure 2 shows the retention against temperature at 1.08 V on the schematic netlist} $text] \
        [regexp {No layout of `edram` is drawn yet} $text] \
        [regexp {The plots below were drawn by gnuplot from the data files that the benches of the sign-off run of [0-9-]+ [0-9:]+ UTC wrote} $text]
} -result {1 1 1 1 1 1 1}

# The store's own words: the pattern bench's timing after the ports with
# the precharge hazard after it, and the retention's conditions after the
# electrical table, with no count of writes, which no run measured in a row
# of 0s.
test datasheet-store-timing "writes the timing within the cycle and the conditions of the retention rows" -body {
    set text [datasheet_store::write timing]
    list [regexp {\| `QB\[7:0\]` \| output \| [^\n]+\n\nEvery row of section 2 holds at the timing of the pattern bench} $text] \
        [regexp {\| `PRE_N` \| read \| high \| 8 \| 40 \|\n\| `RE` \| read \| high \| 10 \| 30 \|\n\n`PRE_N` must stay high after `RE` falls} $text] \
        [regexp {\| `park_recovery` \| [^\n]+\n\nThe retention rows are measured with no write to the store during the hold} $text] \
        [regexp {each node is read with the other cells of its read row holding 1s\.} $text] \
        [regexp {A 0 in a row whose other bits are 0 is read wrong from a lower level, so sooner and after fewer writes; no run of the project measures that level or that number of writes\.} $text] \
        [regexp {about [0-9,]+ writes} $text]
} -result {1 1 1 1 1 0}

test datasheet-store-unmeasured "lists a row that the run could not measure with the run's reason" -body {
    set text [datasheet_store::write unmeasured report.json \
        {"name": "cycle/schematic", "status": "pass"} {"name": "cycle/schematic", "status": "error"}]
    regexp {The `cycle` row was not measured\. The run gives the reason as follows} $text
} -result 1

test datasheet-store-status "fails on a schematic item of a status it does not read" -body {
    datasheet_store::write status report.json \
        {"name": "cycle/schematic", "status": "pass"} {"name": "cycle/schematic", "status": "maybe"}
} -returnCodes error -match glob -result {*gives row cycle the status 'maybe', which is not read*}

test datasheet-store-hash "fails where the run read another netlist" -body {
    datasheet_store::write hash report.json \
        {"tests/cases/datasheet/store/edram.spice": "} {"tests/cases/datasheet/store/edram.spice": "0}
} -returnCodes error -match glob -result {*is not the schematic netlist that the run read*}

test datasheet-store-no-hash "fails where the report records no hash of the netlist" -body {
    datasheet_store::write no_hash report.json \
        {"tests/cases/datasheet/store/edram.spice":} {"tests/cases/datasheet/store/other.spice":}
} -returnCodes error -match glob -result {*records no hash of tests/cases/datasheet/store/edram.spice*}

test datasheet-store-drawn-check "fails where the run judged a layout that the configuration does not draw" -body {
    datasheet_store::write drawn report.json "\"drc\": \{\"status\": \"n/a\"" "\"drc\": \{\"status\": \"pass\""
} -returnCodes error -match glob -result {*gives the drc check as pass, but the configuration draws no layout of edram*}

# The store's configuration draws its gain-cell array but not the store, so
# drc, lvs and pex judge the array alone; the datasheet lists those items.
namespace eval datasheet_store {
    variable drc_undrawn {"drc": {"status": "n/a", "seconds": 0.0, "items": [], "figures": {}, "notes": ["no cell has a layout yet, so no row of spec can be met"]}}
}

test datasheet-store-drawn-part "lists the checks of a drawn part of the store, item by item" -body {
    set text [datasheet_store::write part report.json $datasheet_store::drc_undrawn \
        {"drc": {"status": "pass", "seconds": 6.7, "items": [{"name": "edram_array", "status": "pass", "text": "no violation"}], "figures": {}, "notes": []}}]
    list [regexp {No layout of `edram` is drawn yet} $text] \
        [regexp {\| [^|\n]+ \| `edram_array` \| [^|\n]+ \| no violation \|} $text]
} -result {1 1}

test datasheet-store-drawn-block "fails where a check judged the store itself, which the configuration does not draw" -body {
    datasheet_store::write block report.json $datasheet_store::drc_undrawn \
        {"drc": {"status": "pass", "seconds": 6.7, "items": [{"name": "edram", "status": "pass", "text": "no violation"}], "figures": {}, "notes": []}}
} -returnCodes error -match glob -result {*gives the drc check an item edram, but the configuration draws no layout of edram*}

test datasheet-store-drawn-garbled "fails on an item of a drawn part without its text" -body {
    datasheet_store::write garbled_item report.json $datasheet_store::drc_undrawn \
        {"drc": {"status": "pass", "seconds": 6.7, "items": [{"name": "edram_array", "status": "pass"}], "figures": {}, "notes": []}}
} -returnCodes error -match glob -result {*an item of check drc has no 'text'*}

test datasheet-store-waves "fails on a plotted vector that the data file lacks" -body {
    datasheet_store::write waves spec/pattern/tt_vdd_1.2/pattern.dat {v(xdut.ref)} {v(xdut.rf)}
} -returnCodes error -match glob -result {*has no vector v(xdut.ref)*}
