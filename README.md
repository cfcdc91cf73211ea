# omegm

omegm is a sizing tool written in Tcl for the 1.2 V CMOS devices of the IHP SG13G2 kit (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). It turns a block's design targets into a sized SPICE netlist, ngspice testbenches and a Magic layout, and writes the block's datasheet from the figures that sign-off measured. It is proven on the blocks of a continuous-time analog ODE-solver tile, after the dissertation "Solving differential equations in analog domain" (NOVA University Lisbon, 2023), sections 4.1 to 5.3.

## 1 Blocks

The release holds the four blocks listed below. The OTA, the two-stage amplifier and the decay cell are built and judged by their sign-off after extraction. The store is built on the schematic and its sign-off judges the pattern and retention benches there. Of its layout only the 8x8 array of gain cells and the precharge and park devices of its columns are drawn, which the same sign-off holds to the kit's DRC, to LVS and to the fault `rbl_short`; the rest of its periphery is not drawn yet. The open items of every block stand in `signoff/pending`, and a block is signed off only where its sign-off ends with SIGNOFF PASS.

| Block | Cell | State |
|---|---|---|
| Folded-cascode OTA | `ota` | sized by `omegm size`, netlist, benches, layout, common-centroid check and three planted faults; open items in `signoff/pending` |
| Two-stage amplifier | `opamp` | sized by `omegm size`, netlist, benches, layout, views and two planted faults; the headroom row is measured on the extracted netlist |
| Exponential-decay solver cell | `decay` | params generator, two placed `opamp`, rppd coefficient banks with a T network and a bypassed line for bank B's low bits, Cf with a 3-bit trim set by a calibration in the benches, forward-Euler reference (`make reference`), `cases` and `range` benches, a layout built from the params, and a sign-off of the extracted layout, its parallel fingers merged by `omegm merge`, with one planted fault |
| Gain-cell eDRAM coefficient store | `edram` | 2T gain cell with a cap_cmim node, 8x8 array and periphery from the project's own leaf circuits, written by `designs/edram/make_netlist.tcl`; `pattern` and `retention` benches written by `designs/edram/benches/make_pattern.tcl` and `make_retention.tcl` and signed off on the schematic; the layout of the 8x8 gain-cell array with the precharge and park devices of its columns and the fault `rbl_short`, checked by the same sign-off; the rest of the periphery's layout not drawn yet |

## 2 Set-up

The project runs on a machine with ngspice 45, Magic 8.3, KLayout, Netgen, tclsh 8.6 with tcllib, OpenVAF, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). No package registry that the project reaches serves the OpenVAF compiler (PyPI holds only Python bindings of its interpreter, and Debian has no package), so `.ci/run` takes the `openvaf` on the machine's path and fails when it is missing. The layout checks and the Python tests run under `$PYTHON_EXE` (default `/opt/eda/bin/python3`), a Python with the klayout module, numpy and pytest; `.ci/run` installs pytest there when it is missing. The datasheets' plots are drawn by gnuplot, which `.ci/run` installs from the Debian package gnuplot-nox when it is missing. Every make target sets `PDK=ihp-sg13g2`.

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
| Store's array | `make edram-array` (part of `make all`; judged by `signoff run signoff/edram.toml`) | `build/gds/edram_array.gds`, `build/gds/edram_cell.gds` (one cell in the array's ties), `build/gds/edram_heads.gds` (the array with its column heads), their netlists from `make_netlist.tcl -array`, `-cell` and `-heads` |
| Benches | ngspice decks in `designs/NAME/benches/` | figures as `name = number` |
| Sign-off | `signoff run signoff/NAME.toml` | `build/signoff/NAME/` |
| Macromodels | `openvaf`, `tclsh bin/omegm model NAME` (`make models`) | `build/osdi/amplifier.osdi`, `build/osdi/decay.osdi`, `build/osdi/edram.osdi`, `build/models/NAME.spice` |
| Model check | `make check-models`, after sign-off | a line for each figure of each model |
| Extracted decay cell | `signoff extract` and `tclsh bin/omegm merge` (`make build/merged/decay.spice`) | `build/extracted/decay.spice`, and `build/merged/decay.spice` with the parallel MOS fingers of each device joined into one device with `m`, which the decay sign-off simulates |
| Datasheet | `tclsh bin/omegm datasheet NAME` (`make datasheets`, after sign-off) | `doc/NAME.md`, its layout picture `doc/NAME_layout.png` and its plots `doc/NAME_PLOT.svg` |
| Crossings | `make crossings` (`crossings-amplifiers`, `crossings-decay`), outside CI | figures at the crossings of the specification's ranges, at 1.08 and 1.32 V |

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

The decay cell's model, `views/veriloga/decay.va`, solves the cell's equation R0 Cf (Y - VCM)' = -a (Y - VCM) + b (VIN - VCM), with a = na/2 and b = nb/2 decoded from the words `A[5:0]` and `B[4:0]` and Cf from the trim word `T[2:0]` (3.55 pF plus 0.32, 0.64 and 1.28 pF). Each string of bank A that is switched on lowers Cf by a sixth of its own capacitance. Both amplifiers have one pole at their unity-gain frequency, a finite gain and an offset, and their outputs are held softly inside the amplifier's output window. The auxiliary input `U` passes 1/R0 while `UEN` is high, and bank B's T network loads `VIN` as drawn. `omegm model decay -amplifier CARD` writes the card from the cell's operating point at tt, 1.2 V and 27 C (the rppd unit's resistance, its capacitance from an AC run, the capacitors as drawn, the supply current and the references' inputs) and takes the amplifier's gain gm1 r1 gm2 r2, its unity-gain frequency gm1 / (2 pi Cc), its offset and its window from the card of `opamp`.

`make check-models` runs the decay card in the `cases` bench, calibration included, and holds the final value of every case (as its distance from VCM) and its settling ratio within 10 % of the extracted figures of the rows `final_deviation` and `settling` at tt and 1.2 V. `final_deviation` is a stretch row without a limit that keeps the sign that `final_error` drops. Sign-off keeps each distinct value of a row once, so the cases that repeat an earlier word (t2c1 and t2c3) have no value of their own, and the check fails when the count of values is not the count of distinct words. Every ngspice run of the check stops an analysis after 100,000 points and then fails. In a local `signoff sim` of the `cases` bench on the merged extraction of the layout of 6860bab at tt and 1.2 V, the model's final values lay within 0.21 % of the block's and its settling ratios 3.4 to 6.0 % above them. The block's calibration fell near the midpoint of codes 2 and 3 and so printed the worse code 2, while the model's calibration kept code 3, and one code moves the ratio by about 7 %.

The store's model, `views/veriloga/edram.va`, has the store's ports. OpenVAF compiles event statements and `transition()` without effect, so the model holds its 64 bits, the time of each row's last write and its 16 latches on inner nodes. The addressed row follows `D` while `WE` is high; when `RE` falls, the addressed row loads `QA` (even row) or `QB` (odd row), and each output crosses half the supply `trise` or `tfall` later. A row older than `retention` since its last write reads every bit inverted. `PRE_N` is not modelled, so a tile simulated on the model does not show that a precharge begun as `RE` falls reads every stored 1 as 0 (the store's datasheet, section 1). `omegm model edram -retention 1e-3` writes the card from a transient of the store's schematic at tt, 1.2 V and 27 C (0x00 written to row 0 and read, then row 2 read at the pattern's timing; the mean delay over the eight bits of `QA`) and its idle supply current. The store's pattern bench probes inner nodes, so `make_pattern.tcl -model` writes the model's own deck with the same stimuli, and `make check-models` compares that run with the sign-off's pattern run at tt and 1.2 V: every bit of every latch sample, and every output edge after the first read of its parity in order, with its delay from the falling `RE` within 10 %. The check fails when the two decks' stimuli differ. The store has no layout yet, so the comparison is made with the run on the schematic.

`omegm datasheet NAME` writes the datasheet of a block from its latest sign-off run in `build/signoff/NAME/` (`report.json`, `spec/values.csv` and the decks, logs and data files of each bench's runs). It takes the rows and corners from `signoff/NAME.toml` and the files that it includes, the sizes from the params file that the run read, and the words that no run can give from `designs/NAME/datasheet.toml`: the title, a description of the circuit, each port's direction and use (a bus as `A[5:0]`), and the plots. It may add a table of the timing within a cycle (`[[timing]]` rows, each an input port with its cycle, state and span in ns, after a `timing_text` that introduces them and before an optional `timing_note`), written after the ports, and a `characteristics_note` written after the electrical table. A plot is of one of five kinds, each drawn by gnuplot as an SVG beside the datasheet from the data that the benches write with `wrdata` or from the run's values. A `bode` plot takes the magnitude and phase vectors of a frequency-scaled file of a bench at the typical corner (process tt, at its own supply and temperature), a `steps` plot draws one panel for each file of a bench at the typical corner whose name matches a pattern, a `histogram` reads one value of a sampled row's figure from each sample's file and must give the mean and spread of the row's statistic, a `waves` plot stacks one panel for each named vector of a bench's file at the typical corner, and a `temperature` plot draws the values of named rows at one supply against temperature, a curve for each corner. A block whose configuration gives its cell no layout (the store) is described from the schematic netlist that the run read, whose hash the report must hold, with its kit devices counted through the hierarchy; its rows are taken from the run's items on the schematic, a row that the run could not measure is listed as not measured with the run's reason, and its layout section states that no layout is drawn. The electrical table gives each row's typical figure beside its worst. A new block needs its `datasheet.toml` and no new code. A missing or garbled input, a missing data file or a missing gnuplot fails the block's datasheet and leaves the older files as they were.
