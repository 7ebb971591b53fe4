// ----------------------------------------------------------------------
// refine.hpp    Training grids refined where each state-edge's model misses
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/grids.hpp"
#include "catalogue/review_points.hpp"
#include "common/settings.hpp"

namespace kw {

// architecture section 4: a judged point whose model error in delay or slew exceeds this share of
// the bound inserts lines through the intervals that hold it; an axis holds at most
// refine_axis_lines inserted lines, and the refinement stops after refine_rounds rounds
constexpr double refine_share      = 0.8;
constexpr int    refine_axis_lines = 3;
constexpr int    refine_rounds     = 2;

// the larger error ratio (delay or slew, over the bound) of a model at one judged point: a midpoint
// of its grid, or a review point of its condition listed by hand in the review points file
struct PointError {
    double slew_ps = 0;
    double load_ff = 0;
    double ratio = 0;
    bool review = false;
};

// a line that a round inserts, with the judged point that asked for it (the worst of its interval)
struct GridLine {
    bool slew_axis = true;
    double value = 0;
    PointError cause;
};

struct Insertion {
    std::vector<GridLine> lines;            // slew lines first, then load lines, each ascending
    std::vector<std::string> refused;       // lines asked for and not inserted, with the reason
};

// The lines that round (1 or 2) inserts into a grid from the errors at its judged points. A point
// above refine_share asks for the geometric middle of its slew interval and of its load interval;
// a review point that lies on a line of one axis asks only on the other. Two points in one
// interval ask for one line. Where an axis has fewer free lines than asked for, the intervals of
// the worst points win (then the lower interval), so the answer never depends on the order of the
// errors. A line within fixed_clearance of one of the fixed values of its axis (the watched fixed
// point of a watched state-edge, DR4) is refused and takes no place. Throws on a round outside 1
// to refine_rounds, an error that is not finite or below zero, a midpoint that is not a midpoint of
// the grid, and a review point outside the grid or on one of its training points.
Insertion plan_insertion(const GridRow &row, const std::vector<PointError> &errors, int round,
                         const std::vector<double> &fixed_slews, const std::vector<double> &fixed_loads);

// the row with the insertion's lines in place and counted
GridRow apply_insertion(GridRow row, const Insertion &insertion);

// The review points that the refinement at a condition judges for the state-edges of one grid (a
// cell's arcs, by Arc::id(), on one output edge): the rows listed by hand for that condition or for
// every condition, in file order. Rows that make refine wrote itself are never judged.
std::vector<ReviewPoint> judged_review_points(const std::vector<ReviewPoint> &rows, const std::string &condition,
                                              const std::string &cell, const std::vector<std::string> &arcs,
                                              const std::string &output_edge);

// The review points file with the refinement's section of a condition replaced by these points (the
// condition and found = refine written on each), after the head line; a file without the section
// gains it at its end. Throws naming the file when the section has a start and no end, or an end
// and no start.
std::string with_refined_points(const std::string &text, const std::string &condition,
                                const std::vector<ReviewPoint> &points, const std::string &head, const std::string &path);

// the watched fixed point of a cell's watched arcs, which no inserted line may come near (DR4)
struct FixedLines {
    std::string cell;
    std::vector<std::string> arcs;          // Arc::id()
    std::vector<double> slews_ps;
    std::vector<double> loads_ff;
};

// make refine: the base grid of every state-edge of the settings' cells, the midpoints and the
// listed review points run and judged, lines inserted and run, two rounds; writes
// cells/grids/CONDITION.toml, the refinement's review points of the condition in
// cells/review_points.toml and reports/refine_CONDITION.md.
int run_refine(const Settings &settings, const std::vector<FixedLines> &fixed);

}  // namespace kw
