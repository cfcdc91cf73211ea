# Decay cell design notes

## 1 Offset budget

Random offset is part of the final-value budget. The integrator's offset reaches its output with the noise gain (a + b + 1) / a, which is 4 at t1c1, and the summer adds its own offset with a noise gain of 2, so the 3-sigma offset at `Y` of the worst case is budgeted inside the 10 mV together with the finite-gain error. The OTAs of the cell get input pairs large enough for that, or an offset trim. A 40-sample fixed-seed Monte Carlo of the worst cases (t1c1 and t1c5) holds the 3-sigma error at `Y` under 10 mV.
