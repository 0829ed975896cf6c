KIT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(KIT_MAGICRC)
CELLS := pair_n_in pair_p_in mirror_n_bias mirror_p_bias edge_n edge_p cdac_side edge_mim edge_mim_bare sense_route open_route edge_route edge_n_large edge_p_large
TILES := $(wildcard tiles/agora/*.tcl)
SYMBOLS := $(wildcard tiles/xschem/*)

# xschem wants a HOME with a .xschem folder and the kit's PDK name
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile tiles/xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

LAYOUTS := $(CELLS:%=build/cells/%.mag)
NETLISTS := $(CELLS:%=build/schematic/%.spice)
AGREE := $(CELLS:%=build/cells/%.agree)

# MIM arrays and the drawn size of their unit (w l, um)
MIM_UNIT_cdac_side := 1.6 1.6
UNIFORM := $(patsubst MIM_UNIT_%,build/cells/%.uniform,$(filter MIM_UNIT_%,$(.VARIABLES)))
RINGS := $(CELLS:%=build/cells/%.rings)
LATCHUP := $(CELLS:%=build/cells/%.lu_b)
WIDE := $(CELLS:%=build/cells/%.wide_metal)
MATCHING := $(CELLS:%=build/cells/%.matching)

# Run a check, print what it says and keep its output as the target only
# when it passes.
check = @status=0; $(1) > $@.out 2>&1 || status=$$?; cat $@.out; [ $$status -eq 0 ] && mv $@.out $@

.PHONY: all layouts netlists uniformity rings lu_b wide_metal matching unit test clean kit_cells
.SECONDEXPANSION:
.DELETE_ON_ERROR:
.SECONDARY: $(UNIFORM:.uniform=.gds) $(RINGS:.rings=.gds)

all: layouts netlists $(AGREE) $(UNIFORM)

layouts: $(LAYOUTS)

netlists: $(NETLISTS)

# open_route draws the signal of sense_route's route without its shields
build/cells/open_route.mag: cells/sense_route/sense_route.sch

build/cells/%.mag: cells/%/layout.tcl cells/$$*/$$*.sch $(TILES) tiles/run_layout.tcl
	@mkdir -p build/cells build/tiles
	AGORA_LAYOUT=$< $(MAGIC) tiles/run_layout.tcl > build/cells/$*.log 2>&1 || { tail -20 build/cells/$*.log; exit 1; }

build/schematic/%.spice: cells/$$*/$$*.sch $(SYMBOLS)
	@mkdir -p build/schematic $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/schematic -N $*.xschem $< < /dev/null
	tclsh tiles/xschem/expand.tcl build/schematic/$*.xschem $@

# the drawn variants must hold the devices that the schematic asks for
build/cells/%.agree: build/schematic/%.spice build/cells/%.mag tiles/compare_views.tcl
	tclsh tiles/compare_views.tcl $< build/cells/$*.variants build/tiles > $@

build/cells/%.gds: build/cells/%.mag
	AGORA_CELL=$< AGORA_GDS=$@ $(MAGIC) tiles/write_gds.tcl > build/cells/$*.gds.log 2>&1 || { tail -20 build/cells/$*.gds.log; exit 1; }

# every MIM shape of an array has the unit's drawn size
build/cells/%.uniform: build/cells/%.gds rules/mim_uniformity.py rules/gds_file.py
	@test -n "$(MIM_UNIT_$*)" || { echo "no MIM_UNIT_$* in the Makefile"; exit 1; }
	$(call check,"$(PYTHON_EXE)" rules/mim_uniformity.py $< $* $(MIM_UNIT_$*))

uniformity: $(UNIFORM)

# Every sensitive device lies in its closed ring. Kept out of all, because the
# fault delete_substrate_ring builds a layout that must fail here.
build/cells/%.rings: build/cells/%.gds rules/ring_check.py rules/gds_file.py
	$(call check,"$(PYTHON_EXE)" rules/ring_check.py $< build/cells/$*.variants build/tiles)

rings: $(RINGS)

# The kit's LU.b and wide-metal spacing, measured by our own scripts. Kept
# out of all with the ring check, because the fault delete_substrate_ring
# leaves N+ without a tie.
build/cells/%.lu_b: build/cells/%.gds rules/lu_b.py rules/gds_file.py
	$(call check,"$(PYTHON_EXE)" rules/lu_b.py $<)

build/cells/%.wide_metal: build/cells/%.gds rules/wide_metal.py rules/gds_file.py
	$(call check,"$(PYTHON_EXE)" rules/wide_metal.py $<)

lu_b: $(LATCHUP)

wide_metal: $(WIDE)

# Pairs and mirrors of every cell placed as their matching needs. Kept out of
# all, because the fault block_mirror_units builds a mirror that must fail here.
build/cells/%.matching: build/cells/%.mag tiles/check_matching.tcl $(TILES)
	$(call check,tclsh tiles/check_matching.tcl build/cells/$*.variants build/tiles)

matching: $(MATCHING)

unit:
	bash tests/run.sh

test: all unit rings lu_b wide_metal matching
	@status=0; signoff run signoff/refdrv.toml -v || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Both scripts on every standard cell and every I/O cell of the kit, read in
# place. A run for runs/kit_cells.md, not part of test.
KIT_REF := $(PDK_ROOT)/ihp-sg13g2/libs.ref
KIT_CELLS := tests/cases/kit_cells.py

kit_cells:
	@mkdir -p build/kit
	@"$(PYTHON_EXE)" $(KIT_CELLS) $(KIT_REF)/sg13g2_stdcell/gds/sg13g2_stdcell.gds $(KIT_REF)/sg13g2_io/gds/sg13g2_io.gds \
	| while read -r gds cell; do \
		for rule in lu_b wide_metal; do \
			status=0; "$(PYTHON_EXE)" rules/$$rule.py $$gds $$cell > build/kit/$$cell.$$rule 2>&1 || status=$$?; \
			echo "$$cell $$rule exit $$status"; \
		done; \
	done
