# Coefficient store design notes

## 1 Outputs

The store presents both coefficients of a set at once, because the decay cell needs `A[5:0]` and `B[4:0]` static for a whole solve. It has two static output latches. A read of an even row loads `QA[7:0]` and a read of an odd row loads `QB[7:0]`, and neither latch changes on a read of the other parity. `QA[5:0]` drives the decay cell's `A` and `QB[4:0]` its `B`. The pattern bench reads a coefficient pair and checks both latches after the read phase has ended.

## 2 Read sensing

An unselected cell that holds a 1 pulls the read bitline up as a source follower while a selected cell discharges it. The sense threshold is therefore set above the bitline level reached by a 1 drooped to its retention trip point against seven fresh 1s in the same column, with margin below the level of a stored 0. The pattern bench adds this read, with the storage nodes of the column preset, besides its corner words.

The comparator's inputs kick both `RBL` and `REF` down when its clock rises, and the decision rests on the two kicks being alike. `REF` carries 150 fF of cap_cmim, and in the pattern at tt and 1.2 V it fell by about 90 mV within 0.2 ns at a clock edge. With about 600 fF on `REF` (a 20 um square, local sign-off run of 2026-12-25 on commit d303db1) `REF` stayed still while `RBL` was kicked, and every bit of a 0x00 read after 0xFF came out as a 1 at ff and 1.08 V (24 errors) although `RBL` stood 187 mV above `REF` at the clock. The 150 fF is therefore kept, and the sense stage now keeps the kick off the shared `REF`, as follows.

When the comparator clock rises, the gate charge of the input devices pulls both inputs down. With every comparator on the shared `REF` (150 fF for eight comparators) and inputs of 2/0.26 um, that kick on `REF` matched the kick on a bitline of about 15 fF only by chance. Reads of 0x00 after 0xFF then failed with about 600 fF on `REF` at ff and 1.08 V, and at ss, -40 C and 1.32 V with a relative tolerance of 0.003, and several pattern runs stopped on a time step too small at `REF`. Each comparator therefore takes `REF` through its own rppd of 0.5 by 300 um (about 150 kohm at typ) onto a local cap_cmim of 2.8 by 2.8 um (about 12 fF, which is the bench's 10 fF on a bitline and an estimate of the drains on it), and the input devices are 0.5/0.26 um, which cuts their gate charge by a factor of four. The rppd and the local capacitor give a time constant of about 2 ns, which is long against the decision and short against the 50 ns cycle.

The pattern runs of the following table were made on 2026-12-25 on branch kb with the committed `benches/pattern.sp` under the header that signoff writes (ss with wcs passives, ff with bcs passives, one thread each). Every run ended without a stop, and `pattern_figures.tcl` counted no errors.

| Corner | Passives | Temperature | VDD | Relative tolerance | errors | read_margin_mv |
|---|---|---|---|---|---|---|
| tt | typ | 27 C | 1.08 V | 0.001 (default) | 0 | 202.8 |
| ss | wcs | 27 C | 1.08 V | 0.001 (default) | 0 | 203.3 |
| ff | bcs | 27 C | 1.08 V | 0.001 (default) | 0 | 203.3 |
| tt | typ | 27 C | 1.2 V | 0.001 (default) | 0 | 222.8 |
| ss | wcs | 27 C | 1.2 V | 0.001 (default) | 0 | 215.5 |
| ff | bcs | 27 C | 1.2 V | 0.001 (default) | 0 | 220.3 |
| tt | typ | 27 C | 1.32 V | 0.001 (default) | 0 | 237.7 |
| ss | wcs | 27 C | 1.32 V | 0.001 (default) | 0 | 242.0 |
| ff | bcs | 27 C | 1.32 V | 0.001 (default) | 0 | 232.8 |
| tt | wcs | 27 C | 1.32 V | 0.001 (default) | 0 | 240.2 |
| ff | bcs | 85 C | 1.32 V | 0.001 (default) | 0 | 222.8 |
| ss | wcs | -40 C | 1.32 V | 0.001 (default) | 0 | 243.5 |
| ss | wcs | -40 C | 1.32 V | 0.003 | 0 | 252.4 |

Two earlier steps fell short at ss, -40 C and 1.32 V with a relative tolerance of 0.003. The local `REF` copy alone, with the inputs at 2/0.26 um and an rppd of 0.5 by 150 um, read every bit as 1 (134 errors). In a shortened deck of that point the kick took about 320 mV off a bitline at 1.37 V and about 175 mV off the local `REF` within 0.3 ns, and the latch resolved the wrong way while the simulator stepped at the bench's 0.1 ns limit. The small inputs with the same rppd stopped on a time step too small at `REF` at 450.4 ns, at a comparator clock edge. With this sense stage the retention bench, run locally at tt and 1.08, 1.2 and 1.32 V and at ss with wcs passives and 1.08 V (27 C), still gives 1000 us for a 1 and for a 0. Its other points have not been run.

## 3 Retention

The trip levels come from transient reads at the 50 ns cycle with the storage node preset, not from a DC sweep, because a read is dynamic. A 1 and a 0 have separate trip levels. The retention of each is the time until the storage node reaches its own level, and a node that starts past its level reports 0 us.

`benches/make_retention.tcl` writes `benches/retention.sp`, which runs on `edram_column`, column 0 of the store written by `make_netlist.tcl -column` from the same leaf circuits with its levels, timing and row drivers. A second column's rows 0 and 1 stand beside it as a reference, and six more cells of row 0 hold fresh 1s so that `VRL` carries a full row in a read. The deck writes a 1 to row 0 and a 0 to row 1 of both columns at the 50 ns cycle, then a 0 to row 2 and a 1 to row 3 of column 0 only, and `disturb_mv` is the change of each held node over that opposite write, less that of the reference column's node, toward the node's trip. It then holds rows 0 and 1 for 1 ms from an operating point with the write bitlines at the park and `RBL` and every `RWL` at VDD, and reads each node in separate short runs with row 0 preset to the level the node had reached at a time of the hold, in an array of fresh 1s and with the sense latch at the opposite bit. A node is read at 1 ms first; only where that read fails is it read at 0 and the time of the first failing read bisected in seven reads. `retention_us` is the shorter of the two times, and a node whose read at 1 ms is right reports the run length, 1000 us, as a lower bound. `holds` is 1 where both hold 100 us. The tests `edram-retention-1` and `edram-retention-2` hold the retention of a 0 at ff, 125 C and 1.08 V against C dV / I from the node's capacitance and leakage read from operating points, and the disturb of a 0 there against the extra leakage over the write window.

In the local sign-off runs of 2026-12-25 on commit aaf1790 and, with the sense stage of section 2, on commit 2324fec (the same figures to the digits printed), every node read right after the whole 1 ms hold at tt, ss and ff, 1.08, 1.2 and 1.32 V and 27 C, and at 85 C and 1.08 V at all three corners; `retention_us` is therefore the lower bound 1000 us everywhere, ten times the row. All 40 mismatch samples at tt, 27 C and 1.2 V held (`holds` 1, mean of 40). The node levels after 100 us and 1 ms of hold and the disturb are given in the following table.

| Corner | VDD | Temperature | 1 written | 1 at 100 us | 1 at 1 ms | 0 written | 0 at 100 us | 0 at 1 ms | `disturb_mv` |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 27 C | 1.169 V | 1.118 V | 1.060 V | 0.462 V | 0.463 V | 0.478 V | 0.0012 |
| tt | 1.2 V | 27 C | 1.304 V | 1.240 V | 1.180 V | 0.477 V | 0.480 V | 0.501 V | 0.0012 |
| tt | 1.32 V | 27 C | 1.439 V | 1.361 V | 1.300 V | 0.492 V | 0.496 V | 0.528 V | 0.0012 |
| ss | 1.08 V | 27 C | 1.154 V | 1.146 V | 1.116 V | 0.523 V | 0.523 V | 0.526 V | 0.0010 |
| ss | 1.2 V | 27 C | 1.288 V | 1.276 V | 1.238 V | 0.538 V | 0.539 V | 0.543 V | 0.0002 |
| ss | 1.32 V | 27 C | 1.421 V | 1.404 V | 1.360 V | 0.553 V | 0.554 V | 0.560 V | 0.0001 |
| ff | 1.08 V | 27 C | 1.186 V | 1.047 V | 0.988 V | 0.388 V | 0.398 V | 0.472 V | 0.0196 |
| ff | 1.2 V | 27 C | 1.320 V | 1.166 V | 1.107 V | 0.404 V | 0.418 V | 0.521 V | 0.0193 |
| ff | 1.32 V | 27 C | 1.453 V | 1.286 V | 1.227 V | 0.419 V | 0.439 V | 0.578 V | 0.0192 |
| tt | 1.08 V | 85 C | 1.171 V | 1.042 V | 0.977 V | 0.437 V | 0.448 V | 0.533 V | 0.0232 |
| ss | 1.08 V | 85 C | 1.157 V | 1.099 V | 1.034 V | 0.500 V | 0.506 V | 0.560 V | 0.0033 |
| ff | 1.08 V | 85 C | 1.175 V | 0.966 V | 0.918 V | 0.363 V | 0.391 V | 0.580 V | 0.2334 |

A 1 leaks toward the park and settles near 0.92 V at ff and 85 C, where it still reads right, and a 0 rises toward the park. The deck that signoff wrote for ff, 85 C and 1.08 V, run once more in ngspice at 125 C (by hand, not kept), found the first trip: a 0 read right after 171.9 us and wrong after 179.7 us (preset levels 0.653 and 0.663 V), while a 1 still read right after 1 ms at 0.928 V. So at 85 C a 0 at 0.580 V after 1 ms lies about 75 mV under the level at which it fails at 125 C. The disturb of an opposite write is at most 0.23 mV a write at ff and 85 C, and over the 40 mismatch samples at tt and 27 C at most 0.14 mV; it is the extra leakage over the 20 ns in which the write bitline leaves the park, since the node's coupling to its own bitline returns when the bitline does.

## 4 Cell

The cell holds a write sg13_lv_pmos of 0.15/1 um from `WBL` to `SN`, gated by the low-active `WWL`, a read sg13_lv_nmos of 0.30/0.13 um from `RBL` to `RWL` with its gate on `SN`, and a cap_cmim of 1.8 by 1.8 um with `SN` on its Metal5 plate and the top plate on VSS.

The capacitor was first sized from the retention budget. The minimum node is 2.6 fF, of which the minimum cap_cmim (1.15 um square, 1.32 um2) gives 1.98 fF at 1.5 fF/um2 and the devices about 0.6 fF. About 1.7 times that node, 4.4 fF, asks for 3.8 fF of cap_cmim at typ, a 1.6 um square. At ff the capacitor is at bcs (1.35 fF/um2), so a 1.6 um square gives only 3.5 fF. A hold run of one cell at ff with bcs passives, 85 C and 1.08 V (a 1 written, `WBL` then held at 0.9 V, `RBL` and `RWL` at VDD) left the node at the levels of the following table after 100 us, against the trip level of 0.968 V that the review's deck found.

| cap_cmim side | Area | Node after 100 us |
|---|---|---|
| 1.15 um | 1.32 um2 | 0.951 V |
| 1.6 um | 2.56 um2 | 0.965 V |
| 1.8 um | 3.24 um2 | 0.971 V |

The 1.8 um square (4.86 fF at typ, 4.37 fF at bcs, a node of about 5.5 fF at typ) is therefore drawn. These hold runs were short decks run by hand, not kept, and their trip level of 0.968 V came from a review's deck, not from a read.

The retention bench (section 3) settles the size. With the 1.8 um square both levels read right after the whole 1 ms hold at ff, 85 C and 1.08 V, the fast-hot crossing at low supply for which section 7.2 of the architecture sizes the node, ten times the 100 us of the row and the plan's 1 ms aim reached there. The transient reads put the trip of a 1 well below the 0.968 V of the review's deck: a 1 that had drooped to 0.918 V still read right. The 1.8 um square is kept. A smaller capacitor was not run through the bench; the margin at the sizing point is the distance to the first trip, which lies beyond 1 ms there, and at 125 C a 0 trips after about 176 us (section 3).

## 5 Periphery

Every leaf circuit is written by hand in `leaf.spice`, and `make_netlist.tcl` writes the 8x8 array and its periphery from them into `build/netlist/edram.spice`. The leaf circuits are given in the following table.

| Leaf | Devices | Use |
|---|---|---|
| `decoder_row` | NAND3 (NMOS 1.5/0.13 um) and inverter | one a row, from buffered `A[2:0]` and their complements |
| `wwl_driver` | NAND2 of the row select and `WE`, inverter, final inverter 1/0.13 um each | `WWL` low while the row is written |
| `rwl_driver` | NAND2 of the row select and the held read enable, inverter, final PMOS 1/0.13 um to VDD and NMOS 6/0.13 um to `VRL` | selected `RWL` at `VRL`, every other one at VDD |
| `wbl_driver` | tristate inverter, PMOS 2/0.13 um and NMOS 1/0.13 um stacks | drives `WBL` with `D` while the held write enable is high |
| `park_gate` | transmission gate 1/0.13 um | joins `WBL` to `PARK` between writes |
| `precharge` | PMOS 1/0.13 um | `RBL` to VDD while `PRE_N` is low |
| `sense` | StrongARM latch (NMOS inputs 0.5/0.26 um, tail 2/0.13 um), rppd 0.5/300 um and cap_cmim 2.8 by 2.8 um on its `REF` input, two inverters, NOR set-reset latch | one a column, `RBL` against its own copy of `REF` |
| `output_latch` | static latch with transmission gates | `QA` loaded while the clock is high on an even row, `QB` on an odd row |
| `read_timing` | six long inverters (0.3/0.85 um and 0.6/0.85 um) as delay, NOR gates | comparator clock from the falling edge of `RE`, `RWL` held for the delay |
| `write_timing` | the same delay | the bitline drivers stay on for the delay after `WE` falls, so every `WWL` has closed before `WBL` returns to the park |
| `levels` | rppd string, NMOS replica 4 x 0.4/1 um, follower 10 x 0.4/1 um at about 20 uA, sink 1/0.13 um, cap_cmim of 150 fF on `REF`, 294 fF on `VRL` and 294 fF on `PARK`, and `park_reference` | `REF` near 0.83 VDD, `VRL` near VDD / 3 |
| `park_reference` | current-mode bandgap (one and eight pnpMPA, rppd R1 of 0.5/420 and 0.5/411 um, R0 of 0.5/47 um, PMOS mirror 16/2 um, NMOS amplifier 4/1 um with 1/2 um loads, start-up), R3 of 0.5/326 um, PMOS replica follower 16/0.5 um | `PARK` near 0.9 V whatever the supply |

The idle levels from an operating point of `levels` alone (ngspice, 27 C, run by hand on the netlist of commit aaf1790 and not kept) are given in the following table, with the block's static current.

| Corner | VDD | REF | VRL | PARK | Current |
|---|---|---|---|---|---|
| tt | 1.08 V | 0.912 V | 0.349 V | 0.893 V | 53 uA |
| tt | 1.2 V | 1.005 V | 0.398 V | 0.902 V | 58 uA |
| tt | 1.32 V | 1.098 V | 0.446 V | 0.904 V | 63 uA |
| ss | 1.08 V | 0.923 V | 0.326 V | 0.896 V | 46 uA |
| ss | 1.2 V | 1.016 V | 0.375 V | 0.904 V | 51 uA |
| ss | 1.32 V | 1.109 V | 0.425 V | 0.907 V | 56 uA |
| ff | 1.08 V | 0.901 V | 0.369 V | 0.890 V | 61 uA |
| ff | 1.2 V | 0.994 V | 0.414 V | 0.899 V | 66 uA |
| ff | 1.32 V | 1.087 V | 0.452 V | 0.901 V | 72 uA |

The park was first an rppd divider at 0.75 VDD (0.81, 0.90 and 0.99 V at 1.08, 1.2 and 1.32 V). A ratio of the supply cannot stay within 0.05 V of 0.9 V over the supply range, so `park_reference` now sets it. It is a current-mode bandgap after Banba: the amplifier holds the tops of the two pnp branches equal, each branch then carries VBE / R1 + VT ln 8 / R0, and R3 turns a copy of that current into `REFO`. A PMOS replica at the density of the follower puts `PARK` at `REFO`, and the follower, biased by a fifth mirror output, holds `PARK` against the bitlines that a write returns to it. R1 of the first branch is 2 % longer than that of the second, so that with the diodes off the loop drives the current up, out of the state in which both branches are resistors, and a start-up device pulls the mirror's gate until the amplifier's tail carries current. The reference alone draws 23 to 29 uA, and the block 18 to 21 uA more than with the divider. Operating points of the reference alone (ngspice, run by hand on the same netlist and not kept) put `PARK` between 0.880 and 0.918 V at tt, ss and ff, 1.08 to 1.32 V and -40, 27 and 85 C, and a supply ramped from 0 in 1 us or 50 us brought it to the same level at tt, ss and ff, 1.08 and 1.32 V, -40 and 85 C. The test `edram-park-1` holds the level at tt and 1.2 V within 4 % of a hand calculation of the bandgap.

Mismatch moves the park more than the corners do. Over the 40 mismatch samples of the retention bench at tt, 27 C and 1.2 V (sign-off run named in section 6) `PARK` spread from 0.8505 to 0.9501 V, 21.3 mV at one sigma, so about 3 in 1000 parts would lie outside 0.9 V +- 0.05 V. A run of 20 samples with mismatch on the MOS devices alone found one operating point at 0.362 V, a wrong state of the loop; a supply ramp with the same sample came up at 0.865 V, so the state is one that a DC solution finds, not one that power-up reaches, but a bench whose first analysis is an operating point could land in it. An amplifier of a 16/2 um pair with 4/2 um loads (R3 lengthened to 0.5/339 um for 0.9 V) cut the spread to 13.2 mV over 40 samples with `PARK` between 0.879 and 0.926 V over the 27 corner points; it was not kept, because its level lay 5.7 % under the hand calculation of `edram-park-1`, whose terms for the mirror's copy, the replica and its sink could not be closed in this step. It is the next step of the park.

The read timing from a one-cycle transient of the full-row read is given in the following table (ss with wcs passives at 1.08 V, tt at 1.2 V, ff with bcs passives at 1.32 V). The hold of `RWL` after the clock spreads by a factor of 1.6 between these points, which a 2 to 3 ns window cannot hold at both ends, so the chain is set near the middle (1.9 to 3.1 ns).

| Point | `RE` rise to `RWL` selected | `RE` fall to clock | Clock high | `RWL` held after the clock |
|---|---|---|---|---|
| ss, 1.08 V | 1.00 ns | 0.59 ns | 2.96 ns | 3.09 ns |
| tt, 1.2 V | 0.63 ns | 0.39 ns | 2.28 ns | 2.32 ns |
| ff, 1.32 V | 0.43 ns | 0.28 ns | 1.83 ns | 1.89 ns |

## 6 Pattern bench

`benches/make_pattern.tcl` writes `benches/pattern.sp`. The deck first writes 0xFF to row 6 through the store at the 50 ns cycle and holds it for 100 us from an operating point, with the write bitlines at the park and `RBL` and every `RWL` at VDD, as the retention bench holds. It then presets row 6 to the level that its node reached and every other node to VDD, and runs 22 cycles of 50 ns. The full-row read of row 6 comes first, because a preset can only be made at the start of a transient. The 16 cycles on the corner words follow, then the coefficient pair (0x35 to row 0 and 0x1A to row 1, both read) and an idle cycle in which both latches are checked. At the end of every cycle after the first read of each parity, both latches are held against the word last read into them, so a latch that changes on a read of the other parity counts as errors. Each read, latch sample and park sample is echoed as a record, and `benches/pattern_figures.tcl` turns the records into the figures. The bench loads every bitline with 10 fF and every word line with 40 fF (5 fF a cell).

The figures of the local sign-off run of 2026-12-25 on commit 2324fec (the bandgap park, the sense stage of section 2, the default solver at 0.1 ns steps) are given in the following table. `park_settled_mv` is the worst offset of `PARK` from its idle level 50 ns after the end of a write of 0x00 or 0xFF, and `park_peak_mv` the worst offset within those 50 ns.

| Corner | VDD | errors | read_margin_mv | rwl_low_v | hold_v | park_idle_v | park_settled_mv | park_peak_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 0 | 202.8 | 0.395 | 1.118 | 0.893 | 4.2 | 218.7 |
| tt | 1.2 V | 0 | 222.8 | 0.445 | 1.240 | 0.902 | 4.2 | 218.9 |
| tt | 1.32 V | 0 | 237.7 | 0.504 | 1.361 | 0.904 | 4.1 | 220.7 |
| ss | 1.08 V | 0 | 203.3 | 0.362 | 1.147 | 0.896 | 4.3 | 202.9 |
| ss | 1.2 V | 0 | 215.5 | 0.423 | 1.276 | 0.904 | 4.2 | 203.4 |
| ss | 1.32 V | 0 | 242.0 | 0.473 | 1.404 | 0.907 | 4.1 | 206.7 |
| ff | 1.08 V | 0 | 203.3 | 0.415 | 1.048 | 0.890 | 3.8 | 231.9 |
| ff | 1.2 V | 0 | 220.4 | 0.473 | 1.168 | 0.899 | 4.0 | 235.8 |
| ff | 1.32 V | 0 | 232.8 | 0.532 | 1.288 | 0.901 | 4.0 | 236.6 |

The hold level of a 1 lies above VDD at most points, because the rising `WWL` couples the node up at the end of the write and the node leaks little in 100 us at 27 C. The highest selected `RWL`, 0.532 V at ff and 1.32 V, lies 80 mV above the idle `VRL` of 0.452 V there. In a plain transient of the full-row read at that point (the test of `rwl_low_v`, written before the bandgap park), the row drew 98 uA through the driver, `VRL` rose to 0.482 V and the driver's 231 ohm added 23 mV. The bandgap park's follower returns within 4.3 mV of its idle level 50 ns after any write of 0x00 or 0xFF, against 15.0 mV with the divider. The run on commit aaf1790, with the older sense stage and the same solver settings, took 21.2 minutes on two cores, of which 1268 s in the specification check with the pattern and retention benches, against the 9 minutes of section 10 of the architecture; the run on commit 2324fec took 10.1 minutes on four cores.

The convergence at a comparator clock is fragile. With the bandgap park in, the pattern stopped on a time step too small, always naming the node `REF` at a comparator clock edge: at tt and 1.08 and 1.32 V with the KLU solver at 0.2 ns steps, at tt and 1.2 V with KLU at 0.1 ns, at tt and 1.32 V with the default solver at 0.2 ns and at tt and 1.2 V with it at 0.15 ns (runs of this branch and of the model's branch, 2026-12-25). The default solver at 0.1 ns passed all nine points in two sign-off runs (the one above, and one on the model's branch at 15:51 UTC). At the crossings (doc/edram_crossings.md) it still stopped at tt with wcs passives and 1.32 V. A relative tolerance of 0.003 ended that stop, but then ff at 85 C and 1.32 V stopped in the same way, and the read of 0x00 after 0xFF failed at ss, -40 C and 1.32 V (131 bits), the same failure as with the stiffer `REF` of section 2; the decision itself is therefore marginal, and the tolerance is left at its default. A 1 Tohm shunt on every node ended the stop at tt and 1.32 V but moved the 100 us hold level (1.332 against 1.361 V) and was not kept.

All of these stops and failures were on the sense stage that read the shared `REF` directly with 2/0.26 um inputs. With the sense stage of section 2 (each comparator on its own copy of `REF`, inputs of 0.5/0.26 um) none of the 13 pattern runs listed there stopped, at the same default solver and 0.1 ns steps, including tt with wcs passives and 1.32 V and ss at -40 C and 1.32 V at a relative tolerance of 0.003. One pass at each point is no proof that the node is robust: an intermediate step of that change still stopped once at ss, -40 C and 1.32 V at a tolerance of 0.003 (section 2).

## 7 Layout of the array

### 7.1 Gain cell

The cell is drawn by `designs/edram/layout/gain_cell.tcl` and measures 3.24 um wide and 3.68 um high. Both sizes are set by the storage node's Metal5 plate, which carries the 1.8 um cap_cmim with 0.6 um of Metal5 around it (MIM.c). Across a row the next plate lies 0.24 um away, the space that the wide-metal rule M5.e asks for. Between rows a grounded Metal5 shield of 0.2 um (M5.a) lies on the row edge, 0.24 um from the plates on both sides, so the row is 0.44 um higher than the plate pitch (section 7.5 gives the reason). Section 7.1 of the architecture estimated at least 2.58 um and about 426 um2 for the 64 cells, which holds for the minimum cap_cmim of 1.14 um without shields. With the 1.8 um capacitor of the schematic and the shields the cells take 25.92 by 29.44 um, 763.1 um2, 1.79 times the estimate. The same cells without shields took 25.92 by 25.92 um (671.8 um2), and shields on both axes would take 29.44 by 29.44 um (866.7 um2).

The layers of the cell are given in the following table. Every line runs across the whole cell, so cells tile by abutment without a gap.

| Net | Layer | Place in the cell |
|---|---|---|
| `WBL` | Metal2, 0.22 um, vertical | x = 0.40 um, over the write device's source |
| `RBL` | Metal2, 0.22 um, vertical | x = 2.84 um, over the read device's drain |
| `RWL` | Metal3, 0.22 um, horizontal | y = 0.55 um, on the read device's source |
| `WWL` | Metal3, 0.22 um, horizontal | y = 2.67 um, on the write gate's contact |
| `SN` | Metal1 strip, stacked vias, Metal5 plate of 3.0 by 3.0 um | write drain to the read gate's poly strap, then up to the plate, which lies 0.12 um inside the cell's sides and 0.34 um inside its top and bottom |
| VSS (top plate) | TopMetal1 | one sheet over the whole array |
| VSS (shield) | Metal5, 0.2 um, horizontal | on every row edge, drawn by the array |
| VDD (well) | NWell strip, y = 1.90 to 2.85 um | joined from cell to cell along the row |

The write sg13_lv_pmos (0.15/1 um) lies in the row's NWell strip with its contacts on widened diffusion, and the read sg13_lv_nmos (0.30/0.13 um) lies below it in the substrate. The read gate reaches the storage node through a poly strap, so the node needs no second Metal1 path past the read device's contacts. The cell holds no tie, so alone it breaks LU.a and LU.b and nothing else (the kit's two KLayout decks on `gain_cell` alone, run by hand on the 3.24 um square cell before the shields; not repeated).

### 7.2 Array

`store_array.tcl` tiles the cell into rows and columns (`edram_array.tcl` for 8 by 8, `edram_cell.tcl` for one cell in the same frame, `edram_heads.tcl` for 8 by 8 with the column heads of section 7.3) and adds the following.

- An NWell column with an N+ tie on each side of the rows, which joins every row's NWell strip; a Metal2 bridge above the top row joins the two ties as VDD.
- A substrate ring of P+ ties, 0.6 um wide, around the block, which is VSS.
- One TopMetal1 sheet over every top plate, joined to the ring in its lower-left corner through a TopVia1 and a via stack.
- The Metal5 shields on the nine row edges, from 0.74 um left of the array to 0.3 um right of it, joined by a Metal5 bar of 0.62 um left of column 0 (0.24 um from its plates) that runs down to the TopVia1 pad in the ring's corner.
- Pin stubs in the top cell, the bitlines on Metal2 below the array and the word lines on Metal3 left of it, labelled `WBL[c]`, `RBL[c]`, `WWL[r]` and `RWL[r]`.

The block measures 30.22 by 32.74 um (989.4 um2 drawn, 993.2 um2 in signoff's bounding box, which holds the ring's pSD). The farthest N+ area lies 14.21 um from a substrate tie (`rules/latchup.py` on `build/gds/edram_array.gds`, branch sh), under the 20 um of LU.b. The farthest P+ area of a write device lies about 13.4 um from a well tie (worked by hand from the coordinates on branch ly), which the taller rows leave unchanged because the ties run along the rows' ends. The kit's maximal deck, which holds LU.a, finds no violation. `rules/wide_metal.py` finds no violation, the least Metal5 space beside a wide plate being 0.240 um.

### 7.3 Column heads

The first part of the periphery is drawn below the array in `edram_heads`. Every column gets its `precharge` PMOS (1/0.13 um, `RBL` to VDD) and its `park_gate` (NMOS and PMOS of 1/0.13 um between `WBL` and `PARK`), in three rows of devices whose gates run along x. One poly line therefore carries `PREB`, `WEX` or `WEXN` across all eight columns to a contact at its end. The two PMOS rows share an NWell strip that joins the NWell columns beside the array, and the park NMOS row lies below it. `PARK` runs on Metal3 across the columns and the precharge sources meet a Metal1 VDD rail that reaches the right tie. The block measures 30.22 by 36.64 um (1107.3 um2 drawn, 1111.3 um2 in signoff's bounding box), and its farthest N+ area lies 14.21 um from a substrate tie (`rules/latchup.py`, branch sh).

### 7.4 Checks

`make edram-array` builds the three layouts and their netlists, and `signoff/edram.toml` judges them by drc, lvs and the fault `rbl_short`. The netlists come from `make_netlist.tcl -array`, `-cell` and `-heads`, which write the leaf subcircuits that they use and a grid of their instances, so each schematic is generated from the same leaf file as the store's. The local run of `signoff run signoff/edram.toml` of 2026-12-25 on branch sh, with the shields, gave the results in the following table.

| Check | `edram_cell` | `edram_array` | `edram_heads` |
|---|---|---|---|
| drc, the kit's main and maximal decks | no violation | no violation | no violation |
| lvs | 3 devices and 6 ports match | 192 devices and 34 ports match | 216 devices and 38 ports match |
| fault `rbl_short` | | caught by lvs: the ports `RBL[4]` and `RBL[3]` are shorted | |

The density rules and the antenna rules are not run, as for every block of the project. The fault `rbl_short` joins `RBL[3]` and `RBL[4]` by a Metal3 bar below the array and is a patch of `store_array.tcl`. It is listed in `signoff/edram.toml`.

### 7.5 Coupling of the storage nodes

Magic's extraction of the array (`signoff extract signoff/edram.toml edram_array`) gives the wiring capacitances of the following table, before the shields (branch ly, commit b227833) and with them (branch sh). They hold the wires of the array alone, with no periphery. The node couplings are printed by `designs/edram/benches/neighbour_step.tcl` from the extracted netlist.

| Net | Without shields | With shields |
|---|---|---|
| `SN`, each cell | 2.60 to 3.62 fF | 3.09 to 3.61 fF |
| `SN` to VSS, a cell inside the array | 0.58 fF | 1.82 fF |
| `SN` to the node of the neighbour in its row | 0.658 fF | 0.658 fF |
| `SN` to the node of the neighbour in its column | 0.640 fF | 0.023 fF |
| `SN` to `RWL`, `WWL`, `RBL`, `WBL` of its own cell | 0.10 to 0.11, 0.11 to 0.12, 0.07, 0.06 to 0.07 fF | not changed |
| `RBL`, `WBL` | 4.4 to 5.4 fF, 3.8 to 4.6 fF | not changed |
| `RWL`, `WWL` | 5.0 to 5.4 fF, 6.1 to 6.3 fF | not changed |

The neighbours in a row are written together by one word line, so while one of them swings, the node is driven through its own write device. The neighbours in a column are written at other times, while the node holds its charge, so their coupling moves a stored level for the rest of the hold, by each write of the row above and of the row below. The shields are therefore drawn between rows only, where they cost 0.44 um of row height (13.6 % of the cells' area), and the plates of a row stay 0.24 um apart.

`neighbour_step.tcl`, given a work folder, runs an ngspice deck on the extracted array at tt, 27 C and 1.2 V with ideal sources on the lines. Row 4 is written with 0s in columns 0 to 2 and 1s elsewhere, row 3 with 1s, and row 4 again with 1s. The step of the victim in row 3, column 1, less that of the victim in column 5 (whose row neighbour above stays at 1), is set against the estimate from the extracted capacitances: the couplings to the three nodes above times their steps, over the node's wiring, 5.15 fF of cap_cmim (1.5 fF/um2 and 40 aF/um of edge) and 0.7 fF of devices. The row neighbours of the victim step with it, so their couplings are left out of the node. The results are given in the following table.

| Layout | Row above | Victim step, simulated | Estimated |
|---|---|---|---|
| without shields | 0.58 to 1.29 V | 58.2 mV | 56.8 mV |
| with shields | 0.58 to 1.29 V | 2.1 mV | 2.0 mV |

Without shields a node could thus move by about 116 mV when the rows above and below were both written from 0 to 1, against the least read margin of about 190 mV on the schematic. With shields the two writes move it by about 4 mV. `tests/tcl/edram_neighbour.test` runs the deck on the array as built and holds the step under 5 mV and within 20 % of the estimate.

The coupling within a row still acts during a write. Short decks of one row's write on the extracted arrays (10 ns of `WWL` low, ideal sources, run by hand and not kept) ended a 0 at the levels of the following table, depending on whether its two row neighbours were written from a 1 to a 0 with it or from a 0 to a 1.

| Layout | ss, 1.08 V, beside 0s | ss, 1.08 V, beside 1s | tt, 1.2 V, beside 0s | tt, 1.2 V, beside 1s |
|---|---|---|---|---|
| shields between rows (drawn) | 0.603 V | 0.624 V | 0.564 V | 0.587 V |
| shields on both axes (3.68 um square cell, not kept) | 0.610 V | 0.610 V | 0.571 V | 0.571 V |

The write device ends a 0 below its threshold, so it does not take back the charge that rising neighbours couple in. A written 0 therefore ends up to 21 mV higher beside rising neighbours, and a written 1 up to 6 mV lower beside falling ones. This offset is set once for each write and is not added to by later writes. The pattern and retention benches after extraction decide whether it needs the shields on both axes, at 13.6 % more cell area.

The bitline wiring lies under the 10 fF and the word-line wiring under the 40 fF with which the pattern bench loads each line, before the periphery's wires are added.

## 8 Plan of the periphery layout

Of the periphery only the column heads of section 7.3 are drawn. The plan below places the rest around the array so that the array's pins meet their drivers without crossing.

| Place | Circuits | Pitch and wiring |
|---|---|---|
| Left of the array, one strip for each pair of rows | `decoder_row`, `wwl_driver`, `rwl_driver` of two rows, mirrored about their common edge | 6.48 um high, the two rows' pitch; `WWL` and `RWL` leave on Metal3 at the heights of the array's stubs; `VRL` on a vertical Metal4 rail of at least 2 um beside the strips, because a full row sinks up to 185 uA |
| Below the column heads, one strip for each column | `wbl_driver`, `sense`, `output_latch` for `QA` and for `QB` | 3.24 um wide, the column's pitch, or 6.48 um for two mirrored columns; `WBL` and `RBL` continue down on Metal2; `WEX`, `WEXN`, `CLK`, `LDA`, `LDAN`, `LDB`, `LDBN` and `REF` run across the strips on Metal3 and Metal4 |
| Lower-left corner | address buffers, latch loads, `read_timing`, `write_timing`, the `PRE_N` buffers | free placement; the delay chains' 0.85 um devices side by side |
| Below the column strips | `levels`: rppd string and follower, `park_reference` with its nine pnpMPA, and the cap_cmim of `REF`, `VRL`, `PARK` and the follower's gate | the long rppd bodies (up to 420 um) folded into segments; the capacitors under the TopMetal1 supply sheet |

Every leaf gets P+ and N+ ties within its own strip, so that LU.a and LU.b hold without relying on the array's ring. Supplies run on Metal5 outside the array and on the TopMetal1 sheet over it. The strips are checked against a netlist that `make_netlist.tcl` writes for the array with each added group, in the order of the table, each by lvs before the next is drawn. When the whole store is drawn, `signoff/edram.toml` takes `build/gds/edram.gds` as the layout of `edram`, the extracted netlist runs the pattern and retention benches, and `rbl_short` moves there. Section 7.1 of the architecture estimates about 1,820 um2 for the periphery and 532 um2 for its decoupling capacitors.

The kit's pnpMPA needs a layout that the kit's decks accept. Signoff's notes say that Magic's npn generators give GDS that the deck refuses while the kit's cells pass, and the project's rules forbid copying a kit macro, so the pnpMPA is drawn by hand and checked alone first.

## 9 Model

`views/veriloga/edram.va` is a behavioural model of the store with the store's ports, compiled by OpenVAF. OpenVAF compiles event statements and `transition()` without effect, so every state is held on an inner node of the module: 64 cell nodes, one node a row that holds the time of its last write, and a latch node and an output lag for each bit of `QA` and `QB`. The addressed row follows `D` while `WE` is high. When `RE` falls, the addressed row loads `QA` on an even row and `QB` on an odd row, and each output crosses half the supply `trise` or `tfall` after the falling edge. A row older than `retention` since its last write reads every bit inverted. Cells start at 1, as the pattern bench presets them. `PRE_N` is not modelled, so a read is taken to follow the bench's precharge. Gear integration at the bench's 0.2 ns steps placed the output edges 3 to 5 % early, so the model bounds the time step while an output follows its latch.

`omegm model edram -retention 1e-3` writes the card `build/models/edram.spice`. It takes `trise` and `tfall` from a transient of the schematic at tt, 1.2 V and 27 C (0x00 written to row 0 and read, then row 2 read, at the pattern's timing), as the mean over the eight bits of `QA`, and `idd` from an operating point with every input low. The retention is the 1 ms hold that the retention bench runs. `make check-models` runs the model on a deck that `make_pattern.tcl -model` writes with the pattern bench's stimuli, and compares it with the pattern run of the sign-off at tt and 1.2 V: every bit of every latch sample, and every edge of each of the 16 outputs after the first read of its parity, with its delay from the falling `RE` within 10 %. The store has no layout yet, so the comparison is made with the schematic's run.
