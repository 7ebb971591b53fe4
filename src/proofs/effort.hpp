// ----------------------------------------------------------------------
// effort.hpp    Logical-effort numbers and their second simulation
// ----------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"

namespace kw {

// Tolerances against the reference benches. The first step bench, a line through the two
// heaviest training loads, met the fitted asymptotes of inv_1 and buf_8 within 0.3 % in slope
// and 6 % in intercept, and both charge benches agreed within 0.2 %. Each tolerance lies below
// the error it must catch: 10 % in tau, 20 % in p_inv and 10 % in a capacitance.
constexpr double tau_tolerance         = 0.03;   // tau and every slope S
constexpr double p_tolerance           = 0.10;   // p_inv and every intercept D0
constexpr double capacitance_tolerance = 0.02;   // ramp bench against series-resistor bench

// true when the derived number lies within the tolerance of the reference one
bool agrees(double derived, double reference, double tolerance);

// least-squares line through the near-step points of one state-edge
struct StepLine {
    Arc arc;
    bool output_rise = false;
    bool input_rise = false;
    double slope_ps_per_ff = 0;    // S
    double intercept_ps = 0;       // D0
};

// one line per state-edge that has step points; throws naming the state-edge unless it has
// exactly as many points as there are step loads, at loads that all differ
std::vector<StepLine> step_lines(const Json &measured, const std::string &source);

// tau and p_inv of inv_1 from its step lines, with Cin of the input edge from the fitted cell
Reference step_reference(const std::vector<StepLine> &lines, const FittedCell &inverter);

struct LineCheck {
    std::string cell;
    std::string arc;
    bool output_rise = false;
    std::string form;
    Asymptote model;
    Asymptote bench;
    bool ok = false;
};

struct CapacitanceCheck {
    std::string cell;
    std::string arc;
    bool input_rise = false;
    double ramp_ff = 0;
    double series_ff = 0;
    bool ok = false;
};

// every fitted state-edge with a step line, against it; throws on a line with no fitted edge
std::vector<LineCheck> line_checks(const FittedCell &cell, const std::vector<StepLine> &lines);

// every charge against the series-resistor charge of the same state and edge; throws when one
// of either is missing
std::vector<CapacitanceCheck> capacitance_checks(const std::string &cell, const Json &measured,
                                                 const std::string &source);

struct EffortRow {
    std::string cell;
    std::string arc;
    bool output_rise = false;
    std::string form;
    double g = 0;
    double p = 0;
};

// a fast-input line known to miss its step bench, listed so that it does not fail the proof
struct ListedLine {
    std::string cell;
    std::string arc;            // Arc::id()
    std::string output_edge;    // rise or fall
    std::string note;           // measured figures

    std::string pending_item() const { return cell + "/" + arc + "/" + output_edge; }   // after miss:effort:
};

// Throws naming the file when it is missing or garbled, or on a row that lacks a key, has an
// unknown key or edge, or repeats another.
std::vector<ListedLine> read_listed_lines(const std::string &path);

// A listed line must still miss, so that a mended one leaves the list; any other must agree.
bool line_passes(bool agrees_with_bench, bool listed);

struct EffortReport {
    Reference model;
    Reference bench;
    std::vector<LineCheck> lines;
    std::vector<ListedLine> listed;
    std::vector<CapacitanceCheck> capacitances;
    std::vector<EffortRow> rows;
};

// writes reports/effort_CONDITION.md; returns 1 when any check misses its tolerance, other than a
// listed line, or a listed line agrees; throws on a listed line that the report does not hold
int write_effort_report(const Settings &settings, const EffortReport &report);

}  // namespace kw
