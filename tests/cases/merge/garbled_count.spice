* garbled_count  A device count that is not a whole number
.subckt garbled_count D G S B
X0 D G S B sg13_lv_nmos w=1u l=0.5u m=2.5
.ends garbled_count
