# ==============================================================================
# instance_no_block.params.tcl  Instance line naming no block
# ==============================================================================

block chain
ports VDD VSS IN OUT

instance XI1
