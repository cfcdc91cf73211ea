* margin  Two-stage amplifier least VDS less VDSAT of its stacked devices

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

* Devices are probed by their schematic names, which hold until the layout
* is extracted; diodes are not held.
.control
set num_threads=1
op
let margin_m1_mv = (abs(@n.xdut.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_nmos[vdss]))*1e3
let margin_m2_mv = (abs(@n.xdut.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm2.nsg13_lv_nmos[vdss]))*1e3
let margin_m3_mv = (abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss]))*1e3
let margin_m4_mv = (abs(@n.xdut.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_lv_pmos[vdss]))*1e3
let margin_m6_mv = (abs(@n.xdut.xm6.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm6.nsg13_lv_nmos[vdss]))*1e3
let margin_m8_mv = (abs(@n.xdut.xm8.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm8.nsg13_lv_nmos[vdss]))*1e3
let margin_m9_mv = (abs(@n.xdut.xm9.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm9.nsg13_lv_nmos[vdss]))*1e3
let margin_m10_mv = (abs(@n.xdut.xm10.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm10.nsg13_lv_pmos[vdss]))*1e3
let margin_m11_mv = (abs(@n.xdut.xm11.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm11.nsg13_lv_pmos[vdss]))*1e3
let margin_m12_mv = (abs(@n.xdut.xm12.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm12.nsg13_lv_pmos[vdss]))*1e3
let margin_m13_mv = (abs(@n.xdut.xm13.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm13.nsg13_lv_nmos[vdss]))*1e3
let margin_mb2_mv = (abs(@n.xdut.xmb2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb2.nsg13_lv_nmos[vdss]))*1e3
let margin_mb4_mv = (abs(@n.xdut.xmb4.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmb4.nsg13_lv_nmos[vdss]))*1e3
let margin_mb6_mv = (abs(@n.xdut.xmb6.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmb6.nsg13_lv_pmos[vdss]))*1e3
let margin_mv = min(margin_m1_mv, margin_m2_mv)
let margin_mv = min(margin_mv, margin_m3_mv)
let margin_mv = min(margin_mv, margin_m4_mv)
let margin_mv = min(margin_mv, margin_m6_mv)
let margin_mv = min(margin_mv, margin_m8_mv)
let margin_mv = min(margin_mv, margin_m9_mv)
let margin_mv = min(margin_mv, margin_m10_mv)
let margin_mv = min(margin_mv, margin_m11_mv)
let margin_mv = min(margin_mv, margin_m12_mv)
let margin_mv = min(margin_mv, margin_m13_mv)
let margin_mv = min(margin_mv, margin_mb2_mv)
let margin_mv = min(margin_mv, margin_mb4_mv)
let margin_mv = min(margin_mv, margin_mb6_mv)
print margin_mv
print margin_m3_mv
print margin_m4_mv
print margin_m6_mv
print margin_m8_mv
print margin_m10_mv
print margin_m11_mv
.endc

.end
