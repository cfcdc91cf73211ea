# `opamp` Sizing

## 1 Structure

The first stage is a folded cascode. The NMOS pair M1, M2 on the tail M9 folds into the PMOS sources M10, M11 and the PMOS cascodes M3, M4. The mirror has no input cascode: M7 is a diode at `X`, and its output device M8 sits under the NMOS cascode M6. The gate of M6 (`VCN`) is set by MB6, a copy of the folding sources' reference MB3, feeding the diode MB7 (drawn as M6) over the diode MB8 (drawn as M7), so VDS of M8 is VGS(MB8) + VGS(MB7) - VGS(M6). MB5, fed by MB4, sets the gate `VCP` of the PMOS cascodes. The output stage M12, M13 is compensated by Cc in series with Rz.

Two sums fix the stacks at the quiescent point. M11 and M4 share VSG of M12, because O1 lies one VSG of M12 below VDD. M8 and M6 share VDD - VSG of M12, and the copying diodes give M8 VGS of M7 less 60 to 69 mV, because MB7 and MB8 carry 2.4 uA against 3.9 uA in M6 and M7. An input cascode on the mirror would have shared VGS of M7 with M7 itself and left both short of 80 mV at every point.

## 2 Sizes

`omegm size` writes the sizes below from `designs/opamp/targets.tcl` (`make size`). The currents are those of the op bench at tt and 1.2 V.

| Device | Role | W/L (um) | Fingers | Current |
|---|---|---|---|---|
| M1, M2 | input pair | 120/3 | 16 | 3.1 uA |
| M9 | tail | 6/2 | 3 | 6.2 uA |
| M10, M11 | folding sources | 90/6 | 12 | 7.0 uA |
| M3, M4 | PMOS cascodes | 32/1 | 8 | 3.9 uA |
| M6 | NMOS cascode | 24/2 | 6 | 3.9 uA |
| M7, M8 | mirror | 4/8 | 2 | 3.9 uA |
| M12 | output device | 15/0.5 | 3 | 22.4 uA |
| M13 | output sink | 22/2 | 11 | 22.4 uA |
| MB1, MB2 | reference, VBP | 2/2 | 1 | 2.0, 2.4 uA |
| MB3, MB6 | VBP diode, VCN source | 30/6 | 4 | 2.4 uA |
| MB4, MB5 | VCP source and diode | 2/4, 0.3/1.15 | 1 | 1.3 uA |
| MB7, MB8 | VCN diodes | 24/2, 4/8 | 6, 2 | 2.4 uA |
| Cc | Miller capacitor | 39.7 by 39.7 | | 2.36 pF |
| Rz | nulling resistor | 0.5 by 31.2 | | 16.2 kohm |

Every mirror device uses the finger width of its reference, and its ratio is set by the finger count. The sizer sweeps the output and sink fingers, the folding and pair currents and the Miller capacitor, bisects the length of MB5 until the least margins of the folding sources and of the PMOS cascodes over the corners are equal, and keeps the point of least current, then of largest phase margin, that meets every target at every point.

## 3 Where the volts go at 1.2 V

The sizer solves the quiescent point of the follower at 0.6 V at each corner on the device tables of the two finger widths around each device's own finger, with VSB blended in the square root of 0.8 V + VSB. The table below gives, for each stack, VDS, VDSAT and their difference from the op bench in ngspice at 27 C (`checker/margin.py` at 1.2 V), with the sizer's margin in brackets. The run on the extracted netlist of the sign-off below gave the same figures within 0.1 mV, because the quiescent point carries no wiring.

| Stack | Device | tt | ss | ff |
|---|---|---|---|---|
| VDD to O1, VSG of M12 | sum | 491 mV | 537 mV | 443 mV |
| | M11 | 253 - 141 = 112 (110) | 267 - 141 = 126 (124) | 236 - 141 = 95 (93) |
| | M4 | 238 - 116 = 122 (124) | 270 - 116 = 154 (157) | 207 - 117 = 90 (92) |
| VDD to X, VDD - VGS of M7 | sum | 786 mV | 753 mV | 819 mV |
| | M10 | 254 - 141 = 113 (111) | 267 - 141 = 126 (125) | 237 - 141 = 96 (94) |
| | M3 | 532 - 116 = 416 (418) | 486 - 116 = 370 (372) | 582 - 116 = 465 (467) |
| O1 to VSS, VDD - VSG of M12 | sum | 709 mV | 663 mV | 757 mV |
| | M6 | 360 - 115 = 245 (244) | 285 - 115 = 170 (170) | 436 - 115 = 322 (321) |
| | M8 | 349 - 211 = 138 (138) | 378 - 211 = 167 (167) | 321 - 212 = 109 (110) |
| pair and tail, F1 to VSS | M1 | 533 - 109 = 424 | 552 - 109 = 444 | 519 - 109 = 410 |
| | M9 | 413 - 146 = 267 | 381 - 146 = 234 | 444 - 146 = 298 |
| output stage | M12 | 601 - 164 = 437 | 601 - 163 = 437 | 600 - 164 = 437 |
| | M13 | 600 - 146 = 453 | 599 - 146 = 453 | 600 - 146 = 453 |
| bias network | MB2, MB4, MB6 | 621, 383, 450 | 576, 319, 376 | 668, 453, 522 |

The PMOS output stack is the binding one. At ff VSG of M12 falls to 443 mV, of which the two VDSATs take 257 mV, so 185 mV are left to split, and MB5 splits them 95 to 90 mV. VSD of the folding sources follows VCP and VSG of the cascodes, which track each other, so it stays within 236 to 267 mV at every corner while M4 takes the spread of VSG of M12. At ss the NMOS output stack is the tightest: VSG of M12 rises to 537 mV and leaves 663 mV, of which M8 takes 378 mV, so M6 keeps 170 mV. The output device was narrowed from 25/0.5 um to 15/0.5 um to raise VSG of M12, and the folding sources were widened from 60/6 um to 90/6 um and the cascodes moved from 16/2 um to 32/1 um to lower their VDSATs.

At 1.08 V the least margins are 110.8 mV at tt (M11), 55.1 mV at ss (M6, whose stack loses the 120 mV of supply) and 93.8 mV at ff (M11). The PMOS cascodes keep at least 94.2 mV (M4 at ff), so they stay in saturation at every corner.

## 4 Figures

The local sign-off run of 2026-12-25 (`signoff run signoff/opamp.toml`, the layout of this sizing with the folding sources at 7.5 um fingers) measured the figures below on the extracted netlist at the nine points. DRC, LVS, the views, the headroom row (measured by `omegm margin` on the extracted netlist) and the faults `half_cc` and `double_cc` passed.

| Row | Limit | Worst | Where | Earlier sizing |
|---|---|---|---|---|
| gain | at least 60 dB | 93.45 dB | ff, 1.08 V | 91.93 dB |
| gbw | at least 2 MHz | 6.282 MHz | tt, 1.08 V | 6.346 MHz |
| gbw_floor | at least 6 MHz | 6.282 MHz | tt, 1.08 V | not a row |
| phase_margin | at least 60 deg | 63.99 deg | ff, 1.08 V | 63.66 deg |
| current | at most 50 uA | 48.40 uA | ff, 1.32 V | 47.97 uA |
| offset | within 6 mV | -2.217 mV (mean -0.49 mV, 3 sigma 1.73 mV) | tt, 1.08 V, 40 samples | -2.411 mV |
| swing | at least 0.7 V | 0.745 V | ff, 1.08 V | 0.738 V |
| gain_rload | at least 66 dB | 88.36 dB | ff, 1.08 V | 86.77 dB |
| headroom | at least 80 mV | 90.18 mV | ff, 1.2 V (M4) | 30.5 mV |
| settling (stretch) | no limit | 155 to 302 ns | ss, 1.32 V longest | |
| area (stretch) | no limit | 17088 um2 | | 11301 um2 |

On the schematic with 50 fF on each folding node and 20 fF on X and O1, the loop bench gave GBW 6.41 to 6.77 MHz and a phase margin of at least 65.7 degrees (ff, 1.08 V); without that wiring GBW was 6.47 to 6.83 MHz and the phase margin at least 67.6 degrees (`signoff sim` of the loop bench with `--schematic` at the nine points, outside CI). The extracted GBW is therefore about 4 % below the schematic, and the floor holds with 4.7 % to spare.

## 5 Prediction

`make predict` compares the sizer's figures at tt and 1.2 V with ngspice. Gain reads 0.91 of ngspice, GBW 1.08 (the poles' crossing against the plain loop bench), current 1.003 and the pair sigma 1.03. VDS of every stacked device lies within 3.2 mV of ngspice (M2 the worst) and VDSAT within 0.4 mV (M10). Against the loop bench with wiring the poles' crossing reads GBW about 10 % and phase margin about 2 degrees high, which the targets carry.

## 6 Cost

The margin was bought with area and a little GBW. The gates take 2496 um2 against 1979 um2 (26 % more, mostly the folding sources, MB3 and MB6 and the 4/8 um mirror and its copy), and the layout 17088 um2 against 11301 um2 (51 % more, with a well tie row for the taller PMOS rows and the folding sources at 7.5 um fingers, because the kit bounds a finger at 10 um and a matched pair needs an even count a side). The extracted GBW floor fell from 6.35 to 6.28 MHz, the current rose by 0.4 uA at ff and 1.32 V, and the phase margin stayed at 64.0 degrees (local sign-off run of 2026-12-25 on the merged amplifiers). The copying diodes leave VDS of M8 60 to 69 mV below VDS of M7, which adds a systematic offset to the mean of -0.52 mV over the 40 samples. The 3-sigma offset of 1.35 mV in the first run (1.73 mV in the run with the folding sources at 7.5 um fingers, whose 40 samples draw other numbers) is about the decay cell's 1.5 mV budget. At ff and 85 C the swing falls to 0.695 V against 0.705 V before (the stretch row `swing_temp`).
