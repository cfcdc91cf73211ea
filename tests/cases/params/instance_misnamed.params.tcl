# ==============================================================================
# instance_misnamed.params.tcl  Instance of a block whose params file names another
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1  misnamed  VDD=VDD VSS=VSS A=IN Y=OUT
