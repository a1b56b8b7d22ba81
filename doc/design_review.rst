Design review: cases from the second reading of the plan
=========================================================

The second review of the plan (filed as an issue) raised three cases. Each is
entered here in the project's own words, with what was run to test it and where it
now stands. The first review's findings and their fixes are in ``docs/review.md``.

Case 1: a VSS rail or guard ring joined only through the substrate
------------------------------------------------------------------

Held for the plan. Magic extracts the p-substrate as one node, so a row's VSS rail
tied to the substrate by its strap's p+ tap reads as VSS even with no metal joining
it to the other rails or to the ring; LVS, the pattern benches and a ring check
that looks only at tap shapes would all pass, while on silicon each row's read
current (16 cells of about 60 uA) would return through the taps and the substrate
beside the user's analog.

State: not built yet (tiler, arrays, guard ring and ``checks/ring_taps.py`` come
later). No simulation was run: there is no array to run it on. The rule is taken
into the description of those parts (``docs/plan-notes.md``) and into the reasons
of their rows in ``signoff/pending`` (``todo:cell:grotile_array_8x8_b10``,
``todo:cell:grotile_array_16x16_b10``, ``todo:cell:grotile_ring``,
``todo:check:ring_taps``): every VSS rail and the ring are joined in metal by the
tiler, and the ring check traces VSS through contacts and metal alone (no
substrate, no well), failing unless it is one net, with a test that removes one
join.

Case 2: a failing number for one bad sample can still pass a 3-sigma row
------------------------------------------------------------------------

Held for the plan. Printing a small failing number (0 mV for a lost lobe, -1 mV
for a cell that does not flip) for one sample in 40 leaves mean minus 3 sigma
above the limit: 39 write margins of 816 mV and one of -1 mV give 408 mV against a
limit of 300 mV.

Fixed in the cell bench's measurement module (``benches/measure.py``): a sample
without a valid result prints a value at or below -10000 (minimum rows: read and
hold SNM, write margin) or at or above +10000 (maximum rows: leakage, retention
voltage, SNM spread), which fails its row alone, and which goes on past that bound
by the analog amount measured (the closed lobe, the write's shortfall), because
signoff refuses a figure that is the same in all 40 samples. Shown by
``tests/test_measure.py::test_one_failing_sample_in_40_fails_the_row`` (each
statistical figure of the cell bench, one failing sample in 40, judged with the
sample and the population sigma, and the -1 mV contrast that would pass) and by
the pull-up fault (``tests/faults/pullup_x3.patch``), under which every beta-2.0
sample prints its write margin below -10000 mV and signoff's faults check sees
``spec:write_b20`` fail.

Case 3: the CI budget is full before bitline time and Liberty are counted
-------------------------------------------------------------------------

Held for the plan, and measured on the cell bench. A run of a deck costs mostly
its model load:

- one cell-bench run (three bitcells, all its analyses) takes about 5.3 CPU-s;
  its 120 runs took 640 CPU-s with DRC, LVS and extraction of four cells
  (``signoff run signoff/grotile.toml`` of the cell-bench issue, before faults);
- model load and one ``.op`` of three 34-cell beta-1.0 columns at schematic level
  (612 devices, the bitline bench's size without precharge) took 4.5 CPU-s
  (own probe with ``benches/spice_run.py`` at tt, same day);
- each fault on a statistical row re-runs that row's 120 samples: the two
  bitcell faults took about 22 CPU-minutes together (same run, with faults:
  1998 CPU-s in all).

So a bitline run has about 5 CPU-s of floor before its transient, 10 CPU-minutes
for 120 runs, and every fault on a statistical row costs as much as its row. The
rules taken into the plan notes: the bitline columns carry no dummy side columns
(none touches a bitline), the Liberty characterisation gets its own budget line
within the 100 CPU-minutes, and the faults' line is counted from these figures
(``docs/plan-notes.md``). Not built yet beyond the cell bench; the rows
``todo:cell:grotile_column_32`` and ``todo:view:liberty_budget`` in
``signoff/pending`` carry it.
