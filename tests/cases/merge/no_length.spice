* no_length  An instance without a length
.subckt no_length D G S B
X0 D G S B sg13_lv_nmos w=1u
.ends no_length
