# grotile

    make tile ROWS=8 COLS=12 BETA=1.5

builds a tile of 8 rows and 12 columns of beta-1.5 bitcells, with its dummies, straps,
precharge row and guard ring, into `build/tile/`: `gds/grotile_array_8x12_b15.gds`,
`lef/grotile_array_8x12_b15.lef`, the LVS netlist `netlist/grotile_array_8x12_b15.spice`
and the xschem schematic and symbol `xschem/grotile_array_8x12_b15.sch` and `.sym`.
ROWS and COLS run from 2 to 32 and BETA is 1.0, 1.5 or 2.0; anything else is refused
with a message, and nothing is written. Its behavioural Verilog is
`views/verilog/grotile_array.v` (parameters ROWS and COLS). The tiles of the library
and how they are signed off follow below.

Magic Tcl generators for a 3.3 V, thick-oxide 6T SRAM on sky130 (nfet_g5v0d10v5 and
pfet_g5v0d10v5, under the kit's ordinary logic rules), for a few hundred bits of
always-on state beside 3.3 V analog that must leak almost nothing at 85 degC. It
ships cells, schematics, benches, hand-over views and studies. The specification is
`signoff/grotile.limits.toml` (locked); what is not met yet is `signoff/pending`.

## Set-up and the two commands

On a machine of the `chip` kind (Magic, xschem, ngspice, netgen, KLayout and the
sky130A kit under `$PDK_ROOT`, default `/opt/pdk`), from a fresh clone:

    bash .ci/run        # installs what the project uses (apt packages, build/venv), then runs the two below
    make                # builds every layout, netlist and view from source into build/
    make test           # runs the project's tests, signoff on every configuration, prints signoff/pending

`make` and `make test` also work without `.ci/run`: `make venv` (which `make test`
runs) makes `build/venv` from `requirements.txt`.

`make views` copies the LEF that `make` built into `views/lef/` (the committed
copies, which signoff holds equal to the built ones). `make check-ring` runs the own
ring and tap check on the ring and on every array and column at the project's tap
distance (5 um); `make check-tap` checks the ports and well ties of the two cells
with no device (the strap and the precharge-row filler). `make test` runs both.
`make crossings` (outside CI; about 87 CPU-minutes, 30 minutes wall with the default
`CROSSINGS_JOBS=3`) runs `signoff run signoff/crossings.toml --only spec` and then
`signoff run signoff/crossings_periphery.toml --only spec`. Each configuration holds its
specification's rows as own rows at the five crossings of the operating range (typed out
by `signoff/crossings_rows.py` into `signoff/crossings_rows.toml` and
`signoff/crossings_periphery_rows.toml`) and re-runs the rows of the configuration it
includes at that configuration's corners; each run's verdict decides the exit. It then
writes `doc/crossings.md` and a line for each block in its page, the reference's,
the timer's and the sense amplifier's included. Nothing built is committed. The sense
amplifier, which races nfets against pfets, also runs at the kit's skew corners sf and fs
(`signoff sim signoff/skew_periphery.toml sense --corner sf,fs --samples 40`, outside CI,
about 3 CPU-minutes).

`make lib` characterises the Liberty of the 16x16 tile and the precharge cell at tt,
ss and ff (`char/`, about 3 CPU-minutes) into `build/lib/CORNER/grotile.lib`;
`make lib-views` copies them into `views/lib/`, which signoff holds equal to the built
ones. `make test` runs it before `signoff run signoff/grotile_lib.toml`.
`make macro-flow` (run by `make test`, about 15 CPU-seconds) places the 16x16 as a
macro beside sky130_fd_sc_hd flops with OpenROAD on the sky130hd platform, reading
`views/lef/grotile_array_16x16_b10.lef` and `views/lib/tt/grotile.lib`, routes its
wordline, bitline and PRE_N pins, and checks the merged GDS with the platform's
KLayout deck, into `build/macro_flow/`; `flow/macro/check_run.py` fails it on any
warning about the tile or any failed check, and prints its CPU time. The hd cells run
at 1.8 V and the tile at 3.3 V, so this shows the views in the flow, not a working
interface (`doc/macro_flow.md`).

## Tools the project needs

- **signoff** (the machine's sign-off command; `signoff help`). `make test` runs
  `signoff run` whole on `signoff/grotile.toml` (the library), `signoff/grotile_lib.toml`
  (the tile's Liberty) and `signoff/grotile_periphery.toml` (the second release's
  reference and timer with the 16x16).
  Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
  means that everything that failed is on the pending list; SIGNOFF FAIL or ERROR
  fails `make test`.
- Magic (generators, GDS, LEF, extraction inside signoff), xschem (schematics and
  LVS netlists), ngspice (benches, the characteriser), netgen and KLayout (inside
  signoff and the own checks), Icarus Verilog and Verilator (the Verilog's testbench),
  OpenROAD with the flow's sky130hd platform and utilities in `$FLOW_HOME` (default
  `/opt/orfs/flow`; the macro run), Python 3 with the packages of `requirements.txt`
  (in `build/venv`).

## What is built

| cell | generator | schematic | ports | kind |
|---|---|---|---|---|
| grotile_bitcell_b10, _b15, _b20 | `gen/bitcell.tcl` (beta 1.0, 1.5, 2.0) | `xschem/grotile_bitcell_bNN.sch` | BL BLB WL Q QB VDD VSS | row cell |
| grotile_tap | `gen/tap.tcl` | `xschem/grotile_tap.sch` | WL VDD VSS | row cell (the strap) |
| grotile_dummy | `gen/dummy.tcl` | `xschem/grotile_dummy.sch` | VDD VSS | row cell |
| grotile_precharge | `gen/precharge.tcl` | `xschem/grotile_precharge.sch` | BL BLB PRE_N VDD | block, own tap |
| grotile_precharge_strap | `gen/precharge_strap.tcl` | `xschem/grotile_precharge_strap.sch` | PRE_N VDD | block (precharge-row filler over a strap), own tap |
| grotile_ring | `gen/ring.tcl` (inner width, height) | `xschem/grotile_ring.sch` | VSS | block |
| grotile_array_8x8_b10, grotile_array_16x16_b10 | `gen/tiler.tcl` (rows, cols, beta, kind array) | `xschem/blocks_sch.tcl` writes them | WL[r] BL[c] BLB[c] PRE_N VDD VSS | block |
| grotile_column_32_b10, _b15, _b20 | `gen/tiler.tcl` (kind column) | `xschem/blocks_sch.tcl` writes them | WL[r] BL[0] BLB[0] PRE_N VDD VSS | block (the bitline bench's load) |
| grotile_column_16_b10 | `gen/tiler.tcl` (kind column, 16 rows) | `xschem/blocks_sch.tcl` writes it | WL[r] BL[0] BLB[0] PRE_N VDD VSS | block (the timer benches' slice, and the timer's replica) |
| grotile_bias | `gen/bias.tcl` | `xschem/grotile_bias.sch` | EN IOUT[0] IOUT[1] VDD VSS | block, own taps and ring (second release) |
| grotile_precharge_timer | `gen/precharge_timer.tcl` | `xschem/grotile_precharge_timer.sch` | REQ PRE_N IB VDD VSS | block, own taps and ring, holding a ringed replica column (second release) |
| grotile_sense | `gen/sense.tcl` | `xschem/grotile_sense.sch` | BL BLB SAE DOUT VDD VSS | latch sense amplifier on the column pitch, own taps, no ring (second release) |
| grotile_array_4x12_b15, grotile_array_3x5_b20 | `make tile` (`gen/tile.sh`, the tiler) | `xschem/blocks_sch.tcl` writes them into `build/tile/xschem` | WL[r] BL[c] BLB[c] PRE_N VDD VSS | block (two shapes of the user's command, signed off) |
| grotile_abut_dummy, grotile_abut_precharge | `gen/abut.tcl` | `xschem/abut_sch.py` writes them | | test structures |

`gen/grotile.tcl` holds the kit's rules and the paint and placement helpers;
`gen/build.tcl` runs one generator in Magic and refuses to write a block (anything
but a row cell) that Magic's full DRC faults. Row cells sit on the site
`grotile_site` (`views/lef/grotile_site.lef`) and are checked by signoff between
grotile_tap straps. Each cell and block has an xschem symbol beside its schematic
and a LEF in `views/lef/`.

Pages, in `doc/`: `bitcell.md` (bitcell and strap), `cells.md` (dummy, precharge,
filler, ring, abutment structures), `blocks.md` (arrays and columns: floor plan,
wiring, tap distance, bench figures), `crossings.md` (every bench at the crossings
of the operating range), `liberty.md` (the Liberty view of the 16x16 tile),
`verilog.md` (the behavioural Verilog), `macro_flow.md` (the tile as a macro in
OpenROAD), `bias.md` (the bias-current reference), `timer.md` (the precharge timer),
`sense.md` (the latch sense amplifier),
the datasheets `datasheets/grotile_bias.md`, `grotile_precharge_timer.md`, `grotile_sense.md`, `datasheets/grotile_bitcell.md`, `grotile_column_32.md`,
`grotile_array_8x8_b10.md` and `grotile_array_16x16_b10.md` (written by
`datasheets/make_datasheet.py` from a signoff run), `design_review.rst` (every
review as one table) and `plan-notes.md` (rules taken on for parts not built yet).

## Benches

- `benches/cell.spice` with its post script `benches/cell_post.py`: the signoff
  bench `cell` (read and hold SNM, write trip, leakage, retention of the three
  bitcells; one run a mismatch sample). The curve arithmetic is
  `benches/measure.py`, shared with the tests (and later CACE and the studies);
  `benches/stimulus.spice` holds the stimulus values.
- `benches/bitline.spice` (written by `benches/bitline_deck.tcl`): the signoff
  bench `bitline`, a read of row 0 in each of the three extracted 32-cell columns,
  the 31 other cells holding the adverse data; BLB minus BL 2 ns after the wordline
  crosses VDD/2. One run a mismatch sample.
- `benches/pattern_checkerboard.spice`, `_inverse`, `_walking` (written by
  `benches/pattern_deck.tcl`) with `benches/pattern_post.py`: the pattern benches
  on the extracted 16x16: the pattern's complement written into groups of rows
  (all ones for walking ones), 16 write cycles through 2.2 kOhm drivers and 16 read
  cycles of 5 ns; wrong bits and the least signed differential.
- Each pattern deck comes with a vector file (`benches/pattern_*.vec`, written by
  `benches/pattern_deck.tcl` from the same point lists) that drives the behavioural
  Verilog, and `benches/pattern_post.py` also writes the bits it read
  (`pattern_reads.txt`).
- `benches/neighbour.spice` (written by `benches/neighbour_deck.tcl`) with
  `benches/neighbour_post.py`: the signoff bench `neighbour`, six reads of the
  extracted 16x16 in which the neighbours' BL or BLB falls beside each column's high
  line; how far the neighbours' data moves a read's differential at the 100 mV
  instant (own row `neighbour_spread_16x16_b10`) and at 2 ns.
- `benches/tile_16x16.spice` and `benches/tile_8x8.spice` (written by
  `benches/tile_deck.tcl`) with `benches/tile_post.py`: bench `tile` of
  `signoff/grotile_lib.toml` and `tile_8x8` of `signoff/grotile.toml`. They measure
  the leakage out of VSS with every line held by its own source, the precharge time
  after a read, a read's least differential, and the Liberty's pin capacitances and
  precharge arc at one table point.
- `char/`: the characteriser. `char/char_deck.tcl` writes the decks,
  `char/characterise.sh` runs them with `signoff sim` (one ngspice process a corner),
  `char/write_lib.py` writes the Liberty; `char/liberty.py` reads it back and
  `char/check_lib.py` holds it against the bench.
- `benches/bias.spice` with `benches/bias_post.py`: the bench `bias` of
  `signoff/grotile_periphery.toml` (output currents into 1.65 V, supply change,
  start-up from the EN-low state and on a supply ramp, standby and active current; one
  run a sample holds every analysis).
- `benches/timer.spice` and `benches/timer_tile.spice` (written by `benches/timer_deck.py`)
  with `benches/timer_post.py`: the timer biased by grotile_bias over the extracted
  16-cell slice (40 samples at five corners) and over the whole 16x16 (one run a
  corner), at a maximum time step of 5 ps: the pulse and the slack after the last
  bitline settles.
- `benches/sense.spice` with `benches/sense_post.py`: the bench `sense` of
  `signoff/grotile_periphery.toml` on the extracted amplifier, 28 fF on each bitline and
  20 fF on DOUT (40 samples at five corners): the offset by bisection to 1 mV, the
  kickback and decision time of firings 100 mV apart, the standby current out of VSS with
  DOUT held high and low; every measured firing follows a firing of its complement.
- `benches/precharge.spice`: own characterisation of the precharge time on a
  32-cell column (run by `tests/test_precharge_time.py`).
- `benches/spice_run.py`: the project's own ngspice runner (one folder and one
  thread a run, the kit's combined models, the `.spiceinit` that signoff writes,
  no wall-clock limit; it records each run's CPU time).
- `benches/cpu_time.sh`: called from a deck, writes ngspice's own CPU time into the
  run folder; `tests/run.sh` sums it for every bench and every fault.
- `doc/plot_reads.py`: the plots of a bitline read and a pattern read cycle.
- `benches/probes/`: probe decks behind figures quoted in the docs, run with
  `benches/probes/run_probe.py`, and probe scripts (`contact_100k.sh`, a write-1
  defect in the 16x16; `neighbour_first_floorplan.sh`, the neighbour bench on the
  floor plan with a strap after every second column; `access_conflicts.py`, the
  transistor-level column under two wordlines or a wordline during precharge;
  `res_probe.sh`, the resistor through signoff's drc, lvs and pex; `startup_from_zero.py`,
  the reference started from every node at 0 V; `precharge_window.toml`, the window the
  timer must cover; `replica_width.sh`, the slack against the replica device's width;
  `driver_edges.toml`, drawn drivers' edges on the 16x16 against the benches' ramps;
  `line_junctions.toml`, a bitline's currents past the rails; `cell_disturb.sh`, a pattern
  deck at a 20 ps step with every cell's nodes; `line_extremes.py`, a bench's highest and
  lowest bitline; `sense_read.py`, the sense amplifier's read delays and BL input
  capacitance on its extracted netlist; `sense_coupling.py`, how equally the nets that move
  while SAE rises couple into its latch nodes S and SB on that netlist).

## Behavioural Verilog

`views/verilog/grotile_array.v` is the array's behavioural model, parameters ROWS and
COLS (page `doc/verilog.md`): weak precharge, cells that pull one line of a pair, writes
by stronger drivers, and X where the transistor-level array would be corrupted. signoff
does not read the `verilog` key for kind analog, so `tests/test_verilog.py` is what
reads it, under Icarus Verilog and Verilator, driven by the pattern benches' vector
files and held to the transistor-level pattern reads (`tests/cases/pattern_reads_*`).

## CACE and the studies

- `cace/`: CACE datasheets of the three bitcells (typical point, temperature,
  supply and 40-sample mismatch at tt, ss, ff, with plots), on the extracted
  netlists of signoff's lvs and pex run (`make cace-extracted`); `make cace` runs
  them outside CI; `cace/README.md` says what they cover. `cace/spread.py` forms the
  read SNM spread from the beta-1.0 and beta-2.0 runs. `tests/test_cace_agreement.py`
  holds their figures to signoff's `spec/values.csv` within 1 %.
- `study/snm_vs_vdd/`: read and hold SNM of the three extracted bitcells from 1.0 V
  to 3.3 V, the read current they trade it for, and Vt, set against 'Noise Margin
  and Leakage in Ultra-Low Leakage SRAM Cell Design' (Sections II and III).
- `study/leakage_ensemble/`: the leakage of ensembles of 1 to 1024 cells drawn from
  a Monte Carlo pool of the extracted cell, at this kit's threshold spread and at
  the paper's 160 mV (3 sigma), read both per device and for a pair (its Section IV).

## Checks and tests

`make test` runs `make check-ring` and `make check-tap`, then pytest on `tests/`
(inputs in `tests/cases/`, fault patches in `tests/faults/`): the measurement module
against hand-calculated butterflies, limits one step either side and failing
inputs; the post script on a real run (its SNMs against a brute-force square
search) and on broken curve files; the write trip against a DC sweep; the bitline discharge against
C_BL x 0.2 V / I_read; the pattern and neighbour arithmetic; the tile bench's
arithmetic, the characteriser's writer on waves of known figures, the Liberty against
the tile bench within 5 %, WL[0]'s capacitance by hand and the tile's leakage against
the ensemble study; the Verilog against the pattern reads; the macro run's verdict on
recorded runs; `make tile`'s refusals and views; the off
currents against the subthreshold law with the model's parameters, and the cell's
leakage against its off devices; the precharge time against a hand calculation;
the build flow, the generators' and the tiler's refusals; the fault patches; and
the two own layout checks, `checks/tap_ties.py` (ports and well ties of the cells
with no device, standing in for their lvs) and `checks/ring_taps.py` (ring closed in
tap, li1 and metal1; taps within the tap distance of every diffusion; VSS and VDD
joined through metal, not the substrate; one outer ring may enclose the rings of
blocks placed inside it), on the built blocks and on broken copies; the reference's
current and temperature coefficient and the timer's replica time by hand; the
timer slice's slack at its deck's time step against a run at a fifth of it.
Faults of the specification are `[[fault]]` entries of `signoff/grotile.toml`.

## Reading signoff/pending

`signoff/pending` is the one list of what is not met yet: every row, cell, fault and
view of the specification that is not built or not met, a line each, `KEY  reason`.
Keys `grotile:CHECK:ITEM` are signoff's items; a reason that starts with `tool:`
says that signoff itself cannot serve the item, what was seen, and which own check
stands in. Keys `todo:...` are parts of the specification not built yet. A row is
removed only when what it names is met; signoff fails a row under which nothing
fails. No release while the list holds a row. `make test` prints the list last.

Open 'tool:' rows now:
- `grotile:lvs:grotile_tap`, `grotile:lvs:grotile_ring` and
  `grotile:lvs:grotile_precharge_strap`: signoff's lvs refuses a cell whose
  schematic holds no device, and a strap, a ring of tap or the precharge-row filler
  has none. Standing in: `checks/tap_ties.py` and `checks/ring_taps.py` (with their
  tests), and the lvs of the arrays, columns and abutment structures, which hold
  all three in place.

## Netlists

`xschem/netlist.sh` netlists one schematic for LVS (with `xschem/xschemrc`, the kit's
set-up plus the project's symbols); the Makefile calls it for one cell after
another, never in parallel, with `--tcl 'set undo_type memory'` and a `~/.xschem`
folder made first. xschem's LVS netlist carries no `.end`: the script takes a netlist
as whole only when xschem exited 0, every `.subckt` is closed by an `.ends` and the
last line is one; it then writes the `.end`. Anything else is an error and leaves no
netlist.
