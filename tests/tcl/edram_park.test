# ==============================================================================
# edram_park.test  Store park level against a hand calculation
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

namespace eval edram_park {
    variable netlist   [file join $::root build netlist edram.spice]
    variable spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable work      [file join $::root build tests edram_park]

    # tt at 1.2 V and 27 C, as signoff writes it
    variable header {
        .lib cornerHBT.lib hbt_typ
        .lib cornerMOSlv.lib mos_tt
        .lib cornerRES.lib res_typ
        .lib cornerCAP.lib cap_typ
        .temp 27
    }

    # pnpMPA_mod of the kit at hbt_typ, for the default 2 um2 emitter
    variable saturation 3.32e-19
    variable emission   1.015
    variable beta       1.10
    variable sheet      260.0
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc edram_park::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc edram_park::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Lines of one subcircuit of the netlist
proc edram_park::subcircuit {name} {
    variable netlist
    set text [read_file $netlist]
    if {![regexp "\n\\.subckt $name \[^\n\]*\n(.*?)\n\\.ends $name" $text -> body]} {
        error "no subcircuit $name in $netlist"
    }
    return [split $body \n]
}

# Value of a size key (w or l) on the instance line of a device, in um
proc edram_park::size {lines device key} {
    foreach line $lines {
        if {[lindex $line 0] ne $device} {
            continue
        }
        if {![regexp "\\m$key=(\[0-9.\]+)u\\M" $line -> value]} {
            error "no $key in um on: $line"
        }
        return $value
    }
    error "no device $device in the park reference"
}

# PARK and the core node A from a DC operating point of the park reference
proc edram_park::simulate {supply} {
    variable netlist
    variable spiceinit
    variable header
    variable work
    file mkdir $work
    file copy -force $spiceinit [file join $work .spiceinit]
    set lines [list "* park reference" {*}[lmap line [split [string trim $header] \n] {string trim $line}]]
    lappend lines ".include $netlist" "vdd vdd 0 $supply" "xpark park vdd 0 park_reference" \
        ".control" "set num_threads=1" "op" "print v(park) v(xpark.a)" ".endc" ".end"
    set deck [file join $work park.sp]
    write_file $deck [join $lines \n]
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $deck 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $log"
    }
    if {![regexp {v\(park\) = ([-+0-9.eE]+)} $log -> park] || ![regexp {v\(xpark\.a\) = ([-+0-9.eE]+)} $log -> core]} {
        error "no operating point in the log of $deck"
    }
    return [list $park $core]
}

# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# The amplifier holds A and B equal and the mirror gives both branches one
# current. Branch A is R1A beside one pnp, branch B is R1B beside R0 in
# series with eight. Bisection on the current of the eight: a larger one
# raises their side faster through R0. REFO is R3 times the copy of M3 less
# the sink of the replica, whose current is M4's copy scaled by MK over ND,
# and PARK equals REFO because MR and MF run at one density.
proc edram_park::hand {} {
    variable saturation
    variable emission
    variable beta
    variable sheet
    set lines [subcircuit park_reference]
    foreach name {XR1A XR1B XR0 XR3} {
        set resistance($name) [expr {$sheet * [size $lines $name l] / [size $lines $name w]}]
    }
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set scale   [expr {$saturation * (1.0 + 1.0 / $beta)}]

    set low  1e-9
    set high 1e-4
    for {set step 0} {$step < 200} {incr step} {
        set eight [expr {sqrt($low * $high)}]
        set core  [expr {$emission * $thermal * log($eight / 8.0 / $scale) + $eight * $resistance(XR0)}]
        set one   [expr {$eight + $core * (1.0 / $resistance(XR1B) - 1.0 / $resistance(XR1A))}]
        if {$one <= 0} {
            set low $eight
            continue
        }
        if {$emission * $thermal * log($one / $scale) > $core} {
            set low $eight
        } else {
            set high $eight
        }
    }
    set branch [expr {$core / $resistance(XR1A) + $one}]

    set copy [expr {$branch * [size $lines XM3 w] / [size $lines XM1 w]}]
    set sink [expr {$branch * [size $lines XM4 w] / [size $lines XM1 w] * [size $lines XMK w] / [size $lines XND w]}]
    return [list [expr {$resistance(XR3) * ($copy - $sink)}] $core $branch]
}

# ------------------------------------------------------------------------------
# Idle level
# ------------------------------------------------------------------------------

# The hand calculation leaves out the mirror's ratio error, the replica's
# offset and the amplifier's offset, which put PARK 2.6 % under it when the
# test was written; 4 % still catches a doubled resistor or a wrong branch.
test edram-park-1 {PARK at tt, 1.2 V and 27 C lies within 4 % of the hand calculation} -body {
    lassign [edram_park::simulate 1.2] park core
    lassign [edram_park::hand] hand hand_core branch
    list [expr {abs($park - $hand) < 0.04 * $hand}] [expr {abs($core - $hand_core) < 0.01}] \
        [format %.4f $park] [format %.4f $hand] [format %.4f $core] [format %.4f $hand_core] \
        [format %.2f [expr {1e6 * $branch}]]
} -match glob -result {1 1 *}
