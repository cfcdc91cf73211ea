* twin_garbled  a net after a parameter
.subckt twin VDD VSS INP OUT BIAS
X0 na INP VSS VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=1u pre_layout=0
X1 VSS INP na VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=1u pre_layout=0
X2 nb INP VSS VSS sg13_lv_nmos w=2u l=1u
X3 nb INP VSS VSS sg13_lv_nmos
+ w=2u l=1u
X4 OUT BIAS VDD VDD sg13_lv_pmos w=4u l=1u
X5 VDD BIAS OUT VDD sg13_lv_pmos w=4u l=1u
X6 BIAS BIAS VSS VSS sg13_lv_nmos w=2u l=1u
X12 BIAS w=2u VSS VSS sg13_lv_nmos l=1u
X7 OUT na nb VSS sg13_lv_nmos w=2u l=1u
X8 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u
X9 na VDD VSS rppd w=0.5u l=20u
X10 OUT VSS cap_cmim w=10u l=10u
C0 na VSS 1f
C1 nb VSS 1f
.ends twin
