# SNM against VDD

The three grotile bitcells (grotile_bitcell_b10, _b15 and _b20) differ only in the
width of their access devices (0.84, 0.56 and 0.42 um, all thick-oxide devices with
L = 0.8 um; the pull-downs and pull-ups are 0.84 um wide). A narrower access device
gives a higher beta and a more stable cell, but a smaller read current. The paper
'Noise Margin and Leakage in Ultra-Low Leakage SRAM Cell Design' argues in its
Section II that when the threshold voltage is a large fraction of VDD, the cell is
stable almost regardless of beta, and in its Section III that a low beta can
therefore be used for read current. Our 3.3 V devices have a threshold of about 0.7
V, so the supply range from 1.0 V to 3.3 V runs from below twice Vt to almost five
times Vt. This study measures the read and hold SNM of the three extracted cells
over that range, the read current they trade it for, and the threshold voltage that
puts the supply axis in units of Vt.

## Method

Every figure here, except the brute-force SNM check of the test, comes from one
invocation of the script `snm_vs_vdd.py`, which writes its ngspice runs to
`build/study/snm_vs_vdd/` with `benches/spice_run.py` (one thread a run, at most two
runs at once, no time limit) and measures the curves with `benches/measure.py`.

| run | deck | what it gives |
|---|---|---|
| `nominal` | tt, no mismatch | read and hold butterflies of the three cells at VDD 1.0 V to 3.3 V in 0.1 V steps |
| `sample_01` ... `sample_40` | tt_mm, `.option seed` 1 to 40 | the same butterflies with mismatch, one seed a run |
| `sample_01_repeat` | tt_mm, seed 1 again | shows that one seed gives the same SNMs twice |
| `corner_tt`, `corner_ss`, `corner_ff` | corner, no mismatch, 3.3 V | read current from a `.op`, then the read butterflies |
| `vt` | tt, no mismatch | gate sweeps of one nfet and one pfet (W 0.84 um, L 0.8 um), and the model's own vth |
| `check_tt` | tt, no mismatch | each cell's access and pull-down device alone at the node voltages of the cell's read `.op` |

All runs are at 85 degC on the extracted netlists (with their parasitic
capacitance), which the script copies from `build/extracted/` at its start.

The butterflies are drawn as in the cell bench. A behavioural source forces Q (or
QB) to s times the supply through a 1e-3 ohm switch while s is swept from 0 to 1 in
steps of 0.5 %, and the other node is read. Each sweep run loops over the 24 supply
points with `alter` inside one ngspice session, so that the models load once.
For the read SNM the wordline and both bitlines are at VDD. For the hold SNM the
wordline is low and the bitlines stay at VDD. `measure.snm` returns the side of the
largest square nested in each lobe (Seevinck's definition), and the smaller lobe is
the SNM. The paper defines the SNM as the longest vector between the two curves,
which is the diagonal of that square, so every table gives the side and the CSV
gives both (diagonal = side x sqrt 2).

Mismatch comes from the kit's `tt_mm` section. Each of the 40 samples uses its own
seed (1 to 40), and the statistical figure is the mean minus 3 sigma of the 40
signed SNMs, with the sample standard deviation (n - 1). The script refuses a
result when seed 1 run twice gives different SNMs, or when the 40 seeds do not give
40 different read SNMs of beta 1.0 at 3.3 V (they range from 379.6 mV to 403.2 mV).
Within a run, the mismatch does not change between the supply points, because
`alter` does not draw the random parameters again.

The read current is taken at each of tt, ss and ff with WL, BL and BLB at 3.3 V and
the cell holding Q = 0 through `.nodeset`. It is the current out of the BL source.
The script fails when a cell's Q is not below 0.2 VDD in that `.op`.

Vt is the gate voltage at which the drain current reaches 100 nA x W/L = 105 nA
(constant-current method), at |Vds| = 0.1 V, with source and body at 0 V. The value
at |Vds| = 3.3 V is listed beside it. The VDD/Vt axis uses the nfet's value at
0.1 V.

## Results

### Threshold voltage (tt, 85 degC)

| device (W 0.84 um, L 0.8 um) | Vt at \|Vds\| 0.1 V | Vt at \|Vds\| 3.3 V | model vth at \|Vds\| 0.1 V |
|---|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 0.702 V | 0.663 V | 0.753 V |
| sky130_fd_pr__pfet_g5v0d10v5 | 0.840 V | 0.796 V | 0.761 V |

Twice the nfet's Vt is 1.40 V, and twice the pfet's is 1.68 V.

### Read SNM (tt, 85 degC, square side in mV)

| VDD (V) | VDD/Vt | beta 1.0 | beta 1.5 | beta 2.0 | beta 1.0 short of 2.0 | beta 1.0, mean - 3 sigma | beta 2.0, mean - 3 sigma |
|---|---|---|---|---|---|---|---|
| 1.0 | 1.42 | 207.1 | 212.6 | 214.5 | 3.4 % | 181.3 | 190.2 |
| 1.2 | 1.71 | 264.1 | 275.4 | 281.9 | 6.3 % | 238.1 | 258.2 |
| 1.4 | 1.99 | 314.0 | 335.6 | 349.4 | 10.1 % | 288.1 | 326.1 |
| 1.6 | 2.28 | 353.4 | 386.4 | 408.5 | 13.5 % | 327.7 | 385.6 |
| 1.8 | 2.56 | 378.6 | 423.6 | 453.9 | 16.6 % | 352.9 | 431.3 |
| 2.0 | 2.85 | 391.7 | 449.2 | 487.6 | 19.7 % | 366.0 | 464.8 |
| 2.2 | 3.13 | 397.7 | 467.6 | 514.1 | 22.6 % | 371.7 | 491.0 |
| 2.5 | 3.56 | 400.4 | 489.1 | 547.6 | 26.9 % | 374.1 | 524.3 |
| 2.8 | 3.99 | 400.6 | 507.9 | 577.6 | 30.6 % | 374.0 | 554.5 |
| 3.0 | 4.27 | 400.2 | 519.8 | 596.5 | 32.9 % | 373.5 | 573.6 |
| 3.3 | 4.70 | 399.4 | 536.7 | 623.3 | 35.9 % | 372.5 | 600.7 |

The diagonal (the paper's SNM) is 1.414 times each side, for example 293.0 mV for
beta 1.0 and 303.3 mV for beta 2.0 at 1.0 V, and 564.9 mV and 881.4 mV at 3.3 V.
At every supply point, nominal and mean - 3 sigma alike, beta 2.0 is above 1.5, which
is above 1.0. The sigma of the read SNM is between 5.6 mV and 7.4 mV over the whole
range, so mean - 3 sigma lies 22.5 mV to 27.3 mV below the nominal value.

### Hold SNM (tt, 85 degC, square side in mV)

| VDD (V) | 1.0 | 1.4 | 2.0 | 2.5 | 3.0 | 3.3 |
|---|---|---|---|---|---|---|
| nominal, every beta | 399.5 | 610.8 | 831.9 | 945.1 | 1051.6 | 1115.3 |
| mean - 3 sigma, worst beta | 373.6 | 585.9 | 810.6 | 922.9 | 1029.1 | 1092.6 |

With the wordline low, the access devices are off, so the three cells have the
same hold SNM (to 0.02 mV nominal).

### Read current against read SNM (85 degC, 3.3 V, no mismatch)

| corner | beta 1.0 | beta 1.5 | beta 2.0 | beta 1.0 against 2.0 |
|---|---|---|---|---|
| tt | 100.7 uA, 399.4 mV | 81.3 uA, 536.7 mV | 68.6 uA, 623.3 mV | +46.9 % current, -35.9 % SNM |
| ss | 91.5 uA, 425.5 mV | 72.7 uA, 569.0 mV | 60.3 uA, 661.5 mV | +51.8 % current, -35.7 % SNM |
| ff | 110.4 uA, 372.9 mV | 90.3 uA, 504.0 mV | 77.3 uA, 585.2 mV | +42.9 % current, -36.3 % SNM |

In the read `.op` at tt, Q rises to 0.635 V (beta 1.0), 0.483 V (1.5) and 0.394 V
(2.0). The low node of beta 1.0 thus comes within 70 mV of the nfet's Vt, which is
the paper's condition for a flip.

## Against the paper

The paper's text gives Fig. 3 only as a caption, for three threshold voltages
(about 300 mV, the halfway point and about 700 mV) and betas 1, 1.5 and 2, up to
2.5 V. None of its plotted values are in the text, so we compare trends and the
statements of Section II, not numbers. Our devices have a single Vt (0.70 V), which
is close to the paper's ultra-low-leakage point.

| paper's statement | our result | verdict |
|---|---|---|
| At low VDD the SNM rises linearly with VDD. | From 1.0 V to 1.4 V the read SNM rises 267 mV/V (beta 1.0), 308 mV/V (1.5) and 337 mV/V (2.0). SNM/VDD stays between 20.7 % and 22.4 % for beta 1.0 over that range. | agrees |
| The SNM levels off, and may even fall, from about VDD = 2 Vt. | SNM/VDD peaks at 1.4 V (beta 1.0, VDD/Vt 1.99), 1.5 V (1.5, 2.14) and 1.6 V (2.0, 2.28). Beta 1.0 then flattens fully, with a highest value of 400.7 mV at 2.7 V and 399.4 mV at 3.3 V (a fall of 1.3 mV). Betas 1.5 and 2.0 do not level off within 3.3 V, but keep rising 60 and 95 mV/V between 2.5 V and 3.3 V. | agrees on where the bend starts; the flat part holds for beta 1.0 only |
| Below about 2 Vt the source-follower drop across the wordline device keeps the low node from reaching Vt, and beta matters little. | At 1.0 V (Vt/VDD = 0.70) beta 1.0 is 3.4 % below beta 2.0 (4.7 % at mean - 3 sigma). At 1.4 V (2 Vt) it is 10.1 % below (11.7 % at mean - 3 sigma). | agrees |
| Above that, the node potential depends on beta, and a higher beta is more stable. | The gap widens to 35.9 % at 3.3 V, and the order 2.0 > 1.5 > 1.0 holds at every point. | agrees |
| High Vt makes a beta 1 cell more stable than a low-Vt beta 2 cell. | One Vt only (the kit's device), so this is not tested. | not tested |
| Section III: a wider wordline device gives more read current, limited by the series pull-down, so a low beta buys speed. | Doubling the access width (beta 2.0 to 1.0) gives 43 % to 52 % more read current, not 100 %, because the pull-down is in series. At 3.3 V it costs 36 % of the read SNM, while beta 1.0 still keeps 372.5 mV at mean - 3 sigma (tt). At 1.4 V (2 Vt) and below, the cost is 10.1 % or less. | agrees in direction. The paper gives no figures for this trade in its text. |

The read SNM of beta 1.0 comes within 20 % of beta 2.0 below **2.02 V** (VDD/Vt =
2.88) nominal, and below **1.92 V** (VDD/Vt = 2.73) at mean - 3 sigma. The crossing
is found by computing, at each grid point, how far beta 1.0 falls short of beta 2.0
as a share of beta 2.0. Going up from 1.0 V, we take the first point past 20 % and
interpolate the shortfall linearly between it and the point below. Nominal, that
is 19.67 % at 2.0 V and 21.17 % at 2.1 V. So beta 1.0 is within 20 % of beta 2.0
from well above 2 Vt, at about 2.9 Vt, down to the bottom of the range.

Where we differ from the paper is in how flat the curves are above 2 Vt. Only beta
1.0 levels off. The higher betas keep gaining margin, at 19 % (beta 1.5) and 28 %
(beta 2.0) of their slope below 1.4 V, so in our cells the bend is at 2 Vt to 2.3
Vt, but there is no plateau for beta 1.5 and 2.0 up to 4.7 Vt. The hold SNM (not
part of the paper's Fig. 3) has no plateau either. Its slope falls from 528 mV/V
(1.0 V to 1.4 V) to 213 mV/V (2.5 V to 3.3 V), and its SNM/VDD peaks at 1.6 V.

## Second calculations

| figure | second calculation | agreement |
|---|---|---|
| SNM (side) | a brute-force largest-square search on the same 1.0 V curves: every point of a 1 mV grid between the curves is marked, and the largest k x k window that is all marked is found (`tests/test_snm_study.py`, input `tests/cases/snm_study_curves_1v0.txt` from the nominal run) | within 0.6 mV (0.3 %) on every lobe of read and hold, three betas; the test allows 3 %, so a factor of sqrt 2 between side and diagonal fails |
| Vt | the model's own vth at \|Vds\| 0.1 V, printed by ngspice | nfet +7.3 %, pfet -9.4 % (the two definitions differ); the script fails past 15 % |
| read current | the access and the pull-down device alone, at the node voltages of the cell's read `.op` (`check_tt`) | within 0.01 % for all three cells; the script fails past 2 % |
| read and hold SNM at 3.3 V and 1.5 V, mean - 3 sigma | the datasheet `doc/datasheets/grotile_bitcell.md` (cell bench, signoff run on commit 0f29234) | read 372.5, 511.3 and 600.7 mV here against 372.6, 511.3 and 600.8 mV there; hold at 1.5 V equal to 0.1 mV |

## The run

| item | value |
|---|---|
| netlists | `signoff extract signoff/grotile.toml grotile_bitcell_b10 grotile_bitcell_b15 grotile_bitcell_b20` |
| command | `taskset -c 2-7 build/venv/bin/python study/snm_vs_vdd/snm_vs_vdd.py --case` |
| commit | 9fcbee7 with uncommitted changes |
| date | 2026-12-25 |
| ngspice runs | 47 (41 sweeps + 1 repeat, 3 corners, vt, check) |
| CPU time | 542.2 s in all, the sum of `cpu_s.txt` of every run folder (10 s to 16 s a sweep run, 4 s to 5 s each other run, with other work on the machine) |

`--report-only` rebuilds the CSVs and the plot from the run folders already in
`build/study/snm_vs_vdd/`, and `--case` also writes the 1.0 V test input. The
script prints its summary and writes it to `build/study/snm_vs_vdd/summary.txt`.

| file | contents |
|---|---|
| `snm_vs_vdd.py` | the decks, runs and measurements |
| `snm_vs_vdd.csv` | every (beta, VDD, read or hold) point: VDD/Vt, nominal side and diagonal, mean - 3 sigma side and diagonal, mean and sigma |
| `read_current.csv` | read current and read SNM (side and diagonal) of each beta at tt, ss and ff |
| `vt.csv` | constant-current Vt of both devices at both drain voltages |
| `snm_vs_vdd.png` | read and hold SNM against VDD (nominal solid, mean - 3 sigma dashed), with VDD = 2 Vt and the 20 % crossing marked |

![SNM against VDD](snm_vs_vdd.png)
