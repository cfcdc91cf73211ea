* huge  A width past any finite number
.subckt huge D G S B
X0 D G S B sg13_lv_nmos w=1e400 l=0.5u
.ends huge
