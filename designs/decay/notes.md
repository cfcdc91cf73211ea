# Decay cell design notes

## 1 Offset budget

Random offset is part of the final-value budget. The integrator's offset reaches its output with the noise gain (a + b + 1) / a, which is 4 at t1c1, and the summer adds its own offset with a noise gain of 2, so the 3-sigma offset at `Y` of the worst case is budgeted inside the 10 mV together with the finite-gain error. The OTAs of the cell get input pairs large enough for that, or an offset trim. A 40-sample fixed-seed Monte Carlo of the worst cases (t1c1 and t1c5) holds the 3-sigma error at `Y` under 10 mV.

## 2 Banks and trim

Every bit of both banks is built from 250 kohm rppd units. Bank B's bit 0 is a T network (one unit to a middle node, two in parallel to `VCM`, five on to its switch) and its bit 1 a line of eight units bypassed by 61 fF, because a plain string of 16 or 8 units is an RC line slower than T/a at the largest a. Cf is 3.55 pF fixed plus trim capacitors of 0.32, 0.64 and 1.28 pF under `T[2:0]`, each switched at its `INTO` end. A higher code adds capacitance, so the settling ratio rises with the code.

## 3 Calibration

The settling benches share `benches/settle.inc`. It first runs t1c1 at 1.2 V and 27 C on the same netlist and process corner, finds by bisection the first code whose ratio reaches 0.90 and measures its lower neighbour, and keeps the code nearer 0.90. Where 0.90 lies within a quarter step of the midpoint of the two, both codes are run and the worse figure of each case is printed. The bench then returns to the run's own supply and temperature and runs its cases, and it prints `trim_code` (and `trim_code_other`). For every case it prints `final_dev_mv`, the signed deviation of the final value from its ideal, beside its size `final_err_mv`.
