* header_tt  models, temperature and supply of a signoff run at tt and 1.2 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
