* ota  Macromodel card of ota, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit
* c2 is fitted to the block's GBW of 2.502 MHz in its loop bench
.model ota_macro amplifier gm1=8.869e-05 r1=2.044e+04 c1=2.335e-13 gm2=4.893e-05 r2=1.881e+07 c2=6.264e-13 cc=0
+ rz=1 vos=0.0002979 vlow=0.2635 vhigh=0.2712 idd=2.096e-05 vbias=0.3239 iref=2e-06
.subckt ota VDD VSS INP INN OUT IBIAS
Namp VDD VSS INP INN OUT IBIAS ota_macro
.ends ota
