// ----------------------------------------------------------------------
// stage.cpp    Catalogue, bench, run and measure stages
// ----------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "catalogue/catalogue.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "common/settings.hpp"
#include "kit/kitlib.hpp"
#include "kit/units.hpp"
#include "spice/bench.hpp"
#include "spice/cache.hpp"
#include "spice/measure.hpp"
#include "spice/points.hpp"
#include "spice/runner.hpp"
#include "common/report.hpp"
#include "spice/stage.hpp"

namespace kw {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------
// JSON of arcs and points
// ----------------------------------------------------------------------

Json arc_json(const Arc &arc) {
    Json side = Json::array();
    for (const auto &[pin, level] : arc.side) side.push_back({pin, level ? 1 : 0});
    return {{"cell", arc.cell},         {"related", arc.related}, {"output", arc.output},
            {"side", side},             {"positive", arc.positive}, {"id", arc.id()},
            {"when", arc.when()}};
}

Arc arc_from_json(const Json &json, const std::string &source) {
    Arc arc;
    arc.cell = field(json, "cell", source).get<std::string>();
    arc.related = field(json, "related", source).get<std::string>();
    arc.output = field(json, "output", source).get<std::string>();
    arc.positive = field(json, "positive", source).get<bool>();
    for (const auto &pair : field(json, "side", source))
        arc.side.emplace_back(pair.at(0).get<std::string>(), pair.at(1).get<int>() != 0);
    return arc;
}

Json point_json(const BenchPoint &point) {
    return {{"id", point.id},
            {"arc", arc_json(point.arc)},
            {"input_edge", point.input_rise ? "rise" : "fall"},
            {"slew_ps", point.slew_ps},
            {"load_ff", point.load_ff},
            {"kind", kind_name(point.kind)}};
}

BenchPoint point_from_json(const Json &json, const std::string &source) {
    BenchPoint point;
    point.id = field(json, "id", source).get<int>();
    point.arc = arc_from_json(field(json, "arc", source), source);
    point.input_rise = field(json, "input_edge", source).get<std::string>() == "rise";
    point.slew_ps = field(json, "slew_ps", source).get<double>();
    point.load_ff = field(json, "load_ff", source).get<double>();
    std::string kind = field(json, "kind", source).get<std::string>();
    if (kind == "training") point.kind = PointKind::Training;
    else if (kind == "midpoint") point.kind = PointKind::Midpoint;
    else if (kind == "drawn") point.kind = PointKind::Drawn;
    else if (kind == "step") point.kind = PointKind::Step;
    else if (kind == "review") point.kind = PointKind::Review;
    else if (kind == "fixed") point.kind = PointKind::Fixed;
    else throw Error(source + ": unknown point kind " + kind);
    return point;
}

// ----------------------------------------------------------------------
// shared set-up
// ----------------------------------------------------------------------

BenchSetup bench_setup(const Settings &settings) {
    BenchSetup out{find_kit(settings.kit), read_catalogue(settings.catalogue), {}, nullptr, {}};
    out.condition = find_condition(read_conditions(settings.conditions), settings.condition);
    out.library = read_liberty(out.kit.liberty());
    out.header = read_header(*out.library);
    return out;
}

Grid kit_grid(const BenchSetup &setup, const CellSpec &cell) {
    return grid_ps_ff(cell_grid(*setup.library, cell.full_name()), setup.header);
}

DeckInputs deck_inputs(const BenchSetup &setup, const Settings &settings, const CellSpec &cell,
                       const Condition &condition, const Grid &grid) {
    DeckInputs inputs;
    inputs.cell = &cell;
    inputs.subckt = condition_subckt(cell, condition, setup.kit, settings.root);
    inputs.fanout_subckt = condition_subckt(find_cell(setup.catalogue, "inv_1"), condition, setup.kit, settings.root);
    inputs.condition = condition;
    inputs.header = setup.header;
    inputs.models = setup.kit.models();
    inputs.template_dir = settings.templates;
    inputs.side_load_ff = grid.load.front();
    return inputs;
}

RunOptions pool_options(const Settings &settings) {
    std::string init = settings.build + "/init/.spiceinit";
    write_file(init, read_file(settings.templates + "/spiceinit"));
    RunOptions options;
    options.workers = settings.jobs;
    options.command = settings.command;
    options.work_dir = settings.build + "/work";
    options.cache_dir = settings.cache;
    options.init_files = {init};
    return options;
}

int deck_parts(const CellSpec &cell, size_t points) {
    double work = double(points) * cell.point_s;
    int parts = int(std::floor(work / (10 * library_load_s)));
    return std::max(1, parts);
}

// ----------------------------------------------------------------------
// catalogue
// ----------------------------------------------------------------------

int run_catalogue(const Settings &settings) {
    auto cells = read_catalogue(settings.catalogue);
    size_t states = 0;
    Json out = Json::array();
    std::printf("%-10s %6s %12s\n", "cell", "states", "state-edges");
    for (const auto &cell : cells) {
        auto arcs = enumerate_arcs(cell);
        states += arcs.size();
        std::printf("%-10s %6zu %12zu\n", cell.name.c_str(), arcs.size(), 2 * arcs.size());
        for (const auto &arc : arcs) out.push_back(arc_json(arc));
    }
    std::printf("%-10s %6zu %12zu\n", "total", states, 2 * states);
    write_json(settings.build + "/arcs.json", out);
    return 0;
}

// ----------------------------------------------------------------------
// bench
// ----------------------------------------------------------------------

int write_cell_bench(const BenchSetup &set, const Settings &settings, const CellSpec &cell,
                     const std::vector<BenchPoint> &points, bool with_charges) {
    auto arcs = enumerate_arcs(cell);
    Grid grid = kit_grid(set, cell);
    DeckInputs inputs = deck_inputs(set, settings, cell, set.condition, grid);
    double charge_slew = grid.slew[grid.slew.size() / 2];
    auto charges = with_charges ? charge_points(arcs, charge_slew) : std::vector<BenchPoint>{};

    std::string folder = settings.deck_folder(cell.name);
    fs::remove_all(folder);
    make_folder(folder);

    Json decks = Json::array();
    int parts = deck_parts(cell, points.size());
    for (int part = 0; part < parts; ++part) {
        std::vector<BenchPoint> share;
        for (size_t i = part; i < points.size(); i += parts) share.push_back(points[i]);
        std::string file = "delay_" + std::to_string(part) + ".sp";
        write_file(folder + "/" + file, delay_deck(inputs, share));
        Json ids = Json::array();
        for (const auto &point : share) ids.push_back(point.id);
        decks.push_back({{"file", file}, {"bench", "delay"}, {"points", ids}});
    }
    std::vector<BenchPoint> series;
    if (with_charges) {
        Json charge_ids = Json::array();
        for (const auto &point : charges) charge_ids.push_back(point.id);
        write_file(folder + "/charge.sp", charge_deck(inputs, charges));
        decks.push_back({{"file", "charge.sp"}, {"bench", "charge"}, {"points", charge_ids}});

        // the same charges through a series resistor from a near-step source
        if (cell.reference_benches) {
            series = charges;
            for (auto &point : series) point.slew_ps = step_ramp_ps / ramp_ps(1.0, set.header, point.input_rise);
            write_file(folder + "/charge_series.sp", charge_deck(inputs, series, series_kohm));
            decks.push_back({{"file", "charge_series.sp"}, {"bench", "charge_series"}, {"points", charge_ids}});
        }
    }

    Json plan = {{"cell", cell.name}, {"condition", settings.condition}, {"decks", decks}};
    plan["delay_points"] = Json::array();
    plan["charge_points"] = Json::array();
    plan["series_points"] = Json::array();
    for (const auto &point : points) plan["delay_points"].push_back(point_json(point));
    for (const auto &point : charges) plan["charge_points"].push_back(point_json(point));
    for (const auto &point : series) plan["series_points"].push_back(point_json(point));
    write_json(folder + "/plan.json", plan);
    return parts;
}

GridFile committed_grids(const BenchSetup &set, const Settings &settings, const std::string &condition) {
    return read_grids(grids_path(settings.grids, condition), set.catalogue,
                      [&set](const CellSpec &cell) { return kit_grid(set, cell); });
}

int run_bench(const Settings &settings) {
    if (!settings.more_conditions.empty()) throw Error("bench: only a watch bench takes more than one condition");
    if (!settings.library_build.empty()) throw Error("bench: only a watch bench takes the library's points");

    BenchSetup set = bench_setup(settings);
    auto all_review = read_review_points(settings.review_points, set.catalogue,
                                         [&set](const CellSpec &cell) { return kit_grid(set, cell); });
    std::vector<std::string> known;
    for (const auto &condition : read_conditions(settings.conditions)) known.push_back(condition.name);
    check_review_conditions(all_review, known, settings.review_points);
    auto review = review_points_at(all_review, settings.condition);

    // a study trains on a uniform grid of its own slew count; every other run on the committed grid
    std::vector<CellSpec> cells;
    for (const auto &name : settings.cells) cells.push_back(find_cell(set.catalogue, name));
    GridFile grids = settings.slews > 0
                         ? base_grids(cells, [&set](const CellSpec &cell) { return kit_grid(set, cell); },
                                      settings.slews, "study grid of " + std::to_string(settings.slews) + " slews")
                         : committed_grids(set, settings, settings.condition);
    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(set.catalogue, name);
        auto arcs = enumerate_arcs(cell);
        auto points = plan_points(cell, arcs, kit_grid(set, cell), set.header, grids);

        // committed review points, numbered after the plan
        auto review_runs = plan_review_points(cell, arcs, review_points_of(review, name),
                                              points.empty() ? 0 : points.back().id + 1);
        points.insert(points.end(), review_runs.begin(), review_runs.end());

        int parts = write_cell_bench(set, settings, cell, points, true);
        std::printf("bench %s: %zu delay points (%zu review) in %d deck(s), %zu charge points\n", name.c_str(),
                    points.size(), review_runs.size(), parts, 2 * arcs.size());
    }
    return 0;
}

// ----------------------------------------------------------------------
// run
// ----------------------------------------------------------------------

int run_decks(const Settings &settings) {
    std::vector<Job> jobs;
    std::vector<std::string> outs;
    std::vector<std::string> conditions{settings.condition};
    conditions.insert(conditions.end(), settings.more_conditions.begin(), settings.more_conditions.end());
    std::set<std::string> queued;
    for (const auto &condition : conditions) {
        Settings each = settings;
        each.condition = condition;
        for (const auto &name : settings.cells) {
            std::string plan_path = each.deck_folder(name) + "/plan.json";
            Json plan = read_json(plan_path);
            for (const auto &deck : field(plan, "decks", plan_path)) {
                std::string file = deck.at("file").get<std::string>();
                std::string folder = deck.contains("folder") ? deck.at("folder").get<std::string>() : each.deck_folder(name);

                // a shared deck runs once, for all its conditions
                if (!queued.insert(folder + "/" + file).second) continue;
                Job job;
                job.name = (deck.contains("folder") ? fs::path(folder).parent_path().filename().string() : condition) +
                           "/" + name + "/" + file;
                job.deck_path = folder + "/" + file;
                job.points = deck.contains("deck_points") ? deck.at("deck_points").get<int>()
                                                          : int(deck.at("points").size());
                job.ends_point = ends_point;
                jobs.push_back(job);
                outs.push_back(folder + "/" + fs::path(file).stem().string() + ".out");
            }
        }
    }

    // the largest decks first, so that the last deck to start is a short one; a shared deck holds
    // six conditions' points and would otherwise start last
    std::vector<size_t> order(jobs.size());
    for (size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return jobs[a].points > jobs[b].points; });
    std::vector<Job> sorted_jobs;
    std::vector<std::string> sorted_outs;
    for (size_t i : order) {
        sorted_jobs.push_back(jobs[i]);
        sorted_outs.push_back(outs[i]);
    }
    jobs.swap(sorted_jobs);
    outs.swap(sorted_outs);

    RunOptions options = pool_options(settings);

    size_t loads = jobs.size();
    long planned = 0;
    for (const auto &job : jobs) planned += job.points;
    std::string named;
    for (const auto &condition : conditions) named += (named.empty() ? "" : ", ") + condition;
    std::printf("run %s: %zu decks, %zu library loads, %ld points\n", named.c_str(), jobs.size(), loads, planned);
    std::fflush(stdout);

    auto results = run_jobs(jobs, options, [](const std::string &text) { return output_problem(text); });
    int hits = 0;
    for (size_t i = 0; i < results.size(); ++i) {
        write_file(outs[i], read_file(results[i].output));
        hits += results[i].hit;
    }
    std::printf("run %s: %d of %zu decks from the cache\n", named.c_str(), hits, results.size());
    return 0;
}

// ----------------------------------------------------------------------
// measure
// ----------------------------------------------------------------------

namespace {

// Points that a plan takes from another measured file of the same condition, each found by its arc,
// input edge, kind, slew and load (a charge by all but the load), and filed under the plan's id.
void take_points(const Json &taken, const std::string &plan_path, Json &out) {
    std::string file = field(taken, "file", plan_path).get<std::string>();
    std::string condition = field(taken, "condition", plan_path).get<std::string>();
    Json measured = read_json(file);
    std::string measured_condition = field(measured, "condition", file).get<std::string>();
    if (measured_condition != condition)
        throw Error(plan_path + ": takes points of " + condition + " from " + file + ", which holds " + measured_condition);

    using Key = std::tuple<std::string, std::string, std::string, double, double>;
    auto key = [](const Json &row, const std::string &source, bool with_load) {
        return Key{field(field(row, "arc", source), "id", source).get<std::string>(),
                   field(row, "input_edge", source).get<std::string>(), field(row, "kind", source).get<std::string>(),
                   field(row, "slew_ps", source).get<double>(),
                   with_load ? field(row, "load_ff", source).get<double>() : 0.0};
    };
    auto name = [](const Key &key) {
        return std::get<0>(key) + " input " + std::get<1>(key) + " " + std::get<2>(key) + " point at " +
               formatted("%.6g ps, ", std::get<3>(key)) + formatted("%.6g fF", std::get<4>(key));
    };

    for (const char *list : {"points", "charges"}) {
        bool delay = std::string(list) == "points";
        std::map<Key, const Json *> by_key;
        for (const auto &row : field(measured, list, file)) by_key[key(row, file, delay)] = &row;
        for (const auto &json : field(taken, list, plan_path)) {
            BenchPoint point = point_from_json(json, plan_path);
            Json wanted = point_json(point);
            auto found = by_key.find(key(wanted, plan_path, delay));
            if (found == by_key.end())
                throw Error(plan_path + ": " + file + " holds no " + name(key(wanted, plan_path, delay)) +
                            ", which the plan takes; measure that library first");
            Json row = wanted;
            for (const char *value : delay ? std::vector<const char *>{"output_edge", "delay_ps", "out_slew_ps"}
                                           : std::vector<const char *>{"capacitance_ff"})
                row[value] = field(*found->second, value, file);
            out[list].push_back(row);
        }
    }
}

}  // namespace

int run_measure(const Settings &settings) {
    BenchSetup set = bench_setup(settings);
    for (const auto &name : settings.cells) {
        std::string folder = settings.deck_folder(name);
        std::string plan_path = folder + "/plan.json";
        Json plan = read_json(plan_path);

        std::map<int, BenchPoint> delay_points, charge_points_by_id, series_points_by_id;
        for (const auto &json : field(plan, "delay_points", plan_path)) {
            auto point = point_from_json(json, plan_path);
            delay_points[point.id] = point;
        }
        for (const auto &json : field(plan, "charge_points", plan_path)) {
            auto point = point_from_json(json, plan_path);
            charge_points_by_id[point.id] = point;
        }
        for (const auto &json : field(plan, "series_points", plan_path)) {
            auto point = point_from_json(json, plan_path);
            series_points_by_id[point.id] = point;
        }

        Json out = {{"cell", name}, {"condition", settings.condition}};
        out["points"] = Json::array();
        out["charges"] = Json::array();
        out["series_charges"] = Json::array();
        for (const auto &deck : field(plan, "decks", plan_path)) {
            std::string file = deck.at("file").get<std::string>();
            std::string deck_folder = deck.contains("folder") ? deck.at("folder").get<std::string>() : folder;
            std::string source = deck_folder + "/" + fs::path(file).stem().string() + ".out";
            SharedDeck shared_deck;
            const SharedDeck *shared = nullptr;
            if (deck.contains("folder")) {
                shared_deck.vdd = field(deck, "deck_vdd", plan_path).get<double>();
                shared_deck.points = field(deck, "deck_points", plan_path).get<size_t>();
                shared = &shared_deck;
            }
            std::string text = read_file(source);
            std::string bench = deck.at("bench").get<std::string>();
            bool delay = bench == "delay";
            bool series = bench == "charge_series";
            if (!delay && !series && bench != "charge") throw Error(plan_path + ": deck " + file + " has bench " + bench);
            auto &by_id = delay ? delay_points : series ? series_points_by_id : charge_points_by_id;
            std::vector<BenchPoint> points;
            for (const auto &id : deck.at("points")) {
                auto found = by_id.find(id.get<int>());
                if (found == by_id.end()) throw Error(plan_path + ": deck " + file + " names an unplanned point");
                points.push_back(found->second);
            }
            if (delay) {
                auto measured = read_delay_output(text, source, points, set.condition.vdd, set.header.slew_derate, shared);
                for (const auto &point : points) {
                    const auto &m = measured.at(point.id);
                    Json row = point_json(point);
                    row["output_edge"] = m.output_rise ? "rise" : "fall";
                    row["delay_ps"] = m.delay_ps;
                    row["out_slew_ps"] = m.out_slew_ps;
                    out["points"].push_back(row);
                }
            } else {
                auto measured = read_charge_output(text, source, points, set.condition.vdd, shared);
                for (const auto &point : points) {
                    Json row = point_json(point);
                    row["capacitance_ff"] = measured.at(point.id);
                    out[series ? "series_charges" : "charges"].push_back(row);
                }
            }
        }
        if (plan.contains("taken")) take_points(plan.at("taken"), plan_path, out);
        write_json(settings.points_file(name), out);
        std::printf("measure %s: %zu points, %zu charges\n", name.c_str(), out["points"].size(), out["charges"].size());
    }
    return 0;
}

// ----------------------------------------------------------------------
// cost of a point
// ----------------------------------------------------------------------

// ngspice's "Total analysis time" runs on across a session, so the analysis time of a point is
// the step between the readings printed before and after it; the rest of the wall time of the
// run is library load and parsing.
std::vector<double> analysis_readings(const std::string &text, const std::string &source) {
    std::vector<double> out;
    std::istringstream lines(text);
    std::string line;
    const std::string mark = "Total analysis time (seconds) =";
    while (std::getline(lines, line)) {
        auto at = line.find(mark);
        if (at == std::string::npos) continue;
        char *end = nullptr;
        std::string rest = line.substr(at + mark.size());
        double value = std::strtod(rest.c_str(), &end);
        if (end == rest.c_str() || !std::isfinite(value)) throw Error(source + ": unreadable line '" + line + "'");
        out.push_back(value);
    }
    return out;
}

int run_cost(const Settings &settings, int per_corner) {
    if (per_corner < 1) throw Error("cost needs at least one point a corner");
    BenchSetup set = bench_setup(settings);
    std::string folder = settings.build + "/cost";
    fs::remove_all(folder);
    make_folder(folder);
    write_file(folder + "/.spiceinit", read_file(settings.templates + "/spiceinit"));

    struct Corner {
        const char *label;
        bool fast, heavy;
    };
    const Corner corners[] = {{"fast-heavy", true, true}, {"fast-light", true, false},
                              {"slow-heavy", false, true}, {"slow-light", false, false}};

    Json rows = Json::array();
    std::string table, budget;
    double total_points = 0, total_seconds = 0;
    int total_decks = 0;
    char line[256];
    std::printf("%-10s %-12s %10s %10s\n", "cell", "corner", "s/point", "load s");
    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(set.catalogue, name);
        auto arcs = enumerate_arcs(cell);
        Grid grid = grid_ps_ff(cell_grid(*set.library, cell.full_name()), set.header);
        DeckInputs inputs = deck_inputs(set, settings, cell, set.condition, grid);

        // the first state of the cell, both input edges, at each corner of its grid
        std::vector<BenchPoint> points;
        for (const auto &corner : corners)
            for (int i = 0; i < per_corner; ++i) {
                BenchPoint point;
                point.id = int(points.size());
                point.arc = arcs.front();
                point.input_rise = (i % 2) == 0;
                point.slew_ps = corner.fast ? grid.slew.front() : grid.slew.back();
                point.load_ff = corner.heavy ? grid.load.back() : grid.load.front();
                points.push_back(point);
            }
        std::string deck = delay_deck(inputs, points);
        for (size_t at = deck.find("echo \"kwbegin"); at != std::string::npos; at = deck.find("echo \"kwbegin", at + 20))
            deck.insert(at, "rusage time\n");
        deck.insert(deck.find("echo \"kwdone"), "rusage time\n");
        write_file(folder + "/" + name + ".sp", deck);

        auto start = std::chrono::steady_clock::now();
        std::string command = "cd " + folder + " && ngspice -b " + name + ".sp > " + name + ".txt 2>&1";
        if (std::system(command.c_str()) != 0) throw Error("cost deck of " + name + " failed: see " + folder);
        double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        std::string source = folder + "/" + name + ".txt";
        std::string text = read_file(source);
        std::string problem = output_problem(text);
        if (!problem.empty()) throw Error(source + ": " + problem);
        auto readings = analysis_readings(text, source);
        if (readings.size() != points.size() + 1)
            throw Error(source + ": " + std::to_string(readings.size()) + " analysis times for " +
                        std::to_string(points.size()) + " points");

        // before the first point nothing has run, so its reading is the zero of the session
        double load_s = wall - (readings.back() - readings.front());
        double worst_point = 0;
        for (size_t c = 0; c < 4; ++c) {
            double spent = readings[(c + 1) * per_corner] - readings[c * per_corner];
            double per_point = spent / per_corner;
            std::printf("%-10s %-12s %10.3f %10.2f\n", name.c_str(), corners[c].label, per_point, load_s);
            std::fflush(stdout);
            rows.push_back({{"cell", name},
                            {"corner", corners[c].label},
                            {"slew_ps", points[c * per_corner].slew_ps},
                            {"load_ff", points[c * per_corner].load_ff},
                            {"seconds_per_point", per_point},
                            {"load_seconds", load_s},
                            {"points", per_corner}});
            std::snprintf(line, sizeof line, "| %s | %s | %.0f | %.1f | %.3f | %.1f |\n", name.c_str(), corners[c].label,
                          points[c * per_corner].slew_ps, points[c * per_corner].load_ff, per_point, load_s);
            table += line;
            worst_point = std::max(worst_point, per_point);
        }

        // a whole characterisation: the planned points a state-edge and the step points where the
        // cell has reference benches, delay decks sized by the split rule, one charge deck and the series one
        double steps = cell.reference_benches ? double(std::size(step_load_factors)) : 0.0;
        double planned = (edge_points + steps) * 2 * double(arcs.size());
        CellSpec sized = cell;
        sized.point_s = worst_point;
        int decks = deck_parts(sized, size_t(planned)) + (cell.reference_benches ? 2 : 1);
        double seconds = planned * worst_point + decks * load_s;
        std::snprintf(line, sizeof line, "| %s | %zu | %.0f | %d | %.0f |\n", name.c_str(), 2 * arcs.size(), planned,
                      decks, seconds);
        budget += line;
        total_points += planned;
        total_seconds += seconds;
        total_decks += decks;
    }
    write_json(folder + "/cost.json", rows);

    std::snprintf(line, sizeof line, "| all | | %.0f | %d | %.0f |\n", total_points, total_decks, total_seconds);
    budget += line;
    std::string text = report_head("Cost of a point", "make cost (kornerwatch cost --points " +
                                                          std::to_string(per_corner) + ")");
    text += "## 1 Time per point\n\nEach cell's first state is run at the four corners of its kit grid, " +
            std::to_string(per_corner) + " points a corner with both input edges, in one ngspice process with one "
            "thread. The time of a point is the step in ngspice's own analysis time across it, settle reruns "
            "included. The load time is the rest of the run's wall time, mostly the loading of sky130.lib.spice.\n\n";
    text += "| Cell | Corner | Slew (ps) | Load (fF) | s per point | Load (s) |\n|---|---|---|---|---|---|\n" + table;
    text += "\n## 2 Budget of the first library at " + settings.condition + "\n\nThe table below takes each cell's "
            "slowest corner for every one of its " + std::to_string(edge_points) + " points a state-edge (" +
            std::to_string(training_count) + " training, " + std::to_string(midpoint_count) + " midpoints, " + std::to_string(drawn_count) +
            " drawn), " + std::to_string(std::size(step_load_factors)) + " step points more a state-edge in a cell "
            "with reference benches, and one library load per delay deck, "
            "per charge deck and per series-resistor deck. The charge points, a few a cell, are not counted. It is "
            "CPU time on one core.\n\n";
    text += "| Cell | State-edges | Points | Decks | CPU s |\n|---|---|---|---|---|\n" + budget;
    write_file(settings.reports + "/point_cost.md", text);
    return 0;
}

}  // namespace kw
