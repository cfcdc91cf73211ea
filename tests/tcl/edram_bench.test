# ==============================================================================
# edram_bench.test  Pattern read margin against a plain transient
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root designs edram benches pattern_figures.tcl]

namespace eval edram_bench {
    variable writer    [file join $::root designs edram benches make_pattern.tcl]
    variable netlist   [file join $::root build netlist edram.spice]
    variable spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable work      [file join $::root build tests edram]

    # tt at 1.2 V and 27 C, as signoff writes it
    variable header {
        .lib cornerHBT.lib hbt_typ
        .lib cornerMOSlv.lib mos_tt
        .lib cornerRES.lib res_typ
        .lib cornerCAP.lib cap_typ
        .temp 27
        .param vdd=1.2
    }
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc edram_bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc edram_bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The bench's first two cycles (the full-row read and one full-word write),
# with the header and netlist that signoff would give it.
proc edram_bench::deck {name control} {
    variable writer
    variable netlist
    variable header
    variable work
    file mkdir $work
    set short [file join $work short.sp]
    exec tclsh $writer -first 2 -o $short
    set body [join [lrange [split [read_file $short] \n] 1 end] \n]
    if {$control ne ""} {
        set from [string first ".control" $body]
        set to   [string last ".endc" $body]
        if {$from < 0 || $to < $from} {
            error "no control section in $short"
        }
        set body [string replace $body $from [expr {$to + 4}] $control]
    }
    set lines [list "* $name" {*}[lmap line [split [string trim $header] \n] {string trim $line}]]
    lappend lines ".include $netlist" $body
    set path [file join $work $name.sp]
    write_file $path [join $lines \n]
    return $path
}

proc edram_bench::run {deck} {
    variable spiceinit
    variable work
    file copy -force $spiceinit [file join $work .spiceinit]
    set log [file rootname $deck].out
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    cd $here
    if {$status} {
        error "ngspice failed on $deck, see $log"
    }
    return [read_file $log]
}

# Values of each vector at the first rising crossing of the clock through
# half the supply, interpolated in the table that wrdata wrote with a
# single time column.
proc edram_bench::at_clock {path supply} {
    set previous {}
    foreach line [split [string trim [read_file $path]] \n] {
        set time   [lindex $line 0]
        set values [lrange $line 1 end]
        if {[llength $previous] > 0} {
            lassign $previous before_time before
            set clock_before [lindex $before 0]
            set clock_after  [lindex $values 0]
            if {$clock_before < $supply / 2 && $clock_after >= $supply / 2} {
                set share [expr {($supply / 2 - $clock_before) / ($clock_after - $clock_before)}]
                return [lmap a $before b $values {expr {$a + $share * ($b - $a)}}]
            }
        }
        set previous [list $time $values]
    }
    error "the clock never rises in $path"
}

# ------------------------------------------------------------------------------
# Read margin
# ------------------------------------------------------------------------------

# The plain transient makes the same read from the hold level that the
# bench found, and the comparator's input difference of each column is
# read from its waveforms.
test edram-bench-1 {read_margin_mv of the full-row read equals the plain transient's input difference} -body {
    set records [pattern::parse [edram_bench::run [edram_bench::deck pattern {}]]]
    set margin  [dict get [pattern::figures $records] read_margin_mv]

    set vectors "v(xdut.clk) v(xdut.ref)"
    foreach column {7 6 5 4 3 2 1 0} {
        append vectors " v(xdut.rbl$column)"
    }
    set control [join [list \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "alterparam hold_level = [dict get $records hold]" \
        "alterparam start = 20n" \
        "alterparam hold_start = 1" \
        "reset" \
        "tran 10p 60n 0 0.2n" \
        "wrdata plain.txt $vectors" \
        ".endc"] \n]
    edram_bench::run [edram_bench::deck plain $control]
    set values [edram_bench::at_clock [file join $edram_bench::work plain.txt] 1.2]
    set ref [lindex $values 1]
    set plain Inf
    foreach rbl [lrange $values 2 end] {
        set plain [expr {min($plain, 1000.0 * ($ref - $rbl))}]
    }
    list [expr {$margin > 50}] [expr {abs($margin - $plain) < 3.0}] [format %.1f $margin] [format %.1f $plain]
} -match glob -result {1 1 *}

# ------------------------------------------------------------------------------
# Selected read word line
# ------------------------------------------------------------------------------

# fast corner at 1.32 V, where a full row of 1s loads RWL most
namespace eval edram_bench {
    variable fast_header {
        .lib cornerHBT.lib hbt_typ
        .lib cornerMOSlv.lib mos_ff
        .lib cornerRES.lib res_bcs
        .lib cornerCAP.lib cap_bcs
        .temp 27
        .param vdd=1.32
    }
}

# A copy of the netlist with a 0 V source in series with the source of every
# read word-line driver's NMOS, to read the row current.
proc edram_bench::probed_netlist {} {
    variable netlist
    variable work
    set text [read_file $netlist]
    set old "XN      RWL S VRL VSS                sg13_lv_nmos w=6u l=0.13u ng=2"
    set new "XN      RWL S VRLP VSS               sg13_lv_nmos w=6u l=0.13u ng=2\nVPROBE  VRLP VRL 0"
    if {[string first $old $text] < 0} {
        error "no read word-line driver NMOS in $netlist"
    }
    set path [file join $work probed.spice]
    write_file $path [string map [list $old $new] $text]
    return $path
}

# Columns of the table that wrdata wrote with a single time column
proc edram_bench::table {path} {
    set rows {}
    foreach line [split [string trim [read_file $path]] \n] {
        lappend rows $line
    }
    return $rows
}

# The hand sum: RWL lies above VRL by the row current times the driver's
# on-resistance, which a DC point of the 6/0.13 um NMOS alone gives at the
# gate and source levels of the read. It is made at the instant of the
# highest RWL in the read window.
test edram-bench-2 {rwl_low_v of the full-row read at ff and 1.32 V equals VRL plus the row current through the driver} -body {
    set saved $edram_bench::header
    set edram_bench::header $edram_bench::fast_header
    set records [pattern::parse [edram_bench::run [edram_bench::deck pattern_ff {}]]]
    set rwl_low [dict get [pattern::figures $records] rwl_low_v]

    set control [join [list \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "alterparam hold_level = [dict get $records hold]" \
        "alterparam start = 20n" \
        "alterparam hold_start = 1" \
        "reset" \
        "tran 10p 60n 0 0.2n" \
        "wrdata rwl.txt v(xdut.clk) v(xdut.rwl6) v(xdut.vrl) i(v.xdut.xrwld6.vprobe)" \
        ".endc"] \n]
    set deck [edram_bench::deck plain_ff $control]
    set text [string map [list ".include $edram_bench::netlist" ".include [edram_bench::probed_netlist]"] \
                  [edram_bench::read_file $deck]]
    edram_bench::write_file $deck $text
    edram_bench::run $deck
    set edram_bench::header $saved

    # highest RWL from 13 ns into the read cycle to the clock
    set best {}
    foreach row [edram_bench::table [file join $edram_bench::work rwl.txt]] {
        lassign $row time clock rwl vrl current
        if {$time < 33e-9} {
            continue
        }
        if {$clock >= 0.66} {
            break
        }
        if {$best eq "" || $rwl > [lindex $best 0]} {
            set best [list $rwl $vrl [expr {abs($current)}]]
        }
    }
    lassign $best rwl vrl current

    # on-resistance of the driver NMOS at 10 mV across it
    set device [file join $edram_bench::work driver.sp]
    edram_bench::write_file $device [join [list "* driver" \
        {*}[lmap line [split [string trim $edram_bench::fast_header] \n] {string trim $line}] \
        "vg g 0 1.32" "vs s 0 $vrl" "vd d 0 [expr {$vrl + 0.01}]" \
        "xn d g s 0 sg13_lv_nmos w=6u l=0.13u ng=2" \
        ".control" "op" "print -i(vd)" ".endc" ".end"] \n]
    set log [edram_bench::run $device]
    if {![regexp {i\(vd\) = ([-+0-9.eE]+)} $log -> on_current]} {
        error "no driver current in the DC point"
    }
    set resistance [expr {0.01 / abs($on_current)}]
    set hand [expr {$vrl + $current * $resistance}]
    list [expr {$current > 50e-6}] [expr {abs($rwl_low - $hand) < 0.2 * ($hand - $vrl) + 0.003}] \
        [format %.4f $rwl_low] [format %.4f $hand] [format %.1f [expr {1e6 * $current}]] [format %.0f $resistance]
} -match glob -result {1 1 *}
