MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= $(or $(PYTHON_EXE),python3)
TARGET ?= paper
SIZING = sizing/$(TARGET).tcl
CELLS = affc_pair affc_caparray
PAIR_SIZES = affc_pair_smallest affc_pair_largest
CAPARRAY_SIZES = affc_caparray_smallest affc_caparray_largest
SIZES = $(PAIR_SIZES) $(CAPARRAY_SIZES)
GDS = $(CELLS:%=build/gds/%.gds) $(SIZES:%=build/gds/%.gds)

.PHONY: all gds sizes target gmid gmid-tables netlist rings test clean

# A recipe that fails takes its target with it.
.DELETE_ON_ERROR:

all: gds sizes target gmid netlist

gds: $(GDS)

# LAYOUT
# $(call draw,CELL,SCRIPT,SIZING) runs layout/SCRIPT.tcl in Magic to draw
# CELL from the sizing dict and the script's own arrangement dict.
define draw
	@test -n "$(PDK_ROOT)" -a -d "$(PDK_ROOT)/ihp-sg13g2" || { \
	    echo "PDK_ROOT must name the folder that holds ihp-sg13g2 (PDK_ROOT is '$(PDK_ROOT)')" >&2; exit 1; }
	@mkdir -p build/gds build/mag/$(1)
	@rm -f build/gds/$(1).gds build/gds/$(1).gds.part
	NOTAFFA_SIZING=$(3) NOTAFFA_CELL=$(1) $(MAGIC) layout/$(2).tcl < /dev/null > build/mag/$(1)/magic.log 2>&1 || { cat build/mag/$(1)/magic.log; exit 1; }
	@test -s build/gds/$(1).gds || { cat build/mag/$(1)/magic.log; echo "no GDS written: build/gds/$(1).gds"; exit 1; }
endef

$(CELLS:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl cells/%.dict $(SIZING) lib/layout.tcl lib/netlist.tcl
	$(call draw,$*,$*,$(SIZING))

# SIZES
# The smallest and largest sizes of each cell are drawn as cells of their
# own, from the target's sizing with the changes in cells/sizes.dict.
sizes: $(SIZES:%=build/sizes/%.spice)

# kept after make ends, so the next make does not redraw the sizes
.SECONDARY: $(SIZES:%=build/sizes/%.tcl)

build/sizes/%.tcl: cells/sizes.tcl cells/sizes.dict $(SIZING) lib/netlist.tcl
	tclsh cells/sizes.tcl $* $(SIZING) $@

$(PAIR_SIZES:%=build/gds/%.gds): build/gds/%.gds: layout/affc_pair.tcl cells/affc_pair.dict build/sizes/%.tcl lib/layout.tcl lib/netlist.tcl
	$(call draw,$*,affc_pair,build/sizes/$*.tcl)

$(CAPARRAY_SIZES:%=build/gds/%.gds): build/gds/%.gds: layout/affc_caparray.tcl cells/affc_caparray.dict build/sizes/%.tcl lib/layout.tcl lib/netlist.tcl
	$(call draw,$*,affc_caparray,build/sizes/$*.tcl)

$(PAIR_SIZES:%=build/sizes/%.spice): build/sizes/%.spice: cells/affc_pair_spice.tcl build/sizes/%.tcl lib/netlist.tcl lib/layout.tcl
	tclsh $< build/sizes/$*.tcl $* $@

$(CAPARRAY_SIZES:%=build/sizes/%.spice): build/sizes/%.spice: cells/affc_caparray_spice.tcl build/sizes/%.tcl lib/netlist.tcl lib/layout.tcl
	tclsh $< build/sizes/$*.tcl $* $@

$(CAPARRAY_SIZES:%=build/gds/%.gds) $(CAPARRAY_SIZES:%=build/sizes/%.spice) build/gds/affc_caparray.gds: lib/caparray.tcl
build/gds/affc_pair.gds $(PAIR_SIZES:%=build/gds/%.gds) $(PAIR_SIZES:%=build/sizes/%.spice): lib/pair.tcl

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

# OWN LAYOUT CHECKS
# A size is checked against its own sizing dict, every other cell against
# the target's.
sizing_of = sizing=$(SIZING); case " $(SIZES) " in *" $$cell "*) sizing=build/sizes/$$cell.tcl;; esac

# cell:group,group for every drawn cell, with the groups ringed in it
RINGS = affc_pair:pair affc_pair_smallest:pair affc_pair_largest:pair

rings: $(foreach entry,$(RINGS),build/gds/$(firstword $(subst :, ,$(entry))).gds)
	@for entry in $(RINGS); do \
	    cell=$${entry%%:*}; groups=$$(echo $${entry#*:} | tr , ' '); $(sizing_of); \
	    echo "rings: $$cell"; \
	    PYTHON_EXE=$(PYTHON) checks/rings $$sizing build/gds/$$cell.gds $$cell $$groups || exit 1; \
	done

.PHONY: centroid

CENTROID_CELLS = affc_pair $(PAIR_SIZES)

centroid: $(CENTROID_CELLS:%=build/gds/%.gds)
	@for cell in $(CENTROID_CELLS); do \
	    $(sizing_of); \
	    echo "centroid: $$cell"; \
	    PYTHON_EXE=$(PYTHON) checks/centroid $$sizing build/gds/$$cell.gds $$cell || exit 1; \
	done

# signoff runs even after failed tests, so every run prints both results
test: all
	@status=0; \
	echo "tclsh tests/all.tcl"; \
	tclsh tests/all.tcl || status=1; \
	echo "signoff run signoff/affc.toml"; \
	signoff run signoff/affc.toml || status=1; \
	exit $$status
