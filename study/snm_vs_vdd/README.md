# SNM against VDD

The three grotile bitcells differ only in the width of their access devices: 0.84,
0.56 and 0.42 um for beta 1.0, 1.5 and 2.0, with every device L = 0.8 um and the
pull-downs and pull-ups 0.84 um wide. 'Noise Margin and Leakage in Ultra-Low Leakage
SRAM Cell Design' argues (Sections II and III) that a cell whose threshold is a large
fraction of VDD is stable almost regardless of beta, so a low beta can be spent on
read current. Our devices have a Vt of about 0.7 V, so 1.0 V to 3.3 V spans 1.4 Vt to
4.7 Vt. This study measures the read and hold SNM of the three extracted cells over
that range, and the read current they trade it for.

## Method

Every run is at 85 degC on the extracted netlists, one ngspice thread a run.

| run | corner | gives |
|---|---|---|
| `nominal` | tt | read and hold butterflies, 1.0 V to 3.3 V in 0.1 V steps |
| `sample_01` to `_40`, `sample_01_repeat` | tt_mm, seeds 1 to 40, seed 1 again | the same with mismatch |
| `corner_tt`, `_ss`, `_ff` | each, 3.3 V | read current from a `.op`, read butterflies |
| `vt`, `vt_tnom`, `vt_cold` | tt at 85, 30 and 27 degC | gate sweeps of one nfet and one pfet of the cell's size |
| `check_tt` | tt | each cell's access device and pull-down alone |

The butterflies are drawn as in the cell bench, with the wordline at VDD for the read
SNM and low for the hold SNM. The SNM is the side of the largest square in the smaller
lobe. The paper's SNM (the longest vector between the curves) is its diagonal, which
the CSV also gives. The statistical figure is the mean minus 3 sigma of the 40
samples. The read current flows out of the BL source with WL, BL and BLB at 3.3 V and
Q = 0. Vt is the gate voltage where the drain current reaches 100 nA x W/L at
|Vds| = 0.1 V.

## Results

| device (W 0.84 um, L 0.8 um), tt, 85 degC | Vt at \|Vds\| 0.1 V | at 3.3 V |
|---|---|---|
| sky130_fd_pr__nfet_g5v0d10v5 | 0.702 V | 0.663 V |
| sky130_fd_pr__pfet_g5v0d10v5 | 0.840 V | 0.796 V |

Read SNM at tt, 85 degC (side in mV; every supply point is in
[`snm_vs_vdd.csv`](snm_vs_vdd.csv)):

| VDD (V) | VDD/Vt | beta 1.0 | beta 1.5 | beta 2.0 | beta 1.0 short of 2.0 | beta 1.0, mean - 3 sigma | beta 2.0, mean - 3 sigma |
|---|---|---|---|---|---|---|---|
| 1.0 | 1.42 | 207.1 | 212.6 | 214.5 | 3.4 % | 181.3 | 190.2 |
| 1.4 | 1.99 | 314.0 | 335.6 | 349.4 | 10.1 % | 288.1 | 326.1 |
| 2.0 | 2.85 | 391.7 | 449.2 | 487.6 | 19.7 % | 366.0 | 464.8 |
| 2.5 | 3.56 | 400.4 | 489.1 | 547.6 | 26.9 % | 374.1 | 524.3 |
| 3.3 | 4.70 | 399.4 | 536.7 | 623.3 | 35.9 % | 372.5 | 600.7 |

Hold SNM, the same for every beta since the access devices are off (side in mV):

| VDD (V) | 1.0 | 1.4 | 2.0 | 2.5 | 3.3 |
|---|---|---|---|---|---|
| nominal | 399.5 | 610.8 | 831.9 | 945.1 | 1115.3 |
| mean - 3 sigma, worst beta | 373.6 | 585.9 | 810.6 | 922.9 | 1092.5 |

Read current and read SNM at 3.3 V, no mismatch ([`read_current.csv`](read_current.csv)):

| corner | beta 1.0 | beta 1.5 | beta 2.0 |
|---|---|---|---|
| tt | 100.7 uA, 399.4 mV | 81.3 uA, 536.7 mV | 68.6 uA, 623.3 mV |
| ss | 91.5 uA, 425.5 mV | 72.7 uA, 569.0 mV | 60.3 uA, 661.5 mV |
| ff | 110.4 uA, 372.9 mV | 90.3 uA, 504.0 mV | 77.3 uA, 585.2 mV |

Against the paper, the trends agree. The SNM rises linearly at low VDD (267 to
337 mV/V from 1.0 V to 1.4 V), and SNM/VDD peaks at 2 Vt to 2.3 Vt (1.4, 1.5 and
1.6 V for beta 1.0, 1.5 and 2.0). Below 2 Vt beta matters little (beta 1.0 is 10 %
below beta 2.0 at 1.4 V), and above it the higher beta is more stable. Beta 1.0 lies
within 20 % of beta 2.0 below 2.02 V nominal and 1.92 V at mean - 3 sigma. Where we
differ is the plateau. Only beta 1.0 goes flat (about 400 mV from 2.5 V on), while betas
1.5 and 2.0 keep rising 60 and 95 mV/V up to 3.3 V. Doubling the access width buys
43 to 52 % more read current, since the pull-down is in series, at a cost of 36 %
of the read SNM at 3.3 V.

## Second calculations

Each figure has a second calculation that takes nothing from the run it checks
([`second_figures.csv`](second_figures.csv)).

| figure | second calculation | agreement | fails past |
|---|---|---|---|
| SNM | brute-force largest square on a 1 mV grid, nominal 1.0 V curves (`tests/test_snm_study.py`) | 0.6 mV (0.3 %) | 3 % |
| Vt | Vt at the models' nominal 30 degC, moved to 85 degC by the kit's kt1 for this size | nfet -1.6 %, pfet +2.1 % | 5 % |
| Vt of a run at 27 degC | the same, and the script fails unless this run fails | nfet +10.0 %, pfet +14.9 % | 5 % |
| read current | access device and pull-down swept alone and solved in series | 0.03 % | 2 % |
| read and hold SNM, mean - 3 sigma | the bitcell datasheet (cell bench, tt) | equal to 0.1 mV | |

## Caveats

- Every figure is at 85 degC, with the kit's `tt_mm` mismatch. With 40 samples the
  mean - 3 sigma has a standard error of about 2.5 mV.
- The Vt check leaves about 2 % between the two figures, because the constant-current
  Vt moves 79 mV from 30 to 85 degC against kt1's 67 mV.
- The paper's claim that a high-Vt beta 1 cell beats a low-Vt beta 2 cell is not
  tested, since the kit has one Vt.

## The run

`build/venv/bin/python study/snm_vs_vdd/snm_vs_vdd.py --case` at commit c598de4
(2026-12-25), after `signoff extract signoff/grotile.toml grotile_bitcell_b10
grotile_bitcell_b15 grotile_bitcell_b20`, made every figure here. Its 49 ngspice runs,
two at a time, took 405 s of CPU time (211 s wall). The CSVs and the plot are the
same as those of the study's first run. `--case` also writes the test input
`tests/cases/snm_study_curves_1v0.txt`, and `--report-only` rebuilds the outputs from
the run folders in `build/study/snm_vs_vdd/`.

![SNM against VDD](snm_vs_vdd.png)
