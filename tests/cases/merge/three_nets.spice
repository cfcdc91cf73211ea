* three_nets  An instance with three nets
.subckt three_nets D G S
X0 D G S sg13_lv_nmos w=1u l=0.5u
.ends three_nets
