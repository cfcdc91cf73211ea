# Coefficient store design notes

## 1 Outputs

The store presents both coefficients of a set at once, because the decay cell needs `A[5:0]` and `B[4:0]` static for a whole solve. It has two static output latches. A read of an even row loads `QA[7:0]` and a read of an odd row loads `QB[7:0]`, and neither latch changes on a read of the other parity. `QA[5:0]` drives the decay cell's `A` and `QB[4:0]` its `B`. The pattern bench reads a coefficient pair and checks both latches after the read phase has ended.

## 2 Read sensing

An unselected cell that holds a 1 pulls the read bitline up as a source follower while a selected cell discharges it. The sense threshold is therefore set above the bitline level reached by a 1 drooped to its retention trip point against seven fresh 1s in the same column, with margin below the level of a stored 0. The pattern bench adds this read, with the storage nodes of the column preset, besides its corner words.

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
| `sense` | StrongARM latch (NMOS inputs 0.5/0.26 um, tail 2/0.13 um), rppd 0.5/300 um and cap_cmim 2.8 by 2.8 um on its `REF` input, two inverters, NOR set-reset latch | one a column, `RBL` against its own copy of `REF` |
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

The hold level of a 1 lies above VDD at most points, because the rising `WWL` couples the node up at the end of the write and the node leaks little in 100 us at 27 C. The highest selected `RWL`, 0.530 V at ff and 1.32 V, lies 78 mV above the idle `VRL` of 0.452 V there. In a plain transient of the full-row read at that point (the test of `rwl_low_v`), the row drew 98 uA through the driver, `VRL` rose to 0.482 V and the driver's 231 ohm added 23 mV. The park is back within 50 mV of its idle level 20 ns after a write of 0xFF, and between the samples at 20 and 50 ns (73 to 106 mV and at most 15 mV off) after a write of 0x00. The run took 8.3 minutes on two cores.

## 7 Layout of the array

### 7.1 Gain cell

The cell is drawn by `designs/edram/layout/gain_cell.tcl` at a pitch of 3.24 um in both directions. The pitch is set by the storage node's Metal5 plate, which carries the 1.8 um cap_cmim with 0.6 um of Metal5 around it (MIM.c), plus the 0.24 um space to the next plate that the wide-metal rule M5.e asks for. Section 7.1 of the architecture estimated at least 2.58 um and about 426 um2 for the 64 cells, which holds for the minimum cap_cmim of 1.14 um. With the 1.8 um capacitor of the schematic the cells take 25.92 by 25.92 um, 671.8 um2, 1.58 times the estimate.

The layers of the cell are given in the following table. Every line runs across the whole cell, so cells tile by abutment without a gap.

| Net | Layer | Place in the cell |
|---|---|---|
| `WBL` | Metal2, 0.22 um, vertical | x = 0.40 um, over the write device's source |
| `RBL` | Metal2, 0.22 um, vertical | x = 2.84 um, over the read device's drain |
| `RWL` | Metal3, 0.22 um, horizontal | y = 0.55 um, on the read device's source |
| `WWL` | Metal3, 0.22 um, horizontal | y = 2.67 um, on the write gate's contact |
| `SN` | Metal1 strip, stacked vias, Metal5 plate of 3.0 by 3.0 um | write drain to the read gate's poly strap, then up to the plate |
| VSS (top plate) | TopMetal1 | one sheet over the whole array |
| VDD (well) | NWell strip, y = 1.90 to 2.85 um | joined from cell to cell along the row |

The write sg13_lv_pmos (0.15/1 um) lies in the row's NWell strip with its contacts on widened diffusion, and the read sg13_lv_nmos (0.30/0.13 um) lies below it in the substrate. The read gate reaches the storage node through a poly strap, so the node needs no second Metal1 path past the read device's contacts. The cell holds no tie, so alone it breaks LU.a and LU.b and nothing else (the kit's two KLayout decks on `gain_cell` alone, run by hand).

### 7.2 Array

`store_array.tcl` tiles the cell into rows and columns (`edram_array.tcl` for 8 by 8, `edram_cell.tcl` for one cell in the same frame, `edram_heads.tcl` for 8 by 8 with the column heads of section 7.3) and adds the following.

- An NWell column with an N+ tie on each side of the rows, which joins every row's NWell strip; a Metal2 bridge above the top row joins the two ties as VDD.
- A substrate ring of P+ ties, 0.6 um wide, around the block, which is VSS.
- One TopMetal1 sheet over every top plate, joined to the ring in its lower-left corner through a TopVia1 and a via stack.
- Pin stubs in the top cell, the bitlines on Metal2 below the array and the word lines on Metal3 left of it, labelled `WBL[c]`, `RBL[c]`, `WWL[r]` and `RWL[r]`.

The block measures 30.22 by 29.22 um (883.0 um2 drawn, 886.6 um2 in signoff's bounding box, which holds the ring's pSD). The farthest N+ area lies 14.01 um from a substrate tie (`rules/latchup.py` on `build/gds/edram_array.gds`), and the farthest P+ area of a write device about 13.4 um from a well tie (worked by hand from the coordinates), both under the 20 um of LU.b and LU.a. The kit's maximal deck, which holds LU.a, finds no violation. `rules/wide_metal.py` finds no violation, the least Metal5 space beside a wide plate being 0.240 um.

### 7.3 Column heads

The first part of the periphery is drawn below the array in `edram_heads`. Every column gets its `precharge` PMOS (1/0.13 um, `RBL` to VDD) and its `park_gate` (NMOS and PMOS of 1/0.13 um between `WBL` and `PARK`), in three rows of devices whose gates run along x. One poly line therefore carries `PREB`, `WEX` or `WEXN` across all eight columns to a contact at its end. The two PMOS rows share an NWell strip that joins the NWell columns beside the array, and the park NMOS row lies below it. `PARK` runs on Metal3 across the columns and the precharge sources meet a Metal1 VDD rail that reaches the right tie. The block measures 30.22 by 33.12 um (1000.9 um2 drawn, 1004.7 um2 in signoff's bounding box), and its farthest N+ area lies 14.21 um from a substrate tie (`rules/latchup.py`).

### 7.4 Checks

`make edram-array` builds the three layouts and their netlists, and `signoff/edram.toml` judges them by drc, lvs and the fault `rbl_short` (the table below comes from a configuration of the array alone, run with `--only drc,lvs,faults` on branch ly before these cells moved into `signoff/edram.toml`). The netlists come from `make_netlist.tcl -array`, `-cell` and `-heads`, which write the leaf subcircuits that they use and a grid of their instances, so each schematic is generated from the same leaf file as the store's. The local run of 2026-12-25 on branch ly gave the results in the following table.

| Check | `edram_cell` | `edram_array` | `edram_heads` |
|---|---|---|---|
| drc, the kit's main and maximal decks | no violation | no violation | no violation |
| lvs | 3 devices and 6 ports match | 192 devices and 34 ports match | 216 devices and 38 ports match |
| fault `rbl_short` | | caught by lvs: the ports `RBL[4]` and `RBL[3]` are shorted | |

The density rules and the antenna rules are not run, as for every block of the project. The fault `rbl_short` joins `RBL[3]` and `RBL[4]` by a Metal3 bar below the array and is a patch of `store_array.tcl`. It is listed in `signoff/edram.toml`.

### 7.5 Extracted coupling

Magic's extraction of the array (`signoff extract` of the cell `edram_array`, same day and branch) gives the wiring capacitances of the following table. They hold the wires of the array alone, with no periphery.

| Net | Wiring capacitance |
|---|---|
| `SN`, each cell | 2.60 to 3.62 fF |
| `SN` to the plate of the neighbour in its row | 0.658 fF |
| `SN` to the plate of the neighbour in its column | 0.640 fF |
| `SN` to `RWL`, `WWL`, `RBL`, `WBL` of its own cell | 0.10 to 0.11, 0.11 to 0.12, 0.07, 0.06 to 0.07 fF |
| `RBL`, `WBL` | 4.4 to 5.4 fF, 3.8 to 4.6 fF |
| `RWL`, `WWL` | 5.0 to 5.4 fF, 6.1 to 6.3 fF |

The plates of one row are written together, so the coupling that matters in hold is the one to the plates above and below in the same column. A node of about 8.5 fF (4.86 fF of cap_cmim at typ, about 3 fF of wiring and the devices) moves by about 0.64 / 8.5 of a neighbour's step, so a neighbour written from a 0 (about 0.48 V) to a 1 (1.2 V) moves it by about 54 mV, and both neighbours by about 110 mV. A short ngspice deck of column 0 on the extracted array at tt, 27 C and 1.2 V, with ideal sources on the lines (run by hand and not kept), moved a stored 1 up by 55 mV when the cell above it was written from 0.52 to 1.27 V, where the schematic's array moved it by less than 1 mV. The step is of the order of the margins in sections 2 and 3, so the pattern and retention benches after extraction must show whether the cell holds. Shields on Metal5 between plates or a wider plate space would cut it at the cost of pitch.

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
