#!/usr/bin/env tclsh
# ==============================================================================
# loop.tcl  Tian-probe loop gain of one decay amplifier in place
# ==============================================================================

# Usage: tclsh designs/decay/benches/loop.tcl INSTANCE INPUT [CASE ...]
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. The header gives the supply as the parameter vdd.

set here [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "loop.tcl: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: tclsh designs/decay/benches/loop.tcl INSTANCE INPUT \[CASE ...\]"
}
set instance [lindex $argv 0]
set net      [string tolower [lindex $argv 1]]
set chosen   [lrange $argv 2 end]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}

# ------------------------------------------------------------------------------
# Probe in the cell
# ------------------------------------------------------------------------------

# The loop is broken at the amplifier's inverting input, which the cell
# joins to its summing node INPUT with no element between; the netlist copy
# moves the input to LOOP_INN and closes the gap with the probe. In a flat
# extracted netlist the amplifier is no instance: its input devices are the
# MOS whose gate is on INPUT and whose channel reaches a net of the
# amplifier, named after the instance (XINT's tail becomes xint_tail).
proc probe_netlist {text instance input} {
    set lines  [split $text \n]
    set prefix "[string tolower $instance]_"
    set inside 0
    set found  0
    set gates  0
    set output {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "decay"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            if {$found > 1 || ($found == 0 && $gates == 0)} {
                fail "instance $instance found $found times and its input devices $gates times in subcircuit decay"
            }
            lappend output "VLOOP   LOOP_INN $input dc 0 ac {loop_av}"
            lappend output "ILOOP   0 LOOP_INN dc 0 ac {loop_ai}"
            set inside 0
        } elseif {$inside && $first eq [string tolower $instance]} {
            if {[llength $words] != 8 || [string tolower [lindex $words end]] ne "opamp"} {
                fail "instance $instance is not an opamp with six ports: $line"
            }
            if {![string equal -nocase [lindex $words 4] $input]} {
                fail "instance $instance has its inverting input on [lindex $words 4], not $input: $line"
            }
            set line [join [lreplace $words 4 4 LOOP_INN] " "]
            incr found
        } elseif {$inside && [string match x* $first] && [llength $words] >= 6
                  && [regexp {^sg13_lv_[np]mos$} [string tolower [lindex $words 5]]]
                  && [string equal -nocase [lindex $words 2] $input]
                  && ([string match $prefix* [string tolower [lindex $words 1]]]
                      || [string match $prefix* [string tolower [lindex $words 3]]])} {
            set line [join [lreplace $words 2 2 LOOP_INN] " "]
            incr gates
        }
        lappend output $line
    }
    if {$found + $gates == 0} {
        fail "no subcircuit decay holding instance $instance or its input devices"
    }
    if {$found > 0 && $gates > 0} {
        fail "instance $instance found both as an instance and as flat devices"
    }
    return [join $output \n]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# a and b of every distinct case of the reference, in its order, or of the
# cases named.
proc read_cases {path chosen} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cases {}
    set seen  {}
    foreach {all name a b} [regexp -all -inline -line {^\.param\s+(\w+)_a=(\S+)\s+\w+_b=(\S+)} $text] {
        if {[dict exists $seen "$a $b"] || ([llength $chosen] > 0 && $name ni $chosen)} {
            continue
        }
        dict set seen "$a $b" $name
        lappend cases [list $name $a $b]
    }
    if {[llength $cases] == 0 || ([llength $chosen] > 0 && [llength $cases] != [llength $chosen])} {
        fail "cases '$chosen' not all found in $path, or none there"
    }
    return $cases
}

proc bit_of {coefficient bit} {
    set word [expr {round(2.0 * $coefficient)}]
    return [expr {($word >> $bit) & 1}]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set channel [open $env(SIGNOFF_NETLIST)]
set netlist [probe_netlist [read $channel] $instance $net]
close $channel

set cases [read_cases [file join $here reference.inc] $chosen]

set deck {}
lappend deck "* loop  Tian-probe loop gain of $instance in the decay cell"
lappend deck ".include $env(SIGNOFF_HEADER)"
lappend deck ".include loop_cells.spice"
lappend deck ".param loop_av=1 loop_ai=0"
foreach bit {0 1 2 3 4 5} {
    lappend deck ".param bit_a$bit=0"
}
foreach bit {0 1 2 3 4} {
    lappend deck ".param bit_b$bit=0"
}
lappend deck [join {
    "vsupply  vdd    0  {vdd}"
    "vcommon  vcm    0  dc 0.6"
    "vinput   vin    0  dc 0.5"
    "vaux     u      0  dc 0.6"
    "venable  uen    0  dc 0"
    "iref1    vdd    ibias1  dc 2u"
    "iref2    vdd    ibias2  dc 2u"
} \n]
foreach bit {5 4 3 2 1 0} {
    lappend deck "va$bit      a$bit     0  dc {vdd*bit_a$bit}"
}

# Every trim capacitor on, code 7: the largest Cf gives the integrator its
# largest feedback factor and so its least phase margin.
foreach bit {2 1 0} {
    lappend deck "vt$bit      t$bit     0  dc {vdd}"
}
foreach bit {4 3 2 1 0} {
    lappend deck "vb$bit      b$bit     0  dc {vdd*bit_b$bit}"
}
lappend deck "xdut     vdd 0 vcm vin u uen a5 a4 a3 a2 a1 a0 b4 b3 b2 b1 b0 t2 t1 t0 y ibias1 ibias2 decay"
lappend deck "cload    y      0  1p"

# Two AC runs a case, plots ac1, ac2 for the first, and so on.
lappend deck ".control" "set num_threads=1"
set plot 0
foreach case $cases {
    lassign $case name a b
    set parameters {}
    foreach bit {0 1 2 3 4 5} {
        lappend parameters "bit_a$bit=[bit_of $a $bit]"
    }
    foreach bit {0 1 2 3 4} {
        lappend parameters "bit_b$bit=[bit_of $b $bit]"
    }
    foreach parameter $parameters {
        lappend deck "alterparam $parameter"
    }
    lappend deck "alterparam loop_av=1" "alterparam loop_ai=0" "reset" "ac dec 40 10 1g"
    lappend deck "let voltage_gain = -v(xdut.$net)/v(xdut.loop_inn)"
    set first "ac[incr plot]"
    incr plot
    lappend deck "alterparam loop_av=0" "alterparam loop_ai=1" "reset" "ac dec 40 10 1g"
    lappend deck "let return_share = i(v.xdut.vloop)"
    lappend deck "let tv = $first.voltage_gain"
    lappend deck "let t = (tv*return_share + return_share - 1)/(tv*(1 - return_share) + 2 - return_share)"
    lappend deck "let loop_db = vdb(t)"
    lappend deck "let loop_deg = cph(t)*180/pi"
    lappend deck "let gain_db = loop_db\[0\]"
    lappend deck "meas ac unity_hz when loop_db=0 fall=1"
    lappend deck "meas ac unity_deg find loop_deg when loop_db=0 fall=1"
    lappend deck "let unity_mhz = unity_hz/1e6"
    lappend deck "let pm_deg = 180 + unity_deg"
    lappend deck "let after_hz = 2*unity_hz"
    lappend deck "meas ac late_db max loop_db from=\$&after_hz to=1g"
    lappend deck "echo \"case $name\""
    lappend deck "echo \"gain_db = \$&gain_db\""
    lappend deck "echo \"unity_mhz = \$&unity_mhz\""
    lappend deck "echo \"pm_deg = \$&pm_deg\""
    lappend deck "echo \"late_db = \$&late_db\""
}
lappend deck ".endc" ".end"

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

cd $env(SIGNOFF_DIR)
file copy -force [file join $here .spiceinit] .spiceinit
set channel [open loop_cells.spice w]
puts $channel $netlist
close $channel
set channel [open loop.sp w]
puts $channel [join $deck \n]
close $channel

if {[catch {exec ngspice -b loop.sp 2>@1} log]} {
    puts $log
    fail "ngspice failed on loop.sp"
}
set channel [open loop.log w]
puts $channel $log
close $channel

set figures 0
foreach line [split $log \n] {
    if {[regexp {^(case \w+|(gain_db|unity_mhz|pm_deg|late_db) = \S+)$} $line]} {
        puts $line
        incr figures
    }
}
if {$figures != 5 * [llength $cases]} {
    fail "expected [expr {5 * [llength $cases]}] lines of figures, found $figures; see loop.log"
}
if {[regexp -nocase {\m(error|failed|nan)\M} $log]} {
    fail "ngspice reported an error or a failed measure; see loop.log"
}
