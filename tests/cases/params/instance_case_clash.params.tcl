# ==============================================================================
# instance_case_clash.params.tcl  Instance net differing from a port in case alone
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A=in Y=OUT
