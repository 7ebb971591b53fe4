// ----------------------------------------------------------------------
// supply_drop.cpp    Delay increase under a 10 percent supply drop
// ----------------------------------------------------------------------
#include "watch/supply_drop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/report.hpp"

namespace kw {

namespace {

std::string percent(double share) { return formatted("%.1f", 100 * share); }

}  // namespace

SupplyDrop supply_drop(const WatchedEdge &edge, const EdgeModel &reference, const EdgeModel &dropped,
                       const Point &direct_reference, const Point &direct_dropped,
                       const std::vector<std::pair<double, double>> &grid) {
    if (direct_reference.slew_ps != direct_dropped.slew_ps || direct_reference.load_ff != direct_dropped.load_ff)
        throw Error(edge.name() + ": the two direct runs of the supply drop lie at different points");
    if (!(direct_reference.delay_ps > 0) || !(direct_dropped.delay_ps > 0))
        throw Error(edge.name() + ": a direct delay at the fixed point is not positive");

    SupplyDrop out;
    out.edge = edge;
    out.direct_reference_ps = direct_reference.delay_ps;
    out.direct_dropped_ps = direct_dropped.delay_ps;
    out.direct_increase = direct_dropped.delay_ps / direct_reference.delay_ps - 1;
    double slew = direct_reference.slew_ps, load = direct_reference.load_ff;
    out.model_increase = dropped.delay(slew, load) / reference.delay(slew, load) - 1;

    // model over the training grid
    std::vector<double> increases;
    for (auto [grid_slew, grid_load] : grid) {
        double before = reference.delay(grid_slew, grid_load);
        if (before < bound_ps(0)) {
            ++out.set_aside;
            continue;
        }
        increases.push_back(dropped.delay(grid_slew, grid_load) / before - 1);
    }
    if (increases.empty()) throw Error(edge.name() + ": no training point has a reference delay of 2 ps or more");
    std::sort(increases.begin(), increases.end());
    size_t n = increases.size();
    out.grid_points = int(n);
    out.least = increases.front();
    out.largest = increases.back();
    out.median = n % 2 ? increases[n / 2] : 0.5 * (increases[n / 2 - 1] + increases[n / 2]);
    return out;
}

std::string supply_drop_report(const std::vector<SupplyDrop> &rows, const std::string &command) {
    std::string text = report_head("Supply-drop study", command);
    text += "## 1 Method\n\nThe supply drops by 10 percent, from 1.80 V (tt) to 1.62 V (" + std::string(dropped_condition) +
            "), with the tt models, 25 C and the tt header and index grid. For every watched state-edge the delay "
            "increase at its cell's fixed point is taken from two direct ngspice runs, and the fitted models of both "
            "conditions give the increase at the same point beside it. The two must agree within " +
            formatted("%g", 100 * drop_agreement) + " percentage points. The models also give the least, median and "
            "largest increase over the training grid, leaving aside points whose tt delay lies below 2 ps. The Static "
            "Timing Analysis (STA) & Timing Closure Cheatsheet (section Dynamic IR Drop Impact on Timing) states "
            "that a 10 percent drop typically increases gate delay by " +
            formatted("%g", 100 * handbook_least_share) + " to " + formatted("%g", 100 * handbook_most_share) +
            " percent. That range is a comparison, not a pass mark.\n\n";

    text += "## 2 Results\n\nThe table below gives the increases in percent. Grid is the number of training points "
            "used, with those set aside in parentheses.\n\n";
    text += "| State-edge | tt (ps) | 1.62 V (ps) | Direct | Model | Agree | Least | Median | Largest | Grid |\n"
            "|---|---|---|---|---|---|---|---|---|---|\n";
    int inside = 0, below = 0, above = 0;
    std::vector<std::string> misses;
    for (const auto &row : rows) {
        text += "| " + row.edge.name() + " | " + formatted("%.2f", row.direct_reference_ps) + " | " +
                formatted("%.2f", row.direct_dropped_ps) + " | " + percent(row.direct_increase) + " | " +
                percent(row.model_increase) + " | " + (row.agrees() ? "yes" : "NO") + " | " + percent(row.least) +
                " | " + percent(row.median) + " | " + percent(row.largest) + " | " + std::to_string(row.grid_points) +
                " (" + std::to_string(row.set_aside) + ") |\n";
        if (row.direct_increase < handbook_least_share) ++below;
        else if (row.direct_increase > handbook_most_share) ++above;
        else ++inside;
        if (!row.agrees())
            misses.push_back(row.edge.name() + ": direct " + percent(row.direct_increase) + " %, model " +
                             percent(row.model_increase) + " %");
    }

    text += "\n## 3 Against the handbook\n\nOf the " + std::to_string(rows.size()) + " direct increases at the fixed "
            "points, " + std::to_string(inside) + " lie inside the stated range, " + std::to_string(below) +
            " below it and " + std::to_string(above) + " above it.\n";
    text += "\n## 4 Direct and model increases that disagree\n\n";
    if (misses.empty()) text += "None.\n";
    for (const auto &miss : misses) text += "- " + miss + "\n";
    return text;
}

}  // namespace kw
