# ==============================================================================
# buf.params.tcl  Two inverters in series, a block placing a block
# ==============================================================================

block buf
ports VDD VSS A Y

instance I1  inv  VDD=VDD VSS=VSS A=A  Y=AB
instance I2  inv  VDD=VDD VSS=VSS A=AB Y=Y
