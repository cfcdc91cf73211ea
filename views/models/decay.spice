* decay  Macromodel card of decay, written by omegm model from the operating point at tt, 1.2 V, 27 C; do not edit
* gbw (gm1 / 2 pi cc), gain, vos, vlow and vhigh come from the amplifier card opamp.spice
.model decay_macro decay ru=2.5e+05 cu=4.685e-14 cf=3.558e-12 ct0=3.225e-13 ct1=6.436e-13 ct2=1.285e-12 gbw=6.366e+06
+ gain=5.671e+04 vos=-0.0004967 vlow=0.1465 vhigh=0.1636 idd=8.944e-05 vbias=0.3239 iref=2e-06
.subckt decay VDD VSS VCM VIN U UEN A[5] A[4] A[3] A[2] A[1] A[0] B[4] B[3] B[2] B[1] B[0] T[2] T[1] T[0] Y IBIAS1 IBIAS2
Ncell VDD VSS VCM VIN U UEN A[5] A[4] A[3] A[2] A[1] A[0] B[4] B[3] B[2] B[1] B[0] T[2] T[1] T[0] Y IBIAS1 IBIAS2 decay_macro
.ends decay
