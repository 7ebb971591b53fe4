// ----------------------------------------------------------------------
// effort.hpp    Logical-effort numbers and their report
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "common/settings.hpp"
#include "fit/params.hpp"

namespace kw {

struct HandReference {
    double tau_ps = 0;
    double p_inv = 0;
    double slew_ps = 0;        // the two fastest training slews, where the hand lines are taken
    double second_slew_ps = 0;
};

struct EffortRow {
    std::string cell;
    std::string arc;
    bool output_rise = false;
    double g = 0;
    double p = 0;
};

// The hand line is carried back to a step input from two slews of 10 and 35 ps, so its
// intercept, a few picoseconds, keeps more error than its slope does.
constexpr double hand_tau_tolerance = 0.10;
constexpr double hand_p_inv_tolerance = 0.35;

// true when the derived number lies within the tolerance of the hand calculation
bool agrees(double derived, double hand, double tolerance);

// writes reports/effort_CONDITION.md; returns 1 when tau or p_inv misses the hand calculation
int write_effort_report(const Settings &settings, const Reference &reference, const HandReference &hand,
                        const std::vector<EffortRow> &rows);

HandReference hand_reference(const Json &measured, const FittedCell &inverter, const std::string &source);

}  // namespace kw
