* dead_opamp  Ideal stand-in of the amplifier whose output does not respond
.subckt opamp VDD VSS INP INN OUT IBIAS
vheld OUT VSS dc 0.6
.ends opamp
