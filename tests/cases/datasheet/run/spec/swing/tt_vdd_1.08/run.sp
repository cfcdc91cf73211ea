* run at tt, 1.08 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.08
.include cells.spice
.param vcm=0.6
vsupply    vdd   0     {vdd}
vdiff      diff  0     dc 0
ereference inp   cm    diff 0 0.5
einverse   inn   cm    diff 0 -0.5
vcommon    cm    0     dc {vcm}
ireference vdd   ibias dc 2u
xdut       vdd 0 inp inn out ibias ota
cload      out   0     5p
.end
