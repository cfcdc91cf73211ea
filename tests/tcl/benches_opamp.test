# ==============================================================================
# benches_opamp.test  Two-stage amplifier benches against ideal stand-ins
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

namespace eval opamp_bench {
    variable benches   [file join $::root designs opamp benches]
    variable standins  [file join $::root tests cases benches]
    variable spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable pi        3.14159265358979
    variable runs      0

    # Cases that fail against the benches as they stand. Each still runs and
    # prints its outcome, but stays out of the totals that gate CI. None is
    # listed since the step bench takes its final value from an operating
    # point at the stepped input.
    variable misses {}
}

# ------------------------------------------------------------------------------
# Running a bench
# ------------------------------------------------------------------------------

proc opamp_bench::lines {bench} {
    variable benches
    set handle [open [file join $benches $bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# Writes the deck with the stand-in and the parameters after its title line,
# runs ngspice in a folder of its own and returns the printed figures.
proc opamp_bench::run_lines {name lines standin parameters} {
    variable standins
    variable spiceinit
    variable runs
    set folder [makeDirectory opamp_run_[incr runs]]
    file copy -force $spiceinit $folder

    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param $parameters"
    puts $handle ".include [file join $standins $standin.spice]"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp 2>@1} output]
    cd $here

    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc opamp_bench::run {bench standin parameters} {
    run_lines $bench [lines $bench] $standin $parameters
}

# The swing bench without its second pass, which is the one-pass bench that
# came before it: the window is taken from the 10 uV sweep alone.
proc opamp_bench::run_one_pass_swing {standin parameters} {
    set kept {}
    set dropped 0
    foreach line [lines swing] {
        if {[regexp {^let (start|stop|step) = } $line] || [regexp {^dc vdiff \$&start } $line]} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {$dropped != 4} {
        error "swing bench: expected the 4 lines of its second pass, found $dropped"
    }
    run_lines swing_one_pass $kept $standin $parameters
}

# Runs a listed miss outside tcltest's totals and prints what it gave, or
# any other case as a plain test.
proc opamp_bench::test {name description args} {
    variable misses
    if {$name ni $misses} {
        uplevel 1 [list ::tcltest::test $name $description {*}$args]
        return
    }
    set options [dict create -body {} -result {}]
    foreach {option value} $args {
        dict set options $option $value
    }
    uplevel 1 {unset -nocomplain figures}
    if {[catch {uplevel 1 [dict get $options -body]} result]} {
        set result "error: $result"
    }
    set expected [dict get $options -result]
    set printed {}
    if {[uplevel 1 {info exists figures}]} {
        set printed ", bench printed [uplevel 1 {set figures}]"
    }
    if {$result eq $expected} {
        puts "listed miss $name now passes, so it leaves the list of misses$printed"
    } else {
        puts "listed miss $name ($description): result $result, should be $expected$printed"
    }
}

proc opamp_bench::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc opamp_bench::decibels {ratio} {
    expr {20 * log10($ratio)}
}

proc opamp_bench::parallel {first second} {
    expr {$first * $second / ($first + $second)}
}

# Crossover and phase margin of A / ((1 + s/w1)(1 + s/w2)), by the quadratic in f squared
proc opamp_bench::two_pole {gain first second} {
    variable pi
    set a [expr {1.0 / ($first * $first * $second * $second)}]
    set b [expr {1.0 / ($first * $first) + 1.0 / ($second * $second)}]
    set c [expr {1.0 - $gain * $gain}]
    set squared [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set unity [expr {sqrt($squared)}]
    set margin [expr {180 - (atan($unity / $first) + atan($unity / $second)) * 180 / $pi}]
    list $unity $margin
}

# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

# 100 uS into 10 Mohm and 5 pF, then the second pole of RSECOND with 5 pF
foreach {name rsecond} {far 1k near 10k} {
    opamp_bench::test bench-opamp-loop-$name "loop gain, GBW and phase margin with the second pole $name" -body {
        set figures [opamp_bench::run loop two_pole_opamp "vdd=1.2 rsecond=$rsecond"]
        set first  [expr {1.0 / (2 * $opamp_bench::pi * 10e6 * 5e-12)}]
        set second [expr {1.0 / (2 * $opamp_bench::pi * [string map {k e3} $rsecond] * 5e-12)}]
        lassign [opamp_bench::two_pole 1000.0 $first $second] unity margin
        list [dict get $figures status] \
            [opamp_bench::near [dict get $figures gain_db] 60.0 0.01] \
            [opamp_bench::near [dict get $figures gbw_mhz] [expr {$unity / 1e6}] 0.01] \
            [opamp_bench::near [dict get $figures pm_deg] $margin 0.3]
    } -result {0 1 1 1}
}

opamp_bench::test bench-opamp-loop-two-stage "unloaded loop gain of the two-stage stand-in is gm1 R1 gm2 R2" -body {
    set figures [opamp_bench::run loop two_stage_opamp "vdd=1.2 rtwo=10k"]
    list [dict get $figures status] \
        [opamp_bench::near [dict get $figures gain_db] [opamp_bench::decibels [expr {100e-6 * 10e6 * 1e-3 * 10e3}]] 0.05]
} -result {0 1}

# ------------------------------------------------------------------------------
# Loop bench with 100 kohm
# ------------------------------------------------------------------------------

# The load lies across R2 only, so gm1 R1 gm2 (R2 || 100 kohm). With R2 of
# 10 kohm the load costs 0.83 dB, with 10 Mohm 40.1 dB.
foreach {name rtwo} {low 10k high 10meg} {
    opamp_bench::test bench-opamp-rload-$name "loop gain into 100 kohm with R2 of $rtwo" -body {
        set figures [opamp_bench::run rload two_stage_opamp "vdd=1.2 rtwo=$rtwo"]
        set second [string map {k e3 meg e6} $rtwo]
        set gain [expr {100e-6 * 10e6 * 1e-3 * [opamp_bench::parallel $second 100e3]}]
        list [dict get $figures status] \
            [opamp_bench::near [dict get $figures gain_db] [opamp_bench::decibels $gain] 0.05]
    } -result {0 1}
}

# ------------------------------------------------------------------------------
# Step bench
# ------------------------------------------------------------------------------

# A follower with one pole settles as exp(-t / tau), tau = C / (gm (1 + 1/A0))
# with the bench's 5 pF, so 0.1 % of the step is reached after tau ln(1000).
# The bench counts from the end of its 0.1 ns input ramp.
proc opamp_bench::settling_ns {transconductance gain} {
    set tau [expr {5e-12 / ($transconductance * (1 + 1.0 / $gain))}]
    expr {$tau * log(1000.0) * 1e9}
}

proc opamp_bench::transconductance_for {settling} {
    expr {5e-12 * log(1000.0) / $settling / (1 + 1.0 / 1000)}
}

# Last time within 2000 ns that the error of a two-pole follower's step
# response exceeds 0.1 %, from the closed form of the second-order step
proc opamp_bench::ringing_settling_ns {gain first second} {
    set natural [expr {sqrt($first * $second * (1.0 + $gain))}]
    set damping [expr {($first + $second) / (2 * $natural)}]
    set ringing [expr {$natural * sqrt(1 - $damping * $damping)}]
    set sine    [expr {$damping / sqrt(1 - $damping * $damping)}]
    set last 0.0
    for {set index 0} {$index <= 40000} {incr index} {
        set time [expr {$index * 0.05e-9}]
        set error [expr {exp(-$damping * $natural * $time) * (cos($ringing * $time) + $sine * sin($ringing * $time))}]
        if {abs($error) > 1e-3} {
            set last $time
        }
    }
    expr {$last * 1e9}
}

# A bench that reads an unsettled output as settled prints a time short of the
# run, which ends 1999.9 ns after the step; failing or printing the run's
# length as a lower bound are both honest.
proc opamp_bench::not_settled {figures} {
    expr {[dict get $figures status] != 0 || ![dict exists $figures settle_ns]
          || [dict get $figures settle_ns] >= 1999.9 - 0.001}
}

# At A0 = 10 the output ends 0.9 mV short of the input step, so a band taken
# about the input's final value would never be entered.
foreach {name transconductance gain} {
    high_gain  100u 1000
    low_gain   100u 10
} {
    opamp_bench::test bench-opamp-step-$name "0.1 % settling of a one-pole follower at A0 = $gain" -body {
        set figures [opamp_bench::run step single_pole_opamp "vdd=1.2 transconductance=$transconductance gain=$gain"]
        set expected [opamp_bench::settling_ns [string map {u e-6} $transconductance] $gain]
        list [dict get $figures status] \
            [opamp_bench::near [dict get $figures settle_ns] $expected [expr {0.02 * $expected}]]
    } -result {0 1}
}

# Damping 0.5: the error first enters the band at 121 ns and last leaves it at
# 635 ns, so the figure tells the last exit from the first entry.
opamp_bench::test bench-opamp-step-ringing "0.1 % settling of a ringing two-pole follower is the last exit from the band" -body {
    set figures [opamp_bench::run step two_pole_opamp "vdd=1.2 rsecond=10k"]
    set first  [expr {1.0 / (10e6 * 5e-12)}]
    set second [expr {1.0 / (10e3 * 5e-12)}]
    set expected [opamp_bench::ringing_settling_ns 1000.0 $first $second]
    list [dict get $figures status] \
        [opamp_bench::near [dict get $figures settle_ns] $expected [expr {0.02 * $expected}]]
} -result {0 1}

# The bench takes its last sample as the final value, so a slow pole shifts
# the band by exp(-1999.9 ns / tau) of the step. A settling time of 1500 ns
# by hand is read 1.4 % short, and one of 2100 ns is read as about 1840 ns.
opamp_bench::test bench-opamp-step-inside-run "a settling time of 1500 ns, inside the run, holds within 2 %" -body {
    set transconductance [opamp_bench::transconductance_for 1500e-9]
    set figures [opamp_bench::run step single_pole_opamp "vdd=1.2 transconductance=$transconductance gain=1000"]
    list [dict get $figures status] \
        [opamp_bench::near [dict get $figures settle_ns] 1500.0 30.0]
} -result {0 1}

opamp_bench::test bench-opamp-step-past-run "a settling time of 2100 ns, past the run, is not read as inside it" -body {
    set transconductance [opamp_bench::transconductance_for 2100e-9]
    set figures [opamp_bench::run step single_pole_opamp "vdd=1.2 transconductance=$transconductance gain=1000"]
    opamp_bench::not_settled $figures
} -result 1

# A pole of 10 us moves the output 18 % of the way to its final value within
# the run, and settles to 0.1 % only after 69 us.
opamp_bench::test bench-opamp-step-never-settles-end "an output that never settles prints a time near the run's end" -body {
    set figures [opamp_bench::run step single_pole_opamp "vdd=1.2 transconductance=0.5u gain=1000"]
    list [dict get $figures status] [opamp_bench::near [dict get $figures settle_ns] 1999.9 20.0]
} -result {0 1}

opamp_bench::test bench-opamp-step-never-settles "an output that never settles is not read as settled within the run" -body {
    set figures [opamp_bench::run step single_pole_opamp "vdd=1.2 transconductance=0.5u gain=1000"]
    opamp_bench::not_settled $figures
} -result 1

# ------------------------------------------------------------------------------
# Swing bench
# ------------------------------------------------------------------------------

# The slope is at least half its peak where |tanh| <= 1/sqrt(2), so the window
# is (upper + lower) / sqrt(2), whatever the gain. At gain 1000 the one-pass
# bench resolves the window's ends to 10 mV and must agree within that.
foreach {name upper lower} {
    wide_top    0.3  0.15
    wide_bottom 0.15 0.3
    even        0.2  0.2
} {
    opamp_bench::test bench-opamp-swing-$name "swing window at gain 1000 of an output clipping at +$upper and -$lower V" -body {
        set parameters "vdd=1.08 gain=1000 upper=$upper lower=$lower"
        set figures [opamp_bench::run swing clipping_opamp $parameters]
        set one_pass [opamp_bench::run_one_pass_swing clipping_opamp $parameters]
        set expected [expr {($upper + $lower) / sqrt(2.0)}]
        list [dict get $figures status] [dict get $one_pass status] \
            [opamp_bench::near [dict get $figures swing_vpp] $expected 0.002] \
            [opamp_bench::near [dict get $figures swing_vpp] [dict get $one_pass swing_vpp] 0.011] \
            [opamp_bench::near [dict get $figures gain_max_db] 60.0 0.1]
    } -result {0 0 1 1 1}
}

# One coarse 10 uV step moves the output by 0.3 V, which only the second pass resolves
foreach {name upper lower} {
    high_wide_top    0.3  0.15
    high_wide_bottom 0.15 0.3
} {
    opamp_bench::test bench-opamp-swing-$name "swing window at gain 30000 of an output clipping at +$upper and -$lower V" -body {
        set figures [opamp_bench::run swing clipping_opamp "vdd=1.08 gain=30000 upper=$upper lower=$lower"]
        set expected [expr {($upper + $lower) / sqrt(2.0)}]
        list [dict get $figures status] \
            [opamp_bench::near [dict get $figures swing_vpp] $expected 0.002] \
            [opamp_bench::near [dict get $figures gain_max_db] [opamp_bench::decibels 30000.0] 0.1]
    } -result {0 1 1}
}

# ------------------------------------------------------------------------------
# Operating-point and offset benches
# ------------------------------------------------------------------------------

opamp_bench::test bench-opamp-op "supply current counts the block and the 2 uA reference" -body {
    set figures [opamp_bench::run op offset_opamp "vdd=1.08 offset=3m"]
    list [dict get $figures status] [opamp_bench::near [dict get $figures idd_ua] 38.0 0.01]
} -result {0 1}

# The follower's output is 2000 / 2001 of the shifted input
foreach {name offset} {positive 3m negative -1.5m} {
    opamp_bench::test bench-opamp-offset-$name "a $name input offset reads $name" -body {
        set figures [opamp_bench::run offset offset_opamp "vdd=1.08 offset=$offset"]
        set shift [string map {m e-3} $offset]
        set expected [expr {(2000.0 / 2001 * (0.6 + $shift) - 0.6) * 1e3}]
        list [dict get $figures status] [opamp_bench::near [dict get $figures offset_mv] $expected 0.001]
    } -result {0 1}
}

# ------------------------------------------------------------------------------
# Missing subcircuit and dead output
# ------------------------------------------------------------------------------

foreach {bench parameters figure} {
    loop   "vdd=1.2"  gain_db
    rload  "vdd=1.2"  gain_db
    step   "vdd=1.2"  settle_ns
    swing  "vdd=1.08" swing_vpp
    op     "vdd=1.2"  idd_ua
    offset "vdd=1.08" offset_mv
} {
    opamp_bench::test bench-opamp-$bench-missing "the $bench bench without the opamp subcircuit prints no figure" -body {
        set figures [opamp_bench::run $bench missing_opamp $parameters]
        list [dict get $figures status] [dict exists $figures $figure]
    } -result {1 0}
}

# An output held at 0.6 V has no loop gain and does not follow the step
foreach {bench figure} {loop gain_db rload gain_db} {
    opamp_bench::test bench-opamp-$bench-dead "the $bench bench prints no gain for an output that does not respond" -body {
        set figures [opamp_bench::run $bench dead_opamp "vdd=1.2"]
        dict exists $figures $figure
    } -result 0
}

opamp_bench::test bench-opamp-step-dead "the step bench prints no settling time for an output that does not respond" -body {
    set figures [opamp_bench::run step dead_opamp "vdd=1.2"]
    expr {[dict get $figures status] != 0 || ![dict exists $figures settle_ns]}
} -result 1
