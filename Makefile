PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Configurations that the engine sizes, and those of them that are laid out and signed off.
# tag-13m56 is left out because bin/rectgen size refuses it, its DC limiter having no window
# (doc/limiters.rst), and tests/limiter.test holds that refusal.
SIZED := implant-6m78 bench-1m
CONFIGS := implant-6m78
CONFIG ?= implant-6m78
PATH_BUDGET_OHM := 2.0

# fingers merged into one device by the reduced extraction, chosen in doc/extraction.rst
REDUCE_FINGERS := 25

TEST_CELLS := $(sort $(basename $(notdir $(wildcard layout/test/*.mag))))
LEAF_CELLS := $(wildcard layout/leaf/*.mag)
TEST_GDS := $(TEST_CELLS:%=build/gds/%.gds)
TILER := layout/tile.tcl layout/leaf/leaves.tcl engine/leaf_table.tcl engine/sizes.tcl engine/floorplan.tcl $(LEAF_CELLS)
ENGINE := bin/rectgen $(wildcard engine/*.tcl) layout/leaf/leaves.tcl \
	benches/steady.sp benches/settle.sp benches/limit.sp benches/clamp.sp benches/inputs.sp \
	benches/steady_search.inc benches/cpu_time.inc
TABLES_BUILT := build/tables/built

cell = rectifier_$(subst -,_,$(1))
RECTIFIER_GDS := $(foreach c,$(CONFIGS),build/gds/$(call cell,$(c)).gds)
NETLISTS := $(foreach c,$(SIZED),build/$(c)/$(call cell,$(c)).spice)
EXTRACTED := $(foreach c,$(CONFIGS),build/extracted/$(call cell,$(c)).spice)

LEAF_FIGURES := build/signoff/leaves/spec/values.csv

.PHONY: all tables gds netlists extracted test bridge check signoff signoff-leaves summary predict path-resistance reduction clean
.DELETE_ON_ERROR:

all: tables gds netlists extracted signoff

# device tables, swept again only where the kit's models or a sweep deck changed
tables:
	tclsh bin/rectgen tables

$(TABLES_BUILT): engine/tables.tcl engine/corners.tcl engine/spice.tcl $(wildcard benches/devices/*) layout/leaf/leaves.tcl
	tclsh bin/rectgen tables
	@touch $@

# layouts
gds: $(TEST_GDS) $(RECTIFIER_GDS)
	@test -n "$(TEST_CELLS)" || { echo "no test cells found in layout/test" >&2; exit 1; }

netlists: $(NETLISTS)

extracted: $(EXTRACTED)

# Magic gets /dev/null as its input so that a script that does not quit fails instead of waiting.
build/gds/%.gds: layout/test/%.mag $(LEAF_CELLS) layout/write_gds.tcl | build/gds build/log
	@echo "magic: $* -> $@"
	@rm -f $@
	@CELL=$* GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/write_gds.tcl \
		</dev/null >build/log/$*.gds.log 2>&1 && test -s $@ || { \
		echo "magic failed to write $@, end of build/log/$*.gds.log:" >&2; \
		tail -n 40 build/log/$*.gds.log >&2; rm -f $@; exit 1; }
	@tclsh engine/magic.tcl -log build/log/$*.gds.log || { rm -f $@; exit 1; }

build/gds build/log:
	mkdir -p $@

# each configuration: the engine's sizes, netlist, predictions, report and benches
define sized
build/$(1)/sizes.tcl build/$(1)/$(call cell,$(1)).spice build/$(1)/predicted.csv build/$(1)/report.txt \
		build/$(1)/$(call cell,$(1)).layout.tcl build/$(1)/benches/steady.sp build/$(1)/benches/settle.sp \
		build/$(1)/benches/limit.sp build/$(1)/benches/clamp.sp build/$(1)/benches/inputs.sp &: \
		configs/$(1) $(ENGINE) $(TABLES_BUILT)
	tclsh bin/rectgen size configs/$(1)
endef
$(foreach c,$(SIZED),$(eval $(call sized,$(c))))

# each laid-out configuration: the layout from the engine's Magic script, its extractions
define configuration
build/gds/$(call cell,$(1)).gds: build/$(1)/$(call cell,$(1)).layout.tcl $(TILER) | build/gds build/log
	@echo "magic: tile $(1) -> $$@"
	@rm -f $$@
	@GDS=$$@ MAG=build/$(1)/mag magic -dnull -noconsole -rcfile $(MAGICRC) build/$(1)/$(call cell,$(1)).layout.tcl \
		</dev/null >build/log/$(1).tile.log 2>&1 && test -s $$@ || { \
		echo "the tiler failed to write $$@, end of build/log/$(1).tile.log:" >&2; \
		tail -n 40 build/log/$(1).tile.log >&2; rm -f $$@; exit 1; }
	@tclsh engine/magic.tcl -log build/log/$(1).tile.log || { rm -f $$@; exit 1; }

build/extracted/work/$(call cell,$(1))/$(call cell,$(1))_flat.res.ext: build/gds/$(call cell,$(1)).gds extract/extract.tcl | build/log
	@echo "magic: extract $(1) with resistance"
	@rm -f $$@
	@CELL=$(call cell,$(1)) GDS=$$< WORK=$$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) extract/extract.tcl \
		</dev/null >build/log/$(1).extract.log 2>&1 && test -s $$@ || { \
		echo "magic failed to extract $(1), end of build/log/$(1).extract.log:" >&2; \
		tail -n 40 build/log/$(1).extract.log >&2; rm -f $$@; exit 1; }
	@tclsh engine/magic.tcl -log build/log/$(1).extract.log || { rm -f $$@; exit 1; }

build/extracted/$(call cell,$(1)).spice: build/extracted/work/$(call cell,$(1))/$(call cell,$(1))_flat.res.ext \
		build/$(1)/$(call cell,$(1)).spice extract/reduce.tcl extract/star_mesh.tcl extract/spice_lines.tcl \
		engine/structure.tcl engine/number.tcl engine/checksum.tcl
	tclsh extract/reduce.tcl -fingers $(REDUCE_FINGERS) -schematic build/$(1)/$(call cell,$(1)).spice \
		build/extracted/work/$(call cell,$(1))/$(call cell,$(1))_flat $$@

# Magic's full R and C netlist, as signoff's own extraction writes it
build/full/$(call cell,$(1)).spice: build/gds/$(call cell,$(1)).gds build/$(1)/$(call cell,$(1)).spice
	signoff extract signoff/$(1).toml -D reduced= --to build/full --out build/full/signoff-$(1)
endef
$(foreach c,$(CONFIGS),$(eval $(call configuration,$(c))))

# sign-off
signoff: gds netlists extracted
	signoff run signoff/$(CONFIG).toml
	@test -s build/signoff/$(CONFIG)/spec/table.md || { \
		echo "signoff wrote no corner table build/signoff/$(CONFIG)/spec/table.md" >&2; exit 1; }
	@echo; echo "build/signoff/$(CONFIG)/spec/table.md"; cat build/signoff/$(CONFIG)/spec/table.md

# least and greatest of each row over the corners of the last signoff run
summary:
	tclsh checks/summary.tcl $(CONFIG)

# predicted figures against the last signoff run
predict:
	tclsh checks/predict.tcl $(CONFIG)

signoff-leaves: $(TEST_GDS)
	signoff run signoff/leaves.toml

# the tests compare the tables with the figures of the leaf signoff run
$(LEAF_FIGURES): $(TEST_GDS) signoff/leaves.toml signoff/leaves.limits.toml benches/finger.sp benches/limiter_cell.sp \
		$(wildcard layout/test/*.spice)
	signoff run signoff/leaves.toml

# conduction path of Magic's full netlist
path-resistance: build/full/$(call cell,$(CONFIG)).spice build/$(CONFIG)/$(call cell,$(CONFIG)).spice
	tclsh checks/path_resistance.tcl -limit $(PATH_BUDGET_OHM) -schematic $(word 2,$^) $<

# second simulation of the reduced netlist against the full one
reduction: build/$(CONFIG)/$(call cell,$(CONFIG)).spice build/extracted/$(call cell,$(CONFIG)).spice \
		build/full/$(call cell,$(CONFIG)).spice
	tclsh checks/reduction.tcl -config $(CONFIG) \
		-magic build/extracted/work/$(call cell,$(CONFIG))/$(call cell,$(CONFIG))_flat.spice $^

# test bridge
# The tests of the project's own checks run on the hand-sized first bridge, 2 x 100 PMOS and
# 2 x 25 NMOS fingers, so that their figures hold when the engine sizes implant-6m78 anew. It
# keeps the cell name rectifier_implant_6m78, which the benches instantiate.
BRIDGE := build/bridge
BRIDGE_CELL := $(call cell,implant-6m78)
BRIDGE_SIZES := tests/cases/sizes/bridge_100_25.tcl
BRIDGE_FLAT := $(BRIDGE)/extracted/work/$(BRIDGE_CELL)/$(BRIDGE_CELL)_flat

bridge: $(BRIDGE)/$(BRIDGE_CELL).gds $(BRIDGE)/mag/$(BRIDGE_CELL).mag $(BRIDGE)/extracted/$(BRIDGE_CELL).spice \
		$(BRIDGE)/full/$(BRIDGE_CELL).spice

$(BRIDGE)/sizes.tcl: $(BRIDGE_SIZES)
	@mkdir -p $(@D)
	cp $< $@

$(BRIDGE)/$(BRIDGE_CELL).spice: $(BRIDGE)/sizes.tcl engine/netlist.tcl engine/sizes.tcl
	tclsh engine/netlist.tcl $< $@

$(BRIDGE)/$(BRIDGE_CELL).layout.tcl: $(BRIDGE)/sizes.tcl engine/floorplan.tcl engine/sizes.tcl engine/leaf_table.tcl \
		layout/leaf/leaves.tcl
	tclsh engine/floorplan.tcl $< $@

$(BRIDGE)/$(BRIDGE_CELL).gds $(BRIDGE)/mag/$(BRIDGE_CELL).mag &: $(BRIDGE)/$(BRIDGE_CELL).layout.tcl $(TILER)
	@echo "magic: tile the test bridge -> $(BRIDGE)/$(BRIDGE_CELL).gds"
	@mkdir -p $(BRIDGE)/log
	@rm -f $(BRIDGE)/$(BRIDGE_CELL).gds $(BRIDGE)/mag/$(BRIDGE_CELL).mag
	@GDS=$(BRIDGE)/$(BRIDGE_CELL).gds MAG=$(BRIDGE)/mag magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(BRIDGE)/$(BRIDGE_CELL).layout.tcl </dev/null >$(BRIDGE)/log/tile.log 2>&1 \
		&& test -s $(BRIDGE)/$(BRIDGE_CELL).gds && test -s $(BRIDGE)/mag/$(BRIDGE_CELL).mag || { \
		echo "the tiler failed to write the test bridge, end of $(BRIDGE)/log/tile.log:" >&2; \
		tail -n 40 $(BRIDGE)/log/tile.log >&2; rm -f $(BRIDGE)/$(BRIDGE_CELL).gds $(BRIDGE)/mag/$(BRIDGE_CELL).mag; exit 1; }
	@tclsh engine/magic.tcl -log $(BRIDGE)/log/tile.log || { \
		rm -f $(BRIDGE)/$(BRIDGE_CELL).gds $(BRIDGE)/mag/$(BRIDGE_CELL).mag; exit 1; }

$(BRIDGE_FLAT).res.ext: $(BRIDGE)/$(BRIDGE_CELL).gds extract/extract.tcl
	@echo "magic: extract the test bridge with resistance"
	@mkdir -p $(BRIDGE)/log
	@rm -f $@
	@CELL=$(BRIDGE_CELL) GDS=$< WORK=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) extract/extract.tcl \
		</dev/null >$(BRIDGE)/log/extract.log 2>&1 && test -s $@ || { \
		echo "magic failed to extract the test bridge, end of $(BRIDGE)/log/extract.log:" >&2; \
		tail -n 40 $(BRIDGE)/log/extract.log >&2; rm -f $@; exit 1; }
	@tclsh engine/magic.tcl -log $(BRIDGE)/log/extract.log || { rm -f $@; exit 1; }

$(BRIDGE)/extracted/$(BRIDGE_CELL).spice: $(BRIDGE_FLAT).res.ext $(BRIDGE)/$(BRIDGE_CELL).spice extract/reduce.tcl \
		extract/star_mesh.tcl extract/spice_lines.tcl engine/structure.tcl engine/number.tcl engine/checksum.tcl
	tclsh extract/reduce.tcl -fingers $(REDUCE_FINGERS) -schematic $(BRIDGE)/$(BRIDGE_CELL).spice $(BRIDGE_FLAT) $@

$(BRIDGE)/full/$(BRIDGE_CELL).spice: $(BRIDGE)/$(BRIDGE_CELL).gds $(BRIDGE)/$(BRIDGE_CELL).spice \
		tests/cases/bridge/bridge.toml signoff/implant-6m78.limits.toml
	signoff extract tests/cases/bridge/bridge.toml --to $(BRIDGE)/full --out $(BRIDGE)/full/signoff

# tests
test: tables netlists $(LEAF_FIGURES) bridge
	tclsh tests/all.tcl

# own checks; the tiler leaves each rectifier's Magic hierarchy under build/CONFIG/mag, and
# each layout is held to its schematic: layout/test/NAME.spice, build/CONFIG/CELL.spice
check: $(RECTIFIER_GDS) netlists
	tclsh checks/guard_ring.tcl $(foreach t,$(TEST_CELLS),layout/test/$(t).mag layout/test/$(t).spice) \
		$(foreach c,$(CONFIGS),build/$(c)/mag/$(call cell,$(c)).mag build/$(c)/$(call cell,$(c)).spice)
	tclsh checks/project_corners.tcl $(foreach c,$(CONFIGS),signoff/$(c).toml)

clean:
	rm -rf build
