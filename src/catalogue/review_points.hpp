// ----------------------------------------------------------------------
// review_points.hpp    Committed review points of state-edges
// ----------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "kit/kitlib.hpp"

namespace kw {

// one point of a state-edge found outside the bound by a draw with new seeds; it is run and
// judged with the unseen points and never passed to the fit
struct ReviewPoint {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall
    double slew_ps = 0;         // table slew
    double load_ff = 0;
    std::string note;           // where the point came from

    bool output_rise() const { return output_edge == "rise"; }
    std::string name() const;   // e.g. "fa_1 CIN-SUM-A=1,B=1 output rise at 904.35 ps, 0.8188 fF"
};

// index range of a cell's kit grid in ps and fF (both ends are used)
using CellRange = std::function<Grid(const CellSpec &cell)>;

// Throws naming the file and the row (counted from 1) when the file is missing or garbled, or
// on an unknown key, a missing or wrongly typed value, a state-edge that is not in the
// catalogue, a slew or load that is not a finite positive number or lies outside the cell's
// range (ends included), an empty note, or a point that another row of its state-edge gives.
std::vector<ReviewPoint> read_review_points(const std::string &path, const std::vector<CellSpec> &catalogue,
                                            const CellRange &range);

// the rows of one cell, in file order
std::vector<ReviewPoint> review_points_of(const std::vector<ReviewPoint> &points, const std::string &cell);

}  // namespace kw
