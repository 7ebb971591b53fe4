// ----------------------------------------------------------------------
// stage.cpp    Watcher stages: readings, supply drop, baselines, drift
// ----------------------------------------------------------------------
#include <cstdio>
#include <string>
#include <vector>

#include "catalogue/catalogue.hpp"
#include "catalogue/left_out.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "fit/params.hpp"
#include "spice/bench.hpp"
#include "watch/readings.hpp"
#include "watch/supply_drop.hpp"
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

}  // namespace

// ----------------------------------------------------------------------
// second readings
// ----------------------------------------------------------------------

int run_readings(const Settings &settings) {
    WatchList watch = read_watch_list(settings.watch_list, read_catalogue(settings.catalogue));
    std::vector<ConditionReadings> all;
    int misses = 0;
    for (const auto &condition : watched_conditions(settings)) {
        all.push_back(condition_readings(watch, settings.build, condition));
        for (const auto &miss : all.back().misses()) {
            std::printf("readings: MISS %s\n", miss.c_str());
            ++misses;
        }
    }
    write_file(settings.reports + "/readings.md", readings_report(all, "kornerwatch readings"));
    std::printf("readings: %zu conditions, %d readings outside their limits\n", all.size(), misses);
    return misses == 0 ? 0 : 1;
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
