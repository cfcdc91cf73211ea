* single_pole  A card of one pole for the macromodel comparison tests
.model single_pole_macro amplifier gm1=1e-4 r1=1e4 c1=1e-18 gm2=1e-4 r2=1e6 c2=1e-18 cc=0
+ rz=1 vos=0 vlow=0.1 vhigh=0.1 idd=2e-05 vbias=0.4 iref=2e-06
.subckt ota VDD VSS INP INN OUT IBIAS
Namp VDD VSS INP INN OUT IBIAS single_pole_macro
.ends ota
