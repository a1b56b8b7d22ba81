# make cace: CACE datasheets of the three bitcells, outside CI (cace/README.md); results in build/cace
CACE_CELLS := grotile_bitcell_b10 grotile_bitcell_b15 grotile_bitcell_b20
CACE_JOBS ?= 2

.PHONY: cace
cace: netlists
	@mkdir -p $(BUILD)/cace
	@status=0; for cell in $(CACE_CELLS); do bash cace/run.sh $$cell $(CACE_JOBS) || status=1; done; exit $$status
