* flipped_first  Two fingers of unequal areas, the first drawn flipped
.subckt flipped_first D G S B
X0 S G D B sg13_lv_nmos ad=0.1p pd=1.2u as=0.4p ps=3.1u w=1u l=0.5u
X1 D G S B sg13_lv_nmos ad=0.2p pd=1.8u as=0.3p ps=2.6u w=1u l=0.5u
.ends flipped_first
