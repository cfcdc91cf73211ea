* swing  Two-stage amplifier open-loop output range with gain within 6 dB of its maximum

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

.param vcm=0.6
vsupply    vdd   0     {vdd}
vdiff      diff  0     dc 0
ereference inp   cm    diff 0 0.5
einverse   inn   cm    diff 0 -0.5
vcommon    cm    0     dc {vcm}
ireference vdd   ibias dc 2u
xdut       vdd 0 inp inn out ibias opamp
cload      out   0     5p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The window is every output level whose slope is at least half the peak slope.
.control
set num_threads=1

* coarse pass: where the gain lies within 6 dB of its peak
dc vdiff -20m 20m 10u
let slope = deriv(v(out))
let inside = slope ge (vecmax(slope)/2)
let first = vecmin(v(diff)*inside + (1 - inside))
let last = vecmax(v(diff)*inside - (1 - inside))

* At high gain one coarse step moves the output by tenths of a volt, so the
* window is swept again in 20000 steps from two coarse steps either side.
let start = first - 20u
let stop = last + 20u
let step = (stop - start)/20000
dc vdiff $&start $&stop $&step
let slope = deriv(v(out))
let peak = vecmax(slope)
let inside = slope ge (peak/2)
let upper = vecmax(v(out)*inside - 10*(1 - inside))
let lower = vecmin(v(out)*inside + 10*(1 - inside))
let swing_vpp = upper - lower
let gain_max_db = 20*log10(peak)
print swing_vpp
print gain_max_db
.endc

.end
