# CACE datasheets of the bitcells

Each of the three bitcells (grotile_bitcell_b10, _b15 and _b20) has a CACE datasheet
in this folder that runs the cell bench's five figures over corners, temperature,
supply and mismatch, and plots them. The datasheets are characterisation on the
schematic netlists. The specification is judged by signoff alone, on the extracted
netlists (`signoff/grotile.limits.toml`), and nothing here changes a verdict.

`make cace` (the target is in `cace/cace.mk`) runs the three datasheets one after
the other with CACE 2.13.0 from `build/venv`, two simulations at a time. It runs
outside CI and takes about 27 minutes on two cores.

## How a datasheet runs

Every simulation is one copy of the testbench `cace/templates/cell_bench.sch` with
CACE's placeholders filled in, netlisted by xschem and run by ngspice. The
testbench holds the cell's symbol and the four drawn sources (VDD, BL, BLB, WL),
and in code blocks the models, the bench-only networks of `benches/cell.spice` (the
state hold of the write resets, the leakage ties, the butterfly forcing) and the
control block. It includes `benches/stimulus.spice`, so the stimulus values are
those of the signoff decks, and runs the cell bench's four analyses on one cell:
the write ramp to 1.5 VDD, the read butterfly, the two leakage operating points and
the hold butterflies on the 39 supplies of the retention grid. It writes the same
curve files as the cell bench.

At its end ngspice calls `cace/scripts/cell_figures.py`. The script computes the
figures with `benches/measure.py` and the cell post script's own helpers (the
write windows, the check that the leakage state held, the retention grid), and
writes them in V and A as the one row of CACE's data file. CACE reads the row,
scales it by the units of the datasheet (mV, pA) and holds it to the limits. In
the mismatch parameter CACE collates the 40 samples of a corner and calls
`cace/scripts/cell_statistics.py`, which returns the mean minus three sigma (plus,
for leakage and retention) with the sample standard deviation, as signoff takes
the specification's statistical rows.

| condition | placeholder | values |
|---|---|---|
| corner | `.lib .../combined/sky130.lib.spice CORNER` | tt, ss, ff, or tt_mm, ss_mm, ff_mm with mismatch |
| temperature | `.temp` | 85 degC unless the parameter sweeps it |
| vdd | `.param vdd` | 3.3 V unless the parameter sweeps it |
| seed | `.option seed` | 1, or 1 to 40 in the mismatch parameter |

The testbench includes `build/netlist/CELL.spice`, the LVS netlist that `make`
writes and that `signoff sim --schematic` simulates, not the netlist that CACE
captures itself into `build/cace/netlist/schematic`. CACE's own capture carries the
kit's source and drain areas, which the LVS netlist lacks, and at the typical point
it reads the read SNM of grotile_bitcell_b10 1.1 % lower and its leakage 2.4 %
higher (395.1 mV against 399.4 mV, and 21.98 pA against 21.47 pA, when the typical
testbench of the `make cace` run below is rerun with that netlist at commit d634074).
Only the schematic source (`-s schematic`) is supported.

The ngspice start-up file is `cace/spiceinit`, the same settings as signoff's (one
thread, `ngbehavior=hsa`).

## Parameters

The three datasheets are the same apart from the cell's name and description.

| parameter | conditions | simulations | results | limits |
|---|---|---|---|---|
| typical | tt, 85 degC, 3.3 V | 1 | the five figures | the specification's, on nominal devices |
| temperature | tt, ss, ff at -40, 27, 85 and 125 degC, 3.3 V | 12 | the five figures, plotted against temperature | none |
| supply | tt, 85 degC, VDD 1.8, 2.4, 3.0, 3.3 and 3.6 V | 5 | read SNM, write margin, leakage, plotted against VDD | none |
| mismatch | tt_mm, ss_mm, ff_mm at 85 degC and 3.3 V, seeds 1 to 40 | 120 | the five figures of every sample (histograms) and their mean minus or plus three sigma | the specification's, on the statistic |

The figures are those of the cell bench: read SNM with the wordline and both
bitlines at VDD, hold SNM at a 1.5 V supply with the wordline low, write margin
(VDD minus the wordline voltage at which the cell flips, the worse side), leakage
from VDD and both bitlines with the wordline low (the worse stored state), and the
retention voltage on the hold grid. Hold SNM and retention do not depend on VDD, so
the supply parameter leaves them out.

## Where the results go

| path | contents |
|---|---|
| `build/cace/runs/CELL/RUN_date_time/summary.md` | CACE's table of every result, its limit and its status |
| `.../parameters/NAME/simulation_summary.md`, `.csv` | each simulation's conditions and figures |
| `.../parameters/NAME/*.png` | the plots |
| `.../parameters/NAME/run_N/` | the filled-in testbench, its netlist, the curve files, the data file, `cpu_s.txt` and the logs |
| `build/cace/CELL.log` | CACE's console output |
| `build/cace/doc/` | CACE's datasheet pages with the summary and the plots, written only when every row is met |

`cace/run.sh` keeps only the last run of each cell (about 100 MB a cell, mostly the
curve files of the mismatch runs). It fails when CACE leaves no new
run, when a row did not run or when a simulation has no CPU-time file, and it
returns 2 when a limit is missed.

## Agreement with signoff

`tests/test_cace_agreement.py` runs the typical parameter of grotile_bitcell_b10
and `signoff sim signoff/grotile.toml cell --corner tt --schematic --samples 0` on
the same netlist, and requires every figure within 1 %. It also runs the mismatch
parameter narrowed to tt_mm and seeds 1 and 2 against `--samples 2`. CACE's seeds
draw the same samples as signoff's for the first cell of the cell bench's deck
(grotile_bitcell_b10), and both the samples and the three-sigma statistic must
agree within 1 %. The test costs about a minute of CPU time.

The table compares the typical parameter of the `make cace` run below with
`signoff sim` at tt (commit d634074, the same benches). Signoff prints five
significant digits.

| figure | b10 CACE | b10 signoff | b15 CACE | b15 signoff | b20 CACE | b20 signoff |
|---|---|---|---|---|---|---|
| read SNM (mV) | 399.446 | 399.45 | 536.669 | 536.67 | 623.276 | 623.28 |
| hold SNM (mV) | 658.037 | 658.04 | 658.038 | 658.04 | 658.038 | 658.04 |
| write margin (mV) | 1430.498 | 1423.7 | 1163.140 | 1157.4 | 925.817 | 927.49 |
| leakage (pA) | 21.470 | 21.471 | 19.865 | 19.865 | 19.022 | 19.022 |
| retention (mV) | 290 | 290 | 280 | 280 | 280 | 280 |

The write margins differ by up to 0.5 % because the transient takes other time
steps with one cell in the circuit than with the three of the cell bench's deck
(the wordline moves about 10 mV in the 2 ns step limit). With mismatch, seeds 1
and 2 of grotile_bitcell_b10 agree in every figure to the five significant digits
that signoff prints (a run of the test at commit d634074).

## Results

The run below is `make -f Makefile -f cace/cace.mk cace` at commit 9fcbee7 with
uncommitted changes (this folder and the test), on 2026-12-25. It made 414
simulations and met every row, in 1603 s of wall time and 3107 CPU-s, of which
ngspice took 2836. The statistic is the worst of the three corners at 85 degC and
3.3 V, on the schematic netlists.

| figure, 40 samples a corner | limit | b10 | b15 | b20 | worst corner |
|---|---|---|---|---|---|
| read SNM, mean - 3 sigma | at least 200 mV | 347.8 mV | 479.5 mV | 560.9 mV | ff |
| hold SNM, mean - 3 sigma | at least 100 mV | 631.6 mV | 631.6 mV | 631.6 mV | ff |
| write margin, mean - 3 sigma | at least 300 mV | 1366.8 mV | 1073.1 mV | 814.6 mV | ss |
| leakage, mean + 3 sigma | at most 200 pA | 59.0 pA | 59.0 pA | 59.8 pA | ff |
| retention, mean + 3 sigma | at most 1000 mV | 352.4 mV | 351.2 mV | 350.8 mV | ss |

Over temperature, the ff leakage at 125 degC (218.6, 208.6 and 203.1 pA) is the
only figure past a specification limit, which applies at 85 degC only.

## What CACE does not cover

These stay with the plain decks under signoff.

- **Extracted netlists.** Every row of the specification is judged on the
  extracted netlists. CACE's layout sources (`-s layout`, `pex`, `rcx`) extract
  with Magic from paths of their own, not with `signoff extract`, and the
  testbench includes the LVS netlist only. The datasheets are schematic-only.
- **The read SNM spread** (row `snm_beta_spread`) compares two cells in one run. A
  CACE datasheet has one DUT and evaluates each parameter within it, so it cannot
  form the ratio.
- **The bitline and pattern benches** run on the columns and the 16x16 array, not
  on the bitcells, and have no datasheet here.
- **Passive corners.** CACE's corner picks a section of `sky130.lib.spice`, whose
  ss and ff sections keep nominal resistors and capacitors, while signoff pairs ss
  with high and ff with low passives. The bitcell holds no passive device, so the
  figures do not change, but a bench with passives would need its own model lines.
- **The retention grid** is swept inside one ngspice run (a `foreach` in the control
  block), not as a CACE condition. The retention figure needs the whole grid of one
  sample at once, and CACE's one way of gathering runs into one evaluation
  (`collate`) holds the mismatch seeds.
- **The three-sigma statistic** is not among CACE's own calculations (minimum,
  maximum, median, average), so `cell_statistics.py` computes it and CACE holds the
  result to the limit.
