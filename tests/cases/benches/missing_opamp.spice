* missing_opamp  A subcircuit of another name, so the bench finds no opamp
.subckt amplifier VDD VSS INP INN OUT IBIAS
rstage OUT VSS 1meg
.ends amplifier
