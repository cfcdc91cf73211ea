* check_pmos  Terminal currents of one sg13_lv_pmos for the device-table test

* ------------------------------------------------------------------------------
* Device at L = 1 um, VSG = 0.5 V, VSD = 0.3 V, VBS = 0.2 V
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

xcheck  drain gate source bulk sg13_lv_pmos w=5e-6 l=1e-6 ng=1
vdrain  drain  0 dc -0.3 ac 0
vgate   gate   0 dc -0.5 ac 0
vsource source 0 dc 0    ac 0
vbulk   bulk   0 dc 0.2  ac 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* current and finite differences over 2 mV
op
let id_a = i(vdrain)
print id_a
dc vgate -0.501 -0.499 0.001
let gm_s = (i(vdrain)[0] - i(vdrain)[2]) / 0.002
print gm_s
dc vdrain -0.301 -0.299 0.001
let gds_s = (i(vdrain)[0] - i(vdrain)[2]) / 0.002
print gds_s

* capacitances from the imaginary terminal currents at 1 MHz
alter vgate ac=1
ac lin 1 1meg 1meg
let cgg_f = imag(-i(vgate)) / (2 * pi * 1e6)
print cgg_f
alter vgate ac=0
alter vdrain ac=1
ac lin 1 1meg 1meg
let cgd_f = imag(i(vgate)) / (2 * pi * 1e6)
let cdd_f = imag(-i(vdrain)) / (2 * pi * 1e6)
print cgd_f cdd_f
alter vdrain ac=0
alter vsource ac=1
ac lin 1 1meg 1meg
let cgs_f = imag(i(vgate)) / (2 * pi * 1e6)
print cgs_f
.endc

.end
