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

# Runs omegm netlist on a case that must pass; returns status, presence and lines
proc written_lines {file first last} {
    global cases output
    lassign [run_netlist [file join $cases $file]] status exists
    set handle [open $output r]
    set text [read $handle]
    close $handle
    list $status $exists [lrange [split $text \n] $first $last]
}

test netlist-res-good "writes rppd lines with the body as third node" -body {
    written_lines res_good.params.tcl 1 4
} -result [list 0 1 [list \
    ".subckt divider VDD VSS MID" \
    "XR1     VDD MID VSS                  rppd w=0.5u l=10u" \
    "XR2     MID VSS VSS                  rppd w=1.25u l=20.5u" \
    ".ends divider"]]

test netlist-cap-good "writes cap_cmim lines top plate first, with an inner net on a resistor end and a plate" -body {
    written_lines cap_good.params.tcl 1 6
} -result [list 0 1 [list \
    ".subckt sample VSS IN OUT CLK" \
    "XMS     IN CLK X VSS                 sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XRS     X OUT VSS                    rppd w=0.5u l=2u" \
    "XCH     OUT VSS                      cap_cmim w=10u l=10u" \
    "XCX     X VSS                        cap_cmim w=7.5u l=12.25u" \
    ".ends sample"]]

test netlist-res-inside-bounds "passes rppd at the least and greatest width and length" -body {
    written_lines res_inside_bounds.params.tcl 1 4
} -result [list 0 1 [list \
    ".subckt divider VDD VSS MID" \
    "XR1     VDD MID VSS                  rppd w=0.5u l=0.5u" \
    "XR2     MID VSS VSS                  rppd w=1000u l=1000u" \
    ".ends divider"]]

test netlist-cap-inside-bounds "passes cap_cmim just inside every side and area bound, and ports on plates alone" -body {
    written_lines cap_inside_bounds.params.tcl 1 7
} -result [list 0 1 [list \
    ".subckt caps VSS A B" \
    "XC1     A VSS                        cap_cmim w=1.14u l=1.141u" \
    "XC2     B VSS                        cap_cmim w=1.141u l=1.14u" \
    "XC3     A B                          cap_cmim w=75u l=75u" \
    "XC4     A VSS                        cap_cmim w=1000u l=1.14u" \
    "XC5     B VSS                        cap_cmim w=1.14u l=1000u" \
    ".ends caps"]]

test netlist-mos-bounds-inside "passes sg13_lv_nmos and sg13_lv_pmos at every finger width, length, finger count and total width bound" -body {
    written_lines mos_bounds_inside.params.tcl 1 10
} -result [list 0 1 [list \
    ".subckt edges VDD VSS A Y" \
    "XMN1    Y A VSS VSS                  sg13_lv_nmos w=0.15u l=0.13u ng=1" \
    "XMN2    Y A VSS VSS                  sg13_lv_nmos w=10u l=10u ng=1" \
    "XMN3    Y A VSS VSS                  sg13_lv_nmos w=1000u l=0.13u ng=100" \
    "XMN4    Y A VSS VSS                  sg13_lv_nmos w=15u l=0.13u ng=100" \
    "XMP1    Y A VDD VDD                  sg13_lv_pmos w=0.15u l=0.13u ng=1" \
    "XMP2    Y A VDD VDD                  sg13_lv_pmos w=10u l=10u ng=1" \
    "XMP3    Y A VDD VDD                  sg13_lv_pmos w=1000u l=10u ng=100" \
    "XMP4    Y A VDD VDD                  sg13_lv_pmos w=1000u l=10u ng=100" \
    ".ends edges"]]

# The reader's MOS bounds, read again from the kit's KLayout PyCell
# technology file; a missing file fails the test.
proc kit_mos_bounds {} {
    package require json
    set root   [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set file   [file join $root ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    set handle [open $file r]
    set tech   [dict get [json::json2dict [read $handle]] techParams]
    close $handle
    set bounds {}
    foreach kind {nmos pmos} {
        foreach {name key} {min_finger minW max_finger maxW min_length minL max_length maxL max_fingers maxNG} {
            set text [dict get $tech ${kind}_$key]
            if {![regexp {^([0-9.]+)(u?)$} $text -> value unit]} {
                error "${kind}_$key of $file reads '$text'"
            }
            dict set bounds $kind $name [expr {$unit eq "u" ? double($value) : int($value)}]
        }
    }
    return $bounds
}

test netlist-mos-bounds-kit "the reader's MOS bounds equal the kit's nmos_ and pmos_ minW, maxW, minL, maxL and maxNG" -setup {
    source [file join $::root omegm params.tcl]
} -body {
    set kit [kit_mos_bounds]
    set differ {}
    foreach kind {nmos pmos} {
        dict for {name value} [dict get $omegm::params::mos_bounds $kind] {
            if {$value != [dict get $kit $kind $name]} {
                lappend differ "$kind $name $value against [dict get $kit $kind $name]"
            }
        }
    }
    list [dict get $kit nmos] [dict get $kit pmos] $differ
} -result [list \
    {min_finger 0.15 max_finger 10.0 min_length 0.13 max_length 10.0 max_fingers 100} \
    {min_finger 0.15 max_finger 10.0 min_length 0.13 max_length 10.0 max_fingers 100} {}]

# ------------------------------------------------------------------------------
# Bad input: each fails and leaves no netlist
# ------------------------------------------------------------------------------

foreach {name file pattern} {
    missing-file      no_such_file.params.tcl          {*cannot be read*}
    garbled           garbled.params.tcl               {*garbled.params.tcl:8: garbled line*}
    unknown-kind      unknown_kind.params.tcl          {*unknown device kind 'nokit_nmos'*}
    unknown-key       unknown_key.params.tcl           {*unknown key 'm'*}
    missing-key       missing_key.params.tcl           {*MN lacks key 'b'*}
    bad-number        bad_number.params.tcl            {*has w '2u', not a positive number*}
    short-length      short_length.params.tcl          {*short_length.params.tcl:8: MN has l 0.129 um, under the kit's minimum length of 0.13 um for sg13_lv_nmos (nmos_minL in the kit's KLayout PyCell technology file)}
    narrow-finger     narrow_finger.params.tcl         {*narrow_finger.params.tcl:8: MN has fingers of 0.149 um (w 0.298 over nf 2), under the kit's minimum finger width of 0.15 um for sg13_lv_nmos (nmos_minW in*}
    mos-finger-narrow mos_finger_narrow.params.tcl     {*mos_finger_narrow.params.tcl:8: MN has fingers of 0.1499 um (w 0.1499 over nf 1), under the kit's minimum finger width of 0.15 um for sg13_lv_nmos (nmos_minW in the kit's KLayout PyCell technology file)}
    mos-finger-wide   mos_finger_wide.params.tcl       {*mos_finger_wide.params.tcl:9: MP has fingers of 10.001 um (w 10.001 over nf 1), over the kit's maximum finger width of 10 um for sg13_lv_pmos (pmos_maxW in the kit's KLayout PyCell technology file)}
    mos-length-short  mos_length_short.params.tcl      {*mos_length_short.params.tcl:9: MP has l 0.1299 um, under the kit's minimum length of 0.13 um for sg13_lv_pmos (pmos_minL in the kit's KLayout PyCell technology file)}
    mos-length-long   mos_length_long.params.tcl       {*mos_length_long.params.tcl:8: MN has l 10.001 um, over the kit's maximum length of 10 um for sg13_lv_nmos (nmos_maxL in the kit's KLayout PyCell technology file)}
    mos-fingers-many  mos_fingers_many.params.tcl      {*mos_fingers_many.params.tcl:9: MP has nf 101, over the kit's maximum of 100 fingers for sg13_lv_pmos (pmos_maxNG in the kit's KLayout PyCell technology file)}
    mos-total-wide    mos_total_wide.params.tcl        {*mos_total_wide.params.tcl:8: MN has w 1000.01 um, over the greatest total width of 1000 um that a layout of sg13_lv_nmos can hold (100 fingers of 10 um, nmos_maxNG and nmos_maxW in the kit's KLayout PyCell technology file)}
    mos-width-huge    mos_width_huge.params.tcl        {*mos_width_huge.params.tcl:8: MN has w '1e400', which converts to Inf, not a finite positive number in um}
    mos-width-tiny    mos_width_tiny.params.tcl        {*mos_width_tiny.params.tcl:8: MN has w '1e-400', which converts to 0.0, not a finite positive number in um}
    mos-width-metre   mos_width_metre.params.tcl       {*mos_width_metre.params.tcl:8: MN has w 1e6 um, over the greatest total width of 1000 um that a layout of sg13_lv_nmos can hold*}
    mos-length-mm     mos_length_millimetre.params.tcl {*mos_length_millimetre.params.tcl:9: MP has l 1000 um, over the kit's maximum length of 10 um for sg13_lv_pmos (pmos_maxL in*}
    inf-width         nonfinite_inf.params.tcl         {*nonfinite_inf.params.tcl:8: MN has w 'inf', not a positive number*}
    nan-length        nonfinite_nan.params.tcl         {*nonfinite_nan.params.tcl:9: MP has l 'nan', not a positive number*}
    hex-width         hex_size.params.tcl              {*hex_size.params.tcl:8: MN has w '0x10', not a positive number*}
    second-ports      second_ports.params.tcl          {*second_ports.params.tcl:7: second ports line (the first is line 6)*}
    second-block      second_block.params.tcl          {*second_block.params.tcl:6: second block line (the first is line 5)*}
    doubled-key       doubled_key.params.tcl           {*doubled_key.params.tcl:8: MN gives key 'w' twice ('2' and '4')*}
    bad-net           bad_net.params.tcl               {*bad_net.params.tcl:8: net 'A;B' of MN (g) is not a legal node name*}
    bad-port          bad_port.params.tcl              {*bad_port.params.tcl:6: net 'A-1' of the ports line is not a legal node name*}
    duplicate-port    duplicate_port.params.tcl        {*duplicate_port.params.tcl:6: port 'A' given twice*}
    unused-port       unused_port.params.tcl           {*unused_port.params.tcl:6: port 'EN' reaches no device*}
    floating-net      floating_net.params.tcl          {*floating_net.params.tcl:8: inner net 'N1' reaches only MN (s), so it floats*}
    gate-net          gate_net.params.tcl              {*gate_net.params.tcl:8: inner net 'NG' reaches only gates and bodies*}
    shorted-device    shorted_device.params.tcl        {*shorted_device.params.tcl:10: MD has drain, gate and source all on 'VSS'*}
    bad-block         bad_block.params.tcl             {*bad_block.params.tcl:5: block name '2pair' is not a legal SPICE name*}
    bad-device        bad_device_name.params.tcl       {*bad_device_name.params.tcl:8: device name 'M.N' is not a legal SPICE name*}
    case-clash        case_clash.params.tcl            {*case_clash.params.tcl:9: net 'y' of MP differs from 'Y' in case alone*}
    res-narrow        res_narrow.params.tcl            {*res_narrow.params.tcl:8: R1 has w 0.499 um, under the kit's minimum of 0.5 um for rppd}
    res-short         res_short.params.tcl             {*res_short.params.tcl:8: R1 has l 0.499 um, under the kit's minimum of 0.5 um for rppd}
    res-wide          res_wide.params.tcl              {*res_wide.params.tcl:8: R1 has w 1000.001 um, over the kit's maximum of 1000 um for rppd}
    res-long          res_long.params.tcl              {*res_long.params.tcl:8: R1 has l 1000.001 um, over the kit's maximum of 1000 um for rppd}
    res-nan-width     res_nonfinite.params.tcl         {*res_nonfinite.params.tcl:8: R1 has w 'nan', not a positive number in um}
    res-hex-length    res_hex.params.tcl               {*res_hex.params.tcl:8: R1 has l '0x10', not a positive number in um}
    res-huge-length   res_length_huge.params.tcl       {*res_length_huge.params.tcl:8: R1 has l '1e400', which converts to Inf, not a finite positive number in um}
    res-missing       res_missing_key.params.tcl       {*res_missing_key.params.tcl:8: R1 lacks key 'b'}
    res-doubled       res_doubled_key.params.tcl       {*res_doubled_key.params.tcl:8: R1 gives key 'l' twice ('10' and '20')}
    res-mos-key       res_unknown_key.params.tcl       {*res_unknown_key.params.tcl:8: unknown key 'nf' for res device R1}
    res-shorted       res_shorted.params.tcl           {*res_shorted.params.tcl:10: R3 has both terminals on 'MID', so it does nothing}
    res-body-net      res_body_net.params.tcl          {*res_body_net.params.tcl:8: inner net 'NB' reaches only gates and bodies, so nothing drives it}
    cap-narrow        cap_narrow.params.tcl            {*cap_narrow.params.tcl:9: CH has w 1.139 um, under the kit's minimum of 1.14 um for cap_cmim}
    cap-short         cap_short.params.tcl             {*cap_short.params.tcl:9: CH has l 1.139 um, under the kit's minimum of 1.14 um for cap_cmim}
    cap-small-area    cap_small_area.params.tcl        {*cap_small_area.params.tcl:9: CH has an area of 1.2996 um2, under the kit's minimum of 1.3 um2 for cap_cmim}
    cap-large-area    cap_large_area.params.tcl        {*cap_large_area.params.tcl:9: CH has an area of 5625.075 um2, over the kit's maximum of 5625 um2 for cap_cmim}
    cap-wide          cap_wide.params.tcl              {*cap_wide.params.tcl:9: CH has w 1000.001 um, over the kit's maximum of 1000 um for cap_cmim}
    cap-long          cap_long.params.tcl              {*cap_long.params.tcl:9: CH has l 1000.001 um, over the kit's maximum of 1000 um for cap_cmim}
    cap-inf-length    cap_nonfinite.params.tcl         {*cap_nonfinite.params.tcl:9: CH has l 'inf', not a positive number in um}
    cap-negative      cap_negative.params.tcl          {*cap_negative.params.tcl:9: CH has w '-10', not a positive number in um}
    cap-tiny-width    cap_width_tiny.params.tcl        {*cap_width_tiny.params.tcl:9: CH has w '1e-400', which converts to 0.0, not a finite positive number in um}
    cap-missing       cap_missing_key.params.tcl       {*cap_missing_key.params.tcl:9: CH lacks key 'n'}
    cap-doubled       cap_doubled_key.params.tcl       {*cap_doubled_key.params.tcl:9: CH gives key 'p' twice ('OUT' and 'VSS')}
    cap-shorted       cap_shorted.params.tcl           {*cap_shorted.params.tcl:10: CS has both terminals on 'VSS', so it does nothing}
    cap-gate-net      cap_gate_net.params.tcl          {*cap_gate_net.params.tcl:10: inner net 'NG' reaches only capacitor plates, gates and bodies, so it has no DC path}
    cap-series-net    cap_series_net.params.tcl        {*cap_series_net.params.tcl:9: inner net 'S' reaches only capacitor plates, gates and bodies, so it has no DC path}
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

# ------------------------------------------------------------------------------
# Written passives against hand figures
# ------------------------------------------------------------------------------

# The kit's rppd widens the drawn width by 6 nm in its subcircuit and by 6 nm
# more in its model, and adds 35 ohm um / w at each end. cap_cmim has 1.5
# fF/um2 of area and 40 aF/um of perimeter at cap_typ.
proc passives_check {} {
    global cases omegm
    set folder [makeDirectory passives_check_[pid]]
    exec tclsh $omegm netlist [file join $cases passives_check.params.tcl] \
        -o [file join $folder passives_check.spice]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b [file join $cases passives_check.sp] 2>@1} output]
    cd $here
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test netlist-passives-sim "written rppd of 0.5/10 um and cap_cmim of 10/10 um within 1 % of hand figures" -body {
    set figures     [passives_check]
    set resistance  [expr {260.0 * 10 / (0.5 + 0.012) + 2 * 35.0 / 0.5}]
    set capacitance [expr {1.5e-15 * 10 * 10 + 40e-18 * 2 * (10 + 10)}]
    list [dict get $figures status] \
        [expr {abs([dict get $figures r_ohm] / $resistance - 1) < 0.01}] \
        [expr {abs([dict get $figures c_f] / $capacitance - 1) < 0.01}]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Instances of placed blocks
# ------------------------------------------------------------------------------

set blocks [file join $cases blocks]

# Runs omegm netlist with the placed blocks of the cases; returns exit
# status, whether a netlist is left, and the message.
proc run_instances {file} {
    global omegm output cases blocks
    set status [catch {exec tclsh $omegm netlist [file join $cases $file] -blocks $blocks -o $output} message]
    return [list $status [file exists $output] $message]
}

proc read_output {} {
    global output
    set handle [open $output r]
    set text [read $handle]
    close $handle
    return $text
}

test netlist-instance-good "writes each placed block once, innermost first, then the parent with its instances in port order" -body {
    lassign [run_instances instance_good.params.tcl] status exists
    list $status $exists [read_output]
} -result [list 0 1 [join [list \
    "* chain  generated by omegm netlist from [file join $cases instance_good.params.tcl]; do not edit" \
    "* inv  placed block, from tests/cases/params/blocks/inv/inv.params.tcl" \
    ".subckt inv VDD VSS A Y" \
    "XMN     Y A VSS VSS                  sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XMP     Y A VDD VDD                  sg13_lv_pmos w=2u l=0.13u ng=1" \
    ".ends inv" \
    "* buf  placed block, from tests/cases/params/blocks/buf/buf.params.tcl" \
    ".subckt buf VDD VSS A Y" \
    "XI1     VDD VSS A AB                 inv" \
    "XI2     VDD VSS AB Y                 inv" \
    ".ends buf" \
    ".subckt chain VDD VSS IN OUT" \
    "XCL     OUT VSS                      cap_cmim w=10u l=10u" \
    "XXB     VDD VSS IN MID               buf" \
    "XXI     VDD VSS MID OUT              inv" \
    ".ends chain" \
    ""] \n]]

test netlist-instance-inside "passes one block placed twice, maps out of port order, nets with _ and no device line" -body {
    lassign [run_instances instance_inside.params.tcl] status exists
    list $status $exists [lrange [split [read_output] \n] 1 end]
} -result [list 0 1 [list \
    "* inv  placed block, from tests/cases/params/blocks/inv/inv.params.tcl" \
    ".subckt inv VDD VSS A Y" \
    "XMN     Y A VSS VSS                  sg13_lv_nmos w=1u l=0.13u ng=1" \
    "XMP     Y A VDD VDD                  sg13_lv_pmos w=2u l=0.13u ng=1" \
    ".ends inv" \
    ".subckt buffer VDD VSS IN_1 OUT" \
    "XXI1    VDD VSS IN_1 MID_1           inv" \
    "XXI2    VDD VSS MID_1 OUT            inv" \
    ".ends buffer" \
    ""]]

foreach {name file pattern} {
    unknown-block   instance_unknown.params.tcl      {*instance_unknown.params.tcl:8: instance XI1 places unknown block 'nosuch' (no params file *blocks/nosuch/nosuch.params.tcl)}
    missing-port    instance_missing_port.params.tcl {*instance_missing_port.params.tcl:8: instance XI1 leaves VSS of inv unmapped}
    port-twice      instance_port_twice.params.tcl   {*instance_port_twice.params.tcl:8: instance XI1 maps port 'A' twice (to 'IN' and 'OUT')}
    extra-port      instance_extra_port.params.tcl   {*instance_extra_port.params.tcl:8: instance XI1 maps port 'B', which inv does not have (ports: VDD VSS A Y)}
    bad-name        instance_bad_name.params.tcl     {*instance_bad_name.params.tcl:8: instance name 'X.1' is not a legal SPICE name*}
    name-twice      instance_twice.params.tcl        {*instance_twice.params.tcl:9: instance XI1 given twice (line 8)}
    device-name     instance_device_name.params.tcl  {*instance_device_name.params.tcl:10: instance mn takes the name of device MN (line 8)}
    name-of-device  device_instance_name.params.tcl  {*device_instance_name.params.tcl:9: device XI1 takes the name of instance XI1 (line 8)}
    bad-net         instance_bad_net.params.tcl      {*instance_bad_net.params.tcl:8: net 'IN-1' of XI1 (A) is not a legal node name*}
    bad-map         instance_bad_map.params.tcl      {*instance_bad_map.params.tcl:8: 'A' of instance XI1 is not PORT=NET}
    no-block        instance_no_block.params.tcl     {*instance_no_block.params.tcl:8: an instance line takes a name, a block and PORT=NET pairs}
    self            instance_self.params.tcl         {*instance_self.params.tcl:8: instance XI1 places 'inv', the block itself}
    cycle           instance_cycle.params.tcl        {*instance_cycle.params.tcl:8: instance XA of 'loop_a': *loop_b.params.tcl:8: instance XA places 'loop_a', which closes the cycle loop_a -> loop_b -> loop_a}
    misnamed        instance_misnamed.params.tcl     {*instance_misnamed.params.tcl:8: instance XI1 places 'misnamed', but *misnamed.params.tcl is the params file of 'inv_2'}
    broken-block    instance_broken.params.tcl       {*instance_broken.params.tcl:8: instance XI1 of 'broken': *broken.params.tcl:8: inner net 'N1' reaches only MN (s), so it floats}
    floating-net    instance_floating.params.tcl     {*instance_floating.params.tcl:9: inner net 'NC' reaches only XI2 (Y), so it floats}
    gate-net        instance_gate_net.params.tcl     {*instance_gate_net.params.tcl:9: inner net 'NG' reaches only gates and bodies, so nothing drives it}
    plate-net       instance_plate_net.params.tcl    {*instance_plate_net.params.tcl:9: inner net 'NP' reaches only capacitor plates, gates and bodies, so it has no DC path}
    no-lines        no_lines.params.tcl              {*no_lines.params.tcl: no device or instance lines}
    case-clash      instance_case_clash.params.tcl   {*instance_case_clash.params.tcl:8: net 'in' of XI1 differs from 'IN' in case alone*}
} {
    test netlist-instance-$name "fails on $file and removes the older netlist" -setup {
        plant_stale
    } -body {
        lassign [run_instances $file] status exists message
        list $status $exists [string match $pattern $message]
    } -result {1 0 1}
}

test netlist-instance-default-blocks "without -blocks a placed block is looked up in the project's designs" -setup {
    plant_stale
} -body {
    lassign [run_netlist [file join $cases instance_inside.params.tcl]] status exists message
    list $status $exists [string match "*instance XI1 places unknown block 'inv' (no params file [file join $::root designs inv inv.params.tcl])" $message]
} -result {1 0 1}

test netlist-instance-usage "fails on -blocks without a folder" -body {
    catch {exec tclsh $omegm netlist [file join $cases instance_inside.params.tcl] -o $output -blocks} message
} -result 1

# Netlists PARAMS into a run folder of its own with the kit's .spiceinit,
# runs DECK there and returns its status and printed figures.
proc simulate {params deck args} {
    global cases omegm
    set folder [makeDirectory [file rootname [file tail $deck]]_[pid]]
    exec tclsh $omegm netlist [file join $cases $params] {*}$args \
        -o [file join $folder [file rootname [file tail $deck]].spice]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b [file join $cases $deck] 2>@1} output]
    cd $here
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test netlist-instance-sim "two placed inverters invert twice in ngspice, at either input" -body {
    set figures [simulate instance_inside.params.tcl instance_check.sp -blocks $blocks]
    list [dict get $figures status] \
        [expr {[dict get $figures low_mid_v] > 1.19}] [expr {abs([dict get $figures low_out_v]) < 0.01}] \
        [expr {abs([dict get $figures high_mid_v]) < 0.01}] [expr {[dict get $figures high_out_v] > 1.19}]
} -result {0 1 1 1 1}

test netlist-followers-sim "two placed opamp followers hold each output within 3 mV of its own input at tt, 1.2 V" -body {
    set figures [simulate followers.params.tcl followers_check.sp]
    list [dict get $figures status] \
        [expr {abs([dict get $figures first_error_mv]) < 3}] [expr {abs([dict get $figures second_error_mv]) < 3}]
} -result {0 1 1}
