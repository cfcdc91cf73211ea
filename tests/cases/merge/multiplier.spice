* multiplier  A device counted twice beside a single finger, the second drawn flipped
.subckt multiplier D G S B
X0 D G S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u m=2
X1 S G D B sg13_lv_nmos ad=0.1p pd=1.2u as=0.4p ps=3.1u w=1u l=0.5u
.ends multiplier
