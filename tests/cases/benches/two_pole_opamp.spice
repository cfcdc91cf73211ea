* two_pole_opamp  Ideal two-pole stand-in of the amplifier for the loop bench
* gm 100 uS into 10 Mohm and 5 pF, then a unity buffer through RSECOND into the
* bench's 5 pF load; RSECOND comes from .param rsecond.
.subckt opamp VDD VSS INP INN OUT IBIAS
gstage  VSS    inner INP   INN 100u
rstage  inner  VSS   10meg
cstage  inner  VSS   5p
ebuffer buffer VSS   inner VSS 1
rsecond buffer OUT   {rsecond}
.ends opamp
