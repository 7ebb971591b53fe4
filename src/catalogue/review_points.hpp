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
    std::string condition;      // the only condition it is run at; empty: every condition
    std::string found;          // refine for a point that make refine ran and left off its final grid; else empty

    bool output_rise() const { return output_edge == "rise"; }
    std::string name() const;   // e.g. "fa_1 CIN-SUM-A=1,B=1 output rise at 904.35 ps, 0.8188 fF"
};

// index range of a cell's kit grid in ps and fF (both ends are used)
using CellRange = std::function<Grid(const CellSpec &cell)>;

// Throws naming the file and the row (counted from 1) when the file is missing or garbled, or
// on an unknown key, a missing or wrongly typed value, a state-edge that is not in the
// catalogue, a slew or load that is not a finite positive number or lies outside the cell's
// range (ends included), an empty note, a found other than refine, a point found by the
// refinement without its condition, or a point that another row of its state-edge gives at a
// condition that both run.
std::vector<ReviewPoint> read_review_points(const std::string &path, const std::vector<CellSpec> &catalogue,
                                            const CellRange &range);

// Throws naming the file and the point when a row names a condition that is not among known, so
// that a misspelt condition is never skipped as another condition's row.
void check_review_conditions(const std::vector<ReviewPoint> &points, const std::vector<std::string> &known,
                             const std::string &path);

// the rows run at a condition (its own and those of every condition), in file order
std::vector<ReviewPoint> review_points_at(const std::vector<ReviewPoint> &points, const std::string &condition);

// the rows of one cell, in file order
std::vector<ReviewPoint> review_points_of(const std::vector<ReviewPoint> &points, const std::string &cell);

}  // namespace kw
