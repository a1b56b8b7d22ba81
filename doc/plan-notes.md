# Rules taken on for parts not built yet

Where a review changed what a part not built yet must do, the rule is written here
and in the reason of that part's row in `signoff/pending`, and the part is built to
it. The cases are those of `doc/design_review.rst`.

## Budgets (second review, S3)

A run of a deck costs about 5 CPU-s of model load and set-up before its analyses
(probe `benches/probes/columns_op.spice`, 5.0 CPU-s at tt on the working tree of
commit 1f1445a, 2026-12-25), and a fault on a statistical row re-runs its 120
samples. So:

- the CI budget of 100 CPU-minutes gets a line for the Liberty characterisation of
  the 16x16 tile before that work starts;
- the faults' line counts each fault on a statistical row at the cost of its row
  (about 11 CPU-minutes for a cell-bench row), unless the fault is judged on a
  cheaper own row of the same figure;
- `.ci/run` prints every stage's wall and CPU time, and `tests/run.sh` the cell
  bench's summed ngspice CPU time.
