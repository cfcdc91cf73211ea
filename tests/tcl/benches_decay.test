# ==============================================================================
# benches_decay.test  Decay benches against a second run and ideal amplifiers
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

namespace eval decay_bench {
    variable benches   [file join $::root designs decay benches]
    variable netlist   [file join $::root build netlist decay.spice]
    variable amplifier [file join $::root build netlist opamp.spice]
    variable params    [file join $::root designs decay decay.params.tcl]
    variable standin   [file join $::root tests cases decay ideal_opamp.spice]
    variable spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    variable runs      0
    variable outputs   {}

    # tt at 1.2 V and 27 C, as signoff writes it
    variable header {
        .lib cornerMOSlv.lib mos_tt
        .lib cornerRES.lib res_typ
        .lib cornerCAP.lib cap_typ
        .temp 27
        .param vdd=1.2
    }

    # tt at -40 C and 1.08 V, a corner that carries its own temperature
    variable cold_header {
        .lib cornerMOSlv.lib mos_tt
        .lib cornerRES.lib res_typ
        .lib cornerCAP.lib cap_typ
        .temp -40
        .param vdd=1.08
    }

    # rppd and cap_cmim as the kit draws them: 260 ohm/sq over w + 12 nm,
    # 35 ohm um at each end, 1.5 fF/um2
    variable sheet_ohm   260.0
    variable grow_um     0.012
    variable end_ohm_um  35.0
    variable cmim_ff_um2 1.5
}

# ------------------------------------------------------------------------------
# Running a bench
# ------------------------------------------------------------------------------

proc decay_bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The decay netlist, with its own amplifier swapped for the stand-in when
# one is given.
proc decay_bench::cells {with_standin} {
    variable netlist
    variable standin
    set text [read_file $netlist]
    if {!$with_standin} {
        return $text
    }
    if {![regsub -nocase {\.subckt opamp .*?\.ends opamp} $text [read_file $standin] text]} {
        error "no subcircuit opamp in $netlist"
    }
    return $text
}

# Writes the bench with the header and cells after its title line, $ROOT
# resolved and its case loop cut to the cases given, runs ngspice in a
# folder of its own and returns its output. Sources given as injected are
# placed between the cell's output, renamed y_cell, and the bench's node y.
# A patch given is applied to a copy of the shared settling deck, and a
# corner given replaces the header of tt at 1.2 V and 27 C.
proc decay_bench::run {bench cases with_standin {injected {}} {patch {}} {corner {}}} {
    variable benches
    variable header
    variable spiceinit
    variable runs
    variable outputs
    set key [list $bench $cases $with_standin $injected $patch $corner]
    if {$corner eq ""} {
        set corner $header
    }
    if {[dict exists $outputs $key]} {
        return [dict get $outputs $key]
    }
    set folder [makeDirectory decay_run_[incr runs]]
    file copy -force $spiceinit $folder
    set handle [open [file join $folder cells.spice] w]
    puts $handle [cells $with_standin]
    close $handle

    set lines [split [string map [list \$ROOT $::root] [read_file [file join $benches $bench.sp]]] \n]
    set shared [lsearch -regexp $lines {^\.include \S+/settle\.inc$}]
    if {$shared >= 0} {
        set source [lindex [lindex $lines $shared] 1]
        if {$patch ne ""} {
            set copy [file join $folder designs decay benches settle.inc]
            file mkdir [file dirname $copy]
            file copy $source $copy
            exec patch -s -d $folder -p1 -i $patch
            set source $copy
        }
        set inner [split [read_file $source] \n]
        set lines [lreplace $lines $shared $shared {*}$inner]
    }
    set loop [lsearch -regexp $lines {^foreach case |^set caselist = }]
    if {$loop < 0} {
        error "no case loop in $bench.sp"
    }
    if {[string match "set caselist*" [lindex $lines $loop]]} {
        set lines [lreplace $lines $loop $loop "set caselist = ( $cases )"]
    } else {
        set lines [lreplace $lines $loop $loop "foreach case $cases"]
    }
    if {[llength $injected] > 0} {
        set dut   [lsearch -regexp $lines {^xdut\s}]
        set words [regexp -all -inline {\S+} [lindex $lines $dut]]
        set port  [lsearch -all -exact $words y]
        if {$dut < 0 || [llength $port] != 1} {
            error "no single output y on the xdut line of $bench.sp"
        }
        set lines [lreplace $lines $dut $dut [join [lreplace $words $port $port y_cell] " "] {*}$injected]
    }

    set handle [open [file join $folder $bench.sp] w]
    puts $handle [lindex $lines 0]
    foreach line [split [string trim $corner] \n] {
        puts $handle [string trim $line]
    }
    puts $handle ".include cells.spice"
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $bench.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $bench.sp: [string range $output end-2000 end]"
    }
    dict set outputs $key $output
    return $output
}

# One value printed as 'NAME = VALUE', or on the line 'case CASE WORD VALUE mV'.
proc decay_bench::figure {output name} {
    set found [regexp -all -inline -line "^$name = (\[-+0-9.eE\]+)\$" $output]
    if {[llength $found] != 2} {
        error "$name printed [expr {[llength $found] / 2}] times"
    }
    return [lindex $found 1]
}

proc decay_bench::case_value {output case word} {
    if {![regexp -line "^case $case (?:code \\d+ )?$word (\[-+0-9.eE\]+) mV(?: ratio \\S+)?\$" $output -> value]} {
        error "no '$word' line of case $case"
    }
    return $value
}

proc decay_bench::reference {name} {
    variable benches
    set text [read_file [file join $benches reference.inc]]
    if {![regexp "\\m$name=(\[-+0-9.eE\]+)" $text -> value]} {
        error "no $name in reference.inc"
    }
    return $value
}

# One resistor unit of the drawn cell in ohm, from its params.
proc decay_bench::unit_ohm {} {
    variable params
    variable sheet_ohm
    variable grow_um
    variable end_ohm_um
    set text [read_file $params]
    if {![regexp -line {^device\s+RA0_1\s+res\s+w\s+(\S+)\s+l\s+(\S+)} $text -> unit_w unit_l]} {
        error "no unit RA0_1 in $params"
    }
    return [expr {($sheet_ohm * $unit_l + 2 * $end_ohm_um) / ($unit_w + $grow_um)}]
}

# R0 Cf of the drawn cell in us at a trim code, from its params: eight units,
# the fixed Cf and the trim capacitor of every bit set in the code.
proc decay_bench::drawn_unit_us {code} {
    variable params
    variable cmim_ff_um2
    set text [read_file $params]
    set names CF
    foreach bit {0 1 2} {
        if {($code >> $bit) & 1} {
            lappend names CT$bit
        }
    }
    set cf_farad 0.0
    foreach name $names {
        if {![regexp -line "^device\\s+$name\\s+cap\\s+w\\s+(\\S+)\\s+l\\s+(\\S+)" $text -> cf_w cf_l]} {
            error "no $name in $params"
        }
        set cf_farad [expr {$cf_farad + $cmim_ff_um2 * 1e-15 * $cf_w * $cf_l}]
    }
    return [expr {8 * [unit_ohm] * $cf_farad * 1e6}]
}

# Every 'case CASE code CODE end VALUE mV ratio RATIO' line of a run, as a
# list of code, end and ratio.
proc decay_bench::case_runs {output case} {
    set runs {}
    foreach {all code end ratio} [regexp -all -inline -line \
            "^case $case code (\\d+) end (\[-+0-9.eE\]+) mV ratio (\[-+0-9.eE\]+)\$" $output] {
        lappend runs [list $code $end $ratio]
    }
    if {[llength $runs] == 0} {
        error "no run of case $case"
    }
    return $runs
}

# ------------------------------------------------------------------------------
# Final value: operating point against the end of the transient
# ------------------------------------------------------------------------------

test decay-final-1 {t1c5: the final bench's operating point and the end of the cases transient agree within 0.5 mV} -body {
    set transient [decay_bench::run cases t1c5 0]
    set operating [decay_bench::run final t1c5 0]
    set end_mv    [decay_bench::case_value $transient t1c5 end]
    set op_mv     [expr {[decay_bench::reference t1c5_final_mv] + [decay_bench::case_value $operating t1c5 deviation]}]
    list [expr {abs($end_mv - $op_mv) <= 0.5}] [expr {abs($end_mv - 400.0) < 50}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Settling and final error on ideal amplifiers
# ------------------------------------------------------------------------------

# With amplifiers of 1 GHz the cell settles with R0 Cf / a alone, so the
# ratio is ln(20) R0 Cf / a over the reference's settling time. The switches
# (about 0.3 % at tt) and the bank lines' own capacitance are left out of
# this hand figure. t1c7 has bit 5 of A and bit 4 of B, one unit a path.
test decay-settle-1 {t1c7 on ideal amplifiers: settle_ratio at each code run within 1 % of ln(20) R0 Cf / a over the reference} -body {
    set output [decay_bench::run cases t1c7 1]
    set misses {}
    foreach run [decay_bench::case_runs $output t1c7] {
        lassign $run code end ratio
        set expected [expr {log(20.0) * [decay_bench::drawn_unit_us $code] / [decay_bench::reference t1c7_a] \
                                / [decay_bench::reference t1c7_settle_us]}]
        if {abs($ratio / $expected - 1) > 0.01} {
            lappend misses "code $code ratio $ratio against $expected"
        }
    }
    expr {[llength $misses] == 0 ? "ok" : $misses}
} -result ok

# ------------------------------------------------------------------------------
# Trim calibration on ideal amplifiers
# ------------------------------------------------------------------------------

# On ideal amplifiers t1c1 settles with R0 Cf(code) alone, so each ratio that
# the calibration prints is ln(20) R0 Cf / a over the reference, less the
# share that bank A's 8-unit line takes from Cf (a sixth of its 0.37 pF,
# about 1.4 %). A swapped trim bit moves some code by 6 % or more, and every
# pair of neighbouring codes holds one such code for each swap.
proc decay_bench::trim_check {output} {
    set misses {}
    set probed {}
    foreach {all code ratio} [regexp -all -inline -line {^calibration code (\d+) ratio (\S+)$} $output] {
        set expected [expr {log(20.0) * [decay_bench::drawn_unit_us $code] / [decay_bench::reference t1c1_a] \
                                / [decay_bench::reference t1c1_settle_us]}]
        if {abs($ratio / $expected - 1) > 0.025} {
            lappend misses "code $code ratio $ratio against $expected"
        }
        dict set probed $code $ratio
    }
    set nearest 0
    foreach code {1 2 3 4 5 6 7} {
        set here [expr {log(20.0) * [decay_bench::drawn_unit_us $code] / [decay_bench::reference t1c1_a] \
                            / [decay_bench::reference t1c1_settle_us]}]
        set best [expr {log(20.0) * [decay_bench::drawn_unit_us $nearest] / [decay_bench::reference t1c1_a] \
                            / [decay_bench::reference t1c1_settle_us]}]
        if {abs($here - 0.9) < abs($best - 0.9)} {
            set nearest $code
        }
    }
    return [list [expr {[dict size $probed] >= 3}] [expr {[decay_bench::figure $output trim_code] == $nearest}] $misses]
}

test decay-trim-1 {t1c1 on ideal amplifiers: every calibration ratio within 2.5 % of ln(20) R0 Cf(code) / a, and the code kept is the one nearest 0.9} -body {
    decay_bench::trim_check [decay_bench::run cases t1c1 1]
} -result {1 1 {}}

test decay-trim-2 {the same check fails with trim bits 0 and 1 swapped at the cell's ports} -body {
    set patch  [file join $::root tests cases decay trim_swapped.patch]
    lassign [decay_bench::trim_check [decay_bench::run cases t1c1 1 {} $patch]] enough nearest misses
    expr {[llength $misses] > 0 ? "caught" : "missed"}
} -result caught

test decay-settle-2 {t1c7 on ideal amplifiers: end value is 600 mV - 100 mV b/a within 0.1 mV, final_err_mv its distance} -body {
    set output [decay_bench::run cases t1c7 1]
    set end_mv [decay_bench::case_value $output t1c7 end]
    set error  [decay_bench::figure $output final_err_mv]
    set ideal  [expr {600.0 - 100.0 * [decay_bench::reference t1c7_b] / [decay_bench::reference t1c7_a]}]
    list [expr {abs($end_mv - $ideal) <= 0.1}] [expr {abs($error - abs($end_mv - $ideal)) <= 1e-3}]
} -result {1 1}

# A source in series with Y moves the end value by its own level, so the
# signed deviation carries the level with its sign and the error its size.
test decay-settle-3 {t1c7 on ideal amplifiers with 3 mV added to Y and with 3 mV taken from it: final_dev_mv within 0.1 mV of each, final_err_mv its size} -body {
    set results {}
    foreach level {3m -3m} expected {3.0 -3.0} {
        set output    [decay_bench::run cases t1c7 1 [list "voffset y y_cell dc $level"]]
        set deviation [decay_bench::figure $output final_dev_mv]
        set error     [decay_bench::figure $output final_err_mv]
        lappend results [expr {abs($deviation - $expected) <= 0.1}] [expr {abs($error - abs($deviation)) <= 1e-6}]
    }
    set results
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Calibration point on ideal amplifiers
# ------------------------------------------------------------------------------

# Every calibration ratio of a run, by code
proc decay_bench::calibration {output} {
    set ratios {}
    foreach {all code ratio} [regexp -all -inline -line {^calibration code (\d+) ratio (\S+)$} $output] {
        dict set ratios $code $ratio
    }
    if {[dict size $ratios] == 0} {
        error "no calibration run"
    }
    return $ratios
}

# A part keeps the code found at 1.2 V and 27 C, so a run at -40 C and
# 1.08 V must calibrate exactly as one at 1.2 V and 27 C, to the six digits
# printed. Its case must follow its own corner: on ideal amplifiers t1c7
# settles with R0 Cf, and the kit's rppd (tc1 170 ppm/K, tc2 0.4 ppm/K2)
# lowers R0 by 0.96 % over the 67 K; the rest of the cell moves the ratio
# by under 0.3 % more.
proc decay_bench::calibration_check {cold warm} {
    set misses {}
    set cold_ratios [calibration $cold]
    set warm_ratios [calibration $warm]
    if {[lsort [dict keys $cold_ratios]] ne [lsort [dict keys $warm_ratios]]} {
        lappend misses "codes [dict keys $cold_ratios] against [dict keys $warm_ratios]"
    } else {
        dict for {code ratio} $cold_ratios {
            set other [dict get $warm_ratios $code]
            if {abs($ratio / $other - 1) > 2e-5} {
                lappend misses "code $code ratio $ratio against $other"
            }
        }
    }
    if {[figure $cold trim_code] != [figure $warm trim_code]} {
        lappend misses "trim_code [figure $cold trim_code] against [figure $warm trim_code]"
    }

    lassign [lindex [case_runs $cold t1c7] 0] code end cold_ratio
    lassign [lindex [case_runs $warm t1c7] 0] code end warm_ratio
    set delta    -67.0
    set expected [expr {1 + 170e-6 * $delta + 0.4e-6 * $delta * $delta}]
    set moved    [expr {$cold_ratio / $warm_ratio}]
    if {abs($moved / $expected - 1) > 0.003} {
        lappend misses "t1c7 moved by $moved against $expected"
    }
    return $misses
}

test decay-calibration-1 {t1c7 on ideal amplifiers at -40 C and 1.08 V: calibration as at 27 C and 1.2 V, t1c7 moved by the rppd's temperature coefficients within 0.3 %} -body {
    set warm [decay_bench::run cases t1c7 1]
    set cold [decay_bench::run cases t1c7 1 {} {} $decay_bench::cold_header]
    decay_bench::calibration_check $cold $warm
} -result {}

test decay-calibration-2 {the same check fails on a bench that calibrates at the run's own temperature} -body {
    set patch [file join $::root tests cases decay calibration_at_run_temperature.patch]
    set warm  [decay_bench::run cases t1c7 1]
    set cold  [decay_bench::run cases t1c7 1 {} $patch $decay_bench::cold_header]
    expr {[llength [decay_bench::calibration_check $cold $warm]] > 0 ? "caught" : "missed"}
} -result caught

test decay-calibration-3 {the same check fails on a bench that calibrates at the run's own supply} -body {
    set patch [file join $::root tests cases decay calibration_at_run_supply.patch]
    set warm  [decay_bench::run cases t1c7 1]
    set cold  [decay_bench::run cases t1c7 1 {} $patch $decay_bench::cold_header]
    expr {[llength [decay_bench::calibration_check $cold $warm]] > 0 ? "caught" : "missed"}
} -result caught

test decay-calibration-4 {a run that prints no calibration fails} -body {
    decay_bench::calibration "case t1c7 code 3 end 550 mV ratio 0.9"
} -returnCodes error -result {no calibration run}

# ------------------------------------------------------------------------------
# Supply current against single amplifiers
# ------------------------------------------------------------------------------

# Supply current in uA of one amplifier with its own 2 uA reference from VDD,
# one operating point a level, with both inputs at VCM and the output at the
# level.
proc decay_bench::amplifier_ua {levels} {
    variable amplifier
    variable header
    variable spiceinit
    variable runs
    set folder [makeDirectory decay_amplifier_[incr runs]]
    file copy -force $spiceinit $folder

    set deck [list "* amplifier  Supply current of one opamp at set output levels"]
    foreach line [split [string trim $header] \n] {
        lappend deck [string trim $line]
    }
    lappend deck ".include $amplifier"
    lappend deck \
        "vsupply  vdd    0      {vdd}" \
        "vcommon  vcm    0      dc 0.6" \
        "vlevel   level  0      dc 0.6" \
        "iref     vdd    ibias  dc 2u" \
        "* INN follows VCM + OUT - level, so the loop sets OUT to the level" \
        "* with INN at VCM, as in the cell." \
        "efeed    inn    vcm    out level 1" \
        "xamp     vdd 0 vcm inn out ibias opamp" \
        ".control" \
        "set num_threads=1"
    foreach level $levels {
        lappend deck \
            "alter vlevel dc = $level" \
            "op" \
            "let current_ua = -1e6*i(vsupply)" \
            "let out_mv = 1000*v(out)" \
            "echo \"level $level out \$&out_mv mV current \$&current_ua uA\""
    }
    lappend deck ".endc" ".end"
    set handle [open [file join $folder amplifier.sp] w]
    puts $handle [join $deck \n]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b amplifier.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on amplifier.sp: [string range $output end-2000 end]"
    }
    set currents {}
    foreach level $levels {
        if {![regexp -line "^level $level out (\[-+0-9.eE\]+) mV current (\[-+0-9.eE\]+) uA\$" $output -> out_mv current]} {
            error "no operating point at level $level: [string range $output end-2000 end]"
        }
        if {abs($out_mv - 1000 * $level) > 1} {
            error "output at $out_mv mV, not at level $level"
        }
        lappend currents $current
    }
    return $currents
}

# At the end of t1c5 (a = 4, 400 mV) the summer's output sits at 400 mV and
# the integrator's at 2 VCM - Y = 800 mV, both amplifiers with their inputs
# at VCM. The integrator also sources 200 mV into bank A of a / (8 units).
# What it sources into RSI the summer sinks from RSF, which lowers its
# class-A output stage's draw by as much. The inverters and switches draw
# leakage only, and bank B is fed from VIN.
test decay-current-1 {t1c5 at tt and 1.2 V: idd_ua within 1 % of two amplifiers' own operating points plus bank A} -body {
    set output       [decay_bench::run cases t1c5 0]
    set measured     [decay_bench::figure $output idd_ua]
    set summer_v     [expr {[decay_bench::reference t1c5_final_mv] / 1000.0}]
    set integrator_v [expr {2 * 0.6 - $summer_v}]
    lassign [decay_bench::amplifier_ua [list $integrator_v $summer_v]] integrator_ua summer_ua
    set bank_ua      [expr {1e6 * ($integrator_v - 0.6) * [decay_bench::reference t1c5_a] / (8 * [decay_bench::unit_ohm])}]
    set expected     [expr {$integrator_ua + $summer_ua + $bank_ua}]
    expr {abs($measured / $expected - 1) <= 0.01 ? "ok" : "idd_ua $measured against $expected"}
} -result ok

# The stand-in's output is an ideal source and its IBIAS a resistor to VSS,
# so VDD feeds only the two references.
test decay-current-2 {t1c7 on ideal amplifiers: idd_ua is the two 2 uA references within 0.1 %} -body {
    set measured [decay_bench::figure [decay_bench::run cases t1c7 1] idd_ua]
    expr {abs($measured / 4.0 - 1) <= 0.001 ? "ok" : "idd_ua $measured"}
} -result ok

# ------------------------------------------------------------------------------
# Ripple window on ideal amplifiers
# ------------------------------------------------------------------------------

# On ideal amplifiers t1c7 lies within a microvolt of its end value long
# before its last T/a, so the ripple the bench prints is that of the sources
# injected in series with Y. They sit in the bench outside the cell, because
# the summer's loop would cancel a source at the stand-in's output. The window
# is the last T/a before the stop at 12 T/a after the middle of the step,
# 205 ns. Returns its start and T/a.
proc decay_bench::window {case} {
    set length [expr {1e-6 * [reference ref_unit_us] / [reference ${case}_a]}]
    return [list [expr {205e-9 + 11 * $length}] $length]
}

# A 4 mV pulse with 1 ns edges, flat from start to end.
proc decay_bench::bump {name plus minus start end} {
    set points {}
    foreach {time level} [list 0 0 [expr {$start - 1e-9}] 0 $start 4m $end 4m [expr {$end + 1e-9}] 0] {
        lappend points [format %.6e $time] $level
    }
    return "$name $plus $minus dc 0 pwl($points)"
}

# Two periods of a 1 mV sine fill the window.
proc decay_bench::sine {name plus minus length} {
    return "$name $plus $minus dc 0 sin(0 1m [format %.6e [expr {2.0 / $length}]])"
}

test decay-ripple-1 {t1c7 on ideal amplifiers, 1 mV sine on Y: ripple_mv within 3 % of 2 mV} -body {
    lassign [decay_bench::window t1c7] start length
    set output [decay_bench::run cases t1c7 1 [list [decay_bench::sine vsine y y_cell $length]]]
    set ripple [decay_bench::figure $output ripple_mv]
    expr {abs($ripple / 2.0 - 1) <= 0.03 ? "ok" : "ripple_mv $ripple"}
} -result ok

test decay-ripple-2 {t1c7 on ideal amplifiers, sine and a 4 mV pulse ending 0.02 T/a before the window: ripple_mv within 3 % of 2 mV} -body {
    lassign [decay_bench::window t1c7] start length
    set sources [list [decay_bench::sine vsine y middle $length] \
                      [decay_bench::bump vbump middle y_cell [expr {$start - 0.1 * $length}] [expr {$start - 0.02 * $length - 1e-9}]]]
    set ripple [decay_bench::figure [decay_bench::run cases t1c7 1 $sources] ripple_mv]
    expr {abs($ripple / 2.0 - 1) <= 0.03 ? "ok" : "ripple_mv $ripple"}
} -result ok

test decay-ripple-3 {t1c7 on ideal amplifiers, a 4 mV pulse from 0.02 to 0.04 T/a into the window: ripple_mv within 3 % of 4 mV} -body {
    lassign [decay_bench::window t1c7] start length
    set sources [list [decay_bench::bump vbump y y_cell [expr {$start + 0.02 * $length}] [expr {$start + 0.04 * $length}]]]
    set ripple [decay_bench::figure [decay_bench::run cases t1c7 1 $sources] ripple_mv]
    expr {abs($ripple / 4.0 - 1) <= 0.03 ? "ok" : "ripple_mv $ripple"}
} -result ok

# ------------------------------------------------------------------------------
# Loop-gain script
# ------------------------------------------------------------------------------

# Runs loop.tcl as signoff does, on the given netlist text; returns its exit
# status and output.
proc decay_bench::loop {netlist_text arguments {drop ""}} {
    variable header
    variable runs
    set folder [makeDirectory decay_loop_[incr runs]]
    set handle [open [file join $folder header.spice] w]
    foreach line [split [string trim $header] \n] {
        puts $handle [string trim $line]
    }
    close $handle
    set handle [open [file join $folder netlist.spice] w]
    puts $handle $netlist_text
    close $handle

    set environment [list PDK=ihp-sg13g2 SIGNOFF_HEADER=[file join $folder header.spice] \
                         SIGNOFF_NETLIST=[file join $folder netlist.spice] SIGNOFF_DIR=$folder]
    set environment [lsearch -all -inline -not -glob $environment "$drop=*"]
    set status [catch {exec env {*}$environment tclsh [file join $::root designs decay benches loop.tcl] \
                           {*}$arguments 2>@1} output]
    return [list $status $output]
}

# On ideal amplifiers the summer's loop gain at low frequency is the
# amplifier's 1e6 times the feedback factor of one half, 114.0 dB.
test decay-loop-1 {summer on ideal amplifiers: gain_db within 0.5 dB of 20 log(1e6 / 2)} -body {
    lassign [decay_bench::loop [decay_bench::cells 1] {XSUM SN t1c7}] status output
    if {$status} {
        return "failed: $output"
    }
    expr {abs([decay_bench::figure $output gain_db] - 20 * log10(0.5e6)) <= 0.5 ? "ok" : $output}
} -result ok

test decay-loop-2 {a missing SIGNOFF_HEADER fails} -body {
    lassign [decay_bench::loop [decay_bench::cells 1] {XSUM SN t1c7} SIGNOFF_HEADER] status output
    list $status [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test decay-loop-3 {an instance that the cell does not hold fails} -body {
    lassign [decay_bench::loop [decay_bench::cells 1] {XOUT SN t1c7}] status output
    list $status [string match "*instance XOUT found 0 times and its input devices 0 times in subcircuit decay*" $output]
} -result {1 1}

test decay-loop-4 {an amplifier line with a port missing fails} -body {
    set text [regsub -line {^(XSUM\s+\S+\s+\S+\s+\S+)\s+\S+} [decay_bench::cells 1] {\1}]
    lassign [decay_bench::loop $text {XSUM SN t1c7}] status output
    list $status [string match "*is not an opamp with six ports*" $output]
} -result {1 1}

test decay-loop-5 {a case that the reference does not list fails} -body {
    lassign [decay_bench::loop [decay_bench::cells 1] {XSUM SN t9c9}] status output
    list $status [string match "*not all found*" $output]
} -result {1 1}

test decay-loop-6 {an empty netlist fails} -body {
    lassign [decay_bench::loop "" {XINT VG}] status output
    list $status [string match "*no subcircuit decay holding instance XINT*" $output]
} -result {1 1}

# The cell with amplifiers that sense their inputs on MOS gates, and the
# same cell with its summer flattened as an extraction names it
proc decay_bench::gate_cells {flat} {
    set text [read_file [file join $::root build netlist decay.spice]]
    set standin [read_file [file join $::root tests cases decay mos_input_opamp.spice]]
    if {![regsub -nocase {\.subckt opamp .*?\.ends opamp} $text $standin text]} {
        error "no subcircuit opamp in the decay netlist"
    }
    if {$flat} {
        set summer [read_file [file join $::root tests cases decay flat_summer.spice]]
        if {![regsub -line -nocase {^XSUM\s.*opamp\s*$} $text $summer text]} {
            error "no summer line in the decay netlist"
        }
    }
    return $text
}

test decay-loop-7 {flattened summer: the probe at its input gates gives the loop of the instance within 0.01 dB and 0.1 deg} -body {
    lassign [decay_bench::loop [decay_bench::gate_cells 0] {XSUM SN t1c7}] status_instance instance
    lassign [decay_bench::loop [decay_bench::gate_cells 1] {XSUM SN t1c7}] status_flat flat
    if {$status_instance || $status_flat} {
        return "failed: $instance $flat"
    }
    set gain [expr {abs([decay_bench::figure $flat gain_db] - [decay_bench::figure $instance gain_db])}]
    set phase [expr {abs([decay_bench::figure $flat pm_deg] - [decay_bench::figure $instance pm_deg])}]
    expr {$gain <= 0.01 && $phase <= 0.1 && [decay_bench::figure $flat gain_db] > 100 ? "ok" : "$instance $flat"}
} -result ok

test decay-loop-8 {an input net that is not the instance's inverting input fails} -body {
    lassign [decay_bench::loop [decay_bench::cells 1] {XSUM VG t1c7}] status output
    list $status [string match "*has its inverting input on SN, not vg*" $output]
} -result {1 1}

test decay-loop-9 {flat input devices whose channel reaches no net of the amplifier fail} -body {
    set text [string map {xsum_senn other_senn} [decay_bench::gate_cells 1]]
    lassign [decay_bench::loop $text {XSUM SN t1c7}] status output
    list $status [string match "*found 0 times and its input devices 0 times*" $output]
} -result {1 1}
