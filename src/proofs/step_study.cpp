// ----------------------------------------------------------------------
// step_study.cpp    Fast-input curve far past the step bench
// ----------------------------------------------------------------------
#include "proofs/step_study.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iterator>
#include <set>

#include <sys/resource.h>

#include "common/error.hpp"
#include "common/project.hpp"
#include "common/report.hpp"
#include "common/rows.hpp"
#include "kit/kitlib.hpp"
#include "kit/units.hpp"
#include "proofs/effort.hpp"
#include "spice/bench.hpp"
#include "spice/measure.hpp"
#include "spice/points.hpp"
#include "spice/runner.hpp"
#include "spice/stage.hpp"

namespace kw {

namespace fs = std::filesystem;

// ======================================================================
// lines
// ======================================================================

Asymptote line_through(const std::vector<LoadDelay> &points) {
    if (points.size() < 2) throw Error("a line needs two points, not " + std::to_string(points.size()));
    std::set<double> loads;
    double sum_c = 0, sum_d = 0, sum_cc = 0, sum_cd = 0;
    for (const auto &point : points) {
        if (!std::isfinite(point.load_ff) || !std::isfinite(point.delay_ps) || !loads.insert(point.load_ff).second)
            throw Error("no line through load " + formatted("%g", point.load_ff) + " fF, delay " +
                        formatted("%g", point.delay_ps) + " ps: values must be finite and loads must differ");
        sum_c += point.load_ff;
        sum_d += point.delay_ps;
        sum_cc += point.load_ff * point.load_ff;
        sum_cd += point.load_ff * point.delay_ps;
    }
    double n = double(points.size());
    double slope = (n * sum_cd - sum_c * sum_d) / (n * sum_cc - sum_c * sum_c);
    return {slope, (sum_d - slope * sum_c) / n};
}

namespace {

std::vector<LoadDelay> by_load(std::vector<LoadDelay> points) {
    std::sort(points.begin(), points.end(), [](const LoadDelay &a, const LoadDelay &b) { return a.load_ff < b.load_ff; });
    return points;
}

}  // namespace

std::vector<Asymptote> local_lines(const std::vector<LoadDelay> &points) {
    if (points.size() < size_t(window_loads))
        throw Error("local lines need " + std::to_string(window_loads) + " points, not " + std::to_string(points.size()));
    auto sorted = by_load(points);
    std::vector<Asymptote> out;
    for (size_t i = 0; i + window_loads <= sorted.size(); ++i)
        out.push_back(line_through({sorted.begin() + i, sorted.begin() + i + window_loads}));
    return out;
}

Asymptote far_line(const std::vector<LoadDelay> &points) { return local_lines(points).back(); }

double tolerance_share(const Asymptote &line, const Asymptote &reference) {
    double slope = std::fabs(line.slope_ps_per_ff - reference.slope_ps_per_ff) /
                   (tau_tolerance * std::fabs(reference.slope_ps_per_ff));
    double intercept = std::fabs(line.intercept_ps - reference.intercept_ps) /
                       (p_tolerance * std::fabs(reference.intercept_ps));
    return std::max(slope, intercept);
}

namespace {

// the effort proof's own test, with the far line as the reference
bool lines_agree(const Asymptote &line, const Asymptote &reference) {
    return agrees(line.slope_ps_per_ff, reference.slope_ps_per_ff, tau_tolerance) &&
           agrees(line.intercept_ps, reference.intercept_ps, p_tolerance);
}

}  // namespace

std::string verdict_text(StepVerdict verdict) {
    switch (verdict) {
    case StepVerdict::Unsettled: return "unsettled, the curve still bends at the heaviest loads";
    case StepVerdict::BenchRight: return "bench right, model's asymptote wrong";
    case StepVerdict::ModelRight: return "model right, the bench's line short of the asymptote";
    case StepVerdict::BothAgree: return "both agree with the far line";
    case StepVerdict::NeitherAgrees: return "neither agrees with the far line";
    }
    return "?";
}

StepVerdict step_verdict(const Asymptote &far, const Asymptote &before_far, const Asymptote &far_half_step,
                         const Asymptote &bench, const Asymptote &model) {
    if (!lines_agree(before_far, far) || !lines_agree(far_half_step, far)) return StepVerdict::Unsettled;
    bool bench_ok = lines_agree(bench, far);
    bool model_ok = lines_agree(model, far);
    if (bench_ok && model_ok) return StepVerdict::BothAgree;
    if (bench_ok) return StepVerdict::BenchRight;
    if (model_ok) return StepVerdict::ModelRight;
    return StepVerdict::NeitherAgrees;
}

// ======================================================================
// studied state-edges
// ======================================================================

std::vector<StudiedEdge> read_studied_edges(const std::string &path, const std::vector<CellSpec> &catalogue,
                                            const WatchedNames &watched) {
    std::vector<StudiedEdge> out;
    std::set<std::string> seen;
    int number = 0;
    for (const auto &row : read_rows(path, "edge", {"cell", "arc", "output", "fit", "reason"})) {
        std::string where = path + ": row " + std::to_string(++number);
        StudiedEdge edge;
        edge.cell = required_value<std::string>(row, "cell", "a string", where);
        edge.arc = required_value<std::string>(row, "arc", "a string", where);
        edge.output_edge = required_value<std::string>(row, "output", "a string", where);
        std::string fit = required_value<std::string>(row, "fit", "a string", where);
        edge.reason = required_value<std::string>(row, "reason", "a string", where);

        where += ": " + edge.name();
        try {
            find_state_edge(catalogue, edge.cell, edge.arc, edge.output_edge);
        } catch (const Error &error) {
            throw Error(where + ": " + error.what());
        }
        if (fit == "library")
            edge.source = StudySource::Library;
        else if (fit == "watcher")
            edge.source = StudySource::Watcher;
        else
            throw Error(where + ": unknown fit " + fit + ", not library or watcher");
        bool is_watched = std::find(watched.edges.begin(), watched.edges.end(), edge.name()) != watched.edges.end();
        if (edge.source == StudySource::Watcher && !is_watched)
            throw Error(where + ": a watcher fit of a state-edge that " + watched.path + " does not watch");
        if (edge.reason.empty()) throw Error(where + ": the reason is empty");
        if (!seen.insert(edge.name()).second) throw Error(where + ": the state-edge is listed twice");
        out.push_back(edge);
    }

    // inv_1 agrees with its step bench, so it shows what a sound reading looks like
    if (std::none_of(out.begin(), out.end(), [](const StudiedEdge &edge) { return edge.cell == "inv_1"; }))
        throw Error(path + ": no edge of inv_1, the control");
    return out;
}

std::vector<StudiedEdge> studied_edges(const Settings &settings, const std::vector<CellSpec> &catalogue,
                                       const WatchedNames &watched) {
    find_condition(read_conditions(settings.conditions), settings.condition);
    std::vector<StudiedEdge> out;
    for (const auto &edge : read_studied_edges(settings.step_edges, catalogue, watched))
        if (edge.source == StudySource::Watcher || settings.condition == reference_condition) out.push_back(edge);
    return out;
}

EdgeModel studied_model(const std::string &path, const StudiedEdge &edge) {
    FittedCell cell;
    try {
        cell = read_params(path);
    } catch (const Error &error) {
        throw Error(edge.name() + ": " + error.what());
    } catch (const Json::exception &error) {
        throw Error(edge.name() + ": " + path + ": " + error.what());
    }
    if (cell.cell != edge.cell) throw Error(edge.name() + ": " + path + " is a fit of " + cell.cell);
    const FittedEdge *found = find_edge(cell, edge.arc, edge.output_edge == "rise");
    if (!found) throw Error(edge.name() + ": " + path + " holds no fit of this state-edge");
    try {
        found->model.asymptote();
    } catch (const Error &error) {
        throw Error(edge.name() + ": " + path + ": " + error.what());
    }
    return found->model;
}

// ======================================================================
// simulated points
// ======================================================================

std::string series_name(StudySeries series) {
    switch (series) {
    case StudySeries::Step: return "step";
    case StudySeries::HalfStep: return "half_step";
    case StudySeries::Fastest: return "fastest";
    }
    return "?";
}

Json study_points_json(const std::string &condition, const std::vector<StudyPoint> &points) {
    Json rows = Json::array();
    for (const auto &point : points)
        rows.push_back({{"edge", point.edge},
                        {"series", series_name(point.series)},
                        {"factor", point.factor},
                        {"slew_ps", point.slew_ps},
                        {"load_ff", point.load_ff},
                        {"delay_ps", point.delay_ps}});
    return {{"condition", condition}, {"points", rows}};
}

std::vector<StudyPoint> read_study_points(const std::string &path, const std::string &condition) {
    Json json = read_json(path);
    std::vector<StudyPoint> out;
    std::set<std::tuple<std::string, std::string, double>> seen;
    try {
        std::string found = field(json, "condition", path).get<std::string>();
        if (found != condition) throw Error(path + ": points of condition " + found + ", not " + condition);
        const Json &rows = field(json, "points", path);
        if (!rows.is_array()) throw Error(path + ": points is not a list");
        for (size_t i = 0; i < rows.size(); ++i) {
            const Json &row = rows[i];
            std::string where = path + ": point " + std::to_string(i + 1);
            StudyPoint point;
            point.edge = field(row, "edge", where).get<std::string>();
            std::string series = field(row, "series", where).get<std::string>();
            bool known = false;
            for (auto each : {StudySeries::Step, StudySeries::HalfStep, StudySeries::Fastest})
                if (series_name(each) == series) {
                    point.series = each;
                    known = true;
                }
            if (!known) throw Error(where + ": unknown series " + series);
            point.factor = field(row, "factor", where).get<double>();
            point.slew_ps = field(row, "slew_ps", where).get<double>();
            point.load_ff = field(row, "load_ff", where).get<double>();
            point.delay_ps = field(row, "delay_ps", where).get<double>();
            for (double value : {point.factor, point.slew_ps, point.load_ff})
                if (!std::isfinite(value) || !(value > 0))
                    throw Error(where + ": factor, slew and load must be finite and positive");
            if (!std::isfinite(point.delay_ps)) throw Error(where + ": the delay is not finite");
            if (!seen.insert({point.edge, series, point.factor}).second)
                throw Error(where + ": " + point.edge + " " + series + " at " + formatted("%g", point.factor) +
                            " times is given twice");
            out.push_back(point);
        }
    } catch (const Json::exception &error) {
        throw Error(path + ": " + error.what());
    }
    return out;
}

// ======================================================================
// one state-edge
// ======================================================================

EdgeStudy study_edge(const StudiedEdge &edge, const std::vector<StudyPoint> &points, const EdgeModel &model,
                     const Asymptote &bench, const std::vector<GridReading> &grid) {
    std::map<StudySeries, std::map<double, const StudyPoint *>> series;
    for (const auto &point : points) {
        if (point.edge != edge.name()) continue;
        if (!series[point.series].insert({point.factor, &point}).second)
            throw Error(edge.name() + ": " + series_name(point.series) + " at " + formatted("%g", point.factor) +
                        " times is given twice");
    }

    EdgeStudy out;
    out.edge = edge;
    out.bench = bench;
    out.model = model.asymptote();
    out.grid = grid;
    for (auto kind : {StudySeries::Step, StudySeries::HalfStep, StudySeries::Fastest})
        if (series[kind].empty()) throw Error(edge.name() + ": no " + series_name(kind) + " points");
    for (const auto &[factor, point] : series[StudySeries::Step]) out.factors.push_back(factor);
    if (out.factors.size() <= size_t(window_loads))
        throw Error(edge.name() + ": " + std::to_string(out.factors.size()) + " step loads give no window before the far one");

    for (auto kind : {StudySeries::HalfStep, StudySeries::Fastest}) {
        std::vector<double> factors;
        for (const auto &[factor, point] : series[kind]) factors.push_back(factor);
        if (factors != out.factors)
            throw Error(edge.name() + ": the " + series_name(kind) + " points are not at the step points' factors");
    }

    // one slew a series, so that each is a curve in the load alone
    auto slew_of = [&](StudySeries kind) {
        double slew = series[kind].begin()->second->slew_ps;
        for (const auto &[factor, point] : series[kind])
            if (point->slew_ps != slew) throw Error(edge.name() + ": the " + series_name(kind) + " points differ in slew");
        return slew;
    };
    out.step_slew_ps = slew_of(StudySeries::Step);
    out.fastest_slew_ps = slew_of(StudySeries::Fastest);
    if (slew_of(StudySeries::HalfStep) != out.step_slew_ps)
        throw Error(edge.name() + ": the half_step points are not at the step slew");

    for (double factor : out.factors) {
        const StudyPoint &step = *series[StudySeries::Step][factor];
        const StudyPoint &half = *series[StudySeries::HalfStep][factor];
        const StudyPoint &fastest = *series[StudySeries::Fastest][factor];
        if (half.load_ff != step.load_ff || fastest.load_ff != step.load_ff)
            throw Error(edge.name() + ": the series differ in load at " + formatted("%g", factor) + " times");
        out.step.push_back({step.load_ff, step.delay_ps});
        out.half_step.push_back({half.load_ff, half.delay_ps});
        out.fastest.push_back({fastest.load_ff, fastest.delay_ps});
        out.model_step.push_back(model.delay(out.step_slew_ps, step.load_ff));
        out.model_fastest.push_back(model.delay(out.fastest_slew_ps, step.load_ff));
    }

    out.windows = local_lines(out.step);
    out.far = out.windows.back();
    out.far_half_step = far_line(out.half_step);
    out.verdict = step_verdict(out.far, out.windows[out.windows.size() - 2], out.far_half_step, out.bench, out.model);

    // the intercept gap, split at the heaviest training load
    auto heaviest = std::find(out.factors.begin(), out.factors.end(), 1.0);
    if (heaviest == out.factors.end()) throw Error(edge.name() + ": no point at the heaviest training load");
    size_t at = size_t(heaviest - out.factors.begin());
    double load = out.step[at].load_ff;
    out.grid_gap_ps = out.model_fastest[at] - out.fastest[at].delay_ps;
    out.slew_gap_ps = (out.model_step[at] - out.model_fastest[at]) - (out.step[at].delay_ps - out.fastest[at].delay_ps);
    out.model_bend_ps = out.model.intercept_ps + out.model.slope_ps_per_ff * load - out.model_step[at];
    out.simulated_bend_ps = out.step[at].delay_ps - (out.far.intercept_ps + out.far.slope_ps_per_ff * load);
    out.slope_lever_ps = -(out.model.slope_ps_per_ff - out.far.slope_ps_per_ff) * load;
    return out;
}

std::vector<GridReading> fastest_training(const Json &measured, const std::string &source, const StudiedEdge &edge,
                                          const EdgeModel &model) {
    std::vector<Point> training;
    try {
        for (const auto &row : field(measured, "points", source)) {
            if (field(row, "kind", source).get<std::string>() != "training") continue;
            if (arc_from_json(field(row, "arc", source), source).id() != edge.arc) continue;
            if (field(row, "output_edge", source).get<std::string>() != edge.output_edge) continue;
            Point point;
            point.slew_ps = field(row, "slew_ps", source).get<double>();
            point.load_ff = field(row, "load_ff", source).get<double>();
            point.delay_ps = field(row, "delay_ps", source).get<double>();
            training.push_back(point);
        }
    } catch (const Json::exception &error) {
        throw Error(source + ": " + error.what());
    }
    if (training.empty()) throw Error(source + ": " + edge.name() + " has no training points");

    double fastest = training.front().slew_ps;
    for (const auto &point : training) fastest = std::min(fastest, point.slew_ps);
    std::vector<GridReading> out;
    for (const auto &point : training)
        if (point.slew_ps == fastest) out.push_back({point.load_ff, point.delay_ps, model.delay(point.slew_ps, point.load_ff)});
    std::sort(out.begin(), out.end(), [](const GridReading &a, const GridReading &b) { return a.load_ff < b.load_ff; });
    return out;
}

// ======================================================================
// report
// ======================================================================

namespace {

std::string source_text(StudySource source) { return source == StudySource::Library ? "library" : "watcher"; }

std::string joined_factors() {
    std::string out;
    for (size_t i = 0; i < std::size(study_load_factors); ++i)
        out += (i == 0 ? "" : i + 1 == std::size(study_load_factors) ? " and " : ", ") +
               formatted("%g", study_load_factors[i]);
    return out;
}

std::string window_name(const EdgeStudy &study, size_t first) {
    std::string out;
    for (size_t i = first; i < first + window_loads; ++i)
        out += (i == first ? "" : i + 1 == first + window_loads ? " and " : ", ") + formatted("%g", study.factors[i]);
    return out;
}

std::string line_row(const std::string &name, const Asymptote &line, const Asymptote &far) {
    return "| " + name + " | " + formatted("%.4f", line.slope_ps_per_ff) + " | " + formatted("%.2f", line.intercept_ps) +
           " | " + formatted("%+.2f %%", 100 * (line.slope_ps_per_ff / far.slope_ps_per_ff - 1)) + " | " +
           formatted("%+.1f %%", 100 * (line.intercept_ps / far.intercept_ps - 1)) + " | " +
           formatted("%.2f", tolerance_share(line, far)) + " |\n";
}

// index of the window at the step bench's own loads, or -1
int bench_window(const EdgeStudy &study) {
    std::vector<double> bench(std::begin(step_load_factors), std::end(step_load_factors));
    for (size_t i = 0; i + window_loads <= study.factors.size(); ++i)
        if (std::vector<double>(study.factors.begin() + i, study.factors.begin() + i + window_loads) == bench) return int(i);
    return -1;
}

std::string edge_section(const EdgeStudy &study, int number) {
    const auto &edge = study.edge;
    std::string text = "## " + std::to_string(number) + " " + edge.cell + " " + edge.arc + ", output " +
                       edge.output_edge + "\n\n";
    text += "The " + source_text(edge.source) + "'s fit is studied (" + edge.reason + "). The table below gives, at "
            "every load, ngspice and the model at the near-step input (table slew " +
            formatted("%.3g", study.step_slew_ps) + " ps) and at the fastest training slew (" +
            formatted("%g", study.fastest_slew_ps) + " ps), and the local line through the load and its two "
            "neighbours.\n\n";
    text += "| Load factor | Load (fF) | ngspice, step (ps) | Model, step (ps) | Model - ngspice (ps) | "
            "ngspice, " + formatted("%g", study.fastest_slew_ps) + " ps (ps) | Model, " +
            formatted("%g", study.fastest_slew_ps) + " ps (ps) | Local S (ps/fF) | Local D0 (ps) |\n"
            "|---|---|---|---|---|---|---|---|---|\n";
    for (size_t i = 0; i < study.factors.size(); ++i) {
        size_t half = window_loads / 2;
        bool centred = i >= half && i - half + window_loads <= study.factors.size();
        text += "| " + formatted("%g", study.factors[i]) + " | " + formatted("%.2f", study.step[i].load_ff) + " | " +
                formatted("%.2f", study.step[i].delay_ps) + " | " + formatted("%.2f", study.model_step[i]) + " | " +
                formatted("%+.2f", study.model_step[i] - study.step[i].delay_ps) + " | " +
                formatted("%.2f", study.fastest[i].delay_ps) + " | " + formatted("%.2f", study.model_fastest[i]) + " | " +
                (centred ? formatted("%.4f", study.windows[i - half].slope_ps_per_ff) : std::string("")) + " | " +
                (centred ? formatted("%.2f", study.windows[i - half].intercept_ps) : std::string("")) + " |\n";
    }

    text += "\nThe lines below are set against the far line, in percent and as a share of the tolerances (1 is "
            "the limit).\n\n";
    text += "| Line | S (ps/fF) | D0 (ps) | S off the far line | D0 off the far line | Share of tolerance |\n"
            "|---|---|---|---|---|---|\n";
    text += line_row("step bench (1, 2 and 4)", study.bench, study.far);
    int own = bench_window(study);
    for (size_t i = 0; i < study.windows.size(); ++i) {
        std::string name = "window " + window_name(study, i);
        if (int(i) == own) name += " (the bench's loads)";
        if (i + 1 == study.windows.size()) name = "far line, " + window_name(study, i);
        text += line_row(name, study.windows[i], study.far);
    }
    text += line_row("far line at half the largest step", study.far_half_step, study.far);
    text += line_row("model's asymptote", study.model, study.far);

    double largest = 0;
    for (size_t i = 0; i < study.step.size(); ++i)
        largest = std::max(largest, std::fabs(study.half_step[i].delay_ps - study.step[i].delay_ps));
    text += "\nHalving the largest step moves no step delay by more than " + formatted("%.3f", largest) + " ps.\n\n";

    text += "At the fastest training slew the model meets the training points inside the grid as below "
            "(share of the bound, max(5 %, 2 ps)).\n\n";
    text += "| Load (fF) | ngspice (ps) | Model (ps) | Model - ngspice (ps) | Share of the bound |\n|---|---|---|---|---|\n";
    for (const auto &reading : study.grid)
        text += "| " + formatted("%.3f", reading.load_ff) + " | " + formatted("%.2f", reading.simulated_ps) + " | " +
                formatted("%.2f", reading.model_ps) + " | " + formatted("%+.2f", reading.model_ps - reading.simulated_ps) +
                " | " + formatted("%+.3f", (reading.model_ps - reading.simulated_ps) / bound_ps(reading.simulated_ps)) +
                " |\n";

    size_t at = size_t(std::find(study.factors.begin(), study.factors.end(), 1.0) - study.factors.begin());
    text += "\nThe model's D0 lies " + formatted("%+.2f", study.model.intercept_ps - study.far.intercept_ps) +
            " ps from the far line's. The table below splits that difference at the heaviest training load (" +
            formatted("%.2f", study.step[at].load_ff) + " fF), where the first part lies inside the training "
            "grid, the second is the extrapolation in slew and the last three the extrapolation in load.\n\n";
    text += "| Part | ps |\n|---|---|\n";
    text += "| model less ngspice at the fastest training slew | " + formatted("%+.2f", study.grid_gap_ps) + " |\n";
    text += "| change from the fastest training slew to the step, model less ngspice | " +
            formatted("%+.2f", study.slew_gap_ps) + " |\n";
    text += "| model's bend past the heaviest training load (asymptote less model) | " +
            formatted("%+.2f", study.model_bend_ps) + " |\n";
    text += "| ngspice's bend past the heaviest training load (ngspice less far line) | " +
            formatted("%+.2f", study.simulated_bend_ps) + " |\n";
    text += "| slope difference times the load | " + formatted("%+.2f", study.slope_lever_ps) + " |\n";

    text += "\nVerdict: " + verdict_text(study.verdict) + ".\n\n";
    return text;
}

}  // namespace

std::string step_study_report(const std::string &condition, const std::vector<EdgeStudy> &studies,
                              const std::string &command, const std::string &edges_path) {
    std::string text = report_head("Step study at " + condition, command);
    text += "## 1 Method\n\n";
    text += "g and p of a state-edge are the slope S and intercept D0 of the fitted model's fast-input asymptote, "
            "and the step bench reads them a second time from the least-squares line through a " +
            formatted("%g", step_ramp_ps) + " ps input ramp at 1, 2 and 4 times the heaviest training load. This "
            "study runs the same ramp at " + joined_factors() + " times the heaviest training load, with the "
            "project's delay deck, runner and reader, and the fastest training slew at the same loads. The factors "
            "double, so that every three neighbouring loads span a factor of four as the step bench's do, and three "
            "windows lie wholly past the bench. Every step point is run again with half the largest time step, "
            "which bounds the numerical error of the far windows, whose intercepts are read far from their "
            "loads.\n\n";
    text += "The far line is the least-squares line through the three heaviest loads. A line agrees with it when "
            "its S lies within " + formatted("%.0f %%", 100 * tau_tolerance) + " and its D0 within " +
            formatted("%.0f %%", 100 * p_tolerance) + " of the far line's, the effort proof's tolerances. The far "
            "line is settled when the window one load lighter and the far line at half the largest step both agree "
            "with it. A settled far line that agrees with the step bench's line and not with the model's asymptote "
            "makes the bench right and the asymptote wrong; one that agrees with the asymptote and not with the "
            "bench's line makes the model right and the bench's line short of the asymptote.\n\n";
    text += "The studied state-edges and the reason for each are read from " + edges_path + ", which is kept apart "
            "from the effort proof's and the watcher's lists of misses, so that a mended line is studied again. "
            "Those of the library's fit are studied at tt alone, where the library is characterised, against the "
            "library's params and step bench. Those of the watcher's fit are studied at every condition against "
            "the watch build's params and step bench. inv_1's edges are the control.\n\n";

    text += "## 2 Verdicts\n\nThe table below gives every studied state-edge with the three lines and the verdict "
            "of the rule above.\n\n";
    text += "| State-edge | Fit | Reason | S bench | S model | S far | D0 bench (ps) | D0 model (ps) | D0 far (ps) | "
            "Verdict |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &study : studies)
        text += "| " + study.edge.name() + " | " + source_text(study.edge.source) + " | " + study.edge.reason + " | " +
                formatted("%.4f", study.bench.slope_ps_per_ff) + " | " + formatted("%.4f", study.model.slope_ps_per_ff) +
                " | " + formatted("%.4f", study.far.slope_ps_per_ff) + " | " +
                formatted("%.2f", study.bench.intercept_ps) + " | " + formatted("%.2f", study.model.intercept_ps) + " | " +
                formatted("%.2f", study.far.intercept_ps) + " | " + verdict_text(study.verdict) + " |\n";
    text += "\n";

    int number = 3;
    for (const auto &study : studies) text += edge_section(study, number++);
    return text;
}

// ======================================================================
// run
// ======================================================================

namespace {

// what each planned point of a deck stands for
struct Planned {
    BenchPoint point;
    std::string edge;
    StudySeries series;
    double factor;
};

struct StudyDeck {
    std::string path;
    std::string out;
    Condition condition;
    std::vector<Planned> planned;
};

double children_cpu_s() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return double(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
           1e-6 * double(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

}  // namespace

int run_step_study(const Settings &settings, const std::string &watch_build, const WatchedNames &watched) {
    Kit kit = find_kit(settings.kit);
    auto catalogue = read_catalogue(settings.catalogue);
    Condition condition = find_condition(read_conditions(settings.conditions), settings.condition);
    auto library = read_liberty(kit.liberty());
    LibHeader header = read_header(*library);
    auto edges = studied_edges(settings, catalogue, watched);

    // fits and step benches first, so that a missing file stops the study before any run
    std::vector<EdgeModel> models;
    std::vector<Asymptote> benches;
    std::vector<std::vector<GridReading>> grids;
    for (const auto &edge : edges) {
        bool library_fit = edge.source == StudySource::Library;
        std::string folder = library_fit ? settings.build : watch_build;
        std::string params = folder + "/params/" + settings.condition + "/" + edge.cell + ".json";
        std::string source = folder + "/points/" + settings.condition + "/" + edge.cell + ".json";
        models.push_back(studied_model(params, edge));
        Json measured = read_json(source);
        bool found = false;
        for (const auto &line : step_lines(measured, source))
            if (line.arc.id() == edge.arc && edge_name(line.output_rise) == edge.output_edge) {
                benches.push_back({line.slope_ps_per_ff, line.intercept_ps});
                found = true;
            }
        if (!found) throw Error(edge.name() + ": " + source + " holds no step-bench line of it");
        grids.push_back(fastest_training(measured, source, edge, models.back()));
    }

    // one deck a cell for the step and fastest series, one more at half the largest step
    Condition half = condition;
    half.name = condition.name + "_step_half";
    half.steps = 2 * condition.steps;
    std::string folder = settings.build + "/step_study/" + settings.condition;
    std::vector<StudyDeck> decks;
    std::vector<std::string> cells;
    for (const auto &edge : edges)
        if (std::find(cells.begin(), cells.end(), edge.cell) == cells.end()) cells.push_back(edge.cell);
    for (const auto &name : cells) {
        const CellSpec &cell = find_cell(catalogue, name);
        auto arcs = enumerate_arcs(cell);
        Grid grid = grid_ps_ff(cell_grid(*library, cell.full_name()), header);
        double heaviest = grid.load.back();

        StudyDeck main{folder + "/" + name + "/delay.sp", "", condition, {}};
        StudyDeck halved{folder + "/" + name + "/delay_step_half.sp", "", half, {}};
        for (const auto &edge : edges) {
            if (edge.cell != name) continue;
            auto arc = std::find_if(arcs.begin(), arcs.end(), [&](const Arc &each) { return each.id() == edge.arc; });
            bool output_rise = edge.output_edge == "rise";
            bool input_rise = arc->positive == output_rise;
            double step_slew = step_ramp_ps / ramp_ps(1.0, header, input_rise);
            auto add = [&](StudyDeck &deck, StudySeries series, double slew, double factor) {
                BenchPoint point;
                point.id = int(deck.planned.size());
                point.arc = *arc;
                point.input_rise = input_rise;
                point.slew_ps = slew;
                point.load_ff = factor * heaviest;
                point.kind = PointKind::Step;
                deck.planned.push_back({point, edge.name(), series, factor});
            };
            for (double factor : study_load_factors) {
                add(main, StudySeries::Step, step_slew, factor);
                add(main, StudySeries::Fastest, grid.slew.front(), factor);
                add(halved, StudySeries::HalfStep, step_slew, factor);
            }
        }

        fs::remove_all(folder + "/" + name);
        make_folder(folder + "/" + name);
        for (auto *deck : {&main, &halved}) {
            DeckInputs inputs;
            inputs.cell = &cell;
            inputs.subckt = catalogue_subckt(cell, kit, settings.root);
            inputs.fanout_subckt = catalogue_subckt(find_cell(catalogue, "inv_1"), kit, settings.root);
            inputs.condition = deck->condition;
            inputs.header = header;
            inputs.models = kit.models();
            inputs.template_dir = settings.templates;
            inputs.side_load_ff = grid.load.front();
            std::vector<BenchPoint> points;
            for (const auto &planned : deck->planned) points.push_back(planned.point);
            write_file(deck->path, delay_deck(inputs, points));
            deck->out = fs::path(deck->path).replace_extension(".out").string();
            decks.push_back(*deck);
        }
    }

    // run through the cache, one thread a ngspice process
    std::vector<Job> jobs;
    for (const auto &deck : decks) {
        Job job;
        job.name = "step_study/" + settings.condition + "/" + fs::path(deck.path).parent_path().filename().string() + "/" +
                   fs::path(deck.path).filename().string();
        job.deck_path = deck.path;
        job.points = int(deck.planned.size());
        job.ends_point = ends_point;
        jobs.push_back(job);
    }
    RunOptions options = pool_options(settings);
    std::printf("step study %s: %zu state-edges, %zu decks\n", settings.condition.c_str(), edges.size(), decks.size());
    std::fflush(stdout);
    double cpu_before = children_cpu_s();
    auto results = run_jobs(jobs, options, [](const std::string &text) { return output_problem(text); });
    double cpu = children_cpu_s() - cpu_before;

    // measured delays, filed under the output edge that ngspice saw
    std::vector<StudyPoint> measured;
    int hits = 0;
    for (size_t i = 0; i < decks.size(); ++i) {
        const auto &deck = decks[i];
        std::string text = read_file(results[i].output);
        write_file(deck.out, text);
        hits += results[i].hit;
        std::vector<BenchPoint> points;
        for (const auto &planned : deck.planned) points.push_back(planned.point);
        auto delays = read_delay_output(text, deck.out, points, deck.condition.vdd, header.slew_derate);
        for (const auto &planned : deck.planned) {
            const auto &reading = delays.at(planned.point.id);
            if (edge_name(reading.output_rise) != planned.edge.substr(planned.edge.rfind('/') + 1))
                throw Error(deck.out + ": point " + std::to_string(planned.point.id) + " of " + planned.edge +
                            " moved its output the other way");
            measured.push_back({planned.edge, planned.series, planned.factor, planned.point.slew_ps,
                                planned.point.load_ff, reading.delay_ps});
        }
    }
    std::string points_path = folder + "/points.json";
    write_json(points_path, study_points_json(settings.condition, measured));
    std::printf("step study %s: %zu points, %d of %zu decks from the cache, %.1f CPU s of ngspice\n",
                settings.condition.c_str(), measured.size(), hits, decks.size(), cpu);

    // the report reads the points back as written
    auto points = read_study_points(points_path, settings.condition);
    std::vector<EdgeStudy> studies;
    for (size_t i = 0; i < edges.size(); ++i) {
        studies.push_back(study_edge(edges[i], points, models[i], benches[i], grids[i]));
        const auto &study = studies.back();
        std::printf("%-32s far S %.4f D0 %.2f, bench S %.4f D0 %.2f, model S %.4f D0 %.2f: %s\n",
                    study.edge.name().c_str(), study.far.slope_ps_per_ff, study.far.intercept_ps,
                    study.bench.slope_ps_per_ff, study.bench.intercept_ps, study.model.slope_ps_per_ff,
                    study.model.intercept_ps, verdict_text(study.verdict).c_str());
    }
    std::string command = "kornerwatch step-study --condition " + settings.condition;
    if (settings.step_edges != Settings{}.step_edges) command += " --edges " + settings.step_edges;
    write_file(settings.reports + "/step_study_" + settings.condition + ".md",
               step_study_report(settings.condition, studies, command, settings.step_edges));
    return 0;
}

}  // namespace kw
