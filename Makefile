PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := implant-6m78
CONFIG ?= implant-6m78
PATH_BUDGET_OHM := 2.0

TEST_CELLS := $(sort $(basename $(notdir $(wildcard layout/test/*.mag))))
LEAF_CELLS := $(wildcard layout/leaf/*.mag)
TEST_GDS := $(TEST_CELLS:%=build/gds/%.gds)
TILER := layout/tile.tcl layout/leaf/leaves.tcl engine/leaf_table.tcl engine/sizes.tcl $(LEAF_CELLS)

cell = rectifier_$(subst -,_,$(1))
RECTIFIER_GDS := $(foreach c,$(CONFIGS),build/gds/$(call cell,$(c)).gds)
NETLISTS := $(foreach c,$(CONFIGS),build/$(c)/$(call cell,$(c)).spice)

.PHONY: all gds netlists test check signoff signoff-leaves path-resistance clean
.DELETE_ON_ERROR:

all: gds netlists signoff

# layouts
gds: $(TEST_GDS) $(RECTIFIER_GDS)
	@test -n "$(TEST_CELLS)" || { echo "no test cells found in layout/test" >&2; exit 1; }

netlists: $(NETLISTS)

# Magic gets /dev/null as its input so that a script that does not quit fails instead of waiting.
build/gds/%.gds: layout/test/%.mag $(LEAF_CELLS) layout/write_gds.tcl | build/gds build/log
	@echo "magic: $* -> $@"
	@rm -f $@
	@CELL=$* GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/write_gds.tcl \
		</dev/null >build/log/$*.gds.log 2>&1 && test -s $@ || { \
		echo "magic failed to write $@, end of build/log/$*.gds.log:" >&2; \
		tail -n 40 build/log/$*.gds.log >&2; rm -f $@; exit 1; }

build/gds build/log:
	mkdir -p $@

# each configuration: size table, netlist from the sizes alone, layout from the tiler
define configuration
build/$(1)/sizes.tcl: sizes/$(1).tcl
	@mkdir -p $$(@D)
	cp $$< $$@

build/$(1)/$(call cell,$(1)).spice: build/$(1)/sizes.tcl engine/netlist.tcl engine/sizes.tcl
	tclsh engine/netlist.tcl $$< $$@

build/gds/$(call cell,$(1)).gds: build/$(1)/sizes.tcl $(TILER) | build/gds build/log
	@echo "magic: tile $(1) -> $$@"
	@rm -f $$@
	@SIZES=$$< GDS=$$@ MAG=build/$(1)/mag magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl \
		</dev/null >build/log/$(1).tile.log 2>&1 && test -s $$@ || { \
		echo "the tiler failed to write $$@, end of build/log/$(1).tile.log:" >&2; \
		tail -n 40 build/log/$(1).tile.log >&2; rm -f $$@; exit 1; }
endef
$(foreach c,$(CONFIGS),$(eval $(call configuration,$(c))))

# sign-off
signoff: gds netlists
	signoff run signoff/$(CONFIG).toml

signoff-leaves: $(TEST_GDS)
	signoff run signoff/leaves.toml

# conduction path of the netlist that signoff extracted in its last run
path-resistance:
	tclsh checks/path_resistance.tcl -limit $(PATH_BUDGET_OHM) \
		build/signoff/$(CONFIG)/netlists/$(call cell,$(CONFIG)).spice

# tests
test:
	tclsh tests/all.tcl

# own checks; the tiler leaves each rectifier's Magic hierarchy under build/CONFIG/mag
check: $(RECTIFIER_GDS)
	tclsh checks/guard_ring.tcl $(wildcard layout/test/*.mag) \
		$(foreach c,$(CONFIGS),build/$(c)/mag/$(call cell,$(c)).mag)

clean:
	rm -rf build
