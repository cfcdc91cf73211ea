* fingers  Four fingers of one NMOS, one drawn flipped, beside three devices that must stay apart
.subckt fingers D G S B VSS
X0 D G S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.1p pd=1.2u as=0.4p ps=3.1u w=1u l=0.5u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u
+ w=1u l=0.5u pre_layout=0
X3 D G S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X4 D G S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.6u pre_layout=0
X5 D S S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u pre_layout=0
X6 D G S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
C0 D VSS 1.5f
R0 G VSS 1e15
.ends fingers
