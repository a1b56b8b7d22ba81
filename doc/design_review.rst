Design reviews
==============

Every review of grotile is one table here: the failing case, how much it matters,
the fix or the reason for none, and the test or run that covers it. Severity is
high where a block would be wrong or a check blind, medium where a figure or a
budget would be wrong, low for records and wording. A row whose part is not built
yet says so and names the part.

First review: the plan
----------------------

Three readers of the first plan (ordinary operation O, limits and mode changes L,
budgets B), as the shared design-review page records them.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - O1, L1
     - a tapless leaf cell fails Magic's nwell.4, LU.2 and LU.3 alone
     - high
     - bitcells and dummy are row cells between ``grotile_tap`` straps; the
       precharge cell and the ring carry their own taps
     - drc of every listed cell in ``signoff run signoff/grotile.toml``
   * - O3, L2
     - the pull-up x3 fault leaves the write run void
     - high
     - the wordline ramps to 1.5 VDD; a cell that does not flip prints a value
       below -10000 mV
     - ``tests/test_measure.py::test_trip_and_write_margin``; fault ``pullup_x3``
   * - L3
     - a retention search cannot use the post script; a one-lobe butterfly
     - medium
     - a fixed supply grid in the same deck; a signed SNM
     - ``tests/test_measure.py`` (one crossing, just-closed lobe, unequal lobes
       both orders, grid whose top fails)
   * - L4
     - parallel xschem runs exit 1 or cut a netlist short
     - medium
     - ``xschem/netlist.sh`` one cell at a time, ``~/.xschem`` made first, a
       netlist without its ``.ends`` refused
     - ``.ci/run`` (``make -j``, empty HOME);
       ``tests/test_build.py::test_netlist_cut_short_is_refused``
   * - O4
     - CACE cannot include the signoff deck
     - medium
     - per-cell CACE datasheets (``cace/``) with one xschem testbench that shares
       the stimulus values and ``benches/measure.py``; the figures agree with the
       plain deck within 0.5 % at tt; schematic netlists only (``todo:cace:*``)
     - ``tests/test_cace_agreement.py``; ``make cace``
   * - L5
     - a CACE gap cannot be listed in a locked pending list
     - low
     - the locked ``todo:cace:*``, ``todo:study:*`` and ``todo:view:*`` rows,
       narrowed as parts are built
     - ``signoff lock``
   * - O5, B5
     - the Liberty configuration has no lock and no budget
     - medium
     - not built yet (Liberty of the 16x16 tile)
     - not built yet
   * - B2
     - statistical rows ran at tt only
     - high
     - every statistical row names tt, ss and ff
     - signoff's spec report (``doc/datasheets/grotile_bitcell.md``)
   * - O2, B1
     - the bitline Monte Carlo breaks the CI budget
     - high
     - ``.ic`` sets the 32 cells of each column; a run is a precharge and one read
       (2.45 ns), with the KLU solver
     - the bitline bench's summed CPU time in ``tests/run.sh`` (``.ci/run``)
   * - B3
     - no budget for a 2-core machine
     - high
     - a CPU-minute budget; one cell-bench deck a sample; stage times printed
     - ``.ci/run``'s stage lines; the cell bench's summed CPU time in
       ``tests/run.sh``
   * - B4
     - the pattern fault adds a serial tail
     - medium
     - the contact fault re-runs one pattern at ss and ff (two runs); the two
       bitcell faults are judged on own one-run rows at their rows' worst corners
     - the faults' CPU times in ``tests/run.sh``
   * - O6
     - a ring closed in metal1 would short ports crossing it in metal1
     - high
     - ports leave the arrays in metal2 over the ring
     - lvs of the arrays and columns (ports match);
       ``checks/ring_taps.py`` on every block

Second review: cases filed as an issue
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - a VSS rail or the ring joined only through the substrate passes LVS and the
       benches (Magic extracts the substrate as one node), while a row's read
       current would return through the taps
     - high
     - straps carry metal2 VSS and VDD straps; the tiler joins every strap's VSS
       strap to the ring in metal; the ring check traces contacts and metal alone
     - ``tests/test_ring_taps.py``: a strap joined only through the substrate,
       and the built 16x16 with one rail's vias removed, fail "VSS open"; the
       check passes on every built block
   * - S2
     - one failing sample of -1 mV in 40 passes a 3-sigma row
     - high
     - a sample without a valid result prints past -10000 or +10000, moved by the
       analog amount measured
     - ``tests/test_measure.py::test_one_failing_sample_in_40_fails_the_row``;
       fault ``pullup_x3``
   * - S3
     - the CI budget is full before the bitline bench and Liberty are counted: a
       run costs about 5 CPU-s of model load before its analyses
     - high
     - the bench columns have no dummy side columns; Liberty gets its own budget
       line before it starts (``todo:view:liberty_budget``)
     - probe ``benches/probes/columns_op.spice`` (three 34-cell columns, 612
       devices, one ``.op``): 5.0 CPU-s at tt, run with
       ``benches/probes/run_probe.py`` on the working tree of commit 1f1445a,
       2026-12-25; the columns are built (``doc/blocks.md``)

Third review: tiler, bitline and pattern benches, crossings
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - a pattern run of 32 cycles of 16 ns costs 534 CPU-s before extraction
     - high
     - 5 ns cycles sized from the measured precharge settling (2 ns precharge,
       2.3 ns wordline); KLU in place of the sparse solver; a 200 ps step cap.
       An extracted run then costs 96 to 127 CPU-s (own runs at ff and ss on
       the working tree after commit 87c9867, 2026-12-25), against 619 CPU-s
       with the first deck (20 ps cap, sparse; same tree)
     - the pattern decks' CPU times in ``tests/run.sh``
   * - R2
     - a strap column leaves a 0.92 um gap between two precharge n-wells, which
       breaks nwell.2a
     - high
     - ``grotile_precharge_strap`` over each inner strap column bridges the wells;
       ``grotile_abut_precharge`` holds two precharge cells across a strap
     - drc of the arrays and of ``grotile_abut_precharge``; a probe build of that
       structure without the filler printed nwell.2a and nwell.8 (2026-12-25)
   * - R3
     - ``make check-ring`` ran only on the ring primitive, so a missing strap
       would still print "ok"
     - high
     - ``make check-ring`` runs on the ring and every block; the ring-segment and
       strap faults are planted in the tiler and judged on the 16x16
     - faults ``ring_segment`` and ``tap_strap`` in ``signoff run``;
       ``tests/test_ring_taps.py::test_built_block_passes``
   * - R4
     - the budget has no room for Liberty or crossing rows
     - medium
     - measured in CI on a fresh clone of commit e107a1d (8 cores, ngspice's own
       CPU time): cell bench 13.0 CPU-minutes (thinned since, see the fourth
       review's case 11), bitline 8.1, the three pattern decks 12.8, the faults
       4.8 in simulation; 50.6 CPU-minutes for the whole of ``.ci/run``. On two
       cores (``taskset -c 0,1``, a fresh clone of commit 481a0c2): cell bench
       10.0, bitline 9.6, pattern decks 12.5, faults 4.3 CPU-minutes, 49.6
       CPU-minutes and 29.5 minutes wall for the whole run; of commit cb036fc:
       11.5, 10.8, 13.0 and 4.5, 55 CPU-minutes and 32.1 minutes wall. The same
       deck thus lands either side of the cell bench's 11-minute line (a finding
       for the next review: the hold sweeps below 0.5 V are its largest part);
       the whole run stays near half of its 100. The Liberty line is set when
       that work starts (``todo:view:liberty_budget``)
     - ``tests/run.sh``'s cpu lines in ``.ci/run``
   * - R5
     - the bitline figure saturates at 2 ns, so a linear check of it fails a
       correct column
     - medium
     - the hand check compares the time to the first 200 mV of BL drop with
       C_BL x 0.2 V / I_read: 98 ps against 119 ps for beta 1.0 at tt, within
       1.4 for all three
     - ``tests/test_bitline_hand.py``
   * - R6
     - signoff's re-simulation of the tile's Liberty costs about 60 CPU-minutes
     - medium
     - not built yet (Liberty): the tile's cell names a bench with binding rows
     - not built yet

Fourth review: the landed cells and checks
------------------------------------------

Found by reading the cells, benches and checks as they stood at commit 1f1445a.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - the precharge cell's bitlines sat 10 nm off the bitcell's (metal2 centre
       0.32 um against 0.33 um), a jog at every column of a tiled block
     - high
     - the precharge and abutment generators take the track from the shared 6T
       geometry; LEF rebuilt
     - ``tests/test_build.py::test_precharge_bitlines_on_the_bitcell_tracks``;
       ``rebuilt``
   * - 2
     - ``signoff/pending`` said the ring check was not written
     - low
     - the row was narrowed to what the arrays needed, then dropped when the
       check ran on every block
     - ``signoff/pending``
   * - 3
     - picks and limits without tests: the leakage's worse state, the held-state
       limits, the least value of a write gap, the write trip's limit at VDD, an
       empty leakage input read as 0 pA, the ring's contact reach and the
       p-diffusion tap distance
     - medium
     - a test for each, and an empty input is an error in every function of
       ``benches/measure.py`` (``leak_pa([])`` included); trip and gap refuse a
       value that is not finite
     - ``tests/test_cell_post.py::test_leakage_takes_the_worse_state_either_way``
       and ``::test_held_state_limits`` (1 mV inside and past each limit);
       ``tests/test_measure.py::test_gap_takes_the_least_value_anywhere``,
       ``::test_write_trip_just_either_side_of_vdd``,
       ``::test_empty_input_is_an_error``;
       ``tests/test_ring_taps.py::test_contact_reach_one_step_either_side`` and
       ``::test_pdiff_at_tap_distance_one_step_either_side``
   * - 4
     - the post script's only real-run test checked that figures print, not
       their values
     - medium
     - the read and hold SNM of all three cells at tt, both lobes, held against a
       brute-force largest-square search on the same curves (within 3 %; they
       agree within 0.03 %), and the printed figures against the measures
     - ``tests/test_cell_post.py::test_snm_against_brute_force_search`` and
       ``::test_printed_figures_are_measures``
   * - 5
     - the precharge time was compared with nothing
     - medium
     - a hand calculation at tt from the extracted bitline capacitance (41.3 fF)
       and the precharge devices' I-V, counted from PRE_N crossing VDD/2: 1.24 ns
       against 1.45 ns simulated, within 25 %
     - ``tests/test_precharge_time.py``
   * - 6
     - the off-current check took I0 from the sweep it checked, so Vt cancelled
     - medium
     - the estimate uses the model's Vth and the bin's BSIM4 parameters at the
       design's width, length and temperature: within 1.3 % for both devices
       (bound 1.2x); a simulation at 27 degC or at ff fails it
     - ``tests/test_leak_hand.py``; listed miss: the pfet at W 0.42 leaks
       0.97 times the W 0.84 one (another bin), so no off-current check can see
       that wrong width (``xfail``)
   * - 7
     - ``gen/build.tcl`` said it failed a cell with DRC errors but only printed
       the count; its error path exited 0 too
     - medium
     - a block (not a row cell) with Magic DRC errors now writes nothing and
       exits 1, as does a generator error
     - ``tests/test_build.py::test_block_with_drc_errors_is_not_written`` and
       ``::test_generator_refuses_bad_argument``
   * - 8
     - CPU figures named no commit, and ``tests/run.sh`` summed ngspice's elapsed
       time as CPU time
     - low
     - the cell bench writes ngspice's own CPU time (``benches/cpu_time.sh``)
       and ``tests/run.sh`` sums that; figures name commit and date; the probe
       deck is committed
     - ``tests/run.sh``'s cell-bench line in ``.ci/run``
   * - 9
     - the runner and tests stopped ngspice and signoff after a number of seconds
     - low
     - no wall-clock limits: ngspice's iteration limits and minimum time step end
       a run that does not converge, which is an error
     - ``benches/spice_run.py``
   * - 10
     - two review tables in two formats and two folders of documents
     - low
     - this page holds every review; ``docs/`` moved into ``doc/``
     - this page
   * - 11
     - the retention grid stopped at 0.2 V in 50 mV steps, so a retention voltage
       below 0.2 V printed the floor in every sample
     - medium
     - the grid runs from 1.5 V to 0.5 V in 100 mV steps, to 0.2 V in 10 mV steps,
       then 0.15 V and 0.1 V; no cell holds at 0.1 V in any of 40 samples at tt,
       ss and ff (none holds below 0.25 V), and a grid whose lowest point holds
       prints a failing value, never the floor. The first extension (50 mV steps
       above 0.5 V) put the bench at 13.0 CPU-minutes in CI, past its 11-minute
       line, so the grid above 0.5 V, where every cell holds with 150 mV or more,
       was thinned
     - ``tests/test_measure.py::test_retention_floor_is_a_failing_value``;
       ``tests/test_cell_post.py::test_grid_is_the_decks`` and
       ``::test_lowest_supply_holding_prints_a_failing_retention``; the 40-sample
       runs ``signoff sim signoff/grotile.toml cell --corner tt|ss|ff --samples
       40`` on the working tree of commit 1f1445a, 2026-12-25

Fifth review: found while building the bitline and pattern benches
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - the two columns of a pair between straps face each other with their BL
       tracks 0.36 um apart: 6.9 fF of the 15.3 fF of wiring on BL[5] of the
       16x16 is to BL[4], so when one column reads a 0 its neighbour's high BL
       sags by about 1 V (to 2.6 V in 2 ns)
     - medium
     - none at first: the pattern margins stayed above 2.59 V, and there is no
       room for a shield between the tracks (0.36 um against 0.42 um for a
       0.14 um wire and its spaces). Mended in the seventh review, case 10, by a
       strap after every column
     - ``pattern_walking`` at ff: BL[5] at 2.61 V at the sense instant of row 5
   * - P2
     - an ``.ic`` on the cells' inner nodes cannot stand under a layout fault
       (signoff names only the top cell's labels there), and without it a cell
       with a missing BL contact could be written from a metastable start
     - high
     - the pattern decks have no inner ``.ic``: a first cycle writes 1 into every
       cell through all wordlines, so a cell that cannot take a 0 keeps its 1
     - fault ``bitline_contact_pattern`` (checkerboard: 1 wrong bit, -3414 mV
       at ss in an own run of the patched copy)
   * - P3
     - ngspice's default sparse solver spent half of a pattern run factoring the
       array's 10,761 equations
     - medium
     - ``.options klu`` in the bitline and pattern decks: the same iterations in
       half the time (a 4-cycle probe on the working tree after commit 87c9867,
       2026-12-25: 23 against 39 CPU-s)
     - the pattern decks' CPU times

Sixth review: found while running the crossings
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - at slow and cold (-40 degC, 3.0 V) the first point of a low-supply hold
       sweep often has no easy operating point: 21 of the 42 cell-bench runs
       there needed gmin stepping, and in 11 it failed and true gmin or source
       stepping took over
     - low
     - none needed: every stepped point's hold SNM lies within 10 mV of the line
       through its grid neighbours (23 points), so no figure rests on a wrong
       solution; a run that does not converge at all is still an error
     - ``doc/crossings.md`` (operating points), from ``make crossings`` on the
       tree of commit 481a0c2; ``tests/test_crossings_report.py``
   * - X2
     - the read SNM spread between beta 1.0 and 2.0 (a stretch row) misses its
       20 % at every crossing, 29 % to 39 %, as it does at the specification's
       corners
     - low
     - none: it is a stretch row and gates nothing; the SNM against VDD study
       sets it against the reference paper
     - ``doc/crossings.md`` (misses)

Seventh review: CI, crossings, tests, CACE, runs, the array's reads
-------------------------------------------------------------------

Found by reading what landed with the tiler, the benches, the crossings and the two
studies, and by runs described in each row. Cases 1 to 8 are the repairs; cases 9 and
later are the array's reads with its neighbours.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - with only the system's Python 3.13 on the path and an empty HOME, six CACE
       tests fail: matplotlib's Tk backend finds no ``tkinter``
     - high
     - ``.ci/run`` installs ``python3-tk`` with the other packages and refuses a
       venv whose Python has no ``tkinter``
     - ``.ci/run`` on a fresh clone with ``PATH=/usr/local/bin:/usr/bin:/bin`` and
       an empty HOME
   * - 2a
     - the crossings report judged the specification's rows itself, and said "met"
       where a bench printed no line, a figure was missing or a statistic absent
     - high
     - the specification's rows are own rows of ``signoff/crossings.toml`` at the
       five crossings, typed out from the limits by ``signoff/crossings_rows.py``;
       ``make crossings`` runs ``signoff run signoff/crossings.toml --only spec``
       and exits with its verdict; the report writes tables only, and every
       missing bench, figure, crossing, statistic or file is an error
     - ``make crossings`` on commit d53cb48 (63 of 63 spec items pass, 76.6
       CPU-minutes); ``tests/test_crossings_report.py``
       (``test_missing_value_fails_and_writes_nothing``,
       ``test_rows_copy_each_limit``, ``test_rows_file_is_what_the_limits_give``)
   * - 2b
     - the report's pick of a maximum row and its boundary of a minimum row were
       untested; the precharge limit was ``< 1.0`` in the test and ``<= 1.0`` in
       the report
     - medium
     - no pick is left in the report (both ends of a statistic are shown, the
       lesser first); the precharge test reads its bound from the own rows of
       ``signoff/crossings.toml`` and judges "at most", as signoff does
     - ``test_both_ends_shown_least_first_in_either_order``,
       ``test_agreement_one_step_either_side``;
       ``tests/test_precharge_time.py::test_own_limits_one_step_either_side``
   * - 3a
     - the cut-netlist test ran a schematic that does not exist, so turning off the
       cut check still passed; a cut between two ``.subckt`` blocks passed the
       check itself
     - medium
     - ``xschem/netlist.sh`` also refuses a netlist that places a subcircuit it
       does not define; the test feeds the script real cut netlists of the 8x8
       through an xschem stand-in
     - ``tests/test_build.py::test_netlist_cut_short_is_refused`` (each of the two
       checks, turned off, fails one case) and ``::test_netlist_whole_is_taken``
   * - 3b
     - ``make_datasheet.py`` wrote a page from a one-line garbled ``table.md``, a
       bare value under a "mean - 3 sigma" heading
     - medium
     - a missing file, a table that is not signoff's, a row with a column missing
       or not in the run, a statistical row without both ends, a value that is no
       number or lies at a corner its row does not name: each is an error, and
       nothing is written
     - ``tests/test_datasheet.py``
   * - 3c
     - ``falling[len(falling) // 2]`` changed to ``falling[0]`` in the SNM split
       passed every test
     - medium
     - a butterfly whose curves cross zero falling three times, by hand 0.5 on both
       lobes at the middle split and 0.1 at either end
     - ``tests/test_measure.py::test_three_metastable_crossings_split_at_the_middle_one``
       (``falling[0]`` and ``falling[-1]`` each fail it)
   * - 3d
     - the max and min picks of the ensemble study's ``analyse.py`` (direct runs,
       tile table) ran in no test
     - medium
     - the picks are small functions, tested with unequal values in both orders;
       each swapped on a copy fails a test
     - ``tests/test_leakage_study.py::test_direct_rows_lowest_and_highest_run_both_orders``,
       ``::test_tile_rows_highest_run_and_worst_data_both_orders``,
       ``::test_closed_form_settled_least_n``
   * - 4a
     - CACE ran on the schematic netlists, so no datasheet row reproduced a
       signed-off figure (tt leakage of beta 1.0: 21.47 pA in CACE, 21.88 pA
       extracted)
     - medium
     - the testbench includes signoff's extracted netlist, written by ``make
       cace-extracted`` and accepted by ``cace/extracted.py`` only when the cell
       passed lvs and pex in that run; the schematic view is dropped (``signoff
       sim --schematic`` gives it)
     - ``tests/test_cace_agreement.py::test_typical_simulates_what_signoff_simulates``,
       ``::test_mismatch_statistic_agrees_with_signoff``,
       ``::test_extracted_netlist_refused``; ``make cace`` on commit 9d8496c
   * - 4b
     - the agreement test parsed signoff's printed lines
     - low
     - it reads ``spec/values.csv``; a missing, garbled or short file fails
     - ``::test_values_reader_refuses_spoiled_files``,
       ``::test_values_lacking_a_figure_fail``
   * - 4c
     - ``todo:cace:bitline`` and ``todo:cace:pattern`` asked CACE to drive the
       bitline and pattern decks
     - low
     - none needed: the specification asks CACE to drive the cell's benches (hold
       and read SNM, write trip, leakage, retention); the bitline and pattern decks
       run on the 32-cell columns and the 16x16 and stay plain ngspice decks under
       signoff. Both rows dropped
     - signoff's ``bitline_b*`` and ``pattern_*`` rows
   * - 4d
     - ``snm_beta_spread`` compares two cells, and a CACE datasheet has one
     - low
     - ``cace/spread.py`` forms it from the beta-1.0 and beta-2.0 runs; it equals
       signoff's to four digits (36.28 % at ff, a stretch row that misses its
       20 %); ``todo:cace:spread`` dropped
     - ``tests/test_cace_agreement.py::test_spread_*``; ``make cace`` on commit
       9d8496c
   * - 5
     - the study and CACE pages named commits (9fcbee7, d634074, 16c6c7d) that
       hold no ``study/`` or ``cace/`` folder, "with uncommitted changes"; the SNM
       study's test input did not say what wrote it
     - low
     - both studies re-run at commit c598de4, which holds their scripts, every
       earlier figure unchanged to the byte; CACE re-run at 9d8496c; the run record
       counts only files other than the study's own outputs as changes; the test
       input opens with the line naming its generator
     - ``study/leakage_ensemble/data/run_record.csv``; ``study/snm_vs_vdd/snm_vs_vdd.py
       --case`` at c598de4; ``tests/test_measure.py::test_title_line_reads_back_and_only_at_the_top``
   * - 6a
     - the SNM study's Vt check allowed 15 % against the same run's model Vt, so a
       run at 27 degC (0.785 against 0.702 V) passed
     - medium
     - the Vt is held within 5 % of a separate run at the models' 30 degC moved to
       85 degC by the kit's kt1 for the device's size; a 27 degC run in the study
       must fail it (+10.0 % nfet, +14.9 % pfet)
     - ``tests/test_snm_study.py::test_vt_check_passes_the_85_degc_run_and_fails_a_run_at_27_degc``,
       ``::test_vt_check_just_inside_and_past_either_side``, ``::test_kt1_shift_by_hand``
   * - 6b
     - the read-current check forced the lone devices to the cell's own node
       voltages, so it reproduced the current by construction
     - medium
     - the access and pull-down devices are swept alone and solved in series; they
       agree with the cell within 0.03 % (limit 2 %), and a factor of 2 fails
     - ``::test_series_current_by_hand``, ``::test_read_current_check_catches_a_factor_of_two``
   * - 6c
     - the ensemble study took the reference paper's 160 mV (3 sigma) as each
       device's spread
     - low
     - the paper names no convention ("Uncertainty = 160 mV (3-sigma)", Fig. 4; "in
       terms of mismatch", Section IV), and mismatch usually means a pair's, so the
       study runs both readings: per device, and 37.7 mV a device for a pair
       (tile at ff, worst data, 19.2 against 15.6 nA)
     - ``run_study.py pool`` and ``array --spread pair`` at c598de4;
       ``tests/test_leakage_study.py::test_pair_spread_is_the_paper_spread_over_root_two``
   * - 7
     - the shared lock gained the Liberty and periphery limits and narrowed the
       pending list
     - low
     - copied in; met rows gone; the later blocks listed as
       ``todo:later:bias_reference``, ``todo:later:sense_amplifier`` and
       ``todo:later:five_volt``; ``grotile_lib:*`` and ``grotile_periphery:*``
       stand until their configurations exist
     - ``signoff lock``
   * - 8a
     - ``doc/bitcell.md`` opened with where its figures came from and carried a
       155-row crossings table that ``doc/crossings.md`` holds
     - low
     - the page opens with the cell; each block page gets one line on its
       crossings with a link; ``doc/cells.md`` likewise, with its precharge table
       re-run at the bench's 2 ns (it said 10 ns)
     - ``tests/test_crossings_report.py::test_block_pages_get_a_line_each``
   * - 8b
     - the ensemble study's page ran to about 4,400 words, the SNM study's to 2,500
     - low
     - cut to the experiment, the method, the results and the caveats (1,750 and
       1,150 words); long tables are linked CSVs
     - ``study/*/README.md``
   * - 9
     - the pattern decks never wrote a cell from 0 to 1: cycle 0 wrote 1 into
       every cell and each pattern then wrote 1 only where a 1 stood, so a cell
       with a 100 kOhm BLB contact (a write-1 defect) passed all three decks at ss
     - high
     - each deck starts by writing its pattern's complement into groups of rows
       (even, then odd, for the checkerboard and its inverse; all ones for walking
       ones), so the checkerboard and inverse decks write every cell both ways,
       each followed by a read, in one more cycle than before; a second contact
       fault opens the BLB contact of cell (5, 6), which the checkerboard stores
       as 1
     - ``tests/test_pattern_post.py::test_deck_starts_from_the_complement`` and
       ``::test_every_cell_written_both_ways_and_read_after`` (both fail on the
       old decks); faults ``bitline_contact_pattern`` and
       ``bitline_contact_blb_pattern``; ``benches/probes/contact_100k.sh`` at
       commit bffdbb7 (1 wrong bit, -3834 mV, at ss on the schematic netlist)
   * - 10
     - the fifth review's P1: two columns of a pair faced BL to BL 0.36 um apart,
       so a neighbour's data moved a read's differential by 32.5 % to 34.7 % at
       the instant the faster read reached 100 mV (25 % at 2 ns)
     - high
     - a strap column after every core column puts supply metal between every two
       columns (6.6 % wider; a bitline twist would need metal3 crossings in every
       column); the spread falls to 2.4 % to 2.5 %, held by the own row
       ``neighbour_spread_16x16_b10`` (at most 10 %) at tt, ss and ff and at the
       five crossings
     - the ``neighbour`` bench in ``signoff run``;
       ``benches/probes/neighbour_first_floorplan.sh`` at commit bffdbb7 (the
       first floor plan); ``tests/test_neighbour_post.py``
   * - 11
     - with a strap after every column one missing inner strap leaves the old
       spacing (5.52 um to the farthest n-diffusion), inside the 8 um tap
       distance, so the tap-strap fault would go blind (shared review, D5)
     - high
     - the tap distance is set again from the new floor plan: every block passes
       from 4.455 um (the dummy rows' p-diffusion), the 16x16 with one inner strap
       left out needs 5.52 um; the project's distance is 5 um
     - ``tests/test_ring_taps.py::test_tap_distance_lies_between_the_floor_plans``,
       ``::test_built_array_floor_one_step_either_side``,
       ``::test_missing_strap_floor_one_step_either_side``; fault ``tap_strap``
   * - 12
     - the 16x16 datasheet did not say that its wordlines, PRE_N and write
       drivers are ideal sources, nor that the write driver was a 100 ohm switch,
       which no thick-oxide driver of a sensible size reaches
     - medium
     - the write switch has 2.2 kOhm, the on-resistance of a pfet_g5v0d10v5 of
       W 4 um, L 0.5 um at ss and 85 degC (its nfet partner of W 2 um: 1.44 kOhm);
       the datasheet and the blocks page name the ideal sources and the driver
     - ``benches/probes/driver_on.spice``; the pattern rows in ``signoff run``
       with the 2.2 kOhm driver
   * - 13
     - found while building: a block built where a leaf cell had not been made was
       written out with empty cells, since Magic's ``getcell`` makes a new cell of
       a name it cannot find
     - medium
     - ``grotile::place`` refuses a cell that is neither loaded nor on Magic's
       search path, so the build fails and writes nothing
     - ``tests/test_build.py::test_block_without_its_leaf_cells_is_not_written``

Eighth review: the tile a user asks for and its Verilog
-------------------------------------------------------

Found while building ``make tile`` and the behavioural Verilog.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - Verilator 5.046 resolves drive strengths only among drivers in one module:
       a plain strong write driver in the testbench is merged with the array's
       weak and pull drivers, and every write of 0 is lost
     - medium
     - the testbench's write drivers are declared ``(supply0, supply1)`` under
       Verilator; a strong driver stays a listed miss
     - ``tests/test_verilog.py::test_write_drivers_of_strong_strength_in_verilator``
       (xfail, strict) and its Icarus counterpart
   * - T2
     - a zero-delay X passing on a bitline was stored in the cells by Icarus
     - medium
     - the array updates its cells only after the nets of a time step settle
     - ``tests/test_verilog.py::test_pattern_reads_as_the_transistors``,
       ``::test_directed_case[precharge]``
   * - T3
     - what the transistor-level array does under two wordlines whose cells
       disagree, three against one, a wordline during precharge, or a read without
       precharge
     - low
     - the model gives X on both lines and on every selected cell for disagreeing
       rows (which cell flips depends on the corner) and for a read without
       precharge; a wordline during precharge makes the pulled line X and keeps the
       cell, as the transistors do; X is pessimistic for a majority of rows and for
       the read without precharge, as ``doc/verilog.md`` says
     - ``benches/probes/access_conflicts.py`` at commit 20c51ae;
       ``tests/test_verilog.py::test_directed_case``
   * - T4
     - the tiler's arrays existed in two sizes, chosen in the Makefile; a user had
       no way to ask for another
     - low
     - ``make tile ROWS= COLS= BETA=`` builds any tile from 2 x 2 to 32 x 32 in the
       three betas into ``build/tile``, and refuses anything else before writing;
       two of its tiles (4 x 12 beta 1.5, 3 x 5 beta 2.0) are signed off in the
       library with the ring check
     - ``tests/test_build.py::test_tile_refuses_a_bad_size_or_beta``,
       ``::test_tile_writes_its_views``, ``::test_tile_passes_the_ring_check``;
       drc, lvs, pex and lef of both tiles in ``signoff run``
   * - T5
     - found while building: a tile whose name matched a layout in the leaf cells'
       folder (a stale copy, or the library's own 16x16 when a user asks for that
       size) was loaded by the tiler's ``load -force`` and painted over, so the
       committed LEF of a library tile came out different from a fresh build
     - medium
     - ``gen/tile.sh`` gives Magic a folder holding links to the tile's leaf cells
       alone; the two library tiles' LEFs were rewritten from a fresh build
     - ``tests/test_build.py::test_tile_ignores_a_cell_of_its_name_among_the_leaves``
       (fails with the leaf folder as it was); ``rebuilt`` of both tiles
   * - T6
     - the budget with the tiles, the Verilog test and the neighbour bench
     - medium
     - measured under ``taskset -c 0,1`` on a fresh clone of commit 3b1e164 with an
       empty HOME and the system's Python: 42 CPU-minutes and 23.2 minutes wall for
       the whole of ``.ci/run`` (make 0.3, own tests 3.8 minutes wall, signoff 19);
       the cell bench 8.0, bitline 6.1, pattern decks 7.7, neighbour 2.2, the
       contact faults 6.1 CPU-minutes of ngspice. That run failed only ``rebuilt``
       of the two library tiles (case T5, mended since)
     - ``tests/run.sh``'s stage and cpu lines in ``.ci/run``

Ninth review: the tile's Liberty and the tile as a macro
--------------------------------------------------------

Cases D6 and R6 are the shared design-review page's; the others were found while
building the Liberty view and the OpenROAD run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D6
     - a tile leakage measured into VDD alone misses the access devices' leakage
       into the bitlines (31.5 of 62.6 pA a cell at ff in the shared review's
       example)
     - high
     - the tile bench counts the current out of VSS with every bitline held by its
       own source: 5.62 nA at tt and 11.26 nA at ff against the ensemble study's
       5.66 and 11.37 nA (bound 5 %; half the current fails)
     - ``tests/test_liberty.py::test_bench_leakage_against_the_ensemble_study``,
       ``::test_study_comparison_bounds``; row ``tile_leak`` in ``signoff run
       signoff/grotile_lib.toml``
   * - R6
     - signoff's re-simulation of the tile's arcs would cost about 60 CPU-minutes
     - medium
     - the tile's cell names the ``tile`` bench with the reason "no logic of its
       own"; the precharge cell keeps full logic and arcs (39 arc items pass); the
       Liberty configuration costs about 4.6 CPU-minutes with the characteriser,
       against its 7
     - ``signoff run signoff/grotile_lib.toml`` (PASS at commit 335384b); the
       ``make lib`` and signoff stage lines of ``tests/run.sh``
   * - L1
     - setting every cell's data made each operating point of the 16x16 cost 6 s
     - low
     - the decks set Q alone, which halves it
     - the ``cpu bench tile`` line of ``tests/run.sh``
   * - L2
     - a precharge window as long as the 2 ns limit would let an unsettled line pass
       as just under it
     - medium
     - the tile bench keeps PRE_N low for 3 ns and prints a failing number for a line
       that never settles
     - ``tests/test_tile_post.py::test_line_just_outside_the_band_at_the_window_end_fails``
   * - L3
     - the Liberty states one capacitance a bus, measured on bit 0
     - low
     - none needed: a probe of every pin puts the other wordlines within 0.7 % and
       the other bitlines within 2.5 % of bit 0
     - ``benches/probes/tile_pins.spice`` at commit eb34f7b
   * - L4
     - the characteriser's four loads share one run a slew on four columns, which
       couple
     - low
     - none needed: neighbouring columns couple through 0.36 fF, 1.3 % of a line, and
       every Liberty figure agrees with the bench within 0.5 % at the three corners
     - ``tests/test_liberty.py::test_every_liberty_figure_against_the_bench``
   * - M1
     - the LEFs carried Magic's obsolete NOWIREEXTENSIONATPIN, on which OpenROAD warns
       (ODB-0220)
     - low
     - ``gen/build.tcl`` drops the line from every LEF it writes
     - ``make macro-flow``; ``tests/test_macro_flow.py::test_warning_about_the_tile_fails``
   * - M2
     - the tile's pins are off the sky130hd track grid (the mirrored columns put the
       bitlines in two classes 0.26 um apart on the 0.46 um metal2 grid), so
       ``place_macro`` aligns 16 of 49 pins and warns (MPL-0002)
     - low
     - the run places the tile with ``place_inst``, a 10 um halo cut into the rows,
       and the router reaches every pin with no violation; putting the pins on the
       grid would move the bitcell's bitlines
     - ``make macro-flow``; ``MACRO_FLOW_SNAP=1`` shows the warning
   * - M3
     - the router reported no violation but left a metal3 piece under the minimum
       area at WL[0] (m3.6)
     - medium
     - the run merges the GDS and runs the platform's KLayout deck
     - ``tests/test_macro_flow.py::test_klayout_violation_fails``
   * - M4
     - the platform's ``pdn.tcl`` would tie the tile's 3.3 V VDD and VSS to the
       1.8 V grid of the rows
     - high
     - the run builds the grid from its own commands; the tile's supplies go on
       nets of their own, left unrouted, and the run fails unless they are there
     - ``tests/test_macro_flow.py::test_limit_and_one_step_past``
   * - M5
     - ``drt::check_drc`` on a written database reports faults that are not in the
       layout
     - low
     - not used; the KLayout deck checks the merged GDS instead
     - ``doc/macro_flow.md``
   * - M6
     - 1.8 V cells against 3.3 V pins: not a working interface, and this kit has no
       placeable hvl level shifter
     - medium
     - stated on the page, with the shifters and drivers a chip would put between
     - ``doc/macro_flow.md``
   * - M7
     - OpenROAD warned that grotile_precharge, which the library's Liberty holds, had
       no LEF master
     - low
     - the run reads the precharge cell's LEF with the tile's
     - ``make macro-flow`` at commit 1eac2fa (PASS, no warning about either cell)

Tenth review: the bias-current reference and the precharge timer
----------------------------------------------------------------

Cases D1 to D4 are the shared design-review page's fourth round; the others were found
while building the two blocks.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - a start-up row from every node at 0 V is a race, not the zero-current state
       that a power-down leaves
     - high
     - ``bias_startup`` starts from an operating point with EN low, then EN rises; a
       second row ramps VDD with EN high. With the start-up device removed the
       reference stays at zero in all 40 samples (10000 us printed). As drawn, a
       start from 0 V would have caught that fault too (about 43 pA); with 1 pF more
       on each of PG, NB and G it comes up (0.877 uA) while the EN-low start stays
       stuck, which is the race
     - fault ``bias_startup_removed`` in ``signoff run
       signoff/grotile_periphery.toml``; ``benches/probes/startup_from_zero.py``
       (script at commit 015d64f, netlists of 32786b2)
   * - D2
     - no pulse made from the reference and a capacitor alone holds the timer window
     - high
     - the timer ends PRE_N when a replica line (a 16-cell column with BL and BLB
       joined, 76.6 fF, precharged by its own device of the array's kind) is done,
       detected by a stage biased from grotile_bias; slack 177.8 ps (ff_highrc) to
       about 300 ps, pulse at most 1.17 ns, over 40 samples at five corners; the
       reference moving from 1.04 to 0.73 uA shifts the worst slack by 9 ps
     - ``benches/probes/precharge_window.toml`` at commit 5a63a99; rows
       ``timer_slack_corners`` and ``timer_pulse_max_corners`` in ``signoff run``
       (the run of commit 8782d2f)
   * - D3
     - a mirror's drain larger than the timing capacitor
     - medium
     - the timing capacitance is the replica line; the mirror's drain sits on the
       detector node. Doubling the replica's device halves its time and the slack
       falls to 79.4 to 83.7 ps, under the 100 ps row. IOUT[0] carries about 11 fF
       of drain and wiring
     - fault ``replica_doubled`` in ``signoff run``;
       ``tests/test_timer_hand.py`` (545 ps by hand, 657 ps simulated)
   * - D4
     - the sense amplifier's worst differential sat at the wrong corner, on a block
       that does not exist
     - medium
     - not built yet (``todo:later:sense_amplifier``); the periphery configuration
       already holds both mixed pairings, and the neighbour bench measures the
       beta-1.0 array with its neighbours, the case the amplifier is to be sized on
     - not built yet
   * - E1
     - the periphery limits' sampled rows name no corner, so signoff samples them at
       tt alone, and ss, ff and both pairings go unjudged
     - high
     - own rows with the same limits and 40 samples at the other corners (bias) and
       at all five (timer)
     - the ``*_corners`` rows in ``signoff run signoff/grotile_periphery.toml``
   * - E2
     - Magic's GDS written after its full DRC loses the resistor's implant (79/20),
       and the resistor then reads back as a generic poly resistor
     - high
     - ``gen/build.tcl`` writes the views before the DRC and deletes them when a
       block fails
     - ``tests/test_build.py::test_resistor_keeps_its_implant``; lvs of grotile_bias
   * - E3
     - ngspice drops the res_xhigh_po model's tc1 and tc2 on a resistor whose value
       is an expression of its voltage, so the reference's temperature coefficient
       simulates as -640 ppm/K; with the coefficients applied by hand it is about
       +2000 ppm/K
     - medium
     - R1 lengthened by 4 % so that both readings keep IOUT in its window; the
       datasheet prints both
     - ``tests/test_bias_hand.py``; ``doc/datasheets/grotile_bias.md``
   * - E4
     - a start-up time measured against the final value passes a reference that
       never starts
     - high
     - the final value must also lie within 5 % of the EN-high operating point and
       above 0.1 uA, else the run prints 10000 us
     - ``tests/test_bias_post.py``
   * - E5
     - the ring check refused a ring round a block whose replica column keeps its
       own ring
     - low
     - ``checks/ring_taps.py`` accepts one outer ring that encloses every other ring
     - ``tests/test_ring_taps.py`` (a cut outer ring and a ring reaching through it
       fail)
   * - E6
     - KLayout's hvi.2a (0.7 um) failed between the timer's ring and its device rows'
       tap where Magic's full rules passed
     - medium
     - the gap widened
     - drc of grotile_precharge_timer in ``signoff run``
   * - E7
     - the rising PRE_N edge lifts bitlines that are just short of VDD over the
       10 mV level, and the driver's Miller dip pulls nearly settled ones back
     - low
     - both lie inside the chosen margin (replica device 1.7 um)
     - ``benches/probes/replica_width.sh`` at commit 9b019be; fault ``replica_doubled``
   * - E8
     - at fast and hot with 3.6 V the detector's fixed delay shortens more than the
       bitlines' settling: the least slack at the crossings
     - medium
     - none needed: 126.8 ps worst of 40 samples there, above the 100 ps row
       (``signoff sim signoff/crossings_periphery.toml timer --corner fast_hot_high
       --samples 40`` at commit b77ba0b)
     - the timer's crossings run at commit 9b019be (``doc/timer.md``)
   * - E9
     - own rows with the same ``about`` text as a locked row made the datasheet show
       the own row's worst value under the locked row
     - low
     - the own rows' texts differ from the locked rows'
     - ``doc/datasheets/grotile_precharge_timer.md``
   * - E10
     - the periphery's crossings were run with ``signoff sim`` and judged by no one;
       its sampled rows name no corner, so the crossing rows' script gave none of
       them
     - medium
     - ``signoff/crossings_rows.py`` writes a nominal crossing row for every row
       that names corners or is sampled at tt alone (9 rows into
       ``signoff/crossings_periphery_rows.toml``); ``make crossings`` runs both
       configurations, each verdict decides the exit, and ``doc/crossings.md`` gets
       a section for each block and a line in its page
     - ``make crossings`` on commit e1022dc (68 of 68 and 29 of 29 spec items pass,
       87.3 CPU-minutes); ``tests/test_crossings_report.py``
       (``test_block_line_names_a_missed_periphery_row``, ``test_one_run_missing_fails``)
   * - E11
     - the crossings report took a sampled row that names no corner as held at every
       crossing
     - low
     - such a row is judged at the typical corner alone
     - ``tests/test_crossings_report.py::test_a_sampled_row_without_corners_is_not_at_the_crossings``
   * - E12
     - an empty ``time.txt`` crashed the crossings report instead of failing cleanly
     - low
     - an empty or garbled time, command or commit file is a report error
     - ``tests/test_crossings_report.py::test_garbled_file_fails``
   * - E13
     - found on a second reading of the release's change: the pattern, tile and timer
       post scripts each carried their own wave-crossing function, the timer's with
       the opposite convention for a sample on the level, and the bias post script a
       fourth; the reference's hand test carried a second model-bin reader
     - low
     - one ``crossings`` in ``benches/measure.py`` serves every post script, the
       plots and the timer's hand test; the hand test reads the bin through the
       leakage test's reader
     - ``tests/test_measure.py::test_crossings_interpolate_both_ways``,
       ``::test_crossings_each_pass_once_and_in_order``,
       ``::test_crossings_of_a_garbled_wave_fail`` (each sense swapped fails them);
       ``tests/test_bias_hand.py``

Eleventh review: the timer's slack, the reference's post scripts, the bitlines, the lock
-----------------------------------------------------------------------------------------

Cases F1 to F7 were found on a reading of the second release's landing; each names the
case as it was run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - with the replica doubled (tt) BL is 21 mV short when PRE_N starts to rise, and
       PRE_N's own edge carries it over VDD - 10 mV, so the slack read 79 to 84 ps,
       caught by 16 ps only
     - high
     - a line counts as precharged only if it is at the level when PRE_N rises
       through 2 % of VDD (a tenth of VDD would still let the edge add 16 mV); the
       fault now fails all 40 samples outright, its later line 10.6 to 13.6 mV short,
       and the design's least slack stays 177.8 ps (ff_highrc) at the five corners
     - ``tests/test_timer_post.py::test_line_must_be_up_before_pre_n_leaves_its_low_level``,
       ``::test_line_carried_over_the_level_by_the_edge_fails``; ``signoff sim
       signoff/grotile_periphery.toml timer --corner tt,ss,ff,ss_lowrc,ff_highrc
       --samples 40`` on the design and at tt on the patched copy (commit c4703d9)
   * - F2
     - ``rises[-1]`` changed to ``rises[0]`` in the timer's settling time passed
       every test
     - medium
     - a line that reaches the level at 0.9 ns, dips 50 mV and is back at 1.45 ns
       gives 50 ps, with the lines in both orders (600 ps with the first arrival)
     - ``tests/test_timer_post.py::test_line_that_dips_counts_from_its_last_return``
   * - F3
     - a start-up wave cut at 1.5 us and a ramp cut at 10.385 us gave
       ``startup_us = 0.95`` with exit 0; the timer's waves were not held to the
       deck's end either
     - high
     - each deck writes its stop times beside its waves (``bias_stop.txt``,
       ``timer_stop.txt``) and both post scripts refuse a wave that stops short of
       them
     - ``tests/test_bias_post.py::test_waves_short_of_the_stop_time_fail``,
       ``::test_missing_or_garbled_stop_times_fail``;
       ``tests/test_timer_post.py::test_script_refuses_waves_short_of_the_stop_time``,
       ``::test_script_fails_on_a_missing_or_garbled_stop_time``
   * - F4
     - outputs at 1 uA from t = 0 gave ``startup_us = 0``, and EN's threshold moved
       to 0.9 VDD passed every test
     - high
     - every output must be under 0.1 uA when EN crosses VDD/2, else the sample
       reads 10000 us; a slow EN edge (2 us) tells VDD/2 from 0.9 VDD
     - ``tests/test_bias_post.py::test_outputs_already_on_when_en_rises_fail``,
       ``::test_floor_when_en_crosses_half_the_supply``,
       ``::test_slow_en_edge_is_timed_from_half_the_supply``
   * - F5
     - with seed 24001, bias sample 240010006 at ss stopped at the supply sweep's
       3.15 V step with ``out of range for ^`` in the res_xhigh_po body (ff sample
       240010199 likewise), so every bias row read "not measured"; sample 240010136
       settled silently on a solution with R1's chain at -1300 V and read a supply
       change of 115.83 %
     - high
     - the model's body resistance folds to zero at about 237 V a bar, and any Newton
       step of the dc sweep can throw the chain past it; the supply change is now read
       from 13 steps of VDD (3.0 to 3.6 V by 50 mV, each settled 2.5 us) in a transient
       from 0 V, run last so that the other analyses start as before. Design and limits
       unchanged
     - ``tests/test_bias_line.py`` (six ss samples of seed 24001, failing on the sweep);
       ``signoff sim signoff/grotile_periphery.toml bias --corner ss`` and ``--corner
       ff --samples 200 --seed 24001``: no run lost (one each before), every other
       figure unchanged (commit 088f4c2)
   * - F6
     - on the extracted 16x16 the pattern benches swung the bitlines from -0.39 V to
       3.59 V (tt) with PRE_N and wordline ramps of 100 ps, faster than a drawn 3.3 V
       driver gives on the tile's lines; the timer's own PRE_N rise left every line
       0.20 to 0.25 V above VDD; no page stated either excursion or its effect
     - low
     - PRE_N and the wordlines take ramps with the 10-90 % times of drawn drivers at ff
       (the timer's 16 / 8 um inverter, an 8 / 4 um wordline inverter; ``t_pre_fall``
       304, ``t_pre_rise`` 324, ``t_wl_rise`` 332, ``t_wl_fall`` 320 ps) in the
       pattern, neighbour, bitline and tile benches; the 16x16's datasheet states the
       levels (3.53 V; -0.16 V, and -0.27 V with 16 wordlines falling together; the
       timer's 3.545 V) and their effect (19 pA into the n-well at +245 mV; an
       unselected cell's node moves 1.6 mV at most); every re-run row holds
     - ``tests/test_pattern_post.py::test_extremes_either_line``,
       ``::test_disturbance_counts_only_while_the_line_is_below_0_v``,
       ``::test_generator_refuses_a_sense_on_an_edge``;
       ``tests/test_liberty.py::test_between_grid_slews_is_straight``; the probe runs
       named in the 16x16's datasheet (``driver_edges.toml``, ``cell_disturb.sh``,
       ``line_junctions.toml``, commits 09dc05f and 0858ea4)
   * - F7
     - the lock changed: the periphery's limits hold the sense amplifier's and the sense
       timer's rows, and the 5 V variant has its own limits; the crossings rows typed out
       from the old limits no longer matched them
     - medium
     - the lock copied in; each sense and read row listed in ``signoff/pending`` as not
       built yet (``read_access_goal`` is a stretch row, which fails nothing, so it has
       no row); ``todo:later:five_volt`` kept; the crossings rows typed out again
     - ``signoff lock``; ``tests/test_crossings_report.py`` (the rows' check)
   * - F8
     - found while mending F5: the bias bench's standby operating point has more than
       one solution; with only the analysis before it changed, it read 150 pA instead of
       35 pA at tt (both converged, differing mainly in SU and in microvolts on ENB and PG)
     - medium
     - none yet: both readings hold bias_standby (1 nA); the supply steps run last, so the
       standby point starts as before and its figure is unchanged. Open: an operating
       point that starts from a stated state, not from whatever ran before
     - a probe run while mending F5, not committed as a test; open, and named in the
       closing note of this review's landing

Twelfth review: the latch sense amplifier
-----------------------------------------

Cases E2 and E3 are the shared design-review page's fifth round; the others were found
while drawing and running the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E2
     - a DOUT that follows the latch resets while SAE is low, so a read of the value it
       already shows gives no access time and standby cannot hold either value
     - high
     - an output latch (XA, XB and a weak pair) sets DOUT on the decision and holds it
       while SAE is low; every measured firing follows a firing of its complement, and
       a read that leaves DOUT on its old rail prints failing values
     - bench ``sense`` (five corners, 40 samples; commit 098cc74);
       ``tests/test_sense_post.py::test_a_wrong_read_fails_the_sample``
   * - E3
     - a standby current taken from VDD alone misses the tail's leakage, which flows
       from the bitlines through the pass devices
     - high
     - ``sense.standby_na`` is the current out of VSS with both lines on their own
       sources; MPT holds T at VDD, so the tail now leaks from VDD; the off devices'
       sum checks it
     - ``tests/test_sense_hand.py::test_standby_against_the_off_devices``; sense_standby
       at five corners (115.3 pA at ff, mean + 3 sigma)
   * - G1
     - the first drawing's output latch reset only through its weak hold pfet: after a
       read of 1 a read of 0 moved DOUT 3.4 to 5.3 ns after SAE
     - high
     - second inverters, footed on T so that they leak nothing while SAE is low, drive
       MPS and MPR, so each read pulls XA and XB both ways; DOUT now follows SAE by
       0.75 to 0.88 ns either way
     - bench ``sense`` (decision time); ``benches/probes/sense_read.py``
   * - G2
     - on the extracted cell the offset sat at +17 mV (3 mV on the schematic): SAE
       coupled 0.1 fF more into SB than into S, and T 0.05 fF more into S
     - high
     - S and SB wired as mirror images with one crossing on the centre line, shielded
       from SAE and T; every moving net couples into both within 0.01 fF; the nominal
       offset is now 0.5 mV
     - ``benches/probes/sense_coupling.py`` and ``tests/test_sense_coupling.py``; bench
       ``sense``
   * - G3
     - the standby figure read 190 pA at ff, of which about 90 pA was ngspice's default
       gmin of 1e-12 S across every reverse-biased junction
     - medium
     - the bench solves its standby points with gmin at 1e-15 S, as the cell bench does;
       the figure is 103 pA nominal at ff
     - ``tests/test_sense_hand.py::test_standby_against_the_off_devices`` (the devices
       alone, same gmin)
   * - G4
     - the bench joined the lines to their sources through ideal switches; the
       half-width fault's run stopped at ss with "timestep too small"
     - medium
     - a conductance that follows PRE smoothly, 10 mS to 1e-15 S
     - the faults' runs in ``signoff run`` (periphery configuration)
   * - G5
     - a complement firing of 100 mV could not set DOUT in an amplifier whose offset is
       larger, so the half-width fault's run was refused rather than failing its figure
     - medium
     - the complement firing has 1 V between the lines; the search reports an offset
       outside plus and minus 128 mV as 10000 mV of its sign
     - ``tests/test_sense_post.py::test_offset_beyond_the_search_fails_the_sample``;
       fault ``sense_input_half``
   * - G6
     - with 1.5 ns between the complement's firing and the measured one the nominal
       offset moves to 6.5 mV at ss: the latch nodes recover towards their lines slowly
     - medium
     - the bench leaves 2 ns (offset 0.5 mV); the read cycle of the next step must do the
       same or carry the memory in its offset budget (open, next step)
     - ``signoff sim ... sense --corner tt,ss,ff --samples 0`` at 1.5 and 2 ns (sense page)
   * - G7
     - the decision from 100 mV takes 0.75 to 0.88 ns on the extracted cell, so a read
       from the wordline to DOUT within 0.8 ns (read_access) is out of reach as drawn
     - medium
     - open for the next step, which builds the read: the output path (the set and reset
       stage into XB, about 250 ps, and MPO and MNO into 20 fF) and the floorplan's
       wiring (about 0.18 ns) are where time can be won
     - bench ``sense`` (decision_ps); ``benches/probes/sense_read.py``
   * - G8
     - the datasheet script looked up signoff's table by a row's text alone; the two
       offset rows share theirs, so sense_offset_high showed sense_offset_low's judged
       value
     - low
     - the table is read by text and limit, and a repeated pair is refused
     - ``tests/test_datasheet.py::test_two_rows_of_one_text_keep_their_own_status``
   * - G9
     - at the kit's skew corner sf the standby current read 200.9 pA at mean + 3 sigma
       (``signoff sim signoff/skew_periphery.toml sense --corner sf,fs --samples 40``),
       over the 200 pA limit; a hold nfet at L = 1 um leaked 24.5 pA there
     - medium
     - the hold nfets MNXA and MNXB at L = 1.3 um (14.7 pA each at sf), the longest the
       hold row allows in the column's width; the rows at sf and fs are held by own rows
       of ``signoff/skew_periphery.toml``, run outside CI
     - the sf and fs run named in the sense amplifier page

Thirteenth review: the Verilog's start-up, the timer's time step, the documents
-------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - H1
     - an input changed at time 0 left the Verilog's update count X in Icarus; every read was X
     - low
     - an unknown count restarts at 1
     - ``tests/test_verilog.py::test_inputs_changed_at_the_first_instant``
   * - H2
     - at a 50 ps step the timer benches missed the lines' stall at the level; slack read up to half high
     - medium
     - maximum step 5 ps; figures restated from the periphery run
     - ``tests/test_timer_step.py``
   * - H3
     - pages claimed a 0.5 ns REQ low time, reference currents with R1's coefficient, amplifier standby on floating lines
     - medium
     - statements narrowed to what the runs hold
     - the timer, bias and sense pages
