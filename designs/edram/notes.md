# Coefficient store design notes

## 1 Outputs

The store presents both coefficients of a set at once, because the decay cell needs `A[5:0]` and `B[4:0]` static for a whole solve. It has two static output latches. A read of an even row loads `QA[7:0]` and a read of an odd row loads `QB[7:0]`, and neither latch changes on a read of the other parity. `QA[5:0]` drives the decay cell's `A` and `QB[4:0]` its `B`. The pattern bench reads a coefficient pair and checks both latches after the read phase has ended.

## 2 Read sensing

An unselected cell that holds a 1 pulls the read bitline up as a source follower while a selected cell discharges it. The sense threshold is therefore set above the bitline level reached by a 1 drooped to its retention trip point against seven fresh 1s in the same column, with margin below the level of a stored 0. The pattern bench adds this read, with the storage nodes of the column preset, besides its corner words.

## 3 Retention

The trip levels come from transient reads at the 50 ns cycle with the storage node preset, not from a DC sweep, because a read is dynamic. A 1 and a 0 have separate trip levels. The retention of each is the time until the storage node reaches its own level, and a node that starts past its level reports 0 us.

## 4 Cell

The cell holds a write sg13_lv_pmos of 0.15/1 um from `WBL` to `SN`, gated by the low-active `WWL`, a read sg13_lv_nmos of 0.30/0.13 um from `RBL` to `RWL` with its gate on `SN`, and a cap_cmim of 1.8 by 1.8 um with `SN` on its Metal5 plate and the top plate on VSS.

The capacitor was first sized from the retention budget. The minimum node is 2.6 fF, of which the minimum cap_cmim (1.15 um square, 1.32 um2) gives 1.98 fF at 1.5 fF/um2 and the devices about 0.6 fF. About 1.7 times that node, 4.4 fF, asks for 3.8 fF of cap_cmim at typ, a 1.6 um square. At ff the capacitor is at bcs (1.35 fF/um2), so a 1.6 um square gives only 3.5 fF. A hold run of one cell at ff with bcs passives, 85 C and 1.08 V (a 1 written, `WBL` then held at 0.9 V, `RBL` and `RWL` at VDD) left the node at the levels of the following table after 100 us, against the trip level of 0.968 V that the review's deck found.

| cap_cmim side | Area | Node after 100 us |
|---|---|---|
| 1.15 um | 1.32 um2 | 0.951 V |
| 1.6 um | 2.56 um2 | 0.965 V |
| 1.8 um | 3.24 um2 | 0.971 V |

The 1.8 um square (4.86 fF at typ, 4.37 fF at bcs, a node of about 5.5 fF at typ) is therefore drawn. Its margin over 0.968 V is only 1 to 3 mV, so the retention bench of the next issue decides the final size. These hold runs were short decks run by hand, not kept.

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
| `sense` | StrongARM latch (NMOS inputs 2/0.26 um, tail 2/0.13 um), two inverters, NOR set-reset latch | one a column, `RBL` against `REF` |
| `output_latch` | static latch with transmission gates | `QA` loaded while the clock is high on an even row, `QB` on an odd row |
| `read_timing` | six long inverters (0.3/0.85 um and 0.6/0.85 um) as delay, NOR gates | comparator clock from the falling edge of `RE`, `RWL` held for the delay |
| `write_timing` | the same delay | the bitline drivers stay on for the delay after `WE` falls, so every `WWL` has closed before `WBL` returns to the park |
| `levels` | rppd string, NMOS replica 4 x 0.4/1 um, follower 10 x 0.4/1 um at about 20 uA, sink 1/0.13 um, cap_cmim of 150 fF on `REF`, 294 fF on `VRL` and 294 fF on `PARK`, rppd park divider | `REF` near 0.83 VDD, `VRL` near VDD / 3, `PARK` at 0.75 VDD |

The idle levels from an operating point of `levels` alone are given in the following table, with the block's static current.

| Corner | VDD | REF | VRL | PARK | Current |
|---|---|---|---|---|---|
| tt | 1.08 V | 0.912 V | 0.349 V | 0.810 V | 32 uA |
| tt | 1.2 V | 1.005 V | 0.398 V | 0.900 V | 38 uA |
| tt | 1.32 V | 1.098 V | 0.446 V | 0.990 V | 44 uA |
| ss | 1.08 V | 0.923 V | 0.326 V | 0.810 V | 28 uA |
| ss | 1.2 V | 1.016 V | 0.375 V | 0.900 V | 33 uA |
| ss | 1.32 V | 1.109 V | 0.425 V | 0.990 V | 39 uA |
| ff | 1.08 V | 0.901 V | 0.369 V | 0.810 V | 38 uA |
| ff | 1.2 V | 0.994 V | 0.414 V | 0.900 V | 45 uA |
| ff | 1.32 V | 1.087 V | 0.452 V | 0.989 V | 51 uA |

The park is an rppd divider at 0.75 VDD with a Thevenin resistance of about 37 kohm and 294 fF of cap_cmim, so it is 0.81, 0.90 and 0.99 V at 1.08, 1.2 and 1.32 V. A ratio of the supply cannot stay within 0.05 V of 0.9 V over the whole supply range, and a fixed level from device thresholds would move by more than that over the corners and temperature. Hold runs of one cell at ff, 85 C and 1.08 V with `WBL` at 0.81 V instead of 0.9 V left a 1 at 0.969 V instead of 0.971 V and a 0 at 0.436 V instead of 0.439 V after 100 us. The retention bench of the next issue measures the park's effect at every supply.

The read timing from a one-cycle transient of the full-row read is given in the following table (ss with wcs passives at 1.08 V, tt at 1.2 V, ff with bcs passives at 1.32 V). The hold of `RWL` after the clock spreads by a factor of 1.6 between these points, which a 2 to 3 ns window cannot hold at both ends, so the chain is set near the middle (1.9 to 3.1 ns).

| Point | `RE` rise to `RWL` selected | `RE` fall to clock | Clock high | `RWL` held after the clock |
|---|---|---|---|---|
| ss, 1.08 V | 1.00 ns | 0.59 ns | 2.96 ns | 3.09 ns |
| tt, 1.2 V | 0.63 ns | 0.39 ns | 2.28 ns | 2.32 ns |
| ff, 1.32 V | 0.43 ns | 0.28 ns | 1.83 ns | 1.89 ns |

## 6 Pattern bench

`benches/make_pattern.tcl` writes `benches/pattern.sp`. The deck first holds a single cell for 100 us with its `WBL` at 0.75 VDD, while the array stays idle. It then presets row 6 of the array to the level that cell reached and every other node to VDD, and runs 22 cycles of 50 ns. The full-row read of row 6 comes first, because a preset can only be made at the start of a transient. The 16 cycles on the corner words follow, then the coefficient pair (0x35 to row 0 and 0x1A to row 1, both read) and an idle cycle in which both latches are checked. At the end of every cycle after the first read of each parity, both latches are held against the word last read into them, so a latch that changes on a read of the other parity counts as errors. Each read, latch sample and park sample is echoed as a record, and `benches/pattern_figures.tcl` turns the records into the figures. The bench loads every bitline with 10 fF and every word line with 40 fF (5 fF a cell).

The figures of the local sign-off run of 2026-12-25 on branch ed are given in the following table. `park_settled_mv` is the worst offset of `PARK` from its idle level 50 ns after the end of a write of 0x00 or 0xFF, and `park_peak_mv` the worst offset within those 50 ns.

| Corner | VDD | errors | read_margin_mv | rwl_low_v | hold_v | park_idle_v | park_settled_mv | park_peak_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 0 | 201.2 | 0.390 | 1.120 | 0.810 | 8.1 | 200.8 |
| tt | 1.2 V | 0 | 223.6 | 0.445 | 1.241 | 0.900 | 8.6 | 225.3 |
| tt | 1.32 V | 0 | 224.4 | 0.502 | 1.362 | 0.990 | 9.1 | 251.0 |
| ss | 1.08 V | 0 | 190.5 | 0.357 | 1.153 | 0.810 | 13.1 | 185.8 |
| ss | 1.2 V | 0 | 206.6 | 0.420 | 1.282 | 0.900 | 13.9 | 210.6 |
| ss | 1.32 V | 0 | 238.0 | 0.472 | 1.409 | 0.990 | 15.0 | 238.0 |
| ff | 1.08 V | 0 | 199.0 | 0.414 | 1.048 | 0.810 | 4.2 | 217.5 |
| ff | 1.2 V | 0 | 220.9 | 0.471 | 1.168 | 0.900 | 4.7 | 247.4 |
| ff | 1.32 V | 0 | 219.9 | 0.530 | 1.288 | 0.990 | 4.9 | 268.3 |

The hold level of a 1 lies above VDD at most points, because the rising `WWL` couples the node up at the end of the write and the node leaks little in 100 us at 27 C. The highest selected `RWL`, 0.530 V at ff and 1.32 V, lies 78 mV above the idle `VRL` of 0.452 V there. In a plain transient of the full-row read at that point (the test of `rwl_low_v`), the row drew 98 uA through the driver, `VRL` rose to 0.482 V and the driver's 231 ohm added 23 mV. The park is back within 50 mV of its idle level 20 ns after a write of 0xFF, and between the samples at 20 and 50 ns (73 to 106 mV and at most 15 mV off) after a write of 0x00. The run took 8.3 minutes on two cores. After the bandgap park was added, the runs at tt and 1.08 and 1.32 V stopped on a too small time step at a comparator clock with the KLU solver and 0.2 ns steps, tt at 1.32 V still did with the default solver at 0.2 ns, and tt at 1.2 V did with KLU at 0.1 ns and with the default solver at 0.15 ns (at 300.4 ns, the clock of cycle 5). Every stop named the node `REF`, so the convergence at a comparator clock stays fragile. The bench therefore runs the default solver at 0.1 ns steps, and the local sign-off run of 2026-12-25 15:51 UTC on branch vm read 0 errors at all nine points and took 19.1 minutes on two cores for the pattern and retention benches together (1146 s in the specification check).

## 7 Model

`views/veriloga/edram.va` is a behavioural model of the store with the store's ports, compiled by OpenVAF. OpenVAF compiles event statements and `transition()` without effect, so every state is held on an inner node of the module: 64 cell nodes, one node a row that holds the time of its last write, and a latch node and an output lag for each bit of `QA` and `QB`. The addressed row follows `D` while `WE` is high. When `RE` falls, the addressed row loads `QA` on an even row and `QB` on an odd row, and each output crosses half the supply `trise` or `tfall` after the falling edge. A row older than `retention` since its last write reads every bit inverted. Cells start at 1, as the pattern bench presets them. `PRE_N` is not modelled, so a read is taken to follow the bench's precharge. Gear integration at the bench's 0.2 ns steps placed the output edges 3 to 5 % early, so the model bounds the time step while an output follows its latch.

`omegm model edram -retention 1e-3` writes the card `build/models/edram.spice`. It takes `trise` and `tfall` from a transient of the schematic at tt, 1.2 V and 27 C (0x00 written to row 0 and read, then row 2 read, at the pattern's timing), as the mean over the eight bits of `QA`, and `idd` from an operating point with every input low. The retention is the 1 ms hold that the retention bench runs. `make check-models` runs the model on a deck that `make_pattern.tcl -model` writes with the pattern bench's stimuli, and compares it with the pattern run of the sign-off at tt and 1.2 V: every bit of every latch sample, and every edge of each of the 16 outputs after the first read of its parity, with its delay from the falling `RE` within 10 %. The store has no layout yet, so the comparison is made with the schematic's run.
