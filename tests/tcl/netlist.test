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

test netlist-inside-bounds "passes the smallest sizes, a whole-number width over fingers, a port used once, names with _ and a bus bit" -body {
    lassign [run_netlist [file join $cases inside_bounds.params.tcl]] status exists
    set handle [open $output r]
    set text [read $handle]
    close $handle
    list $status $exists [lrange [split $text \n] 1 6]
} -result [list 0 1 [list \
    ".subckt pair_2 VDD VSS IN_A Q\[0\]" \
    "XMN     MID_1 IN_A VSS VSS           sg13_lv_nmos w=0.15u l=0.13u ng=1" \
    "XMP     MID_1 MID_1 VDD VDD          sg13_lv_pmos w=0.3u l=0.13u ng=2" \
    "XMO     Q\[0\] MID_1 VSS VSS           sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XMX     Q\[0\] MID_1 VSS VSS           sg13_lv_nmos w=1u l=0.13u ng=4" \
    ".ends pair_2"]]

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
    inf-width      nonfinite_inf.params.tcl  {*nonfinite_inf.params.tcl:8: MN has w 'inf', not a positive number*}
    nan-length     nonfinite_nan.params.tcl  {*nonfinite_nan.params.tcl:9: MP has l 'nan', not a positive number*}
    hex-width      hex_size.params.tcl       {*hex_size.params.tcl:8: MN has w '0x10', not a positive number*}
    second-ports   second_ports.params.tcl   {*second_ports.params.tcl:7: second ports line (the first is line 6)*}
    second-block   second_block.params.tcl   {*second_block.params.tcl:6: second block line (the first is line 5)*}
    doubled-key    doubled_key.params.tcl    {*doubled_key.params.tcl:8: MN gives key 'w' twice ('2' and '4')*}
    bad-net        bad_net.params.tcl        {*bad_net.params.tcl:8: net 'A;B' of MN (g) is not a legal node name*}
    bad-port       bad_port.params.tcl       {*bad_port.params.tcl:6: net 'A-1' of the ports line is not a legal node name*}
    duplicate-port duplicate_port.params.tcl {*duplicate_port.params.tcl:6: port 'A' given twice*}
    unused-port    unused_port.params.tcl    {*unused_port.params.tcl:6: port 'EN' reaches no device*}
    floating-net   floating_net.params.tcl   {*floating_net.params.tcl:8: inner net 'N1' reaches only MN (s), so it floats*}
    gate-net       gate_net.params.tcl       {*gate_net.params.tcl:8: inner net 'NG' reaches only gates and bodies*}
    shorted-device shorted_device.params.tcl {*shorted_device.params.tcl:10: MD has drain, gate and source all on 'VSS'*}
    bad-block      bad_block.params.tcl      {*bad_block.params.tcl:5: block name '2pair' is not a legal SPICE name*}
    bad-device     bad_device_name.params.tcl {*bad_device_name.params.tcl:8: device name 'M.N' is not a legal SPICE name*}
    case-clash     case_clash.params.tcl     {*case_clash.params.tcl:9: net 'y' of MP differs from 'Y' in case alone*}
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
