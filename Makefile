# ----------------------------------------------------------------------
# Makefile    Build, characterisation, Liberty and proofs
# ----------------------------------------------------------------------
CONDITION ?= tt
CELLS     ?= inv_1 nand3_2 buf_8 a221oi_1 mux2i_1 xnor2_1 fa_1
ALL_CELLS := inv_1 nand3_2 a221oi_1 mux2i_1 xnor2_1 fa_1 buf_8
ALL_CELL_ARGS := $(foreach cell,$(ALL_CELLS),--cell $(cell))
JOBS      ?= 0

BUILD     := build
CMAKE_DIR := $(BUILD)/cmake
KW        := $(CMAKE_DIR)/kornerwatch
UNIT      := $(CMAKE_DIR)/unit_tests
CELL_ARGS := --condition $(CONDITION) $(foreach cell,$(CELLS),--cell $(cell))
LIBRARY   := $(BUILD)/lib/kornerwatch_$(CONDITION).lib
ADDER     := adder4_$(CONDITION)

PACKAGES  := build-essential cmake ninja-build ccache git rsync libeigen3-dev libgtest-dev libtomlplusplus-dev \
             nlohmann-json3-dev libcli11-dev libssl-dev

# ccache keys its entries by paths relative to this checkout and keeps them under build/, so that
# a copy of the project in another folder, with its build, recompiles only the files it changed
export CCACHE_BASEDIR   := $(CURDIR)
export CCACHE_DIR       := $(CURDIR)/$(BUILD)/ccache
export CCACHE_NOHASHDIR := true

# ccache hashes LANG, LC_ALL, LC_CTYPE and LC_MESSAGES, so every build runs under this one locale.
# Otherwise a caller with no locale and signoff's fault copies, whose Python sets LC_CTYPE, key
# every object apart and each copy compiles the whole program again.
BUILD_ENV := env LANG=C.UTF-8 LC_ALL=C.UTF-8 LC_CTYPE=C.UTF-8 LC_MESSAGES=C.UTF-8

.PHONY: all check packages configured program programs unit extract measured refine characterise forms library proofs unseen effort adder chain kit-tables cost \
        catalogue sample study step-study watch-reference drift-reference watch-variants watch baseline tolerances

all: drift-reference proofs watch

# the reference drift runs straight after the watched fits, before any Liberty is written
check: unit drift-reference proofs watch

# ======================================================================
# packages and program
# ======================================================================

packages:
	@missing=$$(for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing:" $$missing; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	fi

# A build folder copied from another checkout still names that checkout's sources, and one made
# by another generator cannot be reused, so either is configured afresh. Ninja compiles the unit
# tests beside the program's batches in one call, where make's generator would wait for the
# library first.
configured: packages
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	   { ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt || \
	     ! grep -qx "CMAKE_GENERATOR:INTERNAL=Ninja" $(CMAKE_DIR)/CMakeCache.txt; }; then \
	  echo "$(CMAKE_DIR) was configured for another checkout or generator; starting afresh"; rm -rf $(CMAKE_DIR); \
	fi
	$(BUILD_ENV) cmake -G Ninja -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null

program: configured
	$(BUILD_ENV) cmake --build $(CMAKE_DIR) -j $$(nproc) --target kornerwatch

# The unit tests are built by the unit target alone, because their sources hold the checkout's
# path and so miss the cache in a copy; the program is built in the same call.
programs: configured
	$(BUILD_ENV) cmake --build $(CMAKE_DIR) -j $$(nproc) --target kornerwatch unit_tests

# the command-line cases bench cells, whose charge loads come from the extraction
unit: programs extract
	$(UNIT) --gtest_brief=1
	tests/cases/cli/bad_input.sh $(KW)
	tests/cases/extract/cases.sh $(KW)
	tests/cases/ccache/locale.sh

# ======================================================================
# extraction
# ======================================================================

# Every cell of the catalogue is extracted from the kit's GDS in one Magic session, written in a
# fixed order and compared with the kit's netlist by netgen. The files depend on the GDS, the tech
# file and Magic's version alone, so that a catalogue edit or a fault's copy never extracts again.
# The kit's sky130A.magicrc reads PDK_ROOT and looks under HOME without it, so the default root
# is exported to every tool that make starts.
export PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
KIT_ROOT    := $(PDK_ROOT)/sky130A
KIT_GDS     := $(KIT_ROOT)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
MAGIC_TECH  := $(KIT_ROOT)/libs.tech/magic/sky130A.tech
MAGIC_RC    := $(KIT_ROOT)/libs.tech/magic/sky130A.magicrc
EXTRACTED   := $(BUILD)/extracted
FULL_NAMES      := $(foreach cell,$(ALL_CELLS),sky130_fd_sc_hd__$(cell))
EXTRACTIONS     := $(foreach name,$(FULL_NAMES),$(EXTRACTED)/$(name).spice)

extract: $(EXTRACTIONS)

# rewritten only when the version changes, so that its time stamp stands for the version
$(EXTRACTED)/magic.version: FORCE
	@mkdir -p $(EXTRACTED)
	@magic --version > $@.new || { echo "make extract: magic is not on PATH" >&2; rm -f $@.new; exit 1; }
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# a failed step leaves no extraction behind, so that the next make starts again
$(EXTRACTIONS) &: $(KIT_GDS) $(MAGIC_TECH) $(EXTRACTED)/magic.version | program
	@rm -rf $(EXTRACTED)/magic $(EXTRACTED)/netgen $(EXTRACTIONS)
	@set -e; trap 'status=$$?; [ $$status = 0 ] || rm -f $(EXTRACTIONS)' EXIT; \
	echo "magic: extracting $(words $(FULL_NAMES)) cells from $(KIT_GDS)"; \
	EXTRACT_GDS=$(KIT_GDS) EXTRACT_CELLS="$(FULL_NAMES)" EXTRACT_FOLDER=$(EXTRACTED)/magic \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) extract/extract.tcl > $(EXTRACTED)/magic.log 2>&1 || \
	  { grep "^extract:" $(EXTRACTED)/magic.log >&2 || tail -n 5 $(EXTRACTED)/magic.log >&2; exit 1; }; \
	$(KW) extract $(ALL_CELL_ARGS); \
	for name in $(FULL_NAMES); do extract/compare.sh $(EXTRACTED)/$$name.spice $$name $(EXTRACTED)/netgen/$$name.txt; done; \
	$(KW) compare $(ALL_CELL_ARGS)

FORCE:

# ======================================================================
# characterisation
# ======================================================================

catalogue: program
	$(KW) catalogue

measured: program extract
	$(KW) catalogue
	$(KW) bench $(CELL_ARGS)
	$(KW) run $(CELL_ARGS) -j $(JOBS)
	$(KW) measure $(CELL_ARGS)

# Every fit at tt starts each state-edge from the committed answer of the tt library, which make
# sample writes beside it, and takes the fixed list of starts where that leaves a training point
# outside the bound or the file has no start of the state-edge's form. COLD=1 fits from the fixed
# list alone, by hand.
WARM_FILE  := models/kornerwatch_tt.params.json
fit_start   = $(if $(COLD),--cold,$(if $(filter tt,$(1)),--warm $(WARM_FILE)))

characterise: measured
	$(KW) fit $(CELL_ARGS) -j $(JOBS) $(call fit_start,$(CONDITION))

# Training grid of every state-edge at CONDITION, refined where its model misses at a midpoint or
# at a review point listed by hand (datasheet section 4.1), into the committed
# cells/grids/CONDITION.toml, with its review points in cells/review_points.toml and
# reports/refine_CONDITION.md; run by hand, never by CI
refine: program extract
	$(KW) refine --condition $(CONDITION) $(ALL_CELL_ARGS) -j $(JOBS)

# model form of every state-edge with an internal stage, chosen at tt into the committed
# cells/forms.toml, which every condition's fit reads
forms: measured
	$(KW) forms $(CELL_ARGS) -j $(JOBS)

library: characterise
	$(KW) liberty $(CELL_ARGS)
	$(KW) head --condition $(CONDITION)
	{ cat $(BUILD)/lib/$(CONDITION)/head.lib; \
	  for cell in $(CELLS); do cat $(BUILD)/lib/$(CONDITION)/$$cell.lib; done; \
	  echo "}"; } > $(LIBRARY).partial
	mv $(LIBRARY).partial $(LIBRARY)

# Committed sample of the merged library, which signoff compares with every fresh build, and
# beside it the answer of the fixed list of starts, which every fit at tt starts from. The sample
# is fitted from that answer, as CI fits, so that CI writes the same library bit for bit.
sample: measured
	$(KW) fit $(CELL_ARGS) -j $(JOBS) --cold
	$(KW) warm-file $(CELL_ARGS) --out models/kornerwatch_$(CONDITION).params.json
	$(MAKE) --no-print-directory library
	cp $(LIBRARY) models/kornerwatch_$(CONDITION).lib

# ======================================================================
# proofs
# ======================================================================

proofs: unseen effort adder chain

unseen: library
	$(KW) unseen $(CELL_ARGS)

effort: library
	$(KW) effort $(CELL_ARGS)

# 4-bit adder mapped onto the library, proven against its RTL and timed with OpenSTA.
# TMPDIR is kept short because abc inside Yosys hangs under a long one.
adder: library
	mkdir -p $(BUILD)/synth $(BUILD)/sta
	export TMPDIR=/tmp RTL=tests/cases/adder4.v TOP=adder4 LIBERTY=$(LIBRARY) FA_CELLS=4 \
	  NETLIST=$(BUILD)/synth/$(ADDER).v; \
	yosys -q -l $(BUILD)/synth/$(ADDER).map.log -c synth/map_adder.tcl && \
	yosys -q -l $(BUILD)/synth/$(ADDER).proof.log -c synth/prove_adder.tcl
	LIBERTY=$(LIBRARY) NETLIST=$(BUILD)/synth/$(ADDER).v TOP=adder4 SDF=$(BUILD)/sta/$(ADDER).sdf \
	  PATH_REPORT=$(BUILD)/sta/$(ADDER).path PATH_REPORT_SDF=$(BUILD)/sta/$(ADDER).sdf.path \
	  CARRY_REPORT=$(BUILD)/sta/$(ADDER).carry.path CARRY_REPORT_SDF=$(BUILD)/sta/$(ADDER).carry.sdf.path \
	  sta/run.sh $(BUILD)/sta/$(ADDER).log sta/adder.tcl
	$(KW) path --condition $(CONDITION) --path $(BUILD)/sta/$(ADDER).path \
	  --sdf-path $(BUILD)/sta/$(ADDER).sdf.path --carry-path $(BUILD)/sta/$(ADDER).carry.path \
	  --carry-sdf-path $(BUILD)/sta/$(ADDER).carry.sdf.path --netlist $(BUILD)/synth/$(ADDER).v
	tests/cases/synth/cases.sh $(LIBRARY)

# fanout-of-four chain through every cell, timed by OpenSTA and run in ngspice; the input
# transition is a slew of the kit's grid
CHAIN            := fo4_$(CONDITION)
CHAIN_NETLIST    := tests/cases/fo4/chain.v
CHAIN_TRANSITION := 0.0531329

chain: library
	mkdir -p $(BUILD)/sta
	LIBERTY=$(LIBRARY) NETLIST=$(CHAIN_NETLIST) TOP=fo4_chain SDF=$(BUILD)/sta/$(CHAIN).sdf \
	  PATHS=$(BUILD)/sta/$(CHAIN) INPUT_TRANSITION=$(CHAIN_TRANSITION) \
	  sta/run.sh $(BUILD)/sta/$(CHAIN).log sta/chain.tcl
	$(KW) chain --condition $(CONDITION) --netlist $(CHAIN_NETLIST) --paths $(BUILD)/sta/$(CHAIN)

# models against ngspice and the kit's tables, with histograms; signoff's kit median is read
# from its report.json, so this follows make check and a signoff run, whose files it reads
kit-tables: program
	$(KW) kit-tables $(CELL_ARGS) --signoff $(BUILD)/signoff/kornerwatch/report.json

# every cell characterised again on training grids of each slew count of STUDY_SLEWS, each in
# its own build folder, and the studied state-edges fitted there with every knee; run by hand,
# its report reports/training_study_tt.md is committed
STUDY_SLEWS ?= 5 6 8 9
STUDY_DIR   := $(BUILD)/study

study: program extract
	for slews in $(STUDY_SLEWS); do \
	  folder=$(STUDY_DIR)/s$$slews; \
	  $(KW) catalogue --build $$folder > /dev/null && \
	  $(KW) bench --build $$folder --condition $(CONDITION) $(ALL_CELL_ARGS) --slews $$slews && \
	  $(KW) run --build $$folder --condition $(CONDITION) $(ALL_CELL_ARGS) -j $(JOBS) && \
	  $(KW) measure --build $$folder --condition $(CONDITION) $(ALL_CELL_ARGS) || exit 1; \
	done
	$(KW) study --condition $(CONDITION) --study $(STUDY_DIR) $(foreach slews,$(STUDY_SLEWS),--slews $(slews)) -j $(JOBS)

# time of a point at the corners of each cell's grid, written to reports/point_cost.md
cost: program extract
	$(KW) cost --condition $(CONDITION) --points 8 $(foreach cell,$(ALL_CELLS),--cell $(cell))

# near-step input from a quarter of the heaviest training load to 32 times it, for every state-edge
# listed in cells/step_study.toml, written to reports/step_study_CONDITION.md; run by hand after
# make characterise and make watch-reference, whose params it reads
step-study: program extract
	$(KW) step-study --condition $(CONDITION) -j $(JOBS)

# ======================================================================
# watcher
# ======================================================================

# The watched states of every cell run in their own build folder at each condition, and the
# conditions of one model section and netlist share their decks, so plain runs in decks of its
# own. A variant's fit starts from the reference fit, and the reference and the simulated
# convergence runs fit from the fixed list of starts. A reference started from the committed answer
# of the library moved mux2i_1's p at ss by 15 percent and put 57 variant rows outside their
# tolerance (signoff/pending, miss:warm:watch-reference).
WATCH        := $(BUILD)/watch
WATCH_CELLS  := inv_1 nand3_2 a221oi_1 mux2i_1 xnor2_1 fa_1 buf_8
REFERENCE    := tt
VARIANTS     := ss ff vdd_1v62 vdd_1v95 temp_m40 temp_125 reltol_1e-3 gear plain
CONVERGENCE  := tt_reltol_1e-5 tt_step_half
WATCH_ARGS   := --build $(WATCH) $(foreach cell,$(WATCH_CELLS),--cell $(cell))
condition_args = --condition $(firstword $(1)) $(foreach condition,$(wordlist 2,99,$(1)),--and-condition $(condition))

define watch_runs
	$(KW) bench --watch $(call condition_args,$(1)) $(WATCH_ARGS) $(3)
	$(KW) run $(call condition_args,$(1)) $(WATCH_ARGS) -j $(JOBS)
	for condition in $(1); do \
	  $(KW) measure --condition $$condition $(WATCH_ARGS) > /dev/null && \
	  $(KW) fit --condition $$condition $(WATCH_ARGS) -j $(JOBS) $(2) || exit 1; \
	done
endef

# The reference takes the training points and charges of the watched states from the library's
# own run at tt, which make measured leaves in $(BUILD)/points, and simulates the fixed points and
# the step bench alone.
watch-reference: measured
	$(call watch_runs,$(REFERENCE),--cold,--library $(BUILD))

# the watched values at tt against baseline/tt.json; any row outside fails
drift-reference: watch-reference
	$(KW) drift --build $(WATCH) --reference

watch-variants: watch-reference
	$(call watch_runs,$(VARIANTS),--start $(WATCH)/params/$(REFERENCE))

# Second readings and the supply drop at every condition, each variant against its own baseline
# (each gates), and every variant against tt in reports/drift.md. Every check runs before the
# target fails, so that one miss does not hide another.
watch: drift-reference watch-variants
	status=0; \
	$(KW) readings --build $(WATCH) || status=1; \
	$(KW) supply-drop --build $(WATCH) || status=1; \
	for condition in $(VARIANTS); do $(KW) drift --build $(WATCH) --condition $$condition || status=1; done; \
	$(KW) drift-table --build $(WATCH) || status=1; \
	exit $$status

# baseline/CONDITION.json for the reference and every variant; run by hand, never by CI
baseline: watch-variants
	for condition in $(REFERENCE) $(VARIANTS); do \
	  $(KW) baseline --build $(WATCH) --condition $$condition || exit 1; \
	done

# baseline/tolerances.toml and reports/convergence.md from the convergence runs; run by hand.
# The third run simulates nothing: it fits the tt points again from the tt answer with every
# parameter moved by 1 percent, into $(WATCH)/params/$(REFERENCE)_start_moved.
tolerances: watch-reference
	$(call watch_runs,$(CONVERGENCE),)
	$(KW) fit --condition $(REFERENCE) $(WATCH_ARGS) -j $(JOBS) --start $(WATCH)/params/$(REFERENCE) --moved-start
	$(KW) tolerances --build $(WATCH)
