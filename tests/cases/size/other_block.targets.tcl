# ==============================================================================
# other_block.targets.tcl  Targets of a block that no sizer sizes
# ==============================================================================

block            decay

# ------------------------------------------------------------------------------
# Load, bias and supplies
# ------------------------------------------------------------------------------

cl_pf            5
ibias_ua         2
vdd_min          1.08
vdd_nom          1.2
vcm              0.6
corners          {tt ss ff}

# ------------------------------------------------------------------------------
# Figures held at every corner and vdd_min, before extraction
# ------------------------------------------------------------------------------

# The tables are at 27 C, and at 85 C the gain falls about 2.3 dB, so the
# gain target leaves the ff, 85 C, 1.08 V crossing above 60 dB. The table
# figures read GBW about 12 % and the 3-sigma offset about 13 % on the
# optimistic side of ngspice, so both targets carry that margin.

gain_db          62.5
gbw_mhz          2.6
pm_deg           65
current_ua       30
offset_3sigma_mv 4.0
headroom_mv      80

# The planted faults need a design whose gain depends on length and whose GBW
# depends on the pair's width, so the sizer holds both predictions too.
half_gain_db     61
quarter_gbw_mhz  1.9

# ------------------------------------------------------------------------------
# Lengths and finger widths, um
# ------------------------------------------------------------------------------

l_pair           2
l_tail           2
l_source         4
l_pcas           2
finger_tail      2
finger_source    4
finger_pcas      4
finger_ncas      4
pair_fingers     8
pcas_fingers     4
ncas_fingers     2

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

pair_current_ua  {3 4 5}
source_fingers   {4 6 8 10}
pair_finger_um   {1.5 2 2.5 3}
mirror_fingers   {2 4 6}
mirror_finger_um {0.3 0.5 1 2}
l_ncas           {2 4}
l_mirror         {2 4}

# Quiescent VDS of the mirror's output device and VSD of the folding
# sources, V; the bias network is sized to give them.
vds_mirror       {0.2 0.22 0.25}
vsd_source       {0.24 0.26 0.3}
vsb_grid         0.2
l_vcp            3
