// ----------------------------------------------------------------------
// unseen.cpp    Model and written tables against unseen points
// ----------------------------------------------------------------------
#include "proofs/unseen.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <tuple>

#include "catalogue/catalogue.hpp"
#include "catalogue/review_points.hpp"
#include "common/error.hpp"
#include "common/project.hpp"
#include "fit/params.hpp"
#include "kit/kitlib.hpp"
#include "kit/units.hpp"
#include "common/report.hpp"
#include "spice/bench.hpp"
#include "spice/points.hpp"

namespace kw {

void Worst::take(double ratio, const std::string &where) {
    if (!std::isfinite(ratio)) throw Error(where + ": error is not finite");
    if (count == 0 || ratio > value) {
        value = ratio;
        at = where;
    }
    ++count;
}

double error_ratio(double predicted_ps, double simulated_ps) {
    return std::fabs(predicted_ps - simulated_ps) / bound_ps(simulated_ps);
}

namespace {

std::string point_label(double slew, double load, bool review) {
    char text[64];
    std::snprintf(text, sizeof text, "slew %.1f ps, load %.2f fF", slew, load);
    return std::string(text) + (review ? " (review)" : "");
}

std::string run_name(const std::string &arc, bool input_rise, double slew, double load) {
    char text[64];
    std::snprintf(text, sizeof text, " input %s at %.6g ps, %.6g fF", edge_name(input_rise).c_str(), slew, load);
    return arc + text;
}

}  // namespace

std::vector<UnseenPoint> unseen_points(const Json &measured, const std::string &source) {
    std::vector<UnseenPoint> unseen;
    for (const auto &row : field(measured, "points", source)) {
        std::string kind = field(row, "kind", source).get<std::string>();
        if (kind != "midpoint" && kind != "drawn" && kind != "review") continue;
        unseen.push_back({arc_from_json(field(row, "arc", source), source),
                          field(row, "output_edge", source).get<std::string>() == "rise",
                          field(row, "slew_ps", source).get<double>(), field(row, "load_ff", source).get<double>(),
                          field(row, "delay_ps", source).get<double>(), field(row, "out_slew_ps", source).get<double>(),
                          kind == "review"});
    }
    if (unseen.empty()) throw Error(source + ": no unseen points");
    return unseen;
}

void check_review_runs(const Json &measured, const std::string &source, const std::vector<BenchPoint> &planned,
                       const std::string &review_path) {
    std::multiset<std::string> expected, ran;
    for (const auto &point : planned)
        expected.insert(run_name(point.arc.id(), point.input_rise, point.slew_ps, point.load_ff));
    for (const auto &row : field(measured, "points", source)) {
        if (field(row, "kind", source).get<std::string>() != "review") continue;
        Arc arc = arc_from_json(field(row, "arc", source), source);
        ran.insert(run_name(arc.id(), field(row, "input_edge", source).get<std::string>() == "rise",
                            field(row, "slew_ps", source).get<double>(), field(row, "load_ff", source).get<double>()));
    }
    for (const auto &name : expected)
        if (ran.count(name) < expected.count(name))
            throw Error(source + ": review point " + name + " of " + review_path + " was not run; run make measured");
    for (const auto &name : ran)
        if (expected.count(name) < ran.count(name))
            throw Error(source + ": review run " + name + " is not planned from " + review_path +
                        "; run make measured");
}

std::vector<UnseenRow> unseen_rows(const std::string &cell_name, const CellSpec &spec, const Json &measured,
                                   const FittedCell &fitted, const LibGroup &written, const LibHeader &header,
                                   const std::string &source, const std::vector<LeftOut> &left_out) {
    std::vector<UnseenPoint> unseen = unseen_points(measured, source);

    std::vector<UnseenRow> rows;

    // model of every state-edge against its own runs
    for (const auto &edge : fitted.edges) {
        UnseenRow row;
        row.cell = cell_name;
        row.what = "model";
        row.arc = edge.arc.id();
        row.output_rise = edge.output_rise;
        const LeftOut *listed = find_left_out(left_out, cell_name, edge.arc.id(), edge.output_rise);
        row.left_out = listed != nullptr;
        row.found_by_signoff = listed && listed->found == "signoff";
        for (const auto &point : unseen) {
            if (point.arc.id() != edge.arc.id() || point.output_rise != edge.output_rise) continue;
            std::string where = point_label(point.slew_ps, point.load_ff, point.review);
            row.delay.take(error_ratio(edge.model.delay(point.slew_ps, point.load_ff), point.delay_ps), where);
            row.slew.take(error_ratio(edge.model.slew(point.slew_ps, point.load_ff), point.out_slew_ps), where);
        }
        if (row.delay.count == 0) throw Error(source + ": no unseen point of " + row.arc + " output " + edge_name(edge.output_rise));
        rows.push_back(row);
    }

    // written table against the largest run of its states at each point
    double time = ps_per_time_unit(header), cap = ff_per_cap_unit(header);
    // a review point is kept apart from a planned point at the same slew and load
    using Key = std::tuple<std::string, std::string, std::string, bool>;
    using At = std::tuple<double, double, bool>;
    std::map<Key, std::map<At, std::pair<int, std::pair<double, double>>>> groups;
    std::map<Key, int> states;
    for (const auto &edge : fitted.edges) {
        if (find_left_out(left_out, cell_name, edge.arc.id(), edge.output_rise)) continue;
        Key key{edge.arc.related, edge.arc.output, spec.conditional ? edge.arc.when() : "", edge.output_rise};
        ++states[key];
    }
    for (const auto &point : unseen) {
        if (find_left_out(left_out, cell_name, point.arc.id(), point.output_rise)) continue;
        Key key{point.arc.related, point.arc.output, spec.conditional ? point.arc.when() : "", point.output_rise};
        auto &slot = groups[key][{point.slew_ps, point.load_ff, point.review}];
        if (slot.first == 0) slot.second = {point.delay_ps, point.out_slew_ps};
        slot.second.first = std::max(slot.second.first, point.delay_ps);
        slot.second.second = std::max(slot.second.second, point.out_slew_ps);
        ++slot.first;
    }
    for (const auto &[key, points] : groups) {
        const auto &[related, output, when, output_rise] = key;
        UnseenRow row;
        row.cell = cell_name;
        row.what = "table";
        row.arc = related + "-" + output + (when.empty() ? "" : " when " + when);
        row.output_rise = output_rise;
        Table delay = kit_table(written, spec.full_name(), output, related, when, output_rise ? "cell_rise" : "cell_fall");
        Table slew = kit_table(written, spec.full_name(), output, related, when,
                               output_rise ? "rise_transition" : "fall_transition");
        for (const auto &[at, value] : points) {
            const auto &[slew_ps, load_ff, review] = at;
            std::string where = point_label(slew_ps, load_ff, review);
            if (value.first != states[key])
                throw Error(source + ": " + row.arc + " at " + where + " was run in " + std::to_string(value.first) +
                            " of " + std::to_string(states[key]) + " states");
            double table_delay = delay.at(slew_ps / time, load_ff / cap) * time;
            double table_slew = slew.at(slew_ps / time, load_ff / cap) * time;
            row.delay.take(error_ratio(table_delay, value.second.first), where);
            row.slew.take(error_ratio(table_slew, value.second.second), where);
        }
        rows.push_back(row);
    }
    return rows;
}

bool row_passes(const UnseenRow &row) {
    bool within = row.delay.value <= 1 && row.slew.value <= 1;
    if (!row.left_out) return within;
    return row.found_by_signoff || !within;
}

int run_unseen(const Settings &settings) {
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    auto kit_library = read_liberty(kit.liberty());
    LibHeader header = read_header(*kit_library);
    auto written = read_liberty(settings.library());
    auto left_out = read_pending_left_out(settings.left_out, catalogue, settings.pending);
    auto review = review_points_at(read_review_points(settings.review_points, catalogue,
                                                      [&](const CellSpec &cell) {
                                                          return grid_ps_ff(cell_grid(*kit_library, cell.full_name()), header);
                                                      }),
                                   settings.condition);

    std::vector<UnseenRow> rows;
    int review_runs = 0;
    for (const auto &name : settings.cells) {
        const CellSpec &spec = find_cell(catalogue, name);
        Json measured = read_json(settings.points_file(name));
        FittedCell fitted = read_params(settings.params_file(name));
        auto planned = plan_review_points(spec, enumerate_arcs(spec), review_points_of(review, name), 0);
        check_review_runs(measured, settings.points_file(name), planned, settings.review_points);
        review_runs += int(planned.size());
        auto cell_rows =
            unseen_rows(name, spec, measured, fitted, *written, header, settings.points_file(name), left_out);
        rows.insert(rows.end(), cell_rows.begin(), cell_rows.end());
    }

    bool pass = true;
    std::string text = report_head("Unseen points at " + settings.condition,
                                   "make unseen (kornerwatch unseen --condition " + settings.condition + ")");
    text += "## 1 Result\n\nEvery fitted state-edge is run at the geometric midpoints of its committed training grid (" +
            grids_path(settings.grids, settings.condition) + "), at " + std::to_string(drawn_count) +
            " points drawn with a fixed seed and at the review points listed for it at " + settings.condition + " in " +
            settings.review_points +
            ", none of them passed to the fit. A review point is a point at which a draw with new seeds found a "
            "model or a written table outside the bound, or a point that make refine ran and left off the final "
            "grid. It is run in every state that shares its drawn points "
            "(for a cell without when, every state of its related pin, output and input edge). This report holds " +
            std::to_string(review_runs) + " such runs, and a worst found at one is marked (review). The model of each state-edge is "
            "compared with its own runs. The written table (bilinear) is compared with the largest run over the "
            "states it covers, at points that every such state shares. A ratio is the error over its bound, "
            "max(5 % of the simulated value, 2 ps), so 1 is the limit. A state-edge listed in " +
            settings.left_out + " is not written. Where these points found the miss, its model row must still "
            "miss, or the edge goes back into the library; where signoff's arcs check found it, the row is "
            "reported only.\n\n";
    text += "| Cell | Compared | Arc | Output edge | Points | Worst delay | at | Worst slew | at |\n";
    text += "|---|---|---|---|---|---|---|---|---|\n";
    char number[32];
    for (const auto &row : rows) {
        pass = pass && row_passes(row);
        std::string what = row.what;
        if (row.left_out)
            what += row.found_by_signoff ? " (left out, signoff misses)"
                                         : (row_passes(row) ? " (left out)" : " (left out, now within the bound)");
        text += "| " + row.cell + " | " + what + " | " + row.arc + " | " + edge_name(row.output_rise) + " | " +
                std::to_string(row.delay.count) + " | ";
        std::snprintf(number, sizeof number, "%.2f", row.delay.value);
        text += std::string(number) + (row.delay.value > 1 ? " MISS" : "") + " | " + row.delay.at + " | ";
        std::snprintf(number, sizeof number, "%.2f", row.slew.value);
        text += std::string(number) + (row.slew.value > 1 ? " MISS" : "") + " | " + row.slew.at + " |\n";
    }
    write_file(settings.reports + "/unseen_" + settings.condition + ".md", text);

    double worst = 0;
    for (const auto &row : rows)
        if (!row.left_out) worst = std::max({worst, row.delay.value, row.slew.value});
    for (const auto &row : rows)
        if (row.left_out && !row_passes(row))
            std::printf("unseen %s: %s %s output %s is within the bound; take it off %s\n", settings.condition.c_str(),
                        row.cell.c_str(), row.arc.c_str(), edge_name(row.output_rise).c_str(), settings.left_out.c_str());
    std::printf("unseen %s: %zu rows, worst written %.2f of the bound: %s\n", settings.condition.c_str(), rows.size(), worst,
                pass ? "pass" : "MISS");
    return pass ? 0 : 1;
}

}  // namespace kw
