# ==============================================================================
# Makefile  Build, test and sign-off of the omegm blocks
# ==============================================================================

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

OMEGM   := tclsh bin/omegm
BLOCKS  := ota

NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
LAYOUTS  := $(BLOCKS:%=build/gds/%.gds)

.PHONY: all netlists layouts test signoff clean

all: netlists layouts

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

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

include layout/layout.mk

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	tclsh tests/tcl/all.tcl

signoff: all
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

clean:
	rm -rf build
