* no_ota  netlist whose only subcircuit is not named ota
.subckt ota_spare VDD VSS INP INN OUT IBIAS
XM1     F1 INP TAIL VSS              sg13_lv_nmos w=10.4u l=4u ng=8
XM2     F2 INN TAIL VSS              sg13_lv_nmos w=10.4u l=4u ng=8
.ends ota_spare
