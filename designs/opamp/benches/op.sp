* op  Two-stage amplifier supply current as a unity-gain follower at 0.6 V

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

vsupply    vdd   0     {vdd}
vinput     inp   0     dc 0.6
ireference vdd   ibias dc 2u
xdut       vdd 0 inp out out ibias opamp
cload      out   0     5p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let idd_ua = -i(vsupply)*1e6
print idd_ua
.endc

.end
