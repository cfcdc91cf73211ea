* garbled_net  A net after a parameter
.subckt garbled_net D G S B
X0 D G w=1u S B sg13_lv_nmos l=0.5u
.ends garbled_net
