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
