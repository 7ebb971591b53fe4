# kornerwatch datasheet

## 1 Design

kornerwatch characterises sky130_fd_sc_hd cells from netlists that it extracts from the kit's layouts, wiring capacitance included. Every sensitising state of every arc is simulated with ngspice on a grid of input slews and loads, an alpha-power ramp model in logical-effort form is fitted to each state and output edge, and Liberty tables are evaluated from the fitted models. The models and the written tables are judged against ngspice runs at points that never reached the fit. A watcher fits the same models again when the device models, the supply, the temperature or a simulator option change, and flags every watched value that moves past its tolerance.

The flow runs one way, and each stage leaves files that the next one reads. The stages are listed below.

| Stage | Command | Writes |
|---|---|---|
| catalogue | `kornerwatch catalogue` | build/arcs.json |
| extract | magic, `kornerwatch extract`, netgen, `kornerwatch compare` | build/extracted/ |
| refine (by hand) | `kornerwatch refine` | cells/grids/COND.toml, review points |
| bench, run, measure | `kornerwatch bench`, `run -j N`, `measure` | build/decks/, build/cache/, build/points/COND/CELL.json |
| forms (tt, by hand) | `kornerwatch forms` | cells/forms.toml |
| fit | `kornerwatch fit` | build/params/COND/CELL.json |
| sample (tt, by hand) | `kornerwatch fit --cold`, `warm-file` | models/kornerwatch_tt.params.json and .lib |
| liberty | `kornerwatch liberty`, `head` | build/lib/kornerwatch_COND.lib |
| proofs | `kornerwatch unseen`, `effort`, `path`, `chain`, `kit-tables` | reports/*_COND.md |
| watcher | `kornerwatch readings`, `drift`, `drift-table`, `supply-drop` | reports/ |

The folders of src/ are layered in the order common, kit, catalogue, spice, extract, fit, liberty, proofs and watch, and a file includes only its own layer and those below it (unit test `Layering.NoStageIncludesAStageAboveIt`). Every stage stops on a missing, garbled or inconsistent input, naming the file, row, cell or point, and nothing is given a default value. Fits run on `-j N` threads, and their result does not depend on the count.

## 2 Cells and arcs

cells/catalogue.toml gives each cell's inputs, the Liberty function of each output, whether its arcs carry `when`, a drive resistance for a bench's stop time and the measured time of a point. Every assignment of the other inputs for which an input's Boolean difference is 1 is a sensitising state. The cells are listed below. The state counts are held by unit test `Arcs.StateCounts`, the two-stage counts come from cells/forms.toml (`make forms` at commit babeadc), and the devices and capacitors from the extraction (`make extract` at commit 11a2dea).

| Cell | States | State-edges | Arcs carry when | Two-stage state-edges | Devices | Capacitors |
|---|---|---|---|---|---|---|
| inv_1 | 1 | 2 | no | 0 | 2 | 15 |
| nand3_2 | 3 | 6 | no | 0 | 12 | 44 |
| a221oi_1 | 21 | 42 | no | 0 | 10 | 70 |
| mux2i_1 | 6 | 12 | yes | 5 | 10 | 71 |
| xnor2_1 | 4 | 8 | yes | 5 | 10 | 45 |
| fa_1 | 18 | 36 | yes | 36 | 28 | 112 |
| buf_8 | 1 | 2 | no | 2 | 22 | 21 |

An arc without `when` is written with the largest delay and slew over its states at every table point. A conditional arc is written per state, with its own timing_sense and tables, `when` and `sdf_cond` (`when : "B&!CIN"` and `sdf_cond : "B == 1'b1 && CIN == 1'b0"` on fa_1's A to SUM). fa_1's output that is not measured carries the grid's smallest load.

A state-edge of a conditional cell, or of an arc with a single state, whose model misses is left out of the library and listed with its figure and error in cells/left_out.toml and as miss:left-out:CELL/ARC/EDGE in signoff/pending. A state of a multi-state arc without `when` cannot be left out alone, because that arc's table holds the slowest state. The unseen-point proof fails once a left-out state-edge comes within the bound, so that it returns to the library.

No state-edge is left out at tt since the refinement of section 4.1 (reports/unseen_tt.md at commit 3e2db94), so every arc of the seven cells is written on both edges. cells/review_points.toml also holds points at which a draw with new seeds, or a run at a chosen slew and load, found a state-edge outside the bound. Review points are run with their cell's other points, never reach the fit, and are judged like midpoints.

### 2.1 Netlists and extraction

`make extract` opens the kit's GDS once in one Magic session (extract/extract.tcl) and extracts every cell flat with `ext2spice lvs`, `cthresh 0` and no resistance into build/extracted/. Devices and capacitors are written sorted and numbered afresh, because Magic's order changes from run to run and every deck key needs the same bytes. netgen compares each extraction with the kit's netlist with `ignore class c`, and `kornerwatch compare` passes only a final "Circuits match uniquely." with no property error, because netgen reports a doubled length inside a unique match. All seven cells match.

Every cell's `netlist` key in the catalogue selects its extraction (README, section 3), signoff/kornerwatch.toml names the same files, and `kornerwatch liberty` stops on a cell whose key gives another file, so signoff simulates exactly the netlists that were characterised.

## 3 Benches

Each deck is filled from the templates in decks/ and loads the condition's section of libs.tech/combined/sky130.lib.spice once, only up to its FET models, because the bipolar, diode, resistor, capacitor and legacy models that follow serve no cell and took 6.8 of the 7.3 s of inv_1's charge deck. The cell's subcircuit is copied in as text and wired by port name, because Magic lists ports in layout order. One delay deck and one charge deck hold the points of a cell, and a delay deck is split only where every part keeps at least ten library loads of estimated work (a221oi_1 in three decks, fa_1 in nine).

The related pin gets a linear ramp that starts at 20 ps and whose 20 to 80 percent time is the table slew times slew_derate_from_library, and the full ramp T is that time over 0.6. The other inputs hold their state's levels, and the output carries a capacitor at the point's load. The figures of a point are defined below.

| Figure | Definition |
|---|---|
| delay | input 50 percent crossing to output 50 percent crossing |
| output slew | output 20 to 80 percent time divided by slew_derate_from_library |
| input capacitance | charge of the input source from the start of the ramp until the output has settled, over VDD, with four inv_1 loads (kw_load_inv_1) and the slew at the middle of the kit grid |

The stop time of a point is 20 ps + T + 8 R (C + 5 fF) + 100 ps, with R the catalogue's drive prior and C taken as 10 fF in the charge bench, and the largest step is the stop time over 1,000. A point whose output has not come within 2 percent of VDD of its final rail is run again with twice the stop time, at most twice, and a point that still fails stops the run. The pin capacitance written is the largest over the pin's states, per input edge.

The cells marked reference_benches (inv_1, buf_8 and xnor2_1) get the two further benches below, which the effort proof compares with the fitted models.

| Bench | Input | Loads | Gives |
|---|---|---|---|
| step | 1 ps ramp, every state and input edge | 1, 2 and 4 times the heaviest training load | the least-squares line through the three points |
| series resistor | 1 ps ramp through 10 kOhm, run until settled, 2 ns added | four inv_1 inputs | the pin's charge over swing a second time |

## 4 Model and fit

The delay of a state-edge is modelled with T the full ramp time of section 3 and x = R (C + Cp).

    t(q) = vt T + (1 - vt) T ((alpha + 1) q / ((1 - vt) T))^(1 / (alpha + 1))   when q <= T (1 - vt) / (alpha + 1)
    t(q) = T + q - T (1 - vt) / (alpha + 1)                                        otherwise
    d    = t(x) - T/2 + d0 + kT T + L C / (C + CL)

kT T frees the heavy-load slope against T from vt and alpha, and the lag L C / (C + CL) follows a fast-input slope that falls with the load. CL is kept below a quarter of the heaviest training load, so the lag has reached 80 percent of L at every step-bench load.

The output slew has its own R, Cp, vt and alpha, and a floor that follows the input past a knee, a hinge of slope m rounded over a width w, because the falling outputs of fa_1 and xnor2_1 keep a flat slew until the ramp passes a knee.

    s = t(1.6 x) - t(0.4 x) + m w ln(1 + e^((T - knee) / w))

In the two-stage form a first stage with a fixed internal load passes a ramp T2 to the output stage, which keeps the one-stage parameters and sees T2 in place of T. The first stage adds its own charge time t1, with its own vt1 and alpha1, at a fixed charge q1.

    d  = t1(q1) - T/2 + t(x; T2) - T2/2 + d0 + kT T + L C / (C + CL),   T2 = T20 + beta T
    s  = t(1.6 x; T2s) - t(0.4 x; T2s) + m w ln(1 + e^((T2s - knee) / w)) / (1 + x / x0) + s0,   T2s = T20s + beta_s T^gamma

Both fits use Eigen's Levenberg-Marquardt solver with each residual divided by the bound at its point, max(5 % of the value, 2 ps), and an xtol of 1e-10, because with Eigen's default two runs from a moved start stopped where they started. The delay fit starts from 54 fixed points and the slew fit from 36, and the least cost wins and is refined under the cost r^2 + r^4 where that lowers its worst residual. The two-stage fit also starts from the one-stage answer, so it is never worse on its training points. No step draws a random number, so a run repeats bit for bit.

Every library fit at tt starts from the committed answer of models/kornerwatch_tt.params.json and takes the fixed list where that leaves a training point outside the bound or the file has no start of that form and parameter count. `make sample` writes the file from a fit from the fixed list and fits the sample from it. The 108 fits take 0.8 s, not 286 s, on two cores (`kornerwatch fit -j 2` at commit 5a73b3a). The tables move by at most 0.35 % (1.44 ps, a fa_1 cell_fall), 4 fa_1 tables change an inserted line, and the worst training ratios stay 0.63 and 0.92 (`kornerwatch compare-libs` and `make sample` at commit 537d9d6). The watcher's reference keeps the fixed list (miss:warm:watch-reference).

A cell whose transistors are all gated by its own ports takes the one-stage form. For any other cell `make forms` takes the two-stage form where it cuts the worst training residual at tt by at least a third, or where the one-stage form misses the bound on its training points and the two-stage residual is smaller. The margin keeps the one-stage form where both fit, because the two-stage form contains it and would leave p in a flat valley. The choice is committed in cells/forms.toml and read at every condition.

The fast-input delay becomes a straight line at large loads, with slope S = R and intercept D0 = R Cp + d0 + L in the one-stage form, and D0 = R Cp + T20 (1/2 - (1 - vt) / (alpha + 1)) + d0 + L + q1 in the two-stage form. tau is the mean over inv_1's two output edges of Cin S, with Cin the capacitance of the driving input edge, and p_inv is the mean of D0 / tau. For every other edge g = Cin S / tau and p = D0 / tau.

Three fast-input lines with a falling output miss their step bench and are listed (sections 6 and 9.2): xnor2_1 B-Y-A=0, fa_1 A-SUM-B=0,CIN=0 and fa_1 A-COUT-B=0,CIN=1. `make step-study` runs a near-step input at loads up to 32 times the heaviest training load, and in all three the far line settles on the bench's, so the model's asymptote is wrong (reports/step_study_tt.md at commit 0bc8167).

### 4.1 Training grid

Each state-edge trains on its own grid, committed in cells/grids/CONDITION.toml. `make refine CONDITION=C` fits every state-edge on the base grid of 6 slews by 5 loads, geometric over the cell's kit index range, ends included, and runs ngspice at every geometric midpoint. Through each midpoint whose error in delay or slew exceeds 0.8 of the bound it inserts a slew line and a load line at the midpoint's own slew and load, runs the new points and fits again. The review points listed by hand for C are judged with the midpoints, because a bend between two lines can stay below the share at their midpoint, and one above the share asks for the middle of each interval that holds it (none on an axis where it lies on a line). Such a point has chosen a grid line, though it never reaches the fit. An axis holds at most three inserted lines, the worst points winning where fewer are free, and the refinement stops after two rounds. A line within 2 percent of a watched fixed slew or load is refused (DR4). The states of a cell without `when` share one grid, judged at the worst of their models, because their table is judged at shared points. Every point that the refinement ran and left off the final grid becomes a review point of its condition in cells/review_points.toml (`found = "refine"`). Every other run at C reads the committed grid, and the watcher trains on the tt grid at every condition.

The base grid's 6 slews and the hinge knee were chosen by `make study` on the kit's plain netlists (reports/training_study_tt.md at commit 1d7b89b), which stays as the record of that choice.

At tt the refinement inserted lines into the eleven grids below (reports/refine_tt.md, `make refine CONDITION=tt` at commit 6338a82). Before and after give the worst unseen point, delay or slew, in bounds, from reports/unseen_tt.md on the base grid (commit 1b53c20, for fa_1 CIN-SUM-A=0,B=0 commit 1c21dc1 with its review points) and at commit 3e2db94.

| State-edge (output edge) | Slew lines | Load lines | Worst unseen before | After |
|---|---|---|---|---|
| mux2i_1 A1-Y-A0=0,S=1 (rise) | 1 | 1 | 0.93 | 0.58 |
| fa_1 A-COUT-B=0,CIN=1 (fall) | 1 | 2 | 1.56 | 0.49 |
| fa_1 A-COUT-B=1,CIN=0 (fall) | 1 | 2 | 1.58 | 0.46 |
| fa_1 B-COUT-A=0,CIN=1 (fall) | 1 | 1 | 2.15 | 0.38 |
| fa_1 B-COUT-A=1,CIN=0 (fall) | 1 | 2 | 1.49 | 0.28 |
| fa_1 CIN-COUT-A=0,B=1 (fall) | 1 | 2 | 1.84 | 0.41 |
| fa_1 CIN-COUT-A=1,B=0 (fall) | 1 | 2 | 2.53 | 0.55 |
| fa_1 A-SUM-B=0,CIN=0 (fall) | 1 | 1 | 0.87 | 0.34 |
| fa_1 B-SUM-A=0,CIN=0 (fall) | 1 | 1 | 0.84 | 0.35 |
| fa_1 CIN-SUM-A=0,B=0 (fall) | 1 | 1 | 1.89 | 0.58 |
| buf_8 A-X (fall) | 3 | 2 | 1.22 | 0.74 |

Every worst point before was an output slew.

The committed grids add 346 training points and midpoints and 101 review points to the library, and the listed review points of fa_1 CIN-SUM-A=0,B=0 3 more, 6,656 points against 6,206 on the base grid. `make refine CONDITION=tt` took 29.2 CPU minutes for 5,852 points with no cached deck (the code of commit 6338a82).

## 5 Liberty

The header and each cell's index grid are read from the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty and kept for every condition, while nom_voltage, nom_temperature, operating_conditions and voltage_map come from the simulated condition. No table value is read from a shipped library. Each cell's file opens with one lu_table_template for every table shape it uses, because abc takes a table's size from its template. Area comes from the cell's SIZE in the kit's LEF, and max_capacitance is the grid's largest load.

Each table is evaluated from the fitted models at the kit's grid. A point is inserted in an index wherever bilinear interpolation of any surface of a timing group differs from the surface by more than 1 percent or 0.5 ps, judged at eight points inside each interval along every grid line and midline and at the 3 by 3 interior points of every table cell, up to 24 points an index.

## 6 Proofs

The proofs below run in CI, beside signoff's own liberty, arcs and reference checks.

| Proof | Method | Bound | Fails CI when missed |
|---|---|---|---|
| unseen points | models and written tables against ngspice at the geometric midpoints of the committed grid, 6 points drawn with a fixed seed and the review points | 5 % or 2 ps | yes |
| step bench | tau, p_inv, and S and D0 of every state-edge of inv_1, buf_8 and xnor2_1, against the step-bench lines | tau and S 3 %, p_inv and D0 10 % | yes, except a listed line, which fails once it agrees |
| series-resistor bench | every charge of inv_1, buf_8 and xnor2_1 against the same input driven through 10 kOhm | 2 % | yes |
| kit tables | model against ngspice and against the kit's tt tables (section 6.1) | reported | no (signoff's reference check gates the median) |
| mapping and adder timing | tests/cases/adder4.v mapped, proved and timed (section 6.2) | no generic cell, proof complete, every arc within 0.05 ps | yes |
| timed chain | fanout-of-four chain in OpenSTA against ngspice (section 6.3) | whole path within 10 % | yes |

The written table of an arc without `when` is judged against the largest run over its states at shared points, and every other table and every model against its own state's runs.

The step-bench tolerances lie below the errors that the proof must catch, 10 % in tau and 20 % in p_inv. Every slope agrees within 1 %, and one intercept misses and is listed in cells/effort_misses.toml and signoff/pending, xnor2_1 B-Y-A=0 (output fall) at 27.65 ps against 24.08 ps (15 %). The two charge benches agree within 0.3 % (reports/effort_tt.md, `make effort` at commit 0bc8167).

### 6.1 Kit tables and histograms

`make kit-tables` compares every written state-edge at its midpoints and drawn points, never its review points, with its own ngspice runs and with the kit's tt table, interpolated bilinearly. The kit's groups carry no `when`, so the states of one pin, sense and output edge are compared by the largest of their models. It gives the median absolute error, the worst error and a signed histogram of 100 (model - reference) / reference for each class of model, gates nothing, and quotes signoff's kit median.

### 6.2 Mapped adder

`make adder` maps tests/cases/adder4.v, a 4-bit ripple-carry adder, onto the written library. synth/map_adder.tcl runs extract_fa, maps $fa onto fa_1 and runs abc with the written Liberty on what remains, and it stops on a generic cell, a cell the library lacks and any count of fa_1 other than one a bit. synth/prove_adder.tcl proves the netlist equal to the RTL with a SAT miter over all nine input bits, with each cell's function read from the same Liberty.

sta/adder.tcl times the netlist in OpenSTA at an input transition of 0.1 ns and an output load of 0.005 pF, writes and reads back SDF, and sta/run.sh fails on any Warning or Error line. It reports the longest path and the longest path through a falling COUT, which must pass one. `kornerwatch path` computes every arc's delay of both paths again from the written tables at OpenSTA's slew and load, within 0.05 ps, and requires the same paths and arrivals after read_sdf.

### 6.3 Timed chain

tests/cases/fo4/chain.v is a fanout-of-four chain with one stage for each cell: inv_1, nand3_2 (A), buf_8, a221oi_1 (C1), mux2i_1 (S), xnor2_1 (A) and fa_1 (A to COUT). Each stage drives the same pin of four copies of the next cell, side inputs are tied, and the last stage drives four inv_1 inputs. a221oi_1's ties select the state that is slowest at the stage's slew and load for both output edges.

`make chain` times the path in OpenSTA (sta/chain.tcl) at an input transition of 53.1 ps for both input edges, with SDF written and read back, and `kornerwatch chain` runs it in ngspice with a linear ramp of the same 20 to 80 percent time. The whole path must agree within 10 percent for both edges, and each stage's OpenSTA delay must equal its timing group's table within 0.05 ps. The stage errors run from -7.4 % to +17.6 % and partly cancel (reports/fo4_tt.md at commit 0bc8167). OpenSTA carries at an output the largest slew over the input pin's timing groups, ruled-out groups included, so mux2i_1's falling output carries 241.1 ps against 146.7 ps in ngspice, a path error that no per-arc proof sees.

## 7 Runner and cache

A pool of workers (`-j N`) takes the decks with the most points first, each worker in build/work/wN/ with one ngspice thread (decks/spiceinit). The cache key is the SHA-256 of the deck, the ngspice version, the init file and every file that the deck reaches through `.include` and `.lib`. An output enters build/cache/KEY/ only when ngspice exited 0 with nothing on stderr and every line of every point fits a closed set of forms.

## 8 Cost

`make cost` times each cell's first state at the four corners of its grid for the catalogue's time a point (reports/point_cost.md). A point takes 0.025 to 0.029 s on inv_1 and up to 0.297 s on fa_1 (`make cost` at commit 1d7b89b). They move by a third between runs and gate nothing.

## 9 Watcher

The watcher characterises the arcs of baseline/watch.toml, one sensitising state each on both output edges, at every condition in build/watch with the library's own stages, on the committed tt grid of each state-edge, the cell's fixed point and second slew, the step bench and the charge bench. It reads the fitted parameters before any Liberty is written, so a wrong sense or a relabelled edge shows as a drift row. At tt the training points and charges are copied from the library's own run.

The watched arcs and fixed points are listed below. The fixed slew and load are set by value, inside the kit's range, at least 10 percent from every value of the base grids of 5 to 9 slews and at least 2 percent from every line of the committed grids (DR4, unit test `CommittedGrids.WatchedLinesKeepClearOfTheFixedPoints`).

| Cell | Watched arc | Slew (ps) | Second slew (ps) | Load (fF) |
|---|---|---|---|---|
| inv_1 | A-Y | 47 | 320 | 4 |
| nand3_2 | A-Y-B=1,C=1 | 47 | 320 | 5 |
| a221oi_1 | A1-Y-A2=1,B1=0,B2=0,C1=0 | 47 | 320 | 3 |
| mux2i_1 | S-Y-A0=1,A1=0 | 47 | 320 | 3 |
| xnor2_1 | A-Y-B=0 | 47 | 320 | 3 |
| fa_1 | A-SUM-B=0,CIN=0 and A-COUT-B=0,CIN=1 | 47 | 320 | 4 |
| buf_8 | A-X | 40 | 250 | 20 |

The watched values of each state-edge are defined below. Tolerances are relative except for k, and sense and form must match exactly.

| Value | Definition |
|---|---|
| tau, p_inv | from inv_1 at the same condition (section 4) |
| g, p | Cin S / tau and D0 / tau of the fast-input asymptote |
| k | the model's delay secant between the two fixed slews at the fixed load, in ps per ps |
| Cin | capacitance of the related pin for the input edge, from the charge bench |
| delay, slew | the model at the fixed point |
| sense, form | timing_sense as derived from the function, and the model form |

The conditions of one model section and one netlist share their decks, and the control block sets each condition's temperature, reltol, method and supply before its points.

### 9.1 Conditions

The reference is tt (25 C, 1.80 V, reltol 1e-4, trap). Each variant in cells/conditions.toml changes exactly one of section, vdd, temp, reltol, method and netlist, and keeps the tt header and index grid, so the thresholds scale with its supply. The variants are listed below.

| Variant | Change |
|---|---|
| ss, ff | model section of sky130.lib.spice |
| vdd_1v62, vdd_1v95 | supply |
| temp_m40, temp_125 | temperature |
| reltol_1e-3 | reltol 1e-3 |
| gear | method=gear |
| plain | the kit's SPICE netlists (`netlist = "kit"`) instead of the extracted ones |

A variant's fit starts from the reference fit (`kornerwatch fit --start`), and the fixed starts run only where that leaves a training point outside the bound. A start keeps its values down to 1e-9, because fa_1's slew beta lies near 2e-5. Two convergence runs, tt with reltol 1e-5 and tt with the largest step halved, serve `make tolerances` only.

### 9.2 Second readings

At every condition both fixed points of every watched state-edge run directly in ngspice. `kornerwatch readings` requires the model's delay and slew at each within the bound of the direct run, and its secant k within the sum of the two direct delays' bounds over the slew span. Every step-bench line must meet the fitted asymptote within the effort proof's tolerances, unless cells/watch_misses.toml lists it at that condition, and a listed line that is met fails, so a mended reading leaves the list. Over the ten conditions the worst fixed-point errors are 0.36 of the bound in delay, 0.85 in slew and 0.26 of the allowance in k, and only the two listed fa_1 lines of section 4 miss, each at all ten conditions (reports/readings.md at commit 0bc8167).

### 9.3 Tolerances, baselines and drift

`make tolerances` runs the watch list at the two convergence conditions and refits the tt points from the tt answer with every parameter moved by 1 percent. Each tolerance is 3 times the largest change of its value over the watched state-edges and the three runs. `kornerwatch drift` computes the tolerances again from reports/convergence.md and stops on any difference from baseline/tolerances.toml. The tolerances below come from `make tolerances` at commit 0bc8167.

| Value | tau | p_inv | g | p | k | Cin | delay | slew |
|---|---|---|---|---|---|---|---|---|
| Tolerance | 0.062 % | 0.48 % | 0.21 % | 0.50 % | 0.00031 ps/ps | 0.023 % | 0.010 % | 0.12 % |

`make baseline` writes baseline/CONDITION.json for tt and the nine variants, and CI never writes one. The three comparisons that `kornerwatch drift` makes are listed below.

| Comparison | Command | Gate |
|---|---|---|
| tt against baseline/tt.json | `make drift-reference`, before the Liberty stage | any row outside fails |
| each variant against its own baseline | `kornerwatch drift --condition VARIANT` in `make watch` | any row outside fails |
| each variant against baseline/tt.json | `kornerwatch drift-table`, reports/drift.md | reported, every row outside marked |

Over the nine variants 679 of 1,170 rows of reports/drift.md lie outside their tolerance against tt, with no sense or form changed (`kornerwatch drift-table` at commit 0bc8167).

### 9.4 Supply-drop study

`kornerwatch supply-drop` compares tt with vdd_1v62, a 10 percent drop. The delay increase at each fixed point is taken from the direct runs and from the models, which must agree within 3 percentage points. The Static Timing Analysis (STA) & Timing Closure Cheatsheet (section Dynamic IR Drop Impact on Timing) states a typical increase of 15 to 25 percent, which reports/supply_drop.md gives as a comparison only. The direct increases run from 12.5 to 29.9 percent, 11 of the 16 inside that range, 2 below and 3 above (`kornerwatch supply-drop` at commit 0bc8167).

### 9.5 Wiring of the layout

plain runs the watched states on the kit's SPICE netlists, which carry no wiring, so its section of reports/drift.md gives the wiring's effect on each watched value. From plain to extracted the wiring raises Cin by 15 to 24 % on six cells and by 94 % on fa_1's A pin, p by 5 to 49 %, tau by 17.9 % and p_inv by 33 %. g moves by at most 5 % on six cells, where the wiring loads the input and the inverter alike, and by 64 to 88 % on fa_1 (baseline/plain.json against baseline/tt.json, `make baseline` at commit 0bc8167).

### 9.6 Planted faults

Four faults test the watcher, each a `[[fault]]` of signoff/kornerwatch.toml. signoff copies the project with its build, applies the fault's patch from tests/cases/faults/, runs the fault's build and then `make drift-reference`, which must fail and print the row that the entry names, while it passes on a clean copy. The faults are listed below.

| Fault | Planted in the copy | Row that must be outside |
|---|---|---|
| rise and fall swapped on fa_1 A to SUM (B and CIN low) | src/spice/stage.cpp, where each point is filed under its output edge | delay of fa_1/A-SUM-B=0,CIN=0/rise |
| pin capacitance 1000 times too large | src/spice/measure.cpp, the charge over swing | Cin of nand3_2/A-Y-B=1,C=1/rise |
| wrong sense on mux2i_1 | src/catalogue/catalogue.cpp, the sense derivation | sense of mux2i_1/S-Y-A0=1,A1=0/rise |
| length of one transistor doubled in nand3_2 | cells/catalogue.toml points nand3_2 at a copy of its extraction with the l= of X5 (an NMOS finger that A gates) doubled | delay of nand3_2/A-Y-B=1,C=1/fall |

A copy carries build/ccache, so it compiles only the unity batch of the file that its patch changed (README, section 5). A fault's command takes the library's decks from the cache, and only the length fault simulates its cell again.

## 10 Measured figures

A row below that cites a report comes from .ci/run at commit 3e2db94, whose chain figures equal those of reports/fo4_tt.md at commit 0bc8167.

| Figure | Value | Run |
|---|---|---|
| state-edges left out of the library | 0 of 108 | reports/unseen_tt.md |
| worst unseen-point error, models of written state-edges | 0.58 of the bound in delay (mux2i_1 A1-Y-A0=0,S=1, rise, and fa_1 CIN-SUM-A=0,B=0, fall), 0.74 in slew (buf_8 A-X, fall) | reports/unseen_tt.md |
| model against ngspice at unseen points, median delay and slew | 0.2 % and 0.4 % over 2,966 points | reports/kit_tables_tt.md |
| model against the kit's tables at unseen points, median delay and slew | 6.0 % and 8.2 % over 1,690 points | reports/kit_tables_tt.md |
| tau and p_inv, model (step bench) | 12.825 ps and 1.098 (12.805 ps and 1.130) | reports/effort_tt.md |
| timed chain, path error for a rising and a falling input | +2.62 % and +0.39 % (1,711.0 ps against 1,667.3 ps, 2,550.0 ps against 2,540.1 ps) | reports/fo4_tt.md |
| adder's longest path, and the longest through a falling carry | 1,904.3 ps, a[0] to sum[3], the same path | reports/adder_tt.md |
| median against the kit's tt tables, signoff's reference check | 5.89 % (limit 10 %) | `signoff run` in .ci/run at commit 3e2db94 |
| watched values outside against their own baselines | 0 of 130 at each of the ten conditions | `make check` at commit 3e2db94 |
| planted faults, rows outside | 12 (swap), 34 (pin capacitance), 2 (sense), 12 (length) of 130, and 0 in the clean copy | the same signoff run |
| .ci/run on a clean clone, 2 cores | passed in 2,661 s, 0.82 of the 3,247 s of commit 4119c5d run before it, the build 0.63 (miss:budget:ci-cost, reports/ci_cost.md) | .ci/run at commits 4119c5d and c91ac09 on `taskset -c 0,1` |
