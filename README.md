# evenswitch

evenswitch predicts the NLDM delay and transition tables of sky130_fd_sc_hd cells from a few ngspice runs per timing arc. Each arc is fitted with the logical-effort delay d = τ(g·h + p) blended with an alpha-power input-slew term, refined by probes until a stop rule holds, tabulated on the kit's own index grid, and one Liberty file is written per cell.

This release characterises the six cells of the specification (inv_8, nand3_2, nor2_4, a21oi_1, o22ai_2 and mux2i_1) at the tt corner from 34 transients a side state (37 for the one state refined after a validation miss), against 49 for the full grid. Every side state's model is judged against direct ngspice runs at the log third points of every interval of the kit grid and along its four outer lines, where no written table has an index point, and at three seeded off-grid points and the fixed cases, before anything is written. A state whose model misses there gets probes beside its worst miss and a fresh judgement, with a seeded point added in each kit interval that missed, up to 49 transients. The written tables are then judged at the same points, and every arc edge of the six cells is within the bound there. nor2_4 B rise, which the release before left out at 1.27 times the bound, took one round of three probes at the light-load bend of its rising transition and is written at 0.54. The base form, probe order and stop rule were chosen on a study set of ten other cells (inv_2, inv_4, inv_12, nand3_1, nand3_4, nor2_1, nor2_2, a21oi_2, o22ai_1 and mux2i_2), after the alpha-power base and the light-column order had been prototyped on inv_8 A and nand3_2 A (reference manual, Choices made after seeing the validation cells). The choice was judged on four check cells that took no part in it (inv_6, nand2_4, nor2_8 and nand4_1), and a unit test holds the product to the chosen line of the study report. Each output edge is simulated from the DC state on its own copy of the cell, each transient is windowed by its arc state's own s0 lines, and a point whose output edge is sharp against the largest step is run again at a finer one (reference manual, Decks). Yosys maps a small design with the written libraries and OpenSTA times it in CI, and a planted g swap on a21oi_1, a τ written in ns and an inverted skew sign in the MIS deck are caught by sign-off. samples/ holds the late library of a21oi_1, which sign-off compares with the one just built. `run` ends with a skew sweep of the input pairs of nand3_2 and nor2_4, which writes the measured delay and transition shifts of each cell to build/model/tt/mis/ and a report to build/report/tt/mis.txt and mis.svg (reference manual, MIS sweep). The zero-skew delays of every pair and of nand3_2's three-input group are then fitted as arcs of their own, with the single-input arcs' training, probes, stop rule and refinement, and d_single from the same runs. A factor table of delay and transition shifts and k at fixed skews is built from the fits and the sweep and replayed in ngspice at four points per cell that no fit, probe or sweep took, and at the replay cases of tests/cases/mis/replay.toml between the sweep's lines, with k held to 0.05 and the MIS delay and transition to 5% or 2 ps for each class (reference manual, Zero-skew arcs and replay). nor2_4's series rise passes and is written to build/lib/factors/tt/. The other three classes miss and stand in signoff/pending by name with their measured errors, and are left out of the tables. The sweep of the other cells' pairs, the early library and the decoder path are not built yet, and each of them stands as an open item in signoff/pending.

## Requirements

| tool | use |
|---|---|
| $PDK_ROOT | must name the folder that holds sky130A |
| ngspice 45 | every measurement |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests and in sign-off, and map and time synth/decode_select.v |
| Rust and cargo, 1.85 or later (edition 2024) | build |
| `signoff` | the sign-off command installed on the machine, which judges the written libraries |
| `patch` | plants the faults of tests/faults/ in a copy of the project, in the tests and in sign-off |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failure is an open item listed in signoff/pending.

## Use

Both commands are run from the repository root with PDK_ROOT set. Cells are named with or without the sky130_fd_sc_hd__ prefix, and a cell that the kit's netlist lacks is refused before any ngspice run. The first characterises and validates the built-in default (the six cells at tt) and writes its results under build/. The second runs the tests, some of which run ngspice, OpenSTA and Yosys.

```
cargo run --release -- run
cargo test --release
```

Each ngspice process carries a batch of points of one arc and side state, and every point is cached under its own one-point deck. `cargo run --release -- map`, after a characterisation, maps the small design synth/decode_select.v with the written late libraries in Yosys, proves the netlist equal to the design and times its longest path in OpenSTA, and writes the cell counts to build/report/tt/map.txt (reference manual, Mapping). `cargo run --release -- mis`, after a characterisation, runs the MIS sweep, the zero-skew fits and the replay, and fails when none of the named cells is nand3_2 or nor2_4 or when the replay's gate fails, while `run` names the cells whose pairs are not swept and goes on (reference manual, MIS sweep). `cargo run --release -- mis replay` replays the tables again from the written fits and sweep.

`cargo run --release -- bench` characterises and validates the built-in default twice from empty caches, once with one process a point and once with batches, and prints the core time of each and their ratio. It is a benchmark and takes about 6,000 core-s of ngspice on the six cells (reference manual, Core time), and CI does not run it.

`cargo run --release -- study` runs the study cells on the 13 by 13 lattice, draws the curve of error against transients for each base form and probe order, simulates the stop rules and writes build/report/tt/study.txt. It runs every arc state of the study and check cells on the lattice, with their initial sets, pin capacitances and V_M sweeps. Run 'evenswitch study -j 6, tt, 2026-12-20, ten cells' made 8,015 ngspice runs from an empty cache in 2,666 core-s and then fitted for about 20 minutes on six threads (reference manual, Study). CI does not run it. `cargo run --release -- share` studies shared starts of later side states on the same data without ngspice and writes build/report/tt/share.txt, and sharing stays out of the product because o22ai_1 ends at 1.09 of the bound under the start chosen on the other two cells. `cargo run --release -- insertion` then tabulates the study cells at each index-insertion share from those runs without ngspice and writes build/report/tt/insertion.txt, from which the share of 0.1 was taken. Runs 'evenswitch share -j 4, tt, 2026-12-20' and 'evenswitch insertion -j 4, tt, 2026-12-20' took 73 s and 23 s of wall time. `cargo run --release -- steps`, after a characterisation, runs each deck of the step comparison beside the same deck at a 0.2 ps largest step and writes build/report/tt/steps.txt (2,556 core-s of ngspice on the six cells from an empty cache, reference manual, Decks, not run by CI). `cargo run --release -- tau`, after a characterisation, compares the τ written in build/model/tt/process.toml with the line through inv_1's lightest and heaviest load at s0 from the same runs and fails beyond 5%, since every table absorbs a wrong τ (reference manual, Process constants). `cargo run --release -- report`, run after validation and signoff, writes the error histograms and the logical-effort report under build/report/tt/.

`.ci/run` does the whole CI. It builds the tool, runs the tests, characterises the cells from an empty cache, applies the validation gate, runs the MIS sweep, the zero-skew fits and the replay with its gate, runs the tau check, maps the small design, runs `signoff run signoff/late.toml` (whose faults check plants tests/faults/tau-ns.patch, tests/faults/a21oi_1-g-swap.patch and tests/faults/skew-sign.patch in copies of the project, characterises inv_8 and a21oi_1 with the first two and replays the committed nor2_4 factor table at its points and replay cases with the third), writes the reports, checks that the committed table tests/cases/mis/nor2_4.factors.toml is the one the build wrote, and prints signoff/pending. It stops when a tool above is not on PATH, since none of them comes from a package that the script could install.

The reference manual in doc/ describes the model, the files written and the rules of the validation gate.

## Liberty reader

The kit's Liberty file is read with the liberty-db crate. liberty-db fills in the values that the Liberty format assumes for threshold attributes a file leaves out, so the kit stage also checks that each header attribute it uses is written in the file and fails when one is missing.
