// ----------------------------------------------------------------------
// effort.cpp    Logical-effort numbers and their second simulation
// ----------------------------------------------------------------------
#include "proofs/effort.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>
#include <map>
#include <set>

#include "common/error.hpp"
#include "common/pending.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "common/rows.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

namespace kw {

bool agrees(double derived, double reference, double tolerance) {
    if (!std::isfinite(derived) || !std::isfinite(reference) || reference == 0) return false;
    return std::fabs(derived - reference) <= tolerance * std::fabs(reference);
}

// ----------------------------------------------------------------------
// Reference benches
// ----------------------------------------------------------------------

std::vector<StepLine> step_lines(const Json &measured, const std::string &source) {
    struct Pair {
        StepLine line;
        std::vector<std::pair<double, double>> points;
    };
    std::map<std::string, Pair> found;
    std::vector<std::string> order;
    for (const auto &row : field(measured, "points", source)) {
        if (field(row, "kind", source).get<std::string>() != "step") continue;
        Arc arc = arc_from_json(field(row, "arc", source), source);
        bool output_rise = field(row, "output_edge", source).get<std::string>() == "rise";
        std::string key = arc.id() + " output " + (output_rise ? "rise" : "fall");
        if (!found.count(key)) {
            order.push_back(key);
            found[key].line.arc = arc;
            found[key].line.output_rise = output_rise;
            found[key].line.input_rise = field(row, "input_edge", source).get<std::string>() == "rise";
        }
        found[key].points.emplace_back(field(row, "load_ff", source).get<double>(),
                                       field(row, "delay_ps", source).get<double>());
    }

    // least-squares line over the step loads, which must all differ
    const size_t count = std::size(step_load_factors);
    std::vector<StepLine> out;
    for (const auto &key : order) {
        auto &pair = found[key];
        if (pair.points.size() != count)
            throw Error(source + ": " + key + " has " + std::to_string(pair.points.size()) + " step points, a line needs " +
                        std::to_string(count));
        std::set<double> loads;
        double sum_c = 0, sum_d = 0, sum_cc = 0, sum_cd = 0;
        for (auto [load, delay] : pair.points) {
            if (!std::isfinite(load) || !std::isfinite(delay) || !loads.insert(load).second)
                throw Error(source + ": " + key + ": the step points give no line (load " + formatted("%g", load) +
                            " fF, delay " + formatted("%g", delay) + " ps, loads must differ)");
            sum_c += load;
            sum_d += delay;
            sum_cc += load * load;
            sum_cd += load * delay;
        }
        double n = double(count);
        pair.line.slope_ps_per_ff = (n * sum_cd - sum_c * sum_d) / (n * sum_cc - sum_c * sum_c);
        pair.line.intercept_ps = (sum_d - pair.line.slope_ps_per_ff * sum_c) / n;
        out.push_back(pair.line);
    }
    return out;
}

Reference step_reference(const std::vector<StepLine> &lines, const FittedCell &inverter) {
    if (lines.size() != 2 || lines[0].output_rise == lines[1].output_rise)
        throw Error(inverter.cell + ": the step bench needs one line for each output edge, found " +
                    std::to_string(lines.size()));
    std::vector<std::pair<double, Asymptote>> driven;
    for (const auto &line : lines)
        driven.push_back({pin_capacitance(inverter, line.arc.related, line.input_rise),
                          {line.slope_ps_per_ff, line.intercept_ps}});
    return reference_from_lines(driven, inverter.cell + " step bench");
}

std::vector<LineCheck> line_checks(const FittedCell &cell, const std::vector<StepLine> &lines) {
    std::vector<LineCheck> out;
    for (const auto &line : lines) {
        const FittedEdge *edge = find_edge(cell, line.arc.id(), line.output_rise);
        if (!edge)
            throw Error(cell.cell + ": " + line.arc.id() + " output " + (line.output_rise ? "rise" : "fall") +
                        " has a step line and no fitted model");
        LineCheck check;
        check.cell = cell.cell;
        check.arc = line.arc.id();
        check.output_rise = line.output_rise;
        check.form = form_name(edge->model.form);
        check.model = edge->model.asymptote();
        check.bench = {line.slope_ps_per_ff, line.intercept_ps};
        check.ok = agrees(check.model.slope_ps_per_ff, check.bench.slope_ps_per_ff, tau_tolerance) &&
                   agrees(check.model.intercept_ps, check.bench.intercept_ps, p_tolerance);
        out.push_back(check);
    }
    return out;
}

std::vector<CapacitanceCheck> capacitance_checks(const std::string &cell, const Json &measured,
                                                 const std::string &source) {
    auto by_state = [&](const char *name) {
        std::map<std::pair<std::string, bool>, double> out;
        for (const auto &row : read_charges(field(measured, name, source), source))
            out[{row.arc.id(), row.input_rise}] = row.capacitance_ff;
        return out;
    };
    auto ramp = by_state("charges");
    auto series = by_state("series_charges");
    if (series.empty()) throw Error(source + ": no series-resistor charges");

    std::vector<CapacitanceCheck> out;
    for (const auto &[key, value] : ramp) {
        auto found = series.find(key);
        if (found == series.end())
            throw Error(source + ": " + key.first + " input " + (key.second ? "rise" : "fall") +
                        " has no series-resistor charge");
        out.push_back({cell, key.first, key.second, value, found->second,
                       agrees(value, found->second, capacitance_tolerance)});
    }
    if (out.size() != series.size()) throw Error(source + ": a series-resistor charge has no ramp charge");
    return out;
}

// ----------------------------------------------------------------------
// Listed lines
// ----------------------------------------------------------------------

std::vector<ListedLine> read_listed_lines(const std::string &path) {
    std::vector<ListedLine> rows;
    std::set<std::string> seen;
    for (const auto &entry : read_rows(path, "line", {"cell", "arc", "output", "note"})) {
        auto cell = entry["cell"].value<std::string>();
        auto arc = entry["arc"].value<std::string>();
        auto output = entry["output"].value<std::string>();
        auto note = entry["note"].value<std::string>();
        if (!cell || !arc || !output || !note)
            throw Error(path + ": a [[line]] row lacks one of cell, arc, output, note");
        std::string name = *cell + " " + *arc + " output " + *output;
        if (*output != "rise" && *output != "fall") throw Error(path + ": " + name + ": output edge must be rise or fall");
        if (!seen.insert(name).second) throw Error(path + ": " + name + " is listed twice");
        rows.push_back({*cell, *arc, *output, *note});
    }
    return rows;
}

bool line_passes(bool agrees_with_bench, bool listed) { return listed ? !agrees_with_bench : agrees_with_bench; }

// ----------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------

int write_effort_report(const Settings &settings, const EffortReport &report) {
    bool tau_ok = agrees(report.model.tau_ps, report.bench.tau_ps, tau_tolerance);
    bool p_ok = agrees(report.model.p_inv, report.bench.p_inv, p_tolerance);
    bool all_ok = tau_ok && p_ok;
    auto verdict = [&](bool ok) {
        all_ok = all_ok && ok;
        return ok ? std::string("agrees") : std::string("MISSES");
    };

    std::string factors;
    for (size_t i = 0; i < std::size(step_load_factors); ++i)
        factors += (i == 0 ? "" : i + 1 == std::size(step_load_factors) ? " and " : ", ") +
                   formatted("%g", step_load_factors[i]);

    std::string text = report_head("Logical effort at " + settings.condition,
                                   "kornerwatch effort --condition " + settings.condition);
    text += "## 1 Reference inverter\n\n";
    text += "tau and p_inv come from the fast-input asymptote of inv_1's fitted model. The step bench drives inv_1 "
            "with a " + formatted("%g", step_ramp_ps) + " ps ramp at " + factors + " times the heaviest training load for "
            "each input edge; the least-squares line through those points gives the slope and intercept, with Cin of "
            "the driving edge from the charge bench.\n\n";
    text += "| Number | Fitted model | Step bench | Tolerance | Result |\n|---|---|---|---|---|\n";
    text += "| tau (ps) | " + formatted("%.3f", report.model.tau_ps) + " | " + formatted("%.3f", report.bench.tau_ps) + " | " +
            formatted("%.0f %%", 100 * tau_tolerance) + " | " + verdict(tau_ok) + " |\n";
    text += "| p_inv | " + formatted("%.3f", report.model.p_inv) + " | " + formatted("%.3f", report.bench.p_inv) + " | " +
            formatted("%.0f %%", 100 * p_tolerance) + " | " + verdict(p_ok) + " |\n\n";

    text += "## 2 Fast-input line of the reference cells\n\nThe table below compares, for every state-edge of a "
            "cell with reference benches, the slope S and intercept D0 of the fitted model's asymptote with the "
            "step bench's line. With tau and Cin in common, g follows S and p follows D0. Tolerances are " +
            formatted("%.0f %%", 100 * tau_tolerance) + " in S and " + formatted("%.0f %%", 100 * p_tolerance) +
            " in D0. A listed miss stands in " + settings.effort_misses + " and signoff/pending with its "
            "figures; it must still miss, or it leaves the list.\n\n";
    text += "| Cell | Arc | Output edge | Form | S model (ps/fF) | S bench | D0 model (ps) | D0 bench | Result |\n"
            "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &row : report.listed) {
        bool held = std::any_of(report.lines.begin(), report.lines.end(), [&](const LineCheck &line) {
            return line.cell == row.cell && line.arc == row.arc && (line.output_rise ? "rise" : "fall") == row.output_edge;
        });
        if (!held) throw Error("effort: listed line " + row.cell + " " + row.arc + " output " + row.output_edge +
                               " has no step-bench line among the cells given");
    }
    for (const auto &line : report.lines) {
        std::string edge = line.output_rise ? "rise" : "fall";
        bool listed = std::any_of(report.listed.begin(), report.listed.end(), [&](const ListedLine &row) {
            return row.cell == line.cell && row.arc == line.arc && row.output_edge == edge;
        });
        bool pass = line_passes(line.ok, listed);
        all_ok = all_ok && pass;
        std::string result = !listed ? (line.ok ? "agrees" : "MISSES")
                                     : (pass ? "listed miss" : "listed miss, now AGREES; take it off the list");
        text += "| " + line.cell + " | " + line.arc + " | " + edge + " | " + line.form + " | " +
                formatted("%.4f", line.model.slope_ps_per_ff) + " | " + formatted("%.4f", line.bench.slope_ps_per_ff) +
                " | " + formatted("%.2f", line.model.intercept_ps) + " | " + formatted("%.2f", line.bench.intercept_ps) +
                " | " + result + " |\n";
    }

    text += "\n## 3 Input capacitance\n\nThe charge bench ramps the input at the middle slew of the grid; the "
            "series-resistor bench steps it through " + formatted("%g", series_kohm) + " kOhm. Both integrate the "
            "input's charge until the output has settled, with four inv_1 loads, so both give the same charge over "
            "swing. The tolerance is " + formatted("%.0f %%", 100 * capacitance_tolerance) + ".\n\n";
    text += "| Cell | Arc | Input edge | Charge bench (fF) | Series-resistor bench (fF) | Result |\n"
            "|---|---|---|---|---|---|\n";
    for (const auto &check : report.capacitances)
        text += "| " + check.cell + " | " + check.arc + " | " + (check.input_rise ? "rise" : "fall") + " | " +
                formatted("%.4f", check.ramp_ff) + " | " + formatted("%.4f", check.series_ff) + " | " + verdict(check.ok) +
                " |\n";

    text += "\n## 4 Effort of every edge\n\nThe table below gives g and p of every fitted state-edge, keyed by "
            "its output edge.\n\n";
    text += "| Cell | Arc | Output edge | Form | g | p |\n|---|---|---|---|---|---|\n";
    for (const auto &row : report.rows)
        text += "| " + row.cell + " | " + row.arc + " | " + (row.output_rise ? "rise" : "fall") + " | " + row.form +
                " | " + formatted("%.3f", row.g) + " | " + formatted("%.3f", row.p) + " |\n";

    write_file(settings.reports + "/effort_" + settings.condition + ".md", text);
    std::printf("effort %s: tau %.3f ps (step bench %.3f), p_inv %.3f (step bench %.3f)\n", settings.condition.c_str(),
                report.model.tau_ps, report.bench.tau_ps, report.model.p_inv, report.bench.p_inv);
    if (!all_ok) {
        std::fprintf(stderr, "effort %s: a derived number misses its reference bench\n", settings.condition.c_str());
        return 1;
    }
    return 0;
}

// ----------------------------------------------------------------------
// effort
// ----------------------------------------------------------------------

int run_effort(const Settings &settings) {
    auto catalogue = read_catalogue(settings.catalogue);
    FittedCell inverter = read_params(settings.params_file("inv_1"));
    std::string inverter_points = settings.points_file("inv_1");

    EffortReport report;
    report.model = reference_numbers(inverter);
    report.bench = step_reference(step_lines(read_json(inverter_points), inverter_points), inverter);
    report.listed = read_listed_lines(settings.effort_misses);
    std::vector<std::string> listed;
    for (const auto &row : report.listed) listed.push_back(row.pending_item());
    check_pending(settings.pending, "miss:effort:", listed);

    for (const auto &name : settings.cells) {
        FittedCell cell = read_params(settings.params_file(name));
        for (const auto &edge : cell.edges) {
            auto [g, p] = effort_numbers(edge, cell, report.model);
            report.rows.push_back({name, edge.arc.id(), edge.output_rise, form_name(edge.model.form), g, p});
        }
        if (!find_cell(catalogue, name).reference_benches) continue;

        std::string source = settings.points_file(name);
        Json measured = read_json(source);
        for (auto &check : line_checks(cell, step_lines(measured, source))) report.lines.push_back(check);
        for (auto &check : capacitance_checks(name, measured, source)) report.capacitances.push_back(check);
    }
    if (report.lines.empty()) throw Error("effort: no cell with reference benches among the cells given");
    return write_effort_report(settings, report);
}

}  // namespace kw
