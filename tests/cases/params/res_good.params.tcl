# ==============================================================================
# res_good.params.tcl  Resistor divider for the netlist writer's tests
# ==============================================================================

block divider
ports VDD VSS MID

device  R1    res   w 0.5  l 10   p VDD n MID b VSS
device  R2    res   w 1.25 l 20.5 p MID n VSS b VSS
