# ==============================================================================
# instance.params.tcl  OTA ports on a placed amplifier, not a device
# ==============================================================================

block ota
ports VDD VSS INP INN OUT IBIAS

instance XI1  opamp  VDD=VDD VSS=VSS INP=INP INN=INN OUT=OUT IBIAS=IBIAS
