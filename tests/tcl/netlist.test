# ==============================================================================
# netlist.test  Tests of the params reader and netlist writer
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set cases  [file join $::root tests cases params]
set omegm  [file join $::root bin omegm]
set output [file join [makeDirectory netlist_out] out.spice]

# Runs omegm netlist; returns exit status, stderr and whether a netlist is left.
proc run_netlist {params} {
    global omegm output
    set status [catch {exec tclsh $omegm netlist $params -o $output} message]
    return [list $status [file exists $output] $message]
}

proc plant_stale {} {
    global output
    set handle [open $output w]
    puts $handle "* stale"
    close $handle
}

# ------------------------------------------------------------------------------
# Good input
# ------------------------------------------------------------------------------

test netlist-good "writes the subcircuit at the kit's minimum length and every digit of a width" -body {
    lassign [run_netlist [file join $cases good.params.tcl]] status exists
    set handle [open $output r]
    set text [read $handle]
    close $handle
    list $status $exists [lrange [split $text \n] 1 4]
} -result [list 0 1 [list \
    ".subckt pair VDD VSS A Y" \
    "XMN     Y A VSS VSS                  sg13_lv_nmos w=2u l=0.13u ng=2" \
    "XMP     Y A VDD VDD                  sg13_lv_pmos w=12.345u l=0.5u ng=2" \
    ".ends pair"]]

# ------------------------------------------------------------------------------
# Bad input: each fails and leaves no netlist
# ------------------------------------------------------------------------------

foreach {name file pattern} {
    missing-file   no_such_file.params.tcl   {*cannot be read*}
    garbled        garbled.params.tcl        {*garbled.params.tcl:8: garbled line*}
    unknown-kind   unknown_kind.params.tcl   {*unknown device kind 'nokit_nmos'*}
    unknown-key    unknown_key.params.tcl    {*unknown key 'm'*}
    missing-key    missing_key.params.tcl    {*MN lacks key 'b'*}
    bad-number     bad_number.params.tcl     {*has w '2u', not a positive number*}
    short-length   short_length.params.tcl   {*l 0.129 um, under the kit's minimum of 0.13 um*}
    narrow-finger  narrow_finger.params.tcl  {*fingers of 0.149 um, under the kit's minimum*}
} {
    test netlist-$name "fails on $file and removes the older netlist" -setup {
        plant_stale
    } -body {
        lassign [run_netlist [file join $cases $file]] status exists message
        list $status $exists [string match $pattern $message]
    } -result {1 0 1}
}

test netlist-usage "fails without a params file" -body {
    catch {exec tclsh $omegm netlist} message
} -result 1
