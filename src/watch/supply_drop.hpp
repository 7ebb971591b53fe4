// ----------------------------------------------------------------------
// supply_drop.hpp    Delay increase under a 10 percent supply drop
// ----------------------------------------------------------------------
#pragma once

#include <cmath>
#include <string>
#include <utility>
#include <vector>

#include "fit/model.hpp"
#include "watch/watch_list.hpp"

namespace kw {

constexpr const char *dropped_condition     = "vdd_1v62";
constexpr double      drop_agreement        = 0.03;   // direct and model increase, as shares
constexpr double      handbook_least_share  = 0.15;   // STA cheatsheet, Dynamic IR Drop Impact on Timing
constexpr double      handbook_most_share   = 0.25;

struct SupplyDrop {
    WatchedEdge edge;
    double direct_reference_ps = 0;    // tt at the fixed point
    double direct_dropped_ps = 0;      // vdd_1v62 at the fixed point
    double direct_increase = 0;        // as a share
    double model_increase = 0;
    double least = 0;                  // of the model over the training grid
    double median = 0;
    double largest = 0;
    int grid_points = 0;               // training points used
    int set_aside = 0;                 // training points whose reference delay is below the bound's floor

    bool agrees() const { return std::fabs(direct_increase - model_increase) <= drop_agreement; }
};

// Increase of one state-edge from the direct runs at its fixed point and from the two models there
// and over the grid (slew, load). Grid points whose reference delay lies below the bound's floor
// of 2 ps are set aside, because a share of a delay near zero tells nothing. Throws when the two
// direct runs are not at the same slew and load, a direct delay is not positive, or no grid point is left.
SupplyDrop supply_drop(const WatchedEdge &edge, const EdgeModel &reference, const EdgeModel &dropped,
                       const Point &direct_reference, const Point &direct_dropped,
                       const std::vector<std::pair<double, double>> &grid);

// reports/supply_drop.md; the model and direct increases must agree, the handbook's range is a comparison only
std::string supply_drop_report(const std::vector<SupplyDrop> &rows, const std::string &command);

}  // namespace kw
