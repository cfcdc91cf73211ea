# `ota` Sizing

## 1 Structure

The OTA is the folded-cascode stage of `opamp` without the output stage: the NMOS pair M1, M2 on the tail M9, the PMOS folding sources M10, M11, the PMOS cascodes M3, M4, the mirror diode M7 at `X` and the mirror output M8 under the NMOS cascode M6, which drives `OUT`. The gate of M6 is set by MB6 feeding the diode MB7 (drawn as M6) over the diode MB8 (drawn as M7), so VDS of M8 follows VGS of M7. MB5, fed by MB4, sets the gate of the PMOS cascodes. The mirror's former input cascode M5 shared VGS of M7 with M7 itself and sat 53 to 104 mV below its VDSAT, and the former bias device MB8 ran in triode by design; both are gone.

In the follower the output sits at 0.6 V, so M11 and M4 share VDD - 0.6 V and M8 and M6 share 0.6 V, at every supply.

## 2 Sizes

`omegm size` writes the sizes below from `designs/ota/targets.tcl` (`make size`). The currents are those of the op bench at tt and 1.2 V.

| Device | Role | W/L (um) | Fingers | Current |
|---|---|---|---|---|
| M1, M2 | input pair | 16/2 | 8 | 4.0 uA |
| M9 | tail | 8/2 | 4 | 8.0 uA |
| M10, M11 | folding sources | 72/4 | 12 | 7.0 uA |
| M3, M4 | PMOS cascodes | 16/2 | 4 | 3.0 uA |
| M6 | NMOS cascode | 8/2 | 2 | 3.0 uA |
| M7, M8 | mirror | 12/6 | 6 | 3.0 uA |
| MB1, MB2, MB4 | reference, VBP and VCP sources | 2/2 | 1 | 2.0, 2.4, 2.2 uA |
| MB3, MB6 | VBP diode, VCN source | 24/4 | 4 | 2.4 uA |
| MB5 | VCP diode | 1/2.74 | 1 | 2.2 uA |
| MB7, MB8 | VCN diodes | 8/2, 12/6 | 2, 6 | 2.4 uA |

The sizer sweeps the mirror's fingers and length, the NMOS cascode's length and the folding sources' VSD at tt and 1.2 V, for which it bisects the length of MB5. It keeps the widest swing among the points that meet gain, GBW, phase margin, current, offset, a margin of 90 mV at 1.2 V at every corner, and the two planted faults' predictions (gain with halved lengths, GBW with a quarter pair). The folding sources moved from 24/4 um to 72/4 um (12 fingers of 6 um, because the kit bounds a finger at 10 um and a matched pair needs an even count a side) to lower their VDSAT from 176 to 136 mV. The mirror moved from 12/4 um to 12/6 um: at 4 um with two fingers a side it held every margin but lost 3.7 dB at 85 C and gave 59.6 dB at ff, 85 C and 1.08 V, and at 8 um the half-length copy kept 60.2 dB, so the fault would have passed. The gain and half-length targets were set so that the sizer takes the 6 um mirror.

## 3 Where the volts go at 1.2 V

The table below gives VDS, VDSAT and their difference from the op bench in ngspice at 27 C (`checker/margin.py` at 1.2 V), with the sizer's margin in brackets. The run on the extracted netlist of the sign-off below gave the same figures within 0.1 mV.

| Stack | Device | tt | ss | ff |
|---|---|---|---|---|
| VDD to OUT | M11 | 241 - 136 = 105 (104) | 240 - 136 = 104 (103) | 240 - 136 = 104 (103) |
| | M4 | 359 - 136 = 223 (224) | 360 - 135 = 224 (225) | 360 - 136 = 224 (225) |
| VDD to X, VDD - VGS of M7 | M10 | 241 - 136 = 105 (105) | 240 - 136 = 104 (104) | 241 - 136 = 105 (104) |
| | M3 | 676 - 135 = 541 (541) | 642 - 135 = 507 (508) | 710 - 135 = 574 (575) |
| OUT to VSS, 0.6 V | M6 | 340 - 124 = 215 (215) | 308 - 124 = 184 (184) | 370 - 124 = 246 (246) |
| | M8 | 261 - 139 = 122 (121) | 292 - 139 = 153 (153) | 230 - 139 = 91 (90) |
| pair and tail | M1 | 636 - 117 = 519 | 673 - 116 = 557 | 602 - 118 = 484 |
| | M9 | 323 - 146 = 176 | 286 - 146 = 140 | 358 - 146 = 212 |
| bias network | MB2, MB4, MB6 | 633, 353, 515 | 587, 308, 439 | 680, 402, 588 |

The NMOS stack is the binding one at ff: the mirror runs in weak inversion at 3.0 uA, so VGS of M7 falls to 249 mV at ff while its VDSAT stays at 139 mV, and the copying diodes give M8 VGS of M7 less 19 mV (they carry 2.4 uA against 3.0 uA), which leaves it 91 mV. At ss VGS of M7 rises to 317 mV and M6 keeps 184 mV of the 0.6 V. VSD of the folding sources stays at 240 mV at every corner, because VCP and VSG of the cascodes track each other, and M4 takes the rest of VDD - 0.6 V. At 1.08 V M4 loses 120 mV of supply and keeps at least 108.9 mV; the least margins there are 102.1 mV at tt, 101.2 mV at ss (M11) and 92.8 mV at ff (M8).

## 4 Figures

The local sign-off run of 2026-12-25 (`signoff run signoff/ota.toml`, the layout of this sizing with the folding sources at 6 um fingers) measured the figures below on the extracted netlist. It ended `SIGNOFF OPEN` with DRC, LVS, the views and the three planted faults passing (`pair_quarter_width` failed GBW, `half_length` failed gain, `pair_aabb` failed the centroid check), and only the swing row open.

| Row | Limit | Worst | Where | Earlier sizing |
|---|---|---|---|---|
| gain | at least 60 dB | 63.05 dB | ss, 1.08 V | 62.14 dB |
| gain_ff_hot | at least 60 dB | 60.80 dB | ff, 85 C, 1.08 V | 60.32 dB |
| gbw | at least 2 MHz | 2.351 MHz | ss, 1.08 V | 2.431 MHz |
| phase_margin | at least 60 deg | 75.1 deg | ff, 1.08 V | 78.5 deg |
| current | at most 50 uA | 24.36 uA | ff, 1.32 V | 23.86 uA |
| offset | within 6 mV | 3.14 mV (mean 0.00 mV, 3 sigma 3.14 mV) | tt, 1.08 V, 40 samples | -3.99 mV |
| headroom | at least 80 mV | 90.87 mV | ff, 1.2 V (M8) | -104.2 mV |
| swing | at least 0.7 V | 0.313 V (missed, listed) | ss, 1.08 V | 0.375 V |
| gain_temp (stretch) | at least 60 dB | 60.55 dB (met) | ss, 85 C, 1.08 V | 59.78 dB (missed) |
| area (stretch) | no limit | 7173 um2 | | 3532 um2 |

On the schematic (1.08 and 1.2 V) the half-length copy fell to 59.24 dB at ss and 1.08 V, and the quarter-width copy reached at most 1.74 MHz (ff, 1.2 V).

## 5 Prediction

`make predict` compares the sizer's figures at tt and 1.2 V with ngspice. Gain reads 0.92 of ngspice, GBW 1.13, current 1.003 and the pair sigma 1.03. VDS of every stacked device lies within 1.2 mV of ngspice (MB2 the worst) and VDSAT within 0.3 mV (M8).

## 6 Cost

The margin was bought with area, swing and a little GBW. The gates take 1175 um2 against 562 um2 and the layout 7173 um2 against 3532 um2, mostly for the folding sources, MB3 and MB6 and the longer mirror with its copy MB8. GBW fell by 3 % and the phase margin by 3 degrees, the current rose by 0.5 uA, and the swing at 1.08 V fell from 0.375 V to 0.313 V at its worst corner, because VDS of the mirror's output device M8 now follows VGS of M7 (230 to 292 mV) instead of a chosen 0.24 V. The swing row was already missed and stays on `signoff/pending` with the three attempts of `doc/attempts/`.
