evenswitch reference manual
===========================

Design
------

evenswitch characterises sky130_fd_sc_hd cells at one corner of the sky130A PDK. Every timing arc is simulated in ngspice at a few points of the kit's index grid, and the measurements are fitted with a logical-effort model that has an input-slew term and an exact residual surface. The model is then tabulated into NLDM delay and transition tables, which are written as a late Liberty file for each cell. The input pairs of nand3_2 and nor2_4 are then swept in skew (MIS sweep). Their zero-skew delays are fitted as arcs of their own, a factor table of delay and transition shifts at fixed skews is built from those fits and the sweep, and the table is replayed in ngspice at points that no fit or sweep took (Zero-skew arcs and replay). Data moves in one direction through the stages below, and every stage writes its result under build/.

.. list-table::
   :header-rows: 1
   :widths: 12 22 33 33

   * - stage
     - modules
     - reads
     - writes
   * - kit
     - kit/: mod.rs, cells.rs, config.rs, pending.rs
     - the corner's shipped Liberty and the combined model file, the kit's SPICE netlist and LEF, signoff/pending
     - corner record, the index grid of each cell and the cell record
   * - runs
     - runs/: decks.rs, mod.rs, session.rs
     - templates/\*.sp, corner and cell records
     - ngspice decks, and measurements cached by deck hash
   * - model
     - model/: fit.rs, alpha.rs, residual.rs, mod.rs, points.rs, stop.rs, refine.rs, flow.rs
     - measurements at the training, probe and validation points, tests/cases/validation/fixed.toml
     - process constants and arc models, each judged at its validation points and refined after a miss
   * - tables
     - tables/: mod.rs, late.rs, liberty.rs, liberty_read.rs
     - arc models, cell and corner records, signoff/pending
     - tables on the kit grid with inserted index points, and late Liberty
   * - checks
     - checks/: validate.rs, lattice.rs, tau.rs, report.rs, map.rs
     - arc models, late tables, direct runs at unseen points, fixed cases, study data, signoff/pending, written libraries, synth/decode_select.v
     - validation report, per-point table and the gate verdict, tau check, error histograms and logical-effort report, merged library for ABC, mapped netlist and map report
   * - mis
     - mis/: mod.rs, deck.rs, select.rs, report.rs, zero.rs, table.rs, replay.rs, run.rs
     - model files and cell records of an earlier characterise, templates/mis.sp, tests/cases/mis/replay.toml, signoff/pending
     - the sweep file of each swept cell, the MIS report and plot, the zero-skew arcs, the factor tables, and the replay file and report
   * - study
     - study/: mod.rs, judge.rs, insertion.rs, share.rs, steps.rs, bench.rs
     - direct runs of the study and check cells on the whole lattice, cell and corner records, arc models
     - study data and the study, insertion, share and step reports

Each stage is a folder of src/, and main.rs stays at the top. kit/config.rs holds the configuration and the arc names and keys that every stage uses, kit/pending.rs reads signoff/pending, and model/points.rs holds the lattice, probe order, validation points and fixed cases. checks/lattice.rs reads the study data on disk, so that validation can refuse a point that the study holds. Each stage imports only its own folder and the stages above it in this table, and no file imports another that imports it back, directly or round a loop. The study folder (study, judge, insertion, share, bench and steps) serves the choices behind the product and is imported by no product stage. The stage test, tests/stages.rs, reads every crate path under src/ and fails on an import of a later stage, an import of the study folder from a product stage, a circle between files, or a path it cannot read.

The kit stage reads the header of the corner's shipped Liberty file (sky130_fd_sc_hd__tt_025C_1v80.lib for tt) with the liberty-db crate. It takes the operating and nominal conditions, the delay and slew thresholds, slew_derate_from_library, the units and the voltage maps, and it fails when a header attribute it uses is not written in the file. The index grid of a cell is the index_1 and index_2 of its own delay and transition tables, which must all share one grid. No table value of the kit is read. The section of libs.tech/combined/sky130.lib.spice named after the corner is expanded into its .param and .include lines, and every deck carries these lines in place of a .lib line to avoid parsing the whole combined file in each run. Only the tt corner is known, and any other corner name is an error.

The cells stage takes the cell's subcircuit from the kit netlist. It classifies the ports, builds the truth table by switch-level evaluation of the transistors, and writes the function as a sum of prime implicants. An arc is a related pin with one timing sense, and it holds every side state that sensitises it, that is every assignment of the other inputs under which the related pin switches the output with that sense. Input pairs are classified as series or parallel from the truth table, for each side state and output edge. The area is read from the SIZE of the cell's LEF macro.

Decks are rendered from the templates with minijinja, and an undefined template variable is an error. The input is a linear ramp whose full swing lasts slew / (upper − lower slew threshold fraction) × slew_derate_from_library, so its time between the slew thresholds equals the table slew. An arc deck holds two copies of the cell with the same side inputs. The related pin of one copy rises at t1 and that of the other falls at t1, and each copy drives a load of its own, so each output edge starts from the DC operating point of its own starting level and both edges run in one transient. A single copy switched twice would start its second edge from whatever state the first edge left, and the pull-up node of nor2_4 A is still 0.17 V from its DC level 20 ns after a falling output, which made its rising transition 5.3% long (DR-46).

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - node or element
     - copy with the rising input
     - copy with the falling input
   * - related pin
     - PIN_rise, 0 to VDD at t1
     - PIN_fall, VDD to 0 at t1
   * - output and load
     - OUT_rise, crise
     - OUT_fall, cfall
   * - side inputs, supplies
     - shared
     - shared

The window follows the arc state's own drive. Its three s0 runs of the initial set come first, in a weak-drive window of the ramp time plus 200 ps plus 55 ps per fF of load, which settles mux2i_1 S (188 ps past a 10 ps ramp at 0.5 fF and 54 ps per fF at 68.7 fF), and at a largest step of 1/2000 of that window. Those runs give the s0 lines, the least-squares lines of delay and transition against load for each output edge, and every later run of the arc state is windowed by them. A one-pole edge comes within 1% of its rail ln(0.5/0.01)/ln(0.8/0.2) = 2.82 transitions after its 50% point with the kit's thresholds, so each edge needs its delay plus 2.82 transitions at the point's load, and the window is twice the greater need of the two edges, rounded up to a whole picosecond. The transient ends one window after the longer ramp. The largest step is (ramp + window)/1200, because a cap tied to the window alone stays coarse against a slow input's ramp. An output edge can still be sharp against that step. mux2i_1 S drives its output through the internal select inverter, so under a 1.5 ns input its output falls in 33 ps, about 13 steps. Every arc run therefore checks its sharper output edge, measured between the slew thresholds, against its own largest step. A run whose edge spans fewer than 30 steps is run again at a largest step of (ramp + window)/N, with N the least whole number of hundreds that puts 36 steps across that edge, and the second run must itself span 30 steps. A finer step of 1.04 ps, which was not of this form, left ngspice 1.3e-24 s short of the stop in one mux2i_1 S deck at 1.5 ns and 1.14 fF, where it stopped with "Timestep too small", while steps of (ramp + window)/N for N from 2,500 to 4,000 in hundreds all ran to the end. The cause was not found. A review ran 1,028 finer decks of mux2i_1 S, 356 of them at counts that are not whole hundreds, and every one ran to its stop (DR-63). Only the second run's measures are kept, and the characterise, validate and steps commands print how many points were run again. The s0 lines are kept in the model file, so validation runs use the windows of the characterisation. The weak-drive window does not settle every hd cell. nor3_1 C at s0 and 52.2 fF stood 96 mV short of its rail at the end of it, so that cell cannot be characterised with this window.

Every arc deck measures both outputs at the end of the window. A run whose output is then more than 1% of the supply off its rail has not finished its edge inside the window, and it fails with its deck and point named. No longer window is tried in its place.

The step counts were set with `evenswitch steps`, which runs each point's deck beside the same deck at a 0.2 ps largest step and allows a delay or transition to move by 0.2% of its value, or by 0.08 ps below 40 ps (1/25 of the bound at any value). Its points are every kit slew at the lightest and heaviest load of every arc state of the six cells and the fixed cases, in their windows from lines, and the s0 loads at the lightest and heaviest load in the weak-drive window, 469 points in all. The product's deck of a point is the one whose measures the product keeps, so a point run again at the step of its own edge is compared in that form. The first two rows come from run 'evenswitch steps -j 3, tt, 2026-12-20, six cells', after `evenswitch characterise` of the six cells in the same build folder. It took 939 of its 960 runs from the cache of an earlier run of the same command (2,556 core-s of ngspice from an empty cache) and ran again the 21 points whose finer step had changed since. The third row comes from the same command on a build with the count of 600 and without the second run. HEAD does not keep those two constants, so that row can only be repeated by changing them. The rows of one copy switched twice are from the decks of an earlier release, so they cannot be repeated at HEAD.

.. list-table::
   :header-rows: 1
   :widths: 26 16 36 22

   * - largest step
     - worst share of the allowed change
     - at
     - time points a transient, these points
   * - (ramp + window)/1200, and 36 steps across an edge of fewer than 30
     - 0.64 (+0.40%)
     - mux2i_1 A0 (A1 = 1, S = 0) cell_fall, 1.5 ns, 0.5 fF
     - 1,460
   * - weak-drive window/2000
     - 0.34 (+0.07%)
     - nor2_4 B cell_fall, 53.1 ps, 251.8 fF
     - (included above)
   * - (ramp + window)/600
     - 3.21 (+0.77%)
     - mux2i_1 S positive unate fall_transition, 1.5 ns, 0.5 fF
     - 884
   * - 0.2 ps
     - reference
     -
     - 29,521
   * - (ramp + window)/400, one copy switched twice
     - 1.24 (+0.68%)
     - nand3_2 C cell_fall, 1.5 ns, 0.5 fF
     - 1,325
   * - (ramp + window)/600, one copy switched twice
     - 0.56 (−0.11%)
     - inv_8 cell_fall, 122.5 ps, 1035 fF
     - 1,686
   * - (ramp + window)/800, one copy switched twice
     - 0.50 (+0.27%)
     - nand3_2 C cell_fall, 1.5 ns, 0.5 fF
     - 2,049

At the count of 600, 12 of the 469 points moved by more than the allowance. Besides mux2i_1 S, these were the falling delays of mux2i_1 A0 and A1, a21oi_1 B1 and o22ai_2 A2 at 1.5 ns and 0.5 fF (up to 2.30 times), where the output falls before the input reaches 50%, and the fall transitions of nor2_4 B and a21oi_1 B1 at their heaviest loads (up to 1.32 times). One-point decks of six of those points at the count of 1200, written for this comparison and not kept, came within 0.61 of the allowance, except mux2i_1 S, which stayed at 2.0 times. The edge rule brings that one within the allowance. Of the 469 product decks, 22 were run again at the step of their own edge. Measures end a tenth of a largest step before the stop, because ngspice may end a transient a few ulps short of it, and a measure at the stop then fails as out of interval.

Every transient uses method=gear with reltol=1e-4, chgtol=1e-16 and itl4=200. With ngspice's default chgtol of 1e-14, inv_8 cell_fall at 53.1 ps and 1035 fF came out 0.71% short of the 0.2 ps deck at (ramp + window)/400 and 0.61% short in the weak-drive window at window/2000, and a 5 ps step brought it within 0.04%. chgtol = 1e-16 brings both decks within 0.04% at about 5% more time points. An earlier comparison of this project against a 2 ps step did not show that error. Each arc transient also prints its number of time points, and the characterise, validate and steps commands print the mean a transient.

Each edge of the deck is compared with that edge alone from its DC state, in a one-copy deck written apart from the template. Every arc state of inv_8 and nand3_2 at 10 ps, 282.3 ps and 1.5 ns and at two loads, and nor2_4 A at 282.3 ps and 0.5 fF, stay within the step comparison's allowance of it (sim tests edges_of_the_written_cells_match_each_edge_alone and second_edge_of_nor2_4_a_from_dc, where nor2_4 A's rise_transition must also come within 0.5 ps of the 50.13 ps that the review's single-edge deck gave).

The runs stage hands decks to a pool of -j workers. Each worker runs one ngspice process at a time with one thread (OMP_NUM_THREADS=1 and set num_threads=1) in a run folder of its own. Starting ngspice and reading the sky130 model files costs about 0.42 core-s, while one transient costs about 0.21 (Core time), so the points of one arc and side state are carried by batches. A batch is one arc.sp deck whose .control block steps through its points in order. Every point sets all of its own stimulus, both sources' pwl through alter @vrise[pwl] and alter @vfall[pwl] and both loads through alter, before its transient, because the input's return edge and the window follow the point's load and slew. Its measures are printed after the line evenswitch point K with the point's index K as a suffix of each name, and the block ends with quit.

The uncached points of one call are cut into batches, and points of different arcs, side states, subcircuits or model files never share one. Each group is cut into chunks of near-equal size. The chunk size is tried at ceil(points / (r · workers)) for r from 1 to 4, never above 49, the count of a full 7 by 7 table, and the size whose estimated finish is earliest is kept, the larger on a tie. The estimate hands the batches out longest first to the least loaded worker and counts a start as four transients. Three probe groups of 42 points on two workers thus run as six batches of 21, where whole groups would leave one worker with twice the work of the other. pincap.sp and vm.sp decks run alone, one process each.

The cache key of a point is the SHA-256 of its own one-point deck text (the arc.sp rendering with that point alone), the subcircuit, the path and content hash of every included model file and the ngspice version line. A batch is only a carrier, so a point measured in a batch is a hit for a later request of that point alone, and the other way round. The batch log is read in order. The points must appear in order, each point's measures must carry its own index and all four must be present, and any ngspice error, failed measure or aborted transient inside a point fails the whole batch. The error names the batch, the point and the folder that holds the deck and its log. No value is substituted for a failed run, and nothing is retried.

The tables stage evaluates the late model of each arc and output edge, the pointwise greatest over its side states, on the cell's kit grid. At the geometric mean of every interval it compares bilinear interpolation with the model on every grid line, and it inserts that point where the two differ by more than a share of the bound, 0.1 unless --insertion sets another. The slew axis is refined first and then the load axis, until neither grows. An axis may hold at most 256 points. With --shared-index every table of a cell gets one index pair, and an interval is split when any of its tables needs it. The share was set from measurement (Index insertion).

The liberty stage writes one file per cell with the library name evenswitch_CORNER_CELL (for example evenswitch_tt_nand3_2), so OpenSTA can read the libraries of several cells together. The header holds the kit's units, thresholds, nominal and operating conditions and voltage maps as read, and one lu_table_template del_1_ROWS_COLUMNS for each table size. The cell holds its area, the pg_pin groups, input pins with capacitance, rise_capacitance and fall_capacitance, and the output pin with its function. There is one timing group per arc with related_pin, timing_sense, timing_type combinational, cell_rise, cell_fall, rise_transition and fall_transition. Power and leakage are not written in this release.

Commands and options
--------------------

The tool is run from the repository root, because templates/ and signoff/pending are read from the working folder. PDK_ROOT must name the folder that holds sky130A.

::

   evenswitch characterise|validate|run|mis|report|steps [--corner tt] [--cells inv_8,nand3_2] [--insertion 0.1] [--shared-index] [-j N] [--build build]
   evenswitch mis replay [--corner tt] [--cells nand3_2,nor2_4] [-j N] [--build build]
   evenswitch study [--corner tt] [-j N] [--build build]
   evenswitch insertion [--corner tt] [-j N] [--build build]
   evenswitch share [--corner tt] [-j N] [--build build]
   evenswitch map [--corner tt] [--cells inv_8,nand3_2] [--build build]
   evenswitch tau [--corner tt] [-j N] [--build build]
   evenswitch bench [-j N] [--build build]

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - command or option
     - effect
   * - characterise
     - Measures the process constants and every arc of the cells, refines, fits, runs every side state at its arc's validation points, refines again each state whose model misses there (Refinement after a validation miss), and then writes the model files and the late Liberty without judging the written tables.
   * - validate
     - Runs ngspice at the unseen points of every cell, the seeded points that the model files record included, judges the late tables and the models, writes the validation report and applies the gate. Every point was run by characterise, so the cache answers it. It reads the model files, cell records and libraries of an earlier characterise in the same build folder, with the same --insertion and --shared-index.
   * - run
     - Characterises, validates, writes the late Liberty and applies the gate. The report is written before the libraries, so a miss is on record whatever the gate decides. When the gate passes, it ends with the MIS sweep, the zero-skew arcs, the factor tables and their replay for nand3_2 and nor2_4 among the cells, as the mis command. It names each other cell whose input pairs are not swept and goes on, also when neither of the two is among the cells.
   * - mis
     - Sweeps the skew between the inputs of every pair of nand3_2 and nor2_4 among the cells, runs every zero-skew run again at half its step, and writes model/CORNER/mis/CELL.toml for each cell and report/CORNER/mis.txt and mis.svg for the cells of this invocation (MIS sweep). It then fits the zero-skew arcs, builds the factor tables, replays them and applies the replay's gate (Zero-skew arcs and replay). It reads the cell records and model files of an earlier characterise or run in the same build folder and fails when one is missing. Other cells are not swept, and those with input pairs are named. The command fails when none of the named cells is nand3_2 or nor2_4, when a class of pairs has no k at half the step (Step), after the sweep files and the report are written, and when the replay's gate fails, after the replay report and the tables are written.
   * - mis replay
     - Builds the factor tables again from the sweep and zero-skew files of an earlier mis or run in the same build folder, replays them, writes the replay report and the tables and applies the gate. The replay runs are cached, so a second replay costs no ngspice time. It fails when a file of the earlier run, the keys file among them, is missing.
   * - report
     - Writes the error histograms and the logical-effort report from the validation points, signoff's reference CSV (build/signoff/late/models/reference.CORNER.csv) and the model files. It fails when one of them is missing, so it runs after validate and `signoff run signoff/late.toml`.
   * - steps
     - Runs the decks of the step comparison (Decks) for the cells of an earlier characterise in the same build folder, each beside the same deck at a 0.2 ps largest step, writes report/CORNER/steps.txt and fails when a delay or transition moves by more than 0.2% of its value, or 0.08 ps below 40 ps.
   * - study
     - Runs the study and check cells on the whole lattice, writes their data under build/study/CORNER, draws the curve of error against transients for each base form and probe order, simulates the stop rules, picks the study margin, makes the choice, judges it on the check cells and writes report/CORNER/study.txt. The product's form, order and rule are constants in the source, set from this report, and the command does not change them. It fails after writing the report when no study margin holds out or a check cell is beyond the bound, and the report then has no chosen line.
   * - insertion
     - Fits every arc state of the study cells as characterise would, from the data that study wrote, tabulates the cell models at each share of the table in Index insertion and writes report/CORNER/insertion.txt. It runs no ngspice, and it fails when the study data, a cell record or the corner record is missing.
   * - share
     - Fits the later side states of a21oi_2, o22ai_1 and mux2i_2 from their first state's fit, simulates the stop rules of the shared start and writes report/CORNER/share.txt (Shared side states). It runs no ngspice, and it fails when the study data of one of the three cells is missing.
   * - map
     - Maps synth/decode_select.v with the late libraries of the cells in Yosys, proves the mapped netlist equal to the design, times its longest path in OpenSTA and writes report/CORNER/map.txt (Mapping). It runs no ngspice and reads the libraries of an earlier characterise or run in the same build folder.
   * - tau
     - Compares τ, p_inv and inv_cin_ff of model/CORNER/process.toml from an earlier characterise in the same build folder with a hand calculation from inv_1's runs (Process constants), prints both values of each with their ratio and fails when a ratio lies outside its allowance. It fails as well when process.toml is missing or cannot be read, or when its s0 is not an index value of inv_1.
   * - bench
     - Characterises and validates the built-in default twice from empty caches, in build/bench/single with one ngspice process a point and in build/bench/batch with batches. It prints the points, ngspice processes, core seconds and wall seconds of each half, the ratio of their core seconds and the core seconds of a process start and of a transient that the two halves give, and it fails unless both halves measured the same points to within 1e-6 relative. No library is written and no gate is applied.
   * - --corner NAME
     - Corner to characterise (tt).
   * - --cells LIST
     - Comma-separated cell names, with or without the sky130_fd_sc_hd\_\_ prefix (inv_8,nand3_2). The prefix is stripped, so both forms select the same cell.
   * - --insertion SHARE
     - Share of the bound above which an interval of a written table is split, more than 0 and less than 1 (0.1).
   * - --shared-index
     - One index pair for all tables of a cell (off).
   * - -j N
     - Number of ngspice workers, and of fitting threads for study, insertion and share, at least 1 (the number of cores).
   * - --build DIR
     - Output folder, relative to the repository root (build).

A command line that cannot be read is an error with exit code 2, and a failure of the command itself is an error with exit code 1. The command line cannot be read when it holds an unknown option, a missing value, -j 0 or an insertion share outside (0, 1), or when the cell list holds no cell, an empty name, the prefix alone or twice, a character other than a letter, digit or underscore, or one cell twice. Every cell must be a subcircuit of the kit's hd SPICE netlist, and an unknown cell is an error with exit code 1 that names the cell before any ngspice process is started. characterise, run and study also read every cell's function, arcs and kit index grid before the first run, so a cell without timing (fill_1, for example) fails at once as well.

The characterise and run commands print the number of simulations behind each late table and its base form. That count holds the training and probe transients of every side state the table covers, printed against 49 for each of those states, and one pin capacitance run and one DC sweep per arc and side state come on top of it.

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
     - Arc model of every arc and side state, with the grid, pin capacitances, V_M, the s0 lines that size its windows (drive), run count, g, p, g_s0, p_s0, the transition line, the base (its form and the parameters of its delay and transition), the residual nodes and the refinement after a validation miss (rounds, probes and the seeded points of its arc).
   * - lib/late/CORNER/sky130_fd_sc_hd\_\_CELL.lib
     - Late Liberty of one cell. It is absent when every arc edge of the cell is listed in signoff/pending.
   * - report/CORNER/validation.txt
     - Worst error of the written tables and of the model for every arc and output edge over its unseen points and the table-model figure, as multiples of the bound, with the point, table and values of the written worst. Beside them are the counts of unseen points at an index point of the written tables and on one of their index lines. Each side state's model follows against its own runs, with the rounds and probes of its refinement after a validation miss and its transients, and then a row for each fixed case.
   * - report/CORNER/validation_points.csv
     - One row for each arc edge, table and validation point: slew, load, the late ngspice value, the written value and both errors over the bound.
   * - report/CORNER/validation_error.svg and .txt
     - Histogram of the signed error of the written tables against ngspice at the validation points, in multiples of the bound, in bins of 0.1, with its counts, median and greatest size.
   * - report/CORNER/reference_error.svg and .txt
     - Histogram of the signed error of the written library against the kit's tables, in percent of the kit's value, in bins of 2.5%, from signoff's reference CSV.
   * - model/CORNER/mis/CELL.toml
     - MIS sweep of one cell, with the runs and core time of the invocation that wrote it. For every ordered pair it holds the inputs, their edges, the class, the side state and the half of the skew axis, and for each of its nine lines the slew, load, skew unit d_single + s, every measured skew (in units and in ps) with d_MIS, d_single, the MIS and single-input transitions and the delay and transition shifts in ps, the least and greatest delay and transition with their skews, the open intervals and the worst added skew off its line. The zero-skew runs of each group and the runs at half their step follow.
   * - model/CORNER/mis/CELL.zero.toml
     - The zero-skew arcs of one cell: every pair and group with the s0 lines of its inputs, and for every input the floor of its class, its fit and probe points, the fitted models of d_MIS and of d_single from the same runs, its rounds and probes, and its worst error at its judged points with the point.
   * - model/CORNER/mis/keys
     - The cache key of every deck of the sweep and the zero-skew fits of the last mis or run, one a line, which the replay's decks must not repeat.
   * - model/CORNER/mis/CELL.replay.toml
     - Every replayed run of one cell against its table, the runs of its replay cases, the runs at half their step, and the worst k, delay and transition of each class with the point.
   * - lib/factors/CORNER/CELL.toml
     - The factor table of one cell, written with the name of its generator. Every pair and group is listed with its inputs and s0 lines, and every input of a class that the replay passed has its own grid, skews, d_single, single transition, and delay shift, transition shift and k at each skew. A class listed in signoff/pending is left out.
   * - report/CORNER/mis_replay.txt
     - The zero-skew arcs with their transients, rounds, probes, judged points, worst error and fitted g ratio, the runs and core time, the replay points, the worst k, delay and transition of each class with its verdict, every replay case with its measured and table figures, and the step halving at the replay points.
   * - report/CORNER/mis.txt and mis.svg
     - The MIS report of the cells of one invocation: runs and core time, k, the shifts, the open intervals, the worst added skew off its line and the tails per class, the measured floor of k per class beside the plan's 40 ps, k at the regular skews for every line, the groups, the notes' best-case NAND2 beside the measured k, and the step halving per class. The plot shows k against the size of the skew in units of d_single + s, one panel a class and one curve a line, coloured by load.
   * - report/CORNER/logical_effort.txt
     - τ, p_inv, and g, p, g_s0 and p_s0 per arc and edge beside the Logical Effort Module's values.
   * - study/CORNER/CELL.toml
     - The study's lattice runs of one cell: process constants, grid, pin capacitances, and the s0 lines and the four measures at every lattice point of every arc state.
   * - report/CORNER/study.txt
     - The study report: the curve for each base form and order, every stop rule's median and worst count and worst error, the chosen rule per arc state, the held-out cells and the residual scale check.
   * - report/CORNER/steps.txt
     - The step comparison: for each window kind and measure, the point whose product deck moved most against the same deck at a 0.2 ps step, as a share of what is allowed, and the time points a transient of both.
   * - report/CORNER/insertion.txt
     - The share table of index insertion on the study cells: points an axis, Liberty size, table-model figure, the worst written and model errors at the unseen lattice points and the error added by tabulation, for each share.
   * - report/CORNER/share.txt
     - The shared side-state report: the error of every shared start against transients, the chosen start's curve per later state, the best stop rule of every start, the held-out cells and the transients of every written table with and without sharing.
   * - map/CORNER/
     - The mapping check's Yosys and OpenSTA scripts, the merged library that ABC reads (cells.lib), the mapped netlist (mapped.v) and the log of each tool.
   * - report/CORNER/map.txt
     - The count of each cell in the mapped netlist, the tool versions, the equivalence verdict and the longest path with its arrival time.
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
     - cell_rise, cell_fall, rise_transition and fall_transition of each point of a batch. The related pin of one copy of the cell rises and that of a second copy falls in one transient, so both output edges come from one run and each starts from its DC state. Delay is taken from the input threshold to the output threshold and transition between the slew thresholds. settled_rise and settled_fall are the two outputs at the end of the window, and time_points the length of the transient.
     - every training, probe and validation point of an arc and side state, and the inv_1 runs
   * - pincap.sp
     - charge_rise and charge_fall, the integral of the current of each copy's related-pin source over the transient, one copy switched by a rising and one by a falling input. Each charge divided by V_DD gives the rise or fall capacitance of the pin.
     - each input once, at its first arc's first side state and the middle grid slew and load, and inv_1 once
   * - vm.sp
     - vm, the input voltage at which the output crosses the output delay threshold, from a DC sweep of the related pin in steps of V_DD/1800.
     - every arc and side state
   * - mis.sp
     - For each switching input K, mis_delay_K to the output of the copy in which every listed input switches, and mis_transition of that output. single_delay_K and single_transition_K come from a copy of their own in which input K switches alone. mis_settled and single_settled_K are the outputs at the end of the window, and time_points the length of the transient.
     - every skew of the MIS sweep, the zero-skew runs of each group and the zero-skew runs at half their step, every training, probe and judged point of the zero-skew arcs, and every replay run

Measured transitions are divided by slew_derate_from_library before they are fitted or compared.

Model
-----

Process constants
~~~~~~~~~~~~~~~~~

The unit inverter sky130_fd_sc_hd__inv_1 sets τ and p_inv. Its input capacitance C_in is the mean of its rise and fall capacitance. The reference slew s0 is the kit slew nearest the output transition of inv_1 driving 4·C_in, averaged over rise and fall. The search starts at the middle slew and moves to the nearest index until that index no longer changes. inv_1 is then run at s0 at the lightest, middle and heaviest load. The least-squares line of its mean delay against h = C_load / C_in has the slope τ and the intercept τ·p_inv.

Every g and p is fitted as a slope or intercept over this τ, so the tables absorb a wrong τ and neither validation nor signoff can see it. A τ written in ns where ps was meant left the late library of inv_8 byte-identical. The tau check (`evenswitch tau`) therefore works τ and p_inv out again after a characterisation, without the line fit. It runs the pin capacitance deck of inv_1 and inv_1 at s0 at the lightest and heaviest kit load, which the process stage ran, so the cache answers them. τ is the difference of the two mean delays over the difference of their h, and p_inv is the mean delay at the lightest load over τ, less that load's h. CI runs the check after `evenswitch run`, and the planted patch tests/faults/tau-ns.patch, which writes τ in ns, must fail it (the [[fault]] entry tau_ns of signoff/late.toml, whose build characterises inv_8 alone, since the check reads only inv_1's runs of the process stage). The two-point line and the least-squares line differ because inv_1's delay is not quite straight in h, which the allowances cover while a factor of 2 lies far outside them. The figures at tt are from run 'evenswitch tau -j 2, tt, 2026-12-20', after 'evenswitch characterise -j 2'.

.. list-table::
   :header-rows: 1
   :widths: 16 20 40 12 12

   * - figure
     - written
     - by hand
     - allowed ratio
     - ratio at tt
   * - tau_ps
     - 10.921 ps
     - 10.954 ps, (d_heavy − d_light) / (h_heavy − h_light)
     - 0.95 to 1.05
     - 0.997
   * - p_inv
     - 2.467
     - 2.176, d_light / τ − h_light
     - 0.75 to 1.25
     - 1.134
   * - inv_cin_ff
     - 2.0564 fF
     - 2.0564 fF, rise and fall charge over twice V_DD
     - 1 ± 1e-6
     - 1.000000

Arc model
~~~~~~~~~

Every arc, side state and output edge has a model of its own. In the equations below s is the input slew in ps, C the load in fF and h = C / C_in, where C_in is the mean of the related pin's rise and fall capacitance.

::

   d(s, C) = m_d·s + B(τ(g·h + p), e_d·(C + c0_d)^β_d · s^(1 − β_d); n_d) + R_d(s, C)
   t(s, C) = m_t·s + B(t0 + t1·C, e_t·(C + c0_t)^β_t · s^(1 − β_t); n_t) + R_t(s, C)
   B(u, v; n) = (u^n + v^n)^(1/n)

The base is the alpha-power form. For a fast input the delay is the logical-effort line. For a slow input the output moves once the input passes V_M, and a drain current growing as (V_in − V_M)^α must deliver the charge of C + c0, which takes a time proportional to (C + c0)^β · s^(1 − β) with β = 1/(α + 1). B blends the two regimes, and the linear term m·s carries the part of the ramp that passes before V_M is reached. The transition has the same form around its own line t0 + t1·C.

The seven parameters of each base (the line's two, e, c0, β, n and m) are fitted by Levenberg-Marquardt least squares over every measured point, with each residual divided by the bound at its measured value and a central-difference Jacobian. β is kept in (0.05, 0.95), n in (0.5, 20), and e and c0 positive. The line starts from the least-squares line through the three points at s0, m from the large-slew slope below for the delay and from zero for the transition, and β and n from each pair of 0.3, 0.45 or 0.6 and 1.5 or 3. The fit with the least weighted cost over the six starts is kept, and a fit that fails from every start is an error. The fitted fast line gives τ·g as its slope in h and τ·p as its intercept, so g and p in the model file are those of a step input. g_s0 and p_s0 beside them are the slope and intercept of the line through the three points at s0, the logical-effort fit at one slew.

At large slew the output switches as the input passes V_M, which gives the slope that starts m for the delay,

::

   m∞ = ±(V_M / V_DD − input delay threshold fraction) · slew_derate / (upper − lower slew threshold fraction)

with the plus sign for a rising input and the minus sign for a falling one. The input edge is the one that gives the output edge under the arc's sense.

The closed form of the first build stays as the comparison form of the study,

::

   d(s, C) = τ(g·h + p) + S_d(s, C) − S_d(s0, C) + R_d(s, C)
   S(s, C) = s·[m∞ + (m0 − m∞) / (1 + (s / (ta + tb·C))^q)]

with g and p from the s0 line, m∞ held for the delay and m0 held at zero for the transition, the linear unknowns solved by weighted least squares and ta, tb and q by a Nelder-Mead search from a grid of starts, with q kept between 0.3 and 4.

The residuals R_d and R_t are thin-plate surfaces through the residual of the base at every measured point, training and probes alike. Slew and load are mapped onto [0, 1] over the kit grid by one of two scales, log (u = ln(s / s_min) / ln(s_max / s_min)) or square root (u = (√s − √s_min) / (√s_max − √s_min)), with v defined the same way for the load, and

::

   R(u, v) = Σ w_i · r_i² · ln r_i + a0 + a1·u + a2·v

where r_i is the distance from (u, v) to measured point i. The surface interpolates exactly, so the model reproduces every run it was fitted on. The scale is chosen for each edge and for delay and transition apart, as the one with the lesser worst leave-one-out error over the measured points alone. Fewer than three points, two coincident points or collinear points are an error. The model file stores the residual nodes, and the surface is solved again when the file is read.

A g swapped between the rise and fall models of a state before the residual fit would not reach the tables, because the residual passes through every measured point and takes up the difference there. A swap after the fit does reach them. The planted patch tests/faults/a21oi_1-g-swap.patch swaps g after the last fit in every side state of a21oi_1 B1, the arc whose rise and fall g differ most (2.938 against 0.621 at A1=0, A2=1), and only the B1 delay tables move. Validation of the patched build fails on both edges of B1, at 15.41 times the bound for the rise and 72.67 for the fall against 0.25 and 0.55 on the clean build, while the transition tables stay within the bound at every point. The [[fault]] entry a21oi_1_g_swap of signoff/late.toml names signoff's arcs item sky130_fd_sc_hd__a21oi_1/tt/delay/B1-Y/fall/between, which passes on the clean build and fails on the patched copy (209.1 ps against 165.9 ps in ngspice at 478.4 ps and 12.69 fF, 26.1% over). The grid-point item of the same table was caught as well, but only by 7.8% (212.1 ps against 196.8 ps at 1097 ps and 11.38 fF), so the entry names the point between grid points. Note that the arcs check judges one grid point and one point between grid points of each table, and that 49 of the 195 validation points of B1 cell_rise and 47 of cell_fall, slow inputs into light loads among them, stay within the bound on the patched build. Another seed or index grid can therefore draw a point at which signoff does not see the fault, while validation still fails. The figures are from runs 'evenswitch characterise -j 2' and 'evenswitch validate --cells a21oi_1 -j 2', tt, 2026-12-20, on the clean build and on a patched copy, and from 'signoff run signoff/late.toml --only faults -v -j 2', whose faults check took 123 s. The between-point figures are from the whole `signoff run signoff/late.toml` of Results.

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

Probes are then added to every arc and side state. The candidates are the points of the lattice, the kit grid and the points halfway between its lines in log measure on both axes, 13 by 13 on a 7 by 7 grid. Every kit grid point outside the initial set and every fixed case of the arc is reserved, and a reserved or already measured candidate is never taken, so the probes lie between the grid lines. The third points of the validation are not on this lattice (Validation). The lightest column's points halfway between the slews of the slow half of the grid come first, because a slow input into a light load is where the base is weakest. After them each probe is the candidate farthest from every point taken so far in normalised log coordinates, which reaches the interior of the grid early, where the falling transitions of o22ai_1 have their worst error (Study).

Probes run in rounds of three for each arc and side state, and every arc state of a cell runs its round in one ngspice call. Before a round the arc state is fitted on its points so far, and the fit predicts the delay and transition of both edges at the round's three probes. After the runs each prediction is compared with its run. From 34 transients on, an arc state stops after a round whose worst predicted error is within the bound, and a round that a failed fit could not predict never stops it. Refinement ends at 49 transients by count, the count of a full 7 by 7 table, or when no candidate is left. The rule looks only at measured points. Its test, least count, round and margin were chosen on the study set (Study). The seven initial points and rounds of three give counts of 7 + 3k, so the least stop is at 34 and the next ones at 37 and 40.

::

   stop rule   predicted probes, least 34 transients, rounds of 3, margin 1.0 of the bound, cap 49

Refinement after a validation miss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stop rule looks only at measured points, so a state can stop while its model misses between them. Characterise therefore runs every side state at its arc's validation points (Validation) once the stop rule has ended, and judges each state's model against its own runs there, the delay and transition of both output edges. A state whose model is beyond the bound at any of those points is refined again in rounds, up to the same cap of 49 transients.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - step of a round
     - rule
   * - probes
     - three for each state that misses, at the lattice candidates (kit grid points and log midpoints) nearest its worst miss in normalised log measure. A candidate already measured, a judged point or a fixed case of the arc is never taken, and a round stops short at the cap.
   * - seeded points
     - one point inside each kit interval (a cell of the kit grid) that holds a miss of any state of the arc, drawn log-uniformly with a fixed seed for the arc and round, more than 5% in log from the interval's index lines. Every state of the arc is run there, and the point stays among the judged points for every later round and for validation.
   * - fresh judgement
     - the refined states are fitted again on all their points, and every state of the arc is judged at every judged point, the points that missed and the fixed cases included.

Rounds end when no state misses, or when every state that misses has reached the cap. Such a state keeps its last fit, and the gate fails unless its arc edge stands in signoff/pending with its measured error, in which case the arc edge is left out of the library (Leave-out rule). The model files, tables and Liberty are written only after this, so nothing written comes from a model that was refined later, and `evenswitch validate` judges the written tables at the same points. The model file keeps each state's rounds and probes and its arc's seeded points. The characterise command prints every state that was refined, with its rounds, probes, transients and worst model error, and the validation report gives the rounds, probes and transients of every state.

Run 'evenswitch run --cells o22ai_4,o21ai_1,o21ai_2,a21oi_4,a22oi_1,nor2b_2 -j 6, tt, 2026-12-21', six cells in none of the study, check or specified sets (38 arc edges, 84 side-state edges), refined four states once each and wrote every arc edge within the bound (worst 0.96 written and 0.92 model, o21ai_1 A2 fall).

.. list-table::
   :header-rows: 1
   :widths: 36 34 10 10 10

   * - side state
     - miss at its stop
     - rounds
     - transients
     - model after
   * - a21oi_4 B1 (A1 = 0, A2 = 1)
     - 1.20, rise_transition at 92.7 ps and 0.5 fF
     - 1
     - 37
     - 0.59
   * - o22ai_4 A1 (A2 = 0, B1 = 1, B2 = 1)
     - 1.08, fall_transition at 372.9 ps and 110.5 fF
     - 1
     - 37
     - 0.36
   * - o22ai_4 A2 (A1 = 0, B1 = 1, B2 = 1)
     - 1.08, fall_transition at 492.6 ps and 110.5 fF
     - 1
     - 37
     - 0.54
   * - nor2b_2 B_N (A = 0)
     - 1.71 at 1.5 ns and 40.7 fF
     - 1
     - 37
     - 0.75

The validation points are computed from the kit grid as the model file gives it back (slews in ps and loads in fF), as validate computes them. From the grid as read, the loads of 2,288 of the 5,660 points of the six cells differed in their last digit (run 'evenswitch run -j 7, tt, 2026-12-21' on the cache of the release before), so their decks differed and validate would have run them a second time. A seeded point is kept to 1e-4 ps and 1e-6 fF for the same reason, so that it reads back from the model file exactly.

Study
-----

The base form, the probe order and the stop rule are chosen on a study set that the validation never sees. `evenswitch study` runs every arc state of the study cells at tt on the whole 13 by 13 lattice, and the runs are cached like any other. The study set holds inv_2, inv_4, inv_12, nand3_1, nand3_4, nor2_1 and nor2_2, and a21oi_2, o22ai_1 and mux2i_2 of the AOI, OAI and mux kinds, 36 arc states and 72 arc edges. The cells stage gives their side states and senses from the truth table. a21oi_2 B1 has three side states, every pin of o22ai_1 three, mux2i_2 A0 and A1 two each, and mux2i_2 S is a positive unate arc with A0 = 1 and A1 = 0 and a negative unate arc with A0 = 0 and A1 = 1. Four check cells of the inverter, NAND and NOR kinds, inv_6, nand2_4, nor2_8 and nand4_1 (9 arc states), are run on the same lattice and judged by the choice, and they take no part in it. nor3_1 was tried as a check cell and dropped, because its C input does not settle in the weak-drive window (Decks). The validation stage refuses a point that the study holds, and it refuses a study cell outright.

doc/study_tt.txt is the report of run 'evenswitch study -j 6, tt, 2026-12-20, ten cells', with every table below in full. That run started from an empty cache on the present decks (Decks) and made 8,015 ngspice runs in 2,666 core-s, the 206 points run again at the step of their own edge included, and the fitting then took about 20 minutes on six threads. The lattice was measured again from an empty cache on 2026-12-21 (8,009 runs in 2,028 core-s, by the run with the long column order in Choices made after seeing the validation cells), and run 'evenswitch study -j 5, tt, 2026-12-21' of this release, with src/ in its stage folders and refinement after a validation miss, wrote doc/study_tt.txt again byte for byte from those runs. The product's base form, probe order and stop rule are constants in src/model/flow.rs, and a unit test holds them to the chosen line of doc/study_tt.txt and the report's study and check cells to those of the code. The test fails when one of them differs, or when the line is missing or does not read back exactly as `evenswitch study` writes it.

Every error of the study is judged on what would be written. Each arc state is fitted on the first N points of a probe order, the fit is tabulated on the cell's kit grid with the product's index insertion (share 0.1), and the tables are read by bilinear interpolation at every lattice point that the fit did not take, against that point's run. The model's own error at the same points is printed beside it. Index insertion splits intervals at their log midpoints, which are lattice points, so most judged points are nodes of the tables (10,416 of 12,960 table points under the chosen rule), and the table and model figures agree to two decimals on nearly every arc state. The distance of a table from its model between nodes is the table-model figure of Validation and Index insertion.

The table gives, for each base and order, the worst error over the 72 arc edges at N transients as a multiple of the bound, and in brackets the number of arc edges within the bound, counted from the report's figures at two decimals with 1.00 taken as within. The slowest-row order is the first build's. The light-column order takes the lightest column's midpoints in the slow half of the grid first, then the slowest row. The column, farthest order takes the same column first and then the lattice point farthest from every point taken.

.. list-table::
   :header-rows: 1
   :widths: 14 16 10 10 10 10 10 10 10

   * - base
     - order
     - 10
     - 13
     - 16
     - 20
     - 25
     - 36
     - 49
   * - closed form
     - slowest row
     - 12.98 (1)
     - 12.52 (0)
     - 9.30 (2)
     - 4.15 (16)
     - 2.47 (21)
     - 1.99 (48)
     - 1.23 (68)
   * - closed form
     - light column
     - 744 (5)
     - 6.85 (14)
     - 7.36 (9)
     - 3.98 (19)
     - 2.34 (22)
     - 1.39 (52)
     - 1.34 (63)
   * - closed form
     - farthest
     - 10.13 (2)
     - 9.76 (3)
     - 4.09 (14)
     - 2.41 (29)
     - 2.29 (27)
     - 2.45 (35)
     - 2.34 (32)
   * - closed form
     - column, farthest
     - 744 (5)
     - 4.93 (5)
     - 5.20 (15)
     - 2.93 (20)
     - 3.40 (23)
     - 3.20 (28)
     - 2.43 (28)
   * - alpha power
     - slowest row
     - 7.63 (14)
     - 7.69 (17)
     - 4.67 (23)
     - 1.93 (62)
     - 2.17 (60)
     - 2.29 (64)
     - 1.17 (70)
   * - alpha power
     - light column
     - 8.36 (46)
     - 7.20 (55)
     - 6.77 (55)
     - 1.42 (64)
     - 1.21 (69)
     - 0.92 (72)
     - 0.74 (72)
   * - alpha power
     - farthest
     - 4.99 (25)
     - 4.63 (28)
     - 2.12 (54)
     - 1.81 (65)
     - 1.85 (68)
     - 1.54 (69)
     - 0.77 (72)
   * - alpha power
     - column, farthest
     - 8.36 (46)
     - 3.75 (44)
     - 1.79 (55)
     - 1.17 (66)
     - 1.08 (71)
     - 0.88 (72)
     - 0.74 (72)

The alpha-power base with the light-column order and with the column, farthest order both bring every arc edge within the bound from 36 transients, and the second is used for its lesser worst error there (0.88 against 0.92). On the seven cells of the previous study alone the light-column order did so from 25 transients (0.97). With the new kinds it misses at 25 on three falling edges of o22ai_1 (A1 with A2 = 0, B1 = 1, B2 = 1 at 1.21, A2 at 1.15 and B2 at 1.09). The report does not give the place of a worst. In the study run on the earlier decks at (ramp + window)/600, each of the three was a falling transition worst at 428.6 ps and 31.9 fF, in the interior of the grid where the light column and the slowest row put no probe, and that place was not looked up again on the present run. Split by kind, the chosen pair's worst at 25 and 36 transients is 1.08 and 0.82 on the 26 arc edges of the inverters, NANDs and NORs and 0.82 and 0.88 on the 46 of the new kinds, and the light-column order's is 0.97 and 0.92 against 1.21 and 0.83. The closed form never brings every arc edge within the bound.

The stop rules are simulated on the same runs. Each arc state of the chosen base and order is fitted at every count from 7 to 49, and a rule reads off where it would stop and the worst unseen error there, exactly as the product's rounds would run. Three tests were tried: the error of the round's probes predicted before their runs, the leave-one-out error over every probe measured so far, and both. The least count was 10 to 37 in steps of 3, the round 2, 3 or 4 probes and the margin 0.35, 0.5, 0.7 or 1.0 of the bound, 360 rules in all. A rule qualifies at a study margin when every study arc edge is within that share of the bound where it stops, and the qualifying rule with the least median count is taken, then the least worst count, then the least worst error. Wherever the study takes a worst, an error or a prediction that is not a number counts as infinite, and a candidate whose score is not a number fails the choice.

The study margin in force is the first of 1.0, 0.9, 0.8 and 0.7 at which every study cell, judged by the rule chosen at that margin on the other nine, stays within the bound. The previous release qualified rules at 1.0, and its rule sat at a cliff (DR-31). A product run on cells outside both sets left nand4_1 A fall_transition at 1.18 of the bound, a check cell here (table below).

.. list-table::
   :header-rows: 1
   :widths: 12 40 10 10 12 16

   * - study margin
     - rule chosen on every study cell
     - median
     - worst count
     - worst, times the bound
     - worst held-out cell, times the bound
   * - 1.0
     - predicted, least 28, rounds of 2, margin 0.35
     - 29
     - 31
     - 0.97
     - 1.09
   * - 0.9
     - predicted, least 34, rounds of 3, margin 1.0
     - 34
     - 34
     - 0.87
     - 0.97
   * - 0.8
     - leave-one-out, least 28, rounds of 2, margin 0.7
     - 39
     - 49
     - 0.80
     - 0.88
   * - 0.7
     - none qualifies
     -
     -
     -
     -

The margin is 0.9 and the rule the predicted test from 34 transients in rounds of 3 at a margin of 1.0, which stops every study arc state at 34. On the earlier decks at (ramp + window)/600 the same rule at margins of 0.7 and 1.0 tied on median, worst count and worst error, and 0.7 was taken. On the present decks the round of inv_12 A that ends at 34 transients is predicted within the bound but not within 0.7 of it, so at 0.7 that state runs on to 37 transients. The rule at 0.7 then has a worst count of 37 against 34 at 1.0, at the same median and worst error (0.87), and the least worst count picks 1.0. inv_12 A is the only state that runs on, since every other cell held out gets the rule at 1.0, while inv_12 held out gets the tie and 0.7 back and stands at 0.84 after 37 transients, against 0.80 at 34 under the chosen rule. A stop margin of 1.0 asks only that the last round be predicted within the bound, and it is the study margin of 0.9 that keeps the stopped study states within 0.87 of it. The held-out table at 0.9 picked the margin, so it is no independent test of it. The report therefore also judges each cell by the margin and rule that the same procedure picks on the other nine. Seven cells get 0.9 and the chosen rule, inv_12 gets 0.9 and the same rule at a margin of 0.7 (0.84), nor2_1 gets 0.8 and stays at 0.88, and without nand3_1 the procedure stops at 1.0 with the leave-one-out rule from 22 transients, which leaves nand3_1 at 1.09 of the bound. The check cells are the independent test. When no margin keeps every held-out cell within the bound, or when a check cell is beyond the bound under the chosen rule, the command writes no chosen line, so the product check fails, and it exits with an error. The verdict line of the report states which.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - rule
     - transients a state, median and worst
     - worst arc state, study
     - worst written table, study
     - transients a written table, median and worst
     - worst, check cells
   * - chosen: column, farthest, least 34
     - 34, 34
     - 0.87
     - 0.82
     - 34, 102
     - 0.94
   * - previous release: light column, least 22
     - 22, 31
     - 1.09
     - 0.98
     - 25, 84
     - 1.18

Under the previous release's rule two arc states of o22ai_1 miss on their own tables, A2 (A1 = 0, B1 = 1, B2 = 1) fall at 1.05 and B2 (A1 = 0, A2 = 1, B1 = 0) fall at 1.09, while the written tables, the greatest over side states, stay within 0.98, and on the check cells nand4_1 A fall reaches 1.18 at 22 transients. Under the chosen rule every arc state of the new kinds is within 0.87 (a21oi_2 B1 with A1 = 1, A2 = 0, fall) and every check cell within 0.94 (nand4_1 A fall). The report lists every arc state and every written table under both rules, with the model's figure beside each table's.

The median of 34 transients a state is above the 25 that the study was expected to reach, because the interior misses of o22ai_1 need more points than the light column and the slowest row give. A written table of three side states costs three times a table of one (102 transients for o22ai_1), and a shared start of the later states (Shared side states) did not hold on its held-out cells, so no saving is taken.

The study report also prints the logical-effort figures of every study arc state, fitted at its stop count, in the columns of the product's report. The notes give no row for AOI or OAI gates, so those cells have none to compare. mux2i_2's data inputs A0 and A1 have g_s0 of 2.88 rising and 1.02 falling against the notes' 2 for a multiplexer's data input (Logical Effort Module, "Logical Effort of Common Logic Gates"), and p_s0/p_inv of 1.06 to 2.48 against the notes' 4. These figures are not pass marks.

The first study of this release was run on the earlier decks, before the windows were fitted to the s0 lines. It held inv_2, nand3_1 and nor2_2 alone, and chose the predicted rule with least 16, rounds of 2 and margin 0.5. It was judged once on inv_8 and nand3_2, where every arc edge passed at a median of 17 transients a table. A review then ran inv_4, inv_12, nand3_4 and nor2_1, where that rule missed, and those cells joined the study set. The previous release chose the light-column order and the predicted rule from 22 transients on those seven cells, and the validation set judged it. The present choice is the third judged by the validation set, and the change came from the new kinds and the check cells, not from a validation result. Its margin moved from 0.7 to 1.0 when the study was run again on the present decks, again without a validation result.

Choices made after seeing the validation cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some choices of this and the first build were made with inv_8 or nand3_2 data in view, so the validation figures are not a wholly independent test of them. Each was checked again on the study set. The last column gives the figures of the previous release's study of seven cells on the one-copy decks, judged on the model ('evenswitch study -j 5, tt, 2026-12-20' at the previous release's commit), which cannot be repeated at HEAD, because both the study set and the decks have changed. The curve above covers the same choices on the ten cells.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - choice
     - made after
     - on the study set
   * - square-root residual scale beside the log scale
     - a validation miss of the log scale alone on run 'evenswitch run, tt, 2026-12-19', on the earlier decks
     - kept: with the chosen base and order the worst over 26 arc edges is 1.42, 0.97 and 0.92 at 20, 25 and 36 transients with the scale chosen by leave-one-out, against 1.95, 1.13 and 0.94 with the log scale alone
   * - slowest-row probe order
     - a review's misses on nor2_4, a21oi_1, o22ai_2 and mux2i_1 before they were written, and the first build's validation
     - dropped: 2.17 at 25 transients and 1.18 at 49 with the alpha-power base, against 0.97 and 0.73 for the light-column order
   * - alpha-power base
     - a prototype judged on 25 by 25 lattices of inv_8 A and nand3_2 A (architecture, Input-slew term)
     - kept: the only base that meets the bound on every study arc edge below 49 transients
   * - light-column points first
     - the same prototype's misses at 16 points on inv_8 A and nand3_2 A
     - kept: with the alpha-power base every arc edge is within the bound from 25 transients, and from 36 when farthest points follow the light column's, against 49 for the farthest-point order, while the slowest-row order still misses at 49
   * - three earlier variants of probe order and transition residual
     - the whole-lattice validation of the first build, which judged all three
     - superseded by the study above
   * - refinement after a validation miss
     - nor2_4 B rise, left out at 1.27 on the validation set of run 'evenswitch run -j 6, tt, 2026-12-20, six cells'
     - no study arc state is beyond 0.87 of the bound at its stop under the chosen rule, so no study state would be refined, but the study judges only lattice points, and validation refuses the study cells, so the third points of the study cells were not run. The four check cells were run through the product, run 'evenswitch run --cells inv_6,nand2_4,nor2_8,nand4_1 -j 3, tt, 2026-12-21': no state was refined, and the worst arc edge is nand2_4 B fall at 0.90 written and 0.94 model
   * - the lightest column from the third slew up, then the farthest point (long column order)
     - the same miss, which lies between the third and fourth kit slews
     - not adopted: on nor2_4 alone it wrote B rise at 0.48 of the bound without refinement. On the study the curve picked it over the column, farthest order (worst 1.07 (71) at 25 transients, 0.87 (72) at 36 and 0.95 (72) at 49, worst over 72 arc edges and the count within the bound), but the stop rule chosen on it (predicted, least 28, rounds of 4, margin 1.0, median 31) left nand3_1 at 1.07 of the bound when held out, no study margin held, and the command failed its choice. The figures are from run 'evenswitch study -j 5, tt, 2026-12-21' on a build with the order added, which this release does not keep

Not done: the choice is made at tt only, and the kit stage refuses any other corner. The study lattice was run with the edge rule of DR-47, but the step comparison holds the six cells of the specification alone, so the step error of mux2i_2 S at the slowest slews was not measured on the present decks.

Shared side states
~~~~~~~~~~~~~~~~~~

A written table of an arc with several side states costs the sum of their transients, and under the stop rule above every state costs at least 34. `evenswitch share` studies a cheaper start for the later states of an arc on the study data of a21oi_2, o22ai_1 and mux2i_2, and runs no ngspice. The first state of each arc, in the cell's order, is fitted as characterise fits it today. A later state starts from the first state's fitted edges. Its base keeps the first state's shape, and a chosen set of its parameters is fitted again on the later state's own points, each as a log ratio to the first state's value (m as a difference). A prior of a given weight, in bounds a unit of log ratio, can hold the ratios near zero when the points are few. The first state's residual can be carried as part of the later state's form, and the later state then gets its own residual through its own points as any fit does. A shared fit needs the three s0 loads of its initial set and at least five points, because leaving one point out of fewer would leave the rest on one slew line.

The free sets are one common ratio for a, b and e; a and b; a, b and e; those and m; a, b, e and c0; all but β and n; and all seven. The initial sets are the three s0 loads alone, or with the fastest slew at the lightest load, the slowest slew at the lightest load, both light corners, or both slow corners. Probes follow in the product's probe order. Each later state is fitted at every count up to 25 and judged at the lattice points that its fit did not take, on the tables tabulated from its fit with the product's index insertion, as the study judges (the model judge is kept for the unit tests of recovery).

A candidate is a shared start and a stop rule of the predicted test, with a least count of 5, 6, 7, 8, 10 or 13, rounds of 1, 2 or 3, a margin of 0.35, 0.5, 0.7 or 1.0 and a cap of 10, 13, 16 or 22. A later state whose shared start has not stopped by the cap falls back to its own fit under the product's rule. It then costs every point of both runs once, and it carries its own fit's error. A candidate qualifies when every later state is within the bound, and it is chosen as the study chooses its stop rule, by the least median transients a state, then the least worst count, then the least worst error. Each cell is also judged by the candidate chosen on the other two. The report, report/CORNER/share.txt, gives the median and worst error of every start at each count, the curve of the chosen start per later state and edge, the best rule of every start, the held-out cells and the transients of every written table with its own fits and with sharing.

Sharing is not part of characterise, because it did not hold on its held-out cells. Run 'evenswitch share -j 4, tt, 2026-12-20' on the data of the study above, with later states judged on their tabulated tables as the study judges, chose the three s0 loads and the fastest slew at the lightest load first, a, b, e and c0 free and the first state's residual carried, with least 5, rounds of 2, margin 0.7 and cap 10 (margin 1.0 on the study data of the earlier decks). On all three cells it stops every later state at 10 transients within the bound, and a three-state table then costs 54 transients against 102 with own fits (median 44 against 68 a written table, 494 against 782 in all). Judged by the candidate chosen on the other two cells, a21oi_2 stays at 0.95 and mux2i_2 at 0.96, but o22ai_1 reaches 1.09 of the bound, so the report's verdict is still not adopted. For the chosen start the median and worst error of the later states are 9.36 and 15.60 times the bound at 7 transients, and 0.71 and 0.97 at 10. Even the saving on all three cells leaves a three-state table at 1.6 times a table of one state, above the 1.5 that sharing was meant to reach.

Validation
----------

Validation judges what is written. Every arc of every characterised cell is run in ngspice at the points below, on each of its side states, and its late tables are compared with the greatest measured value over the side states at each point. A table is read by bilinear interpolation of its index and values, as OpenSTA reads it (tested against OpenSTA's report_dcalc in tests/liberty_tools.rs). The model of each side state is compared with its own runs beside it.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - set
     - points of each arc
   * - third points
     - the two log third points of every interval of the kit grid on both axes, a·(b/a)^(1/3) and a·(b/a)^(2/3) for adjacent index values a < b, which gives 12 by 12 = 144 points on a 7 by 7 grid
   * - outer lines
     - the same third points along the grid's four outer lines (the fastest and slowest slews and the lightest and heaviest loads), 4 by 12 = 48 points, where a slow input into a light load sits
   * - off-grid
     - three points drawn log-uniformly inside the grid with a fixed seed for each arc, each more than 5% in log from every index line
   * - fixed cases
     - the rows of tests/cases/validation/fixed.toml for the arc that the third points do not already hold
   * - seeded
     - the points that refinement after a validation miss seeded in the kit intervals that missed, as the model files of the arc's states record them

The stage reads the fit's points back from the residual nodes of the model file and fails when a validation point is one of them (within 1e-6 in log). It also fails when a validation point is a point of the study data under build/study, and it refuses a cell of the study set outright. The bound at a point is the larger of 5% of the ngspice value and 2 ps, for delay and for transition alike. An arc edge passes when the worst error of its written tables and the worst error of its models, over all points, side states, delays and transitions, are both at most the bound. The model is held to the bound as well because a coarse table can pass by chance where its model misses, as nand3_2 A rise did at a share of 0.2 (0.95 written against 1.04 for the model).

The gate reads every written table back from the library with liberty-db and fails when it differs from the judged table by more than 1e-6 relative.

The written table equals its model at its own index points, so a point judged there tests the model and not the interpolation. Index insertion splits intervals at their log midpoints, and the training points and probes lie on the kit grid and its log midpoints, so neither ever lands on a third point. Every third point therefore lies between the index points of the written tables, where the written error holds the interpolation error as well as the model's. The report gives, for each arc edge, the number of unseen points that are nodes of the written delay or transition table (slew and load both index values, within 1e-6 in log) and the number that lie on an index line of one axis only. A count above zero fails nothing, because the model is judged at those points all the same, and it normally comes from the fixed cases. The 48 points of the outer lines lie on an index line of one axis by construction and between nodes along it.

The report also gives each arc edge's table-model figure, the greatest distance of its written tables from the late model at four log steps of every interval on both axes, cell interiors included, as a multiple of the bound. It needs no ngspice run, and an error of the written table anywhere is at most the model's error there plus this figure.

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
     - 357.17
     - 349.96
   * - inv_8 A
     - fall_transition
     - 432.5
     - 462.5
     - 277.1
     - 277.14
     - 269.69
   * - inv_8 A
     - rise_transition
     - 528.1
     - 153.5
     - 253.2
     - 253.16
     - 249.39
   * - nand3_2 A
     - rise_transition
     - 528.1
     - 32.33
     - 233.9
     - 233.96
     - 231.99
   * - inv_8 A
     - cell_fall
     - 988.0
     - 0.5
     - −44.6
     - −44.65
     - −43.83

Measured and written values are from run 'evenswitch run -j 2, tt, 2026-12-20, six cells' with the decks of this release, whose largest step is (ramp + window)/1200. The two-copy decks at (ramp + window)/600 measured 357.39, 277.28, 253.20, 234.00 and −44.65 ps. The one-copy decks before them measured 357.35, 277.27, 253.19, 233.99 and −44.65 ps at these points, and the decks before them (the weak-drive window at a step of window/2000 and ngspice's default chgtol) 357.61, 277.47, 253.20, 233.95 and −44.65 ps.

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

Mapping
-------

The map command checks that Yosys maps a small design with the written late libraries and that OpenSTA times the result. The design, synth/decode_select.v, is a 2:4 decoder with an enable beside an inverted 2:1 multiplexer, a NOR2, an AOI21 and an OAI22 on inputs of their own, so that ABC can choose each of the six cell functions of the specification (inverter, 3-input NAND, 2-input NOR, AOI21, OAI22 and inverting multiplexer). With nor2_4 B rise written, ABC mapped the decoder with nand3_2 alone and the plain multiplexer with a21oi_1, so it chose no mux2i_1 until the multiplexer's output was inverted and no nor2_4 until the NOR2 had inputs of its own (DR-70). The library of every cell named by --cells is read from build/lib/late/CORNER. A cell without a library fails the check, unless signoff/pending holds signoff's row late:liberty:CELL/CORNER/present for it, in which case the report names it as not mapped. The scripts, logs and mapped netlist are written to build/map/CORNER, and the cell counts and the timed path to report/CORNER/map.txt, which is also printed.

Yosys reads each library with read_liberty -lib, synthesises the design flat and maps it with abc. Yosys 0.69 hands ABC every -liberty file as a library of its own, and ABC refuses a library of fewer than three cell classes, so the one-cell files cannot be given to abc as they are. ABC is given build/map/CORNER/cells.lib instead, which holds the header of the first file, each table template once and the cell groups of every file unchanged. Yosys and OpenSTA read the written files themselves. The abc script runs the optimisation steps of Yosys's default script and then dch and map in place of &dch and &nf, because &nf stops with a segmentation fault on the six-cell library. Each Yosys run gets its own TMPDIR under build/map/CORNER, because Yosys caches ABC's reading of a library under TMPDIR by its path and its modification time in whole seconds.

The mapped netlist is then proved equal to the design by a Yosys miter and sat, with each cell modelled by the function in its library. OpenSTA reads the libraries and the netlist, links the design and reports the longest unconstrained path at an input transition of 0.1 ns on every input and a load of 5 fF on every output. ABC estimates a cell's delay from the slope between the first and the second-last load of its tables, so a table needs three loads or more, which every written table has.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - check
     - fails when
   * - libraries
     - build/lib/late/CORNER is missing, a named cell has no library, a library is empty or cannot be split into its statements, a library holds a cell other than its own, or a .lib file of the folder belongs to no named cell.
   * - merge
     - Two libraries differ in their header (units, thresholds and conditions), give one template name two forms or hold the same cell.
   * - Yosys
     - yosys is not on PATH or exits with an error, or it prints a warning of its own. The error message quotes ABC's reason from stderr, such as a library of too few cell classes. ABC's own warnings, which Yosys prints after "ABC:", do not fail.
   * - unmapped gates
     - The mapped netlist holds a cell type that no library holds, Yosys's internal $_..._ gates among them, or it holds no cell.
   * - equivalence
     - sat finds inputs at which the mapped netlist and the design differ, or its success line is missing. Without an inverter among the cells ABC maps without an error into a netlist that does not compute the design, and the message then says that ABC found no inverter.
   * - OpenSTA
     - sta is not on PATH or exits with an error, prints a Warning or Error line, or reports no path, more than one path, no data arrival time, or a path through no cell or through a cell that no library holds.

CI runs the command after `evenswitch run` on the six cells, and ABC then chooses every one of them (Results gives the counts). ABC chooses cells by area and delay, so a cell the design could use may get no instance. A count of zero is reported and does not fail the check, because with the made-up tables of the integration tests ABC takes no nor2_4 or mux2i_1 for a correct mapping. An arc edge left out of its library is missing from OpenSTA's timing of every instance of that cell, so a path through it is timed without it and the reported path can be shorter than the longest one (DR-60). The report names each such arc edge with the count of instances that OpenSTA times without it. The 4:16 decoder of the specification is not mapped, because the path stage that sizes it is not built.

MIS sweep
---------

The MIS sweep measures how the delay and output transition of an arc change when the other input of a pair switches near the related pin. It runs on nand3_2 and nor2_4 once their model files are written, and it keeps the measured values, from which the factor table takes the shape of each shift in skew (Zero-skew arcs and replay). The sweep of the pairs of a21oi_1, o22ai_2 and mux2i_1 and the early library are not built yet, and they stand in signoff/pending (spec:mis/sweep-aoi-oai-mux and spec:mis/early-library).

Pairs and half-windows
~~~~~~~~~~~~~~~~~~~~~~

Every input pair of the cell record is swept in each of its side states and output edges, with each of its two inputs as the related pin in turn. Each of these is an ordered pair, and its other input is the aggressor. The skew σ is the aggressor's 50% crossing time minus the related pin's. The class of a pair is its stack relation and output edge as the cell stage finds them. The half of the skew axis on which the arc applies is derived again from the truth table (mis::half_window). It is σ ≥ 0 where either input alone switches the output and σ ≤ 0 where both are needed (R4-5), so both orders of a pair apply on the same half. A pair whose output does not switch when both inputs do, or of which one input alone switches the output and the other does not, is an error.

.. list-table::
   :header-rows: 1
   :widths: 14 18 40 14 14

   * - cell
     - class
     - pairs and side input
     - input edges
     - half
   * - nand3_2
     - parallel rise
     - A+B (C = 1), A+C (B = 1), B+C (A = 1)
     - fall
     - σ ≥ 0
   * - nand3_2
     - series fall
     - A+B (C = 1), A+C (B = 1), B+C (A = 1)
     - rise
     - σ ≤ 0
   * - nor2_4
     - parallel fall
     - A+B
     - rise
     - σ ≥ 0
   * - nor2_4
     - series rise
     - A+B
     - fall
     - σ ≤ 0

Three or more inputs that each switch the output alone can also switch all at once, which is faster than any pair. The cell stage lists such parallel groups from the truth table and leaves out a group that lies inside a larger one under the same side inputs. nand3_2 has one, its pull-up with A, B and C falling, which is run at zero skew at the nine points of the sweep. nor2_4 has none.

Deck
~~~~

mis.sp runs three copies of the cell in one transient, each from its own DC operating point and with its own load. In the first copy both inputs of the pair switch, the aggressor crossing 50% σ after the related pin. In each of the other two copies one input switches alone, at the same time as in the first copy, while the other input is held where it lets that input alone switch the output: a parallel input at its start level, a series input already at its end level. That is a side state of the input's own single-input arc. Every skew therefore has a d_single from the same run and step as its d_MIS (R4-2). Delay is measured from both inputs in the first copy, so the run at σ for (A, B) is also the run at −σ for (B, A). Both orders apply on the same half, so the zero-skew run serves both and every other skew of an order is a run of its own. A group run has one copy with every input of the group switching and one copy for each input alone.

Delay is taken from the input threshold to the output threshold and transition between the slew thresholds, divided by slew_derate_from_library, as in the arc decks. Every output must end within 1% of the supply of its rail, and a missing or failed measure of any copy fails the run with its deck named. MIS decks are batched like arc decks. A batch carries points of one pair or group, every point sets the pwl of each source and every load through alter, and every point is cached under its own one-point deck.

Skews
~~~~~

The sweep takes the first, middle and last slew and load of the cell's kit grid, 10, 122.5 and 1500 ps with 0.5, 11.4 and 260 fF for nand3_2 and 0.5, 11.22 and 251.78 fF for nor2_4, which gives nine lines for each ordered pair. The zero-skew runs come first and give each ordered pair's line its skew unit d_single + s, with s the slew. Each ordered pair is then run at 0.25, 0.5, 1 and 2 units on its own half. Up to three rounds of added skews follow. A round adds a skew halfway between neighbouring skews of a line whose delay shifts or transition shifts differ by more than the bound, widest excess first, until the line holds 17 skews. The bound is the larger of 2 ps and 5% of the smaller magnitude of d_MIS at the two neighbours, or of their MIS transitions for the transition shift. A difference that is not a number counts as past the bound.

An added skew whose measured delay and transition shifts both lie within the bound of the straight line between its two neighbours (mis::select::interpolate) closes its interval, and the two halves are not split again, even where their ends still differ by more than the bound. A shift that falls steadily over a wide interval is then held by the straight line between its measured skews and does not fill the line (DR-73). Here the bound is that of the added skew's own d_MIS and transition.

Three figures tell how well the measured skews resolve a line, and none of them fails the sweep.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - figure
     - definition
   * - open intervals
     - neighbouring skews whose shifts still differ by more than the bound and that no added skew has closed, once the rounds have run or the line holds 17 skews
   * - added skew off its line
     - the distance of an added skew's measured shifts from the straight line between its neighbours, over the bound, the worst of the line's last round
   * - tail
     - the larger of the delay shift and the transition shift at the farthest skew, 2 units from zero, each over the bound of that skew's own d_MIS or transition

A tail above 1 means that the aggressor still moves the delay or transition where the line ends.

Shifts, k and selectors
~~~~~~~~~~~~~~~~~~~~~~~

The MIS effect is kept as shifts in ps, Δ = d_MIS − d_single, for the delay and for the output transition apart, at every measured skew of the line's half in units of d_single + s. The sweep file stores d_MIS, d_single, both transitions and both shifts at each skew, so every shift comes from one run. The least and the greatest delay of a line, and the least and the greatest transition, are picked apart, each with its skew (mis::select::least and greatest). The selectors read only the half on which the arc applies, work on delays and transitions and never on ratios, and fail on a value that is not a number or on a line without a sample on its half. The least is the hold value and the greatest the setup what-if value.

k = d_MIS / d_single is given where d_single is positive and at least the floor of its class. The floor is measured from the zero-skew runs at half their step (Step). It is the least positive zero-skew d_single from which up every zero-skew run of the class moved k by less than 0.01 (mis::floors). Below the floor the shift alone stands, and a d_single that is negative or not a number gives no k. The plan's first figure for the floor was 40 ps in every class, the d_single at which a 2 ps error in d_MIS, the floor of the delay bound, moves k by 0.05. That figure was derived and not measured, and it left out the 5% branch of the bound (DR-75). The report prints it beside the measured floors.

Step
~~~~

The MIS runs use the step rule of the arc decks (Decks). The window is that of the single-input state, among the copies where one input switches alone, that settles last at the run's load, from its s0 lines in the model file. The lead, the time from the start of the first input ramp to the start of the last, lengthens the transient to t1 + lead + ramp + window, and the largest step is (ramp + lead + window)/1200. The sharpest output edge of the three copies is checked against that step, and a run whose edge spans fewer than 30 steps is run again with 36 steps across it, at a count of whole hundreds.

Every zero-skew run, of the pairs and of the group, is run again at half its largest step, which is the finer step where the edge rule ran it again. These runs set the floor of k of each class. The report gives for each class the largest move of k above the floor and the largest move of any delay. The command fails when a class has no k, which happens when k moved by 0.01 or more at the largest zero-skew d_single of the class, and when a run with a positive d_single gives no k at half its step. The sim test mis_k_step_sensitivity_at_one_sweep_point halves the step at DR-17's point, nand3_2 B with C at 1.5 ns and 0.5 fF, with either input related, and requires the ratio to move by less than 0.01.

Skew sign
~~~~~~~~~

On its own half of the skew axis the related pin switches the output, so two units from zero the aggressor moves its delay by a few picoseconds at most (5.9 ps in the measured sweep). With the skew sign inverted the aggressor leads there, and the delay from the related pin moves by about two units. After the regular skews the sweep therefore fails on any ordered pair and line whose delay shift at its farthest skew exceeds half a unit, and names the pair, slew and load. The sim test mis_skew_sign_on_nand3_2_a_with_b runs nand3_2 A with B at s0 and 4.02 fF, and requires k near 0.78 at zero skew and a later output when B trails A by the slew than when both switch together. The planted patch tests/faults/skew-sign.patch inverts the crossing times in mis.sp. A build with it fails its own sweep, so the fault is caught on a table that a correct build wrote (Replay).

Measured sweep
~~~~~~~~~~~~~~

The figures are from run 'evenswitch mis --cells nand3_2,nor2_4 -j 6 --build build-mis24, tt, 2026-12-21' (build-mis24/report/tt/mis.txt and the sweep files beside it), which started from an empty cache with the model files of the main build copied in. Its cost is given in Core time. Shifts and k are over every measured skew of the applying half, and a sample counts once for each ordered pair it serves.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 12 12 12 12 12 10

   * - class
     - cell
     - ordered pairs
     - samples, k defined
     - k at zero skew
     - k over the half
     - delay shift ps
     - transition shift ps
     - least d_single ps
   * - series rise
     - nor2_4
     - 2
     - 116, 116
     - 0.975 to 1.437
     - 0.879 to 1.437
     - −7.5 to 172.7
     - −28.8 to 33.2
     - 27.3
   * - series fall
     - nand3_2
     - 6
     - 398, 366
     - 0.859 to 10.353
     - 0.304 to 10.353
     - −13.6 to 245.5
     - −30.8 to 49.6
     - −7.4
   * - parallel rise
     - nand3_2
     - 6
     - 534, 534
     - 0.402 to 0.784
     - 0.402 to 1.143
     - −500.8 to 4.9
     - −701.5 to 6.5
     - 19.8
   * - parallel fall
     - nor2_4
     - 2
     - 164, 139
     - −1.711 to 0.776
     - −1.711 to 1.068
     - −236.9 to 1.4
     - −138.0 to 1.1
     - −76.7

Every parallel line speeds up at zero skew. Every series line slows down there except four at 10 ps, nand3_2 C with A at each load (shifts of −4.2 to −0.006 ps) and nor2_4 A with B at 0.5 fF (−1.0 ps). k of the series classes is largest at the slowest slew and lightest load, where d_single is smallest (10.353 for nand3_2 B with C at 1.5 ns and 0.5 fF), and reaches 1.802 at 11.4 fF (nand3_2 C with B at 1.5 ns). Away from zero skew k also crosses 1, up to 1.143 in parallel rise (nand3_2 C with B at 10 ps, 0.5 fF and 0.75 units) and 1.068 in parallel fall (nor2_4 B with A at 122.5 ps, 0.5 fF and 0.25 units), and down to 0.879 in series rise (nor2_4 A with B at 10 ps, 0.5 fF and −0.25 units) and 0.304 in series fall (nand3_2 C with A at 1.5 ns, 0.5 fF and −0.75 units). At 1.5 ns and 11.22 fF nor2_4 has a d_MIS of −54.6 ps at zero skew against a d_single of 73.1 ps with A related and 31.9 ps with B related, both above the floor, so k is −0.746 and −1.711 while the shifts of −127.7 and −86.5 ps are what the sweep keeps. At DR-3's point, nor2_4 at 1.5 ns and 0.5 fF, d_single is −8.0 ps with A related and −76.7 ps with B related, and d_MIS is −148.7 ps, so k is not given there.

.. list-table::
   :header-rows: 1
   :widths: 12 10 26 10 14 14 14

   * - class
     - floor of k, ps
     - at
     - k there
     - move of k at half the step there
     - largest move of k in the class
     - move of k for 2 ps in d_MIS there
   * - series rise
     - 27.3
     - nor2_4 B with A at 10 ps and 0.5 fF
     - 1.414
     - 0.0000
     - 0.0001
     - 0.073
   * - series fall
     - 12.6
     - nand3_2 B with A at 1.5 ns and 0.5 fF
     - 9.364
     - 0.0010
     - 0.0083
     - 0.159
   * - parallel rise
     - 19.8
     - nand3_2 A with C at 10 ps and 0.5 fF
     - 0.697
     - 0.0000
     - 0.0001
     - 0.101
   * - parallel fall
     - 10.1
     - nor2_4 B with A at 10 ps and 0.5 fF
     - 0.776
     - 0.0000
     - 0.0002
     - 0.198

In every class each zero-skew run with a positive d_single moved k by less than 0.01 at half its step, so every floor is the least positive zero-skew d_single of its class, and the sweep has no zero-skew run with a positive d_single below it. Two zero-skew runs of series fall (nand3_2 A with B and A with C at 1.5 ns and 0.5 fF, −7.4 ps) and the two of DR-3's point in parallel fall have a d_single at or below 0. With these floors k is given at DR-17's point, nand3_2 series fall at 1.5 ns and 0.5 fF with B related (d_single 12.6 ps, k 9.364 with A and 10.353 with C). There 2 ps in d_MIS moves k by 0.16, and with C as aggressor 5% of d_MIS (6.5 ps) moves it by 0.52, so the delay bound alone does not hold k to 0.05, and the fit, not built yet, must hold k at these points (spec:mis/fit and review:case-6/mis-factor in signoff/pending). The other runs of a line measure d_single again at their own step, up to 1.5 fs apart (nor2_4 B at 10 ps and 0.5 fF, 27.3 ps), so a d_single within 1e-4 of the floor below it counts as at the floor.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 16 14 14

   * - class
     - lines
     - lines with open intervals
     - worst added skew off its line
     - lines with a tail past the bound, worst
     - zero-skew delays at half the step
     - largest move of a delay, ps
   * - series rise
     - 18
     - 0
     - 0.90
     - 1, 1.09
     - 18
     - 0.030
   * - series fall
     - 54
     - 0
     - 0.87
     - 4, 2.94
     - 54
     - 0.130
   * - parallel rise
     - 54
     - 2
     - 1.83
     - 0
     - 81
     - 0.120
   * - parallel fall
     - 18
     - 0
     - 0.96
     - 0
     - 18
     - 0.036

Of the 144 lines, 124 took added skews, 492 in all, and two reached 17 skews (nand3_2 B with A and C with B, parallel rise at 10 ps and 11.4 fF). In 122 of the 124 the last round's added skews lay within the bound of the straight line between their neighbours. The other two are the lines with open intervals, nand3_2 C with B, parallel rise at 10 ps, at 0.5 fF (two open intervals at 15 skews, 1.83 off the line) and at 11.4 fF (three at 17 skews, 1.04). nand3_2 A with B, parallel rise at 10 ps and 260 fF, the case of DR-73, holds 9 skews, and its delay shift falls nearly in a straight line from −483.3 ps at zero skew to 0 at 1 unit.

Five series lines end with a tail past the bound: nor2_4 A with B at 10 ps and 0.5 fF (1.09), nand3_2 C with A at 0.5 fF and each slew (1.36, 1.63 and 2.94 at 10, 122.5 and 1500 ps) and nand3_2 C with B at 1.5 ns and 0.5 fF (1.17). In the worst, charge left on the internal node of the stack keeps d_MIS at 8.7 ps against 14.5 ps alone at −2 units, and a review run at −16 units measured 10.6 ps (DR-76). The open intervals and the tails stand as the listed miss review:mis/added-skews in signoff/pending. The factor table ends at 1 unit, and neither it nor the replay reads a skew beyond.

Halving the step moved any delay by at most 0.130 ps (nand3_2 A+C with C related at 122.5 ps and 260 fF) and k by at most 0.0083 (nand3_2 B+C with C related at 1.5 ns and 0.5 fF, k 8.987). At DR-17's point with B related k moved by 0.0056. The count of zero-skew delays holds one for each related pin of a run, so the group of nand3_2 adds 27 to parallel rise. At DR-3's point, where no k is given, the ratio with A related moved by 0.029.

With A, B and C falling together at zero skew, nand3_2's output rises 12.5 ps after the inputs at 10 ps and 0.5 fF, against 19.8 to 34.4 ps for one input alone, and 333.6 ps at 260 fF against 978.6 to 993.9 ps (k 0.336 to 0.341). At 1.5 ns and 260 fF the group gives 1,002.4 ps against 1,675.5 to 1,692.2 ps (k 0.592 to 0.598). Its output transition is 0.334 to 0.801 of that of A alone.

The notes' best-case NAND2 (Logical Effort Module, "Logical Effort Technique Provides a Delay Upper Bound") gives (3 + 2h)RC with both inputs falling together against (6 + 4h)RC for one input, a ratio of exactly 0.5 for every h. The report sets it beside the measured zero-skew k of every parallel pair of nand3_2 at 260 fF, where h, the load over the related pin's mean of rise and fall capacitance, is 63.2 to 64.8. k is 0.497 to 0.531 at 10 and 122.5 ps and 0.704 to 0.711 at 1.5 ns. The ratio is a figure and not a pass mark. The fitted figure beside it is in Measured replay.

Zero-skew arcs and replay
-------------------------

The MIS model of a pair is a zero-skew arc, fitted like a single-input arc, and a factor table that carries its shifts to other skews with the shape the sweep measured. The table is judged against direct ngspice runs of mis.sp at replay points that no fit, probe, judged point or sweep took, and a class whose table misses is left out of it and listed. All of it runs after the sweep in the same session of `evenswitch mis` or `evenswitch run`, from mis/zero.rs, mis/table.rs, mis/replay.rs and mis/run.rs.

Zero-skew arcs
~~~~~~~~~~~~~~

Every pair of the sweep gives two zero-skew arcs, one for each input as related pin, and nand3_2's pull-up group gives three. An arc is the delay from its related pin with every input of its pair or group crossing 50% at once, on the pair's own output edge. nand3_2 thus has 15 arcs (12 of pairs and 3 of the group) and nor2_4 has 4. Each arc is fitted twice on the same runs, once on d_MIS and once on d_single of the same input alone in the same deck (R4-2). Both fits use the single-input arc's form (the alpha-power base with the exact residual), cin and V_M of the related pin's single-input state, its seven training points, its probe order and its stop rule (least 34, rounds of 3, cap 49), so the pair gets a g and p of its own (DR-20).

The error that drives the probes and the stop is the worst of four values and k. The four are the delay and the transition of both copies, each over 5% or 2 ps. k is the predicted d_MIS over the predicted d_single against the run's own ratio, over 0.05, where the run's d_single is at least the floor of its class (Shifts, k and selectors). After the stop rule every arc is judged at the grid's outer third points and three off-grid draws of its pair or group, and an arc beyond its bound there is refined with the single-input arcs' rule, up to the same cap. The interior third points, which single-input arcs also take, are not judged for zero-skew arcs, to keep their runs within the CI time (review:mis/zero-judged in signoff/pending). A zero-skew arc still beyond its bound at the cap counts as a miss of its class in the replay's gate. Both inputs of a pair share one deck at every point, so a run serves both arcs and the cache answers the second.

Factor table
~~~~~~~~~~~~

The factor table of an input holds d_single, the single transition, and at each of its skews the delay shift, the transition shift and k, each a table on a slew and load grid of the input's own. k is NaN where d_single is below the floor of its class.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - part
     - rule
   * - skews
     - 0, 0.25, 0.5 and 1 times d_single + s on the arc's half. A skew measured by the sweep is added, one at a time and worst first, where a sweep line's straight lines through the table's skews miss that line's own delay or transition shift by more than 5% or 2 ps, or its k by more than 0.05.
   * - zero skew
     - d_MIS − d_single and the transition shift from the two zero-skew fits.
   * - parallel pair, other skews
     - The zero-skew shift times the sweep's shift over its zero-skew shift, read on each sweep line at the same skew over sqrt((d_single + s) · t_single), with t_single the single transition. Past a line's last measured skew its last shift holds.
   * - series pair, other skews
     - The sweep's shift in units of d_single + s, times d_single + s of the grid point, plus the bend of the fitted zero-skew shift there times the share the lines keep at that skew. The bend is the fitted shift less the fit's own shifts on the lines in units, read between the lines and times d_single + s, so it is 0 on a line. A line keeps its shift at the skew over its shift at zero skew, held to 0 to 1, and none where its zero-skew shift is 0.
   * - between sweep lines
     - Straight lines in log slew and log load between the sweep's three slews and three loads.
   * - grid
     - The kit grid, with a log midpoint inserted wherever straight-line interpolation misses d_MIS or the MIS transition by more than half its bound, or k by more than 0.025, read both as the ratio of the interpolated delays and as the interpolated k. An axis holds 48 points at most, and a factor that reached that is marked capped.

The shape forms were chosen by predicting the sweep's middle line and its four edge-middle lines from the outer ones, on the sweep's data alone. Over the two cells the worst delay error was 2.50 (nand3_2) and 1.61 (nor2_4) times the bound for the parallel ratio at the same skew in units of d_single + s, against 4.36 and 5.33 for the shift in units, and 1.77 and 0.54 for the series shift in units, against 445.8 and 7.30 for the ratio. Reading the parallel ratio at the same skew over sqrt((d_single + s) · t_single) brought the worst delay to 1.34 and 1.48 and the worst transition from 4.87 and 3.32 to 3.10 and 2.05. These figures came from a script over the sweep files that is not kept. The replay's results were looked at while the forms were tried, so the replay points are not unseen by that choice. The series pair's bend and kept share were chosen on direct runs at the 58 grid points of both cells that no fit, sweep or replay point takes, at zero skew and seven skews from −0.0625 to −0.75 units, with the faults of the replay cases below in view. There the worst error of the chosen form was 0.86 of the bound on nor2_4 and 1.51 on nand3_2. Those runs came from a cases file in a copy of the project and are not kept. The share of half the bound at the inserted midpoints leaves the other half to the fits and the shapes. At 0.1, the share of the late tables, nor2_4's table grew to 35 by 29 points, against 11 by 10 at 0.5.

Replay
~~~~~~

`evenswitch mis replay` runs mis.sp at four points of each cell, at zero skew and at 0.375, 0.5, 0.75 and 1 times d_single + s on each input's half, and at the replay cases. Where the table holds 0.375 or 0.75 itself, the midpoint between it and the table's next skew below is run as well, so interpolation in skew is always replayed. The unit is d_single + s of the replay's own zero-skew run.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - replay point (nand3_2, nor2_4)
     - why no fit, probe or sweep took it
   * - 282.3 ps, 32.33 or 31.65 fF
     - A grid point outside the training set, which no probe takes, at a slew and load the sweep does not run.
   * - 1500 ps, 0.707 fF
     - 1500 ps and 0.5 fF is a training point of every zero-skew arc (R4-4), and 0.707 fF is no lattice point. It lies within 0.1% of the outer third point 0.7077 fF (nand3_2) or 0.7064 fF (nor2_4) at which the zero-skew arcs are judged.
   * - 53.1 ps, 32.33 or 31.65 fF
     - A grid point outside the training set at s0.
   * - 859.6 ps, 0.6 fF
     - The first log third of the slowest slew interval, which no lattice holds, so the table's interpolation between grid slews is judged.

The replay cases of tests/cases/mis/replay.toml are runs kept for good between the sweep's lines, one input of a pair at a slew, load and skew each. A case runs its pair at zero skew at its point, which gives its unit, and then at its own skew. Its zero-skew run is compared and halved like those of the replay points, and both runs count in the case's class. The zero-skew probes are kept off the cases' points, as off the replay points. The file holds the nor2_4 series rise points 80.67 ps and 1.410 fF, 122.47 ps and 3.978 fF, 94.8 ps and 2.30 fF and 122.47 ps and 1.410 fF with B related at −0.125 units, the second with A related as well, and three points a quarter into grid intervals in log, each with both inputs related, at −0.375, −0.1875 and −0.75 units. The last three points took no part in choosing the form, although their results were seen before its last change.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - meaning
   * - cell
     - an MIS cell, without the sky130_fd_sc_hd__ prefix
   * - related, aggressor
     - the two pins of the pair, the first the related pin
   * - output
     - rise or fall, the pair's output edge
   * - slew_ps, load_ff
     - the point, inside the table's grid
   * - skew_units
     - in units of d_single + s of the case's zero-skew run, on the input's half (negative where the aggressor crosses first), at most 1 either side
   * - note
     - why the point was chosen

A case that names no input of the table, lies off its half or grid, sits on a replay point, repeats another case or has an unknown or missing key fails the replay. Cases at one point and pair share one zero-skew run. Points within a thousandth in log of each other, in slew and in load, count as one, since the file keeps four or five figures, so the probes also keep off the lattice points beside a case. The replay fails when a replay point or case is a fit, probe or sweep point, and when a replay deck's cache key is in the keys file of the fits and the sweep. Every input is compared with its own table at its own skew. The table is read with straight lines in slew, load and skew, as OpenSTA reads a Liberty table. d_MIS is d_single plus the delay shift, and the MIS transition is the single transition plus the transition shift. k is judged where the run's own d_single, from the same deck, is at least the floor, both as the ratio of the interpolated delays and as the interpolated k where its points define it. nand3_2's group is replayed with A, B and C at zero skew. Every zero-skew replay run is run again at half its largest step, and the replay fails when k moves by 0.01 or more, or is defined at one step and not at the other (mis::replay::check_halved).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - replayed figure
     - bound
     - fails the class when
   * - k, where the run's d_single is at least the floor
     - 0.05 absolute
     - above the bound
   * - d_MIS and the MIS transition
     - 5% or 2 ps
     - above the bound
   * - zero-skew arcs of the class at their judged points
     - their error figure
     - above 1 at the cap

The gate fails CI when a class misses and is not in signoff/pending as mis:CORNER/CELL/CLASS (mis:tt/nand3_2/series_fall, for example), when a listed class passes, and when a mis: row of a replayed cell names no class. A listed class is left out of the written table, lib/factors/CORNER/CELL.toml. No class gets a wider figure.

The planted patch tests/faults/skew-sign.patch puts the aggressor's crossing the skew before the related pin's where the convention puts it after. A build with it fails its own sweep (Skew sign), so the fault is caught by replaying a table that a correct build wrote. tests/cases/mis/nor2_4.factors.toml is nor2_4's written table, which holds the series rise class alone, and .ci/run fails when it differs from the table the build writes. The sim test mis_replay_of_the_committed_nor2_4_table replays it at its four points and its replay cases and requires the class to pass. The [[fault]] entry skew_sign of signoff/late.toml runs that test on the patched copy and expects "series rise misses", which the patched build prints with a k error of 6.437 at 1500 ps, 0.707 fF and 1 unit.

Measured replay
~~~~~~~~~~~~~~~

The figures are from the run 'evenswitch run -j 2' of .ci/run on a clean clone (build/report/tt/mis_replay.txt, tt, 2026-12-21). The replay is deterministic, and run 'evenswitch mis replay --cells nor2_4,nand3_2 -j 7' on the sweep and zero-skew files of run 'evenswitch mis --cells nor2_4,nand3_2 -j 7' wrote the same figures.

.. list-table::
   :header-rows: 1
   :widths: 12 12 8 22 22 24

   * - cell
     - class
     - runs
     - worst k error
     - worst delay and transition, over the bound
     - verdict
   * - nor2_4
     - series rise
     - 62
     - 0.020 (A with B, 528.1 ps, 1.828 fF, −0.1875 units, a case)
     - 0.45 (the same run), 0.56 (B with A, the same point and skew)
     - within, written
   * - nand3_2
     - series fall
     - 156
     - 0.117 (C with A, 859.6 ps, 0.6 fF, −0.375 units)
     - 2.45, 1.15
     - misses, listed
   * - nand3_2
     - parallel rise
     - 168
     - 0.049
     - 1.04 (53.1 ps, 32.33 fF), 1.76 (282.3 ps, 32.33 fF)
     - misses, listed
   * - nor2_4
     - parallel fall
     - 48
     - 0.087 (A with B, 859.6 ps, 0.6 fF, 0.625 units)
     - 1.29, 1.84 (53.1 ps, 31.65 fF)
     - misses, listed

Eleven zero-skew arcs stopped at 34 transients, the nine of nand3_2's parallel rise at 0.36 to 0.53 of their bound at their judged points, and nor2_4 B with A (parallel fall) and A with B (series rise) at 0.64 and 0.86. nand3_2 C with A and C with B (series fall) and nor2_4 B with A (series rise) took one round after a miss, to 37 transients and 0.70, 0.93 and 0.89. Four series fall arcs of nand3_2 and nor2_4 A with B (parallel fall) reached the cap of 49 still beyond their bound (4.31, 1.15, 4.19, 1.38 and 1.01), with their worst points at 1135.5 to 1332.8 ps and 0.5 to 1.03 fF. At the first of them, nand3_2 A with B at 1135.5 ps and 0.5 fF, a review run measured d_single 14.28 ps against a floor of 12.61 ps and k near 8, where a d_single error of 0.51 ps, a quarter of its bound, moves k by 0.216. The floor of k is the measurement's resolution (Step) and is not raised to the model's reach, so the class stays listed. The parallel classes miss on the shape between the sweep's lines at 11.4 and 260 fF, most of all on the transition. nor2_4 series rise holds 0.32 of the delay bound, 0.43 of the transition bound and k to 0.018 at the four replay points, and its 22 case runs are within 0.56. Halving the step at the replay points moved k by 0.0028 at most (nand3_2 C with B, series fall, 1500 ps and 0.707 fF).

The fitted zero-skew k at large h is the ratio of the fitted g of d_MIS and of d_single. It is 0.498 to 0.502 for the six parallel arcs of nand3_2 and 0.333 to 0.335 for its three group arcs, against the notes' 0.5 for a NAND2 with both inputs together (Logical Effort Module), and 0.455 and 0.477 for nor2_4's parallel fall. The series arcs give 1.006 to 1.033.

Units
-----

Inside the program every time is in seconds, every capacitance in farads and every voltage in volts. The model and process files carry a unit suffix on each key that has a unit (tau_ps, s0_ps, cin_ff, vm_v, slews_ps, loads_ff, ta_ps, tb_ps_per_ff, c0_ff, transition_slope_ps_per_ff), and g, p, p_inv, m∞, m0 and q have none. The alpha-power parameters e, β, n and m are taken with s in ps and C in fF, so e is in ps^β per fF^β and m in ps per ps. The corner record keeps thresholds in percent and the kit's unit strings with their values in seconds and farads. Liberty files are written in the kit's units (1ns and 1pf at tt), and the writer fails when a unit string disagrees with the scale applied to the tables.

Results
-------

The figures below are from run 'evenswitch run -j 7, tt, 2026-12-21, six cells' on the built-in default, with `evenswitch tau`, `evenswitch map`, `signoff run signoff/late.toml` and `evenswitch report` after it. It ran on the cache of the runs of the release before, whose decks are the same, so ngspice ran only the three probes and the seeded point of the one state refined after a validation miss, and the validate step ran none. build/report/tt/validation.txt holds the same table after each run. The unseen points are the third points, the outer lines, the three draws, the fixed cases and the seeded points of the arc, and the nodes column counts those that are index points of the written tables (the fixed cases). The transients are those of the written table, the sum over the side states it covers. The model column is the worst side state, and validation.txt also lists each side state's model against that state's own runs (worst 0.79, o22ai_2 A2 fall with A1 = 0, B1 = 1, B2 = 1).

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 8 13 13 12

   * - arc and output edge
     - transients
     - unseen points
     - nodes
     - written table, times the bound
     - model, times the bound
     - table-model, times the bound
   * - inv_8 A rise
     - 34
     - 199
     - 3
     - 0.71
     - 0.82
     - 0.17
   * - inv_8 A fall
     - 34
     - 199
     - 3
     - 0.54
     - 0.55
     - 0.15
   * - nand3_2 A rise
     - 34
     - 196
     - 1
     - 0.43
     - 0.45
     - 0.17
   * - nand3_2 A fall
     - 34
     - 196
     - 1
     - 0.66
     - 0.67
     - 0.16
   * - nand3_2 B rise
     - 34
     - 195
     - 0
     - 0.36
     - 0.40
     - 0.14
   * - nand3_2 B fall
     - 34
     - 195
     - 0
     - 0.57
     - 0.61
     - 0.16
   * - nand3_2 C rise
     - 34
     - 195
     - 0
     - 0.34
     - 0.38
     - 0.12
   * - nand3_2 C fall
     - 34
     - 195
     - 0
     - 0.64
     - 0.63
     - 0.13
   * - nor2_4 A rise
     - 34
     - 195
     - 0
     - 0.87
     - 0.86
     - 0.17
   * - nor2_4 A fall
     - 34
     - 195
     - 0
     - 0.43
     - 0.42
     - 0.17
   * - nor2_4 B rise
     - 37
     - 196
     - 0
     - 0.54
     - 0.50
     - 0.19
   * - nor2_4 B fall
     - 37
     - 196
     - 0
     - 0.61
     - 0.67
     - 0.15
   * - a21oi_1 A1 rise
     - 34
     - 195
     - 0
     - 0.60
     - 0.64
     - 0.13
   * - a21oi_1 A1 fall
     - 34
     - 195
     - 0
     - 0.36
     - 0.37
     - 0.17
   * - a21oi_1 A2 rise
     - 34
     - 195
     - 0
     - 0.56
     - 0.60
     - 0.16
   * - a21oi_1 A2 fall
     - 34
     - 195
     - 0
     - 0.34
     - 0.31
     - 0.14
   * - a21oi_1 B1 rise
     - 3 × 34 = 102
     - 195
     - 0
     - 0.25
     - 0.64
     - 0.17
   * - a21oi_1 B1 fall
     - 3 × 34 = 102
     - 195
     - 0
     - 0.55
     - 0.64
     - 0.14
   * - o22ai_2 A1 rise
     - 3 × 34 = 102
     - 195
     - 0
     - 0.19
     - 0.30
     - 0.15
   * - o22ai_2 A1 fall
     - 3 × 34 = 102
     - 195
     - 0
     - 0.35
     - 0.71
     - 0.17
   * - o22ai_2 A2 rise
     - 3 × 34 = 102
     - 195
     - 0
     - 0.23
     - 0.36
     - 0.17
   * - o22ai_2 A2 fall
     - 3 × 34 = 102
     - 195
     - 0
     - 0.40
     - 0.79
     - 0.14
   * - o22ai_2 B1 rise
     - 3 × 34 = 102
     - 195
     - 0
     - 0.24
     - 0.58
     - 0.15
   * - o22ai_2 B1 fall
     - 3 × 34 = 102
     - 195
     - 0
     - 0.43
     - 0.62
     - 0.17
   * - o22ai_2 B2 rise
     - 3 × 34 = 102
     - 195
     - 0
     - 0.28
     - 0.56
     - 0.18
   * - o22ai_2 B2 fall
     - 3 × 34 = 102
     - 195
     - 0
     - 0.43
     - 0.75
     - 0.16
   * - mux2i_1 A0 rise
     - 2 × 34 = 68
     - 195
     - 0
     - 0.29
     - 0.34
     - 0.16
   * - mux2i_1 A0 fall
     - 2 × 34 = 68
     - 195
     - 0
     - 0.42
     - 0.46
     - 0.16
   * - mux2i_1 A1 rise
     - 2 × 34 = 68
     - 195
     - 0
     - 0.29
     - 0.34
     - 0.16
   * - mux2i_1 A1 fall
     - 2 × 34 = 68
     - 195
     - 0
     - 0.42
     - 0.46
     - 0.16
   * - mux2i_1 S positive unate rise
     - 34
     - 195
     - 0
     - 0.10
     - 0.12
     - 0.09
   * - mux2i_1 S positive unate fall
     - 34
     - 195
     - 0
     - 0.25
     - 0.19
     - 0.10
   * - mux2i_1 S negative unate rise
     - 34
     - 195
     - 0
     - 0.43
     - 0.45
     - 0.13
   * - mux2i_1 S negative unate fall
     - 34
     - 195
     - 0
     - 0.49
     - 0.52
     - 0.15

Every arc edge is within the bound and written. One side state was refined after a validation miss. At its stop, the model of nor2_4 B (A = 0) missed by 1.26 times the bound, in rise_transition at 92.7 ps and 0.5 fF. Its light-load rise_transition stays near 24.5 ps up to a 40 ps input and then climbs to 35.7 ps at 92.7 ps and 42.9 ps at 161.8 ps, so it bends between the kit slews of 53.1 and 122.5 ps, where the column, farthest order takes no probe. One round took probes at 80.7 ps and 0.5 fF, 122.5 ps and 0.5 fF and 80.7 ps and 0.84 fF, and seeded a judged point at 63.6 ps and 0.74 fF. The state then passed at 37 transients, and its written rise tables stand at 0.54 of the bound (34.65 ps against 35.73 ps at the same point). The release before left this arc edge out at 1.27. The worst arc edge is now nor2_4 A rise at 0.87 (rise_transition at 1.5 ns and 44.7 fF, 389.8 ps against 407.5 ps). Every other side state takes 34 transients, the least count of the rule, so a written table takes 34, 68 or 102 for one, two or three side states, against 49 for a full 7 by 7 table of one side state. The five fixed cases are within 0.17 to 0.54 of the bound. Of the 5,660 validation points, 159 were run a second time at the step of their own edge (5,819 runs), and 30 of the 1,037 characterisation points (1,067 runs).

build/report/tt holds the error histograms. Against ngspice at the 6,642 unseen points, which hold 13,284 table values (a delay and a transition for each output edge), the signed error of the tables has a median of −0.009 of the bound and a median size of 0.038, and its greatest size is 0.87. Against the kit's shipped tables, as signoff's reference check lists them at 18,942 index points, the median signed error is −7.94% and the median size 8.31%, so this project's ngspice runs are faster than the kit's tables at most points. The largest sizes are at near-zero kit values of falling delays at slow slews.

The process constants from inv_1 were τ = 10.92 ps and p_inv = 2.47, with s0 = 53.13 ps (inv_1's fan-out-of-four transition was 65.6 ps). signoff's kit median error over the written tables was 8.31% and its last line was SIGNOFF PASS. `evenswitch map` mapped synth/decode_select.v to 6 inv_8, 4 nand3_2, 1 nor2_4, 1 a21oi_1, 1 o22ai_2 and 1 mux2i_1, proved it equal to the design and timed address[0] to decoded[0] through 3 cells at 200.8 ps. No arc edge is left out, so OpenSTA times every path through the six cells.

The logical-effort report (build/report/tt/logical_effort.txt) prints g and p per arc and edge beside the Logical Effort Module's values ("Logical Effort of Common Logic Gates", "Parasitic Delay of Common Logic Gates"). g_s0 and p_s0 are from the three loads at s0, on the same basis as τ and p_inv, and are the ones compared. The figures are not pass marks. The study report gives the same figures for the study cells, the AOI, OAI and mux kinds among them (Study).

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 12 14 12

   * - arc
     - edge
     - g_s0
     - notes' g
     - p_s0 / p_inv
     - notes' p
   * - inv_8 A
     - rise, fall
     - 1.394, 0.616
     - 1
     - 1.156, 0.679
     - 1
   * - nand3_2 A
     - rise, fall
     - 1.392, 1.433
     - 5/3
     - 1.397, 1.143
     - 3
   * - nand3_2 B
     - rise, fall
     - 1.359, 1.400
     - 5/3
     - 1.732, 1.382
     - 3
   * - nand3_2 C
     - rise, fall
     - 1.357, 1.395
     - 5/3
     - 1.959, 1.460
     - 3
   * - nor2_4 A (B = 0)
     - rise, fall
     - 2.829, 0.610
     - 5/3
     - 2.104, 1.008
     - 2
   * - nor2_4 B (A = 0)
     - rise, fall
     - 2.868, 0.624
     - 5/3
     - 1.593, 0.779
     - 2
   * - a21oi_1 A1 (A2 = 1, B1 = 0)
     - rise, fall
     - 2.829, 1.004
     - none
     - 2.267, 1.317
     - none
   * - o22ai_2 A1 (A2 = 0, B1 = 1, B2 = 0)
     - rise, fall
     - 2.757, 0.982
     - none
     - 3.246, 1.797
     - none
   * - mux2i_1 A0 (A1 = 0, S = 0)
     - rise, fall
     - 2.870, 1.017
     - 2
     - 1.823, 1.403
     - 4
   * - mux2i_1 S positive unate (A0 = 1, A1 = 0)
     - rise, fall
     - 5.349, 1.904
     - none
     - 3.405, 2.965
     - none

τ is fitted to inv_1's mean of rise and fall, so inv_8's rise and fall lie on either side of the notes' 1. nand3_2's g is 0.81 to 0.86 of the notes' 5/3 and its p_s0/p_inv 0.38 to 0.65 of their 3, growing from pin A to pin C. The cells with a series pull-up (nor2_4, a21oi_1, o22ai_2 and mux2i_1) have a rising g near 2.8, about 1.7 times the notes' 5/3 for a NOR2, and a falling g near 0.6 to 1.0. mux2i_1 S drives its output through the internal select inverter, so its g is the highest of the six cells. The table shows the first side state of each arc, and build/report/tt/logical_effort.txt holds every state. The causes of these differences were not studied.

Index insertion
~~~~~~~~~~~~~~~

The share of the bound at which an interval is split is chosen on cells that the validation never sees. `evenswitch insertion` makes the table below from the data of `evenswitch study` and runs no ngspice. Each arc state of the ten study cells is fitted as characterise would fit it. The stop rule is read off the arc state's lattice runs in the column, farthest order, and the alpha-power base and residual are fitted on that many points. The cell models are then tabulated at every share of the table, with an index pair for each table and with one for the cell, and the Liberty text of each cell is built as its late library would hold it with every arc edge. For each share the command reports the least and greatest points on the slew and load axes, the size of the ten cells' Liberty text and the greatest table-model figure over the 48 arc edges. At the judged points it also gives the worst error of the written tables and of the models, the added error (the written table's error over the bound less the model's at the arc edge whose written error is worst) and how many judged points are nodes of the written tables. The written tables are judged against the greatest run over side states, and each side state's model against its own runs, as in Validation. The command fails when the study data, a cell record or the corner record under the build folder is missing, and it names `evenswitch study` in the error. Its runs are named 'evenswitch insertion -j N, CORNER, date'.

The judged points are the study lattice points that no side state's fit took. Every side state of an arc takes the same 34 points, so 135 points of each of the 48 arc edges are judged, 6,480 in all, each in the delay and the transition table (12,960 table points). The study lattice is the kit grid and its log midpoints, and insertion splits an interval at its log midpoint, so most judged points are nodes of the written tables, where a table holds its model exactly, or points at which insertion compared the table with its model. The written error at the judged points therefore says little about tabulation. The table-model figure, the written tables' greatest distance from the model over four log steps of every interval with the cell interiors included, is the main figure.

The figures below are from run 'evenswitch insertion -j 4, tt, 2026-12-20', on the study data of the ten cells that doc/study_tt.txt reports (Study). Every arc state stopped at 34 transients under the predicted rule with least 34, rounds of 3 and margin 1.0. At a share of 0.1 with an index pair for each table, the written errors and node counts are those of the chosen rule's table of written tables in doc/study_tt.txt, which judges the same tables at the same points. The size is that of the Liberty text of the ten cells with every arc edge written, in KB of 1000 bytes, and the errors are multiples of the bound.

.. list-table::
   :header-rows: 1
   :widths: 7 11 10 10 9 10 10 10 10 13

   * - share
     - index pair
     - slew points
     - load points
     - size, KB
     - table-model
     - written worst
     - model worst
     - added
     - judged points on nodes
   * - 0.01
     - each table
     - 13 to 82
     - 14 to 95
     - 3493
     - 0.03
     - 0.82
     - 0.87
     - 0.00
     - 12726
   * - 0.05
     - each table
     - 9 to 39
     - 8 to 44
     - 786
     - 0.10
     - 0.82
     - 0.87
     - 0.00
     - 11417
   * - 0.1
     - each table
     - 7 to 33
     - 7 to 30
     - 486
     - 0.20
     - 0.82
     - 0.87
     - 0.00
     - 10416
   * - 0.15
     - each table
     - 7 to 21
     - 7 to 25
     - 358
     - 0.30
     - 0.82
     - 0.87
     - 0.00
     - 9604
   * - 0.2
     - each table
     - 7 to 19
     - 7 to 22
     - 284
     - 0.39
     - 0.82
     - 0.87
     - 0.00
     - 8946
   * - 0.3
     - each table
     - 7 to 17
     - 7 to 19
     - 233
     - 0.50
     - 0.82
     - 0.87
     - 0.00
     - 7897
   * - 0.1
     - one for the cell
     - 21 to 36
     - 18 to 35
     - 825
     - 0.20
     - 0.82
     - 0.87
     - 0.00
     - 12024
   * - 0.2
     - one for the cell
     - 15 to 22
     - 12 to 23
     - 457
     - 0.36
     - 0.82
     - 0.87
     - 0.00
     - 11272
   * - 0.3
     - one for the cell
     - 12 to 19
     - 11 to 20
     - 337
     - 0.45
     - 0.82
     - 0.87
     - 0.00
     - 10720
   * - 0.5
     - one for the cell
     - 11 to 13
     - 8 to 16
     - 242
     - 0.69
     - 0.82
     - 0.87
     - 0.00
     - 9124

The last column counts table points out of 12,960. At every share the worst written error is 0.82 on nor2_2 B fall, and tabulation adds nothing there at two decimals. The worst model error, 0.87, is that of one side state of a21oi_2 B1 fall against its own runs. The written table of that arc edge is judged against the greatest run over its three side states and stands at 0.79 at a share of 0.1 (doc/study_tt.txt).

The share is 0.1 with an index pair for each table. It gives the smallest files at which the written tables stay within a quarter of the bound of their model everywhere (0.20, greatest on nor2_2 B fall), which leaves three quarters of the bound to the model. The next share, 0.15, takes 358 KB but reaches 0.30. One index pair for the cell needs larger files for a like figure, 825 KB at 0.20 against 486 KB at 0.20 at a share of 0.1, and 457 KB at 0.36 against 284 KB at 0.39 at a share of 0.2. With an index pair for each table the table-model figure is 1.7 to 2 times the share from 0.05 to 0.3, because insertion compares the table with the model only halfway along the intervals on grid lines.

On the six cells the written tables hold 8 to 23 points on the slew axis and 7 to 32 on the load axis, with a table-model figure of 0.09 to 0.19, and the libraries take 35 KB (inv_8) to 64 KB (nand3_2), 313 KB in all. These figures are from run 'evenswitch run -j 7, tt, 2026-12-21, six cells' (Results).

Core time
~~~~~~~~~

Run 'evenswitch bench -j 2, tt, 2026-12-20, six cells' characterised and validated the built-in default, the six cells, twice from empty caches on two cores (taskset -c 2,3) with the decks of this release. Core seconds are the user and system time of the ngspice processes, and the bench ran while other work loaded the machine's other cores (a load average near 7 on eight cores). The cost of a process start and of a transient follows from the two halves, because they ran the same points in different numbers of processes, and the bench prints both. Time points are the mean of the time_points measure over the 6,840 arc transients in the cache of the batched half, the points run again at the step of their own edge among them. The other 46 points are pin-capacitance and V_M runs.

The earlier rows cannot be repeated at HEAD, because the bench runs only the decks and the built-in default of the commit it is built from. The first was run with the same command at the last commit of the release before the previous one (028a597), with time points counted from the ngspice logs of a copy built with its logs kept, since that commit does not count them. The second and third are the benches of the previous release on inv_8 and nand3_2, at 374287d before each input edge had a copy of its own, and with two copies at the largest step of (ramp + window)/600.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 12 12 10 10

   * - decks
     - points
     - processes, one a point and batched
     - core s, one a point
     - core s, batched
     - core s a start
     - core s a transient
     - time points a transient
   * - weak-drive window, window/2000, one copy (028a597)
     - 705
     - 705, 63
     - 549.4
     - 281.1
     - 0.42
     - 0.36
     - 5,154
   * - s0 lines, (ramp + window)/600, one copy (374287d)
     - 899
     - 899, 72
     - 399.9
     - 153.1
     - 0.30
     - 0.15
     - 1,326
   * - s0 lines, (ramp + window)/600, two copies
     - 935
     - 935, 86
     - 482.1
     - 137.9
     - 0.41
     - 0.11
     - 697
   * - s0 lines, (ramp + window)/1200 and the edge rule, two copies, six cells
     - 6,886
     - 6,886, 542
     - 4,318.1
     - 1,655.4
     - 0.42
     - 0.21
     - 1,310

On the two cells the point counts differ because the release before judged the lattice less the fit where the later ones judge about 195 points an arc state, and because the characterisation takes 34 transients an arc state where the one-copy row took 25. Two copies run both edges in one window instead of two windows in turn, so a transient carried about half the time points of the one-copy decks. The count of 1200 and the edge rule of this release double the time points of a transient to 1,310 and raise its cost from 0.11 to 0.21 core-s (Decks). A start costs 0.42 core-s as before. Batches cut the core time by a factor of 2.61, against 3.50 on the two cells at the count of 600, since a transient is now a larger share of a point. All 6,886 points gave the same measures in both halves. In the batched half validation took 1,235.2 ngspice core-s for its 5,819 runs (the 159 run again included) in 133 processes, and characterisation 423.7 core-s for its 1,067 runs in 409 processes. Characterisation processes are many and small because each probe round of an arc state is a batch of its own.


The cost of the MIS sweep was measured by run 'evenswitch mis --cells nand3_2,nor2_4 -j 6 --build build-mis24, tt, 2026-12-21' (MIS sweep) from an empty cache, with the model files of the main build copied in, on cores 2 to 7 of a loaded eight-core machine. The runs include those run again at the step of their own edge and the zero-skew runs at half their step, and decks that the cache answered within the invocation are not counted. An MIS run simulates three copies of the cell over a transient that also covers the lead, where an arc transient has two copies (0.21 core-s).

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 12 12 12

   * - cell
     - pair states and groups
     - runs
     - processes
     - core s
     - core s a run
   * - nand3_2
     - 6 and 1
     - 963
     - 82
     - 445.8
     - 0.463
   * - nor2_4
     - 2
     - 341
     - 61
     - 226.4
     - 0.664

The sweep of the two cells thus takes 1,304 runs and 672.1 core-s on the loaded cores, where the plan gave the sweep of the 21 pair states of the six cells about 1,700 runs and 450 core-s (architecture, Budgets). The pairs of a21oi_1, o22ai_2 and mux2i_1 are not swept and not counted. CI runs the sweep from an empty cache as the last step of `evenswitch run`. In the CI run of a clean clone at 1a76aea on two cores (taskset -c 0,1, 2026-12-21) the same 1,304 runs took 485.8 core-s, 0.373 core-s a run, which is the figure the budget counts.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 12 12 12

   * - cell, CI run at 1a76aea
     - pair states and groups
     - runs
     - processes
     - core s
     - core s a run
   * - nand3_2
     - 6 and 1
     - 963
     - 54
     - 294.5
     - 0.306
   * - nor2_4
     - 2
     - 341
     - 28
     - 191.3
     - 0.561

That CI run took 2,178 s in all, against 1,670 s for the release before, and signoff's faults check took 299 s of it with the skew_sign fault, against 190 s. The sweep adds about 4 minutes of ngspice on two cores. At that run's 485.8 core-s for 8 pair states and one group, the 21 pair states of the six cells would take about 1,100 core-s, some 9 minutes on two cores, and bring CI near 42 minutes, close to the plan's 45.

The zero-skew arcs and the replay come after the sweep in the same session. The figures below are from the CI run of a clean clone at 4bfa588 on two cores (taskset -c 0,1, 2026-12-21), from build/report/tt/mis_replay.txt of that run. The runs include those run again at the step of their own edge and the replay's runs at half their step, and the cache answered the zero-skew runs at the sweep's points.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cell, CI run at 4bfa588
     - zero-skew runs
     - from the sweep's cache
     - zero-skew core s
     - replay runs
     - replay core s
     - core s a run
   * - nand3_2
     - 636
     - 32
     - 285.1
     - 320
     - 148.8
     - 0.454
   * - nor2_4
     - 230
     - 10
     - 152.0
     - 99
     - 69.4
     - 0.673

Together with the sweep (1,304 runs, 663.1 core-s) the MIS stage took 2,589 runs and 1,318.5 core-s. That CI run took 2,780 s, past the plan's 45 minutes, and signoff's faults check took 381 s of it. Other work loaded the machine's remaining cores during that run, and the same characterisation that took 1,571.9 core-s in the CI run at 4897de1 took 1,906.1 core-s here, 21% more, and the same sweep 663.1 core-s against 476.0. A second clean clone, at b751be7 with nothing else running, took 2,679 s, 21 s inside the plan's 45 minutes, with 1,884.3 core-s of characterisation, 1,308.3 core-s of MIS (sweep 640.0) and 362 s of faults check. The same work thus cost about a fifth more core time than at 4897de1, and the margin to 45 minutes is small. The plan counted about 200 core-s for the zero-skew arcs at 34 transients and 350 for the replay with the early library (architecture, Budgets). Here the zero-skew arcs cost 437.1 core-s, because five of the 19 reach the cap of 49 and every arc is judged at 51 to 58 points, and the replay without the early library 218.2 core-s.

