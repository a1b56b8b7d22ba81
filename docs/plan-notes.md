# Plan notes: rules taken on for parts not built yet

The architecture page in the shared folder is the plan; where a review case changed
what a part not built yet must do, the rule is written here and in the reason of
that part's row in `signoff/pending`, and the part is built to it. Cases are those
of the second review (`doc/design_review.rst`).

## Tiler, arrays and guard ring (second review, case 1)

- Every row's VSS rail (metal1) is joined in metal to every other VSS rail and to
  the guard ring's metal, by the tiler: a VSS connection that runs only through a
  p+ tap and the substrate does not count.
- The guard ring primitive carries its VSS on metal1 all round (closed in tap, li1
  and metal1) and is joined to the array's VSS in metal.
- `checks/ring_taps.py` traces VSS through contacts and metal only (no substrate,
  no well) and fails unless all VSS rails and the ring are one net; its tests
  include a layout with one join removed, which must fail.

## Budgets (second review, case 3)

Measured: a run of a deck costs about 5 CPU-s of model load and set-up before its
analyses (one cell-bench run, three bitcells, 5.3 CPU-s in all); a fault on a
statistical row re-runs its 120 samples. Rules:

- The bitline columns (`grotile_column_32_bNN`) carry a dummy row at top and bottom
  and no dummy side columns, which touch no bitline: about 620 devices for the
  bitline deck's three columns.
- The CI budget of 100 CPU-minutes gets a line for the Liberty characterisation of
  the 16x16 tile before that work starts, and the faults' line counts each fault on
  a statistical row at the cost of its row (about 11 CPU-minutes for a cell-bench
  row).
- The cell bench's runs and faults are printed with their CPU time by `.ci/run`.
