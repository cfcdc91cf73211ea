* edram  Small stand-in of the store's netlist for the datasheet writer

.subckt cell BL WL VDD VSS
XW      SN WL BL VDD sg13_lv_pmos w=0.15u l=1u ng=1
XR      BL SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC      SN VSS cap_cmim w=1.8e-6 l=1.8e-6
.ends cell

.subckt edram VDD VSS A[2] A[1] A[0] WE RE PRE_N D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] QA[7] QA[6] QA[5] QA[4]
+ QA[3] QA[2] QA[1] QA[0] QB[7] QB[6] QB[5] QB[4] QB[3] QB[2] QB[1] QB[0]
Xcell0  D[0] WE VDD VSS cell
Xcell1  D[1] WE VDD VSS cell
Xcell2  D[2] WE VDD VSS cell
XREF    VDD REF rppd w=0.5e-6 l=2e-6
.ends edram
