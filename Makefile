export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export PYTHON_EXE ?= /opt/eda/bin/python3

REQUESTS := $(sort $(wildcard requests/*.toml))
CELLS := $(notdir $(basename $(REQUESTS)))
# cells without devices, which neither LVS can compare, get the ring check instead
RING_CELLS := $(filter guard_ring_%,$(CELLS))
# the kit's LVS deck can't measure a project spiral, so the spiral check stands in for it
SPIRAL_CELLS := $(filter spiral_%,$(CELLS))
LVS_CELLS := $(filter-out $(RING_CELLS) $(SPIRAL_CELLS),$(CELLS))
SOURCES := $(wildcard waitlessrf/*.py waitlessrf/*/*.py)
CONFIGS := signoff/primitives.toml signoff/lna.toml

.PHONY: all lvs rings spirals layout pytest signoff test pending clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds) build/lna/lna.spice

# the schematics of lna, lna_core and lna_bias, the core benches' stand-in bias and the wake bench's
# schedule, from the sized parameters
build/lna/lna.spice: blocks/lna.toml $(SOURCES)
	$(PYTHON) -m waitlessrf.blocks.lna netlist

define CELL_RULE
build/$(1)/$(1).gds: requests/$(1).toml $(SOURCES) $(if $(filter %_pair,$(1)),build/$(1:_pair=)/$(1:_pair=).gds) \
		$(if $(filter %_ring,$(1)),build/$(1:_ring=)/$(1:_ring=).gds $(foreach ring,$(RING_CELLS),build/$(ring)/$(ring).gds))
	$(PYTHON) -m waitlessrf build $$<
endef
$(foreach cell,$(CELLS),$(eval $(call CELL_RULE,$(cell))))

lvs: $(foreach cell,$(LVS_CELLS),build/lvs/$(cell).ok)

build/lvs/%.ok: build/$$*/$$*.gds
	$(PYTHON) -m waitlessrf.klayout_lvs $*
	touch $@

rings: $(foreach cell,$(RING_CELLS),build/rings/$(cell).ok)

build/rings/%.ok: build/$$*/$$*.gds
	mkdir -p build/rings
	$(PYTHON) -m waitlessrf.checks.ring_net build/$*/$*.gds ring
	touch $@

spirals: $(foreach cell,$(SPIRAL_CELLS),build/spirals/$(cell).ok)

build/spirals/%.ok: build/$$*/$$*.gds requests/$$*.toml
	mkdir -p build/spirals
	$(PYTHON) -m waitlessrf.checks.spiral build/$*/$*.gds requests/$*.toml
	touch $@

layout: $(foreach cell,$(CELLS),build/layout/$(cell).ok)

# the guard-ring check takes the ring kind that the cell's request names
build/layout/%.ok: build/$$*/$$*.gds requests/$$*.toml
	mkdir -p build/layout
	kind=$$($(PYTHON) -m waitlessrf ring requests/$*.toml) && \
	$(PYTHON) -m waitlessrf.checks.guard_ring build/$*/$*.gds --ring $$kind
	$(PYTHON) -m waitlessrf.checks.pin_grid build/$*/$*.gds
	$(PYTHON) -m waitlessrf.checks.wide_metal build/$*/$*.gds
	$(PYTHON) -m waitlessrf.checks.latch_up build/$*/$*.gds
	touch $@

pytest:
	$(PYTHON) -m pytest -q -n 2 --dist loadgroup

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all lvs rings spirals layout
	$(MAKE) pytest
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build
