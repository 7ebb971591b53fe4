# kornerwatch datasheet

## 1 Design

kornerwatch characterises sky130_fd_sc_hd cells from netlists that it extracts from the kit's layouts, with the wiring capacitance of each cell. Every sensitising state of every arc is simulated with ngspice on a grid of input slews and loads, an alpha-power ramp model in logical-effort form (one stage, or two where an internal net gates the output stage) is fitted to each state and output edge, and Liberty tables are evaluated from the fitted models. The models and the written tables are then judged against ngspice runs at points that were never passed to the fit.

The flow runs one way, and every stage leaves files that the next stage reads. The stages are listed below with the command that runs each.

| Stage | Command | Source | Reads | Writes |
|---|---|---|---|---|
| catalogue | `kornerwatch catalogue` | src/catalogue | cells/catalogue.toml | build/arcs.json, state counts on stdout |
| extract | magic (extract/extract.tcl), `kornerwatch extract`, netgen (extract/compare.sh), `kornerwatch compare` | extract/, src/extract | the kit's GDS, sky130A.magicrc, the kit's SPICE netlist | build/extracted/sky130_fd_sc_hd__CELL.spice |
| bench | `kornerwatch bench` | src/spice | catalogue, cells/review_points.toml, each cell's netlist (section 3), kit tt Liberty, decks/ | build/decks/COND/CELL/*.sp, plan.json |
| run | `kornerwatch run -j N` | src/spice | decks | build/cache/KEY/, build/decks/COND/CELL/*.out |
| measure | `kornerwatch measure` | src/spice | plan, ngspice output | build/points/COND/CELL.json |
| forms | `kornerwatch forms` (tt only) | src/fit | points | cells/forms.toml, committed |
| fit | `kornerwatch fit` | src/fit | points, cells/forms.toml | build/params/COND/CELL.json |
| liberty | `kornerwatch liberty`, `head`, make | src/liberty | parameters, kit header and grid, kit LEF | build/lib/COND/CELL.lib, build/lib/kornerwatch_COND.lib |
| proofs | `kornerwatch unseen`, `effort`, `kit-tables` (tt only) | src/proofs | points, step and charge benches, parameters, cells/review_points.toml, written Liberty, kit tt Liberty, signoff's report.json | reports/unseen_COND.md, reports/effort_COND.md, reports/kit_tables_tt.md |
| mapping | yosys (synth/), sta (sta/), `kornerwatch path` | synth/, sta/, src/proofs | tests/cases/adder4.v, written Liberty | build/synth/, build/sta/, reports/adder_COND.md |
| timed chain | sta (sta/chain.tcl), `kornerwatch chain` | sta/, src/proofs, src/spice | tests/cases/fo4/chain.v, written Liberty, parameters, each cell's netlist, kit tt Liberty, decks/ | build/sta/, build/chain/COND/, reports/fo4_COND.md |
| watcher | `kornerwatch readings`, `drift`, `drift-table`, `supply-drop`, `baseline`, `tolerances` | src/watch | build/watch/points and params of every condition, baseline/, cells/watch_misses.toml | reports/readings.md, drift.md, supply_drop.md, convergence.md; baseline/ (by hand) |

The readers of the kit's files (the Liberty header, index grids and tables, and the LEF) are in src/kit, and the code that every stage shares (project files, two-index tables, report heads) in src/common. Both lie below every stage, and a stage includes only the stages before it.

`make` runs the stages in order for the cells named in CELLS (default all seven cells of the catalogue) at CONDITION (default tt). The fit and forms stages fit the state-edges of a cell on `-j N` threads (JOBS, one per core by default); each fit is independent of the others, so the result does not depend on the count. `make forms` is run by hand at tt only, and its output is committed. Every stage stops with a message that names the file, cell or point at fault, and nothing is given a default value.

## 2 Cells and arcs

The catalogue gives each cell's inputs in port order, the Liberty function of each output, whether its arcs carry `when`, a rough drive resistance used only for the stop time of a bench, and the measured time of a point. Arcs are enumerated from the functions. For each output and input, every assignment of the other inputs for which the Boolean difference is 1 is a sensitising state, and its sense follows from the function. The state counts below are printed by `kornerwatch catalogue` and checked by a unit test.

| Cell | States | State-edges | Arcs carry when | Characterised |
|---|---|---|---|---|
| inv_1 | 1 | 2 | no | yes |
| nand3_2 | 3 | 6 | no | yes |
| a221oi_1 | 21 | 42 | no | yes |
| mux2i_1 | 6 | 12 | yes | yes |
| xnor2_1 | 4 | 8 | yes | yes |
| fa_1 | 18 | 36 | yes | yes |
| buf_8 | 1 | 2 | no | yes |

An arc without `when` is written with the largest delay and slew over its states at every table point. A conditional arc is written per state, with its own sense (positive or negative unate) and its own tables. `when` is the conjunction of the side inputs' levels in port order, in Liberty syntax, and `sdf_cond` the same state in SDF syntax, for example `when : "B&!CIN"` and `sdf_cond : "B == 1'b1 && CIN == 1'b0"` on fa_1's A to SUM. OpenSTA matches an SDF COND against sdf_cond with blanks ignored. fa_1 has two outputs. At every point the output not measured carries the grid's smallest load, and both outputs carry their functions.

Before a cell is written, every fitted state-edge is matched with the states that the functions give. A missing or repeated state-edge, a sense that differs from the function and an input edge that cannot give the recorded output edge each stop the liberty stage with the cell, arc and state named.

A state-edge of a conditional cell, or of an arc with a single state, whose model misses is left out of the library. cells/left_out.toml lists it with the figure, the measured error and the check that found it (unseen points or signoff's arcs check), and signoff/pending holds a row miss:left-out:CELL/ARC/EDGE for it. `make unseen` stops unless the rows and the list name the same state-edges. Its two tables (cell_fall and fall_transition, for a falling output) are not written, while the state's other edge keeps its own. A state of a cell without `when` cannot be left out alone where its arc has other states, because the table of such an arc holds the slowest state. An arc with one state is its own table, so its edge is left out as a conditional state-edge is. The first library, on a 5 by 5 training grid, left out five falling state-edges of xnor2_1 and fa_1 whose output slew missed at slow inputs, and all five returned with the training grid of section 4.1, on the kit's plain netlists.

On the extracted netlists seven state-edges are left out, all for their output slew at unseen points. The six falling COUT edges of fa_1 miss by 1.49 to 2.53 of the bound, at 908.8 ps (1,004.5 ps for B to COUT with A low and CIN high) and the smallest loads. Their falling slew stays flat up to the training slew of 550.6 ps and has turned up by 1,500 ps, and the hinge knee, free between those two training slews, is placed too late (CIN to COUT with A high and B low: 69.35 ps simulated against 60.59 ps by the model at 908.8 ps and 1.03 fF). buf_8's falling output misses by 1.22 at 18.6 ps and 158.11 fF, where the fitted slew bends more between the training loads of 50 and 500 fF than the simulated one (97.03 ps against 91.12 ps). A probe on the same points with 8 training slews (a throwaway build folder, `kornerwatch bench --slews 8` on fa_1 and buf_8 at commit 882b2f3) brought every falling COUT edge within the bound but left buf_8 at 1.36 and put fa_1 CIN to SUM with A and B low (output fall) at 1.49, and no knee of section 4 brought buf_8 within the bound on the six-slew grid, so the grid was not changed.

A point at which a draw with new seeds finds a state-edge outside the bound is added to cells/review_points.toml. Each row gives the state-edge (cell, arc and output edge), the table slew in ps, the load in fF and a note that says where the point came from. The unseen-point proof judges a review point as it judges a midpoint, so the state-edge fails the proof until its model passes there or it is left out by the route above. A missing or garbled file, an unknown key, a state-edge that is not in the catalogue, a slew or load that is not a finite positive number or lies outside the kit's index range of the cell, and a point given twice each stop the bench and the proof with the file and row named. The file holds two points of fa_1 CIN to SUM with A and B high, output rise (904.35 ps at 0.8188 fF and 730.47 ps at 0.5769 fF), found by re-simulations of the first library with new seeds, where both missed in output slew (1.19 and 1.12 of the bound in the written table). On the training grid of section 4.1 the state-edge passes at both (section 10).

### 2.1 Netlists and extraction

`make extract` opens the kit's sky130_fd_sc_hd GDS once in one Magic session (extract/extract.tcl, with the kit's sky130A.magicrc and `gds readonly true`) and extracts every catalogue cell flat with `ext2spice lvs`, `cthresh 0` and no resistance. A cell that the GDS lacks stops the session before any cell is extracted, and a Magic error names its cell. `kornerwatch extract` then writes each netlist to build/extracted/ under the cell's full name, the name that signoff puts in place of `{cell}`. Magic lists the capacitors in another order on every run, and a node pair in either order, so the devices are written sorted by their text and the capacitors by node pair, the two nodes of each in name order, both numbered afresh. Two extractions of one layout then give the same bytes, which every deck key needs. Ports keep Magic's layout order (inv_1 as VPB VNB VGND VPWR A Y). A second subcircuit, an instance that is not a device of the kit, a resistor, a subcircuit with no device, ports other than the cell's pins and supplies and any line that cannot be read stop the stage with the cell named.

netgen compares each extraction with the cell's subcircuit in the kit's SPICE netlist, with the kit's sky130A_setup.tcl and `ignore class c` (extract/compare.tcl), because the kit's netlist holds no capacitor. `kornerwatch compare` passes a report only with one final result, "Circuits match uniquely.", and no "Property errors were found.", no altered pin list and no mismatch, because netgen ends a comparison with a doubled length in a unique match and reports the property error on the next line. All seven cells match. The extractions depend on the GDS, Magic's tech file and build/extracted/magic.version alone, which is rewritten only when `magic --version` changes, so a catalogue edit or a fault's copy never extracts again, and `make` and `make check` extract before any bench. A failed step removes every extraction.

| Cell | Devices | Capacitors | Ports in Magic's order |
|---|---|---|---|
| inv_1 | 2 | 15 | VPB VNB VGND VPWR A Y |
| nand3_2 | 12 | 44 | VNB VPB VGND VPWR C A Y B |
| a221oi_1 | 10 | 70 | VGND VPWR VPB VNB Y B1 C1 A1 A2 B2 |
| mux2i_1 | 10 | 71 | VPB VNB VGND VPWR A0 Y A1 S |
| xnor2_1 | 10 | 45 | VGND VPWR B Y A VPB VNB |
| fa_1 | 28 | 112 | VPB VNB VGND VPWR B COUT A CIN SUM |
| buf_8 | 22 | 21 | VPB VNB VGND VPWR A X |

The extraction of the seven cells took 2.1 s of CPU time in Magic, and netgen 4.6 s for the seven comparisons (1.8 s user, 2.8 s system), measured with /usr/bin/time on the extraction and comparison of commit 11a2dea. The extracted netlists also carry each device's drain and source areas and perimeters, which the kit's netlist lacks. On the same 6,206 points of the tt library, ngspice took 1,124 CPU s on the extracted netlists against 995 CPU s on the kit's (13 percent more), each run from an empty cache with four workers in copies of commit 11a2dea, one with every catalogue key set to kit, the two runs side by side on eight cores.

The catalogue's `netlist` key is `extracted` for every cell and is the default. `kit` selects the kit's SPICE netlist, and a path from the repository's root a netlist of its own (the length fault's copy of nand3_2). signoff/kornerwatch.toml names the same files (`netlist = "build/extracted/{cell}.spice"`), and `kornerwatch liberty` stops on any cell whose key gives another file than that line, so signoff simulates exactly the netlists that were characterised.

## 3 Benches

Each deck is filled from the templates in decks/ and loads libs.tech/combined/sky130.lib.spice once, at the condition's section. The cell's subcircuit is copied into the deck as text, from the netlist that the catalogue's `netlist` key selects (section 2.1). The subcircuit's ports must be the cell's pins and the four supplies, in any order, and the cell is wired by port name, because Magic lists the ports of an extracted cell in layout order (nand3_2 as VNB VPB VGND VPWR C A Y B). A missing file, a file without the cell's subcircuit and any other set of ports stop the bench with the cell named. One delay deck holds the points of one cell, and a second deck holds its charge points. A delay deck is split only where every part keeps at least ten library loads of estimated work (points times the catalogue's time a point, against a load of 7 s). Of the seven cells, a221oi_1 is split into three decks and fa_1 into seven (`make sample` at commit ac577a7).

Every input has a piecewise-linear source that is changed with `alter` at each point. The related pin gets a linear ramp that starts at 20 ps and whose 20 to 80 percent time is the table slew multiplied by slew_derate_from_library. The full ramp is that time divided by the share of the swing between the lower and upper slew thresholds (0.6 for 20 and 80 percent). The other inputs are held at their state's levels. The output carries a capacitor set to the point's load, and an output not measured at a point carries the grid's smallest load. The figures of a point are as follows.

| Figure | Definition |
|---|---|
| delay | input 50 percent crossing to output 50 percent crossing, either direction |
| output slew | output 20 to 80 percent time divided by slew_derate_from_library |
| output edge | rise when the output ends above its start value; recorded for every point |
| input capacitance | integral of the input source's current from the start of the ramp to the end of a run in which the output has settled, divided by VDD, output loaded by four inv_1 inputs, slew at the middle of the kit grid |

The four loads of the charge bench are the catalogue's inv_1, written into the deck under a subcircuit name of its own (kw_load_inv_1), so that an inv_1 under test and its loads never share a name, and each load is wired by its port names.

A cell's review points (section 2) are placed in its delay decks after the planned points, as points of kind review. The input edge follows from the arc's sense. A review point of a cell without `when` is run in every state of its related pin, output and input edge, as a drawn point is, and a review point of a conditional cell in its own state only.

The stop time of a point is 20 ps + ramp + 8 R (C + 5 fF) + 100 ps, with R the catalogue's drive prior, and the largest step is the stop time over 1,000. The charge bench takes C as 10 fF. A point whose output has not come within 2 percent of VDD of the rail it approaches (the rail opposite its start value) is run again with twice the stop time, at most twice, in the delay and the charge bench alike. A point that still fails, a failed measurement, an unreadable line and a charge of the wrong sign for its input edge each stop the run with the point named. The pin capacitance written is the largest over the pin's states, per input edge.

A cell marked reference_benches in the catalogue (inv_1, buf_8 and xnor2_1) gets two benches more, which the effort proof compares with the fitted models. They are listed below.

| Bench | Input | Loads | Gives |
|---|---|---|---|
| step | 1 ps ramp, every state and input edge | 1, 2 and 4 times the heaviest training load | slope and intercept of the least-squares line through the three points, the fast-input line |
| series resistor | 1 ps ramp through 10 kOhm on every input, integrated until settled | four inv_1 inputs | the pin's charge over swing a second time |

The series-resistor bench adds ten time constants of a 20 fF pin (2 ns) to its stop time, because the input itself settles only after several RC and the output's settle test does not see it.

The step loads lie at and beyond the heaviest training load because the fast-input delay still bends between the two heaviest. On xnor2_1 B to Y with A low (output fall), 1 ps steps at ten loads from 5.9 to 557 fF gave a local intercept (the line through neighbouring loads) of 15.8 ps between 5.9 and 20.3 fF, 16.5 ps between 37.5 and 69.6 fF and 16.8 ps beyond 200 fF. The line through the two heaviest training loads read 16.30 ps there, and the three step loads read 16.70 ps. Over the 14 state-edges of inv_1, buf_8 and xnor2_1 the change of loads moved the intercept by up to 0.82 ps and the slope by up to 0.2 %. The sweep was run with a throwaway ngspice deck cut from the project's xnor2_1 bench at commit 817a40f, outside the repository, with the bench's own stop time and step rule. A fixed 0.25 ps step moved no delay of that state-edge by more than 0.13 ps.

## 4 Model and fit

The delay of a state-edge is modelled with T the full ramp time of section 3 (the table slew times slew_derate_from_library, over 0.6 for 20 to 80 percent thresholds) and x = R (C + Cp).

    t(q) = vt T + (1 - vt) T ((alpha + 1) q / ((1 - vt) T))^(1 / (alpha + 1))   when q <= T (1 - vt) / (alpha + 1)
    t(q) = T + q - T (1 - vt) / (alpha + 1)                                        otherwise
    d    = t(x) - T/2 + d0 + kT T + L C / (C + CL)

The terms kT T and L C / (C + CL) are additions to the one-stage form of the plan. Without kT T, the slope of the heavy-load delay against T is tied to vt and alpha, and the bottom input of nand3_2 (C, output falling) missed the bound by about half at slow, heavy points. The lag L C / (C + CL) follows a fast-input slope that falls with the load, as in a221oi_1's stacked pull-down (7.9 ps/fF at the lightest loads, 5.5 ps/fF at the heaviest). Without it, a221oi_1 A1 to Y (A2 high, output falling) missed the bound by 1.13 on its training points and by 1.02 on unseen points, and with it that state-edge stays within 0.88 (reports/unseen_tt.md). The fit keeps CL below a quarter of the heaviest training load, so the lag has reached at least 80 % of L at every load of the step bench (section 3). A free CL let the lag act as a second slope, and the intercept of nand3_2's fast-input line ran to thousands of picoseconds.

The output slew has its own R, Cp, vt and alpha and adds a floor that follows the input past a knee, a hinge of slope m rounded over a width w.

    s = t(1.6 x) - t(0.4 x) + m w ln(1 + e^((T - knee) / w))

The first library's floor, m T^3 / (T^2 + knee^2), tends to a line m T through the origin and fades only slowly below its knee. The falling outputs of fa_1 and xnor2_1 keep a flat slew until the ramp passes a knee and then rise. On fa_1's B to COUT (A low, CIN high) at 0.5 fF the output slew stays at 33.6 ps from a table slew of 10 ps up to 428.6 ps and reaches 56.7 ps at 1,500 ps, and at 1.03 fF it is 38.2 ps at 229.1 ps and 47.7 ps at 801.8 ps (`make measured` at commit 817a40f). The hinge places its knee where the data turn, and its width lets the turn be as sharp as they are. It was chosen by the training study of section 4.1.

Both fits use Eigen's Levenberg-Marquardt solver with each residual divided by the bound at its point, max(5 % of the value, 2 ps). R, alpha, L, m, the knee and w are fitted through logarithms, vt and CL (as a share of its cap) through a logistic and Cp as a square. The delay fit starts from 54 fixed points and the slew fit from 36, and the least cost wins. Because the bound limits the worst point, the winner is then refined under the cost r^2 + r^4 and the refined answer is kept where its worst residual is smaller. No step draws a random number, so a run repeats bit for bit. Before a fit, the training points of each state-edge are sorted by slew and then load, so the answer does not depend on the order in which the decks return them. Training points form a 6 by 5 grid (slews by loads), geometric in slew and load over the kit's index range, both ends included (section 4.1).

In the two-stage form a first stage with a fixed internal load passes a ramp T2 to the output stage. The output stage keeps the one-stage parameters and sees T2 in place of T, and the first stage adds its own charge time at a fixed charge q1.

    d  = t1(q1) - T/2 + t(x; T2) - T2/2 + d0 + kT T + L C / (C + CL),   T2 = T20 + beta T
    s  = t(1.6 x; T2s) - t(0.4 x; T2s) + m w ln(1 + e^((T2s - knee) / w)) / (1 + x / x0) + s0,   T2s = T20s + beta_s T^gamma

Here t1 is the charge time of the first stage with its own vt1 and alpha1 under the input ramp T. The slew form departs from the plan's T20 + beta T: with that ramp and a plain floor, buf_8's falling output missed the bound by 1.7 on its training points, while a ramp growing as T^gamma, a floor that fades as the load charge passes x0, and a fixed part s0 bring it to 0.71. The two-stage fit starts from the one-stage starts at two first-stage ramps and three shares of the input (and two vt1 or two gamma), and from the one-stage answer with the first stage set to add next to nothing. It is therefore never worse than the one-stage fit on its training points.

The form of every state-edge is fixed. A cell whose transistors are all gated by its own ports takes the one-stage form. For any other cell `make forms` fits both forms at tt and takes the two-stage form where it cuts the worst training residual (the larger of delay and slew, in bounds) by at least a third, or where the one-stage form misses the bound on its own training points and the two-stage form's residual is smaller. The margin of a third keeps the one-stage form where both fit, because the two-stage form contains it and would otherwise win by a hair and leave p in a flat valley. Where the one-stage form misses on its own training points that reason is gone, and the first library's rule kept the one-stage form on fa_1's B to COUT (A low, CIN high) and CIN to SUM (A and B low), both output fall, at 1.79 against 1.24 and 1.70 against 1.22, and both were left out. On the six-slew grid both take the two-stage form by the cut of a third as well (1.78 against 0.65 and 1.66 against 0.65), so no state-edge of the library depends on the new clause today. The choice, with both residuals, is written to cells/forms.toml, which is committed with its generator and read by `kornerwatch fit` at every condition. A row naming a cell or arc that is not in the catalogue, a missing file or row for a cell with an internal stage, and a row for a cell without one each stop the fit with the cell and arc named. buf_8, mux2i_1, xnor2_1 and fa_1 have an internal stage. Both of buf_8's state-edges take the two-stage form, as do 3 of mux2i_1's 12, 5 of xnor2_1's 8 and all 36 of fa_1's (cells/forms.toml, `make forms` at commit 75ecd3a).

The fast-input delay becomes a straight line at large loads, with slope S = R and intercept D0 = R Cp + d0 + L in the one-stage form. In the two-stage form the output stage still sees the ramp T20 at T = 0, so D0 = R Cp + T20 (1/2 - (1 - vt) / (alpha + 1)) + d0 + L + q1. tau is the mean over inv_1's two output edges of Cin S, where Cin is the capacitance of the input edge that drives the output edge, and p_inv is the mean of D0 / tau. For every other edge g = Cin S / tau and p = D0 / tau. A unit test fits both forms to one synthetic arc and finds the same S and D0, hence the same g and p, within 2 %.

The line is read far beyond the training grid, and a fit to the grid alone does not fix it. A third reading at loads from a quarter of the heaviest training load to 32 times it (`make step-study` at commit 01bf81a, reports/step_study_tt.md and reports/step_study_ss.md, run before the change below) found four fast-input lines that missed their step bench, and in each the bench was right and the model's asymptote wrong, because the simulated lines past the bench settle on the bench's line. On fa_1's falling A to SUM (B and CIN low) and A to COUT (B low, CIN high) the simulated slope keeps falling past the heaviest training load (156.6 fF) to about twice it, while the fitted model is straight from about 54 fF, so the model's S lay 7.2 and 6.6 % above the line through the three heaviest loads at tt and its D0 7.7 and 8.4 % below. On buf_8's falling output the lag term still added slope far past the grid and left R 0.6 % low and D0 12 % high. On xnor2_1 B to Y (A low, output fall) the gap lay inside the grid at the fastest training slew (+2.07 ps at the heaviest load) and in the step from that slew to the near-step input (+2.28 ps).

A trial gave every state and input edge two asymptote points, the near-step input of the step bench at 8 and 16 times the heaviest training load, which the delay fit took beside the training points with residuals divided by 3 % of the intercept of the line through them (commit 289ea13; the accuracy bound, 5 % of a delay at eight times the heaviest load, would leave them no weight). At tt all four lines then met their step bench (xnor2_1 D0 25.27 against 24.08 ps, buf_8 105.94 against 105.44 ps, fa_1 A to COUT and A to SUM S within 0.3 % and D0 within 1.4 %), inv_1 still agreed, and every training and unseen-point ratio of the library stayed within 1 (the worst unseen delay of xnor2_1 rose from 0.47 to 0.66 of the bound). The fit, however, no longer repeated itself. In the convergence runs of `make tolerances` the watched delay of fa_1 A to SUM (B and CIN low, output fall) moved by 0.38 % from a start moved by 1 %, against at most 0.0054 % for any watched delay before, p of mux2i_1 S to Y (output fall) by 1.7 % and k by 0.0026 ps/ps, and the moved run of fa_1 ended at 0.17 of the bound on its training points against 0.10 for the reference answer, with its internal parameters far from the reference's, so the two-stage form meets the grid and the far points in more than one answer of nearly equal cost. The generated tolerances would have grown from 0.016 to 1.1 % in delay, from 0.50 to 5.0 % in p and from 0.00034 to 0.0077 ps/ps in k, and with a bound of 10 % instead of 3 % still to 0.71 % in delay and 9 % in p (the same fits run again from the points of those runs, with the bound set from the environment in a throwaway build). A watcher whose delay tolerance grows seventy-fold is worth less than the four lines, so the asymptote points were taken out again (commit c643cd5). The four lines stay listed in cells/effort_misses.toml, cells/watch_misses.toml and signoff/pending with the reason found, until a model form or fit that pins the far line without losing its repeatability is found.

### 4.1 Training grid

The training grid holds 6 slews by 5 loads, and every fitted output slew takes the hinge knee. Both were chosen by `make study`, which characterises all seven cells again on grids of 5, 6, 8 and 9 slews (7 would put every slew of the kit's index on the training grid, so that no fixed point of the watcher could lie off it), and fits the nine state-edges of cells/training_study.toml on each grid with three knees: fade (the first library's), sharp (m T u^n / (1 + u^n), u = T / knee, with a fitted n above 1) and hinge. The nine are the five state-edges that the first library left out, fa_1 CIN to SUM with A and B high (output rise), which missed at the review points, and the three with the least margin (nand3_2 C to Y, output rise; a221oi_1 A1 to Y with A2 high, output fall; buf_8 A to X, output fall). The form of each is taken by the rule of section 4.

The choice uses training residuals and cost alone: the grid and knee with the fewest planned points whose worst training residual over the nine is at most 0.8 of the bound, and, where none is, the smallest worst training residual. No case came within 0.8, and 6 slews with the hinge knee had the smallest, 0.878 against 0.882 for the sharp knee on the same grid, on nand3_2 C to Y (output rise). The table below gives every case (reports/training_study_tt.md, `make study` at commit 00cdc4b, whose decks were run at commits 9343097 and 78a6c55). The unseen and review columns are reported and take no part in the choice.

| Slews | Knee | Points | Worst training | Worst unseen, delay | Worst unseen, slew | Worst review, slew |
|---|---|---|---|---|---|---|
| 5 | fade | 5,234 | 1.241 | 0.87 | 1.11 | 1.12 |
| 5 | sharp | 5,234 | 0.964 | 0.87 | 5.64 | 3.37 |
| 5 | hinge | 5,234 | 0.964 | 0.87 | 2.12 | 0.50 |
| 6 | fade | 6,206 | 1.442 | 0.69 | 1.65 | 0.79 |
| 6 | sharp | 6,206 | 0.882 | 0.69 | 8.98 | 0.62 |
| 6 | hinge | 6,206 | 0.878 | 0.69 | 0.85 | 0.41 |
| 8 | fade | 8,150 | 1.390 | 0.68 | 1.47 | 0.61 |
| 8 | sharp | 8,150 | 0.982 | 0.68 | 4.37 | 0.22 |
| 8 | hinge | 8,150 | 0.925 | 0.68 | 0.89 | 0.27 |
| 9 | fade | 9,122 | 1.395 | 0.63 | 1.39 | 0.60 |
| 9 | sharp | 9,122 | 0.982 | 0.63 | 4.30 | 0.25 |
| 9 | hinge | 9,122 | 0.997 | 0.63 | 0.91 | 0.28 |

Note that the training residuals do not separate the sharp knee from the hinge, while the sharp knee misses its unseen points by 4 to 9 bounds on every grid. The choice fell on the hinge by 0.004 of the bound, so a later study that moves the residuals by that much could take the sharp knee on training residuals alone. More slews do not lower the worst training residual (0.878 at 6 slews and 0.997 at 9, with the hinge).

On the extracted netlists the study ran again over twelve state-edges, the nine above and the three falling COUT edges of fa_1 that were not among them (reports/training_study_tt.md, `make study` after commit f2923f9). Its rule now takes 5 slews with the sharp knee, at a worst training residual of 0.705, while the sharp knee misses its unseen points by 2.8 to 4.0 bounds on every grid and 6 slews with the hinge, the committed grid, reach 1.055 on training points and 2.53 on unseen ones. No case brings every studied state-edge within the bound at its unseen points (the least is 1.34, at 9 slews with the hinge). The grid and knee were left as they are: taking the rule's choice would leave out far more of the library, and choosing by the unseen columns would make the unseen points a part of the fit's choice. signoff/pending lists the rule's choice as miss:design:study-rule until the rule is settled.

The cost of the first library at each slew count is given below. The points are those planned by `make study`. The ngspice time is the user and system CPU time of `kornerwatch run` over all seven cells from decks that were not in the cache, taken by /usr/bin/time (5 slews: `make measured` at commit 817a40f; 6, 8 and 9 slews: the study's runs at commit 9343097, with the step bench at two loads and without review points, 14 to 18 points fewer than planned). The fit time is that of `kornerwatch fit` over all seven cells on each grid with the hinge knee and cells/forms.toml of commit efcdc4d, at commit 152ebac with 8 threads.

| Slews | Points | ngspice CPU (s) | Fit CPU (s) |
|---|---|---|---|
| 5 | 5,234 | 1,288 | 392 |
| 6 | 6,206 | 1,335 | 441 |
| 8 | 8,150 | 1,808 | 531 |
| 9 | 9,122 | 1,992 | 634 |

Each figure comes from a single run. The time of a point has moved by up to a third between `make cost` runs on this machine (section 10), so the table gives the scale of the cost rather than a fine ranking.

## 5 Liberty

The header (units, delay and slew thresholds, slew_derate_from_library, default_max_transition) and each cell's index grid are read from the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty and kept for every condition. nom_voltage, nom_temperature, operating_conditions and voltage_map come from the simulated condition. No table value is read from a shipped library.

Each table is evaluated from the fitted models at the kit's grid, and each cell's file opens with one lu_table_template for every table shape it uses (input_net_transition by total_output_net_capacitance, with that shape's index points), because abc's Liberty reader takes a table's size from its template. A point is inserted in an index wherever bilinear interpolation of any of the four surfaces of a timing group (cell_rise, cell_fall, rise_transition, fall_transition) differs from the surface by more than 1 percent or 0.5 ps, judged at eight points inside each interval along every grid line and midline of the other index and at the 3 by 3 interior points (quarters) of every table cell, until the test passes, up to 24 points an index. A failing cell interior is split in the index whose split leaves the smaller estimated error, or in both where neither estimate is at most half the other. Area comes from the cell's SIZE in the kit's LEF. Input pins carry capacitance, rise_capacitance, fall_capacitance and max_transition, and output pins their function, max_capacitance (the grid's largest load) and max_transition. One file is written per cell, and make merges them under a head written once.

## 6 Proofs

The proofs below run in CI. signoff's liberty, arcs and reference checks judge the Liberty itself and are not repeated here.

| Proof | Method | Bound | Fails CI when missed |
|---|---|---|---|
| unseen points | model of every state-edge against its own runs, and every written table against the largest run over its states, at the 20 geometric midpoints of the training grid, 6 points drawn with a fixed seed and the review points of cells/review_points.toml | worst error at most 5 % or 2 ps | yes |
| step bench | tau and p_inv of the fitted model against inv_1's step-bench lines; S and D0 of every state-edge of inv_1, buf_8 and xnor2_1 against its step-bench line | tau and S within 3 %, p_inv and D0 within 10 % | yes, except a line listed in cells/effort_misses.toml, which fails the proof once it agrees |
| series-resistor bench | every charge of inv_1, buf_8 and xnor2_1 against the same state and edge driven through 10 kOhm | 2 % | yes |
| kit tables and histograms | model against ngspice and against the kit's tt tables (bilinear) at every midpoint and drawn point, with histograms per class (section 6.1) | reported; the median is signoff's reference check, 10 % on extracted netlists | no (signoff's reference check fails CI) |
| mapping | tests/cases/adder4.v onto the written library, proved equal to its RTL (section 6.2) | no generic cell, one fa_1 a bit, proof complete | yes |
| adder timing | OpenSTA's longest path, SDF written and read back, every arc's delay computed again from the written tables (section 6.2) | no warning, every arc annotated, within 0.05 ps, the same path after SDF | yes |
| timed chain | a fanout-of-four chain through all seven cells, OpenSTA with the written library against ngspice at transistor level, for a rising and a falling input (section 6.3) | whole path within 10 % of ngspice; no warning, every arc annotated and the same paths after SDF | yes |

The drawn points of an arc without `when` are shared by all its states, so that the written table, which holds the slowest state, is judged against the largest simulated value at the same point. The table of each state of a conditional arc is judged against that state's own runs. The model of each state is always judged against its own runs. A state whose run is missing at a shared point stops the proof. A left-out state-edge has no table row, and its model row is reported. Where the unseen points found its miss, the row must still miss, and the proof fails once it comes within the bound, so that the edge returns to the library.

Review points are judged like the other unseen points, for the models and the written tables, and a worst that stands at one is marked (review) in reports/unseen_COND.md. `make unseen` reads cells/review_points.toml, checks it against the catalogue and the kit's ranges, and stops when a review point of the file has no run in the points file or a review run is not in the file. No review point reaches the fit, which takes training points only.

The step bench of xnor2_1 compares the fast-input line of every state-edge with a second simulation, so g and p of a conditional state are checked as those of inv_1 are (reports/effort_tt.md). Slopes agree within 1.0 %, which separates the two edges of a state (5.4 and 15.2 ps/fF on A to Y with B low). Seven of the eight intercepts agree within 10 %. B to Y with A low, output falling, gives 19.63 ps against 16.70 ps (18 %, `make effort` at commit 204df94 on the six-slew grid; 19.47 ps on the first library's grid). It is listed in cells/effort_misses.toml and, as miss:effort:CELL/ARC/EDGE, in signoff/pending, and `make effort` stops unless both name the same lines. On the extracted netlists the same line gives 27.65 ps against 24.08 ps (15 %), and buf_8 A to X (output fall), whose state-edge is left out of the library, 119.01 ps against 105.44 ps (13 %); both are listed (`make effort` at commit babeadc, reports/effort_tt.md).

The miss lies in the model, not in the bench. In the sweep of section 3 the model's delay (parameters of `make effort` at commit f4b1384, on the first library's 5 by 5 grid) at the bench's 1 ps ramp lies above ngspice at every load, by 3.1 ps at 5.9 fF, 6.0 ps at 69.6 fF and 28 ps at 557 fF, and its slope (5.396 ps/fF) is 0.85 % above the simulated 5.350 ps/fF. The gap is already present inside the training grid. At the fastest training slew (10 ps) the model lies 3.6 ps above ngspice at 69.6 fF, which is 0.18 of the bound there, so the fit is not driven to close it, and the extrapolation from that slew (a 16.7 ps ramp) to the step adds 2.4 ps more. A 10 % tolerance on an intercept of 17 ps asks for about 0.4 % of the delay at the heaviest training load, far inside the fit's 5 % bound. The line is not mended, and the six-slew grid, whose fastest slew is the same 10 ps, leaves it listed. On the extracted netlists the third reading of section 4 confirms the side: the near-step line through 8, 16 and 32 times the heaviest training load gives D0 24.41 ps, within 1.4 % of the bench, and the model's 27.65 ps stays 13 % above it. The same reading puts buf_8's miss in the model's extrapolation past the grid. Both lines stay listed, because the trial that brought them within the bench cost the watcher its repeatability (section 4).

The step-bench tolerances were set from what the first step bench, a line through the two heaviest training loads, showed (reports/effort_tt.md, made by `make effort` at commit 3b291d3): slopes within 0.3 % and intercepts within 6 %, with the largest gap on inv_1's falling output (D0 5.81 ps against 6.17 ps). The tolerances lie below the errors the proof must catch, 10 % in tau and 20 % in p_inv. Both charge benches agreed within 0.2 %, and inv_1's written capacitance (2.056 fF) lies inside signoff's charge over swing (2.054 to 2.057 fF).

### 6.1 Kit tables and histograms

`make kit-tables` compares every written state-edge at its midpoints and drawn points twice: the model against its own ngspice runs, and the model against the kit's tt table, which is read from the kit's Liberty and interpolated bilinearly by the same lookup that the unseen-point proof uses (src/common/table.cpp). A point outside a kit table stops the comparison. The review points are left out, because they were chosen for missing and would weigh the counts and medians towards misses. The kit's timing groups carry no `when` and differ only in timing_sense, so the states of one related pin, output, sense and output edge are compared together, at each point by the largest of their models. This applies to every multi-state arc of a221oi_1, mux2i_1 and fa_1, and the report lists them. No kit value reaches a written Liberty.

An error is 100 (model - reference) / reference. The report gives, for delay and output slew separately, the count, median absolute error, worst error and a histogram in signed bins for four classes: one-stage and two-stage (the form of the state compared), conditional (a cell written per state) and worst of states (a cell written without `when` whose arc has several states). These figures are reported, not gated. The median against the kit's tables is gated by signoff's reference check, which classes a netlist that holds capacitors as extracted and bounds its median by 10 % (kit_median_error_tt_extracted_pct; 25 % for plain netlists). The project does not judge the median again. The report quotes signoff's figure from build/signoff/kornerwatch/report.json, of the class that the cells' netlist keys give, and stops when it is missing. Beside every median it prints the plain figure of reports/kit_tables_plain_tt.md, the report of the last run on the kit's plain netlists, kept as that run wrote it at commit ac577a7. One kit figure is computed by hand in a unit test, from the four shipped values of inv_1's falling delay and transition around 200 ps and 15 fF.

### 6.2 Mapped adder

`make adder` maps tests/cases/adder4.v, a 4-bit ripple-carry adder with carry in and out, onto the written library. synth/map_adder.tcl synthesises it, runs extract_fa, removes the partial adders that extract_fa leaves with hanging outputs, maps $fa onto fa_1 with synth/fa_map.v, and runs abc with the written Liberty on what remains. It stops on a generic cell or a cell the library lacks, naming the RTL file and the cell, and on any count of fa_1 other than one a bit. synth/prove_adder.tcl reads the mapped netlist with each cell's function from the same Liberty and proves it equal to the RTL with a SAT miter over all nine input bits, with undefined values modelled.

abc reads the written library, but its mapper fails an assertion on any logic that needs a two-input gate, which the seven cells lack. Once the full adders are fa_1 nothing is left for it in adder4. A second case (tests/cases/synth/adder4_inverted.v, inverted outputs) leaves inverters, which abc maps to inv_1, and that netlist is proved equal to its own RTL.

sta/adder.tcl reads the library and the netlist into OpenSTA, links with black boxes refused, and reports the longest unconstrained path at an input transition of 0.1 ns and an output load of 0.005 pF. It then writes SDF (nine digits, so that the rounding of each arc's delay stays below the reports' own), reads it back, requires every cell arc to be annotated, and reports the path again. sta/run.sh fails the run on any Warning or Error line. `kornerwatch path` reads both path reports and computes every cell arc's delay again from the written tables with the project's bilinear lookup, at the input pin's slew and the output's load that OpenSTA reports, as the largest over the timing groups that give the arc's edges. Each must agree with OpenSTA within 0.05 ps, and the path after read_sdf must be the same path with the same arrival (reports/adder_tt.md). tests/cases/synth/cases.sh holds the mapping, proof and timing cases that must fail: a registered adder that leaves $_DFF_P_, a netlist with two inputs swapped, a cell missing from the library and a port missing from a cell.

Every state-edge of fa_1 is written, so OpenSTA times carries of both edges. The longest path runs through three falling carries (B to COUT, then CIN to COUT twice) and a rising SUM, and every IOPATH of the SDF carries a rise and a fall value. With the first library, which left out every state of fa_1's CIN to COUT falling edge, the longest path held rising carries only, and OpenSTA wrote the arcs that had a rise table alone as single SDF values, which a simulator would apply to both edges.

### 6.3 Timed chain

tests/cases/fo4/chain_written.v is a fanout-of-four chain that holds every cell of the library with an arc written on both edges, one stage a cell: inv_1, nand3_2 (A with B and C high), a221oi_1 (C1 with A1 and B1 high, A2 and B2 low), mux2i_1 (S with A0 high and A1 low), xnor2_1 (A with B low) and fa_1 (A to SUM with B and CIN low). buf_8 is no stage, because the falling edge of its one arc is left out of the library (section 2), and a stage runs both edges of its arc. `kornerwatch chain` stops on a library cell that no stage holds unless signoff/pending lists it as miss:chain:CELL, and a listed cell must have no arc written on both edges. The seven-stage chain of the plain library (tests/cases/fo4/chain.v, with buf_8 and fa_1's A to COUT) stays as the unit tests' netlist. Each stage drives the same input pin of four copies of the next stage's cell, whose outputs are left open, and the last stage drives four inv_1 inputs. Side inputs are tied to 1'b0 and 1'b1. The states of the conditional cells are written with `when`, which OpenSTA matches against the ties. a221oi_1 is written as the slowest of its nine C1 states, and its ties select the state that is slowest at the stage's slew and load for both output edges. On A1 the slowest state differs between the edges (B1 high for the rising output, B1 and B2 low for the falling one, 2.4 percent apart by the fitted models at the stage's slew and load in a throwaway probe), so the chain switches C1.

`make chain` runs sta/chain.tcl, which reads the written library and the netlist into OpenSTA, links with black boxes refused, sets an input transition of 53.1 ps (a slew of the kit's grid) and reports the path for a rising and a falling input with each pin's slew and load. It writes SDF, reads it back, requires every arc to be annotated and reports both paths again. sta/run.sh fails the run on any Warning or Error line. `kornerwatch chain` then reads the netlist, follows the path from the input to the output through the one copy of each stage whose output leads on, and writes one deck (decks/chain.sp with decks/chain_run.sp and decks/chain_stage.sp). The deck holds the catalogue's subcircuits (the extractions), ports matched to pins by name, the ties on the rails and a linear input ramp whose 20 to 80 percent time is the input transition. It runs one transient for each input edge, under the settle rule of section 3 on the last stage's output, and measures each stage's 50 to 50 percent delay and 20 to 80 percent output slew and the whole path. The deck goes through the runner and the cache like the benches.

The whole path, input 50 percent to the last stage's output 50 percent, must agree within 10 percent of ngspice's delay for both input edges, and the paths after read_sdf must be the same. Both fail CI when missed. For every stage the program finds the timing group whose `when` the ties satisfy (or the one group of a cell written without `when`) and requires OpenSTA's delay to equal that group's table at OpenSTA's slew and load within 0.05 ps. It also names the group whose transition table gives the slew OpenSTA carries at the stage's output. OpenSTA disables the arcs whose `when` the ties rule out, but the slew it carries at an output is the largest over the timing groups of the input pin, each at the slew of its own input edge, ruled-out groups included (two stages below show it), so a ruled-out group can set the slew that the next stage sees. A stage on a left-out state-edge, a stage missing from OpenSTA's report, an edge that differs between the tools, a cell of the netlist that the library lacks, a cell of the library that no stage holds and ties of a cell without `when` that select a state other than the slowest (by the fitted models at OpenSTA's slew and load) each stop the run with the stage named. reports/fo4_tt.md gives every stage's delay and slew from both tools side by side, with its state, timing group and slew source.

The figures below come from `make chain` at commit 50bc7fa (reports/fo4_tt.md). With an empty cache the deck took 19.5 s wall (`kornerwatch chain` timed by the shell, with the code of commit 9ab6011, which measured the same values).

| Input | OpenSTA (ps) | ngspice (ps) | Error |
|---|---|---|---|
| rise | 1,153.7 | 1,136.7 | +1.5 % |
| fall | 1,854.3 | 1,864.8 | -0.6 % |

The stage errors are larger than the path's and partly cancel. The first stage is the largest (inv_1, output fall, 78.9 ps against 66.6 ps, +18.5 %). The gap lies in the load, not in inv_1's model. In a throwaway ngspice run outside the repository, inv_1 at the same ramp drove 78.8 ps (rising input) and 156.8 ps (falling input) into a 16.45 fF capacitor, the written capacitance of its four loads, as its table gives, and 66.4 ps and 150.8 ps into the four nand3_2 inputs themselves. The library gives a pin's capacitance as its charge over the whole swing, and the nand3_2 inputs draw less of it before the driving edge's 50 percent point. Two slews come from a ruled-out group. mux2i_1's falling output after a falling S carries 189.3 ps from the group when !A0&A1 (rising S) against 121.5 ps in ngspice (+56 %), and fa_1's rising COUT carries the slew of the group when B&!CIN (98.2 ps against 108.2 ps). The next stage's delay is taken at that slew, so such merged slews are a source of path error that no per-arc proof sees. The same deck run again with a largest step of 0.5 ps instead of the stop time over 1,000 (7.2 ps) gave 1,136.2 ps and 1,864.7 ps (a throwaway run outside the repository).

## 7 Runner and cache

A pool of workers (`-j N`, one per core by default) takes decks from a list, the decks with the most points first, so that a long deck does not start last. Each worker owns build/work/wN/, emptied before each deck, and ngspice runs there with the project's decks/spiceinit as .spiceinit (`set num_threads=1`) and OMP_NUM_THREADS=1. The run command is a template (`ngspice -b {deck}` by default, `--command`), so a site can point it at a scheduler.

The cache key is the SHA-256 of the deck's text, the ngspice version line, the init file, and the path and contents of every file reached from the deck through `.include` and `.lib`, followed transitively through the named section only. An output enters build/cache/KEY/ only when ngspice exited 0, wrote nothing to stderr (where it puts its errors and warnings), every point it began has a whole result and the closing line counts them. Every line inside a point's block must fit one of a closed set of forms, matched word by word: the transient run's own lines, the operating-point table, progress lines and the measure results. A line in one of ngspice's error forms (an `Error:` line, a failed `meas`, an aborted analysis, a stepping failure) and any unknown line stop the run with the point named. An entry is written to a temporary folder, marked complete last and renamed into place, and an entry without its mark or with an output that fails the test is removed and run again. ngspice's stdout is read through a pipe as it runs, and every result line of a point (kwpoint, kwcharge, kwchain or kwunsettled) counts one point of its deck, up to the deck's plan. A deck that ends whole counts the rest of its plan, and a cache hit counts all its points at once. A line of points done over points planned is printed each time the count reaches a new whole percent of the plan, and when it reaches the plan.

## 8 Cost

`make cost` runs each cell's first state at the four corners of its grid and writes reports/point_cost.md, which gives the time of a point at each corner, the load time, and the CPU time of a whole characterisation of each cell. The catalogue's time a point comes from that report.

## 9 Watcher

The watcher answers how far the gates' delays move when the device models, an ngspice option or the operating condition change, and whether each move lies inside its tolerance. It watches the arcs of baseline/watch.toml, one sensitising state each on both output edges. The design names eight arcs, 16 state-edges, which cover every cell and every arc class. On the extracted netlists seven are watched, 14 state-edges: buf_8's A to X is not, while its falling edge is left out of the library (below). Each is characterised at every condition in its own build folder (build/watch) by the same stages as the library: `kornerwatch bench --watch` plans the training grid of the library (six slews by five loads), the cell's fixed point and second slew, and the step bench at 1, 2 and 4 times the heaviest training load, with the cell's full charge bench beside it. At tt the library has already simulated the training grid and the charge bench of every watched state, so `make watch-reference` passes `--library build` and the plan names those points instead of simulating them again. The measure stage copies each one from the library's build/points/tt/CELL.json, found by its arc, input edge, kind, slew and load, and stops naming the point when the library lacks it or holds another condition. The tt watch run is then the fixed points and the step bench alone, 70 points in six decks. A condition with a netlist of its own never takes the library's points. The watcher then reads only the fitted parameters, the catalogue's arcs and cells/left_out.toml, straight after the fit and before any Liberty is written, so a wrong sense or a relabelled edge shows as a drift row.

A watched state-edge must be written in the tt library. On the extracted netlists two of the design's 16 are left out, both with a falling output (section 2). fa_1 A to COUT (B low, CIN high) is still fitted and watched, because its model meets its fixed points at every condition, but only while signoff/pending lists it as miss:watch-left-out:fa_1/A-COUT-B=0,CIN=1/fall. The watcher stops on a left-out watched state-edge that is not listed and on a listed one that is written, and reports/drift.md names it. buf_8 A to X is not watched: watched in a first run on the extracted netlists, its falling model missed the fixed point (250 ps, 20 fF) in slew at ss and temp_125 (1.03 and 1.02 of the bound), which no listing may excuse, and its step-bench intercept by 12.5 to 22.6 percent. signoff/pending lists it as miss:watch-list:buf_8/A-X, and a unit test holds the design's eight arcs against the list and those rows.

The watched arcs and fixed points are listed below. The fixed slew and load are set by value, inside the kit's range and at least 10 percent from every training value of the grids of 5 to 9 slews.

| Cell | Watched arc (state) | Slew (ps) | Second slew (ps) | Load (fF) |
|---|---|---|---|---|
| inv_1 | A to Y | 47 | 320 | 4 |
| nand3_2 | A to Y, B and C high | 47 | 320 | 5 |
| a221oi_1 | A1 to Y, A2 high, B1, B2 and C1 low | 47 | 320 | 3 |
| mux2i_1 | S to Y, A0 high, A1 low | 47 | 320 | 3 |
| xnor2_1 | A to Y, B low | 47 | 320 | 3 |
| fa_1 | A to SUM, B and CIN low; A to COUT, B low, CIN high | 47 | 320 | 4 |
| buf_8 | A to X, not watched (listed in signoff/pending) | 40 | 250 | 20 |

The watched values of each state-edge are given below. Tolerances are relative except for k, and sense and form must match exactly.

| Value | Definition |
|---|---|
| tau, p_inv | from inv_1 at the same condition (section 4) |
| g, p | Cin S / tau and D0 / tau of the fast-input asymptote |
| k | the model's delay secant between the two fixed slews at the fixed load, in ps per ps |
| Cin | capacitance of the related pin for the input edge, from the charge bench |
| delay, slew | the model at the fixed point |
| sense, form | timing_sense as derived from the function, and the model form |

Loading sky130.lib.spice costs about 10 s a deck, as much as a cell's whole watch plan at one condition, so the conditions of one model section share their decks. The header of a shared deck takes the first of them, and before each other condition's points the control block sets its temperature, reltol and method with `option` and its supply with `alter`. The six variants of the tt section run in one delay deck and one charge deck a cell, and ss, ff and the reference keep decks of their own. plain is in the tt section too, but a shared deck changes options and supply and never the subcircuit, so conditions share decks only where both the model section and the netlist are the same, and plain runs in two decks a cell of its own. The nine variants take 48 decks for the six watched cells (`make watch-variants`), instead of 108 with a deck pair for each cell and condition. The design's bench section gives one deck to each cell and condition, and this is the one place where the project departs from it. Every one of the 5,344 delay and charge values of the eight variants came out equal to the last printed digit in the shared decks and in decks of their own (the decks of their own that gave the baselines of commit 82dac95 against shared decks from the working tree that became commit f864796, compared value by value by a throwaway script outside the repository). A shared deck is not split among workers. Before the training points were sorted ahead of each fit (section 4), the fit's result depended on the order of its points, and fa_1's three parts moved the fitted k of A to SUM (B and CIN low, output fall) at vdd_1v62 by 0.00058 ps/ps, past its tolerance of 0.00042. Split decks with sorted points were not tried.

### 9.1 Conditions

The reference is tt (25 C, 1.80 V, reltol 1e-4, trap). Each variant in cells/conditions.toml changes one thing and keeps the tt header and index grid, so the thresholds scale with its supply.

| Variant | Change |
|---|---|
| ss, ff | model section of sky130.lib.spice |
| vdd_1v62, vdd_1v95 | supply |
| temp_m40, temp_125 | temperature |
| reltol_1e-3 | reltol 1e-3 |
| gear | method=gear |
| plain | the kit's SPICE netlists (`netlist = "kit"`) instead of the extracted ones |

A condition's `netlist` key takes the place of the catalogue's netlist key for every cell, the four inv_1 loads of the charge bench included. It is `kit` or a path from the repository's root in which `{cell}` stands for the cell's full name, and the bench stops naming the condition and the cell when the key names no file. cells/conditions.toml is refused when a variant changes anything but exactly one of section, vdd, temp, reltol, method and netlist, or when a convergence run changes anything but exactly one of reltol and steps. The reference and the convergence runs take the catalogue's netlists.

A variant's fit starts from the reference fit of the same state-edge (`kornerwatch fit --start build/watch/params/tt`). One Levenberg-Marquardt run goes from there, and the full list of fixed starts runs only where that leaves a training point outside the bound. A start keeps its fitted values down to 1e-9. Held at the fixed starts' floor of 1e-3, fa_1 fits whose slew beta lies near 2e-5 left the reference even on the reference's own points. Two more conditions of kind convergence, tt with reltol 1e-5 and tt with a halved largest step (stop time over 2,000), serve `make tolerances` only.

### 9.2 Second readings

At every condition both fixed points of every watched state-edge run directly in ngspice. `kornerwatch readings` requires the model's delay and slew at each to lie within the bound (5 % or 2 ps) of the direct run, and its secant k to lie within the sum of the two direct delays' bounds over the slew span of the direct runs' secant. The step bench runs for every watched state-edge, and its line must meet the fitted asymptote within the effort proof's tolerances (3 % in slope, 10 % in intercept), as must tau and p_inv from inv_1's step bench. A fixed point or a secant that misses fails `make watch` and CI. A step-bench line, tau or p_inv that misses fails too unless cells/watch_misses.toml lists it for that condition, and a listed one that is met fails, so a mended reading leaves the list. reports/readings.md gives the worst figures of each condition.

### 9.3 Tolerances, baselines and drift

`make tolerances` runs the watch list at the two convergence conditions and then makes a third run, tt_start_moved, which simulates nothing. It fits the tt training points again, each state-edge once from the tt answer with every parameter moved up by 1 percent (`kornerwatch fit --start build/watch/params/tt --moved-start`), and never falls back to the fixed list of starts, so the solver's own convergence, on which every variant's warm start relies, is inside the tolerance. vt, vt1, gamma and CL are moved down instead where the move up would reach their upper limit, and a value already below the start's hold of 1e-9 stays held. The stage writes reports/convergence.md and baseline/tolerances.toml, and each tolerance is 3 times the largest change of its value over the watch list and the three runs. A rerun at the reference settings carries up to the numerical error that a convergence run shows, in either direction, so two reruns can differ by twice it, and the rest is margin. `kornerwatch drift` reads the convergence table, computes the tolerances again, and stops on any difference from the committed file. reports/convergence.md gives each run's own largest changes in a second table.

The first third run on the extracted netlists found two solver runs that stopped where they started: fa_1 A to COUT (B low, CIN high, output fall) in delay, at 10 times the answer's least-squares cost, and buf_8 A to X (output rise) in slew, at 26 times. Each Levenberg-Marquardt run had turned down its first trial steps until its trust region fell below Eigen's default xtol (about 1.5e-8) times the scaled parameter norm, which the saturated encodings of parameters near a limit make large. That run would have taken the delay tolerance to 6.4 % and g's to 3 %. The solver now runs with an xtol of 1e-10, and both runs return to the answer (unit test `FitStart.MovedStartReturnsToTheAnswerOnMeasuredPoints`, on the measured points of both state-edges). The fits of the tt library took 229 CPU s against 219 CPU s before (`kornerwatch fit -j 8` on the same points, /usr/bin/time).

`make baseline` writes baseline/CONDITION.json for tt and the nine variants; CI never writes one. Three comparisons use `kornerwatch drift`.

| Comparison | Command | Gate |
|---|---|---|
| tt against baseline/tt.json | `make drift-reference` (`kornerwatch drift --reference`), before the Liberty stage | any row outside fails |
| each variant against its own baseline | `kornerwatch drift --condition VARIANT` in `make watch` | any row outside fails |
| each variant against baseline/tt.json | `kornerwatch drift-table`, reports/drift.md | report only, every row outside marked |

In reports/drift.md a relative change is printed in percent and k in ps per ps, each with as many decimals as show its tolerance to two significant digits (three for delay against 0.0161 %, five for k against 0.000344 ps/ps), so that a change at reltol_1e-3 or gear can be read against its tolerance. Each section names its largest change as a share of its tolerance.

### 9.4 Supply-drop study

`kornerwatch supply-drop` compares tt with vdd_1v62, a 10 percent drop. For every watched state-edge it takes the delay increase at the fixed point from the two direct runs and from the two models, which must agree within 3 percentage points, and the models' least, median and largest increase over the training grid, leaving aside grid points whose tt delay lies below 2 ps. Document 1 (section Dynamic IR Drop Impact on Timing) states a typical increase of 15 to 25 percent, which reports/supply_drop.md gives beside the figures as a comparison only.

### 9.5 Wiring of the layout

plain runs the watched states on the kit's SPICE netlists, which carry no wiring, with every other setting of tt, so its section of reports/drift.md gives the change of each watched value from the extracted reference to the plain netlist. Read the other way, from plain to extracted, the wiring raises Cin by 15 to 24 % on five cells and by 94 % on fa_1's A pin, and p by 16 to 49 %, with tau up 17.9 % and p_inv up 33 %. g, the ratio of Cin times the load slope to tau, moves far less where the wiring loads the input and the inverter alike: within 2.5 % on inv_1, nand3_2 and xnor2_1, and up 4 to 5 % on a221oi_1 and mux2i_1. On fa_1 the input's wiring outweighs tau's rise, and g climbs 64 to 88 %. These figures are baseline/plain.json against baseline/tt.json, both written by `make baseline` at commit BASELINE_COMMIT. The plain values agree with the last baseline of the plain netlists (baseline/tt.json at commit 82dac95) within 0.17 % on every value and 0.000016 ps/ps in k, and within 3e-8 in tau and p_inv, compared by a throwaway script outside the repository; the fits have changed since in point order and solver tolerance only.

### 9.6 Planted faults

Four faults test the watcher. Each is a `[[fault]]` of signoff/kornerwatch.toml: signoff copies the project with its build, applies the fault's patch from tests/cases/faults/ (whose first lines say that it is a deliberate test bug), runs the fault's build and then `make drift-reference`, which must fail and print the drift row that the entry names. The same command must pass on a clean copy. The faults are listed below with the row that each entry names. In the signoff run of .ci/run at commit 243bc79 the clean copy's command passed with 0 of 130 rows outside, and each fault's command exited with status 2 after printing its row as OUTSIDE (4 of 4 items). On the extracted netlists (.ci/run at commit 70ae52f) the clean copy passed with 0 of 114 rows outside and the four faults put 12, 30, 2 and 12 rows outside, the length fault's falling delay of nand3_2 at 61.72 ps against 56.81 ps.

| Fault | Planted in the copy | Row that must be outside |
|---|---|---|
| rise and fall swapped on fa_1 A to SUM (B and CIN low) | src/spice/stage.cpp, where the measure stage files each point under its output edge | delay of fa_1/A-SUM-B=0,CIN=0/rise |
| pin capacitance 1000 times too large | src/spice/measure.cpp, the charge over swing of the charge bench | Cin of nand3_2/A-Y-B=1,C=1/rise |
| wrong sense on mux2i_1 | src/catalogue/catalogue.cpp, the sense derivation | sense of mux2i_1/S-Y-A0=1,A1=0/rise |
| length of one transistor doubled in nand3_2 | cells/catalogue.toml points nand3_2 at build/faults/nand3_2_long.spice, which the fault's build (`make extract`, then tests/cases/faults/double_length.sh) writes from build/extracted/sky130_fd_sc_hd__nand3_2.spice, the netlist of the clean run, with the l= of X5, one of the two NMOS fingers that A gates, doubled | delay of nand3_2/A-Y-B=1,C=1/fall |

A copy lives in another folder, so its CMake build folder is configured afresh. The compiler runs through ccache, whose entries are keyed relative to the checkout (CCACHE_BASEDIR) and kept in build/ccache, which the copy carries, so a copy compiles only the file that its patch changed. The unit tests, whose sources hold the checkout's path, are built by `make unit` alone. Because the tt watch run takes the library's training points and charges, `make drift-reference` depends on `make measured`, so a fault's command benches and measures the whole tt library in its copy, and the patched measure stage files the library's points as it files the watch's. The decks of an unpatched cell are the same text in the copy, so they come from build/cache, and only the length fault simulates its cell again, nand3_2's library decks (336 delay points) and its watch deck at tt.

## 10 Measured figures

Release 3 characterises the extracted netlists. The table below sets the main figures of the extracted netlists beside those of the last run on the kit's plain netlists. The extracted figures come from `make check`, `make sample`, `signoff run signoff/kornerwatch.toml` and `make kit-tables` at commit babeadc (the reports name it), the plain ones from the runs that the second table names, mostly at commit ac577a7.

| Figure | Plain netlists | Extracted netlists |
|---|---|---|
| median error against the kit's tt tables, signoff's reference check | 10.06 % (limit 25 %) | 5.83 % (limit 10 %) |
| state-edges left out of the library | 0 of 108 | 7 of 108 (section 2) |
| worst unseen-point error of written state-edges, model, delay and slew | 0.69 and 0.85 of the bound | 0.55 and 0.93 (mux2i_1 A0 to Y, A1 and S low, rising output; A1 to Y, A0 low, S high, rising output) |
| model against the kit's tables at unseen points, median delay and slew | 15.0 % and 11.0 % (1,536 points) | 6.0 % and 7.6 % (1,414 points) |
| model against ngspice at unseen points, median delay and slew | 0.3 % and 0.5 % (2,808 points) | 0.2 % and 0.4 % (2,626 points) |
| tau and p_inv (step bench) | 10.877 ps and 0.824 (10.868 ps and 0.867) | 12.825 ps and 1.098 (12.805 ps and 1.130) |
| inv_1 pin capacitance, charge bench | 2.056 fF | 2.423 fF |
| timed chain, path error for a rising and a falling input | +1.5 % and -0.6 %, seven stages | +4.06 % and +0.59 %, six stages (1,494.5 ps against 1,436.2 ps and 2,368.1 ps against 2,354.2 ps) |
| adder's longest path | 1,156.4 ps, b[0] to sum[3], through falling carries | 1,033.0 ps, a[0] to sum[3]; no falling carry is written |
| signoff arcs check | 322 of 322 items | 294 of 294 items |
| watched state-edges, drift of the variants against tt | 16; 577 of 1,040 rows outside | 14; 509 of 912 rows outside over the eight variants of Release 2, and 84 of 114 at plain (reports/drift.md at commit 323641d) |
| step-bench lines listed as misses in the watcher | 4 items | 2 items (fa_1 A to SUM and A to COUT, falling output), at 7 and 8 of 10 conditions, plain among them; the model's asymptote is wrong and the bench right (section 4) |
| supply drop to 1.62 V at the fixed points, direct runs | 13.2 to 27.9 % | 12.5 to 29.9 % |
| ngspice CPU of the tt library, 6,206 points, four workers from an empty cache | 995 s | 1,124 s |

The figures below come from the runs named in each row, on this repository's machine kind, and unless a row names the extracted netlists they are figures of the kit's plain netlists. Each report in reports/ names the commit that made it and holds the full table. Unless a row says otherwise, the runs are `make sample`, `make proofs` (with `make adder`), `signoff run signoff/kornerwatch.toml`, `make kit-tables`, `make cost` and `kornerwatch study` at commit ac577a7, on the seven cells with the six-slew grid and the hinge knee, and `make forms` at commit 75ecd3a.

| Figure | Value | Run |
|---|---|---|
| worst unseen-point error, models of written state-edges | 0.69 of the bound in delay (fa_1 CIN to SUM with A and B low, output fall), 0.85 in slew (a221oi_1 A1 to Y with A2 high, B1, B2 and C1 low, output fall) | `make unseen`, reports/unseen_tt.md |
| worst unseen-point error, written tables | 0.68 in delay (fa_1 CIN to SUM when !A&!B, output fall), 0.80 in slew (buf_8 A to X, output fall, 494.8 ps, 228.56 fF) | `make unseen`, reports/unseen_tt.md |
| review points of fa_1 CIN to SUM, A and B high, output rise | written table 0.48 of the bound in slew, worst at 904.35 ps, 0.8188 fF; model 0.41 in slew (reports/training_study_tt.md, 6 slews, hinge) | `make unseen`, reports/unseen_tt.md |
| the same review points on the first library's 5 by 5 grid | written slew 34.98 ps against 37.37 ps simulated (1.19 of the bound) at 904.35 ps, 0.8188 fF and 29.74 ps against 31.98 ps (1.12) at 730.47 ps, 0.5769 fF; the model's slew 1.12 and 1.10; delay within 0.22 | `make library CELLS=fa_1 JOBS=2` and `kornerwatch unseen --condition tt --cell fa_1` at commit e2247dd; the figures below the worst computed from that run's points, parameters and Liberty by a throwaway probe outside the repository |
| state-edges left out | none of 108 (the first library left out 5, section 2) | `make unseen` and the signoff run |
| worst training-point error | 0.93 of the bound (a221oi_1 C1 to Y with A1 high, A2, B1 and B2 low, output rise, slew) | `kornerwatch fit`, printed |
| training grid study | 6 slews and the hinge knee chosen on a worst training residual of 0.878 over nine state-edges; 1.241 with the first library's 5 slews and fade knee (section 4.1) | `make study` (decks at commits 9343097 and 78a6c55), reports/training_study_tt.md |
| buf_8 worst training residual, one-stage against two-stage | 4.45 against 0.27 (output rise), 2.05 against 0.67 (output fall) | `make forms`, cells/forms.toml |
| fa_1 worst training residual, one-stage against the chosen form | up to 3.41 against 0.83 (CIN to COUT, A high, B low, output fall); every state-edge two-stage | `make forms`, cells/forms.toml |
| median error against the kit's tt tables | 10.06 % of 37,088 entries (plain netlists; limit 25 %; fa_1 furthest at 19.5 %) | signoff run, figure kit_median_error_tt_plain_pct |
| model against ngspice at unseen points, written state-edges | median 0.3 % in delay and 0.5 % in slew over 2,808 points; worst 9.7 % in delay (inv_1 A to Y, output fall, 908.8 ps, 1.04 fF, inside the 2 ps floor) and 7.3 % in slew (a221oi_1 C1 to Y with A1 and B1 high, output fall, 16.5 ps, 0.90 fF) | `make kit-tables`, reports/kit_tables_tt.md |
| model against the kit's tt tables at unseen points | median 15.0 % in delay and 11.0 % in slew over 1,536 points; by class, delay and slew: one-stage 9.7 % and 9.1 %, two-stage 19.0 % and 13.8 %, conditional 17.1 % and 10.7 %, worst of states 10.9 % and 10.8 %; fa_1 furthest at 20.7 % in delay | `make kit-tables`, reports/kit_tables_tt.md |
| sign of the error against the kit's tables | the model is faster than the kit at 1,363 of 1,536 delay points and 1,212 of 1,536 slew points (the negative bins); the plain netlists carry no extracted wiring capacitance | `make kit-tables`, reports/kit_tables_tt.md |
| mapped adder | 4 fa_1 and no other cell; proved equal to the RTL over all 9 input bits | `make adder`, reports/adder_tt.md |
| adder's longest path | b[0] to sum[3], 1,156.4 ps at 0.1 ns input transition and 5 fF load, through three falling carries (B to COUT, then CIN to COUT twice) and a rising SUM; the same path and arrival after write_sdf and read_sdf; each arc within 0.002 ps of the written tables. The first library, without a falling carry, reported 649.9 ps through rising carries | `make adder`, reports/adder_tt.md |
| timed chain, input 50 % to output 50 % | rising input 1,153.7 ps in OpenSTA against 1,136.7 ps in ngspice (+1.5 %), falling input 1,854.3 ps against 1,864.8 ps (-0.6 %), within the 10 % bound; the same paths after write_sdf and read_sdf. Stage errors reach +18.5 % in delay (inv_1, first stage) and +56 % in slew (mux2i_1, a slew merged from a group that the ties rule out) | `make chain` at commit 50bc7fa, reports/fo4_tt.md |
| mapping, proof, timing and their cases | 2.2 s wall | `make -o library adder` at commit 0c3c060, timed by the shell |
| signoff arcs check | 322 of 322 items within 5 % or 2 ps, and each pin's capacitance within a factor of 1.35 | signoff run |
| signoff liberty check | 25 of 25 items | signoff run |
| inv_1 pin capacitance | 2.056 fF on both edges; signoff's charge over swing 2.054 to 2.057 fF at commit af11333; series-resistor bench 2.053 fF | `make effort`, reports/effort_tt.md |
| tau, p_inv | 10.877 ps, 0.824 (step bench 10.868 ps, 0.867) | `make effort`, reports/effort_tt.md |
| fast-input lines against the step bench | S within 1.0 %; D0 within 10 % on 13 of 14 state-edges (worst 6.1 %, xnor2_1 B to Y with A low, output rise), xnor2_1 B to Y (A low, output fall) 18 % and listed | `make effort`, reports/effort_tt.md |
| inserted index points | up to 15 in slew and 20 in load | `kornerwatch liberty`, printed |
| time of a point | 0.033 to 0.040 s (inv_1), up to 0.30 s (fa_1, slow and light) | `make cost`, reports/point_cost.md |
| library load | 8.5 to 11.8 s | `make cost`, reports/point_cost.md |
| first library at tt, all seven cells | 6,206 points planned by `make study` (6,084 delay points in the cost budget); 1,335 s of ngspice CPU and 441 s of fit CPU (section 4.1); 1,351 CPU s in the cost budget | `make cost`, reports/point_cost.md, and the runs of section 4.1 |
| .ci/run on a clean clone, 2 cores, empty HOME, with plain and the watch run at tt taking the library's points | passed in 1,866 s (31 min), against 1,748 s (29 min) just before this step at commit dcb93db, within CI's budget of 45 minutes on 2 cores; 671 unit tests; SIGNOFF PASS, the faults check 4 of 4 in 173 s (rows outside: swap 12, pin capacitance 30, sense 2, length 12 of 114) | .ci/run at commit 6a68585 and at dcb93db under `taskset -c 0,1`, each with a copy of the shared folder beside the clone; a second .ci/run used the other six cores for the first 882 s of the later run, and unit-test builds on every core for about two minutes; the earlier run shared the machine with step-study and watch runs on four other cores |
| .ci/run on a clean clone, 2 cores, empty HOME, extracted netlists | passed in 1,784 s (30 min), against CI's budget of 45 minutes on 2 cores; 639 unit tests; SIGNOFF PASS with the kit median at 5.83 %, the faults check 4 of 4 in 136 s (rows outside: swap 12, pin capacitance 30, sense 2, length 12 of 114; the clean copy 0) | .ci/run at commit 70ae52f under `taskset -c 0,1`, with a copy of the shared folder beside the clone; for about a minute a unit-test build ran on every core beside it |
| .ci/run on a clean clone, 2 cores, empty HOME, with the planted faults | passed in 1,767 s (29 min), against CI's budget of 45 minutes on 2 cores; 594 unit tests; SIGNOFF PASS, the faults check 4 of 4 in 158 s | .ci/run at commit 243bc79 under `taskset -c 0,1`, with a copy of the shared folder beside the clone and no other run on the machine |
| planted faults, from the patch to the end of the command | pin_cap_x1000 51 s (build 8 s), fa_1_rise_fall_swap 59 s (build 15 s), mux2i_1_wrong_sense 61 s (build 13 s), nand3_2_double_length 63 s (build under 1 s; 2 of its 14 watch decks simulated again); signoff ran two at a time on the 2 cores, after the clean copy's command, which ended 44 s after signoff started | times of the files in build/signoff/kornerwatch/faults/ of the same .ci/run at commit 243bc79 |
| rows outside in each fault's copy | fa_1_rise_fall_swap 12 of 130 (every numeric row of both edges of fa_1 A to SUM, B and CIN low); pin_cap_x1000 34 (tau, p_inv, and Cin and p of every watched state-edge; g is unchanged, because tau grows by the same factor); mux2i_1_wrong_sense 2 (sense of both edges); nand3_2_double_length 12 (every numeric row of both edges of nand3_2 A to Y; delay of the falling output 49.74 to 53.96 ps, Cin 4.11 to 4.71 fF) | `make drift-reference` in copies of the working tree that became commit 1872ce1, patched and built by hand as the entries are |
| .ci/run on a clean clone, 2 cores, empty HOME, with the watcher and the timed chain | passed in 2,027 s (34 min) with every deck run afresh, against CI's budget of 45 minutes on 2 cores; 526 unit tests; SIGNOFF PASS | .ci/run at commit efd5e43 under `taskset -c 4,5`, with a copy of the shared folder beside the clone; for part of it a second run of .ci/run used four other cores |
| .ci/run on a clean clone, 2 cores, empty HOME, with the watcher | passed in 2,185 s (36 min); 505 unit tests; SIGNOFF PASS. 2,129 s at commit 064bdae, before the runner took the largest decks first, and 2,733 s at commit 5efccad, with a deck of its own for every variant | .ci/run at commit 4e61aa0 under `taskset -c 2,3`, with a copy of the shared folder beside the clone; for part of it a second run of .ci/run used two other cores |
| .ci/run before the watcher | passed in 1,205 s (20 min); 434 unit tests | .ci/run at commit 2cf11e4 under `taskset -c 0,1` |
| watcher, fixed points at all nine conditions | model within 0.37 of the bound in delay and 0.83 in slew of the direct runs at both fixed points of all 16 watched state-edges; k within 0.28 of its allowance | `kornerwatch readings` at commit f13e77f, reports/readings.md |
| watcher, step bench at all nine conditions | every line within 3 % in slope and 10 % in intercept but the four listed items of cells/watch_misses.toml: fa_1 A to COUT (B low, CIN high, output fall) at eight conditions, slope 5.9 to 7.6 % low and intercept 16.2 to 17.2 % high; fa_1 A to SUM (B and CIN low, output fall) at six, slope 3.4 to 3.7 % high; inv_1's falling intercept and p_inv at temp_m40. Inside the training grid fa_1's model meets its fast-input points within 0.3 %, and at 2 and 4 times the heaviest training load it lies 2.4 and 4.1 % under the direct runs (A to COUT), so the lines miss in the extrapolation | `kornerwatch readings` at commit f13e77f; the model at the step loads computed by a throwaway probe outside the repository from that run's points and parameters |
| watcher, own training points | every watched fit within the bound at tt and six variants; a221oi_1 A1 to Y (A2 high, B1, B2 and C1 low, output fall) at 1.03 of the bound in slew at ss and at vdd_1v62, judged by its fixed points, which it meets | `kornerwatch readings`, reports/readings.md, section 5 |
| convergence of the watched values | largest change 0.016 % in tau, 0.18 % in p_inv, 0.049 % in g, 0.22 % in p, 0.00014 ps/ps in k, 0.015 % in Cin, 0.0075 % in delay and 0.11 % in slew; the tolerances are three times these | `make tolerances` at commit f13e77f, reports/convergence.md |
| convergence of the watched values, extracted netlists, three runs | largest change 0.021 % in tau, 0.16 % in p_inv, 0.076 % in g, 0.17 % in p, 0.00011 ps/ps in k, 0.0078 % in Cin, 0.0054 % in delay and 0.014 % in slew, each from a simulated run; the moved-start run's largest changes lie below them (table 2 of the report) | `make tolerances` at commit babeadc, reports/convergence.md |
| extraction and comparison of the seven cells | 2.1 CPU s in Magic; 4.6 CPU s in netgen (1.8 s user, 2.8 s system) | `make extract`'s two steps under /usr/bin/time at commit 11a2dea |
| drift against each condition's own baseline | 0 of 130 rows outside at tt and at each of the eight variants | `make check` in .ci/run at commit 064bdae |
| drift against each condition's own baseline, extracted netlists | 0 of 114 rows outside at tt and at each of the nine variants, plain among them; every fixed point and secant within its limit at all ten conditions, and the step-bench lines all met but the two listed items | `make check` in .ci/run at commit 6a68585 |
| drift of the variants against tt | 577 of 1,040 rows outside; no sense or form changes; ss slows the watched delays by 11.4 to 31.5 % | `kornerwatch drift-table` at commit f13e77f, reports/drift.md |
| supply drop to 1.62 V at the fixed points | 12.0 to 28.2 % by the models and 13.2 to 27.9 % by the direct runs, within 1.2 points of each other (inv_1 A to Y, output fall); 11 of 16 direct increases inside the handbook's 15 to 25 %, 2 below and 3 above | `kornerwatch supply-drop` at commit f13e77f, reports/supply_drop.md |
| variant fits from the reference start | 128 fits in 150 CPU s, 18 of them through the full start list; 652 CPU s for the same fits from the full list alone | `kornerwatch fit --start` and without it, at commits a70b896 and 064bdae, -j 4, /usr/bin/time |
| ngspice CPU of the eight variants | 1,292 s in 42 decks with shared decks (5,344 points); 2,174 s in 112 decks with a deck of its own for every condition | `kornerwatch run` from an empty cache at commits 064bdae and a70b896, four workers, /usr/bin/time |
| watch list at tt, bench to fit | 346 CPU s; the 16 fits from the full start list took 97 CPU s of it in an earlier run of `kornerwatch fit -j 4` | `make watch-reference` at commit 064bdae from an empty cache, four workers, /usr/bin/time |
| watch list at tt, bench to fit, extracted netlists | 185 CPU s (109 s wall) simulating the training points and charge benches of the 14 watched state-edges again; 88 CPU s (53 s wall) taking them from the library's run, which leaves the fixed points and the step bench, 70 points in 6 decks, and includes `make measured` from the cache | `make watch-reference` at commit dcb93db and at commit 850c8e6, each in a fresh clone with the watch decks not in the cache, two workers under `taskset -c 0,1`, the shell's `times` and /usr/bin/time; other runs used the other cores |
| plain condition of the watcher | 596 points (490 delay, 106 charge) in 12 decks, 147 CPU s of ngspice from an empty cache; 14 fits from the tt start in 33 CPU s | `kornerwatch run` and `kornerwatch fit --condition plain` with the code of commit fde0c06 in a scratch build folder, two workers, /usr/bin/time |
| third reading of the listed step-bench lines | 144 points in 8 decks at tt, 74 CPU s of ngspice; 96 points in 4 decks at ss, 33 CPU s | `make step-study` at commit 01bf81a, four workers |
| characterisation of the three conditional cells | 2,688 points in 11 decks, 3 min 21 s wall and 14 CPU minutes on six workers | `make measured` at commit 87ccdc8 with the three cells, timed by the shell |
| forms, fit, Liberty, proofs and signoff of all seven cells, every deck from the cache | 4 min 56 s wall and 21.5 CPU minutes, JOBS=6 | `make forms`, `make sample`, `make proofs` and the signoff run at commit 12037a9, timed by the shell |

The time figures moved by up to a third between `make cost` runs on the same machine (nand3_2's run loaded the library in 6.5 s at commit d107e6f and in 9.7 s at 607b7a6), so they size decks and budgets but gate nothing.
