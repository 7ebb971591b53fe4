==========================
kornerwatch design review
==========================

1 Findings and their cover
==========================

The design review of the first plan lists twelve findings, R1 to R12, on ordinary operation, limits and mode changes, and budgets, each with a fix in the plan. The table below gives each finding with the test or run of this repository that covers it. "Not built yet" names the part that will cover it and the row of signoff/pending that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Loading the model library costs as much as a hundred simulated points, so decks of a few points spend half their time loading.
     - serious
     - One delay deck and one charge deck per cell and condition; a delay deck is split only where each part keeps ten library loads of work.
     - ``kornerwatch run`` prints decks, library loads and points (25 decks, 25 loads, 6,206 points for the seven cells of the tt library at commit ac577a7; a221oi_1's delay points are split into three decks and fa_1's into seven); .ci/run prints its own wall time.
   * - R2
     - The Boolean-difference rule gives 54 states and 108 state-edges, more than planned.
     - moderate
     - The catalogue prints the counts.
     - Unit test ``Arcs.StateCounts`` in tests/unit/test_catalogue.cpp, and ``kornerwatch catalogue``.
   * - R3
     - A fixed fraction of the ramp as largest step makes heavy-load points very long, and one cell's point cost was taken for all.
     - serious
     - Largest step is the stop time over 1,000; point costs measured per cell.
     - Unit test of the step rule in tests/unit/test_bench.cpp; reports/point_cost.md (``make cost``) gives every cell's cost at the four corners of its grid.
   * - R4
     - signoff's own runs and the planted faults were missing from the budget.
     - moderate
     - Budget rows for signoff and the faults.
     - signoff prints the seconds of every check in the CI log, the faults check included (doc/datasheet.md, section 10, gives the faults' times).
   * - R5
     - A model just inside the bound plus interpolation error fails signoff between grid points; four inserted points were too few.
     - serious
     - The unseen-point proof judges the written table as well as the model; insertion repeats up to 24 points an index and the count is printed.
     - ``make unseen`` (reports/unseen_tt.md, a model row per state-edge and a table row per timing group and edge); ``kornerwatch liberty`` prints the inserted counts; unit tests of ``refine_grid`` in tests/unit/test_table.cpp, among them ``RefineGrid.DiagonalKinkCaughtAtCellCentres``, where a kink between the sample lines is caught only at the cell interiors.
   * - R6
     - A variant that read another corner's header and grid would declare the wrong temperature and mix three changes.
     - serious
     - Every condition keeps the tt_025C_1v80 header and grid; nominal values come from the simulated condition.
     - Unit test of a 1.62 V, 125 C library head and grid in tests/unit/test_writer.cpp.
   * - R7
     - Choosing the form by training residual always picks the larger form, and p of inv_1 lies in a flat valley.
     - serious
     - Forms fixed per arc; g and p derived from the fast-input asymptote.
     - Unit test ``TwoStage.BothFormsGiveTheSameEffort`` in tests/unit/test_two_stage.cpp fits both forms to one arc and finds S and D0 within 2 %; the form is chosen once at tt into the committed cells/forms.toml (``make forms``), with the cut of a third, and the two-stage form where the one-stage form misses its own training points, tested in tests/unit/test_forms.cpp. The step-bench proof of ``make effort`` (reports/effort_tt.md) compares tau, p_inv and the fast-input lines of inv_1, buf_8 and every state-edge of the conditional xnor2_1 with a second simulation; one xnor2_1 intercept misses and is a listed miss in cells/effort_misses.toml and signoff/pending.
   * - R8
     - Tolerances taken from the variants they judge hold those rows inside by construction.
     - serious
     - Tolerances from a separate convergence run; ``drift --reference`` gates.
     - ``make tolerances`` writes baseline/tolerances.toml from the convergence conditions alone (reports/convergence.md), and ``kornerwatch drift`` computes them again and stops on a difference. signoff's faults check runs ``make drift-reference`` on a clean copy of the project, where it must pass, and on the copy of each of the four [[fault]] entries of signoff/kornerwatch.toml, where it must fail with the row that the entry names (doc/datasheet.md, section 9.6).
   * - R9
     - A sense fault changes no parameter, and a swap planted after the parameters is not seen; a settle test against the declared rail would crash.
     - serious
     - Parameters keyed by the output edge seen in simulation; settling judged against the rail the output approaches.
     - ``kornerwatch fit`` files points under their measured output edge, and decks/settle_attempt.sp takes the rail opposite the output's start value. The [[fault]] entries fa_1_rise_fall_swap and mux2i_1_wrong_sense of signoff/kornerwatch.toml are caught by ``make drift-reference`` through the delay of fa_1/A-SUM-B=0,CIN=0/rise and the sense of mux2i_1/S-Y-A0=1,A1=0/rise, in signoff's faults check.
   * - R10
     - An edit of a file reached through sky130.lib.spice left the cache key unchanged.
     - moderate
     - The key covers every file reached through .include and .lib, transitively, and the ngspice version and init file.
     - Unit test ``CacheKey.NestedEditChangesKey`` in tests/unit/test_cache.cpp, on a copied library tree of tests/cases/runner/.
   * - R11
     - abc cannot map a 4-bit adder onto the seven cells.
     - serious
     - extract_fa and a techmap onto fa_1 first.
     - ``make adder`` in CI: synth/map_adder.tcl maps tests/cases/adder4.v to four fa_1 and no other cell, synth/prove_adder.tcl proves it equal to the RTL, and tests/cases/synth/cases.sh holds the cases that must fail (reports/adder_tt.md). abc still fails an assertion on any logic that needs a two-input gate; only inverters are left to it, as in tests/cases/synth/adder4_inverted.v.
   * - R12
     - A copied CMake build folder compiles the original checkout's sources.
     - serious
     - Every build recipe configures afresh when the recorded source folder differs.
     - The Makefile's ``configured`` target, which ``program`` and ``unit`` run. In signoff's faults check each fault's copy lies in another folder and configures its build afresh; the fa_1_rise_fall_swap, pin_cap_x1000 and mux2i_1_wrong_sense faults patch C++ and are caught only because the copy compiles its patched source.

2 Cases of the second reading
=============================

Three cases (S1 to S3) were found later by reading the plan, and each held for the plan as written. Three more (S4 to S6) were found while mapping and timing the adder, and S7 in direct runs of the written library. The table below gives each with its disposition.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - Case
     - Disposition
     - Cover
   * - S1
     - Variants are compared only with the tt baseline, so a model change that moves only ss, -40 C, 1.62 V or gear is never flagged, and variant rows gate nothing.
     - Fixed. Each variant is compared with a baseline of its own and gates; the comparison with tt is a report (doc/datasheet.md, section 9.3).
     - ``make watch`` in CI runs ``kornerwatch drift --condition VARIANT`` against baseline/VARIANT.json for each variant (eight in Release 2, nine with plain from Release 3), and ``kornerwatch drift-table`` writes reports/drift.md.
   * - S2
     - The baseline keeps a written table's middle value, which belongs to the slowest state and to a load that moves with inserted points, so variant rows compare different states and loads.
     - Fixed. The baseline holds delay and slew per state-edge from the model at a fixed point set by value in baseline/watch.toml, off the training grid in both axes (doc/datasheet.md, section 9).
     - Unit test ``WatchList.FixedPointsStayOffEveryTrainingGrid`` in tests/unit/test_watch.cpp; ``kornerwatch readings`` in CI judges the model at both fixed points against direct runs at every condition (reports/readings.md).
   * - S3
     - The written table of an arc without when holds its slowest state, so comparing it with each state's own runs fails a correct table, and drawn points differed between states.
     - Fixed. Drawn points of an arc without when are shared by its states; the table is judged against the largest run at each point and each state's model against its own runs.
     - ``make unseen``; unit tests of ``unseen_rows`` in tests/unit/test_unseen.cpp, on a cell without when and on a conditional cell (``ConditionalUnseenRows``). A throwaway ngspice probe of a221oi_1, C1 falling at 100 ps and 180 fF, gave 2.75 ns with all four pull-up devices on and 4.28 ns with one A and one B device on, 56 percent apart.
   * - S4
     - The written library had one lu_table_template without index points, and abc's Liberty reader crashed on it; abc takes a table's size from its template.
     - Fixed. Each cell's file opens with one template for every table shape it uses, with that shape's index points.
     - Unit test ``CellLiberty.TemplateOfEveryTableShape`` in tests/unit/test_writer.cpp; abc maps the inverters of tests/cases/synth/adder4_inverted.v onto the written library in ``make adder``.
   * - S5
     - Every state of fa_1's CIN to COUT falling edge is left out of the library, so OpenSTA has no such arc and never times a falling carry through the chain; the adder's reported longest path holds rising carries only.
     - Fixed by the six-slew training grid and the hinge knee (doc/datasheet.md, section 4.1), which bring every left-out state-edge back.
     - Broken again on the extracted netlists (Release 3) and fixed by the refined grids of Release 4 (doc/datasheet.md, section 4.1), with cells/left_out.toml empty. ``make adder`` reports the longest path through a falling COUT besides the longest path and fails when it passes none (reports/adder_tt.md at commit 0bc8167); unit test ``PassesFalling.OnlyAFallingArcOfThatPinCounts``.
   * - S6
     - OpenSTA writes an arc that has a rise table alone as a single SDF value, which a simulator applies to both edges, so the SDF of the adder gives a falling B to COUT (A low, CIN high) the rising delay.
     - Fixed with S5, because no state-edge of fa_1 is left out. It returns whenever a state-edge is left out of a conditional cell.
     - The SDF of ``make adder`` (build/sta/adder4_tt.sdf) holds two values on every one of its 72 IOPATH lines. No simulator reads the SDF in this project.
   * - S7
     - fa_1's falling SUM slew from CIN bends between two slew lines, below the share at their midpoint; the written table missed by 1.89.
     - Fixed. ``make refine`` also judges listed review points.
     - reports/refine_tt.md, section 4; tests/unit/test_refine.cpp.

3 Findings of the Release 2 review
==================================

The review of the Release 2 plan lists nine findings, DR1 to DR9. The table below gives each with the test or run of this repository that covers it, or the row of signoff/pending that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - A wrong sense or a relabelled output edge is stopped by the Liberty stage before any drift row prints.
     - serious
     - The watcher reads only the parameters, the catalogue and cells/forms.toml, straight after the fit.
     - ``kornerwatch drift`` reads build/watch/params, the catalogue's arcs and cells/left_out.toml; the form comes from the parameters, which the fit takes from cells/forms.toml. ``make check`` runs ``make drift-reference`` before the Liberty stage. Unit test ``DriftRows.SenseAndFormCompareExactly`` in tests/unit/test_drift.cpp puts a changed sense or form outside at any tolerance. End to end, the [[fault]] entries mux2i_1_wrong_sense and fa_1_rise_fall_swap each end ``make drift-reference`` with their row printed as OUTSIDE, in signoff's faults check, and never reach the Liberty stage.
   * - DR2
     - Fault copies rebuild from scratch and refit the library, which would take CI past its budget.
     - serious
     - ccache based at the checkout; the reference drift run fits only the watched state-edges.
     - Built in part. ``make drift-reference`` fits only the watched state-edges (16 on the plain netlists, 14 on the extracted ones), and a variant's fit starts from the reference fit (``kornerwatch fit --start``, unit tests ``FitStart.*`` in tests/unit/test_fit_start.cpp). The conditions of one model section share their decks (doc/datasheet.md, section 9), which took the ngspice CPU of the eight variants from 2,174 s to 1,292 s, and .ci/run on a clean clone on 2 cores from 2,733 s to 2,129 s (2,185 s at commit 4e61aa0), within the 45 minutes. Unit tests ``KitBench.SharedDeckSwitchesConditionOnceBetweenRuns`` in tests/unit/test_bench.cpp and ``RealOutput.SharedChargeDeckReadsOneConditionsPoints`` in tests/unit/test_measure.cpp. The compiler runs through ccache based at the checkout with its cache in build/ccache, and the unit tests are built by ``make unit`` alone, so a fault's copy compiles the file its patch changed and links. signoff's log gives each fault's time (doc/datasheet.md, section 10), and the CI time on 2 cores with the faults is measured on a clean clone.
   * - DR3
     - k and the supply-drop figure have no second computation.
     - serious
     - Secant of two fixed slews against direct runs; the supply drop from direct runs with the model beside it.
     - ``kornerwatch readings`` checks k against the direct runs' secant and the fixed points against direct runs at every condition in CI (reports/readings.md), and ``kornerwatch supply-drop`` checks the model's increase against the direct runs' within 3 points (reports/supply_drop.md). Unit tests ``WatchValues.SecantByHand``, ``Readings.SecantByHand`` and ``SupplyDrop.RowByHand`` in tests/unit/test_watch.cpp and ``DriftRows.DelayRowByHand`` and ``DriftRows.KRowByHand`` in tests/unit/test_drift.cpp compare each figure with a hand calculation; a k per ramp time would read 0.0626 against the hand figure of 0.1043 ps/ps.
   * - DR4
     - A training grid of 7 slews puts every kit slew on the training grid, and a training study after the baselines voids them.
     - serious
     - The fixed point is fixed by value, off the training grid; the study lands before the first baseline.
     - The study landed first: ``make study`` (reports/training_study_tt.md) chose 6 slews, and no baseline exists yet. Unit test ``PlanPoints.TrainingAndMidpointValues`` in tests/unit/test_bench.cpp plans the grids of 5, 6, 8 and 9 slews. Unit test ``WatchList.FixedPointsStayOffEveryTrainingGrid`` in tests/unit/test_watch.cpp checks every committed fixed point against the kit's range and the training grids of 5 to 9 slews, and ``WatchList.FixedPointNearATrainingValueOrOutsideTheRangeThrows`` takes one just inside and one just outside the 10 percent margin. The baselines were taken after the study, at commit 82dac95, and again on the extracted netlists of Release 3 with the same six-slew grid.
   * - DR5
     - A red drift run is made green by editing one typed tolerance.
     - serious
     - Tolerances generated from a convergence run and computed again by the drift command.
     - ``make tolerances`` writes baseline/tolerances.toml and reports/convergence.md, and ``kornerwatch drift`` and ``drift-table`` stop on any difference between them. Unit test ``ToleranceFiles.EditedToleranceStopsTheCheck`` in tests/unit/test_drift.cpp, and a case of tests/cases/cli/bad_input.sh that edits one amount of a copy of baseline/ and runs the drift command.
   * - DR6
     - One tolerance per kind mixes tau with long delays, and a k near zero widens a relative tolerance.
     - moderate
     - A tolerance per value name, relative except k.
     - baseline/tolerances.toml holds one tolerance for each of tau, p_inv, g, p, k, Cin, delay and slew. Unit tests ``Convergence.ToleranceIsTheMultipleRounded`` and ``DriftRows.AbsoluteToleranceOfKEachSide`` in tests/unit/test_drift.cpp.
   * - DR7
     - g and p at the variants are extrapolated from fits checked at one point only.
     - moderate
     - The step bench runs at every condition for every watched state-edge.
     - ``kornerwatch readings`` judges the step line of every watched state-edge at all ten conditions in CI (reports/readings.md). On the extracted netlists two items miss at some conditions, and at plain as well, and are listed in cells/watch_misses.toml and signoff/pending (rows miss:watch:*); the two listed on the plain netlists at temp_m40 (inv_1's falling intercept and p_inv) are met and left the list. ``make step-study`` reads both lines again at loads up to 32 times the heaviest training load and finds the model's asymptote wrong and the bench right (reports/step_study_tt.md, doc/datasheet.md, section 4); a trial that fitted near-step points at 8 and 16 times that load met both lines but loosened the generated tolerances up to seventy-fold and was taken out again.
   * - DR8
     - A point that a review draw finds outside the bound goes on the pending list while the state-edge stays in the library.
     - moderate
     - The point joins the committed review points of its state-edge, which the unseen-point proof judges.
     - cells/review_points.toml holds the two points of fa_1 CIN to SUM (A and B high, output rise). ``make unseen`` judges them (reports/unseen_tt.md), and unit tests in tests/unit/test_review_points.cpp stop the proof on a row that is not in the catalogue, a garbled row and a point outside the kit's range.
   * - DR9
     - A cell written as the slowest of its states is tied to another state in the chain.
     - moderate
     - Side inputs select the slowest state at that stage's slew and load.
     - ``make chain`` in CI (reports/fo4_tt.md names each stage's state and timing group). ``kornerwatch chain`` evaluates every state of a stage written without ``when`` by its fitted model at OpenSTA's slew and load, and stops when the tied state is not the slowest for the stage's output edge; a221oi_1 is tied on C1 with A1 and B1 high, the slowest state for both edges. Unit tests ``ChainSlowest.*`` in tests/unit/test_chain.cpp, with the tied state first and last among the states.

4 Findings of the Release 3 review
==================================

The review of the Release 3 plan lists seven findings, X1 to X7, on the extraction, the comparison with the kit's netlist and the switch of every stage to the extracted netlists. The table below gives each with the test or run of this repository that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - X1
     - netgen counts the extraction's capacitors as devices, so every cell fails; and a doubled length still ends "Circuits match uniquely", with the property error on the next line.
     - serious
     - ``ignore class c`` in the comparison; only a unique match with no property error passes.
     - extract/compare.tcl sources the kit's sky130A_setup.tcl and adds ``ignore class c``; ``kornerwatch compare`` passes a report only with one final result of "Circuits match uniquely.", no "Property errors were found.", no altered pin list and no mismatch (src/extract/comparison.cpp). tests/cases/extract/cases.sh, run by ``make unit``, runs netgen on a copy of inv_1 with one transistor removed and a copy of nand3_2 with one length doubled (each fails with the cell named), a copy of nand3_2 with its ports reordered (passes), and judges a missing and a cut-short report (each fails). Unit tests ``Comparison.*`` in tests/unit/test_extract.cpp judge netgen's own reports of these copies, and a report with two final results, another cell or a changed final line.
   * - X2
     - Magic writes the capacitors in another order on every run, so every deck key changes with each extraction.
     - serious
     - Capacitors sorted by node pair and numbered afresh; the extraction a file target of the GDS, the tech file and Magic's version alone.
     - ``kornerwatch extract`` writes the devices sorted by their text and the capacitors by node pair, the two nodes of each in name order, both numbered afresh (src/extract/netlist.cpp). Unit test ``Extraction.TwoExtractionsOfOneCellGiveTheSameBytes`` takes two of Magic's runs on nand3_2 whose capacitors stand in other orders (tests/fixtures/extracted/), and tests/cases/extract/cases.sh runs Magic twice on nand3_2 and compares the written files byte for byte. In the Makefile the extractions depend on the kit's GDS, sky130A.tech and build/extracted/magic.version, which is rewritten only when ``magic --version`` changes. In the signoff run of .ci/run at commit 70ae52f the length fault's build ran ``make extract`` in its copy without extracting again, and the faults check took 136 s for the four faults.
   * - X3
     - The charge bench writes its four inv_1 loads in the kit's port order, which puts VPB on the output of a Magic inv_1.
     - serious
     - Every instance written by port name; the loads one fixture, the catalogue's inv_1 under a subcircuit name of its own.
     - The charge deck writes the catalogue's inv_1 as kw_load_inv_1 and wires each load by its port names (src/spice/bench.cpp). Unit tests ``KitBench.ChargeDeckWiresAReorderedInverterLoadByName`` (Magic's order VPB VNB VGND VPWR A Y, and a port that is neither A, Y nor a supply) and ``KitBench.ChargeDeckOfInverterHoldsItsSubcircuitOnce`` in tests/unit/test_bench.cpp. ``make check`` measures every charge point of the library on the extracted netlists.
   * - X4
     - The budget omits signoff's clean run of the fault command and gives plain no decks of its own, so CI on 2 cores reaches 41 to 50 minutes.
     - serious
     - Plain budgeted as 14 decks, the faults as five runs, and the watch run at tt taking the library's points before anything is added.
     - The watch run at tt takes the training points and charges of the watched states from the library's run (``make watch-reference`` passes ``--library build``), which took ``make watch-reference`` from 185 to 88 CPU s on two workers (``make watch-reference`` at commits dcb93db and 850c8e6, /usr/bin/time). plain then runs in decks of its own, 12 for the six watched cells (596 points, 147 CPU s of ngspice, 33 CPU s of fits). .ci/run on a clean clone on 2 cores passed in 1,748 s before this step (commit dcb93db) and in 1,866 s (31 minutes) after it (commit 6a68585), within the 45 minutes. Unit tests ``TakenPoints.*`` in tests/unit/test_watch.cpp and ``KitBench.SharedDeckRefusesOtherSectionCellNetlistOrRepeatedPoint`` in tests/unit/test_bench.cpp.
   * - X5
     - A convergence run that reverses the points is sorted back inside the fit, so its change is exactly zero.
     - moderate
     - The third run fits the reference points from the reference answer with every parameter moved by 1 percent.
     - ``make tolerances`` runs ``kornerwatch fit --moved-start`` into build/watch/params/tt_start_moved, and reports/convergence.md gives its largest changes in table 2 beside the two simulated runs. Unit tests ``FitStart.MovedStartIsOnePercentOffEveryParameter``, ``Convergence.MovedStartRunCountsWhereItIsLargest`` and ``ToleranceStage.MovedStartRunIsReadAndCounted``. The first such run found two solver runs that stopped where they started, which the solver's step tolerance now prevents (``FitStart.MovedStartReturnsToTheAnswerOnMeasuredPoints``, doc/datasheet.md, section 4).
   * - X6
     - signoff puts the full cell name in place of ``{cell}``, and a catalogue key of ``kit`` or a path is ignored by signoff's netlist line.
     - moderate
     - Extracted files under full names; the Liberty stage refuses a catalogue whose netlist keys differ from signoff's line.
     - build/extracted/sky130_fd_sc_hd__CELL.spice (unit test ``NetlistKey.ExtractedKeyTakesTheCellsExtractionUnderItsFullName``). ``kornerwatch liberty`` reads ``netlist`` of signoff/kornerwatch.toml and stops on any cell whose key gives another file (unit tests ``NetlistKey.KeyOtherThanSignoffsLineIsRefused``, ``NetlistKey.AbsentLineAcceptsTheKitAlone``, ``NetlistKey.MissingOrGarbledConfigurationIsRefused`` and ``NetlistKey.CommittedCatalogueMatchesSignoffsNetlistLine`` in tests/unit/test_netlist_key.cpp). signoff's arcs check simulates build/extracted/ in CI.
   * - X7
     - A committed copy of the kit's nand3_2, compared with the extracted reference, is caught with nothing planted.
     - moderate
     - The fault's build copies the netlist that the clean run uses and changes one ``l=``.
     - The nand3_2_double_length entry of signoff/kornerwatch.toml builds with ``make extract`` and tests/cases/faults/double_length.sh on build/extracted/sky130_fd_sc_hd__nand3_2.spice, doubling X5, an A NMOS finger. signoff's faults check runs the command on a clean copy, which must pass, and on the faulted copy, which must print the named row. In .ci/run at commit 70ae52f the clean copy's command passed with 0 of 114 rows outside, and the faulted copy's put the falling delay of nand3_2 A to Y at 61.72 ps against 56.81 ps in baseline/tt.json, 12 rows outside.

5 Findings of the Release 4 review
==================================

The review of the Release 4 plan lists five findings, Y1 to Y5, on the refined training grids, the corner libraries and the cost of CI. The table below gives each with the test or run of this repository that covers it, and "not built yet" names the row of signoff/pending that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 26 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - Y1
     - At ss_100C_1v60 the kit's own tables lie far from ngspice on falling outputs, so no model can pass signoff's kit median there.
     - serious
     - ``make kit-bias`` measures the kit's tables against its plain netlists at every corner written, and only a corner that misses the plain bound sets signoff's ``unlike_kit``.
     - Not built yet: the corner step (brief:corner:ss_100C_1v60 and brief:corner:ff_n40C_1v95 in signoff/pending).
   * - Y2
     - The corner samples leave out mux2i_1 and xnor2_1, the two cells whose falling slews missed at ss_100C_1v60.
     - serious
     - The samples hold the cells that missed.
     - Not built yet: the corner step (the same rows).
   * - Y3
     - Two corner samples and the hdll twins bring CI on 2 cores past its cap.
     - moderate
     - A CI-cost step before the corners cuts CI on 2 cores to at most 0.7 of its value.
     - Not built yet: the CI-cost step. The 2-core time of .ci/run after the refinement is given in the datasheet, section 10.
   * - Y4
     - Refining the tt grid adds lines to watched state-edges, so the reference drift, each variant's own-baseline gate and the faults' clean copy fail.
     - moderate
     - A landing that commits a grid file retakes the baselines and tolerances in the same landing.
     - The refinement inserted lines into fa_1's watched A to SUM (B and CIN low) and A to COUT (B low, CIN high), both falling, and buf_8 returned to the watch list. ``make baseline`` and ``make tolerances`` ran at commit 0bc8167, and their files landed with cells/grids/tt.toml in commit b414d88. ``make check`` at 0bc8167 found 0 of 130 rows outside in the reference drift and in every variant's own-baseline gate, and signoff's faults check on the tree of b414d88 passed its clean copy with 0 of 130 outside.
   * - Y5
     - An inserted line passes through check points that are then neither training points nor midpoints, and one shared limit can spend an axis's lines on a bend in the other.
     - moderate
     - Every point that a refinement ran and left off the final grid becomes a committed review point; lines are counted per axis.
     - ``make refine CONDITION=tt`` at commit 0bc8167 wrote 94 review points of the refined state-edges to cells/review_points.toml (found = "refine", condition = "tt"), and ``make unseen`` judges each against the final model. Unit tests ``PlanInsertion.FourthLineOnAnAxisIsRefusedWhileTheOtherAxisTakesLines``, ``PlanInsertion.MidpointJustPastTheShareInsertsALineOnEachAxis``, ``PlanInsertion.MidpointAtTheShareInsertsNothing``, ``PlanInsertion.ThirdRoundIsNotRun``, ``PlanInsertion.TwoMissesInOneIntervalInsertOneLine`` and ``PlanInsertion.MissesInEitherOrderGiveTheSameGrid`` in tests/unit/test_refine.cpp. In the run, buf_8's falling edge filled its slew axis in the first round while its load axis took a line in the second.
