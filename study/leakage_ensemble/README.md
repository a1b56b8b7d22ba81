# Ensemble leakage of the beta-1.0 bitcell

The standby current of a grotile array is the sum of its cells' leakage. A cell's
leakage depends exponentially on the thresholds of its off devices, so threshold
mismatch spreads it over a skewed, roughly lognormal distribution. The per-cell
current of an n-cell array is a mean of n draws. Its median starts at the single
cell's median and rises towards the distribution's mean as n grows, while its spread
narrows. 'Noise Margin and Leakage in Ultra-Low Leakage SRAM Cell Design' describes
this in Section IV (Figs. 4 and 5). This study measures the effect on the extracted
grotile_bitcell_b10 at ff and tt, 85 degC and 3.3 V, with the kit's mismatch and with
the paper's threshold spread.

With the kit's mismatch the effect is small. The 256-cell median lies 0.5 % above the
single cell's, because the cell's leakage spreads by only 8 % (sigma of ln I, worse
state). With the paper's spread the rise is 6 % or 13 %, depending on how its spread
is read. For the datasheet, the 16x16 tile leaks 11.4 nA at ff with uniform data and
12.0 nA with the worst data pattern.

## The threshold spread

The paper gives its Fig. 4 at "Uncertainty = 160 mV (3-sigma)" and says of Fig. 5
that it shows leakage "as a function of threshold voltage uncertainty, expressed in
terms of mismatch". It does not say whether 160 mV is the spread of one device or of
the difference between two matched devices. Mismatch usually names the latter, which
would make each device's own sigma 160 mV / (3 sqrt 2) = 37.7 mV. We therefore run
both readings.

| spread | sigma of each device's threshold (W 0.84 um, L 0.8 um) |
|---|---|
| kit | 10.0 mV (nfet), 14.6 mV (pfet), the kit's `sw_mm_vth0` / sqrt(l w) |
| paper, per device | 53.3 mV, 160 mV (3 sigma) as each device's own spread |
| paper, for a pair | 37.7 mV, 160 mV (3 sigma) as the spread of a pair's difference |

For the paper's spreads, `sw_mm_vth0` of both devices is redefined after the model
library so that a device of the cell's size gets the sigma above. All three spreads
use the same seeds, so they are compared on the same normal draws.

## Method

A pool holds 128 ngspice runs of 256 cells, 32,768 cells in all. Each cell has its
own VDD, BL and BLB sources, the wordline is at 0 V and the bitlines at VDD. Q is tied
to its rail through 1 kohm while each `.op` is solved, so one run gives both stored
states of the same draw. A run fails when a cell does not hold its state. The seeds
are 1001 to 1128 at ff and 2001 to 2128 at tt.

Each cell gives four figures: one stored state (q1, q0), the worse of the two, and
their mean. The headline figure is the worse state, since it is the specification's
leakage row and its sum over an array bounds every data pattern. An ensemble of n
cells is n consecutive pool cells, so no cell enters two ensembles of one size, and
n runs from 1 to 1024 in powers of two.

The pool is checked at ff in `data/checks_ff.csv`. The 256 instances of one run have
the same ln I mean and sigma as 128 single-cell runs of other seeds (within 0.9
standard errors), no two instances share a current, and a seed run twice gives the
same currents. The threshold sigma of 256 devices lies within 2 standard errors of
the target for every spread (nfet 9.4, 50.2 and 35.5 mV, pfet 15.9, 57.9 and 40.9 mV).

Two second calculations check the pool. The lognormal closed form (Fenton and
Wilkinson) gives the ensemble's mean and median from the fitted mu and sigma of ln I.
The direct runs solve the whole extracted 16x16 array, with each device's supply
assigned to the cells, the dummies or the precharge row, and compare the 256 cells'
current with the pool's prediction (32 runs at ff, 8 at tt, each in both states).

## Results

Worse state, per cell ([`data/summary.csv`](data/summary.csv) holds every figure, and
[`data/ensembles.csv`](data/ensembles.csv) every n):

| corner | spread | sigma ln I | n = 1: median, pA | mean, pA | 5 to 95 %, pA | median n = 256 / n = 1 | median within 1 % of the mean from n | mean / nominal cell |
|---|---|---|---|---|---|---|---|---|
| ff | kit | 0.080 | 46.47 | 46.71 | 40.9 to 53.3 | 1.005 | 1 | 1.06 |
| ff | paper, per device | 0.451 | 66.26 | 74.73 | 32.9 to 144.4 | 1.128 | 16 | 1.70 |
| ff | paper, for a pair | 0.312 | 57.26 | 60.72 | 35.1 to 97.7 | 1.061 | 8 | 1.38 |
| tt | kit | 0.079 | 23.17 | 23.29 | 20.4 to 26.5 | 1.004 | 1 | 1.06 |
| tt | paper, per device | 0.445 | 32.91 | 37.09 | 16.6 to 71.6 | 1.125 | 16 | 1.70 |
| tt | paper, for a pair | 0.307 | 28.54 | 30.21 | 17.6 to 48.5 | 1.057 | 8 | 1.38 |

The nominal cell (no mismatch) leaks 43.89 pA at ff and 21.88 pA at tt. For one
stored state the rise from n = 1 to 256 is larger, 17 % per device and 7.5 % for a
pair, and the mean is 1.31 and 1.14 times the nominal cell.

The closed form agrees with every pool within 0.5 % at n = 16
([`data/closed_form.csv`](data/closed_form.csv)), against a bound of 1.4x either way.
All twelve direct checks pass ([`data/direct_check.csv`](data/direct_check.csv)). The
array's mean lies within 1 % of the pool's prediction, and the worst run is 3.6 sigma
from it against a bound of 4.

![per-cell median and mean against n at ff](ensemble_ff.png)

![the same at tt](ensemble_tt.png)

![per-cell median over the single-cell median against n](ensemble_normalised.png)

Standby current of the 16x16 tile, with every source of the tile included
([`data/tile.csv`](data/tile.csv)):

| figure, 85 degC, 3.3 V | ff, kit | tt, kit | ff, paper per device | ff, paper for a pair |
|---|---|---|---|---|
| uniform data, mean of the direct runs | 11.37 nA | 5.66 nA | 14.73 nA | 12.87 nA |
| uniform data, highest run | 11.62 nA | 5.76 nA | 16.44 nA | 13.94 nA |
| worst data pattern, mean (from the pool) | 11.99 nA | 5.97 nA | 19.18 nA | 15.58 nA |
| worst data pattern, mean + 3 sigma | 12.17 nA | 6.06 nA | 20.99 nA | 16.54 nA |

The 68 dummy cells carry 29 pA of the ff kit figure, and the precharge row 0.007 pA.
With the kit's mismatch the pool's worse-state mean + 3 sigma at ff is 58.0 pA per
cell, against 59 pA from signoff's 40 samples.

## Against the paper

| paper (Section IV) | this study |
|---|---|
| A single cell's leakage spreads widely. | The worse state's 5 to 95 % range at ff spans a factor of 4.4 per device, 2.8 for a pair and 1.3 with the kit. |
| As cells are averaged, the per-cell median rises and the distribution tightens. | Agrees for every spread, with a rise of 13 %, 6 % and 0.5 % to n = 256. |
| The median changes little beyond about 1000 cells. | Ours settles earlier, within 1 % of the mean from n = 16 (per device) or 8 (pair). |
| At the intermediate uncertainty the array leaks about twice a nominal cell. | 1.70 times per device and 1.38 times for a pair (worse state), 1.31 and 1.14 times for one state. |

Our spread is smaller than the paper's for two reasons. The paper takes a factor of
ten in leakage per 85 to 100 mV of threshold, while the kit's off nfet at 85 degC
swings 167 mV per decade, so the same threshold spread moves our leakage about half as
much on a log scale. Also, each state of this cell leaks through two nfets of equal
share, and their sum averages part of the spread. With one device at the paper's own
slope and 53.3 mV, the closed form puts the median within 1 % of the mean from 256 to
512 cells and the mean at 2.1 to 2.8 times the median
([`data/closed_form_slopes.csv`](data/closed_form_slopes.csv)), which is consistent with both
of the paper's statements.

## Caveats

- The paper's text holds only captions of its figures, so we compare trends, not
  values.
- The paper's convention for 160 mV is not stated, so both readings are shown. The
  datasheet uses the kit's mismatch only.
- At tt only 8 direct runs were made. Their Q=0 spread across seeds is 1.6 times the
  pool's, which is within the statistics of 8 samples but on the high side.
- The precharge devices have other sizes, so under the paper's spreads they get
  sigma 43.7 (or 30.9) mV um / sqrt(l w). They carry no current here.

## Runs

Each step ran from the project's root at commit c598de4 on 2026-12-25, two ngspice
processes at a time, after `signoff extract signoff/grotile.toml grotile_bitcell_b10
grotile_array_16x16_b10`. The CPU time is the sum of every run folder's `cpu_s.txt`
([`data/run_record.csv`](data/run_record.csv)).

| step | command (`build/venv/bin/python study/leakage_ensemble/...`) | runs | CPU time |
|---|---|---|---|
| checks | `run_study.py checks --corner ff` | 133 | 527 s |
| pools | `run_study.py pool --corner ff --spread kit` (and `paper`, `pair`, and `--corner tt`) | 6 x 128 | 1158, 1068, 1164, 1175, 1176, 1007 s |
| direct runs | `run_study.py array --corner ff --spread kit` (and the other five) | 3 x 32 + 3 x 8 | 304, 321, 339, 74, 69, 71 s |
| nominal cell | `run_study.py nominal` | 4 | 16 s |
| tables and plots | `analyse.py` | | 3 s wall |

The total is 8,467 s (141 CPU-minutes). The kit and paper pools, direct runs, nominal
cell and single-cell seeds came out identical, byte for byte, to those of the study's
first run, so only the pair rows are new. Run folders go to `runs/`, which is not
committed.
