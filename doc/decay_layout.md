# `decay` Layout

## 1 Floor plan

The layout is written by `designs/decay/layout/decay.tcl` from `designs/decay/decay.params.tcl`, so a changed sizing gives a new layout without hand edits. The 96 rppd units (w 0.5 um, l 492.04 um) stand upright in one row at a pitch of 0.98 um, with a grounded dummy at both ends. The bank bits and R0 (the units of `U`) share the left part of the row, where every group is split into pairs at slots mirrored about that part's middle and spread evenly over both halves, interleaved with the other groups. The 32 units of the summer stand apart at the right end of the row, behind a third dummy, in a block of their own where `RSI` runs outermost and `RSF` inside it, both mirrored about the block's middle. Bank B's T network and its shunt units belong to bit B[0] and sit with it.

The units meet in two horizontal channels, one under and one over the row. Each net of a channel has a Metal2 track, and a grounded Metal2 shield runs between every two rows of tracks, tied to the dummies' risers. Neighbouring units of one chain are joined by Metal1 straps at their ends, which keeps most of the summer's nodes out of the channels. The switch nodes leave the lower channel on Metal4 lines, with grounded Metal4 shields between them, and reach the switch block at the row's lower right.

The switch block is built from the tiler's rows (`layout/tiler.tcl`): the bank switches' NMOS, the trim switches and word inverters, and the bank switches' PMOS. The input switches (bank B) stand at one end of their rows, and their columns stand apart from those of the virtual ground's side, because an input switch that is off carries the input's step to its drain. Over the switch block lie a feed bus, the fixed Cf and its three trim capacitors side by side, the integrator's bus and the integrator, so that `VG` runs from the switch block's column through the bus to the capacitors' top plates and the integrator's input only. Bank B's line bypass `CB1` stands beside the switch block on the input's and B[1]'s lines. The summer, its bus and its two bypass capacitors occupy the column's top. Both amplifiers are placed from `build/mag/opamp.mag` as built; their box and their port labels are read at run time, and each pin leaves the amplifier on Metal5 where Magic finds no Metal4 or Metal5 of the amplifier in the way. A substrate guard ring encloses the cell.

![Layout of decay](decay_layout.png)

The picture is drawn by `layout/render.py` from `build/gds/decay.gds` of commit 213e441, with the margin-holding amplifiers, which are 202.6 um wide against the 126 um of the first layout. The column beside the row is partly empty between the two amplifiers.

## 2 Matched groups

Every bank bit is matched against R0, and the summer's input units against its feedback units. `layout/centroid.py` finds the units in the GDS by the nets at their ends and holds each pair of centroids within one grid step (5 nm), or within the bound that a group's line states. The groups and the differences that `make centroid` measured on the GDS of commit 213e441 are given in the following table; the run on the GDS of commit c185e61 gave the same figures.

| Group | Units | Against | Difference in x | Difference in y | Bound |
|---|---|---|---|---|---|
| A0 | 16 | R0 (8) | 0 | 0 | 5 nm |
| A1 | 8 | R0 | 0 | 0 | 5 nm |
| A2 | 4 | R0 | 0 | 0 | 5 nm |
| A3 | 2 | R0 | 0 | 0 | 5 nm |
| A4 | 1 | R0 | -0.490 um | 0 | 0.490 um, stated |
| A5 | 2 | R0 | 0 | 0 | 5 nm |
| B0 | 8 | R0 | 0 | 0 | 5 nm |
| B1 | 8 | R0 | 0 | 0 | 5 nm |
| B2 | 4 | R0 | 0 | 0 | 5 nm |
| B3 | 2 | R0 | 0 | 0 | 5 nm |
| B4 | 1 | R0 | +0.490 um | 0 | 0.490 um, stated |
| `RSI` | 16 | `RSF` (16) | 0 | 0 | 5 nm |

A bit of one unit cannot share R0's centroid in a row whose middle falls between two slots, so A4 and B4 take the two slots beside the middle and miss R0's centroid by half a pitch each. The groups file states that offset for these two groups only.

## 3 Area

The areas of the cell and of its unit row are given in the following table. The cell's box was measured on the GDS of commit 213e441 with the margin-holding amplifiers; the unit row's figures were measured on the GDS of commit c185e61 and were not measured again.

| Part | Size | Area |
|---|---|---|
| Cell, guard ring included | 316.3 x 524.3 um | 165,847 um2 |
| Unit row, 96 units and 3 dummies with their heads | 96.5 x 492.9 um | 47,585 um2 |
| Unit row with both channels | 96.5 x 520.6 um | 50,263 um2 |

The unit row takes 3.4 % more than the 46,000 um2 of resistors that the plan estimates, and 9.3 % more with its channels. The cell is 3.6 times that estimate, because the amplifiers are 202.6 um wide and the row is 493 um tall, and the column beside the row stays partly empty. On the first layout, with amplifiers 126 um wide, the cell measured 240.6 x 524.2 um (126,162 um2).

## 4 Results after extraction

The rows of the specification after extraction, from the local sign-off run `taskset -c 0,1 signoff run signoff/decay.toml` on commit 213e441 (the extracted netlist with its parallel fingers merged, section 6), are given in the following table beside the schematic figures of the local sign-off run of 2026-12-25 with the same margin-holding amplifiers. Every row is met; that run's verdict was FAIL only because the seven rows were still listed in `signoff/pending`, and signoff requires a row to leave that list once nothing fails under it.

| Row | Limit | Schematic | After extraction | Point after extraction |
|---|---|---|---|---|
| `final_error` | at most 10 mV | 0.586 mV | 0.568 mV | tt, 1.32 V |
| `settling` | 0.7 to 1.3 | 0.828 to 1.041 | 0.828 to 0.981 | tt, 1.32 V and ss, 1.08 V |
| `ripple` | at most 1 mV | 0.0167 mV | 0.0146 mV | ff, 1.08 V |
| `final_error_mc` | -10 to 10 mV | -6.00 to 7.21 mV | -6.07 to 6.73 mV | tt, 1.08 V, 40 samples |
| `range_settling` | 0.7 to 1.3 | 0.833 to 1.146 | 0.726 to 1.073 | w63x1 at tt, 1.32 V and w63x31 at tt, 1.08 V |
| `range_final_error` | at most 10 mV | 1.408 mV | 1.260 mV | ff, 1.32 V |
| `range_ripple` | at most 1 mV | 0.0276 mV | 0.0258 mV | ss, 1.08 V |

The stretch rows after extraction: `final_error_corners` 0.618 mV (ff, 1.32 V) against 10 mV, met; `settling_tight` 0.829 to 0.940 at tt against 0.9 to 1.1, missed, as on the schematic; `current` 91.2 to 95.9 uA; `area` 165,847 um2.

The calibration chose codes 2 and 3 at tt (t1c1 at 0.860 and 0.920, within a quarter step of their midpoint, so both run), 0 at ss (0.884) and 6 at ff (0.899), against 3, 0 and 1, and 6 and 7 on the schematic. The planted fault `half_cf`, built with its layout, failed `spec:settling` at 0.445 (ff, 1.32 V). DRC found no error in the kit's deck, LVS matched 209 devices and 23 ports, and the LEF held 23 pins over the layout's 316.26 by 524.24 um.

The first layout's extraction, with the amplifiers of 126 um (local run on commit c185e61), added 176 fF to `VG`, of which 5.7 fF couple it to `INTO` in parallel with Cf, 303 fF to `INTO` and 132 fF to the summing node `SN` (cases netlist at tt and 1.2 V). These were not measured again on the present layout.

## 5 Coupling into the high-impedance lines

The range words with a large a and only the low bits of B set move the output by 1 to 5 mV, so their 5 % band is 0.08 to 0.25 mV wide, and the first layout (commit 1d8b58e) missed `range_settling` at up to 3.76. Two couplings caused it, and both were traced on the extracted netlist by removing or grounding groups of its capacitors.

1. The summer's 4 Mohm lines sat in the interleaved row beside lines that step with the input, with about 1.5 fF to the input on several of their nodes. The charge drained through the summer's resistors and left a tail of several us at `Y`. The summer's block of its own, the straps and the channel shields removed the tail.
2. The drains of the input switches that are off step with the input, and 79 fF coupled them to the virtual ground's side, 45 fF of it to `VG` and the bank A switch nodes. This fed the step forward, and w63x1 settled at 0.63 to 0.68, too fast. The Metal4 shields, the input switches at one end of their rows and the gap before their columns lowered the coupling to 56 fF and the part on `VG` and the bank A switch nodes to 24 fF, more than half of which lies between the drains and sources of the input switches' own fingers. The word then settled at 0.728 to 0.79.

## 6 Sign-off time

Magic extracts every finger of a multi-finger device as a transistor of its own, so the first layout's extracted cell held 494 transistors where the schematic holds 83 multi-finger instances, and its sign-off ran 64.3 minutes on 2 cores (local run on commit c185e61: 51.3 minutes of rows and 13.1 minutes for the fault). `omegm merge` now joins the parallel fingers of the extracted netlist into one device with `m`, as LVS does, before simulation: it merged 528 MOS fingers into 103 devices (`make build/merged/decay.spice`, about 5 s). The extracted wiring stays as Magic wrote it.

With the merged netlist the decay sign-off ran 11.6 minutes on 2 cores (local run on commit 213e441, `taskset -c 0,1`): 9.3 minutes of rows and 2.3 minutes for the fault, against the 14 minutes of the plan's CI budget. `.ci/run` prints the decay sign-off's minutes after extraction beside that budget. The project's configuration sets KLU for the decay cell's simulations, because Magic leaves every rppd body as a node without a DC path, and the default solver took 2.6 times as long with those nodes on the first layout. The locked table's stretch rows `current` and `settling_tight`, which carry no supply list, add three `cases` runs at the corners' own 1.2 V.

## 7 Open points

- `range_settling` holds with 0.026 of margin at its lower bound (w63x1 at tt, 1.32 V).
- Magic's extraction leaves each rppd body floating, so the coupling between the bodies of neighbouring units, about 12 fF for each pair in the extracted capacitances, does not reach the simulated netlist. In the bank part of the row a unit of bank A stands beside a unit of bank B, so the silicon will see coupling from the input into the integrator's lines that no run has measured.
- The column beside the row is partly empty between the two amplifiers; the cell's area could shrink by placing the capacitors and the switch block there, which no run has tried.
