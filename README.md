# kornerwatch

kornerwatch is a regression bench for sky130_fd_sc_hd gates. It simulates every timing arc of a cell with ngspice, fits an alpha-power ramp delay model in logical-effort form to the results, writes Liberty whose tables are evaluated from the fitted model, and proves the model and the written tables against ngspice runs at points the fit never saw. It compares the models with the kit's own tt tables, maps a 4-bit adder onto the written library with Yosys, proves the mapped netlist equal to its RTL, and times it with OpenSTA, which writes and reads back its SDF. The design is described in doc/datasheet.md.

Every cell is characterised on its own layout. `make extract` extracts the seven cells from the kit's GDS with Magic, with every coupling capacitance and no resistance, into build/extracted/ under their full names, and netgen compares each extraction with the kit's SPICE netlist of the cell; only a unique match with no property error passes. The benches, the proofs, the watcher and the timed chain simulate those files, and signoff simulates the same ones.

The first library holds all seven cells of the catalogue at tt, 25 C, 1.80 V: sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand3_2, sky130_fd_sc_hd__buf_8 (two-stage form), sky130_fd_sc_hd__a221oi_1 (21 states, written as the slowest) and the conditional cells sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__xnor2_1 and sky130_fd_sc_hd__fa_1, whose arcs are written per state with `when` and `sdf_cond`. A state-edge whose model misses is left out of the library and listed with its measured error in cells/left_out.toml and signoff/pending. On the extracted netlists seven of the 108 state-edges are left out, every falling COUT of fa_1 and the falling output of buf_8, whose output slews miss the bound at unseen points (doc/datasheet.md, section 2); on the kit's plain netlists none was. Points at which a draw with new seeds found a state-edge outside the bound are kept in cells/review_points.toml. They are run with each cell's other points, never passed to the fit, and judged by the unseen-point proof like its midpoints and drawn points.

## 1 Commands

Two commands do all the set-up on a fresh machine, from the repository's root:

    make          # installs missing packages, builds, extracts the cells, characterises them at tt,
                  # writes and merges the Liberty, runs the proofs and the watcher
    make check    # unit tests and the CI checks (the characterisation, proofs and watcher above)

`make` installs Debian packages with apt-get and so must run as root or under sudo. Both commands run `make extract` before any bench. Its files depend on the kit's GDS, Magic's tech file and Magic's version alone, so a catalogue edit never extracts again, and two extractions of one layout give the same bytes, because the capacitors and devices are written sorted and numbered afresh. The merged library is written to build/lib/kornerwatch_tt.lib. `make adder`, which `make` and `make check` run, maps tests/cases/adder4.v onto it, proves the result and times it (reports/adder_tt.md). `make chain`, which they run as well, times the fanout-of-four chain of tests/cases/fo4/chain_written.v through every cell with an arc written on both edges in OpenSTA and in ngspice and requires the whole path to agree within 10 percent for both input edges (reports/fo4_tt.md). `make kit-tables` compares the models with ngspice and with the kit's tables and writes the histograms of reports/kit_tables_tt.md, with the medians of the last run on the kit's plain netlists (reports/kit_tables_plain_tt.md, kept as that run wrote it) beside them. It reads the points and parameters that `make check` leaves and signoff's kit median from build/signoff/kornerwatch/report.json, so it runs after `make check` and `signoff run signoff/kornerwatch.toml`. `make cost` times a point of all seven cells and rewrites reports/point_cost.md. `make forms` fits both model forms at tt and rewrites the committed cells/forms.toml; it is run by hand when a cell with an internal stage is added or the model changes. `make study` characterises every cell again on training grids of 5, 6, 8 and 9 slews (STUDY_SLEWS), each in build/study/sN, fits the state-edges listed in cells/training_study.toml with each knee of the output slew, and rewrites reports/training_study_tt.md; it is run by hand and takes about an hour of CPU time. It decided the training grid and knee that the program holds on the kit's plain netlists; on the extracted netlists its rule takes another, which signoff/pending lists (doc/datasheet.md, section 4.1). `make step-study` runs a near-step input at eight loads from a quarter of the heaviest training load to 32 times it for every state-edge listed in cells/step_study.toml, and rewrites reports/step_study_tt.md (CONDITION=ss gives reports/step_study_ss.md); it is run by hand after `make characterise` and `make watch-reference` (and `make watch-variants` for a variant), whose parameters it reads.

The watcher (doc/datasheet.md, section 9) characterises the watched state-edges of baseline/watch.toml (14 on the extracted netlists; buf_8 is listed in signoff/pending while its falling edge is left out) at tt and at the nine variants of cells/conditions.toml in build/watch, one of which, plain, simulates the kit's SPICE netlists so that reports/drift.md shows what the wiring of the layout does to every watched value. At tt the watcher takes the training points and charges of the watched states from the library's own run instead of simulating them again. `make drift-reference` compares tt with baseline/tt.json before any Liberty is written, and `make watch` judges the models against direct runs and the step bench at every condition (reports/readings.md), compares each variant with its own baseline, writes every variant against tt to reports/drift.md and compares the supply drop with the handbook (reports/supply_drop.md). `make baseline` rewrites the ten baselines and `make tolerances` rewrites baseline/tolerances.toml and reports/convergence.md from two convergence runs of tt and a refit of the tt points from the tt answer with every parameter moved by 1 percent; both are run by hand, and their output is committed with its diff.

Four planted faults (doc/datasheet.md, section 9.6) test the watcher. Each is a `[[fault]]` of signoff/kornerwatch.toml whose patch in tests/cases/faults/ signoff applies to a copy of the project and its build, and `make drift-reference` must then fail with the drift row that the entry names. The catalogue's `netlist` key selects the netlist that every bench simulates for a cell: `extracted` (every cell, and the default) for build/extracted/, `kit` for the kit's SPICE netlist, or a path from the repository's root, as the length fault's copy of nand3_2 is. The Liberty stage refuses a catalogue whose keys name other files than the `netlist` line of signoff/kornerwatch.toml, so that signoff simulates the netlists that were characterised; a fault's command stops after the watcher and never reaches that stage.

## 2 Tools the project needs

The tools below must be on the PATH. They are not Debian packages and are not installed by `make`.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the kit's libs.tech/combined/sky130.lib.spice |
| magic | extracts the cells from the kit's GDS (extract/extract.tcl) with the kit's sky130A.magicrc |
| netgen | compares each extraction with the kit's netlist (extract/compare.sh) with the kit's sky130A_setup.tcl |
| signoff | the project's sign-off of the written Liberty, configured in signoff/kornerwatch.toml |
| yosys | maps and proves the adder (synth/), and reads the Liberty inside signoff's checks |
| sta (OpenSTA) | times the mapped adder and the fanout-of-four chain and writes and reads their SDF (sta/), and reads the Liberty inside signoff's checks |

The process kit is read from $PDK_ROOT/sky130A ($PDK_ROOT defaults to /opt/pdk). Only a last line of `SIGNOFF PASS` from `signoff run signoff/kornerwatch.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and no release is cut while a row stands there.

## 3 Packages

The Debian packages are build-essential, cmake, ccache, git, rsync, libeigen3-dev, libgtest-dev, libtomlplusplus-dev, nlohmann-json3-dev, libcli11-dev and libssl-dev (OpenSSL gives the SHA-256 of the cache keys). ccache keeps its cache in build/ccache, keyed relative to the checkout, so that a copy of the project with its build recompiles only the files it changed. Every package named for the project is served by Debian 13, so none is replaced.

## 4 Continuous integration

.ci/run installs the packages, runs `make check` (which includes the watcher at all ten conditions), runs `signoff run signoff/kornerwatch.toml` whole, runs `make kit-tables`, prints signoff/pending and fails when any step fails. It keeps to the repository and passes with an empty HOME.
