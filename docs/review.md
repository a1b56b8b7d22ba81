# Review table

One row per finding of the design review of the plan (the shared design-review page:
O1 to O6, L1 to L5, B1 to B5), naming the test or run that shows its fix, or 'not
built yet' with the part of the work it belongs to.

| id | finding | state | shown by |
|---|---|---|---|
| O1, L1 | tapless leaf cells fail DRC alone | fixed | `signoff run signoff/grotile.toml` (drc): the three bitcells and the edge dummy are row cells (`row = true`, `tap = "grotile_tap"`), checked between straps, and pass KLayout's deck and Magic's full rules; their lvs passes too; the precharge cell and the ring carry their own taps and pass alone. The strap's and the ring's own lvs are the expected 'tool:' rows |
| O3, L2 | pull-up x3 fault voids the write run | fixed | the write ramp runs to 1.5 VDD and a side that does not flip by VDD prints a value below -10000 mV, never a void run: `tests/test_measure.py::test_trip_and_write_margin`; the `[[fault]] pullup_x3` in `signoff run signoff/grotile.toml` (faults check: spec:write_b20 fails under the fault) |
| L3 | retention search and one-lobe butterflies | fixed | retention is a fixed grid (0.2 to 1.5 V in 0.05 V steps) in the same deck, the post script takes the lowest point of the unbroken run from the top and fails when the top does not hold; the SNM is signed: `tests/test_measure.py` (one-crossing butterfly, just-closed lobe, unequal lobes both orders, grid whose top fails, grid with a hole) |
| L4 | parallel xschem netlisting | fixed | `xschem/netlist.sh`, called one cell after another by one Make recipe (never in parallel under `make -j`), with `--tcl 'set undo_type memory'` and `~/.xschem` made first; a netlist without every `.ends` is refused. `.ci/run` runs `make -j$(nproc)` with an empty HOME |
| O4 | CACE cannot include the signoff deck | not built yet | CACE datasheets (the CACE and studies issue) |
| L5 | a CACE gap cannot be listed in a locked pending list | not built yet | the locked `todo:cace:*`, `todo:study:*`, `todo:view:*` rows stand in `signoff/pending`, to be narrowed as those parts are built |
| O5, B5 | the Liberty configuration has no lock and no budget | not built yet | the Liberty issue |
| B2 | statistical rows ran at tt only | fixed | `signoff run signoff/grotile.toml`: every cell-bench row is judged at tt, ss and ff over 40 samples each (spec/values.csv; `docs/datasheets/grotile_bitcell.md`) |
| O2, B1 | the bitline Monte Carlo breaks the CI budget | not built yet | bitline bench (the bench issue after the tiler) |
| B3 | no 2-core budget | in part | the cell bench is one deck a sample for all three cells and every analysis (5.3 CPU-s a run, 640 CPU-s for 120 runs with DRC, LVS and extraction, within its 15 CPU-minutes); `.ci/run` prints each stage's wall and CPU time. The second review's case 3 (faults and bitline cost) is in `doc/design_review.rst` |
| B4 | the pattern fault adds a serial tail | not built yet | pattern benches |
| O6 | ring metal shorts ports | in part | the guard ring primitive is closed in tap, li1 and metal1 and is VSS all round (`checks/ring_taps.py` on the built ring; `tests/test_ring_taps.py`), so a port must leave an array over it in metal2 or metal3; the arrays and their LVS come with the tiler |
