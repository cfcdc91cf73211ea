* opamp  Macromodel card of opamp, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit
* c1 is fitted to the block's GBW of 8.092 MHz in its loop bench
.model opamp_macro amplifier gm1=9.426e-05 r1=2.035e+07 c1=1.611e-12 gm2=0.0003607 r2=8.623e+04 c2=9.018e-15 cc=2.382e-12
+ rz=1.588e+04 vos=-6.8e-06 vlow=0.1465 vhigh=0.1452 idd=4.415e-05 vbias=0.3239 iref=2e-06
.subckt opamp VDD VSS INP INN OUT IBIAS
Namp VDD VSS INP INN OUT IBIAS opamp_macro
.ends opamp
