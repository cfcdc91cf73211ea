* flat_summer  The summer XSUM of mos_input_opamp flattened as an extraction names it
XSUM_FP   VDD         VCM    xsum_senp  VSS  sg13_lv_nmos w=4u l=1u
XSUM_FN   VDD         SN     xsum_senn  VSS  sg13_lv_nmos w=4u l=1u
isum_p    xsum_senp   VSS    10u
isum_n    xsum_senn   VSS    10u
gsum      VSS    xsum_inner  xsum_senp   xsum_senn  1m
rsum      xsum_inner  VSS    1g
csum      xsum_inner  VSS    0.159p
esum      Y      VSS    xsum_inner VSS 1
rsum_bias IBIAS2 VSS    10k
