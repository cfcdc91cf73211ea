# ==============================================================================
# benches.test  OTA benches against ideal stand-ins and hand calculations
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set benches  [file join $::root designs ota benches]
set standins [file join $::root tests cases benches]
set pi       3.14159265358979

# ------------------------------------------------------------------------------
# Running a bench
# ------------------------------------------------------------------------------

# Writes the bench with the stand-in and the parameters after its title line,
# runs ngspice in a folder of its own and returns the printed figures.
proc run_bench {bench standin parameters} {
    global benches standins
    set folder [makeDirectory run_[incr ::bench_runs]]

    set handle [open [file join $benches $bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle

    set deck [file join $folder $bench.sp]
    set handle [open $deck w]
    puts $handle [lindex $lines 0]
    puts $handle ".param $parameters"
    puts $handle ".include [file join $standins $standin.spice]"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $bench.sp 2>@1} output]
    cd $here

    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Crossover and phase margin of A / ((1 + s/w1)(1 + s/w2)), by the quadratic in f squared
proc two_pole {gain first second} {
    global pi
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
    test bench-loop-$name "loop gain, GBW and phase margin with the second pole $name" -body {
        set figures [run_bench loop two_pole_ota "vdd=1.2 rsecond=$rsecond"]
        set first  [expr {1.0 / (2 * $pi * 10e6 * 5e-12)}]
        set second [expr {1.0 / (2 * $pi * [string map {k e3} $rsecond] * 5e-12)}]
        lassign [two_pole 1000.0 $first $second] unity margin
        list [dict get $figures status] \
            [near [dict get $figures gain_db] 60.0 0.01] \
            [near [dict get $figures gbw_mhz] [expr {$unity / 1e6}] 0.01] \
            [near [dict get $figures pm_deg] $margin 0.3]
    } -result {0 1 1 1}
}

test bench-loop-missing "a bench without the ota subcircuit prints no figure" -body {
    set figures [run_bench loop missing_ota "vdd=1.2 rsecond=1k"]
    list [dict get $figures status] [dict exists $figures gain_db]
} -result {1 0}

# ------------------------------------------------------------------------------
# Operating-point and offset benches
# ------------------------------------------------------------------------------

test bench-op "supply current counts the block and the 2 uA reference" -body {
    set figures [run_bench op two_pole_ota "vdd=1.2 rsecond=1k"]
    list [dict get $figures status] [near [dict get $figures idd_ua] 32.0 0.01]
} -result {0 1}

test bench-offset "a positive input offset reads positive" -body {
    set figures [run_bench offset offset_ota "vdd=1.08"]
    set gain 10000.0
    set expected [expr {($gain / (1 + $gain) * 0.603 - 0.6) * 1e3}]
    list [dict get $figures status] [near [dict get $figures offset_mv] $expected 0.001]
} -result {0 1}

# ------------------------------------------------------------------------------
# Swing bench
# ------------------------------------------------------------------------------

# The slope is at least half its peak where |tanh| <= 1/sqrt(2), so the window
# is (upper + lower) / sqrt(2), whatever the gain. At 30000 one coarse 10 uV
# step moves the output by 0.3 V, which only the second pass resolves.
foreach {name gain upper lower} {
    wide_top        1000 0.3  0.15
    wide_bottom     1000 0.15 0.3
    even            1000 0.2  0.2
    high_wide_top  30000 0.3  0.15
    high_wide_bottom 30000 0.15 0.3
} {
    test bench-swing-$name "swing window at gain $gain of an output clipping at +$upper and -$lower V" -body {
        set figures [run_bench swing clipping_ota "vdd=1.08 gain=$gain upper=$upper lower=$lower"]
        set expected [expr {($upper + $lower) / sqrt(2.0)}]
        list [dict get $figures status] \
            [near [dict get $figures swing_vpp] $expected 0.002] \
            [near [dict get $figures gain_max_db] [expr {20 * log10($gain)}] 0.1]
    } -result {0 1 1}
}
