* mos_input_opamp  Stand-in of the amplifier that senses its inputs on MOS gates
* Each input drives an NMOS source follower of 10 uA, so the loop breaks at
* a gate as in the extracted amplifier; the followers feed the one-pole
* stage of ideal_opamp.
.subckt opamp VDD VSS INP INN OUT IBIAS
XFP     VDD    INP    SENP   VSS  sg13_lv_nmos w=4u l=1u
XFN     VDD    INN    SENN   VSS  sg13_lv_nmos w=4u l=1u
isinkp  SENP   VSS    10u
isinkn  SENN   VSS    10u
gstage  VSS    inner  SENP   SENN  1m
rstage  inner  VSS    1g
cstage  inner  VSS    0.159p
ebuffer OUT    VSS    inner VSS 1
rbias   IBIAS  VSS    10k
.ends opamp
