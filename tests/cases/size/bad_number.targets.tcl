# ==============================================================================
# bad_number.targets.tcl  OTA targets with a gain that is not a number
# ==============================================================================

block             ota

# ------------------------------------------------------------------------------
# Load, bias and supplies
# ------------------------------------------------------------------------------

cl_pf             5
ibias_ua          2
vdd_min           1.08
vdd_nom           1.2
vcm               0.6
corners           {tt ss ff}

# ------------------------------------------------------------------------------
# Figures held at every corner and vdd_min, before extraction
# ------------------------------------------------------------------------------

# The tables are at 27 C, and at 85 C the gain falls 2.3 to 3.7 dB with
# the mirror's length, so the gain target leaves the ff, 85 C, 1.08 V
# crossing above 60 dB. Against ngspice the table figures read the gain
# about 0.8 dB low, GBW about 13 % high and the halved-length gain about
# 0.5 dB high, and the targets carry that. The margins hold at the nominal
# supply at every corner, at 90 mV, so that 80 mV hold after extraction.

gain_db           6l.5
gbw_mhz           2.6
pm_deg            65
current_ua        30
offset_3sigma_mv  4.0
headroom_mv       90

# The planted faults need a design whose gain depends on length and whose GBW
# depends on the pair's width, so the sizer holds both predictions too.
half_gain_db      59.8
quarter_gbw_mhz   1.95

# ------------------------------------------------------------------------------
# Lengths and finger widths, um
# ------------------------------------------------------------------------------

# The folding sources use wide fingers, so that they run in weak inversion
# with a low VDSAT; MB3 and MB6 use their finger.
l_pair            2
l_tail            2
l_source          4
l_pcas            2
finger_tail       2
finger_source     6
finger_pcas       4
finger_ncas       4
finger_vcp        1
pair_fingers      8
pcas_fingers      4
ncas_fingers      2
reference_fingers 4

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

# VSD of the folding sources at tt and the nominal supply, V; MB5 is sized
# to give it.
pair_current_ua   {4}
source_fingers    {12}
pair_finger_um    {2}
mirror_fingers    {2 4 6}
mirror_finger_um  {2}
l_ncas            {2 4}
l_mirror          {4 6 8}
vsd_source        {0.24 0.26}
