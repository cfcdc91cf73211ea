* two_pole_ota  Ideal stand-in of the OTA for the bench tests
* gm 100 uS into 10 Mohm and 5 pF, then a unity buffer through RSECOND into the
* bench's 5 pF load; RSECOND comes from .param rsecond.
.subckt ota VDD VSS INP INN OUT IBIAS
gstage  VSS  inner INP INN 100u
rstage  inner VSS  10meg
cstage  inner VSS  5p
ebuffer buffer VSS inner VSS 1
rsecond buffer OUT {rsecond}
rsupply VDD  VSS  40k
.ends ota
