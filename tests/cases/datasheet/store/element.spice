* element  A plain resistor that the count does not take
.subckt store A B
R1 A B 1k
.ends store
