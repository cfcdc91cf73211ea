# `ota` Folded-cascode OTA

## 1 Description

`ota` is a single-ended folded-cascode OTA built from the IHP SG13G2 1.2 V devices. An NMOS input pair (M1 and M2, each 16/2 um in 8 fingers) with an NMOS tail folds into PMOS current sources and PMOS cascodes, and a low-voltage NMOS cascode mirror turns the two branches into one output. The block's own bias network mirrors the reference current into the tail, the folding sources and the two cascode bias voltages.

The ports are given in the following table.

| Port | Direction | Use |
|---|---|---|
| `VDD` | supply | Positive supply, 1.08 to 1.32 V |
| `VSS` | supply | Ground |
| `INP` | input | Non-inverting input, common mode 0.6 V |
| `INN` | input | Inverting input, common mode 0.6 V |
| `OUT` | output | Single-ended output |
| `IBIAS` | input | 2 uA reference current, sunk into the block |

The block contains 19 devices (12 sg13_lv_nmos and 7 sg13_lv_pmos), sized as in the params file that the run read (`designs/ota/ota.params.tcl`, sha256 31b189fcda0e). Their sizes and connections are given in the following table, W being the total width of all fingers.

| Device | Model | W (um) | L (um) | Fingers | Drain | Gate | Source | Bulk |
|---|---|---|---|---|---|---|---|---|
| M1 | sg13_lv_nmos | 16 | 2 | 8 | F1 | INP | TAIL | VSS |
| M2 | sg13_lv_nmos | 16 | 2 | 8 | F2 | INN | TAIL | VSS |
| M10 | sg13_lv_pmos | 24 | 4 | 6 | F1 | VBP | VDD | VDD |
| M11 | sg13_lv_pmos | 24 | 4 | 6 | F2 | VBP | VDD | VDD |
| M3 | sg13_lv_pmos | 16 | 2 | 4 | X | VCP | F1 | VDD |
| M4 | sg13_lv_pmos | 16 | 2 | 4 | OUT | VCP | F2 | VDD |
| M5 | sg13_lv_nmos | 8 | 2 | 2 | X | VCN | N1 | VSS |
| M6 | sg13_lv_nmos | 8 | 2 | 2 | OUT | VCN | N2 | VSS |
| M7 | sg13_lv_nmos | 12 | 4 | 6 | N1 | X | VSS | VSS |
| M8 | sg13_lv_nmos | 12 | 4 | 6 | N2 | X | VSS | VSS |
| M9 | sg13_lv_nmos | 8 | 2 | 4 | TAIL | IBIAS | VSS | VSS |
| MB1 | sg13_lv_nmos | 2 | 2 | 1 | IBIAS | IBIAS | VSS | VSS |
| MB2 | sg13_lv_nmos | 2 | 2 | 1 | VBP | IBIAS | VSS | VSS |
| MB3 | sg13_lv_pmos | 8 | 4 | 2 | VBP | VBP | VDD | VDD |
| MB4 | sg13_lv_nmos | 2 | 2 | 1 | VCP | IBIAS | VSS | VSS |
| MB5 | sg13_lv_pmos | 1.19 | 3 | 1 | VCP | VCP | VDD | VDD |
| MB6 | sg13_lv_pmos | 8 | 4 | 2 | VCN | VBP | VDD | VDD |
| MB7 | sg13_lv_nmos | 8 | 2 | 2 | VCN | VCN | NB | VSS |
| MB8 | sg13_lv_nmos | 0.65 | 4 | 1 | NB | VCN | VSS | VSS |

## 2 Electrical characteristics

The following table holds every row of the specification with the figures that the sign-off run of 2026-12-25 00:50 UTC measured on the netlist extracted from the layout. Worst is the figure that the run held against the limit, found at the corner, supply and temperature given. Least and greatest span every point of the row, and stretch rows are measured without gating the sign-off.

| Row | Parameter | Limit | Worst | Least | Greatest | Unit | Corner | Supply (V) | Temperature (C) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| `gain` | DC gain, unity-gain loop broken by a probe, 5 pF load | at least 60 | 62.143 | 62.143 | 63.906 | dB | ss | 1.08 | 27 | met |
| `gbw` | Unity loop-gain frequency into 5 pF | at least 2 | 2.4314 | 2.4314 | 2.6568 | MHz | ss | 1.08 | 27 | met |
| `phase_margin` | Phase margin into 5 pF | at least 60 | 78.533 | 78.533 | 80.284 | deg | ff | 1.08 | 27 | met |
| `current` | Total supply current, bias reference included | at most 50 | 23.862 | 20.931 | 23.862 | uA | ff | 1.32 | 27 | met |
| `offset` | Input offset, mean and 3 sigma over 40 mismatch samples at 1.08 V | at least -6, at most 6 | -3.9878 | -3.9878 | 2.6696 | mV | tt (3sigma of 40 samples) | 1.08 | 27 | met |
| `swing` | Output range with gain within 6 dB of its maximum, at 1.08 V | at least 0.7 | 0.37544 | 0.37544 | 0.37748 | V | tt | 1.08 | 27 | missed |
| `gain_temp` | DC gain at -40 C and 85 C | at least 60 | 59.776 | 59.776 | 65.689 | dB | ss | 1.08 | 85 | missed (stretch) |
| `swing_temp` | Output swing at -40 C and 85 C, 1.08 V | at least 0.7 | 0.27436 | 0.27436 | 0.48628 | V | ss | 1.08 | 85 | missed (stretch) |
| `area` | Layout bounding box | no limit | 3531.9 | 3531.9 | 3531.9 | um2 | the bounding box of ota | n/a | n/a | measured (stretch) |

The `offset` row is a statistic over 40 mismatch samples. Its two values are the mean minus and plus 3 sigma, so the mean is -0.65907 mV and 3 sigma is 3.3287 mV. Its worst is the figure that the run reports.

The missed binding row is `swing`, on the run's list of open items (section 5).

## 3 Conditions

The sign-off run of 2026-12-25 00:50 UTC covered the corners below. The model sections are those that the run's decks load, and the supplies and temperatures are those at which its rows were measured.

| Corner | MOS | rppd | cap_cmim | Supplies (V) | Temperatures (C) |
|---|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | 1.08, 1.2, 1.32 | -40, 27, 85 |
| ss | mos_ss | res_wcs | cap_wcs | 1.08, 1.2, 1.32 | -40, 27, 85 |
| ff | mos_ff | res_bcs | cap_bcs | 1.08, 1.2, 1.32 | -40, 27, 85 |

Each row was measured at the following points.

| Row | Bench | Points | Corners | Supplies (V) | Temperatures (C) |
|---|---|---|---|---|---|
| `gain` | loop | 9 | tt, ss, ff | 1.08, 1.2, 1.32 | 27 |
| `gbw` | loop | 9 | tt, ss, ff | 1.08, 1.2, 1.32 | 27 |
| `phase_margin` | loop | 9 | tt, ss, ff | 1.08, 1.2, 1.32 | 27 |
| `current` | op | 9 | tt, ss, ff | 1.08, 1.2, 1.32 | 27 |
| `offset` | offset | 2 | tt | 1.08 | 27 |
| `swing` | swing | 3 | tt, ss, ff | 1.08 | 27 |
| `gain_temp` | loop | 12 | tt, ss, ff | 1.08, 1.32 | -40, 85 |
| `swing_temp` | swing | 6 | tt, ss, ff | 1.08 | -40, 85 |
| `area` | layout | 1 | the bounding box of ota | n/a | n/a |

Every bench of the run (`loop`, `offset`, `op` and `swing`) loads the output with 5 pF on `OUT`.

The `offset` row ran 40 mismatch samples at tt and 1.08 V with the model sections mos_tt_mismatch, res_typ_mismatch and cap_typ_mismatch, one fixed seed to a sample (seeds 1 to 40).

## 4 Layout

The layout of `ota` measures 56.92 um by 62.05 um, and its bounding box takes 3531.9 um2 as the sign-off run of 2026-12-25 00:50 UTC records it.

The layout is shown below, drawn by KLayout with the kit's layer properties from `build/gds/ota.gds`. It is the GDS that the run read (sha256 2cb4c3d4b386).

![Layout of ota](ota_layout.png)

The kit's DRC and LVS and the extraction of the sign-off run of 2026-12-25 00:50 UTC gave the following results.

| Check | Item | Result | Detail |
|---|---|---|---|
| DRC | `ota` | passed | no violation |
| LVS | `ota` | passed | 19 devices and 6 ports match |
| LVS | `ota/port_order` | passed | as the configuration's ports |
| Extraction | `ota` | passed | 271 fF and 0 resistors of wiring in build/signoff/ota/netlists/ota.spice |

The run states what these checks leave out.

- DRC notes that density rules run only on cells with density = true.
- DRC notes that antenna rules are not run.
- Extraction notes that wire resistance is extracted only where parasitics = "rc".

## 5 Sign-off record

The run of `signoff run signoff/ota.toml` ended with the verdict line `SIGNOFF OPEN`.

The report holds no date, so the run is dated by its report file, written 2026-12-25 00:50 UTC. The report holds no commit, so the commit given is that of the work tree when this datasheet was written, 7bbdfcb4e0c1abe60ae27beac51b2e273ad03062, with no uncommitted change (clean). The figures were read from `report.json` and `spec/values.csv` in `build/signoff/ota`.

Each check of the run gave the result in the following table.

| Check | What | Result | Items passed |
|---|---|---|---|
| `lock` | Locked files | passed | 3 of 3 |
| `drc` | DRC | passed | 1 of 1 |
| `lvs` | LVS | passed | 2 of 2 |
| `pex` | Extraction | passed | 1 of 1 |
| `lef` | LEF | passed | 3 of 3 |
| `spec` | Specification | open | 7 of 8 |
| `rebuilt` | Rebuilt views | passed | 4 of 4 |
| `goals` | Goals | nothing to judge | 0 of 0 |
| `faults` | Planted faults | passed | 3 of 3 |

Each planted fault was applied to a copy of the design, with the result in the following table.

| Fault | Result | How it was caught |
|---|---|---|
| `half_length` | passed | caught by spec:gain: 58.48155 dB (at least 60) at ss vdd=1.08; 9 values from 58.482 to 59.478, 9 outside |
| `pair_quarter_width` | passed | caught by spec:gbw: 1.614725 MHz (at least 2) at ss vdd=1.08; 9 values from 1.6147 to 1.7657, 9 outside |
| `pair_aabb` | passed | the command exited with 2 and printed 'off centroid' |

The run listed the following open items, which stand on the pending list.

| Item | Measured | Reason |
|---|---|---|
| `ota:spec:swing` | 0.3754447 V (at least 0.7) at tt vdd=1.08; 3 values from 0.37544 to 0.37748, 3 outside | 0.375 V at 1.08 V against 0.7 V (design review DR3); attempts 1 (plain, 0.375 V) and 2 (gain-boosted, 0.603 V) are recorded in doc/attempts, the third (two-stage opamp) is not made yet |

Every check of the configuration was run.

This datasheet is a generated file. `omegm datasheet` wrote it from the run's report and values, and `layout/render.py` drew its picture, so it is rewritten after each sign-off run and never edited by hand.
