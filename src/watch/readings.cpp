// ----------------------------------------------------------------------
// readings.cpp    Second readings of the watched values
// ----------------------------------------------------------------------
#include "watch/readings.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/report.hpp"
#include "common/rows.hpp"
#include "fit/params.hpp"
#include "spice/points.hpp"
#include "watch/values.hpp"

namespace kw {

namespace {

bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)); }

double share_off(double model, double reference) { return std::fabs(model - reference) / std::fabs(reference); }

}  // namespace

// ----------------------------------------------------------------------
// single readings
// ----------------------------------------------------------------------

FixedReading fixed_reading(const WatchedEdge &edge, const EdgeModel &model, const Point &direct) {
    FixedReading out;
    out.edge = edge;
    out.direct = direct;
    out.model_delay_ps = model.delay(direct.slew_ps, direct.load_ff);
    out.model_slew_ps = model.slew(direct.slew_ps, direct.load_ff);
    out.delay_ratio = std::fabs(out.model_delay_ps - direct.delay_ps) / bound_ps(direct.delay_ps);
    out.slew_ratio = std::fabs(out.model_slew_ps - direct.out_slew_ps) / bound_ps(direct.out_slew_ps);
    return out;
}

SecantReading secant_reading(const WatchedEdge &edge, const EdgeModel &model, const Point &first,
                             const Point &second) {
    double span = second.slew_ps - first.slew_ps;
    if (!(span > 0) || first.load_ff != second.load_ff)
        throw Error(edge.name() + ": a secant needs two slews, the second above the first, at one load");
    SecantReading out;
    out.edge = edge;
    out.direct_k = (second.delay_ps - first.delay_ps) / span;
    out.model_k = (model.delay(second.slew_ps, second.load_ff) - model.delay(first.slew_ps, first.load_ff)) / span;
    out.allowed = (bound_ps(first.delay_ps) + bound_ps(second.delay_ps)) / span;
    return out;
}

std::pair<Point, Point> fixed_runs(const Json &measured, const std::string &source, const WatchedEdge &edge,
                                   const FixedPoint &fixed) {
    std::vector<Point> first, second;
    for (const auto &row : field(measured, "points", source)) {
        if (field(row, "kind", source).get<std::string>() != "fixed") continue;
        Arc arc = arc_from_json(field(row, "arc", source), source);
        if (arc.id() != edge.arc || field(row, "output_edge", source).get<std::string>() != edge.output_edge) continue;
        Point point;
        point.slew_ps = field(row, "slew_ps", source).get<double>();
        point.load_ff = field(row, "load_ff", source).get<double>();
        point.delay_ps = field(row, "delay_ps", source).get<double>();
        point.out_slew_ps = field(row, "out_slew_ps", source).get<double>();
        if (!same_value(point.load_ff, fixed.load_ff)) continue;
        if (same_value(point.slew_ps, fixed.slew_ps)) first.push_back(point);
        else if (same_value(point.slew_ps, fixed.second_slew_ps)) second.push_back(point);
    }
    auto one = [&](const std::vector<Point> &runs, double slew) {
        if (runs.size() != 1)
            throw Error(source + ": " + edge.name() + " has " + std::to_string(runs.size()) + " direct runs at " +
                        formatted("%g", slew) + " ps, " + formatted("%g", fixed.load_ff) + " fF, not one");
        return runs.front();
    };
    return {one(first, fixed.slew_ps), one(second, fixed.second_slew_ps)};
}

// ----------------------------------------------------------------------
// one condition
// ----------------------------------------------------------------------

bool ConditionReadings::tau_ok() const { return agrees(model.tau_ps, bench.tau_ps, tau_tolerance); }
bool ConditionReadings::p_inv_ok() const { return agrees(model.p_inv, bench.p_inv, p_tolerance); }

std::vector<ReadingMiss> ConditionReadings::misses() const {
    std::vector<ReadingMiss> out;
    std::string at = " at " + condition;
    auto add = [&](const std::string &item, bool listable, const std::string &text) {
        out.push_back({item, condition, listable, text});
    };
    if (!tau_ok())
        add("tau", true, "tau" + at + ": model " + formatted("%.3f", model.tau_ps) + " ps, step bench " +
                             formatted("%.3f", bench.tau_ps) + " ps");
    if (!p_inv_ok())
        add("p_inv", true, "p_inv" + at + ": model " + formatted("%.3f", model.p_inv) + ", step bench " +
                               formatted("%.3f", bench.p_inv));
    for (const auto &reading : fixed)
        if (!reading.ok())
            add(reading.edge.name(), false,
                reading.edge.name() + at + ", fixed point " + formatted("%g", reading.direct.slew_ps) + " ps, " +
                    formatted("%g", reading.direct.load_ff) + " fF: delay " + formatted("%.2f", reading.delay_ratio) +
                    ", slew " + formatted("%.2f", reading.slew_ratio) + " of the bound");
    for (const auto &reading : secants)
        if (!reading.ok())
            add(reading.edge.name(), false,
                reading.edge.name() + at + ": k " + formatted("%.5f", reading.model_k) + " against " +
                    formatted("%.5f", reading.direct_k) + " ps/ps, allowed " + formatted("%.5f", reading.allowed));
    for (const auto &line : lines)
        if (!line.ok) {
            std::string item = line.cell + "/" + line.arc + "/" + (line.output_rise ? "rise" : "fall");
            add(item, true,
                item + at + ": step bench S " + formatted("%.4f", line.bench.slope_ps_per_ff) + " ps/fF, D0 " +
                    formatted("%.2f", line.bench.intercept_ps) + " ps; model S " +
                    formatted("%.4f", line.model.slope_ps_per_ff) + ", D0 " + formatted("%.2f", line.model.intercept_ps));
        }
    return out;
}

// ----------------------------------------------------------------------
// listed misses
// ----------------------------------------------------------------------

std::vector<ListedMiss> read_listed_misses(const std::string &path, const WatchList &watch,
                                           const std::vector<std::string> &conditions) {
    std::vector<std::string> items{"tau", "p_inv"};
    for (const auto &edge : watch.edges()) items.push_back(edge.name());

    std::vector<ListedMiss> out;
    auto rows = read_rows(path, "miss", {"item", "conditions", "note"});
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const toml::table &row = rows[i];
        std::string where = path + ": row " + std::to_string(i + 1);
        ListedMiss miss;
        auto item = row["item"].value<std::string>();
        auto note = row["note"].value<std::string>();
        const toml::array *list = row["conditions"].as_array();
        if (!item || !note || !list) throw Error(where + ": item and note must be strings and conditions a list");
        miss.item = *item;
        miss.note = *note;
        where += " (" + miss.item + ")";
        if (std::find(items.begin(), items.end(), miss.item) == items.end())
            throw Error(where + ": not tau, p_inv or a watched state-edge");
        if (miss.note.empty()) throw Error(where + ": note is empty; give the measured figures");
        if (list->empty()) throw Error(where + ": conditions is empty");
        for (const auto &node : *list) {
            auto condition = node.value<std::string>();
            if (!condition) throw Error(where + ": conditions holds a value that is not a string");
            if (std::find(conditions.begin(), conditions.end(), *condition) == conditions.end())
                throw Error(where + ": unknown condition " + *condition);
            if (std::find(miss.conditions.begin(), miss.conditions.end(), *condition) != miss.conditions.end())
                throw Error(where + ": condition " + *condition + " is named twice");
            miss.conditions.push_back(*condition);
        }
        for (const auto &earlier : out)
            if (earlier.item == miss.item) throw Error(where + ": item " + miss.item + " is listed twice");
        out.push_back(miss);
    }
    return out;
}

bool is_listed(const std::vector<ListedMiss> &listed, const std::string &item, const std::string &condition) {
    for (const auto &miss : listed)
        if (miss.item == item)
            return std::find(miss.conditions.begin(), miss.conditions.end(), condition) != miss.conditions.end();
    return false;
}

ConditionReadings condition_readings(const WatchList &watch, const std::string &build, const std::string &condition) {
    ConditionReadings out;
    out.condition = condition;
    auto params_path = [&](const std::string &cell) { return build + "/params/" + condition + "/" + cell + ".json"; };
    auto points_path = [&](const std::string &cell) { return build + "/points/" + condition + "/" + cell + ".json"; };

    FittedCell inverter = read_params(params_path("inv_1"));
    Json inverter_points = read_json(points_path("inv_1"));
    out.model = reference_numbers(inverter);
    out.bench = step_reference(step_lines(inverter_points, points_path("inv_1")), inverter);

    for (const auto &name : watch.cell_names()) {
        std::string source = points_path(name);
        Json measured = read_json(source);
        FittedCell cell = read_params(params_path(name));
        Json params = read_json(params_path(name));
        const FixedPoint &fixed = watch.fixed_of(name);

        // worst training residuals as the fit wrote them
        for (const auto &row : field(params, "edges", params_path(name))) {
            std::string arc = field(field(row, "arc", params_path(name)), "id", params_path(name)).get<std::string>();
            std::string output = field(row, "output_edge", params_path(name)).get<std::string>();
            WatchedEdge edge{name, arc, output};
            double worst = std::max(field(row, "worst_delay_ratio", params_path(name)).get<double>(),
                                    field(row, "worst_slew_ratio", params_path(name)).get<double>());
            out.training.emplace_back(edge, worst);
        }

        for (const auto &edge : watch.edges()) {
            if (edge.cell != name) continue;
            const FittedEdge *model = find_edge(cell, edge.arc, edge.output_edge == "rise");
            if (!model) throw Error(params_path(name) + ": no fitted model of watched state-edge " + edge.name());
            auto [first, second] = fixed_runs(measured, source, edge, fixed);
            out.fixed.push_back(fixed_reading(edge, model->model, first));
            out.fixed.push_back(fixed_reading(edge, model->model, second));
            out.secants.push_back(secant_reading(edge, model->model, first, second));
        }

        // every watched state-edge has a step line, and nothing else has
        auto lines = step_lines(measured, source);
        for (const auto &check : line_checks(cell, lines)) out.lines.push_back(check);
    }
    size_t expected = watch.edges().size();
    if (out.lines.size() != expected)
        throw Error(build + "/points/" + condition + ": " + std::to_string(out.lines.size()) + " step lines for " +
                    std::to_string(expected) + " watched state-edges");
    return out;
}

std::vector<std::string> reading_failures(const std::vector<ReadingMiss> &misses, const std::vector<ListedMiss> &listed,
                                          const std::string &condition) {
    std::vector<std::string> out;
    for (const auto &miss : misses)
        if (!(miss.listable && is_listed(listed, miss.item, condition))) out.push_back(miss.text);
    for (const auto &row : listed) {
        if (!is_listed(listed, row.item, condition)) continue;
        bool still = std::any_of(misses.begin(), misses.end(),
                                 [&](const ReadingMiss &miss) { return miss.listable && miss.item == row.item; });
        if (!still) out.push_back(row.item + " at " + condition + " is listed and met; take it off the list");
    }
    return out;
}

// ----------------------------------------------------------------------
// report
// ----------------------------------------------------------------------

std::string readings_report(const std::vector<ConditionReadings> &conditions, const std::vector<ListedMiss> &listed,
                            const std::string &command) {
    std::string text = report_head("Second readings of the watched values", command);
    text += "## 1 Method\n\nAt every condition each watched state-edge is run directly in ngspice at its cell's fixed "
            "point and at the second fixed slew, and on the step bench. The model's delay and output slew at both "
            "points must lie within the bound, 5 % or 2 ps, of the direct runs. Its secant k between the two slews "
            "must lie within the sum of the two direct delays' bounds over the slew span of the direct runs' secant. "
            "The step bench's line must meet the fitted fast-input asymptote within " +
            formatted("%g", 100 * tau_tolerance) + " % in slope and " + formatted("%g", 100 * p_tolerance) +
            " % in intercept, and tau and p_inv from inv_1's step bench must meet the fitted ones within the same "
            "tolerances. A step-bench line, tau or p_inv that misses may be listed in cells/watch_misses.toml, "
            "and then must go on missing. A fixed point or a secant is never listed.\n\n";

    text += "## 2 Results\n\nThe table below gives, for each condition, the worst fixed-point errors in bounds, the worst "
            "secant error as a share of what is allowed, the worst step-bench errors in percent, the worst training "
            "residual of the fits in bounds and the number of readings outside their limits.\n\n";
    text += "| Condition | Delay | Slew | k | Slope S (%) | Intercept D0 (%) | tau (%) | p_inv (%) | Training | Misses |\n"
            "|---|---|---|---|---|---|---|---|---|---|\n";
    std::vector<std::string> unlisted, listed_text, training_misses;
    for (const auto &condition : conditions) {
        double delay = 0, slew = 0, secant = 0, slope = 0, intercept = 0, training = 0;
        for (const auto &reading : condition.fixed) {
            delay = std::max(delay, reading.delay_ratio);
            slew = std::max(slew, reading.slew_ratio);
        }
        for (const auto &reading : condition.secants)
            secant = std::max(secant, std::fabs(reading.model_k - reading.direct_k) / reading.allowed);
        for (const auto &line : condition.lines) {
            slope = std::max(slope, share_off(line.model.slope_ps_per_ff, line.bench.slope_ps_per_ff));
            intercept = std::max(intercept, share_off(line.model.intercept_ps, line.bench.intercept_ps));
        }
        for (const auto &[edge, worst] : condition.training) {
            training = std::max(training, worst);
            if (worst > 1)
                training_misses.push_back(edge.name() + " at " + condition.condition + ": " + formatted("%.2f", worst) +
                                          " of the bound");
        }
        auto found = condition.misses();
        for (const auto &miss : found)
            (miss.listable && is_listed(listed, miss.item, miss.condition) ? listed_text : unlisted).push_back(miss.text);
        text += "| " + condition.condition + " | " + formatted("%.2f", delay) + " | " + formatted("%.2f", slew) + " | " +
                formatted("%.2f", secant) + " | " + formatted("%.2f", 100 * slope) + " | " + formatted("%.2f", 100 * intercept) +
                " | " + formatted("%.2f", 100 * share_off(condition.model.tau_ps, condition.bench.tau_ps)) + " | " +
                formatted("%.2f", 100 * share_off(condition.model.p_inv, condition.bench.p_inv)) + " | " +
                formatted("%.2f", training) + " | " + std::to_string(found.size()) + " |\n";
    }

    text += "\n## 3 Readings outside their limits\n\nThe readings below miss and are not listed; each fails the run.\n\n";
    if (unlisted.empty()) text += "None.\n";
    for (const auto &miss : unlisted) text += "- " + miss + "\n";
    text += "\n## 4 Listed misses\n\nThe readings below miss and are listed in cells/watch_misses.toml and "
            "signoff/pending.\n\n";
    if (listed_text.empty()) text += "None.\n";
    for (const auto &miss : listed_text) text += "- " + miss + "\n";
    text += "\n## 5 Fits outside the bound on their own training points\n\nA fit at a variant is judged at its "
            "fixed points, as above, and not by its training residual; the fits below are named so that the "
            "table's Training column can be read.\n\n";
    if (training_misses.empty()) text += "None.\n";
    for (const auto &miss : training_misses) text += "- " + miss + "\n";
    return text;
}

}  // namespace kw
