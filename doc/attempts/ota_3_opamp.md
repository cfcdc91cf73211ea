# OTA swing, attempt 3: the two-stage amplifier

## 1 Design

The third attempt changes the architecture, as the plan's section on the OTA's swing names it: the two-stage `opamp`, whose folded-cascode first stage drives a class-A common-source output stage with Miller compensation (Cc in cap_cmim, Rz in rppd). The output stage swings within about 0.15 V of each rail, so the swing no longer depends on four stacked devices. `opamp` is sized by `omegm size` from `designs/opamp/targets.tcl` and signed off as a block of its own. Its sizes are given in the following table.

| Device | Role | Size | Current |
|---|---|---|---|
| M1, M2 | input pair | 120/3 um, 16 fingers each | 3 uA each |
| M10, M11 | folding sources | 60/6 um, 6 fingers each | 6 uA each |
| M12 | output device | 25/0.5 um, 5 fingers | 22 uA |
| M13 | output current sink | 22/2 um, 11 fingers | 22 uA |
| Cc | Miller capacitor | 39.8 by 39.8 um, about 2.38 pF | |
| Rz | nulling resistor | 0.5 by 31 um, about 16.1 kohm | |

## 2 Figures on the extracted layout

The figures below are from `signoff run signoff/opamp.toml` at commit e8d4650 (2026-12-25), which passed DRC, LVS, extraction, the LEF, the rebuilt views and the planted fault `half_cc`, and ended `SIGNOFF OPEN` with only the plan's headroom row open.

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain | at least 60 dB | 91.93 dB | ss, 1.08 V |
| gbw | at least 2 MHz | 6.3456 MHz | ss, 1.08 V |
| phase_margin | at least 60 deg | 63.657 deg | ff, 1.08 V |
| current | at most 50 uA | 47.973 uA | ff, 1.32 V |
| offset | within 6 mV | -2.4107 mV | tt, 1.08 V, mean and 3 sigma of 40 samples |
| swing | at least 0.7 V | 0.73766 V | ss, 1.08 V |
| gain_rload | at least 66 dB | 86.765 dB | ss, 1.08 V |

## 3 Result

The two-stage amplifier meets gain and swing at once at every corner, which neither single-stage attempt did (attempt 1: 0.375 V, attempt 2: 0.603 V). The OTA's own swing row therefore stays unmet with the best single-stage figure, 0.603 V of attempt 2 (0.375 V for the signed-off sizing of attempt 1), and the three records stand beside it. The plan gives that row `out_of_reach`, which belongs in the locked specification table and cannot be written by the project; the row stays on `signoff/pending`. `opamp` is the block that meets every row, and the decay cell uses it.
