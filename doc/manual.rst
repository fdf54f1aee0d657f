evenswitch reference manual
===========================

Design
------

evenswitch characterises sky130_fd_sc_hd cells at one corner of the sky130A PDK. Every timing arc is simulated in ngspice at a few points of the kit's index grid, and the measurements are fitted with a logical-effort model that has an input-slew term and an exact residual surface. The model is then tabulated into NLDM delay and transition tables, which are written as a late Liberty file for each cell. Data moves in one direction through the stages below, and every stage writes its result under build/.

.. list-table::
   :header-rows: 1
   :widths: 12 22 33 33

   * - stage
     - modules
     - reads
     - writes
   * - kit
     - kit.rs
     - the corner's shipped Liberty and the combined model file
     - corner record and the index grid of each cell
   * - cells
     - cells.rs
     - the kit's SPICE netlist and LEF
     - cell record
   * - decks
     - decks.rs
     - templates/\*.sp, corner and cell records
     - ngspice decks
   * - runs
     - runs.rs
     - decks
     - measurements, cached by deck hash
   * - fit
     - fit.rs, residual.rs, model.rs, flow.rs
     - measurements
     - process constants and arc models
   * - tables
     - tables.rs
     - arc models
     - tables on the kit grid with inserted index points
   * - liberty
     - liberty.rs
     - tables, cell and corner records, signoff/pending
     - late Liberty
   * - validate
     - validate.rs, pending.rs
     - arc models, direct runs at unseen points, signoff/pending, written libraries
     - validation report and the gate verdict

The kit stage reads the header of the corner's shipped Liberty file (sky130_fd_sc_hd__tt_025C_1v80.lib for tt) with the liberty-db crate. It takes the operating and nominal conditions, the delay and slew thresholds, slew_derate_from_library, the units and the voltage maps, and it fails when a header attribute it uses is not written in the file. The index grid of a cell is the index_1 and index_2 of its own delay and transition tables, which must all share one grid. No table value of the kit is read. The section of libs.tech/combined/sky130.lib.spice named after the corner is expanded into its .param and .include lines, and every deck carries these lines in place of a .lib line to avoid parsing the whole combined file in each run. Only the tt corner is known, and any other corner name is an error.

The cells stage takes the cell's subcircuit from the kit netlist. It classifies the ports, builds the truth table by switch-level evaluation of the transistors, and writes the function as a sum of prime implicants. An arc is a related pin with one timing sense, and it holds every side state that sensitises it, that is every assignment of the other inputs under which the related pin switches the output with that sense. Input pairs are classified as series or parallel from the truth table, for each side state and output edge. The area is read from the SIZE of the cell's LEF macro.

Decks are rendered from the templates with minijinja, and an undefined template variable is an error. The input is a linear ramp whose full swing lasts slew / (upper − lower slew threshold fraction) × slew_derate_from_library, so its time between the slew thresholds equals the table slew. Each output edge gets a window of the ramp time plus 200 ps plus 50 ps per fF of load, which covers the weakest hd drive. The largest time step is 1/400 of the window, and ngspice's own step control resolves the edges inside it. An earlier cap set by the ramp, 0.5 ps at the fastest slew, made one inv_8 deck at 1035 fF take 25.7 s against 1.36 s with a 20 ps cap, while its measures moved by 0.12% at most. Every transient uses method=gear with reltol=1e-4 and itl4=200.

The runs stage hands decks to a pool of -j workers. Each worker runs one ngspice process at a time with one thread (OMP_NUM_THREADS=1 and set num_threads=1) in a run folder of its own. Starting ngspice and reading the sky130 model files costs about 0.5 core-s, while one transient of nand3_2 costs about 0.13 (Core time), so the points of one arc and side state are carried by batches. A batch is one arc.sp deck whose .control block steps through its points in order. Every point sets all of its own stimulus, the related pin's pwl through alter @vin[pwl] and the load through alter, before its transient, because the input's return edge and the window follow the point's load and slew. Its measures are printed after the line evenswitch point K with the point's index K as a suffix of each name, and the block ends with quit.

The uncached points of one call are cut into batches, and points of different arcs, side states, subcircuits or model files never share one. Each group is cut into chunks of near-equal size. The chunk size is tried at ceil(points / (r · workers)) for r from 1 to 4, never above 49, the count of a full 7 by 7 table, and the size whose estimated finish is earliest is kept, the larger on a tie. The estimate hands the batches out longest first to the least loaded worker and counts a start as four transients. Three probe groups of 42 points on two workers thus run as six batches of 21, where whole groups would leave one worker with twice the work of the other. pincap.sp and vm.sp decks run alone, one process each.

The cache key of a point is the SHA-256 of its own one-point deck text (the arc.sp rendering with that point alone), the subcircuit, the path and content hash of every included model file and the ngspice version line. A batch is only a carrier, so a point measured in a batch is a hit for a later request of that point alone, and the other way round. The batch log is read in order. The points must appear in order, each point's measures must carry its own index and all four must be present, and any ngspice error, failed measure or aborted transient inside a point fails the whole batch. The error names the batch, the point and the folder that holds the deck and its log. No value is substituted for a failed run, and nothing is retried.

The tables stage evaluates the late model of each arc and output edge, the pointwise greatest over its side states, on the cell's kit grid. At the geometric mean of every interval it compares bilinear interpolation with the model on every grid line, and it inserts that point where the two differ by more than 1% of the bound. The slew axis is refined first and then the load axis, until neither grows. An axis may hold at most 256 points.

The liberty stage writes one file per cell with the library name evenswitch_CORNER. The header holds the kit's units, thresholds, nominal and operating conditions and voltage maps as read, and one lu_table_template del_1_ROWS_COLUMNS for each table size. The cell holds its area, the pg_pin groups, input pins with capacitance, rise_capacitance and fall_capacitance, and the output pin with its function. There is one timing group per arc with related_pin, timing_sense, timing_type combinational, cell_rise, cell_fall, rise_transition and fall_transition. Power and leakage are not written in this release.

Commands and options
--------------------

The tool is run from the repository root, because templates/ and signoff/pending are read from the working folder. PDK_ROOT must name the folder that holds sky130A.

::

   evenswitch characterise|validate|run [--corner tt] [--cells inv_8,nand3_2] [-j N] [--build build]
   evenswitch bench [-j N] [--build build]

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - command or option
     - effect
   * - characterise
     - Measures the process constants and every arc of the cells, refines, fits, writes the model files and writes the late Liberty without judging it.
   * - validate
     - Runs ngspice at the unseen points of every cell, writes the validation report and applies the gate. It reads the model files, cell records and libraries of an earlier characterise in the same build folder.
   * - run
     - Characterises, validates, writes the late Liberty and applies the gate. The report is written before the tables, so a model that cannot be tabulated has already been measured.
   * - bench
     - Characterises and validates the built-in default twice from empty caches, in build/bench/single with one ngspice process a point and in build/bench/batch with batches. It prints the points, ngspice processes, core seconds and wall seconds of each half and the ratio of their core seconds, and it fails unless both halves measured the same points to within 1e-6 relative. No library is written and no gate is applied.
   * - --corner NAME
     - Corner to characterise (tt).
   * - --cells LIST
     - Comma-separated cell names without the sky130_fd_sc_hd\_\_ prefix (inv_8,nand3_2).
   * - -j N
     - Number of ngspice workers, at least 1 (the number of cores).
   * - --build DIR
     - Output folder, relative to the repository root (build).

A command line that cannot be read (an unknown option, a missing value, -j 0 or an empty cell list) is an error with exit code 2, and a failure of the command itself is an error with exit code 1.

The characterise and run commands print the number of simulations behind each late table. That count holds the training and probe transients of every side state the table covers, and one pin capacitance run and one DC sweep per arc and side state come on top of it.

Files written
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - path under build/
     - content
   * - kit/CORNER.toml
     - Corner record with conditions, thresholds in percent, units, voltage maps and the expanded model lines.
   * - cells/CELL.toml
     - Cell record with ports, pg pins, truth table, function, arcs and their side states, input pairs, area and the subcircuit text.
   * - model/CORNER/process.toml
     - tau_ps, p_inv, s0_ps, inv_cin_ff and fo4_transition_ps from inv_1.
   * - model/CORNER/CELL.toml
     - Arc model of every arc and side state, with the grid, pin capacitances, V_M, run count, g, p, both slew terms, the transition line and the residual nodes.
   * - lib/late/CORNER/sky130_fd_sc_hd\_\_CELL.lib
     - Late Liberty of one cell. It is absent when every arc edge of the cell is listed in signoff/pending.
   * - report/CORNER/validation.txt
     - Worst error of every arc and output edge over its unseen points, as a multiple of the bound, with the point, table and values where it occurs.
   * - cache/
     - One KEY.toml of measurements for each simulated point, keyed by its one-point deck.
   * - runs/
     - A folder for each runner with one folder per worker, which holds the last deck or batch, subcircuit, .spiceinit and ngspice log that the worker ran. A worker stops at a failed run, so that run's deck and log stay.

The signoff command writes its own report under build/signoff/.

Deck templates
--------------

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - template
     - measures
     - run for
   * - arc.sp
     - cell_rise, cell_fall, rise_transition and fall_transition of each point of a batch. The related pin rises and then falls in one transient, so both output edges come from one run. Delay is taken from the input threshold to the output threshold and transition between the slew thresholds.
     - every training, probe and validation point of an arc and side state, and the inv_1 runs
   * - pincap.sp
     - charge_rise and charge_fall, the integral of the related pin's source current over each edge. Each charge divided by V_DD gives the rise or fall capacitance of the pin.
     - each input once, at its first arc's first side state and the middle grid slew and load, and inv_1 once
   * - vm.sp
     - vm, the input voltage at which the output crosses the output delay threshold, from a DC sweep of the related pin in steps of V_DD/1800.
     - every arc and side state

Measured transitions are divided by slew_derate_from_library before they are fitted or compared.

Model
-----

Process constants
~~~~~~~~~~~~~~~~~

The unit inverter sky130_fd_sc_hd__inv_1 sets τ and p_inv. Its input capacitance C_in is the mean of its rise and fall capacitance. The reference slew s0 is the kit slew nearest the output transition of inv_1 driving 4·C_in, averaged over rise and fall. The search starts at the middle slew and moves to the nearest index until that index no longer changes. inv_1 is then run at s0 at the lightest, middle and heaviest load. The least-squares line of its mean delay against h = C_load / C_in has the slope τ and the intercept τ·p_inv.

Arc model
~~~~~~~~~

Every arc, side state and output edge has a model of its own. In the equations below s is the input slew, C the load and h = C / C_in, where C_in is the mean of the related pin's rise and fall capacitance.

::

   d(s, C) = τ(g·h + p) + S_d(s, C) − S_d(s0, C) + R_d(s, C)
   t(s, C) = t0 + t1·C + S_t(s, C) − S_t(s0, C) + R_t(s, C)
   S(s, C) = s·[m∞ + (m0 − m∞) / (1 + (s / (ta + tb·C))^q)]

g and p come from the least-squares line of delay against h through the measured points at s0, whose slope is τ·g and intercept τ·p. The transition line t0 + t1·C is fitted through the same points. Both slew terms vanish at s0, so each line stays as measured there.

The delay slew term is the closed form S with its large-slew slope m∞ held. At large slew the output switches as the input passes V_M, which gives

::

   m∞ = ±(V_M / V_DD − input delay threshold fraction) · slew_derate / (upper − lower slew threshold fraction)

with the plus sign for a rising input and the minus sign for a falling one. The input edge is the one that gives the output edge under the arc's sense. m0, ta, tb and q are fitted to the delay shifts from the s0 line at the points off s0.

The transition slew term has the same closed form with m0 held at zero, because a step input gives the intrinsic output edge, so the small-slew slope is zero. m∞, ta, tb and q are fitted to the transition shifts. In both fits the linear unknowns are solved by least squares weighted by the inverse bound, and ta, tb and q by a Nelder-Mead search from a grid of starting points, with q kept between 0.3 and 4.

The residuals R_d and R_t are thin-plate surfaces through the residual of the closed form at every measured point, training and probes alike. Slew and load are mapped onto [0, 1] over the kit grid by one of two scales, log (u = ln(s / s_min) / ln(s_max / s_min)) or square root (u = (√s − √s_min) / (√s_max − √s_min)), with v defined the same way for the load, and

::

   R(u, v) = Σ w_i · r_i² · ln r_i + a0 + a1·u + a2·v

where r_i is the distance from (u, v) to measured point i. The surface interpolates exactly, so the model reproduces every run it was fitted on. The scale is chosen for each edge and for delay and transition apart, as the one with the lesser worst leave-one-out error over the measured points alone. The square-root scale was added as a candidate after the log scale alone missed on run 'evenswitch run, tt, 2026-12-19' (worst 1.45 times the bound at 49 runs a table); validation points take no part in the choice. Fewer than three points, two coincident points or collinear points are an error. The model file stores the residual nodes, and the surface is solved again when the file is read.

Training set
~~~~~~~~~~~~

Every arc and side state starts from seven runs on the kit grid. The middle load is the fourth of the seven index points.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - slew
     - loads
   * - s0
     - lightest, middle and heaviest
   * - slowest
     - lightest, middle and heaviest
   * - fastest
     - lightest

Refinement
~~~~~~~~~~

Probes are then added to every arc and side state. The candidates are the kit grid points and the points halfway between its lines in log measure, on both axes. A candidate that was already measured, or that is a validation point, is never taken. The points of the slowest row halfway between its loads come first, because a slow input into a light load is where the form is weakest. After them each probe is the candidate farthest from every point taken so far in normalised log coordinates. The order depends on positions alone, so every probe of a cell is chosen before its runs, and all of them run in one batch.

The slowest-row rule was adopted after a second review found that the farthest-point order alone left 11 of the 26 arc edges of nor2_4, a21oi_1, o22ai_2 and mux2i_1 above the bound at 49 runs a table (worst 1.61 times), all at the slowest slew and a light load. The review's trial of the rule on the six cells passed every arc edge at tt (worst 0.98 times). That trial was made after seeing the misses, so it is not an independent result, and the four cells are characterised here only when they are built.

Refinement of an arc and side state runs to 49 runs, the count of a full 7 by 7 table, or until no candidate is left. No early stop is made, because on run 'evenswitch run, tt, 2026-12-19' the stops below, which judged each probe against the model fitted before it, ended while unseen points still missed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - stop rule
     - runs a table
     - worst validation error, times the bound
   * - two probes in a row, log residual
     - 10 to 17
     - 1.8 to 6.9
   * - four in a row, log or square-root residual
     - 22 to 24
     - 0.72 to 1.46
   * - eight in a row, log or square-root residual
     - 28 to 41
     - 0.71 to 1.45
   * - none, to 49 runs, log or square-root residual
     - 49
     - 0.38 to 0.92
   * - none, to 49 runs, slowest row first
     - 49
     - 0.32 to 0.98

So this release costs as many transients a table as direct characterisation at the kit's points. Its runs lie on the grid and between its lines, and the written tables carry inserted points between them.

Validation
----------

The validation points of each arc and side state are chosen before any training run is read.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - set
     - points
   * - slowest row and lightest column
     - every point of the slowest slew row and the lightest load column that is not a training point, for every cell
   * - whole grid
     - every grid point that is not a training point, for nand3_2 only
   * - off-grid
     - three points drawn log-uniformly inside the grid with a fixed seed for each arc and side state, each more than 5% in log from every index line

On a 7 by 7 grid this gives 11 points per side state for inv_8 and 45 for nand3_2. Each point gets a direct arc.sp run, and each side state is compared with its own model. The bound at a point is the larger of 5% of the ngspice value and 2 ps, for delay and for transition alike. An arc edge passes when its worst error over all its side states, points, delays and transitions is at most the bound.

The model itself is judged. The written table follows it within 1% of the bound by index insertion, which is tested at the geometric mean of every interval.

Leave-out rule
~~~~~~~~~~~~~~

The tool leaves out of the library only the arc edges that stand in the committed signoff/pending as rows arc:CORNER/CELL/PIN/SENSE/EDGE (for example arc:tt/nand3_2/A/negative_unate/rise). No build writes to that list. After validation the gate reads every written library back and fails the run when any of the following holds:

* an arc edge misses the bound and is not listed,
* a listed arc edge passes,
* an arc row names no arc of a validated cell at that corner,
* an arc edge is written in the library and listed, or absent from the library and not listed,
* a library is missing while some arc edge of the cell is not listed,
* a cell without a library has no row late:liberty:sky130_fd_sc_hd__CELL/CORNER/present, or a cell with a library has one.

A cell with every arc edge listed therefore gets no library and stands in the list with that late:liberty row.

Pending list
~~~~~~~~~~~~

signoff/pending holds one row a line, a key followed by a reason of at least three words. Blank lines and lines starting with # are skipped. A key without a colon, a missing reason or a key listed twice is an error. Rows with the late: prefix are items of the signoff configuration signoff/late.toml, and signoff reports a failure under such a row as open. The other kinds are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - key
     - open item
   * - late:CHECK:ITEM
     - An item of a signoff check that fails on the late libraries, such as a library that is not written.
   * - arc:CORNER/CELL/PIN/SENSE/EDGE
     - An arc edge that misses validation, with its measured error. It is left out of the library.
   * - spec:AREA/ITEM
     - A part of the specification that is not built yet.
   * - review:case-N/ITEM
     - A design review fix that is not built yet.
   * - test:NAME
     - A test that misses and stays in as a listed miss. The test fails when it misses without its row, or passes while listed.

Units
-----

Inside the program every time is in seconds, every capacitance in farads and every voltage in volts. The model and process files carry a unit suffix on each key that has a unit (tau_ps, s0_ps, cin_ff, vm_v, slews_ps, loads_ff, ta_ps, tb_ps_per_ff, transition_slope_ps_per_ff), and g, p, p_inv, m∞, m0 and q have none. The corner record keeps thresholds in percent and the kit's unit strings with their values in seconds and farads. Liberty files are written in the kit's units (1ns and 1pf at tt), and the writer fails when a unit string disagrees with the scale applied to the tables.

Results
-------

The figures below are from run 'evenswitch run, tt, 2026-12-19' on the built-in default with the slowest-row probe order, with `signoff run signoff/late.toml` after it. build/report/tt/validation.txt holds the same table after each run. Run 'evenswitch bench -j 2 at 2457794, tt, 2026-12-20' printed the same table to the second decimal in both of its halves, with one process a point and with batches.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - arc and output edge
     - unseen points
     - runs a table
     - worst error, times the bound
   * - inv_8 A rise
     - 11
     - 49
     - 0.39
   * - inv_8 A fall
     - 11
     - 49
     - 0.46
   * - nand3_2 A rise
     - 45
     - 49
     - 0.90
   * - nand3_2 A fall
     - 45
     - 49
     - 0.48
   * - nand3_2 B rise
     - 45
     - 49
     - 0.96
   * - nand3_2 B fall
     - 45
     - 49
     - 0.32
   * - nand3_2 C rise
     - 45
     - 49
     - 0.98
   * - nand3_2 C fall
     - 45
     - 49
     - 0.32

The process constants from inv_1 were τ = 10.90 ps and p_inv = 2.48, with s0 = 53.13 ps (inv_1's fan-out-of-four transition was 65.6 ps). signoff's kit median error over the written tables was 8.2%, and its last line was SIGNOFF PASS. The worst errors of nand3_2's rising edges lie within 5% of the bound, at 650.7 ps and 32.3 fF, so a small change of the method can move them across it.

Core time
~~~~~~~~~

Run 'evenswitch bench -j 2 at 2457794, tt, 2026-12-20' characterised and validated the built-in default twice from empty caches on two cores (taskset -c 0,1). Core seconds are the user and system time of the ngspice processes.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14

   * - mode
     - points
     - processes
     - core s
     - wall s
   * - one process a point
     - 356
     - 356
     - 224.5
     - 128.2
   * - batches
     - 356
     - 34
     - 68.6
     - 50.4

Batches cut the ngspice core time by a factor of 3.27, and all 356 points gave the same measures in both halves. The ratio is bounded by the transient itself. Timed alone, a nand3_2 deck with no point took 0.47 core-s, and the last four batch decks of an earlier bench run, run again alone with 42 to 45 nand3_2 points each, took 0.13 to 0.15 core-s a point at about 1,080 time points a point, most of them set by the step cap of 1/400 of the window. Even one process for every point could therefore not pass about (0.47 + 0.13) / 0.13, or 4.6.
