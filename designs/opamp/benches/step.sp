* step  Two-stage amplifier 0.1 % settling of a 10 mV follower step into 5 pF

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

.param vcm=0.6 vstep=10m
vsupply    vdd   0     {vdd}
vinput     inp   0     pwl(0 {vcm} 100n {vcm} 100.1n {vcm + vstep})
ireference vdd   ibias dc 2u
xdut       vdd 0 inp out out ibias opamp
cload      out   0     5p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The final value is the operating point at the stepped input, so an output
* still moving at the end of the run reads as settling at the run's length,
* a lower bound. An output that does not follow the step prints no figure.
.control
set num_threads=1
* the operating point at the stepped level, vcm + vstep
alterparam vcm=0.61
reset
op
alterparam vcm=0.6
reset
tran 0.1n 2.1u 0 0.2n
let final = op1.out
let start = v(out)[0]
let band = 1e-3*10m
let outside = abs(v(out) - final) gt band
let settle_ns = (vecmax(time*outside) - 100.1n)*1e9
if abs(final - start) gt 5m
  print settle_ns
else
  echo step not followed
end
.endc

.end
