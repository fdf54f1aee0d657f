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
     - fit.rs, residual.rs, model.rs, points.rs, flow.rs
     - measurements, tests/cases/validation/fixed.toml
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
     - validate.rs, points.rs, pending.rs
     - arc models, late tables, direct runs at unseen points, fixed cases, signoff/pending, written libraries
     - validation report, per-point table and the gate verdict

config.rs holds the configuration and the arc names and keys that every stage uses, and points.rs the lattice, probe order, validation points and fixed cases. Each stage imports only stages above it in this table.

The kit stage reads the header of the corner's shipped Liberty file (sky130_fd_sc_hd__tt_025C_1v80.lib for tt) with the liberty-db crate. It takes the operating and nominal conditions, the delay and slew thresholds, slew_derate_from_library, the units and the voltage maps, and it fails when a header attribute it uses is not written in the file. The index grid of a cell is the index_1 and index_2 of its own delay and transition tables, which must all share one grid. No table value of the kit is read. The section of libs.tech/combined/sky130.lib.spice named after the corner is expanded into its .param and .include lines, and every deck carries these lines in place of a .lib line to avoid parsing the whole combined file in each run. Only the tt corner is known, and any other corner name is an error.

The cells stage takes the cell's subcircuit from the kit netlist. It classifies the ports, builds the truth table by switch-level evaluation of the transistors, and writes the function as a sum of prime implicants. An arc is a related pin with one timing sense, and it holds every side state that sensitises it, that is every assignment of the other inputs under which the related pin switches the output with that sense. Input pairs are classified as series or parallel from the truth table, for each side state and output edge. The area is read from the SIZE of the cell's LEF macro.

Decks are rendered from the templates with minijinja, and an undefined template variable is an error. The input is a linear ramp whose full swing lasts slew / (upper − lower slew threshold fraction) × slew_derate_from_library, so its time between the slew thresholds equals the table slew. Each output edge gets a window of the ramp time plus 200 ps plus 50 ps per fF of load, which covers the weakest hd drive. The largest time step is 1/2000 of the window. ngspice holds its step at this cap through the output edge, so the cap sets the error of the slow edges at heavy loads. One-point decks of arc.sp at the five fixed cases and at inv_8 650.7 ps and 1035 fF were run with the largest step varied (run 'deck step comparison at the fixed cases, 2026-12-20'):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - largest step
     - worst measure against a 2 ps step
     - at
     - core-s, one-point deck
   * - window/400
     - +2.32%
     - inv_8 fall_transition, 650.7 ps, 1035 fF
     - about 0.63
   * - window/1000
     - +0.51%
     - inv_8 fall_transition, 432.5 ps, 462.5 fF
     - about 0.85
   * - window/2000
     - +0.16%
     - inv_8 fall_transition, 650.7 ps, 1035 fF
     - about 1.1
   * - 2 ps
     - reference
     -
     - 0.95 to 7.2

The 2 ps and 0.5 ps steps agreed to 0.03%. At nand3_2 32 fF and inv_8 0.5 fF every step agreed to 0.15%, and tighter reltol (1e-5 or 1e-6) at window/400 still left up to +1.1%. An earlier cap set by the ramp, 0.5 ps at the fastest slew, made one inv_8 deck at 1035 fF take 25.7 s. Every transient uses method=gear with reltol=1e-4 and itl4=200.

The runs stage hands decks to a pool of -j workers. Each worker runs one ngspice process at a time with one thread (OMP_NUM_THREADS=1 and set num_threads=1) in a run folder of its own. Starting ngspice and reading the sky130 model files costs about 0.5 core-s, while one transient of nand3_2 costs about 0.13 (Core time), so the points of one arc and side state are carried by batches. A batch is one arc.sp deck whose .control block steps through its points in order. Every point sets all of its own stimulus, the related pin's pwl through alter @vin[pwl] and the load through alter, before its transient, because the input's return edge and the window follow the point's load and slew. Its measures are printed after the line evenswitch point K with the point's index K as a suffix of each name, and the block ends with quit.

The uncached points of one call are cut into batches, and points of different arcs, side states, subcircuits or model files never share one. Each group is cut into chunks of near-equal size. The chunk size is tried at ceil(points / (r · workers)) for r from 1 to 4, never above 49, the count of a full 7 by 7 table, and the size whose estimated finish is earliest is kept, the larger on a tie. The estimate hands the batches out longest first to the least loaded worker and counts a start as four transients. Three probe groups of 42 points on two workers thus run as six batches of 21, where whole groups would leave one worker with twice the work of the other. pincap.sp and vm.sp decks run alone, one process each.

The cache key of a point is the SHA-256 of its own one-point deck text (the arc.sp rendering with that point alone), the subcircuit, the path and content hash of every included model file and the ngspice version line. A batch is only a carrier, so a point measured in a batch is a hit for a later request of that point alone, and the other way round. The batch log is read in order. The points must appear in order, each point's measures must carry its own index and all four must be present, and any ngspice error, failed measure or aborted transient inside a point fails the whole batch. The error names the batch, the point and the folder that holds the deck and its log. No value is substituted for a failed run, and nothing is retried.

The tables stage evaluates the late model of each arc and output edge, the pointwise greatest over its side states, on the cell's kit grid. At the geometric mean of every interval it compares bilinear interpolation with the model on every grid line, and it inserts that point where the two differ by more than a share of the bound, 0.1 unless --insertion sets another. The slew axis is refined first and then the load axis, until neither grows. An axis may hold at most 256 points. With --shared-index every table of a cell gets one index pair, and an interval is split when any of its tables needs it. The share was set from measurement (Index insertion).

The liberty stage writes one file per cell with the library name evenswitch_CORNER_CELL (for example evenswitch_tt_nand3_2), so OpenSTA can read the libraries of several cells together. The header holds the kit's units, thresholds, nominal and operating conditions and voltage maps as read, and one lu_table_template del_1_ROWS_COLUMNS for each table size. The cell holds its area, the pg_pin groups, input pins with capacitance, rise_capacitance and fall_capacitance, and the output pin with its function. There is one timing group per arc with related_pin, timing_sense, timing_type combinational, cell_rise, cell_fall, rise_transition and fall_transition. Power and leakage are not written in this release.

Commands and options
--------------------

The tool is run from the repository root, because templates/ and signoff/pending are read from the working folder. PDK_ROOT must name the folder that holds sky130A.

::

   evenswitch characterise|validate|run [--corner tt] [--cells inv_8,nand3_2] [--insertion 0.1] [--shared-index] [-j N] [--build build]
   evenswitch bench [-j N] [--build build]

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - command or option
     - effect
   * - characterise
     - Measures the process constants and every arc of the cells, refines, fits, writes the model files and writes the late Liberty without judging it.
   * - validate
     - Runs ngspice at the unseen points of every cell, judges the late tables and the models, writes the validation report and applies the gate. It reads the model files, cell records and libraries of an earlier characterise in the same build folder, with the same --insertion and --shared-index.
   * - run
     - Characterises, validates, writes the late Liberty and applies the gate. The report is written before the libraries, so a miss is on record whatever the gate decides.
   * - bench
     - Characterises and validates the built-in default twice from empty caches, in build/bench/single with one ngspice process a point and in build/bench/batch with batches. It prints the points, ngspice processes, core seconds and wall seconds of each half and the ratio of their core seconds, and it fails unless both halves measured the same points to within 1e-6 relative. No library is written and no gate is applied.
   * - --corner NAME
     - Corner to characterise (tt).
   * - --cells LIST
     - Comma-separated cell names without the sky130_fd_sc_hd\_\_ prefix (inv_8,nand3_2).
   * - --insertion SHARE
     - Share of the bound above which an interval of a written table is split, more than 0 and less than 1 (0.1).
   * - --shared-index
     - One index pair for all tables of a cell (off).
   * - -j N
     - Number of ngspice workers, at least 1 (the number of cores).
   * - --build DIR
     - Output folder, relative to the repository root (build).

A command line that cannot be read (an unknown option, a missing value, -j 0, an insertion share outside (0, 1) or an empty cell list) is an error with exit code 2, and a failure of the command itself is an error with exit code 1.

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
     - Worst error of the written tables and of the model for every arc and output edge over its unseen points and the table-model figure, as multiples of the bound, with the point, table and values of the written worst, and a row for each fixed case.
   * - report/CORNER/validation_points.csv
     - One row for each arc edge, table and validation point: slew, load, the late ngspice value, the written value and both errors over the bound.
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

Probes are then added to every arc and side state. The candidates are the points of the lattice, the kit grid and the points halfway between its lines in log measure on both axes, 13 by 13 on a 7 by 7 grid. Every kit grid point outside the initial set and every fixed case of the arc is reserved for validation, and a reserved or already measured candidate is never taken, so the probes lie between the grid lines. The points of the slowest row halfway between its loads come first, because a slow input into a light load is where the form is weakest. After them each probe is the candidate farthest from every point taken so far in normalised log coordinates. The order depends on positions alone, so every probe of a cell is chosen before its runs, and all of them run in one batch.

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

Trials of the probe order and residual
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three variants were tried after the whole-lattice validation found the misses listed under Results. Each was run first on a study set of cells that the validation never sees (inv_2, inv_12, nand3_1 and nor2_2, 14 arc edges, every unseen lattice point and three off-grid points each) and then once on inv_8 and nand3_2. The figures are the model's worst error over the bound, from runs 'evenswitch run --cells inv_2,inv_12,nand3_1,nor2_2, tt, 2026-12-20' and 'evenswitch run, tt, 2026-12-20' made with each variant in the working tree. Only the first row was kept.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - variant, 49 runs a table
     - study set
     - inv_8 and nand3_2
   * - slowest row, then farthest point (kept)
     - 2 of 14 miss: inv_2 A rise 1.15, nand3_1 C rise 1.21
     - 2 of 8 miss: inv_8 A fall 1.27, nand3_2 A rise 1.04
   * - slowest row, the row between the two slowest grid slews, the lightest column, then farthest point
     - 1 of 14 misses: inv_12 A rise 1.20
     - 2 of 8 miss: inv_8 A rise 1.38, fall 1.06
   * - first row's order, with the transition residual taken as ln(measured / form) on the log scale
     - none of 14 misses, worst 0.95
     - 3 of 8 miss: inv_8 A fall 1.71, nand3_2 A rise 1.04, C rise 1.02

No variant held on both sets, and the ones chosen on the study set missed on inv_8 and nand3_2, so the landed order and additive residual stay, and the misses are listed. The validation set has thus been looked at for three variants, and its figures are not an independent test of the kept one. Every miss on either set is a transition at a slew of 122 ps or more, where the closed form leaves residuals of up to six times the bound for the surface to carry.

Validation
----------

Validation judges what is written. Every arc of every characterised cell is run in ngspice at the points below, on each of its side states, and its late tables are compared with the greatest measured value over the side states at each point. A table is read by bilinear interpolation of its index and values, as OpenSTA reads it (tested against OpenSTA's report_dcalc in tests/liberty_tools.rs). The model of each side state is compared with its own runs beside it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - set
     - points of each arc
   * - lattice
     - every point of the 13 by 13 lattice that no side state's fit took. The fit takes the seven initial points and 42 probes, so 120 remain, among them every kit grid point outside the initial set.
   * - off-grid
     - three points drawn log-uniformly inside the grid with a fixed seed for each arc, each more than 5% in log from every index line
   * - fixed cases
     - the rows of tests/cases/validation/fixed.toml for the arc that the lattice does not already hold

The stage reads the fit's points back from the residual nodes of the model file and fails when a validation point is one of them (within 1e-6 in log). The bound at a point is the larger of 5% of the ngspice value and 2 ps, for delay and for transition alike. An arc edge passes when the worst error of its written tables and the worst error of its models, over all points, side states, delays and transitions, are both at most the bound. The model is held to the bound as well because a coarse table can pass by chance where its model misses, as nand3_2 A rise did at a share of 0.2 (0.95 written against 1.04 for the model).

The gate reads every written table back from the library with liberty-db and fails when it differs from the judged table by more than 1e-6 relative.

Most lattice points are index points of the written tables or the points at which insertion compared them with the model, so the written error there is close to the model's. The report therefore also gives each arc edge's table-model figure, the greatest distance of its written tables from the late model at four log steps of every interval on both axes, cell interiors included, as a multiple of the bound. It needs no ngspice run, and an error of the written table anywhere is at most the model's error there plus this figure.

Fixed cases
~~~~~~~~~~~

tests/cases/validation/fixed.toml keeps points at which a review found the written tables of an earlier build above the bound, measured there with a 2 ps largest step. Each row gives cell (without the sky130_fd_sc_hd\_\_ prefix), pin, sense, table, slew_ps, load_ff, ngspice_ps from this project's own run and its source. For an arc with several side states ngspice_ps is the greatest over them. The fit never takes these points, and the report prints a row for each with the written value, the ngspice value, the value on record and the error over the bound, and names the cases of cells outside the run as not run. A fresh run that differs from the value on record by more than 1e-5 relative or 0.001 ps, whichever is larger, fails the gate, so a deck change is noticed and the record is updated with it.

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 12 12 12 12

   * - arc
     - table
     - slew ps
     - load fF
     - review ps
     - ngspice ps
     - written ps
   * - inv_8 A
     - fall_transition
     - 650.7
     - 548.0
     - 357.1
     - 357.61
     - 380.27
   * - inv_8 A
     - fall_transition
     - 432.5
     - 462.5
     - 277.1
     - 277.47
     - 290.08
   * - inv_8 A
     - rise_transition
     - 528.1
     - 153.5
     - 253.2
     - 253.20
     - 257.64
   * - nand3_2 A
     - rise_transition
     - 528.1
     - 32.33
     - 233.9
     - 233.95
     - 246.07
   * - inv_8 A
     - cell_fall
     - 988.0
     - 0.5
     - −44.6
     - −44.65
     - −44.10

Written values are from run 'evenswitch run -j 6, tt, 2026-12-20'. With the earlier step cap of window/400 the first two points measured 363.01 and 282.07 ps.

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

The figures below are from run 'evenswitch run -j 6, tt, 2026-12-20' on the built-in default, with `signoff run signoff/late.toml` after it. build/report/tt/validation.txt holds the same table after each run. Every table is built from 49 runs of each side state.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16 16

   * - arc and output edge
     - unseen points
     - written table, times the bound
     - model, times the bound
     - table-model, times the bound
     - library
   * - inv_8 A rise
     - 125
     - 0.73
     - 0.73
     - 0.16
     - written
   * - inv_8 A fall
     - 125
     - 1.27
     - 1.27
     - 0.14
     - left out
   * - nand3_2 A rise
     - 124
     - 1.04
     - 1.04
     - 0.16
     - left out
   * - nand3_2 A fall
     - 124
     - 0.52
     - 0.52
     - 0.15
     - written
   * - nand3_2 B rise
     - 123
     - 0.96
     - 0.96
     - 0.18
     - written
   * - nand3_2 B fall
     - 123
     - 0.33
     - 0.33
     - 0.15
     - written
   * - nand3_2 C rise
     - 123
     - 0.98
     - 0.98
     - 0.14
     - written
   * - nand3_2 C fall
     - 123
     - 0.33
     - 0.33
     - 0.14
     - written

Both misses are transitions at slow input slews and are fixed cases. They stand in signoff/pending with their errors and are left out of the libraries. The earlier build, judged on 11 points of inv_8 and 45 of nand3_2 with the window/400 step cap, gave 0.39 to 0.98 for the same eight arc edges.

The process constants from inv_1 were τ = 10.92 ps and p_inv = 2.47, with s0 = 53.13 ps (inv_1's fan-out-of-four transition was 65.6 ps). signoff's kit median error over the written tables was 8.9%, it noted the two arcs left out, and its last line was SIGNOFF PASS.

Index insertion
~~~~~~~~~~~~~~~

The share of the bound at which an interval is split was chosen on the study set of Trials of the probe order and residual, from runs 'evenswitch run --insertion SHARE [--shared-index] --cells inv_2,inv_12,nand3_1,nor2_2, tt, 2026-12-20' on one set of models. The table-model figure is the greatest over the four cells, and the added error is the written table's error over the bound less the model's at the worst of any arc edge.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - share
     - one index pair
     - points an axis
     - size, four cells
     - table-model, times the bound
     - added at an arc edge's worst
   * - 0.01
     - no
     - 37 to 93
     - 1329 KB
     - not computed
     - 0.00
   * - 0.05
     - no
     - 17 to 45
     - 279 KB
     - 0.10
     - 0.00
   * - 0.1
     - no
     - 11 to 33
     - 174 KB
     - 0.18
     - 0.00
   * - 0.15
     - no
     - 10 to 24
     - 126 KB
     - 0.31
     - 0.00
   * - 0.2
     - no
     - 9 to 22
     - 93 KB
     - 0.36
     - 0.00
   * - 0.3
     - no
     - 7 to 19
     - 76 KB
     - 0.44
     - 0.15
   * - 0.1
     - yes
     - 24 to 35
     - 259 KB
     - 0.18
     - 0.00
   * - 0.2
     - yes
     - 16 to 22
     - 142 KB
     - 0.33
     - 0.00
   * - 0.3
     - yes
     - 13 to 20
     - 99 KB
     - 0.44
     - 0.00
   * - 0.5
     - yes
     - 12 to 14
     - 79 KB
     - 0.75
     - 0.00

The share is 0.1 with an index pair for each table. It gives the smallest files at which the written tables stay within a quarter of the bound of their model everywhere, which leaves three quarters of the bound to the model. One index pair for the cell needed larger files for the same figure. The table-model figure grows to about twice the share, because insertion compares the table with the model only halfway along the intervals on grid lines.

On inv_8 and nand3_2 (run 'evenswitch run -j 6, tt, 2026-12-20') the written tables hold 12 to 25 points on the slew axis and 11 to 29 on the load axis, with a table-model figure of 0.14 to 0.18. With every arc edge written the libraries take 31 KB and 66 KB, against 37 to 92 points an axis and 250 KB and 520 KB at a share of 0.01 in the earlier build. With the two arc edges left out they take 15 KB and 55 KB.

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

Batches cut the ngspice core time by a factor of 3.27, and all 356 points gave the same measures in both halves. The ratio is bounded by the transient itself. Timed alone, a nand3_2 deck with no point took 0.47 core-s, and the last four batch decks of an earlier bench run, run again alone with 42 to 45 nand3_2 points each, took 0.13 to 0.15 core-s a point at about 1,080 time points a point, most of them set by the step cap of 1/400 of the window. Even one process for every point could therefore not pass about (0.47 + 0.13) / 0.13, or 4.6. These figures predate the step cap of window/2000, which makes a transient several times dearer. Run 'evenswitch run -j 7 from an empty cache, tt, 2026-12-20' took 248 ngspice core-s for the 210 characterisation runs of the built-in default and 402 core-s for its 496 validation runs.
