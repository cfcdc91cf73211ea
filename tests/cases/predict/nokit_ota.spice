* nokit_ota  subcircuit ota built from a device that no kit provides
.subckt ota VDD VSS INP INN OUT IBIAS
XM1     F1 INP TAIL VSS              nokit_nmos w=10.4u l=4u ng=8
XM2     F2 INN TAIL VSS              nokit_nmos w=10.4u l=4u ng=8
XM9     TAIL IBIAS VSS VSS           nokit_nmos w=12u l=2u ng=6
XMB1    IBIAS IBIAS VSS VSS          nokit_nmos w=2u l=2u ng=1
.ends ota
