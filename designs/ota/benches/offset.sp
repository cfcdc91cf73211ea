* offset  OTA input offset as a unity-gain follower at 0.6 V

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

vsupply    vdd   0     {vdd}
vinput     inp   0     dc 0.6
ireference vdd   ibias dc 2u
xdut       vdd 0 inp out out ibias ota
cload      out   0     5p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let offset_mv = (v(out) - v(inp))*1e3
print offset_mv

* the sample's figure for the datasheet's histogram
set wr_vecnames
wrdata offset.dat offset_mv
.endc

.end
