* garbled_width  A width that is not a number
.subckt garbled_width D G S B
X0 D G S B sg13_lv_nmos w=1uu l=0.5u
.ends garbled_width
