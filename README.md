# omegm

omegm is a sizing tool written in Tcl for the 1.2 V CMOS devices of the IHP SG13G2 kit (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). It turns a block's design targets into a sized SPICE netlist, ngspice testbenches and a Magic layout, and writes the block's datasheet from the figures that sign-off measured. It is proven on the blocks of a continuous-time analog ODE-solver tile, after the dissertation "Solving differential equations in analog domain" (NOVA University Lisbon, 2023), sections 4.1 to 5.3.

## 1 Blocks

The release holds the four blocks listed below. Only the OTA is built so far; the open items of every block stand in `signoff/pending`.

| Block | Cell | State |
|---|---|---|
| Folded-cascode OTA | `ota` | sized by `omegm size`, netlist, benches, layout, common-centroid check and three planted faults; open items in `signoff/pending` |
| Two-stage amplifier | `opamp` | sized by `omegm size`, netlist, benches, layout, views and two planted faults; the headroom row is measured on the extracted netlist |
| Exponential-decay solver cell | `decay` | params generator, two placed `opamp`, rppd coefficient banks with a T network and a bypassed line for bank B's low bits, Cf with a 3-bit trim set by a calibration in the benches, forward-Euler reference (`make reference`), `cases` and `range` benches, a layout built from the params (clean in DRC and LVS in local runs) and a sign-off of the schematic with one planted fault |
| Gain-cell eDRAM coefficient store | `edram` | 2T gain cell with a cap_cmim node, 8x8 array and periphery from the project's own leaf circuits, written by `designs/edram/make_netlist.tcl`; `pattern` bench written by `designs/edram/benches/make_pattern.tcl` and signed off on the schematic; retention bench, layout and fault not built yet |

## 2 Set-up

The project runs on a machine with ngspice 45, Magic 8.3, KLayout, Netgen, tclsh 8.6 with tcllib, OpenVAF, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). No package registry that the project reaches serves the OpenVAF compiler (PyPI holds only Python bindings of its interpreter, and Debian has no package), so `.ci/run` takes the `openvaf` on the machine's path and fails when it is missing. The layout checks and the Python tests run under `$PYTHON_EXE` (default `/opt/eda/bin/python3`), a Python with the klayout module, numpy and pytest; `.ci/run` installs pytest there when it is missing. Every make target sets `PDK=ihp-sg13g2`.

The two set-up commands are given below.

| Command | What it does |
|---|---|
| `bash .ci/run` | the main job: installs missing packages, builds every netlist and layout, runs the tests and signs off every block |
| `make all test` | the build and the tests alone: tcltest (its summary line reads `N passed, N failed`) and pytest under `$PYTHON_EXE` |

## 3 Sign-off

Sign-off uses `signoff`, a command that the project needs on the machine and does not ship. `signoff run signoff/ota.toml` runs the kit's DRC and LVS, extracts parasitics, runs the project's benches on the extracted netlist at the corners of `signoff/ota.limits.toml` and holds each figure against that table. The last line of its output decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` and is still unmet.

The specification tables `signoff/NAME.limits.toml` are locked copies and are never edited here.

## 4 Flow

A block is built in the stages below, each reading only what the stage before it wrote.

| Stage | Command | Writes |
|---|---|---|
| Device tables | `tclsh bin/omegm gmid` (`make gmid`) | `build/gmid/CORNER/DEVICE.tsv` at a 5 um finger for tt, ss, ff, sf and fs, and `build/gmid_wW/` at fingers of 0.3, 1, 2, 10 and 20 um for tt, ss and ff |
| Sizing | `tclsh bin/omegm size designs/NAME/targets.tcl` (`ota`, `opamp`) | `build/NAME/NAME.params.tcl`, `build/NAME/predicted.tsv` (figures at tt and 1.2 V, with VDS and VDSAT of every stacked device in mV as rows `vds_DEVICE_mv` and `vdsat_DEVICE_mv`) |
| Netlist | `tclsh bin/omegm netlist designs/NAME/NAME.params.tcl` | `build/netlist/NAME.spice` |
| Layout | Magic Tcl under `designs/NAME/layout/`, leaf cells in `layout/` | `build/mag/`, `build/gds/NAME.gds`, `build/layout/NAME.groups` |
| Centroid check | `make centroid` (`layout/centroid.py`) | a line for each matched group |
| Benches | ngspice decks in `designs/NAME/benches/` | figures as `name = number` |
| Sign-off | `signoff run signoff/NAME.toml` | `build/signoff/NAME/` |
| Macromodels | `openvaf`, `tclsh bin/omegm model NAME` (`make models`) | `build/osdi/amplifier.osdi`, `build/models/NAME.spice` |
| Model check | `make check-models`, after sign-off | a line for each figure of each model |
| Crossings | `make crossings`, outside CI | figures at the crossings of the specification's ranges, at 1.08 and 1.32 V |

The headroom rows of the amplifiers are measured by `omegm margin PARAMS -circuit DECK`, which sign-off runs as a command bench at each corner. It finds every MOS device of the params among the instances of the netlist that sign-off hands it (extraction renames devices and splits them into fingers) by model, gate, body, drain and source in either order, length and finger width, and fails when a device, one of its fingers or a unique match is missing. It prints the least VDS less VDSAT over the fingers of every device that is not diode-connected, and of them all as `margin_mv`.

The params file lists the block's ports and every device with its kind, total width, length, finger count and terminals, in um. A resistor (kind `res`, rppd) has the keys `w`, `l`, `p`, `n` and `b`, and a capacitor (kind `cap`, cap_cmim) the keys `w`, `l`, `p` and `n`, neither with a finger count. Both amplifiers' params files are written by the sizer from `designs/NAME/targets.tcl`. `make size` renews the committed copies, and sign-off holds each equal to the copy that the build writes under `build/`. The sizer solves each amplifier's quiescent point on the tables of the two finger widths around each device's own finger, and `make predict` (`checker/predict.py`) holds its gain, GBW and current within 30 %, its pair sigma within 20 % and its VDS and VDSAT of every stacked device within 10 mV of ngspice at tt and 1.2 V. The sizing of each amplifier is described in `doc/ota_sizing.md` and `doc/opamp_sizing.md`.

Every width and length must be a plain decimal that converts to a finite positive number of um, so `1e400` (infinity) and `1e-400` (zero) are refused. A MOS device is held against the bounds of the kit's KLayout PyCell technology file, which are the same for sg13_lv_nmos and sg13_lv_pmos and are listed in the table below. The PyCell divides `w` by the finger count, so the width bounds hold one finger, and a total width over 1000 um cannot be laid out. The reader names the file, the line, the value and the bound of every size that it refuses.

| Size | Least | Greatest | Keys (nmos_ and pmos_) |
|---|---|---|---|
| Finger width (`w` / `nf`) | 0.15 um | 10 um | `minW`, `maxW` |
| Length (`l`) | 0.13 um | 10 um | `minL`, `maxL` |
| Finger count (`nf`) | 1 | 100 | `maxNG` |
| Total width (`w`) | 0.15 um | 1000 um (100 fingers of 10 um) | `maxNG` times `maxW` |

The amplifiers' macromodel is one Verilog-A module, `views/veriloga/amplifier.va`: an input transconductance into a first node, a second transconductance into the output, a Miller capacitor with its nulling resistor, an input offset, a soft clamp at the output window's edges, the supply current and the reference input. `omegm model NAME` writes the card of `ota` or `opamp` from the block's operating point at tt, 1.2 V and 27 C: the transconductances, output conductances, VDSATs of the output stacks and node capacitances of the devices, Cc and Rz as drawn, the offset and current of the follower, and the first stage's resistance from the gain of the block's own loop bench. The node capacitance that stands in for the poles left out (the first stage's node of `opamp`, the output node of `ota`) is fitted until the card's GBW lies within 0.2 % of the block's. The card defines a subcircuit of the block's name and ports, so that every bench of the block runs on it; its phase margin is not fitted. `make check-models` runs each card in the block's loop bench and holds its gain (as a ratio in V/V) and GBW within 10 % of the extracted figures at tt and 1.2 V that sign-off left in `build/signoff/NAME/spec/values.csv`.
