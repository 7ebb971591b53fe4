// ----------------------------------------------------------------------
// watch_list.hpp    Watched arcs and their fixed points
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/grids.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// The fixed point of a cell is set by value and kept at every condition and in every later
// release; the second slew gives the secant k.
struct FixedPoint {
    double slew_ps = 0;
    double second_slew_ps = 0;
    double load_ff = 0;
};

struct WatchedCell {
    std::string cell;
    FixedPoint fixed;
};

// one watched state of an arc, both output edges
struct WatchedArc {
    std::string cell;
    std::string arc;            // Arc::id()
};

// one watched state-edge
struct WatchedEdge {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall

    std::string name() const { return cell + "/" + arc + "/" + output_edge; }
    bool operator<(const WatchedEdge &other) const { return name() < other.name(); }
    bool operator==(const WatchedEdge &other) const { return name() == other.name(); }
};

struct WatchList {
    std::string path;
    std::vector<WatchedCell> cells;
    std::vector<WatchedArc> arcs;

    const FixedPoint &fixed_of(const std::string &cell) const;   // throws naming the file
    std::vector<std::string> cell_names() const;                 // in file order
    std::vector<WatchedArc> arcs_of(const std::string &cell) const;
    std::vector<WatchedEdge> edges() const;                      // each arc, rise then fall
    std::vector<std::string> edge_names() const;                 // WatchedEdge::name() of edges()
};

constexpr double least_slew_span = 5.0;    // second fixed slew over the first, at least
constexpr double off_grid_ratio  = 1.1;    // fixed value against its nearest training value, at least

// One [[cell]] row a watched cell: name, arcs, slew_ps, second_slew_ps and load_ff. Throws naming
// the file and the row (counted from 1) when the file is missing or garbled, or on an unknown
// key, a missing or wrongly typed value, a cell or arc not in the catalogue, a cell without
// arcs, a repeated cell or arc, a value that is not a finite positive number, or a second slew
// below least_slew_span times the first.
WatchList read_watch_list(const std::string &path, const std::vector<CellSpec> &catalogue);

// Throws naming the cell unless both slews and the load lie inside the kit range (ends
// included) and at least off_grid_ratio from every value of the training grid of that slew count.
void check_fixed_point(const std::string &cell, const FixedPoint &fixed, const Grid &range_ps_ff, int slews);

// DR4: throws naming the grid file and the state-edge when a slew line of its committed grid lies
// within fixed_clearance of either fixed slew, or a load line within it of the fixed load.
void check_fixed_lines(const FixedPoint &fixed, const GridRow &row, const std::string &grid_path);

}  // namespace kw
