* store  Small hierarchy for the device count of the datasheet writer

.subckt cell BL WL SN VDD VSS
XW      SN WL BL VDD sg13_lv_pmos w=0.15u l=1u ng=1
XR      BL SN VSS
+       VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XC      SN VSS cap_cmim w=1.8e-6 l=1.8e-6
.ends cell

.subckt store BL0 BL1 WL VDD VSS
Xcell0  BL0 WL SN0 VDD VSS cell
Xcell1  BL1 WL SN1 VDD VSS cell
XLOAD   BL0 BL1 rppd w=0.5e-6 l=2e-6
.ends store
