# amber-upset

amber-upset finds the critical charge (Qcrit) of small sky130A storage cells: the least charge that a double-exponential strike current must carry to flip a stored node and keep it flipped at the end of the cell's window. It also writes a Liberty library of the same cells, which OpenSTA and Yosys read. It writes one ngspice deck for each cell and measurement, runs the decks through a pool of `ngspice -b` jobs and reduces what they print to a report. Every number in the report comes from one of those runs, and each run is cached under the SHA-256 of its deck text, so you can trace a figure back to the deck that made it.

The cells are transistor netlists of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` in the kit's port order (inputs, VGND VNB VPB VPWR, outputs). The models come from the `tt_mm` section of the kit's `libs.tech/combined/sky130.lib.spice`, flattened into `build/models/` with every mismatch draw turned into a per-instance parameter that defaults to 0.

## Set-up

You need Tcl 8.6, ngspice, OpenSTA (`sta`), Yosys, coreutils' `sha256sum`, util-linux's `taskset`, `patch`, Python 3 with numpy and scipy for the test checkers, and `signoff`, the sign-off command of this workplace. The sky130A kit must be at `$PDK_ROOT/$PDK` (`PDK=sky130A`).

Before it runs any test, `tclsh tests/all.tcl` installs numpy and scipy with pip when the checkers' Python (`$AMBER_PYTHON`, else `python3`) lacks them. It installs no other tool, and it stops with a message naming every tool that is not on PATH. `.ci/run` installs the Debian packages tcl, coreutils, util-linux and patch, prints `signoff/pending`, and then runs exactly the two commands below and `signoff run signoff/amber.toml`.

Run the main job on the shipped spec (`spec/sky130A_tt.spec` is used when you name no spec):

    bin/amber-upset run

Run the tests:

    tclsh tests/all.tcl

The main job runs every built stage in order (`qcrit`, `liberty`, `mc`, `sss`, `wcp`, then `mc`, `sss` and `wcp` on each path case, and last `estimates`, the table of estimates of every strike) on the cells and at the counts that the spec names, which are those that CI runs. It prints `run: stage NAME started` and `run: stage NAME passed in T s` around each stage. A stage that fails or exits non-zero stops the run with `run: stage NAME failed`, names the stages not started, and exits 1. The tests read the library, the Qcrit cache and the sample tables that the main job writes, so run it first. The test runner ends with a line `N passed, N failed` and exits non-zero on any failure. `signoff run signoff/amber.toml` then replays the measured Qcrit with the benches in `benches/` and simulates the Liberty tables again. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `bin/amber-upset run` | every built stage in order: nominal Qcrit, the Liberty library, Monte Carlo and SSS on the spec's sampled cells, the worst-case point of the proof points, the path cases and the table of estimates |
| `bin/amber-upset qcrit` | nominal Qcrit of every strike in the spec, with the report and the replay values |
| `bin/amber-upset liberty` | the Liberty library of the spec's combinational and storage cells, with its report |
| `bin/amber-upset mc` | brute Monte Carlo on the decks of the spec's cells, one deck per sample (see Mismatch sampling) |
| `bin/amber-upset sss` | scaled-sigma sampling on the decks of the proof cells, with the Monte Carlo interval beside each fit |
| `bin/amber-upset mc -case NAME` | brute Monte Carlo on a path case of the spec |
| `bin/amber-upset sss -case NAME` | scaled-sigma sampling on a path case, with the fit of its exact table |
| `bin/amber-upset wcp` | worst-case point search on the decks of every proof point and of every strike of the searched cells at their own Qspec, held to Monte Carlo and importance sampling (see Worst-case point on decks) |
| `bin/amber-upset wcp -case NAME` | worst-case point search on a path case, held to importance sampling |
| `bin/amber-upset estimates` | the table of estimates of every strike of the spec from the results files of `mc`, `sss` and `wcp` (see Table of estimates) |
| `bin/amber-upset pending` | prints `signoff/pending` and fails if an accuracy check stands on it |

| Option | Meaning |
|---|---|
| `-spec FILE` | the spec file to read |
| `-jobs N` | ngspice processes at once (default: the cores that `nproc` counts in the CPU affinity mask) |
| `-cells LIST` | only these cells of the spec, separated by spaces or commas |
| `-case NAME` | the path case of `mc`, `sss` and `wcp` (`one-path`, `ten-path`) |
| `-limit TIME` | a delay limit instead of the path case's own (`30ps`) |
| `-seed N` | a seed instead of the spec's `samples -seed` (cells) or `path_samples -seed` (path cases) |
| `-samples N` | the Monte Carlo count, or the count per scale of `sss`, and both for `run` |

Every option can also be written with two dashes (`--case one-path`).

With `-cells`, every stage of `run` but the path cases works on the named cells alone, and `estimates` writes the tables of those cells. `mc`, `sss` and `wcp` take them in place of the spec's `-mc_cells`, `-sss_cells` and `-wcp_cells`, so `wcp` searches every strike of the named cells at the cell's own Qspec, together with the proof points that lie in them. A cell that is not in the spec stops the command with its name. Note that a run on a subset writes its Qcrit report, replay values, library and sampling reports in place of those of the whole spec, and `mc` removes `build/mc/sampler.spice` when amber_inv_1 is left out, so run the main job again before the tests and `signoff run`.

The Tcl package `amber` lies in `src/`, one namespace to a file, and `src/pkgIndex.tcl` loads it through `src/amber.tcl`. The files are grouped by concern:

| Folder | Files |
|---|---|
| `src/base/` | units, the spec and cell list readers, the model flattener (`kit`), the ngspice job pool and cache, seeded random streams, numerical functions, the pending list |
| `src/measure/` | the Qcrit deck writer, nominal Qcrit, timing arcs and input capacitance, the constraints of the storage cells |
| `src/estimate/` | limit states, the analytic path cases, Monte Carlo, SSS, sampling on cell decks, the worst-case point search, importance sampling, the search on cell decks |
| `src/liberty/` | the Liberty header reader, table grids, the Liberty writer, the timed path against ngspice |
| `src/cli.tcl` | the command line |

`qcrit` writes `build/qcrit/report.txt` and, when no strike has an error, `build/qcrit/replay.spice`, the file that the signoff benches read. The run folder of each job is `build/run/KEY`, and a finished job is moved to `build/cache/KEY` with `deck.sp`, `out.log` and `result`. `result` holds the record lines that the deck printed (`qcrit Y a0 = 1.448E-14`), then `amber_done N` with N the number of those lines, then `end KEY`. A cache entry whose `result` does not end with `end KEY`, whose lines do not parse or whose count is wrong is an error that names the entry. Delete the entry to run it again.

A deck names the flattened models as `models/sky130_tt_mm.spice`. While ngspice runs, the run folder holds a link named `models` to `build/models`, and the link is removed before the folder moves into the cache. The flattened files include each other by relative paths, and kit files keep their full paths under the kit. Instead of one hash for each model file, a deck carries the line `*models-manifest SHA`, where SHA is the SHA-256 of `build/models/flat_sky130_tt_mm.manifest`. Each command writes that manifest once, and it lists the SHA-256 of every file that the deck reads, in `sha256sum` format, with project files named relative to the project root. You can check it with `sha256sum -c build/models/flat_sky130_tt_mm.manifest` from the project root. A changed model file changes every key, while a copy of the project at another path gives the same decks and finds its own cache.

## Spec file

The spec file is a Tcl script that is read in a safe interpreter knowing only the commands below. Every value carries its unit (`5ps`, `2.5fC`, `1.8V`, `25degC`, `3%`, `5sigma`, `2x`). A bare number, an unknown unit or command, or a missing entry stops the run with the file and line.

| Command | Meaning |
|---|---|
| `corner tt -supply 1.8V -temp 25degC` | model section, supply and temperature |
| `pulse -rise 5ps -fall 50ps -delay 20ps` | time constants of the strike and its start |
| `timestep 2ps` | transient step and largest internal step of the Qcrit decks (see Deck cost) |
| `early_stop -flip 90% -hold 10% -settle 100ps` | when a storage cell's transient may stop with its outcome decided (see Deck cost); without it every transient runs to the end of the window |
| `replay -relative 3% -absolute 0.1fC` | the replay tolerance, the larger of the two |
| `qspec 5fC ?-cell NAME?` | the charge limit, with optional per-cell values |
| `cell NAME -window 50ps -qmax 60fC -resolution 0.02fC` | window, counted from the strike's start (the pulse's `-delay`), highest charge tried and bisection stop of one cell |
| `strike CELL -state S -node N -polarity sink -observe N` | one strike; `-node` may be a pair, whose `-polarity` is one word for both nodes or one word for each node in node order (`-node {X4 X1} -polarity {source sink}`) |
| `sigma_targets`, `disagree_factor` | settings of the findings on the cells |
| `samples -mc 200 -sss_scales {2 3 4 5 6} -sss_count 100 -wcp_starts 6 -seed 1 -bootstrap 1000 -bracket 10% -predict 3x -mc_cells {...} -mc_states {CELL STATE ...} -sss_cells {...} -sss_counts {CELL N ...} -wcp_cells {...}` | sample counts, seed, SSS refits, the starting bracket of a sample deck as a share of the nominal Qcrit on either side, the half-width of a predicted bracket in residuals (see Deck cost), the cells that `mc` and `sss` sample when `-cells` is not given, with the only states that `mc` takes of a cell that `-mc_states` names, an SSS count of their own for the cells that `-sss_counts` names (all struck cells and the proof cells when these are left out), and the cells whose strikes `wcp` searches at their own Qspec besides the proof points (none when left out, as in the shipped spec) |
| `proof CELL -state S -node N -qspec 13.9fC` | a proof point, a strike's own Qspec where p is a few percent |
| `search -axes 2 -step 0.5sigma -iterations 20 -halvings 8 -difference central -tolerance 0.01sigma -angle 10deg -reach 6sigma -resolution 0.0005fC -importance 200` | worst-case point settings of the proof points, whose starts and seed are those of `samples` (see Worst-case point on decks) |
| `path_case NAME -mean 20ps -sigma 5ps -limit 45ps ?-more 10 -more_sigma 4ps?` | an analytic path case: one critical path and optional further paths of the same mean |
| `path_samples -mc N -sss_scales {2 3 4 5 6} -sss_count N -bootstrap N -importance N -seed N` | sample counts and seed of the path cases |
| `path_search -starts 6 -axes 2 -step 0.001sigma -iterations 50 -halvings 10 -difference central -tolerance 1e-6sigma -angle 10deg -reach 8sigma` | worst-case point settings of the path cases (`-difference` is `central` or `forward`, and central when left out; `-reach` is the farthest an axis start is placed, unless twice the linear distance at the origin, abs(g(0)) / abs(grad g(0)), lies farther) |
| `liberty -transition {10ps 1.5ns} -load {0.5fF 180fF} -points 7 -added 12 -relative 2% -absolute 1ps -timestep 1ps -pin_transition 100ps` | grid and measurement settings of the Liberty tables (see Liberty) |
| `constraint -transition {10ps 1.5ns} -points 5 -added 8 -relative 5% -absolute 2ps -span 400ps -resolution 0.5ps -window 500ps -step 5ps` | grid, refinement and bisection settings of the storage cells' constraint tables (see Storage cells under Liberty) |

qmax must be at least twice the cell's Qspec, and the resolution at most a third of the absolute replay tolerance (the smallest that the tolerance can be). A measured Qcrit above qmax/2 is reported as an error, so widen qmax rather than trust a bracket that is nearly full.

## Cell list

`cells/cells.tcl` names each cell, its netlist, pins, storage nodes, states and strikes, and for a combinational cell its Liberty function of each output (`function Y !(A&B)`, with `!`, `&`, `|`, `^` and parentheses) and its drive strength (`drive 4`). A state gives the input levels and the level that each storage node must hold before the strike. Each strike is marked `flip` (it must flip below qmax) or `hold` (it must never flip). The spec's polarity must move each struck node away from its own stored level: `sink` for a node at 1 and `source` for a node at 0. A pair whose nodes store different levels therefore gives one polarity for each node.

| Cell | Kind | Storage node | States |
|---|---|---|---|
| amber_inv_1 | inverter, 0.65/1.0 um | Y | a0 (A=0), a1 (A=1) |
| amber_inv_4 | inverter, four fingers | Y | a0, a1 |
| amber_nand2_1 | 2-input NAND | Y | b00, b01, b10, b11 |
| amber_nor2_1 | 2-input NOR, series pull-up | Y | n00, n01, n10, n11 |
| amber_buf_1 | buffer, 0.42/0.65 um into 0.65/1.0 um | N (inner), Y | a0 (N=1, Y=0), a1 |
| amber_dlatch_1 | transmission-gate latch, transparent with GATE high | loop M, MB | q0 (Q=0), q1 (Q=1), each with GATE=0 and D opposite to Q |
| amber_dfrtp_1 | master-slave flip-flop, rising edge of CLK, RESET_B active low | master loop M, MB; slave loop S, SN | l0, l1 (CLK=0, the slave holds Q=0 or 1), h0, h1 (CLK=1, the master holds), each with RESET_B=1 and D opposite to Q |
| amber_dice_1 | DICE latch, transparent with GATE high | loop X1, X2, X3, X4, struck singly and in pairs | q0 (Q=0), q1 (Q=1), each with GATE=0 and D opposite to Q |

A storage cell also names its loops (`loop master {M MB}`) and its phases, each with the loops that it closes (`phase clk_low -closed slave`), and each of its states names its phase (`-phase clk_low`) and gives a level for every loop node and for Q. A loop that is closed at time 0 picks its state at the operating point whatever D is, so the deck writes every node of the loops that the state's phase closes through a switch (`S` element, 10 ohm on, 1e12 ohm off) from a source at the stored level. The switches open at half the strike delay (10 ps), and just before the strike the deck checks every loop node and Q against its stored level within 10% of the supply. In a nominal deck a node that is off prints an ngspice error line that names it, and the job fails. A sample deck reads the strike `lost` instead (see Mismatch sampling). The strike is observed on Q, because a flipped stored value is what loses data.

| Cell | Devices | Sizes (W/L in um) |
|---|---|---|
| amber_dlatch_1 | 14 | GATE inverters 0.42/0.15 and 0.64/0.15; D transmission gate and feedback transmission gate 0.42/0.15; forward inverter M to MB 0.42/0.15 and 0.64/0.15; feedback inverter 0.42/0.15 both; output inverter 0.65/0.15 and 1.0/0.15 |
| amber_dice_1 | 26 | GATE inverters 0.42/0.15 and 0.64/0.15; the two D inverters 1.0/0.15 and 2.0/0.15; the four transmission gates and the eight loop devices 0.42/0.15; output inverter 0.65/0.15 and 1.0/0.15 (see DICE latch) |
| amber_dfrtp_1 | 26 | CLK inverters 0.42/0.15 and 0.64/0.15; the four transmission gates 0.42/0.15; the NAND2 of M and RESET_B and of SN and RESET_B 0.42/0.15; master feedback inverter 0.42/0.15; slave forward inverter S to SN 0.42/0.15 and 0.64/0.15; output inverter 0.65/0.15 and 1.0/0.15 |

The latch passes D to M while GATE is high, MB is the inverse of M, and a feedback inverter and a transmission gate close the loop while GATE is low, so Q = !MB follows M. In the flip-flop the master passes D to M while CLK is low, and MB = !(M & RESET_B). The slave passes MB to S while CLK is high and closes through SN = !S and !(SN & RESET_B) while CLK is low. Q = !S, so Q takes D at the rising edge, and RESET_B low forces MB and S high and Q low in either phase.

## Measurement

One deck holds one cell and every (strike, state) of it. Its `.control` block sets the inputs with `alter`, drives the strike source `EXP(0 I td tau_r td tau_f)`, which carries I(tau_f - tau_r), and bisects the charge. A strike flips when the observed node is across VDD/2 from its stored level at the end of the window, which starts with the strike. The first run is at qmax. No flip there is printed as `none`, which means Qcrit lies above qmax. Otherwise the bracket [0, qmax] is halved ceil(log2(qmax/resolution)) times and Qcrit is its midpoint. Before the strike the deck checks that the observed node, and on a storage cell every loop node, holds its stored level within 10% of the supply. A storage cell's transient runs one time step past the window, because the switch breakpoints leave its last time point a rounding short of the stop, where the end measurement would fail.

After the bisection the deck runs the strike once more at Qcrit to 20 fall time constants and integrates the current through a 0 V sense source. That integral is a second calculation of the charge, and a difference of more than 1% from Qcrit is an error in the report.

A strike that the cell list marks `hold` must read `none`, and a value is an error (`must hold but flips at`). A `none` alone would also pass a strike that never reached its node, so the deck runs every hold strike once more at qmax, without the early stop, to the end of the window. It prints the extreme level of each struck node after the strike's start (`extreme X1+X2 q1 X1 = -0.872`) and the level of every loop node at the end of the window (`final X1+X2 q1 X3 = 1.8`), one record each. A struck node that never crosses VDD/2 away from its level is an error that names the strike, because such a strike proves nothing, and so is a loop node that ends the window more than 10% of the supply from its level. The report lists these figures under its table. `replay.spice` leaves out the strikes that read `none` and gives each cell with a hold strike its qmax (`.param au_qmax_amber_dice_1 = 60`), the charge at which a hold strike is replayed.

## Deck cost

Three levers make a Qcrit deck cheaper without changing what it measures. Each is used only where the same decks without it give the same Qcrit, and the replay benches of signoff keep their own 0.1 ps step, so every Qcrit is still replayed independently.

| Lever | Spec | What it does |
|---|---|---|
| time step | `timestep 2ps` | the largest step that keeps every Qcrit within 0.5% of its value at half that step |
| early stop | `early_stop -flip 90% -hold 10% -settle 100ps` | a storage cell's bisection transient ends as soon as its outcome is decided |
| predicted bracket | `samples -predict 3x` | a sample deck starts its bracket from the first-order prediction of its Qcrit where that bracket is the narrower one |

### Time step

At the commit that added the levers (3e721a6), `tclsh tools/timestep_study.tcl -jobs 4` measured every strike of every shipped cell on the nominal decks, and on the first 20 Monte Carlo samples of the latch and the first 10 of the flip-flop, at steps of 0.25, 0.5, 1, 2 and 4 ps, and compared each step with half of it. It wrote `build/timestep/report.txt`:

| Step | Half | Largest change | Where |
|---|---|---|---|
| 0.5 ps | 0.25 ps | 0.158% | latch sample 0, M q1, 6.74573 against 6.73509 fC |
| 1 ps | 0.5 ps | 0.162% | latch sample 12, M q1, 6.56499 against 6.57562 fC |
| 2 ps | 1 ps | 0.165% | flip-flop sample 2, S l1, 11.3392 against 11.3205 fC |
| 4 ps | 2 ps | not compared | the nominal decks of all five combinational cells failed at 4 ps |

At 4 ps the state check just before the strike found an output of every combinational cell more than 10% of the supply off its level (1.58 V instead of 1.8 V on amber_inv_1), because the value at the strike's start is interpolated across the first rise of the qmax strike, so those jobs failed as they must. The largest step within 0.5% is therefore 2 ps. The changes at every step are about one bisection grid step (0.0146 fC in 0.02 fC of resolution), so the step itself moves Qcrit by less than the grid.

### Early stop

A bisection transient of a cell with a loop stops through ngspice's `stop when` breakpoints, which halt `tran` inside the `.control` loop; `delete all` clears them before the next run. A node `au_time`, driven by `PWL(0 0 1 1)`, stands for time in the conditions. The transient stops as a flip once, after the strike's start, every node of the loops that the state's phase closes lies past 90% of the supply towards its opposite rail. It stops as a hold once, 100 ps after the strike's start (two fall time constants), every loop node of the cell lies within 10% of the supply of its own rail. The deck then reads the outcome from the last time point, and a transient that stopped with neither condition true prints an error line, which fails the job. A transient that was not stopped is read at the end of the window as before. No stop is taken from the window's end on, because a condition first met at the last time point leaves ngspice's pause request standing, and the next `tran` of the bisection would then stop at its first point (`tests/levers.test`, levers-stop-12). The flip condition watches only the closed loops, because the loop that the phase leaves open follows its input and not the stored bit (the master of the flip-flop with CLK low). A combinational cell never stops early, because its output follows the strike current until its window ends: a strike below Qcrit can push the output past 90% of the other rail at the current's peak and still let it recover by the end of the window.

### Predicted bracket

Each sampling command first measures the Qcrit of every strike of a sampled cell at -1 and +1 sigma along every mismatch variable (2n sample decks with the fixed bracket, through the cache) and writes them to `build/gradient/CELL.tsv`, which it reads back. A missing or garbled table, or one whose rows do not cover every strike and variable, is an error that names the file. From it come, for every strike, the slope g and the curvature c of Qcrit along each variable. A sample z then predicts Qcrit(0) + g . z, and its bracket spans 3 times the RMS of the quadratic part, s^2 sqrt((sum c_i / 2)^2 + sum c_i^2 / 2) with s^2 = |z|^2 / n, on either side, or 4 bisection steps if that is wider. It is used only where it is narrower than the fixed bracket (10% of the nominal Qcrit), so it gains at the small scales and leaves the large SSS scales, where the prediction misses by more, on the fixed bracket. The predicted bracket is cut at 0 and qmax, and its widening counts still reach both, so a prediction that is far off still finds Qcrit, and a Qcrit above qmax still reads `none` (`tests/levers.test`).

### Proof

At the same commit `tclsh tools/lever_proof.tcl -jobs 4` took each lever out of the shipped spec in turn (the 0.5 ps step back, no early stop, the fixed bracket) and measured the same samples, the first points of the Monte Carlo stream at scale 1 and of the SSS stream at scale 6, with and without it. The gradient of the shipped spec starts every predicted bracket, so the bracket lever is the only one that moves it. `tests/levers.test` makes the same comparisons in CI.

| Samples | Lever | Largest Qcrit change | Every `none` kept | Bracket records |
|---|---|---|---|---|
| 20 latch, scale 1 | time step | 0.215% | yes | moved with the nominal Qcrit |
| | early stop | 0 | yes | all the same |
| | predicted bracket | 0.142% | yes | moved |
| 10 latch, scale 6 | time step | 0.191% | yes | moved |
| | early stop | 0 | yes | all the same |
| | predicted bracket | 0 | yes | all the same (no bracket was narrower than the fixed one) |
| 10 flip-flop, scale 1 | time step | 0.210% | yes | moved |
| | early stop | 0 | yes | all the same |
| | predicted bracket | 0.142% | yes | moved |

Identical bracket records with and without the early stop show that every bisection step took the same flip decision.

### Benchmark

`taskset -c 0 tclsh tools/lever_benchmark.tcl` runs one sample deck of each cell at the first Monte Carlo point, one at a time in a scratch cache, once with every lever taken out and once with the shipped spec, and counts the transients in each log. At the commit that added the levers (3e721a6) it printed:

| Cell | Before (s) | After (s) | Ratio | Transients a strike before | After |
|---|---|---|---|---|---|
| amber_inv_1 | 0.34 | 0.26 | 1.33 | 10.0 | 5.0 |
| amber_dlatch_1 | 4.41 | 0.80 | 5.51 | 9.5 | 6.8 |
| amber_dfrtp_1 | 13.86 | 2.77 | 5.00 | 9.2 | 7.9 |

The inverter gains from the step and the narrower bracket only, because its transients never stop early. `doc/budgets.rst` gives the CI stage times before and after.

## Results

The qcrit stage of the main job of the CI run of `.ci/run` at commit 9d6269d, on a clean clone under `taskset -c 0,1`, gave the values below on the shipped spec (ngspice-45, sky130A `tt_mm` flattened with every mismatch value at 0, tt, 1.8 V, 25 C, pulse rise 5 ps, fall 50 ps, 2 ps step, window 50 ps for the combinational cells and 500 ps for the storage cells, resolution 0.02 fC, outputs unloaded).

| Cell | Strike | State | Qcrit (fC) | Steps | Bracket (fC) | Integrated charge (fC) |
|---|---|---|---|---|---|---|
| amber_inv_1 | Y | a0 | 14.48 | 12 | 14.4727 .. 14.4873 | 14.4937 |
| amber_inv_1 | Y | a1 | 25.1001 | 12 | 25.0928 .. 25.1074 | 25.1239 |
| amber_inv_4 | Y | a0 | 57.9272 | 14 | 57.9199 .. 57.9346 | 57.982 |
| amber_inv_4 | Y | a1 | 100.408 | 14 | 100.4 .. 100.415 | 100.503 |
| amber_nand2_1 | Y | b00 | 30.459 | 12 | 30.4492 .. 30.4687 | 30.4878 |
| amber_nand2_1 | Y | b01 | 13.8574 | 12 | 13.8477 .. 13.8672 | 13.8706 |
| amber_nand2_1 | Y | b10 | 13.6426 | 12 | 13.6328 .. 13.6523 | 13.6555 |
| amber_nand2_1 | Y | b11 | 14.3066 | 12 | 14.2969 .. 14.3164 | 14.3202 |
| amber_nor2_1 | Y | n00 | 7.229 | 13 | 7.22168 .. 7.23633 | 7.23588 |
| amber_nor2_1 | Y | n01 | 24.1919 | 13 | 24.1846 .. 24.1992 | 24.2148 |
| amber_nor2_1 | Y | n10 | 24.1772 | 13 | 24.1699 .. 24.1846 | 24.2001 |
| amber_nor2_1 | Y | n11 | 53.4448 | 13 | 53.4375 .. 53.4521 | 53.4953 |
| amber_buf_1 | N | a0 | 10.2246 | 12 | 10.2148 .. 10.2344 | 10.2343 |
| amber_buf_1 | Y | a0 | 25.4785 | 12 | 25.4688 .. 25.4883 | 25.5027 |
| amber_buf_1 | N | a1 | 16.5918 | 12 | 16.582 .. 16.6016 | 16.6075 |
| amber_buf_1 | Y | a1 | 14.3848 | 12 | 14.375 .. 14.3945 | 14.3984 |
| amber_dlatch_1 | M | q0 | 11.814 | 12 | 11.8066 .. 11.8213 | 11.8229 |
| amber_dlatch_1 | MB | q0 | 14.8169 | 12 | 14.8096 .. 14.8242 | 14.828 |
| amber_dlatch_1 | M | q1 | 6.8042 | 12 | 6.79687 .. 6.81152 | 6.80929 |
| amber_dlatch_1 | MB | q1 | 19.8267 | 12 | 19.8193 .. 19.834 | 19.8415 |
| amber_dfrtp_1 | S | l0 | 8.28369 | 12 | 8.27637 .. 8.29102 | 8.28991 |
| amber_dfrtp_1 | SN | l0 | 16.9409 | 12 | 16.9336 .. 16.9482 | 16.9536 |
| amber_dfrtp_1 | S | l1 | 11.9458 | 12 | 11.9385 .. 11.9531 | 11.9548 |
| amber_dfrtp_1 | SN | l1 | 12.0337 | 12 | 12.0264 .. 12.041 | 12.0427 |
| amber_dfrtp_1 | M | h0 | 11.9458 | 12 | 11.9385 .. 11.9531 | 11.9548 |
| amber_dfrtp_1 | MB | h0 | 13.3813 | 12 | 13.374 .. 13.3887 | 13.3914 |
| amber_dfrtp_1 | M | h1 | 8.92822 | 12 | 8.9209 .. 8.93555 | 8.93493 |
| amber_dfrtp_1 | MB | h1 | 16.2524 | 12 | 16.2451 .. 16.2598 | 16.2646 |

A high output (a0, b00, b01, b10) is held by the pull-up, and a low output (a1, b11) by the pull-down. The two parallel pull-ups of the NAND in b00 give it more than twice the Qcrit of b01 and b10, and the NOR mirrors it. Its series pull-up gives the lowest Qcrit of the combinational cells (n00), while both pull-downs on in n11 give more than twice that of n01 and n10. The inner node of the buffer is held by its smaller first stage. Through the kit's own `.lib ... tt` the a0 strike of amber_inv_1 gave the same 14.48 fC (`tests/qcrit.test`, in the tests stage of the same CI run).

The lowest Qcrit of each storage loop is a sink on the transmission-gate node at 1, which only the 0.42 um feedback pfet holds through its transmission gate: M in q1 of the latch (6.80 fC), and S in l0 and M in h1 of the flip-flop. Both storage cells use a window of 500 ps. A loop left near its switching point by a charge just above Qcrit needs time to resolve, and the time grows as the excess charge shrinks (the design review of step 5 reports a probe on the kit's dlxtp_1 that took 380 ps at 0.0015 fC above Qcrit). The bisection stops on a grid of 0.015 fC, ten times coarser than that probe, so 500 ps leaves room, and the transients stay short enough for the latch's Monte Carlo in CI. `tests/storage.test` checks the choice: a strike at Qcrit(1 + d) leaves Q flipped at four times the window, and one at Qcrit(1 - d) leaves Q within 10% of its rail at the end of the window. It also writes the state of one strike in each phase through the cells' own inputs (GATE falling, RESET_B rising with CLK low, a rising CLK edge) instead of the switches, and requires the same Qcrit within the 0.02 fC resolution. In the tests stage of the CI run at commit 9d6269d the two strikes of the flip-flop came out the same to the last digit, and M q0 of the latch one bisection step lower through its inputs (11.7993 against 11.8140 fC).

## DICE latch

The DICE latch `amber_dice_1` (pins D, GATE, Q, positive gate, the latch's port order) stores one bit on four loop nodes X1 to X4 in a ring. Each node Xi is pulled up by a pfet whose gate is the node before it and pulled down by an nfet whose gate is the node after it, with X4 before X1. X1 and X3 hold one level and X2 and X4 the other, so each node is restored by devices that two other nodes drive, and no single node can turn off its own restoring device. D is buffered inside the cell: an inverter makes DN = !D and a second one DP = D. While GATE is high, four transmission gates write DP into X1 and X3 and DN into X2 and X4. Q is an inverter of X2, so Q = D with X1 = X3 = D, and Q follows D while GATE is high. With GATE low the ring holds the bit. Every nfet has its bulk on VNB and every pfet on VPB.

| Device | Type | Drain | Gate | Source | W/L (um) | Part |
|---|---|---|---|---|---|---|
| XMN0 | nfet | GN | GATE | VGND | 0.42/0.15 | GATE inverter, GN = !GATE |
| XMP0 | pfet | GN | GATE | VPWR | 0.64/0.15 | GATE inverter |
| XMN1 | nfet | GP | GN | VGND | 0.42/0.15 | second GATE inverter, GP = GATE |
| XMP1 | pfet | GP | GN | VPWR | 0.64/0.15 | second GATE inverter |
| XMN2 | nfet | DN | D | VGND | 1.0/0.15 | D inverter, DN = !D |
| XMP2 | pfet | DN | D | VPWR | 2.0/0.15 | D inverter |
| XMN3 | nfet | DP | GP | X1 | 0.42/0.15 | transmission gate DP to X1 |
| XMP3 | pfet | DP | GN | X1 | 0.42/0.15 | transmission gate DP to X1 |
| XMN4 | nfet | DN | GP | X2 | 0.42/0.15 | transmission gate DN to X2 |
| XMP4 | pfet | DN | GN | X2 | 0.42/0.15 | transmission gate DN to X2 |
| XMN5 | nfet | DP | GP | X3 | 0.42/0.15 | transmission gate DP to X3 |
| XMP5 | pfet | DP | GN | X3 | 0.42/0.15 | transmission gate DP to X3 |
| XMN6 | nfet | DN | GP | X4 | 0.42/0.15 | transmission gate DN to X4 |
| XMP6 | pfet | DN | GN | X4 | 0.42/0.15 | transmission gate DN to X4 |
| XMN7 | nfet | X1 | X2 | VGND | 0.42/0.15 | pull-down of X1 |
| XMP7 | pfet | X1 | X4 | VPWR | 0.42/0.15 | pull-up of X1 |
| XMN8 | nfet | X2 | X3 | VGND | 0.42/0.15 | pull-down of X2 |
| XMP8 | pfet | X2 | X1 | VPWR | 0.42/0.15 | pull-up of X2 |
| XMN9 | nfet | X3 | X4 | VGND | 0.42/0.15 | pull-down of X3 |
| XMP9 | pfet | X3 | X2 | VPWR | 0.42/0.15 | pull-up of X3 |
| XMN10 | nfet | X4 | X1 | VGND | 0.42/0.15 | pull-down of X4 |
| XMP10 | pfet | X4 | X3 | VPWR | 0.42/0.15 | pull-up of X4 |
| XMN11 | nfet | Q | X2 | VGND | 0.65/0.15 | output inverter |
| XMP11 | pfet | Q | X2 | VPWR | 1.0/0.15 | output inverter |
| XMN12 | nfet | DP | DN | VGND | 1.0/0.15 | second D inverter, DP = D |
| XMP12 | pfet | DP | DN | VPWR | 2.0/0.15 | second D inverter |

The GATE inverters, the 0.42 um transmission gates and ring devices and the output inverter follow the latch. The two D inverters are wide because a write overpowers the ring through the transmission gates: until X2 and X4 move, the restoring devices of the old state (XMN7 and XMN9 for a rising D) stay fully on and draw current from DP and DN. `tests/drive.test` holds the cell to being written from amber_inv_1 and amber_buf_1 (see Latches driven by library cells). D itself sees only the gates of the first inverter. The cell list gives the states q0 (X1 = X3 = 0, X2 = X4 = 1, Q = 0, D = 1) and q1 (the opposite levels, D = 0), both with GATE low, and the transparent states t0 and t1 (GATE high) from which the D to Q arcs and the constraints start, as for the latch. A state writes all four loop nodes through switches and checks each of them and Q within 10% of the supply before the strike. The spec's entry is `cell amber_dice_1 -window 1000ps -qmax 60fC -resolution 0.02fC`. The window is twice the latch's, because at 500 ps the slow return of one pair strike read as a flip (see Replay in signoff). A qmax of 60 fC keeps the largest flip Qcrit (X2+X4 in q1, 16.96 fC) below qmax/2 (30 fC), which the sample decks need, and is twelve times the 5 fC Qspec, well above the twice that the spec asks for. At 60 fC every hold strike also drives each of its struck nodes past the opposite rail (to between -0.94 and 2.92 V), far past VDD/2.

Each state is struck on every single node and every pair, ten strikes a state. Both sources of a pair start together and carry the same charge, each with the polarity that moves its own node away from its level (`-node {X4 X1} -polarity {source sink}` in q1), so a pair deposits twice the Qcrit that is quoted. The values below came from the qcrit stage of the CI run of `.ci/run` at commit 2b41d05 (deck 068a9d3133c9, ngspice-45, the shipped spec with the 1 ns window). The cell list marks each strike from the first such run at 500 ps (commit 69ccf72), and every mark holds at 1 ns.

| Strike | q0 Qcrit (fC) | q1 Qcrit (fC) |
|---|---|---|
| X1, X2, X3, X4 alone | hold | hold |
| X1+X2 | 6.18896 | hold |
| X2+X3 | hold | 5.48584 |
| X3+X4 | 4.66553 | hold |
| X4+X1 | hold | 4.66553 |
| X1+X3 | 15.6372 | 7.97607 |
| X2+X4 | 9.20654 | 16.9556 |

Every flip strike took 12 bisection steps to a bracket of 0.0146 fC, and its integrated charge lies within 0.1% of its Qcrit. The hold strikes gave these levels at qmax:

| Strike | State | Extreme of the struck nodes (V) | Loop nodes at the end of the window (V) |
|---|---|---|---|
| X1 | q0 | X1 2.919 | X1 0.000, X2 1.800, X3 0.000, X4 1.800 |
| X2 | q0 | X2 -0.893 | X1 0.000, X2 1.800, X3 0.000, X4 1.800 |
| X3 | q0 | X3 2.901 | X1 0.000, X2 1.800, X3 0.000, X4 1.800 |
| X4 | q0 | X4 -0.933 | X1 0.000, X2 1.800, X3 0.000, X4 1.800 |
| X2+X3 | q0 | X2 -0.843, X3 2.870 | X1 0.000, X2 1.800, X3 0.000, X4 1.800 |
| X4+X1 | q0 | X4 -0.871, X1 2.921 | X1 0.000, X2 1.800, X3 0.000, X4 1.800 |
| X1 | q1 | X1 -0.934 | X1 1.800, X2 0.000, X3 1.800, X4 0.000 |
| X2 | q1 | X2 2.830 | X1 1.800, X2 0.000, X3 1.800, X4 0.000 |
| X3 | q1 | X3 -0.937 | X1 1.800, X2 0.000, X3 1.800, X4 0.000 |
| X4 | q1 | X4 2.892 | X1 1.800, X2 0.000, X3 1.800, X4 0.000 |
| X1+X2 | q1 | X1 -0.872, X2 2.838 | X1 1.800, X2 0.000, X3 1.800, X4 0.000 |
| X3+X4 | q1 | X3 -0.874, X4 2.896 | X1 1.800, X2 0.000, X3 1.800, X4 0.000 |

The pairs that flip first are the adjacent pairs whose two nodes each turn off the other's restoring device. In q1, X4 rising turns off XMP7, the pull-up that restores X1, and X1 falling turns off XMN10, the pull-down that restores X4, so neither struck node is pulled back, and the nodes that they drive (XMP8 on X2, XMN9 on X3) then follow. X2+X3 does the same through XMP9 and XMN8. In q0 the levels are swapped, and X3+X4 and X1+X2 take that role. In the other two adjacent pairs (X1+X2 and X3+X4 in q1) each struck node keeps its restoring device, because an unstruck node drives it (X4 holds XMP7 on for X1, and X3 holds XMN8 on for X2). The strike turns off the restoring devices of the unstruck nodes instead, but nothing drives those nodes away, so they keep their levels and pull the struck nodes back, as after a single-node strike. X2 is the only loop node with a further load, the gates of the output inverter, and of the two adjacent pairs that flip, the one with X2 needs more charge in both states. A same-level pair keeps its own restoring devices at first and flips through the two unstruck nodes, which it drives towards the other level while it turns off their restoring devices. The same-level pairs at 1, whose nodes the pfets hold, flip at 7.98 fC (X1+X3 in q1) and 9.21 fC (X2+X4 in q0), and those at 0, whose nodes the nfets of the same width hold, at 15.64 fC and 16.96 fC.

`tests/dice.test` checks the ring, the transmission gates and the output inverter in the netlist, every mark of the cell list against the nominal run and the hold figures above. A pair with one source reversed (X4+X1 in q1 with its first source, X3+X4 in q0 with its second) reads `none` at 60 fC and fails as a flip strike. The hold strikes X1 and X1+X2 of q1 at a qmax of 1 fC are errors that name each strike and each node (X1 reaches 1.693 V, X2 0.030 V). X1 and X4 of q1 written 10 mV past the 10% band fail their jobs naming the node, and 10 mV inside pass. The least pair of each state, written through D and GATE edges instead of the switches, gave 4.6655 fC for both, the switch-written value. These figures came from the tests stage of the same CI run.

The library writes the DICE latch as a latch, with a Qcrit attribute for each flip strike and none for a hold strike (see DICE latch in the Liberty section).

## Failure probability

The estimators share one limit state g(z) of a vector z of independent standard normal variables, and a sample fails when g(z) < 0. The path cases of the reference document "MunEDA mocks both Solido HSMC and Cadence SSS for lame Monte Carlo (ESNUG 575, Item 2)", section 3, give a g with a closed-form failure probability, so every estimator is checked against the exact value before it runs on decks. The one-path case is a delay of 20 ps + 5 ps z0 against a 45 ps limit. The ten-path case adds ten paths of the same mean with a sigma of 4 ps, and g is the limit minus the largest delay.

| Estimator | Method | Result |
|---|---|---|
| Monte Carlo | N samples of z ~ N(0, I) | p, failure count, 95% Clopper-Pearson interval |
| scaled-sigma sampling (SSS) | N samples of z ~ N(0, s^2 I) at each scale s, least-squares fit of log p = a + b log s + c/s^2 over the scales with failures | a, b, c, p = exp(a + c), 95% percentile bootstrap interval from binomial redraws of the counts |
| worst-case point (WCP) | improved HL-RF steps with central differences from the origin, then both signs of the axes that are steepest at the origin, then random starts | beta of each start, failure regions, global beta, p = Phi(-beta), variables with more than 10% of beta^2 |
| importance sampling | samples of z ~ N(u*, I) around the global worst-case point u*, each failure weighted by the density ratio | p and its standard error, held to the WCP p within a factor of 1.5 |

Each WCP iteration takes the HL-RF step d from z towards the nearest point z_HLRF of the linearised boundary. When d and g over the gradient's length are both within the tolerance, the full step ends the walk, and its end point must lie on the boundary on a fresh evaluation. Otherwise the step length t starts at 1 and is halved up to `-halvings` times until the merit m(z) = 0.5 |z|^2 + c |g(z)|, with c = 2 max(|z|, |z_HLRF|) / |grad g|, satisfies m(z + t d) <= m(z) + 0.5 t (z . d - c |g|). Plain HL-RF steps cycle where beta times the curvature of the boundary exceeds 1, and the line search is what makes the walk converge there. The weight c stays positive at the origin, so the first step from the origin is taken whole. The gradient is a central difference of step `-step` (2n + 1 evaluations an iteration for n variables), or a forward one (n + 1) with `-difference forward`. The report gives each start's iterations, accepted steps and halvings, and the evaluation count includes the line search.

An estimate is a value or "not estimated" with its reason, never a Tcl error. The SSS fit takes the c column as (u/s)^2, with u the power of two at or below the least scale, and multiplies c back by u^2, so scales far from 1 (1e-90) stay in the range of a double and the shipped scales fit to the last digit as with 1/s^2. SSS is not estimated with failures at fewer than three scales, a fit that is singular or not finite at s = 1, a p above 1 or one that underflows to 0, a refit of the bootstrap that is itself not estimated, or an interval wider than two decades. A WCP start that reaches the iteration limit, runs out of halvings, or whose end point lies off the boundary on a fresh evaluation, is reported as not converged with its last point and gives no beta. A search in which no start converged is not estimated, and its reason gives the distances from the origin at which its starts ended. When g(0) < 0 the nominal point already fails, beta is negative and p is above one half. Importance sampling takes its weights relative to the largest and puts the scale back last, because far out the squares of the weights underflow (a weight near Phi(-36) squares to below the least double) and the standard error would read 0. `tests/importance.test` (importance-check-3) holds p and the standard error at beta 36 to numpy on the same samples. `bin/amber-upset wcp` exits 1 when importance sampling and the WCP p differ by more than a factor of 1.5.

The samples come from the project's own generator, so a seed gives the same z on every machine. It is MRG32k3a, whose six state words are taken from SplitMix64 started at seed * 2^32 + stream, and normal values are made from pairs of uniforms by Box-Muller. Each use draws from its own stream:

| Stream | Use |
|---|---|
| 1 | Monte Carlo |
| 2 | random WCP starts |
| 3 | importance sampling |
| 4 | mismatch of the write check's samples (`tests/drive.test`) |
| 99 | SSS bootstrap redraws |
| 100 + s | SSS samples at scale s |

### Path case results

These came from the commands shown, on the shipped spec (10^5 samples, 1000 bootstrap refits, seed 1).

| Figure | one-path | ten-path | Command |
|---|---|---|---|
| exact p | 2.867e-7 (5.000 sigma) | 2.887e-7 (4.999 sigma) | every command |
| Monte Carlo | 0 failures, interval 0 .. 3.689e-5 | 0 failures, interval 0 .. 3.689e-5 | `bin/amber-upset mc --case NAME` |
| SSS on the exact table | a = -2.079, b = 0.4771, c = -13.34, p = 2.017e-7 | a = 1.282, b = -0.4885, c = -20.58, p = 4.152e-9 | `bin/amber-upset sss --case NAME` |
| SSS on samples | 2.228e-7, interval 1.167e-7 .. 4.085e-7 | 3.675e-9, interval 2.492e-9 .. 5.272e-9 | `bin/amber-upset sss --case NAME` |
| WCP | beta 5, one region, 44 evaluations | beta 5, with regions at 6.25 on path1 and path9, 369 evaluations | `bin/amber-upset wcp --case NAME` |
| importance sampling | 3.274e-7, 1.142 times the WCP p | 3.053e-7, 1.065 times the WCP p | `bin/amber-upset wcp --case NAME` |

SSS is optimistic by a factor of about 70 on the ten-path case, on the exact table and on samples alike, because the further paths raise p at the large scales where they matter and the fit carries that curvature down to s = 1. `tests/sss_sampling.test` repeats the sampled fit for seeds 1 to 4 (ratios to the exact p from 0.0127 to 0.0150 on ten-path). On the ten-path case g is the limit minus a maximum, so it has a kink wherever two paths tie. At the origin all eleven paths tie, a central difference sees half of each path's slope, and the linearised step promises a fall of the merit that the maximum cannot give, so the origin start runs out of halvings at its first iteration. The -path0 start begins where paths 1 to 10 tie, keeps them tied along its two steps (it ends at z0 = -5.625 with 0.609 on each of them) and runs out of halvings the same way. The +path0 and -path1 starts find beta 5. With the plain HL-RF steps and forward differences used before, the origin start converged, the -path0 start crept towards the point where all ten fail at once until the 50-iteration limit stopped it, and the search took 725 evaluations against 369 now (the paths stage of the CI run at commit 65a1424) (28 against 44 on the one-path case, whose central differences cost one more evaluation an iteration).

A test case that fails stays in the suite as a listed miss, with a row `upset:miss:CHECK.ITEM` in `signoff/pending`. The test fails when a miss occurs without its row and when a row stands without its miss. Three are listed now: the reference document's ten-path value at s = 5, printed as 0.72454 where the recomputed 0.7245453 rounds to 0.72455, the latch's hand design point (see Worst-case point on decks), and amber_dlatch_1's setup_falling table of a rising D, whose midpoints still miss after its added points (see Storage cells under Liberty).

## Mismatch sampling

Local mismatch enters a cell deck as one standard normal value for each device and mismatch parameter, written on the instance line (`XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mm_vth0=-0.14803`). The flattened models take `mm_vth0` of `nfet_01v8` and `pfet_01v8` as a subcircuit parameter in place of the kit's `AGAUSS(0,1.0,1)`, so a value of 0 gives the kit's tt models. The vector z of a cell holds these values in netlist order and is named by instance (`XMN0.mm_vth0`, `XMP0.mm_vth0`). Sample i of a cell takes values i n to i n + n - 1 of its stream, where n is the length of z, from the generator and streams of Failure probability (stream 1 for Monte Carlo, 100 + s for SSS at scale s).

A sample deck holds one cell at one z and measures every (strike, state) of it in one `.control` block. Its bracket starts 10% of the nominal Qcrit on either side of it (`samples -bracket`). While the top of the bracket does not flip, the bottom moves up to it and the top doubles its distance from the nominal value, up to qmax. When the first top flips, the bottom doubles its distance downwards in the same way until it holds or reaches zero. The counts of both loops are set so that they reach qmax and zero, and a bottom that reaches zero is run there too. The bracket is then halved until it is no wider than the resolution, and Qcrit is its midpoint. A strike that does not flip at qmax prints `none`. Each strike prints `qcrit`, `bracket` (ends and halving steps) and `widen` (the doublings). With z = 0 the sample deck gives the nominal Qcrit within the 0.02 fC resolution (`tests/sample.test`, sample-zero-1). The latch's sample deck reaches both ends of the bracket at points within 4 standard deviations of the SSS stage at scale 6 (`tests/sample.test`, sample-scale-1 and -2). With XMN4.mm_vth0 at -21.5 the bottom of M q1 is lowered to zero and M q1 reads 0.707 fC, below 0.2 of its nominal 6.804 fC (0.710 fC from a full bisection), and with XMN3.mm_vth0 at -16 and XMN4.mm_vth0 at 22 the top of MB q1 reaches qmax, where MB q1 reads `none` and no strike of the deck is lost.

Mismatch alone can leave a cell unable to hold its state. A strike of a sample deck is lost when the check before the strike finds a loop node or the observed node more than 10% of the supply off its stored level, or when it still flips at a bottom of zero, that is, at no charge. It prints `qcrit M q1 = lost` and `bracket M q1 = Q lost 0`, with Q the charge of the run that found it, and its `widen` count, and the deck goes on to its next strike. The log of the deck names the node and its level (`lost: state q1 is not held on xdut.M before the strike at 1.29427 V`) or says that the strike flips at no charge. In a nominal deck both stay as before. The check prints an error line that fails the job, and a strike that flips at every charge is bisected down to the resolution.

The limit state of a (strike, state) is g(z) = Qcrit(z) - Qspec. A `none` counts as no failure, and a lost strike as a Qcrit of 0, which is a failure at every Qspec (g = -Qspec). Every strike is judged against its cell's Qspec, and a strike with a `proof` entry also against the proof point's Qspec. The analytic Monte Carlo and SSS code runs on this g, and a deck that is already read is not written again, so the strikes of a cell share their decks.

A sample deck that fails in ngspice, with an error line or a missing or refused record, is counted neither way. The pool returns it with its reason instead of failing the command (`amber::pool::run -failed return`), its run folder stays in `build/run/KEY`, and it is run again on the next command because it never reaches the cache. Monte Carlo counts only the decks that ran, so N in its report is that count, and the report names the key and the reason of every deck that failed. An SSS scale with a failed deck is left out of the fit, and the report names the scale and the keys of its failed decks. The rules of Failure probability then apply to the scales that are left, so a fit with failures at fewer than three of them is not estimated, and the reason says which scale was left out. The worst-case point search and importance sampling cannot leave a point out, so a failed deck stops them with its key and reason.

| Output | Contents |
|---|---|
| `build/mc/results.tsv`, `build/sss/results.tsv` | one row for each strike and limit that the stage judged, with the figures of the report to 12 significant digits, the seed, the streams and the sample table (see Table of estimates) |
| `build/mc/report.txt`, `build/sss/report.txt` | p, failure count, lost count and Clopper-Pearson interval of every strike and limit, the SSS fits with the Monte Carlo interval beside them, the failed decks, the Qcrit spread and the deck counts and times |
| `build/mc/CELL.tsv`, `build/sss/CELL.tsv` | one row per sample: estimator, scale, seed, stream, index, deck key, z, Qcrit of every strike in fC (or `none`, `lost` or `failed`) and `lost`, the number of the sample's strikes that were lost |
| `build/mc/sampler.spice` | mean and sigma of amber_inv_1's Monte Carlo Qcrit over the decks that ran, read by the signoff sampler bench |
| `build/mc/nominal/`, `build/sss/nominal/` | the nominal Qcrit that starts the brackets |

In the Monte Carlo report the `lost` column stands beside `failures`, whose count includes the lost samples, and in the SSS report each scale has a `lost` column beside its failures. A row of the SSS report reads `left out of the fit` where a deck of that scale failed.

### Proof points

The proof points are set where p is a few percent, so 200 Monte Carlo samples see several failures. Each Qspec was placed between the 3rd and 5th percentile of the 200 Qcrit values of seed 1, so p at these points is a reference for the worst-case point search and not an independent estimate. amber_inv_1 Y a0 is decided by the pfet and Y a1 by the nfet, and in amber_nand2_1 Y b11 the two series nfets move Qcrit by -0.503 fC (XMNA) and -0.235 fC (XMNB) at +1 sigma (`tests/sample.test`, sample-sense-1, in the tests stage of the CI run at commit 9d6269d).

| Strike | Qspec | Monte Carlo p, 95% interval | SSS at 100 per scale | Qcrit mean, sigma |
|---|---|---|---|---|
| amber_inv_1 Y a0 | 13.9 fC | 0.04 (8/200), 0.01742 .. 0.07729 | not estimated: 462 of 1000 refits were not estimated, the first with p above 1 (fit p = exp(a + c) = 0.75) | 14.48 fC, 0.3285 fC |
| amber_inv_1 Y a1 | 22.8 fC | 0.04 (8/200), 0.01742 .. 0.07729 | not estimated: 18 of 1000 refits were not estimated, the first with p above 1 (fit p = 0.0096) | 24.97 fC, 1.151 fC |
| amber_nand2_1 Y b11 | 13.2 fC | 0.04 (8/200), 0.01742 .. 0.07729 | not estimated: 37 of 1000 refits were not estimated, the first with p above 1 (fit p = 0.022) | 14.25 fC, 0.5841 fC |
| amber_dlatch_1 M q1 | 6.38 fC | 0.045 (9/200), 0.02078 .. 0.0837 | at 50 per scale: not estimated, 285 of 1000 refits were not estimated, the first with p above 1 (a = -1.768, b = 0.358, c = -0.02682) | 6.826 fC, 0.286 fC |

The Monte Carlo figures came from the mc stage and the SSS figures from the sss stage of the main job of the CI run at commit 9d6269d (2 jobs, the shipped spec's 200 samples and 100 per scale, seed 1). At the cells' own Qspec (5 fC) no strike of the proof cells failed in 200 samples, which bounds p below 0.01828, and SSS found no failure at any scale up to 6 on amber_inv_1 and amber_nand2_1. CI samples amber_inv_1, amber_nand2_1, the latch and the DICE latch's state q1 (`samples -mc_cells` and `-mc_states`). The other three combinational cells were sampled the same way outside CI by `bin/amber-upset mc -cells amber_inv_4,amber_nor2_1,amber_buf_1 -jobs 4` (200 samples each, seed 1), where no strike failed either at its Qspec (5 fC, 20 fC for amber_inv_4). That run used the earlier spec's 0.5 ps step and fixed bracket, and it has not been repeated at the shipped settings. SSS is built for rare failures, and at a p of a few percent its fit over scales 2 to 6 does not hold at s = 1, so "not estimated" is the expected answer here. The time of one sample deck of each cell and the deck counts of CI are given in `doc/budgets.rst`.

### Storage cells under mismatch

The latch and the flip-flop carry one mismatch value for each of their 14 and 26 devices. CI samples the latch at 200 samples with the proof cells. The latch rows below and the nominal Qcrit of every row came from the main job of the CI run at commit 9d6269d (mc and qcrit stages, seed 1), where the 200 latch sample decks took 74.7 s in the pool on 2 jobs (0.75 s a deck). The flip-flop rows came from the mc stage of the reference run at commit 6453261 (see Reference run), at the shipped settings with seed 1 and 200 samples, 1.64 s a deck on 6 jobs. An earlier run at the spec's former 0.5 ps step and fixed bracket took 20.87 s a deck and gave means and sigmas within 0.03 fC of these. No strike of either cell failed at the 5 fC Qspec, so every p is 0 with the Clopper-Pearson interval 0 .. 0.01828.

| Strike | Nominal Qcrit (fC) | Qcrit mean (fC) | Qcrit sigma (fC) | Least of 200 (fC) |
|---|---|---|---|---|
| amber_dlatch_1 M q0 | 11.81 | 11.81 | 0.6693 | 10.25 |
| amber_dlatch_1 MB q0 | 14.82 | 14.82 | 0.3112 | 13.84 |
| amber_dlatch_1 M q1 | 6.804 | 6.826 | 0.2860 | 6.253 |
| amber_dlatch_1 MB q1 | 19.83 | 19.82 | 1.360 | 16.00 |
| amber_dfrtp_1 S l0 | 8.284 | 8.303 | 0.3105 | 7.691 |
| amber_dfrtp_1 SN l0 | 16.94 | 16.92 | 1.268 | 13.85 |
| amber_dfrtp_1 S l1 | 11.95 | 11.93 | 0.7205 | 9.564 |
| amber_dfrtp_1 SN l1 | 12.03 | 12.06 | 0.2559 | 11.36 |
| amber_dfrtp_1 M h0 | 11.95 | 11.96 | 0.705 | 9.956 |
| amber_dfrtp_1 MB h0 | 13.38 | 13.38 | 0.4789 | 11.96 |
| amber_dfrtp_1 M h1 | 8.928 | 8.916 | 0.3013 | 7.917 |
| amber_dfrtp_1 MB h1 | 16.25 | 16.27 | 0.8602 | 14.19 |

The DICE latch carries one mismatch value for each of its 26 devices. CI samples it at 200 samples in state q1 alone (`samples -mc_cells {... amber_dice_1} -mc_states {amber_dice_1 q1}`), on the four strikes of q1 that flip, because a hold strike has no Qcrit below qmax to sample. Both states have the same least pair Qcrit (4.666 fC), and q1 is taken because its second pair, X2+X3 at 5.49 fC, lies nearer its least than that of q0 (X1+X2 at 6.19 fC), so both of its modes show at a Qspec of a few percent. Without `-cells` the mc stage takes only the named states of a cell of `-mc_states`, and `bin/amber-upset mc -cells amber_dice_1` samples every flip strike of both states. The figures below came from the mc stage of the CI run of `.ci/run` at commit 2b41d05 on a clean clone with an empty HOME under `taskset -c 0,1` (seed 1), where the 200 DICE decks took 105.7 s in the pool on 2 jobs (1.06 s a deck). The least pair of q1 lies below the 5 fC Qspec at nominal, so X4+X1 fails in nearly every sample.

| Strike | Nominal Qcrit (fC) | Qcrit mean (fC) | Qcrit sigma (fC) | Least of 200 (fC) | Failures at 5 fC, 95% interval |
|---|---|---|---|---|---|
| amber_dice_1 X2+X3 q1 | 5.486 | 5.454 | 0.1792 | 4.997 | 1/200, 0.0001266 .. 0.02754 |
| amber_dice_1 X4+X1 q1 | 4.666 | 4.680 | 0.2235 | 4.031 | 186/200, 0.8853 .. 0.9612 |
| amber_dice_1 X1+X3 q1 | 7.976 | 7.962 | 0.1541 | 7.566 | 0/200, 0 .. 0.01828 |
| amber_dice_1 X2+X4 q1 | 16.96 | 17.01 | 0.8539 | 15.00 | 0/200, 0 .. 0.01828 |

State q0 was sampled outside CI with `bin/amber-upset mc -cells amber_dice_1 -jobs 6` under `taskset -c 2-7` at commit 2b41d05 (seed 1), in a clone of its own, whose deck carries the eight flip strikes of both states (62.4 s in the pool on 6 jobs, 1.87 s a deck). Its q1 rows were the same as those above in every figure.

| Strike | Nominal Qcrit (fC) | Qcrit mean (fC) | Qcrit sigma (fC) | Least of 200 (fC) | Failures at 5 fC, 95% interval |
|---|---|---|---|---|---|
| amber_dice_1 X1+X2 q0 | 6.189 | 6.195 | 0.3460 | 5.290 | 0/200, 0 .. 0.01828 |
| amber_dice_1 X3+X4 q0 | 4.666 | 4.631 | 0.2131 | 4.017 | 193/200, 0.9292 .. 0.9858 |
| amber_dice_1 X1+X3 q0 | 15.64 | 15.50 | 0.8230 | 13.45 | 0/200, 0 .. 0.01828 |
| amber_dice_1 X2+X4 q0 | 9.207 | 9.234 | 0.1782 | 8.747 | 0/200, 0 .. 0.01828 |

With the lost rules in place, the mc stage of `bin/amber-upset run -jobs 2` found no lost sample among the 200 of the latch, and every Qcrit of its table was the same as before. `tests/lost.test` moves the mismatch value of the latch's feedback nfet XMN4 alone. In q1 its gate MB is at 0, so the pfet XMP4 holds F at 1, and F holds M through the feedback gate. A large negative value turns XMN4 on against that pfet. At -20 sigma M q1 reads 2.29 fC. At -22 sigma M passes the check before the strike, but both q1 strikes flip at no charge and read lost. At -40 sigma M stands at 1.29 V before the strike, below the 1.62 V that the 10% band allows, so both q1 strikes read lost and fail at every Qspec, and the nominal deck at the same point fails with the error line. The q0 strikes of those samples are measured as usual.

### Worst-case point on decks

`bin/amber-upset wcp` runs the search of Failure probability on g(z) = Qcrit(z) - Qspec at every proof point, and at the cell's own Qspec on every strike of the cells that `samples -wcp_cells` or `-cells` names. A search deck holds the cell at one z and only the strike being searched, so each evaluation is one single-strike sample deck, and the 2n + 1 decks of a central-difference gradient go to the pool at once. The decks bisect to the spec's `search -resolution` of 0.0005 fC instead of the cell's 0.02 fC, because the difference of two bisected values is off by up to a grid step over 2h. The search refuses a resolution above 1% of h times the strike's Monte Carlo sigma and a tolerance below half a grid step over that sigma. The tolerance of 0.01 sigma also stays above the wobble that the grid gives the HL-RF target (beta times the grid step over 2h and the gradient's length, 0.003 sigma on amber_inv_1 Y a0). An axis start is placed where the linearised g is zero but no further out than the reach, because the device that does not decide a strike has nearly no slope (the nfet of amber_inv_1 Y a0 moved Qcrit by 0.0007 fC per sigma in `tests/search.test` of the CI run at commit 9d6269d) and would put its start hundreds of sigma out, where the cell no longer holds its state. The reach is the larger of `-reach` (6 sigma) and twice the linear distance |g(0)| / |grad g(0)| at the origin. A Qcrit that saturates along the worst direction puts beta well beyond the linear distance, and the factor of 2 lets the axis starts lie beyond such a beta instead of stopping at 6 sigma. On the proof points twice the linear distance is below 4 sigma, so `-reach` holds there.

The search resolution is refined as the walk moves out. A step of one tolerance at distance r lowers the merit by about r times the tolerance, and one grid step of g moves the merit by c times the grid, with c = 2r / |grad g| as in Failure probability. The grid must stay below a tenth of that fall, which is 0.05 times the tolerance times |grad g| at the point reached, so the distance enters only through the slope found there. When the rule asks for a finer grid than the decks bisect to, the resolution is halved until it meets the rule, and g and its gradient at that point are measured again on the new grid before the step from it is tried, so the merit never compares values from two grids. Later starts begin at the finest resolution reached. The resolution is never refined below one unit in the sixth significant digit of Qspec (0.00001 fC at 5 fC, 0.0001 fC at 13.2 to 22.8 fC), because ngspice echoes Qcrit to six significant digits and a finer bisection only adds transients. The floor also bounds the halvings of a deck at log2(qmax / floor), which is 23 at 5 fC with a qmax of 60 fC. The report gives the resolution at the end of each start and of the search, the number of refinements and the decks that the repeated gradients took, and it says when the floor held the resolution above the rule.

Note that the rule bounds the merit noise of a step across the boundary. A step along the boundary lowers the merit by only about half its squared length, so near a design point far out the last steps fall below the merit noise of any grid above the floor, and no halving of them lowers the merit. Beta itself changes by only |z| - |target| there, the gain of the linearised step. A walk whose step no halving accepts has therefore converged on the beta rule when its point lies within the tolerance of the boundary, its gain is at most the tolerance, and g is read there on a grid that meets the rule above. The report marks such a start `on the beta rule`. `tests/wcp.test` holds the rule at its three limits (wcp-beta-1) and searches a bowl-shaped boundary at beta 10 in 14 variables on a bisection grid, where two of the six starts end on the beta rule and all six lie within 0.01 of beta 10 (wcp-beta-2). A deck that fails in ngspice ends its walk as not converged with the deck's key, and a failure at the origin leaves the search not estimated, so one deck never stops the stage. Importance sampling with a failed deck is not estimated and gives the reason.

The stage takes the 200 Monte Carlo samples of the same cell through the cache, so each search is held to the Monte Carlo interval and sigma of its strike, and then draws 200 single-strike decks from a normal centred at the worst-case point, at the cell's own resolution, for the importance-sampling estimate. It writes `build/wcp/report.txt`, `build/wcp/results.tsv` with one row for each search, and the deck keys of each search in `build/wcp/CELL_STRIKE_STATE_QSPECfC.keys` (`amber_dlatch_1_M_q1_6.38fC.keys`), one key a line, the search's decks first and then those of importance sampling, in the counts that the results row gives. The wcp stage of `bin/amber-upset run -jobs 6` at commit 06a5913, whose decks are those of CI, gave the figures below on the shipped spec (seed 1). It took 205.7 s on 6 jobs.

| Proof point | Search resolution | beta | p = Phi(-beta) | Dominant devices | Monte Carlo 95% | Importance sampling, ratio to the WCP p | Search decks, of them after refinement |
|---|---|---|---|---|---|---|---|
| amber_inv_1 Y a0 at 13.9 fC | 0.000125 fC | 1.923 | 0.02724 | XMP0 100% | 0.01742 .. 0.07729 | 0.02685 +- 0.0029, 0.9855 | 75, 5 |
| amber_inv_1 Y a1 at 22.8 fC | 0.0005 fC, not refined | 1.939 | 0.02625 | XMN0 100% | 0.01742 .. 0.07729 | 0.02686 +- 0.0029, 1.023 | 91, 0 |
| amber_nand2_1 Y b11 at 13.2 fC | 0.00025 fC | 1.997 | 0.02289 | XMNA 85.0%, XMNB 15.0% | 0.01742 .. 0.07729 | 0.02172 +- 0.0023, 0.9489 | 225, 9 |
| amber_dlatch_1 M q1 at 6.38 fC | 6.25e-05 fC | 1.486 | 0.06864 | XMN5 64.3%, XMP3 11.7%, XMP4 10.0% | 0.02078 .. 0.0837 | 0.05495 +- 0.0059, 0.8006 | 761, 58 |

The latch's proof point, M q1 at 6.38 fC, was placed the same way in its 200 latch samples (9 fail), and its six starts all converged to one region at beta 1.486 in 761 single-strike decks, 58 of them after two refinements of the resolution to 6.25e-05 fC. The design point from the gradient at the origin gives beta 1.317, 11% short of the search, because the latch's Qcrit bends along the worst direction. That is beyond the 5% that `tests/search.test` holds the other proof points to, so it stands as the listed miss `upset:miss:wcp_hand.amber_dlatch_1_m_q1`, while the same test still fails a swapped gradient sign at every proof point. SSS of the latch runs in CI at 50 samples a scale (`samples -sss_counts {amber_dlatch_1 50}`). At 5 fC M q1 failed once in 250 samples, at scale 6, which is too few scales for a fit.

Every start converged to one region. Before the refinement the +XMNB start of amber_nand2_1 Y b11 ran out of halvings at its fourth iteration. `tests/search.test` holds these to the specification's figure (the WCP p inside the Monte Carlo interval) and to importance sampling within a factor of 1.5, and a miss would stand as a listed miss. It also compares central differences at h and 2h (within 0.1%), the design point that the gradient at the origin gives by hand, and amber_inv_1 Y a0 at a Qspec of 14.8 fC, above its nominal 14.48 fC. In the tests stage of the CI run at commit 9d6269d the hand design points gave beta 1.928, 1.895 and 1.978 against the search's 1.923, 1.939 and 1.997, and the test fails on a gradient of swapped sign. At 14.8 fC the search gave beta -1.058 and p 0.8549, inside the Monte Carlo interval 0.7762 .. 0.8836 (167 of 200 failing). `tclsh tools/wcp_benchmark.tcl` prints the decks of each search and importance sampling beside the Monte Carlo count that the same p needs for a 95% interval of ±20%, which is (1.96 / 0.2)^2 (1 - p) / p. For the p of the CI run's wcp stage that comparison is 271, 291 and 405 decks against 3428, 3563 and 4098.

### Independent sampler in signoff

The bench `benches/sampler_amber_inv_1.sp` measures the size of the mismatch with signoff's own sampling, which draws the kit's AGAUSS values and never sees the flattened models. In each of 200 samples it bisects both strikes of amber_inv_1 from [0, 60 fC] to 0.015 fC with the project's pulse, window, flip rule and 2 ps step. It prints each Qcrit in fC (`qcrit_a0_fc`, `qcrit_a1_fc`) and normalised by the mean and sigma in `build/mc/sampler.spice` (`qcrit_a0_norm`, `qcrit_a1_norm`), so `bin/amber-upset mc` must run before `signoff run`. The pfet decides state a0 and the nfet decides state a1, so each device type is held by its own pair of rows.

| Row | Statistic of the normalised Qcrit over 200 samples | Bounds | Measured |
|---|---|---|---|
| `sampler_amber_inv_1_y_a0_mean` | mean | -0.35 to 0.35 | 0.047 |
| `sampler_amber_inv_1_y_a0_sigma` | sample standard deviation | 0.75 to 1.33 | 0.914 |
| `sampler_amber_inv_1_y_a1_mean` | mean | -0.35 to 0.35 | 0.204 |
| `sampler_amber_inv_1_y_a1_sigma` | sample standard deviation | 0.75 to 1.33 | 1.097 |

The measured column came from the signoff stage of the CI run of `.ci/run` at commit 9d6269d on a clean clone under `taskset -c 0,1` (`signoff run signoff/amber.toml`, report.json), after the mc stage of its main job at 200 samples with seed 1, whose mean and sigma are 14.48 fC and 0.3285 fC for a0 and 24.97 fC and 1.151 fC for a1.

The bounds follow from the sampling noise of 200 samples. The mean of either side has a noise of 0.071 of its sigma and the standard deviation one of about 0.05 of itself, and the two sides add. The normalised mean therefore has a noise of about 0.10, and the normalised sigma a relative noise of about 0.075. The mean bounds lie about 3.5 noise deviations from 0, and the sigma bounds, a factor of 1.33 either side of 1, lie about 3.8 deviations away in the logarithm, so sampling alone rarely fails a row. A factor of 2 in one device type's mismatch scales the sigma of the strike that device decides by 2 and leaves the other strike alone. In a probe run on this machine (not committed), made at the earlier spec's 0.5 ps step and not repeated at 2 ps, the same 200 z vectors of the project's decks with the pfet entry times 2 or 1/2 put the a0 sigma at 0.509 or 2.030, and with the nfet entry times 2 or 1/2 put the a1 sigma at 0.543 or 2.175. Each is at least 4.6 noise deviations outside a bound. The normalised means moved by at most 0.1, because Qcrit is nearly linear in z over these spreads, so the mean rows catch a shift of the nominal models and not a scale error.

## Table of estimates

`bin/amber-upset estimates` gathers the estimates of every strike of the spec into one table per cell. It reads the spec, the nominal Qcrit through the cache (into `build/estimates/nominal/`), and the results files of the three sampling stages, `build/mc/results.tsv`, `build/sss/results.tsv` and `build/wcp/results.tsv`. It writes `build/estimates/CELL.tsv` for every cell of the spec, with one row for each strike that flips at the cell's own Qspec (`limit` is `spec`) and one for each proof point at its proof Qspec (`limit` is `proof`), in the order of the spec. A hold strike of the DICE latch has no row, because it reads `none` at nominal and the qcrit stage proves it at qmax instead. `build/estimates/report.txt` gives the same table as aligned text, one block per cell, and ends with the stage time (`stage estimates: 0.3 s`). Charges are in fC.

An estimate shows p below Phi(-target) when its 95% upper bound lies below Phi(-target). The bound is the Clopper-Pearson upper end for Monte Carlo, the bootstrap upper end for SSS and p + 1.96 standard errors for importance sampling. The worst-case point has no interval, so its bound is Phi(-beta) itself. A bound equal to Phi(-target) does not show it. An estimate that was not made reads `not estimated` in the verdict columns, never `yes` or `no`. At 200 samples the Monte Carlo upper end is at least 0.01828, so Monte Carlo alone shows no target of the shipped spec (4, 5 and 6 sigma).

| Column | Meaning | Source |
|---|---|---|
| `cell`, `strike`, `state` | the strike | spec |
| `limit` | `spec` for the cell's own Qspec, `proof` for a proof point | spec |
| `qspec_fC` | the Qspec of the row | spec |
| `nominal_qcrit_fC` | nominal Qcrit, or `none` | Qcrit decks, through the cache |
| `mc_failures`, `mc_count`, `mc_lost` | failing samples (lost ones included), samples whose decks ran, lost samples | mc results |
| `mc_p`, `mc_lower`, `mc_upper` | Monte Carlo p and its 95% Clopper-Pearson interval | mc results |
| `sss_p`, `sss_lower`, `sss_upper` | SSS p and its 95% bootstrap interval, or `not estimated:` and the reason | sss results |
| `sss_scales`, `sss_failures`, `sss_lost` | the scales, and the failures and lost samples at each | sss results |
| `wcp_beta`, `wcp_p` | beta of the global worst-case point and Phi(-beta) | wcp results |
| `wcp_dominant` | the variables with more than 10% of beta^2, with their shares | wcp results |
| `wcp_converged` | converged starts of all starts (`6 of 6`) | wcp results |
| `wcp_resolution_fC` | the search resolution at the end of the search | wcp results |
| `is_p`, `is_stderr` | importance sampling p and its standard error | wcp results |
| `mc_below_Tsigma`, `sss_below_Tsigma`, `wcp_below_Tsigma`, `is_below_Tsigma` | for each of the spec's `sigma_targets` T, whether the estimate shows p below Phi(-T): `yes`, `no` or `not estimated` | the rule above |
| `seed` | the seed of the estimates, or each stage's own where they differ | results files |
| `mc_table`, `sss_table` | the sample tables of the cell | mc and sss results |
| `wcp_keys` | the deck keys of the search and its importance sampling | wcp results |

A limit that a stage did not judge in its last run reads `not estimated: not sampled in this run` in every column of Monte Carlo or SSS, and `not estimated: not searched in this run` in every column of the worst-case point and importance sampling. The shipped spec names no `-wcp_cells`, so in the main job every `spec` row reads so there. A cell that a stage judges (`samples -mc_cells` for `mc`, `-sss_cells` for `sss`, `-wcp_cells` for `wcp`, or the cells of `-cells`) must have a row in its results file for every strike and limit at the spec's own Qspec, and `wcp` must have a row for every proof point of the spec, or of the cells of `-cells`. A missing row, a row at another Qspec, a missing results file, a missing column or a garbled row (a value count unlike the header's, or a value that is not a number where one belongs) is an error that names the stage and the file. Run the stage again to write its file.

Each results file begins with a comment line that names its writer, then a header line of column names. Where a figure has no value (`p` of an SSS fit that was not estimated, importance sampling after a search that was not estimated), the file holds `-`.

| File | Columns besides cell, strike, state, limit and qspec_fC |
|---|---|
| `build/mc/results.tsv` | count, drawn, failures, lost, failed (decks that failed in ngspice), p, lower, upper, seed, stream, table |
| `build/sss/results.tsv` | status, reason, p, lower, upper, scales, samples (at each scale), failures, lost, left (the scales left out for failed decks), a, b, c, refits, seed, streams, bootstrap_stream, table |
| `build/wcp/results.tsv` | status, reason, beta, p, dominant, converged, starts, resolution_fC, floor_fC, refinements, search_decks, is_p, is_stderr, is_failures, is_count, is_reason (why importance sampling was not estimated after a search that was), importance_decks, mc_failures, mc_count, mc_lower, mc_upper, sigma_fC, seed, search_stream, importance_stream, keys |

### Reference run

The reference run samples every strike of the latch and the flip-flop at the 5 fC Qspec with Monte Carlo at 200 samples, SSS at 200 samples a scale, the search from six starts and importance sampling at 200 samples, all with seed 1. It is one command, run outside CI:

```
bin/amber-upset run -cells amber_dlatch_1,amber_dfrtp_1 -samples 200 -jobs 6
```

At commit 6453261 on 6 cores its mc stage took 55.2 s (the flip-flop's 200 decks at 1.64 s a deck, the latch's from the cache) and its sss stage 578.6 s (1000 new flip-flop decks at 2.89 s and 750 latch decks at 0.63 s). Its wcp stage searched the latch's four strikes and ran their importance sampling in 862 s of pool time, then the flip-flop's S l0 (1432 s) and SN l0 (230 s), and was stopped during its third strike, S l1, before it wrote its results. The rest was run at commit 3539c10, which runs the same decks and takes the importance weights relative to the largest (see Failure probability). `bin/amber-upset wcp -cells amber_dfrtp_1 -jobs 6` read the stopped run's decks through the cache and searched the flip-flop's other strikes in 2837 s (after a first attempt on 4 jobs, whose decks it also read), and then `bin/amber-upset wcp -cells amber_dlatch_1,amber_dfrtp_1 -jobs 6` (221 s, every deck from the cache) and `bin/amber-upset estimates -cells amber_dlatch_1,amber_dfrtp_1` wrote the table. The runs took about 2.5 hours of wall time on 6 cores in all. No strike failed in its 200 Monte Carlo samples, so every Monte Carlo p is 0 with the interval 0 .. 0.01828, and SSS was not estimated on any strike, mostly because no strike failed at three or more scales.

| Strike at 5 fC | Nominal Qcrit (fC) | SSS failures at scales 2 to 6 | beta | Phi(-beta) | Converged starts | Importance sampling, ratio to Phi(-beta) | Dominant devices |
|---|---|---|---|---|---|---|---|
| amber_dlatch_1 M q0 | 11.81 | 0, 0, 0, 3, 8 | 11.60 | 2.112e-31 | 6 of 6 (two regions, 11.60 and 12.41) | 2.629e-31 +- 7.1e-32, 1.245 | XMN5 84.8%, XMN3 10.3% |
| amber_dlatch_1 MB q0 | 14.82 | 0, 0, 0, 0, 0 | 36.76 | 4.840e-296 | 4 of 6 | 6.888e-297 +- 3.3e-297, 0.1423 | XMP3 78.2%, XMP4 17.9% |
| amber_dlatch_1 M q1 | 6.804 | 0, 0, 0, 0, 7 | 10.64 | 9.511e-27 | 6 of 6, all on the beta rule | 5.218e-27 +- 1.6e-27, 0.5486 | XMP5 47.7%, XMP4 14.2%, XMP3 12.8%, XMN5 10.5% |
| amber_dlatch_1 MB q1 | 19.83 | 0, 0, 0, 0, 1 | 13.57 | 3.145e-42 | 6 of 6 | 5.528e-42 +- 1.3e-42, 1.758 | XMN3 81.9%, XMN4 18.0% |
| amber_dfrtp_1 S l0 | 8.284 | 0, 0, 0, 0, 0 | not estimated: no start converged, the starts ended 20.02 to 20.08 sigma out | | 0 of 6 | not run | |
| amber_dfrtp_1 SN l0 | 16.94 | 0, 0, 1, 2, 4 (fit p 909, above 1) | 11.63 | 1.377e-31 | 6 of 6 | 1.652e-31 +- 4.4e-32, 1.199 | XMN8 94.5% |
| amber_dfrtp_1 S l1 | 11.95 | 0, 0, 0, 3, 8 | 13.17 | 6.482e-40 | 6 of 6 (two regions, 13.17 and 13.94) | 1.200e-39 +- 3.3e-40, 1.851 | XMN8 56.7%, XMN9 42.2% |
| amber_dfrtp_1 SN l1 | 12.03 | 0, 0, 0, 0, 0 | 29.47 | 3.112e-191 | 5 of 6 | 1.673e-191 +- 7.6e-192, 0.5376 | XMP8 92.3% |
| amber_dfrtp_1 M h0 | 11.95 | 0, 0, 1, 5, 10 | 11.60 | 2.120e-31 | 6 of 6 (two regions, 11.60 and 12.24) | 2.005e-31 +- 5.0e-32, 0.9455 | XMN6 79.1%, XMN3 12.3% |
| amber_dfrtp_1 MB h0 | 13.38 | 0, 0, 0, 0, 0 | 31.86 | 4.918e-223 | 2 of 6 | 3.977e-224 +- 1.8e-224, 0.08087 | XMP3 67.2%, XMP7 20.8% |
| amber_dfrtp_1 M h1 | 8.928 | 0, 0, 0, 1, 1 | not estimated: no start converged, the starts ended 15.18 to 15.22 sigma out | | 0 of 6 | not run | |
| amber_dfrtp_1 MB h1 | 16.25 | 0, 0, 0, 0, 4 | 14.90 | 1.588e-50 | 5 of 6 (two regions, 14.90 and 18.19) | 2.615e-50 +- 6.8e-51, 1.647 | XMN5 50.6%, XMN3 49.0% |

The table at the latch's proof point, M q1 at 6.38 fC, is that of CI. At 200 samples a scale its SSS saw 41, 61, 66, 71 and 59 failures and was not estimated, because one of the 1000 refits had a p above 1.

The worst-case points lie 10.6 to 36.8 sigma out, where the storage cells' Qcrit saturates along the worst direction, so importance sampling centred there differs from Phi(-beta) by more than the factor of 1.5 that the proof points are held to on seven of the ten estimated strikes. Four strikes have a second region between 0.6 and 3.3 sigma farther out. On the latch's MB q0 one start reached the iteration limit and one began where g has no slope in any variable, on the flip-flop's SN l1 and MB h1 one start began so, and on MB h0 four starts reached the iteration limit. The other starts converged. Note that these distances are far beyond the range in which the kit's mismatch model was fitted, so they rank the strikes rather than predict a rate.

Two flip-flop searches did not converge. On S l0 every start reached the boundary at 20.4 to 20.6 sigma and then walked along it, and at the iteration limit of 20 the starts ended 20.02 to 20.08 sigma from the origin, still falling by about 0.01 sigma an iteration (a probe, not committed, logged the iterations of this search through the reference run's cache). The linearised gain was 0.03 to 0.06 sigma at the last step, above the 0.01 sigma tolerance, so neither stop rule held. M h1 ended the same way at 15.18 to 15.22 sigma. Both stay in the table with that reason and distance.

`tests/estimates.test` builds small results files in a scratch folder and checks that two strikes with different figures keep their own rows in either order of the rows and of the cells, that upper bounds of Phi(-4) times 1.0001 and 0.9999 give `no` and `yes` for every estimate, and that a garbled row, a missing column and a missing file of each stage fail with the stage and the file. It also holds the main job's tables to one row per strike and proof point, and their Monte Carlo figures to the mc report and to a count by hand from the latch's sample table.

## Replay in signoff

Each cell has a bench of its own in `benches/`, written apart from the deck writer, that reads `build/qcrit/replay.spice` and applies every strike at Qcrit(1 - d) to one copy of the cell and at Qcrit(1 + d) to another, with d = max(3%, 0.1 fC / Qcrit) and a 0.1 ps step. Its `[[spec]]` rows in `signoff/amber.toml` require that the lower charge leaves the node at its stored level and that the higher charge flips it. signoff loads its own model set-up and the cell netlists for these runs. A missing value stops the bench with an ngspice error, which fails its rows.

The bench of the DICE latch (`benches/replay_amber_dice_1.sp`) holds GATE low and writes all four loop nodes of each copy with `.ic`. It replays each flip strike in the same way, with both sources of a pair carrying the same charge, each with the polarity of its own node. Each hold strike is applied once at the cell's qmax (`au_qmax_amber_dice_1`, 60 fC) and gives two kinds of figure.

| Figure | Definition | Row |
|---|---|---|
| crossing of each struck node (`x2_x3_q0_x2_crossing`) | how far the node's extreme after the strike's start lies beyond VDD/2, away from its level, in V | at least 0 |
| recovery of each loop node (`x2_x3_q0_x1_offset`) | the node's distance from its level at the end of the window, as a share of the supply | at most 0.1 |

The cell therefore has 80 rows: two for each of its 8 flip strikes, and for each of its 12 hold strikes a crossing row for each struck node and a recovery row for each loop node. The signoff stage of the CI run at commit 3e09475 passed all 140 rows of its spec check in 93 s. d is 3% on every flip strike, and the DICE rows gave the figures below.

| Flip strike | State | Qcrit (fC) | Flipped at Qcrit(1 - d) | Flipped at Qcrit(1 + d) |
|---|---|---|---|---|
| X1+X2 | q0 | 6.18896 | 0 | 1 |
| X3+X4 | q0 | 4.66553 | 0 | 1 |
| X1+X3 | q0 | 15.6372 | 0 | 1 |
| X2+X4 | q0 | 9.20654 | 0 | 1 |
| X2+X3 | q1 | 5.48584 | 0 | 1 |
| X4+X1 | q1 | 4.66553 | 0 | 1 |
| X1+X3 | q1 | 7.97607 | 0 | 1 |
| X2+X4 | q1 | 16.9556 | 0 | 1 |

| Hold strike | State | Crossing (V) | Recovery of X1, X2, X3, X4 |
|---|---|---|---|
| X1 | q0 | X1 2.001 | 4.1e-08, 7.8e-08, 3.7e-08, 7.7e-08 |
| X2 | q0 | X2 1.787 | 3.8e-08, 1.1e-07, 3.7e-08, 7.7e-08 |
| X3 | q0 | X3 1.987 | 3.7e-08, 7.7e-08, 4.1e-08, 7.7e-08 |
| X4 | q0 | X4 1.804 | 3.7e-08, 7.7e-08, 3.7e-08, 9.7e-08 |
| X2+X3 | q0 | X2 1.749, X3 1.970 | 3.8e-08, 1.1e-07, 4.1e-08, 7.7e-08 |
| X4+X1 | q0 | X4 1.787, X1 2.043 | 4.1e-08, 7.8e-08, 3.7e-08, 9.7e-08 |
| X1 | q1 | X1 1.805 | 9.7e-08, 3.7e-08, 7.7e-08, 3.7e-08 |
| X2 | q1 | X2 1.929 | 7.7e-08, 4.1e-08, 7.7e-08, 3.7e-08 |
| X3 | q1 | X3 1.808 | 7.7e-08, 3.8e-08, 9.7e-08, 3.7e-08 |
| X4 | q1 | X4 1.976 | 7.7e-08, 3.7e-08, 7.7e-08, 4.1e-08 |
| X1+X2 | q1 | X1 1.768, X2 1.957 | 9.7e-08, 4.1e-08, 7.7e-08, 3.7e-08 |
| X3+X4 | q1 | X3 1.787, X4 2.015 | 7.7e-08, 3.8e-08, 9.7e-08, 4.1e-08 |

The least crossing is 1.749 V (X2 of X2+X3 in q0), and the largest recovery figure is 1.1e-07 (X2 after X2+X3 in q0). With the 500 ps window that the cell first had, the largest was 9.7e-04.

`tests/storage.test` runs the same bench with plain ngspice at the decks' 2 ps step. It requires exactly these 80 rows for the strikes of the cell list, every row to pass, and each hold figure to lie within 0.05 V (crossing) or 0.005 of the supply (recovery) of the qcrit stage's records. With the hold strikes at 1 fC exactly the 16 crossing rows fail, and with the window cut to 30 ps the recovery row of every struck node fails. Replay values without qmax, with qmax written as a word or without the Qcrit of X4+X1 in q1 stop the bench with an ngspice error. A Qcrit written with an `f` suffix, which ngspice reads as 1e-15 of the value, fails that strike's row at Qcrit(1 + d) and no other.

With the cell's first window of 500 ps, X2+X3 in q1 did not stay flipped after Qcrit(1 + d) at four times the window, and storage-window-2 failed on that strike (the tests stage at commit 9183ba7). At 500 ps its ring stood at X1 1.40 V, X2 1.01 V, X3 0.39 V and X4 0.14 V. X2 lay just past VDD/2, so Q read 0.047 V and the strike counted as a flip, but the ring then moved back, and by 1 ns Q was within 10% of its stored level again. The Qcrit of 5.31 fC was therefore a slow return read at the window. The qcrit stage of the DICE latch alone at 500 ps, 1 ns and 2 ns windows (`bin/amber-upset qcrit -cells amber_dice_1` on spec copies at commit 26f6c52) gave X2+X3 in q1 5.31006, 5.48584 and 5.50049 fC, X1+X2 in q0 6.17432, 6.18896 and 6.18896 fC and X2+X4 in q0 9.1626, 9.20654 and 9.20654 fC, and every other strike the same at all three. The spec now strikes the DICE latch over a 1 ns window, at which every Qcrit lies within the 0.02 fC resolution of its value at 2 ns, and storage-window-2 passes on every flip strike at 4 ns. The early stop keeps the cost down, because a hold or a flip is decided long before the window ends, and the DICE Qcrit decks took 3.7 s at 1 ns against 4.1 s at 2 ns.

## Liberty

`bin/amber-upset liberty` writes `build/liberty/amber_tt_025C_1v80.lib`, one library of every spec cell that has a function or a register group, and `build/liberty/report.txt`. A copy of the library is committed as `liberty/amber_tt_025C_1v80.lib`, and signoff's `rebuilt` check holds it to the one just built. You read it in OpenSTA as any other library:

    read_liberty build/liberty/amber_tt_025C_1v80.lib
    read_verilog sta/chain.v
    link_design amber_chain

`sta/time_chain.tcl` does that for the timed-path check below, and `sta/read_liberty.tcl` reads each file alone. The cells carry `pg_pin` groups for VGND, VNB, VPB and VPWR, whose voltages come from the header's `voltage_map`.

Every cell also carries its nominal Qcrit from the Qcrit decks (read through the cache by the Liberty stage), in fC and to the digits of the Qcrit report. Each strike that the cell list marks `flip` has one attribute named after its node and state (`amber_qcrit_y_b10_fc`, `amber_qcrit_n_a0_fc`), and a pair strike is named after both of its nodes in the spec's order (`amber_qcrit_x4_x1_q1_fc` for X4+X1 in q1). `amber_qcrit_min_fc` is the least over the flip strikes. A strike marked `hold` writes no attribute and takes no part in the least, because it does not flip up to qmax and the report gives its Qcrit as `none`. The library declares each name once with `define ("amber_qcrit_min_fc", "cell", "float");`. The Liberty stage stops, because it has no value to write or the value is wrong, on any of these:

- a flip strike that reads `none`, or a hold strike that reads a value
- a strike with an error in the Qcrit report, or with no `flip` or `hold` mark
- a cell that has strikes but no flip strike
- two strikes whose names give the same attribute, or a name with a character other than a letter, a digit or `_`

`tests/liberty.test` reads every attribute back and compares it with the report, and checks that no hold strike has one.

### Header

The library-level header is read at run time from the kit's `libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, up to its first `cell (` line, so no cell group or table of the kit is read. It gives the delay model, the units (time, voltage, current, capacitive load, leakage power, pulling resistance), the input, output and slew thresholds of both edges, `slew_derate_from_library`, the nominal process, voltage and temperature, the default operating conditions and their `operating_conditions` group, the `voltage_map` entries of VPWR, VGND, VPB and VNB, and the normalized driver waveform with the `lu_table_template` that it names. A field that is missing, repeated or garbled stops the run with the file and line, and a missing field is reported at the line where the header ends.

### Tables

Each arc is a related pin, an output edge and a side state, the levels of the other inputs at which the pin moves the output. The side state and `timing_sense` follow from the function, so a NAND input is timed with the other input at 1 and a NOR input with the other at 0. One deck measures one arc at a list of points of input transition and output load. Its `.control` block sets the input waveform and the load capacitor with `alter` for each point, runs a transient and measures `cell_rise` or `cell_fall` between the input and output delay thresholds and `rise_transition` or `fall_transition` between the slew thresholds. A transition is tabled as the threshold time divided by `slew_derate_from_library`.

The input waveform of a transition is the driver waveform's row at that transition, interpolated between rows, stretched so that its time between the slew thresholds equals the transition times the derate. Each transient stops once the output is halfway past its last slew threshold, and its step is 1 ps or a hundredth of 2 kohm over the drive strength times the load, whichever is larger. A point whose output never crosses a threshold fails its deck with ngspice's measurement error, and no value is written for it.

The grid starts as 7 geometric transitions from 10 ps to 1.5 ns by 7 geometric loads from 0.5 fF to 180 fF times the drive strength. Every round runs the new grid points and the midpoints of every interval (along each axis and at each cell's centre), and compares each midpoint with the bilinear value of the table. Where one differs by more than 2% of the direct value or 1 ps, whichever is larger, the interval's midpoint joins its axis, worst first, up to 12 added points on each axis. These settings are the spec's `liberty` entry:

| Option | Meaning |
|---|---|
| `-transition {10ps 1.5ns}` | first and last input transition of the starting grid |
| `-load {0.5fF 180fF}` | first load, and the last load for a drive strength of 1 |
| `-points 7` | points of each starting axis |
| `-added 12` | most added points on each axis |
| `-relative 2% -absolute 1ps` | the midpoint test |
| `-timestep 1ps` | the least transient step of the arc decks |
| `-pin_transition 100ps` | the input transition of the capacitance decks |

### Storage cells

The latch, the DICE latch and the flip-flop carry Liberty's own groups, which the cell list gives (`register latch -enable GATE -data_in D`, `register ff -next_state D -clocked_on CLK -clear !RESET_B`):

| Cell | Group | Q | Arcs | Constraints |
|---|---|---|---|---|
| amber_dlatch_1 | `latch ("IQ","IQN")`, `enable : "GATE"`, `data_in : "D"` | `function : "IQ"` | GATE to Q `rising_edge` (from q0 and q1), D to Q `combinational`, `positive_unate` (from t0 and t1, GATE high) | `setup_falling` and `hold_falling` of D against GATE, `min_pulse_width` of GATE high |
| amber_dice_1 | `latch ("IQ","IQN")`, `enable : "GATE"`, `data_in : "D"` | `function : "IQ"` | as amber_dlatch_1, from the same states | as amber_dlatch_1 |
| amber_dfrtp_1 | `ff ("IQ","IQN")`, `next_state : "D"`, `clocked_on : "CLK"`, `clear : "!RESET_B"` | `function : "IQ"` | CLK to Q `rising_edge` (from l0 and l1), RESET_B to Q `clear`, `positive_unate`, Q falling (from h1) | `setup_rising` and `hold_rising` of D, `recovery_rising` and `removal_rising` of RESET_B, all against CLK, `min_pulse_width` of CLK high and low and of RESET_B low |

CLK and GATE are marked `clock : true`. Each arc is listed in the cell list with the state it starts from (`arc CLK rise -state l0 -type rising_edge`), so its deck writes that state through the switches of the Qcrit decks, opened at 25 ps, and checks every loop node and Q at 50 ps, before the input edge. Q therefore starts at the rail opposite to where the arc ends. The arcs use the grid and refinement of the combinational arcs, and each transient may run 1 ns longer, because the clock-to-Q time is not bounded by the drive. The clear arc is timed with CLK high, where RESET_B reaches Q through the master and the open slave. signoff's arcs check reported that side state as the slowest when the arc was first timed with CLK low (275.3 ps against 248.1 ps at 0.5 fF).

Each constraint is found by bisection inside a deck's control script, eight points to a deck, and its table is refined as the delay tables are. A table starts on 5 geometric transitions from 10 ps to 1.5 ns of the constrained pin by 5 of the related pin, the range of the delay tables, and a pulse width on 5 transitions of its pin. Every round then runs each midpoint (along each axis on every grid line and at each cell's centre) at the least and the greatest value that the table's own value there stands for within 5% or 2 ps, whichever is larger. A midpoint whose cell works at the greatest and is disturbed at the least meets the bound, and its point, once a grid line passes through it, is bisected within that window only. A midpoint that misses is bisected over the whole bracket, and its interval joins its axis, worst first, up to 8 added points on each axis. A table whose midpoints still miss after that is left out of the library, and the report says so. These settings are the spec's `constraint` entry:

| Option | Meaning |
|---|---|
| `-transition {10ps 1.5ns}` | first and last transition of each axis of the starting grid |
| `-points 5` | points of each starting axis |
| `-added 8` | most added points on each axis |
| `-relative 5% -absolute 2ps` | the midpoint test |
| `-span 400ps` | the bracket of a separation beyond half the longer of the two ramps, on either side |
| `-resolution 0.5ps` | the bisection stop |
| `-window 500ps` | the time after the later ramp at which Q is judged |
| `-step 5ps` | the largest transient step of the constraint decks (the least is the Liberty decks' 1 ps) |

The separation runs from the related pin's input threshold crossing to the constrained pin's, positive where it is safe, and the bracket runs from -400 ps to 400 ps plus half the longer of the two ramps (408 ps on either side at 10 ps, 1.65 ns at 1.5 ns). Each run starts the earlier ramp 10 ps after the state check and ends the window after the later ramp ends, so a wide bracket does not lengthen every run. The deck first runs the top of the bracket, which must pass and gives the reference delay, then the bottom, which must fail, and then halves the bracket to 0.5 ps and reports its passing end. Capture is decided with a level measurement of Q at the end of the run, and a delay is measured only after that check has passed, so no run prints an ngspice error line. A deck whose transient stops with ngspice's "Timestep too small" at the 5 ps step runs again at 1 ps. A pulse width is bisected the same way at each transition of the pulsed pin, with the pulse made of a fixed edge and a moved one in two sources in series, so that narrow pulses stay well formed. Its bracket runs from 0.5 ps to 400 ps past the separation at which the pin first reaches its far rail, which is one ramp length (2.5 ns at a 1.5 ns transition). A top of 400 ps would not do there, because a pulse shorter than its ramp peaks short of the far rail and may never cross the input threshold.

| Constraint | Least separation at which |
|---|---|
| flip-flop setup, recovery | Q takes the new value within 10% of its rail 500 ps after the later ramp ends, with a CLK-to-Q delay at most 10% above its value at the top of the bracket |
| flip-flop hold | Q takes the value that D held before it moved, with a CLK-to-Q delay at most 10% above its value at the top of the bracket |
| flip-flop removal | Q stays within 10% of ground from 50 ps to the end, through the clock edge and the release of RESET_B |
| latch setup | Q takes the new D, with a D-to-Q delay at most 10% above its value at the top of the bracket |
| latch hold | Q stays within 10% of its rail from the moment D moves to the end |
| pulse width | Q takes and keeps the value written by the pulse |

Each pulse width is written in the kit's form, as a `timing ()` group of the pulsed pin with `timing_type : "min_pulse_width"`, `related_pin` the pin itself and `related_output_pin : "Q"`. A high pulse is the group's `rise_constraint` and a low pulse its `fall_constraint`, each a table over the pin's own transition on a one-axis template (`amber_constraint_5`, `variable_1 : "related_pin_transition"`), so the group of CLK holds both.

The constraints came out as below (the liberty report of `bin/amber-upset liberty -jobs 6` at commit 3e09475), and `signoff run signoff/amber.toml` at the same commit ran each setup, hold, recovery and removal table at one grid point of its choice, where the cell must work at a little above the tabled value and be disturbed below it. Every item passed.

| Constraint | Range | Grid, added points | signoff's point (constrained, related transition) | Table, works at, disturbed at |
|---|---|---|---|---|
| latch setup_falling, D rise | left out of the library (see below) | 13 x 13, 8 + 8 | | |
| latch setup_falling, D fall | -180.9 to 220.8 ps | 10 x 10, 5 + 5 | D 696.5 ps, GATE 199 ps | 81.29, 85.35, 23.25 ps |
| latch hold_falling, D rise | -131.3 to 98.7 ps | 13 x 7, 8 + 2 | D 964.3 ps, GATE 122.5 ps | -87.27, -82.91, -167.6 ps |
| latch hold_falling, D fall | -209.5 to 204.2 ps | 9 x 9, 4 + 4 | D 275.5 ps, GATE 964.3 ps | 83.5, 87.68, 3.141 ps |
| flip-flop setup_rising, D rise | -107.2 to 204.6 ps | 10 x 10, 5 + 5 | D 964.3 ps, CLK 696.5 ps | 100.6, 105.6, 20.21 ps |
| flip-flop setup_rising, D fall | -32.61 to 361.4 ps | 9 x 9, 4 + 4 | D 428.6 ps, CLK 35 ps | 150.9, 158.4, 105.6 ps |
| flip-flop hold_rising, D fall | -243.3 to 37.03 ps | 10 x 7, 5 + 2 | D 964.3 ps, CLK 964.3 ps | -164.8, -156.6, -245.2 ps |
| flip-flop hold_rising, D rise | -15.71 to 153.9 ps | 12 x 9, 7 + 4 | D 696.5 ps, CLK 35 ps | 62.15, 67.01, 4.111 ps |
| flip-flop recovery_rising, RESET_B rise | -140.2 to 407.7 ps | 12 x 13, 7 + 8 | RESET_B 428.6 ps, CLK 78.74 ps | 50.69, 55.55, 14.97 ps |
| flip-flop removal_rising, RESET_B rise | -82.58 to 149 ps | 8 x 8, 3 + 3 | RESET_B 122.5 ps, CLK 275.5 ps | 54.42, 59.28, 31.46 ps |

amber_dlatch_1's setup_falling of a rising D does not settle. With D and GATE transitions of about 0.7 to 1.5 ns the D-to-Q delay stays close to its 10% push-out limit over a wide range of separations. At D 964 ps and GATE 1366 ps the cell passed from 45 to 60 ps and again from 110 ps, with the delay within 1.2 ps of the limit from 40 to 110 ps, so the bisected setup jumps between two boundaries and no grid meets the bound across the jump. After its 8 added points on each axis 8 midpoints still missed, the worst at D 1031 ps and GATE 1333 ps (table 70.44 ps, bisected 39.83 ps), so the table is left out of the library and stands on `signoff/pending` with that figure.

The pulse widths below come from the same library. signoff simulated each of them at the 10 ps point in the same way as the other constraints, and all passed. Its arcs check lists no entry type as not simulated, and its note reads "compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance". No pulse table gained a point, because every midpoint met its bound.

| Pulse width | Table | 10 ps | 35 ps | 122.5 ps | 428.6 ps | 1.5 ns | signoff at 10 ps, works at, disturbed at |
|---|---|---|---|---|---|---|---|
| latch GATE high | `rise_constraint` | 54.56 ps | 60.42 ps | 121.64 ps | 359.19 ps | 1208.51 ps | 57.98, 38.19 ps |
| flip-flop CLK high | `rise_constraint` | 65.94 ps | 68.46 ps | 124.00 ps | 359.19 ps | 1203.91 ps | 70.8, 46.16 ps |
| flip-flop CLK low | `fall_constraint` | 73.25 ps | 79.64 ps | 141.98 ps | 390.19 ps | 1305.14 ps | 78.11, 51.28 ps |
| flip-flop RESET_B low | `fall_constraint` | 117.55 ps | 131.50 ps | 197.98 ps | 453.83 ps | 1379.47 ps | 123.4, 82.28 ps |

At 1.5 ns every width is shorter than the 2.5 ns ramp, so the pin peaks short of its far rail (the width over the ramp length, 48% to 55% of the supply).

`tests/unseen.test` holds every table of the library to bisection where the table holds no value, as OpenSTA reads it (bilinear, and linear along the end intervals beyond the index). On each axis it takes the midpoints of the first and last intervals and the last delay transition, 1.5 ns, and the points a third along the first interval and two thirds along the last, which no halving of an interval reaches. Each point is bisected first within the window that the table's value stands for and, where an end of that window answers wrongly, over the whole bracket, and must lie within 5% or 2 ps of the table. It also requires a pending row for each table that the library leaves out, and drives D of amber_dfrtp_1 with CLK low and RESET_B high in a deck of its own, whose charge over swing must lie within 5% of the library's capacitance on each edge. In the tests stage of the CI run at commit 3e09475 all 194 points lay within the bound, the worst at 0.75 of it (amber_dfrtp_1 hold_rising D fall at D 22.5 ps and CLK 1232 ps, table 30.12 ps against 31.63 ps bisected), and D read 2.497 fF rising and 2.496 fF falling, as the library gives.

`tests/constraints.test` replays every setup, hold, recovery and removal table at its four corners and every pulse width table at each of its transitions, in decks that run one separation each. The criterion must be met at the tabled value and missed two resolutions (1 ps) below it, so the tabled value is reported on a 10 fs grid at or above the passing end of its bisection. It reads the pulse tables back from the written library, where each high pulse must be the `rise_constraint` and each low pulse the `fall_constraint` of its pin, and the same reading with the sense swapped must match none of the four. It also sweeps the flip-flop's setup and removal at the second grid point of each axis in 1 ps steps, where the least passing separation came within one step of the bisected value (5 ps against 4.54 ps, and 20 ps against 20.12 ps, in the same tests stage).

The largest step of the constraint decks is 5 ps. `tclsh tools/constraint_step_study.tcl -jobs 6` at commit 3e09475 bisected every table on a grid of 10 ps, 122.5 ps and 1.5 ns at 1 ps and at 5 ps (141 points) and wrote `build/constraint_step/report.txt`. The largest change was 2.01 ps on amber_dlatch_1's left-out setup of a rising D and 1.21 ps on any other table (the flip-flop's hold of a falling D at D 1.5 ns and CLK 10 ps), six points moved by more than the 0.5 ps resolution, and the 5 ps decks took 20.6 s against 94.8 s on 6 jobs.

Input capacitance comes from a deck that swings each input at 100 ps with the other inputs at its arc's side state, or, for an input without a delay arc, at the state of its first constraint, in which the cell samples it (CLK low and RESET_B high for D of amber_dfrtp_1), and 0.5 fF on the output, and integrates the current of the input's source. `rise_capacitance` and `fall_capacitance` are that charge over the supply on each edge, and `capacitance` is their mean. The area of a cell is one 0.46 um site for each transistor of the fuller of its two rows, plus one, times the 2.72 um row height (amber_inv_1 2.5024 um2, amber_inv_4 6.256 um2, the other three 3.7536 um2). Each output's `max_capacitance` is the last load of its tables.

### Results

`bin/amber-upset liberty -jobs 4` on the shipped spec gave the grids below. Every midpoint of the final grids is within the 2%-or-1-ps test (the worst is given as a share of that bound). The last two columns come from `signoff run signoff/amber.toml`, which simulates each table again at one grid point and one point between grid points with the library's thresholds and driver waveform (report.json, arcs items), and give the point of each arc that is furthest from its 5%-or-2-ps bound.

| Arc | Grid | Added points | Worst midpoint delay, slew | signoff worst point | signoff error |
|---|---|---|---|---|---|
| amber_inv_1 A to Y rise | 13 x 14 | 6 + 7 | 1.00, 0.87 | delay between points | -2.73 ps (0.27%) |
| amber_inv_1 A to Y fall | 15 x 17 | 8 + 10 | 0.70, 0.65 | slew between points | -2.34 ps (0.89%) |
| amber_inv_4 A to Y rise | 17 x 16 | 10 + 9 | 0.71, 0.87 | slew on the grid | -0.95 ps (0.55%) |
| amber_inv_4 A to Y fall | 16 x 18 | 9 + 11 | 0.72, 0.76 | slew on the grid | -0.46 ps (0.48%) |
| amber_nand2_1 A to Y rise | 13 x 14 | 6 + 7 | 0.99, 0.81 | slew on the grid | -0.20 ps (0.50%) |
| amber_nand2_1 A to Y fall | 12 x 15 | 5 + 8 | 0.93, 0.77 | slew between points | -0.81 ps (0.27%) |
| amber_nand2_1 B to Y rise | 11 x 13 | 4 + 6 | 0.98, 0.88 | slew on the grid | -0.06 ps (0.25%) |
| amber_nand2_1 B to Y fall | 13 x 15 | 6 + 8 | 0.78, 0.54 | delay between points | -2.15 ps (0.91%) |
| amber_nor2_1 A to Y rise | 11 x 12 | 4 + 5 | 0.67, 0.67 | slew between points | -2.78 ps (1.12%) |
| amber_nor2_1 A to Y fall | 14 x 14 | 7 + 7 | 0.78, 0.72 | delay between points | -2.91 ps (0.63%) |
| amber_nor2_1 B to Y rise | 11 x 12 | 4 + 5 | 0.90, 0.96 | slew between points | -3.99 ps (0.19%) |
| amber_nor2_1 B to Y fall | 14 x 18 | 7 + 11 | 0.69, 0.70 | slew between points | -0.91 ps (0.80%) |
| amber_buf_1 A to Y rise | 10 x 8 | 3 + 1 | 0.99, 0.93 | delay between points | -0.20 ps (0.27%) |
| amber_buf_1 A to Y fall | 10 x 10 | 3 + 3 | 0.89, 0.63 | delay between points | -1.05 ps (0.78%) |
| amber_dlatch_1 GATE to Q rise | 7 x 7 | 0 + 0 | 0.95, 0.19 | delay between points | -1.60 ps (0.40%) |
| amber_dlatch_1 GATE to Q fall | 7 x 7 | 0 + 0 | 1.00, 0.29 | delay between points | -3.10 ps (1.57%) |
| amber_dlatch_1 D to Q rise | 10 x 9 | 3 + 2 | 0.79, 0.84 | delay between points | -3.10 ps (0.37%) |
| amber_dlatch_1 D to Q fall | 10 x 11 | 3 + 4 | 0.49, 0.65 | slew on the grid | -0.21 ps (0.35%) |
| amber_dfrtp_1 CLK to Q rise | 7 x 7 | 0 + 0 | 0.98, 0.35 | delay between points | -5.20 ps (1.93%) |
| amber_dfrtp_1 CLK to Q fall | 7 x 7 | 0 + 0 | 0.94, 0.87 | slew between points | -0.66 ps (1.49%) |
| amber_dfrtp_1 RESET_B to Q fall | 8 x 11 | 1 + 4 | 0.86, 0.45 | delay between points | -5.8 ps (1.66%) against the slowest side state |

For the clear arc signoff simulates every side state that Liberty allows and gives a range (316.9 to 350.1 ps between points), and the table, timed with CLK high, is held to the slowest. The stage ran 898 decks (52 arc decks, 8 capacitance decks and 838 constraint decks) and 12035 transients of the arc and capacitance decks, in 1020.0 s in the run stage of the CI run at commit 3e09475 on 2 cores (`taskset -c 0,1`). The input capacitances were 2.14 fF for the inputs of amber_inv_1 and the NAND and NOR (2.09 to 2.14 fF), 8.57 fF for amber_inv_4, 1.39 fF for amber_buf_1, 2.76 fF for D and 1.37 fF for GATE of the latch, and 1.37 fF for CLK, 2.50 fF for D and 2.00 fF for RESET_B of the flip-flop. signoff compares these within a factor of 1.35 only, `tests/liberty.test` holds the method to a hand value (5 fF to ground and 0.5 fF behind 1 kohm read 5.5 fF on both edges), and `tests/unseen.test` holds D of the flip-flop to a deck of its own within 5%.

### DICE latch

The DICE latch is written from its own entry of the cell list, which gives the latch's states, arcs, constraints and pulse, so its cell group has the same form as amber_dlatch_1's. It holds the `latch ("IQ","IQN")` group with `enable : "GATE"` and `data_in : "D"`, Q with `function : "IQ"`, a GATE to Q `rising_edge` arc and a D to Q `combinational`, `positive_unate` arc, `setup_falling` and `hold_falling` tables of D against GATE, the `min_pulse_width` of GATE high as a `rise_constraint`, and the capacitances of D and GATE. Its area is 14 sites (17.5168 um2), because each row holds 13 transistors.

The figures below came from the liberty report of `bin/amber-upset liberty -jobs 6` at commit 3e09475, and the signoff columns from `signoff run signoff/amber.toml` at the same commit (report.json, arcs items), where the liberty, logic and arcs checks passed every item of the cell. The signoff error is that of the item furthest from its 5%-or-2-ps bound.

| Arc | Grid | Added points | Worst midpoint delay, slew | signoff worst point | signoff error |
|---|---|---|---|---|---|
| amber_dice_1 GATE to Q rise | 7 x 7 | 0 + 0 | 0.97, 0.23 | delay between points | -2.53 ps (0.59%) |
| amber_dice_1 GATE to Q fall | 7 x 7 | 0 + 0 | 0.95, 0.27 | delay between points | -1.51 ps (0.27%) |
| amber_dice_1 D to Q rise | 7 x 7 | 0 + 0 | 0.65, 0.55 | slew between points | +0.21 ps (0.36%) |
| amber_dice_1 D to Q fall | 7 x 7 | 0 + 0 | 0.23, 0.28 | slew on the grid | -0.27 ps (0.24%) |

| Constraint | Range | Grid, added points | signoff's point (constrained, related transition) | Table, works at, disturbed at |
|---|---|---|---|---|
| setup_falling, D rise | -189.3 to 362.6 ps | 8 x 9, 3 + 4 | D 275.5 ps, GATE 35 ps | 93.18, 97.84, 65.23 ps |
| setup_falling, D fall | -106.3 to 1007 ps | 8 x 9, 3 + 4 | D 428.6 ps, GATE 10 ps | 335.7, 352.5, 235 ps |
| hold_falling, D rise | -357.3 to 205.8 ps | 8 x 9, 3 + 4 | D 275.5 ps, GATE 10 ps | -98.04, -93.14, -127.5 ps |
| hold_falling, D fall | -1006 to 141 ps | 7 x 10, 2 + 5 | D 428.6 ps, GATE 275.5 ps | -250.4, -237.9, -325.5 ps |

The pulse width of GATE high is 50.90 ps at a 10 ps transition, 59.97 ps at 35 ps, 122.23 ps at 122.5 ps, 358.65 ps at 428.6 ps and 1204.26 ps at 1.5 ns, and signoff found that the cell works at 55.52 ps and is disturbed at 35.49 ps at the 10 ps point. GATE has 1.373 fF on both edges. D has 3.783 fF on both edges, the gates of the first D inverter, against 2.76 fF for the latch's D, and signoff's charge over swing in ngspice read 3.779 to 3.783 fF.

The cell carries eight Qcrit attributes, one for each flip strike, with the values of the table in the DICE latch section (`amber_qcrit_x3_x4_q0_fc : 4.66553`, `amber_qcrit_x2_x4_q1_fc : 16.9556`). `amber_qcrit_min_fc` is 4.66553, which X3+X4 in q0 and X4+X1 in q1 share. The twelve hold strikes write no attribute.

OpenSTA reads the library with the cell and prints no warning (`tests/timing.test`, timing-liberty-1), and signoff's liberty check found the cell's pins, tables and senses in agreement with its netlist and function.

### Timed path and mapping

`tests/timing.test` times a chain amber_inv_1, amber_nand2_1 (B tied to 1), amber_inv_4 in OpenSTA with a 100 ps input transition and a 20 fF load, and runs the same chain once in ngspice with the same driver waveform and load. The path delays must agree within 10% on both edges, and the test also checks that comparing one edge of OpenSTA with the other edge of ngspice fails. The ngspice run uses the Liberty step of 1 ps. In the tests stage of the CI run at commit 9d6269d it gave 152.06 ps in OpenSTA against 148.14 ps in ngspice for a rising input (2.65%) and 183.10 ps against 179.01 ps for a falling input (2.28%).

`tests/yosys.test` maps a small design (`tests/cases/yosys/small.v`) with `abc -liberty` onto the library and requires every mapped cell to be an amber cell. ABC's `read_lib` refuses a library of fewer than three function classes, and its default mapper crashes without a buffer, which is one reason the library holds amber_nor2_1 and amber_buf_1 beside the inverters and the NAND. The small design maps to one amber_inv_1, three amber_nand2_1 and one amber_nor2_1.

`tests/timing.test` also times a register path: CLK of one amber_dfrtp_1 through its Q, amber_inv_1, amber_nand2_1 (B tied to 1) and amber_inv_4 to D of a second amber_dfrtp_1 (`sta/register.v`, `sta/time_register.tcl`), with a propagated clock of 10 ns and a 100 ps clock transition. The same chain runs once in ngspice (`templates/register_chain.sp`), where RESET_B low then high writes Q = 0, a first clock edge launches a rising Q and a second one a falling Q, and each launch state is checked before its edge. From the clock edge to D of the second flip-flop, the tests stage of the CI run at commit 3e09475 gave 282.83 ps in OpenSTA against 273.81 ps in ngspice (at the 1 ps Liberty step) for a rising Q (3.29%) and 327.31 ps against 312.70 ps for a falling Q (4.67%), within the specification's 10%. The two edges arrive close together, and OpenSTA's rising arrival lies only 9.55% from ngspice's falling one, so the 10% bound alone would let a swapped edge through there. Each OpenSTA edge must therefore also lie nearer its own ngspice edge than the other one by more than 1 fs, the resolution that both tools print, and a tie fails. With the two OpenSTA edges swapped in the data, that check fails on both edges. The same OpenSTA run reports the setup check at the second flip-flop: the setup that OpenSTA applied (-14.51 ps for D rising at a 21.39 ps transition, -3.57 ps for D falling at 14.99 ps, both against a 100 ps clock) equals the bilinear value of the written `setup_rising` table within 0.001 ps, and the other edge's table is about 13 ps away, so a swapped edge would be caught.

`tests/yosys.test` maps two small sequential designs through `dfflibmap -liberty` and then `abc -liberty`. A flip-flop with an active-low asynchronous reset behind some logic (`tests/cases/yosys/registered.v`) maps to one amber_dfrtp_1 and two amber_nand2_1, and a latch behind a NAND (`tests/cases/yosys/latched.v`) to one amber_dlatch_1 and one amber_nand2_1. This Yosys maps the latch through the library's `latch` group. `dfflibmap` finds both amber_dlatch_1 and amber_dice_1 to match the design's latch (three pins, Q not inverted) and takes the cell of the smaller area, amber_dlatch_1 at 10.0096 um2 against 17.5168 um2. With the DICE latch's area written as 5 um2 in a copy of the library, the same design maps onto amber_dice_1, so the pick follows the area. To map a latch onto the DICE latch, you keep the other latch from `dfflibmap` with `-dont_use amber_dlatch_1`, which `tests/yosys.test` also runs. Without the ff group the mapping fails with Yosys's own message that the flip-flop "cannot be legalized: dffs with async set or reset are not supported".

### Latches driven by library cells

A latch in a design takes D from another cell, not from an ideal source, so `tests/drive.test` drives D of amber_dice_1 and of amber_dlatch_1 from amber_inv_1 and from amber_buf_1 at the spec's corner (`amber::timing::write_deck`, `templates/latch_write.sp`). The driver's input moves with the kit's driver waveform at a 50 ps transition, Q carries 5 fF, and one transient runs six events 5 ns apart, from GATE high and D low. D and Q are read 4.9 ns after each event starts, and each must lie within 10% of the supply of its rail.

| Event | Edges | D | Q |
|---|---|---|---|
| `open_rise` | D rises with GATE high | 1 | 1 |
| `open_fall` | D falls with GATE high | 0 | 0 |
| `closed_rise` | GATE falls, and D rises 1 ns later | 1 | 0 |
| `opens_on_1` | GATE rises onto D at 1 | 1 | 1 |
| `closed_fall` | GATE falls, and D falls 1 ns later | 0 | 1 |
| `opens_on_0` | GATE rises onto D at 0 | 0 | 0 |

In the tests stage of the CI run at commit 2b41d05 every level of the four driver and latch pairs lay on its rail to the printed 1 mV. The same test writes amber_dice_1 from amber_inv_1 in 100 local-mismatch samples of both cells (seed 1, stream 4 of the generator of Failure probability), and every sample was written.

The test also times amber_inv_1 into D of each latch, with GATE held high and 5 fF on Q, in ngspice (`amber::timing::chain_deck -path dice` or `-path dlatch`) and in OpenSTA (`sta/latch_path.v`, `sta/time_latch_path.tcl`). OpenSTA times D to Q of a latch only as time borrowed while the latch is open, so the script clocks GATE with a 20 ns period, lets the edge at in arrive 1 ns after GATE rises, and takes that 1 ns off the arrival at out. The path through each latch must agree within the specification's 10% on both edges, and each OpenSTA edge must lie nearer its own ngspice edge. The same CI run gave:

| Path | Input transition | Edge at in | OpenSTA (ps) | ngspice (ps) | Error |
|---|---|---|---|---|---|
| amber_inv_1 into amber_dice_1 | 40 ps | rise | 214.33 | 214.95 | 0.29% |
| | | fall | 163.67 | 167.29 | 2.17% |
| | 400 ps | rise | 288.38 | 281.47 | 2.45% |
| | | fall | 264.39 | 262.78 | 0.61% |
| amber_inv_1 into amber_dlatch_1 | 40 ps | rise | 126.90 | 122.56 | 3.55% |
| | | fall | 143.89 | 143.37 | 0.36% |
| | 400 ps | rise | 180.74 | 170.92 | 5.75% |
| | | fall | 233.12 | 219.22 | 6.34% |

## Open items

`signoff/pending` lists every part of the specification that is not built yet, one row each with its reason. Rows keyed `upset:build:...` name parts that do not exist yet. A row keyed `upset:tool:...` names a figure that signoff cannot judge, with the project's own check that stands in. No such row stands, because signoff simulates the pulse widths now that they are written as `min_pulse_width` tables. A row whose check is an accuracy check (arcs, reference, timed paths, unseen points, the kit median) would excuse a measured miss, and `bin/amber-upset pending` fails when one is present. No release is made while the list holds a row.
