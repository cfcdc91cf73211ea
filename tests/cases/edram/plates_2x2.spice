* plates_2x2.spice  Two by two storage nodes with hand-set couplings
.subckt edram_array VDD VSS
C0 xcell0_0_sn xcell0_1_sn 1e-16
C1 xcell0_1_sn xcell0_0_sn 1e-16
C2 xcell1_0_sn xcell1_1_sn 3e-16
C3 xcell0_0_sn xcell1_0_sn 5e-16
C4 xcell1_1_sn xcell0_1_sn 2e-16
C5 xcell0_0_sn xcell1_1_sn 0.5e-16
C6 xcell0_0_sn VSS 2.5e-15
C7 xcell1_0_sn VSS 1e-15
C8 xcell0_1_sn VSS 2e-15
C9 xcell1_1_sn VDD 3e-15
.ends edram_array
