* passives_check  Written rppd and cap_cmim against hand figures

* ------------------------------------------------------------------------------
* Block from passives_check.params.tcl at res_typ and cap_typ, 27 C
* ------------------------------------------------------------------------------

.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include passives_check.spice
.temp 27

xcheck  p  0  0  q  rc_check
vp      p  0  dc 0.1
vq      q  0  dc 0    ac 1

* ------------------------------------------------------------------------------
* Resistance at 0.1 V, capacitance from the AC current at 1 MHz
* ------------------------------------------------------------------------------

.control
set num_threads=1
op
let r_ohm = 0.1 / (-i(vp))
print r_ohm
ac lin 1 1meg 1meg
let c_f = imag(-i(vq)) / (2 * pi * 1e6)
print c_f
.endc
.end
