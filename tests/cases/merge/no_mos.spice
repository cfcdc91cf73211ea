* no_mos  A subcircuit without a kit MOS
.subckt no_mos A B
R0 A B 1k
.ends no_mos
