# make cace: CACE datasheets of the three bitcells, outside CI (cace/README.md); results in build/cace
CACE_CELLS := grotile_bitcell_b10 grotile_bitcell_b15 grotile_bitcell_b20
CACE_JOBS ?= 2
CACE_SIGNOFF := $(BUILD)/cace/signoff

.PHONY: cace cace-extracted
cace: cace-extracted
	@status=0; for cell in $(CACE_CELLS); do bash cace/run.sh $$cell $(CACE_JOBS) || status=1; done; \
	    $(PYTHON) cace/spread.py $(BUILD)/cace/runs/grotile_bitcell_b10/RUN_* $(BUILD)/cace/runs/grotile_bitcell_b20/RUN_* \
	        > $(BUILD)/cace/spread.md || status=1; \
	    cat $(BUILD)/cace/spread.md; exit $$status

# the extracted netlists that signoff simulates: its lvs and pex checks on the built layouts
cace-extracted: $(CACE_SIGNOFF)/report.json
$(CACE_SIGNOFF)/report.json: $(GDS) $(BUILD)/netlist/.done signoff/grotile.toml signoff/grotile.limits.toml cace/extracted.py
	@mkdir -p $(BUILD)/cace
	@# signoff's exit is not the verdict here, since the lvs of cells without devices stays open
	@echo "signoff run signoff/grotile.toml --only lvs,pex --out $(CACE_SIGNOFF) (log $(BUILD)/cace/signoff.log)"
	@signoff run signoff/grotile.toml --only lvs,pex --out $(CACE_SIGNOFF) -j $(CACE_JOBS) > $(BUILD)/cace/signoff.log 2>&1; \
	    $(PYTHON) cace/extracted.py $@ $(CACE_CELLS) || { rm -f $@; exit 1; }
