* ota  Macromodel card of ota, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit
* c2 is fitted to the block's GBW of 2.568 MHz in its loop bench
.model ota_macro amplifier gm1=8.816e-05 r1=2.124e+04 c1=2.221e-13 gm2=4.708e-05 r2=1.651e+07 c2=4.532e-13 cc=0
+ rz=1 vos=-0.0004701 vlow=0.2524 vhigh=0.3096 idd=2.044e-05 vbias=0.3239 iref=2e-06
.subckt ota VDD VSS INP INN OUT IBIAS
Namp VDD VSS INP INN OUT IBIAS ota_macro
.ends ota
