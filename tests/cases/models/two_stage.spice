* two_stage  A two-stage amplifier card with round values for the tests
.model two_stage_macro amplifier gm1=1e-4 r1=1e7 c1=1e-12 gm2=1e-3 r2=1e5 c2=1e-13 cc=2e-12
+ rz=1e3 vos=-1e-3 vlow=0.15 vhigh=0.2 idd=4e-05 vbias=0.4 iref=2e-06
.subckt opamp VDD VSS INP INN OUT IBIAS
Namp VDD VSS INP INN OUT IBIAS two_stage_macro
.ends opamp
