* loop  A subcircuit that places itself
.subckt store A B
X1 A B store
.ends store
