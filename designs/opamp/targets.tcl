# ==============================================================================
# targets.tcl  Design targets of the two-stage amplifier
# ==============================================================================

block             opamp

# ------------------------------------------------------------------------------
# Load, bias and supplies
# ------------------------------------------------------------------------------

cl_pf             5
ibias_ua          2
vdd_min           1.08
vdd_nom           1.2
vdd_max           1.32
vcm               0.6
corners           {tt ss ff}

# ------------------------------------------------------------------------------
# Figures before extraction
# ------------------------------------------------------------------------------

# Every figure comes from the quiescent point that the sizer solves at
# each corner and supply on the tables of the devices' own finger widths,
# with the estimated wiring capacitance on the folding nodes and on the
# first stage's output. GBW, phase margin, zero and current hold at every
# point, the margins at the nominal supply at every corner. Against the
# loop bench with the same wiring, the poles' crossing reads GBW about
# 10 % and the phase margin about 2 degrees high, and the extracted loop
# lies another 4 % and 2 degrees lower, so GBW is held at 7 MHz for the
# 6 MHz floor and the phase margin at 67 degrees. The margins are held at
# 90 mV, so that 80 mV hold after extraction, and the current at 49 uA.
gbw_min_mhz       7
gbw_max_mhz       9
pm_deg            67
zero_min          0.75
current_ua        49
offset_3sigma_mv  1.5
headroom_mv       90
fold_wiring_ff    50
node_wiring_ff    20

# ------------------------------------------------------------------------------
# Lengths and finger widths, um
# ------------------------------------------------------------------------------

# The mirror runs in moderate inversion at 4/8 um, and the PMOS cascodes
# are short and wide, so that both stacks keep their margins. MB4 is one
# finger of the reference's width at twice its length.
l_pair            3
l_tail            2
l_source          6
l_pcas            1
l_ncas            2
l_mirror          8
l_out             0.5
l_sink            2
l_vcp             4
finger_pair       7.5
finger_tail       2
finger_source     7.5
finger_pcas       4
finger_ncas       4
finger_mirror     2
finger_out        5
finger_sink       2
finger_vcp        0.3
pair_fingers      16
pcas_fingers      8
ncas_fingers      6
mirror_fingers    2
reference_fingers 4
rz_width          0.5

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

pair_current_ua   {3}
source_fingers    {12}
sink_fingers      {10 11 12}
out_fingers       {2 3 4}
gbw_aim_mhz       {5.6 5.8 6 6.2 6.4 6.6}
