* no_ends  A subcircuit that is not closed
.subckt no_ends D G S B
X0 D G S B sg13_lv_nmos w=1u l=0.5u
