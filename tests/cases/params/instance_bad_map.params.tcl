# ==============================================================================
# instance_bad_map.params.tcl  Instance map word without a port and a net
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  inv  VDD=VDD VSS=VSS A IN Y=OUT
