* single_pole_opamp  Ideal one-pole stand-in of the amplifier for the step bench
* A transconductance from .param transconductance drives its own output
* resistance, gain / transconductance, and the bench's 5 pF at OUT, so the
* open-loop gain is .param gain and the only pole is set by the load.
.subckt opamp VDD VSS INP INN OUT IBIAS
gstage  VSS    OUT   INP   INN {transconductance}
rstage  OUT    VSS   {gain/transconductance}
.ends opamp
