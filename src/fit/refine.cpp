// ----------------------------------------------------------------------
// refine.cpp    Training grids refined where each state-edge's model misses
// ----------------------------------------------------------------------
#include "fit/refine.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <tuple>

#include "catalogue/catalogue.hpp"
#include "catalogue/review_points.hpp"
#include "common/error.hpp"
#include "common/parallel.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "fit/forms.hpp"
#include "fit/model.hpp"
#include "fit/training.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"
#include "spice/stage.hpp"

namespace kw {

namespace fs = std::filesystem;

// ----------------------------------------------------------------------
// insertion rule
// ----------------------------------------------------------------------

namespace {

// interval of a sorted axis whose geometric middle is value, or throws
std::size_t interval_of(const std::vector<double> &lines, double value, const char *axis, const std::string &name) {
    for (std::size_t i = 0; i + 1 < lines.size(); ++i) {
        double middle = std::sqrt(lines[i] * lines[i + 1]);
        if (std::fabs(middle - value) <= 1e-9 * middle) return i;
    }
    throw Error(name + ": " + axis + " " + formatted("%.6g", value) + " is not the middle of an interval of its grid");
}

// interval of a sorted axis that holds value strictly inside it, none for a value on a line, or
// throws for a value outside the axis
constexpr std::size_t on_line = std::size_t(-1);

std::size_t interval_holding(const std::vector<double> &lines, double value, const char *axis, const std::string &name) {
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (std::fabs(lines[i] - value) <= 1e-9 * lines[i]) return on_line;
        if (i + 1 < lines.size() && lines[i] < value && value < lines[i + 1]) return i;
    }
    throw Error(name + ": review point's " + axis + " " + formatted("%.6g", value) + " lies outside its grid");
}

}  // namespace

Insertion plan_insertion(const GridRow &row, const std::vector<PointError> &errors, int round,
                         const std::vector<double> &fixed_slews, const std::vector<double> &fixed_loads) {
    if (round < 1 || round > refine_rounds)
        throw Error(row.name() + ": round " + std::to_string(round) + " is not run; the refinement stops after " +
                    std::to_string(refine_rounds) + " rounds");
    // worst judged point of every slew interval and of every load interval that asks for a line
    std::map<std::size_t, PointError> slew_asks, load_asks;
    auto worse = [](const PointError &a, const PointError &b) {
        return std::tie(a.ratio, b.slew_ps, b.load_ff) > std::tie(b.ratio, a.slew_ps, a.load_ff);
    };
    for (const auto &error : errors) {
        if (!std::isfinite(error.ratio) || error.ratio < 0)
            throw Error(row.name() + ": error " + formatted("%g", error.ratio) + " at " + formatted("%.6g", error.slew_ps) +
                        " ps, " + formatted("%.6g", error.load_ff) + " fF is not a finite ratio");
        std::size_t i, j;
        if (error.review) {
            i = interval_holding(row.grid.slews_ps, error.slew_ps, "slew", row.name());
            j = interval_holding(row.grid.loads_ff, error.load_ff, "load", row.name());
            if (i == on_line && j == on_line)
                throw Error(row.name() + ": review point at " + formatted("%.6g", error.slew_ps) + " ps, " +
                            formatted("%.6g", error.load_ff) + " fF is a training point of its grid");
        } else {
            i = interval_of(row.grid.slews_ps, error.slew_ps, "slew", row.name());
            j = interval_of(row.grid.loads_ff, error.load_ff, "load", row.name());
        }
        if (!(error.ratio > refine_share)) continue;
        auto take = [&](std::map<std::size_t, PointError> &asks, std::size_t at) {
            if (at == on_line) return;
            auto found = asks.find(at);
            if (found == asks.end() || worse(error, found->second)) asks[at] = error;
        };
        take(slew_asks, i);
        take(load_asks, j);
    }

    Insertion out;
    auto choose = [&](const std::map<std::size_t, PointError> &asks, const std::vector<double> &lines,
                      const std::vector<double> &fixed, int held, bool slew_axis) {
        std::vector<std::pair<std::size_t, PointError>> order(asks.begin(), asks.end());
        std::stable_sort(order.begin(), order.end(), [&](const auto &a, const auto &b) {
            if (a.second.ratio != b.second.ratio) return a.second.ratio > b.second.ratio;
            return a.first < b.first;
        });
        const char *axis = slew_axis ? "slew" : "load";
        const char *unit = slew_axis ? "ps" : "fF";
        std::vector<GridLine> taken;
        for (const auto &[at, cause] : order) {
            double value = std::sqrt(lines[at] * lines[at + 1]);
            std::string line = std::string(axis) + " line " + formatted("%.6g", value) + " " + unit;
            if (near_fixed(value, fixed)) {
                out.refused.push_back(line + ": within " + formatted("%g", 100 * fixed_clearance) +
                                      " percent of a watched fixed " + axis + " (DR4)");
                continue;
            }
            if (held + int(taken.size()) >= refine_axis_lines) {
                out.refused.push_back(line + ": the axis holds " + std::to_string(refine_axis_lines) + " inserted lines");
                continue;
            }
            taken.push_back({slew_axis, value, cause});
        }
        std::sort(taken.begin(), taken.end(), [](const GridLine &a, const GridLine &b) { return a.value < b.value; });
        out.lines.insert(out.lines.end(), taken.begin(), taken.end());
    };
    choose(slew_asks, row.grid.slews_ps, fixed_slews, row.inserted_slews, true);
    choose(load_asks, row.grid.loads_ff, fixed_loads, row.inserted_loads, false);
    return out;
}

GridRow apply_insertion(GridRow row, const Insertion &insertion) {
    for (const auto &line : insertion.lines) {
        auto &lines = line.slew_axis ? row.grid.slews_ps : row.grid.loads_ff;
        lines.insert(std::upper_bound(lines.begin(), lines.end(), line.value), line.value);
        ++(line.slew_axis ? row.inserted_slews : row.inserted_loads);
    }
    return row;
}

std::vector<ReviewPoint> judged_review_points(const std::vector<ReviewPoint> &rows, const std::string &condition,
                                              const std::string &cell, const std::vector<std::string> &arcs,
                                              const std::string &output_edge) {
    std::vector<ReviewPoint> out;
    for (const auto &row : review_points_at(rows, condition))
        if (row.found.empty() && row.cell == cell && row.output_edge == output_edge &&
            std::find(arcs.begin(), arcs.end(), row.arc) != arcs.end())
            out.push_back(row);
    return out;
}

// ----------------------------------------------------------------------
// make refine
// ----------------------------------------------------------------------

namespace {

// one state-edge of a refined cell
struct Edge {
    const CellSpec *cell = nullptr;
    Arc arc;
    bool input_rise = true;
    bool output_rise = true;
    Form form = Form::OneStage;
    std::size_t unit = 0;
    EdgeModel model;
};

// the state-edges that share one grid: a state-edge of a cell with when, or every state of one
// related pin, output and output edge of a cell without when
struct Unit {
    const CellSpec *cell = nullptr;
    GridRow row;                              // grid of the first state; written for every state
    std::vector<std::size_t> edges;
    std::vector<double> fixed_slews, fixed_loads;
    bool changed = true;                      // fitted again in the next round
    std::vector<double> worst_midpoint;       // worst midpoint of each round's fit
    std::vector<std::pair<double, double>> listed;      // review points listed by hand, judged every round
    std::vector<std::vector<double>> listed_ratio;      // each listed point's ratio at each round's fit
    std::vector<GridLine> inserted;
    std::vector<int> inserted_round;
    std::vector<std::string> refused;
    double worst_review = 0;                  // final model at the points left off the final grid
    int review_count = 0;

    std::string name() const {
        if (cell->conditional) return row.name();
        std::string pin = row.arc.substr(0, row.arc.find('-'));
        std::string rest = row.arc.substr(row.arc.find('-') + 1);
        return cell->name + " " + pin + "-" + rest.substr(0, rest.find('-')) + " (every state) output " + row.output_edge;
    }
};

using RunKey = std::tuple<std::string, std::string, bool, double, double>;   // cell, arc, input edge, slew, load

struct Measured {
    std::map<RunKey, Point> runs;
    std::map<RunKey, int> round_of;
};

RunKey key_of(const Edge &edge, double slew, double load) {
    return {edge.cell->name, edge.arc.id(), edge.input_rise, slew, load};
}

std::vector<std::pair<double, double>> training_of(const EdgeGrid &grid) {
    std::vector<std::pair<double, double>> out;
    for (double slew : grid.slews_ps)
        for (double load : grid.loads_ff) out.emplace_back(slew, load);
    return out;
}

const Point &run_at(const Measured &measured, const Edge &edge, double slew, double load) {
    auto found = measured.runs.find(key_of(edge, slew, load));
    if (found == measured.runs.end())
        throw Error("refine: " + edge.cell->name + " " + edge.arc.id() + " input " + edge_name(edge.input_rise) + " at " +
                    formatted("%.6g", slew) + " ps, " + formatted("%.6g", load) + " fF was not run");
    return found->second;
}

double point_ratio(const EdgeModel &model, const Point &point) {
    double delay = std::fabs(model.delay(point.slew_ps, point.load_ff) - point.delay_ps) / bound_ps(point.delay_ps);
    double slew = std::fabs(model.slew(point.slew_ps, point.load_ff) - point.out_slew_ps) / bound_ps(point.out_slew_ps);
    if (!std::isfinite(delay) || !std::isfinite(slew)) throw Error("refine: an error ratio is not finite");
    return std::max(delay, slew);
}

// the points of a round that are not yet run, benched, run and read into measured
void run_round(const BenchSetup &set, const Settings &settings, const std::vector<Edge> &edges,
               const std::vector<Unit> &units, int round, Measured &measured, std::vector<int> &points_run) {
    Settings each = settings;
    each.build = settings.build + "/refine/" + settings.condition + "/round" + std::to_string(round);
    each.cells.clear();
    std::map<std::string, std::vector<BenchPoint>> plans;
    for (const auto &edge : edges) {
        const Unit &unit = units[edge.unit];
        if (!unit.changed) continue;
        auto &plan = plans[edge.cell->name];
        std::set<std::pair<double, double>> planned;
        auto add = [&](double slew, double load, PointKind kind) {
            if (measured.runs.count(key_of(edge, slew, load)) || !planned.insert({slew, load}).second) return;
            add_point(plan, edge.arc, edge.input_rise, slew, load, kind);
        };
        for (auto [slew, load] : training_of(unit.row.grid)) add(slew, load, PointKind::Training);
        for (auto [slew, load] : grid_midpoints(unit.row.grid)) add(slew, load, PointKind::Midpoint);
        for (auto [slew, load] : unit.listed) add(slew, load, PointKind::Review);
    }
    int count = 0;
    for (const auto &[name, plan] : plans) {
        if (plan.empty()) continue;
        write_cell_bench(set, each, find_cell(set.catalogue, name), plan, false);
        each.cells.push_back(name);
        count += int(plan.size());
    }
    points_run.push_back(count);
    std::printf("refine %s round %d: %d points to run in %zu cell(s)\n", settings.condition.c_str(), round, count,
                each.cells.size());
    if (each.cells.empty()) return;
    if (run_decks(each) != 0) throw Error("refine: round " + std::to_string(round) + ": a deck failed");
    if (run_measure(each) != 0) throw Error("refine: round " + std::to_string(round) + ": measuring failed");

    for (const auto &name : each.cells) {
        std::string source = each.points_file(name);
        Json read = read_json(source);
        for (const auto &row : field(read, "points", source)) {
            Arc arc = arc_from_json(field(row, "arc", source), source);
            bool input_rise = field(row, "input_edge", source).get<std::string>() == "rise";
            bool output_rise = field(row, "output_edge", source).get<std::string>() == "rise";
            if (output_rise != output_rise_of(arc, input_rise))
                throw Error(source + ": " + arc.id() + " input " + edge_name(input_rise) + " gave an output " +
                            edge_name(output_rise) + ", against its sense");
            Point point;
            point.slew_ps = field(row, "slew_ps", source).get<double>();
            point.load_ff = field(row, "load_ff", source).get<double>();
            point.delay_ps = field(row, "delay_ps", source).get<double>();
            point.out_slew_ps = field(row, "out_slew_ps", source).get<double>();
            RunKey key{name, arc.id(), input_rise, point.slew_ps, point.load_ff};
            measured.runs[key] = point;
            measured.round_of[key] = round;
        }
    }
}

}  // namespace

// the refinement's rows of one condition between these lines, replaced by each run at that condition
namespace {

std::string section_begin(const std::string &condition) {
    return "# ---- make refine CONDITION=" + condition + ": the rows from here to the next such line are generated ----";
}
std::string section_end(const std::string &condition) {
    return "# ---- end of the rows of make refine CONDITION=" + condition + " ----";
}

}  // namespace

std::string with_refined_points(const std::string &text, const std::string &condition,
                                const std::vector<ReviewPoint> &points, const std::string &head, const std::string &path) {
    std::string begin = section_begin(condition), end = section_end(condition);
    std::string out = text;
    auto from = out.find(begin);
    if (from == std::string::npos) {
        if (out.find(end) != std::string::npos)
            throw Error(path + ": the refinement's rows of " + condition + " have an end and no start");
    } else {
        auto to = out.find(end, from);
        if (to == std::string::npos)
            throw Error(path + ": the refinement's rows of " + condition + " have a start and no end");
        to += end.size();
        if (to < out.size() && out[to] == '\n') ++to;
        out = out.substr(0, from) + out.substr(to);
    }
    while (!out.empty() && out.back() == '\n') out.pop_back();

    out += "\n\n" + begin + "\n" + head + "\n";
    for (const auto &point : points) {
        out += "\n[[point]]\n";
        out += "cell      = \"" + point.cell + "\"\n";
        out += "arc       = \"" + point.arc + "\"\n";
        out += "output    = \"" + point.output_edge + "\"\n";
        out += "slew_ps   = " + exact_number(point.slew_ps) + "\n";
        out += "load_ff   = " + exact_number(point.load_ff) + "\n";
        out += "condition = \"" + condition + "\"\n";
        out += "found     = \"refine\"\n";
        out += "note      = \"" + point.note + "\"\n";
    }
    return out + "\n" + end + "\n";
}

int run_refine(const Settings &settings, const std::vector<FixedLines> &fixed) {
    BenchSetup set = bench_setup(settings);
    FormFile forms = read_forms(settings.forms, set.catalogue);
    auto range = [&set](const CellSpec &cell) { return kit_grid(set, cell); };
    auto review_rows = read_review_points(settings.review_points, set.catalogue, range);

    // state-edges and the units that share a grid
    std::vector<Edge> edges;
    std::vector<Unit> units;
    std::map<std::tuple<std::string, std::string, std::string, bool>, std::size_t> unit_of;
    for (const auto &name : settings.cells) {
        const CellSpec &cell = find_cell(set.catalogue, name);
        bool internal = internal_stage(set.kit, cell, settings.root);
        if (!internal) check_no_rows(forms, name);
        EdgeGrid base = base_grid(range(cell));
        for (const auto &arc : enumerate_arcs(cell))
            for (bool input_rise : {true, false}) {
                Edge edge;
                edge.cell = &cell;
                edge.arc = arc;
                edge.input_rise = input_rise;
                edge.output_rise = output_rise_of(arc, input_rise);
                edge.form = internal ? form_of(forms, name, arc.id(), edge_name(edge.output_rise)) : Form::OneStage;
                std::tuple<std::string, std::string, std::string, bool> key{
                    name, arc.related, arc.output + (cell.conditional ? "/" + arc.id() : ""), edge.output_rise};
                auto [at, fresh] = unit_of.insert({key, units.size()});
                if (fresh) {
                    Unit unit;
                    unit.cell = &cell;
                    unit.row = {name, arc.id(), edge_name(edge.output_rise), base, 0, 0};
                    units.push_back(unit);
                }
                edge.unit = at->second;
                Unit &unit = units[edge.unit];
                unit.edges.push_back(edges.size());
                for (const auto &lines : fixed)
                    if (lines.cell == name && std::count(lines.arcs.begin(), lines.arcs.end(), arc.id())) {
                        unit.fixed_slews.insert(unit.fixed_slews.end(), lines.slews_ps.begin(), lines.slews_ps.end());
                        unit.fixed_loads.insert(unit.fixed_loads.end(), lines.loads_ff.begin(), lines.loads_ff.end());
                    }
                edges.push_back(edge);
            }
    }

    // review points listed by hand for each unit's state-edges, judged with its midpoints
    for (auto &unit : units) {
        std::vector<std::string> arcs;
        for (std::size_t k : unit.edges) arcs.push_back(edges[k].arc.id());
        std::set<std::pair<double, double>> seen;
        for (const auto &row : judged_review_points(review_rows, settings.condition, unit.row.cell, arcs,
                                                    unit.row.output_edge))
            if (seen.insert({row.slew_ps, row.load_ff}).second) unit.listed.emplace_back(row.slew_ps, row.load_ff);
    }

    Measured measured;
    std::vector<int> points_run;
    for (int round = 0; round <= refine_rounds; ++round) {
        run_round(set, settings, edges, units, round, measured, points_run);

        // fit every state-edge whose grid changed, on the training points of its grid in sorted order
        std::vector<std::size_t> fitted;
        for (std::size_t k = 0; k < edges.size(); ++k)
            if (units[edges[k].unit].changed) fitted.push_back(k);
        parallel_for(fitted.size(), settings.jobs, [&](std::size_t n) {
            Edge &edge = edges[fitted[n]];
            std::vector<Point> points;
            for (auto [slew, load] : training_of(units[edge.unit].row.grid))
                points.push_back(run_at(measured, edge, slew, load));
            std::sort(points.begin(), points.end(), [](const Point &a, const Point &b) {
                return std::tie(a.slew_ps, a.load_ff, a.delay_ps, a.out_slew_ps) <
                       std::tie(b.slew_ps, b.load_ff, b.delay_ps, b.out_slew_ps);
            });
            try {
                edge.model = fit_edge(points, edge.form, ramp_ps(1.0, set.header, edge.input_rise)).model;
            } catch (const Error &error) {
                throw Error("refine: " + edge.cell->name + " " + edge.arc.id() + " output " +
                            edge_name(edge.output_rise) + ", round " + std::to_string(round) + ": " + error.what());
            }
        });

        // each unit's midpoints and listed review points against its states' models, and the lines
        // of the next round
        bool any = false;
        for (auto &unit : units) {
            auto ratio_at = [&](double slew, double load) {
                double ratio = 0;
                for (std::size_t k : unit.edges)
                    ratio = std::max(ratio, point_ratio(edges[k].model, run_at(measured, edges[k], slew, load)));
                return ratio;
            };
            std::vector<PointError> errors;
            double worst = 0;
            for (auto [slew, load] : grid_midpoints(unit.row.grid)) {
                double ratio = ratio_at(slew, load);
                errors.push_back({slew, load, ratio, false});
                worst = std::max(worst, ratio);
            }
            unit.worst_midpoint.push_back(worst);
            unit.listed_ratio.emplace_back();
            for (auto [slew, load] : unit.listed) {
                double ratio = ratio_at(slew, load);
                errors.push_back({slew, load, ratio, true});
                unit.listed_ratio.back().push_back(ratio);
            }
            unit.changed = false;
            if (round == refine_rounds) continue;
            Insertion insertion = plan_insertion(unit.row, errors, round + 1, unit.fixed_slews, unit.fixed_loads);
            for (const auto &refused : insertion.refused)
                unit.refused.push_back("round " + std::to_string(round + 1) + ": " + refused);
            if (insertion.lines.empty()) continue;
            unit.row = apply_insertion(unit.row, insertion);
            for (const auto &line : insertion.lines) {
                unit.inserted.push_back(line);
                unit.inserted_round.push_back(round + 1);
            }
            unit.changed = any = true;
        }
        if (!any) break;
    }

    // every run point off the final grid becomes a review point of its unit, judged by the final model
    std::vector<ReviewPoint> found;
    for (auto &unit : units) {
        std::set<std::pair<double, double>> kept;
        for (auto point : training_of(unit.row.grid)) kept.insert(point);
        for (auto point : grid_midpoints(unit.row.grid)) kept.insert(point);
        for (auto point : unit.listed) kept.insert(point);
        const Edge &first = edges[unit.edges.front()];
        std::set<std::pair<double, double>> off;
        for (const auto &[key, point] : measured.runs) {
            const auto &[cell, arc, input_rise, slew, load] = key;
            if (cell == first.cell->name && arc == first.arc.id() && input_rise == first.input_rise && !kept.count({slew, load}))
                off.insert({slew, load});
        }
        for (auto [slew, load] : off) {
            double ratio = 0;
            for (std::size_t k : unit.edges)
                ratio = std::max(ratio, point_ratio(edges[k].model, run_at(measured, edges[k], slew, load)));
            unit.worst_review = std::max(unit.worst_review, ratio);
            ++unit.review_count;
            ReviewPoint point;
            point.cell = unit.row.cell;
            point.arc = unit.row.arc;
            point.output_edge = unit.row.output_edge;
            point.slew_ps = slew;
            point.load_ff = load;
            point.condition = settings.condition;
            point.found = "refine";
            point.note = "run by make refine at " + settings.condition + " in round " +
                         std::to_string(measured.round_of.at(key_of(first, slew, load))) +
                         " and left off the final grid";
            found.push_back(point);
        }
    }

    std::string cells;
    for (const auto &name : settings.cells) cells += " --cell " + name;
    std::string command = "kornerwatch refine --condition " + settings.condition + cells;

    // the grid file: every state-edge refined here, other cells' rows kept from the committed file
    std::string grid_path = grids_path(settings.grids, settings.condition);
    std::vector<GridRow> rows;
    if (fs::exists(grid_path))
        for (const auto &row : read_grids(grid_path, set.catalogue, range).rows)
            if (std::find(settings.cells.begin(), settings.cells.end(), row.cell) == settings.cells.end())
                rows.push_back(row);
    for (const auto &edge : edges) {
        GridRow row = units[edge.unit].row;
        row.arc = edge.arc.id();
        row.output_edge = edge_name(edge.output_rise);
        rows.push_back(row);
    }
    std::stable_sort(rows.begin(), rows.end(), [&](const GridRow &a, const GridRow &b) {
        auto place = [&](const std::string &cell) {
            for (std::size_t i = 0; i < set.catalogue.size(); ++i)
                if (set.catalogue[i].name == cell) return i;
            return set.catalogue.size();
        };
        return place(a.cell) < place(b.cell);
    });
    make_folder(settings.grids);
    write_file(grid_path, grids_text(rows, command, " at commit " + commit_label()));
    read_grids(grid_path, set.catalogue, range);

    // the review points of this condition that the refinement found, in a section of their own
    std::string text = with_refined_points(read_file(settings.review_points), settings.condition, found,
                                           "# Written by `" + command + "` at commit " + commit_label() +
                                               ": every point that it ran and left off the final grid of its state-edge.",
                                           settings.review_points);
    write_file(settings.review_points, text);
    read_review_points(settings.review_points, set.catalogue, range);

    // report
    std::string report = report_head("Training grids refined at " + settings.condition,
                                     "make refine CONDITION=" + settings.condition + " (" + command + ")");
    int rounds = int(points_run.size()) - 1;
    int total = 0;
    for (int count : points_run) total += count;
    std::size_t refined = std::count_if(units.begin(), units.end(), [](const Unit &unit) { return !unit.inserted.empty(); });
    report += "## 1 Result\n\nEach state-edge starts from the base grid of " + std::to_string(base_slews) + " slews by " +
              std::to_string(base_loads) + " loads over the kit's index range of its cell. Its model is fitted, run at "
              "every geometric midpoint of the grid and at the review points listed by hand for it in " +
              settings.review_points + ", and through every such point whose error in delay or slew exceeds " +
              formatted("%g", refine_share) + " of the bound a slew line and a load line are inserted at the geometric "
              "middle of that point's intervals (none on an axis where a review point lies on a line), at most " +
              std::to_string(refine_axis_lines) + " inserted lines an axis and " + std::to_string(refine_rounds) +
              " rounds. The states of a cell without when share one grid, judged at the worst of their models. "
              "A ratio is the larger of the delay and slew errors over the bound, max(5 % of the simulated value, 2 ps).\n\n";
    report += "Units of one grid: " + std::to_string(units.size()) + " (" + std::to_string(edges.size()) +
              " state-edges); refined: " + std::to_string(refined) + ". Points run: " + std::to_string(total) + " (";
    for (std::size_t r = 0; r < points_run.size(); ++r)
        report += (r ? ", " : "") + std::string("round ") + std::to_string(r) + " " + std::to_string(points_run[r]);
    report += "), in " + std::to_string(rounds + 1) + " fits. Review points written to " + settings.review_points + ": " +
              std::to_string(found.size()) + ". Grids written to " + grid_path + ".\n\n";

    report += "## 2 Refined grids\n\nBefore is the worst midpoint of the base grid, after the worst midpoint of the "
              "final grid, and review the worst of the final model at the points run and left off the final grid.\n\n";
    report += "| Unit | Slew lines inserted | Load lines inserted | Before | After | Review points | Review worst |\n";
    report += "|---|---|---|---|---|---|---|\n";
    for (const auto &unit : units) {
        if (unit.inserted.empty()) continue;
        report += "| " + unit.name() + " | " + std::to_string(unit.row.inserted_slews) + " | " +
                  std::to_string(unit.row.inserted_loads) + " | " + formatted("%.2f", unit.worst_midpoint.front()) +
                  " | " + formatted("%.2f", unit.worst_midpoint.back()) + (unit.worst_midpoint.back() > 1 ? " MISS" : "") +
                  " | " + std::to_string(unit.review_count) + " | " + formatted("%.2f", unit.worst_review) +
                  (unit.worst_review > 1 ? " MISS" : "") + " |\n";
    }
    report += "\n## 3 Inserted lines\n\nEach line with the judged point that asked for it, the worst of its interval.\n\n";
    report += "| Unit | Round | Axis | Line | Asked by | Slew (ps) | Load (fF) | Ratio |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto &unit : units)
        for (std::size_t n = 0; n < unit.inserted.size(); ++n) {
            const GridLine &line = unit.inserted[n];
            report += "| " + unit.name() + " | " + std::to_string(unit.inserted_round[n]) + " | " +
                      (line.slew_axis ? "slew" : "load") + " | " + formatted("%.6g", line.value) +
                      (line.slew_axis ? " ps" : " fF") + " | " + (line.cause.review ? "review point" : "midpoint") + " | " +
                      formatted("%.6g", line.cause.slew_ps) + " | " +
                      formatted("%.6g", line.cause.load_ff) + " | " + formatted("%.3f", line.cause.ratio) + " |\n";
        }
    report += "\n## 4 Review points listed by hand\n\nEach review point of the condition that was judged with "
              "the midpoints, against the model of the base grid and of the final grid.\n\n";
    bool none = true;
    for (const auto &unit : units)
        for (std::size_t n = 0; n < unit.listed.size(); ++n) {
            if (none) report += "| Unit | Slew (ps) | Load (fF) | Base grid | Final grid |\n|---|---|---|---|---|\n";
            none = false;
            double last = unit.listed_ratio.back()[n];
            report += "| " + unit.name() + " | " + formatted("%.6g", unit.listed[n].first) + " | " +
                      formatted("%.6g", unit.listed[n].second) + " | " + formatted("%.2f", unit.listed_ratio.front()[n]) +
                      " | " + formatted("%.2f", last) + (last > 1 ? " MISS" : "") + " |\n";
        }
    if (none) report += "None.\n";
    report += "\n## 5 Lines refused\n\n";
    none = true;
    for (const auto &unit : units)
        for (const auto &refused : unit.refused) {
            report += "- " + unit.name() + ", " + refused + "\n";
            none = false;
        }
    if (none) report += "None.\n";
    report += "\n## 6 Units still outside the bound at a midpoint of the final grid\n\n";
    none = true;
    for (const auto &unit : units)
        if (unit.worst_midpoint.back() > 1) {
            report += "- " + unit.name() + ": " + formatted("%.2f", unit.worst_midpoint.back()) + " of the bound\n";
            none = false;
        }
    if (none) report += "None.\n";
    write_file(settings.reports + "/refine_" + settings.condition + ".md", report);

    std::printf("refine %s: %zu of %zu units refined, %d points run, %zu review points, grids in %s\n",
                settings.condition.c_str(), refined, units.size(), total, found.size(), grid_path.c_str());
    return 0;
}

}  // namespace kw
