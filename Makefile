# ==============================================================================
# Makefile  Build, test and sign-off of the omegm blocks
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

OMEGM   := tclsh bin/omegm
BLOCKS  := ota opamp
CELLS   := $(BLOCKS) decay

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layouts test signoff clean

all: netlists layouts gmid build/ota/ota.params.tcl build/opamp/opamp.params.tcl

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

define netlist_rule
build/netlist/$(1).spice: designs/$(1)/$(1).params.tcl omegm/params.tcl omegm/netlist.tcl
	$$(OMEGM) netlist $$< -o $$@
endef

$(foreach block,$(BLOCKS),$(eval $(call netlist_rule,$(block))))

# The decay cell's params are written by its own generator; sign-off holds
# the committed copy equal to the one written here. Its netlist carries the
# amplifier's subcircuit, so it follows the amplifier's params too.
all: build/decay/decay.params.tcl

build/decay/decay.params.tcl: designs/decay/make_params.tcl
	mkdir -p $(@D)
	tclsh designs/decay/make_params.tcl -o $@

build/netlist/decay.spice: designs/decay/decay.params.tcl designs/opamp/opamp.params.tcl omegm/params.tcl omegm/netlist.tcl
	mkdir -p $(@D)
	$(OMEGM) netlist $< -o $@

# The store's netlist and benches are written by their own Tcl
# generators; sign-off holds the committed copies equal to these.
all: build/netlist/edram.spice build/netlist/edram_column.spice build/edram/pattern.sp build/edram/retention.sp

build/netlist/edram.spice: designs/edram/make_netlist.tcl designs/edram/leaf.spice
	tclsh designs/edram/make_netlist.tcl -o $@

build/netlist/edram_column.spice: designs/edram/make_netlist.tcl designs/edram/leaf.spice
	tclsh designs/edram/make_netlist.tcl -column -o $@

build/edram/pattern.sp: designs/edram/benches/make_pattern.tcl
	mkdir -p $(@D)
	tclsh designs/edram/benches/make_pattern.tcl -o $@

build/edram/retention.sp: designs/edram/benches/make_retention.tcl
	mkdir -p $(@D)
	tclsh designs/edram/benches/make_retention.tcl -o $@

# ------------------------------------------------------------------------------
# Extracted decay cell
# ------------------------------------------------------------------------------

# The decay cell's benches run on Magic's extraction with the parallel
# fingers of every device merged into one instance with m, which simulates
# the same circuit with a fifth of the device evaluations; signoff/decay.toml
# names the merged netlist as the one to sign off.
all: build/merged/decay.spice

build/extracted/decay.spice: build/gds/decay.gds build/netlist/decay.spice signoff/decay.toml
	signoff extract -D extracted= --out build/extract/decay signoff/decay.toml decay

build/merged/decay.spice: build/extracted/decay.spice omegm/merge.tcl
	$(OMEGM) merge $< -o $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

SYMBOLS := $(CELLS:%=build/symbols/%.sym)
LEFS    := $(CELLS:%=build/lef/%.lef)

# outputs drawn on the symbol's right side, where not OUT alone
SYMBOL_OUTPUTS_decay := -outputs Y

# macromodel cards and the compiled Verilog-A module of each
MODEL_BLOCKS     := ota opamp decay edram
MODEL_OSDI_ota   := build/osdi/amplifier.osdi
MODEL_OSDI_opamp := build/osdi/amplifier.osdi
MODEL_OSDI_decay := build/osdi/decay.osdi
MODEL_OSDI_edram := build/osdi/edram.osdi

# The store's pattern bench probes inner nodes, so its model runs a deck
# of the same stimuli written by the same generator.
MODEL_DECK_edram := --deck build/edram/pattern_model.sp
CARDS            := $(MODEL_BLOCKS:%=build/models/%.spice)
OSDIS            := $(sort $(foreach block,$(MODEL_BLOCKS),$(MODEL_OSDI_$(block))))

.PHONY: symbols lefs views

all: symbols lefs

symbols: $(SYMBOLS)

lefs: $(LEFS)

define symbol_rule
build/symbols/$(1).sym: designs/$(1)/$(1).params.tcl omegm/params.tcl omegm/symbol.tcl
	$$(OMEGM) symbol $$< -o $$@ $$(SYMBOL_OUTPUTS_$(1))
endef

$(foreach block,$(CELLS),$(eval $(call symbol_rule,$(block))))

# The committed copies under views/ are renewed here and nowhere else;
# sign-off holds each equal to the one just built.
views: $(NETLISTS) build/netlist/edram.spice build/netlist/edram_column.spice $(SYMBOLS) $(LEFS) $(CARDS)
	mkdir -p views/netlist views/symbols views/lef views/models
	cp $(NETLISTS) build/netlist/edram.spice build/netlist/edram_column.spice views/netlist/
	cp $(SYMBOLS) views/symbols/
	cp $(LEFS) views/lef/
	cp $(CARDS) views/models/

# ------------------------------------------------------------------------------
# Verilog-A macromodels
# ------------------------------------------------------------------------------

# OpenVAF compiles each module; omegm model writes each amplifier's card
# from its operating point at tt and 1.2 V, with one capacitance fitted to
# the block's own loop bench, and the decay cell's card from its own
# operating point and the card of its amplifier.
.PHONY: models check-models

all: models

models: $(CARDS) $(OSDIS)

build/osdi/%.osdi: views/veriloga/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

build/models/ota.spice build/models/opamp.spice: build/models/%.spice: build/netlist/%.spice designs/%/benches/op.sp \
    designs/%/benches/loop.sp omegm/model.tcl build/osdi/amplifier.osdi
	$(OMEGM) model $* -osdi build/osdi/amplifier.osdi -o $@

build/models/decay.spice: build/netlist/decay.spice designs/decay/decay.params.tcl build/models/opamp.spice omegm/model.tcl
	$(OMEGM) model decay -amplifier build/models/opamp.spice -o $@

# The store's card takes its read delays from the schematic at tt and
# 1.2 V; its retention is the 1 ms hold that the retention bench runs.
build/models/edram.spice: build/netlist/edram.spice omegm/model.tcl
	$(OMEGM) model edram -retention 1e-3 -o $@

build/edram/pattern_model.sp: designs/edram/benches/make_pattern.tcl
	mkdir -p $(@D)
	tclsh designs/edram/benches/make_pattern.tcl -model -o $@

# Sign-off leaves the extracted figures in values.csv, so this runs after
# it and fails where that file is missing.
check-models: $(CARDS) $(OSDIS) build/edram/pattern_model.sp
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	@status=0; $(foreach block,$(MODEL_BLOCKS),\
	    $(PYTHON_EXE) checker/models.py --block $(block) --card build/models/$(block).spice \
	        --osdi $(MODEL_OSDI_$(block)) --values build/signoff/$(block)/spec/values.csv \
	        --benches designs/$(block)/benches --work build/checker/models $(MODEL_DECK_$(block)) || status=1;) exit $$status

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

include layout/layout.mk

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

GMID_JOBS   ?= 2
GMID_TABLES := $(foreach corner,tt ss ff sf fs,$(foreach device,sg13_lv_nmos sg13_lv_pmos,build/gmid/$(corner)/$(device).tsv))

.PHONY: gmid

gmid: $(GMID_TABLES)

# One run writes all ten tables, so they form one grouped target.
$(GMID_TABLES) &: omegm/gmid.tcl
	$(OMEGM) gmid -jobs $(GMID_JOBS)

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# The build sizes into build/, and sign-off holds the committed params equal
# to that output; make size is the designer's step that renews them.
SIZE_TABLES  := $(foreach corner,tt ss ff,$(foreach device,sg13_lv_nmos sg13_lv_pmos,build/gmid/$(corner)/$(device).tsv))
FINGERS      := 0.3 1 2 10 20
FINGER_SETS  := $(foreach finger,$(FINGERS),$(SIZE_TABLES:build/gmid/%=build/gmid_w$(finger)/%))
SIZE_INPUTS  := omegm/stack.tcl omegm/gmid.tcl $(SIZE_TABLES) $(FINGER_SETS)
OTA_INPUTS   := designs/ota/targets.tcl omegm/size_ota.tcl $(SIZE_INPUTS)
OPAMP_INPUTS := designs/opamp/targets.tcl omegm/size_opamp.tcl omegm/size_ota.tcl $(SIZE_INPUTS)

.PHONY: size

# Each device reads the tables of the two finger widths around its own,
# because the current per width at equal bias grows with the finger.
define finger_rule
$$(SIZE_TABLES:build/gmid/%=build/gmid_w$(1)/%) &: omegm/gmid.tcl
	$$(OMEGM) gmid -corner tt -corner ss -corner ff -width $(1) -o build/gmid_w$(1) -jobs $$(GMID_JOBS)
endef

$(foreach finger,$(FINGERS),$(eval $(call finger_rule,$(finger))))

build/ota/ota.params.tcl build/ota/predicted.tsv &: $(OTA_INPUTS)
	$(OMEGM) size designs/ota/targets.tcl -o build/ota/ota.params.tcl -p build/ota/predicted.tsv

build/opamp/opamp.params.tcl build/opamp/predicted.tsv &: $(OPAMP_INPUTS)
	$(OMEGM) size designs/opamp/targets.tcl -o build/opamp/opamp.params.tcl -p build/opamp/predicted.tsv

size: $(OTA_INPUTS) $(OPAMP_INPUTS)
	$(OMEGM) size designs/ota/targets.tcl -o designs/ota/ota.params.tcl -p build/ota/predicted.tsv
	$(OMEGM) size designs/opamp/targets.tcl -o designs/opamp/opamp.params.tcl -p build/opamp/predicted.tsv

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	@status=0; tclsh tests/tcl/all.tcl || status=1; \
	    $(PYTHON_EXE) -m pytest -q -p no:cacheprovider tests/py || status=1; exit $$status

signoff: all
	@for block in $(CELLS) edram; do signoff run signoff/$$block.toml || exit 1; done

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Own checks
# ------------------------------------------------------------------------------

.PHONY: predict offset500

predict: build/ota/predicted.tsv build/netlist/ota.spice build/opamp/predicted.tsv build/netlist/opamp.spice
	@status=0; for block in ota opamp; do \
	    $(PYTHON_EXE) checker/predict.py --predicted build/$$block/predicted.tsv --netlist build/netlist/$$block.spice \
	        --bench-dir designs/$$block/benches --work build/checker/predict/$$block --cell $$block || status=1; \
	done; exit $$status

# signoff sim leaves one run folder for each sample, and the statistics are read from those logs.
offset500: build/netlist/ota.spice build/gds/ota.gds
	signoff sim signoff/ota.toml offset --samples 500 --at vdd=1.08
	$(PYTHON_EXE) checker/offset_stats.py build/signoff/ota.sim.offset/spec/offset --figure offset_mv --samples 500

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# The decay cell's settling moves with the passives as much as with the
# devices, so each process corner runs with typical and extreme passives.
CROSSINGS              := ss_cold ff_hot ss_fast_passives ff_slow_passives
DECAY_CROSSINGS        := ss_cold ff_hot tt_slow_passives tt_fast_passives ss_typical_passives \
                          ff_typical_passives ss_fast_passives ff_slow_passives
DECAY_CROSSING_BENCHES := cases range final

EDRAM_CROSSINGS        := $(DECAY_CROSSINGS)

.PHONY: crossings crossings-amplifiers crossings-decay crossings-edram

# Each corner of the crossings files carries its own temperature and
# passives; every corner runs at both supply extremes, and a missed row
# fails the target at the end.
crossings:
	@status=0; $(MAKE) --no-print-directory crossings-amplifiers || status=1; \
	    $(MAKE) --no-print-directory crossings-decay || status=1; \
	    $(MAKE) --no-print-directory crossings-edram || status=1; exit $$status

crossings-amplifiers: build/netlist/ota.spice build/gds/ota.gds build/netlist/opamp.spice build/gds/opamp.gds
	@status=0; for corner in $(CROSSINGS); do \
	    signoff sim designs/ota/crossings.toml loop op swing --corner $$corner --at vdd=1.08,1.32 || status=1; \
	    signoff sim designs/opamp/crossings.toml loop op swing rload --corner $$corner --at vdd=1.08,1.32 || status=1; \
	done; exit $$status

# The settling benches calibrate the trim at 1.2 V and 27 C on the
# crossing's own process and passives before they run its temperature.
crossings-decay: build/merged/decay.spice
	@status=0; for corner in $(DECAY_CROSSINGS); do \
	    signoff sim designs/decay/crossings.toml $(DECAY_CROSSING_BENCHES) --corner $$corner --at vdd=1.08,1.32 || status=1; \
	done; exit $$status

# The store runs on the schematic, its pattern and retention benches at
# every crossing, without the mismatch samples of the yield row.
crossings-edram: build/netlist/edram.spice build/netlist/edram_column.spice
	@status=0; for corner in $(EDRAM_CROSSINGS); do \
	    signoff sim designs/edram/crossings.toml pattern retention --corner $$corner --at vdd=1.08,1.32 --samples 0 || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Datasheets
# ------------------------------------------------------------------------------

.PHONY: datasheets

# Each datasheet is written from the block's last sign-off run, so CI makes
# them after signoff run. A block whose inputs are missing fails with its
# name, and the other blocks are still written.
# The store has no layout yet, so its datasheet is written from the
# schematic and takes no GDS.
DATASHEET_BLOCKS := ota opamp decay edram
DATASHEET_DRAWN  := ota opamp decay

datasheets:
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	@command -v gnuplot >/dev/null || { echo "gnuplot is missing (Debian package gnuplot-nox); it draws the datasheets' plots" >&2; exit 1; }
	@status=0; for block in $(DATASHEET_BLOCKS); do \
	    missing=""; gds=""; \
	    case " $(DATASHEET_DRAWN) " in *" $$block "*) gds=build/gds/$$block.gds;; esac; \
	    for input in build/signoff/$$block/report.json build/signoff/$$block/spec/values.csv \
	                 $$gds designs/$$block/datasheet.toml; do \
	        test -f $$input || missing="$$missing $$input"; \
	    done; \
	    if [ -n "$$missing" ]; then \
	        echo "datasheet of $$block not written, missing:$$missing" >&2; status=1; continue; \
	    fi; \
	    $(OMEGM) datasheet $$block -report build/signoff/$$block -o doc/$$block.md \
	        -picture doc/$${block}_layout.png || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Own rule measurements
# ------------------------------------------------------------------------------

RULES_LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

RULES_BLOCKS := ota opamp decay edram_array edram_heads

.PHONY: rules

rules: $(RULES_BLOCKS:%=build/gds/%.gds)
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	@status=0; for block in $(RULES_BLOCKS); do \
	    $(PYTHON_EXE) rules/latchup.py build/gds/$$block.gds --layers $(RULES_LAYERS) || status=1; \
	    $(PYTHON_EXE) rules/wide_metal.py build/gds/$$block.gds --layers $(RULES_LAYERS) || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Headroom margin
# ------------------------------------------------------------------------------

.PHONY: margin

# Every MOS that is not a diode is held, the bias network included.
margin: build/netlist/ota.spice build/netlist/opamp.spice
	@status=0; for block in ota opamp; do \
	    $(PYTHON_EXE) checker/margin.py --params designs/$$block/$$block.params.tcl --netlist build/netlist/$$block.spice \
	        --bench designs/$$block/benches/op.sp --work build/checker/margin/$$block --pending signoff/pending || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Decay reference
# ------------------------------------------------------------------------------

.PHONY: reference

# The file is committed beside its generator and renewed only here.
reference:
	$(PYTHON_EXE) checker/decay_reference.py --output designs/decay/benches/reference.inc
