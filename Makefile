MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
CELLS = affc_pair affc_caparray
GDS = $(CELLS:%=build/gds/%.gds)
TARGET ?= paper
SIZING = sizing/$(TARGET).tcl

.PHONY: all gds target gmid gmid-tables netlist rings test clean

# A recipe that fails takes its target with it.
.DELETE_ON_ERROR:

all: gds target gmid netlist

gds: $(GDS)

# The cells are drawn from the target's sizing dict and their own
# arrangement dict.
build/gds/%.gds: layout/%.tcl cells/%.dict $(SIZING) lib/layout.tcl lib/netlist.tcl
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/ihp-sg13g2" || { \
	    echo "PDK_ROOT must name the folder that holds ihp-sg13g2 (PDK_ROOT is '$(PDK_ROOT)')" >&2; exit 1; }
	@mkdir -p build/gds build/mag/$*
	@rm -f $@ $@.part
	NOTAFFA_SIZING=$(SIZING) NOTAFFA_CELL=$* $(MAGIC) $< < /dev/null > build/mag/$*/magic.log 2>&1 || { cat build/mag/$*/magic.log; exit 1; }
	@test -s $@ || { cat build/mag/$*/magic.log; echo "no GDS written: $@"; exit 1; }

build/gds/affc_caparray.gds: lib/caparray.tcl

# TARGET
target: build/$(TARGET)/target.dict

build/$(TARGET)/target.dict: targets/$(TARGET).tcl lib/target.tcl
	bin/notaffa target $<

# NETLIST
# Until the size stage exists the sizing dict is the hand-chosen one.
netlist: build/$(TARGET)/affc.spice

build/$(TARGET)/affc.spice: sizing/$(TARGET).tcl targets/$(TARGET).tcl lib/netlist.tcl lib/target.tcl
	bin/notaffa netlist targets/$(TARGET).tcl

# GM/ID TABLES
# The target names the tables and a second make builds them, so -j spreads
# the decks. A target that fails or lists nothing stops here. The list goes
# in as prerequisites of one goal because 240 goals would each print a line
# when up to date.
gmid:
	@files=$$(bin/notaffa characterise targets/$(TARGET).tcl) && \
	{ test -n "$$files" || { echo "gmid: targets/$(TARGET).tcl lists no tables" >&2; exit 1; }; } && \
	$(MAKE) --no-print-directory gmid-tables GMID_TABLES="$$(echo $$files)"

gmid-tables: $(GMID_TABLES)

build/gmid/%.csv: lib/gmid.tcl lib/results.tcl
	bin/notaffa sweep $*

clean:
	rm -rf build

# cells whose dicts hold device groups
RING_CELLS = affc_pair

rings: $(RING_CELLS:%=build/gds/%.gds)
	@for cell in $(RING_CELLS); do \
	    echo "rings: $$cell"; \
	    PYTHON_EXE=$(PYTHON) checks/rings cells/$$cell.dict build/gds/$$cell.gds $$cell || exit 1; \
	done

# signoff runs even after failed tests, so every run prints both results
test: all
	@status=0; \
	echo "tclsh tests/all.tcl"; \
	tclsh tests/all.tcl || status=1; \
	echo "signoff run signoff/affc.toml"; \
	signoff run signoff/affc.toml || status=1; \
	exit $$status
