# kornerwatch

kornerwatch is a regression bench for sky130_fd_sc_hd gates. It simulates every timing arc of a cell with ngspice, fits an alpha-power ramp delay model in logical-effort form to the results, and writes Liberty whose tables are evaluated from the fitted model. The models and the written tables are proved against ngspice runs at points the fit never saw and compared with the kit's own tt tables. A 4-bit adder is mapped onto the library with Yosys, proved equal to its RTL and timed with OpenSTA, and a watcher flags drift when the models, the ngspice options or the condition change. The design and the current figures are given in doc/datasheet.md.

## 1 Commands

Two commands do all the set-up on a fresh machine, from the repository's root:

    make          # installs missing packages, builds, extracts the cells, characterises them at tt,
                  # writes and merges the Liberty, runs the proofs and the watcher
    make check    # the same with the unit tests and the command-line cases first

`make` installs Debian packages with apt-get, so it must run as root or under sudo. The merged library is written to build/lib/kornerwatch_tt.lib. Only a last line of `SIGNOFF PASS` from `signoff run signoff/kornerwatch.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, and no release is cut while a row stands there.

## 2 Make targets

The targets are listed below in the order of the flow. CONDITION (default tt), CELLS (default all seven cells) and JOBS (workers, default one per core) apply to each of them.

| Target | What it does | Run by |
|---|---|---|
| packages | installs the missing Debian packages of section 5 | `make`, `make check` |
| program | builds build/cmake/kornerwatch through ccache | `make`, `make check` |
| unit | builds and runs the unit tests, then the command-line, extraction and build-cache cases | `make check` |
| extract | extracts the seven cells from the kit's GDS with Magic into build/extracted/ and compares each with the kit's netlist in netgen | `make`, `make check` |
| refine | fits the base grid of every state-edge at CONDITION, inserts lines where its midpoints or its listed review points miss and rewrites cells/grids/CONDITION.toml, the refinement's review points and reports/refine_CONDITION.md | by hand, output committed with its diff; baselines and tolerances are retaken in the same landing |
| measured | plans, runs and measures every cell's decks at CONDITION on its committed grid | `make`, `make check` |
| characterise | fits every state-edge, at tt from the committed answer of models/kornerwatch_tt.params.json (COLD=1: from the fixed list of starts alone); the watcher's reference fits from the fixed list | `make`, `make check` |
| library | writes each cell's Liberty and merges them into build/lib/kornerwatch_CONDITION.lib | `make`, `make check` |
| unseen, effort | the unseen-point proof and the step and series-resistor benches (reports/unseen_tt.md, reports/effort_tt.md) | `make`, `make check` |
| adder | maps, proves and times tests/cases/adder4.v, its longest path and its longest path through a falling carry (reports/adder_tt.md) | `make`, `make check` |
| chain | times the fanout-of-four chain in OpenSTA and ngspice, within 10 percent for both input edges (reports/fo4_tt.md) | `make`, `make check` |
| watch-reference, drift-reference | fits the watched state-edges at tt and compares them with baseline/tt.json before any Liberty is written | `make`, `make check` |
| watch-variants, watch | the watched state-edges at the nine variants, each against its own baseline, with the second readings, the supply drop and reports/drift.md | `make`, `make check` |
| kit-tables | histograms against ngspice and the kit's tables (reports/kit_tables_tt.md), quoting signoff's kit median | .ci/run, after `make check` and a signoff run |
| sample | fits every state-edge from the fixed list of starts, writes that answer to models/kornerwatch_CONDITION.params.json, fits the library from it as CI does and copies it to the committed models/kornerwatch_CONDITION.lib | by hand |
| forms | fits both model forms at tt and rewrites cells/forms.toml | by hand, when a cell with an internal stage is added or the model changes |
| study | characterises every cell on uniform training grids of 5, 6, 8 and 9 slews and rewrites reports/training_study_tt.md (about an hour of CPU time); the record of the base grid's choice | by hand |
| step-study | a near-step input at loads up to 32 times the heaviest training load for each state-edge of cells/step_study.toml (reports/step_study_CONDITION.md) | by hand, after `make characterise` and `make watch-reference` |
| cost | times a point of every cell and rewrites reports/point_cost.md | by hand |
| baseline | rewrites the ten baselines of baseline/ | by hand, output committed with its diff |
| tolerances | rewrites baseline/tolerances.toml and reports/convergence.md from the convergence runs | by hand, output committed with its diff |

## 3 The library

The library holds the seven cells of the catalogue at tt, 25 C, 1.80 V, each characterised on the netlist that `make extract` takes from its layout. Arcs without `when` are written as the slowest of their states, and the arcs of mux2i_1, xnor2_1 and fa_1 are written per state with `when` and `sdf_cond`. A state-edge whose model misses is left out of the library and listed with its measured error in cells/left_out.toml and signoff/pending. Each state-edge trains on its own grid, committed in cells/grids/tt.toml by `make refine`, and none of the 108 state-edges is left out today (doc/datasheet.md, sections 2 and 4.1).

The extraction depends on the kit's GDS, Magic's tech file and Magic's version alone, so a catalogue edit or a fault's copy never extracts again. The catalogue's `netlist` key selects what every bench simulates: `extracted` (the default), `kit` for the kit's SPICE netlist, or a path from the repository's root. The Liberty stage refuses keys that name other files than the `netlist` line of signoff/kornerwatch.toml, so that signoff simulates the netlists that were characterised.

## 4 Watcher and planted faults

The watcher characterises the state-edges of baseline/watch.toml at tt and at the nine variants of cells/conditions.toml in build/watch, one of which, plain, simulates the kit's SPICE netlists. Each variant is gated against its own baseline, and reports/drift.md sets every variant against tt. Four planted faults test it. Each is a `[[fault]]` of signoff/kornerwatch.toml whose patch in tests/cases/faults/ signoff applies to a copy of the project, and `make drift-reference` must then fail with the drift row that the entry names (doc/datasheet.md, section 9.6).

## 5 Tools and packages

The tools below must be on the PATH. They are not Debian packages and are not installed by `make`.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the FET models of the kit's libs.tech/combined/sky130.lib.spice |
| magic | extracts the cells from the kit's GDS (extract/extract.tcl) with the kit's sky130A.magicrc |
| netgen | compares each extraction with the kit's netlist (extract/compare.sh) with the kit's sky130A_setup.tcl |
| signoff | the project's sign-off of the written Liberty, configured in signoff/kornerwatch.toml |
| yosys | maps and proves the adder (synth/), and reads the Liberty inside signoff's checks |
| sta (OpenSTA) | times the adder and the chain and writes and reads their SDF (sta/), and reads the Liberty inside signoff's checks |

The process kit is read from $PDK_ROOT/sky130A ($PDK_ROOT defaults to /opt/pdk). The Debian packages are build-essential, cmake, ninja-build, ccache, git, rsync, libeigen3-dev, libgtest-dev, libtomlplusplus-dev, nlohmann-json3-dev, libcli11-dev and libssl-dev (OpenSSL gives the SHA-256 of the cache keys). Every one is served by Debian 13.

ccache keeps its cache in build/ccache, keyed relative to the checkout, so a copy of the project with its build recompiles only the unity batch (CMake's UNITY_BUILD, eight of the program's sources a batch) that holds a file it changed. The build runs under Ninja. ccache also hashes the locale variables, so every build that the Makefile starts runs under C.UTF-8 whatever the caller's environment.

## 6 Continuous integration

.ci/run installs the packages, runs `make check` (which includes the watcher at all ten conditions), runs `signoff run signoff/kornerwatch.toml` whole, runs `make kit-tables`, prints signoff/pending and fails when any step fails. It keeps to the repository and passes with an empty HOME. Each line of the three steps is printed after the seconds since CI started, from which reports/ci_cost.md takes the time of each phase.
