* opamp  Macromodel card of opamp, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit
* c1 is fitted to the block's GBW of 6.622 MHz in its loop bench
.model opamp_macro amplifier gm1=9.479e-05 r1=2.321e+07 c1=1.762e-12 gm2=0.0002971 r2=8.676e+04 c2=7.416e-15 cc=2.37e-12
+ rz=1.598e+04 vos=-0.0004967 vlow=0.1465 vhigh=0.1636 idd=4.472e-05 vbias=0.3239 iref=2e-06
.subckt opamp VDD VSS INP INN OUT IBIAS
Namp VDD VSS INP INN OUT IBIAS opamp_macro
.ends opamp
