# OTA swing, attempt 2: gain-boosted cascodes

## 1 Design

The second attempt keeps the signal path of attempt 1 and replaces the fixed bias of every cascode with a booster. The params are `designs/ota/attempts/ota_boosted.params.tcl`. Each booster of an NMOS cascode is a PMOS source follower from the cascode's source node into an NMOS common-source stage that drives the cascode's gate. Each booster of a PMOS cascode is the mirror image, an NMOS follower into a PMOS common-source stage. The regulated level is the difference of the two gate-source voltages, so the bottom devices can run near or below their knees while the boosted cascodes keep the output resistance. The VCN and VCP bias branches are removed.

The booster devices are given in the following table.

| Device | Role | W/L (um) | Current |
|---|---|---|---|
| MS5, MS6 | PMOS follower on N1, N2 | 4/1 | 1 uA from VBP |
| MX5, MX6 | NMOS common source driving M5, M6 | 0.4/8 | 1 uA from VBP |
| MS3, MS4 | NMOS follower on F1, F2 | 2/1 | 2 uA from IBIAS |
| MZ3, MZ4 | PMOS common source driving M3, M4 | 4/2 | 2 uA from IBIAS |

## 2 Search on the schematic

The booster sizes came from a schematic sweep of the followers and the common-source devices with the project's loop, op and swing benches at tt, ss and ff.

- Boosting the NMOS cascodes alone with plain common-source stages raised the gain to 71 dB but left the swing at 0.25 to 0.34 V. The window is relative to the peak gain, and the PMOS side still rolled off as before.
- Boosting both sides with higher regulated levels gave 86 to 90 dB and 0.44 to 0.49 V.
- Lowering the regulated levels to about 0.15 V reached 0.718, 0.738 and 0.731 V at ss, tt and ff at 1.08 V (MX 0.6/8, MZ 12/2). At 1.2 and 1.32 V that point lost its phase margin (43 to 59 degrees) and its gain. At ff and 1.32 V the regulated VSD of the folding sources fell to 0.07 V and the folding current collapsed, because the level is a PMOS VSG less an NMOS VGS and does not track the supply.
- The sizes above are the widest window that held every row at all nine points on the schematic.

## 3 Figures on the extracted layout

The figures below are from `signoff run signoff/ota.toml --only drc,lvs,pex,spec` on a clone of commit 4e2bd4b with `designs/ota/attempts/ota_boosted.params.tcl` copied over `designs/ota/ota.params.tcl` and the netlist and layout rebuilt (`make build/netlist/ota.spice build/gds/ota.gds`). DRC and LVS passed, and the layout measures 61.94 by 69.97 um.

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain | at least 60 dB | 62.487 dB | ff, 1.32 V |
| gbw | at least 2 MHz | 2.5759 MHz | ss, 1.08 V |
| phase_margin | at least 60 deg | 66.294 deg | ff, 1.32 V |
| current | at most 50 uA | 31.352 uA | ff, 1.32 V |
| offset | within 6 mV | 4.8019 mV | tt, 1.08 V, mean and 3 sigma of 40 samples |
| swing | at least 0.7 V | 0.60301 V | ss, 1.08 V (0.64949 V at best) |
| gain_temp (stretch) | at least 60 dB | 50.066 dB | ff, -40 C, 1.32 V |
| gain_ff_hot | at least 60 dB | 74.247 dB | ff, 85 C, 1.08 V |

## 4 Result

The attempt widens the window from 0.375 V to 0.603 V but misses 0.7 V, and its gain depends strongly on temperature and supply (50.1 dB at ff, -40 C and 1.32 V). Reaching 0.7 V at every point needs regulated levels that track the supply, for example boosters referenced to replica stacks, which is a larger design than the block's budget allows. The third attempt changes the architecture to the two-stage `opamp`.
