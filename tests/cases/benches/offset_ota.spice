* offset_ota  Ideal stand-in of the OTA with a 3 mV input offset
.subckt ota VDD VSS INP INN OUT IBIAS
voffset shifted INP dc 3m
gstage  VSS  OUT shifted INN 1m
rstage  OUT  VSS 10meg
.ends ota
