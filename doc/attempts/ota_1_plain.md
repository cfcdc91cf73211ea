# OTA swing, attempt 1: plain folded cascode at the sweep's best point

## 1 Design

The first attempt is the plain folded cascode of `ota` at the point that `omegm size` picks from `designs/ota/targets.tcl`. The sweep covers the pair current, the folding-source fingers, the pair's finger width, the mirror's fingers, finger width and length, the NMOS cascode length and the quiescent VDS of the mirror and of the folding sources. Of the points that meet every other target, it keeps the one with the widest predicted swing at 1.08 V over tt, ss and ff. The chosen point is given in the following table.

| Device | Role | W/L (um) | Fingers | Current |
|---|---|---|---|---|
| M1, M2 | input pair | 16/2 | 8 each | 4 uA each |
| M10, M11 | folding sources | 24/4 | 6 each | 6 uA each |
| M3, M4 | PMOS cascodes | 16/2 | 4 each | 2 uA each |
| M5, M6 | NMOS cascodes | 8/2 | 2 each | 2 uA each |
| M7, M8 | NMOS mirror | 12/4 | 6 each | 2 uA each |

The bias network sets VDS of M8 to 0.22 V and VSD of M11 to 0.26 V, the values of the chosen point. The sizer predicts a swing of 0.340 V at 1.08 V.

## 2 Figures on the extracted layout

The figures below are those of the CI run of `signoff run signoff/ota.toml` on a clean clone of commit 7bbdfcb (2026-12-25, 2 cores), with the two-pass swing bench. That run ended `SIGNOFF OPEN`, with DRC, LVS, extraction, the rebuilt views and all three planted faults passing.

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain | at least 60 dB | 62.143 dB | ss, 1.08 V |
| gbw | at least 2 MHz | 2.4314 MHz | ss, 1.08 V |
| phase_margin | at least 60 deg | 78.533 deg | ff, 1.08 V |
| current | at most 50 uA | 23.862 uA | ff, 1.32 V |
| offset | within 6 mV | -3.9878 mV | tt, 1.08 V, mean and 3 sigma of 40 samples |
| swing | at least 0.7 V | 0.37544 V | tt, 1.08 V (0.37748 V at best) |
| gain_ff_hot | at least 60 dB | 60.321 dB | ff, 85 C, 1.08 V |

## 3 Result

The attempt misses the swing row by 0.32 V while meeting every other row. The window closes where the cascodes come near their knees. On the schematic at ss and 1.08 V (the swing bench with its window ends printed), the gain stays within 6 dB of its 62.5 dB peak from 0.334 V to 0.709 V, and four stacked devices with the 80 mV margin held on the output stack leave no more. Sizing for a wider window costs gain, which the hot crossing (ff, 85 C, 1.08 V) needs, and the gain row is not traded for swing.
