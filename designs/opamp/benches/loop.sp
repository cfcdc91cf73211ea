* loop  Two-stage amplifier loop gain, GBW and phase margin as a unity-gain follower into 5 pF

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

.param av=1 ai=0
vsupply  vdd   0     {vdd}
vinput   inp   0     dc 0.6
ireference vdd ibias dc 2u
xdut     vdd 0 inp inn out ibias opamp
cload    out   0     5p

* Tian probe: the loop is broken between OUT and INN. The two runs combine as
* T = (Tv Ti - 1) / (Tv + Ti + 2) with Ti = i / (1 - i), written without the
* division by 1 - i, which is zero where INN draws no current at all.
vprobe   inn   out   dc 0 ac {av}
iprobe   0     inn   dc 0 ac {ai}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac dec 40 0.1 1g
let voltage_gain = -v(out)/v(inn)

alterparam av=0
alterparam ai=1
reset
ac dec 40 0.1 1g
let return_share = i(vprobe)
let tv = ac1.voltage_gain
let t = (tv*return_share + return_share - 1)/(tv*(1 - return_share) + 2 - return_share)

let loop_db = vdb(t)
let loop_deg = cph(t)*180/pi

* Bode data for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat loop_db loop_deg

let gain_db = loop_db[0]
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let gbw_mhz = unity_hz/1e6
let pm_deg = 180 + unity_deg
print gain_db
print gbw_mhz
print pm_deg
.endc

.end
