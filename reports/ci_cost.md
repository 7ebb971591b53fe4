# Cost of continuous integration on two cores

## 1 Runs

Both runs are `.ci/run` on a clean clone of the repository with a copy of shared/ beside it, under `HOME=$(mktemp -d) LANG=C.UTF-8 taskset -c 0,1`, on one machine on 2026-12-21, one after the other with nothing else running. The run before is commit 4119c5d, whose log was stamped line by line with the seconds since the start by a pipe outside the repository. The run after is commit c91ac09, whose .ci/run stamps its own lines. Machines of this kind differ by up to half, and builds of the same tree on this machine differed by 17 percent within half an hour, so only the ratio of two runs on one machine means anything.

## 2 Phases

Each phase runs from the first line of its first command to the first line of the next phase, as listed below.

| Phase | Starts at the line |
|---|---|
| build | the start of CI, less the extraction (magic to the last `compare`) |
| unit tests and cases | `build/cmake/unit_tests --gtest_brief=1` |
| library ngspice | `kornerwatch catalogue` |
| watch reference | `kornerwatch bench --watch --condition tt` |
| library fits | `kornerwatch fit --condition tt` of the seven cells |
| proofs | `kornerwatch liberty` |
| watcher variants | `kornerwatch bench --watch --condition ss` |
| signoff | `signoff 1.6c: kornerwatch` |
| kit tables and the pending list | the `cmake` line after the verdict |

The seconds of each phase in the two runs are given below.

| Phase | Before (s) | After (s) | After over before |
|---|---:|---:|---:|
| build (program and unit tests) | 442 | 280 | 0.63 |
| extraction | 10 | 11 | |
| unit tests and cases | 100 | 107 | |
| library ngspice, 6,624 points in 26 decks | 816 | 797 | 0.98 |
| watch reference, 80 points in 7 decks and 18 fits | 102 | 73 | 0.72 |
| library fits, 108 state-edges | 241 | 1 | |
| proofs | 30 | 24 | |
| watcher variants, 6,588 points in 56 decks and their fits | 1,117 | 881 | 0.79 |
| signoff, of which the planted faults | 387 (369) | 486 (467) | 1.26 |
| kit tables and the pending list | 2 | 1 | |
| total | 3,247 | 2,661 | 0.82 |

The total is 0.82 of the run before, short of the 0.7 asked, and the build is 0.63 of it, short of 0.5 (signoff/pending, miss:budget:ci-cost). The run after stays within the 45 minutes of the Release 4 budget.

## 3 The cuts

The build compiles the program's sources in unity batches of eight and the unit tests' in batches of eighteen, under Ninja, in one call for both targets. Side by side on two cores each, with three other builds on the other cores, the program and the unit tests took 451 to 480 s before and 240 to 249 s in two batches a target, 289 s in batches of six, and, a source a unit, 399 s with a precompiled header of the standard library, nlohmann-json and toml++ against 414 s without. Most of a unit-test batch is code generation of the tests themselves (73 percent of one batch's compile), which neither a precompiled header nor a larger batch removes. The committed batches gave three test batches, one of a single file, and Ninja started the program's batches first, so the test batches ran last.

The library fits start from the committed answer of the fixed list (models/kornerwatch_tt.params.json), so the 108 fits take 1 s instead of 241 s. The watcher's reference keeps the fixed list, and with it the faults' copies, which each fit it again.

Each deck loads its section of sky130.lib.spice only up to the FET models. inv_1's charge deck ran in 0.5 s instead of 7.3 s, and every result line of the 89 decks of a CI run is the same as before. The library's decks gained less than 26 such loads would give on two cores, some 90 s (816 to 797 s), and the variants' 56 decks 258 s (952 to 694 s). The same build of one tree took 258 s and 303 s on this machine within half an hour, so a phase's figure carries that spread.

Signoff's faults took 98 s longer, because a fault's copy recompiles the unity batch of the source that its patch changes (eight sources instead of one).
