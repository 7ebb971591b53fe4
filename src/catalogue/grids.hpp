// ----------------------------------------------------------------------
// grids.hpp    Committed training grid of every state-edge at a condition
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/review_points.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// The base grid, from which make refine starts at every condition: 6 slews by 5 loads, geometric
// over the kit's index range of the cell, both ends included (datasheet section 4).
constexpr int base_slews = 6;
constexpr int base_loads = 5;

// slews or loads geometric over [low, high], both ends included; throws unless 0 < low < high
// and count >= 2
std::vector<double> geometric_grid(double low, double high, int count);

// training slews (table slews, ps) and loads (fF) of one state-edge, each strictly increasing
struct EdgeGrid {
    std::vector<double> slews_ps;
    std::vector<double> loads_ff;
};

// the base grid over a cell's range, or a uniform grid of another slew count (a study's)
EdgeGrid base_grid(const Grid &range_ps_ff, int slews = base_slews);

// geometric midpoints of every cell of the grid, slew by slew and load by load
std::vector<std::pair<double, double>> grid_midpoints(const EdgeGrid &grid);

// one row of a grid file; inserted counts the lines that make refine added to each axis
struct GridRow {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall
    EdgeGrid grid;
    int inserted_slews = 0;
    int inserted_loads = 0;

    std::string name() const { return cell + " " + arc + " output " + output_edge; }
};

struct GridFile {
    std::string path;
    std::vector<GridRow> rows;

    // The row of a state-edge; throws naming the file and the state-edge when the file has none.
    const GridRow &row_of(const std::string &cell, const std::string &arc, bool output_rise) const;
    const EdgeGrid &of(const std::string &cell, const std::string &arc, bool output_rise) const {
        return row_of(cell, arc, output_rise).grid;
    }
};

// cells/grids/CONDITION.toml
std::string grids_path(const std::string &folder, const std::string &condition);

// Throws naming the file, and the row (counted from 1) where there is one, when the file is
// missing or garbled; on an unknown key, a missing or wrongly typed value, a state-edge that is not
// in the catalogue or is given twice; on an axis with fewer than two lines, a line that is not a
// finite positive number, lies outside the cell's range (ends included) or does not rise above the
// line before it (unsorted or repeated); on inserted counts below zero or above the lines an axis
// has past its two ends; and on two states of an arc without when whose grids differ, because
// the written table of such an arc is judged at points that every state shares.
GridFile read_grids(const std::string &path, const std::vector<CellSpec> &catalogue, const CellRange &range);

// the base grid for every state-edge of the cells, as from a file (path names the origin)
GridFile base_grids(const std::vector<CellSpec> &cells, const CellRange &range, int slews, const std::string &path);

// text of a grid file, headed by the command that wrote it and its commit; every number is
// written so that it reads back as the same double
std::string grids_text(const std::vector<GridRow> &rows, const std::string &command, const std::string &about);

// a number written in the fewest digits that read back as the same double
std::string exact_number(double value);

// DR4: a line of a watched state-edge keeps at least this share from a watched fixed slew or load
constexpr double fixed_clearance = 0.02;

// whether value lies within fixed_clearance (as a ratio, either side) of any of the fixed values
bool near_fixed(double value, const std::vector<double> &fixed);

}  // namespace kw
