# ==============================================================================
# layout.mk  Magic builds of the block layouts
# ==============================================================================

LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_MAGIC   := magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC)

# leaf cells by kind, each with the common painting
LEAF_COMMON    := layout/leaf.tcl
LEAF_MOS       := $(LEAF_COMMON) layout/leaf_mos.tcl
LEAF_TAP       := $(LEAF_COMMON) layout/leaf_tap.tcl
LEAF_PASSIVE   := $(LEAF_COMMON) layout/leaf_passive.tcl

# the shared tiler of the amplifier blocks
TILER          := layout/tiler.tcl omegm/params.tcl $(LEAF_MOS) $(LEAF_TAP) layout/fix_gds.py

# ------------------------------------------------------------------------------
# Amplifier blocks
# ------------------------------------------------------------------------------

# Each block's floor plan, designs/BLOCK/layout/BLOCK.tcl, runs the tiler,
# which writes the GDS, the .mag and the matched groups together. Magic
# reads commands from standard input once the script ends, so it gets none;
# the tiler deletes its old outputs first, so test -s catches a run that
# wrote nothing. A GDS that the repair fails on is deleted, so that the next
# make does not take it for a finished one.
define tiler_rule
build/gds/$(1).gds build/layout/$(1).groups &: designs/$(1)/$(1).params.tcl designs/$(1)/layout/$(1).tcl \
                                               $$(TILER) $(2)
	@test -r $$(LAYOUT_MAGICRC) || { echo "no Magic start-up file at $$(LAYOUT_MAGICRC); set PDK_ROOT" >&2; exit 1; }
	@test -n "$$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$$(LAYOUT_MAGIC) designs/$(1)/layout/$(1).tcl </dev/null
	test -s build/gds/$(1).gds
	test -s build/layout/$(1).groups
	$$(PYTHON_EXE) layout/fix_gds.py build/gds/$(1).gds || { rm -f build/gds/$(1).gds; exit 1; }
endef

# folded-cascode OTA
$(eval $(call tiler_rule,ota,))

# two-stage amplifier, with its compensation network beside the rows
$(eval $(call tiler_rule,opamp,$(LEAF_PASSIVE)))

# ------------------------------------------------------------------------------
# Decay cell
# ------------------------------------------------------------------------------

# The decay cell places the amplifier's layout as built, read from
# build/mag, so the amplifier's build comes first; its floor plan writes
# the matched groups of its resistor units beside the GDS.
DECAY_PLAN := designs/decay/layout/decay.tcl designs/decay/layout/array.tcl layout/place.tcl \
              $(TILER) $(LEAF_PASSIVE)

build/gds/decay.gds build/layout/decay.groups &: designs/decay/decay.params.tcl designs/opamp/opamp.params.tcl \
                                                 $(DECAY_PLAN) build/gds/opamp.gds
	@test -r $(LAYOUT_MAGICRC) || { echo "no Magic start-up file at $(LAYOUT_MAGICRC); set PDK_ROOT" >&2; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(LAYOUT_MAGIC) designs/decay/layout/decay.tcl </dev/null
	test -s build/gds/decay.gds
	test -s build/layout/decay.groups
	$(PYTHON_EXE) layout/fix_gds.py build/gds/decay.gds || { rm -f build/gds/decay.gds; exit 1; }

# ------------------------------------------------------------------------------
# Coefficient store's gain-cell array
# ------------------------------------------------------------------------------

# The array, the single cell inside the same ties and ring, and the array
# with its column heads are built by one floor plan; each writes
# build/mag/gain_cell.mag, so they run one at a time. Their netlists come
# from the store's netlist writer.
STORE_PLAN := designs/edram/layout/store_array.tcl designs/edram/layout/gain_cell.tcl \
              $(LEAF_MOS) $(LEAF_TAP) $(LEAF_PASSIVE)

build/gds/edram_heads.gds: designs/edram/layout/edram_heads.tcl $(STORE_PLAN) | build/gds/edram_array.gds
build/gds/edram_array.gds: designs/edram/layout/edram_array.tcl $(STORE_PLAN) | build/gds/edram_cell.gds
build/gds/edram_cell.gds: designs/edram/layout/edram_cell.tcl $(STORE_PLAN)

build/gds/edram_heads.gds build/gds/edram_array.gds build/gds/edram_cell.gds:
	@test -r $(LAYOUT_MAGICRC) || { echo "no Magic start-up file at $(LAYOUT_MAGICRC); set PDK_ROOT" >&2; exit 1; }
	$(LAYOUT_MAGIC) designs/edram/layout/$(basename $(@F)).tcl </dev/null
	test -s $@

build/netlist/edram_array.spice: designs/edram/make_netlist.tcl designs/edram/leaf.spice
	tclsh designs/edram/make_netlist.tcl -array -o $@

build/netlist/edram_cell.spice: designs/edram/make_netlist.tcl designs/edram/leaf.spice
	tclsh designs/edram/make_netlist.tcl -cell -o $@

build/netlist/edram_heads.spice: designs/edram/make_netlist.tcl designs/edram/leaf.spice
	tclsh designs/edram/make_netlist.tcl -heads -o $@

# The drawn cells are built with the rest, and signoff/edram.toml judges
# them by drc, lvs and the fault rbl_short.
.PHONY: edram-array

edram-array: build/gds/edram_array.gds build/gds/edram_cell.gds build/gds/edram_heads.gds \
             build/netlist/edram_array.spice build/netlist/edram_cell.spice build/netlist/edram_heads.spice

all: edram-array

# ------------------------------------------------------------------------------
# Passive leaf cells' test block
# ------------------------------------------------------------------------------

PASSIVES_CASE := tests/cases/passives

build/netlist/passives.spice: $(PASSIVES_CASE)/passives.params.tcl omegm/params.tcl omegm/netlist.tcl
	$(OMEGM) netlist $< -o $@

build/gds/passives.gds: $(PASSIVES_CASE)/passives.params.tcl $(PASSIVES_CASE)/passives.tcl omegm/params.tcl \
                        $(LEAF_PASSIVE) $(LEAF_TAP) layout/fix_gds.py
	@test -r $(LAYOUT_MAGICRC) || { echo "no Magic start-up file at $(LAYOUT_MAGICRC); set PDK_ROOT" >&2; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(LAYOUT_MAGIC) $(PASSIVES_CASE)/passives.tcl </dev/null
	test -s $@
	$(PYTHON_EXE) layout/fix_gds.py $@ || { rm -f $@; exit 1; }

# An analog configuration without a bench cannot pass spec, so the block is
# judged by drc and lvs alone.
.PHONY: passives

passives: build/gds/passives.gds build/netlist/passives.spice
	signoff run $(PASSIVES_CASE)/passives.toml --only drc,lvs

# ------------------------------------------------------------------------------
# LEF abstracts
# ------------------------------------------------------------------------------

# The tiler writes the .mag together with the GDS, so the GDS stands for both.
build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@test -r $(LAYOUT_MAGICRC) || { echo "no Magic start-up file at $(LAYOUT_MAGICRC); set PDK_ROOT" >&2; exit 1; }
	LEF_BLOCK=$* $(LAYOUT_MAGIC) layout/lef.tcl </dev/null
	test -s $@

# ------------------------------------------------------------------------------
# Common-centroid check
# ------------------------------------------------------------------------------

# Blocks with matched groups; each tiler writes build/layout/BLOCK.groups
# beside its GDS.
CENTROID_BLOCKS := ota opamp decay

.PHONY: centroid

centroid: $(CENTROID_BLOCKS:%=build/gds/%.gds) $(CENTROID_BLOCKS:%=build/layout/%.groups)
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	@status=0; for block in $(CENTROID_BLOCKS); do \
	    $(PYTHON_EXE) layout/centroid.py build/gds/$$block.gds build/layout/$$block.groups \
	        designs/$$block/$$block.params.tcl || status=1; \
	done; exit $$status
