#!/usr/bin/env tclsh
# ==============================================================================
# make_netlist.tcl  Netlist writer of the 8x8 gain-cell store
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

set rows    8
set columns 8
set slice   ""
set output  ""
set usage   "usage: tclsh designs/edram/make_netlist.tcl ?-column|-array|-heads|-cell? ?-o FILE?"

while {[llength $argv] > 0} {
    set argv [lassign $argv option]
    switch -- $option {
        -column { set slice edram_column }
        -array  { set slice edram_array }
        -heads  { set slice edram_heads }
        -cell   { set slice edram_cell }
        -o {
            if {[llength $argv] == 0} {
                puts stderr $usage
                exit 2
            }
            set argv [lassign $argv output]
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
set name [expr {$slice eq "" ? "edram" : $slice}]
if {$output eq ""} {
    set output [file join $root build netlist $name.spice]
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc instance {name nodes cell} {
    return [format "X%-14s %-44s %s" $name [join $nodes { }] $cell]
}

proc bus {name from to} {
    set nets {}
    for {set bit $from} {$bit >= $to} {incr bit -1} {
        lappend nets "$name\[$bit\]"
    }
    return $nets
}

# ------------------------------------------------------------------------------
# Top subcircuit
# ------------------------------------------------------------------------------

proc store {} {
    global rows columns
    set ports [concat VDD VSS [bus A 2 0] WE RE PRE_N [bus D 7 0] [bus QA 7 0] [bus QB 7 0]]
    set lines {}
    lappend lines ".subckt edram [join $ports { }]"

    # levels and timing
    lappend lines "* levels and timing"
    lappend lines [instance LEVELS      {REF VRL PARK VDD VSS}                 levels]
    lappend lines [instance RTIMING     {RE REW CLK VDD VSS}                   read_timing]
    lappend lines [instance WTIMING     {WE WEB WEX WEXN VDD VSS}              write_timing]
    lappend lines [instance PREN1       {PRE_N PRENN VDD VSS}                  inverter]
    lappend lines [instance PREN2       {PRENN PREB VDD VSS}                   inverter_strong]

    # address buffers
    lappend lines "* address buffers"
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines [instance ABUF${bit}N "A\[$bit\] AN$bit VDD VSS"       inverter]
        lappend lines [instance ABUF${bit}T "AN$bit AT$bit VDD VSS"          inverter]
    }

    # latch loads by parity of the row
    lappend lines "* latch loads"
    lappend lines [instance CLKI        {CLK CLKN VDD VSS}                     inverter]
    lappend lines [instance LOADA       {CLKN AT0 LDA VDD VSS}                 nor2]
    lappend lines [instance LOADAN      {LDA LDAN VDD VSS}                     inverter]
    lappend lines [instance LOADB       {CLKN AN0 LDB VDD VSS}                 nor2]
    lappend lines [instance LOADBN      {LDB LDBN VDD VSS}                     inverter]

    # rows
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "* row $row"
        set inputs {}
        for {set bit 2} {$bit >= 0} {incr bit -1} {
            lappend inputs [expr {($row >> $bit) & 1 ? "AT$bit" : "AN$bit"}]
        }
        lappend lines [instance DEC$row     [concat $inputs SEL$row VDD VSS]   decoder_row]
        lappend lines [instance WWLD$row    "SEL$row WEB WWL$row VDD VSS"      wwl_driver]
        lappend lines [instance RWLD$row    "SEL$row REW RWL$row VRL VDD VSS"  rwl_driver]
    }

    # columns
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "* column $column"
        lappend lines [instance WBLD$column  "D\[$column\] WEX WEXN WBL$column VDD VSS" wbl_driver]
        lappend lines [instance PARK$column  "WBL$column PARK WEXN WEX VDD VSS"         park_gate]
        lappend lines [instance PRE$column   "RBL$column PREB VDD"                      precharge]
        lappend lines [instance SENSE$column "RBL$column REF CLK Q$column VDD VSS"      sense]
        lappend lines [instance LATA$column  "Q$column LDA LDAN QA\[$column\] VDD VSS"  output_latch]
        lappend lines [instance LATB$column  "Q$column LDB LDBN QB\[$column\] VDD VSS"  output_latch]
    }

    # array
    lappend lines "* array"
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend lines [instance CELL${row}_$column \
                               "WBL$column WWL$row RBL$column RWL$row VDD VSS" gain_cell]
        }
    }
    lappend lines ".ends edram"
    return $lines
}

# ------------------------------------------------------------------------------
# One-column slice
# ------------------------------------------------------------------------------

# Column 0 of the store with its levels, timing and row drivers, for the
# retention bench. The row selects are ports in place of the decoder.
proc column {} {
    global rows
    set selects [bus SEL [expr {$rows - 1}] 0]
    set ports [concat VDD VSS $selects WE RE PRE_N D Q]
    set lines {}
    lappend lines ".subckt edram_column [join $ports { }]"

    lappend lines "* levels and timing"
    lappend lines [instance LEVELS      {REF VRL PARK VDD VSS}                 levels]
    lappend lines [instance RTIMING     {RE REW CLK VDD VSS}                   read_timing]
    lappend lines [instance WTIMING     {WE WEB WEX WEXN VDD VSS}              write_timing]
    lappend lines [instance PREN1       {PRE_N PRENN VDD VSS}                  inverter]
    lappend lines [instance PREN2       {PRENN PREB VDD VSS}                   inverter_strong]

    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "* row $row"
        lappend lines [instance WWLD$row    "SEL\[$row\] WEB WWL$row VDD VSS"     wwl_driver]
        lappend lines [instance RWLD$row    "SEL\[$row\] REW RWL$row VRL VDD VSS" rwl_driver]
    }

    lappend lines "* column 0"
    lappend lines [instance WBLD0  "D WEX WEXN WBL0 VDD VSS"   wbl_driver]
    lappend lines [instance PARK0  "WBL0 PARK WEXN WEX VDD VSS" park_gate]
    lappend lines [instance PRE0   "RBL0 PREB VDD"             precharge]
    lappend lines [instance SENSE0 "RBL0 REF CLK Q VDD VSS"    sense]
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines [instance CELL${row}_0 "WBL0 WWL$row RBL0 RWL$row VDD VSS" gain_cell]
    }
    lappend lines ".ends edram_column"
    return $lines
}

# ------------------------------------------------------------------------------
# Cell arrays for layout checks
# ------------------------------------------------------------------------------

# The gain cells alone, rows by columns, with the port names that the
# layout's labels carry; the schematic of the drawn array.
proc cell_array {name rows columns} {
    set ports [concat VDD VSS [bus WBL [expr {$columns - 1}] 0] [bus RBL [expr {$columns - 1}] 0] \
                   [bus WWL [expr {$rows - 1}] 0] [bus RWL [expr {$rows - 1}] 0]]
    set lines {}
    lappend lines ".subckt $name [join $ports { }]"
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend lines [instance CELL${row}_$column \
                               "WBL\[$column\] WWL\[$row\] RBL\[$column\] RWL\[$row\] VDD VSS" gain_cell]
        }
    }
    lappend lines ".ends $name"
    return $lines
}

# The array with the precharge and park devices of every column, the part
# of the periphery that is drawn.
proc cell_array_heads {name rows columns} {
    set lines [cell_array $name $rows $columns]
    set ports [lindex $lines 0]
    set lines [lreplace $lines 0 0 [string map {"VDD VSS " "VDD VSS PREB WEX WEXN PARK "} $ports]]
    set heads {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend heads [instance PRE$column  "RBL\[$column\] PREB VDD"                     precharge]
        lappend heads [instance PARK$column "WBL\[$column\] PARK WEXN WEX VDD VSS"        park_gate]
    }
    return [linsert $lines end-1 {*}$heads]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set handle [open [file join $here leaf.spice] r]
set leaf [read $handle]
close $handle

# The arrays carry only the subcircuits that they instantiate.
set needed [dict create edram_array {gain_cell} edram_cell {gain_cell} \
                        edram_heads {gain_cell precharge park_gate}]
if {[dict exists $needed $slice]} {
    set bodies {}
    foreach subcircuit [dict get $needed $slice] {
        if {![regexp "(?w)^\\.subckt $subcircuit .*?^\\.ends $subcircuit\$" $leaf body]} {
            puts stderr "no subcircuit $subcircuit in [file join $here leaf.spice]"
            exit 1
        }
        lappend bodies $body
    }
    set leaf [join $bodies \n\n]\n
}

switch -- $slice {
    edram_column { set body [column] }
    edram_array  { set body [cell_array edram_array $rows $columns] }
    edram_heads  { set body [cell_array_heads edram_heads $rows $columns] }
    edram_cell   { set body [cell_array edram_cell 1 1] }
    default      { set body [store] }
}

file mkdir [file dirname $output]
set handle [open $output.partial w]
puts $handle "* $name  generated by designs/edram/make_netlist.tcl from designs/edram/leaf.spice; do not edit"
puts -nonewline $handle $leaf
puts $handle ""
puts $handle [join $body \n]
close $handle
file rename -force $output.partial $output
