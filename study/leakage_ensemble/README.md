# Ensemble leakage of the beta-1.0 bitcell

The standby current of a grotile array is the sum of its cells' leakage. A cell's
leakage depends exponentially on the threshold voltages of its off devices, so
threshold mismatch spreads the single-cell figure over a skewed, roughly lognormal
distribution. The current of an n-cell array divided by n (the per-cell current of
the ensemble) is then a mean over n draws: its median starts at the single cell's
median, rises towards the distribution's mean as n grows, and its spread narrows.
'Noise Margin and Leakage in Ultra-Low Leakage SRAM Cell Design' describes this in
Section IV and its Figs. 4 and 5. This study measures the effect on the extracted
grotile_bitcell_b10 at ff and tt, 85 degC, 3.3 V, once with the kit's own mismatch
and once with the threshold spread raised to the paper's 160 mV (3 sigma).

With the kit's mismatch the effect is small. The per-cell median of a 256-cell
ensemble lies 0.5 % above the single cell's median, because the cell's leakage
spreads by only 8 to 10 % (sigma of ln I). With the paper's spread it lies 13 % above the
single-cell median (17 % for one stored state) and equals the mean within 0.3 %.
For the datasheet, the 16x16 tile leaks 11.4 nA at ff, 85 degC with uniform data
and 12.0 nA (mean) with the worst data pattern. The typical per-cell figure at tt is
23.3 pA (worse state, mean) or 22.1 pA for one stored state.

## How the figures are made

### The pool

One ngspice run holds 256 instances of the extracted cell
(`build/extracted/grotile_bitcell_b10.spice`, parasitic capacitors included), each
with its own VDD, BL and BLB sources, so each source current belongs to one cell.
The wordline is at 0 V and the bitlines are at VDD. As in the cell bench, Q is tied
to its rail through 1 kohm while each `.op` is solved (gmin = abstol = 1e-15). The
tie to VDD draws from the cell's own supply. One control voltage moves every tie
from VDD to ground, so the same run gives both stored states of the same mismatch
draw. A cell's current is the current out of its three sources, and a run fails
when any cell does not hold its state (Q and QB within 10 % of the supply of their
rails). The kit's `_mm` section supplies the mismatch at the given corner, and each
run has a fixed seed.

Each pool holds 128 runs of 256 cells, which makes 32,768 cells. Four pools were made.

| pool | corner | threshold spread | seeds |
|---|---|---|---|
| ff kit | ff, 85 degC, 3.3 V | kit | 1001 to 1128 |
| ff paper | ff, 85 degC, 3.3 V | 53.3 mV sigma | 1001 to 1128 |
| tt kit | tt, 85 degC, 3.3 V | kit | 2001 to 2128 |
| tt paper | tt, 85 degC, 3.3 V | 53.3 mV sigma | 2001 to 2128 |

We chose 256 cells per run because a run's setup grows faster than linearly with
its size. In probes, 256 cells cost about 37 ms of CPU time per cell (both states),
against about 60 ms at 1,024 cells and about 50 ms at 128.

### The threshold spread of the paper

The kit draws each device's threshold offset as
`delvto = sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(l w)` (l and w in um). For the cell's
0.84 um x 0.8 um devices, this is 10.0 mV sigma for the nfet and 14.6 mV for the
pfet. The paper's Fig. 4 uses a threshold uncertainty of 160 mV (3 sigma). The
paper pools therefore redefine `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5` and
`..._pfet_g5v0d10v5` after the model library, at 53.3 mV x sqrt(0.672) = 43.7 mV um,
so that every device of the cell's size has a total threshold sigma of 53.3 mV. The
kit's term is replaced rather than added to. Because the paper pools use the kit
pools' seeds, their normal draws are the kit draws scaled by 5.3 (nfet) and 3.6
(pfet), so the two regimes are compared on paired samples. The precharge devices
(other sizes) get sigma 43.7 mV um / sqrt(l w). They carry no current here.

### Per-cell figures

Every cell in the pool has two currents, one for each stored state (Q=1, Q=0). The
study reports four figures per cell:

| figure | meaning | where it applies |
|---|---|---|
| q1, q0 | one stored state | an array with uniform data |
| worse | the larger of the two | the specification's leak_b10 row. Summed over an array, it bounds every data pattern |
| state_mean | the mean of the two | an array with random data (expected value) |

The headline figure is the worse state, because it matches the specification's row
and because its ensemble sum is the array's worst data pattern. `data/ensembles.csv`
holds all four figures.

### Ensembles

An ensemble of n cells is n consecutive pool cells, so no cell enters two ensembles
of one size. Every ensemble with n up to 256 lies inside one run, and every larger
ensemble spans 2 or 4 runs. For each n = 1, 2, 4 ... 1024 the pool gives
32,768 / n disjoint ensembles: 32,768 at n = 1, 128 at n = 256 and 32 at n = 1024.
For each ensemble size we report the median and mean of the ensembles' per-cell
currents, together with their 5 and 95 percentiles.

## Checks of the pool

The checks ran at ff with the kit's mismatch (`data/checks_ff.csv`).

| check | found | bound | result |
|---|---|---|---|
| instances of one run against 128 single-cell runs of other seeds (5001 to 5128), ln I of Q=1 | mean 3.7846 against 3.7909, sigma 0.1009 against 0.1069 (0.56 and 0.76 standard errors) | 3 standard errors | pass |
| the same, Q=0 | mean 3.7844 against 3.7827, sigma 0.1021 against 0.0957 (0.16 and 0.85 standard errors) | 3 standard errors | pass |
| two instances differ | 256 distinct currents of 256 in each state | all distinct | pass |
| a seed repeats (seed 1001 run twice) | largest relative difference 0 | 1e-9 | pass |
| the pool's run of seed 1001 against the check's run of that seed | largest relative difference 1.3e-10 (the pool file's 10 digits) | 1e-9 | pass |
| no cell repeats another cell's pair of currents, each pool | 0 of 32,768 | 0 | pass |
| threshold sigma of 256 devices, kit, nfet / pfet | 9.42 / 15.89 mV against 10.00 / 14.64 mV | 3 standard errors | pass |
| threshold sigma of 256 devices, paper, nfet / pfet | 50.20 / 57.90 mV against 53.33 mV | 3 standard errors | pass |

The pool-against-check comparison of seed 1001 was done once, after the ff kit pool,
from the run folders. The other checks are run by `run_study.py checks` and
`run_study.py pool`.

The nominal cell (no mismatch, `data/nominal.csv`) leaks 43.89 pA at ff and 21.88 pA
at tt in either state. In each state two off nfets carry nearly all of it (the
pull-down under the high node and the access device on the low node's bitline,
21.6 pA each at ff), while the off pfet adds 0.2 pA. At 85 degC the off nfet's
subthreshold swing from |Vgs| = 0 to 0.1 V is 167 mV per decade at both corners, and
the pfet's is 127 mV (ff) and 134 mV (tt).

## Results

Per-cell leakage of the ensembles, worse state, in pA (`data/ensembles.csv`):

| corner | spread | sigma ln I | n | ensembles | median | mean | 5 % | 95 % |
|---|---|---|---|---|---|---|---|---|
| ff | kit | 0.080 | 1 | 32768 | 46.47 | 46.71 | 40.95 | 53.28 |
| ff | kit | 0.080 | 16 | 2048 | 46.70 | 46.71 | 45.20 | 48.28 |
| ff | kit | 0.080 | 256 | 128 | 46.70 | 46.71 | 46.27 | 47.08 |
| ff | kit | 0.080 | 1024 | 32 | 46.71 | 46.71 | 46.55 | 46.91 |
| ff | paper | 0.451 | 1 | 32768 | 66.26 | 74.73 | 32.91 | 144.44 |
| ff | paper | 0.451 | 4 | 8192 | 72.36 | 74.73 | 49.29 | 108.51 |
| ff | paper | 0.451 | 16 | 2048 | 74.25 | 74.73 | 60.82 | 91.32 |
| ff | paper | 0.451 | 256 | 128 | 74.75 | 74.73 | 70.97 | 78.30 |
| ff | paper | 0.451 | 1024 | 32 | 74.60 | 74.73 | 73.29 | 76.63 |
| tt | kit | 0.079 | 1 | 32768 | 23.17 | 23.29 | 20.44 | 26.52 |
| tt | kit | 0.079 | 256 | 128 | 23.28 | 23.29 | 23.12 | 23.49 |
| tt | kit | 0.079 | 1024 | 32 | 23.26 | 23.29 | 23.21 | 23.38 |
| tt | paper | 0.445 | 1 | 32768 | 32.91 | 37.09 | 16.56 | 71.61 |
| tt | paper | 0.445 | 16 | 2048 | 36.74 | 37.09 | 29.86 | 45.19 |
| tt | paper | 0.445 | 256 | 128 | 37.03 | 37.09 | 35.36 | 39.25 |
| tt | paper | 0.445 | 1024 | 32 | 36.92 | 37.09 | 36.21 | 38.17 |

Single cells by figure (n = 1), in pA, with the 256-cell ensembles:

| corner | spread | figure | sigma ln I | median | mean | mean + 3 sigma | n = 256 median | n = 256, 5 to 95 % |
|---|---|---|---|---|---|---|---|---|
| ff | kit | q1 | 0.097 | 44.09 | 44.30 | 57.2 | 44.27 | 43.84 to 44.73 |
| ff | kit | q0 | 0.097 | 44.05 | 44.27 | 57.2 | 44.27 | 43.82 to 44.73 |
| ff | kit | worse | 0.080 | 46.47 | 46.71 | 58.0 | 46.70 | 46.27 to 47.08 |
| ff | kit | state_mean | 0.068 | 44.17 | 44.28 | 53.4 | 44.28 | 43.88 to 44.57 |
| ff | paper | q1 | 0.538 | 49.28 | 57.56 | 160.6 | 57.51 | 54.04 to 61.02 |
| ff | paper | worse | 0.451 | 66.26 | 74.73 | 188.3 | 74.75 | 70.97 to 78.30 |
| tt | kit | q1 | 0.096 | 21.98 | 22.08 | 28.4 | 22.07 | 21.89 to 22.32 |
| tt | kit | worse | 0.079 | 23.17 | 23.29 | 28.8 | 23.28 | 23.12 to 23.49 |
| tt | paper | q1 | 0.532 | 24.53 | 28.56 | 78.5 | 28.55 | 26.98 to 30.22 |
| tt | paper | worse | 0.445 | 32.91 | 37.09 | 91.8 | 37.03 | 35.36 to 39.25 |

With the kit's mismatch at ff, the worse-state mean and sigma of the pool give
46.7 - 3 x 3.77 = 35.4 pA and 46.7 + 3 x 3.77 = 58.0 pA. Signoff's 40 samples gave
36 and 59 pA for b10 at ff, so the pool agrees with the sign-off figure.

How the per-cell median moves with n (medians divided by the single-cell median or by
the pool's mean):

| corner | spread | figure | median n=256 / n=1 | median n=256 / mean | median n=1024 / mean | median within 5 % of the mean from n | within 1 % from n |
|---|---|---|---|---|---|---|---|
| ff | kit | q1 | 1.004 | 0.999 | 1.0007 | 1 | 1 |
| ff | kit | worse | 1.005 | 1.000 | 1.0000 | 1 | 1 |
| ff | paper | q1 | 1.167 | 0.999 | 1.0049 | 4 | 32 |
| ff | paper | q0 | 1.170 | 1.003 | 0.9951 | 4 | 32 |
| ff | paper | worse | 1.128 | 1.000 | 0.9983 | 4 | 16 |
| ff | paper | state_mean | 1.089 | 1.001 | 0.9990 | 2 | 16 |
| tt | kit | worse | 1.004 | 1.000 | 0.9991 | 1 | 1 |
| tt | paper | q1 | 1.164 | 1.000 | 0.9993 | 4 | 32 |
| tt | paper | worse | 1.125 | 0.998 | 0.9953 | 4 | 16 |

![per-cell median and mean against n at ff](ensemble_ff.png)

*Per-cell leakage (worse state) of n-cell ensembles at ff, 85 degC: kit spread (left)
and 160 mV 3-sigma spread (right). Runs: `taskset -c 2-7 build/venv/bin/python
study/leakage_ensemble/run_study.py pool --corner ff --spread kit` and `... --spread
paper` (commit d634074 with uncommitted changes, 2026-12-25), then
`build/venv/bin/python study/leakage_ensemble/analyse.py` (commit 16c6c7d with
uncommitted changes, 2026-12-25).*

![per-cell median and mean against n at tt](ensemble_tt.png)

*The same at tt, 85 degC. Runs: `taskset -c 2-7 build/venv/bin/python
study/leakage_ensemble/run_study.py pool --corner tt --spread kit` and `... --spread
paper` (commit 16c6c7d with uncommitted changes, 2026-12-25), then `analyse.py` as
above.*

![per-cell median over the single-cell median against n](ensemble_normalised.png)

*Per-cell median of the ensembles divided by the single-cell median, all four pools.
The dotted lines mark each pool's mean. Runs: the four pool runs above, then
`analyse.py`.*

## Against the paper

The paper's text holds only its figures' captions, so its data is not available here.
We compare trends and the claims made in its text, and we make up no values from its
figures.

| claim (Section IV, Figs. 4 and 5) | this study |
|---|---|
| A single cell's leakage spreads widely (Fig. 4, one cell). | With the paper's spread, the worse state's 5 to 95 % range at ff is 32.9 to 144 pA, a factor of 4.4. With the kit's spread it is 41.0 to 53.3 pA, a factor of 1.3. |
| As cells are averaged, the per-cell median rises and the distribution tightens. | Agrees in both regimes. With the paper's spread at ff the median rises from 66.3 pA (n = 1) to 74.8 pA (n = 256), which is +13 % (+17 % for one state). The 5 to 95 % range narrows to 71.0 to 78.3 pA. With the kit's spread the rise is +0.5 %. |
| The median changes little beyond about 1000 cells. | Agrees, but our median settles much earlier. With the paper's spread, the worse-state median comes within 1 % of the mean from n = 16 (one state: from n = 32). From n = 256 to 1024 it changes by 0.2 %, within the scatter of 32 ensembles. With the kit's spread it lies within 1 % of the mean at n = 1. |
| The array's leakage is considerably different from the single cell's (Fig. 4 caption). | True for the paper's spread (13 to 17 % above the single-cell median). Not true for the kit's spread (0.5 %). |
| A factor of ten in leakage for 85 to 100 mV of threshold (Section IV). | The kit's off nfet at 85 degC has a swing of 167 mV per decade near Vgs = 0. The same threshold spread therefore moves its leakage about half as much on a log scale. |
| At the paper's intermediate uncertainty, the array's leakage is about twice a nominal cell's (Fig. 5 text). | With the paper's spread, the per-cell mean is 1.31x the nominal cell for one stored state and 1.70x for the worse state. With the kit's spread it is 1.01x and 1.06x. |

Our per-cell spread is smaller than the paper's for two reasons. The kit's swing is
167 mV per decade rather than 85 to 100 mV. In addition, each state of this cell
leaks through two nfets of equal share, and their sum averages part of the spread.
For one device, our lognormal closed form below gives the following with 53.3 mV sigma:

| one device, mV per decade | sigma ln I | median / mean, n = 1 | n = 256 | n = 1024 | median within 5 % of the mean from n | within 1 % from n |
|---|---|---|---|---|---|---|
| 85 | 1.445 | 0.352 | 0.986 | 0.9966 | 128 | 512 |
| 100 | 1.228 | 0.470 | 0.993 | 0.9983 | 64 | 256 |
| 167 (the kit's nfet) | 0.735 | 0.763 | 0.999 | 0.9996 | 8 | 64 |

With the paper's own slope, the closed form puts the settling point (1 %) at 256 to
512 cells and a mean of 2.1 to 2.8 times the median. This is consistent with
'little change beyond about 1000 cells' and with 'about twice a nominal cell'. The
cell measured here, with two leaking nfets and a 167 mV-per-decade swing, settles at
16 to 32 cells.

## Second calculation: lognormal closed form

For a lognormal cell with parameters mu and sigma of ln I, the ensemble's per-cell
mean is exp(mu + sigma^2 / 2) at every n. Its median is taken from the lognormal
whose first two moments match the ensemble's (Fenton and Wilkinson): the mean
divided by sqrt(1 + (exp(sigma^2) - 1) / n). At n = 1 this is exp(mu). At n = 16,
worse state, with mu and sigma fitted to each pool (`data/closed_form.csv`):

| corner | spread | mu | sigma | mean, pA | closed form | median, pA | closed form | bound | result |
|---|---|---|---|---|---|---|---|---|---|
| ff | kit | 3.8408 | 0.0801 | 46.71 | 46.71 | 46.70 | 46.70 | 1.4x | pass |
| ff | paper | 4.2085 | 0.4512 | 74.73 | 74.47 | 74.25 | 73.95 | 1.4x | pass |
| tt | kit | 3.1447 | 0.0789 | 23.29 | 23.28 | 23.28 | 23.28 | 1.4x | pass |
| tt | paper | 3.5115 | 0.4448 | 37.09 | 36.98 | 36.74 | 36.73 | 1.4x | pass |

The bound of 1.4x either way catches a factor of 2. The agreement is within 0.4 %.
The dashed line in each ensemble figure is the closed-form median at every n.

## Direct check: the extracted 16x16

The extracted `grotile_array_16x16_b10` holds 256 bitcells, 68 dummy cells, one
precharge cell per column (16 cells, 48 pfets) and fillers. A copy of its netlist is
flattened into the deck, without its parasitic capacitors (they carry no current at
an operating point). In the copy, every device's VDD is renamed to the supply of its
group. A device on a `q_r*_c*` or `qb_r*_c*` node belongs to the cells (`vdd_cells`),
a device with its gate on PRE_N to the precharge (`vdd_precharge`), and the rest to
the dummies (`vdd_dummies`). The split refuses a dummy device on a wordline or
bitline, and a cell without exactly six devices. PRE_N is at VDD (precharge off), the
16 wordlines are at 0 V, and each of the 32 bitlines has its own source at VDD. Every
cell's Q is tied as in the pool, so one run gives all cells at Q=1 and then all at
Q=0. The cells' current is the current out of `vdd_cells` and the 32 bitline
sources. The precharge pfets sit between nodes at VDD with their wells at VDD, so
they add no bitline current. Their own supply carries 0.007 pA.

The pool predicts the sum of 256 cells of one state as 256 times the pool's mean,
with a sigma of 16 times the pool's sigma. A direct run passes when each run lies
within 4 sigma of that prediction and the runs' mean within 3 standard errors
(`data/direct_check.csv`). The runs use seeds 3001 to 3032 at ff and 4001 to 4008 at
tt. The paper's spread is applied as in the pools.

| corner | spread | state | runs | array cells, mean, nA | pool, 256 cells, nA | array sigma, nA | pool sigma, nA | worst run, z | mean, z | result |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | kit | 1 | 32 | 11.341 | 11.340 | 0.080 | 0.069 | 3.64 | 0.12 | pass |
| ff | kit | 0 | 32 | 11.335 | 11.333 | 0.063 | 0.069 | 1.84 | 0.20 | pass |
| ff | paper | 1 | 32 | 14.698 | 14.735 | 0.621 | 0.550 | 3.02 | 0.38 | pass |
| ff | paper | 0 | 32 | 14.671 | 14.672 | 0.490 | 0.548 | 1.91 | 0.01 | pass |
| tt | kit | 1 | 8 | 5.652 | 5.652 | 0.035 | 0.034 | 1.65 | 0.01 | pass |
| tt | kit | 0 | 8 | 5.649 | 5.660 | 0.056 | 0.034 | 2.68 | 0.87 | pass |
| tt | paper | 1 | 8 | 7.268 | 7.311 | 0.306 | 0.267 | 2.03 | 0.46 | pass |
| tt | paper | 0 | 8 | 7.274 | 7.345 | 0.421 | 0.267 | 2.76 | 0.75 | pass |

The array's mean agrees with the pool within 1 % everywhere, and within one standard
error of the runs' mean. A first set of 8 runs
at ff (4 at tt) gave a spread across seeds up to 2.1 times the pool's. With 32 runs at
ff the ratio fell to 0.9 to 1.2, so the 8-run ratios were sampling error. At tt
(8 runs) the Q=0 spread is still 1.65 (kit) and 1.58 (paper) times the pool's. That is
within the statistics of 8 samples, but on the high side. More tt runs would settle it.

## Figures for the datasheet

| figure | ff, 85 degC, 3.3 V | tt, 85 degC, 3.3 V | source |
|---|---|---|---|
| 16x16 tile, uniform data (all Q=1 or all Q=0), mean of the runs | 11.37 nA | 5.66 nA | direct runs, kit mismatch |
| 16x16 tile, uniform data, highest run | 11.62 nA (32 runs x 2 states) | 5.76 nA (8 runs x 2 states) | direct runs |
| 16x16 tile, worst data pattern, mean | 11.99 nA | 5.97 nA | pool: 256 x worse-state mean + dummies + precharge |
| 16x16 tile, worst data pattern, mean + 3 sigma | 12.17 nA | 6.06 nA | pool: + 3 x 16 x worse-state sigma |
| of which the 68 dummy cells | 29 pA | 13 pA | direct runs |
| per cell, worse state, mean (mean + 3 sigma) | 46.7 pA (58.0 pA) | 23.3 pA (28.8 pA) | pool, n = 1 |
| per cell, one stored state, mean | 44.3 pA | 22.1 pA | pool, n = 1 |

The tile figures include every source, as follows: the cells, the dummies, the
precharge, and the wordlines (whose gate current is 0). The tile rows come from
`data/tile.csv` and `data/direct_check.csv`. Runs: `taskset -c 2-7
build/venv/bin/python study/leakage_ensemble/run_study.py array --corner ff --spread
kit` (32 runs, seeds 3001 to 3032) and `... array --corner tt --spread kit` (8 runs,
seeds 4001 to 4008), with the pools above, commit 16c6c7d with uncommitted changes,
2026-12-25, then `analyse.py`.

## Files and how to run

| file | content |
|---|---|
| `leakage.py` | arithmetic: raw files, the pool file, per-cell figures, ensembles, closed form, checks, the array's supply split (tested in `tests/test_leakage_study.py`) |
| `run_study.py` | the ngspice runs: `checks`, `pool`, `array`, `nominal` |
| `analyse.py` | ensembles, closed form, direct check, tile figures, plots and the tables above |
| `data/pool_CORNER_SPREAD.csv` | the pools: seed, instance, Q=1 and Q=0 current in pA |
| `data/ensembles.csv` | per-cell median, mean, percentiles and sigma for every pool, figure and n, with the closed form |
| `data/checks_ff.csv`, `data/single_cell_seeds_ff.csv` | the pool's checks and the 128 single-cell runs |
| `data/array_CORNER_SPREAD.csv`, `data/direct_check.csv`, `data/tile.csv` | direct array runs and their comparison |
| `data/nominal.csv` | the cell and the off devices without mismatch |
| `data/closed_form.csv` | the second calculation |
| `data/run_record.csv` | every step's command, commit, date, run count and ngspice CPU time |

The extracted netlists must exist first:
`signoff extract signoff/grotile.toml grotile_bitcell_b10 grotile_array_16x16_b10`.
Then run these from the project's root, each step running at most two ngspice
processes of one thread each:

    build/venv/bin/python study/leakage_ensemble/run_study.py checks --corner ff
    build/venv/bin/python study/leakage_ensemble/run_study.py pool --corner ff --spread kit   # and paper; tt
    build/venv/bin/python study/leakage_ensemble/run_study.py array --corner ff --spread kit  # and paper; tt
    build/venv/bin/python study/leakage_ensemble/run_study.py nominal
    build/venv/bin/python study/leakage_ensemble/analyse.py

Run folders go to `runs/`, which is not committed. Each step fails on a failed
check. This covers a cell that loses its state, a repeated cell in a pool, a failed
direct check or closed form, and a missing or garbled input file.

## Runs and CPU time

The ngspice CPU time of every step, from each run folder's `cpu_s.txt`
(`data/run_record.csv`):

| step | runs | CPU time, s |
|---|---|---|
| checks (2 runs of 256 cells, 128 single cells, 2 threshold runs) | 132 | 758 |
| pools ff kit, ff paper, tt kit, tt paper | 4 x 128 | 1246, 1228, 1282, 1312 |
| direct array runs, first set (8 at ff, 4 at tt per spread, superseded) | 24 | 271 |
| direct array runs (32 at ff, 8 at tt per spread) | 80 | 978 |
| nominal cell and off devices | 4 | 24 |
| total recorded | | 7099 (118 CPU-minutes) |

Before the study, probes that set the run size cost about 540 CPU-seconds more.
These runs are not in the record.
