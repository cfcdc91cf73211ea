* unclosed  A subcircuit without its end
.subckt store A B
XR A B rppd w=0.5e-6 l=2e-6
