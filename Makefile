PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF_CONFIG := signoff/leaves.toml

TEST_CELLS := $(sort $(basename $(notdir $(wildcard layout/test/*.mag))))
LEAF_CELLS := $(wildcard layout/leaf/*.mag)
TEST_GDS := $(TEST_CELLS:%=build/gds/%.gds)

.PHONY: all gds test check signoff clean
.DELETE_ON_ERROR:

all: gds signoff

# layouts
gds: $(TEST_GDS)
	@test -n "$(TEST_CELLS)" || { echo "no test cells found in layout/test" >&2; exit 1; }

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

# sign-off
signoff: gds
	signoff run $(SIGNOFF_CONFIG)

# tests
test:
	tclsh tests/all.tcl

# own checks
check:
	tclsh checks/guard_ring.tcl $(wildcard layout/test/*.mag)

clean:
	rm -rf build
