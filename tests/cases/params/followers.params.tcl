# ==============================================================================
# followers.params.tcl  Two placed amplifiers, each a unity-gain follower
# ==============================================================================

block followers
ports VDD VSS IN1 IN2 OUT1 OUT2 IB1 IB2

instance XI1  opamp  VDD=VDD VSS=VSS INP=IN1 INN=OUT1 OUT=OUT1 IBIAS=IB1
instance XI2  opamp  VDD=VDD VSS=VSS INP=IN2 INN=OUT2 OUT=OUT2 IBIAS=IB2
