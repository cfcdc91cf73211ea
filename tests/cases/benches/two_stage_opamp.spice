* two_stage_opamp  Ideal two-stage stand-in of the amplifier, Miller compensated
* Each stage inverts: gm1 100 uS into R1 10 Mohm and C1 0.1 pF, then gm2 1 mS
* into R2 and C2 0.5 pF at OUT, with a 2 pF Miller capacitor across the second
* stage. R2 comes from .param rtwo.
.subckt opamp VDD VSS INP INN OUT IBIAS
gfirst  first  VSS   INP   INN 100u
rfirst  first  VSS   10meg
cfirst  first  VSS   0.1p
gsecond OUT    VSS   first VSS 1m
rsecond OUT    VSS   {rtwo}
csecond OUT    VSS   0.5p
cmiller first  OUT   2p
.ends opamp
