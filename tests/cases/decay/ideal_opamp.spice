* ideal_opamp  One-pole stand-in of the amplifier for the decay benches
* A transconductance of 1 mS into 1 Gohm and 0.159 pF gives a gain of 1e6 and
* a unity-gain frequency of 1 GHz; a unity buffer drives the output, so the
* pole does not move with the load. IBIAS ends in 10 kohm to take the
* bench's reference current.
.subckt opamp VDD VSS INP INN OUT IBIAS
gstage  VSS    inner  INP  INN  1m
rstage  inner  VSS    1g
cstage  inner  VSS    0.159p
ebuffer OUT    VSS    inner VSS 1
rbias   IBIAS  VSS    10k
.ends opamp
