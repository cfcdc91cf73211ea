* offset_opamp  Ideal stand-in of the amplifier with a set offset and current
* The input offset comes from .param offset, the open-loop gain is 2000, the
* block draws VDD / 30 kohm and IBIAS sinks the reference through 100 kohm.
.subckt opamp VDD VSS INP INN OUT IBIAS
voffset shifted INP   dc {offset}
gstage  VSS     OUT   shifted INN 1m
rstage  OUT     VSS   2meg
rsupply VDD     VSS   30k
rbias   IBIAS   VSS   100k
.ends opamp
