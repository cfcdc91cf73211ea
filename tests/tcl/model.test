# ==============================================================================
# model.test  Tests of the macromodel card writer
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

source [file join $::root omegm main.tcl]

proc model_params {path} {
    return [omegm::params::read [file join $::root $path]]
}

# ------------------------------------------------------------------------------
# Roles and stacks
# ------------------------------------------------------------------------------

test model-roles-ota "the OTA is one stage, driven through the cascode on the pair's output side" -body {
    set roles [omegm::model::roles [model_params designs/ota/ota.params.tcl]]
    list [dict get $roles stages] [dict get $roles driver] [dict get $roles first]
} -result {1 M4 F2}

test model-roles-opamp "the amplifier is two stages with its output device, sink and Miller network" -body {
    set roles [omegm::model::roles [model_params designs/opamp/opamp.params.tcl]]
    list [dict get $roles stages] [dict get $roles driver] [dict get $roles sink] [dict get $roles cc] [dict get $roles rz]
} -result {2 M12 M13 CC RZ}

test model-roles-two-inputs "fails where two devices are driven by INP" -body {
    omegm::model::roles [model_params tests/cases/margin/twin.params.tcl]
} -returnCodes error -result {2 devices are driven by INP, not one}

test model-stacks-opamp "walks OUT to each rail along the channels" -body {
    omegm::model::stacks [model_params designs/opamp/opamp.params.tcl]
} -result {VDD M12 VSS M13}

test model-stacks-twin "walks a cascode to its rail" -body {
    omegm::model::stacks [model_params tests/cases/margin/twin.params.tcl]
} -result {VDD MP VSS {MC MB}}

test model-stacks-open "fails where OUT reaches no rail" -body {
    omegm::model::stacks [model_params tests/cases/models/no_sink.params.tcl]
} -returnCodes error -result {OUT reaches VSS through 0 nmos devices at OUT, not one}

# ------------------------------------------------------------------------------
# Log values
# ------------------------------------------------------------------------------

test model-value "reads one printed value with brackets and parentheses in its name" -body {
    omegm::spice::value "v(out) = 6.0e-01\n@c.xdut.xcc.c1\[capacitance\] = 2.4e-12" {@c.xdut.xcc.c1[capacitance]}
} -result 2.4e-12

test model-value-missing "fails on a value the log lacks" -body {
    omegm::spice::value "v(out) = 6.0e-01" v(inp)
} -returnCodes error -result {the log holds 0 values of v(inp), not one}

test model-value-nan "fails on a value that is not a number" -body {
    omegm::spice::value "gain_db = nan" gain_db
} -returnCodes error -result {the log gives gain_db as 'nan', not a number}

# ------------------------------------------------------------------------------
# Decay cell card
# ------------------------------------------------------------------------------

# two_stage.spice: gain gm1 r1 gm2 r2 = 1e-4 * 1e7 * 1e-3 * 1e5 = 1e5, and
# unity gain at gm1 / (2 pi Cc) = 1e-4 / (2 pi 2 pF) = 7.9577 MHz
test model-amplifier-figures "takes gain, GBW, offset and window from a two-stage card" -body {
    set figures [omegm::model::amplifier [file join $::root tests cases models two_stage.spice]]
    list [expr {abs([dict get $figures gain] / 1e5 - 1) < 1e-9}] \
         [expr {abs([dict get $figures gbw] / 7.9577e6 - 1) < 1e-4}] \
         [dict get $figures vos] [dict get $figures vlow] [dict get $figures vhigh]
} -result {1 1 -1e-3 0.15 0.2}

test model-amplifier-single-stage "fails on a card without a Miller capacitor" -body {
    omegm::model::amplifier [file join $::root tests cases models single_pole.spice]
} -returnCodes error -match glob -result {*single_pole.spice gives cc as 0, not a positive figure}

test model-amplifier-missing "fails on a card that lacks the offset" -setup {
    set path [makeFile [string map {" vos=-1e-3" ""} [omegm::spice::read_file [file join $::root tests cases models two_stage.spice]]] lacking.spice]
} -body {
    omegm::model::amplifier $path
} -returnCodes error -match glob -result {*lacking.spice gives vos 0 times, not once}

test model-amplifier-garbled "fails on a figure that is not a number" -setup {
    set path [makeFile [string map {gm2=1e-3 gm2=1e-3x} [omegm::spice::read_file [file join $::root tests cases models two_stage.spice]]] garbled.spice]
} -body {
    omegm::model::amplifier $path
} -returnCodes error -match glob -result {*garbled.spice gives gm2 as '1e-3x', not a number}

test model-unit-decay "every resistor of the decay cell is one rppd unit" -body {
    omegm::model::unit [model_params designs/decay/decay.params.tcl]
} -result {0.5 492.04}

test model-unit-two-sizes "fails where the resistors come in two sizes" -body {
    omegm::model::unit [model_params tests/cases/params/res_good.params.tcl]
} -returnCodes error -result {the resistors come in 2 sizes, not one unit}

# The kit's rppd unit is 260 ohm/sq over w + 12 nm with 35 ohm um at each
# end, and at each end holds 90 aF/um2 over half its area and 25 aF/um along
# its perimeter, both over l + 0.86 um; cap_cmim is 1.5 fF/um2 plus its edge.
test model-decay-card "the decay card's unit and capacitors against the kit's figures by hand" -body {
    set params  [model_params designs/decay/decay.params.tcl]
    set card    [omegm::model::decay_card $params [file join $::root build netlist decay.spice] \
                     [file join $::root tests cases models two_stage.spice] [makeDirectory decay_card]]
    set length  [expr {492.04 + 0.86}]
    set expected [dict create \
        ru  [expr {(260.0 * 492.04 + 2 * 35.0) / 0.512}] \
        cu  [expr {2 * (0.5 * $length * 0.5 * 90e-18 + ($length + 0.5) * 25e-18)}] \
        cf  [expr {1.5e-15 * 48.65 * 48.65}] \
        ct0 [expr {1.5e-15 * 14.61 * 14.61}] \
        ct1 [expr {1.5e-15 * 20.66 * 20.66}] \
        ct2 [expr {1.5e-15 * 29.21 * 29.21}] \
        gbw 7.9577e6]
    set misses {}
    dict for {key value} $expected {
        if {abs([dict get $card $key] / $value - 1) > 0.01} {
            lappend misses "$key [dict get $card $key] against $value"
        }
    }
    list $misses [dict get $card vos] [llength [dict get $card ports]]
} -result {{} -1e-3 23}

test model-decay-text "the card defines the decay subcircuit on its ports" -body {
    set card [dict create ru 2.5e5 cu 4.7e-14 cf 3.55e-12 ct0 3.2e-13 ct1 6.4e-13 ct2 1.28e-12 gbw 7e6 gain 5e4 \
                  vos -5e-4 vlow 0.15 vhigh 0.16 idd 9e-5 vbias 0.32 iref 2e-6 ports {VDD VSS Y}]
    split [omegm::model::decay_text $card build/models/opamp.spice] \n
} -result {{* decay  Macromodel card of decay, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit} {* gbw (gm1 / 2 pi cc), gain, vos, vlow and vhigh come from the amplifier card opamp.spice} {.model decay_macro decay ru=2.5e+05 cu=4.7e-14 cf=3.55e-12 ct0=3.2e-13 ct1=6.4e-13 ct2=1.28e-12 gbw=7e+06} {+ gain=5e+04 vos=-0.0005 vlow=0.15 vhigh=0.16 idd=9e-05 vbias=0.32 iref=2e-06} {.subckt decay VDD VSS Y} {Ncell VDD VSS Y decay_macro} {.ends decay} {}}

test model-command-decay-osdi "the decay cell takes an amplifier card, not a compiled model" -body {
    omegm::model_command {decay -amplifier x.spice -osdi x.osdi -o out.spice}
} -returnCodes error -match glob -result {usage: omegm model*}

test model-command-amplifier-card "an amplifier takes a compiled model, not an amplifier card" -body {
    omegm::model_command {ota -amplifier x.spice -o out.spice}
} -returnCodes error -match glob -result {usage: omegm model*}

# ------------------------------------------------------------------------------
# Coefficient store
# ------------------------------------------------------------------------------

test model-edram-no-retention "the store's card needs its retention" -body {
    omegm::model_command {edram -o out.spice}
} -returnCodes error -match glob -result {usage: omegm model*}

test model-edram-osdi "the store's card takes no compiled model" -body {
    omegm::model_command {edram -retention 1e-3 -osdi x.osdi -o out.spice}
} -returnCodes error -match glob -result {usage: omegm model*}

test model-edram-retention-elsewhere "an amplifier's card takes no retention" -body {
    omegm::model_command {ota -osdi x.osdi -retention 1e-3 -o out.spice}
} -returnCodes error -match glob -result {usage: omegm model*}

test model-edram-retention-garbled "a retention that is not a time fails before any run" -body {
    omegm::model::edram_card [file join $::root build netlist edram.spice] 1ms [makeDirectory edram_card]
} -returnCodes error -result {retention '1ms' is not a time in seconds above 0}

test model-edram-retention-zero "a retention of zero fails" -body {
    omegm::model::edram_card [file join $::root build netlist edram.spice] 0 [makeDirectory edram_card]
} -returnCodes error -result {retention '0' is not a time in seconds above 0}

test model-edram-netlist "a missing netlist fails" -body {
    omegm::model::edram_card [file join $::root build netlist absent.spice] 1e-3 [makeDirectory edram_card]
} -returnCodes error -match glob -result {netlist *absent.spice not found}

test model-edram-text "the card holds the store's ports and the four parameters" -body {
    set text [omegm::model::edram_text [dict create trise 8.5e-10 tfall 8.3e-10 retention 1e-3 idd 5.8e-5]]
    list [regexp -line {^\.model edram_macro edram trise=8.5e-10 tfall=8.3e-10 retention=0.001 idd=5.8e-05$} $text] \
        [regexp -line {^\.subckt edram VDD VSS A\[2\] A\[1\] A\[0\] WE RE PRE_N D\[7\] .* QB\[0\]$} $text]
} -result {1 1}
