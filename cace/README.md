# CACE datasheets of the bitcells

Each of the three bitcells (grotile_bitcell_b10, _b15 and _b20) has a CACE datasheet
in this folder. It runs the cell bench's five figures (read SNM, hold SNM, write
margin, leakage and retention voltage) over corners, temperature, supply and
mismatch on the extracted netlist that signoff judges, and plots them. The
datasheets characterise the cells. The specification is judged by signoff alone,
and nothing here changes a verdict.

`make cace` (the target is in `cace/cace.mk`) runs the three datasheets one after
the other with CACE 2.13.0 from `build/venv`, two simulations at a time, and then
the read SNM spread of the two extreme cells. It runs outside CI and takes about
23 minutes on two cores.

## The netlist

The testbench includes `build/cace/signoff/netlists/CELL.spice`. The target
`make cace-extracted`, which `make cace` runs first, writes it with
`signoff run signoff/grotile.toml --only lvs,pex --out build/cace/signoff` on the
built layouts. This is the netlist that signoff's pex check hands to its other
checks: flat, with the source and drain areas of the layout and Magic's wiring
capacitance, and the same file, byte for byte, that `signoff sim` simulates.
`cace/extracted.py` accepts the run only when the cell passed lvs and pex there and
its layout and schematic netlist are still those the run read (the run report's
input hashes), and `cace/run.sh` checks it again before each datasheet.

CACE is called with `-s schematic` because it takes the testbench's symbol from the
cell's schematic. The netlist it captures on the way is not used. Its own layout
sources (`-s layout`, `pex`, `rcx`) extract with a Magic script of their own, not
with signoff's, so they are not used either.

There is no second view on the schematic netlist. It differs little, since at tt
the leakage of grotile_bitcell_b10 is 21.47 pA on the schematic netlist against
21.88 pA extracted and the read SNM is the same (`signoff sim signoff/grotile.toml
cell --corner tt --schematic --samples 0` at commit 9d8496c, against the run in
Results). `signoff sim --schematic` gives it on demand, and a second view would
double the run.

## How a datasheet runs

Every simulation is one copy of the testbench `cace/templates/cell_bench.sch` with
CACE's placeholders filled in, netlisted by xschem and run by ngspice. The
testbench holds the cell's symbol, the four drawn sources (VDD, BL, BLB, WL) and,
in code blocks, the models, the bench-only networks of `benches/cell.spice` and the
control block. It includes `benches/stimulus.spice`, so the stimulus values are
those of the signoff decks, and runs the cell bench's four analyses on one cell:
the write ramp to 1.5 VDD, the read butterfly, the two leakage operating points and
the hold butterflies on the 39 supplies of the retention grid.

At its end ngspice calls `cace/scripts/cell_figures.py`, which computes the figures
with the cell post script's own helpers and writes them in V and A as the one row
of CACE's data file. CACE scales the row by the units of the datasheet (mV, pA) and
holds it to the limits. In the mismatch parameter CACE collates the 40 samples of a
corner and calls `cace/scripts/cell_statistics.py`, which returns the mean minus
three sigma (plus, for leakage and retention) with the sample standard deviation,
as signoff takes the specification's statistical rows.

| condition | placeholder | values |
|---|---|---|
| corner | `.lib .../combined/sky130.lib.spice CORNER` | tt, ss, ff, or tt_mm, ss_mm, ff_mm with mismatch |
| temperature | `.temp` | 85 degC unless the parameter sweeps it |
| vdd | `.param vdd` | 3.3 V unless the parameter sweeps it |
| seed | `.option seed` | 1, or 1 to 40 in the mismatch parameter |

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

The read SNM spread (the stretch row `snm_beta_spread`, the read SNM of beta 1.0
below that of beta 2.0 as a share of the latter) compares two cells, and a
datasheet has one. `cace/spread.py` forms it after the three datasheets from the
temperature parameters of grotile_bitcell_b10 and _b20, at every condition both
ran, and judges the worst of the specification's corners (tt, ss and ff at 85 degC
and 3.3 V) against the row's limit. It uses the cell bench's formula
(`benches/measure.py`), and a stretch row that is missed does not fail the target.

## Where the results go

| path | contents |
|---|---|
| `build/cace/signoff/` | the lvs and pex run, its report and `netlists/CELL.spice` |
| `build/cace/runs/CELL/RUN_date_time/summary.md` | CACE's table of every result, its limit and its status |
| `.../parameters/NAME/simulation_summary.md`, `.csv` | each simulation's conditions and figures |
| `.../parameters/NAME/*.png` | the plots |
| `.../parameters/NAME/run_N/` | the filled-in testbench, its netlist, the curve files, the data file, `cpu_s.txt` and the logs |
| `build/cace/CELL.log` | CACE's console output |
| `build/cace/spread.md` | the read SNM spread at every condition, and the row's verdict |
| `build/cace/doc/` | CACE's datasheet pages with the summary and the plots, written only when every row is met |

`cace/run.sh` keeps only the last run of each cell (about 100 MB a cell, mostly the
curve files of the mismatch runs). It fails when CACE leaves no new run, when a row
did not run or when a simulation has no CPU-time file, and it returns 2 when a
limit is missed.

## Agreement with signoff

`tests/test_cace_agreement.py` runs `make cace-extracted`, the typical parameter of
grotile_bitcell_b10 and _b20, the mismatch parameter of grotile_bitcell_b10
narrowed to tt_mm and seeds 1 and 2, and
`signoff sim signoff/grotile.toml cell --corner tt --samples 2`. It reads signoff's
figures from that run's `spec/values.csv`, which must hold every row compared, on
the extracted netlists, and requires each within 1 %. The nominal rows
(`read_snm_b10_at_ff`, `write_b20_at_ss` and `snm_beta_spread`, all at tt) are held
to the typical parameters, with the spread formed by `cace/spread.py`. The five
statistical rows of grotile_bitcell_b10 (mean minus and plus three sigma of the two
samples) are held to CACE's two samples and to its own statistic. The test also
holds the testbench's deck to signoff's netlist file, models, temperature and
supply. It costs about 90 CPU-seconds and 50 s of wall time, of which the
extraction run and the second cell's typical point take about 20 CPU-seconds.

## Results

The run below is `make -j2 cace` at commit 9d8496c, started from a build folder
that held only the venv, on 2026-12-25. It made 414 simulations and met every row
of the three datasheets, in 1385 s of wall time and 2758 CPU-s, of which ngspice
took 2474. Signoff's figures beside it come from
`signoff sim signoff/grotile.toml cell --samples 40 -j 2 --out build/sim_cell_40`
at the same commit, on the same extracted netlists: the nominal run's post log at
tt, and `spec/values.csv` for the statistics and the spread.

At the typical point (tt, 85 degC, 3.3 V, nominal devices):

| figure | b10 CACE | b10 signoff | b15 CACE | b15 signoff | b20 CACE | b20 signoff |
|---|---|---|---|---|---|---|
| read SNM (mV) | 399.446 | 399.446 | 536.669 | 536.669 | 623.276 | 623.276 |
| hold SNM (mV) | 658.037 | 658.037 | 658.037 | 658.037 | 658.038 | 658.038 |
| write margin (mV) | 1423.480 | 1430.39 | 1153.419 | 1154.37 | 925.607 | 931.549 |
| leakage (pA) | 21.884 | 21.8836 | 20.202 | 20.202 | 19.322 | 19.3216 |
| retention (mV) | 290 | 290 | 290 | 290 | 290 | 290 |

The statistical rows, 40 samples a corner at 85 degC and 3.3 V, worst of tt, ss
and ff (the same corner in both):

| figure | limit | b10 CACE | b10 signoff | b15 CACE | b15 signoff | b20 CACE | b20 signoff | corner |
|---|---|---|---|---|---|---|---|---|
| read SNM, mean - 3 sigma (mV) | at least 200 | 346.0 | 346.0 | 477.3 | 478.7 | 558.5 | 562.7 | ff |
| hold SNM, mean - 3 sigma (mV) | at least 100 | 633.6 | 633.6 | 633.6 | 632.5 | 633.6 | 632.9 | ff |
| write margin, mean - 3 sigma (mV) | at least 300 | 1363.4 | 1361.8 | 1069.1 | 1065.2 | 810.7 | 816.8 | ss |
| leakage, mean + 3 sigma (pA) | at most 200 | 59.2 | 59.2 | 59.3 | 58.8 | 60.1 | 57.5 | ff |
| retention, mean + 3 sigma (mV) | at most 1000 | 346.6 | 346.6 | 344.2 | 348.1 | 341.3 | 344.7 | ss |

The read SNM spread (`build/cace/spread.md`) misses the stretch row's 20 % at every
corner, as signoff's does. Over temperature it runs from 32.9 % (ss, -40 degC) to
37.4 % (ff, 125 degC).

| corner, 85 degC, 3.3 V | read SNM b10 (mV) | read SNM b20 (mV) | spread, CACE (%) | spread, signoff (%) |
|---|---|---|---|---|
| tt | 399.446 | 623.276 | 35.912 | 35.9119 |
| ss | 425.497 | 661.457 | 35.673 | 35.6727 |
| ff | 372.857 | 585.171 | 36.282 | 36.2823 |

Over temperature, the ff leakage at 125 degC (237.8, 224.7 and 217.6 pA for beta
1.0, 1.5 and 2.0) is the only figure past a specification limit, which applies at
85 degC only.

## What CACE does not cover

- **The bitline and pattern benches** stay plain ngspice decks under signoff. They
  run on the 32-cell columns and the 16x16 array, and the specification asks CACE
  to drive the cell's benches only (hold and read SNM, write trip, leakage,
  retention).
- **Mismatch samples of beta 1.5 and 2.0.** ngspice draws the devices' mismatch in
  the order of the deck. Signoff's cell bench holds the three cells in one deck and
  a datasheet one cell, so only grotile_bitcell_b10 gets signoff's samples. The
  other two cells' statistics come from other draws of the same distribution, and
  a seed gives the three datasheets the same draws, so their equal inverters have
  the same hold SNM in every sample.
- **The write margin** differs by up to 0.7 % from signoff's, because the transient
  takes other time steps with one cell in the circuit than with three (the wordline
  moves about 10 mV in the 2 ns step limit).
- **Passive corners.** CACE's corner picks a section of `sky130.lib.spice`, whose
  ss and ff sections keep nominal resistors and capacitors, while signoff pairs ss
  with high and ff with low passives. The extracted bitcell holds no resistor or
  capacitor model (its wiring capacitors are plain elements), so the figures do not
  change, but a bench with passives would need its own model lines.
- **The retention grid** is swept inside one ngspice run (a `foreach` in the control
  block), not as a CACE condition. The retention figure needs the whole grid of one
  sample at once, and CACE's one way of gathering runs into one evaluation
  (`collate`) holds the mismatch seeds.
- **The three-sigma statistic** is not among CACE's own calculations (minimum,
  maximum, median, average), so `cell_statistics.py` computes it and CACE holds the
  result to the limit.
