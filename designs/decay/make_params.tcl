#!/usr/bin/env tclsh
# ==============================================================================
# make_params.tcl  Writes the decay cell's params file
# ==============================================================================

# Usage: tclsh designs/decay/make_params.tcl [-o FILE]

set here   [file dirname [file normalize [info script]]]
set output [file join $here decay.params.tcl]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-o"} {
    set output [lindex $argv 1]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh designs/decay/make_params.tcl \[-o FILE\]"
    exit 1
}

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

# One rppd unit of 250 kohm at res_typ: 260 ohm/sq over w + 12 nm, plus
# 35 ohm um at each end.
set unit_w        0.5
set unit_l        492.04

# Cf is a fixed part and three binary trim capacitors, each switched at its
# INTO end, so that the switches hang no junction on the virtual ground.
# The calibration picks the code; the fixed part alone is the fastest cell.
set cf_pf         3.55
set trim_pf       {0.32 0.64 1.28}
set trim_fingers  {4 8 16}
set cmim_ff_um2   1.5

# Bypass of bank B's bit 1, a sixth of its 8-unit line's capacitance.
set line_bypass_pf 0.061

# Summer bypass capacitors, each above the summing node's own 0.9 pF.
set bypass_pf     1.2

# Transmission-gate finger for a 16-unit path; a path of n units takes
# 16 / n fingers, so that Ron / R is the same in every path.
set switch_nmos_w 0.6
set switch_pmos_w 1.4
set switch_l      0.13

set inverter_nmos_w 0.5
set inverter_pmos_w 1
set inverter_l      0.13

set a_bits 6
set b_bits 5
set t_bits 3

# ------------------------------------------------------------------------------
# Line writers
# ------------------------------------------------------------------------------

set lines {}

proc emit {text} {
    lappend ::lines $text
}

proc section {title} {
    emit ""
    emit "# [string repeat - 78]"
    emit "# $title"
    emit "# [string repeat - 78]"
    emit ""
}

proc square_side {picofarads} {
    format %.2f [expr {sqrt($picofarads * 1000.0 / $::cmim_ff_um2)}]
}

proc cap {name side top bottom} {
    emit [format "device  %-8s cap   w %-6s l %-6s p %-6s n %s" $name $side $side $top $bottom]
}

# Units in series from FROM to TO, named PREFIX_1 to PREFIX_N.
proc string_of_units {prefix count from to} {
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${prefix}_N$index"}]
        emit [format "device  %-8s res   w %-6s l %-7s p %-6s n %-6s b VSS" \
                  ${prefix}_$index $::unit_w $::unit_l $node $next]
        set node $next
    }
}

# Transmission gate from END to FAR, closed while GATE is high.
proc transmission_gate {name fingers end far gate gate_bar} {
    set nmos_w [expr {$fingers * $::switch_nmos_w}]
    set pmos_w [expr {$fingers * $::switch_pmos_w}]
    emit [format "device  %-8s nmos  w %-6s l %-5s nf %-3s d %-6s g %-6s s %-6s b VSS" \
              ${name}N [format %g $nmos_w] $::switch_l $fingers $end $gate $far]
    emit [format "device  %-8s pmos  w %-6s l %-5s nf %-3s d %-6s g %-6s s %-6s b VDD" \
              ${name}P [format %g $pmos_w] $::switch_l $fingers $end $gate_bar $far]
}

# A bank path's switch, at the virtual ground
proc switch_gate {name fingers end gate gate_bar} {
    transmission_gate $name $fingers $end VG $gate $gate_bar
}

# A trim capacitor's switch, from its plate to INTO
proc trim_switch {name fingers plate gate gate_bar} {
    transmission_gate $name $fingers $plate INTO $gate $gate_bar
}

proc inverter {name input output} {
    emit [format "device  %-8s nmos  w %-6s l %-5s nf %-3s d %-6s g %-6s s VSS    b VSS" \
              ${name}N $::inverter_nmos_w $::inverter_l 1 $output $input]
    emit [format "device  %-8s pmos  w %-6s l %-5s nf %-3s d %-6s g %-6s s VDD    b VDD" \
              ${name}P $::inverter_pmos_w $::inverter_l 1 $output $input]
}

# Units in parallel from FROM to TO, named PREFIX_1 to PREFIX_N.
proc parallel_units {prefix count from to} {
    for {set index 1} {$index <= $count} {incr index} {
        emit [format "device  %-8s res   w %-6s l %-7s p %-6s n %-6s b VSS" \
                  ${prefix}_$index $::unit_w $::unit_l $from $to]
    }
}

# Bit 0 of bank B as a T network: one unit from the input to a middle node,
# two in parallel from there to VCM and five on to the switch, which pass
# 1 / (16 Ru) with an Elmore delay far under a 16-unit string's. Its switch
# has 16 (1 + Rin / Rshunt) / 16 = 3 fingers, so that Ron moves the bit by
# the share of a plain path.
proc bank_b0 {source} {
    string_of_units RB0I 1 $source BM0
    parallel_units  RB0S 2 BM0 VCM
    string_of_units RB0O 5 BM0 BS0
    switch_gate SB0 3 BS0 "B\[0\]" BN0
}

# Bit 1 of bank B: eight units whose line is bypassed from the input to the
# switch end by a sixth of its capacitance.
proc bank_b1 {source} {
    string_of_units RB1 8 $source BS1
    cap CB1 [square_side $::line_bypass_pf] $source BS1
    switch_gate SB1 2 BS1 "B\[1\]" BN1
}

# Paths of one bank bit: 2^k / (2 R0) from units of R0 / 8.
proc bank_bit {bank bit source} {
    set word "$bank\[$bit\]"
    set bar  "${bank}N$bit"
    if {$bank eq "B" && $bit == 0} {
        bank_b0 $source
        return
    }
    if {$bank eq "B" && $bit == 1} {
        bank_b1 $source
        return
    }
    if {$bit >= 4} {
        set paths [expr {1 << ($bit - 4)}]
        set units 1
    } else {
        set paths 1
        set units [expr {16 >> $bit}]
    }
    set fingers [expr {16 / $units}]
    for {set path 0} {$path < $paths} {incr path} {
        set tag  [expr {$paths > 1 ? "$bit[string index ABCDEFGH $path]" : $bit}]
        set end  "${bank}S$tag"
        string_of_units "R$bank$tag" $units $source $end
        switch_gate "S$bank$tag" $fingers $end $word $bar
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

set word_ports {}
for {set bit [expr {$a_bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend word_ports "A\[$bit\]"
}
for {set bit [expr {$b_bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend word_ports "B\[$bit\]"
}
for {set bit [expr {$t_bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend word_ports "T\[$bit\]"
}

emit "# [string repeat = 78]"
emit "# decay.params.tcl  Exponential-decay solver cell, written by make_params.tcl"
emit "# [string repeat = 78]"
emit ""
emit "# Generated by designs/decay/make_params.tcl; do not edit."
emit ""
emit "block decay"
emit "ports VDD VSS VCM VIN U UEN [join $word_ports] Y IBIAS1 IBIAS2"

section "Amplifiers"
emit "instance INT   opamp VDD=VDD VSS=VSS INP=VCM INN=VG OUT=INTO IBIAS=IBIAS1"
emit "instance SUM   opamp VDD=VDD VSS=VSS INP=VCM INN=SN OUT=Y    IBIAS=IBIAS2"

section "Integrating capacitor and its trim"
cap CF [square_side $cf_pf] VG INTO
for {set bit 0} {$bit < $t_bits} {incr bit} {
    cap CT$bit [square_side [lindex $trim_pf $bit]] VG TS$bit
}

section "Word inverters"
for {set bit 0} {$bit < $a_bits} {incr bit} {
    inverter "IA$bit" "A\[$bit\]" "AN$bit"
}
for {set bit 0} {$bit < $b_bits} {incr bit} {
    inverter "IB$bit" "B\[$bit\]" "BN$bit"
}
for {set bit 0} {$bit < $t_bits} {incr bit} {
    inverter "IT$bit" "T\[$bit\]" "TN$bit"
}
inverter IU UEN UENN

section "Trim switches, plate to integrator output"
for {set bit 0} {$bit < $t_bits} {incr bit} {
    trim_switch ST$bit [lindex $trim_fingers $bit] TS$bit "T\[$bit\]" TN$bit
}

section "Bank A, integrator output to virtual ground"
for {set bit 0} {$bit < $a_bits} {incr bit} {
    bank_bit A $bit INTO
}

section "Bank B, input to virtual ground"
for {set bit 0} {$bit < $b_bits} {incr bit} {
    bank_bit B $bit VIN
}

section "Auxiliary input"
string_of_units RU 8 U US
switch_gate SU 2 US UEN UENN

section "Output summer"
string_of_units RSI 16 INTO SN
string_of_units RSF 16 SN Y
cap CBI [square_side $bypass_pf] INTO SN
cap CBF [square_side $bypass_pf] SN Y

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
