* instance_check  Two placed inverters of buffer, input low and high

* ------------------------------------------------------------------------------
* Block from instance_inside.params.tcl at mos_tt, 27 C, 1.2 V
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include instance_check.spice
.temp 27

vsupply  vdd  0  dc 1.2
xlow     vdd  0  0    low   buffer
xhigh    vdd  0  vdd  high  buffer

* ------------------------------------------------------------------------------
* Operating point of the inner node and the output of each
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let low_mid_v = v(xlow.mid_1)
let low_out_v = v(low)
let high_mid_v = v(xhigh.mid_1)
let high_out_v = v(high)
print low_mid_v low_out_v high_mid_v high_out_v
.endc
.end
