# grotile: build every layout, netlist and view from source; run the tests and signoff.
#   make tile ROWS=r COLS=c BETA=b   one tile of the user's size into build/tile
#   make          layouts (build/mag, build/gds, build/lef), LVS netlists (build/netlist), the library's tiles
#   make views    copy the built LEF into views/lef (the committed copies)
#   make lib      the Liberty at tt, ss and ff into build/lib (make lib-views copies it into views/lib)
#   make test     the project's tests, then signoff on every configuration, then pending
#   make clean
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build
PYTHON ?= $(BUILD)/venv/bin/python
VENV := $(BUILD)/venv/.installed

# cell -> generator file and draw call
GEN_grotile_bitcell_b10 := bitcell.tcl bitcell_draw beta 1.0
GEN_grotile_bitcell_b15 := bitcell.tcl bitcell_draw beta 1.5
GEN_grotile_bitcell_b20 := bitcell.tcl bitcell_draw beta 2.0
GEN_grotile_tap         := tap.tcl tap_draw
GEN_grotile_dummy       := dummy.tcl dummy_draw
GEN_grotile_precharge   := precharge.tcl precharge_draw
GEN_grotile_ring        := ring.tcl ring_draw
GEN_grotile_precharge_strap := precharge_strap.tcl precharge_strap_draw
# blocks of the tiler
GEN_grotile_array_8x8_b10   := tiler.tcl tiler_draw rows 8 cols 8 beta 1.0 kind array
GEN_grotile_array_16x16_b10 := tiler.tcl tiler_draw rows 16 cols 16 beta 1.0 kind array
GEN_grotile_column_32_b10   := tiler.tcl tiler_draw rows 32 cols 1 beta 1.0 kind column
GEN_grotile_column_32_b15   := tiler.tcl tiler_draw rows 32 cols 1 beta 1.5 kind column
GEN_grotile_column_32_b20   := tiler.tcl tiler_draw rows 32 cols 1 beta 2.0 kind column
GEN_grotile_column_16_b10   := tiler.tcl tiler_draw rows 16 cols 1 beta 1.0 kind column
# test structures: the leaf cells laid side by side in the tiler's mirrors
GEN_grotile_abut_dummy     := abut.tcl abut_dummy_draw
GEN_grotile_abut_precharge := abut.tcl abut_precharge_draw
# periphery
GEN_grotile_bias := bias.tcl bias_draw
GEN_grotile_precharge_timer := precharge_timer.tcl precharge_timer_draw
GEN_grotile_sense := sense.tcl sense_draw
# what a generator needs besides its own file: sourced generators, placed cells
DEPS_grotile_dummy      := gen/bitcell.tcl
DEPS_grotile_precharge  := gen/bitcell.tcl
DEPS_grotile_abut_dummy := gen/bitcell.tcl $(BUILD)/gds/grotile_bitcell_b10.gds $(BUILD)/gds/grotile_dummy.gds $(BUILD)/gds/grotile_tap.gds
DEPS_grotile_abut_precharge := gen/bitcell.tcl $(BUILD)/gds/grotile_bitcell_b10.gds $(BUILD)/gds/grotile_precharge.gds \
                               $(BUILD)/gds/grotile_precharge_strap.gds $(BUILD)/gds/grotile_tap.gds
DEPS_grotile_precharge_strap := gen/precharge.tcl gen/tap.tcl gen/bitcell.tcl
DEPS_grotile_bias := gen/ring.tcl
TILER_DEPS := gen/bitcell.tcl gen/tap.tcl gen/precharge.tcl gen/ring.tcl $(BUILD)/gds/grotile_tap.gds \
              $(BUILD)/gds/grotile_dummy.gds $(BUILD)/gds/grotile_precharge.gds $(BUILD)/gds/grotile_precharge_strap.gds
DEPS_grotile_array_8x8_b10   := $(TILER_DEPS) $(BUILD)/gds/grotile_bitcell_b10.gds
DEPS_grotile_array_16x16_b10 := $(TILER_DEPS) $(BUILD)/gds/grotile_bitcell_b10.gds
DEPS_grotile_column_32_b10   := $(TILER_DEPS) $(BUILD)/gds/grotile_bitcell_b10.gds
DEPS_grotile_column_32_b15   := $(TILER_DEPS) $(BUILD)/gds/grotile_bitcell_b15.gds
DEPS_grotile_column_32_b20   := $(TILER_DEPS) $(BUILD)/gds/grotile_bitcell_b20.gds
DEPS_grotile_column_16_b10   := $(TILER_DEPS) $(BUILD)/gds/grotile_bitcell_b10.gds
DEPS_grotile_precharge_timer := gen/ring.tcl $(BUILD)/gds/grotile_column_16_b10.gds
DEPS_grotile_sense := gen/bitcell.tcl gen/tap.tcl
BLOCKS := grotile_array_8x8_b10 grotile_array_16x16_b10 grotile_column_32_b10 grotile_column_32_b15 grotile_column_32_b20 \
          grotile_column_16_b10
# periphery blocks, each with its own taps; all but the sense amplifier (placed inside a
# tile's ring later) have a ring of their own
PERIPHERY := grotile_bias grotile_precharge_timer grotile_sense
CELLS := grotile_bitcell_b10 grotile_bitcell_b15 grotile_bitcell_b20 grotile_tap \
         grotile_dummy grotile_precharge grotile_precharge_strap grotile_ring grotile_abut_dummy grotile_abut_precharge \
         $(BLOCKS) $(PERIPHERY)
SCHEMATICS := $(CELLS)
# the LEF that views/ holds: the leaf cells (the test structures have none)
VIEWS := grotile_bitcell_b10 grotile_bitcell_b15 grotile_bitcell_b20 grotile_tap grotile_dummy grotile_precharge \
         grotile_precharge_strap grotile_ring $(BLOCKS)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=$(BUILD)/netlist/%.spice)

# tiles of the library that make tile builds: name -> rows, cols, beta
LIB_TILES := grotile_array_4x12_b15 grotile_array_3x5_b20
TILE_grotile_array_4x12_b15 := 4 12 1.5
TILE_grotile_array_3x5_b20  := 3 5 2.0
VIEWS += $(PERIPHERY)

.PHONY: all layouts netlists views test clean check-ring check-tap crossings tile venv lib lib-views macro-flow
.SECONDEXPANSION:
all: layouts netlists $(LIB_TILES:%=$(BUILD)/tile/gds/%.gds)

# the Python of the tests, checks and post scripts
venv: $(VENV)
$(VENV): requirements.txt
	python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# the user's tile, any size from 2x2 to 32x32 in the three betas
tile:
	@bash gen/tile.sh "$(ROWS)" "$(COLS)" "$(BETA)" $(BUILD)

# the library's tiles, by the same command, one after the other (xschem runs one at a time)
TILE_DEPS := gen/tile.sh gen/tiler.tcl gen/grotile.tcl gen/build.tcl xschem/blocks_sch.tcl xschem/netlist.sh $(TILER_DEPS) \
             $(BUILD)/netlist/.done
$(BUILD)/tile/gds/grotile_array_4x12_b15.gds: $(TILE_DEPS) $(BUILD)/gds/grotile_bitcell_b15.gds
	@bash gen/tile.sh $(TILE_grotile_array_4x12_b15) $(BUILD)
$(BUILD)/tile/gds/grotile_array_3x5_b20.gds: $(TILE_DEPS) $(BUILD)/gds/grotile_bitcell_b20.gds $(BUILD)/tile/gds/grotile_array_4x12_b15.gds
	@bash gen/tile.sh $(TILE_grotile_array_3x5_b20) $(BUILD)

layouts: $(GDS)

$(BUILD)/gds/%.gds: gen/grotile.tcl gen/build.tcl $$(addprefix gen/,$$(word 1,$$(GEN_$$*))) $$(DEPS_$$*)
	@mkdir -p $(BUILD)/log
	@test -n "$(GEN_$*)" || { echo "no generator for $*"; exit 1; }
	GROTILE_CELL=$* GROTILE_GEN="$(word 1,$(GEN_$*))" GROTILE_CALL="$(wordlist 2,99,$(GEN_$*))" GROTILE_OUT=$(BUILD) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) gen/build.tcl > $(BUILD)/log/$*.magic.log 2>&1 </dev/null
	@grep "grotile: $*:" $(BUILD)/log/$*.magic.log
	@test -s $@ && test -s $(BUILD)/lef/$*.lef || { echo "magic wrote no GDS or LEF for $* (see $(BUILD)/log/$*.magic.log)"; exit 1; }

# xschem netlists one at a time, in one recipe (review finding L4).
netlists: $(BUILD)/netlist/.done
$(BUILD)/netlist/.done: $(SCHEMATICS:%=xschem/%.sch) xschem/netlist.sh
	@mkdir -p $(BUILD)/netlist "$$HOME/.xschem"
	@for cell in $(SCHEMATICS); do bash xschem/netlist.sh $$cell $(BUILD)/netlist || exit 1; done
	@touch $@

views: all
	@for cell in $(VIEWS); do cp $(BUILD)/lef/$$cell.lef views/lef/$$cell.lef; done
	@for cell in $(LIB_TILES); do cp $(BUILD)/tile/lef/$$cell.lef views/lef/$$cell.lef; done

test: all $(VENV)
	bash tests/run.sh

# own layout checks: ring and taps of the ring and every block, at the project's tap
# distance; ports and ties of the cells with no device (stand-in for their lvs)
TAP_DISTANCE := 5
RING_CHECKED := grotile_ring $(BLOCKS) $(filter-out grotile_sense,$(PERIPHERY))
TIES_CHECKED := grotile_tap grotile_precharge_strap

check-ring: $(RING_CHECKED:%=$(BUILD)/gds/%.gds) $(LIB_TILES:%=$(BUILD)/tile/gds/%.gds) $(VENV)
	@status=0; for cell in $(RING_CHECKED); do \
	    $(PYTHON) checks/ring_taps.py $(BUILD)/gds/$$cell.gds $$cell --tap-distance $(TAP_DISTANCE) || status=1; \
	done; for cell in $(LIB_TILES); do \
	    $(PYTHON) checks/ring_taps.py $(BUILD)/tile/gds/$$cell.gds $$cell --tap-distance $(TAP_DISTANCE) || status=1; \
	done; exit $$status

check-tap: $(TIES_CHECKED:%=$(BUILD)/gds/%.gds) netlists $(VENV)
	@status=0; for cell in $(TIES_CHECKED); do \
	    $(PYTHON) checks/tap_ties.py $(BUILD)/gds/$$cell.gds $$cell $(BUILD)/netlist/$$cell.spice || status=1; \
	done; exit $$status

# the Liberty of the 16x16 and the precharge cell at tt, ss and ff: build/lib (views/lib holds the committed copies)
lib: all $(VENV)
	bash char/characterise.sh

lib-views: lib
	@for corner in tt ss ff; do mkdir -p views/lib/$$corner; cp $(BUILD)/lib/$$corner/grotile.lib views/lib/$$corner/grotile.lib; done

# the 16x16 as a macro placed and routed by OpenROAD on the flow's sky130hd platform, its
# GDS checked by the platform's KLayout deck: build/macro_flow (MACRO_LIB names another tt Liberty)
macro-flow: $(BUILD)/gds/grotile_array_16x16_b10.gds $(VENV)
	@bash flow/macro/run.sh

# signoff's rows at the five crossings of the operating range (outside CI): build/crossings, doc/crossings.md
CROSSINGS_JOBS ?= 3
crossings: all
	bash benches/crossings.sh $(CROSSINGS_JOBS)

clean:
	rm -rf $(BUILD)

# CACE datasheets of the bitcells (outside CI): make cace
include cace/cace.mk
