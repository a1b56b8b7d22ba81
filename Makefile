# grotile: build every layout, netlist and view from source; run the tests and signoff.
#   make          layouts (build/mag, build/gds, build/lef) and LVS netlists (build/netlist)
#   make views    copy the built LEF into views/lef (the committed copies)
#   make test     the project's tests, then signoff on every configuration, then pending
#   make clean
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
BUILD := build

# cell -> generator file and draw call
GEN_grotile_bitcell_b10 := bitcell.tcl bitcell_draw beta 1.0
GEN_grotile_bitcell_b15 := bitcell.tcl bitcell_draw beta 1.5
GEN_grotile_bitcell_b20 := bitcell.tcl bitcell_draw beta 2.0
GEN_grotile_tap         := tap.tcl tap_draw
CELLS := grotile_bitcell_b10 grotile_bitcell_b15 grotile_bitcell_b20 grotile_tap
SCHEMATICS := $(CELLS)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=$(BUILD)/netlist/%.spice)

.PHONY: all layouts netlists views test clean
.SECONDEXPANSION:
all: layouts netlists

layouts: $(GDS)

$(BUILD)/gds/%.gds: gen/grotile.tcl gen/build.tcl $$(addprefix gen/,$$(word 1,$$(GEN_$$*)))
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

views: layouts
	@for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef views/lef/$$cell.lef; done

test: all
	bash tests/run.sh

clean:
	rm -rf $(BUILD)
