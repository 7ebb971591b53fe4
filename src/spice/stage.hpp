// ----------------------------------------------------------------------
// stage.hpp    Set-up shared by the bench stages
// ----------------------------------------------------------------------
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/settings.hpp"
#include "kit/kitlib.hpp"
#include "spice/bench.hpp"
#include "spice/runner.hpp"

namespace kw {

struct BenchSetup {
    Kit kit;
    std::vector<CellSpec> catalogue;
    Condition condition;
    std::shared_ptr<LibGroup> library;
    LibHeader header;
};

// the kit, the catalogue, the settings' condition and the kit's tt Liberty with its header
BenchSetup bench_setup(const Settings &settings);

// index range of a cell in the kit's Liberty, in ps and fF
Grid kit_grid(const BenchSetup &setup, const CellSpec &cell);

// Deck inputs of a cell at a condition. The cell under test and the charge bench's inv_1 loads
// both take the condition's netlist, which is the catalogue's unless the condition names its own.
DeckInputs deck_inputs(const BenchSetup &setup, const Settings &settings, const CellSpec &cell,
                       const Condition &condition, const Grid &grid);

// parts of a cell's delay deck: it is split only where every part keeps ten library loads of work
int deck_parts(const CellSpec &cell, size_t points);

// Decks and plan.json of a cell's delay points in its deck folder under the settings' build
// folder, with the charge benches when asked; returns the number of delay decks.
int write_cell_bench(const BenchSetup &setup, const Settings &settings, const CellSpec &cell,
                     const std::vector<BenchPoint> &points, bool with_charges);

// the committed grid file of a condition (settings.grids), read against the kit's ranges
GridFile committed_grids(const BenchSetup &setup, const Settings &settings, const std::string &condition);

// Options of the runner's pool from the settings: workers, run command, run folders under the
// build folder and the shared cache. The init file is written where every run folder takes it,
// under the name ngspice looks for.
RunOptions pool_options(const Settings &settings);

}  // namespace kw
