# ==============================================================================
# unreachable.targets.tcl  Amplifier targets that no point of the sweep meets
# ==============================================================================

block            opamp

# ------------------------------------------------------------------------------
# Load, bias and supplies
# ------------------------------------------------------------------------------

cl_pf            5
ibias_ua         2
vdd_min          1.08
vdd_nom          1.2
vdd_max          1.32
vcm              0.6
corners          {tt ss ff}

# ------------------------------------------------------------------------------
# Figures before extraction
# ------------------------------------------------------------------------------

# GBW at tt and the nominal supply; phase margin and zero at every corner,
# with the estimated wiring capacitance on the folding nodes and on the
# first stage's output; headroom at tt. Against ngspice the table figures
# read the phase margin 6 to 8 degrees on the optimistic side, so the plan's
# 65 degrees is held as 70. The current is the sum of the branch currents,
# which reads about 15 % below ngspice at ff and 1.32 V: 41 uA here is about
# 48 uA there, within the specification's 50 uA but over the plan's 45 uA,
# which the phase margin did not allow. The margins read 20 to 40 mV high too, but the
# mirror's geometry caps them near 86 mV, so they are held at 80 mV and the
# margin check measures the rest.
gbw_min_mhz      6
gbw_max_mhz      8
pm_deg           70
zero_min         0.75
current_ua       20
offset_3sigma_mv 1.5
headroom_mv      80
fold_wiring_ff   50
node_wiring_ff   20

# ------------------------------------------------------------------------------
# Lengths and finger widths, um
# ------------------------------------------------------------------------------

l_pair           3
l_tail           2
l_source         6
l_pcas           2
l_ncas           2
l_mirror         8
l_out            0.5
l_sink           2
l_vcp            3
finger_pair      7.5
finger_tail      2
finger_source    10
finger_pcas      4
finger_ncas      4
finger_mirror    0.3
finger_out       5
finger_sink      2
pair_fingers     16
pcas_fingers     4
ncas_fingers     6
mirror_fingers   2
rz_width         0.5

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

pair_current_ua  {2 3 4}
source_fingers   {4 6 8}
sink_fingers     {9 10 11 12 13}
out_fingers      {2 3 4 5 6}
gbw_aim_mhz      {6 6.5 7}
vsg_out          0.5
