* twin_wrong_model  twin with MP drawn as an NMOS, for the margin tests
.subckt twin VDD VSS INP OUT BIAS
XMA     NA INP VSS VSS               sg13_lv_nmos w=4u l=1u ng=2
XMB     NB INP VSS VSS               sg13_lv_nmos w=4u l=1u ng=2
XMP     OUT BIAS VDD VDD             sg13_lv_nmos w=8u l=1u ng=2
XMD     BIAS BIAS VSS VSS            sg13_lv_nmos w=2u l=1u ng=1
XMC     OUT NA NB VSS                sg13_lv_nmos w=2u l=1u ng=1
XR1     NA VDD VSS                   rppd w=0.5e-6 l=20e-6
XC1     OUT VSS                      cap_cmim w=10e-6 l=10e-6
.ends twin
