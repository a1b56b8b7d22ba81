# Review table

One row per finding of the design review of the plan (the shared design-review page:
O1 to O6, L1 to L5, B1 to B5), naming the test or run that shows its fix, or 'not
built yet' with the part of the work it belongs to.

| id | finding | state | shown by |
|---|---|---|---|
| O1, L1 | tapless leaf cells fail DRC alone | fixed | `signoff run signoff/grotile.toml` (drc): the three bitcells are row cells (`row = true`, `tap = "grotile_tap"`), checked between straps, pass KLayout's deck and Magic's full rules; their lvs passes too. The strap's own lvs is the expected 'tool:' row |
| O3, L2 | pull-up x3 fault voids the write run | not built yet | cell bench and the pull-up fault (the cell-bench issue) |
| L3 | retention search and one-lobe butterflies | not built yet | measurement module and its tests (the cell-bench issue) |
| L4 | parallel xschem netlisting | fixed | `xschem/netlist.sh`, called one cell after another by one Make recipe (never in parallel under `make -j`), with `--tcl 'set undo_type memory'` and `~/.xschem` made first; a netlist without every `.ends` is refused. `.ci/run` runs `make -j$(nproc)` with an empty HOME |
| O4 | CACE cannot include the signoff deck | not built yet | CACE datasheets (the CACE and studies issue) |
| L5 | a CACE gap cannot be listed in a locked pending list | not built yet | the locked `todo:cace:*`, `todo:study:*`, `todo:view:*` rows stand in `signoff/pending`, to be narrowed as those parts are built |
| O5, B5 | the Liberty configuration has no lock and no budget | not built yet | the Liberty issue |
| B2 | statistical rows ran at tt only | not built yet (rows locked) | the locked rows name tt, ss and ff; signoff's report will list each at three corners once the cell bench runs |
| O2, B1 | the bitline Monte Carlo breaks the CI budget | not built yet | bitline bench (the bench issue after the tiler) |
| B3 | no 2-core budget | not built yet | stage times printed by `.ci/run` (install, make, own tests, signoff); the cell bench's CPU time comes with the cell bench |
| B4 | the pattern fault adds a serial tail | not built yet | pattern benches |
| O6 | ring metal shorts ports | not built yet | tiler, arrays and their LVS |
