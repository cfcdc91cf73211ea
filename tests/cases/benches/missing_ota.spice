* missing_ota  A subcircuit of another name, so the bench finds no ota
.subckt amplifier VDD VSS INP INN OUT IBIAS
rstage OUT VSS 1meg
.ends amplifier
