# ----------------------------------------------------------------------
# Makefile    Build, characterisation, Liberty and proofs
# ----------------------------------------------------------------------
CONDITION ?= tt
CELLS     ?= inv_1 nand3_2 buf_8 a221oi_1 mux2i_1 xnor2_1 fa_1
JOBS      ?= 0

BUILD     := build
CMAKE_DIR := $(BUILD)/cmake
KW        := $(CMAKE_DIR)/kornerwatch
UNIT      := $(CMAKE_DIR)/unit_tests
CELL_ARGS := --condition $(CONDITION) $(foreach cell,$(CELLS),--cell $(cell))
LIBRARY   := $(BUILD)/lib/kornerwatch_$(CONDITION).lib

PACKAGES  := build-essential cmake git rsync libeigen3-dev libgtest-dev libtomlplusplus-dev \
             nlohmann-json3-dev libcli11-dev libssl-dev

.PHONY: all check packages program unit measured characterise forms library proofs unseen effort cost catalogue sample

all: proofs

check: unit proofs

# ======================================================================
# packages and program
# ======================================================================

packages:
	@missing=$$(for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	  echo "installing:" $$missing; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing; \
	fi

# A build folder copied from another checkout still names that checkout's sources, so it is
# configured afresh whenever its recorded source folder is not this one.
program: packages
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	   ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  echo "$(CMAKE_DIR) was configured for another checkout; starting afresh"; rm -rf $(CMAKE_DIR); \
	fi
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $$(nproc)

unit: program
	$(UNIT) --gtest_brief=1
	tests/cases/cli/bad_input.sh $(KW)

# ======================================================================
# characterisation
# ======================================================================

catalogue: program
	$(KW) catalogue

measured: program
	$(KW) catalogue
	$(KW) bench $(CELL_ARGS)
	$(KW) run $(CELL_ARGS) -j $(JOBS)
	$(KW) measure $(CELL_ARGS)

characterise: measured
	$(KW) fit $(CELL_ARGS) -j $(JOBS)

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

# committed sample of the merged library, which signoff compares with every fresh build
sample: library
	cp $(LIBRARY) models/kornerwatch_$(CONDITION).lib

# ======================================================================
# proofs
# ======================================================================

proofs: unseen effort

unseen: library
	$(KW) unseen $(CELL_ARGS)

effort: library
	$(KW) effort $(CELL_ARGS)

# time of a point at the corners of each cell's grid, written to reports/point_cost.md
cost: program
	$(KW) cost --condition $(CONDITION) --points 8 $(foreach cell,$(ALL_CELLS),--cell $(cell))

ALL_CELLS := inv_1 nand3_2 a221oi_1 mux2i_1 xnor2_1 fa_1 buf_8
