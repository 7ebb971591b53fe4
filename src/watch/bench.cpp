// ----------------------------------------------------------------------
// bench.cpp    Decks and point plans of the watched states
// ----------------------------------------------------------------------
#include "watch/bench.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <string>

#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "spice/points.hpp"
#include "spice/stage.hpp"
#include "watch/watch_list.hpp"

namespace kw {

namespace fs = std::filesystem;

std::vector<BenchPoint> plan_watch_points(const std::vector<Arc> &watched, const LibHeader &header,
                                          double fixed_slew_ps, double second_slew_ps, double fixed_load_ff,
                                          bool with_training, const GridFile &grids) {
    std::vector<BenchPoint> out;
    for (const auto &arc : watched)
        for (bool rise : {true, false}) {
            auto add = [&](double slew, double load, PointKind kind) { add_point(out, arc, rise, slew, load, kind); };
            const EdgeGrid &grid = grids.of(arc.cell, arc.id(), output_rise_of(arc, rise));
            if (with_training)
                for (double slew : grid.slews_ps)
                    for (double load : grid.loads_ff) add(slew, load, PointKind::Training);
            add(fixed_slew_ps, fixed_load_ff, PointKind::Fixed);
            add(second_slew_ps, fixed_load_ff, PointKind::Fixed);
            double step_slew = step_ramp_ps / ramp_ps(1.0, header, rise);
            for (double load : step_loads(grid.loads_ff.back())) add(step_slew, load, PointKind::Step);
        }
    return out;
}

std::vector<BenchPoint> plan_watch_points(const std::vector<Arc> &watched, const Grid &range, const LibHeader &header,
                                          double fixed_slew_ps, double second_slew_ps, double fixed_load_ff,
                                          bool with_training, int slew_count) {
    if (slew_count < 2) throw Error("a training grid needs two slews, not " + std::to_string(slew_count));
    GridFile uniform;
    uniform.path = "base grid of " + std::to_string(slew_count) + " slews";
    EdgeGrid grid = base_grid(range, slew_count);
    for (const auto &arc : watched)
        for (const char *edge : {"rise", "fall"}) uniform.rows.push_back({arc.cell, arc.id(), edge, grid, 0, 0});
    return plan_watch_points(watched, header, fixed_slew_ps, second_slew_ps, fixed_load_ff, with_training, uniform);
}

// ----------------------------------------------------------------------
// watch bench
// ----------------------------------------------------------------------

namespace {

// ids of a shared deck's conditions lie apart by this stride, so that every point of the deck has its own
constexpr int shared_id_stride = 100000;

// conditions share decks only where both the model section and the netlist are the same
bool shares_decks(const Condition &one, const Condition &other) {
    return one.section == other.section && one.netlist == other.netlist;
}

}  // namespace

// The watched states of each cell at every condition given. Conditions of one model section share
// their decks, because loading sky130.lib.spice costs as much as a cell's whole watch plan; a
// condition alone in its section, or with a netlist of its own, keeps decks of its own. With a
// library folder, the condition's training points and charges are taken from that library's
// measured points instead of being simulated again.
int run_watch_bench(const Settings &settings) {
    BenchSetup set = bench_setup(settings);
    int slews = settings.slews > 0 ? settings.slews : training_slews;
    WatchList watch = read_watch_list(settings.watch_list, set.catalogue);
    auto all = read_conditions(settings.conditions);

    // conditions by model section and netlist, in the order given
    std::vector<std::vector<Condition>> groups;
    std::vector<std::string> names{settings.condition};
    names.insert(names.end(), settings.more_conditions.begin(), settings.more_conditions.end());
    for (size_t i = 0; i < names.size(); ++i) {
        const Condition &condition = find_condition(all, names[i]);
        if (std::find(names.begin(), names.begin() + i, names[i]) != names.begin() + i)
            throw Error("bench: condition " + names[i] + " is given twice");
        auto group = std::find_if(groups.begin(), groups.end(),
                                  [&](const auto &each) { return shares_decks(each.front(), condition); });
        if (group != groups.end()) group->push_back(condition);
        else groups.push_back({condition});
    }

    // the library's points are of its own condition and netlists
    bool taken = !settings.library_build.empty();
    if (taken && names.size() != 1)
        throw Error("bench: a watch bench that takes the library's points runs one condition, not " +
                    std::to_string(names.size()));
    if (taken && !set.condition.netlist.empty())
        throw Error("bench: condition " + set.condition.name + " names a netlist of its own, so it cannot take the "
                    "library's points, which were simulated on the catalogue's netlists");

    // every condition trains on the reference's committed grid, as the variants' fits start from its answer
    GridFile grids = settings.slews > 0
                         ? base_grids(set.catalogue, [&set](const CellSpec &cell) { return kit_grid(set, cell); }, slews,
                                      "study grid of " + std::to_string(slews) + " slews")
                         : committed_grids(set, settings, reference_condition);

    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(set.catalogue, name);
        auto arcs = enumerate_arcs(cell);
        Grid grid = kit_grid(set, cell);
        const FixedPoint &fixed = watch.fixed_of(name);
        check_fixed_point(name, fixed, grid, slews);
        std::vector<Arc> watched;
        for (const auto &row : watch.arcs_of(name))
            for (const auto &arc : arcs)
                if (arc.id() == row.arc) watched.push_back(arc);
        for (const auto &arc : watched)
            for (bool rise : {true, false}) check_fixed_lines(fixed, grids.row_of(name, arc.id(), rise), grids.path);
        double charge_slew = grid.slew[grid.slew.size() / 2];

        for (const auto &group : groups) {
            bool shared = group.size() > 1;
            std::vector<ConditionPoints> delays, charges;
            for (size_t k = 0; k < group.size(); ++k) {
                DeckInputs inputs = deck_inputs(set, settings, cell, group[k], grid);
                auto points = plan_watch_points(watched, set.header, fixed.slew_ps, fixed.second_slew_ps,
                                                fixed.load_ff, !taken, grids);
                auto charge = taken ? std::vector<BenchPoint>{} : charge_points(arcs, charge_slew);
                for (auto &point : points) point.id += int(k) * shared_id_stride;
                for (auto &point : charge) point.id += int(k) * shared_id_stride;
                delays.push_back({inputs, points});
                charges.push_back({inputs, charge});
            }

            Settings first = settings;
            first.condition = group.front().name;
            std::string deck_folder = shared ? settings.build + "/decks/shared_" + group.front().name + "/" + name
                                             : first.deck_folder(name);
            fs::remove_all(deck_folder);
            make_folder(deck_folder);

            // A shared deck is not split, so that each condition's points reach the fit in plan order,
            // as from a deck of its own: the same points of fa_1 in the order of three parts moved the
            // fitted k of A to SUM (B and CIN low, output fall) at vdd_1v62 by 0.00058 ps/ps, past its
            // drift tolerance. Each part takes every parts-th point of each condition.
            size_t total = 0;
            for (const auto &part : delays) total += part.points.size();
            int parts = shared ? 1 : deck_parts(cell, total);
            std::vector<Json> decks(group.size(), Json::array());
            auto add_deck = [&](const std::string &file, const char *bench, const std::vector<ConditionPoints> &share) {
                size_t count = 0;
                for (const auto &part : share) count += part.points.size();
                for (size_t k = 0; k < group.size(); ++k) {
                    Json ids = Json::array();
                    for (const auto &point : share[k].points) ids.push_back(point.id);
                    Json deck = {{"file", file}, {"bench", bench}, {"points", ids}};
                    if (shared) {
                        deck["folder"] = deck_folder;
                        deck["deck_points"] = count;
                        deck["deck_vdd"] = group.front().vdd;
                    }
                    decks[k].push_back(deck);
                }
            };
            for (int part = 0; part < parts; ++part) {
                std::vector<ConditionPoints> share;
                for (const auto &each : delays) {
                    share.push_back({each.inputs, {}});
                    for (size_t i = part; i < each.points.size(); i += parts) share.back().points.push_back(each.points[i]);
                }
                std::string file = "delay_" + std::to_string(part) + ".sp";
                write_file(deck_folder + "/" + file, shared_delay_deck(share));
                add_deck(file, "delay", share);
            }
            if (!taken) {
                write_file(deck_folder + "/charge.sp", shared_charge_deck(charges));
                add_deck("charge.sp", "charge", charges);
            }

            for (size_t k = 0; k < group.size(); ++k) {
                Settings each = settings;
                each.condition = group[k].name;
                std::string folder = each.deck_folder(name);
                if (shared) {
                    fs::remove_all(folder);
                    make_folder(folder);
                }
                Json plan = {{"cell", name}, {"condition", group[k].name}, {"decks", decks[k]}};
                plan["delay_points"] = Json::array();
                plan["charge_points"] = Json::array();
                for (const auto &point : delays[k].points) plan["delay_points"].push_back(point_json(point));
                for (const auto &point : charges[k].points) plan["charge_points"].push_back(point_json(point));
                plan["series_points"] = Json::array();

                // the library's training points of the watched states and its charges, named exactly
                if (taken) {
                    Settings library = settings;
                    library.build = settings.library_build;
                    auto wanted = plan_watch_points(watched, set.header, fixed.slew_ps, fixed.second_slew_ps,
                                                    fixed.load_ff, true, grids);
                    int id = int(delays[k].points.size());
                    Json points = Json::array();
                    for (auto point : wanted)
                        if (point.kind == PointKind::Training) {
                            point.id = id++;
                            points.push_back(point_json(point));
                        }
                    Json charge = Json::array();
                    for (auto point : charge_points(arcs, charge_slew)) {
                        point.id = id++;
                        charge.push_back(point_json(point));
                    }
                    plan["taken"] = {{"file", library.points_file(name)},
                                     {"condition", group[k].name},
                                     {"points", points},
                                     {"charges", charge}};
                }
                write_json(folder + "/plan.json", plan);
            }
            std::printf("bench %s at %s: %zu delay points in %d deck(s)%s%s\n", name.c_str(),
                        group.size() == 1 ? group.front().name.c_str() : ("every " + group.front().section + " condition").c_str(),
                        total, parts, shared ? ", shared" : "",
                        taken ? ", training points and charges taken from the library" : "");
        }
    }
    return 0;
}

}  // namespace kw
