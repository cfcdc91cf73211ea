* followers_check  Two placed amplifiers as followers at two inputs

* ------------------------------------------------------------------------------
* Block from followers.params.tcl at tt, 27 C, 1.2 V
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include followers_check.spice
.temp 27

vsupply  vdd  0     dc 1.2
vfirst   in1  0     dc 0.6
vsecond  in2  0     dc 0.45
ifirst   vdd  ib1   dc 2u
isecond  vdd  ib2   dc 2u
xcheck   vdd  0  in1 in2 out1 out2 ib1 ib2  followers

* ------------------------------------------------------------------------------
* Each output less its own input
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let first_error_mv = (v(out1) - v(in1)) * 1e3
let second_error_mv = (v(out2) - v(in2)) * 1e3
let idd_ua = -i(vsupply) * 1e6
print first_error_mv second_error_mv idd_ua
.endc
.end
