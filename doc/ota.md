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

The block contains 18 devices (11 sg13_lv_nmos and 7 sg13_lv_pmos), sized as in the params file that the run read (`designs/ota/ota.params.tcl`, sha256 e01cb183271a). Their sizes and connections are given in the following table, W being the total width of all fingers.

| Device | Model | W (um) | L (um) | Fingers | Drain | Gate | Source | Bulk |
|---|---|---|---|---|---|---|---|---|
| M1 | sg13_lv_nmos | 16 | 2 | 8 | F1 | INP | TAIL | VSS |
| M2 | sg13_lv_nmos | 16 | 2 | 8 | F2 | INN | TAIL | VSS |
| M10 | sg13_lv_pmos | 72 | 4 | 12 | F1 | VBP | VDD | VDD |
| M11 | sg13_lv_pmos | 72 | 4 | 12 | F2 | VBP | VDD | VDD |
| M3 | sg13_lv_pmos | 16 | 2 | 4 | X | VCP | F1 | VDD |
| M4 | sg13_lv_pmos | 16 | 2 | 4 | OUT | VCP | F2 | VDD |
| M6 | sg13_lv_nmos | 8 | 2 | 2 | OUT | VCN | N2 | VSS |
| M7 | sg13_lv_nmos | 12 | 6 | 6 | X | X | VSS | VSS |
| M8 | sg13_lv_nmos | 12 | 6 | 6 | N2 | X | VSS | VSS |
| M9 | sg13_lv_nmos | 8 | 2 | 4 | TAIL | IBIAS | VSS | VSS |
| MB1 | sg13_lv_nmos | 2 | 2 | 1 | IBIAS | IBIAS | VSS | VSS |
| MB2 | sg13_lv_nmos | 2 | 2 | 1 | VBP | IBIAS | VSS | VSS |
| MB3 | sg13_lv_pmos | 24 | 4 | 4 | VBP | VBP | VDD | VDD |
| MB4 | sg13_lv_nmos | 2 | 2 | 1 | VCP | IBIAS | VSS | VSS |
| MB5 | sg13_lv_pmos | 1 | 2.74 | 1 | VCP | VCP | VDD | VDD |
| MB6 | sg13_lv_pmos | 24 | 4 | 4 | VCN | VBP | VDD | VDD |
| MB7 | sg13_lv_nmos | 8 | 2 | 2 | VCN | VCN | NB | VSS |
| MB8 | sg13_lv_nmos | 12 | 6 | 6 | NB | NB | VSS | VSS |

## 2 Electrical characteristics

The following table holds every row of the specification with the figures that the sign-off run of 2026-12-25 08:50 UTC measured on the netlist extracted from the layout. Worst is the figure that the run held against the limit, found at the corner, supply and temperature given. Least and greatest span every point of the row, and stretch rows are measured without gating the sign-off.

| Row | Parameter | Limit | Worst | Least | Greatest | Unit | Corner | Supply (V) | Temperature (C) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| `gain` | DC gain, unity-gain loop broken by a probe, 5 pF load | at least 60 | 63.046 | 63.046 | 65.242 | dB | ss | 1.08 | 27 | met |
| `gbw` | Unity loop-gain frequency into 5 pF | at least 2 | 2.3512 | 2.3512 | 2.5817 | MHz | ss | 1.08 | 27 | met |
| `phase_margin` | Phase margin into 5 pF | at least 60 | 75.096 | 75.096 | 76.534 | deg | ff | 1.08 | 27 | met |
| `current` | Total supply current, bias reference included | at most 50 | 24.364 | 21.474 | 24.364 | uA | ff | 1.32 | 27 | met |
| `offset` | Input offset, mean and 3 sigma over 40 mismatch samples at 1.08 V | at least -6, at most 6 | 3.1423 | -3.1324 | 3.1423 | mV | tt (3sigma of 40 samples) | 1.08 | 27 | met |
| `swing` | Output range with gain within 6 dB of its maximum, at 1.08 V | at least 0.7 | 0.31332 | 0.31332 | 0.36906 | V | ss | 1.08 | 27 | missed |
| `gain_temp` | DC gain at -40 C and 85 C | at least 60 | 60.553 | 60.553 | 66.776 | dB | ss | 1.08 | 85 | met (stretch) |
| `swing_temp` | Output swing at -40 C and 85 C, 1.08 V | at least 0.7 | 0.28074 | 0.28074 | 0.40653 | V | ss | 1.08 | 85 | missed (stretch) |
| `area` | Layout bounding box | no limit | 7173.1 | 7173.1 | 7173.1 | um2 | the bounding box of ota | n/a | n/a | measured (stretch) |

The `offset` row is a statistic over 40 mismatch samples. Its two values are the mean minus and plus 3 sigma, so the mean is 0.0049336 mV and 3 sigma is 3.1373 mV. Its worst is the figure that the run reports.

The missed binding row is `swing`, on the run's list of open items (section 5).

## 3 Conditions

The sign-off run of 2026-12-25 08:50 UTC covered the corners below. The model sections are those that the run's decks load, and the supplies and temperatures are those at which its rows were measured.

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

The layout of `ota` measures 109.48 um by 65.52 um, and its bounding box takes 7173.1 um2 as the sign-off run of 2026-12-25 08:50 UTC records it.

The layout is shown below, drawn by KLayout with the kit's layer properties from `build/gds/ota.gds`. It is the GDS that the run read (sha256 cd2bd9139f4e).

![Layout of ota](ota_layout.png)

The kit's DRC and LVS and the extraction of the sign-off run of 2026-12-25 08:50 UTC gave the following results.

| Check | Item | Result | Detail |
|---|---|---|---|
| DRC | `ota` | passed | no violation |
| LVS | `ota` | passed | 18 devices and 6 ports match |
| LVS | `ota/port_order` | passed | as the configuration's ports |
| Extraction | `ota` | passed | 447.6 fF and 0 resistors of wiring in build/signoff/ota/netlists/ota.spice |

The run states what these checks leave out.

- DRC notes that density rules run only on cells with density = true.
- DRC notes that antenna rules are not run.
- Extraction notes that wire resistance is extracted only where parasitics = "rc".

## 5 Sign-off record

The run of `signoff run signoff/ota.toml` ended with the verdict line `SIGNOFF FAIL`.

The report holds no date, so the run is dated by its report file, written 2026-12-25 08:50 UTC. The report holds no commit, so the commit given is that of the work tree when this datasheet was written, 1fd52e3bcb19af36f5ecd4c5dfd408bb7141ec35, with uncommitted changes (dirty). The figures were read from `report.json` and `spec/values.csv` in `build/signoff/ota`.

Each check of the run gave the result in the following table.

| Check | What | Result | Items passed |
|---|---|---|---|
| `lock` | Locked files | passed | 3 of 3 |
| `drc` | DRC | passed | 1 of 1 |
| `lvs` | LVS | passed | 2 of 2 |
| `pex` | Extraction | passed | 1 of 1 |
| `lef` | LEF | passed | 3 of 3 |
| `spec` | Specification | failed | 8 of 10 |
| `rebuilt` | Rebuilt views | passed | 4 of 4 |
| `goals` | Goals | nothing to judge | 0 of 0 |
| `faults` | Planted faults | passed | 3 of 3 |

Each planted fault was applied to a copy of the design, with the result in the following table.

| Fault | Result | How it was caught |
|---|---|---|
| `pair_aabb` | passed | the command exited with 2 and printed 'off centroid' |
| `half_length` | passed | caught by spec:gain: 59.2345 dB (at least 60) at ss vdd=1.08; 9 values from 59.234 to 60.676, 4 outside |
| `pair_quarter_width` | passed | caught by spec:gbw: 1.575272 MHz (at least 2) at ss vdd=1.08; 9 values from 1.5753 to 1.7288, 9 outside |

The run listed the following open items, which stand on the pending list.

| Item | Measured | Reason |
|---|---|---|
| `ota:spec:swing` | 0.3133153 V (at least 0.7) at ss vdd=1.08; 3 values from 0.31332 to 0.36906, 3 outside | out of reach for a single-stage folded cascode at 1.08 V, as the locked table records with three attempts (doc/attempts); best single-stage figure 0.603 V (gain-boosted cascodes, attempt 2); the plain stack gives 0.375 V at tt and 1.08 V after extraction (local sign-off run of 2026-12-25 on the design of c8a4ffa) |

Every check of the configuration was run.

This datasheet is a generated file. `omegm datasheet` wrote it from the run's report and values, and `layout/render.py` drew its picture, so it is rewritten after each sign-off run and never edited by hand.
