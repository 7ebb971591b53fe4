// ----------------------------------------------------------------------
// stage.cpp    Watcher stages: readings, supply drop, baselines, drift
// ----------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "common/error.hpp"
#include "common/pending.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"
#include "spice/bench.hpp"
#include "watch/baseline.hpp"
#include "watch/drift.hpp"
#include "watch/readings.hpp"
#include "watch/supply_drop.hpp"
#include "watch/tolerances.hpp"
#include "watch/values.hpp"
#include "watch/watch_list.hpp"

namespace kw {

namespace {

std::string params_folder(const Settings &settings, const std::string &condition) {
    return settings.build + "/params/" + condition;
}

std::string points_path(const Settings &settings, const std::string &condition, const std::string &cell) {
    return settings.build + "/points/" + condition + "/" + cell + ".json";
}

// the reference and every variant, in file order
std::vector<std::string> watched_conditions(const Settings &settings) {
    auto conditions = read_conditions(settings.conditions);
    std::vector<std::string> out = conditions_of(conditions, ConditionKind::Reference);
    auto variants = conditions_of(conditions, ConditionKind::Variant);
    out.insert(out.end(), variants.begin(), variants.end());
    return out;
}

// training grid (slew, load) of one state-edge, from its measured training points
std::vector<std::pair<double, double>> training_grid(const Json &measured, const std::string &source,
                                                     const WatchedEdge &edge) {
    std::vector<std::pair<double, double>> out;
    for (const auto &row : field(measured, "points", source)) {
        if (field(row, "kind", source).get<std::string>() != "training") continue;
        if (field(field(row, "arc", source), "id", source).get<std::string>() != edge.arc) continue;
        if (field(row, "output_edge", source).get<std::string>() != edge.output_edge) continue;
        out.emplace_back(field(row, "slew_ps", source).get<double>(), field(row, "load_ff", source).get<double>());
    }
    if (out.empty()) throw Error(source + ": no training points of " + edge.name());
    return out;
}

struct Watcher {
    std::vector<CellSpec> catalogue;
    WatchList watch;
    std::vector<LeftOut> left_out;
    std::vector<std::string> unwritten;   // watched state-edges left out of the tt library
};

// A watched state-edge that the tt library leaves out is still fitted and watched, but only while
// signoff/pending lists it as miss:watch-left-out:CELL/ARC/EDGE, so that no release is cut while
// the watcher holds a state-edge that the library does not.
Watcher watcher(const Settings &settings) {
    Watcher out;
    out.catalogue = read_catalogue(settings.catalogue);
    out.watch = read_watch_list(settings.watch_list, out.catalogue);
    out.left_out = read_left_out(settings.left_out, out.catalogue);
    for (const auto &edge : out.watch.edges())
        if (find_left_out(out.left_out, edge.cell, edge.arc, edge.output_edge == "rise")) out.unwritten.push_back(edge.name());
    check_pending(settings.pending, "miss:watch-left-out:", out.unwritten);
    return out;
}

WatchValues values_at(const Settings &settings, const Watcher &watcher, const std::string &condition) {
    return watch_values(watcher.watch, params_folder(settings, condition), condition, watcher.catalogue,
                        watcher.left_out, settings.left_out, watcher.unwritten);
}

std::string baseline_path(const Settings &settings, const std::string &condition) {
    return settings.baseline + "/" + condition + ".json";
}

// the committed tolerances, after computing them again from the committed convergence figures
Tolerances checked_tolerances(const Settings &settings) {
    std::string tolerances = settings.baseline + "/tolerances.toml";
    std::string convergence = settings.reports + "/convergence.md";
    Tolerances typed = read_tolerances(tolerances);
    check_tolerances(typed, tolerances, read_convergence(convergence), convergence);
    return typed;
}

}  // namespace

// ----------------------------------------------------------------------
// baseline, tolerances and drift
// ----------------------------------------------------------------------

int run_baseline(const Settings &settings) {
    Watcher watch = watcher(settings);
    WatchValues values = values_at(settings, watch, settings.condition);
    std::string path = baseline_path(settings, settings.condition);
    write_json(path, values_json(values, "make baseline (kornerwatch baseline --condition " + settings.condition + ")"));
    std::printf("baseline %s: %zu state-edges written to %s\n", settings.condition.c_str(), values.edges.size(),
                path.c_str());
    return 0;
}

int run_tolerances(const Settings &settings) {
    Watcher watch = watcher(settings);
    auto conditions = read_conditions(settings.conditions);
    std::string reference = conditions_of(conditions, ConditionKind::Reference).front();
    auto runs = conditions_of(conditions, ConditionKind::Convergence);
    if (runs.empty()) throw Error(settings.conditions + ": no convergence condition");
    runs.push_back(moved_start_run(reference));

    WatchValues values = values_at(settings, watch, reference);
    std::vector<WatchValues> tightened;
    for (const auto &run : runs) {
        try {
            tightened.push_back(values_at(settings, watch, run));
        } catch (const Error &error) {
            throw Error("convergence run " + run + ": " + error.what());
        }
    }
    auto figures = convergence_figures(values, tightened);
    std::vector<std::vector<ConvergenceFigure>> per_run;
    for (const auto &run : tightened) per_run.push_back(convergence_figures(values, {run}));

    std::string command = "make tolerances (kornerwatch tolerances)";
    write_file(settings.reports + "/convergence.md", convergence_report(figures, runs, command, per_run));
    write_file(settings.baseline + "/tolerances.toml", tolerances_text(tolerances_from(figures), command));
    for (const auto &figure : figures)
        std::printf("tolerances %-6s largest change %.6g (%s, %s)\n", figure.value.c_str(), figure.largest_change,
                    figure.item.c_str(), figure.run.c_str());
    return 0;
}

int run_drift(const Settings &settings) {
    Watcher watch = watcher(settings);
    Tolerances tolerances = checked_tolerances(settings);
    std::string condition = settings.condition;
    WatchValues now = values_at(settings, watch, condition);
    WatchValues baseline = read_baseline(baseline_path(settings, condition), watch.watch, condition);
    auto rows = drift_rows(baseline, now, tolerances);

    std::fputs(drift_lines(rows).c_str(), stdout);
    size_t outside = outside_count(rows);
    for (const auto &row : rows)
        if (row.outside)
            std::printf("drift: OUTSIDE %s %s at %s against baseline/%s.json: %s to %s\n", row.item.c_str(),
                        row.value.c_str(), condition.c_str(), condition.c_str(), row.baseline_text.c_str(),
                        row.now_text.c_str());
    std::printf("drift %s: %zu of %zu rows outside their tolerance\n", condition.c_str(), outside, rows.size());
    return outside == 0 ? 0 : 1;
}

// Each variant against the reference baseline. The table holds the change of every value, a
// relative one in percent and k in ps per ps, with an asterisk where it lies outside its tolerance.
int run_drift_table(const Settings &settings) {
    Watcher watch = watcher(settings);
    Tolerances tolerances = checked_tolerances(settings);
    auto conditions = read_conditions(settings.conditions);
    std::string reference = conditions_of(conditions, ConditionKind::Reference).front();
    WatchValues baseline = read_baseline(baseline_path(settings, reference), watch.watch, reference);

    std::string text = report_head("Drift of the watched values across conditions", "kornerwatch drift-table");
    text += "## 1 Method\n\nEvery variant of the reference condition " + reference + " is fitted on the same training "
            "grid, and its watched values are compared with baseline/" + reference + ".json. A relative change is given "
            "in percent of the baseline value, and k, whose tolerance is absolute, in ps per ps, each with enough "
            "decimals to show its tolerance to two significant digits. A change outside its tolerance carries an "
            "asterisk, and sense and form must not change at all. The tolerances come from "
            "reports/convergence.md. Each variant is also compared with its own baseline, which gates CI; this table "
            "is a report only, because a corner is expected to move.\n\n";
    if (!watch.unwritten.empty()) {
        std::string names;
        for (const auto &name : watch.unwritten) names += (names.empty() ? "" : ", ") + name;
        text += "The watched state-edges " + names + " are left out of the tt library (" + settings.left_out +
                ") and listed in " + settings.pending + ". Their models are fitted and watched like the others.\n\n";
    }
    text += "The tolerances in use are given below.\n\n| Value | Kind | Tolerance |\n|---|---|---|\n";
    for (const auto &tolerance : tolerances.items)
        text += "| " + tolerance.value + " | " + kind_name(tolerance.kind) + " | " +
                (tolerance.kind == ToleranceKind::Relative ? formatted("%.3g %%", 100 * tolerance.amount)
                                                           : formatted("%.3g ps/ps", tolerance.amount)) + " |\n";

    int section = 2;
    size_t all_rows = 0, all_outside = 0;
    std::vector<std::string> exact_changes;
    for (const auto &variant : conditions_of(conditions, ConditionKind::Variant)) {
        auto rows = drift_rows(baseline, values_at(settings, watch, variant), tolerances);
        all_rows += rows.size();
        all_outside += outside_count(rows);
        for (const auto &row : rows)
            if (row.exact && row.outside)
                exact_changes.push_back(row.item + " " + row.value + " at " + variant + ": " + row.baseline_text +
                                        " to " + row.now_text);

        // a condition with a netlist of its own shows what the wiring of the layout does
        const Condition &condition = find_condition(conditions, variant);
        std::string about;
        if (condition.netlist == "kit")
            about = variant + " simulates the kit's SPICE netlists, which carry no wiring, in place of the extracted "
                    "ones, and keeps every setting of " + reference + ". Each change is therefore the wiring's effect "
                    "taken away: a negative change means that the extracted wiring raises the value.";
        else if (!condition.netlist.empty())
            about = variant + " simulates the netlists " + condition.netlist + " in place of the catalogue's.";
        text += drift_section(section++, reference, variant, about, rows);
    }

    text += "\n## " + std::to_string(section) + " Summary\n\n" + std::to_string(all_outside) + " of " +
            std::to_string(all_rows) + " rows over the variants lie outside their tolerance against " + reference +
            "; each is marked with an asterisk above. ";
    if (exact_changes.empty()) text += "No sense or form changes.\n";
    else {
        text += "Sense or form changes in:\n\n";
        for (const auto &change : exact_changes) text += "- " + change + "\n";
    }
    write_file(settings.reports + "/drift.md", text);
    std::printf("drift-table: %zu of %zu rows outside against %s, written to %s/drift.md\n", all_outside, all_rows,
                reference.c_str(), settings.reports.c_str());
    return 0;
}

// ----------------------------------------------------------------------
// second readings
// ----------------------------------------------------------------------

// A miss that cells/watch_misses.toml lists for its condition does not fail; a listed one that
// no longer misses does, so that a mended reading leaves the list.
int run_readings(const Settings &settings) {
    WatchList watch = read_watch_list(settings.watch_list, read_catalogue(settings.catalogue));
    auto conditions = watched_conditions(settings);
    auto listed = read_listed_misses(settings.watch_misses, watch, conditions);
    std::vector<std::string> items;
    for (const auto &miss : listed) items.push_back(miss.item);
    check_pending(settings.pending, "miss:watch:", items);

    std::vector<ConditionReadings> all;
    int failures = 0;
    for (const auto &condition : conditions) {
        all.push_back(condition_readings(watch, settings.build, condition));
        auto misses = all.back().misses();
        for (const auto &miss : misses)
            if (miss.listable && is_listed(listed, miss.item, condition))
                std::printf("readings: listed miss %s\n", miss.text.c_str());
        for (const auto &failure : reading_failures(misses, listed, condition)) {
            std::printf("readings: FAIL %s\n", failure.c_str());
            ++failures;
        }
    }
    write_file(settings.reports + "/readings.md", readings_report(all, listed, "kornerwatch readings"));
    std::printf("readings: %zu conditions, %d failing readings\n", all.size(), failures);
    return failures == 0 ? 0 : 1;
}

// ----------------------------------------------------------------------
// supply drop
// ----------------------------------------------------------------------

int run_supply_drop(const Settings &settings) {
    WatchList watch = read_watch_list(settings.watch_list, read_catalogue(settings.catalogue));
    std::string reference = reference_condition;
    std::vector<SupplyDrop> rows;
    int misses = 0;
    for (const auto &name : watch.cell_names()) {
        std::string reference_source = points_path(settings, reference, name);
        std::string dropped_source = points_path(settings, dropped_condition, name);
        Json reference_points = read_json(reference_source);
        Json dropped_points = read_json(dropped_source);
        FittedCell reference_cell = read_params(params_folder(settings, reference) + "/" + name + ".json");
        FittedCell dropped_cell = read_params(params_folder(settings, dropped_condition) + "/" + name + ".json");
        const FixedPoint &fixed = watch.fixed_of(name);

        for (const auto &edge : watch.edges()) {
            if (edge.cell != name) continue;
            bool rise = edge.output_edge == "rise";
            const FittedEdge *before = find_edge(reference_cell, edge.arc, rise);
            const FittedEdge *after = find_edge(dropped_cell, edge.arc, rise);
            if (!before || !after) throw Error(name + ": no fitted model of " + edge.name() + " at both conditions");
            Point direct_before = fixed_runs(reference_points, reference_source, edge, fixed).first;
            Point direct_after = fixed_runs(dropped_points, dropped_source, edge, fixed).first;
            rows.push_back(supply_drop(edge, before->model, after->model, direct_before, direct_after,
                                       training_grid(reference_points, reference_source, edge)));
            const SupplyDrop &row = rows.back();
            std::printf("supply drop %-40s direct %5.1f %%, model %5.1f %%%s\n", edge.name().c_str(),
                        100 * row.direct_increase, 100 * row.model_increase, row.agrees() ? "" : "  DISAGREE");
            misses += !row.agrees();
        }
    }
    write_file(settings.reports + "/supply_drop.md", supply_drop_report(rows, "kornerwatch supply-drop"));
    return misses == 0 ? 0 : 1;
}

}  // namespace kw
