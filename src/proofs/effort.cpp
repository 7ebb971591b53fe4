// ----------------------------------------------------------------------
// effort.cpp    Logical-effort numbers and their report
// ----------------------------------------------------------------------
#include "proofs/effort.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/project.hpp"
#include "common/report.hpp"

namespace kw {

namespace {

std::string format(const char *pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}  // namespace

bool agrees(double derived, double hand, double tolerance) {
    if (!std::isfinite(derived) || !std::isfinite(hand) || hand == 0) return false;
    return std::fabs(derived - hand) <= tolerance * std::fabs(hand);
}

int write_effort_report(const Settings &settings, const Reference &reference, const HandReference &hand,
                        const std::vector<EffortRow> &rows) {
    bool tau_ok = agrees(reference.tau_ps, hand.tau_ps, hand_tau_tolerance);
    bool p_ok = agrees(reference.p_inv, hand.p_inv, hand_p_inv_tolerance);

    std::string text = report_head("Logical effort at " + settings.condition,
                                   "kornerwatch effort --condition " + settings.condition);
    text += "## 1 Reference inverter\n\n";
    text += "tau and p_inv come from the fast-input asymptote of inv_1's fitted model. The hand line runs "
            "through inv_1's two heaviest-load training points at each of the two fastest training slews (" +
            format("%.1f", hand.slew_ps) + " and " + format("%.1f", hand.second_slew_ps) +
            " ps), and its slope and intercept are carried straight back to a step input.\n\n";
    text += "| Number | Fitted model | Hand line | Tolerance | Result |\n|---|---|---|---|---|\n";
    text += "| tau (ps) | " + format("%.3f", reference.tau_ps) + " | " + format("%.3f", hand.tau_ps) + " | " +
            format("%.0f %%", 100 * hand_tau_tolerance) + " | " + (tau_ok ? "agrees" : "MISSES") + " |\n";
    text += "| p_inv | " + format("%.3f", reference.p_inv) + " | " + format("%.3f", hand.p_inv) + " | " +
            format("%.0f %%", 100 * hand_p_inv_tolerance) + " | " + (p_ok ? "agrees" : "MISSES") + " |\n\n";

    text += "## 2 Effort of every edge\n\nThe table below gives g and p of every fitted state-edge, keyed by "
            "its output edge.\n\n";
    text += "| Cell | Arc | Output edge | g | p |\n|---|---|---|---|---|\n";
    for (const auto &row : rows)
        text += "| " + row.cell + " | " + row.arc + " | " + (row.output_rise ? "rise" : "fall") + " | " +
                format("%.3f", row.g) + " | " + format("%.3f", row.p) + " |\n";

    write_file(settings.reports + "/effort_" + settings.condition + ".md", text);
    std::printf("effort %s: tau %.3f ps (hand %.3f), p_inv %.3f (hand %.3f)\n", settings.condition.c_str(),
                reference.tau_ps, hand.tau_ps, reference.p_inv, hand.p_inv);
    if (!tau_ok || !p_ok) {
        std::fprintf(stderr, "effort %s: tau or p_inv misses the hand calculation\n", settings.condition.c_str());
        return 1;
    }
    return 0;
}

// ----------------------------------------------------------------------
// logical effort
// ----------------------------------------------------------------------

// Hand calculation from inv_1's own training points. At each of the two fastest slews a line
// runs through the two heaviest loads; slope and intercept are then carried straight back to
// a step input, where the delay at such loads is linear in the ramp.
HandReference hand_reference(const Json &measured, const FittedCell &inverter, const std::string &source) {
    std::vector<double> slews;
    for (const auto &row : field(measured, "points", source))
        if (field(row, "kind", source).get<std::string>() == "training")
            slews.push_back(field(row, "slew_ps", source).get<double>());
    std::sort(slews.begin(), slews.end());
    slews.erase(std::unique(slews.begin(), slews.end()), slews.end());
    if (slews.size() < 2) throw Error(source + ": fewer than two training slews");

    auto line_at = [&](const std::string &input, double slew) {
        std::vector<std::pair<double, double>> points;
        for (const auto &row : field(measured, "points", source)) {
            if (field(row, "kind", source).get<std::string>() != "training") continue;
            if (field(row, "slew_ps", source).get<double>() != slew) continue;
            if (field(row, "input_edge", source).get<std::string>() != input) continue;
            points.emplace_back(field(row, "load_ff", source).get<double>(), field(row, "delay_ps", source).get<double>());
        }
        if (points.size() < 2) throw Error(source + ": fewer than two points at slew " + std::to_string(slew));
        std::sort(points.begin(), points.end());
        auto [c1, d1] = points[points.size() - 2];
        auto [c2, d2] = points[points.size() - 1];
        double slope = (d2 - d1) / (c2 - c1);
        return std::make_pair(slope, d1 - slope * c1);
    };

    HandReference out;
    double sum_cs = 0, sum_d0 = 0;
    double s1 = slews[0], s2 = slews[1];
    for (const char *input : {"rise", "fall"}) {
        auto [slope_1, intercept_1] = line_at(input, s1);
        auto [slope_2, intercept_2] = line_at(input, s2);
        double slope = slope_1 - s1 * (slope_2 - slope_1) / (s2 - s1);
        double intercept = intercept_1 - s1 * (intercept_2 - intercept_1) / (s2 - s1);
        auto pin = inverter.pins.find("A");
        if (pin == inverter.pins.end()) throw Error(source + ": inv_1 has no capacitance of pin A");
        double cin = std::string(input) == "rise" ? pin->second.first : pin->second.second;
        sum_cs += cin * slope;
        sum_d0 += intercept;
    }
    out.tau_ps = sum_cs / 2;
    out.p_inv = sum_d0 / 2 / out.tau_ps;
    out.slew_ps = s1;
    out.second_slew_ps = s2;
    return out;
}

int run_effort(const Settings &settings) {
    FittedCell inverter = read_params(settings.params_file("inv_1"));
    Reference reference = reference_numbers(inverter);
    Json measured = read_json(settings.points_file("inv_1"));
    HandReference hand = hand_reference(measured, inverter, settings.points_file("inv_1"));

    std::vector<EffortRow> rows;
    for (const auto &name : settings.cells) {
        FittedCell cell = read_params(settings.params_file(name));
        for (const auto &edge : cell.edges) {
            auto [g, p] = effort_numbers(edge, cell, reference);
            rows.push_back({name, edge.arc.id(), edge.output_rise, g, p});
        }
    }
    return write_effort_report(settings, reference, hand, rows);
}

}  // namespace kw
