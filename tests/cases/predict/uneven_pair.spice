* uneven_pair  subcircuit ota whose input devices differ in width
.subckt ota VDD VSS INP INN OUT IBIAS
XM1     F1 INP TAIL VSS              sg13_lv_nmos w=10.4u l=4u ng=8
XM2     F2 INN TAIL VSS              sg13_lv_nmos w=10.8u l=4u ng=8
XM9     TAIL IBIAS VSS VSS           sg13_lv_nmos w=12u l=2u ng=6
.ends ota
